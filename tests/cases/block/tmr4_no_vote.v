// Stand-in tmr4 without voting
`timescale 1ns/1ps

module tmr4 (
    input  [3:0] D,
    input        GATE,
    output [3:0] Q,
    output       ERR
);

    wire [3:0] copy0, copy1, copy2;

    // keep the routed latch names
    dose_dlxtp_st_1 latch0_bit0 (.D(D[0]), .GATE(GATE), .Q(copy0[0]));
    dose_dlxtp_st_1 latch1_bit0 (.D(D[0]), .GATE(GATE), .Q(copy1[0]));
    dose_dlxtp_st_1 latch2_bit0 (.D(D[0]), .GATE(GATE), .Q(copy2[0]));
    dose_dlxtp_st_1 latch0_bit1 (.D(D[1]), .GATE(GATE), .Q(copy0[1]));
    dose_dlxtp_st_1 latch1_bit1 (.D(D[1]), .GATE(GATE), .Q(copy1[1]));
    dose_dlxtp_st_1 latch2_bit1 (.D(D[1]), .GATE(GATE), .Q(copy2[1]));
    dose_dlxtp_st_1 latch0_bit2 (.D(D[2]), .GATE(GATE), .Q(copy0[2]));
    dose_dlxtp_st_1 latch1_bit2 (.D(D[2]), .GATE(GATE), .Q(copy1[2]));
    dose_dlxtp_st_1 latch2_bit2 (.D(D[2]), .GATE(GATE), .Q(copy2[2]));
    dose_dlxtp_st_1 latch0_bit3 (.D(D[3]), .GATE(GATE), .Q(copy0[3]));
    dose_dlxtp_st_1 latch1_bit3 (.D(D[3]), .GATE(GATE), .Q(copy1[3]));
    dose_dlxtp_st_1 latch2_bit3 (.D(D[3]), .GATE(GATE), .Q(copy2[3]));

    // pass latch0 straight to Q
    assign Q = copy0;

    // flag any disagreement
    assign ERR = |((copy0 ^ copy1) | (copy1 ^ copy2));

endmodule

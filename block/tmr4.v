// 4-bit triple-modular-redundant register of DOSE cells
//
// Each bit holds three latches on the same D and one dose_maj3_1 that
// votes their outputs onto Q, so that one upset latch does not reach Q.
// Bits 0 and 1 use dose_dlxtp_st_1 and bits 2 and 3 dose_dlxtp_dice_1.
// ERR is high while the three latches of any bit disagree. GATE reaches each bit's latches through its own dose_stbuf_2,
// which the flow keeps (block/dont_touch.tcl). The netlist is structural,
// so synthesis maps nothing, and it uses every row cell of the library.
// Inner wires are scalars, so that no net name needs escaping in the DEF.
module tmr4 (
    input  [3:0] D,
    input        GATE,
    output [3:0] Q,
    output       ERR
);

    // bit 0
    wire gate_bit0;                             // GATE after the bit's buffer
    wire copy0_bit0, copy1_bit0, copy2_bit0;    // the three latches
    wire not_both01_bit0;                       // !(copy0 & copy1)
    wire not_copy2_bit0;                        // !copy2
    wire all_ones_bit0;                         // copy0 & copy1 & copy2
    wire neither01_bit0;                        // !copy0 & !copy1
    wire either01_bit0;                         // copy0 | copy1
    wire all_zeros_bit0;                        // !copy0 & !copy1 & !copy2
    wire disagree_bit0;                         // the latches disagree
    dose_stbuf_2    gate_buffer0 (.A(GATE), .X(gate_bit0));
    dose_dlxtp_st_1 latch0_bit0 (.D(D[0]), .GATE(gate_bit0), .Q(copy0_bit0));
    dose_dlxtp_st_1 latch1_bit0 (.D(D[0]), .GATE(gate_bit0), .Q(copy1_bit0));
    dose_dlxtp_st_1 latch2_bit0 (.D(D[0]), .GATE(gate_bit0), .Q(copy2_bit0));
    dose_maj3_1     vote_bit0 (.A(copy0_bit0), .B(copy1_bit0), .C(copy2_bit0), .X(Q[0]));
    dose_stnand2_1  nand_both01_bit0 (.A(copy0_bit0), .B(copy1_bit0), .Y(not_both01_bit0));
    dose_stinv_1    inv_copy2_bit0 (.A(copy2_bit0), .Y(not_copy2_bit0));
    dose_stnor2_1   nor_ones_bit0 (.A(not_both01_bit0), .B(not_copy2_bit0), .Y(all_ones_bit0));
    dose_stnor2_1   nor_neither01_bit0 (.A(copy0_bit0), .B(copy1_bit0), .Y(neither01_bit0));
    dose_stinv_1    inv_either01_bit0 (.A(neither01_bit0), .Y(either01_bit0));
    dose_stnor2_1   nor_zeros_bit0 (.A(either01_bit0), .B(copy2_bit0), .Y(all_zeros_bit0));
    dose_stnor2_1   nor_disagree_bit0 (.A(all_ones_bit0), .B(all_zeros_bit0), .Y(disagree_bit0));

    // bit 1
    wire gate_bit1;                             // GATE after the bit's buffer
    wire copy0_bit1, copy1_bit1, copy2_bit1;    // the three latches
    wire not_both01_bit1;                       // !(copy0 & copy1)
    wire not_copy2_bit1;                        // !copy2
    wire all_ones_bit1;                         // copy0 & copy1 & copy2
    wire neither01_bit1;                        // !copy0 & !copy1
    wire either01_bit1;                         // copy0 | copy1
    wire all_zeros_bit1;                        // !copy0 & !copy1 & !copy2
    wire disagree_bit1;                         // the latches disagree
    dose_stbuf_2    gate_buffer1 (.A(GATE), .X(gate_bit1));
    dose_dlxtp_st_1 latch0_bit1 (.D(D[1]), .GATE(gate_bit1), .Q(copy0_bit1));
    dose_dlxtp_st_1 latch1_bit1 (.D(D[1]), .GATE(gate_bit1), .Q(copy1_bit1));
    dose_dlxtp_st_1 latch2_bit1 (.D(D[1]), .GATE(gate_bit1), .Q(copy2_bit1));
    dose_maj3_1     vote_bit1 (.A(copy0_bit1), .B(copy1_bit1), .C(copy2_bit1), .X(Q[1]));
    dose_stnand2_1  nand_both01_bit1 (.A(copy0_bit1), .B(copy1_bit1), .Y(not_both01_bit1));
    dose_stinv_1    inv_copy2_bit1 (.A(copy2_bit1), .Y(not_copy2_bit1));
    dose_stnor2_1   nor_ones_bit1 (.A(not_both01_bit1), .B(not_copy2_bit1), .Y(all_ones_bit1));
    dose_stnor2_1   nor_neither01_bit1 (.A(copy0_bit1), .B(copy1_bit1), .Y(neither01_bit1));
    dose_stinv_1    inv_either01_bit1 (.A(neither01_bit1), .Y(either01_bit1));
    dose_stnor2_1   nor_zeros_bit1 (.A(either01_bit1), .B(copy2_bit1), .Y(all_zeros_bit1));
    dose_stnor2_1   nor_disagree_bit1 (.A(all_ones_bit1), .B(all_zeros_bit1), .Y(disagree_bit1));

    // bit 2
    wire gate_bit2;                             // GATE after the bit's buffer
    wire copy0_bit2, copy1_bit2, copy2_bit2;    // the three latches
    wire not_both01_bit2;                       // !(copy0 & copy1)
    wire not_copy2_bit2;                        // !copy2
    wire all_ones_bit2;                         // copy0 & copy1 & copy2
    wire neither01_bit2;                        // !copy0 & !copy1
    wire either01_bit2;                         // copy0 | copy1
    wire all_zeros_bit2;                        // !copy0 & !copy1 & !copy2
    wire disagree_bit2;                         // the latches disagree
    dose_stbuf_2    gate_buffer2 (.A(GATE), .X(gate_bit2));
    dose_dlxtp_dice_1 latch0_bit2 (.D(D[2]), .GATE(gate_bit2), .Q(copy0_bit2));
    dose_dlxtp_dice_1 latch1_bit2 (.D(D[2]), .GATE(gate_bit2), .Q(copy1_bit2));
    dose_dlxtp_dice_1 latch2_bit2 (.D(D[2]), .GATE(gate_bit2), .Q(copy2_bit2));
    dose_maj3_1     vote_bit2 (.A(copy0_bit2), .B(copy1_bit2), .C(copy2_bit2), .X(Q[2]));
    dose_stnand2_1  nand_both01_bit2 (.A(copy0_bit2), .B(copy1_bit2), .Y(not_both01_bit2));
    dose_stinv_1    inv_copy2_bit2 (.A(copy2_bit2), .Y(not_copy2_bit2));
    dose_stnor2_1   nor_ones_bit2 (.A(not_both01_bit2), .B(not_copy2_bit2), .Y(all_ones_bit2));
    dose_stnor2_1   nor_neither01_bit2 (.A(copy0_bit2), .B(copy1_bit2), .Y(neither01_bit2));
    dose_stinv_1    inv_either01_bit2 (.A(neither01_bit2), .Y(either01_bit2));
    dose_stnor2_1   nor_zeros_bit2 (.A(either01_bit2), .B(copy2_bit2), .Y(all_zeros_bit2));
    dose_stnor2_1   nor_disagree_bit2 (.A(all_ones_bit2), .B(all_zeros_bit2), .Y(disagree_bit2));

    // bit 3
    wire gate_bit3;                             // GATE after the bit's buffer
    wire copy0_bit3, copy1_bit3, copy2_bit3;    // the three latches
    wire not_both01_bit3;                       // !(copy0 & copy1)
    wire not_copy2_bit3;                        // !copy2
    wire all_ones_bit3;                         // copy0 & copy1 & copy2
    wire neither01_bit3;                        // !copy0 & !copy1
    wire either01_bit3;                         // copy0 | copy1
    wire all_zeros_bit3;                        // !copy0 & !copy1 & !copy2
    wire disagree_bit3;                         // the latches disagree
    dose_stbuf_2    gate_buffer3 (.A(GATE), .X(gate_bit3));
    dose_dlxtp_dice_1 latch0_bit3 (.D(D[3]), .GATE(gate_bit3), .Q(copy0_bit3));
    dose_dlxtp_dice_1 latch1_bit3 (.D(D[3]), .GATE(gate_bit3), .Q(copy1_bit3));
    dose_dlxtp_dice_1 latch2_bit3 (.D(D[3]), .GATE(gate_bit3), .Q(copy2_bit3));
    dose_maj3_1     vote_bit3 (.A(copy0_bit3), .B(copy1_bit3), .C(copy2_bit3), .X(Q[3]));
    dose_stnand2_1  nand_both01_bit3 (.A(copy0_bit3), .B(copy1_bit3), .Y(not_both01_bit3));
    dose_stinv_1    inv_copy2_bit3 (.A(copy2_bit3), .Y(not_copy2_bit3));
    dose_stnor2_1   nor_ones_bit3 (.A(not_both01_bit3), .B(not_copy2_bit3), .Y(all_ones_bit3));
    dose_stnor2_1   nor_neither01_bit3 (.A(copy0_bit3), .B(copy1_bit3), .Y(neither01_bit3));
    dose_stinv_1    inv_either01_bit3 (.A(neither01_bit3), .Y(either01_bit3));
    dose_stnor2_1   nor_zeros_bit3 (.A(either01_bit3), .B(copy2_bit3), .Y(all_zeros_bit3));
    dose_stnor2_1   nor_disagree_bit3 (.A(all_ones_bit3), .B(all_zeros_bit3), .Y(disagree_bit3));

    // ERR is high while any bit's latches disagree
    wire agree_low;   // bits 0 and 1 agree
    wire agree_high;  // bits 2 and 3 agree
    dose_stnor2_1   nor_agree_low (.A(disagree_bit0), .B(disagree_bit1), .Y(agree_low));
    dose_stnor2_1   nor_agree_high (.A(disagree_bit2), .B(disagree_bit3), .Y(agree_high));
    dose_stnand2_1  nand_error (.A(agree_low), .B(agree_high), .Y(ERR));

endmodule

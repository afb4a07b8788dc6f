// TMR masking bench for tmr4
`timescale 1ns/1ps

module tmr4_bench;

    // Wait 10 ns after each change: GATE to ERR takes about 3.6 ns on the
    // specify delays, and a forced latch reaches ERR in about 2 ns.
    localparam real SETTLE = 10.0;

    reg  [3:0] D;
    reg        GATE;
    wire [3:0] Q;
    wire       ERR;

    reg  [3:0] stored;
    reg        wrong_value;
    integer    steps = 0;
    integer    failures = 0;

    tmr4 dut (.D(D), .GATE(GATE), .Q(Q), .ERR(ERR));

    // score one step
    task automatic score(input string name, input string shown, input string faults);
        steps = steps + 1;
        if (faults == "") begin
            $display("%s: %s, ok", name, shown);
        end else begin
            failures = failures + 1;
            $display("%s: %s, FAIL (%s)", name, shown, faults);
        end
    endtask

    // Add one fault to a list. Icarus 13 gives an empty string from ?: on
    // string operands and Icarus 12 aborts, so this uses if.
    function automatic string note(input string faults, input string fault);
        if (faults == "")
            return fault;
        return {faults, "; ", fault};
    endfunction

    // Force with wrong_value as the expression, so the held level follows
    // that reg; it is set before a force and left alone until the release.
    task automatic force_latch(input integer position, input integer latch);
        case (3 * position + latch)
            0:  force dut.latch0_bit0.Q = wrong_value;
            1:  force dut.latch1_bit0.Q = wrong_value;
            2:  force dut.latch2_bit0.Q = wrong_value;
            3:  force dut.latch0_bit1.Q = wrong_value;
            4:  force dut.latch1_bit1.Q = wrong_value;
            5:  force dut.latch2_bit1.Q = wrong_value;
            6:  force dut.latch0_bit2.Q = wrong_value;
            7:  force dut.latch1_bit2.Q = wrong_value;
            8:  force dut.latch2_bit2.Q = wrong_value;
            9:  force dut.latch0_bit3.Q = wrong_value;
            10: force dut.latch1_bit3.Q = wrong_value;
            11: force dut.latch2_bit3.Q = wrong_value;
        endcase
    endtask

    // hand the latch output back to its cell
    task automatic release_latch(input integer position, input integer latch);
        case (3 * position + latch)
            0:  release dut.latch0_bit0.Q;
            1:  release dut.latch1_bit0.Q;
            2:  release dut.latch2_bit0.Q;
            3:  release dut.latch0_bit1.Q;
            4:  release dut.latch1_bit1.Q;
            5:  release dut.latch2_bit1.Q;
            6:  release dut.latch0_bit2.Q;
            7:  release dut.latch1_bit2.Q;
            8:  release dut.latch2_bit2.Q;
            9:  release dut.latch0_bit3.Q;
            10: release dut.latch1_bit3.Q;
            11: release dut.latch2_bit3.Q;
        endcase
    endtask

    // write a word, close GATE, then move D away
    task automatic write(input [3:0] data);
        string faults;
        faults = "";
        D = data;
        #SETTLE GATE = 1;
        #SETTLE GATE = 0;
        #SETTLE D = ~data;
        #SETTLE;
        stored = data;
        if (Q !== data)
            faults = note(faults, $sformatf("Q should be %b", data));
        if (ERR !== 1'b0)
            faults = note(faults, "ERR should be 0");
        score($sformatf("write %b", data), $sformatf("Q=%b, ERR=%b", Q, ERR), faults);
    endtask

    // upset one latch; the vote must hide it
    task automatic upset_one(input integer position, input integer latch);
        string faults;
        reg [3:0] upset_q, released_q;
        reg       upset_err, released_err;
        faults = "";
        wrong_value = ~stored[position];
        force_latch(position, latch);
        #SETTLE;
        upset_q = Q;
        upset_err = ERR;
        release_latch(position, latch);
        #SETTLE;
        released_q = Q;
        released_err = ERR;
        if (upset_q !== stored)
            faults = note(faults, $sformatf("Q should stay %b", stored));
        if (upset_err !== 1'b1)
            faults = note(faults, "ERR should be 1");
        if (released_q !== stored)
            faults = note(faults, $sformatf("Q should be %b after release", stored));
        if (released_err !== 1'b0)
            faults = note(faults, "ERR should be 0 after release");
        score($sformatf("bit %0d latch %0d forced to %b", position, latch, wrong_value),
              $sformatf("Q=%b, ERR=%b; released Q=%b, ERR=%b",
                        upset_q, upset_err, released_q, released_err),
              faults);
    endtask

    // upset two latches of a bit; the vote must pass it to Q
    task automatic upset_two(input integer position, input integer first, input integer second);
        string faults;
        reg [3:0] expected, upset_q, released_q;
        reg       upset_err, released_err;
        faults = "";
        wrong_value = ~stored[position];
        expected = stored;
        expected[position] = wrong_value;
        force_latch(position, first);
        force_latch(position, second);
        #SETTLE;
        upset_q = Q;
        upset_err = ERR;
        release_latch(position, first);
        release_latch(position, second);
        #SETTLE;
        released_q = Q;
        released_err = ERR;
        if (upset_q !== expected)
            faults = note(faults, $sformatf("Q should show the upset as %b", expected));
        if (upset_err !== 1'b1)
            faults = note(faults, "ERR should be 1");
        if (released_q !== stored)
            faults = note(faults, $sformatf("Q should be %b after release", stored));
        if (released_err !== 1'b0)
            faults = note(faults, "ERR should be 0 after release");
        score($sformatf("bit %0d latches %0d and %0d forced to %b", position, first, second, wrong_value),
              $sformatf("Q=%b, ERR=%b; released Q=%b, ERR=%b",
                        upset_q, upset_err, released_q, released_err),
              faults);
    endtask

    initial begin
        D = 4'b0000;
        GATE = 1'b0;

        // write clean words
        $display("writing 1111 and 0000");
        write(4'b1111);
        write(4'b0000);

        // upset each latch holding a 1 and a 0
        write(4'b0101);
        $display("upsetting one latch at a time over 0101");
        for (integer position = 0; position < 4; position = position + 1)
            for (integer latch = 0; latch < 3; latch = latch + 1)
                upset_one(position, latch);
        write(4'b1010);
        $display("upsetting one latch at a time over 1010");
        for (integer position = 0; position < 4; position = position + 1)
            for (integer latch = 0; latch < 3; latch = latch + 1)
                upset_one(position, latch);

        // upset two latches of each bit
        $display("upsetting two latches of each bit over 1010");
        upset_two(0, 0, 1);
        upset_two(1, 1, 2);
        upset_two(2, 0, 2);
        upset_two(3, 0, 1);

        // report the count
        if (failures == 0)
            $display("PASS %0d steps", steps);
        else
            $display("FAIL %0d of %0d steps", failures, steps);
        $finish;
    end

endmodule

// tb_reset: no output of the calibration logic is unknown after its
// asynchronous reset.
//
// Every output bit (t[7:0], cal, rd, ready) is checked for X or Z
//   1. at power-up: all inputs unknown, no clock, rst_n falling;
//   2. with the clock stopped high and low, inputs unknown, reset held;
//   3. within a running search, reset falling away from the clock edges;
//   4. through the wait after release, with y unknown (the wait must not
//      read the amplifier).
// Last line: unknown_after_reset = N (count of unknown output bits seen).

`timescale 1ns / 1ps

module tb_reset;

    logic       clk, rst_n, pd, rd_req, recal, y;
    wire  [7:0] t;
    wire        cal, rd, ready;

    onecim_ctrl dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .rd_req(rd_req), .recal(recal), .y(y),
        .t(t), .cal(cal), .rd(rd), .ready(ready));

    int unknown = 0;
    int looks   = 0;

    // count the unknown bits of all outputs
    task automatic look(input string when);
        logic [10:0] outs;
        int bad;
        outs = {t, cal, rd, ready};
        bad = 0;
        looks++;
        for (int i = 0; i < 11; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad++;
        if (bad > 0) $display("UNKNOWN %s: t=%b cal=%b rd=%b ready=%b", when, t, cal, rd, ready);
        unknown += bad;
    endtask

    initial begin
        // 1. power-up: everything unknown, then reset falls
        clk = 1'bx; rst_n = 1'bx; pd = 1'bx; rd_req = 1'bx; recal = 1'bx; y = 1'bx;
        #1  rst_n = 1'b1;
        #1  rst_n = 1'b0;
        #1  look("power-up, clock and inputs unknown");

        // 2. reset held, clock stopped low then high, inputs unknown
        clk = 1'b0;
        #2  look("reset held, clock low");
        clk = 1'b1;
        #2  look("reset held, clock high");
        clk = 1'b0;   // a falling edge with reset held
        #2  look("reset held, falling edge");

        // 3. run into a search, then reset between edges
        pd = 1'b0; rd_req = 1'b0; recal = 1'b0; y = 1'b1;
        clk = 1'b1;
        #3 rst_n = 1'b1;
        repeat (9) begin
            #5 clk = 1'b0;
            #5 clk = 1'b1;
        end
        if (cal !== 1'b1) $display("note: not in a search when reset falls (cal=%b)", cal);
        #2.7 rst_n = 1'b0;
        #0.1 look("reset within a search, at once");
        #1   look("reset within a search, 1 ns on");
        #1.2 clk = 1'b0;
        #1   look("reset within a search, falling edge");

        // 4. release in the high phase, then the wait with y unknown
        #4 clk = 1'b1;
        #2 rst_n = 1'b1;
        y = 1'bx;
        repeat (4) begin
            #3 clk = 1'b0;
            #1 look("wait after release, y unknown");
            #1 clk = 1'b1;
            #5;
        end

        $display("looks = %0d", looks);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule

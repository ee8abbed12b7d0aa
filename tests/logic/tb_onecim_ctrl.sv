// tb_onecim_ctrl: self-checking bench of the calibration logic.
//
// The logic runs against
//   - a model of the sense amplifier with a given input offset, in trim LSBs
//     (y = 1 while the offset still wins against the applied trim), one
//     offset for the read search (rd = 1) and one for the threshold search;
//   - a cycle reference model of the documented behaviour (rtl/onecim_ctrl.sv
//     header and doc/design.md), compared with every output after every
//     falling edge;
//   - checks that do not come from that model: each search ends at the code
//     found by trying all 256 codes on the amplifier model, the trials of a
//     search are the final code's upper bits, READY comes 21 falling edges
//     after reset release or PD falling (16 after a recal), and the applied
//     trim is monotone in the code over all 256 codes, clamped at -127 and
//     +127, with READ_BIAS saturating.
// Last line: failures = N (count of failed checks).

`timescale 1ns / 1ps

module tb_onecim_ctrl;

    localparam int WAIT_CYCLES = 4;
    localparam int READ_BIAS   = 8;
    localparam int WAKE_EDGES  = WAIT_CYCLES + 1 + 16;   // 21
    localparam int RECAL_EDGES = 16;

    logic       clk = 1'b1, rst_n = 1'b1, pd = 1'b0, rd_req = 1'b0, recal = 1'b0, y = 1'b0;
    wire  [7:0] t;
    wire        cal, rd, ready;

    onecim_ctrl #(.WAIT_CYCLES(WAIT_CYCLES), .READ_BIAS(READ_BIAS)) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .rd_req(rd_req), .recal(recal), .y(y),
        .t(t), .cal(cal), .rd(rd), .ready(ready));

    // 100 MHz: clock high 0-5 ns, falling edges at 5, 15, 25, ... ns
    always #5 clk = ~clk;

    int failures = 0;
    int checks   = 0;
    int seed     = 12345;   // fixed seed
    int nfall    = 0;       // falling edges since t = 0

    task automatic fail(input string what);
        failures++;
        if (failures <= 30) $display("FAIL at %0t ps (edge %0d): %s", $time, nfall, what);
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) fail(what);
    endtask

    // ---------------------------------------------------------------- trim
    // applied trim in LSBs, as the amplifier reads side and magnitude
    function automatic int trim_value(input logic [7:0] tt);
        return tt[7] ? int'(tt[6:0]) : -int'(tt[6:0]);
    endfunction

    // the documented order: code c applies -127 .. -0, +0 .. +127
    function automatic int code_value(input int c);
        return (c >= 128) ? c - 128 : c - 127;
    endfunction

    // trim bits of code c, written from the side/magnitude definition
    function automatic logic [7:0] trim_of(input int c);
        return (c >= 128) ? {1'b1, 7'(c - 128)} : {1'b0, 7'(127 - c)};
    endfunction

    function automatic int read_code(input int c);
        return (c + READ_BIAS > 255) ? 255 : c + READ_BIAS;
    endfunction

    // ----------------------------------------------------- amplifier model
    real off_read = 0.0;   // offset seen with rd = 1, trim LSBs
    real off_thr  = 0.0;   // offset seen with rd = 0

    function automatic logic amp(input real off, input logic [7:0] tt);
        return off > real'(trim_value(tt));
    endfunction

    // the code a search must end at: the highest code the offset still beats
    // (0 when it beats none: the low clamp)
    function automatic int expected_code(input real off);
        int best = 0;
        for (int c = 0; c < 256; c++)
            if (amp(off, trim_of(c))) best = c;
        return best;
    endfunction

    // y: the amplifier decides after SAE (mid clock-high) and its SR latch
    // holds the result to the next decision; outside a calibration y is a
    // MAC result, random here
    always @(posedge clk) begin
        #2;
        if (cal === 1'b1) y = amp(rd ? off_read : off_thr, t);
        else              y = $random(seed) & 1;
    end

    // ----------------------------------------------------- reference model
    typedef enum int { M_WAIT, M_SEARCH, M_READY } mmode_t;
    mmode_t     m_mode;
    int         m_cnt, m_step, m_code, m_cread, m_cthr;
    logic [7:0] m_t;
    logic       m_cal, m_rd, m_ready, m_recal_q;
    bit         m_on = 1'b0;       // compare after each edge

    task automatic m_reset();
        m_mode = M_WAIT; m_cnt = 0; m_step = 0; m_code = 128;
        m_cread = 128; m_cthr = 128; m_recal_q = 1'b0;
        m_t = trim_of(128); m_cal = 1'b0; m_rd = 1'b0; m_ready = 1'b0;
    endtask

    task automatic m_start();
        m_mode = M_SEARCH; m_step = 0; m_code = 128;
        m_t = trim_of(128); m_cal = 1'b1; m_rd = 1'b1;
    endtask

    task automatic m_ready_out();
        m_rd = rd_req;
        m_t  = rd_req ? trim_of(read_code(m_cread)) : trim_of(m_cthr);
    endtask

    task automatic m_edge();
        bit rise;
        int b;
        rise = recal && !m_recal_q;
        m_recal_q = recal;
        if (pd) begin
            m_mode = M_WAIT; m_cnt = 0; m_cal = 1'b0; m_rd = 1'b0; m_ready = 1'b0;
            return;
        end
        case (m_mode)
            M_WAIT:
                if (m_cnt == WAIT_CYCLES) m_start();
                else m_cnt++;
            M_SEARCH:
                if (rise) m_start();
                else begin
                    m_step++;                          // 1..16
                    b = 7 - (m_step - 1) % 8;          // bit decided now
                    if (!y) m_code = m_code & ~(1 << b);
                    if (b > 0) begin
                        m_code = m_code | (1 << (b - 1));
                        m_t = trim_of(m_code);
                    end else if (m_step == 8) begin
                        m_cread = m_code; m_code = 128; m_t = trim_of(128); m_rd = 1'b0;
                    end else begin
                        m_cthr = m_code; m_mode = M_READY; m_cal = 1'b0; m_ready = 1'b1;
                        m_ready_out();
                    end
                end
            M_READY:
                if (rise) begin m_start(); m_ready = 1'b0; end
                else m_ready_out();
        endcase
    endtask

    always @(negedge rst_n) m_reset();

    always @(negedge clk) begin
        nfall++;
        if (rst_n === 1'b1) m_edge();
        #1;
        if (m_on) begin
            check((^{t, cal, rd, ready}) !== 1'bx, $sformatf("unknown output t=%b cal=%b rd=%b ready=%b", t, cal, rd, ready));
            check(t === m_t,         $sformatf("t = %h, model %h", t, m_t));
            check(cal === m_cal,     $sformatf("cal = %b, model %b", cal, m_cal));
            check(rd === m_rd,       $sformatf("rd = %b, model %b", rd, m_rd));
            check(ready === m_ready, $sformatf("ready = %b, model %b", ready, m_ready));
        end
    end

    // ------------------------------------------------------------- helpers
    // after the next falling edge, outputs settled
    task automatic tick();
        @(negedge clk);
        #1;
    endtask

    // edges until READY rises (0 if not within limit)
    task automatic edges_to_ready(input int limit, output int n);
        n = 0;
        for (int i = 1; i <= limit; i++) begin
            tick();
            if (ready === 1'b1) begin n = i; return; end
        end
    endtask

    // the trials of a search are the final code's upper bits and the next bit
    // (checked on the trim applied after each decision)
    task automatic check_search_trials(input int code_exp, input string which);
        for (int k = 1; k <= 7; k++) begin
            int trial;
            tick();
            trial = (code_exp & ~((1 << (8 - k)) - 1)) | (1 << (7 - k));
            check(t === trim_of(trial), $sformatf("%s search trial %0d: t = %h, want %h (code %0d)",
                                                  which, k, t, trim_of(trial), trial));
        end
    endtask

    // a whole wake-up from an edge that starts the wait (reset release or PD
    // falling, both before the next edge): the wait, both searches with their
    // trials, and READY at WAKE_EDGES
    task automatic wake_and_check(input real ofr, input real oft, input string why);
        int cr, ct;
        off_read = ofr; off_thr = oft;
        cr = expected_code(ofr); ct = expected_code(oft);
        for (int i = 1; i <= WAIT_CYCLES; i++) begin
            tick();
            check(cal === 1'b0 && rd === 1'b0 && ready === 1'b0, $sformatf("%s: wait edge %0d not idle", why, i));
        end
        tick();   // edge 0 of the read search
        check(cal === 1'b1 && rd === 1'b1 && t === 8'h80, $sformatf("%s: read search does not start at edge %0d", why, WAIT_CYCLES + 1));
        check_search_trials(cr, "read");
        tick();   // decision 8 of the read search, edge 0 of the threshold search
        check(cal === 1'b1 && rd === 1'b0 && t === 8'h80 && ready === 1'b0, $sformatf("%s: threshold search does not start", why));
        check_search_trials(ct, "threshold");
        tick();   // decision 8 of the threshold search
        check(ready === 1'b1, $sformatf("%s: READY not at edge %0d", why, WAKE_EDGES));
        check_codes(cr, ct, why);
    endtask

    // in READY: t and rd follow rd_req, with the searched codes
    task automatic check_codes(input int cr, input int ct, input string why);
        logic keep;
        keep = rd_req;
        rd_req = 1'b0;
        tick();
        check(ready === 1'b1 && rd === 1'b0 && t === trim_of(ct),
              $sformatf("%s: threshold code: t = %h, want %h (code %0d, offset %f)", why, t, trim_of(ct), ct, off_thr));
        rd_req = 1'b1;
        tick();
        check(ready === 1'b1 && rd === 1'b1 && t === trim_of(read_code(cr)),
              $sformatf("%s: read code: t = %h, want %h (code %0d + %0d, offset %f)", why, t, trim_of(read_code(cr)), cr, READ_BIAS, off_read));
        rd_req = keep;
    endtask

    // recal pulse of one clock, seen at the next falling edge
    task automatic recal_and_check(input real ofr, input real oft, input string why);
        int n;
        off_read = ofr; off_thr = oft;
        recal = 1'b1;
        tick();
        recal = 1'b0;
        check(cal === 1'b1 && rd === 1'b1 && ready === 1'b0 && t === 8'h80, $sformatf("%s: recal does not restart", why));
        edges_to_ready(40, n);
        check(n == RECAL_EDGES, $sformatf("%s: READY %0d edges after recal, want %0d", why, n, RECAL_EDGES));
        check_codes(expected_code(ofr), expected_code(oft), why);
    endtask

    task automatic do_reset();
        rst_n = 1'b0;
        #3;
        check(t === 8'h80 && cal === 1'b0 && rd === 1'b0 && ready === 1'b0, "outputs not at their reset values");
        @(posedge clk);
        #1;
        rst_n = 1'b1;   // released in the high phase: the next edge is wait edge 1
    endtask

    // ---------------------------------------------------------------- tests
    real offs[$];
    int  n;
    logic [7:0] tv [256];

    initial begin
        m_reset();
        #1;
        // 1. reset (an edge at 1 ns), wake-up with its full sequence
        @(negedge clk); #2;
        do_reset();
        m_on = 1'b1;
        wake_and_check(37.4, -12.6, "first wake");

        // 2. offsets over and beyond the range, both signs, both searches:
        //    each pair by a recal from READY
        for (real o = -140.3; o <= 140.0; o += 1.37) offs.push_back(o);
        n = offs.size();
        for (int i = 0; i < n; i++) offs.push_back(-offs[i] * 0.61 + 0.25);
        offs.push_back(-127.5); offs.push_back(-126.5); offs.push_back(-0.5); offs.push_back(0.5);
        offs.push_back(126.5); offs.push_back(127.5); offs.push_back(1000.0); offs.push_back(-1000.0);
        //    (rd_req held at 0 or 1 through the search: READY's first edge obeys it)
        foreach (offs[i]) begin
            rd_req = i[0];
            recal_and_check(offs[i], offs[(i * 7 + 3) % offs.size()], $sformatf("offset pair %0d", i));
        end
        rd_req = 1'b0;

        // clamps, and READ_BIAS saturating near the top
        recal_and_check(200.0, -200.0, "clamps");
        check(expected_code(200.0) == 255 && expected_code(-200.0) == 0, "clamp codes of the amplifier model");
        rd_req = 1'b1; tick();
        check(t === 8'hFF && trim_value(t) == 127, "read trim at the high clamp");
        rd_req = 1'b0; tick();
        check(t === 8'h7F && trim_value(t) == -127, "threshold trim at the low clamp");
        for (real o = 118.5; o < 128.0; o += 1.0) begin
            recal_and_check(o, o, $sformatf("read bias near the top, offset %f", o));
            rd_req = 1'b1; tick();
            check(trim_value(t) == ((expected_code(o) + READ_BIAS > 255) ? 127 : code_value(expected_code(o) + READ_BIAS)),
                  $sformatf("read bias at code %0d", expected_code(o)));
            rd_req = 1'b0;
        end

        // 3. the trim over all 256 codes, through the output registers (the
        //    bench writes the final code register, which holds in READY):
        //    threshold path (t = map(c)) and read path (t = map(min(c + 8, 255)))
        rd_req = 1'b0;
        for (int c = 0; c < 256; c++) begin
            dut.c_thr = 8'(c);   // held there by the register's own feedback in READY
            m_cthr = c;
            tick();
            tv[c] = t;
            check(trim_value(t) == code_value(c) && t[7] == (c >= 128), $sformatf("trim of code %0d: t = %h", c, t));
            if (c > 0) check(trim_value(tv[c]) >= trim_value(tv[c - 1]), $sformatf("trim not monotone at code %0d", c));
        end
        check(trim_value(tv[0]) == -127 && trim_value(tv[255]) == 127, "trim ends not at -127 and +127");
        rd_req = 1'b1;
        for (int c = 0; c < 256; c++) begin
            dut.c_read = 8'(c);
            m_cread = c;
            tick();
            check(trim_value(t) == code_value(read_code(c)), $sformatf("read trim of code %0d: t = %h", c, t));
            if (c >= 255 - READ_BIAS) check(t === 8'hFF, $sformatf("read code %0d does not saturate", c));
        end
        rd_req = 1'b0;
        recal_and_check(5.3, -5.3, "after the trim sweep");

        // 4. recal within a search restarts both searches, new offsets
        for (int k = 1; k <= 16; k++) begin
            off_read = 60.2; off_thr = -60.2;
            recal = 1'b1; tick(); recal = 1'b0;
            repeat (k) tick();   // k edges into the search
            recal_and_check(-20.7 + k, 33.3 - k, $sformatf("recal %0d edges into a search", k));
        end
        // a long recal level counts once
        off_read = 12.2; off_thr = 80.9;
        recal = 1'b1;
        edges_to_ready(40, n);
        check(n == RECAL_EDGES + 1, $sformatf("long recal: READY after %0d edges, want %0d", n, RECAL_EDGES + 1));
        repeat (30) begin
            tick();
            check(ready === 1'b1 && cal === 1'b0, "long recal restarted a search");
        end
        recal = 1'b0;
        repeat (3) tick();
        check_codes(expected_code(12.2), expected_code(80.9), "long recal");

        // 5. power-down: stops at once and holds t; its fall restarts the wait
        for (int k = 0; k <= 18; k += 3) begin
            logic [7:0] held;
            off_read = 90.1; off_thr = 2.2;
            recal = 1'b1; tick(); recal = 1'b0;
            repeat (k) tick();
            held = t;
            pd = 1'b1;
            repeat (3) begin
                tick();
                check(ready === 1'b0 && cal === 1'b0 && rd === 1'b0 && t === held,
                      $sformatf("power-down %0d edges into a search: not stopped or t moved", k));
            end
            recal = 1'b1;   // ignored in power-down
            tick();
            pd = 1'b0;
            wake_and_check(-44.4 + k, 100.6 - k, $sformatf("wake after power-down at %0d", k));
            recal = 1'b0;
        end
        // a PD pulse within the wait restarts it
        pd = 1'b1; tick(); pd = 1'b0;
        tick(); tick();
        pd = 1'b1; tick(); pd = 1'b0;
        edges_to_ready(60, n);
        check(n == WAKE_EDGES, $sformatf("PD pulse in the wait: READY after %0d edges, want %0d", n, WAKE_EDGES));
        // recal during the wait is ignored
        pd = 1'b1; tick(); pd = 1'b0;
        tick(); recal = 1'b1; tick(); recal = 1'b0;
        edges_to_ready(60, n);
        check(n == WAKE_EDGES - 2, $sformatf("recal in the wait: READY after %0d more edges, want %0d", n, WAKE_EDGES - 2));

        // 6. asynchronous reset within a search, away from the clock edges
        recal = 1'b1; tick(); recal = 1'b0;
        repeat (6) tick();
        #2.3;
        do_reset();
        wake_and_check(-3.3, 3.3, "wake after reset within a search");

        repeat (3) tick();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench is a failure, not a silent pass
    initial begin
        #5ms;
        $display("FAIL: time limit");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

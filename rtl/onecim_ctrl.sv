// onecim_ctrl: wake-up and calibration logic of the ONECIM column.
//
// After reset or power-down the logic waits for the switched supply VDDV,
// then runs two successive-approximation searches of the sense amplifier's
// trim with both amplifier inputs on the reference bitline (cal = 1):
//   1. the read code,      rd = 1 (reference at its precharge level),
//   2. the threshold code, rd = 0 (reference pulled by its own cells),
// and raises ready. A recal pulse repeats both searches without the wait.
//
// Timing. Every register changes on the FALLING edge of clk. y comes from the
// amplifier's SR latch, valid from the middle of the clock-high phase to the
// next one; it is sampled at the falling edge, and t, cal and rd change at
// that same edge, so they settle during precharge (clock low), a half period
// before the next evaluation. All outputs come straight from flip-flops.
//
// Search of a code c (offset binary, 8 evaluations):
//   edge 0      : c = 1000_0000 (trial of bit 7)
//   edge k=1..8 : keep trial bit 8-k if the sampled y = 1, else clear it;
//                 for k < 8 set bit 7-k as the next trial; after k = 8 the
//                 code is final. Edge 8 of the read search is edge 0 of the
//                 threshold search; edge 8 of the threshold search raises
//                 ready.
// y = 1 means V(INN) > V(INP) still wins against the applied trim, so the
// trim must grow: keep the bit.
//
// Trim mapping (the amplifier reads side and magnitude):
//   t[7] = c[7], t[6:0] = c[7] ? c[6:0] : ~c[6:0]
// so the applied trim runs -127 .. -0, +0 .. +127 as c rises (monotone).
//
// In ready: rd = rd_req (registered); t = map(c_thr) when rd = 0 and
// t = map(min(c_read + READ_BIAS, 255)) when rd = 1 (saturating).
//
// Power-down (pd = 1, at once, with or without a clock edge): ready = 0,
// cal = 0, rd = 0, any search stops, t holds. The wait restarts from zero at every
// falling edge that samples pd = 1; WAIT_CYCLES falling edges with pd = 0
// follow before the first search edge. From pd falling to ready rising:
// WAIT_CYCLES + 1 + 16 falling edges (21 with WAIT_CYCLES = 4).
//
// recal: its rising level seen at a falling edge (recal = 1 now, 0 at the
// edge before) starts both searches at that edge, from ready or from within
// a search (the reference may have changed under it); a long level counts
// once. It is ignored in power-down and during the wait, which ends in both
// searches anyway.
//
// Asynchronous active-low reset: t = map(128) = 1000_0000, cal = rd = ready
// = 0, codes at 128, and the wake sequence (the wait) starts at release.

`timescale 1ns / 1ps

module onecim_ctrl #(
    parameter int WAIT_CYCLES = 4,   // falling edges for VDDV to rise after pd falls
    parameter int READ_BIAS   = 8    // LSBs added to the read code
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       rd_req,
    input  logic       recal,
    input  logic       y,
    output logic [7:0] t,
    output logic       cal,
    output logic       rd,
    output logic       ready
);

    localparam int CW = (WAIT_CYCLES < 1) ? 1 : $clog2(WAIT_CYCLES + 1);

    typedef enum logic [1:0] {
        S_WAIT = 2'd0,   // power-down or waiting for VDDV
        S_RDS  = 2'd1,   // searching the read code
        S_THS  = 2'd2,   // searching the threshold code
        S_RDY  = 2'd3    // codes valid, reads and evaluations
    } state_t;

    // monotone map from the offset-binary code to side and magnitude
    function automatic logic [7:0] trim_map(input logic [7:0] c);
        trim_map = {c[7], c[7] ? c[6:0] : ~c[6:0]};
    endfunction

    // read code plus READ_BIAS, saturating at 255
    function automatic logic [7:0] read_code(input logic [7:0] c);
        logic [9:0] sum;
        sum = {2'b00, c} + 10'(READ_BIAS);
        read_code = (sum > 10'd255) ? 8'hFF : sum[7:0];
    endfunction

    state_t      state, state_n;
    logic [CW-1:0] cnt, cnt_n;         // wait counter
    logic [7:0]  c, c_n;               // trial code of the running search
    logic [7:0]  bitm, bitm_n;         // one-hot: bit under trial
    logic [7:0]  c_read, c_read_n;     // final read code
    logic [7:0]  c_thr, c_thr_n;       // final threshold code
    logic        recal_q;              // recal as sampled at the previous edge
    logic [7:0]  t_n;
    logic        cal_n, rd_n, ready_n;

    wire recal_rise = recal & ~recal_q;

    // bit decision of the running search: keep the trial bit on y = 1
    wire [7:0] c_dec = y ? c : (c & ~bitm);
    // the next trial: the decided code with the next lower bit set
    wire [7:0] bitm_next = bitm >> 1;
    wire [7:0] c_try     = c_dec | bitm_next;

    // trims that the next edge may apply (outside always_comb, so that every
    // simulator keeps exact sensitivity)
    localparam logic [7:0] T_START = 8'h80;   // trim_map(8'h80)
    wire [7:0] t_try     = trim_map(c_try);
    wire [7:0] t_thr_new = trim_map(c_dec);
    wire [7:0] t_thr     = trim_map(c_thr);
    wire [7:0] t_read    = trim_map(read_code(c_read));
    wire       last_bit  = bitm[0];

    always_comb begin
        state_n  = state;
        cnt_n    = cnt;
        c_n      = c;
        bitm_n   = bitm;
        c_read_n = c_read;
        c_thr_n  = c_thr;
        t_n      = t;
        cal_n    = cal;
        rd_n     = rd;
        ready_n  = ready;

        if (pd) begin
            // power-down: stop, and restart the wait when pd falls
            state_n = S_WAIT;
            cnt_n   = '0;
            cal_n   = 1'b0;
            rd_n    = 1'b0;
            ready_n = 1'b0;
        end else begin
            case (state)
                S_WAIT: begin
                    if (cnt >= CW'(WAIT_CYCLES)) begin
                        // first edge of the read search
                        state_n = S_RDS;
                        c_n     = 8'h80;
                        bitm_n  = 8'h80;
                        t_n     = T_START;
                        cal_n   = 1'b1;
                        rd_n    = 1'b1;
                    end else begin
                        cnt_n = cnt + 1'b1;
                    end
                end

                S_RDS, S_THS: begin
                    if (recal_rise) begin
                        // the reference changed: both searches again
                        state_n = S_RDS;
                        c_n     = 8'h80;
                        bitm_n  = 8'h80;
                        t_n     = T_START;
                        cal_n   = 1'b1;
                        rd_n    = 1'b1;
                    end else if (last_bit) begin
                        // eighth decision: the code is final
                        if (state == S_RDS) begin
                            c_read_n = c_dec;
                            state_n  = S_THS;
                            c_n      = 8'h80;
                            bitm_n   = 8'h80;
                            t_n      = T_START;
                            cal_n    = 1'b1;
                            rd_n     = 1'b0;
                        end else begin
                            c_thr_n  = c_dec;
                            state_n  = S_RDY;
                            cal_n    = 1'b0;
                            ready_n  = 1'b1;
                            rd_n     = rd_req;
                            t_n      = rd_req ? t_read : t_thr_new;
                        end
                    end else begin
                        // keep or clear this bit, try the next lower one
                        bitm_n = bitm_next;
                        c_n    = c_try;
                        t_n    = t_try;
                    end
                end

                S_RDY: begin
                    if (recal_rise) begin
                        state_n = S_RDS;
                        c_n     = 8'h80;
                        bitm_n  = 8'h80;
                        t_n     = T_START;
                        cal_n   = 1'b1;
                        rd_n    = 1'b1;
                        ready_n = 1'b0;
                    end else begin
                        rd_n = rd_req;
                        t_n  = rd_req ? t_read : t_thr;
                    end
                end

                default: state_n = S_WAIT;
            endcase
        end
    end

    // state, wait counter and the mode outputs: reset by rst_n and, without
    // a clock edge, by pd, so that a host that holds the clock in power-down
    // still gets the wait and both searches after it (a clock stopped while
    // pd is high would otherwise leave ready high and the old codes in use)
    wire arst = ~rst_n | pd;

    always_ff @(negedge clk or posedge arst) begin
        if (arst) begin
            state <= S_WAIT;
            cnt   <= '0;
            cal   <= 1'b0;
            rd    <= 1'b0;
            ready <= 1'b0;
        end else begin
            state <= state_n;
            cnt   <= cnt_n;
            cal   <= cal_n;
            rd    <= rd_n;
            ready <= ready_n;
        end
    end

    // codes and trim: reset by rst_n only; held through power-down
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            c       <= 8'h80;
            bitm    <= 8'h80;
            c_read  <= 8'h80;
            c_thr   <= 8'h80;
            recal_q <= 1'b0;
            t       <= T_START;
        end else begin
            c       <= c_n;
            bitm    <= bitm_n;
            c_read  <= c_read_n;
            c_thr   <= c_thr_n;
            recal_q <= recal;
            t       <= t_n;
        end
    end

endmodule

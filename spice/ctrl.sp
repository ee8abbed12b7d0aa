* ctrl: the wake-up and calibration logic of the ONECIM column, as placed in
* the transistor-level benches. The logic itself is rtl/onecim_ctrl.sv,
* compiled for Icarus (build/onecim_ctrl.vvp, `make logic`) and run inside
* ngspice through the d_cosim code model. Every pin of the block is a real
* kit gate on the logic supply VDDL:
*   input  pin -> sg13g2_buf_1 (VDDL) -> adc_bridge, one threshold at VDDL/2
*   output bit <- dac_bridge, 0 / VDDL, 30 ps edges -> sg13g2_buf_2 (VDDL)
* so the nets of the macro see a standard cell's gate load and drive, and the
* logic's supply current flows in VDDL, not in the macro's VDD.
*
* Ports: CLK RSTN PD RDREQ RECAL Y | T0..T7 CAL RD READY | VDDL VSS
* Parameter vddl: the value of the logic supply, for the bridges' levels
* (the bridges see no supply pin); give the same value as the source on VDDL.
*
* Timing of the logic (rtl/onecim_ctrl.sv): every register changes on the
* falling edge of CLK; Y is sampled at that edge; T, CAL, RD and READY change
* one flip-flop delay after it. From reset release or PD falling to READY:
* 21 falling edges.
*
* Path of the compiled logic: $ROOT is the project's root. signoff writes it
* into the decks it runs and links the file into the run folder; a plain
* ngspice run expands environment variables in .include lines only, so a
* hand run substitutes it (see benches/ctrl_demo.sp). ngspice lowers the case
* of a sim_args path. If the file is missing, plain ngspice only prints
* "Unable to open input file" and runs on with every output at 0.
*
* Reset: the logic is event driven. RSTN held low from t = 0 resets nothing
* until the first falling CLK edge, and until then every output reads 0 (not
* T = 1000_0000). A deck starts RSTN high and pulls it low after t = 0.
*
* Run that checked it: benches/ctrl_demo.sp, plain ngspice, tt, 27 C, VDDL =
* 1.2 V, schematic (kit cells): 21 falling edges from reset release and
* from PD falling to READY, both codes as the RTL's sequence gives, CLK fall
* to CAL 0.40 ns with the former d_cosim delay of 0.25 ns, VDDL 3.6 uA
* average during the searches.

.subckt ctrl CLK RSTN PD RDREQ RECAL Y T0 T1 T2 T3 T4 T5 T6 T7 CAL RD READY VDDL VSS
+ vddl=1.2

* ---- inputs: kit gate load, then one threshold at half the logic supply ----
* sg13g2_buf_1: the input capacitance of a minimum flop or gate input (a few
* fF); its full-swing output makes the bridge's threshold uncritical.
XBCLK  clkb  CLK   VDDL VSS sg13g2_buf_1
XBRST  rstb  RSTN  VDDL VSS sg13g2_buf_1
XBPD   pdb   PD    VDDL VSS sg13g2_buf_1
XBRDQ  rdqb  RDREQ VDDL VSS sg13g2_buf_1
XBREC  recb  RECAL VDDL VSS sg13g2_buf_1
XBY    yb    Y     VDDL VSS sg13g2_buf_1

* in_low = in_high: one switching point, no undefined band; 20 ps is the
* input delay of a flop's first stage, beyond the buffer's own.
ACLK  [%vd(clkb VSS)] [d_clk]   ctrl_in
ARST  [%vd(rstb VSS)] [d_rstn]  ctrl_in
APD   [%vd(pdb  VSS)] [d_pd]    ctrl_in
ARDQ  [%vd(rdqb VSS)] [d_rdreq] ctrl_in
AREC  [%vd(recb VSS)] [d_recal] ctrl_in
AY    [%vd(yb   VSS)] [d_y]     ctrl_in
.model ctrl_in adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=20p fall_delay=20p

* ---- the logic: ports in the module's order, vectors MSB first ----
* delay 1 ns: the routed logic's latest clock-to-output at the slow corner,
* 0.96 ns (flow/run.sh, its timing of the stock flow's result), rounded up;
* the flow bench prints it (clk_to_out_ns) and the margin of this delay over
* it (cosim_delay_margin_ns, a row at >= 0). The bench's own output buffers
* add their delay on top. The outputs move after the falling edge, not on it.
ALOGIC [d_clk d_rstn d_pd d_rdreq d_recal d_y]
+ [d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal d_rd d_ready] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/onecim_ctrl.vvp"] delay=1000p

* ---- outputs: 30 ps edges into the kit's output buffers ----
* out_undef at mid-supply, so that an unknown state, where the logic passes
* one, shows as a bad level, never as a valid one.
AT0   [d_t0]    [%vd(t0i VSS)]    ctrl_out
AT1   [d_t1]    [%vd(t1i VSS)]    ctrl_out
AT2   [d_t2]    [%vd(t2i VSS)]    ctrl_out
AT3   [d_t3]    [%vd(t3i VSS)]    ctrl_out
AT4   [d_t4]    [%vd(t4i VSS)]    ctrl_out
AT5   [d_t5]    [%vd(t5i VSS)]    ctrl_out
AT6   [d_t6]    [%vd(t6i VSS)]    ctrl_out
AT7   [d_t7]    [%vd(t7i VSS)]    ctrl_out
ACAL  [d_cal]   [%vd(cali VSS)]   ctrl_out
ARD   [d_rd]    [%vd(rdi VSS)]    ctrl_out
ARDY  [d_ready] [%vd(readyi VSS)] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=30p t_fall=30p

* sg13g2_buf_2: drives the trim gates of the amplifier (8 nets, a few fF of
* gate and up to ~20 um of wire each) and the periphery's CAL and RD gates
* with edges well inside the half period of precharge.
XOT0   T0    t0i    VDDL VSS sg13g2_buf_2
XOT1   T1    t1i    VDDL VSS sg13g2_buf_2
XOT2   T2    t2i    VDDL VSS sg13g2_buf_2
XOT3   T3    t3i    VDDL VSS sg13g2_buf_2
XOT4   T4    t4i    VDDL VSS sg13g2_buf_2
XOT5   T5    t5i    VDDL VSS sg13g2_buf_2
XOT6   T6    t6i    VDDL VSS sg13g2_buf_2
XOT7   T7    t7i    VDDL VSS sg13g2_buf_2
XOCAL  CAL   cali   VDDL VSS sg13g2_buf_2
XORD   RD    rdi    VDDL VSS sg13g2_buf_2
XORDY  READY readyi VDDL VSS sg13g2_buf_2
.ends ctrl

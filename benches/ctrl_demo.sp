ctrl demo: the calibration logic through d_cosim, with kit buffers on VDDL
* What it shows: the wrapper spice/ctrl.sp runs rtl/onecim_ctrl.sv, and its
* outputs follow the documented sequence: 4 wait edges, the read search
* (CAL = RD = 1, 8 decisions), the threshold search (CAL = 1, RD = 0,
* 8 decisions), READY at the 21st falling edge after reset release; T shows
* map(c_thr) for RDREQ = 0 and map(min(c_read + 8, 255)) for RDREQ = 1; PD
* stops the logic and the same 21 edges follow its release.
* Y is a bench waveform, not an amplifier: a bit pattern timed like the
* amplifier's SR latch output (changes mid clock-high, sampled at the fall).
*   first wake:  read bits 1 0 1 1 0 0 1 0 -> c_read = 178, T(read) = 0xBA
*                thr  bits 0 1 1 0 1 0 0 1 -> c_thr  = 105, T(thr)  = 0x16
*   second wake: Y = 1 throughout -> both codes 255, T = 0xFF (saturated)
* Figures (this deck, plain ngspice, tt, 27 C, schematic with kit cells):
*   edges_to_ready = 21, edges_to_ready_after_pd = 21, code_thr = 22 (0x16),
*   code_read = 186 (0xBA), code_thr_sat = code_read_sat = 255,
*   clk_to_cal_ps = 397, idd_vddl_ua = 3.6
* Run by hand from the project's root (not a signoff bench):
*   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ROOT=$PWD
*   iverilog -g2012 -o build/onecim_ctrl.vvp rtl/onecim_ctrl.sv
*   mkdir -p /tmp/ctrl_demo && cp $PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit /tmp/ctrl_demo/
*   sed "s|\$ROOT|$ROOT|g" spice/ctrl.sp > /tmp/ctrl_demo/ctrl.sp
*   sed "s|\$ROOT/spice/ctrl.sp|ctrl.sp|; s|\$ROOT|$ROOT|g" benches/ctrl_demo.sp > /tmp/ctrl_demo/ctrl_demo.sp
*   cd /tmp/ctrl_demo && ngspice -b ctrl_demo.sp

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/ctrl.sp
.param vdd=1.2
.option method=gear reltol=1e-4

VDDL vddl 0 {vdd}

* clock 100 MHz: high 0-5 ns, falls at 5, 15, 25, ... ns; 30 ps edges,
* 100 ohm source
VCLK clks 0 PULSE(0 {vdd} 0 30p 30p 4.97n 10n)
RCLK clks clk 100
* reset: a falling edge at 1 ns (the logic is event driven: a reset held low
* from t = 0 acts only at the first falling CLK edge), released at 12 ns;
* falling CLK edge n after the release is at 5 + 10 n ns
VRST rsts 0 PWL(0 {vdd} 1n {vdd} 1.03n 0 12n 0 12.03n {vdd})
RRST rsts rstn 100
* PD: 1 from 300 to 330 ns (sampled at 305, 315, 325); falling edge n after
* its fall is at 325 + 10 n ns
VPD pds 0 PWL(0 0 300n 0 300.03n {vdd} 330n {vdd} 330.03n 0)
RPD pds pd 100
* RDREQ: 0 until 250 ns, 1 from 250 to 280 ns, 0, then 1 after 560 ns
VRDQ rdqs 0 PWL(0 0 250n 0 250.03n {vdd} 280n {vdd} 280.03n 0 560n 0 560.03n {vdd})
RRDQ rdqs rdreq 100
VREC recs 0 0
RREC recs recal 100
* Y: the value sampled at edge n is set at 10 n ns (mid clock-high).
* read bits at edges 6..13 (60..130 ns): 1 0 1 1 0 0 1 0
* thr  bits at edges 14..21 (140..210 ns): 0 1 1 0 1 0 0 1
* from 340 ns: 1 throughout
VY ys 0 PWL(0 0 60n 0 60.03n {vdd} 70n {vdd} 70.03n 0 80n 0 80.03n {vdd}
+ 100n {vdd} 100.03n 0 120n 0 120.03n {vdd} 130n {vdd} 130.03n 0
+ 150n 0 150.03n {vdd} 170n {vdd} 170.03n 0 180n 0 180.03n {vdd} 190n {vdd} 190.03n 0
+ 210n 0 210.03n {vdd} 220n {vdd} 220.03n 0 340n 0 340.03n {vdd})
RY ys y 100

XCTRL clk rstn pd rdreq recal y t0 t1 t2 t3 t4 t5 t6 t7 cal rd ready vddl 0 ctrl vddl={vdd}

* loads: trim gates of the amplifier and ~20 um of wire, about 10 fF a net
CT0 t0 0 10f
CT1 t1 0 10f
CT2 t2 0 10f
CT3 t3 0 10f
CT4 t4 0 10f
CT5 t5 0 10f
CT6 t6 0 10f
CT7 t7 0 10f
CCAL cal 0 10f
CRD rd 0 10f
CRDY ready 0 10f

.control
set num_threads=1
save clk rstn pd rdreq y t0 t1 t2 t3 t4 t5 t6 t7 cal rd ready i(vddl)
tran 10p 600n
* the applied code as a number, from the buffered outputs
let half = 0.6
let tcode = (t7 gt half)*128 + (t6 gt half)*64 + (t5 gt half)*32 + (t4 gt half)*16
+ + (t3 gt half)*8 + (t2 gt half)*4 + (t1 gt half)*2 + (t0 gt half)
meas tran t_ready1 when v(ready)=0.6 rise=1
meas tran t_ready2 when v(ready)=0.6 rise=2
meas tran t_cal1 when v(cal)=0.6 rise=1
meas tran t_rdfall1 when v(rd)=0.6 fall=1
meas tran code_thr find tcode at=245n
meas tran code_read find tcode at=275n
meas tran code_sat find tcode at=590n
meas tran code_thr_sat find tcode at=550n
* output delay after the falling edge at 55 ns (CAL rises)
meas tran t_clkfall when v(clk)=0.6 fall=6
meas tran i_vddl avg i(vddl) from=20n to=220n
* READY rises one flop and buffer delay after falling edge n: n = floor((t - first) / 10 ns)
let edges1 = floor((t_ready1 - 5n) / 10n)
let edges2 = floor((t_ready2 - 325n) / 10n)
let idd_ua = -i_vddl * 1e6
let tcq_ps = (t_cal1 - t_clkfall) * 1e12
echo "clk_to_cal_ps = $&tcq_ps"
echo "edges_to_ready = $&edges1"
echo "edges_to_ready_after_pd = $&edges2"
echo "code_thr = $&code_thr"
echo "code_read = $&code_read"
echo "code_thr_sat = $&code_thr_sat"
echo "code_read_sat = $&code_sat"
echo "idd_vddl_ua = $&idd_ua"
wrdata ctrl_demo.dat clk rstn pd rdreq y tcode cal rd ready
.endc
.end

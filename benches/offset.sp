* offset: sense offset of one mismatch sample before and after the wake-up calibration
* precharge + senseamp (schematic leaves) with the calibration logic
* (spice/ctrl.sp: rtl/onecim_ctrl.sv through d_cosim, kit buffers on VDDL).
* Bitline load: an estimated 45 fF on each bitline (as in benches/sense.sp).
* The bench pulls the bitlines through 500 ohm from behavioural sources that sit
* at vdd while the precharge is on and fall over 1 ns to their levels; PCB, TRK
* and SAE come through 100 ohm with 30 ps edges, timed as in benches/sense.sp
* (PCB rises +0.1 ns, bitlines fall 0.2-1.2 ns, TRK falls +1.4 ns, SAE rises
* +1.6 ns, all return at +5 ns). Clock 100 MHz, high 0-5 ns; the logic samples
* Y and moves T, CAL, RD at the falling edge.
* The reference bitline's drive follows RD (a bench-side source): at RD = 1 it
* stays at the precharge level, as RWLR is gated off; at RD = 0 it falls to the
* threshold level. In CAL both amplifier inputs sit on RBLR (precharge block).
*
* Levels: threshold k is at vdd - k * 0.026 V (the count step of the
* specification); INP = RBL = lev - d/2, INN = RBLR = lev + d/2. A trip point is
* the d at which Y turns to 1; the offset is that d.
*
* Bisection: node acc holds d; 0.5 ns after each decision (3.5-4.0 ns into the
* cycle) it moves by -u (Y = 1) or +u (Y = 0), u halving each cycle.
* One transient (d_cosim starts Icarus once a run), cycle n at n x 10 ns:
*   0-77    the logic runs: reset released at 12 ns; both searches (read code
*           with RD = 1, threshold code with RD = 0) at threshold 2, READY at
*           215 ns; cycles 22-28 bisect the residual with the logic holding
*           T = map(c_thr), u = 4 mV .. 62 uV (reach +-7.9 mV; a residual
*           beyond that prints residual_mv = 99). RECAL at 291 ns with the
*           reference at threshold 8: READY at 455 ns, residual cycles 46-52;
*           RECAL at 531 ns, threshold 14: READY at 695 ns, residual cycles 70-76.
*   78-97   untrimmed: from 775 ns the bench forces T = map(128) = +0 and
*           CAL = RD = 0 over the logic's output buffers (sg13g2_buf_2, several
*           hundred ohm) through 20 ohm behavioural sources; cycles 78-87 at
*           threshold 8, 88-97 at threshold 14; the first cycle of each makes no
*           step, then u = 32 mV .. 0.125 mV (reach +-64 mV).
*   98-107  range: the full code of the side that corrects the sample (code 0
*           if the untrimmed trip at threshold 14 is positive, else 255),
*           threshold 14, the same search.
* Prints residual_mv_thrK and code_thrK for K = 2, 8, 14, residual_mv (worst
* magnitude of the three), untrimmed_mv (threshold 8, code +0),
* untrimmed14_mv, range14_mv (trip of the full code less the untrimmed trip,
* threshold 14), untrimmed_over_range (untrimmed14_mv / |range14_mv|, signed)
* and sample_s (wall time). The read search's code is not measured as a
* residual: in READY with RDREQ = 1 the logic adds READ_BIAS on purpose, and
* the bench keeps RDREQ = 0.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/ctrl.sp

vdda vdda 0 {vdd}
VDDL vddl 0 {vdd}

* ---- clock and amplifier phases ----
VCLK clks 0 pulse(0 {vdd} 0 30p 30p 4.97n 10n)
RCLK clks clk 100
vpcb pcbs 0 pulse(0 {vdd} 0.1n 30p 30p 4.9n 10n)
vtrk trks 0 pulse({vdd} 0 1.4n 30p 30p 3.6n 10n)
vsae saes 0 pulse(0 {vdd} 1.6n 30p 30p 3.4n 10n)
rpcb pcbs pcb 100
rtrk trks trk 100
rsae saes sae 100
* estimated wire loads, about 25 um of Metal2 at 0.2 fF/um each
ctrk trk 0 5f
csae sae 0 5f
rpd 0 pd 100
* bitline envelope: 0 in precharge, 1 after the 1 ns fall
venv env 0 pulse(0 1 0.2n 1n 30p 3.8n 10n)

* ---- logic ----
* reset falls at 1 ns (the logic acts on edges), released at 12 ns;
* RECAL pulses at 291 and 531 ns (seen at the falling edges 295 and 535 ns)
VRST rsts 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 12n 0 12.03n {vdd})
RRST rsts rstn 100
rrdq 0 rdreq 100
VREC recs 0 pwl(0 0 291n 0 291.03n {vdd} 311n {vdd} 311.03n 0
+ 531n 0 531.03n {vdd} 551n {vdd} 551.03n 0)
RREC recs recal 100

XCTL clk rstn pd rdreq recal y t0 t1 t2 t3 t4 t5 t6 t7 cal rd ready vddl 0 ctrl vddl={vdd}

* ---- override of the logic's outputs from 775 ns: 20 ohm to a target ----
* en rises over 30 ps at 775 ns (clock low: the trim settles in precharge);
* T6..T0: 0 (code +0) until 975.5 ns, then 1; T7: 1 until 975.5 ns, then the
* correcting side held in sgn (sampled from acc at 975-979 ns).
benv oven 0 v = min(1, max(0, (time - 775n)/30p))
benf ovf 0 v = min(1, max(0, (time - 975.5n)/30p))
csgn sgn 0 1p
rsgn sgn 0 1e12
bsgn 0 sgn i = ((time > 975n) && (time < 979n) ? 1e-2 : 0)*((v(acc) > 0 ? 0 : {vdd}) - v(sgn))
bov0 0 t0 i = v(oven)*({vdd}*v(ovf) - v(t0))/20
bov1 0 t1 i = v(oven)*({vdd}*v(ovf) - v(t1))/20
bov2 0 t2 i = v(oven)*({vdd}*v(ovf) - v(t2))/20
bov3 0 t3 i = v(oven)*({vdd}*v(ovf) - v(t3))/20
bov4 0 t4 i = v(oven)*({vdd}*v(ovf) - v(t4))/20
bov5 0 t5 i = v(oven)*({vdd}*v(ovf) - v(t5))/20
bov6 0 t6 i = v(oven)*({vdd}*v(ovf) - v(t6))/20
bov7 0 t7 i = v(oven)*({vdd}*(1 - v(ovf)) + v(sgn)*v(ovf) - v(t7))/20
bovc 0 cal i = -v(oven)*v(cal)/20
bovr 0 rd i = -v(oven)*v(rd)/20

* ---- levels (changes during precharge) ----
* threshold 2; 8 from 291 ns; 14 from 531 ns; 8 from 775 ns; 14 from 875.5 ns
VLEV lev 0 pwl(0 {vdd - 2*0.026} 291n {vdd - 2*0.026} 291.03n {vdd - 8*0.026}
+ 531n {vdd - 8*0.026} 531.03n {vdd - 14*0.026} 775n {vdd - 14*0.026} 775.03n {vdd - 8*0.026}
+ 875.5n {vdd - 8*0.026} 875.53n {vdd - 14*0.026})

* ---- bisection ----
* u by cycle n = floor(time/10n), see above; acc is cleared during CAL and in
* the last 4 ns of cycles 77, 87 and 97.
vwa wa 0 pulse(0 1 3.5n 30p 30p 0.47n 10n)
cacc acc 0 1p
racc acc 0 1e12
bacc 0 acc i = v(wa)*(v(y) > {vdd/2} ? -2e-3 : 2e-3) * (
+ (floor(time/10n) >= 22 && floor(time/10n) <= 28) ? 0.004*pow(2, 22 - floor(time/10n)) :
+ (floor(time/10n) >= 46 && floor(time/10n) <= 52) ? 0.004*pow(2, 46 - floor(time/10n)) :
+ (floor(time/10n) >= 70 && floor(time/10n) <= 76) ? 0.004*pow(2, 70 - floor(time/10n)) :
+ (floor(time/10n) >= 79 && floor(time/10n) <= 87) ? 0.032*pow(2, 79 - floor(time/10n)) :
+ (floor(time/10n) >= 89 && floor(time/10n) <= 97) ? 0.032*pow(2, 89 - floor(time/10n)) :
+ (floor(time/10n) >= 99 && floor(time/10n) <= 107) ? 0.032*pow(2, 99 - floor(time/10n)) : 0)
+ - v(acc)*1e-2*((v(cal) > {vdd/2}) || (time > 776n && time < 780n)
+ || (time > 876n && time < 880n) || (time > 976n && time < 980n) ? 1 : 0)
* the differential applies outside CAL only
bd dd 0 v = v(cal) > {vdd/2} ? 0 : v(acc)

* ---- bitlines ----
bbl bls 0 v = {vdd} - v(env)*({vdd} - v(lev) + v(dd)/2)
bblr blrs 0 v = {vdd} - v(env)*(v(rd) > {vdd/2} ? 0 : ({vdd} - v(lev) - v(dd)/2))
rbl bls rbl 500
rblr blrs rblr 500
* estimated bitline loads, 45 fF each (see above)
cbl rbl 0 45f
cblr rblr 0 45f

xpre rbl rblr pcb cal trk pd inp inn vdda vddv 0 precharge
xsa inp inn sae t0 t1 t2 t3 t4 t5 t6 t7 y vddv 0 senseamp

.control
set num_threads=1
* wall time of the sample (ngspice has no clock of its own; python3 writes and
* reads a time stamp in the run folder)
shell python3 -c "import time;open('sample_start.txt','w').write(str(time.time()))"
save acc y t0 t1 t2 t3 t4 t5 t6 t7 vdda ready
tran 10p 1080n 0 0.5n
* a transient that stopped early fails the sample
let tend = time[length(time) - 1]
let vs = v(vdda)[0]
let half = vs/2
let tcode = (t7 gt half)*128 + (t6 gt half)*64 + (t5 gt half)*32 + (t4 gt half)*16
+ + (t3 gt half)*8 + (t2 gt half)*4 + (t1 gt half)*2 + (t0 gt half)
meas tran tc2 find tcode at=284n
meas tran tc8 find tcode at=524n
meas tran tc14 find tcode at=764n
meas tran tcu find tcode at=874n
meas tran tcf find tcode at=1074n
meas tran rdy1 find v(ready) at=284n
meas tran rdy3 find v(ready) at=764n
* offset-binary code c from the applied T: T7 = c7, T6..T0 = c7 ? c6..c0 : NOT c6..c0
let c2 = tc2
if tc2 < 128
  let c2 = 127 - tc2
end
let c8 = tc8
if tc8 < 128
  let c8 = 127 - tc8
end
let c14 = tc14
if tc14 < 128
  let c14 = 127 - tc14
end
echo "code_thr2 = $&c2"
echo "code_thr8 = $&c8"
echo "code_thr14 = $&c14"
* the forced codes: +0 (128) and the full code (0 or 255)
let cu = tcu
if tcu < 128
  let cu = 127 - tcu
end
let cf = tcf
if tcf < 128
  let cf = 127 - tcf
end
echo "code_untrimmed = $&cu"
echo "code_full = $&cf"
* no READY, or a wrong forced code, voids the residual
let bad = 0
if rdy1 < half
  let bad = 1
end
if rdy3 < half
  let bad = 1
end
if abs(tcu - 128) > 0.5
  let bad = 1
end
if tend < 1079e-9
  let bad = 1
  echo "offset: the transient stopped at $&tend s"
end
set bads = "$&bad"
linearize acc
let r2 = acc[floor(284.5e-9/10e-12 + 0.5)]*1000
let r8 = acc[floor(524.5e-9/10e-12 + 0.5)]*1000
let r14 = acc[floor(764.5e-9/10e-12 + 0.5)]*1000
let u8 = acc[floor(874.5e-9/10e-12 + 0.5)]*1000
let u14 = acc[floor(974.5e-9/10e-12 + 0.5)]*1000
let tfull = acc[floor(1074.5e-9/10e-12 + 0.5)]*1000
let worst = abs(r2)
if abs(r8) > worst
  let worst = abs(r8)
end
if abs(r14) > worst
  let worst = abs(r14)
end
* a residual at the end of its search window fails
if worst > 7.8
  let worst = 99
end
if $bads > 0
  let worst = 99
end
let rng = tfull - u14
let ratio = u14/abs(rng)
echo "residual_mv_thr2 = $&r2"
echo "residual_mv_thr8 = $&r8"
echo "residual_mv_thr14 = $&r14"
echo "residual_mv = $&worst"
echo "untrimmed_mv = $&u8"
echo "untrimmed14_mv = $&u14"
echo "range14_mv = $&rng"
echo "untrimmed_over_range = $&ratio"
shell python3 -c "import time;print('sample_s%c=%c%.1f'%(32,32,time.time()-float(open('sample_start.txt').read())))"
.endc
.end

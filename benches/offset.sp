* offset: sense offset of one mismatch sample before and after calibration
* precharge + senseamp (schematic leaves). The trim code is searched by the
* bench with the calibration logic's own rule (rtl/onecim_ctrl.sv: offset
* binary c, trial bit kept on Y = 1, monotone map t7 = c7, t6..t0 = c7 ? c6..c0
* : NOT c6..c0), with both amplifier inputs on the reference bitline (CAL = 1)
* while the reference sits at the threshold's level, as in the logic's
* threshold search. The logic itself, through d_cosim, calibrates in the
* column, wake and mac benches; here the search is bench-side so that a
* mismatch sample runs without Icarus.
*
* Bitline load: an estimated 45 fF on each bitline. The bench pulls the
* bitlines through 500 ohm from behavioural sources that sit at vdd while the
* precharge is on and fall in 0.2 ns to their levels; PCB, TRK and SAE come
* through 100 ohm with 30 ps edges, in the column's order: the bitlines settle,
* TRK falls (input switches open) 1.6 ns later, SAE rises 0.2 ns after TRK.
* One cycle is 5 ns, the bench's own (the column runs at 10 ns):
*   0.1 ns PCB rises, bitlines fall 0.1-0.3 ns, TRK falls 1.9 ns, SAE rises
*   2.1 ns, all return at 4.2 ns; Y is held by the SR latch in the precharge,
*   where the bench reads it (window 4.25-4.79 ns, 100 ps edges) and changes
*   d, the trim lines (500 ohm into a 100 fF bench load: 50 ps edges, about
*   those of the logic's sg13g2_buf_2) and, at 4.85 ns, CAL and the level.
*   With 10 ps edges on the trim lines and the window a sample took 17.5 s of
*   CPU at tt; with these, 12.9 s and the same figures (scratch, one sample).
*
* Levels: threshold k is at vdd - k * 0.026 V (the count step of the
* specification); outside CAL, INP = RBL = lev - d/2 and INN = RBLR = lev + d/2.
* A trip point is the d at which Y turns to 1; the offset is that d.
*
* Cycle n at n x 5 ns (52 cycles, 260 ns):
*   0         threshold 2, CAL = 1, c = 128; the first decision is not used
*   1-8       code search at threshold 2 (8 decisions)
*   9-13      residual at the found code, CAL = 0: d moves by -u (Y = 1) or
*             +u (Y = 0), u = 8 mV .. 0.5 mV (reach +-15.5 mV; beyond it
*             residual_mv = 99)
*   14-21     code search at threshold 8; 22-26 its residual
*   27-34     code search at threshold 14; 35-39 its residual
*   40-45     trip at code 128 (+0), threshold 14: u = 32 mV .. 1 mV
*   46-51     range: the full code of the side that corrects the sample (code 0
*             if the trip at +0 is positive, else 255), u = 64 mV .. 2 mV (its
*             2 mV resolution moves the LSB below by 0.02 mV)
* The trim is linear in its units (trip = U + s x LSB, s the signed units: +0
* applies the side unit, +1; code 255 +128, code 0 -128), so the two trips give
* the LSB and the untrimmed offset U = trip(+0) - LSB, the mean of the trips at
* -0 and +0.
* Prints code_thrK and residual_mv_thrK for K = 2, 8, 14, residual_mv (worst
* magnitude of the three), untrimmed_mv (threshold 14), range14_mv (trip of the
* full code less the untrimmed trip), untrimmed_over_range (untrimmed_mv /
* |range14_mv|, signed), lsb14_mv and sample_s (wall time). CPU: 14.5 s a
* sample at tt (signoff, 40 samples, schematic; 9 min 39 s of CPU in all).
*
* Solver: trapezoidal, second order, reltol 1e-3, largest step 0.25 ns. The
* latch regenerating from under 1 mV (the bisections end there) stopped gear-2
* runs with a too small time step. Through the regeneration the step is held
* near 10 ps by a pilot: a 200 ps sine on an isolated 1 pF, on only from SAE
* to 1.1 ns after it, whose truncation error sets the step there (0.6 ns was
* too short at ss: a latch still regenerating 0.8 ns after SAE stopped 5 of
* 40 samples with a too small time step; 1.1 ns ran them through); without it
* trapezoidal steps of 50-100 ps crossed the regeneration and a 64-unit trim
* resolved the wrong way (scratch, tt, schematic); with it the decisions
* match a run with a 5 ps largest step, in a third of the time.
.options method=trap maxord=2 reltol=1e-3

.param tc = 5n

vdda vdda 0 {vdd}

* ---- clock phases ----
vpcb pcbs 0 pulse(0 {vdd} 0.1n 30p 30p 4.1n {tc})
vtrk trks 0 pulse({vdd} 0 1.9n 30p 30p 2.3n {tc})
vsae saes 0 pulse(0 {vdd} 2.1n 30p 30p 2.1n {tc})
rpcb pcbs pcb 100
rtrk trks trk 100
rsae saes sae 100
* estimated wire loads, about 25 um of Metal2 at 0.2 fF/um each
ctrk trk 0 5f
csae sae 0 5f
rpd 0 pd 100
* bitline envelope: 0 in precharge, 1 after the 0.2 ns fall
venv env 0 pulse(0 1 0.1n 0.2n 30p 3.9n {tc})

* ---- step pilot (see Solver above): isolated, loads nothing ----
vgw gw 0 pulse(0 1 2.1n 50p 50p 1.0n {tc})
* and again from 4.8 to 5.05 ns, where the next cycle's levels and codes step
* in (on the drawn leaves two samples of 200 stopped there with a too small
* time step at sf, 240 and 255 ns, node pcb; with this window both ran and a
* tt sample gave the same residual to five digits, scratch)
vgw2 gw2 0 pulse(0 1 4.8n 50p 50p 0.2n {tc})
bpil pil 0 v = (v(gw) + v(gw2))*0.5*sin(6.2832*time/200p)
cpil pil 0 1p

* ---- cycle index n; CAL and level change 4.85 ns into cycle n - 1 ----
bncy ncy 0 v = floor(time/5n)
bnx nx 0 v = floor((time + 0.15n)/5n)
* CAL = 1 in cycles 0-8, 14-21, 27-34
bcal cals 0 v = ((v(nx) < 8.5) || (v(nx) > 13.5 && v(nx) < 21.5) || (v(nx) > 26.5 && v(nx) < 34.5)) ? {vdd} : 0
rcal cals cal 500
ccal cal 0 100f
* threshold 2 in 0-13, 8 in 14-26, 14 from 27
blev lev 0 v = {vdd} - 0.026*(v(nx) < 13.5 ? 2 : (v(nx) < 26.5 ? 8 : 14))

* ---- read window, in the precharge ----
vwin win 0 pulse(0 1 4.25n 100p 100p 0.34n {tc})

* ---- code search: node cc holds c/100 V ----
* Decisions at cycles s..s+7 (s = 1, 14, 27); in the window of decision k =
* n - s the trial moves by +-2^(6-k)/100 (k = 0..6) and, at k = 7, by 0
* (Y = 1) or -1/100 (Y = 0). cc is set to 1.28 in the windows of cycles 13
* and 26 (before the next search).
ccc cc 0 1p
rcc cc 0 1e12
.ic v(cc)=1.28
bkof kof 0 v = (v(ncy) > 0.5 && v(ncy) < 8.5) ? v(ncy) - 1 : ((v(ncy) > 13.5 && v(ncy) < 21.5) ? v(ncy) - 14
+ : ((v(ncy) > 26.5 && v(ncy) < 34.5) ? v(ncy) - 27 : -1))
* 1 pF integrates i over the window (0.44 ns at full height): 2.27 mA gives 1 V
bcc 0 cc i = v(win)*2.273e-3*(v(kof) < -0.5 ? 0 :
+ (v(kof) < 6.5 ? (v(y) > {vdd/2} ? 1 : -1)*0.01*pow(2, 6 - v(kof))
+ : (v(y) > {vdd/2} ? 0 : -0.01)))
+ + 2e-2*(1.28 - v(cc))*((v(ncy) > 12.5 && v(ncy) < 13.5) || (v(ncy) > 25.5 && v(ncy) < 26.5) ? v(win) : 0)

* the code applied in cycle n (changes in the window of cycle n - 1): the
* search code, then 128, then 0 or 255
bna na 0 v = floor((time + 0.75n)/5n)
csgn sgn 0 1p
rsgn sgn 0 1e12
bsgn 0 sgn i = ((v(ncy) > 44.5) && (v(ncy) < 45.5) ? 2e-2*v(win) : 0)*((v(acc) > 0 ? 0 : 1) - v(sgn))
bcode code 0 v = v(na) < 39.5 ? floor(100*v(cc) + 0.5) : (v(na) < 45.5 ? 128 : (v(sgn) > 0.5 ? 255 : 0))
* side and magnitude: t7 = c >= 128; m = t7 ? c - 128 : 127 - c; bit k of m
* (the 0.25 keeps floor() off the solver's last digit)
bmag mag 0 v = v(code) > 127.5 ? v(code) - 128 : 127 - v(code)
bt7 t7s 0 v = v(code) > 127.5 ? {vdd} : 0
bt6 t6s 0 v = {vdd}*(floor((v(mag) + 0.25)/64) - 2*floor((v(mag) + 0.25)/128))
bt5 t5s 0 v = {vdd}*(floor((v(mag) + 0.25)/32) - 2*floor((v(mag) + 0.25)/64))
bt4 t4s 0 v = {vdd}*(floor((v(mag) + 0.25)/16) - 2*floor((v(mag) + 0.25)/32))
bt3 t3s 0 v = {vdd}*(floor((v(mag) + 0.25)/8) - 2*floor((v(mag) + 0.25)/16))
bt2 t2s 0 v = {vdd}*(floor((v(mag) + 0.25)/4) - 2*floor((v(mag) + 0.25)/8))
bt1 t1s 0 v = {vdd}*(floor((v(mag) + 0.25)/2) - 2*floor((v(mag) + 0.25)/4))
bt0 t0s 0 v = {vdd}*(floor((v(mag) + 0.25)/1) - 2*floor((v(mag) + 0.25)/2))
rt7 t7s t7 500
rt6 t6s t6 500
rt5 t5s t5 500
rt4 t4s t4 500
rt3 t3s t3 500
rt2 t2s t2 500
rt1 t1s t1 500
rt0 t0s t0 500
ct7 t7 0 100f
ct6 t6 0 100f
ct5 t5 0 100f
ct4 t4 0 100f
ct3 t3 0 100f
ct2 t2 0 100f
ct1 t1 0 100f
ct0 t0 0 100f

* ---- bisection of d: node acc holds d ----
* step u by cycle n (see above); acc is cleared while CAL = 1 and from 4.82 ns
* into cycle 45 to 1 ns into the next (time constant 0.1 ns)
bu u 0 v = (v(ncy) > 8.5 && v(ncy) < 13.5) ? 0.008*pow(2, 9 - v(ncy)) :
+ ((v(ncy) > 21.5 && v(ncy) < 26.5) ? 0.008*pow(2, 22 - v(ncy)) :
+ ((v(ncy) > 34.5 && v(ncy) < 39.5) ? 0.008*pow(2, 35 - v(ncy)) :
+ ((v(ncy) > 39.5 && v(ncy) < 45.5) ? 0.032*pow(2, 40 - v(ncy)) :
+ ((v(ncy) > 45.5 && v(ncy) < 51.5) ? 0.064*pow(2, 46 - v(ncy)) : 0))))
cacc acc 0 1p
racc acc 0 1e12
bacc 0 acc i = v(win)*(v(y) > {vdd/2} ? -2.273e-3 : 2.273e-3)*v(u)
+ - v(acc)*1e-2*((v(cal) > {vdd/2}) || (time > 229.82n && time < 231n) ? 1 : 0)
* the differential applies outside CAL only
bd dd 0 v = v(cal) > {vdd/2} ? 0 : v(acc)

* ---- bitlines: RD = 0 throughout, so the reference falls to the level ----
bbl bls 0 v = {vdd} - v(env)*({vdd} - v(lev) + v(dd)/2)
bblr blrs 0 v = {vdd} - v(env)*({vdd} - v(lev) - v(dd)/2)
rbl bls rbl 500
rblr blrs rblr 500
* estimated bitline loads, 45 fF each (see above)
cbl rbl 0 45f
cblr rblr 0 45f

xpre rbl rblr pcb cal trk pd inp inn vdda vddv 0 precharge
xsa inp inn sae t0 t1 t2 t3 t4 t5 t6 t7 y vddv 0 senseamp
* the SR latch starts from Y = 0: from its balanced operating point it fell
* over in the first cycle, with no step pilot there, and stopped a run with a
* too small time step (offset, tt, one sample in 40)
.ic v(xsa.q)=0 v(xsa.qb)={vdd}

.control
set num_threads=1
* wall time of the sample (ngspice has no clock of its own; python3 writes and
* reads a time stamp in the run folder)
shell python3 -c "import time;open('sample_start.txt','w').write(str(time.time()))"
save acc y code
tran 100p 260n 0 0.25n
* a transient that stopped early fails the sample
let tend = time[length(time) - 1]
set bads = 0
if tend < 259.9e-9
  set bads = 1
  echo "offset: the transient stopped at $&tend s"
end
* codes of the three searches (applied in the residual runs) and the full code
meas tran c2 find v(code) at=46n
meas tran c8 find v(code) at=111n
meas tran c14 find v(code) at=176n
meas tran cfull find v(code) at=256n
echo "code_thr2 = $&c2"
echo "code_thr8 = $&c8"
echo "code_thr14 = $&c14"
echo "code_full = $&cfull"
* acc after the last window of each run (4.81 ns into its last cycle)
meas tran r2v find v(acc) at=69.81n
meas tran r8v find v(acc) at=134.81n
meas tran r14v find v(acc) at=199.81n
meas tran tp0 find v(acc) at=229.81n
meas tran tfv find v(acc) at=259.81n
let r2 = r2v*1000
let r8 = r8v*1000
let r14 = r14v*1000
let tplus = tp0*1000
let tfull = tfv*1000
* LSB from the two trips (full code s = +128 for 255, -128 for 0)
let lsb = (tplus - tfull)/129
if cfull > 127.5
  let lsb = (tfull - tplus)/127
end
let u14 = tplus - lsb
let worst = abs(r2)
if abs(r8) > worst
  let worst = abs(r8)
end
if abs(r14) > worst
  let worst = abs(r14)
end
* a residual at the end of its search window fails
if worst > 15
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
echo "lsb14_mv = $&lsb"
echo "untrimmed_mv = $&u14"
echo "range14_mv = $&rng"
echo "untrimmed_over_range = $&ratio"
shell python3 -c "import time;print('sample_s%c=%c%.1f'%(32,32,time.time()-float(open('sample_start.txt').read())))"
* CPU time of this run (cpu_s), for the CI budget's table
shell python3 $ROOT/tools/deck_cpu.py
.endc
.end

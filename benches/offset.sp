* offset: sense offset of one mismatch sample before and after calibration
* precharge + senseamp (schematic leaves). The trim code is searched by the
* bench with the calibration logic's own rule (rtl/onecim_ctrl.sv: offset
* binary c, trial bit kept on Y = 1, monotone map t7 = c7, t6..t0 = c7 ? c6..c0
* : NOT c6..c0), with both amplifier inputs on the reference bitline (CAL = 1)
* while the reference sits at the threshold's level, as in the logic's
* threshold search. The logic itself, through d_cosim, calibrates in the
* column, wake and mac benches; here the search is bench-side so that a
* mismatch sample runs without Icarus (about four times faster: d_cosim makes
* ngspice cut trtol to 1).
*
* Bitline load: an estimated 45 fF on each bitline (as in benches/sense.sp).
* The bench pulls the bitlines through 500 ohm from behavioural sources that
* sit at vdd while the precharge is on and fall over 1 ns to their levels; PCB,
* TRK and SAE come through 100 ohm with 30 ps edges, timed as in
* benches/sense.sp (PCB rises +0.1 ns, bitlines fall 0.2-1.2 ns, TRK falls
* +1.4 ns, SAE rises +1.6 ns, all return at +5 ns). Clock 100 MHz. The trim
* lines and CAL change 5.5-6.0 ns into a cycle (precharge), through 100 ohm
* with a 100 fF bench load each (10 ps edges).
*
* Levels: threshold k is at vdd - k * 0.026 V (the count step of the
* specification); outside CAL, INP = RBL = lev - d/2 and INN = RBLR = lev + d/2.
* A trip point is the d at which Y turns to 1; the offset is that d.
*
* Cycle n at n x 10 ns (65 cycles, 650 ns):
*   0         threshold 2, CAL = 1, c = 128; the first decision is not used
*   1-8       code search at threshold 2 (8 decisions)
*   9-14      residual at the found code, CAL = 0: d moves by -u (Y = 1) or
*             +u (Y = 0) 3.5-4.0 ns into a cycle, u = 8 mV .. 0.25 mV
*             (reach +-15.75 mV; beyond it residual_mv = 99)
*   15-22     code search at threshold 8; 23-28 its residual
*   29-36     code search at threshold 14; 37-42 its residual
*   43-49     untrimmed, threshold 14, code 127 (-0): u = 32 mV .. 0.5 mV
*   50-56     the same at code 128 (+0)
*   57-64     range: the full code of the side that corrects the sample (code 0
*             if the trip at +0 is positive, else 255), u = 64 mV .. 0.5 mV
* Codes -0 and +0 both apply the side unit (one LSB, cells/senseamp.sch), so the
* untrimmed offset is the mean of their trip points.
* Prints code_thrK and residual_mv_thrK for K = 2, 8, 14, residual_mv (worst
* magnitude of the three), untrimmed_mv (threshold 14), range14_mv (trip of the
* full code less the untrimmed trip), untrimmed_over_range (untrimmed_mv /
* |range14_mv|, signed) and sample_s (wall time).

vdda vdda 0 {vdd}

* ---- clock phases ----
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

* ---- CAL: 1 in cycles 0-8, 15-22, 29-36 (changes 5.5 ns into the cycle before) ----
vcal cals 0 pwl(0 {vdd} 85.5n {vdd} 85.53n 0 145.5n 0 145.53n {vdd}
+ 225.5n {vdd} 225.53n 0 285.5n 0 285.53n {vdd} 365.5n {vdd} 365.53n 0)
rcal cals cal 100
ccal cal 0 100f

* ---- levels: threshold 2 in 0-14, 8 in 15-28, 14 from 29 (changes in precharge) ----
vlev lev 0 pwl(0 {vdd - 2*0.026} 145.5n {vdd - 2*0.026} 145.53n {vdd - 8*0.026}
+ 285.5n {vdd - 8*0.026} 285.53n {vdd - 14*0.026})

* ---- code search: node cc holds c/100 V ----
* Decisions at cycles s..s+7 (s = 1, 15, 29); in the 5.5-6.0 ns window the
* trial moves by +-2^(6-k)/100 (k = n - s = 0..6) and, at k = 7, by 0 (Y = 1)
* or -1/100 (Y = 0). cc is set to 1.28 (c = 128) before each search.
vwc wc 0 pulse(0 1 5.5n 30p 30p 0.47n 10n)
ccc cc 0 1p
rcc cc 0 1e12
.ic v(cc)=1.28
* ncy: the cycle n; kof: the decision k of a search (-1 outside the searches)
bncy ncy 0 v = floor(time/10n)
bkof kof 0 v = (v(ncy) > 0.5 && v(ncy) < 8.5) ? v(ncy) - 1 : ((v(ncy) > 14.5 && v(ncy) < 22.5) ? v(ncy) - 15
+ : ((v(ncy) > 28.5 && v(ncy) < 36.5) ? v(ncy) - 29 : -1))
bcc 0 cc i = v(wc)*2e-3*(v(kof) < -0.5 ? 0 :
+ (v(kof) < 6.5 ? (v(y) > {vdd/2} ? 1 : -1)*0.01*pow(2, 6 - v(kof))
+ : (v(y) > {vdd/2} ? 0 : -0.01)))
+ + 1e-1*(1.28 - v(cc))*((v(ncy) > 13.5 && v(ncy) < 14.5) || (v(ncy) > 27.5 && v(ncy) < 28.5) ? v(wc) : 0)

* the code applied in cycle n (n from the time 4 ns later, so a change falls
* 6 ns into the cycle before): the search code, then 127, 128, 0 or 255
csgn sgn 0 1p
rsgn sgn 0 1e12
bsgn 0 sgn i = ((time > 564.6n) && (time < 565.5n) ? 1e-2 : 0)*((v(acc) > 0 ? 0 : 1) - v(sgn))
bcode code 0 v = floor((time + 4n)/10n) < 43 ? floor(100*v(cc) + 0.5) : (floor((time + 4n)/10n) < 50 ? 127
+ : (floor((time + 4n)/10n) < 57 ? 128 : (v(sgn) > 0.5 ? 255 : 0)))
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
rt7 t7s t7 100
rt6 t6s t6 100
rt5 t5s t5 100
rt4 t4s t4 100
rt3 t3s t3 100
rt2 t2s t2 100
rt1 t1s t1 100
rt0 t0s t0 100
ct7 t7 0 100f
ct6 t6 0 100f
ct5 t5 0 100f
ct4 t4 0 100f
ct3 t3 0 100f
ct2 t2 0 100f
ct1 t1 0 100f
ct0 t0 0 100f

* ---- bisection of d: node acc holds d ----
* u by cycle n = floor(time/10n), see above; acc is cleared during CAL and
* 6-9 ns into cycles 42, 49 and 56.
vwa wa 0 pulse(0 1 3.5n 30p 30p 0.47n 10n)
cacc acc 0 1p
racc acc 0 1e12
bacc 0 acc i = v(wa)*(v(y) > {vdd/2} ? -2e-3 : 2e-3) * (
+ (floor(time/10n) >= 9 && floor(time/10n) <= 14) ? 0.008*pow(2, 9 - floor(time/10n)) :
+ (floor(time/10n) >= 23 && floor(time/10n) <= 28) ? 0.008*pow(2, 23 - floor(time/10n)) :
+ (floor(time/10n) >= 37 && floor(time/10n) <= 42) ? 0.008*pow(2, 37 - floor(time/10n)) :
+ (floor(time/10n) >= 43 && floor(time/10n) <= 49) ? 0.032*pow(2, 43 - floor(time/10n)) :
+ (floor(time/10n) >= 50 && floor(time/10n) <= 56) ? 0.032*pow(2, 50 - floor(time/10n)) :
+ (floor(time/10n) >= 57 && floor(time/10n) <= 64) ? 0.064*pow(2, 57 - floor(time/10n)) : 0)
+ - v(acc)*1e-2*((v(cal) > {vdd/2}) || (time > 426n && time < 429n) || (time > 496n && time < 499n)
+ || (time > 566n && time < 569n) ? 1 : 0)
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

.control
set num_threads=1
* wall time of the sample (ngspice has no clock of its own; python3 writes and
* reads a time stamp in the run folder)
shell python3 -c "import time;open('sample_start.txt','w').write(str(time.time()))"
save acc y cc code vdda cal
tran 200p 650n 0 0.5n
* a transient that stopped early fails the sample
let tend = time[length(time) - 1]
set bads = 0
if tend < 649e-9
  set bads = 1
  echo "offset: the transient stopped at $&tend s"
end
meas tran c2 find v(code) at=144n
meas tran c8 find v(code) at=284n
meas tran c14 find v(code) at=424n
meas tran cfull find v(code) at=644n
echo "code_thr2 = $&c2"
echo "code_thr8 = $&c8"
echo "code_thr14 = $&c14"
echo "code_full = $&cfull"
meas tran r2v find v(acc) at=144.5n
meas tran r8v find v(acc) at=284.5n
meas tran r14v find v(acc) at=424.5n
meas tran tm0 find v(acc) at=494.5n
meas tran tp0 find v(acc) at=564.5n
meas tran tfv find v(acc) at=644.5n
let r2 = r2v*1000
let r8 = r8v*1000
let r14 = r14v*1000
let u14 = (tm0 + tp0)*500
let tfull = tfv*1000
let worst = abs(r2)
if abs(r8) > worst
  let worst = abs(r8)
end
if abs(r14) > worst
  let worst = abs(r14)
end
* a residual at the end of its search window fails
if worst > 15.5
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
echo "untrimmed_mv = $&u14"
echo "range14_mv = $&rng"
echo "untrimmed_over_range = $&ratio"
shell python3 -c "import time;print('sample_s%c=%c%.1f'%(32,32,time.time()-float(open('sample_start.txt').read())))"
.endc
.end

* trim: input-referred step between adjacent trim codes of the sense amplifier
* The amplifier alone (schematic leaf senseamp, no mismatch), its inputs held by
* a bench copy of the precharge block's input switch (NMOS 0.3u / PMOS 0.6u
* transmission gate, the sizes in cells/precharge.sch), fed from the bitline
* sources through 500 ohm. VDDV is the bench supply itself. SAE and TRK come
* through 100 ohm with 30 ps edges; the trim lines through 100 ohm.
*
* One clock cycle is 10 ns: tracking while TRK = 1 (0 - 3.0 ns), TRK falls at
* 3.0 ns, SAE rises at 3.2 ns, falls at 9.7 ns. Inputs: INP = lev - d/2,
* INN = lev + d/2; the trip point of a code is the d at which Y turns to 1.
*
* Search: a bench-side bisection in one transient. The node acc holds d; after
* each decision a 0.5 ns window moves it by -u (Y = 1) or +u (Y = 0), with u
* halving each cycle, so the inputs of the next cycle carry the next trial.
*   slot 0   : code 127 (-0), 13 cycles from d = 0: cycle 0 makes no step (the
*              latch starts from the operating point), then u = 32 mV .. 16 uV
*              (reach +-64 mV)
*   slot j   : code 127 + j (j = 1..128, that is +0 .. +127), 5 cycles each,
*              starting from the trip of code 126 + j plus 0.5 mV (about one
*              LSB), u = 0.5 mV .. 31 uV: reach +-0.97 mV about the start, so
*              a step of -0.47 .. +1.47 mV is resolved to 31 uV; a step
*              outside that shows as unresolved (and max_step_mv = 99).
* The trim lines count: T7 rises at slot 1, T6..T0 count the magnitude j - 1
* (pulse sources, one per bit); they change 0.5 ns into a cycle, while SAE = 0.
*
* The INN side (codes 0 .. 126) is the mirror of the INP side by construction
* (the same capacitors and switches, steered to XN instead of XP; only T7's
* gates differ); a second run at code 0 checks it: mirror_mv is
* |trip(0) + trip(255)|, and the -0 -> +0 step is measured. So the 128 measured
* transitions (127 -> 128 ... 254 -> 255) stand for all 255.
*
* Levels: the read level (inputs at vdd, as with RD = 1) and the threshold
* levels 2, 8, 14: vdd - k * 0.026 V (the count step of the specification).
* Prints per level lsb_mv_L (mean step over +0 .. +127), range_mv_L (trip of
* +127 less the mid-point of +-0), max_step_mv_L, nonmonotonic_L (steps below
* -0.06 mV, two search resolutions), mirror_mv_L,
* unresolved_L; then max_step_mv and nonmonotonic over all levels.
* Run time: about 700 cycles of one amplifier a level, 16 minutes for the four
* levels at tt on one thread. The largest time step is 0.5 ns: with 3 ns the
* ff and ss runs stopped with a too small time step on TRK; a transient that
* stops early fails its level (max_step_mv = 99, unresolved = 999).
* Integration is backward Euler (gear, maxord = 1): with second order the tt
* run stopped with a too small time step at 4.15 us (code +79, read level), in
* the latch's regeneration as the search closed in on a trip point; first
* order, and separately tighter abstol/chgtol, ran that level through (scratch
* runs, tt: LSB 0.318 and 0.316 mV, largest step 0.97 and 1.03 mV).
.options maxord=1

* level: lsel = 0 the read level (vdd), else the threshold-lsel level
.param lsel = 0
.param lev = {vdd - lsel*0.026}
.param tcyc = 10n
.param wcyc = 13
.param ncyc = 5

vdda vddv 0 {vdd}

* ---- clock phases (bench sources, real edges) ----
vtrk trks 0 pulse({vdd} 0 3n 30p 30p 6.94n {tcyc})
vtrkb trkbs 0 pulse(0 {vdd} 3n 30p 30p 6.94n {tcyc})
vsae saes 0 pulse(0 {vdd} 3.2n 30p 30p 6.5n {tcyc})
rtrk trks trk 100
rtrkb trkbs trkb 100
rsae saes sae 100
* estimated wire loads, about 25 um of Metal2 at 0.2 fF/um each (without them
* the ff run stopped with a too small time step on TRK)
ctrk trk 0 5f
ctrkb trkb 0 5f
csae sae 0 5f

* ---- trim code: T7 high from slot 1; T6..T0 count the magnitude from slot 1 ----
* slot 1 starts at wcyc cycles; a slot is ncyc cycles; edges at +0.5 ns
.param tslot = {ncyc*tcyc}
.param t1 = {wcyc*tcyc + 0.5n}
vt7 t7s 0 pulse(0 {vdd} {t1} 30p 30p 1 2)
vt0 t0s 0 pulse(0 {vdd} {t1 + 1*tslot} 30p 30p {1*tslot - 30p} {2*tslot})
vt1 t1s 0 pulse(0 {vdd} {t1 + 2*tslot} 30p 30p {2*tslot - 30p} {4*tslot})
vt2 t2s 0 pulse(0 {vdd} {t1 + 4*tslot} 30p 30p {4*tslot - 30p} {8*tslot})
vt3 t3s 0 pulse(0 {vdd} {t1 + 8*tslot} 30p 30p {8*tslot - 30p} {16*tslot})
vt4 t4s 0 pulse(0 {vdd} {t1 + 16*tslot} 30p 30p {16*tslot - 30p} {32*tslot})
vt5 t5s 0 pulse(0 {vdd} {t1 + 32*tslot} 30p 30p {32*tslot - 30p} {64*tslot})
vt6 t6s 0 pulse(0 {vdd} {t1 + 64*tslot} 30p 30p {64*tslot - 30p} {128*tslot})
rt0 t0s t0 100
rt1 t1s t1 100
rt2 t2s t2 100
rt3 t3s t3 100
rt4 t4s t4 100
rt5 t5s t5 100
rt6 t6s t6 100
rt7 t7s t7 100

* ---- bisection: acc = d ----
* windows: A 7.0-7.5 ns (step u, sign from Y), B 8.0-8.5 ns (preload p)
vwa wa 0 pulse(0 1 7n 30p 30p 0.47n {tcyc})
vwb wb 0 pulse(0 1 8n 30p 30p 0.47n {tcyc})
* n = floor(time / 10 ns) is the cycle; m = n - 13 - 5*floor((n - 13)/5) the
* cycle within a narrow slot. Cycle 0 makes no step (the latch starts from the
* operating point); cycles 1..12: u = 32 mV * 2^(1-n); narrow: 0.5 mV * 2^-m;
* preload 0.5 mV in the last cycle of the wide slot (n = 12) and of each
* narrow slot (m = 4).
* 1 pF integrates i over the 0.5 ns window: dV = i * 0.5n / 1p
cacc acc 0 1p
racc acc 0 1e12
bacc 0 acc i = v(wa)*(v(y) > vdd/2 ? -2e-3 : 2e-3)
+ * (floor(time/10n) < 1 ? 0 : (floor(time/10n) < 13 ? 0.032*pow(2, 1 - floor(time/10n))
+ : 0.0005*pow(2, -(floor(time/10n) - 13 - 5*floor((floor(time/10n) - 13)/5)))))
+ + v(wb)*2e-3*(floor(time/10n) < 12 ? 0 : (floor(time/10n) < 13 ? 0.0005
+ : ((floor(time/10n) - 13 - 5*floor((floor(time/10n) - 13)/5)) > 3.5 ? 0.0005 : 0)))

* ---- bitlines and the held-input switches ----
bbl bls 0 v = lev - v(acc)/2
bblr blrs 0 v = lev + v(acc)/2
rbl bls inps 500
rblr blrs inns 500
xtnp inps trk inp 0 sg13_lv_nmos w=0.3u l=0.13u
xtpp inps trkb inp vddv sg13_lv_pmos w=0.6u l=0.13u
xtnn inns trk inn 0 sg13_lv_nmos w=0.3u l=0.13u
xtpn inns trkb inn vddv sg13_lv_pmos w=0.6u l=0.13u

xsa inp inn sae t0 t1 t2 t3 t4 t5 t6 t7 y vddv 0 senseamp

.control
set num_threads=1
save acc y vddv
* figures across levels are kept in shell variables: every tran and linearize
* makes a new plot, and vectors stay in the plot that made them
set worst = 0
set nonmono = 0
set unres = 0
foreach kk 0 2 8 14
  * ---- main sweep: -0, +0 .. +127 ----
  alterparam lsel = $kk
  reset
  let tc = 10e-9
  let nw = 13
  let nn = 5
  let tstop = (nw + 128*nn)*tc
  set tstops = "$&tstop"
  tran 200p $tstops 0 0.5n
  * a transient that stopped early fails the level
  let tend = time[length(time) - 1]
  set endok = 1
  if tend < $tstops*0.999
    set endok = 0
    echo "trim: the transient stopped at $&tend s"
  end
  let vsup = v(vddv)[0]
  set vh = "$&vsup"
  linearize acc
  let tc = 10e-9
  let nw = 13
  let nn = 5
  let trip = vector(129)
  let j = 0
  while j < 129
    let idx = floor(((nw - 1 + nn*j)*tc + 7.8e-9)/200e-12 + 0.5)
    let trip[j] = acc[idx]*1000
    let j = j + 1
  end
  * steps over the transitions -0 -> +0 -> ... -> +127
  let mx = 0
  let nm = 0
  let ur = 0
  let j = 1
  while j < 129
    let st = trip[j] - trip[j - 1]
    if st > mx
      let mx = st
    end
    * wrong sign beyond two search resolutions
    if st < -0.06
      let nm = nm + 1
    end
    * the search ended at the edge of its window (start: previous + 0.5 mV)
    let st0 = st - 0.5
    if abs(st0) > 0.94
      let ur = ur + 1
    end
    let j = j + 1
  end
  if ur > 0
    let mx = 99
  end
  if $endok = 0
    let mx = 99
    let ur = 999
  end
  let lsb = (trip[128] - trip[1])/127
  let rng = trip[128] - (trip[0] + trip[1])/2
  let tp255 = trip[128]
  set tp255s = "$&tp255"
  if $kk = 0
    set lname = read
  else
    set lname = thr$kk
  end
  echo "lsb_mv_$lname = $&lsb"
  echo "range_mv_$lname = $&rng"
  echo "max_step_mv_$lname = $&mx"
  echo "nonmonotonic_$lname = $&nm"
  echo "unresolved_$lname = $&ur"
  let w = $worst
  if mx > w
    set worst = "$&mx"
  end
  let a = $nonmono + nm
  set nonmono = "$&a"
  let a = $unres + ur
  set unres = "$&a"
  * ---- mirror check: code 0 (T7 = 0, T6..T0 = 1), no reset: alter only ----
  alter @vt7[pulse] = [ 0 0 0 30p 30p 1 2 ]
  alter @vt0[pulse] = [ $vh $vh 0 30p 30p 1 2 ]
  alter @vt1[pulse] = [ $vh $vh 0 30p 30p 1 2 ]
  alter @vt2[pulse] = [ $vh $vh 0 30p 30p 1 2 ]
  alter @vt3[pulse] = [ $vh $vh 0 30p 30p 1 2 ]
  alter @vt4[pulse] = [ $vh $vh 0 30p 30p 1 2 ]
  alter @vt5[pulse] = [ $vh $vh 0 30p 30p 1 2 ]
  alter @vt6[pulse] = [ $vh $vh 0 30p 30p 1 2 ]
  tran 200p 130n 0 0.5n
  let tend = time[length(time) - 1]
  set mok = 1
  if tend < 129.9e-9
    set mok = 0
    echo "trim: the mirror run stopped at $&tend s"
  end
  linearize acc
  let idx = floor((12*10e-9 + 7.8e-9)/200e-12 + 0.5)
  let tp0 = acc[idx]*1000
  let mir = abs(tp0 + $tp255s)
  if $mok = 0
    let mir = 99
  end
  echo "mirror_mv_$lname = $&mir"
  * the next level's reset restores the counting sources
end
echo "max_step_mv = $worst"
echo "nonmonotonic = $nonmono"
echo "unresolved = $unres"
.endc
.end

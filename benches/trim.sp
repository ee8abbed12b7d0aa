* trim: input-referred step between adjacent trim codes of the sense amplifier
* precharge + senseamp (schematic leaves, no mismatch): the precharge block's
* own input switches hold INP/INN, fed from the bitline sources through 500 ohm
* and an estimated 45 fF a bitline, as in benches/offset.sp. CAL = 0, PD = 0.
*
* One cycle is 5 ns, the bench's own: PCB rises at 0.1 ns, the bitlines fall
* to their levels in 0.2 ns, TRK falls at 1.9 ns, SAE rises at 2.1 ns, all
* return at 4.2 ns; Y is held by the SR latch in the precharge, where the
* bench reads it (window 4.25-4.79 ns, 100 ps edges) and changes d and the
* trim lines (500 ohm into 100 fF: 50 ps edges).
* Inputs: INP = lev - d/2, INN = lev + d/2; the trip point of a code is the d
* at which Y turns to 1. The trim is 8-bit signed (doc/design.md, Polarity):
* code c = 128 + m is +m (T7 = 1), c = 127 - m is -m; the trip rises with c.
*
* Search: a bench-side bisection in one transient per level. Node acc holds
* d; a slot of nc cycles holds one code; in each window d moves by -u (Y = 1)
* or +u (Y = 0), u = u0 / 2^k in the slot's cycle k; at the end of a slot acc
* is preloaded with the next code's predicted trip. Cycle 0 makes no step (the
* latch starts from the operating point).
*   full = 0 (CI): the transitions where a binary trim steps most, each carry
*     into bits 1 to 6 on both sides and -0 -> +0: 26 slots, in pairs
*     (-0, +0), (+1, +2), (+3, +4), .., (+63, +64), (-1, -2), .., (-63, -64);
*     nc = 5, u0 = 2 mV (reach +-3.9 mV about the prediction, resolution
*     0.125 mV). The first code of a pair is predicted from trip(+0) or
*     trip(-0) and the running LSB (lsbe), the second from the first + lsbe.
*   full = 1 (make trim): every transition, codes 127 (-0) up to 255, then 126
*     down to 0: 256 slots, nc = 6, u0 = 1.6 mV (reach +-3.1 mV, resolution
*     0.05 mV), each predicted by extrapolating the last two trips.
* A search that ends within one resolution of its reach is unresolved, and
* then max_step_mv = 99.
* Levels: the read level (inputs at vdd) and thresholds 2, 8, 14 at
* vdd - k * 0.026 V. Prints per level lsb_mv_L (mean step from +0 to +64),
* max_step_mv_L, nonmonotonic_L (steps below -2 resolutions), unresolved_L,
* and in full mode range_mv_L (trip of +127 less the mid-point of +-0) and
* carries_largest_L (1 when the largest step of the level is a carry into
* bit 1..6 or -0 -> +0); then max_step_mv, nonmonotonic and unresolved.
* Run time: 4 x 131 cycles in CI mode, 2.5-3 minutes of CPU a corner
* (signoff runs at tt, ss, ff, schematic); 4 x 1537 in full mode, 31-34
* minutes of CPU a corner (signoff sim at sf, fs, ss, schematic).
* Solver: as in benches/offset.sp (trapezoidal, reltol 1e-3, largest step
* 0.25 ns, a step pilot through the regeneration), the pilot held on, as in
* the column decks, while the latch has not split (below).
.options method=trap maxord=2 reltol=1e-3

.param full = 0
.param nc = {full > 0.5 ? 6 : 5}
.param u0 = {full > 0.5 ? 1.6e-3 : 2e-3}
.param nslot = {full > 0.5 ? 256 : 26}
.param lsel = 0
.param lev = {vdd - lsel*0.026}
.param tc = 5n

vdda vdda 0 {vdd}
* the mode's parameters as node voltages, for the control section
vpfull pfull 0 {full}
vpnc pnc 0 {nc}
vpns pns 0 {nslot}
vpu0 pu0 0 {u0}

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
rcal 0 cal 100
* bitline envelope: 0 in precharge, 1 after the 0.2 ns fall
venv env 0 pulse(0 1 0.1n 0.2n 30p 3.9n {tc})

* ---- step pilot (benches/offset.sp): isolated, loads nothing ----
* on from SAE to 1.1 ns after it (gw), and past that while the latch has not
* split, as in the column decks (gx, then SAE high and |OP - ON| under half
* the supply): at ss, with the input near its trip, OP - ON was 3 mV 1.0 ns
* after SAE; once gw closed the steps doubled to 86 ps and the next one
* failed Newton at every size (6.22 us, read level; scratch run of the full
* mode, schematic; doc/trim.md)
vgw gw 0 pulse(0 1 2.1n 50p 50p 1.0n {tc})
vgx gx 0 pulse(0 1 3.0n 50p 50p 1.2n {tc})
bpil pil 0 v = 0.5*sin(6.2832*time/200p)*max(v(gw), v(gx)
+ * max(0, min(1, (v(sae) - 0.3*{vdd})/(0.2*{vdd})))
+ * max(0, min(1, (0.6*{vdd} - abs(v(xsa.op) - v(xsa.on)))/(0.2*{vdd}))))
cpil pil 0 1p

* ---- windows in the precharge: step, sample, preload, shift ----
vwin win 0 pulse(0 1 4.25n 100p 100p 0.34n {tc})
vws ws 0 pulse(0 1 4.81n 10p 10p 40p {tc})
vwp wp 0 pulse(0 1 4.88n 10p 10p 50p {tc})
vwh wh 0 pulse(0 1 4.955n 10p 10p 20p {tc})

* ---- slot bookkeeping ----
* n: cycle; j: slot of cycle n (cycle 0 belongs to slot 0); k: cycle within
* the slot; last: 1 in a slot's last cycle; jn: the slot whose code applies
* (changes 4.25 ns into the cycle before)
bn n 0 v = floor(time/5n)
bj j 0 v = v(n) < 0.5 ? 0 : floor((v(n) - 1 + 0.25)/nc)
bk k 0 v = v(n) < 0.5 ? -1 : v(n) - 1 - nc*v(j)
blast last 0 v = (v(k) > nc - 1.5) ? 1 : 0
bjn jn 0 v = floor((floor((time + 0.75n)/5n) - 1 + 0.25)/nc)
* code of slot j: CI pairs p = floor(j/2), q = j - 2p (see above); full: 127
* up to 255, then 126 down to 0
bp p 0 v = floor((v(jn) + 0.25)/2)
bq q 0 v = v(jn) - 2*v(p)
bcode code 0 v = full > 0.5 ? (v(jn) < 128.5 ? 127 + v(jn) : 255 - v(jn))
+ : (v(p) < 0.5 ? 127 + v(q) : (v(p) < 6.5 ? 128 + pow(2, v(p)) - 1 + v(q)
+ : 127 - (pow(2, v(p) - 6) - 1 + v(q))))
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

* ---- held values (1 pF each; a gated 0.2 S settles one in 5 ps) ----
* tcur: this slot's trip (sampled in ws of its last cycle); tprev: the last
* slot's (shifted in wh); tm0, tp0: trips of -0 and +0; lsbe: running LSB
cdum1 tcur 0 1p
rdum1 tcur 0 1e12
btcur 0 tcur i = 0.2*v(ws)*v(last)*(v(acc) - v(tcur))
cdum2 tprev 0 1p
rdum2 tprev 0 1e12
btprev 0 tprev i = 0.2*v(wh)*v(last)*(v(tcur) - v(tprev))
cdum3 tm0 0 1p
rdum3 tm0 0 1e12
btm0 0 tm0 i = 0.2*v(wh)*v(last)*(v(j) < 0.5 ? 1 : 0)*(v(tcur) - v(tm0))
cdum4 tp0 0 1p
rdum4 tp0 0 1e12
btp0 0 tp0 i = 0.2*v(wh)*v(last)*((full < 0.5 && v(j) > 0.5 && v(j) < 1.5) ? 1 : 0)*(v(tcur) - v(tp0))
* lsbe (V): from -0 and +0 (two units) after slot 1, then in CI mode after
* each pair's second code over its whole baseline (2^k units from +-0)
cdum5 lsbe 0 1p
rdum5 lsbe 0 1e12
.ic v(lsbe)=0.4e-3
blsbe 0 lsbe i = 0.2*v(wh)*v(last)*(full > 0.5 ? 0 : 1)*(
+ (v(j) > 0.5 && v(j) < 1.5) ? ((v(tcur) - v(tm0))/2 - v(lsbe)) :
+ ((v(j) > 2.5 && (v(j) - 2*floor((v(j) + 0.25)/2)) > 0.5) ?
+ ((floor((v(j) + 0.25)/2) < 6.5 ? (v(tcur) - v(tp0))/pow(2, floor((v(j) + 0.25)/2))
+ : (v(tm0) - v(tcur))/pow(2, floor((v(j) + 0.25)/2) - 6)) - v(lsbe)) : 0))
* the start of slot j + 1 (jx = j + 1, px, qx its pair)
bjx jx 0 v = v(j) + 1
bpx px 0 v = floor((v(jx) + 0.25)/2)
bqx qx 0 v = v(jx) - 2*v(px)
bst st 0 v = full > 0.5 ?
+ (v(jx) < 1.5 ? v(tcur) + 2*v(lsbe) : (v(jx) < 128.5 ? 2*v(tcur) - v(tprev)
+ : (v(jx) < 129.5 ? v(tm0) - v(lsbe) : (v(jx) < 130.5 ? 2*v(tcur) - v(tm0) : 2*v(tcur) - v(tprev)))))
+ : (v(jx) < 1.5 ? v(tcur) + 2*v(lsbe) :
+ (v(qx) < 0.5 ? (v(px) < 6.5 ? v(tp0) + (pow(2, v(px)) - 1)*v(lsbe) : v(tm0) - (pow(2, v(px) - 6) - 1)*v(lsbe))
+ : (v(px) < 6.5 ? v(tcur) + v(lsbe) : v(tcur) - v(lsbe))))

* ---- bisection: acc = d ----
cacc acc 0 1p
racc acc 0 1e12
bacc 0 acc i = v(win)*(v(k) < -0.5 ? 0 : 1)*(v(y) > {vdd/2} ? -2.273e-3 : 2.273e-3)*u0*pow(2, -v(k))
+ + 0.2*v(wp)*v(last)*(v(st) - v(acc))

* ---- bitlines (RD = 0, CAL = 0) ----
bbl bls 0 v = {vdd} - v(env)*({vdd} - lev + v(acc)/2)
bblr blrs 0 v = {vdd} - v(env)*({vdd} - lev - v(acc)/2)
rbl bls rbl 500
rblr blrs rblr 500
* estimated bitline loads, 45 fF each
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
save acc pfull pnc pns pu0
* figures across levels are kept in shell variables: every tran and linearize
* makes a new plot, and vectors stay in the plot that made them
set worst = 0
set nonmono = 0
set unres = 0
foreach kk 0 2 8 14
  alterparam lsel = $kk
  reset
  * the run length, from the mode's parameters (a short operating point)
  op
  let tstop = (1 + v(pnc)*v(pns))*5e-9
  set tstops = "$&tstop"
  tran 100p $tstops 0 0.25n
  * a transient that stopped early fails the level
  let tend = time[length(time) - 1]
  set endok = 1
  if tend < $tstops*0.999
    set endok = 0
    echo "trim: the transient stopped at $&tend s"
  end
  linearize acc pfull pnc pns pu0
  let fm = pfull[0]
  let ncy = pnc[0]
  let ns = pns[0]
  let uz = pu0[0]
  * trip of slot j: acc after its last window; start: acc before its first
  let trip = vector(ns)
  let strt = vector(ns)
  let j = 0
  while j < ns
    let idx = floor((ncy*(j + 1)*5e-9 + 4.8e-9)/100e-12 + 0.5)
    let trip[j] = acc[idx]*1000
    let idx = floor(((1 + ncy*j)*5e-9 + 1e-9)/100e-12 + 0.5)
    let strt[j] = acc[idx]*1000
    let j = j + 1
  end
  * unresolved: the search ended within one resolution of its reach
  let res = uz*1000/2^(ncy - 1)
  let reach = uz*1000*2 - res
  let ur = 0
  let j = 1
  while j < ns
    if abs(trip[j] - strt[j]) > reach - 0.5*res
      let ur = ur + 1
    end
    let j = j + 1
  end
  let mx = 0
  let nm = 0
  let mxc = 0
  let mxo = 0
  if fm > 0.5
    * full: codes 127..255 in slots 0..128, 126..0 in slots 129..255
    let tc = vector(256)
    let j = 0
    while j < 256
      if j < 128.5
        let tc[127 + j] = trip[j]
      else
        let tc[255 - j] = trip[j]
      end
      let j = j + 1
    end
    let c = 1
    while c < 256
      let st = tc[c] - tc[c - 1]
      if st > mx
        let mx = st
      end
      if st < -2*res
        let nm = nm + 1
      end
      * carries: magnitude 2^k - 1 -> 2^k on either side, and -0 -> +0
      let mlo = c - 128
      if c < 128
        let mlo = 127 - c
      end
      let iscar = 0
      if c = 128
        let iscar = 1
      end
      foreach pk 2 4 8 16 32 64
        if (c > 128) & (c - 128 = $pk)
          let iscar = 1
        end
        if (c < 128) & (127 - (c - 1) = $pk)
          let iscar = 1
        end
      end
      if iscar > 0.5
        if st > mxc
          let mxc = st
        end
      else
        if st > mxo
          let mxo = st
        end
      end
      let c = c + 1
    end
    let lsb = (tc[192] - tc[128])/64
    let rng = tc[255] - (tc[127] + tc[128])/2
  else
    * CI: steps of the pairs in rising code order
    let p = 0
    while p < 13
      if p < 6.5
        let st = trip[2*p + 1] - trip[2*p]
      else
        let st = trip[2*p] - trip[2*p + 1]
      end
      if st > mx
        let mx = st
      end
      if st < -2*res
        let nm = nm + 1
      end
      let p = p + 1
    end
    let lsb = (trip[13] - trip[1])/64
  end
  if ur > 0
    let mx = 99
  end
  if $endok = 0
    let mx = 99
    let ur = 999
  end
  if $kk = 0
    set lname = read
  else
    set lname = thr$kk
  end
  echo "lsb_mv_$lname = $&lsb"
  echo "max_step_mv_$lname = $&mx"
  echo "nonmonotonic_$lname = $&nm"
  echo "unresolved_$lname = $&ur"
  if fm > 0.5
    let cl = 0
    if mxc >= mxo
      let cl = 1
    end
    echo "range_mv_$lname = $&rng"
    echo "carries_largest_$lname = $&cl"
    echo "max_carry_step_mv_$lname = $&mxc"
    echo "max_other_step_mv_$lname = $&mxo"
  end
  let w = $worst
  if mx > w
    set worst = "$&mx"
  end
  let a = $nonmono + nm
  set nonmono = "$&a"
  let a = $unres + ur
  set unres = "$&a"
end
echo "max_step_mv = $worst"
echo "nonmonotonic = $nonmono"
echo "unresolved = $unres"
* CPU time of this run (cpu_s), for the CI budget's table
shell python3 $ROOT/tools/deck_cpu.py
.endc
.end

* sense: SAE to Y at the threshold-14 level, din between the bitlines
* precharge + senseamp (schematic leaves), trim at code +0 (T7 = 1, T6..T0 = 0).
* Bitline load: an estimated 45 fF on each bitline, pulled to its level through
* 500 ohm from PWL sources that sit at vdd while the precharge is on. PCB, TRK,
* CAL and PD come through 100 ohm with 30 ps edges.
* SAE: a bench edge through two kit inverters, sg13g2_inv_1 then sg13g2_inv_2
* (saedelay's last two stages are 1.2u/0.6u and 3u/1.5u; inv_2's 2.24u PMOS is
* the weaker, so the SAE rise here is no faster than the column's), and an
* estimated 5 fF of wire. Y drives the logic's input, sg13g2_buf_1, through an
* estimated 5 fF of wire, as in spice/ctrl.sp.
* One cycle is 10 ns (100 MHz), in the column's order: PCB rises at 0.8 ns,
* the bitlines fall from 0.9 ns to their levels at 1.9 ns, TRK falls at 2.9 ns
* (the input switches open a settling time after the window), SAE reaches the
* amplifier about 3.05 ns after the cycle starts (the column's SAE comes about
* 3.1 ns after CLK rises at ss), and everything returns at 5 ns (CLK falls).
* Cycle 0 sets Y = 0 with 100 mV; cycle 1 reads RBL din below RBLR (Y rises);
* cycle 2 reads RBL din above RBLR (Y falls). delay_ns is the worse of the two,
* SAE at the amplifier's pin at 50 % to Y at 50 % of vdd, each measured only
* from the SAE edge of its own cycle; a cycle whose Y did not end as it should
* (checked at 4.9 ns) prints 99.
* Solver: trapezoidal, reltol 1e-4, largest step 5 ps (the latch regenerates
* from din down to 2 mV).
.options method=trap maxord=2
.param lev = {vdd - 14*0.026}
.param din = 0.02

vdda vdda 0 {vdd}
vbl bls 0 pwl(0 {vdd} 0.9n {vdd} 1.9n {lev+0.05} 5n {lev+0.05} 5.03n {vdd}
+ 10.9n {vdd} 11.9n {lev-din/2} 15n {lev-din/2} 15.03n {vdd}
+ 20.9n {vdd} 21.9n {lev+din/2} 25n {lev+din/2} 25.03n {vdd})
vblr blrs 0 pwl(0 {vdd} 0.9n {vdd} 1.9n {lev-0.05} 5n {lev-0.05} 5.03n {vdd}
+ 10.9n {vdd} 11.9n {lev+din/2} 15n {lev+din/2} 15.03n {vdd}
+ 20.9n {vdd} 21.9n {lev-din/2} 25n {lev-din/2} 25.03n {vdd})
rbl bls rbl 500
rblr blrs rblr 500
* estimated bitline loads, 45 fF each (see above)
cbl rbl 0 45f
cblr rblr 0 45f

vpcb pcbs 0 pulse(0 {vdd} 0.8n 30p 30p 4.17n 10n)
vtrk trks 0 pulse({vdd} 0 2.9n 30p 30p 2.07n 10n)
rpcb pcbs pcb 100
rtrk trks trk 100
* SAE through the kit inverter pair (see above)
vsae saes 0 pulse(0 {vdd} 2.95n 30p 30p 2.02n 10n)
xis1 sae1 saes vdda 0 sg13g2_inv_1
xis2 sae sae1 vdda 0 sg13g2_inv_2
csae sae 0 5f
rcal 0 cal 100
rpd 0 pd 100
* trim code +0
vhi thi 0 {vdd}
rt7 thi t7 100
rt0 0 tlo 100
* Y: the logic's input buffer and a wire
cy y 0 5f
xby yb y vdda 0 sg13g2_buf_1

xpre rbl rblr pcb cal trk pd inp inn vdda vddv 0 precharge
xsa inp inn sae tlo tlo tlo tlo tlo tlo tlo t7 y vddv 0 senseamp
* the SR latch starts from Y = 0: from its balanced operating point it fell
* over in the first cycle, with no step pilot there, and stopped a run with a
* too small time step (offset, tt, one sample in 40)
.ic v(xsa.q)=0 v(xsa.qb)={vdd}

.control
save v(sae) v(y) v(vdda) v(inp) v(inn)
tran 5p 30n 0 5p
meas tran vsup find v(vdda) at=1n
let vh = vsup/2
* each edge from its own cycle's SAE (td holds both searches to that cycle)
meas tran t_rise trig v(sae) val=$&vh td=10n rise=1 targ v(y) val=$&vh td=10n rise=1
meas tran t_fall trig v(sae) val=$&vh td=20n rise=1 targ v(y) val=$&vh td=20n fall=1
meas tran y_c0 find v(y) at=4.9n
meas tran y_c1 find v(y) at=14.9n
meas tran y_c2 find v(y) at=24.9n
let d_rise = t_rise*1e9
let d_fall = t_fall*1e9
* a cycle whose Y did not end where it should fails its delay
if (y_c0 > vh) | (y_c1 < vh)
  let d_rise = 99
end
if (y_c1 < vh) | (y_c2 > vh)
  let d_fall = 99
end
let d_max = d_rise
if d_fall > d_rise
  let d_max = d_fall
end
echo "delay_rise_ns = $&d_rise"
echo "delay_fall_ns = $&d_fall"
echo "delay_ns = $&d_max"
* CPU time of this run (cpu_s), for the CI budget's table
shell python3 $ROOT/tools/deck_cpu.py
.endc
.end

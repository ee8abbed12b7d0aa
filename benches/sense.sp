* sense: SAE to Y with 20 mV between the bitlines at the threshold-14 level
* precharge + senseamp (schematic leaves), trim at code +0 (T7 = 1, T6..T0 = 0).
* Bitline load: an estimated C_BL of 45 fF on each bitline (the middle of the
* array's 30-60 fF budget; replace by spice/array16.sp and spice/refcol16.sp
* once they exist). The bench pulls the bitlines to their levels through 500 ohm
* from PWL sources that sit at vdd while the precharge is on, and drives PCB,
* TRK, SAE, CAL and PD through 100 ohm with 30 ps edges. One cycle is 10 ns
* (100 MHz): PCB rises at +0.1 ns, the bitlines fall over 1 ns, TRK falls at
* +1.4 ns, SAE rises at +1.6 ns, everything returns at +5 ns.
* Cycle 0 sets Y = 0 with 100 mV; cycle 1 reads RBL 20 mV below RBLR (Y rises);
* cycle 2 reads RBL 20 mV above RBLR (Y falls). delay_ns is the worse of the two,
* SAE at 50 % to Y at 50 % of vdd.
.param lev = {vdd - 14*0.026}
.param dv = 0.01

vdda vdda 0 {vdd}
vbl bls 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {lev+0.05} 5n {lev+0.05} 5.03n {vdd}
+ 10.2n {vdd} 11.2n {lev-dv} 15n {lev-dv} 15.03n {vdd}
+ 20.2n {vdd} 21.2n {lev+dv} 25n {lev+dv} 25.03n {vdd})
vblr blrs 0 pwl(0 {vdd} 0.2n {vdd} 1.2n {lev-0.05} 5n {lev-0.05} 5.03n {vdd}
+ 10.2n {vdd} 11.2n {lev+dv} 15n {lev+dv} 15.03n {vdd}
+ 20.2n {vdd} 21.2n {lev-dv} 25n {lev-dv} 25.03n {vdd})
rbl bls rbl 500
rblr blrs rblr 500
* estimated bitline loads, 45 fF each (see above)
cbl rbl 0 45f
cblr rblr 0 45f

vpcb pcbs 0 pulse(0 {vdd} 0.1n 30p 30p 4.9n 10n)
vtrk trks 0 pulse({vdd} 0 1.4n 30p 30p 3.6n 10n)
vsae saes 0 pulse(0 {vdd} 1.6n 30p 30p 3.4n 10n)
rpcb pcbs pcb 100
rtrk trks trk 100
rsae saes sae 100
rcal 0 cal 100
rpd 0 pd 100
* trim code +0
vhi thi 0 {vdd}
rt7 thi t7 100
rt0 0 tlo 100

xpre rbl rblr pcb cal trk pd inp inn vdda vddv 0 precharge
xsa inp inn sae tlo tlo tlo tlo tlo tlo tlo t7 y vddv 0 senseamp

.control
save v(sae) v(y) v(vdda) v(inp) v(inn) v(vddv)
tran 5p 30n
meas tran vsup find v(vdda) at=1n
let vh = vsup/2
meas tran t_rise trig v(sae) val=$&vh rise=2 targ v(y) val=$&vh rise=1
meas tran t_fall trig v(sae) val=$&vh rise=3 targ v(y) val=$&vh fall=1
meas tran y_c0 find v(y) at=4.9n
let d_rise = t_rise*1e9
let d_fall = t_fall*1e9
let d_max = d_rise
if d_fall > d_rise
  let d_max = d_fall
end
echo "delay_rise_ns = $&d_rise"
echo "delay_fall_ns = $&d_fall"
echo "delay_ns = $&d_max"
.endc
.end

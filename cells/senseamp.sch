v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {senseamp: current-controlled latched sense amplifier (StrongARM family): held inputs INP/INN on the NMOS
pair's gates, the tail switched by SAE below the pair, PMOS reset of the pair's drains and the latch outputs; SR latch
on equal inverter loads, output buffer; 8-bit signed trim by charge injection onto the held inputs from the selected
bits only. Y = 1 when V(INN) > V(INP). Ports in the order of doc/design.md. Typed out by cells/senseamp_sch.py.
While SAE = 0 the tail is off and DP, DN, OP, ON sit at VDDV, so when the tail turns on the pair starts in
saturation with its drains high, and the latch's own mismatch reaches the input divided by the pair's gain.
The tail's fall kicks INP/INN down through the pair's Cgs (common mode); CH holds the kick small enough that the
pair keeps its overdrive at the lowest level (threshold 14 at ss).
Schematic figures: offset bench, 40 samples, untrimmed sigma at threshold 14 6.45 mV at tt (doc/offset_area.md
for the corners); trim bench, CI transitions, tt: LSB 0.63-0.70 mV, largest step 0.92 mV; sense bench, ss, 20 mV:
1.06 ns at 0 C, 1.03 ns at 100 C. Energy (scratch, tt, code +0, Y toggling): 206 fJ an evaluation from VDDV.} -400 -1100 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=T0}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=T1}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=T2}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=T3}
C {ipin.sym} -400 10 0 0 {name=p8 lab=T4}
C {ipin.sym} -400 40 0 0 {name=p9 lab=T5}
C {ipin.sym} -400 70 0 0 {name=p10 lab=T6}
C {ipin.sym} -400 100 0 0 {name=p11 lab=T7}
C {opin.sym} -300 130 0 0 {name=p12 lab=Y}
C {iopin.sym} -400 160 0 1 {name=p13 lab=VDDV}
C {iopin.sym} -400 190 0 1 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair 16u/0.26u (4.16 um2 each): area from the
Monte Carlo table in doc/offset_area.md (offset bench, tt, 40 samples:
untrimmed sigma 9.2, 8.1, 5.9 mV at 4u, 8u, 16u). L 0.26u halves the
2 nm sigma of L against minimum length.} 60 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MT l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=SAEI}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {tail switch, shared by both halves: its own mismatch is
common mode. 4u: the tail sets the pair's current; wider
only loads SAEI (energy) for little speed. L 0.26: at ff
the input level is high and L 0.13 let the pair's drains
fall before it had gained over the latch NMOS (residual
up to 15.5 mV; 5.5 mV with L 0.26, offset bench, ff, 40
samples; sense delay +0.03 ns at ss; schematic)} 860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {latch NMOS pair 3u/0.5u: their mismatch reaches the input
x0.6 at threshold 14 and x1.7 at threshold 2 (the pair's drains
fall fast at high common mode), the largest share of the offset
at 2u/0.13u (scratch, tt, 10 mV on one gate: 6.2 and 17 mV);
3u/0.5u holds it to about 8 mV sigma at threshold 2 for 0.06 ns.} 60 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN6 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 300 0 0 {name=l18 sig_type=std_logic lab=OP}
C {lab_pin.sym} 420 330 0 1 {name=l19 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l21 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 780 300 0 0 {name=l22 sig_type=std_logic lab=ON}
C {lab_pin.sym} 820 330 0 1 {name=l23 sig_type=std_logic lab=OP}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=VDDV}
T {latch PMOS pair, equal to the NMOS:
the PMOS finish the swing to VDDV.} 860 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l25 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1180 300 0 0 {name=l26 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1220 330 0 1 {name=l27 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1220 300 0 1 {name=l28 sig_type=std_logic lab=VDDV}
T {Reset while SAEI = 0: OP, ON, DP, DN to VDDV. 0.5u each restores them
within the 5 ns low phase with a wide margin; small, as they load the latch.
They let go with the tail (SAEI), so the pair starts with its drains high.} 0 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l29 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=SAEI}
C {lab_pin.sym} 20 630 0 1 {name=l31 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=SAEI}
C {lab_pin.sym} 420 630 0 1 {name=l35 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420 600 0 1 {name=l36 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l37 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 780 600 0 0 {name=l38 sig_type=std_logic lab=SAEI}
C {lab_pin.sym} 820 630 0 1 {name=l39 sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 600 0 1 {name=l40 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l41 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1180 600 0 0 {name=l42 sig_type=std_logic lab=SAEI}
C {lab_pin.sym} 1220 630 0 1 {name=l43 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 600 0 1 {name=l44 sig_type=std_logic lab=VDDV}
T {CH: hold capacitors on the held inputs against the tail's kick, MIM 3.5u x 3.5u (18.9 fF). While SAE = 0
the tail floats up to about 0.58 V (ss 0 C, threshold 14); its fall pulls INP/INN down 184 mV through the pair's
Cgs, and the pair keeps 0.14 V of overdrive (0.13 V at the inputs' lowest in the evaluation) with inputs held at
0.75 V (scratch, schematic, Vt 0.376 V). Smaller CH loads the bitline less but loses that overdrive: 0.5u gave
0.07 V (8u pair). The differential part of the kick follows the held difference (the pair's channel charge), 0.32 mV
at 0.7 mV held, and is no offset; the common part loads the input switches' settling, not the decision.} 0 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CHP model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l45 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 -270 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CHN model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l47 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 -270 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {OP and ON each drive one equal inverter (OPB, ONB), and the NOR SR latch hangs on those: OP and ON see
the same load whatever Y was (a NAND latch on OP/ON gave the amplifier a memory of its last decision).
Q = NOR(OPB, QB), QB = NOR(ONB, Q): ON falls -> ONB = 1 -> QB = 0 -> Y = 1. OPB/ONB 0.6u/0.3u: their trip
point sits near half supply, so they answer early in the regeneration (0.3u/0.3u waited 245 ps for ON to fall
below it at ss 0 C, scratch sense); NOR PMOS 1.2u (two in series). During reset OPB = ONB = 0 and the SR
latch holds Y.} 0 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l49 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 900 0 0 {name=l50 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 930 0 1 {name=l51 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 20 900 0 1 {name=l52 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l53 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 380 900 0 0 {name=l54 sig_type=std_logic lab=OP}
C {lab_pin.sym} 420 930 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l57 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 780 900 0 0 {name=l58 sig_type=std_logic lab=ON}
C {lab_pin.sym} 820 930 0 1 {name=l59 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 820 900 0 1 {name=l60 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l61 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1180 900 0 0 {name=l62 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1220 930 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 1200 0 0 {name=l66 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 20 1230 0 1 {name=l67 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 20 1200 0 1 {name=l68 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l69 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 380 1200 0 0 {name=l70 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 1230 0 1 {name=l71 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 1200 0 1 {name=l72 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MN7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 1200 0 0 {name=l74 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 820 1230 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l81 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 1500 0 0 {name=l82 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 20 1530 0 1 {name=l83 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 1500 0 1 {name=l84 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MP10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l85 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 380 1500 0 0 {name=l86 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 1530 0 1 {name=l87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 1500 0 1 {name=l88 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 1500 0 0 {name=l90 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 820 1530 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 1500 0 0 {name=l94 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 1530 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {Output: Y = NOT QB, one inverter (1.2u/0.6u drives the logic's input and a wire); Q drives an equal
dummy inverter so Q and QB are loaded alike. Two stages from Q (the former output) took 190 ps at ss 0 C.} 0 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l97 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 1800 0 0 {name=l98 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1830 0 1 {name=l99 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 1800 0 1 {name=l100 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l101 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 1800 0 0 {name=l102 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 1830 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l105 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 780 1800 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 1830 0 1 {name=l107 sig_type=std_logic lab=YD}
C {lab_pin.sym} 820 1800 0 1 {name=l108 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l109 sig_type=std_logic lab=YD}
C {lab_pin.sym} 1180 1800 0 0 {name=l110 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 1830 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {SAE buffer: SAEB (stage 1) releases the trim's X clamps; SAEI (stage 4) turns on the tail and releases
the reset. The trim's edge is SAE itself (driven by saedelay's 3u/1.5u stage), passed to the selected bits'
capacitors only, so most of the injection has reached INP/INN before the pair conducts. With SAEI at stage 2 the
drive nodes were still rising when the tail turned on, and the 63 -> 64 carry stepped back by 1.4 mV (scratch
trim, tt); two more stages (about 60 ps) made every carry step forward. SAEI 3u/1.5u ng=2 drives the 4u tail and
the four reset PMOS.} 1700 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l113 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 -500 0 0 {name=l114 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1720 -470 0 1 {name=l115 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1720 -500 0 1 {name=l116 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l117 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 2080 -500 0 0 {name=l118 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2120 -470 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -500 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -500 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 1 {name=l121 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2480 -500 0 0 {name=l122 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 2520 -470 0 1 {name=l123 sig_type=std_logic lab=SAEX}
C {lab_pin.sym} 2520 -500 0 1 {name=l124 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -500 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -530 0 1 {name=l125 sig_type=std_logic lab=SAEX}
C {lab_pin.sym} 2880 -500 0 0 {name=l126 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 2920 -470 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -500 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -500 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -530 0 1 {name=l129 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 3280 -500 0 0 {name=l130 sig_type=std_logic lab=SAEX}
C {lab_pin.sym} 3320 -470 0 1 {name=l131 sig_type=std_logic lab=SAEY}
C {lab_pin.sym} 3320 -500 0 1 {name=l132 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -500 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -530 0 1 {name=l133 sig_type=std_logic lab=SAEY}
C {lab_pin.sym} 3680 -500 0 0 {name=l134 sig_type=std_logic lab=SAEX}
C {lab_pin.sym} 3720 -470 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 -500 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -500 0 0 {name=MPB4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -530 0 1 {name=l137 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 4080 -500 0 0 {name=l138 sig_type=std_logic lab=SAEY}
C {lab_pin.sym} 4120 -470 0 1 {name=l139 sig_type=std_logic lab=SAEI}
C {lab_pin.sym} 4120 -500 0 1 {name=l140 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -500 0 0 {name=MNB4 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -530 0 1 {name=l141 sig_type=std_logic lab=SAEI}
C {lab_pin.sym} 4480 -500 0 0 {name=l142 sig_type=std_logic lab=SAEY}
C {lab_pin.sym} 4520 -470 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 -500 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {Trim divider, one a side: CS (MIM 3.2u x 3.2u) from the input to X, CF (MIM 5.5u x 5.5u) from X to VSS;
CS sets the LSB: 2.3u gave +-56 mV at tt and +-59 mV at ff (threshold 14), short of the offset at threshold 2
at ff (two samples in 40 beyond it, offset bench); 3.2u gives about 0.7 mV and +-89 mV (scratch, ff). MR (0.15u) clamps X to
VSS while SAE = 0 and lets go one inverter after the edge (its time constant
on X, about 0.6 ns at tt, takes a few % of the injection, alike for every bit). A selected bit's capacitor (gate on X, source and
drain on its drive node D) lifts X by Cbit x VDDV / C(X); X reaches the held input through CS. X stays under
about 0.3 V at the full code, so the capacitors stay below threshold (overlap and depletion only).} 1700 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CSP model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l145 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1700 30 0 1 {name=l146 sig_type=std_logic lab=XP}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CSN model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l147 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2000 30 0 1 {name=l148 sig_type=std_logic lab=XN}
C {sg13g2_pr/cap_cmim.sym} 2300 0 0 0 {name=CFP model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l149 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2300 30 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CFN model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l151 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2600 30 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l153 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2880 0 0 0 {name=l154 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 2920 30 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MRN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l157 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3280 0 0 0 {name=l158 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 3320 30 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 0 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {One binary bank serves both sides: its top XT joins XP when T7 = 1 (MSPT) or XN when T7 = 0 (MSNT), and a
dummy XD of the bank's total capacitance (MCD, its drive on VSS) joins the other side, so XP and XN always carry
equal capacitance. Bit k: 2^k unit devices 0.15u/0.13u, one finger each (m = 2^k; NMOS, gate on XT, source and drain on
the drive node Dk), so every bit is the same unit repeated: as fingers of one device (ng = 2^k) a unit's gate
charge fell from 1 at ng = 1 to 0.72 at ng = 8 and 0.68 at ng = 64 (scratch, tt), and the 63 -> 64 carry stepped
back by 1 mV. A transmission gate (Tk / TkB, static) passes SAE to Dk only when the bit
is selected; otherwise MD holds Dk at VSS and the capacitor sees no edge. Gate width a quarter of the capacitor's
(minimum 0.15u), and bits 0 and 1 carry 3 and 2 load units (ME, gate on VSS), so every drive node rises with one
time constant (about 25 ps at tt) and the bits keep their ratio at any instant: the tail turns on while the drive
nodes still rise, and bits of unequal time constant had moved the 63 -> 64 carry by 1.4 mV (scratch trim, tt).
MD as wide as the gate's NMOS returns an unselected Dk, which the SAE edge reaches through the gate's overlap, to
VSS within that time constant (a 0.15u MD would hold bit 6's coupled glitch, about 0.1 V by estimate, for about
150 ps, into the decision). Side unit MCU: one unit driven by SAE at every code, so code +m applies m + 1 units
on XP and -m applies m + 1 on XN: no code leaves the latch exactly balanced (the -0 -> +0 step is two units).
Side switches 1u: their 1 kohm against the bank's ~25 fF (in series with C(X)) keeps the injection within ~25 ps.} 1700 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 460 0 0 {name=MPT7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 1 {name=l161 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 460 0 0 {name=l162 sig_type=std_logic lab=T7}
C {lab_pin.sym} 1720 490 0 1 {name=l163 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 1720 460 0 1 {name=l164 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=MNT7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l165 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 2080 460 0 0 {name=l166 sig_type=std_logic lab=T7}
C {lab_pin.sym} 2120 490 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 460 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 460 0 0 {name=MSPT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=l169 sig_type=std_logic lab=XT}
C {lab_pin.sym} 2480 460 0 0 {name=l170 sig_type=std_logic lab=T7}
C {lab_pin.sym} 2520 490 0 1 {name=l171 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2520 460 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 460 0 0 {name=MSNT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 430 0 1 {name=l173 sig_type=std_logic lab=XT}
C {lab_pin.sym} 2880 460 0 0 {name=l174 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 2920 490 0 1 {name=l175 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2920 460 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 460 0 0 {name=MSPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 430 0 1 {name=l177 sig_type=std_logic lab=XD}
C {lab_pin.sym} 3280 460 0 0 {name=l178 sig_type=std_logic lab=T7B}
C {lab_pin.sym} 3320 490 0 1 {name=l179 sig_type=std_logic lab=XP}
C {lab_pin.sym} 3320 460 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 460 0 0 {name=MSND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 430 0 1 {name=l181 sig_type=std_logic lab=XD}
C {lab_pin.sym} 3680 460 0 0 {name=l182 sig_type=std_logic lab=T7}
C {lab_pin.sym} 3720 490 0 1 {name=l183 sig_type=std_logic lab=XN}
C {lab_pin.sym} 3720 460 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 460 0 0 {name=MCD l=0.13u w=0.15u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 430 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 460 0 0 {name=l186 sig_type=std_logic lab=XD}
C {lab_pin.sym} 4120 490 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 460 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 460 0 0 {name=MCU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 430 0 1 {name=l189 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 4480 460 0 0 {name=l190 sig_type=std_logic lab=XT}
C {lab_pin.sym} 4520 490 0 1 {name=l191 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 4520 460 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MPT0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l193 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 700 0 0 {name=l194 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1720 730 0 1 {name=l195 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1720 700 0 1 {name=l196 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MNT0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l197 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2080 700 0 0 {name=l198 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2120 730 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 700 0 0 {name=MNG0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l201 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2480 700 0 0 {name=l202 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2520 730 0 1 {name=l203 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2520 700 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 700 0 0 {name=MPG0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 670 0 1 {name=l205 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2880 700 0 0 {name=l206 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 2920 730 0 1 {name=l207 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2920 700 0 1 {name=l208 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 670 0 1 {name=l209 sig_type=std_logic lab=D0}
C {lab_pin.sym} 3280 700 0 0 {name=l210 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 3320 730 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 700 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 700 0 0 {name=MC0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 670 0 1 {name=l213 sig_type=std_logic lab=D0}
C {lab_pin.sym} 3680 700 0 0 {name=l214 sig_type=std_logic lab=XT}
C {lab_pin.sym} 3720 730 0 1 {name=l215 sig_type=std_logic lab=D0}
C {lab_pin.sym} 3720 700 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 700 0 0 {name=ME0 l=0.13u w=0.15u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 670 0 1 {name=l217 sig_type=std_logic lab=D0}
C {lab_pin.sym} 4080 700 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 730 0 1 {name=l219 sig_type=std_logic lab=D0}
C {lab_pin.sym} 4120 700 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 1 {name=l221 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 1000 0 0 {name=l222 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1720 1030 0 1 {name=l223 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1720 1000 0 1 {name=l224 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l225 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2080 1000 0 0 {name=l226 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2120 1030 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1000 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MNG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l229 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2480 1000 0 0 {name=l230 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2520 1030 0 1 {name=l231 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2520 1000 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1000 0 0 {name=MPG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 970 0 1 {name=l233 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2880 1000 0 0 {name=l234 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 2920 1030 0 1 {name=l235 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2920 1000 0 1 {name=l236 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l237 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3280 1000 0 0 {name=l238 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 3320 1030 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1000 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1000 0 0 {name=MC1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 1 {name=l241 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3680 1000 0 0 {name=l242 sig_type=std_logic lab=XT}
C {lab_pin.sym} 3720 1030 0 1 {name=l243 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3720 1000 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 1000 0 0 {name=ME1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 970 0 1 {name=l245 sig_type=std_logic lab=D1}
C {lab_pin.sym} 4080 1000 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 1030 0 1 {name=l247 sig_type=std_logic lab=D1}
C {lab_pin.sym} 4120 1000 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1300 0 0 {name=MPT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l249 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 1300 0 0 {name=l250 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1720 1330 0 1 {name=l251 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1720 1300 0 1 {name=l252 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l253 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 2080 1300 0 0 {name=l254 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2120 1330 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1300 0 0 {name=MNG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=l257 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2480 1300 0 0 {name=l258 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2520 1330 0 1 {name=l259 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2520 1300 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1300 0 0 {name=MPG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1270 0 1 {name=l261 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2880 1300 0 0 {name=l262 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 2920 1330 0 1 {name=l263 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2920 1300 0 1 {name=l264 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1300 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1270 0 1 {name=l265 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3280 1300 0 0 {name=l266 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 3320 1330 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1300 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1300 0 0 {name=MC2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1270 0 1 {name=l269 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3680 1300 0 0 {name=l270 sig_type=std_logic lab=XT}
C {lab_pin.sym} 3720 1330 0 1 {name=l271 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3720 1300 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1600 0 0 {name=MPT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l273 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 1600 0 0 {name=l274 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1720 1630 0 1 {name=l275 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1720 1600 0 1 {name=l276 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MNT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l277 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 2080 1600 0 0 {name=l278 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2120 1630 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1600 0 0 {name=MNG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l281 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2480 1600 0 0 {name=l282 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2520 1630 0 1 {name=l283 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2520 1600 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1600 0 0 {name=MPG3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1570 0 1 {name=l285 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2880 1600 0 0 {name=l286 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 2920 1630 0 1 {name=l287 sig_type=std_logic lab=D3}
C {lab_pin.sym} 2920 1600 0 1 {name=l288 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1600 0 0 {name=MD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1570 0 1 {name=l289 sig_type=std_logic lab=D3}
C {lab_pin.sym} 3280 1600 0 0 {name=l290 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 3320 1630 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1600 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1600 0 0 {name=MC3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1570 0 1 {name=l293 sig_type=std_logic lab=D3}
C {lab_pin.sym} 3680 1600 0 0 {name=l294 sig_type=std_logic lab=XT}
C {lab_pin.sym} 3720 1630 0 1 {name=l295 sig_type=std_logic lab=D3}
C {lab_pin.sym} 3720 1600 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1900 0 0 {name=MPT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1870 0 1 {name=l297 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 1900 0 0 {name=l298 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1720 1930 0 1 {name=l299 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1720 1900 0 1 {name=l300 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MNT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 1 {name=l301 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 2080 1900 0 0 {name=l302 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2120 1930 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1900 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1900 0 0 {name=MNG4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1870 0 1 {name=l305 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2480 1900 0 0 {name=l306 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2520 1930 0 1 {name=l307 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2520 1900 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1900 0 0 {name=MPG4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1870 0 1 {name=l309 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2880 1900 0 0 {name=l310 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 2920 1930 0 1 {name=l311 sig_type=std_logic lab=D4}
C {lab_pin.sym} 2920 1900 0 1 {name=l312 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1900 0 0 {name=MD4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1870 0 1 {name=l313 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3280 1900 0 0 {name=l314 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 3320 1930 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1900 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1900 0 0 {name=MC4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1870 0 1 {name=l317 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3680 1900 0 0 {name=l318 sig_type=std_logic lab=XT}
C {lab_pin.sym} 3720 1930 0 1 {name=l319 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3720 1900 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2200 0 0 {name=MPT5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2170 0 1 {name=l321 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 2200 0 0 {name=l322 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1720 2230 0 1 {name=l323 sig_type=std_logic lab=T5B}
C {lab_pin.sym} 1720 2200 0 1 {name=l324 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=MNT5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l325 sig_type=std_logic lab=T5B}
C {lab_pin.sym} 2080 2200 0 0 {name=l326 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2120 2230 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2200 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2200 0 0 {name=MNG5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2170 0 1 {name=l329 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2480 2200 0 0 {name=l330 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2520 2230 0 1 {name=l331 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2520 2200 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2200 0 0 {name=MPG5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2170 0 1 {name=l333 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2880 2200 0 0 {name=l334 sig_type=std_logic lab=T5B}
C {lab_pin.sym} 2920 2230 0 1 {name=l335 sig_type=std_logic lab=D5}
C {lab_pin.sym} 2920 2200 0 1 {name=l336 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2200 0 0 {name=MD5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 2170 0 1 {name=l337 sig_type=std_logic lab=D5}
C {lab_pin.sym} 3280 2200 0 0 {name=l338 sig_type=std_logic lab=T5B}
C {lab_pin.sym} 3320 2230 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 2200 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2200 0 0 {name=MC5 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 2170 0 1 {name=l341 sig_type=std_logic lab=D5}
C {lab_pin.sym} 3680 2200 0 0 {name=l342 sig_type=std_logic lab=XT}
C {lab_pin.sym} 3720 2230 0 1 {name=l343 sig_type=std_logic lab=D5}
C {lab_pin.sym} 3720 2200 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2500 0 0 {name=MPT6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2470 0 1 {name=l345 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1680 2500 0 0 {name=l346 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1720 2530 0 1 {name=l347 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 1720 2500 0 1 {name=l348 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2500 0 0 {name=MNT6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 1 {name=l349 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 2080 2500 0 0 {name=l350 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2120 2530 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2500 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2500 0 0 {name=MNG6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 2470 0 1 {name=l353 sig_type=std_logic lab=D6}
C {lab_pin.sym} 2480 2500 0 0 {name=l354 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2520 2530 0 1 {name=l355 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2520 2500 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2500 0 0 {name=MPG6 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2470 0 1 {name=l357 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 2880 2500 0 0 {name=l358 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 2920 2530 0 1 {name=l359 sig_type=std_logic lab=D6}
C {lab_pin.sym} 2920 2500 0 1 {name=l360 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2500 0 0 {name=MD6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 2470 0 1 {name=l361 sig_type=std_logic lab=D6}
C {lab_pin.sym} 3280 2500 0 0 {name=l362 sig_type=std_logic lab=T6B}
C {lab_pin.sym} 3320 2530 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 2500 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2500 0 0 {name=MC6 l=0.13u w=0.15u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 2470 0 1 {name=l365 sig_type=std_logic lab=D6}
C {lab_pin.sym} 3680 2500 0 0 {name=l366 sig_type=std_logic lab=XT}
C {lab_pin.sym} 3720 2530 0 1 {name=l367 sig_type=std_logic lab=D6}
C {lab_pin.sym} 3720 2500 0 1 {name=l368 sig_type=std_logic lab=VSS}

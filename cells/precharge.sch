v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge: bitline precharge and equalizer, matched input switches with their decode, power-down headers and VDDV decap.
Ports in the order of doc/design.md. Hand-written. Figures quoted here are scratch ngspice runs on this schematic's devices.} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=RBL}
C {iopin.sym} -400 -170 0 1 {name=p2 lab=RBLR}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=PCB}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=CAL}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=TRK}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=PD}
C {opin.sym} -300 -20 0 0 {name=p7 lab=INP}
C {opin.sym} -300 10 0 0 {name=p8 lab=INN}
C {iopin.sym} -400 40 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 70 0 1 {name=p10 lab=VDDV}
C {iopin.sym} -400 100 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPH1 l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {header VDD->VDDV, off on PD=1, thick oxide:
80/0.45 um hv PMOS, about 330 ohm at 50 mV (ss, 0 C),
leaks 0.032 nA/um at ff 1.32 V 100 C: 2.6 nA (the
lv L 0.25 leaks 1.2 nA/um: 4 um sagged VDDV 45-65 mV
at ss; scratch column deck and op runs, schematic)} 60 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MND1 l=5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {VDDV decap, 200 um2 gate, about 2.6 pF: the burst when the
wordlines open (WLEN, 32 wordlines, the stacks' kick) dips VDDV
43 mV at ss, 47 tt, 51 ff; it is back to 1.043 V at the window's
start at ss (scratch column deck, schematic). Its gate leakage
(0.5 uA at ff 100 C) also lets VDDV collapse in power-down.} 460 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPP1 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDDV}
T {RBL precharge, 9 um: in the 0.25 ns
overlap it restores the read stacks'
kick (about 0.13 V) and holds their
current; 3 um took 0.5 ns (step, ss)} 860 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPP2 l=0.13u w=9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=RBLR}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDDV}
T {RBLR precharge, equal to RBL's.} 1260 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=RBLR}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDDV}
T {equalizer, precharge only (PCB=0):
evens out what the two precharge
devices leave.} 1660 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=CALB}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 420 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {CALB = NOT CAL, minimum inverter (static during a read).} 0 360 0 0 0.15 0.15 {}
T {Switch decode on VDDV: three equal NAND2 + inverter paths, so the three gates
close on the same TRK edge: G1 = TRK AND CALB (RBL->INP), G2 = TRK AND CAL
(RBLR->INP), G3 = TRK AND VDDV (RBLR->INN). Minimum devices: each drives two
small switch gates.} 800 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l29 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 780 300 0 0 {name=l30 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 820 330 0 1 {name=l31 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 820 300 0 1 {name=l32 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 1220 330 0 1 {name=l35 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1220 300 0 1 {name=l36 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l37 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 1580 300 0 0 {name=l38 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1620 330 0 1 {name=l39 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 1620 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l41 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 1980 300 0 0 {name=l42 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 2020 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 sig_type=std_logic lab=G1}
C {lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 20 630 0 1 {name=l47 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 600 0 1 {name=l48 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l49 sig_type=std_logic lab=G1}
C {lab_pin.sym} 380 600 0 0 {name=l50 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 420 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l53 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 780 600 0 0 {name=l54 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 820 630 0 1 {name=l55 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 820 600 0 1 {name=l56 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l57 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1220 630 0 1 {name=l59 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1220 600 0 1 {name=l60 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l61 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 1580 600 0 0 {name=l62 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1620 630 0 1 {name=l63 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1620 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l65 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1980 600 0 0 {name=l66 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2020 630 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 sig_type=std_logic lab=G2}
C {lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 900 0 1 {name=l72 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l73 sig_type=std_logic lab=G2}
C {lab_pin.sym} 380 900 0 0 {name=l74 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 420 930 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l77 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 780 900 0 0 {name=l78 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 820 930 0 1 {name=l79 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 820 900 0 1 {name=l80 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l81 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 1180 900 0 0 {name=l82 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1220 930 0 1 {name=l83 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1220 900 0 1 {name=l84 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MNG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l85 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 1580 900 0 0 {name=l86 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 1620 930 0 1 {name=l87 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 1620 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNG2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l89 sig_type=std_logic lab=NG1}
C {lab_pin.sym} 1980 900 0 0 {name=l90 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2020 930 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 sig_type=std_logic lab=G3}
C {lab_pin.sym} -20 1200 0 0 {name=l94 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 20 1230 0 1 {name=l95 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 1200 0 1 {name=l96 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNG3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l97 sig_type=std_logic lab=G3}
C {lab_pin.sym} 380 1200 0 0 {name=l98 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 420 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {Input switches: four equal transmission gates (n 1u, p 4u: the amplifier's 18.9 fF
hold capacitors settle on the still bitlines within about 0.6 mV in the settle delay at ss; the PMOS
carries the high levels, the NMOS the low ones). INP and INN each see two of them,
the fourth (RBL->INN) held off as a dummy, so both inputs carry the same
junctions and, when TRK falls, one closing gate each: the charge they inject is
common mode.} 800 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l101 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 780 1200 0 0 {name=l102 sig_type=std_logic lab=G1}
C {lab_pin.sym} 820 1230 0 1 {name=l103 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPT1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l105 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1180 1200 0 0 {name=l106 sig_type=std_logic lab=G1B}
C {lab_pin.sym} 1220 1230 0 1 {name=l107 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 1200 0 1 {name=l108 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l109 sig_type=std_logic lab=RBLR}
C {lab_pin.sym} 1580 1200 0 0 {name=l110 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1620 1230 0 1 {name=l111 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1620 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPT2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l113 sig_type=std_logic lab=RBLR}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 sig_type=std_logic lab=G2B}
C {lab_pin.sym} 2020 1230 0 1 {name=l115 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2020 1200 0 1 {name=l116 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l117 sig_type=std_logic lab=RBLR}
C {lab_pin.sym} 780 1500 0 0 {name=l118 sig_type=std_logic lab=G3}
C {lab_pin.sym} 820 1530 0 1 {name=l119 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 1500 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPT3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l121 sig_type=std_logic lab=RBLR}
C {lab_pin.sym} 1180 1500 0 0 {name=l122 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 1220 1530 0 1 {name=l123 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 1500 0 1 {name=l124 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MNT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l125 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1580 1500 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1530 0 1 {name=l127 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1620 1500 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MPT4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l129 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1980 1500 0 0 {name=l130 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2020 1530 0 1 {name=l131 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2020 1500 0 1 {name=l132 sig_type=std_logic lab=VDDV}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {senseamp: current-controlled latch (StrongARM family) with the SAE switch above the input pair, SR latch, output buffer.
Y = 1 when V(INN) > V(INP). Ports in the order of doc/design.md. Hand-written.
The input sources sit on VSS and their drains are held low by the pair itself while SAE = 0, so the pair's channels are
already formed when SAE rises: the held INP/INN nodes (about 20 fF) see no kick from a falling tail (the tail-switched form
dropped them by about 0.35 V at the threshold-14 level, scratch run at ss 0 C).
TRIM NOT BUILT: T0..T7 are ports with no devices. The finger trim of the block contract was tried and rejected (see the
helper report): every variant either loaded or kicked the held inputs, or moved capacitance on DP/DN (tens of mV per fF).} -400 -420 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair, 1.04 um2 each: Avt 3.9 mV um gives
5.4 mV sigma on the pair's dVt, inside 8 mV with the
latch's share. L 0.26u for matching, W for speed at
0.72 V inputs (ss). Gate cap is the load on the bitline.} 60 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=D2}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {SAE switch over the pair: blocks the
reset current; 6u (4u gave 0.72/0.78 ns,
6u 0.61/0.72 ns, scratch sense at ss 0 C).} 860 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=OP}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=ON}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {latch NMOS pair: 2u (1u left OP/ON
near 0.53 V for 0.6 ns at ss 0 C).} 60 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=ON}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=OP}
C {lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 780 300 0 0 {name=l26 sig_type=std_logic lab=ON}
C {lab_pin.sym} 820 330 0 1 {name=l27 sig_type=std_logic lab=OP}
C {lab_pin.sym} 820 300 0 1 {name=l28 sig_type=std_logic lab=VDDV}
T {latch PMOS pair, equal to the NMOS:
the PMOS finish the swing to VDDV.} 860 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1220 330 0 1 {name=l31 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1220 300 0 1 {name=l32 sig_type=std_logic lab=VDDV}
T {Reset while SAE = 0: OP, ON, DP, DN to VDDV. 0.5u each restores them
within the 5 ns low phase with a wide margin; small, as they load the latch.} 0 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=OP}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 420 630 0 1 {name=l39 sig_type=std_logic lab=ON}
C {lab_pin.sym} 420 600 0 1 {name=l40 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l41 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 780 600 0 0 {name=l42 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 820 630 0 1 {name=l43 sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 600 0 1 {name=l44 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l45 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1220 630 0 1 {name=l47 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1220 600 0 1 {name=l48 sig_type=std_logic lab=VDDV}
T {Latch outputs OP/ON each drive one inverter (0.6u/0.3u), identical on both sides and
whatever the stored state, so the decision sees no load that depends on the previous Y; an SR
latch of two NOR2 on OPB/ONB (reset = OPB, set = ONB) holds Y while both are low (OP, ON reset
high), so Y changes only after SAE rises. The first cut fed OP/ON into NAND2 gates directly: the
stored state changed their gate load, and a 17 mV input at the common mode of the count-8 level
resolved the wrong way (column bench mac1, tt).} 0 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=ls500 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1580 900 0 0 {name=ls501 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1620 930 0 1 {name=ls502 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1620 900 0 1 {name=ls503 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=ls504 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 1980 900 0 0 {name=ls505 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2020 930 0 1 {name=ls506 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=ls507 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=ls508 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1580 1200 0 0 {name=ls509 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1620 1230 0 1 {name=ls510 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1620 1200 0 1 {name=ls511 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=ls512 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 1980 1200 0 0 {name=ls513 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2020 1230 0 1 {name=ls514 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=ls515 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=ls516 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 900 0 0 {name=ls517 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 20 930 0 1 {name=ls518 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 20 900 0 1 {name=ls519 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=ls520 sig_type=std_logic lab=NA1}
C {lab_pin.sym} 380 900 0 0 {name=ls521 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 930 0 1 {name=ls522 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 900 0 1 {name=ls523 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=ls524 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 900 0 0 {name=ls525 sig_type=std_logic lab=OPB}
C {lab_pin.sym} 820 930 0 1 {name=ls526 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=ls527 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=ls528 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 900 0 0 {name=ls529 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 930 0 1 {name=ls530 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=ls531 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=ls532 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 1200 0 0 {name=ls533 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 20 1230 0 1 {name=ls534 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 20 1200 0 1 {name=ls535 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=ls536 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 380 1200 0 0 {name=ls537 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 1230 0 1 {name=ls538 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 1200 0 1 {name=ls539 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=ls540 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 1200 0 0 {name=ls541 sig_type=std_logic lab=ONB}
C {lab_pin.sym} 820 1230 0 1 {name=ls542 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=ls543 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=ls544 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 1200 0 0 {name=ls545 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 1230 0 1 {name=ls546 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=ls547 sig_type=std_logic lab=VSS}
T {Output: Y = Q through two inverters; QB drives an equal dummy inverter so Q and QB are
loaded alike. Last stage 1.6u/0.8u drives the logic's input and a wire.} 0 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l81 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 1500 0 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1530 0 1 {name=l83 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 1500 0 1 {name=l84 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l85 sig_type=std_logic lab=YB}
C {lab_pin.sym} 380 1500 0 0 {name=l86 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 1530 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l89 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 780 1500 0 0 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 1530 0 1 {name=l91 sig_type=std_logic lab=YD}
C {lab_pin.sym} 820 1500 0 1 {name=l92 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l93 sig_type=std_logic lab=YD}
C {lab_pin.sym} 1180 1500 0 0 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 1530 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP13 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l97 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} -20 1800 0 0 {name=l98 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 1830 0 1 {name=l99 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 1800 0 1 {name=l100 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l101 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 1800 0 0 {name=l102 sig_type=std_logic lab=YB}
C {lab_pin.sym} 420 1830 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l104 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rwldrv: RWL = NOT WLENB AND A AND CALB on VDDV: a static NAND2 makes EB = NOT (A AND CALB), and a NOR2
of WLENB and EB drives RWL, so WLENB's edges reach RWL through one gate and no inner node swings in an
evaluation; an NMOS clamp holds RWL low while PD = 1 (PD is an always-on VDD-level signal).
Ports: A WLENB CALB PD RWL VDDV VSS.
A and CALB are static through an evaluation (they settle during precharge), so EB is too. The NAND3 and
inverter of the former driver swung their inner node N (about 1.4 fF) every evaluation in each of the 32 drivers.} -160 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -270 0 0 {name=p1 sig_type=std_logic lab=EB}
C {lab_pin.sym} 60 -300 0 0 {name=p2 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 -330 0 0 {name=p3 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 100 -300 2 0 {name=p4 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -270 0 0 {name=p5 sig_type=std_logic lab=EB}
C {lab_pin.sym} 260 -300 0 0 {name=p6 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 300 -330 0 0 {name=p7 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 300 -300 2 0 {name=p8 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.051p pd=0.98u as=0.015p ps=0.2u}
C {lab_pin.sym} 300 -180 0 0 {name=p13 sig_type=std_logic lab=EB}
C {lab_pin.sym} 260 -150 0 0 {name=p14 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 -120 0 0 {name=p15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 300 -150 2 0 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -50 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.051p ps=0.98u}
C {lab_pin.sym} 300 -80 0 0 {name=p17 sig_type=std_logic lab=S1}
C {lab_pin.sym} 260 -50 0 0 {name=p18 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 300 -20 0 0 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -50 2 0 {name=p20 sig_type=std_logic lab=VSS}
T {M1, M2, M4, M5: static NAND2, minimum devices: EB = 0 selects the row.
It changes only when A or CAL changes, in the precharge half-period.
S1 is shared uncontacted diffusion (0.2 um); the ends are contacted} 80 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -400 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.03p pd=0.2u as=0.102p ps=1.28u}
C {lab_pin.sym} 600 -370 0 0 {name=p21 sig_type=std_logic lab=P1}
C {lab_pin.sym} 560 -400 0 0 {name=p22 sig_type=std_logic lab=EB}
C {lab_pin.sym} 600 -430 0 0 {name=p23 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 600 -400 2 0 {name=p24 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -250 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 600 -280 0 0 {name=p25 sig_type=std_logic lab=P1}
C {lab_pin.sym} 560 -250 0 0 {name=p26 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 600 -220 0 0 {name=p27 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 600 -250 2 0 {name=p28 sig_type=std_logic lab=VDDV}
T {M3, M7: the NOR's PMOS stack, W 0.3 each (as one 0.15 device): RWL rises
while the precharge still holds the bitlines, about 0.25 ns before the window
starts, so that edge is not timed. EB on top (M3): on a selected row P1 stays
at VDDV, and only RWL swings. P1 is shared uncontacted diffusion (0.2 um)} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=p29 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 560 -100 0 0 {name=p30 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 600 -70 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -100 2 0 {name=p32 sig_type=std_logic lab=VSS}
T {M8: the closing edge: WLENB rises and RWL falls through this one device,
minimum size on a main RWL of one cell's 0.15 um switch gate and about 2.5 fF
of wire. The window ends when RWL falls: this edge is part of the step. The same
cell drives each reference row (A on VDDV, CALB on RDB), so RWLR edges are
RWL edges at every corner} 640 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=p33 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 860 -100 0 0 {name=p34 sig_type=std_logic lab=EB}
C {lab_pin.sym} 900 -70 0 0 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -100 2 0 {name=p36 sig_type=std_logic lab=VSS}
T {M6: the NOR's second NMOS, minimum: holds an unselected RWL low} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 50 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=p37 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 760 50 0 0 {name=p38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 800 80 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 50 2 0 {name=p40 sig_type=std_logic lab=VSS}
T {M9: clamp, minimum NMOS on the always-on PD: holds RWL at VSS
while VDDV is collapsed (power-down), so no read switch opens} 840 40 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p41 lab=A}
C {ipin.sym} -300 -270 0 0 {name=p42 lab=WLENB}
C {ipin.sym} -300 -240 0 0 {name=p43 lab=CALB}
C {ipin.sym} -300 -210 0 0 {name=p44 lab=PD}
C {opin.sym} -300 -180 0 0 {name=p45 lab=RWL}
C {iopin.sym} -300 -150 0 0 {name=p46 lab=VDDV}
C {iopin.sym} -300 -120 0 0 {name=p47 lab=VSS}

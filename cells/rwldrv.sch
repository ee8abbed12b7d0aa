v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rwldrv: RWL = A AND WLEN AND CALB on VDDV (a NAND3 and an inverter, minimum devices),
and an NMOS clamp that holds RWL low while PD = 1 (PD is an always-on VDD-level signal).
Ports: A WLEN CALB PD RWL VDDV VSS.
WLEN enters on one input of the NAND3 (one 0.15 um NMOS and one 0.15 um PMOS gate, about 0.4 fF),
the top device of the stack, so its edge reaches N without waiting on the inner nodes;
A and CALB are static through an evaluation (they settle during precharge).} -160 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -270 0 0 {name=p1 sig_type=std_logic lab=N}
C {lab_pin.sym} 60 -300 0 0 {name=p2 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 -330 0 0 {name=p3 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 100 -300 2 0 {name=p4 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -270 0 0 {name=p5 sig_type=std_logic lab=N}
C {lab_pin.sym} 260 -300 0 0 {name=p6 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 300 -330 0 0 {name=p7 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 300 -300 2 0 {name=p8 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 0 {name=p9 sig_type=std_logic lab=N}
C {lab_pin.sym} 460 -300 0 0 {name=p10 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 500 -330 0 0 {name=p11 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 500 -300 2 0 {name=p12 sig_type=std_logic lab=VDDV}
T {M1-M3: minimum PMOS: N only has to rise after WLEN falls,
into the 0.5 fF of the output inverter} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -150 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.051p pd=0.98u as=0.015p ps=0.2u}
C {lab_pin.sym} 300 -180 0 0 {name=p13 sig_type=std_logic lab=N}
C {lab_pin.sym} 260 -150 0 0 {name=p14 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 300 -120 0 0 {name=p15 sig_type=std_logic lab=S1}
C {lab_pin.sym} 300 -150 2 0 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -50 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 300 -80 0 0 {name=p17 sig_type=std_logic lab=S1}
C {lab_pin.sym} 260 -50 0 0 {name=p18 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 -20 0 0 {name=p19 sig_type=std_logic lab=S2}
C {lab_pin.sym} 300 -50 2 0 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 50 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.051p ps=0.98u}
C {lab_pin.sym} 300 20 0 0 {name=p21 sig_type=std_logic lab=S2}
C {lab_pin.sym} 260 50 0 0 {name=p22 sig_type=std_logic lab=CALB}
C {lab_pin.sym} 300 80 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 50 2 0 {name=p24 sig_type=std_logic lab=VSS}
T {M4-M6: series stack, minimum W 0.15: N falls when WLEN rises, which
opens the wordline under the precharge (about 0.5 ns before the window
starts), so that edge is not timed; the closing edge is M3's and M8's.
Minimum widths keep WLEN's load (33 drivers) and N small. WLEN on top (M4).
S1 and S2 are shared uncontacted diffusion (0.2 um, half to each side);
the ends at N and VSS are contacted (0.34 um)} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=p25 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 760 -300 0 0 {name=p26 sig_type=std_logic lab=N}
C {lab_pin.sym} 800 -330 0 0 {name=p27 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 800 -300 2 0 {name=p28 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -150 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=p29 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 760 -150 0 0 {name=p30 sig_type=std_logic lab=N}
C {lab_pin.sym} 800 -120 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -150 2 0 {name=p32 sig_type=std_logic lab=VSS}
T {M7, M8: output inverter. A main RWL carries one cell's 0.15 um
switch gate and about 2.5 fF of wire: W 0.3 PMOS gives a rise of
about 30 ps (tt). The same cell drives each reference row (A on
VDDV, CALB on RDB), so RWLR edges are RWL edges at every corner.
The window ends when RWL falls: this edge is part of the step} 840 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=p33 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 760 0 0 0 {name=p34 sig_type=std_logic lab=PD}
C {lab_pin.sym} 800 30 0 0 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 2 0 {name=p36 sig_type=std_logic lab=VSS}
T {M9: clamp, minimum NMOS on the always-on PD: holds RWL at VSS
while VDDV is collapsed (power-down), so no read switch opens} 840 -10 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p37 lab=A}
C {ipin.sym} -300 -270 0 0 {name=p38 lab=WLEN}
C {ipin.sym} -300 -240 0 0 {name=p39 lab=CALB}
C {ipin.sym} -300 -210 0 0 {name=p40 lab=PD}
C {opin.sym} -300 -180 0 0 {name=p41 lab=RWL}
C {iopin.sym} -300 -150 0 0 {name=p42 lab=VDDV}
C {iopin.sym} -300 -120 0 0 {name=p43 lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cim8t: 6T storage (Q on the WBL side) and a cascoded read stack, RBL - MRS(Q) - MRW(RWL) - MRI(VDDV) - VSS.
Q = 1 conducts. Ports: WWL WBL WBLB RWL RBL VDD VDDV VSS.} -160 -560 0 0 0.35 0.35 {}
T {Why this stack: a long read device gated by Q forms its channel at every read, and in a 1 ns window
its channel charge (about 5 fC at W*L = 1.5 um2) is larger than the charge of one count (about 1.6 fC).
Gated by Q it pulls Q down by about 0.6 V when RWL opens (scratch bench, tt), and the kick it leaves
on RBL depends on how long ago the cell was last read. Here the current device MRI has its gate on the
stiff VDDV and its source on VSS, so its idle state is the same every cycle (drain Y held at 0);
Q drives only the small cascode MRS (Q dips about 55 mV), and the remaining turn-on kick is absorbed
while the precharge still holds RBL (RWL opens before PCB releases the bitline).} -160 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -300 0 0 {name=M1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -270 0 0 {name=p1 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 -300 0 0 {name=p2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 100 -330 0 0 {name=p3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -300 2 0 {name=p4 sig_type=std_logic lab=VDD}
T {MPU1: W 0.15 L 0.5: weak pull-up, only holds Q;
L 0.5 cuts its off current at ff, 1.32 V, 100 C
to 0.21 nA (1.2 nA at L 0.13)} 130 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -150 0 0 {name=M2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -180 0 0 {name=p5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 -150 0 0 {name=p6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 100 -120 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -150 2 0 {name=p8 sig_type=std_logic lab=VSS}
T {MPD1: W 0.2 L 0.13: in this kit the lv NMOS leaks least at
minimum L (halo implants): 0.73 nA at W 0.2 against 2.7 nA at
L 0.2 and 9 nA at L 0.5 (ff, 1.32 V, 100 C), so L stays minimum} 130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -270 0 0 {name=p9 sig_type=std_logic lab=QB}
C {lab_pin.sym} 460 -300 0 0 {name=p10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 -330 0 0 {name=p11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -300 2 0 {name=p12 sig_type=std_logic lab=VDD}
T {MPU2: as MPU1} 530 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -150 0 0 {name=M4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -180 0 0 {name=p13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 460 -150 0 0 {name=p14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 500 -120 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -150 2 0 {name=p16 sig_type=std_logic lab=VSS}
T {MPD2: as MPD1} 530 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=M5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=p17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 60 0 0 0 {name=p18 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 100 30 0 0 {name=p19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 100 0 2 0 {name=p20 sig_type=std_logic lab=VSS}
T {MA1: W 0.2 L 0.13: stronger than MPU1 by far, so a
kit buffer on VDDV writes the cell at once; there is no
read through it (no half-select: a WWL writes its row
in both columns), so it need not be weaker than MPD1} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=p21 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 460 0 0 0 {name=p22 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 500 30 0 0 {name=p23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 500 0 2 0 {name=p24 sig_type=std_logic lab=VSS}
T {MA2: as MA1} 530 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 900 -330 0 0 {name=p25 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 860 -300 0 0 {name=p26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 -270 0 0 {name=p27 sig_type=std_logic lab=X}
C {lab_pin.sym} 900 -300 2 0 {name=p28 sig_type=std_logic lab=VSS}
T {MRS: W 0.3 L 0.13: selects by Q and cascodes the current
device; as a source follower it sets X near VDD - Vth, which
keeps MRI near saturation. Its drain is all that RBL sees of
a cell that is not read, whatever Q holds (R4). W 0.3 halves
the Vth spread of a minimum device (sigma 21 mV)} 930 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -150 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 900 -180 0 0 {name=p29 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 -150 0 0 {name=p30 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 900 -120 0 0 {name=p31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 900 -150 2 0 {name=p32 sig_type=std_logic lab=VSS}
T {MRW: minimum switch: the smallest load on RWL (energy).
Junctions of the stack: RBL end contacted (0.34 um), X and Y
shared uncontacted diffusion 0.2 um long, half to each side;
the 6T devices keep the kit's contacted-end areas} 930 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M9 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 900 -30 0 0 {name=p33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 0 0 0 {name=p34 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 900 30 0 0 {name=p35 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 900 0 2 0 {name=p36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 150 0 0 {name=M10 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 900 120 0 0 {name=p45 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 860 150 0 0 {name=p46 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 900 180 0 0 {name=p47 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 900 150 2 0 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=M11 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 900 270 0 0 {name=p49 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 860 300 0 0 {name=p50 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 900 330 0 0 {name=p51 sig_type=std_logic lab=Z3}
C {lab_pin.sym} 900 300 2 0 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 450 0 0 {name=M12 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 900 420 0 0 {name=p53 sig_type=std_logic lab=Z3}
C {lab_pin.sym} 860 450 0 0 {name=p54 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 900 480 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 450 2 0 {name=p56 sig_type=std_logic lab=VSS}
T {MRI (M9-M12): W 0.15, L 10 folded as four series segments of L 2.5: four
parallel strips under one poly gate at 0.36 um (active 0.15, space 0.21), joined
by uncontacted U-turns of about 0.8 um (half their junction to each side), the
VSS end contacted. The fold takes about 1.3 x 3.0 um beside the storage in
place of 10 um along the column: the pitch goes from about 11.5 to 5 um.
The four segments give 1.3 % less current than one L 10 at tt, 3.8 % at ss,
0.6 % at ff (scratch DC deck, RBL at VDD - 0.2 V; schematic), yet in the
window the folded stack pulls more (count 16 fell 0.365 V/ns against 0.320
on the same bitline load at ss, step bench; schematic), likely as the
L 10 channel's charge at Y no longer slows its start. The replica stacks of saedelay are
folded alike, so the window tracks. Sets I_cell, about
1.9 uA at tt. Its area (1.5 um2, sigma(Vth) 3.2 mV) does not set the match:
sigma(I)/I of the stack is 3.4 % at tt, 3.7 % ss, 2.6 % ff, 3.6 % sf, 2.7 % fs,
of which MRI alone gives 2.2-2.6 % (its narrow width), MRW 0.8-2.2 %, MRS
0.7-1.2 % (200 samples of the unfolded stack, RBL at VDD - 0.2 V; scratch
mismatch deck, schematic). Gate on VDDV, not VDD: its gate tunnels about
9 nA/um2 at ff, 1.32 V, 100 C, and VDDV collapses in power-down} 930 -10 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p37 lab=WWL}
C {iopin.sym} -300 -270 0 0 {name=p38 lab=WBL}
C {iopin.sym} -300 -240 0 0 {name=p39 lab=WBLB}
C {ipin.sym} -300 -210 0 0 {name=p40 lab=RWL}
C {iopin.sym} -300 -180 0 0 {name=p41 lab=RBL}
C {iopin.sym} -300 -150 0 0 {name=p42 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p43 lab=VDDV}
C {iopin.sym} -300 -90 0 0 {name=p44 lab=VSS}

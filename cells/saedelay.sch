v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saedelay: the replica window. Ports: CLKD WLEN TRK SAE PCB WLENB VDDV VSS.
CLKD rises: WLEN rises at once (it opens the eight replica stacks) and WLENB falls one gate later (it opens the wordlines) while the precharge still holds the bitlines
and M9 still holds the stage node S, so the turn-on kick of the read stacks is absorbed. REL, CLKD through four inverters, and PCB,
REL through a two-stage driver, release the bitlines and S with one edge (M9's gate is PCB). The replica stacks discharge S; when S
crosses the detector's threshold DONE rises, WLEN falls two gates later and WLENB rises after it: the wordlines close and the bitlines stand still. The held
nodes settle on them for a delay of three long-L inverters (SLB to DONED), then TRK falls (the input switches open) and SAE rises one
inverter later. CLKD low: WLEN 0, PCB 0, TRK 1, SAE 0, S precharged.
Step per count = I_cell*T/C_BL with T = C_S*(VDDV - V_trip)/(12*I_cell) plus the close path: a capacitance ratio times the supply.
C_S is 12 replica drains, M9's drain, the detector's gate and the stage wire (C1); C_BL is Metal2, cell drains, precharge
junctions, switches and the amplifier's gate: the same kinds on both sides.} -200 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=p1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 -600 0 0 {name=p2 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 20 -630 0 0 {name=p3 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 20 -600 2 0 {name=p4 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=M2 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=p5 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 -450 0 0 {name=p6 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 20 -420 0 0 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -450 2 0 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M3 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 0 {name=p9 sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 -600 0 0 {name=p10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 -630 0 0 {name=p11 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 220 -600 2 0 {name=p12 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=M4 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -480 0 0 {name=p13 sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 -450 0 0 {name=p14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 -420 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -450 2 0 {name=p16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M5 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=p17 sig_type=std_logic lab=D3}
C {lab_pin.sym} 380 -600 0 0 {name=p18 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 -630 0 0 {name=p19 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 420 -600 2 0 {name=p20 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=M6 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=p21 sig_type=std_logic lab=D3}
C {lab_pin.sym} 380 -450 0 0 {name=p22 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 -420 0 0 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -450 2 0 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=p25 sig_type=std_logic lab=REL}
C {lab_pin.sym} 580 -600 0 0 {name=p26 sig_type=std_logic lab=D3}
C {lab_pin.sym} 620 -630 0 0 {name=p27 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 620 -600 2 0 {name=p28 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=p29 sig_type=std_logic lab=REL}
C {lab_pin.sym} 580 -450 0 0 {name=p30 sig_type=std_logic lab=D3}
C {lab_pin.sym} 620 -420 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -450 2 0 {name=p32 sig_type=std_logic lab=VSS}
T {M1-M8: release delay CLKD -> REL, three inverters of
L 0.45 and a minimum one to square the edge: RWL to PCB is
about 0.25 ns at ss, 1.08 V, 0 C, as long as the read stacks'
kick takes to be restored on the bitlines through the 9 um
precharge (step bench, ss, scratch; schematic). L 0.7 with a
3 um precharge put SAE 3.1 ns after CLK, too late for Y} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 0 {name=p33 sig_type=std_logic lab=S}
C {lab_pin.sym} 880 -600 0 0 {name=p34 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 920 -630 0 0 {name=p35 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 920 -600 2 0 {name=p36 sig_type=std_logic lab=VDDV}
T {M9: stage precharge, W 1, gate on PCB: S is released by
the edge that releases the bitlines; holds S while the stacks
kick (0.3 um let S sag 0.1 V)} 940 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -450 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 920 -480 0 0 {name=p37 sig_type=std_logic lab=S}
C {lab_pin.sym} 880 -450 0 0 {name=p38 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 920 -420 0 0 {name=p39 sig_type=std_logic lab=X1}
C {lab_pin.sym} 920 -450 2 0 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 920 -330 0 0 {name=p41 sig_type=std_logic lab=X1}
C {lab_pin.sym} 880 -300 0 0 {name=p42 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 920 -270 0 0 {name=p43 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 920 -300 2 0 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M12 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 920 -180 0 0 {name=p45 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 880 -150 0 0 {name=p46 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 920 -120 0 0 {name=p47 sig_type=std_logic lab=Z11}
C {lab_pin.sym} 920 -150 2 0 {name=p48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -450 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 1120 -480 0 0 {name=p49 sig_type=std_logic lab=S}
C {lab_pin.sym} 1080 -450 0 0 {name=p50 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1120 -420 0 0 {name=p51 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1120 -450 2 0 {name=p52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 1120 -330 0 0 {name=p53 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1080 -300 0 0 {name=p54 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1120 -270 0 0 {name=p55 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1120 -300 2 0 {name=p56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=M15 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 1120 -180 0 0 {name=p57 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1080 -150 0 0 {name=p58 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1120 -120 0 0 {name=p59 sig_type=std_logic lab=Z21}
C {lab_pin.sym} 1120 -150 2 0 {name=p60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -450 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 1320 -480 0 0 {name=p61 sig_type=std_logic lab=S}
C {lab_pin.sym} 1280 -450 0 0 {name=p62 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1320 -420 0 0 {name=p63 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1320 -450 2 0 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 1320 -330 0 0 {name=p65 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1280 -300 0 0 {name=p66 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1320 -270 0 0 {name=p67 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1320 -300 2 0 {name=p68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=M18 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 1320 -180 0 0 {name=p69 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1280 -150 0 0 {name=p70 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1320 -120 0 0 {name=p71 sig_type=std_logic lab=Z31}
C {lab_pin.sym} 1320 -150 2 0 {name=p72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -450 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 1520 -480 0 0 {name=p73 sig_type=std_logic lab=S}
C {lab_pin.sym} 1480 -450 0 0 {name=p74 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1520 -420 0 0 {name=p75 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1520 -450 2 0 {name=p76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 1520 -330 0 0 {name=p77 sig_type=std_logic lab=X4}
C {lab_pin.sym} 1480 -300 0 0 {name=p78 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1520 -270 0 0 {name=p79 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1520 -300 2 0 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=M21 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 1520 -180 0 0 {name=p81 sig_type=std_logic lab=Y4}
C {lab_pin.sym} 1480 -150 0 0 {name=p82 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1520 -120 0 0 {name=p83 sig_type=std_logic lab=Z41}
C {lab_pin.sym} 1520 -150 2 0 {name=p84 sig_type=std_logic lab=VSS}
T {M10-M21, M46-M57, M78-M101: eight replica read stacks, each the cell's MRS
(W 0.3, gate on VDDV as a stored 1 is on VDD), MRW (minimum, gate WLEN as a
cell's RWL) and MRI (W 0.15, L 10 folded as four series L 2.5 segments, as in
cim8t: Zk1-Zk3 are its U-turns), gate VDDV, with the cell's junction areas.
Eight in parallel average their mismatch and keep the S ramp short against
the bitline window (four gave 1.55 ns and 36 mV a step at ss with the
earlier 3.7 fF; scratch column deck, schematic)} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -420 0 0 {name=C1 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -450 0 0 {name=p85 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 -390 0 0 {name=p86 sig_type=std_logic lab=VSS}
T {C1: MIM stage capacitor 1.2 x 1.2 um (about 2.3 fF; the kit's least side is 1.14 um) with the
eight stacks' drains, M9 and the detector (about 4 fF) and 1.5 um
of wire; MIM as the amplifier's hold capacitors, which load the
bitlines during the window (R7). Sets the window: step 22.1 mV at
count 15, 765 mV at count 16 at the amplifier input (step bench,
ss; schematic). With the NOR row drivers 1.8 um gave 22.6 mV but
740 mV and a held differential of 1.06 mV at count 16: the input
switches lag the lower level (step bench, ss; schematic)} 1740 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 0 {name=p87 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1980 -600 0 0 {name=p88 sig_type=std_logic lab=S}
C {lab_pin.sym} 2020 -630 0 0 {name=p89 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2020 -600 2 0 {name=p90 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -450 0 0 {name=M23 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 0 {name=p91 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1980 -450 0 0 {name=p92 sig_type=std_logic lab=S}
C {lab_pin.sym} 2020 -420 0 0 {name=p93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -450 2 0 {name=p94 sig_type=std_logic lab=VSS}
T {M22, M23: detector, PMOS 1/0.13 over NMOS 0.15/1: the trip
sits near VDDV - |Vtp| (about 0.45 V at ss, 0 C), the highest an
inverter reaches here, where the stacks still conduct fully;
the minimum inverter tripped lower, on S's slow tail} 1960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 0 {name=p95 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 2180 -600 0 0 {name=p96 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 2220 -630 0 0 {name=p97 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2220 -600 2 0 {name=p98 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 0 {name=p99 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 2380 -600 0 0 {name=p100 sig_type=std_logic lab=DONED}
C {lab_pin.sym} 2420 -630 0 0 {name=p101 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2420 -600 2 0 {name=p102 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -450 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.408p pd=3.08u as=0.12p ps=0.2u}
C {lab_pin.sym} 2320 -480 0 0 {name=p103 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 2280 -450 0 0 {name=p104 sig_type=std_logic lab=DONED}
C {lab_pin.sym} 2320 -420 0 0 {name=p105 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2320 -450 2 0 {name=p106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.12p pd=0.2u as=0.408p ps=3.08u}
C {lab_pin.sym} 2320 -330 0 0 {name=p107 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2280 -300 0 0 {name=p108 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 2320 -270 0 0 {name=p109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -300 2 0 {name=p110 sig_type=std_logic lab=VSS}
T {M24-M27: TRK = NAND(CLKD, DONED): NMOS W 1.2 for TRK's fall
(the switches open), which carries the drawn precharge's 15 fF of
wiring besides the three switch gates' NANDs and the SAE inverter;
at W 0.3 SAE came 0.18 ns later at ss (scratch mac runs with the
extracted precharge); PMOS 0.3 (the rise is in precharge); DONED
on the top NMOS for the fast fall; T1 and W1 are shared
uncontacted diffusion (0.2 um)} 2180 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -570 0 0 {name=p111 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 2580 -600 0 0 {name=p112 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 2620 -630 0 0 {name=p113 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2620 -600 2 0 {name=p114 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -450 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 0 {name=p115 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 2580 -450 0 0 {name=p116 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 2620 -420 0 0 {name=p117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -450 2 0 {name=p118 sig_type=std_logic lab=VSS}
T {M28, M29: SAE1 = NOT TRK, so SAE rises only after TRK has
fallen and falls with TRK's rise; W 0.6/0.3, a light load
on TRK; M38-M41 buffer it to SAE} 2580 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -600 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -570 0 0 {name=p119 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2780 -600 0 0 {name=p120 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 2820 -630 0 0 {name=p121 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2820 -600 2 0 {name=p122 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -450 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.204p pd=1.88u as=0.06p ps=0.2u}
C {lab_pin.sym} 2820 -480 0 0 {name=p123 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2780 -450 0 0 {name=p124 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 2820 -420 0 0 {name=p125 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 2820 -450 2 0 {name=p126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -600 0 0 {name=M32 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 0 {name=p127 sig_type=std_logic lab=WB}
C {lab_pin.sym} 2980 -600 0 0 {name=p128 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 3020 -630 0 0 {name=p129 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 3020 -600 2 0 {name=p130 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -600 0 0 {name=M33 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -570 0 0 {name=p131 sig_type=std_logic lab=WB}
C {lab_pin.sym} 3180 -600 0 0 {name=p132 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 3220 -630 0 0 {name=p133 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 3220 -600 2 0 {name=p134 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -450 0 0 {name=M34 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.255p pd=2.18u as=0.075p ps=0.2u}
C {lab_pin.sym} 3120 -480 0 0 {name=p135 sig_type=std_logic lab=WB}
C {lab_pin.sym} 3080 -450 0 0 {name=p136 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 3120 -420 0 0 {name=p137 sig_type=std_logic lab=W1}
C {lab_pin.sym} 3120 -450 2 0 {name=p138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -300 0 0 {name=M35 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.075p pd=0.2u as=0.255p ps=2.18u}
C {lab_pin.sym} 3120 -330 0 0 {name=p139 sig_type=std_logic lab=W1}
C {lab_pin.sym} 3080 -300 0 0 {name=p140 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 3120 -270 0 0 {name=p141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -300 2 0 {name=p142 sig_type=std_logic lab=VSS}
T {M30-M35: SLB = NOT DONE (0.6/0.3: drives WB and the settle
chain); WB = NAND(CLKD, SLB), W 0.75 for the 4.8 um output stage:
WLEN rises with CLKD and falls two gates after DONE} 2780 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -600 0 0 {name=M36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -570 0 0 {name=p143 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3380 -600 0 0 {name=p144 sig_type=std_logic lab=WB}
C {lab_pin.sym} 3420 -630 0 0 {name=p145 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 3420 -600 2 0 {name=p146 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -450 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -480 0 0 {name=p147 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3380 -450 0 0 {name=p148 sig_type=std_logic lab=WB}
C {lab_pin.sym} 3420 -420 0 0 {name=p149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -450 2 0 {name=p150 sig_type=std_logic lab=VSS}
T {M36, M37: WLEN driver, W 1.2/1: WLEN carries the eight replica
switches and the WLENB driver's gates (about 9 fF, local); its fall
starts the close: DONE to RWL low is DONE, SLB, WB, WLEN, WLENB and
each row's NOR (rwldrv), as many gates as with the former NAND3 and
inverter in the row} 3380 -380 0 0 0.2 0.2 {}
C {ipin.sym} -300 -600 0 0 {name=p151 lab=CLKD}
C {opin.sym} -300 -570 0 0 {name=p152 lab=WLEN}
C {opin.sym} -300 -540 0 0 {name=p153 lab=TRK}
C {opin.sym} -300 -510 0 0 {name=p154 lab=SAE}
C {opin.sym} -300 -420 0 0 {name=p157 lab=PCB}
C {opin.sym} -300 -450 0 0 {name=p158 lab=WLENB}
C {iopin.sym} -300 -390 0 0 {name=p155 lab=VDDV}
C {iopin.sym} -300 -360 0 0 {name=p156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=M38 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 0 {name=p300 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} 3580 -600 0 0 {name=p301 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 3620 -630 0 0 {name=p302 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 3620 -600 2 0 {name=p303 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -450 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -480 0 0 {name=p304 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} 3580 -450 0 0 {name=p305 sig_type=std_logic lab=SAE1}
C {lab_pin.sym} 3620 -420 0 0 {name=p306 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -450 2 0 {name=p307 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -600 0 0 {name=M40 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -570 0 0 {name=p310 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 3780 -600 0 0 {name=p311 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} 3820 -630 0 0 {name=p312 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 3820 -600 2 0 {name=p313 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -450 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -480 0 0 {name=p314 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 3780 -450 0 0 {name=p315 sig_type=std_logic lab=SAE2}
C {lab_pin.sym} 3820 -420 0 0 {name=p316 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -450 2 0 {name=p317 sig_type=std_logic lab=VSS}
T {M38-M41: SAE2 = NOT SAE1, SAE = NOT SAE2, a taper of about
2.5 a stage: the amplifier's SAE switch (6 um) and reset gates
load SAE with about 15 fF; 3/1.5 um gives an edge of about 40 ps
(tt) where the single 0.6/0.3 inverter gave a slow edge with a
shelf at mid-supply (column bench, mac1 at tt)} 3560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -900 0 0 {name=M42 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -870 0 0 {name=q1001 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1980 -900 0 0 {name=q1002 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2020 -930 0 0 {name=q1003 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2020 -900 2 0 {name=q1004 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -750 0 0 {name=M43 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -780 0 0 {name=q1005 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1980 -750 0 0 {name=q1006 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2020 -720 0 0 {name=q1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -750 2 0 {name=q1008 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -900 0 0 {name=M44 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -870 0 0 {name=q1009 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 2180 -900 0 0 {name=q1010 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 2220 -930 0 0 {name=q1011 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2220 -900 2 0 {name=q1012 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -750 0 0 {name=M45 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -780 0 0 {name=q1013 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 2180 -750 0 0 {name=q1014 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 2220 -720 0 0 {name=q1015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -750 2 0 {name=q1016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 1120 -30 0 0 {name=q1001 sig_type=std_logic lab=S}
C {lab_pin.sym} 1080 0 0 0 {name=q1002 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1120 30 0 0 {name=q1003 sig_type=std_logic lab=X5}
C {lab_pin.sym} 1120 0 2 0 {name=q1004 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 1120 120 0 0 {name=q1005 sig_type=std_logic lab=X5}
C {lab_pin.sym} 1080 150 0 0 {name=q1006 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1120 180 0 0 {name=q1007 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 1120 150 2 0 {name=q1008 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M48 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 1120 270 0 0 {name=q1009 sig_type=std_logic lab=Y5}
C {lab_pin.sym} 1080 300 0 0 {name=q1010 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1120 330 0 0 {name=q1011 sig_type=std_logic lab=Z51}
C {lab_pin.sym} 1120 300 2 0 {name=q1012 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 1320 -30 0 0 {name=q1013 sig_type=std_logic lab=S}
C {lab_pin.sym} 1280 0 0 0 {name=q1014 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1320 30 0 0 {name=q1015 sig_type=std_logic lab=X6}
C {lab_pin.sym} 1320 0 2 0 {name=q1016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 1320 120 0 0 {name=q1017 sig_type=std_logic lab=X6}
C {lab_pin.sym} 1280 150 0 0 {name=q1018 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1320 180 0 0 {name=q1019 sig_type=std_logic lab=Y6}
C {lab_pin.sym} 1320 150 2 0 {name=q1020 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M51 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 1320 270 0 0 {name=q1021 sig_type=std_logic lab=Y6}
C {lab_pin.sym} 1280 300 0 0 {name=q1022 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1320 330 0 0 {name=q1023 sig_type=std_logic lab=Z61}
C {lab_pin.sym} 1320 300 2 0 {name=q1024 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 1520 -30 0 0 {name=q1025 sig_type=std_logic lab=S}
C {lab_pin.sym} 1480 0 0 0 {name=q1026 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1520 30 0 0 {name=q1027 sig_type=std_logic lab=X7}
C {lab_pin.sym} 1520 0 2 0 {name=q1028 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 1520 120 0 0 {name=q1029 sig_type=std_logic lab=X7}
C {lab_pin.sym} 1480 150 0 0 {name=q1030 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1520 180 0 0 {name=q1031 sig_type=std_logic lab=Y7}
C {lab_pin.sym} 1520 150 2 0 {name=q1032 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M54 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 1520 270 0 0 {name=q1033 sig_type=std_logic lab=Y7}
C {lab_pin.sym} 1480 300 0 0 {name=q1034 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1520 330 0 0 {name=q1035 sig_type=std_logic lab=Z71}
C {lab_pin.sym} 1520 300 2 0 {name=q1036 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.102p pd=1.28u as=0.03p ps=0.2u}
C {lab_pin.sym} 1720 -30 0 0 {name=q1037 sig_type=std_logic lab=S}
C {lab_pin.sym} 1680 0 0 0 {name=q1038 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 30 0 0 {name=q1039 sig_type=std_logic lab=X8}
C {lab_pin.sym} 1720 0 2 0 {name=q1040 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=M56 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.015p ps=0.2u}
C {lab_pin.sym} 1720 120 0 0 {name=q1041 sig_type=std_logic lab=X8}
C {lab_pin.sym} 1680 150 0 0 {name=q1042 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 1720 180 0 0 {name=q1043 sig_type=std_logic lab=Y8}
C {lab_pin.sym} 1720 150 2 0 {name=q1044 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M57 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.015p pd=0.2u as=0.06p ps=0.8u}
C {lab_pin.sym} 1720 270 0 0 {name=q1045 sig_type=std_logic lab=Y8}
C {lab_pin.sym} 1680 300 0 0 {name=q1046 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 330 0 0 {name=q1047 sig_type=std_logic lab=Z81}
C {lab_pin.sym} 1720 300 2 0 {name=q1048 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -870 0 0 {name=q1001 sig_type=std_logic lab=PCBB}
C {lab_pin.sym} 580 -900 0 0 {name=q1002 sig_type=std_logic lab=REL}
C {lab_pin.sym} 620 -930 0 0 {name=q1003 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 620 -900 2 0 {name=q1004 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -750 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -780 0 0 {name=q1005 sig_type=std_logic lab=PCBB}
C {lab_pin.sym} 580 -750 0 0 {name=q1006 sig_type=std_logic lab=REL}
C {lab_pin.sym} 620 -720 0 0 {name=q1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -750 2 0 {name=q1008 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -900 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -870 0 0 {name=q1009 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 780 -900 0 0 {name=q1010 sig_type=std_logic lab=PCBB}
C {lab_pin.sym} 820 -930 0 0 {name=q1011 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 820 -900 2 0 {name=q1012 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -750 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -780 0 0 {name=q1013 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 780 -750 0 0 {name=q1014 sig_type=std_logic lab=PCBB}
C {lab_pin.sym} 820 -720 0 0 {name=q1015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -750 2 0 {name=q1016 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -900 0 0 {name=M62 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -870 0 0 {name=q1001 sig_type=std_logic lab=DONED}
C {lab_pin.sym} 2380 -900 0 0 {name=q1002 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 2420 -930 0 0 {name=q1003 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2420 -900 2 0 {name=q1004 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -750 0 0 {name=M63 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -780 0 0 {name=q1005 sig_type=std_logic lab=DONED}
C {lab_pin.sym} 2380 -750 0 0 {name=q1006 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 2420 -720 0 0 {name=q1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -750 2 0 {name=q1008 sig_type=std_logic lab=VSS}
T {M42-M45, M62, M63: settle delay SLB -> DONED, two inverters of L 0.45
and M62/M63 of L 0.3 (0.3u/0.15u), which drive DONED onto TRK's 1.2u
NMOS. All three at L 0.45 made Y late at ss on the drawn leaves
(mac bench: 2 of 21 not right 1 ns before CLK fell); M62/M63 at
L 0.13 gave 0 late but a held differential of 1.7 mV; at L 0.3,
0 late and 0.83 mV (mac and step benches, ss, drawn precharge and
amplifier, scratch). With L 0.72 SAE came 3.6 ns after CLK at ss} 2000 -1000 0 0 0.2 0.2 {}
T {M58-M61: PCB driver, 0.6/0.3 then 2/1: PCB carries the two 9 um
precharge PMOS, the equalizer, M9 and about 10 um of wire (about 37 fF);
that wire runs from beside the driver column's foot to the precharge, so
the 5 um pitch leaves the load and the driver as they were} 600 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1200 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1170 0 0 {name=q1001 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 2780 -1200 0 0 {name=q1002 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 2820 -1230 0 0 {name=q1003 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2820 -1200 2 0 {name=q1004 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -1050 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.2u as=0.204p ps=1.88u}
C {lab_pin.sym} 2820 -1080 0 0 {name=q1005 sig_type=std_logic lab=SL1}
C {lab_pin.sym} 2780 -1050 0 0 {name=q1006 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 2820 -1020 0 0 {name=q1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -1050 2 0 {name=q1008 sig_type=std_logic lab=VSS}
T {M30, M31, M76, M77: SLB = NAND(DONE, PCB): the window can close only
after PCB has released it. The stacks' turn-on kick pulls S below the trip
for about 0.2 ns at ff, 1.32 V, 100 C before M9 restores it; with DONE alone
that closed and reopened every wordline (scratch column deck, schematic)} 2780 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M78 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 920 720 0 0 {name=f11d sig_type=std_logic lab=Z11}
C {lab_pin.sym} 880 750 0 0 {name=f11g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 920 780 0 0 {name=f11s sig_type=std_logic lab=Z12}
C {lab_pin.sym} 920 750 2 0 {name=f11b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M79 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 920 870 0 0 {name=f12d sig_type=std_logic lab=Z12}
C {lab_pin.sym} 880 900 0 0 {name=f12g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 920 930 0 0 {name=f12s sig_type=std_logic lab=Z13}
C {lab_pin.sym} 920 900 2 0 {name=f12b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1050 0 0 {name=M80 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 920 1020 0 0 {name=f13d sig_type=std_logic lab=Z13}
C {lab_pin.sym} 880 1050 0 0 {name=f13g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 920 1080 0 0 {name=f13s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1050 2 0 {name=f13b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=M81 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1120 720 0 0 {name=f21d sig_type=std_logic lab=Z21}
C {lab_pin.sym} 1080 750 0 0 {name=f21g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1120 780 0 0 {name=f21s sig_type=std_logic lab=Z22}
C {lab_pin.sym} 1120 750 2 0 {name=f21b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 900 0 0 {name=M82 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1120 870 0 0 {name=f22d sig_type=std_logic lab=Z22}
C {lab_pin.sym} 1080 900 0 0 {name=f22g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1120 930 0 0 {name=f22s sig_type=std_logic lab=Z23}
C {lab_pin.sym} 1120 900 2 0 {name=f22b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1050 0 0 {name=M83 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 1120 1020 0 0 {name=f23d sig_type=std_logic lab=Z23}
C {lab_pin.sym} 1080 1050 0 0 {name=f23g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1120 1080 0 0 {name=f23s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1050 2 0 {name=f23b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 750 0 0 {name=M84 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1320 720 0 0 {name=f31d sig_type=std_logic lab=Z31}
C {lab_pin.sym} 1280 750 0 0 {name=f31g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1320 780 0 0 {name=f31s sig_type=std_logic lab=Z32}
C {lab_pin.sym} 1320 750 2 0 {name=f31b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=M85 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1320 870 0 0 {name=f32d sig_type=std_logic lab=Z32}
C {lab_pin.sym} 1280 900 0 0 {name=f32g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1320 930 0 0 {name=f32s sig_type=std_logic lab=Z33}
C {lab_pin.sym} 1320 900 2 0 {name=f32b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1050 0 0 {name=M86 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 1320 1020 0 0 {name=f33d sig_type=std_logic lab=Z33}
C {lab_pin.sym} 1280 1050 0 0 {name=f33g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1320 1080 0 0 {name=f33s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1050 2 0 {name=f33b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M87 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1520 720 0 0 {name=f41d sig_type=std_logic lab=Z41}
C {lab_pin.sym} 1480 750 0 0 {name=f41g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1520 780 0 0 {name=f41s sig_type=std_logic lab=Z42}
C {lab_pin.sym} 1520 750 2 0 {name=f41b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M88 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1520 870 0 0 {name=f42d sig_type=std_logic lab=Z42}
C {lab_pin.sym} 1480 900 0 0 {name=f42g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1520 930 0 0 {name=f42s sig_type=std_logic lab=Z43}
C {lab_pin.sym} 1520 900 2 0 {name=f42b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1050 0 0 {name=M89 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 1520 1020 0 0 {name=f43d sig_type=std_logic lab=Z43}
C {lab_pin.sym} 1480 1050 0 0 {name=f43g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1520 1080 0 0 {name=f43s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1050 2 0 {name=f43b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=M90 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1720 720 0 0 {name=f51d sig_type=std_logic lab=Z51}
C {lab_pin.sym} 1680 750 0 0 {name=f51g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 780 0 0 {name=f51s sig_type=std_logic lab=Z52}
C {lab_pin.sym} 1720 750 2 0 {name=f51b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 900 0 0 {name=M91 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1720 870 0 0 {name=f52d sig_type=std_logic lab=Z52}
C {lab_pin.sym} 1680 900 0 0 {name=f52g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 930 0 0 {name=f52s sig_type=std_logic lab=Z53}
C {lab_pin.sym} 1720 900 2 0 {name=f52b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1050 0 0 {name=M92 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 1720 1020 0 0 {name=f53d sig_type=std_logic lab=Z53}
C {lab_pin.sym} 1680 1050 0 0 {name=f53g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1720 1080 0 0 {name=f53s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1050 2 0 {name=f53b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 750 0 0 {name=M93 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1920 720 0 0 {name=f61d sig_type=std_logic lab=Z61}
C {lab_pin.sym} 1880 750 0 0 {name=f61g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1920 780 0 0 {name=f61s sig_type=std_logic lab=Z62}
C {lab_pin.sym} 1920 750 2 0 {name=f61b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=M94 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 1920 870 0 0 {name=f62d sig_type=std_logic lab=Z62}
C {lab_pin.sym} 1880 900 0 0 {name=f62g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1920 930 0 0 {name=f62s sig_type=std_logic lab=Z63}
C {lab_pin.sym} 1920 900 2 0 {name=f62b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1050 0 0 {name=M95 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 1920 1020 0 0 {name=f63d sig_type=std_logic lab=Z63}
C {lab_pin.sym} 1880 1050 0 0 {name=f63g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 1920 1080 0 0 {name=f63s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1050 2 0 {name=f63b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=M96 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 2120 720 0 0 {name=f71d sig_type=std_logic lab=Z71}
C {lab_pin.sym} 2080 750 0 0 {name=f71g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2120 780 0 0 {name=f71s sig_type=std_logic lab=Z72}
C {lab_pin.sym} 2120 750 2 0 {name=f71b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=M97 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 2120 870 0 0 {name=f72d sig_type=std_logic lab=Z72}
C {lab_pin.sym} 2080 900 0 0 {name=f72g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2120 930 0 0 {name=f72s sig_type=std_logic lab=Z73}
C {lab_pin.sym} 2120 900 2 0 {name=f72b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1050 0 0 {name=M98 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 2120 1020 0 0 {name=f73d sig_type=std_logic lab=Z73}
C {lab_pin.sym} 2080 1050 0 0 {name=f73g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2120 1080 0 0 {name=f73s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1050 2 0 {name=f73b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 750 0 0 {name=M99 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 2320 720 0 0 {name=f81d sig_type=std_logic lab=Z81}
C {lab_pin.sym} 2280 750 0 0 {name=f81g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2320 780 0 0 {name=f81s sig_type=std_logic lab=Z82}
C {lab_pin.sym} 2320 750 2 0 {name=f81b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 900 0 0 {name=M100 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.06p ps=0.8u}
C {lab_pin.sym} 2320 870 0 0 {name=f82d sig_type=std_logic lab=Z82}
C {lab_pin.sym} 2280 900 0 0 {name=f82g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2320 930 0 0 {name=f82s sig_type=std_logic lab=Z83}
C {lab_pin.sym} 2320 900 2 0 {name=f82b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1050 0 0 {name=M101 l=2.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
ad=0.06p pd=0.8u as=0.051p ps=0.98u}
C {lab_pin.sym} 2320 1020 0 0 {name=f83d sig_type=std_logic lab=Z83}
C {lab_pin.sym} 2280 1050 0 0 {name=f83g sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 2320 1080 0 0 {name=f83s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 1050 2 0 {name=f83b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -900 0 0 {name=M102 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -870 0 0 {name=w1 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 3580 -900 0 0 {name=w2 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3620 -930 0 0 {name=w3 sig_type=std_logic lab=VDDV}
C {lab_pin.sym} 3620 -900 2 0 {name=w4 sig_type=std_logic lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -750 0 0 {name=M103 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -780 0 0 {name=w5 sig_type=std_logic lab=WLENB}
C {lab_pin.sym} 3580 -750 0 0 {name=w6 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3620 -720 0 0 {name=w7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -750 2 0 {name=w8 sig_type=std_logic lab=VSS}
T {M102, M103: WLENB driver, W 4/1.5: WLENB carries the 32 row drivers'
NOR inputs (0.3 um PMOS and 0.15 um NMOS each, about 0.6 fF) and 18 fF
of wire along the driver column at the 5 um pitch (onecim), about 40 fF;
its rise closes every wordline, so the PMOS is the wide one} 3560 -1000 0 0 0.2 0.2 {}

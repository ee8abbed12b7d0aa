* periphery: the column's periphery, hand-written SPICE.
*
* Always on (VDD): the VDDV level detector, VOK = (VDDV above its trip) AND
* NOT PD, on thick-oxide devices; and, at each write wordline, an NMOS clamp
* gated by the PD pin itself. Nothing else of the periphery sits on VDD, so
* in power-down no always-on gate has an output PMOS off against a low
* output: the detector's two off paths are stacked thick-oxide devices.
* Write-wordline gates WWLG[i] = WWL[i] AND VOK sit on VDDV (wwlgate below):
* in power-down they are unpowered and the clamps hold every WWLG at 0 V, so a
* WWL pulse or glitch opens no row; after PD falls VOK stays low until VDDV
* has passed the detector's trip (0.59-0.80 V), so a write during
* wake-up cannot reach a cell while the write drivers are still dead, and a
* WWLG can never rise above the write drivers' own supply.
* Switched (VDDV): the write-wordline gates, the write drivers, the CAL
* inverter, the delayed clock CLKD that starts the replica window (saedelay
* makes WLEN, PCB, TRK and SAE from it), and RDB = NOT RD, the enable of the
* reference rows' drivers. In power-down a long NMOS on PD empties VDDV
* slowly enough that the read stacks' long devices (gates on VDDV) do not
* couple their source nodes, and through them the bitlines, below ground;
* the wordlines' clamps are in rwldrv.

* wwlgate: one row's write-wordline gate, WWLG = WWL AND VOK on VDDV, and
* its power-down clamp. Load: two access-gate pairs (4 x 0.2/0.13 um, about
* 1.5 fF) and the row wire (about 2 fF).
.subckt wwlgate WWL VOK PD WWLG VDDV VSS
* NAND2: minimum PMOS, NMOS stack at twice minimum so its fall matches
XMP1 NB WWL VDDV VDDV sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2 NB VOK VDDV VDDV sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN1 NB WWL S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.03p ad=0.102p ps=0.2u pd=1.28u
XMN2 S1 VOK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.03p ps=1.28u pd=0.2u
* driver: the 0.45/0.13 um PMOS raises WWLG in 75 ps (10-90 %), 99 ps after
* WWL, to VDDV at ss, 1.08 V, 0 C (scratch run, schematic); the write pulse
* is 1.5 ns
XMP3 WWLG NB VDDV VDDV sg13_lv_pmos w=0.45u l=0.13u ng=1
XMN3 WWLG NB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* clamp on the PD pin (always-on level): holds WWLG at 0 V in power-down,
* when the gate above has no supply; its drain sits at 0 V there, so it
* leaks nothing. Minimum device: it only holds a node no one drives.
XMN4 WWLG PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends wwlgate

.subckt periphery PD WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WR CAL RD CLK WLEN WWLG0 WWLG1 WWLG2 WWLG3 WWLG4 WWLG5 WWLG6 WWLG7 WWLG8 WWLG9 WWLG10 WWLG11 WWLG12 WWLG13 WWLG14 WWLG15
+ WBL WBLB WBLR WBLBR CLKD CALB RDB VDD VDDV VSS

* ---- always on ----
* VDDV level detector on VDD, thick-oxide devices (sg13_hv_*): in power-down
* VDDV = 0 and PD = 1, so its two off paths are an NMOS stack (first stage,
* output high) and a PMOS stack (NOR, output low), each of thick-oxide
* devices, which leak about 0.02-0.05 nA at ff, 1.32 V, 100 C where a kit
* gate's output PMOS leaks 7.6 nA.
* First stage: VLB = NOT VDDV. Its PMOS is wide (1 um) and its NMOS stack
* long (2 x 1 um) to lift the trip: VOK rises at VDDV = 0.59 V at ss, 1.08 V,
* 0 C and 0.80 V at ff, 1.32 V, 100 C (scratch DC sweep, schematic), well
* above the NMOS threshold of the write drivers and wordline gates. Its
* crowbar current flows only while VDDV ramps.
XDETP1 VLB VDDV VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XDETN1 VLB VDDV DN1 VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.06p ad=0.102p ps=0.4u pd=1.28u
XDETN2 DN1 VDDV VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.06p ps=1.28u pd=0.4u
* VOK = NOR(VLB, PD): low at once when PD rises, before VDDV falls. VOK
* carries 16 gate pairs and about 40 um of wire (about 20 fF in all); the
* 1 um PMOS stack raises it 5 ns after VLB falls at ss, 1.08 V, 0 C (0.3 um
* took 11 ns; scratch run), and still leaks only tens of pA in power-down
XDETP2 DM PD VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.2p ps=2.68u pd=1.4u
XDETP3 VOK VLB DM VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.2p ad=0.34p ps=1.4u pd=2.68u
XDETN3 VOK VLB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XDETN4 VOK PD VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
CVOK VOK VSS 8f

* ---- switched supply ----
* write-wordline gates, one a row (wwlgate above, on VDDV, clamped on PD)
XG0 WWL0 VOK PD WWLG0 VDDV VSS wwlgate
XG1 WWL1 VOK PD WWLG1 VDDV VSS wwlgate
XG2 WWL2 VOK PD WWLG2 VDDV VSS wwlgate
XG3 WWL3 VOK PD WWLG3 VDDV VSS wwlgate
XG4 WWL4 VOK PD WWLG4 VDDV VSS wwlgate
XG5 WWL5 VOK PD WWLG5 VDDV VSS wwlgate
XG6 WWL6 VOK PD WWLG6 VDDV VSS wwlgate
XG7 WWL7 VOK PD WWLG7 VDDV VSS wwlgate
XG8 WWL8 VOK PD WWLG8 VDDV VSS wwlgate
XG9 WWL9 VOK PD WWLG9 VDDV VSS wwlgate
XG10 WWL10 VOK PD WWLG10 VDDV VSS wwlgate
XG11 WWL11 VOK PD WWLG11 VDDV VSS wwlgate
XG12 WWL12 VOK PD WWLG12 VDDV VSS wwlgate
XG13 WWL13 VOK PD WWLG13 VDDV VSS wwlgate
XG14 WWL14 VOK PD WWLG14 VDDV VSS wwlgate
XG15 WWL15 VOK PD WWLG15 VDDV VSS wwlgate
* write drivers: buf_2 / inv_2 drive a write bitline of 16 access junctions
* and its wire (19 fF, array16) in well under a nanosecond
XWD  WBL   WD VDDV VSS sg13g2_buf_2
XWDB WBLB  WD VDDV VSS sg13g2_inv_2
XWR  WBLR  WR VDDV VSS sg13g2_buf_2
XWRB WBLBR WR VDDV VSS sg13g2_inv_2
* CAL inverter for the 16 main wordline drivers: CALB is static in a read and
* settles in the precharge half-period on about 30 fF (16 gates and the driver
* column's 18 fF of wire, onecim)
XCAL CALB CAL VDDV VSS sg13g2_inv_2
* phase. CLKD = CLK through two buf_1 starts the replica chain (saedelay),
* which opens the wordlines (WLEN) and, one release delay later, lets the
* precharge go (PCB) with the same edge that releases its replica node
XCK1 CLK1 CLK VDDV VSS sg13g2_buf_1
XCK2 CLKD CLK1 VDDV VSS sg13g2_buf_1
* RDB = NOT RD enables the 16 reference-row drivers (rwldrv in onecim, one a
* row as the main rows'); static during a read, inv_1 on 16 gates and the
* driver column's 18 fF of wire (onecim); settles within the precharge half-period
XRDI RDB RD VDDV VSS sg13g2_inv_1
* VDDV discharge in power-down: a minimum-width NMOS at L = 0.5 um, a weak
* sink that takes VDDV to 0.5 V in 40-46 ns and below 2 mV 200 ns after PD
* rises at every corner (1.2 mV at ff, 1.8 mV at fs; scratch runs,
* schematic; the wake bench printed 2.3 mV at fs). A 1/0.13 um device
* emptied it in about 5 ns, and the gates of the read stacks' long devices
* (on VDDV), falling that fast, coupled their source nodes and through them
* RBL, RBLR, INP and INN to -0.27 V at ff; at this rate every bitline and
* amplifier input stays above ground. L = 1 um left 75 mV on VDDV at the
* wake bench's release at fs, 200 ns into power-down.
* Those runs had the former 2 pF of decap on VDDV; precharge now holds about
* 2.6 pF. Off in use (PD = 0); in power-down its drain sits at 0 V.
XMDIS VDDV PD VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
.ends periphery

* periphery: the column's kit-cell periphery, hand-written SPICE.
*
* Always on (VDD): the power-down inverter, the VDDV level detector and the
* write-wordline gates WWLG[i] = WWL[i] AND NOT PD AND VOK. VOK rises only
* once VDDV is above the trip of a NAND2 (about 0.6 V at tt, its series NMOS
* pull the trip above VDD/2), so a write during wake-up cannot reach a cell
* while the write drivers are still dead, and a WWL toggling in power-down
* never opens a row.
* Switched (VDDV): the write drivers, the CAL inverter, the delayed clock
* CLKD that starts the replica window (saedelay makes WLEN, PCB, TRK and
* SAE from it), and RDB = NOT RD, the enable of the reference rows' drivers.
* In power-down an NMOS on PD discharges VDDV; the wordlines' clamps are in
* rwldrv.
.subckt periphery PD WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WR CAL RD CLK WLEN WWLG0 WWLG1 WWLG2 WWLG3 WWLG4 WWLG5 WWLG6 WWLG7 WWLG8 WWLG9 WWLG10 WWLG11 WWLG12 WWLG13 WWLG14 WWLG15
+ WBL WBLB WBLR WBLBR CLKD CALB RDB VDD VDDV VSS

* ---- always on ----
XPDI PDB PD VDD VSS sg13g2_inv_1
* VDDV level detector: VOKB low once VDDV passes the NAND2 trip; one inverter
* restores VOK. Its crowbar current flows only while VDDV ramps.
XDET VOKB VDDV VDDV VDD VSS sg13g2_nand2_1
XDETI VOK VOKB VDD VSS sg13g2_inv_1
* write-wordline gates, one a row; and3_1 is the smallest kit AND3 and drives
* one row's two access-gate pairs (about 2 fF with the row wire)
XG0 WWLG0 WWL0 PDB VOK VDD VSS sg13g2_and3_1
XG1 WWLG1 WWL1 PDB VOK VDD VSS sg13g2_and3_1
XG2 WWLG2 WWL2 PDB VOK VDD VSS sg13g2_and3_1
XG3 WWLG3 WWL3 PDB VOK VDD VSS sg13g2_and3_1
XG4 WWLG4 WWL4 PDB VOK VDD VSS sg13g2_and3_1
XG5 WWLG5 WWL5 PDB VOK VDD VSS sg13g2_and3_1
XG6 WWLG6 WWL6 PDB VOK VDD VSS sg13g2_and3_1
XG7 WWLG7 WWL7 PDB VOK VDD VSS sg13g2_and3_1
XG8 WWLG8 WWL8 PDB VOK VDD VSS sg13g2_and3_1
XG9 WWLG9 WWL9 PDB VOK VDD VSS sg13g2_and3_1
XG10 WWLG10 WWL10 PDB VOK VDD VSS sg13g2_and3_1
XG11 WWLG11 WWL11 PDB VOK VDD VSS sg13g2_and3_1
XG12 WWLG12 WWL12 PDB VOK VDD VSS sg13g2_and3_1
XG13 WWLG13 WWL13 PDB VOK VDD VSS sg13g2_and3_1
XG14 WWLG14 WWL14 PDB VOK VDD VSS sg13g2_and3_1
XG15 WWLG15 WWL15 PDB VOK VDD VSS sg13g2_and3_1

* ---- switched supply ----
* write drivers: buf_2 / inv_2 drive a write bitline of 16 access junctions
* and its wire (about 20 fF) in well under a nanosecond
XWD  WBL   WD VDDV VSS sg13g2_buf_2
XWDB WBLB  WD VDDV VSS sg13g2_inv_2
XWR  WBLR  WR VDDV VSS sg13g2_buf_2
XWRB WBLBR WR VDDV VSS sg13g2_inv_2
* CAL inverter for the 16 main wordline drivers: CALB is static in a read and
* settles in the precharge half-period on about 50 fF (16 gates and the driver
* column's 39 fF of wire, onecim)
XCAL CALB CAL VDDV VSS sg13g2_inv_2
* phase. CLKD = CLK through two buf_1 starts the replica chain (saedelay),
* which opens the wordlines (WLEN) and, one release delay later, lets the
* precharge go (PCB) with the same edge that releases its replica node
XCK1 CLK1 CLK VDDV VSS sg13g2_buf_1
XCK2 CLKD CLK1 VDDV VSS sg13g2_buf_1
* RDB = NOT RD enables the 16 reference-row drivers (rwldrv in onecim, one a
* row as the main rows'); static during a read, inv_1 on 16 gates and the
* driver column's 39 fF of wire (onecim); settles within the precharge half-period
XRDI RDB RD VDDV VSS sg13g2_inv_1
* power-down clamp of RWLR (always-on gate PD); minimum device, leakage only
XMCL RWLR PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* VDDV discharge in power-down: empties the decap and the drivers' nets in a
* few ns (1 um: about 0.3 mA at 1.2 V against about 2 pF), so power-down
* settles at once with VDDV and both write bitlines at 0 V, and wake-up always
* starts from a collapsed VDDV. Off in use: its leakage is that of a 1 um
* device (sub-nA at tt).
XMDIS VDDV PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends periphery

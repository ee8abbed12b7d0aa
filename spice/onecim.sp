* onecim: the ONECIM column top, hand-written SPICE.
*
* 16 8T cells (array16) and a reference column of the same cells (refcol16)
* on equal bitline loads; 16 wordline drivers (rwldrv) open RWL[i] = A[i]
* while WLENB is low and CAL is low; the periphery gates the write wordlines,
* drives the write bitlines and makes the phases; the replica chain
* (saedelay) times WLEN and WLENB, then TRK and SAE; the precharge block holds the
* headers, the bitline precharge and the amplifier's input switches; the sense
* amplifier with its 8-bit signed trim gives Y = 1 when count > THRESH.
* Leaf cells (cim8t, rwldrv, precharge, senseamp, saedelay) come from their
* schematics; array16, refcol16 and periphery are included by the benches.
*
* Wire loads, estimated: the main and reference row drivers sit side by side
* in one column beside the array, two to a row (RWLRi crosses the main cell to
* its reference cell, within the 2.5 fF of refcol16's estimate). WLENB, CALB,
* RDB and PD run along that column: 16 rows at the cell's 5 um pitch (the
* read device folded, cim8t) and about 10 um to saedelay, 90 um of Metal2 at
* 0.2 fF/um = 18 fF each (39 fF at the 11.5 um pitch); TRK and SAE are local
* to the amplifier (in the leaves' benches).
.subckt onecim VDD VSS CLK PD CAL RD A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WR T0 T1 T2 T3 T4 T5 T6 T7 Y

XPER PD WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WD WR CAL RD CLK WLEN WWLG0 WWLG1 WWLG2 WWLG3 WWLG4 WWLG5 WWLG6 WWLG7 WWLG8 WWLG9 WWLG10 WWLG11 WWLG12 WWLG13 WWLG14 WWLG15
+ WBL WBLB WBLR WBLBR CLKD CALB RDB VDD VDDV VSS periphery

XARR WWLG0 WWLG1 WWLG2 WWLG3 WWLG4 WWLG5 WWLG6 WWLG7 WWLG8 WWLG9 WWLG10 WWLG11 WWLG12 WWLG13 WWLG14 WWLG15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL WBLB RBL VDD VDDV VSS array16
XREF WWLG0 WWLG1 WWLG2 WWLG3 WWLG4 WWLG5 WWLG6 WWLG7 WWLG8 WWLG9 WWLG10 WWLG11 WWLG12 WWLG13 WWLG14 WWLG15 RWLR0 RWLR1 RWLR2 RWLR3 RWLR4 RWLR5 RWLR6 RWLR7 RWLR8 RWLR9 RWLR10 RWLR11 RWLR12 RWLR13 RWLR14 RWLR15 WBLR WBLBR RBLR VDD VDDV VSS refcol16

XD0 A0 WLENB CALB PD RWL0 VDDV VSS rwldrv
XD1 A1 WLENB CALB PD RWL1 VDDV VSS rwldrv
XD2 A2 WLENB CALB PD RWL2 VDDV VSS rwldrv
XD3 A3 WLENB CALB PD RWL3 VDDV VSS rwldrv
XD4 A4 WLENB CALB PD RWL4 VDDV VSS rwldrv
XD5 A5 WLENB CALB PD RWL5 VDDV VSS rwldrv
XD6 A6 WLENB CALB PD RWL6 VDDV VSS rwldrv
XD7 A7 WLENB CALB PD RWL7 VDDV VSS rwldrv
XD8 A8 WLENB CALB PD RWL8 VDDV VSS rwldrv
XD9 A9 WLENB CALB PD RWL9 VDDV VSS rwldrv
XD10 A10 WLENB CALB PD RWL10 VDDV VSS rwldrv
XD11 A11 WLENB CALB PD RWL11 VDDV VSS rwldrv
XD12 A12 WLENB CALB PD RWL12 VDDV VSS rwldrv
XD13 A13 WLENB CALB PD RWL13 VDDV VSS rwldrv
XD14 A14 WLENB CALB PD RWL14 VDDV VSS rwldrv
XD15 A15 WLENB CALB PD RWL15 VDDV VSS rwldrv

XR0 VDDV WLENB RDB PD RWLR0 VDDV VSS rwldrv
XR1 VDDV WLENB RDB PD RWLR1 VDDV VSS rwldrv
XR2 VDDV WLENB RDB PD RWLR2 VDDV VSS rwldrv
XR3 VDDV WLENB RDB PD RWLR3 VDDV VSS rwldrv
XR4 VDDV WLENB RDB PD RWLR4 VDDV VSS rwldrv
XR5 VDDV WLENB RDB PD RWLR5 VDDV VSS rwldrv
XR6 VDDV WLENB RDB PD RWLR6 VDDV VSS rwldrv
XR7 VDDV WLENB RDB PD RWLR7 VDDV VSS rwldrv
XR8 VDDV WLENB RDB PD RWLR8 VDDV VSS rwldrv
XR9 VDDV WLENB RDB PD RWLR9 VDDV VSS rwldrv
XR10 VDDV WLENB RDB PD RWLR10 VDDV VSS rwldrv
XR11 VDDV WLENB RDB PD RWLR11 VDDV VSS rwldrv
XR12 VDDV WLENB RDB PD RWLR12 VDDV VSS rwldrv
XR13 VDDV WLENB RDB PD RWLR13 VDDV VSS rwldrv
XR14 VDDV WLENB RDB PD RWLR14 VDDV VSS rwldrv
XR15 VDDV WLENB RDB PD RWLR15 VDDV VSS rwldrv

XDLY CLKD WLEN TRK SAE PCB WLENB VDDV VSS saedelay
XPRE RBL RBLR PCB CAL TRK PD INP INN VDD VDDV VSS precharge
XSA INP INN SAE T0 T1 T2 T3 T4 T5 T6 T7 Y VDDV VSS senseamp

* estimated wire loads (see above)
CWLENB WLENB VSS 18f
CCALB CALB VSS 18f
CRDB RDB VSS 18f
CPD PD VSS 18f
.ends onecim

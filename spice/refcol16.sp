* refcol16: the reference column of ONECIM, 16 cim8t cells, the same cell and
* the same bitline load as array16, so that the count-to-voltage curve, its
* droop and its corner shifts appear on both amplifier inputs. Cells 0..THRESH-1
* hold 1 (thermometer code); one net RWLR opens all 16 read switches.
*
* Wire estimates (schematic), as in array16: RBLR, WBLR and WBLBR 198 um of
* Metal2 at 0.2 fF/um = 40 fF each. RWLR runs along the column beside the
* bitlines (184 um) and about 10 um from its driver: 194 um of Metal3 at
* 0.2 fF/um = 39 fF, plus 16 minimum switch gates (about 0.3 fF each).

.subckt refcol16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11
+ WWL12 WWL13 WWL14 WWL15 RWLR WBLR WBLBR RBLR VDD VDDV VSS
X0 WWL0 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X1 WWL1 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X2 WWL2 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X3 WWL3 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X4 WWL4 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X5 WWL5 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X6 WWL6 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X7 WWL7 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X8 WWL8 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X9 WWL9 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X10 WWL10 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X11 WWL11 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X12 WWL12 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X13 WWL13 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X14 WWL14 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
X15 WWL15 WBLR WBLBR RWLR RBLR VDD VDDV VSS cim8t
* bitline wire loads, 198 um of Metal2 each, equal to array16's
CRBLR RBLR VSS 40f
CWBLR WBLR VSS 40f
CWBLBR WBLBR VSS 40f
* RWLR wire load, 194 um of Metal3
CRWLR RWLR VSS 39f
.ends refcol16

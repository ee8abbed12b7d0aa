* refcol16: the reference column of ONECIM, 16 cim8t cells, the same cell and
* the same bitline load as array16, so that the count-to-voltage curve, its
* droop and its corner shifts appear on both amplifier inputs. Cells 0..THRESH-1
* hold 1 (thermometer code); each row has its own read wordline RWLRi and
* driver, as array16's rows, so the window closes at the same instant in
* both columns (one and2_2 on a 39 fF RWLR gave a tie-point offset of about
* 1.9 mV a count at ss).
*
* Wire estimates (schematic), as in array16 (cell pitch about 5 um with the
* folded read device): RBLR, WBLR and WBLBR 94 um of Metal2 at 0.2 fF/um =
* 19 fF each; each RWLRi crosses one cell and about 10 um from its driver:
* 12.5 um of Metal3 = 2.5 fF.

.subckt refcol16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11
+ WWL12 WWL13 WWL14 WWL15 RWLR0 RWLR1 RWLR2 RWLR3 RWLR4 RWLR5 RWLR6 RWLR7
+ RWLR8 RWLR9 RWLR10 RWLR11 RWLR12 RWLR13 RWLR14 RWLR15 WBLR WBLBR RBLR VDD VDDV VSS
X0 WWL0 WBLR WBLBR RWLR0 RBLR VDD VDDV VSS cim8t
X1 WWL1 WBLR WBLBR RWLR1 RBLR VDD VDDV VSS cim8t
X2 WWL2 WBLR WBLBR RWLR2 RBLR VDD VDDV VSS cim8t
X3 WWL3 WBLR WBLBR RWLR3 RBLR VDD VDDV VSS cim8t
X4 WWL4 WBLR WBLBR RWLR4 RBLR VDD VDDV VSS cim8t
X5 WWL5 WBLR WBLBR RWLR5 RBLR VDD VDDV VSS cim8t
X6 WWL6 WBLR WBLBR RWLR6 RBLR VDD VDDV VSS cim8t
X7 WWL7 WBLR WBLBR RWLR7 RBLR VDD VDDV VSS cim8t
X8 WWL8 WBLR WBLBR RWLR8 RBLR VDD VDDV VSS cim8t
X9 WWL9 WBLR WBLBR RWLR9 RBLR VDD VDDV VSS cim8t
X10 WWL10 WBLR WBLBR RWLR10 RBLR VDD VDDV VSS cim8t
X11 WWL11 WBLR WBLBR RWLR11 RBLR VDD VDDV VSS cim8t
X12 WWL12 WBLR WBLBR RWLR12 RBLR VDD VDDV VSS cim8t
X13 WWL13 WBLR WBLBR RWLR13 RBLR VDD VDDV VSS cim8t
X14 WWL14 WBLR WBLBR RWLR14 RBLR VDD VDDV VSS cim8t
X15 WWL15 WBLR WBLBR RWLR15 RBLR VDD VDDV VSS cim8t
* bitline wire loads, 94 um of Metal2 each, equal to array16's
CRBLR RBLR VSS 19f
* no balance capacitor, as in array16
CWBLR WBLR VSS 19f
CWBLBR WBLBR VSS 19f
* reference wordline wire loads, 12.5 um of Metal3 each, as array16's RWLi
CRWLR0 RWLR0 VSS 2.5f
CRWLR1 RWLR1 VSS 2.5f
CRWLR2 RWLR2 VSS 2.5f
CRWLR3 RWLR3 VSS 2.5f
CRWLR4 RWLR4 VSS 2.5f
CRWLR5 RWLR5 VSS 2.5f
CRWLR6 RWLR6 VSS 2.5f
CRWLR7 RWLR7 VSS 2.5f
CRWLR8 RWLR8 VSS 2.5f
CRWLR9 RWLR9 VSS 2.5f
CRWLR10 RWLR10 VSS 2.5f
CRWLR11 RWLR11 VSS 2.5f
CRWLR12 RWLR12 VSS 2.5f
CRWLR13 RWLR13 VSS 2.5f
CRWLR14 RWLR14 VSS 2.5f
CRWLR15 RWLR15 VSS 2.5f
.ends refcol16

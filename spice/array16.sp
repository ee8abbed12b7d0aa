* array16: the 16-row weight column of ONECIM, 16 cim8t cells on one read
* bitline RBL and one write pair WBL/WBLB, with estimated wire loads.
*
* Wire estimates (schematic; no layout yet). The cell is 2.6 um across; its
* read device MRI is folded into four L 2.5 um strips beside the storage
* (cim8t), so the cell pitch along the bitlines is about 5 um: about 1.5 um
* for the storage and the two read switches (as in the unfolded cell, whose
* pitch was that and the 10 um device, 11.5 um) and 3.5 um for the fold with
* its U-turns and the space to the next row. RBL, WBL and WBLB run on minimum
* Metal2 between neighbours through 16 cells (80 um) and about 14 um on to
* the periphery: 94 um at 0.2 fF/um (the kit's routed-average Metal2 figure
* is 0.17 fF/um; 0.2 for a line between two neighbours at minimum space) =
* 19 fF each (40 fF at the 11.5 um pitch). With 16 cell drains (about 0.2 fF
* each) the array's wire and drains give about 22 fF of C_BL; the drawn
* precharge, input switches and amplifier add theirs.
* A read wordline RWLi crosses one cell (2.6 um) and about 10 um from its
* driver: 12.5 um of Metal3 at 0.2 fF/um = 2.5 fF. The row's two drivers sit
* side by side in the 5 um row (one above the other at 11.5 um), so the far
* one is still about 10 um from the array: the estimate does not scale.

.subckt array16 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11
+ WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9
+ RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL WBLB RBL VDD VDDV VSS
X0 WWL0 WBL WBLB RWL0 RBL VDD VDDV VSS cim8t
X1 WWL1 WBL WBLB RWL1 RBL VDD VDDV VSS cim8t
X2 WWL2 WBL WBLB RWL2 RBL VDD VDDV VSS cim8t
X3 WWL3 WBL WBLB RWL3 RBL VDD VDDV VSS cim8t
X4 WWL4 WBL WBLB RWL4 RBL VDD VDDV VSS cim8t
X5 WWL5 WBL WBLB RWL5 RBL VDD VDDV VSS cim8t
X6 WWL6 WBL WBLB RWL6 RBL VDD VDDV VSS cim8t
X7 WWL7 WBL WBLB RWL7 RBL VDD VDDV VSS cim8t
X8 WWL8 WBL WBLB RWL8 RBL VDD VDDV VSS cim8t
X9 WWL9 WBL WBLB RWL9 RBL VDD VDDV VSS cim8t
X10 WWL10 WBL WBLB RWL10 RBL VDD VDDV VSS cim8t
X11 WWL11 WBL WBLB RWL11 RBL VDD VDDV VSS cim8t
X12 WWL12 WBL WBLB RWL12 RBL VDD VDDV VSS cim8t
X13 WWL13 WBL WBLB RWL13 RBL VDD VDDV VSS cim8t
X14 WWL14 WBL WBLB RWL14 RBL VDD VDDV VSS cim8t
X15 WWL15 WBL WBLB RWL15 RBL VDD VDDV VSS cim8t
* bitline wire loads, 94 um of Metal2 each
CRBL RBL VSS 19f
* no balance capacitor: the drawn precharge puts about 30 fF of wiring on
* each bitline and 20 fF on its held node, which keep the ratio in which
* TRK's fall lifts the two (step bench on the drawn leaves, ss: held
* differential 0.25 mV without a 21 fF MIM here, as with it; step15 14.7 to
* 16.6 mV without it; on the schematic leaves it had lagged by 2.3 mV)
CWBL WBL VSS 19f
CWBLB WBLB VSS 19f
* read wordline wire loads, 12.5 um of Metal3 each
CRWL0 RWL0 VSS 2.5f
CRWL1 RWL1 VSS 2.5f
CRWL2 RWL2 VSS 2.5f
CRWL3 RWL3 VSS 2.5f
CRWL4 RWL4 VSS 2.5f
CRWL5 RWL5 VSS 2.5f
CRWL6 RWL6 VSS 2.5f
CRWL7 RWL7 VSS 2.5f
CRWL8 RWL8 VSS 2.5f
CRWL9 RWL9 VSS 2.5f
CRWL10 RWL10 VSS 2.5f
CRWL11 RWL11 VSS 2.5f
CRWL12 RWL12 VSS 2.5f
CRWL13 RWL13 VSS 2.5f
CRWL14 RWL14 VSS 2.5f
CRWL15 RWL15 VSS 2.5f
.ends array16

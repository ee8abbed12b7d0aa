* array16: the 16-row weight column of ONECIM, 16 cim8t cells on one read
* bitline RBL and one write pair WBL/WBLB, with estimated wire loads.
*
* Wire estimates (schematic; no layout yet). The cell is drawn tall and
* narrow: its 10 um read device lies along the column, so the cell pitch
* along the bitlines is about 11.5 um (2.6 um across). RBL, WBL and WBLB run
* on minimum Metal2 between neighbours through 16 cells (184 um) and about
* 14 um on to the periphery: 198 um at 0.2 fF/um (the kit's routed-average
* Metal2 figure is 0.17 fF/um; 0.2 for a line between two neighbours at
* minimum space) = 40 fF each. With 16 cell drains (about 0.2 fF each) the
* array's share of C_BL is about 43 fF; the precharge, input switches and
* amplifier gate add theirs.
* A read wordline RWLi crosses one cell (2.6 um) and about 10 um from its
* driver: 12.5 um of Metal3 at 0.2 fF/um = 2.5 fF.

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
* bitline wire loads, 198 um of Metal2 each
CRBL RBL VSS 40f
CWBL WBL VSS 40f
CWBLB WBLB VSS 40f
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

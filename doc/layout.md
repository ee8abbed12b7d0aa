# Drawn core: precharge and sense amplifier

`layout/core.py` draws the two leaf cells of the core with the kit's PCells
(library SG13_dev), one device at a time, and wires them with rectangles:

    make core-layout    # make build, then klayout -zz -r layout/core.py
    make core           # the above, then signoff run signoff/core.toml

It writes build/gds/precharge.gds, build/gds/senseamp.gds (never committed)
and the pictures layout/precharge.png and layout/senseamp.png. Every
device's W, L, fingers and terminals are in the table `DEVICES` at the top
of the script; at each run the script compares it with build/precharge.spice
and build/senseamp.spice (made from the xschem schematics by make build) and
stops on any difference, so a size changed on a schematic is one edit of the
table. The hold and trim capacitors are in `CAPS`, the drawn units of the
input pair and tail in `UNITS`, the trim array's rows in `trim_rows()`.

## Sizes

| cell | width x height | area | devices | wiring (pex) |
|---|---|---|---|---|
| precharge | 57.96 x 31.95 um | 1852 um2 | 33 | 188.1 fF |
| senseamp | 86.69 x 74.54 um | 6462 um2 | 95 (261 trim units) | 547.8 fF |

Areas and wiring are the signoff figures (`CELL.area_um2`, `CELL.wiring_fF`,
capacitance only) of the run named below.

## How a cell is built

A band is, bottom to top: a substrate-tie rail (one ptap1 strip), the NMOS
row, a channel of Metal3 tracks (one a net, a net on one side only may share
a y with another), the PMOS row in one n-well, and the well-tie rail (one
ntap1 strip, 1 um tall for NBL.a). NMOS terminals go up to their tracks on
Metal2, PMOS terminals down on Metal4 (Via1-Via3 stacked at the terminal),
so the two never meet. NMOS sources on VSS and PMOS sources on VDDV go
straight to their rail on Metal1. An inverter is drawn as one column across
the channel: NMOS and PMOS at one x, each finger one poly line to the input
strap, the drains one Metal1 line; a NOR2 is two such columns side by side,
its series node joined over the PMOS row. Gate contacts sit 0.8 um beyond a
device's last terminal (0.55 um would meet the rules; the wider step keeps
drain and gate lines apart). Signal tracks are 0.2 um wide at 0.6 um pitch;
VDD, VDDV and VSS tracks are 1 um wide with 0.6 um beside them (the
wide-metal rule Mn.f). Ties: a tie rail runs under every NMOS row and over
every PMOS row, and the trim array has tie rows across it (LU.b: no N+
active more than 20 um from a substrate tie).

## precharge

One band (`draw_precharge`). The input switches and the bitline precharge
are mirrored about one vertical axis: in the PMOS row the equalizer MPE1 sits
on the axis, with MPP1, MPT4, MPT1 on the RBL side and their mirror images
MPP2, MPT3, MPT2 on the RBLR side; in the NMOS row MNT1, MNT4 and their
mirror images MNT2, MNT3. RBL and RBLR share one track y, RBL's piece on the
left, RBLR's on the right. The switch drivers (CAL inverter and the three
AND gates of G1, G2, G3) are left of the switches, nearest first. The
thick-oxide header MPH1 (16 fingers, 80/0.45 um) is at the right end of the
PMOS row in an n-well of its own tied to VDD, 3 um from the VDDV well. The
MOS decap MND1 (8 fingers of 5/5 um) lies under the substrate-tie rail, its
terminals straight up to the rail, its gate on a poly strap below it.

## senseamp

Two bands under the trim array (`draw_senseamp`), everything that matches
placed about one vertical axis:

- Band A, the amplifier. On the axis the SAE buffer (four inverter
  columns), so that SAEB and SAEI reach both halves alike. NMOS row outwards
  from it: the hold-cap resets MRP/MRN, then the input pair as
  D A B B A | A B B A D (A: a 2-finger quarter of MN1, B of MN2, D a dummy
  with gate, source and drain on VSS), the latch NMOS MN5/MN6 and the tail
  MT as two halves; each left device is the mirror image of its right twin.
  The outer A unit is turned, so that every unit's gate contact has one tail
  terminal and one gate contact of the other input beside it. The pair's
  sources (TAIL) are joined on a Metal2 bus under the row. PMOS row: MP1/MP2,
  MP3/MP4, MP5/MP6 mirrored. Right of the core the output inverters, the SR
  latch as two NOR2 column pairs, and the Y driver with its equal load. INP
  and INN, OP and ON, DP and DN are twisted pairs: each net runs on one track
  left of the axis and on the other right of it, crossing at the axis
  (Metal2 for one net, Metal4 for the other), so both nets of a pair see the
  same tracks and neighbours; a net on one side only lies between the two
  tracks of a pair, where it sees both alike.
- Band B, the trim's gates: the side switches MSPT/MSNT and MSPD/MSND
  mirrored about the axis, bits 0-3 (T inverter column, pass gate, pull-down)
  left, bits 4-6 and T7's inverter right.
- The trim array: 261 units (0.15/0.13 um NMOS, one finger each) in rows of
  64 at 1.1 um pitch, bottom to top: tie row, dummy row (every terminal on
  VSS), XT row of bit 6 (64), XD row (64), tie row, XT row of bits 5 to 0 and
  the always-driven unit (32, 16, 8, 4, 2, 1, 1), XD row (64), tie row, the
  load units of bits 0 and 1 (3 and 2) with 59 dummies, dummy row, tie row.
  Each bit is its unit count; XT and XD rows alternate. A row's gate is one
  poly line with its contact at the right end; its terminal pieces reach the
  spines on Metal2 lanes.
- Spines: Metal4 columns left and right of everything carry the array's
  lanes and the capacitors down to the channels and join the two bands' VSS,
  VDDV, SAE, XP and XN. The hold-node spines sit between quiet ones (XP and
  VDDV for INP, XN and VDDV for INN).
- MIM capacitors over the array's ends: CFP, CSP, CHP in a column on the
  left, CFN, CSN, CHN their mirror image on the right. The bottom plate goes
  out on Metal5, the top plate on TopMetal1 through TopVia1 to a Metal5
  island, both onto their spines through Via4. A VSS Metal4 plane under each
  column keeps the array's lanes off the plates.

## Sign-off figures

`make core` on commit b070624 (signoff 1.6c; `signoff run signoff/core.toml`
after drawing): 42 s wall, 1.5 core-minutes of CPU (user 1 min 25 s, sys
4 s):

| check | result |
|---|---|
| drc | 0 errors in the kit's KLayout deck, both cells (density rules not run on cells; antenna rules not run) |
| lvs | matched: precharge 33 devices and 11 ports, senseamp 95 devices and 14 ports (sizes within 1 %, parallel units merged) |
| pex | precharge 188.1 fF, senseamp 547.8 fF of wiring (capacitance only) |
| fault | layout_header_well_via caught by lvs:precharge (the header's n-well cut from VDD) |
| lock | passes with the note "this configuration includes no locked *.limits.toml, so its limits are its own" |
| spec sense_delay | not met: delay_rise_ns = 1.445 at 0 C and 1.451 at 100 C (ss, extracted), delay_fall_ns = 99 at both: Y falls after the bench's check 1.7 ns after SAE |

Where the time goes, from a scratch run of the signoff deck at ss, 0 C on
the same extracted netlists with more nodes saved (50 % crossings, ns after
SAE at the amplifier's pin; in brackets the same deck on the schematic,
signoff sim --schematic): SAE 10-90 % edge 0.38 (0.11); SAEB 0.23 (0.07),
SAEI 0.56 (0.24); the latch decides at 0.89, OPB 1.20, Q 1.40, QB 1.61, Y
falls at 1.76 (0.99); Y rises at 1.44 (0.85). Each stage is slower by its
wiring: the SAE input carries 60 fF of wiring against about 12 fF of gates
and junctions, so its edge from the bench's sg13g2_inv_2 is four times
slower; SAEI has 19 fF, OP and ON 17 fF each (5 fF of it between them,
from the cross-coupled devices' drain and gate lines). The held inputs move
by about +2.5 mV (INP against INN) at the SAE edge and -5 mV at the SAEI
edge in both cycles, a residual asymmetry of the extracted coupling; the
schematic shows neither.

Steps taken on the sense delay, each run with the sense bench at ss (scratch
runs of the signoff deck on the extracted pair):

1. One band with a track for every net (10463 um2): no decision at all; the
   SAE buffer alone took over 1 ns (SAE 104 fF, SAEB 37 fF of wiring).
2. Two bands, inverters as columns, sources to their rails: decisions, but
   both cycles alike (up to 26 mV of differential shift from asymmetric
   coupling into INP and INN).
3. SAE buffer on the axis, twisted INP/INN, OP/ON, DP/DN, turned outer
   input unit, VSS planes under the capacitors, hold spines between quiet
   ones: both decisions right; rise 2.04 ns, fall 2.63 ns.
4. Tail bus under the row, jumpers for the SR latch's series nodes, output
   inverters beside the latch, channel order: rise 1.50, fall 1.98 ns.
5. SR latch as NOR2 columns, 0.8 um gate contact offset, SAE away from the
   pairs' tracks, bits' lines at the head of band B: rise 1.41, fall 1.76 ns.
6. Shields each side of the OP/ON tracks, so that both see the same
   neighbours (OP and ON 17.3 and 17.0 fF, was 16.2 and 15.9; the held
   inputs no longer drift apart while the latch regenerates): rise 1.45,
   fall 1.76 ns. Signal tracks at 0.5 um pitch instead of 0.6 um were
   slower (fall 1.82 ns) and were not kept.

What is left is mostly the SAE edge and the latch's output nodes: a shorter
SAE net (the link between the bands through the axis instead of a spine,
the pass gates of all bits on one side) and a compact latch core with its
cross-coupled wiring in the rows would be the next steps.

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
| precharge | 64.08 x 32.45 um | 2079 um2 | 33 | 216.8 fF |
| senseamp | 106.29 x 78.90 um | 8386 um2 | 95 (261 trim units) | 531.3 fF |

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
its series node joined over the PMOS row. An inverter column is as long as
its band's channel, so logic sits in a band whose channel holds only its
own few nets. A net that many devices of one row share may run on a Metal2
bus under the NMOS row or over the PMOS row instead of a track, so that
its terminals do not cross the channel. Nets that pass from one band to
another go on Metal5, over every row. Gate contacts sit 0.8 um beyond a
device's last terminal (0.55 um would meet the rules; the wider step keeps
drain and gate lines apart). Signal tracks are 0.2 um wide at 0.6 um pitch;
VDD, VDDV and VSS tracks are 1 um wide with 0.6 um beside them (the
wide-metal rule Mn.f). Ties: a tie rail runs under every NMOS row and over
every PMOS row, and the trim array has tie rows across it (LU.b: no N+
active more than 20 um from a substrate tie).

## precharge

One band (`draw_precharge`). The input switches and the bitline precharge
are mirrored about one vertical axis: in the PMOS row the equalizer MPE1 sits
on the axis, with MPP1, MPT1, MPT4 on the RBL side and their mirror images
MPP2, MPT3, MPT2 on the RBLR side; in the NMOS row MNT1, MNT4 and their
mirror images MNT3, MNT2. The two switches that open in an evaluation (T1,
RBL to INP; T3, RBLR to INN) are the inner pair, the cal switch T2 and the
dummy T4 the outer one, so each switching gate's stub lies beside the other
side's held node alike (G3 by INP 0.70 fF, G1 by INN 0.57 fF). The
equalizer's gate has no contact of its own: one poly strap joins it to both
precharge PMOS's gates, so PCB couples 1.77 fF into each bitline (a stub
beside RBLR's had made it 3.08 against 1.75 fF: a tie offset of 6-8 mV in
the whole column; doc/failures.md 63). RBL and RBLR share one track y, RBL's piece on the
left, RBLR's on the right. The switch drivers (CAL inverter and the three
AND gates of G1, G2, G3) are left of the switches, nearest first. The
thick-oxide header MPH1 (16 fingers, 80/0.45 um) is at the right end of the
PMOS row in an n-well of its own tied to VDD, 3 um from the VDDV well. The
MOS decap MND1 (8 fingers of 5/5 um) lies under the substrate-tie rail, its
terminals straight up to the rail, its gate on a poly strap below it.

## senseamp

Three bands under the trim array (`draw_senseamp`), bottom to top A, C, B,
everything that matches placed about one vertical axis:

- Band A, the amplifier, no logic. The axis is kept free (7 um) for the
  crossings of the twisted pairs and the links up to band C. NMOS row
  outwards: the tail MT as two halves, the latch NMOS MN5/MN6, then the
  input pair as D A B B A | A B B A D (A:
  a 2-finger quarter of MN1, B of MN2, D a dummy with gate, source and
  drain on VSS); each left device is the mirror image of its right twin.
  The inner B and the outer A units are turned, so that the gate contacts
  face each other in pairs (A B, then B A, from the axis): each unit's
  gate contact has its own tail terminal on one side and the other
  input's gate contact on the other, and each input's drains lie as near
  the other input's gate as its own lie near the other's. The
  pair's sources (TAIL) are joined on a Metal2 bus under the row. PMOS row
  outwards: MP3/MP4 (OP/ON resets), MP1/MP2 (latch), MP5/MP6 (DP/DN
  resets). The latch and the tail sit next to the axis, so that OP, ON and
  SAEI stay short. INP and INN, OP and ON, DP and DN are twisted pairs:
  each net runs on one track left of the axis and on the other right of it,
  crossing at the axis (Metal2 for one net, Metal4 for the other), so both
  nets of a pair see the same tracks and neighbours. INN's inner piece
  runs on as far as INP's (the outer A unit's gate reaches further out
  than the B units'), DN's pieces as far as DP's (the outer A unit's
  drain), and the VSS shields and their riser are mirrored. The channel,
  bottom to top: DP/DN (nearest the pair's drains), the VSS track as
  their shield, INP/INN, a VSS shield, OP/ON (nearest the latch PMOS and
  band C), the VDDV track, SAEI (nearest the PMOS resets' gates, behind
  the VDDV track). The two tracks of the OP/ON and of the DP/DN pair are
  one free track apart. Neither SAEB nor XP/XN enters band A.
- Band C, the logic, in a channel of three signal tracks and no power
  tracks (its rails reach the left VSS and VDDV spines on Metal1): the
  output inverters on the axis (OP's left, ON's right), the SAE buffer
  leftwards with its last stage nearest the axis, the SR latch as two NOR2
  column pairs and the Y driver with its equal load rightwards. Nets
  whose pieces do not meet share a track: SAE, OP, ON and Q; SAEI and
  OPB; SAEB and QB (OPB's track lies between Q's and QB's).
- Links on Metal5: SAEI (on the axis, then over to the buffer's output
  at band C's track), OP (-1.4) and ON (+1.4) from band C down to band
  A's tracks; OP's and ON's links are mirror images and land on the two
  pieces of the pair that share a track. SAEB goes up from band C to
  band B on Metal4, 1.7 um right of SAE's Metal5 link and under its
  horizontal.
- Band B, the trim's gates: the hold-cap resets MRP/MRN innermost, then
  the side switches MSPT/MSNT and MSPD/MSND, mirrored about the axis
  (the resets sit where XP and XN already are, so that SAEB is short and
  leaves band A), T7's inverter and every bit (T inverter column, pass
  gate, pull-down) on the right, their T and TB lines on two shared
  tracks. SAEB is the lowest track, under the VSS track; two VSS shields
  about the XP/XN track run as far left as right. SAE runs on a Metal2
  bus under the NMOS row (the NMOS pass gates) and one over the PMOS row
  (the PMOS pass gates), joined by the SAE spine
  at the right; it leaves the lower bus at the first pass gate on Metal5
  for the buffer's input in band C. No SAE line crosses band B's channel.
- The trim array: 261 units (0.15/0.13 um NMOS, one finger each) in rows of
  64 at 1.1 um pitch, bottom to top: tie row, dummy row (every terminal on
  VSS), XT row of bit 6 (64), XD row (64), tie row, XT row of bits 5 to 0 and
  the always-driven unit (32, 16, 8, 4, 2, 1, 1), XD row (64), tie row, the
  load units of bits 0 and 1 (3 and 2) with 59 dummies, dummy row, tie row.
  Each bit is its unit count; XT and XD rows alternate. A row's gate is one
  poly line with its contact at the right end; its terminal pieces reach the
  spines on Metal2 lanes.
- Spines: Metal4 columns left and right of everything, at equal distances
  from the axis, carry the array's lanes and the capacitors down to the
  channels and join the bands' VSS, VDDV, XP and XN (XP and XN down to
  band B only); the outermost right spine, two pitches from D6's, carries
  the array's SAE unit down to band B's two SAE buses. The
  hold-node spines sit between quiet ones (XP and VDDV for INP, XN and
  VDDV for INN), 1.6 um from each. Band B's tracks (XD, XT, the D lines),
  the SAE buses and the array's lanes reach their spines on the right
  only, across INN's: so above band A the hold spines leave Metal4 for a
  0.2 um Metal5 line over a 2.4 um VSS Metal4 shield (on VSS through band
  B's VSS track), with a VSS Metal5 line 0.42 um from it on the outer
  side, the same on both sides. The VDDV spines run up as far as them.
- MIM capacitors over the array's ends: CFP, CSP, CHP in a column on the
  left, CFN, CSN, CHN their mirror image on the right, the two columns at
  equal distances from the axis. The bottom plate goes
  out on Metal5, the top plate on TopMetal1 through TopVia1 to a Metal5
  island, both onto their spines through Via4. A VSS Metal4 plane under each
  column keeps the array's lanes off the plates.

## Sign-off figures

`make core` (make core-layout, then `signoff run signoff/core.toml`) on
commit c087d1d (signoff 1.6c): 54 s wall, user 1 min 49 s, sys 3 s;
verdict SIGNOFF PASS:

| check | result |
|---|---|
| drc | 0 errors in the kit's KLayout deck, both cells (density rules not run on cells; antenna rules not run) |
| lvs | matched: precharge 33 devices and 11 ports, senseamp 95 devices and 14 ports (sizes within 1 %, parallel units merged) |
| pex | precharge 216.8 fF, senseamp 531.3 fF of wiring (capacitance only) |
| fault | layout_header_well_via caught by lvs:precharge (the header's n-well cut from VDD) |
| lock | passes with the note "this configuration includes no locked *.limits.toml, so its limits are its own" (the lock now holds signoff/core.limits.toml, with the same corners and row, and signoff/core.toml includes it) |
| spec sense_delay | met: 1.242 ns (1.2417) at 0 C, 1.279 ns (1.2788) at 100 C (ss, extracted; the fall of Y, the worse edge); Y rises 1.073 and 1.103 ns after SAE (same run) |

The core run on commit c256816 (before the wiring cuts of "Wiring cut
on the critical nets", below) gave 1.395 and 1.435 ns, Y rising 1.176
and 1.215 ns after SAE, 552.4 fF of wiring and 8232 um2; on 1d17a22
(before the hold nodes were balanced) 1.400 and 1.435 ns. The layout
rules (`signoff sim signoff/onecim.toml layout_rules`) on c087d1d: 0 of
each.

Wiring of the nets that set the delay (fF, pex of the senseamp; sums of
the coupling capacitances that touch each net), at commit 71898e2 (the
first pass's drawing at the present sizes), at 1d17a22, c256816 and
c087d1d. The schematic carries no wire load on these nets (and no
junction areas), so each figure here is all that the extracted netlist
adds to the schematic's:

| net | 71898e2 | 1d17a22 | c256816 | c087d1d |
|---|---|---|---|---|
| SAE | 60.6 | 25.6 | 26.5 | 25.8 |
| SAEB | 8.1 | 9.5 | 9.5 | 4.9 |
| SAEX / SAEY | | | 1.6 / 2.0 | 1.3 / 1.6 |
| SAEI | 19.4 | 16.3 | 16.3 | 10.6 |
| TAIL | | | 9.3 | 8.8 |
| DP / DN | 13.7 / 13.2 | 14.1 / 13.1 | 14.0 / 12.2 | 9.2 / 8.8 |
| OP / ON | 17.3 / 17.1 | 13.1 / 12.8 | 13.1 / 12.8 | 10.7 / 10.7 |
| OPB / ONB | | | 1.9 / 1.4 | 2.0 / 1.2 |
| Q / QB | | | 3.4 / 3.1 | 2.8 / 2.5 |
| Y | | | 0.9 | 0.7 |
| INP / INN | 32.7 / 33.8 | 35.5 / 37.9 | 37.4 / 37.2 | 34.5 / 34.4 |
| XP / XN | | 33.8 / 42.8 | 38.6 / 44.8 | 32.8 / 33.6 |

## Balance of the hold nodes

INP's and INN's wiring by neighbour (fF; `signoff extract signoff/core.toml
senseamp`, sums of the coupling capacitances between the two nets) at
commit 1d17a22, c256816 and c087d1d. The nets named are every net each
touches with more than 0.01 fF; the D lines, XT, XD and SAE all move with
SAE.

| to | 1d17a22 INP / INN | c256816 INP / INN | c087d1d INP / INN |
|---|---|---|---|
| total | 35.46 / 37.86 | 37.37 / 37.24 | 34.54 / 34.40 |
| VSS | 10.64 / 10.82 | 22.03 / 21.75 | 24.48 / 24.24 |
| VDDV | 6.95 / 7.00 | 2.59 / 2.56 | 0.68 / 0.69 |
| the other input | 6.62 | 8.79 | 6.38 |
| own hold plate (XP / XN) | 8.65 / 9.07 | 1.85 / 1.86 | 1.41 / 1.41 |
| the other plate (XN / XP) | 0.06 / 0.06 | 0.06 / 0.05 | 0.00 / 0.00 |
| own drain (DP / DN) | 1.28 / 1.71 | 1.27 / 1.23 | 0.82 / 0.85 |
| other drain (DN / DP) | 0.56 / 0.13 | 0.08 / 0.13 | 0.17 / 0.17 |
| TAIL | 0.30 / 0.30 | 0.30 / 0.30 | 0.30 / 0.30 |
| SAEI | 0.12 / 0.15 | 0.12 / 0.15 | 0.07 / 0.05 |
| OP | 0.12 / 0.10 | 0.12 / 0.10 | 0.12 / 0.05 |
| ON | 0.12 / 0.15 | 0.12 / 0.15 | 0.12 / 0.10 |
| SAEB | 0.03 / 0.02 | 0.03 / 0.02 | 0.00 / 0.00 |
| XD | 0.00 / 1.28 | 0.00 / 0.02 | 0.00 / 0.02 |
| XT | 0.00 / 0.06 | 0.00 / 0.01 | 0.00 / 0.01 |
| D0-D6 | 0.01 / 0.34 | 0.01 / 0.10 | 0.00 / 0.10 |
| SAE | 0.00 / 0.06 | 0.00 / 0.02 | 0.00 / 0.02 |

Steps, each measured with the same extraction:

1. The spines at equal distances from the axis (they were 6 um further
   out on the right, where band B's bits and band C's SR latch reach):
   INN's and XN's band-A tracks had been 6 um longer than INP's and XP's.
2. The inner B unit turned as well as the outer A unit: the inner A's
   gate contact had had the B unit's drain beside it and no B gate one
   of A's (INP-DN 0.56, INN-DP 0.13); now 0.08 / 0.13. The two inputs'
   gate contacts now face each other in two places, not one: INP-INN
   6.6 to 8.8 fF.
3. Above band A the hold spines on Metal5 over a VSS Metal4 shield
   (at the end 2.4 um wide, the hold spines 1.6 um from their
   neighbours), the capacitor columns at equal distances from the axis,
   the VDDV spines as long as the hold spines: INN-XD 1.28 to 0.09 fF.
4. A VSS Metal5 line beside each hold line on its outer side: the rest of
   INN's view of the outer right spines (XD 0.09 to 0.02 fF). At 0.8 um
   from the hold line (INP 34.8 fF in all) it gave 1.4353 ns at 100 C,
   0.7 ps slower than 1d17a22; at 0.42 um (INP 37.4 fF) 1.4346, as before
   (signoff sim of the sense bench at ss).
5. INN's inner band-A track piece as long as INP's, band A's VSS shields
   and their riser mirrored about the axis.

Still unequal: VSS by 0.28 fF (INP more). Scratch extractions of pieces
of the flat layout (Magic with the signoff's script on a clipped copy)
put about 0.2 fF of it in band A's input-pair half-rows (INP's left half
against INN's right half, where the VSS pieces of a clipped half are not
all joined, so not found more closely) and 0.08 fF above band A; the
switching nets are all within 0.2 fF each, and INN's couplings to the
nets that move with SAE add up to 0.17 fF (0.47 at 1d17a22 without XD,
1.75 with it). The sense delay of each step was run at ss, 0 and 100 C
with signoff sim; none was slower at the end than 1d17a22's. At c087d1d
(after the wiring cuts below) INP and INN are 0.14 fF apart in all, 0.25
fF apart to VSS (INP more), every switching net within 0.07 fF of both,
and INN's couplings to the nets that move with SAE add up to 0.17 fF
(INP's 0.01).

In the whole column (the mac bench at ss with the extracted leaves of
c256816 in place of their schematics, from a scratch copy of
signoff/onecim.toml with the two leaves' layout keys; T held at +0, no
calibration): tie offset 5.1, 5.6 and 6.0 mV at thresholds 2, 8 and 14
(5.2-8.3 mV on 9045f16's leaves), 10 wrong decisions of 21 and 12 late
(8 and 12 before); at 200 MHz 9 wrong and 9 late. The hold nodes'
imbalance was not the main part of the offset. Still unequal in the
amplifier on both drawings (fF, same extraction): DP-SAEB 0.38 against
DN-SAEB 0.04, DP-XP 1.32 against DN-XN 0.91, DP and DN 14.0 and 12.2 in
all (14.1 and 13.1 before the inner B unit was turned), XP and XN 38.6
and 44.8 (band B's tracks and the array's lanes cross XN's spine, with
0.5 fF to the D lines and 0.4 fF to the T and TB lines). At c087d1d the
first four are gone (SAEB and XP/XN no longer enter band A: 0 each), DP
and DN are 9.20 and 8.83 and XP and XN 32.80 and 33.62 (next section);
the mac bench with the drawn leaves was not run again on c087d1d.

Where the time went, from a scratch run of the signoff deck at ss, 0 C on
the extracted netlists of 1d17a22 with more nodes saved (50 % crossings of
the falling decision, ns after SAE at the amplifier's pin; in brackets the
same deck on the schematic's netlists from signoff sim --schematic, which
carry no wire loads): SAE 10-90 % edge 0.25 (0.11); SAEB 0.19 (0.07), SAEX
0.27 (0.12), SAEY 0.35 (0.18), SAEI 0.44 (0.25); DP and DN 0.60 (0.34); the
latch decides at 0.77 (0.43); OPB 0.98 (0.65), Q 1.12 (0.76), QB 1.28
(0.90), Y 1.40 (1.00). The logic stages are now within 0.02-0.04 ns each of
the schematic; the SAE edge (0.12 ns) and the latch (0.13 ns from SAEI to
the decision) are what is left. The held differential moves toward zero by
about 5.5 mV at the SAEI edge in both cycles and comes back (the pair's
kickback; the schematic shows 9 mV at the same edge). On 71fcaf0, the
same scratch deck: SAEB 0.15, SAEX 0.22, SAEY 0.30, SAEI 0.37, DP and DN
0.51, OPB 0.85, Q 0.99, QB 1.14, Y 1.25 (see "Wiring cut on the critical
nets").

Steps taken on the sense delay at the present sizes (signoff sim of the
sense bench at ss, 0 C, unless said; the fall of Y is the worse edge):

1. Commit 71898e2, the first pass's drawing at the new sizes: rise 1.463,
   fall 1.754 ns (after the bench's check: printed 99).
2. Commit a2aa2c3: SAE from band A to band B on Metal5 beside the buffer
   instead of a spine on the left, every trim bit on the right, tail
   halves and resets next to the buffer (SAE 49 fF, SAEI 14 fF): rise
   1.429, fall 1.740 at 0 C; 1.468 and 1.773 at 100 C (signoff run). The
   scratch run showed every inverter stage about twice as slow as on the
   schematic, and the wiring of each stage's net mostly its column lines
   across band A's 11 um channel. Tried and not kept: the SAE spine as the
   innermost right spine (INN-SAE 1.1 fF, a kick on a held input at the SAE
   edge); inverter columns 0.9 um apart instead of 0.4 um (no change).
3. Commit 8342025: the logic in band C with its own short channel, linked
   to band A on Metal5; latch devices next to the axis (OP and ON 14 fF):
   rise 1.289, fall 1.570.
4. Commit 4d3426e: band C without power tracks, its rails to the spines on
   Metal1, its columns 3 um shorter: rise 1.219, fall 1.468 at 0 C; 1.502
   at 100 C (signoff run: missed by 2 ps).
5. Commit 2e9134a: SAE on two Metal2 buses of band B instead of a track
   that every pass gate reached across the channel; the risers and drops
   of the pass gates' SAE terminals had added about 4 fF a bit (found by
   cutting one bit's channel out of the flat GDS and extracting it again
   with the signoff's Magic script, scratch): SAE 26 fF, rise 1.192, fall
   1.427 at 0 C; 1.467 at 100 C (signoff run: met). Tried before it and
   not kept: SAE at the head of band B's channel (50.7 fF), the bits'
   lines at its foot (49.5 fF), a free track beside the SAE track (45.1
   fF).
6. Commit 1d17a22: a free track instead of a shield between the two
   tracks of the OP/ON and of the DP/DN pairs: rise 1.181, fall 1.400 at
   0 C; 1.220 and 1.435 at 100 C (signoff run on 1d17a22).
7. Commit c256816: INP and INN balanced (see "Balance of the hold
   nodes"): rise 1.176, fall 1.395 at 0 C; 1.215 and 1.435 at 100 C
   (core run).
8. Commits a3d0b49 to c087d1d: the wiring cut on the critical nets
   (next section): rise 1.073, fall 1.242 at 0 C; 1.103 and 1.279 at
   100 C (core run above).

First pass (up to commit b070624, earlier device sizes), each step run with
the sense bench at ss (scratch runs of the signoff deck on the extracted
pair):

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

## Wiring cut on the critical nets

Which nets' wiring sets the delay: a scratch run of the signoff's sense
deck at ss, 0 C on the extracted netlist, with the wiring capacitances
that touch the named nets taken out one group at a time (fall of Y; the
figure is what the delay would lose with no wiring on those nets):

| nets | wiring at c256816 | delay lost, c256816 | wiring at 71fcaf0 | delay lost, 71fcaf0 |
|---|---|---|---|---|
| SAEB | 9.5 fF | 154 ps | 5.0 fF | 80 ps |
| Q, QB, OPB, ONB, SAEX, SAEY, Y, YD, NA1, NB1 | 13.4 fF | 232 ps | 11.8 fF | 197 ps |
| OP, ON | 22.5 fF | 114 ps | 18.5 fF | 94 ps |
| DP, DN | 24.6 fF | 97 ps | 16.2 fF | 37 ps |
| SAEI | 16.3 fF | 92 ps | 10.7 fF | 47 ps |
| SAE | 26.5 fF | 65 ps | 25.8 fF | 56 ps |
| TAIL | 9.3 fF | 12 ps | 8.8 fF | not run |

(Wiring here: every coupling capacitance that touches a net of the
group, counted once.)

The small logic nets and SAEB cost most for each fF (15-17 ps/fF: their
drivers are the buffer's 1u/0.5u first stage and the 0.6u/0.3u output
inverters), SAE least (about 2 ps/fF). Steps, each drawn, checked with
DRC and LVS (`signoff run signoff/core.toml --only drc,lvs`), extracted
(`signoff extract`) and run with `signoff sim signoff/core.toml sense
--corner ss --at temp=0` (fall of Y, the worse edge):

1. Commit a3d0b49: the hold-cap resets MRP/MRN moved from band A to band
   B beside the side switches, where XP and XN already are; band A loses
   its SAEB and XP/XN tracks, and SAEB goes up to band B on Metal4 under
   SAE's Metal5 link: 1.3583 ns (1.3955 before). With SAEB's link on Metal5 1 um left of
   SAE's (SAE-SAEB 0.92 fF, they swing apart) it was 1.3726: not kept.
2. Commit ded081a: band B's shields about XP/XN run as far left as right
   (XP-VSS 20.8 against XN-VSS 26.7 fF with them on the right only), DN's
   pieces as long as DP's: XP/XN 27.4/34.1 to 33.3/34.2, DP/DN 12.2/10.7 to
   12.4/11.7 fF; fall 1.3462 at 0 C, 1.3856 at 100 C, rise 1.147 to 1.161
   (DN's load up to DP's).
3. Commit 5ee7beb: band C's OP/ON track between the tracks of Q and QB
   (Q-QB 0.83 to 0.59 fF): 1.3331.
4. Commit 55604fe: SAEI's band-A track at the head of the channel, beside
   the PMOS resets' gates, behind the VDDV track; the resets' gate drops
   no longer cross the channel (SAEI 15.2 to 11.2 fF, SAEI-OP/ON 1.9 to
   1.2 fF each): 1.3173.
5. Commit ba54c46: the resets innermost in band B, SAEB's track short
   (7.4 to 6.8 fF): 1.3103.
6. Commit 2c28e67: band C in three tracks instead of five (nets whose
   pieces do not meet share a y), so every logic column is 1.2 um
   shorter; SAE's spine one pitch further from D6's (SAE-D6 3.0 to 1.6
   fF): 1.2883 at 0 C, 1.3267 at 100 C (core run).
7. Commit 2f7465f: band A's OP/ON above INP/INN, nearest the latch PMOS
   and band C (OP/ON 11.6 to 11.0 fF): 1.2800 at 0 C, 1.3176 at 100 C.
8. Commit 03c9cc7: SAEB the lowest track of band B, under the VSS track,
   where it has one neighbour (6.4 to 5.0 fF): 1.2628.
9. Commit 71fcaf0: band A's DP/DN lowest, the VSS track above them as
   their shield in place of a separate shield track (DP/DN 11.8/11.3 to
   9.2/8.9 fF): 1.2481 at 0 C, 1.2854 at 100 C (core run).
10. Commit c087d1d: a signal track at a channel's head (SAEI in band A,
   SAEB and QB in band C) 0.4 um from the PMOS row instead of the 0.6 um
   kept beside a power track, so those bands' columns are 0.2 um shorter:
   1.2417 at 0 C, 1.2788 at 100 C (core run).

Tried and not kept: no shield between SAEB and XP/XN in band B (SAEB
still 7.4 fF, SAEB-XP and SAEB-XN 1.1 fF each); a free track there
instead (SAEB 6.0 fF, but SAEB-XP 1.19 against SAEB-XN 1.00 fF); OP's and
ON's links at 2.1 um from the axis instead of 1.4 (ON-SAEI 1.06 against
OP-SAEI 1.35 fF); the SR latch's columns in the order MN9 MN10 MN11 MN7
MN8 MN12 (OPB 2.0 to 2.3 fF, Q and QB no better).

Balance at c087d1d: DP-SAEB, DN-SAEB, DP-XP and DN-XN are 0 (neither net
enters band A). XP and XN are 32.80 and 33.62 fF, 0.82 apart and not
within 0.2: band B's D tracks cross XN's spine and the bits' D risers
cross XN's band-B track, so XN sees the D lines (0.49 fF) and XP none;
XT 1.45 / 1.55, SAEB 0.74 / 0.65 (SAEB's Metal4 riser is on the left).
Giving XP the same crossings would load the D lines, and so SAE, for no
other gain. DP and DN are 9.20 and 8.83 fF (0.14 to VSS, 0.15 to OP/ON).
The hold plates now carry 5.8 and 11.2 fF less wiring than at c256816;
the trim's benches run on the schematic, so no signed-off figure moves,
but in the drawn column each trim step is a little larger than before,
and now nearly alike on the two sides.

What is left: the SAE edge (SAE's buses lie beside band B's tie rails:
11 fF to VSS, 6 fF to VDDV; the bench's inverter drives 26 fF of wire),
the first buffer stage (SAEB still 5 fF against about 2 fF of gates) and
the logic's output inverters and SR latch, whose small devices see each
fF of wire most; the latch's internal nodes (DP, DN and TAIL span the
whole input pair). 1.1 ns was not reached: the gap to the schematic
(1.013 ns, which carries no wire loads or junction areas) is now 0.23 ns
at 0 C.

The cell grew (7430 um2, was 6462): band C adds 8 um of height, and band B, with every bit on the right, leaves the
left half of its band empty under the 64-wide trim array, which sets the
width. A 32-wide array with band B's bits under it, and band C beside
band A's axis, would be the next steps toward a smaller cell. The cell grew
again with the balanced hold nodes (8232 um2): the left spines now sit as
far out as the right ones, and the hold spines 1.6 um from their
neighbours; and with the hold-cap resets in band B (8386 um2, 4.8 um
wider, 2.2 um lower).

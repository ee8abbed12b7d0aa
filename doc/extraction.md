# The drawn core in the column benches

Every bench of signoff/onecim.toml simulates the drawn precharge and sense
amplifier (layout/core.py) from their extraction, not their schematics. The
other leaves (cim8t, rwldrv, saedelay) are not drawn and stay schematics.

## Units merged (make pex)

Magic writes each finger and each unit of a drawn device as a transistor of
its own: the amplifier's 95 devices become 553 (the precharge's 33
become 69), of which 191 are the trim array's dummies (all four terminals on VSS), 128 the dummy side's units and
127 the trim bits' units. One offset sample on that netlist took 80 s of
CPU against 14.5 s on the schematic (tt, scratch run), which the CI budget
cannot carry over 200 samples. `make pex` therefore runs `signoff extract
signoff/core.toml precharge senseamp` and then tools/pex_merge.py on each,
which:

- merges MOS devices of one model, W and L on the same drain/source pair,
  gate and bulk into one device with m = their count, their junction areas
  and perimeters averaged (m multiplies them back, so each junction's sum
  is kept; a unit written source first has its junctions swapped to their
  own nets); units with a junction given as 0, which the kit's models then
  compute, stay a device of their own;
- drops a MOS device whose four terminals are one net;
- keeps every capacitor, every other instance and every other line.

The results, build/pex/precharge.spice (34 devices) and
build/pex/senseamp.spice (101), are what the column benches simulate
(`extracted` in signoff/onecim.toml); signoff checks that each matches its
schematic. signoff/core.toml still signs both leaves off on Magic's own
netlists.

What was compared (scratch runs of the circuit of commit 555dd00, no mismatch):

| bench, corner | Magic's netlist | merged | difference |
|---|---|---|---|
| sense, ss, 0 / 100 C: delay | 1.395 / 1.435 ns (core run of commit c256816) | 1.398 / 1.435 ns | 3 ps |
| mac, ss: each SAE edge, Y edge and held differential (21 evaluations), the amplifier merged, Magic's precharge in both | | | at most 13 ps, 5 ps, 0.06 mV |
| offset, tt, one sample: CPU | 80 s | 13 s (both leaves merged) | |

With mismatch the kit's models draw one sample for a device with m = N, its
threshold spread scaled by 1/sqrt(N), as they do for the schematic's own m;
Magic's N units drew N samples. So the merged netlist has the schematic's
spread, and its samples are others than those of Magic's netlist.

The merged precharge is another matter. Alone (a scratch deck at ss: PCB
and TRK driven through 2 kOhm, the header under a 300 uA step on 1 pF),
its PCB, TRK and G1 edges and VDDV were the same to the picosecond and the
microvolt on both netlists. Yet in the mac bench at ss every SAE edge came
50-70 ps earlier with the merged precharge (with Magic's amplifier or the
merged one alike), and Magic's precharge netlist written in reverse order
gave the same edges as in its own order to the femtosecond. That points at
the deck's error control (its charge tolerances are per device, and 16
fingers are 16 devices to it) rather than at the circuit, so the mac deck's
edges would be good to about 50 ps; no run with tighter tolerances was made
to show it. Its cost: with Magic's precharge an offset sample
took 22 s of CPU (tt, scratch), with both merged 13 s, about 30
core-minutes over the 200 samples of CI.

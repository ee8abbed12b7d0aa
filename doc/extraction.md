# The drawn core in the column benches

Every bench of signoff/onecim.toml simulates the drawn precharge and sense
amplifier (layout/core.py) from their extraction, not their schematics. The
other leaves (cim8t, rwldrv, saedelay) are not drawn and stay schematics.

## The precharge

signoff extracts it with Magic and simulates that netlist as written.

## The sense amplifier: units merged (make pex)

Magic writes each finger and each unit of a drawn device as a transistor of
its own: the amplifier's 95 devices become 553, of which 191 are the trim
array's dummies (all four terminals on VSS), 128 the dummy side's units and
127 the trim bits' units. One offset sample on that netlist took 80 s of
CPU against 14.5 s on the schematic (tt, scratch run), which the CI budget
cannot carry over 200 samples. `make pex` therefore runs `signoff extract
signoff/core.toml senseamp` and then tools/pex_merge.py, which:

- merges MOS devices of one model, W and L on the same drain/source pair,
  gate and bulk into one device with m = their count, their junction areas
  and perimeters averaged (m multiplies them back, so each junction's sum
  is kept; a unit written source first has its junctions swapped to their
  own nets); units with a junction given as 0, which the kit's models then
  compute, stay a device of their own;
- drops a MOS device whose four terminals are one net;
- keeps every capacitor, every other instance and every other line.

The result, build/pex/senseamp.spice (102 devices), is what the column
benches simulate (`extracted` in signoff/onecim.toml); signoff checks that it
matches the schematic. signoff/core.toml still signs the amplifier off on
Magic's own netlist.

What was compared (scratch runs of the circuit of commit 555dd00, no mismatch):

| bench, corner | Magic's netlist | merged | difference |
|---|---|---|---|
| sense, ss, 0 / 100 C: delay | 1.395 / 1.435 ns (core run of commit c256816) | 1.398 / 1.435 ns | 3 ps |
| mac, ss: each SAE edge, Y edge and held differential (21 evaluations) | | | at most 13 ps, 5 ps, 0.06 mV |
| offset, tt, one sample: CPU | 80 s | 13 s | |

With mismatch the kit's models draw one sample for a device with m = N, its
threshold spread scaled by 1/sqrt(N), as they do for the schematic's own m;
Magic's N units drew N samples. So the merged netlist has the schematic's
spread, and its samples are others than those of Magic's netlist.

The precharge was merged in the same way at first (69 devices to 34). Alone,
its PCB, TRK and header edges were the same to the picosecond on both
netlists, yet in the mac bench at ss every SAE edge came 50-60 ps earlier
on the merged one; the cause was not found, and the precharge (whose 69
devices cost little) is simulated from Magic's netlist.

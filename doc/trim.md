# Trim transfer: every transition (make trim)

`make trim` runs `signoff sim signoff/onecim.toml trim --corner tt --at
full=1`: every transition of the 8-bit signed trim, codes -127 ... -0, +0
... +127, at the read level and thresholds 2, 8 and 14, and prints for each
level the LSB, the range, the largest step, non-monotonic steps and
whether the carries into bits 1 to 6 were the largest steps
(`carries_largest_L`). CI runs only those carries and -0 -> +0 (the trim
bench with full = 0). All figures are from the schematic.

## Recorded

| run | level | range | largest step | carries the largest | non-monotonic |
|---|---|---|---|---|---|
| scratch run of the full mode, tt, threshold 14 (amplifier of commit 0e4ee59) | threshold 14 | 89.8 mV | 0.949 mV (a carry; 0.801 mV the largest other step) | yes | 0 |
| `make trim`, tt, commit 769f2ff with the tail L 0.26 of the commit after it (9 um precharge) | read level | 74.5 mV | 1.329 mV (not a carry; the largest carry step 0.950 mV) | no | 3 |
| same run | threshold 2 | 75.3 mV | 1.325 mV (not a carry; carries at most 0.750 mV) | no | 3 |
| same run | threshold 8 | 77.2 mV | 0.850 mV (a carry; 0.808 mV the largest other step) | yes | 0 |
| same run | threshold 14 | 77.6 mV | 0.850 mV (a carry) | yes | 0 |
| `signoff sim ... trim --corner ff --at full=1`, same commit | read level | 83.4 mV | 1.059 mV (not a carry; carries at most 0.933 mV) | no | 0 |
| same run | threshold 2 | 84.4 mV | 1.343 mV (not a carry; carries at most 0.950 mV) | no | 0 |
| same run | threshold 8 | 86.2 mV | 1.117 mV (not a carry; carries at most 0.860 mV) | no | 1 |
| same run | threshold 14 | 85.7 mV | 0.950 mV (a carry) | yes | 0 |
| `signoff sim ... trim --corner sf --at full=1`, commit fa061ef (pilot closing 1.1 ns after SAE) | read level | 68.0 mV | 0.872 mV (not a carry; carries at most 0.750 mV) | no | 0 |
| same run | threshold 2 | 68.7 mV | 1.305 mV (not a carry; carries at most 0.750 mV) | no | 1 |
| same run | threshold 8 | 69.0 mV | 0.850 mV (a carry; 0.756 mV the largest other step) | yes | 0 |
| same run | threshold 14 | 69.9 mV | 0.850 mV (a carry; 0.642 mV the largest other step) | yes | 0 |
| `signoff sim ... trim --corner fs --at full=1`, commit fa061ef | read level | 66.8 mV | 0.770 mV (not a carry; carries at most 0.750 mV) | no | 0 |
| same run | threshold 2 | 67.4 mV | 0.750 mV (a carry; 0.710 mV the largest other step) | yes | 0 |
| same run | threshold 8 | 69.1 mV | 0.850 mV (a carry; 0.652 mV the largest other step) | yes | 0 |
| same run | threshold 14 | 69.5 mV | 0.850 mV (a carry; 0.663 mV the largest other step) | yes | 0 |
| `signoff sim ... trim --corner ss --at full=1`, commit 188f309 (pilot held until the latch splits) | read level | 65.6 mV | 0.913 mV (not a carry; carries at most 0.750 mV) | no | 0 |
| same run | threshold 2 | 66.2 mV | 0.961 mV (not a carry; carries at most 0.850 mV) | no | 0 |
| same run | threshold 8 | 67.8 mV | 0.850 mV (a carry; 0.623 mV the largest other step) | yes | 0 |
| same run | threshold 14 | 68.7 mV | 0.850 mV (a carry; 0.623 mV the largest other step) | yes | 0 |
| `signoff sim ... trim --corner tt --at full=1`, commit 188f309 | read level | 74.5 mV | 1.329 mV (not a carry; carries at most 0.950 mV) | no | 3 |
| same run | threshold 2 | 75.4 mV | 1.136 mV (not a carry; carries at most 0.750 mV) | no | 2 |
| same run | threshold 8 | 77.2 mV | 0.854 mV (not a carry; carries at most 0.850 mV) | no | 0 |
| same run | threshold 14 | 77.5 mV | 0.850 mV (a carry; 0.694 mV the largest other step) | yes | 0 |
| `signoff sim ... trim --corner sf --at full=1`, commit 188f309 | read level | 68.0 mV | 1.105 mV (not a carry; carries at most 0.750 mV) | no | 0 |
| same run | threshold 2 | 68.7 mV | 1.001 mV (not a carry; carries at most 0.750 mV) | no | 0 |
| same run | threshold 8 | 69.1 mV | 0.850 mV (a carry; 0.756 mV the largest other step) | yes | 0 |
| same run | threshold 14 | 69.9 mV | 0.850 mV (a carry; 0.659 mV the largest other step) | yes | 0 |
| `signoff sim ... trim --corner fs --at full=1`, commit 188f309 | read level | 66.8 mV | 0.757 mV (not a carry; carries at most 0.750 mV) | no | 0 |
| same run | threshold 2 | 67.4 mV | 0.750 mV (a carry; 0.709 mV the largest other step) | yes | 0 |
| same run | threshold 8 | 69.0 mV | 0.850 mV (a carry; 0.708 mV the largest other step) | yes | 0 |
| same run | threshold 14 | 69.5 mV | 0.850 mV (a carry; 0.659 mV the largest other step) | yes | 0 |

LSB (mean step from +0 to +64) in the runs of commit 188f309: tt 0.567
(read level), 0.580, 0.603, 0.600 mV (thresholds 2, 8, 14); ss 0.513,
0.517, 0.533, 0.535 mV; sf 0.540, 0.546, 0.546, 0.549 mV; fs 0.520, 0.525,
0.539, 0.541 mV. Every largest step is inside the specification's 2.5 mV:
at most 1.33 mV (tt), 0.96 (ss), 1.10 (sf), 0.85 mV (fs). Where the
largest step is not a carry (the read level at every corner, threshold 2
at tt, ff, sf and ss, threshold 8 at tt by 0.004 mV), the CI mode (carries and -0 -> +0 only) reads a
largest step below the true one: 0.92 against 0.96 mV at ss, 0.92 against
1.33 mV at tt. CPU of a full-mode run: 1895 s (tt), 2053 (ss), 1901 (sf),
2024 s (fs), three at a time on a loaded machine.

The held pilot moves single trips by up to about 0.2 mV where the latch is
slow: between the two sf runs the largest step at the read level went from
0.87 to 1.10 mV and at threshold 2 from 1.30 to 1.00 mV (below). At tt,
against the `make trim` run of commit 769f2ff, the read level repeated
(1.329 mV, 3 non-monotonic steps) and threshold 2 went from 1.325 to 1.136
mV (2 non-monotonic steps against 3). Steps between single codes scatter
by about +-0.2 mV about the LSB (scratch sf run, threshold 2: 0.30-0.74 mV
at the carries into bits 0 and 1), four times the search's 0.05 mV
resolution; the source of that scatter was not looked for.

## The stop at ss, and the pilot

The full mode at ss (1.08 V, 0 C) had stopped with a too small time step
at 6.2 us, "trouble with node pcb". A scratch run of the deck of commit
fa061ef at ss (read level alone) stopped there, at 6.218 us: code -79, the
first cycle of its search, 3.37 ns into the cycle. On its waveforms
the latch was still near balance 1.0 ns after SAE (times from the SAE
source's edge): OP and ON both at 0.45 V, OP - ON 0.1 mV at 0.7 ns, 0.4 mV
at 0.8 ns, 5 mV at 1.05 ns and 10 mV at 1.1 ns. The step pilot (a 200 ps
sine on an isolated 1 pF) closed 1.05-1.1 ns after SAE; the steps then
doubled from 0.7 to 86 ps as the latch regenerated, and the next one,
across the fastest part of the split, failed Newton at every size.
PCB, named by ngspice, stood still at 1.08 V there; it was not the cause.

Fix (commit 188f309): the pilot is held on, as in the column decks, while
SAE is high and |OP - ON| is under half the supply, from 0.9 ns after SAE;
before and through that it is the fixed window as before, so a cycle
whose latch has split before the window closes (1.05 ns) is unchanged. No
device, source or edge of the circuit changed. The full mode at ss then
ran through (table; 2053 s of CPU).

The same slow regeneration decided a step at sf with the fixed pilot. The
sf run of commit fa061ef found one non-monotonic step at threshold 2,
+80 -> +81 (-0.145 mV), after the largest, +79 -> +80 (1.305 mV). A
scratch run of that level reproduced both figures. On its waveforms the
search for +80 took a decision at 43.99 mV, 0.15 mV above the trip that the
held pilot finds (43.84 mV), whose latch split (|OP - ON| half the supply)
1.02 ns after SAE, as the pilot closed, and fell the other way from the
held pilot's decision at 43.99 mV; the trip of +80 came out 0.2 mV high.
At sf the latch split 0.72-1.18 ns after SAE in these searches. With the held pilot (scratch run, commit 188f309) the same
level has no non-monotonic step and its largest step is 1.00 mV (+79 ->
+80).

The CI mode (full = 0) with the held pilot, against commit fa061ef, both in
signoff sim at one corner: at ss the same figures to the fourth digit
(largest step 0.92467 against 0.92452 mV, LSB 0.51992 against 0.51979 mV at
the read level; 0 non-monotonic) in 180.7 against 170.9 s of CPU (run side
by side; 180.0 against 166.1 s in an earlier pair run one after the
other); at tt 0.92449 against 0.92446 mV, 3 non-monotonic steps in both (2
at the read level, 1 at threshold 2), 167.2 against 161.6 s (one after the
other, loaded machine). The held pilot costs some 3 to 8 % of CPU in CI
mode.

## A non-monotonic step on the waveforms: the 63 -> 64 carry at tt

The CI mode at tt finds the carries into bit 6 going backwards at the read
level: +63 -> +64 -0.31 mV and -63 -> -64 -0.54 mV, against LSB 0.57 mV
(scratch run of the CI deck, read level, commit 188f309; the signoff sim
run above counts two at the read level). On the waveforms of the last
cycle of each search:

- settled, 0.4 ns after SAE, the injection is right: XP - XN rises by 2.28
  mV from +63 to +64, as it does by 2.27-2.36 mV at the other carries of
  the + side, so bit 6 weighs its 64 units;
- early, it is late: D6 (bit 6's drive) had reached 0.61 V 50 ps after SAE,
  where D5 was at 0.67 V and D0 at 0.90 V for +63, and 1.18 V at 150 ps,
  when the tail switch's gate (SAEI) was half-way up. 110 ps after SAE,
  XP - XN at +64 stood 12.4 mV below its value at +63 (0.6 mV below at the
  carry into bit 5, 1.9 mV above, against 2.3 mV, at bit 4).

Read together: the latch weighs its input while the tail turns on, and
part of bit 6's injection arrives after that, so the carry into the
largest bit loses more than one LSB. This is the mechanism of
doc/failures.md 31, still there at tt for bit 6; it was not tested by
changing the amplifier, and it belongs to the amplifier's schematic, not
to the bench. At sf, threshold 2 (scratch run with the held pilot) the
carries into bit 6 step +0.01 mV on both sides: the same loss of about one
LSB, without going below zero. The ff step at threshold 8 and tt's in full
mode were not looked at.

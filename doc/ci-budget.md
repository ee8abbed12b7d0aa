# CI budget

CI runs on a machine that may have only 2 cores and must finish within
120 minutes, so the whole sign-off (`make test`) is budgeted in core-minutes
of CPU: user and system time of every process it starts. `.ci/run` prints
that figure at its end (tools/cputime.py), with a table of each bench's CPU
time from the `cpu_s = X` line that every deck prints at its end
(tools/deck_cpu.py, summed by tools/cpu_table.py).

## Budget by bench

| bench | what runs in CI | budget, core-minutes |
|---|---|---|
| offset | 40 mismatch samples at each of 5 corners, at most 15 s each | 50 |
| mac | 5 corners at 100 MHz and 5 at 200 MHz (stretch row) | 40 |
| column | 5 corners, with the logic | 30 |
| powerdown | 5 corners, with the logic | 20 |
| trim | 5 corners, the carries and -0 -> +0 at four levels | 15 |
| wake | 5 corners, with the logic | 10 |
| step | 5 corners | 10 |
| model, logic, flow | model bench (not built yet), Icarus bench, stock flow | 13 |
| faults | planted faults (not built yet) | 8 |
| energy, sense | tt; ss at 0 and 100 C | 4 |
| all of make test | | 200 |

## Measured

The CI run of commit 5b62065 (`.ci/run` on a clean clone with an empty HOME,
8 cores, 53 minutes): make test used 310.8 core-minutes; by bench, from each
run's `cpu_s` line (printed by .ci/run, tools/cpu_table.py):

| bench | runs | core-minutes | budget |
|---|---|---|---|
| column | 5 | 91.7 (ss alone about 40) | 30 |
| mac | 10 | 64.1 (5 at 100 MHz, 5 at 200 MHz for the stretch row) | 40 |
| powerdown | 5 | 53.8 | 20 |
| offset | 200 | 48.3 | 50 |
| wake | 5 | 23.9 (with the step pilot) | 10 |
| trim | 5 | 14.0 | 15 |
| step | 5 | 10.2 | 10 |
| energy | 1 | 1.3 | 2 |
| sense | 2 | 0.3 | 2 |
| all decks | 238 | 307.6 | |
| make test | | 310.8 | 200 |

On a 2-core machine that is about 155 minutes, over the 120-minute limit of
a CI run: the figure stands in signoff/pending (ci_cpu). The largest lines
are the whole-column benches with the logic in d_cosim, which runs with
trtol = 1 (doc/failures.md 25), the column at ss alone about 40 minutes, and
the mac bench's 200 MHz runs.

## After the bench changes (branch cpu)

What changed in the decks (benches/gen_benches.py), none of it in the
circuit; every figure below is from the schematic:

- Check loops: a low Y that reads a few millivolts below ground was taken
  for the -1 left by a failed measure and counted as wrong. Only a value
  below -0.5 V is taken for a failed measure now. Recounted from the logged
  samples of the CI run of commit 5b62065, this alone gives, at ss: column
  0 failures (not 11), mac 0 wrong decisions (not 6) and 12 late ones (not
  16), powerdown 0 lost bits and 0 wrong decisions (not 7 and 1), wake 22
  cycles and 0 late errors (not 23 and 2); at 200 MHz, mac wrong
  decisions 12 at tt (not 17), 9 at ss (not 12), 9 at fs (not 16), 12 at
  sf and 6 at ff as before.
- Solver: the decks with the logic in d_cosim set `xtrtol=7` (ngspice
  otherwise cuts trtol to 1), and the mac deck drops its `trtol=1`. Two
  isolated step pilots hold the step through the places where trtol 7 alone
  stopped with a too small time step: the latch's regeneration (as in the
  wake deck before) and, in the decks that wake from power-down, the replica
  window from the detector's trip to SAE (the column deck stopped there at
  tt, 288 ns, and at ff, 448 ns).
- column: the calibration after reset release and the read-back before
  power-down are gone (the wake-up after power-down runs the same searches
  and the read-back after it the same reads); 64 cycles in place of 103.
  RECAL stays, after the wake-up.
- powerdown: the current is taken from 460 ns into power-down, not from
  2.3 us (2.7 us of simulated time down to 1.1 us).

Scratch `signoff sim` runs of the commits named, on the 8-core machine with
other simulations running beside them, each `cpu_s`:

| bench, commit of the deck | tt | ss | ff | figures against the CI run of 5b62065 |
|---|---|---|---|---|
| column, 1c1cf02 | 316.6 | 360.9 | 390.9 | failures 0, 0, 0 (CI run: 0, 11 from the check loop, stopped at 1.06 us at ff); Y at 0.95 of each read-back and MAC cycle on the same side as in the CI run's cycles after the wake-up, at tt and ss, and at ff as in the same deck without RECAL (3d4fcb6); at sf 405.6 s, failures 0, every sample of Y as in the CI run's cycles after the wake-up |
| mac 100 MHz, 850aa00 | 193.6 | 203.1 | 219.8 | every sample of Y on the same side at tt, ss and ff; wrong 0, 0, 0; late 0, 12, 0 (recounted: 0, 12, 0); tie_offset_mv 0.347, 0.661, 0.869 (0.360, 0.566, 1.086) |
| mac 200 MHz, 850aa00 | 182.2 | 128.0 | 208.5 | tt and ss: every sample the same (wrong 12 and 9); ff: 12 wrong, not 6: six samples of Y at 0.95 of the cycle caught mid-rise (0.33-0.41 V, 0.69-0.96 V in the CI run) |
| powerdown, 3d4fcb6 | 272.5 | 246.5 | 293.3 | lost_bits 0, wrong_decisions 0, pd_entry_low_v -0.045, -0.040, -0.046 V (-0.045, -0.040, -0.047); idd_na 0.80, 0.27, 52.19 (0.57, 0.089, 52.49) and drift 9.1, 25, -0.5 % from the shorter power-down |
| powerdown, 1c1cf02 | 287.9 | 301.2 | 317.1 | the same figures as 3d4fcb6 at tt, ss and ff to three digits |
| wake, 3d4fcb6 | 167.3 | 173.8 | | cycles 22, 22, late_errors 0, 0, VDDV at release 0.889, 0.997 mV (the same) |
| wake, 1c1cf02 | 151.9 | 190.6 | 209.2 | the same: cycles 22, 22, 22, late_errors 0, 0, 0, VDDV at release 0.889, 0.997, 1.041 mV; at ff every sample of Y as in the CI run |

What trtol 7 moves: the time at which Y rises, by some tens of
picoseconds, where the latch resolves a small input. Where Y rises right at
a sampling point, the sample lands on the other side of half the supply: at
ss, Y read 1 ns before CLK falls (0.9 of the cycle, a figure the column deck
does not print) was mid-rise, near 0.5 V, in the CI run and still low with
trtol 7; at ff and 200 MHz, six decisions read at 0.95 of the cycle were
0.69-0.96 V in the CI run and 0.33-0.41 V with trtol 7. No printed figure
of a row at 100 MHz moved at tt, ss or ff; the stretch row decision_200mhz
did at ff (6 to 12).

The powerdown deck with trtol 7 and the pilot but the former 2.5 us
power-down (not committed) printed at tt every figure of the CI run to four
digits (idd_na 0.56988, drift 0.556 %) in 353.6 s. The column deck with
trtol 7 and the latch's pilot but its former 103 cycles printed the same
Y at 0.95 of every cycle as the CI run at tt (516.7 s) and ss (562.0 s).

Expected CPU of make test from these runs, with the decks of 1c1cf02 (sf
and fs taken as the mean of the measured corners; step, offset, trim,
energy, sense and the rest as in the CI run):

| bench | runs | core-minutes | budget |
|---|---|---|---|
| column | 5 | 30.7 | 30 |
| mac | 10 | 31.5 | 40 |
| powerdown | 5 | 25.2 | 20 |
| offset | 200 | 48.3 | 50 |
| wake | 5 | 15.3 | 10 |
| trim | 5 | 14.0 | 15 |
| step | 5 | 10.2 (sf stopped at 1.4 ns; about 12.7 if it runs through) | 10 |
| energy, sense | 3 | 1.6 | 4 |
| logic, flow, build, pytest | | about 3 | 13 |
| make test | | about 180 | 200 |

On a 2-core machine that is about 90 minutes if the two cores are kept
busy, within the 120-minute limit; powerdown and wake stay above their own
budgets (by 5.2 and 5.3 core-minutes) and column just above (0.7), mac
below its own by 8.5.

Not measured: column at fs; mac, powerdown and wake at sf and fs. A too small
time step in a deck with trtol 7 is a matter of where the steps fall: the column deck of
32261e4 (latch pilot only) ran at ss and stopped at tt, the 45-cycle deck
of 3d4fcb6 ran at ss and ff, and that of e3dc0fa (window pilot off once
DONE had risen) ran at tt and ss and stopped at ff; a corner not run may
still stop.

## Measured in the full run of commit ff2f8b8

`signoff run signoff/onecim.toml` of commit ff2f8b8 on the 8-core machine
(27 minutes wall, with the drawn core's layout rules read from the GDS of
commit 1d17a22), each run's `cpu_s` summed by tools/cpu_table.py:

| bench | runs | core-minutes | budget |
|---|---|---|---|
| offset | 200 | 46.0 | 50 |
| mac | 10 | 38.2 | 40 |
| column | 5 | 33.8 | 30 |
| powerdown | 5 | 24.0 | 20 |
| wake | 5 | 15.7 | 10 |
| trim | 5 | 13.4 | 15 |
| step | 5 | 13.2 | 10 |
| energy | 1 | 1.1 | 2 |
| sense | 4 | 0.5 | 2 |
| all decks | 240 | 185.9 | |

With the drawn core's sign-off (`make core`, about 2 core-minutes in the
core run of commit 1d17a22), the logic, the flow, the build and pytest
(about 3 in the CI run of commit 5b62065), make test comes to about 191
core-minutes, inside the 200 of the budget; .ci/run prints the measured
figure at its end. Column, powerdown, wake and step are over their own
shares (by 3.8, 4.0, 5.7 and 3.2 core-minutes), mac, offset and trim under
theirs; the planted faults (8 in the split) took under a minute.

## CI run of commit fa2bcad

`.ci/run` on a clean clone of commit fa2bcad with an empty HOME (8 cores):
make test exit 0, SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the
column (only energy and model_bitline failed, both pending), 1658 s
elapsed, 194.4 core-minutes of CPU for make test, inside the 200 of the
budget. By bench (each run's `cpu_s`): offset 47.5, mac 38.8, column 32.3,
powerdown 26.5, step 15.2, wake 15.0, trim 13.0, energy 0.9, sense 0.5;
all decks 189.9. On a 2-core machine that is about 97 minutes of CPU a
core, inside the 120-minute limit if the two cores stay busy; it was not
run on 2 cores.

## CI run of commit e6fc9cd

The same `.ci/run` on a clean clone of commit e6fc9cd (READY read just
before CLK rises, the balanced hold nodes of the drawn amplifier), run
while eight simulations of the crossings ran beside it on the same 8 cores:
make test exit 0, SIGNOFF PASS for the drawn core, SIGNOFF OPEN for the
column (energy and model_bitline), 3198 s elapsed, 211.3 core-minutes:
offset 53.5, mac 41.0, column 35.5, powerdown 26.7, wake 17.1, trim 15.7,
step 14.5, energy 1.4, sense 0.5; all decks 206.0. The decks are those of
fa2bcad but for READY's read point, so most of the 17 core-minutes more
than that run are likely the loaded machine (by bench, -5 to +21 % against that run: step fell, trim rose most); not tested on an idle machine.
Above 200 the figure stands in signoff/pending (ci_cpu).

## CI run of commit c7cc15f

The same `.ci/run` on a clean clone of commit c7cc15f (READY's read point
one constant; the decks byte for byte those of e6fc9cd) on an idle 8-core
machine: make test exit 0, SIGNOFF PASS for the drawn core, SIGNOFF OPEN for
the column (energy and model_bitline), 1440 s elapsed, 177.1 core-minutes of
CPU for make test, inside the 200 of the budget. The 211.3 of e6fc9cd was
the loaded machine, and the ci_cpu row was removed from signoff/pending.

## Full run of commit f81266a: the drawn leaves

From this commit every bench simulates the drawn precharge and amplifier
(doc/extraction.md), and the cell's read device is folded into four series
devices (three more transistors and nodes a cell and a replica stack). The
full run (`signoff run signoff/onecim.toml`, 8 cores, 36 minutes for the
spec check) took, by each run's `cpu_s` (tools/cpu_table.py):

| bench | runs | core-minutes | budget |
|---|---|---|---|
| offset | 200 | 51.9 | 50 |
| column | 5 | 50.4 | 30 |
| mac | 10 | 43.5 | 40 |
| powerdown | 5 | 34.4 | 20 |
| wake | 5 | 23.9 | 10 |
| step | 5 | 17.5 | 10 |
| trim | 5 | 15.7 | 15 |
| energy | 1 | 1.4 | 2 |
| sense | 4 | 0.6 | 2 |
| all decks | 240 | 239.3 | |

Before them (full run of ff2f8b8) the decks took 185.9. The share of the
drawn leaves' wiring and of the folded cell in the rise was not measured
apart. Without merging the amplifier's units (make pex) an offset sample
alone took 80 s (doc/extraction.md). make test comes to about 245
core-minutes, over the 200 of the budget: pending (ci_cpu). On a 2-core
machine that is about 123 minutes if both cores stay busy, over the
120-minute limit; it was not run on 2 cores. The offset deck's second pilot
window (two sf samples stopped without it) adds about 3 % to its runs.

## CI run of commit 3c2b5cc

`.ci/run` on a clean clone of commit 3c2b5cc (the drawn leaves in every
bench, the offset deck's second pilot window) with an empty HOME, 8 cores:
make test exit 0, SIGNOFF PASS for the drawn core, SIGNOFF OPEN for the
column (step15, offset_residual, trim_range, trim_step, energy,
model_bitline and tie_offset failed, all pending), 2118 s elapsed, 239.7
core-minutes of CPU for make test. By bench: offset 58.2, column 44.4, mac
41.4, powerdown 34.0, wake 21.2, step 17.4, trim 16.2, energy 1.5, sense
0.5; all decks 234.9. Over the 200 of the budget: pending (ci_cpu).

## CI run of commit 7072a07

`.ci/run` on a clean clone of commit 7072a07 with an empty HOME, 8 cores:
make test exit 0, SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the
column with the same failures as in the run of 3c2b5cc, all pending,
2655 s elapsed, 295.5 core-minutes of CPU for make test. By bench: offset
75.2, column 53.7, mac 47.5, powerdown 41.6, wake 25.7, trim 22.1, step
20.9, energy 1.8, sense 0.8; all decks 289.2. Between 965c00f (233.7
core-minutes, decks 228.9, in its CI run) and 7072a07 no deck, cell,
netlist or script that a deck runs changed (the commits between change
documents, comments and the include of signoff/core.toml), so the rise is
the machine's and the run's (see the next run): each deck took 15 to 36 %
more CPU than in the run of 3c2b5cc, the last whose table by bench is recorded here, whose
decks 965c00f changed only by a pex_merge rewrite that wrote build/pex the
same line for line. At this rate make test is about 148 minutes on 2 cores if both
stay busy, over the 120-minute limit: pending (ci_cpu).

The CI run of commit 41fa45f (a text change after 7072a07) on the same
machine, the same way: the same verdicts and failing figures, 3039 s
elapsed, 345.8 core-minutes for make test, 17 % more than the run before it
with the same decks. By bench: offset 86.1, column 64.5, mac 57.5,
powerdown 48.9, wake 28.9, trim 26.1, step 24.1, energy 2.0, sense 0.8; all
decks 338.9. CPU time is not a repeatable measure of these decks from one
run to the next here; on 2 cores this run's rate is about 173 minutes.

# Crossings of the specification's ranges

`make crossings` (tools/crossings.sh, configuration benches/crossings.toml,
outside CI) runs each block's shortest bench at ss, 0 C, 1.32 V and at ff,
100 C, 1.08 V (sense, trim, step, wake), the step with mos ss against cap bcs
and mos ff against cap wcs (design review R7), and one evaluation (mac1) at
thresholds 2, 8 and 14 with counts one below and one above at every process
corner, at both supply ends and both temperature ends (120 runs of mac1, each
with the logic in d_cosim).

## Recorded

The block part of `make crossings` (its first two loops: sense, trim, step
and wake at the two crossings, and the two step runs of R7) was run on
commit 96dba5d (the same commands as tools/crossings.sh, one after another;
schematic). Every block worked at every crossing: no run stopped, no wrong
decision, no late or unresolved read.

| crossing | sense delay, 20 mV | trim: largest step, LSB (all four levels) | step bench: step15, smallest step, level16 (over Vth) | wake |
|---|---|---|---|---|
| ss, 0 C, 1.32 V | 0.600 ns | 1.17 mV, 0.60-0.64 mV; 2 non-monotonic steps at the read level | 23.29 mV, 23.14 mV, 0.992 V (0.613 V); 0 failures | 23 cycles, 0 late |
| ff, 100 C, 1.08 V | 0.644 ns | 0.92 mV, 0.53-0.56 mV | 17.00 mV, 16.51 mV, 0.843 V (0.659 V); 0 failures | 23 cycles, 0 late |
| mos ss, cap bcs (1.08 V, 0 C) | | | 22.46 mV, 22.25 mV, 0.755 V (0.376 V); 0 failures | |
| mos ff, cap wcs (1.32 V, 100 C) | | | 18.10 mV, 18.04 mV, 1.067 V (0.883 V); 0 failures | |

The step at ff, 100 C, 1.08 V (17.0 mV) is below the 20 mV that the
specification sets at ss; the rows that bear on it there are the decisions
of mac1 at the crossings, which were not run.

The mac1 part (one evaluation after the wake-up calibration, thresholds 2,
8 and 14 with counts one below and one above, each process corner at 1.08
and 1.32 V and at 0 and 100 C) was run on commit 9045f16 with the same
commands as tools/crossings.sh: all 120 runs decided right, at every
process corner, threshold, count, supply end and temperature end. They all
print not_ready = 1: that deck read
READY 0.5 ns into the evaluation cycle, before the logic's 1 ns output
delay had passed (doc/failures.md 61; READY is high before the evaluation's
CLK rises); the decisions are not affected. About 3 minutes of CPU a run
(about 400 core-minutes for the 120).

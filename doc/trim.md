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

The same full mode at ss (1.08 V, 0 C) stopped with a too small time step
at 6.2 us, node pcb, and gave no figure; the CI mode at ss runs through.

LSB of the tt run: 0.567 (read level), 0.579, 0.602 and 0.600 mV (thresholds
2, 8, 14). At the read level and threshold 2 the largest step is not at a
carry, so the CI mode (carries and -0 -> +0 only) reads a largest step
below the true one there (0.95 against 1.33 mV); both are inside the
specification's 2.5 mV. The three non-monotonic steps at each of those two
levels were not looked at on the waveforms.

Not run yet: the full mode at sf and fs; at ss it stopped (above). The CI mode at
tt, ss and ff (trim bench, commit 0e4ee59) gave LSB 0.57-0.95 mV and a
largest step of 0.92 mV (the two-unit -0 -> +0 step), 1.67 mV at threshold
14 at ss, with one non-monotonic step at the read level at ff.

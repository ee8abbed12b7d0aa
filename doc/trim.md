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

Not run yet: the full mode at the read level and thresholds 2 and 8, and at
the other corners (about 30 minutes of CPU a level at tt). The CI mode at
tt, ss and ff (trim bench, commit 0e4ee59) gave LSB 0.57-0.95 mV and a
largest step of 0.92 mV (the two-unit -0 -> +0 step), 1.67 mV at threshold
14 at ss, with one non-monotonic step at the read level at ff.

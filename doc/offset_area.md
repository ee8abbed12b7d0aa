# Sense amplifier: input pair area from Monte Carlo

The untrimmed offset of the sense amplifier (cells/senseamp.sch) against the
area of its input pair, and the area chosen. All figures are from the
schematic (leaf cells netlisted from xschem), mismatch from the kit's
mismatch models with signoff's fixed seeds (samples 1 to 40), printed by
benches/offset.sp: `untrimmed_mv` is the trip point at threshold 14 before
trim, sigma is the sample standard deviation of 40 samples (as signoff's
`offset_untrimmed` row prints it), `residual_mv` the worst residual after the
bench's calibration at thresholds 2, 8 and 14, `range14_mv` the trip of the
full code of the correcting side less the untrimmed trip.

## Pair area at tt

Commit 3def8e4 (latch NMOS 3u/0.5u, trim coupling capacitor CS 2.3u, SAE to
the tail in two inverters), the pair's width set by `SA_PAIR_W` (um) when the
schematic is typed out, length 0.26u in every row. Each row's command, from
the worktree's root:

    SA_PAIR_W=W python3 cells/senseamp_sch.py && make build
    signoff sim signoff/onecim.toml offset --corner tt --samples 40

| pair W/L | area each | sigma untrimmed | mean | worst residual | 3 sigma / range | mean range14 |
|---|---|---|---|---|---|---|
| 4u/0.26u | 1.04 um2 | 9.22 mV | 1.28 mV | 4.5 mV | 0.54 | 54.1 mV |
| 8u/0.26u | 2.08 um2 | 8.10 mV (39 samples) | 1.01 mV | 1.5 mV | - | 49.4 mV |
| 16u/0.26u | 4.16 um2 | 5.86 mV | 0.83 mV | 3.5 mV | 0.45 | 40.9 mV |

In the 8u run sample 14 stopped at 1.53 ns with a too small time step on node
pcb: the SR latch fell over from its balanced operating point in the first
cycle, where the bench has no step pilot. The benches now start the SR latch
at Y = 0 (`.ic`), and no run has stopped since; the sigma of that row is over
the other 39 samples (computed from their `untrimmed_mv`).

The pair's own threshold mismatch (3.9 mV um per device) gives 5.4, 3.8 and
2.7 mV of sigma at the three areas; the rest is mostly the latch NMOS, whose
mismatch reaches the input x0.6 at threshold 14 and x1.7 at threshold 2
(scratch sensitivity runs, tt: 10 mV on one latch gate against 10 mV on one
pair gate). So the sigma falls more slowly than the pair's share.

## Area chosen

16u/0.26u (4.16 um2 a device): the only area of the three under 8 mV at tt
with margin for the other corners. 8u/0.26u sits at the target at tt.

## The chosen area at the corners

Pair 16u/0.26u with the rest of the amplifier as in commit adc258d (SAE to
the tail in four inverters, trim bank of single-finger units, CS 3.2u); the
benches of the commit named in each row:

    signoff sim signoff/onecim.toml offset --corner C --samples 40

| corner | benches | sigma untrimmed | mean | worst residual | 3 sigma / range | range14 | LSB at threshold 14 |
|---|---|---|---|---|---|---|---|
| tt | e822d5a | 6.45 mV | 0.68 mV | 1.5 mV | 0.23 | 86.7-92.1 mV | 0.68-0.72 mV |
| ss | 3cbf2ea | 8.38 mV | 1.69 mV | 12.5 mV (5 samples over 8 mV, all at threshold 14) | 0.22 | 115-127 mV | 0.90-0.99 mV |
| ff | b404dd5 | 14.9 mV | 1.12 mV | 4.5 mV | 0.50 | 88.7-96.6 mV | 0.69-0.76 mV |
| sf | e822d5a | 4.88 mV | 0.67 mV | 3.5 mV | 0.18 | 84.8-91.1 mV | 0.66-0.71 mV |
| fs | e822d5a | 7.81 mV | 1.05 mV | 6.5 mV | 0.27 | 88.6-96.2 mV | 0.69-0.75 mV |

The target of 8 mV sigma is met at tt, sf and fs, missed slightly at ss and by
almost two at ff; the residual after trim is within 8 mV at every corner but
ss (threshold 14, see below), and trim_range within +-1 at every corner.

At ff (threshold 14 is 0.956 V) and at threshold 2 everywhere the pair works
at a large overdrive, its drains fall within about 100 ps, and the latch
NMOS's mismatch reaches the input with a gain above one: the offset at
threshold 2 is about 2.3 times that at threshold 14. The trim covers it (CS
3.2u); sigma at ff does not meet 8 mV.

At ss the residual misses at threshold 14 only. There the precharge block's
input switches (0.3u/0.6u transmission gates, the PMOS alone conducting, about
0.15 V of overdrive) settle the amplifier's inputs slowly: 1.6 ns after the
bitlines settle, INP still sits 29 mV above RBL, and in sample 10 the held
difference at d = 0 is -8.4 mV in a read (RBL -> INP) against -0.6 mV in
calibration (RBLR -> INP), which the calibration cannot see. With 0.7 ns more
settling the same sample's held difference fell to -5.6 mV and its residual
from 12.5 to 7.5 mV (scratch, offset deck with TRK and SAE 0.7 ns later).

With CS 2.3u (commit ea3cbda, benches with 10 ps edges on the trim lines)
the same runs gave sigma 6.08 mV at tt (worst residual 1.5 mV, range +-56 mV),
6.71 mV at ss (worst residual 9.5 mV at threshold 14) and 13.9 mV at ff (two
samples beyond the range at threshold 2); CS 3.2u answers the last.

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

From the full run of commit 738d6cd (`signoff run signoff/onecim.toml`, 8
cores, schematic), by bench, from each run's `cpu_s` line where the deck
printed one (tools/cpu_table.py); the offset, trim and sense decks of that
commit did not print it yet, so their lines are estimates from the offset
bench's own wall time a sample (eight at once on eight cores) and from
single runs at one corner:

| bench | runs | core-minutes | budget |
|---|---|---|---|
| mac | 10 | 72.1 | 40 |
| column | 5 | about 80 (ss 39.7) | 30 |
| powerdown | 5 | about 55 (ss ran past 20 minutes) | 20 |
| offset | 200 | about 51 (median 14.6-15.6 s a sample) | 50 |
| wake | 5 | 29.5 (with the step pilot, wake runs) | 10 |
| trim | 5 | about 14 (about 170 s a corner) | 15 |
| step | 5 | 12.4 | 10 |
| energy | 1 | 1.6 | 2 |
| sense | 2 | under 1 | 2 |
| logic, flow | 1 each | a few | 13 |
| all of signoff run | | 346 (user time of the run) | 200 |

The figure stands in signoff/pending (ci_cpu). The largest lines are the
whole-column benches with the logic in d_cosim (trtol = 1, doc/failures.md
25) and the mac bench's 200 MHz runs (the stretch row decision_200mhz).

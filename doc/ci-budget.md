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

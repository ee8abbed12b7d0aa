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


"""CPU time by bench of a signoff run, from the runs' own `cpu_s = X` lines.

    python3 tools/cpu_table.py build/signoff/onecim

Every deck ends by printing the CPU time of its ngspice process
(tools/deck_cpu.py); this sums those lines over the run folders
(.../spec/BENCH/RUN/run.log) by bench and prints a Markdown table: runs,
core-minutes, and the budget of doc/ci-budget.md. A run folder without the
line is counted as `unread` (a run that stopped before its end, or a command
bench, whose time only the total of .ci/run holds).
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

# core-minutes a bench may use in CI (architecture, revised budgets)
BUDGET = {"offset": 50, "mac": 40, "column": 30, "powerdown": 20, "trim": 15,
          "wake": 10, "step": 10, "mac1": 0, "energy": 2, "sense": 2}


def main(argv):
    if len(argv) != 2 or not Path(argv[1]).is_dir():
        print(__doc__, file=sys.stderr)
        return 2
    runs, secs, unread = defaultdict(int), defaultdict(float), defaultdict(int)
    for log in sorted(Path(argv[1]).glob("**/spec/*/*/run.log")):
        bench = log.parent.parent.name
        runs[bench] += 1
        m = re.findall(r"^cpu_s = ([0-9.]+)\s*$", log.read_text(errors="replace"), re.M)
        if m:
            secs[bench] += float(m[-1])
        else:
            unread[bench] += 1
    if not runs:
        print(f"cpu_table: no run folders under {argv[1]}", file=sys.stderr)
        return 1
    print("| bench | runs | core-minutes | budget | runs without a CPU line |")
    print("|---|---|---|---|---|")
    for b in sorted(runs, key=lambda b: -secs[b]):
        print(f"| {b} | {runs[b]} | {secs[b] / 60:.1f} | {BUDGET.get(b, '-')} | {unread[b]} |")
    print(f"| all decks | {sum(runs.values())} | {sum(secs.values()) / 60:.1f} | 200 with the rest | "
          f"{sum(unread.values())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Run a command and print the CPU time of it and all its children.

    python3 tools/cputime.py OUT COMMAND [ARGS...]

Runs COMMAND, waits for it, and writes to OUT (and prints) one line:
`cpu_core_minutes = X` (user + system time of every process it started and
waited for, in minutes of one core). Exits with the command's own status.
"""
import resource
import subprocess
import sys


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    status = subprocess.call(argv[2:])
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    line = f"cpu_core_minutes = {(r.ru_utime + r.ru_stime) / 60:.1f}"
    with open(argv[1], "w") as f:
        f.write(line + "\n")
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))

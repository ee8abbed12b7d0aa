"""Print the CPU time of the ngspice run that calls this (`cpu_s = X`).

A deck's .control block ends with `shell python3 $ROOT/tools/deck_cpu.py`:
ngspice runs it through a shell, so this walks up its parent processes to the
nearest one named ngspice and reads that process's user + system time from
/proc. Prints nothing and exits 1 when no ngspice parent is found.
"""
import os
import sys


def stat(pid):
    with open(f"/proc/{pid}/stat") as f:
        text = f.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    # fields after the name: state ppid ... utime (12th) stime (13th)
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    pid = os.getppid()
    for _ in range(8):
        try:
            name, ppid, ticks = stat(pid)
        except (OSError, ValueError, IndexError):
            break
        if name.startswith("ngspice"):
            print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.1f}")
            return 0
        pid = ppid
    print("deck_cpu: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())

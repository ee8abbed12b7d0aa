"""Result of one evaluation on transistors (make mac).

    mac_result.py --check COUNT THRESH   refuses values out of range (exit 2)
    mac_result.py LOG STATUS             reads signoff's output of the mac1 bench

With a log, prints each figure of the bench once, with its meaning (the
measures that signoff lists beside them are left out), and ends
with one plain line: the decision, the expected one, and PASS or FAIL. Exits
1 on a wrong decision, a tie, a failed or stopped run, or a log without the
bench's figures.
"""
import re
import sys

MEANING = {
    "y_volts": "Y, V, read 0.5 ns before CLK falls",
    "decision": "Y read as a logic level (1: count > threshold)",
    "expected": "1 when count > threshold",
    "not_ready": "1 when READY was still low at the evaluation",
    "wrong_decisions": "1 when the decision is not the expected one",
    "cpu_s": "CPU seconds of the simulation",
}


def check(count, thresh):
    try:
        c, t = int(count), int(thresh)
    except ValueError:
        return f"COUNT and THRESH must be whole numbers, not {count!r} and {thresh!r}"
    if not 0 <= c <= 16:
        return f"COUNT={c} is outside 0..16 (the column has 16 rows)"
    if not 0 <= t <= 15:
        return f"THRESH={t} is outside 0..15 (the reference column stores 0..15)"
    if c == t:
        return f"COUNT={c} equals THRESH: a tie, whose decision is not defined"
    return None


def figures(log):
    """name -> value of the mac1 bench's line `mac1 ...: a=1, b=2`."""
    for line in log.splitlines():
        if line.startswith("mac1 ") and ": " in line:
            pairs = re.findall(r"([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+)", line.split(": ", 1)[1])
            if pairs:
                return line.split(": ", 1)[0], {k: float(v) for k, v in pairs}
    return None, {}


def main(argv):
    if len(argv) == 4 and argv[1] == "--check":
        err = check(argv[2], argv[3])
        if err:
            print(f"make mac: {err}", file=sys.stderr)
            return 2
        return 0
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    path, status = argv[1], argv[2]
    try:
        log = open(path).read()
    except OSError as e:
        print(f"make mac: {e}", file=sys.stderr)
        return 1
    where, f = figures(log)
    missing = [k for k in ("decision", "expected", "wrong_decisions") if k not in f]
    if status != "0" or missing:
        print(log[-3000:])
        why = f"signoff exited {status}" if status != "0" else f"no {', '.join(missing)} in its output"
        print(f"decision -, expected -: FAIL ({why})")
        return 1
    print(where)
    # the bench's own figures, once each (signoff also lists its measures)
    for k in MEANING:
        if k in f:
            print(f"  {k} = {f[k]:g}    ({MEANING[k]})")
    ok = f["wrong_decisions"] == 0 and f.get("not_ready", 0) == 0
    print(f"decision {f['decision']:g}, expected {f['expected']:g}: {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))

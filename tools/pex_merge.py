"""Reduce an extracted netlist: parallel MOS units merged, shorted dummies dropped.

Usage: python3 tools/pex_merge.py IN.spice OUT.spice (doc/extraction.md).
"""
import re
import sys

PARAMS = ("ad", "pd", "as", "ps")
# a device written source first: its junction parameters trade places
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parse_device(line):
    """(name, nets, model, parameters) of an instance line."""
    t = line.split()
    k = next((i for i, x in enumerate(t) if "=" in x), len(t))
    if k < 3:
        raise ValueError("instance line without nets and a model: %s" % line)
    name, nets, model = t[0], tuple(t[1:k - 1]), t[k - 1]
    p = {}
    for kv in t[k:]:
        if "=" not in kv:
            raise ValueError("unparsed field %r in: %s" % (kv, line))
        key, v = kv.split("=", 1)
        p[key.lower()] = v
    if "m" in p and p["m"] not in ("1", "1.0"):
        raise ValueError("device already multiplied: %s" % line)
    return name, nets, model, p


def is_mos(nets, model, p):
    return len(nets) == 4 and model.endswith("mos") and "w" in p and "l" in p


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", v)
    if not m:
        raise ValueError("unparsed number %r" % v)
    return float(m.group(1)) * SCALE[m.group(2)]


def reduce(lines):
    """Returns (output lines, devices in, devices out, dummies dropped)."""
    out, groups, order = [], {}, []
    n_in = dropped = 0
    inside = False
    for line in lines:
        s = line.strip()
        if s.lower().startswith(".subckt"):
            inside = True
            out.append(line)
            continue
        if s.lower().startswith(".ends"):
            for key in order:
                out.append(merged(key, groups[key]))
            groups, order = {}, []
            inside = False
            out.append(line)
            continue
        if s.startswith("+"):
            raise ValueError("continuation lines are not read: %s" % line)
        if inside and s[:1] in ("X", "x", "M", "m"):
            n_in += 1
            name, nets, model, p = parse_device(s)
            if not is_mos(nets, model, p):
                out.append(line)
                continue
            d, g, sn, b = nets
            if len({d, g, sn, b}) == 1:
                dropped += 1
                continue
            ds = tuple(sorted((d, sn)))
            if ds != (d, sn):
                p = {SWAP.get(k, k): v for k, v in p.items()}
            # the kit's models compute a junction that is given as 0: units
            # whose junctions Magic gave elsewhere stay apart from the rest
            zero = tuple(number(p.get(k, "0")) == 0 for k in PARAMS)
            key = (model, ds, g, b, p["w"], p["l"], zero,
                   tuple(sorted((k, v) for k, v in p.items() if k not in PARAMS + ("w", "l", "m"))))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, p))
            continue
        out.append(line)
    if inside:
        raise ValueError("no .ends after the last .subckt")
    n_out = sum(1 for line in out if line[:1] in ("X", "x", "M", "m"))
    return out, n_in, n_out, dropped


def merged(key, members):
    model, (d, s), g, b, w, l, zero, rest = key
    name = members[0][0]
    n = len(members)
    fields = ["w=%s" % w, "l=%s" % l]
    for k in PARAMS:
        vals = [number(p[k]) for _, p in members if k in p]
        if vals and len(vals) != n:
            raise ValueError("%s: %s given on some units only" % (name, k))
        if vals:
            fields.append("%s=%.6g" % (k, sum(vals) / n))
    fields += ["%s=%s" % kv for kv in rest]
    if n > 1:
        fields.append("m=%d" % n)
    return " ".join([name, d, g, s, b, model] + fields)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    try:
        with open(argv[1]) as f:
            lines = f.read().splitlines()
    except OSError as e:
        sys.stderr.write("%s\n" % e)
        return 1
    if not any(x.lower().startswith(".subckt") for x in lines):
        sys.stderr.write("%s: no .subckt\n" % argv[1])
        return 1
    try:
        out, n_in, n_out, dropped = reduce(lines)
    except ValueError as e:
        sys.stderr.write("%s: %s\n" % (argv[1], e))
        return 1
    head = "* reduced by tools/pex_merge.py from %s: %d devices, %d after merging, %d shorted dummies dropped" % (
        argv[1], n_in, n_out, dropped)
    with open(argv[2], "w") as f:
        f.write("\n".join([head] + out) + "\n")
    print("%s: %d devices -> %d (%d shorted dummies dropped)" % (argv[2], n_in, n_out, dropped))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

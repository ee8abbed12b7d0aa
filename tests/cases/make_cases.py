"""Generator of the step-measurement test cases in this folder.

Writes known waveforms of the step bench's record in ngspice's wrdata layout
(time and value of each node of onecim_meas.step_post.NODES on each row: inp,
inn, rbl, rblr, sae, pcb, vddv): 17 cycles of 10 ns. In cycle k:
- INP falls from VDD = 1.2 V between 1.0 and 2.5 ns to a known level, holds
  until 5.0 ns and returns by 5.5 ns; RBL does the same 0.3 mV k lower (a
  held node that lost 0.3 mV a count), so diff_error_mv is 0.3 mV x 16 =
  4.8 mV;
- RBLR and INN fall the same way to the count-8 level less 12.5 mV, alike;
- SAE rises at 3.0 ns and falls at 5.2 ns; PCB rises at 0.8 ns and falls at
  5.5 ns; TRK falls at 2.8 ns and rises at 5.5 ns (30 ps edges); after TRK
  has fallen RBL moves on by 5 mV, which diff_error_mv must not see;
- VDDV sits at VDD - 1 mV k, so the lowest VDDV at a window's start is
  1.184 V (count 16); the threshold probe vtn sits at 0.45 V.
The files here were written by this script: python3 tests/cases/make_cases.py
"""
from pathlib import Path

import numpy as np

VDD = 1.2
PERIOD = 10e-9
HERE = Path(__file__).parent
HELD_LOSS = 0.3e-3      # RBL below INP, a count


def known_levels():
    """Level at count k: 25 mV a count less a droop term of 0.1 mV k^2."""
    k = np.arange(17)
    return VDD - 25e-3 * k + 0.1e-3 * k ** 2


def fall(level, t0):
    return [(t0, VDD), (t0 + 1.0e-9, VDD), (t0 + 2.5e-9, level), (t0 + 5.0e-9, level),
            (t0 + 5.5e-9, VDD)]


def pulse(t0, rise, fall_, low=0.0, high=VDD):
    return [(t0, low), (t0 + rise, low), (t0 + rise + 30e-12, high), (t0 + fall_, high),
            (t0 + fall_ + 30e-12, low)]


def write(name, levels):
    ref = known_levels()[8] - 12.5e-3
    pts = {n: [] for n in ["inp", "inn", "rbl", "rblr", "sae", "pcb", "vddv", "trk", "vtn"]}
    for k, lev in enumerate(levels):
        t0 = k * PERIOD
        pts["inp"] += fall(lev, t0)
        b = lev - HELD_LOSS * k
        pts["rbl"] += [(t0, VDD), (t0 + 1.0e-9, VDD), (t0 + 2.5e-9, b), (t0 + 2.9e-9, b),
                       (t0 + 3.0e-9, b - 5e-3), (t0 + 5.0e-9, b - 5e-3), (t0 + 5.5e-9, VDD)]
        pts["trk"] += pulse(t0, 2.8e-9, 5.5e-9, low=VDD, high=0.0)
        pts["rblr"] += fall(ref, t0)
        pts["inn"] += fall(ref, t0)
        pts["sae"] += pulse(t0, 3.0e-9, 5.2e-9)
        pts["pcb"] += pulse(t0, 0.8e-9, 5.5e-9)
        pts["vddv"] += [(t0, VDD - 1e-3 * k), (t0 + PERIOD - 1e-12, VDD - 1e-3 * k)]
        pts["vtn"] += [(t0, 0.45), (t0 + PERIOD - 1e-12, 0.45)]
    # rows at the corners of all piecewise-linear signals: exact under linear
    # interpolation, and small
    t = np.unique(np.round([p[0] for v in pts.values() for p in v], 15))
    cols = [np.interp(t, *zip(*v)) for v in pts.values()]
    with open(HERE / name, "w") as f:
        for i, ti in enumerate(t):
            f.write("".join(f" {ti:.6e} {c[i]:.6e}" for c in cols) + "\n")


if __name__ == "__main__":
    lv = known_levels()
    write("step_ramp.dat", lv)
    write("step_flipped.dat", 2 * VDD - 0.5 - lv)  # rises with count

"""Generator of the step-measurement test cases in this folder.

Writes known bitline ramps in ngspice's wrdata layout (time, v(inp), time,
v(sae) on each row): 17 cycles of 10 ns; the bitline falls from VDD = 1.2 V
between 1.0 and 2.5 ns to a known level, holds until 5.0 ns and returns by
5.5 ns; SAE rises at 3.0 ns and falls at 5.2 ns (30 ps edges). The files here
were written by this script: python3 tests/cases/make_cases.py
"""
from pathlib import Path

import numpy as np

VDD = 1.2
PERIOD = 10e-9
HERE = Path(__file__).parent


def known_levels():
    """Level at count k: 25 mV a count less a droop term of 0.1 mV k^2."""
    k = np.arange(17)
    return VDD - 25e-3 * k + 0.1e-3 * k ** 2


def cycle_points(level, t0):
    bl = [(t0, VDD), (t0 + 1.0e-9, VDD), (t0 + 2.5e-9, level), (t0 + 5.0e-9, level),
          (t0 + 5.5e-9, VDD)]
    sae = [(t0, 0.0), (t0 + 3.0e-9, 0.0), (t0 + 3.03e-9, VDD), (t0 + 5.2e-9, VDD),
           (t0 + 5.23e-9, 0.0)]
    return bl, sae


def write(name, levels):
    bl_pts, sae_pts = [], []
    for k, lev in enumerate(levels):
        b, s = cycle_points(lev, k * PERIOD)
        bl_pts += b
        sae_pts += s
    # rows at the corners of both piecewise-linear signals: exact under
    # linear interpolation, and small
    t = np.unique(np.round([p[0] for p in bl_pts + sae_pts], 15))
    bl = np.interp(t, *zip(*bl_pts))
    sae = np.interp(t, *zip(*sae_pts))
    with open(HERE / name, "w") as f:
        for ti, bi, si in zip(t, bl, sae):
            f.write(f" {ti:.6e} {bi:.6e} {ti:.6e} {si:.6e}\n")


if __name__ == "__main__":
    lv = known_levels()
    write("step_ramp.dat", lv)
    write("step_flipped.dat", 2 * VDD - 0.5 - lv)  # rises with count

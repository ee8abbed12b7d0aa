"""Post-processing of the step bench: prints its figures as `name = number`.

Reads step.dat, which benches/step.sp writes with `wrdata step.dat` of the
nodes in NODES (amplifier inputs INP and INN, bitlines RBL and RBLR, SAE, PCB
VDDV and TRK of the column top, and the bench's threshold probe vtn) in the run
folder ($SIGNOFF_DIR), and the
corner's supply from $SIGNOFF_VDD. Exits non-zero when either is missing or
garbled, or the bitline does not fall with count.

Figures, counts 0..16 against threshold 8, one cycle each:
- vblK_mv, step1_mv, step15_mv, min_step_mv, droop15_mv: INP when SAE rises
  (50 % of the supply), as in onecim_meas.step;
- level16_v: INP at count 16 when SAE rises (the lowest held level);
  vth_v, the threshold probe's level (vtn, a constant-current lv NMOS
  threshold beside the macro) at that time, and level16_over_vth_v;
- held_diff_mv_K and bl_diff_mv_K (K = 1, 8, 15): INN - INP as SAE starts to
  rise (10 % of the supply), what the amplifier holds, and RBLR - RBL as TRK
  falls through 50 %, when the input switches open and the bitlines' levels
  are sampled; diff_error_mv, the largest |held - bitline| over all counts;
- vddv_start_v, rbl_start_v, rblr_start_v: the lowest VDDV, RBL and RBLR at a
  window's start (PCB rising through 50 %), and vddv_sae_v, the lowest VDDV as
  SAE rises.
"""
import os
import sys
from pathlib import Path

import numpy as np

from .step import figures, levels_at_sae
from .wave import WaveformError, crossings, read_wrdata, value_at

COUNTS = 17  # counts 0..16, one cycle each
NODES = ["inp", "inn", "rbl", "rblr", "sae", "pcb", "vddv", "trk", "vtn"]


def edges(w, name, vdd, frac, edge="rise", counts=COUNTS):
    """The counts crossings of name through frac of the supply, rising or falling."""
    t, v = w[name]
    e = crossings(t, v, frac * vdd, edge)
    if len(e) != counts:
        raise WaveformError(f"{len(e)} {edge} edges of {name} at {frac:g} of the supply, "
                            f"expected {counts}")
    return e


def at(w, name, ts):
    return value_at(*w[name], ts)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("step_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        w = read_wrdata(run_dir / "step.dat", NODES)
        levels = levels_at_sae(*w["inp"], *w["sae"], vdd, COUNTS)
        fig = figures(levels)
        t_sae = edges(w, "sae", vdd, 0.1)
        held = at(w, "inn", t_sae) - at(w, "inp", t_sae)
        t_trk = edges(w, "trk", vdd, 0.5, "fall")
        bl = at(w, "rblr", t_trk) - at(w, "rbl", t_trk)
        t_pcb = edges(w, "pcb", vdd, 0.5)
        t_sae50 = edges(w, "sae", vdd, 0.5)
    except (WaveformError, ValueError) as e:
        print(f"step_post: {e}", file=sys.stderr)
        return 2
    for k, v in enumerate(levels):
        print(f"vbl{k}_mv = {1e3 * v:.3f}")
    for name, value in fig.items():
        print(f"{name} = {value:.3f}")
    vth = float(at(w, "vtn", t_sae50[16:17])[0])
    print(f"level16_v = {levels[16]:.4f}")
    print(f"vth_v = {vth:.4f}")
    print(f"level16_over_vth_v = {levels[16] - vth:.4f}")
    for k in (1, 8, 15):
        print(f"held_diff_mv_{k} = {1e3 * held[k]:.3f}")
        print(f"bl_diff_mv_{k} = {1e3 * bl[k]:.3f}")
    print(f"diff_error_mv = {1e3 * float(np.max(np.abs(held - bl))):.3f}")
    print(f"vddv_start_v = {float(np.min(at(w, 'vddv', t_pcb))):.4f}")
    print(f"rbl_start_v = {float(np.min(at(w, 'rbl', t_pcb))):.4f}")
    print(f"rblr_start_v = {float(np.min(at(w, 'rblr', t_pcb))):.4f}")
    print(f"vddv_sae_v = {float(np.min(at(w, 'vddv', t_sae50))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

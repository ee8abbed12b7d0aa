"""Post-processing of the step bench: prints its figures as `name = number`.

Reads step.dat, which benches/step.sp writes with
`wrdata step.dat v(xdut.inp) v(xdut.sae)` in the run folder ($SIGNOFF_DIR),
and the corner's supply from $SIGNOFF_VDD. Exits non-zero when either is
missing or garbled, or the bitline does not fall with count.
"""
import os
import sys
from pathlib import Path

from .step import figures, levels_at_sae
from .wave import read_wrdata

COUNTS = 17  # counts 0..16, one cycle each


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("step_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    w = read_wrdata(run_dir / "step.dat", ["inp", "sae"])
    (t_bl, v_bl), (t_sae, v_sae) = w["inp"], w["sae"]
    levels = levels_at_sae(t_bl, v_bl, t_sae, v_sae, vdd, COUNTS)
    for k, v in enumerate(levels):
        print(f"vbl{k}_mv = {1e3 * v:.3f}")
    for name, value in figures(levels).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Tests of the bitline-step measurement on known ramps (tests/cases/).

step_ramp.dat: 17 cycles whose bitline holds VDD - 25 mV k + 0.1 mV k^2 at
count k when SAE rises; step_flipped.dat: the same levels mirrored, so that
the bitline rises with count. Both written by tests/cases/make_cases.py.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from onecim_meas.step import PolarityError, figures, levels_at_sae, steps
from onecim_meas.step_post import NODES
from onecim_meas.wave import WaveformError, crossings, read_wrdata

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.2


def known(k):
    return VDD - 25e-3 * k + 0.1e-3 * k ** 2


def ramp_levels(name="step_ramp.dat"):
    w = read_wrdata(CASES / name, NODES)
    return levels_at_sae(*w["inp"], *w["sae"], VDD, 17)


def test_levels_exact():
    lv = ramp_levels()
    assert np.allclose(lv, known(np.arange(17)), atol=1e-6)


def test_step15_exact_and_not_off_by_two():
    f = figures(ramp_levels())
    # step k = 25 mV - 0.1 mV (2k - 1): step1 = 24.9 mV, step15 = 22.1 mV
    assert f["step1_mv"] == pytest.approx(24.9, abs=1e-3)
    assert f["step15_mv"] == pytest.approx(22.1, abs=1e-3)
    assert f["droop15_mv"] == pytest.approx(1e3 * (known(0) - known(15)), abs=1e-3)
    # a factor of 2 either way is far outside
    assert not 11.05 * 0.9 < f["step15_mv"] < 11.05 * 1.1
    assert not 44.2 * 0.9 < f["step15_mv"] < 44.2 * 1.1


def test_swapped_edge_reads_other_levels():
    # the bitline is held from 2.5 to 5.0 ns; SAE rises at 3.0 ns and falls at
    # 5.2 ns, when the bitline is back near VDD: sampling on the wrong edge
    # must not give the known levels
    w = read_wrdata(CASES / "step_ramp.dat", NODES)
    t_sae, v_sae = w["sae"]
    rise = crossings(t_sae, v_sae, 0.6, "rise")
    fall = crossings(t_sae, v_sae, 0.6, "fall")
    assert len(rise) == 17 and len(fall) == 17
    assert np.allclose(rise[:3], [3.015e-9, 13.015e-9, 23.015e-9], atol=1e-13)
    assert np.all(fall > rise)
    t, v = w["inp"]
    wrong = np.interp(fall, t, v)
    assert not np.allclose(wrong, known(np.arange(17)), atol=5e-3)


def test_flipped_polarity_raises():
    with pytest.raises(PolarityError):
        figures(ramp_levels("step_flipped.dat"))


@pytest.mark.parametrize("order", [1, -1])
def test_min_step_picks_smallest_in_both_orders(order):
    s = np.array([30e-3, 21e-3, 27e-3, 24e-3][::order])
    levels = VDD - np.concatenate([[0.0], np.cumsum(s)])
    levels = np.concatenate([levels, levels[-1] - 25e-3 * np.arange(1, 13)])
    f = figures(levels)
    assert f["min_step_mv"] == pytest.approx(21.0, abs=1e-9)


def test_steps_sign():
    assert np.allclose(steps([1.2, 1.17, 1.15]), [0.03, 0.02])
    with pytest.raises(PolarityError):
        steps([1.15, 1.17, 1.2])


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "none.dat", ["inp", "sae"])


@pytest.mark.parametrize("text", [
    "",                                   # empty
    " 0 1.2 0 0\n 1e-9 1.2\n",            # short row
    " 0 1.2 0 0\n 1e-9 abc 1e-9 0\n",     # not a number
    " 0 1.2 0 0\n 0 1.2 0 0\n",           # time does not rise
    " 0 1.2 0 0\n 1e-9 nan 1e-9 0\n",     # not finite
])
def test_garbled_file_raises(tmp_path, text):
    p = tmp_path / "bad.dat"
    p.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(p, ["inp", "sae"])


def test_wrong_edge_count_raises():
    w = read_wrdata(CASES / "step_ramp.dat", NODES)
    with pytest.raises(WaveformError):
        levels_at_sae(*w["inp"], *w["sae"], VDD, 16)


def run_post(tmp_path, dat):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    if dat is not None:
        (tmp_path / "step.dat").write_text((CASES / dat).read_text())
    return subprocess.run([sys.executable, "-m", "onecim_meas.step_post"], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    r = run_post(tmp_path, "step_ramp.dat")
    assert r.returncode == 0, r.stderr
    lines = dict(l.split(" = ") for l in r.stdout.splitlines())
    assert float(lines["step15_mv"]) == pytest.approx(22.1, abs=1e-3)
    assert float(lines["vbl0_mv"]) == pytest.approx(1200.0, abs=1e-3)


def test_post_differentials_and_levels(tmp_path):
    # make_cases.py: RBL sits 0.3 mV k below INP, INN equals RBLR, VDDV is
    # VDD - 1 mV k, RBLR sits 12.5 mV below the count-8 level
    r = run_post(tmp_path, "step_ramp.dat")
    assert r.returncode == 0, r.stderr
    f = {k: float(v) for k, v in (l.split(" = ") for l in r.stdout.splitlines())}
    assert f["diff_error_mv"] == pytest.approx(4.8, abs=1e-3)
    ref = known(8) - 12.5e-3
    for k in (1, 8, 15):
        assert f[f"held_diff_mv_{k}"] == pytest.approx(1e3 * (ref - known(k)), abs=1e-3)
        assert f[f"bl_diff_mv_{k}"] == pytest.approx(1e3 * (ref - known(k)) + 0.3 * k, abs=1e-3)
    assert f["level16_v"] == pytest.approx(known(16), abs=1e-6)
    assert f["vth_v"] == pytest.approx(0.45, abs=1e-6)
    assert f["level16_over_vth_v"] == pytest.approx(known(16) - 0.45, abs=1e-6)
    assert f["vddv_start_v"] == pytest.approx(1.184, abs=1e-6)
    assert f["vddv_sae_v"] == pytest.approx(1.184, abs=1e-6)
    # PCB rises at 0.8 ns, before the bitlines fall: they start at VDD
    assert f["rbl_start_v"] == pytest.approx(1.2, abs=1e-6)
    assert f["rblr_start_v"] == pytest.approx(1.2, abs=1e-6)


def test_post_fails_on_a_missing_node(tmp_path):
    # a record of two nodes (the former layout) is garbled for the post
    rows = (CASES / "step_ramp.dat").read_text().splitlines()
    (tmp_path / "step.dat").write_text("\n".join(" ".join(r.split()[:4]) for r in rows))
    r = subprocess.run([sys.executable, "-m", "onecim_meas.step_post"], cwd=ROOT,
                       env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                            "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert r.returncode != 0
    assert "diff_error_mv" not in r.stdout


def test_post_fails_on_missing_and_flipped(tmp_path):
    assert run_post(tmp_path, None).returncode != 0
    r = run_post(tmp_path, "step_flipped.dat")
    assert r.returncode != 0
    assert "step15_mv" not in r.stdout

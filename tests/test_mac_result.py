"""Tests of tools/mac_result.py, the result line of make mac."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
TOOL = ROOT / "tools" / "mac_result.py"

LINE = ("mac1 ss temp=100 vdd=1.08 count=9 thresh=8: yv=1.07, ready_at_eval=1.08, "
        "y_volts=1.07, decision=1, expected=1, not_ready=0, wrong_decisions=0, cpu_s=200.5")


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True)


def log(tmp_path, text):
    p = tmp_path / "mac.log"
    p.write_text(text)
    return str(p)


def test_check_refuses_out_of_range():
    assert run("--check", "9", "8").returncode == 0
    assert run("--check", "0", "15").returncode == 0
    for c, t in [("17", "8"), ("-1", "8"), ("9", "16"), ("9", "-1"), ("x", "8"), ("8", "8")]:
        r = run("--check", c, t)
        assert r.returncode == 2, (c, t)
        assert "make mac:" in r.stderr


def test_pass_line_and_each_figure_once(tmp_path):
    r = run(log(tmp_path, "noise\n" + LINE + "\nrow ...\n"), "0")
    assert r.returncode == 0
    assert r.stdout.strip().splitlines()[-1] == "decision 1, expected 1: PASS"
    assert r.stdout.count("decision = ") == 1
    assert r.stdout.count("1.07") == 1          # y_volts, not also yv
    assert "ready_at_eval" not in r.stdout


def test_wrong_decision_fails(tmp_path):
    bad = LINE.replace("decision=1, expected=1", "decision=0, expected=1").replace(
        "wrong_decisions=0", "wrong_decisions=1")
    r = run(log(tmp_path, bad), "0")
    assert r.returncode == 1
    assert r.stdout.strip().endswith("decision 0, expected 1: FAIL")


def test_not_ready_fails(tmp_path):
    r = run(log(tmp_path, LINE.replace("not_ready=0", "not_ready=1")), "0")
    assert r.returncode == 1


def test_failed_run_and_garbled_log_fail(tmp_path):
    assert run(log(tmp_path, LINE), "1").returncode == 1
    assert run(log(tmp_path, "mac1 tt: nothing here"), "0").returncode == 1
    assert run(str(tmp_path / "none.log"), "0").returncode == 1

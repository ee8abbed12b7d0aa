# Tests of the extracted-netlist reduction (tools/pex_merge.py)

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "pex_merge.py"
CASE = ROOT / "tests" / "cases" / "pex_units.spice"


def run(src, tmp_path):
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, str(SCRIPT), str(src), str(out)],
                       capture_output=True, text=True)
    return r, out


def devices(path):
    return [l.split() for l in path.read_text().splitlines() if l[:1] == "X"]


def params(fields):
    return dict(f.split("=", 1) for f in fields if "=" in f)


def test_parallel_units_merge_with_their_junctions(tmp_path):
    r, out = run(CASE, tmp_path)
    assert r.returncode == 0, r.stderr
    d = {f[0]: f for f in devices(out)}
    # X0 and X1 are one device written both ways round: m = 2, each
    # junction's sum kept on its own net (A: ad 0.2 + 0.4, pd 1.2 + 2.0;
    # B: as 0.1 + 0.3, ps 0.4 + 1.6)
    p = params(d["X0"])
    assert d["X0"][1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert p["m"] == "2"
    assert float(p["ad"]) * 2 == pytest.approx(0.6e-12)
    assert float(p["as"]) * 2 == pytest.approx(0.4e-12)
    assert float(p["pd"]) * 2 == pytest.approx(3.2e-6)
    assert float(p["ps"]) * 2 == pytest.approx(2.0e-6)
    assert "X1" not in d
    # another width stays apart, with no m
    assert "m" not in params(d["X2"])


def test_shorted_dummy_dropped_and_the_rest_kept(tmp_path):
    r, out = run(CASE, tmp_path)
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert "X3 " not in text
    assert "X4 A VSS cap_cmim l=3.5u w=3.5u" in text
    assert "Cw0 A B 1.5e-15" in text and "Cw1 G VSS 2e-16" in text
    assert "5 devices, 3 after merging, 1 shorted dummies dropped" in text


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt cell A B\nX0 A B sg13_lv_nmos w=1u l=0.13u junk\n.ends\n")
    r, _ = run(bad, tmp_path)
    assert r.returncode != 0
    assert "unparsed" in r.stderr


def test_missing_ends_and_missing_file_fail(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt cell A B\nCw0 A B 1f\n")
    r, _ = run(bad, tmp_path)
    assert r.returncode != 0
    r, _ = run(tmp_path / "none.spice", tmp_path)
    assert r.returncode != 0

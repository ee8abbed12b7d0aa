"""Tests of the CPU-time tools: tools/cpu_table.py and tools/deck_cpu.py."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True)


def fake_run(root, bench, name, text):
    d = root / "spec" / bench / name
    d.mkdir(parents=True)
    (d / "run.log").write_text(text)


def test_table_sums_by_bench_in_both_orders(tmp_path):
    fake_run(tmp_path, "mac", "tt", "x\ncpu_s = 120.0\n")
    fake_run(tmp_path, "mac", "ss", "cpu_s = 60.0\n")
    fake_run(tmp_path, "step", "tt", "cpu_s = 30\n")
    fake_run(tmp_path, "step", "ss", "stopped early\n")
    r = run(ROOT / "tools/cpu_table.py", tmp_path)
    assert r.returncode == 0, r.stderr
    rows = {l.split("|")[1].strip(): [c.strip() for c in l.split("|")[2:-1]]
            for l in r.stdout.splitlines()[2:]}
    assert rows["mac"][:2] == ["2", "3.0"]
    assert rows["step"] == ["2", "0.5", "10", "1"]
    assert rows["all decks"][:2] == ["4", "3.5"]
    # the larger bench comes first
    assert r.stdout.splitlines()[2].startswith("| mac ")


def test_table_fails_without_runs(tmp_path):
    assert run(ROOT / "tools/cpu_table.py", tmp_path).returncode == 1
    assert run(ROOT / "tools/cpu_table.py", tmp_path / "none").returncode == 2


def test_deck_cpu_fails_outside_ngspice():
    r = run(ROOT / "tools/deck_cpu.py")
    assert r.returncode == 1
    assert "cpu_s" not in r.stdout

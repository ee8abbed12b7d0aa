# Tests of the layout rule script (tools/layout_rules.py)
#
# Each case is a small layout of boxes, written as GDS into a temporary
# folder by the klayout module of $PYTHON_EXE, and checked by the script run
# under the same Python. One layout passes every rule, each other fails one.

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# GDS layer/datatype of the kit's layer map (sg13g2.lyp)
GDS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0),
}

FIGURES = ["lu_b_violations", "m1_wide_space_violations", "m1_wide10_space_violations",
           "mx_wide_space_violations", "mx_wide10_space_violations", "tm2_wide_space_violations"]


def tie(x, y, contacted=True):
    """A 1 um ptap at (x, y): Activ under pSD, with a contact under Metal1."""
    boxes = [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contacted:
        boxes += [("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58),
                  ("Metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7)]
    return boxes


def lines(layer, width, space, run, x=0.0, y=0.0):
    """Two parallel vertical lines of the width, the space apart, over the run."""
    return [(layer, x, y, x + width, y + run),
            (layer, x + width + space, y, x + 2 * width + space, y + run)]


# every rule met, most of them at the limit
PASSES = (
    tie(0, 0)
    # N+ 14 um from the tie, and a corner 19.94 um from it on the diagonal
    + [("Activ", 5, 0, 15, 2), ("Activ", 14.9, 14.9, 15.1, 15.1)]
    # N+ inside an n-well (an ntap) 60 um away: not N+ in the p-well
    + [("NWell", 58, -2, 64, 4), ("Activ", 60, 0, 62, 2)]
    + lines("Metal1", 0.5, 0.22, 2, x=100)           # at the space
    + lines("Metal1", 0.5, 0.2, 1, x=105)            # run not above 1 um
    + lines("Metal1", 0.3, 0.2, 2, x=110)            # not wider than 0.3 um
    + lines("Metal3", 0.5, 0.24, 2, x=100)           # at the space
    + lines("Metal2", 11, 0.6, 11, x=100, y=10)      # at the space
    + lines("TopMetal2", 6, 5, 60, x=100, y=30)      # at the space
)

CASES = {
    "passes": PASSES,
    # N+ 25 um from the only tie
    "lu_far": tie(0, 0) + [("Activ", 26, 0, 27, 1)],
    # N+ 5 um from a ptap that holds no contact
    "lu_uncontacted": tie(0, 0, contacted=False) + [("Activ", 6, 0, 7, 1)],
    # N+ from 5 um to 30 um of the tie: its far end is out of reach
    "lu_far_end": tie(0, 0) + [("Activ", 6, 0, 31, 1)],
    # N+ 15 um right and 15 um up of the tie's corner: 21.2 um away, though
    # within a 20 um square around the tie
    "lu_diagonal": tie(0, 0) + [("Activ", 16, 16, 16.5, 16.5)],
    "m1_wide": lines("Metal1", 0.5, 0.2, 2),
    "m1_wide10": lines("Metal1", 11, 0.5, 11),
    "m3_wide": lines("Metal3", 0.5, 0.23, 2),
    "m2_wide10": lines("Metal2", 11, 0.5, 11),
    "tm2_wide": lines("TopMetal2", 6, 4, 60),
}

# each failing case and the one figure it moves
FAILS = {
    "lu_far": "lu_b_violations",
    "lu_uncontacted": "lu_b_violations",
    "lu_far_end": "lu_b_violations",
    "lu_diagonal": "lu_b_violations",
    "m1_wide": "m1_wide_space_violations",
    "m1_wide10": "m1_wide10_space_violations",
    "m3_wide": "mx_wide_space_violations",
    "m2_wide10": "mx_wide10_space_violations",
    "tm2_wide": "tm2_wide_space_violations",
}

WRITER = """
import json, sys
import klayout.db as db
folder, cases = sys.argv[1], json.load(sys.stdin)
for name, boxes in cases["cases"].items():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name.upper())
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*cases["gds"][layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(f"{folder}/{name}.gds")
db.Layout().write(f"{folder}/no_top.gds")
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    where = tmp_path_factory.mktemp("layout_rules")
    found = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
    if found.returncode:
        pytest.fail(f"{PYTHON} can't import the klayout module (set PYTHON_EXE to a Python that has it): "
                    f"{found.stderr.strip().splitlines()[-1] if found.stderr.strip() else ''}")
    done = subprocess.run([PYTHON, "-c", WRITER, str(where)], input=json.dumps({"cases": CASES, "gds": GDS}),
                          capture_output=True, text=True)
    assert done.returncode == 0, f"writing the test layouts failed: {done.stderr}"
    return where


def run(*args):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = int(value)
    assert list(found) == FIGURES, done.stdout
    return found


def test_passes_every_rule(folder):
    done = run(folder / "passes.gds")
    assert figures(done) == dict.fromkeys(FIGURES, 0), done.stderr
    assert done.stderr == ""


@pytest.mark.parametrize("case", FAILS)
def test_fails_one_rule(folder, case):
    done = run(folder / f"{case}.gds")
    expected = dict.fromkeys(FIGURES, 0) | {FAILS[case]: 1}
    assert figures(done) == expected, done.stderr
    # where it is, on stderr
    assert len(done.stderr.splitlines()) == 1 and " um" in done.stderr


def test_sums_over_files(folder):
    done = run(folder / "passes.gds", folder / "m1_wide.gds", folder / "lu_far.gds")
    expected = dict.fromkeys(FIGURES, 0) | {"m1_wide_space_violations": 1, "lu_b_violations": 1}
    assert figures(done) == expected


def test_top_cell_by_name(folder):
    assert figures(run(folder / "m1_wide.gds", "--top", "M1_WIDE"))["m1_wide_space_violations"] == 1
    assert run(folder / "m1_wide.gds", "--top", "NOT_THERE").returncode != 0


@pytest.mark.parametrize("problem", ["missing", "no_top", "unreadable", "layer_map"])
def test_cannot_run(folder, problem):
    (folder / "unreadable.gds").write_bytes(b"not a layout\n" * 10)
    args = {
        "missing": [folder / "missing.gds"],
        "no_top": [folder / "no_top.gds"],
        "unreadable": [folder / "unreadable.gds"],
        "layer_map": [folder / "passes.gds", "--lyp", folder / "missing.lyp"],
    }[problem]
    done = run(*args)
    assert done.returncode != 0
    assert "=" not in done.stdout, "a check that can't run prints no figure"
    assert done.stderr.strip()

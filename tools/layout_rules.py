#!/usr/bin/env python3
# Layout rules of ONECIM: latch-up LU.b and wide-metal spacing
#
# Measures two of the kit's rules on drawn GDS with KLayout's Region API, as
# the project's own check beside the kit's DRC:
#   $PYTHON_EXE tools/layout_rules.py GDS [GDS...] [--top CELL] [--lyp FILE]
# Prints one line a rule, violations summed over the files:
#   lu_b_violations             N+ outside an n-well farther than 20 um from a
#                               substrate tie (one per separate N+ piece)
#   m1_wide_space_violations    Metal1 space < 0.22 um beside a line wider
#                               than 0.3 um, parallel run above 1 um
#   m1_wide10_space_violations  Metal1 space < 0.6 um beside a line wider
#                               than 10 um, parallel run above 10 um
#   mx_wide_space_violations    Metal2-Metal5 space < 0.24 um beside a line
#                               wider than 0.39 um, parallel run above 1 um
#   mx_wide10_space_violations  Metal2-Metal5 space < 0.6 um beside a line
#                               wider than 10 um, parallel run above 10 um
#   tm2_wide_space_violations   TopMetal2 space < 5 um beside a line wider
#                               than 5 um, parallel run above 50 um
# and where each violation is (um) on stderr. A spacing violation is one
# gap: the markers of both lines facing it are merged into one.
# Exits 2, printing no figure, when a file is missing or unreadable, has no
# top cell or nothing on the layers read, or the layer map can't be read.

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ET

try:
    import klayout.db as db
except ImportError:
    sys.exit("layout_rules: the klayout module is missing; run with $PYTHON_EXE")

KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layer names as the kit's layer map (.lyp) spells them
LAYERS = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "cont": "Cont.drawing",
    "metal1": "Metal1.drawing",
    "metal2": "Metal2.drawing",
    "metal3": "Metal3.drawing",
    "metal4": "Metal4.drawing",
    "metal5": "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
}

# the kit's values (drc/rule_decks/sg13g2_tech_default.json), in um
LU_B = 20.0
# layer, space, wider than, run above
M1_E = (0.22, 0.30, 1.0)
M1_F = (0.60, 10.0, 10.0)
MN_E = (0.24, 0.39, 1.0)
MN_F = (0.60, 10.0, 10.0)
TM2_BR = (5.0, 5.0, 50.0)

# sides of the polygon inscribed in the 20 um circle: short of it by
# 20 um * (1 - cos(pi/128)) = 6 nm at most, so the check errs on the strict side
CIRCLE_SIDES = 128


class CannotRun(Exception):
    pass


def read_layer_map(path):
    """{key: (layer, datatype)} from the kit's .lyp, for every name in LAYERS."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as error:
        raise CannotRun(f"layer map {path} can't be read: {error}")
    found = {}
    for prop in root.iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        match = re.match(r"\s*(\d+)/(\d+)", source or "")
        if name and match:
            found.setdefault(name.strip(), (int(match[1]), int(match[2])))
    missing = [name for name in LAYERS.values() if name not in found]
    if missing:
        raise CannotRun(f"layer map {path} lacks {', '.join(missing)}")
    return {key: found[name] for key, name in LAYERS.items()}


def read_top(path, top_name):
    """The layout and its top cell (or the cell named by --top)."""
    if not os.path.isfile(path):
        raise CannotRun(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"{path} can't be read: {str(error).splitlines()[0]}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise CannotRun(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CannotRun(f"{path} has several top cells ({names}); name one with --top")
    return layout, tops[0]


def flat(layout, top, spec):
    """Merged shapes of one layer, flattened from the top cell."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return int(round(value / dbu))


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def circle(radius):
    """Polygon inscribed in a circle of the radius (dbu), vertices rounded inward."""
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2 * math.pi * k / CIRCLE_SIDES
        x, y = radius * math.cos(angle), radius * math.sin(angle)
        points.append(db.Point(int(x), int(y)))   # int() truncates toward 0
    return db.Polygon(points)


def latch_up(lay, dbu):
    """LU.b: pieces of N+ outside an n-well that lie beyond 20 um of a tie.

    As the kit's deck (ihp-sg13g2.drc, common derivations) derives them:
      N+ active   = Activ not (pSD or nSD.block)
      P+ active   = Activ and pSD
      p-well      = everything not NWell, not PWell.block, not the 1 nm
                    boundary of DigiSub
      N+ in p-well (the kit's nact_fet) = N+ active and p-well
      ptap        = P+ active and p-well
    Stricter than the kit in two ways: a tie is a ptap holding a contact under
    Metal1 (Cont and Metal1 and ptap), and every part of the N+ must be
    within 20 um of one (the kit flags N+ that no part of reaches a tie).
    """
    activ, psd = lay["activ"], lay["psd"]
    digisub = lay["digisub"]
    digisub_gap = digisub - digisub.sized(-um(0.001, dbu))
    not_pwell = lay["nwell"] + lay["pwell_block"] + digisub_gap
    nactiv = activ - (psd + lay["nsd_block"])
    pactiv = activ & psd
    nact_fet = (nactiv - not_pwell).merged()
    ptap = (pactiv - not_pwell).merged()
    tie_cont = lay["cont"] & lay["metal1"] & ptap
    tie = ptap.interacting(tie_cont)
    reach = tie.minkowski_sum(circle(um(LU_B, dbu))).merged()
    far = (nact_fet - reach).merged()
    return [f"LU.b: N+ at {box_text(piece.bbox(), dbu)} lies beyond {LU_B:g} um "
            f"of a contacted substrate tie" for piece in far.each()]


def wide_space(metal, rule, dbu, name):
    """Gaps narrower than the space beside a part wider than the width, where
    the parallel run is above the limit (as the kit's M1.e, Mn.e/f, TM2.bR:
    the wide part is the metal sized in and out by half the width, and the
    whole metal is checked against it with projection metrics)."""
    space, wider, run = rule
    half = um(wider / 2, dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    # unshielded: the wide part lies on its own metal, which would hide every
    # gap from it. A gap measured across a third line is below the space only
    # where that line breaks the minimum width or space, except Metal1 at
    # 0.6 um (0.18 + 0.16 + 0.18 um): a line beyond a short one beside a
    # 10 um line may be counted there, which errs on the strict side.
    pairs = metal.separation_check(wide, um(space, dbu), False, db.Metrics.Projection,
                                   None, um(run, dbu) + 1, None, False)
    gaps = pairs.polygons().merged()
    return [f"{name}: space below {space:g} um beside a line wider than {wider:g} um "
            f"(run above {run:g} um) at {box_text(gap.bbox(), dbu)}" for gap in gaps.each()]


def check(path, top_name, layer_map):
    """{figure: [violation texts]} of one file."""
    layout, top = read_top(path, top_name)
    dbu = layout.dbu
    lay = {key: flat(layout, top, spec) for key, spec in layer_map.items()}
    if all(region.is_empty() for region in lay.values()):
        raise CannotRun(f"{path}: cell {top.name} has no shapes on the layers checked")
    found = {
        "lu_b_violations": latch_up(lay, dbu),
        "m1_wide_space_violations": wide_space(lay["metal1"], M1_E, dbu, "Metal1"),
        "m1_wide10_space_violations": wide_space(lay["metal1"], M1_F, dbu, "Metal1"),
        "mx_wide_space_violations": [],
        "mx_wide10_space_violations": [],
        "tm2_wide_space_violations": wide_space(lay["topmetal2"], TM2_BR, dbu, "TopMetal2"),
    }
    for n in range(2, 6):
        metal = lay[f"metal{n}"]
        found["mx_wide_space_violations"] += wide_space(metal, MN_E, dbu, f"Metal{n}")
        found["mx_wide10_space_violations"] += wide_space(metal, MN_F, dbu, f"Metal{n}")
    return top.name, found


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on IHP SG13G2 GDS")
    parser.add_argument("gds", nargs="+", help="GDS files, each checked from its top cell")
    parser.add_argument("--top", help="the cell to check in every file")
    parser.add_argument("--lyp", help="the kit's layer map (default $PDK_ROOT/" + KIT_LYP + ")")
    args = parser.parse_args()
    try:
        lyp = args.lyp
        if not lyp:
            if not os.environ.get("PDK_ROOT"):
                raise CannotRun("PDK_ROOT is not set, so the kit's layer map can't be found")
            lyp = os.path.join(os.environ["PDK_ROOT"], KIT_LYP)
        layer_map = read_layer_map(lyp)
        results = [(path, *check(path, args.top, layer_map)) for path in args.gds]
    except CannotRun as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    totals = {}
    for path, cell, found in results:
        for figure, texts in found.items():
            totals[figure] = totals.get(figure, 0) + len(texts)
            for text in texts:
                print(f"{os.path.basename(path)} {cell} {text}", file=sys.stderr)
    for figure, count in totals.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

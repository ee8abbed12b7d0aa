# Layout rules measured by the project's own script

The kit's KLayout DRC runs in signoff. The specification also asks for two of
the kit's rules to be measured by a script of the project's own:
tools/layout_rules.py. It reads GDS with the klayout module and checks the
rules with KLayout's Region API. It prints one line a rule, summed over the
files, with where each violation is on stderr.

## Rules

| figure | rule | checks |
|---|---|---|
| lu_b_violations | LU.b | every part of the N+ outside an n-well lies within 20 um of a substrate tie; one violation for each separate piece of N+ out of reach |
| m1_wide_space_violations | M1.e | Metal1 space >= 0.22 um beside a line wider than 0.3 um, over a parallel run above 1 um |
| m1_wide10_space_violations | M1.f | Metal1 space >= 0.6 um beside a line wider than 10 um, over a run above 10 um |
| mx_wide_space_violations | Mn.e | Metal2 to Metal5 space >= 0.24 um beside a line wider than 0.39 um, over a run above 1 um |
| mx_wide10_space_violations | Mn.f | Metal2 to Metal5 space >= 0.6 um beside a line wider than 10 um, over a run above 10 um |
| tm2_wide_space_violations | TM2.bR | TopMetal2 space >= 5 um beside a line wider than 5 um, over a run above 50 um |

The values are the kit's (drc/rule_decks/sg13g2_tech_default.json).

**N+ and substrate tie.** The layers come from the kit's layer map,
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp. They are combined as
in the kit's deck (ihp-sg13g2.drc, common derivations):

- N+ active = Activ not (pSD or nSD.block);
- P+ active = Activ and pSD;
- p-well = everything that is not NWell, not PWell.block and not the 1 nm
  boundary of DigiSub;
- N+ outside an n-well = N+ active and p-well (the kit's nact_fet);
- ptap = P+ active and p-well.

The script is stricter than the kit's LU.b in two ways:

- a tie is a ptap that holds a contact under Metal1 (Cont and Metal1 and
  ptap); the kit counts any ptap;
- every part of the N+ must be within 20 um of a tie; the kit flags only N+
  that no part of reaches a grown tie.

The 20 um is measured as a true distance. The ties are grown by a 128-sided
polygon drawn inside a 20 um circle, which falls short of the circle by 6 nm
at most, so the check errs on the strict side.

**Wide-metal spacing.** As in the kit's rules, the wide part of a metal is the
metal shrunk and then grown by half the width, which keeps only parts wider
than the width. The whole metal is then checked against the wide part: a
separation check with projection metrics, counting only edge pairs whose
parallel run is above the limit (at least the limit plus one database unit).
The check is unshielded, because the wide part lies on its own metal, which
would otherwise hide every gap from it. The two markers of a gap (one from
each line facing it) are merged and counted once.

The check errs on the strict side in one case. Metal1 at 0.6 um can count a
line beyond a short line that stands beside a 10 um line (0.18 + 0.16 +
0.18 um is under 0.6 um). On the other layers, a gap measured across a third
line can be under the space only where that line breaks the minimum width or
space.

TopMetal2 under IND is checked as well; the kit's TM2.bR leaves it out. No
block of this design has an inductor.

## Run

    $PYTHON_EXE tools/layout_rules.py build/gds/senseamp.gds build/gds/precharge.gds

Options: `--top CELL` checks that cell in every file (the default is the
file's only top cell), and `--lyp FILE` reads another layer map. The script
exits 2 and prints no figure in these cases:

- a file is missing or can't be read;
- a file has no top cell, or several and no --top;
- the named cell has no shapes on the layers read;
- the layer map can't be read or lacks one of the layers.

A check that can't run fails; it never prints zeros.

## Tests

tests/test_layout_rules.py (pytest, about 4 s) writes small layouts as GDS
into a temporary folder with the klayout module of $PYTHON_EXE, runs the
script on them and reads its figures. If the klayout module can't be
imported, the tests fail with a message that says so.

| case | layout | expected |
|---|---|---|
| passes | a contacted tie; N+ 14 um away and N+ 19.94 um away on the diagonal; N+ in an n-well 60 um away; Metal1 0.5 um lines 0.22 um apart over 2 um, 0.2 um apart over 1 um, and 0.3 um lines 0.2 um apart; Metal3 0.5 um lines 0.24 um apart; Metal2 11 um lines 0.6 um apart over 11 um; TopMetal2 6 um lines 5 um apart over 60 um | all 0, nothing on stderr |
| lu_far | N+ 25 um from the only tie | lu_b 1 |
| lu_uncontacted | N+ 5 um from a ptap with no contact | lu_b 1 |
| lu_far_end | N+ from 5 um to 30 um of the tie | lu_b 1 |
| lu_diagonal | N+ 15 um right of and 15 um above the tie's corner (21.2 um away, inside a 20 um square) | lu_b 1 |
| m1_wide | Metal1 0.5 um lines 0.2 um apart over 2 um | m1_wide 1 |
| m1_wide10 | Metal1 11 um lines 0.5 um apart over 11 um | m1_wide10 1 |
| m3_wide | Metal3 0.5 um lines 0.23 um apart over 2 um | mx_wide 1 |
| m2_wide10 | Metal2 11 um lines 0.5 um apart over 11 um | mx_wide10 1 |
| tm2_wide | TopMetal2 6 um lines 4 um apart over 60 um | tm2_wide 1 |
| several files | passes, m1_wide and lu_far together | the sums |
| --top | the cell named, and a cell that isn't there | the figures; exit non-zero |
| can't run | a missing file, a GDS with no cell, a file that isn't GDS, a missing layer map | exit non-zero, no figure |

Each failing case moves only its own figure and writes one location line.

## The kit's deck on the same layouts

The kit's DRC was run on the test layouts outside signoff (run_drc.py with
its rule tables metal1, metaln, topmetal2 and latchup, one thread, in deep
mode, and for m1_wide in flat mode too). It reported:

- no M1.e, M1.f, Mn.e, Mn.f or TM2.bR violation on m1_wide, m1_wide10,
  m3_wide, m2_wide10 or tm2_wide;
- M1.b where two Metal1 lines are 0.1 um apart, so the deck was running;
- LU.b on lu_far and lu_diagonal, and none on lu_far_end or lu_uncontacted,
  as its definition says.

The kit's rules check the metal against its own wide part with shielding on,
and the Region API shows the same thing: that separation check finds
nothing, and it finds the gap once shielding is off. So in this design, this
script is the only check of the wide-metal spacing rules.

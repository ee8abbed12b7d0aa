# ONECIM

ONECIM is a compute-in-memory column macro for a binary neural-network
accelerator on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 100 C). A column of
16 8T bit cells holds the weights; activations open the cells' read stacks,
and the read bitline falls by one step for every cell where weight and
activation are both 1. A reference column of the same 16 cells, storing the
neuron's threshold as a thermometer code, falls on an equal load beside it. A
current-controlled latched sense amplifier with an 8-bit signed trim compares
the two at a 100 MHz read clock: Y = 1 when popcount(W AND A) > THRESH. A
power-down pin keeps the weights, and a wake-up calibration written in
SystemVerilog trims the amplifier's offset before the first decision.

What sets it apart:

- the threshold is a replica column, so the bitline's droop and its corner
  shifts appear on both inputs;
- the wordline window is timed by a replica chain whose pull-downs are the
  cell's read stack; the wordlines close first, the input switches open a
  settling delay later on still bitlines, and only then does the amplifier
  fire; the reference rows have drivers of their own, equal to the main
  rows', so the reference column is a replica in time as well as in cells;
- calibration puts both amplifier inputs on the reference bitline while its
  own cells pull it to the threshold's level, so the trim is found at the
  common mode where it is used.

## Block diagram

```
 A[15:0] --> [rwldrv x16: A.WLEN.!CAL] --RWL[15:0]--> [array16: 16 x cim8t] --RBL--+
 WWL[15:0] -> [periphery: WWL.VOK on VDDV, clamped on PD] --WWLG[15:0]--> both columns
 WD, WR ---> [periphery: write drivers] --WBL/WBLB, WBLR/WBLBR                [precharge: precharge,
 !RD ------> [rwldrv x16: WLEN.!RD] --RWLR[15:0]--> [refcol16: 16 x cim8t] --RBLR--+ equalizer, input
 CLK -> [periphery: CLKD] -> [saedelay: replica chain] -> WLEN, PCB, TRK, SAE    switches, header]
 PD --> header VDD -> VDDV; VDDV discharge; clamps; VDDV detector (VOK)             | INP, INN
                                                          T[7:0] --> [senseamp + trim + SR latch] --> Y
 onecim_ctrl (SystemVerilog): wait for VDDV, SAR of read code and threshold code -> T, CAL, RD, READY
```

Blocks, ports and timing: doc/design.md. Leaf cells are xschem schematics in
cells/ (cim8t, rwldrv, precharge, senseamp, saedelay), netlisted by make into
build/; the levels above are hand-written SPICE in spice/ (array16,
refcol16, periphery, onecim) and spice/ctrl.sp places the logic
(rtl/onecim_ctrl.sv) in the benches through ngspice's d_cosim with Icarus.

## Results

Every bench simulates the drawn precharge and sense amplifier from their
extraction (layout/core.py, doc/extraction.md); the other leaves (cim8t,
rwldrv, saedelay) are not drawn and are simulated from their schematics,
with junction areas and estimated wire loads. No model exists yet. "Full
run" is `signoff run signoff/onecim.toml` of commit f81266a (2026-12-26);
"core run" is `make core` (`signoff run signoff/core.toml`: DRC, LVS and
extraction of the two drawn leaves and the sense delay on Magic's own
netlist of them) of commit 3b5c221, which ended in SIGNOFF PASS; "offset
runs" are `signoff sim signoff/onecim.toml offset --samples 40` at each
corner with the deck of the commit after the full run (a second step-pilot
window: two sf samples of the full run stopped without it). Rows not met
stand in signoff/pending with their reasons. Figures of the earlier
schematic-leaf column are in the full run of commit ff2f8b8 (README and
doc/ of that commit). The CI run of commit 7072a07 (.ci/run on a clean
clone with an empty HOME, 8 cores) ended with make test exit 0, SIGNOFF PASS
for the drawn core and SIGNOFF OPEN for the column, in 2655 s and 295.5
core-minutes of CPU, over the 200 of the budget (pending ci_cpu;
doc/ci-budget.md); that of commit 41fa45f, with the same decks, in 3039 s
and 345.8 core-minutes.

| row | limit | figure | corner | source, run | status |
|---|---|---|---|---|---|
| decision: count = threshold -1, +1 | 0 wrong | 0 at every corner | all | drawn leaves, full run (mac) | met |
| decision_200mhz (stretch, gates nothing) | 0 wrong | 0 ff, 12 at tt, ss, sf, fs | all | drawn leaves, full run (mac at 200 MHz) | missed |
| step15: bitline step at count 15 | >= 20 mV | 16.70 mV (17.48 tt, 16.90 ff, 15.30 sf, 16.42 fs); 22.08 mV with the schematic leaves (step bench, scratch, commit 2faa322) | ss | drawn leaves, full run (step) | pending |
| offset_residual: after trim, 40 samples | <= 8 mV | worst 8.49 (tt), 3.50 (ss), beyond the trim at ff, 4.50 (sf), 10.49 mV (fs); 11 of 200 samples above 8 mV (tt 1, ff 7, fs 3); on the schematic leaves at most 5.5 mV (full run of ff2f8b8) | all | drawn leaves, offset runs | pending |
| trim_range: untrimmed over range, 3 sigma | within +-1 | offset bench (ideal 30 ps edges on PCB, TRK and SAE, threshold 14 at VDD - 0.364 V): -1.42 to 1.05 at ff, within +-0.83 at the other corners, with the drawn trim's LSB at 0.13-0.15 mV; whole column at tt (threshold 14, the logic calibrating, one mismatch sample): the threshold search ran to code 255, the end of the range | all | drawn leaves, offset runs; whole column at tt, scratch (tree of commit 146ee30) | pending (ff, tt) |
| offset_untrimmed (stretch): sigma | printed | 3.4 to 7.5 mV over the five corners | all | drawn leaves, offset runs | printed |
| trim_step: largest trim step | <= 2.5 mV | unresolved (99) at tt and ss, 48 non-monotonic steps at every corner on the drawn trim array; 0.85-1.33 mV over every transition on the schematic (make trim, doc/trim.md) | all | drawn amplifier, full run (trim) | pending |
| sense_delay: SAE to Y, 20 mV | <= 1.5 ns | 1.248 ns at 0 C, 1.283 ns at 100 C (merged netlist, full run; the same on Magic's netlist, core run) | ss | drawn leaves | met |
| energy: per evaluation, 100 MHz | <= 0.4 pJ | 1.055 pJ on the drawn leaves with T at code +0 and A held at all ones (count 15 against 14); 0.823 pJ on the schematic leaves, the same conditions (energy bench, scratch, commit 2faa322; split: doc/energy.md); a calibrated code away from +0 takes more: whole column at tt, T fixed, 1.08 pJ at code 128 (+0), 1.26 pJ at code 174 (the code the logic finds there), 1.41 pJ at code 255, 1.27 pJ with the logic calibrating (scratch, tree of commit 146ee30) | tt | full run (energy) | pending |
| powerdown_current | <= 100 nA | 52.44 nA (split: doc/powerdown.md) | ff | drawn leaves, full run (powerdown) | met |
| wake_cycles: PD release to first correct read | <= 64 | 22 at every corner | all | drawn leaves with the logic, full run (wake) | met |
| function_tt, function: whole column with logic | 0 failures | 0 at every corner | all | drawn leaves with the logic, full run (column) | met |
| model_bitline | <= 5 mV | no model yet | tt | - | pending |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | RTL in Icarus, full run (logic) | met |
| flow_violations, setup, hold slack | 0, >= 0, >= 0 | 0, 0.1929 ns, 0.1352 ns | slow, fast | stock flow on the logic, full run (flow) | met |
| cosim_delay_margin (own): benches' logic delay over the routed one | >= 0 | 0.04 ns (1 ns against 0.96 ns) | slow | routed logic, full run (flow) | met |
| tie_offset (own): tie point at the amplifier | <= 2 mV | 0.73-1.19 mV; 2.014 mV at fs | all | drawn leaves, full run (mac) | pending (fs) |
| y_settled (own): Y right 1 ns before CLK falls | 0 late | 0 at every corner | all | drawn leaves, full run (mac) | met |
| held_differential (own): held against bitline | <= 1 mV | 0.30-0.83 mV | all | drawn leaves, full run (step) | met |
| level16_floor_ss, level16_over_vth (own) | >= 0.72 V; >= Vth + 0.15 V | 0.812 V at ss; 0.43-0.87 V over Vth | ss; all | drawn leaves, full run (step) | met |
| hold_after_window (own) | 0 | 0 at every corner | all | drawn leaves, full run (step) | met |
| pd_entry_undershoot (own): lowest node in power-down entry | >= -0.2 V | -0.066 to -0.074 V | all | drawn leaves, full run (powerdown) | met |
| wake_from_collapsed, pd_current_flat, pd_vddv_collapsed (own) | 50 mV, +-10 %, 50 mV | 1.01-3.08 mV; -0.07 % at ff; 0.15-0.45 mV | all | drawn leaves, full run | met |
| write_across_release, pd_decisions (own) | 0, 0 | 0, 0 at every corner | all | drawn leaves with the logic, full run (powerdown) | met |
| lu_b, wide-metal spacing (own, tools/layout_rules.py) | 0 each | 0 each | - | drawn core, full run | met |
| DRC, LVS of the drawn core | clean, matched | 0 errors; 33 and 95 devices matched | - | drawn core, core run | met |

## Layout

`make core` draws the sense amplifier with its trim and the precharge with
its switches, equalizer and headers (layout/core.py, KLayout with the kit's
PCells) and signs them off with signoff/core.toml. doc/layout.md has the
floorplans, sizes (precharge 2079 um2, sense amplifier 8386 um2) and the
rounds that brought the extracted sense delay under its limit; make pex
writes the netlists that the column benches simulate (doc/extraction.md).

![sense amplifier](layout/senseamp.png)
![precharge](layout/precharge.png)

## Use

On a fresh machine with the tools below on PATH:

    make mac      # one evaluation on transistors: COUNT=9 THRESH=8 CORNER=ss TEMP=100 VDD=1.08
    make test     # what CI runs: build, pytest, the drawn core (make core), and the whole sign-off

`make mac` takes COUNT (0 to 16), THRESH (0 to 15, not equal to COUNT: that is
a tie), CORNER (tt, ss, ff, sf, fs), TEMP and VDD; it refuses other values
before it simulates. It writes the weights of one into all rows and the
threshold into the reference column, lets the logic calibrate, evaluates A =
the first COUNT rows once, and prints:

| figure | meaning |
|---|---|
| y_volts | Y in volts, read 0.5 ns before CLK falls (where the logic samples it) |
| decision | Y as a logic level: 1 when the column decided count > threshold |
| expected | 1 when COUNT > THRESH |
| not_ready | 1 when READY was still low at the evaluation (calibration not done) |
| wrong_decisions | 1 when decision differs from expected |
| cpu_s | CPU seconds of the simulation |

and ends with one line, `decision D, expected E: PASS` or `FAIL`; it exits
non-zero on FAIL. `make test` installs the Python packages it needs (numpy,
scipy, pytest, and klayout for the layout scripts) where they are missing.

Other targets: `make build` (netlists and logic from source), `make offset`
(the offset bench at tt), `make wake`, `make trim` (every trim transition at
the four levels, at TRIM_CORNER, default tt), `make crossings` (the
specification's ranges crossed, outside CI; results in doc/crossings.md),
`make core-layout` (draws the core only), `make core` (draws it and runs
signoff/core.toml), `make signoff`, `make benches` (types out the whole-column decks from
benches/gen_benches.py).

## Tools

The project needs ngspice 45 (with d_cosim and Icarus' ivlng), xschem, Icarus
Verilog, Yosys and OpenROAD with its flow scripts, the IHP SG13G2 kit under
$PDK_ROOT, KLayout and a Python 3 with its klayout module ($PYTHON_EXE,
default python3), numpy, scipy and pytest, and `signoff`, the
sign-off command, which runs every bench at the specification's corners and
holds each figure to its limit. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of what is not met or not built yet, signoff/pending, which
CI prints.

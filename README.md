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

Figures are from the schematic (leaf cells netlisted from xschem, with
junction areas and estimated wire loads) unless marked extracted; no model
exists yet. "Full run" is `signoff run signoff/onecim.toml` of commit
ff2f8b8 (2026-12-25; the layout rules on the drawn core of commit 1d17a22);
"core run" is `make core` (`signoff run signoff/core.toml`, the drawn
precharge and amplifier: DRC, LVS, extraction, the sense delay on the
extracted pair) of commit c256816, which ended in SIGNOFF PASS. Rows not met
stand in signoff/pending with their reasons. The CI runs of commits fa2bcad
and e6fc9cd (.ci/run on a clean clone with an empty HOME) ended with make
test exit 0, SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the
column, in 194.4 and 211.3 core-minutes of CPU (the second on a loaded
machine; doc/ci-budget.md, pending ci_cpu).

| row | limit | figure | corner | source, run | status |
|---|---|---|---|---|---|
| decision: count = threshold -1, +1 | 0 wrong | 0 at every corner | all | schematic, full run (mac) | met (schematic) |
| decision_200mhz (stretch, gates nothing) | 0 wrong | 12 tt, 9 ss, 0 ff, 12 sf, 12 fs | all | schematic, full run (mac at 200 MHz) | missed |
| step15: bitline step at count 15 | >= 20 mV | 22.02 mV | ss | schematic, full run (step) | met |
| offset_residual: after trim, 40 samples | <= 8 mV | worst 4.5 (tt), 2.5 (ss), 5.5 (ff), 2.5 (sf), 2.5 (fs) mV | all | schematic, full run (offset) | met (schematic) |
| trim_range: untrimmed over range, 3 sigma | within +-1 | 0.52 at ff (0.18-0.28 elsewhere) | all | schematic, full run (offset) | met |
| offset_untrimmed (stretch): sigma | printed | 6.29 tt, 3.92 ss, 14.0 ff, 4.15 sf, 6.16 fs mV | all | schematic, full run (offset) | printed |
| offset_residual_4mv (stretch) | <= 4 mV | 5.5 mV at ff, 4.5 mV at tt (4 of 200 samples above 4) | all | schematic, full run (offset) | missed |
| trim_step: largest trim step | <= 2.5 mV | 0.72-1.02 mV (CI mode); 1.33 mV tt, 1.34 mV ff (every transition, doc/trim.md) | all | schematic, full run (trim); make trim | met |
| sense_delay: SAE to Y, 20 mV | <= 1.5 ns | 1.013 ns (schematic); 1.395 ns at 0 C, 1.435 ns at 100 C (extracted) | ss | full run (sense); core run | met |
| energy: per evaluation, 100 MHz | <= 0.4 pJ | 0.977 pJ (split: doc/energy.md) | tt | schematic, full run (energy) | pending |
| powerdown_current | <= 100 nA | 52.07 nA (split: doc/powerdown.md) | ff | schematic, full run (powerdown) | met |
| wake_cycles: PD release to first correct read | <= 64 | 23 at every corner in the full run, 22 at tt once READY is read just before CLK rises (doc/failures.md 61; wake bench, signoff sim, commit bb02b90) | all | schematic with logic | met |
| function_tt, function: whole column with logic | 0 failures | 0 at every corner | all | schematic with logic, full run (column) | met |
| model_bitline | <= 5 mV | no model yet | tt | - | pending |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | RTL in Icarus, full run (logic) | met |
| flow_violations, setup, hold slack | 0, >= 0, >= 0 | 0, 0.1929 ns, 0.1352 ns | slow, fast | stock flow on the logic, full run (flow) | met |
| cosim_delay_margin (own): benches' logic delay over the routed one | >= 0 | 0.04 ns (1 ns against 0.96 ns) | slow | routed logic, full run (flow) | met |
| tie_offset (own): tie point at the amplifier | <= 2 mV | 0.51-1.15 mV | all | schematic, full run (mac) | met |
| y_settled (own): Y right 1 ns before CLK falls | 0 late | 0 at every corner | all | schematic, full run (mac) | met |
| held_differential (own): held against bitline | <= 1 mV | 0.20-0.66 mV | all | schematic, full run (step) | met |
| level16_floor_ss, level16_over_vth (own) | >= 0.72 V; >= Vth + 0.15 V | 0.761 V at ss; 0.38-0.88 V over Vth | ss; all | schematic, full run (step) | met |
| hold_after_window (own) | 0 | 0 at every corner | all | schematic, full run (step) | met |
| pd_entry_undershoot (own): lowest node in power-down entry | >= -0.2 V | -0.040 to -0.046 V | all | schematic, full run (powerdown) | met |
| wake_from_collapsed, pd_current_flat, pd_vddv_collapsed (own) | 50 mV, +-10 %, 50 mV | 0.77-2.30 mV; -0.61 % at ff; 0.17-0.32 mV | all | schematic, full run | met |
| write_across_release, pd_decisions (own) | 0, 0 | 0, 0 at every corner | all | schematic with logic, full run (powerdown) | met |
| lu_b, wide-metal spacing (own, tools/layout_rules.py) | 0 each | 0 each | - | drawn core (1d17a22 in the full run; c256816 in a signoff sim run) | met |
| DRC, LVS of the drawn core | clean, matched | 0 errors; 33 and 95 devices matched | - | drawn core, core run | met |

The column benches (decision, offset_residual, function) still simulate the
schematics of the precharge and the amplifier: with the drawn leaves in
their place the mac bench at ss showed a systematic offset of 5-6 mV at a
fixed trim code and a slower Y (doc/failures.md 60; pending:
extracted_column).

## Layout

`make core` draws the sense amplifier with its trim and the precharge with
its switches, equalizer and headers (layout/core.py, KLayout with the kit's
PCells) and signs them off with signoff/core.toml. doc/layout.md has the
floorplans, sizes (precharge 2079 um2, sense amplifier 8232 um2) and the
rounds that brought the extracted sense delay under its limit.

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

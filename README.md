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

All figures are from the schematic (leaf cells netlisted from xschem, with
junction areas and estimated wire loads); no layout is drawn yet, so no figure
is extracted, and no model exists yet. "Full run" is `signoff run
signoff/onecim.toml` of commit 240ea72 (2026-12-25); "scratch" is the named
deck run by ngspice outside signoff at one corner; "CI run" is .ci/run on a
clean clone of commit 113f297, which ended SIGNOFF OPEN with function_tt met.
Rows not met stand in signoff/pending with their reasons.

| row | limit | figure | corner | source, run | status |
|---|---|---|---|---|---|
| function_tt: whole column with logic | 0 failures | 0 | tt | schematic, full run and CI run (column) | met |
| function: whole column, every corner | 0 failures | 0 at tt, ff, fs; ss and sf stopped with a too small time step | all | schematic, full run (column) | pending |
| decision: count = threshold -1, +1 | 0 wrong | tt 0, ss 5; ff, sf, fs stopped with a too small time step | all | schematic, CI run of 113f297 (mac) | pending |
| decision_200mhz (stretch, gates nothing) | 0 wrong | 11-12 wrong at every corner | all | schematic, CI run of 113f297 (mac at 200 MHz) | missed |
| step15: bitline step at count 15 | >= 20 mV | 14.18 mV (tt 22.5, ff 25.9, sf 18.9, fs 21.4) | ss | schematic, full run (step) | pending |
| offset_residual: after trim | <= 8 mV, 40 samples | <= 8 mV in 11-13 of 38-39 samples a corner | all | schematic, full run (offset) | pending |
| trim_range: untrimmed over range, 3 sigma | within +-1 | untrimmed sigma 31-44 mV against a range of about +-41 mV | all | schematic, full run (offset) | pending |
| trim_step: largest trim step | <= 2.5 mV | 1.09 mV over the four levels (LSB 0.318-0.325 mV, range 40.9-41.8 mV); in the full run the bench timed out at 30 min | tt | schematic, scratch (trim deck alone, 81 min) | pending |
| sense_delay: SAE to Y, 20 mV | <= 1.5 ns | 1.071 ns at 0 C, 0.941 ns at 100 C | ss | schematic, full run (sense) | met |
| energy: per evaluation, 100 MHz | <= 0.4 pJ | 0.785 pJ | tt | schematic, full run (energy) | pending |
| powerdown_current | <= 100 nA | 204.6 nA | ff | schematic, full run (powerdown) | pending |
| wake_cycles: PD release to first correct read | <= 64 | 22 at every corner | all | schematic with logic, full run (wake) | met |
| model_bitline | <= 5 mV | no model yet | tt | - | pending |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | RTL in Icarus, full run (logic) | met |
| flow_violations, setup, hold slack | 0, >= 0, >= 0 | 0, 0.1929 ns, 0.1352 ns | slow, fast | stock flow on the logic, full run (flow) | met |
| wake_from_collapsed (own) | <= 50 mV | 0.015-0.033 mV | all | schematic, full run and CI run (wake) | met |
| pd_current_flat (own) | +-10 % | -0.16 % | ff | schematic, full run (powerdown) | met |
| pd_vddv_collapsed, write_across_release, pd_decisions (own) | 50 mV, 0, 0 | 0.0014-0.0095 mV, 0 bits lost, 0 wrong (ss 1 wrong); tt stopped at 98 ns | all | schematic, full run (powerdown) | pending |
| hold_after_window (own) | 0 | 0, ss 1 | all | schematic, full run (step) | pending |

## Use

On a fresh machine with the tools below on PATH:

    make mac      # one evaluation on transistors: COUNT=9 THRESH=8 CORNER=ss TEMP=100 VDD=1.08
    make test     # what CI runs: build, pytest, and the whole sign-off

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
scipy, pytest) where they are missing.

Other targets: `make build` (netlists and logic from source), `make offset`
(the offset bench at tt), `make wake`, `make trim` (every trim transition at
the four levels, at TRIM_CORNER, default tt), `make crossings` (the
specification's ranges crossed, outside CI; results in doc/crossings.md),
`make signoff`, `make benches` (types out the whole-column decks from
benches/gen_benches.py).

## Tools

The project needs ngspice 45 (with d_cosim and Icarus' ivlng), xschem, Icarus
Verilog, Yosys and OpenROAD with its flow scripts, the IHP SG13G2 kit under
$PDK_ROOT, Python 3 with numpy, scipy and pytest, and `signoff`, the
sign-off command, which runs every bench at the specification's corners and
holds each figure to its limit. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of what is not met or not built yet, signoff/pending, which
CI prints.

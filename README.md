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
signoff/onecim.toml` of commit 738d6cd (2026-12-25); "wake runs" are `signoff
sim signoff/onecim.toml wake` at each corner on the wake deck with its step
pilot (commit after 738d6cd, doc/failures.md 44); "scratch" is a named deck
run outside signoff. Rows not met stand in signoff/pending with their
reasons; doc/ci-budget.md has the CPU time of CI (310.8 core-minutes in the
CI run of commit 5b62065, .ci/run on a clean clone: make test exit non-zero,
SIGNOFF FAIL only for write_across_release and pd_decisions at ss, which
were then added to signoff/pending; every other failure was on that list).

| row | limit | figure | corner | source, run | status |
|---|---|---|---|---|---|
| decision: count = threshold -1, +1 | 0 wrong | 0 at tt, ff, sf, fs; 6 at ss (Y settles too late) | all | schematic, full run (mac) | pending |
| decision_200mhz (stretch, gates nothing) | 0 wrong | 6-17 wrong a corner | all | schematic, full run (mac at 200 MHz) | missed |
| step15: bitline step at count 15 | >= 20 mV | 20.21 mV (tt 20.44, ff 18.26, fs 18.97) | ss | schematic, full run (step) | met |
| offset_residual: after trim, 40 samples | <= 8 mV | worst 1.5 (tt), 2.5 (ss), 3.5 (sf), 1.5 (fs) mV; 13.5 mV at ff, 2 of 40 samples above 8 | all | schematic, full run (offset) | pending (ff) |
| trim_range: untrimmed over range, mean +- 3 sigma | within +-1 | ff 0.02 +- 0.54, tt 0.01 +- 0.25, ss 0.005 +- 0.16 | all | schematic, full run (offset) | met |
| offset_untrimmed (stretch): sigma | printed | 6.50 tt, 3.85 ss, 15.7 ff, 4.33 sf, 6.23 fs mV | all | schematic, full run (offset) | printed |
| trim_step: largest trim step | <= 2.5 mV | 0.92-1.03 mV (the -0 -> +0 step) | all | schematic, full run (trim, CI mode) | met |
| sense_delay: SAE to Y, 20 mV | <= 1.5 ns | 0.991 ns at 0 C, 0.983 ns at 100 C | ss | schematic, full run (sense) | met |
| energy: per evaluation, 100 MHz | <= 0.4 pJ | 0.974 pJ (split: doc/energy.md) | tt | schematic, full run (energy) | pending |
| powerdown_current | <= 100 nA | 52.5 nA (split: doc/powerdown.md) | ff | schematic, full run (powerdown) | met |
| wake_cycles: PD release to first correct read | <= 64 | 22 (ss 23) | all | schematic with logic, wake runs | met |
| function_tt: whole column with logic | 0 failures | 0 | tt | schematic, full run (column) | met |
| function: whole column, every corner | 0 failures | 0 at tt, sf, fs; 11 at ss (Y late); ff stopped at 1.06 us | all | schematic, full run (column) | pending |
| model_bitline | <= 5 mV | no model yet | tt | - | pending |
| logic_bench, logic_reset | 0, 0 | 0, 0 | - | RTL in Icarus, full run (logic) | met |
| flow_violations, setup, hold slack | 0, >= 0, >= 0 | 0, 0.1929 ns, 0.1352 ns | slow, fast | stock flow on the logic, full run (flow) | met |
| tie_offset (own): tie point at the amplifier | <= 2 mV | 0.36-1.09 mV | all | schematic, full run (mac) | met |
| y_settled (own): Y right 1 ns before CLK falls | 0 late | 0 at tt, ff, sf, fs; 16 at ss | all | schematic, full run (mac) | pending |
| held_differential (own): held against bitline | <= 1 mV | 0.23-0.90 mV at tt, ff, fs; 6.16 mV at ss (count 16); sf stopped at 1.4 ns | all | schematic, full run (step) | pending |
| level16_floor_ss, level16_over_vth (own) | >= 0.72 V; >= Vth + 0.15 V | 0.752 V at ss; 0.37-0.86 V over Vth (sf stopped) | ss; all | schematic, full run (step) | met; pending (sf) |
| hold_after_window (own) | 0 | 0 at tt, ss, ff, fs; sf stopped at 1.4 ns | all | schematic, full run (step) | pending |
| pd_entry_undershoot (own): lowest node in power-down entry | >= -0.2 V | -0.040 to -0.047 V | all | schematic, full run (powerdown) | met |
| wake_from_collapsed, pd_current_flat, pd_vddv_collapsed (own) | 50 mV, +-10 %, 50 mV | 0.9-2.3 mV; 0.001 % at ff; 0.04-0.13 mV | all | schematic, full run | met |
| write_across_release, pd_decisions (own) | 0, 0 | 0, 0 at tt, ff, sf, fs; 7 read-back and 1 decision wrong at ss (Y late) | all | schematic, full run and powerdown at ss alone | pending |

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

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
- the wordline window is timed by a replica inverter chain whose pull-downs
  are the cell's read stack, and the amplifier fires only after the window
  has closed and its input switches have opened;
- calibration puts both amplifier inputs on the reference bitline while its
  own cells pull it to the threshold's level, so the trim is found at the
  common mode where it is used.

## Block diagram

```
 A[15:0] --> [rwldrv x16: A.WLEN.!CAL] --RWL[15:0]--> [array16: 16 x cim8t] --RBL--+
 WWL[15:0] -> [periphery: WWL.!PD.VOK, always on] --WWLG[15:0]--> both columns     |
 WD, WR ---> [periphery: write drivers] --WBL/WBLB, WBLR/WBLBR                [precharge: precharge,
 WLEN.!RD -> [periphery: RWLR driver] --RWLR--> [refcol16: 16 x cim8t] --RBLR--+ equalizer, input
 CLK -> [periphery: PCB, CLKD] -> [saedelay: replica chain] -> WLEN, TRK, SAE    switches, headers]
 PD --> headers VDD -> VDDV; VDDV discharge; clamps                                  | INP, INN
                                                          T[7:0] --> [senseamp + trim + SR latch] --> Y
 onecim_ctrl (SystemVerilog): wait for VDDV, SAR of read code and threshold code -> T, CAL, RD, READY
```

Blocks, ports and timing: doc/design.md. Leaf cells are xschem schematics in
cells/ (cim8t, rwldrv, precharge, senseamp, saedelay), netlisted by make into
build/; the levels above are hand-written SPICE in spice/ (array16,
refcol16, periphery, onecim) and spice/ctrl.sp places the logic
(rtl/onecim_ctrl.sv) in the benches through ngspice's d_cosim with Icarus.

## Results

RESULTS_TABLE

## Use

On a fresh machine with the tools below on PATH:

    make mac      # one evaluation on transistors: COUNT=9 THRESH=8 CORNER=ss TEMP=100 VDD=1.08
    make test     # what CI runs: build, pytest, and the whole sign-off

`make mac` takes COUNT, THRESH, CORNER, TEMP and VDD. Other targets: `make
build` (netlists and logic from source), `make offset`, `make wake`, `make
signoff`, `make benches` (types out the whole-column decks from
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

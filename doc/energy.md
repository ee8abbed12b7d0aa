# Energy per evaluation by block

The specification's row: at most 0.4 pJ an evaluation at tt, 100 MHz (every
row active, count 15 against threshold 14). The architecture's budget:
wordlines and drivers 0.12; bitlines (overlap and recharge) 0.07; sense
amplifier with trim 0.08; replica chain, WLEN, SAE 0.07; clock and phases
0.03: 0.37 pJ.

The energy bench (benches/energy.sp) writes 15 weights of one and threshold
14, holds A at all ones (count 15 against 14 every cycle), and holds T at
code +0 (code 128) with CAL = RD = 0 from the host; at +0 only the trim's
side unit switches with SAE. On the drawn precharge and amplifier it printed
1.055 pJ at tt (full run of commit f81266a); the figures in the sections
below are from the schematic leaves. In use the logic applies the
calibrated code, and every selected bit's drive line and units then switch
in each evaluation too, so a code away from +0 takes more. Whole column at
tt on the drawn leaves, A held at all ones, T fixed (scratch runs, tree of
commit 146ee30): 1.08 pJ at code 128, 1.26 pJ at code 174 (the code that
the logic finds there), 1.41 pJ at code 255; with the logic calibrating,
1.27 pJ.

## Now: the folded cell and the NOR row drivers

The energy bench printed 0.823 pJ at tt (`signoff sim signoff/onecim.toml
energy --corner tt`, schematic), down from 0.977 pJ, after two changes. Each
was checked with the step bench at tt and ss and the mac bench at tt and ss
(`signoff sim signoff/onecim.toml step|mac --corner tt|ss`), schematic.

Attempt 2, the column's wires and drivers. The read device MRI of cim8t
(W 0.15, L 10) is folded into four series segments of L 2.5 under one gate,
so the cell's pitch along the column falls from about 11.5 to 5 um. Every
wire estimate that follows the pitch is scaled: the bitlines 40 to 19 fF
(array16, refcol16), WLEN, CALB, RDB and PD along the driver column 39 to
18 fF (onecim); RWL keeps 2.5 fF (its driver pair now sits side by side in
the shorter row). The WLEN driver went from 5/3 to 3/1.8 um and its NAND
from 1.2 to 0.75 um; the PCB driver's load (the two 9 um precharge gates and
a wire that does not follow the pitch) is unchanged, so it stays. The
replica stacks of saedelay are folded alike. Measured:

| variant | energy, tt | step15, ss | level16, ss | held differential, ss | kept |
|---|---|---|---|---|---|
| before (this tree, commit fa061ef) | 0.977 pJ | 22.02 mV | 0.761 V | 0.63 mV | - |
| 19 fF bitlines, C1 1.8 um | - | 25.25 mV | 0.703 V | 3.23 mV | no |
| 19 fF bitlines, C1 1.3 um | 0.859 pJ | 24.75 mV | 0.725 V | 2.26 mV (count 0) | no |
| bitlines with a 21 fF balance MIM, C1 2.9 / 2.5 / 2.05 um | - | 25.0 / 23.5 / 22.3 mV | 0.706 / 0.731 / 0.755 V | 4.71 / 2.40 / 1.22 mV | no |
| bitlines with the balance MIM, C1 1.8 um (commit 62187f0) | 0.872 pJ | 22.35 mV | 0.766 V | 0.97 mV | yes |

On the 19 fF bitline the held differential missed its 1 mV row at ss: when
TRK falls, the input switches' gates lift the bitlines (36 mV from TRK to
SAE against 27 mV before) more than the held nodes, and the switches, which
close at levels that depend on the bitline's level, freeze a different part
of that lift on each side (2.3 mV at count 0). A kit MIM of 3.7 x 3.7 um
(about 21 fF) on each read bitline restores the former ratio; it costs about
16 fJ of recharge at count 15 and 14. With it the held differential is
limited by the input switches' lag at the lowest level (count 16): it stays
under 1 mV only while count 16 holds about 0.76 V at ss, which sets C1. The
folded stacks also pull harder in the window (count 16 fell 0.365 V/ns
against 0.320 at ss on the same load), so the replica keeps C1 at 1.8 um.
Kept: 0.872 pJ, step15 22.35 mV at ss (23.65 mV at tt with C1 2.05 um; tt
was not run at 1.8 um), mac at tt and ss: decision 0, y_settled 0, tie
offset 0.228 and 0.126 mV; SAE comes 0.30 ns earlier after PCB at ss
(1.48 ns against 1.78), so Y does too. At 200 MHz (stretch row) the mac
bench had 6 wrong at tt and 12 at ss (12 and 9 before).

Attempt 3, the row drivers' inner node. Each of the 32 drivers was a NAND3
(A, CALB, WLEN) and an inverter, so its inner node N (three PMOS drains, a
contacted NMOS drain and the inverter's 0.45 um of gate, about 1.4 fF)
swung every evaluation. Now a static NAND2 makes EB = NOT (A AND CALB),
which changes only in precharge, and a NOR2 of WLENB and EB drives RWL
(PMOS stack 0.3/0.3 um, EB on top so its inner node stays at VDDV on a
selected row; the closing NMOS 0.15 um on WLENB); saedelay drives WLENB
(4/1.5 um, from WLEN, whose driver shrinks to 1.2/1 um and now carries the
eight replica switches and WLENB's driver only). The close path keeps its
number of gates. The window closed earlier against TRK, and at C1 1.8 um
count 16 sank to 0.740 V at ss with a held differential of 1.06 mV, so C1
went to 1.2 um (the kit's minimum is 1.14 um). Measured: 0.823 pJ at tt
(0.829 pJ at C1 1.8 um); step15 22.08 mV at ss and 23.83 mV at tt; held
differential 0.533 mV at ss, 0.378 mV at tt; count 16 at 0.765 V at ss;
SAE 1.40 ns after PCB at ss; mac at tt and ss: decision 0, y_settled 0,
tie offset 0.107 and 0.126 mV; at 200 MHz (stretch row) 0 wrong and 12
late at tt, 12 wrong at ss (commit 2faa322).

Also run on commit 2faa322: the column bench at tt (function 0 failures)
and the powerdown bench at ff (52.46 nA; pd_entry_low -0.074 V against
-0.040 to -0.046 V before; every row met). Read on the waveforms (scratch
copy of the energy deck, tt): WLENB falls 0.09 ns after WLEN rises, and
RWL and RWLR rise together 0.12 ns later through the NOR's PMOS stack,
0.15 ns before PCB releases the bitlines, and close together 0.06 ns after
WLENB rises. The opening overlap is shorter than with the former inverter;
a wider PMOS stack would lengthen it at some energy. Not run: wake, offset,
trim, sense, and any bench at sf, fs or ff other than powerdown.

A first form of attempt 3, the inverter's PMOS from 0.3 to 0.15 um in the
old driver, gave 0.851 pJ against 0.872 (energy bench, tt) and was set
aside for the NOR, which removes the node that PMOS loaded.

Split of the present netlist: a scratch copy of the energy bench's deck at
tt (run by `signoff sim signoff/onecim.toml energy --corner tt`, then with
`ngspice -b` beside signoff's .spiceinit) with a 0 V source in each block's
VDDV pin and in the supply of each saedelay stage (its PMOS sources and
wells); energy = VDD x charge over the bench's four cycles. The header sits
in the precharge leaf, so that block's share is the total less the others.

| block | fJ, commit 2faa322 | fJ, commit 62187f0 | fJ, commit fa2bcad | budget, fJ |
|---|---|---|---|---|
| main row drivers (16 rwldrv) | 82.2 | 113.3 | 112.7 | 120 with the reference rows' |
| reference row drivers (16 rwldrv) | 82.3 | 113.3 | 112.7 | |
| saedelay | 296.8 | 269.8 | 333.0 | 70 |
| precharge block: bitlines, balance MIM, equalizer, switches, decap (the remainder, with the always-on VDD side and the arrays' VDDV) | about 146 | about 160 | about 197 | 70 |
| sense amplifier with trim | 180.8 | 181.1 | 184.2 | 80 |
| periphery, switched part | 34.0 | 34.0 | 36.3 | 30 |
| total (the deck; the energy bench printed the same to 0.1 fJ) | 822.6 | 872.1 | 977 | 370 |

saedelay by stage, commit 2faa322 (62187f0, fa2bcad): WLENB driver 76.0 (-,
-), PCB driver 57.7 (56.6, 55.8), SAE buffer 51.9 (52.0, 51.6), stage node S
against the stacks 32.8 (33.2, 44.0), WLEN driver 22.1 (64.4, 99.4), release
chain 11.7 (11.7, 11.6), SLB 10.6 (10.5, 13.1), WLEN's NAND 10.1 (17.6,
29.0), TRK 9.5 (9.5, 9.4), settling chain 7.7 (7.6, 7.6), detector DONE 6.6
(6.6, 11.3). The split of fa2bcad is the one below, taken the same way.

## Split

Scratch run (schematic), tt, 1.2 V, 27 C: a copy of spice/onecim.sp with a
0 V source in each block's VDDV pin and saedelay split by stage, the host
writing 15 weights of one and threshold 14, T at +0, every evaluation A =
all ones; energy = VDD x charge a cycle over four cycles. Netlist of the
column with the present amplifier, before the settling delay of saedelay was
shortened (`ngspice -b` of that deck beside signoff's .spiceinit). Total
981 fJ; the energy bench printed 0.980 pJ on the same netlist
(`signoff sim signoff/onecim.toml energy --corner tt`).

| block | fJ | budget, fJ |
|---|---|---|
| main row drivers (16 rwldrv) | 113 | 120 with the reference rows' |
| reference row drivers (16 rwldrv) | 113 | |
| saedelay: WLEN path 143, stage precharge against the stacks 51, SAE buffer 52, PCB driver 33, release chain 14, detector 11, settle 11, TRK 9 | 325 | 70 |
| precharge block, bitlines and the always-on side (the remainder) | about 218 | 70 |
| periphery, switched part (clock buffers, CAL, RD, write drivers idle) | 38 | 30 |
| sense amplifier with trim | 174 | 80 |

The amplifier alone (scratch deck, tt, 100 MHz, code +0, Y toggling every
evaluation) took 206 fJ from VDDV: core 125, SAE buffer 50, SR latch and
output 31, trim logic under 0.01 fJ; the SAE pin's load (the trim bank's
drive gates) adds 48 fJ at +0 and 134 fJ at the full code, charged by
saedelay's SAE driver.

## Commit fa2bcad, before the folded cell

The energy bench printed 0.977 pJ in the full run of commit ff2f8b8 (tt),
after the 9 um precharge with its shorter overlap, the stronger input
switches and the tail of L 0.26: the total moved by under 1 %.

Split of commit fa2bcad: a scratch copy of the energy bench's deck at tt
(`signoff sim signoff/onecim.toml energy --corner tt`, then the deck run
with `ngspice -b` beside signoff's .spiceinit) with a 0 V source in each
block's VDDV pin, energy = VDD x charge over four cycles, as the bench takes
it; the deck printed 0.977 pJ, as the bench did. The header sits in the
precharge leaf, so that block's own share is the total less the others.

| block | fJ | budget, fJ |
|---|---|---|
| main row drivers (16 rwldrv) | 112.7 | 120 with the reference rows' |
| reference row drivers (16 rwldrv) | 112.7 | |
| saedelay (WLEN path, stage node, PCB driver for the two 9 um precharge gates, SAE buffer, release and settling chains) | 333.0 | 70 |
| precharge block: bitlines, equalizer, switches and decap (the remainder, with the always-on VDD side) | about 197 | 70 |
| sense amplifier with trim | 184.2 | 80 |
| periphery, switched part | 36.3 | 30 |
| arrays' VDDV (the long read devices' gates) | 0.7 | |

saedelay's 333 fJ by stage (the same deck, a 0 V source in each stage's
supply): WLEN driver 99.4 (about 69 fF: 39 fF of wire estimate, 32 driver
and 8 replica gates, its own drains), PCB driver 55.8 (the two 9 um
precharge gates), SAE buffer 51.6 (the trim bank's drive gates), stage node
S against the stacks 44.0, WLEN's NAND 29.0, SLB 13.1, release chain 11.6,
DONE 11.3, TRK 9.4, settling chain 7.6.

Each row driver spends about 7 fJ an evaluation, about 5 fF of RWL line
(2.5 fF of wire, the driver's own drains, one 0.15 um gate a cell) at
1.2 V; the drivers are minimum size already, so the cut there is the wire,
set by the cell's pitch. Not tried in this commit.

## Before

The first circuit (commit 05c5706, count 15 against 14, all rows on):
0.785 pJ: precharge against the stacks during the overlap 115 fJ; recharge
94; RWL drivers 113; RWLR 76; sense amplifier 155 (SAE buffers 62, trim 49,
latch 40); replica chain and WLEN 144; clock buffers and PCB 76.

## Where the energy goes now, and what would cut it

The energy rose from 0.785 to about 0.98 pJ with the reference column made a
replica in time (sixteen reference-row drivers), the 11.5 um pitch's wire
estimates and an amplifier sized for offset; attempts 2 and 3 above took it
to 0.823 pJ. What is left, against the architecture's lines:

- Wordlines: the 32 RWL drivers (164 fJ) and the WLEN/WLENB drivers (98 fJ)
  take 262 fJ against 120. Each RWL swings about 4.5 fF (2.5 fF of wire,
  its driver's drains, one switch gate) from rail to rail, 32 a cycle, and
  WLENB about 40 fF. The reference rows alone take 82 fJ and half of WLENB.
- saedelay besides WLEN: the PCB driver (58 fJ) is the two 9 um precharge
  gates, sized for the former bitline; the SAE buffer (52 fJ) charges the
  trim bank's drive gates on SAE; S and the chains about 90 fJ.
- Sense amplifier 181 fJ against 80; precharge and bitlines about 146 fJ
  against 70, of which the balance MIM's recharge is about 16 fJ.

What 0.4 pJ would need. At 1.2 V, 0.4 pJ is 0.33 pC, about 280 fF switched
from rail to rail a cycle; the 32 wordlines and WLENB already switch about
185 fF. Cuts that the present architecture allows, estimated from the split:
input switches and precharge resized for the 5 um pitch's bitline, so the
balance MIM goes and PCB's load halves (about 45 fJ); the row drivers under
the array's pitch beside their row, so RWL's wire falls from 2.5 to about
1 fF (about 70 fJ); WLENB's driver resized to match (about 20 fJ); the trim
bank's drive gates off SAE and an amplifier sized for energy at its floor of
about 125 fJ (R13), about 55 fJ. Together
about 190 fJ: near 0.63 pJ at code +0, before the calibrated code's share
above. The rest needs the architecture to change: the
reference column's sixteen rows switched every cycle (82 fJ and half of
WLENB) traded for a reference that keeps the timing replica with fewer
wordlines, and a lower swing on the wordline and amplifier supplies, which a
single-supply macro at 1.2 V does not have. The row stands in
signoff/pending.

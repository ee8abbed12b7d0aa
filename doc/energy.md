# Energy per evaluation by block

The specification's row: at most 0.4 pJ an evaluation at tt, 100 MHz (every
row active, count 15 against threshold 14). The architecture's budget:
wordlines and drivers 0.12; bitlines (overlap and recharge) 0.07; sense
amplifier with trim 0.08; replica chain, WLEN, SAE 0.07; clock and phases
0.03: 0.37 pJ. All figures are from the schematic (no layout is drawn yet).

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

## Now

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

The energy rose from 0.785 to about 0.98 pJ: sixteen reference-row drivers
in place of one RWLR driver (a replica in time, tie offset from about
1 mV a count to under 0.5 mV at ss), the WLEN wire estimate from 8 to 39 fF
(the cell's real pitch of 11.5 um), a stronger WLEN driver, and an amplifier
with a 16u/0.26u pair and 18.9 fF hold capacitors (offset sigma from
31-44 mV to 5-15 mV). The larger cuts left: a shorter cell (the 10 um read
device folded, so the column's pitch and with it the bitline, WLEN and
driver-column wires shrink together), a lighter WLEN driver, and an
amplifier sized for energy as well as offset. The row stands in
signoff/pending.

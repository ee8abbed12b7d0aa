# Power-down current by block

The supply current of the column in power-down at ff, 1.32 V, 100 C (the
specification's row: at most 100 nA, weights retained, logic excluded),
split by the block that draws it from VDD, beside the budget of each. All
figures are from the schematic (leaf cells netlisted from xschem, with
junction areas and estimated wire loads); no layout is drawn yet.

| block | draws from VDD through | nA | budget, nA |
|---|---|---|---|
| storage, weight column (array16) | 16 cells: cross-coupled pairs, access devices | 24.07 | |
| storage, reference column (refcol16) | 16 cells: cross-coupled pairs, access devices | 26.62 | |
| storage, both columns | | 50.69 | 52 |
| write-wordline gating (16 wwlgate) | nothing: the gates sit on VDDV, which is at 0 V, and each row's clamp on PD has its drain at 0 V | 0 | 15 |
| VDDV detector (no PD buffer is left) | two stacked thick-oxide paths, both off | -0.05 (below 0.1 in size) | 6 |
| header (precharge leaf, VDD pin) | 4/0.25 um lv PMOS, off, into the collapsed VDDV | 4.83 | 5 |
| total | | 55.47 | 78 |

The powerdown bench now takes the current over 200 ns from 460 ns into
power-down (52.19 nA at ff against 52.49 nA at the end of a 2.5 us
power-down, drift -0.5 %; scratch signoff sim runs, doc/ci-budget.md).

Source: scratch run (schematic), ff, 1.32 V, 100 C, of the periphery of
commit def9850; mean current over the last 200 ns of a 2.5 us power-down,
drift between the two 100 ns halves 0.31 %. The powerdown bench with the
logic (`signoff sim signoff/onecim.toml powerdown --corner ff`) printed
55.54 nA at commit 6d8af3c, whose periphery differs only in a 0.15/1 um
discharge device (drift 0.004 %, VDDV 0.32 mV in power-down, 0 bits lost,
0 wrong decisions); at def9850 that bench stopped with a too small time
step 307 ns after the release of PD, in the wake-up calibration. At fs,
1.08 V, 100 C it printed 15.03 nA (def9850).

Before (commit 05c5706, same scratch deck): 197.3 nA, of which the
periphery drew 141.7 nA (16 kit AND3 gates on VDD, each leaking through its
off output PMOS, the kit NAND2 and inverter of the detector and the PD
inverter), storage 50.7 and the header 4.85 nA. The full run printed
204.6 nA there.

## How the split was made

A plain ngspice deck, run outside signoff with one thread (`ngspice -b
DECK` beside the .spiceinit that signoff writes, which loads the kit's PSP
models): the kit's ff corner (mos ff, res and cap bcs, .temp 100, VDD
1.32 V), the leaf netlists of build/ (`make build`), spice/array16.sp,
spice/refcol16.sp and spice/periphery.sp, and the column top spice/onecim.sp
with one change: the VDD pin of each of XARR, XREF, XPER and XPRE on its own
net, joined to VDD by a 0 V source (VAMA, VAMR, VAMP, VAMH), whose currents
are the rows above. No logic: every host pin through 100 ohm (the clock
through 50 ohm) with 30 ps edges; CLK, CAL, RD, A[15:0] and T[6:0] held low,
T7 high. The host writes a checkerboard and threshold 6 (a row every 2.5 ns,
WWL from 0.3 to 1.8 ns of the slot), raises PD at 70 ns, toggles every WWL
on inverted data 20-60 ns later, holds PD for 2.5 us, and averages the
current of each source over the last 200 ns
(`meas tran ... integ i(v.xdut.vama) from=2370n to=2570n`). Then it holds
row 5's WWL across the release of PD, writes row 3 with inverted data 20 ns
after it, and reads every cell's Q: 0 bits lost.

## Power-down entry

When VDDV was emptied in about 5 ns (a 1/0.13 um discharge NMOS), the
gates of the read stacks' long devices, which sit on VDDV, fell faster than
those devices could hold their source nodes: the source node of every
cell's long device went to -0.35 V, turned the RWL switches above it on,
and pulled RBL and RBLR to -0.27 V, INP to -0.16 V and INN to -0.21 V
(ff, scratch). The replica chain's stage node fell to -0.36 V the same way.
The discharge device is now 0.15/0.5 um: VDDV falls to 0.5 V in 40-46 ns
and is below 2 mV 200 ns after PD rises at every corner. Lowest level over
the first 330 ns of power-down (scratch, schematic):

| corner | RBL, RBLR | INP, INN | TRK | WBL, WBLB, WBLR, WBLBR | VDDV 200 ns after PD |
|---|---|---|---|---|---|
| ff, 1.32 V, 100 C | +40 mV | +44 mV | +0.9 mV | -51 mV | 1.2 mV |
| tt, 1.2 V, 27 C | +181 mV | +181 mV | +57 mV | -47 mV | 0.8 mV |
| ss, 1.08 V, 0 C | +240 mV | +240 mV | +123 mV | -42 mV | 0.8 mV |
| sf, 1.08 V, 0 C | +91 mV | +91 mV | +3.4 mV | -42 mV | 0.8 mV |
| fs, 1.08 V, 100 C | +143 mV | +147 mV | +58 mV | -42 mV | 1.8 mV |

Over a whole 2.5 us power-down the bitlines and amplifier inputs then leak
down toward 0 V from above (+2.5 mV at ff with the 0.15/1 um device). The
write bitlines' dip is the dead write drivers' input coupling as WD and WR
toggle in power-down, not the discharge. Inside the cells the long
device's source node still falls to -0.10 V at ff and -0.24 V at ss, 0 C,
at the end of the discharge, when the device is already off and its gate's
last fall couples a node of a fraction of a femtofarad; a slower discharge
barely helps there (-0.21 V at ss with L = 1 um, -0.18 V with L = 2 um).
Its RWL switch, gate at 0 V, conducts only below threshold, and the
bitlines stay above ground. The sense amplifier's trim decoder nodes
between two PMOS (EP0M..EP6M) fall to -0.33 V at ff and -0.54 to -0.61 V at
tt, ss, sf and fs; they are p+ in the n-well of VDDV, which is at 0 V, so
their junctions are reverse-biased.

A 0.15/1 um discharge (55-61 ns to 0.5 V) kept the bitlines as high and
the trim decoder nodes at -0.17 V at ff, but the wake bench released PD
with 75 mV on VDDV at fs, 200 ns into power-down (limit 50 mV).

## Wake-up and a write

VOK rises 5.9 ns after PD falls at ff, 1.32 V, 100 C, and 12.0 ns after at
ss, 1.08 V, 0 C, when VDDV is at 1.16 V and 1.05 V (88 % and 97 % of VDD): the
detector's trip is 0.59-0.80 V in DC and its thick-oxide stages add their
delay. At ss, 1.08 V, 0 C a 1.5 ns write pulse reaches WWLG in 99 ps, rises
in 75 ps (10-90 %) to VDDV (1.06 V) and keeps its 1.52 ns width; row 3,
written 20 ns after PD falls, flips 72 ps after its WWLG crosses half the
supply (scratch, schematic).

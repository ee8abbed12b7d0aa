# ONECIM design: signals, ports and timing

The column's blocks, their ports in netlist order, and the timing that ties
them together. Sizes and their reasons stand beside the devices in each
schematic (cells/*.sch) and hand-written level (spice/*.sp).

## Supplies

| net | what | where |
|---|---|---|
| VDD | always-on supply, 1.08-1.32 V | bit cells (storage and read stack), the thick-oxide PMOS header, the thick-oxide VDDV level detector |
| VDDV | switched periphery supply, VDD through the header when PD = 0 | precharge, input switches, sense amplifier, wordline drivers, write-wordline gates, write drivers, replica chain, phases |
| VSS | ground | everything |

## Leaf cells (xschem, cells/NAME.sch, netlisted to build/NAME.spice)

| cell | ports, in order | function |
|---|---|---|
| cim8t | WWL WBL WBLB RWL RBL VDD VDDV VSS | 6T storage on VDD (Q on the WBL side); read stack RBL - select NMOS gated by Q - RWL switch - long NMOS gated by VDDV (sets the cell current; folded into four series segments of L 2.5 um, so the cell's pitch along the column is 5 um) - VSS. Q = 1 conducts. The long device's channel sits at the bottom of the stack, behind two switches, so its charge cannot reach RBL when RWL closes, and its gate on VDDV collapses in power-down (its gate tunnelling would otherwise dominate the power-down current). |
| rwldrv | A WLENB CALB PD RWL VDDV VSS | RWL = NOR(NAND(A, CALB), WLENB) on VDDV: the NAND of the static inputs does not switch in an evaluation, only the NOR on WLENB does; an NMOS on RWL, gated by PD (always-on level), clamps it low in power-down. The same cell drives each reference row: RWLRi = NOT WLENB AND RDB (A on VDDV, CALB on RDB). |
| precharge | RBL RBLR PCB CAL TRK PD INP INN VDD VDDV VSS | PMOS precharge of RBL and RBLR to VDDV and PMOS equalizer, all on PCB = 0; matched transmission gates RBL->INP (TRK AND NOT CAL), RBLR->INP (TRK AND CAL), RBLR->INN (TRK); thick-oxide PMOS header VDD->VDDV on PD = 0; MOS decap on VDDV. |
| senseamp | INP INN SAE T0 T1 T2 T3 T4 T5 T6 T7 Y VDDV VSS | current-controlled latch (StrongARM family): held INP and INN (18.9 fF MIM each) on the gates of the NMOS input pair (16u/0.26u), one tail switch below the pair turned on four inverters after SAE, PMOS reset of the pair's drains and the latch outputs while SAE = 0. Signed trim by charge injection onto the held inputs: one binary bank of single-finger unit capacitors (bit k = 2^k units) joined to the side that T7 selects, a dummy of equal capacitance on the other side; static gates pass the SAE edge only to the selected bits, and one side unit is always driven, so no code is balanced. SR latch on equal inverter loads holds Y from one SAE to the next. |
| saedelay | CLKD WLEN TRK SAE PCB WLENB VDDV VSS | replica chain: WLEN rises with CLKD, and WLENB, its complement, drives the 32 row drivers; CLKD through three long-L inverters and a drive stage makes PCB, which releases the bitlines and the stage node S with one edge; eight replica read stacks (the cell's stack, opened by WLEN) discharge S onto a MIM stage capacitor; when S crosses the detector's trip WLEN falls (the wordlines close), TRK falls a settling delay later (three long-L inverters), then SAE rises; all return with CLKD low. |

## Hand-written levels (spice/NAME.sp)

| level | ports, in order |
|---|---|
| array16 | WWL0..WWL15 RWL0..RWL15 WBL WBLB RBL VDD VDDV VSS |
| refcol16 | WWL0..WWL15 RWLR0..RWLR15 WBLR WBLBR RBLR VDD VDDV VSS |
| periphery | PD WWL0..WWL15 WD WR CAL RD CLK WLEN WWLG0..WWLG15 WBL WBLB WBLR WBLBR CLKD CALB RDB VDD VDDV VSS |
| onecim | VDD VSS CLK PD CAL RD A0..A15 WWL0..WWL15 WD WR T0..T7 Y |

## Polarity

- count = popcount(W AND A). Y = 1 when count > THRESH: the main bitline RBL
  ends below the reference RBLR, that is V(INN) > V(INP).
- THRESH is a thermometer code in the reference column: reference cells
  0..THRESH-1 hold 1. WR is the reference column's write data. Every WWL pulse
  writes both columns of its row (WD into the weight cell, WR into the
  reference cell); a host that changes weights alone writes WR with the
  threshold's bit of that row, and pulses RECAL after any change of the
  reference column.
- Trim: T7 = 1 adds fingers on the INP side, which moves the decision toward
  Y = 0 (the trip point V(INN) - V(INP) rises). The logic searches an
  offset-binary code c, 0..255, mapped T7 = c7, T6..T0 = c7 ? c6..c0 : NOT
  c6..c0, so the applied trim runs -127, ..., -0, +0, ..., +127 as c rises.
- CAL = 1: A is gated off; both amplifier inputs sit on RBLR.
- RD = 1: the reference rows' wordlines RWLR0..15 are gated off (RDB = 0);
  RBLR stays at the precharge level.

## Timing, one clock cycle (100 MHz: 5 ns high, 5 ns low)

1. CLK low: PCB = 0, RBL and RBLR precharged and equalized to VDDV; TRK = 1,
   so INP and INN follow them; SAE = 0 resets the amplifier; Y is held.
2. CLK rises; CLKD (CLK through two buffers) raises WLEN and drops WLENB at
   once: RWL[i] = A[i] and every RWLRi open the read stacks while the precharge still holds
   both bitlines, so the stacks' turn-on kick is restored before the window
   starts.
3. PCB rises (CLKD through the replica chain's release path in saedelay,
   about 0.25 ns after the wordlines at ss, the time the 9 um precharge
   takes to restore the stacks' kick): the precharge lets go and the window
   starts; the same edge releases the replica node S.
4. The replica stacks discharge S; when S trips the detector, WLEN falls,
   WLENB rises and every wordline closes (main and reference rows through equal drivers): the
   window ends and the bitlines stand still. The window (PCB rising to RWL
   falling) is set by replica cells on a replica load, so a step per count
   tracks I_cell / C_BL over process, supply and temperature.
5. A settling delay later (three long-L inverters, about 0.8 ns after the
   trip at ss) TRK falls: the input switches open on the still bitlines
   (the held differential within 0.7 mV of the bitlines' at every count and
   corner). SAE rises about 0.3 ns later, 2.7 ns after CLK at ss; the latch
   resolves; the SR latch takes Y about 3.6-3.7 ns after CLK rises at ss.
6. CLK falls: the logic samples Y and only then changes T, CAL and RD, so
   they settle during precharge, a half period before the next SAE.

## Power-down

PD = 1: the header is off and a long NMOS empties VDDV in about 200 ns;
every RWL and RWLR is clamped low by its driver's NMOS on PD, and every WWLG
by an NMOS on PD at its gate, whose supply (VDDV) is gone; the 32 storage
cells stay on VDD. The write-wordline gates take VOK, which a thick-oxide
level detector on VDD holds low in power-down and raises only once VDDV is
up after PD falls, so a write during wake-up cannot reach a cell whose
bitlines are still dead. The logic waits four cycles, then runs both searches; READY rises
after them.

Second design review: cases that held
=====================================

Five cases were raised by reading the block contract and the specification;
each that held for the design as first planned is entered here, with what the
design does about it and the bench or configuration row that keeps it. The
status of each figure is in doc/review.md and signoff/pending.

1. Trim, CAL and RD changing inside the evaluation
--------------------------------------------------

Held. Registers that change on the rising clock edge, which also starts the
evaluation, would move T, CAL and RD about one clock-to-output plus routing
after CLK rises; SAE follows CLK by only about a nanosecond, so a routed
logic could fire the amplifier on a half-changed trim code or switch its
inputs inside the window.

Design: every register of rtl/onecim_ctrl.sv changes on the falling clock
edge, after Y has been sampled there, so T, CAL and RD settle during the
precharge half (5 ns at 100 MHz). The d_cosim wrapper (spice/ctrl.sp) gives
the outputs a flip-flop's clock-to-output delay and kit output buffers.

Kept by: the column and mac benches (decisions after calibration through the
logic), and the flow's constraints (flow/constraint.sdc): T, CAL, RD and
READY launched at the falling edge must settle 1 ns before the next rising
edge, timed at the slow and fast corners with a 5 % derate (rows
flow_setup_slack and flow_hold_slack). Not yet built: the routed delays fed
back into the d_cosim outputs; listed in signoff/pending (flow_delays_in_cosim).

2. Bitlines falling after the wordlines close
---------------------------------------------

Held. The long read device sits on the bitline side of the stack; its channel
charge keeps flowing onto the bitline after RWL closes, so a bitline sampled
at SAE and then left on the amplifier's gates would keep falling while the
latch resolves.

Design: two changes. The cell's long device moved to the bottom of the read
stack, gated by VDDV, behind the RWL switch and the select device gated by Q,
so its channel charge has no path to RBL once RWL closes. And the amplifier
samples before the wordlines close: the replica chain (saedelay) lowers TRK
at the end of the window, which opens the matched input switches in the
precharge block (in use and in calibration), SAE rises after TRK, and WLEN
falls last; INP and INN hold the levels of the end of the window whatever
the bitlines do afterwards.

Kept by: the step bench, which prints the held input at SAE for counts 0..16
and again where Y is sampled at count 15, and checks the decisions of counts
0..16 against threshold 8 with the inputs held until Y is read (own row
hold_after_window in signoff/onecim.toml).

3. Power-down measured before VDDV had collapsed
------------------------------------------------

Held. With only leakage to empty the switched supply's decap, VDDV and the
write bitlines stay high for microseconds after PD rises; current and wake-up
measured at 2 us would see a half-powered periphery.

Design: an NMOS on PD in the periphery discharges VDDV at once in
power-down, so the write drivers and both write bitlines fall to 0 V within
nanoseconds and the state at 2 us is the settled one.

Kept by: the powerdown bench takes the current over 200 ns from 460 ns into
power-down (VDDV is down to about a millivolt by 300 ns), in two halves, and
prints their drift and VDDV there (at ff, where the current is a row, within
0.6 % of the current at the end of a 2.5 us power-down); the
wake bench prints VDDV at the release of PD. Own rows in
signoff/onecim.toml: pd_vddv_collapsed, pd_current_flat and
wake_from_collapsed.

4. A weight write overwriting the threshold
-------------------------------------------

Held. Both columns share the write wordlines; a host that reads WR as 'write
the reference' and writes weights with WR = 0 would clear the threshold.

Design: WR is the reference column's data; every WWL pulse writes both
columns of its row; a host that changes weights alone writes each row's WR
with that row's threshold bit, and pulses RECAL after any change of the
reference column (doc/design.md, Polarity).

Kept by: the mac bench rewrites the weights alone twice for each threshold,
with the reference rewritten with its own bits and no RECAL, and checks the
decisions that follow against the kept threshold; they count in the row
decision (mac.wrong_decisions).

5. The write-wordline gate opening before the write drivers have a supply
-------------------------------------------------------------------------

Held. A gate controlled by PD alone opens the write wordlines at once when PD
falls, while VDDV and the write bitlines are still near 0 V; a write held or
issued then connects both storage nodes of a row to dead bitlines.

Design: the always-on gate is WWL AND NOT PD AND VOK, where VOK comes from a
level detector on VDDV (a NAND2 on VDD with its inputs on VDDV), so a write
reaches the cells only once the drivers have their supply.

Kept by: the powerdown bench holds row 5's write wordline high (with that
row's own data) from two cycles before the release of PD to three cycles
after, and reads every row back after wake-up (own row write_across_release
in signoff/onecim.toml).

Review of the revision: findings R11 to R15
===========================================

Five findings of the review of the revised plan. Each entry says what the
design does about it, the bench or row that keeps it, and the result; the
figures are from the schematic and name their run ("full run": `signoff run
signoff/onecim.toml` of commit 738d6cd; "scratch": the named deck run alone).

R11. A small held node cannot both absorb the tail's kick and follow the bitline
-------------------------------------------------------------------------------

Design: the wordlines (every RWL and RWLR) close when the replica trips; the
input switches open a settling delay later (three long-L inverters in
saedelay), on still bitlines; SAE rises after them. The amplifier's tail
switch sits below the input pair, and each held input carries an 18.9 fF
MIM hold capacitor against the tail's kick.

Kept by: the step bench prints the held differential (INN - INP as SAE
rises) and the bitline differential (RBLR - RBL as the switches open) at
counts 1, 8 and 15, and the largest difference over counts 0 to 16 (own row
held_differential, at most 1 mV); the decisions of counts 0 to 16 with the
inputs held until Y is read (own row hold_after_window).

Result: at ss the held differential lags the bitline's by up to 6.2 mV at
count 16, about 3 % of a 140 mV differential, and by 0.13 mV at the tie;
hold_after_window 0 wrong at ss (step bench, full run; scratch runs of the
step bench at ss). With the longer settling delay of the first cut the lag
was 1.7 mV but Y came too late at ss (doc/failures.md 39); stronger input
switches held it to 0.72 mV at the cost of the step (19.7 mV). The kick at
ss, 0 C, threshold 14 (scratch run of the amplifier with held inputs at
0.753 V): -184 mV common mode, 0.141 V of overdrive left after it, and a
differential part of 0.32 mV with 2 mV on the bitlines, inside the 1 mV
kickback line. Later, a 9 um precharge with a 0.26 ns overlap gave back the
time that stronger switches (n 1u, p 4u) need: the held differential is now
within 0.20-0.66 mV of the bitlines' at every corner and step15 22.02 mV at
ss (full run of commit ff2f8b8; doc/failures.md 48); the row is met. The
kick's figures above were not run again with the present switches.

R12. A droop cap at every corner contradicted the step at ss
------------------------------------------------------------

Design: no droop cap; a floor on the held level at count 16, with VDDV's sag
and the window's start included: the 80 um thick-oxide header keeps VDDV at
1.044 V at the window's start at ss, 1.08 V.

Kept by: the step bench prints the held level at count 16 and the corner's
lv NMOS threshold from a constant-current probe beside the macro (own rows
level16_floor_ss, at least 0.72 V at ss, and level16_over_vth, at least
0.15 V at every corner), and VDDV and both bitlines at the window's start.

Result: see doc/review.md (R12) for the figures of the full run.

R13. The sense amplifier's energy line lay below its floor
----------------------------------------------------------

Design: the trim's unit capacitors are driven by the SAE edge only where
their bit is selected (static transmission gates); unselected bits are held
at VSS and see no edge.

Kept by: the energy bench (count 15 against 14, every row active), and the
split by block in doc/energy.md.

Result: the amplifier took 206 fJ an evaluation at tt (scratch), against
80 fJ; the whole column 0.98 pJ against 0.4 (energy bench). The energy row
stands in signoff/pending. At a calibrated code the selected bits' drive
lines and units switch too: 1.26 pJ at code 174, the code the logic finds at
tt, against 1.08 pJ at +0 (whole column, drawn leaves, scratch).

R14. VDDV's sag and the header's leakage pulled against each other
------------------------------------------------------------------

Design: an 80/0.45 um thick-oxide header (2.6 nA off at ff, 1.32 V, 100 C,
scratch operating point); the detector on thick-oxide stacked devices, no
always-on kit gate.

Kept by: the powerdown bench at ff (powerdown_current, and the split in
doc/powerdown.md), the step bench's VDDV at the window's start at every
corner.

Result: power-down 52.07 nA at ff (powerdown bench, full run of commit
ff2f8b8); VDDV 1.044 V at the window's start at ss (step bench, full run of
commit 738d6cd).

R15. 200 core-minutes did not fit the benches as measured
---------------------------------------------------------

Design: the benches that judge no logic (mac, step, energy, trim, sense,
offset) drive T, CAL and RD from the bench; the offset bench runs 52 cycles
of 5 ns a sample; the trim bench checks the carries only in CI.

Kept by: .ci/run prints the CPU time of `make test` and a table by bench
(doc/ci-budget.md).

Result: the decks took 185.9 core-minutes in the full run of commit
ff2f8b8, make test about 191 (doc/ci-budget.md), after trtol 7 with two
step pilots in the decks with the logic, a shorter column deck and a
shorter power-down (doc/failures.md 51); .ci/run prints the measured figure.

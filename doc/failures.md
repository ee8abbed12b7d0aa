# Design failures

Each failure met while designing, its cause and its fix; and the attempts
on any limit still missed. Figures name the bench and corner that made them;
all are schematic-level (no layout is drawn yet).

## Bit cell and read stack

1. **Long read device gated by Q, on the bitline side.** The first stack (RBL -
   long NMOS gated by Q - RWL switch - VSS) formed its channel at every read:
   Q dipped to 0.52 V (L = 10 um) when RWL opened, the channel charge pushed
   onto RBL (about 2.5 fC) exceeded one count's charge (about 1.6 fC), so RBL
   ended the window higher than it started, and the charge depended on how
   recently the cell was read (2.62 against 1.77 fC). Scratch column runs at
   tt. Fix: RBL - select NMOS gated by Q - RWL switch - long NMOS gated by
   VDDV - VSS, with the wordlines opened under the precharge.
2. **Gate tunnelling of the long device.** About 9 nA/um2 at ff, 100 C: over
   300 nA for 32 cells if its gate sat on an always-on node. Fix: its gate is
   on VDDV, which collapses in power-down.
3. **Leakage against length.** In this kit the lv NMOS off current rises with
   L (0.73 nA at 0.13 um, 2.7 nA at 0.2 um, 9 nA at 0.5 um, ff 100 C): the
   storage NMOS stay at minimum L, the PMOS at 0.5 um.

## Replica timing chain

4. **WLEN too slow.** A 1.2 um driver gave a 400 ps rise; 3/1.5 um now. A
   0.3 um stage PMOS let the replica node sag during the turn-on kick; 1 um.
5. **SAE from one small inverter.** 0.6/0.3 um driving the amplifier's SAE
   switch (6 um) and reset gates gave a slow edge with a shelf at mid-supply
   (mac1 bench, tt). Fix: a taper of three inverters to 3/1.5 um.

## Precharge and headers

6. **Header leakage.** 8/0.13 um headers leaked 56 nA at ff, 1.32 V, 100 C;
   4/0.25 um leak 4.9 nA (scratch run).

## Sense amplifier

7. **Tail-switched latch with held inputs.** When SAE rose, the falling tail
   pulled the held INP/INN from 0.72 V to about 0.35-0.4 V through the input
   devices' Cgs, and the latch did not resolve in 3.4 ns (ss, 0 C). Fix: the
   SAE switch above the input pair, the pair's sources on VSS.
8. **Slow latch.** 1 um latch devices with a 4 um SAE switch: 0.90/0.94 ns at
   ss; 2 um and 6 um give 0.62/0.73 ns (sense bench).
9. **SR latch on the latch outputs.** OP and ON drove NAND2 inputs directly,
   whose gate load depends on the stored state; in the column (mac1 bench,
   tt, count 9 against threshold 8) a 17 mV input resolved the wrong way, and
   the calibration saw Y = 0 at every code. The same amplifier resolved 5 mV
   correctly with a sharp SAE and fixed inputs. Fix: OP and ON each drive an
   identical inverter, and a NOR2 SR latch on the inverted outputs; the
   column's own INP, INN and SAE waveforms then resolve correctly.
10. **Trim.** The first finger trim (127 units of 0.15/0.5 um a side) was far
    too strong (+-300 mV, not monotonic) and slowed sensing; capacitive and
    current-injection trims moved the trip 8x to 57x between the lowest and
    highest overdrive, or with the wrong sign. See the trim entry below for
    the design that followed.

11. **Trim: the design that followed.** A capacitive trim on the held inputs
    moves the trip by the same step at every level when its edge reaches the
    inputs before the pair switches close: SAE itself drives the binary
    capacitors (NMOS gate overlap, source and drain on SAE), through a divider
    (3.6 fF MIM into a 48 fF node X held low until SAE), while the pair's
    switches wait one buffer (SAEI). Attempts: injection 30 ps after the
    switches turned the trim's sign (ff, ss; scratch runs); a 9.6 um bit 6
    gave a 2.1-2.7 mV step at the 63 -> 64 carry (X swing compresses the sum
    of the low bits), 9.0 um fixed it; a 0.15 um bit-6 switch was too slow at
    ff, switches now half their capacitor's width. trim bench at tt before the
    side unit of entry 12: LSB 0.32-0.33 mV, range +-40.5 to +-41.4 mV,
    largest step 0.56 mV.
12. **No trim at codes -0 and +0.** Both codes applied no capacitor. In the
    calibration both inputs sit on one node, so the nominal (mismatch-free)
    latch was exactly balanced at those codes and did not resolve: the column
    bench stopped with a too small time step at ss (239 ns) and fs (349 ns),
    and the wake bench at ss (first whole sign-off run). Fix: a side unit
    (one bit-0 capacitor always on the side that T7 selects), so code +-m
    applies m + 1 units and no code is balanced; the -0 -> +0 step is two
    units.

## Logic

13. **Power-down seen only on a clock edge.** The logic sampled PD at the
    falling clock edge; the benches hold the clock low in power-down, as a
    host may, so the logic never left READY, kept the old codes, and wake
    printed 1 cycle (wake bench at tt, ff, sf). Fix: PD resets the state,
    wait counter, CAL, RD and READY asynchronously; the codes and T are kept.
    Logic bench after the change: failures 0, unknown after reset 0.

## Benches

14. **Reset held from t = 0.** The logic in d_cosim takes its asynchronous
    reset from an edge: a reset low from the start acted only at the first
    falling clock edge. The benches start RSTN high and pull it low at 0.1 ns.
15. **Run time.** With a 20 ps output step ngspice limited its internal step
    to 20 ps: a 430 ns mac1 run took 6 minutes. A 200 ps output step, the
    clock held low while the host writes or the macro is powered down, and
    reltol 1e-3 in the decision benches brought it to about 2.5 minutes.
16. **Trim bench stopped in a regeneration.** At tt the trim search stopped
    with a too small time step at 4.15 us (code +79, read level), in the
    latch's regeneration as the bisection closed in on a trip point. Fix:
    backward Euler in that bench (gear, maxord 1); a separate scratch run with
    tighter abstol and chgtol also ran through.
17. **mac bench stopped in a regeneration.** With gear 2 the mac bench
    stopped with a too small time step in a latch's regeneration (first whole
    sign-off run: tt at 928 ns, sf at 548 ns). With backward Euler (maxord 1)
    the second whole run timed out at 30 minutes at every corner, so whether
    it runs through is not known; gear 2 with 100 Newton iterations a time point stopped at
    928 ns again (scratch run at tt, 22 minutes). Fix: trapezoidal integration
    with 100 iterations, which ran through at tt in 22 minutes beside a
    loaded sign-off run, with wrong_decisions = 0 (scratch run of the deck
    of this commit). At ff, sf and fs it still stops (468, 258 and 239 ns;
    scratch runs and the CI run of commit 113f297 stopped at the same points).
    Not fixed there yet.
18. **Offset bench time.** With the logic in d_cosim a mismatch sample took
    250-350 s (ngspice cuts trtol to 1 for XSPICE devices; 108 cycles of three
    calibrations, two searches each). The bench now runs the logic's search
    rule bench-side: 65 cycles and no XSPICE device, 85-120 s a sample at tt
    with eight runs at once. Still above the 30 s a sample that CI needs.

19. **Too small time steps elsewhere in the full run (commit 240ea72).**
    The column bench stopped at ss (269 ns) and sf (318 ns), the powerdown
    bench at tt (98 ns), 8 of the 200 offset runs near 52 ns (node pcb), and
    the trim bench's read level at ss and fs. Tried: trapezoidal integration
    with 100 iterations on the column deck (scratch): tt ran through with 0
    failures, ss with 2 MAC failures, sf stopped; on the trim deck at tt every
    level stopped early. Not fixed yet; the column, powerdown and trim decks
    keep their integration, and the rows stand in signoff/pending.
20. **Millivolt figures read as volts.** VDDV in power-down and at the
    release of PD are tens of microvolts, printed in mV (0.0014-0.033);
    signoff took them for figures without their prefix and failed
    wake_from_collapsed. Fix: the powerdown and wake benches list them in
    as_printed.
21. **Trim bench run time.** Backward Euler and a bisection over 128
    transitions at four levels: the bench timed out at 30 minutes at every
    corner in the full run (tt had finished the read level); alone at tt
    beside the CI run it took 81 minutes. Not fixed yet.

22. **A stopped run printed a low count of wrong decisions.** The
    decision benches' check loop keeps the last value of a measure that
    failed, so a transient that stopped early still prints a count (fs and
    sf scratch runs of the mac deck printed 0 after stopping at 239 and
    258 ns; their ngspice error went to standard error). signoff voids such
    runs; the loop is not fixed yet and stands in signoff/pending.

23. **The check loop counted a stopped run short (entry 22): fixed.** Every
    check loop of the generated benches now sets the sample to -1 before
    its measure and counts a sample that stays -1 as wrong; mac1, column
    and wake do the same for READY. A transient that stops early now prints
    every unread cycle as a wrong decision (and signoff voids the run).
24. **The host in place of the logic, and the solver.** The mac, step and
    energy benches now drive T, CAL and RD from the host (no d_cosim).
    Without XSPICE devices ngspice keeps trtol at 7 (d_cosim cuts it to 1),
    and the mac deck's former settings stopped with a too small time step at
    tt: reltol 1e-3 with gear 2 at 68 ns, trapezoidal integration at 618 ns,
    both on node xdut.xper.pdb (scratch runs of the deck, commit a165b62).
    With the configuration's gear 2 and reltol 1e-4 it ran through in 340 s
    of CPU at tt with no wrong decision (mac bench, commit 920b865); the
    former deck with the logic took about 17 minutes a corner.
25. **d_cosim and the time step.** ngspice prints "Reducing trtol to 1 for
    xspice 'A' devices": every bench with the logic in d_cosim runs with
    trtol = 1. `set xtrtol=7` in .spiceinit overrides it: the wake deck at
    tt took 182 s of CPU with it (reltol 1e-3) against 290 s without, and
    354 s with reltol 1e-4 (scratch runs of the wake deck of commit
    920b865, 22 cycles each). But the column deck at ss then stopped with a
    too small time step in a calibration decision (189 ns with the former
    amplifier, 309.5 ns with the new one). Read on the waveforms of the new
    one: the latch left the metastable point slowly (OP - ON from 3 to
    135 mV in 0.3 ns, e-folding about 60 ps) while the accepted steps grew
    from 25 to 85 ps; the next step failed Newton at every size down to
    2.5e-22 s. With trtol = 1 (reltol 1e-3), or trtol = 7 with reltol 1e-4,
    the same deck ran past that point (scratch runs to 330 ns). The benches
    keep ngspice's trtol = 1 with the logic; no xtrtol is set.

## Limits still missed

23. **Sense offset (offset_residual, trim_range), attempt 1.** The offset
    bench at tt over six mismatch samples (schematic, the bench of this
    commit) gave untrimmed offsets of 0.0, 3.0, 4.0, 47.5, -51 and beyond
    -63.5 mV: three samples beyond the trim's +-41 mV range, so their
    residual after the search is out of reach. The same six samples on the
    former bench with the logic in d_cosim were alike (two small, four beyond
    +-29 mV). A fixed-input sweep on sample 1 (scratch, no bisection) showed
    no hysteresis: its trip point is at +47 mV. The per-device draws of three
    samples (ngspice `listing e` of the kit's mismatch parameters) show no
    one input-pair difference above 8.3 mV; the large samples have 2-3 sigma
    differences on the per-side SAE switches MN3/MN4 (+16.6 mV), on the reset
    PMOS of DP/DN or OP/ON (+-24 mV) or on the trim clamps MR (-71 mV).
    Reading of the circuit: with the SAE switch above each half of the pair
    (entry 7), the pair's drains start near 0 V, in deep triode with little
    gain, so the first current is set by which side's switch turns on first
    and by the reset PMOS still on while SAEI rises; their mismatch reaches
    the input with a gain near one or above. Not yet fixed. Ways to try: one
    shared tail switch with larger hold capacitance on INP/INN against the
    kick of entry 7; reset PMOS off before the switches open (a separate
    earlier phase); larger switch and reset devices.
    Full run of commit 240ea72, 40 samples a corner: residual at most 8 mV
    in 11 to 13 samples a corner, untrimmed sigma 31 to 44 mV; the spread
    stays as in the six samples above. Attempts 2 and 3 are still to come.

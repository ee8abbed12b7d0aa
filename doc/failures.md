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
    former deck with the logic took about 17 minutes a corner. Later
    (entry 51): the mac deck runs with trtol 7 and the step pilot.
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
    keep ngspice's trtol = 1 with the logic; no xtrtol is set. Later
    (entry 51): the step pilots made `xtrtol=7` safe, and it is set now.

## Sense amplifier, second design (tail switch below the pair)

26. **Decisions decided by the solver.** Trapezoidal steps of 50-100 ps
    crossed the latch's regeneration, and a 64-unit trim resolved the wrong
    way (offset bench, tt). Fix: the offset and trim benches carry a step
    pilot (a gated sine on an isolated 1 pF) that holds the step near 10 ps
    from SAE to 1.1 ns after it; decisions then match a 5 ps-step run in a
    third of the time.
27. **Pilot too short at ss.** A latch still regenerating 0.8 ns after SAE
    stopped 5 of 40 ss samples with a too small time step. Fix: the pilot
    runs to 1.1 ns after SAE.
28. **SR latch metastable at t = 0.** It fell over in the first cycle, where
    there is no pilot, and stopped 1 of 40 tt samples. Fix: `.ic` Q = 0 in
    the offset, trim and sense benches.
29. **The latch NMOS dominate the offset** of the tail-switched latch: their
    mismatch reaches the input with a gain of 0.6 at threshold 14 and 1.7 at
    threshold 2 (tt, scratch sensitivity runs). Fix: latch NMOS 2u/0.13u ->
    3u/0.5u; still not enough at ff (sigma 14.9 mV).
30. **Multi-finger MOS capacitors are not binary.** A unit's gate charge is 1
    at ng = 1, 0.72 at ng = 8, 0.68 at ng = 64. Fix: single-finger units,
    bit k = 2^k of them.
31. **Trim injection still rising when the tail turned on.** The 63 -> 64
    carry stepped back 1.4 mV. Fix: SAE reaches the tail four inverters
    later (about 60 ps), and every bit's drive has the same time constant.
32. **Bench time on sharp edges.** 10 ps edges on the trim lines and read
    window took most of the offset bench's time steps. Fix: 50 ps and 100 ps
    edges: 17.5 -> 13 s of CPU a sample at tt, same figures.

## Window, input path and precharge

33. **Window too long.** A minimum detector inverter tripped near 0.42 V on
    the replica node's slow tail: a 1.7 ns window and 36 mV steps at ss.
    Fix: a detector dominated by its PMOS (trip near VDDV - |Vtp|), eight
    replica stacks.
34. **Replica released early.** Two copies of the release chain on different
    loads freed the replica node 0.2-0.3 ns before the bitlines at ss. Fix:
    one chain in saedelay makes PCB, which also gates the stage precharge.
35. **Wordlines closed and reopened at ff.** The replica stacks' turn-on kick
    pulled the stage node below the trip before the release. Fix: the
    window closes on DONE AND PCB.
36. **VDDV sagged 45-65 mV at ss** through the 4 um lv header (about
    1.5 kOhm). Fix: an 80/0.45 um thick-oxide header, 2.6 nA off at ff,
    1.32 V, 100 C (scratch operating point).
37. **Wire loads underestimated.** WLEN, CALB, RDB and PD were given 8 fF for
    a 2.5 um pitch; the cell's pitch along the column is 11.5 um: 39 fF each.
38. **The reference column's window differed from the main column's** (tie
    point offset about 1.1 mV a count at tt, 1.9 at ss, 0 C). Cause: one
    RWLR driver on 39 fF and 16 gates against one small driver for each RWL.
    Fix: sixteen rwldrv cells drive the reference rows, as the main rows'
    (RWLRi = WLEN AND NOT RD); tie offset 0.2-0.44 mV at ss (mac bench).
    At the hot corners it reached -2.8 mV at ff, threshold 2 (scratch
    column deck): reference rows storing 0 get a wordline pulse and main rows
    with A = 0 do not; the closing edge pushes their inner node below VSS,
    and the select device refills it from the bitline during the settling
    delay. Not fixed.
39. **Y too late at ss.** With the new amplifier's 18.9 fF hold capacitors on
    the bitlines during the window, the window was stretched to keep the
    step; with a settling delay of 1.1 ns SAE came 3.6 ns after CLK rose, and
    Y was not valid 0.5 ns before CLK fell: the wake bench saw no right
    decision at ss and the mac bench 15 wrong ones. Fix (in part): settling
    delay of L 0.45 (0.35 ns shorter): wake 23 cycles at ss; the held
    differential then lags by up to 6.2 mV at count 16. Stronger input
    switches (PMOS 4u, NMOS 1u) with the short settling held it to 0.72 mV,
    but the step at count 15 fell to 19.7 mV (scratch step runs at ss); not
    taken.

## Power-down

40. **Kit gates on the always-on supply.** 16 AND3, the detector and the PD
    inverter drew 141.7 nA at ff through their off output PMOS. Fix: the
    row gates sit on VDDV with an NMOS clamp on PD at each row, a
    thick-oxide stacked detector makes VOK, no PD inverter: the periphery
    draws under 0.1 nA from VDD.
41. **A fast VDDV discharge pulled nodes below ground.** The 1 um discharge
    emptied VDDV in about 5 ns; the long read devices (gates on VDDV) coupled
    their source nodes to -0.35 V, which turned the RWL switches on and
    pulled RBL and RBLR to -0.27 V and INP, INN to about -0.2 V at ff. Fix:
    a 0.15/0.5 um discharge (L = 1 um left 75 mV on VDDV at fs after 200 ns,
    L = 2 um 48 mV after 300 ns at ff).
42. **Slow VOK.** Minimum thick-oxide PMOS in the detector's NOR raised VOK
    11 ns after VDDV at ss; 1 um brought it to 5 ns.

## Solver, whole column

44. **A balanced calibration decision stopped the wake bench at ff.** In the
    read-code search both inputs sit on one node; the latch held OP = ON =
    0.61 V while the accepted steps grew from 7 to 66 ps, and the next step
    failed Newton at every size down to 2.5e-22 s (wake bench at ff, 398 ns,
    full run of commit 738d6cd; reltol 1e-4 or 100 Newton iterations a point
    did not help, scratch runs). Fix: a step pilot in the wake deck, an
    isolated 1 pF on a 200 ps sine that is on only while SAE is high and the
    latch has not split; it holds the step near 10 ps through such a
    regeneration (wake at ff: 22 cycles). The column deck at ff (1.06 us) and
    the step deck at sf (1.4 ns, node xdut.xper.vlb) stopped in the same
    run; they have no pilot yet.

## Limits still missed

43. **Sense offset (offset_residual, trim_range), attempt 1.** The offset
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
45. **Sense offset (offset_residual, trim_range), attempt 2: the amplifier
    redesigned.** The tail switch below the input pair, the pair in
    saturation with its drains high when the latch regenerates, 18.9 fF hold
    capacitors, a 16u/0.26u pair chosen from Monte Carlo (doc/offset_area.md:
    sigma 9.22, 8.10 and 5.86 mV at 1.04, 2.08 and 4.16 um2 a device, tt, 40
    samples), latch NMOS 3u/0.5u, a trim of about +-90 mV. Full run of commit
    738d6cd, 40 samples a corner: untrimmed sigma 6.50 (tt), 3.85 (ss), 15.7
    (ff), 4.33 (sf), 6.23 mV (fs); trim_range met at every corner (ff: mean
    0.02, 3 sigma 0.54 of the range); residual at most 8 mV in every sample
    at tt, ss, sf and fs (worst 3.5 mV) and in 38 of 40 at ff (worst 13.5 mV).
    At ff the latch NMOS' mismatch reaches the input with a gain above one
    (the pair's drains fall in about 100 ps at that overdrive), and a larger
    latch raises the gain as fast as it cuts the mismatch (doc/offset_area.md).
    offset_residual stands pending at ff; attempt 3 is still to come.
46. **Decision at ss (decision, y_settled), attempt 1: Y in time.** At ss,
    1.08 V, 0 C the window and its settling delay put SAE about 3.3 ns after
    CLK rises, and the amplifier takes about 1.1 ns from a one-count input
    (sense bench: 0.99 ns with 20 mV), so Y is valid only about 4.4-4.6 ns
    after CLK rises, where the logic samples it 0.5 ns before CLK falls
    (5 ns). The settling delay was shortened from about 1.1 to 0.75 ns
    (doc/failures.md 39): the wake bench then reads right at ss (23 cycles),
    and the mac bench 6 wrong of 21 (15 before), all of them Y = 1 cases
    read while Y was still rising (full run). Ways left: stronger input
    switches with a shorter settling (scratch: held within 0.72 mV, but the
    step fell to 19.7 mV), a shorter release of the precharge (CLK to PCB is
    1.18 ns at ss; a shorter release chain broke the window in a scratch run),
    a faster amplifier (its tail waits four inverters after SAE for the trim's
    injection).
47. **Energy (energy), attempt 1.** Not reduced: 0.974 pJ at tt (full run)
    against 0.785 pJ before, from the sixteen reference-row drivers, the
    39 fF WLEN wire estimate at the cell's real pitch, a stronger WLEN driver
    and the larger amplifier (doc/energy.md). The large cut left is a shorter
    cell (the 10 um read device folded), which shrinks the bitline, WLEN and
    driver-column wires together.
48. **Decision at ss (decision, y_settled), attempt 2: met on the
    schematic.** Read on the waveforms (a scratch copy of the step deck at
    ss saving the chain's nodes): CLK to RWL 0.61 ns; RWL to PCB 0.55 ns,
    the overlap in which the 3 um precharge restores the stacks' kick
    (about 0.13 V); window to the replica's trip 0.59; trip to TRK 0.83; TRK
    to SAE 0.28; SAE to the tail 0.25; tail to Y 0.6-0.7 ns. A release chain
    of L 0.5 or 0.4 alone started the window on bitlines still about 0.1 V
    down and apart (level at count 16 0.68 and 0.64 V, held differential off
    by 32 and 86 mV): the overlap is set by the precharge's recovery, not by
    the chain. Fix: precharge PMOS 9 um with the release chain at L 0.45
    (overlap 0.26 ns), input switches n 1u / p 4u (held differential within
    0.63 mV at ss), stage capacitor 1.8 um. Step bench (signoff sim, each
    corner): step15 22.08 mV at ss (21.24 tt), held differential 0.20-0.67 mV,
    level at count 16 0.761 V at ss, every row of the bench met at every
    corner, and the sf run no longer stops. mac at ss: 0 wrong decisions; Y's
    edges come 3.56-3.72 ns after CLK rises, 0.26 ns before the late sample.
    The six late decisions that run printed were Y = 0 reads a fraction of a
    millivolt below ground, which the check loop took for a failed measure
    (the loop now counts only its -1 sentinel as failed).
49. **Sense offset at ff (offset_residual), attempt 3: met on the
    schematic.** At ff (1.32 V, 100 C) the threshold-2 level puts the pair's
    gates near VDD; with a tail of L 0.13 the pair's drains fell before the
    pair had gained over the latch NMOS, so the offset there outgrew the
    trim (two of 40 samples at the end of the search, 15.5 mV; offset bench,
    ff, 40 samples, with the 9 um precharge). Read on those two samples in
    scratch copies of their decks: tail L 0.26 left them at -3.5 and -2.5 mV,
    L 0.5 at -3.5 and -1.5 mV. L 0.26 was taken (sense bench at ss: 1.013 ns,
    +0.03 ns, against 1.094 ns with L 0.5). Offset bench, 40 samples a
    corner (signoff sim): residual at most 4.5 (tt), 2.5 (ss), 5.5 (ff),
    2.5 (sf) and 2.5 mV (fs); untrimmed sigma 6.29, 3.92, 14.0, 4.15 and
    6.16 mV; trim_range met at every corner.
50. **The check loop counted a right 0 as a failed measure.** Entry 23's
    fix took any sample of Y below 0 V for the -1 that a failed measure
    leaves, but a right low Y at ss reads 0.2 to 7 mV below ground. Recounted
    from the logged samples of the CI run of commit 5b62065: at ss, column 0
    failures (not 11), mac 0 wrong (not 6) and 12 late (not 16), powerdown 0
    lost bits and 0 wrong decisions (not 7 and 1), wake 22 cycles (not 23).
    So the ss counts of entries 39 and 46 were partly this fault; the late Y
    at ss was real (12 late). Fix: only a value below -0.5 V is a failed
    measure.
51. **trtol 7 with the logic, and where it stopped.** ngspice cuts trtol to
    1 with d_cosim (entry 25); `xtrtol=7` with the latch's step pilot
    (entry 44) cut the CPU of the decks with the logic by a third to a half,
    but stopped the column deck in the replica window: a 200 ps step carried
    DONE from its foot to 0.7 V (tt, 288 ns, the first cycle after the
    wake-up), and with that pilot off after DONE, a 77 ps step carried DONED
    from 0.55 to 0.98 V (ff, 448 ns); Newton then failed at every step size.
    Fix: a second isolated pilot, a 500 ps sine on from S < 0.8 VDD until SAE
    passes half the supply (column, powerdown, wake decks). Every sample of
    Y in the rows' cycles at 100 MHz fell on the same side as with trtol 1
    at tt, ss and ff (scratch signoff sim runs, doc/ci-budget.md).
52. **Y's edge moves with the truncation tolerance.** Where the latch
    resolves a small input, trtol 7 moves Y's edge by some tens of
    picoseconds, so a sample taken on the edge can flip: decision_200mhz
    (stretch) at ff went from 6 to 12 wrong, six samples at 0.95 of the
    cycle reading 0.33-0.41 V in place of 0.69-0.96 V. No row at 100 MHz
    moved.

## Layout (drawn core)

53. **The first drawn amplifier made no decision.** Every net had its own
    track in one long band, so each SAE buffer stage drove 30-100 fF of
    wiring (SAE 104 fF, SAEB 37 fF) and the buffer alone took over 1 ns.
    Fix: two bands, inverters drawn as one column across the channel,
    sources straight to their tie rails, the SAE buffer on the axis.
54. **Miller coupling between neighbouring tracks** (OP-ON 11.8 fF, SAE-SAEB
    9.8 fF). Fix: channel reordered; OP/ON, DP/DN and INP/INN as twisted
    pairs crossing at the axis; later a free track between the two tracks of
    a pair (a VSS shield there was slower; OP and ON took 7.9 fF from each
    other once their inverted nets left the space between them).
55. **Both cycles of the sense bench decided alike.** Asymmetric coupling
    into INP/INN shifted the held differential by up to 26 mV: INP's spine
    beside SAE's, INN's track higher than INP's, the outer input unit's gate
    contact beside a dummy, the hold capacitors over the trim's wiring. Fix:
    hold spines between quiet ones, twisted tracks, the outer unit turned,
    VSS Metal4 planes under the capacitors; SAE the outermost spine (beside
    INN's it put 1.1 fF on a held input).
56. **LU.b on the 64-unit-wide trim array**, tied only at its sides. Fix:
    substrate-tie rows across the array.
57. **Overlapping ptap strips merged their contacts into ContBar shapes**
    (CntB errors). Fix: strips apart, joined on Metal1 under one pSD.
58. **`klayout -r` exits 0 on SystemExit**, so make passed a failed draw.
    Fix: the script exits non-zero itself.
59. **Extracted sense delay 1.76 ns against 1.5 ns** (sense bench, ss;
    schematic 0.99 ns). Every inverter stage was about twice as slow as on
    the schematic: the logic columns crossed the amplifier band's 11 um
    channel, loading each stage with two to three times its gate
    capacitance, and each trim bit's pass gate put about 4 fF on SAE (found
    by cutting one bit from the flat GDS and extracting again). Fix: the
    logic in a band of its own with a short channel, SAE on buses under the
    NMOS row and over the PMOS row, links between bands on Metal5: SAE
    wiring 60.6 to 25.6 fF, SAEI 19.4 to 16.3 fF, OP/ON 17 to 13 fF; sense
    delay 1.400 ns (0 C) and 1.435 ns (100 C) on the extracted pair
    (`make core`, commit 1d17a22). An SAE bus stretched over the band's VSS
    rail drop shorted SAE to VSS (LVS), and a Metal4 landing pad fell under
    the minimum area (M4.d); both mended.
60. **The drawn leaves in the whole column: a systematic offset.** The mac
    bench at ss with the extracted precharge and amplifier in place of their
    schematics (a scratch copy of signoff/onecim.toml with their layout
    keys, commit 9045f16) gave a tie offset of 5.2-8.3 mV and 8 wrong
    decisions of 21, with T held at +0 by the bench (no calibration), and 12
    of them late. The drawn INP and INN differ by 2.4 fF (the trim's lines
    cross INN's spine and nothing crosses INP's), and Y's path is about
    0.4 ns slower than on the schematic. Not fixed: the column benches stay
    on the schematic (pending: extracted_column). The hold nodes were then
    balanced (entry 62: INP 37.37, INN 37.24 fF, every switching net within
    0.2 fF of both); the same scratch mac run at ss (commit c256816) gave a
    tie offset of 5.1-6.0 mV, 10 wrong and 12 late: the hold nodes were not
    the main source. Imbalances left in the drawn amplifier: DP-SAEB 0.38 fF
    against DN-SAEB 0.04 fF (SAEB falls before the tail turns on), DP-XP
    1.32 against DN-XN 0.91 fF, the hold plates XP 38.6 and XN 44.8 fF.
61. **READY read before the logic's delay had passed.** With the logic's
    d_cosim delay raised from 0.25 to 1 ns (the routed clock-to-output), the
    column, mac1 and wake decks still read READY 0.05 of a cycle after the
    falling edge that raises it, 0.5 ns, before it had risen: the wake bench
    counted 23 cycles in place of 22 (full run of commit ff2f8b8) and mac1,
    so make mac, reported not_ready. Fix: READY is read just before the
    evaluation's CLK rises (0.45 of the cycle); the wake bench at tt gives
    22 cycles again.
62. **Drawn hold nodes out of balance.** The spines were placed from each
    side's own extent, and the right side reaches 6 um further (the trim
    bits, the SR latch), so INN's and XN's tracks were 6 um longer; the
    inner input unit's gate sat beside the other half's drain (INP-DN 0.56
    against INN-DP 0.13 fF); the trim's tracks crossed INN's spine (INN-XD
    1.28 fF). Fix: spines at equal distances from the axis, the inner unit
    turned too, hold spines on Metal5 over a VSS Metal4 shield above the
    amplifier band, a VSS Metal5 line on their outer side. INP/INN 35.46 /
    37.86 fF before, 37.37 / 37.24 fF after (0.28 fF apart to VSS, the
    switching nets within 0.2 fF); area 7430 to 8232 um2; sense delay
    unchanged (core run of commit c256816: 1.395 ns at 0 C, 1.435 ns at
    100 C).
63. **The drawn precharge's tie offset.** With the drawn precharge alone in
    the column (scratch mac run at ss, schematic amplifier, commit 9045f16's
    deck) the tie offset was 6.4-8.1 mV and Y came about 0.5 ns late; with
    the drawn amplifier alone it was -0.07 to -0.75 mV. So entry 60's offset
    came from the precharge: PCB coupled 3.08 fF into RBLR and 1.75 fF into
    RBL (the equalizer's gate stub lay beside RBLR's), so PCB's rise at the
    window's start lifted RBLR more; and G3's stub lay beside INP with no
    switching stub beside INN. Fix (commit a7d6346): the equalizer's gate
    joined to the precharge PMOS's by poly, with no stub; the two switches
    that open in an evaluation (T1, T3) placed inner and mirrored, the cal
    switch and the dummy outer. PCB-RBL = PCB-RBLR = 1.77 fF, G3-INP 0.70
    and G1-INN 0.57 fF; the same scratch run: -0.50 to +0.42 mV.
64. **TRK's driver against the drawn load.** The drawn precharge puts
    15.3 fF of wiring on TRK (three NAND inputs between the NMOS and PMOS
    rows: about 45 um of risers), which saedelay's 0.3 um NAND was not
    sized for: SAE came 0.45 ns later at ss than on the schematic (scratch
    mac runs). Fix (commit 555dd00): its NMOS 1.2 um; SAE 0.27 ns later
    than on the schematic, the rest from PCB's and DONED's loads.
65. **Magic's netlist of the amplifier ran five times slower.** Each unit
    and finger is a transistor of its own (553 against 95): an offset sample
    took 80 s of CPU against 14.5 s. Fix: make pex merges the units back
    into devices with m and drops the shorted dummies (doc/extraction.md).
66. **The hold-cap resets in the amplifier band loaded the SAE buffer's
    first stage.** MRP/MRN sat in band A, so SAEB (1u/0.5u driver) crossed
    band C and ran across band A beside SAEI: 9.5 fF, worth 154 ps of
    extracted delay by itself. Fix: the resets in band B beside the side
    switches, SAEB band B's lowest track (4.9 fF).
67. **SAEB's link beside SAE's.** SAEB on Metal5, 1 um from SAE's Metal5
    link, coupled 0.92 fF to a net that swings the other way. Fix: SAEB on
    Metal4, 1.7 um away and under SAE's link (0.25 fF).
68. **Band B's shields on one side only.** The VSS shields around the XP/XN
    track ran only under the trim bits, so XN had 5.9 fF more to VSS than
    XP. Fix: the shields mirrored about the axis.
69. **DN's track shorter than DP's.** The outer input unit's drain reaches
    3.6 um further out on each side (DP/DN 12.2 / 10.7 fF at that step).
    Fix: DN's pieces as long as DP's (12.4 / 11.7 fF). With entries 66-69
    and the band reorders of doc/layout.md the extracted sense delay at ss
    fell from 1.395 / 1.435 ns to 1.242 / 1.279 ns (0 / 100 C; core run of
    commit c087d1d).
70. **The drawn trim array on the extraction.** On the extracted amplifier
    (trim bench, tt, scratch, commit 997520d) the trim's LSB is 0.12-0.13 mV
    against 0.57 mV on the schematic, with 49 non-monotonic steps: XT and
    XD carry 55.7 and 53.6 fF of wiring, XP and XN 38.6 and 44.8 fF,
    against units of about 0.3 fF, and the drive lines couple to XT
    directly (D0-XT 6.5 fF, bit 0 being one unit). The 64-wide array's poly
    gate buses and the D lanes beside them make these.
71. **The step on the drawn core.** The drawn amplifier's held inputs carry
    37 fF of wiring each (22 to VSS) on top of the 18.9 fF hold capacitors,
    and the drawn precharge 20 and 18 fF on INP and INN and 30 fF on each
    bitline: the step at count 15 at ss fell from 22.0 mV (schematic) to
    15.1 mV (step bench, scratch, commit 997520d).
72. **Energy (energy), attempt 2: the folded cell.** The cell's 10 um read
    device folded into four series segments of L 2.5 um (pitch 11.5 to
    5 um; saedelay's replica stacks alike); every wire estimate that follows
    the pitch scaled (bitlines 40 to 19 fF, WLEN, CALB, RDB and PD 39 to
    18 fF); WLEN driver 5/3 to 3/1.8 um. 0.977 to 0.872 pJ (energy bench,
    tt, schematic). On the 19 fF bitline the held differential then missed
    at ss (2.26 mV at count 0, 3.23 mV at count 16): as TRK falls, the
    input switches' gates lift a light bitline more than the held node
    (36 against 27 mV), and each switch closes at a level set by its own
    bitline. Fix: a 3.7 x 3.7 um MIM (about 21 fF) on each read bitline
    keeps its load at the former value, which gives back most of the
    bitline's own saving until the precharge and its switches are resized
    for the lighter column.
73. **Energy (energy), attempt 3: row drivers with no inner node
    switching.** rwldrv became a static NAND2 of A and CALB feeding a NOR2
    on WLENB, which saedelay now drives (4/1.5 um); the WLEN driver 1.2/1
    um. 0.872 to 0.823 pJ (tt, schematic). The window then closed earlier
    against TRK: with the stage capacitor C1 at 1.8 um the count-16 level
    fell to 0.740 V and the held differential reached 1.06 mV at ss. Fix:
    C1 1.2 um. Each RWL still swings about 4.5 fF rail to rail, 32 times a
    cycle. Out of reach in this architecture (doc/energy.md): 0.4 pJ at
    1.2 V is about 280 fF switched rail to rail a cycle, and the 32
    wordlines with WLENB already switch about 185 fF; the cuts left
    (precharge resized for the lighter bitline, drivers under the row
    pitch, the trim's gates off SAE) add up to about 190 fJ, about 0.63 pJ
    in all.
74. **The trim's full mode stopped at ss.** At 1.08 V and 0 C the latch,
    started from an input near its trip, was still near balance when the
    trim deck's fixed 1.1 ns step pilot closed; the steps then grew to
    86 ps and Newton failed (6.22 us; ngspice named node pcb, which was
    still). Fix (benches/trim.sp): the pilot stays on while SAE is high and
    the latch has not split, as in the column decks. The CI mode's figures
    moved by under 0.1 uV at ss and tt; its CPU rose by 3-8 %.
75. **A trim step at sf made by the solver.** The same slow split at 1.02 ns
    put the +80 trip 0.2 mV high: a 1.30 mV step followed by a -0.145 mV
    one (full mode, sf, former pilot). Fix: the same held pilot (largest
    step 1.105 mV, no non-monotonic step).
76. **The carry into bit 6 steps back at tt** (-0.31 and -0.54 mV at
    +63 -> +64 and -63 -> -64, LSB 0.57 mV; full mode, tt, schematic). Bit
    6's 64 units inject their full weight once settled, but 110 ps after
    SAE the injected differential at +64 is still 12.4 mV behind its value
    at +63 while the tail turns on: entry 31's mechanism, left at tt for
    bit 6. Not fixed; within the trim step limit.
77. **The drawn trim, attempt 1 (not kept).** VSS spines about XD and XT
    and between D0, D1 and D2, no drive lane inside a row, a VSS lane
    inside each XT and XD row: D0-XT 6.88 to 0.12 fF, SAE-XT 0.82 to
    0.06 fF, D6-XT 2.06 to 1.18 fF; but the shields turned the couplings
    into wiring to VSS, so XT and XD still carry 59 and 57 fF. The divider
    back-annotated to it (CH 1.5u, CS 8u, CF 2u) gave an LSB of 0.40 mV at
    the read level (trim bench, tt, drawn amplifier) against 0.13, but the
    carries into bits 2-6 stepped 1.1-4.3 mV on the positive side and
    0.4-0.5 mV on the negative (3 non-monotonic, 5 unresolved: max_step 99),
    and the 97 fF CS loaded the held inputs: step15 11.3 mV, held
    differential 1.70 mV at ss. Not kept. What it needs: far less wiring on
    the X nodes, a compact array (16 or 32 columns, gates in metal, short
    spines), so that the divider need not be large. Two slips of that work:
    a TopMetal1 strap half-way across a plate under 3.3 um left pieces
    under TM1.a (fix: the strap covers the plate), and VSS shield tracks
    between band B's D tracks made Magic's extraction run over 10 minutes
    without an end (cause not found; free tracks used instead).
78. **The step on the drawn core (step15), attempts.** At ss the drawn
    column's step at count 15 is 14.7 mV (schematic leaves: 22.1 mV).
    Attempt 1, kept: the bitline balance MIM taken out (the drawn
    precharge's wiring does its work): 16.6 mV. Attempt 2, not kept: the
    divider of entry 77, 11.3 mV. Attempt 3, not kept: saedelay's stage
    capacitor C1 1.2 -> 1.4 and 1.55 um (a longer window): 17.2 and
    17.4 mV, while the held differential rose to 0.94 and 0.96 mV (limit 1)
    and the count-16 level fell only from 0.812 to 0.801 V (step and mac
    benches, ss, drawn leaves, scratch). What limits it: each bitline
    carries during the window the drawn precharge's 30 fF and, through the
    closed input switch, the held node's 38 fF of wiring in the amplifier
    and 20 fF in the precharge (extraction of each leaf), which the
    schematics' estimates did not carry; the cure is a smaller drawn
    amplifier (the trim array's width sets the spines' length).
79. **The residual offset on the drawn amplifier (offset_residual,
    trim_range), attempt 1 is entry 77.** With the drawn trim's LSB at
    0.13-0.15 mV (entry 70) its range is about +-18 mV: 11 of 200 samples
    stay above 8 mV after trim (tt 1, ff 7, fs 3) and at ff the untrimmed
    spread reaches -1.42 of the range (offset bench, 40 samples a corner,
    commit 3b5c221). A larger divider capacitor restores the LSB but loads
    the held inputs and so the step (entry 77); the compact trim array is
    the cure for both.
80. **Y late at ss on the drawn leaves, after the row drivers' change.**
    With the drawn precharge and amplifier and entry 73's row drivers, 2 of
    21 decisions of the mac bench at ss were not right 1 ns before CLK
    fell: the settle chain's last inverter (0.15u, L 0.45) drove DONED onto
    TRK's 1.2 um NMOS slowly. Fix (commit f81266a): that inverter at L 0.3,
    0.3u/0.15u: 0 late, held differential 0.83 mV at ss. At L 0.13
    (0.6u/0.3u) it was 0 late too, but the held differential reached
    1.70 mV (mac and step benches, ss, scratch).

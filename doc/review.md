# Review table

The design review's findings R1..R10, what in the design answers each, the
bench or run that guards it, and its result now. Figures are from the
schematic (no layout is drawn yet); each names its run: "full run" is
`signoff run signoff/onecim.toml` of commit 240ea72, "scratch" the named deck
of this commit run alone at one corner. "Pending" rows stand
in signoff/pending with their reason.

| finding | what the design does | guard | result now |
|---|---|---|---|
| R1 calibration trimmed an IR drop at the wrong common mode | equalizer only in precharge; in CAL a matched switch puts both amplifier inputs on RBLR, which its own cells pull to the threshold's level | offset bench (calibration and bisection at the levels of thresholds 2, 8, 14); mac bench after RECAL | pending: residual at most 8 mV in only 11-13 of 38-39 samples a corner; untrimmed offsets beyond the trim range (offset, full run) |
| R2 trim stale after a threshold or mode change | two codes (read level, threshold level), RECAL, READY low while searching, saturating READ_BIAS (rtl/onecim_ctrl.sv) | column bench (threshold written, RECAL, all rows read back before and after power-down); logic bench (saturation, RECAL) | met at tt: column failures 0 (full run), logic bench failures 0; column at ss and sf stopped with a too small time step (pending) |
| R3 wordlines open through the whole evaluation | replica window: the precharge releases under open wordlines (PCB), TRK falls at the end of the window and opens the input switches, SAE follows, WLEN falls last | sense bench (threshold-14 level, bitline loads); energy bench; step bench (held input at SAE and where Y is read) | sense delay met (1.071 ns ss 0 C, 0.941 ns ss 100 C); energy 0.785 pJ pending; held-input decisions 0 wrong at tt, ff, sf, fs, 1 at ss (pending) (full run) |
| R4 reference column not a replica of the main column's load | same cells and wire on both bitlines; read stack RBL - Q select - RWL switch - long device, so no floating node reaches a bitline | mac bench: A = W rows only, A all ones, sparse A with dense W and the reverse, at thresholds 2, 8, 14 | mac (trapezoidal deck, CI run of commit 113f297): 0 wrong at tt, 5 at ss; ff, sf and fs stopped with a too small time step (pending) |
| R5 search code and trim code disagreed | monotone map t7 = c7, t6..0 = c7 ? c6..0 : ~c6..0 in the logic | logic bench (map monotone over 256 codes, clamps); trim bench (trip point monotone in c) | logic bench failures 0 (full run); trim bench alone at tt (scratch): no non-monotonic step at any of the four levels; in the full run it timed out at 30 min (pending) |
| R6 a 6-bit width trim could not meet range and step | 8-bit signed binary input-finger trim | trim bench (every code transition at the read level and thresholds 2, 8, 14); offset bench (range over 3 sigma) | trim LSB 0.318-0.325 mV, range +-40.9 to +-41.8 mV, largest step 1.09 mV over the four levels at tt (scratch, trim deck alone); the range is short of 3 sigma of untrimmed offset (31-44 mV sigma): pending |
| R7 replica window capacitance not following the bitline's corner | replica stage node loaded by the same read stacks and a wire load, no MIM | crossings run (step15 at ss with cap bcs and wcs), outside CI | not run yet: pending |
| R8 power-down did not protect the write port | WWL gated by NOT PD and by a VDDV level detector in an always-on gate | powerdown bench (checkerboard, WWL toggling in power-down, WWL held across the release, every row read back) | 0 bits lost and VDDV 0.0014-0.0095 mV in power-down at ss, ff, sf, fs; 1 wrong decision after wake at ss; tt stopped with a too small time step at 98 ns (pending) (full run) |
| R9 energy left out the wordline drivers and clock fan-out | minimum wordline driver leaf, one RWLR net, WLEN on one small gate | energy bench (count 15 against 14, every row active) | 0.785 pJ at tt against 0.4 pJ: pending (full run) |
| R10 CI time of 200 offset samples | bisection of the input differential, one mismatch sample a run | offset bench prints its time a sample; .ci/run prints its elapsed time | pending: .ci/run took 103 min on a clean clone of commit 113f297; offset 81-104 s a sample (median by corner, full run), eight at once |

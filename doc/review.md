# Review table

The design review's findings R1..R15, what in the design answers each, the
bench or run that guards it, and its result now. Figures are from the
drawn precharge and amplifier (their extraction) with the other leaves'
schematics, unless named schematic; each names its run: "full run" is
`signoff run signoff/onecim.toml` of commit f81266a, "offset runs" the offset
bench at each corner with 40 samples on the deck of the commit after it,
"scratch" the named deck run alone at one corner. "Pending" rows stand in signoff/pending with their reason.
doc/design_review.rst has the R11-R15 entries in full.

| finding | what the design does | guard | result now |
|---|---|---|---|
| R1 calibration trimmed an IR drop at the wrong common mode | equalizer only in precharge; in CAL a matched switch puts both amplifier inputs on RBLR, which its own cells pull to the threshold's level | offset bench (calibration and bisection at the levels of thresholds 2, 8, 14); mac1, column and wake benches calibrate through the logic | offset bench (ideal 30 ps edges on PCB, TRK and SAE, threshold 14 at VDD - 0.364 V): 11 of 200 samples above 8 mV after trim (tt 1, ff 7, fs 3), trim_range -1.42 to 1.05 at ff and within +-0.83 at the other corners (offset runs); whole column at tt, one mismatch sample: the threshold search ran to code 255, the end of the range (scratch, tree of commit 146ee30); both rows pending; on the schematic leaves the residual was at most 2.5-5.5 mV at every corner (full run of ff2f8b8) |
| R2 trim stale after a threshold or mode change | two codes (read level, threshold level), RECAL, READY low while searching, saturating READ_BIAS (rtl/onecim_ctrl.sv) | column bench (threshold written, RECAL, all rows read back before and after power-down); logic bench | column failures 0 at every corner on the drawn leaves (the read-back after the wake-up and RECAL); logic bench failures 0 (full run) |
| R3 wordlines open through the whole evaluation | replica window: the wordlines close when the replica trips, the input switches open a settling delay later, SAE follows | sense bench; energy bench; step bench (held input at SAE, decisions with held inputs) | sense delay 1.248 / 1.283 ns at ss, 0 / 100 C, on the drawn amplifier (full run; 1.013 ns on the schematic); energy 1.055 pJ on the drawn leaves with T at code +0 and A at all ones, more at a calibrated code (pending; doc/energy.md); held-input decisions 0 wrong at every corner (full run) |
| R4 reference column not a replica of the main column's load | same cells and wire on both bitlines; stack RBL - Q select - RWL switch - long device | mac bench: A = W rows only, A all ones, sparse A with dense W and the reverse, at thresholds 2, 8, 14 | 0 wrong at every corner; tie offset 0.73-1.19 mV, 2.014 mV at fs (pending; full run) |
| R5 search code and trim code disagreed | monotone map t7 = c7, t6..0 = c7 ? c6..0 : ~c6..0 in the logic | logic bench; trim bench (trip point monotone in c) | logic bench failures 0; on the drawn trim array the trim bench resolves no largest step at tt and ss and finds 48 non-monotonic steps at every corner (pending trim_step; full run); on the schematic 0.85-1.33 mV over every transition at every corner (make trim, doc/trim.md) |
| R6 a 6-bit width trim could not meet range and step | 8-bit signed charge-injection trim, one binary bank of single-finger units | trim bench (carries and -0 -> +0 at the read level and thresholds 2, 8, 14); offset bench (range over 3 sigma) | trim_step pending on the drawn trim array (doc/failures.md 70, 77); trim_range: see R1 |
| R7 replica window capacitance not following the bitline's corner | replica stage node loaded by replica stacks, a MIM as the hold capacitors that load the bitlines, and wire | crossings run (step15 at ss with cap bcs and wcs), outside CI | step at ss with cap bcs 22.46 mV, at ff with cap wcs 18.10 mV, no stop; mac1 right in all 120 runs at the crossings (doc/crossings.md; schematic leaves, commit 9045f16) |
| R8 power-down did not protect the write port | write-wordline gates on VDDV take VOK from a thick-oxide VDDV detector; an NMOS on PD clamps each WWLG | powerdown bench (checkerboard, WWL toggling in power-down, WWL held across the release, every row read back) | 0 bits lost at every corner (full run) |
| R9 energy left out the wordline drivers and clock fan-out | minimum wordline driver leaf, sixteen of them for the reference rows too | energy bench (count 15 against 14, every row active); split in doc/energy.md | 1.055 pJ at tt on the drawn leaves, 0.823 pJ on the schematic leaves after attempts 2 and 3, both with T at code +0 and A at all ones, against 0.4 pJ; 1.26 pJ at code 174, the code the logic finds at tt (whole column, scratch, tree of commit 146ee30): pending, out of reach in this architecture (doc/energy.md) |
| R10 CI time of 200 offset samples | bisection of the input differential, 52 cycles of 5 ns a sample | offset bench prints its time a sample; .ci/run prints its CPU time | 15.6 s of CPU a sample on average on the drawn leaves with the units merged (full run); 80 s without merging (doc/extraction.md) |
| R11 a small held node cannot both absorb the kick and follow the bitline | wordlines close first, switches open a settling delay later; tail switch below the pair; 18.9 fF hold capacitors | step bench (held against bitline differential, own row held_differential); kick at ss (scratch) | held differential within 0.30-0.83 mV of the bitlines' at every corner on the drawn leaves (full run); the kick figure is from the schematic amplifier (scratch) |
| R12 a droop cap contradicted the step at ss | floor on the held level at count 16, VDDV sag and window start included | step bench (own rows level16_floor_ss, level16_over_vth) | 0.812 V at ss; 0.43-0.87 V over Vth at every corner (drawn leaves, full run) |
| R13 the amplifier's energy line below its floor | only the selected trim bits see the SAE edge | energy bench; doc/energy.md | amplifier 206 fJ at tt (scratch, schematic) against 80: pending with energy |
| R14 VDDV sag against header leakage | 80/0.45 um thick-oxide header; thick-oxide stacked detector; gates off VDD | powerdown bench at ff; step bench (VDDV at the window's start) | 52.44 nA at ff (drawn leaves, full run); VDDV 1.044 V at the window's start at ss (full run of 738d6cd, schematic) |
| R15 200 core-minutes did not fit | benches without logic drive T, CAL and RD; offset 52 short cycles; trim carries only in CI | .ci/run prints CPU time and a table by bench (doc/ci-budget.md) | decks 239.3 core-minutes in the full run on the drawn leaves, make test about 245: pending ci_cpu (doc/ci-budget.md) |

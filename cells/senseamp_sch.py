#!/usr/bin/env python3
"""Type out cells/senseamp.sch, the sense amplifier with its 8-bit signed trim.

The schematic is regular (about 140 devices, one label on each pin), so this
script writes it: run `python3 cells/senseamp_sch.py` from the project's root
after any change of a size below and commit both files. The sizes and their
reasons are here and in the schematic's texts; the schematic says that it is
typed out by this script.
"""
import os

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "senseamp.sch")

lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
_lab = [0]


def lab(x, y, net, left=False):
    _lab[0] += 1
    flip = "0 0" if left else "0 1"
    lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{_lab[0]} sig_type=std_logic lab={net}}}")


def mos(kind, name, x, y, d, g, s, b, w, l, ng=1):
    sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                 f"model={sym} spiceprefix=X}}")
    # pin offsets: NMOS D(20,-30) S(20,30); PMOS S(20,-30) D(20,30); G(-20,0); B(20,0)
    top, bot = (d, s) if kind == "n" else (s, d)
    lab(x + 20, y - 30, top)
    lab(x - 20, y, g, left=True)
    lab(x + 20, y + 30, bot)
    lab(x + 20, y, b)


def mim(name, x, y, top, bot, w, l):
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 "
                 f"spiceprefix=X}}")
    lab(x, y - 30, top)
    lab(x, y + 30, bot)


def text(x, y, s, size=0.15):
    lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")


# ---------------------------------------------------------------- header
text(-400, -700, """senseamp: current-controlled latch (StrongARM family) with the SAE switch above the input pair, SR latch,
output buffer, and an 8-bit signed trim by charge injection onto the held inputs. Y = 1 when V(INN) > V(INP).
Ports in the order of doc/design.md. Typed out by cells/senseamp_sch.py (sizes and reasons there and below).
The input sources sit on VSS and their drains are held low by the pair itself while SAE = 0, so the pair's channels
are already formed when SAE rises: the held INP/INN nodes see no kick from a falling tail.
Trim: T7 = 1 acts on INP, T7 = 0 on INN; T6..T0 the magnitude. At the SAE rise the selected binary capacitors
(gate overlap of NMOS whose source/drain is SAE) lift a node XP (XN) that reaches INP (INN) through a 1.5 um MIM, so
the held input rises by the same step at every level; the pair switch sees SAE one buffer later (SAEI), after the
injection. benches/trim.sp at tt, schematic: mean LSB 0.32-0.33 mV at the read level and thresholds 2, 8, 14 (about
0.5 mV at small codes, the X swing compresses the top), range +-40.5 to +-41.4 mV, largest step 0.56 mV, no step of
the wrong sign. Scratch bisection, schematic: LSB at +1 0.50 mV (ff 100 C, read level), 0.52 mV (ss 0 C, threshold 14).""", 0.25)

# ------------------------------------------------------------- ports
y0 = -200
for i, p in enumerate(["INP", "INN", "SAE", "T0", "T1", "T2", "T3", "T4", "T5", "T6", "T7"]):
    lines.append(f"C {{ipin.sym}} -400 {y0 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
lines.append("C {opin.sym} -300 130 0 0 {name=p12 lab=Y}")
lines.append("C {iopin.sym} -400 160 0 1 {name=p13 lab=VDDV}")
lines.append("C {iopin.sym} -400 190 0 1 {name=p14 lab=VSS}")

# ------------------------------------------------------- input pair
mos("n", "MN1", 0, 0, "D1", "INP", "VSS", "VSS", "4u", "0.26u", 2)
text(60, -40, """input pair, 1.04 um2 each: Avt 3.9 mV um gives
5.4 mV sigma on the pair's dVt, inside 8 mV with the
latch's share. L 0.26u for matching, W for speed at
0.72 V inputs (ss). Gate cap is the load on the bitline.""")
mos("n", "MN2", 400, 0, "D2", "INN", "VSS", "VSS", "4u", "0.26u", 2)
mos("n", "MN3", 800, 0, "DP", "SAEI", "D1", "VSS", "6u", "0.13u", 2)
text(860, -40, """SAE switch over the pair: blocks the
reset current; 6u (4u gave 0.72/0.78 ns,
6u 0.61/0.72 ns, scratch sense at ss 0 C).
Gate on SAEI, the buffered SAE (see trim).""")
mos("n", "MN4", 1200, 0, "DN", "SAEI", "D2", "VSS", "6u", "0.13u", 2)

# ------------------------------------------------------------ latch
mos("n", "MN5", 0, 300, "OP", "ON", "DP", "VSS", "2u", "0.13u")
text(60, 260, """latch NMOS pair: 2u (1u left OP/ON
near 0.53 V for 0.6 ns at ss 0 C).""")
mos("n", "MN6", 400, 300, "ON", "OP", "DN", "VSS", "2u", "0.13u")
mos("p", "MP1", 800, 300, "OP", "ON", "VDDV", "VDDV", "2u", "0.13u")
text(860, 260, """latch PMOS pair, equal to the NMOS:
the PMOS finish the swing to VDDV.""")
mos("p", "MP2", 1200, 300, "ON", "OP", "VDDV", "VDDV", "2u", "0.13u")

text(0, 680, """Reset while SAEI = 0: OP, ON, DP, DN to VDDV. 0.5u each restores them
within the 5 ns low phase with a wide margin; small, as they load the latch.""")
mos("p", "MP3", 0, 600, "OP", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")
mos("p", "MP4", 400, 600, "ON", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")
mos("p", "MP5", 800, 600, "DP", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")
mos("p", "MP6", 1200, 600, "DN", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")

# ------------------------------------------------ latch buffers + SR
text(0, 980, """OP and ON each drive one equal inverter (OPB, ONB), and the NOR SR latch hangs on those: OP and ON see
the same load whatever Y was. The former NAND latch on OP/ON loaded them by the stored state and gave the amplifier a
memory of the last decision: after a decision the trip point moved 40-80 mV its way (ff 100 C, read level, scratch
run, schematic); with the inverters no memory was left within 0.5 mV. Q = NOR(OPB, QB), QB = NOR(ONB, Q): ON falls
-> ONB = 1 -> Q = 1 -> Y = 1. 0.3u inverters: light load on OP/ON; NOR PMOS 0.6u (two in series).""")
mos("p", "MPI1", 0, 900, "OPB", "OP", "VDDV", "VDDV", "0.3u", "0.13u")
mos("n", "MNI1", 400, 900, "OPB", "OP", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MPI2", 800, 900, "ONB", "ON", "VDDV", "VDDV", "0.3u", "0.13u")
mos("n", "MNI2", 1200, 900, "ONB", "ON", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MP7", 0, 1200, "NA1", "OPB", "VDDV", "VDDV", "0.6u", "0.13u")
mos("p", "MP8", 400, 1200, "Q", "QB", "NA1", "VDDV", "0.6u", "0.13u")
mos("n", "MN7", 800, 1200, "Q", "OPB", "VSS", "VSS", "0.3u", "0.13u")
mos("n", "MN8", 1200, 1200, "Q", "QB", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MP9", 0, 1500, "NB1", "ONB", "VDDV", "VDDV", "0.6u", "0.13u")
mos("p", "MP10", 400, 1500, "QB", "Q", "NB1", "VDDV", "0.6u", "0.13u")
mos("n", "MN9", 800, 1500, "QB", "ONB", "VSS", "VSS", "0.3u", "0.13u")
mos("n", "MN10", 1200, 1500, "QB", "Q", "VSS", "VSS", "0.3u", "0.13u")

# ----------------------------------------------------------- output
text(0, 1880, """Output: Y = Q through two inverters; QB drives an equal dummy inverter so Q and QB are
loaded alike. Last stage 1.6u/0.8u drives the logic's input and a wire.""")
mos("p", "MP11", 0, 1800, "YB", "Q", "VDDV", "VDDV", "0.6u", "0.13u")
mos("n", "MN11", 400, 1800, "YB", "Q", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MP12", 800, 1800, "YD", "QB", "VDDV", "VDDV", "0.6u", "0.13u")
mos("n", "MN12", 1200, 1800, "YD", "QB", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MP13", 0, 2100, "Y", "YB", "VDDV", "VDDV", "1.6u", "0.13u")
mos("n", "MN13", 400, 2100, "Y", "YB", "VSS", "VSS", "0.8u", "0.13u")

# ------------------------------------------------------- SAE buffer
text(1700, -420, """SAE buffer: SAEB = NOT SAE (0.6u/0.3u) releases the XP/XN resets and drives SAEI = NOT SAEB,
4u/2u ng=2 for the two 6u SAE switches and the four reset PMOS. The injection comes straight from SAE
while the pair switches wait one buffer: an injection 30 ps after the switches turned the trim's sign
(scratch run, ff and ss, schematic), one ahead of them acts in full at every level.""")
mos("p", "MPB1", 1700, -300, "SAEB", "SAE", "VDDV", "VDDV", "0.6u", "0.13u")
mos("n", "MNB1", 2100, -300, "SAEB", "SAE", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MPB2", 2500, -300, "SAEI", "SAEB", "VDDV", "VDDV", "4u", "0.13u", 2)
mos("n", "MNB2", 2900, -300, "SAEI", "SAEB", "VSS", "VSS", "2u", "0.13u", 2)

# -------------------------------------------------- trim: X nodes
text(1700, 40, """Trim divider, one a side: CS (MIM 1.5u x 1.5u, 3.6 fF) from the input to X; CF (MIM 5.6u x 5.6u,
48 fF) holds X's swing under 0.3 V at the full code (the capacitors' gates sit on X, so they stay in overlap,
below threshold); MR (0.15u) clamps X to VSS while SAE = 0 and lets go one inverter after SAE rises
(its 300 ps time constant on X loses a few % in that time). CS sets the LSB: 1.73u gave 0.62 mV, 2.83u 0.7-1.2 mV
(scratch, schematic); 1.5u gives 0.50 mV.""")
mim("CSP", 1700, 200, "INP", "XP", "1.5e-6", "1.5e-6")
mim("CSN", 2000, 200, "INN", "XN", "1.5e-6", "1.5e-6")
mim("CFP", 2300, 200, "XP", "VSS", "5.6e-6", "5.6e-6")
mim("CFN", 2600, 200, "XN", "VSS", "5.6e-6", "5.6e-6")
mos("n", "MRP", 2900, 200, "XP", "SAEB", "VSS", "VSS", "0.15u", "0.13u")
mos("n", "MRN", 3300, 200, "XN", "SAEB", "VSS", "VSS", "0.15u", "0.13u")

# ----------------------------------------------------- trim: logic
text(1700, 420, """Side: T7B = NOT T7. Per bit k: TkB = NOT Tk; EPk = NOR(TkB, T7B) = Tk AND T7 selects XP,
ENk = NOR(TkB, T7) = Tk AND NOT T7 selects XN. Static gates, minimum size: they settle during
precharge, a half period before SAE.""")
mos("p", "MPT7", 1700, 560, "T7B", "T7", "VDDV", "VDDV", "0.3u", "0.13u")
mos("n", "MNT7", 2100, 560, "T7B", "T7", "VSS", "VSS", "0.15u", "0.13u")

# ------------------------------------------------------ trim: bits
text(1700, 700, """Bit k: MCk is the capacitor, gate on TOPk, source/drain on SAE (overlap about 1.2 fF/um, measured):
W = 0.15u * 2^k, bit 6 9.0u, not 9.6u: the X swing compresses the sum of the low bits more than one large
bit, and 9.6u gave a 2.1-2.7 mV step at the 63 -> 64 carry (scratch, schematic). MDk ties TOPk to VSS while Tk = 0
(the edge then goes to ground); MSPk / MSNk join TOPk to XP / XN. Switch W = half the capacitor's (min 0.15u), so
each bit has the same few-ps RC: a slow bit-6 switch (0.15u) had turned the large bits' sign at ff.""")
xb = 1700
for k in range(7):
    wc = "9.0u" if k == 6 else f"{0.15 * 2 ** k:.3g}u"
    ws = max(0.15, 0.15 * 2 ** k / 2)
    ngs = 2 if ws > 2.4 else 1
    wsw = f"{ws:.3g}u"
    yk = 900 + 300 * k
    mos("p", f"MPT{k}", xb, yk, f"T{k}B", f"T{k}", "VDDV", "VDDV", "0.3u", "0.13u")
    mos("n", f"MNT{k}", xb + 400, yk, f"T{k}B", f"T{k}", "VSS", "VSS", "0.15u", "0.13u")
    mos("p", f"MPEP{k}A", xb + 800, yk, f"EP{k}M", f"T{k}B", "VDDV", "VDDV", "0.3u", "0.13u")
    mos("p", f"MPEP{k}B", xb + 1200, yk, f"EP{k}", "T7B", f"EP{k}M", "VDDV", "0.3u", "0.13u")
    mos("n", f"MNEP{k}A", xb + 1600, yk, f"EP{k}", f"T{k}B", "VSS", "VSS", "0.15u", "0.13u")
    mos("n", f"MNEP{k}B", xb + 2000, yk, f"EP{k}", "T7B", "VSS", "VSS", "0.15u", "0.13u")
    mos("p", f"MPEN{k}A", xb + 2400, yk, f"EN{k}M", f"T{k}B", "VDDV", "VDDV", "0.3u", "0.13u")
    mos("p", f"MPEN{k}B", xb + 2800, yk, f"EN{k}", "T7", f"EN{k}M", "VDDV", "0.3u", "0.13u")
    mos("n", f"MNEN{k}A", xb + 3200, yk, f"EN{k}", f"T{k}B", "VSS", "VSS", "0.15u", "0.13u")
    mos("n", f"MNEN{k}B", xb + 3600, yk, f"EN{k}", "T7", "VSS", "VSS", "0.15u", "0.13u")
    mos("n", f"MC{k}", xb + 4000, yk, "SAE", f"TOP{k}", "SAE", "VSS", wc, "0.13u")
    mos("n", f"MD{k}", xb + 4400, yk, f"TOP{k}", f"T{k}B", "VSS", "VSS", wsw, "0.13u", ngs)
    mos("n", f"MSP{k}", xb + 4800, yk, f"TOP{k}", f"EP{k}", "XP", "VSS", wsw, "0.13u", ngs)
    mos("n", f"MSN{k}", xb + 5200, yk, f"TOP{k}", f"EN{k}", "XN", "VSS", wsw, "0.13u", ngs)

# ---------------------------------------------------- trim: side unit
text(1700, 3100, """Side unit U: one bit-0 capacitor always joined to the side that T7 selects (MSPU on T7, MSNU on T7B; no
MDU), so code +m applies m + 1 units on XP and -m applies m + 1 on XN. Without it the codes -0 and +0 applied
nothing: in the calibration (both inputs on one node) the nominal latch then sat exactly balanced and did not
resolve (column bench at ss and fs stopped with a too small time step, schematic). The -0 -> +0 step is two
units, inside the trim step limit.""")
mos("n", "MCU", xb + 4000, 3200, "SAE", "TOPU", "SAE", "VSS", "0.15u", "0.13u")
mos("n", "MSPU", xb + 4800, 3200, "TOPU", "T7", "XP", "VSS", "0.15u", "0.13u")
mos("n", "MSNU", xb + 5200, 3200, "TOPU", "T7B", "XN", "VSS", "0.15u", "0.13u")

with open(OUT, "w") as f:
    f.write("\n".join(lines) + "\n")

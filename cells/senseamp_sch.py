#!/usr/bin/env python3
"""Type out cells/senseamp.sch, the sense amplifier with its 8-bit signed trim.

The schematic is regular (about 100 devices, one label on each pin), so this
script writes it: run `python3 cells/senseamp_sch.py` from the project's root
after any change of a size below and commit both files. The sizes and their
reasons are here and in the schematic's texts; the schematic says that it is
typed out by this script. SA_PAIR_W (um) overrides the input pair's width for
the Monte Carlo runs of doc/offset_area.md; SA_PAIR_L, SA_TAIL_W/L, SA_LN_W/L,
SA_CHW, SA_CSW and SA_CFW other sizes, for scratch variants.
"""
import os

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "senseamp.sch")
PAIR_W = float(os.environ.get("SA_PAIR_W", "16"))
PAIR_L = float(os.environ.get("SA_PAIR_L", "0.26"))

lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
_lab = [0]


def lab(x, y, net, left=False):
    _lab[0] += 1
    flip = "0 0" if left else "0 1"
    lines.append(f"C {{lab_pin.sym}} {x} {y} {flip} {{name=l{_lab[0]} sig_type=std_logic lab={net}}}")


def mos(kind, name, x, y, d, g, s, b, w, l, ng=1, m=1):
    sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m={m} "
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


def inv(name, x, y, out, inp, wp, wn, ngp=1, ngn=1):
    mos("p", f"MP{name}", x, y, out, inp, "VDDV", "VDDV", wp, "0.13u", ngp)
    mos("n", f"MN{name}", x + 400, y, out, inp, "VSS", "VSS", wn, "0.13u", ngn)


def nand(name, x, y, out, a, b):
    mos("p", f"MP{name}A", x, y, out, a, "VDDV", "VDDV", "0.3u", "0.13u")
    mos("p", f"MP{name}B", x + 400, y, out, b, "VDDV", "VDDV", "0.3u", "0.13u")
    mos("n", f"MN{name}A", x + 800, y, out, a, f"{name}M", "VSS", "0.3u", "0.13u")
    mos("n", f"MN{name}B", x + 1200, y, f"{name}M", b, "VSS", "VSS", "0.3u", "0.13u")


# ---------------------------------------------------------------- header
text(-400, -1100, """senseamp: current-controlled latched sense amplifier (StrongARM family): held inputs INP/INN on the NMOS
pair's gates, the tail switched by SAE below the pair, PMOS reset of the pair's drains and the latch outputs; SR latch
on equal inverter loads, output buffer; 8-bit signed trim by charge injection onto the held inputs from the selected
bits only. Y = 1 when V(INN) > V(INP). Ports in the order of doc/design.md. Typed out by cells/senseamp_sch.py.
While SAE = 0 the tail is off and DP, DN, OP, ON sit at VDDV, so when the tail turns on the pair starts in
saturation with its drains high, and the latch's own mismatch reaches the input divided by the pair's gain.
The tail's fall kicks INP/INN down through the pair's Cgs (common mode); CH holds the kick small enough that the
pair keeps its overdrive at the lowest level (threshold 14 at ss).
Schematic figures: offset bench, 40 samples, untrimmed sigma at threshold 14 6.45 mV at tt (doc/offset_area.md
for the corners); trim bench, CI transitions, tt: LSB 0.63-0.70 mV, largest step 0.92 mV; sense bench, ss, 20 mV:
1.06 ns at 0 C, 1.03 ns at 100 C. Energy (scratch, tt, code +0, Y toggling): 206 fJ an evaluation from VDDV.""", 0.25)

# ------------------------------------------------------------- ports
y0 = -200
for i, p in enumerate(["INP", "INN", "SAE", "T0", "T1", "T2", "T3", "T4", "T5", "T6", "T7"]):
    lines.append(f"C {{ipin.sym}} -400 {y0 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
lines.append("C {opin.sym} -300 130 0 0 {name=p12 lab=Y}")
lines.append("C {iopin.sym} -400 160 0 1 {name=p13 lab=VDDV}")
lines.append("C {iopin.sym} -400 190 0 1 {name=p14 lab=VSS}")

# ------------------------------------------------------- input pair
wp = f"{PAIR_W:g}u"
ngp = max(1, int(round(PAIR_W / 2)))
mos("n", "MN1", 0, 0, "DP", "INP", "TAIL", "VSS", wp, f"{PAIR_L:g}u", ngp)
text(60, -60, f"""input pair {PAIR_W:g}u/{PAIR_L:g}u ({PAIR_W * PAIR_L:.2f} um2 each): area from the
Monte Carlo table in doc/offset_area.md (offset bench, tt, 40 samples:
untrimmed sigma 9.2, 8.1, 5.9 mV at 4u, 8u, 16u). L 0.26u halves the
2 nm sigma of L against minimum length.""")
mos("n", "MN2", 400, 0, "DN", "INN", "TAIL", "VSS", wp, f"{PAIR_L:g}u", ngp)
TAIL_W = os.environ.get("SA_TAIL_W", "4u")
TAIL_L = os.environ.get("SA_TAIL_L", "0.26u")
mos("n", "MT", 800, 0, "TAIL", "SAEI", "VSS", "VSS", TAIL_W, TAIL_L, 2)
text(860, -60, """tail switch, shared by both halves: its own mismatch is
common mode. 4u: the tail sets the pair's current; wider
only loads SAEI (energy) for little speed. L 0.26: at ff
the input level is high and L 0.13 let the pair's drains
fall before it had gained over the latch NMOS (residual
up to 15.5 mV; 5.5 mV with L 0.26, offset bench, ff, 40
samples; sense delay +0.03 ns at ss; schematic)""")

# ------------------------------------------------------------ latch
LN_W = os.environ.get("SA_LN_W", "3u")
LN_L = os.environ.get("SA_LN_L", "0.5u")
mos("n", "MN5", 0, 300, "OP", "ON", "DP", "VSS", LN_W, LN_L)
text(60, 260, """latch NMOS pair 3u/0.5u: their mismatch reaches the input
x0.6 at threshold 14 and x1.7 at threshold 2 (the pair's drains
fall fast at high common mode), the largest share of the offset
at 2u/0.13u (scratch, tt, 10 mV on one gate: 6.2 and 17 mV);
3u/0.5u holds it to about 8 mV sigma at threshold 2 for 0.06 ns.""")
mos("n", "MN6", 400, 300, "ON", "OP", "DN", "VSS", LN_W, LN_L)
mos("p", "MP1", 800, 300, "OP", "ON", "VDDV", "VDDV", "2u", "0.13u")
text(860, 260, """latch PMOS pair, equal to the NMOS:
the PMOS finish the swing to VDDV.""")
mos("p", "MP2", 1200, 300, "ON", "OP", "VDDV", "VDDV", "2u", "0.13u")

text(0, 680, """Reset while SAEI = 0: OP, ON, DP, DN to VDDV. 0.5u each restores them
within the 5 ns low phase with a wide margin; small, as they load the latch.
They let go with the tail (SAEI), so the pair starts with its drains high.""")
mos("p", "MP3", 0, 600, "OP", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")
mos("p", "MP4", 400, 600, "ON", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")
mos("p", "MP5", 800, 600, "DP", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")
mos("p", "MP6", 1200, 600, "DN", "SAEI", "VDDV", "VDDV", "0.5u", "0.13u")

# ------------------------------------------------------- hold capacitors
text(0, -460, """CH: hold capacitors on the held inputs against the tail's kick, MIM 3.5u x 3.5u (18.9 fF). While SAE = 0
the tail floats up to about 0.58 V (ss 0 C, threshold 14); its fall pulls INP/INN down 184 mV through the pair's
Cgs, and the pair keeps 0.14 V of overdrive (0.13 V at the inputs' lowest in the evaluation) with inputs held at
0.75 V (scratch, schematic, Vt 0.376 V). Smaller CH loads the bitline less but loses that overdrive: 0.5u gave
0.07 V (8u pair). The differential part of the kick follows the held difference (the pair's channel charge), 0.32 mV
at 0.7 mV held, and is no offset; the common part loads the input switches' settling, not the decision.""")
mim("CHP", 0, -300, "INP", "VSS", "CHW", "CHW")
mim("CHN", 300, -300, "INN", "VSS", "CHW", "CHW")

# ------------------------------------------------ latch buffers + SR
text(0, 980, """OP and ON each drive one equal inverter (OPB, ONB), and the NOR SR latch hangs on those: OP and ON see
the same load whatever Y was (a NAND latch on OP/ON gave the amplifier a memory of its last decision).
Q = NOR(OPB, QB), QB = NOR(ONB, Q): ON falls -> ONB = 1 -> QB = 0 -> Y = 1. OPB/ONB 0.6u/0.3u: their trip
point sits near half supply, so they answer early in the regeneration (0.3u/0.3u waited 245 ps for ON to fall
below it at ss 0 C, scratch sense); NOR PMOS 1.2u (two in series). During reset OPB = ONB = 0 and the SR
latch holds Y.""")
mos("p", "MPI1", 0, 900, "OPB", "OP", "VDDV", "VDDV", "0.6u", "0.13u")
mos("n", "MNI1", 400, 900, "OPB", "OP", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MPI2", 800, 900, "ONB", "ON", "VDDV", "VDDV", "0.6u", "0.13u")
mos("n", "MNI2", 1200, 900, "ONB", "ON", "VSS", "VSS", "0.3u", "0.13u")
mos("p", "MP7", 0, 1200, "NA1", "OPB", "VDDV", "VDDV", "1.2u", "0.13u")
mos("p", "MP8", 400, 1200, "Q", "QB", "NA1", "VDDV", "1.2u", "0.13u")
mos("n", "MN7", 800, 1200, "Q", "OPB", "VSS", "VSS", "0.4u", "0.13u")
mos("n", "MN8", 1200, 1200, "Q", "QB", "VSS", "VSS", "0.4u", "0.13u")
mos("p", "MP9", 0, 1500, "NB1", "ONB", "VDDV", "VDDV", "1.2u", "0.13u")
mos("p", "MP10", 400, 1500, "QB", "Q", "NB1", "VDDV", "1.2u", "0.13u")
mos("n", "MN9", 800, 1500, "QB", "ONB", "VSS", "VSS", "0.4u", "0.13u")
mos("n", "MN10", 1200, 1500, "QB", "Q", "VSS", "VSS", "0.4u", "0.13u")

# ----------------------------------------------------------- output
text(0, 1880, """Output: Y = NOT QB, one inverter (1.2u/0.6u drives the logic's input and a wire); Q drives an equal
dummy inverter so Q and QB are loaded alike. Two stages from Q (the former output) took 190 ps at ss 0 C.""")
mos("p", "MP11", 0, 1800, "Y", "QB", "VDDV", "VDDV", "1.2u", "0.13u")
mos("n", "MN11", 400, 1800, "Y", "QB", "VSS", "VSS", "0.6u", "0.13u")
mos("p", "MP12", 800, 1800, "YD", "Q", "VDDV", "VDDV", "1.2u", "0.13u")
mos("n", "MN12", 1200, 1800, "YD", "Q", "VSS", "VSS", "0.6u", "0.13u")

# ------------------------------------------------------- SAE buffer
text(1700, -620, """SAE buffer: SAEB (stage 1) releases the trim's X clamps; SAEI (stage 4) turns on the tail and releases
the reset. The trim's edge is SAE itself (driven by saedelay's 3u/1.5u stage), passed to the selected bits'
capacitors only, so most of the injection has reached INP/INN before the pair conducts. With SAEI at stage 2 the
drive nodes were still rising when the tail turned on, and the 63 -> 64 carry stepped back by 1.4 mV (scratch
trim, tt); two more stages (about 60 ps) made every carry step forward. SAEI 3u/1.5u ng=2 drives the 4u tail and
the four reset PMOS.""")
inv("B1", 1700, -500, "SAEB", "SAE", "1u", "0.5u")
inv("B2", 2500, -500, "SAEX", "SAEB", "1u", "0.5u")
inv("B3", 3300, -500, "SAEY", "SAEX", "1u", "0.5u")
inv("B4", 4100, -500, "SAEI", "SAEY", "3u", "1.5u", 2, 2)

# -------------------------------------------------- trim: X nodes
text(1700, -200, """Trim divider, one a side: CS (MIM 3.2u x 3.2u) from the input to X, CF (MIM 5.5u x 5.5u) from X to VSS;
CS sets the LSB: 2.3u gave +-56 mV at tt and +-59 mV at ff (threshold 14), short of the offset at threshold 2
at ff (two samples in 40 beyond it, offset bench); 3.2u gives about 0.7 mV and +-89 mV (scratch, ff). MR (0.15u) clamps X to
VSS while SAE = 0 and lets go one inverter after the edge (its time constant
on X, about 0.6 ns at tt, takes a few % of the injection, alike for every bit). A selected bit's capacitor (gate on X, source and
drain on its drive node D) lifts X by Cbit x VDDV / C(X); X reaches the held input through CS. X stays under
about 0.3 V at the full code, so the capacitors stay below threshold (overlap and depletion only).""")
mim("CSP", 1700, 0, "INP", "XP", "CSW", "CSW")
mim("CSN", 2000, 0, "INN", "XN", "CSW", "CSW")
mim("CFP", 2300, 0, "XP", "VSS", "CFW", "CFW")
mim("CFN", 2600, 0, "XN", "VSS", "CFW", "CFW")
mos("n", "MRP", 2900, 0, "XP", "SAEB", "VSS", "VSS", "0.15u", "0.13u")
mos("n", "MRN", 3300, 0, "XN", "SAEB", "VSS", "VSS", "0.15u", "0.13u")

# ----------------------------------------------------- trim: bank
text(1700, 300, """One binary bank serves both sides: its top XT joins XP when T7 = 1 (MSPT) or XN when T7 = 0 (MSNT), and a
dummy XD of the bank's total capacitance (MCD, its drive on VSS) joins the other side, so XP and XN always carry
equal capacitance. Bit k: 2^k unit devices 0.15u/0.13u, one finger each (m = 2^k; NMOS, gate on XT, source and drain on
the drive node Dk), so every bit is the same unit repeated: as fingers of one device (ng = 2^k) a unit's gate
charge fell from 1 at ng = 1 to 0.72 at ng = 8 and 0.68 at ng = 64 (scratch, tt), and the 63 -> 64 carry stepped
back by 1 mV. A transmission gate (Tk / TkB, static) passes SAE to Dk only when the bit
is selected; otherwise MD holds Dk at VSS and the capacitor sees no edge. Gate width a quarter of the capacitor's
(minimum 0.15u), and bits 0 and 1 carry 3 and 2 load units (ME, gate on VSS), so every drive node rises with one
time constant (about 25 ps at tt) and the bits keep their ratio at any instant: the tail turns on while the drive
nodes still rise, and bits of unequal time constant had moved the 63 -> 64 carry by 1.4 mV (scratch trim, tt).
MD as wide as the gate's NMOS returns an unselected Dk, which the SAE edge reaches through the gate's overlap, to
VSS within that time constant (a 0.15u MD would hold bit 6's coupled glitch, about 0.1 V by estimate, for about
150 ps, into the decision). Side unit MCU: one unit driven by SAE at every code, so code +m applies m + 1 units
on XP and -m applies m + 1 on XN: no code leaves the latch exactly balanced (the -0 -> +0 step is two units).
Side switches 1u: their 1 kohm against the bank's ~25 fF (in series with C(X)) keeps the injection within ~25 ps.""")
mos("p", "MPT7", 1700, 460, "T7B", "T7", "VDDV", "VDDV", "0.3u", "0.13u")
mos("n", "MNT7", 2100, 460, "T7B", "T7", "VSS", "VSS", "0.15u", "0.13u")
mos("n", "MSPT", 2500, 460, "XT", "T7", "XP", "VSS", "1u", "0.13u")
mos("n", "MSNT", 2900, 460, "XT", "T7B", "XN", "VSS", "1u", "0.13u")
mos("n", "MSPD", 3300, 460, "XD", "T7B", "XP", "VSS", "1u", "0.13u")
mos("n", "MSND", 3700, 460, "XD", "T7", "XN", "VSS", "1u", "0.13u")
mos("n", "MCD", 4100, 460, "VSS", "XD", "VSS", "VSS", "0.15u", "0.13u", 1, 128)
mos("n", "MCU", 4500, 460, "SAE", "XT", "SAE", "VSS", "0.15u", "0.13u")


def tgate(name, x, y, a, b, gn, gp, w):
    mos("n", f"MN{name}", x, y, b, gn, a, "VSS", f"{w:.3g}u", "0.13u")
    mos("p", f"MP{name}", x + 400, y, b, gp, a, "VDDV", f"{2 * w:.3g}u", "0.13u")


xb = 1700
for k in range(7):
    yk = 700 + 300 * k
    ws = max(0.15, 0.15 * 2 ** k / 4)
    mos("p", f"MPT{k}", xb, yk, f"T{k}B", f"T{k}", "VDDV", "VDDV", "0.3u", "0.13u")
    mos("n", f"MNT{k}", xb + 400, yk, f"T{k}B", f"T{k}", "VSS", "VSS", "0.15u", "0.13u")
    tgate(f"G{k}", xb + 800, yk, "SAE", f"D{k}", f"T{k}", f"T{k}B", ws)
    mos("n", f"MD{k}", xb + 1600, yk, f"D{k}", f"T{k}B", "VSS", "VSS", f"{ws:.3g}u", "0.13u")
    mos("n", f"MC{k}", xb + 2000, yk, f"D{k}", "XT", f"D{k}", "VSS", "0.15u", "0.13u", 1, 2 ** k)
    if k < 2:
        # load units (gate on VSS): bits 0 and 1 reach the RC of bits 2-6, whose gate is a
        # quarter of the capacitor; their edge then has the same shape at every bit
        mos("n", f"ME{k}", xb + 2400, yk, f"D{k}", "VSS", f"D{k}", "VSS", "0.15u", "0.13u", 1, 4 - 2 ** k)

CHW = os.environ.get("SA_CHW", "3.5e-6")
CSW = os.environ.get("SA_CSW", "3.2e-6")
CFW = os.environ.get("SA_CFW", "5.5e-6")
out = "\n".join(lines) + "\n"
out = out.replace("w=CHW l=CHW", f"w={CHW} l={CHW}").replace("w=CSW l=CSW", f"w={CSW} l={CSW}")
out = out.replace("w=CFW l=CFW", f"w={CFW} l={CFW}")
with open(OUT, "w") as f:
    f.write(out)

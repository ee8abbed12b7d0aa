"""Generator of the whole-column benches: column, mac, mac1, step, energy,
powerdown and wake (benches/NAME.sp).

Each bench is a plain ngspice deck: the column top (spice/onecim.sp) on its
leaf cells, the calibration logic through d_cosim (spice/ctrl.sp) on its own
supply VDDL, which no figure measures, and a host made of PWL sources, each
through 100 ohm with 30 ps edges, that writes, powers down and evaluates.
This script only types out those sources and the lists of checked samples,
which are long and regular; the measurements are meas lines in each deck's
.control block. Run: python3 benches/gen_benches.py (make benches).

Benches that judge the analog decision alone (mac, step, energy) drive T,
CAL and RD from the host in place of the logic: CAL = RD = 0 and the trim at
code +0 (T7 = 1, T6..T0 = 0), on the mismatch-free schematic. Y then drives
the logic's input buffer and its wire, as in the others. The logic acts
through d_cosim in mac1, column, powerdown and wake.

Time is counted in clock cycles of the period per (from .param fclk) plus
nanoseconds during which the host holds the clock low. A clocked cycle runs
from its start to one period later: CLK low (precharge) in its first half,
high (evaluate) in its second; the logic acts on the falling edge that ends
it. The host changes activations at 0.1 of a cycle and samples Y at 0.95,
after SAE. Writes are asynchronous: the host writes with the clock held low,
a row every 2.5 ns (data 0.1 ns, WWL from 0.3 to 1.8 ns), and holds the clock
low in power-down as well.
"""
from pathlib import Path

HERE = Path(__file__).parent
ROWS = 16
# output step and largest internal step: ngspice takes the output step as the
# largest internal step unless told, and 20 ps made the runs ten times longer;
# the edges get their small steps from the truncation-error control
TSTEP = "200p"
WRITE_SLOT_NS = 2.5
HOST_SIGNALS = (["rstn", "pd", "rdreq", "recal", "wd", "wr"]
                + [f"wwl{i}" for i in range(ROWS)] + [f"a{i}" for i in range(ROWS)])
# what the host drives in place of the logic: CAL, RD and the trim code +0
BENCH_CODE = {"cal": 0, "rd": 0, "t7": 1, **{f"t{k}": 0 for k in range(7)}}


# nodes of the step record, in the order step_post reads them
STEP_NODES = ["inp", "inn", "rbl", "rblr", "sae", "pcb", "vddv", "trk"]
# the step bench's threshold probe (an instrument outside the macro): a
# diode-connected lv NMOS of the input devices' length carrying 0.1 uA x W/L,
# the constant-current threshold, so level16_v can be held to Vth + 0.15 V
VTH_PROBE = """\
* threshold probe, outside the macro: constant-current Vth of an lv NMOS
XMVT vtn vtn 0 0 sg13_lv_nmos w=1u l=0.26u ng=1
IVT 0 vtn {0.1u*1/0.26}
RVT vtn 0 1g"""


def thermo(t):
    """Reference column content for threshold t: cells 0..t-1 hold 1."""
    return [1 if i < t else 0 for i in range(ROWS)]


def changed(old, new):
    """The rows whose weight differs."""
    return [i for i in range(ROWS) if old[i] != new[i]]


def bits(rows):
    rows = set(rows)
    return [1 if i in rows else 0 for i in range(ROWS)]


def tex(t):
    """A time (cycles, ns) as a netlist expression."""
    c, x = t
    return f"{{{c:g}*per+{x:g}n}}"


class Host:
    """A timeline of host inputs, clock cycles and checked Y samples."""

    def __init__(self, logic=True):
        self.logic = logic
        self.signals = HOST_SIGNALS if logic else (
            [s for s in HOST_SIGNALS if s not in ("rstn", "rdreq", "recal")] + list(BENCH_CODE))
        self.level = {s: BENCH_CODE.get(s, 0) for s in self.signals}
        self.events = {s: [] for s in self.signals}
        self.checks = []          # (group, (cycles, ns) of the cycle's start, expected Y)
        self.clock = []           # starts of the clocked cycles
        self.c, self.x = 0, 0.0
        self.marks = {}

    def now(self, dc=0.0, dx=0.0):
        return (self.c + dc, self.x + dx)

    def set(self, t, sig, val):
        if self.level[sig] != val:
            self.events[sig].append((t, self.level[sig], val))
            self.level[sig] = val

    def reset(self):
        """RSTN starts high and falls 0.1 ns in: the logic in d_cosim takes its
        asynchronous reset from an edge, not from a level held since t = 0."""
        self.level["rstn"] = 1
        self.set((0, 0.1), "rstn", 0)
        self.x += 0.5

    def release(self):
        self.set(self.now(dx=0.1), "rstn", 1)

    def cycles(self, n):
        """n clocked cycles with the host's inputs unchanged."""
        for _ in range(n):
            self.clock.append(self.now())
            self.c += 1

    def hold(self, ns):
        """The clock held low for ns."""
        self.x += ns

    def mark(self, name):
        self.marks[name] = self.now()

    def write_row(self, i, wd, wr):
        self.set(self.now(dx=0.1), "wd", wd)
        self.set(self.now(dx=0.1), "wr", wr)
        self.set(self.now(dx=0.3), f"wwl{i}", 1)
        self.set(self.now(dx=1.8), f"wwl{i}", 0)
        self.x += WRITE_SLOT_NS

    def write(self, w, r, rows=range(ROWS)):
        """Write weight w[i] and reference bit r[i] into the given rows (all)."""
        for i in rows:
            self.write_row(i, w[i], r[i])

    def activate(self, a):
        for i in range(ROWS):
            self.set(self.now(0.1), f"a{i}", a[i])

    def evaluate(self, a, expect, group):
        """One clocked evaluation with activations a; Y checked against expect."""
        self.activate(a)
        self.checks.append((group, self.now(), expect))
        self.cycles(1)

    def recal(self):
        """RECAL high for two cycles; both searches end 17 falling edges after
        the first edge that sees it, so READY is back within 19 cycles."""
        self.set(self.now(0.1), "recal", 1)
        self.cycles(2)
        self.set(self.now(0.1), "recal", 0)
        self.cycles(17)

    def wake_up(self):
        """From reset release or PD falling: 4 edges of wait, 16 of search,
        READY on the 21st falling edge."""
        self.cycles(21)

    def readback(self, w, group):
        """Read mode: one row at a time; Y = the stored weight."""
        self.set(self.now(0.1), "rdreq", 1)      # RD follows at this cycle's end
        self.cycles(1)
        for i in range(ROWS):
            self.evaluate(bits([i]), w[i], group)
        self.activate([0] * ROWS)
        self.set(self.now(0.1), "rdreq", 0)
        self.cycles(1)

    # ---- deck text ----
    def clock_source(self):
        pts = ["0", "0"]
        for (c, x) in self.clock:
            pts += [tex((c + 0.5, x)), "0", f"{{{c + 0.5:g}*per+{x:g}n+tr}}", "{vdd}",
                    tex((c + 1, x)), "{vdd}", f"{{{c + 1:g}*per+{x:g}n+tr}}", "0"]
        lines = ["+ " + " ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
        return ("* clock: 30 ps edges through 50 ohm, held low where the host waits\n"
                "VCLK clk_s 0 pwl(\n" + "\n".join(lines) + " )\nRCLK clk_s clk 50")

    def sources(self, skip=()):
        out = []
        for s in self.signals:
            if s in skip:
                continue
            if not self.events[s]:
                out.append(f"V{s} {s}_s 0 {{{self.level[s]}*vdd}}")
            else:
                first = self.events[s][0][1]
                pts = ["0", f"{{{first}*vdd}}"]
                for (c, x), old, new in self.events[s]:
                    pts += [tex((c, x)), f"{{{old}*vdd}}",
                            f"{{{c:g}*per+{x:g}n+tr}}", f"{{{new}*vdd}}"]
                lines = ["+ " + " ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
                out.append(f"V{s} {s}_s 0 pwl(\n" + "\n".join(lines) + " )")
            out.append(f"R{s} {s}_s {s} {{rs}}")
        return "\n".join(out)

    def end(self):
        return self.now()


HEADER = """\
.include $ROOT/spice/array16.sp
.include $ROOT/spice/refcol16.sp
.include $ROOT/spice/periphery.sp
.include $ROOT/spice/onecim.sp
.include $ROOT/spice/ctrl.sp

.param fclk=1e8
.param per={{1/fclk}}
.param tr=30p rs=100

* the macro's measured supply, and the logic's own
VDD vdd 0 {{vdd}}
VDDL vddl 0 {{vdd}}
* the period in ns and the supply, as nodes that .control can read
VPER pern 0 {{per*1e9}}
RPER pern 0 1meg
VSUP supn 0 {{vdd}}
RSUP supn 0 1meg

XDUT vdd 0 clk pd cal rd {a} {wwl} wd wr {t} y onecim
{logic}
* Y's wire to the logic, estimated: 5 fF
CY y 0 5f
"""

LOGIC = "XCTL clk rstn pd rdreq recal y {t} cal rd ready vddl 0 ctrl vddl={{vdd}}"
NO_LOGIC = """\
* the host drives T, CAL and RD; Y drives the logic's input buffer
XBY yb y vddl 0 sg13g2_buf_1"""


def header(logic=True):
    t = " ".join(f"t{i}" for i in range(8))
    text = HEADER.replace(".include $ROOT/spice/ctrl.sp\n", "") if not logic else HEADER
    return text.format(a=" ".join(f"a{i}" for i in range(ROWS)),
                       wwl=" ".join(f"wwl{i}" for i in range(ROWS)), t=t,
                       logic=LOGIC.format(t=t) if logic else NO_LOGIC.replace("{{", "{").replace("}}", "}"))


# where in a cycle the benches read READY: just before the cycle's CLK
# rises (half a cycle in), after the logic's 1 ns output delay
# (doc/failures.md 61)
READY_AT = 0.45

CONTROL_HEAD = """\
.control
{pre}save v(pern) v(supn) {save}
run
let perv = v(pern)[0] * 1e-9
let vsup = v(supn)[0]
let half = vsup / 2
"""

# one reading of Y at time tk, added to the count {count}: wrong, or -1 from
# a measure that failed (a transient that stopped early), counts one. A low Y
# may read a few millivolts below ground: only the -1 left by a failed
# measure is taken for one
READ_Y = """\
  let tk = (ck_{group}[i] + {at}) * perv + xk_{group}[i] * 1e-9{shift}
  let yv = -1
  meas tran yv find v(y) at=$&tk
  if yv < -0.5
    let {count} = {count} + 1
  else
    let {count} = {count} + abs((yv gt half) - ex_{group}[i])
  end
"""

CHECK_LOOP = """\
* checked samples of Y, group {group}: cycles and ns of each cycle's start,
* expected Y; Y is read at 0.95 of the cycle (the decision), and 1 ns before
* CLK falls (late: Y not yet settled there). A measure that fails (a
* transient that stopped early) leaves -1 and counts as wrong.
compose ck_{group} values {cycles}
compose xk_{group} values {ns}
compose ex_{group} values {expects}
let fails_{group} = 0
let late_{group} = 0
let i = 0
while i < length(ck_{group})
{reads}  let i = i + 1
end
"""


def checks_text(host, groups):
    out = []
    for g in groups:
        ch = [(t, e) for (gr, t, e) in host.checks if gr == g]
        reads = (READ_Y.format(group=g, at=0.95, shift="", count=f"fails_{g}")
                 + READ_Y.format(group=g, at=1, shift=" - 1e-9", count=f"late_{g}"))
        out.append(CHECK_LOOP.format(
            group=g, reads=reads, cycles=" ".join(f"{t[0]:g}" for t, _ in ch),
            ns=" ".join(f"{t[1]:g}" for t, _ in ch),
            expects=" ".join(str(e) for _, e in ch)))
    return "\n".join(out)


def at(var, t, dc=0.0):
    """A control line setting var to the time t (+ dc cycles), in seconds."""
    return f"let {var} = {t[0] + dc:g} * perv + {t[1]:g} * 1e-9"


DECISION_OPTIONS = """\
* a decision bench: reltol 1e-3 (the configuration's 1e-4 stays for the step
* and energy benches, whose figures are millivolts and femtojoules); it
* halves the run time, and a decision needs only the sign of a 15-30 mV input
.options reltol=1e-3"""

# a step pilot: an isolated 1 pF driven by a 200 ps sine, on only while SAE
# is high and the latch has not yet split (|OP - ON| under half the supply),
# with gates that ramp instead of stepping. Its truncation error holds the
# time step near 10 ps through a regeneration from a near-balanced input,
# where the accepted steps otherwise grew from 7 to 66 ps at a metastable
# point and the next one failed Newton at every size (wake bench, ff,
# doc/failures.md 44). It loads no node of the macro. With it the mac bench
# runs with ngspice's trtol 7 (no XSPICE device there), where reltol 1e-3
# without it stopped at 68 ns (tt) and trtol 1 was set (doc/failures.md 24):
# every sample of Y on the same side as with trtol 1 at tt, ss and ff at
# 100 MHz and at tt and ss at 200 MHz, in 0.2-0.7 of the CPU time; at ff and
# 200 MHz six samples that caught Y mid-rise fell on the other side
# (doc/ci-budget.md).
PILOT = """\
* ---- step pilot (isolated, loads nothing) ----
BPIL pil 0 v = 0.5*sin(6.2832*time/200p)
+ * max(0, min(1, (v(xdut.sae) - 0.3*{vdd})/(0.2*{vdd})))
+ * max(0, min(1, (0.6*{vdd} - abs(v(xdut.xsa.op) - v(xdut.xsa.on)))/(0.2*{vdd})))
CPIL pil 0 1p"""

# a second pilot for the replica window and the settling delay: an isolated
# 1 pF on a 500 ps sine, on while the precharge is released (PCB high), the
# replica stage node S has fallen below 0.8 of the supply and SAE has not yet
# risen halfway, where the first pilot takes over. With trtol 7 and no such
# pilot, a 200 ps step carried the detector's output DONE from its foot to
# 0.7 V and the next step failed Newton at every size (column deck, tt,
# 288 ns, the first cycle after the release of PD); with it gated off once
# DONE had risen, a 77 ps step carried DONED, at the end of the settling
# delay, from 0.55 to 0.98 V and the next one failed the same way (ff,
# 448 ns, a calibration decision). It holds the step near 25 ps from the
# detector's trip to SAE, and loads no node of the macro. In the decks that
# wake the macro from power-down: column, powerdown and wake.
WINDOW_PILOT = """\
BPLW plw 0 v = 0.5*sin(6.2832*time/500p)
+ * max(0, min(1, (v(xdut.pcb) - 0.3*{vdd})/(0.2*{vdd})))
+ * max(0, min(1, (0.8*{vdd} - v(xdut.xdly.s))/(0.2*{vdd})))
+ * max(0, min(1, (0.5*{vdd} - v(xdut.sae))/(0.2*{vdd})))
CPLW plw 0 1p"""

# trtol 7 for the benches with the logic in d_cosim (ngspice cuts it to 1 for
# XSPICE devices unless xtrtol is set before the circuit is read; a set line
# in .control is). With trtol 7 the column deck at ss once stopped in a
# calibration decision (doc/failures.md 25); with the two pilots above the
# column, powerdown and wake decks make the same decisions as with trtol 1
# wherever both were run, in 0.3-0.7 of the CPU time (doc/ci-budget.md)
XTRTOL_SET = """\
* trtol 7 with the logic in d_cosim, where ngspice would cut it to 1 (doc/failures.md 25)
set xtrtol=7
"""


def deck(name, about, host, control, save="v(y) v(ready)", tstart=None, params="",
         options=DECISION_OPTIONS, pre=""):
    t_end = host.end()
    text = [f"* {name}: {about[0]}",
            "* Generated by benches/gen_benches.py; edit that script, not this deck."]
    text += ["* " + line for line in about[1:]]
    if params:
        text.append(params)
    if options:
        text.append(options)
    text.append(header(host.logic))
    text.append(host.clock_source())
    text.append("* ---- host ----")
    text.append(host.extra_sources if hasattr(host, "extra_sources") else host.sources())
    start = tex(tstart) if tstart else "0"
    text.append(f".tran {TSTEP} {tex(t_end)} {start} {TSTEP}")
    text.append(CONTROL_HEAD.format(save=save, pre=pre))
    text.append(control)
    text.append("* CPU time of this run (cpu_s), for the CI budget's table")
    text.append("shell python3 $ROOT/tools/deck_cpu.py")
    text.append(".endc\n.end\n")
    (HERE / f"{name}.sp").write_text("\n".join(text))


# ---------------------------------------------------------------- benches

W_COLUMN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]   # popcount 9
T_COLUMN = 8


def column():
    h = Host()
    h.reset()
    h.write(W_COLUMN, thermo(T_COLUMN))           # logic in reset, clock held
    h.release()
    # power-down at once, with every write wordline toggling on inverted data;
    # the weights were written with the logic in reset, as in the powerdown and
    # wake benches
    h.set(h.now(dx=0.1), "pd", 1)
    h.hold(50)
    for i in range(ROWS):
        h.write_row(i, 1 - W_COLUMN[i], 1 - thermo(T_COLUMN)[i])
    h.hold(150)
    h.set(h.now(dx=0.1), "pd", 0)
    h.hold(1)
    h.wake_up()
    # RECAL once READY is up: both searches again, READY low while they run
    h.recal()
    h.mark("ready")
    h.readback(W_COLUMN, "rb")
    ones = [i for i in range(ROWS) if W_COLUMN[i]]
    zeros = [i for i in range(ROWS) if not W_COLUMN[i]]
    h.evaluate(W_COLUMN, 1, "mac")                           # A = W: 9 > 8
    h.evaluate([1] * ROWS, 1, "mac")                         # all ones: 9
    h.evaluate(bits(ones[:7]), 0, "mac")                     # 7 < 8
    h.evaluate(bits(ones[:7] + zeros), 0, "mac")             # dense A, 7
    h.evaluate(bits(ones), 1, "mac")
    h.activate([0] * ROWS)
    h.cycles(1)
    control = checks_text(h, ["rb", "mac"]) + "\n".join([
        "* READY must be high when the reads start after RECAL: read just",
        "* before the cycle's CLK rises, the logic's output delay after it",
        "let rdy = -1",
        at("t1", h.marks["ready"], READY_AT), "meas tran rdy find v(ready) at=$&t1",
        "let ready_fails = rdy lt half",
        "let failures = fails_rb + fails_mac + ready_fails",
        'echo "readback_failures = $&fails_rb"',
        'echo "mac_failures = $&fails_mac"',
        'echo "ready_failures = $&ready_fails"',
        'echo "failures = $&failures"', ""])
    deck("column", [
        "the whole column with its logic.",
        f"Writes a weight pattern (popcount 9) and threshold {T_COLUMN} through the write",
        "port while the logic is in reset, releases reset and powers down at",
        "once: every write wordline toggles on inverted data in power-down.",
        "Wakes (wait and both searches, 21 cycles), pulses RECAL (both searches",
        "again), reads all 16 rows back in read mode (the pattern as written,",
        "kept across power-down) and makes five MAC decisions at counts 7 and 9",
        "with the threshold's code. Prints the failures of each group and their",
        "sum. The calibration after reset release runs the same searches as the",
        "wake-up's, and a read-back before power-down the same reads as the one",
        "after it: neither is repeated here (the logic bench runs the former).",
    ], h, control, params=PILOT + "\n" + WINDOW_PILOT, pre=XTRTOL_SET)


def mac():
    h = Host(logic=False)
    h.hold(0.5)
    for t in (2, 8, 14):
        ref = thermo(t)
        # weights with t+1 ones, spread over the column
        step = ROWS / (t + 1)
        wa = bits(int(k * step) for k in range(t + 1))
        h.write(wa, ref)
        h.cycles(2)                                # the clock starts again
        on = [i for i in range(ROWS) if wa[i]]
        g = f"t{t}"
        h.mark(f"hi{t}")
        h.evaluate(wa, 1, g)                       # A = W rows only: t+1
        h.evaluate([1] * ROWS, 1, g)               # A all ones: t+1
        h.mark(f"lo{t}")
        h.evaluate(bits(on[:t - 1]), 0, g)         # A on W rows only: t-1
        # the weights alone change: the host writes the rows that change, each
        # with its reference cell's own bit
        wb = bits(on[:t - 1])
        h.write(wb, ref, changed(wa, wb))
        h.cycles(1)
        h.evaluate([1] * ROWS, 0, g)               # dense A, sparse W: t-1
        h.evaluate(wb, 0, g)
        # dense weights (15 ones), sparse activations
        wc = [1] * (ROWS - 1) + [0]
        h.write(wc, ref, changed(wb, wc))
        h.cycles(1)
        h.evaluate(bits(range(t + 1)), 1, g)       # sparse A: t+1
        h.evaluate(bits(range(t - 1)), 0, g)       # sparse A: t-1
        h.activate([0] * ROWS)
        h.cycles(1)
    tie = ["* tie point: the held differential INN - INP as SAE starts to rise",
           "* (20 % of the supply) at count t+1 and at t-1, same weights; their",
           "* mean is the amplifier-input offset of the tie itself",
           "let q = 0.2 * vsup",
           "let tie_worst = 0"]
    for t in (2, 8, 14):
        for side in ("hi", "lo"):
            tie += [at(f"tc", h.marks[f"{side}{t}"], 0.5),
                    f"let ts_{side} = -1",
                    f"meas tran ts_{side} when v(xdut.sae)=$&q rise=1 td=$&tc",
                    f"let n_{side} = 0",
                    f"let p_{side} = 0",
                    f"meas tran n_{side} find v(xdut.inn) at=$&ts_{side}",
                    f"meas tran p_{side} find v(xdut.inp) at=$&ts_{side}",
                    f"let d_{side} = n_{side} - p_{side}"]
        tie += [f"let tie_t{t} = (d_hi + d_lo) / 2 * 1000",
                "if (ts_hi < 0) | (ts_lo < 0)",
                f"  let tie_t{t} = 99",
                "end",
                f"if abs(tie_t{t}) > tie_worst",
                f"  let tie_worst = abs(tie_t{t})",
                "end",
                f'echo "tie_mv_t{t} = $&tie_t{t}"']
    control = checks_text(h, ["t2", "t8", "t14"]) + "\n".join([
        "let wrong = fails_t2 + fails_t8 + fails_t14",
        "let late = late_t2 + late_t8 + late_t14",
        'echo "wrong_t2 = $&fails_t2"',
        'echo "wrong_t8 = $&fails_t8"',
        'echo "wrong_t14 = $&fails_t14"',
        'echo "wrong_decisions = $&wrong"',
        "* Y not settled to the right level 1 ns before CLK falls",
        'echo "late_decisions = $&late"'] + tie + [
        'echo "tie_offset_mv = $&tie_worst"', ""])
    deck("mac", [
        "decisions at count = threshold -1 and +1, thresholds 2, 8, 14.",
        "The host drives T at code +0, CAL = RD = 0 (no logic: the decision of",
        "the mismatch-free column is judged here; the calibration through the",
        "logic is judged in mac1, column, powerdown and wake). For each",
        "threshold: write weights with t+1 ones and the reference's thermometer",
        "code, evaluate A = W rows only, A all ones, and A on t-1 of the W rows;",
        "then rewrite the weights alone (the rows that change, their reference",
        "cells with their own bits) to t-1 ones: A all ones (dense A, sparse W)",
        "and A = W; then to 15 weights of one: sparse A with t+1 and t-1 ones.",
        "The threshold must be kept across the weight-only writes. Clock from",
        ".param fclk. Also prints late_decisions (Y wrong 1 ns before CLK",
        "falls) and the tie point's offset at the amplifier input for each",
        "threshold.",
    ], h, control, save="v(y) v(xdut.sae) v(xdut.inp) v(xdut.inn)", params=PILOT)


def mac1():
    """One evaluation, COUNT and THRESH from .params (make mac)."""
    h = Host()
    h.reset()
    w0 = h.now()
    h.write([1] * ROWS, [0] * ROWS)   # WR follows thresh: typed out below
    h.release()
    h.wake_up()
    t_eval = h.now()
    h.checks.append(("one", t_eval, None))
    h.cycles(2)
    # WR holds row i's reference bit (1 when i < thresh) from 0.1 ns into row
    # i's write slot; A[i] = 1 when i < count, for the one evaluation cycle
    pts = ["0", "0"]
    for i in range(ROWS):
        old = f"{{(thresh>{i - 1})*vdd}}" if i else "0"
        tx = w0[1] + i * WRITE_SLOT_NS + 0.1
        pts += [f"{{{tx:g}n}}", old, f"{{{tx:g}n+tr}}", f"{{(thresh>{i})*vdd}}"]
    wr = ["+ " + " ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
    host_text = [h.sources(skip=["wr"] + [f"a{i}" for i in range(ROWS)]),
                 "Vwr wr_s 0 pwl(\n" + "\n".join(wr) + " )", "Rwr wr_s wr {rs}"]
    c, x = t_eval
    for i in range(ROWS):
        host_text.append(
            f"Va{i} a{i}_s 0 pwl(0 0 {tex((c + 0.1, x))} 0 "
            f"{{{c + 0.1:g}*per+{x:g}n+tr}} {{(count>{i})*vdd}} "
            f"{tex((c + 1.1, x))} {{(count>{i})*vdd}} {{{c + 1.1:g}*per+{x:g}n+tr}} 0)")
        host_text.append(f"Ra{i} a{i}_s a{i} {{rs}}")
    h.extra_sources = "\n".join(host_text)
    control = "\n".join([
        "* a measure that fails (a transient that stopped early) leaves -1",
        "let yv = -1", "let ready_at_eval = -1",
        at("te", t_eval, 0.95), "meas tran yv find v(y) at=$&te",
        "* READY read just before the evaluation's CLK rises",
        at("tr0", t_eval, READY_AT), "meas tran ready_at_eval find v(ready) at=$&tr0",
        "let cnt = v(cntn)[0]",
        "let thr = v(thrn)[0]",
        "let decision = yv gt half",
        "let expected = cnt gt thr",
        "let wrong = abs(decision - expected)",
        "if yv < -0.5",
        "  let wrong = 1",
        "end",
        "let not_ready = ready_at_eval lt half",
        'echo "y_volts = $&yv"',
        'echo "decision = $&decision"',
        'echo "expected = $&expected"',
        'echo "not_ready = $&not_ready"',
        'echo "wrong_decisions = $&wrong"', ""])
    deck("mac1", [
        "one evaluation on transistors, count and threshold from .params.",
        "Writes weights of one into all 16 rows and the threshold's thermometer",
        "code into the reference column while the logic is in reset, releases",
        "reset (wait, both searches), then evaluates A = the first COUNT rows.",
        "make mac COUNT=9 THRESH=8 CORNER=ss TEMP=100 VDD=1.08 sets them.",
        "A count equal to the threshold is a tie, whose decision is not defined.",
    ], h, control, save="v(y) v(ready) v(cntn) v(thrn)",
        params=".param count=9 thresh=8\nVCNT cntn 0 {count}\nRCNT cntn 0 1meg\n"
               "VTHR thrn 0 {thresh}\nRTHR thrn 0 1meg")


def step():
    h = Host(logic=False)
    h.hold(0.5)
    h.write([1] * ROWS, thermo(8))
    h.cycles(2)
    start = h.now()
    for k in range(ROWS + 1):
        if k == 8:                      # the tie: recorded, not judged
            h.activate(bits(range(k)))
            h.cycles(1)
        else:
            h.evaluate(bits(range(k)), 1 if k > 8 else 0, "step")
    # the record (step.dat) runs from 0.3 of the first step cycle, after the
    # SAE of the cycle before has fallen, to the end of the last: 17 SAE rises
    control = "\n".join([
        "wrdata step.dat " + " ".join(f"v(xdut.{n})" for n in STEP_NODES) + " v(vtn)",
        at("t15", start, 15.95), "meas tran vbl_y15 find v(xdut.inp) at=$&t15",
        'echo "inp_at_y_count15_v = $&vbl_y15"', ""]) + checks_text(h, ["step"]) + \
        'echo "step_decision_failures = $&fails_step"\n'
    deck("step", [
        "bitline step per count, counts 0..16 against threshold 8.",
        "Weights of one in all rows, the threshold's thermometer code in the",
        "reference, T at code +0 and CAL = RD = 0 from the host (no logic);",
        "cycle k opens the first k rows. The bitlines, the held amplifier inputs,",
        "SAE, PCB and VDDV are written to step.dat from the first step cycle on;",
        "the post-processor (python3 -m onecim_meas.step_post) takes the levels",
        "at each SAE rise and at each window start and prints steps,",
        "differentials and levels. Decisions at every count but the tie (8) are",
        "checked with the inputs held until Y is read. A threshold probe beside",
        "the macro (vtn) gives the corner's lv NMOS threshold.",
    ], h, control, save="v(y) v(vtn) " + " ".join(f"v(xdut.{n})" for n in STEP_NODES),
        tstart=(start[0] + 0.3, start[1]), options="", params=VTH_PROBE)


def energy():
    h = Host(logic=False)
    h.hold(0.5)
    w = [1] * (ROWS - 1) + [0]
    h.write(w, thermo(14))
    h.cycles(2)
    h.evaluate([1] * ROWS, 1, "e")
    start = h.now()
    for _ in range(4):
        h.evaluate([1] * ROWS, 1, "e")
    end = h.now()
    h.cycles(1)
    control = checks_text(h, ["e"]) + "\n".join([
        "* charge from VDD over four whole cycles of evaluation and precharge",
        at("ta", start), at("tb", end),
        "meas tran q integ i(vdd) from=$&ta to=$&tb",
        "let energy_pj = -q * vsup / 4 * 1e12",
        'echo "energy_failures = $&fails_e"',
        'echo "energy_pj = $&energy_pj"', ""])
    deck("energy", [
        "supply energy per evaluation at 100 MHz, every row active.",
        "Weights: 15 ones; reference: threshold 14; A all ones, so count 15",
        "against 14 each cycle; T at code +0 and CAL = RD = 0 from the host.",
        "Energy = VDD x charge from VDD over four cycles, a quarter each. The",
        "trim and control lines and Y's load are on VDDL, not measured.",
    ], h, control, save="v(y) i(vdd)", options="")


W_CHECKER = [i % 2 for i in range(ROWS)]
# power-down span of the powerdown bench before its 200 ns current window
PD_SETTLE_NS = 400


def powerdown():
    h = Host()
    h.reset()
    ref = thermo(6)
    h.write(W_CHECKER, ref)
    h.release()
    # power-down straight after the writes: the logic calibrates after the
    # wake-up below, where it is judged
    h.set(h.now(dx=0.1), "pd", 1)
    h.mark("pd_entry")
    h.hold(20)
    # every write wordline toggles, on inverted data, early in power-down
    for i in range(ROWS):
        h.write_row(i, 1 - W_CHECKER[i], 1 - ref[i])
    # VDDV is down to about a millivolt 300 ns into power-down (wake bench);
    # the current is taken from 460 ns on, after the 400 ns over which the
    # entry's undershoot is watched. At ff, where its rows are, it is then
    # within 0.6 % of the current at the end of a 2.5 us power-down, with a
    # drift of -0.5 %; at tt and ss it is still falling (drift 9 and 25 %:
    # the bitlines and amplifier inputs leaking down), which no row judges
    # (powerdown bench, schematic, doc/ci-budget.md)
    h.hold(PD_SETTLE_NS)
    h.mark("meas_from")
    h.hold(200)
    h.mark("meas_to")
    # row 5 held written with its own data across the release of PD
    h.set(h.now(dx=0.1), "wd", W_CHECKER[5])
    h.set(h.now(dx=0.1), "wr", ref[5])
    h.set(h.now(dx=0.3), "wwl5", 1)
    h.set(h.now(dx=1.0), "pd", 0)
    h.hold(2)
    h.cycles(3)
    h.set(h.now(0.1), "wwl5", 0)
    h.cycles(18)
    h.readback(W_CHECKER, "rb")
    on = [i for i in range(ROWS) if W_CHECKER[i]]
    h.evaluate(bits(on[:7]), 1, "dec")              # count 7 > 6
    h.evaluate(bits(on[:5] + [0, 2]), 0, "dec")     # count 5 < 6, two zero rows open
    h.activate([0] * ROWS)
    h.cycles(1)
    a, b = h.marks["meas_from"], h.marks["meas_to"]
    mid = (a[0], a[1] + 100)
    control = checks_text(h, ["rb", "dec"]) + "\n".join([
        "* supply current over the last 200 ns of power-down, in two halves whose",
        "* drift shows whether it has settled",
        at("ta", a), at("tm", mid), at("tb", b),
        "meas tran qa integ i(vdd) from=$&ta to=$&tm",
        "meas tran qb integ i(vdd) from=$&tm to=$&tb",
        "let ia = -qa / 100e-9",
        "let ib = -qb / 100e-9",
        "let idd_na = (ia + ib) / 2 * 1e9",
        "let drift_pct = 100 * (ia - ib) / ib",
        "meas tran vddv_pd find v(xdut.vddv) at=$&tb",
        "* the lowest level of the nodes that VDDV's discharge pulls on, and of",
        "* the write bitlines, over the first 400 ns of power-down",
        at("te0", h.marks["pd_entry"]), "let te1 = te0 + 400e-9",
        "let low = 0",
        "foreach nd xdut.rbl xdut.rblr xdut.inp xdut.inn xdut.trk xdut.wbl xdut.wblb xdut.wblr xdut.wblbr",
        "  meas tran vlow min v($nd) from=$&te0 to=$&te1",
        "  if vlow < low",
        "    let low = vlow",
        "  end",
        "end",
        "let vddv_mv = vddv_pd * 1000",
        'echo "idd_na = $&idd_na"',
        'echo "idd_drift_pct = $&drift_pct"',
        'echo "vddv_in_pd_mv = $&vddv_mv"',
        'echo "lost_bits = $&fails_rb"',
        'echo "wrong_decisions = $&fails_dec"',
        'echo "pd_entry_low_v = $&low"', ""])
    deck("powerdown", [
        "supply current in power-down, and retention.",
        "Writes a checkerboard and threshold 6 with the logic in reset, powers",
        f"down for {PD_SETTLE_NS + 260} ns with the clock held low: every write wordline",
        "toggles on inverted data early on; the current is taken over the last 200 ns (two 100 ns",
        "halves, whose drift is printed: a settled power-down has a flat",
        "current), with VDDV printed there. Row 5's write wordline is held high",
        "with that row's own data from before the release of PD to 3 cycles",
        "after. After wake-up: read back every row (lost_bits) and two decisions,",
        "counts 7 and 5 against threshold 6.",
    ], h, control, save="v(y) v(ready) i(vdd) v(xdut.vddv) v(xdut.rbl) v(xdut.rblr) v(xdut.inp) "
             "v(xdut.inn) v(xdut.trk) v(xdut.wbl) v(xdut.wblb) v(xdut.wblr) v(xdut.wblbr)",
        params=PILOT + "\n" + WINDOW_PILOT, pre=XTRTOL_SET)


def wake():
    h = Host()
    h.reset()
    h.write([1] * ROWS, thermo(8))
    h.release()
    # power-down straight after the writes: the wake-up below calibrates
    h.set(h.now(dx=0.1), "pd", 1)
    h.hold(300)
    h.mark("release")
    h.set(h.now(dx=0.1), "pd", 0)
    h.hold(0.5)
    # from the release on, every cycle evaluates count 9 and count 7 in turn
    rel = h.now()
    for k in range(26):
        h.evaluate(bits(range(9 if k % 2 == 0 else 7)), 1 if k % 2 == 0 else 0, "w")
    h.activate([0] * ROWS)
    h.cycles(1)
    ch = [(t, e) for (_, t, e) in h.checks]
    control = "\n".join([
        "* the first correct read: the first cycle after READY has risen whose",
        "* decision is right, counted from the release of PD (cycle 1 = the first",
        "* clock cycle after it); every later cycle must be right too",
        at("trel", h.marks["release"], 0), "let trel = trel + 0.1e-9",
        "meas tran vddv_rel find v(xdut.vddv) at=$&trel",
        "let vddv_mv = vddv_rel * 1000",
        "compose ck values " + " ".join(f"{t[0]:g}" for t, _ in ch),
        "compose xk values " + " ".join(f"{t[1]:g}" for t, _ in ch),
        "compose ex values " + " ".join(str(e) for _, e in ch),
        "let cycles = 999",
        "let late_errors = 0",
        "let i = 0",
        "while i < length(ck)",
        "  let tk = (ck[i] + 0.95) * perv + xk[i] * 1e-9",
        "  let yv = -1",
        "  meas tran yv find v(y) at=$&tk",
        "  * READY read just before the cycle's CLK rises",
        f"  let tr0 = (ck[i] + {READY_AT:g}) * perv + xk[i] * 1e-9",
        "  let rdy = -1",
        "  meas tran rdy find v(ready) at=$&tr0",
        "  * a measure that fails (a transient that stopped early) leaves -1 and",
        "  * is wrong; a low Y may read a few millivolts below ground",
        "  let ok = (abs((yv gt half) - ex[i]) lt 0.5) & (yv gt -0.5)",
        "  if cycles gt 998",
        "    if rdy gt half",
        "      if ok",
        f"        let cycles = ck[i] - {rel[0]:g} + 1",
        "      end",
        "    end",
        "  else",
        "    if ok eq 0",
        "      let late_errors = late_errors + 1",
        "    end",
        "  end",
        "  let i = i + 1",
        "end",
        'echo "vddv_at_release_mv = $&vddv_mv"',
        'echo "late_errors = $&late_errors"',
        'echo "cycles = $&cycles"', ""])
    deck("wake", [
        "cycles from power-down release to the first correct read.",
        "Weights of one, threshold 8, written with the logic in reset; after",
        "300 ns of power-down (VDDV discharged, printed at the release), PD falls",
        "and each of 26 cycles evaluates count 9 and",
        "count 7 in turn. cycles counts from the first cycle after the release to",
        "the first right decision made with READY high; a wrong decision after it",
        "is counted in late_errors. 999 means no right decision was seen.",
    ], h, control, save="v(y) v(ready) v(xdut.vddv)", params=PILOT + "\n" + WINDOW_PILOT,
        pre=XTRTOL_SET)


if __name__ == "__main__":
    column()
    mac()
    mac1()
    step()
    energy()
    powerdown()
    wake()

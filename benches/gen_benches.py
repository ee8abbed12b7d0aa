"""Generator of the whole-column benches: column, mac, mac1, step, energy,
powerdown and wake (benches/NAME.sp).

Each bench is a plain ngspice deck: the column top (spice/onecim.sp) on its
leaf cells, the calibration logic through d_cosim (spice/ctrl.sp) on its own
supply VDDL, which no figure measures, and a host made of PWL sources, each
through 100 ohm with 30 ps edges, that writes, powers down and evaluates on a
clock grid. This script only types out those sources and the list of checked
samples, which are long and regular; the decks' measurements are plain meas
lines in their .control blocks. Run: python3 benches/gen_benches.py

Clock grid: cycle k runs from k*per to (k+1)*per. CLK is low (precharge) in
its first half and high (evaluate) in its second; the logic acts on the
falling edge that ends the cycle. The host changes its inputs at 0.05-0.1 of
a cycle, pulses a write wordline from 0.1 to 0.4 of a cycle (all in the
precharge half), and a check samples Y at 0.95 of a cycle, after SAE.
"""
from pathlib import Path

HERE = Path(__file__).parent
ROWS = 16
# output step and largest internal step: ngspice takes the output step as the
# largest internal step unless told, and 20 ps made the runs ten times longer;
# the edges get their small steps from the truncation-error control
TSTEP = "200p"
HOST_SIGNALS = (["rstn", "pd", "rdreq", "recal", "wd", "wr"]
                + [f"wwl{i}" for i in range(ROWS)] + [f"a{i}" for i in range(ROWS)])


def thermo(t):
    """Reference column content for threshold t: cells 0..t-1 hold 1."""
    return [1 if i < t else 0 for i in range(ROWS)]


def bits(rows):
    return [1 if i in rows else 0 for i in range(ROWS)]


class Host:
    """A timeline of host inputs and of checked Y samples, in clock cycles."""

    def __init__(self):
        self.level = {s: 0 for s in HOST_SIGNALS}
        self.events = {s: [] for s in HOST_SIGNALS}
        self.checks = []          # (group, cycle, expected Y)
        self.cyc = 0
        self.marks = {}

    def reset(self):
        """RSTN starts high and falls at 0.02 of cycle 0: the logic in d_cosim
        takes its asynchronous reset from an edge, not from a level held since
        t = 0."""
        self.level["rstn"] = 1
        self.set(0.02, "rstn", 0)

    def set(self, cyc, sig, val):
        if self.level[sig] != val:
            self.events[sig].append((cyc, self.level[sig], val))
            self.level[sig] = val

    def idle(self, n):
        self.cyc += n

    def mark(self, name):
        self.marks[name] = self.cyc

    def write(self, w, r):
        """Write weight w[i] and reference bit r[i] into every row, a row a cycle."""
        for i in range(ROWS):
            c = self.cyc
            self.set(c + 0.05, "wd", w[i])
            self.set(c + 0.05, "wr", r[i])
            self.set(c + 0.1, f"wwl{i}", 1)
            self.set(c + 0.4, f"wwl{i}", 0)
            self.cyc += 1

    def evaluate(self, a, expect, group):
        """One evaluation with activations a; Y is checked against expect."""
        c = self.cyc
        for i in range(ROWS):
            self.set(c + 0.1, f"a{i}", a[i])
        self.checks.append((group, c, expect))
        self.cyc += 1

    def clear_a(self):
        for i in range(ROWS):
            self.set(self.cyc + 0.1, f"a{i}", 0)

    def recal(self, wait=20):
        """Pulse RECAL for two cycles and wait for both searches (17 edges)."""
        self.set(self.cyc + 0.1, "recal", 1)
        self.set(self.cyc + 2.1, "recal", 0)
        self.cyc += wait

    def readback(self, w, group):
        """Read mode: one row at a time; Y = the stored weight."""
        self.set(self.cyc + 0.1, "rdreq", 1)      # RD follows at this cycle's end
        self.cyc += 1
        for i in range(ROWS):
            self.evaluate(bits([i]), w[i], group)
        self.clear_a()
        self.set(self.cyc + 0.1, "rdreq", 0)
        self.cyc += 1

    # ---- deck text ----
    def sources(self, skip=()):
        out = []
        for s in HOST_SIGNALS:
            if s in skip:
                continue
            if not self.events[s]:
                out.append(f"V{s} {s}_s 0 {{{self.level[s]}*vdd}}")
            else:
                pts = ["0", f"{{{self.initial(s)}*vdd}}"]
                for cyc, old, new in self.events[s]:
                    pts += [f"{{{cyc:g}*per}}", f"{{{old}*vdd}}",
                            f"{{{cyc:g}*per+tr}}", f"{{{new}*vdd}}"]
                lines = ["+ " + " ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
                out.append(f"V{s} {s}_s 0 pwl(\n" + "\n".join(lines) + " )")
            out.append(f"R{s} {s}_s {s} {{rs}}")
        return "\n".join(out)

    def initial(self, s):
        ev = self.events[s]
        return ev[0][1] if ev else self.level[s]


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
* clock: 30 ps edges through 50 ohm
VCLK clk_s 0 pulse(0 {{vdd}} {{per/2}} {{tr}} {{tr}} {{per/2-tr}} {{per}})
RCLK clk_s clk 50
* the period in ns and the supply, as nodes that .control can read
VPER pern 0 {{per*1e9}}
RPER pern 0 1meg
VSUP supn 0 {{vdd}}
RSUP supn 0 1meg

XDUT vdd 0 clk pd cal rd {a} {wwl} wd wr {t} y onecim
XCTL clk rstn pd rdreq recal y {t} cal rd ready vddl 0 ctrl vddl={{vdd}}
* Y's wire to the logic, estimated: 5 fF
CY y 0 5f
"""


def header():
    return HEADER.format(a=" ".join(f"a{i}" for i in range(ROWS)),
                         wwl=" ".join(f"wwl{i}" for i in range(ROWS)),
                         t=" ".join(f"t{i}" for i in range(8)))


CHECK_LOOP = """\
* checked samples of Y: cycle and expected value, group {group}
compose ck_{group} values {cycles}
compose ex_{group} values {expects}
let fails_{group} = 0
let i = 0
while i < length(ck_{group})
  let tk = (ck_{group}[i] + 0.95) * perv
  meas tran yv find v(y) at=$&tk
  let fails_{group} = fails_{group} + abs((yv gt half) - ex_{group}[i])
  let i = i + 1
end
"""

CONTROL_HEAD = """\
.control
save v(pern) v(supn) {save}
run
meas tran perv find v(pern) at=0
let perv = perv * 1e-9
meas tran vsup find v(supn) at=0
let half = vsup / 2
"""


def checks_text(host, groups):
    out = []
    for g in groups:
        ch = [(c, e) for (gr, c, e) in host.checks if gr == g]
        if not ch:
            continue
        cycles = " ".join(str(c) for c, _ in ch)
        expects = " ".join(str(e) for _, e in ch)
        out.append(CHECK_LOOP.format(group=g, cycles=cycles, expects=expects))
    return "\n".join(out)


def deck(name, about, host, tstop, control, save="v(y) v(ready)", tstart=0):
    text = [f"* {name}: {about[0]}",
            "* Generated by benches/gen_benches.py; edit that script, not this deck."]
    text += ["* " + line for line in about[1:]]
    text.append(header())
    text.append("* ---- host ----")
    text.append(host.sources())
    text.append(f".tran {TSTEP} {{{tstop:g}*per}} {{{tstart:g}*per}} {TSTEP}")
    text.append(CONTROL_HEAD.format(save=save))
    text.append(control)
    text.append(".endc\n.end\n")
    (HERE / f"{name}.sp").write_text("\n".join(text))


# ---------------------------------------------------------------- benches

W_COLUMN = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1]   # popcount 9
T_COLUMN = 8


def column():
    h = Host()
    h.reset()
    h.cyc = 1
    h.write(W_COLUMN, thermo(T_COLUMN))          # cycles 1..16, logic in reset
    h.set(h.cyc + 0.1, "rstn", 1)                 # wait 4, two searches: 21 edges
    h.idle(24)
    h.mark("recal")
    h.recal()
    h.readback(W_COLUMN, "rb1")
    # power-down, 2.2 us, with every write wordline toggling on inverted data
    h.set(h.cyc + 0.1, "pd", 1)
    h.idle(20)
    for i in range(ROWS):
        h.set(h.cyc + 0.05, "wd", 1 - W_COLUMN[i])
        h.set(h.cyc + 0.05, "wr", 1 - thermo(T_COLUMN)[i])
        h.set(h.cyc + 0.1, f"wwl{i}", 1)
        h.set(h.cyc + 0.4, f"wwl{i}", 0)
        h.cyc += 1
    h.idle(184)
    h.set(h.cyc + 0.1, "pd", 0)
    h.mark("wake")
    h.idle(24)
    h.readback(W_COLUMN, "rb2")
    ones = [i for i in range(ROWS) if W_COLUMN[i]]
    zeros = [i for i in range(ROWS) if not W_COLUMN[i]]
    h.evaluate(W_COLUMN, 1, "mac")                           # A = W: 9 > 8
    h.evaluate([1] * ROWS, 1, "mac")                         # all ones: 9
    h.evaluate(bits(ones[:7]), 0, "mac")                     # 7 < 8
    h.evaluate(bits(ones[:7] + zeros), 0, "mac")             # dense A, 7
    h.evaluate(bits(ones), 1, "mac")
    h.clear_a()
    h.idle(1)
    control = checks_text(h, ["rb1", "rb2", "mac"]) + f"""
* READY must be high when the reads start after RECAL and after wake-up
meas tran rdy1 find v(ready) at={{{h.marks['recal'] + 19.5}*perv}}
meas tran rdy2 find v(ready) at={{{h.marks['wake'] + 23.5}*perv}}
let ready_fails = (rdy1 lt half) + (rdy2 lt half)
let failures = fails_rb1 + fails_rb2 + fails_mac + ready_fails
echo "readback_before_pd_failures = $&fails_rb1"
echo "readback_after_wake_failures = $&fails_rb2"
echo "mac_failures = $&fails_mac"
echo "ready_failures = $&ready_fails"
echo "failures = $&failures"
"""
    deck("column", [
        "the whole column with its logic.",
        f"Writes a weight pattern (popcount 9) and threshold {T_COLUMN} through the write",
        "port while the logic is in reset, releases reset (wait, two searches),",
        "pulses RECAL, reads back all 16 rows in read mode, powers down for 2.2 us",
        "with every write wordline toggling on inverted data, wakes, reads all",
        "rows back and makes five MAC decisions at counts 7 and 9. Prints the",
        "failures of each group and their sum.",
    ], h, h.cyc, control)


def mac():
    h = Host()
    h.reset()
    h.cyc = 1
    first = True
    for t in (2, 8, 14):
        ref = thermo(t)
        # weights with t+1 ones, spread over the column
        step = ROWS / (t + 1)
        wa = bits(sorted({int(k * step) for k in range(t + 1)}))
        h.write(wa, ref)
        if first:
            h.set(h.cyc + 0.1, "rstn", 1)
            h.idle(24)
            first = False
        else:
            h.recal()
        on = [i for i in range(ROWS) if wa[i]]
        g = f"t{t}"
        h.evaluate(wa, 1, g)                       # A = W rows only: t+1
        h.evaluate([1] * ROWS, 1, g)               # A all ones: t+1
        h.evaluate(bits(on[:t - 1]), 0, g)         # A on W rows only: t-1
        # weights alone change (reference written with its own bits): t-1 ones
        wb = bits(on[:t - 1])
        h.write(wb, ref)
        h.evaluate([1] * ROWS, 0, g)               # dense A, sparse W: t-1
        h.evaluate(wb, 0, g)
        # dense weights (15 ones), sparse activations
        wc = [1] * ROWS
        wc[ROWS - 1] = 0
        h.write(wc, ref)
        h.evaluate(bits(range(t + 1)), 1, g)       # sparse A: t+1
        h.evaluate(bits(range(t - 1)), 0, g)       # sparse A: t-1
        h.clear_a()
        h.idle(1)
    control = checks_text(h, ["t2", "t8", "t14"]) + """
let wrong = fails_t2 + fails_t8 + fails_t14
echo "wrong_t2 = $&fails_t2"
echo "wrong_t8 = $&fails_t8"
echo "wrong_t14 = $&fails_t14"
echo "wrong_decisions = $&wrong"
"""
    deck("mac", [
        "decisions at count = threshold -1 and +1, thresholds 2, 8, 14.",
        "For each threshold: write weights with t+1 ones and the reference's",
        "thermometer code, calibrate (reset release, then RECAL), evaluate A = W",
        "rows only, A all ones, and A on t-1 of the W rows; then rewrite the",
        "weights alone (the reference cells rewritten with their own bits, no",
        "RECAL) with t-1 ones: A all ones (dense A, sparse W) and A = W; then",
        "15 weights of one: sparse A with t+1 and t-1 ones. The threshold must be",
        "kept across the weight-only writes. Clock from .param fclk.",
    ], h, h.cyc, control)


def mac1():
    """One evaluation, COUNT and THRESH from .params (make mac)."""
    h = Host()
    h.reset()
    h.cyc = 1
    c0 = h.cyc
    h.write([1] * ROWS, [0] * ROWS)   # WR follows thresh: typed out below
    h.set(h.cyc + 0.1, "rstn", 1)
    h.idle(24)
    c_eval = h.cyc
    h.cyc += 2
    # WR holds row i's reference bit (1 when i < thresh) from 0.05 of row i's
    # write cycle; A[i] = 1 when i < count, for the one evaluation cycle
    pts = ["0", "0"]
    for i in range(ROWS):
        old = f"{{(thresh>{i - 1})*vdd}}" if i else "0"
        pts += [f"{{{c0 + i + 0.05:g}*per}}", old,
                f"{{{c0 + i + 0.05:g}*per+tr}}", f"{{(thresh>{i})*vdd}}"]
    wr = ["+ " + " ".join(pts[k:k + 8]) for k in range(0, len(pts), 8)]
    host_text = [h.sources(skip=["wr"] + [f"a{i}" for i in range(ROWS)]),
                 "Vwr wr_s 0 pwl(\n" + "\n".join(wr) + " )", "Rwr wr_s wr {rs}"]
    for i in range(ROWS):
        host_text.append(f"Va{i} a{i}_s 0 pwl(0 0 {{{c_eval + 0.1:g}*per}} 0 "
                         f"{{{c_eval + 0.1:g}*per+tr}} {{(count>{i})*vdd}} "
                         f"{{{c_eval + 1.1:g}*per}} {{(count>{i})*vdd}} "
                         f"{{{c_eval + 1.1:g}*per+tr}} 0)")
        host_text.append(f"Ra{i} a{i}_s a{i} {{rs}}")
    control = f"""meas tran yv find v(y) at={{{c_eval + 0.95}*perv}}
meas tran cnt find v(cntn) at=0
meas tran thr find v(thrn) at=0
let decision = yv gt half
let expected = cnt gt thr
let wrong = abs(decision - expected)
meas tran ready_at_eval find v(ready) at={{{c_eval + 0.5}*perv}}
let not_ready = ready_at_eval lt half
echo "count = $&cnt"
echo "thresh = $&thr"
echo "y_volts = $&yv"
echo "decision = $&decision"
echo "expected = $&expected"
echo "not_ready = $&not_ready"
echo "wrong_decisions = $&wrong"
"""
    text = ["* mac1: one evaluation on transistors, count and threshold from .params.",
            "* Generated by benches/gen_benches.py; edit that script, not this deck.",
            "* Writes weights of one into all 16 rows and the threshold's thermometer",
            "* code into the reference column while the logic is in reset, releases",
            "* reset (wait, both searches), then evaluates A = the first COUNT rows.",
            "* make mac COUNT=9 THRESH=8 CORNER=ss TEMP=100 VDD=1.08 sets them.",
            "* A count equal to the threshold is a tie, whose decision is not defined.",
            ".param count=9 thresh=8",
            header(),
            "VCNT cntn 0 {count}\nRCNT cntn 0 1meg\nVTHR thrn 0 {thresh}\nRTHR thrn 0 1meg",
            "* ---- host ----"] + host_text + [
            f".tran {TSTEP} {{{h.cyc:g}*per}} 0 {TSTEP}",
            CONTROL_HEAD.format(save="v(y) v(ready) v(cntn) v(thrn)"), control, ".endc\n.end\n"]
    (HERE / "mac1.sp").write_text("\n".join(text))


def step():
    h = Host()
    h.reset()
    h.cyc = 1
    h.write([1] * ROWS, thermo(8))
    h.set(h.cyc + 0.1, "rstn", 1)
    h.idle(24)
    start = h.cyc
    for k in range(ROWS + 1):
        h.evaluate(bits(range(k)), 1 if k > 8 else 0, "step")
    h.clear_a()
    h.idle(1)
    control = """wrdata step.dat v(xdut.inp) v(xdut.sae)
meas tran vbl_y15 find v(xdut.inp) at={%g*perv}
echo "inp_at_y_count15_v = $&vbl_y15"
""" % (start + 15 + 0.95) + checks_text(h, ["step"]) + """
echo "step_decision_failures = $&fails_step"
"""
    deck("step", [
        "bitline step per count, counts 0..16 against threshold 8.",
        "Weights of one in all rows, the threshold's thermometer code in the",
        "reference; after calibration, cycle k opens the first k rows. The held",
        "amplifier input INP (the main bitline, sampled until TRK falls) and SAE",
        "are written to step.dat from the first step cycle on; the post-processor",
        "(python3 -m onecim_meas.step_post) takes INP at each SAE rise and prints",
        "the levels and steps. Also prints INP when Y is sampled at count 15.",
    ], h, h.cyc, control, save="v(y) v(ready) v(xdut.inp) v(xdut.sae)",
        tstart=start - 0.5)


def energy():
    h = Host()
    h.reset()
    h.cyc = 1
    w = [1] * ROWS
    w[ROWS - 1] = 0
    h.write(w, thermo(14))
    h.set(h.cyc + 0.1, "rstn", 1)
    h.idle(24)
    h.evaluate([1] * ROWS, 1, "e")
    start = h.cyc
    for _ in range(4):
        h.evaluate([1] * ROWS, 1, "e")
    end = h.cyc
    h.idle(1)
    control = checks_text(h, ["e"]) + """
* charge from VDD over four whole cycles of evaluation and precharge
meas tran q integ i(vdd) from={%g*perv} to={%g*perv}
let energy_pj = -q * vsup / 4 * 1e12
echo "energy_failures = $&fails_e"
echo "energy_pj = $&energy_pj"
""" % (start, end)
    deck("energy", [
        "supply energy per evaluation at 100 MHz, every row active.",
        "Weights: 15 ones; reference: threshold 14; A all ones, so count 15",
        "against 14 each cycle. Energy = VDD x charge from VDD over four cycles,",
        "a quarter each. The logic is on VDDL, not measured.",
    ], h, h.cyc, control, save="v(y) v(ready) i(vdd)")


W_CHECKER = [i % 2 for i in range(ROWS)]


def powerdown():
    h = Host()
    h.reset()
    h.cyc = 1
    ref = thermo(6)
    h.write(W_CHECKER, ref)
    h.set(h.cyc + 0.1, "rstn", 1)
    h.idle(24)
    h.set(h.cyc + 0.1, "pd", 1)
    h.mark("pd")
    h.idle(10)
    # every write wordline toggles, on inverted data, early in power-down
    for i in range(ROWS):
        h.set(h.cyc + 0.05, "wd", 1 - W_CHECKER[i])
        h.set(h.cyc + 0.05, "wr", 1 - ref[i])
        h.set(h.cyc + 0.1, f"wwl{i}", 1)
        h.set(h.cyc + 0.4, f"wwl{i}", 0)
        h.cyc += 1
    h.idle(180)
    h.mark("meas_from")
    h.idle(20)
    h.mark("meas_to")
    # row 5 is held written with its own data across the release of PD
    h.set(h.cyc - 2 + 0.05, "wd", W_CHECKER[5])
    h.set(h.cyc - 2 + 0.05, "wr", ref[5])
    h.set(h.cyc - 2 + 0.1, "wwl5", 1)
    h.set(h.cyc + 0.1, "pd", 0)
    h.set(h.cyc + 3.1, "wwl5", 0)
    h.idle(24)
    h.readback(W_CHECKER, "rb")
    on = [i for i in range(ROWS) if W_CHECKER[i]]
    h.evaluate(bits(on[:7]), 1, "dec")          # count 7 > 6
    h.evaluate(bits(on[:5] + [0, 2]), 0, "dec")  # count 5 < 6, two zero rows open
    h.clear_a()
    h.idle(1)
    control = checks_text(h, ["rb", "dec"]) + """
* supply current in the last 200 ns of a 2.2 us power-down, and its drift
meas tran qa integ i(vdd) from={%(a)g*perv} to={%(m)g*perv}
meas tran qb integ i(vdd) from={%(m)g*perv} to={%(b)g*perv}
let ia = -qa / (10 * perv)
let ib = -qb / (10 * perv)
let idd_na = (ia + ib) / 2 * 1e9
let drift_pct = 100 * (ia - ib) / ib
meas tran vddv_pd find v(xdut.vddv) at={%(b)g*perv}
let vddv_mv = vddv_pd * 1000
echo "idd_na = $&idd_na"
echo "idd_drift_pct = $&drift_pct"
echo "vddv_in_pd_mv = $&vddv_mv"
echo "lost_bits = $&fails_rb"
echo "wrong_decisions = $&fails_dec"
""" % {"a": h.marks["meas_from"], "m": h.marks["meas_from"] + 10,
       "b": h.marks["meas_to"]}
    deck("powerdown", [
        "supply current in power-down, and retention.",
        "Writes a checkerboard and threshold 6, calibrates, powers down for",
        "2.3 us: every write wordline toggles on inverted data early on; the",
        "current is taken over the last 200 ns (two 100 ns halves, whose drift is",
        "printed: a settled power-down has a flat current), with VDDV printed",
        "there. Row 5 is held written with its own data from 2 cycles before the",
        "release of PD to 3 cycles after. After wake-up: read back every row",
        "(lost_bits) and two decisions, counts 7 and 5 against threshold 6.",
    ], h, h.cyc, control, save="v(y) v(ready) i(vdd) v(xdut.vddv)")


def wake():
    h = Host()
    h.reset()
    h.cyc = 1
    ref = thermo(8)
    w = [1] * ROWS
    h.write(w, ref)
    h.set(h.cyc + 0.1, "rstn", 1)
    h.idle(24)
    h.set(h.cyc + 0.1, "pd", 1)
    h.idle(60)
    h.mark("release")
    h.set(h.cyc + 0.1, "pd", 0)
    # from the release on, every cycle evaluates alternately count 9 and 7
    for k in range(40):
        h.evaluate(bits(range(9 if k % 2 == 0 else 7)), 1 if k % 2 == 0 else 0, "w")
    h.clear_a()
    h.idle(1)
    rel = h.marks["release"]
    control = """* the first correct read: the first cycle after READY has risen whose
* decision is right, counted from the release of PD (cycle 1 = the cycle in
* which PD falls); every later cycle must be right too
meas tran vddv_rel find v(xdut.vddv) at={%(rel)g*perv}
let vddv_mv = vddv_rel * 1000
compose ck values %(cycles)s
compose ex values %(expects)s
let cycles = 999
let late_errors = 0
let i = 0
while i < length(ck)
  let tk = (ck[i] + 0.95) * perv
  meas tran yv find v(y) at=$&tk
  let tr0 = (ck[i] + 0.05) * perv
  meas tran rdy find v(ready) at=$&tr0
  let ok = abs((yv gt half) - ex[i]) lt 0.5
  if cycles gt 998
    if rdy gt half
      if ok
        let cycles = ck[i] - %(rel)g + 1
      end
    end
  else
    if ok eq 0
      let late_errors = late_errors + 1
    end
  end
  let i = i + 1
end
echo "vddv_at_release_mv = $&vddv_mv"
echo "late_errors = $&late_errors"
echo "cycles = $&cycles"
""" % {"rel": rel,
       "cycles": " ".join(str(c) for (_, c, _) in h.checks),
       "expects": " ".join(str(e) for (_, _, e) in h.checks)}
    deck("wake", [
        "cycles from power-down release to the first correct read.",
        "Weights of one, threshold 8; after 600 ns of power-down (VDDV discharged,",
        "printed at the release), PD falls and every cycle evaluates count 9 and",
        "count 7 in turn. cycles counts from the cycle of the release to the",
        "first right decision made with READY high; a wrong decision after it is",
        "counted in late_errors. 999 means no right decision was seen.",
    ], h, h.cyc, control, save="v(y) v(ready) v(xdut.vddv)")


if __name__ == "__main__":
    column()
    mac()
    mac1()
    step()
    energy()
    powerdown()
    wake()

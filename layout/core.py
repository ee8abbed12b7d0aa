# ONECIM drawn core: precharge and sense amplifier
#
# Draws the leaf cells precharge and senseamp of the schematics (cells/*.sch,
# netlisted to build/*.spice) with the kit's PCells (library SG13_dev), one
# device at a time, and wires them with rectangles.
#
#   klayout -zz -r layout/core.py      (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)
#
# Writes build/gds/precharge.gds, build/gds/senseamp.gds and the pictures
# layout/precharge.png, layout/senseamp.png.
#
# Floorplan of a cell (bottom to top): substrate-tie rail, NMOS row with its
# terminals brought up on Metal2, a channel of Metal3 tracks (one a net),
# PMOS row with its terminals brought down on Metal4, n-well tie rail.
# Devices that must match sit in mirrored or common-centroid groups about
# one vertical axis.

import os
import re
import sys

import pya

# ---- devices: W, L in um, fingers; terminals d g s b (schematic order) ----
# Read against build/{cell}.spice at every run: a size changed on the
# schematic is one edit of this table.

DEVICES = {
    "precharge": {
        # header, thick oxide: VDD -> VDDV while PD = 0
        "MPH1": ("pmosHV", 80, 0.45, 16, "VDD PD VDDV VDD"),
        # MOS decap on VDDV
        "MND1": ("nmos", 40, 5, 8, "VSS VDDV VSS VSS"),
        # bitline precharge and equalizer
        "MPP1": ("pmos", 9, 0.13, 6, "VDDV PCB RBL VDDV"),
        "MPP2": ("pmos", 9, 0.13, 6, "VDDV PCB RBLR VDDV"),
        "MPE1": ("pmos", 0.5, 0.13, 1, "RBLR PCB RBL VDDV"),
        # CAL inverter
        "MPC1": ("pmos", 0.3, 0.13, 1, "VDDV CAL CALB VDDV"),
        "MNC1": ("nmos", 0.15, 0.13, 1, "CALB CAL VSS VSS"),
        # G1 = TRK AND NOT CAL
        "MPA1": ("pmos", 0.3, 0.13, 1, "VDDV TRK G1B VDDV"),
        "MPA2": ("pmos", 0.3, 0.13, 1, "VDDV CALB G1B VDDV"),
        "MNA1": ("nmos", 0.3, 0.13, 1, "G1B TRK NA1 VSS"),
        "MNA2": ("nmos", 0.3, 0.13, 1, "NA1 CALB VSS VSS"),
        "MPA3": ("pmos", 0.3, 0.13, 1, "VDDV G1B G1 VDDV"),
        "MNA3": ("nmos", 0.15, 0.13, 1, "G1 G1B VSS VSS"),
        # G2 = TRK AND CAL
        "MPB1": ("pmos", 0.3, 0.13, 1, "VDDV TRK G2B VDDV"),
        "MPB2": ("pmos", 0.3, 0.13, 1, "VDDV CAL G2B VDDV"),
        "MNB1": ("nmos", 0.3, 0.13, 1, "G2B TRK NB1 VSS"),
        "MNB2": ("nmos", 0.3, 0.13, 1, "NB1 CAL VSS VSS"),
        "MPB3": ("pmos", 0.3, 0.13, 1, "VDDV G2B G2 VDDV"),
        "MNB3": ("nmos", 0.15, 0.13, 1, "G2 G2B VSS VSS"),
        # G3 = TRK AND 1: the same gate, so the three switches open alike
        "MPG1": ("pmos", 0.3, 0.13, 1, "VDDV TRK G3B VDDV"),
        "MPG2": ("pmos", 0.3, 0.13, 1, "VDDV VDDV G3B VDDV"),
        "MNG1": ("nmos", 0.3, 0.13, 1, "G3B TRK NG1 VSS"),
        "MNG2": ("nmos", 0.3, 0.13, 1, "NG1 VDDV VSS VSS"),
        "MPG3": ("pmos", 0.3, 0.13, 1, "VDDV G3B G3 VDDV"),
        "MNG3": ("nmos", 0.15, 0.13, 1, "G3 G3B VSS VSS"),
        # input transmission gates; T4 is always on (RBL -> INN in calibration
        # is T3's twin, kept for equal loads)
        "MNT1": ("nmos", 1, 0.13, 1, "RBL G1 INP VSS"),
        "MPT1": ("pmos", 4, 0.13, 2, "INP G1B RBL VDDV"),
        "MNT2": ("nmos", 1, 0.13, 1, "RBLR G2 INP VSS"),
        "MPT2": ("pmos", 4, 0.13, 2, "INP G2B RBLR VDDV"),
        "MNT3": ("nmos", 1, 0.13, 1, "RBLR G3 INN VSS"),
        "MPT3": ("pmos", 4, 0.13, 2, "INN G3B RBLR VDDV"),
        "MNT4": ("nmos", 1, 0.13, 1, "RBL VSS INN VSS"),
        "MPT4": ("pmos", 4, 0.13, 2, "INN VDDV RBL VDDV"),
    },
}

DEVICES["senseamp"] = {
    # input pair, common centroid: each drawn as 4 units of 2 fingers
    "MN1": ("nmos", 16, 0.26, 8, "DP INP TAIL VSS"),
    "MN2": ("nmos", 16, 0.26, 8, "DN INN TAIL VSS"),
    # tail switch, drawn as 2 mirrored halves
    "MT": ("nmos", 4, 0.26, 2, "TAIL SAEI VSS VSS"),
    # latch
    "MN5": ("nmos", 3, 0.5, 1, "OP ON DP VSS"),
    "MN6": ("nmos", 3, 0.5, 1, "ON OP DN VSS"),
    "MP1": ("pmos", 2, 0.13, 1, "OP ON VDDV VDDV"),
    "MP2": ("pmos", 2, 0.13, 1, "ON OP VDDV VDDV"),
    # resets while SAE = 0
    "MP3": ("pmos", 0.5, 0.13, 1, "OP SAEI VDDV VDDV"),
    "MP4": ("pmos", 0.5, 0.13, 1, "ON SAEI VDDV VDDV"),
    "MP5": ("pmos", 0.5, 0.13, 1, "DP SAEI VDDV VDDV"),
    "MP6": ("pmos", 0.5, 0.13, 1, "DN SAEI VDDV VDDV"),
    # output inverters on equal loads
    "MPI1": ("pmos", 0.6, 0.13, 1, "OPB OP VDDV VDDV"),
    "MNI1": ("nmos", 0.3, 0.13, 1, "OPB OP VSS VSS"),
    "MPI2": ("pmos", 0.6, 0.13, 1, "ONB ON VDDV VDDV"),
    "MNI2": ("nmos", 0.3, 0.13, 1, "ONB ON VSS VSS"),
    # SR latch
    "MP7": ("pmos", 1.2, 0.13, 1, "NA1 OPB VDDV VDDV"),
    "MP8": ("pmos", 1.2, 0.13, 1, "Q QB NA1 VDDV"),
    "MN7": ("nmos", 0.4, 0.13, 1, "Q OPB VSS VSS"),
    "MN8": ("nmos", 0.4, 0.13, 1, "Q QB VSS VSS"),
    "MP9": ("pmos", 1.2, 0.13, 1, "NB1 ONB VDDV VDDV"),
    "MP10": ("pmos", 1.2, 0.13, 1, "QB Q NB1 VDDV"),
    "MN9": ("nmos", 0.4, 0.13, 1, "QB ONB VSS VSS"),
    "MN10": ("nmos", 0.4, 0.13, 1, "QB Q VSS VSS"),
    # Y driver and its equal load
    "MP11": ("pmos", 1.2, 0.13, 1, "Y QB VDDV VDDV"),
    "MN11": ("nmos", 0.6, 0.13, 1, "Y QB VSS VSS"),
    "MP12": ("pmos", 1.2, 0.13, 1, "YD Q VDDV VDDV"),
    "MN12": ("nmos", 0.6, 0.13, 1, "YD Q VSS VSS"),
    # SAE buffer chain
    "MPB1": ("pmos", 1, 0.13, 1, "SAEB SAE VDDV VDDV"),
    "MNB1": ("nmos", 0.5, 0.13, 1, "SAEB SAE VSS VSS"),
    "MPB2": ("pmos", 1, 0.13, 1, "SAEX SAEB VDDV VDDV"),
    "MNB2": ("nmos", 0.5, 0.13, 1, "SAEX SAEB VSS VSS"),
    "MPB3": ("pmos", 1, 0.13, 1, "SAEY SAEX VDDV VDDV"),
    "MNB3": ("nmos", 0.5, 0.13, 1, "SAEY SAEX VSS VSS"),
    "MPB4": ("pmos", 3, 0.13, 2, "SAEI SAEY VDDV VDDV"),
    "MNB4": ("nmos", 1.5, 0.13, 2, "SAEI SAEY VSS VSS"),
    # trim: hold caps' reset, the side switch on T7
    "MRP": ("nmos", 0.15, 0.13, 1, "XP SAEB VSS VSS"),
    "MRN": ("nmos", 0.15, 0.13, 1, "XN SAEB VSS VSS"),
    "MPT7": ("pmos", 0.3, 0.13, 1, "T7B T7 VDDV VDDV"),
    "MNT7": ("nmos", 0.15, 0.13, 1, "T7B T7 VSS VSS"),
    "MSPT": ("nmos", 1, 0.13, 1, "XT T7 XP VSS"),
    "MSNT": ("nmos", 1, 0.13, 1, "XT T7B XN VSS"),
    "MSPD": ("nmos", 1, 0.13, 1, "XD T7B XP VSS"),
    "MSND": ("nmos", 1, 0.13, 1, "XD T7 XN VSS"),
    # trim units (MOS capacitors, one finger 0.15/0.13 each; m = units)
    "MCD": ("nmos", 0.15, 0.13, 1, "VSS XD VSS VSS", 128),
    "MCU": ("nmos", 0.15, 0.13, 1, "SAE XT SAE VSS", 1),
    "ME0": ("nmos", 0.15, 0.13, 1, "D0 VSS D0 VSS", 3),
    "ME1": ("nmos", 0.15, 0.13, 1, "D1 VSS D1 VSS", 2),
}
# per trim bit k: T inverter, pass gate SAE -> Dk, Dk's pull-down, 2^k units
for _k, _wg in enumerate([0.15, 0.15, 0.15, 0.3, 0.6, 1.2, 2.4]):
    DEVICES["senseamp"].update({
        "MPT%d" % _k: ("pmos", 0.3, 0.13, 1, "T%dB T%d VDDV VDDV" % (_k, _k)),
        "MNT%d" % _k: ("nmos", 0.15, 0.13, 1, "T%dB T%d VSS VSS" % (_k, _k)),
        "MNG%d" % _k: ("nmos", _wg, 0.13, 1, "D%d T%d SAE VSS" % (_k, _k)),
        "MPG%d" % _k: ("pmos", 2 * _wg, 0.13, 1, "D%d T%dB SAE VDDV" % (_k, _k)),
        "MD%d" % _k: ("nmos", _wg, 0.13, 1, "D%d T%dB VSS VSS" % (_k, _k)),
        "MC%d" % _k: ("nmos", 0.15, 0.13, 1, "D%d XT D%d VSS" % (_k, _k), 2 ** _k),
    })

# devices drawn as several equal parallel units (LVS merges them back)
UNITS = {"MN1": 4, "MN2": 4, "MT": 2}

# hold and trim capacitors (MIM), w = l in um; top plate first
CAPS = {
    "CHP": (3.5, "INP VSS"), "CHN": (3.5, "INN VSS"),
    "CSP": (3.2, "INP XP"), "CSN": (3.2, "INN XN"),
    "CFP": (5.5, "XP VSS"), "CFN": (5.5, "XN VSS"),
}

PORTS = {
    "precharge": "RBL RBLR PCB CAL TRK PD INP INN VDD VDDV VSS",
    "senseamp": "INP INN SAE T0 T1 T2 T3 T4 T5 T6 T7 Y VDDV VSS",
}

# ---- layers (GDS layer, datatype) ----
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
TXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
       "Metal5": (67, 25), "TopMetal1": (126, 25)}

# ---- rules used by the wiring (um) ----
VIA = 0.19          # Via1..Via4 (V1.a, Vn.a)
PAD = 0.29          # via plus 0.05 on every side (V1.c1, Vn.c1)
PADL = 0.50         # a lone Metal2/3 pad: 0.29 x 0.50 meets Mn.d (0.144 um2)
GATE_DX = 0.80      # last terminal to gate contact: M1 0.18, M2 0.21 between pads
                    # at 0.55; 0.8 for less drain-gate coupling
GAP = 0.40          # device to device, outer shapes
TRACK_W = 0.20      # signal track, Metal3 at its least width (Mn.a)
TRACK_S = 0.40      # between signal tracks: twice Mn.b, for less coupling
POWER_W = 1.00      # VDD, VDDV, VSS tracks: the header's current
POWER_S = 0.60      # beside a wide track (Mn.e 0.24, kept at Mn.f's 0.6)


def um(v):
    """um to database units, on the kit's 5 nm grid"""
    return int(round(v * 200)) * 5


class Dev:
    """A placed kit transistor: its terminals in cell coordinates."""

    def __init__(self, name, model, w, l, ng, nets, geo, x, y, mirror, up):
        self.name, self.model, self.nets = name, model, nets
        self.w, self.l, self.ng = w, l, ng
        self.geo, self.x, self.y, self.mirror, self.up = geo, x, y, mirror, up

    def tx(self, lx):
        """local x to cell x"""
        return self.x - lx if self.mirror else self.x + lx

    def span(self):
        a, b = self.tx(self.geo["xmin"]), self.tx(self.geo["xmax"])
        return min(a, b), max(a, b)


class Block:
    def __init__(self, ly, name):
        self.ly, self.name = ly, name
        self.cell = ly.create_cell(name)
        self.tracks = {}         # band + net -> [y, width, [x ...]]
        self.band = ""           # the channel that new tracks and pins use
        self.track_w, self.track_s = TRACK_W, TRACK_S
        self.twist_x = 0.0
        self.nbus = {}           # net -> [y, [x ...]]: Metal2 under the NMOS row
        self.pbus = {}           # net -> [y, [x ...]]: Metal2 over the PMOS row
        self.buses = {}          # band + net -> [(y, x0, x1) of each bus drawn]
        self.jumped = set()      # (device, net) joined in the row on Metal1
        self.no_gate_pin = set()  # devices whose gate is joined by poly alone
        self.inv_out = {}        # net -> (x, y0, y1) of an inverter column's drains
        self.track_segments = {}  # net -> (xmin, xmax) drawn
        self.devs = {}
        self.geo_cache = {}
        self.rails = {}          # band -> (VSS rail y, its left end, VDDV rail y, its left end)

    # -- drawing primitives --
    def box(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*L[layer]) if layer in L else self.ly.layer(*layer)
        self.cell.shapes(li).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)),
                                            um(max(x0, x1)), um(max(y0, y1))))

    def sq(self, layer, x, y, a, b=None):
        b = a if b is None else b
        x, y = um(x) / 1000.0, um(y) / 1000.0
        self.box(layer, x - a / 2, y - b / 2, x + a / 2, y + b / 2)

    def via(self, n, x, y, lo_h=PAD, hi_h=PAD):
        """Via n (1..4) at x, y with square or tall pads below and above."""
        lo, hi = "Metal%d" % n, "Metal%d" % (n + 1)
        self.sq("Via%d" % n, x, y, VIA)
        self.sq(lo, x, y, PAD, lo_h)
        self.sq(hi, x, y, PAD, hi_h)

    def label(self, layer, net, x, y, w, h):
        self.box(PIN[layer], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        t = pya.Text(net, pya.Trans(um(x), um(y)))
        self.cell.shapes(self.ly.layer(*TXT[layer])).insert(t)

    # -- devices --
    def pcell(self, model, w, l, ng):
        key = (model, w, l, ng)
        if key not in self.geo_cache:
            pc = self.ly.create_cell(model, "SG13_dev", {
                "w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng})
            if pc is None:
                raise SystemExit("no PCell %s in SG13_dev" % model)
            self.geo_cache[key] = (pc, self.geometry(pc))
        return self.geo_cache[key]

    def geometry(self, pc):
        """Terminal columns, fingers and active box of a PCell, in um."""
        dbu = self.ly.dbu
        act = pc.bbox_per_layer(self.ly.layer(*L["Activ"]))
        cols = set()
        for s in pc.each_shape(self.ly.layer(*L["Cont"])):
            b = s.bbox()
            if b.top <= act.top and b.bottom >= act.bottom:
                cols.add((b.left + b.right) / 2 * dbu)
        polys = sorted((s.bbox().left * dbu, s.bbox().right * dbu)
                       for s in pc.each_shape(self.ly.layer(*L["GatPoly"])))
        polys = sorted(set(polys))
        cols = sorted(cols)
        ab, at = act.bottom * dbu, act.top * dbu
        gx = cols[-1] + GATE_DX
        return {"cols": cols, "polys": polys, "ab": ab, "at": at,
                "al": act.left * dbu, "ar": act.right * dbu, "gx": gx,
                "xmin": act.left * dbu, "xmax": gx + 0.15}

    def place(self, name, x, y, mirror=False, cell=None, strap=True):
        """Place device NAME with its active's lower left corner at local
        (0, 0) put at x, y; NMOS bring their pins up, PMOS down."""
        model, w, l, ng, nets = unit_of(cell or self.name, name)
        pc, geo = self.pcell(model, w, l, ng)
        up = model.startswith("nmos")
        t = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, um(x), um(y))
        self.cell.insert(pya.CellInstArray(pc.cell_index(), t))
        d = Dev(name, model, w, l, ng, nets.split(), geo, x, y, mirror, up)
        self.devs[name] = d
        if strap:
            self.gate_strap(d)
        return d

    def gate_strap(self, d):
        """Join the fingers with poly beyond the active on the channel side
        and put one contact beyond the last terminal."""
        g = d.geo
        p0 = g["polys"][0][0]
        if d.up:
            ys0, ys1, yc = g["at"] + 0.10, g["at"] + 0.46, g["at"] + 0.28
        else:
            ys0, ys1, yc = g["ab"] - 0.46, g["ab"] - 0.10, g["ab"] - 0.28
        y = d.y
        self.box("GatPoly", d.tx(p0), y + ys0, d.tx(g["gx"] + 0.15), y + ys1)
        self.sq("Cont", d.tx(g["gx"]), y + yc, 0.16)
        # Metal1 pad 0.29 x 0.32 (M1.d area) for the contact and Via1
        self.sq("Metal1", d.tx(g["gx"]), y + yc, PAD, 0.32)

    def pins(self, d):
        """(net, x, y) of every terminal column and of the gate."""
        g = d.geo
        dn, gn, sn = d.nets[0], d.nets[1], d.nets[2]
        out = []
        for i, cx in enumerate(g["cols"]):
            net = sn if i % 2 == 0 else dn
            yp = g["at"] - PAD / 2 if d.up else g["ab"] + PAD / 2
            out.append((net, d.tx(cx), d.y + yp))
        yc = g["at"] + 0.28 if d.up else g["ab"] - 0.28
        out.append((gn, d.tx(g["gx"]), d.y + yc))
        return out

    # -- tracks --
    def set_tracks(self, order, y0):
        """Stack the channel's tracks upwards from y0 in the given order;
        an entry that is a tuple shares one y (segments that do not meet)."""
        y = None
        prev_w = None
        for entry in order:
            names = entry if isinstance(entry, tuple) else (entry,)
            w = POWER_W if names[0] in ("VDD", "VDDV", "VSS") else self.track_w
            if y is None:
                y = y0 + w / 2
            else:
                s = POWER_S if (w > 0.39 or prev_w > 0.39) else self.track_s
                y += prev_w / 2 + s + w / 2
            for n in names:
                self.tracks[self.band + n] = [y, w, []]
            prev_w = w
        return y + prev_w / 2

    def devs_at(self, x):
        """The NMOS of the inverter column at x."""
        return [d for d in self.devs.values() if abs(d.x - x) < 1e-6 and d.up][0]

    def key(self, net, x, band=None):
        """The track of net at x: a twisted net (see twist) has a left
        and a right piece on two tracks."""
        band = self.band if band is None else band
        if band + net + ".L" in self.tracks:
            return band + net + (".L" if x < self.twist_x else ".R")
        return band + net

    def to_track(self, net, x, y, up):
        """Terminal at x, y to its net's track: Metal2 up from a NMOS
        (Via1 at the pin, Via2 at the track), Metal4 down from a PMOS
        (Via1-Via3 stacked at the pin, Via3 at the track)."""
        ty, tw, xs = self.tracks[self.key(net, x)]
        xs.append(x)
        if up:
            self.via(1, x, y, lo_h=0.36)
            self.box("Metal2", x - PAD / 2, y, x + PAD / 2, ty)
            self.via(2, x, ty)
        else:
            self.via(1, x, y, lo_h=0.36, hi_h=PADL)
            self.via(2, x, y, lo_h=PADL, hi_h=PADL)
            self.via(3, x, y, lo_h=PADL)
            self.box("Metal4", x - PAD / 2, ty, x + PAD / 2, y)
            self.via(3, x, ty)

    def wire_devices(self, names, rails=None):
        """Every terminal to its track; with rails = (top of the substrate-
        tie rail, bottom of the well-tie rail), an NMOS terminal on VSS and
        a PMOS terminal on VDDV go straight to their rail on Metal1."""
        for n in names:
            d = self.devs[n]
            pins = self.pins(d)
            for i, (net, x, y) in enumerate(pins):
                gate = i == len(pins) - 1
                if gate and n in self.no_gate_pin:
                    continue
                if not gate and (n, net) in self.jumped:
                    continue
                if not gate and d.up and net in self.nbus:
                    # down to the bus under the NMOS row
                    yb = self.nbus[net][0]
                    self.box("Metal1", x - 0.08, yb, x + 0.08, d.y + d.geo["ab"] + 0.1)
                    self.via(1, x, yb, lo_h=0.32)
                    self.nbus[net][1].append(x)
                    continue
                if not gate and not d.up and net in self.pbus:
                    # up to the bus over the PMOS row
                    yb = self.pbus[net][0]
                    self.box("Metal1", x - 0.08, d.y + d.geo["at"] - 0.1, x + 0.08, yb)
                    self.via(1, x, yb)
                    self.pbus[net][1].append(x)
                    continue
                if rails and not gate and d.up and net == "VSS":
                    self.box("Metal1", x - 0.08, rails[0] - 0.1, x + 0.08, d.y + d.geo["ab"] + 0.1)
                elif rails and not gate and not d.up and net == "VDDV":
                    self.box("Metal1", x - 0.08, d.y + d.geo["at"] - 0.1, x + 0.08, rails[1] + 0.1)
                else:
                    self.to_track(net, x, y, d.up)

    def draw_tracks(self):
        segs = []
        for net, (y, w, xs) in self.tracks.items():
            if not xs:
                continue
            x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
            if x1 - x0 < 0.6:
                # Mn.d: a one-pin track long enough for its area
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            self.box("Metal3", x0, y - w / 2, x1, y + w / 2)
            self.track_segments[net] = (x0, x1)
            segs.append((y, x0, x1, net))
        if os.environ.get("CORE_SPANS"):
            for y, x0, x1, net in sorted(segs, key=lambda t: t[3]):
                print("span %-8s %8.2f %8.2f  y %.2f" % (net, x0, x1, y))
        # tracks that share a y must not meet
        segs.sort()
        for (ya, a0, a1, na), (yb, b0, b1, nb) in zip(segs, segs[1:]):
            if abs(ya - yb) < 1e-6 and b0 < a1 + 0.21:
                raise SystemExit("%s: tracks %s and %s meet" % (self.name, na, nb))

    def label_ports(self, ports, band=""):
        for net in ports.split():
            if band + net not in self.tracks and band + net + ".L" not in self.tracks:
                x, y0, y1 = self.inv_out[net]
                self.label("Metal1", net, x, (y0 + y1) / 2, 0.16, 0.6)
                continue
            k = band + net if band + net in self.tracks else band + net + ".L"
            y, w, xs = self.tracks[k]
            x0, x1 = self.track_segments[k]
            xm = (x0 + x1) / 2
            # the label at the track's middle
            self.label("Metal3", net, xm, y, min(x1 - x0, 0.6), w)

    # -- ties --
    def ptap_rail(self, x0, x1, y):
        """Substrate tie: one ptap1 strip (0.78 um tall) from x0 to x1 with
        its own Metal1; y is its lower edge. Returns the rail's centre."""
        pc = self.ly.create_cell("ptap1", "SG13_dev",
                                 {"w": "%gu" % (um(x1 - x0) / 1000.0), "l": "0.78u"})
        self.cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(um(x0), um(y))))
        return y + 0.39

    def ntap_rail(self, x0, x1, y):
        """Well tie: one ntap1 strip 1 um tall (NBL.a, its buried layer in
        one piece) from x0 to x1; the well is drawn by the caller."""
        pc = self.ly.create_cell("ntap1", "SG13_dev",
                                 {"w": "%gu" % (um(x1 - x0) / 1000.0), "l": "1u"})
        self.cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(um(x0), um(y))))
        return y + 0.5


def unit_of(cell, name):
    """Size and nets of a drawn device: NAME, NAME#i (one of UNITS[NAME]
    equal parts) or DUM#NAME#i (a dummy of NAME's unit, every terminal on
    VSS)."""
    if name.startswith("DUM#"):
        model, w, l, ng, nets = unit_of(cell, name[4:])
        return model, w, l, ng, "VSS VSS VSS VSS"
    base = name.split("#")[0]
    model, w, l, ng, nets = DEVICES[cell][base][:5]
    k = UNITS.get(base, 1) if "#" in name else 1
    return model, w / k, l, ng // k, nets


# ---- schematic check ----

def read_schematic(path):
    """Devices of a netlisted leaf: name -> (model, w, l, ng, m, nets)."""
    out = {}
    for line in open(path):
        f = line.split()
        if not f or not f[0].startswith("X"):
            continue
        kv = dict(re.findall(r"(\w+)=([^\s]+)", line))
        pos = [t for t in f[1:] if "=" not in t]
        nets, model = pos[:-1], pos[-1]

        def num(s):
            s = s.lower().replace("u", "e-6")
            return float(s)
        out[f[0][1:]] = (model, num(kv.get("w", "0")) * 1e6, num(kv.get("l", "0")) * 1e6,
                         int(kv.get("ng", "1")), int(kv.get("m", "1")), nets)
    return out


MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "pmosHV": "sg13_hv_pmos",
         "nmosHV": "sg13_hv_nmos"}


def check_table(cell, root):
    path = os.path.join(root, "build", cell + ".spice")
    if not os.path.exists(path):
        raise SystemExit("%s missing: run make build first" % path)
    sch = read_schematic(path)
    tab = DEVICES[cell]
    bad = []
    for n, (model, w, l, ng, m, nets) in sch.items():
        if model.startswith("cap_"):
            c = CAPS.get(n)
            if c is None or (round(c[0], 4), c[1].split()) != (round(w, 4), nets) \
                    or round(w, 4) != round(l, 4) or m != 1:
                bad.append("%s: table %s, schematic %s" % (n, c, sch[n]))
            continue
        if n not in tab:
            bad.append("%s in the schematic, not in the table" % n)
            continue
        tm, tw, tl, tng, tnets = tab[n][:5]
        tmult = tab[n][5] if len(tab[n]) > 5 else 1
        if (MODEL[tm], round(tw, 4), round(tl, 4), tng, tnets.split(), tmult) != \
                (model, round(w, 4), round(l, 4), ng, nets, m):
            bad.append("%s: table %s, schematic %s" % (n, tab[n], sch[n]))
    for n in tab:
        if n not in sch:
            bad.append("%s in the table, not in the schematic" % n)
    for n in CAPS if cell == "senseamp" else ():
        if n not in sch:
            bad.append("%s in the table, not in the schematic" % n)
    if bad:
        raise SystemExit("layout/core.py: table differs from build/%s.spice:\n  %s"
                         % (cell, "\n  ".join(bad)))


# ---- precharge ----

def place_row_left(b, names, x_right, y):
    """Place devices leftwards from x_right, outer shapes GAP apart."""
    x = x_right
    for n in names:
        pc, geo = b.pcell(*unit_of(b.name, n)[:4])
        x0 = x - (geo["xmax"] - geo["xmin"])
        b.place(n, x0 - geo["xmin"], y)
        x = x0 - GAP
    return x + GAP


def place_mirrored(b, pairs, x_start, y):
    """Right-hand devices rightwards from x_start; each left twin is the
    right one's mirror image about x = 0."""
    x = x_start
    for right, left in pairs:
        pc, geo = b.pcell(*unit_of(b.name, right)[:4])
        d = b.place(right, x - geo["xmin"], y)
        b.place(left, -d.x, y, mirror=True)
        x = d.span()[1] + GAP
    return x - GAP


def draw_precharge(ly):
    b = Block(ly, "precharge")
    b.track_w, b.track_s = 0.30, 0.30
    # NMOS row, active bottoms at y = 0. Input switches mirrored about
    # x = 0: RBL's on the left, RBLR's on the right. The two that switch in
    # an evaluation (T1 RBL -> INP, T3 RBLR -> INN) inner, the cal switch T2
    # and the dummy T4 outer: each switching gate's stub then lies beside
    # the other side's held node alike (G1 by INN, G3 by INP)
    place_mirrored(b, [("MNT3", "MNT1"), ("MNT2", "MNT4")], 0.35, 0)
    xl = min(b.devs[n].span()[0] for n in ("MNT1", "MNT4"))
    # switch drivers leftwards, nearest first: G3, G2, G1, CAL inverter
    nlogic = ["MNG3", "MNG2", "MNG1", "MNB3", "MNB2", "MNB1",
              "MNA3", "MNA2", "MNA1", "MNC1"]
    place_row_left(b, nlogic, xl - GAP, 0)
    nmos = ["MNT1", "MNT2", "MNT3", "MNT4"] + nlogic
    n_top = max(b.devs[n].geo["at"] for n in nmos) + 0.46

    # channel: tracks in order, bottom to top
    order = ["VSS", "NA1", "NB1", "NG1", "CALB", "G1", "G2", "G3", "G1B", "G2B",
             "G3B", "CAL", "TRK", "PCB", "PD", ("RBL", "RBLR"), "INP", "INN",
             "VDDV", "VDD"]
    c_top = b.set_tracks(order, n_top + 0.4)

    # PMOS row, active bottoms at yp: equalizer on the axis, then precharge
    # PMOS and switches mirrored (P1 <-> P2, T4 <-> T3, T1 <-> T2)
    yp = c_top + POWER_S + 0.53
    pe = b.pcell(*DEVICES["precharge"]["MPE1"][:4])[1]
    xe = -(pe["al"] + pe["ar"]) / 2
    # the equalizer's gate joins the precharge PMOS's by poly, with no
    # contact of its own: a stub beside RBLR's would couple PCB's rise more
    # into RBLR than into RBL
    b.place("MPE1", xe, yp, strap=False)
    b.no_gate_pin.add("MPE1")
    half = max(xe + pe["xmax"], -(xe + pe["xmin"]))
    xr = place_mirrored(b, [("MPP2", "MPP1"), ("MPT3", "MPT1"), ("MPT2", "MPT4")],
                        half + GAP, yp)
    p1, p2 = b.devs["MPP1"], b.devs["MPP2"]
    xs0 = p1.tx(p1.geo["polys"][0][0])
    xs1 = p2.tx(p2.geo["polys"][0][0])
    b.box("GatPoly", min(xs0, xs1), yp + p2.geo["ab"] - 0.46,
          max(xs0, xs1), yp + p2.geo["ab"] - 0.10)
    xl = min(b.devs[n].span()[0] for n in ("MPT1", "MPT4"))
    plogic = ["MPG3", "MPG2", "MPG1", "MPB3", "MPB2", "MPB1",
              "MPA3", "MPA2", "MPA1", "MPC1"]
    xpl = place_row_left(b, plogic, xl - GAP, yp)
    pmos = ["MPE1", "MPP1", "MPP2", "MPT1", "MPT2", "MPT3", "MPT4"] + plogic
    # the header in a well of its own (VDD), 3 um from the VDDV well
    ph = b.pcell(*DEVICES["precharge"]["MPH1"][:4])[1]
    xh = xr + 0.31 + 3.0 + 0.62 - ph["xmin"]
    b.place("MPH1", xh, yp)

    b.wire_devices(nmos + pmos + ["MPH1"])

    # LV PMOS well (VDDV) with its tie rail above the tallest device
    p_top = yp + max(b.devs[n].geo["at"] for n in pmos)
    x0 = min(b.devs[n].tx(b.devs[n].geo["al"]) for n in pmos) - 0.31
    x1 = max(b.devs[n].tx(b.devs[n].geo["ar"]) for n in pmos) + 0.31
    # 1.2 um more on the left for the first tie and the VDDV drop
    x0 = min(x0, xpl - 0.31) - 1.2
    yt = p_top + 0.7
    rail_v = b.ntap_rail(x0 + 0.24, x1 - 0.24, yt)
    b.box("NWell", x0, yp - 0.31, x1, yt + 1.0 + 0.24)
    # header well (VDD) and its ties
    h = b.devs["MPH1"]
    # 1.5 um more on the right for the last tie and the VDD drop; the ties
    # 0.95 um above the active, outside the thick oxide (TGO.b)
    hx0, hx1 = h.tx(ph["al"]) - 0.62, h.tx(ph["ar"]) + 0.62 + 1.5
    yth = yp + ph["at"] + 0.95
    rail_h = b.ntap_rail(hx0 + 0.24, hx1 - 0.24, yth)
    b.box("NWell", hx0, yp - 0.62, hx1, yth + 1.0 + 0.24)

    # substrate ties under the NMOS row, the decap below them
    xmin = min(min(d.span()[0] for d in b.devs.values()), x0) - 1.5
    xmax = max(d.span()[1] for d in b.devs.values())
    dc = b.pcell(*DEVICES["precharge"]["MND1"][:4])[1]
    yd_top = -1.38 - 0.03 - 0.6
    yd = yd_top - dc["at"]
    xd = xmin + 1.0 - dc["al"]
    rail_s = b.ptap_rail(xmin + 0.3, max(xmax, xd + dc["ar"]), -1.38)
    draw_decap(b, "MND1", xd, yd, rail_s - 0.3)
    xmax = max(xmax, xd + dc["ar"])

    # rails to tracks at the margins: VSS and VDDV left, decap gate and VDD
    # right
    xm = xmin + 0.7
    b.tracks["VSS"][2].append(xm)
    b.via(1, xm, rail_s)
    b.box("Metal2", xm - PAD / 2, rail_s, xm + PAD / 2, b.tracks["VSS"][0])
    b.via(2, xm, b.tracks["VSS"][0])
    xv = x0 + 0.74
    b.tracks["VDDV"][2].append(xv)
    b.via(1, xv, rail_v, hi_h=PADL)
    b.via(2, xv, rail_v, lo_h=PADL, hi_h=PADL)
    b.via(3, xv, rail_v, lo_h=PADL)
    b.box("Metal4", xv - PAD / 2, b.tracks["VDDV"][0], xv + PAD / 2, rail_v)
    b.via(3, xv, b.tracks["VDDV"][0])
    xhv = hx1 - 0.74
    b.tracks["VDD"][2].append(xhv)
    b.via(1, xhv, rail_h, hi_h=PADL)
    b.via(2, xhv, rail_h, lo_h=PADL, hi_h=PADL)
    b.via(3, xhv, rail_h, lo_h=PADL)
    b.box("Metal4", xhv - PAD / 2, b.tracks["VDD"][0], xhv + PAD / 2, rail_h)
    b.via(3, xhv, b.tracks["VDD"][0])
    xg = xmax + 0.8
    b.tracks["VDDV"][2].append(xg)
    yg = b.decap_gate_y
    b.box("Metal1", b.decap_gate_x1 - 0.1, yg - 0.13, xg + PAD / 2, yg + 0.13)
    b.via(1, xg, yg)
    b.box("Metal2", xg - PAD / 2, yg, xg + PAD / 2, b.tracks["VDDV"][0])
    b.via(2, xg, b.tracks["VDDV"][0])

    b.draw_tracks()
    b.label_ports(PORTS["precharge"])
    return b


def draw_decap(b, name, x, y, rail_bottom):
    """MOS decap: terminals up to the substrate-tie rail (both VSS), the
    gate joined by poly below the active with a contact every 1 um."""
    model, w, l, ng, nets = DEVICES[b.name][name]
    pc, g = b.pcell(model, w, l, ng)
    b.cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(um(x), um(y))))
    b.devs[name] = Dev(name, model, w, l, ng, nets.split(), g, x, y, False, True)
    for cx in g["cols"]:
        b.box("Metal1", x + cx - 0.08, y + g["at"] - 0.1, x + cx + 0.08, rail_bottom)
    ab = y + g["ab"]
    p0, p1 = x + g["polys"][0][0], x + g["polys"][-1][1]
    b.box("GatPoly", p0, ab - 0.56, p1, ab - 0.10)
    yc = ab - 0.36
    n = int((p1 - p0 - 0.3) / 1.0)
    for i in range(n + 1):
        b.sq("Cont", p0 + 0.15 + i * (p1 - p0 - 0.3) / n, yc, 0.16)
    b.box("Metal1", p0 + 0.02, yc - 0.13, p1 - 0.02, yc + 0.13)
    b.decap_gate_y = yc
    b.decap_gate_x1 = p1 - 0.02


# ---- sense amplifier ----

def place_row_right(b, names, x_left, y):
    """Place devices rightwards from x_left, outer shapes GAP apart."""
    x = x_left
    for n in names:
        pc, geo = b.pcell(*unit_of(b.name, n)[:4])
        d = b.place(n, x - geo["xmin"], y)
        x = d.span()[1] + GAP
    return x - GAP


TRIM_PITCH = 1.10   # unit to unit: Act.b 0.21 between the 0.87 um units
# lanes of a trim row (Metal2, y from the row's active bottom): the gate's,
# then one for each piece of the row's terminal bus, right piece first
LANE_G = 0.70
LANES = [-0.53, 0.15, -1.20, -1.85, -2.50, -3.15, -3.80]
TRIM_COLS = 64


def trim_rows():
    """Rows of 64 units, bottom to top: a dummy row at each end, rows of XT
    units (bit k = 2^k units) each followed by a row of XD units (the dummy
    side, 128 units), and the load-equalising units of bits 0 and 1 with
    the rest of their row dummies. (gate net, [(terminal net, units)])."""
    xt = [[("D6", 64)],
          [("D5", 32), ("D4", 16), ("D3", 8), ("D2", 4), ("D1", 2), ("D0", 1), ("SAE", 1)]]
    rows = [("TIE", []), ("VSS", [("VSS", 64)])]
    for r in xt:
        rows.append(("XT", r))
        rows.append(("XD", [("VSS", 64)]))
        rows.append(("TIE", []))
    rows.append(("VSS", [("D0", 3), ("D1", 2), ("VSS", 59)]))
    rows.append(("VSS", [("VSS", 64)]))
    rows.append(("TIE", []))
    return rows


def check_trim(rows):
    """The array holds every trim unit of the table, no more."""
    want = {}
    for n, t in DEVICES["senseamp"].items():
        if len(t) > 5:
            dn, gn, sn = t[4].split()[:3]
            want[(gn, dn)] = want.get((gn, dn), 0) + t[5]
    got = {}
    for g, segs in rows:
        for net, k in segs:
            if (g, net) == ("VSS", "VSS"):
                continue
            got[(g, net)] = got.get((g, net), 0) + k
    if got != want:
        raise SystemExit("trim array %s differs from the table %s" % (got, want))


def draw_trim(b, x0, y0):
    """The trim's unit array from x0, y0 upwards. Returns the lanes'
    (net, x, y) ends and the array's box."""
    pc, g = b.pcell("nmos", 0.15, 0.13, 1)
    rows = trim_rows()
    check_trim(rows)
    ends = []
    y = y0
    xg = x0 + TRIM_COLS * TRIM_PITCH + 0.3      # the rows' gate contacts
    for gate, segs in rows:
        if gate == "TIE":
            # substrate ties across the array (LU.b), on a lane to VSS
            # Metal1 joins it to the tie columns at both sides (see
            # draw_senseamp); their actives stay apart
            ts0, ts1 = x0 - 0.1, xg + 0.3
            b.box("Metal1", x0 - 1.06, y + 0.14, x0 + 0.3, y + 0.64)
            b.box("Metal1", xg, y + 0.14, xg + 0.6 + 0.64, y + 0.64)
            b.box("pSD", x0 - 1.23, y - 0.03, xg + 1.41, y + 0.81)
            w = um(ts1 - ts0) / 1000.0
            tp = b.ly.create_cell("ptap1", "SG13_dev", {"w": "%gu" % w, "l": "0.78u"})
            b.cell.insert(pya.CellInstArray(tp.cell_index(), pya.Trans(um(ts0), um(y))))
            xv = ts0 + w - 0.6
            b.sq("Via1", xv, y + 0.39, VIA)
            b.sq("Metal2", xv, y + 0.39, PAD, PAD)
            ends.append(("VSS", xv, y + 0.39))
            y += 0.78 + 0.35
            continue
        lanes = LANES[:len(segs)]
        y += -min(lanes) + 0.17
        # units
        i = 0
        for si, (net, k) in enumerate(segs):
            xa = x0 + i * TRIM_PITCH
            for j in range(k):
                x = x0 + (i + j) * TRIM_PITCH
                b.cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(um(x), um(y))))
                p0, p1 = x + g["polys"][0][0], x + g["polys"][0][1]
                b.box("GatPoly", p0, y + 0.3, p1, y + 0.60)
                for cx in g["cols"]:
                    b.box("Metal1", x + cx - 0.08, y - 0.5, x + cx + 0.08, y + 0.1)
            xb = x0 + (i + k - 1) * TRIM_PITCH
            b.box("Metal1", xa + 0.07, y - 0.66, xb + 0.80, y - 0.40)
            # this piece's lane: right piece on the bus's own lane
            lane = lanes[len(segs) - 1 - si]
            xv = xb + g["cols"][-1]
            if lane >= LANES[0]:
                b.sq("Metal1", xv, y + lane, PAD, PAD)
            else:
                b.box("Metal1", xv - 0.08, y + lane, xv + 0.08, y - 0.53)
                b.sq("Metal1", xv, y + lane, PAD, 0.32)
            b.sq("Via1", xv, y + lane, VIA)
            b.sq("Metal2", xv, y + lane, PAD, PAD)
            ends.append((net, xv, y + lane))
            i += k
        # gate bus in poly and its contact beyond the last unit
        b.box("GatPoly", x0 + g["polys"][0][0], y + 0.55, xg + 0.15, y + 0.85)
        b.sq("Cont", xg, y + LANE_G, 0.16)
        b.sq("Metal1", xg, y + LANE_G, PAD, 0.32)
        b.sq("Via1", xg, y + LANE_G, VIA)
        b.sq("Metal2", xg, y + LANE_G, PAD, PAD)
        ends.append((gate, xg, y + LANE_G))
        y += 0.85 + 0.35
    return ends, (x0, y0, xg + 0.3, y)


def draw_cap(b, name, x, y, mirror, spines):
    """A MIM capacitor whose Metal5 plate has its lower left corner at x, y
    (lower right with mirror). The bottom plate goes out sideways on Metal5
    to its spine; the top plate on TopMetal1 (TM1.a 1.64 um) to a Metal5
    island on its spine through TopVia1; both land on the Metal4 spine
    through Via4."""
    a, nets = CAPS[name]
    top, bot = nets.split()
    pc = b.ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % a, "l": "%gu" % a})
    s = a + 1.2
    xl = x - s if mirror else x
    b.cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(um(xl + 0.6), um(y + 0.6))))
    xs = spines[bot]
    if mirror:
        b.box("Metal5", xl + s - 0.5, y + 0.3, xs + PAD / 2, y + 1.3)
    else:
        b.box("Metal5", xs - PAD / 2, y + 0.3, xl + 0.5, y + 1.3)
    b.sq("Via4", xs, y + 0.8, VIA)
    xt = spines[top]
    yt = y + s - 1.4
    xc = xl + s / 2
    if mirror:
        b.box("TopMetal1", xc, yt - 0.82, xt + 0.63, yt + 0.82)
    else:
        b.box("TopMetal1", xt - 0.63, yt - 0.82, xc, yt + 0.82)
    b.sq("TopVia1", xt, yt, 0.42)
    b.sq("Metal5", xt, yt, 0.62)
    if top not in HOLD_M5:
        b.sq("Via4", xt, yt, VIA)
    return [(bot, xs, y + 0.8), (top, xt, yt)]


def band(b, tag, y0, core_n, core_p, left, right, order, center=(), twists=(),
         twist_at=None, nbus=(), pjumps=(), blank=0.0, pbus=(), sym=False):
    """One band of the cell from y0 up: substrate-tie rail, NMOS row, the
    channel, PMOS row, well-tie rail. Pairs in core_* are mirrored about
    x = 0 (right device first); left and right list what follows outwards:
    a NMOS or PMOS name goes in its row, ("INV", nmos, pmos) is an inverter
    drawn as one column (see inverter). With no centre columns, blank keeps
    that width free on the axis (twists at x = 0, links between bands).
    With sym, the shield tracks and their riser are mirrored about the
    axis too."""
    b.band = tag

    def geo(n):
        return b.pcell(*unit_of(b.name, n)[:4])[1]

    def is_n(n):
        return unit_of(b.name, n)[0].startswith("nmos")

    pos = {}
    ends = {}
    invs = []
    # inverter columns on the axis, left to right
    wc = sum(max(geo(it[1])["ar"], geo(it[2])["ar"]) for it in center) + GAP * (len(center) - 1) \
        if center else blank
    x = -wc / 2
    for it in center:
        invs.append((it, x))
        x += max(geo(it[1])["ar"], geo(it[2])["ar"]) + GAP
    for row, core in (("n", core_n), ("p", core_p)):
        x = wc / 2 + GAP if wc else GAP / 2
        for pair in core:
            r, l = pair[:2]
            g = geo(r)
            if len(pair) > 2:
                # turned: the right device's gate contact on its inner side
                xr = x + g["xmax"]
                pos[r], pos[l] = (xr, True), (-xr, False)
                x = xr - g["xmin"] + GAP
            else:
                xr = x - g["xmin"]
                pos[r], pos[l] = (xr, False), (-xr, True)
                x = xr + g["xmax"] + GAP
        ends[row] = x
    # rightwards
    xn, xp = ends["n"], ends["p"]
    for it in right:
        if isinstance(it, tuple):
            x = max(xn, xp)
            invs.append((it, x))
            xn = xp = x + max(geo(it[1])["ar"], geo(it[2])["ar"]) + GAP
        elif is_n(it):
            pos[it] = (xn - geo(it)["xmin"], False)
            xn = pos[it][0] + geo(it)["xmax"] + GAP
        else:
            pos[it] = (xp - geo(it)["xmin"], False)
            xp = pos[it][0] + geo(it)["xmax"] + GAP
    # leftwards
    xn, xp = -ends["n"], -ends["p"]
    for it in left:
        if isinstance(it, tuple):
            x = min(xn, xp) - max(geo(it[1])["ar"], geo(it[2])["ar"])
            invs.append((it, x))
            xn = xp = x - GAP
        elif is_n(it):
            pos[it] = (xn - geo(it)["xmax"], False)
            xn = pos[it][0] + geo(it)["xmin"] - GAP
        else:
            pos[it] = (xp - geo(it)["xmax"], False)
            xp = pos[it][0] + geo(it)["xmin"] - GAP

    yn = y0 + 1.38 + 0.6
    nmos = [n for n in pos if is_n(n)] + [it[1] for it, x in invs]
    pmos = [n for n in pos if not is_n(n)] + [it[2] for it, x in invs]
    for n in pos:
        if is_n(n):
            b.place(n, pos[n][0], yn, mirror=pos[n][1])
    for it, x in invs:
        b.place(it[1], x, yn, strap=False)
    n_top = yn + max(b.devs[n].geo["at"] for n in nmos) + 0.46
    c_top = b.set_tracks(order, n_top + 0.4)
    # a signal track at the channel's head: Mn.b's spacing to the PMOS
    # gates' pads is enough, and the columns get 0.2 um shorter
    head = order[-1][0] if isinstance(order[-1], tuple) else order[-1]
    yp = c_top + (POWER_S if head in ("VDD", "VDDV", "VSS") else TRACK_S) + 0.53
    for n in pos:
        if not is_n(n):
            b.place(n, pos[n][0], yp, mirror=pos[n][1])
    for it, x in invs:
        # drains in one line: the PMOS shifted where the finger pitches differ
        dx = geo(it[1])["cols"][1] - geo(it[2])["cols"][1]
        b.place(it[2], x + dx, yp, strap=False)
    p_top = yp + max(b.devs[n].geo["at"] for n in pmos)
    yt = p_top + 0.7
    rails = (y0 + 0.69, yt + 0.2)
    # nets on a Metal2 bus under the NMOS row
    b.nbus = {net: [yn - 0.55 - 0.5 * i, []] for i, net in enumerate(nbus)}
    # and on a Metal2 bus between the PMOS row and its tie rail
    b.pbus = {net: [p_top + 0.35, []] for net in pbus}
    # PMOS pairs side by side joined over their active on Metal1
    for da, db_, net in pjumps:
        a, c = b.devs[da], b.devs[db_]
        xa = a.tx(a.geo["cols"][[i for i, t in enumerate(pin_nets(a)) if t == net][0]])
        xc = c.tx(c.geo["cols"][[i for i, t in enumerate(pin_nets(c)) if t == net][0]])
        yj = yp + max(a.geo["at"], c.geo["at"]) + 0.3
        b.box("Metal1", min(xa, xc) - 0.08, yj - 0.13, max(xa, xc) + 0.08, yj + 0.13)
        for d, x in ((a, xa), (c, xc)):
            b.box("Metal1", x - 0.08, d.y + d.geo["at"] - 0.1, x + 0.08, yj)
        b.jumped |= {(da, net), (db_, net)}
    inv_names = set(it[1] for it, x in invs) | set(it[2] for it, x in invs)
    if twists:
        if twist_at:
            xc = [x for it, x in invs if it[1] == twist_at][0]
            xa, xb = xc + geo(twist_at)["cols"][0], xc + geo(twist_at)["cols"][1]
        else:
            xa, xb = -0.25, 0.25
        b.twist_x = (xa + xb) / 2
    b.wire_devices([n for n in nmos + pmos if n not in inv_names], rails)
    outs = {}
    for it, x in invs:
        dn_, dp_ = DEVICES[b.name][it[1]][4].split()[0], DEVICES[b.name][it[2]][4].split()[0]
        if dn_ == dp_:
            outs[dn_] = x
    for it, x in invs:
        inverter(b, it[1], it[2], rails, outs)
    if twists:
        twist(b, tag, twists, xa, xb)
    for bus in (b.nbus, b.pbus):
        for net, (yb, xs) in bus.items():
            b.box("Metal2", min(xs) - PAD / 2, yb - PAD / 2, max(xs) + PAD / 2, yb + PAD / 2)
            b.buses.setdefault(tag + net, []).append((yb, min(xs), max(xs)))
    b.nbus, b.pbus = {}, {}
    # one pSD over the PMOS row: mirrored pairs' inner edges are closer
    # than pSD.b
    px0 = min(b.devs[n].tx(b.devs[n].geo["al"]) for n in pmos) - 0.18
    px1 = max(b.devs[n].tx(b.devs[n].geo["ar"]) for n in pmos) + 0.18
    b.box("pSD", px0, yp - 0.3, px1, p_top + 0.3)
    # well and its tie rail; 1.2 um more on the left for the VDDV drop
    x0 = min(b.devs[n].span()[0] for n in pmos) - 0.31 - 1.2
    x1 = max(b.devs[n].span()[1] for n in pmos) + 0.31
    rail_v = b.ntap_rail(x0 + 0.24, x1 - 0.24, yt)
    b.box("NWell", x0, yp - 0.31, x1, yt + 1.0 + 0.24)
    # substrate-tie rail under the NMOS row
    xn0 = min(b.devs[n].span()[0] for n in nmos)
    xn1 = max(b.devs[n].span()[1] for n in nmos)
    xmin = min(xn0, x0) - 1.5
    rail_s = b.ptap_rail(xmin + 0.3, xn1, y0)
    # rails to the channel's power tracks at the left end; a channel with
    # no power tracks leaves its rails to the spines (see draw_senseamp)
    b.rails[tag] = (rail_s, xmin + 0.3, rail_v, x0 + 0.24)
    if tag + "VSS" not in b.tracks:
        b.band = ""
        return yt + 1.24, min(xmin, x0), max(x1, xn1)
    xm = xmin + 0.7
    b.tracks[tag + "VSS"][2].append(xm)
    b.via(1, xm, rail_s)
    b.box("Metal2", xm - PAD / 2, rail_s, xm + PAD / 2, b.tracks[tag + "VSS"][0])
    b.via(2, xm, b.tracks[tag + "VSS"][0])
    # shield tracks (VSS~n): the channel's length, on the same Metal2 up
    # from the rail
    shields = [k for k in b.tracks if k.startswith(tag + "VSS~")]
    if shields:
        xe = max(max(v[2]) for k, v in b.tracks.items() if k.startswith(tag) and v[2])
        ys = [b.tracks[k][0] for k in shields]
        b.box("Metal2", xm - PAD / 2, b.tracks[tag + "VSS"][0], xm + PAD / 2, max(ys))
        if sym:
            # a riser at the mirror image of xm, from the VSS track up
            xe = max(xe, -xm)
            b.box("Metal2", -xm - PAD / 2, b.tracks[tag + "VSS"][0], -xm + PAD / 2, max(ys))
            b.via(2, -xm, b.tracks[tag + "VSS"][0])
            b.tracks[tag + "VSS"][2].append(-xm)
        for k in shields:
            b.via(2, xm, b.tracks[k][0])
            b.tracks[k][2].extend([xm, xe] + ([-xe] if sym else []))
            if sym:
                b.via(2, -xm, b.tracks[k][0])
    xv = x0 + 0.74
    b.tracks[tag + "VDDV"][2].append(xv)
    b.via(1, xv, rail_v, hi_h=PADL)
    b.via(2, xv, rail_v, lo_h=PADL, hi_h=PADL)
    b.via(3, xv, rail_v, lo_h=PADL)
    b.box("Metal4", xv - PAD / 2, b.tracks[tag + "VDDV"][0], xv + PAD / 2, rail_v)
    b.via(3, xv, b.tracks[tag + "VDDV"][0])
    b.band = ""
    return yt + 1.24, min(xmin, x0), max(x1, xn1)


# the hold nodes' spines above band A: Metal5 over a VSS Metal4 shield
HOLD_M5 = ("INP", "INN")


SPINE_PITCH = 0.65
# beside a hold node's spine: room for its shield (see hold_spine)
HOLD_PITCH = 1.6


def spine_offsets(nets):
    """Distances of a side's spines from its first one."""
    out, d = [], 0.0
    for i, n in enumerate(nets):
        if i:
            d += HOLD_PITCH if (n in HOLD_M5 or nets[i - 1] in HOLD_M5) else SPINE_PITCH
            # SAE one pitch further from D6's spine beside it
            d += SPINE_PITCH if n == "SAE" else 0.0
        out.append(d)
    return out


def hold_spine(b, xs, y0, y1, y2, side):
    """A hold node's spine: Metal4 from its band-A track at y0 up to y1
    (over band A's well-tie rail), then Metal5 up to its capacitors' plates
    (y2), over a VSS Metal4 shield as long as it. Band B's tracks, the SAE
    buses and the array's lanes pass under the shield on both sides alike,
    so INP and INN see them only through VSS."""
    b.box("Metal4", xs - 0.15, y0, xs + 0.15, y1 + PAD / 2)
    b.sq("Via4", xs, y1, VIA)
    b.sq("Metal4", xs, y1, PAD)
    # at Metal5's least width: less area over the shield
    b.box("Metal5", xs - 0.10, y1 - PAD / 2, xs + 0.10, y2 + 0.31)
    # the shield: 2.4 um wide (1.1 um beyond the line on each side, for
    # the fringe), Mn.e's 0.24 um from the next spines; on VSS through band
    # B's VSS track, run on to it
    ys0 = y1 + PAD / 2 + 0.25
    hw = HOLD_PITCH - 0.15 - 0.25
    b.box("Metal4", xs - hw, ys0, xs + hw, y2 + 0.31)
    # a VSS Metal5 line on the outer side, on the shield, 0.21 um from
    # the plates' islands on the spine: on the right it keeps the spine's
    # view off the outer spines (XD, XT, the D lines, SAE); INN-XD 0.09 fF
    # of wiring without it (spines then 1.15 um apart), 0.02 fF with it
    # (signoff extract)
    o = 1 if side == "R" else -1
    xf = xs + o * 0.67
    b.box("Metal5", xf - 0.15, ys0, xf + 0.15, y2 + 0.31)
    n = int((y2 + 0.31 - ys0 - 0.4) / 5.0)
    for i in range(n + 1):
        b.sq("Via4", xf, ys0 + 0.2 + i * (y2 + 0.31 - ys0 - 0.4) / n, VIA)
    k = "B:VSS"
    b.tracks[k][2].append(xs)
    b.via(3, xs, b.tracks[k][0])


def pin_nets(d):
    """Nets of a device's terminal columns, left to right (local)."""
    dn, gn, sn = d.nets[:3]
    return [sn if i % 2 == 0 else dn for i in range(len(d.geo["cols"]))]


def twist(b, tag, pairs, xa, xb):
    """Differential pairs on two tracks each, crossed over at the axis:
    P runs left on one track and right on the other, N the other way
    round, so both see the same tracks and neighbours. P changes track on
    Metal2 at xa; N leaves its left piece at xa - 0.55 on Metal4, passes
    over P's change and drops to its right piece at xb."""
    for p, n in pairs:
        kl, kr = tag + p + ".L", tag + p + ".R"
        yl, yr = b.tracks[kl][0], b.tracks[kr][0]
        b.tracks[kl][2].append(xa)
        b.tracks[kr][2].append(xa)
        b.via(2, xa, yl)
        b.via(2, xa, yr)
        b.box("Metal2", xa - PAD / 2, min(yl, yr), xa + PAD / 2, max(yl, yr))
        kl, kr = tag + n + ".L", tag + n + ".R"
        yl, yr = b.tracks[kl][0], b.tracks[kr][0]
        xn = xa - 0.55
        b.tracks[kl][2].append(xn)
        b.tracks[kr][2].append(xb)
        b.via(3, xn, yl)
        b.via(3, xb, yr)
        b.box("Metal4", xn - PAD / 2, yl - PAD / 2, xb + PAD / 2, yl + PAD / 2)
        b.box("Metal4", xb - PAD / 2, min(yl, yr), xb + PAD / 2, max(yl, yr))


def inverter(b, nn, pn, rails, outs):
    """An inverter as one column across the channel: the NMOS and PMOS at
    one x, their fingers one poly line each, the drains one Metal1 line,
    the sources straight to their rails. The input lands on the poly from
    its track, or from the column beside that drives it, on Metal1.
    A NOR2 is two such columns side by side: in the first the PMOS drain
    (the series node) is left to its jumper in the row and the NMOS drain
    joins the second column's output just over the NMOS row."""
    n, p = b.devs[nn], b.devs[pn]
    gn, gp = n.geo, p.geo
    dnet, inet = n.nets[0], n.nets[1]
    x = n.x
    ytop, ybot = n.y + gn["at"], p.y + gp["ab"]
    cols = gn["cols"]
    joined = p.nets[0] == dnet
    for i, cx in enumerate(cols):
        if i % 2 and joined:
            b.box("Metal1", x + cx - 0.08, ytop - 0.1, x + cx + 0.08, ybot + 0.1)
        elif i % 2:
            xt = outs[dnet] + b.devs_at(outs[dnet]).geo["cols"][1]
            yj = ytop + 0.35
            b.box("Metal1", x + cx - 0.08, ytop - 0.1, x + cx + 0.08, yj + 0.13)
            b.box("Metal1", min(x + cx, xt) - 0.08, yj - 0.13, max(x + cx, xt) + 0.08, yj + 0.13)
        elif n.nets[2] == "VSS":
            b.box("Metal1", x + cx - 0.08, rails[0] - 0.1, x + cx + 0.08, n.y + gn["ab"] + 0.1)
    for i, cx in enumerate(gp["cols"]):
        if i % 2 == 0 and p.nets[2] == "VDDV":
            b.box("Metal1", p.x + cx - 0.08, p.y + gp["at"] - 0.1, p.x + cx + 0.08, rails[1] + 0.1)
    if not joined:
        # no output of its own: only the input below
        xo = None
    else:
        xo = x + cols[1]
        b.inv_out[dnet] = (xo, ytop, ybot)
    # output onto its track
    key = b.key(dnet, xo) if xo is not None else None
    if key in b.tracks:
        ty = b.tracks[key][0]
        b.via(1, xo, ty, lo_h=0.36, hi_h=PADL)
        b.via(2, xo, ty, lo_h=PADL)
        b.tracks[key][2].append(xo)
    # input: poly pad and contact left of the first finger
    xi = x + cols[0]
    if inet in outs and abs(outs[inet] - x) < 1.5:
        xs = outs[inet]
        xso = xs + b.devs_at(xs).geo["cols"][1]
        # at the driving column's own track, if it has one (no notch
        # beside its via), else across the channel's middle
        k = b.key(inet, xso)
        yi = b.tracks[k][0] if k in b.tracks else (ytop + ybot) / 2
        b.box("Metal1", min(xso, xi) - 0.08, yi - 0.13, max(xso, xi) + 0.08, yi + 0.13)
    else:
        yi = b.tracks[b.key(inet, xi)][0]
        b.via(1, xi, yi, lo_h=0.32, hi_h=PADL)
        b.via(2, xi, yi, lo_h=PADL)
        b.tracks[b.key(inet, xi)][2].append(xi)
    # fingers down and up to the input's poly strap
    for (a0, a1) in gn["polys"]:
        b.box("GatPoly", x + a0, ytop, x + a1, yi)
    for (a0, a1) in gp["polys"]:
        b.box("GatPoly", p.x + a0, yi, p.x + a1, ybot)
    b.box("GatPoly", xi - 0.15, yi - 0.15,
          max(x + gn["polys"][-1][1], p.x + gp["polys"][-1][1]), yi + 0.15)
    b.sq("Cont", xi, yi, 0.16)
    b.sq("Metal1", xi, yi, 0.26, 0.32)


def draw_senseamp(ly):
    b = Block(ly, "senseamp")
    # Band A: the amplifier, no logic. The axis is kept free (BLANK_A) for
    # the twists and the links up to band C; outwards the tail halves, the
    # latch NMOS (OP and ON stay short), the input pair as
    # D A B B A | A B B A D (A: MN1, B: MN2, D: dummy), each left
    # device the mirror image of its right twin; in the PMOS row the resets
    # of OP and ON, the latch PMOS, then the resets of DP and DN. The outer
    # A turned, so that every unit's gate contact has one tail terminal and
    # one gate contact of the other input beside it.
    core_n = [("MT#1", "MT#2"), ("MN6", "MN5"), ("MN1#1", "MN1#2"),
              ("MN2#1", "MN2#2", "turned"), ("MN2#3", "MN2#4"), ("MN1#3", "MN1#4", "turned"),
              ("DUM#MN1#5", "DUM#MN1#6")]
    core_p = [("MP4", "MP3"), ("MP2", "MP1"), ("MP6", "MP5")]
    top_a, xa0, xa1 = band(b, "A:", 0, core_n, core_p, [], [], ORDER_A, (),
                           [("INP", "INN"), ("OP", "ON"), ("DP", "DN")],
                           nbus=["TAIL"], blank=BLANK_A, sym=True)
    # Band C: the logic, in a short channel, so that its inverter columns
    # are short. The output inverters on the axis (OP's left, ON's right),
    # the SAE buffer leftwards (its last stage nearest the links), the SR
    # latch as two NOR2 column pairs, Y and its equal load rightwards.
    center = [("INV", "MNI1", "MPI1"), ("INV", "MNI2", "MPI2")]
    left = [("INV", "MNB4", "MPB4"), ("INV", "MNB3", "MPB3"),
            ("INV", "MNB2", "MPB2"), ("INV", "MNB1", "MPB1")]
    right = [("INV", "MN9", "MP9"), ("INV", "MN10", "MP10"),
             ("INV", "MN7", "MP7"), ("INV", "MN8", "MP8"),
             ("INV", "MN11", "MP11"), ("INV", "MN12", "MP12")]
    top_amp = top_a
    top_c, xc0, xc1 = band(b, "C:", top_a + 0.6, [], [], left, right, ORDER_C, center,
                           pjumps=[("MP9", "MP10", "NB1"), ("MP7", "MP8", "NA1")])
    top_a = top_c
    xa0, xa1 = min(xa0, xc0), max(xa1, xc1)
    # Band B: the trim's gates. Side switches mirrored about x = 0; T7's
    # inverter and every bit on the right, so that SAE runs from the axis
    # to the right only
    # the hold-cap resets innermost, beside the side switches: XP and XN
    # are here already, so SAEB stays short and out of band A
    core_n = [("MRN", "MRP"), ("MSNT", "MSPT"), ("MSND", "MSPD")]
    left, right = [], [("INV", "MNT7", "MPT7")]
    for k in range(7):
        right.extend([("INV", "MNT%d" % k, "MPT%d" % k), "MNG%d" % k, "MD%d" % k, "MPG%d" % k])
    # SAE on a bus under the NMOS row and one over the PMOS row: the pass
    # gates reach it without crossing the channel
    # the shields as long on the left as on the right: XP's track as well
    # shielded as XN's (XN-VSS 26.7 fF against XP-VSS 20.8 fF with the
    # shields on the right only, signoff extract)
    top_b, xb0, xb1 = band(b, "B:", top_a + 0.6, core_n, [], left, right, ORDER_B,
                           nbus=["SAE"], pbus=["SAE"], sym=True)

    # trim array over band B, centred on the axis
    xa = -TRIM_COLS * TRIM_PITCH / 2
    ends, (ax0, ay0, ax1, ay1) = draw_trim(b, xa, top_b + 1.5)
    for xs in (ax0 - 1.2, ax1 + 0.3):
        pc = b.ly.create_cell("ptap1", "SG13_dev",
                              {"w": "0.78u", "l": "%gu" % (um(ay1 - ay0) / 1000.0)})
        b.cell.insert(pya.CellInstArray(pc.cell_index(), pya.Trans(um(xs), um(ay0))))

    # spines at both sides, outwards: the caps' and the power on the left;
    # the caps', the power and the array's lanes on the right
    # at equal distances from the axis, so that the left and right
    # pieces of every mirrored net are equally long
    xr = max(-min(xa0, xb0, ax0 - 1.2), max(xa1, xb1, ax1 + 1.1)) + 1.0
    xl = -xr
    # (net, channels it drops to)
    # the hold nodes' spines between quiet ones (XP, VDDV; XN, VDDV)
    # the array's SAE lane on the outermost spine, far from the hold nodes'
    # spines, down to band B's two SAE buses
    left_sp = [("VSS", "AB"), ("XP", "B"), ("INP", "A"), ("VDDV", "AB")]
    right_sp = [("VSS", "AB"), ("XN", "B"), ("INN", "A"), ("VDDV", "AB"), ("XD", "B"),
                ("XT", "B")] + [("D%d" % k, "B") for k in range(7)] + [("SAE", "B")]
    drops = {("L", n): c for n, c in left_sp}
    drops.update({("R", n): c for n, c in right_sp})
    left_sp = [n for n, c in left_sp]
    right_sp = [n for n, c in right_sp]
    spl = dict(zip(left_sp, [xl - d for d in spine_offsets(left_sp)]))
    spr = dict(zip(right_sp, [xr + d for d in spine_offsets(right_sp)]))
    for net, x, y in ends:
        xs = spr[net]
        b.box("Metal2", x, y - PAD / 2, xs + PAD / 2, y + PAD / 2)
        b.via(2, xs, y, hi_h=0.38)
        b.sq("Metal3", xs, y, 0.38)
        b.sq("Via3", xs, y, VIA)
        b.sq("Metal4", xs, y, PAD)

    # hold and trim capacitors over the array's ends: P side on the left,
    # N side its mirror image on the right, the two columns at equal
    # distances from the axis (the array reaches 0.6 um further right, its
    # gate contacts)
    cap_ends = []
    y = ay0 + 0.3
    xcap = ax1 - 0.3
    for pn in (("CFP", "CFN"), ("CSP", "CSN"), ("CHP", "CHN")):
        a = CAPS[pn[0]][0]
        cap_ends += draw_cap(b, pn[0], -xcap, y, False, spl)
        cap_ends += draw_cap(b, pn[1], xcap, y, True, spr)
        y += a + 1.2 + 1.0

    # a Metal4 plane under each column of capacitors, on VSS through the
    # nearest spine: the lanes of the array below stay off the plates
    yc1 = y - 1.0
    b.box("Metal4", spl["VSS"] - 0.15, ay0 + 0.3, -xcap + CAPS["CFP"][0] + 1.2, yc1)
    b.box("Metal4", xcap - CAPS["CFN"][0] - 1.2, ay0 + 0.3, spr["VSS"] + 0.15, yc1)

    # spines: Metal4 from their lowest track to their highest connection,
    # a Via3 on each channel's track of their net
    y_hold = max(yy for n, xx, yy in cap_ends if n in HOLD_M5) + 0.31
    for side, sp in (("L", spl), ("R", spr)):
        for net, xs in sp.items():
            ys = [yy for n, xx, yy in cap_ends if n == net and abs(xx - xs) < 1e-6]
            if sp is spr:
                ys += [yy for n, xx, yy in ends if n == net]
            tys = []
            for ch in drops[(side, net)]:
                tag = ch + ":"
                k = b.key(net, xs, tag)
                if k in b.tracks:
                    ty = b.tracks[k][0]
                    b.via(3, xs, ty)
                    b.tracks[k][2].append(xs)
                    tys.append(ty)
                for yb, x0, x1 in b.buses.get(tag + net, []):
                    # a bus runs on to its spine
                    b.box("Metal2", x1, yb - PAD / 2, xs + PAD / 2, yb + PAD / 2)
                    b.via(2, xs, yb, hi_h=PADL)
                    b.via(3, xs, yb, lo_h=PADL)
                    tys.append(yb)
            if not tys:
                raise SystemExit("spine %s reaches no track" % net)
            if net in HOLD_M5:
                hold_spine(b, xs, min(tys), top_amp + 0.3, max(ys), side)
                continue
            if net == "VDDV":
                # as long as the hold node's spine beside it, which then
                # sees the outer spines only past a quiet one
                ys += [y_hold]
            b.box("Metal4", xs - 0.15, min(tys), xs + 0.15, max(ys + tys) + PAD / 2)

    # band C's rails on Metal1 to the left VSS and VDDV spines
    ys, xs0, yv, xv0 = b.rails["C:"]
    for y, x0, net, h in ((ys, xs0, "VSS", 0.5), (yv, xv0, "VDDV", 0.6)):
        xs = spl[net]
        b.box("Metal1", xs - PAD / 2, y - h / 2, x0 + 0.5, y + h / 2)
        b.via(1, xs, y, hi_h=PADL)
        b.via(2, xs, y, lo_h=PADL, hi_h=PADL)
        b.via(3, xs, y, lo_h=PADL)

    # links between the bands on Metal5, over every row, on no track of
    # their own: SAE from band B down to the buffer's input in band C;
    # SAEI, OP and ON from band C down to band A's axis; SAEI goes
    # up on the axis, between OP's and ON's links, and over to the
    # buffer's output at band C's track
    # SAE leaves band B's lower bus at its first pass gate and runs over
    # to the buffer's input on Metal5
    xsae = min(b.tracks["C:SAE"][2])
    yb, x0, x1 = min(b.buses["B:SAE"])
    b.via(2, x0, yb, hi_h=PADL)
    b.via(3, x0, yb, lo_h=PADL, hi_h=PADL)
    b.sq("Via4", x0, yb, VIA)
    b.sq("Metal5", x0, yb, PAD)
    b.box("Metal5", xsae - PAD / 2, yb - PAD / 2, x0 + PAD / 2, yb + PAD / 2)
    links = [(None, xsae, "C:SAE", xsae, yb)]
    # SAEB up from band C to the hold-cap resets in band B on Metal4, 1.7
    # um right of SAE's link and under its Metal5 (SAE and SAEB swing
    # apart)
    xsb = xsae + 1.7
    for k in ("C:SAEB", "B:SAEB"):
        b.tracks[k][2].append(xsb)
        b.via(3, xsb, b.tracks[k][0])
    y0, y1 = b.tracks["C:SAEB"][0], b.tracks["B:SAEB"][0]
    b.box("Metal4", xsb - PAD / 2, y0, xsb + PAD / 2, y1)
    for n, x in LINKS_A:
        xc = max(b.tracks["C:" + n][2]) if x == 0 else x
        links.append((b.key(n, x, "A:"), x, "C:" + n, xc, None))
    for ka, xa, kc, xc, yb in links:
        ya, yc = b.tracks[ka][0] if ka else yb, b.tracks[kc][0]
        for k, x, y in ((ka, xa, ya), (kc, xc, yc)):
            if not k:
                continue
            b.tracks[k][2].append(x)
            b.via(3, x, y, hi_h=PADL)
            b.sq("Via4", x, y, VIA)
            b.sq("Metal5", x, y, PAD)
        b.box("Metal5", xa - PAD / 2, min(ya, yc), xa + PAD / 2, max(ya, yc))
        b.box("Metal5", min(xa, xc) - PAD / 2, yc - PAD / 2, max(xa, xc) + PAD / 2, yc + PAD / 2)

    # INP's and INN's pieces mirror images of each other: the outer A
    # unit's gate reaches further out than the B units'
    # DN's pieces as long as DP's likewise (DP's outer A unit: DP 12.2 fF
    # against DN 10.7 fF without, signoff extract)
    for p, n in (("INP", "INN"), ("DP", "DN")):
        for kp, kn in (("A:%s.R" % p, "A:%s.L" % n), ("A:%s.L" % p, "A:%s.R" % n)):
            xp, xn = b.tracks[kp][2], b.tracks[kn][2]
            ext = max(max(xp), -min(xn)) if kp.endswith(".R") else max(-min(xp), max(xn))
            (xp if kp.endswith(".R") else xn).append(ext)
            (xn if kp.endswith(".R") else xp).append(-ext)
    b.draw_tracks()
    ports = PORTS["senseamp"].split()
    in_c = [n for n in ports if "C:" + n in b.tracks or n == "Y"]
    in_a = [n for n in ports if n not in in_c and
            ("A:" + n in b.tracks or "A:" + n + ".L" in b.tracks)]
    b.label_ports(" ".join(in_c), "C:")
    b.label_ports(" ".join(in_a), "A:")
    b.label_ports(" ".join(n for n in ports if n not in in_a + in_c), "B:")
    return b


# channel tracks, bottom to top; a tuple shares one y
# Twisted pairs and nets symmetric about the axis next to each other; a
# net on one side only (ONB, OPB) only between the two tracks of a
# twisted pair, where it sees both nets alike
# a free track between the two tracks of the OP/ON and DP/DN pairs: they
# swing apart while the latch regenerates. DP/DN lowest, next to the
# pair's drains, the VSS track their shield; OP/ON next to the latch PMOS
# and band C; SAEI at the head beside its PMOS gates, behind VDDV
ORDER_A = [("DP.L", "DN.R"), "-", ("DN.L", "DP.R"), "VSS",
           ("INP.L", "INN.R"), ("INN.L", "INP.R"), "VSS~1", ("OP.L", "ON.R"), "-",
           ("ON.L", "OP.R"), "VDDV", "SAEI"]
# band A's free axis, and the links' x in it (OP and ON mirrored, on the
# pieces of their pairs that share a track)
BLANK_A = 7.0
LINKS_A = [("SAEI", 0.0), ("OP", -1.4), ("ON", 1.4)]
# band C: nets whose pieces do not meet share a track (three tracks, so
# the logic's columns are short); OPB's track between Q's and QB's; no
# power tracks: the rails reach the spines on Metal1
ORDER_C = [("SAE", "OP", "ON", "Q"), ("SAEI", "OPB"), ("SAEB", "QB")]
# SAEB lowest, one neighbour only, the VSS track between it and the XP/XN
# shields; the bits' lines at the channel's head
# every bit's column on the right, one beside the next: their T and TB
# lines share two tracks
ORDER_B = ["SAEB", "VSS", "VSS~0", ("XP", "XN"), "VSS~1", "XT", "XD",
           tuple("T%d" % k for k in range(8)), tuple("T%dB" % k for k in range(8))] + \
    ["D%d" % k for k in range(7)] + ["VDDV"]


def picture(path, png):
    """A small picture of the drawn cell (the kit's layer colours)."""
    lv = pya.LayoutView()
    lv.load_layout(path, True)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    bb = lv.active_cellview().cell.dbbox()
    w = 900
    h = max(100, int(w * bb.height() / bb.width()))
    lv.save_image_with_options(png, w, h, 1, 1, 0, bb, False)


def main():
    root = os.environ.get("ONECIM_ROOT", os.getcwd())
    draw = {"precharge": draw_precharge, "senseamp": draw_senseamp}
    for cell in draw:
        check_table(cell, root)
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    for cell, fn in draw.items():
        ly = pya.Layout()
        ly.dbu = 0.001
        ly.technology_name = "sg13g2"
        b = fn(ly)
        out = os.path.join(root, "build", "gds", cell + ".gds")
        ly.write(out)
        print("wrote", out)
        png = os.path.join(root, "layout", cell + ".png")
        picture(out, png)
        print("wrote", png)


def run():
    """klayout -r keeps a script's exit quiet: say why and exit non-zero."""
    try:
        main()
    except SystemExit as e:
        if e.code not in (None, 0):
            sys.stderr.write("%s\n" % e.code)
            sys.stderr.flush()
            os._exit(1)


run()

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
        "MPP1": ("pmos", 3, 0.13, 2, "VDDV PCB RBL VDDV"),
        "MPP2": ("pmos", 3, 0.13, 2, "VDDV PCB RBLR VDDV"),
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
        "MNT1": ("nmos", 0.5, 0.13, 1, "RBL G1 INP VSS"),
        "MPT1": ("pmos", 2, 0.13, 1, "INP G1B RBL VDDV"),
        "MNT2": ("nmos", 0.5, 0.13, 1, "RBLR G2 INP VSS"),
        "MPT2": ("pmos", 2, 0.13, 1, "INP G2B RBLR VDDV"),
        "MNT3": ("nmos", 0.5, 0.13, 1, "RBLR G3 INN VSS"),
        "MPT3": ("pmos", 2, 0.13, 1, "INN G3B RBLR VDDV"),
        "MNT4": ("nmos", 0.5, 0.13, 1, "RBL VSS INN VSS"),
        "MPT4": ("pmos", 2, 0.13, 1, "INN VDDV RBL VDDV"),
    },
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
GATE_DX = 0.55      # last terminal to gate contact: M1 0.18, M2 0.21 between pads
GAP = 0.40          # device to device, outer shapes
TRACK_W = 0.30      # signal track, Metal3, not wide (< 0.39: Mn.e not raised)
TRACK_S = 0.30      # between signal tracks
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
        self.tracks = {}         # net -> [y, width, [x ...]]
        self.track_segments = {}  # net -> (xmin, xmax) drawn
        self.devs = {}
        self.geo_cache = {}

    # -- drawing primitives --
    def box(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*L[layer]) if layer in L else self.ly.layer(*layer)
        self.cell.shapes(li).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)),
                                            um(max(x0, x1)), um(max(y0, y1))))

    def sq(self, layer, x, y, a, b=None):
        b = a if b is None else b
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

    def place(self, name, x, y, mirror=False, cell=None):
        """Place device NAME with its active's lower left corner at local
        (0, 0) put at x, y; NMOS bring their pins up, PMOS down."""
        model, w, l, ng, nets = DEVICES[cell or self.name][name]
        pc, geo = self.pcell(model, w, l, ng)
        up = model.startswith("nmos")
        t = pya.Trans(pya.Trans.M90 if mirror else pya.Trans.R0, um(x), um(y))
        self.cell.insert(pya.CellInstArray(pc.cell_index(), t))
        d = Dev(name, model, w, l, ng, nets.split(), geo, x, y, mirror, up)
        self.devs[name] = d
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
            w = POWER_W if names[0] in ("VDD", "VDDV", "VSS") else TRACK_W
            if y is None:
                y = y0 + w / 2
            else:
                s = POWER_S if (w > 0.39 or prev_w > 0.39) else TRACK_S
                y += prev_w / 2 + s + w / 2
            for n in names:
                self.tracks[n] = [y, w, []]
            prev_w = w
        return y + prev_w / 2

    def to_track(self, net, x, y, up):
        """Terminal at x, y to its net's track: Metal2 up from a NMOS
        (Via1 at the pin, Via2 at the track), Metal4 down from a PMOS
        (Via1-Via3 stacked at the pin, Via3 at the track)."""
        ty, tw, xs = self.tracks[net]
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

    def wire_devices(self, names):
        for n in names:
            d = self.devs[n]
            for net, x, y in self.pins(d):
                self.to_track(net, x, y, d.up)

    def draw_tracks(self):
        for net, (y, w, xs) in self.tracks.items():
            if not xs:
                continue
            x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
            if x1 - x0 < 0.6:
                # Mn.d: a one-pin track long enough for its area
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            self.box("Metal3", x0, y - w / 2, x1, y + w / 2)
            self.track_segments[net] = (x0, x1)

    def label_ports(self, ports):
        for net in ports.split():
            y, w, xs = self.tracks[net]
            x0, x1 = self.track_segments[net]
            xm = (x0 + x1) / 2
            # a label on the track, over a via-free stretch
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
            continue
        if n not in tab:
            bad.append("%s in the schematic, not in the table" % n)
            continue
        tm, tw, tl, tng, tnets = tab[n]
        if (MODEL[tm], round(tw, 4), round(tl, 4), tng, tnets.split()) != \
                (model, round(w, 4), round(l, 4), ng, nets):
            bad.append("%s: table %s, schematic %s" % (n, tab[n], sch[n]))
    for n in tab:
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
        pc, geo = b.pcell(*DEVICES[b.name][n][:4])
        x0 = x - (geo["xmax"] - geo["xmin"])
        b.place(n, x0 - geo["xmin"], y)
        x = x0 - GAP
    return x + GAP


def place_mirrored(b, pairs, x_start, y):
    """Right-hand devices rightwards from x_start; each left twin is the
    right one's mirror image about x = 0."""
    x = x_start
    for right, left in pairs:
        pc, geo = b.pcell(*DEVICES[b.name][right][:4])
        d = b.place(right, x - geo["xmin"], y)
        b.place(left, -d.x, y, mirror=True)
        x = d.span()[1] + GAP
    return x - GAP


def draw_precharge(ly):
    b = Block(ly, "precharge")
    # NMOS row, active bottoms at y = 0. Input switches mirrored about
    # x = 0: RBL's on the left, RBLR's on the right (T1 <-> T2, T4 <-> T3).
    place_mirrored(b, [("MNT3", "MNT4"), ("MNT2", "MNT1")], 0.35, 0)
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
    b.place("MPE1", xe, yp)
    half = max(xe + pe["xmax"], -(xe + pe["xmin"]))
    xr = place_mirrored(b, [("MPP2", "MPP1"), ("MPT3", "MPT4"), ("MPT2", "MPT1")],
                        half + GAP, yp)
    xl = min(b.devs[n].span()[0] for n in ("MPT1",))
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
    draw = {"precharge": draw_precharge}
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


main()

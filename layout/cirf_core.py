#==============================================================================
# cirf_core.py  Drawn core of the CIRF filter and replica
#==============================================================================
# Run as: klayout -zz -r layout/cirf_core.py
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

import math
import os
import statistics

import pya

#------------------------------------------------------------------------------
# Device sizes (um)
#------------------------------------------------------------------------------
PAIR_W,     PAIR_L     = 9.6, 4.0     # gm_cell input pair, per side
TAIL_W,     TAIL_L     = 4.8, 4.0     # gm_cell tail sinks
DEG_W,      DEG_L      = 0.5, 45.8    # gm_cell degeneration rppd
MIRROR_W,   MIRROR_L   = 9.6, 2.0     # gm_cell PMOS loads and outputs
CASCODE_W,  CASCODE_L  = 38.4, 1.0    # gm_cell output cascodes
CASCODE_NG             = 10
TUNE_W,     TUNE_L     = 2.16, 4.0    # gm_cell sink, tuning share
SHARE_W,    SHARE_L    = 3.12, 4.0    # gm_cell sink, CMFB share

SENSE_W,    SENSE_L    = 0.5, 3940.0  # CMFB sense, one side in total
SHUNT_SIDE             = 12.85        # CMFB shunt cap_cmim
AMP_W,      AMP_L      = 4.0, 4.0     # CMFB error pair
AMP_TAIL_W             = 2.4
AMP_LOAD_W, AMP_LOAD_L = 2.0, 2.0
DIODE_L                = 4.0
CMFB_KPC = {"cm1": 4, "cm2": 2, "cm3": 2, "cmr": 2}
CMFB_WND = {"cm1": 3.72, "cm2": 2.04, "cm3": 2.04, "cmr": 2.85}
SLOW_MIRROR_W, SLOW_MIRROR_L = 0.5, 8.0   # replica CMFB slow path, PMOS mirrors
SLOW_SINK_W,   SLOW_SINK_L   = 0.5, 16.0  # and its NMOS mirror
SLOW_OUT_W,    SLOW_OUT_L    = 1.0, 4.0   # and its output device
SLOW_LOW_SIDE                = 28.65      # and its cap_cmim to vss
SLOW_HIGH_SIDE               = 22.45      # and its cap_cmim to vdd
SWITCH_W,      SWITCH_L      = 0.5, 2.0   # and its presets and the switch joining its caps

BIAS_W,     BIAS_L     = 3.84, 4.0    # tail-bias diode, two devices
INV_NW,     INV_PW     = 0.5, 1.0     # replica enable and control inverters
DRV_NW,     DRV_PW     = 1.0, 2.0     # exchange gate drivers
SLOW_NW,    SLOW_PW,    SLOW_L = 0.3, 0.6, 1.5
NOR_NW,     NOR_PW     = 0.5, 1.5
GATE_L                 = 0.13
PASS_W,     PASS_L     = 2.0, 0.5     # replica enable pass gate
PULL_W                 = 1.0          # replica enable pull-downs
XSW_NW,     XSW_PW,     XSW_L = 2.0, 4.0, 0.3   # output exchange switches

UNIT_SIDE  = 18.2                     # 0.5 pF cap_cmim unit
UNITS      = {"n1": 11, "n2": 23, "out": 10, "rep": 11}   # units per side
TRIM_SIDE  = 17.5                     # Crep trim cap_cmim, one per side
ARRAY_ROWS = 4                        # inner rows; a ring of dummies surrounds the array

# array blocks from the left: node, columns, units per side, order of the sides
ARRAY_BLOCKS = [("n1", 6, 11, "np"), ("n2", 6, 12, "pn"), ("rep", 6, 11, "pn"),
                ("n2", 6, 11, "np"), ("out", 6, 10, "pn")]

#------------------------------------------------------------------------------
# Drawing rules and pitches (nm)
#------------------------------------------------------------------------------
FINGER_MAX   = 4800     # widest MOS finger
DEVICE_GAP   = 600
GROUP_GAP    = 1500
SEGMENT_PITCH = 1400    # rppd segments
SEGMENT_MAX  = 116000   # longest rppd segment
TRACK_PITCH  = 800
POWER_SLOT   = 1200
SPINE_PITCH  = 600
CHANNEL_EDGE = 700
UNIT_PITCH   = 19400
PLANE_MARGIN = 4000
RISER_CLEAR  = 2000     # node risers from any other Metal4 line
STRAP_SLOT   = 9100     # strap in a unit column, over the trim's plate too
BUS_PITCH    = 3200
BUS_EDGE     = 1500
BUS_LANES    = [("n1p", "rep_p", "outp"), ("n2p",), ("n1n", "rep_n", "outn"), ("n2n",)]
POWER_NETS   = ("vss", "vdd")

OUTPUT = "build/gds/cirf_core.gds"

#------------------------------------------------------------------------------
# Layers
#------------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cirf_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    "label4": (50, 25), "label7": (134, 25),
}
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(microns):
    return int(round(microns * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


#------------------------------------------------------------------------------
# Kit PCells
#------------------------------------------------------------------------------
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        text = {key: f"{value:g}u" if isinstance(value, float) else str(value) for key, value in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", text)
    return pcells[key]


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer]))
    return sorted((polygon.bbox() for polygon in region.each_merged()), key=lambda box: box.left)


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


#------------------------------------------------------------------------------
# Row elements
#------------------------------------------------------------------------------
# Each element is placed with its lower left corner at (x, 0) of its row and
# gives pins (x, y, net, layer): the point where a stub leaves for the channel.

class Mos:
    """One kit MOS PCell. strips name the nets of its diffusion strips from the left."""

    def __init__(self, model, w, l, gate, strips, ng=1):
        if ng == 1 and w * 1000 > FINGER_MAX:
            ng = math.ceil(w * 1000 / FINGER_MAX)
            strips = [strips[k % 2] for k in range(ng + 1)]
        self.model, self.gate, self.strips = model, gate, strips
        self.cell = pcell(model, w=w, l=l, ng=ng)
        assert len(strips) == ng + 1
        self.active = shapes_of(self.cell, "activ")[0]
        self.metal = shapes_of(self.cell, "metal1")
        self.gates = shapes_of(self.cell, "poly")
        self.finger = self.active.height()
        # A short gate's pad is moved beyond the right strip, clear of both strip stubs.
        self.jog = nm(l) < 450
        assert ng == 1 or not self.jog
        self.width = self.active.width() + (700 if self.jog else 0)

    def pins(self, x):
        shift = x - self.active.left
        found = [(shift + strip.center().x, self.finger - 300, net, "metal2") for strip, net in zip(self.metal, self.strips)]
        for gate in self.gates:
            found.append((shift + self.gate_x(gate), self.finger + 330, self.gate, "metal1"))
        return found

    def gate_x(self, gate):
        if self.jog:
            return self.metal[-1].center().x + 500
        return gate.center().x

    def draw(self, x, y):
        shift = x - self.active.left
        place(self.cell, shift, y - self.active.bottom)
        top_y = y + self.finger
        for strip in self.metal:
            square("via1", shift + strip.center().x, top_y - 300, 190)
            rect("metal1", shift + strip.center().x - 125, top_y - 555, shift + strip.center().x + 125, top_y - 155)
        for gate in self.gates:
            left, right = shift + gate.left, shift + gate.right
            pad = shift + self.gate_x(gate)
            if self.jog:
                rect("poly", left, top_y, right, top_y + 480)
                rect("poly", left, top_y + 180, pad + 150, top_y + 480)
            else:
                rect("poly", left, top_y, right, top_y + 480)
            square("cont", pad, top_y + 330, 160)
            if self.jog:
                rect("poly", pad - 150, top_y + 180, pad + 150, top_y + 480)


class Tie:
    """A strap from the row's tap strip up to the channel."""

    def __init__(self, net):
        self.net, self.width = net, 400

    def pins(self, x):
        return [(x + 200, FINGER_MAX - 300, self.net, "metal2")]

    def draw(self, x, y):
        rect("metal1", x + 95, y - 1000, x + 305, y + FINGER_MAX - 155)
        square("via1", x + 200, y + FINGER_MAX - 300, 190)


class Resistor:
    """A string of straight rppd segments from net a to net b, joined in metal1 at alternate ends."""

    def __init__(self, a, b, w, l, segments):
        self.a, self.b, self.segments = a, b, segments
        self.cell = pcell("rppd", w=w, l=round(l / segments, 2), b=0)
        self.body = nm(round(l / segments, 2))
        self.width = segments * SEGMENT_PITCH

    def centre(self, x, k):
        return x + k * SEGMENT_PITCH + 250

    def pins(self, x):
        last = self.segments - 1
        return [(self.centre(x, 0), self.body + 280, self.a, "metal2"),
                (self.centre(x, last), self.body + 280 if last % 2 else -280, self.b, "metal2")]

    def draw(self, x, y):
        for k in range(self.segments):
            place(self.cell, x + k * SEGMENT_PITCH, y)
        for k in range(self.segments - 1):
            head = -430 if k % 2 == 0 else self.body + 130
            rect("metal1", self.centre(x, k) - 230, y + head, self.centre(x, k + 1) + 230, y + head + 300)
        for px, py, _, _ in self.pins(x):
            square("via1", px, y + py, 190)


class Shunts:
    """A CMFB's two shunt caps side by side on one bottom plate, the cm plate tied at the middle.
    Each top plate leaves upwards on TopMetal1 to a via stack at its pin.
    """

    def __init__(self, sense_p, cm, sense_n):
        self.nets = (sense_p, cm, sense_n)
        self.side = nm(SHUNT_SIDE)
        self.cell = pcell("cmim", w=SHUNT_SIDE, l=SHUNT_SIDE)
        self.width = 2 * self.side + 3800
        self.pin_y = SEGMENT_MAX - 300
        self.cap_y = self.pin_y - 1700 - self.side

    def pins(self, x):
        middle = x + 600 + self.side + 1000
        plate = x + 4600
        return [(plate, self.pin_y, self.nets[0], "metal2"), (middle, self.pin_y, self.nets[1], "metal2"),
                (2 * middle - plate, self.pin_y, self.nets[2], "metal2")]

    def draw(self, x, y):
        pin_y, cap_y = y + self.pin_y, y + self.cap_y
        for k in range(2):
            place(self.cell, x + 600 + k * (self.side + 2000), cap_y)
        rect("metal5", x, cap_y - 600, x + 2 * self.side + 3200, cap_y + self.side + 600)
        for k, (px, _, _, _) in enumerate(self.pins(x)):
            square("via2", px, pin_y, 190)
            square("via3", px, pin_y, 190)
            square("via4", px, pin_y, 190)
            square("metal3", px, pin_y, 390)
            square("metal4", px, pin_y, 390)
            if k == 1:
                rect("metal5", px - 1000, cap_y + self.side, px + 1000, pin_y + 500)
                continue
            rect("metal5", px - 500, pin_y - 500, px + 500, pin_y + 1500)
            rect("topmetal1", px - 1000, cap_y + self.side - 1000, px + 1000, pin_y + 1500)
            square("topvia1", px, pin_y + 800, 420)


#------------------------------------------------------------------------------
# Blocks of the netlist
#------------------------------------------------------------------------------
# Rows: "res" (rppd), "sink" and "pair" (NMOS over the substrate), "load" (PMOS
# in one well). Each block fills its own column of every row.

def nmos(w, l, gate, strips, ng=1):
    return Mos("nmos", w, l, gate, strips, ng)


def pmos(w, l, gate, strips, ng=1):
    return Mos("pmos", w, l, gate, strips, ng)


def folded(w, l, gate, a, b, ng):
    strips = [a if k % 2 == 0 else b for k in range(ng + 1)]
    return w, l, gate, strips, ng


def gm_cell(name, inp, inn, outp, outn, vbn, vcmfb):
    d1, d2, s1, s2, cp, cn = (f"{name}.{node}" for node in ("d1", "d2", "s1", "s2", "cp", "cn"))
    half = PAIR_W / 2
    # pair halves in ABBA, mirror and sink pairs likewise
    pair = [nmos(half, PAIR_L, inp, [d1, s1]), nmos(half, PAIR_L, inn, [d2, s2]),
            nmos(half, PAIR_L, inn, [s2, d2]), nmos(half, PAIR_L, inp, [s1, d1])]
    tails = [nmos(TAIL_W, TAIL_L, vbn, [s1, "vss"]), nmos(TAIL_W, TAIL_L, vbn, ["vss", s2])]
    shares = [nmos(SHARE_W / 2, SHARE_L, vcmfb, [cp, "vss"]), nmos(SHARE_W / 2, SHARE_L, vcmfb, ["vss", cn]),
              nmos(SHARE_W / 2, SHARE_L, vcmfb, [cn, "vss"]), nmos(SHARE_W / 2, SHARE_L, vcmfb, ["vss", cp])]
    tunes = [nmos(TUNE_W / 2, TUNE_L, vbn, [cp, "vss"]), nmos(TUNE_W / 2, TUNE_L, vbn, ["vss", cn]),
             nmos(TUNE_W / 2, TUNE_L, vbn, [cn, "vss"]), nmos(TUNE_W / 2, TUNE_L, vbn, ["vss", cp])]
    cascodes = [nmos(*folded(CASCODE_W, CASCODE_L, vbn, outp, cp, CASCODE_NG)),
                nmos(*folded(CASCODE_W, CASCODE_L, vbn, outn, cn, CASCODE_NG))]
    mirror = MIRROR_W / 2
    loads = [pmos(mirror, MIRROR_L, d1, [d1, "vdd"]), pmos(mirror, MIRROR_L, d1, ["vdd", outp]),
             pmos(mirror, MIRROR_L, d1, [outp, "vdd"]), pmos(mirror, MIRROR_L, d1, ["vdd", d1]),
             pmos(mirror, MIRROR_L, d2, [d2, "vdd"]), pmos(mirror, MIRROR_L, d2, ["vdd", outn]),
             pmos(mirror, MIRROR_L, d2, [outn, "vdd"]), pmos(mirror, MIRROR_L, d2, ["vdd", d2])]
    return {"res": [Resistor(s1, s2, DEG_W, DEG_L, 2)],
            "sink": [Tie("vss")] + cascodes + tunes,
            "pair": [Tie("vss")] + pair + tails + shares,
            "load": [Tie("vdd")] + loads}


def cmfb(name, outp, outn, vref, vcmfb, vbn):
    da, db, st, cm = (f"{name}.{node}" for node in ("da", "db", "st", "cm"))
    kpc, wnd = CMFB_KPC[name], CMFB_WND[name]
    segments = 2 * math.ceil(SENSE_L * 1000 / SEGMENT_MAX / 2)
    return {"res": [Resistor(cm, outp, SENSE_W, SENSE_L, segments), Shunts(outp, cm, outn),
                    Resistor(outn, cm, SENSE_W, SENSE_L, segments)],
            "pair": [Tie("vss"), nmos(AMP_W, AMP_L, cm, [da, st]), nmos(AMP_W, AMP_L, vref, [st, db]),
                     nmos(AMP_TAIL_W, AMP_L, vbn, [st, "vss"]), nmos(wnd, DIODE_L, vcmfb, [vcmfb, "vss"])],
            "load": [Tie("vdd"), pmos(AMP_LOAD_W, AMP_LOAD_L, da, [da, "vdd"]), pmos(AMP_LOAD_W, AMP_LOAD_L, db, ["vdd", db]),
                     pmos(AMP_LOAD_W * kpc, AMP_LOAD_L, da, [vcmfb, "vdd"])]}


def replica_cmfb(name, outp, outn, vref, vcmfb, vbn):
    block = cmfb(name, outp, outn, vref, vcmfb, vbn)
    da, db, na, low, high = (f"{name}.{node}" for node in ("da", "db", "na", "y", "yt"))
    block["pair"] += [nmos(SLOW_SINK_W, SLOW_SINK_L, na, [na, "vss"]), nmos(SLOW_SINK_W, SLOW_SINK_L, na, ["vss", low]),
                      nmos(SWITCH_W, SWITCH_L, "en", [low, high]), nmos(SWITCH_W, SWITCH_L, "en_b", [low, "vss"])]
    block["load"] += [pmos(SLOW_MIRROR_W, SLOW_MIRROR_L, da, [na, "vdd"]), pmos(SLOW_MIRROR_W, SLOW_MIRROR_L, db, ["vdd", low]),
                      pmos(SLOW_OUT_W, SLOW_OUT_L, high, [vcmfb, "vdd"]), pmos(SWITCH_W, SWITCH_L, "en", ["vdd", high])]
    block["plates"] = [(low, SLOW_LOW_SIDE, "vss"), (high, SLOW_HIGH_SIDE, "vdd")]
    return block


def inverter(a, y, wn, wp, l=GATE_L):
    return {"sink": [nmos(wn, l, a, [y, "vss"])], "load": [pmos(wp, l, a, [y, "vdd"])]}


def nor3(a, b, c, y, name):
    p1, p2 = f"{name}.p1", f"{name}.p2"
    return {"sink": [nmos(NOR_NW, GATE_L, a, [y, "vss"]), nmos(NOR_NW, GATE_L, b, ["vss", y]), nmos(NOR_NW, GATE_L, c, [y, "vss"])],
            "load": [pmos(NOR_PW, GATE_L, a, ["vdd", p1]), pmos(NOR_PW, GATE_L, b, [p1, p2]), pmos(NOR_PW, GATE_L, c, [p2, y])]}


def exchange(a, b, on, onb):
    return {"pair": [nmos(XSW_NW, XSW_L, on, [a, b])], "load": [pmos(XSW_PW, XSW_L, onb, [a, b])]}


def merge(*blocks):
    merged = {}
    for block in blocks:
        for row, items in block.items():
            merged.setdefault(row, []).extend(items)
    return merged


def replica():
    cells = [gm_cell("grA", "ra_p", "ra_n", "cell_p", "cell_n", "vbn_rep", "vcmfb_rep"),
             gm_cell("grB", "rb_p", "rb_n", "cell_p", "cell_n", "vbn_rep", "vcmfb_rep")]
    # switches in mirror order about the short, so each side's nets span alike
    switches = merge(exchange("cell_p", "rep_p", "straight", "straight_b"), exchange("rep_p", "cell_n", "crossed", "crossed_b"),
                     exchange("cell_n", "cell_p", "short", "short_b"),
                     exchange("cell_p", "rep_n", "crossed", "crossed_b"), exchange("rep_n", "cell_n", "straight", "straight_b"))
    logic = merge(inverter("rep_link", "link_b", INV_NW, INV_PW), inverter("rep_swap", "swap_b", INV_NW, INV_PW),
                  inverter("swap_b", "swap_late", SLOW_NW, SLOW_PW, SLOW_L),
                  inverter("swap_late", "swap_late_b", SLOW_NW, SLOW_PW, SLOW_L),
                  nor3("link_b", "rep_swap", "swap_late", "straight_set", "ns"),
                  inverter("straight_set", "straight_b", DRV_NW, DRV_PW), inverter("straight_b", "straight", DRV_NW, DRV_PW),
                  nor3("link_b", "swap_b", "swap_late_b", "crossed_set", "nx"),
                  inverter("crossed_set", "crossed_b", DRV_NW, DRV_PW), inverter("crossed_b", "crossed", DRV_NW, DRV_PW),
                  nor3("straight", "swap_b", "swap_late", "short_set", "nh"),
                  inverter("short_set", "short_b", DRV_NW, DRV_PW), inverter("short_b", "short", DRV_NW, DRV_PW))
    enable = merge(inverter("rep_en", "en_b", INV_NW, INV_PW), inverter("en_b", "en", INV_NW, INV_PW),
                   {"sink": [nmos(PASS_W, PASS_L, "en", ["vbn_rep", "itune"]),
                             nmos(PULL_W, GATE_L, "en_b", ["vbn_rep", "vss"]), nmos(PULL_W, GATE_L, "en_b", ["vss", "vcmfb_rep"])],
                    "load": [pmos(PASS_W, PASS_L, "en_b", ["itune", "vbn_rep"])]})
    control = merge({"sink": [Tie("vss")], "pair": [Tie("vss")], "load": [Tie("vdd")]}, switches, logic, enable)
    return cells, control


def bias():
    return {"pair": [Tie("vss"), nmos(BIAS_W, BIAS_L, "itune", ["itune", "vss"]), nmos(BIAS_W, BIAS_L, "itune", ["vss", "itune"])]}


# Columns from left to right: the replica in the middle of the gm row, two
# CMFB at each end, and each CMFB's sense strings under a pair of gm columns
replica_cells, replica_control = replica()
BLOCKS = {
    "cm1": cmfb("cm1", "sense1p", "sense1n", "vcm", "vcmfb1", "itune"),
    "cm2": cmfb("cm2", "sense2p", "sense2n", "vcm", "vcmfb2", "itune"),
    "g1a": gm_cell("g1a", "inp", "inn", "n1p", "n1n", "itune", "vcmfb1"),
    "g1b": gm_cell("g1b", "inp", "inn", "n1p", "n1n", "itune", "vcmfb1"),
    "g1c": gm_cell("g1c", "sense1p", "sense1n", "n1n", "n1p", "itune", "vcmfb1"),
    "g1d": gm_cell("g1d", "n2p", "n2n", "n1n", "n1p", "itune", "vcmfb1"),
    "g2a": gm_cell("g2a", "n1p", "n1n", "n2p", "n2n", "itune", "vcmfb2"),
    "grA": replica_cells[0],
    "control": replica_control,
    "grB": replica_cells[1],
    "g2b": gm_cell("g2b", "outp", "outn", "n2n", "n2p", "itune", "vcmfb2"),
    "g3a": gm_cell("g3a", "n2p", "n2n", "outp", "outn", "itune", "vcmfb3"),
    "g3b": gm_cell("g3b", "sense3p", "sense3n", "outn", "outp", "itune", "vcmfb3"),
    "bias": bias(),
    "cm3": cmfb("cm3", "sense3p", "sense3n", "vcm", "vcmfb3", "itune"),
    "cmr": replica_cmfb("cmr", "sense_rp", "sense_rn", "mid", "vcmfb_rep", "vbn_rep"),
}

# Each CMFB's sense strings lie under two gm columns with its shunt caps
# between them, the p string turned so that both sense ends face the caps.
SENSE_HOSTS = {"cm1": ("g1b", "g1c"), "cm2": ("g1d", "g2a"), "cmr": ("grA", "grB"), "cm3": ("g3a", "g3b")}
for owner, (first, second) in SENSE_HOSTS.items():
    string_p, shunts, string_n = BLOCKS[owner].pop("res")
    BLOCKS[first]["res"] += [string_p, shunts]
    BLOCKS[second]["res"].append(string_n)
COLUMNS = list(BLOCKS.values())
ROWS = ["res", "sink", "pair", "load"]

PORTS = ("vdd vss inp inn outp outn vcm mid itune rep_en rep_link rep_swap ra_p ra_n rb_p rb_n rep_p rep_n "
         "n1p n1n n2p n2n sense1p sense1n sense2p sense2n sense3p sense3n sense_rp sense_rn").split()

#------------------------------------------------------------------------------
# Placement in x
#------------------------------------------------------------------------------
# Device rows share column edges. A resistor string starts under its own
# column where the strings to its left leave room.

placed = {row: [] for row in ROWS}   # (x, item, column number)
starts = []
x = 0
for number, column in enumerate(COLUMNS):
    starts.append(x)
    widest = 0
    for row in ROWS[1:]:
        cursor = x
        for item in column.get(row, []):
            placed[row].append((cursor, item, number))
            cursor += item.width + DEVICE_GAP
        widest = max(widest, cursor - x)
    x += widest + GROUP_GAP
device_right = x

cursor = 0
for number, (start, column) in enumerate(zip(starts, COLUMNS)):
    cursor = max(cursor, start)
    for item in column.get("res", []):
        placed["res"].append((cursor, item, number))
        cursor += item.width + GROUP_GAP
core_right = max(device_right, cursor)

#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------
# Each side of a node fills whole columns, so no strap crosses a unit of
# another net, and the two sides of a node stand side by side. Node 2 is
# split either side of Crep with its p columns outermost, so both its sides
# are centred on the array. Spare slots and the Crep trim take the top of a
# side's outer columns. Each side leaves the array from the column that adds
# least to its bus, as estimated from its risers.

NODES = {"n1": ("n1p", "n1n"), "n2": ("n2p", "n2n"), "out": ("outp", "outn"), "rep": ("rep_p", "rep_n")}
SIDE = {net: side for pair in NODES.values() for side, net in enumerate(pair)}
PARENT = {net: node for node, pair in NODES.items() for net in pair}

ARRAY_COLUMNS = sum(block[1] for block in ARRAY_BLOCKS)

pin_x, riser_x = {}, {}
for row in ROWS:
    for x, item, owner in placed[row]:
        for px, _, net, _ in item.pins(x):
            pin_x.setdefault(net, []).append(px)
            riser_x.setdefault(net, {}).setdefault(owner, []).append(px)
riser_x = {net: [statistics.median(where) for where in columns.values()] for net, columns in riser_x.items()}

# Crep's block is centred over the replica's switches
offset = 1
for node, width, _, _ in ARRAY_BLOCKS:
    if node == "rep":
        rep_middle = (offset + width / 2) * UNIT_PITCH - 600
    offset += width
array_x = int(statistics.mean(pin_x["rep_p"] + pin_x["rep_n"]) - rep_middle) // 100 * 100
array_x = max(PLANE_MARGIN + 600, min(array_x, core_right - (ARRAY_COLUMNS + 2) * UNIT_PITCH - PLANE_MARGIN))

units, trims = {}, {}
exits = []   # (column, net)
column = 1
for node, width, count, order in ARRAY_BLOCKS:
    half = width // 2
    nets = NODES[node] if order == "pn" else NODES[node][::-1]
    special = [0, half - 1][:half * ARRAY_ROWS - count]
    for local in range(width):
        net = nets[local >= half]
        edge = local if local < half else width - 1 - local
        for row in range(1, ARRAY_ROWS + 1):
            slot = (column + local, row)
            if row < ARRAY_ROWS or edge not in special:
                units[slot] = net
            elif node == "rep" and edge == special[0]:
                trims[slot] = net
            else:
                units[slot] = "vss"
    for first, net in ((column, nets[0]), (column + half, nets[1])):
        low, high = min(riser_x[net]), max(riser_x[net])

        def cost(place):
            x = array_x + place * UNIT_PITCH + STRAP_SLOT
            return max(low - x, x - high, 0), abs(2 * x - low - high)

        exits.append((min(range(first, first + half), key=cost), net))
    column += width

# port label straps, nearest to the first exit with a unit of the net on top
label_columns = {}
for column, net in exits:
    if net not in label_columns:
        tops = [place for place in range(1, ARRAY_COLUMNS + 1) if units.get((place, ARRAY_ROWS)) == net]
        label_columns[net] = min(tops, key=lambda place: abs(place - column))
for node, (p, n) in NODES.items():
    assert sum(net == p for net in units.values()) == sum(net == n for net in units.values()) == UNITS[node]
assert sorted(trims.values()) == ["rep_n", "rep_p"]

# Caps right of the array, clear of the ring's tabs, as (top plate, side,
# bottom plate, left edge). A vss bottom plate lies on the plane, any other
# on its own Metal5 island.
plates, x = [], array_x + (ARRAY_COLUMNS + 1) * UNIT_PITCH + nm(UNIT_SIDE) + 5000
for column in COLUMNS:
    for net, edge, bottom in column.get("plates", []):
        plates.append((net, edge, bottom, x))
        x += nm(edge) + 3000

# islands come last, so the plane's extension under the others never reaches them
bottoms = [bottom != "vss" for _, _, bottom, _ in plates]
assert bottoms == sorted(bottoms)

# M4 drops to pads under the plane, as (x, net): node exits land on the
# bus, the rest and the plane's ties in the top channel
pads = [(array_x + column * UNIT_PITCH + STRAP_SLOT, net) for column, net in exits]
pads += [(x0 + 4500, net) for net, _, _, x0 in plates]
islands = [(x0 + nm(edge) - 4500, bottom) for _, edge, bottom, x0 in plates if bottom != "vss"]
drops = pads + islands
plane_drops = [array_x + column * UNIT_PITCH + 17000 for column in range(0, ARRAY_COLUMNS + 1, 2)]
drops += [(x, "vss") for x in plane_drops]

#------------------------------------------------------------------------------
# Pins, spines and tracks
#------------------------------------------------------------------------------
# A node net is wired as a local track in each device column that it
# touches, a riser from there to the bus under the array, and the bus.

def local(net, number):
    return f"{net}:{number}" if net in SIDE else net


CELL_SIDES = {"cell_p": "cell_n", "cell_n": "cell_p"}


def partner(net):
    base, colon, number = net.partition(":")
    if not colon:
        return CELL_SIDES.get(net)
    node = NODES[PARENT[base]]
    return f"{node[1 - SIDE[base]]}:{number}"


channels = [[] for _ in ROWS]   # per channel: (x, y in row, net, layer)
for number, row in enumerate(ROWS):
    for x, item, owner in placed[row]:
        channels[number] += [(px, py, local(net, owner), layer) for px, py, net, layer in item.pins(x)]
TOP, BUS = len(ROWS) - 1, len(ROWS)
channel_nets = [{pin[2] for pin in pins} for pins in channels]
channel_nets[TOP] |= {net for _, net in drops if net not in SIDE}

spans = {}
for number, nets in enumerate(channel_nets):
    for net in nets:
        low, high = spans.get(net, (number, number))
        spans[net] = (min(low, number), max(high, number))
for net in spans:
    if net.partition(":")[0] in SIDE:
        spans[net] = (spans[net][0], BUS)
for net in PORTS:
    if net in SIDE:
        assert any(other.startswith(net + ":") for other in spans), f"port {net} reaches no device"
        continue
    assert net in spans, f"port {net} reaches no device"
    spans[net] = (-1, spans[net][1])

# (x, low, high, clearance) of every M4 line
taken = [(x, BUS if net in SIDE else TOP, BUS + 1, SPINE_PITCH) for x, net in drops]
taken += [(px, -1, -1, SPINE_PITCH) for x, item, _ in placed["res"] if isinstance(item, Shunts)
          for px, _, _, _ in item.pins(x)]
spines = {}
for net in sorted(spans, key=lambda net: (net not in POWER_NETS, net)):
    low, high = spans[net]
    if low == high:
        continue
    where = [pin[0] for number in range(len(ROWS)) for pin in channels[number] if pin[2] == net]
    where += [x for x, other in drops if other == net]
    start = int(statistics.median(where)) // 100 * 100
    clear = RISER_CLEAR if ":" in net else SPINE_PITCH
    for step in range(4000):
        x = start + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
        if x > 0 and all(abs(x - other) >= max(clear, oclear) or high < olow or low > ohigh
                         for other, olow, ohigh, oclear in taken):
            break
    spines[net] = x
    taken.append((x, low, high, clear))

tracks = []   # per channel: {net: (track y offset, x1, x2)}
heights = []
for number, nets in enumerate(channel_nets):
    reach = {}
    for x, _, net, _ in channels[number]:
        reach.setdefault(net, []).append(x)
    if number == TOP:
        for x, net in drops:
            if net not in SIDE:
                reach.setdefault(net, []).append(x)
    for net in nets:
        if net in spines:
            reach[net].append(spines[net])
    found, offset = {}, CHANNEL_EDGE
    for net in POWER_NETS:
        if net in reach:
            found[net] = (offset + POWER_SLOT // 2 - TRACK_PITCH // 2, 0, core_right)
            offset += POWER_SLOT
    # Node tracks and the replica cells' outputs take the lowest lanes, for
    # short stubs, and never the lane beside their other side.
    lanes = []   # per lane: (x1, x2, net)
    for net in sorted((net for net in reach if net not in POWER_NETS),
                      key=lambda net: (partner(net) is None, min(reach[net]))):
        x1, x2 = min(reach[net]) - 300, max(reach[net]) + 300
        x2 = max(x2, x1 + 900)
        other = partner(net)

        def fits(lane):
            if any(x1 < b + 400 and a < x2 + 400 for a, b, _ in lanes[lane]):
                return False
            return not any(x1 < b and a < x2 for near in (lane - 1, lane + 1) if 0 <= near < len(lanes)
                           for a, b, held in lanes[near] if held == other)

        lane = next((k for k in range(len(lanes)) if fits(k)), None)
        if lane is None:
            lanes.append([])
            lane = len(lanes) - 1
        lanes[lane].append((x1, x2, net))
        found[net] = (offset + lane * TRACK_PITCH, x1, x2)
    tracks.append(found)
    heights.append(offset + len(lanes) * TRACK_PITCH + CHANNEL_EDGE)

# Bus lanes at a wide pitch, each side of a node two lanes from the other
reach = {}
for net, x in spines.items():
    if ":" in net:
        reach.setdefault(net.partition(":")[0], []).append(x)
for x, net in drops:
    if net in SIDE:
        reach[net].append(x)
bus = {}
for lane, nets in enumerate(BUS_LANES):
    ends = sorted((min(reach[net]) - 300, max(reach[net]) + 300, net) for net in nets)
    for (_, end, _), (start, _, _) in zip(ends, ends[1:]):
        assert end + 2000 < start, f"bus lane {lane} is shared by overlapping nets"
    for x1, x2, net in ends:
        bus[net] = (BUS_EDGE + lane * BUS_PITCH, x1, x2)
tracks.append(bus)
heights.append(2 * BUS_EDGE + (len(BUS_LANES) - 1) * BUS_PITCH)

#------------------------------------------------------------------------------
# Placement in y
#------------------------------------------------------------------------------
ROW_BODY = {"res": SEGMENT_MAX + 1200, "sink": FINGER_MAX + 900, "pair": FINGER_MAX + 900, "load": FINGER_MAX + 900}
TAP_BAND = 2600
row_y, channel_y = {}, []
y = 0
for number, row in enumerate(ROWS):
    if row != "res":
        y += TAP_BAND
    row_y[row] = y + (700 if row == "res" else 0)
    y += ROW_BODY[row]
    channel_y.append(y)
    y += heights[number]
channel_y.append(y)
y += heights[BUS]
core_bottom = -3000
array_y = y + 12000

#------------------------------------------------------------------------------
# Drawing: rows, taps and wells
#------------------------------------------------------------------------------
for row in ROWS:
    for x, item, _ in placed[row]:
        item.draw(x, row_y[row])

for row in ROWS[1:]:
    base = row_y[row] - 1650
    if row == "load":
        place(pcell("ntap1", w=(device_right + 1000) / 1000, l=1.0), -500, base)
        rect("nwell", -1000, base - 600, device_right + 500, row_y[row] + FINGER_MAX + 400)
        rect("psd", -500, row_y[row] - 300, device_right, row_y[row] + FINGER_MAX + 300)
    else:
        place(pcell("ptap1", w=(device_right + 1000) / 1000, l=1.0), -500, base)

#------------------------------------------------------------------------------
# Drawing: stubs, tracks, spines and the bus
#------------------------------------------------------------------------------
def via_up(layer_below, x, y):
    """A via from layer_below to the metal above it, centred on (x, y)."""
    via = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}[layer_below]
    square(via, x, y, 190)


for number, row in enumerate(ROWS):
    for x, y, net, layer in channels[number]:
        track = channel_y[number] + tracks[number][net][0]
        start = row_y[row] + y
        if layer == "metal2":
            rect("metal2", x - 100, start - 145, x + 100, track + 145)
        else:
            rect("metal1", x - 105, start - 145, x + 105, track + 145)
            via_up("metal1", x, track)
            rect("metal2", x - 100, track - 605, x + 100, track + 145)
        via_up("metal2", x, track)
for number, found in enumerate(tracks):
    for net, (offset, x1, x2) in found.items():
        width = 600 if net in POWER_NETS else 200
        track = channel_y[number] + offset
        rect("metal3", x1, track - width // 2, x2, track + width // 2)

for net, x in spines.items():
    low, high = spans[net]
    ys = [channel_y[number] + tracks[number][net][0] for number in range(max(low, 0), high + 1) if net in tracks[number]]
    if ":" in net:
        ys.append(channel_y[BUS] + bus[net.partition(":")[0]][0])
    bottom = core_bottom if low < 0 else min(ys) - 145
    rect("metal4", x - 100, bottom, x + 100, max(ys) + 145)
    for y in ys:
        via_up("metal3", x, y)

for x, net in drops:
    y = channel_y[BUS] + bus[net][0] if net in SIDE else channel_y[TOP] + tracks[TOP][net][0]
    via_up("metal3", x, y)
    rect("metal4", x - 100, y - 145, x + 100, array_y - 9000)

#------------------------------------------------------------------------------
# Drawing: capacitor array
#------------------------------------------------------------------------------
side, columns, rows = nm(UNIT_SIDE), ARRAY_COLUMNS + 2, ARRAY_ROWS + 2
unit, trim = pcell("cmim", w=UNIT_SIDE, l=UNIT_SIDE), pcell("cmim", w=TRIM_SIDE, l=TRIM_SIDE)
inset = (side - nm(TRIM_SIDE)) // 2
for column in range(columns):
    for row in range(rows):
        if (column, row) in trims:
            place(trim, array_x + column * UNIT_PITCH + inset, array_y + row * UNIT_PITCH + inset)
        else:
            place(unit, array_x + column * UNIT_PITCH, array_y + row * UNIT_PITCH)
plane = (array_x - 600 - PLANE_MARGIN, array_y - 600 - PLANE_MARGIN,
         array_x + columns * UNIT_PITCH - 600 + PLANE_MARGIN, array_y + rows * UNIT_PITCH - 600 + PLANE_MARGIN)
rect("metal5", *plane)

# dummy ring: each plate tied to the plane by a tab outwards
for column in range(columns):
    for row in range(rows):
        if 0 < column < columns - 1 and 0 < row < rows - 1:
            continue
        x0, y0 = array_x + column * UNIT_PITCH, array_y + row * UNIT_PITCH
        if row in (0, rows - 1):
            out = -1 if row == 0 else 1
            edge = y0 if out < 0 else y0 + side
            rect("topmetal1", x0 + 6000, edge - out * 1000, x0 + 12000, edge + out * 3000)
            square("topvia1", x0 + 9000, edge + out * 2200, 420)
        else:
            out = -1 if column == 0 else 1
            edge = x0 if out < 0 else x0 + side
            rect("topmetal1", edge - out * 1000, y0 + 6000, edge + out * 3000, y0 + 12000)
            square("topvia1", edge + out * 2200, y0 + 9000, 420)

# spare units: a TopMetal2 bridge to the ring dummy above them
for (column, row), net in units.items():
    if net == "vss":
        x = array_x + column * UNIT_PITCH + STRAP_SLOT
        for end in (row, rows - 1):
            square("topvia2", x, array_y + end * UNIT_PITCH + side // 2, 900)
        rect("topmetal2", x - 1000, array_y + row * UNIT_PITCH + side // 2 - 1000,
             x + 1000, array_y + (rows - 1) * UNIT_PITCH + side // 2 + 1000)

# Node straps on TopMetal2, one down each column with a via onto every unit
# and joined over the bottom row. A side's exit runs on through the ring to
# a pad below the array, and one strap a net runs up to the top edge.
pad_top = plane[1] - 1200
labels = {}
for column in range(1, ARRAY_COLUMNS + 1):
    x = array_x + column * UNIT_PITCH + STRAP_SLOT
    held = [row for row in range(1, rows - 1) if units.get((column, row)) not in ("vss", None) or (column, row) in trims]
    net = units.get((column, 1))
    for row in held:
        square("topvia2", x, array_y + row * UNIT_PITCH + side // 2, 900)
    low, high = array_y + UNIT_PITCH + side // 2 - 1000, array_y + max(held) * UNIT_PITCH + side // 2 + 1000
    if (column, net) in exits:
        low = pad_top - 1900
    if label_columns[net] == column:
        high = plane[3]
        labels[net] = (x, high - 1000)
    rect("topmetal2", x - 1000, low, x + 1000, high)
    if units.get((column + 1, 1)) == net:
        bottom = array_y + UNIT_PITCH + side // 2
        rect("topmetal2", x, bottom - 1000, x + UNIT_PITCH, bottom + 1000)

for x, net in pads:
    if net in SIDE:
        rect("topmetal1", x - 1000, pad_top - 3000, x + 1000, pad_top)
        square("topvia2", x, pad_top - 950, 900)
    square("topvia1", x, pad_top - 2370, 420)
    rect("metal5", x - 400, pad_top - 4000, x + 400, pad_top - 2060)
    via_up("metal4", x, pad_top - 3700)
    rect("metal4", x - 100, pad_top - 3845, x + 100, pad_top - 3555)

for x in plane_drops:
    via_up("metal4", x, plane[1] + 1000)
    rect("metal4", x - 100, pad_top - 3845, x + 100, plane[1] + 1145)

for x, net in pads:
    rect("metal4", x - 100, array_y - 9000, x + 100, pad_top - 3555)

# plate caps, each top plate down on TopMetal1 to its pad
for net, edge, bottom, x0 in plates:
    place(pcell("cmim", w=edge, l=edge), x0, array_y)
    left = plane[2] - PLANE_MARGIN if bottom == "vss" else x0 - 600
    rect("metal5", left, plane[1], x0 + nm(edge) + 600, array_y + nm(edge) + 600)
    rect("topmetal1", x0 + 3500, pad_top - 3000, x0 + 5500, array_y + 2000)

# island bottom plates, down on Metal5 to their drop
for x, net in islands:
    rect("metal5", x - 400, pad_top - 4000, x + 400, plane[1] + 1000)
    via_up("metal4", x, pad_top - 3700)
    rect("metal4", x - 100, pad_top - 3845, x + 100, array_y - 9000)

for x in plane_drops:
    rect("metal4", x - 100, array_y - 9000, x + 100, pad_top - 3555)

#------------------------------------------------------------------------------
# Port labels
#------------------------------------------------------------------------------
# Node ports are labelled where a strap meets the top edge, the rest at the
# bottom edge.
for net in PORTS:
    if net in labels:
        top.shapes(index["label7"]).insert(pya.Text(net, pya.Trans(*labels[net])))
    else:
        top.shapes(index["label4"]).insert(pya.Text(net, pya.Trans(spines[net], core_bottom + 300)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

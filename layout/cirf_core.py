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
CMFB_WND = {"cm1": 3.72, "cm2": 2.04, "cm3": 2.04, "cmr": 2.04}

BIAS_W,     BIAS_L     = 3.84, 4.0    # tail-bias diode, two devices
INV_NW,     INV_PW     = 0.5, 1.0     # replica enable and control inverters
DRV_NW,     DRV_PW     = 1.0, 2.0     # exchange gate drivers
SLOW_NW,    SLOW_PW,    SLOW_L = 0.3, 0.6, 2.0
NOR_NW,     NOR_PW     = 0.5, 1.5
GATE_L                 = 0.13
PASS_W,     PASS_L     = 2.0, 0.5     # replica enable pass gate
PULL_W                 = 1.0          # replica enable pull-downs
XSW_NW,     XSW_PW,     XSW_L = 2.0, 4.0, 0.3   # output exchange switches

UNIT_SIDE  = 18.2                     # 0.5 pF cap_cmim unit
UNITS      = {"n1": 11, "n2": 23, "out": 10, "rep": 7}   # units per side
TRIM_SIDE  = 11.2                     # Crep trim cap_cmim, one per side
ARRAY_COLUMNS, ARRAY_ROWS = 16, 7     # inner grid; a ring of dummies surrounds it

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
STRAP_SLOTS  = (2000, 6000, 10000, 14000)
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
    "label4": (50, 25),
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
    return {"res": [Resistor(outp, cm, SENSE_W, SENSE_L, segments), Resistor(outn, cm, SENSE_W, SENSE_L, segments)],
            "pair": [Tie("vss"), nmos(AMP_W, AMP_L, cm, [da, st]), nmos(AMP_W, AMP_L, vref, [st, db]),
                     nmos(AMP_TAIL_W, AMP_L, vbn, [st, "vss"]), nmos(wnd, DIODE_L, vcmfb, [vcmfb, "vss"])],
            "load": [Tie("vdd"), pmos(AMP_LOAD_W, AMP_LOAD_L, da, [da, "vdd"]), pmos(AMP_LOAD_W, AMP_LOAD_L, db, ["vdd", db]),
                     pmos(AMP_LOAD_W * kpc, AMP_LOAD_L, da, [vcmfb, "vdd"])],
            "caps": [(outp, cm, SHUNT_SIDE), (outn, cm, SHUNT_SIDE)]}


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
    switches = merge(exchange("cell_p", "rep_p", "straight", "straight_b"), exchange("cell_n", "rep_n", "straight", "straight_b"),
                     exchange("cell_p", "rep_n", "crossed", "crossed_b"), exchange("cell_n", "rep_p", "crossed", "crossed_b"))
    logic = merge(inverter("rep_link", "link_b", INV_NW, INV_PW), inverter("rep_swap", "swap_b", INV_NW, INV_PW),
                  inverter("swap_b", "swap_late", SLOW_NW, SLOW_PW, SLOW_L),
                  inverter("swap_late", "swap_late_b", SLOW_NW, SLOW_PW, SLOW_L),
                  nor3("link_b", "rep_swap", "swap_late", "straight_set", "ns"),
                  inverter("straight_set", "straight_b", DRV_NW, DRV_PW), inverter("straight_b", "straight", DRV_NW, DRV_PW),
                  nor3("link_b", "swap_b", "swap_late_b", "crossed_set", "nx"),
                  inverter("crossed_set", "crossed_b", DRV_NW, DRV_PW), inverter("crossed_b", "crossed", DRV_NW, DRV_PW))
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
    "cmr": cmfb("cmr", "sense_rp", "sense_rn", "mid", "vcmfb_rep", "vbn_rep"),
}
SENSE_HOSTS = {"cm1": ("g1a", "g1b"), "cm2": ("g1c", "g1d"), "cmr": ("grA", "grB"), "cm3": ("g3a", "g3b")}
for owner, hosts in SENSE_HOSTS.items():
    for host, string in zip(hosts, BLOCKS[owner].pop("res")):
        BLOCKS[host]["res"].append(string)
COLUMNS = list(BLOCKS.values())
ROWS = ["res", "sink", "pair", "load"]

PORTS = ("vdd vss inp inn outp outn vcm mid itune rep_en rep_link rep_swap ra_p ra_n rb_p rb_n rep_p rep_n "
         "n1p n1n n2p n2n sense1p sense1n sense2p sense2n sense3p sense3n sense_rp sense_rn").split()

#------------------------------------------------------------------------------
# Placement in x
#------------------------------------------------------------------------------
# Device rows share column edges. A resistor string starts under its own
# column where the strings to its left leave room.

placed = {row: [] for row in ROWS}
starts = []
x = 0
for column in COLUMNS:
    starts.append(x)
    widest = 0
    for row in ROWS[1:]:
        cursor = x
        for item in column.get(row, []):
            placed[row].append((cursor, item))
            cursor += item.width + DEVICE_GAP
        widest = max(widest, cursor - x)
    x += widest + GROUP_GAP
device_right = x

cursor = 0
for start, column in zip(starts, COLUMNS):
    cursor = max(cursor, start)
    for item in column.get("res", []):
        placed["res"].append((cursor, item))
        cursor += item.width + GROUP_GAP
core_right = max(device_right, cursor)

#------------------------------------------------------------------------------
# Capacitor array
#------------------------------------------------------------------------------
# Columns are filled centre-out, each node's units as one run alternating
# between its p and n sides, so a column carries at most two node pairs.

NODES = {"n1": ("n1p", "n1n"), "n2": ("n2p", "n2n"), "out": ("outp", "outn"), "rep": ("rep_p", "rep_n")}
FILL_ORDER = ["n2", "rep", "n1", "out"]

order = sorted(range(ARRAY_COLUMNS), key=lambda column: (abs(2 * column - ARRAY_COLUMNS + 1), column))
slots = []
for n, column in enumerate(order):
    rows = range(ARRAY_ROWS) if n % 2 == 0 else reversed(range(ARRAY_ROWS))
    slots += [(column + 1, row + 1) for row in rows]
units = {}
sequence = [net for node in FILL_ORDER for k in range(2 * UNITS[node]) for net in [NODES[node][k % 2]]]
assert len(sequence) <= len(slots), "the inner array is too small"
for slot, net in zip(slots, sequence + ["vss"] * (len(slots) - len(sequence))):
    units[slot] = net

array_width = (ARRAY_COLUMNS + 2) * UNIT_PITCH
array_x = 0
straps = []   # (x, net, column)
for column in range(1, ARRAY_COLUMNS + 1):
    nets = sorted({units[column, row] for row in range(1, ARRAY_ROWS + 1)}, key=PORTS.index)
    assert len(nets) <= len(STRAP_SLOTS), f"column {column} needs {len(nets)} straps"
    for slot, net in zip(STRAP_SLOTS, nets):
        straps.append((array_x + column * UNIT_PITCH + slot, net, column))
# Caps beside the array (CMFB shunts and the Crep trim), each on its own
# bottom plate, as (top plate, bottom plate, side, left edge)
beside = [cap for column in COLUMNS for cap in column.get("caps", [])]
beside += [("rep_p", "vss", TRIM_SIDE), ("rep_n", "vss", TRIM_SIDE)]
x = array_x + array_width + 8000
for k, (plate, bottom, edge) in enumerate(beside):
    beside[k] = (plate, bottom, edge, x)
    x += nm(edge) + 3000

# M4 drops from the array and the shunt caps, as (x, net)
drops = [(x, net) for x, net, _ in straps]
plane_drops = [array_x + column * UNIT_PITCH + 17000 for column in range(ARRAY_COLUMNS + 1)]
drops += [(x, "vss") for x in plane_drops]
for plate, bottom, _, left in beside:
    drops += [(left + 3000, bottom), (left + 8500, plate)]

#------------------------------------------------------------------------------
# Pins, spines and tracks
#------------------------------------------------------------------------------
channels = [[] for _ in ROWS]   # per channel: (x, y in row, net, layer)
for number, row in enumerate(ROWS):
    for x, item in placed[row]:
        channels[number] += item.pins(x)
TOP = len(ROWS) - 1
channel_nets = [{pin[2] for pin in pins} for pins in channels]
channel_nets[TOP] |= {net for _, net in drops}

spans = {}
for number, nets in enumerate(channel_nets):
    for net in nets:
        low, high = spans.get(net, (number, number))
        spans[net] = (min(low, number), max(high, number))
for net in PORTS:
    assert net in spans, f"port {net} reaches no device"
    spans[net] = (-1, spans[net][1])

taken = [(x, len(ROWS) - 1, len(ROWS)) for x, _ in drops]   # (x, low, high) of every M4 line
spines = {}
for net in sorted(spans, key=lambda net: (net not in POWER_NETS, net)):
    low, high = spans[net]
    if low == high:
        continue
    where = [pin[0] for number in range(len(ROWS)) for pin in channels[number] if pin[2] == net]
    where += [x for x, other in drops if other == net]
    start = int(statistics.median(where)) // 100 * 100
    for step in range(4000):
        x = start + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
        if x > 0 and all(abs(x - other) >= SPINE_PITCH or high < olow or low > ohigh for other, olow, ohigh in taken):
            break
    spines[net] = x
    taken.append((x, low, high))

tracks = []   # per channel: {net: (track y offset, x1, x2)}
heights = []
for number, nets in enumerate(channel_nets):
    reach = {}
    for x, _, net, _ in channels[number]:
        reach.setdefault(net, []).append(x)
    if number == TOP:
        for x, net in drops:
            reach.setdefault(net, []).append(x)
    for net in nets:
        if net in spines:
            reach[net].append(spines[net])
    found, offset = {}, CHANNEL_EDGE
    for net in POWER_NETS:
        if net in reach:
            found[net] = (offset + POWER_SLOT // 2 - TRACK_PITCH // 2, 0, core_right)
            offset += POWER_SLOT
    lanes = []
    for net in sorted((net for net in reach if net not in POWER_NETS), key=lambda net: min(reach[net])):
        x1, x2 = min(reach[net]) - 300, max(reach[net]) + 300
        x2 = max(x2, x1 + 900)
        lane = next((k for k, end in enumerate(lanes) if end + 400 < x1), None)
        if lane is None:
            lanes.append(x2)
            lane = len(lanes) - 1
        lanes[lane] = x2
        found[net] = (offset + lane * TRACK_PITCH, x1, x2)
    tracks.append(found)
    heights.append(offset + len(lanes) * TRACK_PITCH + CHANNEL_EDGE)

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
core_bottom = -3000
array_y = y + 12000

#------------------------------------------------------------------------------
# Drawing: rows, taps and wells
#------------------------------------------------------------------------------
for row in ROWS:
    for x, item in placed[row]:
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
# Drawing: stubs, tracks and spines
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
    for net, (offset, x1, x2) in tracks[number].items():
        width = 600 if net in POWER_NETS else 200
        track = channel_y[number] + offset
        rect("metal3", x1, track - width // 2, x2, track + width // 2)

for net, x in spines.items():
    low, high = spans[net]
    ys = [channel_y[number] + tracks[number][net][0] for number in range(max(low, 0), high + 1) if net in tracks[number]]
    bottom = core_bottom if low < 0 else min(ys) - 145
    rect("metal4", x - 100, bottom, x + 100, max(ys) + 145)
    for y in ys:
        via_up("metal3", x, y)

for x, net in drops:
    y = channel_y[TOP] + tracks[TOP][net][0]
    via_up("metal3", x, y)
    rect("metal4", x - 100, y - 145, x + 100, array_y - 9000)

#------------------------------------------------------------------------------
# Drawing: capacitor array
#------------------------------------------------------------------------------
side, columns, rows = nm(UNIT_SIDE), ARRAY_COLUMNS + 2, ARRAY_ROWS + 2
unit = pcell("cmim", w=UNIT_SIDE, l=UNIT_SIDE)
for column in range(columns):
    for row in range(rows):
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

# node straps on TopMetal2, each with a via onto every unit of its node
pad_top = plane[1] - 1200
for x, net, column in straps:
    rows_of_net = [row for row in range(1, rows - 1) if units[column, row] == net]
    for row in rows_of_net:
        square("topvia2", x, array_y + row * UNIT_PITCH + side // 2, 900)
    rect("topmetal2", x - 1000, pad_top - 1900, x + 1000, array_y + max(rows_of_net) * UNIT_PITCH + side // 2 + 1000)
    rect("topmetal1", x - 1000, pad_top - 3000, x + 1000, pad_top)
    square("topvia2", x, pad_top - 950, 900)
    square("topvia1", x, pad_top - 2370, 420)
    rect("metal5", x - 400, pad_top - 4000, x + 400, pad_top - 2060)
    via_up("metal4", x, pad_top - 3700)
    rect("metal4", x - 100, pad_top - 3845, x + 100, pad_top - 3555)

for x in plane_drops:
    via_up("metal4", x, plane[1] + 1000)
    rect("metal4", x - 100, pad_top - 3845, x + 100, plane[1] + 1145)

# caps beside the array
for plate, bottom, edge, x0 in beside:
    place(pcell("cmim", w=edge, l=edge), x0, array_y)
    rect("metal5", x0 - 600, array_y - 3600, x0 + nm(edge) + 600, array_y + nm(edge) + 600)
    via_up("metal4", x0 + 3000, array_y - 2500)
    rect("topmetal1", x0 + 7000, array_y - 5800, x0 + 10000, array_y + 1000)
    square("topvia1", x0 + 8500, array_y - 4900, 420)
    rect("metal5", x0 + 8000, array_y - 6600, x0 + 9000, array_y - 4400)
    via_up("metal4", x0 + 8500, array_y - 6200)
for _, _, _, x0 in beside:
    rect("metal4", x0 + 2900, array_y - 9000, x0 + 3100, array_y - 2000)
    rect("metal4", x0 + 8400, array_y - 9000, x0 + 8600, array_y - 6000)
for x in [x for x, _, _ in straps]:
    rect("metal4", x - 100, array_y - 9000, x + 100, pad_top - 3555)
for x in plane_drops:
    rect("metal4", x - 100, array_y - 9000, x + 100, pad_top - 3555)

#------------------------------------------------------------------------------
# Port labels at the bottom edge
#------------------------------------------------------------------------------
for net in PORTS:
    top.shapes(index["label4"]).insert(pya.Text(net, pya.Trans(spines[net], core_bottom + 300)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ring.py -rd gds=OUT.gds
import sys

import klayout.db as db

sys.path.insert(0, "layout")
from canvas import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL,  # noqa: E402
                    PSD, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Canvas, um)

# SIZES, as in cells/ring.spice
# name: kind, w (um), l (um), ng, PCell rows that share it (parallel copies, each w/rows and ng/rows)
SIZES = {
    "MBN": ("nmos", 20, 0.3, 4, 1),
    "MLEG": ("nmos", 10, 0.3, 2, 1),
    "MBP": ("pmos", 30, 0.3, 6, 1),
    "MPS": ("pmos", 480, 0.3, 96, 4),
    "MPI": ("pmos", 24, 0.13, 5, 1),
    "MNI": ("nmos", 20, 0.18, 4, 1),
    "MNS": ("nmos", 160, 0.3, 32, 2),
    "MSU": ("nmos", 16, 0.13, 4, 1),
    "MS2U": ("nmos", 32, 0.13, 8, 1),
    "MDP": ("pmos", 2, 0.13, 1, 1),
    "MDN": ("nmos", 1, 0.13, 1, 1),
    "MPU": ("pmos", 0.15, 0.6, 1, 1),
    "MP2U": ("pmos", 0.15, 0.3, 1, 1),
}
MIMS = {"CU": (6, 6), "C2U": (8.5, 8.5), "CBN": (24, 24), "CBP": (24, 24)}

# STAGE SLICE
# rows from the bottom: device, gate, source, drain; P, S, U, T, D are the slice's own nodes
# the inverter pair faces across the well edge with the load copy beside it, so the node and
# input risers are short; the starver drains run longer, which the ring does not mind
STAGE_ROWS = [
    ("MNS", "ICTL", "VSS", "S"),
    ("MSU", "B0", "VSS", "U"),
    ("MS2U", "B1", "VSS", "T"),
    "PLATES",
    ("MDN", "N", "VSS", "D"),
    ("MNI", "IN", "S", "N"),
    "WELL",
    ("MPI", "IN", "P", "N"),
    ("MDP", "N", "VRING", "D"),
    ("MPS", "VBP", "VRING", "P", 2),
    "TIE",
    ("MPS", "VBP", "VRING", "P", 2),
]
BIAS_ROWS = [
    ("MBN", "ICTL", "VSS", "ICTL"),
    ("MLEG", "ICTL", "VSS", "VBP"),
    "WELL",
    ("MBP", "VBP", "VRING", "VBP"),
]
# Metal3 risers, x in the slice; bias lines sit between supply risers, stage nodes far apart
RISERS = {"VSS": 1.0, "ICTL": 1.6, "VSS2": 2.2, "VRING": 4.0, "VBP": 4.6, "VRING2": 5.2, "B0": 5.8,
          "B1": 6.4, "U": 7.0, "S": 7.6, "T": 10.0, "P": 10.6, "D": 11.2, "IN": 14.0, "N": 16.0}
# inverter and load devices sit beside the node risers, the rest at the slice's left edge
PLACE = {"MNI": 12.0, "MPI": 12.0, "MDN": 12.0, "MDP": 12.0}
# plate bias row between the switches and the load copy, in a well of its own: the plates' risers
# reach it from the switches and the node's from the MIMs' islands, both a few um. Both devices
# in one row, node strips toward the node riser; their plate buses lie below the node's, each on
# its own level, and the two gate bars one above the other (B0 and B1 both come from the left).
PLATE_DEVICES = [("MP2U", "B1", "T", 12.0, 0.0, -1.0), ("MPU", "B0", "U", 13.75, 0.6, -1.5)]
PLATE_PITCH = 3.1
# band bank over the starvers: MIM, top plate, bottom plate, x in the slice
STAGE_MIMS = [("CU", "N", "U", 1.2), ("C2U", "N", "T", 8.7)]
BIAS_MIMS = [("CBN", "ICTL", "VSS", 0.8, 0), ("CBP", "VRING", "VBP", 0.8, 1)]
BIAS_RISERS = {"VSS": 1.0, "ICTL": 1.6, "VSS2": 2.2, "VRING": 4.0, "VBP": 4.6, "VRING2": 5.2}

# FLOOR PLAN
# folded: the loop visits slice positions 1-3-5-4-2, so no hop spans more than two slices,
# and every node's track is drawn to the same length
ORDER = [None, 1, 5, 2, 4, 3, None, "bias"]


def row_width(name):
    kind, width, length, fingers, rows = SIZES[name]
    return fingers // rows * (length + 0.38) + 0.3


# a slice holds the band bank and the widest device row, about 1 um from the next slice
SLICE = max([18.0] + [PLACE.get(row[0], 0.4) + row_width(row[0]) + 0.9 for row in STAGE_ROWS if row not in ("WELL", "TIE", "PLATES")])
BIAS_WIDTH = 27.0
TRACKS = ["B0", "B1", "VSS", "ICTL", "VSS", "VRING", "VBP", "VRING"]
TRACK = 0.6
NODE_TRACK = 2.0


canvas = Canvas("ring")
layout, top = canvas.layout, canvas.top
rect, label, contacts = canvas.rect, canvas.label, canvas.contacts


def via1(x, y):
    rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(x, y):
    rect(METAL2, x - 0.3, y - 0.125, x + 0.3, y + 0.125)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via3(x, y):
    rect(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rect(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via4(x, y):
    rect(METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


pcells = {}


def pcell(kind, **params):
    key = (kind,) + tuple(sorted(params.items()))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


class Slice:
    def __init__(self, x0, risers):
        self.x0 = x0
        self.risers = risers
        self.reach = {}

    def riser(self, net):
        return self.x0 + self.risers[net]

    def touch(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def land(self, net, y):
        # Metal2 pad at (riser, y), up to the net's Metal3 riser
        x = self.riser(net)
        via2(x, y)
        self.touch(net, y)
        return x

    def mos(self, name, gate, source, drain, y0, copies=None):
        kind, width, length, fingers, rows = SIZES[name]
        assert fingers % rows == 0, name
        finger = width / fingers
        cell = pcell(kind, w="%gu" % (width / rows), l="%gu" % length, ng="%d" % (fingers // rows))
        metal1 = layout.layer(*METAL1)
        # source and drain strips as the PCell drew them
        boxes = [shape.bbox() for shape in cell.shapes(metal1).each()]
        strips = sorted(set(round(box.center().x * layout.dbu, 3) for box in boxes
                            if box.height() * layout.dbu > finger - 0.01))
        left = self.x0 + PLACE.get(name, 0.4)
        for row in range(copies or rows):
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(left), um(y0))))

            # gate: poly bar over the finger ends, contacted at every finger
            gates = [left + (a + b) / 2 for a, b in zip(strips, strips[1:])]
            end = max(length / 2, 0.15)
            rect(GATPOLY, gates[0] - end, y0 + finger + 0.17, gates[-1] + end, y0 + finger + 0.49)
            for x in gates:
                rect(CONT, x - 0.08, y0 + finger + 0.25, x + 0.08, y0 + finger + 0.41)
            gate_x = self.riser(gate)
            bar = (min(gates[0], gate_x) - 0.2, max(gates[-1], gate_x) + 0.2)
            rect(METAL1, bar[0], y0 + finger + 0.2, bar[1], y0 + finger + 0.46)
            rect(VIA1, gate_x - 0.095, y0 + finger + 0.235, gate_x + 0.095, y0 + finger + 0.425)
            self.land(gate, y0 + finger + 0.33)

            # source and drain strips down to their own Metal2 bus
            for parity, net, bus in ((0, source, y0 - 1.0), (1, drain, y0 - 0.5)):
                xs = [left + x for x in strips[parity::2]]
                for x in xs:
                    rect(METAL1, x - 0.08, bus, x + 0.08, y0)
                    via1(x, bus)
                riser = self.riser(net)
                rect(METAL2, min(xs + [riser]) - 0.2, bus - 0.1, max(xs + [riser]) + 0.2, bus + 0.1)
                self.land(net, bus)
            y0 += finger + 2.0
        return y0

    def plates(self, y0, nets):
        # the two plate bias PMOS, W = 0.15 um: node strip right, plate strip left. The PCell's
        # contact heads stand 0.3 um tall, so each gate is contacted above them on a poly neck.
        # Their well spans the slice, tied to VRING at the slice's left edge.
        rect(NWELL, self.x0, y0 - 0.6, self.x0 + SLICE, y0 + 0.9)
        rect(ACTIV, self.x0 + 0.6, y0, self.x0 + 3.4, y0 + 0.3)
        contacts(self.x0 + 0.6, self.x0 + 3.4, y0 + 0.15)
        rect(METAL1, self.x0 + 0.6, y0, self.riser("VRING") + 0.2, y0 + 0.3)
        via1(self.riser("VRING"), y0 + 0.15)
        self.land("VRING", y0 + 0.15)
        for name, gate, plate, x, lift, bus in PLATE_DEVICES:
            kind, width, length, fingers, rows = SIZES[name]
            node = "N"
            if nets is not None:
                gate, plate, node = nets(kind, gate), nets(kind, plate), nets(kind, node)
            left = self.x0 + x
            cell = pcell(kind, w="%gu" % width, l="%gu" % length, ng="1")
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(left), um(y0))))
            activ = length + 0.74
            strips = (left + 0.15, left + activ - 0.15)
            middle = left + activ / 2
            half = max(length / 2, 0.15)
            head = y0 + 0.3 + lift
            rect(GATPOLY, middle - half, y0 + width + 0.17, middle + half, head + 0.49)
            rect(CONT, middle - 0.08, head + 0.25, middle + 0.08, head + 0.41)
            gate_x = self.riser(gate)
            rect(METAL1, min(middle, gate_x) - 0.2, head + 0.2, max(middle, gate_x) + 0.2, head + 0.46)
            rect(VIA1, gate_x - 0.095, head + 0.235, gate_x + 0.095, head + 0.425)
            self.land(gate, head + 0.33)
            for strip, net, level in ((strips[0], plate, bus), (strips[1], node, -0.5)):
                rect(METAL1, strip - 0.08, y0 + level, strip + 0.08, y0 + 0.1)
                via1(strip, y0 + level)
                riser = self.riser(net)
                rect(METAL2, min(strip, riser) - 0.2, y0 + level - 0.1, max(strip, riser) + 0.2, y0 + level + 0.1)
                self.land(net, y0 + level)

    def mim(self, name, top_net, bottom_net, x, y, above=False):
        width, length = MIMS[name]
        x += self.x0
        top.insert(db.CellInstArray(pcell("cmim", w="%gu" % width, l="%gu" % length).cell_index(),
                                    db.Trans(um(x), um(y))))

        # bottom plate: a Metal5 tab below the plate, down to the net's riser
        riser = self.riser(bottom_net)
        rect(METAL5, riser - 0.3, y - 1.4, riser + 0.3, y - 0.5)
        via4(riser, y - 1.1)
        via3(riser, y - 1.1)
        self.touch(bottom_net, y - 1.1)

        # top plate: TopMetal1 out to a Metal5 island over the net's riser
        riser = self.riser(top_net)
        if above:
            # island above the plate's top edge
            high = y + length
            island = high + 3.2
            rect(TOPMETAL1, riser - 0.82, high - 1.0, riser + 0.82, island + 0.82)
            rect(TOPMETAL1, x + 0.11, y + 0.11, x + width - 0.11, high - 0.11)
            rect(TOPMETAL1, min(x + 0.11, riser - 0.82), high - 1.75, max(x + width - 0.11, riser + 0.82), high - 0.11)
            rect(METAL5, riser - 0.5, island - 0.5, riser + 0.5, island + 1.2)
            rect(TOPVIA1, riser - 0.21, island - 0.21, riser + 0.21, island + 0.21)
            via4(riser, island + 0.85)
            via3(riser, island + 0.85)
            self.touch(top_net, island + 0.85)
            return
        island = y - 3.2
        rect(TOPMETAL1, riser - 0.82, island - 0.82, riser + 0.82, y + 1.0)
        rect(TOPMETAL1, x + 0.11, y + 0.11, x + width - 0.11, y + length - 0.11)
        rect(TOPMETAL1, min(x + 0.11, riser - 0.82), y + 0.11, max(x + width - 0.11, riser + 0.82), y + 1.75)
        rect(METAL5, riser - 0.5, island - 1.2, riser + 0.5, island + 0.5)
        rect(TOPVIA1, riser - 0.21, island - 0.21, riser + 0.21, island + 0.21)
        via4(riser, island - 0.85)
        via3(riser, island - 0.85)
        self.touch(top_net, island - 0.85)


def rows_height(rows):
    y = 2.3
    for row in rows:
        if row == "WELL":
            y += 4.0
            continue
        if row == "TIE":
            y += 1.8
            continue
        if row == "PLATES":
            y += PLATE_PITCH
            continue
        kind, width, length, fingers, copies = SIZES[row[0]]
        y += (row[4] if len(row) > 4 else copies) * (width / fingers + 2.0)
    return y


HEIGHT = max(rows_height(STAGE_ROWS), rows_height(BIAS_ROWS)) + 1.5
WIDTH = SLICE * (len(ORDER) - 1) + BIAS_WIDTH
Y_TRACKS = HEIGHT + 1.6


def draw_rows(part, rows, nets):
    y = 2.3
    for row in rows:
        if row == "WELL":
            y = WELL_BOTTOM + 2.7
            continue
        if row == "TIE":
            y = MID_TIE + 2.4
            continue
        if row == "PLATES":
            part.plates(y + 0.3, nets)
            y += PLATE_PITCH
            continue
        name, gate, source, drain = row[:4]
        if nets is not None:
            kind = SIZES[name][0]
            gate, source, drain = nets(kind, gate), nets(kind, source), nets(kind, drain)
        if name in ("MDN", "MDP") and part.stage == 5:
            # the level shifter's input is stage 5's load; slot left empty
            kind, width, length, fingers, copies = SIZES[name]
            y += copies * (width / fingers + 2.0)
            continue
        y = part.mos(name, gate, source, drain, y, row[4] if len(row) > 4 else None)
    return y


# TIES AND WELL
def ptap(y):
    rect(ACTIV, 0.3, y + 0.1, WIDTH - 0.3, y + 0.7)
    rect(PSD, 0.2, y, WIDTH - 0.2, y + 0.8)
    contacts(0.3, WIDTH - 0.3, y + 0.4)
    rect(METAL1, 0.3, y + 0.1, WIDTH - 0.3, y + 0.7)


WELL_BOTTOM = rows_height(STAGE_ROWS[:STAGE_ROWS.index("WELL")]) + 1.3
ptap(0.0)
ptap(WELL_BOTTOM - 2.2)
rect(NWELL, 0.0, WELL_BOTTOM, WIDTH, HEIGHT + 0.6)
# well ties at both ends of the well, so every PMOS is within LU.a of one
# and one between the PMOS starver rows, which are too tall for two
MID_TIE = rows_height(STAGE_ROWS[:STAGE_ROWS.index("TIE")]) - 0.6
for y in (WELL_BOTTOM + 0.3, MID_TIE, HEIGHT - 0.6):
    rect(ACTIV, 0.3, y, WIDTH - 0.3, y + 0.6)
    contacts(0.3, WIDTH - 0.3, y + 0.3)
    rect(METAL1, 0.3, y, WIDTH - 0.3, y + 0.6)
label(METAL1, "VSS", 0.3, 0.1, 2.3, 0.7)
label(METAL1, "VRING", 0.3, HEIGHT - 0.6, 2.3, HEIGHT)
supply_rows = {"VSS": [0.4, WELL_BOTTOM - 1.8], "VRING": [WELL_BOTTOM + 0.6, MID_TIE + 0.3, HEIGHT - 0.3]}

# SLICES
track_y = {}
for index, name in enumerate(TRACKS):
    track_y.setdefault(name, []).append(Y_TRACKS + index * TRACK)
# node tracks cross the slices at mid-height, which halves the node risers
Y_NODES = WELL_BOTTOM - 2.6
# band MIMs under the load copy, tops aligned; their islands land on the node riser at the
# load copy's gate, so the riser goes no lower than it
MIM_TOP = rows_height(STAGE_ROWS[:STAGE_ROWS.index(("MDN", "N", "VSS", "D")) + 1]) - 5.5
# node tracks on Metal5, minimum width, above the risers and far from the substrate
NODES = ["N%d" % stage for stage in range(1, 6)]
for stage in range(1, 6):
    track_y["N%d" % stage] = [Y_NODES + (stage - 1) * NODE_TRACK]
for index, stage in enumerate(ORDER):
    x0 = index * SLICE
    part = Slice(x0, BIAS_RISERS if stage == "bias" else RISERS)
    part.stage = stage
    if stage == "bias":
        draw_rows(part, BIAS_ROWS, None)
        for name, top_net, bottom_net, x, level in BIAS_MIMS:
            part.mim(name, top_net, bottom_net, x + 0.6, 5.0 + level * 30.0)
        own = {}
    elif stage is None:
        # dummy slice: the same devices and MIMs, every terminal on VSS or, in the well, VRING
        draw_rows(part, STAGE_ROWS, lambda kind, net: "VSS" if kind == "nmos" else "VRING")
        for name, top_net, bottom_net, x in STAGE_MIMS:
            part.mim(name, top_net, bottom_net, x, MIM_TOP - MIMS[name][1], True)
        for net in ("N", "U", "T"):
            via1(part.riser(net), 0.4)
            part.land(net, 0.4)
        own = {}
    else:
        draw_rows(part, STAGE_ROWS, None)
        for name, top_net, bottom_net, x in STAGE_MIMS:
            part.mim(name, top_net, bottom_net, x, MIM_TOP - MIMS[name][1], True)
        previous = {1: 5, 2: 1, 3: 2, 4: 3, 5: 4}[stage]
        own = {"N": "N%d" % stage, "IN": "N%d" % previous}

    # supplies: both risers of each on the tie rows
    for net in ("VSS", "VRING"):
        for riser in (net, net + "2"):
            if riser in part.risers:
                for y in supply_rows[net]:
                    via1(part.riser(riser), y)
                    part.land(riser, y)

    # risers, up to their full-width tracks where the net leaves the slice
    for net, (low, high) in part.reach.items():
        x = part.riser(net)
        globalname = own.get(net, net.rstrip("2"))
        for y in track_y.get(globalname, []):
            via3(x, y)
            if globalname in NODES:
                via4(x, y)
                rect(METAL5, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            high = max(high, y)
        rect(METAL3, x - 0.1, low - 0.145, x + 0.1, high + 0.145)

# TRACKS
for name, ys in track_y.items():
    if not name.startswith("N"):
        for y in ys:
            rect(METAL4, 0.3, y - 0.15, WIDTH - 0.3, y + 0.15)

# node tracks, each padded past its far end to the longest hop
hops = {}
for stage in range(1, 6):
    following = stage % 5 + 1
    ends = [ORDER.index(stage) * SLICE + RISERS["N"], ORDER.index(following) * SLICE + RISERS["IN"]]
    hops[stage] = (min(ends), max(ends))
longest = max(high - low for low, high in hops.values())
for stage, (low, high) in hops.items():
    pad = longest - (high - low)
    if high + pad > WIDTH - 0.5:
        low -= pad
    else:
        high += pad
    y = track_y["N%d" % stage][0]
    rect(METAL5, low - 0.2, y - 0.1, high + 0.2, y + 0.1)
    if stage == 5:
        label(METAL5, "RO", low - 0.2, y - 0.1, low + 0.8, y + 0.1)
ports = {"ICTL": "ICTL", "B0": "B0", "B1": "B1"}
for name, port in ports.items():
    y = track_y[name][0]
    label(METAL4, port, 0.3, y - 0.15, 1.3, y + 0.15)

layout.write(gds)

# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lshift.py -rd gds=OUT.gds
import sys

import klayout.db as db

sys.path.insert(0, "layout")
from canvas import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1,  # noqa: E402
                    VIA2, Canvas, um)

# DEVICES
# name, kind, column, width (um), length (um), left strip net, right strip net, gate net
DEVICES = [
    ("MSQN", "nmos", 0, 1, 0.13, "VSS", "A", "RO"),
    ("MSQP", "pmos", 0, 2, 0.13, "VRING", "A", "RO"),
    ("MCN", "nmos", 1, 2, 0.13, "VSS", "AB", "A"),
    ("MCP", "pmos", 1, 4, 0.13, "VRING", "AB", "A"),
    ("MLN1", "nmos", 2, 4, 0.13, "VSS", "X", "AB"),
    ("MLN2", "nmos", 3, 4, 0.13, "VSS", "Y", "A"),
    ("MLP1", "pmos", 4, 1, 0.13, "VDD", "X", "Y"),
    ("MLP2", "pmos", 5, 1, 0.13, "VDD", "Y", "X"),
    ("MGN1", "nmos", 6, 4, 0.13, "M", "G", "X"),
    ("MGP1", "pmos", 6, 1.5, 0.13, "VDD", "G", "X"),
    ("MGN2", "nmos", 7, 4, 0.13, "VSS", "M", "EN"),
    ("MGP2", "pmos", 7, 1, 0.13, "VDD", "G", "EN"),
    ("MON", "nmos", 8, 2, 0.13, "VSS", "OUT", "G"),
    ("MOP", "pmos", 8, 4, 0.13, "VDD", "OUT", "G"),
]

# PLAN
# columns 0 and 1 sit in the VRING well, the rest in the VDD well
COLUMN_X = [1.0, 3.0, 7.0, 9.0, 11.0, 13.0, 15.0, 17.0, 19.0]
WIDTH = 21.0
TRACK = 0.5
BOTTOM_TRACKS = ["M", "OUT", "G", "Y", "X", "AB", "A"]
MIDDLE_TRACKS = ["RO", "A", "AB", "Y", "X", "EN", "G"]
TOP_TRACKS = ["A", "AB", "X", "Y", "G", "OUT"]
RISERS = {"A": 5.2, "AB": 8.4, "Y": 10.4, "X": 12.4, "G": 16.4, "OUT": 20.4}  # Metal3, between channels
VRING_WELL = (0.2, 4.6)
VDD_WELL = (6.6, WIDTH - 0.2)

Y_VSS = 0.0
Y_BOTTOM = 1.5
Y_NMOS_TOP = Y_BOTTOM + len(BOTTOM_TRACKS) * TRACK + 4.5
Y_MIDDLE = Y_NMOS_TOP + 1.2
Y_PMOS_BOTTOM = Y_MIDDLE + len(MIDDLE_TRACKS) * TRACK + 0.7
Y_TOP = Y_PMOS_BOTTOM + 4.0 + 0.8
Y_RAIL = Y_TOP + len(TOP_TRACKS) * TRACK + 0.4


canvas = Canvas("lshift")
layout, top = canvas.layout, canvas.top
rect, label, contacts = canvas.rect, canvas.label, canvas.contacts


def via1(x, y):
    rect(METAL1, x - 0.125, y - 0.145, x + 0.125, y + 0.145)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    rect(METAL2, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def track_y(tracks, first, net):
    return first + tracks.index(net) * TRACK


def device_cell(kind, width, length):
    return layout.create_cell(kind, "SG13_dev", {"w": "%gu" % width, "l": "%gu" % length, "ng": "1"})


# SUBSTRATE TIE AND VSS RAIL
rect(ACTIV, 0.2, Y_VSS + 0.1, WIDTH - 0.2, Y_VSS + 0.7)
rect(PSD, 0.1, Y_VSS, WIDTH - 0.1, Y_VSS + 0.8)
contacts(0.2, WIDTH - 0.2, Y_VSS + 0.4)
rect(METAL1, 0.2, Y_VSS + 0.1, WIDTH - 0.2, Y_VSS + 0.7)
label(METAL1, "VSS", 0.2, Y_VSS + 0.1, 2.0, Y_VSS + 0.7)

# WELLS, WELL TIES AND RAILS
for (x0, x1), net in ((VRING_WELL, "VRING"), (VDD_WELL, "VDD")):
    rect(NWELL, x0, Y_PMOS_BOTTOM - 0.6, x1, Y_RAIL + 1.0)
    rect(ACTIV, x0 + 0.4, Y_RAIL + 0.1, x1 - 0.4, Y_RAIL + 0.7)
    contacts(x0 + 0.4, x1 - 0.4, Y_RAIL + 0.4)
    rect(METAL1, x0 + 0.4, Y_RAIL + 0.1, x1 - 0.4, Y_RAIL + 0.7)
    label(METAL1, net, x0 + 0.4, Y_RAIL + 0.1, x0 + 2.0, Y_RAIL + 0.7)

# TRANSISTORS
# Source and drain strips run away from the middle channel to their own channel; the gate
# is contacted at the end facing the middle channel, where all gate nets have tracks.
taps = {}
for name, kind, column, width, length, left, right, gate in DEVICES:
    x = COLUMN_X[column]
    nmos = kind == "nmos"
    y0 = Y_NMOS_TOP - width if nmos else Y_PMOS_BOTTOM
    top.insert(db.CellInstArray(device_cell(kind, width, length).cell_index(), db.Trans(um(x), um(y0))))

    for strip_x, net in ((x + 0.15, left), (x + 0.66, right)):
        if nmos:
            end = Y_VSS + 0.4 if net == "VSS" else track_y(BOTTOM_TRACKS, Y_BOTTOM, net)
            rect(METAL1, strip_x - 0.08, end, strip_x + 0.08, y0)
        else:
            end = Y_RAIL + 0.4 if net in ("VDD", "VRING") else track_y(TOP_TRACKS, Y_TOP, net)
            rect(METAL1, strip_x - 0.08, y0 + width, strip_x + 0.08, end)
        if net not in ("VSS", "VDD", "VRING"):
            via1(strip_x, end)
            taps.setdefault(("bottom" if nmos else "top", net), []).append(strip_x)

    gate_x = x + 0.15 + 0.255
    edge = y0 + width if nmos else y0
    out = 1 if nmos else -1
    rect(GATPOLY, gate_x - length / 2, edge, gate_x + length / 2, edge + out * 0.25)
    rect(GATPOLY, gate_x - 0.15, edge + out * 0.2, gate_x + 0.15, edge + out * 0.51)
    rect(CONT, gate_x - 0.08, edge + out * 0.275, gate_x + 0.08, edge + out * 0.435)
    rect(METAL1, gate_x - 0.155, edge + out * 0.2, gate_x + 0.155, edge + out * 0.51)
    gate_y = track_y(MIDDLE_TRACKS, Y_MIDDLE, gate)
    rect(METAL1, gate_x - 0.1, edge + out * 0.3, gate_x + 0.1, gate_y)
    via1(gate_x, gate_y)
    taps.setdefault(("middle", gate), []).append(gate_x)

# CHANNELS
# one Metal2 track a net in each channel, joined across channels by Metal3 risers
channels = {"bottom": (BOTTOM_TRACKS, Y_BOTTOM), "middle": (MIDDLE_TRACKS, Y_MIDDLE), "top": (TOP_TRACKS, Y_TOP)}
ports = {("middle", "RO"): 0.2, ("middle", "EN"): 0.2, ("bottom", "OUT"): WIDTH - 0.2}
for (channel, net), xs in taps.items():
    tracks, first = channels[channel]
    y = track_y(tracks, first, net)
    span = list(xs)
    if net in RISERS:
        span.append(RISERS[net])
        via2(RISERS[net], y)
    if (channel, net) in ports:
        span.append(ports[channel, net])
    rect(METAL2, min(span) - 0.145, y - 0.1, max(span) + 0.145, y + 0.1)
    if (channel, net) in ports:
        x = ports[channel, net]
        label(METAL2, net, x - 0.145, y - 0.1, x + 0.145, y + 0.1)

for net, x in RISERS.items():
    ys = [track_y(tracks, first, net) for channel, (tracks, first) in channels.items() if (channel, net) in taps]
    rect(METAL3, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)

layout.write(gds)

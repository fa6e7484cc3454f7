# ------------------------------------------------------------------------------
# input_mux.py    test-mode input multiplexer layout in klayout.db
# ------------------------------------------------------------------------------
# The NMOS row has its gates below and the PMOS row its gates above, so both
# meet in one source/drain channel. There each NMOS strip lies under the
# PMOS strip of the same net, and the two join in one met1 stub. The sensor
# gate (vbe) is the mirror image of the force gate (vforce) about x = 0, so
# both reach vin through the same two strips and the same short track. The
# tm inverter sits on the force side.

import sys

from sky130 import EDGE_GAP, GATE_GAP, PITCH, RAIL_GAP, SD, TRACK, Canvas, Wiring

canvas = Canvas("input_mux")
box, label, via1 = canvas.box, canvas.label, canvas.via1

# ==============================================================================
# Wiring
# ==============================================================================

wiring = Wiring(canvas)
tracks, rails, stub = wiring.tracks, wiring.rails, wiring.stub


def row(kind, edge, up, devices, sd_level, gate_level):
    """Single fingers (xc, w, gate, left, right) of l = 0.15 with their
    source/drain edge at edge, under one implant; returns the x extent."""
    x1 = x2 = None
    for xc, w, gate, left, right in devices:
        x0 = xc - 0.075 - SD
        _, strips, heads = canvas.fingers(x0, edge, up, w, 0.15, [gate], [left, right])
        for net, x, y_end in strips:
            stub(net, x, y_end, sd_level[net])
        for net, x, y_end in heads:
            stub(net, x, y_end, gate_level[net])
        x1 = x0 if x1 is None else min(x1, x0)
        x2 = x0 + 0.15 + 2 * SD if x2 is None else max(x2, x0 + 0.15 + 2 * SD)
    wide = max(d[1] for d in devices)
    far = edge + wide if up else edge - wide
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, min(edge, far) - 0.125,
        x2 + 0.125, max(edge, far) + 0.125)
    return x1, x2


# ==============================================================================
# Rows
# ==============================================================================
# Strips of l = 0.15 fingers lie 0.22 um either side of the gate. The
# inverter's PMOS is offset by one strip pitch from its NMOS, so that tmb is
# the strip they share.

GATE_OFFSET = 0.5     # each gate's centre from the axis
INVERTER_X = 1.5      # inverter NMOS centre

vss_y = 0.0
rails[("vss", vss_y)] = ["p", -1.2, INVERTER_X + 0.9]
gate_n = {"tm": vss_y + RAIL_GAP, "tmb": vss_y + RAIL_GAP + PITCH}
edge_n = gate_n["tmb"] + GATE_GAP + 2.0
middle = {net: edge_n + EDGE_GAP + k * PITCH
          for k, net in enumerate(["vss", "vbe", "vin", "vforce", "tmb", "vdd"])}
edge_p = max(middle.values()) + EDGE_GAP
gate_p = {"tmb": edge_p + 2.0 + GATE_GAP, "tm": edge_p + 2.0 + GATE_GAP + PITCH}
vdd_y = gate_p["tm"] + RAIL_GAP
rails[("vdd", vdd_y)] = ["n", -1.2, INVERTER_X + 0.44 + 0.9]

n_x1, n_x2 = row("n", edge_n, False,
                 [(-GATE_OFFSET, 2.0, "tmb", "vbe", "vin"),       # xsenn
                  (GATE_OFFSET, 2.0, "tm", "vin", "vforce"),      # xforn
                  (INVERTER_X, 0.42, "tm", "vss", "tmb")],        # xinvn
                 middle, gate_n)
p_x1, p_x2 = row("p", edge_p, True,
                 [(-GATE_OFFSET, 2.0, "tm", "vbe", "vin"),        # xsenp
                  (GATE_OFFSET, 2.0, "tmb", "vin", "vforce"),     # xforp
                  (INVERTER_X + 0.44, 0.84, "tm", "tmb", "vdd")], # xinvp
                 middle, gate_p)

# ==============================================================================
# Side columns
# ==============================================================================

LEFT = ["tm"]
RIGHT = ["tmb", "vss", "vdd"]
inner_left = min(x1 for tap, x1, x2 in rails.values()) - 0.6
inner_right = max(x2 for tap, x1, x2 in rails.values()) + 0.6
columns = {net: inner_left - k * 0.4 for k, net in enumerate(LEFT)}
columns.update({net: inner_right + k * 0.4 for k, net in enumerate(RIGHT)})

levels_of = wiring.levels_of
for net, x in columns.items():
    wiring.join(net, x)

# vbe and vforce leave at the two sides, at equal length from the axis
edge_x = max(-min(columns.values()), max(columns.values())) + 0.3
tracks[("vbe", middle["vbe"])].add(-edge_x)
tracks[("vforce", middle["vforce"])].add(edge_x)

# ==============================================================================
# Tracks, rails and well
# ==============================================================================

wiring.draw_rails()
wiring.draw_tracks(TRACK)

box("nwell", -1.6, edge_p - 0.6, INVERTER_X + 0.44 + 1.3, vdd_y + 0.6)

# ==============================================================================
# Ports
# ==============================================================================

for net in ["vdd", "vss", "tm"]:
    levels = levels_of(net)
    label("met1", net, columns[net], (levels[0] + levels[-1]) / 2)
label("met2", "vbe", -edge_x, middle["vbe"])
label("met2", "vforce", edge_x, middle["vforce"])
label("met2", "vin", 0.0, middle["vin"])

canvas.write(*sys.argv[1:3])

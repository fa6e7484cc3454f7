# ------------------------------------------------------------------------------
# reference.py    beta-multiplier reference layout in klayout.db
# ------------------------------------------------------------------------------
# Every horizontal wire is met2 and every vertical one met1, as in the
# comparator. The rows from the bottom are the bias and start-up NMOS, the
# 1:4 pair under its cascodes, the PMOS mirror under its cascodes, and the
# start-up and power-down PMOS. A pair row and its cascode row share one
# channel on their source/drain side, where each cascode's source strip
# lies over its unit's drain strip. Nets that reach more than one channel
# are joined by met1 columns at the sides.

import sys

from sky130 import EDGE_GAP, GATE_GAP, PITCH, RAIL_GAP, SD, STRIP, TRACK, Canvas, Wiring

canvas = Canvas("reference")
box, square, label, via1 = canvas.box, canvas.square, canvas.label, canvas.via1

# ==============================================================================
# Wiring
# ==============================================================================

wiring = Wiring(canvas)
tracks, rails, stub = wiring.tracks, wiring.rails, wiring.stub


def channel(first, nets):
    """Track levels from first upwards, one net a level."""
    return {net: first + k * PITCH for k, net in enumerate(nets)}


def add_rail(net, tap, y, x1=float("inf"), x2=float("-inf")):
    """Register a rail, or widen it; a rail is declared before the stubs
    that end on it."""
    old = rails.setdefault((net, y), [tap, x1, x2])
    old[1], old[2] = min(old[1], x1), max(old[2], x2)


# ==============================================================================
# Devices
# ==============================================================================

def device(xc, edge, up, w, l, gates, diffs, sd_level, gate_level):
    """Fingers centred at xc that share diffusion; returns the diffusion's
    x extent. Strips of nets with no level (inner nodes of a stack) stay
    local."""
    length = len(gates) * l + (len(gates) + 1) * SD
    x0 = xc - length / 2
    _, strips, heads = canvas.fingers(x0, edge, up, w, l, gates, diffs)
    for net, x, y_end in strips:
        if net in sd_level:
            stub(net, x, y_end, sd_level[net])
        else:
            middle = edge + (w / 2 if up else -w / 2)
            box("met1", x - STRIP / 2, middle - 0.2, x + STRIP / 2, middle + 0.2)
    for net, x, y_end in heads:
        stub(net, x, y_end, gate_level[net])
    return x0, x0 + length


def row(kind, edge, up, devices, sd_level, gate_level):
    """Devices (xc, w, l, gates, diffs) with their source/drain edge at
    edge, under one implant; returns the row's x extent."""
    spans = [device(xc, edge, up, w, l, gates, diffs, sd_level, gate_level)
             for xc, w, l, gates, diffs in devices]
    x1, x2 = min(s[0] for s in spans), max(s[1] for s in spans)
    wide = max(d[1] for d in devices)
    far = edge + wide if up else edge - wide
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, min(edge, far) - 0.125,
        x2 + 0.125, max(edge, far) + 0.125)
    return x1, x2


def sequence(parts, gap):
    """Centres of parts of the given lengths laid left to right with a gap,
    the whole centred on x = 0."""
    total = sum(parts) + gap * (len(parts) - 1)
    centres, x = [], -total / 2
    for length in parts:
        centres.append(x + length / 2)
        x += length + gap
    return centres


def length_of(l, fingers=1):
    return fingers * l + (fingers + 1) * SD


# ==============================================================================
# Bias, start-up and power-down NMOS
# ==============================================================================
# xbn, xcna and xcnb share one diffusion: ncas | vss | pcas | vss.

vss_a = 0.0
sd_ns = channel(vss_a + RAIL_GAP, ["ncas", "pcas", "su", "pbias", "sleg", "enb", "ngate"])
sd_ns["vss"] = vss_a
add_rail("vss", "p", vss_a)
edge_ns = max(sd_ns.values()) + EDGE_GAP
gate_ns = channel(edge_ns + 2.0 + GATE_GAP, ["ncas", "ngate", "su", "en", "enb"])

small_n = [(0.42, 16,  ["ncas"] * 3, ["ncas", "vss", "pcas", "vss"]),   # xbn, xcna, xcnb
           (2.0,  2,   ["ngate"], ["su", "vss"]),                       # xsdn
           (2.0,  1,   ["su"],    ["pbias", "sleg"]),                   # xsin
           (2.0,  0.5, ["en"],    ["sleg", "vss"]),                     # xsen
           (0.42, 0.5, ["en"],    ["enb", "vss"]),                      # xenn
           (0.42, 1,   ["enb"],   ["ngate", "vss"]),                    # xpdn
           (0.42, 1,   ["enb"],   ["ncas", "vss"]),                     # xpdk
           (0.42, 1,   ["enb"],   ["su", "vss"])]                       # xpds
centres = sequence([length_of(l, len(g)) for w, l, g, d in small_n], 0.7)
ns_x1, ns_x2 = row("n", edge_ns, True,
                   [(xc, *entry) for xc, entry in zip(centres, small_n)], sd_ns, gate_ns)
add_rail("vss", "p", vss_a, ns_x1 - 0.6, ns_x2 + 0.6)

# ==============================================================================
# NMOS pair 1:4 and its cascodes
# ==============================================================================
# One row of the pair, D B B A B B D, so that A (xn1) lies at the centre of
# the four B units (xn2a..d); dummies are off and tied to vss. The cascodes
# sit in the same order in the row above, each source strip over its unit's
# drain strip.

N_PITCH = 3.2
N_ORDER = ["D", "B", "B", "A", "B", "B", "D"]
PAIR = {"A": ("d1", "vss"), "B": ("d2", "nres"), "D": ("vss", "vss")}
CASCODE_OUT = {"A": "ngate", "B": "pbias", "D": "vss"}

vss_m = max(gate_ns.values()) + RAIL_GAP
gate_n1 = {"ngate": vss_m + RAIL_GAP, "vss": vss_m}
edge_n1 = gate_n1["ngate"] + GATE_GAP + 8.0
sd_n12 = channel(edge_n1 + EDGE_GAP, ["vss", "nres", "d1", "d2", "ngate", "pbias"])
edge_n2 = max(sd_n12.values()) + EDGE_GAP
gate_n2 = {"ncas": edge_n2 + 8.0 + GATE_GAP}
vss_b = gate_n2["ncas"] + RAIL_GAP
gate_n2["vss"] = vss_b
add_rail("vss", "p", vss_m)
add_rail("vss", "p", vss_b)

pair, cascodes = [], []
for k, unit in enumerate(N_ORDER):
    xc = (k - 3) * N_PITCH
    drain, source = PAIR[unit]
    gate = "vss" if unit == "D" else "ngate"
    pair.append((xc, 8.0, 2, [gate], [source, drain]))
    cascodes.append((xc + 0.5, 8.0, 1, ["vss" if unit == "D" else "ncas"],
                     [CASCODE_OUT[unit], drain]))
n1_x1, n1_x2 = row("n", edge_n1, False, pair, sd_n12, gate_n1)
n2_x1, n2_x2 = row("n", edge_n2, True, cascodes, sd_n12, gate_n2)
add_rail("vss", "p", vss_m, min(ns_x1, n1_x1) - 0.6, max(ns_x2, n1_x2) + 0.6)
add_rail("vss", "p", vss_b, n2_x1 - 0.6, n2_x2 + 0.6)

# ==============================================================================
# Source resistor
# ==============================================================================
# Five segments of 9.2 um in series, linked on li at alternate ends, beside
# the pair, each the kit's res_high_po 0.35 as Magic's device generator draws
# it.

SEGMENTS = 5
SEG_L = 9.2
SEG_W = 0.35
SEG_PITCH = 0.83
HEAD = 2.08    # poly beyond the body at each end, holding the slot contact

res_x0 = n1_x2 + 2.0
res_y0 = (vss_m + vss_b) / 2 - SEG_L / 2 - HEAD
res_y1 = res_y0 + SEG_L + 2 * HEAD
lefts = [res_x0 + k * SEG_PITCH for k in range(SEGMENTS)]
for x in lefts:
    box("poly", x, res_y0, x + SEG_W, res_y1)
    box("polyres", x, res_y0 + HEAD, x + SEG_W, res_y1 - HEAD)
    box("npc", x - 0.095, res_y0 - 0.095, x + SEG_W + 0.095, res_y1 + 0.095)
    for y in (res_y0 + 0.08, res_y1 - 2.08):
        box("licon", x + 0.08, y, x + 0.27, y + 2.0)
    box("li", x, res_y0, x + SEG_W, res_y0 + 2.16)
    box("li", x, res_y1 - 2.16, x + SEG_W, res_y1)
box("psdm", lefts[0] - 0.11, res_y0 - 0.11, lefts[-1] + SEG_W + 0.11, res_y1 + 0.11)
box("rpm", lefts[0] - 0.46, res_y0 - 0.2, lefts[-1] + SEG_W + 0.46, res_y1 + 0.2)

# links at alternate ends: top, bottom, top, bottom
for k in range(SEGMENTS - 1):
    y = res_y1 - 0.5 if k % 2 == 0 else res_y0
    box("li", lefts[k], y, lefts[k + 1] + SEG_W, y + 0.5)

# terminals: nres at the first segment's bottom, vss at the last one's top
for x, y_head, net in ((lefts[0], res_y0, "nres"), (lefts[-1], res_y1 - 2.16, "vss")):
    xc = x + SEG_W / 2
    for k in range(6):
        square("mcon", xc, y_head + 0.18 + k * 0.36, 0.17)
    box("met1", x + 0.045, y_head + 0.03, x + 0.305, y_head + 2.13)
    stub(net, xc, y_head + 1.0, sd_n12[net])

# ==============================================================================
# PMOS mirror 1:1 and its cascodes
# ==============================================================================
# A (xp1, diode side) and B (xp2) alternate and mirror about the centre,
# A B A B A | B A B A B, between dummies. xbp, one more mirror finger, sits
# beside them inside the right dummy, and the switch replicas xps1 and xps2
# lie outside, each as two fingers of 8.4. Every unit has its source on
# the left, so the two sides see the same layout.

P_PITCH = 5.2
P_ORDER = ["A", "B", "A", "B", "A", "B", "A", "B", "A", "B"]
MIRROR = {"A": ("sp1", "a1", "pbias"), "B": ("sp2", "a2", "ngate")}

well_bottom = vss_b + 0.8
vdd_a = vss_b + 1.6
gate_p1 = channel(vdd_a + RAIL_GAP, ["vss", "pbias"])
gate_p1["vdd"] = vdd_a
add_rail("vdd", "n", vdd_a)
edge_p1 = max(gate_p1.values()) + GATE_GAP + 9.0
sd_p12 = channel(edge_p1 + EDGE_GAP, ["vdd", "sp1", "sp2", "a1", "a2", "pbias", "ngate", "ncas"])
edge_p2 = max(sd_p12.values()) + EDGE_GAP
gate_p2 = {"pcas": edge_p2 + 9.0 + GATE_GAP}
vdd_m = gate_p2["pcas"] + RAIL_GAP
gate_p2["vdd"] = vdd_m
add_rail("vdd", "n", vdd_m)

mirror, mirror_cascodes = [], []
for k, side in enumerate(P_ORDER):
    xc = (k - 4.5) * P_PITCH
    source, drain, out = MIRROR[side]
    mirror.append((xc, 9.0, 4, ["pbias"], [source, drain]))
    mirror_cascodes.append((xc + 1.5, 9.0, 1, ["pcas"], [out, drain]))
left_dummy, right_dummy, xbp_x = -5.5 * P_PITCH, 6.5 * P_PITCH, 5.5 * P_PITCH
mirror += [(left_dummy, 9.0, 4, ["vdd"], ["vdd", "vdd"]),
           (xbp_x, 9.0, 4, ["pbias"], ["ncas", "vdd"]),               # xbp
           (right_dummy, 9.0, 4, ["vdd"], ["vdd", "vdd"])]
mirror_cascodes += [(left_dummy + 1.5, 9.0, 1, ["vdd"], ["vdd", "vdd"]),
                    (xbp_x + 1.5, 9.0, 1, ["vdd"], ["vdd", "vdd"])]
replica_length = length_of(0.5, 2)
for xc, net in ((left_dummy - 2.29 - 0.6 - replica_length / 2, "sp1"),
                (right_dummy + 2.29 + 0.6 + replica_length / 2, "sp2")):
    # xps1, xps2: 16.8/0.5 as two fingers around the shared drain
    mirror.append((xc, 8.4, 0.5, ["vss", "vss"], ["vdd", net, "vdd"]))
p1_x1, p1_x2 = row("p", edge_p1, False, mirror, sd_p12, gate_p1)
p2_x1, p2_x2 = row("p", edge_p2, True, mirror_cascodes, sd_p12, gate_p2)
add_rail("vdd", "n", vdd_a, p1_x1 - 0.6, p1_x2 + 0.6)

# ==============================================================================
# Cascode bias, start-up and power-down PMOS
# ==============================================================================
# The start-up pull-up xsupa..d is one diffusion of four l = 8 fingers.

gate_ps = channel(vdd_m + RAIL_GAP, ["pcas", "enb", "ngate", "en"])
edge_ps = max(gate_ps.values()) + GATE_GAP + 0.42
sd_ps = channel(edge_ps + EDGE_GAP, ["su0", "su", "pbias", "pcas", "enb"])
vdd_b = max(sd_ps.values()) + RAIL_GAP
sd_ps["vdd"] = vdd_b
add_rail("vdd", "n", vdd_b)

small_p = [(0.42, 6,   ["pcas"],      ["pcas", "vdd"]),                       # xcp
           (0.42, 0.5, ["enb"],       ["vdd", "su0"]),                        # xsue
           (0.42, 8,   ["ngate"] * 4, ["su0", "su1", "su2", "su3", "su"]),    # xsupa..d
           (0.42, 0.5, ["en"],        ["enb", "vdd"]),                        # xenp
           (0.42, 1,   ["en"],        ["pbias", "vdd"]),                      # xpdb
           (0.42, 1,   ["en"],        ["pcas", "vdd"])]                       # xpdc
centres = sequence([length_of(l, len(g)) for w, l, g, d in small_p], 0.7)
ps_x1, ps_x2 = row("p", edge_ps, False,
                   [(xc, *entry) for xc, entry in zip(centres, small_p)], sd_ps, gate_ps)
add_rail("vdd", "n", vdd_m, min(p2_x1, ps_x1) - 0.6, max(p2_x2, ps_x2) + 0.6)
add_rail("vdd", "n", vdd_b, ps_x1 - 0.6, ps_x2 + 0.6)
well_top = vdd_b + 0.6

# ==============================================================================
# Side columns
# ==============================================================================

LEFT = ["vss", "ngate", "ncas", "su", "enb"]
RIGHT = ["vdd", "pbias", "pcas", "en"]
inner_left = min(x1 for tap, x1, x2 in rails.values()) - 0.8
inner_right = max(max(x2 for tap, x1, x2 in rails.values()), lefts[-1] + 1.0) + 0.8
columns = {net: inner_left - k * 0.4 for k, net in enumerate(LEFT)}
columns.update({net: inner_right + k * 0.4 for k, net in enumerate(RIGHT)})

levels_of = wiring.levels_of
for net, x in columns.items():
    wiring.join(net, x)

# ==============================================================================
# Tracks, rails and well
# ==============================================================================

wiring.draw_rails()
wiring.draw_tracks(TRACK)

well_x1 = min(x1 for (net, level), (tap, x1, x2) in rails.items() if tap == "n") - 0.4
well_x2 = max(x2 for (net, level), (tap, x1, x2) in rails.items() if tap == "n") + 0.4
box("nwell", well_x1, well_bottom, well_x2, well_top)

# ==============================================================================
# Ports
# ==============================================================================

for net in ["vdd", "vss", "en", "pbias", "pcas"]:
    levels = levels_of(net)
    label("met1", net, columns[net], (levels[0] + levels[-1]) / 2)

canvas.write(*sys.argv[1:3])

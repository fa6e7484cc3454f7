# ------------------------------------------------------------------------------
# clock_gate.py    comparator clock gate layout in klayout.db
# ------------------------------------------------------------------------------
# One PMOS row over one NMOS row, each group of devices placed so that the
# PMOS and NMOS gates above each other take the same net. Gates are contacted
# in the channel between the rows and sources and drains in the channels
# outside them, horizontal wires on met2 and vertical ones on met1. Nets that
# reach more than one channel meet on met1 columns at the right.

import sys

from sky130 import PAD, PITCH, STRIP, TRACK, VIA_M, Canvas

SD    = 0.40    # source/drain length, spaces the 0.15 um gates' heads
GAP   = 0.70    # between diffusion pieces

canvas = Canvas("clock_gate")
box = canvas.box

# ==============================================================================
# Devices
# ==============================================================================
# A group is a PMOS and an NMOS piece with the same gates in the same order,
# as (w, diffusion nets, gate nets). A piece of None leaves that row empty.

GROUPS = [
    # clk1_b: NAND of clk1 and en, so that the latch stays still in power-down
    ((0.42, ["vdd", "clk1_b", "vdd"], ["clk1", "en"]),
     (0.42, ["clk1_b", "clk1_k", "vss"], ["clk1", "en"])),

    # enable latch: clocked inverter on sample and keeper, transparent while
    # clk1 is low
    ((0.42, ["vdd", "latch_p"], ["sample"]),
     (0.42, ["vss", "latch_n"], ["sample"])),
    ((0.42, ["latch_p", "trial", "keep_p"], ["clk1", "clk1_b"]),
     (0.42, ["keep_n", "trial", "latch_n"], ["clk1", "clk1_b"])),
    ((0.42, ["keep_p", "vdd", "trial_b"], ["trial_b", "trial"]),
     (0.42, ["keep_n", "vss", "trial_b"], ["trial_b", "trial"])),

    # clk path: NAND3 and output inverter
    ((0.84, ["vdd", "clk_n", "vdd", "clk_n"], ["clk", "en", "trial"]),
     (1.26, ["clk_n", "clk_s", "clk_t", "vss"], ["clk", "en", "trial"])),
    ((1.68, ["vdd", "clk_gated"], ["clk_n"]),
     (0.84, ["vss", "clk_gated"], ["clk_n"])),

    # clk1 path, the same as the clk path
    ((0.84, ["vdd", "clk1_n", "vdd", "clk1_n"], ["clk1", "en", "trial"]),
     (1.26, ["clk1_n", "clk1_s", "clk1_t", "vss"], ["clk1", "en", "trial"])),
    ((1.68, ["vdd", "clk1_gated"], ["clk1_n"]),
     (0.84, ["vss", "clk1_gated"], ["clk1_n"])),
]
L = 0.15

# ==============================================================================
# Placement
# ==============================================================================

x = 0.0
places = []
for pmos, nmos in GROUPS:
    places.append(x)
    gates = len(pmos[2])
    x += gates * L + (gates + 1) * SD + GAP
right_edge = x - GAP


# ==============================================================================
# Channels
# ==============================================================================
# Which nets each channel carries: a source/drain net that appears once only
# is a series node inside its piece and is not wired.

count = {}
for pmos, nmos in GROUPS:
    for row, piece in (("p", pmos), ("n", nmos)):
        for net in piece[1]:
            count[(row, net)] = count.get((row, net), 0) + 1
RAIL = {"p": "vdd", "n": "vss"}
OUTPUTS = {"clk_gated", "clk1_gated"}


GATE_NETS = {net for pmos, nmos in GROUPS for net in pmos[2] + nmos[2]}


def routed(row, net):
    other = "n" if row == "p" else "p"
    if net == RAIL[row]:
        return False
    return (net in OUTPUTS or net in GATE_NETS or count[(row, net)] > 1
            or (other, net) in count)


sd_nets = {row: sorted({net for pmos, nmos in GROUPS for net in (pmos if row == "p" else nmos)[1]
                        if routed(row, net)}) for row in ("p", "n")}
gate_nets = sorted({net for pmos, nmos in GROUPS for net in pmos[2]})
channels = {"p": sd_nets["p"], "gate": gate_nets, "n": sd_nets["n"]}

# nets in more than one channel get a column at the right
reach = {}
for channel, nets in channels.items():
    for net in nets:
        reach.setdefault(net, []).append(channel)
columns = {net: right_edge + 0.6 + k * 0.4
           for k, net in enumerate(sorted(net for net, where in reach.items() if len(where) > 1))}

# ==============================================================================
# Rows and levels
# ==============================================================================
# Bottom to top: vss rail, NMOS source/drain channel, NMOS row, gate
# channel, PMOS row, PMOS source/drain channel, vdd rail.

wide = {"p": max(p[0] for p, n in GROUPS), "n": max(n[0] for p, n in GROUPS)}
vss_rail = 0.3
level = {("n", net): vss_rail + 0.55 + k * PITCH for k, net in enumerate(channels["n"])}
n_edge = vss_rail + 0.55 + len(channels["n"]) * PITCH + 0.3
gate_base = n_edge + wide["n"] + PAD + 0.45
level.update({("gate", net): gate_base + k * PITCH for k, net in enumerate(channels["gate"])})
p_edge = gate_base + (len(channels["gate"]) - 1) * PITCH + 0.45 + PAD + wide["p"]
level.update({("p", net): p_edge + 0.6 + k * PITCH for k, net in enumerate(channels["p"])})
vdd_rail = p_edge + 0.6 + len(channels["p"]) * PITCH + 0.25

# ==============================================================================
# Devices and stubs
# ==============================================================================

vias = {}    # (channel, net) -> x of its vias


def stub(channel, net, x, y_from):
    if net == RAIL.get(channel):
        y_to = vss_rail if channel == "n" else vdd_rail
        end = y_to + 0.145 if y_to < y_from else y_to - 0.145
        box("met1", x - STRIP / 2, y_from, x + STRIP / 2, end)
        return
    if (channel, net) not in level:
        # A series node's strip alone is under met1's minimum area, so it is
        # lengthened on its channel side; y_from is its gate-side end.
        reach_out = 0.4 if channel == "p" else -0.4
        box("met1", x - STRIP / 2, y_from, x + STRIP / 2, y_from + reach_out)
        return
    y_to = level[(channel, net)]
    end = y_to - VIA_M if y_to < y_from else y_to + VIA_M
    box("met1", x - STRIP / 2, y_from, x + STRIP / 2, end)
    canvas.via1(x, y_to)
    vias.setdefault((channel, net), []).append(x)


for x0, (pmos, nmos) in zip(places, GROUPS):
    # the PMOS's source/drain edge is its top, the NMOS's its bottom
    for row, (w, diffs, gates), edge, up in (("p", pmos, p_edge, False),
                                             ("n", nmos, n_edge, True)):
        length, strips, heads = canvas.fingers(x0, edge, up, w, L, gates, diffs, sd=SD)
        for net, xs, y_end in strips:
            stub(row, net, xs, y_end)
        for net, xg, y_end in heads:
            stub("gate", net, xg, y_end)
        # one npc over the heads of a piece, closer than npc's spacing
        head_y = edge - w - PAD if row == "p" else edge + w + PAD
        box("npc", heads[0][1] - 0.185, head_y - 0.185, heads[-1][1] + 0.185, head_y + 0.185)
        implant = "psdm" if row == "p" else "nsdm"
        far = edge - w if row == "p" else edge + w
        box(implant, x0 - 0.125, edge + (0.125 if row == "p" else -0.125),
            x0 + length + 0.125, far - (0.125 if row == "p" else -0.125))

# ==============================================================================
# Tracks, columns, rails and well
# ==============================================================================

for (channel, net), y in level.items():
    xs = vias.get((channel, net), [])
    if net in columns:
        xs = xs + [columns[net]]
    box("met2", min(xs) - VIA_M, y - TRACK / 2, max(xs) + VIA_M, y + TRACK / 2)
    if net in columns:
        canvas.via1(columns[net], y)

for net, x in columns.items():
    ys = [level[(channel, net)] for channel in reach[net]]
    box("met1", x - STRIP / 2, min(ys) - VIA_M, x + STRIP / 2, max(ys) + VIA_M)

span = (-0.4, max(columns.values()) + 0.4)
for kind, y in (("p", vss_rail), ("n", vdd_rail)):
    canvas.tap_strip(kind, span[0], span[1], y)
    box("met2", span[0] - 0.06, y - 0.15, span[1] + 0.06, y + 0.15)
box("nwell", span[0] - 0.4, gate_base + (len(channels["gate"]) - 1) * PITCH + 0.3,
    span[1] + 0.4, vdd_rail + 0.6)

# ==============================================================================
# Ports
# ==============================================================================

for net in ["clk", "clk1", "en", "sample"]:
    canvas.label("met2", net, min(vias[("gate", net)]), level[("gate", net)])
for net in sorted(OUTPUTS):
    canvas.label("met1", net, columns[net], level[("n", net)])
canvas.label("met2", "vss", span[0] + 0.2, vss_rail)
canvas.label("met2", "vdd", span[0] + 0.2, vdd_rail)

canvas.write(*sys.argv[1:3])

# ------------------------------------------------------------------------------
# comparator.py    comparator core layout in klayout.db
# ------------------------------------------------------------------------------
# Every horizontal wire is met2 and every vertical one met1, so wires cross
# freely. Each row of devices has a channel of met2 tracks on its
# source/drain side and one on its gate side. Nets that reach more than one
# channel are joined by met1 columns at the sides of the rows, A-side nets
# (x, la, ia, ra) on the left and B-side nets on the right. The MIM
# capacitors lie on met3/met4 above the rows, where no other met3 runs.

import sys

from sky130 import PAD, PITCH, SD, STRIP, TRACK, VIA_M, Canvas, Wiring, column, nm


canvas = Canvas("comparator")
box, square, label, via1, via_up = (canvas.box, canvas.square, canvas.label,
                                    canvas.via1, canvas.via_up)


# ==============================================================================
# Wiring
# ==============================================================================

wiring = Wiring(canvas)
tracks, rail_levels, stub = wiring.tracks, wiring.rails, wiring.stub


# ==============================================================================
# Devices
# ==============================================================================

def mos(kind, x0, edge, up, w, l, gates, diffs, sd_track, gate_track):
    """A row of fingers that share diffusion, left diffusion end at x0.

    edge is the diffusion edge on the source/drain side, and up says that
    the gates are contacted above the diffusion. sd_track and gate_track map a
    net to the y of its track or rail.
    """
    length, strips, heads = canvas.fingers(x0, edge, up, w, l, gates, diffs)
    for net, x, y_end in strips:
        stub(net, x, y_end, sd_track[net])
    for net, x, y_end in heads:
        stub(net, x, y_end, gate_track[net])
    return length


def device(kind, xc, edge, up, w, l, left, gate, right, sd_track, gate_track):
    """One finger centred at xc."""
    mos(kind, xc - l / 2 - SD, edge, up, w, l, [gate], [left, right],
        sd_track, gate_track)


# ==============================================================================
# Rows
# ==============================================================================

def add_rail(kind, x1, x2, level, net):
    """Register a rail; a row may reuse the rail of the row below."""
    tap = "p" if kind == "n" else "n"
    old = rail_levels.setdefault((net, level), [tap, x1, x2])
    old[1], old[2] = min(old[1], x1), max(old[2], x2)


def row(kind, base, up, devices, sd_nets, gate_nets, rail, gate_y=None):
    """One row of single devices with its two channels.

    devices are (x, w, l, left, gate, right). Tracks are listed from the
    diffusion outwards, and the tap and rail lie beyond the source/drain
    tracks. A row with its gates below can be hung from a gate track at
    gate_y that it shares with the row underneath. Returns the top of the
    row and the y of its gate tracks.
    """
    wide = max(d[1] for d in devices)
    rail_u = 0.3
    sd_u = [rail_u + 0.55 + (len(sd_nets) - 1 - k) * PITCH for k in range(len(sd_nets))]
    edge_u = (sd_u[0] if sd_nets else rail_u + 0.4) + 0.45
    gate_u = [edge_u + wide + PAD + 0.1 + k * PITCH for k in range(len(gate_nets))]
    height = gate_u[-1] + 0.3
    if gate_y is not None:
        base = gate_y - height + gate_u[0]

    def y(local):
        return base + local if up else base + height - local

    def levels(entries, heights):
        found = {rail: y(rail_u)}
        for entry, u in zip(entries, heights):
            if entry == "shield":
                tracks.setdefault(("vss", y(u)), set())
                continue
            for net in entry if isinstance(entry, tuple) else (entry,):
                found[net] = y(u)
        return found

    sd_track = levels(sd_nets, sd_u)
    gate_track = levels(gate_nets, gate_u)
    add_rail(kind, min(d[0] for d in devices) - 0.6, max(d[0] for d in devices) + 0.6,
             y(rail_u), rail)
    for x, w, l, left, gate, right in devices:
        device(kind, x, y(edge_u), up, w, l, left, gate, right, sd_track, gate_track)
    x1 = min(x - l / 2 - SD for x, w, l, *nets in devices)
    x2 = max(x + l / 2 + SD for x, w, l, *nets in devices)
    box("nsdm" if kind == "n" else "psdm",
        x1 - 0.125, y(edge_u - 0.125), x2 + 0.125, y(edge_u + wide + 0.125))
    return base + height, [y(u) for u in gate_u]


PARTNER = {"x": "y", "la": "lb", "p": "q", "ia": "ib", "ra": "rb",
           "outb": "out", "nb": "na", "inp": "inn"}
PARTNER.update({b: a for a, b in PARTNER.items()})


def mirror(devices):
    """The B-side half of a row, mirrored about x = 0."""
    def swap(net):
        return PARTNER.get(net, net)
    return [(-x, w, l, swap(right), swap(gate), swap(left))
            for x, w, l, left, gate, right in devices]


# ==============================================================================
# Input pair
# ==============================================================================
# Four fingers of MN1 (A, gate inp) and MN2 (B, gate inn) in two rows,
# ABBA over BAAB, with a dummy at each end whose gate is on vss. The outer
# diffusions of each row are drains, so each dummy sits between two pieces of
# the same drain. Row 1 takes its gates below and row 2 above, and
# their sources and drains meet in the channel between them.

QUAD_W = 2.0    # four fingers of 2/0.5 give the 8/0.5 of each pair device
QUAD_L = 0.5
QUAD_LIFT = 1.2    # keeps the x and y tracks clear of the CX and CY bottom plates
CX_SIDE = 2.6      # CX and CY, um; design note 5.7

quad_length = 6 * QUAD_L + 7 * SD
quad_x0 = -quad_length / 2
y = 0.0
rail_q1 = y + 0.3
gate_q1 = {"inn": rail_q1 + 0.55 + QUAD_LIFT, "inp": rail_q1 + 0.55 + QUAD_LIFT + PITCH,
           "vss": rail_q1}
edge_q1 = gate_q1["inp"] + PAD + 0.1 + QUAD_W
middle = {net: edge_q1 + 0.45 + k * PITCH
          for k, net in enumerate(["x1", "y1", "s", "x2", "y2"])}
edge_q2 = middle["y2"] + 0.45
gate_q2 = {"inn": edge_q2 + QUAD_W + PAD + 0.1,
           "inp": edge_q2 + QUAD_W + PAD + 0.1 + PITCH}
rail_q2 = gate_q2["inp"] + 0.55
gate_q2["vss"] = rail_q2

# p-tap ring: the rails below and above the quad and a tap column at each end
# of its rows. The ring reaches vss through its own two rails only, apart from
# the tail row's rail, where the clock inverter and the reset switch return
# their edge current.
RING_X = -quad_x0 + 0.27 + 0.205    # column centre, diffusion to tap spacing
add_rail("n", -RING_X - 0.205, RING_X + 0.205, rail_q1, "vss")
add_rail("n", -RING_X - 0.205, RING_X + 0.205, rail_q2, "vss")
for side in (-1, 1):
    canvas.tap_column("p", side * RING_X, rail_q1 + 0.45, rail_q2 - 0.45)
    box("tap", side * RING_X - 0.205, rail_q1, side * RING_X + 0.205, rail_q2)
    box("met1", side * RING_X - 0.145, rail_q1, side * RING_X + 0.145, rail_q2)
mos("n", quad_x0, edge_q1, False, QUAD_W, QUAD_L,
    ["vss", "inp", "inn", "inn", "inp", "vss"],
    ["x", "x", "s", "y", "s", "x", "x"],
    {"x": middle["x1"], "y": middle["y1"], "s": middle["s"]}, gate_q1)
mos("n", quad_x0, edge_q2, True, QUAD_W, QUAD_L,
    ["vss", "inn", "inp", "inp", "inn", "vss"],
    ["y", "y", "s", "x", "s", "y", "y"],
    {"x": middle["x2"], "y": middle["y2"], "s": middle["s"]}, gate_q2)
for edge in (edge_q1 - QUAD_W, edge_q2):
    box("nsdm", quad_x0 - 0.125, edge - 0.125, -quad_x0 + 0.125, edge + QUAD_W + 0.125)
# the tail row's rail lies 0.75 um above the ring's
y = rail_q2 + 0.45

# ==============================================================================
# Tail, latch, buffers and SR latch
# ==============================================================================
# Devices are (x, w, l, left, gate, right). Left and right halves mirror
# each other about x = 0, except in the tail row.

# tail switch MN3, reset MN4 of node A and the NMOS of the clock inverter
tail = [(0.0,  2.0,  0.15, "s",   "clk",  "a"),      # MN3, a few hundred Ohm against CT
        (1.2,  1.0,  0.15, "a",   "clkb", "vss"),    # MN4, empties CT in the low phase
        (-1.2, 0.42, 0.15, "vss", "clk",  "clkb")]   # MNCK, drives only MN4
y, _ = row("n", y, True, tail, ["s", "a", "clkb"], ["clk", "clkb"], "vss")
tail_psdm = max(abs(x) for x, *rest in tail) + 0.6 + 0.125
box("psdm", -tail_psdm, rail_q2, tail_psdm, rail_q2 + 0.75)    # one implant over both rails

# latch NMOS: MN7 MN5 MN9 MN6 MN8
latch_n = [(-2.2, 1.0, 0.15, "la", "lb",   "p"),     # MN7, small load on la
           (-1.1, 2.0, 0.15, "p",  "x",    "t"),      # MN5, decision well under 1 ns
           (0.0,  2.0, 0.15, "t",  "clk1", "vss"),    # MN9
           (1.1,  2.0, 0.15, "t",  "y",    "q"),
           (2.2,  1.0, 0.15, "q",  "la",   "lb")]
y, _ = row("n", y, True, latch_n, [("p", "q"), "t", ("la", "lb")],
           [("x", "y"), "shield", "clk1", "shield", "la", "lb", "shield"], "vss")

# latch PMOS, resets and precharge: MPCK MP1 MP5 MP3 MP7 | MP8 MP4 MP6 MP2 MPCK.
# The clock inverter's PMOS is split in two halves at the ends, so that its
# clkb and vdd strips cross the A-side and B-side tracks alike.
latch_p = [(-0.55, 1.0,  0.15, "vdd", "lb",   "la"),    # MP7, small load on la
           (-1.65, 0.5,  0.15, "vdd", "clk1", "la"),    # MP3, resets in the low phase
           (-2.75, 0.5,  0.15, "vdd", "clk1", "p"),     # MP5
           (-3.85, 0.5,  0.15, "vdd", "clk",  "x"),     # MP1, X has the low phase
           (-4.95, 0.42, 0.15, "vdd", "clk",  "clkb")]  # MPCK half
latch_p += mirror(latch_p)
well_bottom = y - 0.1
# lb lies nearer the rail above here and la in the NMOS row, which evens out
# their coupling to vdd
y, _ = row("p", y, True, latch_p, [("la", "lb"), ("p", "q"), ("x", "y"), "shield", "clkb"],
           ["clk1", "clk", "shield", "lb", "la", "shield"], "vdd")

# buffer PMOS and NAND PMOS; the NMOS row above shares their gate channel
buffer_p = [(-0.55, 0.42, 0.15, "ia",  "la",  "vdd"),   # MPIA, light load on la
            (-1.65, 1.0,  0.15, "ra",  "ia",  "vdd"),   # MPRA, unit inverter
            (-2.75, 1.0,  0.15, "vdd", "ra",  "outb"),  # MPB1, unit NAND
            (-3.85, 1.0,  0.15, "vdd", "out", "outb")]  # MPB2
buffer_gates = [("la", "lb"), ("ia", "ib"), ("ra", "rb"), "out", "outb"]
_, shared = row("p", y, True, buffer_p + mirror(buffer_p),
                [("ia", "ib"), ("ra", "rb"), ("outb", "out")], buffer_gates, "vdd")
well_top = shared[0] - PAD + 0.18

buffer_n = [(-0.55, 0.42, 0.15, "ia",  "la",  "vss"),
            (-1.65, 0.65, 0.15, "ra",  "ia",  "vss"),
            (-2.75, 0.65, 0.15, "nb",  "ra",  "outb"),
            (-3.85, 0.65, 0.15, "vss", "out", "nb")]
y, _ = row("n", None, False, buffer_n + mirror(buffer_n),
           [("ia", "ib"), ("ra", "rb"), ("outb", "out"), ("nb", "na")],
           buffer_gates[::-1], "vss", gate_y=shared[-1])

# ==============================================================================
# Side columns
# ==============================================================================
# A-side nets on the left, B-side nets on the right, partners at equal
# distance from the axis.

columns = {}
for k, (left, right) in enumerate([("inp", "inn"), ("x", "y"), ("p", "q"),
                                   ("la", "lb"), ("ia", "ib"), ("ra", "rb"),
                                   ("outb", "out"), ("s", "s"), ("clk", "clk"),
                                   ("clk1", "clk1"), ("clkb", "clkb"),
                                   ("vss", "vss"), ("vdd", "vdd")]):
    columns.setdefault(left, []).append(-5.9 - k * 0.4)
    columns.setdefault(right, []).append(5.9 + k * 0.4)


levels_of = wiring.levels_of


# A column spans the levels of its partner too, so that x and y, for
# example, run beside the inp and inn columns for the same length.
for net, places in columns.items():
    levels = levels_of(net)
    reach = levels + levels_of(PARTNER.get(net, net))
    for x in places:
        box("met1", x - STRIP / 2, min(reach) - VIA_M, x + STRIP / 2, max(reach) + VIA_M)
        for level in levels:
            via1(x, level)
            tracks.setdefault((net, level), set()).add(x)

# ==============================================================================
# Tracks, rails and wells
# ==============================================================================

wiring.draw_rails()
# A common net's track alone on its level is drawn symmetric about the axis,
# so that its coupling to the A-side and B-side nets beside it is the same.
# A-side and B-side tracks are mirror images of each other already.
shared_levels = {}
for net, level in tracks:
    shared_levels.setdefault(nm(level), set()).add(net)
for (net, level), xs in tracks.items():
    if (net, level) in rail_levels:
        continue
    x1, x2 = min(xs), max(xs)
    if len(shared_levels[nm(level)]) == 1 and net not in PARTNER:
        x2 = max(-x1, x2)
        x1 = -x2
    box("met2", x1 - VIA_M, level - TRACK / 2, x2 + VIA_M, level + TRACK / 2)

well_side = max(x2 for tap, x1, x2 in rail_levels.values() if tap == "n") + 0.2
box("nwell", -well_side, well_bottom, well_side, well_top)

# ==============================================================================
# MIM capacitors
# ==============================================================================
# The top plate (met4 on capm) is the first terminal in LVS, the met3 bottom
# plate the second. Bottom plates reach down to a supply rail through via2
# just outside capm. Each top plate leaves on met4 and lands on a met3 island
# at least 1.34 um from any capm (Magic's capm.11), then on met2 of its net.

def mim(x1, y1, x2, y2, rail_y, rail_xs):
    canvas.mim(x1, y1, x2, y2)
    box("met3", x1 - 0.14, rail_y - 0.165, x2 + 0.14, y1)
    for xc in rail_xs:
        square("via2", xc, rail_y, 0.2)


def land_on_column(x, y):
    """met2 pad and via1 on a met1 column, where no track crosses it."""
    box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    via1(x, y)
    via_up(x, y, "met4")


# CT, 80 fF between a and vdd, over the latch rows
ct_y = min(level for net, level in rail_levels if net == "vdd")
mim(-3.1, ct_y + 0.4, 3.1, ct_y + 6.6, ct_y, column(-2.8, 2.8, 0.2, 0.7))
a_level = [level for net, level in tracks if net == "a"][0]
a_x = (min(tracks[("a", a_level)]) + max(tracks[("a", a_level)])) / 2
via_up(a_x, a_level, "met4")
box("met4", -0.3, a_level - 0.3, a_x + 0.3, a_level + 0.3)
box("met4", -0.3, a_level, 0.3, ct_y + 0.5)

# CX and CY, 15 fF from x and y to vss, over the input pair
# lands on the x and y columns beside the second row of the quad
band = edge_q2 + QUAD_W / 2
half = CX_SIDE / 2
for side, net in ((-1, "x"), (1, "y")):
    xc = side * 5.5
    mim(xc - half, 0.6, xc + half, 0.6 + CX_SIDE, rail_q1,
        column(xc - half + 0.2, xc + half - 0.2, 0.2, 0.65))
    column_x = columns[net][0]
    land_on_column(column_x, band)
    box("met4", column_x - 0.3, 0.2 + CX_SIDE, column_x + 0.3, band + 0.3)

# ==============================================================================
# Ports
# ==============================================================================

for net in ["vdd", "vss", "clk", "clk1", "inp", "inn", "out"]:
    x = columns[net][0]
    levels = levels_of(net)
    label("met1", net, x, (levels[0] + levels[-1]) / 2)

canvas.write(*sys.argv[1:3])

# ------------------------------------------------------------------------------
# pnp_sensor.py    trimmed PNP sensor layout in klayout.db
# ------------------------------------------------------------------------------
# The 115 units lie in one array of 5 columns and 23 rows, each a row
# segment of cascode, mirror and switch in line, all facing the same way,
# with an n-well tap column after it. The mirror gates of a column are one
# poly plate on pbias through every row, and its cascode gates one plate on
# pcas. Each switch gate is contacted below its own diffusion and reaches
# its net on a met2 track of its row. Units 0 to 2 of a row run to a met1
# bundle on the left and units 3 and 4 to one on the right, and the bundles
# meet the trim inverters on met2 straps above the array. The kit's PNP
# sits at the lower right.

import math
import sys

from sky130 import PAD, STRIP, VIA_M, Canvas, column

ROWS, COLUMNS = 23, 5
GAP = 0.27      # diffusion spacing
SD = 0.29       # contacted source/drain length
TAP_W = 0.41

CAS_W, CAS_L = 1.0, 1.0
MIR_W, MIR_L = 1.2, 11.3
SW_W, SW_L = 0.42, 0.5
INV_P_W, INV_N_W, INV_L = 0.84, 0.42, 0.5

canvas = Canvas("pnp_sensor")
box, square, label, via1 = canvas.box, canvas.square, canvas.label, canvas.via1


def licons(x, y1, y2):
    """licon column on diffusion from y1 to y2 with its li; returns the li ends."""
    centres = column(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    for yc in centres:
        square("licon", x, yc, 0.17)
    low, high = centres[0] - 0.165, centres[-1] + 0.165
    box("li", x - 0.085, low, x + 0.085, high)
    return low, high


def mcons(x, low, high):
    """mcon column on li; returns the ends that met1 must reach."""
    centres = column(low, high, 0.17, 0.36)
    for yc in centres:
        square("mcon", x, yc, 0.17)
    return centres[0] - 0.145, centres[-1] + 0.145


def metal1(x, y1, y2):
    box("met1", x - STRIP / 2, min(y1, y2), x + STRIP / 2, max(y1, y2))


def track(x1, x2, y):
    box("met2", min(x1, x2) - VIA_M, y - 0.13, max(x1, x2) + VIA_M, y + 0.13)


# ==============================================================================
# Unit geometry
# ==============================================================================
# x from the unit's left end, y from the row's lower edge

CAS_X = 0.0
MIR_X = CAS_X + 2 * SD + CAS_L + GAP
SW_X = MIR_X + 2 * SD + MIR_L + GAP
TAP_X = SW_X + 2 * SD + SW_L + GAP + TAP_W / 2     # tap column after the unit
UNIT = TAP_X + TAP_W / 2 + GAP
PITCH = MIR_W + GAP

CAS_Y = (MIR_W - CAS_W, MIR_W)      # diffusions flush at the top of the row
MIR_Y = (0.0, MIR_W)
SW_Y = (MIR_W - SW_W, MIR_W)
HEAD_Y = SW_Y[0] - PAD              # switch gate head, below its diffusion
C_LINK, S_LINK = 0.7, 0.99
LEVELS = [0.2, 0.64, 1.08]          # met2 tracks of a row

VBE_X = CAS_X + SD / 2
SW_GATE = SW_X + SD + SW_L / 2


def unit_x(col):
    return col * UNIT


def row_y(row):
    return row * PITCH


TAPS = [unit_x(col) + TAP_X for col in range(-1, COLUMNS)]


# ==============================================================================
# Trim legs
# ==============================================================================
# Point-symmetric pairs about the centre slot, which holds the single unit of
# leg 0, so that every leg's centroid is the array's centre. The pairs are
# dealt out from the centre outwards in proportion to each leg's size, so
# that every leg also has units at every distance and a curved gradient
# moves the legs alike.

CENTRE = (ROWS // 2, COLUMNS // 2)
QUOTA = {"vss": 26, "trimb5": 16, "trimb4": 8, "trimb3": 4, "trimb2": 2, "trimb1": 1}


def distance(slot):
    return math.hypot((slot[1] - CENTRE[1]) * UNIT, (slot[0] - CENTRE[0]) * PITCH)


half = sorted(((row, col) for row in range(ROWS) for col in range(COLUMNS)
               if (row, col) < CENTRE), key=lambda slot: (distance(slot), slot))
gate_net = {CENTRE: "trimb0"}
dealt = {net: 0 for net in QUOTA}
for index, slot in enumerate(half):
    net = max(QUOTA, key=lambda name: QUOTA[name] * (index + 1) / len(half) - dealt[name])
    dealt[net] += 1
    gate_net[slot] = net
    gate_net[(ROWS - 1 - slot[0], COLUMNS - 1 - slot[1])] = net

# ==============================================================================
# Active rows
# ==============================================================================
# Tracks of one level that run to opposite sides share it.

ROUTE = {0: ("left", 0), 1: ("left", 1), 2: ("left", 2), 3: ("right", 0), 4: ("right", 1)}
tracks = {"left": [], "right": []}   # (net, head x, y)

for row in range(ROWS):
    y0 = row_y(row)

    # first tap column, the only one with no unit before it
    square("licon", TAPS[0], y0 + S_LINK, 0.17)
    box("li", TAPS[0] - 0.085, y0 + S_LINK - 0.165, TAPS[0] + 0.085, y0 + S_LINK + 0.165)
    square("mcon", TAPS[0], y0 + S_LINK, 0.17)
    for col in range(COLUMNS):
        x0 = unit_x(col)

        # cascode, drain on the vbe column
        box("diff", x0 + CAS_X, y0 + CAS_Y[0], x0 + MIR_X - GAP, y0 + CAS_Y[1])
        low, high = licons(x0 + VBE_X, y0 + CAS_Y[0], y0 + CAS_Y[1])
        mcons(x0 + VBE_X, low, high)
        licons(x0 + CAS_X + SD + CAS_L + SD / 2, y0 + CAS_Y[0], y0 + CAS_Y[1])

        # mirror
        box("diff", x0 + MIR_X, y0 + MIR_Y[0], x0 + SW_X - GAP, y0 + MIR_Y[1])
        licons(x0 + MIR_X + SD / 2, y0 + MIR_Y[0], y0 + MIR_Y[1])
        licons(x0 + MIR_X + SD + MIR_L + SD / 2, y0 + MIR_Y[0], y0 + MIR_Y[1])

        # switch, source on the tap column
        box("diff", x0 + SW_X, y0 + SW_Y[0], x0 + SW_X + 2 * SD + SW_L, y0 + SW_Y[1])
        licons(x0 + SW_X + SD / 2, y0 + SW_Y[0], y0 + SW_Y[1])
        licons(x0 + SW_X + SD + SW_L + SD / 2, y0 + SW_Y[0], y0 + SW_Y[1])

        # private nodes on li: c from cascode to mirror, s from mirror to switch
        box("li", x0 + CAS_X + SD + CAS_L + SD / 2 - 0.085, y0 + C_LINK - 0.085,
            x0 + MIR_X + SD / 2 + 0.085, y0 + C_LINK + 0.085)
        box("li", x0 + MIR_X + SD + MIR_L + SD / 2 - 0.085, y0 + S_LINK - 0.085,
            x0 + SW_X + SD / 2 + 0.085, y0 + S_LINK + 0.085)
        box("li", x0 + SW_X + SD + SW_L + SD / 2 - 0.085, y0 + S_LINK - 0.085,
            x0 + TAP_X + 0.165, y0 + S_LINK + 0.085)
        square("licon", x0 + TAP_X, y0 + S_LINK, 0.17)
        square("mcon", x0 + TAP_X, y0 + S_LINK, 0.17)

        # switch gate and its head
        gate = x0 + SW_GATE
        box("poly", gate - SW_L / 2, y0 + HEAD_Y, gate + SW_L / 2, y0 + SW_Y[1] + 0.13)
        canvas.gate_contact(gate, y0 + HEAD_Y, SW_L)
        side, level = ROUTE[col]
        level = y0 + LEVELS[level]
        tracks[side].append((gate_net[(row, col)], gate, level))
        box("met1", gate - 0.13, min(y0 + HEAD_Y - 0.145, level - VIA_M),
            gate + 0.13, max(y0 + HEAD_Y + 0.145, level + VIA_M))
        via1(gate, level)

bottom = row_y(-1)
top = row_y(ROWS) + MIR_W

# ==============================================================================
# Taps, implants and well
# ==============================================================================
# A tap column after every unit keeps each p diffusion well within the
# 15 um that the latch-up rule allows, and gives every unit the same
# neighbours. The implants meet half way between tap and diffusion.

for x in TAPS:
    box("tap", x - TAP_W / 2, bottom, x + TAP_W / 2, top)
    box("nsdm", x - TAP_W / 2 - GAP / 2, bottom - 0.13, x + TAP_W / 2 + GAP / 2, top + 0.13)
for col in range(COLUMNS):
    box("psdm", unit_x(col) - GAP / 2, bottom - 0.13,
        unit_x(col) + TAP_X - TAP_W / 2 - GAP / 2, top + 0.13)
well = (TAPS[0] - TAP_W / 2 - 0.18, bottom - 0.18, TAPS[-1] + TAP_W / 2 + 0.18, top + 0.18)
box("nwell", *well)

# ==============================================================================
# Gate plates
# ==============================================================================

def plate_head(x1, x2, y, pitch, metal=True):
    """Row of poly contacts along a plate end, up to li or a met1 strip."""
    xs = column(x1 + 0.08, x2 - 0.08, 0.17, pitch)
    for x in xs:
        square("licon", x, y, 0.17)
    box("npc", xs[0] - 0.185, y - 0.185, xs[-1] + 0.185, y + 0.185)
    box("li", xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
    if metal:
        for x in xs:
            square("mcon", x, y, 0.17)
        box("met1", xs[0] - 0.145, y - 0.145, xs[-1] + 0.145, y + 0.145)
    return xs


# mirror plates, contacted above the top dummy row onto pbias; the head below
# the bottom dummy row only ties those dummies
pbias_y = top + PAD
vdd_y = pbias_y + 0.6
pcas_y = bottom - PAD
vbe_y = pcas_y - 0.6
for col in range(COLUMNS):
    x1 = unit_x(col) + MIR_X + SD
    x2 = x1 + MIR_L
    box("poly", x1, pcas_y - 0.165, x2, pbias_y + 0.165)
    xs = plate_head(x1, x2, pbias_y, 0.6)
    for x in column(xs[0], xs[-1], 0.15, 2.0):
        via1(x, pbias_y)
    plate_head(x1, x2, pcas_y, 0.6, metal=False)
box("met2", unit_x(0) + MIR_X + SD, pbias_y - 0.15,
    unit_x(COLUMNS - 1) + MIR_X + SD + MIR_L, pbias_y + 0.15)

# cascode plates, contacted below the bottom dummy row onto pcas
top_cascode = row_y(ROWS - 1) + CAS_Y[1] + 0.13
for col in range(COLUMNS):
    x1 = unit_x(col) + CAS_X + SD
    x2 = x1 + CAS_L
    box("poly", x1, pcas_y - 0.165, x2, top_cascode)
    plate_head(x1, x2, pcas_y, 0.36)
    via1((x1 + x2) / 2, pcas_y)
box("met2", unit_x(0) + CAS_X + SD, pcas_y - 0.15,
    unit_x(COLUMNS - 1) + CAS_X + SD + CAS_L, pcas_y + 0.15)

# ==============================================================================
# Dummy rows
# ==============================================================================
# The mirror plates run through every row, so only the first and last rows
# would see an open edge. A row of dummy mirror devices above and below
# gives them the neighbours of the inner rows. Each dummy has source and
# drain on its own plate, through li to the plate's nearer head, so that
# it carries no current.

for row, head in ((-1, pcas_y), (ROWS, pbias_y)):
    y0 = row_y(row)
    for col in range(COLUMNS):
        x0 = unit_x(col)
        plate = (x0 + MIR_X + SD, x0 + MIR_X + SD + MIR_L)
        box("diff", x0 + MIR_X, y0 + MIR_Y[0], x0 + SW_X - GAP, y0 + MIR_Y[1])
        for x, inside in ((plate[0] - SD / 2, plate[0] + 0.3), (plate[1] + SD / 2, plate[1] - 0.3)):
            licons(x, y0 + MIR_Y[0], y0 + MIR_Y[1])
            box("li", x - 0.085, y0 + MIR_W / 2, x + 0.085, head)
            box("li", min(x, inside) - 0.085, head - 0.085, max(x, inside) + 0.085, head + 0.085)

# vbe columns down to the vbe strap, tap columns up to the vdd strap
for col in range(COLUMNS):
    x = unit_x(col) + VBE_X
    metal1(x, vbe_y - VIA_M, row_y(ROWS - 1) + CAS_Y[1] + 0.01)
    via1(x, vbe_y)
for x in TAPS:
    metal1(x, S_LINK - 0.145, vdd_y + VIA_M)
    via1(x, vdd_y)
box("met2", TAPS[0] - VIA_M, vdd_y - 0.15, TAPS[-1] + VIA_M, vdd_y + 0.15)

# ==============================================================================
# Trim inverters
# ==============================================================================
# Three pairs above the first unit column, PMOS in the array's well next to
# the vdd strap and NMOS above, sources shared within a pair. The drains run
# up on met1 to the straps of their trimb nets.

INV_SD = 0.35       # leaves room for the gate head between the drain strips
PAIR = 2 * INV_L + 3 * INV_SD
inv_x = unit_x(0) + MIR_X + 1.0
p_y = (vdd_y + 0.65, vdd_y + 0.65 + INV_P_W)
head_y = p_y[1] + 0.5
n_y = (head_y + 0.5, head_y + 0.5 + INV_N_W)
ptap_y = n_y[1] + GAP + TAP_W / 2
vss_y = ptap_y
strap_y = {"vss": vss_y}
for bit in range(6):
    strap_y[f"trimb{bit}"] = vss_y + 0.45 * (bit + 1)

inverter_drains = {}
for pair in range(3):
    x0 = inv_x + pair * (PAIR + 0.6)
    drains = [x0 + INV_SD / 2, x0 + PAIR - INV_SD / 2]
    source = x0 + PAIR / 2
    for y1, y2 in (p_y, n_y):
        box("diff", x0, y1, x0 + PAIR, y2)
    for side, (x, gate) in enumerate(((drains[0], x0 + INV_SD + INV_L / 2),
                                      (drains[1], x0 + PAIR - INV_SD - INV_L / 2))):
        bit = 2 * pair + side
        box("poly", gate - INV_L / 2, p_y[0] - 0.13, gate + INV_L / 2, n_y[1] + 0.13)
        canvas.gate_contact(gate, head_y, INV_L)
        box("met1", gate - 0.145, head_y - 0.145, gate + 0.145, head_y + 0.145)
        label("met1", f"trim{bit}", gate, head_y)
        low, _ = mcons(x, *licons(x, *p_y))
        mcons(x, *licons(x, *n_y))
        metal1(x, low, strap_y[f"trimb{bit}"] + VIA_M)
        via1(x, strap_y[f"trimb{bit}"])
        inverter_drains[f"trimb{bit}"] = x
    _, high = mcons(source, *licons(source, *p_y))
    metal1(source, vdd_y - VIA_M, high)
    via1(source, vdd_y)
    low, _ = mcons(source, *licons(source, *n_y))
    metal1(source, low, vss_y + VIA_M)
    via1(source, vss_y)
    square("licon", source, ptap_y, 0.17)
    box("li", source - 0.085, ptap_y - 0.165, source + 0.085, ptap_y + 0.165)
    square("mcon", source, ptap_y, 0.17)
inv_end = inv_x + 3 * PAIR + 2 * 0.6

box("psdm", inv_x - 0.125, p_y[0] - 0.125, inv_end + 0.125, p_y[1] + 0.125)
box("nsdm", inv_x - 0.125, n_y[0] - 0.125, inv_end + 0.125, n_y[1] + 0.125)

# substrate tap along the NMOS row, tied to vss at each source
box("tap", inv_x - 0.3, ptap_y - TAP_W / 2, inv_end + 0.3, ptap_y + TAP_W / 2)
box("psdm", inv_x - 0.425, n_y[1] + 0.125, inv_end + 0.425, ptap_y + TAP_W / 2 + 0.125)
box("nwell", inv_x - 0.5, well[3] - 0.5, inv_end + 0.5, p_y[1] + 0.18)

# ==============================================================================
# Bundles and straps
# ==============================================================================
# vss is the outer column of each bundle, and on the right it goes on down
# to the PNP.

NETS = ["trimb0", "trimb1", "trimb2", "trimb3", "trimb4", "trimb5", "vss"]


def bundle(tracks, start, step):
    used = [net for net in NETS if any(t[0] == net for t in tracks)]
    places = {net: start + step * k for k, net in enumerate(used)}
    for net, x in places.items():
        levels = [y for name, _, y in tracks if name == net]
        metal1(x, min(levels) - VIA_M, strap_y[net] + VIA_M)
        via1(x, strap_y[net])
    for net, head, y in tracks:
        track(head, places[net], y)
        via1(places[net], y)
    return places


left = bundle(tracks["left"], TAPS[0] - 0.9, -0.4)
right = bundle(tracks["right"], TAPS[-1] + 0.9, 0.4)

for net, y in strap_y.items():
    xs = [x for x in (left.get(net), right.get(net), inverter_drains.get(net)) if x is not None]
    track(min(xs), max(xs), y)

# ==============================================================================
# PNP
# ==============================================================================
# The kit's fixed 3.40 x 3.40 cell, which Magic extracts as
# sky130_fd_pr__pnp_05v5_W3p40L3p40 from its emitter area. Collector and base
# rings are joined on met1 to vss, and the emitter rises through via1 onto
# the vbe strap.

pnp_x = right["vss"] + 0.8
pnp_y = vbe_y - 3.35
canvas.kit_cell("sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", pnp_x, pnp_y)


def pnp_ring(centre, inner, outer):
    """mcons along a square li ring of the PNP, centre line at centre."""
    far = 6.7 - centre
    for xc in column(outer, 6.7 - outer, 0.17, 0.5):
        square("mcon", pnp_x + xc, pnp_y + centre, 0.17)
        square("mcon", pnp_x + xc, pnp_y + far, 0.17)
    for yc in column(inner + 0.2, 6.7 - inner - 0.2, 0.17, 0.5):
        square("mcon", pnp_x + centre, pnp_y + yc, 0.17)
        square("mcon", pnp_x + far, pnp_y + yc, 0.17)


pnp_ring(0.38, 0.625, 0.13)
pnp_ring(1.125, 1.305, 0.945)
for x1, y1, x2, y2 in ((0.13, 0.13, 6.57, 1.305), (0.13, 5.395, 6.57, 6.57),
                       (0.13, 1.305, 1.305, 5.395), (5.395, 1.305, 6.57, 5.395)):
    box("met1", pnp_x + x1, pnp_y + y1, pnp_x + x2, pnp_y + y2)
box("met1", right["vss"] - STRIP / 2, pnp_y + 3.2, pnp_x + 0.5, pnp_y + 3.5)
metal1(right["vss"], pnp_y + 3.2, vss_y)
for xc in column(1.825 + 0.06, 4.875 - 0.06, 0.15, 0.5):
    for yc in column(1.825 + 0.06, 4.875 - 0.06, 0.15, 0.5):
        via1(pnp_x + xc, pnp_y + yc)
box("met2", pnp_x + 1.825, pnp_y + 1.825, pnp_x + 4.875, pnp_y + 4.875)
box("met2", unit_x(0) + VBE_X - VIA_M, vbe_y - 0.15, pnp_x + 3.35, vbe_y + 0.15)

# ==============================================================================
# Ports
# ==============================================================================

label("met2", "vdd", TAPS[0], vdd_y)
label("met2", "vss", left["vss"], vss_y)
label("met2", "pbias", unit_x(0) + MIR_X + SD + 0.5, pbias_y)
label("met2", "pcas", unit_x(0) + CAS_X + SD + CAS_L / 2, pcas_y)
label("met2", "vbe", unit_x(0) + VBE_X, vbe_y)

canvas.write(*sys.argv[1:3])

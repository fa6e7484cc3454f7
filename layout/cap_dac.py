# ------------------------------------------------------------------------------
# cap_dac.py    binary MIM DAC layout in klayout.db
# ------------------------------------------------------------------------------

import sys

from sky130 import PAD, PITCH, SD, STRIP, TRACK, VIA_M, Canvas

canvas = Canvas("cap_dac")
box, square, label, via1 = canvas.box, canvas.square, canvas.label, canvas.via1

BITS = 10
UNIT = 2.2         # capm side of a unit, as in the schematic
PITCH_X = 3.70     # met3 plates 1.2 apart, and 1.34 from a neighbour's capm
PITCH_Y = 4.00     # the same below the via2 tab
SIDE = 32          # active units a side; the dummy ring makes 34


def origin(row, col):
    """Lower left corner of the capm of a unit; row and col -1 and SIDE are the ring."""
    return (col + 1) * PITCH_X, (row + 1) * PITCH_Y


# ==============================================================================
# Bit of each unit
# ==============================================================================
# Whole rows carry bits 9 to 6, and rows 15 and 16 the small bits. The rows
# of the lower half follow the ruler sequence, so each bit's rows are spread
# evenly, and the upper half mirrors them about the centre. Rows 15 and 16
# are point images of each other, except that the dummy unit takes the place
# of bit 0's image. Every bit's centroid is then the array's centre.

def trailing_zeros(value):
    return (value & -value).bit_length() - 1


def row_bit(row):
    half = row if row < SIDE // 2 else SIDE - 1 - row
    return BITS - 1 - trailing_zeros(half + 1)


def small_bit(col):
    return 5 - trailing_zeros((col + SIDE // 2) % SIDE + 1)


def bit_of(row, col):
    """Net suffix of the unit's bottom plate: '9' ... '0' or '_dummy'."""
    if row not in (SIDE // 2 - 1, SIDE // 2):
        return str(row_bit(row))
    if row == SIDE // 2 - 1:
        return str(small_bit(col))
    bit = small_bit(SIDE - 1 - col)
    return "_dummy" if bit == 0 else str(bit)


NETS = [str(k) for k in reversed(range(BITS))] + ["_dummy"]
grid = {(row, col): bit_of(row, col) for row in range(SIDE) for col in range(SIDE)}
counts = {net: sum(1 for value in grid.values() if value == net) for net in NETS}
assert counts == {**{str(k): 2 ** k for k in range(BITS)}, "_dummy": 1}, counts

# ==============================================================================
# Unit capacitors
# ==============================================================================
# Every unit is drawn alike. The met3 bottom plate has a tab under its lower
# left corner for two via2, clear of the capm, onto a met2 pad, and the pad
# runs down as a stub to the unit's track. The met4 top plate carries one
# via4 to the met5 strap of its column.

TAB = 0.42         # tab depth below the capm
PAD_Y = -0.24      # via2 centre, 0.14 below the capm
STUB_X = 0.10
STRAP_X = 1.30     # strap centre; 1.6 wide, clear of the stub


def mim(x, y):
    """capm, met3 and met4 plates; no via3 where the via4 of an active unit
    lands, because Magic reads a via3 under a via4 as a broken contact."""
    box("capm", x, y, x + UNIT, y + UNIT)
    box("met3", x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
    box("met4", x, y, x + UNIT, y + UNIT)
    for dx in (0.3, 0.7, 1.1, 1.5, 1.9):
        for dy in (0.3, 0.7, 1.1, 1.5, 1.9):
            if abs(dx - STRAP_X) < 0.75 and abs(dy - UNIT / 2) < 0.75:
                continue
            square("via3", x + dx, y + dy, 0.2)


def unit(x, y):
    mim(x, y)
    box("met3", x - 0.14, y - TAB, x + 1.02, y)
    for dx in (0.45, 0.85):
        square("via2", x + dx, y + PAD_Y, 0.2)
    box("met2", x - 0.03, y + PAD_Y - 0.14, x + 1.04, y + PAD_Y + 0.14)


def top_via(x, y):
    square("via4", x + STRAP_X, y + UNIT / 2, 0.8)


for (row, col), net in grid.items():
    x, y = origin(row, col)
    unit(x, y)
    top_via(x, y)

# ==============================================================================
# Bottom-plate tracks
# ==============================================================================
# Each row's met1 tracks run under the plates of the row below (the ring's,
# for row 0), one for each of its bits, and stubs drop to them through the
# gap between the rows. Where a track passes a gap between two plates, a
# met2 piece on vss covers it from the top plate; the pieces reach vss on a
# met1 line under the lower edge of that row. The met5 straps of the top
# plate lie over the columns, never over a track or a stub.

TRACK_W = 0.17     # 0.26 under each via1
TRACK_PITCH = 0.36
TRACK_TOP = 2.10   # upper track, under the lower row's plate
SHIELD_Y = -0.30   # vss line of the shields, under the lower row's pads
SPINE_X0 = origin(0, -1)[0] - 1.6    # first spine, left of the ring
SPINE_PITCH = 0.6
spine_x = {net: SPINE_X0 - k * SPINE_PITCH for k, net in enumerate(NETS + ["vss"])}
spine_levels = {net: [] for net in NETS + ["vss"]}


def spine_join(net, level):
    via1(spine_x[net], level)
    spine_levels[net].append(level)


for row in range(SIDE):
    nets = sorted({grid[(row, col)] for col in range(SIDE)}, key=NETS.index)
    below = origin(row - 1, 0)[1]
    levels = {net: below + TRACK_TOP - k * TRACK_PITCH for k, net in enumerate(nets)}
    for net, level in levels.items():
        last = max(col for col in range(SIDE) if grid[(row, col)] == net)
        x_end = origin(row, last)[0] + STUB_X + 0.16
        box("met1", spine_x[net] - 0.16, level - TRACK_W / 2, x_end, level + TRACK_W / 2)
        box("met1", spine_x[net] - 0.16, level - 0.13, spine_x[net] + 0.16, level + 0.13)
        spine_join(net, level)
    for col in range(SIDE):
        x, y = origin(row, col)
        level = levels[grid[(row, col)]]
        via1(x + STUB_X, level)
        box("met1", x + STUB_X - 0.16, level - 0.13, x + STUB_X + 0.16, level + 0.13)
        box("met2", x + STUB_X - 0.13, level - 0.16, x + STUB_X + 0.13, y + PAD_Y)

    # shields over the gaps of the row below, on their vss line
    vss_level = below + SHIELD_Y
    box("met1", spine_x["vss"] - 0.16, vss_level - 0.13, origin(row, SIDE)[0] - 0.3, vss_level + 0.13)
    spine_join("vss", vss_level)
    for col in range(-1, SIDE):
        x = origin(row, col)[0] + UNIT
        box("met2", x + 0.1, vss_level - 0.14, x + 1.3, below + UNIT + 0.14)
        via1(x + 0.7, vss_level)
        if row == 0:
            # the ring's met3 frame reaches vss here
            square("via2", x + 0.7, below + UNIT / 2, 0.2)

# ==============================================================================
# Dummy ring
# ==============================================================================
# The ring's units are not in the schematic. Both plates of each are on vss,
# so LVS drops them as shorted dummies: the met3 plates join into one frame,
# and each top plate reaches it through via3 in the gap to the next unit.

ring = [(row, col) for row in range(-1, SIDE + 1) for col in range(-1, SIDE + 1)
        if row in (-1, SIDE) or col in (-1, SIDE)]
for row, col in ring:
    x, y = origin(row, col)
    mim(x, y)
    if row in (-1, SIDE) and col < SIDE:
        gap_x, gap_y = x + (UNIT + PITCH_X) / 2, y + UNIT / 2
        box("met4", x + UNIT - 0.1, gap_y - 0.5, gap_x + 0.2, gap_y + 0.5)
        for dy in (-0.2, 0.2):
            square("via3", gap_x, gap_y + dy, 0.2)
    elif row < SIDE:
        gap_x, gap_y = x + UNIT / 2, y + (UNIT + PITCH_Y) / 2
        box("met4", gap_x - 0.5, y + UNIT - 0.1, gap_x + 0.5, gap_y + 0.2)
        for dx in (-0.2, 0.2):
            square("via3", gap_x + dx, gap_y, 0.2)
    else:
        # the last corner shares the via3 of its left neighbour
        box("met4", x - (PITCH_X - UNIT) / 2 - 0.2, y + UNIT / 2 - 0.5, x + 0.1, y + UNIT / 2 + 0.5)

left, bottom = origin(-1, -1)
right, upper = origin(SIDE, SIDE)
for x1, y1, x2, y2 in [(left, bottom, right, bottom), (left, upper, right, upper),
                       (left, bottom, left, upper), (right, bottom, right, upper)]:
    box("met3", x1 - 0.14, y1 - 0.14, x2 + UNIT + 0.14, y2 + UNIT + 0.14)

# ==============================================================================
# Top plate
# ==============================================================================
# One met5 strap over each column of units, over the ring at both ends so
# that the end rows see the same, joined by a bus over the upper ring.

bus_y = origin(SIDE, 0)[1] + UNIT / 2
for col in range(SIDE):
    x0, y0 = origin(-1, col)
    box("met5", x0 + STRAP_X - 0.8, y0, x0 + STRAP_X + 0.8, bus_y + 0.8)
box("met5", origin(0, 0)[0] + STRAP_X - 0.8, bus_y - 0.8,
    origin(0, SIDE - 1)[0] + STRAP_X + 0.8, bus_y + 0.8)
label("met5", "top", origin(0, SIDE // 2)[0], bus_y)

# ==============================================================================
# Driver column
# ==============================================================================
# The switches and their gates stand in one column of bands left of the
# spines, a band a bit, with the sample timing and the top-plate switch on
# top and the dummy unit's two switches at the bottom. In a band the NMOS row
# and the PMOS row face each other across one channel of gate tracks, and each
# row has a channel of source/drain tracks on its rail side. Tracks are met2
# and every vertical wire met1. Bands alternate in orientation, so that
# neighbours share a rail. Nets from outside the band come down met1 buses on
# the left; a band's outputs meet on met1 columns on its right.

tracks = {}        # (net, y) -> x of its vias and ends
band_only = set()  # (net, y) of tracks that stay in their band
rails = {}         # (net, y) -> [tap kind, x1, x2]
BUSES = ["vdd", "vss", "vin", "vref", "hold", "enable", "enable_b"]
BAND_X0 = spine_x["vss"] - 25.0       # first device of every band
bus_x = {net: BAND_X0 - 1.6 - k * 0.6 for k, net in enumerate(BUSES)}
PORT_X = bus_x[BUSES[-1]] - 1.0


def track_at(net, x, y):
    tracks.setdefault((net, round(y, 3)), set()).add(x)


def stub(net, x, y_from, y_to):
    """met1 from a device's strip or head to its net's track or rail."""
    if (net, round(y_to, 3)) in rails:
        end = y_to - 0.145 if y_to < y_from else y_to + 0.145
        box("met1", x - STRIP / 2, min(y_from, end), x + STRIP / 2, max(y_from, end))
        return
    end = y_to - VIA_M if y_to < y_from else y_to + VIA_M
    box("met1", x - STRIP / 2, min(y_from, end), x + STRIP / 2, max(y_from, end))
    via1(x, y_to)
    track_at(net, x, y_to)


def column_at(net, x, levels):
    """met1 column joining a net's tracks at x."""
    box("met1", x - STRIP / 2, min(levels) - VIA_M, x + STRIP / 2, max(levels) + VIA_M)
    for level in levels:
        via1(x, level)
        track_at(net, x, level)


def band(base, flip, n_devices, p_devices, n_sd, gates, p_sd):
    """One band of an NMOS row and an optional PMOS row.

    Devices are (x, w, l, left, gate, right, lvt). n_sd, gates and p_sd list
    the track levels, each a tuple of nets that share it side by side, the
    source/drain levels from the diffusion outwards. Returns the height and
    the y of each net's tracks.
    """
    u_rail_n = 0.3
    u_sd_n = [u_rail_n + 0.55 + (len(n_sd) - 1 - k) * PITCH for k in range(len(n_sd))]
    edge_n = (u_sd_n[0] if n_sd else u_rail_n + 0.4) + 0.45
    wide_n = max(d[1] for d in n_devices)
    u_gate = [edge_n + wide_n + PAD + 0.1 + k * PITCH for k in range(len(gates))]
    if p_devices:
        wide_p = max(d[1] for d in p_devices)
        edge_p = u_gate[-1] + 0.1 + PAD + wide_p
        u_sd_p = [edge_p + 0.45 + k * PITCH for k in range(len(p_sd))]
        u_rail_p = (u_sd_p[-1] if p_sd else edge_p + 0.4) + 0.55
        height = u_rail_p + 0.3
    else:
        height = u_gate[-1] + 0.4

    def y(u):
        return base + height - u if flip else base + u

    found = {}

    def levels(entries, heights):
        for entry, u in zip(entries, heights):
            for net in entry:
                found.setdefault(net, []).append(y(u))
        return {net: y(u) for entry, u in zip(entries, heights) for net in entry}

    xs = [d[0] for d in n_devices + p_devices]
    rail_x1, rail_x2 = min(xs) - 0.8, max(xs) + 0.8
    n_track = levels(n_sd, u_sd_n)
    n_track["vss"] = y(u_rail_n)
    rails[("vss", round(y(u_rail_n), 3))] = ["p", rail_x1, rail_x2]
    gate_track = levels(gates, u_gate)
    if p_devices:
        p_track = levels(p_sd, u_sd_p)
        p_track["vdd"] = y(u_rail_p)
        rails[("vdd", round(y(u_rail_p), 3))] = ["n", rail_x1, rail_x2]

    def row(kind, devices, edge, up, sd_track):
        ends = []
        for x, w, l, left, gate, right, lvt in devices:
            x0 = x - l / 2 - SD
            length, strips, heads = canvas.fingers(x0, edge, up, w, l, [gate], [left, right])
            for net, xs_, y_end in strips:
                stub(net, xs_, y_end, sd_track[net])
            for net, xg, y_end in heads:
                stub(net, xg, y_end, gate_track[net])
            ends += [x0, x0 + length]
            if lvt:
                low, high = (edge, edge + w) if up else (edge - w, edge)
                box("lvtn", x0 - 0.18, low - 0.18, x0 + length + 0.18, high + 0.18)
        wide = max(d[1] for d in devices)
        low, high = (edge, edge + wide) if up else (edge - wide, edge)
        box("nsdm" if kind == "n" else "psdm", min(ends) - 0.125, low - 0.125, max(ends) + 0.125, high + 0.125)

    row("n", n_devices, y(edge_n), not flip, n_track)
    if p_devices:
        row("p", p_devices, y(edge_p), flip, p_track)
        well = sorted([y(edge_p - wide_p - 0.3), y(height + 0.1)])
        box("nwell", rail_x1 - 0.4, well[0], rail_x2 + 0.4, well[1])
    return height, found


def bit_band(base, flip, label_, data, widths):
    """Switches of one bit, its NAND to the vref PMOS and NOR to the vss NMOS.

    Positions: xin, xss, xref, then the gate pairs on dk, enable_b, dk and
    enable, each NMOS under the PMOS of the same gate.
    """
    vref_w, vss_w, vin_w = widths
    node, on_b, on = f"bottom{label_}", f"ref_on_b{label_}", f"vss_on{label_}"
    mid_n, mid_p = f"nand_mid{label_}", f"nor_mid{label_}"
    x = [BAND_X0 + k * 1.2 for k in range(7)]
    n_devices = [(x[0], vin_w, 0.15, "vin", "hold", node, True),                # xin
                 (x[1], vss_w, 0.15, node, on, "vss", False),                   # xss
                 (x[3], 0.42, 0.15, "vss", data, on, False),                    # NOR
                 (x[4], 0.42, 0.15, on, "enable_b", "vss", False),
                 (x[5], 0.84, 0.15, "vss", data, mid_n, False),                 # NAND
                 (x[6], 0.84, 0.15, mid_n, "enable", on_b, False)]
    p_devices = [(x[2], vref_w, 0.35, "vref", on_b, node, True),                # xref
                 (x[3], 1.68, 0.15, on, data, mid_p, False),                    # NOR
                 (x[4], 1.68, 0.15, mid_p, "enable_b", "vdd", False),
                 (x[5], 0.84, 0.15, "vdd", data, on_b, False),                  # NAND
                 (x[6], 0.84, 0.15, on_b, "enable", "vdd", False)]
    n_sd = [(node,), (on,), (on_b,), ("vin", mid_n)]
    gates = [("hold", on), (on_b,), (data,), ("enable_b",), ("enable",)]
    p_sd = [(node,), (on,), (on_b,), ("vref", mid_p)]
    height, found = band(base, flip, n_devices, p_devices, n_sd, gates, p_sd)
    for k, net in enumerate([on, on_b, node]):
        column_at(net, x[6] + 1.0 + k * 0.6, found[net])
    label("met2", data, PORT_X, found[data][0])
    track_at(data, PORT_X, found[data][0])
    return height, found, x[6] + 1.0 + 2 * 0.6


def dummy_band(base):
    """The dummy unit's switches: to vin while sampling, to vss after. The
    band hangs under the rail of bit 0, its gates at the bottom."""
    x = [BAND_X0 + k * 1.2 for k in range(2)]
    n_devices = [(x[0], 0.42, 0.15, "vin", "hold", "bottom_dummy", True),
                 (x[1], 0.42, 0.15, "bottom_dummy", "enable", "vss", False)]
    height, found = band(base, True, n_devices, [], [("bottom_dummy",), ("vin",)],
                         [("hold",), ("enable",)], [])
    return height, found, x[1] + 2.2


def timing_band(base, flip):
    """Sample timing chain and the top-plate switch xtop.

    Each stage's output meets on a met1 column right of the stage, which
    joins its NMOS and PMOS drains and the next gate. The chain's own hops
    share one track level in each channel.
    """
    stages = [("inv", "sample", "sample_b"), ("slow", "sample_b", "delay1"),
              ("slow", "delay1", "delay2"), ("slow", "delay2", "delay3"),
              ("slow", "delay3", "hold_b"), ("inv", "hold_b", "hold"),
              ("slow", "hold", "delay5"), ("slow", "delay5", "delay6")]
    n_devices, p_devices, outputs = [], [], []

    def strip(l):
        return l / 2 + SD / 2

    # a column 0.40 right of a drain strip, the next strip 0.40 further
    x = BAND_X0
    for kind, source, target in stages:
        l = 1.0 if kind == "slow" else 0.15
        if outputs:
            x = outputs[-1][1] + 0.40 + strip(l)
        n_devices.append((x, 0.42, l, "vss", source, target, False))
        p_devices.append((x, 0.84, l, "vdd", source, target, False))
        outputs.append((target, x + strip(l) + 0.40))
    x = outputs[-1][1] + 0.40 + strip(0.15)

    # enable = NOR(sample, delay6), then its inverter
    n_devices += [(x, 0.42, 0.15, "vss", "sample", "enable", False),
                  (x + 1.05, 0.42, 0.15, "enable", "delay6", "vss", False)]
    p_devices += [(x, 1.68, 0.15, "vdd", "sample", "enable_mid", False),
                  (x + 1.05, 1.68, 0.15, "enable_mid", "delay6", "enable", False)]
    outputs.append(("enable", x + 1.05 + strip(0.15) + 0.40))
    x = outputs[-1][1] + 0.40 + strip(0.15)
    n_devices.append((x, 0.42, 0.15, "vss", "enable", "enable_b", False))
    p_devices.append((x, 0.84, 0.15, "vdd", "enable", "enable_b", False))
    outputs.append(("enable_b", x + strip(0.15) + 0.40))
    x = outputs[-1][1] + 0.40 + strip(0.35) + 0.2

    # top-plate switch, lvt so that it passes vref at the slow corner
    p_devices.append((x, 1.0, 0.35, "vref", "sample_b", "top", True))
    top_x = x + strip(0.35)

    local = tuple(net for net, _ in outputs if net not in ("sample_b", "hold", "enable", "enable_b"))
    n_sd = [tuple(net for net, _ in outputs)]
    gates = [local, ("sample",), ("sample_b",), ("hold",), ("enable",), ("enable_b",)]
    p_sd = [tuple(net for net, _ in outputs) + ("top",), ("enable_mid",), ("vref",)]
    height, found = band(base, flip, n_devices, p_devices, n_sd, gates, p_sd)
    for net, x_col in outputs:
        column_at(net, x_col, found[net])
    for net in ("hold", "enable", "enable_b"):
        drain_n, gate, drain_p = found[net]    # only the gate track runs to the bus
        band_only.update({(net, round(drain_n, 3)), (net, round(drain_p, 3))})
    label("met2", "sample", PORT_X, found["sample"][0])
    track_at("sample", PORT_X, found["sample"][0])
    return height, found, top_x


# ==============================================================================
# Column of bands
# ==============================================================================

COLUMN_Y0 = -2.0
stack = [("dummy", None)] + [(str(bit), bit) for bit in range(BITS)] + [("timing", None)]
y = COLUMN_Y0
outputs = {}
for k, (name, bit) in enumerate(stack):
    flip = k % 2 == 0    # bit 0 keeps its NMOS row at the bottom
    if k:
        y -= 0.6         # the rail of the band below
    if name == "dummy":
        height, found, x_out = dummy_band(y)
        outputs["_dummy"] = (x_out, found["bottom_dummy"])
    elif name == "timing":
        height, found, top_x = timing_band(y, flip)
        top_level = found["top"][0]
    else:
        weight = 2 ** bit / 2 ** (BITS - 1)
        widths = (max(0.55, round(4.0 * weight, 2)), max(0.42, round(2.0 * weight, 2)),
                  max(0.42, round(2.0 * weight, 2)))
        height, found, x_out = bit_band(y, flip, name, f"d{bit}", widths)
        outputs[name] = (x_out, found[f"bottom{name}"])
    y += height

# ==============================================================================
# Band outputs to the spines
# ==============================================================================
# Each joins its spine on met1 between two rows of tracks, where no track of
# the array runs.

free = [row * PITCH_Y + 2.9 for row in range(SIDE)]
for net, (x, levels) in outputs.items():
    low, high = min(levels), max(levels)
    if net == "_dummy":
        level = low - 1.0     # below the array's lowest track
    else:
        level = min((y for y in free if low + 0.3 <= y <= high - 0.3), key=lambda y: abs(y - low))
    box("met1", x - STRIP / 2, min(low, level) - VIA_M, x + STRIP / 2, max(high, level) + VIA_M)
    box("met1", x - STRIP / 2, level - 0.13, spine_x[net] + 0.16, level + 0.13)
    for y in levels:
        via1(x, y)
        track_at(f"bottom{net}", x, y)
    spine_join(net, level)

# ==============================================================================
# Buses, rails and tracks
# ==============================================================================

for (net, level), xs in list(tracks.items()):
    if net in bus_x and (net, level) not in band_only:
        via1(bus_x[net], level)
        xs.add(bus_x[net])
bus_levels = {net: [level for name, level in tracks if name == net] for net in BUSES}
for (net, level), (tap, x1, x2) in rails.items():
    canvas.tap_strip(tap, x1, x2, level)
    via1(bus_x[net], level)
    bus_levels[net].append(level)
    right = spine_x["vss"] + 0.13 if net == "vss" else x2 + VIA_M
    box("met2", bus_x[net] - VIA_M, level - 0.15, right, level + 0.15)
    if net == "vss":
        spine_levels["vss"].append(level)
for net, levels in bus_levels.items():
    x = bus_x[net]
    box("met1", x - STRIP / 2, min(levels) - VIA_M, x + STRIP / 2, max(levels) + VIA_M)
for (net, level), xs in tracks.items():
    box("met2", min(xs) - VIA_M, level - TRACK / 2, max(xs) + VIA_M, level + TRACK / 2)

# ==============================================================================
# Spines
# ==============================================================================

for net, levels in spine_levels.items():
    x = spine_x[net]
    box("met2", x - 0.13, min(levels) - 0.16, x + 0.13, max(levels) + 0.16)

# ==============================================================================
# Top plate to xtop
# ==============================================================================
# The bus over the upper ring reaches over the spines' ends, then down onto
# a stack beside xtop, away from every bottom-plate wire.

stack_x = top_x + 1.2
box("met2", top_x - VIA_M, top_level - TRACK / 2, stack_x + 0.2, top_level + TRACK / 2)
canvas.via_up(stack_x, top_level, "met4")
box("met4", stack_x - 0.7, top_level - 0.7, stack_x + 0.7, top_level + 0.7)
square("via4", stack_x, top_level, 0.8)
box("met5", stack_x - 0.8, top_level - 0.8, stack_x + 0.8, bus_y + 0.8)
box("met5", stack_x - 0.8, bus_y - 0.8, origin(0, 0)[0] + STRAP_X, bus_y + 0.8)

# ==============================================================================
# Ports
# ==============================================================================

for net in ["vdd", "vss", "vin", "vref"]:
    levels = bus_levels[net]
    label("met1", net, bus_x[net], (min(levels) + max(levels)) / 2)

canvas.write(*sys.argv[1:3])

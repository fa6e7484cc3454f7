# ------------------------------------------------------------------------------
# sky130.py    SKY130 layers and drawing primitives for the cell scripts
# ------------------------------------------------------------------------------
# Coordinates are um. Each cell script draws into one Canvas, from the
# devices' own shapes; nothing here routes.

import os

import klayout.db as db

# ==============================================================================
# Layers and rules
# ==============================================================================

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "via4":  (71, 44), "met5":  (72, 20),
    "capm":  (89, 44), "nsdm":  (93, 44), "psdm":  (94, 20), "npc":   (95, 20),
    "lvtn":  (125, 44), "hvtp": (78, 44), "rpm":   (86, 20), "urpm":  (79, 20),
    "polyres": (66, 13), "areaid_sub": (81, 53),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
          "met4": (71, 5), "met5": (72, 5)}

SD     = 0.29    # source/drain length, gate to diffusion end
PAD    = 0.40    # gate contact centre beyond the diffusion
STRIP  = 0.26    # met1 strip and stub width
VIA_M  = 0.16    # via1 centre to the end of either metal

# channels of met2 tracks beside a row of devices
PITCH    = 0.42          # met2 track pitch
TRACK    = 0.26          # met2 track height
RAIL_GAP = 0.55          # rail centre to the nearest track
EDGE_GAP = 0.45          # last source/drain track to the diffusion
GATE_GAP = PAD + 0.1     # diffusion to the first gate track

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")


def nm(value):
    return int(round(value * 1000))


def column(low, high, size, pitch):
    """Centres of as many cuts of a size as fit from low to high at a pitch."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


# ==============================================================================
# Canvas
# ==============================================================================

class Canvas:
    """One top cell, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))

    def kit_cell(self, name, x, y):
        """Place a fixed cell of the kit's GDS with its origin at (x, y)."""
        kit = db.Layout()
        kit.read(KIT_GDS)
        source = kit.cell(name)
        target = self.layout.create_cell(name)
        target.copy_tree(source)
        self.top.insert(db.CellInstArray(target.cell_index(), db.Trans(nm(x), nm(y))))
        return target.dbbox()

    def write(self, gds_path, lef_path=None):
        """Write the GDS with the cell's lower left corner at the origin,
        and its LEF abstract beside it."""
        corner = self.top.bbox()
        self.top.transform(db.Trans(-corner.left, -corner.bottom))
        self.layout.write(gds_path)
        if lef_path:
            with open(lef_path, "w") as lef:
                lef.write(self.lef())

    def lef(self):
        """Abstract of kind BLOCK: each labelled port on the metal under its
        label, and every routing layer of the cell as one obstruction."""
        bbox = self.top.dbbox()
        names = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3",
                 "met4": "met4", "met5": "met5"}
        pins = {}
        for layer, (number, texttype) in LABELS.items():
            metal = db.Region(self.top.begin_shapes_rec(self.index[layer])).merged()
            for shape in self.top.shapes(self.layout.layer(number, texttype)).each():
                if not shape.is_text():
                    continue
                spot = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                for polygon in metal.interacting(db.Region(spot)).each():
                    for piece in polygon.decompose_trapezoids():
                        pins.setdefault(shape.text.string, []).append((names[layer], piece.bbox()))

        lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
                 f"MACRO {self.top.name}",
                 "  CLASS BLOCK ;",
                 "  ORIGIN 0 0 ;",
                 f"  FOREIGN {self.top.name} 0 0 ;",
                 f"  SIZE {bbox.width():.3f} BY {bbox.height():.3f} ;"]
        for name, pieces in sorted(pins.items()):
            use = {"vdd": "POWER", "vss": "GROUND"}.get(name, "SIGNAL")
            lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
            for layer, piece in pieces:
                lines += [f"      LAYER {layer} ;",
                          "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(
                              piece.left / 1000, piece.bottom / 1000,
                              piece.right / 1000, piece.top / 1000)]
            lines += ["    END", f"  END {name}"]
        lines.append("  OBS")
        for layer, name in names.items():
            if not db.Region(self.top.begin_shapes_rec(self.index[layer])).is_empty():
                lines += [f"    LAYER {name} ;",
                          f"      RECT 0.000 0.000 {bbox.width():.3f} {bbox.height():.3f} ;"]
        lines += ["  END", f"END {self.top.name}", "", "END LIBRARY", ""]
        return "\n".join(lines)

    # ==========================================================================
    # Cuts and stacks
    # ==========================================================================

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)

    def via_up(self, x, y, to):
        """Stack from met2 at (x, y) up to met3 or met4."""
        self.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.square("via2", x, y, 0.2)
        self.box("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        if to == "met4":
            self.square("via3", x, y, 0.2)
            self.box("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def gate_contact(self, x, y, l):
        """Poly head with licon, npc, li and mcon at (x, y) for a gate of
        length l; the met1 above it is the caller's."""
        half = max(l / 2, 0.165)
        self.box("poly", x - half, y - 0.135, x + half, y + 0.135)
        self.square("licon", x, y, 0.17)
        self.square("npc", x, y, 0.37)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square("mcon", x, y, 0.17)

    def tap_strip(self, kind, x1, x2, yc):
        """Substrate (p) or well (n) tap under a met2 rail."""
        self.box("tap", x1, yc - 0.205, x2, yc + 0.205)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, yc - 0.33, x2 + 0.125, yc + 0.33)
        licons = column(x1 + 0.06, x2 - 0.06, 0.17, 0.34)
        for xc in licons:
            self.square("licon", xc, yc, 0.17)
        li1, li2 = licons[0] - 0.165, licons[-1] + 0.165
        self.box("li", li1, yc - 0.085, li2, yc + 0.085)
        for xc in column(li1, li2, 0.17, 0.36):
            self.square("mcon", xc, yc, 0.17)
        self.box("met1", li1 - 0.06, yc - 0.145, li2 + 0.06, yc + 0.145)
        for xc in column(li1 + 0.025, li2 - 0.025, 0.15, 0.32):
            self.via1(xc, yc)

    def tap_column(self, kind, xc, y1, y2):
        """Vertical substrate (p) or well (n) tap with its met1, no via."""
        self.box("tap", xc - 0.205, y1, xc + 0.205, y2)
        self.box("psdm" if kind == "p" else "nsdm", xc - 0.33, y1 - 0.125, xc + 0.33, y2 + 0.125)
        licons = column(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
        for yc in licons:
            self.square("licon", xc, yc, 0.17)
        li1, li2 = licons[0] - 0.165, licons[-1] + 0.165
        self.box("li", xc - 0.085, li1, xc + 0.085, li2)
        for yc in column(li1, li2, 0.17, 0.36):
            self.square("mcon", xc, yc, 0.17)
        self.box("met1", xc - 0.145, li1 - 0.06, xc + 0.145, li2 + 0.06)

    def mim(self, x1, y1, x2, y2):
        """MIM capacitor: capm with the met4 top plate and its via3 array over
        a met3 bottom plate 0.14 um larger; the bottom plate's wiring is the
        caller's."""
        self.box("capm", x1, y1, x2, y2)
        self.box("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
        self.box("met4", x1, y1, x2, y2)
        for xc in column(x1 + 0.14, x2 - 0.14, 0.2, 0.4):
            for yc in column(y1 + 0.14, y2 - 0.14, 0.2, 0.4):
                self.square("via3", xc, yc, 0.2)

    # ==========================================================================
    # MOS fingers
    # ==========================================================================

    def fingers(self, x0, edge, up, w, l, gates, diffs, sd=SD):
        """A row of fingers that share diffusion, left diffusion end at x0.

        edge is the diffusion edge on the source/drain side, and up says that
        the gates are contacted beyond the far edge. Draws diffusion, poly
        and contacts up to met1; returns the length, the source/drain strips
        as (net, x, y of the strip's outer end) and the gate heads as (net,
        x, y of the head's outer met1 end). Implants and wells are the
        caller's. A larger sd spaces short gates far enough for their
        heads.
        """
        sign = 1 if up else -1

        def y(local):
            return edge + sign * local

        def local_box(layer, x1, y1, x2, y2):
            self.box(layer, x1, y(y1), x2, y(y2))

        length = len(gates) * l + (len(gates) + 1) * sd
        local_box("diff", x0, 0, x0 + length, w)

        strips = []
        licons = column(0.06, w - 0.06, 0.17, 0.34)
        li_low, li_high = licons[0] - 0.085 - 0.08, licons[-1] + 0.085 + 0.08
        mcons = column(li_low, li_high, 0.17, 0.36)
        for k, net in enumerate(diffs):
            xs = x0 + sd / 2 + k * (l + sd)
            for yc in licons:
                local_box("licon", xs - 0.085, yc - 0.085, xs + 0.085, yc + 0.085)
            local_box("li", xs - 0.085, li_low, xs + 0.085, li_high)
            for yc in mcons:
                local_box("mcon", xs - 0.085, yc - 0.085, xs + 0.085, yc + 0.085)
            strip_top = mcons[-1] + 0.085 + 0.06
            local_box("met1", xs - STRIP / 2, mcons[0] - 0.145, xs + STRIP / 2, strip_top)
            strips.append((net, xs, y(strip_top)))

        heads = []
        for k, net in enumerate(gates):
            xg = x0 + sd + k * (l + sd) + l / 2
            half = max(l / 2, 0.165)
            local_box("poly", xg - l / 2, -0.13, xg + l / 2, w + PAD)
            local_box("poly", xg - half, w + PAD - 0.135, xg + half, w + PAD + 0.135)
            local_box("licon", xg - 0.085, w + PAD - 0.085, xg + 0.085, w + PAD + 0.085)
            local_box("npc", xg - 0.185, w + PAD - 0.185, xg + 0.185, w + PAD + 0.185)
            local_box("li", xg - 0.085, w + PAD - 0.165, xg + 0.085, w + PAD + 0.165)
            local_box("mcon", xg - 0.085, w + PAD - 0.085, xg + 0.085, w + PAD + 0.085)
            heads.append((net, xg, y(w + PAD - 0.145)))
        return length, strips, heads


# ==============================================================================
# Tracks and rails
# ==============================================================================

class Wiring:
    """met2 tracks and tap rails that vertical met1 stubs end on.

    tracks maps (net, y) to the x of the vias on that track, and rails maps
    (net, y) to [tap kind, x1, x2]. The cell script draws both once every
    stub is placed.
    """

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = {}
        self.rails = {}

    def stub(self, net, x, y_from, y_to):
        """met1 from a device strip or head to the track or rail of its net.

        A stub onto a rail ends on the tap's met1 and needs no via of its own.
        """
        if (net, y_to) in self.rails:
            end = y_to - 0.145 if y_to < y_from else y_to + 0.145
            self.canvas.box("met1", x - STRIP / 2, y_from, x + STRIP / 2, end)
            return
        end = y_to - VIA_M if y_to < y_from else y_to + VIA_M
        self.canvas.box("met1", x - STRIP / 2, y_from, x + STRIP / 2, end)
        self.canvas.via1(x, y_to)
        self.tracks.setdefault((net, y_to), set()).add(x)

    def levels_of(self, net):
        return sorted({level for name, level in list(self.tracks) + list(self.rails)
                       if name == net})

    def join(self, net, x):
        """A met1 column at x through every level of the net."""
        levels = self.levels_of(net)
        self.canvas.box("met1", x - STRIP / 2, levels[0] - VIA_M, x + STRIP / 2, levels[-1] + VIA_M)
        for level in levels:
            self.canvas.via1(x, level)
            self.tracks.setdefault((net, level), set()).add(x)

    def draw_rails(self):
        """Each rail's tap strip with its met2 over every via."""
        for (net, level), (tap, x1, x2) in self.rails.items():
            self.canvas.tap_strip(tap, x1, x2, level)
            xs = self.tracks.get((net, level), set()) | {x1, x2}
            self.canvas.box("met2", min(xs) - VIA_M, level - 0.15, max(xs) + VIA_M, level + 0.15)

    def draw_tracks(self, height):
        """Each track that is not a rail, from its first via to its last."""
        for (net, level), xs in self.tracks.items():
            if (net, level) not in self.rails:
                self.canvas.box("met2", min(xs) - VIA_M, level - height / 2,
                                max(xs) + VIA_M, level + height / 2)


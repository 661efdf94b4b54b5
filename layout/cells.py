# Placement and wiring helpers shared by every drawn cell

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0), "PWell": (46, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Vmim": (129, 0),
}
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
VIAS = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1"}
TEXT_DATATYPE = 25
LEFT, RIGHT = -1, 1

# via pads: cut 0.19 um, pads 0.29 um; pads between two vias 0.52 um long for minimum area
CUT = 0.095
PAD = 0.145
INNER_PAD = 0.26


class Cell:
    """One top cell of a fresh layout in the kit's technology.

    Coordinates are in um. Every drawing method takes a mirror factor s (+1 or -1) that
    multiplies x, so a symmetric cell can be drawn once in u, the distance from its centre line.
    """

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x1, y1, x2, y2, s=1):
        x1, x2 = s * x1, s * x2
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)

    def label(self, metal, text, x, y, s=1):
        number = LAYERS[METALS[metal]][0]
        self.top.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(pya.DText(text, s * x, y))

    def hwire(self, metal, x1, x2, y, w=0.2, s=1):
        """A wire from x1 to x2 at y, its ends square by half its width."""
        self.rect(METALS[metal], min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2, s)

    def vwire(self, metal, x, y1, y2, w=0.2, s=1):
        self.rect(METALS[metal], x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2, s)

    def via(self, x, y, low, high, narrow=False, s=1):
        """A stack of single vias from Metal<low> to Metal<high>, for levels 1 to 5 (Metal1 to Metal5).

        narrow pads are as thin across x as the enclosure rules allow (0.21 um on Metal1, 0.2 above).
        """
        if high > 5:
            raise ValueError("via() stacks up to Metal5; use top_via() for TopMetal1")
        for level in range(low, high):
            self.rect(VIAS[level], x - CUT, y - CUT, x + CUT, y + CUT, s)
        for metal in range(low, high + 1):
            tall = INNER_PAD if low < metal < high else PAD
            wide = (0.105 if metal == 1 else 0.1) if narrow else PAD
            self.rect(METALS[metal], x - wide, y - tall, x + wide, y + tall, s)

    def top_via(self, x, y, s=1):
        """One TopVia1 (0.42 um) from Metal5 to TopMetal1, with the enclosures of both.

        The TopMetal1 pad (1.26 um) is narrower than the layer's 1.64 um minimum width, so that
        pads fit beside other TopMetal1: join it to a wider TopMetal1 shape."""
        self.rect("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, s)
        self.rect("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, s)
        self.rect("TopMetal1", x - 0.63, y - 0.63, x + 0.63, y + 0.63, s)

    def pcell(self, kind, parameters, x, y, rotation=pya.DTrans.R0):
        """A kit PCell (library SG13_dev) placed at (x, y); parameters are strings such as '2u'."""
        cell = self.layout.create_cell(kind, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"no PCell {kind}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))
        return cell

    def ptap(self, x1, y1, x2, y2):
        self.pcell("ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)

    def ntap(self, x1, y1, w=1.0, l=1.0):
        """An n-well tie; the kit wants it at least 1 um wide (NBL.a)."""
        self.pcell("ntap1", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"}, x1, y1)

    def device(self, kind, w, l, ng, s, u0, y0, flip=False):
        return Device(self, kind, w, l, ng, s, u0, y0, flip)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        print(f"wrote {path}")


class Device:
    """A kit MOS PCell at u0 (its left edge in its own frame) and y0, mirrored when s = -1.

    flip turns it upside down about y0, so that its gate side faces down. strips are the
    Metal1 source and drain strips as (u, bottom, top), left to right; fingers the poly gates
    as (u1, u2, bottom, top).
    """

    def __init__(self, cell, kind, w, l, ng, s, u0, y0, flip=False):
        self.cell = cell
        layout = cell.layout
        rotation = {(False, 1): pya.DTrans.R0, (False, -1): pya.DTrans.M90,
                    (True, 1): pya.DTrans.M0, (True, -1): pya.DTrans.R180}[flip, s]
        pcell = cell.pcell(kind, {"w": w, "l": l, "ng": ng}, s * u0, y0, rotation)
        self.s, self.u0, self.y0 = s, u0, y0
        metal = pya.Region(pcell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
        poly = pya.Region(pcell.begin_shapes_rec(layout.layer(*LAYERS["GatPoly"]))).merged()
        dbu = layout.dbu

        def span(b):
            low, high = b.bottom * dbu, b.top * dbu
            return (y0 - high, y0 - low) if flip else (y0 + low, y0 + high)

        self.strips = sorted((u0 + (b.left + b.right) / 2 * dbu, *span(b)) for b in (p.bbox() for p in metal.each()))
        self.fingers = sorted((u0 + b.left * dbu, u0 + b.right * dbu, *span(b)) for b in (p.bbox() for p in poly.each()))

    def rect(self, layer, u1, y1, u2, y2):
        self.cell.rect(layer, u1, y1, u2, y2, self.s)

    def strip(self, index):
        return self.strips[index][0]

    def gate_bar(self, y1, y2, m1=None, widen=0.0, contacts=True):
        """Poly fingers joined by a poly bar at y1..y2 with contacts, and Metal1 over it (m1 = its y
        range). contacts=False draws the poly alone."""
        for u1, u2, p1, p2 in self.fingers:
            if y1 > p2 + 1e-6:
                self.rect("GatPoly", u1, p2, u2, y1)
            elif p1 > y2 + 1e-6:
                self.rect("GatPoly", u1, y2, u2, p1)
        ua, ub = self.fingers[0][0], self.fingers[-1][1]
        if ub - ua < 0.30 + widen:
            middle = (ua + ub) / 2
            ua, ub = middle - 0.15 - widen / 2, middle + 0.15 + widen / 2
        self.rect("GatPoly", ua, y1, ub, y2)
        count = max(1, int((ub - ua - 0.14 + 0.18) / 0.34 + 1e-9))
        start = (ua + ub) / 2 - (count * 0.34 - 0.18) / 2
        yc = (y1 + y2) / 2
        if contacts:
            for n in range(count):
                self.rect("Cont", start + n * 0.34, yc - 0.08, start + n * 0.34 + 0.16, yc + 0.08)
            m1 = m1 or (y1, y2)
            self.rect("Metal1", ua, m1[0], ub, m1[1])
        return ua, ub

    def strap(self, indices, y1, y2, u_from=None, u_to=None):
        """Strips joined by a Metal1 bar at y1..y2, which may run on to u_from or u_to."""
        us = []
        for index in indices:
            u, b, t = self.strips[index]
            us.append(u)
            if y1 >= t:
                self.rect("Metal1", u - 0.08, t, u + 0.08, y2)
            else:
                self.rect("Metal1", u - 0.08, y1, u + 0.08, b)
        lo = min(us + [u_from if u_from is not None else us[0]]) - 0.08
        hi = max(us + [u_to if u_to is not None else us[0]]) + 0.08
        self.rect("Metal1", lo, y1, hi, y2)

    def extend(self, index, y):
        """A strip run on in Metal1 to y."""
        u, b, t = self.strips[index]
        self.rect("Metal1", u - 0.08, min(b, y), u + 0.08, max(t, y))

# comparator_core layout: the kit's PCells placed and wired by coordinates.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator_core.py
# It writes build/gds/comparator_core.gds (or the path in $COMPARATOR_GDS).
#
# Floorplan (um, x = 0 is the centre line, y up, 53 by 16). Everything is drawn once in u, the
# distance from the centre line, and placed at x = s * u with s = -1 on the intp side (left) and
# s = +1 on the intn side (right), so the two halves are mirror images. Only the crossings that
# a mirror cannot avoid (the quad's bottom row and the cross-coupled outputs) break it: there
# each net runs on one track on its own side and on the other track across the centre, with one
# net under the other on a short Metal1 bridge (twisted()).
#
#   y 13.0-14.0   reset and latch PMOS in one n-well, vdd rail above, clk Metal2 above that
#   y  9.8-10.8   latch NMOS, gates on the poly shared with the PMOS above
#   y  4.7- 7.9   input quad, two rows: top A B, bottom B A (A = inputp, B = inputn),
#                 a dummy at both ends of each row, tail strap between the rows
#   y  1.4- 2.4   tail device
#   y -0.5- 0.0   substrate tie (vss) along the whole bottom
#   |u| 8.1-9.8   fixed integration capacitor of the side
#   |u| 10.5-24.3 trim array of the side (y 2.5-10.4): 8 rows of two slots in 4 pairs, plates
#                 wired out at the outer edge, gates to a Metal2 spine at |u| 10.1
#
# Metal1 for device straps, Metal2 for horizontal runs, Metal3 for the vertical trunks
# (inp, inn at |x| 6.5; intp, intn at |x| 7.3; clk at |x| 2.0; tail at |x| 2.8).

import os

import pya

OUT = os.environ.get("COMPARATOR_GDS", "build/gds/comparator_core.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("comparator_core")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "pSD": (14, 0)}
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3"}
VIAS = {1: "Via1", 2: "Via2"}
LEFT, RIGHT = -1, 1


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def urect(layer, s, u1, y1, u2, y2):
    rect(layer, s * u1, y1, s * u2, y2)


def label(metal, text, s, u, y):
    number = LAYERS[METALS[metal]][0]
    top.shapes(ly.layer(number, 25)).insert(pya.DText(text, s * u, y))


def hwire(metal, s, u1, u2, y, w=0.2):
    """A wire from u1 to u2 at y, its ends square by half its width."""
    urect(METALS[metal], s, min(u1, u2) - w / 2, y - w / 2, max(u1, u2) + w / 2, y + w / 2)


def vwire(metal, s, u, y1, y2, w=0.2):
    urect(METALS[metal], s, u - w / 2, min(y1, y2) - w / 2, u + w / 2, max(y1, y2) + w / 2)


def via(s, u, y, low, high, narrow=False):
    """Vias from Metal<low> to Metal<high> at (s*u, y), 0.29 um pads; pads between are 0.52 long for min area.

    narrow pads are as thin as the enclosure rules allow across x (0.21 um on Metal1, 0.2 above).
    """
    for level in range(low, high):
        urect(VIAS[level], s, u - 0.095, y - 0.095, u + 0.095, y + 0.095)
    for metal in range(low, high + 1):
        tall = 0.26 if low < metal < high else 0.145
        wide = (0.105 if metal == 1 else 0.1) if narrow else 0.145
        urect(METALS[metal], s, u - wide, y - tall, u + wide, y + tall)


class Device:
    """A kit MOS PCell at u0 (its left edge in its own frame) and y0, mirrored when s = -1.

    flip turns it upside down about y0, so that its gate side faces down.
    """

    def __init__(self, kind, w, l, ng, s, u0, y0, flip=False):
        cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
        if cell is None:
            raise RuntimeError(f"no PCell {kind}")
        self.s, self.u0, self.y0 = s, u0, y0
        rotation = {(False, 1): pya.DTrans.R0, (False, -1): pya.DTrans.M90,
                    (True, 1): pya.DTrans.M0, (True, -1): pya.DTrans.R180}[flip, s]
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(s * u0, y0))))
        metal = pya.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
        poly = pya.Region(cell.begin_shapes_rec(ly.layer(5, 0))).merged()
        dbu = ly.dbu

        def span(b):
            low, high = b.bottom * dbu, b.top * dbu
            return (y0 - high, y0 - low) if flip else (y0 + low, y0 + high)

        self.strips = sorted((u0 + (b.left + b.right) / 2 * dbu, *span(b)) for b in (p.bbox() for p in metal.each()))
        self.fingers = sorted((u0 + b.left * dbu, u0 + b.right * dbu, *span(b)) for b in (p.bbox() for p in poly.each()))

    def strip(self, index):
        return self.strips[index][0]

    def gate_bar(self, y1, y2, m1=None, widen=0.0, contacts=True):
        """Poly fingers joined by a poly bar at y1..y2 with contacts, and Metal1 over it (m1 = its y
        range). contacts=False draws the poly alone."""
        s = self.s
        for u1, u2, p1, p2 in self.fingers:
            if y1 > p2 + 1e-6:
                urect("GatPoly", s, u1, p2, u2, y1)
            elif p1 > y2 + 1e-6:
                urect("GatPoly", s, u1, y2, u2, p1)
        ua, ub = self.fingers[0][0], self.fingers[-1][1]
        if ub - ua < 0.30 + widen:
            middle = (ua + ub) / 2
            ua, ub = middle - 0.15 - widen / 2, middle + 0.15 + widen / 2
        urect("GatPoly", s, ua, y1, ub, y2)
        count = max(1, int((ub - ua - 0.14 + 0.18) / 0.34 + 1e-9))
        start = (ua + ub) / 2 - (count * 0.34 - 0.18) / 2
        yc = (y1 + y2) / 2
        if contacts:
            for n in range(count):
                urect("Cont", s, start + n * 0.34, yc - 0.08, start + n * 0.34 + 0.16, yc + 0.08)
            m1 = m1 or (y1, y2)
            urect("Metal1", s, ua, m1[0], ub, m1[1])
        return ua, ub

    def strap(self, indices, y1, y2, u_from=None, u_to=None):
        """Strips joined by a Metal1 bar at y1..y2, which may run on to u_from or u_to."""
        s = self.s
        us = []
        for index in indices:
            u, b, t = self.strips[index]
            us.append(u)
            if y1 >= t:
                urect("Metal1", s, u - 0.08, t, u + 0.08, y2)
            else:
                urect("Metal1", s, u - 0.08, y1, u + 0.08, b)
        lo = min(us + [u_from if u_from is not None else us[0]]) - 0.08
        hi = max(us + [u_to if u_to is not None else us[0]]) + 0.08
        urect("Metal1", s, lo, y1, hi, y2)

    def extend(self, index, y):
        """A strip run on in Metal1 to y."""
        u, b, t = self.strips[index]
        urect("Metal1", self.s, u - 0.08, min(b, y), u + 0.08, max(t, y))


def ptap(x1, y1, x2, y2):
    cell = ly.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x1, y1))))


def ntap(x1, y1):
    cell = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x1, y1))))


HALF_WIDTH = 26.5
C_IN, C_INT, SPINE, CHANNEL, PLATE_END = 6.5, 7.3, 10.1, 25.1, 25.9
INNER, OUTER = 10.5, 17.9          # the trim array's two slots
CLK_TRUNK, TAIL_TRUNK = 2.0, 2.8
SIDES = {LEFT: {"int": "intp", "in": "inp", "out": "outn", "plate": "platep"},
         RIGHT: {"int": "intn", "in": "inn", "out": "outp", "plate": "platen"}}

# substrate tie along the bottom, the block's one vss
ptap(-HALF_WIDTH, -0.5, HALF_WIDTH, 0.0)
label(1, "vss", LEFT, 0.0, -0.25)

# ---------------------------------------------------------------- tail (centred, symmetric)
tail = Device("nmos", "4u", "0.13u", 4, RIGHT, -1.17, 1.4)
for index in (0, 2, 4):                      # sources to the substrate tie
    tail.extend(index, -0.2)
tail.gate_bar(2.8, 3.1)                      # clk
for s in (LEFT, RIGHT):
    # drains up to the quad's tail strap on Metal3 at |x| = 2.8, clear of the quad's crossings
    via(s, 0.51, 1.9, 1, 2)
    hwire(2, s, 0.0, TAIL_TRUNK, 1.9)
    via(s, TAIL_TRUNK, 1.9, 2, 3)
    vwire(3, s, TAIL_TRUNK, 1.9, 6.3)
    via(s, TAIL_TRUNK, 6.3, 1, 3)
    # clk: two trunks at |x| = 2.0 from the tail's gate up to the reset gates, one on each side,
    # 0.3 um or more from the cross-coupled pair's wires
    urect("Metal1", s, 0.0, 2.8, CLK_TRUNK + 0.145, 3.1)
    via(s, CLK_TRUNK, 2.95, 1, 3)
    vwire(3, s, CLK_TRUNK, 2.95, 15.4)
label(3, "clk", RIGHT, CLK_TRUNK, 3.5)

# ---------------------------------------------------------------- input quad
# top row (y 6.9-7.9): A on the left, B on the right; bottom row (y 4.7-5.7): B left, A right
# (A = inputp, B = inputn, each 2u/0.5u with 2 fingers, source drain source), a 1u/0.5u dummy at
# both ends of each row. Gate vias on the middle of each bar, drain vias on the middle strip.
Y_BOTTOM, Y_TOP = 4.7, 6.9
QUAD, DUMMY, MIDDLE = 1.3, 3.8, 2.33
quad = {}
for row, y0 in (("bottom", Y_BOTTOM), ("top", Y_TOP)):
    for s in (LEFT, RIGHT):
        own = (s == LEFT) == (row == "top")      # A (inputp) where True
        quad[row, s] = (Device("nmos", "2u", "0.5u", 2, s, QUAD, y0), "A" if own else "B")
        dummy = Device("nmos", "1u", "0.5u", 1, s, DUMMY, y0)
        bar = (4.0, 4.3) if row == "bottom" else (8.3, 8.6)
        dummy.gate_bar(*bar)
        dummy.strap([0, 1], *bar, u_to=5.6)

# tail strap between the rows, on every source strip
for s in (LEFT, RIGHT):
    quad["bottom", s][0].strap([0, 2], 6.1, 6.5)
    quad["top", s][0].strap([0, 2], 6.1, 6.5)

# gate bars: below the bottom row (Metal1 down to 3.5), above the top row (Metal1 up to 9.1)
for (row, s), (device, which) in quad.items():
    if row == "bottom":
        device.gate_bar(4.0, 4.3, m1=(3.5, 4.3))
    else:
        device.gate_bar(8.3, 8.6, m1=(8.3, 9.1))


def twisted(inner, end, low, high, hop, narrow=False):
    """Two nets that cross at the centre line, mirror images of each other but for a Metal1 bridge.

    The left net starts at x = -inner on track low, the right one at x = +inner; each runs to the
    centre on low and on to x = -+end on the far side on high. The left net steps up on Metal2
    at x = 0; the right one passes under it on a Metal1 bridge from x = +hop (low) to -hop (high).
    narrow gives the bridge's vias the thinnest pads across the track that the rules allow.
    """
    via(LEFT, inner, low, 1, 2)                  # left device: low track to the centre,
    hwire(2, LEFT, inner, 0.0, low)              # up at x = 0, high track to the right
    vwire(2, RIGHT, 0.0, low, high)
    hwire(2, RIGHT, 0.0, end, high)
    via(RIGHT, inner, low, 1, 2)                 # right device: low track to x = +hop,
    hwire(2, RIGHT, inner, hop, low)             # Metal1 bridge to x = -hop, high track to the left
    via(RIGHT, hop, low, 1, 2, narrow)
    vwire(1, RIGHT, hop, low, high, w=0.16)
    hwire(1, RIGHT, hop, -hop, high, w=0.16)
    via(LEFT, hop, high, 1, 2, narrow)
    hwire(2, LEFT, hop, end, high)


# inputs: top row straight out to the trunks at 8.7; bottom row twisted, 3.65 then 4.15
for s in (LEFT, RIGHT):
    via(s, MIDDLE, 8.7, 1, 2)
    hwire(2, s, MIDDLE, C_IN, 8.7)
twisted(MIDDLE, C_IN, 3.65, 4.15, 0.5)
for s in (LEFT, RIGHT):
    for y in (4.15, 8.7):
        via(s, C_IN, y, 2, 3)
    vwire(3, s, C_IN, 0.6, 8.7)
    label(3, SIDES[s]["in"], s, C_IN, 0.8)

# drains (the middle strip): top row straight out at 7.4; bottom row twisted, 4.95 then 5.45
for s in (LEFT, RIGHT):
    via(s, MIDDLE, 7.4, 1, 2)
    hwire(2, s, MIDDLE, C_INT, 7.4)
twisted(MIDDLE, C_INT, 4.95, 5.45, 0.5)

# substrate tie beside each end of the quad, for the dummies
for s in (LEFT, RIGHT):
    ptap(min(s * 5.4, s * 5.9), 0.4, max(s * 5.4, s * 5.9), 9.1)
    urect("Metal1", s, 5.48, -0.3, 5.82, 0.6)

# ---------------------------------------------------------------- latch and reset
YN, YP = 9.8, 13.0
for s in (LEFT, RIGHT):
    n = SIDES[s]
    latch_n = Device("nmos", "1u", "0.13u", 1, s, 0.8, YN)       # drain (out) inner, source (int) outer
    latch_p = Device("pmos", "1u", "0.13u", 1, s, 0.8, YP)       # drain (out) inner, source (vdd) outer
    reset_out = Device("pmos", "0.5u", "0.13u", 1, s, 2.1, YP)    # drain (out) inner, source (vdd) outer
    reset_int = Device("pmos", "1u", "0.13u", 1, s, 3.4, YP)      # source (vdd) inner, drain (int) outer
    # the shared gate: one poly line from the NMOS to the PMOS, a pad with its contact in between
    u1, u2 = latch_n.fingers[0][0], latch_n.fingers[0][1]
    urect("GatPoly", s, u1, latch_n.fingers[0][3], u2, latch_p.fingers[0][2])
    urect("GatPoly", s, u1, 11.6, 1.66, 12.2)
    urect("Cont", s, 1.375, 11.82, 1.535, 11.98)
    urect("Metal1", s, 1.305, 11.505, 1.605, 12.295)
    # out: NMOS drain to PMOS drain
    urect("Metal1", s, 0.87, YN + 1.0, 1.03, YP)
    label(1, n["out"], s, 0.95, 11.0)
    # int: NMOS source out to the trunk
    via(s, 1.46, 10.3, 1, 2)
    hwire(2, s, 1.46, C_INT, 10.3)
    # vdd: PMOS sources up to the rail
    for device, index in ((latch_p, 1), (reset_out, 1), (reset_int, 0)):
        device.extend(index, 14.6)
    # reset of out: drain to the out line
    via(s, 2.25, 13.25, 1, 2)
    via(s, 0.95, 13.25, 1, 2)
    hwire(2, s, 0.95, 2.25, 13.25)
    # reset of int: drain to the trunk
    via(s, 4.06, 13.5, 1, 2)
    hwire(2, s, 4.06, C_INT, 13.5)
    # clk: one poly bar under both reset gates
    for device in (reset_out, reset_int):
        u1, u2, p1, p2 = device.fingers[0]
        urect("GatPoly", s, u1, 12.4, u2, p1)
    urect("GatPoly", s, 2.355, 12.4, 3.955, 12.7)
    for u in (2.425, 2.945, 3.465):
        urect("Cont", s, u, 12.47, u + 0.16, 12.63)
    urect("Metal1", s, 2.355, 12.4, 3.955, 12.7)
    # reached from above the vdd rail, so that no clk wire runs beside the cross-coupled pair
    via(s, 3.1, 12.55, 1, 3)
    vwire(3, s, 3.1, 12.55, 15.4)
    via(s, 3.1, 15.4, 2, 3)
    hwire(2, s, 0.0, 3.1, 15.4)
    # n-well tie
    ntap(min(s * 4.9, s * 5.9), YP)
    urect("Metal1", s, 4.98, 13.9, 5.82, 14.6)

# cross-coupled gates, twisted like the quad's bottom row: outn leaves the left out line at
# 11.65 and reaches the right gate pad at 12.15, outp the mirror image, with outp under outn on
# a Metal1 bridge at the centre. A plain crossing, with outp always on the upper track, gave
# outp 0.022 fF more coupling to clk than outn and -0.5 mV of offset.
twisted(0.95, 1.455, 11.65, 12.15, 0.45, narrow=True)
for s in (LEFT, RIGHT):
    via(s, 1.455, 12.15, 1, 2)
for s in (LEFT, RIGHT):
    via(s, CLK_TRUNK, 15.4, 2, 3)

rect("Metal1", -5.82, 14.4, 5.82, 14.8)      # vdd rail
label(1, "vdd", RIGHT, 0.0, 14.6)
rect("NWell", -6.3, 12.3, 6.3, 15.1)
rect("pSD", -4.39, 12.7, 4.39, 14.3)

# ---------------------------------------------------------------- integration node trunks
for s in (LEFT, RIGHT):
    for y in (5.45, 7.4, 9.45, 10.3, 13.5):
        via(s, C_INT, y, 2, 3)
    vwire(3, s, C_INT, 5.45, 13.5)

# ---------------------------------------------------------------- fixed capacitors
for s in (LEFT, RIGHT):
    fixed = Device("nmos", "4u", "1u", 1, s, 8.1, 5.0)
    fixed.gate_bar(9.3, 9.6)
    via(s, 8.94, 9.45, 1, 2)
    fixed.strap([0, 1], 4.2, 4.5)
    fixed.extend(0, -0.2)

# ---------------------------------------------------------------- trim arrays
# Eight rows of two slots (inner u 10.5, outer u 17.9) in four pairs. In each pair the upper row
# is turned upside down, so that both rows' gates meet on one poly bar between them, and the
# plate straps of facing rows are shared too. The bar is poly alone, contacted only at the
# Metal2 spine: Metal1 along it, 0.19 um from both rows' strip ends, coupled 7 fF more of each
# integration node to its plates. Rows 1-4 are bit 6, rows 5-6 bit 5, row 7 bit 4;
# row 0 holds bits 0, 1, 2 (inner) and bit 3 (outer), whose plates leave downwards on their own
# tracks.
ROW0, PAIR, TURNED = 3.0, 1.91, 1.11        # pair p: row 2p at y0, row 2p+1 turned at y0 + 1.11
BITS = [None, 6, 6, 6, 6, 5, 5, 4]
for s in (LEFT, RIGHT):
    plate = SIDES[s]["plate"]
    groups = {6: [], 5: [], 4: []}
    rows = []
    for pair in range(4):
        ya = ROW0 + pair * PAIR
        for row, y, turned in ((2 * pair, ya, False), (2 * pair + 1, ya + TURNED, True)):
            if row == 0:
                devices = [(Device("nmos", "0.15u", "0.32u", 1, s, INNER, y), 0),
                           (Device("nmos", "0.3u", "0.32u", 2, s, INNER + 1.41, y), 1),
                           (Device("nmos", "0.6u", "0.32u", 4, s, INNER + 3.58, y), 2),
                           (Device("nmos", "1.2u", "0.32u", 8, s, OUTER, y), 3)]
            else:
                devices = [(Device("nmos", "1.2u", "0.32u", 8, s, u0, y, turned), BITS[row]) for u0 in (INNER, OUTER)]
            rows.append((row, y, turned, devices))
        # the pair's gate bar: poly from the fingers' ends along the row, contacted at the spine
        bar = (ya + 0.405, ya + 0.705)
        for row, y, turned, devices in rows[-2:]:
            for device, bit in devices:
                device.gate_bar(*bar, contacts=False)
        last = max(device.fingers[-1][1] for _, _, _, devices in rows[-2:] for device, _ in devices)
        urect("GatPoly", s, SPINE - 0.2, bar[0], last, bar[1])
        urect("Cont", s, SPINE + 0.05, ya + 0.475, SPINE + 0.21, ya + 0.635)
        urect("Metal1", s, SPINE - 0.15, ya + 0.41, SPINE + 0.26, ya + 0.7)
        via(s, SPINE, ya + 0.555, 1, 2)
    for row, y, turned, devices in rows:
        if row == 0:
            for (device, bit), track in zip(devices, (0.5, 1.0, 1.5, 2.0)):
                device.strap(range(len(device.strips)), y - 0.5, y - 0.2)
                device.extend(0, track)
                via(s, device.strip(0), track, 1, 2)
                hwire(2, s, device.strip(0), PLATE_END, track)
                label(2, f"{plate}{bit}", s, PLATE_END - 0.1, track)
            continue
        strap = (y + 0.25, y + 0.55) if turned else (y - 0.55, y - 0.25)
        for device, bit in devices:
            device.strap(range(len(device.strips)), *strap, u_to=CHANNEL + 0.07)
        if turned:
            via(s, CHANNEL, y + 0.4, 1, 2)
            groups[BITS[row]].append(y + 0.4)
    for bit, ys in groups.items():
        if len(ys) > 1:
            vwire(2, s, CHANNEL, min(ys), max(ys))
        hwire(2, s, CHANNEL, PLATE_END, min(ys))
        label(2, f"{plate}{bit}", s, PLATE_END - 0.1, min(ys))
    vwire(2, s, SPINE, ROW0 + 0.555, 9.45)
    for y in (7.4, 9.45):                    # spine to the int trunk
        hwire(2, s, C_INT, SPINE, y)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}")

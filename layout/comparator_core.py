# comparator_core layout: the kit's PCells placed and wired by coordinates.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator_core.py
# It writes build/gds/comparator_core.gds (or the path in $CELL_GDS).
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
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LEFT, RIGHT, Cell  # noqa: E402

OUT = os.environ.get("CELL_GDS", "build/gds/comparator_core.gds")

cell = Cell("comparator_core")

HALF_WIDTH = 26.5
C_IN, C_INT, SPINE, CHANNEL, PLATE_END = 6.5, 7.3, 10.1, 25.1, 25.9
INNER, OUTER = 10.5, 17.9          # the trim array's two slots
CLK_TRUNK, TAIL_TRUNK = 2.0, 2.8
SIDES = {LEFT: {"int": "intp", "in": "inp", "out": "outn", "plate": "platep"},
         RIGHT: {"int": "intn", "in": "inn", "out": "outp", "plate": "platen"}}

# substrate tie along the bottom, the block's one vss
cell.ptap(-HALF_WIDTH, -0.5, HALF_WIDTH, 0.0)
cell.label(1, "vss", 0.0, -0.25, s=LEFT)

# ---------------------------------------------------------------- tail (centred, symmetric)
tail = cell.device("nmos", "4u", "0.13u", 4, RIGHT, -1.17, 1.4)
for index in (0, 2, 4):                      # sources to the substrate tie
    tail.extend(index, -0.2)
tail.gate_bar(2.8, 3.1)                      # clk
for s in (LEFT, RIGHT):
    # drains up to the quad's tail strap on Metal3 at |x| = 2.8, clear of the quad's crossings
    cell.via(0.51, 1.9, 1, 2, s=s)
    cell.hwire(2, 0.0, TAIL_TRUNK, 1.9, s=s)
    cell.via(TAIL_TRUNK, 1.9, 2, 3, s=s)
    cell.vwire(3, TAIL_TRUNK, 1.9, 6.3, s=s)
    cell.via(TAIL_TRUNK, 6.3, 1, 3, s=s)
    # clk: two trunks at |x| = 2.0 from the tail's gate up to the reset gates, one on each side,
    # 0.3 um or more from the cross-coupled pair's wires
    cell.rect("Metal1", 0.0, 2.8, CLK_TRUNK + 0.145, 3.1, s=s)
    cell.via(CLK_TRUNK, 2.95, 1, 3, s=s)
    cell.vwire(3, CLK_TRUNK, 2.95, 15.4, s=s)
cell.label(3, "clk", CLK_TRUNK, 3.5, s=RIGHT)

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
        quad[row, s] = (cell.device("nmos", "2u", "0.5u", 2, s, QUAD, y0), "A" if own else "B")
        dummy = cell.device("nmos", "1u", "0.5u", 1, s, DUMMY, y0)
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
    cell.via(inner, low, 1, 2, s=LEFT)                  # left device: low track to the centre,
    cell.hwire(2, inner, 0.0, low, s=LEFT)              # up at x = 0, high track to the right
    cell.vwire(2, 0.0, low, high, s=RIGHT)
    cell.hwire(2, 0.0, end, high, s=RIGHT)
    cell.via(inner, low, 1, 2, s=RIGHT)                 # right device: low track to x = +hop,
    cell.hwire(2, inner, hop, low, s=RIGHT)             # Metal1 bridge to x = -hop, high track to the left
    cell.via(hop, low, 1, 2, narrow, s=RIGHT)
    cell.vwire(1, hop, low, high, w=0.16, s=RIGHT)
    cell.hwire(1, hop, -hop, high, w=0.16, s=RIGHT)
    cell.via(hop, high, 1, 2, narrow, s=LEFT)
    cell.hwire(2, hop, end, high, s=LEFT)


# inputs: top row straight out to the trunks at 8.7; bottom row twisted, 3.65 then 4.15
for s in (LEFT, RIGHT):
    cell.via(MIDDLE, 8.7, 1, 2, s=s)
    cell.hwire(2, MIDDLE, C_IN, 8.7, s=s)
twisted(MIDDLE, C_IN, 3.65, 4.15, 0.5)
for s in (LEFT, RIGHT):
    for y in (4.15, 8.7):
        cell.via(C_IN, y, 2, 3, s=s)
    cell.vwire(3, C_IN, 0.6, 8.7, s=s)
    cell.label(3, SIDES[s]["in"], C_IN, 0.8, s=s)

# drains (the middle strip): top row straight out at 7.4; bottom row twisted, 4.95 then 5.45
for s in (LEFT, RIGHT):
    cell.via(MIDDLE, 7.4, 1, 2, s=s)
    cell.hwire(2, MIDDLE, C_INT, 7.4, s=s)
twisted(MIDDLE, C_INT, 4.95, 5.45, 0.5)

# substrate tie beside each end of the quad, for the dummies
for s in (LEFT, RIGHT):
    cell.ptap(min(s * 5.4, s * 5.9), 0.4, max(s * 5.4, s * 5.9), 9.1)
    cell.rect("Metal1", 5.48, -0.3, 5.82, 0.6, s=s)

# ---------------------------------------------------------------- latch and reset
YN, YP = 9.8, 13.0
for s in (LEFT, RIGHT):
    n = SIDES[s]
    latch_n = cell.device("nmos", "1u", "0.13u", 1, s, 0.8, YN)       # drain (out) inner, source (int) outer
    latch_p = cell.device("pmos", "1u", "0.13u", 1, s, 0.8, YP)       # drain (out) inner, source (vdd) outer
    reset_out = cell.device("pmos", "0.5u", "0.13u", 1, s, 2.1, YP)    # drain (out) inner, source (vdd) outer
    reset_int = cell.device("pmos", "1u", "0.13u", 1, s, 3.4, YP)      # source (vdd) inner, drain (int) outer
    # the shared gate: one poly line from the NMOS to the PMOS, a pad with its contact in between
    u1, u2 = latch_n.fingers[0][0], latch_n.fingers[0][1]
    cell.rect("GatPoly", u1, latch_n.fingers[0][3], u2, latch_p.fingers[0][2], s=s)
    cell.rect("GatPoly", u1, 11.6, 1.66, 12.2, s=s)
    cell.rect("Cont", 1.375, 11.82, 1.535, 11.98, s=s)
    cell.rect("Metal1", 1.305, 11.505, 1.605, 12.295, s=s)
    # out: NMOS drain to PMOS drain
    cell.rect("Metal1", 0.87, YN + 1.0, 1.03, YP, s=s)
    cell.label(1, n["out"], 0.95, 11.0, s=s)
    # int: NMOS source out to the trunk
    cell.via(1.46, 10.3, 1, 2, s=s)
    cell.hwire(2, 1.46, C_INT, 10.3, s=s)
    # vdd: PMOS sources up to the rail
    for device, index in ((latch_p, 1), (reset_out, 1), (reset_int, 0)):
        device.extend(index, 14.6)
    # reset of out: drain to the out line
    cell.via(2.25, 13.25, 1, 2, s=s)
    cell.via(0.95, 13.25, 1, 2, s=s)
    cell.hwire(2, 0.95, 2.25, 13.25, s=s)
    # reset of int: drain to the trunk
    cell.via(4.06, 13.5, 1, 2, s=s)
    cell.hwire(2, 4.06, C_INT, 13.5, s=s)
    # clk: one poly bar under both reset gates
    for device in (reset_out, reset_int):
        u1, u2, p1, p2 = device.fingers[0]
        cell.rect("GatPoly", u1, 12.4, u2, p1, s=s)
    cell.rect("GatPoly", 2.355, 12.4, 3.955, 12.7, s=s)
    for u in (2.425, 2.945, 3.465):
        cell.rect("Cont", u, 12.47, u + 0.16, 12.63, s=s)
    cell.rect("Metal1", 2.355, 12.4, 3.955, 12.7, s=s)
    # reached from above the vdd rail, so that no clk wire runs beside the cross-coupled pair
    cell.via(3.1, 12.55, 1, 3, s=s)
    cell.vwire(3, 3.1, 12.55, 15.4, s=s)
    cell.via(3.1, 15.4, 2, 3, s=s)
    cell.hwire(2, 0.0, 3.1, 15.4, s=s)
    # n-well tie
    cell.ntap(min(s * 4.9, s * 5.9), YP)
    cell.rect("Metal1", 4.98, 13.9, 5.82, 14.6, s=s)

# cross-coupled gates, twisted like the quad's bottom row: outn leaves the left out line at
# 11.65 and reaches the right gate pad at 12.15, outp the mirror image, with outp under outn on
# a Metal1 bridge at the centre. A plain crossing, with outp always on the upper track, gave
# outp 0.022 fF more coupling to clk than outn and -0.5 mV of offset.
twisted(0.95, 1.455, 11.65, 12.15, 0.45, narrow=True)
for s in (LEFT, RIGHT):
    cell.via(1.455, 12.15, 1, 2, s=s)
for s in (LEFT, RIGHT):
    cell.via(CLK_TRUNK, 15.4, 2, 3, s=s)

cell.rect("Metal1", -5.82, 14.4, 5.82, 14.8)      # vdd rail
cell.label(1, "vdd", 0.0, 14.6, s=RIGHT)
cell.rect("NWell", -6.3, 12.3, 6.3, 15.1)
cell.rect("pSD", -4.39, 12.7, 4.39, 14.3)

# ---------------------------------------------------------------- integration node trunks
for s in (LEFT, RIGHT):
    for y in (5.45, 7.4, 9.45, 10.3, 13.5):
        cell.via(C_INT, y, 2, 3, s=s)
    cell.vwire(3, C_INT, 5.45, 13.5, s=s)

# ---------------------------------------------------------------- fixed capacitors
for s in (LEFT, RIGHT):
    fixed = cell.device("nmos", "4u", "1u", 1, s, 8.1, 5.0)
    fixed.gate_bar(9.3, 9.6)
    cell.via(8.94, 9.45, 1, 2, s=s)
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
                devices = [(cell.device("nmos", "0.15u", "0.32u", 1, s, INNER, y), 0),
                           (cell.device("nmos", "0.3u", "0.32u", 2, s, INNER + 1.41, y), 1),
                           (cell.device("nmos", "0.6u", "0.32u", 4, s, INNER + 3.58, y), 2),
                           (cell.device("nmos", "1.2u", "0.32u", 8, s, OUTER, y), 3)]
            else:
                devices = [(cell.device("nmos", "1.2u", "0.32u", 8, s, u0, y, turned), BITS[row]) for u0 in (INNER, OUTER)]
            rows.append((row, y, turned, devices))
        # the pair's gate bar: poly from the fingers' ends along the row, contacted at the spine
        bar = (ya + 0.405, ya + 0.705)
        for row, y, turned, devices in rows[-2:]:
            for device, bit in devices:
                device.gate_bar(*bar, contacts=False)
        last = max(device.fingers[-1][1] for _, _, _, devices in rows[-2:] for device, _ in devices)
        cell.rect("GatPoly", SPINE - 0.2, bar[0], last, bar[1], s=s)
        cell.rect("Cont", SPINE + 0.05, ya + 0.475, SPINE + 0.21, ya + 0.635, s=s)
        cell.rect("Metal1", SPINE - 0.15, ya + 0.41, SPINE + 0.26, ya + 0.7, s=s)
        cell.via(SPINE, ya + 0.555, 1, 2, s=s)
    for row, y, turned, devices in rows:
        if row == 0:
            for (device, bit), track in zip(devices, (0.5, 1.0, 1.5, 2.0)):
                device.strap(range(len(device.strips)), y - 0.5, y - 0.2)
                device.extend(0, track)
                cell.via(device.strip(0), track, 1, 2, s=s)
                cell.hwire(2, device.strip(0), PLATE_END, track, s=s)
                cell.label(2, f"{plate}{bit}", PLATE_END - 0.1, track, s=s)
            continue
        strap = (y + 0.25, y + 0.55) if turned else (y - 0.55, y - 0.25)
        for device, bit in devices:
            device.strap(range(len(device.strips)), *strap, u_to=CHANNEL + 0.07)
        if turned:
            cell.via(CHANNEL, y + 0.4, 1, 2, s=s)
            groups[BITS[row]].append(y + 0.4)
    for bit, ys in groups.items():
        if len(ys) > 1:
            cell.vwire(2, CHANNEL, min(ys), max(ys), s=s)
        cell.hwire(2, CHANNEL, PLATE_END, min(ys), s=s)
        cell.label(2, f"{plate}{bit}", PLATE_END - 0.1, min(ys), s=s)
    cell.vwire(2, SPINE, ROW0 + 0.555, 9.45, s=s)
    for y in (7.4, 9.45):                    # spine to the int trunk
        cell.hwire(2, C_INT, SPINE, y, s=s)

cell.write(OUT)

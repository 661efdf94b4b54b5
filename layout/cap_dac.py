# cap_dac layout: 512 cap_cmim units with a dummy ring, and the drivers and top-plate short below
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cap_dac.py
# It writes build/gds/cap_dac.gds (or the path in $CELL_GDS).
#
# Floorplan (um, y up). The array is 32 columns by 16 rows at a 3.5 um pitch, column 0 centred
# on x = 0, inside a ring of dummy units with both plates on vss. Under it, from the top down:
# a channel of Metal3 tracks, one a bottom-plate net, then the drivers in two bands (reference
# inverters above, their logic inverters below), each band an NMOS row and a PMOS row in its own
# n-well (vrefp, vdd). The cm_short chain and the transmission gate sit at the right end.
#
#   columns 0-13 and their mirrors 31-0: pairs 8, 7 and 6, a whole column a half
#   columns 14, 17: pair 5, alternate rows
#   columns 15, 16: pairs 4 to 1, lsb and termination, the single units in the middle four
#
# Every half of pairs 3 to 8 is point-symmetric about the array's centre. The top plate is one
# TopMetal1 strap a row, joined over column 31, and leaves on the right through a gap in the ring
# at row 7 (the switch and comparator side), then runs down outside the ring to the short.
# Bottom plates drop from each unit's Metal5 plate to a Metal4 track under its column, and the
# tracks meet their Metal3 channel track under the ring.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import METALS, RIGHT, VIAS, Cell  # noqa: E402

OUT = os.environ.get("CELL_GDS", "build/gds/cap_dac.gds")

cell = Cell("cap_dac")

PITCH = 3.5
COLUMNS, ROWS = 32, 16
EXIT_ROW = 7
PLATE = 1.6                     # half the Metal5 plate the PCell draws (0.6 um around the MIM)
STRAP = 0.82                    # half the TopMetal1 strap (TM1.a 1.64 um)

# ---------------------------------------------------------------- unit placement
OUTER = ["8a", "8b", "8b", "8a", "7a", "7b", "6a", "6b", "7b", "7a", "8a", "8b", "8b", "8a"]
MIDDLE = ["4a", "4b", "4a", "4b", "3a", "3b", "2a", "1a", "lsb", "2b", "3b", "3a", "4a", "4b", "4a", "4b"]

grid = {}
for c, name in enumerate(OUTER):
    for r in range(ROWS):
        grid[c, r] = grid[COLUMNS - 1 - c, r] = name
for r in range(ROWS):
    grid[14, r] = "5a" if r % 2 == 0 else "5b"
    grid[17, ROWS - 1 - r] = grid[14, r]
    grid[15, r] = MIDDLE[r]
    grid[16, ROWS - 1 - r] = MIDDLE[r]
grid[16, 8], grid[16, 7] = "1b", "term"       # the single units are not mirrored

CONTROL = {f"{k}{half}": ("down" if half == "a" else "up") + str(k) for k in range(1, 9) for half in "ab"}
CONTROL["lsb"] = "lsb"


def net(element):
    return "vrefn" if element == "term" else f"bottom{element}"


# Metal4 tracks under the columns: (element, x offset, width)
def column_tracks(c):
    if c in (15, 16):
        names = sorted({grid[c, r] for r in range(ROWS)}, key=lambda e: min(r for r in range(ROWS) if grid[c, r] == e))
        return [(name, -1.47 + 0.42 * n, 0.2) for n, name in enumerate(names)]
    if c in (14, 17):
        return [("5a", -0.6, 0.4), ("5b", 0.6, 0.4)]
    return [(grid[c, 0], 0.0, {"8": 1.0, "7": 0.8, "6": 0.6}[grid[c, 0][0]])]


# ---------------------------------------------------------------- vertical plan (bottom up)
PTAP = (0.5, 1.1)               # vss
LOGIC = (4.6, 5.8)              # logic band: NMOS tops, PMOS bottoms
VDD = (10.2, 11.2)              # n-well tie of the logic band
JOG = 11.6                      # Metal2 from a logic output over to its reference inverter
VREFN = (12.0, 12.6)
REFERENCE = (14.5, 15.7)
VREFP = (18.6, 19.6)
CHANNEL_START = 20.3

CHANNEL = ["lsb", "term", "1b", "1a", "2b", "2a", "3b", "3a", "4b", "4a", "5b", "5a", "6b", "6a", "7b", "7a", "8b", "8a"]
CHANNEL_WIDTH = {"8": 1.0, "7": 0.8, "6": 0.6, "5": 0.4}
channel_y, cursor = {}, CHANNEL_START
for element in CHANNEL:
    width = CHANNEL_WIDTH.get(element[0], 0.4 if element == "term" else 0.3)
    channel_y[element] = (cursor + width / 2, width)
    cursor += width + 0.3
CHANNEL_TOP = cursor

Y_DUMMY = CHANNEL_TOP + 1.0      # bottom dummy row, over the channel's top tracks


def X(c):
    return c * PITCH


def Y(r):
    return Y_DUMMY + (r + 1) * PITCH


X_TOP = X(COLUMNS) + 5.8         # the top plate's way down to the short, clear of the ring's straps
X_VCM = X_TOP - 0.9
Y_TOP_VIA = 14.0
LEFT_EDGE = X(-1) - 2 * PLATE


def cuts(level, x1, y1, x2, y2, margin=0.06):
    """As many vias of one level as fit in a box that both metals cover."""
    size, space = (0.42, 0.42) if level == 5 else (0.19, 0.22)
    nx = max(1, int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-9))
    ny = max(1, int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-9))
    x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
    y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            cell.rect(VIAS[level], x, y, x + size, y + size)


def crossing(level, x, w_low, y, w_high):
    """A vertical wire of width w_low on Metal<level> or below meeting a horizontal one above it."""
    if min(w_low, w_high) < 0.19 + 0.12:
        cell.via(x, y, level, level + 1, narrow=w_low < 0.3)
        return
    box = (x - w_low / 2, y - w_high / 2, x + w_low / 2, y + w_high / 2)
    cell.rect(METALS[level], *box)
    cell.rect(METALS[level + 1], *box)
    cuts(level, *box)


# ---------------------------------------------------------------- capacitor array
def unit(c, r):
    cell.pcell("cmim", {"w": "2u", "l": "2u"}, X(c) - 1.0, Y(r) - 1.0)


for c, r in sorted(grid):
    unit(c, r)

# top plate: a strap a row, joined over column 31, out at the exit row
for r in range(ROWS):
    cell.rect("TopMetal1", X(0) - STRAP, Y(r) - STRAP, X(COLUMNS - 1) + STRAP, Y(r) + STRAP)
cell.rect("TopMetal1", X(COLUMNS - 1) - STRAP, Y(0) - STRAP, X(COLUMNS - 1) + STRAP, Y(ROWS - 1) + STRAP)
cell.rect("TopMetal1", X(COLUMNS - 1), Y(EXIT_ROW) - STRAP, X_TOP + STRAP + 1.0, Y(EXIT_ROW) + STRAP)
cell.rect("TopMetal1", X_TOP - STRAP, Y_TOP_VIA - 0.63, X_TOP + STRAP, Y(EXIT_ROW))
cell.label(6, "top", X_TOP + 1.0, Y(EXIT_ROW))

# bottom plates: one via a unit down to its column's track, tracks down to the channel
track_x = {}
for c in range(COLUMNS):
    for element, offset, width in column_tracks(c):
        x = X(c) + offset
        rows = [r for r in range(ROWS) if grid[c, r] == element]
        y_channel, w_channel = channel_y[element]
        cell.vwire(4, x, y_channel, Y(max(rows)), w=width)
        for r in rows:
            cell.via(x, Y(r), 4, 5, narrow=width < 0.29)
        crossing(3, x, width, y_channel, w_channel)
        track_x.setdefault(element, []).append(x)

# dummy ring, both plates on vss: Metal5 bars outside the ring join the bottom plates, and each
# top plate reaches a bar through a TopMetal1 stub and a TopVia1 off the MIM
ring = [(c, r) for c in range(-1, COLUMNS + 1) for r in (-1, ROWS)]
ring += [(c, r) for c in (-1, COLUMNS) for r in range(ROWS)]
ring.remove((COLUMNS, EXIT_ROW))
for c, r in ring:
    unit(c, r)
    if c in (-1, COLUMNS):
        side = -1 if c < 0 else 1
        x_via = X(c) + side * 2.6
        cell.rect("TopMetal1", X(c) - STRAP if side > 0 else x_via - 0.63, Y(r) - STRAP,
                  x_via + 0.63 if side > 0 else X(c) + STRAP, Y(r) + STRAP)
        cell.top_via(x_via, Y(r))
    else:
        side = -1 if r < 0 else 1
        y_via = Y(r) + side * 2.6
        cell.rect("TopMetal1", X(c) - STRAP, min(Y(r) - STRAP, y_via - 0.63), X(c) + STRAP, max(Y(r) + STRAP, y_via + 0.63))
        cell.top_via(X(c), y_via)
BAR = 2 * PLATE
x_low, x_high = X(-1) - BAR, X(COLUMNS) + BAR
y_low, y_high = Y(-1) - BAR, Y(ROWS) + BAR
cell.rect("Metal5", x_low, y_low, x_high, Y(-1) - PLATE)
cell.rect("Metal5", x_low, Y(ROWS) + PLATE, x_high, y_high)
cell.rect("Metal5", x_low, y_low, X(-1) - PLATE, y_high)
cell.rect("Metal5", X(COLUMNS) + PLATE, y_low, x_high, Y(EXIT_ROW) - PITCH / 2)
cell.rect("Metal5", X(COLUMNS) + PLATE, Y(EXIT_ROW) + PITCH / 2, x_high, y_high)
# the ring to the substrate tie
X_RING = X(-1) - 2.4
cell.via(X_RING, Y(-1) - 2.4, 2, 5)
cell.vwire(2, X_RING, sum(PTAP) / 2, Y(-1) - 2.4, w=0.3)
cell.via(X_RING, sum(PTAP) / 2, 1, 2)

# ---------------------------------------------------------------- drivers
# (element, logic inverters N/P in um, reference inverter N, P, fingers), as in circuits/cap_dac.spice
MINIMUM = (0.3, 0.6)
DRIVERS = [
    ("8a", [MINIMUM, (2, 4)], (12, 20, 8)),
    ("8b", [MINIMUM, (0.6, 1.2), (2, 4)], (12, 20, 8)),
    ("7a", [MINIMUM, (1, 2)], (6, 10, 4)),
    ("7b", [MINIMUM, (0.4, 0.8), (1, 2)], (6, 10, 4)),
    ("6a", [MINIMUM, (0.5, 1)], (3, 5, 2)),
    ("6b", [MINIMUM, MINIMUM, (0.5, 1)], (3, 5, 2)),
    ("5a", [MINIMUM, MINIMUM], (1.5, 2.5, 1)),
    ("5b", [MINIMUM, MINIMUM, MINIMUM], (1.5, 2.5, 1)),
    ("4a", [], (0.75, 1.25, 1)),
    ("4b", [MINIMUM], (0.75, 1.25, 1)),
    ("3a", [], (0.4, 0.6, 1)),
    ("3b", [MINIMUM], (0.4, 0.6, 1)),
    ("2a", [], (0.3, 0.5, 1)),
    ("2b", [MINIMUM], (0.3, 0.5, 1)),
    ("1a", [], (0.3, 0.5, 1)),
    ("1b", [MINIMUM], (0.3, 0.5, 1)),
    ("lsb", [], (0.3, 0.5, 1)),
]
INVERTER_PITCH = 1.21           # a one-finger inverter and 0.4 um of space
SLICE_SPACE = 1.2
GATE, DRAIN = 0.35, 0.85        # contact and output heights in a band's gap, above the NMOS tops


def inverter(u0, band, wn, wp, ng, n_rail, p_rail):
    """An NMOS below a PMOS, gates joined straight across the gap, sources run to the rails.

    Returns the gate pad (x, y) and the drain strips' x; the drains are joined through the gap
    on Metal1, the fingers by a poly bar to the pad at the left edge."""
    n_top, p_bottom = band
    nmos = cell.device("nmos", f"{wn:g}u", "0.13u", ng, RIGHT, u0, n_top - wn / ng)
    pmos = cell.device("pmos", f"{wp:g}u", "0.13u", ng, RIGHT, u0, p_bottom)
    for (u1, u2, _, top), (_, _, bottom, _) in zip(nmos.fingers, pmos.fingers):
        cell.rect("GatPoly", u1, top, u2, bottom)
    y = n_top + GATE
    cell.rect("GatPoly", u0, y - 0.15, nmos.fingers[-1][1], y + 0.15)
    cell.rect("Cont", u0 + 0.07, y - 0.08, u0 + 0.23, y + 0.08)
    cell.rect("Metal1", u0 - 0.08, y - 0.13, u0 + 0.3, y + 0.13)
    for index in range(0, ng + 1, 2):
        nmos.extend(index, n_rail)
        pmos.extend(index, p_rail)
    drains = [nmos.strip(index) for index in range(1, ng + 1, 2)]
    for x in drains:
        cell.rect("Metal1", x - 0.08, n_top, x + 0.08, p_bottom)
    return (u0 + 0.15, y), drains, (u0, u0 + ng * 0.51 + 0.3, p_bottom + wp / ng)


def implant(band, extents):
    """One pSD over a row of PMOS 0.4 um apart, whose own implants would leave slivers between them."""
    for (_, right, top), (left, _, next_top) in zip(extents, extents[1:]):
        cell.rect("pSD", right, band[1] - 0.3, left, min(top, next_top) + 0.3)


def link(x_drain, gate):
    """Metal1 from a drain line in the gap to the next inverter's gate pad."""
    cell.rect("Metal1", x_drain - 0.08, gate[1] - 0.13, gate[0] + 0.13, gate[1] + 0.13)


LOGIC_RAILS = (sum(PTAP) / 2, sum(VDD) / 2)
REFERENCE_RAILS = (sum(VREFN) / 2, sum(VREFP) / 2)

x = 0.0
for element, chain, (wn, wp, ng) in DRIVERS:
    control = CONTROL[element]
    width = max(len(chain) * INVERTER_PITCH, ng * 0.51 + 0.3)
    # logic inverters left to right, each driving the next
    gates, last, extents = [], None, []
    for n, (cn, cp) in enumerate(chain):
        gate, drains, extent = inverter(x + n * INVERTER_PITCH, LOGIC, cn, cp, 1, *LOGIC_RAILS)
        if last is not None:
            link(last, gate)
        gates.append(gate)
        extents.append(extent)
        last = drains[-1]
    implant(LOGIC, extents)
    gate, drains, _ = inverter(x, REFERENCE, wn, wp, ng, *REFERENCE_RAILS)
    first = gates[0] if gates else gate
    cell.via(*first, 1, 2)
    cell.vwire(2, first[0], 0.2, first[1])
    cell.label(2, control, first[0], 0.3)
    if chain:
        # last logic output over to the reference gate
        y_out = LOGIC[0] + DRAIN
        cell.via(last, y_out, 1, 2, narrow=True)
        cell.vwire(2, last, y_out, JOG)
        cell.hwire(2, last, gate[0], JOG)
        cell.vwire(2, gate[0], JOG, gate[1])
        cell.via(*gate, 1, 2)
    # bottom plate: drains joined on Metal2, up to the channel
    y_out = REFERENCE[0] + DRAIN
    for drain in drains:
        cell.via(drain, y_out, 1, 2, narrow=True)
    if len(drains) > 1:
        cell.hwire(2, drains[0], drains[-1], y_out, w=0.3)
    wire = {"8": 0.6, "7": 0.4}.get(element[0], 0.3)
    y_channel, w_channel = channel_y[element]
    cell.vwire(2, drains[-1], y_out, y_channel, w=wire)
    crossing(2, drains[-1], wire, y_channel, w_channel)
    track_x[element].append(drains[-1])
    x += width + SLICE_SPACE
SLICES_END = x - SLICE_SPACE

# termination unit's track to the vrefn rail, left of the drivers
X_TERM = X(-1) - 1.0
y_channel, w_channel = channel_y["term"]
cell.vwire(2, X_TERM, sum(VREFN) / 2, y_channel, w=0.3)
crossing(2, X_TERM, 0.3, y_channel, w_channel)
cell.via(X_TERM, sum(VREFN) / 2, 1, 2)
track_x["term"].append(X_TERM)

# channel tracks, each named on Metal3
for element, (y, width) in channel_y.items():
    xs = track_x[element]
    cell.hwire(3, min(xs), max(xs), y, w=width)
    cell.label(3, net(element), min(xs), y)

# ---------------------------------------------------------------- top-plate short
# transmission gate at the right end: NMOS 30u in 10 fingers, PMOS 60u in 20, drains on top and
# sources on vcm through Metal2 straps; its four-inverter chain to the left
TG_LEFT = X_VCM - 0.5 - 10.5
SHORT_CHAIN = [(0.3, 0.6, 1), (1, 2, 1), (3, 6, 2), (3, 6, 2)]
chain_width = 3 * INVERTER_PITCH + 1.32 + 0.4 + 1.32
u = SHORT_LEFT = TG_LEFT - 1.5 - chain_width
outputs, extents = [], []
last = None
for n, (cn, cp, ng) in enumerate(SHORT_CHAIN):
    gate, drains, extent = inverter(u, LOGIC, cn, cp, ng, *LOGIC_RAILS)
    extents.append(extent)
    if last is not None:
        link(last, gate)
    if n == 0:
        cell.via(*gate, 1, 2)
        cell.vwire(2, gate[0], 0.2, gate[1])
        cell.label(2, "cm_short", gate[0], 0.3)
    last = drains[-1]
    outputs.append(last)
    u += (INVERTER_PITCH if ng == 1 else 1.32 + 0.4)
implant(LOGIC, extents)

tg_n = cell.device("nmos", "30u", "0.13u", 10, RIGHT, TG_LEFT, LOGIC[0] - 3.0)
tg_p = cell.device("pmos", "60u", "0.13u", 20, RIGHT, TG_LEFT, LOGIC[1])
N_GATE = (LOGIC[0] + 0.25, LOGIC[0] + 0.55)
P_GATE = (LOGIC[1] + 3.2, LOGIC[1] + 3.5)
tg_n.gate_bar(*N_GATE)
tg_p.gate_bar(*P_GATE)
cell.rect("Metal1", TG_LEFT - 0.45, N_GATE[0], TG_LEFT + 0.4, N_GATE[1])
cell.rect("Metal1", TG_LEFT - 0.45, P_GATE[0], TG_LEFT + 0.4, P_GATE[1])
y_n_gate, y_p_gate = sum(N_GATE) / 2, sum(P_GATE) / 2
# short_pgate (third inverter) and short_ngate (fourth)
y_out = LOGIC[0] + DRAIN
cell.via(outputs[2], y_out, 1, 2, narrow=True)
cell.vwire(2, outputs[2], y_out, y_p_gate)
cell.hwire(2, outputs[2], TG_LEFT - 0.3, y_p_gate)
cell.via(TG_LEFT - 0.3, y_p_gate, 1, 2)
cell.via(outputs[3], y_out, 1, 2, narrow=True)
cell.hwire(2, outputs[3], TG_LEFT - 0.3, y_out)
cell.vwire(2, TG_LEFT - 0.3, y_n_gate, y_out, w=0.3)
cell.via(TG_LEFT - 0.3, y_n_gate, 1, 2)

# drains (odd strips) to top, sources (even) to vcm
for device, y_top, y_vcm in ((tg_n, 2.6, 3.6), (tg_p, 6.8, 7.8)):
    for index, (strip, _, _) in enumerate(device.strips):
        cell.via(strip, y_vcm if index % 2 == 0 else y_top, 1, 2, narrow=True)
    cell.hwire(2, device.strip(0), X_TOP, y_top, w=0.3)
    cell.hwire(2, device.strip(0), X_VCM, y_vcm, w=0.3)
    cell.via(X_TOP, y_top, 2, 3)
    cell.via(X_VCM, y_vcm, 2, 3)
cell.vwire(3, X_VCM, 0.2, 7.8, w=0.3)
cell.label(3, "vcm", X_VCM, 0.3)
cell.vwire(3, X_TOP, 2.6, Y_TOP_VIA, w=0.3)
cell.via(X_TOP, Y_TOP_VIA, 3, 5)
cell.top_via(X_TOP, Y_TOP_VIA)

# ---------------------------------------------------------------- rails, ties and wells
RIGHT_EDGE = X_TOP + 1.0
cell.ptap(LEFT_EDGE, PTAP[0], RIGHT_EDGE, PTAP[1])
cell.label(1, "vss", LEFT_EDGE + 0.5, sum(PTAP) / 2)
for left, right in ((LEFT_EDGE, SLICES_END), (SHORT_LEFT, TG_LEFT + 10.5)):
    cell.ntap(left, VDD[0], w=right - left, l=VDD[1] - VDD[0])
    cell.rect("NWell", left - 0.24, LOGIC[1] - 0.31, right + 0.31, VDD[1] + 0.24)
cell.rect("Metal1", SLICES_END - 1.0, VDD[0] + 0.1, SHORT_LEFT + 1.0, VDD[1] - 0.1)
cell.label(1, "vdd", LEFT_EDGE + 0.5, sum(VDD) / 2)
cell.rect("Metal1", LEFT_EDGE, VREFN[0], SLICES_END, VREFN[1])
cell.label(1, "vrefn", LEFT_EDGE + 0.5, sum(VREFN) / 2)
cell.ntap(LEFT_EDGE, VREFP[0], w=SLICES_END - LEFT_EDGE, l=VREFP[1] - VREFP[0])
cell.label(1, "vrefp", LEFT_EDGE + 0.5, sum(VREFP) / 2)
cell.rect("NWell", LEFT_EDGE - 0.24, REFERENCE[1] - 0.31, SLICES_END + 0.31, VREFP[1] + 0.24)

cell.write(OUT)

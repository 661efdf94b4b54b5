# trim_driver layout: the kit's PCells placed and wired by coordinates.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/trim_driver.py
# It writes build/gds/trim_driver.gds (or the path in $CELL_GDS).
#
# Floorplan (um, x = 0 is the centre line, y up, 47.8 by 12.6). Each side is drawn once in u, the
# distance from the centre line, and placed at x = s * u: s = -1 for the trimp bits (platep),
# s = +1 for the trimn bits (platen), so both trim arrays see the same wiring. Each side holds
# four rows of inverters, one finger a unit, in two pairs that share their n-well tie:
#
#   y 12.2-12.6   substrate tie (vss)
#   y 9.85-12.2   row D, turned over: bits 4, 3, 2, 1
#   y 8.85-9.85   n-well tie (vdd) of rows C and D
#   y  6.5-8.85   row C: bits 5, 0
#   y  6.1-6.5    substrate tie
#   y 3.75-6.1    row B, turned over: bit 6, second half
#   y 2.75-3.75   n-well tie of rows A and B
#   y  0.4-2.75   row A: bit 6, first half
#   y  0.0-0.4    substrate tie
#
# In a row the NMOS sit above their vss tie and the PMOS below their n-well tie. The drains meet
# on a Metal1 strap between them, which is the plate; the sources run on over the gates' poly bars
# to the ties. Each device's two poly bars are joined at its outer end by a poly column that
# carries the gate contact. vss ties are joined by Metal1 at the outer edges and the n-well ties
# by Metal2 on the centre line.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LEFT, RIGHT, Cell  # noqa: E402

OUT = os.environ.get("CELL_GDS", "build/gds/trim_driver.gds")

cell = Cell("trim_driver")

HALF_WIDTH = 23.9
START = 1.2                        # first device's edge in u
GAP = 1.0                          # from one device's active to the next
PITCH = 0.57                       # finger pitch of a 0.15u finger

# a row in its own y, from the bottom of its substrate tie
TIE_N = (0.0, 0.4)
BAR_N = (0.6, 0.9)
YN = 1.0                           # NMOS active 1.0-1.3
STRAP = (1.48, 1.68)
YP = 1.95                          # PMOS active 1.95-2.25
BAR_P = (2.35, 2.65)
TIE_P = (2.75, 3.75)
ROW_PAIR = 6.1                     # a pair of rows shares its n-well tie

# (base, direction, devices as (bit, fingers)); a turned row counts y down from its base
ROWS = [(0.0, 1, [(6, 32)]),
        (ROW_PAIR + 0.4, -1, [(6, 32)]),
        (ROW_PAIR, 1, [(5, 32), (0, 1)]),
        (2 * ROW_PAIR + 0.4, -1, [(4, 16), (3, 8), (2, 4), (1, 2)])]
SIDES = {LEFT: ("trimp", "platep"), RIGHT: ("trimn", "platen")}


def span(base, direction, low, high):
    a, b = base + direction * low, base + direction * high
    return min(a, b), max(a, b)


def draw_row(s, base, direction, devices):
    """Inverters along one row; returns {bit: (gate contact, plate label, plate via)} as (u, y)."""
    found = {}
    u0 = START
    for bit, fingers in devices:
        width = f"{fingers * 0.15:.2f}u"
        turned = direction < 0
        nmos = cell.device("nmos", width, "0.13u", fingers, s, u0, base + direction * YN, turned)
        pmos = cell.device("pmos", width, "0.13u", fingers, s, u0, base + direction * YP, turned)
        end = u0 + 0.3 + fingers * PITCH
        y = base + direction * sum(STRAP) / 2

        # sources to the ties, drains to the plate strap between the rows; bit 6 runs its strap
        # inwards to the Metal2 that joins its two rows
        sources = range(0, fingers + 1, 2)
        drains = range(1, fingers + 1, 2)
        for index in sources:
            nmos.extend(index, base + direction * sum(TIE_N) / 2)
            pmos.extend(index, base + direction * sum(TIE_P) / 2)
        strap = span(base, direction, *STRAP)
        nmos.strap(drains, *strap, u_from=u0 - 0.5 if bit == 6 else None)
        pmos.strap(drains, *strap)

        # gate: a poly bar beyond each row of fingers, joined by a column at the outer end
        column = (end + 0.1, end + 0.4)
        for device, bar in ((nmos, BAR_N), (pmos, BAR_P)):
            low, high = span(base, direction, *bar)
            device.gate_bar(low, high, contacts=False)
            cell.rect("GatPoly", u0 + 0.37, low, column[1], high, s=s)
        low, high = span(base, direction, BAR_N[0], BAR_P[1])
        cell.rect("GatPoly", column[0], low, column[1], high, s=s)
        centre = (column[0] + column[1]) / 2
        cell.rect("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08, s=s)
        cell.rect("Metal1", centre - 0.1, y - 0.23, centre + 0.1, y + 0.23, s=s)

        found[bit] = ((centre, y), (u0 + 0.72, y), (u0 - 0.35, y))
        u0 = end + GAP
    return found


for s in (LEFT, RIGHT):
    trim, plate = SIDES[s]
    places = {}
    for base, direction, devices in ROWS:
        for bit, place in draw_row(s, base, direction, devices).items():
            places.setdefault(bit, []).append(place)
    for bit, found in places.items():
        gate, label, _ = found[0]
        cell.label(1, f"{trim}{bit}", *gate, s=s)
        cell.label(1, f"{plate}{bit}", *label, s=s)
        if len(found) > 1:
            # bit 6 in two rows: gates and plates joined on Metal2
            for (u, y1), (_, y2) in ((found[0][0], found[1][0]), (found[0][2], found[1][2])):
                cell.via(u, y1, 1, 2, narrow=True, s=s)
                cell.via(u, y2, 1, 2, narrow=True, s=s)
                cell.vwire(2, u, y1, y2, s=s)

# substrate ties (vss) joined at the outer edges, n-well ties (vdd) on the centre line
for y in (0.0, ROW_PAIR, 2 * ROW_PAIR):
    cell.ptap(-HALF_WIDTH, y + TIE_N[0], HALF_WIDTH, y + TIE_N[1])
for s in (LEFT, RIGHT):
    cell.rect("Metal1", HALF_WIDTH - 0.4, 0.07, HALF_WIDTH - 0.1, 2 * ROW_PAIR + 0.33, s=s)
cell.label(1, "vss", 0.0, 0.2)
for base in (0.0, ROW_PAIR):
    y = base + sum(TIE_P) / 2
    cell.ntap(-(HALF_WIDTH - 0.9), base + TIE_P[0], w=2 * (HALF_WIDTH - 0.9), l=TIE_P[1] - TIE_P[0])
    cell.via(0.0, y, 1, 2)
    cell.rect("NWell", -(HALF_WIDTH - 0.66), base + YP - 0.31, HALF_WIDTH - 0.66,
              base + TIE_P[0] + TIE_P[1] - YP + 0.31)
cell.vwire(2, 0.0, sum(TIE_P) / 2, ROW_PAIR + sum(TIE_P) / 2)
cell.label(1, "vdd", 0.0, sum(TIE_P) / 2)

cell.write(OUT)

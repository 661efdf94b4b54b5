# sr_latch layout: the kit's PCells placed and wired by coordinates.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sr_latch.py
# It writes build/gds/sr_latch.gds (or the path in $CELL_GDS).
#
# Floorplan (um, x = 0 is the centre line, y up, 9.2 by 6.0). As in the comparator core, each
# half is drawn once in u, the distance from the centre line, and placed at x = s * u: s = -1
# is the s_n side (inverter to set, NOR gate to qb), s = +1 the r_n side (reset, q). Only the
# cross-coupling breaks the mirror, with one net under the other on a Metal1 bridge.
#
#   y 5.0-6.0   n-well tie and vdd rail
#   y 3.6-4.6   PMOS: NOR stack (u 1.0-2.3), inverter (u 3.15-3.96)
#   y 1.7-3.6   gate pads and the own gate's poly jog on y 2.1, output jog and taps on y 3.15
#   y 1.0-1.7   NMOS: cross pull-down (u 1.0-1.8), own pull-down (u 2.1-2.9), inverter
#   y 0.6-0.8   the two NMOS drains of each NOR joined under the row
#   y 0.0-0.4   substrate tie (vss)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import LEFT, RIGHT, Cell  # noqa: E402

OUT = os.environ.get("CELL_GDS", "build/gds/sr_latch.gds")

cell = Cell("sr_latch")

HALF_WIDTH = 4.6
YN, YP = 1.0, 3.6
PADS, TAPS = 2.1, 3.15             # the two tracks in the gap between the rows
NOR, OWN, INVERTER = 1.0, 2.1, 3.15
HOP = 0.5                          # the cross-coupling bridge's vias
SIDES = {LEFT: {"in": "s_n", "mid": "set", "out": "qb"},
         RIGHT: {"in": "r_n", "mid": "reset", "out": "q"}}


def gate_pad(u, y, outward, s, reach=None):
    """A poly pad with one contact beside the finger edge at u; reach runs the poly on to it."""
    centre = u + 0.15 if outward else u - 0.15
    end = centre + 0.15 if outward else centre - 0.15
    start = u if reach is None else reach
    cell.rect("GatPoly", start, y - 0.15, end, y + 0.15, s=s)
    cell.rect("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08, s=s)
    return centre


# substrate tie along the bottom, the block's one vss
cell.ptap(-HALF_WIDTH, 0.0, HALF_WIDTH, 0.4)
cell.label(1, "vss", 0.0, 0.2)

for s in (LEFT, RIGHT):
    names = SIDES[s]

    # NOR: PMOS strips out, stack, vdd with fingers cross (inner) and own (outer); NMOS in two
    # devices of their own widths, cross (strips vss, out) under the PMOS cross finger and own
    # (strips out, vss) beyond the PMOS
    nor_p = cell.device("pmos", "2u", "0.13u", 2, s, NOR, YP)
    cross_n = cell.device("nmos", "0.2u", "0.13u", 1, s, NOR - 0.03, YN)
    own_n = cell.device("nmos", "0.7u", "0.13u", 1, s, OWN, YN)
    inverter_n = cell.device("nmos", "0.3u", "0.13u", 1, s, INVERTER, YN)     # strips mid, vss
    inverter_p = cell.device("pmos", "1u", "0.13u", 1, s, INVERTER, YP)       # strips mid, vdd

    # gates: straight poly from NMOS to PMOS, but for the own gate, which jogs on the pad track
    for lower, upper in ((cross_n, nor_p), (inverter_n, inverter_p)):
        u1, u2, _, top = lower.fingers[0]
        cell.rect("GatPoly", u1, top, u2, upper.fingers[0][2], s=s)
    own_bottom = own_n.fingers[0]
    own_top = nor_p.fingers[1]
    cell.rect("GatPoly", own_bottom[0], own_bottom[3], own_bottom[1], PADS, s=s)
    cell.rect("GatPoly", own_top[0], PADS, own_top[1], own_top[2], s=s)

    # supplies
    for device, index in ((cross_n, 0), (own_n, 1), (inverter_n, 1)):
        device.extend(index, 0.2)
    for device, index in ((nor_p, 2), (inverter_p, 1)):
        device.extend(index, 5.2)

    # inverter output (set or reset) up to the PMOS, and across to the NOR's own gate
    mid = inverter_n.strip(0)
    cell.rect("Metal1", mid - 0.08, YN + 0.3, mid + 0.08, YP, s=s)
    own = gate_pad(own_bottom[1], PADS, True, s, reach=own_top[0])
    cell.rect("Metal1", own - 0.08, PADS - 0.13, mid + 0.08, PADS + 0.13, s=s)

    # NOR output: the NMOS drains joined under the row, then up the own drain to the tap track
    # and across to the inner PMOS strip. The cross drain stays off the gap, where it would run
    # beside the cross gate, the other output.
    out_cross, out_own, out_p = cross_n.strip(1), own_n.strip(0), nor_p.strip(0)
    cross_n.strap([1], 0.6, 0.8, u_to=out_own)
    own_n.extend(0, 0.7)
    cell.rect("Metal1", out_own - 0.08, YN + 0.7, out_own + 0.08, TAPS + 0.1, s=s)
    cell.hwire(1, out_p, out_own, TAPS, s=s)
    cell.rect("Metal1", out_p - 0.08, TAPS, out_p + 0.08, YP, s=s)
    cell.label(1, names["out"], out_own, 2.4, s=s)

    # cross-coupled gate, reached from the centre on the pad track
    cross = gate_pad(cross_n.fingers[0][0], PADS, False, s)
    cell.via(cross, PADS, 1, 2, s=s)
    cell.rect("Metal1", cross - 0.145, PADS - 0.17, cross + 0.145, PADS + 0.17, s=s)     # M1.d

    # input: gate pad outside the inverter, Metal2 out to the cell's edge
    entry = gate_pad(inverter_n.fingers[0][1], PADS, True, s)
    cell.via(entry, PADS, 1, 2, s=s)
    cell.rect("Metal1", entry - 0.145, PADS - 0.17, entry + 0.145, PADS + 0.17, s=s)
    cell.hwire(2, entry, HALF_WIDTH - 0.2, PADS, s=s)
    cell.label(2, names["in"], HALF_WIDTH - 0.3, PADS, s=s)

# Cross-coupling: each output leaves its inner PMOS strip on the tap track and reaches the other
# half's cross gate on the pad track. q (right) steps down on Metal2 at x = 0; qb passes under it
# on a Metal1 bridge from -HOP to +HOP, halfway between the tracks, so that the two nets overlap
# only where they cross. The tracks are 1.05 um apart because the coupling between q and qb
# slows the set direction, where both move at once (0.73 fF with the tracks 0.55 um apart and
# the bridge under q along the pad track, 0.42 fF now).
TAP = NOR + 0.15
CROSS = NOR + 0.19
BRIDGE = (PADS + TAPS) / 2
for s in (LEFT, RIGHT):
    cell.via(TAP, TAPS, 1, 2, s=s)
cell.hwire(2, TAP, 0.0, TAPS, s=RIGHT)
cell.vwire(2, 0.0, TAPS, PADS)
cell.hwire(2, 0.0, CROSS, PADS, s=LEFT)
cell.hwire(2, TAP, HOP, TAPS, s=LEFT)
cell.via(HOP, TAPS, 1, 2, s=LEFT)
cell.vwire(1, HOP, TAPS, BRIDGE, w=0.16, s=LEFT)
cell.hwire(1, -HOP, HOP, BRIDGE, w=0.16)
cell.vwire(1, HOP, BRIDGE, PADS, w=0.16, s=RIGHT)
cell.via(HOP, PADS, 1, 2, s=RIGHT)
cell.hwire(2, HOP, CROSS, PADS, s=RIGHT)

# n-well with its tie along the top, vdd rail on it
cell.ntap(-HALF_WIDTH, 5.0, w=2 * HALF_WIDTH, l=1.0)
cell.rect("Metal1", -HALF_WIDTH, 5.05, HALF_WIDTH, 5.45)
cell.label(1, "vdd", 0.0, 5.25)
cell.rect("NWell", -HALF_WIDTH - 0.24, YP - 0.31, HALF_WIDTH + 0.24, 6.24)
cell.rect("pSD", -(INVERTER + 0.99), YP - 0.3, INVERTER + 0.99, YP + 1.3)

cell.write(OUT)

# bootstrap_switch layout: the kit's PCells placed and wired by coordinates.
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bootstrap_switch.py
# It writes build/gds/bootstrap_switch.gds (or the path in $CELL_GDS).
#
# Floorplan (um, y up, 34.8 by 28.5):
#
#   y 10.8-28.0   the two delay capacitors (left, plates on delay1 and delay2, tops on vss) and
#                 the boost capacitor (right, plate on bottom, top on top)
#   y  9.0-10.0   vdd rail over an n-well tap, x 0-13
#   y  5.6- 8.6   PMOS row: columns 1-10 in one n-well on vdd, columns 12-14 in their own
#                 n-well on top (xp_pass, xp_top, xp_charge)
#   y  3.0- 5.6   gap: poly gate pads and four Metal2 tracks (3.4, 3.9, 4.4, 4.9)
#   y  1.0- 3.0   NMOS row, hanging from y 3.0
#   y -0.5- 0.0   substrate tie (vss); Metal2 tracks for bottom and vin at y 0.45
#   x 23.0-29.6   xn_cascode in its isolated p-well (isolbox: nBuLay, n-well ring on vdd)
#   x 30.3-33.6   xn_switch, its substrate tie, vin and vout leaving to the right on Metal2
#
# Columns, left to right, each an NMOS under a PMOS on one poly gate where they share it:
#   1 sample -> sample_b   2 sample_b -> sample_d   3 sample_d -> hold   4, 5 nor -> boost
#   6 xp_park / xn_pass1   7 hold -> gate_low   8, 9, 10 boost -> delay1 -> delay2 -> release
#   11 xn_bottom   12 xp_pass / xn_pass2   13 xp_top   14 xp_charge / xn_input
# The boosted nets (gate on track 3.9, top on TopMetal1 and the Metal1 strap of columns 12-14)
# stay on the right, away from the logic and from the vin and vout tracks.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import RIGHT, Cell  # noqa: E402

OUT = os.environ.get("CELL_GDS", "build/gds/bootstrap_switch.gds")

cell = Cell("bootstrap_switch")

YN, YP = 3.0, 5.6                   # NMOS tops, PMOS bottoms
T1, T2, T3, T4 = 3.4, 3.9, 4.4, 4.9  # Metal2 tracks in the gap
LOW = 0.45                          # Metal2 tracks for bottom and vin under the NMOS row
RAIL = (9.0, 10.0)                  # vdd tap and rail
STRAP = (6.8, 7.1)                  # Metal1 strap of the top well's sources
LAND = 10.3                         # landing of the delay capacitor plates

# column: left edge, NMOS (name, w), PMOS (name, w, l), gate net and its track
COLUMNS = {
    1: (0.5, ("xn_first", "0.3u"), ("xp_first", "0.6u", "0.13u"), T1),
    2: (1.8, ("xn_buffer", "0.6u"), ("xp_buffer", "1.2u", "0.13u"), T2),
    3: (3.1, ("xn_hold", "1.5u"), ("xp_hold", "3u", "0.13u"), T3),
    4: (4.4, ("xn_boost1", "0.3u"), ("xp_boost1", "1.2u", "0.13u"), T2),
    5: (5.7, ("xn_boost2", "0.3u"), ("xp_boost2", "1.2u", "0.13u"), T3),
    6: (7.0, ("xn_pass1", "1u"), ("xp_park", "0.5u", "0.13u"), T2),
    7: (8.3, ("xn_off", "2u"), ("xp_low", "0.6u", "0.13u"), T3),
    8: (9.6, ("xn_delay1", "0.3u"), ("xp_delay1", "0.6u", "0.13u"), T2),
    9: (10.9, ("xn_delay2", "0.3u"), ("xp_delay2", "0.6u", "0.13u"), T3),
    10: (12.2, ("xn_release", "0.6u"), ("xp_release", "1.2u", "0.13u"), T2),
    11: (14.0, ("xn_bottom", "2u"), None, T3),
    12: (15.8, ("xn_pass2", "0.3u"), ("xp_pass", "0.6u", "0.13u"), T2),
    13: (17.1, None, ("xp_top", "1u", "0.13u"), T4),
    14: (18.4, ("xn_input", "2u"), ("xp_charge", "0.3u", "1u"), T2),
}

# substrate tie under the logic, the block's one vss
cell.ptap(0.0, -0.5, 21.0, 0.0)
cell.label(1, "vss", 0.3, -0.25)

# ---------------------------------------------------------------- logic and gate drive columns
nmos, pmos = {}, {}
for column, (x, n, p, track) in COLUMNS.items():
    if n:
        nmos[column] = cell.device("nmos", n[1], "0.13u", 1, RIGHT, x, YN, flip=True)
    if p:
        pmos[column] = cell.device("pmos", p[1], p[2], 1, RIGHT, x, YP)
    # one poly gate from the NMOS top to the PMOS bottom, a contacted pad on its track
    low = YN + 0.18 if n else track - 0.15
    high = YP - 0.18 if p else track + 0.15
    cell.rect("GatPoly", x + 0.34, low, x + 0.47, high)
    cell.rect("GatPoly", x, track - 0.15, x + 0.47, track + 0.15)
    cell.rect("Cont", x + 0.07, track - 0.08, x + 0.23, track + 0.08)
    cell.rect("Metal1", x + 0.005, track - 0.18, x + 0.295, track + 0.18)
    cell.via(x + 0.15, track, 1, 2)


def left(column):
    return COLUMNS[column][0] + 0.15


def right(column):
    return COLUMNS[column][0] + 0.66


def link(column, y1=YN, y2=YP):
    """The right strips of a column joined across the gap in Metal1."""
    cell.rect("Metal1", right(column) - 0.08, y1, right(column) + 0.08, y2)


# sources to the rails
for column in (1, 2, 3, 4, 5, 7, 8, 9, 10, 11):
    nmos[column].extend(0, -0.2)
for column in (1, 2, 3, 4, 6, 7, 8, 9, 10):
    pmos[column].extend(0, RAIL[0] + 0.1)

# outputs across the gap
for column in (1, 2, 3, 5, 6, 7, 8, 9, 10, 12):
    link(column)
link(4, YN, T2)                     # xn_boost1's drain, to the nor output
link(13, T2, YP)                    # xp_top's drain, the switch gate

# boost_mid: xp_boost1's drain to xp_boost2's source, over the PMOS row
cell.rect("Metal1", right(4) - 0.08, 6.95, left(5) + 0.08, 7.25)
pmos[4].extend(1, 7.25)
pmos[5].extend(0, 7.25)

# Metal2 in the gap: each net from its drivers' links to the pads it feeds
ROUTES = [
    ("sample_b", T2, [right(1)], [2, 4]),
    ("sample_d", T3, [right(2)], [3]),
    ("hold", T3, [right(3)], [5, 7]),
    ("boost", T2, [right(4), right(5)], [6, 8]),
    ("pass", T4, [right(6), right(12)], [13]),
    ("delay1", T3, [right(8)], [9]),
    ("delay2", T2, [right(9)], [10]),
    ("release", T3, [right(10)], [11]),
    ("gate", T2, [right(13)], [12, 14]),
]
for net, track, drivers, pads in ROUTES:
    for x in drivers:
        cell.via(x, track, 1, 2)
    xs = drivers + [left(column) for column in pads]
    cell.hwire(2, min(xs), max(xs), track)
cell.hwire(2, -0.3, left(1), T1)
cell.label(2, "sample", -0.2, T1)

# ---------------------------------------------------------------- wells and rails
# vdd: one n-well and one p+ implant over columns 1-10, a tap under the rail
cell.rect("NWell", 0.19, YP - 0.31, 13.32, RAIL[1] + 0.24)
cell.rect("pSD", 0.32, YP - 0.3, 13.19, 8.9)
cell.ntap(0.2, RAIL[0], w=12.81, l=RAIL[1] - RAIL[0])
cell.rect("Metal1", 0.0, RAIL[0] + 0.1, 29.6, RAIL[1] - 0.1)
cell.label(1, "vdd", 0.3, RAIL[0] + 0.5)

# top: the n-well of columns 12-14 rides on the boost capacitor's top plate
cell.rect("NWell", 15.49, YP - 0.31, 20.39, 8.64)
cell.rect("pSD", 15.62, YP - 0.3, 20.26, 6.9)
cell.ntap(16.8, 7.4, w=2.7, l=1.0)
for column in (12, 13, 14):
    pmos[column].extend(0, STRAP[1])
cell.rect("Metal1", left(12) - 0.08, STRAP[0], left(14) + 0.08, STRAP[1])
cell.rect("Metal1", 16.9, STRAP[0], 19.4, 7.5)       # the strap onto the tap
pmos[14].extend(1, RAIL[0] + 0.1)     # xp_charge's source, vdd

# bottom and vin under the NMOS row
for column, index in ((6, 0), (11, 1), (12, 0), (14, 0), (14, 1)):
    nmos[column].extend(index, LOW)
    cell.via(nmos[column].strip(index), LOW, 1, 2)
cell.hwire(2, left(6), left(14), LOW)

# ---------------------------------------------------------------- cascode in its isolated p-well
# The isolbox PCell's origin is the corner of its p-well; its n-well ring (and contact ring) is
# on vdd, 1.05 um wide, so the drawn box is 2.1 um longer each way than the well.
WELL = (24.05, 1.0, 28.55, 7.1)
ISOLBOX = (WELL[2] - WELL[0] + 2.1, WELL[3] - WELL[1] + 2.1)
cell.pcell("isolbox", {"l": f"{ISOLBOX[0]:.2f}u", "w": f"{ISOLBOX[1]:.2f}u", "cont_ring": "O"}, WELL[0], WELL[1])
cell.ptap(24.65, 1.9, 25.15, 5.9)
cascode = cell.device("nmos", "16u", "0.13u", 4, RIGHT, 25.6, 1.9)
cascode.gate_bar(6.2, 6.5)
cascode.strap([0, 2, 4], 1.35, 1.65, u_from=24.9)
cell.rect("Metal1", 24.75, 1.35, 25.05, 2.1)
cell.via(right(7), T1, 1, 2)
cell.via(24.9, T1, 1, 2)
cell.hwire(2, right(7), 24.9, T1)
for index in (1, 3):
    cell.via(cascode.strip(index), T2, 1, 2)
# gate bar to the contact ring, the ring to the vdd rail
cell.rect("Metal1", 26.8, 6.4, 27.1, WELL[3] + 0.6)
cell.rect("Metal1", 26.8, WELL[3] + 0.4, 27.1, RAIL[0] + 0.2)

# ---------------------------------------------------------------- switch
SWITCH = 30.3
switch = cell.device("nmos", "14u", "0.13u", 4, RIGHT, SWITCH, 3.6, flip=True)
switch.gate_bar(3.8, 4.1)
cell.via(switch.strip(2), 3.95, 1, 2)
cell.hwire(2, right(13), switch.strip(2), T2)
for index in (0, 2, 4):
    cell.via(switch.strip(index), LOW, 1, 2)
for index in (1, 3):
    cell.via(switch.strip(index), 2.0, 1, 2)
cell.hwire(2, right(14), SWITCH + 4.0, LOW)
cell.hwire(2, switch.strip(1), SWITCH + 4.0, 2.0)
cell.label(2, "vin", SWITCH + 3.8, LOW)
cell.label(2, "vout", SWITCH + 3.8, 2.0)
cell.ptap(SWITCH + 2.8, 0.1, SWITCH + 3.3, 3.6)
# vss on from the logic's tie, under the isolbox
cell.rect("Metal1", 21.0, -0.38, SWITCH + 3.22, -0.12)
cell.rect("Metal1", SWITCH + 2.88, -0.38, SWITCH + 3.22, 0.5)

# ---------------------------------------------------------------- capacitors
# delay capacitors: plates (Metal5) on delay1 and delay2 from the links of columns 8 and 9,
# tops (TopMetal1) joined and taken down to the substrate tie on vss
for x, link_x, plate_x, track in ((6.0, right(8), 8.0, T3), (10.8, right(9), 12.0, T2)):
    cell.pcell("cmim", {"w": "3u", "l": "3u"}, x, 11.4)
    cell.rect("Metal5", plate_x - 0.145, LAND, plate_x + 0.145, 11.0)
    cell.via(plate_x, LAND, 3, 5)
    cell.via(link_x, track, 2, 3)
    cell.vwire(3, link_x, track, LAND)
    cell.hwire(3, link_x, plate_x, LAND, w=0.29)
cell.rect("TopMetal1", 6.24, 11.64, 13.56, 14.16)
cell.rect("TopMetal1", 3.48, 12.08, 6.5, 13.72)
cell.top_via(4.3, 12.9)
cell.via(4.3, 12.9, 3, 5)
cell.vwire(3, 4.3, -0.25, 12.9)
cell.via(4.3, -0.25, 1, 3)
# The via's pad stands 0.03 um from xn_boost1's source strip (both vss): fill the notch.
cell.rect("Metal1", 4.155, -0.395, 4.63, -0.105)

# boost capacitor: bottom up from its Metal2 track, top down to the strap of the top well
cell.pcell("cmim", {"w": "16u", "l": "16u"}, 15.6, 11.4)
cell.via(15.3, LOW, 2, 3)
cell.vwire(3, 15.3, LOW, 11.1)
cell.via(15.3, 11.1, 3, 5)
cell.via(17.2, 6.95, 1, 5)
cell.top_via(17.2, 6.95)
cell.rect("TopMetal1", 16.38, 6.13, 18.02, 12.2)

cell.write(OUT)

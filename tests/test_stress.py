import re

import numpy as np
import pytest

from sarbench import ngspice, stress

CELL = """
* a comment line
.subckt cell in out ctl vdd vss
xn_a mid ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_b mid ctl
+ vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn_boosted out gate in vss sg13_lv_nmos w=1u l=0.13u ng=1
xc_load out vss cap_cmim w=3u l=3u
.ends cell
"""
TIME = np.array([0.0, 1e-9, 2e-9, 3e-9])


def parsed():
    ports, found = stress.devices(CELL, "cell")
    return found, stress.probes(ports, ["a", "b", "c", "vdd", "0"], "xdut", found)


def flat(volts):
    return np.full(TIME.shape, float(volts))


def test_devices_keep_terminal_order_and_polarity():
    ports, found = stress.devices(CELL, "CELL")
    assert ports == ["in", "out", "ctl", "vdd", "vss"]
    assert found == [("xn_a", 1, "mid", "ctl", "vss", "vss"), ("xp_b", -1, "mid", "ctl", "vdd", "vdd"),
                     ("xn_boosted", 1, "out", "gate", "in", "vss")]


def test_probes_map_ports_to_outer_nets_and_ground():
    found, names = parsed()
    assert names == {"mid": "xdut.mid", "ctl": "c", "vss": "0", "vdd": "vdd", "out": "b", "gate": "xdut.gate", "in": "a"}


def waves(**changes):
    base = {"xdut.mid": flat(0.6), "c": flat(0.0), "vdd": flat(1.2), "b": flat(0.5), "xdut.gate": flat(0.0), "a": flat(0.5)}
    base.update({key.replace("__", "."): value for key, value in changes.items()})
    return base


def test_known_answer_and_sign():
    found, names = parsed()
    # the PMOS drain goes 1.45 V below its source at 2 ns: only vds sees that much
    mid = np.array([0.6, 0.6, -0.25, 0.6])
    result = stress.worst(TIME, waves(xdut__mid=mid), found, names, boosted="gate")
    assert result["vds"][:4] == (pytest.approx(1.45), "xp_b", "ds", pytest.approx(2e-9))
    # pairs: xp_b drain to well 1.45 is the largest
    assert result["pair"][:3] == (pytest.approx(1.45), "xp_b", "db")
    assert result["gate_bulk_on"][0] == 0.0


def test_worst_is_independent_of_device_order():
    found, names = parsed()
    data = waves(xdut__mid=np.array([0.6, 1.3, 0.6, 0.6]), c=np.array([0.0, 0.0, 0.0, -0.2]))
    forward = stress.worst(TIME, data, found, names)
    backward = stress.worst(TIME, data, found[::-1], names)
    assert forward == backward
    # xn_a: vds 1.3 at 1 ns; xp_b: gate-source 1.4 at 3 ns (gate -0.2 against 1.2)
    assert forward["vds"][:2] == (pytest.approx(1.3), "xn_a")
    assert forward["pair"][:4] == (pytest.approx(1.4), "xp_b", "gs", pytest.approx(3e-9))


def test_boosted_nmos_gate_bulk_is_exempt_only_while_inverted():
    found, names = parsed()
    # switch gate at 2.1 V over a 1.0 V channel: inverted, so gate-bulk goes to its own figure
    data = waves(xdut__gate=flat(2.1), a=flat(1.0), b=flat(1.0))
    result = stress.worst(TIME, data, found, names, boosted="gate")
    assert result["gate_bulk_on"][:3] == (pytest.approx(2.1), "xn_boosted", "gb")
    assert result["pair"][:3] == (pytest.approx(1.2), "xp_b", "gs")
    # the same voltages without the exception, and with the channel gone (source at 1.7 V)
    assert stress.worst(TIME, data, found, names)["pair"][:3] == (pytest.approx(2.1), "xn_boosted", "gb")
    gone = waves(xdut__gate=flat(2.1), a=flat(1.7), b=flat(1.7))
    assert stress.worst(TIME, gone, found, names, boosted="gate")["pair"][:3] == (pytest.approx(2.1), "xn_boosted", "gb")


def test_gate_bulk_counts_where_the_channel_vanishes_between_points():
    found, names = parsed()
    # overdrive 0.75 then 0.35: it crosses 0.55 halfway, where the gate is at 1.55 V
    gate = np.array([2.1, 1.75, 1.35, 0.0])
    result = stress.worst(TIME, waves(xdut__gate=gate, a=flat(1.0), b=flat(1.0)), found, names, boosted="gate")
    assert result["pair"][:4] == (pytest.approx(1.55), "xn_boosted", "gb", pytest.approx(1.5e-9))
    assert result["gate_bulk_on"][0] == pytest.approx(2.1)


def test_pmos_on_boosted_node_is_not_exempt():
    # a PMOS with its channel inverted (gate 1 V below source and drain) and its well 2 V above the gate
    ports, found = stress.devices(".subckt pcell in well\nxp_c in gate in well sg13_lv_pmos w=1u l=0.13u\n.ends", "pcell")
    names = stress.probes(ports, ["a", "w"], "xdut", found)
    data = {"a": flat(1.0), "w": flat(2.0), "xdut.gate": flat(0.0)}
    assert stress.worst(TIME, data, found, names, boosted="gate")["pair"][:3] == (pytest.approx(2.0), "xp_c", "gb")
    # nor with its gate 1.1 V above source and drain, as an NMOS would be
    data = {"a": flat(1.0), "w": flat(0.0), "xdut.gate": flat(2.1)}
    assert stress.worst(TIME, data, found, names, boosted="gate")["pair"][:3] == (pytest.approx(2.1), "xp_c", "gb")


NESTED = ".subckt inner a b\nxn a b a a sg13_lv_nmos w=1u l=1u\n.ends inner\n" + CELL.replace(".ends cell", "xi mid out inner\n.ends cell")


@pytest.mark.parametrize("netlist, cell", [
    (CELL, "other"),
    (CELL.replace(".ends cell", ""), "cell"),
    (CELL.replace("xn_a mid ctl vss vss", "xn_a mid ctl vss"), "cell"),
    (CELL.replace("sg13_lv_nmos", "res").replace("sg13_lv_pmos", "res"), "cell"),
    (NESTED, "cell"),
    (CELL.replace("sg13_lv_nmos w=1u l=0.13u ng=1\nxp_b", "sg13_hv_nmos w=1u l=0.45u ng=1\nxp_b"), "cell"),
])
def test_bad_netlists_fail(netlist, cell):
    with pytest.raises(stress.StressError):
        stress.devices(netlist, cell)
    assert stress.devices(CELL, "cell")


def test_missing_or_garbled_waves_fail():
    found, names = parsed()
    data = waves()
    del data["xdut.gate"]
    with pytest.raises(stress.StressError):
        stress.worst(TIME, data, found, names)
    with pytest.raises(stress.StressError):
        stress.worst(TIME, waves(b=np.array([0.5, np.nan, 0.5, 0.5])), found, names)
    with pytest.raises(stress.StressError):
        stress.worst(TIME, waves(b=flat(0.5)[:3]), found, names)
    with pytest.raises(stress.StressError):
        stress.worst(TIME[::-1], waves(), found, names)
    with pytest.raises(stress.StressError):
        stress.probes(["in", "out"], ["a"], "xdut", found)


def test_read_wrdata(tmp_path):
    table = tmp_path / "waves.txt"
    table.write_text(" time v(a) v(xdut.gate)\n 0 0.5 0\n 1e-9 0.6 2.1\n")
    time, data = stress.read_wrdata(table, ["a", "xdut.gate"])
    assert time.tolist() == [0, 1e-9]
    assert data["xdut.gate"].tolist() == [0, 2.1]
    with pytest.raises(stress.StressError):
        stress.read_wrdata(table, ["xdut.gate", "a"])
    table.write_text(" time v(a) v(xdut.gate)\n 0 0.5\n")
    with pytest.raises((stress.StressError, ValueError)):
        stress.read_wrdata(table, ["a", "xdut.gate"])


def test_every_device_of_the_switch_is_found():
    text = (ngspice.root() / "circuits/bootstrap_switch.spice").read_text()
    ports, found = stress.devices(text, "bootstrap_switch")
    assert len(found) == len(re.findall(r"(?m)^x\S+ .* sg13_lv_[np]mos ", text))
    assert ports == ["vin", "vout", "sample", "vdd", "vss"]


EXTRACTED = """* generated by layout/extract.py from build/gds/cell.gds: Magic, capacitance only, fingers merged
.subckt cell in out ctl vdd vss
X0 mid ctl vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ng=1 pre_layout=0
X1 mid ctl vdd vdd sg13_lv_pmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ng=1 pre_layout=0
X2 in gate out well sg13_lv_nmos w=4e-06 l=1.3e-07 as=1.4e-12 ad=7.6e-13 ps=8.1e-06 pd=4.4e-06 ng=4 pre_layout=0
Xk0 out vss cap_cmim l=3e-06 w=3e-06
Xk1 well vdd vss isolbox l=6.6e-06 w=8.2e-06
Cw0 gate in 1.2e-15
Cfringe0 gate out 2.4e-16
Rfloat0 a_1200_40# vss 1e15
.ends cell
"""


def test_extracted_netlist_is_read_by_its_nets():
    # devices renumbered, fingers merged, drain and source in name order; kit devices that are
    # no MOS, wiring and fringe capacitors and the floating-net resistors are passed over
    ports, found = stress.devices(EXTRACTED, "cell")
    assert ports == ["in", "out", "ctl", "vdd", "vss"]
    assert found == [("x0", 1, "mid", "ctl", "vss", "vss"), ("x1", -1, "mid", "ctl", "vdd", "vdd"),
                     ("x2", 1, "in", "gate", "out", "well")]
    names = stress.probes(ports, ["a", "b", "c", "vdd", "0"], "xdut", found)
    assert names["well"] == "xdut.well" and names["gate"] == "xdut.gate"
    # the boosted gate keeps its exception when the extraction has named the net
    data = {"xdut.mid": flat(0.6), "c": flat(0.0), "vdd": flat(1.2), "a": flat(1.0), "b": flat(1.0),
            "xdut.gate": flat(2.1), "xdut.well": flat(0.0)}
    result = stress.worst(TIME, data, found, names, boosted="gate")
    assert result["gate_bulk_on"][:3] == (pytest.approx(2.1), "x2", "gb")


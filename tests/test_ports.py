import re

import pytest

from sarbench import deck, ngspice

LOGIC_OUTPUTS = (["sample", "cm_short", "comp_en"] + deck.PAIRS + ["lsb_p", "lsb_n"] + deck.TRIM + deck.DATA
                 + ["valid", "cal_done", "cal_error"] + deck.TRIM_CODE)


def subckt_ports(text, name):
    """Port names of a subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {name} (.*)$", joined, re.M)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(1).split()


def instance_nodes(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{name} (.*)$", joined, re.M)
    if not match:
        raise ValueError(f"no instance {name}")
    return match.group(1).split()


def read(name):
    return (ngspice.root() / name).read_text()


def test_lists_run_msb_first():
    assert deck.TRIM_IN[0] == "trim_in7" and deck.TRIM_IN[-1] == "trim_in0" and len(deck.TRIM_IN) == 8
    assert deck.TRIM_CODE[0] == "trim_code7" and deck.TRIM_CODE[-1] == "trim_code0"
    assert deck.RETRIM_INPUTS[:2] == ["recal", "trim_load"]


def test_logic_ports():
    ports = subckt_ports(read("circuits/sar_logic_cosim.spice"), "sar_logic_a")
    assert ports == ["clk", "rst_n", "decision"] + deck.RETRIM_INPUTS + LOGIC_OUTPUTS + ["vdd", "vss"]


def test_bridges_bring_out_every_digital_bit():
    ports = subckt_ports(read("circuits/sar_logic_cosim.spice"), "sar_logic_bridges")
    analog = ["clk", "rst_n", "decision"] + deck.RETRIM_INPUTS + LOGIC_OUTPUTS + ["vdd", "vss"]
    assert ports[:len(analog)] == analog
    digital = ports[len(analog):]
    assert len(digital) == 13 + 32 + 32 + 8
    assert digital[-8:] == [f"readout{bit}" for bit in range(7, -1, -1)]


def test_converter_ports():
    ports = subckt_ports(read("circuits/sar_adc.spice"), "sar_adc")
    assert ports == (["vinp", "vinn", "clk", "rst_n"] + deck.RETRIM_INPUTS + ["vrefp", "vrefn", "vcm"] + deck.DATA
                     + ["valid", "cal_done", "cal_error"] + deck.TRIM_CODE + ["vdd", "vss"])


def test_instances_match_their_subcircuits():
    logic = read("circuits/sar_logic_cosim.spice")
    bridges = subckt_ports(logic, "sar_logic_bridges")
    assert len(instance_nodes(read("benches/walking_one.sp"), "xbridges")) == len(bridges) + 1
    assert len(instance_nodes(logic, "xbridges")) == len(bridges) + 1
    adc = read("circuits/sar_adc.spice")
    assert len(instance_nodes(adc, "xlogic")) == len(subckt_ports(logic, "sar_logic_a")) + 1


def test_subckt_reader_refuses_a_missing_name():
    with pytest.raises(ValueError):
        subckt_ports(".subckt other a b\n.ends", "sar_adc")


def test_tied_low_gives_one_source_a_node():
    assert deck.tied_low(["recal", "trim_in0"]).splitlines() == ["vrecal recal 0 0", "vtrim_in0 trim_in0 0 0"]

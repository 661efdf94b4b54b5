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


def header_bits(path):
    """Bit names in the order of a Verilator port header (VL_DATA(width,name,msb,lsb) lines)."""
    bits = []
    for line in path.read_text().splitlines():
        match = re.match(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", line)
        if match:
            name, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
            bits += [name] if msb == lsb == 0 else [f"{name}{bit}" for bit in range(msb, lsb - 1, -1)]
        elif line.strip() and not line.startswith("/*"):
            raise ValueError(f"{path.name}: cannot read {line!r}")
    return bits


# d_cosim maps the library's ports by position, and Verilator orders them by width and by what
# it takes for clock logic, so a change of the RTL can reorder them unseen. The headers come
# from the library that make builds before the tests run.
def test_cosim_lists_follow_the_built_library():
    built = ngspice.root() / "build/sar_logic_cosim_obj_dir"
    inputs, outputs = header_bits(built / "inputs.h"), header_bits(built / "outputs.h")
    nodes = re.sub(r"\n\+", " ", read("circuits/sar_logic_cosim.spice"))
    lists = re.search(r"^alogic \[(.*?)\] \[(.*?)\]", nodes, re.M)
    assert [name.removesuffix("_d") for name in lists.group(1).split()] == inputs
    assert lists.group(2).split() == outputs


def test_header_reader_refuses_a_garbled_line(tmp_path):
    header = tmp_path / "inputs.h"
    header.write_text("/* Generated code: do not edit. */\nVL_DATA(8,clk,0,0)\nVL_SIG(clk)\n")
    with pytest.raises(ValueError):
        header_bits(header)

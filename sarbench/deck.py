"""Pieces shared by the converter-level benches."""

import os
import re
from pathlib import Path

from sarbench import ngspice

RAMP = 50e-9

# logic outputs, in the port order of sar_logic_a and sar_adc
PAIRS = [f"{kind}_{side}{bit}" for side in "pn" for kind in ("down", "up") for bit in range(8, 0, -1)]
TRIM = [f"trimp{bit}" for bit in range(6, -1, -1)] + [f"trimn{bit}" for bit in range(6, -1, -1)]
PLATES = [name.replace("trim", "plate") for name in TRIM]
DATA = [f"data{bit}" for bit in range(9, -1, -1)]
TRIM_IN = [f"trim_in{bit}" for bit in range(7, -1, -1)]
TRIM_CODE = [f"trim_code{bit}" for bit in range(7, -1, -1)]

# retrim and test-load inputs of sar_logic_a and sar_adc, in port order
RETRIM_INPUTS = ["recal", "trim_load"] + TRIM_IN


def project_file(name):
    """A project netlist with $ROOT replaced, so that d_cosim finds the built logic."""
    text = (ngspice.root() / name).read_text()
    return text.replace("$ROOT", str(ngspice.root()))


def kit_cells(names):
    """Kit standard-cell subcircuits that the cells netlist does not already define."""
    try:
        library = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        defined = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing} is not set") from None
    text = library.read_text()
    found = []
    for name in names:
        if f".subckt {name} " in defined:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise ngspice.SimulationError(f"{name} is not in {library}")
        found.append(match.group(0))
    return "\n".join(found)


def logic_netlist():
    """The logic behind its bridges, once make has built the co-simulation library."""
    built = ngspice.root() / "build/sar_logic_cosim.so"
    if not built.exists():
        raise ngspice.SimulationError(f"{built} is missing; run make first")
    return project_file("circuits/sar_logic_cosim.spice")


def supplies(names=("vdd", "vrefp", "vrefn", "vcm"), ohms=None):
    """Supply and references ramped together from zero, plus a bench supply for the bench's own buffers.

    ohms maps a name to a source resistance, so that v<name> drives <name>_source and a
    resistor takes it to the node.
    """
    ohms = ohms or {}
    lines = []
    for name in names:
        if name in ohms:
            lines += [f"v{name} {name}_source 0 pwl(0 0 {RAMP:g} {{{name}}})",
                      f"r{name} {name}_source {name} {ohms[name]:g}"]
        else:
            lines.append(f"v{name} {name} 0 pwl(0 0 {RAMP:g} {{{name}}})")
    lines.append(f"vbench vdd_bench 0 pwl(0 0 {RAMP:g} {{vdd}})")
    return "\n".join(lines)


def logic_input(name, node, changes):
    """A logic-level bench signal that starts low: a PWL source with 100 ps edges, 100 ohm, then a kit buffer."""
    levels = {False: "0", True: "{vdd}"}
    points, level = ["0 0"], False
    for time, high in changes:
        points += [f"{time:.6g} {levels[level]}", f"{time + 100e-12:.6g} {levels[bool(high)]}"]
        level = bool(high)
    return (f"v{name} {name}_source 0 pwl({' '.join(points)})\n"
            f"r{name} {name}_source {name}_drive 100\n"
            f"x{name}buf {node} {name}_drive vdd_bench 0 sg13g2_buf_1")


def tied_low(names):
    """A plain 0 V source on each named logic input, for benches that do not use it."""
    return "\n".join(f"v{name} {name} 0 0" for name in names)


def clock(node, start, stop, period):
    """The 120 MHz bench clock, through 100 ohm and a kit buffer."""
    return (f"vclock clock_source 0 pulse(0 {{vdd}} {start:g} 100p 100p {period / 2 - 100e-12:g} {period:g})\n"
            f"rclock clock_source clock_drive 100\n"
            f"xclockbuf {node} clock_drive vdd_bench 0 sg13g2_buf_4")

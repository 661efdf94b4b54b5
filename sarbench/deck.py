"""Pieces shared by the converter-level benches."""

import os
from pathlib import Path

from sarbench import ngspice

RAMP = 50e-9


def project_file(name):
    """A project netlist with $ROOT replaced, so that d_cosim finds the built logic."""
    text = (ngspice.root() / name).read_text()
    return text.replace("$ROOT", str(ngspice.root()))


def standard_cells():
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def logic_library():
    built = ngspice.root() / "build/sar_logic_cosim.so"
    if not built.exists():
        raise ngspice.SimulationError(f"{built} is missing; run make first")
    return built


def supplies(names=("vdd", "vrefp", "vrefn", "vcm")):
    """Supply and references ramped together from zero, plus a bench supply for the bench's own buffers."""
    lines = [f"v{name} {name} 0 pwl(0 0 {RAMP:g} {{{name}}})" for name in names]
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


def clock(node, start, stop, period):
    """The 120 MHz bench clock, through 100 ohm and a kit buffer."""
    return (f"vclock clock_source 0 pulse(0 {{vdd}} {start:g} 100p 100p {period / 2 - 100e-12:g} {period:g})\n"
            f"rclock clock_source clock_drive 100\n"
            f"xclockbuf {node} clock_drive vdd_bench 0 sg13g2_buf_4")

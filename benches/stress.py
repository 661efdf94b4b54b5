#!/usr/bin/env python3
"""Terminal voltages of every device of one bootstrapped sampling switch, against the kit's limits."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarbench import deck, ngspice, stress  # noqa: E402

CELL = "bootstrap_switch"
INSTANCE = "xsw"
# the switch's boosted gate: NMOS devices on it may hold more than 1.6 V to the substrate with
# their channel inverted (DAC design note, Device voltages), printed as gate_bulk_on_v
BOOSTED = "gate"
CONNECTIONS = ["inp", "dac", "sample", "vdd", "0"]
TRACK_STARTS = (30e-9, 130e-9, 230e-9)
TRACK_NS = 16.667
LEVELS = ("{vrefp}", "{vrefn}", "{vrefp}")
STOP = 260e-9


def body(nodes):
    sample = " ".join(f"{start * 1e9:g}n 0 {start * 1e9 + 0.1:g}n {{vdd}} {start * 1e9 + TRACK_NS:g}n {{vdd}} "
                      f"{start * 1e9 + TRACK_NS + 0.1:g}n 0" for start in TRACK_STARTS)
    # the input sits at each tracking level from 3.3 ns into the hold before it
    steps = [(25e-9, LEVELS[0])] + [(start + 20e-9, level) for start, level in zip(TRACK_STARTS, LEVELS[1:] + ("{vrefn}",))]
    level, points = "{vcm}", ["0 0", "20n {vcm}"]
    for when, new in steps:
        points += [f"{when * 1e9:g}n {level}", f"{when * 1e9 + 0.1:g}n {new}"]
        level = new
    return "\n".join([
        deck.kit_cells(["sg13g2_buf_1"]),
        "* supply and input ramp from zero in 20 ns",
        "vdd_source vdd 0 pwl(0 0 20n {vdd})",
        f"vin_source in_ideal 0 pwl({' '.join(points)})",
        "rin in_ideal inp 100",
        "* sample as in the converter: through 100 ohm and a kit buffer",
        f"vsample_source sample_source 0 pwl(0 0 {sample})",
        "rsample sample_source sample_in 100",
        "xbuffer_sample sample sample_in vdd 0 sg13g2_buf_1",
        f"{INSTANCE} {' '.join(CONNECTIONS)} {CELL}",
        "* next stage: one side's DAC (512 units of 6.3 fF, 3.24 pF), its top-plate wiring (40 fF)",
        "* and the comparator's input (15 fF)",
        "xload dac 0 cap_cmim w=46.5u l=46.5u",
        "cload dac 0 55f",
        ".control",
        "save " + " ".join(f"v({node})" for node in nodes),
        f"tran 20p {STOP * 1e9:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata stress_waves.txt " + " ".join(f"v({node})" for node in nodes),
        ".endc",
    ])


def check_run(time, waves, vdd):
    """The switch tracked each level and held: otherwise its stress figures would mean nothing."""
    gate = waves[f"{INSTANCE}.{BOOSTED}"]
    for start in TRACK_STARTS:
        end = start + TRACK_NS * 1e-9 - 0.1e-9
        error = abs(np.interp(end, time, waves["dac"]) - np.interp(end, time, waves["inp"]))
        boost = np.interp(end, time, gate) - np.interp(end, time, waves["inp"])
        low = np.interp(min(start + 92e-9, STOP), time, gate)
        if error > 2e-3:
            raise stress.StressError(f"the DAC top plate is {error * 1e3:.1f} mV from the input at the end of tracking at {start * 1e9:g} ns")
        if boost < 0.6 * vdd:
            raise stress.StressError(f"the gate is only {boost:.3f} V above the input at the end of tracking at {start * 1e9:g} ns")
        if low > 0.05:
            raise stress.StressError(f"the gate is still at {low:.3f} V in the hold after {start * 1e9:g} ns")


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        ports, found = stress.devices(netlist, CELL)
        names = stress.probes(ports, CONNECTIONS, INSTANCE, found)
        nodes = sorted({*names.values(), "inp", "dac", f"{INSTANCE}.{BOOSTED}"} - {"0"})
        ngspice.run("stress", body(nodes))
        time, waves = stress.read_wrdata(ngspice.folder() / "stress_waves.txt", nodes)
        check_run(time, waves, vdd)
        worst = stress.worst(time, waves, found, names, boosted=BOOSTED)
    except (ngspice.SimulationError, stress.StressError, OSError, KeyError, ValueError) as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        return 1
    # an extracted switch has its devices renumbered, so each is shown with its nets
    terminals = {name: " ".join(nodes) for name, _, *nodes in found}
    for key, label in (("vds", "vds_max_v"), ("pair", "pair_max_v"), ("gate_bulk_on", "gate_bulk_on_v")):
        volts, device, pair, when = worst[key]
        shown = f"{device} ({terminals[device]})" if device in terminals else device
        print(f"{label} = {volts:.4f}")
        print(f"  worst {label}: {shown} {pair} at {when * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Whole converter from a supply ramp: calibration, then eight DC levels."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from sarbench import blocks, deck, frames, linearity, model, ngspice  # noqa: E402

LEVELS = np.round(np.arange(-0.7, 0.71, 0.2), 3)
PERIOD = frames.PERIOD
CLOCK_START = 10e-9
RESET_CYCLE = 12
# the first frame starts at the 129th falling edge after reset release, whatever calibration took
FIRST_FRAME_EDGE = 129
SUPPLIES = ("vdd", "vrefp", "vrefn", "vcm")
REFERENCES = SUPPLIES[1:]
REFERENCE_OHMS = 10.0
DATA = deck.DATA
TRIM = deck.TRIM


def rising(cycle):
    """Time of a rising clock edge, counted from the one that reset is released after."""
    return CLOCK_START + (RESET_CYCLE + cycle) * PERIOD


def schedule():
    """Input change times and windows: a warm-up frame at the first level, then one frame a level.

    Each level is applied 2.5 cycles before its frame starts tracking.
    """
    frame = frames.FRAME_CYCLES * PERIOD
    first = rising(FIRST_FRAME_EDGE - 3) + frame
    changes = [first + frame * index for index in range(len(LEVELS))]
    return list(zip(changes, changes[1:] + [changes[-1] + frame]))


def input_sources(windows):
    """Both inputs about VCM through 100 ohm, the first level held from the start."""
    lines = []
    for node, sign in (("inp", 1), ("inn", -1)):
        points = [f"0 {{vcm{sign * LEVELS[0] / 2:+.4f}}}"]
        for (when, _), before, level in zip(windows, [LEVELS[0]] + list(LEVELS[:-1]), LEVELS):
            points += [f"{when:.6g} {{vcm{sign * before / 2:+.4f}}}",
                       f"{when + 100e-12:.6g} {{vcm{sign * level / 2:+.4f}}}"]
        lines += [f"v{node}_source {node}_source 0 pwl({' '.join(points)})", f"r{node} {node}_source v{node} 100"]
    return "\n".join(lines)


def body(stop, window):
    windows = schedule()
    begin, end = window
    lines = [
        deck.kit_cells(["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_and2_1"]),
        deck.logic_netlist(),
        deck.project_file("circuits/sar_adc.spice"),
        # references through the buffer impedance that dac_settling assumes
        deck.supplies(SUPPLIES, ohms={name: REFERENCE_OHMS for name in REFERENCES}),
        deck.clock("clk", CLOCK_START, stop, PERIOD),
        deck.logic_input("reset", "rst_n", [(rising(0.25), 1)]),
        input_sources(windows),
        "xadc vinp vinn clk rst_n vrefp vrefn vcm " + " ".join(DATA) + " valid cal_done cal_error vdd 0 sar_adc",
    ]
    # one analysis, from the control block only, so that batch mode does not run it twice
    lines += [
        ".control",
        "save v(xadc.sample) v(valid) v(cal_done) v(cal_error) "
        + " ".join(f"v({name}) v({name}_source) i(v{name})" for name in SUPPLIES) + " "
        + " ".join(f"v({name})" for name in DATA) + " " + " ".join(f"v(xadc.{name})" for name in TRIM),
        # Started from zero with uic: at ss, 1.08 V, -40 C the operating point at t = 0 failed
        # on the switch's isolation-well diodes. Every supply and reference is zero then.
        f"tran 20p {stop:.6g} 0 200p uic",
    ]
    # power at each source, so the reference resistors' loss counts as the buffers' own
    for name in SUPPLIES:
        node = name if name == "vdd" else f"{name}_source"
        lines += [f"let supply_{name} = v({node}) * i(v{name})",
                  f"meas tran power_{name} avg supply_{name} from={begin:.6g} to={end:.6g}"]
    for name in REFERENCES:
        lines += [f"meas tran mean_{name} avg i(v{name}) from={begin:.6g} to={end:.6g}",
                  f"meas tran most_{name} max i(v{name}) from={begin:.6g} to={end:.6g}",
                  f"meas tran least_{name} min i(v{name}) from={begin:.6g} to={end:.6g}"]
    for name in TRIM + ["cal_done", "cal_error"]:
        node = name if name.startswith("cal") else f"xadc.{name}"
        lines.append(f"meas tran end_{name} find v({node}) at={stop - PERIOD:.6g}")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata adc_waves.txt v(xadc.sample) v(valid) " + " ".join(f"v({name})" for name in DATA),
        ".endc",
    ]
    return "\n".join(lines)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    windows = schedule()
    stop = windows[-1][1] + 4 * PERIOD
    power_window = (windows[0][0], windows[-1][1])
    text = ngspice.run("adc", body(stop, power_window), minutes=60)

    measured = {}
    names = [f"power_{s}" for s in SUPPLIES] + [f"end_{t}" for t in TRIM + ["cal_done", "cal_error"]]
    names += [f"{kind}_{r}" for r in REFERENCES for kind in ("mean", "most", "least")]
    for name in names:
        found = ngspice.values(text, name)
        if len(found) != 1:
            raise ngspice.SimulationError(f"the measure {name} gave {found}")
        measured[name] = found[0]

    table = np.loadtxt(ngspice.folder() / "adc_waves.txt", skiprows=1)
    time, sample, valid, bits = table[:, 0], table[:, 1], table[:, 2], table[:, 3:].T
    found = frames.conversions(time, sample, valid, bits, vdd)
    codes = frames.pick(found, windows, settle=1.5 * PERIOD)
    gain, offset, inl = linearity.line_fit(LEVELS, codes)

    high = [measured[f"end_{name}"] > vdd / 2 for name in TRIM]
    trimp = sum(bit << (6 - i) for i, bit in enumerate(high[:7]))
    trimn = sum(bit << (6 - i) for i, bit in enumerate(high[7:]))
    power = sum(abs(measured[f"power_{name}"]) for name in SUPPLIES)

    for level, code in zip(LEVELS, codes):
        print(f"code_{'m' if level < 0 else 'p'}{abs(level) * 1000:03.0f}mv = {code}")
    print(f"held_code = {trimp + 127 - trimn}")
    print(f"cal_done = {int(measured['end_cal_done'] > vdd / 2)}")
    print(f"cal_error = {int(measured['end_cal_error'] > vdd / 2)}")
    print(f"inl_lsb = {abs(inl):.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain = {gain:.5f}")
    print(f"power_uw = {power * 1e6:.3f}")
    # The block simulations draw their mismatch in another instance order than this deck, and
    # the model draws its own units, so a mismatch sample has no transistor twin in the model.
    if not blocks.has_mismatch(blocks.header_text()):
        agreement(codes)
    # source currents are negative when they deliver, so a reference that sinks reads positive
    for name in REFERENCES:
        peak = max(abs(measured[f"most_{name}"]), abs(measured[f"least_{name}"]))
        print(f"{name}_mean_ua = {-measured[f'mean_{name}'] * 1e6:.3f}")
        print(f"{name}_peak_ma = {peak * 1e3:.4f}")


def agreement(codes):
    """The model at the same eight levels, its parameters from block simulations of this run.

    The transistor run has no noise, so neither has the model here.
    """
    values, summary = blocks.model_parameters({"kind": "levels", "levels_v": [float(level) for level in LEVELS]},
                                              noise=False)
    result = model.run(values, ngspice.folder() / "model")
    if len(result["codes"]) != len(codes):
        raise model.ModelError(f"the model gave {len(result['codes'])} codes for {len(codes)} levels")
    for level, code in zip(LEVELS, result["codes"]):
        print(f"model_code_{'m' if level < 0 else 'p'}{abs(level) * 1000:03.0f}mv = {code}")
    print(f"model_held_code = {result['held_code']}")
    print(f"model_top_gain = {summary['top_gain']:.5f}")
    print(f"model_error_lsb = {max(abs(mine - theirs) for mine, theirs in zip(result['codes'], codes))}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, frames.WaveformError, linearity.MeasurementError, model.ModelError, ValueError,
            OSError, KeyError) as error:
        print(f"adc bench failed: {error}", file=sys.stderr)
        sys.exit(1)

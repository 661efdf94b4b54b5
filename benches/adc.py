#!/usr/bin/env python3
"""Whole converter from a supply ramp: calibration, then eight DC levels."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from sarbench import blocks, calibration, deck, frames, linearity, model, ngspice  # noqa: E402

NOMINAL_LEVELS = np.round(np.arange(-0.7, 0.71, 0.2), 3)
LEVELS = NOMINAL_LEVELS
LSB = 1.6 / 1024
# the model's own transfer is swept this far either side of each nominal level, in LSB
SWEEP_LSB = np.arange(-40, 41) / 16
PERIOD = frames.PERIOD
CLOCK_START = 10e-9
RESET_CYCLE = 12

# With --retrim, recal rises this many cycles after the last level is applied, inside the last
# level's frame, so the retrim starts where that frame ends. The run goes on until the frame
# after the retrim, at the same level, has delivered its code: a retrim of at most 128 cycles,
# the wait for the grid and one frame.
RETRIM = False
RECAL_CYCLE = 4
RETRIM_CYCLES = 128 + 2 * 12 + 4
RETRIM_WAVES = ["cal_done", "sample", "valid"] + deck.TRIM + deck.TRIM_CODE
RETRIM_NODES = {"sample": "xadc.sample", **{name: f"xadc.{name}" for name in deck.TRIM}}

# Frames start on the logic's grid of falling edges after reset release, at the first one after
# calibration holds its code. The bench finds out which while it runs.
FIRST_FRAME_EDGES = frames.first_frame_edges()
SUPPLIES = ("vdd", "vrefp", "vrefn", "vcm")
REFERENCES = SUPPLIES[1:]
REFERENCE_OHMS = 10.0
DATA = deck.DATA
TRIM = deck.TRIM


def vcm():
    return float(os.environ["SIGNOFF_VCM"])


def rising(cycle):
    """Time of a rising clock edge, counted from the one that reset is released after."""
    return CLOCK_START + (RESET_CYCLE + cycle) * PERIOD


def falling(edge):
    """Time of the given falling edge after reset release, the first being 1."""
    return rising(edge - 1) + PERIOD / 2


def schedule(first_edge):
    """Input change times and windows after the first frame at first_edge: a warm-up frame at the
    first level, held since the start, then one frame a level.

    Each level is applied 2.5 cycles before its frame starts tracking.
    """
    frame = frames.FRAME_CYCLES * PERIOD
    first = rising(first_edge - 3) + frame
    changes = [first + frame * index for index in range(len(LEVELS))]
    return list(zip(changes, changes[1:] + [changes[-1] + frame]))


def first_frame_edge(done):
    """The first frame's edge for a cal_done that rose at time done, shortly after a falling edge."""
    for edge in FIRST_FRAME_EDGES:
        if done < falling(edge - 1) + PERIOD / 2:
            return edge
    raise frames.WaveformError(f"cal_done rose at {done * 1e9:.1f} ns, after the last first frame")


def stop_time(first_edge):
    return schedule(first_edge)[-1][1] + 4 * PERIOD


def input_points(node, sign, first_edge):
    """PWL points of one input: the first level from the start, then the schedule of first_edge."""
    points = [f"0 {vcm() + sign * LEVELS[0] / 2:.6g}"]
    for (when, _), before, level in zip(schedule(first_edge), [LEVELS[0]] + list(LEVELS[:-1]), LEVELS):
        points += [f"{when:.6g} {vcm() + sign * before / 2:.6g}", f"{when + 100e-12:.6g} {vcm() + sign * level / 2:.6g}"]
    return " ".join(points)


def input_sources():
    """Both inputs about VCM through 100 ohm, at the first level until calibration has ended."""
    lines = []
    for node, sign in (("inp", 1), ("inn", -1)):
        lines += [f"v{node}_source {node}_source 0 pwl(0 {vcm() + sign * LEVELS[0] / 2:.6g} 1 {vcm() + sign * LEVELS[0] / 2:.6g})",
                  f"r{node} {node}_source v{node} 100"]
    return "\n".join(lines)


def retrim_inputs():
    if not RETRIM:
        return deck.tied_low(deck.RETRIM_INPUTS)
    return "\n".join([deck.tied_low(deck.RETRIM_INPUTS[1:]),
                      "vrecal recal_source 0 pwl(0 0 1 0)",
                      "rrecal recal_source recal 100"])


def recal_points(first_edge, vdd):
    rise = schedule(first_edge)[-1][0] + RECAL_CYCLE * PERIOD
    return f"0 0 {rise:.6g} 0 {rise + 100e-12:.6g} {vdd:.6g} {rise + 3 * PERIOD:.6g} {vdd:.6g} {rise + 3 * PERIOD + 100e-12:.6g} 0"


def after_retrim(vdd):
    """Control lines that run on from the last level through the retrim to the next frame's code."""
    half = f"{vdd / 2:.4g}"
    return ["delete all",
            f"stop when v(cal_done) > {half}",
            "resume",
            "let held_at = time[length(time) - 1]",
            "echo held_at = $&held_at",
            "delete all",
            f"stop when v(valid) > {half}",
            "resume",
            f"let stop_at = time[length(time) - 1] + {PERIOD:.6g}",
            "delete all",
            "stop when time > $&stop_at",
            "resume"]


def read_time(first_edge):
    """When the held code and flags are read: a cycle before the stop, or with --retrim inside the
    last level's frame, before the retrim lowers cal_done."""
    if RETRIM:
        return schedule(first_edge)[-1][0] + PERIOD
    return stop_time(first_edge) - PERIOD


def after_calibration(vdd):
    """Control lines run once cal_done has risen: the input schedule, stop and power window of the
    first frame that follows, each chosen by the time cal_done rose.

    The candidates run from the latest frame down, so the earliest that qualifies is kept.
    """
    lines = ["let first_edge = 0"]
    for edge in reversed(FIRST_FRAME_EDGES):
        windows = schedule(edge)
        lines += [f"if done_at < {falling(edge - 1) + PERIOD / 2:.6g}",
                  f"  let first_edge = {edge}",
                  f"  let stop_at = {stop_time(edge):.6g}",
                  f"  let power_from = {windows[0][0]:.6g}",
                  f"  let power_to = {windows[-1][1]:.6g}",
                  f"  let read_at = {read_time(edge):.6g}"]
        for node, sign in (("inp", 1), ("inn", -1)):
            lines.append(f"  alter @v{node}_source[pwl] = [ {input_points(node, sign, edge)} ]")
        if RETRIM:
            lines.append(f"  alter @vrecal[pwl] = [ {recal_points(edge, vdd)} ]")
        lines.append("end")
    lines += ["if first_edge = 0",
              "  echo error: cal_done rose after the last first frame",
              "  quit 1",
              "end",
              "echo first_frame_edge = $&first_edge",
              "delete all",
              "stop when time > $&stop_at",
              "resume"]
    if RETRIM:
        lines += after_retrim(vdd)
    return lines


def body(vdd):
    last = stop_time(FIRST_FRAME_EDGES[-1]) + (RETRIM_CYCLES * PERIOD if RETRIM else 0)
    lines = [
        deck.kit_cells(["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_and2_1"]),
        deck.logic_netlist(),
        deck.project_file("circuits/sar_adc.spice"),
        # references through the buffer impedance that dac_settling assumes
        deck.supplies(SUPPLIES, ohms={name: REFERENCE_OHMS for name in REFERENCES}),
        deck.clock("clk", CLOCK_START, last, PERIOD),
        deck.logic_input("reset", "rst_n", [(rising(0.25), 1)]),
        input_sources(),
        retrim_inputs(),
        "xadc vinp vinn clk rst_n " + " ".join(deck.RETRIM_INPUTS) + " vrefp vrefn vcm " + " ".join(DATA)
        + " valid cal_done cal_error " + " ".join(deck.TRIM_CODE) + " vdd 0 sar_adc",
    ]
    # Trapezoidal integration in this deck, over gear from the configuration: at ff_1v32_85c and
    # ss_1v08_m40c it gave the same codes, held code, first frame and INL in 63 and 73% of the
    # transient's time (CPU time note). Plain trapezoidal (xmu 0.5) stopped one mismatch sample
    # with 'timestep too small' on the isolation diode of the drawn switch's p-well, and xmu 0.4
    # stopped the same sample at 745 ns once the logic had the retrim ports. xmu 0.3 runs it
    # through.
    lines.append(".options method=trap xmu=0.3")
    # one analysis, from the control block only, so that batch mode does not run it twice
    lines += [
        ".control",
        "save v(xadc.sample) v(valid) v(cal_done) v(cal_error) "
        + " ".join(f"v({name}) v({name}_source) i(v{name})" for name in SUPPLIES) + " "
        + " ".join(f"v({name})" for name in DATA) + " " + " ".join(f"v(xadc.{name})" for name in TRIM)
        + (" " + " ".join(f"v({name})" for name in deck.TRIM_CODE) if RETRIM else ""),
        # The run pauses when cal_done rises, and goes on with the input schedule of the frame
        # that follows it.
        f"stop when v(cal_done) > {vdd / 2:.4g}",
        # Started from zero with uic: at ss, 1.08 V, -40 C the operating point at t = 0 failed
        # on the switch's isolation-well diodes. Every supply and reference is zero then.
        f"tran 20p {last:.6g} 0 200p uic",
        "let done_at = time[length(time) - 1]",
        "echo cal_done_s = $&done_at",
        *after_calibration(vdd),
    ]
    # power at each source, so the reference resistors' loss counts as the buffers' own
    for name in SUPPLIES:
        node = name if name == "vdd" else f"{name}_source"
        lines += [f"let supply_{name} = v({node}) * i(v{name})",
                  f"meas tran power_{name} avg supply_{name} from=$&power_from to=$&power_to"]
    for name in REFERENCES:
        lines += [f"meas tran mean_{name} avg i(v{name}) from=$&power_from to=$&power_to",
                  f"meas tran most_{name} max i(v{name}) from=$&power_from to=$&power_to",
                  f"meas tran least_{name} min i(v{name}) from=$&power_from to=$&power_to"]
    for name in TRIM + ["cal_done", "cal_error"]:
        node = name if name.startswith("cal") else f"xadc.{name}"
        lines.append(f"meas tran end_{name} find v({node}) at=$&read_at")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata adc_waves.txt v(xadc.sample) v(valid) " + " ".join(f"v({name})" for name in DATA),
        *(["wrdata adc_retrim.txt " + " ".join(f"v({RETRIM_NODES.get(name, name)})" for name in RETRIM_WAVES)]
          if RETRIM else []),
        ".endc",
    ]
    return "\n".join(lines)


def centred_levels(values):
    """Levels at the centres of the model's codes nearest the nominal levels.

    The code gain (about 1.03) moves by about 0.007 between corners, so the centres of one corner
    are not those of another. The model converts a sweep of 1/16 LSB steps around each nominal
    level, with the parameters of this run, and each level is put half-way between the two edges
    of the code that the model gives at the nominal level. A code of difference from the
    transistor run then means half an LSB or more.
    """
    sweep = [float(level + step * LSB) for level in NOMINAL_LEVELS for step in SWEEP_LSB]
    result = model.run(dict(values, input={"kind": "levels", "levels_v": sweep}), ngspice.folder() / "model_sweep")
    codes = np.array(result["codes"]).reshape(len(NOMINAL_LEVELS), len(SWEEP_LSB))
    centre = int(np.flatnonzero(SWEEP_LSB == 0)[0])
    chosen = []
    for level, row in zip(NOMINAL_LEVELS, codes):
        code = row[centre]
        below = np.flatnonzero(row[:centre] < code)
        above = np.flatnonzero(row[centre:] > code)
        if not below.size or not above.size:
            raise model.ModelError(f"the model's code {code} near {level} V has no edge within the sweep")
        low = (SWEEP_LSB[below[-1]] + SWEEP_LSB[below[-1] + 1]) / 2
        high = (SWEEP_LSB[centre + above[0] - 1] + SWEEP_LSB[centre + above[0]]) / 2
        chosen.append(round(float(level + (low + high) / 2 * LSB), 6))
    return np.array(chosen)


def main():
    global LEVELS, RETRIM
    parser = argparse.ArgumentParser()
    parser.add_argument("--retrim", action="store_true",
                        help="ask for a retrim after the last level and convert it once more")
    RETRIM = parser.parse_args().retrim
    vdd = float(os.environ["SIGNOFF_VDD"])
    # The block simulations draw their mismatch in another instance order than this deck, and
    # the model draws its own units, so a mismatch sample has no transistor twin in the model.
    twin = not blocks.has_mismatch(blocks.header_text())
    if twin:
        values, summary = blocks.model_parameters({"kind": "levels", "levels_v": [float(level) for level in LEVELS]},
                                                  noise=False, tracking_table=False)
        LEVELS = centred_levels(values)
    text = ngspice.run("adc", body(vdd), minutes=60)

    measured = {}
    names = [f"power_{s}" for s in SUPPLIES] + [f"end_{t}" for t in TRIM + ["cal_done", "cal_error"]]
    names += [f"{kind}_{r}" for r in REFERENCES for kind in ("mean", "most", "least")]
    names += ["cal_done_s", "first_frame_edge"]
    for name in names:
        found = ngspice.values(text, name)
        if len(found) != 1:
            raise ngspice.SimulationError(f"the measure {name} gave {found}")
        measured[name] = found[0]
    first_edge = first_frame_edge(measured["cal_done_s"])
    if first_edge != measured["first_frame_edge"]:
        raise frames.WaveformError(f"ngspice chose the frame at edge {measured['first_frame_edge']:.0f}, "
                                   f"not {first_edge}")
    windows = schedule(first_edge)

    table = np.loadtxt(ngspice.folder() / "adc_waves.txt", skiprows=1)
    time, sample, valid, bits = table[:, 0], table[:, 1], table[:, 2], table[:, 3:].T
    if time[-1] < stop_time(first_edge) - PERIOD:
        raise frames.WaveformError(f"the run ended at {time[-1] * 1e9:.1f} ns, before its last frame")
    found = frames.conversions(time, sample, valid, bits, vdd)
    codes = frames.pick(found, windows, settle=1.5 * PERIOD)
    gain, offset, inl = linearity.line_fit(LEVELS, codes)

    high = [measured[f"end_{name}"] > vdd / 2 for name in TRIM]
    trimp = sum(bit << (6 - i) for i, bit in enumerate(high[:7]))
    trimn = sum(bit << (6 - i) for i, bit in enumerate(high[7:]))
    power = sum(abs(measured[f"power_{name}"]) for name in SUPPLIES)

    for nominal, level, code in zip(NOMINAL_LEVELS, LEVELS, codes):
        print(f"code_{level_name(nominal)} = {code}")
        print(f"level_{level_name(nominal)}_v = {level:.6f}")
    print(f"held_code = {trimp + 127 - trimn}")
    print(f"first_frame_edge = {first_edge}")
    print(f"cal_done = {int(measured['end_cal_done'] > vdd / 2)}")
    print(f"cal_error = {int(measured['end_cal_error'] > vdd / 2)}")
    print(f"inl_lsb = {abs(inl):.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain = {gain:.5f}")
    print(f"power_uw = {power * 1e6:.3f}")
    # source currents are negative when they deliver, so a reference that sinks reads positive
    for name in REFERENCES:
        peak = max(abs(measured[f"most_{name}"]), abs(measured[f"least_{name}"]))
        print(f"{name}_mean_ua = {-measured[f'mean_{name}'] * 1e6:.3f}")
        print(f"{name}_peak_ma = {peak * 1e3:.4f}")
    if RETRIM:
        retrim_report(text, found, codes[-1], vdd)
    if twin:
        agreement(codes, values, summary)


def retrim_report(text, found, code_before, vdd):
    """The retrim after the last level: its sequence and the code of the frame that follows it."""
    held = ngspice.values(text, "held_at")
    if len(held) != 1:
        raise ngspice.SimulationError(f"the run printed held_at {len(held)} times")
    held_at = held[0]
    table = np.loadtxt(ngspice.folder() / "adc_retrim.txt", skiprows=1)
    waves = {name: table[:, 1 + index] for index, name in enumerate(RETRIM_WAVES)}
    falls = frames.edges(table[:, 0], waves["cal_done"], vdd / 2, rising=False)
    if falls.size != 1:
        raise frames.WaveformError(f"cal_done fell {falls.size} times, not once for the retrim")
    retrim_at = falls[0]

    # the last level's frame, then the first frame after the hold, at the same level
    before = [instant for instant, _ in found if instant < retrim_at]
    after = [(instant, code) for instant, code in found if instant > held_at]
    if not before or not after:
        raise frames.WaveformError("no conversion on one side of the retrim")
    instant_after, code_after = after[0]
    codes, failed = calibration.retrim_failures(table[:, 0], waves, retrim_at, held_at, before[-1], instant_after,
                                                vdd)

    for what in failed:
        print(f"retrim check failed: {what}")
    print(f"start_code = {codes[0][0]}")
    print(f"retrim_code = {codes[-1][0]}")
    print(f"retrim_cycles = {(held_at - retrim_at) / PERIOD:.1f}")
    print(f"code_after_retrim = {code_after}")
    print(f"retrim_code_shift = {code_after - code_before}")
    print(f"retrim_errors = {len(failed)}")


def level_name(level):
    return f"{'m' if level < 0 else 'p'}{abs(level) * 1000:03.0f}mv"


def agreement(codes, values, summary):
    """The model at the same eight levels, its parameters from block simulations of this run.

    The transistor run has no noise, so neither has the model here. Each level holds for a whole
    frame and tracks for 16.7 ns, so the tracking table cannot move a code, and the model takes
    the tracking budget's time constant instead of a run of the tracking deck.
    """
    values = dict(values, input={"kind": "levels", "levels_v": [float(level) for level in LEVELS]})
    result = model.run(values, ngspice.folder() / "model")
    if len(result["codes"]) != len(codes):
        raise model.ModelError(f"the model gave {len(result['codes'])} codes for {len(codes)} levels")
    for nominal, code in zip(NOMINAL_LEVELS, result["codes"]):
        print(f"model_code_{level_name(nominal)} = {code}")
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

#!/usr/bin/env python3
"""Offset at 85 C of a comparator trimmed at power-up at -40 C, and after a retrim at 85 C, on one mismatch draw."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import trim  # noqa: E402
from sarbench import calibration, deck, frames, ngspice, offset, ramp  # noqa: E402

COLD = -40.0
HOT = 85.0
PERIOD = frames.PERIOD

# The trim step grows about 1.5 times from -40 to 85 C, so the offset left hot is about half
# the offset that was trimmed out cold, of either sign.
HOT_WINDOW_MV = 40.0
RETRIM_WINDOW_MV = trim.AFTER_WINDOW_MV

# Power-up calibration, the load, up to two frames, a retrim of at most 128 cycles and the wait
# for the grid fit in 300 cycles after reset release.
STOP = trim.CLOCK_START + (trim.RELEASE_CYCLE + 300) * PERIOD

WAVES = ["cal_done", "sample", "valid"] + deck.TRIM + deck.TRIM_CODE


def retrim_inputs(code):
    """trim_in held at the cold code, and recal and trim_load low until the run alters them."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = []
    for name, bit in zip(deck.TRIM_IN, f"{code:08b}"):
        lines.append(f"v{name} {name} 0 {vdd if bit == '1' else 0}")
    for name in ("recal", "trim_load"):
        lines += [f"v{name} {name}_source 0 pwl(0 0 1 0)",
                  f"r{name} {name}_source {name} 100"]
    return "\n".join(lines)


def pulse(source, start, stop, vdd):
    """Control lines that set a PWL source high from start to stop, both vectors of the run."""
    return [f"let {source}_rise = {start}",
            f"let {source}_high = {source}_rise + 100p",
            f"let {source}_fall = {stop}",
            f"let {source}_low = {source}_fall + 100p",
            f"alter @v{source}[pwl] = [ 0 0 $&{source}_rise 0 $&{source}_high {vdd} "
            f"$&{source}_fall {vdd} $&{source}_low 0 ]"]


def pause_at(condition, name):
    """Run on until condition, and keep the time as a vector."""
    return ["delete all", f"stop when {condition}", "resume",
            f"let {name} = time[length(time) - 1]", f"echo {name} = $&{name}"]


def retrim_control():
    """After the power-up calibration, load the cold code, let one frame start, ask for a retrim
    in it, and run until the first frame after the retrim has started."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    half = f"{vdd / 2:.4g}"
    return [
        "save " + " ".join(f"v({name})" for name in WAVES),
        f"stop when v(cal_done) > {half}",
        f"tran 20p {STOP:.6g} 0 200p",
        "let calibrated_at = time[length(time) - 1]",
        "echo calibrated_at = $&calibrated_at",
        # trim_load high over the one falling edge that follows cal_done
        *pulse("trim_load", f"calibrated_at + {PERIOD / 2:.6g}", f"calibrated_at + {1.2 * PERIOD:.6g}", vdd),
        *pause_at(f"v(sample) > {half}", "frame_at"),
        # recal rises a cycle into the frame, so the retrim starts where the frame ends
        *pulse("recal", f"frame_at + {PERIOD:.6g}", f"frame_at + {3 * PERIOD:.6g}", vdd),
        *pause_at(f"v(cal_done) < {half}", "retrim_at"),
        *pause_at(f"v(cal_done) > {half}", "held_at"),
        *pause_at(f"v(sample) > {half}", "resumed_at"),
        "let stop_at = resumed_at + 1n",
        *pause_at("time > $&stop_at", "stopped_at"),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata trim_retrim.txt " + " ".join(f"v({name})" for name in WAVES),
    ]


def retrim(cold_code):
    """The hot session: power-up calibration, load of the cold code, one frame, a retrim.

    Returns the loaded and retrimmed codes, the retrim's length in cycles, a list of the checks
    of its sequence that failed, and the drawn thresholds.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = ngspice.run("trim_retrim", trim.calibration_deck(0.0, HOT, retrim_control(), retrim_inputs(cold_code)))
    if f"TEMP = {HOT:f}" not in text:
        raise ngspice.SimulationError(f"the retrim session did not run at {HOT:g} C")
    times = {}
    for name in ("calibrated_at", "frame_at", "retrim_at", "held_at", "resumed_at", "stopped_at"):
        found = ngspice.values(text, name)
        if len(found) != 1:
            raise ngspice.SimulationError(f"the retrim session printed {name} {len(found)} times")
        times[name] = found[0]
    if times["stopped_at"] > STOP - PERIOD:
        raise frames.WaveformError("the retrim session ran to its end without the frame after the retrim")
    table = np.loadtxt(ngspice.folder() / "trim_retrim.txt", skiprows=1)
    time = table[:, 0]
    waves = {name: table[:, 1 + index] for index, name in enumerate(WAVES)}

    # the load at the frame's start, the retrim from the loaded code, the next frame on the grid
    loaded, loaded_readout = calibration.code_and_readout(time, waves, times["frame_at"], vdd)
    codes, failed = calibration.retrim_failures(time, waves, times["retrim_at"], times["held_at"],
                                                times["frame_at"], times["resumed_at"], vdd)
    if loaded != loaded_readout:
        failed.append(f"trim_code read {loaded_readout} against the loaded code {loaded}")
    if loaded != cold_code:
        failed.append(f"loaded code {loaded}, not the cold code {cold_code}")
    if codes[0][0] != cold_code:
        failed.append(f"the retrim started from code {codes[0][0]}, not from the loaded {cold_code}")
    held = codes[-1][0]
    cycles = (times["held_at"] - times["retrim_at"]) / PERIOD
    return loaded, held, cycles, failed, offset.read_drawn(text, trim.DRAWN)


def main():
    # calibration at the cold end
    code, _, drawn = trim.calibrate("trim_cold", 0.0, COLD)

    # at the hot end, same draw: the cold code loaded, then a retrim
    loaded, held, cycles, failed, drawn_hot = retrim(code)
    offset.same_draw(drawn, drawn_hot)

    # offsets at the cold code and at the retrimmed code, hot
    codes, windows = [code], [HOT_WINDOW_MV]
    if held != code:
        codes.append(held)
        windows.append(RETRIM_WINDOW_MV)
    found, searched = offset.search(codes, windows, "trim_hot", 0.0, trim.DRAWN, trim.SEARCH_OPTIONS,
                                    temperature=HOT)
    offset.same_draw(drawn, searched)

    for what in failed:
        print(f"retrim check failed: {what}")
    print(f"held_code = {code}")
    print(f"loaded_code = {loaded}")
    print(f"retrim_code = {held}")
    print(f"retrim_cycles = {cycles:.1f}")
    print(f"retrim_errors = {len(failed)}")
    print(f"offset_hot_mv = {found[0]:.4f}")
    print(f"offset_after_retrim_mv = {found[-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, frames.WaveformError, ramp.RampError, OSError, KeyError, ValueError) as error:
        print(f"trim_drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""The model's held values against the transistor switches' on a 4.9 MHz sine at -1 dBFS, with the sampler's
tables from windows of the same deck."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarbench import blocks, frames, model, ngspice  # noqa: E402

CONVERSIONS = 8192
CYCLES = 4013
FREQUENCY = CYCLES / CONVERSIONS * 10e6
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
PHASE = 0.3
LSB = 1.6 / 1024
PERIOD_NS = frames.PERIOD_NS

# The held value depends only on the two tracking cycles before the instant, so the instants need
# not be 100 ns apart. 9/16 of the tone's period (114.8 ns) leaves room for the read at the last
# decision, and since 9 is odd the 16 instants fall on every sixteenth of the tone's cycle.
INSTANTS = 16
PHASE_STEP = 9 / 16
FRAME_NS = PHASE_STEP / FREQUENCY * 1e9
# reads at the first and the last decision of a frame, as in the model's testbench
READS_NS = (0.5 * PERIOD_NS, 9.5 * PERIOD_NS)
# the tone takes over from the windows' input in the hold after the last window
BLEND_NS = (10.0, 20.0)


def plan():
    """The windows' instants, kinds and input points, then the tone's instants, the first one
    frame after the last window."""
    instants, kinds, points = blocks.window_plan(ramps=True)
    first = instants[-1] + blocks.WINDOW_PERIOD_NS
    return instants, kinds, points, [first + n * FRAME_NS for n in range(INSTANTS)]


def sine_deck():
    vcm = float(os.environ["SIGNOFF_VCM"])
    instants, kinds, points, tone = plan()
    # the sine's phase at time t is 2 pi f (t - first tone instant) + PHASE, as in the model
    phase = (PHASE - 2 * math.pi * FREQUENCY * tone[0] * 1e-9) % (2 * math.pi)
    on, full = (instants[-1] + delay for delay in BLEND_NS)
    inputs = [f"vtone_on tone_on 0 pwl(0 0 {on:.4f}n 0 {full:.4f}n 1)"]
    for side, sign in (("p", "+"), ("n", "-")):
        inputs += [blocks.pwl(f"window_{side}", f"window_{side}", points[side]),
                   f"bin{side} in{side}_ideal 0 v = v(window_{side}) + v(tone_on) * ({vcm} {sign} {AMPLITUDE / 2:.9g}"
                   f" * sin({2 * math.pi * FREQUENCY:.12g} * time + {phase:.12g}) - v(window_{side}))"]
    reads = blocks.window_reads(instants, kinds)
    reads += [(f"{side}{n}_{index}", f"v(top_{side})", at + read) for n, at in enumerate(tone)
              for index, read in enumerate(READS_NS) for side in "pn"]
    body = blocks.switch_deck(instants + tone, inputs, reads, tone[-1] + READS_NS[-1] + 1.0)
    return body, reads, kinds


def held(values):
    """Differential top plates (V) at each read, as an array of instants by reads."""
    return np.array([[values[f"p{n}_{index}"] - values[f"n{n}_{index}"] for index in range(len(READS_NS))]
                     for n in range(INSTANTS)])


def fitted_error(transistor, modelled):
    """Largest difference in LSB after a common gain and offset, and the gain."""
    basis = np.column_stack([modelled, np.ones_like(modelled)])
    (gain, offset), *_ = np.linalg.lstsq(basis, transistor, rcond=None)
    return float(np.max(np.abs(transistor - basis @ [gain, offset])) / LSB), float(gain)


def main():
    folder = ngspice.folder()
    body, reads, kinds = sine_deck()
    values = blocks.window_values(ngspice.run("sampling", body), reads)
    rows, feedthrough = blocks.window_tables(values, kinds)
    sampler = blocks.sampler_table(rows, feedthrough)
    measured = held(values)

    params = {"vcm": float(os.environ["SIGNOFF_VCM"]), "clock_period_ns": PERIOD_NS, "frame_period_ns": FRAME_NS,
              "sampler": sampler,
              "input": {"amplitude_v": AMPLITUDE, "frequency_hz": FREQUENCY, "phase": PHASE, "frames": INSTANTS}}
    (folder / "sampling_parameters.json").write_text(json.dumps(params, indent=1))
    variants = {"": sampler,
                "_flat_instant": dict(sampler, instant_ps=[float(np.mean(sampler["instant_ps"]))] * len(rows)),
                "_no_pedestal": dict(sampler, pedestal_mv=[0.0] * len(rows)),
                "_no_feedthrough": dict(sampler, feedthrough=0.0)}
    errors = {}
    for suffix, tables in variants.items():
        modelled = np.array(model.run_sampler(dict(params, sampler=tables), folder / f"sampler{suffix}"))
        for index, read in enumerate(("first", "last")):
            errors[f"{read}{suffix}"], gain = fitted_error(measured[:, index], modelled[:, index])
            if suffix in ("", "_no_pedestal"):
                print(f"sample_gain_{read}{suffix} = {gain:.6f}")

    for index, (level, tau, instant, pedestal) in enumerate(rows):
        print(f"level{index}_v = {level:.4f}")
        print(f"tau_level{index}_ns = {tau:.5f}")
        print(f"instant_level{index}_ps = {instant:.2f}")
        print(f"pedestal_level{index}_mv = {pedestal:.4f}")
    print(f"feedthrough = {feedthrough:.5g}")
    for name, value in errors.items():
        print(f"sample_error_{name}_lsb = {value:.4f}")
    print(f"sample_error_lsb = {max(errors['first'], errors['last']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError, ValueError, OSError, KeyError) as error:
        print(f"sampling bench failed: {error}", file=sys.stderr)
        sys.exit(1)

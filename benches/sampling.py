#!/usr/bin/env python3
"""The model's held values against the transistor switches' on a 4.9 MHz sine at -1 dBFS."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarbench import blocks, deck, frames, model, ngspice  # noqa: E402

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
FIRST_NS = 130.0
TRACK_NS = 2 * PERIOD_NS
# reads at the first and the last decision of a frame, as in the model's testbench
READS_NS = (0.5 * PERIOD_NS, 9.5 * PERIOD_NS)


def instants_ns():
    """Nominal instants, the middle of each falling edge of the sample source."""
    return [FIRST_NS + n * FRAME_NS for n in range(INSTANTS)]


def sine_deck():
    vcm = float(os.environ["SIGNOFF_VCM"])
    # the sine's phase at time t is 2 pi f (t - first instant) + PHASE, as in the model
    phase = (PHASE - 2 * math.pi * FREQUENCY * FIRST_NS * 1e-9) % (2 * math.pi)
    pulses, windows = ["0 0"], ["0 0"]
    for at in [FIRST_NS - 100.0] + instants_ns():
        rise = at - 0.05 - TRACK_NS
        pulses.append(f"{rise:.4f}n 0 {rise + 0.1:.4f}n {{vdd}} {at - 0.05:.4f}n {{vdd}} {at + 0.05:.4f}n 0")
        windows.append(f"{at - 2.0:.4f}n 0 {at - 1.9:.4f}n 1 {at + 0.6:.4f}n 1 {at + 0.7:.4f}n 0")
    stop = instants_ns()[-1] + READS_NS[-1] + 1.0
    reads = [f"meas tran {side}{n}_{index} find v(top_{side}) at={at + read:.4f}n"
             for n, at in enumerate(instants_ns()) for index, read in enumerate(READS_NS) for side in "pn"]
    names = [f"{side}{n}_{index}" for n in range(INSTANTS) for index in range(len(READS_NS)) for side in "pn"]
    lines = [
        deck.kit_cells(["sg13g2_buf_1"]),
        "vdd_source vdd_bench 0 pwl(0 0 20n {vdd})",
        "vrefp_source vrefp_ideal 0 pwl(0 0 20n {vrefp})",
        "vrefn_source vrefn_ideal 0 pwl(0 0 20n {vrefn})",
        "vcm_source vcm_ideal 0 pwl(0 0 20n {vcm})",
        "rrefp vrefp_ideal vrefp 10",
        "rrefn vrefn_ideal vrefn 10",
        "rcm vcm_ideal vcm 10",
        "vsample_source sample_source 0 pwl(" + "\n+ ".join(pulses) + ")",
        "rsample sample_source sample_in 100",
        "xbuffer_sample sample sample_in vdd_bench 0 sg13g2_buf_1",
        # Inputs rise with the supplies from zero: with vcm in at t = 0 the operating point
        # failed at ss_1v08_m40c on the switch's isolation-well diode.
        "vinput_ramp input_ramp 0 pwl(0 0 20n 1)",
        *[f"bin{side} in{side}_ideal 0 v = v(input_ramp) * ({vcm} {sign} {AMPLITUDE / 2:.9g}"
          f" * sin({2 * math.pi * FREQUENCY:.12g} * time + {phase:.12g}))" for side, sign in (("p", "+"), ("n", "-"))],
        "rinp inp_ideal inp 100",
        "rinn inn_ideal inn 100",
        "xswitch_p inp top_p sample vdd_bench 0 bootstrap_switch",
        "xswitch_n inn top_n sample vdd_bench 0 bootstrap_switch",
        "xdac_p top_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac",
        "xdac_n top_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vcm vdd_bench 0 cap_dac",
        "xcmp top_p top_n 0 outp outn " + " ".join(deck.PLATES) + " vdd_bench 0 comparator_core",
        blocks.plates(127),
        # short steps around each instant only, as in the tracking deck
        "vdense_window dense_window 0 pwl(" + "\n+ ".join(windows) + ")",
        "bdense dense 0 v = v(dense_window) * sin(6.2832e9 * time)",
        "rdense dense dense_load 1",
        "cdense dense_load 0 1p",
        ".control",
        "save v(top_p) v(top_n) v(inp_ideal) v(inn_ideal)",
        f"tran 1n {stop:.4f}n",
        *[f"let {name} = 1e30" for name in names],
        *reads,
        *[f"echo \"{name}_v = $&{name}\"" for name in names],
        ".endc",
    ]
    return "\n".join(lines)


def held(text):
    """Differential top plates (V) at each read, as an array of instants by reads."""
    found = blocks.printed(text, [f"{side}{n}_{index}_v" for n in range(INSTANTS)
                                  for index in range(len(READS_NS)) for side in "pn"])
    if any(value > 1e29 for value in found.values()):
        raise ngspice.SimulationError("a read of the top plates failed")
    return np.array([[found[f"p{n}_{index}_v"] - found[f"n{n}_{index}_v"] for index in range(len(READS_NS))]
                     for n in range(INSTANTS)])


def fitted_error(transistor, modelled):
    """Largest difference in LSB after a common gain and offset, and the gain."""
    basis = np.column_stack([modelled, np.ones_like(modelled)])
    (gain, offset), *_ = np.linalg.lstsq(basis, transistor, rcond=None)
    return float(np.max(np.abs(transistor - basis @ [gain, offset])) / LSB), float(gain)


def main():
    folder = ngspice.folder()
    sampler, figures = blocks.tracking()
    text = ngspice.run("sampling", sine_deck())
    measured = held(text)

    params = {"vcm": float(os.environ["SIGNOFF_VCM"]), "clock_period_ns": PERIOD_NS, "frame_period_ns": FRAME_NS,
              "sampler": sampler,
              "input": {"amplitude_v": AMPLITUDE, "frequency_hz": FREQUENCY, "phase": PHASE, "frames": INSTANTS}}
    (folder / "sampling_parameters.json").write_text(json.dumps(params, indent=1))
    variants = {"": sampler,
                "_flat_instant": dict(sampler, instant_ps=[float(np.mean(sampler["instant_ps"]))] * len(sampler["instant_ps"])),
                "_no_feedthrough": dict(sampler, feedthrough=0.0)}
    errors = {}
    for suffix, tables in variants.items():
        modelled = np.array(model.run_sampler(dict(params, sampler=tables), folder / f"sampler{suffix}"))
        for index, read in enumerate(("first", "last")):
            errors[f"{read}{suffix}"], gain = fitted_error(measured[:, index], modelled[:, index])
            if not suffix:
                print(f"sample_gain_{read} = {gain:.6f}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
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

#!/usr/bin/env python3
"""Comparator offset before and after the power-up trim, on one mismatch draw."""

import argparse
import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from sarbench import deck, frames, ngspice, ramp  # noqa: E402

PERIOD = frames.PERIOD
SUPPLIES = ("vdd", "vcm")

# before trim: the logic is held in reset at code 127 and the bench enables the comparator clock
BEFORE = (6, 66, -30e-3, 30e-3)
RELEASE_CYCLE = 70
# after trim: the code is held from cycle 128 after release; the bench enables the clock again for a slow ramp
AFTER = (RELEASE_CYCLE + 130, RELEASE_CYCLE + 190, -5e-3, 5e-3)
STOP_CYCLE = AFTER[1] + 2

PAIRS = " ".join(deck.PAIRS)
TRIM = " ".join(deck.TRIM)
PLATES = " ".join(deck.PLATES)
DATA = " ".join(deck.DATA)


def differential(cal_offset):
    """Breakpoints of inp - inn: ramp before trim, calibration input, ramp after trim."""
    before_first, before_last, before_low, before_high = BEFORE
    after_first, after_last, after_low, after_high = AFTER
    cycles = [(0, 0.0), (before_first - 1, before_low), (before_last, before_high),
              (before_last + 1, cal_offset), (after_first - 1, cal_offset), (after_first, cal_offset + after_low),
              (after_last, cal_offset + after_high)]
    return [(cycle * PERIOD, volts) for cycle, volts in cycles]


def inputs(cal_offset):
    """Both comparator inputs through a DAC-sized source: 100 ohm into the top-plate capacitance."""
    points = differential(cal_offset)
    lines = []
    for node, sign in (("inp", 1), ("inn", -1)):
        text = " ".join(f"{time:.6g} {{vcm{sign * volts / 2:+.6g}}}" for time, volts in points)
        lines += [f"v{node} {node}_source 0 pwl({text})", f"r{node} {node}_source {node} 100",
                  f"c{node} {node} 0 3.4p"]
    return "\n".join(lines)


def body(cal_offset):
    stop = STOP_CYCLE * PERIOD
    return "\n".join([
        f"xcmp inp inn clk_cmp outp outn {PLATES} vdd 0 comparator_core",
        f"xtrim {TRIM} {PLATES} vdd 0 trim_driver",
        "xlatch outn outp decision_q decision_qb vdd 0 sr_latch",
        "xdecbuf decision decision_q vdd 0 sg13g2_buf_1",
        deck.kit_cells(["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_and2_1", "sg13g2_or2_1"]),
        deck.logic_netlist(),
        deck.supplies(SUPPLIES),
        deck.clock("clk", 10e-9, stop, PERIOD),
        deck.logic_input("reset", "rst_n", [((RELEASE_CYCLE + 0.25) * PERIOD + 10e-9, 1)]),
        deck.logic_input("force", "force", [((BEFORE[0] - 1.5) * PERIOD + 10e-9, 1),
                                            ((BEFORE[1] + 1.5) * PERIOD + 10e-9, 0),
                                            ((AFTER[0] - 1.5) * PERIOD + 10e-9, 1)]),
        "* the comparator clock as in the converter, plus a bench enable for the two ramps",
        "xenable enable comp_en force vdd 0 sg13g2_or2_1",
        "xgate clk_gated clk enable vdd 0 sg13g2_and2_1",
        "xcmpbuf clk_cmp clk_gated vdd 0 sg13g2_buf_4",
        f"xlogic clk rst_n decision sample cm_short comp_en {PAIRS} lsb_p lsb_n {TRIM} {DATA} valid cal_done cal_error vdd 0 sar_logic_a",
        inputs(cal_offset),
        "* one analysis, from the control block only, so that batch mode does not run it twice",
        ".control",
        "save v(clk_cmp) v(clk) v(decision_q) v(inp) v(inn) v(cal_done) v(cal_error) "
        + " ".join(f"v({name})" for name in TRIM.split()),
        f"tran 20p {stop:.6g} 0 200p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata trim_waves.txt v(clk_cmp) v(clk) v(decision_q) v(inp)-v(inn) v(cal_done) v(cal_error) "
        + " ".join(f"v({name})" for name in TRIM.split()),
        ".endc",
    ])


def comparisons(time, clk_cmp, clk, decision, diff, vdd, first, last):
    """(input, decision) of every comparison whose clock rose between two cycles."""
    fired = frames.edges(time, clk_cmp, vdd / 2, rising=True)
    fired = fired[(fired >= first * PERIOD) & (fired < last * PERIOD)]
    falls = frames.edges(time, clk, vdd / 2, rising=False)
    pairs = []
    for when in fired:
        later = falls[falls > when]
        if later.size == 0:
            raise frames.WaveformError("a comparison has no falling clock edge after it")
        read = frames.sample_at(time, decision, later[0] - 0.2e-9)
        if vdd * 0.2 < read < vdd * 0.8:
            raise frames.WaveformError(f"the decision at {when * 1e9:.2f} ns sits between the rails")
        pairs.append((frames.sample_at(time, diff, when), int(read > vdd / 2)))
    if len(pairs) < 20:
        raise frames.WaveformError(f"only {len(pairs)} comparisons between cycles {first} and {last}")
    return np.array(pairs)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", help="a test case that holds a differential input during calibration")
    args = parser.parse_args()
    held = 0.0
    if args.case:
        with open(args.case, "rb") as case:
            held = float(tomllib.load(case)["input_offset_mv"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice.run("trim", body(held * 1e-3))

    table = np.loadtxt(ngspice.folder() / "trim_waves.txt", skiprows=1)
    time, clk_cmp, clk, decision, diff = table[:, :5].T
    cal_done, cal_error = table[-1, 5:7] > vdd / 2
    trim = table[-1, 7:] > vdd / 2
    code = sum(bit << (6 - i) for i, bit in enumerate(trim[:7])) + 127 - sum(bit << (6 - i) for i, bit in enumerate(trim[7:]))
    if not cal_done:
        raise frames.WaveformError("cal_done never rose")

    before = comparisons(time, clk_cmp, clk, decision, diff, vdd, BEFORE[0], BEFORE[1] + 1)
    after = comparisons(time, clk_cmp, clk, decision, diff, vdd, AFTER[0], AFTER[1] + 1)
    offset_before = ramp.offset(before[:, 0], before[:, 1], widest=1.5e-3) * 1e3
    offset_after = ramp.offset(after[:, 0], after[:, 1], widest=0.4e-3) * 1e3

    print(f"held_code = {code}")
    print(f"cal_error = {int(cal_error)}")
    print(f"offset_before_mv = {offset_before:.4f}")
    print(f"offset_after_mv = {offset_after:.4f}")
    if args.case:
        print(f"residue_mv = {offset_after - held:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, frames.WaveformError, ramp.RampError, OSError, KeyError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Comparator offset before and after the power-up trim, on one mismatch draw."""

import argparse
import os
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from sarbench import calibration, deck, frames, ngspice, offset, ramp  # noqa: E402

PERIOD = frames.PERIOD
CLOCK_START = 10e-9
SUPPLIES = ("vdd", "vcm")

# Reset is let go a quarter cycle after the first clock rise that follows the 50 ns supply ramp.
# The logic holds its code at the 128th falling edge after that at the latest. The run stops about
# 2 ns after cal_done rises, when a 1 ns RC copy of it passes 90% of vdd: the code is frozen from
# that edge on, and the trim bits move on the same edge through the same bridges.
RELEASE_CYCLE = 5
LAST_EDGE = (RELEASE_CYCLE + 0.5 + 127) * PERIOD + CLOCK_START
FIRST_EDGE = (RELEASE_CYCLE + 0.5 + 16) * PERIOD + CLOCK_START
STOP = LAST_EDGE + 1.5e-9

# offset search windows: code 127 as wide as the old 60-cycle ramp and more, the held code
# around the input held during calibration
BEFORE_WINDOW_MV = 40.0
AFTER_WINDOW_MV = 5.0

# The offset search runs at reltol 1e-3, which cuts its time by a third and moved no offset by
# more than 0.03 mV. The calibration keeps the configuration's 1e-4: at 1e-3 both samples tried
# at ff_1v32_85c took decisions against their offset and held another code.
SEARCH_OPTIONS = "reltol=1e-3"

# The read buffer is the last block that both sessions build in the same order. Its drawn
# thresholds agree only if the same seed drew the same number of values before it, and its kit
# device names stay the same when the comparator is extracted.
DRAWN = [f"@n.xread.{device}.nsg13_lv_{kind}[delvto]"
         for device, kind in (("xn0", "nmos"), ("xn1", "nmos"), ("xp1", "pmos"), ("xp0", "pmos"))]

PAIRS = " ".join(deck.PAIRS)
TRIM = " ".join(deck.TRIM)
PLATES = " ".join(deck.PLATES)
DATA = " ".join(deck.DATA)
RETRIM_INPUTS = " ".join(deck.RETRIM_INPUTS)
TRIM_CODE = " ".join(deck.TRIM_CODE)
FINAL = ["cal_done", "cal_error"] + deck.TRIM


def inputs(held):
    """Both comparator inputs held at VCM +- held / 2 through a DAC-sized source."""
    lines = []
    for node, sign in (("inp", 1), ("inn", -1)):
        lines += [f"v{node} {node}_source 0 {{vcm{sign * held / 2:+.6g}}}",
                  f"r{node} {node}_source {node} 100", f"c{node} {node} 0 3.4p"]
    return "\n".join(lines)


def calibration_deck(held, temperature=None, control=None, retrim_inputs=None):
    # comparator, drivers, latch and read buffer first and in the order of sarbench.offset, so
    # that both sessions draw the same mismatch for them
    return "\n".join([
        f"xcmp inp inn clk_cmp outp outn {PLATES} vdd 0 comparator_core",
        f"xtrim {TRIM} {PLATES} vdd 0 trim_driver",
        "xlatch outn outp decision_q decision_qb vdd 0 sr_latch",
        "xread decision decision_q vdd 0 sg13g2_buf_1",
        deck.kit_cells(["sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_and2_1"]),
        deck.logic_netlist(),
        deck.supplies(SUPPLIES),
        deck.clock("clk", CLOCK_START, STOP, PERIOD),
        deck.logic_input("reset", "rst_n", [((RELEASE_CYCLE + 0.25) * PERIOD + CLOCK_START, 1)]),
        "",
        "* comparator clock as in the converter",
        "xgate clk_gated clk comp_en vdd 0 sg13g2_and2_1",
        "xcmpbuf clk_cmp clk_gated vdd 0 sg13g2_buf_4",
        retrim_inputs or deck.tied_low(deck.RETRIM_INPUTS),
        f"xlogic clk rst_n decision {RETRIM_INPUTS} sample cm_short comp_en {PAIRS} lsb_p lsb_n {TRIM} {DATA} valid cal_done cal_error"
        f" {TRIM_CODE} vdd 0 sar_logic_a",
        inputs(held),
        "",
        "* cal_done seen about 2 ns late, to stop the run",
        "rseen cal_done cal_seen 10k",
        "cseen cal_seen 0 100f",
        "",
        "* the trapezoidal rule, as in the converter deck, costs less than gear here at the same codes",
        ".options method=trap",
        "",
        "* one analysis, from the control block only, so that batch mode does not run it twice",
        ".control",
        *([f"option temp={temperature:g}"] if temperature is not None else []),
        *(control or power_up_control()),
        *offset.drawn_lines(DRAWN),
        ".endc",
    ])


def power_up_control():
    return [
        "save " + " ".join(f"v({name})" for name in FINAL) + " v(cal_seen)",
        f"stop when v(cal_seen) > {0.9 * float(os.environ['SIGNOFF_VDD']):.4g}",
        f"tran 20p {STOP:.6g} 0 200p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata trim_final.txt " + " ".join(f"v({name})" for name in FINAL),
    ]


def calibrate(name, held, temperature=None):
    """One calibration: the held code, the final logic levels and the drawn thresholds."""
    text = ngspice.run(name, calibration_deck(held, temperature))
    if temperature is not None and f"TEMP = {temperature:f}" not in text:
        raise ngspice.SimulationError(f"the calibration did not run at {temperature:g} C")
    table = np.loadtxt(ngspice.folder() / "trim_final.txt", skiprows=1)
    levels = calibration.final_levels(table, FINAL, float(os.environ["SIGNOFF_VDD"]), FIRST_EDGE)
    if not levels["cal_done"]:
        raise frames.WaveformError("cal_done never rose")
    return calibration.code_from_bits(levels), levels, offset.read_drawn(text, DRAWN)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", help="a test case that holds a differential input during calibration")
    args = parser.parse_args()
    held = 0.0
    if args.case:
        with open(args.case, "rb") as case:
            held = float(tomllib.load(case)["input_offset_mv"])
    code, levels, drawn = calibrate("trim", held * 1e-3)

    # offsets at code 127 and at the held code, on the same draw
    codes, windows, centres = [127], [BEFORE_WINDOW_MV], [0.0]
    if code != 127:
        codes.append(code)
        windows.append(AFTER_WINDOW_MV)
        centres.append(held)
    found, searched = offset.search(codes, windows, "trim_offset", centres, DRAWN, SEARCH_OPTIONS)
    offset.same_draw(drawn, searched)
    offset_before, offset_after = found[0], found[-1]
    if code == 127 and abs(offset_after - held) > AFTER_WINDOW_MV:
        raise ramp.RampError(f"offset {offset_after:.3f} mV at the held code 127 is outside the window")

    print(f"held_code = {code}")
    print(f"cal_error = {levels['cal_error']}")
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

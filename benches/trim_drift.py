#!/usr/bin/env python3
"""Offset at 85 C of a comparator trimmed at power-up at -40 C, on one mismatch draw."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

import trim  # noqa: E402
from sarbench import frames, ngspice, offset, ramp  # noqa: E402

COLD = -40.0
HOT = 85.0

# The trim step grows about 1.5 times from -40 to 85 C, so the offset left hot is about half
# the offset that was trimmed out cold, of either sign.
HOT_WINDOW_MV = 40.0


def main():
    # calibration at the cold end
    code, _, drawn = trim.calibrate("trim_cold", 0.0, COLD)

    # offset at the held code at the hot end, on the same draw
    found, searched = offset.search([code], HOT_WINDOW_MV, "trim_hot", 0.0, trim.DRAWN, trim.SEARCH_OPTIONS,
                                    temperature=HOT)
    offset.same_draw(drawn, searched)

    print(f"held_code = {code}")
    print(f"offset_hot_mv = {found[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, frames.WaveformError, ramp.RampError, OSError, KeyError, ValueError) as error:
        print(f"trim_drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)

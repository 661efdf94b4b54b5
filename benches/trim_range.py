#!/usr/bin/env python3
"""Comparator offset at the ends of the trim range and the step at the middle code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sarbench.ngspice import SimulationError  # noqa: E402
from sarbench.offset import offsets_mv  # noqa: E402

# The ends reach about 100 mV at ff, 1.32 V, 85 C. The middle codes sit within a step of zero.
CODES = [0, 126, 128, 254]
WINDOWS_MV = [160.0, 8.0, 8.0, 160.0]


def main():
    try:
        low, below, above, high = offsets_mv(CODES, WINDOWS_MV, name="trim_range")
    except (SimulationError, ValueError) as failure:
        print(f"trim_range failed: {failure}", file=sys.stderr)
        return 1
    print(f"low_mv = {low:.4f}")
    print(f"high_mv = {high:.4f}")
    print(f"step_mv = {(above - below) / 2:.4f}")
    print(f"code126_mv = {below:.4f}")
    print(f"code128_mv = {above:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

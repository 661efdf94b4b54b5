"""Frame timing of the converter and the reading of its output waveforms."""

import re
from pathlib import Path

import numpy as np

CLOCK_HZ = 120e6
PERIOD = 1 / CLOCK_HZ
PERIOD_NS = PERIOD * 1e9
BITS = 10
LOGIC = Path(__file__).resolve().parent.parent / "rtl/sar_logic.sv"


def logic_parameter(name, text=None):
    """A localparam of the logic, so that the benches follow its frame grid."""
    text = LOGIC.read_text() if text is None else text
    match = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\d+'d(\d+)\s*;", text)
    if not match:
        raise ValueError(f"the logic has no localparam {name}")
    return int(match.group(1))


FRAME_CYCLES = logic_parameter("LAST_FRAME_CYCLE") + 1
FIRST_FRAME_CYCLE = logic_parameter("FIRST_FRAME_CYCLE")


def first_frame_edges():
    """Falling edges after reset release, the first being 1, on which a frame can start: the grid
    fixed by reset release, up to the first frame after the longest calibration."""
    last = FIRST_FRAME_CYCLE + 1
    return list(range(last % FRAME_CYCLES or FRAME_CYCLES, last + 1, FRAME_CYCLES))


class WaveformError(ValueError):
    pass


def edges(time, wave, level, rising):
    """Times at which a waveform crosses a level, interpolated, in one direction."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave > level
    where = np.flatnonzero(above[1:] != above[:-1])
    where = where[above[where + 1] == rising]
    share = (level - wave[where]) / (wave[where + 1] - wave[where])
    return time[where] + share * (time[where + 1] - time[where])


def sample_at(time, wave, when):
    return np.interp(when, np.asarray(time, float), np.asarray(wave, float))


def decode(bit_volts, vdd):
    """Code from the output bits' voltages, most significant bit first."""
    bit_volts = np.asarray(bit_volts, float)
    if bit_volts.shape != (BITS,) or not np.all(np.isfinite(bit_volts)):
        raise WaveformError(f"expected {BITS} bit voltages, got {bit_volts}")
    high = bit_volts > 0.8 * vdd
    low = bit_volts < 0.2 * vdd
    if not np.all(high | low):
        raise WaveformError(f"a data bit sits between the rails: {np.round(bit_volts, 3)}")
    return int(sum(int(bit) << (BITS - 1 - i) for i, bit in enumerate(high)))


def conversions(time, sample, valid, bits, vdd):
    """(sampling instant, code) of every conversion: sample falls, then valid strobes the data."""
    half = vdd / 2
    instants = edges(time, sample, half, rising=False)
    strobes = edges(time, valid, half, rising=True)
    found = []
    for strobe in strobes:
        before = instants[instants < strobe]
        if before.size == 0:
            continue
        # the data is stable while valid is high, so read it half a cycle on
        when = strobe + PERIOD / 2
        code = decode([sample_at(time, wave, when) for wave in bits], vdd)
        found.append((float(before[-1]), code))
    return found


def pick(found, windows, settle):
    """The code of the one conversion sampled inside each window, at least settle after it opens."""
    codes = []
    for start, stop in windows:
        inside = [code for instant, code in found if start + settle <= instant < stop]
        if len(inside) != 1:
            raise WaveformError(f"{len(inside)} conversions sampled between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        codes.append(inside[0])
    return codes


def mean_power(time, volts, amps, start, stop):
    """Magnitude of the mean power that a source delivers between two times."""
    time = np.asarray(time, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError("the power window lies outside the run")
    keep = (time >= start) & (time <= stop)
    power = np.asarray(volts, float)[keep] * np.asarray(amps, float)[keep]
    return abs(float(np.trapezoid(power, time[keep]) / (time[keep][-1] - time[keep][0])))

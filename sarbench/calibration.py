"""Trim code, calibration flags and retrim checks read from calibration transients."""

import numpy as np

from sarbench import deck
from sarbench.frames import FRAME_CYCLES, PERIOD, WaveformError, sample_at

BITS = 7


def final_levels(table, names, vdd, last_edge):
    """Logic levels (0 or 1) of the named signals in the last row of a wrdata table.

    table holds time in its first column and one column for each name. A run that ended
    before last_edge, a level between 20% and 80% of vdd or a value that is not a number raises
    WaveformError.
    """
    table = np.atleast_2d(np.asarray(table, float))
    if table.shape[1] != 1 + len(names):
        raise WaveformError(f"expected {1 + len(names)} columns, found {table.shape[1]}")
    if not np.all(np.isfinite(table[-1])):
        raise WaveformError("the last row holds a value that is not a number")
    if table[-1, 0] < last_edge:
        raise WaveformError(f"the run ended at {table[-1, 0] * 1e9:.2f} ns, before {last_edge * 1e9:.2f} ns")
    levels = table[-1, 1:]
    between = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(between):
        names_between = [name for name, bad in zip(names, between) if bad]
        raise WaveformError(f"between the rails at the end: {', '.join(names_between)}")
    return {name: int(level > vdd / 2) for name, level in zip(names, levels)}


def code_from_bits(levels):
    """The 8-bit trim code from the unit counts, code = trimp + 127 - trimn.

    levels maps trimp0..trimp6 and trimn0..trimn6 to 0 or 1.
    """
    units_p = sum(levels[f"trimp{bit}"] << bit for bit in range(BITS))
    units_n = sum(levels[f"trimn{bit}"] << bit for bit in range(BITS))
    code = units_p + 127 - units_n
    if units_p - (127 - units_n) not in (0, 1):
        raise WaveformError(f"trimp {units_p} and trimn {units_n} are no code of the logic")
    return code


def code_and_readout(time, waves, when, vdd):
    """The code of the trim words and the trim_code readout at one time.

    waves maps trimp6..trimp0, trimn6..trimn0 and trim_code7..trim_code0 to arrays on time. A bit
    between 20% and 80% of vdd raises WaveformError.
    """
    levels = {}
    for name in deck.TRIM + deck.TRIM_CODE:
        level = sample_at(time, waves[name], when)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveformError(f"{name} is between the rails at {when * 1e9:.2f} ns")
        levels[name] = int(level > vdd / 2)
    readout = sum(levels[name] << (7 - bit) for bit, name in enumerate(deck.TRIM_CODE))
    return code_from_bits(levels), readout


def retrim_failures(time, waves, retrim_at, held_at, frame_before, frame_after, vdd):
    """The codes at the rising edges of a retrim, and the checks of its sequence that failed.

    retrim_at and held_at are the times at which cal_done fell and rose again. The code moves on
    falling edges and reaches the bridges about 1 ns later, so it is read at the rising edges,
    from the one after retrim_at to the one after the hold. waves also holds sample, valid and
    cal_done, which must stay low after the frame that was running. frame_before and frame_after
    are the starts (or sampling instants) of the last frame before the retrim and the first after
    it, which must lie whole frames apart.
    """
    codes = [code_and_readout(time, waves, when, vdd)
             for when in np.arange(retrim_at + PERIOD / 2, held_at + PERIOD, PERIOD)]
    failed = [f"trim_code read {readout} against the trim words' code {code}"
              for code, readout in codes if code != readout]
    jumps = np.abs(np.diff([code for code, _ in codes]))
    if jumps.size and jumps.max() > 1:
        failed.append(f"the retrim stepped the code by up to {int(jumps.max())}")

    time = np.asarray(time, float)
    during = (time > retrim_at + 1.5 * PERIOD) & (time < held_at - PERIOD / 2)
    for name, what in (("sample", "sample rose"), ("valid", "valid strobed"), ("cal_done", "cal_done rose")):
        if np.max(np.asarray(waves[name])[during]) > 0.2 * vdd:
            failed.append(f"{what} during the retrim")

    spacing = (frame_after - frame_before) / (FRAME_CYCLES * PERIOD)
    if abs(spacing - round(spacing)) > 0.02:
        failed.append(f"the frame after the retrim is {spacing:.3f} frames after the one before, off the grid")
    return codes, failed

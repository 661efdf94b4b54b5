"""Trim code and calibration flags read from the end of a calibration transient."""

import numpy as np

from sarbench.frames import WaveformError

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

"""Comparator offset from its decisions on a slow input ramp."""

import numpy as np


class RampError(ValueError):
    pass


def offset(inputs, decisions, widest):
    """Input at which the decisions change from 0 to 1.

    inputs are the differential inputs (any unit) at each comparison and decisions the
    matching 0 or 1, in any order. The answer is the middle of the band between the highest
    input judged 0 and the lowest judged 1. A 1 at or below a 0, a band wider than widest
    (the ramp or the search is too coarse) or decisions that never change raise RampError.
    """
    inputs, decisions = np.asarray(inputs, float), np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise RampError("inputs and decisions must be two lists of the same length")
    if not np.all(np.isfinite(inputs)) or not np.all(np.isin(decisions, (0, 1))):
        raise RampError("an input is not a number or a decision is not 0 or 1")
    ones, zeros = inputs[decisions == 1], inputs[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise RampError("the decisions never changed")
    low, high = zeros.max(), ones.min()
    if high <= low:
        raise RampError(f"decisions are not monotonic: 0 at {low:.4g}, 1 at {high:.4g}")
    if high - low > widest:
        raise RampError(f"the decisions change over a band of {high - low:.4g}, wider than {widest:.4g}")
    return float((low + high) / 2)

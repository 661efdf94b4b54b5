"""Static linearity of the converter from a few DC levels."""

import math

import numpy as np

BITS = 10
FULL_SCALE = 0.8
LSB = 2 * FULL_SCALE / 2**BITS
MID_CODE = 2 ** (BITS - 1) - 0.5


class MeasurementError(ValueError):
    pass


def ideal_code(volts):
    """Mean code that an ideal converter gives for a differential input."""
    return np.asarray(volts, float) / LSB + MID_CODE


def code_to_volts(code):
    """Differential input in volts at the centre of a code, on the ideal transfer."""
    return (np.asarray(code, float) - MID_CODE) * LSB


def _checked(volts, codes):
    volts, codes = np.asarray(volts, float), np.asarray(codes, float)
    if volts.ndim != 1 or volts.shape != codes.shape:
        raise MeasurementError(f"{volts.size} levels against {codes.size} codes")
    if volts.size < 3:
        raise MeasurementError("a line fit needs at least three levels")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(codes))):
        raise MeasurementError("a level or a code is not a number")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 2**BITS - 1:
        raise MeasurementError(f"codes must be whole numbers from 0 to {2**BITS - 1}")
    if np.unique(volts).size != volts.size:
        raise MeasurementError("two levels are the same")
    return volts, codes


def line_fit(volts, codes):
    """Least-squares line through the codes against the ideal codes of the levels.

    Returns (gain, offset_lsb, inl_lsb): the slope in codes per ideal code, the
    fitted line at zero input less the mid code, and the worst distance of a code
    from the line, with its sign.
    """
    volts, codes = _checked(volts, codes)
    ideal = ideal_code(volts) - MID_CODE
    gain, intercept = np.polyfit(ideal, codes, 1)
    residue = codes - (gain * ideal + intercept)
    worst = residue[np.argmax(np.abs(residue))]
    return float(gain), float(intercept - MID_CODE), float(worst)


def offset_volts(offset_lsb, gain):
    """Input-referred offset of the fitted line, in volts."""
    if not (math.isfinite(offset_lsb) and math.isfinite(gain)) or gain <= 0:
        raise MeasurementError("offset and a positive gain are needed")
    return offset_lsb / gain * LSB

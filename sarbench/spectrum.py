"""SNDR, SFDR and the spectrum of a record of converter codes."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import windows

from sarbench.linearity import BITS, FULL_SCALE, code_to_volts

HARMONICS = range(2, 10)
FULL_SCALE_POWER = FULL_SCALE**2 / 2
FLOOR_DBFS = -200.0

# Bins either side of a tone that belong to it. An incoherent tone half a bin off
# leaks under -80 dBc outside these spans, which is why Hann needs so many.
SPANS = {None: 0, "hann": 20, "blackmanharris": 5}


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    sndr_db: float
    sfdr_dbc: float
    snr_db: float
    thd_db: float
    enob: float
    signal_bin: int
    signal_dbfs: float
    spur_bin: int
    spur_order: int | None


def read_codes(path, expected):
    """Integer codes, one a line, checked for range and count."""
    try:
        with open(path) as source:
            lines = [line for line in source if line.strip()]
    except OSError as error:
        raise SpectrumError(f"cannot read codes from {path}: {error}") from None

    codes = []
    for number, line in enumerate(lines, 1):
        try:
            code = int(line)
        except ValueError:
            raise SpectrumError(f"{path}, line {number}: '{line.strip()}' is not a code") from None
        if not 0 <= code < 2**BITS:
            raise SpectrumError(f"{path}, line {number}: code {code} is out of range")
        codes.append(code)

    if len(codes) != expected:
        raise SpectrumError(f"{path} holds {len(codes)} codes, expected {expected}")
    return np.array(codes)


def alias_bin(order, signal_bin, length):
    """Bin in the first Nyquist zone where a harmonic of the signal lands."""
    folded = order * signal_bin % length
    return min(folded, length - folded)


def _power(volts, window):
    """One-sided power per bin in V^2, scaled so that a tone on a bin reads A^2/2 at its peak.

    Also returns the noise bandwidth of the window in bins, which divides any sum of bins.
    """
    volts = np.asarray(volts, float)
    if volts.ndim != 1 or volts.size < 16 or volts.size % 2:
        raise SpectrumError(f"a record must be one even run of samples, not shape {volts.shape}")
    if not np.all(np.isfinite(volts)):
        raise SpectrumError("the record holds a value that is not a number")
    if window not in SPANS:
        raise SpectrumError(f"unknown window '{window}', use one of {list(SPANS)}")

    weights = np.ones(volts.size) if window is None else getattr(windows, window)(volts.size, sym=False)
    power = np.abs(np.fft.rfft((volts - volts.mean()) * weights)) ** 2 / weights.sum() ** 2
    power[1:-1] *= 2
    bandwidth = volts.size * np.sum(weights**2) / weights.sum() ** 2
    return power, bandwidth


def _db(ratio):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(ratio))


def _near(centre, span, last):
    return np.arange(max(centre - span, 0), min(centre + span, last) + 1)


def analyse_volts(volts, signal_bin=None, window=None, span=None):
    """SNDR, SFDR, SNR, THD and ENOB of a record of differential input voltages.

    With no window the record must be coherent, and the signal is exactly one bin.
    A window takes SPAN bins either side of every tone. If SIGNAL_BIN is given, the
    largest bin must be there.
    """
    power, bandwidth = _power(volts, window)
    span = SPANS[window] if span is None else span
    length, last = len(volts), len(power) - 1

    # signal
    other = np.ones(power.size, bool)
    other[_near(0, span, last)] = False
    peak = int(np.argmax(np.where(other, power, 0)))
    if signal_bin is not None and peak != signal_bin:
        raise SpectrumError(f"the largest bin is {peak}, not the given signal bin {signal_bin}")
    if power[peak] <= 0:
        raise SpectrumError("the record holds no signal")
    other[_near(peak, span, last)] = False
    signal = power[_near(peak, span, last)].sum() / bandwidth

    # harmonics, each counted once
    harmonic = np.zeros(power.size, bool)
    for order in HARMONICS:
        harmonic[_near(alias_bin(order, peak, length), span, last)] = True
    harmonic &= other

    # largest spur
    spur_bin = int(np.argmax(np.where(other, power, 0)))
    spur_bins = _near(spur_bin, span, last)
    spur = power[spur_bins[other[spur_bins]]].sum() / bandwidth
    orders = [order for order in HARMONICS if abs(alias_bin(order, peak, length) - spur_bin) <= span]

    distortion = power[harmonic].sum() / bandwidth
    noise_and_distortion = power[other].sum() / bandwidth
    sndr = _db(signal / noise_and_distortion)
    return Figures(
        sndr_db=sndr,
        sfdr_dbc=_db(signal / spur),
        snr_db=_db(signal / (noise_and_distortion - distortion)),
        thd_db=_db(distortion / signal),
        enob=(sndr - 1.76) / 6.02,
        signal_bin=peak,
        signal_dbfs=_db(signal / FULL_SCALE_POWER),
        spur_bin=spur_bin,
        spur_order=orders[0] if orders else None,
    )


def _volts(codes):
    codes = np.asarray(codes)
    if codes.size and (np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= 2**BITS):
        raise SpectrumError(f"codes must be whole numbers from 0 to {2**BITS - 1}")
    return code_to_volts(codes)


def analyse(codes, signal_bin=None, window=None, span=None):
    """Figures of a record of output codes, taken at the centre of each code."""
    return analyse_volts(_volts(codes), signal_bin, window, span)


def spectrum_dbfs(codes, window=None):
    """Power per bin in dBFS, from DC to half the sample rate, for a plot."""
    power, _ = _power(_volts(codes), window)
    return 10 * np.log10(np.maximum(power / FULL_SCALE_POWER, 10 ** (FLOOR_DBFS / 10)))

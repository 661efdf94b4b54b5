"""Comparator noise referred to the input over its integration time, from ngspice .noise."""

import numpy as np
from scipy.integrate import trapezoid

# The grid must run from LOWEST/T to HIGHEST/T. What lies outside is then at most
# 0.2% (below) and 0.1% (above) of the total for white noise.
LOWEST = 1e-3
HIGHEST = 100.0

# The log grid of .noise cannot follow the lobes of sinc^2 above a few 1/T, so we put
# the filter on its own linear grid up to this many lobes and use the lobe mean
# 1/(2 x^2) beyond it. The point sits where sin^2 is 1/2, so the two pieces meet.
LOBES = 100.25
STEPS_PER_LOBE = 64


class NoiseError(ValueError):
    pass


def read_wrdata(path):
    """Frequency and one row per vector from ngspice wrdata of real noise vectors.

    Every vector brings its own frequency column, and all must agree. A header line
    written with wr_vecnames is skipped.
    """
    try:
        with open(path) as source:
            lines = [line.split() for line in source if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if lines and lines[0][0].lower() == "frequency":
        lines = lines[1:]

    try:
        table = np.array(lines, float)
    except ValueError:
        raise NoiseError(f"{path} has a line that is not numbers in equal columns") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] % 2:
        raise NoiseError(f"{path} does not hold frequency and value pairs on two or more lines")

    frequency = table[:, 0]
    if np.any(table[:, 0::2] != frequency[:, None]):
        raise NoiseError(f"{path} has frequency columns that differ")
    return frequency, table[:, 1::2].T


def integrator_response(frequency, integration_time):
    """|H(f)|^2 of integrating for T, sinc^2(pi f T), with the lobe mean past LOBES."""
    cycles = np.asarray(frequency, float) * integration_time
    lobe_mean = 1 / (2 * (np.pi * np.maximum(cycles, LOBES)) ** 2)
    return np.where(cycles <= LOBES, np.sinc(cycles) ** 2, lobe_mean)


def _checked(frequency, density, integration_time):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError(f"{frequency.size} frequencies against {density.size} densities")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a frequency or a density is not a number")
    if np.any(density < 0) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("densities must be positive on rising, positive frequencies")
    if not (np.isfinite(integration_time) and integration_time > 0):
        raise NoiseError(f"integration time {integration_time} s")
    span = frequency[[0, -1]] * integration_time
    if span[0] > LOWEST * (1 + 1e-9) or span[1] < HIGHEST * (1 - 1e-9):
        raise NoiseError(f"the grid must span {LOWEST:g}/T to {HIGHEST:g}/T "
                         f"({LOWEST / integration_time:.3g} to {HIGHEST / integration_time:.3g} Hz), "
                         f"not {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return frequency, density


def integrated_noise(frequency, density, integration_time):
    """Input-referred rms noise in V of a comparator that integrates for T seconds.

    DENSITY is the one-sided inoise_spectrum in V/sqrt(Hz). Its square is taken as
    linear between grid points (the trapezoid rule) and nothing is added outside the
    grid, so 1/f noise counts down to the first frequency only. White noise S gives
    sqrt(S^2 / (2 T)).
    """
    frequency, density = _checked(frequency, density, integration_time)
    step = 1 / (STEPS_PER_LOBE * integration_time)
    top = min(frequency[-1], LOBES / integration_time)
    fine = np.union1d(frequency, np.append(np.arange(frequency[0], top, step), top))

    power = np.interp(fine, frequency, density**2)
    variance = trapezoid(power * integrator_response(fine, integration_time), fine)
    return float(np.sqrt(variance))

import numpy as np
import pytest

from sarbench import spectrum

LENGTH = 8192
SIGNAL_BIN = 4013
LSB = 1.6 / 1024
TIME = np.arange(LENGTH)
AMPLITUDE = 0.8 * 10 ** (-1 / 20)


def tone(amplitude, cycles, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * TIME / LENGTH + phase)


def folded(order):
    wrapped = order * SIGNAL_BIN % LENGTH
    return min(wrapped, LENGTH - wrapped)


def white(rms, quiet=()):
    """Noise of exactly RMS volts, flat over the bins and silent in the QUIET ones."""
    phases = np.random.default_rng(7).uniform(0, 2 * np.pi, LENGTH // 2 + 1)
    bins = np.exp(1j * phases)
    bins[[0, LENGTH // 2, *quiet]] = 0
    noise = np.fft.irfft(bins, LENGTH)
    return noise * rms / np.sqrt(np.mean(noise**2))


def harmonic(order, dbc, phase=1.1):
    return tone(AMPLITUDE * 10 ** (dbc / 20), order * SIGNAL_BIN, phase)


def quantised(volts):
    return np.clip(np.floor(volts / LSB + 512), 0, 1023).astype(int)


# mapping

def test_code_centres():
    assert spectrum.code_to_volts(512) == pytest.approx(LSB / 2)
    assert spectrum.code_to_volts(511) == pytest.approx(-LSB / 2)
    assert spectrum.code_to_volts(1023) == pytest.approx(0.8 - LSB / 2)


# known answers

def test_sine_with_harmonics_and_noise():
    noise_power = AMPLITUDE**2 / 2 * 1e-6
    quiet = [SIGNAL_BIN, *(folded(order) for order in range(2, 10))]
    volts = tone(AMPLITUDE, SIGNAL_BIN) + harmonic(2, -70) + harmonic(3, -76) + white(noise_power**0.5, quiet)
    figures = spectrum.analyse_volts(volts, SIGNAL_BIN)

    signal = AMPLITUDE**2 / 2
    distortion = signal * (1e-7 + 10**-7.6)
    assert figures.sndr_db == pytest.approx(10 * np.log10(signal / (distortion + noise_power)), abs=0.1)
    assert figures.sfdr_dbc == pytest.approx(70, abs=0.1)
    assert figures.snr_db == pytest.approx(60, abs=0.1)
    assert figures.thd_db == pytest.approx(10 * np.log10(distortion / signal), abs=0.1)
    assert figures.enob == pytest.approx((figures.sndr_db - 1.76) / 6.02)
    assert figures.signal_dbfs == pytest.approx(-1, abs=0.01)
    assert (figures.spur_bin, figures.spur_order) == (166, 2)


def test_quantised_sine_at_minus_one_dbfs():
    figures = spectrum.analyse(quantised(tone(AMPLITUDE, SIGNAL_BIN)), SIGNAL_BIN)
    assert figures.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.1)
    assert figures.signal_dbfs == pytest.approx(-1, abs=0.05)


def test_half_amplitude_costs_six_db_when_noise_limited():
    noise = white(1e-3, [SIGNAL_BIN])
    full = spectrum.analyse_volts(tone(AMPLITUDE, SIGNAL_BIN) + noise)
    half = spectrum.analyse_volts(tone(AMPLITUDE / 2, SIGNAL_BIN) + noise)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.01)
    assert full.signal_dbfs - half.signal_dbfs == pytest.approx(6.02, abs=0.01)


def test_blackman_harris_on_an_incoherent_record():
    volts = tone(AMPLITUDE, 1000.37) + white(AMPLITUDE / 2**0.5 * 1e-3)
    figures = spectrum.analyse_volts(volts, 1000, window="blackmanharris")
    assert figures.sndr_db == pytest.approx(60, abs=0.15)
    assert figures.signal_dbfs == pytest.approx(-1, abs=0.05)


def test_plot_reads_tone_in_dbfs():
    for window in (None, "blackmanharris"):
        dbfs = spectrum.spectrum_dbfs(quantised(tone(AMPLITUDE, SIGNAL_BIN)), window)
        assert dbfs.shape == (LENGTH // 2 + 1,)
        assert np.argmax(dbfs) == SIGNAL_BIN
        assert dbfs[SIGNAL_BIN] == pytest.approx(-1, abs=0.05)


# spurs

@pytest.mark.parametrize("second, third, spur_bin, order", [(-70, -75, 166, 2), (-75, -70, 3847, 3)])
def test_largest_spur_in_either_order(second, third, spur_bin, order):
    volts = tone(AMPLITUDE, SIGNAL_BIN) + harmonic(2, second) + harmonic(3, third) + white(1e-5)
    figures = spectrum.analyse_volts(volts, SIGNAL_BIN)
    assert (figures.spur_bin, figures.spur_order) == (spur_bin, order)
    assert figures.sfdr_dbc == pytest.approx(70, abs=0.1)


@pytest.mark.parametrize("order, spur_bin", [(4, 332), (5, 3681)])
def test_folded_harmonic_lands_in_its_bin(order, spur_bin):
    volts = tone(AMPLITUDE, SIGNAL_BIN) + harmonic(order, -72) + white(1e-5)
    figures = spectrum.analyse_volts(volts, SIGNAL_BIN)
    assert (figures.spur_bin, figures.spur_order) == (spur_bin, order)
    assert figures.sfdr_dbc == pytest.approx(72, abs=0.1)


def test_spur_that_is_no_harmonic():
    volts = tone(AMPLITUDE, SIGNAL_BIN) + harmonic(2, -80) + tone(AMPLITUDE * 10**-3.4, 6000) + white(1e-5)
    figures = spectrum.analyse_volts(volts, SIGNAL_BIN)
    assert (figures.spur_bin, figures.spur_order) == (2192, None)
    assert figures.sfdr_dbc == pytest.approx(68, abs=0.1)


# bad input

def test_wrong_signal_bin_raises():
    codes = quantised(tone(AMPLITUDE, SIGNAL_BIN))
    with pytest.raises(spectrum.SpectrumError, match="4013"):
        spectrum.analyse(codes, signal_bin=4012)


def test_codes_out_of_range_or_fractional_raise():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(np.full(LENGTH, 1024))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(np.full(LENGTH, 3.5))


def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_codes_file_reads_back(tmp_path):
    codes = quantised(tone(AMPLITUDE, SIGNAL_BIN))
    read = spectrum.read_codes(write(tmp_path / "codes.txt", codes), LENGTH)
    assert np.array_equal(read, codes)


@pytest.mark.parametrize("lines", [
    ["512"] * (LENGTH - 1),
    ["512"] * (LENGTH - 1) + ["51x"],
    ["512"] * (LENGTH - 1) + ["1024"],
    ["512"] * (LENGTH - 1) + ["-1"],
    ["512"] * (LENGTH - 1) + ["5.0"],
    [],
])
def test_bad_codes_file_raises(tmp_path, lines):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(write(tmp_path / "codes.txt", lines), LENGTH)


def test_missing_codes_file_raises(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(tmp_path / "none.txt", LENGTH)

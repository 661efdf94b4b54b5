import numpy as np
import pytest

from sarbench import linearity as lin

LEVELS = np.arange(-0.7, 0.71, 0.2)


def ideal_codes(volts, gain=1.0, offset=0.0):
    return np.floor(gain * np.asarray(volts) / lin.LSB + 512 + offset)


def test_lsb_and_mid_code():
    assert lin.LSB == pytest.approx(1.5625e-3)
    assert lin.ideal_code(0.0) == pytest.approx(511.5)
    assert lin.code_to_volts(512) == pytest.approx(lin.LSB / 2)
    assert lin.code_to_volts(0) == pytest.approx(-0.8 + lin.LSB / 2)


def test_ideal_converter_fits_with_no_error():
    gain, offset, inl = lin.line_fit(LEVELS, ideal_codes(LEVELS))
    assert gain == pytest.approx(1.0, abs=2e-3)
    assert abs(offset) <= 0.5
    assert abs(inl) <= 0.5


def test_gain_and_offset_are_recovered():
    codes = np.round(1.08 * LEVELS / lin.LSB + 511.5 + 3.0)
    gain, offset, inl = lin.line_fit(LEVELS, codes)
    assert gain == pytest.approx(1.08, abs=2e-3)
    assert offset == pytest.approx(3.0, abs=0.5)
    assert abs(inl) <= 0.5


def test_offset_sign_follows_codes():
    _, up, _ = lin.line_fit(LEVELS, ideal_codes(LEVELS, offset=4))
    _, down, _ = lin.line_fit(LEVELS, ideal_codes(LEVELS, offset=-4))
    assert up == pytest.approx(4, abs=0.5)
    assert down == pytest.approx(-4, abs=0.5)


@pytest.mark.parametrize("where", [1, 6])
def test_worst_level_is_found_in_either_place(where):
    codes = ideal_codes(LEVELS)
    codes[where] += 3
    codes[7 - where] -= 1
    _, _, inl = lin.line_fit(LEVELS, codes)
    assert inl > 2.0
    codes = ideal_codes(LEVELS)
    codes[where] -= 3
    codes[7 - where] += 1
    _, _, inl = lin.line_fit(LEVELS, codes)
    assert inl < -2.0


def test_order_of_levels_does_not_matter():
    codes = ideal_codes(LEVELS)
    codes[2] += 2
    forward = lin.line_fit(LEVELS, codes)
    backward = lin.line_fit(LEVELS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


def test_offset_in_volts():
    assert lin.offset_volts(2.0, 1.0) == pytest.approx(3.125e-3)
    assert lin.offset_volts(-2.0, 2.0) == pytest.approx(-1.5625e-3)
    with pytest.raises(lin.MeasurementError):
        lin.offset_volts(1.0, 0.0)


@pytest.mark.parametrize("codes", [
    [512] * 7,
    [100, 200, 300, 400, 600, 700, 800, float("nan")],
    [100, 200, 300, 400, 600, 700, 800, 1024],
    [100, 200, 300, 400, 600, 700, 800, -1],
    [100, 200, 300, 400, 600, 700, 800, 900.5],
])
def test_garbled_codes_fail(codes):
    with pytest.raises(lin.MeasurementError):
        lin.line_fit(LEVELS, codes)


def test_repeated_level_fails():
    with pytest.raises(lin.MeasurementError):
        lin.line_fit([0.1, 0.1, 0.3], [520, 520, 700])

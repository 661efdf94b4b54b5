import numpy as np
import pytest

from sarbench import ramp


def comparator(inputs, offset):
    return (np.asarray(inputs) > offset).astype(int)


@pytest.mark.parametrize("true", [-2.37, 0.0, 1.41, 5.63])
def test_offset_found_on_rising_ramp(true):
    inputs = np.arange(-6, 6, 0.1)
    assert ramp.offset(inputs, comparator(inputs, true), widest=0.3) == pytest.approx(true, abs=0.05)


def test_order_of_comparisons_does_not_matter():
    inputs = np.arange(-6, 6, 0.1)
    up = ramp.offset(inputs, comparator(inputs, 1.23), widest=0.3)
    down = ramp.offset(inputs[::-1], comparator(inputs, 1.23)[::-1], widest=0.3)
    assert up == pytest.approx(down)


def test_sign_is_kept():
    inputs = np.arange(-6, 6, 0.1)
    assert ramp.offset(inputs, comparator(inputs, -3.0), widest=0.3) < -2.9
    assert ramp.offset(inputs, comparator(inputs, 3.0), widest=0.3) > 2.9


def test_ramp_that_never_crosses_fails():
    inputs = np.arange(-6, 6, 0.1)
    with pytest.raises(ramp.RampError):
        ramp.offset(inputs, comparator(inputs, 7.0), widest=0.3)
    with pytest.raises(ramp.RampError):
        ramp.offset(inputs, comparator(inputs, -7.0), widest=0.3)


def test_scattered_decisions_fail():
    inputs = np.arange(-6, 6, 0.1)
    decisions = comparator(inputs, 0.0)
    decisions[10] = 1
    with pytest.raises(ramp.RampError):
        ramp.offset(inputs, decisions, widest=0.3)


@pytest.mark.parametrize("inputs, decisions", [
    ([0.0, 1.0], [0, 1, 1]),
    ([0.0, float("nan")], [0, 1]),
    ([0.0, 1.0], [0, 2]),
    ([], []),
])
def test_garbled_input_fails(inputs, decisions):
    with pytest.raises(ramp.RampError):
        ramp.offset(inputs, decisions, widest=0.3)

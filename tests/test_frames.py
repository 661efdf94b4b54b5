import numpy as np
import pytest

from sarbench import frames

VDD = 1.2


def square(time, start, width, period):
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < width), VDD, 0.0)


def test_edges_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert frames.edges(time, wave, 0.6, rising=True) == pytest.approx([0.5])
    assert frames.edges(time, wave, 0.6, rising=False) == pytest.approx([2.5])


@pytest.mark.parametrize("code", [0, 1, 512, 511, 1023, 0b1010010011])
def test_decode_known_codes(code):
    volts = [VDD if code >> (9 - i) & 1 else 0.0 for i in range(10)]
    assert frames.decode(volts, VDD) == code


def test_decode_reads_msb_first():
    volts = [VDD] + [0.0] * 9
    assert frames.decode(volts, VDD) == 512
    assert frames.decode(volts[::-1], VDD) == 1


@pytest.mark.parametrize("volts", [[0.6] + [0.0] * 9, [0.0] * 9, [float("nan")] + [0.0] * 9])
def test_decode_refuses_garbled_bits(volts):
    with pytest.raises(frames.WaveformError):
        frames.decode(volts, VDD)


def test_conversions_pair_each_strobe_with_its_sampling_instant():
    period = frames.PERIOD
    time = np.linspace(0, 40 * period, 40001)
    sample = square(time, 0.0, 2 * period, 12 * period)
    valid = square(time, 11.5 * period, period, 12 * period)
    codes = [700, 300, 512]
    bits = np.zeros((10, time.size))
    for frame, code in enumerate(codes):
        inside = (time >= (11.5 + 12 * frame) * period) & (time < (11.5 + 12 * (frame + 1)) * period)
        for i in range(10):
            bits[i, inside] = VDD * (code >> (9 - i) & 1)
    found = frames.conversions(time, sample, valid, bits, VDD)
    assert [code for _, code in found] == codes
    assert [instant / period for instant, _ in found] == pytest.approx([2, 14, 26], abs=0.01)


def test_pick_needs_exactly_one_conversion_per_window():
    found = [(2.0, 10), (14.0, 20), (26.0, 30)]
    assert frames.pick(found, [(0, 12), (12, 24)], settle=1.5) == [10, 20]
    with pytest.raises(frames.WaveformError):
        frames.pick(found, [(0, 30)], settle=1.5)
    with pytest.raises(frames.WaveformError):
        frames.pick(found, [(1.0, 12)], settle=1.5)


def test_mean_power_magnitude_and_window():
    time = np.linspace(0, 1e-6, 1001)
    volts = np.full(time.size, 1.2)
    amps = np.where(time < 0.5e-6, -1e-4, -3e-4)
    assert frames.mean_power(time, volts, amps, 0, 0.5e-6) == pytest.approx(1.2e-4, rel=1e-2)
    assert frames.mean_power(time, volts, amps, 0.5e-6, 1e-6) == pytest.approx(3.6e-4, rel=1e-2)
    with pytest.raises(frames.WaveformError):
        frames.mean_power(time, volts, amps, 0, 2e-6)


LOGIC = """
    localparam logic [7:0] FIRST_FRAME_CYCLE = 8'd128;
    localparam logic [3:0] LAST_FRAME_CYCLE = 4'd11;
"""


def test_logic_parameters():
    assert frames.logic_parameter("FIRST_FRAME_CYCLE", LOGIC) == 128
    assert frames.logic_parameter("LAST_FRAME_CYCLE", LOGIC) == 11
    with pytest.raises(ValueError):
        frames.logic_parameter("GRID_START", LOGIC)
    with pytest.raises(ValueError):
        frames.logic_parameter("LAST_FRAME_CYCLE", LOGIC.replace("4'd11", "4'hb"))


def test_frame_grid_follows_the_logic():
    assert frames.FRAME_CYCLES == 12
    edges = frames.first_frame_edges()
    assert edges[-1] == frames.FIRST_FRAME_CYCLE + 1
    assert all(later - earlier == 12 for earlier, later in zip(edges, edges[1:]))
    assert 33 in edges and edges[0] < 12

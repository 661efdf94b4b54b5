import numpy as np
import pytest

from sarbench.calibration import code_from_bits, final_levels
from sarbench.frames import WaveformError
from sarbench.offset import trim_bits

NAMES = ["cal_done", "cal_error"] + [f"trimp{bit}" for bit in range(6, -1, -1)] + [f"trimn{bit}" for bit in range(6, -1, -1)]


def levels_for(code):
    bits_p, bits_n = trim_bits(code)
    levels = {f"trimp{k}": bit for k, bit in enumerate(bits_p)}
    levels.update({f"trimn{k}": bit for k, bit in enumerate(bits_n)})
    return levels


def table_for(levels, vdd=1.2, end=1.2e-6):
    last = [end] + [vdd * levels.get(name, 0) for name in NAMES]
    return np.array([[0.0] + [0.0] * len(NAMES), last])


@pytest.mark.parametrize("code", [0, 1, 63, 126, 127, 128, 191, 253, 254])
def test_code_round_trip(code):
    assert code_from_bits(levels_for(code)) == code


def test_swapped_arrays_give_another_code():
    levels = levels_for(140)
    swapped = {name.replace("trimp", "x").replace("trimn", "trimp").replace("x", "trimn"): bit
               for name, bit in levels.items()}
    assert code_from_bits(swapped) == 114


def test_bits_that_are_no_code_raise():
    levels = levels_for(127)
    levels["trimn6"] = 0
    with pytest.raises(WaveformError, match="no code"):
        code_from_bits(levels)


def test_final_levels_read_the_last_row():
    levels = dict(levels_for(126), cal_done=1, cal_error=0)
    read = final_levels(table_for(levels), NAMES, 1.2, 1.1e-6)
    assert read["cal_done"] == 1 and read["cal_error"] == 0
    assert code_from_bits(read) == 126


def test_run_that_stopped_early_raises():
    with pytest.raises(WaveformError, match="ended"):
        final_levels(table_for(levels_for(127), end=1.0e-6), NAMES, 1.2, 1.1e-6)


def test_level_between_rails_raises():
    table = table_for(levels_for(127))
    table[-1, 3] = 0.6
    with pytest.raises(WaveformError, match="trimp6"):
        final_levels(table, NAMES, 1.2, 1.1e-6)


@pytest.mark.parametrize("bad", ["columns", "nan"])
def test_garbled_table_raises(bad):
    table = table_for(levels_for(127))
    table = table[:, :-1] if bad == "columns" else np.where(np.arange(table.shape[1]) == 4, np.nan, table)
    with pytest.raises(WaveformError):
        final_levels(table, NAMES, 1.2, 1.1e-6)


def retrim_waves(codes, readouts=None, vdd=1.2):
    """Waveforms of a retrim that starts 1 ns after time 0: one code a cycle, held after the last."""
    from sarbench import deck, frames
    period = frames.PERIOD
    time = np.arange(0.0, (len(codes) + 2) * period, period / 20)
    index = np.clip((time // period).astype(int), 0, len(codes) - 1)
    waves = {}
    readouts = codes if readouts is None else readouts
    for name in deck.TRIM:
        bit = int(name[-1])
        side = [trim_bits(code)[0 if name.startswith("trimp") else 1][bit] for code in codes]
        waves[name] = vdd * np.array(side)[index]
    for bit, name in enumerate(deck.TRIM_CODE):
        waves[name] = vdd * np.array([(readout >> (7 - bit)) & 1 for readout in readouts])[index]
    for name in ("sample", "valid", "cal_done"):
        waves[name] = np.zeros_like(time)
    return time, waves, period


def test_a_clean_retrim_passes():
    from sarbench import calibration, frames
    time, waves, period = retrim_waves([120, 120, 121, 122, 121, 122])
    codes, failed = calibration.retrim_failures(time, waves, 0.0, 5 * period, 0.0, 2 * frames.FRAME_CYCLES * period, 1.2)
    assert failed == []
    assert [code for code, _ in codes][0] == 120 and codes[-1][0] == 122


def test_retrim_checks_see_each_fault():
    from sarbench import calibration, frames
    frame = frames.FRAME_CYCLES
    time, waves, period = retrim_waves([120, 122, 121, 121], readouts=[120, 122, 121, 120])
    waves["valid"][np.argmin(abs(time - 2 * period))] = 1.2
    codes, failed = calibration.retrim_failures(time, waves, 0.0, 3 * period, 0.0, (frame + 0.5) * period, 1.2)
    assert any("stepped" in what for what in failed)
    assert any("trim_code read 120" in what for what in failed)
    assert any("valid strobed" in what for what in failed)
    assert any("off the grid" in what for what in failed)

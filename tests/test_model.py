import math

import numpy as np
import pytest

from sarbench import model

LSB = 1.6 / 1024
UNIT_FF = 6.3
TRIM_STEP_MV = 0.25
SINE_HZ = 4013 / 8192 * 10e6


def units(counts=None):
    counts = counts or {}
    found = {}
    for element in model.ELEMENTS:
        count = 2 ** (int(element[0]) - 1) if element[0].isdigit() else 1
        found[element] = [UNIT_FF] * counts.get(element, count)
    return found


def ideal(levels=(0.0,), parasitic_ff=0.0, offset_mv=0.0, counts=None):
    """Equal units, no noise and no settling error; the trim nulls offset_mv at code 127."""
    codes = [0, 127, 254]
    return {
        "vdd": 1.2, "vrefp": 1.0, "vrefn": 0.2, "vcm": 0.6, "clock_period_ns": 1e3 / 120,
        "sampler": {"levels_v": [0.2, 0.6, 1.0], "tau_ns": [0.85, 0.9, 0.97], "instant_levels_v": [0.6],
                    "instant_ps": [0.0], "pedestal_levels_v": [0.6], "pedestal_mv": [0.0], "feedthrough": 0.0},
        "dac": {side: {"units_ff": units(counts), "parasitic_ff": parasitic_ff} for side in "pn"},
        "settling": {"8": 0.0, "7": 0.0, "6": 0.0},
        "comparator": {"codes": codes, "offset_mv": [offset_mv + (code - 127) * TRIM_STEP_MV for code in codes],
                       "noise_mv_rms": 0.0, "seed": 11},
        "input": {"kind": "levels", "levels_v": list(levels)},
    }


def threshold_v(params, held_code):
    table = params["comparator"]
    return float(np.interp(held_code, table["codes"], table["offset_mv"])) * 1e-3


def floor_codes(levels, gain, threshold, margin=0.02):
    """Ideal codes, after checking that no level sits within margin (LSB) of a code edge."""
    x = (gain * np.asarray(levels) - threshold) / LSB
    inside = np.abs(x) < 512
    edge = np.abs(x - np.round(x))
    assert np.all(edge[inside] > margin), "a test level sits on a code edge; move it"
    return list(np.clip(np.floor(x) + 512, 0, 1023).astype(int))


def reference_code(vd, counts, threshold):
    """Plain SAR on a DAC with these unit counts a half and equal units, no parasitic."""
    total = sum(counts.values())
    step = 2 * 0.8 / total
    residue, code = vd, 0
    for pair in range(8, 0, -1):
        decision = residue > threshold
        code = 2 * code + decision
        residue += -step * counts[f"{pair}a"] if decision else step * counts[f"{pair}b"]
    decision = residue > threshold
    code = 2 * code + decision
    residue += -step / 2 if decision else step / 2
    return 2 * code + (residue > threshold)


@pytest.fixture
def folder(tmp_path):
    return tmp_path / "model"


def test_ideal_codes_both_polarities(folder):
    centres = np.array([-449, -212, -27, -1, 0, 3, 301, 447]) + 0.5
    levels = list(centres * LSB) + [-0.85, 0.85]
    result = model.run(ideal(levels), folder)
    assert result["cal_error"] == 0
    assert result["codes"] == [63, 300, 485, 511, 512, 515, 813, 959, 0, 1023]


@pytest.mark.parametrize("offset_mv", [6.1, -9.4])
def test_offset_is_trimmed_within_a_step(folder, offset_mv):
    levels = list((np.array([-301, -5, 0, 77, 402]) + 0.5) * LSB)
    params = ideal(levels, offset_mv=offset_mv)
    result = model.run(params, folder)
    residue = threshold_v(params, result["held_code"])
    assert abs(residue) <= TRIM_STEP_MV * 1e-3 + 1e-9
    assert result["held_code"] == pytest.approx(127 - offset_mv / TRIM_STEP_MV, abs=1)
    assert result["cal_error"] == 0 and result["cal_done_cycle"] <= 128
    assert result["codes"] == floor_codes(levels, 1.0, residue)


def test_parasitic_sets_the_gain(folder):
    levels = [-0.6998, -0.4117, -0.0517, 0.0381, 0.2698, 0.519, 0.7197]
    total = 512 * UNIT_FF
    found = {}
    for share in (0.08, 0.16):
        params = ideal(levels, parasitic_ff=share * total)
        result = model.run(params, folder / str(share))
        threshold = threshold_v(params, result["held_code"])
        assert result["codes"] == floor_codes(levels, 1 + share, threshold)
        found[share] = result["codes"]
    # the doubled parasitic clips the largest input and spreads the rest
    assert found[0.08][-1] < 1023 == found[0.16][-1]
    assert found[0.16][0] < found[0.08][0] and found[0.16][-2] > found[0.08][-2]


def test_linear_pedestal_sets_the_gain(folder):
    # A pedestal of p0 + c (v - vcm) on each side moves the difference by c vd, so the codes
    # are those of a gain of 1 + c. The common part p0 drops out.
    levels = [-0.6998, -0.4117, -0.0517, 0.0381, 0.2698, 0.519, 0.6797]
    slope = 0.02
    params = ideal(levels)
    params["sampler"]["pedestal_levels_v"] = [0.2, 1.0]
    params["sampler"]["pedestal_mv"] = [-4.0 - 400 * slope, -4.0 + 400 * slope]
    result = model.run(params, folder)
    assert result["codes"] == floor_codes(levels, 1 + slope, threshold_v(params, result["held_code"]))


def test_pair7_with_pair6_units_misses_codes(folder):
    counts = {"7a": 32, "7b": 32}
    levels = list(np.linspace(0.2503, 0.5501, 300))
    params = ideal(levels, counts=counts)
    result = model.run(params, folder)
    threshold = threshold_v(params, result["held_code"])
    full = {element: len(values) for element, values in units(counts).items()}
    assert result["codes"] == [reference_code(level, full, threshold) for level in levels]
    assert not set(range(704, 832)) & set(result["codes"])
    assert {703, 832} <= set(result["codes"])


def test_settling_residue_reaches_one_decision(folder):
    levels = [250.5 * LSB, 262.5 * LSB, -250.5 * LSB]
    params = ideal(levels)
    settled = model.run(params, folder / "settled")
    params["settling"]["8"] = 0.1
    slow = model.run(params, folder / "slow")
    assert settled["codes"] == [762, 774, 261]
    # a tenth of pair 8's 256 LSB still to go flips D8 just below its edge, never above it
    assert slow["codes"] == [768, 774, 255]


def test_tracking_lag_of_a_sine(folder):
    amplitude, tau_ns, count = 0.7, 3.0, 512
    params = ideal()
    params["sampler"] = {"levels_v": [0.2, 1.0], "tau_ns": [tau_ns, tau_ns], "instant_levels_v": [0.6],
                         "instant_ps": [0.0], "pedestal_levels_v": [0.6], "pedestal_mv": [0.0], "feedthrough": 0.0}
    params["input"] = {"kind": "sine", "amplitude_v": amplitude, "frequency_hz": SINE_HZ,
                       "conversions": count, "phase": 0.3}
    result = model.run(params, folder)
    threshold = threshold_v(params, result["held_code"])

    # first-order lowpass at steady state, samples exactly 100 ns apart
    omega = 2 * math.pi * SINE_HZ
    lag = math.atan(omega * tau_ns * 1e-9)
    gain = math.cos(lag)
    instants = np.arange(count) * 100e-9
    held = amplitude * gain * np.sin(omega * instants + 0.3 - lag)
    unlagged = amplitude * np.sin(omega * instants + 0.3)
    codes = np.array(result["codes"])
    expected = np.clip(np.floor((held - threshold) / LSB) + 512, 0, 1023)
    careless = np.clip(np.floor((unlagged - threshold) / LSB) + 512, 0, 1023)
    assert np.count_nonzero(codes != expected) <= 2
    assert np.count_nonzero(codes != careless) > count / 2


def test_noise_follows_its_seed(folder):
    params = ideal()
    params["input"] = {"kind": "sine", "amplitude_v": 0.5, "frequency_hz": SINE_HZ, "conversions": 64}
    params["comparator"]["noise_mv_rms"] = 2.0
    first = model.run(params, folder / "first")["codes"]
    again = model.run(params, folder / "again")["codes"]
    params["comparator"]["seed"] = 12
    other = model.run(params, folder / "other")["codes"]
    assert first == again
    assert first != other


@pytest.mark.parametrize("damage", ["no_settling", "short_list", "bad_number", "flag_count", "bad_kind"])
def test_bad_parameters_raise(folder, damage):
    params = ideal()
    if damage == "no_settling":
        del params["settling"]
    elif damage == "short_list":
        params["sampler"]["tau_ns"].pop()
    elif damage == "bad_number":
        params["vcm"] = float("nan")
    elif damage == "flag_count":
        params["comparator"]["seed"] = True
    else:
        params["input"]["kind"] = "ramp"
    with pytest.raises(model.ModelError):
        model.run(params, folder)


def _garble(text, damage):
    lines = text.splitlines()
    if damage == "truncated":
        return "\n".join(lines[: len(lines) // 2]) + "\n"
    if damage == "letters":
        return text.replace("vrefp 1.0", "vrefp one")
    if damage == "unknown_key":
        return text.replace("vcm 0.6", "vcmm 0.6")
    if damage == "missing_element":
        return "\n".join(line for line in lines if not line.startswith("dac n 5b")) + "\n"
    if damage == "missing_pedestal":
        return "\n".join(line for line in lines if not line.startswith("sampler_pedestal")) + "\n"
    if damage == "short_unit_list":
        return "\n".join(line.replace("dac p 4a 8 ", "dac p 4a 9 ") for line in lines) + "\n"
    raise ValueError(damage)


@pytest.mark.parametrize("damage", ["truncated", "letters", "unknown_key", "missing_element", "missing_pedestal",
                                    "short_unit_list"])
def test_garbled_file_fails(folder, damage):
    folder.mkdir(parents=True)
    path = folder / "garbled.txt"
    path.write_text(_garble(model.parameter_text(ideal()), damage))
    with pytest.raises(model.ModelError):
        model.run_file(path, folder, 1)


def test_missing_file_and_short_codes_fail(folder):
    with pytest.raises(model.ModelError):
        model.run_file(folder / "absent.txt", folder, 1)
    path = folder / "good.txt"
    path.write_text(model.parameter_text(ideal([0.1, 0.2])))
    assert len(model.run_file(path, folder, 2)["codes"]) == 2
    with pytest.raises(model.ModelError, match="holds 2 codes"):
        model.run_file(path, folder, 3)

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sarbench import model

ROOT = Path(__file__).resolve().parent.parent
FRAMES = 1024
CYCLES = 501
FREQUENCY = CYCLES / FRAMES * 10e6
OMEGA = 2 * math.pi * FREQUENCY
# differential amplitude of -1 dBFS, and the single-ended amplitude that each side sees
AMPLITUDE = 0.8 * 10 ** (-1 / 20)
SIDE = AMPLITUDE / 2
VCM = 0.6
LEVELS = np.linspace(0.2, 1.0, 17)


def params(tau_ns=None, instant_ps=None, pedestal_mv=None, feedthrough=0.0, pedestal_levels=LEVELS):
    """Both samplers on a coherent sine, one frame of 12 clock periods a sample."""
    tau_ns = np.full(LEVELS.size, 0.8) if tau_ns is None else tau_ns
    instant_ps = np.zeros(LEVELS.size) if instant_ps is None else instant_ps
    pedestal_mv = np.zeros(pedestal_levels.size) if pedestal_mv is None else pedestal_mv
    return {"vcm": VCM, "clock_period_ns": 1e3 / 120, "frame_period_ns": 100.0,
            "sampler": {"levels_v": list(LEVELS), "tau_ns": list(tau_ns), "instant_levels_v": list(LEVELS),
                        "instant_ps": list(instant_ps), "pedestal_levels_v": list(pedestal_levels),
                        "pedestal_mv": list(pedestal_mv), "feedthrough": feedthrough},
            "input": {"amplitude_v": AMPLITUDE, "frequency_hz": FREQUENCY, "phase": 0.3, "frames": FRAMES}}


def harmonic_dbc(held, order, column=0):
    values = np.asarray(held)[:, column]
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    folded = order * CYCLES % FRAMES
    return 20 * math.log10(spectrum[min(folded, FRAMES - folded)] / spectrum[CYCLES])


# A tau that rises linearly with the level lags the P side more at the top of the swing and the
# N side more at the bottom. Each side's error then holds a second harmonic of c w A^2 / 4 (c the
# slope in s/V, w the tone's angular frequency, A the single-ended amplitude), equal on both
# sides, so the difference cancels it.
LINEAR_NS_PER_V = 0.4


def linear_tau():
    return 0.8 + LINEAR_NS_PER_V * (LEVELS - VCM)


def test_linear_tau_cancels_between_the_sides(tmp_path):
    held = model.run_sampler(params(tau_ns=linear_tau()), tmp_path)
    assert harmonic_dbc(held, 2) < -90


# A tau of t0 + k x^2 (x the level less vcm) lags each side by (t0 + k A^2 sin^2) A w cos. Since
# sin^2 cos = (cos - cos 3)/4, the third harmonic is k w A^3 / 4 on each side and the same sum over
# the fundamental's 2A in the difference, so HD3 = k w A^2 / 4 with A the single-ended amplitude.
# A sample instant of d0 + d x^2 after the edge moves the held value by the same law with d for k.
QUADRATIC_NS_PER_V2 = 1.0
QUADRATIC_PS_PER_V2 = 400.0


def expected_hd3_dbc(seconds_per_v2):
    return 20 * math.log10(seconds_per_v2 * OMEGA * SIDE**2 / 4)


def test_quadratic_tau_gives_its_third_harmonic(tmp_path):
    held = model.run_sampler(params(tau_ns=0.8 + QUADRATIC_NS_PER_V2 * (LEVELS - VCM) ** 2), tmp_path)
    assert harmonic_dbc(held, 3) == pytest.approx(expected_hd3_dbc(QUADRATIC_NS_PER_V2 * 1e-9), abs=1.0)


def test_quadratic_instant_gives_its_third_harmonic(tmp_path):
    held = model.run_sampler(params(instant_ps=250.0 + QUADRATIC_PS_PER_V2 * (LEVELS - VCM) ** 2), tmp_path)
    assert harmonic_dbc(held, 3) == pytest.approx(expected_hd3_dbc(QUADRATIC_PS_PER_V2 * 1e-12), abs=1.0)


# A pedestal of p0 + c x + q x^2 + r x^3 on each side (x the level less vcm, +-A sin on the two
# sides) holds x + p(x) on the P side and -x + p(-x) on the N side, so the difference is
# 2x (1 + c) + 2 r x^3. The constant and the square drop out of it: the linear part is a gain of
# 1 + c and no harmonic, and the square's second harmonic, q A^2 / 2 against A on each side
# (sin^2 = (1 - cos 2) / 2), cancels. Since sin^3 = (3 sin - sin 3) / 4 the cube leaves
# HD3 = r A^2 / 4 in the difference. A tau of 1 ps keeps the lag out of the way. The table is
# finer than the others because the chords of q x^2 lie up to q h^2 / 4 above it (h the spacing).
PEDESTAL_LEVELS = np.linspace(0.2, 1.0, 31)
CHORD_V = 0.05 * (0.8 / 30) ** 2 / 4
PEDESTAL_MV = -4.0
SLOPE = 0.02
SQUARE_PER_V = 0.05
CUBE_PER_V2 = 0.2
FAST = np.full(LEVELS.size, 0.001)


def tone(frames=FRAMES):
    return SIDE * np.sin(OMEGA * (np.arange(frames) * 100e-9 - 1e-12) + 0.3)


def test_linear_pedestal_is_a_gain_only(tmp_path):
    pedestal = PEDESTAL_MV + 1e3 * SLOPE * (PEDESTAL_LEVELS - VCM)
    held = np.array(model.run_sampler(params(tau_ns=FAST, pedestal_mv=pedestal, pedestal_levels=PEDESTAL_LEVELS),
                                      tmp_path))
    gain = np.dot(held[:, 0], tone()) / np.dot(tone(), tone()) / 2
    assert gain == pytest.approx(1 + SLOPE, abs=1e-5)
    assert np.max(np.abs(held[:, 0] - 2 * (1 + SLOPE) * tone())) < 2e-6
    assert harmonic_dbc(held, 2) < -110


def test_square_pedestal_cancels_between_the_sides(tmp_path):
    pedestal = PEDESTAL_MV + 1e3 * SQUARE_PER_V * (PEDESTAL_LEVELS - VCM) ** 2
    sides = np.array(model.run_sampler(params(tau_ns=FAST, pedestal_mv=pedestal, pedestal_levels=PEDESTAL_LEVELS),
                                       tmp_path, sides=True))
    expected = 20 * math.log10(SQUARE_PER_V * SIDE / 2)
    assert harmonic_dbc(sides, 2, column=0) == pytest.approx(expected, abs=0.1)
    assert harmonic_dbc(sides, 2, column=1) == pytest.approx(expected, abs=0.1)
    assert np.mean(sides[:, 0] - VCM - tone()) == pytest.approx(
        PEDESTAL_MV * 1e-3 + SQUARE_PER_V * SIDE**2 / 2, abs=CHORD_V)
    assert harmonic_dbc(sides[:, 0:1] - sides[:, 1:2], 2) < -110


def test_cubic_pedestal_gives_its_third_harmonic(tmp_path):
    pedestal = PEDESTAL_MV + 1e3 * CUBE_PER_V2 * (PEDESTAL_LEVELS - VCM) ** 3
    held = model.run_sampler(params(tau_ns=FAST, pedestal_mv=pedestal, pedestal_levels=PEDESTAL_LEVELS), tmp_path)
    assert harmonic_dbc(held, 3) == pytest.approx(20 * math.log10(CUBE_PER_V2 * SIDE**2 / 4), abs=0.2)


def test_feedthrough_follows_the_input_in_hold(tmp_path):
    # with a tau of 1 ps the held value is the input 1 ps before the edge; by the last
    # decision it has moved by the share times the input's move since the edge
    share = 4.8e-4
    held = np.array(model.run_sampler(params(tau_ns=np.full(LEVELS.size, 0.001), feedthrough=share), tmp_path))
    instants = np.arange(FRAMES) * 100e-9
    period = 1 / 120e6

    def differential(t):
        return AMPLITUDE * np.sin(OMEGA * t + 0.3)

    lagged = differential(instants - 1e-12)
    first = lagged + share * (differential(instants + 0.5 * period) - differential(instants))
    last = lagged + share * (differential(instants + 9.5 * period) - differential(instants))
    assert np.max(np.abs(held[:, 0] - first)) < 2e-6
    assert np.max(np.abs(held[:, 1] - last)) < 2e-6


def test_mirrored_level_fails_the_linear_test(tmp_path):
    """tests/faults/sampler_mirrored_level.patch, applied to a copy, must fail the linear test."""
    copy = tmp_path / "copy"
    (copy / "model").mkdir(parents=True)
    shutil.copy(ROOT / "model" / "sampler.sv", copy / "model" / "sampler.sv")
    patch = ROOT / "tests" / "faults" / "sampler_mirrored_level.patch"
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    held = model.run_sampler(params(tau_ns=linear_tau()), tmp_path / "run", sources=[copy / "model" / "sampler.sv"])
    # the N side then lags like the P side, and the second harmonic of c w A / 2 survives
    assert harmonic_dbc(held, 2) > -90
    assert harmonic_dbc(held, 2) == pytest.approx(20 * math.log10(LINEAR_NS_PER_V * 1e-9 * OMEGA * SIDE / 2), abs=1.0)

import numpy as np
import pytest
from scipy.integrate import quad

from sarbench import noise

TIME = 150e-12
DENSITY = 10e-9


def grid(lowest=1e-5, highest=1e4, per_decade=100):
    decades = np.log10(highest / lowest)
    return np.logspace(np.log10(lowest / TIME), np.log10(highest / TIME), int(round(decades * per_decade)) + 1)


# known answers

@pytest.mark.parametrize("per_decade", [100, 10])
def test_white_noise_over_twice_the_time(per_decade):
    frequency = grid(per_decade=per_decade)
    sigma = noise.integrated_noise(frequency, np.full(frequency.size, DENSITY), TIME)
    assert sigma**2 == pytest.approx(DENSITY**2 / (2 * TIME), rel=1e-3)
    assert sigma == pytest.approx(0.5774e-3, rel=1e-3)


def test_flicker_noise_matches_direct_integral():
    corner = 0.05 / TIME
    lowest, highest = 1e-3, 200.0
    frequency = grid(lowest, highest)
    density = DENSITY * np.sqrt(1 + corner / frequency)
    sigma = noise.integrated_noise(frequency, density, TIME)

    # in units of 1/T: log variable below one lobe, plain above
    def power(cycles):
        return DENSITY**2 / TIME * (1 + corner * TIME / cycles) * np.sinc(cycles) ** 2

    low, _ = quad(lambda u: power(np.exp(u)) * np.exp(u), np.log(lowest), 0, epsabs=0, epsrel=1e-10)
    high, _ = quad(power, 1, highest, limit=2000, epsabs=0, epsrel=1e-10)
    assert sigma**2 == pytest.approx(low + high, rel=1e-3)
    assert sigma**2 > 1.5 * DENSITY**2 / (2 * TIME)


def test_response_is_one_at_dc_and_zero_at_one_over_t():
    response = noise.integrator_response(np.array([1e-6, 1, 2, 1000]) / TIME, TIME)
    assert response[0] == pytest.approx(1)
    assert response[1:3] == pytest.approx([0, 0], abs=1e-12)
    assert response[3] == pytest.approx(1 / (2 * (np.pi * 1000) ** 2))


# bad grids

@pytest.mark.parametrize("lowest, highest", [(1e-5, 0.5), (1e-5, 50), (0.01, 1e4)])
def test_short_grid_raises(lowest, highest):
    frequency = grid(lowest, highest)
    with pytest.raises(noise.NoiseError, match="span"):
        noise.integrated_noise(frequency, np.full(frequency.size, DENSITY), TIME)


@pytest.mark.parametrize("bad", [np.nan, -1e-9, np.inf])
def test_bad_density_raises(bad):
    frequency = grid()
    density = np.full(frequency.size, DENSITY)
    density[300] = bad
    with pytest.raises(noise.NoiseError):
        noise.integrated_noise(frequency, density, TIME)


def test_missing_points_or_time_raise():
    frequency = grid()
    density = np.full(frequency.size, DENSITY)
    with pytest.raises(noise.NoiseError):
        noise.integrated_noise(frequency, density[:-1], TIME)
    with pytest.raises(noise.NoiseError):
        noise.integrated_noise(frequency[::-1], density, TIME)
    with pytest.raises(noise.NoiseError):
        noise.integrated_noise(frequency, density, 0.0)


# wrdata files

def table(rows, vectors=1):
    return "".join(" " + "  ".join(f"{f:.8e}  {v:.8e}" for _ in range(vectors)) + " \n" for f, v in rows)


def test_wrdata_reads_back(tmp_path):
    rows = [(1e3, 4.07e-9), (2.15e3, 4.08e-9), (4.64e3, 4.10e-9)]
    path = tmp_path / "noise.txt"
    path.write_text(table(rows, vectors=2))
    frequency, values = noise.read_wrdata(path)
    assert frequency == pytest.approx([1e3, 2.15e3, 4.64e3])
    assert values.shape == (2, 3)
    assert values[1] == pytest.approx([4.07e-9, 4.08e-9, 4.10e-9])

    path.write_text(" frequency       inoise_spectrum \n" + table(rows))
    assert noise.read_wrdata(path)[1][0] == pytest.approx([4.07e-9, 4.08e-9, 4.10e-9])


@pytest.mark.parametrize("text", [
    "",
    " 1e3 4e-9\n",
    " 1e3 4e-9\n 2e3 4e-9x\n",
    " 1e3 4e-9\n 2e3\n",
    " 1e3 4e-9 1e3\n 2e3 4e-9 2e3\n",
    " 1e3 4e-9 1e3 5e-9\n 2e3 4e-9 3e3 5e-9\n",
    "Index   frequency\n 1e3 4e-9\n 2e3 4e-9\n",
])
def test_garbled_wrdata_raises(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_wrdata(path)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_wrdata(tmp_path / "none.txt")

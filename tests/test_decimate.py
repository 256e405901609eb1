import numpy as np
import pytest

from olenta.decimate import density, sinc3, sinc3_delay, sinc3_gain, sinc3_response
from olenta.loop import modulate


def test_gain_formula_at_half_output_rate():
    # At fs / (2M) the sinc ratio is 1 / (M sin(pi / 2M)), for M = 16 it is 0.6376436.
    assert sinc3_gain(1e6 / 32, 1e6, 16) == pytest.approx(0.6376436**3, rel=1e-6)
    assert sinc3_gain(0.0, 1e6, 16) == 1.0
    assert sinc3_gain(1e6 / 16, 1e6, 16) == pytest.approx(0.0, abs=1e-12)


def test_decimator_passes_dc_and_matches_gain():
    assert np.allclose(sinc3(np.full(480, 0.3), 16)[2:], 0.3)

    # Four outputs a period, so the mean square over whole periods is exactly half.
    n = np.arange(64 * 200)
    out = sinc3(np.cos(2 * np.pi * n / 64), 16)[4:]
    assert np.sqrt(2 * np.mean(out**2)) == pytest.approx(sinc3_gain(1e6 / 64, 1e6, 16), rel=1e-9)


def test_output_lags_input_by_group_delay():
    m = 16
    ramp = np.arange(400, dtype=float)
    out = sinc3(ramp, m)
    index = (np.arange(out.size) + 1) * m - 1
    assert sinc3_delay(m) == 22.5
    assert np.allclose(out[2:], index[2:] - sinc3_delay(m))


def test_window_length_and_weights():
    weights = sinc3_response(50)
    assert weights.size == 148
    assert weights.sum() == pytest.approx(1.0)
    assert np.argmax(weights) == 73


def test_density_window_is_longest_sinc3_that_fits():
    # Length 151 takes M = 51 and all 151 samples, so the last one carries 1 / 51^3.
    bits = np.ones(201)
    bits[200] = -1
    assert density(bits, 50, 151) == pytest.approx(1 - 2 / 51**3, abs=1e-12)
    assert density(bits[:200], 50, 150) == 1.0


def test_density_skips_the_start():
    bits = np.r_[-np.ones(50), np.ones(150)]
    assert density(bits, 50, 150) == 1.0
    assert density(bits[::-1], 0, 150) == 1.0
    assert density(bits, 0, 150) < 0.9


@pytest.mark.parametrize("u", [-0.5, -0.17, 0.0, 0.25, 0.5])
def test_density_of_ideal_modulator(u):
    assert density(modulate(np.full(200, u)), 50, 150) == pytest.approx(u, abs=4e-4)


def test_density_rejects_short_record():
    with pytest.raises(ValueError, match="needs 200"):
        density(np.ones(199), 50, 150)

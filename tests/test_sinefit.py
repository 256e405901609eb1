import numpy as np
import pytest

from olenta.loop import modulate
from olenta.sinefit import amplitude_error_pct, fit, fit_records

FS = 1e6
FIN = FS / 256
N = np.arange(300)


def sine(amplitude, phase):
    return amplitude * np.sin(2 * np.pi * FIN * N / FS + phase)


def test_clean_sine_is_exact():
    amplitude, phase, offset = fit(sine(0.5, 0.3) + 0.1, FS, FIN)
    assert amplitude == pytest.approx(0.5, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.2, 3.5, 5.0])
def test_ideal_modulator(phase):
    bits = modulate(sine(0.5, phase))
    assert amplitude_error_pct(bits, FS, FIN, 0.5) < 0.1

    # The loop delays the signal by one sample.
    fitted = fit(bits, FS, FIN)[1]
    expected = phase - 2 * np.pi * FIN / FS
    assert abs(np.angle(np.exp(1j * (fitted - expected)))) < 0.01


def test_error_is_against_input_amplitude():
    bits = modulate(sine(0.5, 0.4))
    assert amplitude_error_pct(bits, FS, FIN, 0.45) == pytest.approx(5.0, abs=0.1)
    assert amplitude_error_pct(bits, FS, FIN, 0.55) == pytest.approx(5.0, abs=0.1)


def test_short_record_fails():
    with pytest.raises(ValueError, match="outputs"):
        fit(np.ones(80), FS, FIN)


def test_two_half_records_match_one_record():
    whole = modulate(sine(0.5, 0.7))
    first = modulate(0.5 * np.sin(2 * np.pi * FIN * np.arange(160) / FS + 0.7))
    second = modulate(0.5 * np.sin(2 * np.pi * FIN * np.arange(160) / FS + 0.7 + np.pi))
    amplitude = fit_records([(first, 0.0), (second, np.pi)], FS, FIN)[0]
    assert amplitude == pytest.approx(fit(whole, FS, FIN)[0], abs=1e-3)
    assert amplitude == pytest.approx(0.5, abs=1e-3)


def test_half_records_need_their_phases():
    first = modulate(0.5 * np.sin(2 * np.pi * FIN * np.arange(160) / FS))
    second = modulate(0.5 * np.sin(2 * np.pi * FIN * np.arange(160) / FS + np.pi))
    # Read as one phase, the two halves cancel.
    assert fit_records([(first, 0.0), (second, 0.0)], FS, FIN)[0] < 0.1


def test_short_half_record_fails():
    with pytest.raises(ValueError, match="outputs"):
        fit_records([(np.ones(160), 0.0), (np.ones(60), np.pi)], FS, FIN)

import numpy as np
import pytest

from olenta.noise import cds_part, ktc_part, sampled_part, total, variance_from_density

FS = 1e6
OSR = 500


def test_sampled_part_matches_periodogram():
    count = 1_000_000
    variances = [4e-10, 1e-10]
    rng = np.random.default_rng(7)
    sequence = sum(rng.normal(0, np.sqrt(v), count) for v in variances)

    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 / count**2
    band = int(count / (2 * OSR))
    inband = spectrum[0] + 2 * spectrum[1:band + 1].sum()

    assert sampled_part(variances, OSR) ** 2 / inband == pytest.approx(1, rel=0.1)


def test_cds_part_flat_density():
    freq = np.logspace(0, 5, 251)
    density = np.full(freq.size, 100e-9)

    # Integral of d^2 |1 - exp(-j pi f / fs)|^2 = d^2 (2f - (2fs / pi) sin(pi f / fs)).
    def primitive(f):
        return 2 * f - 2 * FS / np.pi * np.sin(np.pi * f / FS)

    expected = 100e-9 * np.sqrt(primitive(1000) - primitive(10))
    assert cds_part(freq, density, FS) / expected == pytest.approx(1, rel=1e-3)


def test_cds_part_flicker_with_edges_between_points():
    freq = np.logspace(0, 5, 21)
    density = 1e-6 / np.sqrt(freq)

    # Small-angle transfer (pi f / fs)^2 on a 1/f power, edges at 12 and 900 Hz.
    expected = 1e-6 * np.pi / FS * np.sqrt((900**2 - 12**2) / 2)
    assert cds_part(freq, density, FS, 12, 900) / expected == pytest.approx(1, rel=1e-3)


def test_cds_part_rejects_band_outside_data():
    with pytest.raises(ValueError, match="not inside"):
        cds_part(np.logspace(2, 5, 31), np.full(31, 1e-8), FS)


def test_ktc_part():
    # (2 kT / Cs1 + 2 kT / C_DS) / OSR with kT = 4.14402e-21 J at 27 C
    assert ktc_part(1e-12, 1e-12, 27, OSR) / 5.75779e-6 == pytest.approx(1, rel=1e-4)
    assert ktc_part(2e-12, 1e-12, 27, OSR) / 4.98640e-6 == pytest.approx(1, rel=1e-4)
    assert ktc_part(1e-12, 2e-12, 27, OSR) / 4.98640e-6 == pytest.approx(1, rel=1e-4)


def test_variance_from_white_density():
    freq = np.linspace(1, 2e6, 101)
    variance = variance_from_density(freq, np.full(freq.size, 20e-9))
    assert variance / (400e-18 * (2e6 - 1)) == pytest.approx(1)


def test_total():
    assert total([3e-6, 4e-6]) / 5e-6 == pytest.approx(1)
    assert total([4e-6, 3e-6]) / 5e-6 == pytest.approx(1)

import numpy as np

BOLTZMANN = 1.380649e-23


def _trapezoid(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def _band(freq, density, f_lo, f_hi):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape:
        raise ValueError("noise density needs matching frequency and density arrays of two points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(density <= 0):
        raise ValueError("noise density needs rising positive frequencies and positive densities")
    if f_lo < freq[0] or f_hi > freq[-1] or f_lo >= f_hi:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is not inside the data, {freq[0]:g} to {freq[-1]:g} Hz")

    # Band edges between data points get a log-log interpolated density.
    inside = (freq > f_lo) & (freq < f_hi)
    grid = np.concatenate([[f_lo], freq[inside], [f_hi]])
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))
    return grid, values


def cds_part(freq, density, fs, f_lo=10, f_hi=1000):
    grid, values = _band(freq, density, f_lo, f_hi)
    transfer = np.abs(1 - np.exp(-1j * np.pi * grid / fs)) ** 2
    return float(np.sqrt(_trapezoid(values**2 * transfer, grid)))


def ktc_part(cs1, cds, temp_c, osr):
    # The P1 samples of Cs1 and of C_DS, both sides; the P2 sample of Cs1 is in the sampled part.
    kt = BOLTZMANN * (temp_c + 273.15)
    return float(np.sqrt((2 * kt / cs1 + 2 * kt / cds) / osr))


def variance_from_density(freq, density):
    freq = np.asarray(freq, dtype=float)
    grid, values = _band(freq, density, freq[0], freq[-1])
    return _trapezoid(values**2, grid)


def sampled_part(variances, osr):
    # A white sequence of variance s^2 puts s^2 / osr into the band.
    return float(np.sqrt(np.sum(variances) / osr))


def total(parts):
    return float(np.sqrt(np.sum(np.square(parts))))

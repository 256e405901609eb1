import numpy as np


def sinc3_response(m):
    box = np.ones(m)
    return np.convolve(np.convolve(box, box), box) / m**3


def sinc3_gain(freq, fs, m):
    x = np.pi * np.asarray(freq, dtype=float) / fs
    with np.errstate(invalid="ignore", divide="ignore"):
        ratio = np.sin(m * x) / (m * np.sin(x))
    return np.abs(np.where(np.sin(x) == 0, 1.0, ratio)) ** 3


def sinc3_delay(m):
    return 3 * (m - 1) / 2


def sinc3(x, m):
    # Output k is taken at input sample (k + 1) * m - 1, so the first two
    # outputs still hold the filter start-up.
    x = np.asarray(x, dtype=float)
    return np.convolve(x, sinc3_response(m))[m - 1:x.size:m]


def density(bits, skip, length):
    # The window is the longest sinc3 that fits in length samples (3m - 2, so
    # 148 for length 150), placed right after the skipped samples.
    m = (length + 2) // 3
    if m < 1:
        raise ValueError(f"density window of {length} samples is too short")
    if len(bits) < skip + length:
        raise ValueError(f"record has {len(bits)} samples, density needs {skip + length}")
    weights = sinc3_response(m)
    return float(np.dot(weights, np.asarray(bits[skip:skip + weights.size], dtype=float)))

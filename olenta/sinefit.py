import numpy as np

from olenta.decimate import sinc3, sinc3_delay, sinc3_gain

M = 16
STARTUP = 2  # outputs dropped while the filter fills


def fit(bits, fs, fin):
    # Phase is that of amplitude * sin(2 pi fin n / fs + phase) on the bit index n.
    decimated = sinc3(bits, M)[STARTUP:]
    if decimated.size < 4:
        raise ValueError(f"record of {len(bits)} samples leaves {decimated.size} outputs for the sine fit")

    # Each output stands for the input one group delay before its own sample.
    index = (np.arange(STARTUP, STARTUP + decimated.size) + 1) * M - 1
    angle = 2 * np.pi * fin * (index - sinc3_delay(M)) / fs

    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (c, s, offset), *_ = np.linalg.lstsq(basis, decimated, rcond=None)
    amplitude = np.hypot(c, s) / sinc3_gain(fin, fs, M)
    return float(amplitude), float(np.arctan2(c, s)), float(offset)


def amplitude_error_pct(bits, fs, fin, amplitude):
    return 100 * abs(fit(bits, fs, fin)[0] - amplitude)

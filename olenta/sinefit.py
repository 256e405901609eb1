import numpy as np

from olenta.decimate import sinc3, sinc3_delay, sinc3_gain

M = 16
STARTUP = 2  # outputs dropped while the filter fills


def fit_records(records, fs, fin):
    """Amplitude, phase and offset of one sine seen by several records.

    Each record is (bits, phase), the bits starting at the record's own first sample and
    phase the input's phase there, in radians, relative to the first record's.
    """
    angles = []
    values = []
    for bits, start_phase in records:
        decimated = sinc3(bits, M)[STARTUP:]
        if decimated.size < 4:
            raise ValueError(f"record of {len(bits)} samples leaves {decimated.size} outputs for the sine fit")

        # Each output stands for the input one group delay before its own sample.
        index = (np.arange(STARTUP, STARTUP + decimated.size) + 1) * M - 1
        angles.append(2 * np.pi * fin * (index - sinc3_delay(M)) / fs + start_phase)
        values.append(decimated)
    angle = np.concatenate(angles)

    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (c, s, offset), *_ = np.linalg.lstsq(basis, np.concatenate(values), rcond=None)
    amplitude = np.hypot(c, s) / sinc3_gain(fin, fs, M)
    return float(amplitude), float(np.arctan2(c, s)), float(offset)


def fit(bits, fs, fin):
    # Phase is that of amplitude * sin(2 pi fin n / fs + phase) on the bit index n.
    return fit_records([(bits, 0.0)], fs, fin)


def amplitude_error_pct(bits, fs, fin, amplitude):
    return 100 * abs(fit(bits, fs, fin)[0] - amplitude)

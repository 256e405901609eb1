from typing import NamedTuple

import numpy as np

from olenta.loop import modulate

FS = 1e6
BAND = 1e3
EDGE = 10e-9  # s, rise of the written bit


class Record(NamedTuple):
    bits: np.ndarray
    sndr_db: float     # from the added noise and third harmonic
    in_phase: float    # expected fundamental of the bits against cos(2 pi fin n / fs)
    quadrature: float
    dc: float


def noise_rms(amplitude, snr_db, band=BAND, fs=FS):
    # A white sequence of variance s^2 puts s^2 * 2 * band / fs into the band.
    return np.sqrt(amplitude**2 / 2 / 10**(snr_db / 10) * fs / (2 * band))


def record(count, fin, amplitude, noise=0.0, third=0.0, dc=0.0, phase=0.0, seed=1, band=BAND, fs=FS):
    angle = 2 * np.pi * fin * np.arange(count) / fs + phase
    rng = np.random.default_rng(seed)
    u = dc + amplitude * np.cos(angle) + third * np.cos(3 * angle) + noise * rng.standard_normal(count)
    bits = modulate(u)

    unwanted = noise**2 * 2 * band / fs
    if 3 * fin <= band:
        unwanted += third**2 / 2
    known = 10 * np.log10(amplitude**2 / 2 / unwanted) if unwanted > 0 else np.inf

    # The loop delays the input by one sample.
    delayed = phase - 2 * np.pi * fin / fs
    return Record(bits, float(known), amplitude * np.cos(delayed), -amplitude * np.sin(delayed), dc)


def write_wrdata(path, bits, vdd=1.8, t0=1e-6, fs=FS, swap=False):
    # Each bit is held for a whole cycle centred on its sampling instant t0 + k / fs,
    # with a short edge half a cycle away on either side.
    bits = np.asarray(bits)
    if swap:
        bits = -bits
    level = np.where(bits > 0, vdd, 0.0)
    start = t0 + (np.arange(bits.size) - 0.5) / fs + EDGE
    time = np.column_stack([start, start + 1 / fs - EDGE]).ravel()
    np.savetxt(path, np.column_stack([time, np.repeat(level, 2)]), fmt=" %.8e")

from typing import NamedTuple

import numpy as np

from olenta.decimate import sinc3, sinc3_delay, sinc3_gain

DECIMATION = 16
STARTUP = 2  # outputs dropped while the filter fills
MIN_SAMPLES = 2**16

# 7-term Blackman-Harris. Its sidelobes sit 180 dB under the peak, far below the
# in-band noise of the loop itself, at the cost of a main lobe 7 bins either side.
WINDOW = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
          0.01081174209837, 0.00077658482522, 0.00001388721735)
SKIRT = 7  # bins, half-width of the main lobe


class Sndr(NamedTuple):
    sndr_db: float
    signal_dbfs: float  # against a full-scale sine, amplitude 1
    noise_dbfs: float   # noise and distortion from DC to the band edge
    in_phase: float     # amplitude of cos(2 pi fin n / fs), n = 0 at the first bit
    quadrature: float   # amplitude of sin(2 pi fin n / fs)
    dc: float           # bitstream density


def window(length):
    angle = 2 * np.pi * np.arange(length) / length
    return sum((-1)**k * a * np.cos(k * angle) for k, a in enumerate(WINDOW))


def sndr(bits, fs, fin, band=1e3):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, got shape {bits.shape}")
    if bits.size < MIN_SAMPLES:
        raise ValueError(f"record of {bits.size} samples is shorter than {MIN_SAMPLES}")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits must be +1 or -1")

    rate = fs / DECIMATION
    length = bits.size // DECIMATION - STARTUP
    step = rate / length  # bin width, Hz
    if not 0 < band < rate / 4:
        raise ValueError(f"band of {band:g} Hz does not fit the output rate of {rate:g} Hz")
    if not 0 < fin <= band:
        raise ValueError(f"fin = {fin:g} Hz is not inside the band of {band:g} Hz")

    # Closer to DC than two skirts, the fundamental's skirt reaches into the DC
    # skirt and its second harmonic falls inside its own skirt.
    lowest = 2 * SKIRT * step
    if fin < lowest:
        raise ValueError(f"fin = {fin:g} Hz is below {lowest:.1f} Hz, the lowest for "
                         f"{bits.size} samples (a longer record lowers it)")

    # DECIMATION
    decimated = sinc3(bits, DECIMATION)[STARTUP:]
    weights = window(length)

    # DC, FUNDAMENTAL AND HARMONICS
    # Each output stands for the input one group delay before its own sample.
    index = (np.arange(STARTUP, STARTUP + length) + 1) * DECIMATION - 1 - sinc3_delay(DECIMATION)
    dc = np.dot(weights, decimated) / weights.sum()

    def phasor(freq):
        value = np.dot(weights * decimated, np.exp(-2j * np.pi * freq * index / fs))
        return 2 * value / weights.sum() / sinc3_gain(freq, fs, DECIMATION)

    fundamental = phasor(fin)
    signal = abs(fundamental)**2 / 2

    # IN-BAND SPECTRUM
    top = int(band / step)
    bins = np.arange(top + 1)
    spectrum = np.fft.rfft(decimated * weights)[:top + 1]
    power = 2 * np.abs(spectrum)**2 / (length * np.sum(weights**2))
    power /= sinc3_gain(bins * step, fs, DECIMATION)**2

    # NOISE AND DISTORTION
    tone = fin / step
    counted = (bins >= SKIRT) & (np.abs(bins - tone) >= SKIRT)
    missing = band / step - np.count_nonzero(counted)

    # The excluded bins are restored at the noise density of the counted bins
    # with the harmonics taken out, which counts each harmonic once. Every
    # harmonic's estimate also holds one noise bandwidth of noise, and that
    # many bins leave the count with it.
    orders = range(2, int((top - SKIRT) / tone) + 1)
    harmonics = sum(abs(phasor(order * fin))**2 / 2 for order in orders)
    bandwidth = length * np.sum(weights**2) / weights.sum()**2  # bins
    density = (power[counted].sum() - harmonics) / (np.count_nonzero(counted) - len(orders) * bandwidth)
    if not density > 0:
        raise ValueError("no noise in the band (stuck or periodic bitstream)")
    noise = power[counted].sum() + missing * density

    return Sndr(sndr_db=float(10 * np.log10(signal / noise)),
                signal_dbfs=float(10 * np.log10(2 * signal)),
                noise_dbfs=float(10 * np.log10(2 * noise)),
                in_phase=float(fundamental.real), quadrature=float(-fundamental.imag), dc=float(dc))

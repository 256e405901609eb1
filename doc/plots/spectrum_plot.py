import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

from olenta.sndr import sndr, window

FS = 1e6
FIN = 100.0


def main(source, target, label):
    bits = np.load(source).astype(float)
    result = sndr(bits, FS, FIN)

    # Full-rate spectrum, scaled so that a full-scale sine reads 0 dBFS
    weights = window(bits.size)
    spectrum = np.abs(np.fft.rfft(bits * weights)) ** 2
    spectrum *= 4 / weights.sum() ** 2 / 2
    freq = np.arange(spectrum.size) * FS / bits.size

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.semilogx(freq[1:], 10 * np.log10(spectrum[1:] * 2 + 1e-30), linewidth=0.5, color='tab:blue')
    axis.axvline(1e3, color='tab:red', linewidth=0.8, label='band edge, 1 kHz')
    axis.set_xlim(10, FS / 2)
    axis.set_ylim(-180, 5)
    axis.set_xlabel('frequency (Hz)')
    axis.set_ylabel('power per bin (dBFS)')
    axis.set_title(f'Model, -6 dBFS 100 Hz sine, {bits.size} bits, SNDR {result.sndr_db:.1f} dB\n{label}',
                   fontsize=8)
    axis.grid(True, which='both', alpha=0.3)
    axis.legend(fontsize=7, loc='lower right')
    figure.tight_layout()
    figure.savefig(target)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2], sys.argv[3])

import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

from olenta.noisebench import read_density

FS = 1e6


def main(source, target, label):
    freq, density = read_density(source)
    cds = np.abs(1 - np.exp(-1j * np.pi * freq / FS)) ** 2

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axis.loglog(freq, density * 1e9, color='tab:blue', label='int1 in P2, at the OTA input')
    axis.loglog(freq, density * np.sqrt(cds) * 1e9, color='tab:orange',
                label='after the CDS transfer')
    axis.set_xlabel('frequency (Hz)')
    axis.set_ylabel('input noise density (nV/sqrt(Hz))')
    axis.set_title(f'First integrator noise density (.noise estimate)\n{label}', fontsize=8)
    axis.grid(True, which='both', alpha=0.3)
    axis.legend(fontsize=7, loc='lower left')
    figure.tight_layout()
    figure.savefig(target)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2], sys.argv[3])

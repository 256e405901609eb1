import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np

FULL_SCALE = 0.9


def main(transistors, model, target, label):
    circuit = np.loadtxt(transistors, ndmin=2)
    ideal = np.loadtxt(model, ndmin=2)

    figure, (transfer, error) = plt.subplots(2, 1, figsize=(5.5, 5), dpi=100, sharex=True)
    transfer.plot(ideal[:, 0], ideal[:, 1], '-', color='tab:orange', label='model')
    transfer.plot(circuit[:, 0], circuit[:, 1], 'o', color='tab:blue', label='transistors')
    transfer.set_ylabel('bitstream density')
    transfer.set_title(f'DC transfer, sinc3 density over 100 cycles after 40\n{label}', fontsize=8)
    transfer.grid(True, alpha=0.3)
    transfer.legend(fontsize=7)

    error.plot(ideal[:, 0], 100 * (ideal[:, 1] - ideal[:, 0] / FULL_SCALE), '-', color='tab:orange',
               label='model')
    error.plot(circuit[:, 0], 100 * (circuit[:, 1] - circuit[:, 0] / FULL_SCALE), 'o',
               color='tab:blue', label='transistors')
    error.axhline(1, color='tab:red', linewidth=0.8)
    error.axhline(-1, color='tab:red', linewidth=0.8)
    error.set_xlabel('differential input (V)')
    error.set_ylabel('density error (% FS)')
    error.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4])

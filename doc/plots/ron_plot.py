# Generates doc/plots/ron_ss_cold.png from the ron testbench at ss_cold (make plots).
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
import numpy as np


def read_table(path):
    rows = []
    with open(path) as table:
        for line in table:
            fields = line.split()
            if len(fields) == 4 and fields[0].isdigit():
                rows.append([float(field) for field in fields[1:]])
    if len(rows) < 2:
        raise ValueError(f"{path}: no ron table found")
    return np.array(rows)


def main(source, target, run):
    data = read_table(source)
    level, ron_kohm, tau_ns = data[:, 0], data[:, 1], data[:, 2]
    capacitance = np.median(tau_ns / ron_kohm) * 1e-12
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogy(level, ron_kohm * 1000, 'o-', color='tab:blue', label='R_on')
    axis.axhline(30e-9 / capacitance, color='tab:red', linewidth=0.8,
                 label=f'R_on C = 30 ns on {capacitance * 1e12:.2f} pF')
    axis.set_xlabel('input level (V)')
    axis.set_ylabel('R_on (Ohm)')
    axis.set_title(f'Input switch, 30/0.15 lvt with 60/0.15 PMOS, ss, 1.62 V, -40 C\n{run}', fontsize=8)
    axis.grid(True, which='both', alpha=0.3)
    axis.set_ylim(20, 5e4)
    axis.legend(fontsize=7, loc='upper left')
    figure.tight_layout()
    figure.savefig(target)


if __name__ == '__main__':
    if len(sys.argv) != 4:
        print("usage: ron_plot.py RON_TABLE PNG RUN", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2], sys.argv[3])

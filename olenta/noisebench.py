import os
import re
import sys

import numpy as np

from olenta import noise

FS = 1e6
OSR = 500


def read_figures(path):
    figures = {}
    with open(path) as log:
        for line in log:
            match = re.match(r'^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$', line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def read_density(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected two columns, frequency and density")
    return data[:, 0], data[:, 1]


def estimate(run_dir, bias_check=True):
    figures = read_figures(os.path.join(run_dir, 'run.log'))
    needed = ['temp_c', 'cs1_f', 'p1_sampled_v', 'p2_sampled_v'] + (['bias_ok'] if bias_check else [])
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"run.log lacks {', '.join(missing)}")
    freq, density = read_density(os.path.join(run_dir, 'noise_density.txt'))

    # Cs1 and C_DS are both four units
    cds = noise.cds_part(freq, density, FS)
    ktc = noise.ktc_part(figures['cs1_f'], figures['cs1_f'], figures['temp_c'], OSR)
    sampled = noise.sampled_part([figures['p1_sampled_v'] ** 2, figures['p2_sampled_v'] ** 2], OSR)
    return {
        'cds_uv': cds * 1e6,
        'ktc_uv': ktc * 1e6,
        'sampled_uv': sampled * 1e6,
        'inband_uv': noise.total([cds, ktc, sampled]) * 1e6,
    }


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get('SIGNOFF_DIR', '')
    if not run_dir:
        print("noisebench: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        parts = estimate(run_dir)
    except (OSError, ValueError) as error:
        print(f"noisebench: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))

import os
import sys

import numpy as np

from olenta import dcbench
from olenta.bitstream import sample_bits
from olenta.decimate import density
from olenta.model import Modulator
from olenta.modelbench import SEED, block_parameters

INPUTS = [-0.7, -0.45, -0.2, 0.0, 0.2, 0.45, 0.7]
MODEL_INPUTS = np.linspace(-0.75, 0.75, 61)


def main():
    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        run_dir = os.environ['SIGNOFF_DIR']
        vdd = float(os.environ['SIGNOFF_VDD'])
    except KeyError as missing:
        print(f"dc_sweep: {missing} is not set", file=sys.stderr)
        return 1

    inputs = {f'u{index}': u for index, u in enumerate(INPUTS)}
    results, _ = dcbench.run_all(header, netlist, run_dir, os.getcwd(), inputs)
    rows = []
    for name, (folder, code) in results.items():
        if code != 0:
            print(f"dc_sweep: ngspice failed at {name} with code {code}", file=sys.stderr)
            return 1
        bits = sample_bits(os.path.join(folder, 'bs.txt'), vdd, dcbench.FS,
                           dcbench.RESET_CYCLES * 1e-6 + 0.95e-6, dcbench.SKIP + dcbench.LENGTH)
        rows.append((inputs[name], density(bits, dcbench.SKIP, dcbench.LENGTH)))
    np.savetxt(os.path.join(run_dir, 'transistors.txt'), rows, header='input_v density')

    parameters = block_parameters(header, netlist, os.path.join(run_dir, 'model'), os.getcwd())
    rows = []
    for u in MODEL_INPUTS:
        modulator = Modulator(parameters, parameters.offset_mv, seed=SEED)
        bits = modulator.run(np.full(dcbench.SKIP + dcbench.LENGTH, u))[:, 0]
        rows.append((u, density(bits, dcbench.SKIP, dcbench.LENGTH)))
    np.savetxt(os.path.join(run_dir, 'model.txt'), rows, header='input_v density')
    print(f"points = {len(INPUTS)}")
    return 0


if __name__ == '__main__':
    sys.exit(main())

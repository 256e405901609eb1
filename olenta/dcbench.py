import os
import resource
import subprocess
import sys

import numpy as np

from olenta.bitstream import sample_bits
from olenta.decimate import density
from olenta.model import Modulator
from olenta.modelbench import SEED, BiasCheckFailed, block_parameters, signoff_init

FULL_SCALE = 0.9
FS = 1e6
RESET_CYCLES = 3
SKIP = 4  # bits after reset left out of the window (doc/notes/ci-cpu-budget.md)
LENGTH = 100
INPUTS = {'minus_half': -0.45, 'zero': 0.0, 'plus_half': 0.45}
# The runs go one after another: three at once in each corner's sign-off slot put 16
# processes on 8 cores and raised every run's CPU time by about a fifth.
RUNS_AT_ONCE = 1

# The step is capped at 20 ns, not at the 2 ns print step, and the KLU solver is used: the
# densities move within their spread (doc/notes/bench-steps-offset-trim-dc-model.md,
# doc/notes/ci-cpu-budget.md). A 100 ns cap moved them by up to 0.9 % FS.
DECK = """whole modulator at a DC input of {u} V
.include {header}
.include {netlist}
.include {root}/circuits/int1.sp
.include {root}/circuits/int2.sp
.include {root}/circuits/olenta_core.sp
.include {root}/benches/core_rig.sp
.param ud={u} rstcycles={reset}
.options klu
.control
set num_threads=1
tran 2n {stop}u 0 20n
wrdata {folder}/bs.txt v(bs)
.endc
.end
"""


def run_all(header, netlist, run_dir, root, inputs=INPUTS):
    # ngspice runs in each input's folder with the sign-off start-up file, and no
    # .spiceinit of its own (see olenta.modelbench.signoff_init).
    signoff_init()
    folders = {}
    for name, u in inputs.items():
        folder = os.path.join(run_dir, name)
        os.makedirs(folder, exist_ok=True)
        stale = os.path.join(folder, '.spiceinit')
        if os.path.lexists(stale):
            os.remove(stale)
        with open(os.path.join(folder, 'dc.sp'), 'w') as deck:
            deck.write(DECK.format(u=u, header=header, netlist=netlist, root=root, folder=folder,
                                   reset=RESET_CYCLES, stop=RESET_CYCLES + SKIP + LENGTH + 1))
        folders[name] = folder

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    codes = {}
    waiting = list(folders)
    running = []
    while waiting or running:
        while waiting and len(running) < RUNS_AT_ONCE:
            name = waiting.pop(0)
            log = open(os.path.join(folders[name], 'run.log'), 'w')
            process = subprocess.Popen(['ngspice', '-b', 'dc.sp'], cwd=folders[name],
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((name, process, log))
        name, process, log = running.pop(0)
        codes[name] = process.wait()
        log.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {name: (folders[name], codes[name]) for name in inputs}, seconds


def main():
    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        run_dir = os.environ['SIGNOFF_DIR']
        vdd = float(os.environ['SIGNOFF_VDD'])
    except KeyError as missing:
        print(f"dc: {missing} is not set", file=sys.stderr)
        return 1

    try:
        results, seconds = run_all(header, netlist, run_dir, os.getcwd())
    except (OSError, RuntimeError) as error:
        print(f"dc: {error}", file=sys.stderr)
        return 1
    cycles = RESET_CYCLES + SKIP + LENGTH + 1
    print(f"# whole-modulator runs: {seconds:.1f} CPU seconds")
    print(f"cpu_seconds_per_cycle = {seconds / cycles / len(INPUTS):.3f}")
    failed = False
    transistors = {}
    for name, (folder, code) in results.items():
        if code != 0:
            print(f"dc: ngspice failed at {name} with code {code}", file=sys.stderr)
            failed = True
            continue

        # BS is latched in P2, so it is read 50 ns before each CLK rising edge.
        try:
            bits = sample_bits(os.path.join(folder, 'bs.txt'), vdd, FS,
                               RESET_CYCLES * 1e-6 + 0.95e-6, SKIP + LENGTH)
        except (OSError, ValueError) as error:
            print(f"dc: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        value = density(bits, SKIP, LENGTH)
        transistors[name] = value
        print(f"density_{name} = {value:.6f}")
        print(f"error_pct = {100 * abs(value - INPUTS[name] / FULL_SCALE):.6f}")
    if failed:
        return 1

    # MODEL AT THE SAME CORNER
    # The same window of the model's bits, from its own reset state, with the parameters that
    # block runs at this corner give. TRIM stays at 32, so the bit weights are not run.
    try:
        parameters = block_parameters(header, netlist, os.path.join(run_dir, 'model'), os.getcwd(),
                                      trim=False)
    except BiasCheckFailed as error:
        print(f"dc: bias check failed in a block run, no model figure: {error}", file=sys.stderr)
        return 1
    except (OSError, ValueError, RuntimeError) as error:
        print(f"dc: model parameters: {error}", file=sys.stderr)
        return 1
    for name, u in INPUTS.items():
        modulator = Modulator(parameters, parameters.offset_mv, seed=SEED)
        bits = modulator.run(np.full(SKIP + LENGTH, u))[:, 0]
        value = density(bits, SKIP, LENGTH)
        print(f"model_density_{name} = {value:.6f}")
        print(f"model_gap_pct = {100 * abs(value - transistors[name]):.6f}")
    return 0


if __name__ == '__main__':
    sys.exit(main())

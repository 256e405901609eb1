import os
import resource
import subprocess
import sys

import numpy as np

from olenta.bitstream import sample_bits
from olenta.modelbench import signoff_init
from olenta.sinefit import M, STARTUP, fit_records

FULL_SCALE = 0.9
FS = 1e6
FIN = FS / 256
AMPLITUDE = 0.45
RESET_CYCLES = 3
T0 = 3.95e-6  # BS is latched in P2, so it is read 50 ns before each CLK rising edge
HALF = 128  # half an input period, in cycles
LENGTH = STARTUP * M + HALF
PHASES = {'rising': 0, 'falling': 180}

# One input period is read as two records of half a period each, run side by side. Each
# starts from reset with the input at its own phase, and each drops the sinc3 start-up,
# so the fit sees the same sixteen phases as one record of a whole period would.
# The step is capped at 10 ns (doc/notes/bench-steps-core.md).
DECK = """whole modulator converting a -6 dBFS sine at fs/256 from phase {phase} degrees
.include {header}
.include {netlist}
.include {root}/circuits/int1.sp
.include {root}/circuits/int2.sp
.include {root}/circuits/olenta_core.sp
.include {root}/benches/core_rig.sp
.param amp={amplitude} fin={fin} phase={phase} rstcycles={reset}
.options klu
.control
set num_threads=1
tran 2n {stop}u 0 10n
wrdata {folder}/bs.txt v(bs)
.endc
.end
"""


def run_records(header, netlist, run_dir, root):
    signoff_init()
    runs = {}
    for name, phase in PHASES.items():
        folder = os.path.join(run_dir, name)
        os.makedirs(folder, exist_ok=True)
        stale = os.path.join(folder, '.spiceinit')
        if os.path.lexists(stale):
            os.remove(stale)
        with open(os.path.join(folder, 'sine.sp'), 'w') as deck:
            deck.write(DECK.format(header=header, netlist=netlist, root=root, folder=folder,
                                   phase=phase, amplitude=AMPLITUDE, fin=FIN, reset=RESET_CYCLES,
                                   stop=RESET_CYCLES + LENGTH + 1))
        log = open(os.path.join(folder, 'run.log'), 'w')
        process = subprocess.Popen(['ngspice', '-b', 'sine.sp'], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        runs[name] = (folder, process, log)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    codes = {}
    for name, (folder, process, log) in runs.items():
        codes[name] = process.wait()
        log.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {name: (runs[name][0], codes[name]) for name in PHASES}, seconds


def main():
    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        run_dir = os.environ['SIGNOFF_DIR']
        vdd = float(os.environ['SIGNOFF_VDD'])
    except KeyError as missing:
        print(f"sine: {missing} is not set", file=sys.stderr)
        return 1

    try:
        results, seconds = run_records(header, netlist, run_dir, os.getcwd())
    except (OSError, RuntimeError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    print(f"# whole-modulator runs: {seconds:.1f} CPU seconds")

    records = []
    for name, (folder, code) in results.items():
        if code != 0:
            print(f"sine: ngspice failed for the {name} record with code {code}", file=sys.stderr)
            return 1
        try:
            bits = sample_bits(os.path.join(folder, 'bs.txt'), vdd, FS, T0, LENGTH)
        except (OSError, ValueError) as error:
            print(f"sine: {name}: {error}", file=sys.stderr)
            return 1
        records.append((bits, np.deg2rad(PHASES[name])))

    try:
        amplitude, phase, offset = fit_records(records, FS, FIN)
    except ValueError as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1
    print(f"amplitude = {amplitude:.6f}")
    print(f"offset = {offset:.6f}")
    print(f"amplitude_error_pct = {100 * abs(amplitude - AMPLITUDE / FULL_SCALE):.6f}")
    return 0


if __name__ == '__main__':
    sys.exit(main())

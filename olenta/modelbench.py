import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from olenta import calsearch, noisebench
from olenta.model import FS, MID_CODE, Modulator, Parameters
from olenta.sndr import sndr

LEAVES = ["bias", "ota1", "sc1", "trim", "ota2", "sc2", "comparator", "clkgen", "refsel"]
BIT_CODES = [33, 34, 36, 40, 48, 0]   # one bit away from 32 each

# P2 load on each O1 side: Cs2, Ci1 in series with Cs1 and the S1 parasitics, the CMFB
# capacitors and the route
LOAD1_F = 2.5e-12
SETTLE1_NS = 480.0   # P2 half period less the non-overlap and the delayed edge

SINE_DBFS = -6.0
SINE_HZ = 100.0
SINE_CYCLES = 2**18
SINE_SKIP = 2000
SEED = 1

FIGURE = re.compile(r'^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$')
OTA1_PHASE = re.compile(r'^phase 0: gain ([-+0-9.eE]+) dB, unity gain at ([-+0-9.eE]+) Hz')
OTA2_PHASE = re.compile(r'^P[12]: margin .* OTA gain ([-+0-9.eE]+) dB')
OTA1_BIAS = re.compile(r'^bias check, phase 0: .*ota1 current ([-+0-9.eE]+) A')
BIAS_FAILED = re.compile(r'^(bias check failed|ota2_loop: .* common mode more than)')


class BiasCheckFailed(RuntimeError):
    pass


# BLOCK RUNS

def inline(path, root, seen=()):
    # The block decks load leaf cells from circuits/ for signoff, which drops them; here the
    # leaves come from the signoff netlist, so those includes go and bench files are inlined.
    lines = []
    with open(os.path.join(root, path)) as deck:
        for line in deck:
            fields = line.split()
            if fields and fields[0].lower() == '.include':
                target = fields[1]
                name = os.path.splitext(os.path.basename(target))[0]
                if target.startswith('circuits/') and name in LEAVES:
                    continue
                if target.startswith('benches/') and target not in seen:
                    lines.extend(inline(target, root, seen + (target,)))
                    continue
            lines.append(line)
    return lines


def signoff_init():
    # Signoff keeps its ngspice settings (ngbehavior=hsa among them) in the .spiceinit of
    # SPICE_USERINIT_DIR. ngspice reads a .spiceinit in its working folder in place of that
    # one, so a run folder must never hold its own.
    folder = os.environ.get('SPICE_USERINIT_DIR', '')
    if not folder or not os.path.isfile(os.path.join(folder, '.spiceinit')):
        raise RuntimeError("SPICE_USERINIT_DIR names no folder with a .spiceinit, "
                           "so the ngspice settings of sign-off are unknown")
    return folder


def run_deck(folder, deck_name, lines):
    """Run one deck in folder with the sign-off settings and return ngspice's exit code,
    its log lines and its CPU seconds."""
    signoff_init()
    os.makedirs(folder, exist_ok=True)
    stale = os.path.join(folder, '.spiceinit')
    if os.path.lexists(stale):
        os.remove(stale)
    with open(os.path.join(folder, deck_name), 'w') as deck:
        deck.writelines(lines)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, 'run.log'), 'w') as log:
        code = subprocess.call(['ngspice', '-b', deck_name], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, 'run.log')) as log:
        text = log.read().splitlines()
    return code, text, seconds


def block_run(bench, header, netlist, run_dir, root):
    folder = os.path.join(run_dir, bench)
    body = inline(f'benches/{bench}.sp', root)
    lines = [body[0], f'.include {header}\n', f'.include {netlist}\n'] + body[1:]
    code, text, seconds = run_deck(folder, 'run.sp', lines)
    print(f"# {bench}: {seconds:.1f} CPU seconds")
    if code != 0:
        raise RuntimeError(f"{bench}: ngspice exited with code {code} (log in {folder})")
    failed = [line.strip() for line in text if BIAS_FAILED.match(line.strip())]
    if failed:
        raise BiasCheckFailed(f"{bench}: {failed[0]} (log in {folder})")
    figures = {}
    for line in text:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return folder, text, figures


def need(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"{bench}: the run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def ota1_droop(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 100:
        raise RuntimeError(f"{path}: expected the swept output and gain, got {table.shape}")
    output, gain = table[:, 1], table[:, 3]
    order = np.argsort(output)
    output, gain = output[order], gain[order]
    zero = np.interp(0.0, output, gain)
    if not zero > 1:
        raise RuntimeError(f"{path}: OTA1 gain at zero output is {zero:g}")
    points = np.linspace(output[0], output[-1], 41)
    return tuple(points), tuple(np.interp(points, output, gain) / zero)


def trim_weights(figures):
    # Bits 0 to 4 are set from 32 and bit 5 cleared, so code 0 gives minus the MSB weight.
    names = [f'input_mv_{code}' for code in [MID_CODE] + BIT_CODES]
    inputs = dict(zip([MID_CODE] + BIT_CODES, need(figures, names, 'trim')))
    weights = [inputs[code] - inputs[MID_CODE] for code in BIT_CODES[:5]]
    weights.append(inputs[MID_CODE] - inputs[0])
    return tuple(weights)


def block_parameters(header, netlist, run_dir, root, trim=True):
    # One ngspice run at a time: the sign-off run keeps every core busy, and runs started
    # together here slowed its longest bench by more than they saved. Each run is read as
    # soon as it ends, the short ones first, so a failure stops the bench early. Without
    # trim the weights keep their defaults, which act only away from the mid code.
    def run(bench):
        return block_run(bench, header, netlist, run_dir, root)

    # OTA1 in its P2 loop: the loop gain sets the leak, the unity-gain point the settling
    _, text, _ = run('ota1_loop')
    found = [OTA1_PHASE.match(line) for line in text]
    found = [match for match in found if match]
    if len(found) != 1:
        raise RuntimeError("ota1_loop: no single P2 gain and unity-gain line")
    loop_db, unity_hz = float(found[0].group(1)), float(found[0].group(2))

    # OTA1 transfer: gain against output, relative to zero, and the swing
    folder, _, figures = run('model_ota1_dc')
    low, high = need(figures, ['swing_low_v', 'swing_high_v'], 'model_ota1_dc')
    droop = ota1_droop(os.path.join(folder, 'transfer.txt'))

    _, text, _ = run('ota2_loop')
    gains = [OTA2_PHASE.match(line) for line in text]
    gains = [float(match.group(1)) for match in gains if match]
    if len(gains) != 2:
        raise RuntimeError("ota2_loop: no OTA gain for both phases")
    gain2_db = min(gains)

    folder, text, _ = run('noise')
    noise_uv = noisebench.estimate(folder)['inband_uv']
    current = [OTA1_BIAS.match(line) for line in text]
    current = [match for match in current if match]
    if len(current) != 1:
        raise RuntimeError("noise: no single P2 line with the ota1 current")
    tail_a = float(current[0].group(1))

    # Offsets in both modes, and the integrator gain, from one transient
    _, _, figures = run('offset')
    offset_mv, cal_offset_mv, a1 = need(figures, ['offset_mv', 'cal_offset_mv', 'a1'], 'offset')

    weights = Parameters().trim_mv
    if trim:
        weights = trim_weights(run('trim')[2])

    loop1 = 10 ** (loop_db / 20)
    return Parameters(
        a1=a1,
        gain1=loop1 * (1 + a1),
        gain2=10 ** (gain2_db / 20),
        tau1_ns=1e9 / (2 * np.pi * unity_hz),
        slew1_v_us=tail_a / LOAD1_F / 1e6,
        settle1_ns=SETTLE1_NS,
        noise_uv=noise_uv,
        offset_mv=offset_mv,
        cal_offset_mv=cal_offset_mv,
        trim_mv=weights,
        swing1_v=(low, high),
        droop1=droop,
    )


# MODEL RUNS

def sine_sndr(parameters, run_dir):
    amplitude = 0.9 * 10 ** (SINE_DBFS / 20)
    n = np.arange(SINE_SKIP + SINE_CYCLES)
    u = amplitude * np.sin(2 * np.pi * SINE_HZ * n / FS)
    modulator = Modulator(parameters, parameters.offset_mv, seed=SEED)
    bits = modulator.run(u)[SINE_SKIP:, 0]
    np.save(os.path.join(run_dir, 'sine_bits.npy'), bits.astype(np.int8))
    return sndr(bits, FS, SINE_HZ).sndr_db


def calibration_offsets(parameters):
    # Normal-mode offsets at 1/8 of the mean step, both signs, within 12 mV and with a
    # calibration-mode offset that the trim reaches, and this corner's own circuit among them
    step = abs(parameters.trim_mv[0])
    gap = parameters.mode_gap_mv
    low = max(-12.0, gap - parameters.shift_mv(63))
    high = min(12.0, gap - parameters.shift_mv(0))
    grid = np.arange(np.ceil(low / step * 8), np.floor(high / step * 8) + 1) * step / 8
    return np.append(grid, parameters.offset_mv)


def residuals(parameters, offsets_mv):
    # The search sees the offset of the calibration mode, and the converter keeps the
    # trim shift that it chose in normal mode.
    offsets_mv = np.asarray(offsets_mv, dtype=float)
    modulator = Modulator(parameters, offsets_mv - parameters.mode_gap_mv, seed=SEED)
    result = calsearch.search(lambda trim: modulator.step(0.0, trim), offsets_mv.size)
    residual = np.abs(offsets_mv + parameters.shift_mv(result.trim))
    return residual, result


def main():
    try:
        header = os.environ['SIGNOFF_HEADER']
        netlist = os.environ['SIGNOFF_NETLIST']
        run_dir = os.environ['SIGNOFF_DIR']
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1

    start = time.monotonic()
    try:
        parameters = block_parameters(header, netlist, run_dir, os.getcwd())
    except BiasCheckFailed as error:
        # The block runs did simulate, so the failed check is a figure of its own and the
        # model prints none, which leaves its rows unmeasured.
        print(f"model: bias check failed in a block run, no model figure: {error}")
        print("bias_checks_failed = 1")
        return 0
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    blocks = time.monotonic() - start
    for name, value in vars(parameters).items():
        print(f"# {name}: {value}")

    start = time.monotonic()
    sndr_db = sine_sndr(parameters, run_dir)
    sine = time.monotonic() - start

    start = time.monotonic()
    offsets = calibration_offsets(parameters)
    residual, result = residuals(parameters, offsets)
    search = time.monotonic() - start
    aborted = int(np.count_nonzero(~result.done))
    if aborted:
        print(f"model: {aborted} of {offsets.size} calibrations aborted", file=sys.stderr)
        return 1
    worst = int(np.argmax(residual))

    print("bias_checks_failed = 0")
    print(f"block_seconds = {blocks:.1f}")
    print(f"sine_seconds = {sine:.1f}")
    print(f"search_seconds = {search:.1f}")
    print(f"offsets = {offsets.size}")
    print(f"worst_offset_mv = {offsets[worst]:.4f}")
    print(f"noise_uv = {parameters.noise_uv:.3f}")
    print(f"offset_mv = {parameters.offset_mv:.4f}")
    print(f"cal_offset_mv = {parameters.cal_offset_mv:.4f}")
    print(f"mode_gap_mv = {parameters.mode_gap_mv:.4f}")
    print(f"lsb_mv = {parameters.trim_mv[0]:.4f}")
    print(f"sndr_db = {sndr_db:.2f}")
    print(f"residual_mv = {residual[worst]:.4f}")
    return 0


if __name__ == '__main__':
    sys.exit(main())

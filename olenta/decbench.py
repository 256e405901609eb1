import os
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olenta import dec
from olenta.decimate import sinc3_delay, sinc3_gain
from olenta.model import FS, Modulator, Parameters
from olenta.modelbench import SEED, SINE_DBFS, SINE_HZ, SINE_SKIP
from olenta.sndr import DECIMATION, MIN_SAMPLES, SKIRT, STARTUP, sndr, window

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "olenta_dec.sv", ROOT / "rtl" / "tb" / "dec_lanes.sv"]
TESTS = ROOT / "rtl" / "tb"
SIMULATOR_SEED = 1
RANDOM_SEED = 1
SNDR_RATIO = 256
RANDOM_CLOCKS = 32768
STUCK_CLOCKS = 8192
BAND = 1e3
COLUMNS = ["case", "ratios", "resets", "expected", "seen", "mismatches", "result"]
WORD_LINE = re.compile(r"^(\d+) (\d+)$")


@dataclass
class Case:
    name: str
    bits: np.ndarray       # 0 or 1, bits[0] driven for clock 1, reset held after the last
    changes: list          # (clock, R) pairs, the first at clock 1
    resets: tuple = ()     # (first, last) clocks held in reset
    level: int = -1        # a stuck bit, whose word every valid word must equal


def ceiling(numerator, denominator):
    return -(-numerator // denominator)


def record_clocks():
    # Shortest record for SINE_HZ in the band of both the routine and the words: the
    # tone must sit two window skirts from DC after the start-up words are dropped.
    fs = int(FS)
    routine = DECIMATION * (ceiling(2 * SKIRT * fs, DECIMATION * int(SINE_HZ)) + STARTUP)
    words = SNDR_RATIO * (ceiling(2 * SKIRT * fs, SNDR_RATIO * int(SINE_HZ)) + dec.STARTUP)
    return max(MIN_SAMPLES, routine, words)


def sine_bits(clocks):
    """The model's -6 dBFS, 100 Hz sine, +1 or -1 a clock, as the model bench makes it."""
    parameters = Parameters()
    amplitude = 0.9 * 10 ** (SINE_DBFS / 20)
    n = np.arange(SINE_SKIP + clocks)
    u = amplitude * np.sin(2 * np.pi * SINE_HZ * n / FS)
    modulator = Modulator(parameters, parameters.offset_mv, seed=SEED)
    return modulator.run(u)[SINE_SKIP:, 0]


def make_cases(sine, clocks):
    # Every lane but the model's stops at its own length and is then held in reset, so
    # that Icarus spends no events on it.
    random = np.random.default_rng(RANDOM_SEED)
    model = (np.asarray(sine) > 0).astype(np.int8)
    cases = []

    # RANDOM AND MODEL BITS
    for ratio in dec.RATIOS:
        cases.append(Case(f"random_{ratio}", random.integers(0, 2, RANDOM_CLOCKS, dtype=np.int8),
                          [(1, ratio)]))
    for ratio in dec.RATIOS:
        cases.append(Case(f"model_{ratio}", model[:clocks], [(1, ratio)]))

    # RATIO CHANGES
    # Changes in mid-word, on two clocks in a row, back to the ratio in force, and at
    # clock 8280, which would register a word of the R = 128 run that starts at 7001.
    changes = [(1, 256), (1000, 64), (1337, 512), (4000, 128), (7000, 64), (7001, 128),
               (8280, 256), (12000, 256), (20000, 512), (30000, 64)]
    cases.append(Case("ratio_change", random.integers(0, 2, RANDOM_CLOCKS, dtype=np.int8),
                      changes))

    # RESETS
    # In mid-word, over the clock that would register the fifth word after the first
    # reset, for one clock right after a valid word, and with the ratio moved to 128 while
    # the reset is held.
    resets = ((1000, 1003), (2283, 2283), (3308, 3308), (5000, 5009))
    cases.append(Case("reset_mid_stream", random.integers(0, 2, RANDOM_CLOCKS, dtype=np.int8),
                      [(1, 256), (5004, 128)], resets))

    # STUCK BITSTREAMS
    for level, label in ((1, "one"), (0, "zero")):
        for ratio in dec.RATIOS:
            cases.append(Case(f"stuck_{label}_{ratio}", np.full(STUCK_CLOCKS, level, dtype=np.int8),
                              [(1, ratio)], level=level))
    return cases


def expected_words(case):
    """(clock, word) pairs of the twin, with each reset starting the filter afresh."""
    clocks = case.bits.size
    starts = [1] + [last + 1 for _, last in case.resets]
    ends = [first for first, _ in case.resets] + [clocks + 1]
    pairs = []
    for start, end in zip(starts, ends):
        ratio = [ratio for clock, ratio in case.changes if clock <= start][-1]
        changes = [(1, ratio)] + [(clock - start + 1, ratio) for clock, ratio in case.changes
                                  if start < clock < end]
        segment = [int(bit) for bit in case.bits[start - 1:end - 1]]
        pairs += [(start - 1 + clock, word) for clock, word in dec.run(segment, changes)]
    return pairs


def word_sndr(words, ratio, fin, band=BAND, fs=FS):
    """SNDR of the valid words of one record, by the routine's windowed FFT at the output
    rate, with the decimator's own sinc3 gain corrected and the start-up words left out."""
    values = (2 * np.asarray(words, dtype=float) - ratio**3) / ratio**3
    length = values.size
    rate = fs / ratio
    step = rate / length
    if not 0 < band < rate / 2:
        raise ValueError(f"band of {band:g} Hz does not fit the output rate of {rate:g} Hz")
    if not 2 * SKIRT * step <= fin <= band:
        raise ValueError(f"fin = {fin:g} Hz is too close to DC for {length} words or outside the band")
    weights = window(length)

    # FUNDAMENTAL AND HARMONICS
    # Word k (from 0) is registered at clock (k + 1) R and stands for the input one group
    # delay earlier, as in the routine.
    index = (np.arange(dec.STARTUP, dec.STARTUP + length) + 1) * ratio - 1 - sinc3_delay(ratio)

    def phasor(freq):
        value = np.dot(weights * values, np.exp(-2j * np.pi * freq * index / fs))
        return 2 * value / weights.sum() / sinc3_gain(freq, fs, ratio)

    signal = abs(phasor(fin))**2 / 2

    # IN-BAND SPECTRUM
    top = int(band / step)
    bins = np.arange(top + 1)
    spectrum = np.fft.rfft(values * weights)[:top + 1]
    power = 2 * np.abs(spectrum)**2 / (length * np.sum(weights**2))
    power /= sinc3_gain(bins * step, fs, ratio)**2

    # NOISE AND DISTORTION
    tone = fin / step
    counted = (bins >= SKIRT) & (np.abs(bins - tone) >= SKIRT)
    missing = band / step - np.count_nonzero(counted)
    orders = range(2, int((top - SKIRT) / tone) + 1)
    harmonics = sum(abs(phasor(order * fin))**2 / 2 for order in orders)
    bandwidth = length * np.sum(weights**2) / weights.sum()**2
    density = (power[counted].sum() - harmonics) / (np.count_nonzero(counted) - len(orders) * bandwidth)
    if not density > 0:
        raise ValueError("no noise in the band")
    noise = power[counted].sum() + missing * density
    return float(10 * np.log10(signal / noise))


def read_words(path):
    clocks = []
    words = []
    for line in path.read_text().splitlines():
        match = WORD_LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line in {path.name}: {line!r}")
        clocks.append(int(match.group(1)))
        words.append(int(match.group(2)))
    return clocks, words


def junit_results(path):
    root = ElementTree.parse(path).getroot()
    ran = []
    failed = []
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        ran.append(name)
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(name)
    return ran, failed


def main():
    from cocotb_tools.runner import get_runner

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dec_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    results_xml = folder / "results.xml"
    results_csv = folder / "dec_results.csv"
    sine_file = folder / "dec_sine_bits.npy"
    words_file = folder / "dec_sine_words.txt"
    for stale in (results_xml, results_csv, sine_file, words_file):
        stale.unlink(missing_ok=True)

    # MODEL BITS
    clocks = record_clocks()
    sine = sine_bits(clocks)
    np.save(sine_file, sine.astype(np.int8))
    cases = make_cases(sine, clocks)
    names = ["simulation"] + [case.name for case in cases]

    # The simulator's Python takes its module path from ours
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    start = time.perf_counter()
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="dec_lanes", build_dir=folder / "sim_build",
                     parameters={"LANES": len(cases)}, timescale=("1ns", "1ps"), always=True)
        runner.test(test_module="dec_bench", hdl_toplevel="dec_lanes", test_dir=folder,
                    build_dir=folder / "sim_build", results_xml=str(results_xml),
                    seed=SIMULATOR_SEED,
                    extra_env={"OLENTA_DEC_SINE": str(sine_file),
                               "OLENTA_DEC_RESULTS": str(results_csv),
                               "OLENTA_DEC_WORDS": str(words_file)})
    except (SystemExit, Exception) as error:
        print(f"dec_bench: the simulation did not run to its end ({error!r})", file=sys.stderr)
        return 1
    seconds = time.perf_counter() - start

    if not results_xml.is_file():
        print(f"dec_bench: no JUnit results in {results_xml}", file=sys.stderr)
        return 1
    try:
        ran, failed = junit_results(results_xml)
    except ElementTree.ParseError as error:
        print(f"dec_bench: unreadable JUnit results ({error})", file=sys.stderr)
        return 1
    if not ran:
        print("dec_bench: the JUnit results hold no test", file=sys.stderr)
        return 1

    # A case missing from the results counts as failed, and so does any test not in the list
    misses = [name for name in names if name in failed or name not in ran]
    misses += [name for name in failed if name not in names]

    # SNDR
    try:
        word_clocks, words = read_words(words_file)
        if word_clocks != [SNDR_RATIO * k for k in range(dec.STARTUP + 1, clocks // SNDR_RATIO + 1)]:
            raise ValueError(f"{words_file.name} does not hold a word at every output instant")
        from_words = word_sndr(words, SNDR_RATIO, SINE_HZ)
        from_bits = sndr(sine, FS, SINE_HZ, BAND).sndr_db
    except (OSError, ValueError) as error:
        print(f"dec_bench: no SNDR from the words ({error})", file=sys.stderr)
        return 1

    # RESULTS
    rows = []
    if results_csv.is_file():
        rows = [line.split(",") for line in results_csv.read_text().splitlines()]
    print(" ".join(COLUMNS))
    for row in rows:
        print(" ".join(value or "-" for value in row))
    for name in misses:
        print(f"miss: {name} ({'did not run' if name not in ran else 'failed'})")
    print(f"{len(cases)} cases on {len(cases)} copies of the decimator, {clocks} clocks, "
          f"{seconds:.0f} s")
    print(f"sndr from the routine on the same bits: {from_bits:.2f} dB")
    print(f"failures = {len(misses)}")
    print(f"sndr_db = {from_words:.2f}")
    print(f"sndr_gap_db = {abs(from_words - from_bits):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

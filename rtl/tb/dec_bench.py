import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from olenta import dec
from olenta.decbench import SNDR_RATIO, expected_words, make_cases

RESULT_FILE = Path(os.environ["OLENTA_DEC_RESULTS"])
WORDS_FILE = Path(os.environ["OLENTA_DEC_WORDS"])
SINE = np.load(os.environ["OLENTA_DEC_SINE"])
CLOCKS = SINE.size
CASES = make_cases(SINE, CLOCKS)
if max(case.bits.size for case in CASES) > CLOCKS:
    raise ValueError(f"a case is longer than the {CLOCKS} clocks of the sine")
LANES = len(CASES)
RESET_CYCLES = 2
MASK = (1 << dec.WIDTH) - 1

SEEN = {}      # case name: (clock, word) pairs read from the logic
PROBLEMS = {}  # case name: what the logic did wrong besides its words
VERDICTS = {}  # case name: problems found


# STIMULUS
def lane_vectors(matrix):
    """One integer a clock, lane n in bit n, from a clocks x lanes array of 0 and 1."""
    packed = np.packbits(matrix.astype(bool), axis=1, bitorder="little")
    return [int.from_bytes(row.tobytes(), "little") for row in packed]


def pin_schedules():
    # Pins for each clock, from 1, with index 0 for the reset before clock 1
    bits = np.zeros((CLOCKS + 1, LANES), dtype=np.int8)
    held = np.zeros((CLOCKS + 1, LANES), dtype=np.int8)
    codes = np.zeros((CLOCKS + 1, LANES), dtype=np.int64)
    held[0] = 1
    for lane, case in enumerate(CASES):
        bits[1:case.bits.size + 1, lane] = case.bits
        held[case.bits.size + 1:, lane] = 1
        for first, last in case.resets:
            held[first:last + 1, lane] = 1
        for clock, ratio in case.changes:
            codes[clock:, lane] = dec.code(ratio)
        codes[0, lane] = codes[1, lane]
    ratio = [sum(int(code) << 2 * lane for lane, code in enumerate(row)) for row in codes]
    return lane_vectors(bits), lane_vectors(1 - held), ratio


def unknown_lanes(value, width):
    text = str(value)[::-1]
    return {lane for lane in range(LANES) if any(c not in "01" for c in text[width * lane:width * (lane + 1)])}


@cocotb.test
async def simulation(dut):
    if len(dut.valid.value) != LANES:
        raise AssertionError(f"dec_lanes has {len(dut.valid.value)} copies, the cases need {LANES}")
    bs, rst_n, ratio = pin_schedules()
    seen = [[] for _ in range(LANES)]
    unknown = {}

    # RESET
    # Pins change at the falling edge, so that each rising edge samples them mid-cycle,
    # and the outputs of the edge before are read there first.
    Clock(dut.clk, 1, unit="us").start(start_high=False)
    dut.rst_n.value = rst_n[0]
    dut.bs.value = 0
    dut.ratio.value = ratio[0]
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)

    # STREAM
    for clock in range(1, CLOCKS + 1):
        if rst_n[clock] != rst_n[clock - 1]:
            dut.rst_n.value = rst_n[clock]
        if ratio[clock] != ratio[clock - 1]:
            dut.ratio.value = ratio[clock]
        dut.bs.value = bs[clock]
        await FallingEdge(dut.clk)

        try:
            valid = dut.valid.value.to_unsigned()
        except ValueError:
            for lane in unknown_lanes(dut.valid.value, 1):
                unknown.setdefault(lane, clock)
            continue
        if not valid:
            continue
        value = dut.word.value
        try:
            words = value.to_unsigned()
            blind = set()
        except ValueError:
            words = int(str(value).replace("x", "0").replace("X", "0").replace("z", "0")
                        .replace("Z", "0"), 2)
            blind = unknown_lanes(value, dec.WIDTH)
        for lane in range(LANES):
            if valid >> lane & 1:
                if lane in blind:
                    unknown.setdefault(lane, clock)
                seen[lane].append((clock, words >> dec.WIDTH * lane & MASK))

    for lane, case in enumerate(CASES):
        SEEN[case.name] = seen[lane]
        if lane in unknown:
            PROBLEMS[case.name] = [f"unknown output after clock {unknown[lane]}"]

    # Words of the sine at the SNDR ratio, for the SNDR
    lane = next(n for n, case in enumerate(CASES) if case.name == f"model_{SNDR_RATIO}")
    WORDS_FILE.write_text("".join(f"{clock} {word}\n" for clock, word in seen[lane]))
    write_results()


def verdict(case):
    problems = list(PROBLEMS.get(case.name, []))
    expected = expected_words(case)
    seen = SEEN.get(case.name)
    if seen is None:
        return expected, [], ["not simulated"]
    if not expected:
        problems.append("the twin gives no valid word")
    clocks = [clock for clock, _ in seen]
    if len(set(clocks)) != len(clocks):
        problems.append("valid high on repeated clocks")
    if [clock for clock, _ in expected] != clocks:
        problems.append(f"valid at {len(clocks)} clocks, the twin at {len(expected)}")
    differ = [(a, b) for a, b in zip(expected, seen) if a != b]
    if differ:
        (clock, twin), (_, word) = differ[0]
        problems.append(f"{len(differ)} words differ from the twin, first at clock {clock} "
                        f"(logic {word}, twin {twin})")
    if case.level >= 0:
        ratios = {ratio for _, ratio in case.changes}
        full = [case.level * ratio**3 for ratio in ratios]
        off = [word for _, word in seen if word not in full]
        if off:
            problems.append(f"{len(off)} words off {full[0]}, first {off[0]}")
    return expected, seen, problems


def write_results():
    with open(RESULT_FILE, "w") as handle:
        for case in CASES:
            expected, seen, problems = verdict(case)
            VERDICTS[case.name] = problems
            ratios = "/".join(str(ratio) for _, ratio in case.changes)
            mismatches = sum(a != b for a, b in zip(expected, seen)) + abs(len(expected) - len(seen))
            handle.write(f"{case.name},{ratios},{len(case.resets)},{len(expected)},{len(seen)},"
                         f"{mismatches},{'miss' if problems else 'pass'}\n")


def make_test(case):
    async def test(dut):
        problems = VERDICTS.get(case.name, ["not simulated"])
        assert not problems, "; ".join(problems)

    test.__name__ = test.__qualname__ = case.name
    return cocotb.test(test)


for entry in CASES:
    globals()[entry.name] = make_test(entry)

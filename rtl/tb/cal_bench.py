import csv
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from olenta.calbench import load_cases
from olenta.calsearch import MID_CODE, TOTAL_CYCLES, search
from olenta.model import Modulator, Parameters

RESULT_FILE = Path(os.environ["OLENTA_CAL_RESULTS"])
LIMIT_MV = 0.5
START_LATENCY = 3       # rising edges from the first that samples CAL_START high to CAL_SHORT high
RESET_CYCLES = 4
HOLD_CYCLES = 32

PARAMETERS = Parameters()
SEED, CASES = load_cases(Path(os.environ["OLENTA_CAL_CASES"]), PARAMETERS)
ROUNDS = [[case for case in CASES if case.round == number] for number in (0, 1)]
ROUNDS = [cases for cases in ROUNDS if cases]
LANES = len(ROUNDS[0])


@dataclass
class Record:
    outcome: str = "none"
    end: int = -1
    trim: int = -1
    residual_mv: float = float("nan")
    twin_outcome: str = "none"
    twin_end: int = -1
    mismatches: int = 0
    problems: list = field(default_factory=list)


RECORDS = {}


class Source:
    # One model lane a case, so that the logic and the twin see the same noise draws, and
    # one model for each set of trim weights
    def __init__(self, cases):
        self.groups = []
        for weights in dict.fromkeys(case.weights for case in cases):
            lanes = np.array([n for n, case in enumerate(cases) if case.weights == weights])
            parameters = cases[lanes[0]].parameters
            model = Modulator(parameters, [cases[n].offset_mv for n in lanes], SEED)
            self.groups.append((lanes, model))
        self.stuck_edge = np.array([case.stuck_edge for case in cases])
        self.stuck_bit = np.array([2 * case.stuck_value - 1 for case in cases])
        self.edge = 0

    def __call__(self, trim):
        self.edge += 1
        trim = np.asarray(trim)
        bits = np.empty(self.stuck_edge.size, dtype=int)
        for lanes, model in self.groups:
            bits[lanes] = model.step(0.0, trim[lanes])
        return np.where(self.edge >= self.stuck_edge, self.stuck_bit, bits)


def run_twin(cases):
    # trace[n] is the code that the twin drives after edge n
    source = Source(cases)
    trace = np.zeros((TOTAL_CYCLES + 1, len(cases)), dtype=np.int8)

    def step(trim):
        trace[source.edge] = trim
        return source(trim)

    result = search(step, len(cases))
    trace[result.cycles, np.arange(len(cases))] = result.trim
    return result, trace


# LOGIC ACCESS
def read_status(dut):
    value = dut.status.value
    try:
        number = value.to_unsigned()
    except ValueError:
        raise AssertionError(f"status holds unknown bits: {value}") from None
    return np.frombuffer(number.to_bytes(LANES, "little"), dtype=np.uint8)


def lane_vector(mask):
    return int.from_bytes(np.packbits(mask, bitorder="little").tobytes(), "little")


class Lanes:
    # Held outputs of every copy whose search has ended, checked at every edge
    def __init__(self):
        self.ended = np.zeros(LANES, dtype=bool)
        self.held = np.zeros(LANES, dtype=np.uint8)
        self.moved = np.zeros(LANES, dtype=bool)
        self.owner = [""] * LANES

    def check(self, status):
        self.moved |= self.ended & (status != self.held)

    def release(self, lane):
        if self.moved[lane] and self.owner[lane] in RECORDS:
            RECORDS[self.owner[lane]].problems.append("outputs moved after the search ended")
        self.ended[lane] = self.moved[lane] = False
        self.owner[lane] = ""


async def run_round(dut, cases, lanes):
    result, trace = run_twin(cases)
    count = len(cases)
    index = np.array([case.lane for case in cases])
    idle = np.zeros(LANES, dtype=bool)
    idle[index] = [case.stuck_edge <= 0 and case.stuck_value == 1 for case in cases]
    dut.bs.value = lane_vector(idle)

    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
        lanes.check(read_status(dut))

    # Start edge
    for case in cases:
        lanes.release(case.lane)
    start = np.zeros(LANES, dtype=bool)
    start[index] = True
    dut.cal_start.value = lane_vector(start)
    rose = np.full(count, -1)
    for rising in range(1, START_LATENCY + 1):
        await FallingEdge(dut.clk)
        status = read_status(dut)
        lanes.check(status)
        short = (status[index] >> 6) & 1 == 1
        rose[(rose < 0) & short] = rising
    dut.cal_start.value = 0

    # Search, one bit an edge
    source = Source(cases)
    codes = np.zeros((TOTAL_CYCLES + HOLD_CYCLES + 2, count), dtype=np.int8)
    running = np.ones(count, dtype=bool)
    end = np.full(count, -1)
    done_early = np.zeros(count, dtype=bool)
    edge = 0
    hold = 0
    bits = np.zeros(LANES, dtype=bool)
    while True:
        trim = status[index] & 63
        short = (status[index] >> 6) & 1 == 1
        done = status[index] >> 7 == 1
        codes[edge] = trim
        stopped = running & ~short
        if stopped.any():
            end[stopped] = edge
            running &= short
            lanes.ended[index[stopped]] = True
            lanes.held[index[stopped]] = status[index[stopped]]
        done_early |= running & done
        if not running.any():
            hold += 1
            if hold > HOLD_CYCLES:
                break
        elif edge >= TOTAL_CYCLES:
            break
        bits[index] = source(trim) > 0
        dut.bs.value = lane_vector(bits)
        edge += 1
        await FallingEdge(dut.clk)
        status = read_status(dut)
        lanes.check(status)

    # Verdicts
    for number, case in enumerate(cases):
        record = RECORDS.setdefault(case.name, Record())
        lanes.owner[case.lane] = case.name
        if rose[number] != START_LATENCY:
            record.problems.append(f"CAL_SHORT rose {rose[number]} edges after CAL_START, "
                                   f"not {START_LATENCY}")
        if done_early[number]:
            record.problems.append("CAL_DONE high with CAL_SHORT")
        if end[number] < 0:
            record.problems.append(f"CAL_SHORT still high {TOTAL_CYCLES} edges after it rose")
            continue
        held = int(lanes.held[case.lane])
        record.end = int(end[number])
        record.trim = held & 63
        record.outcome = "done" if held >> 7 else "abort"
        record.residual_mv = case.offset_mv + float(case.parameters.shift_mv(record.trim))
        if record.outcome != case.expect:
            record.problems.append(f"search ended in {record.outcome}, expected {case.expect}")
        if record.outcome == "done" and abs(record.residual_mv) > LIMIT_MV:
            record.problems.append(f"residual {record.residual_mv:.3f} mV exceeds {LIMIT_MV} mV")
        if record.outcome == "abort" and record.trim != MID_CODE:
            record.problems.append(f"TRIM is {record.trim} after the abort, not {MID_CODE}")

        # Twin, edge by edge
        record.twin_end = int(result.cycles[number])
        record.twin_outcome = "done" if result.done[number] else "abort"
        length = min(record.end, record.twin_end) + 1
        differ = np.flatnonzero(codes[:length, number] != trace[:length, number])
        record.mismatches = int(differ.size)
        if (record.end, record.outcome) != (record.twin_end, record.twin_outcome):
            record.problems.append(f"logic: {record.outcome} at edge {record.end}, "
                                   f"twin: {record.twin_outcome} at edge {record.twin_end}")
        if differ.size:
            first = int(differ[0])
            record.problems.append(
                f"TRIM differs from the twin at {differ.size} edges, first after edge {first} "
                f"(logic {codes[first, number]}, twin {trace[first, number]})")


def write_results():
    with open(RESULT_FILE, "w", newline="") as handle:
        writer = csv.writer(handle)
        for case in CASES:
            record = RECORDS.get(case.name)
            if record is None:
                continue
            residual = f"{record.residual_mv:.4f}" if record.outcome == "done" else ""
            writer.writerow([case.name, case.weights, case.expect, record.outcome, record.end,
                             record.trim, f"{case.offset_mv:.4f}", residual, record.twin_outcome,
                             record.twin_end, record.mismatches,
                             "miss" if record.problems else "pass"])


@cocotb.test
async def simulation(dut):
    if len(dut.status.value) != 8 * LANES:
        raise AssertionError(f"cal_lanes has {len(dut.status.value) // 8} copies, the cases need {LANES}")
    cocotb.start_soon(Clock(dut.clk, 1, unit="us").start())
    lanes = Lanes()

    # Reset, with the stuck bitstreams of the first round already stuck
    dut.rst_n.value = 1
    dut.cal_start.value = 0
    idle = np.array([case.stuck_edge <= 0 and case.stuck_value == 1 for case in ROUNDS[0]])
    dut.bs.value = lane_vector(idle)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    try:
        for cases in ROUNDS:
            await run_round(dut, cases, lanes)
    finally:
        for lane in range(LANES):
            lanes.release(lane)
        write_results()


def make_test(case):
    async def test(dut):
        record = RECORDS.get(case.name)
        assert record is not None, "not simulated"
        assert not record.problems, "; ".join(record.problems)

    test.__name__ = test.__qualname__ = case.name
    return cocotb.test(test)


for entry in CASES:
    globals()[entry.name] = make_test(entry)

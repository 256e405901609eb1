import csv
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from olenta.calbench import HOLD_CYCLES, LAST_EDGE, load_cases
from olenta.calsearch import MID_CODE, STEP_CYCLES, TOTAL_CYCLES, WAIT_CYCLES, search
from olenta.model import Modulator, Parameters

RESULT_FILE = Path(os.environ["OLENTA_CAL_RESULTS"])
LIMIT_MV = 0.5
START_LATENCY = 3       # rising edges from the first that samples CAL_START high to CAL_SHORT high
RESET_CYCLES = 4
SAVE_EVERY = 1024       # edges between saved model states
PLAN_AHEAD = STEP_CYCLES + WAIT_CYCLES  # a TRIM that leaves its plan mostly holds one step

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


class Feed:
    # Model bits of every case at every edge, each drawn for the TRIM planned for its copy.
    # One model steps all cases together, with the offset, trim weights and noise draws
    # that each case has as a lane of a model of its own round and weights.
    def __init__(self, cases):
        count = len(cases)
        self.levels = np.zeros((64, count))
        self.noise = np.zeros((LAST_EDGE, count))
        for number in (0, 1):
            members = [n for n, case in enumerate(cases) if case.round == number]
            for weights in dict.fromkeys(cases[n].weights for n in members):
                lanes = [n for n in members if cases[n].weights == weights]
                model = Modulator(cases[lanes[0]].parameters, [cases[n].offset_mv for n in lanes],
                                  SEED)
                self.levels[:, lanes] = 0.0 + model.offsets + model.shifts[:, np.newaxis]
                self.noise[:, lanes] = model.sigma * model.random.standard_normal(
                    (LAST_EDGE, len(lanes)))
        if any(replace(case.parameters, trim_mv=PARAMETERS.trim_mv) != PARAMETERS
               for case in cases):
            raise ValueError("cases differ in more than their trim weights")

        self.model = Modulator(PARAMETERS, np.zeros(count), SEED)
        self.every = np.arange(count)
        self.stuck_edge = np.array([case.stuck_edge for case in cases])
        self.stuck_bit = np.array([2 * case.stuck_value - 1 for case in cases])
        self.plan = np.full((LAST_EDGE + 2, count), MID_CODE, dtype=np.int8)
        self.bits = np.zeros((LAST_EDGE + 2, count), dtype=np.int8)
        self.saved_q1 = np.zeros((LAST_EDGE // SAVE_EVERY + 1, count))
        self.saved_x2 = np.zeros((LAST_EDGE // SAVE_EVERY + 1, count))
        self.planned = np.zeros(count, dtype=int)

    def respond(self, model, edge, columns, trim):
        # trim is the code driven since edge - 1, planned for the bit that edge samples
        bits = model.advance(self.levels[trim, self.every[columns]] + self.noise[edge - 1, columns])
        bits = np.where(edge >= self.stuck_edge[columns], self.stuck_bit[columns], bits)
        self.bits[edge, columns] = bits
        if edge % SAVE_EVERY == 0:
            self.saved_q1[edge // SAVE_EVERY, columns] = model.q1
            self.saved_x2[edge // SAVE_EVERY, columns] = model.x2
        return bits

    def run_twin(self):
        # trace[n] is the code that the twin drives after edge n
        count = self.plan.shape[1]
        columns = slice(None)
        trace = np.zeros((LAST_EDGE + 1, count), dtype=np.int8)
        edge = 0

        def step(trim):
            nonlocal edge
            trace[edge] = trim
            edge += 1
            self.plan[edge] = trim
            return self.respond(self.model, edge, columns, trim)

        # Both rounds in one search, whose lanes do not interact
        result = search(step, count)
        trace[result.cycles, self.every] = result.trim

        # Held codes up to the last edge
        self.plan[edge + 1:] = result.trim
        for later in range(edge + 1, LAST_EDGE + 1):
            self.respond(self.model, later, columns, result.trim)
        self.planned[:] = LAST_EDGE
        return result, trace

    def replan(self, columns, trim, edge):
        """Plan from the codes driven after edge on, and return the last edge planned."""
        changed = trim != self.plan[edge + 1, columns]
        self.plan[edge + 1:, columns[changed]] = trim[changed]
        last = min(LAST_EDGE, edge + PLAN_AHEAD)
        saved = edge // SAVE_EVERY
        model = Modulator(PARAMETERS, np.zeros(columns.size), SEED)
        model.q1 = self.saved_q1[saved, columns]
        model.x2 = self.saved_x2[saved, columns]
        for later in range(saved * SAVE_EVERY + 1, last + 1):
            self.respond(model, later, columns, self.plan[later, columns])
        self.planned[columns] = last
        return last

    def write_bits(self, path, columns, index, first, last):
        lanes = np.zeros((last - first + 1, LANES), dtype=bool)
        lanes[:, index] = self.bits[first:last + 1, columns] > 0
        words = np.packbits(lanes, axis=1, bitorder="little")[:, ::-1]
        digits = 2 * words.shape[1]
        text = words.tobytes().hex()
        with open(path, "w") as handle:
            handle.write(f"@{first:x}\n")
            handle.writelines(text[n:n + digits] + "\n" for n in range(0, len(text), digits))

    def write_plan(self, path, columns, index, room):
        # One word for each edge at which a planned code changes, then a last that never comes
        rows = self.plan[1:, columns]
        firsts = np.concatenate(([0], np.flatnonzero((rows[1:] != rows[:-1]).any(axis=1)) + 1))
        if firsts.size >= room:
            raise AssertionError(f"the plan changes at {firsts.size} edges, cal_feed holds "
                                 f"{room - 1}")
        digits = 8 + 2 * LANES
        with open(path, "w") as handle:
            handle.write("@0\n")
            for first in firsts:
                word = (int(first) + 1 << 8 * LANES) | lane_bytes(index, rows[first])
                handle.write(f"{word:0{digits}x}\n")
            handle.write(f"{(1 << 32) - 1 << 8 * LANES:0{digits}x}\n")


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


def lane_bytes(index, values):
    values = np.broadcast_to(values, len(index))
    return sum(int(value) << 8 * int(lane) for lane, value in zip(index, values))


class Lanes:
    # Held outputs of every copy whose search has ended, checked at every edge
    def __init__(self):
        self.ended = np.zeros(LANES, dtype=bool)
        self.held = np.zeros(LANES, dtype=np.uint8)
        self.moved = np.zeros(LANES, dtype=bool)
        self.owner = [""] * LANES

    def check(self, statuses):
        self.moved |= self.ended & (np.atleast_2d(statuses) != self.held).any(axis=0)

    def release(self, lane):
        if self.moved[lane] and self.owner[lane] in RECORDS:
            RECORDS[self.owner[lane]].problems.append("outputs moved after the search ended")
        self.ended[lane] = self.moved[lane] = False
        self.owner[lane] = ""


def read_log(path):
    """Status of every copy after every edge of the search, and the edges fed off plan."""
    changes = []
    unplanned = []
    stop = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            try:
                if words[0] == "stop" and len(words) == 2:
                    stop = int(words[1])
                elif words[0] == "unplanned" and len(words) == 3:
                    unplanned.append((int(words[1]), int(words[2], 16)))
                elif len(words) == 2 and not any(digit in "xXzZ" for digit in words[1]):
                    changes.append((int(words[0]), int(words[1], 16)))
                elif len(words) == 2:
                    raise AssertionError(f"status holds unknown bits after edge {words[0]}: "
                                         f"{words[1]}")
                else:
                    raise ValueError
            except (IndexError, ValueError):
                raise AssertionError(f"unreadable line in {path.name}: {line.strip()}") from None
    if stop is None or not changes or changes[0][0] != 0:
        raise AssertionError(f"{path.name} holds no whole search")

    statuses = np.zeros((stop + 1, LANES), dtype=np.uint8)
    for (edge, value), (following, _) in zip(changes, changes[1:] + [(stop + 1, 0)]):
        if not edge < following <= stop + 1:
            raise AssertionError(f"{path.name}: edge {edge} out of order")
        statuses[edge:following] = np.frombuffer(value.to_bytes(LANES, "little"), dtype=np.uint8)
    return statuses, unplanned


async def run_round(dut, cases, lanes, feed, result, trace):
    count = len(cases)
    index = np.array([case.lane for case in cases])
    columns = np.array([CASES.index(case) for case in cases])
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

    # Search, played by cal_feed, which stops for a new plan wherever a copy leaves its own
    files = {name: Path(cocotb.plusargs[name]) for name in ("bits", "plan", "log")}
    planned = int(feed.planned[columns].min())
    feed.write_bits(files["bits"], columns, index, 1, planned)
    feed.write_plan(files["plan"], columns, index, int(dut.PLANS.value))
    dut.trim_mask.value = lane_bytes(index, 0x3F)
    dut.short_mask.value = lane_bytes(index, 0x40)
    dut.total_edges.value = TOTAL_CYCLES
    dut.hold_edges.value = HOLD_CYCLES
    dut.planned_edges.value = planned
    dut.play.value = 1
    while True:
        await RisingEdge(dut.waiting)
        if dut.stopped.value:
            break
        edge = int(dut.play_edge.value)
        planned = feed.replan(columns, read_status(dut)[index] & 63, edge)
        feed.write_bits(files["bits"], columns, index, edge + 1, planned)
        feed.write_plan(files["plan"], columns, index, int(dut.PLANS.value))
        dut.planned_edges.value = planned
        dut.waiting.value = 0
    dut.waiting.value = 0
    statuses, unplanned = read_log(files["log"])

    # The search loop's own end
    lanes.check(statuses)
    own = statuses[:, index]
    short = (own >> 6) & 1 == 1
    done = own >> 7 == 1
    ended = ~short.all(axis=0)
    end = np.where(ended, np.argmin(short, axis=0), -1)
    stop = len(statuses) - 1
    expected = end.max() + HOLD_CYCLES if ended.all() else TOTAL_CYCLES
    if stop != expected:
        raise AssertionError(f"cal_feed stopped after edge {stop}, the search after {expected}")

    # Outputs while searching and after
    edges = np.arange(stop + 1)[:, np.newaxis]
    running = edges < np.where(ended, end, stop + 1)
    done_early = (done & running).any(axis=0)
    held = own[np.maximum(end, 0), np.arange(count)]
    moved = ended & ((own != held) & (edges > end)).any(axis=0)
    lanes.ended[index[ended]] = True
    lanes.held[index[ended]] = held[ended]
    lanes.moved[index] |= moved
    codes = own & 63

    # Verdicts
    for number, case in enumerate(cases):
        record = RECORDS.setdefault(case.name, Record())
        lanes.owner[case.lane] = case.name
        column = columns[number]
        for edge, mask in unplanned:
            if mask >> 8 * case.lane & 63:
                record.problems.append(f"edge {edge} sampled a bit planned for another TRIM than "
                                       f"the {codes[edge - 1, number]} driven")
        if rose[number] != START_LATENCY:
            record.problems.append(f"CAL_SHORT rose {rose[number]} edges after CAL_START, "
                                   f"not {START_LATENCY}")
        if done_early[number]:
            record.problems.append("CAL_DONE high with CAL_SHORT")
        if end[number] < 0:
            record.problems.append(f"CAL_SHORT still high {TOTAL_CYCLES} edges after it rose")
            continue
        record.end = int(end[number])
        record.trim = int(held[number]) & 63
        record.outcome = "done" if held[number] >> 7 else "abort"
        record.residual_mv = case.offset_mv + float(case.parameters.shift_mv(record.trim))
        if record.outcome != case.expect:
            record.problems.append(f"search ended in {record.outcome}, expected {case.expect}")
        if record.outcome == "done" and abs(record.residual_mv) > LIMIT_MV:
            record.problems.append(f"residual {record.residual_mv:.3f} mV exceeds {LIMIT_MV} mV")
        if record.outcome == "abort" and record.trim != MID_CODE:
            record.problems.append(f"TRIM is {record.trim} after the abort, not {MID_CODE}")

        # Twin, edge by edge
        record.twin_end = int(result.cycles[column])
        record.twin_outcome = "done" if result.done[column] else "abort"
        length = min(record.end, record.twin_end) + 1
        differ = np.flatnonzero(codes[:length, number] != trace[:length, column])
        record.mismatches = int(differ.size)
        if (record.end, record.outcome) != (record.twin_end, record.twin_outcome):
            record.problems.append(f"logic: {record.outcome} at edge {record.end}, "
                                   f"twin: {record.twin_outcome} at edge {record.twin_end}")
        if differ.size:
            first = int(differ[0])
            record.problems.append(
                f"TRIM differs from the twin at {differ.size} edges, first after edge {first} "
                f"(logic {codes[first, number]}, twin {trace[first, column]})")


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
    if int(dut.EDGES.value) != LAST_EDGE:
        raise AssertionError(f"cal_feed holds bits for {int(dut.EDGES.value)} edges, not {LAST_EDGE}")
    lanes = Lanes()
    feed = Feed(CASES)
    result, trace = feed.run_twin()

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
            await run_round(dut, cases, lanes, feed, result, trace)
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

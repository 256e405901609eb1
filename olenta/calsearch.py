from dataclasses import dataclass

import numpy as np

SETTLE_CYCLES = 256
WAIT_CYCLES = 64
WINDOW_CYCLES = 32768
STEP_CYCLES = WAIT_CYCLES + WINDOW_CYCLES
RUN_LIMIT = 64
MID_CODE = 32
TOP_CODE = 63
BITS = 6
TOTAL_CYCLES = SETTLE_CYCLES + (BITS + 1) * STEP_CYCLES


@dataclass
class SearchResult:
    trim: np.ndarray      # final code of each lane, 32 after an abort
    done: np.ndarray      # True where CAL_DONE rose, False where the search aborted
    cycles: np.ndarray    # edge at which CAL_SHORT fell, counted from the edge at which it rose


def search(step, lanes):
    """Run olenta_cal's search on every lane at once, edge by edge.

    Edge 0 is the clock edge at which CAL_SHORT rises. At edge n the logic samples
    step(trim), where trim is the code that it has driven since edge n - 1, then updates
    trim as olenta_cal does at that edge. step must not keep or change the array it gets.
    """
    trim = np.full(lanes, MID_CODE, dtype=np.int64)
    active = np.ones(lanes, dtype=bool)
    done = np.zeros(lanes, dtype=bool)
    cycles = np.zeros(lanes, dtype=np.int64)
    last_code = trim.copy()
    last_magnitude = np.zeros(lanes, dtype=np.int64)
    edge = 0

    # SETTLE
    for _ in range(SETTLE_CYCLES):
        edge += 1
        step(trim)

    # SEARCH, SIX BITS AND THE NEIGHBOUR
    for index in range(BITS + 1):
        for _ in range(WAIT_CYCLES):
            edge += 1
            step(trim)

        total = np.zeros(lanes, dtype=np.int64)
        run = np.zeros(lanes, dtype=np.int64)
        last = np.zeros(lanes, dtype=np.int64)
        for _ in range(WINDOW_CYCLES):
            edge += 1
            bits = np.asarray(step(trim), dtype=np.int64)
            total += bits
            run = run * (bits == last) + 1
            last = bits
            stuck = (run == RUN_LIMIT) & active
            if stuck.any():
                trim[stuck] = MID_CODE
                cycles[stuck] = edge
                active &= ~stuck
                if not active.any():
                    return SearchResult(trim=trim, done=done, cycles=cycles)

        # Window end
        magnitude = np.abs(total)
        equal = (magnitude == WINDOW_CYCLES) & active
        trim[equal] = MID_CODE
        cycles[equal] = edge
        active &= ~equal

        high = total > 0
        if index < BITS - 1:
            test_bit = 1 << (BITS - 1 - index)
            trial = np.where(high, trim & ~test_bit, trim) | (test_bit >> 1)
        elif index == BITS - 1:
            last_code = trim.copy()
            last_magnitude = magnitude
            trial = np.where(high, trim - 1, np.minimum(trim + 1, TOP_CODE))
        else:
            trial = np.where(magnitude < last_magnitude, trim, last_code)
            done[active] = True
            cycles[active] = edge
        trim = np.where(active, trial, trim)
        if index == BITS:
            active[:] = False
        if not active.any():
            break

    return SearchResult(trim=trim, done=done, cycles=cycles)

import csv
import os
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, replace
from pathlib import Path

from olenta.calsearch import TOTAL_CYCLES

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "olenta_cal.sv", ROOT / "rtl" / "tb" / "cal_lanes.sv",
           ROOT / "rtl" / "tb" / "cal_feed.sv"]
TESTS = ROOT / "rtl" / "tb"
CASE_FILE = ROOT / "tests" / "cases" / "cal_cases.toml"
SIMULATOR_SEED = 1
NEVER = 1 << 40
HOLD_CYCLES = 32
LAST_EDGE = TOTAL_CYCLES + HOLD_CYCLES  # the last edge whose bit a search can sample
COLUMNS = ["case", "weights", "expected", "outcome", "end_edge", "trim", "offset_mv", "residual_mv",
           "twin_outcome", "twin_end_edge", "twin_mismatches", "result"]


@dataclass
class Case:
    name: str
    code: int
    fraction: float
    expect: str
    offset_mv: float
    parameters: object = None
    weights: str = "binary"
    stuck_edge: int = NEVER
    stuck_value: int = 0
    after: str = ""
    lane: int = 0
    round: int = 0
    listed_miss: str = ""


def placed_offset(parameters, entry):
    # fraction moves the offset from its code in LSBs, between moves it that share of the
    # way to the next code's shift, which is the step at a carry.
    code = entry["code"]
    offset_mv = -parameters.shift_mv(code) + entry.get("fraction", 0.0) * parameters.trim_mv[0]
    if "between" in entry:
        step_mv = parameters.shift_mv(code + 1) - parameters.shift_mv(code)
        offset_mv = offset_mv - entry["between"] * step_mv
    return float(offset_mv)


def load_cases(path, parameters):
    """Seed and cases of the case file, each placed on its copy of the logic and its round."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    weights = {"binary": parameters}
    for name, values in table.get("weights", {}).items():
        if name in weights or len(values) != 6:
            raise ValueError(f"weights {name}: repeated name or not six bits")
        weights[name] = replace(parameters, trim_mv=tuple(float(value) for value in values))
    cases = []
    lanes = {}
    for entry in table["case"]:
        name = entry.get("weights", "binary")
        if name not in weights:
            raise ValueError(f"case {entry['name']}: no weights named {name}")
        case = Case(name=entry["name"], code=entry["code"], fraction=entry.get("fraction", 0.0),
                    expect=entry["expect"], offset_mv=placed_offset(weights[name], entry),
                    parameters=weights[name], weights=name,
                    stuck_edge=entry.get("stuck_edge", NEVER),
                    stuck_value=entry.get("stuck_value", 0), after=entry.get("after", ""),
                    listed_miss=entry.get("listed_miss", ""))
        if case.expect not in ("done", "abort") or case.name in lanes:
            raise ValueError(f"case {case.name}: bad expect or repeated name")
        if "between" in entry and not 0 <= case.code < 63:
            raise ValueError(f"case {case.name}: between needs a code below 63")
        if case.after:
            first = next((c for c in cases if c.name == case.after and c.round == 0), None)
            if first is None or any(c.after == case.after for c in cases):
                raise ValueError(f"case {case.name}: after names no unused first-round case")
            case.lane, case.round = first.lane, 1
        else:
            case.lane = sum(1 for c in cases if c.round == 0)
        lanes[case.name] = case.lane
        cases.append(case)
    return table["seed"], cases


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

    from olenta.model import Parameters

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cal_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    results_xml = folder / "results.xml"
    results_csv = folder / "cal_results.csv"
    feed_files = {name: folder / f"cal_{name}.txt" for name in ("bits", "plan", "log")}
    for stale in (results_xml, results_csv, *feed_files.values()):
        stale.unlink(missing_ok=True)
    _, cases = load_cases(CASE_FILE, Parameters())
    lanes = sum(1 for case in cases if case.round == 0)
    names = ["simulation"] + [case.name for case in cases]

    # The simulator's Python takes its module path from ours
    for path in (str(TESTS), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    start = time.perf_counter()
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="cal_feed", build_dir=folder / "sim_build",
                     parameters={"LANES": lanes, "EDGES": LAST_EDGE}, timescale=("1ns", "1ps"),
                     always=True)
        runner.test(test_module="cal_bench", hdl_toplevel="cal_feed", test_dir=folder,
                    build_dir=folder / "sim_build", results_xml=str(results_xml),
                    seed=SIMULATOR_SEED,
                    plusargs=[f"+{name}={path}" for name, path in feed_files.items()],
                    extra_env={"OLENTA_CAL_CASES": str(CASE_FILE),
                               "OLENTA_CAL_RESULTS": str(results_csv)})
    except (SystemExit, Exception) as error:
        print(f"cal_bench: the simulation did not run to its end ({error!r})", file=sys.stderr)
        return 1
    seconds = time.perf_counter() - start

    if not results_xml.is_file():
        print(f"cal_bench: no JUnit results in {results_xml}", file=sys.stderr)
        return 1
    try:
        ran, failed = junit_results(results_xml)
    except ElementTree.ParseError as error:
        print(f"cal_bench: unreadable JUnit results ({error})", file=sys.stderr)
        return 1
    if not ran:
        print("cal_bench: the JUnit results hold no test", file=sys.stderr)
        return 1

    # A case missing from the results counts as failed, and so does any test not in the list
    misses = [name for name in names if name in failed or name not in ran]
    misses += [name for name in failed if name not in names]

    rows = []
    if results_csv.is_file():
        with open(results_csv, newline="") as handle:
            rows = list(csv.reader(handle))
    print(" ".join(COLUMNS))
    for row in rows:
        print(" ".join(value or "-" for value in row))
    # A listed miss is run and printed, and only an unlisted one counts as a failure
    listed = {case.name: case.listed_miss for case in cases if case.listed_miss}
    for name in misses:
        state = 'did not run' if name not in ran else 'failed'
        if name in listed:
            print(f"listed miss: {name} ({state}; {listed[name]})")
        else:
            print(f"miss: {name} ({state})")
    for name in listed:
        if name not in misses:
            print(f"listed miss passes now: {name}")
    failures = [name for name in misses if name not in listed]
    print(f"{len(cases)} cases on {lanes} copies of the logic, {seconds:.0f} s")
    print(f"listed_misses = {len(misses) - len(failures)}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

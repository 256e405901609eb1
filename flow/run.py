#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "flow" / "config.mk"
SLACK_SCRIPT = PROJECT / "flow" / "slack.tcl"
CORNERS = ("slow", "fast")
DESIGN = "olenta_digital"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def make(work, log, *targets):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "FLOW_VARIANT=base", *targets]
    # The stock flow's steps must run one after another, so a caller's make flags (a -j and
    # its job server, from make test) are not passed on.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["TMPDIR"] = "/tmp"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"make {' '.join(targets)} exited with {result.returncode}, log in {log}")
    return log.read_text(errors="replace")


def route_violations(work):
    report = work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.json"
    if not report.is_file():
        fail(f"missing {report}")
    value = json.loads(report.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        fail(f"no integer detailedroute__route__drc_errors in {report}")
    return value


def corner_slacks(text):
    # slack_only prints a header, a rule and one line for each path group
    slacks = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        match = re.fullmatch(r"corner_slack (slow|fast) (setup|hold)", line.strip())
        if match:
            current = match.groups()
            slacks[current] = []
        elif current is None or not fields or fields[:2] == ["Group", "Slack"] or line.startswith("---"):
            continue
        elif len(fields) == 2 and re.fullmatch(r"-?\d+(\.\d+)?", fields[1]):
            slacks[current].append(float(fields[1]))
        elif len(fields) == 2 or not slacks[current]:
            fail(f"unparsed slack line for {' '.join(current)}: {line.strip()}")
        else:
            current = None
    return {key: min(values) for key, values in slacks.items() if values}


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else PROJECT / "build"
    work = base / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # FLOW
    make(work, work / "flow.log", "finish")
    results = work / "results" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"missing {results / name}")
    violations = route_violations(work)

    # SLACK
    text = make(work, work / "slack.log", "run", f"RUN_SCRIPT={SLACK_SCRIPT}")
    slacks = corner_slacks(text)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                fail(f"no {check} slack at corner {corner} in {work / 'slack.log'}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.2f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.2f}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.2f}")


if __name__ == "__main__":
    main()

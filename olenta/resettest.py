import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "olenta_cal.sv", ROOT / "rtl" / "olenta_dec.sv", ROOT / "rtl" / "olenta_digital.sv",
           ROOT / "rtl" / "tb" / "reset_test.sv"]
FIGURES = ("samples", "unknown_outputs", "unknown_state")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(1ps\)$")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset_test"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    image.unlink(missing_ok=True)

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_test",
                            "-o", str(image)] + [str(path) for path in SOURCES],
                           capture_output=True, text=True)
    if build.returncode or build.stdout or build.stderr:
        print(build.stdout + build.stderr, file=sys.stderr)
        print("reset_test: Icarus did not build the testbench cleanly", file=sys.stderr)
        return 1

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode or run.stderr:
        print(run.stdout + run.stderr, file=sys.stderr)
        print("reset_test: the simulation failed", file=sys.stderr)
        return 1

    figures = {}
    finished = False
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = int(match.group(2))
        elif FINISH.match(line):
            finished = True
        else:
            print(f"reset_test: unexpected line: {line}", file=sys.stderr)
            return 1
    missing = [name for name in FIGURES if name not in figures]
    if missing or not finished or figures["samples"] == 0:
        print(f"reset_test: incomplete run (missing {missing}, finished {finished})", file=sys.stderr)
        return 1

    print(f"samples = {figures['samples']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"unknown_state = {figures['unknown_state']}")

    # An unreset register is hidden from the outputs by a default arm, so it fails the run
    if figures["unknown_state"]:
        print("reset_test: registers unknown at the first edge after reset", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

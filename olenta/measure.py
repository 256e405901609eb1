import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from olenta import dec
from olenta.bitstream import sample_bits
from olenta.decimate import density
from olenta.sinefit import amplitude_error_pct
from olenta.sndr import sndr

FULL_SCALE = 0.9  # V differential, VREFP - VREFN
ROOT = Path(__file__).resolve().parent.parent
DECIMATOR = [ROOT / "rtl" / "olenta_dec.sv", ROOT / "rtl" / "tb" / "dec_measure.sv"]
WORD_LINE = re.compile(r"^word (\d+) (\d+)$")
CLOCKS_LINE = re.compile(r"^clocks (\d+)$")
FINISH_LINE = re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$")


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m olenta.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("file", help="wrdata output holding time and v(bs)")
    common.add_argument("--vdd", type=float, required=True, help="supply, V")
    common.add_argument("--fs", type=float, default=1e6, help="clock, Hz")
    common.add_argument("--t0", type=float, required=True, help="first CLK rising edge sampled, s")

    dc = commands.add_parser("dc", parents=[common], help="DC bitstream density")
    dc.add_argument("--u", type=float, required=True, help="input, V differential")
    dc.add_argument("--skip", type=int, default=50, help="cycles left out at the start")
    dc.add_argument("--length", type=int, default=150, help="cycles in the sinc3 window")

    sine = commands.add_parser("sine", parents=[common], help="slow sine amplitude")
    sine.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    sine.add_argument("--amp", type=float, required=True, help="input amplitude, V peak differential")
    sine.add_argument("--cycles", type=int, required=True, help="cycles in the record")

    sndr_command = commands.add_parser("sndr", parents=[common], help="SNDR of a sine record")
    sndr_command.add_argument("--fin", type=float, required=True, help="input frequency, Hz")
    sndr_command.add_argument("--cycles", type=int, required=True, help="cycles in the record")
    sndr_command.add_argument("--band", type=float, default=1e3, help="signal band, Hz")

    decimate = commands.add_parser("decimate", help="valid words of olenta_dec on a file of bits")
    decimate.add_argument("file", help="one bit a line, 0 or 1, from the first clock after reset")
    decimate.add_argument("--ratio", type=int, required=True, help="R, 64, 128, 256 or 512")

    return parser.parse_args(argv)


def read_bits(path):
    # A newline after the last bit is allowed, any other empty line is not
    with open(path) as handle:
        lines = handle.read().split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines:
        raise ValueError(f"{path} holds no bits")
    for number, line in enumerate(lines, 1):
        if line not in ("0", "1"):
            raise ValueError(f"{path} line {number}: {line!r} is not 0 or 1")
    return [int(line) for line in lines]


def rtl_words(bits, ratio):
    """Valid words of rtl/olenta_dec.sv in Icarus, bits[0] sampled at the first clock after reset."""
    code = dec.code(ratio)
    count = len(bits)
    expected = count // ratio - dec.STARTUP
    if expected < 1:
        raise ValueError(f"{count} bits hold no valid word at R = {ratio}, which needs "
                         f"{(dec.STARTUP + 1) * ratio}")

    with tempfile.TemporaryDirectory(prefix="olenta_decimate_") as folder:
        work = Path(folder)
        (work / "bits.txt").write_text("".join(f"{bit}\n" for bit in bits))
        image = work / "dec_measure.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "dec_measure",
                                f"-Pdec_measure.BITS={count}", "-o", str(image)]
                               + [str(path) for path in DECIMATOR],
                               capture_output=True, text=True)
        if build.returncode or build.stdout or build.stderr:
            raise RuntimeError(f"Icarus did not build the decimator cleanly: {build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image), f"+bits={work / 'bits.txt'}", f"+ratio={code}"],
                             capture_output=True, text=True)
    if run.returncode or run.stderr:
        raise RuntimeError(f"the simulation failed: {run.stdout}{run.stderr}")

    # Every line is a word, the clock count or the finish, and nothing may be missing
    clocks = []
    words = []
    played = None
    finished = False
    for line in run.stdout.splitlines():
        if match := WORD_LINE.match(line):
            clocks.append(int(match.group(1)))
            words.append(int(match.group(2)))
        elif match := CLOCKS_LINE.match(line):
            played = int(match.group(1))
        elif FINISH_LINE.match(line):
            finished = True
        else:
            raise RuntimeError(f"unexpected simulator line: {line}")
    if played != count or not finished:
        raise RuntimeError(f"the simulation stopped early ({played} of {count} clocks)")
    instants = [ratio * instant for instant in range(dec.STARTUP + 1, count // ratio + 1)]
    if clocks != instants:
        raise RuntimeError(f"valid at clocks {clocks[:5]}..., expected every {ratio} from {instants[0]}")
    if any(word > ratio**3 for word in words):
        raise RuntimeError(f"a word exceeds R^3 = {ratio**3}")
    return words


def main(argv=None):
    args = parse(argv)
    try:
        if args.command == "decimate":
            words = rtl_words(read_bits(args.file), args.ratio)
            lines = [str(word) for word in words]
        elif args.command == "dc":
            bits = sample_bits(args.file, args.vdd, args.fs, args.t0, args.skip + args.length)
            value = density(bits, args.skip, args.length)
            lines = [f"density = {value:.6f}",
                     f"error_pct = {100 * abs(value - args.u / FULL_SCALE):.6f}"]
        elif args.command == "sine":
            bits = sample_bits(args.file, args.vdd, args.fs, args.t0, args.cycles)
            error = amplitude_error_pct(bits, args.fs, args.fin, args.amp / FULL_SCALE)
            lines = [f"amplitude_error_pct = {error:.6f}"]
        else:
            bits = sample_bits(args.file, args.vdd, args.fs, args.t0, args.cycles)
            try:
                result = sndr(bits, args.fs, args.fin, args.band)
            except ValueError as error:
                raise ValueError(f"{args.file}: {error}") from None
            lines = [f"sndr_db = {result.sndr_db:.3f}",
                     f"signal_dbfs = {result.signal_dbfs:.3f}",
                     f"noise_dbfs = {result.noise_dbfs:.3f}",
                     f"in_phase = {result.in_phase:.6f}",
                     f"quadrature = {result.quadrature:.6f}",
                     f"dc_density = {result.dc:.6f}"]
    except (OSError, ValueError, RuntimeError) as error:
        print(f"olenta.measure {args.command}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

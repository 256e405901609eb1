import argparse
import sys

from olenta.bitstream import sample_bits
from olenta.decimate import density
from olenta.sinefit import amplitude_error_pct
from olenta.sndr import sndr

FULL_SCALE = 0.9  # V differential, VREFP - VREFN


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

    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        if args.command == "dc":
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
    except (OSError, ValueError) as error:
        print(f"olenta.measure {args.command}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

from .procedure import TARGET_MHZ, TrimError, choose_codes_from_file


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Pick the capacitor and tail trim codes from tester readings.",
    )
    parser.add_argument("readings", help="CSV file with the header kind,code,value")
    parser.add_argument("--target-ma", type=float, required=True, help="target supply current in mA")
    parser.add_argument(
        "--target-mhz", type=float, default=TARGET_MHZ, help=f"target frequency in MHz (default {TARGET_MHZ:g})"
    )
    arguments = parser.parse_args(argv)

    try:
        result = choose_codes_from_file(arguments.readings, arguments.target_ma, arguments.target_mhz)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2

    print(f"cap_code = {result.cap_code}")
    print(f"tail_code = {result.tail_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

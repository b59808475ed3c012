# Layout command line

import argparse
import sys

from manystage import sizing
from manystage.errors import InputError
from manystage.layout import build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m manystage.layout", description="Draw the layout of a cell.")
    parser.add_argument("cell", help="cell name, for example doubler_stage")
    parser.add_argument("--sizing", default=str(sizing.DEFAULT_PATH), help="sizing file (default %(default)s)")
    parser.add_argument("--out", default="build/gds", help="output folder (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        path = build(args.cell, sizing.load(args.sizing), args.out)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

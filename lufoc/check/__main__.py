"""Layout check command"""

import argparse
import pathlib
import sys
import traceback

from lufoc.check.rules import CheckError, check


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lufoc.check",
                                     description="Check the matched groups of a cell's GDS against its match.toml.")
    parser.add_argument("cell", help="top cell of the GDS")
    parser.add_argument("--gds", type=pathlib.Path, required=True, help="built GDS of the cell")
    parser.add_argument("--match", type=pathlib.Path, required=True, help="the cell's match.toml")
    parser.add_argument("--work", type=pathlib.Path, help="folder for Magic's files, kept after the run")
    arguments = parser.parse_args(argv)
    try:
        report = check(arguments.cell, arguments.gds, arguments.match, arguments.work)
    except CheckError as error:
        print(f"check: {arguments.cell} ERROR: {error}", file=sys.stderr, flush=True)
        return 2

    # Report a crash as an error too, since Python's own status of 1 would read as a failed group
    except Exception:
        traceback.print_exc()
        print(f"check: {arguments.cell} ERROR: the check crashed", file=sys.stderr, flush=True)
        return 2
    for line in report.lines():
        print(line, flush=True)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

from . import build as builder
from .cells import CELLS
from .devices import DeviceError
from .frame import RuleError
from .layout import LayoutError


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["characterise"]:
        from . import characterise
        return characterise.main(argv[1:])
    if argv[:1] == ["datasheets"]:
        from . import datasheets
        return datasheets.main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m sera")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="layouts, netlists and views under build/")
    commands.add_parser("characterise", help="Liberty from ngspice runs on the extracted netlists (--help)")
    commands.add_parser("datasheets", help="one page a cell in doc/datasheets, from the Liberty, LEF and GDS (--help)")
    make.add_argument("cells", nargs="*", help=f"cells to build (default: {' '.join(CELLS)})")
    make.add_argument("--out", default="build")
    make.add_argument("--pitch", type=float, help="slice pitch in um, a multiple of the 1.44 um site")
    make.add_argument("--drive", type=int, default=1)
    make.add_argument("--fingers", type=int)
    make.add_argument("--publish", metavar="FOLDER", help="also copy the views into FOLDER (cells/)")
    args = parser.parse_args(argv)
    try:
        builder.build(args.cells, args.out, args.pitch, args.drive, args.fingers, args.publish)
    except (builder.BuildError, LayoutError, DeviceError, RuleError, ValueError) as error:
        print(f"sera: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# __main__.py
# Command line entry of the layout generator
# ----------------------------------------------------------------------------

import argparse
import sys

from . import DEFAULT_SIZING, LayoutError, build

EXIT_ERROR = 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odela.layout",
                                     description="Draw the FIA comparator layout with Magic.")
    parser.add_argument("build_dir", help="folder for the .tcl, .mag, .gds and .lef")
    parser.add_argument("--sizing", default=DEFAULT_SIZING, help="sizing TOML")
    arguments = parser.parse_args(argv)
    try:
        result = build(arguments.build_dir, arguments.sizing)
    except LayoutError as error:
        print(f"odela layout: error: {error}", file=sys.stderr)
        return EXIT_ERROR
    print(f"odela layout: wrote {result['gds']} and {result['lef']}, "
          f"{result['width_um']:.2f} x {result['height_um']:.2f} um ({result['area_um2']:.1f} um^2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

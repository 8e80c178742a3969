# ----------------------------------------------------------------------------
# cli.py
# Command line of odela
# ----------------------------------------------------------------------------

import argparse
import importlib
import importlib.util
import os
import sys
from pathlib import Path

from odela import kit, model, netlist
from odela.kit import OdelaError

EXIT_ERROR = 2


class Parser(argparse.ArgumentParser):
    """Reports usage errors as one line, like every other bad input."""

    def error(self, message):
        raise OdelaError(message)


def _positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}")
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {value}")
    return value


def _positive_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not value > 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text}")
    return value


def _common(parser):
    parser.add_argument("--jobs", type=_positive_int, default=os.cpu_count() or 1,
                        help="parallel runs (default: every core)")
    parser.add_argument("--seed", type=int, default=1, help="random seed")
    parser.add_argument("--kit", default=kit.KIT_NAME, help="PDK variant")


# ---------------------------------------------------------------- netlist

def run_netlist(arguments):
    kit.check_kit(arguments.kit)
    path = netlist.build(arguments.sizing, arguments.out)
    print(path)
    return 0


# ---------------------------------------------------------------- layout

def run_layout(arguments):
    kit.check_kit(arguments.kit)
    sizing    = netlist.load_sizing(arguments.sizing)
    committed = netlist.ROOT / netlist.SIZING
    if not arguments.force and sizing != netlist.load_sizing(committed):
        raise OdelaError(f"{arguments.sizing} differs from the committed "
                         f"{netlist.SIZING}, use --force to lay it out anyway")
    netlist.check_sizing(sizing, arguments.sizing)

    # The layout generator is imported here so that the other commands
    # work while it is absent.
    if importlib.util.find_spec("odela.layout") is None:
        raise OdelaError("the layout generator odela.layout is not installed")
    layout = importlib.import_module("odela.layout")
    if not hasattr(layout, "build"):
        raise OdelaError("odela.layout has no build()")
    layout.build(Path(arguments.build_dir), Path(arguments.sizing))
    return 0


# ---------------------------------------------------------------- model

def _rows(figures):
    noise, offset, node = figures["noise"], figures["offset"], figures["cx"]
    flow = figures["integration"]
    rows = [
        ("Cres",                     figures["cres"] * 1e15,      "fF"),
        ("Cx",                       node["cx"] * 1e15,           "fF"),
        ("Cs",                       node["cs"] * 1e15,           "fF"),
        ("Cx parasitic",             node["parasitic"] * 1e15,    "fF"),
        ("Cx total",                 node["total"] * 1e15,        "fF"),
        ("stop at start",            figures["stop"],             "V"),
        ("sbot at start",            figures["sbot"],             "V"),
        ("FIA current I0",           figures["i0"] * 1e6,         "uA"),
        ("source droop dVs",         figures["dvs"] * 1e3,        "mV"),
        ("gain A_V",                 figures["gain"],             ""),
        ("reservoir after sharing",  flow["res_shared"],          "V"),
        ("domain at T_int",          flow["domain"],              "V"),
        ("switch drop at T_int",     flow["switch_drop"] * 1e3,   "mV"),
        ("integrated gain at T_int", flow["gain"],                ""),
        ("noise FIA",                noise["fia"] * 1e6,          "uV"),
        ("noise reset",              noise["reset"] * 1e6,        "uV"),
        ("noise latch",              noise["latch"] * 1e6,        "uV"),
        ("noise total",              noise["total"] * 1e6,        "uV"),
        ("offset sigma FIA",         offset["fia"] * 1e3,         "mV"),
        ("offset sigma latch",       offset["latch"] * 1e3,       "mV"),
        ("offset sigma total",       offset["total"] * 1e3,       "mV"),
        ("energy",                   figures["energy"] * 1e12,    "pJ"),
        ("delay",                    figures["delay"] * 1e9,      "ns"),
        ("area",                     figures["area"] * 1e12,      "um^2"),
    ]
    for side, level in figures["reset"].items():
        rows.append((f"reset level {side}", level, "V"))
    for vcm, entry in figures["region"].items():
        for device, margin in (("nmos", "vds_n"), ("pmos", "vsd_p")):
            state = "saturated" if entry[device] else "triode"
            rows.append((f"{device.upper()} at i-Vcm {vcm:.1f} V",
                         f"{state} ({'Vds' if device == 'nmos' else 'Vsd'} "
                         f"{entry[margin]:.3f} V)", ""))
    return rows


def run_model(arguments):
    kit.check_kit(arguments.kit)
    sizing  = netlist.check_sizing(netlist.load_sizing(arguments.sizing),
                                   arguments.sizing)
    given   = model.conditions(corner=arguments.corner, vdd=arguments.vdd)
    figures = model.evaluate(sizing, given)

    print(f"hand model of {arguments.sizing} at {arguments.corner}, "
          f"{arguments.vdd:g} V, {given['temperature']:g} C, "
          f"i-Vcm {given['vcm']:g} V")
    rows  = _rows(figures)
    width = max(len(name) for name, _, _ in rows)
    for name, value, unit in rows:
        text = f"{value:>10.4g}" if isinstance(value, float) else f"  {value}"
        print(f"  {name:<{width}}  {text} {unit}".rstrip())
    return 0


# ---------------------------------------------------------------- parser

def parser():
    top = Parser(prog="odela", description="FIA comparator sizing tool")
    commands = top.add_subparsers(dest="command", metavar="COMMAND",
                                  parser_class=Parser)
    commands.required = True

    build = commands.add_parser("netlist", help="render the schematic netlist")
    build.add_argument("--sizing", default=str(netlist.SIZING))
    build.add_argument("--out", default=str(Path("build") / "fia"))
    _common(build)
    build.set_defaults(run=run_netlist)

    layout = commands.add_parser("layout", help="draw the layout")
    layout.add_argument("build_dir", metavar="BUILD_DIR")
    layout.add_argument("--sizing", default=str(netlist.SIZING))
    layout.add_argument("--force", action="store_true",
                        help="lay out a sizing other than the committed one")
    _common(layout)
    layout.set_defaults(run=run_layout)

    hand = commands.add_parser("model", help="print the hand model's figures")
    hand.add_argument("--sizing", default=str(netlist.SIZING))
    hand.add_argument("--corner", default="tt", choices=kit.CORNERS)
    hand.add_argument("--vdd", type=_positive_float, default=1.2)
    _common(hand)
    hand.set_defaults(run=run_model)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        return arguments.run(arguments)
    except OdelaError as error:
        message = " ".join(str(error).split())
        print(f"odela: error: {message}", file=sys.stderr)
        return EXIT_ERROR
    except BrokenPipeError:
        # A reader such as head closed the pipe early. Point stdout at
        # /dev/null so that the interpreter's final flush stays quiet.
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1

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

from odela import kit, lut, measure, model, netlist, spice
from odela.kit import OdelaError

EXIT_ERROR = 2


class Parser(argparse.ArgumentParser):
    """Reports usage errors as one line, like every other bad input."""

    def error(self, message):
        raise OdelaError(message)


def _integer(least):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not an integer: {text!r}")
        if value < least:
            raise argparse.ArgumentTypeError(f"must be at least {least}: {value}")
        return value
    return parse


def _positive_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not value > 0:
        raise argparse.ArgumentTypeError(f"must be positive: {text}")
    return value


def _common(parser):
    parser.add_argument("--jobs", type=_integer(1), default=os.cpu_count() or 1,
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
    noise, offset, flow = figures["noise"], figures["offset"], figures["integration"]
    latch = figures["latch"]
    rows = [
        ("Cres",                       figures["cres"] * 1e15,      "fF"),
        ("Cx total (XN node)",         figures["cx"] * 1e15,        "fF"),
        ("stop at the end of reset",   flow["stop_reset"],          "V"),
        ("sbot at the end of reset",   flow["sbot_reset"],          "V"),
        ("latch enable after CLK",     flow["t_int"] * 1e9,         "ns"),
        ("reservoir at T_int",         flow["res"],                 "V"),
        ("domain stop - sbot at T_int", flow["domain"],             "V"),
        ("switch drop at T_int",       flow["switch_drop"] * 1e3,   "mV"),
        ("output common mode at T_int", flow["xcm"],                "V"),
        ("FIA current at T_int",       flow["current"] * 1e6,       "uA"),
        ("gm/ID NMOS at T_int",        flow["gm_id_n"],             "1/V"),
        ("gm/ID PMOS at T_int",        flow["gm_id_p"],             "1/V"),
        ("source droop dVs",           figures["dvs"] * 1e3,        "mV"),
        ("gain at T_int",              figures["gain"],             ""),
        ("weak-inversion gain",        figures["gain_weak"],        ""),
        ("noise FIA",                  noise["fia"] * 1e6,          "uV"),
        ("noise reset",                noise["reset"] * 1e6,        "uV"),
        ("latch gm of the cross pair", latch["gm_cross"] * 1e6,     "uS"),
        ("latch node capacitance",     latch["capacitance"] * 1e15, "fF"),
        ("latch tau",                  figures["tau_latch"] * 1e12, "ps"),
        ("latch input gm",             latch["gm_input"] * 1e6,     "uS"),
        ("latch noise at its input",   figures["latch_input_noise"] * 1e3, "mV"),
        ("noise latch",                noise["latch"] * 1e6,        "uV"),
        ("noise total",                noise["total"] * 1e6,        "uV"),
        ("offset sigma FIA",           offset["fia"] * 1e3,         "mV"),
        ("offset sigma latch",         offset["latch"] * 1e3,       "mV"),
        ("offset sigma total",         offset["total"] * 1e3,       "mV"),
        ("energy",                     figures["energy"] * 1e12,    "pJ"),
        ("delay",                      figures["delay"] * 1e9,      "ns"),
        ("area",                       figures["area"] * 1e12,      "um^2"),
    ]
    for vcm, entry in figures["region"].items():
        for device in ("nmos", "pmos"):
            state = "saturated" if entry[device] else "not saturated"
            rows.append((f"{device.upper()} at i-Vcm {vcm:.1f} V", state, ""))
        rows.append((f"gain at i-Vcm {vcm:.1f} V", entry["gain"], ""))
    return rows


def run_model(arguments):
    kit.check_kit(arguments.kit)
    sizing  = netlist.check_sizing(netlist.load_sizing(arguments.sizing),
                                   arguments.sizing)
    given   = model.conditions(corner=arguments.corner, vdd=arguments.vdd,
                               vcm=arguments.vcm)
    figures = model.evaluate(sizing, given, arguments.lut)

    print(f"hand model of {arguments.sizing} at {arguments.corner}, "
          f"{arguments.vdd:g} V, {given['temperature']:g} C, "
          f"i-Vcm {given['vcm']:g} V, tables {arguments.lut}")
    rows  = _rows(figures)
    width = max(len(name) for name, _, _ in rows)
    for name, value, unit in rows:
        text = f"{value:>10.4g}" if isinstance(value, float) else f"  {value}"
        print(f"  {name:<{width}}  {text} {unit}".rstrip())
    return 0


# ---------------------------------------------------------------- tables

def _number_list(label):
    def parse(text):
        try:
            return lut.parse_list(text, label)
        except OdelaError as error:
            raise argparse.ArgumentTypeError(str(error))
    return parse


def _name_list(label):
    def parse(text):
        names = [item.strip() for item in text.split(",")]
        if not text or "" in names:
            raise argparse.ArgumentTypeError(f"--{label} needs names separated by "
                                             f"commas, not {text!r}")
        return names
    return parse


def run_lut(arguments):
    kit.check_kit(arguments.kit)
    grid = lut.Grid(arguments.vdd, arguments.l, widths=arguments.w, step=arguments.step,
                    vsb=arguments.vsb, temperature=arguments.temp)
    for path in lut.run(arguments.devices, arguments.corners, grid, arguments.out,
                        arguments.jobs):
        print(path)
    return 0


# ---------------------------------------------------------------- measure

def run_measure(arguments):
    kit.check_kit(arguments.kit)
    corners = spice.select_corners(arguments.corners, arguments.vdd or ())
    params  = measure.parse_parameters(arguments.param)
    written = measure.measure(arguments.build_dir, arguments.benches, corners,
                              arguments.mc, arguments.seed, arguments.jobs,
                              netlist=arguments.netlist, params=params, out=arguments.out)
    for path in written:
        print(path)
    return 0


# ---------------------------------------------------------------- size

SIZED_CELLS = {"fia-comparator": "fia_comparator"}


def run_size(arguments):
    kit.check_kit(arguments.kit)
    if arguments.cell not in SIZED_CELLS:
        raise OdelaError(f"odela size knows the cells {', '.join(SIZED_CELLS)}, "
                         f"not {arguments.cell!r}")
    if arguments.trials > 0 and arguments.no_check:
        raise OdelaError("--no-check applies to --trials 0, because every trial is drawn")
    if arguments.trials == 0 and arguments.storage:
        raise OdelaError("--storage applies to a study, which --trials 0 does not run")
    from odela import size, spec, study

    specification = spec.load(arguments.spec)
    if specification.cell != SIZED_CELLS[arguments.cell]:
        raise OdelaError(f"{arguments.spec} sizes {specification.cell}, "
                         f"not {arguments.cell}")
    command = " ".join(["odela size", arguments.cell, "--spec", arguments.spec,
                        "--trials", str(arguments.trials), "--seed", str(arguments.seed)])
    if arguments.trials == 0:
        written = size.run(specification, arguments.out, arguments.seed, arguments.jobs,
                           arguments.lut, check=not arguments.no_check, command=command)
    else:
        size.require_tables(arguments.lut, size.processes(specification, study=True))
        written = study.run(specification, arguments.out, arguments.trials, arguments.seed,
                            arguments.jobs, arguments.storage, arguments.lut, command=command,
                            progress=lambda line: print(line, file=sys.stderr, flush=True))
    for path in written:
        print(path)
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

    tables = commands.add_parser("lut", help="sweep gm/ID, ft and noise tables")
    tables.add_argument("devices", metavar="DEVICE", nargs="+")
    tables.add_argument("--vdd", type=_positive_float, default=1.2,
                        help="top of the VGS and VDS sweeps in V (default 1.2)")
    tables.add_argument("--l", type=_number_list("l"), default=[0.35, 0.5, 1.0],
                        help="lengths in um (default 0.35,0.5,1.0)")
    tables.add_argument("--w", type=_number_list("w"), default=list(lut.DEFAULT_WIDTHS),
                        help="finger widths in um (default "
                             + ",".join(f"{width:g}" for width in lut.DEFAULT_WIDTHS) + ")")
    tables.add_argument("--vsb", type=_number_list("vsb"), default=list(lut.DEFAULT_VSB),
                        help="source-bulk voltages in V, positive for reverse bias")
    tables.add_argument("--step", type=_positive_float, default=lut.DEFAULT_STEP,
                        help="VGS and VDS step in V (default 0.025)")
    tables.add_argument("--temp", type=float, default=lut.DEFAULT_TEMP,
                        help="temperature in C (default 27)")
    tables.add_argument("--corners", type=_name_list("corners"), default=list(kit.CORNERS),
                        help="process corners (default tt,ss,ff,sf,fs)")
    tables.add_argument("--out", default=str(Path("build") / "lut"))
    _common(tables)
    tables.set_defaults(run=run_lut)

    bench = commands.add_parser("measure", help="run the full benches")
    bench.add_argument("build_dir", metavar="BUILD_DIR")
    bench.add_argument("--benches", type=_name_list("benches"), default=["offset"],
                       help="benches to run: offset, noise (default offset)")
    bench.add_argument("--corners", type=_name_list("corners"), default=["tt"],
                       help="corners of the specification (default tt)")
    bench.add_argument("--vdd", type=_number_list("vdd"), default=None,
                       help="add the corners of the specification at these supplies")
    bench.add_argument("--mc", type=_integer(0), default=30,
                       help="mismatch samples at each corner, 0 for none (default 30)")
    bench.add_argument("--netlist", default="extracted",
                       help="extracted, schematic or a path (default extracted)")
    bench.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                       help="set a bench parameter, such as cloadn=1a")
    bench.add_argument("--out", default=None,
                       help="folder of the tables (default BUILD_DIR/measure)")
    _common(bench)
    bench.set_defaults(run=run_measure)

    sizer = commands.add_parser("size", help="size a cell on the hand model and on "
                                             "simulated trials")
    sizer.add_argument("cell", metavar="CELL", help="fia-comparator")
    sizer.add_argument("--spec", default=str(Path("specs") / "comparator.toml"))
    sizer.add_argument("--trials", type=_integer(0), default=0,
                       help="trials the study holds when it ends, those of an earlier run "
                            "included (0: the hand model only)")
    sizer.add_argument("--out", default=str(Path("build") / "fia"))
    sizer.add_argument("--storage", default=None,
                       help="Optuna storage URL of the study (default sqlite in OUT/study.db)")
    sizer.add_argument("--lut", default=str(model.TABLES),
                       help="folder of the odela lut tables (default build/lut)")
    sizer.add_argument("--no-check", action="store_true",
                       help="leave out the layout, extraction and tran run of the start")
    _common(sizer)
    sizer.set_defaults(run=run_size)

    hand = commands.add_parser("model", help="print the hand model's figures")
    hand.add_argument("--sizing", default=str(netlist.SIZING))
    hand.add_argument("--corner", default="tt", choices=kit.CORNERS)
    hand.add_argument("--vdd", type=_positive_float, default=1.2)
    hand.add_argument("--vcm", type=_positive_float, default=0.6, help="i-Vcm in V")
    hand.add_argument("--lut", default=str(model.TABLES),
                      help="folder of the odela lut tables (default build/lut)")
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

import argparse
import sys

from .corners import CornerError, find_corner, fit_corners
from .design import DesignError, load_biquad, load_primitives
from .fit import FitError
from .model import ModelError
from .spice import SimulationError
from .kit import KitError, open_kit
from .netlist import NetlistError, netlist, wiring_capacitance
from .primitives import SizeError

TOP_CELLS = ["inv_pair", "mim_pair", "gmc_biquad"]


def _schematic(args):
    from .schematic import write_biquad_schematics, write_schematics

    open_kit(args.kit)
    primitives, biquad = load_primitives(args.primitives), load_biquad(args.design)
    for path in write_schematics(args.out, primitives) + write_biquad_schematics(args.out, biquad):
        print(path)


def _layout(args):
    from .layout import write_biquad, write_primitives

    kit = open_kit(args.kit)
    primitives, biquad = load_primitives(args.primitives), load_biquad(args.design)
    for path in write_primitives(args.out, primitives, kit) + [write_biquad(args.out, biquad, kit)]:
        print(path)


def _netlist(args):
    for path in netlist(args.schematics, args.out, args.cells or TOP_CELLS, open_kit(args.kit)):
        print(path)


def _fit(args):
    import time

    from .fit import fit_all

    design = load_biquad(args.design)
    units = sorted({(design.wn, design.wp, design.length_core), (design.wn, design.wp, design.length_control)})
    corners = [find_corner(name) for name in args.corners] if args.corners else fit_corners()
    start = time.monotonic()
    for path, seconds in fit_all(corners, units, args.out, args.work, args.samples, args.jobs):
        print(f"{path} ({seconds:.1f} s)")
    print(f"fit of {len(corners)} corners took {time.monotonic() - start:.1f} s on {args.jobs} workers")


def _wiring(args):
    for net, farad in sorted(wiring_capacitance(args.netlist, args.cell).items()):
        print(f"{net} = {farad * 1e15:.3f} fF")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["boundary"]:
        from .boundary import main as boundary_main

        try:
            return boundary_main(argv[1:])
        except (DesignError, CornerError, FitError, ModelError, NetlistError) as error:
            print(f"rubiq boundary: {error}", file=sys.stderr)
            return 2
        except SimulationError as error:
            print(f"rubiq boundary: simulation failed: {error}", file=sys.stderr)
            return 1

    parser = argparse.ArgumentParser(prog="rubiq", description="Sizing tool for inverter-only Gm-C filters.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, out, help_text in (
        ("schematic", _schematic, "build/xschem", "write xschem schematics and symbols"),
        ("layout", _layout, "build/gds", "write GDS layouts with klayout.db"),
    ):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--primitives", default="design/primitives.toml")
        command.add_argument("--design", default="design/gmc_biquad.toml")
        command.add_argument("--out", default=out)
        command.add_argument("--kit", default="ihp-sg13g2")
        command.set_defaults(run=run)

    command = commands.add_parser("netlist", help="netlist the top schematics with xschem")
    command.add_argument("cells", nargs="*")
    command.add_argument("--schematics", default="build/xschem")
    command.add_argument("--out", default="build/netlist")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("fit", help="fit the inverter model at every corner from ngspice runs")
    command.add_argument("corners", nargs="*", help="corner names (default: every corner of the specification and sf, fs)")
    command.add_argument("--design", default="design/gmc_biquad.toml")
    command.add_argument("--out", default="build/rubiq/fit")
    command.add_argument("--work", default="build/rubiq/fit/work")
    command.add_argument("--samples", type=int, default=30)
    command.add_argument("--jobs", type=int, default=2)
    command.set_defaults(run=_fit)

    commands.add_parser("boundary", help="stability-boundary bench (signoff runs it at each corner)", add_help=False)

    command = commands.add_parser("wiring", help="extracted wiring capacitance on each net")
    command.add_argument("netlist")
    command.add_argument("--cell", default="gmc_biquad")
    command.set_defaults(run=_wiring)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (DesignError, KitError, SizeError, NetlistError, CornerError, FitError, ModelError) as error:
        print(f"rubiq {args.command}: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"rubiq {args.command}: simulation failed: {error}", file=sys.stderr)
        return 1

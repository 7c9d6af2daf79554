import argparse
import sys

from .design import DesignError, load_biquad, load_primitives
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


def _wiring(args):
    for net, farad in sorted(wiring_capacitance(args.netlist, args.cell).items()):
        print(f"{net} = {farad * 1e15:.3f} fF")


def main(argv=None):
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

    command = commands.add_parser("wiring", help="extracted wiring capacitance on each net")
    command.add_argument("netlist")
    command.add_argument("--cell", default="gmc_biquad")
    command.set_defaults(run=_wiring)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError, SizeError, NetlistError) as error:
        print(f"rubiq {args.command}: {error}", file=sys.stderr)
        return 2
    return 0

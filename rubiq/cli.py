import argparse
import sys

from .design import DesignError, load_primitives
from .kit import KitError, open_kit
from .primitives import SizeError


def _schematic(args):
    from .schematic import write_schematics

    open_kit(args.kit)
    for path in write_schematics(args.out, load_primitives(args.sizes)):
        print(path)


def _layout(args):
    from .layout import write_primitives

    kit = open_kit(args.kit)
    for path in write_primitives(args.out, load_primitives(args.sizes), kit):
        print(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rubiq", description="Sizing tool for inverter-only Gm-C filters.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, out, help_text in (
        ("schematic", _schematic, "build/xschem", "write xschem schematics and symbols"),
        ("layout", _layout, "build/gds", "write GDS layouts with klayout.db"),
    ):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--sizes", default="design/primitives.toml")
        command.add_argument("--out", default=out)
        command.add_argument("--kit", default="ihp-sg13g2")
        command.set_defaults(run=run)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError, SizeError) as error:
        print(f"rubiq {args.command}: {error}", file=sys.stderr)
        return 2
    return 0

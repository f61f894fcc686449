"""The rowsa command."""

import argparse
import sys
from pathlib import Path

from .design import RowsaError, load_pixel
from .render import write_atomic

CELLS = ("pixel",)


def _emit(text, output):
    if output == "-":
        sys.stdout.write(text)
    else:
        write_atomic(output, text)
        print(f"wrote {output}", file=sys.stderr)


def netlist(args):
    from .netlist import pixel_netlist

    pixel = load_pixel(args.design)
    _emit(pixel_netlist(pixel), args.output or f"cells/{args.cell}.spice")


def layout(args):
    from .layout.pixel import pixel_tcl

    pixel = load_pixel(args.design)
    _emit(pixel_tcl(pixel, build=args.build), args.output or "-")


def bench(args):
    from .benches import BENCHES, render_bench

    if args.name not in BENCHES:
        raise RowsaError(f"bench {args.name!r} is not known (known: {', '.join(sorted(BENCHES))})")
    pixel = load_pixel(args.design)
    _emit(render_bench(args.name, pixel), args.output or f"benches/{args.name}.sp")


def parser():
    top = argparse.ArgumentParser(prog="rowsa", description="Sizes, draws and benches the retina pixel.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="schematic netlist of a cell")
    command.add_argument("cell", choices=CELLS)
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("-o", "--output", help="file to write, - for standard output (default cells/CELL.spice)")
    command.set_defaults(run=netlist)

    command = commands.add_parser("layout", help="Magic Tcl that draws a cell (pipe it into magic -dnull -noconsole)")
    command.add_argument("cell", choices=CELLS)
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("--build", default="build", help="folder where Magic writes mag/ and gds/")
    command.add_argument("-o", "--output", help="file to write (default standard output)")
    command.set_defaults(run=layout)

    command = commands.add_parser("bench", help="render a testbench deck")
    command.add_argument("name")
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("-o", "--output", help="file to write, - for standard output (default benches/NAME.sp)")
    command.set_defaults(run=bench)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except RowsaError as error:
        print(f"rowsa: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

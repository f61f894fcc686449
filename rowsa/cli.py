"""The rowsa command."""

import argparse
import re
import sys

from .design import RowsaError, load_pixel
from .render import check_output, write_outputs

CELLS = ("pixel",)
SENSEAMP_COMMANDS = {"size": ("senseamp",), "netlist": ("senseamp",), "bench": ("offset", "resolve")}


def _emit(*outputs):
    """Write each (text, path), - for standard output; no file is written unless every one can be."""
    write_outputs([(path, text) for text, path in outputs if path != "-"])
    for text, path in outputs:
        if path == "-":
            sys.stdout.write(text)
        else:
            print(f"wrote {path}", file=sys.stderr)


def netlist(args):
    from .netlist import pixel_netlist

    pixel = load_pixel(args.design)
    _emit((pixel_netlist(pixel), args.output or f"cells/{args.cell}.spice"))


def layout(args):
    if args.cell == "senseamp":
        from .layout.senseamp import senseamp_tcl
        from .senseamp import load_senseamp

        design = "design/senseamp.toml" if args.design == "design/pixel.toml" else args.design
        _emit((senseamp_tcl(load_senseamp(design), build=args.build), args.output or "-"))
        return
    from .layout.pixel import pixel_tcl

    pixel = load_pixel(args.design)
    _emit((pixel_tcl(pixel, build=args.build), args.output or "-"))


def array(args):
    from .array import array_netlist, parse_shape
    from .layout.array import array_tcl

    shape = parse_shape(args.size)
    pixel = load_pixel(args.design)
    netlist = array_netlist(shape)
    tcl = array_tcl(pixel, shape, build=args.build)
    _emit((netlist, args.output or f"cells/{shape.name}.spice"),
          (tcl, args.tcl or f"{args.build}/layout/{shape.name}.tcl"))


def drawn_cell(name):
    """Refuse a cell that no rowsa command draws, so its LEF can't be asked for."""
    from .array import parse_shape

    array = re.fullmatch(r"pixel_array(\d+x\d+)", name)
    try:
        known = name in CELLS + ("senseamp",) or (array and parse_shape(array.group(1)).name == name)
    except RowsaError:
        known = False
    if not known:
        raise RowsaError(f"cell {name!r} is not drawn by rowsa (known: pixel, senseamp, and pixel_arrayRxC "
                         f"from 1x1 to 16x16)")


def lef(args):
    from .layout.lef import lef_tcl

    for cell in args.cells:
        drawn_cell(cell)
    pixel = load_pixel(args.design)
    _emit((lef_tcl(args.cells, args.to, build=args.build, kit=pixel.kit), "-"))


def bench(args):
    from .benches import BENCHES, FITTED, render_bench

    if args.name not in BENCHES:
        known = sorted(BENCHES) + list(SENSEAMP_COMMANDS["bench"])
        raise RowsaError(f"bench {args.name!r} is not known (known: {', '.join(known)})")
    pixel = load_pixel(args.design)
    fit = None
    if args.name in FITTED:
        from .fit import load_fit

        fit = load_fit(args.fit, pixel)
    _emit((render_bench(args.name, pixel, fit), args.output or f"benches/{args.name}.sp"))


def fit(args):
    from .fit import fit as fit_corners, fit_text

    pixel = load_pixel(args.design)
    output = args.output or "design/fit.toml"
    if output != "-":
        check_output(output)
    corners = fit_corners(pixel, tuple(dict.fromkeys(args.corners)))
    command = "rowsa fit --corners " + " ".join(corners)
    _emit((fit_text(pixel, corners, command), output))


def size(args):
    from .fit import load_fit
    from .pixel import size_pixel, table, write_biases

    # the design file holds the biases of the two specified ratios, and none for another space constant
    if args.write and args.lambda_nodes is not None:
        raise RowsaError("--write stores VGV and the VGH values for Gh = Gv and Gh = 0.1 Gv, which do not "
                         "depend on --lambda-nodes, so the two can't be given together")
    space_constant = 1.0 if args.lambda_nodes is None else args.lambda_nodes
    pixel = load_pixel(args.design)
    fit = load_fit(args.fit, pixel)
    sizing, shape, stored = size_pixel(pixel, fit, space_constant, args.pitch_um)
    sys.stdout.write(table(pixel, fit, space_constant, sizing, shape, stored))
    if args.write:
        write_biases(args.design, stored)
        print(f"wrote {args.design}", file=sys.stderr)


def ladder(args):
    from .benches import SIZED_CORNER
    from .fit import load_fit
    from .ladder import PREDICTED_A, LadderError, ladder_table

    pixel = load_pixel(args.design)
    fit = load_fit(args.fit, pixel)
    text, misses = ladder_table(pixel, fit, args.nodes, args.ratio, tuple(dict.fromkeys(args.corners)),
                                SIZED_CORNER, netlist=args.netlist, backgrounds=args.background or PREDICTED_A)
    sys.stdout.write(text)
    if misses:
        raise LadderError(f"the numpy solve misses the closed form by more than 0.5% ({'; '.join(misses)})")


def fill(args):
    from .fill import fill_figures, report

    sys.stdout.write(report(fill_figures(args.gds, args.cell, args.netlist)))


class Parser(argparse.ArgumentParser):
    """Usage faults on one line, as every other refusal."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message} (see {self.prog} --help)\n")


def parser():
    top = Parser(prog="rowsa", description="Sizes, draws and benches the retina pixel.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="schematic netlist of a cell")
    command.add_argument("cell", choices=CELLS + SENSEAMP_COMMANDS["netlist"],
                         help="senseamp takes its own --design, default design/senseamp.toml")
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("-o", "--output", help="file to write, - for standard output (default cells/CELL.spice)")
    command.set_defaults(run=netlist)

    command = commands.add_parser("layout", help="Magic Tcl that draws a cell (pipe it into magic -dnull -noconsole)")
    command.add_argument("cell", choices=CELLS + ("senseamp",),
                         help="senseamp reads design/senseamp.toml unless --design names another")
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("--build", default="build", help="folder where Magic writes mag/ and gds/")
    command.add_argument("-o", "--output", help="file to write (default standard output)")
    command.set_defaults(run=layout)

    command = commands.add_parser("array", help="array schematic netlist and the Magic Tcl that places its pixels")
    command.add_argument("size", help="rows x columns, such as 4x4 (1x1 to 16x16)")
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("--build", default="build", help="folder where Magic finds mag/pixel.mag and writes the array")
    command.add_argument("-o", "--output", help="netlist to write, - for standard output "
                                                "(default cells/pixel_arrayRxC.spice)")
    command.add_argument("--tcl", help="Magic Tcl to write, - for standard output "
                                       "(default BUILD/layout/pixel_arrayRxC.tcl)")
    command.set_defaults(run=array)

    command = commands.add_parser("lef", help="Magic Tcl that writes the LEF of drawn cells "
                                              "(pipe it into magic -dnull -noconsole)")
    command.add_argument("cells", nargs="+", help="cells whose .mag is in BUILD/mag")
    command.add_argument("--to", default="lef", help="folder for CELL.lef (default lef)")
    command.add_argument("--design", default="design/pixel.toml", help="design file that names the kit")
    command.add_argument("--build", default="build")
    command.set_defaults(run=lef)

    command = commands.add_parser("fit", help="fit NV's subthreshold law at each corner")
    command.add_argument("--corners", nargs="+", choices=("tt", "ss", "ff"), default=["tt", "ss", "ff"])
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("-o", "--output", help="file to write, - for standard output (default design/fit.toml)")
    command.set_defaults(run=fit)

    command = commands.add_parser("size", help="biases, sizes and predicted figures from the fit")
    command.add_argument("cell", choices=CELLS + SENSEAMP_COMMANDS["size"],
                         help="senseamp takes --resolve-mv, --load-ff, --design and --write (rowsa size senseamp -h)")
    command.add_argument("--lambda-nodes", type=float, help="space constant to bias for, in nodes (default 1, "
                                                             "not with --write)")
    command.add_argument("--pitch-um", type=float, default=20.0)
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("--fit", default="design/fit.toml")
    command.add_argument("--write", action="store_true", help="store VGV and the two VGH values in the design file")
    command.set_defaults(run=size)

    command = commands.add_parser("ladder", help="the ladder four ways: closed form, sqrt, numpy and ngspice")
    command.add_argument("--nodes", type=int, default=16)
    command.add_argument("--ratio", type=float, nargs="+", default=[1.0, 0.1], help="Gh/Gv values")
    command.add_argument("--corners", nargs="+", choices=("tt", "ss", "ff"), default=["tt"])
    command.add_argument("--netlist", help="pixel netlist to use, such as an extracted one (default the schematic)")
    command.add_argument("--background", type=float, nargs="+",
                         help="uniform light on every node in A, one run for each (default 1e-12 1e-10 1e-8, "
                              "those of the specification's rows)")
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("--fit", default="design/fit.toml")
    command.set_defaults(run=ladder)

    command = commands.add_parser("fill", help="fill factor of a cell's GDS, measured by KLayout")
    command.add_argument("gds", help="GDS file, such as build/gds/pixel.gds")
    command.add_argument("--cell", help="cell to measure (default the file's only top cell)")
    command.add_argument("--netlist", help="netlist of the same layout, whose PNP count must equal the emitter count")
    command.set_defaults(run=fill)

    command = commands.add_parser("bench", help="render a testbench deck")
    command.add_argument("name", help="a pixel bench (logslope, ladder, fpn, settle, grid) or a sense amplifier "
                                      "bench (offset, resolve)")
    command.add_argument("--design", default="design/pixel.toml")
    command.add_argument("--fit", default="design/fit.toml", help="device fit, for the predictions a deck prints")
    command.add_argument("-o", "--output", help="file to write, - for standard output (default benches/NAME.sp)")
    command.set_defaults(run=bench)
    return top


# sense amplifier



def size_senseamp(args):
    from .senseamp import load_senseamp, report, size_senseamp as size_block, write_design

    design = load_senseamp(args.design)
    if args.write:
        check_output(args.design)
    sizing = size_block(design, args.resolve_mv, args.load_ff)
    sys.stdout.write(report(sizing, args.resolve_mv, args.load_ff))
    if args.write:
        command = f"rowsa size senseamp --resolve-mv {args.resolve_mv:g} --load-ff {args.load_ff:g} --write"
        write_design(args.design, sizing.senseamp, command)
        print(f"wrote {args.design}", file=sys.stderr)


def netlist_senseamp(args):
    from .senseamp import load_senseamp, senseamp_netlist

    _emit((senseamp_netlist(load_senseamp(args.design)), args.output or "cells/senseamp.spice"))


def bench_senseamp(args):
    from .senseamp import load_senseamp, render_senseamp_bench

    _emit((render_senseamp_bench(args.name, load_senseamp(args.design)), args.output or f"benches/{args.name}.sp"))


def senseamp_parser():
    top = Parser(prog="rowsa", description="Sizes and benches the column sense amplifier.")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("size", help="sense amplifier sizes and the speed against offset table")
    command.add_argument("cell", choices=SENSEAMP_COMMANDS["size"])
    command.add_argument("--resolve-mv", type=float, default=10.0, help="input the resolve time is given for")
    command.add_argument("--load-ff", type=float, default=50.0, help="load on each output")
    command.add_argument("--design", default="design/senseamp.toml")
    command.add_argument("--write", action="store_true", help="store the sizes in the design file")
    command.set_defaults(run=size_senseamp)

    command = commands.add_parser("netlist", help="schematic netlist of the sense amplifier")
    command.add_argument("cell", choices=SENSEAMP_COMMANDS["netlist"])
    command.add_argument("--design", default="design/senseamp.toml")
    command.add_argument("-o", "--output", help="file to write, - for standard output (default cells/senseamp.spice)")
    command.set_defaults(run=netlist_senseamp)

    command = commands.add_parser("bench", help="render a sense amplifier testbench deck")
    command.add_argument("name", choices=SENSEAMP_COMMANDS["bench"])
    command.add_argument("--design", default="design/senseamp.toml")
    command.add_argument("-o", "--output", help="file to write, - for standard output (default benches/NAME.sp)")
    command.set_defaults(run=bench_senseamp)
    return top


def command_parser(argv):
    """The sense amplifier's own parser for its cell and benches, the pixel's for everything else."""
    if len(argv) >= 2 and argv[1] in SENSEAMP_COMMANDS.get(argv[0], ()):
        return senseamp_parser()
    return parser()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = command_parser(argv).parse_args(argv)
    try:
        args.run(args)
    except RowsaError as error:
        print(f"rowsa: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

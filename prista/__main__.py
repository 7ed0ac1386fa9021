"""The prista command: prista size [SPEC], prista netlist [SIZES] [--out FOLDER]."""

import argparse
import sys

from . import cells, model, netlist


def size_command(spec_path):
    from . import size as sizing

    def progress(line):
        print(f"prista size: {line}", file=sys.stderr, flush=True)

    try:
        spec, _ = sizing.run(spec_path, progress)
    except (sizing.SpecError, model.ModelError) as error:
        print(f"prista size: {error}", file=sys.stderr)
        return 1
    print(spec["paths"]["sizes"])
    print(spec["paths"]["report"])
    return 0


def netlist_command(sizes, out):
    try:
        names = netlist.write(sizes, out)
    except (cells.SizeError, netlist.NetlistError) as error:
        print(f"prista netlist: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"prista netlist: cannot write {out} ({error.strerror})", file=sys.stderr)
        return 1
    for name in names:
        print(f"{out}/{name}.spice")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prista", description="Size and write the netlists of a resistor-string DAC.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser(
        "netlist", help="write the netlist of every cell and conditions.spice from a sizes file",
        description="Write the SPICE netlist of every cell and conditions.spice from a sizes file, every file or none.")
    write.add_argument("sizes", nargs="?", default="specs/dac8_sizes.json",
                       help="the sizes file that prista size wrote (default: %(default)s)")
    write.add_argument("--out", default="netlist", help="the folder to write into, made if missing (default: %(default)s)")
    size = commands.add_parser(
        "size", help="write the sizes file and its report from a specification",
        description="Size the DAC of a specification by the sizing model and write the sizes file and the sizing "
                    "report that the specification names, both or neither. A line of progress for each value of the "
                    "interpolating unit r goes to standard error; a specification that is refused ends it with one "
                    "line naming what is wrong, and nothing is written.")
    size.add_argument("spec", nargs="?", default="specs/dac8.toml",
                      help="the specification, a TOML file whose paths are taken relative to its own folder "
                           "(default: %(default)s)")
    args = parser.parse_args(argv)
    if args.command == "netlist":
        return netlist_command(args.sizes, args.out)
    return size_command(args.spec)


if __name__ == "__main__":
    sys.exit(main())

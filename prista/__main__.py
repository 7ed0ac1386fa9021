import argparse
import sys

from . import cells, model, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="prista")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write netlist/*.spice from a sizes file")
    write.add_argument("sizes", nargs="?", default="specs/dac8_sizes.json")
    write.add_argument("--out", default="netlist")
    size = commands.add_parser("size", help="write the sizes file and its report from a specification")
    size.add_argument("spec", nargs="?", default="specs/dac8.toml")
    args = parser.parse_args(argv)

    if args.command == "netlist":
        try:
            names = netlist.write(args.sizes, args.out)
        except (cells.SizeError, netlist.NetlistError) as error:
            print(f"prista: {error}", file=sys.stderr)
            return 1
        for name in names:
            print(f"{args.out}/{name}.spice")
    if args.command == "size":
        from . import size as sizing

        try:
            spec, _ = sizing.run(args.spec)
        except (sizing.SpecError, model.ModelError) as error:
            print(f"prista size: {error}", file=sys.stderr)
            return 1
        print(spec["sizes"])
        print(spec["report"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

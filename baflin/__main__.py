import argparse
import sys

from baflin import design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin")
    parser.add_argument("step", choices=["netlist", "layout"])
    parser.add_argument("cell")
    parser.add_argument("--out", default=None)
    parser.add_argument("--sizing", default=str(design.SIZING))
    args = parser.parse_args(argv)

    try:
        if args.step == "netlist":
            from baflin.netlist import spice
            path = spice.write(args.cell, args.out or "build/netlist", args.sizing)
        else:
            from baflin.layout import build
            path = build.write(args.cell, args.out or "build/layout", args.sizing)
    except design.DesignError as error:
        print(f"baflin: {error}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

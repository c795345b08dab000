import argparse
import sys

from baflin import design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baflin")
    parser.add_argument("step", choices=["netlist", "layout"])
    parser.add_argument("cell")
    parser.add_argument("--out", default=None)
    parser.add_argument("--sizing", default=str(design.SIZING))
    parser.add_argument("--writer", choices=["spice", "hdl21"], default="spice",
                        help="netlist writer; hdl21 runs only in the Hdl21 venv")
    args = parser.parse_args(argv)

    try:
        if args.step == "netlist" and args.writer == "hdl21":
            from baflin.netlist import hdl21_gen
            path = hdl21_gen.write(args.cell, args.out or "build/netlist", args.sizing)
        elif args.step == "netlist":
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

# ======================================================================
# cli.py   atitune command line
# ======================================================================

import argparse
import sys

from atitune import ROOT


def _netlist(args):
    from atitune.netlist import write_netlist

    write_netlist(args.sizing, args.out, parametric=args.params, cell=args.cell)


def _layout(args):
    from atitune.layout.pd12t import write_gds

    write_gds(args.sizing, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atitune")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the bitcell or pair subcircuit")
    netlist.add_argument("--sizing", default=str(ROOT / "sizing/pd12t.toml"))
    netlist.add_argument("--cell", default="pd12t", choices=("pd12t", "pd12t_pair"))
    netlist.add_argument("--out", default=None,
                         help="default cells/CELL.spice")
    netlist.add_argument("--params", action="store_true",
                         help="sizes as .param names, for the batch runner")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw the bitcell GDS")
    layout.add_argument("--sizing", default=str(ROOT / "sizing/pd12t.toml"))
    layout.add_argument("--out", default=str(ROOT / "build/gds/pd12t.gds"))
    layout.set_defaults(run=_layout)

    args = parser.parse_args(argv)
    if args.command == "netlist" and args.out is None:
        args.out = str(ROOT / f"cells/{args.cell}.spice")
    try:
        args.run(args)
    except ValueError as error:
        print(f"atitune: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

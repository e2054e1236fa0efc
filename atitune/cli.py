# ======================================================================
# cli.py   atitune command line
# ======================================================================

import argparse
import sys

from atitune import ROOT


def _netlist(args):
    from atitune.layout import array
    from atitune.netlist import write_netlist

    if args.cell == array.CELL:
        if args.params:
            raise ValueError(f"{array.CELL} has no sizes of its own, so no --params")
        array.write_netlist(args.out)
        return
    write_netlist(args.sizing, args.out, parametric=args.params, cell=args.cell)


def _layout(args):
    from atitune.layout import array, pair, pd12t

    writers = {"pd12t": pd12t.write_gds, "pd12t_pair": pair.write_gds,
               array.CELL: array.write_gds}
    writers[args.cell](args.sizing, args.out)


def _fit(args):
    from atitune.fits import generate

    generate(args.out, args.folder, corners=args.corner, jobs=args.jobs)


def _seed(args):
    from atitune.seed import run

    failing = run(args.sizing, args.bounds, args.out, args.fits)
    if failing:
        print(f"atitune seed: the seed is predicted to miss {', '.join(failing)}")


def _evaluate(args):
    from atitune.evaluate import FULL, parse_samples, run

    samples = [pair for text in args.samples for pair in parse_samples(text)]
    corners = None
    if args.corner:
        corners = tuple(name for text in args.corner for name in text.split(","))
    benches = tuple(name for text in args.bench for name in text.split(",")) if args.bench else FULL
    count = run(args.candidates, args.out, args.folder, benches, corners, samples,
                args.short, args.jobs)
    print(f"atitune evaluate: {count} units run, table {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="atitune")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the bitcell, pair or array subcircuit")
    netlist.add_argument("--sizing", default=str(ROOT / "sizing/pd12t.toml"))
    netlist.add_argument("--cell", default="pd12t",
                         choices=("pd12t", "pd12t_pair", "pd12t_array2x2"))
    netlist.add_argument("--out", default=None,
                         help="default cells/CELL.spice")
    netlist.add_argument("--params", action="store_true",
                         help="sizes as .param names, for the batch runner")
    netlist.set_defaults(run=_netlist)

    layout = commands.add_parser("layout", help="draw the GDS of the bitcell, pair or array")
    layout.add_argument("--sizing", default=str(ROOT / "sizing/pd12t.toml"))
    layout.add_argument("--cell", default="pd12t",
                        choices=("pd12t", "pd12t_pair", "pd12t_array2x2"))
    layout.add_argument("--out", default=None, help="default build/gds/CELL.gds")
    layout.set_defaults(run=_layout)

    fit = commands.add_parser("fit", help="fit the kit transistors at every corner")
    fit.add_argument("--out", default=str(ROOT / "sizing/device_fits.csv"))
    fit.add_argument("--folder", default=str(ROOT / "build/runs/fit"),
                     help="run folders, one per corner")
    fit.add_argument("--corner", action="append", default=None,
                     help="fit this corner only (repeatable)")
    fit.add_argument("--jobs", type=int, default=2)
    fit.set_defaults(run=_fit)

    seed = commands.add_parser("seed", help="seed sizes and search bounds from the hand equations")
    seed.add_argument("--sizing", default=str(ROOT / "sizing/pd12t.toml"),
                      help="sizes to start from, for the models and the layout")
    seed.add_argument("--fits", default=str(ROOT / "sizing/device_fits.csv"))
    seed.add_argument("--bounds", default=str(ROOT / "sizing/bounds.toml"))
    seed.add_argument("--out", default=str(ROOT / "sizing/pd12t.toml"))
    seed.set_defaults(run=_seed)

    evaluate = commands.add_parser("evaluate", help="figures of candidate sizings at corners and samples")
    evaluate.add_argument("--candidates", required=True, help="TOML file of [[candidate]] sizings")
    evaluate.add_argument("--out", required=True, help="CSV table, resumed if it exists")
    evaluate.add_argument("--folder", default=str(ROOT / "build/runs/evaluate"),
                          help="run folders, one per worker")
    evaluate.add_argument("--bench", action="append", default=[],
                          help="benches, with commas (default every full bench)")
    evaluate.add_argument("--corner", action="append", default=[],
                          help="nominal corners, with commas (default all, or none with --samples)")
    evaluate.add_argument("--samples", action="append", default=[],
                          help="CORNER:FIRST-LAST mismatch seeds (repeatable)")
    evaluate.add_argument("--short", action="store_true",
                          help="the short forms of wm and retention")
    evaluate.add_argument("--jobs", type=int, default=1)
    evaluate.set_defaults(run=_evaluate)

    args = parser.parse_args(argv)
    if args.command == "netlist" and args.out is None:
        args.out = str(ROOT / f"cells/{args.cell}.spice")
    if args.command == "layout" and args.out is None:
        args.out = str(ROOT / f"build/gds/{args.cell}.gds")
    try:
        args.run(args)
    except ValueError as error:
        print(f"atitune: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

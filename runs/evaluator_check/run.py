#!/usr/bin/env python3
# ======================================================================
# run.py   evaluator figures against signoff sim on the schematic
# ======================================================================

import argparse
import csv
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from atitune import evaluate, sizing, study  # noqa: E402

FIXTURE = ROOT / "tests/fixtures/evaluator_check/signoff_values.csv"
SIZINGS = {"seed": ROOT / "sizing/pd12t.toml", "write_probe": ROOT / "runs/write_probe/pd12t.toml"}
CORNERS = ("tt_25", "sf_m40", "ff_85")
SAMPLE  = 1

# signoff sim takes its cells from the [[cell]] schematics. The second
# form points them at the netlists whose sizes are parameters, to show
# what setting the sizes by alterparam would give.
FORMS = {"literal": {},
         "params": {"build/cells/pd12t.spice": "build/cells/pd12t_params.spice",
                    "build/cells/pd12t_pair.spice": "build/cells/pd12t_pair_params.spice"}}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def signoff_values(work, jobs):
    """signoff sim of every bench for each sizing and netlist form."""
    rows = []
    for name, path in SIZINGS.items():
        tree = study.project_copy(work / f"tree_{name}")
        study.write_sizing(tree, evaluate.candidate(name, sizing.load(path)),
                           "# written by runs/evaluator_check/run.py")
        for form, swaps in FORMS.items():
            config = "signoff/pd12t.toml"
            if swaps:
                text = (tree / config).read_text()
                for old, new in swaps.items():
                    text = text.replace(f'schematic  = "{old}"', f'schematic  = "{new}"')
                config = "build/pd12t_params.toml"
                (tree / config).write_text(text)
            out = work / f"signoff_{name}_{form}"
            # signoff sim exits non-zero on a missed row, so only its figures count
            # signoff sim draws at least two samples, and the first is compared
            subprocess.run(["signoff", "sim", config, *evaluate.FULL, "--schematic",
                            "--corner", ",".join(CORNERS), "--samples", str(max(SAMPLE, 2)),
                            "-j", str(jobs), "--out", str(out)], cwd=tree,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            for (bench, corner, seed, figure), value in sorted(study.signoff_figures(out).items()):
                if seed not in (0, SAMPLE):
                    continue
                rows.append({"sizing": name, "netlist": form, "bench": bench, "corner": corner,
                             "seed": seed, "figure": figure, "value": f"{value:.9g}"})
    return rows


def evaluator_values(work, jobs):
    candidates = [evaluate.candidate(name, sizing.load(path)) for name, path in SIZINGS.items()]
    units = evaluate.units_of(candidates, evaluate.FULL, CORNERS,
                              [(corner, SAMPLE) for corner in CORNERS])
    table = work / "evaluate.csv"
    for path in (table, table.with_suffix(".times.csv")):
        path.unlink(missing_ok=True)
    evaluate.evaluate(units, table, work / "evaluate", jobs)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def compare(reference, values, form):
    """(points, agreeing, misses, absent) of each kind of point, against
    the reference rows of one netlist form."""
    summary = {}
    for row in reference:
        if row["netlist"] != form:
            continue
        kind = "nominal" if int(row["seed"]) == 0 else f"sample {SAMPLE}"
        entry = summary.setdefault(kind, [0, 0, [], 0])
        key = (row["sizing"], row["bench"], row["corner"], int(row["seed"]), row["figure"])
        value = values.get(key)
        if value is None:
            entry[3] += 1
            continue
        entry[0] += 1
        if evaluate.agrees(row["figure"], float(row["value"]), value):
            entry[1] += 1
        else:
            entry[2].append((key, float(row["value"]), value))
    return summary


def read_fixture():
    lines = FIXTURE.read_text().splitlines()
    return lines[0].split()[-1], list(csv.DictReader(lines[1:]))


def table_lines(summary, against, first):
    lines = [f"| Point | Figures | Agree | Not printed by {against} |", "|---|---|---|---|"]
    for kind, (points, agree, _, absent) in sorted(summary.items()):
        lines.append(f"| {kind} | {points} | {agree} | {absent} |")
    misses = [miss for entry in summary.values() for miss in entry[2]]
    if misses:
        lines += ["", f"The figures that differ are listed below, {first} first."]
        for (name, bench, corner, seed, figure), reference, value in misses[:40]:
            lines.append(f"- {name} {bench} {corner} seed {seed} {figure}: {reference:g} "
                         f"against {value:g}")
        if len(misses) > 40:
            lines.append(f"- and {len(misses) - 40} more")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build/runs/evaluator_check"))
    parser.add_argument("--skip-signoff", action="store_true",
                        help="keep the committed fixture and run only the evaluator")
    args = parser.parse_args()
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip()

    if not args.skip_signoff:
        reference = signoff_values(work, args.jobs)
        FIXTURE.parent.mkdir(parents=True, exist_ok=True)
        with open(FIXTURE, "w", newline="") as handle:
            handle.write(f"# written by runs/evaluator_check/run.py from signoff sim on {commit}\n")
            writer = csv.DictWriter(handle, ("sizing", "netlist", "bench", "corner", "seed",
                                             "figure", "value"))
            writer.writeheader()
            writer.writerows(reference)
    evaluator_values(work, args.jobs)

    signoff_commit, reference = read_fixture()
    table = evaluate.read_table(work / "evaluate.csv")
    values = {(row["candidate"], row["bench"], row["corner"], row["seed"], row["figure"]): row["value"]
              for row in table if row["status"] == "ok"}
    failed = [row for row in table if row["status"] == "failed"]
    literal = {(row["sizing"], row["bench"], row["corner"], int(row["seed"]), row["figure"]):
               float(row["value"]) for row in reference if row["netlist"] == "literal"}

    lines = [
        "<!-- generated by runs/evaluator_check/run.py, do not edit -->",
        "",
        "# Evaluator against signoff sim",
        "",
        f"`signoff sim --schematic` ran on commit {signoff_commit} and `atitune evaluate` on",
        f"commit {commit}, in runs of runs/evaluator_check/run.py, for the benches",
        f"{', '.join(evaluate.FULL)} at {', '.join(CORNERS)}, nominal and sample {SAMPLE}, and",
        f"the sizings {' and '.join(SIZINGS)}. Figures agree within 0.5 % or 1 mV (V and mV",
        "figures), and flags, counts and the indices of a worst case must be equal",
        "(`atitune.evaluate.agrees`). signoff's values are",
        "tests/fixtures/evaluator_check/signoff_values.csv.",
        "",
        "## Evaluator against signoff sim",
        "",
        "The evaluator's figures are compared with those of signoff sim on the committed",
        "netlists, whose sizes are numbers, in the table below.",
        "",
        *table_lines(compare(reference, values, "literal"), "the evaluator", "signoff sim"),
        "",
        f"Evaluator units that failed: {len(failed)}.",
    ]
    for row in failed:
        lines.append(f"- {row['candidate']} {row['bench']} {row['corner']} seed {row['seed']}: "
                     f"{row['message']}")
    lines += [
        "",
        "## Sizes as parameters",
        "",
        "signoff sim ran again with its [[cell]] schematics pointed at the netlists whose sizes",
        "are parameters (build/cells/*_params.spice), as alterparam would need. Its figures are",
        "compared with those on the committed netlists in the table below.",
        "",
        *table_lines(compare([row for row in reference if row["netlist"] == "params"],
                             literal, "params"), "the literal run", "the parameter netlists"),
    ]
    (HERE / "report.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

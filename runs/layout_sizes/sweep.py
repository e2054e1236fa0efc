# ======================================================================
# sweep.py   DRC and LVS of the bitcell, pair and array over many sizings
# ======================================================================

import argparse
import json
import random
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("pd12t", "pd12t_pair", "pd12t_array2x2")
CHECKS = ("drc", "lvs")
WIDTHS = [0.42, 0.84, 1.5, 3.0]
LENGTHS = [0.15, 0.18, 0.3, 0.5]
GRID_NM = 5


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def render(sizing, first_line):
    lines = [first_line, ""]
    for group, device in sizing.items():
        lines += [f"[{group}]", f'model = "{device["model"]}"',
                  f"w     = {device['w']}", f"l     = {device['l']}", ""]
    return "\n".join(lines)


def changed(base, group=None, **values):
    sizing = {name: dict(device) for name, device in base.items()}
    if group:
        sizing[group].update(values)
    return sizing


def on_grid(rng, low, high):
    steps = round((high - low) * 1000) // GRID_NM
    return round(low + rng.randint(0, steps) * GRID_NM / 1000, 3)


def cases(base, bounds, count, rng_seed):
    yield "seed", base

    # One group at a time, at its bounds and at the listed sizes
    for group, limits in bounds.items():
        for width in sorted({*limits["w"], *WIDTHS}):
            yield f"{group}_w{width}", changed(base, group, w=width)
        for length in sorted({*limits["l"], *LENGTHS}):
            yield f"{group}_l{length}", changed(base, group, l=length)

    # Corners of the bounds, every group at the same end
    for w_end, w_name in ((0, "low"), (1, "high")):
        for l_end, l_name in ((0, "low"), (1, "high")):
            for hvt in (False, True):
                sizing = changed(base)
                for group, limits in bounds.items():
                    sizing[group]["w"] = limits["w"][w_end]
                    sizing[group]["l"] = limits["l"][l_end]
                name = f"corner_w{w_name}_l{l_name}"
                if hvt:
                    sizing["cutoff"]["model"] = "pfet_01v8_hvt"
                    name += "_hvt"
                yield name, sizing

    # Random mixes on the grid inside the bounds, fixed seed
    rng = random.Random(rng_seed)
    for index in range(count):
        sizing = changed(base)
        for group, limits in bounds.items():
            sizing[group]["w"] = on_grid(rng, *limits["w"])
            sizing[group]["l"] = on_grid(rng, *limits["l"])
        if rng.random() < 0.3:
            sizing["cutoff"]["model"] = "pfet_01v8_hvt"
        yield f"mix{index}", sizing


def verdict(report):
    """'clean', or the reason a sizing is not, from signoff's report.json."""
    problems = []
    for check in CHECKS:
        entry = report.get("checks", {}).get(check)
        if entry is None:
            problems.append(f"{check} did not run")
            continue
        judged = {item["name"].split("/")[0] for item in entry["items"]}
        for cell in CELLS:
            if cell not in judged:
                problems.append(f"{check} {cell} not judged")
        for item in entry["items"]:
            if item["status"] != "pass":
                problems.append(f"{check} {item['name']}: {item['text']}")
        if entry["status"] != "pass" and not problems:
            problems.append(f"{check} {entry['status']}")
    if report.get("verdict") != "PARTIAL" and not problems:
        problems.append(f"verdict {report.get('verdict')}")
    return "clean" if not problems else "; ".join(problems)


def run(tree, name, sizing, python, commit):
    (tree / "sizing" / "pd12t.toml").write_text(
        render(sizing, f"# sweep sizing {name}, commit {commit}"))
    shutil.rmtree(tree / "build", ignore_errors=True)
    build = subprocess.run(["make", "build", f"PYTHON={python}"], cwd=tree,
                           capture_output=True, text=True)
    if build.returncode:
        last = (build.stderr.strip().splitlines() or ["no message"])[-1]
        return name, f"build failed: {last}", {}
    out = tree / "build" / "signoff_sweep"
    check = subprocess.run(["signoff", "run", "signoff/pd12t.toml", "--only", ",".join(CHECKS),
                            "-j", "1", "--out", str(out)],
                           cwd=tree, capture_output=True, text=True, timeout=900)
    try:
        report = json.loads((out / "report.json").read_text())
    except (OSError, ValueError) as error:
        return name, f"no signoff report ({error}), exit {check.returncode}", {}
    areas = {cell: report.get("figures", {}).get(f"{cell}.area_um2") for cell in CELLS}
    return name, verdict(report), areas


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def area(areas, cell):
    value = areas.get(cell)
    return f"{value:.3f}" if value is not None else "-"


def both(areas):
    return f"{area(areas, 'pd12t')} / {area(areas, 'pd12t_pair')}"


def single_table(results, groups, key):
    """Bitcell and pair areas of each group changed alone, one column per
    value of W or L."""
    found = {}
    for name, _, areas in results:
        group, _, value = name.rpartition(f"_{key}")
        if group in groups:
            found[(group, float(value))] = areas
    values = sorted({value for _, value in found})
    lines = ["| Group | " + " | ".join(f"{key.upper()} {value:g}" for value in values) + " |",
             "|---|" + "---|" * len(values)]
    for group in groups:
        cells = [both(found[(group, value)]) if (group, value) in found else "-"
                 for value in values]
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    return lines


def report(results, todo, groups, args, commit, minutes):
    clean = [item for item in results if item[1] == "clean"]
    failed = [item for item in results if item[1] != "clean"]
    command = (f"runs/layout_sizes/sweep.py --mixes {args.mixes} --seed {args.seed} "
               f"--workers {args.workers}")
    hvt = [name[3:] for name, sizing in todo
           if name.startswith("mix") and sizing["cutoff"]["model"].endswith("_hvt")]
    results_by_name = {name: (text, areas) for name, text, areas in results}
    lines = [f"<!-- generated by {command} on commit {commit}, do not edit -->", "",
             "# Bitcell, pair and array layout over many sizings", "",
             f"`sweep.py` draws the bitcell, the pair and the 2x2 array at {len(results)} "
             "sizings, each in a copy of the project at the commit above (`git archive`, "
             "`make build`), and runs `signoff run signoff/pd12t.toml --only drc,lvs -j 1` "
             f"on each, {args.workers} sizings at a time. The run took {minutes:.1f} min.", "",
             "## 1. Sizings", "",
             "The sizings are the seed, every group changed alone from the seed to each "
             "end of its W and L bounds in sizing/bounds.toml and to the widths "
             f"{', '.join(map(str, WIDTHS))} um and lengths {', '.join(map(str, LENGTHS))} um, "
             "the four corners where every group takes the same end of its W and of its L "
             "bounds (each also with pfet_01v8_hvt cut-off switches), and "
             f"{args.mixes} random mixes (seed {args.seed}) in which every group draws W and "
             "L on the 5 nm grid inside its bounds. "
             f"Mixes {', '.join(hvt) or 'none'} use pfet_01v8_hvt cut-off switches.", "",
             "## 2. Results", "",
             f"{len(clean)} of {len(results)} sizings were clean in DRC (KLayout and Magic) "
             "and LVS on all three cells."]
    if failed:
        lines += ["", "The sizings below were not clean.", "",
                  "| Sizing | Verdict |", "|---|---|"]
        lines += [f"| {name} | {text} |" for name, text, _ in failed]

    lines += ["", "The areas from LVS are given as bitcell / pair in um2. At the seed they "
              f"are {both(results_by_name['seed'][1])}. The table below gives them with one "
              "group's width changed.", ""]
    lines += single_table(results, groups, "w")
    lines += ["", "The next table gives them with one group's length changed.", ""]
    lines += single_table(results, groups, "l")
    lines += ["", "At the corners of the bounds the areas are as follows.", "",
              "| Corner | Cut-off | Bitcell / pair |", "|---|---|---|"]
    for name, _, areas in results:
        if name.startswith("corner_"):
            parts = name.split("_")
            model = "pfet_01v8_hvt" if parts[-1] == "hvt" else "pfet_01v8"
            lines.append(f"| W {parts[1][1:]}, L {parts[2][1:]} | {model} | {both(areas)} |")

    mixes = [item for item in results if item[0].startswith("mix") and item[2].get("pd12t_pair")]
    every = [item for item in results if item[2].get("pd12t_pair")]
    lines.append("")
    for label, items in (("The pairs of the random mixes", mixes),
                         ("Over every sizing the pairs", every)):
        if items:
            small = min(items, key=lambda item: item[2]["pd12t_pair"])
            large = max(items, key=lambda item: item[2]["pd12t_pair"])
            lines.append(f"{label} range from {area(small[2], 'pd12t_pair')} um2 "
                         f"({small[0]}) to {area(large[2], 'pd12t_pair')} um2 ({large[0]}).")
    lines += ["", "## 3. Not run", "",
              "The sweep runs DRC and LVS only, not extraction, the faults or any bench, "
              "and it is not part of CI.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mixes", type=int, default=20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--commit", default="HEAD")
    parser.add_argument("--folder", default="/tmp/atitune_sweep",
                        help="project copies, one per worker")
    parser.add_argument("--python", default=str(ROOT / ".venv" / "bin" / "python"))
    parser.add_argument("--report", default=str(ROOT / "runs/layout_sizes/report.md"))
    args = parser.parse_args()

    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short",
                             f"{args.commit}^{{commit}}"],
                            capture_output=True, text=True, check=True).stdout.strip()
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit],
                             capture_output=True, check=True).stdout
    trees = []
    for worker in range(args.workers):
        tree = Path(args.folder) / f"w{worker}"
        shutil.rmtree(tree, ignore_errors=True)
        tree.mkdir(parents=True)
        subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
        trees.append(tree)

    base = read_toml(trees[0] / "sizing" / "pd12t.toml")
    bounds = read_toml(trees[0] / "sizing" / "bounds.toml")
    todo = list(cases(base, bounds, args.mixes, args.seed))
    slots = [todo[index::args.workers] for index in range(args.workers)]

    def worker_run(worker):
        return [run(trees[worker], name, sizing, args.python, commit)
                for name, sizing in slots[worker]]

    start = time.monotonic()
    with ThreadPoolExecutor(args.workers) as pool:
        results = [item for part in pool.map(worker_run, range(args.workers)) for item in part]

    order = {name: index for index, (name, _) in enumerate(todo)}
    results.sort(key=lambda item: order[item[0]])
    failed = 0
    for name, text, areas in results:
        print(f"{name:<28} {area(areas, 'pd12t'):>8} {area(areas, 'pd12t_pair'):>8}  {text}")
        failed += text != "clean"
    print(f"{len(results) - failed} of {len(results)} sizings clean, commit {commit}")
    minutes = (time.monotonic() - start) / 60
    Path(args.report).write_text(report(results, todo, list(bounds), args, commit, minutes))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

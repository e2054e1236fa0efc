# ======================================================================
# sweep.py   DRC and LVS of the bitcell over many sizings
# ======================================================================

import argparse
import random
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
GROUPS = ["pulldown", "pullup", "cutoff", "access", "read1", "read2"]
WIDTHS = [0.42, 0.84, 1.5, 3.0]
LENGTHS = [0.15, 0.18, 0.3, 0.5]


def seed():
    with open(ROOT / "sizing" / "pd12t.toml", "rb") as handle:
        return tomllib.load(handle)


def render(sizing):
    lines = []
    for group, device in sizing.items():
        lines += [f"[{group}]", f'model = "{device["model"]}"',
                  f"w     = {device['w']}", f"l     = {device['l']}", ""]
    return "\n".join(lines)


def cases(count, rng_seed):
    base = seed()
    yield "seed", base

    # One group at a time
    for group in GROUPS:
        for width in WIDTHS:
            sizing = {name: dict(values) for name, values in base.items()}
            sizing[group]["w"] = width
            yield f"{group}_w{width}", sizing
        for length in LENGTHS:
            sizing = {name: dict(values) for name, values in base.items()}
            sizing[group]["l"] = length
            yield f"{group}_l{length}", sizing

    # Random mixes, fixed seed
    rng = random.Random(rng_seed)
    for index in range(count):
        sizing = {name: dict(values) for name, values in base.items()}
        for group in GROUPS:
            sizing[group]["w"] = rng.choice(WIDTHS)
            sizing[group]["l"] = rng.choice(LENGTHS)
        if rng.random() < 0.3:
            sizing["cutoff"]["model"] = "pfet_01v8_hvt"
        yield f"mix{index}", sizing


def run(worker, name, sizing, python):
    folder = Path(f"/tmp/atitune_sweep/w{worker}")
    if not folder.exists():
        folder.mkdir(parents=True)
        files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.split()
        for file in files:
            target = folder / file
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / file, target)
    (folder / "sizing" / "pd12t.toml").write_text(render(sizing))
    shutil.rmtree(folder / "build", ignore_errors=True)
    build = subprocess.run(["make", "build", f"PYTHON={python}"], cwd=folder,
                           capture_output=True, text=True)
    if build.returncode:
        return name, "BUILD FAIL", "", build.stderr.strip().splitlines()[-1:]
    check = subprocess.run(["signoff", "run", "signoff/pd12t.toml", "--only", "drc,lvs"],
                           cwd=folder, capture_output=True, text=True, timeout=600)
    lines = check.stdout.strip().splitlines()
    last = lines[-1] if lines else "no output"
    area = re.search(r"pd12t\.area_um2=([0-9.]+)", check.stdout)
    fails = [line.strip() for line in lines if line.strip().startswith("fail")]
    verdict = "clean" if last.startswith("SIGNOFF PARTIAL") and not fails else last
    return name, verdict, area.group(1) if area else "", fails


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mixes", type=int, default=20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--python", default=str(ROOT / ".venv" / "bin" / "python"))
    args = parser.parse_args()

    todo = list(cases(args.mixes, args.seed))
    slots = [todo[index::args.workers] for index in range(args.workers)]

    def worker_run(worker):
        return [run(worker, name, sizing, args.python) for name, sizing in slots[worker]]

    with ThreadPoolExecutor(args.workers) as pool:
        results = [item for part in pool.map(worker_run, range(args.workers)) for item in part]

    order = {name: index for index, (name, _) in enumerate(todo)}
    results.sort(key=lambda item: order[item[0]])
    failed = 0
    for name, verdict, area, fails in results:
        print(f"{name:<20} {verdict:<8} {area}")
        for line in fails:
            print(f"    {line}")
        failed += verdict != "clean"
    print(f"{len(results) - failed} of {len(results)} sizings clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

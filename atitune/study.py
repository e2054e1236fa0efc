# ======================================================================
# study.py   signoff sim runs in a copy of the project
# ======================================================================

import os
import shutil
import subprocess
from pathlib import Path

from atitune import ROOT, netlist


def machine():
    """CPU model and core count of this machine."""
    try:
        lines = Path("/proc/cpuinfo").read_text().splitlines()
    except OSError:
        lines = []
    models = [line.partition(":")[2].strip() for line in lines if line.startswith("model name")]
    return f"{models[0] if models else 'unknown CPU'}, {os.cpu_count()} cores"


def project_copy(tree, commit="HEAD"):
    """The project at commit in tree, emptied first."""
    tree = Path(tree)
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit], check=True,
                             capture_output=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    return tree


def write_sizing(tree, candidate, first_line):
    """A candidate of atitune.evaluate as the copy's sizing file, with its
    netlists rendered."""
    lines = [first_line, ""]
    for group, device in candidate.sizing:
        lines += [f"[{group}]", f'model = "{device.model}"',
                  f"w = {netlist.um(device.w_nm)}", f"l = {netlist.um(device.l_nm)}", ""]
    (Path(tree) / "sizing/pd12t.toml").write_text("\n".join(lines))
    cells = [f"build/cells/{cell}.spice"
             for cell in ("pd12t", "pd12t_pair", "pd12t_params", "pd12t_pair_params")]
    subprocess.run(["make", "-s", *cells, f"PYTHON={ROOT}/.venv/bin/python"], cwd=tree,
                   check=True, stdout=subprocess.DEVNULL)


def signoff_figures(folder):
    """The name = value lines of every run of a signoff sim output folder,
    keyed by (bench, corner, seed, name), with seed 0 for a nominal run."""
    values = {}
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        bench, point = log.parent.parent.name, log.parent.name
        corner, _, seed = point.partition("_sample_")
        text = log.read_text()
        post = log.parent / "post.log"
        if post.exists():
            text += post.read_text()
        for line in text.splitlines():
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                try:
                    values[(bench, corner, int(seed or 0), words[0])] = float(words[2])
                except ValueError:
                    pass
    return values

# ======================================================================
# spice.py   standalone ngspice runs of the benches for tests
# ======================================================================

import fcntl
import re
import subprocess
from pathlib import Path

from atitune import ROOT
from atitune.corners import CORNERS, LIBRARY, PARAMS, SPINIT

CELLS = [ROOT / "cells/pd12t.spice", ROOT / "cells/pd12t_pair.spice"]

GDS       = ROOT / "build/gds/pd12t.gds"
EXTRACTED = ROOT / "build/extracted/pd12t.spice"
STAMP     = ROOT / "build/extracted/pd12t.stamp"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def header(corner, vdd=0.9, cells=CELLS, gmin=1e-15):
    process, temp = CORNERS[corner]
    lines = [f".lib {LIBRARY} {process}",
             f".temp {temp}",
             f".option gmin={gmin:g}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in PARAMS.items()]
    lines += [f".include {path}" for path in cells]
    return "\n".join(lines) + "\n"


def extracted_cell():
    """pd12t extracted by signoff from the layout that make build drew.

    Tests run in parallel and read the netlist while others start, so it
    is extracted under a lock and only when the GDS differs from the one
    of the last extraction."""
    if not GDS.exists():
        raise SpiceError(f"{GDS} is missing, run make build")
    EXTRACTED.parent.mkdir(parents=True, exist_ok=True)
    with open(EXTRACTED.parent / "pd12t.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        drawn = GDS.stat()
        stamp = f"{drawn.st_mtime_ns} {drawn.st_size}\n"
        if EXTRACTED.exists() and STAMP.exists() and STAMP.read_text() == stamp:
            return EXTRACTED

        STAMP.unlink(missing_ok=True)
        result = subprocess.run(["signoff", "extract", "signoff/pd12t.toml", "pd12t"], cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0 or not EXTRACTED.exists():
            raise SpiceError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
        STAMP.write_text(stamp)
    return EXTRACTED


def run(text, folder, name="run"):
    """Run one deck in folder and return its output; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    # the kit's start-up file selects the HSPICE compatibility mode
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise SpiceError(f"ngspice failed on {deck}:\n{output[-2000:]}")
    return output


def run_bench(bench, corner, folder, vdd=0.9, cells=CELLS, gmin=1e-15):
    """Run benches/BENCH.sp at one corner, with the committed cells unless
    others are given."""
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return run(f"{title}\n{header(corner, vdd, cells, gmin)}{body}", folder, Path(bench).name)


def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values

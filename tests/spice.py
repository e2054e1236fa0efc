# ======================================================================
# spice.py   standalone ngspice runs of the benches for tests
# ======================================================================

import os
import re
import subprocess
from pathlib import Path

from atitune import ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY  = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT   = PDK_ROOT / "sky130A/libs.tech/ngspice/spinit"
CELLS    = [ROOT / "cells/pd12t.spice", ROOT / "cells/pd12t_pair.spice"]

# Bench parameters of every corner of the locked limits
PARAMS = {"t_wp": 5e-9, "t_cyc": 10e-9, "t_res": 20e-9, "snm_ret": 0.020}

CORNERS = {
    "tt_25":  ("tt", 25),
    "tt_m40": ("tt", -40),
    "tt_85":  ("tt", 85),
    "ss_m40": ("ss", -40),
    "ss_85":  ("ss", 85),
    "ff_m40": ("ff", -40),
    "ff_85":  ("ff", 85),
    "sf_m40": ("sf", -40),
    "sf_85":  ("sf", 85),
    "fs_m40": ("fs", -40),
    "fs_85":  ("fs", 85),
}

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def header(corner, vdd=0.9):
    process, temp = CORNERS[corner]
    lines = [f".lib {LIBRARY} {process}",
             f".temp {temp}",
             ".option gmin=1e-15",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in PARAMS.items()]
    lines += [f".include {path}" for path in CELLS]
    return "\n".join(lines) + "\n"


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


def run_bench(bench, corner, folder, vdd=0.9):
    """Run benches/BENCH.sp at one corner, with the committed cells."""
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return run(f"{title}\n{header(corner, vdd)}{body}", folder, Path(bench).name)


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

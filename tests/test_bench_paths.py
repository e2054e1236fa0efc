# ======================================================================
# test_bench_paths.py   benches run from a project path with capitals
# ======================================================================

import shutil
import sys
from pathlib import Path

from atitune import ROOT
from atitune.retention import retention_figures
from atitune.wm import wm_figures

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402


def copy_project(folder):
    """The benches and the package under a folder whose name has capitals."""
    root = Path(folder) / "ProjectCopy"
    shutil.copytree(ROOT / "benches", root / "benches")
    shutil.copytree(ROOT / "atitune", root / "atitune",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return root


def run_copy(root, bench, corner, folder):
    title, _, body = (root / "benches" / f"{bench}.sp").read_text().partition("\n")
    body = body.replace("$ROOT", str(root))
    return spice.run(f"{title}\n{spice.header(corner)}{body}", folder, bench)


# The decks source their scripts and call the SNM script by paths built
# from $ROOT, which ngspice would lowercase if they were kept by set
def test_write_margin_bench_from_a_path_with_capitals(tmp_path):
    root = copy_project(tmp_path)
    values = spice.figures(run_copy(root, "wm", "sf_m40", tmp_path / "run"))
    assert values["fails_at_vdd"] == 1
    assert wm_figures(tmp_path / "run")["static_margin"] > 0


def test_retention_bench_from_a_path_with_capitals(tmp_path):
    root = copy_project(tmp_path)
    run_copy(root, "retention", "tt_25", tmp_path / "run")
    assert 0.1 < retention_figures(tmp_path / "run")["vdd_ret"] < 0.5

# ======================================================================
# test_retention_bench.py   runs of the retention bench's control script
# ======================================================================

import os
import sys
from pathlib import Path

import pytest

from atitune import ROOT
from atitune.readers import PostError
from atitune.retention import retention_figures

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402


def run_retention(corner, folder, snm_ret):
    """benches/retention.sp standalone on the committed cells, with snm_ret
    in place of the limit's."""
    title, _, body = (ROOT / "benches/retention.sp").read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    header = spice.header(corner)
    line = f".param snm_ret={spice.PARAMS['snm_ret']}"
    assert line in header
    header = header.replace(line, f".param snm_ret={snm_ret}")
    return spice.run(f"{title}\n{header}{body}", folder, "retention")


def test_cell_that_fails_at_the_full_rail_runs_one_rail(tmp_path):
    """With snm_ret above the hold SNM at 0.9 V (about 0.4 V at tt_25) the
    first pass fails at its first rail, the second pass is skipped, and
    the post script voids the run as it would with both passes."""
    run_retention("tt_25", tmp_path, 0.5)
    assert (tmp_path / "retention.txt").read_text().split()[:2] == ["0", "0.9"]
    assert len((tmp_path / "retention.txt").read_text().splitlines()) == 1
    assert not (tmp_path / "retention_low_gmin.txt").exists()
    assert not list(tmp_path.glob("low_gmin_rail_*"))
    with pytest.raises(PostError, match="no retention rail"):
        retention_figures(tmp_path)


def test_snm_script_runs_on_the_interpreter_that_python3_names(tmp_path):
    run_retention("tt_25", tmp_path, 0.5)
    lines = (tmp_path / "python.ngs").read_text().splitlines()
    assert lines[0] == "*ng_script"
    words = lines[1].replace("=", " = ").split()
    assert words[:3] == ["setcs", "python", "="]
    interpreter = words[3].strip('"')
    assert os.access(interpreter, os.X_OK)

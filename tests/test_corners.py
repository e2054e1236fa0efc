# ======================================================================
# test_corners.py   corners and limits read from the specification
# ======================================================================

import pytest

from atitune import corners
from atitune.corners import LimitsError


def test_corners_of_the_specification():
    assert len(corners.CORNERS) == 11
    assert corners.CORNERS["sf_m40"] == ("sf", -40)
    assert corners.VDD == 0.9
    assert corners.PARAMS["t_res"] == pytest.approx(20e-9)


def test_limit_of_a_row():
    assert corners.limit("write_margin") == ("min", 0.150)
    assert corners.limit("hold_leakage") == ("max", 1.0)


def test_missing_row_fails():
    with pytest.raises(LimitsError, match="no row nokit_margin"):
        corners.limit("nokit_margin")


def test_row_with_both_senses_fails():
    table = {"spec": [{"name": "write_margin", "min": 0.15, "max": 0.9}]}
    with pytest.raises(LimitsError, match="no single min or max"):
        corners.limit("write_margin", table)


def test_unequal_corners_fail():
    table = {"corner": [{"name": "tt_25", "process": "tt", "temp": 25, "vdd": 0.9, "params": {}},
                        {"name": "ss_m40", "process": "ss", "temp": -40, "vdd": 0.8,
                         "params": {}}]}
    with pytest.raises(LimitsError, match="differ"):
        corners._corners(table)


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "pd12t.limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(LimitsError, match="cannot be read"):
        corners._read(path)

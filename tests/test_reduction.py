# ======================================================================
# test_reduction.py   corners kept for the search's screen
# ======================================================================

import pytest

from atitune import corners
from atitune.corners import CORNERS, CornerError, Row
from atitune.evaluate import COLUMNS, EvaluateError, read_table

WRITE     = Row("write_margin_corners", "wm.write_margin", "min", 0.150)
RETENTION = Row("retention_corners", "retention.vdd_ret", "max", 0.500)
FLIPS     = Row("half_select_flips_corners", "halfsel.flips", "max", 0)


def evaluation(row, values, rest):
    """One full evaluation of a row's figure: values at some corners and
    rest at every other."""
    return {corner: {row.figure: values.get(corner, rest)} for corner in CORNERS}


def kept(row, *evaluations):
    return corners.reduce(list(evaluations), [row])[row.name]


# ----------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------

def test_min_row_keeps_its_lowest_corner_in_either_order():
    assert kept(WRITE, evaluation(WRITE, {"tt_25": 0.30, "ff_85": 0.25}, 0.40)) == ["ff_85"]
    assert kept(WRITE, evaluation(WRITE, {"tt_25": 0.25, "ff_85": 0.30}, 0.40)) == ["tt_25"]


def test_max_row_keeps_its_highest_corner_in_either_order():
    assert kept(RETENTION, evaluation(RETENTION, {"fs_85": 0.30, "sf_85": 0.25}, 0.20)) == ["fs_85"]
    assert kept(RETENTION, evaluation(RETENTION, {"fs_85": 0.25, "sf_85": 0.30}, 0.20)) == ["sf_85"]


def test_a_tie_keeps_both_corners():
    assert kept(WRITE, evaluation(WRITE, {"ss_85": 0.25, "tt_m40": 0.25}, 0.40)) == ["tt_m40", "ss_85"]


def test_worst_corner_of_each_evaluation_is_kept():
    first = evaluation(WRITE, {"tt_25": 0.25}, 0.40)
    second = evaluation(WRITE, {"ff_m40": 0.26}, 0.40)
    assert kept(WRITE, first, second) == ["tt_25", "ff_m40"]


# ----------------------------------------------------------------------
# Failing and near corners
# ----------------------------------------------------------------------

def test_corner_failing_by_another_mechanism_is_kept():
    # the seed: no write at the cold slow-PMOS corners, 0.120 V at fs_m40
    values = {"ss_m40": 0.0, "sf_m40": 0.0, "fs_m40": 0.120}
    assert kept(WRITE, evaluation(WRITE, values, 0.25)) == ["ss_m40", "sf_m40", "fs_m40"]


def test_guard_of_a_min_row_just_inside_and_just_past():
    edge = WRITE.limit * (1 + corners.GUARD)
    inside = evaluation(WRITE, {"tt_85": edge - 1e-6, "ff_85": 0.155}, 0.40)
    past = evaluation(WRITE, {"tt_85": edge + 1e-6, "ff_85": 0.155}, 0.40)
    assert kept(WRITE, inside) == ["tt_85", "ff_85"]
    assert kept(WRITE, past) == ["ff_85"]


def test_guard_of_a_max_row_just_inside_and_just_past():
    edge = RETENTION.limit * (1 - corners.GUARD)
    inside = evaluation(RETENTION, {"ss_85": edge + 1e-6, "fs_85": 0.41}, 0.20)
    past = evaluation(RETENTION, {"ss_85": edge - 1e-6, "fs_85": 0.41}, 0.20)
    assert kept(RETENTION, inside) == ["ss_85", "fs_85"]
    assert kept(RETENTION, past) == ["fs_85"]


def test_row_with_a_zero_limit_keeps_only_failing_corners_and_the_worst():
    values = evaluation(FLIPS, {"sf_m40": 1, "fs_85": 2}, 0)
    assert kept(FLIPS, values) == ["sf_m40", "fs_85"]


def test_failed_run_keeps_its_corner():
    values = evaluation(WRITE, {"ff_85": 0.25}, 0.40)
    values["tt_m40"] = {"wm.*": None}
    assert kept(WRITE, values) == ["tt_m40", "ff_85"]


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_corner_fails():
    values = evaluation(WRITE, {}, 0.40)
    del values["fs_m40"]
    with pytest.raises(CornerError, match="no fs_m40"):
        corners.reduce([values], [WRITE])


def test_missing_figure_fails():
    values = evaluation(WRITE, {}, 0.40)
    values["ss_85"] = {"wm.fails_at_vdd": 0}
    with pytest.raises(CornerError, match="no wm.write_margin at ss_85"):
        corners.reduce([values], [WRITE])


def test_value_that_is_not_a_number_fails():
    values = evaluation(WRITE, {"ss_85": float("nan")}, 0.40)
    with pytest.raises(CornerError, match="not a number"):
        corners.reduce([values], [WRITE])


def write_table(path, lines):
    path.write_text(",".join(COLUMNS) + "\n" + "".join(line + "\n" for line in lines))
    return path


def table_lines(values, candidate="c1"):
    return [f"k{index},{candidate},wm,{corner},0,ok,write_margin,{value},"
            for index, (corner, value) in enumerate(values.items())]


def test_evaluations_from_a_table(tmp_path):
    values = {corner: 0.40 for corner in CORNERS} | {"sf_m40": 0.0}
    lines = table_lines(values) + ["kf,c1,halfsel,tt_25,0,failed,,,ngspice exited",
                                   "ks,c1,wm,tt_25,3,ok,write_margin,0.01,"]
    table = read_table(write_table(tmp_path / "t.csv", lines))
    evaluations = corners.full_evaluations(table, ["c1"])
    assert evaluations[0]["sf_m40"]["wm.write_margin"] == 0.0
    assert evaluations[0]["tt_25"]["wm.write_margin"] == 0.40
    assert "halfsel.*" in evaluations[0]["tt_25"]
    assert corners.reduce(evaluations, [WRITE])[WRITE.name] == ["sf_m40"]


def test_table_missing_a_corner_fails(tmp_path):
    values = {corner: 0.40 for corner in CORNERS if corner != "ff_m40"}
    table = read_table(write_table(tmp_path / "t.csv", table_lines(values)))
    with pytest.raises(CornerError, match="c1 has no run at ff_m40"):
        corners.full_evaluations(table, ["c1"])


def test_garbled_table_fails(tmp_path):
    lines = table_lines({"tt_25": 0.4})
    lines[0] = lines[0].replace("0.4", "0.4x")
    with pytest.raises(EvaluateError, match="unreadable"):
        read_table(write_table(tmp_path / "t.csv", lines))
    with pytest.raises(EvaluateError, match="columns"):
        read_table(write_table(tmp_path / "u.csv", ["k1,c1,wm,tt_25,0,ok"]))
    (tmp_path / "v.csv").write_text("candidate,value\nc1,0.4\n")
    with pytest.raises(EvaluateError, match="not a table"):
        read_table(tmp_path / "v.csv")


# ----------------------------------------------------------------------
# Screen
# ----------------------------------------------------------------------

def test_screen_starts_at_the_plan_corners_and_follows_the_rows():
    rows = corners.corner_rows()
    assert corners.screen({}, rows)["wm"] == ["ss_m40", "sf_m40", "fs_m40"]
    screened = corners.screen({"write_margin_corners": ["tt_25"]}, rows)
    assert screened["wm"] == ["tt_25"]
    assert screened["rbl"] == ["ss_m40"]
    assert screened["leak"] == ["ff_85"]


def test_rows_of_the_screen_are_the_locked_corner_rows():
    names = [row.name for row in corners.corner_rows()]
    assert names == ["hold_snm_corners", "write_margin_corners", "retention_corners",
                     "half_select_disturb_corners", "half_select_flips_corners"]

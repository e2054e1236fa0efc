# ======================================================================
# test_pair_extraction.py   reading and judging of the pair comparison
# ======================================================================

import importlib.util

import pytest

from atitune import ROOT

SPEC = importlib.util.spec_from_file_location("pair_extraction",
                                              ROOT / "runs/pair_extraction/run.py")
pair = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pair)

MIN_ROW = {"name": "write_margin_corners", "figure": "wm.write_margin", "min": 0.150}
MAX_ROW = {"name": "half_select_disturb_corners", "figure": "halfsel.disturb", "max": 0.090}
STRETCH = {"name": "hold_leakage_corners", "figure": "leak.i_hold_na", "max": 1.0,
           "stretch": True}

WM_LOG = """\
write_margin_00 = 0.225
t_resolve_ns_00_ss unresolved at t_res
write_margin = 0.210937
fails_at_vdd = 0
t_resolve_ns = 1.25
"""
WM_POST = """\
static_margin = 0.39
ncurve_gap = 0
static_headroom = 0.179063
"""


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("row, value, expected", [
    (MIN_ROW, 0.1499, True), (MIN_ROW, 0.150, False), (MIN_ROW, 0.1501, False),
    (MAX_ROW, 0.0901, True), (MAX_ROW, 0.090, False), (MAX_ROW, 0.0899, False),
])
def test_past_a_limit(row, value, expected):
    assert pair.past(value, row) is expected


def test_no_value_cannot_be_judged():
    with pytest.raises(pair.PairError, match="no value"):
        pair.past(None, MIN_ROW)


@pytest.mark.parametrize("row, schematic, extracted, move", [
    (MIN_ROW, 0.1501, 0.1499, "extracted past"),
    (MIN_ROW, 0.1499, 0.1501, "schematic past"),
    (MAX_ROW, 0.0899, 0.0901, "extracted past"),
    (MAX_ROW, 0.0901, 0.0899, "schematic past"),
    (MAX_ROW, 0.0901, 0.0950, "both past"),
    (MAX_ROW, 0.0500, 0.0899, ""),
])
def test_movement_in_each_sense(row, schematic, extracted, move):
    assert pair.movement(schematic, extracted, [row]) == move


def test_a_stretch_row_counts_apart_from_a_gating_one():
    locked = dict(STRETCH, name="hold_leakage", stretch=False)
    assert pair.side_past(1.01, [STRETCH]) == "stretch"
    assert pair.side_past(1.01, [locked, STRETCH]) == "gating"
    assert pair.side_past(0.99, [locked, STRETCH]) == ""


def test_rows_at_a_corner_come_from_the_configuration():
    rows = pair.spec_rows()
    names = {row["name"] for row in pair.nominal_rows(rows, "leak", "i_hold_na", "ff_85")}
    assert names == {"hold_leakage", "hold_leakage_corners"}
    names = {row["name"] for row in pair.nominal_rows(rows, "leak", "i_hold_na", "tt_25")}
    assert names == {"hold_leakage_corners"}
    names = {row["name"] for row in pair.nominal_rows(rows, "wm", "write_margin", "ss_m40")}
    assert names == {"write_margin_corners"}
    assert len(pair.corner_names()) == 11


@pytest.mark.parametrize("row, values, worst", [
    (MIN_ROW, [(0.20, "tt_25 sample 1"), (0.18, "tt_25 sample 2")], (0.18, "tt_25 sample 2")),
    (MIN_ROW, [(0.18, "tt_25 sample 1"), (0.20, "tt_25 sample 2")], (0.18, "tt_25 sample 1")),
    (MAX_ROW, [(0.05, "tt_25 sample 1"), (0.07, "tt_25 sample 2")], (0.07, "tt_25 sample 2")),
    (MAX_ROW, [(0.07, "tt_25 sample 1"), (0.05, "tt_25 sample 2")], (0.07, "tt_25 sample 1")),
    (MIN_ROW, [(0.0, "ss_m40 sample 1"), (0.0, "sf_m40 sample 1")], (0.0, "ss_m40 sample 1")),
])
def test_worst_sample_in_both_orders(row, values, worst):
    assert pair.worst_sample(values, row) == worst


def test_worst_of_no_samples_fails():
    with pytest.raises(pair.PairError, match="no sample"):
        pair.worst_sample([], MIN_ROW)


# ----------------------------------------------------------------------
# Logs and values.csv
# ----------------------------------------------------------------------

def test_log_figures_are_read():
    found = pair.log_figures(WM_LOG + WM_POST, pair.NEEDED["wm"], "log")
    assert found["write_margin"] == pytest.approx(0.210937)
    assert found["t_resolve_ns"] == pytest.approx(1.25)
    assert found["ncurve_gap"] == 0


def test_a_missing_figure_fails():
    with pytest.raises(pair.PairError, match="no static_headroom"):
        pair.log_figures(WM_LOG + "ncurve_gap = 0\n", pair.NEEDED["wm"], "log")


@pytest.mark.parametrize("line", ["static_headroom = 0.17x", "static_headroom =",
                                  "static_headroom = 0.1 V"])
def test_a_garbled_line_fails(line):
    text = WM_LOG + "ncurve_gap = 0\n" + line + "\n"
    with pytest.raises(pair.PairError, match="garbled"):
        pair.log_figures(text, pair.NEEDED["wm"], "log")


def test_a_figure_printed_twice_with_two_values_fails():
    text = WM_LOG + WM_POST + "write_margin = 0.3\n"
    with pytest.raises(pair.PairError, match="printed as"):
        pair.log_figures(text, pair.NEEDED["wm"], "log")


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_values_must_name_the_netlist(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["write_margin_corners,tt_25,0.21,V,schematic"])
    assert pair.read_values(path, "schematic") == {"write_margin_corners": [(0.21, "tt_25")]}
    with pytest.raises(pair.PairError, match="not the layout"):
        pair.read_values(path, "layout")


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["write_margin_corners,tt_25,none,V,layout"])
    with pytest.raises(pair.PairError, match="unreadable"):
        pair.read_values(path, "layout")
    with pytest.raises(pair.PairError, match="missing"):
        pair.read_values(tmp_path / "other.csv", "layout")


def wm_sim(out, log=WM_LOG, values=None, netlist="layout"):
    folder = out / "spec" / "wm" / "tt_25"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(WM_POST)
    write_values(out / "spec" / "values.csv", values or [
        f"write_margin_corners,tt_25,0.210937,V,{netlist}",
        f"write_margin_ncurve_gap_corners,tt_25,0.0,V,{netlist}",
        f"write_margin_static_headroom_corners,tt_25,0.179063,V,{netlist}"])
    return out


def test_point_figures_of_a_sim(tmp_path):
    out = wm_sim(tmp_path / "sim")
    figures = pair.point_figures(out, "wm", "tt_25", "extracted", pair.spec_rows())
    assert figures == {"write_margin": 0.210937, "fails_at_vdd": 0, "static_headroom": 0.179063,
                       "ncurve_gap": 0, "t_resolve_ns": 1.25}


def test_values_that_disagree_with_the_log_fail(tmp_path):
    out = wm_sim(tmp_path / "sim", values=[
        "write_margin_corners,tt_25,0.22,V,layout",
        "write_margin_ncurve_gap_corners,tt_25,0.0,V,layout",
        "write_margin_static_headroom_corners,tt_25,0.179063,V,layout"])
    with pytest.raises(pair.PairError, match="in values.csv"):
        pair.point_figures(out, "wm", "tt_25", "extracted", pair.spec_rows())


def test_a_row_missing_from_values_fails(tmp_path):
    out = wm_sim(tmp_path / "sim", values=["write_margin_corners,tt_25,0.210937,V,layout"])
    with pytest.raises(pair.PairError, match="values.csv has no write_margin_static_headroom_corners"):
        pair.point_figures(out, "wm", "tt_25", "extracted", pair.spec_rows())


def test_a_writing_cell_without_a_resolve_time_fails(tmp_path):
    out = wm_sim(tmp_path / "sim", log=WM_LOG.replace("t_resolve_ns = 1.25\n", ""))
    with pytest.raises(pair.PairError, match="no t_resolve_ns"):
        pair.point_figures(out, "wm", "tt_25", "extracted", pair.spec_rows())


def test_a_run_without_its_log_fails(tmp_path):
    with pytest.raises(pair.PairError, match="no run.log"):
        pair.point_figures(tmp_path, "leak", "ff_85", "extracted", pair.spec_rows())


# ----------------------------------------------------------------------
# Rows that move
# ----------------------------------------------------------------------

MOVE = ([MIN_ROW], "ss_m40", 0.16, 0.12, "extracted past", "write_margin")


def test_a_move_needs_its_mechanism():
    with pytest.raises(pair.PairError, match="no mechanism for write_margin_corners"):
        pair.moves_section([MOVE], {}, 5)
    lines = pair.moves_section([MOVE], {"write_margin_corners": "X is slow."}, 5)
    assert any("ss_m40 (0.1600 to 0.1200)" in line and "X is slow." in line for line in lines)


def test_a_mechanism_of_no_move_fails():
    with pytest.raises(pair.PairError, match="did not move"):
        pair.moves_section([MOVE], {"write_margin_corners": "X is slow.",
                                    "half_select_disturb_corners": "stale"}, 5)

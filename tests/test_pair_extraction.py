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


@pytest.mark.parametrize("row", [MIN_ROW, MAX_ROW])
def test_no_value_is_past(row):
    assert pair.past(None, row) is True
    assert pair.past(float("nan"), row) is True
    assert pair.movement(0.05, None, [MAX_ROW]) == "extracted past"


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
    with pytest.raises(pair.PairError, match="has no write_margin_static_headroom_corners"):
        pair.point_figures(out, "wm", "tt_25", "extracted", pair.spec_rows())


def test_a_writing_cell_without_a_resolve_time_fails(tmp_path):
    out = wm_sim(tmp_path / "sim", log=WM_LOG.replace("t_resolve_ns = 1.25\n", ""))
    with pytest.raises(pair.PairError, match="no t_resolve_ns"):
        pair.point_figures(out, "wm", "tt_25", "extracted", pair.spec_rows())


def test_a_run_without_its_log_fails(tmp_path):
    with pytest.raises(pair.PairError, match="no run.log"):
        pair.point_figures(tmp_path, "leak", "ff_85", "extracted", pair.spec_rows())


PRINTED = """\
leak tt_m40: the post of bench leak exited with 1: post leak: error: pattern 00: differ
row hold_leakage, not measured: 1 of 1 runs gave no value: at tt_m40, post leak: error
row hold_leakage_corners, not measured: 1 of 1 runs gave no value: at tt_m40, post leak: error
Not a sign-off. Extracted netlists; runs in build/pair_extraction/extracted/leak_tt_m40/spec
"""


def test_rows_reported_as_not_measured():
    found = pair.unmeasured(PRINTED)
    assert set(found) == {"hold_leakage", "hold_leakage_corners"}
    assert found["hold_leakage_corners"].endswith("post leak: error")


def test_a_run_reported_as_not_measured_is_a_fault(tmp_path):
    entries = pair.point_rows(tmp_path, PRINTED, "extracted", "leak", "tt_m40",
                              pair.spec_rows())
    assert entries == [{"form": "extracted", "bench": "leak", "corner": "tt_m40",
                        "figure": "fault", "value": "",
                        "note": "1 of 1 runs gave no value: at tt_m40, post leak: error"}]


def test_a_run_reported_as_measured_must_hold_its_figures(tmp_path):
    with pytest.raises(pair.PairError, match="no run.log"):
        pair.point_rows(tmp_path, "row hold_leakage_corners, met: 0.1 nA\n", "extracted",
                        "leak", "tt_m40", pair.spec_rows())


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


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

COMMIT = ("c" * 40, "Draw the pair")

FIGURES = {"wm": {"write_margin": 0.2, "fails_at_vdd": 0, "static_headroom": 0.1,
                  "ncurve_gap": 0, "t_resolve_ns": 0.5},
           "halfsel": {"disturb": 0.04, "flips": 0, "worst_row": 1, "worst_column": 0,
                       "worst_cycle": 2, "worst_write": 0, "worst_narrow": 0,
                       "worst_column_kind": 1},
           "leak": {"i_hold_na": 0.5}}


def tables(folder, extracted_margin=0.2, drop=None, fault=None):
    points, cost = [], []
    for form in pair.FORMS:
        for bench, figures in FIGURES.items():
            for corner in pair.corner_names():
                shown = figures
                if (form, bench, corner) == fault:
                    points.append({"form": form, "bench": bench, "corner": corner,
                                   "figure": "fault", "value": "", "note": "post error"})
                    shown = {}
                for name, value in shown.items():
                    if name == "write_margin" and form == "extracted" and corner == "tt_m40":
                        value = extracted_margin
                    if (form, bench, corner, name) != drop:
                        points.append({"form": form, "bench": bench, "corner": corner,
                                       "figure": name, "value": repr(float(value)),
                                       "note": ""})
                cost.append({"stage": "corners", "form": form, "bench": bench,
                             "corner": corner, "core_s": "2.0", "wall_s": "2.0"})
    pair.write_table(folder / "points.csv", points, pair.POINT_HEADER, COMMIT, "run.py")
    pair.write_table(folder / "cost.csv", cost, pair.COST_HEADER, COMMIT, "run.py")
    return folder


@pytest.fixture(autouse=True)
def design_commit(monkeypatch):
    monkeypatch.setattr(pair, "design_commit_of", lambda commit: "0ca807d")


def report(folder, mechanisms=""):
    (folder / "mechanisms.toml").write_text(mechanisms)
    pair.write_report(folder / "report.md", folder / "points.csv", folder / "samples.csv",
                      folder / "cost.csv", folder / "mechanisms.toml")
    return (folder / "report.md").read_text()


def test_report_marks_a_row_just_past_its_limit(tmp_path):
    text = report(tables(tmp_path, extracted_margin=0.1499),
                  'write_margin_corners = "The write is slow."')
    assert text.startswith("<!-- generated by runs/pair_extraction/run.py")
    assert "| tt_m40 | min 0.15 (write_margin_corners) | 0.2000 | 0.1499 | -0.0501 | " \
           "**extracted past** |" in text
    assert "The write is slow." in text


def test_report_of_a_row_just_within_has_no_mark(tmp_path):
    text = report(tables(tmp_path, extracted_margin=0.150))
    assert "**extracted past**" not in text
    assert "No row moves past its limit" in text


def test_report_of_a_missing_figure_fails(tmp_path):
    with pytest.raises(pair.PairError, match="lacks static_headroom"):
        report(tables(tmp_path, drop=("extracted", "wm", "ff_85", "static_headroom")))


def test_report_of_a_garbled_table_fails(tmp_path):
    tables(tmp_path)
    path = tmp_path / "points.csv"
    path.write_text(path.read_text().replace("0.5,\n", "0.5x,\n", 1))
    with pytest.raises(pair.PairError, match="unreadable row"):
        report(tmp_path)


def test_report_of_a_run_that_gave_no_figure(tmp_path):
    folder = tables(tmp_path, fault=("extracted", "leak", "tt_m40"))
    with pytest.raises(pair.PairError, match="no mechanism for hold_leakage_corners"):
        report(folder)
    text = report(folder, 'hold_leakage_corners = "The currents are femtoamperes."')
    assert "| tt_m40 | max 1 (hold_leakage_corners, stretch) | 0.5 | not measured |  | " \
           "**extracted not measured** (stretch) |" in text
    assert "| leak | tt_m40 | extracted | post error |" in text


# ----------------------------------------------------------------------
# Probe netlists and readers
# ----------------------------------------------------------------------

PROBE_SPEC = importlib.util.spec_from_file_location("pair_probe",
                                                    ROOT / "runs/pair_extraction/probe.py")
probe = importlib.util.module_from_spec(PROBE_SPEC)
PROBE_SPEC.loader.exec_module(probe)

EXTRACTED = """\
.subckt pd12t_pair Q0 QB0 X VSS
X0 Q0__a1 QB0__a2 X__a3 VSS__a4 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.2 ps=1.4 w=0.42 l=0.15
X1 QB0__b1 Q0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.5 as=0.6 ps=2.2 w=1 l=0.18
Cw0 Q0__a1 X__a3 1e-17
Cw1 QB0__b1 VSS 2e-17
Rw0 X X__a3 100
.ends pd12t_pair"""


def test_strip_the_wiring_capacitors_of_a_net():
    text = probe.strip(EXTRACTED, "c", {"X"})
    assert "Cw0" not in text and "Cw1" in text and "Rw0" in text
    assert "ad=0.1 pd=1.3 as=0.2 ps=1.4" in text


def test_strip_the_diffusion_of_a_net_on_drain_and_source():
    text = probe.strip(EXTRACTED, "j", {"X"})
    assert "ad=0.1 pd=1.3 as=0 ps=0" in text
    assert "ad=0.3 pd=1.5 as=0.6 ps=2.2" in text
    text = probe.strip(EXTRACTED, "j", {"QB0"})
    assert "ad=0 pd=0 as=0.6 ps=2.2" in text
    assert "ad=0.1 pd=1.3 as=0.2 ps=1.4" in text


def test_strip_everything():
    text = probe.strip(EXTRACTED, "cj", None)
    assert "Cw" not in text and "Rw0" in text
    assert text.count("ad=0 pd=0 as=0 ps=0") == 2


def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))
    return path


def test_write_figures_of_a_write_that_holds_and_one_that_does_not(tmp_path):
    # time, Q0, time, QB0, time, X
    rows = [(time, q, time, qb, time, x) for time, q, qb, x in
            ((0, 0.9, 0.0, 0.9), (6e-9, 0.4, 0.5, -0.2), (10.4e-9, 0.2, 0.7, 0.9),
             (26e-9, 0.0, 0.9, 0.9), (31e-9, 0.0, 0.9, 0.9))]
    write_wave(tmp_path / "wave.txt", rows)
    found = probe.write_figures(tmp_path, 0, 0.9)
    assert found["fall"] == pytest.approx(0.1) and found["rewrite"] == pytest.approx(0.5)
    assert found["writes"] and found["x_low"] == pytest.approx(0.9)
    rows[-1] = (31e-9, 0.1, 31e-9, 0.8, 31e-9, 0.9)
    write_wave(tmp_path / "wave.txt", rows)
    assert not probe.write_figures(tmp_path, 0, 0.9)["writes"]


@pytest.mark.parametrize("text", ["", "0 0.9 0 0\n", "0 0.9 0 x 0 0.1\n"])
def test_a_garbled_or_empty_wave_fails(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(probe.PairError):
        probe.read_wave(tmp_path / "wave.txt", probe.WAVES)


def test_leak_currents_and_a_garbled_line(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text("00 0.9 0 0.9 0 0.9 2.0E-14 1.9E-14\n")
    assert probe.leak_figures(path) == {"00": (2.0e-14, 1.9e-14)}
    path.write_text("00 0.9 0 0.9 0 0.9 2.0E-14\n")
    with pytest.raises(probe.PairError, match="garbled"):
        probe.leak_figures(path)


def test_an_option_is_replaced_in_the_deck(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.option seed=1 gmin=1e-15\n.control\nop\n.endc\n.end\n")

    def ngspice(command, cwd, **_):
        return type("Result", (), {"returncode": 0, "stderr": "",
                                   "stdout": "Compatibility modes selected: hs a\n"})()

    monkeypatch.setattr(probe.subprocess, "run", ngspice)
    probe.run_deck(deck, "", "quit", tmp_path / "run", {"gmin": "1e-16"})
    text = (tmp_path / "run" / "run.sp").read_text()
    assert ".option seed=1 gmin=1e-16\n" in text and ".control\nquit\n.endc" in text
    with pytest.raises(probe.PairError, match="0 .option lines set abstol"):
        probe.run_deck(deck, "", "quit", tmp_path / "run", {"abstol": "1e-15"})

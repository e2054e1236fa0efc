# ======================================================================
# test_bench_cost.py   reading code of the bench cost record
# ======================================================================

import importlib.util
import os

import pytest

from atitune import ROOT

SPEC = importlib.util.spec_from_file_location("bench_cost", ROOT / "runs/bench_cost/run.py")
cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cost)

BEFORE = ("a" * 40, "Old benches")
AFTER  = ("b" * 40, "New benches")


def write(path, text, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (mtime, mtime))


def run_folder(folder, times):
    for name, mtime in times.items():
        write(folder / name, "x = 1\n", mtime)
    return folder


# Creation of a log by path, else at the time of its .cmd file
CREATED = {}


def created(path):
    return CREATED.get(path, path.with_name(path.name + ".cmd").stat().st_mtime)


@pytest.fixture(autouse=True)
def creation_times(monkeypatch):
    monkeypatch.setattr(cost, "birth_time", created)


# ----------------------------------------------------------------------
# Run folders of the spec stage
# ----------------------------------------------------------------------

@pytest.mark.parametrize("run, post", [(5.0, 2.0), (2.0, 5.0)])
def test_run_seconds_add_the_run_and_its_post(tmp_path, run, post):
    folder = run_folder(tmp_path, {"run.log.cmd": 1000.0, "run.log": 1000.0 + run,
                                   "post.log.cmd": 1100.0, "post.log": 1100.0 + post})
    assert cost.run_seconds(folder) == pytest.approx(7.0)


def test_run_seconds_leave_out_the_waits_for_a_core(tmp_path):
    # signoff writes the command of a queued run, and of a post, ahead
    folder = run_folder(tmp_path, {"run.log.cmd": 900.0, "run.log": 1030.0,
                                   "post.log.cmd": 1030.0, "post.log": 1062.0})
    CREATED[folder / "run.log"] = 1000.0
    CREATED[folder / "post.log"] = 1060.0
    assert cost.run_seconds(folder) == pytest.approx(32.0)


def test_run_without_a_post(tmp_path):
    folder = run_folder(tmp_path, {"run.log.cmd": 1000.0, "run.log": 1004.0})
    assert cost.run_seconds(folder) == pytest.approx(4.0)


def test_birth_time_of_a_new_file(tmp_path, monkeypatch):
    monkeypatch.undo()
    path = tmp_path / "run.log"
    path.write_text("")
    assert cost.birth_time(path) == pytest.approx(path.stat().st_mtime, abs=5)


def test_missing_birth_time_fails(tmp_path, monkeypatch):
    monkeypatch.undo()
    with pytest.raises(cost.CostError, match="no creation time"):
        cost.birth_time(tmp_path / "missing")


@pytest.mark.parametrize("missing", ["run.log.cmd", "run.log", "post.log"])
def test_run_without_its_command_or_a_log_fails(tmp_path, missing):
    times = {"run.log.cmd": 1000.0, "run.log": 1004.0, "post.log.cmd": 1004.0,
             "post.log": 1005.0}
    del times[missing]
    with pytest.raises(cost.CostError, match=missing):
        cost.run_seconds(run_folder(tmp_path, times))


def test_stage_seconds_by_bench(tmp_path):
    run_folder(tmp_path / "rbl/ss_m40", {"run.log.cmd": 100.0, "run.log": 130.0})
    run_folder(tmp_path / "rbl/ss_m40_sample_1", {"run.log.cmd": 100.0, "run.log": 110.0})
    run_folder(tmp_path / "leak/ff_85", {"run.log.cmd": 50.0, "run.log": 50.5})
    found = cost.stage_seconds(tmp_path, ("rbl", "leak"))
    assert found["rbl"] == pytest.approx({"ss_m40": 30.0, "ss_m40_sample_1": 10.0})
    assert found["leak"] == pytest.approx({"ff_85": 0.5})


@pytest.mark.parametrize("empty", [False, True])
def test_stage_without_a_bench_fails(tmp_path, empty):
    run_folder(tmp_path / "rbl/ss_m40", {"run.log.cmd": 100.0, "run.log": 130.0})
    if empty:
        (tmp_path / "leak").mkdir()
    with pytest.raises(cost.CostError, match="leak"):
        cost.stage_seconds(tmp_path, ("rbl", "leak"))


# ----------------------------------------------------------------------
# Runs of one point
# ----------------------------------------------------------------------

def point(out, names, text="t_droop_ns = 1.7\n"):
    for name in names:
        write(out / "spec/rbl" / name / "run.log", text, 0)


def test_point_with_every_run(tmp_path):
    point(tmp_path, ["ss_m40", "ss_m40_sample_1", "ss_m40_sample_2"])
    cost.check_runs(tmp_path, "rbl", "ss_m40", 2)


def test_run_share_of_a_sampled_point_leaves_out_the_nominal_run(tmp_path):
    for name, seconds in (("ss_m40", 30.0), ("ss_m40_sample_1", 8.0), ("ss_m40_sample_2", 12.0)):
        run_folder(tmp_path / "spec/rbl" / name, {"run.log.cmd": 100.0, "run.log": 100.0 + seconds})
    assert cost.run_share(tmp_path, "rbl", "ss_m40", 2) == pytest.approx(10.0)
    assert cost.run_share(tmp_path, "rbl", "ss_m40", 0) == pytest.approx(30.0)


def test_point_without_a_sample_fails(tmp_path):
    point(tmp_path, ["ss_m40", "ss_m40_sample_1"])
    with pytest.raises(cost.CostError, match="ss_m40_sample_2"):
        cost.check_runs(tmp_path, "rbl", "ss_m40", 2)


def test_point_whose_run_printed_no_figure_fails(tmp_path):
    point(tmp_path, ["ss_m40"], "error: RBL stays above 0.81 V\n")
    with pytest.raises(cost.CostError, match="no figure"):
        cost.check_runs(tmp_path, "rbl", "ss_m40", 0)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def rows(before_nominal=10.0, before_sampled=40.0, after_nominal=4.0, after_sampled=16.0):
    found = []
    for side, nominal, sampled in (("before", before_nominal, before_sampled),
                                   ("after", after_nominal, after_sampled)):
        for repeat in (0, 1):
            for corner, samples, value in (("tt_25", 0, nominal), ("ss_m40", 0, nominal),
                                           ("ss_m40", 2, sampled)):
                found.append({"side": side, "bench": "rbl", "corner": corner,
                              "samples": samples, "repeat": repeat, "core_s": value,
                              "run_s": value / 2})
    return found


def test_table_reads_back(tmp_path):
    path = tmp_path / "points.csv"
    cost.write_table(path, rows(), cost.POINT_HEADER, {"before": BEFORE, "after": AFTER},
                     "runs/bench_cost/run.py --before x --after y")
    found, commits, command = cost.read_table(path, cost.POINT_HEADER)
    assert found == rows()
    assert commits == {"before": BEFORE, "after": AFTER}
    assert command == "runs/bench_cost/run.py --before x --after y"


@pytest.mark.parametrize("change, message", [
    ((",4.0,", ",4.0x,"), "unreadable row"),
    (("side,bench", "side,kind"), "columns"),
    ((f"# after {'b' * 40}", f"# after {'b' * 39}"), "garbled commit"),
    (("# command ", "# kommand "), "command"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "points.csv"
    cost.write_table(path, rows(), cost.POINT_HEADER, {"before": BEFORE, "after": AFTER}, "run")
    path.write_text(path.read_text().replace(*change, 1))
    with pytest.raises(cost.CostError, match=message):
        cost.read_table(path, cost.POINT_HEADER)


def test_missing_table_fails(tmp_path):
    with pytest.raises(cost.CostError, match="cannot be read"):
        cost.read_table(tmp_path / "points.csv", cost.POINT_HEADER)


# ----------------------------------------------------------------------
# Per run
# ----------------------------------------------------------------------

def test_sampled_point_is_shared_among_its_samples():
    costs = cost.per_run(rows(), "before", "rbl")
    assert costs[("tt_25", 0)] == pytest.approx((10.0, 0.0, 5.0))
    assert costs[("ss_m40", 2)] == pytest.approx((15.0, 0.0, 20.0))


@pytest.mark.parametrize("sampled, fails", [(10.0, True), (10.001, False)])
def test_sampled_point_no_dearer_than_its_nominal_run_fails(sampled, fails):
    table = rows(before_sampled=sampled)
    if fails:
        with pytest.raises(cost.CostError, match="no more than its nominal"):
            cost.per_run(table, "before", "rbl")
    else:
        cost.per_run(table, "before", "rbl")


def test_point_with_one_repeat_fails():
    table = [row for row in rows() if row["repeat"] == 0]
    with pytest.raises(cost.CostError, match="at least 2"):
        cost.per_run(table, "before", "rbl")


@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_spread_is_the_widest_of_the_repeats_in_either_order(first, second):
    table = rows()
    for row in table:
        if row["side"] == "before" and row["corner"] == "tt_25":
            row["core_s"] = first if row["repeat"] == 0 else second
    assert cost.per_run(table, "before", "rbl")[("tt_25", 0)][1] == pytest.approx(2.0 / 11.0)


# 10 and LIMIT spread by exactly SPREAD of their mean
LIMIT = 10.0 * (1 + cost.SPREAD / 2) / (1 - cost.SPREAD / 2)


@pytest.mark.parametrize("high, flagged", [(LIMIT * 0.999, False), (LIMIT * 1.001, True)])
def test_spread_just_past_its_limit_is_flagged(tmp_path, high, flagged):
    table = rows()
    for row in table:
        if row["side"] == "after" and row["corner"] == "tt_25":
            row["core_s"] = 10.0 if row["repeat"] == 0 else high
    path = tmp_path / "points.csv"
    cost.write_table(path, table, cost.POINT_HEADER, {"before": BEFORE, "after": AFTER}, "run")
    cost.write_report(tmp_path / "report.md", path, tmp_path / "spec.csv")
    text = (tmp_path / "report.md").read_text()
    assert ("rbl tt_25 nominal after" in text) == flagged
    assert text.startswith(f"<!-- {cost.FIRST} -->")


def test_changes_are_listed_by_folder(tmp_path):
    path = tmp_path / "points.csv"
    cost.write_table(path, rows(), cost.POINT_HEADER, {"before": BEFORE, "after": AFTER}, "run")
    for name, scale in (("1_first", 0.5), ("2_second", 0.25)):
        table = [dict(row, core_s=row["core_s"] * (scale if row["side"] == "after" else 1))
                 for row in rows(after_nominal=10.0, after_sampled=40.0)]
        (tmp_path / "changes" / name).mkdir(parents=True)
        cost.write_table(tmp_path / "changes" / name / "points.csv", table, cost.POINT_HEADER,
                         {"before": BEFORE, "after": AFTER}, "run")
    cost.write_report(tmp_path / "report.md", path, tmp_path / "spec.csv", tmp_path / "changes")
    text = (tmp_path / "report.md").read_text()
    assert "| 1_first | aaaaaaa | bbbbbbb | New benches |" in text
    assert "| 1_first | rbl | tt_25 nominal | 10.00 | 5.00 | 0.50 |" in text
    assert "| 2_second | rbl | ss_m40, a sample | 15.00 | 3.75 | 0.25 |" in text
    assert text.index("1_first") < text.index("2_second")


def test_change_folder_without_its_table_fails(tmp_path):
    path = tmp_path / "points.csv"
    cost.write_table(path, rows(), cost.POINT_HEADER, {"before": BEFORE, "after": AFTER}, "run")
    (tmp_path / "changes/1_first").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="cannot be read"):
        cost.write_report(tmp_path / "report.md", path, tmp_path / "spec.csv",
                          tmp_path / "changes")


@pytest.mark.parametrize("hosts, shown", [
    (("AMD EPYC, 8 cores", "AMD EPYC, 8 cores"), "The machine was AMD EPYC, 8 cores"),
    (("AMD EPYC, 8 cores", "AMD EPYC, 4 cores"), "do not name one machine"),
    (("AMD EPYC, 8 cores", None), "do not name one machine"),
    ((None, "AMD EPYC, 8 cores"), "do not name one machine"),
])
def test_report_names_the_machine_of_both_tables(tmp_path, hosts, shown):
    cost.write_table(tmp_path / "points.csv", rows(), cost.POINT_HEADER,
                     {"before": BEFORE, "after": AFTER}, "run", hosts[0])
    cost.write_table(tmp_path / "spec.csv", spec_rows(), cost.SPEC_HEADER,
                     {"before": BEFORE, "after": AFTER}, "run", hosts[1])
    cost.write_report(tmp_path / "report.md", tmp_path / "points.csv", tmp_path / "spec.csv")
    assert shown in (tmp_path / "report.md").read_text()


def test_report_without_a_table_fails(tmp_path):
    with pytest.raises(cost.CostError, match="neither"):
        cost.write_report(tmp_path / "report.md", tmp_path / "points.csv",
                          tmp_path / "spec.csv")


def spec_rows(after_rbl_runs=31):
    found = []
    for side, scale in (("before", 1.0), ("after", 0.5)):
        found.append({"side": side, "bench": "total", "runs": 300, "core_s": 4000 * scale})
        for bench in cost.BENCHES:
            runs = after_rbl_runs if (side, bench) == ("after", "rbl") else 31
            found.append({"side": side, "bench": bench, "runs": runs, "core_s": 500 * scale})
    return found


def test_spec_section_gives_the_ratio(tmp_path):
    path = tmp_path / "spec.csv"
    cost.write_table(path, spec_rows(), cost.SPEC_HEADER, {"before": BEFORE, "after": AFTER},
                     "run")
    cost.write_report(tmp_path / "report.md", tmp_path / "points.csv", path)
    text = (tmp_path / "report.md").read_text()
    assert "| total, with signoff's own work | | 4000 | 2000 | 0.50 |" in text
    assert "| rbl | 31 | 500 | 250 | 0.50 |" in text


def test_spec_section_without_a_bench_fails(tmp_path):
    path = tmp_path / "spec.csv"
    table = [row for row in spec_rows() if (row["side"], row["bench"]) != ("after", "leak")]
    cost.write_table(path, table, cost.SPEC_HEADER, {"before": BEFORE, "after": AFTER}, "run")
    with pytest.raises(cost.CostError, match="no leak row for after"):
        cost.write_report(tmp_path / "report.md", tmp_path / "points.csv", path)


# ----------------------------------------------------------------------
# Figures of two sims
# ----------------------------------------------------------------------

FIGURES = importlib.util.spec_from_file_location("bench_figures",
                                                 ROOT / "runs/bench_cost/figures.py")
figures = importlib.util.module_from_spec(FIGURES)
FIGURES.loader.exec_module(figures)

RBL   = {"t_droop_ns": 1.7005, "read1_droop_mv": -2.5386, "read_disturb_mv": 30.0898}
SNM   = {"hold_snm": 0.397231, "hold_monostable": 0, "snm_method_gap": 3.1e-05}
RAILS = [(0.9, 0.41), (0.7, 0.31), (0.4, 0.16), (0.25, 0.021)]


def sim(folder, rbl=None, snm=None, rails=RAILS, low_gmin=RAILS):
    lines = "".join(f"{name} = {value}\n" for name, value in (rbl or RBL).items())
    write(folder / "spec/rbl/ss_m40/run.log", lines, 0)
    lines = "".join(f"{name} = {value}\n" for name, value in (snm or SNM).items())
    write(folder / "spec/snm/tt_25_sample_3/post.log", lines, 0)
    write(folder / "spec/snm/tt_25_sample_3/run.log", "", 0)
    retention = folder / "spec/retention/fs_85"
    write(retention / "run.log", "", 0)
    write(retention / "post.log", "vdd_ret = 0.25\nret_snm = 0.021\n", 0)
    for log, found in (("retention.txt", rails), ("retention_low_gmin.txt", low_gmin)):
        if found is not None:
            write(retention / log, "".join(f"{index} {rail} {snm} 1\n"
                                           for index, (rail, snm) in enumerate(found)), 0)
    return folder


def misses_of(tmp_path, first, second):
    misses, largest, runs, compared = figures.compare(sim(tmp_path / "a", **first),
                                                      sim(tmp_path / "b", **second))
    assert runs == 3
    return misses, largest


def test_equal_sims_agree(tmp_path):
    misses, largest, runs, compared = figures.compare(sim(tmp_path / "a"), sim(tmp_path / "b"))
    assert misses == []
    assert largest["t_droop_ns"][0] == 0
    # rbl 3, snm 3, ret_snm, vdd_ret and 4 rails in each pass
    assert (runs, compared) == (3, 3 + 3 + 1 + 1 + 2 * 4)


@pytest.mark.parametrize("share, missed", [(0.00499, False), (0.00501, True)])
@pytest.mark.parametrize("sign", [1, -1])
def test_droop_just_past_half_a_percent_of_the_first(tmp_path, share, missed, sign):
    changed = {"rbl": dict(RBL, t_droop_ns=RBL["t_droop_ns"] * (1 + sign * share))}
    misses, _ = misses_of(tmp_path, {}, changed)
    assert [miss.figure for miss in misses] == (["t_droop_ns"] if missed else [])


@pytest.mark.parametrize("offset, missed", [(0.999, False), (1.001, True)])
def test_read1_droop_just_past_1_mv(tmp_path, offset, missed):
    changed = {"rbl": dict(RBL, read1_droop_mv=RBL["read1_droop_mv"] + offset)}
    misses, _ = misses_of(tmp_path, {}, changed)
    assert [miss.figure for miss in misses] == (["read1_droop_mv"] if missed else [])


@pytest.mark.parametrize("offset, missed", [(0.999e-3, False), (1.001e-3, True)])
def test_snm_just_past_1_mv(tmp_path, offset, missed):
    misses, _ = misses_of(tmp_path, {}, {"snm": dict(SNM, hold_snm=SNM["hold_snm"] - offset)})
    assert [miss.figure for miss in misses] == (["hold_snm"] if missed else [])


def test_flag_must_be_equal(tmp_path):
    misses, _ = misses_of(tmp_path, {}, {"snm": dict(SNM, hold_monostable=1)})
    assert [miss.figure for miss in misses] == ["hold_monostable"]


def test_figure_printed_by_one_run_only_misses(tmp_path):
    short = {name: value for name, value in SNM.items() if name != "snm_method_gap"}
    misses, _ = misses_of(tmp_path, {}, {"snm": short})
    assert [(miss.figure, miss.why) for miss in misses] == \
        [("snm_method_gap", "printed by one run only")]


def test_run_in_one_sim_only_misses(tmp_path):
    sim(tmp_path / "a")
    write(tmp_path / "a/spec/rbl/tt_25/run.log", "t_droop_ns = 0.2\n", 0)
    misses, _, _, _ = figures.compare(tmp_path / "a", sim(tmp_path / "b"))
    assert [(miss.run, miss.why) for miss in misses] == \
        [("rbl tt_25", "the run is in one folder only")]


def test_figure_without_a_bound_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="t_new"):
        misses_of(tmp_path, {"rbl": dict(RBL, t_new=1.0)}, {"rbl": dict(RBL, t_new=1.0)})


def test_rail_snm_just_past_1_mv_misses(tmp_path):
    moved = [(rail, snm + (1.001e-3 if rail == 0.4 else 0.999e-3)) for rail, snm in RAILS]
    misses, largest = misses_of(tmp_path, {}, {"rails": moved})
    assert [miss.figure for miss in misses] == ["SNM at 0.4 V, gmin 1e-15"]
    assert largest["SNM at each rail, gmin 1e-15"][0] == pytest.approx(1.001e-3)


def test_rails_compared_up_to_a_flipped_decision(tmp_path):
    # 0.25 V passes in one and fails in the other, within 1 mV, and the
    # bisection then tries other rails
    first = RAILS[:3] + [(0.25, 0.0204), (0.175, 0.01)]
    second = RAILS[:3] + [(0.25, 0.0199), (0.325, 0.05)]
    misses, _ = misses_of(tmp_path, {"rails": first}, {"rails": second})
    assert misses == []


def test_second_pass_run_in_one_only_misses(tmp_path):
    misses, _ = misses_of(tmp_path, {}, {"low_gmin": None})
    assert [(miss.figure, miss.why) for miss in misses] == \
        [("gmin 1e-16", "the pass ran in one only")]


def test_garbled_rail_log_fails(tmp_path):
    sim(tmp_path / "a")
    write(tmp_path / "a/spec/retention/fs_85/retention.txt", "0 0.9 x 1\n", 0)
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.compare(tmp_path / "a", sim(tmp_path / "b"))


def test_sim_without_runs_fails(tmp_path):
    (tmp_path / "a").mkdir()
    with pytest.raises(figures.FigureError, match="no run folders"):
        figures.compare(tmp_path / "a", sim(tmp_path / "b"))

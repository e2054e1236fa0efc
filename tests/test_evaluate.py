# ======================================================================
# test_evaluate.py   candidates, output reading, failures and resume
# ======================================================================

import csv
import re

import pytest

from atitune import ROOT, evaluate, sizing
from atitune.evaluate import EvaluateError, Unit

SEED = sizing.load(ROOT / "sizing/pd12t.toml")


def table_of(sizes):
    return {group: {"model": device.model, "w": device.w, "l": device.l}
            for group, device in sizes.items()}


def changed(group, key, value):
    table = table_of(SEED)
    table[group][key] = value
    return sizing.check(table, "test")


# ----------------------------------------------------------------------
# Candidates file
# ----------------------------------------------------------------------

def test_candidates_file_round_trip(tmp_path):
    first = evaluate.candidate("seed", SEED)
    second = evaluate.candidate("wide", changed("pullup", "w", 1.5))
    evaluate.write_candidates([first, second], tmp_path / "c.toml", "# test")
    assert evaluate.load_candidates(tmp_path / "c.toml") == [first, second]


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[candidate\\]\\]"),
    ("[[candidate]]\nname = 'a'\n", "group pulldown is missing"),
    ("[[candidate]]\npulldown = {}\n", "no valid name"),
    ("other = 1\n", "unknown key other"),
    ("[[candidate]\n", "not valid TOML"),
])
def test_bad_candidates_file_fails(tmp_path, text, message):
    (tmp_path / "c.toml").write_text(text)
    with pytest.raises(EvaluateError, match=message):
        evaluate.load_candidates(tmp_path / "c.toml")


def test_candidate_off_the_grid_or_given_twice_fails(tmp_path):
    evaluate.write_candidates([evaluate.candidate("a", SEED), evaluate.candidate("b", SEED)],
                              tmp_path / "c.toml", "# test")
    text = (tmp_path / "c.toml").read_text()
    (tmp_path / "grid.toml").write_text(text.replace("w = 0.84", "w = 0.842", 1))
    with pytest.raises(EvaluateError, match="off the 5 nm grid"):
        evaluate.load_candidates(tmp_path / "grid.toml")
    (tmp_path / "twice.toml").write_text(text.replace('name = "b"', 'name = "a"'))
    with pytest.raises(EvaluateError, match="given twice"):
        evaluate.load_candidates(tmp_path / "twice.toml")


def test_missing_candidates_file_fails(tmp_path):
    with pytest.raises(EvaluateError, match="cannot be read"):
        evaluate.load_candidates(tmp_path / "none.toml")


# ----------------------------------------------------------------------
# Decks and units
# ----------------------------------------------------------------------

def test_session_deck_has_no_control_block_and_no_seed():
    for bench in evaluate.BENCHES:
        body = evaluate.body_of(bench)
        assert ".control" not in body and ".endc" not in body
        assert "$ROOT" not in body
    deck = evaluate.deck_of("wm", "sf_m40", 3, ROOT / "build")
    assert ".param MC_MM_SWITCH=1" in deck
    assert f".include {ROOT / 'build/pd12t_pair.spice'}" in deck
    assert not re.search(r"(?im)^\.options?\b.*\bseed", deck)
    assert ".param MC_MM_SWITCH=0" in evaluate.deck_of("wm", "sf_m40", 0, ROOT / "build")


def test_library_section_without_such_a_section_fails():
    with pytest.raises(EvaluateError, match="no section nokit"):
        evaluate.library_section("nokit")


def test_units_and_samples():
    one = evaluate.candidate("seed", SEED)
    units = evaluate.units_of([one], ("snm", "leak"), ("tt_25",),
                              evaluate.parse_samples("sf_m40:1-3"))
    assert len(units) == 8
    assert units[1] == Unit(one, "snm", "sf_m40", 1)
    assert units[1].session_key == ("snm", "sf_mm")
    assert units[0].session_key == ("snm", "tt")


@pytest.mark.parametrize("call, message", [
    (lambda one: evaluate.units_of([one], ("nokit",), ("tt_25",)), "unknown bench"),
    (lambda one: evaluate.units_of([one], ("snm",), ("nokit_25",)), "unknown corner"),
    (lambda one: evaluate.units_of([one], ("snm",), ("tt_25", "tt_25")), "given twice"),
    (lambda one: evaluate.parse_samples("sf_m40:3-1"), "from 1 upwards"),
    (lambda one: evaluate.parse_samples("sf_m40"), "expected CORNER"),
])
def test_bad_work_fails(call, message):
    with pytest.raises(EvaluateError, match=message):
        call(evaluate.candidate("seed", SEED))


# ----------------------------------------------------------------------
# Output of a unit
# ----------------------------------------------------------------------

def test_figures_are_read_and_notes_skipped():
    lines = ["Reset re-loads circuit", "write_margin = 0.23", "fails_at_vdd = 0",
             "Note: no compatibility mode selected!",
             "snm: error: low_gmin_rail_6: the curves cross 5 times"]
    assert evaluate.read_output(lines, ("write_margin", "fails_at_vdd")) == {
        "write_margin": 0.23, "fails_at_vdd": 0.0}


@pytest.mark.parametrize("lines, message", [
    (["write_margin = 0.23", "Error: unknown subckt: x1"], "unknown subckt"),
    (["error: the old data is not settled before 4.5e-10 s (0.1 V)"], "not settled"),
    (["doAnalyses: TRAN:  Timestep too small; time = 1e-9"], "Timestep too small"),
    (["write_margin = 0.2x"], "unreadable figure"),
    (["fails_at_vdd = 0"], "no write_margin"),
    (["Error on line 12 or its substitute:", "m.xp.x1 a b c", "could not find a valid modelname"],
     "could not find a valid modelname"),
])
def test_bad_output_fails(lines, message):
    with pytest.raises(EvaluateError, match=message):
        evaluate.read_output(lines, ("write_margin",))


# ----------------------------------------------------------------------
# Failed candidates, resume and reproducibility (ngspice)
# ----------------------------------------------------------------------

def figures(table, candidate, bench, corner, seed):
    return {row["figure"]: row["value"] for row in evaluate.read_table(table)
            if (row["candidate"], row["bench"], row["corner"], row["seed"])
            == (candidate, bench, corner, seed) and row["status"] == "ok"}


def test_failed_candidate_is_marked_and_the_next_one_runs(tmp_path):
    bad = evaluate.candidate("bad", changed("pulldown", "l", 200.0))
    good = evaluate.candidate("seed", SEED)
    units = [Unit(good, "snm", "tt_25", 0), Unit(bad, "snm", "tt_25", 0),
             Unit(good, "snm", "ff_85", 0)]
    evaluate.evaluate(units, tmp_path / "t.csv", tmp_path / "run", progress=False)
    rows = evaluate.read_table(tmp_path / "t.csv")
    failed = [row for row in rows if row["candidate"] == "bad"]
    assert len(failed) == 1 and failed[0]["status"] == "failed"
    assert "could not find a valid modelname" in failed[0]["message"]
    assert failed[0]["value"] is None

    # the process was started again for the unit after the failure
    evaluate.evaluate(units[2:], tmp_path / "fresh.csv", tmp_path / "fresh", progress=False)
    after = figures(tmp_path / "t.csv", "seed", "snm", "ff_85", 0)
    assert after and after == figures(tmp_path / "fresh.csv", "seed", "snm", "ff_85", 0)


def test_equal_sizings_run_once_and_both_get_rows(tmp_path):
    first = evaluate.candidate("seed", SEED)
    twin = evaluate.candidate("twin", SEED)
    units = evaluate.units_of([first, twin], ("leak",), ("tt_25",))
    assert evaluate.evaluate(units, tmp_path / "t.csv", tmp_path / "run", progress=False) == 1
    assert figures(tmp_path / "t.csv", "seed", "leak", "tt_25", 0) == \
        figures(tmp_path / "t.csv", "twin", "leak", "tt_25", 0)


def test_killed_run_resumes_with_the_missing_units(tmp_path):
    good = evaluate.candidate("seed", SEED)
    units = evaluate.units_of([good], ("leak",), ("tt_25", "ff_85", "ss_m40"))
    table = tmp_path / "t.csv"
    assert evaluate.evaluate(units[:2], table, tmp_path / "run", progress=False) == 2

    # a run killed while writing leaves its last line cut short, and the
    # unit's time row unwritten
    text = table.read_text()
    table.write_text(text[:-5])
    times = table.with_suffix(".times.csv")
    times.write_text("".join(times.read_text().splitlines(keepends=True)[:-1]))
    assert evaluate.evaluate(units, table, tmp_path / "run", progress=False) == 2
    assert evaluate.evaluate(units, table, tmp_path / "run", progress=False) == 0
    rows = list(csv.DictReader(table.open()))
    assert sorted({row["corner"] for row in rows}) == ["ff_85", "ss_m40", "tt_25"]
    assert len({row["key"] for row in rows}) == 3


def test_changed_script_runs_again(tmp_path, monkeypatch):
    good = evaluate.candidate("seed", SEED)
    units = evaluate.units_of([good], ("leak",), ("tt_25",))
    table = tmp_path / "t.csv"
    evaluate.evaluate(units, table, tmp_path / "run", progress=False)
    monkeypatch.setattr(evaluate, "scripts_digest", lambda bench: "changed")
    assert evaluate.evaluate(units, table, tmp_path / "run", progress=False) == 1


def test_candidate_after_others_equals_a_fresh_process(tmp_path):
    """Sample 3 at sf_m40 of the seed, after another candidate and sample
    in the same processes, against the seed alone in new ones."""
    other = evaluate.candidate("other", changed("pullup", "w", 1.5))
    seed = evaluate.candidate("seed", SEED)
    benches = ("snm", "wm_short")
    shared = evaluate.units_of([other, seed], benches, (), [("sf_m40", 5), ("sf_m40", 3)])
    shared.sort(key=lambda unit: (unit.bench, unit.candidate.name != "other", unit.seed != 5))
    evaluate.evaluate(shared, tmp_path / "shared.csv", tmp_path / "shared", progress=False)
    alone = evaluate.units_of([seed], benches, (), [("sf_m40", 3)])
    evaluate.evaluate(alone, tmp_path / "alone.csv", tmp_path / "alone", progress=False)
    for bench in benches:
        before = figures(tmp_path / "shared.csv", "seed", bench, "sf_m40", 3)
        fresh = figures(tmp_path / "alone.csv", "seed", bench, "sf_m40", 3)
        assert before and before == fresh
        assert before != figures(tmp_path / "shared.csv", "seed", bench, "sf_m40", 5)


def test_pool_gives_the_figures_of_one_worker(tmp_path):
    good = evaluate.candidate("seed", SEED)
    units = evaluate.units_of([good], ("leak",), ("tt_25", "ff_85", "ss_m40"))
    evaluate.evaluate(units, tmp_path / "one.csv", tmp_path / "one", jobs=1, progress=False)
    evaluate.evaluate(units, tmp_path / "two.csv", tmp_path / "two", jobs=2, progress=False)
    for corner in ("tt_25", "ff_85", "ss_m40"):
        alone = figures(tmp_path / "one.csv", "seed", "leak", corner, 0)
        assert alone and alone == figures(tmp_path / "two.csv", "seed", "leak", corner, 0)


def test_worker_that_breaks_stops_the_pool(tmp_path, monkeypatch):
    def broken(self, unit):
        raise OSError("disk full")
    monkeypatch.setattr(evaluate.Worker, "run", broken)
    units = evaluate.units_of([evaluate.candidate("seed", SEED)], ("leak",), ("tt_25", "ff_85"))
    with pytest.raises(EvaluateError, match="disk full"):
        evaluate.evaluate(units, tmp_path / "t.csv", tmp_path / "run", jobs=2, progress=False)


def test_output_after_an_error_in_a_script_is_read(tmp_path):
    """After an error ngspice prints its prompt and the next command's
    output on one line, which must still end the command."""
    worker = evaluate.Worker(tmp_path / "run")
    try:
        session = worker.session(Unit(evaluate.candidate("seed", SEED), "snm", "tt_25", 0))
        lines = session.command(["source nokit_missing.ngs", "echo after"])
        assert session.alive and "after" in lines
        with pytest.raises(EvaluateError, match="failed|interrupted"):
            evaluate.read_output(lines, ())
        assert session.command(["echo again"]) == ["again"]
    finally:
        worker.close()

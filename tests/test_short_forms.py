# ======================================================================
# test_short_forms.py   short forms against the full benches at the limit
# ======================================================================

import csv

import pytest

from atitune import ROOT, evaluate, sizing
from atitune.corners import limit
from atitune.evaluate import Unit

SEED  = sizing.load(ROOT / "sizing/pd12t.toml")
PROBE = sizing.load(ROOT / "runs/write_probe/pd12t.toml")

# Grid of the full bench's bisection: seven halvings of VDD
GRID = 0.9 / 128


def small_cell():
    """Minimum pull-downs and pull-ups, whose retention at fs_85 spreads
    across the limit under mismatch."""
    table = {group: {"model": device.model, "w": device.w, "l": device.l}
             for group, device in SEED.items()}
    table["pulldown"].update(w=0.42, l=0.15)
    table["pullup"]["w"] = 0.42
    return sizing.check(table, "small")


def run(tmp_path, name, sizes, corner, benches, seed=0, write_limit=None):
    worker = evaluate.Worker(tmp_path / "run", write_limit)
    try:
        results = {bench: worker.run(Unit(evaluate.candidate(name, sizes), bench, corner, seed))
                   for bench in benches}
    finally:
        worker.close()
    for bench, result in results.items():
        assert result.status == "ok", f"{bench}: {result.message}"
    return {bench: result.figures for bench, result in results.items()}


def write_holds(full):
    return full["write_margin"] >= limit("write_margin")[1]


def signoff_wm(corner):
    """The full bench's figures of the seed under signoff sim, which
    runs/evaluator_check/report.md finds equal to the evaluator's."""
    lines = (ROOT / "tests/fixtures/evaluator_check/signoff_values.csv").read_text().splitlines()
    values = {row["figure"]: float(row["value"]) for row in csv.DictReader(lines[1:])
              if (row["sizing"], row["netlist"], row["bench"], row["corner"], row["seed"])
              == ("seed", "literal", "wm", corner, "0")}
    assert "write_margin" in values
    return values


# ----------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------

def test_write_of_the_seed_at_tt_25_passes_in_both(tmp_path):
    full, short = signoff_wm("tt_25"), run(tmp_path, "seed", SEED, "tt_25", ("wm_short",))["wm_short"]
    assert write_holds(full) and short["write_decision"] >= 0
    assert short["write_level_limit"] == pytest.approx(106 * GRID, abs=1e-6)


def test_write_of_the_seed_at_sf_m40_fails_at_vdd_in_both(tmp_path):
    full, short = signoff_wm("sf_m40"), run(tmp_path, "seed", SEED, "sf_m40", ("wm_short",))["wm_short"]
    assert full["fails_at_vdd"] == 1 and full["write_margin"] == 0
    assert short["write_decision_vdd"] < 0 and short["write_decision"] < 0


def test_write_level_between_the_grid_and_the_limit_fails_in_both(tmp_path):
    """The write probe at ss_m40 writes at 107 grid steps (0.7523 V) but
    not at 106 (0.7453 V), so the full bench prints 0.1477 V. One of its
    runs at 0.7453 V is well above 0 V in Q - QB at t_res, yet short of
    0.8 VDD there and for a while after."""
    figures = run(tmp_path, "probe", PROBE, "ss_m40", ("wm", "wm_short"))
    full, short = figures["wm"], figures["wm_short"]
    assert full["write_margin"] == pytest.approx(0.9 - 107 * GRID, abs=2e-5)
    assert not write_holds(full) and short["write_decision"] < 0
    assert short["write_decision_vdd"] >= 0

    runs = [f"{pol}{narrow}_{sequence}" for pol in (0, 1) for narrow in (0, 1)
            for sequence in ("ss", "so", "os", "oo")]
    late = [run for run in runs
            if short[f"newdiff_at_t_res_limit{run}"] > 0 and short[f"write_decision_limit{run}"] < 0]
    assert late
    assert all(short[f"t_resolve_ns_limit{run}"] > 20 for run in late)


def test_write_one_grid_step_above_the_limit_level_resolves(tmp_path):
    """The same sizing with the limit level one step higher (0.7523 V)
    passes, so the short form's level is the one that decides."""
    figures = run(tmp_path, "probe", PROBE, "ss_m40", ("wm_short",), write_limit=0.145)
    assert figures["wm_short"]["write_level_limit"] == pytest.approx(107 * GRID, abs=1e-6)
    assert figures["wm_short"]["write_decision"] >= 0


# ----------------------------------------------------------------------
# Retention
# ----------------------------------------------------------------------

def test_retention_dip_just_below_snm_ret_at_the_lowest_rail_fails_in_both(tmp_path):
    """Sample 22 of the small cell at fs_85 holds 19.5 mV at 0.5 V and
    more than snm_ret at every higher rail."""
    figures = run(tmp_path, "small", small_cell(), "fs_85", ("retention", "retention_short"), seed=22)
    full, short = figures["retention"], figures["retention_short"]
    floor = limit("retention")[1]
    assert full["vdd_ret"] > floor and short["retention_decision"] < 0
    snm_ret = 0.020
    assert short["hold_snm_500mv"] < snm_ret
    assert all(short[f"hold_snm_{mv}mv"] >= snm_ret for mv in (600, 700, 800, 900))


def test_retention_just_above_snm_ret_at_the_lowest_rail_passes_in_both(tmp_path):
    """Sample 11 of the small cell at fs_85 holds 21 mV at 0.5 V."""
    figures = run(tmp_path, "small", small_cell(), "fs_85", ("retention", "retention_short"), seed=11)
    full, short = figures["retention"], figures["retention_short"]
    assert full["vdd_ret"] <= limit("retention")[1] and 0 <= short["retention_decision"] < 0.002


@pytest.mark.xfail(strict=True, reason="the full bench's bisection has no rail at 0.5 V: its rails "
                   "nearest the limit are 0.4984 and 0.5008 V, so a cell whose SNM reaches snm_ret "
                   "between them prints 0.5008 V and fails, while the short form holds at 0.5 V")
def test_retention_between_the_bisection_rails_agrees(tmp_path):
    """Sample 72 of the small cell at fs_85 holds 20.5 mV at 0.5 V."""
    figures = run(tmp_path, "small", small_cell(), "fs_85", ("retention", "retention_short"), seed=72)
    full, short = figures["retention"], figures["retention_short"]
    assert (full["vdd_ret"] <= limit("retention")[1]) == (short["retention_decision"] >= 0)

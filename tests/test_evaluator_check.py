# ======================================================================
# test_evaluator_check.py   evaluator against signoff sim at one point
# ======================================================================

import csv

import pytest

from atitune import ROOT, evaluate, sizing
from atitune.evaluate import Unit

FIXTURE = ROOT / "tests/fixtures/evaluator_check/signoff_values.csv"
SEED    = sizing.load(ROOT / "sizing/pd12t.toml")


def reference(netlist, bench, corner, seed):
    lines = FIXTURE.read_text().splitlines()[1:]
    values = {row["figure"]: float(row["value"]) for row in csv.DictReader(lines)
              if (row["sizing"], row["netlist"], row["bench"], row["corner"], int(row["seed"]))
              == ("seed", netlist, bench, corner, seed)}
    assert values, f"no {bench} at {corner} seed {seed} in the fixture"
    return values


def misses(expected, figures):
    assert set(expected) <= set(figures)
    return {name: (value, figures[name]) for name, value in expected.items()
            if not evaluate.agrees(name, value, figures[name])}


@pytest.fixture(scope="module")
def snm(tmp_path_factory):
    worker = evaluate.Worker(tmp_path_factory.mktemp("check") / "run")
    try:
        results = {seed: worker.run(Unit(evaluate.candidate("seed", SEED), "snm", "sf_m40", seed))
                   for seed in (0, 1)}
    finally:
        worker.close()
    return {seed: result.figures for seed, result in results.items()}


# ----------------------------------------------------------------------
# Live point
# ----------------------------------------------------------------------

def test_nominal_snm_equals_signoff_sim(snm):
    assert misses(reference("literal", "snm", "sf_m40", 0), snm[0]) == {}


def test_sample_equals_signoff_sim(snm):
    assert misses(reference("literal", "snm", "sf_m40", 1), snm[1]) == {}


# ----------------------------------------------------------------------
# Agreement bounds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("figure, reference_value, value, expected", [
    ("hold_snm", 0.300, 0.3015, True),
    ("hold_snm", 0.300, 0.3016, False),
    ("hold_snm", 0.300, 0.2984, False),
    ("write_margin", 0.050, 0.0509, True),
    ("write_margin", 0.050, 0.0511, False),
    ("read1_droop_mv", -2.0, -2.9, True),
    ("read1_droop_mv", -2.0, -3.1, False),
    ("t_droop_ns", 1.700, 1.7085, True),
    ("t_droop_ns", 1.700, 1.7090, False),
    ("fails_at_vdd", 1, 1, True),
    ("fails_at_vdd", 1, 0, False),
    ("worst_row", 2, 1, False),
    ("hold_monostable", 0, 1, False),
    ("worst_x_start", 0.911288, 0.9112884, True),
])
def test_agreement_just_inside_and_just_past(figure, reference_value, value, expected):
    assert evaluate.agrees(figure, reference_value, value) is expected

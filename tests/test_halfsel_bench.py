# ======================================================================
# test_halfsel_bench.py   stimulus of the half-select bench, and its dip
# ======================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

from atitune import ROOT, halfsel, hand, sizing  # noqa: E402
from atitune.corners import PARAMS, VDD  # noqa: E402

SIZING    = sizing.load(ROOT / "sizing/pd12t.toml")
AGREEMENT = 0.30
LEAD      = 0.5e-9
EDGE      = 50e-12


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One bench run per corner, shared by the tests of this file."""
    folders = {}

    def run(corner):
        if corner not in folders:
            folder = tmp_path_factory.mktemp(f"halfsel_{corner}")
            spice.run_bench("halfsel", corner, folder)
            folders[corner] = folder
        return folders[corner]
    return run


def wave(folder, run):
    times = halfsel.read_times(folder)
    return halfsel.Wave(folder / f"halfsel_{run}", times["end"]), times


def find(records, run, row, column, cycle):
    matches = [entry for entry in records if (entry.run, entry.row, entry.column, entry.cycle)
               == (run, row, column, cycle)]
    assert len(matches) == 1
    return matches[0]


# ----------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------

def test_victims_and_their_data(runs):
    records = halfsel.halfsel_records(runs("sf_m40"))
    assert len(records) == 24

    # the written cells are never victims
    cells = {(entry.row, entry.column) for entry in records}
    assert cells == {(0, 0), (1, 0), (1, 1), (2, 1)}

    for run in halfsel.RUNS:
        opened_one = 1 - int(run[0])
        kinds = {(entry.row, entry.column, entry.cycle): entry.kind
                 for entry in records if entry.run == run}
        assert kinds == {(0, 0, 1): "row", (1, 1, 1): "column", (2, 1, 1): "column",
                         (0, 0, 2): "column", (1, 0, 2): "column", (2, 1, 2): "row"}

        # a stored 1 on the opened node of the recharging row, a 0 on the settled one
        assert find(records, run, 0, 0, 2).held == opened_one
        assert find(records, run, 1, 0, 2).held == 1 - opened_one


def test_x_is_still_recharging_at_the_second_half_select(runs):
    records = halfsel.halfsel_records(runs("sf_m40"))
    for run in ("00", "10"):
        recharging = find(records, run, 0, 0, 2).x_start
        settled = find(records, run, 1, 0, 2).x_start
        print(f"run {run}: X at the edge {recharging:.4f} V, settled row {settled:.4f} V")
        assert recharging < settled - 0.010


@pytest.mark.parametrize("run, delay", [("00", PARAMS["t_cyc"] - PARAMS["t_wp"] - LEAD),
                                        ("01", PARAMS["t_cyc"] - PARAMS["t_wp"]),
                                        ("10", PARAMS["t_cyc"] - PARAMS["t_wp"] - LEAD),
                                        ("11", PARAMS["t_cyc"] - PARAMS["t_wp"])])
def test_column_line_opens_after_the_row_write(runs, run, delay):
    trace, times = wave(runs("sf_m40"), run)
    line = ("wla0", "wlb0")[int(run[0])]
    start = times["first"] + times["cycle"]
    fall = trace.fall("wwl0", VDD / 2, times["first"], start)
    opened = trace.rise(line, VDD / 2, start, start + times["cycle"])
    assert opened - fall == pytest.approx(delay, abs=2e-12)

    # 50 ps edges, 10 % to 90 %
    low = trace.rise(line, 0.1 * VDD, start, start + times["cycle"])
    high = trace.rise(line, 0.9 * VDD, start, start + times["cycle"])
    assert high - low == pytest.approx(0.8 * EDGE, abs=2e-12)


# ----------------------------------------------------------------------
# WLA-edge dip against the hand equation
# ----------------------------------------------------------------------

def edge_dip(trace, times, node, line):
    """Fall of a stored 1 below its level at the start of cycle 2, in the
    2 ns after the column line of cycle 2 falls."""
    start = times["first"] + times["cycle"]
    fall = trace.fall(line, VDD / 2, start, start + times["cycle"])
    held = trace.at(node, start)
    values = trace.vectors[node]
    return held - min(values[index] for index in trace.span(fall, fall + 2e-9))


@pytest.mark.parametrize("corner", ["tt_25", "sf_m40"])
def test_wla_edge_dip_against_hand(runs, corner):
    trace, times = wave(runs(corner), "00")
    simulated = edge_dip(trace, times, "q00", "wla0")
    model = hand.half_select_dip(hand.Cell(SIZING, corner))
    print(f"WLA-edge dip at {corner}: hand {1e3 * model['dip']:.2f} mV "
          f"(edge {1e3 * model['edge']:.2f}, sharing {1e3 * model['sharing']:.2f}), "
          f"bench {1e3 * simulated:.2f} mV, error {100 * (model['dip'] / simulated - 1):+.0f} %")
    assert model["dip"] == pytest.approx(simulated, rel=AGREEMENT)

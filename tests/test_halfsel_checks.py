# ======================================================================
# test_halfsel_checks.py   half-select bench against DC and hand estimates
# ======================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

from atitune import ROOT, halfsel, hand, sizing  # noqa: E402
from atitune.corners import PARAMS, VDD  # noqa: E402

SIZING = sizing.load(ROOT / "sizing/pd12t.toml")
CORNER = "sf_m40"

PLATEAU   = 0.10
AGREEMENT = 0.30
STEP      = 5e-12          # sampling of the aligned Q traces, s

# Shortened cycles leave X of row 0 low when column 0 opens onto it
SHORT = {"5.8 ns": 5.8e-9, "6 ns": 6e-9}

# Comparisons that miss, with their figures. Each stays listed until it
# agrees, and a listed case that starts to agree fails.
MISSES = {
    ("plateau", "sf_m40 excursion"):
        "MXU carries about 3 uA at sf_m40 and cannot hold X against MAL and MNL. X "
        "falls to 29.7 mV and Q settles at 9.88 mV in the DC deck (9.80 mV halfway "
        "through the bench pulse), while the excursion of 50.99 mV is the peak that "
        "Q reaches while X, still at the rail at the WLA edge, discharges into it.",
    ("plain", "excursion"):
        "X is 0.887 V at the edge, for a plain estimate of 5.77 mV. The excursions "
        "of the victim (30.06 mV) and the reference (31.29 mV) are both the upward "
        "WLA kick, which the sharing shortens, so the extra dip is -1.24 mV.",
    ("plain", "aligned"):
        "X is 0.887 V at the edge, for a plain estimate of 5.77 mV against an "
        "aligned extra dip of 1.37 mV. MAL is off with its source that high.",
    ("threshold", "5.8 ns excursion"):
        "X is 2.2 mV at the edge and the lift limit 0.181 V, for an estimate of "
        "147.5 mV. The excursions differ by only 72.7 mV (103.99 less 31.29 mV) "
        "because the reference excursion is an upward WLA kick and not a dip.",
    ("threshold", "6 ns excursion"):
        "X is 0.158 V at the edge and the lift limit 0.181 V, for an estimate of "
        "19.2 mV. The excursions of the victim (29.19 mV) and the reference "
        "(31.29 mV) are both the upward WLA kick, so the extra dip is -2.10 mV.",
}


def cases(model, names):
    return [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[(model, name)],
                                                       strict=True))
            if (model, name) in MISSES else name for name in names]


def compare(model, case, estimate, bench, tolerance):
    print(f"{model} {case}: estimate {estimate:.4g} mV, bench {bench:.4g} mV, "
          f"error {100 * (estimate / bench - 1):+.0f} %")
    assert estimate == pytest.approx(bench, rel=tolerance)


# ----------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------

@dataclass
class Run:
    found: list
    wave: halfsel.Wave
    times: dict

    def record(self, row, column, cycle):
        return next(entry for entry in self.found if entry.run == "00"
                    and (entry.row, entry.column, entry.cycle) == (row, column, cycle))

    def pulse(self, entry):
        """50 % rise and fall of the column line that opens the cell of entry."""
        start = self.times["first"] + (entry.cycle - 1) * self.times["cycle"]
        stop = start + self.times["cycle"]
        line = f"wla{entry.column}"
        return (self.wave.rise(line, VDD / 2, start, stop),
                self.wave.fall(line, VDD / 2, start, stop))

    def held(self, name):
        return self.wave.at(name, self.times["first"])


def run_halfsel(folder, t_cyc, corner=CORNER):
    """The halfsel bench at corner with its cycle set to t_cyc; run 00 is kept."""
    if t_cyc == PARAMS["t_cyc"]:
        spice.run_bench("halfsel", corner, folder)
    else:
        committed = f".param t_cyc={PARAMS['t_cyc']}\n"
        header = spice.header(corner)
        assert committed in header
        header = header.replace(committed, f".param t_cyc={t_cyc}\n")
        title, _, body = (ROOT / "benches/halfsel.sp").read_text().partition("\n")
        spice.run(f"{title}\n{header}{body.replace('$ROOT', str(ROOT))}", folder, "halfsel")

    times = halfsel.read_times(folder)
    return Run(halfsel.halfsel_records(folder), halfsel.Wave(folder / "halfsel_00", times["end"]),
               times)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """One halfsel run per cycle and corner, shared by the tests of the module."""
    runs = {}

    def run(t_cyc=PARAMS["t_cyc"], corner=CORNER):
        if (t_cyc, corner) not in runs:
            runs[(t_cyc, corner)] = run_halfsel(tmp_path_factory.mktemp("halfsel"), t_cyc,
                                                corner)
        return runs[(t_cyc, corner)]
    return run


@pytest.fixture(scope="module")
def plateau(tmp_path_factory):
    runs = {}

    def run(corner):
        if corner not in runs:
            runs[corner] = spice.figures(spice.run_bench("hand/plateau", corner,
                                                         tmp_path_factory.mktemp("plateau")))
        return runs[corner]
    return run


# ----------------------------------------------------------------------
# Plateau of a stored 0 with X at the rail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", cases("plateau", [f"{corner} {measure}"
                                                  for corner in ("tt_25", "sf_m40")
                                                  for measure in ("level", "excursion")]))
def test_plateau(bench, plateau, case):
    corner, measure = case.split()
    run = bench(corner=corner)
    dc = plateau(corner)
    zeros = [entry for entry in run.found
             if entry.run == "00" and entry.kind == "column" and entry.held == 0]
    assert len(zeros) == 2 and all(entry.x_start > 0.95 * VDD for entry in zeros)
    top = halfsel.worst(zeros)

    # Q and X halfway through the column pulse
    rise, fall = run.pulse(top)
    middle = 0.5 * (rise + fall)
    name = f"q{top.row}{top.column}"
    level = 1e3 * (run.wave.at(name, middle) - run.held(name))
    x_middle = run.wave.at(f"x{top.row}", middle)

    cell = hand.Cell(SIZING, corner)
    print(f"plateau at {corner}: row {top.row} column {top.column} cycle {top.cycle}, "
          f"X at the edge {top.x_start:.4f} V, excursion {1e3 * top.excursion:.2f} mV, "
          f"halfway Q {level:.2f} mV and X {x_middle:.4f} V, DC Q "
          f"{dc['plateau_mv']:.2f} mV and X {dc['x_plateau']:.4f} V, fully on MXU "
          f"{1e6 * float(cell.current('foot_up', VDD, VDD)):.2f} uA and MAL "
          f"{1e6 * float(cell.current('access', VDD, VDD)):.2f} uA (hand tables)")
    if measure == "level":
        assert dc["x_plateau"] == pytest.approx(x_middle, rel=PLATEAU)
        compare("plateau", case, dc["plateau_mv"], level, PLATEAU)
    else:
        compare("plateau", case, dc["plateau_mv"], 1e3 * top.excursion, PLATEAU)


# ----------------------------------------------------------------------
# Charge sharing of a stored 1 opened onto a recharging X
# ----------------------------------------------------------------------

def extra_dip(run, measure):
    """Dip in mV of the stored 1 of row 0, column 0 (cycle 2, X recharging)
    beyond that of the stored 1 of row 1, column 1 (cycle 1, X at the rail).

    "excursion" is the difference of their excursions. "aligned" lines the
    two Q traces up at their WLA rise and takes the most by which the
    victim falls below the reference while WLA is high. The WLA edge kicks
    Q up by about 30 mV in both, so it largely drops out of that difference.
    """
    victim, reference = run.record(0, 0, 2), run.record(1, 1, 1)
    assert victim.held == reference.held == 1 and victim.kind == reference.kind == "column"
    assert reference.x_start > 0.95 * VDD
    if measure == "excursion":
        return victim, 1e3 * (victim.excursion - reference.excursion)

    edges = [run.pulse(entry) for entry in (victim, reference)]
    offsets = np.arange(0.0, min(fall - rise for rise, fall in edges), STEP)

    def trace(entry, rise):
        name = f"q{entry.row}{entry.column}"
        return np.array([run.wave.at(name, rise + offset) for offset in offsets]) - run.held(name)

    below = trace(reference, edges[1][0]) - trace(victim, edges[0][0])
    return victim, 1e3 * float(np.max(below))


def lift_limit(cell):
    """X in V above which MXU lifts X faster than MAL does from a Q at VDD.

    MAL has its gate and drain at VDD and its source at X, with the body
    effect of that source.
    """
    low, high = 0.0, VDD / 2
    for _ in range(hand.BISECTIONS):
        x = 0.5 * (low + high)
        access = float(cell.current("access", VDD - x, VDD - x, x))
        foot = float(cell.current("foot_up", VDD, VDD - x))
        low, high = (x, high) if access > foot else (low, x)
    return 0.5 * (low + high)


@pytest.mark.parametrize("measure", cases("plain", ("excursion", "aligned")))
def test_sharing_plain(bench, measure):
    cell = hand.Cell(SIZING, CORNER)
    c_q, c_x = cell.c_storage(), cell.c_x()
    victim, dip = extra_dip(bench(), measure)

    # Q and X end at one level
    estimate = 1e3 * (VDD - victim.x_start) * c_x / (c_q + c_x)

    print(f"plain sharing at {CORNER}, t_cyc {1e9 * PARAMS['t_cyc']:g} ns: X at the edge "
          f"{victim.x_start:.4f} V, C_Q {1e15 * c_q:.3f} fF, C_X {1e15 * c_x:.3f} fF, "
          f"excursion {1e3 * victim.excursion:.2f} mV")
    compare("plain", measure, estimate, dip, AGREEMENT)


@pytest.mark.parametrize("case", cases("threshold", [f"{cycle} {measure}" for cycle in SHORT
                                                      for measure in ("excursion", "aligned")]))
def test_sharing_threshold(bench, case):
    cycle, measure = case.rsplit(" ", 1)
    t_cyc = SHORT[cycle]
    cell = hand.Cell(SIZING, CORNER)
    c_q, c_x = cell.c_storage(), cell.c_x()
    victim, dip = extra_dip(bench(t_cyc), measure)

    # Q gives up only the charge that lifts X to the limit, and MXU does the rest
    limit = lift_limit(cell)
    estimate = 1e3 * max(limit - victim.x_start, 0.0) * c_x / c_q

    print(f"threshold sharing at {CORNER}, t_cyc {1e9 * t_cyc:g} ns: X at the edge "
          f"{victim.x_start:.4f} V, limit {limit:.4f} V (MAL and MXU at "
          f"{1e6 * float(cell.current('foot_up', VDD, VDD - limit)):.2f} uA), C_Q "
          f"{1e15 * c_q:.3f} fF, C_X {1e15 * c_x:.3f} fF, excursion "
          f"{1e3 * victim.excursion:.2f} mV")
    compare("threshold", case, estimate, dip, AGREEMENT)

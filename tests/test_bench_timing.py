# ======================================================================
# test_bench_timing.py   timed benches at write cycles other than 10 ns
# ======================================================================

import re
from fractions import Fraction

import pytest

from atitune import ROOT, halfsel
from atitune.corners import PARAMS, limit
from atitune.wm import wm_figures
from tests.spice import SpiceError, figures, header, run

# A corner where the half-select bench failed at 20 ns, and the cycles of
# the write-timing study that each timed bench must run at
CORNER = "sf_m40"
CYCLES = {"12.5 ns": 12.5e-9, "20 ns": 20e-9}
TIMING = {"t_wp": 5e-9, "t_res": 20e-9}

# Below 8.5 ns three rewrites fall before t_res, one more than at 10 ns
THREE_REWRITES = 8e-9

WM_FIGURES    = ("write_margin", "fails_at_vdd")
SHORT_FIGURES = ("write_decision", "write_decision_vdd", "t_resolve_ns")


def timed_header(t_cyc, corner=CORNER):
    """The corner's header with the cycle set to t_cyc and t_wp and t_res
    at the study's values."""
    text = header(corner)
    for name, value in {**TIMING, "t_cyc": t_cyc}.items():
        committed = f".param {name}={PARAMS[name]}\n"
        assert committed in text
        text = text.replace(committed, f".param {name}={value}\n")
    return text


def run_timed(bench, t_cyc, folder, script=None, variables=()):
    """benches/BENCH.sp at t_cyc, with its control block sourcing script
    in place of its own, after setting variables."""
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    if script is not None:
        own = f"source $bench_dir/{bench}.ngs\n"
        assert own in body
        lines = [f"set {name} = {value}" for name, value in variables]
        body = body.replace(own, "\n".join(lines + [f"source $bench_dir/{script}\n"]))
    body = body.replace("$ROOT", str(ROOT))
    return run(f"{title}\n{timed_header(t_cyc)}{body}", folder, bench)


def printed(output, names):
    values = figures(output)
    missing = [name for name in names if name not in values]
    assert not missing, f"no {', '.join(missing)} in the output"
    return values


# ----------------------------------------------------------------------
# Half-select
# ----------------------------------------------------------------------

def test_halfsel_step_runs_ahead_of_round_times():
    """The maximal step is the first multiple of 2^-74 s above 10 ps."""
    text = (ROOT / "benches/halfsel.ngs").read_text()
    steps = re.findall(r"(?m)^\s*tran\s+\S+\s+\S+\s+0\s+(\S+)\s*$", text)
    assert len(steps) == 1
    step = Fraction(float(steps[0])) * 2**74
    assert step.denominator == 1
    assert step - 1 < Fraction(1e-11) * 2**74 < step


@pytest.mark.parametrize("cycle", CYCLES)
def test_halfsel_runs_and_reads_its_sequence(tmp_path, cycle):
    run_timed("halfsel", CYCLES[cycle], tmp_path)
    values = halfsel.halfsel_figures(tmp_path)
    assert halfsel.read_times(tmp_path)["cycle"] == pytest.approx(CYCLES[cycle], rel=1e-6)
    assert values["victim_cycles"] == 24

    # the written cells stay out until t_res after their write, which is
    # past the end of the sequence at both cycles
    records = halfsel.halfsel_records(tmp_path)
    for run in halfsel.RUNS:
        kinds = {(entry.row, entry.column, entry.cycle): entry.kind
                 for entry in records if entry.run == run}
        assert kinds == {(0, 0, 1): "row", (1, 1, 1): "column", (2, 1, 1): "column",
                         (0, 0, 2): "column", (1, 0, 2): "column", (2, 1, 2): "row"}

    victims = [entry for entry in records if (entry.row, entry.column, entry.cycle) == (0, 0, 2)]
    print(f"{cycle} at {CORNER}: disturb {1e3 * values['disturb']:.2f} mV; row 0, column 0 in "
          f"cycle 2 sees X at {min(entry.x_start for entry in victims):.4f} to "
          f"{max(entry.x_start for entry in victims):.4f} V and moves by at most "
          f"{1e3 * max(entry.excursion for entry in victims):.2f} mV")


# ----------------------------------------------------------------------
# Write margin, full and short
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cycle", CYCLES)
def test_wm_runs_with_its_post(tmp_path, cycle):
    printed(run_timed("wm", CYCLES[cycle], tmp_path), WM_FIGURES)
    wm_figures(tmp_path)


# At 17.5 ns ngspice ended the write waveform one ulp before t_end
# (3.47499999999999968e-08 s against 3.475e-08 s), which resolved.ngs
# once took for a run cut short
@pytest.mark.parametrize("cycle", [*CYCLES, "17.5 ns"])
def test_wm_short_runs(tmp_path, cycle):
    t_cyc = {**CYCLES, "17.5 ns": 17.5e-9}[cycle]
    output = run_timed("wm", t_cyc, tmp_path, "wm_short.ngs",
                       [("write_limit", limit("write_margin")[1])])
    printed(output, SHORT_FIGURES)


# wm.sp has lines for two rewrites, and three fall before t_res at 8 ns
def test_wm_with_more_rewrites_than_lines_fails_loudly(tmp_path):
    with pytest.raises(SpiceError, match="rewrites fall before t_res"):
        run_timed("wm", THREE_REWRITES, tmp_path)

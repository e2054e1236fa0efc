# ======================================================================
# test_wm_decision.py   write decision of wm.sp on stored waveforms
# ======================================================================

import pytest

from atitune import ROOT
from tests.spice import SpiceError, figures, run

CASES = ROOT / "tests/cases"

# Decision times of the locked corners: t0 = 1 ns, t_wp = 5 ns,
# t_res = 20 ns, t_cyc = 10 ns, VDD = 0.9 V
T_FALL  = 6e-9
T_CHECK = 26e-9
T_END   = 31e-9
DONE    = 0.72


def waveform(name, dip=None):
    """(time s, newdiff V) points of a stored waveform."""
    points = []
    for line in (CASES / name).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        time, value = line.split()
        if value == "DIP":
            value = dip
        points.append((float(time) * 1e-9, float(value)))
    return points


def decide(points, folder, vector="let newdiff = v(wave)"):
    """Run resolved.ngs on a waveform; returns (resolved, t_resolve s)."""
    source = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    stop = points[-1][0]
    deck = f"""wm decision on a stored waveform
VW wave 0 PWL({source})
RW wave 0 1k

.control
set num_threads=1
set bench_dir = "{ROOT}/benches"
tran 10p {stop:.6g} 0 20p
{vector}
set t_fall  = {T_FALL}
set t_check = {T_CHECK}
set t_end   = {T_END}
set done    = {DONE}
source $bench_dir/resolved.ngs
echo "resolved = $resolved"
echo "t_resolve = $t_resolve"
.endc
.end
"""
    values = figures(run(deck, folder, "decision"))
    if set(values) != {"resolved", "t_resolve"}:
        raise AssertionError(f"decision figures missing: {values}")
    return values["resolved"], values["t_resolve"]


# ----------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------

def test_unresolved_at_t_res_fails(tmp_path):
    resolved, _ = decide(waveform("wm_wave_unresolved.txt"), tmp_path)
    assert resolved == 0


def test_resolved_just_inside_passes(tmp_path):
    resolved, t_resolve = decide(waveform("wm_wave_inside.txt"), tmp_path)
    assert resolved == 1

    # newdiff reaches 0.72 V at 25.8 ns, 19.8 ns after WWL falls
    assert t_resolve == pytest.approx(19.8e-9, abs=0.03e-9)


def test_pulled_back_by_rewrite_fails(tmp_path):
    resolved, _ = decide(waveform("wm_wave_pulled_back.txt"), tmp_path)
    assert resolved == 0


# A dip inside the window is judged against 0.8 VDD at every point
@pytest.mark.parametrize("dip, expected", [(0.725, 1), (0.715, 0)])
def test_dip_in_window_against_done(tmp_path, dip, expected):
    resolved, _ = decide(waveform("wm_wave_dip.txt", dip), tmp_path)
    assert resolved == expected


def test_truncated_waveform_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"before t_end"):
        decide(waveform("wm_wave_truncated.txt"), tmp_path)


# ngspice goes on after a failed let, so the error line voids the run
def test_missing_decision_vector_fails(tmp_path):
    with pytest.raises(SpiceError, match="invalid"):
        decide(waveform("wm_wave_inside.txt"), tmp_path, vector="")

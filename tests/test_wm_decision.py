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


# ----------------------------------------------------------------------
# Settled old data before the first edge (wm_write.ngs)
# ----------------------------------------------------------------------

# wm.sp checks the old data up to t0 - lead - tedge
T_SETTLED = 0.45e-9


def write_once(old, pol, folder):
    """Run wm_write.ngs on PWL sources that hold the old data at old V of
    Q - QB until 0.5 ns and then take the new data at the rail."""
    held, low = f"PWL(0 {old} 0.5n {old} 1n 0 {T_END:.6g} 0)", \
        f"PWL(0 0 0.5n 0 1n 0.9 {T_END:.6g} 0.9)"
    # the old data of write 0 is a 1 in Q, that of write 1 a 1 in QB
    q, qb = (held, low) if pol == 0 else (low, held)
    deck = f"""wm_write.ngs on PWL sources
VQ  q0  0 {q}
VQB qb0 0 {qb}
.param lvl = 0

.control
set num_threads=1
set numdgt=10
set bench_dir = "{ROOT}/benches"
let vdd = 0.9
set vdd = "$&vdd"
let done = 0.8*vdd
set done = "$&done"
set t_fall    = {T_FALL}
set t_check   = {T_CHECK}
set t_end     = {T_END}
set t_settled = {T_SETTLED}
set pol   = {pol}
set level = 0.9
source $bench_dir/wm_write.ngs
echo "resolved = $resolved"
echo "t_resolve = $t_resolve"
.endc
.end
"""
    return figures(run(deck, folder, "write"))


@pytest.mark.parametrize("pol", [0, 1])
def test_old_data_at_exactly_0p8_vdd_is_settled(tmp_path, pol):
    values = write_once(0.72, pol, tmp_path)
    assert values == {"resolved": 1, "t_resolve": 0}


@pytest.mark.parametrize("pol", [0, 1])
def test_old_data_just_short_of_0p8_vdd_voids_the_run(tmp_path, pol):
    with pytest.raises(SpiceError, match=r"(?i)old data is not settled before 4\.5e-10 s "
                                         r"\(0\.719999 V\)"):
        write_once(0.719999, pol, tmp_path)


# ----------------------------------------------------------------------
# Worst of the four timed runs (wm_timed.ngs) on a stub write
# ----------------------------------------------------------------------

RUNS = ("00", "01", "10", "11")
VDD = 0.9


def stub_write(levels, t_resolve):
    """A write script that resolves the run pol narrow at and above
    levels[case] with the resolve time t_resolve[case] in s, where case
    is "$pol$narrow", and logs each write."""
    lines = ["*ng_script", "* stub of wm_write.ngs"]
    for case in RUNS:
        lines += [f"if $pol eq {case[0]}",
                  f"  if $narrow eq {case[1]}",
                  f"    set stub_level = {levels[case]}",
                  f"    set stub_t = {t_resolve[case]:g}",
                  "  end",
                  "end"]
    lines += ["let stub_ok = $level ge $stub_level",
              'set resolved = "$&stub_ok"',
              'set t_resolve = "$stub_t"',
              'echo "stub_write $pol$narrow at $level"']
    return "\n".join(lines) + "\n"


def timed(levels, t_resolve, folder):
    """Output of wm_timed.ngs with the stub write in place of wm_write.ngs."""
    folder.mkdir(parents=True, exist_ok=True)
    stub = folder / "stub_write.ngs"
    stub.write_text(stub_write(levels, t_resolve))
    deck = f"""wm_timed.ngs on a stub write
V1 a 0 {VDD}
R1 a 0 1k
.param pol = 0
.param narrow = 0

.control
set num_threads=1
set numdgt=10
set bench_dir = "{ROOT}/benches"
let vdd = {VDD}
set vdd = "$&vdd"
set write_script = "{stub}"
op
source $bench_dir/wm_timed.ngs
.endc
.end
"""
    return run(deck, folder, "timed")


def bisected(level):
    """Margin of seven halvings between 0 V and VDD, as wm_timed.ngs takes
    it. ngspice substitutes a vector ($&mid) to 6 significant digits."""
    low, high = 0.0, VDD
    for _ in range(7):
        mid = float(f"{(low + high) / 2:.6g}")
        if mid >= level:
            high = mid
        else:
            low = mid
    return VDD - high


def rotated(values, first):
    """values[0] to the run first, the others after it in turn."""
    return {case: values[(index - first) % 4] for index, case in enumerate(RUNS)}


# distinct levels and resolve times, the largest of each put on each run in turn
LEVELS     = (0.50, 0.30, 0.35, 0.40)
T_RESOLVES = (3.0e-9, 1.0e-9, 1.5e-9, 2.0e-9)


@pytest.mark.parametrize("slowest", range(4))
@pytest.mark.parametrize("worst", range(4))
def test_write_margin_is_the_least_and_resolve_time_the_longest(tmp_path, worst, slowest):
    levels, t_resolve = rotated(LEVELS, worst), rotated(T_RESOLVES, slowest)
    output = timed(levels, t_resolve, tmp_path)
    values = figures(output)

    margins = {case: bisected(levels[case]) for case in RUNS}
    for case in RUNS:
        assert values[f"write_margin_{case}"] == pytest.approx(margins[case], abs=1e-6)
        assert values[f"t_resolve_ns_{case}"] == pytest.approx(1e9 * t_resolve[case])
    assert values["write_margin"] == pytest.approx(bisected(0.50), abs=1e-6)
    assert values["write_margin"] == pytest.approx(margins[RUNS[worst]], abs=1e-6)
    assert values["t_resolve_ns"] == pytest.approx(3.0)
    assert values["fails_at_vdd"] == 0

    # the full level, the lower bracket and seven halvings per run
    assert output.count("stub_write ") == 4 * 9
    assert (tmp_path / "wm_timed.txt").read_text().split() == [
        "vdd", "0.9", "write_margin", f"{bisected(0.50):.6g}", "fails_at_vdd", "0"]


@pytest.mark.parametrize("failing", range(4))
def test_a_run_that_fails_at_vdd_sets_the_margin_to_0(tmp_path, failing):
    levels = rotated((1.0, 0.30, 0.35, 0.40), failing)
    output = timed(levels, rotated(T_RESOLVES, 0), tmp_path)
    values = figures(output)

    case = RUNS[failing]
    assert values[f"write_margin_{case}"] == 0
    assert f"t_resolve_ns_{case} unresolved at t_res" in output
    assert f"t_resolve_ns_{case}" not in values
    for other in RUNS:
        if other != case:
            assert values[f"write_margin_{other}"] == pytest.approx(bisected(levels[other]),
                                                                    abs=1e-6)
    assert values["write_margin"] == 0
    assert values["fails_at_vdd"] == 1
    assert "t_resolve_ns" not in values

    # the failed run stops after its full level
    assert output.count(f"stub_write {case} at") == 1
    assert output.count("stub_write ") == 1 + 3 * 9
    assert (tmp_path / "wm_timed.txt").read_text().split() == [
        "vdd", "0.9", "write_margin", "0", "fails_at_vdd", "1"]


@pytest.mark.parametrize("writing", range(4))
def test_lower_bracket_that_writes_voids_the_run(tmp_path, writing):
    levels = rotated((0, 0.30, 0.35, 0.40), writing)
    with pytest.raises(SpiceError, match="writes with WWL at 0 V"):
        timed(levels, rotated(T_RESOLVES, 0), tmp_path)

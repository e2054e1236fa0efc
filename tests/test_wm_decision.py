# ======================================================================
# test_wm_decision.py   write decision of wm.sp on stored waveforms
# ======================================================================

import re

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


def decide(points, folder, vector="let newdiff = v(wave)", t_end=T_END):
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
set t_end   = "{t_end!r}"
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


# ngspice may end a run a few ulp short of its stop time (one ulp at
# 17.5 ns in tests/test_bench_timing.py), so an end within 1e-9 of t_end
# counts as reaching it
def test_waveform_end_just_inside_the_tolerance_is_decided(tmp_path):
    resolved, _ = decide(waveform("wm_wave_inside.txt"), tmp_path, t_end=T_END * (1 + 0.9e-9))
    assert resolved == 1


def test_waveform_end_just_past_the_tolerance_fails(tmp_path):
    with pytest.raises(SpiceError, match=r"before t_end"):
        decide(waveform("wm_wave_inside.txt"), tmp_path, t_end=T_END * (1 + 1.1e-9))


# ngspice goes on after a failed let, so the error line voids the run
def test_missing_decision_vector_fails(tmp_path):
    with pytest.raises(SpiceError, match="invalid"):
        decide(waveform("wm_wave_inside.txt"), tmp_path, vector="")


# ----------------------------------------------------------------------
# Settled old data before the first edge (wm_write.ngs)
# ----------------------------------------------------------------------

# wm.sp checks the old data up to t0 - lead - tedge
T_SETTLED = 0.45e-9


def write_once(old, pol, folder, sequence="none"):
    """Run wm_write.ngs on PWL sources that hold the old data at old V of
    Q - QB until 0.5 ns and then take the new data at the rail. The deck
    has no rewrite."""
    held, low = f"PWL(0 {old} 0.5n {old} 1n 0 {T_END:.6g} 0)", \
        f"PWL(0 0 0.5n 0 1n 0.9 {T_END:.6g} 0.9)"
    # the old data of write 0 is a 1 in Q, that of write 1 a 1 in QB
    q, qb = (held, low) if pol == 0 else (low, held)
    deck = f"""wm_write.ngs on PWL sources
VQ  q0  0 {q}
VQB qb0 0 {qb}
.param lvl = 0
.param other1 = 0
.param other2 = 0
.csparam bench_rewrites_0 = 0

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
set pol      = {pol}
set narrow   = 0
set sequence = {sequence}
set level    = 0.9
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


# a sequence must have one letter per rewrite of its window
@pytest.mark.parametrize("sequence", ["s", "oo", "xx"])
def test_sequence_that_does_not_fit_the_window_voids_the_run(tmp_path, sequence):
    with pytest.raises(SpiceError, match=rf"sequence {sequence} does not give the 0 rewrites"):
        write_once(0.72, 0, tmp_path, sequence)


# ----------------------------------------------------------------------
# Worst of the four timed runs# Worst of the timed runs (wm_timed.ngs) on a stub write
# ----------------------------------------------------------------------

WINDOWS   = ("00", "01", "10", "11")
SEQUENCES = {0: ("none",), 1: ("s", "o"), 2: ("ss", "so", "os", "oo")}
VDD = 0.9

WRITE = re.compile(r"^stub_write (\d\d)_(\w+) at (\S+)$", re.M)


def runs_of(rewrites=(2, 2)):
    """Every run "$pol$narrow_$sequence" in the order of the script, with
    rewrites[narrow] rewrites in each window."""
    return [f"{window}_{sequence}" for window in WINDOWS
            for sequence in SEQUENCES[rewrites[int(window[1])]]]


RUNS = runs_of()


def stub_write(levels, t_resolve):
    """A write script that resolves each run at and above levels[run] with
    the resolve time t_resolve[run] in s, and logs each write."""
    lines = ["*ng_script", "* stub of wm_write.ngs", "set stub_sep = _"]
    for run in levels:
        window, _, sequence = run.partition("_")
        lines += [f"if $pol eq {window[0]}",
                  f"  if $narrow eq {window[1]}",
                  f"    strcmp differs $sequence {sequence}",
                  "    if $differs eq 0",
                  f"      set stub_level = {levels[run]}",
                  f"      set stub_t = {t_resolve[run]:g}",
                  "    end",
                  "  end",
                  "end"]
    lines += ["let stub_ok = $level ge $stub_level",
              'set resolved = "$&stub_ok"',
              'set t_resolve = "$stub_t"',
              'echo "stub_write $pol$narrow$stub_sep$sequence at $level"']
    return "\n".join(lines) + "\n"


def timed(levels, t_resolve, folder, rewrites=(2, 2)):
    """Output of wm_timed.ngs with the stub write in place of wm_write.ngs,
    and rewrites[narrow] rewrites in each window."""
    folder.mkdir(parents=True, exist_ok=True)
    stub = folder / "stub_write.ngs"
    stub.write_text(stub_write(levels, t_resolve))
    deck = f"""wm_timed.ngs on a stub write
V1 a 0 {VDD}
R1 a 0 1k
.param pol = 0
.param narrow = 0
.csparam bench_rewrites_0 = {rewrites[0]}
.csparam bench_rewrites_1 = {rewrites[1]}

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


def writes_of(output):
    """(run, level) of each stub write in turn."""
    return [(f"{window}_{sequence}", float(level))
            for window, sequence, level in WRITE.findall(output)]


def assert_level_order(writes, levels, rewrites=(2, 2)):
    """Each level of a window tries the sequence that failed last first,
    when the window has it, and the others in turn, and ends at its first
    failing run."""
    hardest, level_of, order, tried, failed = "none", None, [], [], False
    for run, level in writes:
        window, _, sequence = run.partition("_")
        if (window, level) != level_of:
            assert failed or tried == order, f"level {level_of} ended after {tried} without a failure"
            sequences = SEQUENCES[rewrites[int(window[1])]]
            first = hardest if hardest in sequences else sequences[0]
            order = [first] + [one for one in sequences if one != first]
            level_of, tried, failed = (window, level), [], False
        assert not failed, f"{run} ran at {level} V after a failure at that level"
        tried.append(sequence)
        assert tried == order[:len(tried)]
        if level < levels[run]:
            hardest, failed = sequence, True
    assert failed or tried == order, f"level {level_of} ended after {tried} without a failure"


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


def window_margin(levels, window):
    return bisected(max(level for run, level in levels.items() if run.startswith(window)))


# distinct levels and resolve times of the sixteen runs
LEVELS     = {run: round(0.20 + 0.015 * index, 6) for index, run in enumerate(RUNS)}
T_RESOLVES = {run: (1.0 + 0.1 * index) * 1e-9 for index, run in enumerate(RUNS)}


# the worst level and resolve time on the first run, one in the middle
# and the last
@pytest.mark.parametrize("slowest", [RUNS[0], RUNS[-1]])
@pytest.mark.parametrize("worst", [RUNS[0], RUNS[6], RUNS[-1]])
def test_write_margin_is_the_least_and_resolve_time_the_longest(tmp_path, worst, slowest):
    levels = dict(LEVELS, **{worst: 0.60})
    t_resolve = dict(T_RESOLVES, **{slowest: 5e-9})
    output = timed(levels, t_resolve, tmp_path)
    values = figures(output)

    for window in WINDOWS:
        assert values[f"write_margin_{window}"] == pytest.approx(window_margin(levels, window),
                                                                 abs=1e-6)
    for run in RUNS:
        assert values[f"t_resolve_ns_{run}"] == pytest.approx(1e9 * t_resolve[run])
    assert values["write_margin"] == pytest.approx(bisected(0.60), abs=1e-6)
    assert values["write_margin"] == pytest.approx(values[f"write_margin_{worst[:2]}"], abs=1e-9)
    assert values["t_resolve_ns"] == pytest.approx(5.0)
    assert values["fails_at_vdd"] == 0

    # every run at the full level, then levels that end at their first failure
    writes = writes_of(output)
    assert sorted(run for run, level in writes if level == VDD) == sorted(RUNS)
    assert_level_order(writes, levels)
    assert (tmp_path / "wm_timed.txt").read_text().split() == [
        "vdd", "0.9", "write_margin", f"{bisected(0.60):.6g}", "fails_at_vdd", "0"]


def test_a_level_decides_alike_whichever_sequence_fails_first(tmp_path):
    """Window 00 is bisected four times, each with another sequence as the
    only one that fails between 0.3 and 0.5 V, so that the levels are run
    in other orders. The figures must not change."""
    results, orders = [], []
    for failing in SEQUENCES[2]:
        levels = dict.fromkeys(RUNS, 0.30)
        levels[f"00_{failing}"] = 0.50
        output = timed(levels, T_RESOLVES, tmp_path / failing)
        writes = writes_of(output)
        assert_level_order(writes, levels)
        orders.append([run for run, _ in writes])

        values = figures(output)
        assert values["write_margin_00"] == pytest.approx(bisected(0.50), abs=1e-6)
        results.append({name: value for name, value in values.items()
                        if not name.startswith("t_resolve_ns_")})
    assert all(result == results[0] for result in results)
    assert len({tuple(order) for order in orders}) == 4


@pytest.mark.parametrize("failing", RUNS)
def test_a_run_that_fails_at_vdd_sets_the_margin_to_0(tmp_path, failing):
    levels = dict(LEVELS, **{failing: 1.0})
    output = timed(levels, T_RESOLVES, tmp_path)
    values = figures(output)

    window = failing[:2]
    assert values[f"write_margin_{window}"] == 0
    assert f"t_resolve_ns_{failing} unresolved at t_res" in output
    assert f"t_resolve_ns_{failing}" not in values
    for other in WINDOWS:
        if other != window:
            assert values[f"write_margin_{other}"] == pytest.approx(
                window_margin(levels, other), abs=1e-6)
    assert values["write_margin"] == 0
    assert values["fails_at_vdd"] == 1
    assert "t_resolve_ns" not in values

    # the failed window stops at its failing run, at the full level
    writes = writes_of(output)
    assert_level_order(writes, levels)
    mine = [(run, level) for run, level in writes if run.startswith(window)]
    assert mine[-1] == (failing, VDD)
    assert all(level == VDD for _, level in mine)
    assert (tmp_path / "wm_timed.txt").read_text().split() == [
        "vdd", "0.9", "write_margin", "0", "fails_at_vdd", "1"]


@pytest.mark.parametrize("window", WINDOWS)
def test_lower_bracket_that_writes_voids_the_run(tmp_path, window):
    levels = {run: (0 if run.startswith(window) else level) for run, level in LEVELS.items()}
    with pytest.raises(SpiceError, match="writes with WWL at 0 V"):
        timed(levels, T_RESOLVES, tmp_path)


# the lower bracket fails as a level when one sequence fails there
@pytest.mark.parametrize("writing", [RUNS[0], RUNS[5], RUNS[-1]])
def test_lower_bracket_with_one_writing_sequence_holds(tmp_path, writing):
    levels = dict(LEVELS, **{writing: 0})
    output = timed(levels, T_RESOLVES, tmp_path)
    values = figures(output)
    for window in WINDOWS:
        assert values[f"write_margin_{window}"] == pytest.approx(window_margin(levels, window),
                                                                 abs=1e-6)
    assert_level_order(writes_of(output), levels)


# ----------------------------------------------------------------------
# Rewrites before t_res
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rewrites", [(2, 1), (1, 1), (1, 0), (0, 0)])
def test_each_window_runs_the_sequences_of_its_rewrites(tmp_path, rewrites):
    runs = runs_of(rewrites)
    levels = {run: round(0.20 + 0.015 * index, 6) for index, run in enumerate(runs)}
    t_resolve = {run: (1.0 + 0.1 * index) * 1e-9 for index, run in enumerate(runs)}
    output = timed(levels, t_resolve, tmp_path, rewrites)
    values = figures(output)

    assert {name for name in values if name.startswith("t_resolve_ns_")} == \
        {f"t_resolve_ns_{run}" for run in runs}
    for window in WINDOWS:
        assert values[f"write_margin_{window}"] == pytest.approx(window_margin(levels, window),
                                                                 abs=1e-6)
    assert values["write_margin"] == pytest.approx(bisected(max(levels.values())), abs=1e-6)
    assert_level_order(writes_of(output), levels, rewrites)


# the deck has column-line sources for two rewrites
@pytest.mark.parametrize("rewrites", [(3, 2), (2, 3)])
def test_more_than_two_rewrites_voids_the_run(tmp_path, rewrites):
    with pytest.raises(SpiceError, match="3 rewrites fall before t_res"):
        timed(LEVELS, T_RESOLVES, tmp_path, rewrites)

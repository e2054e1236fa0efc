# ======================================================================
# test_retention.py   retention rail from the hold butterfly
# ======================================================================

import sys
from pathlib import Path

import pytest

from atitune import ROOT, post
from atitune.corners import PARAMS
from atitune.readers import PostError
from atitune.netlist import render
from atitune.retention import (SHORT_RAILS, failing_below, retention_figures, retention_rail,
                               retention_short_figures)
from atitune.sizing import load
from atitune.snm import interpolate, read_butterfly, rotated_axis, snm_figures

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

FLOOR = PARAMS["snm_ret"]


def bench_param(name):
    """A .param of benches/retention.sp, so that the replayed bisection
    follows the bench."""
    for line in (ROOT / "benches/retention.sp").read_text().splitlines():
        words = line.replace("=", " ").split()
        if words[:2] == [".param", name]:
            return float(words[2])
    raise KeyError(name)


TOP, CHECK, BOTTOM = 0.9, bench_param("check"), bench_param("bottom")

# Last step of the bisection below the check level
STEP = (CHECK - BOTTOM) / 256


# ----------------------------------------------------------------------
# Rail from the rails tried
# ----------------------------------------------------------------------

def test_lowest_rail_that_holds():
    tried = [(0.9, 0.30), (0.7, 0.20), (0.45, 0.08), (0.325, 0.03), (0.2625, 0.015)]
    assert retention_rail(tried, 0.02) == 0.325


def test_rail_just_below_the_floor_fails():
    tried = [(0.9, 0.30), (0.5, 0.020), (0.4, 0.020 - 1e-6)]
    assert retention_rail(tried, 0.020) == 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_order_of_the_rails_does_not_matter(order):
    tried = [(0.9, 0.30), (0.7, 0.20), (0.45, 0.01), (0.6, 0.05)][::order]
    assert retention_rail(tried, 0.02) == 0.6


def test_a_failing_rail_above_bounds_the_result():
    # 0.3 V holds again, but 0.45 V above it does not
    tried = [(0.9, 0.30), (0.7, 0.20), (0.45, 0.01), (0.3, 0.05)]
    assert retention_rail(tried, 0.02) == 0.7


def test_a_failing_rail_below_bounds_the_rail():
    tried = [(0.9, 0.30), (0.7, 0.20), (0.45, 0.08), (0.325, 0.015), (0.3875, 0.05)]
    assert failing_below(tried, 0.02, retention_rail(tried, 0.02)) == 0.325


@pytest.mark.parametrize("order", [1, -1])
def test_the_highest_of_two_failing_rails_below(order):
    tried = [(0.9, 0.30), (0.7, 0.20), (0.45, 0.08)] + \
        [(0.3, 0.012), (0.325, 0.015)][::order] + [(0.3875, 0.05)]
    assert failing_below(tried, 0.02, 0.3875) == 0.325


def test_a_rail_that_holds_at_every_level_is_not_bounded():
    tried = [(0.9, 0.30), (0.7, 0.20), (0.45, 0.08), (0.325, 0.03), (0.2625, 0.021)]
    assert failing_below(tried, 0.02, retention_rail(tried, 0.02)) is None


def test_a_failing_check_level_bounds_the_rail():
    # 0.7 V fails, so the bisection runs between 0.7 V and 0.9 V
    tried = [(0.9, 0.30), (0.7, 0.01), (0.8, 0.03), (0.75, 0.015), (0.775, 0.021)]
    rail = retention_rail(tried, 0.02)
    assert rail == 0.775
    assert failing_below(tried, 0.02, rail) == 0.75


def test_no_retention_rail_when_the_full_rail_fails():
    with pytest.raises(PostError, match="no retention rail"):
        retention_rail([(0.9, 0.01), (0.7, 0.005)], 0.02)


# ----------------------------------------------------------------------
# Post script on written curves
# ----------------------------------------------------------------------

# Piecewise-linear inverters scaled with the rail, so that the SNM is
# 0.26 times the rail (tests/test_snm.py works out 0.26 at 1 V)
LEFT  = [(0, 1.0), (0.3, 0.9), (0.5, 0.1), (1, 0)]
RIGHT = [(0, 1.0), (0.4, 0.95), (0.6, 0.05), (1, 0)]


def scaled(corners, rail):
    xs, ys = [rail * x for x, _ in corners], [rail * y for _, y in corners]
    return lambda x: interpolate(xs, ys, x)


# The second pass of the bench, at the lower gmin, gets steeper
# inverters with an SNM of 0.4 times the rail
STEEP = [(0, 1.0), (0.4, 1.0), (0.6, 0.0), (1, 0)]


# The curves are written on a 1 mV grid, on which the SNM of these
# piecewise-linear cells rises with the rail at every rail the bisection
# tries. On the bench's 5 mV grid their sharp corners make it fall in
# places, which the post script takes for unconverged curves.
FORCED_STEP = 0.001


def forced_levels(rail):
    steps = round((rail + 0.1) / FORCED_STEP)
    return [-0.05 + FORCED_STEP * k for k in range(steps + 1)]


def write_rail(path, rail, left, right):
    left, right = scaled(left, rail), scaled(right, rail)
    forced = forced_levels(rail)
    lines = [f"{x:.9e} {left(x):.12e} {x:.9e} {right(x):.12e}" for x in forced]
    path.write_text("\n".join(lines) + "\n")
    return rotated_axis(read_butterfly(path)).snm


def write_unread(path, rail):
    """Falling curves with a 5 mV step up halfway, as an unconverged point
    leaves them: no SNM reads them."""
    forced = forced_levels(rail)
    steps = len(forced) - 1
    level = [rail * (1 - k / steps) + (0.005 if k >= steps // 2 else 0)
             for k in range(steps + 1)]
    lines = [f"{x:.9e} {y:.12e} {x:.9e} {y:.12e}" for x, y in zip(forced, level)]
    path.write_text("\n".join(lines) + "\n")


def write_pass(folder, log, prefix, floor, rails, left, right, unread=(), cells_at=None):
    """One pass of the bench, with its bisection replayed on the scaled cell.
    The rails of index in unread get curves that no SNM reads, logged as
    the bench logs them in its second pass, and cells_at gives another
    cell at some indices."""
    lines, levels = [], [TOP, CHECK]
    low, high = BOTTOM, CHECK
    for index in range(2 + rails):
        rail = levels[index] if index < 2 else (low + high) / 2
        path = Path(folder) / f"{prefix}{index}"
        if index in unread:
            write_unread(path, rail)
            snm, flag = -1, -1
        else:
            # the bench decides on the SNM as it logs it
            snm = float(f"{write_rail(path, rail, *(cells_at or {}).get(index, (left, right))):.6g}")
            flag = 1
        lines.append(f"{index} {rail} {snm:.6g} {flag}")
        if index >= 2:
            low, high = (low, rail) if snm >= floor else (rail, high)
    (Path(folder) / log).write_text("\n".join(lines) + "\n")
    return high


def write_bench(folder, floor=FLOOR, rails=8, first_cell=(LEFT, RIGHT),
                second_cell=(STEEP, STEEP), **second_pass):
    """The files of both passes, and the rail of each."""
    (Path(folder) / "retention_floor.txt").write_text(f"snm_ret {floor}\n")
    first = write_pass(folder, "retention.txt", "rail_", floor, rails, *first_cell)
    second = write_pass(folder, "retention_low_gmin.txt", "low_gmin_rail_", floor, 8,
                        *second_cell, **second_pass)
    return first, second


def edit_log(path, row, columns):
    """A bench log with some columns of one row replaced."""
    lines = path.read_text().splitlines()
    words = lines[row].split()
    for column, text in columns.items():
        words[column] = text
    lines[row] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


# The two lowest rails of a bisection that holds all the way down
LOWEST = BOTTOM + STEP
NEXT   = BOTTOM + 2 * STEP


def test_post_finds_the_bisected_rail(tmp_path):
    # 0.26 x rail >= 0.1 from about 0.385 V
    expected, _ = write_bench(tmp_path, floor=0.1)
    figures = retention_figures(tmp_path)
    assert figures["vdd_ret"] == pytest.approx(expected)
    assert 0.38 < figures["vdd_ret"] < 0.39

    # the last step of the bisection is 0.6 V / 256
    rows = [line.split() for line in (tmp_path / "retention.txt").read_text().splitlines()]
    failing = max(float(rail) for _, rail, snm, _ in rows if float(snm) < 0.1)
    assert figures["vdd_ret"] - failing == pytest.approx(STEP)
    assert STEP < 2.5e-3
    assert figures["ret_snm"] >= 0.1
    assert figures["ret_snm_square"] == pytest.approx(figures["ret_snm"], abs=1e-3)


def test_move_between_the_passes(tmp_path):
    # 0.4 x rail >= 0.1 from 0.25 V in the second pass
    first, second = write_bench(tmp_path, floor=0.1)
    figures = retention_figures(tmp_path)
    assert figures["vdd_ret_low_gmin"] == pytest.approx(second)
    assert 0.25 <= figures["vdd_ret_low_gmin"] < 0.26
    assert figures["gmin_move_mv"] == pytest.approx(1000 * (first - second), abs=1e-3)
    assert figures["gmin_move_mv"] > 100


# ----------------------------------------------------------------------
# A pass that ends at the bottom of its bisection
# ----------------------------------------------------------------------

def test_bottom_of_the_bisection():
    # below the rail of ss_m40 and sf_m40 at gmin 1e-16, 0.13 V to 0.14 V
    # (runs/retention_gmin/report.md), and the last step small against the
    # 10 mV row on the move
    assert BOTTOM <= 0.1
    assert STEP < 2.5e-3


@pytest.mark.parametrize("pass_at_bottom", ["first", "second"])
def test_no_move_when_a_pass_holds_at_every_rail(tmp_path, monkeypatch, capsys,
                                                 pass_at_bottom):
    # the steep cell (0.4 x rail, 38 mV at the lowest rail tried on its
    # 5 mV grid) holds at every rail tried against a floor of 35 mV, the
    # other (0.26 x rail) from about 0.14 V
    cells = {"first": ((STEEP, STEEP), (LEFT, RIGHT)),
             "second": ((LEFT, RIGHT), (STEEP, STEEP))}[pass_at_bottom]
    first, second = write_bench(tmp_path, floor=0.035, first_cell=cells[0],
                                second_cell=cells[1])
    bottom, found = (first, second) if pass_at_bottom == "first" else (second, first)
    assert bottom == pytest.approx(LOWEST)
    assert 0.13 < found < 0.15

    figures = retention_figures(tmp_path)
    assert "gmin_move_mv" not in figures
    assert figures["vdd_ret"] == pytest.approx(first)
    assert figures["vdd_ret_low_gmin"] == pytest.approx(second)
    assert "gmin_move_mv is not printed" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["retention"]) == 0
    out = capsys.readouterr().out
    assert "vdd_ret =" in out
    assert "gmin_move_mv" not in out


def test_no_move_when_both_passes_hold_at_every_rail(tmp_path):
    first, second = write_bench(tmp_path, floor=0.02)
    assert first == pytest.approx(LOWEST) and second == pytest.approx(LOWEST)
    figures = retention_figures(tmp_path)
    assert "gmin_move_mv" not in figures
    assert figures["vdd_ret"] == pytest.approx(LOWEST)


@pytest.mark.parametrize("fails_at_lowest", [True, False])
def test_result_one_step_above_a_failing_rail(tmp_path, fails_at_lowest):
    # A floor between the SNM of the steep cell at the two lowest rails
    # tried ends the first pass one step above a failing rail, and a floor
    # just under its SNM at the lowest rail ends it at the bottom. The
    # second pass finds its rail at about 0.15 V in both cases.
    low = write_rail(tmp_path / "probe_low", LOWEST, STEEP, STEEP)
    next_up = write_rail(tmp_path / "probe_next", NEXT, STEEP, STEEP)
    assert next_up > low
    floor = (low + next_up) / 2 if fails_at_lowest else low - 1e-6
    first, second = write_bench(tmp_path, floor=floor, first_cell=(STEEP, STEEP),
                                second_cell=(LEFT, RIGHT))
    assert first == pytest.approx(NEXT if fails_at_lowest else LOWEST)
    assert 0.14 < second < 0.16

    figures = retention_figures(tmp_path)
    assert figures["vdd_ret"] == pytest.approx(first)
    if fails_at_lowest:
        assert figures["gmin_move_mv"] == pytest.approx(1000 * (second - first), abs=1e-3)
    else:
        assert "gmin_move_mv" not in figures


# ----------------------------------------------------------------------
# Second pass with unconverged curves
# ----------------------------------------------------------------------

def test_unread_rail_of_the_second_pass_drops_the_move(tmp_path, capsys):
    # rail 5 of the second pass has curves that no SNM reads
    first, _ = write_bench(tmp_path, floor=0.1, unread={5})
    rail = (tmp_path / "retention_low_gmin.txt").read_text().splitlines()[5].split()[1]
    figures = retention_figures(tmp_path)
    assert figures["vdd_ret"] == pytest.approx(first)
    assert "vdd_ret_low_gmin" not in figures
    assert "gmin_move_mv" not in figures
    assert f"no SNM could be read at {float(rail):g} V" in capsys.readouterr().err


def test_unread_rail_of_the_first_pass_voids_the_run(tmp_path):
    write_bench(tmp_path, floor=0.1)
    write_unread(tmp_path / "rail_5", 0.175)
    edit_log(tmp_path / "retention.txt", 5, {1: "0.175", 2: "-1", 3: "-1"})
    with pytest.raises(PostError, match="rail_5"):
        retention_figures(tmp_path)


def test_unread_flag_with_readable_curves_is_stale(tmp_path):
    write_bench(tmp_path, floor=0.1)
    edit_log(tmp_path / "retention_low_gmin.txt", 5, {2: "-1", 3: "-1"})
    with pytest.raises(PostError, match="low_gmin_rail_5"):
        retention_figures(tmp_path)


@pytest.mark.parametrize("weak, printed", [(True, False), (False, True)])
def test_snm_falling_with_the_rail_drops_the_move(tmp_path, capsys, weak, printed):
    # At rail 3 of the second pass (0.25 V) the cell of the first pass
    # gives 65 mV, below the 70 mV of the steep cell at 0.175 V, so the
    # SNM falls as the rail rises. The steep cell there rises as it should.
    cell = (LEFT, RIGHT) if weak else (STEEP, STEEP)
    first, second = write_bench(tmp_path, floor=0.06, cells_at={3: cell})
    figures = retention_figures(tmp_path)
    assert figures["vdd_ret_low_gmin"] == pytest.approx(second)
    assert ("gmin_move_mv" in figures) == printed
    if not printed:
        assert "the SNM falls from 70.0 mV at 0.175 V to 65.0 mV at 0.25 V" in \
            capsys.readouterr().err


# ----------------------------------------------------------------------
# Rails whose curves cross five times
# ----------------------------------------------------------------------

# Hold butterfly of the first pass at 0.325 V, fs_85, that crosses five
# times (tests/test_snm.py gives its source), and its SNM as logged
FIVE_CROSSINGS = ROOT / "tests/cases/hold_five_crossings.txt"
FIVE_SNM = 1.52685e-05

# Two-step cell on a 1 V rail that crosses five times, scaled with the
# rail as the cells above (tests/test_snm.py works out its lobes). Its
# smallest lobe, 0.133 times the rail, is an inner one.
STAIRS_LEFT  = [(0, 1.0), (0.25, 1.0), (0.27, 0.5), (0.75, 0.5), (0.77, 0.0), (1, 0.0)]
STAIRS_RIGHT = [(0, 1.0), (0.3, 1.0), (0.32, 0.4), (0.7, 0.4), (0.72, 0.0), (1, 0.0)]


def failing_rail(folder, log, floor):
    """Index and rail of the first rail of a log that failed."""
    for line in (Path(folder) / log).read_text().splitlines():
        index, rail, snm, _ = line.split()
        if float(snm) < floor:
            return int(index), float(rail)
    raise AssertionError(f"{log}: no rail failed")


@pytest.mark.parametrize("log, prefix", [("retention.txt", "rail_"),
                                         ("retention_low_gmin.txt", "low_gmin_rail_")])
def test_five_crossings_fail_the_rail_and_the_search_goes_on(tmp_path, log, prefix):
    first, second = write_bench(tmp_path, floor=0.1)
    expected = {"retention.txt": first, "retention_low_gmin.txt": second}
    index, rail = failing_rail(tmp_path, log, 0.1)
    (tmp_path / f"{prefix}{index}").write_text(FIVE_CROSSINGS.read_text())
    edit_log(tmp_path / log, index, {2: f"{FIVE_SNM:.6g}", 3: "1"})

    figures = retention_figures(tmp_path)
    assert figures["vdd_ret"] == pytest.approx(first)
    assert figures["vdd_ret_low_gmin"] == pytest.approx(second)
    assert figures["gmin_move_mv"] == pytest.approx(1000 * (first - second), abs=1e-3)
    assert expected[log] > rail


def test_truncated_five_crossing_rail_voids_the_first_pass(tmp_path):
    write_bench(tmp_path, floor=0.1)
    index, _ = failing_rail(tmp_path, "retention.txt", 0.1)
    lines = FIVE_CROSSINGS.read_text().splitlines()
    (tmp_path / f"rail_{index}").write_text("\n".join(lines[:71]) + "\n")
    edit_log(tmp_path / "retention.txt", index, {2: f"{FIVE_SNM:.6g}", 3: "1"})
    with pytest.raises(PostError, match=f"rail_{index}"):
        retention_figures(tmp_path)


# The same with a middle step of the right curve 0.23 wide, whose inner
# lobe of 0.054 times the rail is the smallest
NARROW_RIGHT = [(0, 1.0), (0.3, 1.0), (0.32, 0.4), (0.55, 0.4), (0.57, 0.0), (1, 0.0)]

# Symmetric cells with a gain of 1.5 and 1.2 in the middle, whose curves
# cross three times, with SNMs of 0.099 and 0.040 times the rail
GAIN_15 = [(0, 1.0), (0.3, 0.8), (0.7, 0.2), (1, 0.0)]
GAIN_12 = [(0, 1.0), (0.3, 0.74), (0.7, 0.26), (1, 0.0)]


@pytest.mark.parametrize("crossings, printed", [(5, True), (3, False)])
def test_fall_between_five_crossing_rails_keeps_the_move(tmp_path, capsys, crossings, printed):
    # Rails 5 and 7 of the second pass (0.1375 V and 0.146875 V) fail at a
    # floor of 60 mV whichever cell they hold, so the bisection stays the
    # same. Their SNM falls as the rail rises with either pair of cells.
    # The two-step cells cross five times, as cells do near the rails at
    # which a pair of crossings appears, and the fall marks nothing. The
    # others cross three times, and the fall marks unconverged curves.
    cells = {5: (STAIRS_LEFT, STAIRS_RIGHT), 7: (STAIRS_LEFT, NARROW_RIGHT)} if crossings == 5 \
        else {5: (GAIN_15, GAIN_15), 7: (GAIN_12, GAIN_12)}
    _, second = write_bench(tmp_path, floor=0.06, cells_at=cells)
    rails = [line.split()[1] for line in (tmp_path / "retention_low_gmin.txt").read_text().splitlines()]
    assert [rails[5], rails[7]] == ["0.1375", "0.146875"]
    margins = [rotated_axis(read_butterfly(tmp_path / f"low_gmin_rail_{index}")) for index in (5, 7)]
    assert [margin.crossings for margin in margins] == [crossings, crossings]
    assert margins[1].snm < margins[0].snm < 0.06

    figures = retention_figures(tmp_path)
    assert figures["vdd_ret_low_gmin"] == pytest.approx(second)
    assert ("gmin_move_mv" in figures) == printed
    if not printed:
        assert "the SNM falls" in capsys.readouterr().err


@pytest.mark.parametrize("index", [0, len(SHORT_RAILS) - 1])
def test_short_form_reads_five_crossings(tmp_path, index):
    (tmp_path / "retention_floor.txt").write_text("snm_ret 0.02\n")
    (tmp_path / "retention_short.txt").write_text(
        "\n".join(f"{number} {rail}" for number, rail in enumerate(SHORT_RAILS)) + "\n")
    snm = {}
    for number, rail in enumerate(SHORT_RAILS):
        cell = (STAIRS_LEFT, STAIRS_RIGHT) if number == index else (STEEP, STEEP)
        snm[number] = write_rail(tmp_path / f"short_rail_{number}", rail, *cell)
    figures = retention_short_figures(tmp_path)
    name = f"hold_snm_{round(1000 * SHORT_RAILS[index])}mv"
    assert figures[name] == pytest.approx(snm[index])
    assert figures["retention_decision"] == pytest.approx(min(snm.values()) - 0.02)


def test_missing_second_pass_voids_the_run(tmp_path):
    write_bench(tmp_path, floor=0.1)
    (tmp_path / "retention_low_gmin.txt").unlink()
    with pytest.raises(PostError, match="retention_low_gmin.txt"):
        retention_figures(tmp_path)


def test_post_refuses_a_stale_snm(tmp_path):
    write_bench(tmp_path, floor=0.1)
    edit_log(tmp_path / "retention.txt", 3, {2: "0.5"})
    with pytest.raises(PostError, match="rail_3"):
        retention_figures(tmp_path)


@pytest.mark.parametrize("offset, refused", [(1e-6, False), (3e-6, True)])
def test_logged_snm_just_past_the_agreement(tmp_path, offset, refused):
    write_bench(tmp_path, floor=0.1)
    path = tmp_path / "retention.txt"
    snm = float(path.read_text().split()[2])
    edit_log(path, 0, {2: f"{snm + offset:.9g}"})
    if refused:
        with pytest.raises(PostError, match="rail_0"):
            retention_figures(tmp_path)
    else:
        assert retention_figures(tmp_path)["vdd_ret"] < 0.39


@pytest.mark.parametrize("rails", [7, 9])
def test_post_refuses_a_bisection_of_another_length(tmp_path, rails):
    write_bench(tmp_path, floor=0.1, rails=rails)
    with pytest.raises(PostError, match=f"{rails + 2} rails"):
        retention_figures(tmp_path)


def test_post_voids_a_run_with_a_missing_rail(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, floor=0.1)
    (tmp_path / "rail_5").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["retention"]) == 1
    assert "rail_5" in capsys.readouterr().err


def test_post_voids_a_run_without_its_floor(tmp_path):
    write_bench(tmp_path, floor=0.1)
    (tmp_path / "retention_floor.txt").write_text("snm_ret\n")
    with pytest.raises(PostError, match="retention_floor.txt"):
        retention_figures(tmp_path)


# ----------------------------------------------------------------------
# Bench, and the rail found against direct SNM runs
# ----------------------------------------------------------------------

def test_bench_carries_on_past_five_crossings_at_fs_85(tmp_path):
    # On the sources of 99463eb this run was void: the SNM script refused
    # rail 4 and left no rail_snm.ngs to source.
    sizing = load(ROOT / "tests/cases/sizing_five_crossings.toml")
    cells = []
    for cell in ("pd12t", "pd12t_pair"):
        cells.append(tmp_path / f"{cell}.spice")
        cells[-1].write_text(render(sizing, cell=cell))
    folder = tmp_path / "retention"
    spice.run_bench("retention", "fs_85", folder, cells=cells)

    for log, prefix in (("retention.txt", "rail_"), ("retention_low_gmin.txt", "low_gmin_rail_")):
        index, rail, snm, flag = (tmp_path / "retention" / log).read_text().splitlines()[4].split()
        assert float(rail) == 0.325
        assert float(snm) < 1e-4 and flag == "1"
        assert rotated_axis(read_butterfly(folder / f"{prefix}4")).crossings == 5

    # the case file is this rail
    case, fresh = read_butterfly(FIVE_CROSSINGS), read_butterfly(folder / "rail_4")
    assert len(case.left) == len(fresh.left)
    for ours, theirs in zip(case.left + case.right, fresh.left + fresh.right):
        assert ours == pytest.approx(theirs, abs=1e-6)

    figures = retention_figures(folder)
    print(f"vdd_ret {figures['vdd_ret']:.6f} V, gmin move {figures['gmin_move_mv']} mV")
    assert 0.325 < figures["vdd_ret"] < 0.4
    assert figures["ret_snm"] >= FLOOR

def test_rail_against_direct_snm_runs_at_fs_85(tmp_path):
    cells = [spice.extracted_cell()]
    spice.run_bench("retention", "fs_85", tmp_path / "retention", cells=cells)
    figures = retention_figures(tmp_path / "retention")
    rail = figures["vdd_ret"]
    assert 0.2 < rail < 0.7
    assert "gmin_move_mv" in figures

    snm = {}
    for name, level in (("at", rail), ("below", rail - 0.010)):
        folder = tmp_path / name
        spice.run_bench("snm", "fs_85", folder, vdd=round(level, 6), cells=cells)
        snm[name] = snm_figures(folder)["hold_snm"]
    print(f"vdd_ret {rail:.4f} V, hold SNM {1000 * snm['at']:.2f} mV there and "
          f"{1000 * snm['below']:.2f} mV 10 mV below")
    assert snm["at"] >= FLOOR
    assert snm["below"] < FLOOR
    assert snm["at"] == pytest.approx(figures["ret_snm"], abs=1e-4)

# ======================================================================
# test_wm.py   static and N-curve flip levels of the wm bench
# ======================================================================

import pytest

from atitune import post
from atitune.readers import PostError, read_columns, read_keys
from atitune.wm import (LEVEL_TOLERANCE, keeps_stored_one, ncurve_flip, static_flip,
                        worst_flip, wm_figures)

VDD = 0.9


# ----------------------------------------------------------------------
# Static sweep
# ----------------------------------------------------------------------

# 0.8 VDD, the level at which a point holds either data
DONE = 0.72


def test_static_flip_first_level_with_new_data():
    assert static_flip([0.1, 0.2, 0.3, 0.4], [-0.8, -0.75, 0.8, 0.85], VDD) == 0.3


def test_static_flip_never_flips():
    assert static_flip([0.1, 0.2, 0.3], [-0.9, -0.8, -DONE], VDD) is None


# Q and QB of the write-1 sweep at sf_m40 sample 9, pair schematic, seed
# sizing: the cell flips at 0.390 V, lands back by the old data at
# 0.395 V and on the middle point at 0.400 V, and holds the new data from
# 0.405 V. newdiff is Q - QB for write 1.
SAMPLE_9 = [(0.370, 3.3528e-11, 0.89996), (0.375, 3.3413e-11, 0.89930),
            (0.380, 3.5568e-11, 0.88803), (0.385, 4.3606e-09, 0.64599),
            (0.390, 0.90000, 1.2470e-05), (0.395, 8.2554e-04, 0.43665),
            (0.400, 0.34462, 0.36401), (0.405, 0.90000, 9.5008e-06),
            (0.410, 0.90000, 8.6745e-06), (0.415, 0.90000, 7.9184e-06)]


def test_static_flip_past_the_fold_of_sample_9():
    levels = [level for level, _, _ in SAMPLE_9]
    newdiff = [q - qb for _, q, qb in SAMPLE_9]
    assert static_flip(levels, newdiff, VDD) == 0.405


def test_static_flip_refuses_a_start_on_the_middle_point():
    # the old rule took this for the old data and gave 0.01 V
    with pytest.raises(PostError, match=r"does not start on the old data, "
                                        r"newdiff = -0\.001 V at WWL = 0 V"):
        static_flip([0.0, 0.005, 0.01], [-0.001, -0.0005, 0.85], VDD)


def test_static_flip_refuses_a_start_on_the_new_data():
    with pytest.raises(PostError, match="does not start on the old data"):
        static_flip([0.1, 0.2], [0.8, 0.8], VDD)


# A point holds the new data at or above 0.8 VDD and the old data at or
# below -0.8 VDD, as in the timed write
def test_static_flip_new_data_at_exactly_0p8_vdd():
    assert static_flip([0.1, 0.2, 0.3], [-0.9, -0.9, DONE], VDD) == 0.3


def test_static_flip_just_short_of_0p8_vdd_is_undecided():
    # below the flip level the point does not count as new data
    assert static_flip([0.1, 0.2, 0.3], [-0.9, DONE - 1e-6, 0.9], VDD) == 0.3
    # at the top it leaves the sweep undecided
    with pytest.raises(PostError, match=r"undecided at the top, newdiff = 0\.719999 V "
                                        r"at WWL = 0\.3 V"):
        static_flip([0.1, 0.2, 0.3], [-0.9, -0.9, DONE - 1e-6], VDD)


def test_static_flip_old_data_at_exactly_0p8_vdd():
    assert static_flip([0.1, 0.2], [-DONE, 0.9], VDD) == 0.2
    with pytest.raises(PostError, match="does not start on the old data"):
        static_flip([0.1, 0.2], [-DONE + 1e-6, 0.9], VDD)


def test_static_flip_threshold_follows_the_rail():
    assert static_flip([0.1, 0.2], [-1.0, 0.8], 1.0) == 0.2
    with pytest.raises(PostError, match="undecided at the top"):
        static_flip([0.1, 0.2], [-1.0, 0.8 - 1e-6], 1.0)


def test_static_flip_new_data_below_the_flip_level_is_passed_over():
    assert static_flip([0.1, 0.2, 0.3, 0.4], [-0.9, 0.9, -0.9, 0.9], VDD) == 0.4


@pytest.mark.parametrize("middle", [0.0, 0.9, -DONE + 1e-6])
def test_static_flip_refuses_leaving_the_old_data_and_holding_it_at_the_top(middle):
    with pytest.raises(PostError, match=r"leaves the old data at WWL = 0\.2 V "
                                        r"\((new|undecided), .*and holds it again at the top"):
        static_flip([0.1, 0.2, 0.3], [-0.9, middle, -0.9], VDD)


@pytest.mark.parametrize("top", [0.0, DONE - 1e-6, -DONE + 1e-6])
def test_static_flip_refuses_an_undecided_top(top):
    with pytest.raises(PostError, match="undecided at the top"):
        static_flip([0.1, 0.2, 0.3], [-0.9, 0.9, top], VDD)


# the bench takes 0 V and then the levels from the top down
def test_static_flip_of_points_in_any_order():
    assert static_flip([0.0, 0.3, 0.2, 0.1], [-0.9, 0.9, 0.9, -0.9], VDD) == pytest.approx(0.2)
    assert static_flip([0.3, 0.0, 0.1, 0.2], [0.9, -0.9, -0.9, 0.9], VDD) == pytest.approx(0.2)
    with pytest.raises(PostError, match="leaves the old data at WWL = 0.1 V"):
        static_flip([0.0, 0.3, 0.2, 0.1], [-0.9, -0.9, -0.9, 0.0], VDD)


def test_static_flip_refuses_bad_sweeps():
    with pytest.raises(PostError, match=r"WWL = 0\.2 V comes twice"):
        static_flip([0.1, 0.2, 0.3, 0.2], [-0.8, 0.8, 0.8, 0.8], VDD)
    with pytest.raises(PostError, match=r"WWL = 0\.200001 V comes twice"):
        static_flip([0.1, 0.2, 0.2 + 0.9 * LEVEL_TOLERANCE], [-0.8, 0.8, 0.8], VDD)
    with pytest.raises(PostError, match="3 WWL levels and 2 values"):
        static_flip([0.1, 0.2, 0.3], [-0.8, 0.8], VDD)
    with pytest.raises(PostError, match="1 WWL levels and 1 values"):
        static_flip([0.1], [-0.8], VDD)


def test_static_flip_levels_just_past_the_tolerance_are_two():
    assert static_flip([0.1, 0.2, 0.2 + 1.1 * LEVEL_TOLERANCE], [-0.8, -0.8, 0.8], VDD) == \
        pytest.approx(0.2 + 1.1 * LEVEL_TOLERANCE)


# ----------------------------------------------------------------------
# N-curves
# ----------------------------------------------------------------------

# Injected current of a bistable cell: into the node up to the trip,
# out of it up to the stored 1, into it again above the rail
BISTABLE  = [2e-6, 5e-6, -3e-6, -1e-6, 4e-6]
MONOSTABLE = [2e-6, 5e-6, 6e-6, 8e-6, 9e-6]
VOLTS = [0.0, 0.2, 0.5, 0.8, 0.95]


def test_stored_one_kept_and_lost():
    assert keeps_stored_one(VOLTS, BISTABLE)
    assert not keeps_stored_one(VOLTS, MONOSTABLE)

    # a trip with no stable point above it, or an up crossing first
    assert not keeps_stored_one(VOLTS, [2e-6, 5e-6, -3e-6, -1e-6, -1e-9])
    assert not keeps_stored_one(VOLTS, [-2e-6, 5e-6, 6e-6, 8e-6, 9e-6])


def test_stored_one_refuses_unordered_levels():
    with pytest.raises(PostError, match="not rising"):
        keeps_stored_one([0.0, 0.5, 0.2, 0.8, 0.95], BISTABLE)


def curves(kept):
    """N-curve rows (WWL, forced level, injected current) per WWL level."""
    rows = []
    for level, keeps in kept:
        currents = BISTABLE if keeps else MONOSTABLE
        rows += [(level, volts, current) for volts, current in zip(VOLTS, currents)]
    return rows


def test_ncurve_flip_lowest_lost_level():
    rows = curves([(0.30, True), (0.305, True), (0.31, False), (0.315, False)])
    assert ncurve_flip(rows) == pytest.approx(0.31)


def test_ncurve_flip_every_level_keeps():
    assert ncurve_flip(curves([(0.30, True), (0.305, True)])) is None
    assert ncurve_flip(curves([(0.30, True)])) is None


# the bench writes the levels in the order of its search
def test_ncurve_flip_of_levels_in_search_order():
    order = [(0.31, False), (0.305, True)]
    assert ncurve_flip(curves(order)) == pytest.approx(0.31)
    assert ncurve_flip(curves(order[::-1])) == pytest.approx(0.31)
    order = [(0.32, False), (0.30, True), (0.33, False), (0.31, True), (0.315, False)]
    assert ncurve_flip(curves(order)) == pytest.approx(0.315)


def test_ncurve_flip_refuses_bad_brackets():
    with pytest.raises(PostError, match="already lost"):
        ncurve_flip(curves([(0.30, False), (0.305, False)]))
    with pytest.raises(PostError, match="already lost"):
        ncurve_flip(curves([(0.30, False)]))
    with pytest.raises(PostError, match="found again"):
        ncurve_flip(curves([(0.30, True), (0.305, False), (0.31, True)]))
    with pytest.raises(PostError, match="found again"):
        ncurve_flip(curves([(0.31, True), (0.30, True), (0.305, False)]))


# a kept level one step below the flip pins it on the grid
@pytest.mark.parametrize("offset", [0.9 * LEVEL_TOLERANCE, -0.9 * LEVEL_TOLERANCE])
def test_ncurve_flip_one_step_above_a_kept_level(offset):
    assert ncurve_flip(curves([(0.30, True), (0.305 + offset, False)])) == \
        pytest.approx(0.305 + offset)


@pytest.mark.parametrize("lost", [0.305 + 1.1 * LEVEL_TOLERANCE, 0.305 - 1.1 * LEVEL_TOLERANCE,
                                  0.31, 0.3025])
def test_ncurve_flip_refuses_a_kept_level_that_is_not_one_step_below(lost):
    with pytest.raises(PostError, match=rf"kept at WWL = 0\.3 V and lost at {lost:g} V, "
                                        rf"more than one step apart"):
        ncurve_flip(curves([(0.30, True), (lost, False)]))


def jittered(rows, offset, every=2):
    """rows with offset added to the level of every other row."""
    return [(level + (offset if index % every else 0), volts, current)
            for index, (level, volts, current) in enumerate(rows)]


@pytest.mark.parametrize("offset", [0.9 * LEVEL_TOLERANCE, -0.9 * LEVEL_TOLERANCE])
def test_ncurve_levels_just_inside_the_tolerance_are_one_level(offset):
    rows = jittered(curves([(0.30, True), (0.305, True), (0.31, False)]), offset)
    assert ncurve_flip(rows) == pytest.approx(0.31)


def test_ncurve_levels_across_a_rounding_boundary_are_one_level():
    # 0.3050005 V is where round(level / 1e-6) steps from 305000 to 305001
    rows = curves([(0.30, True), (0.3050005, False)])
    rows = [(level + (1e-10 if index % 2 else -1e-10) if level > 0.301 else level,
             volts, current) for index, (level, volts, current) in enumerate(rows)]
    assert ncurve_flip(rows) == pytest.approx(0.3050005)


def test_ncurve_levels_just_past_the_tolerance_are_refused():
    rows = curves([(0.30, True), (0.305, True), (0.31, False)])

    # a curve whose later rows step 1.1 uV up splits into two short ones
    split = [(level + (1.1 * LEVEL_TOLERANCE if index % 5 >= 3 else 0), volts, current)
             for index, (level, volts, current) in enumerate(rows)]
    with pytest.raises(PostError, match=r"2 points at WWL = 0\.300001 V and 3 at 0\.3 V"):
        ncurve_flip(split)

    # and one whose rows step back to a level already read comes twice
    with pytest.raises(PostError, match=r"WWL = 0\.3 V comes twice"):
        ncurve_flip(jittered(rows, 1.1 * LEVEL_TOLERANCE))
    with pytest.raises(PostError, match=r"WWL = 0\.3 V comes twice"):
        ncurve_flip(jittered(rows, -1.1 * LEVEL_TOLERANCE))


def test_ncurve_levels_must_not_repeat():
    rows = curves([(0.30, True), (0.305, True)])
    with pytest.raises(PostError, match=r"WWL = 0\.3 V comes twice"):
        ncurve_flip(rows + rows[:5])
    with pytest.raises(PostError, match=r"WWL = 0\.300001 V comes twice"):
        ncurve_flip(rows + [(level + 0.9 * LEVEL_TOLERANCE, volts, current)
                            for level, volts, current in rows[:5]])


# ----------------------------------------------------------------------
# Worst of the two polarities
# ----------------------------------------------------------------------

def test_worst_flip_is_the_higher_level_in_both_orders():
    assert worst_flip([0.30, 0.40]) == 0.40
    assert worst_flip([0.40, 0.30]) == 0.40


def test_worst_flip_no_flip_beats_any_level_in_both_orders():
    assert worst_flip([None, 0.30]) is None
    assert worst_flip([0.30, None]) is None


# ----------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------

def write_static(folder, polarity, flip):
    """DC sweep of WWL from 0 V in 5 mV steps, flipping at flip."""
    lines = []
    for step in range(181):
        level = step * 0.005
        new = 0.8 if flip is not None and level >= flip - 1e-9 else -0.8
        q, qb = (0.05, 0.05 + new) if polarity == 0 else (0.05 + new, 0.05)
        lines.append(f" {level:.6e} {level:.6e} {level:.6e} {q:.6e} {level:.6e} {qb:.6e}")
    (folder / f"static_{polarity}").write_text("\n".join(lines) + "\n")


def write_ncurve(folder, polarity, flip, low, high):
    """N-curves between low and high, losing the stored 1 at flip."""
    lines = []
    for step in range(round((high - low) / 0.005) + 1):
        level = low + step * 0.005
        keeps = flip is None or level < flip - 1e-9
        currents = BISTABLE if keeps else MONOSTABLE
        for volts, current in zip(VOLTS, currents):
            # the probe's source carries the opposite of the injected current
            lines.append(f" {level:.6e} {level:.6e} {volts:.6e} {volts:.6e} "
                         f"{volts:.6e} {-current:.6e}")
    (folder / f"ncurve_{polarity}").write_text("\n".join(lines) + "\n")


def write_bench(folder, margin=0.2, fails=0, flips=(0.30, 0.40), ncurves=(0.30, 0.40)):
    (folder / "wm_timed.txt").write_text(
        f"vdd {VDD}\nwrite_margin {margin}\nfails_at_vdd {fails}\n")
    for polarity in (0, 1):
        write_static(folder, polarity, flips[polarity])
        write_ncurve(folder, polarity, ncurves[polarity], 0.25, 0.45)


def test_wm_figures_of_agreeing_curves(tmp_path):
    write_bench(tmp_path)
    figures = wm_figures(tmp_path)
    assert figures["static_flip_0"] == pytest.approx(0.30)
    assert figures["static_flip_1"] == pytest.approx(0.40)
    assert figures["ncurve_flip_1"] == pytest.approx(0.40)
    assert figures["static_margin"] == pytest.approx(0.50)
    assert figures["ncurve_margin"] == pytest.approx(0.50)
    assert figures["ncurve_gap"] == 0
    assert figures["static_headroom"] == pytest.approx(0.30)


@pytest.mark.parametrize("ncurves, gap", [((0.30, 0.41), 0.010), ((0.315, 0.40), 0.015)])
def test_wm_figures_gap_is_the_larger_of_both_polarities(tmp_path, ncurves, gap):
    write_bench(tmp_path, ncurves=ncurves)
    assert wm_figures(tmp_path)["ncurve_gap"] == pytest.approx(gap)


def test_wm_figures_headroom_goes_negative(tmp_path):
    write_bench(tmp_path, margin=0.51)
    assert wm_figures(tmp_path)["static_headroom"] == pytest.approx(-0.01)


def test_wm_figures_refuse_disagreeing_writability(tmp_path):
    write_bench(tmp_path, flips=(0.30, None), ncurves=(0.30, 0.40))
    with pytest.raises(PostError, match="disagree"):
        wm_figures(tmp_path)


def test_wm_figures_of_an_unwritable_cell(tmp_path):
    write_bench(tmp_path, margin=0, fails=1, flips=(None, 0.40), ncurves=(None, 0.40))
    figures = wm_figures(tmp_path)
    assert figures["static_margin"] == 0
    assert figures["ncurve_margin"] == 0
    assert "static_flip_0" not in figures


@pytest.mark.parametrize("fails", [2, 0.5, -1])
def test_wm_figures_refuse_a_fails_flag_other_than_0_or_1(tmp_path, fails):
    write_bench(tmp_path, fails=fails)
    with pytest.raises(PostError, match=f"wm_timed.txt: fails_at_vdd is {fails:g}, not 0 or 1"):
        wm_figures(tmp_path)


def test_wm_figures_refuse_a_failed_write_with_a_margin(tmp_path):
    write_bench(tmp_path, margin=0.2, fails=1)
    with pytest.raises(PostError, match="wm_timed.txt: fails_at_vdd is 1 with a write "
                                        "margin of 0.2 V, not 0"):
        wm_figures(tmp_path)


def test_wm_figures_static_sweep_of_sample_9(tmp_path):
    # the write-1 sweep of sf_m40 sample 9 around its fold, old data below
    # and new data above
    write_bench(tmp_path, flips=(0.40, 0.405), ncurves=(0.40, 0.405))
    points = {round(level, 3): (q, qb) for level, q, qb in SAMPLE_9}
    lines = []
    for step in range(181):
        level = step * 0.005
        q, qb = points.get(round(level, 3), (0.0, 0.9) if level < 0.37 else (0.9, 0.0))
        lines.append(f" {level:.6e} {level:.6e} {level:.6e} {q:.6e} {level:.6e} {qb:.6e}")
    (tmp_path / "static_1").write_text("\n".join(lines) + "\n")
    figures = wm_figures(tmp_path)
    assert figures["static_flip_1"] == pytest.approx(0.405)
    assert figures["ncurve_gap"] == 0


@pytest.mark.parametrize("name", ["wm_timed.txt", "static_1", "ncurve_0"])
def test_wm_figures_missing_file_fails(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(PostError, match=f"{name}: no such file"):
        wm_figures(tmp_path)


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "static_0"
    path.write_text(" 0.0 0.0 0.0 0.1 0.0 0.8\n 0.005 0.005 0.005 nan? 0.005 0.8\n")
    with pytest.raises(PostError, match="static_0:2: not a number"):
        read_columns(path, 6)
    path.write_text(" 0.0 0.0 0.0 0.1 0.0\n")
    with pytest.raises(PostError, match="5 columns"):
        read_columns(path, 6)
    path.write_text("\n")
    with pytest.raises(PostError, match="no data"):
        read_columns(path, 6)
    path.write_text(" 0.0 0.0 0.0 inf 0.0 0.8\n")
    with pytest.raises(PostError, match="not finite"):
        read_columns(path, 6)

    keys = ("vdd", "write_margin", "fails_at_vdd")
    path = tmp_path / "wm_timed.txt"
    path.write_text("vdd 0.9\nwrite_margin 0.2\n")
    with pytest.raises(PostError, match="fails_at_vdd missing"):
        read_keys(path, keys)
    path.write_text("vdd 0.9\nwrite_margin 0.2\nwrite_margin 0.3\nfails_at_vdd 0\n")
    with pytest.raises(PostError, match="unexpected line"):
        read_keys(path, keys)
    path.write_text("vdd 0.9\nwrite_margin\nfails_at_vdd 0\n")
    with pytest.raises(PostError, match="unexpected line"):
        read_keys(path, keys)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wm"]) == 0
    assert "ncurve_gap = 0\n" in capsys.readouterr().out


def test_main_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wm"]) == 1
    assert "wm_timed.txt: no such file" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["wm"]) == 2
    assert post.main(["nokind"]) == 2


def test_wm_figures_of_files_in_the_order_of_the_bench(tmp_path):
    """The static sweep as the bench takes it, 0 V and then the top down to
    the level below the flip, and the N-curves in the order of its search."""
    write_bench(tmp_path, flips=(0.30, 0.40), ncurves=(0.30, 0.40))
    for polarity, flip in ((0, 0.30), (1, 0.40)):
        static = (tmp_path / f"static_{polarity}").read_text().splitlines()
        down = static[:round(flip / 0.005) - 2:-1]
        (tmp_path / f"static_{polarity}").write_text("\n".join(static[:1] + down) + "\n")

        rows = (tmp_path / f"ncurve_{polarity}").read_text().splitlines()
        by_level = {}
        for row in rows:
            by_level.setdefault(round(float(row.split()[1]), 6), []).append(row)
        order = [flip, round(flip - 0.005, 6)]
        (tmp_path / f"ncurve_{polarity}").write_text(
            "\n".join(row for level in order for row in by_level[level]) + "\n")

    figures = wm_figures(tmp_path)
    assert figures["static_flip_0"] == pytest.approx(0.30)
    assert figures["static_flip_1"] == pytest.approx(0.40)
    assert figures["ncurve_flip_0"] == pytest.approx(0.30)
    assert figures["ncurve_flip_1"] == pytest.approx(0.40)
    assert figures["ncurve_gap"] == 0


# ----------------------------------------------------------------------
# Listed misses: refusals of curves that a cell may draw
# ----------------------------------------------------------------------

# Both cases were found by reading the post's refusals (issue 21, item 2)
# and were not seen in a run. Each cell fails a row anyway, but its unit
# is void, which the search counts against every row of the bench.
@pytest.mark.xfail(strict=True, raises=PostError, reason=(
    "ncurve_flip refuses an N-curve window whose lowest level, 30 mV below the static "
    "flip, has already lost the stored 1. A cell whose static sweep stays undecided for "
    "more than 30 mV above its N-curve trip draws it. The lowest level would bound the "
    "flip from above, and the gap of at least 30 mV would fail "
    "write_margin_ncurve_gap instead of voiding the unit."))
def test_ncurve_window_lost_throughout_bounds_the_flip():
    assert ncurve_flip(curves([(0.30, False), (0.305, False)])) == pytest.approx(0.30)


@pytest.mark.xfail(strict=True, raises=PostError, reason=(
    "wm_figures refuses a cell whose static sweep reaches the new data only at its top "
    "level, 0.9 V, while its N-curves keep the stored 1 up to 0.9 V, as a cell whose "
    "trip lies just above the rail can draw. Its static and N-curve margins are both "
    "0 V, and the unit is void instead."))
def test_static_flip_at_the_top_with_kept_ncurves_is_decided(tmp_path):
    write_bench(tmp_path, margin=0, fails=1, flips=(0.30, 0.90), ncurves=(0.30, None))
    figures = wm_figures(tmp_path)
    assert figures["static_margin"] == pytest.approx(0)
    assert figures["ncurve_margin"] == 0

# ======================================================================
# test_snm.py   butterfly SNM by the rotated axes and the square search
# ======================================================================

import math
import sys
from pathlib import Path

import pytest

from atitune import ROOT, post
from atitune.readers import PostError
from atitune.snm import (SQUARE_STEP, Butterfly, interpolate, main, read_butterfly, rotated_axis,
                         snm_figures, square_search)

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

# Forced levels of the bench, 50 mV past both rails in 5 mV steps
FORCED = [round(-0.05 + 0.005 * k, 6) for k in range(221)]

# The square search works on a 0.1 mV grid
SQUARE_TOLERANCE = 1e-3


def inverter(corners):
    """A piecewise-linear transfer curve through corners, flat past its ends."""
    xs, ys = [x for x, _ in corners], [y for _, y in corners]
    return lambda x: interpolate(xs, ys, x)


def butterfly(left, right):
    return Butterfly([(x, left(x)) for x in FORCED], [(y, right(y)) for y in FORCED])


def write_curves(path, left, right, rows=None):
    lines = [f"{x:.6e} {left(x):.12e} {x:.6e} {right(x):.12e}" for x in FORCED]
    Path(path).write_text("\n".join(lines[:rows]) + "\n")


# Rail of 1 V. Left curve Q = f(QB) and right curve QB = g(Q):
#   f: (0, 1.0) (0.3, 0.9) (0.5, 0.1) (1, 0)
#   g: (0, 1.0) (0.4, 0.95) (0.6, 0.05) (1, 0)
LEFT  = inverter([(0, 1.0), (0.3, 0.9), (0.5, 0.1), (1, 0)])
RIGHT = inverter([(0, 1.0), (0.4, 0.95), (0.6, 0.05), (1, 0)])

# By hand, on each line QB - Q = c the side of the square is the QB
# distance between the curves, and its largest value is at a corner of
# f or g.
#   Lobe of the stored 1 (below f, right of g). On f, x = (c + 2.1)/5 for
#   c in [-0.6, 0.4] and x = 3(c + 1)/4 below. On g, y = (0.125 - c)/1.125
#   and x = 0.125 - 0.125 y for c in [-1, -0.55], x = c + (2.75 - c)/5.5
#   for c in [-0.55, 0.55]. At c = -0.6 the side is 0.3 - 0.0444 = 0.2556,
#   at c = -0.55 it is 0.31 - 0.05 = 0.26, and it falls past -0.55.
#   Lobe of the stored 0 (above f, left of g). On f, x = (c + 0.2)/1.2 for
#   c in [0.4, 1]. At c = 0.4 the side is 0.8273 - 0.5 = 18/55 = 0.32727,
#   at c = 0.55 it is 0.95 - 0.625 = 0.325.
HAND_Q1 = 0.26
HAND_Q0 = 18 / 55


# ----------------------------------------------------------------------
# Both methods against the hand figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("method", [rotated_axis, square_search])
def test_piecewise_linear_butterfly_by_hand(method):
    margin = method(butterfly(LEFT, RIGHT))
    assert margin.bistable
    assert margin.q1 == pytest.approx(HAND_Q1, abs=1e-3)
    assert margin.q0 == pytest.approx(HAND_Q0, abs=1e-3)
    assert margin.snm == pytest.approx(HAND_Q1, abs=1e-3)


@pytest.mark.parametrize("method", [rotated_axis, square_search])
def test_symmetric_steep_inverters(method):
    # flat rails up to 0.4 V and from 0.6 V: the square runs from (0, 0.6) to (0.4, 1)
    step = inverter([(0, 1), (0.4, 1), (0.6, 0), (1, 0)])
    margin = method(butterfly(step, step))
    assert margin.q1 == pytest.approx(0.4, abs=1e-3)
    assert margin.q0 == pytest.approx(0.4, abs=1e-3)


# ----------------------------------------------------------------------
# Smaller lobe, in either place
# ----------------------------------------------------------------------

@pytest.mark.parametrize("method", [rotated_axis, square_search])
def test_smaller_lobe_when_the_stored_one_is_weaker(method):
    margin = method(butterfly(LEFT, RIGHT))
    assert margin.q1 < margin.q0
    assert margin.snm == pytest.approx(HAND_Q1, abs=1e-3)


@pytest.mark.parametrize("method", [rotated_axis, square_search])
def test_smaller_lobe_when_the_stored_zero_is_weaker(method):
    # the curves exchanged: the picture is mirrored about Q = QB
    margin = method(butterfly(RIGHT, LEFT))
    assert margin.q0 < margin.q1
    assert margin.q1 == pytest.approx(HAND_Q0, abs=1e-3)
    assert margin.snm == pytest.approx(HAND_Q1, abs=1e-3)


# ----------------------------------------------------------------------
# Monostable cells
# ----------------------------------------------------------------------

# QB never rises above 0.3 V, so only the stored 1 is left
WEAK = inverter([(0, 0.3), (1, 0)])


@pytest.mark.parametrize("method", [rotated_axis, square_search])
@pytest.mark.parametrize("weak_side", ["left", "right"])
def test_monostable_cell_gives_zero_with_a_flag(method, weak_side):
    left, right = (WEAK, LEFT) if weak_side == "left" else (LEFT, WEAK)
    margin = method(butterfly(left, right))
    assert not margin.bistable
    assert (margin.q1, margin.q0, margin.snm) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("method", [rotated_axis, square_search])
def test_rising_curve_is_refused(method):
    rising = inverter([(0, 0), (1, 1)])
    with pytest.raises(PostError):
        method(butterfly(LEFT, rising))


@pytest.mark.parametrize("rise, refused", [(0.0009, False), (0.0011, True)])
def test_rise_just_past_the_noise_tolerance(rise, refused):
    points = [(x, LEFT(x)) for x in FORCED]
    x, y = points[100]
    points[100] = (x, points[99][1] + rise)
    curves = Butterfly(points, [(y, RIGHT(y)) for y in FORCED])
    for method in (rotated_axis, square_search):
        if refused:
            with pytest.raises(PostError, match="not a falling"):
                method(curves)
        else:
            assert method(curves).bistable


# ----------------------------------------------------------------------
# Five crossings or more
# ----------------------------------------------------------------------

# Hold butterfly of rail 4 (0.325 V) of the first pass of benches/retention.sp
# at fs_85, gmin 1e-15, on the schematic of tests/cases/sizing_five_crossings.toml,
# as atitune evaluate and a standalone run of the deck wrote it on 99463eb.
# The cell holds a third state on the diagonal, with tiny lobes either side.
FIVE_CROSSINGS = ROOT / "tests/cases/hold_five_crossings.txt"

# Its lobes by the rotated axes in rising QB, in V
FIVE_LOBES = (1.36224e-3, 1.52685e-5, 1.52685e-5, 1.36224e-3)


def staircase(a, b, c, d, p, q, width=1e-6):
    """Two-step curves on a 1 V rail that cross five times.

    The left curve falls from Q = 1 to c at QB = a and to 0 at QB = b,
    and the right curve from QB = 1 to d at Q = p and to 0 at Q = q,
    each step over width. With sharp steps, a < d < b and p < c < q
    they cross at (0, 1), (a, q), (d, c), (b, p) and (1, 0), and each
    lobe is a rectangle whose shorter side is the side of its square:
    min(a, 1 - q), min(d - a, q - c), min(b - d, c - p) and
    min(1 - b, p)."""
    left = [(-0.05, 1.0), (a, 1.0), (a + width, c), (b, c), (b + width, 0.0), (1.05, 0.0)]
    right = [(-0.05, 1.0), (p, 1.0), (p + width, d), (q, d), (q + width, 0.0), (1.05, 0.0)]
    return Butterfly(left, right, "staircase")


# (a, b, c, d, p, q) and the lobes of sharp steps in rising QB
STAIRCASES = {
    "first smallest": ((0.1, 0.75, 0.5, 0.4, 0.3, 0.7), (0.1, 0.2, 0.2, 0.25)),
    "last smallest":  ((0.25, 0.9, 0.5, 0.4, 0.3, 0.7), (0.25, 0.15, 0.2, 0.1)),
    "inner lower":    ((0.25, 0.75, 0.5, 0.4, 0.3, 0.7), (0.25, 0.15, 0.2, 0.25)),
    "inner upper":    ((0.25, 0.75, 0.5, 0.4, 0.42, 0.7), (0.25, 0.15, 0.08, 0.25)),
}


@pytest.mark.parametrize("case", STAIRCASES)
def test_smallest_lobe_of_five_by_hand(case):
    sizes, lobes = STAIRCASES[case]
    margin = rotated_axis(staircase(*sizes))
    assert margin.bistable and margin.crossings == 5
    assert margin.q1 == pytest.approx(min(lobes[0::2]), abs=1e-5)
    assert margin.q0 == pytest.approx(min(lobes[1::2]), abs=1e-5)
    assert margin.snm == pytest.approx(min(lobes), abs=1e-5)


@pytest.mark.parametrize("case", STAIRCASES)
def test_square_search_takes_the_same_lobes(case):
    # The search places its crossings on a 0.1 mV grid, so it needs
    # steps no steeper than a cell's. Over 20 mV the two methods agree
    # within 0.2 mV, and the smallest lobe stays the one by hand.
    sizes, lobes = STAIRCASES[case]
    curves = staircase(*sizes, width=0.02)
    diagonal, square = rotated_axis(curves), square_search(curves)
    assert diagonal.crossings == square.crossings == 5
    assert square.q1 == pytest.approx(diagonal.q1, abs=2 * SQUARE_STEP)
    assert square.q0 == pytest.approx(diagonal.q0, abs=2 * SQUARE_STEP)
    smallest = lobes.index(min(lobes))
    assert (diagonal.q1 < diagonal.q0) == (smallest % 2 == 0)
    assert (square.q1 < square.q0) == (smallest % 2 == 0)


@pytest.mark.parametrize("c, crossings", [(0.7002, 3), (0.6998, 5)])
def test_inner_pair_just_past_its_appearance(c, crossings):
    # With the left curve's middle step just above q the curves cross three
    # times and the lobes are the two outer ones. Just below, a pair of
    # crossings and a lobe of 0.2 mV appear, which sets the SNM.
    margin = rotated_axis(staircase(0.25, 0.75, c, 0.4, 0.3, 0.7))
    assert margin.crossings == crossings
    if crossings == 3:
        assert margin.snm > 0.2
    else:
        assert margin.snm == pytest.approx(0.7 - c, abs=1e-5)


def paused(start, length):
    """Steep symmetric inverters whose left curve pauses for length, start
    past their middle crossing at QB = 0.50003125 V. Along the pause the
    right curve falls 0.2 V a volt, so it meets the left one again 25
    times start past the middle, and once more 1.04 times length past it."""
    middle = 0.50003125
    pause = middle + start
    level = 1 - 5 * (pause - 0.40003)
    end = pause + length
    left = [(-0.05, 1.0), (0.40003, 1.0), (pause, level), (end, level),
            (end + level / 5, 0.0), (1.05, 0.0)]
    right = [(-0.05, 1.0), (0.4, 1.0), (0.6, 0.0), (1.05, 0.0)]
    return Butterfly(left, right, "paused")


@pytest.mark.parametrize("start, length", [(2e-6, 60e-6), (8e-6, 400e-6)])
def test_pair_within_one_step_of_the_square_grid(start, length):
    # With a pause of 60 uV the middle three crossings lie between 0.5000
    # and 0.5001 V, inside one step of the search grid, which then shows a
    # single sign change there, and the search would take the lobes of
    # 0.4 V outside them. With 400 uV the grid sees all three. Both ways
    # the search finds five crossings and agrees with the rotated axes on
    # the lobes of some 10 uV between them.
    curves = paused(start, length)
    diagonal, square = rotated_axis(curves), square_search(curves)
    assert diagonal.crossings == square.crossings == 5
    assert diagonal.snm < SQUARE_STEP
    assert abs(diagonal.snm - square.snm) < SQUARE_STEP


@pytest.mark.parametrize("method", [rotated_axis, square_search])
def test_five_crossings_of_the_retention_bench(method):
    margin = method(read_butterfly(FIVE_CROSSINGS))
    assert margin.bistable and margin.crossings == 5
    if method is rotated_axis:
        assert margin.q1 == pytest.approx(min(FIVE_LOBES[0::2]), rel=1e-4)
        assert margin.q0 == pytest.approx(min(FIVE_LOBES[1::2]), rel=1e-4)
    else:
        # the inner lobes are below one step of the search grid
        assert margin.snm == 0.0
        assert margin.q1 == margin.q0 == 0.0


def test_five_crossings_give_the_rail_script(tmp_path):
    out = tmp_path / "rail_snm.ngs"
    assert main([str(FIVE_CROSSINGS), str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines == ["*ng_script", "let rail_snm = 1.52685e-05", "let rail_bistable = 1"]


def test_five_crossings_in_the_snm_post(tmp_path):
    for bias in ("hold", "read"):
        (tmp_path / f"{bias}.txt").write_text(FIVE_CROSSINGS.read_text())
    figures = snm_figures(tmp_path)
    assert figures["hold_monostable"] == figures["read_monostable"] == 0
    assert figures["hold_snm"] == pytest.approx(1.52685e-5, rel=1e-4)
    assert figures["snm_method_gap"] < SQUARE_STEP


@pytest.mark.parametrize("method", [rotated_axis, square_search])
@pytest.mark.parametrize("low_end, count", [(-0.1, 2), (-0.04, 3)])
def test_even_count_is_refused(method, low_end, count):
    # A right curve that ends 100 mV below ground with Q at the rail
    # leaves the sweep, and the crossing of the stored 1 is lost. One that
    # ends 40 mV below ground stays in it.
    right = inverter([(-0.05, 1.0), (0.4, 0.95), (0.6, 0.05), (0.95, low_end), (1.05, low_end)])
    curves = Butterfly([(x, LEFT(x)) for x in FORCED], [(y, right(y)) for y in FORCED])
    if count % 2:
        assert method(curves).crossings == count
    else:
        with pytest.raises(PostError, match=f"cross {count} times"):
            method(curves)


@pytest.mark.parametrize("method", [rotated_axis, square_search])
def test_four_crossings_are_refused(method):
    # the staircase with its right curve's low end out of the sweep
    curves = staircase(0.25, 0.75, 0.5, 0.4, 0.3, 0.7, width=0.02)
    curves.right[-2:] = [(0.72, -0.1), (1.05, -0.1)]
    with pytest.raises(PostError, match="cross 4 times"):
        method(curves)


def test_truncated_five_crossing_file_fails(tmp_path):
    # cut at a forced level of 0.3 V, before the stored 0
    path = tmp_path / "rail_4"
    path.write_text("\n".join(FIVE_CROSSINGS.read_text().splitlines()[:71]) + "\n")
    with pytest.raises(PostError, match="rail_4"):
        rotated_axis(read_butterfly(path))
    assert main([str(path), str(tmp_path / "rail_snm.ngs")]) == 1
    assert not (tmp_path / "rail_snm.ngs").exists()


def test_garbled_five_crossing_file_fails(tmp_path):
    path = tmp_path / "rail_4"
    lines = FIVE_CROSSINGS.read_text().splitlines()
    lines[60] = lines[60].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="rail_4:61"):
        read_butterfly(path)


# ----------------------------------------------------------------------
# Curve files
# ----------------------------------------------------------------------

def test_curve_file_round_trip(tmp_path):
    write_curves(tmp_path / "hold.txt", LEFT, RIGHT)
    margin = rotated_axis(read_butterfly(tmp_path / "hold.txt"))
    assert margin.snm == pytest.approx(HAND_Q1, abs=1e-3)


def test_garbled_curve_file_names_the_file(tmp_path):
    path = tmp_path / "hold.txt"
    write_curves(path, LEFT, RIGHT)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="hold.txt:41"):
        read_butterfly(path)


def test_truncated_curve_file_names_the_file(tmp_path):
    path = tmp_path / "read.txt"
    write_curves(path, LEFT, RIGHT)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(PostError, match="read.txt"):
        read_butterfly(path)


def test_short_curve_file_fails(tmp_path):
    # a run stopped after two points
    path = tmp_path / "hold.txt"
    write_curves(path, LEFT, RIGHT, rows=2)
    with pytest.raises(PostError, match="hold.txt"):
        rotated_axis(read_butterfly(path))


def test_forced_columns_must_agree(tmp_path):
    path = tmp_path / "hold.txt"
    write_curves(path, LEFT, RIGHT)
    lines = path.read_text().splitlines()
    words = lines[7].split()
    words[2] = "0.5"
    lines[7] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="hold.txt"):
        read_butterfly(path)


def test_post_prints_both_methods(tmp_path):
    write_curves(tmp_path / "hold.txt", LEFT, RIGHT)
    write_curves(tmp_path / "read.txt", RIGHT, LEFT)
    figures = snm_figures(tmp_path)
    for bias in ("hold", "read"):
        assert figures[f"{bias}_snm"] == pytest.approx(HAND_Q1, abs=1e-3)
        assert figures[f"{bias}_snm_square"] == pytest.approx(HAND_Q1, abs=SQUARE_TOLERANCE)
        assert figures[f"{bias}_monostable"] == 0
    assert 0 <= figures["snm_method_gap"] < SQUARE_TOLERANCE


@pytest.mark.parametrize("worse", ["hold", "read"])
def test_method_gap_is_the_worse_bias(tmp_path, monkeypatch, worse):
    write_curves(tmp_path / "hold.txt", LEFT, RIGHT)
    write_curves(tmp_path / "read.txt", LEFT, RIGHT)
    gaps = {"hold.txt": 0.001, "read.txt": 0.001}
    gaps[f"{worse}.txt"] = 0.003

    def shifted(curves, step=None):
        margin = rotated_axis(curves)
        margin.q1 += gaps[curves.name]
        margin.q0 += gaps[curves.name]
        return margin

    monkeypatch.setattr("atitune.snm.square_search", shifted)
    assert snm_figures(tmp_path)["snm_method_gap"] == pytest.approx(0.003)


def test_post_voids_a_run_without_its_read_curves(tmp_path, monkeypatch, capsys):
    write_curves(tmp_path / "hold.txt", LEFT, RIGHT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["snm"]) == 1
    assert "read.txt" in capsys.readouterr().err


def test_rail_script_fails_without_writing(tmp_path):
    (tmp_path / "rail_0").write_text("0 0.9 0 0.9\n0.005 0.9\n")
    assert main([str(tmp_path / "rail_0"), str(tmp_path / "rail_snm.ngs")]) == 1
    assert not (tmp_path / "rail_snm.ngs").exists()


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def test_bench_butterflies_at_tt_25(tmp_path):
    spice.run_bench("snm", "tt_25", tmp_path)
    figures = snm_figures(tmp_path)
    assert figures["hold_monostable"] == 0
    assert 0.1 < figures["hold_snm"] < 0.45
    assert figures["snm_method_gap"] < 0.005
    # the read stack hangs on QB's gate alone, so the read butterfly is the hold one
    assert figures["read_snm"] == pytest.approx(figures["hold_snm"], abs=0.01)
    assert math.isclose(figures["hold_snm"], min(figures["hold_snm_q1"], figures["hold_snm_q0"]))

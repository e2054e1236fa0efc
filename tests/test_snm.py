# ======================================================================
# test_snm.py   butterfly SNM by the rotated axes and the square search
# ======================================================================

import math
import sys
from pathlib import Path

import pytest

from atitune import post
from atitune.readers import PostError
from atitune.snm import (Butterfly, interpolate, main, read_butterfly, rotated_axis, snm_figures,
                         square_search)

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

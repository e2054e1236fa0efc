# ======================================================================
# test_retention.py   retention rail from the hold butterfly
# ======================================================================

import sys
from pathlib import Path

import pytest

from atitune import post
from atitune.corners import PARAMS
from atitune.readers import PostError
from atitune.retention import retention_figures, retention_rail
from atitune.snm import interpolate, read_butterfly, rotated_axis, snm_figures

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

FLOOR = PARAMS["snm_ret"]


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


def write_rail(path, rail, left, right):
    left, right = scaled(left, rail), scaled(right, rail)
    steps = round((rail + 0.1) / 0.005)
    forced = [-0.05 + 0.005 * k for k in range(steps + 1)]
    lines = [f"{x:.9e} {left(x):.12e} {x:.9e} {right(x):.12e}" for x in forced]
    path.write_text("\n".join(lines) + "\n")
    return rotated_axis(read_butterfly(path)).snm


def write_pass(folder, log, prefix, floor, rails, left, right):
    """One pass of the bench, with its bisection replayed on the scaled cell."""
    lines, levels = [], [0.9, 0.7]
    low, high = 0.2, 0.7
    for index in range(2 + rails):
        rail = levels[index] if index < 2 else (low + high) / 2
        snm = write_rail(Path(folder) / f"{prefix}{index}", rail, left, right)
        lines.append(f"{index} {rail} {snm:.6g} 1")
        if index >= 2:
            low, high = (low, rail) if snm >= floor else (rail, high)
    (Path(folder) / log).write_text("\n".join(lines) + "\n")
    return high


def write_bench(folder, floor=FLOOR, rails=8):
    """The files of both passes, and the rail of each."""
    (Path(folder) / "retention_floor.txt").write_text(f"snm_ret {floor}\n")
    first = write_pass(folder, "retention.txt", "rail_", floor, rails, LEFT, RIGHT)
    second = write_pass(folder, "retention_low_gmin.txt", "low_gmin_rail_", floor, 8,
                        STEEP, STEEP)
    return first, second


def test_post_finds_the_bisected_rail(tmp_path):
    # 0.26 x rail >= 0.1 from about 0.385 V
    expected, _ = write_bench(tmp_path, floor=0.1)
    figures = retention_figures(tmp_path)
    assert figures["vdd_ret"] == pytest.approx(expected)
    assert 0.38 < figures["vdd_ret"] < 0.39

    # the last step of the bisection is 0.5 V / 256
    rows = [line.split() for line in (tmp_path / "retention.txt").read_text().splitlines()]
    failing = max(float(rail) for _, rail, snm, _ in rows if float(snm) < 0.1)
    assert figures["vdd_ret"] - failing == pytest.approx(0.5 / 256)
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


def test_missing_second_pass_voids_the_run(tmp_path):
    write_bench(tmp_path, floor=0.1)
    (tmp_path / "retention_low_gmin.txt").unlink()
    with pytest.raises(PostError, match="retention_low_gmin.txt"):
        retention_figures(tmp_path)


def test_post_refuses_a_stale_snm(tmp_path):
    write_bench(tmp_path, floor=0.1)
    path = tmp_path / "retention.txt"
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[2] = "0.5"
    lines[3] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="rail_3"):
        retention_figures(tmp_path)


@pytest.mark.parametrize("offset, refused", [(1e-6, False), (3e-6, True)])
def test_logged_snm_just_past_the_agreement(tmp_path, offset, refused):
    write_bench(tmp_path, floor=0.1)
    path = tmp_path / "retention.txt"
    lines = path.read_text().splitlines()
    words = lines[0].split()
    words[2] = f"{float(words[2]) + offset:.9g}"
    lines[0] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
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

def test_rail_against_direct_snm_runs_at_fs_85(tmp_path):
    cells = [spice.extracted_cell()]
    spice.run_bench("retention", "fs_85", tmp_path / "retention", cells=cells)
    figures = retention_figures(tmp_path / "retention")
    rail = figures["vdd_ret"]
    assert 0.2 < rail < 0.7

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

# ======================================================================
# test_post.py   static and N-curve flip levels of the wm bench
# ======================================================================

import pytest

from atitune import post
from atitune.readers import PostError, read_columns, read_keys
from atitune.wm import keeps_stored_one, ncurve_flip, static_flip, worst_flip, wm_figures

VDD = 0.9


# ----------------------------------------------------------------------
# Static sweep
# ----------------------------------------------------------------------

def test_static_flip_first_level_with_new_data():
    assert static_flip([0.1, 0.2, 0.3, 0.4], [-0.8, -0.7, 0.8, 0.85]) == 0.3


def test_static_flip_needs_new_data_above_zero():
    assert static_flip([0.1, 0.2, 0.3], [-0.8, 0.0, 1e-6]) == 0.3
    assert static_flip([0.1, 0.2, 0.3], [-0.8, -1e-6, 0.0]) is None


def test_static_flip_refuses_bad_sweeps():
    with pytest.raises(PostError, match="not rising"):
        static_flip([0.1, 0.3, 0.2], [-0.8, -0.7, 0.8])
    with pytest.raises(PostError, match="already holds"):
        static_flip([0.1, 0.2], [0.8, 0.8])
    with pytest.raises(PostError, match="falls back"):
        static_flip([0.1, 0.2, 0.3, 0.4], [-0.8, 0.8, -0.8, 0.8])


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


def test_ncurve_flip_refuses_bad_brackets():
    with pytest.raises(PostError, match="already lost"):
        ncurve_flip(curves([(0.30, False), (0.305, False)]))
    with pytest.raises(PostError, match="found again"):
        ncurve_flip(curves([(0.30, True), (0.305, False), (0.31, True)]))
    with pytest.raises(PostError, match="fewer than two"):
        ncurve_flip(curves([(0.30, True)]))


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

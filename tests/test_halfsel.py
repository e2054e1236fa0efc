# ======================================================================
# test_halfsel.py   disturbance of half-selected cells during writes
# ======================================================================

from functools import partial
from pathlib import Path

import pytest

from atitune import post
from atitune.halfsel import RUNS, VECTORS, halfsel_figures, halfsel_records
from atitune.readers import PostError

VDD   = 0.9
FIRST = 0.45e-9
CYCLE = 10e-9
END   = 20.45e-9
STEP  = 10e-12
EDGE  = 50e-12
TIMES = {"vdd": VDD, "first": FIRST, "cycle": CYCLE, "res": 20e-9, "end": END}

# Writes of each run as (row, column, WWL rise), as in the bench
WRITES = ((0, 1, 0.975e-9), (2, 0, 10.975e-9))

# 0.8 VDD, the level at which a victim holds its data
DONE = 0.72


def ramp(t, rise, width):
    """Line from 0 V to the rail with 50 ps edges, high for width."""
    return VDD * max(0.0, min(1.0, (t - rise) / EDGE, (rise + 2 * EDGE + width - t) / EDGE))


def step(base, value=None, start=0.0, stop=END):
    """Node at base, or at value from start to stop."""
    return lambda t: value if value is not None and start <= t <= stop else base


def write_run(folder, changes=None, times=TIMES):
    """Run folder of the halfsel bench. Every victim stores 0 and each
    written cell takes the data of the run at its WWL edge. changes maps
    (run, vector) to a waveform that replaces the vector in that run.

    The narrow runs keep the wide window, which the post does not tell
    apart."""
    folder = Path(folder)
    (folder / "halfsel_times.txt").write_text(
        "".join(f"{key} {value:g}\n" for key, value in times.items()))

    for run in RUNS:
        waves = {name: step(VDD if name.startswith(("x", "qb")) else 0.0) for name in VECTORS}
        write = int(run[0])
        for row, column, rise in WRITES:
            waves[f"wwl{row}"] = partial(ramp, rise=rise, width=1e-9)
            line = ("wlb" if write else "wla") + str(column)
            waves[line] = partial(ramp, rise=rise - 0.5e-9, width=1.5e-9)
            old, new = VDD * (1 - write), VDD * write
            waves[f"q{row}{column}"] = step(old, new, rise)
            waves[f"qb{row}{column}"] = step(new, old, rise)
        waves.update({name: wave for (key, name), wave in (changes or {}).items()
                      if key == run})

        lines = []
        for index in range(round(END / STEP) + 1):
            t = index * STEP
            values = [t] + [waves[name](t) for name in VECTORS]
            lines.append(" " + " ".join(f"{value:.7e}" for value in values))
        (folder / f"halfsel_{run}").write_text("\n".join(lines) + "\n")


def edit_line(path, number, change):
    """Replace line number (from 1) of a file by change(line)."""
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Disturbance
# ----------------------------------------------------------------------

def test_flat_run_has_no_disturbance(tmp_path):
    write_run(tmp_path)
    figures = halfsel_figures(tmp_path)
    assert figures["disturb"] == 0
    assert figures["flips"] == 0
    assert figures["victim_cycles"] == 24


@pytest.mark.parametrize("plateau", [0.0899, 0.0901])
def test_disturbance_either_side_of_90_mv(tmp_path, plateau):
    write_run(tmp_path, {("10", "q11"): step(0.0, plateau, 3e-9, 5e-9)})
    figures = halfsel_figures(tmp_path)
    assert figures["disturb"] == pytest.approx(plateau, abs=1e-9)
    assert (figures["disturb"] < 0.090) == (plateau < 0.090)
    assert figures["disturb_10"] == figures["disturb"]
    assert figures["disturb_00"] == 0
    assert (figures["worst_write"], figures["worst_narrow"]) == (1, 0)
    assert figures["flips"] == 0


# Plateaus on the stored 0 of one victim of run 01 as (node, start), with
# the worst row, column, cycle and column kind that each gives
VICTIMS = {
    "r2c1 column": ("q21",  3e-9, (2, 1, 1, 1)),
    "r0c0 column": ("q00", 13e-9, (0, 0, 2, 1)),
    "r0c0 row":    ("q00",  3e-9, (0, 0, 1, 0)),
}
WORST = ("worst_row", "worst_column", "worst_cycle", "worst_column_kind")


@pytest.mark.parametrize("pair", [("r2c1 column", "r0c0 column"), ("r0c0 row", "r2c1 column")])
@pytest.mark.parametrize("larger", [0, 1])
def test_worst_victim_follows_the_larger_excursion(tmp_path, pair, larger):
    changes = {}
    for index, name in enumerate(pair):
        node, start, _ = VICTIMS[name]
        changes[("01", node)] = step(0.0, 0.2 if index == larger else 0.1, start, start + 2e-9)
    write_run(tmp_path, changes)

    figures = halfsel_figures(tmp_path)
    assert figures["disturb"] == pytest.approx(0.2)
    assert (figures["worst_write"], figures["worst_narrow"]) == (0, 1)
    assert tuple(figures[key] for key in WORST) == VICTIMS[pair[larger]][2]


def test_dip_that_recovers_is_no_flip(tmp_path):
    write_run(tmp_path, {("11", "qb10"): step(VDD, VDD - 0.3, 13e-9, 15e-9)})
    figures = halfsel_figures(tmp_path)
    assert figures["disturb"] == pytest.approx(0.3)
    assert figures["flips"] == 0


# ----------------------------------------------------------------------
# Flips
# ----------------------------------------------------------------------

# QB - Q of the column half-selected victim in row 1, column 1 from mid
# cycle 1 to the end, against 0.8 VDD
@pytest.mark.parametrize("sense, flips", [(DONE + 1e-6, 0), (DONE - 1e-6, 1)])
def test_flip_either_side_of_0p8_vdd(tmp_path, sense, flips):
    write_run(tmp_path, {("00", "q11"): step(0.0, VDD - sense, 5e-9)})
    figures = halfsel_figures(tmp_path)
    assert figures["flips"] == flips
    assert figures["disturb"] == pytest.approx(VDD - sense)


def test_flip_is_counted_in_its_own_cycle_only(tmp_path):
    # the mate in row 0, column 0 flips in cycle 1 and holds the new data
    # through cycle 2
    write_run(tmp_path, {("00", "q00"): step(0.0, VDD, 5e-9),
                         ("00", "qb00"): step(VDD, 0.0, 5e-9)})
    figures = halfsel_figures(tmp_path)
    assert figures["flips"] == 1
    assert figures["disturb"] == pytest.approx(VDD)


# ----------------------------------------------------------------------
# Victims
# ----------------------------------------------------------------------

def test_written_cells_are_not_victims_and_the_row_mate_is(tmp_path):
    write_run(tmp_path)
    found = {(entry.row, entry.column, entry.cycle, entry.kind)
             for entry in halfsel_records(tmp_path) if entry.run == "10"}
    assert found == {(0, 0, 1, "row"), (1, 1, 1, "column"), (2, 1, 1, "column"),
                     (0, 0, 2, "column"), (1, 0, 2, "column"), (2, 1, 2, "row")}


@pytest.mark.parametrize("q, qb", [(0.5, 0.4), (VDD, 0.0)])
def test_victim_unsettled_before_its_first_half_select_voids(tmp_path, q, qb):
    # row 1, column 0 is first half-selected in cycle 2
    write_run(tmp_path, {("01", "q10"): step(0.0, q, 4e-9, 5e-9),
                         ("01", "qb10"): step(VDD, qb, 4e-9, 5e-9)})
    with pytest.raises(PostError, match=r"^halfsel_01: the victim in row 1, column 0 is not "
                                        r"settled before its first half-select"):
        halfsel_figures(tmp_path)


# ----------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["halfsel_times.txt", "halfsel_10"])
def test_missing_file_voids(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(PostError, match=rf"^{name}: no such file$"):
        halfsel_figures(tmp_path)


def test_garbled_line_voids(tmp_path):
    write_run(tmp_path)
    edit_line(tmp_path / "halfsel_01", 100, lambda line: line.replace("e", "x", 3))
    with pytest.raises(PostError, match=r"^halfsel_01:100: not a number in "):
        halfsel_figures(tmp_path)


def test_missing_column_voids(tmp_path):
    write_run(tmp_path)
    edit_line(tmp_path / "halfsel_11", 100, lambda line: line.rsplit(" ", 1)[0])
    with pytest.raises(PostError, match=r"^halfsel_11:100: 22 columns, expected 23$"):
        halfsel_figures(tmp_path)


def test_truncated_run_voids(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "halfsel_00"
    path.write_text("\n".join(path.read_text().splitlines()[:1500]) + "\n")
    with pytest.raises(PostError, match=r"^halfsel_00: ends at 1\.499e-08 s, before the end "
                                        r"of the sequence at 2\.045e-08 s$"):
        halfsel_figures(tmp_path)


def test_missing_key_voids(tmp_path):
    write_run(tmp_path, times={key: value for key, value in TIMES.items() if key != "res"})
    with pytest.raises(PostError, match=r"^halfsel_times\.txt: res missing$"):
        halfsel_figures(tmp_path)


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

def test_post_prints_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, {("00", "q11"): step(0.0, 0.05, 3e-9, 5e-9)})
    assert post.main(["halfsel"]) == 0
    out = capsys.readouterr().out
    assert "disturb = 0.05\n" in out
    assert "flips = 0\n" in out

    edit_line(tmp_path / "halfsel_10", 7, lambda line: line.replace("e", "?", 1))
    assert post.main(["halfsel"]) == 1
    assert "halfsel_10:7: not a number" in capsys.readouterr().err

# ======================================================================
# test_wm_bench.py   timed write margin bench on the committed pair
# ======================================================================

import itertools
import re
from fractions import Fraction

import numpy as np
import pytest

from atitune import netlist, sizing
from atitune.corners import PARAMS, limit
from atitune.readers import read_columns
from atitune.wm import wm_figures
from tests.spice import ROOT, SpiceError, figures, header, run, run_bench

CASES     = ("00", "01", "10", "11")
SEQUENCES = ("ss", "so", "os", "oo")


def swept_levels(folder, name):
    return [row[1] for row in read_columns(folder / name, 6)]


def assert_static_and_ncurve_levels(folder, post):
    """The static sweep takes 0 V and then the levels from the top down to
    the first one short of the new data, one step below the flip. The
    N-curve levels lie on the same grid within 30 mV of the static flip,
    and where the N-curve flip is the static one, the search sweeps it and
    the level one step below it alone. Returns the number of static
    points and of N-curve levels."""
    statics, ncurves = 0, 0
    for polarity in (0, 1):
        flip = post[f"static_flip_{polarity}"]
        down = [round(0.9 - 0.005 * index, 6) for index in range(round((0.9 - flip) / 0.005) + 2)]
        levels = swept_levels(folder, f"static_{polarity}")
        assert levels == pytest.approx([0.0] + down, abs=1e-9)
        statics += len(levels)

        levels = sorted(set(swept_levels(folder, f"ncurve_{polarity}")))
        steps = [(level - flip) / 0.005 for level in levels]
        assert all(abs(step - round(step)) < 1e-6 and abs(step) <= 6 + 1e-6 for step in steps)
        if post[f"ncurve_flip_{polarity}"] == pytest.approx(flip, abs=1e-9):
            assert levels == pytest.approx([flip - 0.005, flip], abs=1e-9)
        ncurves += len(levels)
    return statics, ncurves


def test_tt_25_margin_is_the_worst_case_and_below_static(tmp_path):
    values = figures(run_bench("wm", "tt_25", tmp_path))
    cases = [values[f"write_margin_{case}"] for case in CASES]
    assert values["fails_at_vdd"] == 0
    assert all(f"t_resolve_ns_{case}_{sequence}" in values
               for case in CASES for sequence in SEQUENCES)
    assert values["write_margin"] == pytest.approx(min(cases), abs=1e-6)

    # seven halvings of 0.9 V leave a 7 mV step
    assert all(0 < margin < 0.9 for margin in cases)
    assert all(round(margin / (0.9 / 128), 3) % 1 == 0 for margin in cases)

    post = wm_figures(tmp_path)
    assert post["static_headroom"] >= 0
    assert post["ncurve_gap"] <= 0.010
    assert_static_and_ncurve_levels(tmp_path, post)


def test_sf_m40_seed_fails_at_full_level_without_bisection(tmp_path):
    output = run_bench("wm", "sf_m40", tmp_path)
    values = figures(output)
    assert values["write_margin"] == 0
    assert values["fails_at_vdd"] == 1
    assert "t_resolve_ns" not in values
    assert "unresolved at t_res" in output

    # one transient per window at the full level, where the first
    # sequence fails and ends the window, then a DC point per static
    # level and an N-curve per level searched, so no bisection step
    assert all(f"t_resolve_ns_{case}_ss unresolved at t_res" in output for case in CASES)
    statics, ncurves = assert_static_and_ncurve_levels(tmp_path, wm_figures(tmp_path))
    rows = [int(count) for count in re.findall(r"No. of Data Rows : (\d+)", output)]
    assert rows.count(1) == statics
    assert rows.count(191) == ncurves
    assert len(rows) == 4 + statics + ncurves


def test_static_sweep_of_a_cell_that_never_flips_takes_every_level(tmp_path):
    """With the column line held at 0 V in the static sweeps, the cell
    keeps its data at every level. The static sweep then takes all 181
    levels, and the N-curve search ends at the top of its window, which
    keeps the stored 1."""
    title, _, body = (ROOT / "benches/wm.sp").read_text().partition("\n")
    for line in ("static*vdd*(1 - pol)", "static*vdd*pol"):
        assert body.count(f"{{{line}}}") == 2
        body = body.replace(f"{{{line}}}", "0")
    body = body.replace("$ROOT", str(ROOT))
    run(f"{title}\n{header('sf_m40')}{body}", tmp_path, "wm")

    post = wm_figures(tmp_path)
    assert post["static_margin"] == 0 and post["ncurve_margin"] == 0
    assert "static_flip_0" not in post and "ncurve_flip_1" not in post
    for polarity in (0, 1):
        levels = swept_levels(tmp_path, f"static_{polarity}")
        assert len(levels) == 181 and sorted(levels) == pytest.approx(
            [0.005 * index for index in range(181)], abs=1e-9)
        assert sorted(set(swept_levels(tmp_path, f"ncurve_{polarity}"))) == pytest.approx([0.9])


def bench_text(old, new):
    title, _, body = (ROOT / "benches/wm.sp").read_text().partition("\n")
    assert old in body
    body = body.replace(old, new).replace("$ROOT", str(ROOT))
    return f"{title}\n{header('tt_25')}{body}"


def test_unsettled_old_data_voids_the_run(tmp_path):
    # the written cell starts from the new data
    text = bench_text(".ic v(q0)={vdd*(1 - pol)} v(qb0)={vdd*pol}",
                      ".ic v(q0)={vdd*pol} v(qb0)={vdd*(1 - pol)}")
    text = text.replace(".nodeset v(q0)={vdd*(1 - pol)} v(qb0)={vdd*pol}",
                        ".nodeset v(q0)={vdd*pol} v(qb0)={vdd*(1 - pol)}")
    with pytest.raises(SpiceError, match="old data is not settled"):
        run(text, tmp_path, "wm")


def bench_deck(control, corner="tt_25", t_cyc=None, cells=None):
    """wm.sp at corner with control in place of its control block, and
    its cycle set to t_cyc ns when given."""
    title, _, body = (ROOT / "benches/wm.sp").read_text().partition("\n")
    body = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n", lambda _: control, body)
    text = header(corner) if cells is None else header(corner, cells=cells)
    if t_cyc is not None:
        committed = f".param t_cyc={PARAMS['t_cyc']}\n"
        assert committed in text
        text = text.replace(committed, f".param t_cyc={float(t_cyc) * 1e-9:.6g}\n")
    return f"{title}\n{text}{body}"


# ----------------------------------------------------------------------
# Column lines of the rewrite sequences
# ----------------------------------------------------------------------

# locked write timing and the bench's edges, in ns
T0, T_WP, T_RES = Fraction(1), Fraction(5), Fraction(20)
LEAD, TEDGE     = Fraction(1, 2), Fraction(1, 20)

# decision times and the write of one run, as wm.ngs sets them up
WRITE_SETUP = f"""set num_threads=1
set numdgt=10
setcs bench_dir = "{ROOT}/benches"
let vdd = @vdd[dc]
set vdd = "$&vdd"
let done = 0.8*vdd
set done = "$&done"
let t_fall    = bench_t0 + bench_t_wp
let t_check   = t_fall + bench_t_res
let t_end     = t_check + bench_t_cyc/2
set t_fall    = "$&t_fall"
set t_check   = "$&t_check"
set t_end     = "$&t_end"
set t_settled = "$&bench_settled"
echo "rewrites_0 = $&bench_rewrites_0"
echo "rewrites_1 = $&bench_rewrites_1"
"""


def rewrites_before_t_res(t_cyc, narrow):
    """Rewrites k >= 1 whose column line rises before t_res after WWL falls."""
    rise = 0 if narrow else -LEAD
    count = 0
    while (count + 1) * t_cyc + rise < T_WP + T_RES:
        count += 1
    return count


def sequences_of(count):
    if count == 0:
        return ["none"]
    return ["".join(letters) for letters in itertools.product("so", repeat=count)]


def line_levels(times, t_cyc, pol, narrow, sequence):
    """WLA and WLB at times (ns) by the rule: the write pulses the
    written line (WLA for write 0), a rewrite s the written line again and
    o the other line, each t_cyc later with the edges of the write."""
    rise = 0 if narrow else -LEAD
    fall = -LEAD if narrow else 0
    start, end = T0 + rise - TEDGE / 2, T0 + T_WP + fall + TEDGE / 2
    letters = "" if sequence == "none" else sequence
    lines = [pol] + [pol if letter == "s" else 1 - pol for letter in letters]
    levels = np.zeros((2, len(times)))
    for index, line in enumerate(lines):
        corners = [float(start + index * t_cyc), float(start + index * t_cyc + TEDGE),
                   float(end + index * t_cyc - TEDGE), float(end + index * t_cyc)]
        levels[line] += np.interp(times, corners, [0, VDD_LOCKED, VDD_LOCKED, 0], left=0, right=0)
    return levels


VDD_LOCKED = 0.9


@pytest.mark.parametrize("t_cyc", [Fraction(10), Fraction(25, 2), Fraction(20), Fraction(25)])
def test_rewrites_pulse_the_intended_lines(tmp_path, t_cyc):
    """Every write of each polarity, window and sequence through
    wm_write.ngs, with both column lines read back at every time point."""
    runs = [(pol, narrow, sequence) for pol in (0, 1) for narrow in (0, 1)
            for sequence in sequences_of(rewrites_before_t_res(t_cyc, narrow))]
    control = [".control", WRITE_SETUP]
    for pol, narrow, sequence in runs:
        control += [f"alterparam pol = {pol}", f"alterparam narrow = {narrow}",
                    f"set pol = {pol}", f"set narrow = {narrow}", f"set sequence = {sequence}",
                    'set level = "$vdd"', "source $bench_dir/wm_write.ngs",
                    f"wrdata lines_{pol}{narrow}_{sequence} v(wla0) v(wlb0)", "destroy all"]
    control += [".endc", ""]
    values = figures(run(bench_deck("\n".join(control), t_cyc=t_cyc), tmp_path, "wm"))

    for narrow in (0, 1):
        assert values[f"rewrites_{narrow}"] == rewrites_before_t_res(t_cyc, narrow)
    for pol, narrow, sequence in runs:
        rows = np.array(read_columns(tmp_path / f"lines_{pol}{narrow}_{sequence}", 4))
        times = rows[:, 0] * 1e9
        expected = line_levels(times, t_cyc, pol, narrow, sequence)
        assert times[-1] >= float(T0 + T_WP + T_RES + t_cyc / 2) - 1e-6
        for line, column in ((0, 1), (1, 3)):
            worst = np.argmax(abs(rows[:, column] - expected[line]))
            assert abs(rows[worst, column] - expected[line][worst]) < 1e-6, \
                f"{'AB'[line]} line of {pol}{narrow}_{sequence} at {times[worst]:.4f} ns"


def test_more_rewrites_than_the_deck_has_void_the_run(tmp_path):
    """At t_cyc = 8 ns three rewrites fall before t_res in each window."""
    assert rewrites_before_t_res(Fraction(8), 0) == 3
    control = f'.control\nsetcs bench_dir = "{ROOT}/benches"\nsetcs root = "{ROOT}"\n' \
              f"source $bench_dir/wm.ngs\n.endc\n"
    with pytest.raises(SpiceError, match="3 rewrites fall before t_res"):
        run(bench_deck(control, t_cyc=8), tmp_path, "wm")


# ----------------------------------------------------------------------
# Weak MXU against other-data rewrites
# ----------------------------------------------------------------------

WEAK_MXU = ROOT / "tests/cases/wm_weak_mxu.toml"


def weak_mxu_cells(folder):
    folder.mkdir(parents=True, exist_ok=True)
    groups = sizing.load(WEAK_MXU)
    paths = []
    for cell in ("pd12t", "pd12t_pair"):
        path = folder / f"{cell}.spice"
        path.write_text(netlist.render(groups, source="tests/cases/wm_weak_mxu.toml", cell=cell))
        paths.append(path)
    return paths


def test_weak_mxu_fails_at_vdd_against_other_data(tmp_path):
    """The case writes at sf_m40 against same-data rewrites (0.26719 V on
    the bench of 99463eb, which ran no other sequence) and not at 0.9 V
    against the others."""
    output = run_bench("wm", "sf_m40", tmp_path, cells=weak_mxu_cells(tmp_path))
    values = figures(output)
    assert values["write_margin"] == 0
    assert values["fails_at_vdd"] == 1
    assert "t_resolve_ns" not in values
    for case in CASES:
        assert values[f"write_margin_{case}"] == 0
        assert len(re.findall(rf"^t_resolve_ns_{case}_\w+ unresolved at t_res$", output, re.M)) == 1


def test_weak_mxu_short_form_against_a_hand_built_deck(tmp_path):
    """Every sequence at 0.9 V in the short form, and write 0 in the wide
    window against two other-data rewrites again from a deck whose
    sources are written out by hand."""
    cells = weak_mxu_cells(tmp_path)
    control = f'.control\nsetcs bench_dir = "{ROOT}/benches"\n' \
              f"set write_limit = {limit('write_margin')[1]}\n" \
              f"source $bench_dir/wm_short.ngs\n.endc\n"
    short = figures(run(bench_deck(control, "sf_m40", cells=cells), tmp_path / "short", "wm"))

    decisions = {f"{case}_{sequence}": short[f"write_decision_vdd{case}_{sequence}"]
                 for case in CASES for sequence in SEQUENCES}
    assert all(decisions[f"{case}_ss"] > 0 for case in CASES)
    assert all(decisions[f"{case}_os"] < 0 for case in CASES)
    assert decisions["00_oo"] < 0 and decisions["10_oo"] < 0
    assert decisions["01_oo"] > 0 and decisions["11_oo"] > 0
    assert short["write_decision_vdd"] == pytest.approx(min(decisions.values()), abs=1e-9)

    title, _, body = (ROOT / "tests/cases/wm_weak_mxu_oo.sp").read_text().partition("\n")
    hand = figures(run(f"{title}\n{header('sf_m40', cells=cells)}{body}", tmp_path / "hand",
                       "hand"))
    assert hand["hand_newdiff_at_t_res"] == pytest.approx(short["newdiff_at_t_res_vdd00_oo"],
                                                          abs=1e-3)
    assert hand["hand_write_decision"] == pytest.approx(decisions["00_oo"], abs=1e-3)
    assert hand["hand_write_decision"] < 0

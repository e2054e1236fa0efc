# ======================================================================
# test_wm_bench.py   timed write margin bench on the committed pair
# ======================================================================

import re

import pytest

from atitune.readers import read_columns
from atitune.wm import wm_figures
from tests.spice import ROOT, SpiceError, figures, header, run, run_bench

CASES = ("00", "01", "10", "11")


def assert_ncurves_span_the_static_flip(folder, post):
    """The deck centres each N-curve window on the static flip level that
    the post script takes, 30 mV either side."""
    for polarity in (0, 1):
        levels = [row[1] for row in read_columns(folder / f"ncurve_{polarity}", 6)]
        flip = post[f"static_flip_{polarity}"]
        assert min(levels) == pytest.approx(flip - 0.03, abs=1e-9)
        assert max(levels) == pytest.approx(flip + 0.03, abs=1e-9)


def test_tt_25_margin_is_the_worst_case_and_below_static(tmp_path):
    values = figures(run_bench("wm", "tt_25", tmp_path))
    cases = [values[f"write_margin_{case}"] for case in CASES]
    assert values["fails_at_vdd"] == 0
    assert values["write_margin"] == pytest.approx(min(cases), abs=1e-6)

    # seven halvings of 0.9 V leave a 7 mV step
    assert all(0 < margin < 0.9 for margin in cases)
    assert all(round(margin / (0.9 / 128), 3) % 1 == 0 for margin in cases)

    post = wm_figures(tmp_path)
    assert post["static_headroom"] >= 0
    assert post["ncurve_gap"] <= 0.010
    assert_ncurves_span_the_static_flip(tmp_path, post)


def test_sf_m40_seed_fails_at_full_level_without_bisection(tmp_path):
    output = run_bench("wm", "sf_m40", tmp_path)
    values = figures(output)
    assert values["write_margin"] == 0
    assert values["fails_at_vdd"] == 1
    assert "t_resolve_ns" not in values
    assert "unresolved at t_res" in output

    # one transient per case at the full level, then a DC point per
    # static level (181 per polarity) and two N-curves, so no bisection
    # step
    rows = [int(count) for count in re.findall(r"No. of Data Rows : (\d+)", output)]
    assert rows.count(1) == 2 * 181
    assert len(rows) == 4 + 2 * 181 + 2

    assert_ncurves_span_the_static_flip(tmp_path, wm_figures(tmp_path))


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

# ======================================================================
# test_hand.py   hand equations against simulation and in sense
# ======================================================================

import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402
from test_leak import leak_figures  # noqa: E402

from atitune import ROOT, hand, sizing  # noqa: E402
from atitune.corners import PARAMS, VDD  # noqa: E402

SIZING = sizing.load(ROOT / "sizing/pd12t.toml")
AGREEMENT = 0.30

# Comparisons that miss the agreement, with their figures. Each stays
# listed until it agrees, and a listed case that starts to agree fails.
MISSES = {}


def compare(model, corner, hand_value, simulated):
    print(f"{model} at {corner}: hand {hand_value:.4g}, simulated {simulated:.4g}, "
          f"error {100 * (hand_value / simulated - 1):+.0f} %")
    assert hand_value == pytest.approx(simulated, rel=AGREEMENT)


def cases(model):
    return [pytest.param(corner, marks=pytest.mark.xfail(reason=MISSES[(model, corner)],
                                                         strict=True))
            if (model, corner) in MISSES else corner for corner in ("tt_25", "sf_m40")]


def cell(corner, sizes=SIZING):
    return hand.Cell(sizes, corner)


def with_size(group, **change):
    sizes = dict(SIZING)
    sizes[group] = replace(SIZING[group], **change)
    return sizes


# ----------------------------------------------------------------------
# Against simulation, at the committed sizing
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", cases("pull_down"))
def test_pull_down(tmp_path, corner):
    values = spice.figures(spice.run_bench("hand/pulldown", corner, tmp_path))
    result = hand.pull_down(cell(corner))
    assert result["v_trip"] == pytest.approx(values["v_trip"], abs=0.02)
    compare("pull_down", corner, 1e9 * result["t_pull"], values["t_pull_ns"])


@pytest.mark.parametrize("corner", cases("regeneration"))
def test_regeneration(tmp_path, corner):
    values = spice.figures(spice.run_bench("hand/regen", corner, tmp_path))
    result = hand.regeneration(cell(corner))

    # both must agree on the outcome first
    assert result["resolved"] == bool(values["resolved"])
    if values["resolved"]:
        compare("regeneration", corner, 1e9 * result["t_regen"], values["t_regen_ns"])
    else:
        # the hand trace starts from QB = 0, the simulated one from the edge kick
        compare("regeneration", corner, result["qb_at_fall"], values["qb_rise"])


@pytest.mark.parametrize("corner", cases("recharge"))
def test_recharge(tmp_path, corner):
    values = spice.figures(spice.run_bench("hand/recharge", corner, tmp_path))
    result = hand.recharge(cell(corner), x_start=values["x_start"])
    compare("recharge", corner, 1e9 * result, values["t_recharge_ns"])


@pytest.mark.parametrize("corner", cases("half_select_dip"))
def test_half_select_dip(tmp_path, corner):
    values = spice.figures(spice.run_bench("hand/halfsel", corner, tmp_path))
    result = hand.half_select_dip(cell(corner))
    compare("half_select_dip", corner, 1e3 * result["dip"], values["dip_mv"])


@pytest.mark.parametrize("corner", cases("read"))
def test_read(tmp_path, corner):
    values = spice.figures(spice.run_bench("hand/read", corner, tmp_path))
    model = cell(corner)
    assert 1e6 * float(hand.read_current(model)) == pytest.approx(values["i_read_ua"],
                                                                  rel=AGREEMENT)
    droop = hand.droop_time(model, 1e-15 * values["c_rbl_ff"])
    compare("read", corner, 1e9 * droop, values["t_droop_ns"])


@pytest.mark.parametrize("corner", cases("hold_leakage") + ["ff_85"])
def test_hold_leakage(tmp_path, corner):
    spice.run_bench("leak", corner, tmp_path)
    simulated = leak_figures(tmp_path)["i_hold_na"]
    compare("hold_leakage", corner, 1e9 * hand.hold_leakage(cell(corner))[0], simulated)


# ----------------------------------------------------------------------
# Sense of each model
# ----------------------------------------------------------------------

def test_wider_md_writes_faster():
    narrow = hand.pull_down(cell("tt_25", with_size("foot_down", w=1.0)))["t_pull"]
    wide = hand.pull_down(cell("tt_25", with_size("foot_down", w=3.0)))["t_pull"]
    assert wide < narrow


def test_lower_wwl_writes_slower():
    assert hand.pull_down(cell("tt_25"), 0.6)["t_pull"] > hand.pull_down(cell("tt_25"))["t_pull"]


def test_wider_cutoff_regenerates_faster():
    slow = hand.regeneration(cell("tt_25", with_size("cutoff", w=0.84)))["t_regen"]
    fast = hand.regeneration(cell("tt_25", with_size("cutoff", w=3.0)))["t_regen"]
    assert fast < slow


def test_no_write_at_zero_level():
    assert not hand.regeneration(cell("tt_25"), 0.0)["resolved"]


def test_wider_mxu_recharges_faster():
    slow = hand.recharge(cell("sf_m40", with_size("foot_up", w=2.0)))
    fast = hand.recharge(cell("sf_m40", with_size("foot_up", w=5.0)))
    assert fast < slow < PARAMS["t_cyc"] * 10


def test_larger_x_capacitance_dips_deeper():
    small = hand.half_select_dip(cell("sf_m40", with_size("foot_down", w=1.0)), x_start=0.3)
    large = hand.half_select_dip(cell("sf_m40", with_size("foot_down", w=5.0)), x_start=0.3)
    assert large["sharing"] > small["sharing"]


def test_x_at_the_rail_shares_nothing():
    result = hand.half_select_dip(cell("sf_m40"), x_start=VDD)
    assert result["sharing"] < 0.005 and result["dip"] == result["edge"]


def test_wider_read_stack_droops_sooner():
    narrow = hand.droop_time(cell("ss_m40"), 20e-15)
    sizes = with_size("read1", w=1.0)
    sizes["read2"] = replace(SIZING["read2"], w=1.0)
    assert hand.droop_time(cell("ss_m40", sizes), 20e-15) < narrow
    assert hand.droop_time(cell("ss_m40"), 40e-15) > narrow


def test_longer_pulldown_leaks_less():
    short = hand.hold_leakage(cell("ff_85", with_size("pulldown", l=0.15)))[1]["pulldown"]
    long = hand.hold_leakage(cell("ff_85", with_size("pulldown", l=0.25)))[1]["pulldown"]
    assert long < short


def test_hot_fast_corner_leaks_most():
    assert hand.hold_leakage(cell("ff_85"))[0] > hand.hold_leakage(cell("tt_25"))[0]

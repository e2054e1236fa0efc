# ======================================================================
# test_rbl.py   read bit line bench and its hand checks
# ======================================================================

import math
import shutil
import sys
from pathlib import Path

import pytest

from atitune import ROOT
from atitune.corners import VDD
from atitune.rbl import (DIP_STEPS, EDGE_STEPS, GATE_STEPS, RS_FALL_STEPS, RS_SPAN_FULL,
                         RS_SPAN_HALF, RblError, bench_param, bitline_capacitance, couplings,
                         dip_levels, disturb_devices, disturb_terms, hand_disturb,
                         hand_droop, hand_read1, instance, integral, interpolate, level_after_time,
                         level_for_charge, read1_terms, read_stack, rs_offsets, transistors,
                         values_of)

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

AGREEMENT = 0.30

# read1_droop_mv is the difference of the lift by the RWL edge and the pull
# of RS, so an error of either term grows in the difference; the QB dip is
# a sum of positive charges over one capacitance. Either tolerance fails a
# factor of 2 (-50 % or +100 %) and a sign flip (-200 %).
READ1_AGREEMENT   = 0.30
DISTURB_AGREEMENT = 0.20


def agrees(hand, simulated, tolerance):
    """True if hand is within tolerance of simulated, relative to simulated."""
    return abs(hand - simulated) <= tolerance * abs(simulated)

NETLIST = """* pd12t, two pieces of RBL
.subckt pd12t RBL RWL RWLB WLA WLB WWL X Q QB VDD VSS
X11 RBL__a RWL__a rs VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0714 ps=0.76 w=0.42 l=0.15
X9 rs QB__a RWLB__a VSS sky130_fd_pr__nfet_01v8 ad=0.0714 pd=0.76 as=0.1218 ps=1.42 w=0.42 l=0.15
Rw0 RBL RBL__a 239.4
Cw1 RBL__a VSS 4e-16
Cw2 RWLB__a RBL 0.3f
Cw3 RBL__a RWL__a 1e-16
Cw4 Q QB 5e-17
Cw5 RBLB VSS 1f
Cw6 RBL RBL__a 2e-17
.ends pd12t
"""
TOTAL = 8e-16


def with_line(line, text=NETLIST):
    return text.replace(".ends", f"{line}\n.ends")


# ----------------------------------------------------------------------
# Bit line capacitance from a netlist
# ----------------------------------------------------------------------

def test_counts_every_capacitor_on_rbl():
    assert bitline_capacitance(NETLIST) == pytest.approx(TOTAL)


@pytest.mark.parametrize("line", ["C9 RBL__a WWL 2e-17", "C9 WWL RBL__a 2e-17"])
def test_coupling_counts_in_full_in_either_order(line):
    assert bitline_capacitance(with_line(line)) == pytest.approx(TOTAL + 2e-17)


@pytest.mark.parametrize("line", ["C9 Q VSS 1p", "C9 XRBL__a VSS 1p", "C9 RBL__b RBL 1p"])
def test_capacitor_off_rbl_or_inside_it_is_ignored(line):
    assert bitline_capacitance(with_line(line)) == pytest.approx(TOTAL)


@pytest.mark.parametrize("line", ["C9 RBL VSS", "C9 RBL VSS 1e-16q", "C9 RBL VSS {c}",
                                  "C9 RBL VSS 1f m=2", "%C9 RBL VSS 1f"])
def test_garbled_line_fails_naming_the_file(line):
    with pytest.raises(RblError, match="cell.spice"):
        bitline_capacitance(with_line(line), "cell.spice")


@pytest.mark.parametrize("text", ["", "\n\n", "* only a comment\n"])
def test_empty_netlist_fails(text):
    with pytest.raises(RblError, match="cell.spice: empty netlist"):
        bitline_capacitance(text, "cell.spice")


def test_netlist_without_rbl_capacitor_fails():
    text = "\n".join(line for line in NETLIST.splitlines()
                     if not line.startswith(("Cw1", "Cw2", "Cw3", "Cw6")))
    with pytest.raises(RblError, match="cell.spice: no capacitor on RBL"):
        bitline_capacitance(text, "cell.spice")


def test_read_stack_takes_the_drain_on_rbl():
    mr1, mr2 = read_stack(NETLIST)
    assert (mr1["w"], mr1["l"], mr1["area"], mr1["perimeter"]) == (0.42, 0.15, 0.1218, 1.42)
    assert (mr2["w"], mr2["l"]) == (0.42, 0.15)


def test_read_stack_without_mr1_fails():
    with pytest.raises(RblError, match="cell.spice: 0 nfets on RBL"):
        read_stack(NETLIST.replace("X11 RBL__a", "X11 n1"), "cell.spice")


# ----------------------------------------------------------------------
# Couplings and devices of any net
# ----------------------------------------------------------------------

def test_couplings_of_rbl_by_net():
    assert couplings(NETLIST, "RBL") == pytest.approx({"VSS": 4e-16, "RWLB": 3e-16, "RWL": 1e-16})


@pytest.mark.parametrize("line", ["C9 rs RWL__a 2e-18", "C9 RWL rs__b 2e-18"])
def test_couplings_of_a_lower_case_net_in_either_order(line):
    assert couplings(with_line(line), "RS") == pytest.approx({"RWL": 2e-18})


def test_couplings_of_a_net_without_capacitor_fail():
    with pytest.raises(RblError, match="cell.spice: no capacitor on RS"):
        couplings(NETLIST, "RS", "cell.spice")


def test_transistors_take_nets_and_parameters():
    devices = transistors(with_line("X12 pr Q__a QB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18"))
    assert [device["nets"] for device in devices] == [("RBL", "RWL", "RS", "VSS"),
                                                      ("RS", "QB", "RWLB", "VSS"),
                                                      ("PR", "Q", "QB", "VDD")]
    assert devices[2]["params"] == {"w": 0.84, "l": 0.18}
    assert devices[0]["params"]["as"] == 0.0714


@pytest.mark.parametrize("line, message", [
    ("X12 pr Q QB VDD sky130_fd_pr__pfet_01v8 w=0.84 l", "without a value"),
    ("X12 pr Q QB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.1q", "unreadable value"),
    ("X12 pr Q QB VDD sky130_fd_pr__pfet_01v8 w=0.84", "has no w or l")])
def test_garbled_transistor_fails(line, message):
    with pytest.raises(RblError, match=f"cell.spice: X12 .*{message}"):
        transistors(with_line(line), "cell.spice")


def test_instance_maps_the_nets_to_nodes():
    device = transistors(NETLIST)[1]
    line = instance(device, {"RS": "rs", "QB": "qb", "RWLB": "0", "VSS": "0"}, "L")
    assert line.startswith("XL_X9 rs qb 0 0 sky130_fd_pr__nfet_01v8 ad=0.0714 pd=0.76 ")


def test_instance_without_a_node_fails():
    with pytest.raises(RblError, match="X9: no node for RWLB"):
        instance(transistors(NETLIST)[1], {"RS": "rs", "QB": "qb", "VSS": "0"}, "L")


def test_disturb_devices_of_the_schematic_cell():
    devices = transistors((ROOT / "cells/pd12t.spice").read_text())
    stack, on_qb, restore, supply = disturb_devices(devices)
    names = lambda found: sorted(device["element"] for device in found)  # noqa: E731
    assert names(stack) == ["XMR1", "XMR2"]
    assert names(on_qb) == ["XMAR", "XMNL", "XMNR", "XMR2", "XMUL", "XMUR"]
    assert names(restore) == ["XMPR1", "XMPR2", "XMUR"] and supply == "PR"


def test_disturb_devices_without_mur_fail():
    with pytest.raises(RblError, match="cell.spice: 0 pfets on QB"):
        disturb_devices(transistors(NETLIST), "cell.spice")


@pytest.mark.parametrize("text, value", [(".param tedge = 50p", 5e-11),
                                         (".param  tedge=0.05n", 5e-11),
                                         (".param tedge2 = 1n\n.param tedge = 20p", 2e-11)])
def test_bench_param(tmp_path, text, value):
    (tmp_path / "b.sp").write_text(f"title\n{text}\n")
    assert bench_param("tedge", tmp_path / "b.sp") == pytest.approx(value)


@pytest.mark.parametrize("text, message", [(".param tedge2 = 1n", "no .param tedge"),
                                           ("* .param tedge = 50p", "no .param tedge"),
                                           (".param tedge = 50q", "unreadable value")])
def test_missing_or_garbled_bench_param_fails(tmp_path, text, message):
    (tmp_path / "b.sp").write_text(f"title\n{text}\n")
    with pytest.raises(RblError, match=f"b.sp: .*{message}"):
        bench_param("tedge", tmp_path / "b.sp")


@pytest.mark.parametrize("text, message", [("a = 1\nb = x2", "b is not a number"),
                                           ("a = 1", "no b")])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(RblError, match=f"run.out: {message}"):
        values_of(text, "run.out", ["a", "b"])


# ----------------------------------------------------------------------
# Arithmetic on sweeps
# ----------------------------------------------------------------------

XS = [0.0, 0.1, 0.2, 0.3]


def test_integral_of_a_line_is_exact_in_either_order():
    ys = [1 + 2 * x for x in XS]
    assert integral(XS, ys, 0.05, 0.25) == pytest.approx(0.2 + 0.25**2 - 0.05**2)
    assert integral(XS, ys, 0.25, 0.05) == pytest.approx(-(0.2 + 0.25**2 - 0.05**2))
    assert integral(XS, ys, 0.0, 0.3) == pytest.approx(0.3 + 0.09)


@pytest.mark.parametrize("low, high", [(-1e-6, 0.2), (0.1, 0.3 + 1e-6)])
def test_integral_just_past_the_sweep_fails(low, high):
    with pytest.raises(RblError, match="is outside"):
        integral(XS, [1, 1, 1, 1], low, high)


@pytest.mark.parametrize("xs, ys", [([0.0, 0.2, 0.1], [1, 1, 1]), ([0.0, 0.1], [1, 1, 1])])
def test_integral_of_a_garbled_sweep_fails(xs, ys):
    with pytest.raises(RblError):
        integral(xs, ys, 0.0, 0.1)


def test_level_for_charge_with_rising_capacitance():
    # c = 1 + 2x from 0.05: charge (x - 0.05) + (x^2 - 0.05^2) = 0.1 at x = 0.1393
    x = level_for_charge(XS, [1 + 2 * x for x in XS], 0.05, 0.1)
    assert (x - 0.05) + (x * x - 0.0025) == pytest.approx(0.1)
    assert level_for_charge(XS, [2, 1, 1, 1], 0.0, 0.15) == pytest.approx(0.1)


def test_level_for_charge_reaches_the_last_level_and_not_past_it():
    assert level_for_charge(XS, [1, 1, 1, 1], 0.1, 0.2) == pytest.approx(0.3)
    with pytest.raises(RblError, match="is not reached"):
        level_for_charge(XS, [1, 1, 1, 1], 0.1, 0.2 + 1e-9)


@pytest.mark.parametrize("cs, start, charge, message", [
    ([1, 1, 0, 1], 0.0, 0.1, "capacitance is not positive"),
    ([1, 1, 1, 1], 0.0, -1e-12, "negative charge"),
    ([1, 1, 1, 1], 0.31, 0.0, "outside")])
def test_level_for_charge_with_garbled_input_fails(cs, start, charge, message):
    with pytest.raises(RblError, match=message):
        level_for_charge(XS, cs, start, charge)


def test_level_after_time_with_constant_current_is_a_ramp():
    assert level_after_time(XS, [2e-15] * 4, [1e-6] * 4, 0.05, 1e-10) == pytest.approx(0.1)


def test_level_after_time_with_exponential_current_is_a_logarithm():
    # i = i0 exp(-x/m) from 0: t = C m (exp(x/m) - 1) / i0
    c, i0, m = 1e-15, 1e-6, 0.04
    xs = [0.01 * k for k in range(31)]
    currents = [i0 * math.exp(-x / m) for x in xs]
    x = level_after_time(xs, [c] * len(xs), currents, 0.0, 1e-9)
    assert x == pytest.approx(m * math.log1p(1e-9 * i0 / (c * m)), rel=1e-9)


@pytest.mark.parametrize("currents, reached", [([1e-6, 1e-6, 1e-6, 0.0], False),
                                               ([1e-6, 1e-6, 1e-6, 1e-6], True)])
def test_level_after_time_stops_where_the_current_ends(currents, reached):
    # 0.2 V take 0.4 ns at 1 uA on 2 fF; a zero current at 0.3 V stops the node there
    if reached:
        assert level_after_time(XS, [2e-15] * 4, currents, 0.0, 0.5e-9) == pytest.approx(0.25)
    else:
        with pytest.raises(RblError, match="does not charge"):
            level_after_time(XS, [2e-15] * 4, currents, 0.0, 0.5e-9)
    assert level_after_time(XS, [2e-15] * 4, currents, 0.0, 0.4e-9) == pytest.approx(0.2)


def test_level_after_time_just_past_the_sweep_fails():
    assert level_after_time(XS, [2e-15] * 4, [1e-6] * 4, 0.0, 0.6e-9) == pytest.approx(0.3)
    with pytest.raises(RblError, match="does not charge"):
        level_after_time(XS, [2e-15] * 4, [1e-6] * 4, 0.0, 0.6e-9 * (1 + 1e-9))


@pytest.mark.parametrize("currents, start", [([0.0, 1e-6, 1e-6, 1e-6], 0.0),
                                             ([1e-6, -1e-9, 1e-6, 1e-6], 0.15),
                                             ([1e-6] * 4, 0.35)])
def test_level_after_time_without_a_current_or_start_fails(currents, start):
    with pytest.raises(RblError):
        level_after_time(XS, [2e-15] * 4, currents, start, 1e-12)


def test_interpolate_at_the_ends_and_past_them():
    assert interpolate(XS, [0, 1, 2, 4], 0.25) == pytest.approx(3)
    assert interpolate(XS, [0, 1, 2, 4], 0.3) == pytest.approx(4)
    with pytest.raises(RblError, match="outside"):
        interpolate(XS, [0, 1, 2, 4], 0.3 + 1e-6)


# ----------------------------------------------------------------------
# The two hand estimates on made-up sweeps of constant capacitances
# ----------------------------------------------------------------------

def read1_values(c_gs=0.1e-15, c_gd=0.12e-15, c_rs=0.5e-15, i_rs=1e-7, i_off=1e-10):
    values = {"v_hold": 0.05, "i_off": i_off, "c_mr1": 0.3e-15, "c_pre": 0.3e-15}
    for k in range(GATE_STEPS + 1):
        values[f"b_rs_{k}"], values[f"b_rbl_{k}"] = c_gs, c_gd
    for part, span in (("a", RS_SPAN_HALF), ("c", RS_SPAN_FULL)):
        for k in range(len(rs_offsets(span))):
            values[f"{part}_rs_{k}"], values[f"{part}_rbl_{k}"] = c_rs, 0.0
            values[f"c_i_{k}"] = i_rs
    return values


READ1_WIRES = {"RS": {"RWL": 2e-18, "RBL": 6e-18, "VSS": 4e-18},
               "RBL": {"RWL": 8e-17, "VSS": 9e-16}}


def test_read1_terms_by_hand():
    values = read1_values()
    hand = read1_terms(values, READ1_WIRES, 0.2e-9, 50e-12)
    c_rbl = 16 * (0.98e-15 + 0.3e-15) + 0.3e-15
    c_self, c_out = 0.512e-15, 0.506e-15
    v_start = 0.05 + 0.102e-15 * VDD / 2 / c_self
    v_after = 0.05 + 0.102e-15 * VDD / c_self
    v_end = v_after + 1e-7 * 0.175e-9 / c_self
    assert (hand["v_start"], hand["v_after"], hand["v_end"]) == pytest.approx(
        (v_start, v_after, v_end))
    edge = -(0.22e-15 + 2e-18) * VDD / 2 + c_out * (v_after - v_start)
    assert hand["terms"] == pytest.approx({
        "leak": 15 * 1e-10 * 0.2e-9 / c_rbl, "rwl_wire": -8e-17 * VDD / 2 / c_rbl,
        "rwl_mr1": edge / c_rbl, "rs": c_out * (v_end - v_after) / c_rbl})
    assert hand["droop"] == pytest.approx(sum(hand["terms"].values()))
    assert hand["c_rbl"] == pytest.approx(c_rbl)


def test_read1_window_shorter_than_half_the_edge_fails():
    with pytest.raises(RblError, match="shorter than half the edge"):
        read1_terms(read1_values(), READ1_WIRES, 24e-12, 50e-12)


def disturb_values(c_gs=0.1e-15, c_gd=0.1e-15, c_ch=0.2e-15, c_dev=4e-15, v_rs0=0.7):
    values = {"v_rs0": v_rs0, "off_gd": c_gd}
    for k in range(EDGE_STEPS + 1):
        values[f"d_{k}"] = c_gs + c_ch * (EDGE_STEPS - k) / EDGE_STEPS  # channel at RWLB low
    for k in range(RS_FALL_STEPS + 1):
        values[f"e_{k}"] = c_gd
    for k in range(DIP_STEPS + 1):
        values[f"c_qb_{k}"] = c_dev
        values[f"i_r_{k}"] = 1e-6 * dip_levels()[k]
    return values


def test_disturb_terms_by_hand():
    hand = disturb_terms(disturb_values(), {"RWLB": 2e-17, "VSS": 1e-15, "RBL": 5e-18}, 50e-12)
    c_qb = 4e-15 + 1.025e-15
    assert hand["terms"] == pytest.approx({"wire": 2e-17 * VDD / c_qb,
                                           "overlap": 0.1e-15 * (VDD + 0.7) / c_qb,
                                           "channel": 0.1e-15 * VDD / c_qb})
    dip = hand["dip"]
    assert dip == pytest.approx((2e-17 + 0.2e-15) * VDD / c_qb + 0.1e-15 * 0.7 / c_qb)
    assert hand["restore"] == pytest.approx(1e-6 * dip * 50e-12 / c_qb)
    assert hand["rbl_bound"] == pytest.approx(5e-18 * VDD / c_qb)


@pytest.mark.parametrize("change, message", [({"v_rs0": 0.0}, "not above 0 V"),
                                             ({"c_dev": 1e-17}, "is not reached")])
def test_disturb_terms_with_rs_low_or_a_dip_past_the_table_fail(change, message):
    with pytest.raises(RblError, match=message):
        disturb_terms(disturb_values(**change), {"RWLB": 2e-17}, 50e-12)


def test_agreement_fails_a_factor_of_2_or_a_sign_flip():
    for tolerance in (READ1_AGREEMENT, DISTURB_AGREEMENT):
        assert agrees(-1 - tolerance * 0.999, -1, tolerance)
        assert agrees(-1 + tolerance * 0.999, -1, tolerance)
        assert not agrees(-1 - tolerance * 1.001, -1, tolerance)
        assert not agrees(-1 + tolerance * 1.001, -1, tolerance)
        for wrong in (2, 0.5, -1):
            assert not agrees(wrong * -2.4, -2.4, tolerance)
            assert not agrees(-2.4, wrong * -2.4, tolerance)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def run_rbl(corner, folder, netlist=None, change=None, changes=()):
    """Run benches/rbl.sp standalone, on the committed cells or on a netlist."""
    title, _, body = (ROOT / "benches/rbl.sp").read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    header = spice.header(corner, cells=spice.CELLS if netlist is None else [netlist])
    for old, new in ([change] if change is not None else []) + list(changes):
        assert old in body, f"{old!r} is not in benches/rbl.sp"
        body = body.replace(old, new)
    return spice.run(f"{title}\n{header}{body}", folder, "rbl")


def test_droop_against_hand_at_ss_m40(tmp_path):
    netlist = spice.extracted_cell()
    simulated = spice.figures(run_rbl("ss_m40", tmp_path / "bench", netlist))["t_droop_ns"]
    hand = hand_droop(netlist, "ss_m40", tmp_path / "hand")
    t_hand = 1e9 * hand["t_hand"]
    print(f"C_RBL {1e15 * hand['c_rbl']:.2f} fF (16 x ({1e15 * hand['c_wire']:.3f} wire "
          f"+ {1e15 * hand['c_mr1']:.3f} MR1) + {1e15 * hand['c_pre']:.3f} precharge), "
          f"I_read {1e6 * hand['i_read']:.3f} uA, hand {t_hand:.3f} ns, "
          f"simulated {simulated:.3f} ns, error {100 * (t_hand / simulated - 1):+.0f} %")
    assert t_hand == pytest.approx(simulated, rel=AGREEMENT)


def test_bench_prints_every_figure_at_tt_25(tmp_path):
    values = spice.figures(run_rbl("tt_25", tmp_path))
    assert set(values) >= {"t_droop_ns", "read1_droop_mv", "read_disturb_mv"}
    assert values["t_droop_ns"] > 0
    assert values["read_disturb_mv"] > 0


def test_reads_cut_short_give_the_figures_of_full_reads(tmp_path):
    """The reads run shift earlier than the edge run and stop at their
    events. With a copy of the control script that never stops and no
    shift, every read runs to t0 + t_read of the edge run's timing, and
    the figures must agree within 0.5 % for t_droop_ns and 1 mV for the
    others."""
    scripts = tmp_path / "benches"
    scripts.mkdir()
    shutil.copy(ROOT / "benches/reset.ngs", scripts)
    script = (ROOT / "benches/rbl.ngs").read_text()
    kept = [line for line in script.splitlines()
            if not line.strip().startswith(("stop when", "resume"))]
    assert len(kept) == len(script.splitlines()) - 4
    (scripts / "rbl.ngs").write_text("\n".join(kept) + "\n")

    cut = spice.figures(run_rbl("ss_m40", tmp_path / "cut"))
    full = spice.figures(run_rbl("ss_m40", tmp_path / "full", changes=[
        (".param shift  = {t_pre - t_rwlb}", ".param shift  = 0"),
        (f'"{ROOT}/benches"', f'"{scripts}"')]))
    assert "condition met" in (tmp_path / "cut/rbl.out").read_text()
    assert "condition met" not in (tmp_path / "full/rbl.out").read_text()
    print(f"cut {cut}\nfull {full}")
    assert cut["t_droop_ns"] == pytest.approx(full["t_droop_ns"], rel=0.005)
    for name in ("read1_droop_mv", "read_disturb_mv"):
        assert cut[name] == pytest.approx(full[name], abs=1.0)


def test_missing_droop_fails_without_figures(tmp_path):
    # the selected cell's RWL is held at 0 V, while the RWL source still pulses
    with pytest.raises(spice.SpiceError):
        run_rbl("tt_25", tmp_path, change=("XC0  rbl rwl rwlb", "XC0  rbl 0   rwlb"))
    output = (tmp_path / "rbl.out").read_text()
    assert "error: RBL stays above" in output
    assert not spice.figures(output)


def print_comparison(title, terms, hand, simulated, unit="mV"):
    print(f"\n{title}")
    for name, value in terms.items():
        print(f"  {name:<28} {value:+10.4f} {unit}")
    print(f"  {'hand':<28} {hand:+10.4f} {unit}\n  {'simulated':<28} {simulated:+10.4f} {unit}\n"
          f"  {'error':<28} {100 * (hand / simulated - 1):+10.1f} %")


def test_read1_droop_against_hand_at_ff_85(tmp_path):
    """ff_85 is where the stretch row read1_droop is judged and where the off rows
    leak most, and even there they pull RBL down by about 1 uV. The figure is
    the lift by the RWL edge (about 5.0 mV) less the pull of the selected RS,
    which charges through MR1 (about 2.6 mV), so an error of either term
    about doubles in the difference. At ss_85 and fs_85 the two nearly cancel,
    and the estimate would not be sound there. The window is the bench's own
    t_droop, which defines the figure.
    """
    netlist = spice.extracted_cell()
    values = spice.figures(run_rbl("ff_85", tmp_path / "bench", netlist))
    simulated, window = values["read1_droop_mv"], 1e-9 * values["t_droop_ns"]
    hand = hand_read1(netlist, "ff_85", tmp_path / "hand", window)
    estimate = 1e3 * hand["droop"]
    print_comparison(
        f"read1_droop_mv at ff_85 over t_droop {1e9 * window:.3f} ns, RS conducting for "
        f"{1e9 * hand['time']:.3f} ns, C_RBL {1e15 * hand['c_rbl']:.2f} fF, "
        f"I_off {1e12 * hand['i_off']:.2f} pA a row, RS {hand['v_hold']:.4f} V in hold, "
        f"{hand['v_start']:.4f} V at RWL 50 %, {hand['v_after']:.4f} V at RWL high, "
        f"{hand['v_end']:.4f} V at the end",
        {"leakage of 15 rows": 1e3 * hand["terms"]["leak"],
         "RWL edge, RBL wire": 1e3 * hand["terms"]["rwl_wire"],
         "RWL edge, MR1 and RS": 1e3 * hand["terms"]["rwl_mr1"],
         "RS charged through MR1": 1e3 * hand["terms"]["rs"]},
        estimate, simulated)
    assert agrees(estimate, simulated, READ1_AGREEMENT)
    for wrong in (2 * simulated, simulated / 2, -simulated):
        assert not agrees(estimate, wrong, READ1_AGREEMENT)


def test_read_disturb_against_hand_at_sf_m40(tmp_path):
    """At sf_m40 the slow cold pfets leave MUR in weak inversion (about 27 nA
    at the dip), so it restores about 0.2 mV over an edge, and the fast nfets
    let MR2 pull RS to 0 V within about 40 ps after the edge, so the dip is
    complete before MUR acts. Where MUR is stronger or MR2 slower, the dip
    forms while MUR restores it, and the estimate without restore is high.
    """
    netlist = spice.extracted_cell()
    simulated = spice.figures(run_rbl("sf_m40", tmp_path / "bench", netlist))["read_disturb_mv"]
    hand = hand_disturb(netlist, "sf_m40", tmp_path / "hand")
    estimate = 1e3 * hand["dip"]
    print_comparison(
        f"read_disturb_mv at sf_m40, C_QB {1e15 * hand['c_qb']:.3f} fF "
        f"({1e15 * hand['c_wire']:.3f} wire + {1e15 * hand['c_dev']:.3f} devices), "
        f"RS {hand['v_rs0']:.3f} V before the edge",
        {"RWLB wire to QB": 1e3 * hand["terms"]["wire"],
         "MR2 overlap": 1e3 * hand["terms"]["overlap"],
         "MR2 channel": 1e3 * hand["terms"]["channel"],
         "(MUR restore, neglected)": -1e3 * hand["restore"],
         "(RBL wire, neglected, bound)": 1e3 * hand["rbl_bound"]},
        estimate, simulated)
    assert agrees(estimate, simulated, DISTURB_AGREEMENT)
    for wrong in (2 * simulated, simulated / 2, -simulated):
        assert not agrees(estimate, wrong, DISTURB_AGREEMENT)

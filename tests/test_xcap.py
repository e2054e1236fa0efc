# ======================================================================
# test_xcap.py   capacitance of X, hand estimate against extraction
# ======================================================================

import math
import re
import sys
from pathlib import Path

import pytest

from atitune import ROOT, xcap
from atitune.corners import LIBRARY
from atitune.sizing import load
from atitune.xcap import XcapError

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

SEED    = ROOT / "sizing/pd12t.toml"
CASES   = ROOT / "tests/cases"
FIXTURE = ROOT / "tests/fixtures/pair_x_capacitance.toml"


@pytest.fixture(scope="module")
def seed_drawn():
    return xcap.drawn(load(SEED))


@pytest.fixture(scope="module")
def seed_estimate():
    return xcap.compared(xcap.estimate(load(SEED)))


# ----------------------------------------------------------------------
# Seed against signoff's extraction
# ----------------------------------------------------------------------

def test_seed_estimate_within_bound_of_extraction(seed_estimate):
    extracted = xcap.read_fixture(FIXTURE)
    ratio = xcap.compare(seed_estimate, extracted["parts"])
    assert abs(ratio - 1) <= xcap.BOUND


def test_drawn_diffusion_is_the_extracted_one(seed_drawn):
    extracted = xcap.read_fixture(FIXTURE)["diffusion"]
    for polarity in ("n", "p"):
        pieces = [piece for piece in seed_drawn["pieces"] if piece["polarity"] == polarity]
        for key in ("area_um2", "perimeter_um", "gate_um"):
            drawn = sum(piece[key] for piece in pieces)
            assert drawn == pytest.approx(extracted[polarity][key], abs=1e-4), (polarity, key)


# ----------------------------------------------------------------------
# Drawn geometry, worked by hand
# ----------------------------------------------------------------------

def test_one_drain_by_hand(seed_drawn):
    # First drain of MXU in the foot. The foot starts at the bitcell's
    # width of 4995 nm (read stack to 4860, tap edge 135); its first gate
    # is at the foot edge 90 (270 - 180) plus the source end 290
    # (55 + 170 + 60 + 5), and the drain runs from that gate's far edge
    # (L 150) to the next gate one pitch on (150 + 340). MXU's 7 um is four
    # fingers of 1750 nm on the p row at 3020 (QB row 2690 + 330).
    gate = 4995 + 90 + 290
    left, right = gate + 150, gate + 490
    bottom, top = 3020, 3020 + 1750
    found = [piece for piece in seed_drawn["pieces"]
             if piece["box"] == (left, bottom, right, top)]
    assert len(found) == 1
    drain = found[0]
    assert drain["polarity"] == "p"
    assert drain["area_um2"] == pytest.approx(0.340 * 1.750)
    assert drain["perimeter_um"] == pytest.approx(2 * (0.340 + 1.750))
    assert drain["gate_um"] == pytest.approx(2 * 1.750)


def test_one_access_source_by_hand(seed_drawn):
    # MAL of bitcell 1, unmirrored, after bitcell 0 and the 2380 nm foot.
    # Its gate is at 470 (source end 290 + n-well enclosure 180), its X
    # side the 290 nm source end to the left, 420 nm high under the n row's
    # top at 2050.
    offset = 4995 + 2380
    box = (offset + 470 - 290, 2050 - 420, offset + 470, 2050)
    found = [piece for piece in seed_drawn["pieces"] if piece["box"] == box]
    assert len(found) == 1
    assert found[0]["polarity"] == "n"
    assert found[0]["area_um2"] == pytest.approx(0.290 * 0.420)
    assert found[0]["perimeter_um"] == pytest.approx(2 * (0.290 + 0.420))
    assert found[0]["gate_um"] == pytest.approx(0.420)


def test_x_reaches_every_drain_and_access_source(seed_drawn):
    pieces = seed_drawn["pieces"]
    # four access sources and one MD drain in n, two MXU drains in p
    assert sorted(piece["polarity"] for piece in pieces) == ["n"] * 5 + ["p"] * 2


def test_estimate_takes_a_sizing():
    seed = xcap.estimate(load(SEED))
    wide = xcap.estimate(load(CASES / "sizing_wide.toml"))
    assert seed.keys() == wide.keys()
    assert all(value > 0 for value in seed.values())
    assert wide["diffusion_n"] != seed["diffusion_n"]


# A small cell: X on met1, down an mcon to li1, down a licon to the left
# side of an n device; the right side and a met1 line Y are other nets
SMALL = [
    ("diff", 0, 0, 1000, 400),
    ("nsdm", -125, -125, 1125, 525),
    ("poly", 400, -130, 550, 530),
    ("licon", 100, 115, 270, 285),
    ("li1", 100, 50, 270, 900),
    ("mcon", 100, 650, 270, 820),
    ("met1", 100, 600, 2100, 900),
    ("met1", 100, 1200, 500, 1500),
]
SMALL_LABELS = [("met1", "X", 1500, 750), ("met1", "Y", 300, 1350)]


def test_small_cell_by_hand():
    traced = xcap.trace(SMALL, SMALL_LABELS)
    assert traced["pieces"] == [{"polarity": "n", "box": (0, 0, 400, 400), "area_um2":
                                 pytest.approx(0.16), "perimeter_um": pytest.approx(1.6),
                                 "gate_um": pytest.approx(0.4)}]
    # met1: 0.549 um2 over the field (0.6 less 0.051 over its own li1),
    # and 4.6 um of edge less 0.17 um over its own li1
    met1 = (0.549 * 25.78 + (4.6 - 0.17) * 40.57) / 1000
    # li1: 0.085 um2 over the field, none over its own diffusion, and
    # 2.04 um of edge less 0.87 um over its own diffusion
    li1 = (0.085 * 36.99 + (2.04 - 0.87) * 40.70) / 1000
    assert traced["wiring"] == {"met1": pytest.approx(met1), "li1": pytest.approx(li1)}


def test_met1_over_another_net_takes_the_overlap():
    boxes = SMALL + [("li1", 1500, 500, 1670, 1000)]
    traced = xcap.trace(boxes, SMALL_LABELS)
    base = xcap.trace(SMALL, SMALL_LABELS)
    overlap = 0.17 * 0.3 * (114.20 - 25.78) / 1000
    assert traced["wiring"]["met1"] == pytest.approx(base["wiring"]["met1"] + overlap)


@pytest.mark.parametrize("extra, joined", [
    ([("met1", 300, 600, 500, 1500)], "Y"),
    ([("tap", 100, 700, 270, 800), ("licon", 100, 700, 270, 800)], "tap"),
    ([("poly", 2000, 650, 2100, 850), ("licon", 2000, 650, 2100, 850),
      ("li1", 1950, 600, 2100, 900), ("mcon", 2000, 650, 2100, 850)], "poly"),
])
def test_short_is_refused(extra, joined):
    with pytest.raises(XcapError, match=f"joined to {joined}"):
        xcap.trace(SMALL + extra, SMALL_LABELS)


def test_diffusion_without_implant_is_refused():
    boxes = [box for box in SMALL if box[0] != "nsdm"]
    with pytest.raises(XcapError, match="implant"):
        xcap.trace(boxes, SMALL_LABELS)


def test_label_off_its_metal_is_refused():
    with pytest.raises(XcapError, match="no met1 under"):
        xcap.trace(SMALL, [("met1", "X", 3000, 750)])


def test_missing_label_is_refused():
    with pytest.raises(XcapError, match="no label X"):
        xcap.trace(SMALL, [("met1", "Y", 300, 1350)])


# ----------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------

def test_junction_by_hand():
    # n area at 0.9 V: 1.35 fF/um2 * (1 + 0.9 / 0.729) ** -0.44
    expected = 1.35 * (1 + 0.9 / 0.729) ** -0.44
    assert xcap.junction_ff("n", 1.0, 0.0, 0.0, 0.9) == pytest.approx(expected)
    # p with no bias: the zero-bias values
    assert xcap.junction_ff("p", 1.0, 2.0, 1.0, 0.0) == pytest.approx(
        0.7408 + (9.888892e-2 + 2.39155046e-1) * xcap.PSD_NW_CJ)


def test_gate_edge_longer_than_perimeter_is_refused():
    with pytest.raises(XcapError, match="do not fit"):
        xcap.junction_ff("n", 1.0, 1.0, 1.5, 0.9)


def test_junction_matches_ngspice(tmp_path):
    # One device per figure at tnom, where the table holds: a large drain
    # area, or a long drain perimeter, against a bare gate edge. The gate
    # edge itself is not separable from the overlap in this run.
    deck = ["junction capacitance of the 1.8 V devices",
            f".lib {LIBRARY} tt", ".temp 30", "VD vd 0 0.9"]
    shapes = {"0": "ad=0 pd=1", "area": "ad=100 pd=1", "side": "ad=0 pd=101"}
    for name, shape in shapes.items():
        deck += [f"XN{name} dn{name} 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {shape} as=0 ps=0",
                 f"VN{name} dn{name} 0 dc 0.9 ac 1",
                 f"XP{name} dp{name} vd vd vd sky130_fd_pr__pfet_01v8 w=1 l=0.15 {shape} "
                 "as=0 ps=0",
                 f"VP{name} dp{name} 0 dc 0.9 ac 1"]
    deck += [".control", "set num_threads=1", "ac lin 1 1e7 1e7"]
    for polarity in "np":
        for name in shapes:
            deck.append(f"let c = -imag(i(v{polarity}{name})) / (2 * pi * 1e7) * 1e15")
            deck.append(f"echo \"cap {polarity}{name} $&c\"")
    deck += [".endc", ".end"]
    output = spice.run("\n".join(deck) + "\n", tmp_path, "junction")
    values = dict(re.findall(r"^cap (\w+) (\S+)$", output, re.M))
    assert len(values) == 6
    values = {name: float(value) for name, value in values.items()}
    for polarity, reverse in (("n", 0.9), ("p", 0.0)):
        area = values[f"{polarity}area"] - values[f"{polarity}0"]
        side = values[f"{polarity}side"] - values[f"{polarity}0"]
        assert area == pytest.approx(xcap.junction_ff(polarity, 100, 0, 0, reverse), rel=1e-3)
        assert side == pytest.approx(xcap.junction_ff(polarity, 0, 100, 0, reverse), rel=1e-3)


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------

def test_extracted_netlist_by_hand():
    extracted = xcap.read_extracted(CASES / "xcap_extracted.spice")
    n, p = extracted["diffusion"]["n"], extracted["diffusion"]["p"]
    assert (n["area_um2"], n["perimeter_um"], n["gate_um"], n["terminals"]) == (0.5, 3, 1, 1)
    assert (p["area_um2"], p["perimeter_um"], p["gate_um"], p["terminals"]) == (0.7, 4.5, 2, 1)
    # to VSS and node 0; coupling in either order of the nodes, X to X left out
    assert extracted["ground_ff"] == pytest.approx(0.1 + 0.2 + 0.05)
    assert extracted["coupling_ff"] == {"Q": pytest.approx(0.07), "WWL": pytest.approx(0.06)}


@pytest.mark.parametrize("old, new, message", [
    ("0.2f", "0.2x", "not a number"),
    ("Cw2 X 0 5e-17", "Cw2 X 0 -5e-17", "capacitance"),
    ("ad=0.5 pd=3 ", "pd=3 ", "no ad"),
    ("Rw0 X X__label1xt0 10.5", "L0 X X__label1xt0 1n", "unknown element"),
    ("X2 Q WWL VSS", "X2 Q X VSS", "gate or body"),
    ("sky130_fd_pr__nfet_01v8 ad=0.5", "sky130_fd_pr__res_generic_po ad=0.5", "no transistor"),
    ("w=1 l=0.15\nX1", "w=1 l=0.15 m=2\nX1", "multiplier"),
])
def test_garbled_extracted_netlist_is_refused(tmp_path, old, new, message):
    text = (CASES / "xcap_extracted.spice").read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(XcapError, match=message):
        xcap.read_extracted(path)


def test_missing_extracted_netlist_is_refused(tmp_path):
    with pytest.raises(XcapError, match="cannot be read"):
        xcap.read_extracted(tmp_path / "none.spice")


def test_netlist_without_x_is_refused():
    with pytest.raises(XcapError, match="no device terminal on Z"):
        xcap.read_extracted(CASES / "xcap_extracted.spice", net="Z")


# ----------------------------------------------------------------------
# Capacitance of X from an AC run
# ----------------------------------------------------------------------

def test_ac_run_finds_a_known_capacitance(tmp_path):
    figure, sweep = xcap.ac_capacitance(CASES / "xcap_known_pair.spice", tmp_path)
    assert figure == pytest.approx(5.0, rel=1e-3)
    assert list(sweep) == list(xcap.FREQUENCIES)


def test_ac_run_refuses_an_admittance_that_is_no_capacitance(tmp_path):
    with pytest.raises(XcapError, match="against"):
        xcap.ac_capacitance(CASES / "xcap_lossy_pair.spice", tmp_path)


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def scaled(parts, factor):
    return {name: value * factor for name, value in parts.items()}


@pytest.mark.parametrize("ratio, passes", [(1.31, False), (1.29, True),
                                           (0.69, False), (0.71, True)])
def test_ratio_just_past_the_bound(seed_estimate, ratio, passes):
    extracted = xcap.read_fixture(FIXTURE)["parts"]
    factor = sum(seed_estimate.values()) / (ratio * sum(extracted.values()))
    extracted = scaled(extracted, factor)
    if passes:
        assert xcap.compare(seed_estimate, extracted) == pytest.approx(ratio)
    else:
        with pytest.raises(XcapError, match=f"is {ratio:.3f} of the extracted"):
            xcap.compare(seed_estimate, extracted)


@pytest.mark.parametrize("order", [("diffusion_n", "wiring"), ("wiring", "diffusion_n")])
def test_largest_gap_in_either_part(order):
    wide, narrow = order
    estimated = {"diffusion_n": 1.0, "diffusion_p": 1.0, "wiring": 1.0}
    extracted = dict(estimated)
    extracted[wide] = 3.0
    extracted[narrow] = 1.5
    assert xcap.largest_gap(estimated, extracted) == wide
    with pytest.raises(XcapError, match=f"largest gap is {wide}, 1.000 against 3.000 fF"):
        xcap.compare(estimated, extracted)


@pytest.mark.parametrize("broken", [{"wiring": math.nan}, {"wiring": -1.0}, {}])
def test_comparison_refuses_a_missing_or_invalid_part(broken):
    estimated = {"diffusion_n": 1.0, "diffusion_p": 1.0, "wiring": 1.0}
    extracted = {"diffusion_n": 1.0, "diffusion_p": 1.0}
    extracted.update(broken)
    with pytest.raises(XcapError, match="the extraction has no"):
        xcap.compare(estimated, extracted)


# ----------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------

def test_fixture_names_its_generator_and_run():
    text = FIXTURE.read_text()
    assert text.startswith(f"# generated by {xcap.COMMAND}")
    fixture = xcap.read_fixture(FIXTURE)
    assert fixture["total_ff"] == pytest.approx(sum(fixture["parts"].values()), abs=1e-3)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(XcapError, match="no such file"):
        xcap.read_fixture(tmp_path / "pair_x_capacitance.toml")


@pytest.mark.parametrize("old, new, message", [
    ("total_ff = ", "total_ff = = ", "cannot be read"),
    ("[ac]\n", "[ac]\nff = 1\n", "cannot be read"),
    ("commit   = ", "revision = ", "no commit"),
    ("ground_ff   = ", "earth_ff    = ", "no wiring.ground_ff"),
    ("total_ff = ", "total_ff = 1.0 + ", "cannot be read"),
    ("total_ff = ", "total_ff = 0.5 # ", "do not add up"),
    ("ground_ff   = ", "ground_ff   = -", "not a capacitance"),
    ("ground_ff   = ", "ground_ff   = \"1\" # ", "not a capacitance"),
])
def test_garbled_fixture_fails(tmp_path, old, new, message):
    text = FIXTURE.read_text()
    assert old in text
    path = tmp_path / "pair_x_capacitance.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(XcapError, match=message):
        xcap.read_fixture(path)

# ======================================================================
# test_layout.py   bitcell generator geometry and labels
# ======================================================================

import dataclasses
import re

import klayout.db as kdb
import pytest

from atitune import ROOT
from atitune.cli import main
from atitune.layout import pd12t, tech
from atitune.sizing import SizingError, load

SEED  = ROOT / "sizing/pd12t.toml"
CASES = ROOT / "tests/cases"
PORTS = ["RBL", "RWL", "RWLB", "WLA", "WLB", "WWL", "X", "Q", "QB", "VDD", "VSS"]
METAL_LABELS = {tech.LABEL_LAYERS["met1"], tech.LABEL_LAYERS["met2"]}
METAL_DRAWN = {"met1": tech.GDS_LAYERS["met1"], "met2": tech.GDS_LAYERS["met2"]}


def wider(sizing, group, extra_um):
    sizing = dict(sizing)
    device = sizing[group]
    sizing[group] = dataclasses.replace(device, w=round(device.w + extra_um, 3))
    return sizing


def read_labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(
                    ((info.layer, info.datatype), shape.text_pos))
    return layout, cell, found


# ----------------------------------------------------------------------
# Bounding box
# ----------------------------------------------------------------------

@pytest.mark.parametrize("group", ["pulldown", "pullup", "cutoff", "access", "read1", "read2"])
def test_box_grows_with_width(group):
    seed = load(SEED)
    width, height = pd12t.bbox_um(seed)
    grown_width, grown_height = pd12t.bbox_um(wider(seed, group, 1.5))
    assert grown_height > height
    assert grown_width >= width


def test_box_grows_with_length():
    seed = load(SEED)
    longer = dict(seed)
    longer["pulldown"] = dataclasses.replace(seed["pulldown"], l=0.5)
    assert pd12t.bbox_um(longer)[0] > pd12t.bbox_um(seed)[0]


def test_minimum_cell_is_smaller_than_seed():
    smallest = pd12t.bbox_um(load(CASES / "sizing_min.toml"))
    seed = pd12t.bbox_um(load(SEED))
    assert smallest[0] * smallest[1] < seed[0] * seed[1]


# ----------------------------------------------------------------------
# Written GDS
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def seed_gds(tmp_path_factory):
    return pd12t.write_gds(SEED, tmp_path_factory.mktemp("gds") / "pd12t.gds")


def test_gds_has_one_top_cell(seed_gds):
    layout, cell, _ = read_labels(seed_gds)
    assert cell.name == "pd12t"
    assert len(list(layout.top_cells())) == 1


def test_every_port_is_labelled_on_metal(seed_gds):
    _, _, found = read_labels(seed_gds)
    assert sorted(found) == sorted(PORTS)
    for port in PORTS:
        assert [layer for layer, _ in found[port]] and all(
            layer in METAL_LABELS for layer, _ in found[port]), port


def test_every_label_sits_on_its_metal(seed_gds):
    layout, cell, found = read_labels(seed_gds)
    drawn = {}
    for name, (layer, datatype) in METAL_DRAWN.items():
        drawn[(layer, 5)] = kdb.Region(cell.shapes(layout.layer(layer, datatype)))
    for port, places in found.items():
        for layer, position in places:
            spot = kdb.Region(kdb.Box(position.x - 1, position.y - 1,
                                      position.x + 1, position.y + 1))
            assert not (drawn[layer] & spot).is_empty(), port


def test_gds_is_in_nanometres(seed_gds):
    layout, cell, _ = read_labels(seed_gds)
    assert layout.dbu == pytest.approx(0.001)
    box = cell.bbox()
    width, height = pd12t.bbox_um(load(SEED))
    assert box.width() * layout.dbu == pytest.approx(width)
    assert box.height() * layout.dbu == pytest.approx(height)


def test_missing_label_is_seen(tmp_path, seed_gds):
    layout, cell, _ = read_labels(seed_gds)
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and shape.text_string == "QB":
                cell.shapes(index).erase(shape)
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    _, _, found = read_labels(broken)
    assert sorted(found) != sorted(PORTS)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_writes_gds(tmp_path):
    out = tmp_path / "cell.gds"
    assert main(["layout", "--sizing", str(SEED), "--out", str(out)]) == 0
    assert out.stat().st_size > 0


def test_command_rejects_bad_sizing(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    text = SEED.read_text()
    start = text.index("[access]")
    end = text.index("[", start + 1)
    bad.write_text(text[:start] + re.sub(r"w     = \S+", "w     = 0.415", text[start:end])
                   + text[end:])
    assert main(["layout", "--sizing", str(bad), "--out", str(tmp_path / "x.gds")]) == 2
    assert "access.w = 0.415" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_generator_refuses_missing_sizing(tmp_path):
    with pytest.raises(SizingError):
        pd12t.write_gds(tmp_path / "nokit.toml", tmp_path / "x.gds")


# ----------------------------------------------------------------------
# Gate columns
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sizing_mixed_lengths.toml", "sizing_min.toml"])
def test_gate_columns_are_as_wide_as_the_longer_gate(tmp_path, name):
    sizing = load(CASES / name)
    plan = pd12t.floorplan(sizing)
    gds = pd12t.write_gds(CASES / name, tmp_path / "cell.gds")
    layout = kdb.Layout()
    layout.read(str(gds))
    poly = kdb.Region(layout.top_cell().shapes(layout.layer(*tech.GDS_LAYERS["poly"])))
    poly.merge()
    low = plan["n_top"] + tech.POLY_ENDCAP
    high = plan["p_bottom"] - tech.POLY_ENDCAP
    for column in ("1", "2", "3", "4"):
        x, length = plan["X" + column], plan["L" + column]
        gap = kdb.Region(kdb.Box(x, low, x + length, high))
        assert (gap - poly).is_empty(), column


# ----------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["li1", "met1", "met2"])
def test_wire_has_its_layer_width(layer):
    cell = pd12t.Drawing("wires")
    cell.wire(layer, (100, 50), (100, 1000))
    cell.wire(layer, (2000, 500), (3000, 500))
    width = tech.WIRE_WIDTH[layer]
    boxes = sorted(tech.flatten(cell.design))
    assert [box[0] for box in boxes] == [layer, layer]
    assert (100 - width // 2, 50, 100 + width // 2, 1000) in [box[1:] for box in boxes]
    assert (2000, 500 - width // 2, 3000, 500 + width // 2) in [box[1:] for box in boxes]


@pytest.mark.parametrize("start, stop", [((101, 50), (101, 1000)), ((100, 50), (100, 1002))])
def test_wire_off_grid_is_refused(start, stop):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        pd12t.Drawing("wires").wire("met1", start, stop)

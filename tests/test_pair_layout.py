# ======================================================================
# test_pair_layout.py   pair and array generator geometry and labels
# ======================================================================

import dataclasses
import itertools
import os
import re
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from atitune import ROOT
from atitune.cli import main
from atitune.layout import array, pair, pd12t, tech
from atitune.sizing import W_MIN_NM, SizingError, load

SEED   = ROOT / "sizing/pd12t.toml"
BOUNDS = ROOT / "sizing/bounds.toml"
CASES  = ROOT / "tests/cases"
METAL  = {tech.LABEL_LAYERS[name]: tech.GDS_LAYERS[name] for name in ("met1", "met2")}


def subckt_ports(cell):
    text = (ROOT / f"cells/{cell}.spice").read_text()
    found = re.findall(rf"^\.subckt {cell} (.+)$", text, re.MULTILINE)
    assert len(found) == 1, cell
    return found[0].split()


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def read_labels(layout):
    cell = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, (info.layer, info.datatype), shape.text_pos))
    return found


def region(layout, name):
    cell = layout.top_cell()
    shapes = kdb.Region(cell.shapes(layout.layer(*tech.GDS_LAYERS[name])))
    shapes.merge()
    return shapes


def with_sizes(sizing, **changes):
    """A copy of sizing with group=(w, l) in um for each change."""
    sizing = dict(sizing)
    for group, (w, l) in changes.items():
        sizing[group] = dataclasses.replace(sizing[group], w=w, l=l)
    return sizing


def bound_corners():
    """Sizings at the corners of the bounds: every cell group at the same
    end of its W and its L, each with both foot devices at either end of
    their W."""
    with open(BOUNDS, "rb") as handle:
        bounds = tomllib.load(handle)
    seed = load(SEED)
    cell_groups = [group for group in bounds if not group.startswith("foot")]
    corners = []
    for w_end, l_end, down_end, up_end in itertools.product((0, 1), repeat=4):
        changes = {group: (bounds[group]["w"][w_end], bounds[group]["l"][l_end])
                   for group in cell_groups}
        changes["foot_down"] = (bounds["foot_down"]["w"][down_end],
                                bounds["foot_down"]["l"][l_end])
        changes["foot_up"] = (bounds["foot_up"]["w"][up_end], bounds["foot_up"]["l"][l_end])
        corners.append(with_sizes(seed, **changes))
    return corners


# ----------------------------------------------------------------------
# Written GDS and labels
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    return read_gds(pair.write_gds(SEED, tmp_path_factory.mktemp("gds") / "pair.gds"))


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    return read_gds(array.write_gds(SEED, tmp_path_factory.mktemp("gds") / "array.gds"))


@pytest.mark.parametrize("fixture, cell", [("pair_gds", pair.CELL), ("array_gds", array.CELL)])
def test_gds_has_one_top_cell(request, fixture, cell):
    layout = request.getfixturevalue(fixture)
    assert [top.name for top in layout.top_cells()] == [cell]


@pytest.mark.parametrize("fixture, cell", [("pair_gds", pair.CELL), ("array_gds", array.CELL)])
def test_ports_and_only_ports_are_labelled_on_metal(request, fixture, cell):
    layout = request.getfixturevalue(fixture)
    labels = read_labels(layout)
    assert sorted({text for text, _, _ in labels}) == sorted(subckt_ports(cell))
    for text, layer, _ in labels:
        assert layer in METAL, (text, layer)


@pytest.mark.parametrize("fixture", ["pair_gds", "array_gds"])
def test_every_label_sits_on_its_metal(request, fixture):
    layout = request.getfixturevalue(fixture)
    cell = layout.top_cell()
    for text, layer, position in read_labels(layout):
        drawn = kdb.Region(cell.shapes(layout.layer(*METAL[layer])))
        spot = kdb.Region(kdb.Box(position.x - 1, position.y - 1,
                                  position.x + 1, position.y + 1))
        assert not (drawn & spot).is_empty(), text


def test_port_list_sees_a_missing_port(tmp_path):
    layout = read_gds(pair.write_gds(SEED, tmp_path / "pair.gds"))
    cell = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each()):
            if shape.is_text() and shape.text_string == "WLB1":
                cell.shapes(index).erase(shape)
    broken = tmp_path / "broken.gds"
    layout.write(str(broken))
    labels = {text for text, _, _ in read_labels(read_gds(broken))}
    assert sorted(labels) != sorted(subckt_ports(pair.CELL))
    assert labels == set(subckt_ports(pair.CELL)) - {"WLB1"}


# ----------------------------------------------------------------------
# Fingers of the foot
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, count", [(420, 1), (3000, 2), (7000, 4), (3005, 2),
                                          (7000, 3), (845, 2), (1265, 3), (6995, 4)])
def test_fingers_are_on_grid_and_add_up(width, count):
    widths = pair.fingers(width, count)
    assert len(widths) == count
    assert sum(widths) == width
    assert all(value % tech.GRID == 0 for value in widths)
    assert max(widths) - min(widths) <= tech.GRID
    assert widths == sorted(widths, reverse=True)


@pytest.mark.parametrize("width, count, expected", [(3005, 2, [1505, 1500]),
                                                    (1265, 3, [425, 420, 420]),
                                                    (1270, 3, [425, 425, 420])])
def test_wider_fingers_come_first(width, count, expected):
    assert pair.fingers(width, count) == expected


def test_fingers_refuse_a_width_off_grid():
    with pytest.raises(ValueError, match="3003 nm"):
        pair.fingers(3003, 2)


def test_fingers_refuse_no_fingers():
    with pytest.raises(ValueError, match="0 fingers"):
        pair.fingers(3000, 0)


@pytest.mark.parametrize("group", ["foot_down", "foot_up"])
@pytest.mark.parametrize("key, value", [("w", 0.0), ("w", -0.42), ("l", 0.0), ("l", -0.15)])
def test_foot_plan_refuses_a_size_that_is_not_positive(group, key, value):
    seed = load(SEED)
    plan = pd12t.floorplan(seed)
    sizing = dict(seed)
    sizing[group] = dataclasses.replace(seed[group], **{key: value})
    with pytest.raises(ValueError, match=f"^{group}: size must be positive"):
        pair.foot_plan(sizing, plan)


def test_foot_plan_names_the_first_group_that_is_not_positive():
    seed = load(SEED)
    plan = pd12t.floorplan(seed)
    sizing = with_sizes(seed, foot_down=(0.0, 0.15), foot_up=(-1.0, 0.15))
    with pytest.raises(ValueError, match="^foot_down:"):
        pair.foot_plan(sizing, plan)


@pytest.mark.parametrize("corner", range(16))
def test_foot_fingers_at_the_bounds_corners(corner):
    sizing = bound_corners()[corner]
    foot = pair.foot_plan(sizing, pd12t.floorplan(sizing))
    for widths, group in ((foot["down"], "foot_down"), (foot["up"], "foot_up")):
        assert sum(widths) == sizing[group].w_nm
        assert min(widths) >= W_MIN_NM, (group, widths)
    assert foot["count"] == max(len(foot["down"]), len(foot["up"]))


@pytest.mark.parametrize("cell_end", [0, 1])
def test_no_foot_finger_under_the_narrowest_width_anywhere_in_the_bounds(cell_end):
    """Every foot width on the grid inside the bounds, on the bitcell at
    either end of its W bounds, where the foot's rows are lowest and
    highest."""
    with open(BOUNDS, "rb") as handle:
        bounds = tomllib.load(handle)
    seed = load(SEED)
    cell = with_sizes(seed, **{group: (bounds[group]["w"][cell_end], seed[group].l)
                               for group in bounds if not group.startswith("foot")})
    plan = pd12t.floorplan(cell)
    narrowest = W_MIN_NM
    for group in ("foot_down", "foot_up"):
        low, high = (round(value * 1000) for value in bounds[group]["w"])
        key = "down" if group == "foot_down" else "up"
        for width in range(low, high + 1, tech.GRID):
            sizing = with_sizes(cell, **{group: (width / 1000, cell[group].l)})
            widths = pair.foot_plan(sizing, plan)[key]
            assert sum(widths) == width
            narrowest = min(narrowest, min(widths))
            assert min(widths) >= W_MIN_NM, (group, width, widths)
    assert narrowest == W_MIN_NM


# ----------------------------------------------------------------------
# Bounding box
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", [None, 0, 5, 10, 15])
def test_pair_is_two_bitcells_and_the_foot_wide(corner):
    sizing = load(SEED) if corner is None else bound_corners()[corner]
    cell_width, cell_height = pd12t.bbox_um(sizing)
    foot = pair.foot_plan(sizing, pd12t.floorplan(sizing))
    width, height = pair.bbox_um(sizing)
    assert width == pytest.approx(2 * cell_width + foot["width"] / 1000, abs=1e-9)
    assert height == pytest.approx(cell_height, abs=1e-9)


def test_gds_boxes_match_the_plan(pair_gds, array_gds):
    seed = load(SEED)
    width, height = pair.bbox_um(seed)
    for layout, columns, rows in ((pair_gds, 1, 1), (array_gds, array.PAIRS, array.ROWS)):
        box = layout.top_cell().bbox()
        assert box.left == 0 and box.bottom == 0
        assert box.width() * layout.dbu == pytest.approx(columns * width)
        assert box.height() * layout.dbu == pytest.approx(rows * height)


# ----------------------------------------------------------------------
# Array netlist
# ----------------------------------------------------------------------

def array_instances():
    lines = array.netlist().splitlines()
    body = [line for line in lines if line.startswith("X")]
    return {line.split()[0]: line.split()[1:] for line in body}


def test_array_ports_match_its_subckt_line():
    lines = array.netlist().splitlines()
    subckt = [line for line in lines if line.startswith(".subckt")]
    assert subckt == [f".subckt {array.CELL} {' '.join(array.ports())}"]
    columns = [f"{line}{column}" for column in range(4) for line in ("RBL", "RWLB", "WLA", "WLB")]
    assert array.ports() == columns + ["RWL0", "WWL0", "RWL1", "WWL1", "VDD", "VSS"]
    assert lines[-1] == f".ends {array.CELL}"


def test_array_has_four_pairs_on_their_lines():
    pair_ports = subckt_ports(pair.CELL)
    instances = array_instances()
    assert sorted(instances) == ["XP00", "XP01", "XP10", "XP11"]
    for name, nodes in instances.items():
        row, index = int(name[2]), int(name[3])
        assert nodes[-1] == pair.CELL
        assert not any(node.lower().startswith("m=") for node in nodes)
        net = dict(zip(pair_ports, nodes[:-1]))
        assert len(nodes) - 1 == len(pair_ports)
        for side in (0, 1):
            column = 2 * index + side
            for line in ("RBL", "RWLB", "WLA", "WLB"):
                assert net[f"{line}{side}"] == f"{line}{column}"
            assert net[f"Q{side}"] == f"Q{row}{column}"
            assert net[f"QB{side}"] == f"QB{row}{column}"
        assert (net["RWL"], net["WWL"], net["X"]) == (f"RWL{row}", f"WWL{row}", f"X{row}{index}")
        assert (net["VDD"], net["VSS"]) == ("VDD", "VSS")


def test_array_inner_nets_are_each_pair_own():
    inner = [node for nodes in array_instances().values() for node in nodes[:-1]
             if node not in array.ports()]
    assert len(inner) == len(set(inner)) == 4 * 5


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def command(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "atitune.cli", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


@pytest.mark.parametrize("cell", [pair.CELL, array.CELL])
def test_layout_command_writes_the_cell(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    done = command("layout", "--cell", cell, "--sizing", str(SEED), "--out", str(out))
    assert done.returncode == 0, done.stderr
    layout = read_gds(out)
    assert [top.name for top in layout.top_cells()] == [cell]


def test_netlist_command_writes_the_array(tmp_path):
    out = tmp_path / "array.spice"
    done = command("netlist", "--cell", array.CELL, "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert out.read_text() == array.netlist()


def test_netlist_command_refuses_params_of_the_array(tmp_path, capsys):
    out = tmp_path / "array.spice"
    assert main(["netlist", "--cell", array.CELL, "--params", "--out", str(out)]) == 2
    assert "no --params" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("cell", [pair.CELL, array.CELL])
@pytest.mark.parametrize("name, message", [("sizing_garbled.toml", "not valid TOML"),
                                           ("no_such_sizing.toml", "no such sizing file")])
def test_layout_command_refuses_a_bad_sizing(tmp_path, capsys, cell, name, message):
    out = tmp_path / "x.gds"
    assert main(["layout", "--cell", cell, "--sizing", str(CASES / name), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("writer", [pair.write_gds, array.write_gds])
def test_generator_refuses_missing_sizing(tmp_path, writer):
    with pytest.raises(SizingError):
        writer(tmp_path / "nokit.toml", tmp_path / "x.gds")


# ----------------------------------------------------------------------
# Foot geometry of sizings that once failed DRC or LVS
# ----------------------------------------------------------------------

def foot_window(shape):
    left = shape["cell_width"]
    return left, left + shape["foot"]["width"]


@pytest.mark.parametrize("name", ["sizing_foot_up_narrow.toml", "sizing_foot_md_longer.toml",
                                  "sizing_min.toml", None])
def test_wwl_pad_sits_on_the_gates_of_the_foot(tmp_path, name):
    path = SEED if name is None else CASES / name
    layout = read_gds(pair.write_gds(path, tmp_path / "pair.gds"))
    _, _, shape = pair.draw(load(path))
    left, right = foot_window(shape)
    wwl_y = shape["cell"]["wwl_y"]
    foot = kdb.Region(kdb.Box(left, 0, right, shape["height"]))
    poly = region(layout, "poly")
    gates = (poly & region(layout, "diff")) & foot
    pad = region(layout, "licon") & foot & kdb.Region(kdb.Box(left, wwl_y, right, wwl_y + 1))
    assert pad.count() == 1
    gate_poly = poly.interacting(pad)
    assert gates.count() == len(shape["foot"]["down"]) + len(shape["foot"]["up"])
    assert (gates - gate_poly).is_empty()


@pytest.mark.parametrize("name", ["sizing_foot_down_narrow.toml", "sizing_min.toml", None])
def test_n_implant_runs_through_the_foot(tmp_path, name):
    path = SEED if name is None else CASES / name
    sizing = load(path)
    layout = read_gds(pair.write_gds(path, tmp_path / "pair.gds"))
    _, _, shape = pair.draw(sizing)
    plan = shape["cell"]
    left, right = foot_window(shape)
    widest = max(sizing[group].w_nm for group in ("access", "pulldown", "read1", "read2"))
    implant = tech.IMPLANT_ENCLOSE
    band = kdb.Region(kdb.Box(left - 100, plan["n_top"] - widest - implant,
                              right + 100, plan["n_top"] + implant))
    assert (band - region(layout, "nsdm")).is_empty()

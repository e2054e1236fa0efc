# ======================================================================
# test_sizing.py   loading and checking of the sizing file
# ======================================================================

import copy
import tomllib

import pytest

from atitune import ROOT
from atitune.sizing import (DEVICE_ORDER, FOOT_ORDER, GROUPS, Device,
                            SizingError, cell_groups, devices, display_path,
                            load, nm)

SEED  = ROOT / "sizing/pd12t.toml"
CASES = ROOT / "tests/cases"

N_GROUPS = ("pulldown", "access", "read1", "read2", "foot_down")
P_GROUPS = ("pullup", "cutoff", "foot_up")


def seed_table():
    with open(SEED, "rb") as handle:
        return tomllib.load(handle)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return repr(value)


def write_table(path, table):
    lines = []
    for group, entry in table.items():
        if isinstance(entry, dict):
            lines.append(f"[{group}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
        else:
            lines.insert(0, f"{group} = {toml_value(entry)}")
        lines.append("")
    path.write_text("\n".join(lines))
    return path


@pytest.fixture
def edited(tmp_path):
    def make(group=None, key=None, value=None, delete=False):
        table = copy.deepcopy(seed_table())
        if delete and key is None:
            del table[group]
        elif delete:
            del table[group][key]
        elif key is None:
            table[group] = value
        else:
            table.setdefault(group, {})[key] = value
        return write_table(tmp_path / "pd12t.toml", table)
    return make


def rejected(path, *fragments):
    with pytest.raises(SizingError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{display_path(path)}: "), message
    for fragment in fragments:
        assert fragment in message, message
    return message


# ----------------------------------------------------------------------
# Accepted files
# ----------------------------------------------------------------------

def test_seed_loads():
    sizing = load(SEED)
    assert list(sizing) == list(GROUPS)
    assert sizing["pulldown"] == Device("nfet_01v8", 1.0, 0.18)
    assert sizing["access"] == Device("nfet_01v8", 0.42, 0.15)
    assert sizing["cutoff"].polarity == "p"
    assert sizing["read2"].polarity == "n"
    assert (sizing["access"].w_nm, sizing["access"].l_nm) == (420, 150)


def test_written_seed_loads_the_same(edited):
    assert load(edited("access", "w", 0.42)) == load(SEED)


def test_hvt_case_loads():
    sizing = load(CASES / "sizing_hvt.toml")
    assert sizing["cutoff"] == Device("pfet_01v8_hvt", 0.55, 0.35)
    assert sizing["cutoff"].polarity == "p"
    assert sizing["read1"].w == 2.0
    assert isinstance(sizing["read1"].w, float)


def test_integer_sizes_are_accepted(edited):
    sizing = load(edited("pulldown", "w", 1))
    assert sizing["pulldown"].w_nm == 1000


def test_devices_follow_the_device_table():
    sizing = load(SEED)
    table = devices(sizing)
    assert tuple(table) == DEVICE_ORDER
    assert tuple(table) == ("MPL1", "MPL2", "MPR1", "MPR2", "MUL", "MUR",
                            "MNL", "MNR", "MAL", "MAR", "MR1", "MR2")
    for group in cell_groups():
        for name in GROUPS[group]:
            assert table[name] is sizing[group]


def test_foot_devices_come_from_their_groups():
    sizing = load(SEED)
    table = devices(sizing, FOOT_ORDER)
    assert table == {"MD": sizing["foot_down"], "MXU": sizing["foot_up"]}
    assert table["MD"] == Device("nfet_01v8", 3.0, 0.15)
    assert table["MXU"] == Device("pfet_01v8", 7.0, 0.15)


def test_cell_groups_split_bitcell_and_foot():
    assert cell_groups() == ["pulldown", "pullup", "cutoff", "access",
                             "read1", "read2"]
    assert cell_groups(FOOT_ORDER) == ["foot_down", "foot_up"]


def test_nm_rounds_to_integer_nanometres():
    assert nm(0.42) == 420
    assert nm(0.15) == 150
    assert nm(1.0) == 1000
    assert nm(0.4199999) == 420
    assert isinstance(nm(0.84), int)


# ----------------------------------------------------------------------
# Limits, one step either side
# ----------------------------------------------------------------------

@pytest.mark.parametrize("group", list(GROUPS))
def test_minimum_width(edited, group):
    rejected(edited(group, "w", 0.415), f"{group}.w = 0.415 um",
             "below the 0.42 um minimum width")
    assert load(edited(group, "w", 0.42))[group].w_nm == 420


@pytest.mark.parametrize("group", list(GROUPS))
def test_minimum_length(edited, group):
    rejected(edited(group, "l", 0.145), f"{group}.l = 0.145 um",
             "below the 0.15 um minimum length")
    assert load(edited(group, "l", 0.15))[group].l_nm == 150


def test_message_names_file_and_key(edited):
    path = edited("access", "w", 0.415)
    message = rejected(path)
    assert message == (f"{path}: access.w = 0.415 um is below the "
                       f"0.42 um minimum width")


@pytest.mark.parametrize("key, value", [("w", 0.4225), ("w", 1.002),
                                        ("l", 0.1525), ("l", 0.183)])
def test_off_grid(edited, key, value):
    rejected(edited("pulldown", key, value), f"pulldown.{key}", "5 nm grid")


def test_grid_tolerance(edited):
    assert load(edited("access", "w", 0.8400005))["access"].w == 0.84
    rejected(edited("access", "w", 0.840002), "access.w", "5 nm grid")


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("value", ["0.42", True, False, float("inf"),
                                   float("nan")])
def test_non_number(edited, key, value):
    rejected(edited("read1", key, value), f"read1.{key}", "not a number")


@pytest.mark.parametrize("value", [-1.0, 0])
def test_non_positive_width(edited, value):
    rejected(edited("read2", "w", value), "read2.w", "minimum width")


# ----------------------------------------------------------------------
# Models and polarity
# ----------------------------------------------------------------------

@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8",
                                   "NFET_01V8", "", 3, True])
def test_unknown_model(edited, model):
    rejected(edited("pulldown", "model", model), "pulldown.model",
             "nfet_01v8, pfet_01v8, pfet_01v8_hvt")


@pytest.mark.parametrize("group", P_GROUPS)
def test_nfet_in_p_group(edited, group):
    rejected(edited(group, "model", "nfet_01v8"), f"{group}.model",
             "n-type", "p-type")


@pytest.mark.parametrize("group", N_GROUPS)
@pytest.mark.parametrize("model", ["pfet_01v8", "pfet_01v8_hvt"])
def test_pfet_in_n_group(edited, group, model):
    rejected(edited(group, "model", model), f"{group}.model", "p-type")


def test_hvt_on_cutoff_accepted(edited):
    assert load(edited("cutoff", "model", "pfet_01v8_hvt"))["cutoff"].model == \
        "pfet_01v8_hvt"


@pytest.mark.parametrize("group", ["pullup", "foot_up"])
def test_hvt_outside_cutoff_rejected(edited, group):
    rejected(edited(group, "model", "pfet_01v8_hvt"), f"{group}.model",
             "cutoff group only")


# ----------------------------------------------------------------------
# File structure
# ----------------------------------------------------------------------

def test_missing_file(tmp_path):
    rejected(tmp_path / "absent.toml", "no such sizing file")


def test_directory_instead_of_file(tmp_path):
    rejected(tmp_path, "cannot be read")


def test_garbled_toml():
    message = rejected(CASES / "sizing_garbled.toml", "not valid TOML")
    assert message.startswith("tests/cases/sizing_garbled.toml: ")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    rejected(path, "group pulldown is missing")


@pytest.mark.parametrize("group", list(GROUPS))
def test_missing_group(edited, group):
    rejected(edited(group, delete=True), f"group {group} is missing")


@pytest.mark.parametrize("group", ["pulldwn", "foot", "MNL"])
def test_unknown_group(edited, group):
    rejected(edited(group, "w", 1.0), f"unknown group {group}")


def test_unknown_top_level_key(edited):
    rejected(edited("version", value=2), "unknown group version")


def test_group_not_a_table(edited):
    rejected(edited("read1", value=0.42), "read1 must be a table")


@pytest.mark.parametrize("key", ["model", "w", "l"])
def test_missing_key(edited, key):
    rejected(edited("access", key, delete=True), f"access.{key} is missing")


@pytest.mark.parametrize("key", ["m", "nf", "W", "width"])
def test_unknown_key(edited, key):
    rejected(edited("access", key, 1), f"access.{key} is not a known key")

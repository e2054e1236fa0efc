# ======================================================================
# test_leak.py   hold current of the pair
# ======================================================================

import re
import sys
from pathlib import Path

import pytest

from atitune import post
from atitune.leak import leak_figures
from atitune.readers import PostError

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

VDD = 0.9

# Settled data of each pattern, as (Q0, QB0, Q1, QB1)
LEVELS = {
    "00": (0.0, VDD, 0.0, VDD),
    "01": (0.0, VDD, VDD, 0.0),
    "10": (VDD, 0.0, 0.0, VDD),
    "11": (VDD, 0.0, VDD, 0.0),
}


def write_leak(folder, currents, levels=LEVELS, order=("00", "01", "10", "11")):
    lines = []
    for pattern in order:
        delivered, returned = currents[pattern]
        nodes = " ".join(f"{v:g}" for v in levels[pattern])
        lines.append(f"{pattern} {VDD} {nodes} {delivered:g} {returned:g}")
    (Path(folder) / "leak.txt").write_text("\n".join(lines) + "\n")


def even(current):
    return {pattern: (current, current) for pattern in LEVELS}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_per_cell_current_is_half_the_pair(tmp_path):
    write_leak(tmp_path, even(0.8e-9))
    figures = leak_figures(tmp_path)
    assert figures["i_hold_na"] == pytest.approx(0.4)
    assert figures["i_return_na"] == pytest.approx(0.4)


@pytest.mark.parametrize("worst", ["00", "11"])
def test_worst_pattern_in_either_place(tmp_path, worst):
    currents = even(0.6e-9)
    currents[worst] = (1.0e-9, 1.0e-9)
    other = "11" if worst == "00" else "00"
    currents[other] = (0.8e-9, 0.8e-9)
    write_leak(tmp_path, currents)
    assert leak_figures(tmp_path)["i_hold_na"] == pytest.approx(0.5)


def test_line_order_does_not_pick_the_worst(tmp_path):
    currents = even(0.6e-9)
    currents["10"] = (0.9e-9, 0.9e-9)
    write_leak(tmp_path, currents, order=("11", "10", "01", "00"))
    assert leak_figures(tmp_path)["i_hold_na"] == pytest.approx(0.45)


# ----------------------------------------------------------------------
# Balance of delivered and returned current
# ----------------------------------------------------------------------

# Below 0.5 pA the 5 fA floor is the larger allowance
@pytest.mark.parametrize("delivered, returned", [(1e-9, 1.0099e-9), (1e-9, 0.9901e-9),
                                                 (20e-15, 15.1e-15), (20e-15, 24.9e-15)])
def test_balance_just_inside(tmp_path, delivered, returned):
    currents = even(delivered)
    currents["01"] = (delivered, returned)
    write_leak(tmp_path, currents)
    leak_figures(tmp_path)


@pytest.mark.parametrize("delivered, returned", [(1e-9, 1.0101e-9), (1e-9, 0.9899e-9),
                                                 (20e-15, 14.9e-15), (20e-15, 25.1e-15)])
def test_balance_just_past_voids(tmp_path, delivered, returned):
    currents = even(delivered)
    currents["01"] = (delivered, returned)
    write_leak(tmp_path, currents)
    with pytest.raises(PostError, match="differ by more than 1 % and 5 fA"):
        leak_figures(tmp_path)


def test_no_delivered_current_voids(tmp_path):
    currents = even(1e-9)
    currents["10"] = (0.0, 0.0)
    write_leak(tmp_path, currents)
    with pytest.raises(PostError, match="not a positive current"):
        leak_figures(tmp_path)


# ----------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------

def test_unsettled_pattern_voids(tmp_path):
    levels = dict(LEVELS)
    levels["10"] = (0.5, 0.4, 0.0, VDD)
    write_leak(tmp_path, even(1e-9), levels)
    with pytest.raises(PostError, match="pattern 10: Q0 has not settled"):
        leak_figures(tmp_path)


def test_missing_pattern_voids(tmp_path):
    write_leak(tmp_path, even(1e-9), order=("00", "01", "10"))
    with pytest.raises(PostError, match="pattern 11 missing"):
        leak_figures(tmp_path)


def test_repeated_pattern_voids(tmp_path):
    write_leak(tmp_path, even(1e-9), order=("00", "01", "10", "10"))
    with pytest.raises(PostError, match="appears twice"):
        leak_figures(tmp_path)


def settled_to(sense):
    """Pattern 01 with the resolved level sense on both bits."""
    levels = dict(LEVELS)
    levels["01"] = (0.0, sense, sense, 0.0)
    return levels


# A stored bit counts from 0.8 VDD = 0.72 V of Q - QB in its own sense
@pytest.mark.parametrize("sense", [0.72, 0.720001])
def test_settled_just_inside(tmp_path, sense):
    write_leak(tmp_path, even(1e-9), settled_to(sense))
    leak_figures(tmp_path)


@pytest.mark.parametrize("bit", [0, 1])
def test_settled_just_past_voids(tmp_path, bit):
    levels = settled_to(0.72)
    levels["01"] = tuple(0.719999 if value == 0.72 and index // 2 == bit else value
                         for index, value in enumerate(levels["01"]))
    write_leak(tmp_path, even(1e-9), levels)
    with pytest.raises(PostError, match=f"pattern 01: Q{bit} has not settled to {bit}"):
        leak_figures(tmp_path)


def test_missing_file_voids(tmp_path):
    with pytest.raises(PostError, match=r"^leak\.txt: no such file$"):
        leak_figures(tmp_path)


def test_garbled_line_voids(tmp_path):
    write_leak(tmp_path, even(1e-9))
    path = tmp_path / "leak.txt"
    path.write_text(path.read_text().replace("01 0.9", "01 0.9x", 1))
    with pytest.raises(PostError, match=r"^leak\.txt:2: not a number in '01 0\.9x "):
        leak_figures(tmp_path)


def test_short_line_voids(tmp_path):
    write_leak(tmp_path, even(1e-9))
    path = tmp_path / "leak.txt"
    lines = path.read_text().splitlines()
    lines[2] = " ".join(lines[2].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match=r"^leak\.txt:3: 7 columns, expected 8$"):
        leak_figures(tmp_path)


# ----------------------------------------------------------------------
# Bench at ff_85 against single-device off currents
# ----------------------------------------------------------------------

# In hold the cut-off switches are on and X sits at the rail through MXU.
# A cell that stores 0 leaks through MUL, MNR and MAL (X to Q), each at
# Vgs = 0 and Vds = VDD, and one that stores 1 through the mirror devices
# of the same sizes. RBL and RWLB are both at the rail, so the read stack
# has no drop across it. MD leaks from X and is shared by the two cells.
OFF_DEVICES = """
XMUL  d s s s sky130_fd_pr__pfet_01v8 w=1.0  l=0.18
XMNR  d 0 0 0 sky130_fd_pr__nfet_01v8 w=1.0  l=0.18
XMAL  d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMD   d 0 0 0 sky130_fd_pr__nfet_01v8 w=2.0  l=0.15
"""

HAND = """PD12T off currents of single devices
{header}
{devices}
.control
set num_threads=1
{runs}
.endc
.end
"""


def sizes():
    text = (spice.ROOT / "cells/pd12t.spice").read_text()
    text += (spice.ROOT / "cells/pd12t_pair.spice").read_text()
    found = {}
    for name in ("XMUL", "XMNR", "XMAL", "XMD"):
        match = re.search(rf"^{name}\s.*\sw=(\S+)\s+l=(\S+)", text, re.M)
        found[name] = (match.group(1), match.group(2))
    return found


def off_currents(corner, folder):
    """Off current of each device alone, in A, with Vds = VDD."""
    found = sizes()
    devices = []
    for line in OFF_DEVICES.strip().splitlines():
        name = line.split()[0]
        w, l = found[name]
        body = re.sub(r"w=\S+\s+l=\S+", f"w={w} l={l}", line)
        if "pfet" in line:
            # gate, source and body at the rail, drain at 0
            devices.append(body.replace(" d ", f" d_{name} ").replace(" s s s ", f" s_{name} s_{name} s_{name} "))
            devices.append(f"V{name} s_{name} 0 {{vdd}}")
            devices.append(f"VD{name} d_{name} 0 0")
        else:
            devices.append(body.replace(" d ", f" d_{name} "))
            devices.append(f"V{name} d_{name} 0 {{vdd}}")

    runs = "op\n" + "\n".join(f"print abs(i(v{name}))" for name in found)
    deck = HAND.format(header=spice.header(corner), devices="\n".join(devices), runs=runs)
    output = spice.run(deck, folder, "off")

    currents = {}
    for name in found:
        match = re.search(rf"abs\(i\(v{name.lower()}\)\)\s*=\s*(\S+)", output)
        assert match, f"no off current of {name} in {folder}/off.out"
        currents[name] = float(match.group(1))
    return currents


def test_bench_against_off_currents_at_ff_85(tmp_path):
    spice.run_bench("leak", "ff_85", tmp_path / "bench")
    figures = leak_figures(tmp_path / "bench")

    off = off_currents("ff_85", tmp_path / "hand")
    hand = off["XMUL"] + off["XMNR"] + off["XMAL"] + 0.5 * off["XMD"]
    assert figures["i_hold_na"] == pytest.approx(1e9 * hand, rel=0.30)

    # the four patterns differ only by which side of each cell leaks
    spread = [figures[f"i_hold_na_{pattern}"] for pattern in LEVELS]
    assert max(spread) == pytest.approx(min(spread), rel=0.05)


def test_bench_settles_at_the_cold_slow_corner(tmp_path):
    spice.run_bench("leak", "ss_m40", tmp_path)
    assert 0 < leak_figures(tmp_path)["i_hold_na"] < 1.0


# ----------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------

def test_post_prints_and_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["leak"]) == 1
    assert "leak.txt" in capsys.readouterr().err

    write_leak(tmp_path, even(1e-9))
    assert post.main(["leak"]) == 0
    assert "i_hold_na = 0.5\n" in capsys.readouterr().out

# ======================================================================
# test_snm_noise.py   hold SNM by DC noise sources against the butterfly
# ======================================================================

import math
import re
import sys
from pathlib import Path

import pytest

from atitune import ROOT
from atitune.corners import VDD
from atitune.readers import PostError, read_columns
from atitune.snm import snm_figures

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

CELL = ROOT / "cells/pd12t.spice"

# Data kept at the lobe less this, lost at the lobe plus this
TOLERANCE = 5e-3

# The deck steps the noise by 0.5 mV
STEP = 0.5e-3

# Inverter gates fed through the noise sources, with the node each one
# sits on in pd12t and the node that replaces it. MR2 keeps QB.
GATES = {"XMUL": ("QB", "GL"), "XMNL": ("QB", "GL"),
         "XMUR": ("Q", "GR"), "XMNR": ("Q", "GR")}

PORTS = "RBL RWL RWLB WLA WLB WWL X Q QB VDD VSS".split()

# state: (column of the stored high node, column of the other) in its
# sweep file, whose columns are noise, Q, noise, QB
STATES = {"q1": (1, 3), "q0": (3, 1)}


class NoiseError(AssertionError):
    pass


# ----------------------------------------------------------------------
# Re-wired cell
# ----------------------------------------------------------------------

def noise_cell(text, name="pd12t_noise"):
    """pd12t with the gates of MUL and MNL on a new port GL and those of
    MUR and MNR on GR, placed after QB. Everything else is kept."""
    # continuation lines joined, so each device is one line
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    out, moved, header = [], set(), 0
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == "pd12t":
            if words[2:] != PORTS:
                raise NoiseError(f"pd12t ports are {' '.join(words[2:])}, "
                                 f"expected {' '.join(PORTS)}")
            ports = PORTS[:PORTS.index("QB") + 1] + ["GL", "GR"] + PORTS[PORTS.index("QB") + 1:]
            line = f".subckt {name} {' '.join(ports)}"
            header += 1
        elif words[:2] and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif words and words[0].upper() in GATES:
            device = words[0].upper()
            old, new = GATES[device]
            if device in moved or len(words) < 5 or words[2] != old:
                raise NoiseError(f"{words[0]}: gate is not {old} once, as expected")
            line = re.sub(rf"^(\s*\S+\s+\S+\s+){old}(?=\s)", rf"\g<1>{new}", line)
            moved.add(device)
        out.append(line)

    if header != 1:
        raise NoiseError("no single .subckt pd12t")
    if moved != set(GATES):
        raise NoiseError(f"inverter devices missing: {', '.join(sorted(set(GATES) - moved))}")
    return "\n".join(out) + "\n"


def widened(text, device, factor):
    """text with the width of one device scaled by factor."""
    pattern = rf"^({device}\s.*\bw=)(\S+)"
    if len(re.findall(pattern, text, flags=re.M)) != 1:
        raise NoiseError(f"{device}: no single device with a width")
    return re.sub(pattern, lambda m: f"{m.group(1)}{float(m.group(2)) * factor:g}", text,
                  flags=re.M)


# ----------------------------------------------------------------------
# Flip levels
# ----------------------------------------------------------------------

def flip(rows, state, vdd):
    """(kept, lost): the highest noise level at which the state is still
    held and the first at which it is gone, from the sweep rows."""
    high, low = STATES[state]
    levels = [row[0] for row in rows]
    margin = [row[high] - row[low] for row in rows]
    if margin[0] < 0.8 * vdd:
        raise NoiseError(f"{state}: the cell does not start in its stored state "
                         f"({margin[0]:.3f} V between the nodes)")
    lost = next((index for index, value in enumerate(margin) if value < 0), None)
    if lost is None:
        raise NoiseError(f"{state}: never flips up to {levels[-1]:.3f} V of noise")
    if any(value >= 0 for value in margin[lost:]) or margin[-1] > -0.8 * vdd:
        raise NoiseError(f"{state}: does not stay in the opposite state after the flip "
                         f"at {levels[lost]:.4f} V")
    return levels[lost - 1], levels[lost]


def noise_figures(folder, output, vdd):
    """{state: (kept, lost)} from the sweeps noise_q1.txt and
    noise_q0.txt, checked against the flip levels that the deck prints."""
    printed, flips = spice.figures(output), {}
    for state in STATES:
        name = f"noise_{state}.txt"
        rows = read_columns(Path(folder) / name, 4)
        if any(row[0] != row[2] for row in rows):
            raise NoiseError(f"{name}: the noise columns differ")
        levels = [row[0] for row in rows]
        if levels[0] != 0 or levels[-1] < vdd - STEP / 2:
            raise NoiseError(f"{name}: the sweep runs from {levels[0]} to {levels[-1]} V")
        if any(not 0 < b - a <= 1.01 * STEP for a, b in zip(levels, levels[1:])):
            raise NoiseError(f"{name}: the noise is not stepped by 0.5 mV")

        kept, lost = flip(rows, state, vdd)
        if f"flip_{state}" not in printed:
            raise NoiseError(f"the deck prints no flip_{state}")
        if not kept <= printed[f"flip_{state}"] <= lost:
            raise NoiseError(f"flip_{state} = {printed[f'flip_{state}']} lies outside "
                             f"the flip step {kept} to {lost} V of the data")
        flips[state] = (kept, lost)
    return flips


def run_both(corner, folder, cell_text):
    """Butterfly lobes of the snm bench and flip levels of the noise deck,
    both on cell_text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, rewired = folder / "pd12t.spice", folder / "pd12t_noise.spice"
    cell.write_text(cell_text)
    rewired.write_text(noise_cell(cell_text))

    spice.run_bench("snm", corner, folder / "snm", cells=[cell])
    lobes = snm_figures(folder / "snm")
    output = spice.run_bench("hand/noise_snm", corner, folder / "noise", cells=[rewired])
    return lobes, noise_figures(folder / "noise", output, VDD)


def judge(corner, lobes, flips):
    for state in STATES:
        kept, lost = flips[state]
        lobe = lobes[f"hold_snm_{state}"]
        print(f"{corner} stored {state[1]}: kept at {1e3 * kept:.1f} mV, "
              f"lost at {1e3 * lost:.1f} mV, lobe {1e3 * lobe:.1f} mV, "
              f"lost - lobe {1e3 * (lost - lobe):+.1f} mV, "
              f"hold_snm {1e3 * lobes['hold_snm']:.1f} mV")
    for state in STATES:
        kept, lost = flips[state]
        lobe = lobes[f"hold_snm_{state}"]
        assert kept >= lobe - TOLERANCE, f"{corner} {state}: lost below the lobe less 5 mV"
        assert lost <= lobe + TOLERANCE, f"{corner} {state}: kept past the lobe plus 5 mV"
    assert math.isclose(lobes["hold_snm"], min(lobes["hold_snm_q1"], lobes["hold_snm_q0"]))
    weaker = min(flips[state][1] for state in STATES)
    assert weaker == pytest.approx(lobes["hold_snm"], abs=TOLERANCE)


# ----------------------------------------------------------------------
# Re-wired cell
# ----------------------------------------------------------------------

def devices(text):
    return {line.split()[0].upper(): line.split()
            for line in text.splitlines() if line.strip().upper().startswith("XM")}


def test_noise_cell_moves_the_four_inverter_gates_only():
    original, rewired = devices(CELL.read_text()), devices(noise_cell(CELL.read_text()))
    assert original.keys() == rewired.keys()
    for name, words in original.items():
        if name in GATES:
            old, new = GATES[name]
            assert (words[2], rewired[name][2]) == (old, new)
            assert words[:2] + words[3:] == rewired[name][:2] + rewired[name][3:]
        else:
            assert words == rewired[name]
    assert rewired["XMR2"][2] == "QB"


def test_noise_cell_ports():
    text = noise_cell(CELL.read_text())
    assert ".subckt pd12t_noise RBL RWL RWLB WLA WLB WWL X Q QB GL GR VDD VSS" in text
    assert ".ends pd12t_noise" in text


def test_noise_cell_joins_continuation_lines():
    text = CELL.read_text().replace("XMNR   QB   Q    VSS", "XMNR   QB\n+ Q    VSS")
    assert devices(noise_cell(text))["XMNR"][2] == "GR"


@pytest.mark.parametrize("change, match", [
    (("XMNR   QB   Q ", "XMNR   QB   QB "), "XMNR"),
    (("XMUL ", "XMULX "), "XMUL"),
    ((" Q QB VDD VSS", " QB Q VDD VSS"), "ports"),
])
def test_noise_cell_refuses_an_unexpected_cell(change, match):
    with pytest.raises(NoiseError, match=match):
        noise_cell(CELL.read_text().replace(*change))


# ----------------------------------------------------------------------
# Flip levels from written sweeps
# ----------------------------------------------------------------------

def sweep(flip_at, stored, back=None):
    """Rows of an ideal sweep: the cell jumps to the opposite state at
    flip_at, and back again at back."""
    rows = []
    for k in range(1801):
        level = round(k * STEP, 6)
        held = level < flip_at or (back is not None and level >= back)
        high = held == (stored == 1)
        q, qb = (0.9, 0.0) if high else (0.0, 0.9)
        rows.append([level, q, level, qb])
    return rows


def write_sweep(folder, q1_flip, q0_flip, back=None, rows=None):
    for state, flip_at in (("q1", q1_flip), ("q0", q0_flip)):
        data = sweep(flip_at, int(state[1]), back)[:rows]
        lines = [" ".join(f"{value:.12e}" for value in row) for row in data]
        (Path(folder) / f"noise_{state}.txt").write_text("\n".join(lines) + "\n")


def test_flip_levels_of_a_written_sweep(tmp_path):
    write_sweep(tmp_path, 0.3, 0.25)
    flips = noise_figures(tmp_path, "flip_q1 = 0.29975\nflip_q0 = 0.24975\n", 0.9)
    assert flips["q1"] == pytest.approx((0.2995, 0.3))
    assert flips["q0"] == pytest.approx((0.2495, 0.25))


def test_a_state_that_never_flips_fails(tmp_path):
    write_sweep(tmp_path, 2.0, 0.25)
    with pytest.raises(NoiseError, match="q1: never flips"):
        noise_figures(tmp_path, "flip_q1 = 0.3\nflip_q0 = 0.24975\n", 0.9)


def test_a_state_that_flips_back_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.25, back=0.5)
    with pytest.raises(NoiseError, match="q1: does not stay"):
        noise_figures(tmp_path, "flip_q1 = 0.29975\nflip_q0 = 0.24975\n", 0.9)


def test_a_cell_that_starts_flipped_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.0)
    with pytest.raises(NoiseError, match="q0: the cell does not start"):
        noise_figures(tmp_path, "flip_q1 = 0.29975\nflip_q0 = 0.0\n", 0.9)


def test_a_run_that_prints_no_flip_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.25)
    with pytest.raises(NoiseError, match="no flip_q0"):
        noise_figures(tmp_path, "flip_q1 = 0.29975\n", 0.9)


def test_a_printed_flip_off_the_data_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.25)
    with pytest.raises(NoiseError, match="flip_q0"):
        noise_figures(tmp_path, "flip_q1 = 0.29975\nflip_q0 = 0.3\n", 0.9)


def test_a_short_sweep_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.25, rows=900)
    with pytest.raises(NoiseError, match="sweep runs"):
        noise_figures(tmp_path, "flip_q1 = 0.29975\nflip_q0 = 0.24975\n", 0.9)


def test_a_garbled_sweep_fails(tmp_path):
    write_sweep(tmp_path, 0.3, 0.25)
    path = tmp_path / "noise_q0.txt"
    lines = path.read_text().splitlines()
    lines[600] = lines[600].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PostError, match="noise_q0.txt:601"):
        noise_figures(tmp_path, "flip_q1 = 0.29975\nflip_q0 = 0.24975\n", 0.9)


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt_25", "fs_85"])
def test_noise_flip_at_the_butterfly_lobes(tmp_path, corner):
    lobes, flips = run_both(corner, tmp_path, CELL.read_text())
    judge(corner, lobes, flips)


def test_noise_flip_pairs_with_its_own_lobe_in_a_lopsided_cell(tmp_path):
    # The schematic cell is symmetric, so its two lobes are equal and
    # would not show the states paired with the wrong lobes. A wider MNL
    # lowers the trip of the left inverter and parts the lobes.
    text = widened(CELL.read_text(), "XMNL", 3.0)
    lobes, flips = run_both("tt_25", tmp_path, text)
    assert abs(lobes["hold_snm_q1"] - lobes["hold_snm_q0"]) > 4 * TOLERANCE
    judge("tt_25 MNL x3", lobes, flips)

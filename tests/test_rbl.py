# ======================================================================
# test_rbl.py   read bit line bench and its hand check
# ======================================================================

import sys
from pathlib import Path

import pytest

from atitune import ROOT
from atitune.rbl import RblError, bitline_capacitance, hand_droop, read_stack

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

AGREEMENT = 0.30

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
# Bench
# ----------------------------------------------------------------------

def run_rbl(corner, folder, netlist=None, change=None):
    """Run benches/rbl.sp standalone, on the committed cells or on a netlist."""
    title, _, body = (ROOT / "benches/rbl.sp").read_text().partition("\n")
    header = spice.header(corner, cells=spice.CELLS if netlist is None else [netlist])
    if change is not None:
        old, new = change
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


def test_missing_droop_fails_without_figures(tmp_path):
    # the selected cell's RWL is held at 0 V, while the RWL source still pulses
    with pytest.raises(spice.SpiceError):
        run_rbl("tt_25", tmp_path, change=("XC0  rbl rwl rwlb", "XC0  rbl 0   rwlb"))
    output = (tmp_path / "rbl.out").read_text()
    assert "error: RBL stays above" in output
    assert not spice.figures(output)

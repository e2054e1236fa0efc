# ======================================================================
# test_write_hand.py   write pull-down time against a hand estimate
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import spice  # noqa: E402

VDD = 0.9

# The hand estimate takes the pull-down in two steps. MD first discharges
# X from the rail to 10 % of it, with MAL still off because its source is
# high. MAL and MD then discharge Q from the rail to the trip of the right
# inverter, with QB still at 0. Each step is C dV / I, summed over the
# currents of an operating point at each level. The capacitances come
# from a 1 MHz AC run of the node at the rail, at the bias of its step.
# The kick that the WWL and WLA edges couple into X and Q is left out.
# The AC runs use KLU, because the imaginary part from the sparse solver
# moved by 10 % when an unconnected source was added to this deck.
HAND = """PD12T operating points of the write pull-down
{header}
.option klu
.param wwl_level = 0
.param wla_level = 0

XP rbl0 rwlb wla0 0 rbl1 rwlb 0 0 0 wwl x q0 qb0 q1 qb1 vdd vss pd12t_pair
VDD   vdd  0 {{vdd}}
VSS   vss  0 0
VRBL0 rbl0 0 0
VRBL1 rbl1 0 {{vdd}}
VRWLB rwlb 0 {{vdd}}
VWWL  wwl  0 {{wwl_level}}
VWLA  wla0 0 {{wla_level}}
VQ    q0   0 dc {{vdd}} ac 1
VQB   qb0  0 0
VX    xs   0 dc {{vdd}} ac 0
RX    xs   x  1e15
.nodeset v(q1)={{vdd}} v(qb1)=0

.control
set num_threads=1

* MD alone on X, with MAL off
alterparam wwl_level = {vdd}
reset
alter vq acmag = 0
alter vx acmag = 1
alter rx = 1e-3
ac lin 1 1e6 1e6
let c_x = imag(-i(vx))/(2*pi*1e6)
print c_x
dc vx 0 {vdd} {step}
let i_x = -i(vx)
wrdata x_current v(x) i_x

* MAL and MD in series on Q, X left to the foot
alterparam wla_level = {vdd}
reset
alter rx = 1e15
ac lin 1 1e6 1e6
let c_q = imag(-i(vq))/(2*pi*1e6)
print c_q
dc vq 0 {vdd} {step}
let i_q = -i(vq)
wrdata q_current v(q0) i_q
.endc
.end
"""


def fall_time(folder, name, capacitance, start, stop):
    """Time for a current table to discharge capacitance from start to stop."""
    data = np.loadtxt(Path(folder) / f"{name}")
    volts, amps = data[:, 1], data[:, 3]
    inside = (volts >= stop - 1e-9) & (volts <= start + 1e-9)
    volts, amps = volts[inside], amps[inside]
    assert len(volts) >= 10, f"{name}: too few points between {stop} V and {start} V"
    assert (amps > 0).all(), f"{name}: the pull-down does not sink current everywhere"
    return capacitance * np.sum(np.diff(volts) * (1 / amps[1:] + 1 / amps[:-1]) / 2)


def hand_pull(corner, folder, v_trip, vdd=VDD):
    step = 0.01
    deck = HAND.format(header=spice.header(corner, vdd), vdd=vdd, step=step)
    output = spice.run(deck, folder, "hand")
    values = spice.figures(output)
    c_q, c_x = values["c_q"], values["c_x"]
    t_x = fall_time(folder, "x_current", c_x, vdd, 0.1 * vdd)
    t_q = fall_time(folder, "q_current", c_q, vdd, v_trip)
    return c_q, c_x, t_x, t_q


@pytest.mark.parametrize("corner", ["tt_25", "sf_m40"])
def test_pull_down_time(tmp_path, corner):
    output = spice.run_bench("hand/pulldown", corner, tmp_path / "bench")
    values = spice.figures(output)
    v_trip, t_pull = values["v_trip"], 1e-9 * values["t_pull_ns"]

    c_q, c_x, t_x, t_q = hand_pull(corner, tmp_path / "hand", v_trip)
    print(f"{corner}: C_Q {1e15*c_q:.2f} fF, C_X {1e15*c_x:.2f} fF, trip {v_trip:.3f} V, "
          f"X {1e12*t_x:.0f} ps + Q {1e12*t_q:.0f} ps against {1e12*t_pull:.0f} ps simulated")

    # loose on purpose, but a factor of 2 or a missing step falls outside
    assert t_x + t_q == pytest.approx(t_pull, rel=0.30)
    assert 0.2 * VDD < v_trip < 0.8 * VDD

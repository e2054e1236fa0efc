# ======================================================================
# hand.py   hand equations of the PD12T write, read and hold
# ======================================================================

import math
from dataclasses import dataclass

import numpy as np

from atitune import fits
from atitune.corners import PARAMS, VDD

GRID_STEPS = 37            # 25 mV between table points
BISECTIONS = 40
DONE       = 0.8           # resolved when |Q - QB| reaches this share of VDD
X_CLOSE    = 0.05          # X recharged when within this of the rail, V


# ----------------------------------------------------------------------
# Devices of one sizing at one corner
# ----------------------------------------------------------------------

class Cell:
    """Currents and capacitances of one sizing at one corner."""

    def __init__(self, sizing, corner, table=None):
        self.sizing = sizing
        self.corner = corner
        self.table = table if table is not None else fits.load()

    def current(self, group, vgs, vds, vsb=0.0):
        """|Id| in A of the group's device; negative biases are clamped to 0."""
        device = self.sizing[group]
        clamp = lambda value: np.clip(np.asarray(value, float), 0.0, None)
        return self.table.current(device.model, self.corner, device.w, device.l,
                                  np.minimum(clamp(vgs), fits.V_MAX),
                                  np.minimum(clamp(vds), fits.V_MAX),
                                  np.minimum(clamp(vsb), fits.VSB_MAX))

    def capacitance(self, group, kind):
        device = self.sizing[group]
        return self.table.capacitance(device.model, self.corner, device.w, device.l, kind)

    def leakage(self, group, kind):
        device = self.sizing[group]
        return self.table.leakage(device.model, self.corner, device.w, device.l, kind)

    def gate(self, group):
        """Switching gate load in F, the mean of the on and off values."""
        return 0.5 * (self.capacitance(group, "cg_on") + self.capacitance(group, "cg_off"))

    # node capacitances
    def storage_drains(self):
        """Drains on Q or QB, with the pull-up's source node behind the switches, in F."""
        return (2 * self.capacitance("pullup", "cd") + self.capacitance("pulldown", "cd")
                + self.capacitance("access", "cd") + 2 * self.capacitance("cutoff", "cd"))

    def c_storage(self):
        """Q while it switches, in F.

        The drains, the gates of the other inverter, the half of the own
        pull-up channel that couples to the node, and the access gate.
        """
        return (self.storage_drains() + self.gate("pullup") + self.gate("pulldown")
                + self.gate("access") + 0.5 * self.capacitance("pullup", "cg_on"))

    def c_q_write(self):
        """Q from the rail while it is written to 0, with MNR, MUL and MAL on, in F."""
        return (self.storage_drains() + self.capacitance("pulldown", "cg_on")
                + self.capacitance("pullup", "cg_off") + self.capacitance("access", "cg_on")
                + 0.5 * self.capacitance("pullup", "cg_on"))

    def c_qb_regen(self):
        """QB while it rises from 0 behind a written Q, in F.

        MUR is on with its source node held near the rail by MPR1, MUL is
        on under the QB gate, and MNL and MR2 are off.
        """
        return (self.capacitance("pullup", "cd") + self.capacitance("pulldown", "cd")
                + self.capacitance("access", "cd") + 1.5 * self.capacitance("pullup", "cg_on")
                + self.capacitance("pulldown", "cg_off") + self.capacitance("read2", "cg_off"))

    def c_x(self):
        """X of the pair: four access sources and the two foot drains, in F."""
        return (4 * self.capacitance("access", "cd") + self.capacitance("foot_down", "cd")
                + self.capacitance("foot_up", "cd"))

    # signed currents from node a to node b
    def nmos(self, group, gate, a, b):
        a, b = np.asarray(a, float), np.asarray(b, float)
        high, low = np.maximum(a, b), np.minimum(a, b)
        magnitude = self.current(group, gate - low, high - low, low)
        return np.where(a >= b, magnitude, -magnitude)

    def pmos_up(self, group, gate, source, out):
        """PMOS current from source down to out, with the n-well at VDD."""
        return self.current(group, source - gate, source - out, VDD - source)


def pull_up_stack(cell, switch_gates, gate, out):
    """Current in A from VDD through the parallel cut-off switches and the pull-up.

    switch_gates holds the gate levels of the switches that are present
    (one or two); the node between the switches and the pull-up is solved
    by bisection on equal currents.
    """
    gate, out = np.broadcast_arrays(np.asarray(gate, float), np.asarray(out, float))
    low, high = out.copy(), np.full_like(out, VDD)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        supply = sum(cell.pmos_up("cutoff", level, VDD, middle) for level in switch_gates)
        load = cell.pmos_up("pullup", gate, middle, out)
        more = supply > load
        low = np.where(more, middle, low)
        high = np.where(more, high, middle)
    middle = 0.5 * (low + high)
    return cell.pmos_up("pullup", gate, middle, out)


def foot_stack(cell, level, wla, q):
    """Current in A from Q through MAL and MD to ground, and the level of X."""
    q = np.asarray(q, float)
    low, high = np.zeros_like(q), q.copy()
    for _ in range(BISECTIONS):
        x = 0.5 * (low + high)
        into = cell.nmos("access", wla, q, x)
        out = cell.current("foot_down", level, x) - cell.current("foot_up", VDD - level, VDD - x)
        more = into > out
        low = np.where(more, x, low)
        high = np.where(more, high, x)
    x = 0.5 * (low + high)
    return cell.nmos("access", wla, q, x), x


def integrate_fall(capacitance, volts, amps):
    """Time in s for a node of capacitance to move through volts at amps."""
    if np.any(amps <= 0):
        return math.inf
    return float(capacitance * np.sum(np.abs(np.diff(volts)) * 0.5 * (1 / amps[1:] + 1 / amps[:-1])))


# ----------------------------------------------------------------------
# Write pull-down
# ----------------------------------------------------------------------

def trip_point(cell, wwl):
    """Switching point in V of the right inverter while WWL is at wwl and WLB low."""
    low, high = 0.0, VDD
    for _ in range(BISECTIONS):
        v = 0.5 * (low + high)
        up = pull_up_stack(cell, (0.0, wwl), v, v)
        down = cell.current("pulldown", v, v)
        if up > down:
            low = v
        else:
            high = v
    return 0.5 * (low + high)


def pull_down(cell, level=VDD, points=91):
    """Write 0 pull-down: time in s for MAL and MD to take Q below the trip.

    X is discharged first by MD alone from the rail to 10 % of it, because
    MAL only conducts once its source has fallen. Q is then discharged by
    MAL and MD in series from the rail to the right inverter's trip, while
    the left pull-up leaks through MPL2 (WWL at level) against it. Each
    step is C dV / I summed over the voltage.
    """
    v_trip = trip_point(cell, level)

    x = np.linspace(VDD, 0.1 * VDD, points)
    i_x = cell.current("foot_down", level, x) - cell.current("foot_up", VDD - level, VDD - x)
    t_x = integrate_fall(cell.c_x(), x, i_x)

    q = np.linspace(VDD, v_trip, points)
    i_q, _ = foot_stack(cell, level, VDD, q)
    i_q = i_q - pull_up_stack(cell, (VDD, level), 0.0, q)
    t_q = integrate_fall(cell.c_q_write(), q, i_q)
    return {"v_trip": v_trip, "t_x": t_x, "t_q": t_q, "t_pull": t_x + t_q}


# ----------------------------------------------------------------------
# Transient of Q, QB and X
# ----------------------------------------------------------------------

class Tables:
    """Node currents of one cell on a voltage grid, for the time steps."""

    def __init__(self, cell):
        self.cell = cell
        self.volts = np.linspace(0.0, VDD, GRID_STEPS)
        self.cache = {}

    def lookup(self, name, build, a, b):
        table = self.cache.get(name)
        if table is None:
            first, second = np.meshgrid(self.volts, self.volts, indexing="ij")
            table = self.cache[name] = build(first, second)
        return bilinear(self.volts, table, a, b)

    def up(self, wla, wwl, gate, out):
        """Left or right pull-up current into the storage node."""
        gates = tuple(sorted((wla, wwl)))
        return self.lookup(("up",) + gates,
                           lambda g, o: pull_up_stack(self.cell, gates, g, o), gate, out)

    def down(self, gate, out):
        return self.lookup("down", lambda g, o: self.cell.current("pulldown", g, o), gate, out)

    def access(self, wla, q, x):
        return self.lookup(("access", wla),
                           lambda a, b: self.cell.nmos("access", wla, a, b), q, x)

    def foot(self, wwl, x):
        """MXU less MD current into X."""
        table = self.cache.get(("foot", wwl))
        if table is None:
            table = self.cache[("foot", wwl)] = (
                self.cell.current("foot_up", VDD - wwl, VDD - self.volts)
                - self.cell.current("foot_down", wwl, self.volts))
        return float(np.interp(x, self.volts, table))


def bilinear(grid, table, a, b):
    step = grid[1] - grid[0]
    ia = min(max(int((a - grid[0]) / step), 0), len(grid) - 2)
    ib = min(max(int((b - grid[0]) / step), 0), len(grid) - 2)
    fa = min(max((a - grid[ia]) / step, 0.0), 1.0)
    fb = min(max((b - grid[ib]) / step, 0.0), 1.0)
    return float((1 - fa) * (1 - fb) * table[ia, ib] + fa * (1 - fb) * table[ia + 1, ib]
                 + (1 - fa) * fb * table[ia, ib + 1] + fa * fb * table[ia + 1, ib + 1])


@dataclass
class Trace:
    time: np.ndarray
    q: np.ndarray
    qb: np.ndarray
    x: np.ndarray


def transient(cell, lines, q, qb, x, t_end, tables=None, step_max=20e-12):
    """Q and QB of one cell and X of its pair over time, by explicit steps.

    lines(t) gives (WLA, WWL) at time t, with WLB low. Each step moves no
    node by more than 1 % of VDD. The mate's access devices are off and
    are left out of X.
    """
    tables = tables or Tables(cell)
    c_q = cell.c_storage()
    c_qb = cell.c_qb_regen()
    c_x = cell.c_x()
    times, qs, qbs, xs = [0.0], [q], [qb], [x]
    t = 0.0
    while t < t_end:
        wla, wwl = lines(t)
        through = tables.access(wla, q, x)
        i_q = tables.up(wla, wwl, qb, q) - tables.down(qb, q) - through
        i_qb = tables.up(0.0, wwl, q, qb) - tables.down(q, qb)
        i_x = through + tables.foot(wwl, x)
        rate = max(abs(i_q) / c_q, abs(i_qb) / c_qb, abs(i_x) / c_x, 1.0)
        step = min(step_max, 0.01 * VDD / rate, t_end - t)
        edge = next_edge(lines, t, step)
        step = max(min(step, edge - t), 1e-15)
        q = min(max(q + step * i_q / c_q, 0.0), VDD)
        qb = min(max(qb + step * i_qb / c_qb, 0.0), VDD)
        x = min(max(x + step * i_x / c_x, 0.0), VDD)
        t += step
        times.append(t), qs.append(q), qbs.append(qb), xs.append(x)
    return Trace(np.array(times), np.array(qs), np.array(qbs), np.array(xs))


def next_edge(lines, t, step):
    """The first change of the lines within (t, t + step], or t + step."""
    if lines(t) == lines(t + step):
        return t + step
    low, high = t, t + step
    for _ in range(30):
        middle = 0.5 * (low + high)
        if lines(middle) == lines(t):
            low = middle
        else:
            high = middle
    return high


def write_lines(level, t_wp=PARAMS["t_wp"], t_cyc=PARAMS["t_cyc"], repulse=True):
    """WLA and WWL of a write 0 from t = 0, with the column pulsed again every t_cyc."""
    def lines(t):
        if t < t_wp:
            return (VDD, level)
        if repulse and (t % t_cyc) < t_wp:
            return (VDD, 0.0)
        return (0.0, 0.0)
    return lines


# ----------------------------------------------------------------------
# Write regeneration and race
# ----------------------------------------------------------------------

def regeneration(cell, level=VDD, repulse=True, tables=None):
    """Write 0 from a stored 1 at a WWL level, through t_res after WWL falls.

    Returns the time in s from the WWL rise to the last moment that
    QB - Q rose through 0.8 VDD (inf when it never stays there), QB and Q
    when WWL falls, and whether the latch holds the new data from t_res
    after the fall for half a cycle, as the timed write margin requires.
    """
    t_wp, t_res, t_cyc = PARAMS["t_wp"], PARAMS["t_res"], PARAMS["t_cyc"]
    t_end = t_wp + t_res + t_cyc / 2
    trace = transient(cell, write_lines(level, repulse=repulse), VDD, 0.0, VDD, t_end, tables)
    difference = trace.qb - trace.q
    done = difference >= DONE * VDD
    fall = np.searchsorted(trace.time, t_wp)
    judged = trace.time >= t_wp + t_res
    resolved = bool(done[judged].all())
    if done[-1]:
        start = np.flatnonzero(~done)
        t_regen = float(trace.time[start[-1] + 1]) if len(start) else 0.0
    else:
        t_regen = math.inf
    return {"t_regen": t_regen, "resolved": resolved,
            "qb_at_fall": float(trace.qb[fall]), "q_at_fall": float(trace.q[fall]),
            "trace": trace}


def write_margin(cell, steps=7, repulse=True):
    """VDD less the lowest WWL level that writes, as the wm bench bisects it, in V."""
    tables = Tables(cell)
    if not regeneration(cell, VDD, repulse, tables)["resolved"]:
        return 0.0
    low, high = 0.0, VDD
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if regeneration(cell, middle, repulse, tables)["resolved"]:
            high = middle
        else:
            low = middle
    return VDD - high


# ----------------------------------------------------------------------
# X recharge and half-select dip
# ----------------------------------------------------------------------

def recharge(cell, x_start=0.0, points=91):
    """Time in s for MXU to lift X from x_start to within 50 mV of the rail."""
    x = np.linspace(x_start, VDD - X_CLOSE, points)
    return integrate_fall(cell.c_x(), x, cell.current("foot_up", VDD, VDD - x))


def x_after(cell, gap, x_start=0.0, points=200):
    """Level of X in V after MXU has charged it for gap seconds."""
    x = np.linspace(x_start, VDD - 1e-3, points)
    amps = cell.current("foot_up", VDD, VDD - x)
    times = np.concatenate(([0.0], np.cumsum(cell.c_x() * np.diff(x)
                                             * 0.5 * (1 / amps[1:] + 1 / amps[:-1]))))
    return float(np.interp(gap, times, x))


def conductance(cell, group, step=0.01):
    """Small-signal channel conductance in S of a fully on device."""
    return float(cell.current(group, VDD, step)) / step


def half_select_dip(cell, x_start=None, tables=None):
    """Dip in V of a column half-selected stored 1, the larger of two causes.

    Sharing: X starts at x_start, by default where MXU has taken it in the
    gap t_cyc - t_wp after a write of the row, and Q shares its charge with
    X through MAL over t_wp while MUL restores it through MPL2 and MXU
    recharges X. Edge: when WLA falls, its overlap with the drain of MAL
    couples Q down. Its overlap with the drain of MPL1 kicks the pull-up
    source node, and that kick reaches Q in the ratio of the conductance
    of MUL to that of MUL and the two cut-off switches, which hold the
    node to the rail.
    """
    if x_start is None:
        x_start = x_after(cell, PARAMS["t_cyc"] - PARAMS["t_wp"])
    trace = transient(cell, lambda t: (VDD, 0.0), VDD, 0.0, x_start, PARAMS["t_wp"], tables,
                      step_max=2e-12)
    sharing = float(VDD - trace.q.min())
    share = conductance(cell, "pullup") / (conductance(cell, "pullup")
                                           + 2 * conductance(cell, "cutoff"))
    coupling = cell.capacitance("access", "cgd") + share * cell.capacitance("cutoff", "cgd")
    edge = VDD * coupling / (cell.c_storage() + coupling)
    return {"dip": max(sharing, edge), "sharing": sharing, "edge": edge, "x_start": x_start}


# ----------------------------------------------------------------------
# Read and hold
# ----------------------------------------------------------------------

def read_current(cell, rbl=VDD):
    """Current in A of MR1 and MR2 in series, RBL at rbl and RWLB at 0."""
    rbl = np.asarray(rbl, float)
    low, high = np.zeros_like(rbl), rbl.copy()
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        upper = cell.current("read1", VDD - middle, rbl - middle, middle)
        lower = cell.current("read2", VDD, middle)
        more = upper > lower
        low = np.where(more, middle, low)
        high = np.where(more, high, middle)
    middle = 0.5 * (low + high)
    return cell.current("read2", VDD, middle)


def droop_time(cell, c_bitline, droop=0.1, points=41):
    """Time in s for the read stack to pull c_bitline (F) droop volts below VDD."""
    rbl = np.linspace(VDD, VDD - droop, points)
    total = c_bitline + cell.capacitance("read1", "cd")
    return integrate_fall(total, rbl, read_current(cell, rbl))


def hold_leakage(cell):
    """Hold current in A per cell, from the off currents and junctions.

    The stored 0 side has its pull-up off under the full rail through the
    conducting cut-off switches and its access device off between X at the
    rail and the 0. The stored 1 side has its pull-down off. The pair
    shares MD, which is off with X at the rail. The off currents are the
    measured ones of the fit table, each with its drain junction. Six more
    n-type junctions sit under the rail with no channel current: both
    sides of the other access device and both sides of MR1 and MR2.
    """
    def off(group):
        return cell.leakage(group, "ioff")

    def junction(group):
        return cell.leakage(group, "junction")

    parts = {
        "pullup":    off("pullup"),
        "pulldown":  off("pulldown"),
        "access":    off("access") + 2 * junction("access"),
        "foot_down": 0.5 * off("foot_down"),
        "read":      2 * junction("read1") + 2 * junction("read2"),
    }
    return sum(parts.values()), parts

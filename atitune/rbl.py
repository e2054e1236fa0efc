# ======================================================================
# rbl.py   hand checks of the read bit line bench
# ======================================================================

import math
import re
import subprocess
from pathlib import Path

from atitune import ROOT
from atitune.corners import CORNERS, LIBRARY, SPINIT, VDD

BENCH = ROOT / "benches/rbl.sp"

CELLS = 16
DROOP = 0.1

# mid-point of the 100 mV droop, so current and capacitance stand for the whole window
RBL_LEVEL = VDD - DROOP / 2

AC_FREQUENCY = 1e6

SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?", re.I)
OUTPUT = re.compile(r"^(\w+) = (\S+)$", re.M)


class RblError(ValueError):
    pass


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------

def net_of(node):
    """The net of a node, upper case: RBL for RBL and for its pieces RBL__*."""
    return node.upper().split("__")[0]


def on_net(node, net):
    """True for the net itself and for its pieces NET__*."""
    return net_of(node) == net


def number(text, name, element):
    match = VALUE.fullmatch(text)
    if not match:
        raise RblError(f"{name}: {element} has an unreadable value {text!r}")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def elements(text, name):
    """Element lines as fields, with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RblError(f"{name}: continuation before any statement")
            lines[-1] += " " + line[1:]
        elif line[0].isalpha() or line.startswith("."):
            lines.append(line)
        else:
            raise RblError(f"{name}: cannot read {line!r}")
    if not lines:
        raise RblError(f"{name}: empty netlist")
    return [line.split() for line in lines if not line.startswith(".")]


def couplings(text, net, name="netlist"):
    """Capacitance in F from net and its pieces to each other net, for one cell.

    A capacitor between two pieces of the same net carries no charge when
    the net moves and is left out.
    """
    found = {}
    for fields in elements(text, name):
        if fields[0][0].upper() != "C":
            continue
        if len(fields) != 4:
            raise RblError(f"{name}: {fields[0]} is not 'name node node value'")
        value = number(fields[3], name, fields[0])
        first, second = net_of(fields[1]), net_of(fields[2])
        if (first == net) != (second == net):
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + value
    if not found:
        raise RblError(f"{name}: no capacitor on {net}")
    return found


def bitline_capacitance(text, name="netlist"):
    """Capacitance in F from RBL and its pieces to every other net, for one cell.

    Coupling capacitors count in full.
    """
    return sum(couplings(text, "RBL", name).values())


def transistors(text, name="netlist"):
    """The kit fets as dicts: element, nets (drain, gate, source, bulk), model and params."""
    devices = []
    for fields in elements(text, name):
        if fields[0][0].upper() != "X" or len(fields) < 6 or not re.search(r"[np]fet", fields[5]):
            continue
        params = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise RblError(f"{name}: {fields[0]} has a parameter {field!r} without a value")
            params[key.lower()] = number(value, name, fields[0])
        if "w" not in params or "l" not in params:
            raise RblError(f"{name}: {fields[0]} has no w or l")
        devices.append({"element": fields[0], "nets": tuple(net_of(node) for node in fields[1:5]),
                        "model": fields[5], "params": params})
    return devices


def on_channel(devices, net, kind="nfet"):
    """The devices of one kind with a drain or source on net."""
    return [device for device in devices
            if kind in device["model"] and net in (device["nets"][0], device["nets"][2])]


def read_stack(text, name="netlist"):
    """(MR1, MR2) as parameter dicts: the nfets with a channel terminal on RBL and on RWLB.

    MR1's ad and pd are those of its terminal on RBL.
    """
    devices = transistors(text, name)
    found = {}
    for net in ("RBL", "RWLB"):
        found[net] = on_channel(devices, net)
        if len(found[net]) != 1:
            raise RblError(f"{name}: {len(found[net])} nfets on {net}, expected one")
    stack = []
    for net in ("RBL", "RWLB"):
        device = found[net][0]
        stack.append(dict(device["params"], on_drain=device["nets"][0] == net,
                          element=device["element"]))
    mr1, mr2 = stack
    area, perimeter = ("ad", "pd") if mr1["on_drain"] else ("as", "ps")
    if area not in mr1 or perimeter not in mr1:
        raise RblError(f"{name}: {mr1['element']} has no {area} or {perimeter} on RBL")
    mr1["area"], mr1["perimeter"] = mr1[area], mr1[perimeter]
    return mr1, mr2


def read_netlist(netlist):
    netlist = Path(netlist)
    try:
        return netlist.read_text()
    except OSError as error:
        raise RblError(f"{netlist}: cannot be read ({error.strerror})") from None


def precharge_size(bench=BENCH):
    """(w, l) in um of the bench's precharge device XPRE."""
    match = re.search(r"^XPRE\s.*\bw=(\S+)\s+l=(\S+)", Path(bench).read_text(), re.M | re.I)
    if not match:
        raise RblError(f"{Path(bench).name}: no XPRE with w and l")
    return float(match.group(1)), float(match.group(2))


def bench_param(key, bench=BENCH):
    """Value of a .param of the bench, in SI units."""
    match = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)\s*$", Path(bench).read_text(), re.M | re.I)
    if not match:
        raise RblError(f"{Path(bench).name}: no .param {key}")
    return number(match.group(1), Path(bench).name, key)


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def run_deck(text, folder, name, keys=()):
    """Run one deck in folder and return its 'key = value' lines; each of keys must be there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)

    # the kit's start-up file selects the HSPICE compatibility mode
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise RblError(f"ngspice failed on {folder / name}.sp:\n{output[-2000:]}")
    return values_of(output, f"{folder / name}.out", keys)


def values_of(output, name, keys=()):
    values = {}
    for key, value in OUTPUT.findall(output):
        try:
            values[key] = float(value)
        except ValueError:
            raise RblError(f"{name}: {key} is not a number ({value!r})") from None
    for key in keys:
        if key not in values:
            raise RblError(f"{name}: no {key}")
    return values


def instance(device, nodes, tag):
    """Instance line of an extracted device, its nets mapped to the deck's nodes."""
    missing = [net for net in device["nets"] if net not in nodes]
    if missing:
        raise RblError(f"{device['element']}: no node for {', '.join(missing)} in this deck")
    terminals = " ".join(nodes[net] for net in device["nets"])
    params = " ".join(f"{key}={value!r}" for key, value in device["params"].items())
    return f"X{tag}_{device['element']} {terminals} {device['model']} {params}"


def header(corner, title):
    process, temp = CORNERS[corner]
    return f"{title}\n.lib {LIBRARY} {process}\n.temp {temp}\n.option gmin=1e-15\n"


# ----------------------------------------------------------------------
# Stack current and drain capacitances
# ----------------------------------------------------------------------

DECK = """PD12T read stack current and RBL drain capacitances
.lib {library} {process}
.temp {temp}
.option gmin=1e-15
.param vdd={vdd}

* stack reading a 0, with RWLB at 0 V
VRBL rbl 0 {rbl}
VON  on  0 {{vdd}}
XMR1 rbl on rs 0 sky130_fd_pr__nfet_01v8 w={mr1[w]} l={mr1[l]}
XMR2 rs  on 0  0 sky130_fd_pr__nfet_01v8 w={mr2[w]} l={mr2[l]}

* drains on RBL of an unselected MR1 and of the precharge device, both off
VD1  d1 0 {rbl} ac 1
XD1  d1 0  0  0  sky130_fd_pr__nfet_01v8 w={mr1[w]} l={mr1[l]} ad={mr1[area]} pd={mr1[perimeter]}
VD2  d2 0 {rbl} ac 1
XD2  d2 on on on sky130_fd_pr__pfet_01v8 w={pre[0]} l={pre[1]}

.control
set num_threads=1
set numdgt=6
op
let i_read = -i(vrbl)
echo "i_read = $&i_read"
ac lin 1 {frequency} {frequency}
let c_mr1 = abs(imag(i(vd1)))/(2*pi*{frequency})
let c_pre = abs(imag(i(vd2)))/(2*pi*{frequency})
echo "c_mr1 = $&c_mr1"
echo "c_pre = $&c_pre"
.endc
.end
"""


def simulate(mr1, mr2, corner, folder, precharge):
    """Read current in A and the drain capacitances in F of MR1 and the precharge device."""
    process, temp = CORNERS[corner]
    text = DECK.format(library=LIBRARY, process=process, temp=temp, vdd=VDD, rbl=RBL_LEVEL,
                       mr1=mr1, mr2=mr2, pre=precharge, frequency=AC_FREQUENCY)
    values = run_deck(text, folder, "stack")
    for key in ("i_read", "c_mr1", "c_pre"):
        if not values.get(key, 0) > 0:
            raise RblError(f"{Path(folder) / 'stack.out'}: no positive {key}")
    return values["i_read"], values["c_mr1"], values["c_pre"]


def hand_droop(netlist, corner, folder, bench=BENCH):
    """Hand time in s for a 100 mV droop of RBL with CELLS cells, and its parts.

    The MR1 drain takes its junction from the netlist's ad and pd. Every
    MR1 is counted off, although the selected one is on.
    """
    text = read_netlist(netlist)
    name = Path(netlist).name
    c_wire = bitline_capacitance(text, name)
    mr1, mr2 = read_stack(text, name)
    i_read, c_mr1, c_pre = simulate(mr1, mr2, corner, folder, precharge_size(bench))

    c_rbl = CELLS * (c_wire + c_mr1) + c_pre
    return {"c_wire": c_wire, "c_mr1": c_mr1, "c_pre": c_pre, "c_rbl": c_rbl,
            "i_read": i_read, "t_hand": c_rbl * DROOP / i_read}


# ----------------------------------------------------------------------
# Arithmetic on swept capacitances and currents
# ----------------------------------------------------------------------

def grid_check(xs, ys, name):
    if len(xs) != len(ys) or len(xs) < 2:
        raise RblError(f"{name}: {len(xs)} levels against {len(ys)} values, at least 2 needed")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise RblError(f"{name}: levels do not rise")


def integral(xs, ys, low, high, name="sweep"):
    """Integral of ys, linear between the levels xs, from low to high (either order)."""
    grid_check(xs, ys, name)
    sign = 1.0
    if high < low:
        low, high, sign = high, low, -1.0
    slack = 1e-9 * (xs[-1] - xs[0])
    if low < xs[0] - slack or high > xs[-1] + slack:
        raise RblError(f"{name}: {low:.4g} to {high:.4g} is outside {xs[0]:.4g} to {xs[-1]:.4g}")
    total = 0.0
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        a, b = max(x0, low), min(x1, high)
        if b > a:
            slope = (y1 - y0) / (x1 - x0)
            total += (b - a) * (y0 + slope * ((a + b) / 2 - x0))
    return sign * total


def level_for_charge(xs, cs, start, charge, name="sweep"):
    """Level x at which the integral of cs from start reaches charge, cs > 0."""
    grid_check(xs, cs, name)
    if any(c <= 0 for c in cs):
        raise RblError(f"{name}: a capacitance is not positive")
    if charge < 0:
        raise RblError(f"{name}: negative charge {charge:.4g}")
    if not xs[0] <= start <= xs[-1]:
        raise RblError(f"{name}: start {start:.4g} is outside {xs[0]:.4g} to {xs[-1]:.4g}")
    x, left = start, charge
    for x0, x1, c0, c1 in zip(xs, xs[1:], cs, cs[1:]):
        if x1 <= x:
            continue
        slope = (c1 - c0) / (x1 - x0)
        here = c0 + slope * (x - x0)
        piece = (x1 - x) * (here + c1) / 2
        if piece >= left:
            # solve here*d + slope*d^2/2 = left for the step d
            if abs(slope) < 1e-30:
                return x + left / here
            return x + (math.sqrt(here * here + 2 * slope * left) - here) / slope
        left -= piece
        x = x1
    if left <= 1e-12 * charge:
        return x
    raise RblError(f"{name}: charge {charge:.4g} is not reached by {xs[-1]:.4g}")


def level_after_time(xs, cs, currents, start, time, name="sweep"):
    """Level of a node that charges from start for time, with capacitance cs and current
    currents into it at the levels xs.

    ln(current) and the capacitance are linear between the levels, so a
    step from x0 with current i0 falling as exp(-k (x - x0)) takes
    c (exp(k d) - 1) / (i0 k).
    """
    grid_check(xs, cs, name)
    grid_check(xs, currents, name)
    if any(c <= 0 for c in cs):
        raise RblError(f"{name}: a capacitance is not positive")
    if time < 0:
        raise RblError(f"{name}: negative time {time:.4g}")
    if not xs[0] <= start <= xs[-1]:
        raise RblError(f"{name}: start {start:.4g} is outside {xs[0]:.4g} to {xs[-1]:.4g}")
    # the node stops below the first level whose current is not positive
    stop = next((k for k, i in enumerate(currents) if not i > 0), len(xs))
    if stop == 0 or start > xs[stop - 1]:
        raise RblError(f"{name}: no positive current above {start:.4g}, the node does not charge")
    xs, cs, currents = xs[:stop], cs[:stop], currents[:stop]
    if time == 0:
        return start
    x, left = start, time
    for x0, x1, c0, c1, i0, i1 in zip(xs, xs[1:], cs, cs[1:], currents, currents[1:]):
        if x1 <= x:
            continue
        k = math.log(i0 / i1) / (x1 - x0)
        current = i0 * math.exp(-k * (x - x0))
        c = (c0 + c1) / 2
        if abs(k) * (x1 - x) < 1e-9:
            need = c * (x1 - x) / current
            if need >= left:
                return x + left * current / c
        else:
            need = c * math.expm1(k * (x1 - x)) / (current * k)
            if need >= left:
                return x + math.log1p(left * current * k / c) / k
        left -= need
        x = x1
    if left <= 1e-12 * time:
        return x
    raise RblError(f"{name}: the node does not charge for {time:.4g} s within {xs[-1]:.4g}")


# ----------------------------------------------------------------------
# Read of a 1: RBL moved by the RWL edge, RS and the off rows
# ----------------------------------------------------------------------

# Sweeps of the selected stack in the read of a 1, RBL at the rail and
# QB and RWLB at 0 V: RWL from 0 V to the rail with RS at its hold level
# (B), and RS up from its hold level with RWL at VDD/2 (A) and at the
# rail (C).
GATE_STEPS   = 36
RS_STEP      = 0.01
RS_SPAN_HALF = 0.25
RS_SPAN_FULL = 0.55


def gate_levels():
    return [VDD * k / GATE_STEPS for k in range(GATE_STEPS)] + [VDD]


def rs_offsets(span):
    return [RS_STEP * k for k in range(round(span / RS_STEP) + 1)]


def read1_deck(corner, stack, off_mr1, precharge):
    f = AC_FREQUENCY
    line = {"RBL": "rbl", "RWL": "rwl", "RS": "rs", "QB": "0", "RWLB": "0", "VSS": "0"}
    hold = {"RBL": "rblh", "RWL": "0", "RS": "rsh", "QB": "0", "RWLB": "0", "VSS": "0"}
    off = {"RBL": "d1", "RWL": "0", "RS": "0", "VSS": "0"}
    lines = [header(corner, "PD12T read of a 1: selected stack, off MR1 and precharge drain"),
             "* selected stack on its own sources",
             f"VRBL rbl 0 {VDD}", "VRWL rwl 0 0", "VRS rs 0 0"]
    lines += [instance(device, line, "L") for device in stack]
    lines += ["* the same stack before the read, RS floating", f"VRBLH rblh 0 {VDD}"]
    lines += [instance(device, hold, "H") for device in stack]
    lines += ["* the drains on RBL of an unselected MR1 and of the precharge device, both off",
              f"VD1 d1 0 {VDD} ac 1", instance(off_mr1, off, "D"),
              f"VD2 d2 0 {VDD} ac 1", f"VON on 0 {VDD}",
              f"XD2 d2 on on on sky130_fd_pr__pfet_01v8 w={precharge[0]} l={precharge[1]}",
              ".control", "set num_threads=1", "set numdgt=7", "op",
              "let v_hold = v(rsh)", "let i_off = -i(vd1)",
              'echo "v_hold = $&v_hold"', 'echo "i_off = $&i_off"',
              # a vector lives in its analysis' plot, a variable outlives it
              'set v_hold = "$&v_hold"',
              f"ac lin 1 {f} {f}",
              f"let c_mr1 = imag(-i(vd1))/(2*pi*{f})", f"let c_pre = imag(-i(vd2))/(2*pi*{f})",
              'echo "c_mr1 = $&c_mr1"', 'echo "c_pre = $&c_pre"',
              "* B: RWL swept with AC, RS at its hold level",
              "alter vrs dc = $v_hold", "alter vrwl acmag = 1"]
    for k, gate in enumerate(gate_levels()):
        lines += [f"alter vrwl dc = {gate:.6f}", f"ac lin 1 {f} {f}",
                  f"let x = imag(i(vrs))/(2*pi*{f})", f"let y = imag(i(vrbl))/(2*pi*{f})",
                  f'echo "b_rs_{k} = $&x"', f'echo "b_rbl_{k} = $&y"']
    lines += ["alter vrwl acmag = 0", "alter vrs acmag = 1"]
    for part, gate, span in (("a", VDD / 2, RS_SPAN_HALF), ("c", VDD, RS_SPAN_FULL)):
        lines += [f"* {part.upper()}: RS swept with AC, RWL at {gate:.4f} V",
                  f"alter vrwl dc = {gate:.6f}"]
        for k, offset in enumerate(rs_offsets(span)):
            lines += [f"let v = $v_hold + {offset:.4f}", "alter vrs dc = $&v"]
            if part == "c":
                lines += ["op", "let x = i(vrs)", f'echo "c_i_{k} = $&x"']
            lines += [f"ac lin 1 {f} {f}",
                      f"let x = imag(-i(vrs))/(2*pi*{f})", f"let y = imag(i(vrbl))/(2*pi*{f})",
                      f'echo "{part}_rs_{k} = $&x"', f'echo "{part}_rbl_{k} = $&y"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read1_keys():
    keys = ["v_hold", "i_off", "c_mr1", "c_pre"]
    keys += [f"b_{node}_{k}" for k in range(GATE_STEPS + 1) for node in ("rs", "rbl")]
    for part, span in (("a", RS_SPAN_HALF), ("c", RS_SPAN_FULL)):
        keys += [f"{part}_{node}_{k}" for k in range(len(rs_offsets(span)))
                 for node in ("rs", "rbl")]
    keys += [f"c_i_{k}" for k in range(len(rs_offsets(RS_SPAN_FULL)))]
    return keys


def read1_terms(values, wires, window, t_edge, rows=CELLS - 1):
    """Hand droop of RBL in V while a 1 is read, and its terms, from the swept values.

    The window runs from RWL at 50 % for window s. RBL and the selected RS
    form one node once MR1 conducts, whose charge moves only by the
    leakage of the rows off. With RBL held, that node gives charge to its
    other neighbours as
      - rwl_wire: RWL rises from VDD/2 to VDD through RBL's wire to RWL,
      - rwl_mr1: the same edge through MR1 (sweep B) and RS's wire to RWL,
        with RS floating: from v_start (RWL at 50 %) to v_after (RWL at
        the rail), both of the same charge as RS at its hold level,
      - rs: RS charges through MR1 from v_after to v_end, for the window
        less the half edge that RWL takes to reach the rail (sweep C),
        and its rise pushes charge into MR1's gate and bulk, MR2 and the
        wires off RBL,
      - leak: the rows off over the window,
    each over C_RBL. A positive term is a fall of RBL.

    wires: couplings in F by net, of RS and of RBL in one cell.
    """
    if window < t_edge / 2:
        raise RblError(f"window {window:.4g} s is shorter than half the edge {t_edge:.4g} s")
    time = window - t_edge / 2
    gates = gate_levels()
    half, full = rs_offsets(RS_SPAN_HALF), rs_offsets(RS_SPAN_FULL)
    v_hold = values["v_hold"]
    rs_half = [v_hold + x for x in half]
    rs_full = [v_hold + x for x in full]
    c_rs_wire = sum(wires["RS"].values())
    c_rs_rwl = wires["RS"].get("RWL", 0.0)
    c_rs_rbl = wires["RS"].get("RBL", 0.0)
    c_rbl_rwl = wires["RBL"].get("RWL", 0.0)

    # RS floating, charge from the RWL edge
    to_rs = [values[f"b_rs_{k}"] + c_rs_rwl for k in range(len(gates))]
    self_half = [values[f"a_rs_{k}"] + c_rs_wire for k in range(len(half))]
    self_full = [values[f"c_rs_{k}"] + c_rs_wire for k in range(len(full))]
    v_start = level_for_charge(rs_half, self_half, v_hold,
                               integral(gates, to_rs, 0, VDD / 2, "RWL to RS"), "RS at RWL 50 %")
    v_after = level_for_charge(rs_full, self_full, v_hold,
                               integral(gates, to_rs, 0, VDD, "RWL to RS"), "RS at RWL high")
    currents = [values[f"c_i_{k}"] for k in range(len(full))]
    v_end = level_after_time(rs_full, self_full, currents, v_after, time, "RS through MR1")

    # charge that RBL and RS together give to their other neighbours, RBL held
    to_both = [values[f"b_rs_{k}"] + values[f"b_rbl_{k}"] for k in range(len(gates))]
    out_half = [values[f"a_rs_{k}"] - values[f"a_rbl_{k}"] + c_rs_wire - c_rs_rbl
                for k in range(len(half))]
    out_full = [values[f"c_rs_{k}"] - values[f"c_rbl_{k}"] + c_rs_wire - c_rs_rbl
                for k in range(len(full))]
    q_wire = -c_rbl_rwl * VDD / 2
    q_edge = (-integral(gates, to_both, VDD / 2, VDD, "RWL to RBL and RS")
              - c_rs_rwl * VDD / 2
              - integral(rs_half, out_half, v_hold, v_start, "RS at RWL 50 %")
              + integral(rs_full, out_full, v_hold, v_after, "RS at RWL high"))
    q_rs = integral(rs_full, out_full, v_after, v_end, "RS at RWL high")
    q_leak = rows * values["i_off"] * window

    c_rbl = CELLS * (sum(wires["RBL"].values()) + values["c_mr1"]) + values["c_pre"]
    terms = {"leak": q_leak / c_rbl, "rwl_wire": q_wire / c_rbl, "rwl_mr1": q_edge / c_rbl,
             "rs": q_rs / c_rbl}
    return {"droop": sum(terms.values()), "terms": terms, "c_rbl": c_rbl,
            "i_off": values["i_off"], "v_hold": v_hold, "v_start": v_start,
            "v_after": v_after, "v_end": v_end, "time": time}


def hand_read1(netlist, corner, folder, window, bench=BENCH):
    """Hand droop in V of RBL over window s from RWL at 50 % while a 1 is read, and its terms."""
    text = read_netlist(netlist)
    name = Path(netlist).name
    devices = transistors(text, name)
    stack = [device for device in devices if "RS" in device["nets"]]
    mr1 = on_channel(devices, "RBL")
    if len(stack) != 2 or len(mr1) != 1 or mr1[0] not in stack:
        raise RblError(f"{name}: expected MR1 and MR2 on RS, found "
                       f"{', '.join(device['element'] for device in stack) or 'none'}")
    wires = {"RS": couplings(text, "RS", name), "RBL": couplings(text, "RBL", name)}
    deck = read1_deck(corner, stack, mr1[0], precharge_size(bench))
    values = run_deck(deck, folder, "read1", read1_keys())
    return read1_terms(values, wires, window, bench_param("tedge", bench))


# ----------------------------------------------------------------------
# RWLB edge onto a stored-1 QB
# ----------------------------------------------------------------------

# After the edge (state B): the selected cell stores 0 (QB at the rail),
# RWL and the write lines are at 0 V, X, PL and PR at the rail, and RWLB
# and RS have fallen to 0 V. RBL is at the rail and moves only through
# RBL's wire to QB, a bound of which is printed.
STATE_B = {"QB": VDD, "Q": 0.0, "RBL": VDD, "RWL": 0.0, "RWLB": 0.0, "RS": 0.0,
           "WLA": 0.0, "WLB": 0.0, "WWL": 0.0, "X": VDD, "VDD": VDD, "VSS": 0.0,
           "PL": VDD, "PR": VDD}

EDGE_STEPS    = 36
RS_FALL_STEPS = 36
DIP_FIRST     = 0.001
DIP_STEP      = 0.01
DIP_STEPS     = 20


def edge_levels():
    return [VDD * k / EDGE_STEPS for k in range(EDGE_STEPS)] + [VDD]


def dip_levels():
    """Depths of QB below the rail. The first is 1 mV rather than 0 V: with
    PR and QB both at the rail MUR's drain and source are undecided, and in
    the dip QB is MUR's drain."""
    return [DIP_FIRST] + [DIP_STEP * k for k in range(1, DIP_STEPS + 1)]


def disturb_devices(devices, name="netlist"):
    """(MR1 and MR2, the devices on QB, MUR and its supply pfets) of the extracted cell."""
    stack = [device for device in devices if "RS" in device["nets"]]
    mr2 = on_channel(devices, "RWLB")
    if len(stack) != 2 or len(mr2) != 1 or mr2[0] not in stack or mr2[0]["nets"][1] != "QB":
        raise RblError(f"{name}: expected MR1 and MR2 on RS with MR2's gate on QB")
    mur = on_channel(devices, "QB", "pfet")
    if len(mur) != 1:
        raise RblError(f"{name}: {len(mur)} pfets on QB, expected one")
    drain, _, source, _ = mur[0]["nets"]
    supply_net = source if drain == "QB" else drain
    supply = [device for device in on_channel(devices, supply_net, "pfet") if device is not mur[0]]
    if not supply:
        raise RblError(f"{name}: no pfet feeds {supply_net}")
    on_qb = [device for device in devices if "QB" in device["nets"]]
    return stack, on_qb, mur + supply, supply_net


def disturb_deck(corner, stack, on_qb, restore, supply_net):
    f = AC_FREQUENCY
    mr2 = next(device for device in stack if "RWLB" in device["nets"])
    hold = {"RBL": "hi", "RWL": "0", "RS": "rsh", "QB": "hi", "RWLB": "hi", "VSS": "0"}
    line = {"RS": "rs", "QB": "qb", "RWLB": "rwlb", "VSS": "0"}
    after = {net: f"b_{net.lower()}" for net in STATE_B}
    kept = {"QB": "qbr", supply_net: "prr", "Q": "0", "WLB": "0", "WLA": "0", "WWL": "0",
            "VDD": "hi", "VSS": "0"}
    lines = [header(corner, "PD12T RWLB edge onto a stored-1 QB"),
             f"VHI hi 0 {VDD}",
             "* before the edge: RS floating between MR1 off and MR2 with QB and RWLB at the rail"]
    lines += [instance(device, hold, "H") for device in stack]
    lines += ["* MR2 on its own sources", f"VQB qb 0 {VDD}", f"VRS rs 0 {VDD}",
              f"VRWLB rwlb 0 {VDD}", instance(mr2, line, "L"),
              "* every device on QB after the edge, AC on QB"]
    lines += [f"VB_{net} {node} 0 {STATE_B[net]}" + (" ac 1" if net == "QB" else "")
              for net, node in after.items()]
    lines += [instance(device, after, "B") for device in on_qb]
    lines += [f"* MUR and the pfets that feed {supply_net}, {supply_net} floating",
              f"VQBR qbr 0 {VDD}"]
    lines += [instance(device, kept, "R") for device in restore]
    lines += [".control", "set num_threads=1", "set numdgt=7", "op",
              "let v_rs0 = v(rsh)", 'echo "v_rs0 = $&v_rs0"', 'set v_rs0 = "$&v_rs0"',
              "* restore current into QB and the capacitance on QB, QB below the rail"]
    for k, dip in enumerate(dip_levels()):
        lines += [f"alter vqbr dc = {VDD - dip:.4f}", f"alter vb_qb dc = {VDD - dip:.4f}", "op",
                  "let x = i(vqbr)", f'echo "i_r_{k} = $&x"',
                  f"ac lin 1 {f} {f}", f"let x = imag(-i(vb_qb))/(2*pi*{f})",
                  f'echo "c_qb_{k} = $&x"']
    lines += ["* MR2 before the edge: gate to RS",
              "alter vrs dc = $v_rs0", "alter vrs acmag = 1", f"ac lin 1 {f} {f}",
              f"let x = imag(i(vqb))/(2*pi*{f})", 'echo "off_gd = $&x"',
              "* D: RWLB swept with AC, RS at its level before the edge",
              "alter vrs acmag = 0", "alter vrwlb acmag = 1"]
    for k, level in enumerate(edge_levels()):
        lines += [f"alter vrwlb dc = {level:.6f}", f"ac lin 1 {f} {f}",
                  f"let x = imag(i(vqb))/(2*pi*{f})", f'echo "d_{k} = $&x"']
    lines += ["* E: RS swept with AC, RWLB at 0 V",
              "alter vrwlb acmag = 0", "alter vrwlb dc = 0", "alter vrs acmag = 1"]
    for k in range(RS_FALL_STEPS + 1):
        lines += [f"let v = $v_rs0 * {k / RS_FALL_STEPS:.6f}", "alter vrs dc = $&v",
                  f"ac lin 1 {f} {f}", f"let x = imag(i(vqb))/(2*pi*{f})", f'echo "e_{k} = $&x"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def disturb_keys():
    return (["v_rs0", "off_gd"] + [f"i_r_{k}" for k in range(DIP_STEPS + 1)]
            + [f"c_qb_{k}" for k in range(DIP_STEPS + 1)]
            + [f"d_{k}" for k in range(EDGE_STEPS + 1)]
            + [f"e_{k}" for k in range(RS_FALL_STEPS + 1)])


def disturb_terms(values, wires, t_edge):
    """Hand dip of QB in V as RWLB falls, and its terms, from the swept values.

    QB floats over the edge. It takes the charge that the falling RWLB
    pushes through its wire to QB and through MR2: first RWLB falls with
    RS held at its level before the edge (sweep D), then RS follows it to
    0 V (sweep E). Of MR2's share, the overlap is its gate capacitance to
    source and drain before the edge, and the rest comes from its channel.
    The charge spreads over QB's wires and the devices on QB after the
    edge, whose capacitance is taken along the dip. The restore by MUR is
    neglected; its current at the dip over one edge time is returned as
    restore.
    """
    v_rs0 = values["v_rs0"]
    if not v_rs0 > 0:
        raise RblError(f"RS before the edge at {v_rs0:.4g} V, not above 0 V")
    edges = edge_levels()
    falls = [v_rs0 * k / RS_FALL_STEPS for k in range(RS_FALL_STEPS + 1)]
    q_d = integral(edges, [values[f"d_{k}"] for k in range(len(edges))], 0, VDD, "RWLB to QB")
    q_e = integral(falls, [values[f"e_{k}"] for k in range(len(falls))], 0, v_rs0, "RS to QB")
    q_overlap = values[f"d_{EDGE_STEPS}"] * VDD + values["off_gd"] * v_rs0
    q_wire = wires.get("RWLB", 0.0) * VDD
    terms = {"wire": q_wire, "overlap": q_overlap, "channel": q_d + q_e - q_overlap}

    # the first depth stands for the rail
    dips = [0.0] + dip_levels()[1:]
    c_wire = sum(wires.values())
    c_dev = [values[f"c_qb_{k}"] for k in range(len(dips))]
    dip = level_for_charge(dips, [c_wire + c for c in c_dev], 0.0, sum(terms.values()), "QB")
    c_qb = sum(terms.values()) / dip if dip > 0 else c_wire + c_dev[0]
    i_restore = interpolate(dip_levels(), [values[f"i_r_{k}"] for k in range(len(dips))],
                            max(dip, DIP_FIRST))
    return {"dip": dip, "terms": {key: q / c_qb for key, q in terms.items()},
            "c_qb": c_qb, "c_wire": c_wire, "c_dev": c_qb - c_wire, "v_rs0": v_rs0,
            "i_restore": i_restore, "restore": i_restore * t_edge / c_qb,
            "rbl_bound": wires.get("RBL", 0.0) * VDD / c_qb}


def interpolate(xs, ys, x):
    grid_check(xs, ys, "table")
    if not xs[0] <= x <= xs[-1]:
        raise RblError(f"table: {x:.4g} is outside {xs[0]:.4g} to {xs[-1]:.4g}")
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def hand_disturb(netlist, corner, folder, bench=BENCH):
    """Hand dip in V of a stored-1 QB as the column's RWLB falls, and its terms."""
    text = read_netlist(netlist)
    name = Path(netlist).name
    stack, on_qb, restore, supply_net = disturb_devices(transistors(text, name), name)
    deck = disturb_deck(corner, stack, on_qb, restore, supply_net)
    values = run_deck(deck, folder, "disturb", disturb_keys())
    return disturb_terms(values, couplings(text, "QB", name), bench_param("tedge", bench))

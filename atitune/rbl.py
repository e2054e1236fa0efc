# ======================================================================
# rbl.py   hand check of the read bit line droop
# ======================================================================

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

def on_net(node, net):
    """True for the net itself and for its pieces NET__*."""
    node = node.upper()
    return node == net or node.startswith(net + "__")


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


def bitline_capacitance(text, name="netlist"):
    """Capacitance in F from RBL and its pieces to every other net, for one cell.

    Coupling capacitors count in full. A capacitor between two pieces of
    RBL carries no charge during the droop and is left out.
    """
    total, found = 0.0, False
    for fields in elements(text, name):
        if fields[0][0].upper() != "C":
            continue
        if len(fields) != 4:
            raise RblError(f"{name}: {fields[0]} is not 'name node node value'")
        value = number(fields[3], name, fields[0])
        if on_net(fields[1], "RBL") != on_net(fields[2], "RBL"):
            total += value
            found = True
    if not found:
        raise RblError(f"{name}: no capacitor on RBL")
    return total


def read_stack(text, name="netlist"):
    """(MR1, MR2) as parameter dicts: the nfets with a channel terminal on RBL and on RWLB.

    MR1's ad and pd are those of its terminal on RBL.
    """
    found = {"RBL": [], "RWLB": []}
    for fields in elements(text, name):
        if fields[0][0].upper() != "X" or len(fields) < 6 or "nfet" not in fields[5]:
            continue
        params = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            if not equals:
                raise RblError(f"{name}: {fields[0]} has a parameter {field!r} without a value")
            params[key.lower()] = number(value, name, fields[0])
        if "w" not in params or "l" not in params:
            raise RblError(f"{name}: {fields[0]} has no w or l")
        drain, source = fields[1], fields[3]
        for net, devices in found.items():
            if on_net(drain, net) or on_net(source, net):
                devices.append(dict(params, on_drain=on_net(drain, net), element=fields[0]))

    for net, devices in found.items():
        if len(devices) != 1:
            raise RblError(f"{name}: {len(devices)} nfets on {net}, expected one")
    mr1, mr2 = found["RBL"][0], found["RWLB"][0]
    area, perimeter = ("ad", "pd") if mr1["on_drain"] else ("as", "ps")
    if area not in mr1 or perimeter not in mr1:
        raise RblError(f"{name}: {mr1['element']} has no {area} or {perimeter} on RBL")
    mr1["area"], mr1["perimeter"] = mr1[area], mr1[perimeter]
    return mr1, mr2


def precharge_size(bench=BENCH):
    """(w, l) in um of the bench's precharge device XPRE."""
    match = re.search(r"^XPRE\s.*\bw=(\S+)\s+l=(\S+)", Path(bench).read_text(), re.M | re.I)
    if not match:
        raise RblError(f"{Path(bench).name}: no XPRE with w and l")
    return float(match.group(1)), float(match.group(2))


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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stack.sp").write_text(DECK.format(
        library=LIBRARY, process=process, temp=temp, vdd=VDD, rbl=RBL_LEVEL,
        mr1=mr1, mr2=mr2, pre=precharge, frequency=AC_FREQUENCY))

    # the kit's start-up file selects the HSPICE compatibility mode
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    result = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "stack.out").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise RblError(f"ngspice failed on {folder / 'stack.sp'}:\n{output[-2000:]}")

    values = {key: float(value) for key, value in OUTPUT.findall(output)}
    for key in ("i_read", "c_mr1", "c_pre"):
        if not values.get(key, 0) > 0:
            raise RblError(f"{folder / 'stack.out'}: no positive {key}")
    return values["i_read"], values["c_mr1"], values["c_pre"]


def hand_droop(netlist, corner, folder, bench=BENCH):
    """Hand time in s for a 100 mV droop of RBL with CELLS cells, and its parts.

    The MR1 drain takes its junction from the netlist's ad and pd. Every
    MR1 is counted off, although the selected one is on.
    """
    netlist = Path(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise RblError(f"{netlist}: cannot be read ({error.strerror})") from None
    c_wire = bitline_capacitance(text, netlist.name)
    mr1, mr2 = read_stack(text, netlist.name)
    i_read, c_mr1, c_pre = simulate(mr1, mr2, corner, folder, precharge_size(bench))

    c_rbl = CELLS * (c_wire + c_mr1) + c_pre
    return {"c_wire": c_wire, "c_mr1": c_mr1, "c_pre": c_pre, "c_rbl": c_rbl,
            "i_read": i_read, "t_hand": c_rbl * DROOP / i_read}

# ======================================================================
# halfsel.py   disturbance of half-selected cells during writes
# ======================================================================

import bisect
from dataclasses import dataclass
from pathlib import Path

from atitune.readers import PostError, read_columns, read_keys, settled_level

ROWS    = 3
COLUMNS = 2
RUNS    = ("00", "01", "10", "11")         # write polarity, then narrow window

# Vectors of each wrdata file after the time column
LINES = ("wwl0", "wwl1", "wwl2", "wla0", "wlb0", "wla1", "wlb1")
NODES = ("x0", "x1", "x2") + tuple(f"{name}{row}{column}" for row in range(ROWS)
                                   for column in range(COLUMNS) for name in ("q", "qb"))
VECTORS = LINES + NODES


@dataclass
class VictimCycle:
    """One half-select of one cell in one cycle of one run."""
    run: str
    row: int
    column: int
    cycle: int
    kind: str              # "row" or "column"
    x_start: float         # X of the row where the half-select starts, V
    excursion: float       # largest move of Q or QB from the held level, V
    held: int              # data at the start of the cycle, 1, 0 or None
    kept: int              # data at its end, 1, 0 or None

    @property
    def flipped(self):
        return self.kept is None or self.kept != self.held

    @property
    def write(self):
        return int(self.run[0])

    @property
    def narrow(self):
        return int(self.run[1])


def data(q, qb, vdd):
    """1 or 0 when Q - QB is at least 0.8 VDD either way, else None."""
    done = settled_level(vdd)
    if q - qb >= done:
        return 1
    if qb - q >= done:
        return 0
    return None


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

class Wave:
    """The vectors of one transient, on one time scale."""

    def __init__(self, path, t_end):
        rows = read_columns(path, 1 + len(VECTORS))
        self.name = Path(path).name
        self.time = [row[0] for row in rows]
        if self.time[0] != 0:
            raise PostError(f"{self.name}: starts at {self.time[0]:g} s, not 0")
        for number, (a, b) in enumerate(zip(self.time, self.time[1:]), 2):
            if b <= a:
                raise PostError(f"{self.name}:{number}: time {b:g} s does not follow "
                                f"{a:g} s")
        if self.time[-1] < t_end * (1 - 1e-9):
            raise PostError(f"{self.name}: ends at {self.time[-1]:g} s, before the end "
                            f"of the sequence at {t_end:g} s")
        self.vectors = {name: [row[index] for row in rows]
                        for index, name in enumerate(VECTORS, 1)}

    def at(self, name, t):
        values = self.vectors[name]
        index = bisect.bisect_left(self.time, t)
        if index == 0:
            return values[0]
        if index >= len(self.time):
            return values[-1]
        t0, t1 = self.time[index - 1], self.time[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    def span(self, start, stop):
        """Indices of the samples from start to stop."""
        return range(bisect.bisect_left(self.time, start),
                     bisect.bisect_right(self.time, stop))

    def rise(self, name, level, start, stop):
        """First time in [start, stop] at which a line reaches level, or None."""
        values = self.vectors[name]
        for index in self.span(start, stop):
            if values[index] >= level:
                if index == 0 or self.time[index] <= start:
                    return self.time[index]
                t0, t1 = self.time[index - 1], self.time[index]
                v0, v1 = values[index - 1], values[index]
                return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        return None

    def fall(self, name, level, start, stop):
        """Last time in [start, stop] at which a line is at or above level, or None."""
        values = self.vectors[name]
        last = None
        for index in self.span(start, stop):
            if values[index] >= level:
                last = self.time[index]
        return last


# ----------------------------------------------------------------------
# Victim cycles of one run
# ----------------------------------------------------------------------

def victim_cycles(wave, run, vdd, first, cycle, t_res, cycles):
    """Every half-select of the run, with the cells that it disturbs.

    A cycle runs from first + (k - 1) cycle for one cycle. A cell whose
    WWL and one of whose column lines pulse in the cycle is written, and
    is a victim again from t_res after its WWL falls. A cell with only
    its WWL is row half-selected, and one with only a column line is
    column half-selected."""
    half = vdd / 2
    starts = [first + k * cycle for k in range(cycles + 1)]
    written_until = {}
    found = []
    held = {}
    for number in range(1, cycles + 1):
        start, stop = starts[number - 1], starts[number]
        rows = {row: wave.rise(f"wwl{row}", half, start, stop) for row in range(ROWS)}
        columns = {}
        for column in range(COLUMNS):
            edges = [wave.rise(f"{line}{column}", half, start, stop) for line in ("wla", "wlb")]
            edges = [edge for edge in edges if edge is not None]
            columns[column] = min(edges) if edges else None

        for row in range(ROWS):
            for column in range(COLUMNS):
                if rows[row] is not None and columns[column] is not None:
                    fall = wave.fall(f"wwl{row}", half, start, stop)
                    written_until[(row, column)] = fall + t_res
                    continue
                if rows[row] is None and columns[column] is None:
                    continue
                if written_until.get((row, column), 0) > start:
                    continue
                kind = "row" if columns[column] is None else "column"
                edge = rows[row] if kind == "row" else columns[column]
                if (row, column) not in held:
                    check_settled(wave, row, column, vdd, start)
                    held[(row, column)] = (wave.at(f"q{row}{column}", start),
                                           wave.at(f"qb{row}{column}", start))
                found.append(measure(wave, run, row, column, number, kind, edge,
                                     start, stop, vdd, held[(row, column)]))
    return found


def check_settled(wave, row, column, vdd, start):
    """A victim must hold one data at 0.8 VDD from 0 to its first half-select."""
    q, qb = wave.vectors[f"q{row}{column}"], wave.vectors[f"qb{row}{column}"]
    held = None
    for index in wave.span(0, start):
        value = data(q[index], qb[index], vdd)
        if value is None or (held is not None and value != held):
            raise PostError(f"{wave.name}: the victim in row {row}, column {column} is not "
                            f"settled before its first half-select (Q = {q[index]:g} V, "
                            f"QB = {qb[index]:g} V at {wave.time[index]:g} s)")
        held = value


def measure(wave, run, row, column, number, kind, edge, start, stop, vdd, levels):
    """Excursion from the levels held before the first half-select, and
    the data at the start and the end of the cycle."""
    q_name, qb_name = f"q{row}{column}", f"qb{row}{column}"
    q_held, qb_held = levels
    q, qb = wave.vectors[q_name], wave.vectors[qb_name]
    excursion = max((max(abs(q[index] - q_held), abs(qb[index] - qb_held))
                     for index in wave.span(start, stop)), default=0.0)
    q_end, qb_end = wave.at(q_name, stop), wave.at(qb_name, stop)
    excursion = max(excursion, abs(q_end - q_held), abs(qb_end - qb_held))
    return VictimCycle(run=run, row=row, column=column, cycle=number, kind=kind,
                       x_start=wave.at(f"x{row}", edge), excursion=excursion,
                       held=data(wave.at(q_name, start), wave.at(qb_name, start), vdd),
                       kept=data(q_end, qb_end, vdd))


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def worst(found):
    """The victim cycle of the largest excursion; the first of equals."""
    return max(found, key=lambda entry: entry.excursion)


def read_times(folder):
    """Rail, start of cycle 1, cycle, t_res and end of the sequence."""
    return read_keys(Path(folder) / "halfsel_times.txt", ("vdd", "first", "cycle", "res", "end"))


def halfsel_records(folder):
    folder = Path(folder)
    times = read_times(folder)
    vdd, first, cycle = times["vdd"], times["first"], times["cycle"]
    if vdd <= 0 or cycle <= 0:
        raise PostError(f"halfsel_times.txt: rail {vdd:g} V and cycle {cycle:g} s")
    cycles = round((times["end"] - first) / cycle)
    if cycles < 1 or abs(first + cycles * cycle - times["end"]) > 1e-3 * cycle:
        raise PostError(f"halfsel_times.txt: the end {times['end']:g} s is not a whole "
                        f"number of cycles after {first:g} s")

    found = []
    for run in RUNS:
        wave = Wave(folder / f"halfsel_{run}", times["end"])
        entries = victim_cycles(wave, run, vdd, first, cycle, times["res"], cycles)
        if not entries:
            raise PostError(f"halfsel_{run}: no cell is half-selected in any cycle")
        found += entries
    return found


def halfsel_figures(folder):
    found = halfsel_records(folder)
    top = worst(found)
    figures = {
        "disturb": top.excursion,
        "flips": sum(entry.flipped for entry in found),
        "victim_cycles": len(found),
        "worst_write": top.write,
        "worst_narrow": top.narrow,
        "worst_row": top.row,
        "worst_column": top.column,
        "worst_cycle": top.cycle,
        "worst_column_kind": int(top.kind == "column"),
        "worst_x_start": top.x_start,
    }
    for run in RUNS:
        figures[f"disturb_{run}"] = max(entry.excursion for entry in found if entry.run == run)
    for entry in found:
        figures[f"x_start_{entry.run}_r{entry.row}c{entry.column}_{entry.cycle}"] = entry.x_start
    return figures

# ======================================================================
# evaluate.py   figures of many sizings from kept ngspice processes
# ======================================================================

import csv
import hashlib
import inspect
import json
import multiprocessing
import queue
import re
import subprocess
import sys
import time
import tomllib
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from atitune import ROOT, netlist
from atitune import sizing as sizes
from atitune.corners import CORNERS, LIBRARY, PARAMS, SPINIT, VDD, limit
from atitune.halfsel import halfsel_figures
from atitune.leak import leak_figures
from atitune.readers import PostError
from atitune.retention import retention_figures, retention_short_figures
from atitune.snm import snm_figures
from atitune.wm import wm_figures

BENCH_DIR = ROOT / "benches"
SIGNOFF_CONFIG = ROOT / "signoff/pd12t.toml"

# Placeholder temperature of a session's deck, set by alterparam for
# every unit
DECK_TEMP = 27


class EvaluateError(ValueError):
    pass


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    deck: str
    script: str
    cell: str
    post: object
    required: tuple


BENCHES = {
    "wm":              Bench("wm.sp", "wm.ngs", "pd12t_pair", wm_figures,
                             ("write_margin", "fails_at_vdd")),
    "wm_short":        Bench("wm.sp", "wm_short.ngs", "pd12t_pair", None,
                             ("write_decision", "write_decision_vdd", "t_resolve_ns")),
    "leak":            Bench("leak.sp", "leak.ngs", "pd12t_pair", leak_figures, ()),
    "snm":             Bench("snm.sp", "snm.ngs", "pd12t", snm_figures, ()),
    "retention":       Bench("retention.sp", "retention.ngs", "pd12t", retention_figures, ()),
    "retention_short": Bench("retention.sp", "retention_short.ngs", "pd12t",
                             retention_short_figures, ()),
    "halfsel":         Bench("halfsel.sp", "halfsel.ngs", "pd12t_pair", halfsel_figures, ()),
    "rbl":             Bench("rbl.sp", "rbl.ngs", "pd12t", None,
                             ("t_droop_ns", "read1_droop_mv", "read_disturb_mv")),
}

FULL  = ("wm", "leak", "snm", "retention", "halfsel", "rbl")
SHORT = {"wm": "wm_short", "retention": "retention_short"}

# Sections of the combined library: the _mm ones switch mismatch on
SAMPLED = "_mm"


def section(corner, seed):
    process = CORNERS[corner][0]
    return process + SAMPLED if seed else process


def body_of(bench):
    """The deck without its title, control block and .end, with the
    project path filled in as signoff does."""
    text = (BENCH_DIR / BENCHES[bench].deck).read_text()
    _, _, text = text.partition("\n")
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n", "", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    if re.search(r"(?mi)^\.(control|endc)\b", text):
        raise EvaluateError(f"benches/{BENCHES[bench].deck}: unmatched .control block")
    return text.replace("$ROOT", str(ROOT))


def spice_options():
    with open(SIGNOFF_CONFIG, "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def scripts_digest(bench):
    """Digest of all that a bench's figures come from: its deck, every
    control script, the netlist templates and the post code."""
    digest = hashlib.sha1()
    paths = [BENCH_DIR / BENCHES[bench].deck] + sorted(BENCH_DIR.glob("*.ngs"))
    paths += sorted((ROOT / "templates").glob("*.j2"))
    post = BENCHES[bench].post
    if post is not None:
        paths.append(Path(inspect.getsourcefile(post)))
    for path in paths:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    digest.update(spice_options().encode())
    return digest.hexdigest()


# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

NAME = re.compile(r"^[A-Za-z0-9_.-]+$")


@dataclass(frozen=True)
class Candidate:
    name: str
    sizing: tuple

    @property
    def groups(self):
        return dict(self.sizing)

    @property
    def digest(self):
        text = json.dumps([(group, device.model, device.w_nm, device.l_nm)
                           for group, device in self.sizing])
        return hashlib.sha1(text.encode()).hexdigest()


def candidate(name, sizing):
    return Candidate(name, tuple((group, sizing[group]) for group in sizes.GROUPS))


def load_candidates(path):
    """[[candidate]] tables, each with a name and the groups of a sizing
    file."""
    path = Path(path)
    shown = sizes.display_path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise EvaluateError(f"{shown}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise EvaluateError(f"{shown}: not valid TOML ({error})") from None

    extra = set(table) - {"candidate"}
    if extra:
        raise EvaluateError(f"{shown}: unknown key {sorted(extra)[0]}, expected [[candidate]]")
    entries = table.get("candidate")
    if not isinstance(entries, list) or not entries:
        raise EvaluateError(f"{shown}: no [[candidate]]")

    candidates = []
    for index, entry in enumerate(entries):
        entry = dict(entry)
        name = entry.pop("name", None)
        if not isinstance(name, str) or not NAME.match(name):
            raise EvaluateError(f"{shown}: candidate {index + 1} has no valid name")
        if name in (known.name for known in candidates):
            raise EvaluateError(f"{shown}: candidate {name} is given twice")
        try:
            sizing = sizes.check(entry, f"{shown}: candidate {name}")
        except sizes.SizingError as error:
            raise EvaluateError(str(error)) from None
        candidates.append(candidate(name, sizing))
    return candidates


def write_candidates(candidates, path, first_line):
    lines = [first_line, ""]
    for one in candidates:
        lines += ["[[candidate]]", f'name = "{one.name}"']
        for group, device in one.sizing:
            lines.append(f'{group} = {{model = "{device.model}", '
                         f'w = {netlist.um(device.w_nm)}, l = {netlist.um(device.l_nm)}}}')
        lines.append("")
    Path(path).write_text("\n".join(lines))


# ----------------------------------------------------------------------
# Work units
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    candidate: Candidate
    bench: str
    corner: str
    seed: int

    @property
    def session_key(self):
        return (self.bench, section(self.corner, self.seed))

    def key(self, digests):
        text = f"{self.candidate.digest} {self.bench} {self.corner} {self.seed} {digests[self.bench]}"
        return hashlib.sha1(text.encode()).hexdigest()[:20]


def units_of(candidates, benches, corners=(), samples=()):
    """Every unit of the candidates: nominal at each corner, and each
    (corner, seed) of samples. Seed 0 is the nominal run."""
    for bench in benches:
        if bench not in BENCHES:
            raise EvaluateError(f"unknown bench {bench}, expected one of {', '.join(BENCHES)}")
    points = [(corner, 0) for corner in corners] + list(samples)
    for corner, seed in points:
        if corner not in CORNERS:
            raise EvaluateError(f"unknown corner {corner}")
        if not isinstance(seed, int) or seed < 0:
            raise EvaluateError(f"seed {seed!r} at {corner} is not a whole number")
    if len(set(points)) != len(points):
        raise EvaluateError("a corner and seed are given twice")
    return [Unit(one, bench, corner, seed)
            for bench in benches for corner, seed in points for one in candidates]


# ----------------------------------------------------------------------
# ngspice sessions
# ----------------------------------------------------------------------

DONE = "@@done"

# Lines of ngspice's output that void a unit. A note of a script that a
# bench calls (snm: error: ...) is the bench's to weigh, and is not one.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error|^command '\w+' failed|"
                   r"no such command|could not find a valid modelname|unable to open|"
                   r"^\s*undefined parameter|too (few|many) parameters", re.I)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
PROMPT = re.compile(r"^(ngspice \d+ -> )+")


def library_section(name, path=LIBRARY):
    """The lines of one section of the combined library, with whole paths.
    ngspice reads every section of the file for a .lib line, which takes
    many times longer than the section's own lines, so the section is
    written out instead."""
    path = Path(path)
    match = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl\b", path.read_text())
    if not match:
        raise EvaluateError(f"{path}: no section {name}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {path.parent / words[1].strip(chr(34) + chr(39))}")
        elif words[0].lower() == ".lib":
            lines += library_section(words[2], path.parent / words[1].strip(chr(34) + chr(39)))
        else:
            lines.append(line)
    return lines


def deck_of(bench, corner, seed, folder):
    """Title, library section, options and the candidate's netlists of a
    session, then the bench's deck without its control block."""
    lines = [f"atitune evaluate session of {bench}",
             *library_section(section(corner, seed)),
             f".option {spice_options()}",
             f".param bench_temp = {DECK_TEMP}",
             ".temp {bench_temp}",
             f".param vdd={VDD}"]
    lines += [f".param {name}={value}" for name, value in PARAMS.items()]
    lines += [f".include {folder / 'pd12t.spice'}"]
    if BENCHES[bench].cell == "pd12t_pair":
        lines += [f".include {folder / 'pd12t_pair.spice'}"]
    return "\n".join(lines) + "\n" + body_of(bench) + "\n.end\n"


class Session:
    """One ngspice process in pipe mode with one bench deck, loaded again
    for each candidate with the candidate's netlists."""

    KEEP = {"deck.sp", ".spiceinit", "pd12t.spice", "pd12t_pair.spice"}

    def __init__(self, folder, unit, write_limit):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in self.folder.iterdir():
            if path.is_file():
                path.unlink()
        self.write_cells(unit.candidate)
        (self.folder / "deck.sp").write_text(deck_of(unit.bench, unit.corner, unit.seed, self.folder))
        (self.folder / ".spiceinit").write_text(SPINIT.read_text() + "set num_threads=1\n")

        self.count = 0
        start = time.perf_counter()
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p", "deck.sp"], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        lines = self.command([f'setcs bench_dir = "{BENCH_DIR}"',
                              f'setcs root = "{ROOT}"',
                              f"set write_limit = {write_limit}"])
        self.candidate = unit.candidate.digest
        self.parse_seconds = time.perf_counter() - start
        self.load_errors = self.errors_of(lines)

    def write_cells(self, candidate):
        for cell in ("pd12t", "pd12t_pair"):
            (self.folder / f"{cell}.spice").write_text(
                netlist.render(candidate.groups, source="atitune evaluate", cell=cell))

    @staticmethod
    def errors_of(lines):
        try:
            read_output(lines, ())
        except EvaluateError as error:
            return str(error)
        return ""

    def load(self, candidate):
        """Read the deck again with the candidate's netlists. Sizes written
        as numbers draw the same mismatch and pick the same model bins as
        signoff's netlists, which sizes set by alterparam do not."""
        if candidate.digest == self.candidate:
            return 0.0
        self.write_cells(candidate)
        start = time.perf_counter()
        lines = self.command(["remcirc", "source deck.sp"])
        self.candidate = candidate.digest
        self.load_errors = self.errors_of(lines) if self.alive else "ngspice exited on loading"
        return time.perf_counter() - start

    def command(self, lines):
        """Send lines and return the output up to the marker that follows
        them. A process that exits first returns what it printed, with
        alive set to False."""
        self.count += 1
        marker = f"{DONE} {self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.alive = False
            return []
        # ngspice shows each line it reads after its prompt, but after an
        # error the prompt carries the output of the next command instead
        sent = set(lines) | {f"echo {marker}"}
        out = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            prompted = PROMPT.match(line)
            line = PROMPT.sub("", line)
            if line == marker:
                self.alive = True
                return out
            if not (prompted and line in sent):
                out.append(line)
        self.alive = False
        return out

    def clean(self):
        for path in self.folder.iterdir():
            if path.is_file() and path.name not in self.KEEP:
                path.unlink()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()


def unit_commands(unit):
    """Sample and temperature, then the bench's runs."""
    lines = [f"set sample_seed = {unit.seed}" if unit.seed else "unset sample_seed"]
    lines += [f"alterparam bench_temp={CORNERS[unit.corner][1]}",
              "source $bench_dir/reset.ngs",
              f"source $bench_dir/{BENCHES[unit.bench].script}",
              "destroy all"]
    return lines


def read_output(lines, required):
    """Figures of a unit's output, or an EvaluateError with the first
    error line."""
    for index, line in enumerate(lines):
        if ERROR.search(line):
            # a parse error is followed by the netlist line and then the cause
            following = [text.strip() for text in lines[index + 1:index + 3] if text.strip()]
            if line.strip().startswith("Error on line") and len(following) > 1:
                following = following[1:]
            raise EvaluateError(" ".join([line.strip()] + following[:1])[:300])
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise EvaluateError(f"unreadable figure line: {line.strip()[:200]}") from None
    missing = [name for name in required if name not in figures]
    if missing:
        raise EvaluateError(f"no {', '.join(missing)} in the output")
    return figures


@dataclass
class Result:
    status: str
    figures: dict
    message: str = ""
    parse_seconds: float = 0.0
    run_seconds: float = 0.0
    post_seconds: float = 0.0


class Worker:
    """Kept sessions of one worker, each in its own folder."""

    def __init__(self, folder, write_limit=None):
        self.folder = Path(folder)
        self.write_limit = limit("write_margin")[1] if write_limit is None else write_limit
        self.sessions = {}
        self.opened = 0

    def session(self, unit):
        key = unit.session_key
        if key not in self.sessions:
            self.sessions[key] = Session(self.folder / "_".join(key), unit, self.write_limit)
            self.opened += 1
        return self.sessions[key]

    def drop(self, unit):
        session = self.sessions.pop(unit.session_key, None)
        if session is not None:
            session.close()

    def run(self, unit):
        fresh = unit.session_key not in self.sessions
        session = self.session(unit)
        parse = session.parse_seconds if fresh else session.load(unit.candidate)
        if session.load_errors:
            self.drop(unit)
            return Result("failed", {}, session.load_errors, parse)

        session.clean()
        start = time.perf_counter()
        lines = session.command(unit_commands(unit))
        run = time.perf_counter() - start
        try:
            if not session.alive:
                last = [line.strip() for line in lines if line.strip()][-3:]
                raise EvaluateError("ngspice exited: " + " | ".join(last)[:200])
            figures = read_output(lines, BENCHES[unit.bench].required)
            start = time.perf_counter()
            post = BENCHES[unit.bench].post
            if post is not None:
                figures.update(post(session.folder))
            post_seconds = time.perf_counter() - start
        except (EvaluateError, PostError) as error:
            # the process may hold a broken circuit, so it is started again
            self.drop(unit)
            return Result("failed", {}, str(error).replace("\n", " ")[:200], parse, run)
        return Result("ok", figures, "", parse, run, post_seconds)

    def close(self):
        for session in self.sessions.values():
            session.close()
        self.sessions = {}


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

COLUMNS = ("key", "candidate", "bench", "corner", "seed", "status", "figure", "value", "message")
TIME_COLUMNS = ("key", "worker", "parse_s", "run_s", "post_s")


def table_rows(unit, key, result):
    common = {"key": key, "candidate": unit.candidate.name, "bench": unit.bench,
              "corner": unit.corner, "seed": unit.seed}
    if result.status != "ok":
        return [{**common, "status": "failed", "figure": "", "value": "", "message": result.message}]
    return [{**common, "status": "ok", "figure": name, "value": f"{value:.9g}", "message": ""}
            for name, value in result.figures.items()]


def finished_keys(table, times):
    """Keys of the units that a table already holds in full. A unit is
    finished once its time row follows its rows, so the rows of a unit cut
    short by a killed run are removed and the unit runs again."""
    table, times = Path(table), Path(times)
    if not table.exists() or not table.read_text():
        return set()
    timed = set()
    if times.exists():
        lines = times.read_text().splitlines(keepends=True)
        if lines and not lines[-1].endswith("\n"):
            lines = lines[:-1]
        timed = {row["key"] for row in csv.DictReader(lines) if row.get("key")}

    text = table.read_text()
    lines = text.splitlines(keepends=True)
    if lines and not lines[-1].endswith("\n"):
        lines = lines[:-1]
    header, rows = lines[0], lines[1:]
    kept = header + "".join(line for line in rows if line.split(",", 1)[0] in timed)
    if kept != text:
        table.write_text(kept)
    return {row["key"] for row in read_table(table)}


def read_table(path):
    """Rows of a table as dicts, with seed as int and value as float
    (None for a failed unit). A garbled table raises EvaluateError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EvaluateError(f"{path}: cannot be read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise EvaluateError(f"{path}: not a table of atitune evaluate")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise EvaluateError(f"{path}:{number}: wrong number of columns")
        if row["status"] not in ("ok", "failed"):
            raise EvaluateError(f"{path}:{number}: unknown status {row['status']!r}")
        try:
            row["seed"] = int(row["seed"])
            row["value"] = float(row["value"]) if row["status"] == "ok" else None
        except ValueError:
            raise EvaluateError(f"{path}:{number}: unreadable seed or value") from None
        rows.append(row)
    return rows


# ----------------------------------------------------------------------
# Agreement with signoff sim
# ----------------------------------------------------------------------

# A figure agrees within 0.5 % of the reference, or 1 mV for a figure in
# V or mV. Flags, counts and the indices of a worst case must be equal.
RELATIVE = 0.005
EXACT = ("fails_at_vdd", "flips", "victim_cycles", "worst_write", "worst_narrow", "worst_row",
         "worst_column", "worst_cycle", "worst_column_kind")


def tolerance(figure, reference):
    if figure in EXACT or figure.endswith("_monostable") or figure.startswith("flips_"):
        return 0.0
    if figure.endswith("_mv"):
        absolute = 1.0
    elif figure.endswith(("_ns", "_na")):
        absolute = 0.0
    else:
        absolute = 1e-3
    return max(RELATIVE * abs(reference), absolute)


def agrees(figure, reference, value):
    return abs(value - reference) <= tolerance(figure, reference) * (1 + 1e-9)


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

def _serve(index, folder, write_limit, tasks, results):
    worker = Worker(folder, write_limit)
    try:
        while True:
            unit = tasks.get()
            if unit is None:
                break
            try:
                result = worker.run(unit)
            except Exception as error:  # noqa: BLE001, passed on to the caller
                results.put((index, unit, f"{type(error).__name__}: {error}"))
                break
            results.put((index, unit, result))
    finally:
        worker.close()


class Progress:
    def __init__(self, total, stream=sys.stderr):
        self.total, self.done, self.failed, self.stream = total, 0, 0, stream
        self.start = time.perf_counter()
        self.shown = -1

    def step(self, result):
        self.done += 1
        self.failed += result.status != "ok"
        share = int(20 * self.done / self.total) if self.total else 20
        if share != self.shown or self.done == self.total:
            self.shown = share
            print(f"evaluate: {self.done}/{self.total} units, {self.failed} failed, "
                  f"{time.perf_counter() - self.start:.0f} s", file=self.stream, flush=True)


def evaluate(units, table, folder, jobs=1, write_limit=None, progress=True):
    """Run every unit that the table does not hold yet and append its rows.
    Returns the number of units run."""
    table, folder = Path(table), Path(folder)
    table.parent.mkdir(parents=True, exist_ok=True)
    digests = {bench: scripts_digest(bench) for bench in {unit.bench for unit in units}}
    times = table.with_suffix(".times.csv")
    done = finished_keys(table, times)

    # candidates of equal sizes run once, and each gets the rows
    alike = {}
    for unit in units:
        key = unit.key(digests)
        if key not in done:
            alike.setdefault(key, []).append(unit)
    remaining = [group[0] for group in alike.values()]
    if not remaining:
        return 0

    new = not table.exists() or table.stat().st_size == 0
    new_times = not times.exists() or times.stat().st_size == 0
    meter = Progress(len(remaining)) if progress else None
    with open(table, "a", newline="") as out, open(times, "a", newline="") as clock:
        writer = csv.DictWriter(out, COLUMNS)
        timer = csv.DictWriter(clock, TIME_COLUMNS)
        if new:
            writer.writeheader()
        if new_times:
            timer.writeheader()

        def record(index, unit, result):
            key = unit.key(digests)
            for one in alike[key]:
                writer.writerows(table_rows(one, key, result))
            out.flush()
            timer.writerow({"key": key, "worker": index, "parse_s": f"{result.parse_seconds:.3f}",
                            "run_s": f"{result.run_seconds:.3f}", "post_s": f"{result.post_seconds:.3f}"})
            clock.flush()
            if meter:
                meter.step(result)

        if jobs <= 1:
            worker = Worker(folder / "worker_0", write_limit)
            try:
                for unit in remaining:
                    record(0, unit, worker.run(unit))
            finally:
                worker.close()
        else:
            _pool(remaining, folder, jobs, write_limit, record)
    return len(remaining)


def _pool(remaining, folder, jobs, write_limit, record):
    """Each idle worker takes the next unit of a session that it holds,
    the candidate that the session has loaded first, or else a unit of the
    session and candidate with the most units left."""
    waiting = {}
    for unit in remaining:
        waiting.setdefault((unit.session_key, unit.candidate.digest), deque()).append(unit)
    context = multiprocessing.get_context("fork")
    results = context.Queue()
    queues, workers, held = [], [], []
    for index in range(jobs):
        tasks = context.Queue()
        process = context.Process(target=_serve, args=(index, folder / f"worker_{index}",
                                                       write_limit, tasks, results))
        process.start()
        queues.append(tasks)
        workers.append(process)
        held.append({})

    def give(index):
        left = [group for group in waiting if waiting[group]]
        if not left:
            queues[index].put(None)
            return False
        same = [group for group in left if held[index].get(group[0]) == group[1]]
        mine = [group for group in left if group[0] in held[index]]
        group = (same or mine or [max(left, key=lambda group: len(waiting[group]))])[0]
        held[index][group[0]] = group[1]
        queues[index].put(waiting[group].popleft())
        return True

    busy = sum(give(index) for index in range(jobs))
    try:
        while busy:
            # a worker that dies without a word must not leave the pool waiting
            try:
                index, unit, result = results.get(timeout=5)
            except queue.Empty:
                dead = [index for index, process in enumerate(workers)
                        if not process.is_alive() and process.exitcode != 0]
                if dead:
                    raise EvaluateError(f"worker {dead[0]} exited with code "
                                        f"{workers[dead[0]].exitcode}") from None
                continue
            if isinstance(result, str):
                raise EvaluateError(f"worker {index} failed on {unit.candidate.name} "
                                    f"{unit.bench} {unit.corner} seed {unit.seed}: {result}")
            record(index, unit, result)
            busy -= 1
            busy += give(index)
    finally:
        for index, process in enumerate(workers):
            if process.is_alive():
                queues[index].put(None)
        for process in workers:
            process.join(timeout=60)
            if process.is_alive():
                process.kill()
                process.join()


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def parse_samples(text):
    """CORNER:FIRST-LAST or CORNER:SEED as (corner, seed) pairs."""
    match = re.fullmatch(r"(\w+):(\d+)(?:-(\d+))?", text)
    if not match:
        raise EvaluateError(f"--samples {text}: expected CORNER:FIRST-LAST")
    corner, first = match.group(1), int(match.group(2))
    last = int(match.group(3) or first)
    if first < 1 or last < first:
        raise EvaluateError(f"--samples {text}: seeds run from 1 upwards")
    return [(corner, seed) for seed in range(first, last + 1)]


def run(candidates_path, table, folder, benches=FULL, corners=None, samples=(),
        short=False, jobs=1):
    candidates = load_candidates(candidates_path)
    if corners is None:
        corners = () if samples else tuple(CORNERS)
    if short:
        benches = tuple(SHORT.get(bench, bench) for bench in benches)
    units = units_of(candidates, benches, corners, samples)
    return evaluate(units, table, folder, jobs)

"""Whole pad paths in ngspice: the assembled netlist against the full RC netlist.

Each edge starts a transient of its own from DC, because a transient holding both edges
carries the first one's history into the second (the reset pad's glitch filter is still
charging when its output has settled).
"""

from __future__ import annotations

import math
import os
import re
import shutil
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit as kitmod
from ..errors import UcpadError
from ..padbias import Bias, check_mode
from ..pick import Pick
from . import rusage
from .run import Sessions

PATHS_FILE = Path(__file__).with_name("paths.toml")
TEMPLATE = Path(__file__).resolve().parents[2] / "decks" / "path.sp"

STEPS_A_BOUND = 100          # maximum time step: the delay bound over this
SETTLE_FRACTION = 0.10       # the output ends each edge this close to its rail (share of swing)
EDGES = ("rise", "fall")     # the input's edges, in the order the transient holds them
NETLISTS = ("assembled", "full")


class PathError(UcpadError):
    """A path, its deck or its run cannot be read; the message names the file."""


# PATH TABLE

@dataclass(frozen=True)
class PadPath:
    cell: str
    name: str
    mode: str
    load: float          # F on the arc's output
    edge: float          # s, 0 to 100% of the input's swing
    delay_bound: float   # s
    reason: str
    against_schematic: bool = False   # also run on the kit's schematic, a second simulation

    @property
    def label(self) -> str:
        return f"{self.cell}.{self.name}"


_KEYS = {"cell", "name", "mode", "load", "edge", "delay_bound", "reason"}
_OPTIONAL = {"against_schematic"}


def load_paths(path: Path = PATHS_FILE) -> list[PadPath]:
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as exc:
        raise PathError(f"{path}: {exc.strerror}") from None
    except tomllib.TOMLDecodeError as exc:
        raise PathError(f"{path}: {exc}") from None
    rows = table.get("path")
    if set(table) != {"path"} or not isinstance(rows, list) or not rows:
        raise PathError(f"{path}: expected [[path]] entries and nothing else")
    out, seen = [], set()
    for number, row in enumerate(rows, 1):
        where = f"{path}: path {number}"
        got = set(row) if isinstance(row, dict) else set()
        if not _KEYS <= got <= _KEYS | _OPTIONAL:
            raise PathError(f"{where}: keys {', '.join(sorted(_KEYS))} expected; missing "
                            f"{', '.join(sorted(_KEYS - got)) or 'none'}, unknown "
                            f"{', '.join(sorted(got - _KEYS - _OPTIONAL)) or 'none'}")
        if not isinstance(row.get("against_schematic", False), bool):
            raise PathError(f"{where}: against_schematic must be true or false")
        for key in ("cell", "name", "mode", "reason"):
            if not isinstance(row[key], str) or not row[key].strip():
                raise PathError(f"{where}: {key} must be a word")
        for key in ("load", "edge", "delay_bound"):
            value = row[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise PathError(f"{where}: {key} = {value!r} must be a positive number")
        if row["delay_bound"] <= row["edge"]:
            raise PathError(f"{where}: delay_bound {row['delay_bound']!r} s is not longer "
                            f"than the edge {row['edge']!r} s")
        kitmod.short_name(row["cell"])
        item = PadPath(row["cell"], row["name"], row["mode"], float(row["load"]),
                       float(row["edge"]), float(row["delay_bound"]), row["reason"],
                       row.get("against_schematic", False))
        if item.label in seen:
            raise PathError(f"{where}: {item.label} is given twice")
        seen.add(item.label)
        out.append(item)
    return out


def cell_paths(cell: str, path: Path = PATHS_FILE) -> list[PadPath]:
    short = kitmod.short_name(cell)
    out = [p for p in load_paths(path) if p.cell == short]
    if not out:
        raise PathError(f"{path}: no path of {short}")
    return out


# DECK

@dataclass(frozen=True)
class Window:
    stop: float      # each edge's transient: the ramp from 0, then the delay bound
    step: float


def window(p: PadPath) -> Window:
    return Window(stop=p.edge + p.delay_bound, step=p.delay_bound / STEPS_A_BOUND)


def threshold(rail: tuple[float, float], percent: float) -> float:
    low, high = rail
    return low + (high - low) * percent / 100.0


def output_edges(sense: str) -> dict[str, str]:
    """The output's edge for each input edge."""
    if sense == "positive_unate":
        return {"rise": "rise", "fall": "fall"}
    if sense == "negative_unate":
        return {"rise": "fall", "fall": "rise"}
    raise PathError(f"timing_sense {sense!r} gives no output edge")


def _source_name(pin: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", pin).lower()


def deck_text(p: PadPath, bias: Bias, header: str, netlist: str, label: str,
              template: Path = TEMPLATE, solver: str = "klu", edges: int = 2,
              step: float | None = None) -> str:
    """The path's deck on one netlist. The cost profile varies the solver (klu or
    ngspice's default), times the rising edge alone (edges=1) and sets its own step."""
    supplies = [f"v_{_source_name(pin)} {pin} 0 {volts!r}"
                for pin, volts in bias.supplies.items()]
    levels = [f"v_{_source_name(pin)} {pin} 0 {volts!r}" for pin, volts in bias.levels.items()]
    dc_paths = [f"r_{_source_name(pin)} {pin} {path.ground} {path.ohms!r}"
                for pin, path in bias.dc_paths.items()]
    low, high = bias.rails[bias.input_pin]
    win = window(p)
    if edges not in (1, 2) or solver not in ("klu", "default"):
        raise PathError(f"{p.label}: {edges} edges with solver {solver!r}: one or two edges, "
                        "with klu or the default solver")
    step = win.step if step is None else step
    options = ".options klu" if solver == "klu" else "* ngspice's default solver"
    out_edges = output_edges(bias.timing_sense)
    th = bias.thresholds
    in_rail, out_rail = bias.rails[bias.input_pin], bias.rails[bias.output_pin]
    start = {"rise": (low, high), "fall": (high, low)}
    blocks = []
    for edge in EDGES[:edges]:
        first, last = start[edge]
        blocks += [
            f"alter @vin[pwl] = [ 0 {first!r} {p.edge!r} {last!r} ]",
            f"tran {step!r} {win.stop!r} 0 {step!r}",
            "rusage all",
            f"meas tran t50_{edge} trig v({bias.input_pin}) "
            f"val={threshold(in_rail, th[f'input_threshold_pct_{edge}'])!r} {edge}=1 "
            f"targ v({bias.output_pin}) "
            f"val={threshold(out_rail, th[f'output_threshold_pct_{out_edges[edge]}'])!r} "
            f"{out_edges[edge]}=1",
            f"meas tran end_{edge} find v({bias.output_pin}) at={win.stop - step!r}"]
    try:
        text = Path(template).read_text()
    except OSError as exc:
        raise PathError(f"{p.label}: the path deck template {template} cannot be read: "
                        f"{exc.strerror}") from None
    return text.format(
        title=f"{bias.cell} {bias.input_pin} to {bias.output_pin}, {bias.mode} mode, "
              f"{label} netlist, corner {bias.corner}",
        header=header, netlist=netlist, options=options, supplies="\n".join(supplies),
        levels="\n".join(levels), dc_paths="\n".join(dc_paths) or "* none",
        input=bias.input_pin, output=bias.output_pin, low=repr(low), high=repr(high),
        load=f"cload {bias.output_pin} 0 {p.load!r}", ports=" ".join(bias.ports),
        cell=bias.cell, transients="\n".join(blocks))


# RUN OUTPUT

_VALUE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)")
_PRINT = re.compile(r"^\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
_FAILED = re.compile(r"^\s*meas\s+tran\s+([a-z_0-9]+)\b.*\bfailed!", re.IGNORECASE)
_MEAS_ERROR = re.compile(r"^\s*Error:\s*measure\s+([a-z_0-9]+)\b", re.IGNORECASE)
_ERROR = re.compile(r"\berror\b", re.IGNORECASE)
_STDOUT_ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small",
                           re.IGNORECASE)
MEASURES = ("t50_rise", "t50_fall", "end_rise", "end_fall")


@dataclass
class Run:
    """What one deck printed: the two operating points, the measures and ngspice's usage
    blocks (after reading, after the operating points, after each edge's transient), each
    entry as printed."""

    op_low: float | None = None
    op_high: float | None = None
    measures: dict[str, float | None] = field(default_factory=dict)
    why: dict[str, str] = field(default_factory=dict)
    usage: list[dict[str, str]] = field(default_factory=list)
    error: str | None = None
    seconds: float = 0.0
    log: str = ""


def parse(stdout: str, stderr: str, output: str, where: str = "ngspice") -> Run:
    """A path run's output. A session error leaves every value unmeasured with the error;
    a measure whose value is not a number raises PathError."""
    run = Run(measures={name: None for name in MEASURES}, usage=rusage.blocks(stdout))
    ops, marker, failed = [], None, set()
    for no, line in enumerate(stdout.splitlines(), 1):
        text = line.strip()
        if text.startswith("ucpad op"):
            marker = text
            continue
        m = _PRINT.match(line)
        if m and marker and m.group(1).lower() == output.lower():
            ops.append((marker, m.group(2)))
            marker = None
            continue
        m = _VALUE.match(line)
        if m and m.group(1) in MEASURES:
            try:
                value = float(m.group(2))
            except ValueError:
                raise PathError(f"{where}:{no}: {m.group(1)} is not a number: "
                                f"{m.group(2)!r}") from None
            if not math.isfinite(value):
                raise PathError(f"{where}:{no}: {m.group(1)} = {m.group(2)}")
            run.measures[m.group(1)] = value
            continue
        m = _FAILED.match(line)
        if m:
            failed.add(m.group(1))

    for line in stdout.splitlines():
        if _STDOUT_ERROR.search(line):
            run.error = line.strip()
            break
    for line in ([] if run.error else stderr.splitlines()):
        m = _MEAS_ERROR.match(line)
        if m:
            failed.add(m.group(1))
        elif _ERROR.search(line):
            run.error = line.strip()
            break
    if run.error is None and "ucpad path end" not in stdout:
        run.error = "the session did not reach its end"
    if run.error is not None:
        run.measures = {name: None for name in MEASURES}
        run.why = {name: f"ngspice: {run.error}" for name in MEASURES}
        return run

    for marker, value in ops:
        try:
            volts = float(value)
        except ValueError:
            raise PathError(f"{where}: operating point {marker!r}: {value!r} is not a "
                            "number") from None
        if marker == "ucpad op low":
            run.op_low = volts
        elif marker == "ucpad op high":
            run.op_high = volts
    for name in MEASURES:
        if name in failed:
            run.measures[name] = None
            run.why[name] = "measure failed"
        elif run.measures[name] is None:
            run.why[name] = "no measure printed"
    return run


# JUDGEMENT

@dataclass(frozen=True)
class Edge:
    t50: float | None
    why: str = ""


def judge(p: PadPath, bias: Bias, run: Run) -> dict[str, Edge]:
    """t50 of each input edge, or None with the reason: an ngspice error, a mode that does
    not hold, a failed measure, an output that did not settle within the bound, or a delay
    outside (0, bound]."""
    if run.error:
        return {edge: Edge(None, f"ngspice: {run.error}") for edge in EDGES}
    rail = bias.rails[bias.output_pin]
    failed = check_mode(bias.timing_sense, run.op_low, run.op_high, rail)
    if failed:
        return {edge: Edge(None, f"mode {bias.mode} does not hold: {failed}") for edge in EDGES}
    edges = output_edges(bias.timing_sense)
    low, high = rail
    out = {}
    for edge in EDGES:
        t50 = run.measures.get(f"t50_{edge}")
        end = run.measures.get(f"end_{edge}")
        target = high if edges[edge] == "rise" else low
        if t50 is None:
            out[edge] = Edge(None, run.why.get(f"t50_{edge}", "no measure printed"))
        elif end is None:
            out[edge] = Edge(None, f"output at the end of the edge: "
                                   f"{run.why.get(f'end_{edge}', 'no measure printed')}")
        elif not abs(end - target) <= SETTLE_FRACTION * (high - low):
            out[edge] = Edge(None, f"output {end:.4g} V at the end of the {edge} edge is not "
                                   f"within {SETTLE_FRACTION:.0%} of the swing from "
                                   f"{target:.4g} V: the delay bound {p.delay_bound!r} s is "
                                   "too short")
        elif not 0 < t50 <= p.delay_bound:
            out[edge] = Edge(None, f"t50 {t50!r} s is outside (0, {p.delay_bound!r}] s")
        else:
            out[edge] = Edge(t50)
    return out


@dataclass(frozen=True)
class Row:
    path: str
    edge: str
    assembled: Edge
    full: Edge

    @property
    def err_pct(self) -> float | None:
        if self.assembled.t50 is None or self.full.t50 is None:
            return None
        return abs(self.assembled.t50 - self.full.t50) / self.full.t50 * 100.0


def summary(rows: list[Row]) -> tuple[Pick, int]:
    """The worst error over the measured path edges, and the count of unmeasured ones."""
    worst = Pick()
    unmeasured = 0
    for row in rows:
        if row.err_pct is None:
            unmeasured += 1
        else:
            worst.offer(row.err_pct, f"{row.path} {row.edge}")
    return worst, unmeasured


# COST

@dataclass(frozen=True)
class Cost:
    equations: int
    tran_seconds: dict[str, float]      # ngspice's transient time, by input edge
    elapsed_seconds: dict[str, float]   # ngspice's elapsed time over each edge
    wall_seconds: float                 # the whole session, from outside


def cost(run: Run, where: str) -> Cost:
    """The circuit equations and each edge's times from a run's usage blocks. A block that
    is missing, short or garbled raises UsageError."""
    usage = run.usage
    rusage.expect(usage, 2 + len(EDGES), where)

    # ngspice keeps adding to its totals over a session, so an edge's own time is what a
    # total grew by since the block before it.
    tran, elapsed = {}, {}
    for k, edge in enumerate(EDGES):
        tran[edge] = rusage.step(usage, 1 + k, 2 + k, rusage.TRANSIENT["tran_seconds"], where)
        elapsed[edge] = rusage.step(usage, 1 + k, 2 + k, rusage.ELAPSED, where)

    equations = rusage.count(usage, len(usage) - 1, rusage.COUNTS["equations"], where)
    return Cost(equations, tran, elapsed, run.seconds)


def run_costs(runs: list[tuple[Job, Run]]) -> tuple[dict[tuple[str, str], Cost], list[str]]:
    """The cost of every run the bench reports, by (path, netlist), and a line for each run
    whose usage cannot be read. A failed session is reported as failed already, and a
    schematic run of a path not held against the schematic is not reported."""
    costs, unread = {}, []
    for job, run in runs:
        if run.error or (job.label == "schematic" and not job.path.against_schematic):
            continue
        try:
            costs[(job.path.name, job.label)] = cost(run, run.log)
        except UcpadError as exc:
            unread.append(f"{job.path.label} on the {job.label} netlist: {exc}")
    return costs, unread


# KIT SCHEMATIC

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def subckt_closure(text: str, top: str, where: str = "netlist") -> str:
    """The .SUBCKT blocks that ``top`` reaches through X lines, in their order in ``text``.
    A subcircuit named by an X line that the text does not define is passed over: the kit's
    devices are subcircuits of the models."""
    blocks: dict[str, list[str]] = {}
    order: list[str] = []
    current = None
    lines = text.splitlines()
    for line in lines:
        m = _SUBCKT.match(line)
        if m:
            current = m.group(1)
            if current in blocks:
                raise PathError(f"{where}: .SUBCKT {current} is defined twice")
            blocks[current], order = [line], order + [current]
            continue
        if current is not None:
            blocks[current].append(line)
            if _ENDS.match(line):
                current = None
    if current is not None:
        raise PathError(f"{where}: .SUBCKT {current} has no .ENDS")
    if top not in blocks:
        raise PathError(f"{where}: no .SUBCKT {top}")

    def called(block: list[str]) -> set[str]:
        joined, out = [], set()
        for line in block[1:]:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            tok = line.split()
            if tok and tok[0][0] in "xX":
                names = [t for t in tok[1:] if "=" not in t]
                if names:
                    out.add(names[-1])
        return out

    reached, todo = set(), [top]
    while todo:
        name = todo.pop()
        if name in reached:
            continue
        reached.add(name)
        todo += [sub for sub in called(blocks[name]) if sub in blocks]
    return "\n".join("\n".join(blocks[name]) for name in order if name in reached) + "\n"


# RUNS

@dataclass(frozen=True)
class Job:
    path: PadPath
    label: str           # the netlist: assembled, full or schematic
    folder: Path


def kit_spinit(k) -> Path:
    return k.root / "libs.tech" / "ngspice" / "spinit"


def run_job(job: Job, deck: str, spinit: Path, output: str,
            sessions: Sessions) -> Run:
    """Writes the job's deck with the kit's ngspice start-up file beside it (ngspice reads
    .spiceinit from its working folder) and runs it on one thread."""
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "deck.sp").write_text(deck)
    try:
        shutil.copyfile(spinit, job.folder / ".spiceinit")
    except OSError as exc:
        raise PathError(f"the kit's ngspice start-up file {spinit} cannot be copied: "
                        f"{exc.strerror}") from None
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.perf_counter()
    code, stdout, stderr = sessions.run(["ngspice", "-b", "deck.sp"], job.folder, env)
    seconds = time.perf_counter() - t0
    log = job.folder / "ngspice.log"
    log.write_text(stdout + "\n* stderr\n" + stderr)
    if code != 0:
        run = Run(measures={name: None for name in MEASURES},
                  why={name: f"ngspice exit {code}" for name in MEASURES},
                  error=f"ngspice exit {code}")
    else:
        run = parse(stdout, stderr, output, str(log))
    run.seconds = seconds
    run.log = str(log)
    return run


def run_all(jobs: list[tuple[Job, str, str]], spinit: Path, workers: int) -> list[Run]:
    """Runs (job, deck, output pin) on ``workers`` threads; a failure stops the rest."""
    sessions = Sessions()
    done = [0]
    lock = threading.Lock()

    def one(item):
        job, deck, output = item
        run = run_job(job, deck, spinit, output, sessions)
        with lock:
            done[0] += 1
            print(f"paths: {job.path.label} on the {job.label} netlist, {run.seconds:.0f} s "
                  f"({done[0]}/{len(jobs)})", flush=True)
        return run

    pool = ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs))))
    try:
        futures = [pool.submit(one, item) for item in jobs]
        return [future.result() for future in futures]
    except BaseException:
        sessions.stop()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


# BENCH

def _env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise PathError(f"${name} is not set: the paths bench runs under signoff, or takes "
                        "--header, --netlist and --dir")
    return value


def _volts(name: str) -> float:
    text = _env(name)
    try:
        return float(text)
    except ValueError:
        raise PathError(f"${name} = {text!r} is not a voltage") from None


def bench_runs(cell: str, netlists: dict[str, Path], header: Path, folder: Path,
               corner: str, vdd: float, vddio: float, workers: int, kit=None,
               paths_file: Path = PATHS_FILE):
    """Every path of the cell on every netlist given (label -> file): the biases, the jobs
    and their runs, in the order of the path table and then of ``netlists``."""
    from ..padbias import bias as pad_bias
    k = kitmod.kit(kit)
    cell = kitmod.cell_name(cell)
    items, biases = [], {}
    for p in cell_paths(cell, paths_file):
        b = pad_bias(cell, p.mode, corner, vdd, vddio, kit=k)
        biases[p.label] = b
        for label, netlist in netlists.items():
            job = Job(p, label, Path(folder) / p.name / label)
            items.append((job, deck_text(p, b, str(header), str(netlist), label),
                          b.output_pin))
    runs = run_all(items, kit_spinit(k), workers)
    return biases, [(job, run) for (job, _, _), run in zip(items, runs)]


def schematic_ratio(schematic: Edge, full: Edge) -> float | None:
    """The greater of full over schematic and its inverse; None where either is missing."""
    if schematic.t50 is None or full.t50 is None:
        return None
    return max(full.t50 / schematic.t50, schematic.t50 / full.t50)


def schematic_netlist(cell: str, corner: str, kit=None) -> tuple[str, list[dict]]:
    """The subcircuits of the kit's schematic netlist that ``cell`` reaches, with the
    model-gap table applied, and the substitutions made (their lines count in that text)."""
    from ..modelgaps import substitute_text
    k = kitmod.kit(kit)
    cell = kitmod.cell_name(cell)
    try:
        text = k.io_spice.read_text(encoding="utf-8", errors="replace")
    except OSError as exc:
        raise PathError(f"{k.io_spice}: {exc.strerror}") from None
    closure = subckt_closure(text, cell, str(k.io_spice))
    return substitute_text(closure, str(k.io_spice), corner=corner, kit=k)


def kit_schematic(cell: str, folder: Path, corner: str, kit=None) -> Path:
    """The kit's schematic netlist of the cell, cut to the subcircuits it reaches and with
    the model-gap table applied, written into ``folder``."""
    k = kitmod.kit(kit)
    text, substitutions = schematic_netlist(cell, corner, k)
    out = Path(folder) / f"{cell}.schematic.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* Generated by ucpad.verify.paths from {k.io_spice}: the subcircuits "
                   f"{cell} reaches, with {len(substitutions)} model-gap substitutions\n"
                   + text)
    return out


_INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?""", re.IGNORECASE)


def assembled_file(netlist: Path, cell: str) -> Path:
    """The file that defines the cell: ``netlist`` itself, or one it includes (signoff's
    netlist includes the assembled one)."""
    netlist = Path(netlist)
    seen, todo = set(), [netlist]
    while todo:
        path = todo.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as exc:
            raise PathError(f"{path}: {exc.strerror}") from None
        if re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.IGNORECASE | re.MULTILINE):
            return path
        for line in text.splitlines():
            m = _INCLUDE.match(line)
            if m:
                todo.append((path.parent / m.group(1)))
    raise PathError(f"{netlist}: no .SUBCKT {cell} in it or in what it includes")


def paired_full(netlist: Path, build: Path, cell: str, corner: str) -> Path:
    """The full RC netlist written with the assembled one that ``netlist`` holds: both are
    outputs of one assemble run, by the SHA-256 that its record gives them."""
    from .. import record
    from ..builddir import assembled_path, full_path
    made = assembled_path(build, cell, corner)
    rec = record.netlist_record_path(made)
    try:
        report = record.load(rec)
    except UcpadError as exc:
        raise PathError(str(exc)) from None
    outputs = report["record"]["outputs"]
    full = full_path(build, cell, corner)
    for path, name in ((assembled_file(netlist, cell), made.name), (full, full.name)):
        if name not in outputs:
            raise PathError(f"{rec} records no {name}: run `ucpad assemble`")
        if not path.is_file():
            raise PathError(f"{path} is missing: run `ucpad assemble`")
        if record.sha256_file(path) != outputs[name]:
            raise PathError(f"{path} is not the {name} that {rec} records: the assembled and "
                            "the full netlist must come from one `ucpad assemble` run")
    return full.resolve()


def _ns(seconds: float) -> str:
    return f"{seconds * 1e9:.6f}"


def main_paths(cell: str, build: Path, netlist=None, header=None, folder=None,
               jobs: int | None = None, kit=None) -> int:
    """The paths bench of one pad: prints each path edge's t50 on both netlists, each run's
    circuit equations and times, the worst error and the count of unmeasured edges; exit 1
    when an ngspice session failed or its usage blocks cannot be read."""
    cell = kitmod.cell_name(cell)
    header = Path(header or _env("SIGNOFF_HEADER"))
    netlist = Path(netlist or _env("SIGNOFF_NETLIST"))
    folder = Path(folder or _env("SIGNOFF_DIR")).resolve() / "paths"
    corner = os.environ.get("SIGNOFF_CORNER") or kitmod.DEFAULT_CORNER
    if corner not in kitmod.CORNERS:
        raise PathError(f"corner {corner!r} is not one of {', '.join(kitmod.CORNERS)}")
    vdd = _volts("SIGNOFF_VDD") if os.environ.get("SIGNOFF_VDD") else kitmod.CORNERS[corner]["vdd"]
    vddio = (_volts("SIGNOFF_VDDIO") if os.environ.get("SIGNOFF_VDDIO")
             else kitmod.CORNERS[corner]["vddio"])
    for name, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise PathError(f"the {name} {path} is missing")
    header, netlist = header.resolve(), netlist.resolve()
    full = paired_full(netlist, build, cell, corner)
    if folder.exists():
        shutil.rmtree(folder)
    workers = jobs or len(os.sched_getaffinity(0))

    selected = cell_paths(cell)
    netlists = {"assembled": netlist, "full": full}
    if any(p.against_schematic for p in selected):
        netlists["schematic"] = kit_schematic(cell, folder, corner, kit)
    biases, runs = bench_runs(cell, netlists, header, folder, corner, vdd, vddio, workers, kit)

    edges: dict[tuple[str, str], dict[str, Edge]] = {}
    failed = []
    for job, run in runs:
        if job.label == "schematic" and not job.path.against_schematic:
            continue
        if run.error:
            failed.append(f"{job.path.label} on the {job.label} netlist: {run.error} "
                          f"({run.log})")
        for edge, result in judge(job.path, biases[job.path.label], run).items():
            edges.setdefault((job.path.name, edge), {})[job.label] = result

    costs, unread = run_costs(runs)

    rows = []
    for p in selected:
        for edge in EDGES:
            results = edges[(p.name, edge)]
            row = Row(p.name, edge, results["assembled"], results["full"])
            rows.append(row)
            for label, result in results.items():
                if result.t50 is None:
                    print(f"paths: {p.name} {edge} on the {label} netlist is unmeasured: "
                          f"{result.why}")
                else:
                    print(f"t50_{p.name}_{edge}_{label}_ns = {_ns(result.t50)}")
            if row.err_pct is not None:
                print(f"err_{p.name}_{edge}_pct = {row.err_pct:.6g}")

    ratio = Pick()
    for p in selected:
        if p.against_schematic:
            for edge in EDGES:
                results = edges[(p.name, edge)]
                value = schematic_ratio(results["schematic"], results["full"])
                if value is None:
                    ratio.offer(math.nan, f"{p.name} {edge}")
                else:
                    ratio.offer(value, f"{p.name} {edge}")
    if ratio.value is not None and math.isfinite(ratio.value):
        print(f"schematic_ratio = {ratio.value:.6g}")

    for p in selected:
        for label in netlists:
            spent = costs.get((p.name, label))
            if spent is None:
                continue
            print(f"equations_{p.name}_{label} = {spent.equations}")
            for edge in EDGES:
                print(f"tran_s_{p.name}_{edge}_{label} = {spent.tran_seconds[edge]:.3f}")
                print(f"elapsed_s_{p.name}_{edge}_{label} = {spent.elapsed_seconds[edge]:.3f}")
            print(f"wall_s_{p.name}_{label} = {spent.wall_seconds:.1f}")

    worst, unmeasured = summary(rows)
    if worst.value is not None:
        print(f"worst_err_pct = {worst.value:.6g}")
        print(f"paths: the worst error is {worst.who}")
    print(f"unmeasured = {unmeasured}")
    for line in failed:
        print(f"paths: ngspice failed: {line}")
    for line in unread:
        print(f"paths: ngspice's usage is unread: {line}")
    return 1 if failed or unread else 0

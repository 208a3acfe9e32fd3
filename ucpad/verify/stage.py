from __future__ import annotations

import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit as kitmod
from .. import mna, prima, record
from ..elmore import elmore
from ..netlist import read as read_netlist
from ..portnet import PortNet
from ..builddir import (fresh_folder, load_port_nets, model_name, pins_by_class,
                        proof_report_path, rc_netlist_path, verify_dir)
from ..handover import CASE_KEYS, model_texts, read_reduction, reduction_inputs
from . import gate
from .deck import Case, deck_text
from .drive import Drive, device_roles, drives
from .points import points, far_loads
from .run import Result, Sessions, run
from ..errors import UcpadError

K_MAX = prima.K_MAX


class VerifyError(UcpadError):
    """The step proof cannot be set up; the message names the cell and net."""


def full_subckt(net: PortNet, name: str) -> str:
    """The net's full RC network as a subcircuit, terminals as ports."""
    lines = [f".subckt {name} " + " ".join(net.port_nodes)]
    for k, (a, b, r) in enumerate(net.res):
        lines.append(f"r{k} {net.nodes[int(a)]} {net.nodes[int(b)]} {float(r)!r}")
    for k, (a, b, c) in enumerate(net.cap):
        other = "0" if b < 0 else net.nodes[int(b)]
        lines.append(f"c{k} {net.nodes[int(a)]} {other} {float(c)!r}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# NETS AND JOBS

@dataclass
class Net:
    net: PortNet
    drives: list[Drive]
    moments: mna.Moments
    ld_text: str                # the Liao-Dai model the held-out set runs
    G: object = None
    C: object = None
    prima: dict = field(default_factory=dict)   # K -> (subcircuit text, q)
    ladder: list = field(default_factory=list)  # (tag, text), smallest model first
    largest: str = ""                           # the candidate with the most parts

    @property
    def name(self) -> str:
        return self.net.name

    def candidate(self, tag: str) -> str:
        return dict(self.ladder)[tag]

    def cases(self, drive: Drive, which: str) -> list[Case]:
        return [Case(p.edge, tuple(float(x) for x in far_loads(drive, p)), float(np.max(tau)))
                for p, tau in zip(points(drive, which), self.elmores(drive, which))]

    def elmores(self, drive: Drive, which: str) -> list[np.ndarray]:
        # also called in the job threads, which start with numpy's default errstate
        try:
            with mna.strict_arithmetic():
                return [elmore(self.moments.m0, self.moments.m1, list(drive.driver),
                               list(drive.far), far_loads(drive, p))
                        for p in points(drive, which)]
        except FloatingPointError as exc:
            raise VerifyError(self.net.arithmetic_message(exc, "its Elmore delays")) from exc


@dataclass
class Job:
    net: Net
    drive: Drive
    model: str          # full, prima, liaodai
    which: str          # training, held_out
    text: str           # the subcircuit
    subckt: str
    K: int = 0
    tag: str = ""       # the Liao-Dai candidate, on the training set
    folder: Path = None
    result: Result = None
    cases: list = field(default_factory=list)


def folder_name(job: Job) -> str:
    net = re.sub(r"[^A-Za-z0-9_]", "_", job.net.name)
    model = f"prima{job.K}" if job.model == "prima" else job.model
    if job.tag:
        model += "_" + re.sub(r"[^A-Za-z0-9_]", "_", job.tag)
    return f"{net}__{job.drive.name}__{model}__{job.which}"


class Progress:
    """Sessions of the proof as they end. A line is printed each time as many sessions as
    there are workers have ended in a batch, and at the batch's end."""

    def __init__(self, say, total: int, workers: int, t0: float, whole: str = "proof"):
        self.say = say
        self.whole = whole
        self.total = total      # the counted plan, corrected as each batch is made
        self.every = max(1, workers)
        self.t0 = t0
        self.done = 0
        self.batch, self.size, self.ended_in_batch = "", 0, 0

    def begin(self, batch: str, size: int, counted: int) -> None:
        """A batch of ``size`` sessions, where the plan counted ``counted``."""
        self.total += size - counted
        self.batch, self.size, self.ended_in_batch = batch, size, 0

    def ended(self) -> None:
        self.done += 1
        self.ended_in_batch += 1
        if self.ended_in_batch % self.every == 0 or self.ended_in_batch == self.size:
            self.say(f"{self.batch}: {self.ended_in_batch}/{self.size}, {self.whole} "
                     f"{self.done}/{self.total} sessions, {time.perf_counter() - self.t0:.0f} s")


def run_jobs(jobs: list[Job], root: Path, workers: int, progress: Progress | None = None) -> None:
    """One run folder a job, one ngspice thread a run, `workers` runs at once."""
    sessions = Sessions()

    def one(job: Job) -> None:
        job.folder = root / folder_name(job)
        job.folder.mkdir(parents=True, exist_ok=True)
        job.cases = job.net.cases(job.drive, job.which)
        title = f"{job.net.net.cell} {job.net.name}, {job.model}, {job.drive.name}, {job.which}"
        deck = job.folder / "deck.sp"
        deck.write_text(deck_text(title, job.text, job.subckt, job.net.net.n_terminals,
                                  job.drive, job.cases))
        job.result = run(deck, len(job.cases), len(job.drive.far), sessions)

    # largest decks first, so the PAD nets do not start last
    order = sorted(jobs, key=lambda j: -len(j.text) * len(j.net.drives))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = []
        try:
            for j in order:
                futures.append(pool.submit(one, j))
            for future in as_completed(futures):
                future.result()
                if progress is not None:
                    progress.ended()

        # An interrupt or a failed job ends the batch. Running sessions are killed and
        # queued ones dropped before the pool joins its threads, so that no thread is
        # left writing into a folder that the stage is about to remove.
        except BaseException:
            sessions.stop()
            for future in futures:
                future.cancel()
            raise


def prima_text(net: Net, K: int) -> tuple[str, int]:
    """PRIMA's simulation model of order K, internal block diagonal, made once a net."""
    if K not in net.prima:
        try:
            with mna.strict_arithmetic():
                pm = prima.diagonalize(prima.reduce(net.G, net.C, net.net.ports, K=K,
                                                    names=net.net.nodes))
                if not np.any(pm.ct):
                    raise prima.PrimaError("C~ is the zero matrix: every capacitor of the "
                                           "net is 0")
                text = prima.subckt(pm, "dut_prima", net.net.port_nodes)
        except FloatingPointError as exc:
            raise VerifyError(net.net.arithmetic_message(exc, f"its PRIMA model of order {K}")
                              ) from exc
        except mna.MNAError as exc:
            raise VerifyError(f"{net.net.where}: PRIMA model of order {K}: {exc}") from exc
        net.prima[K] = (text, int(pm.q))
    return net.prima[K]


def job(net: Net, drive: Drive, model: str, which: str, K: int = 0, tag: str = "") -> Job:
    if model == "full":
        return Job(net, drive, model, which, full_subckt(net.net, "dut_full"), "dut_full")
    if model == "liaodai":
        name = model_name(net.net.cell, net.name)
        text = net.candidate(tag) if tag else net.ld_text
        return Job(net, drive, model, which, text, name, tag=tag)
    text, _ = prima_text(net, K)
    return Job(net, drive, model, which, text, "dut_prima", K=K)


# PRIMA ORDER ON THE TRAINING SET

def training_verdict(full: list[Job], model: list[Job]) -> tuple[str, str]:
    """('holds' | 'misses' | 'failed', detail) of one net's PRIMA model on training."""
    for j in full + model:
        if j.result.error is not None:
            return "failed", f"ngspice error in {j.result.log}: {j.result.error}"
    for f, m in zip(full, model):
        for key, t in f.result.t50.items():
            if t is None or m.result.t50[key] is None:
                what = f if t is None else m
                return "failed", f"unmeasured {key} in {what.result.log}: {what.result.why[key]}"
            if not gate.holds(m.result.t50[key], t):
                return "misses", f"{f.drive.name} case {key[0]} far {key[1]}"
    return "holds", ""


def choose_orders(nets: list[Net], root: Path, workers: int, log,
                  progress: Progress | None = None) -> tuple[dict, dict, list[Job]]:
    """K and the Liao-Dai partition of each net, on the training set, in rounds.

    Round r runs PRIMA of order r on each net whose order is still open and the r-th
    smallest Liao-Dai candidate on each net whose partition is still open. K is raised
    until every far port holds the gate, capped at K_MAX. The partition is the smallest
    candidate that holds; where none does, the candidate with the most parts
    (``largest``). A training error fails the net's PRIMA order or partition and never
    moves on to the next one."""
    progress = progress or Progress(lambda line: None, 0, workers, time.perf_counter())
    full = [job(n, d, "full", "training") for n in nets for d in n.drives]
    state = {n.name: dict(status="open", K=0, q=None, detail="") for n in nets}
    parts = {n.name: dict(status="open", tag=None, detail="", tried=[]) for n in nets}
    spent = list(full)
    progress.begin("training full", len(full), len(full))
    run_jobs(full, root, workers, progress)
    by_net = {n.name: [j for j in full if j.net is n] for n in nets}

    rounds = max([K_MAX] + [len(n.ladder) for n in nets])
    for r in range(1, rounds + 1):
        open_k = [n for n in nets if state[n.name]["status"] == "open" and r <= K_MAX]
        open_p = [n for n in nets if parts[n.name]["status"] == "open"]
        if not open_k and not open_p:
            break
        jobs = [job(n, d, "prima", "training", r) for n in open_k for d in n.drives]
        jobs += [job(n, d, "liaodai", "training", tag=n.ladder[r - 1][0])
                 for n in open_p for d in n.drives]
        counted = 2 * len(full) if r == 1 else 0   # the plan counts the first round only
        progress.begin(f"training round {r}", len(jobs), counted)
        run_jobs(jobs, root, workers, progress)
        spent += jobs
        for n in open_k:
            verdict, detail = training_verdict(
                by_net[n.name], [j for j in jobs if j.net is n and j.model == "prima"])
            st = state[n.name]
            st.update(K=r, detail=detail)
            if verdict == "holds":
                st["status"] = "chosen"
            elif verdict == "failed":
                st["status"] = "failed"
            elif r == K_MAX:
                st["status"] = "cap"
        for n in open_p:
            tag = n.ladder[r - 1][0]
            verdict, detail = training_verdict(
                by_net[n.name], [j for j in jobs if j.net is n and j.model == "liaodai"])
            pt = parts[n.name]
            pt["tried"].append(dict(tag=tag, verdict=verdict, detail=detail))
            if verdict == "holds":
                pt.update(status="chosen", tag=tag, detail="")
            elif verdict == "failed":
                pt.update(status="failed", tag=tag, detail=detail)
            elif r == len(n.ladder):
                pt.update(status="largest", tag=n.largest, detail=detail)
        log(f"training round {r}: PRIMA K = {r} on {len(open_k)} nets, "
            f"{sum(state[n.name]['status'] == 'chosen' for n in open_k)} hold; Liao-Dai "
            f"candidate {r} on {len(open_p)} nets, "
            f"{sum(parts[n.name]['status'] == 'chosen' for n in open_p)} hold")
    for n in nets:
        if state[n.name]["status"] != "failed":
            state[n.name]["q"] = prima_text(n, state[n.name]["K"])[1]
        if parts[n.name]["status"] in ("chosen", "largest"):
            n.ld_text = n.candidate(parts[n.name]["tag"])
    return state, parts, spent


# HELD-OUT GATE

def held_out_rows(nets: list[Net], jobs: list[Job], orders: dict) -> list[dict]:
    """One row a net, drive, held-out point and far port, with t50 of each model."""
    rows = []
    for n in nets:
        for d in n.drives:
            mine = {j.model: j for j in jobs if j.net is n and j.drive is d}
            taus = n.elmores(d, "held_out")
            for c, point in enumerate(points(d, "held_out")):
                for i, k in enumerate(d.far):
                    row = dict(net=n.name, drive=d.name, far=n.net.port_nodes[k],
                               load=far_loads(d, point)[i], pin_load=point.load
                               if d.pin is not None else None, edge=point.edge,
                               elmore=float(taus[c][i]), case_elmore=float(np.max(taus[c])))
                    for model, j in mine.items():
                        row[model] = j.result.t50[(c, i)]
                        if row[model] is None:
                            row[f"{model}_why"] = j.result.why.get((c, i), "unmeasured")
                    row["prima_K"] = orders[n.name]["K"] if "prima" in mine else None
                    rows.append(row)
    return rows


def judge(rows: list[dict], orders: dict) -> dict:
    """Errors of each row and the figures of the pad."""
    unmeasured = 0
    for row in rows:
        models = [m for m in ("liaodai", "prima") if m in row]
        if row["full"] is None or any(row[m] is None for m in models):
            row["unmeasured"] = True
            unmeasured += 1
            continue
        row["unmeasured"] = False
        for m in models:
            row[f"{m}_excess"] = gate.excess(row[m], row["full"])
            row[f"{m}_abs"] = abs(row[m] - row["full"])
            row[f"{m}_rel"] = row[f"{m}_abs"] / abs(row["full"]) if row["full"] else float("inf")

    measured = [r for r in rows if not r["unmeasured"]]
    ld_missed = sorted({r["net"] for r in measured if not r["liaodai_excess"] <= 0})
    ld_rows = [r for r in measured if r["net"] not in ld_missed]
    pr_rows = [r for r in measured if "prima" in r]
    misses = {n: gate.worst([r for r in measured if r["net"] == n], "liaodai_excess")
              for n in ld_missed}

    # Elmore is the ramp delay only once the response has settled inside the ramp
    slow = max(r["edge"] for r in rows) if rows else None
    settled = [r for r in measured
               if r["edge"] == slow and slow >= gate.ELMORE_EDGE_ELMORES * r["case_elmore"]]
    el_rows = [dict(r, elmore_excess=gate.elmore_excess(r["full"], r["elmore"]))
               for r in settled]

    def case(row):
        return None if row is None else {k: row[k] for k in CASE_KEYS}

    def top(sub, key):
        return gate.worst_pick(sub, key).value

    return dict(
        cases=len(rows), measured=len(measured), unmeasured=unmeasured,
        ld_worst_excess=top(ld_rows, "liaodai_excess"),
        prima_worst_excess=top(pr_rows, "prima_excess"),
        ld_worst_rel=top(ld_rows, "liaodai_rel"), prima_worst_rel=top(pr_rows, "prima_rel"),
        ld_worst_abs=top(ld_rows, "liaodai_abs"), prima_worst_abs=top(pr_rows, "prima_abs"),
        elmore_worst_excess=top(el_rows, "elmore_excess"),
        elmore_worst=gate.worst(el_rows, "elmore_excess"),
        worst_cases={key: case(gate.worst(sub, key)) for key, sub in (
            ("liaodai_excess", ld_rows), ("prima_excess", pr_rows),
            ("liaodai_rel", ld_rows), ("prima_rel", pr_rows), ("elmore_excess", el_rows))},
        elmore_cases=len(el_rows),
        elmore_unsettled=sum(r["edge"] == slow for r in measured) - len(el_rows),
        ld_misses=[dict(net=n, worst_excess_ps=misses[n]["liaodai_excess"] * 1e12,
                        far=misses[n]["far"], drive=misses[n]["drive"]) for n in ld_missed],
        prima_left_out=sorted(n for n, st in orders.items() if st["status"] != "chosen"),
    )


# THE STAGE

def largest_candidate(candidates: list[dict]) -> str:
    """Tag of the candidate with the most parts, the one with more elements on a tie."""
    if not candidates:
        raise VerifyError("a net with no candidate model")
    return max(candidates, key=lambda c: (c["parts"], c["r"] + c["c"]))["tag"]


def load_nets(build: Path, cell: str, kit=None) -> tuple[list[Net], list[str]]:
    """Nets with far ports, and the names of those without."""
    pins_by_class(build, cell, kit)      # a missing or garbled pins.json fails here, naming it

    # The direction picks the drives, and pins.json is checked against the kit by name and
    # class only, so it is taken from the kit's own layout.
    direction = {p.name: p.direction for p in kitmod.cell_pins(kitmod.kit(kit), cell)}
    roles = device_roles(read_netlist(rc_netlist_path(build, cell)))
    reduction = {row["net"]: row for row in read_reduction(build, cell)["nets"]}
    out, alone = [], []
    for net in load_port_nets(build, cell, kit):
        ways = drives(net, roles, direction.get(net.pins[0], ""), cell)
        if not ways:
            alone.append(net.name)
            continue
        if net.name not in reduction:
            raise VerifyError(f"{net.where}: the reduction's report has no row of the net")
        candidates = reduction[net.name]["ladder"]
        ladder = [(c["tag"], model_texts(build, cell, [net], {net.name: c["tag"]})[net.name])
                  for c in candidates]
        largest = largest_candidate(candidates)
        G, C = net.matrices()
        try:
            with mna.strict_arithmetic():
                mom = mna.moments(G, C, net.ports, names=net.nodes)
        except FloatingPointError as exc:
            raise VerifyError(net.arithmetic_message(exc, "its moments")) from exc
        except mna.MNAError as exc:
            raise VerifyError(f"{net.where}: {exc}") from exc
        out.append(Net(net, ways, mom, ladder[0][1], G, C, ladder=ladder, largest=largest))
    return out, alone


def plan(nets: list[Net], previous: dict | None) -> dict:
    """Sessions and cases of the proof before it runs (PRIMA at K = 1 and each net's
    smallest Liao-Dai candidate; every further round adds one session a drive of the nets
    still open), and the CPU seconds they would take at the previous run's measured
    seconds a session."""
    sessions = sum(len(n.drives) for n in nets)
    cost = previous.get("cost") if isinstance(previous, dict) else None
    cost = cost if isinstance(cost, dict) else {}
    out = {}
    for which in ("training", "held_out"):
        cases = sum(len(points(d, which)) for n in nets for d in n.drives)
        for model in ("full", "prima", "liaodai"):
            key = f"{model} {which}"
            row = dict(decks=sessions, cases=cases, seconds=None)
            seen = cost.get(key)

            # The last run's cost only sets the estimate printed before the run, so a
            # garbled one is passed over.
            if (isinstance(seen, dict) and isinstance(seen.get("decks"), int)
                    and seen["decks"] > 0 and isinstance(seen.get("seconds"), (int, float))):
                row["seconds"] = sessions * seen["seconds"] / seen["decks"]
            out[key] = row
    return out


def verify_cell(build: Path, cell: str, workers: int, log=print, kit=None,
                command: str | None = None) -> dict:
    t0 = time.perf_counter()
    build = Path(build)
    final = verify_dir(build, cell)
    command = command or f"ucpad verify --cell {kitmod.short_name(cell)}"

    # the last run's seconds a session, read before its folder goes
    previous = None
    if proof_report_path(build, cell).is_file():
        try:
            previous = json.loads(proof_report_path(build, cell).read_text())
        except ValueError:
            previous = None

    with fresh_folder(final) as out:
        report = _verify(build, cell, out, workers, log, kit, previous, t0)
        text = json.dumps(report, indent=1).replace(str(out), str(final))
        report = json.loads(text)
        report["record"] = record.stamp(build, command, report.pop("inputs"), out,
                                        record.files_under(out))
        (out / "report.json").write_text(json.dumps(report, indent=1))
    return report


def _verify(build: Path, cell: str, out: Path, workers: int, log, kit, previous,
            t0: float) -> dict:
    runs = out / "runs"
    short = kitmod.short_name(cell)

    def say(line: str) -> None:
        log(f"verify {short}: {line}")

    inputs = reduction_inputs(build, cell)
    nets, alone = load_nets(build, cell, kit)
    say(f"{len(nets)} nets with far ports, {len(alone)} without "
        f"({', '.join(alone) or 'none'}), {workers} workers")

    counted = plan(nets, previous)
    sessions = sum(r["decks"] for r in counted.values())
    total = [r["seconds"] for r in counted.values()]
    say(f"to run: {sessions} sessions, {sum(r['cases'] for r in counted.values())} cases"
        + (f", about {sum(total):.0f} CPU s at the last run's seconds a session"
           if all(t is not None for t in total) else ""))

    progress = Progress(say, sessions, workers, t0)
    orders, partitions, training = choose_orders(nets, runs, workers, say, progress)

    # the held-out set, read once after every choice
    held = []
    for n in nets:
        if orders[n.name]["status"] == "failed" or partitions[n.name]["status"] == "failed":
            continue
        for d in n.drives:
            held.append(job(n, d, "full", "held_out"))
            held.append(job(n, d, "liaodai", "held_out"))
            if orders[n.name]["status"] == "chosen":
                held.append(job(n, d, "prima", "held_out", orders[n.name]["K"]))
    progress.begin("held out", len(held),
                   sum(r["decks"] for key, r in counted.items() if key.endswith("held_out")))
    run_jobs(held, runs, workers, progress)
    rows = held_out_rows(nets, held, orders)
    figures = judge(rows, orders)

    for n in nets:
        if orders[n.name]["status"] == "chosen":
            text, _ = prima_text(n, orders[n.name]["K"])
            name = model_name(cell, n.name) + "__prima"
            (out / f"{name}.sp").write_text(text.replace("dut_prima", name))

    cost = {}
    for j in training + held:
        key = f"{j.model} {j.which}"
        c = cost.setdefault(key, dict(decks=0, cases=0, seconds=0.0, slowest=0.0))
        c["decks"] += 1
        c["cases"] += len(j.cases)
        c["seconds"] += j.result.seconds
        c["slowest"] = max(c["slowest"], j.result.seconds)

    # each net's held-out decks, full network beside its Liao-Dai model, one run
    deck_seconds = {}
    for j in held:
        if j.model in ("full", "liaodai"):
            row = deck_seconds.setdefault(j.net.name, dict(full=0.0, liaodai=0.0))
            row[j.model] += j.result.seconds
    report = dict(
        cell=cell, nets_no_far_port=alone, orders=orders, partitions=partitions,
        figures=figures, deck_seconds=deck_seconds,
        models={n.name: record.sha256_text(n.ld_text) for n in nets
                if partitions[n.name]["status"] != "failed"},
        terminals={n.name: n.net.n_terminals for n in nets},
        drives={n.name: [dict(name=d.name, driver=len(d.driver), far=len(d.far))
                         for d in n.drives] for n in nets},
        plan=counted, cost=cost, workers=workers, seconds=time.perf_counter() - t0, rows=rows,
        inputs=[str(p) for p in inputs])
    return report


def workers_default() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def main_verify(cells: list[str], build: Path, workers: int | None = None, kit=None,
                command: str | None = None, log=print) -> list[dict]:
    workers = workers or workers_default()
    out = []
    for c in cells:
        cell = kitmod.cell_name(c)
        cmd = command or f"ucpad --build {build} verify --cell {kitmod.short_name(cell)}"
        rep = verify_cell(Path(build), cell, workers, log=log, kit=kit, command=cmd)
        f = rep["figures"]
        log(f"verify {kitmod.short_name(cell)}: {f['cases']} held-out cases, "
            f"{f['unmeasured']} unmeasured, {len(f['ld_misses'])} Liao-Dai misses, "
            f"{rep['seconds']:.1f} s, wrote {verify_dir(build, cell)}")
        out.append(rep)
    return out

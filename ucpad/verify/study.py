from __future__ import annotations

import json
import math
import time
from pathlib import Path

from .. import kit as kitmod
from .. import record
from ..builddir import fresh_folder, reduce_dir
from ..errors import UcpadError
from ..handover import read_reduction, reduction_inputs
from ..record import COUNT, FLAG, NUMBER, TEXT, ListOf, OrNone
from . import gate, stage
from .points import SETS, far_loads, points

STUDY_DIR = "study"
COMMAND = "python3 -m ucpad study"
PS = 1e-12

PADS = ("gpiov2", "xres4v2")                                # the PAD net of each
SMALL_NETS = (("gpiov2", "IN_H"), ("gpiov2", "AMUXBUS_A"))
STATUSES = ("measured", "unmeasured", "error")


class StudyError(UcpadError):
    """A study that cannot be set up, or a study report that cannot be read."""


def studied() -> list[tuple[str, str]]:
    """(pad, net) of every net the study runs, in report order."""
    return [(pad, "PAD") for pad in PADS] + list(SMALL_NETS)


def report_path(build: Path) -> Path:
    return Path(build) / STUDY_DIR / "report.json"


# ERRORS OF ONE CANDIDATE

def case_rows(full: list[stage.Job], model: list[stage.Job]) -> list[dict]:
    """One row a drive, training point and far port, with t50 of both models."""
    rows = []
    for f, m in zip(full, model):
        names = f.net.net.port_nodes
        for c, point in enumerate(points(f.drive, "training")):
            loads = far_loads(f.drive, point)
            for i, k in enumerate(f.drive.far):
                rows.append(dict(drive=f.drive.name, far=names[k], load=float(loads[i]),
                                 edge=point.edge, full=f.result.t50[(c, i)],
                                 model=m.result.t50[(c, i)],
                                 full_why=f.result.why.get((c, i), ""),
                                 model_why=m.result.why.get((c, i), ""),
                                 full_log=f.result.log, model_log=m.result.log))
    return rows


def session_errors(jobs: list[stage.Job]) -> list[str]:
    return [f"ngspice error in {j.result.log}: {j.result.error}" for j in jobs
            if j.result.error is not None]


def worst_errors(rows: list[dict], errors: list[str] = ()) -> dict:
    """Worst |dt50|, |dt50| / t50 and gate excess over the rows. An ngspice error or an
    unmeasured row gives no figure at all, because a worst value over the measured rows
    alone could pass a broken candidate."""
    out = dict(status="measured", detail="", cases=len(rows),
               unmeasured=sum(r["full"] is None or r["model"] is None for r in rows),
               worst_abs_ps=None, worst_rel=None, worst_excess_ps=None, holds=None,
               worst_case=None)
    if errors:
        return dict(out, status="error", detail="; ".join(errors))
    if not rows:
        return dict(out, status="unmeasured", detail="no training case")
    for r in rows:
        if r["full"] is None or r["model"] is None:
            side = "full" if r["full"] is None else "model"
            return dict(out, status="unmeasured",
                        detail=f"{r['drive']} far {r['far']} load {r['load']:.3g} F edge "
                               f"{r['edge']:.3g} s: {side} {r[side + '_why'] or 'unmeasured'} "
                               f"({r[side + '_log']})")

    errors_of = []
    for r in rows:
        delta = abs(r["model"] - r["full"])
        errors_of.append(dict(r, abs=delta, rel=delta / abs(r["full"]) if r["full"] else math.inf,
                              excess=gate.excess(r["model"], r["full"])))
    worst = gate.worst_pick(errors_of, "excess")
    case = {k: worst.who[k] for k in ("drive", "far", "load", "edge", "full", "model")}
    return dict(out, worst_abs_ps=gate.worst_pick(errors_of, "abs").value / PS,
                worst_rel=gate.worst_pick(errors_of, "rel").value,
                worst_excess_ps=worst.value / PS, holds=worst.value <= 0, worst_case=case)


# THE STUDY

def candidate_entry(row: dict, full: list[stage.Job], model: list[stage.Job]) -> dict:
    keep = ("tag", "partitioner", "setting", "value", "same", "r", "c", "nodes",
            "elements_ratio", "nodes_ratio", "parts", "inside")
    entry = {k: row[k] for k in keep}
    entry.update(worst_errors(case_rows(full, model), session_errors(full + model)))
    entry["seconds"] = sum(j.result.seconds for j in model)
    return entry


def study_pad(build: Path, cell: str, names: list[str], root: Path, workers: int, kit,
              say) -> list[dict]:
    """Every candidate of each named net of one pad against its full network."""
    nets, alone = stage.load_nets(build, cell, kit)
    by_name = {n.name: n for n in nets}
    rows = {r["net"]: r for r in read_reduction(build, cell)["nets"]}
    for name in names:
        if name not in by_name:
            why = "it has one terminal" if name in alone else "the pad has no such port net"
            raise StudyError(f"{cell}: port net {name} cannot be studied: {why}")
    chosen = [by_name[name] for name in names]

    full = {n.name: [stage.job(n, d, "full", "training") for d in n.drives] for n in chosen}
    model = {(n.name, tag): [stage.job(n, d, "liaodai", "training", tag=tag) for d in n.drives]
             for n in chosen for tag, _ in n.ladder}
    jobs = [j for js in full.values() for j in js] + [j for js in model.values() for j in js]
    short = kitmod.short_name(cell)
    progress = stage.Progress(say, len(jobs), workers, time.perf_counter())
    progress.begin(f"{short} training", len(jobs), len(jobs))
    stage.run_jobs(jobs, root, workers, progress)

    out = []
    for n in chosen:
        row = rows[n.name]
        errors = session_errors(full[n.name])
        out.append(dict(
            pad=short, cell=cell, net=n.name, terminals=n.net.n_terminals,
            drives=[dict(name=d.name, driver=len(d.driver), far=len(d.far),
                         cases=len(points(d, "training"))) for d in n.drives],
            full=dict(row["full"], status="error" if errors else "measured",
                      detail="; ".join(errors),
                      seconds=sum(j.result.seconds for j in full[n.name])),
            candidates=[candidate_entry(c, full[n.name], model[n.name, c["tag"]])
                        for c in row["ladder"]]))
    return out


def failures(report: dict) -> list[str]:
    out = []
    for net in report["nets"]:
        where = f"{net['pad']} {net['net']}"
        if net["full"]["status"] != "measured":
            out.append(f"{where} full network: {net['full']['detail']}")
        out += [f"{where} {c['tag']}: {c['status']}: {c['detail']}"
                for c in net["candidates"] if c["status"] != "measured"]
    return out


def main_study(build: Path, jobs: int | None = None, kit=None, command: str = COMMAND,
               log=print) -> int:
    """Runs the study and writes build/study/report.json; 1 when a run failed or a case
    went unmeasured."""
    build = Path(build)
    t0 = time.perf_counter()
    cores = stage.workers_default()
    workers = min(jobs or cores, cores)
    pads = {}
    for pad, net in studied():
        pads.setdefault(kitmod.cell_name(pad), []).append(net)

    def say(line: str) -> None:
        log(f"study {line}")

    final = build / STUDY_DIR
    with fresh_folder(final) as out:
        inputs = []
        for cell in pads:
            inputs += reduction_inputs(build, cell) + [reduce_dir(build, cell) / "report.json"]
        say(f"{sum(map(len, pads.values()))} nets, {workers} ngspice runs at once "
            f"({cores} cores open to this process)")
        nets = []
        for cell, names in pads.items():
            nets += study_pad(build, cell, names, out / "runs" / kitmod.short_name(cell),
                              workers, kit, say)
        report = dict(nets=nets, training=SETS["training"], gate=dict(rel=gate.REL,
                      floor=gate.FLOOR), jobs=jobs, workers=workers, cores=cores,
                      seconds=time.perf_counter() - t0)
        report = json.loads(json.dumps(report).replace(str(out), str(final)))
        report["record"] = record.stamp(build, command, inputs, out, record.files_under(out))
        (out / "report.json").write_text(json.dumps(report, indent=1) + "\n")

    for net in report["nets"]:
        for c in net["candidates"]:
            figures = (f"worst {c['worst_abs_ps']:.3g} ps, {c['worst_rel']:.3g} of t50, "
                       f"{'holds' if c['holds'] else 'misses'}"
                       if c["status"] == "measured" else c["status"])
            say(f"{net['pad']} {net['net']} {c['tag']}: elements {c['elements_ratio']:.3f}, "
                f"{figures}, {c['seconds']:.1f} s (full {net['full']['seconds']:.1f} s)")
    failed = failures(report)
    for line in failed:
        say(f"failed: {line}")
    say(f"wrote {report_path(build)}, {sum(len(n['candidates']) for n in report['nets'])} "
        f"candidates, {len(failed)} failed, {report['seconds']:.0f} s")
    return 1 if failed else 0


# READING THE REPORT

CASE_SHAPE = {"drive": TEXT, "far": TEXT, "load": NUMBER, "edge": NUMBER, "full": NUMBER,
              "model": NUMBER}
CANDIDATE_SHAPE = {
    "tag": TEXT, "partitioner": TEXT, "setting": TEXT, "value": NUMBER,
    "same": ListOf(TEXT, empty=True), "r": COUNT, "c": COUNT, "nodes": COUNT,
    "elements_ratio": NUMBER, "nodes_ratio": NUMBER, "parts": COUNT,
    "inside": {"parts": COUNT, "full_elements": COUNT, "model_elements": COUNT},
    "status": TEXT, "detail": TEXT, "cases": COUNT, "unmeasured": COUNT,
    "worst_abs_ps": OrNone(NUMBER), "worst_rel": OrNone(NUMBER),
    "worst_excess_ps": OrNone(NUMBER), "holds": OrNone(FLAG), "worst_case": OrNone(CASE_SHAPE),
    "seconds": NUMBER,
}
REPORT_SHAPE = {
    "nets": ListOf({
        "pad": TEXT, "cell": TEXT, "net": TEXT, "terminals": COUNT,
        "drives": ListOf({"name": TEXT, "driver": COUNT, "far": COUNT, "cases": COUNT}),
        "full": {"r": COUNT, "c": COUNT, "nodes": COUNT, "status": TEXT, "detail": TEXT,
                 "seconds": NUMBER},
        "candidates": ListOf(CANDIDATE_SHAPE),
    }),
    "workers": COUNT, "jobs": OrNone(COUNT), "cores": COUNT, "seconds": NUMBER,
}
FIGURES = ("worst_abs_ps", "worst_rel", "worst_excess_ps", "holds", "worst_case")


def status_problems(report: dict) -> list[str]:
    """Entries whose status and figures disagree: a measured candidate with a figure
    missing, a failed one with a figure or without its reason."""
    out = []
    for k, net in enumerate(report["nets"]):
        if net["full"]["status"] not in ("measured", "error"):
            out.append(f"nets[{k}].full has status {net['full']['status']!r}")
        for j, c in enumerate(net["candidates"]):
            where = f"nets[{k}] ({net['pad']} {net['net']}) candidate {c['tag']}"
            if c["status"] not in STATUSES:
                out.append(f"{where} has status {c['status']!r}")
            elif c["status"] == "measured":
                out += [f"{where} is measured without {f}" for f in FIGURES if c[f] is None]
                if c["unmeasured"]:
                    out.append(f"{where} is measured with {c['unmeasured']} unmeasured cases")
            else:
                out += [f"{where} is {c['status']} but holds {f}" for f in FIGURES
                        if c[f] is not None]
                if not c["detail"]:
                    out.append(f"{where} is {c['status']} without its reason")
    names = [(n["pad"], n["net"]) for n in report["nets"]]
    out += [f"{pad} {net} is missing" for pad, net in studied() if (pad, net) not in names]
    return out


def read_report(build: Path) -> dict:
    """build/study/report.json with its record, every entry's shape and status checked,
    and the reductions it ran on still the ones on disk."""
    path = report_path(build)
    if not path.is_file():
        raise StudyError(f"{path} is missing: run `ucpad study` first")
    report = record.load(path)
    wrong = record.shape_problems(report, REPORT_SHAPE)
    if not wrong:
        wrong = status_problems(report)
    if wrong:
        more = f" and {len(wrong) - 5} more" if len(wrong) > 5 else ""
        raise StudyError(f"{path}: {'; '.join(wrong[:5])}{more}: run `ucpad study` again")
    record.check_inputs(build, path, report)
    return report

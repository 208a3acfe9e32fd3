from __future__ import annotations

import json
import math
import time
from pathlib import Path

from .. import kit as kitmod
from .. import record
from ..builddir import fresh_folder, reduce_dir
from ..errors import UcpadError
from ..handover import kept_nets, read_reduction, reduction_inputs
from ..record import COUNT, FLAG, NUMBER, TEXT, ListOf, OrNone
from . import gate, stage
from .points import FAR_LOAD_WITH_PIN, SETS, far_loads, points

STUDY_DIR = "study"
COMMAND = "python3 -m ucpad study"
PS = 1e-12

PADS = ("gpiov2", "xres4v2")                                # the PAD net of each
SMALL_NETS = (("gpiov2", "IN_H"), ("gpiov2", "AMUXBUS_A"))
STATUSES = ("measured", "unmeasured", "error")
SYMLOG_FLOOR = 1e-7         # relative error where the plot's axis turns linear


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
    progress = stage.Progress(say, len(jobs), workers, time.perf_counter(), whole="study")
    progress.begin(f"{short} training", len(jobs), len(jobs))
    stage.run_jobs(jobs, root, workers, progress)

    out = []
    for n in chosen:
        row = rows[n.name]
        errors = session_errors(full[n.name])
        gaps = [f"{j.drive.name} case {c} far {j.net.net.port_nodes[j.drive.far[i]]}: "
                f"{j.result.why.get((c, i), 'unmeasured')} ({j.result.log})"
                for j in full[n.name] for (c, i), t in j.result.t50.items() if t is None]
        status = "error" if errors else "unmeasured" if gaps else "measured"
        out.append(dict(
            pad=short, cell=cell, net=n.name, terminals=n.net.n_terminals,
            drives=[dict(name=d.name, driver=len(d.driver), far=len(d.far),
                         cases=len(points(d, "training"))) for d in n.drives],
            full=dict(row["full"], status=status, detail="; ".join(errors or gaps[:1]),
                      seconds=sum(j.result.seconds for j in full[n.name])),
            candidates=[candidate_entry(c, full[n.name], model[n.name, c["tag"]])
                        for c in row["ladder"]]))
    return out


def study_inputs(build: Path, cells: list[str]) -> list[Path]:
    """The extractions and reductions the study reads, each checked against its record."""
    out = []
    for cell in cells:
        out += reduction_inputs(build, cell) + [reduce_dir(build, cell) / "report.json"]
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
        inputs = study_inputs(build, list(pads))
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
    "training": {"loads": ListOf(NUMBER), "pin_loads": ListOf(NUMBER), "edges": ListOf(NUMBER)},
    "gate": {"rel": NUMBER, "floor": NUMBER},
    "workers": COUNT, "jobs": OrNone(COUNT), "cores": COUNT, "seconds": NUMBER,
}
FIGURES = ("worst_abs_ps", "worst_rel", "worst_excess_ps", "holds", "worst_case")


def status_problems(report: dict) -> list[str]:
    """Entries whose status and figures disagree: a measured candidate with a figure
    missing, a failed one with a figure or without its reason."""
    out = []
    for k, net in enumerate(report["nets"]):
        if net["full"]["status"] not in STATUSES:
            out.append(f"nets[{k}].full has status {net['full']['status']!r}")
        elif (net["full"]["status"] == "measured") == bool(net["full"]["detail"]):
            out.append(f"nets[{k}].full is {net['full']['status']} with detail "
                       f"{net['full']['detail']!r}")
        for c in net["candidates"]:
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


# WRITE-UP

def _setting(c: dict) -> str:
    if c["partitioner"] == "contraction":
        return f"contraction, beta {c['value']:g}"
    if c["partitioner"] == "mincut":
        return f"min-cut, {c['value']:g} nodes a part"
    return f"{c['partitioner']}, {c['setting']} {c['value']:g}"


def _label(c: dict) -> str:
    return f"β {c['value']:g}" if c["partitioner"] == "contraction" else f"{c['value']:g} n"


def candidate_table(net: dict) -> list[str]:
    full = net["full"]
    out = ["| candidate | partitioner | elements ratio | nodes ratio | parts | worst abs ps | "
           "worst rel | holds | deck s model / full |",
           "|---|---|---:|---:|---:|---:|---:|---|---:|"]
    for c in net["candidates"]:
        tag = c["tag"] + (f" (same cut: {', '.join(c['same'])})" if c["same"] else "")
        if c["status"] == "measured":
            figures = (f"{c['worst_abs_ps']:.3g} | {c['worst_rel']:.3g} | "
                       f"{'yes' if c['holds'] else 'no'}")
        else:
            figures = f"{c['status']} | {c['status']} | no figure"
        out.append(f"| {tag} | {_setting(c)} | {c['elements_ratio']:.3f} | "
                   f"{c['nodes_ratio']:.3f} | {c['parts']} | {figures} | "
                   f"{c['seconds']:.1f} / {full['seconds']:.1f} |")
    return out


def chosen_rows(reduction: dict, proof: dict) -> list[dict]:
    """Each port net of a pad with the model the assembly takes: the partition that the
    step proof chose, the default candidate for a net with no far port, and the full
    network for a net the proof keeps."""
    kept = kept_nets(proof)
    out = []
    for row in reduction["nets"]:
        net = row["net"]
        full = row["full"]["r"] + row["full"]["c"]
        part = proof["partitions"].get(net)
        if net in kept:
            tag, elements = "kept as extracted", full
        else:
            tag = part["tag"] if part else row["default"]
            found = [c for c in row["ladder"] if c["tag"] == tag]
            if not found:
                raise StudyError(f"{proof['cell']}: the step proof chose {tag} for {net}, "
                                 "which the reduction's ladder does not hold")
            elements = found[0]["r"] + found[0]["c"]
            if not part:
                tag += " (no far port)"
        seconds = proof["deck_seconds"].get(net)
        out.append(dict(net=net, tag=tag, full=full, model=elements, seconds=seconds))
    return out


def pad_ratio(rows: list[dict]) -> float:
    return sum(r["model"] for r in rows) / sum(r["full"] for r in rows)


def inside_rows(report: dict) -> list[dict]:
    """The PAD candidates' elements in the parts with internal nodes and elsewhere."""
    out = []
    for net in report["nets"]:
        if net["net"] != "PAD":
            continue
        full = net["full"]["r"] + net["full"]["c"]
        for c in net["candidates"]:
            inside = c["inside"]
            model = c["r"] + c["c"]
            elsewhere = model - inside["model_elements"]
            need = (0.25 * full - elsewhere) / inside["full_elements"] \
                if inside["full_elements"] else None
            out.append(dict(pad=net["pad"], tag=c["tag"], parts=c["parts"],
                            inside_parts=inside["parts"], full=full, model=model,
                            full_inside=inside["full_elements"],
                            model_inside=inside["model_elements"],
                            full_elsewhere=full - inside["full_elements"],
                            model_elsewhere=elsewhere, need=need))
    return out


def markdown(report: dict, reductions: dict, proofs: dict, origin: str,
             png: str = "partitioning.png") -> str:
    """The study's write-up; reductions and proofs are keyed by pad (short name)."""
    train = report["training"]
    rec = report["record"]
    lines = [
        origin,
        "# Partitioning of the port nets", "",
        "Each port net is cut into parts by edge contraction (equation 5.13 of the thesis, "
        "section 5.3, contracting factor beta) and by METIS k-way min-cut (nodes a part). "
        "Every distinct cut is reduced to a Liao-Dai model whose M0, M1 and Ctot are those of "
        "the net, and the ladder of a net lists these candidates from the smallest model "
        "up. We ran every candidate of both PAD nets and of two small GPIO nets against "
        "the full network on the training set in ngspice, one thread a run, "
        f"{report['workers']} runs at once, {report['seconds']:.0f} s in all "
        f"(`{rec['command']}`, commit {rec['commit']}).", "",
        "On the training set each far port carries "
        f"{' or '.join(f'{x * 1e15:g}' for x in train['loads'])} fF, except where the GPIO's "
        f"PAD is driven from its drivers and its pin carries "
        f"{' or '.join(f'{x * 1e12:g}' for x in train['pin_loads'])} pF (the other far ports "
        f"{FAR_LOAD_WITH_PIN * 1e15:g} fF). The edges are "
        f"{' and '.join(f'{x * 1e12:g}' for x in train['edges'])} ps. The "
        "errors are the worst over every training case and far port of a candidate. The "
        f"gate is |dt50| <= max({report['gate']['rel'] * 100:g} % of t50(full), "
        f"{report['gate']['floor'] / PS:g} ps). Deck seconds are the wall time of the "
        "candidate's decks and of the full network's decks in the same run, with other "
        "decks running beside them. ngspice prints each t50 to seven significant digits, "
        "so one unit in the last digit is between 1e-7 and 1e-6 of t50.", "",
        "## Candidates", "",
    ]
    for net in report["nets"]:
        f = net["full"]
        ways = ", ".join(f"{d['name']} ({d['driver']} driving, {d['far']} far, {d['cases']} "
                         "points)" for d in net["drives"])
        lines += [f"### {net['pad']} {net['net']}", "",
                  f"The full network has {f['r']} R, {f['c']} C and {f['nodes']} nodes, and "
                  f"{net['terminals']} terminals. Drives: {ways}."
                  + ("" if f["status"] == "measured" else f" Full network: {f['detail']}."),
                  ""]
        lines += candidate_table(net) + [""]
    lines += [f"![Model size against the worst training error]({png})", "",
              "Filled markers hold the gate on every training case, open ones do not, and "
              "unmeasured candidates are left out. The error axis is logarithmic above "
              f"{SYMLOG_FLOOR:g} and linear below, down to 0.", ""]

    lines += ["## Chosen models of every port net", "",
              "The step proof chose, for each net, the smallest candidate that holds the gate "
              "on the training set, then ran the held-out set once on it. Deck seconds are "
              "those of the held-out decks, the full network beside the chosen model, from "
              "the same run of the proof.", ""]
    totals = []
    for pad, proof in proofs.items():
        rows = chosen_rows(reductions[pad], proof)
        totals.append((pad, rows))
        prec = proof["record"]
        lines += [f"### {pad}", "",
                  f"From `{prec['command']}` at commit {prec['commit']}.", "",
                  "| net | chosen | elements full | elements model | ratio | "
                  "held-out deck s full | model |",
                  "|---|---|---:|---:|---:|---:|---:|"]
        for r in rows:
            s = r["seconds"]
            secs = "none | none" if s is None else f"{s['full']:.2f} | {s['liaodai']:.2f}"
            lines.append(f"| {r['net']} | {r['tag']} | {r['full']} | {r['model']} | "
                         f"{r['model'] / r['full']:.3f} | {secs} |")
        lines.append("")
    lines += ["Over all port nets of a pad, the chosen models hold this share of the full "
              "networks' R and C (a net without a far port takes its smallest candidate, a "
              "kept net its full network):", "",
              "| pad | elements full | elements model | ratio |", "|---|---:|---:|---:|"]
    for pad, rows in totals:
        lines.append(f"| {pad} | {sum(r['full'] for r in rows)} | "
                     f"{sum(r['model'] for r in rows)} | {pad_ratio(rows):.3f} |")
    lines.append("")

    rows = inside_rows(report)
    lines += [
        "## The size goal of 0.25", "",
        "A part without internal nodes is written element for element. A part with internal "
        "nodes is replaced by a model that keeps its M0, M1 and Ctot at its ports, so only "
        "those parts can save elements. The table counts the elements inside them and "
        "elsewhere for every PAD candidate. The last column is the ratio that the parts with "
        "internal nodes would have to reach for the whole model to come to 0.25 of the full "
        "network with the other parts as they are, and it reads unreachable where the other "
        "parts alone hold more than 0.25.", "",
        "| pad | candidate | parts (with internal nodes) | full elements inside | model "
        "elements inside | inside ratio | full / model elements elsewhere | elements ratio | "
        "inside ratio needed |",
        "|---|---|---:|---:|---:|---:|---|---:|---:|"]
    for r in rows:
        inside = (f"{r['model_inside'] / r['full_inside']:.3f}" if r["full_inside"] else "none")
        need = "none" if r["need"] is None else (
            f"{r['need']:.3g}" if r["need"] >= 0 else "unreachable")
        lines.append(f"| {r['pad']} | {r['tag']} | {r['parts']} ({r['inside_parts']}) | "
                     f"{r['full_inside']} | {r['model_inside']} | {inside} | "
                     f"{r['full_elsewhere']} / {r['model_elsewhere']} | "
                     f"{r['model'] / r['full']:.3f} | {need} |")
    lines.append("")
    for pad in dict.fromkeys(r["pad"] for r in rows):
        cut = [r for r in rows if r["pad"] == pad and r["full_inside"]]
        if not cut:
            lines.append(f"No {pad} PAD candidate has a part with internal nodes.")
            continue
        low, high = (f(cut, key=lambda r: r["model_inside"] / r["full_inside"])
                     for f in (min, max))
        ends = [low] if low is high else [low, high]
        span = " and ".join(f"{r['model_inside'] / r['full_inside']:.3f} ({r['tag']})"
                            for r in ends)
        lines.append(
            f"On {pad}, the parts with internal nodes came to "
            f"{'between ' if len(ends) == 2 else ''}{span} of their full "
            f"elements. At {low['tag']} the other parts alone hold "
            f"{low['model_elsewhere'] / low['full']:.3f} of the full network, so "
            + (f"the parts with internal nodes would have to come to {low['need']:.3g} of "
               "theirs." if low["need"] >= 0 else
               "0.25 is out of reach whatever the parts with internal nodes come to."))
        lines.append("")
    return "\n".join(lines) + "\n"


LABEL_PLACES = ((5, 3, "left"), (5, -11, "left"), (-5, 3, "right"), (-5, -11, "right"))


def place_labels(axis, points: list[tuple]) -> None:
    """Each point's label at the first of LABEL_PLACES whose box, estimated from the
    font size, meets no marker and no label placed before it."""
    axis.autoscale_view()
    scale = 72 / axis.figure.dpi
    where = [axis.transData.transform((x, y)) * scale for x, y, _, _ in points]
    taken = [(px - 4, py - 4, px + 4, py + 4) for px, py in where]
    for (px, py), (x, y, colour, text) in sorted(zip(where, points), key=lambda p: p[0][0]):
        width = 4.2 * len(text)
        boxes = []
        for dx, dy, side in LABEL_PLACES:
            left = px + dx if side == "left" else px + dx - width
            boxes.append((left, py + dy, left + width, py + dy + 8))
        free = [k for k, b in enumerate(boxes)
                if not any(b[0] < t[2] and t[0] < b[2] and b[1] < t[3] and t[1] < b[3]
                           for t in taken)]
        k = free[0] if free else 0
        taken.append(boxes[k])
        dx, dy, side = LABEL_PLACES[k]
        axis.annotate(text, (x, y), textcoords="offset points", xytext=(dx, dy), ha=side,
                      fontsize=7, color=colour)


def plot(report: dict, path: Path, origin: str) -> None:
    """Elements ratio against the worst training relative error, one series a net."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    points = []
    for k, net in enumerate(report["nets"]):
        colour = f"C{k}"
        axis.scatter([], [], s=30, color=colour, label=f"{net['pad']} {net['net']}")
        points += [(c["elements_ratio"], c["worst_rel"], colour, c) for c in net["candidates"]
                   if c["status"] == "measured"]

    for x, y, colour, c in points:
        axis.scatter(x, y, s=30, edgecolors=colour, linewidths=1.2,
                     facecolors=colour if c["holds"] else "none", zorder=3)
    axis.axhline(report["gate"]["rel"], color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(0.25, color="grey", linestyle=":", linewidth=0.8)

    # symlog keeps a candidate with no error at all on the plot, at 0
    axis.set_yscale("symlog", linthresh=SYMLOG_FLOOR)
    axis.set_ylim(bottom=-SYMLOG_FLOOR / 2)
    place_labels(axis, [(x, y, colour, _label(c)) for x, y, colour, c in points])
    axis.set_xlabel("model elements / full network elements", fontsize=9)
    axis.set_ylabel("worst training |dt50| / t50(full)", fontsize=9)
    axis.legend(fontsize=8)
    axis.set_title("Liao-Dai candidates: size against worst training error (dashed: "
                   f"{report['gate']['rel'] * 100:g} % of t50, dotted: size 0.25)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None, "Description": origin})
    plt.close(figure)

"""The reduction stage (`ucpad reduce`).

For each port net of a pad's flat RC netlist: its moments M0, M1 (mna) and a ladder of
Liao-Dai models (partition.reduce_net), one for each partition that edge contraction and
METIS give over their settings, each written as the subcircuit ``CELL__PIN``. Every model
of the ladder has the net's M0, M1 and Ctot. The step proof (ucpad.verify) chooses one on
the training set; the smallest is the net's default model, which an assembly without the
proof takes. The report gives, per net, the terminals, the element counts of the full
network beside each candidate's, the M0 row residual and the wall time. PRIMA's models are
made by the step proof, which chooses their order.

Inputs: build/extract/SHORT/CELL.rc.spice and pins.json, checked against the extraction's
record. Outputs: build/reduce/SHORT/CELL__PIN.sp (the default), ladder/CELL__PIN__TAG.sp
and report.json, written whole or not at all.
"""

from __future__ import annotations

import json
import multiprocessing
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import kit as kitmod
from . import ldspice, liaodai, mna, partition, partitioners, record
from .builddir import LADDER, fresh_folder, ladder_file, load_port_nets, model_name, reduce_dir
from .handover import extraction_inputs
from .portnet import PortNet
from .errors import UcpadError


class ReduceError(UcpadError):
    """A net that could not be reduced; the message names the cell and net."""


#: Contracting factors of equation 5.13 and METIS part sizes (nodes a part) that make each
#: net's ladder of candidate partitions. beta = 2 joins only parallel elements, so it cuts
#: at every node that two elements share; beta = 0.5 joins every mesh into one part.
BETAS = (0.5, 0.7, 0.8, 0.85, 0.88, 0.9, 1.0, 2.0)
PART_SIZES = (32, 128, 512)


def ladder_cuts(net: PortNet) -> list[dict]:
    """The candidate partitions of a net: one entry a partitioner setting, with its first
    cut (a node mask), or ``same_as`` naming the first setting that cut the net the same
    way."""
    n = len(net.nodes)
    ea = net.res[:, 0].astype(int) if len(net.res) else np.zeros(0, int)
    eb = net.res[:, 1].astype(int) if len(net.res) else np.zeros(0, int)
    floating = net.cap[net.cap[:, 1] >= 0] if len(net.cap) else np.zeros((0, 3))
    ea = np.concatenate([ea, floating[:, 0].astype(int)])
    eb = np.concatenate([eb, floating[:, 1].astype(int)])
    out, seen = [], {}
    settings = [("contraction", "beta", b, partitioners.contract) for b in BETAS]
    settings += [("mincut", "part_nodes", s, partitioners.mincut) for s in PART_SIZES]
    for partitioner, key, value, make in settings:
        tag = f"{key}_{value:g}"
        cut = make(n, ea, eb, net.ports, value)
        row = dict(tag=tag, partitioner=partitioner, setting=key, value=value)
        first = seen.setdefault(cut.tobytes(), tag)
        if first != tag:
            row["same_as"] = first
        else:
            row["cut"] = cut
        out.append(row)
    return out


def _build(job):
    """One candidate model (run in a worker process)."""
    G, C, ports, nodes, name, cut, whole = job
    t0 = time.perf_counter()
    with mna.strict_arithmetic():
        ld = partition.reduce_net(G, C, ports, nodes, name, start=cut,
                                  whole=whole if not cut.any() else None)
    return ld, time.perf_counter() - t0


def size(counts: dict) -> tuple:
    """Ladder order: elements, then nodes."""
    return (counts["r"] + counts["c"], counts["nodes"])


def reduce_net(net: PortNet, pool=None) -> dict:
    """Moments and the ladder of Liao-Dai models of one port net.

    Returns the report row and the subcircuit texts: ``ladder`` holds (tag, text) from the
    smallest model to the largest, and the first is the net's default model. A candidate
    whose split ran out into the clamp rule is refused, because its M1 is not the net's.
    An overflow, invalid operation or division by zero fails the net, naming it and its
    most extreme element.
    """
    t0 = time.perf_counter()
    G, C = net.matrices()
    name = model_name(net.cell, net.name)
    try:
        with mna.strict_arithmetic():
            mom = mna.moments(G, C, net.ports, names=net.nodes)

            # A net with no capacitance has no delay to model and its relative Ctot and M1
            # figures are 0 / 0, so it is refused rather than reduced to resistors.
            if not mom.ctot > 0:
                raise ReduceError(f"{net.where}: every capacitor of the net is 0 (Ctot = "
                                  f"{mom.ctot!r} F)")
        cuts = ladder_cuts(net)
        jobs = [(G, C, net.ports, net.nodes, name, c["cut"], mom) for c in cuts if "cut" in c]
        built = list(pool.map(_build, jobs) if pool is not None else map(_build, jobs))
    except FloatingPointError as exc:
        raise ReduceError(net.arithmetic_message(exc, "its reduction")) from exc
    except (mna.MNAError, liaodai.LiaoDaiError, partitioners.PartitionError) as exc:
        raise ReduceError(f"{net.where}: {exc}") from exc

    full = dict(r=int(len(net.res)), c=int(len(net.cap)), nodes=len(net.nodes))
    full_elements = full["r"] + full["c"]
    models, ladder, refused = {}, [], []
    it = iter(built)
    for c in cuts:
        if "same_as" in c:
            continue
        ld, seconds = next(it)
        counts = liaodai.counts(ld)
        row = dict(tag=c["tag"], partitioner=c["partitioner"], setting=c["setting"],
                   value=c["value"], r=counts["r"], c=counts["c"], nodes=counts["nodes"],
                   elements_ratio=(counts["r"] + counts["c"]) / full_elements,
                   nodes_ratio=counts["nodes"] / full["nodes"], parts=int(ld.parts),
                   promoted=len(ld.promoted), rounds=int(ld.rounds), seconds=seconds,
                   inside=dict(ld.inside),
                   same=[d["tag"] for d in cuts if d.get("same_as") == c["tag"]])
        if ld.clamped:
            port, deficit = ld.worst_deficit
            refused.append(dict(row, reason=f"clamped: Cii {-deficit * 1e15:.3g} fF at {port}"))
            continue
        models[c["tag"]] = ld
        ladder.append(row)
    if not ladder:
        worst = "; ".join(f"{r['tag']} {r['reason']}" for r in refused)
        raise ReduceError(f"{net.where}: every candidate partition ends in the clamp rule "
                          f"({worst})")
    ladder.sort(key=lambda r: (r["r"] + r["c"], r["nodes"]))
    first = ladder[0]
    ld = models[first["tag"]]
    counts = liaodai.counts(ld)
    row = dict(
        net=net.name, pins=net.pins, terminals=net.n_terminals,
        full=full, model=counts,
        model_larger=bool(counts["r"] + counts["c"] > full_elements),
        ctot_ff=mom.ctot * 1e15,
        m0_row_residual=mom.worst_residual,
        clamped=ld.clamped,
        clamp_worst=None,
        parts=int(ld.parts), promoted=len(ld.promoted), rounds=int(ld.rounds),
        default=first["tag"], ladder=ladder, refused=refused,
        seconds=time.perf_counter() - t0,
    )
    texts = [(r["tag"], ldspice.subckt(models[r["tag"]], name)) for r in ladder]
    return dict(row=row, ladder=texts, name=name)


def reduce_cell(build: Path, cell: str, kit=None, command: str | None = None,
                workers: int = 1) -> dict:
    """Reduce every port net of `cell`; write the ladders, the default models and
    report.json."""
    t0 = time.perf_counter()
    build = Path(build)
    final = reduce_dir(build, cell)
    command = command or f"ucpad reduce --cell {kitmod.short_name(cell)}"
    with fresh_folder(final) as out, _pool(workers) as pool:
        inputs = extraction_inputs(build, cell)
        (out / LADDER).mkdir()
        rows, written = [], []
        for net in load_port_nets(build, cell, kit):
            res = reduce_net(net, pool)
            for k, (tag, text) in enumerate(res["ladder"]):
                path = out / LADDER / ladder_file(res["name"], tag)
                path.write_text(text)
                written.append(path)
                if k == 0:
                    path = out / f"{res['name']}.sp"
                    path.write_text(text)
                    written.append(path)
            rows.append(res["row"])
        report = dict(cell=cell, nets=rows, seconds=time.perf_counter() - t0, workers=workers,
                      betas=list(BETAS), part_sizes=list(PART_SIZES),
                      record=record.stamp(build, command, inputs, out, written))
        (out / "report.json").write_text(json.dumps(report, indent=1))
    return report


@contextmanager
def _pool(workers: int):
    """Worker processes for the candidates of a net, none for one worker."""
    if workers <= 1:
        yield None
        return
    with ProcessPoolExecutor(max_workers=workers,
                             mp_context=multiprocessing.get_context("spawn")) as pool:
        yield pool


def markdown(rep: dict, origin: str) -> str:
    """Short committed report of one pad's reduction; origin is its first line."""
    nets = rep["nets"]
    full_r = sum(n["full"]["r"] for n in nets)
    full_c = sum(n["full"]["c"] for n in nets)
    mod_r = sum(n["model"]["r"] for n in nets)
    mod_c = sum(n["model"]["c"] for n in nets)
    out = [origin,
           f"# Reduction of {rep['cell']}", "",
           f"{len(nets)} port nets in {rep['seconds']:.1f} s with {rep['workers']} worker "
           "processes (budget: 60 s a pad), one BLAS thread each. Liao-Dai: thesis equations "
           "5.16-5.22 on each part of a partition. Each net gets one candidate model a "
           "partition: edge contraction by equation 5.13 at beta "
           f"{', '.join(f'{b:g}' for b in rep['betas'])} and METIS at "
           f"{', '.join(str(s) for s in rep['part_sizes'])} nodes a part, then split again at "
           f"branch nodes while a port capacitance comes out negative (at most "
           f"{partition.MAX_ROUNDS} rounds; a candidate that still needs the clamp rule is "
           "refused). Settings that cut a net the same way give one candidate.", "",
           f"Elements, all port nets: full network {full_r} R, {full_c} C; smallest candidates "
           f"{mod_r} R, {mod_c} C (ratio {(mod_r + mod_c) / (full_r + full_c):.3f}). The step "
           "proof chooses among the candidates (verify report).", "",
           "Terminals: pins and device-touched nodes (the model's ports). Residual: |row sum| "
           "/ row absolute sum of the full network's M0 (limit 1e-9). Smallest: the candidate "
           "with the fewest elements, its elements over the full network's, parts and "
           "boundary nodes. Range: the elements ratio of the other candidates.", "",
           "| net | terminals | full R / C / nodes | candidates (refused) | smallest | "
           "model R / C / nodes | ratio | parts | boundary | range | Ctot fF | residual | s |",
           "|---|---:|---|---:|---|---|---:|---:|---:|---|---:|---:|---:|"]
    for n in nets:
        f, m = n["full"], n["model"]
        first = n["ladder"][0]
        ratios = [c["elements_ratio"] for c in n["ladder"]]
        span = f"{min(ratios):.3g} to {max(ratios):.3g}" if len(ratios) > 1 else "one"
        out.append(f"| {n['net']} | {n['terminals']} | {f['r']} / {f['c']} / {f['nodes']} | "
                   f"{len(n['ladder'])} ({len(n['refused'])}) | {first['tag']} | "
                   f"{m['r']} / {m['c']} / {m['nodes']} | {first['elements_ratio']:.3f} | "
                   f"{n['parts']} | {n['promoted']} | {span} | {n['ctot_ff']:.3f} | "
                   f"{n['m0_row_residual']:.1e} | {n['seconds']:.2f} |")
    return "\n".join(out) + "\n"


def main_reduce(cells: list[str], build: Path, kit=None, command: str | None = None,
                log=print, workers: int = 1) -> list[dict]:
    out = []
    for c in cells:
        cell = kitmod.cell_name(c)
        cmd = command or f"ucpad --build {build} reduce --cell {kitmod.short_name(cell)}"
        rep = reduce_cell(Path(build), cell, kit, cmd, workers)
        log(f"reduce {kitmod.short_name(cell)}: {len(rep['nets'])} port nets in "
            f"{rep['seconds']:.1f} s, wrote {reduce_dir(build, cell)}")
        out.append(rep)
    return out

"""The reduction stage (`ucpad reduce`).

For each port net of a pad's flat RC netlist: its moments M0, M1 (mna) and a Liao-Dai
model (partition.reduce_net) written as the subcircuit ``CELL__PIN``. The report gives, per
net, the terminals, the element counts of the full network beside the model's, the M0 row
residual and the wall time. PRIMA's models are made by the step proof (ucpad.verify),
which chooses their order.

Inputs: build/extract/SHORT/CELL.rc.spice and pins.json, checked against the extraction's
record. Outputs: build/reduce/SHORT/CELL__PIN.sp and report.json, written whole or not at all.
"""

from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from . import kit as kitmod
from . import ldspice, liaodai, mna, partition, record
from .builddir import fresh_folder, load_port_nets, model_name, reduce_dir
from .handover import extraction_inputs
from .portnet import PortNet
from .errors import UcpadError


class ReduceError(UcpadError):
    """A net that could not be reduced; the message names the cell and net."""


def reduce_net(net: PortNet) -> dict:
    """Moments and the Liao-Dai model of one port net; returns the report row and the
    subcircuit text (key 'ld_text'). An overflow, invalid operation or division by zero
    fails the net, naming it and its most extreme element."""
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
            ld = partition.reduce_net(G, C, net.ports, net.nodes, name, whole=mom)
    except FloatingPointError as exc:
        raise ReduceError(net.arithmetic_message(exc, "its reduction")) from exc
    except (mna.MNAError, liaodai.LiaoDaiError) as exc:
        raise ReduceError(f"{net.where}: {exc}") from exc
    ld_text = ldspice.subckt(ld, name)
    counts = liaodai.counts(ld)
    row = dict(
        net=net.name, pins=net.pins, terminals=net.n_terminals,
        full=dict(r=int(len(net.res)), c=int(len(net.cap)), nodes=len(net.nodes)),
        model=counts,
        model_larger=bool(counts["r"] + counts["c"] > len(net.res) + len(net.cap)),
        ctot_ff=mom.ctot * 1e15,
        m0_row_residual=mom.worst_residual,
        clamped=ld.clamped,
        clamp_worst=(None if ld.worst_deficit is None else
                     dict(port=ld.worst_deficit[0], deficit_ff=ld.worst_deficit[1] * 1e15)),
        parts=int(ld.parts), promoted=len(ld.promoted), rounds=int(ld.rounds),
        seconds=time.perf_counter() - t0,
    )
    return dict(row=row, ld_text=ld_text, name=name)


def reduce_cell(build: Path, cell: str, kit=None, command: str | None = None) -> dict:
    """Reduce every port net of `cell`; write the subcircuits and report.json."""
    t0 = time.perf_counter()
    build = Path(build)
    final = reduce_dir(build, cell)
    command = command or f"ucpad reduce --cell {kitmod.short_name(cell)}"
    with fresh_folder(final) as out:
        inputs = extraction_inputs(build, cell)
        rows, written = [], []
        for net in load_port_nets(build, cell, kit):
            res = reduce_net(net)
            path = out / f"{res['name']}.sp"
            path.write_text(res["ld_text"])
            written.append(path)
            rows.append(res["row"])
        report = dict(cell=cell, nets=rows, seconds=time.perf_counter() - t0,
                      record=record.stamp(build, command, inputs, out, written))
        (out / "report.json").write_text(json.dumps(report, indent=1))
    return report


def markdown(rep: dict, origin: str) -> str:
    """Short committed report of one pad's reduction; origin is its first line."""
    nets = rep["nets"]
    full_r = sum(n["full"]["r"] for n in nets)
    full_c = sum(n["full"]["c"] for n in nets)
    mod_r = sum(n["model"]["r"] for n in nets)
    mod_c = sum(n["model"]["c"] for n in nets)
    out = [origin,
           f"# Reduction of {rep['cell']}", "",
           f"{len(nets)} port nets in {rep['seconds']:.1f} s (budget: 60 s a pad), "
           "one BLAS thread. Liao-Dai: thesis equations 5.16-5.22, "
           "nets split at promoted branch nodes while a port capacitance comes out negative "
           f"(at most {partition.MAX_ROUNDS} rounds, then the clamp rule).", "",
           f"Elements, all port nets: full network {full_r} R, {full_c} C; Liao-Dai models "
           f"{mod_r} R, {mod_c} C.", "",
           "Terminals: pins and device-touched nodes (the model's ports). Model larger: the "
           "model has more elements than the full network. Residual: |row sum| / row "
           "absolute sum of the full network's M0 (limit 1e-9). Clamp: worst port capacitance that the clamp rule set to 0.", "",
           "| net | terminals | full R / C / nodes | model R / C / nodes | model larger | "
           "Ctot fF | residual | parts | promoted | clamp fF | s |",
           "|---|---:|---|---|---|---:|---:|---:|---:|---:|---:|"]
    for n in nets:
        f, m = n["full"], n["model"]
        clamp = f"{n['clamp_worst']['deficit_ff']:.3g} at {n['clamp_worst']['port']}" \
            if n["clamp_worst"] else "none"
        out.append(f"| {n['net']} | {n['terminals']} | {f['r']} / {f['c']} / {f['nodes']} | "
                   f"{m['r']} / {m['c']} / {m['nodes']} | {'yes' if n['model_larger'] else 'no'} "
                   f"| {n['ctot_ff']:.3f} | {n['m0_row_residual']:.1e} | "
                   f"{n['parts']} | {n['promoted']} | {clamp} | "
                   f"{n['seconds']:.2f} |")
    return "\n".join(out) + "\n"


def main_reduce(cells: list[str], build: Path, kit=None, command: str | None = None,
                log=print) -> list[dict]:
    out = []
    for c in cells:
        cell = kitmod.cell_name(c)
        cmd = command or f"ucpad --build {build} reduce --cell {kitmod.short_name(cell)}"
        rep = reduce_cell(Path(build), cell, kit, cmd)
        log(f"reduce {kitmod.short_name(cell)}: {len(rep['nets'])} port nets in "
            f"{rep['seconds']:.1f} s, wrote {reduce_dir(build, cell)}")
        out.append(rep)
    return out

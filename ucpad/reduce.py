"""The reduction stage (`ucpad reduce`), architecture sections 4 to 6.

For each port net of a pad's flat RC netlist: its moments M0, M1 (mna) and a Liao-Dai
model (liaodai.reduce_net) written as the subcircuit ``CELL__PIN``. The report gives, per
net, the terminals, the element counts of the full network beside the model's, the M0 row
residual and the wall time. PRIMA's models are made by the step proof (ucpad.verify),
which chooses their order.

Inputs: build/extract/SHORT/CELL.rc.spice and pins.json (the extraction stage).
Outputs: build/reduce/SHORT/CELL__PIN.sp, report.json.
"""

from __future__ import annotations

import json
import re
import time
from pathlib import Path

import numpy as np

from . import kit as kitmod
from . import liaodai, mna, prima
from .netlist import read as read_netlist
from .portnet import PortNet, port_nets

class ReduceError(Exception):
    """A net that could not be reduced; the message names the cell and net."""


def model_name(cell: str, pin: str) -> str:
    """Subcircuit name of a port net's model: CELL__PIN, with [ ] and other marks as _."""
    return f"{cell}__{re.sub(r'[^A-Za-z0-9_]', '_', pin)}"


def extract_dir(build: Path, cell: str) -> Path:
    return Path(build) / "extract" / kitmod.short_name(cell)


def reduce_dir(build: Path, cell: str) -> Path:
    return Path(build) / "reduce" / kitmod.short_name(cell)


def rc_netlist_path(build: Path, cell: str) -> Path:
    return extract_dir(build, cell) / f"{cell}.rc.spice"


def pins_by_class(build: Path, cell: str) -> dict[str, list[str]]:
    """Pin names by class (signal, power, ground) in kit order, from the extraction's
    pins.json; a missing file, or a cell with no signal pin, raises ReduceError."""
    path = extract_dir(build, cell) / "pins.json"
    if not path.is_file():
        raise ReduceError(f"{cell}: {path} is missing: run `ucpad extract` first")
    out: dict[str, list[str]] = {"signal": [], "power": [], "ground": []}
    for p in json.loads(path.read_text()):
        if p.get("class") not in out:
            raise ReduceError(f"{cell}: {path}: pin {p.get('name')!r} has class "
                              f"{p.get('class')!r}")
        out[p["class"]].append(p["name"])
    if not out["signal"]:
        raise ReduceError(f"{cell}: {path} lists no signal pin")
    return out


def signal_pins(build: Path, cell: str) -> list[str]:
    """Signal pins in kit order."""
    return pins_by_class(build, cell)["signal"]


def supply_pins(build: Path, cell: str) -> set[str]:
    """Power and ground pins."""
    pins = pins_by_class(build, cell)
    return set(pins["power"]) | set(pins["ground"])


def load_port_nets(build: Path, cell: str) -> list[PortNet]:
    """Port nets of the cell's extracted RC netlist."""
    path = rc_netlist_path(build, cell)
    nl = read_netlist(path)
    return port_nets(nl, cell, signal_pins(build, cell))


def prima_psd(pm, net: PortNet) -> float:
    """The PSD figure of a PRIMA model (prima.psd_min_rel). A net with no resistor (a pin
    node alone) has G~ = 0 by construction: only C~ is judged there."""
    if len(net.res) == 0:
        return float(prima.eig_ratio(pm.ct, "C~"))
    return float(prima.psd_min_rel(pm))


def reduce_net(net: PortNet) -> dict:
    """Moments and the Liao-Dai model of one port net; returns the report row and the
    subcircuit text (key 'ld_text')."""
    t0 = time.perf_counter()
    G, C = net.matrices()
    try:
        mom = mna.moments(G, C, net.ports, names=net.nodes)
    except mna.MNAError as exc:
        raise ReduceError(f"{net.cell} {net.name}: {exc}") from exc
    name = model_name(net.cell, net.name)
    ld = liaodai.reduce_net(G, C, net.ports, net.nodes, name)
    ld_text = liaodai.subckt(ld, name)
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


def reduce_cell(build: Path, cell: str) -> dict:
    """Reduce every port net of `cell`; write the subcircuits and report.json."""
    t0 = time.perf_counter()
    out = reduce_dir(build, cell)
    out.mkdir(parents=True, exist_ok=True)
    for old in out.glob("*.sp"):
        old.unlink()
    rows = []
    for net in load_port_nets(build, cell):
        res = reduce_net(net)
        (out / f"{res['name']}.sp").write_text(res["ld_text"])
        rows.append(res["row"])
    report = dict(cell=cell, nets=rows,
                  seconds=time.perf_counter() - t0)
    (out / "report.json").write_text(json.dumps(report, indent=1))
    return report


#: The repository's folder of short committed reports.
REPORTS_DIR = Path(__file__).resolve().parents[1] / "reports"


def markdown(rep: dict, command: str) -> str:
    """Short committed report of one pad's reduction (generated)."""
    nets = rep["nets"]
    full_r = sum(n["full"]["r"] for n in nets)
    full_c = sum(n["full"]["c"] for n in nets)
    mod_r = sum(n["model"]["r"] for n in nets)
    mod_c = sum(n["model"]["c"] for n in nets)
    out = [f"<!-- Generated by `{command}` (ucpad.reduce.markdown); do not edit. -->",
           f"# Reduction of {rep['cell']}", "",
           f"{len(nets)} port nets in {rep['seconds']:.1f} s (budget: 60 s a pad, architecture "
           f"section 11), one BLAS thread. Liao-Dai: thesis equations 5.16-5.22, "
           "nets split at promoted branch nodes while a port capacitance comes out negative "
           f"(at most {liaodai.MAX_ROUNDS} rounds, then the clamp rule).", "",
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


def main_reduce(cells: list[str], build: Path, reports: Path | None = REPORTS_DIR) -> list[dict]:
    out = []
    for c in cells:
        rep = reduce_cell(Path(build), kitmod.cell_name(c))
        print(f"reduce {rep['cell']}: {len(rep['nets'])} port nets in {rep['seconds']:.1f} s")
        if reports is not None:
            short = kitmod.short_name(rep["cell"])
            Path(reports).mkdir(parents=True, exist_ok=True)
            (Path(reports) / f"reduce_{short}.md").write_text(
                markdown(rep, f"python3 -m ucpad reduce --cell {short}"), encoding="utf-8")
        out.append(rep)
    return out

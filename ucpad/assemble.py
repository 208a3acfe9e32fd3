"""The characterised netlist (`ucpad assemble`).

build/{corner}/CELL.sp is the extracted device netlist with each port net's RC network
replaced by its Liao-Dai subcircuit: every device line is kept as extracted; every
resistor (all lie on port nets) and every capacitor with an end on a port net is taken
out, and one instance of ``CELL__PIN`` per port net joins its terminals. Capacitors
between other nets are kept as extracted. Supplies stay nets of the cell (ideal sources
are the bench's).

A capacitor from a port-net node to a net that is not reduced (an internal net, a well)
is grounded inside the port net's model. Its other end keeps the load as a capacitor of
the same value to ground, so the internal net's total capacitance is unchanged. A
capacitor from a port net to a supply or to another port net needs nothing more, because
a supply is an AC ground and the other port net's own model grounds it too.

The subcircuit's ports follow the kit's SPICE view of the cell (sky130_fd_io.spice), so
the netlist drops in where the kit's does. Each model file is read before use and must
hold exactly one subcircuit, named for its net, with the net's terminals as its ports.

Beside it, build/{corner}/CELL.full.sp holds the extracted RC netlist whole (every device,
resistor and capacitor) under the same .subckt line, so that either drops into one deck.
A device drawn at a size that no bin of the kit's models holds is written in both as
ucpad/model_gaps.toml says (ucpad.modelgaps), and the record lists each substitution.
"""

from __future__ import annotations

import json
import re
import time
from collections import defaultdict
from pathlib import Path

from . import kit as kitmod
from . import modelgaps
from .netlist import Netlist, read as read_netlist
from .portnet import port_nets
from . import record
from .builddir import (assembled_path, fresh_files, full_path, model_name, proof_report_path,
                       rc_netlist_path, reduce_dir, signal_pins, supply_pins)
from .handover import (check_model, chosen_tags, kept_nets, model_path, model_texts,
                       read_checked, reduction_inputs)
from .errors import UcpadError


class AssembleError(UcpadError):
    """The characterised netlist cannot be written; the message names the cause."""


def assemble_text(nl: Netlist, cell: str, nets, models: dict[str, str],
                  supplies: set[str], ports: list[str], header: str,
                  kept_full: set[str] = frozenset()) -> tuple[str, dict]:
    """Text of the characterised netlist and a summary of what was replaced.

    nets: the cell's port nets; models: model subcircuit text by port-net name.
    kept_full: port nets whose model was not proved (handover.kept_nets); they keep their
    extracted R and C.
    """
    on_port, on_kept = {}, set()
    for net in nets:
        for node in net.nodes:
            if net.name in kept_full:
                on_kept.add(node)
            else:
                on_port[node] = net.name
    nets = [net for net in nets if net.name not in kept_full]
    missing = [p for p in ports if p not in nl.ports]
    if missing:
        raise AssembleError(f"{cell}: kit pins missing from the extracted netlist {nl.path}: "
                            f"{', '.join(missing)}")

    lines = [header]
    for net in nets:
        if net.name not in models:
            raise AssembleError(f"{cell}: no reduced model for port net {net.name}")
        check_model(models[net.name], cell, net, f"text of {net.name}")
        lines.append(models[net.name].rstrip("\n"))
    lines.append(f".subckt {cell} " + " ".join(ports))
    for d in nl.devices:
        lines.append(d.text)
    kept = moved = dropped = 0
    for e in nl.res:
        if e.a in on_kept and e.b in on_kept:
            lines.append(f"{e.name} {e.a} {e.b} {e.value!r}")
        elif e.a not in on_port or e.b not in on_port:
            raise AssembleError(f"{cell}: {nl.path}:{e.line}: resistor {e.name} ({e.a}, {e.b}) "
                                f"is not on a port net")
    for e in nl.caps:
        pa, pb = e.a in on_port, e.b in on_port
        if not pa and not pb:
            lines.append(f"{e.name} {e.a} {e.b} {e.value!r}")
            kept += 1
        elif pa and pb:
            dropped += 1
        else:
            other = e.b if pa else e.a
            if other in supplies or other == "0":
                dropped += 1
            else:
                lines.append(f"{e.name}_kept {other} 0 {e.value!r}")
                moved += 1
    for net in nets:
        name = model_name(cell, net.name)
        lines.append(f"X{name} " + " ".join(net.port_nodes) + f" {name}")
    lines.append(f".ends {cell}")
    summary = dict(devices=len(nl.devices), caps_kept=kept, caps_moved_to_other_end=moved,
                   caps_in_models=dropped, port_nets=len(nets), kept_full=sorted(kept_full),
                   resistors_replaced=sum(e.a in on_port for e in nl.res))
    return "\n".join(lines) + "\n", summary


def full_text(nl: Netlist, cell: str, ports: list[str], header: str) -> str:
    """The extracted RC netlist under `.subckt cell ports`: every device, resistor and
    capacitor as read."""
    missing = [p for p in ports if p not in nl.ports]
    if missing:
        raise AssembleError(f"{cell}: kit pins missing from the extracted netlist {nl.path}: "
                            f"{', '.join(missing)}")
    lines = [header, f".subckt {cell} " + " ".join(ports)]
    lines += [d.text for d in nl.devices]
    lines += [f"{e.name} {e.a} {e.b} {e.value!r}" for e in nl.res]
    lines += [f"{e.name} {e.a} {e.b} {e.value!r}" for e in nl.caps]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def substituted(text: str, where: Path, gaps, models, header: str) -> tuple[str, list[dict]]:
    """``text`` with the model-gap table applied, and a comment line after its ``header``
    that names the substituted devices."""
    text, done = modelgaps.substitute_lines(text, str(where), gaps, models)
    lines = text.split("\n")
    at = header.count("\n") + 1
    names = " ".join(d["device"] for d in done) or "none"
    lines.insert(at, f"* Devices without a model bin, substituted as {modelgaps.TABLE.name} "
                     f"says: {names}")
    for d in done:
        d["line"] += 1
    return "\n".join(lines), done


def check_proved(build: Path, cell: str, nets, models: dict[str, str], proved: dict) -> None:
    """Each of ``nets`` has the model that the step proof ran: the SHA-256 of its text is
    the one in the proof's report. A net without a hash there must be one that the proof
    lists as having no far port."""
    report = proof_report_path(build, cell)
    tags = chosen_tags(proved)
    for net in nets:
        path = model_path(build, cell, net.name, tags.get(net.name))
        digest = proved["models"].get(net.name)
        if digest is None:
            if net.name not in proved["nets_no_far_port"]:
                raise AssembleError(f"{cell}: port net {net.name}: the step proof {report} "
                                    f"holds no hash of its model {path} and does not list "
                                    "the net as one with no far port: run `ucpad verify`")
            continue
        if record.sha256_text(models[net.name]) != digest:
            raise AssembleError(f"{cell}: port net {net.name}: model {path} is not the one "
                                f"the step proof {report} ran (its SHA-256 differs from "
                                "the proof's): run `ucpad verify`, or assemble with "
                                "--unproved")


def assemble_cell(build: Path, cell: str, corner: str = kitmod.DEFAULT_CORNER,
                  kit=None, proof: bool = True, command: str | None = None) -> Path:
    """Write build/{corner}/CELL.sp and CELL.full.sp with their record CELL.json and return
    the assembled netlist's path.

    proof: read the step proof and keep the extracted RC of each net whose model it did not
    prove (handover.kept_nets); without it every port net gets its Liao-Dai model and the
    record says the proof was not read.
    """
    if corner not in kitmod.CORNERS:
        raise AssembleError(f"corner {corner!r} is not one of {', '.join(kitmod.CORNERS)}")
    t0 = time.perf_counter()
    build = Path(build)
    k = kitmod.kit(kit)
    out = assembled_path(build, cell, corner)
    full = full_path(build, cell, corner)
    command = command or (f"ucpad assemble --cell {kitmod.short_name(cell)} --corner {corner}"
                          + ("" if proof else " --unproved"))
    with fresh_files(out.parent, [out.name, full.name,
                                  record.netlist_record_path(out).name]) as work:
        inputs = reduction_inputs(build, cell)
        if proof:
            proved = read_checked(build, cell)
            kept = kept_nets(proved)
            inputs.append(proof_report_path(build, cell))
        else:
            kept = set()
        src = rc_netlist_path(build, cell)
        nl = read_netlist(src)
        nets = port_nets(nl, cell, signal_pins(build, cell, k))
        unknown = sorted(kept - {net.name for net in nets})
        if unknown:
            raise AssembleError(f"{cell}: {proof_report_path(build, cell)} keeps {', '.join(unknown)} "
                                f"as extracted, which is no port net of {src}")
        header = (f"* Generated by `ucpad assemble` (ucpad.assemble) from {src} and the "
                  f"Liao-Dai models in {reduce_dir(build, cell)}; corner {corner}; do not edit.")
        if not proof:
            header += ("\n* Step proof not read (--unproved): every port net has its default "
                       "Liao-Dai model (the smallest candidate), and the steps bench refuses "
                       "this netlist.")
        models = model_texts(build, cell, nets, chosen_tags(proved) if proof else None)
        if proof:
            check_proved(build, cell, [net for net in nets if net.name not in kept], models,
                         proved)
        ports = kitmod.kit_ports(k, cell)
        text, summary = assemble_text(nl, cell, nets, models, supply_pins(build, cell, k),
                                      ports, header, kept)
        full_header = (f"* Generated by `ucpad assemble` (ucpad.assemble) from {src}: every "
                       f"device, resistor and capacitor as extracted; corner {corner}; do not "
                       "edit.")
        gaps = modelgaps.read_table()
        kit_models = modelgaps.read_models(k, corner)
        modelgaps.check_table(gaps, kit_models)
        text, done = substituted(text, out, gaps, kit_models, header)
        whole, whole_done = substituted(full_text(nl, cell, ports, full_header), full, gaps,
                                        kit_models, full_header)
        summary["substituted"] = [d["device"] for d in done]
        (work / out.name).write_text(text)
        (work / full.name).write_text(whole)
        read = list(dict.fromkeys([k.io_spice, modelgaps.TABLE] + kit_models.files))
        sealed = dict(cell=cell, corner=corner, proof="read" if proof else "not read",
                      kept_full=sorted(kept), summary=summary, full_netlist=full.name,
                      substitutions={out.name: done, full.name: whole_done},
                      record=record.stamp(build, command, inputs + read, work,
                                          [work / out.name, work / full.name]))
        (work / record.netlist_record_path(out).name).write_text(
            json.dumps(sealed, indent=1) + "\n")
    print(f"assemble {kitmod.short_name(cell)} ({corner}): {summary['port_nets']} port nets, "
          f"{summary['caps_moved_to_other_end']} coupling capacitors kept at their other end, "
          f"kept as extracted: {', '.join(summary['kept_full']) or 'none'}"
          + ("" if proof else ", step proof not read")
          + f", no model bin: {', '.join(summary['substituted']) or 'none'} substituted"
          + f", {time.perf_counter() - t0:.1f} s, wrote {out} and {full.name}")
    return out


def main_assemble(cells: list[str], build: Path, corner: str, kit=None, proof: bool = True,
                  command: str | None = None) -> list[Path]:
    return [assemble_cell(Path(build), kitmod.cell_name(c), corner, kit, proof, command)
            for c in cells]

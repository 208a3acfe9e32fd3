from __future__ import annotations

import json
import os
import re
from pathlib import Path

from .. import kit as kitmod
from ..builddir import model_name
from ..errors import UcpadError
from ..handover import ProofError, chosen_tags, kept_nets, model_path, proved_inputs, read_proof
from ..netlist import NetlistError, read_all
from ..record import sha256_text

PENDING = Path("signoff/pending")


class BenchError(UcpadError):
    """The step figures cannot be printed; the message names the cause."""


def read_report(build: Path, cell: str) -> dict:
    try:
        return read_proof(build, cell)
    except ProofError as exc:
        raise BenchError(str(exc)) from None


def expected_misses(rep: dict) -> set[str]:
    """Pending keys this pad's proof needs: a net kept as extracted (a Liao-Dai model that
    missed, a net that failed in training) and a PRIMA model left out at the cap."""
    short = kitmod.short_name(rep["cell"])
    keys = {f"miss:step:{short}:{net}" for net in kept_nets(rep)}
    return keys | {f"miss:prima_order:{short}:{net}" for net, order in rep["orders"].items()
                   if order["status"] == "cap"}


def listed_misses(cell: str, pending: Path = PENDING) -> set[str]:
    if not pending.is_file():
        raise BenchError(f"{cell}: {pending} is missing")
    short = kitmod.short_name(cell)
    keys = set()
    for line in pending.read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if re.match(rf"^miss:(step|prima_order):{re.escape(short)}:", key):
            keys.add(key)
    return keys


def _shape(sub) -> tuple:
    return (list(sub.ports), len(sub.devices),
            sorted((e.name, e.a, e.b, e.value) for e in sub.res),
            sorted((e.name, e.a, e.b, e.value) for e in sub.caps))


def unverified_models(rep: dict, netlist: Path, build: Path) -> list[str]:
    """Nets whose Liao-Dai model in the netlist (includes read) is not the one the proof
    ran, element for element, or whose unproved model (a net kept as extracted) is in the
    netlist at all."""
    cell = rep["cell"]
    kept = kept_nets(rep)
    try:
        subs = read_all(netlist, positive_r=False)
    except NetlistError as exc:
        raise BenchError(str(exc)) from None
    out = [net for net in sorted(kept - set(rep["models"])) if model_name(cell, net) in subs]
    for net, digest in rep["models"].items():
        name = model_name(cell, net)
        if net in kept:
            if name in subs:
                out.append(net)
            continue
        path = model_path(build, cell, net, chosen_tags(rep).get(net))
        if not path.is_file() or sha256_text(path.read_text()) != digest or name not in subs:
            out.append(net)
            continue
        proved = read_all(path, positive_r=False).get(name)
        if proved is None or _shape(proved) != _shape(subs[name]):
            out.append(net)
    return out


#: The case of the proof that sets each worst figure
WORST_CASE = {"ld_worst_excess_ps": "liaodai_excess", "prima_worst_excess_ps": "prima_excess",
              "ld_worst_rel_err": "liaodai_rel", "prima_worst_rel_err": "prima_rel",
              "elmore_worst_excess_ps": "elmore_excess"}


def describe(case: dict) -> str:
    """One case of the proof in words: net, drive, far port, loads and edge."""
    loads = f"far load {case['load'] * 1e15:.4g} fF"
    if case.get("pin_load") is not None:
        loads += f", pin load {case['pin_load'] * 1e12:.4g} pF"
    return (f"net {case['net']}, {case['drive']} drive, far port {case['far']}, {loads}, "
            f"edge {case['edge'] * 1e12:.4g} ps")


def sources(rep: dict, netlist: Path, build: Path, pending: Path = PENDING) -> dict:
    """What sets each figure that picks a worst case or counts nets, in words; a report
    without its worst cases fails."""
    f = rep["figures"]
    if "worst_cases" not in f:
        raise BenchError(f"{rep['cell']}: the step proof's report has no worst cases: "
                         "run `ucpad verify` again")
    out = {key: describe(f["worst_cases"][name]) for key, name in WORST_CASE.items()
           if f["worst_cases"].get(name)}
    named = dict(
        ld_nets_missed=[m["net"] for m in f["ld_misses"]],
        prima_nets_left_out=list(f["prima_left_out"]),
        misses_unlisted=sorted(expected_misses(rep) ^ listed_misses(rep["cell"], pending)),
        models_unverified=unverified_models(rep, netlist, build),
        nets_no_far_port=list(rep["nets_no_far_port"]))
    out.update({key: ", ".join(names) for key, names in named.items() if names})
    return out


def figures(rep: dict, netlist: Path, build: Path, pending: Path = PENDING) -> dict:
    f = rep["figures"]
    expected = expected_misses(rep)
    listed = listed_misses(rep["cell"], pending)
    ps = 1e12

    def scaled(value, unit):
        return None if value is None else value * unit

    return dict(
        cases=f["cases"], measured=f["measured"], unmeasured=f["unmeasured"],
        nets_no_far_port=len(rep["nets_no_far_port"]),
        ld_worst_excess_ps=scaled(f["ld_worst_excess"], ps),
        prima_worst_excess_ps=scaled(f["prima_worst_excess"], ps),
        ld_worst_rel_err=f["ld_worst_rel"], prima_worst_rel_err=f["prima_worst_rel"],
        elmore_worst_excess_ps=scaled(f["elmore_worst_excess"], ps),
        elmore_cases=f["elmore_cases"],
        ld_nets_missed=len(f["ld_misses"]), prima_nets_left_out=len(f["prima_left_out"]),
        misses_unlisted=len(expected ^ listed),
        models_unverified=len(unverified_models(rep, netlist, build)),
    )


def main_steps(cell: str, netlist: str | None, build: Path) -> int:
    cell = kitmod.cell_name(cell)
    given = netlist or os.environ.get("SIGNOFF_NETLIST") or ""
    if not given or not Path(given).is_file():
        raise BenchError(f"{cell}: no netlist to judge ({given or 'give --netlist or set SIGNOFF_NETLIST'})")
    proved_inputs(Path(build), cell, Path(given))
    rep = read_report(Path(build), cell)
    values = figures(rep, Path(given), Path(build), PENDING)
    undefined = [k for k, v in values.items() if v is None]
    if values["measured"] == 0:
        raise BenchError(f"{cell}: the step proof measured no case")
    why = sources(rep, Path(given), Path(build), PENDING)
    for key, val in values.items():
        if val is not None:
            print(f"{key} = {val:.6g}")

            # The source goes on a line with no '=', so that the bench reader takes only
            # the figure above it as a value.
            if why.get(key):
                print(f"  {key} is set by {why[key]}")
    if undefined:
        raise BenchError(f"{cell}: {', '.join(undefined)} undefined")
    return 0

"""What one stage hands to the next, read back and checked.

A stage, a bench or the reports command reads another stage's output only through these
readers. Each file is checked against the record of the stage that wrote it
(ucpad.record), and each report against the entries its readers take from it, so that a
missing, stale or garbled input fails naming the file.
"""

from __future__ import annotations

import json
from collections import Counter
from pathlib import Path

from . import prima, record
from .builddir import (LADDER, extract_dir, ladder_file, model_name, proof_report_path,
                       rc_netlist_path, reduce_dir, verify_dir)
from .errors import InputError
from .netlist import Netlist, NetlistError, read_all, read_text
from .record import COUNT, FLAG, NUMBER, TEXT, ListOf, OrNone, StaleError


class ModelFileError(InputError):
    """A Liao-Dai model that is missing, unreadable or not the model of its net; the
    message names the cell, the net and the file."""


class ProofError(InputError):
    """The step proof's report is missing, garbled or not of this pad."""


# EXTRACTION AND REDUCTION

def extraction_inputs(build: Path, cell: str) -> list[Path]:
    """The extraction's files a later stage reads, checked against its record."""
    folder = extract_dir(build, cell)
    files = [rc_netlist_path(build, cell), folder / "pins.json"]
    record.read_stage(build, folder, files)
    return files


def reduction_inputs(build: Path, cell: str) -> list[Path]:
    """The extraction's and the reduction's files that the proof and the assembler read,
    each checked against the record of the stage that wrote it."""
    extracted = extraction_inputs(build, cell)
    folder = reduce_dir(build, cell)
    report = record.read_stage(build, folder)
    models = [folder / name for name in report["record"]["outputs"]]
    record.check_outputs(folder / "report.json", report, models)
    return extracted + models


ELEMENTS_SHAPE = {"r": COUNT, "c": COUNT, "nodes": COUNT}

CANDIDATE_SHAPE = {
    "tag": TEXT, "partitioner": TEXT, "setting": TEXT, "value": NUMBER,
    "r": COUNT, "c": COUNT, "nodes": COUNT, "elements_ratio": NUMBER, "nodes_ratio": NUMBER,
    "parts": COUNT, "promoted": COUNT, "rounds": COUNT, "seconds": NUMBER,
    "same": ListOf(TEXT, empty=True),
    "inside": {"parts": COUNT, "full_elements": COUNT, "model_elements": COUNT},
}

REDUCTION_SHAPE = {
    "cell": TEXT,
    "seconds": NUMBER,
    "workers": COUNT,
    "betas": ListOf(NUMBER),
    "part_sizes": ListOf(COUNT, empty=True),
    "nets": ListOf({
        "net": TEXT,
        "terminals": COUNT,
        "full": ELEMENTS_SHAPE,
        "model": ELEMENTS_SHAPE,
        "model_larger": FLAG,
        "ctot_ff": NUMBER,
        "m0_row_residual": NUMBER,
        "clamped": FLAG,
        "clamp_worst": OrNone({"port": TEXT, "deficit_ff": NUMBER}),
        "parts": COUNT,
        "promoted": COUNT,
        "seconds": NUMBER,
        "default": TEXT,
        "ladder": ListOf(CANDIDATE_SHAPE),
        "refused": ListOf(dict(CANDIDATE_SHAPE, reason=TEXT), empty=True),
    }),
}


def read_reduction(build: Path, cell: str) -> dict:
    """The reduction's report.json of a pad, its record and every entry checked."""
    folder = reduce_dir(build, cell)
    report = record.read_stage(build, folder)
    return record.check_shape(folder / "report.json", report, REDUCTION_SHAPE, cell, "reduce")


# MODEL FILES

def surplus(names: list[str], other: list[str]) -> list[str]:
    """The names of ``names`` that ``other`` does not hold as often, in their order."""
    left = Counter(other)
    out = []
    for name in names:
        if left[name] > 0:
            left[name] -= 1
        else:
            out.append(name)
    return out


def port_difference(ports: list[str], terminals: list[str]) -> str:
    """How a model's ports differ from its net's terminals, in words: the extra ports and
    the missing terminals, or else the first place where the order differs. A pad net has
    over a hundred terminals, so neither list is written out whole."""
    words = []
    for what, names in (("extra", surplus(ports, terminals)),
                        ("missing", surplus(terminals, ports))):
        if names:
            more = f" and {len(names) - 10} more" if len(names) > 10 else ""
            words.append(f"{what}: {' '.join(names[:10])}{more}")
    if words:
        return "; ".join(words)
    k = next(k for k, (a, b) in enumerate(zip(ports, terminals)) if a != b)
    return (f"the same names in another order, first differing at port {k + 1}: "
            f"{ports[k]} where the net has {terminals[k]}")


def check_model(text: str, cell: str, net, where: str) -> Netlist:
    """The model subcircuit in ``text`` (the file ``where``) of port net ``net``.

    The text must hold exactly one subcircuit, named model_name(cell, net), whose ports are
    the net's terminals in order and which holds only R and C, no R at or below 0 and no
    negative C; anything else raises ModelFileError naming the cell, the net and the file.
    """
    name = model_name(cell, net.name)
    prefix = f"{cell}: port net {net.name}: model {where}"
    try:
        subs = read_text(text, where, positive_r=False)
    except NetlistError as exc:
        raise ModelFileError(f"{cell}: port net {net.name}: {exc}") from None
    if len(subs) != 1:
        raise ModelFileError(f"{prefix} holds {len(subs)} subcircuits ({', '.join(subs)}); "
                             f"exactly one, {name}, is expected")
    sub = next(iter(subs.values()))
    if sub.name != name:
        raise ModelFileError(f"{prefix} defines {sub.name}, not {name}")
    if sub.ports != net.port_nodes:
        raise ModelFileError(f"{prefix}: its ports are not the net's terminals: "
                             f"{port_difference(sub.ports, net.port_nodes)}")
    if sub.devices:
        raise ModelFileError(f"{prefix} holds device {sub.devices[0].name}; a model holds "
                             f"only R and C")

    # The reader takes any finite non-zero R so that the figures can measure a bad model;
    # a model that is handed on must be passive element by element.
    bad = [(e, "ohm") for e in sub.res if not e.value > 0]
    bad += [(e, "F") for e in sub.caps if e.value < 0]
    if bad:
        e, unit = bad[0]
        more = f" ({len(bad)} such elements)" if len(bad) > 1 else ""
        raise ModelFileError(f"{prefix} holds {e.name} ({e.a}, {e.b}) = {e.value!r} {unit} "
                             f"on line {e.line}; a model holds no negative R or C{more}")
    return sub


def model_path(build: Path, cell: str, net: str, tag: str | None = None) -> Path:
    """A net's default model file, or with ``tag`` its candidate of that partition."""
    name = model_name(cell, net)
    if tag is None:
        return reduce_dir(build, cell) / f"{name}.sp"
    return reduce_dir(build, cell) / LADDER / ladder_file(name, tag)


def ladder_tags(build: Path, cell: str) -> dict[str, list[str]]:
    """Each net's candidate tags from the reduction's report, smallest model first."""
    rep = read_reduction(build, cell)
    return {row["net"]: [c["tag"] for c in row["ladder"]] for row in rep["nets"]}


def model_texts(build: Path, cell: str, nets, tags: dict | None = None) -> dict[str, str]:
    """The text of each net's Liao-Dai model file, each checked by check_model: the
    default model, or the candidate that ``tags`` names for the net."""
    tags = tags or {}
    out = {}
    for net in nets:
        path = model_path(build, cell, net.name, tags.get(net.name))
        if not path.is_file():
            raise ModelFileError(f"{cell}: port net {net.name}: {path} is missing: run "
                                 f"`ucpad reduce` first")
        try:
            text = path.read_text(encoding="utf-8")
        except UnicodeDecodeError as exc:
            raise ModelFileError(f"{cell}: port net {net.name}: model {path} is not "
                                 f"UTF-8 text: {exc}") from None
        check_model(text, cell, net, str(path))
        out[net.name] = text
    return out


# STEP PROOF

#: Final status of a net's PRIMA order, and of its Liao-Dai partition
STATUSES = ("chosen", "failed", "cap")
PARTITION_STATUSES = ("chosen", "largest", "failed")

#: What names one case of the proof
CASE_KEYS = ("net", "drive", "far", "load", "pin_load", "edge")

#: Figures of the proof that the benches print: counts, and values that are None where
#: no case was measured.
COUNTS = ("cases", "measured", "unmeasured", "elmore_cases")
VALUES = ("ld_worst_excess", "prima_worst_excess", "ld_worst_rel", "prima_worst_rel",
          "elmore_worst_excess")


def read_proof(build: Path, cell: str) -> dict:
    """The step proof's report.json of a pad; a missing or garbled one raises ProofError."""
    path = proof_report_path(build, cell)
    if not path.is_file():
        raise ProofError(f"{cell}: {path} is missing: run `ucpad verify` first")
    try:
        rep = json.loads(path.read_text())
        missing = [k for k in ("cell", "figures", "orders", "partitions", "models",
                               "nets_no_far_port") if k not in rep]
        bad = [n for n, o in rep.get("orders", {}).items()
               if not isinstance(o.get("K"), int) or o.get("status") not in STATUSES]
        bad += [n for n, p in rep.get("partitions", {}).items()
                if not isinstance(p.get("tag"), str) or p.get("status") not in PARTITION_STATUSES]
        bad += [m for m in rep.get("figures", {}).get("ld_misses", []) if "net" not in m]
    except (ValueError, AttributeError, TypeError) as exc:
        raise ProofError(f"{path}: not a step-proof report ({exc!r})") from None
    if missing or bad:
        raise ProofError(f"{path}: not a step-proof report (missing {missing}, bad {bad})")
    wrong = proof_shape_problems(rep, cell)
    if wrong:
        raise ProofError(f"{cell}: {path}: not a step-proof report of this pad "
                         f"({'; '.join(wrong)}): run `ucpad verify` again")
    return rep


def proof_shape_problems(rep: dict, cell: str) -> list[str]:
    """Entries of a step-proof report that the benches would misread, in words."""
    out = []
    if rep["cell"] != cell:
        out.append(f"cell is {rep['cell']!r}")
    out += [f"order K of {n} is not in 1..{prima.K_MAX}" for n, o in rep["orders"].items()
            if not 1 <= o["K"] <= prima.K_MAX]
    f = rep["figures"]
    if not isinstance(f, dict):
        return out + ["figures is not a table"]
    out += [f"{k} is not a count" for k in COUNTS if not isinstance(f.get(k), int)
            or isinstance(f.get(k), bool)]
    out += [f"{k} is not a number" for k in VALUES
            if k not in f or not record.is_number(f[k], True)]
    if not record.is_names(f.get("prima_left_out")):
        out.append("prima_left_out is not a list of nets")
    if not record.is_names([m["net"] for m in f["ld_misses"]]):
        out.append("ld_misses names no net")
    if not isinstance(rep["models"], dict) or not all(
            isinstance(v, str) for v in rep["models"].values()):
        out.append("models is not a table of hashes")
    if not record.is_names(rep["nets_no_far_port"]):
        out.append("nets_no_far_port is not a list of nets")
    worst = f.get("worst_cases", {})
    if not isinstance(worst, dict):
        return out + ["worst_cases is not a table"]
    for name, case in worst.items():
        if case is None:
            continue
        if (not isinstance(case, dict) or any(k not in case for k in CASE_KEYS)
                or not record.is_number(case["load"]) or not record.is_number(case["edge"])
                or not record.is_number(case["pin_load"], True)):
            out.append(f"worst case {name} is not a case of the proof")
    return out


def read_checked(build: Path, cell: str) -> dict:
    """The step proof's report, after checking that the extraction and the Liao-Dai
    models it was run on are still the ones on disk."""
    record.read_stage(build, verify_dir(build, cell))
    return read_proof(build, cell)


def kept_nets(proof: dict) -> set[str]:
    """Port nets that keep their extracted RC in the assembled netlist, from the step
    proof's report: each net whose Liao-Dai model missed the gate and each net whose PRIMA
    training failed, because neither net's model was proved."""
    out = {m["net"] for m in proof["figures"]["ld_misses"]}
    out |= {n for n, p in proof["partitions"].items() if p["status"] == "failed"}
    return out | {n for n, o in proof["orders"].items() if o["status"] == "failed"}


def chosen_tags(proof: dict) -> dict[str, str]:
    """The Liao-Dai candidate that the step proof chose for each net it proved."""
    return {n: p["tag"] for n, p in proof["partitions"].items() if p["status"] != "failed"}


def prima_orders(build: Path, cell: str) -> tuple[dict, list[str]]:
    """PRIMA's order of each net with far ports, and the nets without."""
    rep = read_proof(build, cell)
    return {n: int(o["K"]) for n, o in rep["orders"].items()}, list(rep["nets_no_far_port"])


# ASSEMBLED NETLIST

def read_netlist_record(build: Path, cell: str, netlist: Path) -> dict:
    """The record of the assembled netlist that defines ``cell`` in ``netlist`` (itself or
    a file it includes, as a bench's wrapper does), after checking that netlist and every
    file it was assembled from."""
    subs = read_all(netlist, positive_r=False)
    if cell not in subs:
        raise StaleError(f"{netlist} has no .subckt {cell}")
    assembled = Path(subs[cell].path)
    path = record.netlist_record_path(assembled)
    if not path.is_file():
        raise StaleError(f"{assembled} has no record {path.name} beside it: judge a netlist "
                         "written by `ucpad assemble`")
    sealed = record.load(path)
    kept = sealed.get("kept_full")
    if (not isinstance(kept, list) or not all(isinstance(n, str) for n in kept)
            or sealed.get("proof") not in ("read", "not read")):
        raise StaleError(f"{path} is not the record of an assembled netlist (no list of "
                         "kept_full nets or no proof entry): run `ucpad assemble` again")
    record.check_outputs(path, sealed, [assembled])
    record.check_inputs(build, path, sealed, subject=f"{assembled} (record {path.name})")
    return sealed


def figures_inputs(build: Path, cell: str, netlist: Path) -> set[str]:
    """Check every build file the release-1 figures read against the record of the stage
    that wrote it, and the assembled netlist against its own record where it has one.
    Returns the port nets that keep their extracted RC in that netlist, which must be the
    nets that kept_nets gives for the proof it was assembled from (none without one)."""
    build = Path(build)
    folder = extract_dir(build, cell)
    rc = rc_netlist_path(build, cell)
    record.read_stage(build, folder, [rc, folder / "pins.json",
                                      rc.with_name(f"{cell}.c.spice")])
    record.read_stage(build, reduce_dir(build, cell))

    # PRIMA's orders are chosen on the full networks alone, so a new reduction leaves them
    # good: only the extraction the proof ran on must be the one on disk.
    proof = proof_report_path(build, cell)
    record.check_inputs(build, proof, record.load(proof),
                        only=folder.relative_to(build).as_posix() + "/")

    subs = read_all(netlist, positive_r=False)
    if cell not in subs or not record.netlist_record_path(subs[cell].path).is_file():
        return kept_nets(read_checked(build, cell))
    sealed = read_netlist_record(build, cell, netlist)
    kept = set(sealed["kept_full"])
    if sealed["proof"] == "read":
        rule, source = kept_nets(read_checked(build, cell)), f"the step proof {proof}"
    else:
        rule, source = set(), "an assembly without the step proof"
    if kept != rule:
        raise StaleError(f"{record.netlist_record_path(subs[cell].path)} keeps "
                         f"{', '.join(sorted(kept)) or 'no net'} as extracted, where "
                         f"{source} keeps {', '.join(sorted(rule)) or 'none'}: run "
                         "`ucpad assemble` again")
    return kept


def proved_inputs(build: Path, cell: str, netlist: Path) -> dict:
    """The step proof's report behind an assembled netlist that read it, with both
    checked; a netlist assembled without the proof is refused."""
    sealed = read_netlist_record(build, cell, netlist)
    if sealed.get("proof") != "read":
        raise StaleError(f"{netlist}: {cell} was assembled without the step proof "
                         "(`ucpad assemble --unproved`), so its models are unproved")
    return read_checked(build, cell)

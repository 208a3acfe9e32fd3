"""The project's RC cases through the Liao-Dai reduction (`ucpad cases`, bench nets_cases).

The extracted pads ground their coupling, so their nets never make a Pi branch and never
reach the clamp. The cases are small RC nets that do: nets with floating capacitors
(tests/cases/pi_*.sp), a meshed ladder whose split rounds run out (tests/cases/ladder_2x40.sp),
and the nets of two random draws that the reduction once failed
(tests/fixtures/liaodai-random-draw/ with floating capacitors, and
tests/fixtures/liaodai-random-draw-2/ with resistors up to 9.5 decades apart). Each case is
a SPICE subcircuit of R and C only whose ports are the net's terminals in order; node 0 is
ground.

Each case is reduced by partition.reduce_net, written as a subcircuit under build/cases/,
read back and judged against its full network:

- m0_rel_err, m1_rel_err: max|M(model) - M(full)| / max|M(full)|, largest over cases. The
  clamp case is left out of m1_rel_err because the clamp keeps M0 and Ctot, not M1.
- ctotal_rel_err: |Ctot(model) - Ctot(full)| / Ctot(full), Ctot = 1^T M1 1.
- min_c_ff: least capacitance written in any model.
- pi_branches: floating capacitors written over all models. Every Pi branch writes exactly
  one (equations 5.18-5.19) and no other rule writes any, so this counts the Pi branches.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ldspice, liaodai, mna, partition
from .figures import rel_m0_err
from .ldspice import element_rows
from .netlist import read_all
from .pick import greatest, least
from .errors import UcpadError

ROOT = Path(__file__).resolve().parents[1]
CASE_DIRS = ("tests/cases", "tests/fixtures/liaodai-random-draw",
             "tests/fixtures/liaodai-random-draw-2")

#: Cases that must end at the clamp: they carry the clamp and its Ctot-keeping rescale.
CLAMP_CASES = ("ladder_2x40",)


class CaseError(UcpadError):
    """A case that cannot be read or reduced; the message names the file."""


@dataclass
class Case:
    """One RC case: nodes (ground not), ports (indices in port order), G and C, and its
    resistor and capacitor rows (a, b, value, name) for messages."""

    name: str
    path: Path
    nodes: list[str]
    ports: list[int]
    G: object
    C: object
    res: list = field(default_factory=list)
    caps: list = field(default_factory=list)


def read_case(path) -> Case:
    """The one subcircuit of ``path`` as a port net. A device, a resistor to ground, a
    port named twice or a file with other than one subcircuit fails, naming the file."""
    path = Path(path)
    subs = read_all(path)
    if len(subs) != 1:
        raise CaseError(f"{path}: {len(subs)} subcircuits; a case is one")
    (name, sub), = subs.items()
    if sub.devices:
        raise CaseError(f"{path}:{sub.devices[0].line}: device {sub.devices[0].name} in an "
                        "RC case")
    if not sub.ports or len(set(sub.ports)) != len(sub.ports) or "0" in sub.ports:
        raise CaseError(f"{path}: ports {sub.ports} are not distinct net nodes")
    nodes = sorted(sub.nodes() - {"0"})
    index = {n: k for k, n in enumerate(nodes)}
    res, cap = [], []
    for e in sub.res:
        if "0" in (e.a, e.b):
            raise CaseError(f"{path}:{e.line}: resistor {e.name} to ground; a port net has none")
        res.append((index[e.a], index[e.b], e.value))
    for e in sub.caps:
        if e.a == e.b:
            raise CaseError(f"{path}:{e.line}: capacitor {e.name} has both ends on {e.a}")
        a, b = (e.b, e.a) if e.a == "0" else (e.a, e.b)
        cap.append((index[a], -1 if b == "0" else index[b], e.value))
    G, C = mna.stamp(len(nodes), np.array(res).reshape(-1, 3), np.array(cap).reshape(-1, 3))
    return Case(name, path, nodes, [index[p] for p in sub.ports], G, C,
                element_rows(sub.res), element_rows(sub.caps))


def case_files(root: Path = ROOT) -> list[Path]:
    """Every case file, sorted by folder then name; a folder with none fails."""
    out = []
    for d in CASE_DIRS:
        files = sorted((Path(root) / d).glob("*.sp"))
        if not files:
            raise CaseError(f"{Path(root) / d}: no case (*.sp) found")
        out += files
    return out


def judge_model(path: Path, name: str, port_nodes: list[str], full: mna.Moments) -> dict:
    """Figures of the model subcircuit `name` written in ``path`` against the full
    network's moments ``full`` (ports in ``port_nodes`` order)."""
    sub = read_all(path, positive_r=False).get(name)
    if sub is None:
        raise CaseError(f"{path}: no .subckt {name}")
    if not full.ctot > 0:
        raise CaseError(f"{path}: the full network of {name} has Ctot = {full.ctot!r}, so "
                        "no relative capacitance error can be formed")
    try:
        mod = ldspice.model_moments(sub, port_nodes, what=f"{path}: model {name}")
    except ldspice.ModelError as exc:
        raise CaseError(str(exc)) from exc
    return dict(
        m0_rel_err=rel_m0_err(mod.m0, full.m0),
        m1_rel_err=rel_m0_err(mod.m1, full.m1),
        ctotal_rel_err=abs(mod.ctot - full.ctot) / full.ctot,
        min_c_ff=least(e.value * 1e15 for e in sub.caps),
        pi_branches=sum(1 for e in sub.caps if "0" not in (e.a, e.b)))


def judge_case(case: Case, out_dir: Path) -> dict:
    """Reduce one case, write its model to out_dir/NAME.sp, read it back and judge it. An
    overflow, invalid operation or division by zero fails the case before anything is
    written, naming its most extreme element."""
    try:
        with mna.strict_arithmetic():
            full = mna.moments(case.G, case.C, case.ports, names=case.nodes)
            model = partition.reduce_net(case.G, case.C, case.ports, case.nodes, case.name)
            text = ldspice.subckt(model, case.name)
    except FloatingPointError as exc:
        raise CaseError(f"{case.path}: {exc} in its reduction; "
                        f"{mna.extreme_element(case.res, case.caps)}") from exc
    except (mna.MNAError, liaodai.LiaoDaiError) as exc:
        raise CaseError(f"{case.path}: {exc}") from exc
    path = Path(out_dir) / f"{case.name}.sp"
    try:
        path.write_text(text)
    except OSError as exc:
        raise CaseError(f"{case.path}: cannot write its model {path}: {exc.strerror}") from None
    row = dict(name=case.name, clamped=model.clamped, rounds=model.rounds)
    try:
        with mna.strict_arithmetic():
            row.update(judge_model(path, case.name, [case.nodes[p] for p in case.ports], full))
    except FloatingPointError as exc:
        raise CaseError(f"{case.path}: {exc} in judging its model {path}; "
                        f"{mna.extreme_element(case.res, case.caps)}") from exc
    return row


def summary(rows: list[dict]) -> dict:
    """The bench's figures over the judged cases (rows of judge_case).

    A clamp case that did not clamp fails: it would no longer run the clamp and its
    rescale. Any other case that clamped stays in m1_rel_err, where the clamp shows.
    """
    if not rows:
        raise CaseError("no case was judged")
    for r in rows:
        if r["name"] in CLAMP_CASES and not r["clamped"]:
            raise CaseError(f"{r['name']} is a clamp case but ended without the clamp after "
                            f"{r['rounds']} rounds")
    m1_rows = [r for r in rows if r["name"] not in CLAMP_CASES]
    m1_err = greatest(r["m1_rel_err"] for r in m1_rows)
    return dict(
        cases=len(rows),
        clamped=sum(1 for r in rows if r["clamped"]),
        m0_rel_err=greatest(r["m0_rel_err"] for r in rows),
        m1_rel_err=0.0 if m1_err is None else m1_err,
        ctotal_rel_err=greatest(r["ctotal_rel_err"] for r in rows),
        min_c_ff=least(r["min_c_ff"] for r in rows if r["min_c_ff"] is not None),
        pi_branches=sum(r["pi_branches"] for r in rows))


def main_cases(build: Path, root: Path = ROOT) -> int:
    out_dir = Path(build) / "cases"
    try:
        out_dir.mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise CaseError(f"cannot make the folder of the case models {out_dir}: "
                        f"{exc.strerror}") from None
    rows = [judge_case(read_case(p), out_dir) for p in case_files(root)]
    fig = summary(rows)
    for r in rows:
        if r["name"] in CLAMP_CASES:
            print(f"# {r['name']}: clamped after {r['rounds']} rounds; left out of m1_rel_err "
                  f"(the clamp does not keep M1; its own error {r['m1_rel_err']:.3g})")
    for key, val in fig.items():
        if val is None:
            raise CaseError(f"{key} is undefined: no model wrote a capacitor")
        print(f"{key} = {val:.6g}")
    return 0

"""Liao-Dai synthesis of a port net from its block moments.

The method is the one of Honkala, *Building blocks for fast circuit simulation*, section
5.3. The admittance matrix of an N-port RC net is truncated to two moments (5.15),

    y_ij(s) ~ m0ij + m1ij s,          M0, M1: (N, N), symmetric,

and each pair of ports (i, j) gets a branch:

- m1ij > 0: a T (5.16), arm Rij1 at port i, arm Rij2 at port j, centre capacitor Cij:

      Rij1 = -sqrt(m1jj) / (m0ij (sqrt(m1ii) + sqrt(m1jj)))
      Rij2 = -sqrt(m1ii) / (m0ij (sqrt(m1ii) + sqrt(m1jj)))
      Cij  = m1ij (sqrt(m1ii) + sqrt(m1jj))^2 / sqrt(m1ii m1jj)

  It adds exactly -m0ij and m1ij sqrt(m1ii/m1jj) to y_ii, and m0ij, m1ij to y_ij.
- m1ij < 0: a Pi (5.18-5.19): Rij = -1/m0ij between the ports and a floating Cij = -m1ij.
- m1ij = 0, m0ij < 0: the T's centre capacitor would be 0, so one resistor -1/m0ij
  between the ports is the whole branch (it is the Pi with Cij = 0).
- m0ij = 0 exactly: no resistor (a Pi of the floating capacitor alone when m1ij < 0;
  nothing when m1ij = 0; m1ij > 0 cannot be realised and fails).

Each port then gets y_i0 = y_ii minus what the branches add to it (5.20-5.22):

    m0i0 = m0ii + sum_{j!=i} m0ij                      ->  Rii = 1/m0i0 (none when 0)
    Cii  = m1ii - sum_T m1ij sqrt(m1ii/m1jj) - sum_Pi Cij     (not the M1 row sum)

With these values the model's M0 and M1 equal the input's, so Ctot = 1^T M1 1 (the
grounded total) is kept. A negative Cii is set to 0 and the T centre capacitors touching
that port are scaled down by the deficit, so Ctot stays the same (the rule of Liao and
Dai quoted in section 5.3.3); the model is then flagged ``clamped`` with each port's
deficit. ``partition.reduce_net`` avoids the clamp where it can: it splits the net at
internal branch nodes into parts and synthesises each part. A two-port part never needs the
clamp: for a T, Cii = sqrt(m1ii) (sqrt(m1ii) - m1ij / sqrt(m1jj)) >= 0 because
m1ij^2 <= m1ii m1jj (M1 is positive semidefinite); for a Pi, Cii = m1ii + m1ij is the
charge at port i when both ports rise by 1 V, which only grounded capacitors draw.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import mna
from .errors import UcpadError
from .pick import Pick

#: Round-off rule for Cii: a negative Cii whose magnitude is at most this fraction of the
#: terms it is made of (m1ii + sum of what the branches add to port i) is set to 0
#: without a clamp. Ctot moves by that fraction of m1ii at most.
CII_ROUNDOFF = 1e-12


class LiaoDaiError(UcpadError):
    """A port net whose moments cannot be synthesised; the message names the net/port."""


@dataclass
class Element:
    """One R or C of a model. ``b`` is '0' for ground. Value in ohm or farad, >= 0."""

    kind: str
    name: str
    a: str
    b: str
    value: float


@dataclass
class LDModel:
    """A synthesised port net.

    ports: the terminal node names in port order. internal: node names the model adds
    (T centres; after a split also the promoted boundary nodes). deficits: port (or
    part port) name -> the negative Cii in farad (as a positive number) that the clamp
    rule removed. parts, rounds, promoted: the partition the split ended with.
    """

    ports: list[str]
    internal: list[str]
    elements: list[Element]
    deficits: dict[str, float] = field(default_factory=dict)
    parts: int = 1
    rounds: int = 0
    promoted: list[str] = field(default_factory=list)
    inside: dict = field(default_factory=dict)   # parts with internal nodes, see reduce_net

    @property
    def clamped(self) -> bool:
        """True when the clamp rule changed any capacitor."""
        return bool(self.deficits)

    @property
    def worst_deficit(self) -> tuple[str, float] | None:
        """(port, deficit in farad) of the greatest deficit, None when not clamped."""
        if not self.deficits:
            return None
        pick = Pick()
        for name, deficit in self.deficits.items():
            pick.offer(deficit, name)
        return pick.who, self.deficits[pick.who]

    @property
    def res(self) -> list[Element]:
        return [e for e in self.elements if e.kind == "R"]

    @property
    def caps(self) -> list[Element]:
        return [e for e in self.elements if e.kind == "C"]


# BRANCH FORMULAS

def t_branch(m0ij, m1ii, m1jj, m1ij):
    """T branch values, thesis equation 5.16. Arrays of shape (K,) in, (K,) x 3 out.

    Returns (Rij1, Rij2, Cij): Rij1 the arm at port i, Rij2 at port j, Cij the centre
    capacitor to ground. Needs m0ij < 0, m1ij > 0, m1ii > 0, m1jj > 0.
    """
    si = np.sqrt(m1ii)
    sj = np.sqrt(m1jj)
    den = m0ij * (si + sj)
    return -sj / den, -si / den, m1ij * (si + sj) ** 2 / (si * sj)


def pi_branch(m0ij, m1ij):
    """Pi branch values, thesis equations 5.18-5.19: (Rij, Cij) = (-1/m0ij, -m1ij).

    Arrays of shape (K,). Rij is inf where m0ij = 0 (no resistor).
    """
    m0ij = np.asarray(m0ij, dtype=float)
    with np.errstate(divide="ignore"):
        r = np.where(m0ij < 0, -1.0 / np.where(m0ij < 0, m0ij, -1.0), np.inf)
    return r, -np.asarray(m1ij, dtype=float)


@dataclass
class BranchPlan:
    """Branch values of one synthesis before the clamp (all arrays over pairs i < j)."""

    iu: np.ndarray
    ju: np.ndarray
    kind: np.ndarray      # 0 nothing, 1 T, 2 Pi (floating C, maybe R), 3 resistor only
    r1: np.ndarray        # T arm at i, or the Pi / single resistor (inf: none)
    r2: np.ndarray        # T arm at j
    c: np.ndarray         # T centre C or floating Pi C
    rii: np.ndarray       # (N,) port resistor to ground (inf: none)
    cii: np.ndarray       # (N,) port capacitor to ground, round-off rule applied
    scale: np.ndarray     # (N,) m1ii + sum of the branch terms at port i


def _check_input(m0, m1, port_nodes):
    m0 = np.asarray(m0, dtype=float)
    m1 = np.asarray(m1, dtype=float)
    n = len(port_nodes)
    if n == 0:
        raise LiaoDaiError("no port: there is nothing to synthesise")
    if m0.shape != (n, n) or m1.shape != (n, n):
        raise LiaoDaiError(f"M0 {m0.shape} and M1 {m1.shape} do not match {n} ports")
    if len(set(port_nodes)) != n:
        dup = next(x for x in port_nodes if port_nodes.count(x) > 1)
        raise LiaoDaiError(f"port node {dup} is named twice")
    for label, m in (("M0", m0), ("M1", m1)):
        if not np.all(np.isfinite(m)):
            i, j = np.argwhere(~np.isfinite(m))[0]
            raise LiaoDaiError(f"{label}[{port_nodes[i]}, {port_nodes[j]}] is not finite")
        if np.any(m != m.T):
            i, j = np.argwhere(m != m.T)[0]
            raise LiaoDaiError(f"{label} is not symmetric at ({port_nodes[i]}, {port_nodes[j]})")
    d1 = np.diag(m1)
    if np.any(d1 < 0):
        i = int(np.argmax(d1 < 0))
        raise LiaoDaiError(f"m1ii of port {port_nodes[i]} is negative ({d1[i]:.3e})")
    return m0, m1


def branch_plan(m0, m1, port_nodes) -> BranchPlan:
    """Branch and port values of equations 5.16, 5.18-5.19, 5.20-5.22 (no clamp)."""
    m0, m1 = _check_input(m0, m1, port_nodes)
    n = len(port_nodes)
    iu, ju = np.triu_indices(n, 1)
    a0 = m0[iu, ju]
    a1 = m1[iu, ju]
    if np.any(a0 > 0):
        k = int(np.argmax(a0 > 0))
        raise LiaoDaiError(f"m0ij of ports ({port_nodes[iu[k]]}, {port_nodes[ju[k]]}) is "
                           f"positive ({a0[k]:.3e}): not an RC net's M0")
    d1 = np.diag(m1)
    kind = np.zeros(len(iu), dtype=int)
    kind[a1 > 0] = 1
    kind[a1 < 0] = 2
    kind[(a1 == 0) & (a0 < 0)] = 3
    t = kind == 1
    bad = t & (a0 == 0)
    if np.any(bad):
        k = int(np.argmax(bad))
        raise LiaoDaiError(
            f"ports ({port_nodes[iu[k]]}, {port_nodes[ju[k]]}): m1ij = {a1[k]:.3e} > 0 "
            f"with m0ij = 0: a T has no finite arms")
    bad = t & ((d1[iu] == 0) | (d1[ju] == 0))
    if np.any(bad):
        k = int(np.argmax(bad))
        raise LiaoDaiError(
            f"ports ({port_nodes[iu[k]]}, {port_nodes[ju[k]]}): m1ij = {a1[k]:.3e} > 0 "
            f"needs a T but m1ii = {d1[iu[k]]:.3e}, m1jj = {d1[ju[k]]:.3e}")
    r1 = np.full(len(iu), np.inf)
    r2 = np.full(len(iu), np.inf)
    c = np.zeros(len(iu))
    r1[t], r2[t], c[t] = t_branch(a0[t], d1[iu[t]], d1[ju[t]], a1[t])
    p = kind >= 2
    r1[p], cp = pi_branch(a0[p], a1[p])
    c[p] = cp
    # What the branches add to y_ii's first moment (5.20): T: m1ij sqrt(m1ii/m1jj),
    # Pi: Cij; and what they add at port j symmetrically.
    add_i = np.zeros(len(iu))
    add_j = np.zeros(len(iu))
    add_i[t] = a1[t] * np.sqrt(d1[iu[t]] / d1[ju[t]])
    add_j[t] = a1[t] * np.sqrt(d1[ju[t]] / d1[iu[t]])
    add_i[kind == 2] = c[kind == 2]
    add_j[kind == 2] = c[kind == 2]
    added = np.zeros(n)
    np.add.at(added, iu, add_i)
    np.add.at(added, ju, add_j)
    cii = d1 - added
    scale = d1 + added
    cii[(cii < 0) & (-cii <= CII_ROUNDOFF * scale)] = 0.0
    # DC term (5.20-5.21): every branch adds exactly -m0ij to y_ii.
    off = m0 - np.diag(np.diag(m0))
    m0i0 = np.diag(m0) + off.sum(axis=1)
    resid = np.abs(m0i0) <= mna.ROW_RESIDUAL_LIMIT * np.abs(m0).sum(axis=1)
    if np.any((m0i0 < 0) & ~resid):
        i = int(np.argmax((m0i0 < 0) & ~resid))
        raise LiaoDaiError(f"port {port_nodes[i]}: m0i0 = {m0i0[i]:.3e} < 0 gives a "
                           f"negative resistor to ground")
    rii = np.full(n, np.inf)
    g = (m0i0 > 0) & ~resid
    rii[g] = 1.0 / m0i0[g]
    return BranchPlan(iu, ju, kind, r1, r2, c, rii, cii, scale)


def _clamp(plan: BranchPlan, port_nodes) -> dict[str, float]:
    """The clamp rule of section 5.3.3, in port order; returns {port: deficit}.

    For a port i with Cii = -d < 0: Cii := 0 and each T centre capacitor touching i is
    multiplied by (S - d) / S, S their present sum, so the grounded total is unchanged.
    Fails (naming the port) when i has no T branch or S < d.
    """
    deficits = {}
    t = plan.kind == 1
    for i in np.flatnonzero(plan.cii < 0):
        d = -plan.cii[i]
        touch = t & ((plan.iu == i) | (plan.ju == i))
        if not np.any(touch):
            raise LiaoDaiError(f"port {port_nodes[i]}: Cii = {-d:.6e} F < 0 and no T "
                               f"branch to scale")
        s = plan.c[touch].sum()
        if s < d:
            raise LiaoDaiError(f"port {port_nodes[i]}: Cii = {-d:.6e} F < 0 and its T "
                               f"centre capacitors sum to only {s:.6e} F")
        plan.c[touch] *= (s - d) / s
        plan.cii[i] = 0.0
        deficits[port_nodes[i]] = float(d)
    return deficits


def _centre_name(prefix: str, k: int) -> str:
    return f"{prefix}#t{k}"


def synthesize(m0, m1, port_nodes, prefix: str) -> LDModel:
    """Liao-Dai model of an N-port from M0, M1 (N, N), dense, M0 cleaned by mna.

    port_nodes: the N terminal node names in port order. prefix: for the T centre node
    names, ``{prefix}#t{k}``. Branch rules and equations: see the module docstring. Only
    exact zeros are left out (no element of value 0 is written). Raises LiaoDaiError,
    naming the ports, for input that no non-negative R and C realise.
    """
    port_nodes = list(port_nodes)
    return emit(branch_plan(m0, m1, port_nodes), port_nodes, prefix)


def emit(plan: BranchPlan, port_nodes: list[str], prefix: str) -> LDModel:
    """Clamp (if needed) and write the elements of a plan; see synthesize."""
    deficits = _clamp(plan, port_nodes)
    elements: list[Element] = []
    internal: list[str] = []
    taken = set(port_nodes)
    nr = nc = 0

    def add(kind, a, b, value):
        nonlocal nr, nc
        if kind == "R":
            nr += 1
            elements.append(Element("R", f"R{nr}", a, b, float(value)))
        else:
            nc += 1
            elements.append(Element("C", f"C{nc}", a, b, float(value)))

    for k in range(len(plan.iu)):
        kd = plan.kind[k]
        if kd == 0:
            continue
        a = port_nodes[plan.iu[k]]
        b = port_nodes[plan.ju[k]]
        if kd == 1:
            x = _centre_name(prefix, len(internal) + 1)
            if x in taken:
                raise LiaoDaiError(f"T centre name {x} clashes with a port node")
            taken.add(x)
            internal.append(x)
            add("R", a, x, plan.r1[k])
            add("R", x, b, plan.r2[k])
            if plan.c[k] > 0:
                add("C", x, "0", plan.c[k])
        else:
            if np.isfinite(plan.r1[k]):
                add("R", a, b, plan.r1[k])
            if plan.c[k] > 0:
                add("C", a, b, plan.c[k])
    for i, a in enumerate(port_nodes):
        if np.isfinite(plan.rii[i]):
            add("R", a, "0", plan.rii[i])
        if plan.cii[i] > 0:
            add("C", a, "0", plan.cii[i])
    for e in elements:
        if not (math.isfinite(e.value) and e.value >= 0):
            raise LiaoDaiError(f"{e.name} ({e.a}, {e.b}) would be written as {e.value!r}")
    return LDModel(ports=port_nodes, internal=internal, elements=elements,
                   deficits=deficits)


# COUNTS

def counts(model: LDModel) -> dict:
    """Element and node counts: r, c, nodes (ports plus internal nodes, ground not)."""
    r = sum(1 for e in model.elements if e.kind == "R")
    c = sum(1 for e in model.elements if e.kind == "C")
    return dict(r=r, c=c, nodes=len(model.ports) + len(model.internal))


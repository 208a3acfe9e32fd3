"""Liao-Dai synthesis of a port net from its block moments (architecture section 6).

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
deficit. ``reduce_net`` avoids the clamp where it can: it splits the net at internal
branch nodes into parts and synthesises each part. A two-port part never needs the
clamp: for a T, Cii = sqrt(m1ii) (sqrt(m1ii) - m1ij / sqrt(m1jj)) >= 0 because
m1ij^2 <= m1ii m1jj (M1 is positive semidefinite); for a Pi, Cii = m1ii + m1ij is the
charge at port i when both ports rise by 1 V, which only grounded capacitors draw.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp
import scipy.sparse.csgraph as csg

from . import mna
from .errors import UcpadError

#: Round-off rule for Cii: a negative Cii whose magnitude is at most this fraction of the
#: terms it is made of (m1ii + sum of what the branches add to port i) is set to 0
#: without a clamp. Ctot moves by that fraction of m1ii at most.
CII_ROUNDOFF = 1e-12

#: Rounds of node promotion in ``reduce_net`` before the clamp rule applies, by count.
#: Measured on the pads: the reset pad's PAD net (115 terminals, 11,036 R) needs 9 rounds
#: and the GPIO's PAD net 8; 16 leaves room for meshed trunks, which promote a rung a round.
MAX_ROUNDS = 16

#: Parts with at most this many nodes get their moments from dense numpy solves; larger
#: parts from mna.moments (sparse LU). Same equations either way.
DENSE_NODES = 64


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
    (T centres; in ``reduce_net`` also the promoted boundary nodes). deficits: port (or
    part port) name -> the negative Cii in farad (as a positive number) that the clamp
    rule removed. parts, rounds, promoted: the partition ``reduce_net`` ended with.
    """

    ports: list[str]
    internal: list[str]
    elements: list[Element]
    deficits: dict[str, float] = field(default_factory=dict)
    parts: int = 1
    rounds: int = 0
    promoted: list[str] = field(default_factory=list)

    @property
    def clamped(self) -> bool:
        """True when the clamp rule changed any capacitor."""
        return bool(self.deficits)

    @property
    def worst_deficit(self) -> tuple[str, float] | None:
        """(port, deficit in farad) of the greatest deficit, None when not clamped."""
        if not self.deficits:
            return None
        name = max(self.deficits, key=lambda k: self.deficits[k])
        return name, self.deficits[name]


# ---------------------------------------------------------------- branch formulas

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
class _Plan:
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


def _plan(m0, m1, port_nodes) -> _Plan:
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
    return _Plan(iu, ju, kind, r1, r2, c, rii, cii, scale)


def _clamp(plan: _Plan, port_nodes) -> dict[str, float]:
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
    return _emit(_plan(m0, m1, port_nodes), port_nodes, prefix)


def _emit(plan: _Plan, port_nodes: list[str], prefix: str) -> LDModel:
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


# ---------------------------------------------------------------- text and counts

def counts(model: LDModel) -> dict:
    """Element and node counts: r, c, nodes (ports plus internal nodes, ground not)."""
    r = sum(1 for e in model.elements if e.kind == "R")
    c = sum(1 for e in model.elements if e.kind == "C")
    return dict(r=r, c=c, nodes=len(model.ports) + len(model.internal))


def _wrap(words: list[str], first: str, width: int = 100) -> list[str]:
    lines = [first]
    for w in words:
        if len(lines[-1]) + 1 + len(w) > width and lines[-1] not in (first, "+"):
            lines.append("+")
        lines[-1] += " " + w
    return lines


def subckt(model: LDModel, name: str) -> str:
    """The model as a SPICE subcircuit ``.subckt name <ports> ... .ends``.

    Values are written with %.17g, so every double survives the round trip. The first
    line is a comment naming the method and the counts.
    """
    n = counts(model)
    head = (f"* Liao-Dai model (Honkala, Building blocks for fast circuit simulation, 5.3): "
            f"{len(model.ports)} ports, {n['r']} R, {n['c']} C, {len(model.internal)} "
            f"internal nodes, {model.parts} parts")
    if model.clamped:
        who, d = model.worst_deficit
        head += f"; clamped, worst deficit {d:.6e} F at {who}"
    lines = [head]
    lines += _wrap(model.ports + [], f".subckt {name}")
    for e in model.elements:
        lines.append(f"{e.name} {e.a} {e.b} {e.value:.17g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_subckt(text: str) -> tuple[str, LDModel]:
    """Parse a subcircuit written by :func:`subckt` back to (name, LDModel).

    Accepts comment lines, '+' continuations, R and C lines with a plain number. Any
    other line fails with its line number.
    """
    logical: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not logical:
                raise LiaoDaiError(f"line {no}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s[1:])
        else:
            logical.append((no, s))
    if not logical or not logical[0][1].lower().startswith(".subckt"):
        raise LiaoDaiError("no .subckt line")
    w = logical[0][1].split()
    if len(w) < 3:
        raise LiaoDaiError(f"line {logical[0][0]}: .subckt without name and ports")
    name, ports = w[1], w[2:]
    elements, nodes = [], []
    ended = False
    for no, s in logical[1:]:
        w = s.split()
        if w[0].lower() == ".ends":
            ended = True
            break
        if w[0][0].upper() not in "RC" or len(w) != 4:
            raise LiaoDaiError(f"line {no}: not an R or C line: {s!r}")
        try:
            v = float(w[3])
        except ValueError:
            raise LiaoDaiError(f"line {no}: value {w[3]!r} is not a number") from None
        if not math.isfinite(v) or v < 0:
            raise LiaoDaiError(f"line {no}: value {v!r} is not a finite value >= 0")
        elements.append(Element(w[0][0].upper(), w[0], w[1], w[2], v))
        nodes += [w[1], w[2]]
    if not ended:
        raise LiaoDaiError(f"subckt {name}: no .ends")
    pset = set(ports)
    internal = list(dict.fromkeys(x for x in nodes if x not in pset and x != "0"))
    return name, LDModel(ports=ports, internal=internal, elements=elements)


def stamp_model(model: LDModel):
    """(G, C, port_indices, names) of the model through mna.stamp. Nodes: the ports,
    then the internal nodes, then (only when a resistor goes to ground) the ground node
    '0' itself, stamped as a node and listed last among the ports so that its column can
    be dropped from the moments. G, C: (n, n) CSR."""
    names = list(model.ports) + list(model.internal)
    gnd_r = any(e.kind == "R" and "0" in (e.a, e.b) for e in model.elements)
    if gnd_r:
        names.append("0")
    idx = {x: k for k, x in enumerate(names)}
    if len(idx) != len(names):
        raise LiaoDaiError("a model node is named twice")

    def node(x):
        if x == "0" and not gnd_r:
            return -1
        if x not in idx:
            raise LiaoDaiError(f"element node {x} is neither a port nor internal")
        return idx[x]

    res, cap = [], []
    for e in model.elements:
        a, b = node(e.a), node(e.b)
        if e.kind == "R":
            res.append((a, b, e.value))
        else:
            if a < 0:
                a, b = b, a
            cap.append((a, b, e.value))
    G, C = mna.stamp(len(names), np.array(res).reshape(-1, 3), np.array(cap).reshape(-1, 3))
    ports = list(range(len(model.ports))) + ([len(names) - 1] if gnd_r else [])
    return G, C, np.array(ports), names


def model_moments(model: LDModel, clean: bool = True) -> mna.Moments:
    """M0, M1 (N, N) of a model with its ports as ports (mna.moments on its restamped G,
    C); a resistor to ground is taken by holding ground as one more port, whose row and
    column are then dropped."""
    G, C, ports, names = stamp_model(model)
    mo = mna.moments(G, C, ports, names=names, clean=clean)
    n = len(model.ports)
    return mna.Moments(m0=mo.m0[:n, :n], m1=mo.m1[:n, :n], residual=mo.residual[:n])


# ---------------------------------------------------------------- partitioned reduction

@dataclass
class _Net:
    """Edges of a port net read from G, C (n, n): resistor edges (ra, rb, g) with g the
    summed conductance, floating capacitors (fa, fb, cf), grounded C per node cg (n,)."""

    n: int
    ra: np.ndarray
    rb: np.ndarray
    g: np.ndarray
    fa: np.ndarray
    fb: np.ndarray
    cf: np.ndarray
    cg: np.ndarray


def _read_net(G, C, names) -> _Net:
    G = sp.csr_matrix(G)
    C = sp.csr_matrix(C)
    n = G.shape[0]
    if G.shape != (n, n) or C.shape != (n, n) or len(names) != n:
        raise LiaoDaiError(f"G {G.shape}, C {C.shape} and {len(names)} names do not match")
    gu = sp.triu(G, 1).tocoo()
    gu.eliminate_zeros()
    if np.any(gu.data > 0):
        k = int(np.argmax(gu.data > 0))
        raise LiaoDaiError(f"G has a positive off-diagonal at ({names[gu.row[k]]}, "
                           f"{names[gu.col[k]]}): a negative resistor")
    gsum = np.asarray(G.sum(axis=1)).ravel()
    if np.any(np.abs(gsum) > 1e-12 * np.abs(G.diagonal())):
        k = int(np.argmax(np.abs(gsum) > 1e-12 * np.abs(G.diagonal())))
        raise LiaoDaiError(f"node {names[k]} has a resistor to ground: reduce_net takes "
                           f"port nets only (no supply resistor)")
    cu = sp.triu(C, 1).tocoo()
    cu.eliminate_zeros()
    if np.any(cu.data > 0):
        k = int(np.argmax(cu.data > 0))
        raise LiaoDaiError(f"C has a positive off-diagonal at ({names[cu.row[k]]}, "
                           f"{names[cu.col[k]]}): a negative floating capacitor")
    cg = np.asarray(C.sum(axis=1)).ravel()
    tiny = np.abs(cg) <= 1e-12 * np.abs(C.diagonal())
    cg[tiny & (cg < 0)] = 0.0
    if np.any(cg < 0):
        k = int(np.argmax(cg < 0))
        raise LiaoDaiError(f"node {names[k]} has a negative grounded capacitance")
    return _Net(n, gu.row.astype(int), gu.col.astype(int), -gu.data, cu.row.astype(int),
                cu.col.astype(int), -cu.data, cg)


@dataclass
class _Part:
    """One part: its nodes (global, sorted), which of them are ports (global, in port
    order) and its element index arrays into the net's edge arrays."""

    nodes: np.ndarray
    ports: np.ndarray
    res: np.ndarray
    flo: np.ndarray
    gnd: np.ndarray


def _partition(net: _Net, ports: np.ndarray, promoted: np.ndarray,
               alone: np.ndarray) -> tuple[list[_Part], np.ndarray]:
    """Parts of the net split at the promoted nodes, and the nodes still to promote.

    A part is a connected component of the resistor graph with the promoted nodes
    removed, plus the promoted nodes it touches by a resistor; its ports are the net's
    ports in it, then those promoted nodes. Resistors between two promoted nodes form a
    part of their own (one per pair).

    A floating capacitor stays in the part that holds both its ends. Otherwise, or when
    ``alone`` (a flag per floating capacitor) marks it, it is taken out into a part of
    its own with its two ends as ports, shared with the pair part of those ends where
    there is one. Its synthesis is the Pi branch of the capacitor alone (M0 = 0), so the
    joined model stays exact. Such an end that is neither a port of the net nor promoted
    must become a boundary node: it is returned in ``needs`` (bool, per node) and the
    caller promotes it and partitions again. Parts are never joined by a floating
    capacitor alone, which would leave a port whose M0 row is round-off only.

    A grounded capacitor of a promoted node belongs to the first part that touches the
    node (or to a one-port part of its own). Cost: O(n + edges) plus sorting.
    """
    n = net.n
    is_port = np.zeros(n, bool)
    is_port[ports] = True
    ra, rb, fa, fb = net.ra, net.rb, net.fa, net.fb
    uu = ~promoted[ra] & ~promoted[rb]
    A = sp.coo_matrix((np.ones(int(uu.sum())), (ra[uu], rb[uu])), shape=(n, n))
    _, lab = csg.connected_components(A, directed=False)

    # components of non-promoted nodes first, by lowest node
    comp_ids, comp_of = np.unique(lab[~promoted], return_inverse=True)
    part_of_node = np.full(n, -1)
    part_of_node[np.flatnonzero(~promoted)] = comp_of
    ncomp = len(comp_ids)

    # resistors
    pr = np.where(~promoted[ra], part_of_node[ra], part_of_node[rb])
    both_r = promoted[ra] & promoted[rb]

    # floating capacitors: kept where one part holds both ends
    pa, pb = part_of_node[fa], part_of_node[fb]
    pf = np.where(pa >= 0, pa, pb)
    touch = np.unique(np.concatenate([ra[~uu & ~both_r] * (ncomp + 1) + pr[~uu & ~both_r],
                                      rb[~uu & ~both_r] * (ncomp + 1) + pr[~uu & ~both_r]]))
    one_a = promoted[fa] & ~promoted[fb]
    one_b = ~promoted[fa] & promoted[fb]
    held = (pa >= 0) & (pa == pb)
    held |= one_a & np.isin(fa * (ncomp + 1) + pb, touch)
    held |= one_b & np.isin(fb * (ncomp + 1) + pa, touch)
    both_f = promoted[fa] & promoted[fb]
    taken = (~held & ~both_f) | alone
    ends = np.concatenate([fa[taken], fb[taken]])
    needs = np.zeros(n, bool)
    needs[ends[~is_port[ends] & ~promoted[ends]]] = True

    # pair parts: resistors between promoted nodes, and the capacitors taken out
    pf[both_f | taken] = -1
    key = np.concatenate([ra[both_r] * n + rb[both_r], fa[both_f | taken] * n + fb[both_f | taken]])
    pairs, pair = np.unique(key, return_inverse=True)
    nr = int(both_r.sum())
    pr[both_r] = ncomp + pair[:nr]
    pf[both_f | taken] = ncomp + pair[nr:]
    nparts = ncomp + len(pairs)
    pe = np.concatenate([pr, pf])
    ea = np.concatenate([ra, fa])
    eb = np.concatenate([rb, fb])

    # grounded capacitors of promoted nodes: first part touching the node
    first = np.full(n, np.iinfo(np.int64).max)
    np.minimum.at(first, ea, pe)
    np.minimum.at(first, eb, pe)
    gnodes = np.flatnonzero(net.cg > 0)
    pg = part_of_node[gnodes].copy()
    pm = promoted[gnodes]
    pg[pm] = first[gnodes[pm]]
    lone = pm & (pg == np.iinfo(np.int64).max)
    if np.any(lone):
        pg[lone] = nparts + np.arange(int(lone.sum()))
        nparts += int(lone.sum())
    nres = len(ra)

    # element indices by part
    e_order = np.argsort(pe, kind="stable")
    e_cut = np.searchsorted(pe[e_order], np.arange(nparts + 1))
    g_order = np.argsort(pg, kind="stable")
    g_cut = np.searchsorted(pg[g_order], np.arange(nparts + 1))
    n_order = np.argsort(part_of_node, kind="stable")
    n_sorted = part_of_node[n_order]
    n_cut = np.searchsorted(n_sorted, np.arange(nparts + 1))
    port_rank = np.full(n, -1)
    port_rank[ports] = np.arange(len(ports))
    parts = []
    for k in range(nparts):
        el = e_order[e_cut[k]:e_cut[k + 1]]
        gl = gnodes[g_order[g_cut[k]:g_cut[k + 1]]]
        own = n_order[n_cut[k]:n_cut[k + 1]] if k < ncomp else np.zeros(0, int)
        nodes = np.unique(np.concatenate([own, ea[el], eb[el], gl]))
        net_ports = nodes[port_rank[nodes] >= 0]
        net_ports = net_ports[np.argsort(port_rank[net_ports])]
        bnd = nodes[promoted[nodes]]
        parts.append(_Part(nodes=nodes, ports=np.concatenate([net_ports, bnd]),
                           res=el[el < nres], flo=el[el >= nres] - nres, gnd=gl))
    return parts, needs


def _part_matrices(net: _Net, part: _Part):
    """Local (G, C, port indices) of a part, nodes in ``part.nodes`` order: dense (m, m)
    arrays up to DENSE_NODES nodes, CSR above."""
    m = len(part.nodes)
    la = np.searchsorted(part.nodes, net.ra[part.res])
    lb = np.searchsorted(part.nodes, net.rb[part.res])
    g = net.g[part.res]
    fa = np.searchsorted(part.nodes, net.fa[part.flo])
    fb = np.searchsorted(part.nodes, net.fb[part.flo])
    cf = net.cf[part.flo]
    gl = np.searchsorted(part.nodes, part.gnd)
    cg = net.cg[part.gnd]
    gr = np.concatenate([la, lb, la, lb])
    gc = np.concatenate([la, lb, lb, la])
    gv = np.concatenate([g, g, -g, -g])
    cr = np.concatenate([fa, fb, fa, fb, gl])
    cc = np.concatenate([fa, fb, fb, fa, gl])
    cv = np.concatenate([cf, cf, -cf, -cf, cg])
    lp = np.searchsorted(part.nodes, part.ports)
    if m <= DENSE_NODES:
        G = np.zeros((m, m))
        C = np.zeros((m, m))
        np.add.at(G, (gr, gc), gv)
        np.add.at(C, (cr, cc), cv)
        return G, C, lp
    G = sp.coo_matrix((gv, (gr, gc)), shape=(m, m)).tocsr()
    C = sp.coo_matrix((cv, (cr, cc)), shape=(m, m)).tocsr()
    return G, C, lp


def _part_moments(Gl, Cl, lp, node_names):
    """M0, M1 (N, N) of one part, by the equations of architecture section 4.

    Gl, Cl: (m, m) local matrices (dense or CSR, from _part_matrices); lp: (N,) local
    port indices, N >= 1. Every node has a resistive path to a port of the part (the net
    is checked once in reduce_net: a part cannot hold an island the net has not).
    One port: M0 = [[0]] and M1 = [[1^T C 1]] exactly (every node follows the port at DC,
    K = -1), so no round-off row is left for the residual rule. No internal node:
    M0 = G_pp, M1 = C_pp. Dense: K = G_ii^-1 G_ip by numpy.linalg.solve; CSR:
    mna.moments. M0 is cleaned by mna's residual rule (row_residual, clean_m0).
    """
    if len(lp) == 1:
        return np.zeros((1, 1)), np.array([[float(Cl.sum())]])
    if sp.issparse(Gl):
        mo = mna.moments(Gl, Cl, lp, names=node_names)
        return mo.m0, mo.m1
    m = Gl.shape[0]
    ii = np.setdiff1d(np.arange(m), lp)
    if ii.size:
        K = np.linalg.solve(Gl[np.ix_(ii, ii)], Gl[np.ix_(ii, lp)])
        m0 = Gl[np.ix_(lp, lp)] - Gl[np.ix_(lp, ii)] @ K
        cpi = Cl[np.ix_(lp, ii)]
        m1 = Cl[np.ix_(lp, lp)] - cpi @ K - K.T @ cpi.T + K.T @ Cl[np.ix_(ii, ii)] @ K
    else:
        m0 = Gl[np.ix_(lp, lp)]
        m1 = Cl[np.ix_(lp, lp)]
    m0 = 0.5 * (m0 + m0.T)
    m1 = 0.5 * (m1 + m1.T)
    pn = [node_names[k] for k in lp]
    return mna.clean_m0(m0, mna.row_residual(m0), port_names=pn), m1


def _promotions(part: _Part, G, lports, neg_local) -> np.ndarray:
    """Nodes to promote in a part whose port ``lports[neg_local]`` has Cii < 0 (global
    node indices).

    Rule: the shortest-path tree (resistance as length, scipy dijkstra) from the negative
    port p to the part's other ports, paths never passing through another port; its
    branch nodes (internal nodes with two or more children on the union of those paths)
    are promoted. Where the paths part only at p itself, p's children on that tree (the
    first node of each path) are promoted. Cost O(E log V) per negative port.
    """
    m = G.shape[0]
    W = sp.triu(sp.csr_matrix(G), 1).tocoo()
    w = 1.0 / (-W.data)
    src = np.concatenate([W.row, W.col])
    dst = np.concatenate([W.col, W.row])
    ww = np.concatenate([w, w])
    p = int(lports[neg_local])
    is_port = np.zeros(m, bool)
    is_port[lports] = True
    keep = ~is_port[src] | (src == p)
    A = sp.csr_matrix((ww[keep], (src[keep], dst[keep])), shape=(m, m))
    _, pred = csg.dijkstra(A, directed=True, indices=p, return_predecessors=True)
    targets = np.array([q for q in lports if q != p and pred[q] >= 0], dtype=int)
    on = np.zeros(m, bool)
    front = targets
    while front.size:
        on[front] = True
        up = pred[front]
        up = up[(up >= 0) & ~on[up]]
        front = np.unique(up[up != p])
    marked = np.flatnonzero(on)
    children = np.zeros(m, int)
    np.add.at(children, pred[marked], 1)
    branch = np.flatnonzero((children >= 2) & ~is_port)
    if branch.size == 0:
        branch = marked[(pred[marked] == p) & ~is_port[marked]]
    return part.nodes[branch]


def merge_deficits(into: dict, new: dict) -> dict:
    """Merge a part's {port: deficit} into a net's, keeping the greatest per port (a
    promoted node is a port of several parts). Returns ``into``."""
    for port, d in new.items():
        into[port] = max(d, into.get(port, 0.0))
    return into


def _check_reach(net: _Net, ports, names, prefix):
    """Every node of the net has a resistive path to a port, else the node is named."""
    A = sp.coo_matrix((net.g, (net.ra, net.rb)), shape=(net.n, net.n))
    _, lab = csg.connected_components(A, directed=False)
    ok = np.zeros(lab.max() + 1 if net.n else 0, bool)
    ok[lab[ports]] = True
    if net.n and not np.all(ok[lab]):
        k = int(np.argmax(~ok[lab]))
        raise LiaoDaiError(f"net {prefix}: {names[k]} has no resistive path to a port")


def reduce_net(G, C, ports, names, prefix: str, max_rounds: int = MAX_ROUNDS) -> LDModel:
    """Liao-Dai model of a port net, split at internal branch nodes until every Cii >= 0.

    G, C: (n, n) nodal matrices (mna.stamp). ports: terminal node indices, in port order.
    names: the n node names. prefix: for the names the model adds.

    Round 0 is the whole net as one part, so a net whose every Cii >= 0 gets exactly
    synthesize's model. While some part has a port with Cii < 0, the nodes chosen by
    the rule of ``_promotions`` become boundary nodes, the net is split at all of them
    (``_partition``) and each part is synthesised from its own M0, M1 (``_part_moments``;
    a part unchanged since the last round keeps its moments). Where that rule finds no
    node, the part's floating capacitors are taken out into parts of their own in the
    next round, and their ends are promoted. Promoted nodes are internal nodes of the
    joined model. Any partition keeps M0 and M1 of the joined model equal to the net's:
    the Schur complement of the part models onto the ports depends only on each part's
    M0 and M1 (architecture section 6). After ``max_rounds`` rounds, or a round that
    finds nothing new to split, the clamp rule
    applies in each part that still needs it: M0 and Ctot stay exact, M1 does not, and
    the model's ``deficits`` name those ports. Graph work per round: one
    connected_components over the net, one dijkstra per negative port of its part.
    """
    names = list(names)
    ports = np.asarray(ports, dtype=int)
    if len(set(ports.tolist())) != len(ports):
        raise LiaoDaiError(f"net {prefix}: a port is listed twice")
    net = _read_net(G, C, names)
    _check_reach(net, ports, names, prefix)
    promoted = np.zeros(net.n, bool)
    alone = np.zeros(len(net.cf), bool)
    rnd = 0
    cache: dict = {}
    while True:
        parts, needs = _partition(net, ports, promoted, alone)
        if needs.any():
            promoted |= needs
            continue
        work = []
        kept = {}
        new = np.zeros(net.n, bool)
        new_alone = np.zeros(len(net.cf), bool)
        for part in parts:
            key = (part.nodes.tobytes(), part.ports.tobytes(), part.res.tobytes(),
                   part.flo.tobytes(), part.gnd.tobytes())
            hit = cache.get(key)
            pnames = [names[x] for x in part.ports]
            if hit is None:
                Gl, Cl, lp = _part_matrices(net, part)
                try:
                    m0, m1 = _part_moments(Gl, Cl, lp, [names[x] for x in part.nodes])
                    plan = _plan(m0, m1, pnames)
                except (mna.MNAError, LiaoDaiError) as exc:
                    raise LiaoDaiError(f"net {prefix}: {exc}") from exc
                neg = np.flatnonzero(plan.cii < 0)
                hit = (plan, neg, (Gl, lp) if neg.size else None)
            kept[key] = hit
            plan, neg, loc = hit
            work.append((plan, pnames))
            if rnd < max_rounds:
                for k in neg:
                    nodes = _promotions(part, loc[0], loc[1], k)
                    if nodes.size:
                        new[nodes] = True
                    else:
                        # No internal branch node lies between this port and the others,
                        # so the part's floating capacitors are taken out next round.
                        new_alone[part.flo] = True
        cache = kept
        new &= ~promoted
        new_alone &= ~alone
        if not new.any() and not new_alone.any():
            break
        promoted |= new
        alone |= new_alone
        rnd += 1
    elements: list[Element] = []
    internal = [names[x] for x in np.flatnonzero(promoted)]
    taken = set(names)
    deficits = {}
    nr = nc = 0
    for k, (plan, pnames) in enumerate(work):
        try:
            sub = _emit(plan, pnames, f"{prefix}#p{k}")
        except LiaoDaiError as exc:
            raise LiaoDaiError(f"net {prefix}: {exc}") from exc
        for x in sub.internal:
            if x in taken:
                raise LiaoDaiError(f"net {prefix}: new node {x} clashes with a net node")
            taken.add(x)
        internal += sub.internal
        merge_deficits(deficits, sub.deficits)
        for e in sub.elements:
            if e.kind == "R":
                nr += 1
                e.name = f"R{nr}"
            else:
                nc += 1
                e.name = f"C{nc}"
            elements.append(e)
    return LDModel(ports=[names[p] for p in ports], internal=internal, elements=elements,
                   deficits=deficits, parts=len(parts), rounds=rnd,
                   promoted=[names[x] for x in np.flatnonzero(promoted)])

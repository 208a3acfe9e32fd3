"""Nodal matrices and block moments of an RC port net.

The network has n nodes; N of them are ports (terminals), the rest internal. Ports are
driven by voltage sources, so the unknowns are the internal node voltages (the admittance
form of Honkala's section 5.2.1). With p the port nodes and i the internal nodes:

    Y(s) = M0 + M1 s + ...
    M0 = G_pp - G_pi G_ii^-1 G_ip
    M1 = C_pp - C_pi K - K^T C_ip + K^T C_ii K,    K = G_ii^-1 G_ip

A capacitor with one end off the net (ground, a supply or another net) is grounded: it
stamps only its on-net end. A resistor always has both ends on the net; where a model has
a resistor to ground, ground is stamped as a node and held as a port.

Port nets have no resistor to a supply (devices are terminals), so the row sums of M0
vanish in exact arithmetic only. The computed residual |sum_j m0ij| / sum_j |m0ij| is a
gated figure (locked limit 1e-9, ``ROW_RESIDUAL_LIMIT``). Within it the row sum is set to
0 by construction (m0ii := -sum_{j!=i} m0ij) and an off-diagonal m0ij > 0 is set to 0.
Past it, :class:`RowResidualError` names the row.

Total capacitance everywhere is the grounded total Ctot = 1^T M1 1 (:func:`ctot`).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
import scipy.sparse.csgraph as csg
import scipy.sparse.linalg as spla
from .errors import UcpadError
from .pick import greatest

#: Locked limit of ``m0_row_residual`` (specification of release 1).
ROW_RESIDUAL_LIMIT = 1e-9

#: Refinement steps of the node voltages where the plain solve fails the residual rule.
REFINE_STEPS = 3


class MNAError(UcpadError):
    """A port net whose matrices cannot be formed or solved."""


class SingularNetError(MNAError):
    """An internal node with no resistive path to a port: G_ii is singular."""


class RowResidualError(MNAError):
    """A row of M0 whose sum is past the locked residual limit."""


def ctot(m1: np.ndarray) -> float:
    """Grounded total capacitance 1^T M1 1 of a net's first moment (N, N), N >= 1."""
    m1 = np.asarray(m1, dtype=float)
    if m1.ndim != 2 or m1.shape[0] != m1.shape[1] or m1.shape[0] == 0:
        raise MNAError(f"Ctot of an M1 of shape {m1.shape}: no port")
    return float(m1.sum())


@dataclass
class Moments:
    """Block moments of one port net, in port order.

    m0, m1: (N, N) dense arrays; m0 already cleaned (zero row sums, no positive
    off-diagonal) when ``clean`` was asked for.
    residual: per-port |row sum| / row absolute sum of M0 before cleaning, shape (N,).
    """

    m0: np.ndarray
    m1: np.ndarray
    residual: np.ndarray

    @property
    def ctot(self) -> float:
        return ctot(self.m1)

    @property
    def worst_residual(self) -> float:
        if not self.residual.size:
            raise MNAError("worst M0 row residual of a net with no port")
        return greatest(self.residual)


# STAMPS

def stamp(n: int, res: np.ndarray, cap: np.ndarray,
          allow_negative: bool = False) -> tuple[sp.csr_matrix, sp.csr_matrix]:
    """Conductance and capacitance matrices of an RC network.

    n: number of nodes, at least 1. res: (m, 3) rows (a, b, R ohm), a and b node indices
    of the net. cap: (k, 3) rows (a, b, C farad); b = -1 grounds the capacitor. R must be
    positive and finite; with allow_negative (a model judged by its figures) any finite
    non-zero R is stamped. Returns G, C as (n, n) symmetric CSR matrices.
    """
    if n < 1:
        raise MNAError(f"a network of {n} nodes: the matrices would be empty")
    res = np.asarray(res, dtype=float).reshape(-1, 3)
    cap = np.asarray(cap, dtype=float).reshape(-1, 3)
    if res.size:
        bad = ~np.isfinite(res[:, 2]) | (res[:, 2] == 0)
        if not allow_negative:
            bad |= ~(res[:, 2] > 0)
        if np.any(bad):
            k = int(np.argmax(bad))
            raise MNAError(f"resistor {k} has value {res[k, 2]!r}: not a positive, finite "
                           "resistance" if not allow_negative else
                           f"resistor {k} has value {res[k, 2]!r}: zero or not finite")

        # The island test reads connectivity from G's pattern, so a resistor to ground
        # would be invisible to it: ground must be a node of its own.
        off = (res[:, 0] < 0) | (res[:, 1] < 0) | (res[:, 0] >= n) | (res[:, 1] >= n)
        if np.any(off):
            k = int(np.argmax(off))
            raise MNAError(f"resistor {k} has an end off the {n} nodes of the net "
                           "(stamp ground as a node)")
    G = _stamp_pairs(n, res[:, 0].astype(int), res[:, 1].astype(int),
                     1.0 / res[:, 2] if res.size else np.zeros(0))
    C = _stamp_pairs(n, cap[:, 0].astype(int), cap[:, 1].astype(int), cap[:, 2])
    return G, C


def _stamp_pairs(n: int, a: np.ndarray, b: np.ndarray, v: np.ndarray) -> sp.csr_matrix:
    """Symmetric stamp of two-terminal admittances v between a and b (b = -1: ground)."""
    fl = b >= 0
    rows = np.concatenate([a, b[fl], a[fl], b[fl]])
    cols = np.concatenate([a, b[fl], b[fl], a[fl]])
    vals = np.concatenate([v, v[fl], -v[fl], -v[fl]])
    return sp.coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsr()


def split(M: sp.spmatrix, ports: np.ndarray) -> tuple:
    """Blocks (pp, pi, ip, ii) of M for the given port indices, internal nodes in order."""
    n = M.shape[0]
    ports = np.asarray(ports, dtype=int)
    internal = np.setdiff1d(np.arange(n), ports)
    M = sp.csr_matrix(M)
    return (M[ports][:, ports], M[ports][:, internal], M[internal][:, ports],
            M[internal][:, internal], internal)


# ISLANDS AND FACTORS

def island_nodes(G, ports) -> np.ndarray:
    """Internal nodes that no resistor path joins to a port, in node order.

    Decided on the pattern of G (every stored non-zero off-diagonal entry is a resistor),
    by connected components, with no tolerance: a weak link such as 10 Mohm to a trunk of
    1 mohm resistors is still a link.
    """
    if not sp.issparse(G):
        return _dense_island_nodes(np.asarray(G), np.asarray(ports, dtype=int))
    A = sp.coo_matrix(G)
    n = A.shape[0]
    link = (A.row != A.col) & (A.data != 0)
    graph = sp.coo_matrix((np.ones(int(link.sum())), (A.row[link], A.col[link])),
                          shape=(n, n))
    _, label = csg.connected_components(graph, directed=False)
    anchored = np.zeros(label.max() + 1 if n else 0, bool)
    anchored[label[np.asarray(ports, dtype=int)]] = True
    return np.flatnonzero(~anchored[label])


def _dense_island_nodes(G: np.ndarray, ports: np.ndarray) -> np.ndarray:
    """island_nodes of a small dense G by breadth-first search on its pattern, which
    is cheaper than a sparse graph for the thousands of small parts of a split."""
    link = G != 0
    np.fill_diagonal(link, False)
    reached = np.zeros(G.shape[0], bool)
    reached[ports] = True
    front = reached.copy()
    while front.any():
        front = link[:, front].any(axis=1) & ~reached
        reached |= front
    return np.flatnonzero(~reached)


def check_islands(G, ports, names: list[str] | None = None) -> None:
    """Raise SingularNetError naming the first internal node cut off from every port."""
    cut = island_nodes(G, ports)
    if cut.size:
        k = int(cut[0])
        name = names[k] if names else f"node {k}"
        more = f" ({cut.size} nodes are cut off)" if cut.size > 1 else ""
        raise SingularNetError(f"{name} has no resistive path to a port{more}")


def factor_internal(G_ii: sp.spmatrix):
    """splu of G_ii (None when there is no internal node).

    Islands must be ruled out first (:func:`check_islands`); an exactly singular G_ii that
    is left (a model with negative resistors) raises SingularNetError.
    """
    if G_ii.shape[0] == 0:
        return None
    try:
        return spla.splu(sp.csc_matrix(G_ii))
    except RuntimeError as exc:
        raise SingularNetError(f"G_ii is singular: {exc}") from exc


# MOMENTS

def _check_ports(ports, n: int) -> np.ndarray:
    ports = np.asarray(ports)
    if ports.ndim != 1 or ports.size == 0:
        raise MNAError("moments of a net with no port")
    if not np.issubdtype(ports.dtype, np.integer):
        raise MNAError(f"port indices must be integers, got {ports.dtype}")
    if np.any(ports < 0) or np.any(ports >= n):
        bad = int(ports[(ports < 0) | (ports >= n)][0])
        raise MNAError(f"port index {bad} is outside the net's {n} nodes")
    if len(set(ports.tolist())) != len(ports):
        raise MNAError("a port is listed twice")
    return ports.astype(int)


def moments(G, C, ports, names: list[str] | None = None,
            clean: bool = True, limit: float = ROW_RESIDUAL_LIMIT) -> Moments:
    """M0 and M1 of the port net (equations above), ports in the given order.

    G, C: (n, n) scipy.sparse matrices (factored by splu) or dense arrays (numpy solve,
    for the small parts of the Liao-Dai split). names: node names, for messages. clean:
    apply the residual rule (raise RowResidualError past ``limit``, else zero row sums and
    positive off-diagonals). Every internal node must reach a port through resistors, in
    both paths. G must hold no resistor to ground (:func:`stamp` refuses one): its row
    sums are 0, which the refinement below relies on.
    """
    dense = not sp.issparse(G)
    n = G.shape[0]
    if n == 0:
        raise MNAError("moments of an empty matrix")
    if G.shape != (n, n) or C.shape != (n, n):
        raise MNAError(f"G {G.shape} and C {C.shape} must both be (n, n)")
    ports = _check_ports(ports, n)
    check_islands(G, ports, names)
    if dense:
        return _dense_moments(np.asarray(G, dtype=float), np.asarray(C, dtype=float),
                              ports, names, clean, limit)

    Gpp, Gpi, Gip, Gii, internal = split(G, ports)
    Cpp, Cpi, Cip, Cii, _ = split(C, ports)
    lu = factor_internal(Gii)
    if lu is None:
        K = np.zeros((0, len(ports)))
    else:
        K = lu.solve(Gip.toarray())
    m0 = Gpp.toarray() - Gpi @ K
    m1 = (Cpp.toarray() - Cpi @ K - (Cip.T @ K if Cip.shape[0] else 0)
          + K.T @ (Cii @ K))
    m0 = np.asarray(m0)
    m1 = np.asarray(m1)
    m0 = 0.5 * (m0 + m0.T)
    m1 = 0.5 * (m1 + m1.T)
    g_pp = float(Gpp.toarray()[0, 0])
    return _finish(m0, m1, ports, names, clean, limit,
                   lambda: abs(float(np.asarray(Gpi @ K).sum())), g_pp,
                   lambda: _refined(G, C, ports, internal, K, lu.solve if lu else None))


def _dense_moments(G, C, ports, names, clean, limit) -> Moments:
    """The same equations with numpy.linalg.solve on dense (n, n) arrays."""
    n = G.shape[0]
    internal = np.setdiff1d(np.arange(n), ports)
    if internal.size:
        G_ii = G[np.ix_(internal, internal)]
        try:
            K = np.linalg.solve(G_ii, G[np.ix_(internal, ports)])
        except np.linalg.LinAlgError as exc:
            raise SingularNetError(f"G_ii is singular: {exc}") from exc
        m0 = G[np.ix_(ports, ports)] - G[np.ix_(ports, internal)] @ K
        cpi = C[np.ix_(ports, internal)]
        m1 = (C[np.ix_(ports, ports)] - cpi @ K - K.T @ cpi.T
              + K.T @ C[np.ix_(internal, internal)] @ K)
        coupled = lambda: abs(float((G[np.ix_(ports, internal)] @ K).sum()))
        solve = lambda r: np.linalg.solve(G_ii, r)
    else:
        K = np.zeros((0, len(ports)))
        m0 = G[np.ix_(ports, ports)]
        m1 = C[np.ix_(ports, ports)]
        coupled = lambda: 0.0
        solve = None
    m0 = 0.5 * (m0 + m0.T)
    m1 = 0.5 * (m1 + m1.T)
    return _finish(m0, m1, ports, names, clean, limit, coupled, float(G[ports[0], ports[0]]),
                   lambda: _refined(G, C, ports, internal, K, solve))


def _currents(a, b, g, V: np.ndarray) -> np.ndarray:
    """KCL current out of every node (n, N), summed edge by edge from the resistor list
    (a, b, g), so the stored diagonal of G is never read."""
    flow = g[:, None] * (V[a] - V[b])
    out = np.zeros_like(V)
    np.add.at(out, a, flow)
    np.add.at(out, b, -flow)
    return out


def _refined(G, C, ports, internal, K, solve) -> tuple[np.ndarray, np.ndarray]:
    """M0, M1 from node voltages refined against edge-wise KCL currents."""
    edges = sp.triu(sp.coo_matrix(G), 1, format="coo")
    a, b, g = edges.row, edges.col, -edges.data
    V = np.zeros((G.shape[0], len(ports)))
    V[ports] = np.eye(len(ports))
    V[internal] = -K
    if solve is not None:
        for _ in range(REFINE_STEPS):
            V[internal] -= solve(_currents(a, b, g, V)[internal])
    m0 = _currents(a, b, g, V)[ports]
    m1 = V.T @ np.asarray(C @ V)
    return 0.5 * (m0 + m0.T), 0.5 * (m1 + m1.T)


def _finish(m0, m1, ports, names, clean, limit, coupled, g_pp, refine) -> Moments:
    """Residual and, when asked, the residual rule on M0."""
    if not (np.all(np.isfinite(m0)) and np.all(np.isfinite(m1))):
        who = names[ports[0]] if names else f"node {ports[0]}"
        raise SingularNetError(f"moments of the net at port {who} are not finite: G_ii is "
                               "singular in floating point")

    def measure(m0):
        if len(ports) == 1:
            # A one-port net: M0 is the single entry g_pp - G_pi K, 0 in exact arithmetic,
            # so |row sum| / |row| would be 1 for any round-off. Its residual is measured
            # against the terms it is the difference of: |m0| / (|g_pp| + |G_pi K|).
            terms = abs(g_pp) + coupled()
            return np.array([abs(m0[0, 0]) / terms if terms else 0.0])
        return row_residual(m0)

    # The plain solve holds a node's conductance to the ports only in G_ii's stored
    # diagonal, to within eps times the largest conductance there, so a 10 Mohm link
    # beside 1 mohm trunk resistors leaves a row residual near 1e-7. Where the rule would
    # fail, the voltages are refined against currents summed edge by edge instead.
    residual = measure(m0)
    if not np.all(residual <= limit):
        m0, m1 = refine()
        residual = measure(m0)
    if clean:
        m0 = clean_m0(m0, residual, limit, [names[p] for p in ports] if names else None)
    return Moments(m0=m0, m1=m1, residual=residual)


def stamp_named(nodes: list, res, caps, allow_negative: bool = False):
    """G, C of an RC network given by named elements, and ground's index (None if unused).

    res, caps: (a, b, value, name) rows. A capacitor end that is not in ``nodes`` (node 0,
    or a node off a wired net) is ground, so the capacitor stamps only its other end. A
    resistor end off ``nodes`` is ground as well, and ground is then stamped as one more
    node after ``nodes``, to be held as a port.
    """
    index = {n: k for k, n in enumerate(nodes)}
    grounded_r = any(a not in index or b not in index for a, b, _, _ in res)
    ground = len(nodes) if grounded_r else None

    def rows(elements, kind, to_ground):
        out = []
        for a, b, value, name in elements:
            i, j = index.get(a, -1), index.get(b, -1)
            if i < 0 and j < 0:
                raise MNAError(f"{kind} {name} has no end on the network")
            i, j = (j, i) if i < 0 else (i, j)
            out.append((i, to_ground if j < 0 else j, value))
        return np.array(out, dtype=float).reshape(-1, 3)

    G, C = stamp(len(nodes) + int(grounded_r), rows(res, "resistor", ground),
                 rows(caps, "capacitor", -1), allow_negative=allow_negative)
    return G, C, ground


def network_moments(nodes: list, n_ports: int, res, caps, signed: bool = True,
                    clean: bool = False) -> Moments:
    """M0, M1 of an RC network given by named elements, its first ``n_ports`` nodes as ports.

    Ground, where a resistor touches it, is held as one more port and its row and column
    are dropped from the result (:func:`stamp_named`). signed: stamp negative resistors as
    they are (a model is judged, not trusted).
    """
    if n_ports < 1:
        raise MNAError("moments of a network with no port")
    G, C, ground = stamp_named(nodes, res, caps, allow_negative=signed)
    ports = list(range(n_ports)) + ([ground] if ground is not None else [])
    names = [str(x) for x in nodes] + (["0"] if ground is not None else [])
    mo = moments(G, C, ports, names=names, clean=clean)
    if ground is None:
        return mo
    return Moments(m0=mo.m0[:n_ports, :n_ports], m1=mo.m1[:n_ports, :n_ports],
                   residual=mo.residual[:n_ports])


# RESIDUAL RULE

def row_residual(m0: np.ndarray) -> np.ndarray:
    """|sum_j m0ij| / sum_j |m0ij| per row (0 for an all-zero row, inf for a row
    holding a NaN or an infinity, so that it fails the limit)."""
    m0 = np.asarray(m0, dtype=float)
    if m0.ndim != 2 or m0.shape[0] == 0:
        raise MNAError(f"row residual of an M0 of shape {m0.shape}: no port")
    absum = np.abs(m0).sum(axis=1)
    rs = np.abs(m0.sum(axis=1))
    out = np.zeros_like(rs)
    nz = absum > 0
    out[nz] = rs[nz] / absum[nz]
    out[~np.isfinite(absum)] = np.inf
    return out


def clean_m0(m0: np.ndarray, residual: np.ndarray, limit: float = ROW_RESIDUAL_LIMIT,
             port_names: list[str] | None = None) -> np.ndarray:
    """Apply the residual rule: fail past the limit, else m0i0 := 0 and m0ij > 0 := 0.

    A positive off-diagonal entry is allowed only as round-off: it must itself be within
    ``limit`` of its row's absolute sum, else the row fails too.
    """
    m0 = np.array(m0, dtype=float)
    n = m0.shape[0]
    if n == 0 or len(residual) != n:
        raise MNAError(f"M0 of shape {m0.shape} with {len(residual)} residuals: no port "
                       "or a mismatch")
    absum = np.abs(m0).sum(axis=1)
    for i in range(n):
        if not residual[i] <= limit:  # a NaN residual fails as well
            who = port_names[i] if port_names else f"port {i}"
            raise RowResidualError(
                f"M0 row of {who}: |row sum| / row absolute sum = {residual[i]:.3e} "
                f"is past the limit {limit:.0e}")
    off = ~np.eye(n, dtype=bool)
    pos = off & (m0 > 0)
    if np.any(pos):
        # every positive entry is judged against its own row, not only the first one
        past = pos & (m0 > limit * absum[:, None])
        if np.any(past):
            i, j = np.argwhere(past)[0]
            who = port_names[i] if port_names else f"port {i}"
            raise RowResidualError(
                f"M0 row of {who}: positive off-diagonal {m0[i, j]:.3e} is past "
                f"{limit:.0e} of the row's absolute sum")
        m0[pos] = 0.0
    np.fill_diagonal(m0, 0.0)
    np.fill_diagonal(m0, -m0.sum(axis=1))
    return m0

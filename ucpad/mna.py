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
vanish. Where every resistor is positive, M0 and K come from a GTH elimination that keeps
them zero by construction (:func:`_gth`); a network with a negative resistor is solved by
LU, whose row sums are zero only to round-off. The computed residual
|sum_j m0ij| / sum_j |m0ij| is a gated figure either way (locked limit 1e-9,
``ROW_RESIDUAL_LIMIT``). Within it the row sum is set to 0 by construction
(m0ii := -sum_{j!=i} m0ij) and an off-diagonal m0ij > 0 is set to 0. Past it,
:class:`RowResidualError` names the row and the smallest resistor of the net.

Total capacitance everywhere is the grounded total Ctot = 1^T M1 1 (:func:`ctot`).
"""

from __future__ import annotations

from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np
import scipy.linalg as sla
import scipy.sparse as sp
import scipy.sparse.csgraph as csg
import scipy.sparse.linalg as spla
from .errors import UcpadError
from .pick import Pick, greatest

#: Locked limit of ``m0_row_residual`` (specification of release 1).
ROW_RESIDUAL_LIMIT = 1e-9

#: A row of G summing to more than this fraction of its absolute sum holds a conductance
#: to ground, and its network is solved by LU. A stamped row sums to zero up to the
#: round-off of adding its conductances.
LAPLACIAN_RTOL = 1e-12

#: Nodes a panel of the banded GTH elimination.
PANEL_NODES = 64


class MNAError(UcpadError):
    """A port net whose matrices cannot be formed or solved."""


class SingularNetError(MNAError):
    """An internal node with no resistive path to a port: G_ii is singular."""


class RowResidualError(MNAError):
    """A row of M0 whose sum is past the locked residual limit."""


class NonFiniteError(MNAError, FloatingPointError):
    """A result of scipy or LAPACK that is not finite. numpy's errstate does not see their
    arithmetic, so this is raised where numpy's own would raise FloatingPointError."""


# ARITHMETIC

@contextmanager
def strict_arithmetic():
    """numpy's overflow, invalid operation and division by zero raise FloatingPointError
    inside the block; underflow to zero stays allowed. A division masked on purpose (a Pi
    branch with no resistor) keeps its own errstate."""
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        yield


def extreme_element(res, caps) -> str:
    """The element of a network whose value lies farthest from the median value of its
    kind, in decades, in words. res, caps: rows (a, b, value, name). A value that is not
    finite is the farthest; a value of 0 is passed over."""
    far = Pick()
    for kind, unit, rows in (("resistor", "ohm", res), ("capacitor", "F", caps)):
        values = np.array([float(r[2]) for r in rows]).reshape(-1)
        finite = np.isfinite(values) & (values != 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            decades = np.log10(np.abs(values))
        centre = float(np.median(decades[finite])) if np.any(finite) else 0.0
        for row, value, ok, logv in zip(rows, values, finite, decades):
            if value != 0:
                far.offer(abs(logv - centre) if ok else np.inf, (kind, unit, row))
    if far.who is None:
        return "the net has no element of non-zero value to name"
    kind, unit, (a, b, value, name) = far.who
    return (f"its {kind} {name} ({a}, {b}) = {float(value):.6g} {unit} lies farthest from "
            f"the median value of its kind ({far.value:.3g} decades)")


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

    G, C: (n, n) scipy.sparse matrices or dense arrays (the small parts of the Liao-Dai
    split). names: node names, for messages. clean: apply the residual rule (raise
    RowResidualError past ``limit``, else zero row sums and positive off-diagonals). Every
    internal node must reach a port through resistors.

    Where G is the Laplacian of positive resistors (:func:`_positive_laplacian`: every
    extracted net, every part of a split, every written model) the internal nodes are
    eliminated by GTH (:func:`_gth`). Any other G (a model with a negative resistor, judged
    as it is, or PRIMA's reduced matrices) is solved by LU (:func:`_lu`), and its residual
    is measured like any other.
    """
    dense = not sp.issparse(G)
    n = G.shape[0]
    if n == 0:
        raise MNAError("moments of an empty matrix")
    if G.shape != (n, n) or C.shape != (n, n):
        raise MNAError(f"G {G.shape} and C {C.shape} must both be (n, n)")
    ports = _check_ports(ports, n)
    if dense:
        G = np.asarray(G, dtype=float)
        C = np.asarray(C, dtype=float)
    else:
        G = sp.csr_matrix(G, dtype=float)
        C = sp.csr_matrix(C, dtype=float)
    check_islands(G, ports, names)

    inside = np.ones(n, bool)
    inside[ports] = False
    internal = np.flatnonzero(inside)
    if _positive_laplacian(G):
        m0, K = _gth(G, ports, internal)
    else:
        m0, K = _lu(G, ports, internal)

    # M1 = C_pp - C_pi K - K^T C_ip + K^T C_ii K
    pp, pi, ip, ii = _blocks(C, ports, internal)
    m1 = pp.toarray() if sp.issparse(pp) else pp
    if len(internal):
        m1 = np.asarray(m1 - pi @ K - ip.T @ K + K.T @ np.asarray(ii @ K))
    m1 = 0.5 * (m1 + m1.T)

    # sparse products and splu leave numpy's floating-point errors unraised
    for label, m in (("M0", m0), ("M1", m1)):
        if not np.all(np.isfinite(m)):
            who = names[ports[0]] if names else f"node {ports[0]}"
            raise NonFiniteError(f"{label} of the net at port {who} is not finite")

    residual = row_residual(m0)
    if clean:
        try:
            m0 = clean_m0(m0, residual, limit, [names[p] for p in ports] if names else None)
        except RowResidualError as exc:
            raise RowResidualError(f"{exc}; {smallest_resistor(G, names)}") from None
    return Moments(m0=m0, m1=m1, residual=residual)


def _blocks(M, ports, internal) -> tuple:
    """Blocks (pp, pi, ip, ii) of a dense array (copies) or a CSR matrix (CSR)."""
    if sp.issparse(M):
        return (M[ports][:, ports], M[ports][:, internal], M[internal][:, ports],
                M[internal][:, internal])
    n_i = len(internal)
    both = np.concatenate([internal, ports])
    A = M[np.ix_(both, both)]
    return A[n_i:, n_i:], A[n_i:, :n_i], A[:n_i, n_i:], A[:n_i, :n_i]


def _positive_laplacian(G) -> bool:
    """True when every off-diagonal of G is <= 0 and every row sums to zero up to the
    round-off of adding its conductances: the G of a network of positive resistors."""
    if sp.issparse(G):
        A = sp.coo_matrix(G)
        if np.any(A.data[A.row != A.col] > 0):
            return False
        total = np.asarray(G.sum(axis=1)).ravel()
        scale = np.asarray(abs(G).sum(axis=1)).ravel()
    else:
        off = G.copy()
        np.fill_diagonal(off, 0.0)
        if np.any(off > 0):
            return False
        total = G.sum(axis=1)
        scale = np.abs(G).sum(axis=1)
    return bool(np.all(np.abs(total) <= LAPLACIAN_RTOL * scale))


def smallest_resistor(G, names=None) -> str:
    """The smallest resistor of a network as read from G (its largest off-diagonal
    conductance), in words: value and both nodes."""
    A = sp.coo_matrix(G)
    off = (A.row < A.col) & (A.data != 0)
    if not np.any(off):
        return "the net has no resistor"
    rows, cols, vals = A.row[off], A.col[off], A.data[off]
    k = int(np.argmax(np.abs(vals)))
    a, b = (names[rows[k]], names[cols[k]]) if names else (f"node {rows[k]}",
                                                          f"node {cols[k]}")
    return f"the smallest resistor of the net is {-1.0 / vals[k]:.6g} ohm between {a} and {b}"


# GTH ELIMINATION

def _gth(G, ports, internal) -> tuple[np.ndarray, np.ndarray]:
    """M0 (N, N) and K = G_ii^-1 G_ip (n_i, N) by GTH elimination of the internal nodes.

    This is Gaussian elimination of the Laplacian G (Grassmann, Taksar and Heyman) worked on
    the magnitudes w_ij = -g_ij >= 0 of the off-diagonal entries. Eliminating node k adds
    w_ik w_kj / d_k to every w_ij of the nodes left, and its pivot d_k is recomputed as the
    sum of w_kj over the nodes left (internal and ports alike) instead of being updated.
    The updated pivot g_kk - sum g_ik g_ki / d_i is a difference of nearly equal numbers for
    a node tied to a low-ohm trunk and weakly to the rest (1 mohm beside 10 Mohm), and
    loses the weak conductance to cancellation; the recomputed one only adds non-negative
    terms. M0's off-diagonals are -w_ij of the ports once every internal node is gone and
    its diagonal is the sum of their magnitudes, so every row of M0 sums to zero by
    construction. The node voltages -K follow by back substitution,
    v_k = (sum_j w_kj v_j) / d_k over the nodes eliminated after k and the ports, which
    again adds non-negative terms only.

    Dense G (the parts of a split) is eliminated in node order as one panel. Sparse G is
    first put in reverse Cuthill-McKee order of its internal nodes, so that every link and
    every fill entry between internal nodes stays within the bandwidth b, and is eliminated
    panel by panel (:func:`_eliminate`).
    """
    n_i, N = len(internal), len(ports)
    if sp.issparse(G):
        W = -G
        W_ii = sp.csr_matrix(W[internal][:, internal])
        W_ii.setdiag(0.0)
        W_ii.eliminate_zeros()
        order = (csg.reverse_cuthill_mckee(W_ii, symmetric_mode=True) if n_i
                 else np.zeros(0, int))
        W_ii = W_ii[order][:, order].tocsr()
        P = np.asarray(W[internal[order]][:, ports].toarray())
        W_pp = np.asarray(W[ports][:, ports].toarray())
        links = sp.triu(W_ii, 1).tocoo()
        band = int((links.col - links.row).max(initial=0))
        steps = PANEL_NODES

        def block(lo, hi):
            return W_ii[lo:hi, lo:hi].toarray()
    else:
        order = np.arange(n_i)
        both = np.concatenate([internal, ports])
        W = -G[np.ix_(both, both)]
        W_ii = W[:n_i, :n_i]
        P = W[:n_i, n_i:]
        W_pp = W[n_i:, n_i:]
        band, steps = 0, max(n_i, 1)

        def block(lo, hi):
            return W_ii[lo:hi, lo:hi]

    # ports
    if n_i:
        d, V = _eliminate(block, n_i, band, steps, P)
        Q = P / np.sqrt(d)[:, None]
        W_pp = W_pp + Q.T @ Q
    else:
        V = np.zeros((0, N))
    W_pp = 0.5 * (W_pp + W_pp.T)
    np.fill_diagonal(W_pp, 0.0)
    m0 = -W_pp
    np.fill_diagonal(m0, W_pp.sum(axis=1))

    K = np.empty((n_i, N))
    K[order] = -V
    return m0, K


def _eliminate(block, n_i: int, band: int, steps: int,
               P: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Pivots d (n_i,) and node voltages V (n_i, N) of the GTH elimination of n_i internal
    nodes whose links span at most ``band`` places, ``steps`` nodes a panel.

    block(lo, hi): the (hi - lo, hi - lo) magnitudes w_ij among internal nodes lo..hi-1 as
    stamped (the diagonal is not read). P: (n_i, N) magnitudes of the links to the ports,
    updated in place so that row k holds node k's links to the ports at its elimination.

    A panel holds the next ``steps`` nodes in a window of ``steps + band`` columns, and only
    entries right of the diagonal are read and kept. The panel's nodes are eliminated one
    by one on the panel's own columns; what each row holds outside the panel (the band
    after it and the ports) is carried as one sum a row, which is all its pivot needs.
    Those entries themselves are then formed at once: with L_kt = w_tk / d_t (t < k, both
    in the panel), the rows at elimination are X = (I - L)^-1 X0, a unit lower triangular
    solve whose terms are all non-negative. Their fill is added to the band after the panel
    in one product. Fill never leaves the band, so the nodes past the window are still as
    stamped when the window reaches them.
    """
    N = P.shape[1]
    size = steps + band
    d = np.empty(n_i)
    rows = []
    Pw = np.zeros((n_i + size, N))
    Pw[:n_i] = P
    window = np.zeros((size, size))
    top = min(size, n_i)
    window[:top, :top] = block(0, top)
    for base in range(0, n_i, steps):
        last = min(steps, n_i - base)
        own = window[:last, :last]
        outside = np.hstack([window[:last, steps:], Pw[base:base + last]])
        rest = outside.sum(axis=1)
        for t in range(last):
            row = own[t, t + 1:]
            d[base + t] = row.sum() + rest[t]
            if t + 1 < last:
                own[t + 1:, t + 1:] += np.multiply.outer(row, row / d[base + t])
                rest[t + 1:] += row * (rest[t] / d[base + t])

        # rows at elimination outside the panel
        lower = -np.triu(own, 1).T / d[base:base + last]
        np.fill_diagonal(lower, 1.0)
        outside = sla.solve_triangular(lower, outside, lower=True, unit_diagonal=True,
                                       check_finite=False)
        Pw[base:base + last] = outside[:, band:]
        panel = np.zeros((steps, size))
        panel[:last, :last] = np.triu(own, 1)
        panel[:last, steps:] = outside[:, :band]
        rows.append(panel)

        # fill of the panel in the band after it
        if band:
            scaled = panel[:last, steps:] / d[base:base + last, None]
            window[steps:, steps:] += panel[:last, steps:].T @ scaled
            Pw[base + steps:base + size] += scaled.T @ Pw[base:base + last]

        # move the window on
        kept = window[steps:, steps:].copy()
        window[:] = 0.0
        lo, top = base + steps, min(base + steps + size, n_i)
        if lo < top:
            window[:top - lo, :top - lo] = block(lo, top)
        window[:band, :band] = kept
    P[:] = Pw[:n_i]

    # node voltages, panel by panel from the last
    V = np.zeros((n_i + size, N))
    for base, panel in reversed(list(zip(range(0, n_i, steps), rows))):
        last = min(steps, n_i - base)
        after = panel[:last, steps:] @ V[base + steps:base + size] if band else 0.0
        after = after + Pw[base:base + last]
        for t in range(last - 1, -1, -1):
            k = base + t
            V[k] = (after[t] + panel[t, t + 1:steps] @ V[k + 1:base + steps]) / d[k]
    return d, V[:n_i]


# LU

def _lu(G, ports, internal) -> tuple[np.ndarray, np.ndarray]:
    """M0 = G_pp - G_pi K and K = G_ii^-1 G_ip by LU: splu for sparse G, numpy's solve for
    dense. For a network with negative resistors, whose G is no Laplacian of positive
    conductances."""
    G_pp, G_pi, G_ip, G_ii = _blocks(G, ports, internal)
    if not len(internal):
        K = np.zeros((0, len(ports)))
    elif sp.issparse(G):
        K = factor_internal(G_ii).solve(G_ip.toarray())
    else:
        try:
            K = np.linalg.solve(G_ii, G_ip)
        except np.linalg.LinAlgError as exc:
            raise SingularNetError(f"G_ii is singular: {exc}") from exc
    if not np.all(np.isfinite(K)):
        raise NonFiniteError("G_ii^-1 G_ip is not finite: G_ii is singular in floating "
                             "point or the solve overflowed")
    m0 = np.asarray(G_pp - G_pi @ K)
    return 0.5 * (m0 + m0.T), K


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

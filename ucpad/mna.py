"""Nodal matrices and block moments of an RC port net (architecture section 4).

The network has n nodes; N of them are ports (terminals), the rest internal. Ports are
driven by voltage sources, so the unknowns are the internal node voltages (the admittance
form of the thesis' section 5.2.1). With p the port nodes and i the internal nodes:

    Y(s) = M0 + M1 s + ...
    M0 = G_pp - G_pi G_ii^-1 G_ip
    M1 = C_pp - C_pi K - K^T C_ip + K^T C_ii K,    K = G_ii^-1 G_ip

G_ii is factored once (scipy.sparse.linalg.splu). A capacitor with one end off the net
(ground, a supply or another net) is grounded: it stamps only its on-net end.

Port nets here have no resistor to a supply (devices are terminals), so the row sums of M0
vanish in exact arithmetic only. The computed residual |sum_j m0ij| / sum_j |m0ij| is a
gated figure (locked limit 1e-9, ``ROW_RESIDUAL_LIMIT``); within it the row sum is set to 0
by construction (m0ii := -sum_{j!=i} m0ij) and an off-diagonal m0ij > 0 is set to 0.
Past it, :class:`RowResidualError` names the row.

Total capacitance everywhere is the grounded total Ctot = 1^T M1 1 (finding O2).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla
from .errors import UcpadError

#: Locked limit of ``m0_row_residual`` (specification of release 1).
ROW_RESIDUAL_LIMIT = 1e-9


class MNAError(UcpadError):
    """A port net whose matrices cannot be formed or solved."""


class SingularNetError(MNAError):
    """An internal node with no resistive path to a port: G_ii is singular."""


class RowResidualError(MNAError):
    """A row of M0 whose sum is past the locked residual limit."""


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
        """Grounded total capacitance 1^T M1 1."""
        return float(self.m1.sum())

    @property
    def worst_residual(self) -> float:
        """Largest row residual (0 for a one-port net with no resistor)."""
        return float(self.residual.max()) if self.residual.size else 0.0


def stamp(n: int, res: np.ndarray, cap: np.ndarray,
          allow_negative: bool = False) -> tuple[sp.csr_matrix, sp.csr_matrix]:
    """Conductance and capacitance matrices of an RC network.

    n: number of nodes. res: (m, 3) rows (a, b, R ohm), a and b node indices; b = -1 puts
    the resistor to ground (its other end is off the net). cap: (k, 3) rows (a, b, C
    farad); b = -1 grounds the capacitor. R must be positive and finite; with
    allow_negative (a model judged by its figures) any finite non-zero R is stamped.
    Returns G, C as (n, n) symmetric CSR matrices.
    """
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


def factor_internal(G_ii: sp.spmatrix, names: list[str] | None = None, signed: bool = False):
    """splu of G_ii; a node with no resistive path to a port raises SingularNetError.

    signed: G comes from a model judged by its figures, whose resistors may be negative;
    the node and island checks (which assume positive conductances) are left to splu,
    which still fails on an exactly singular G_ii.
    """
    if G_ii.shape[0] == 0:
        return None
    G_ii = sp.csc_matrix(G_ii)
    if signed:
        try:
            return spla.splu(G_ii)
        except RuntimeError as exc:
            raise SingularNetError(f"G_ii is singular: {exc}") from exc
    diag = G_ii.diagonal()
    if np.any(diag <= 0):
        k = int(np.argmax(diag <= 0))
        name = names[k] if names else f"internal node {k}"
        raise SingularNetError(f"{name} has no resistor: no resistive path to a port")
    # A floating island of internal nodes (connected among themselves but not to any
    # port) gives a singular G_ii with a positive diagonal: find it by connectivity.
    nc, lab = sp.csgraph.connected_components(G_ii, directed=False)
    if nc:
        # Island test: a component of G_ii whose rows sum to 0 has no conductance to ports.
        rowsum = np.asarray(G_ii.sum(axis=1)).ravel()
        leak = np.zeros(nc)
        np.add.at(leak, lab, rowsum)
        scale = np.zeros(nc)
        np.add.at(scale, lab, diag)
        dead = np.abs(leak) <= 1e-12 * scale
        if np.any(dead):
            k = int(np.flatnonzero(dead[lab])[0])
            name = names[k] if names else f"internal node {k}"
            raise SingularNetError(f"{name} has no resistive path to a port")
    try:
        return spla.splu(G_ii)
    except RuntimeError as exc:  # exactly singular
        raise SingularNetError(f"G_ii is singular: {exc}") from exc


def moments(G: sp.spmatrix, C: sp.spmatrix, ports, names: list[str] | None = None,
            clean: bool = True, limit: float = ROW_RESIDUAL_LIMIT,
            signed: bool = False) -> Moments:
    """M0 and M1 of the port net (equations above), ports in the given order.

    names: node names, for messages. clean: apply the residual rule of finding L2
    (raise RowResidualError past ``limit``, else zero row sums and positive
    off-diagonals). signed: G may hold negative conductances (a model being judged).
    """
    ports = np.asarray(ports, dtype=int)
    if len(set(ports.tolist())) != len(ports):
        raise MNAError("a port is listed twice")
    Gpp, Gpi, Gip, Gii, internal = split(G, ports)
    Cpp, Cpi, Cip, Cii, _ = split(C, ports)
    inames = [names[k] for k in internal] if names else None
    lu = factor_internal(Gii, inames, signed=signed)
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
    if len(ports) == 1:
        # A one-port net: M0 is the single entry g_pp - G_pi K, 0 in exact arithmetic, so
        # |row sum| / |row| would be 1 for any round-off. Its residual is measured against
        # the terms it is the difference of: |m0| / (|g_pp| + |G_pi K|).
        terms = abs(float(Gpp.toarray()[0, 0])) + abs(float(np.asarray(Gpi @ K).sum()))
        residual = np.array([abs(m0[0, 0]) / terms if terms else 0.0])
    else:
        residual = row_residual(m0)
    if clean:
        m0 = clean_m0(m0, residual, limit, [names[p] for p in ports] if names else None)
    return Moments(m0=m0, m1=m1, residual=residual)


def row_residual(m0: np.ndarray) -> np.ndarray:
    """|sum_j m0ij| / sum_j |m0ij| per row (0 for an all-zero row, inf for a row
    holding a NaN or an infinity, so that it fails the limit)."""
    m0 = np.asarray(m0, dtype=float)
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

"""PRIMA by port-preserving congruence.

Method: the PRIMA algorithm of Honkala, *Building blocks for fast circuit simulation*,
section 5.2.2 (Algorithm 4, equation 5.7), applied to the nodal matrices of one RC port
net in the admittance form with voltage-driven ports (section 5.2.1, the nodal form of
ucpad.mna). The port nodes are kept; the internal nodes are projected on a
block Krylov basis V, so the reduced matrices stay symmetric and can be stamped directly as
resistors and capacitors for ngspice (:func:`subckt`). In the MNA form with port currents
as unknowns G^-1 C has a Jordan block at 0; this form has none.

Public functions:

    reduce(G, C, ports, K=2, names=None) -> PrimaModel
    diagonalize(model) -> PrimaModel                 (internal block made diagonal)
    psd_min_rel(model) -> float                      (figure ``prima_psd_min_rel``)
    prima_psd(model, net) -> float                   (the same of one port net)
    subckt(model, name, port_nodes) -> str           (SPICE text)
    transient(gt, ct, N, t, v_port) -> (len(t), N)   (port currents, second simulation)
"""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np
import scipy.linalg as sla
import scipy.sparse as sp

from ucpad import mna
from ucpad.pick import least

#: Largest number of block moments K, a cap by count.
K_MAX = 8

#: Deflation: a new Krylov column whose norm after both Gram-Schmidt passes is at most this
#: fraction of its norm before them is dependent on the basis and is dropped.
DEFLATION_RTOL = 1e-10

#: Stamping: a diagonal remainder g_ii + sum_{j!=i} g_ij (likewise for C) whose magnitude is
#: at most this fraction of its row's absolute sum is round-off and gets no element.
REMAINDER_RTOL = 1e-12

#: Transient: a generalised eigenvalue tau of (C~_ii, G~_ii) in [-TAU_ROUNDOFF_RTOL * max tau, 0)
#: is round-off of a node without capacitance and is set to 0; a more negative one means C~ is
#: not positive semidefinite and fails.
TAU_ROUNDOFF_RTOL = 1e-9

#: Diagonal form: an internal off-diagonal entry left by the second congruence of
#: :func:`diagonalize` above this fraction of sqrt(|m_ii m_jj|) is not round-off and fails.
DIAGONAL_RTOL = 1e-9

#: Node names ngspice reads as ground.
_GROUND_NAMES = {"0", "gnd"}


class PrimaError(mna.MNAError):
    """A port net or reduced model that PRIMA cannot reduce, stamp or simulate."""


@dataclass
class PrimaModel:
    """Reduced port net, ports first (thesis equation 5.7 with X = blkdiag(I_N, V)).

    gt, ct: (N+q, N+q) dense symmetric G~ = X^T G X and C~ = X^T C X; rows 0..N-1 are the
    ports in model port order, rows N.. the reduced internal states.
    N: number of ports. q: columns of V (reduced internal order), q <= min(K*N, n-N).
    K: block moments asked for. port_names: N names (node names, or node indices as text).
    deflated: Krylov columns dropped as dependent (``DEFLATION_RTOL``).
    """

    gt: np.ndarray
    ct: np.ndarray
    N: int
    q: int
    K: int
    port_names: list[str]
    deflated: int = 0


# --------------------------------------------------------------------------- reduction


def reduce(G, C, ports, K: int = 2, names: list[str] | None = None) -> PrimaModel:
    """PRIMA of one RC port net by port-preserving congruence (thesis 5.2.2, eq. 5.7).

    G, C: (n, n) symmetric scipy.sparse matrices (``mna.stamp``); capacitors to ground on
    the diagonal, and none between a port and an internal node (C_pi = 0, checked).
    ports: (N,) int node indices, in model port order. K: block moments, 1 <= K <= K_MAX.
    names: (n,) node names for messages. Returns a :class:`PrimaModel`.

    With p the ports (voltage-driven) and i the n_i = n - N internal nodes,

        (G_ii + s C_ii) x = -G_ip v_p,      i_p = (G_pp + s C_pp) v_p + G_pi x
        x(s) = sum_k s^k x_k,   x_k = A^k R,   A = -G_ii^-1 C_ii (n_i, n_i),
                                              R = -G_ii^-1 G_ip (n_i, N)
        Y(s) = sum_k s^k M_k,   M_k = [k=0] G_pp + [k=1] C_pp + G_pi x_k        (5.3-5.5)

    Block Arnoldi (Algorithm 4; :func:`block_arnoldi`) gives an orthonormal V (n_i, q) with
    colspan V = span{R, AR, ..., A^(K-1) R} after deflation. X = blkdiag(I_N, V) (n, N+q)
    and G~ = X^T G X, C~ = X^T C X (5.7): the reduced net keeps G_pp, C_pp, has G_pi V in
    place of G_pi and V^T G_ii V, V^T C_ii V in place of G_ii, C_ii, i.e. x = V z.

    Why the first K block moments match: with z_k the moments of z, G_ii V z_0 = -G_ip
    projected by V^T gives V^T G_ii V z_0 = -V^T G_ip; as R = V r_0 for some r_0 also
    V^T G_ii V r_0 = -V^T G_ip, and V^T G_ii V is positive definite, so z_0 = r_0 and
    V z_0 = x_0. Likewise, if V z_(k-1) = x_(k-1) and x_k = V r_k, then
    G_ii x_k = -C_ii x_(k-1) projected gives V^T G_ii V r_k = -V^T C_ii V z_(k-1), the
    equation of z_k, so V z_k = x_k for k = 0..K-1 and M~_k = G_pp/C_pp terms + G_pi V z_k
    = M_k. Symmetry gives more: G_pi = -R^T G_ii and A^T G_ii = G_ii A = -C_ii, so
    G_pi A^(j+l) R = -(A^j R)^T G_ii (A^l R), and M_(2K-1) needs x_(K-1) only; the
    reduced matrices have the same structure, so M~_k = M_k for k = 0..2K-1 (K = 1
    already keeps M0 and M1 of ucpad.mna). G~ and C~ are congruent to
    G and C, hence positive semidefinite (passive); :func:`psd_min_rel` measures it.

    q = 0 (no internal node, or a zero start block) gives the port block itself.
    Raises PrimaError for K out of range, bad ports or C_pi != 0, and
    mna.SingularNetError (naming the node) for an internal node with no resistive path.
    """
    if isinstance(K, bool) or not isinstance(K, (int, np.integer)):
        raise PrimaError(f"K must be an integer, got {K!r}")
    K = int(K)
    if K < 1 or K > K_MAX:
        raise PrimaError(f"K = {K} is outside 1..{K_MAX} (K_MAX)")
    G = sp.csr_matrix(G, dtype=float)
    C = sp.csr_matrix(C, dtype=float)
    n = G.shape[0]
    if G.shape != (n, n) or C.shape != (n, n):
        raise PrimaError(f"G {G.shape} and C {C.shape} must both be (n, n)")
    ports = _check_ports(ports, n, names)
    N = len(ports)
    port_names = [names[p] for p in ports] if names else [str(int(p)) for p in ports]

    Gpp, Gpi, Gip, Gii, internal = mna.split(G, ports)
    Cpp, Cpi, Cip, Cii, _ = mna.split(C, ports)
    _check_no_port_coupling(Cpi, ports, internal, names)
    mna.check_islands(G, ports, names)
    lu = mna.factor_internal(Gii)
    if lu is None:
        V = np.zeros((0, 0))
        deflated = 0
    else:
        R = _finite(-lu.solve(Gip.toarray()), "G_ii^-1 G_ip", port_names)
        V, deflated = block_arnoldi(lu, Cii, R, K)
    q = V.shape[1]

    gt = np.zeros((N + q, N + q))
    ct = np.zeros((N + q, N + q))
    gt[:N, :N] = Gpp.toarray()
    ct[:N, :N] = Cpp.toarray()
    if q:
        gt[:N, N:] = Gpi @ V
        gt[N:, :N] = gt[:N, N:].T
        gt[N:, N:] = V.T @ (Gii @ V)
        ct[:N, N:] = Cpi @ V
        ct[N:, :N] = ct[:N, N:].T
        ct[N:, N:] = V.T @ (Cii @ V)
    gt = 0.5 * (gt + gt.T)
    ct = 0.5 * (ct + ct.T)
    _finite(gt, "G~", port_names)
    _finite(ct, "C~", port_names)
    return PrimaModel(gt=gt, ct=ct, N=N, q=q, K=K, port_names=port_names, deflated=deflated)


def block_arnoldi(lu, Cii, R: np.ndarray, K: int) -> tuple[np.ndarray, int]:
    """Orthonormal basis of span{R, AR, ..., A^(K-1) R}, A = -G_ii^-1 C_ii (Algorithm 4).

    lu: splu of G_ii (n_i, n_i), factored once. Cii: (n_i, n_i) sparse. R: (n_i, N) start
    block. Each new block W = A V_(j-1) (step 3a, one solve with lu) is orthogonalised by
    modified Gram-Schmidt against the earlier blocks in turn (step 3b), the pass repeated
    once (re-orthogonalisation), then orthonormalised column by column (step 3d, MGS twice)
    with deflation: a column left with at most ``DEFLATION_RTOL`` of its norm is dropped,
    and the next block is built from the kept columns only. Stops after K blocks, at an
    empty block (invariant subspace), or at n_i columns.

    Returns V (n_i, q), q <= min(K*N, n_i), orthonormal, and the count of dropped columns.
    """
    n_i = R.shape[0]
    blocks: list[np.ndarray] = []
    deflated = 0
    W = np.array(R, dtype=float)
    for j in range(K):
        Q, dropped = _orthonormalise(W, blocks, n_i - sum(b.shape[1] for b in blocks))
        deflated += dropped
        if Q.shape[1] == 0:
            break
        blocks.append(Q)
        if j == K - 1 or sum(b.shape[1] for b in blocks) >= n_i:
            break
        W = -lu.solve(np.asarray(Cii @ Q))

        # A column that is not finite would be dropped as dependent, not reported.
        if not np.all(np.isfinite(W)):
            raise mna.NonFiniteError(f"Krylov block {j + 2} (G_ii^-1 C_ii times the basis) "
                                     "is not finite")
    if not blocks:
        return np.zeros((n_i, 0)), deflated
    return np.hstack(blocks), deflated


def _orthonormalise(W: np.ndarray, blocks: list[np.ndarray], room: int):
    """Block MGS of W (n_i, b) against earlier blocks, twice, then column MGS twice.

    Keeps at most ``room`` columns. Returns (Q (n_i, b'), columns dropped).
    """
    W = np.array(W, dtype=float)
    ref = np.linalg.norm(W, axis=0)
    for _ in range(2):
        for B in blocks:
            W -= B @ (B.T @ W)
    kept: list[np.ndarray] = []
    dropped = 0
    for j in range(W.shape[1]):
        w = W[:, j].copy()
        for _ in range(2):
            for v in kept:
                w -= (v @ w) * v
        nw = np.linalg.norm(w)
        if len(kept) >= room or ref[j] == 0.0 or not nw > DEFLATION_RTOL * ref[j]:
            dropped += 1
            continue
        kept.append(w / nw)
    if not kept:
        return np.zeros((W.shape[0], 0)), dropped
    return np.column_stack(kept), dropped


def _finite(M: np.ndarray, what: str, port_names: list[str]) -> np.ndarray:
    """M itself, or mna.NonFiniteError naming ``what`` and the net's first port: splu and
    sparse products do not raise numpy's floating-point errors."""
    if not np.all(np.isfinite(M)):
        raise mna.NonFiniteError(f"{what} of the net at port {port_names[0]} is not finite")
    return M


def _check_ports(ports, n: int, names) -> np.ndarray:
    ports = np.asarray(ports)
    if ports.ndim != 1 or ports.size == 0:
        raise PrimaError("ports must be a non-empty list of node indices")
    if not np.issubdtype(ports.dtype, np.integer):
        raise PrimaError(f"port indices must be integers, got {ports.dtype}")
    if np.any(ports < 0) or np.any(ports >= n):
        bad = int(ports[(ports < 0) | (ports >= n)][0])
        raise PrimaError(f"port index {bad} is outside the net's {n} nodes")
    if names is not None and len(names) != n:
        raise PrimaError(f"names has {len(names)} entries for {n} nodes")
    if len(set(ports.tolist())) != len(ports):
        dup = [p for p in ports.tolist() if ports.tolist().count(p) > 1][0]
        who = names[dup] if names else f"node {dup}"
        raise PrimaError(f"port {who} is listed twice")
    return ports.astype(int)


def _check_no_port_coupling(Cpi, ports, internal, names) -> None:
    """C_pi must be 0: the moment proof of :func:`reduce` starts the Krylov space at R only."""
    Cpi = sp.coo_matrix(Cpi)
    nz = Cpi.data != 0
    if np.any(nz):
        a = int(ports[Cpi.row[nz][0]])
        b = int(internal[Cpi.col[nz][0]])
        na = names[a] if names else f"node {a}"
        nb = names[b] if names else f"node {b}"
        raise PrimaError(
            f"capacitor between port {na} and internal node {nb}: a port net for PRIMA "
            f"has capacitors to ground or among internal nodes only (C_pi = 0)")


# --------------------------------------------------------------------------- diagonal form


def diagonalize(model: PrimaModel) -> PrimaModel:
    """Second congruence X2 = blkdiag(I_N, W D) of the model, making G~_ii and C~_ii diagonal.

    W holds the modes of the internal block (:func:`_modes`, W^T G~_ii W = I) and D = sqrt(g) I
    with g the median diagonal conductance of the ports. Being a congruence, it keeps the port
    moments and the semidefiniteness of G~ and C~, and the stamped subcircuit has no element
    between two internal nodes. The internal off-diagonal entries it leaves are checked to be
    round-off (``DIAGONAL_RTOL``) and set to 0. q = 0 returns a copy.
    """
    N, q = model.N, model.q
    if N < 1:
        raise PrimaError("a PRIMA model with no port")
    gt = np.array(model.gt, dtype=float)
    ct = np.array(model.ct, dtype=float)
    if q:
        _, W = _modes(gt[N:, N:], ct[N:, N:])

        # Scale the modes to the ports' median conductance rather than the 1 S that eigh
        # normalises to, so the stamped R and C stay in the value range of the extracted net.
        port_g = np.diag(gt[:N, :N])
        port_g = port_g[port_g > 0]
        X = W * np.sqrt(float(np.median(port_g)) if port_g.size else 1.0)

        for M in (gt, ct):
            M[:N, N:] = M[:N, N:] @ X
            M[N:, :N] = M[:N, N:].T
            M[N:, N:] = X.T @ M[N:, N:] @ X
        gt = 0.5 * (gt + gt.T)
        ct = 0.5 * (ct + ct.T)

        who = model.port_names[0] if model.port_names else "?"
        _offdiag_roundoff(gt, N, f"G~ of the net at port {who}")
        _offdiag_roundoff(ct, N, f"C~ of the net at port {who}")
        for M in (gt, ct):
            M[N:, N:] = np.diag(np.diag(M[N:, N:]))
    return PrimaModel(gt=gt, ct=ct, N=N, q=q, K=model.K, port_names=list(model.port_names),
                      deflated=model.deflated)


def _offdiag_roundoff(M: np.ndarray, N: int, what: str = "matrix") -> float:
    """Largest |m_ij| / sqrt(|m_ii m_jj|) over the internal entries i != j (rows N..).

    An entry beside a zero diagonal counts as infinite. Raises PrimaError naming the worst
    entry when it is above ``DIAGONAL_RTOL``.
    """
    B = np.asarray(M, dtype=float)[N:, N:]
    if B.shape[0] < 2:
        return 0.0
    off = np.abs(B)
    np.fill_diagonal(off, 0.0)
    scale = np.sqrt(np.abs(np.outer(np.diag(B), np.diag(B))))
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(off > 0, off / scale, 0.0)
    ratio[np.isnan(ratio) | np.isnan(off)] = np.inf
    i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    worst = float(ratio[i, j])
    if not worst <= DIAGONAL_RTOL:
        raise PrimaError(f"{what}: internal entry ({i + 1}, {j + 1}) is {worst:.3e} of its "
                         f"diagonal (limit {DIAGONAL_RTOL:g}), more than round-off")
    return worst


# --------------------------------------------------------------------------- passivity


def eig_ratio(M: np.ndarray, what: str = "matrix") -> float:
    """lambda_min(M) / max|lambda(M)| of a symmetric (m, m) matrix (eigvalsh).

    Raises PrimaError for a zero, empty or non-finite matrix: no ratio means no pass.
    """
    M = np.asarray(M, dtype=float)
    if M.ndim != 2 or M.shape[0] != M.shape[1] or M.shape[0] == 0:
        raise PrimaError(f"{what} must be a non-empty square matrix, got shape {M.shape}")
    if not np.all(np.isfinite(M)):
        raise PrimaError(f"{what} has non-finite entries")
    lam = np.linalg.eigvalsh(0.5 * (M + M.T))
    top = float(np.max(np.abs(lam)))
    if top == 0.0:
        raise PrimaError(f"{what} is the zero matrix: no eigenvalue ratio")
    return float(lam[0]) / top


def psd_min_rel(model: PrimaModel) -> float:
    """The figure ``prima_psd_min_rel`` (bound >= -1e-12).

    min( lambda_min(G~)/max|lambda(G~)|, lambda_min(C~)/max|lambda(C~)| ) over the
    (N+q, N+q) reduced matrices. A zero G~ or C~ raises PrimaError naming the net's first
    port.
    """
    who = model.port_names[0] if model.port_names else "?"
    rg = eig_ratio(model.gt, f"G~ of the net at port {who}")
    rc = eig_ratio(model.ct, f"C~ of the net at port {who}")
    return least((rg, rc))


def prima_psd(model: PrimaModel, net) -> float:
    """The PSD figure of the PRIMA model of a port net (ucpad.portnet.PortNet). A net with
    no resistor (a pin node alone) has G~ = 0 by construction: only C~ is judged there.
    A failure raises PrimaError naming the cell, the net and its file."""
    try:
        if len(net.res) == 0:
            return float(eig_ratio(model.ct, "C~"))
        return float(psd_min_rel(model))
    except PrimaError as exc:
        raise PrimaError(f"{net.where}: {exc}") from exc


# --------------------------------------------------------------------------- stamping

_BAD_NODE = re.compile(r"[\s=(),]")


def subckt(model: PrimaModel, name: str, port_nodes: list[str]) -> str:
    """The reduced model stamped directly as an ngspice subcircuit.

    port_nodes: N node names in model port order. Each off-diagonal g~_ij != 0 (i < j)
    is a resistor R = -1/g~_ij between nodes i and j; each c~_ij != 0 a capacitor -c~_ij;
    each diagonal remainder r_i = m_ii + sum_{j!=i} m_ij one element to ground 0 unless
    |r_i| <= REMAINDER_RTOL * sum_j |m_ij| (round-off). The q internal nodes are named
    ``prima_q1..`` with a leading '_' added until no name equals a port node (ngspice
    compares node names without case). Values are printed with %.17g; negative R and C
    appear (a simulation model only, never an output). The first line ends in "internal
    block diagonal" when every internal off-diagonal entry of G~ and C~ is exactly 0.
    """
    N, q = model.N, model.q
    if N < 1:
        raise PrimaError(f"{name}: a PRIMA model with no port")
    if not name or _BAD_NODE.search(name):
        raise PrimaError(f"subcircuit name {name!r} is empty or has a space or = ( ) ,")
    port_nodes = [str(p) for p in port_nodes]
    if len(port_nodes) != N:
        raise PrimaError(f"{name}: {len(port_nodes)} port nodes for a model with N = {N}")
    seen: dict[str, str] = {}
    for p in port_nodes:
        if not p or _BAD_NODE.search(p):
            raise PrimaError(f"{name}: port node {p!r} is empty or has a space or = ( ) ,")
        if p.lower() in _GROUND_NAMES:
            raise PrimaError(f"{name}: port node {p!r} is ground in ngspice")
        if p.lower() in seen:
            raise PrimaError(f"{name}: port nodes {seen[p.lower()]!r} and {p!r} are the same "
                             f"node in ngspice")
        seen[p.lower()] = p
    nodes = port_nodes + internal_node_names(q, port_nodes)
    inner = [np.asarray(M, dtype=float)[N:, N:] for M in (model.gt, model.ct)]
    diagonal = q > 0 and all(np.count_nonzero(B - np.diag(np.diag(B))) == 0 for B in inner)
    lines = [
        f"* PRIMA simulation model (port-preserving congruence, Honkala 5.2.2 eq. 5.7): "
        f"N={N} q={q} K={model.K}" + (", internal block diagonal" if diagonal else ""),
        "* negative R and C may appear: for simulation only",
        f".subckt {name} {' '.join(port_nodes)}",
    ]
    lines += _elements(model.gt, nodes, "R", name)
    lines += _elements(model.ct, nodes, "C", name)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def internal_node_names(q: int, port_nodes: list[str]) -> list[str]:
    """q names ``prima_q1..prima_q<q>``, prefixed with '_' until none is a port node."""
    taken = {p.lower() for p in port_nodes}
    prefix = "prima_q"
    while any(f"{prefix}{k}".lower() in taken for k in range(1, q + 1)):
        prefix = "_" + prefix
    return [f"{prefix}{k}" for k in range(1, q + 1)]


def _elements(M: np.ndarray, nodes: list[str], kind: str, name: str) -> list[str]:
    """Element lines of one matrix: kind 'R' (value -1/m_ij) or 'C' (value -m_ij)."""
    M = np.asarray(M, dtype=float)
    m = M.shape[0]
    out = []
    k = 0

    def value(x: float, a: str, b: str) -> str:
        v = 1.0 / x if kind == "R" else x
        if not np.isfinite(v):
            raise PrimaError(f"{name}: {kind} between {a} and {b} is not finite ({x!r})")
        return "%.17g" % v

    for i in range(m):
        for j in range(i + 1, m):
            if M[i, j] != 0.0:
                k += 1
                out.append(f"{kind}{k} {nodes[i]} {nodes[j]} "
                           f"{value(-M[i, j], nodes[i], nodes[j])}")
    absum = np.abs(M).sum(axis=1)
    for i in range(m):
        rem = M[i].sum()
        if rem != 0.0 and abs(rem) > REMAINDER_RTOL * absum[i]:
            k += 1
            out.append(f"{kind}{k} {nodes[i]} 0 {value(rem, nodes[i], '0')}")
    return out


# --------------------------------------------------------------------------- transient


def transient(gt, ct, N: int, t, v_port) -> np.ndarray:
    """Port currents of a port-preserving RC system with the N port voltages prescribed.

    gt, ct: (n, n) symmetric (dense or sparse), rows 0..N-1 the ports: a PRIMA model's
    G~, C~ or a full net's G, C with its ports first. t: (m,) strictly increasing times.
    v_port: callable t -> (N,) port voltages; it is sampled at t and taken as linear between
    samples (the PWL source of SPICE: put every corner of the ramp on t).
    Returns i: (m, N), the current flowing from each port source into the network.

    Equations (internal states z, n_i = n - N):

        C_ii z' + G_ii z = -G_ip v - C_ip v' =: u(t)
        i = G_pp v + G_pi z + C_pp v' + C_pi z'

    Method, exact for the piecewise-linear input: the generalised eigenproblem
    C_ii W = G_ii W diag(tau), W^T G_ii W = I (scipy.linalg.eigh, dense, (n_i, n_i))
    splits the system into tau_k y_k' + y_k = f_k = (W^T u)_k with z = W y. On a step
    [t0, t0 + h] f is linear (v linear, v' constant), and

        y(t0+h)  = f1 + (y0 - f0) E + s tau expm1(-h/tau),     E = exp(-h/tau),
        y'(t0+h) = -s expm1(-h/tau) - (y0 - f0) E / tau,       s = (f1 - f0)/h,

    with y = f, y' = s for tau = 0 (a node without capacitance). Each step is the exact
    solution, so the step size sets only where currents are reported: no truncation error,
    no stability limit; this is a simulation independent of ngspice's trapezoidal or Gear
    integration. The state starts at the DC solution for v(t[0]) (y0 = -W^T G_ip v(t[0]),
    as SPICE's initial transient solution), where the current is G_pp v + G_pi z. At t[k],
    k >= 1, v' is the slope of the step ending at t[k] (the left limit).

    Raises PrimaError if G_ii is not positive definite or C_ii has an eigenvalue below
    -TAU_ROUNDOFF_RTOL times its largest (not positive semidefinite: unstable).
    """
    gt = gt.toarray() if sp.issparse(gt) else np.asarray(gt, dtype=float)
    ct = ct.toarray() if sp.issparse(ct) else np.asarray(ct, dtype=float)
    n = gt.shape[0]
    if gt.shape != (n, n) or ct.shape != (n, n) or not 1 <= N <= n:
        raise PrimaError(f"gt {gt.shape}, ct {ct.shape} and N = {N} do not fit")
    t = np.asarray(t, dtype=float).ravel()
    if t.size < 1 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise PrimaError("t must be finite and strictly increasing")
    v = np.array([np.asarray(v_port(tk), dtype=float).reshape(-1) for tk in t])
    if v.shape != (t.size, N) or not np.all(np.isfinite(v)):
        raise PrimaError(f"v_port must give {N} finite port voltages at each time")
    dv = np.zeros_like(v)
    dv[1:] = np.diff(v, axis=0) / np.diff(t)[:, None]

    Gpp, Gpi, Gip, Gii = gt[:N, :N], gt[:N, N:], gt[N:, :N], gt[N:, N:]
    Cpp, Cpi, Cip, Cii = ct[:N, :N], ct[:N, N:], ct[N:, :N], ct[N:, N:]
    cur = v @ Gpp.T + dv @ Cpp.T
    if n == N:
        return cur
    tau, W = _modes(Gii, Cii)
    dyn = tau > 0
    taud = np.where(dyn, tau, 1.0)
    GW = W.T @ Gip  # (n_i, N)
    CW = W.T @ Cip
    y = -GW @ v[0]
    z = np.zeros((t.size, n - N))
    zd = np.zeros((t.size, n - N))
    z[0] = W @ y
    for k in range(1, t.size):
        h = t[k] - t[k - 1]
        f0 = -GW @ v[k - 1] - CW @ dv[k]
        f1 = -GW @ v[k] - CW @ dv[k]
        s = (f1 - f0) / h
        E = np.where(dyn, np.exp(-h / taud), 0.0)
        em1 = np.where(dyn, np.expm1(-h / taud), -1.0)
        y_new = np.where(dyn, f1 + (y - f0) * E + s * taud * em1, f1)
        yd = np.where(dyn, -s * em1 - (y - f0) * E / taud, s)
        y = y_new
        z[k] = W @ y
        zd[k] = W @ yd
    return cur + z @ Gpi.T + zd @ Cpi.T


def _modes(Gii: np.ndarray, Cii: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """tau (n_i,), W (n_i, n_i) with C_ii W = G_ii W diag(tau), W^T G_ii W = I."""
    try:
        tau, W = sla.eigh(0.5 * (Cii + Cii.T), 0.5 * (Gii + Gii.T))
    except np.linalg.LinAlgError as exc:
        raise PrimaError(f"internal block of G is not positive definite: {exc}") from exc
    if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(W))):
        raise mna.NonFiniteError("modes of the internal block are not finite")
    top = float(np.max(np.abs(tau))) if tau.size else 0.0
    if tau.size and tau[0] < -TAU_ROUNDOFF_RTOL * top:
        raise PrimaError(f"internal block of C has eigenvalue ratio {tau[0] / top:.3e} "
                         f"(not positive semidefinite: the system is unstable)")
    return np.where(tau > 0, tau, 0.0), W

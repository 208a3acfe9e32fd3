from __future__ import annotations

from fractions import Fraction

import numpy as np
import pytest

from ucpad import mna
from ucpad.mna import (ROW_RESIDUAL_LIMIT, MNAError, RowResidualError, SingularNetError,
                       clean_m0, moments, row_residual, stamp)

R1, R2 = 100.0, 300.0
CA, CN, CB = 2e-15, 10e-15, 3e-15


def ladder(extra_cap=()):
    """port0 - R1 - n1 - R2 - port2; C at n1 and at each port. Nodes 0=port0, 1=n1, 2=port2."""
    res = [[0, 1, R1], [1, 2, R2]]
    cap = [[0, -1, CA], [1, -1, CN], [2, -1, CB], *extra_cap]
    return stamp(3, res, cap)


def test_ladder_moments_against_hand_calculation():
    """Ports p = (port0, port2), internal i = (n1); g1 = 1/R1, g2 = 1/R2.

    G_ii = g1 + g2, G_ip = [-g1, -g2], so K = G_ii^-1 G_ip = -[a, b] with
    a = g1/(g1+g2) = R2/(R1+R2), b = R1/(R1+R2).
    M0 = G_pp - G_pi K = diag(g1, g2) - [[g1 a, g1 b], [g2 a, g2 b]]
       = 1/(R1+R2) [[1, -1], [-1, 1]]   (R1 and R2 in series).
    M1 = C_pp - C_pi K - K^T C_ip + K^T C_ii K with C_pi = 0 (every C grounded)
       = [[CA + CN a^2, CN a b], [CN a b, CB + CN b^2]].
    1^T M1 1 = CA + CB + CN (a + b)^2 = CA + CN + CB.
    """
    G, C = ladder()
    m = moments(G, C, [0, 2], names=["port0", "n1", "port2"])
    a, b = R2 / (R1 + R2), R1 / (R1 + R2)
    m0 = np.array([[1.0, -1.0], [-1.0, 1.0]]) / (R1 + R2)
    m1 = np.array([[CA + CN * a * a, CN * a * b], [CN * a * b, CB + CN * b * b]])
    assert np.allclose(m.m0, m0, rtol=1e-12, atol=0)
    assert np.allclose(m.m1, m1, rtol=1e-12, atol=0)
    assert m.ctot == pytest.approx(CA + CN + CB, rel=1e-12, abs=0)
    assert np.all(m.m0.sum(axis=1) == 0.0)          # cleaned: m0i0 := 0
    assert m.worst_residual <= ROW_RESIDUAL_LIMIT


def test_ladder_port_order_follows_the_given_order():
    G, C = ladder()
    fwd = moments(G, C, [0, 2])
    rev = moments(G, C, [2, 0])
    assert np.allclose(rev.m1, fwd.m1[::-1, ::-1], rtol=1e-12, atol=0)
    assert rev.m1[0, 0] != fwd.m1[0, 0]


def test_ctot_is_the_sum_of_the_capacitors():
    """Five nodes, two ports, unequal R and C; Ctot = 1^T M1 1 = sum of grounded C."""
    res = [[0, 2, 10.0], [2, 3, 25.0], [3, 1, 40.0], [3, 4, 7.0]]
    caps = [1e-15, 4e-15, 9e-15, 16e-15, 25e-15]
    cap = [[k, -1, c] for k, c in enumerate(caps)]
    G, C = stamp(5, res, cap)
    m = moments(G, C, [0, 1])
    assert m.ctot == pytest.approx(sum(caps), rel=1e-12, abs=0)


def test_floating_capacitor_between_internal_nodes_adds_nothing_to_ctot():
    """port0 - n1 - n2 - port3; a floating C between n1 and n2 changes M1, not 1^T M1 1."""
    res = [[0, 1, 50.0], [1, 2, 80.0], [2, 3, 20.0]]
    cap = [[1, -1, 5e-15], [2, -1, 7e-15]]
    G, C = stamp(4, res, cap)
    G2, C2 = stamp(4, res, cap + [[1, 2, 30e-15]])
    base = moments(G, C, [0, 3])
    flt = moments(G2, C2, [0, 3])
    assert flt.ctot == pytest.approx(12e-15, rel=1e-12, abs=0)
    assert flt.ctot == pytest.approx(base.ctot, rel=1e-12, abs=0)
    assert np.abs(flt.m1 - base.m1).max() > 1e-16      # the entries do change


# --------------------------------------------------------------------------- residual rule

NAMES = ["PAD", "IN"]


def m0_with_row_residual(r, row=1):
    """2x2 M0 whose row ``row`` has |sum| / absolute sum = |r| with the sign of r."""
    e = 2.0 * abs(r) / (1.0 - abs(r)) if r > 0 else -2.0 * abs(r) / (1.0 + abs(r))
    m0 = np.array([[1.0, -1.0], [-1.0, 1.0]])
    m0[row, row] += e
    return m0


@pytest.mark.parametrize("r", [+1.01e-9, -1.01e-9])
def test_row_residual_just_past_the_limit_fails_naming_the_port(r):
    m0 = m0_with_row_residual(r)
    res = row_residual(m0)
    assert res[1] == pytest.approx(abs(r), rel=1e-6)
    assert res[0] == 0.0
    with pytest.raises(RowResidualError, match="row of IN:") as err:
        clean_m0(m0, res, port_names=NAMES)
    assert "PAD" not in str(err.value)


@pytest.mark.parametrize("r", [+0.99e-9, -0.99e-9])
def test_row_residual_just_within_the_limit_passes_and_is_zeroed(r):
    m0 = m0_with_row_residual(r)
    res = row_residual(m0)
    assert res[1] == pytest.approx(abs(r), rel=1e-6, abs=0)
    out = clean_m0(m0, res, port_names=NAMES)
    assert np.all(out.sum(axis=1) == 0.0)
    assert np.array_equal(out, [[1.0, -1.0], [-1.0, 1.0]])


def test_limit_is_locked_at_1e_minus_9():
    assert ROW_RESIDUAL_LIMIT == 1e-9


def laplacian(n, g):
    """M0 of conductances g[(i, j)] between ports: zero row sums, m0ij = -g."""
    m = np.zeros((n, n))
    for (i, j), v in g.items():
        m[i, j] -= v
        m[j, i] -= v
        m[i, i] += v
        m[j, j] += v
    return m


def positive_off_diagonal(p):
    """Ports 0-1-2 in a chain of 1 S; -p S between 0 and 2 gives m0_02 = +p.

    Row absolute sums: row 0 is 2 + 2p, row 2 is 2: p = 2x is x of row 2's sum.
    """
    return laplacian(3, {(0, 1): 1.0 + p, (1, 2): 1.0, (0, 2): -p})


def test_positive_off_diagonal_within_the_limit_is_zeroed():
    m0 = positive_off_diagonal(2 * 0.99e-9)
    out = clean_m0(m0, row_residual(m0), port_names=["A", "B", "C"])
    assert out[0, 2] == 0.0 and out[2, 0] == 0.0
    off = out - np.diag(np.diag(out))
    assert np.array_equal(np.diag(out), -off.sum(axis=1))   # m0i0 := 0 by construction


def test_positive_off_diagonal_past_the_limit_fails():
    m0 = positive_off_diagonal(2 * 1.01e-9)
    assert np.all(row_residual(m0) <= ROW_RESIDUAL_LIMIT)   # only the entry is wrong
    with pytest.raises(RowResidualError, match="positive off-diagonal"):
        clean_m0(m0, row_residual(m0), port_names=["A", "B", "C"])


@pytest.mark.parametrize("small_first", [True, False])
def test_positive_off_diagonal_past_the_limit_fails_in_either_position(small_first):
    """Two positive off-diagonals, one within the limit and one far past it (1e-6 S on a
    row of 2 to 4 S): the net fails whichever comes first in row order."""
    small, big = 1e-9, 1e-6
    a, b = (small, big) if small_first else (big, small)
    m0 = laplacian(4, {(0, 1): 1.0, (1, 2): 1.0, (2, 3): 1.0, (0, 2): -a, (1, 3): -b})
    assert np.all(row_residual(m0) <= ROW_RESIDUAL_LIMIT)
    with pytest.raises(RowResidualError, match="positive off-diagonal"):
        clean_m0(m0, row_residual(m0), port_names=["P0", "P1", "P2", "P3"])


def test_nan_in_m0_fails():
    """A NaN entry gives an infinite residual and fails, never a residual of 0."""
    m0 = np.array([[1.0, np.nan], [-1.0, 1.0]])
    assert row_residual(m0)[0] == np.inf
    with pytest.raises(RowResidualError, match="PAD"):
        clean_m0(m0, row_residual(m0), port_names=NAMES)


def test_moments_unclean_keeps_the_residual():
    G, C = ladder()
    m = moments(G, C, [0, 2], clean=False)
    assert m.residual.shape == (2,)
    assert m.worst_residual <= ROW_RESIDUAL_LIMIT


# --------------------------------------------------------------------------- singular nets


def test_internal_node_without_resistor_names_the_node():
    """n_lone carries only a capacitor: its G_ii row is empty."""
    res = [[0, 1, R1], [1, 2, R2]]
    cap = [[1, -1, CN], [3, -1, 1e-15], [3, 1, 1e-15]]
    G, C = stamp(4, res, cap)
    with pytest.raises(SingularNetError, match="n_lone"):
        moments(G, C, [0, 2], names=["p0", "n1", "p2", "n_lone"])


def test_island_of_internal_nodes_names_a_node_of_it():
    """i1 - i2 joined by a resistor to each other only: positive diagonal, singular G_ii."""
    res = [[0, 1, R1], [1, 2, R2], [3, 4, 10.0]]
    G, C = stamp(5, res, [[1, -1, CN], [3, -1, 1e-15]])
    with pytest.raises(SingularNetError, match=r"i1|i2"):
        moments(G, C, [0, 2], names=["p0", "n1", "p2", "i1", "i2"])


@pytest.mark.parametrize("value", [0.0, -50.0, float("nan")])
def test_resistor_not_positive_raises(value):
    with pytest.raises(MNAError, match="resistor 1"):
        stamp(3, [[0, 1, R1], [1, 2, value]], [[1, -1, CN]])


def test_port_listed_twice_raises():
    G, C = ladder()
    with pytest.raises(MNAError, match="twice"):
        moments(G, C, [0, 2, 0])


def test_factor_internal_of_no_internal_node_is_none():
    G, _ = ladder()
    assert mna.factor_internal(G[:0, :0]) is None


def test_one_port_net_with_internal_rc_has_zero_m0_and_small_residual():
    """A pin with a dangling RC arm (pin - 10 ohm - n1 - 20 ohm - n2, 1 fF at each node):
    M0 = 0, M1 = 3 fF; the one-port residual is measured against g_pp and G_pi K, not
    against M0 itself (which would give 1 for any round-off)."""
    res = np.array([(0, 1, 10.0), (1, 2, 20.0)])
    cap = np.array([(0, -1, 1e-15), (1, -1, 1e-15), (2, -1, 1e-15)])
    G, C = mna.stamp(3, res, cap)
    m = mna.moments(G, C, [0])
    assert m.m0[0, 0] == 0.0
    assert m.m1[0, 0] == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert m.worst_residual <= mna.ROW_RESIDUAL_LIMIT


# --------------------------------------------------------------------------- weak links and paths

def weak_trunk(dense=False):
    """p1 - 10 Mohm - t0 - 200 x 1 mohm - t200 - 10 Mohm - p2, 1 fF at every trunk node.
    Nodes 0 = p1, 1 = p2, 2.. = t0..t200."""
    n = 203
    res = [[0, 2, 10e6], [202, 1, 10e6]] + [[k, k + 1, 1e-3] for k in range(2, 202)]
    cap = [[k, -1, 1e-15] for k in range(2, 203)]
    G, C = stamp(n, res, cap)
    return (G.toarray(), C.toarray()) if dense else (G, C)


@pytest.mark.parametrize("dense", [False, True])
def test_weak_link_to_a_low_ohm_trunk_is_not_an_island(dense):
    """The trunk nodes follow the divider p1 -> p2: with p1 at 1 V and p2 at 0, t_k sits
    at a_k = (10 Mohm + (200 - k) mohm) / (20 Mohm + 0.2 ohm), so
    M0 = [[1, -1], [-1, 1]] / (20 Mohm + 0.2 ohm) and
    M1 = 1 fF sum_k [[a_k^2, a_k (1 - a_k)], [a_k (1 - a_k), (1 - a_k)^2]]."""
    G, C = weak_trunk(dense)
    m = moments(G, C, [0, 1])
    total = 2 * 10e6 + 200 * 1e-3
    a = (10e6 + (200 - np.arange(201)) * 1e-3) / total
    m1 = 1e-15 * np.array([[np.sum(a * a), np.sum(a * (1 - a))],
                           [np.sum(a * (1 - a)), np.sum((1 - a) ** 2)]])
    assert np.allclose(m.m0, np.array([[1, -1], [-1, 1]]) / total, rtol=1e-9, atol=0)
    assert np.allclose(m.m1, m1, rtol=1e-9, atol=0)
    assert m.ctot == pytest.approx(201e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("dense", [False, True])
def test_true_island_fails_in_both_paths(dense):
    res = [[0, 1, R1], [1, 2, R2], [3, 4, 10.0]]
    G, C = stamp(5, res, [[1, -1, CN], [3, -1, 1e-15]])
    if dense:
        G, C = G.toarray(), C.toarray()
    with pytest.raises(SingularNetError, match=r"i1 has no resistive path to a port \(2 nodes"):
        moments(G, C, [0, 2], names=["p0", "n1", "p2", "i1", "i2"])


def test_dense_and_sparse_paths_agree():
    rng = np.random.default_rng(11)
    n = 24
    res = [[k, int(rng.integers(0, k)), rng.uniform(1, 100)] for k in range(1, n)]
    res += [[3, 17, 42.0], [5, 20, 7.5]]
    cap = [[k, -1, rng.uniform(0.1, 5) * 1e-15] for k in range(n)] + [[4, 9, 2e-15]]
    G, C = stamp(n, res, cap)
    ports = [0, 7, 19]
    sparse = moments(G, C, ports)
    dense = moments(G.toarray(), C.toarray(), ports)
    assert np.allclose(dense.m0, sparse.m0, rtol=1e-12, atol=1e-12 * np.abs(sparse.m0).max())
    assert np.allclose(dense.m1, sparse.m1, rtol=1e-12, atol=1e-12 * np.abs(sparse.m1).max())


@pytest.mark.parametrize("dense", [False, True])
def test_exactly_singular_g_ii_of_a_signed_model_fails_in_both_paths(dense):
    """Every node reaches the port, but -20 ohm across 10 + 10 ohm makes G_ii singular."""
    G, C = stamp(3, [[0, 1, 10.0], [1, 2, 10.0], [0, 2, -20.0]], [[1, -1, 1e-15]],
                 allow_negative=True)
    if dense:
        G, C = G.toarray(), C.toarray()
    with pytest.raises(SingularNetError, match="singular"):
        moments(G, C, [0])


@pytest.mark.parametrize("dense", [False, True])
def test_cancelled_link_is_no_link(dense):
    """R and -R in parallel leave no conductance between n1 and n2: n2 is an island."""
    G, C = stamp(3, [[0, 1, 10.0], [1, 2, 10.0], [1, 2, -10.0]], [[1, -1, 1e-15]],
                 allow_negative=True)
    if dense:
        G, C = G.toarray(), C.toarray()
    with pytest.raises(SingularNetError, match="n2 has no resistive path"):
        moments(G, C, [0], names=["p", "n1", "n2"])


# --------------------------------------------------------------------------- degenerate input

def test_no_port_fails():
    G, C = ladder()
    for ports in ([], np.zeros(0, int)):
        with pytest.raises(MNAError, match="no port"):
            moments(G, C, ports)
        with pytest.raises(MNAError, match="no port"):
            moments(G.toarray(), C.toarray(), ports)


def test_empty_matrix_fails():
    with pytest.raises(MNAError, match="empty"):
        stamp(0, np.zeros((0, 3)), np.zeros((0, 3)))
    G, C = ladder()
    with pytest.raises(MNAError, match="empty"):
        moments(G[:0, :0], C[:0, :0], [])
    with pytest.raises(MNAError, match="empty"):
        moments(np.zeros((0, 0)), np.zeros((0, 0)), [0])


def test_empty_moments_do_not_give_zero():
    empty = mna.Moments(m0=np.zeros((0, 0)), m1=np.zeros((0, 0)), residual=np.zeros(0))
    with pytest.raises(MNAError, match="no port"):
        empty.ctot
    with pytest.raises(MNAError, match="no port"):
        empty.worst_residual
    with pytest.raises(MNAError, match="no port"):
        mna.ctot(np.zeros((0, 0)))
    with pytest.raises(MNAError, match="no port"):
        row_residual(np.zeros((0, 0)))
    with pytest.raises(MNAError, match="no port"):
        clean_m0(np.zeros((0, 0)), np.zeros(0))
    with pytest.raises(MNAError, match="no port"):
        mna.network_moments(["a", "b"], 0, [("a", "b", 1.0, "R1")], [])


def test_port_index_outside_the_net_fails():
    G, C = ladder()
    with pytest.raises(MNAError, match="outside"):
        moments(G, C, [0, 3])


def test_resistor_end_off_the_net_must_be_stamped_as_a_node():
    with pytest.raises(MNAError, match="resistor 1 has an end off"):
        stamp(3, [[0, 1, R1], [1, -1, R2]], [[1, -1, CN]])


def test_network_with_a_resistor_to_ground_holds_ground_as_a_port():
    """p - 100 ohm - n - 300 ohm - 0, 2 fF at n: M0 = 1/400 S, M1 = 2 fF (3/4)^2."""
    m = mna.network_moments(["p", "n"], 1, [("p", "n", 100.0, "R1"), ("n", "0", 300.0, "R2")],
                            [("n", "0", 2e-15, "C1")])
    assert m.m0 == pytest.approx(np.array([[1 / 400]]), rel=1e-12)
    assert m.m1 == pytest.approx(np.array([[2e-15 * 0.75 ** 2]]), rel=1e-12, abs=0)


# --------------------------------------------------------------------------- GTH elimination

def exact_m0(G, ports):
    """M0 of the conductances stored off G's diagonal, eliminated in exact rationals."""
    G = G.toarray() if hasattr(G, "toarray") else np.asarray(G)
    n = G.shape[0]
    w = {(i, j): Fraction(-G[i, j]) for i in range(n) for j in range(n)
         if i != j and G[i, j] != 0}
    alive = set(range(n))
    for k in [k for k in range(n) if k not in ports]:
        alive.discard(k)
        near = [j for j in alive if (k, j) in w]
        d = sum(w[k, j] for j in near)
        for i in near:
            for j in near:
                if i != j:
                    w[i, j] = w.get((i, j), Fraction(0)) + w[i, k] * w[k, j] / d
    m0 = [[-w.get((p, q), Fraction(0)) if p != q else Fraction(0) for q in ports]
          for p in ports]
    for i in range(len(ports)):
        m0[i][i] = -sum(m0[i])
    return m0


def weak_node_net():
    """p1 - 1 mohm - t0 - 1 mohm - ... - t5, x tied to t5 by 1 mohm, to p2 by 10 Mohm and
    to p3 by 1 Gohm. Nodes 0..2 = p1..p3, 3..8 = t0..t5, 9 = x."""
    res = [[0, 3, 1e-3]] + [[k, k + 1, 1e-3] for k in range(3, 9)]
    res += [[9, 1, 10e6], [9, 2, 1e9]]
    cap = [[k, -1, 1e-15] for k in range(3, 10)]
    return stamp(10, res, cap)


@pytest.mark.parametrize("dense", [False, True])
def test_gth_keeps_the_weak_links_of_a_node_on_a_low_ohm_trunk(dense):
    """The pivot of x is 1000 S of trunk plus 1e-7 S and 1e-9 S of links to the ports, so
    an LU solve loses most of the 1 Gohm link (its M0 row residual is past 1e-9), while
    GTH gives every entry of M0 (p2-p3 is -6e-19 S) to round-off of the exact rational
    elimination of the same conductances."""
    G, C = weak_node_net()
    ports = [0, 1, 2]
    internal = list(range(3, 10))
    Gd = G.toarray()
    K = np.linalg.solve(Gd[np.ix_(internal, internal)], Gd[np.ix_(internal, ports)])
    plain = Gd[np.ix_(ports, ports)] - Gd[np.ix_(ports, internal)] @ K
    assert row_residual(plain).max() > ROW_RESIDUAL_LIMIT

    exact = np.array([[float(v) for v in row] for row in exact_m0(G, ports)])
    assert exact[1, 2] == pytest.approx(-6e-19, rel=1e-3)
    if dense:
        G, C = G.toarray(), C.toarray()
    m = moments(G, C, ports)
    assert np.all(np.abs(m.m0 - exact) <= 1e-14 * np.abs(exact))
    assert m.worst_residual <= 1e-15


def spread_mesh(rows=9, cols=9, seed=5):
    """A rows x cols mesh, resistors 1 mohm to 3 Mohm (9.5 decades) drawn log-uniform,
    1 fF at every node, five ports on the edge."""
    rng = np.random.default_rng(seed)
    node = lambda r, c: r * cols + c
    res = []
    for r in range(rows):
        for c in range(cols):
            if c + 1 < cols:
                res.append([node(r, c), node(r, c + 1), 10 ** rng.uniform(-3, 6.5)])
            if r + 1 < rows:
                res.append([node(r, c), node(r + 1, c), 10 ** rng.uniform(-3, 6.5)])
    cap = [[k, -1, 1e-15] for k in range(rows * cols)]
    G, C = stamp(rows * cols, res, cap)
    return G, C, [0, cols - 1, node(rows - 1, 0), node(rows - 1, cols - 1), node(4, 0)]


@pytest.mark.parametrize("panel", [1, 3, 64])
def test_banded_gth_agrees_with_the_dense_one_whatever_the_panel(panel, monkeypatch):
    """The sparse path (reverse Cuthill-McKee order, panels of 1, 3 or 64 nodes, so the
    window moves many times or never) against the dense path in node order: M0 and M1
    entry by entry, and every internal node's voltages summing to 1 V with all ports at 1 V."""
    G, C, ports = spread_mesh()
    monkeypatch.setattr(mna, "PANEL_NODES", panel)
    sparse = moments(G, C, ports, clean=False)
    dense = moments(G.toarray(), C.toarray(), ports, clean=False)
    off = ~np.eye(len(ports), dtype=bool)
    assert np.all(np.abs(sparse.m0 - dense.m0)[off] <= 1e-12 * np.abs(dense.m0)[off])
    assert np.allclose(sparse.m1, dense.m1, rtol=1e-12, atol=0)
    assert sparse.worst_residual <= 1e-15 and dense.worst_residual <= 1e-15

    internal = np.setdiff1d(np.arange(G.shape[0]), ports)
    _, K = mna._gth(G, np.array(ports), internal)
    assert np.all(-K >= 0) and np.allclose(-K.sum(axis=1), 1.0, rtol=0, atol=1e-14)


def test_20_ohm_beside_a_1e_minus_30_ohm_resistor_keeps_its_series_value():
    """p1 - 1e-30 ohm - m - 20 ohm - p2: an LU pivot of 1e30 S swallows the 20 ohm (the
    row residual came out 1.0); GTH gives M0 = [[1, -1], [-1, 1]] / 20 ohm."""
    G, C = stamp(3, [[0, 2, 1e-30], [2, 1, 20.0]], [[2, -1, 1e-15]])
    m = moments(G, C, [0, 1], names=["p1", "p2", "m"])
    assert np.allclose(m.m0, np.array([[1.0, -1.0], [-1.0, 1.0]]) / 20.0, rtol=1e-15, atol=0)


def test_negative_resistor_takes_the_lu_path_and_is_judged_as_it_is():
    """p1 - 10 ohm - m - 10 ohm - p2 with -40 ohm across: m0_12 = -(1/20 - 1/40) S."""
    G, C = stamp(3, [[0, 2, 10.0], [2, 1, 10.0], [0, 1, -40.0]], [[2, -1, 1e-15]],
                 allow_negative=True)
    m = moments(G, C, [0, 1], clean=False)
    assert m.m0[0, 1] == pytest.approx(-(1 / 20 - 1 / 40), rel=1e-14)
    assert m.m0[0, 0] == pytest.approx(1 / 20 - 1 / 40, rel=1e-14)


def test_failed_row_names_the_smallest_resistor_of_the_net():
    """A signed network is solved by LU, where the 1e-30 ohm resistor swamps the rest and
    the row check fails: the message names the row and the resistor."""
    G, C = stamp(3, [[0, 2, 1e-30], [2, 1, 20.0], [0, 1, -1000.0]], [[2, -1, 1e-15]],
                 allow_negative=True)
    with pytest.raises(RowResidualError,
                       match=r"row of p1: .* smallest resistor of the net is 1e-30 ohm "
                             r"between p1 and m"):
        moments(G, C, [0, 1], names=["p1", "p2", "m"])


def test_ground_conductance_leaves_gth_for_lu():
    """A G whose row holds a conductance to ground (PRIMA's reduced G~ does) is no
    Laplacian of positive resistors: its M0 keeps the loss, m0_11 = 1/10 + 1/5 S here."""
    G = np.array([[0.1, -0.1], [-0.1, 0.1 + 0.2]])
    m = moments(G, np.eye(2) * 1e-15, [0], clean=False)
    assert m.m0[0, 0] == pytest.approx(0.1 - 0.1 * 0.1 / 0.3, rel=1e-14)


@pytest.mark.parametrize("order", [(1e-15, np.nan), (np.nan, 1e-15)])
def test_worst_residual_takes_a_nan_in_either_order(order):
    m = mna.Moments(m0=np.zeros((2, 2)), m1=np.zeros((2, 2)), residual=np.array(order))
    assert m.worst_residual == np.inf

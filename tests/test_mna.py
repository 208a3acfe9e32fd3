from __future__ import annotations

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


@pytest.mark.parametrize("order", [(1e-15, np.nan), (np.nan, 1e-15)])
def test_worst_residual_takes_a_nan_in_either_order(order):
    m = mna.Moments(m0=np.zeros((2, 2)), m1=np.zeros((2, 2)), residual=np.array(order))
    assert m.worst_residual == np.inf

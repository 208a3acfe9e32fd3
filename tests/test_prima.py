from __future__ import annotations

import os
import re
import shutil
import subprocess

import numpy as np
import pytest
import scipy.sparse as sp

from ucpad import mna, prima

R1, C1 = 1e3, 1e-13  # one-port RC: tau = 100 ps


def one_port_rc():
    """port 0 - R - node 1 - C to ground."""
    return mna.stamp(2, [[0, 1, R1]], [[1, -1, C1]])


def ladder(n=20, seed=7):
    """RC ladder of n nodes, ports 0 (near end) and 1 (far end), unequal R and C."""
    rng = np.random.default_rng(seed)
    chain = [0] + list(range(2, n)) + [1]
    res = [[chain[k], chain[k + 1], rng.uniform(50.0, 150.0)] for k in range(n - 1)]
    cap = [[k, -1, rng.uniform(5e-15, 15e-15)] for k in range(n)]
    return mna.stamp(n, res, cap)


def rel(a, b):
    return np.max(np.abs(a - b)) / np.max(np.abs(b))


def moment(G, C, N, k):
    """M_k = G_pi A^k R (k >= 2) of a net with ports 0..N-1, dense, for small nets."""
    G = sp.csr_matrix(G).toarray()
    C = sp.csr_matrix(C).toarray()
    Gii, Cii = G[N:, N:], C[N:, N:]
    A = -np.linalg.solve(Gii, Cii)
    R = -np.linalg.solve(Gii, G[N:, :N])
    return G[:N, N:] @ np.linalg.matrix_power(A, k) @ R


def ramp(tr, N, port=0, v=1.0):
    def vp(x):
        out = np.zeros(N)
        out[port] = v * min(x / tr, 1.0)
        return out
    return vp


# --------------------------------------------------------------------------- one-port RC


def test_one_port_rc_keeps_its_node_and_moments():
    G, C = one_port_rc()
    m = prima.reduce(G, C, [0], K=2)
    assert (m.N, m.q, m.K) == (1, 1, 2)
    mo = mna.moments(m.gt, m.ct, [0], clean=False)
    assert abs(mo.m0[0, 0]) <= 1e-15 * (1 / R1)
    assert mo.m1[0, 0] == pytest.approx(C1, rel=1e-12, abs=0)


def test_one_port_rc_step_current_is_exact_exponential():
    """The MNA form's Jordan block at 0 would break this: i(t) = (V/R) exp(-t/RC) for a
    step (a 0.01 fs ramp here)."""
    G, C = one_port_rc()
    m = prima.reduce(G, C, [0], K=2)
    tau, tr, V = R1 * C1, 1e-20, 1.0
    t = np.concatenate([[0.0], tr + np.linspace(0.0, 5 * tau, 51)])
    i = prima.transient(m.gt, m.ct, 1, t, ramp(tr, 1, v=V))[:, 0]
    # exact response to the ramp, t >= tr, and to the ideal step; they differ by <= tr/tau
    ramp_exact = (V / R1) * (tau / tr) * -np.expm1(-tr / tau) * np.exp(-(t[1:] - tr) / tau)
    step_exact = (V / R1) * np.exp(-t[1:] / tau)
    assert np.max(np.abs(i[1:] - ramp_exact)) <= 1e-9 * V / R1
    assert np.all(np.abs(i[1:] - step_exact) <= (tr / tau) * step_exact + 1e-9 * V / R1)
    assert i[0] == 0.0


# --------------------------------------------------------------------------- ladder


def test_ladder_K2_keeps_M0_M1():
    G, C = ladder()
    full = mna.moments(G, C, [0, 1], clean=False)
    m = prima.reduce(G, C, [0, 1], K=2)
    assert m.q == 4
    red = mna.moments(m.gt, m.ct, [0, 1], clean=False)
    assert rel(red.m0, full.m0) <= 1e-9
    assert rel(red.m1, full.m1) <= 1e-9


def test_ladder_K1_keeps_M0_M1():
    G, C = ladder()
    full = mna.moments(G, C, [0, 1], clean=False)
    m = prima.reduce(G, C, [0, 1], K=1)
    assert m.q == 2
    red = mna.moments(m.gt, m.ct, [0, 1], clean=False)
    assert rel(red.m0, full.m0) <= 1e-9
    assert rel(red.m1, full.m1) <= 1e-9


def test_ladder_K_blocks_keep_2K_moments_and_not_the_next():
    """Symmetric congruence keeps M_0..M_(2K-1) (docstring of prima.reduce)."""
    G, C = ladder()
    m1 = prima.reduce(G, C, [0, 1], K=1)
    m2 = prima.reduce(G, C, [0, 1], K=2)
    assert rel(moment(m1.gt, m1.ct, 2, 2), moment(G, C, 2, 2)) > 1e-3
    for k in (2, 3):
        assert rel(moment(m2.gt, m2.ct, 2, k), moment(G, C, 2, k)) <= 1e-9
    assert rel(moment(m2.gt, m2.ct, 2, 4), moment(G, C, 2, 4)) > 1e-3


def test_ladder_K2_transient_matches_full_at_150ps():
    """100 ps ramp at port 0, port 1 held at 0; tolerance 1% of each port's peak current."""
    G, C = ladder()
    m = prima.reduce(G, C, [0, 1], K=2)
    tr = 100e-12
    t = np.concatenate([[0.0], np.linspace(tr, 2e-9, 381)])  # 5 ps steps
    k = int(np.argmin(np.abs(t - 150e-12)))
    full = prima.transient(G, C, 2, t, ramp(tr, 2))
    red = prima.transient(m.gt, m.ct, 2, t, ramp(tr, 2))
    peak = np.abs(full).max(axis=0)
    assert np.all(np.abs(red[k] - full[k]) <= 1e-2 * peak)


def test_ladder_error_shrinks_from_K1_to_K2_at_fast_edge():
    """1 ps ramp: worst port-current error over 0..2 ns, relative to each port's peak."""
    G, C = ladder()
    tr = 1e-12
    t = np.concatenate([[0.0], np.linspace(tr, 2e-9, 2000)])
    full = prima.transient(G, C, 2, t, ramp(tr, 2))
    peak = np.abs(full).max(axis=0)
    err = {}
    for K in (1, 2):
        m = prima.reduce(G, C, [0, 1], K=K)
        err[K] = np.abs(prima.transient(m.gt, m.ct, 2, t, ramp(tr, 2)) - full).max(axis=0) / peak
    assert np.all(err[2] < err[1])


# --------------------------------------------------------------------------- deflation


def test_fewer_internal_nodes_than_KN_gives_q_internal_count():
    """2 ports, 3 internal nodes, K = 2 (K*N = 4): q = 3."""
    G, C = mna.stamp(5, [[0, 2, 100.0], [2, 3, 70.0], [3, 4, 130.0], [4, 1, 90.0]],
                     [[k, -1, (k + 1) * 1e-15] for k in range(5)])
    m = prima.reduce(G, C, [0, 1], K=2)
    assert m.q == 3
    assert np.all(np.isfinite(m.gt)) and np.all(np.isfinite(m.ct))
    full = mna.moments(G, C, [0, 1], clean=False)
    red = mna.moments(m.gt, m.ct, [0, 1], clean=False)
    assert rel(red.m0, full.m0) <= 1e-9 and rel(red.m1, full.m1) <= 1e-9


def test_two_ports_on_symmetric_net_deflate_to_one_column_a_block():
    """Ports 0, 1 tie to node 2 by equal R: the two start columns are equal (rank 1)."""
    G, C = mna.stamp(6, [[0, 2, 100.0], [1, 2, 100.0], [2, 3, 50.0], [3, 4, 50.0],
                         [4, 5, 50.0]],
                     [[k, -1, 1e-14] for k in range(2, 6)])
    m = prima.reduce(G, C, [0, 1], K=2)
    assert (m.q, m.deflated) == (2, 1)
    assert np.all(np.isfinite(m.gt)) and np.all(np.isfinite(m.ct))
    m3 = prima.reduce(G, C, [0, 1], K=3)
    assert (m3.q, m3.deflated) == (3, 1)
    full = mna.moments(G, C, [0, 1], clean=False)
    red = mna.moments(m.gt, m.ct, [0, 1], clean=False)
    assert rel(red.m0, full.m0) <= 1e-9 and rel(red.m1, full.m1) <= 1e-9


def test_net_without_internal_node_is_its_port_block():
    G, C = mna.stamp(2, [[0, 1, 50.0]], [[0, -1, 1e-15], [1, -1, 2e-15]])
    m = prima.reduce(G, C, [1, 0], K=3)
    assert m.q == 0
    np.testing.assert_array_equal(m.gt, G.toarray()[np.ix_([1, 0], [1, 0])])
    np.testing.assert_array_equal(m.ct, C.toarray()[np.ix_([1, 0], [1, 0])])


# --------------------------------------------------------------------------- limits


def test_K_past_cap_raises_and_cap_is_allowed():
    G, C = ladder()
    with pytest.raises(prima.PrimaError, match="K = 9"):
        prima.reduce(G, C, [0, 1], K=prima.K_MAX + 1)
    with pytest.raises(prima.PrimaError, match="K = 0"):
        prima.reduce(G, C, [0, 1], K=0)
    assert prima.reduce(G, C, [0, 1], K=prima.K_MAX).q == 16


def test_internal_node_without_resistor_names_the_node():
    G, C = mna.stamp(3, [[0, 1, 100.0]], [[1, -1, 1e-15], [2, -1, 1e-15]])
    with pytest.raises(mna.SingularNetError, match="PAD.n7"):
        prima.reduce(G, C, [0], K=1, names=["PAD", "PAD.n3", "PAD.n7"])


def test_port_listed_twice_and_port_to_internal_capacitor_raise():
    G, C = ladder()
    with pytest.raises(prima.PrimaError, match="listed twice"):
        prima.reduce(G, C, [0, 0], K=1)
    G, C = mna.stamp(3, [[0, 1, 100.0], [1, 2, 100.0]], [[0, 1, 1e-15], [1, -1, 1e-15]])
    with pytest.raises(prima.PrimaError, match="port PAD and internal node PAD.n1"):
        prima.reduce(G, C, [0, 2], K=1, names=["PAD", "PAD.n1", "DM[0].n3"])


# --------------------------------------------------------------------------- psd_min_rel


def model(gt, ct):
    gt = np.asarray(gt, dtype=float)
    return prima.PrimaModel(gt=gt, ct=np.asarray(ct, dtype=float), N=1, q=gt.shape[0] - 1,
                            K=1, port_names=["PAD"])


def test_psd_min_rel_within_bound_on_real_net():
    G, C = ladder()
    for K in (1, 2, 4):
        assert prima.psd_min_rel(prima.reduce(G, C, [0, 1], K=K)) >= -1e-12


def test_psd_min_rel_gives_negative_ratio_of_indefinite_matrix():
    # eigenvalues -1 and 3: ratio -1/3
    assert prima.psd_min_rel(model([[1, 2], [2, 1]], np.eye(2))) == pytest.approx(-1 / 3)


def test_psd_min_rel_returns_least_of_G_and_C_in_both_orders():
    a = np.diag([-0.1, 1.0])  # ratio -0.1
    b = np.diag([-0.5, 1.0])  # ratio -0.5
    assert prima.psd_min_rel(model(a, b)) == pytest.approx(-0.5)
    assert prima.psd_min_rel(model(b, a)) == pytest.approx(-0.5)


def test_psd_min_rel_zero_matrix_raises():
    with pytest.raises(prima.PrimaError, match="C~ .*zero matrix"):
        prima.psd_min_rel(model(np.eye(2), np.zeros((2, 2))))
    with pytest.raises(prima.PrimaError, match="G~ .*zero matrix"):
        prima.psd_min_rel(model(np.zeros((2, 2)), np.eye(2)))


# --------------------------------------------------------------------------- subckt


def read_subckt(text):
    """Tiny reader: (port nodes, all nodes, G, C) restamped from R and C lines."""
    lines = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    head = lines[0].split()
    assert head[0] == ".subckt" and lines[-1].split()[0] == ".ends"
    ports = head[2:]
    elems = [ln.split() for ln in lines[1:-1]]
    nodes = list(ports)
    for e in elems:
        assert len(e) == 4 and e[0][0] in "RC", f"unparsed line {' '.join(e)!r}"
        for x in e[1:3]:
            if x != "0" and x not in nodes:
                nodes.append(x)
    idx = {x: k for k, x in enumerate(nodes)}
    n = len(nodes)
    M = {"R": np.zeros((n, n)), "C": np.zeros((n, n))}
    for kind, a, b, val in elems:
        y = 1.0 / float(val) if kind[0] == "R" else float(val)
        m = M[kind[0]]
        m[idx[a], idx[a]] += y
        if b != "0":
            m[idx[b], idx[b]] += y
            m[idx[a], idx[b]] -= y
            m[idx[b], idx[a]] -= y
    return ports, nodes, M["R"], M["C"]


def assert_restamped(back, orig):
    rowabs = np.abs(orig).sum(axis=1)
    assert np.all(np.abs(back - orig) <= 1e-12 * rowabs[:, None])


def test_subckt_reads_back_to_gt_ct():
    G, C = ladder()
    m = prima.reduce(G, C, [0, 1], K=2)
    text = prima.subckt(m, "ucpad__PAD__prima", ["PAD.t12", "DM[0].n3"])
    assert text.startswith("* PRIMA simulation model") and "N=2 q=4 K=2" in text.splitlines()[0]
    ports, nodes, gb, cb = read_subckt(text)
    assert ports == ["PAD.t12", "DM[0].n3"] and len(nodes) == 2 + m.q
    assert_restamped(gb, m.gt)
    assert_restamped(cb, m.ct)


def test_subckt_exact_zero_gets_no_element_and_names_avoid_ports():
    G, C = one_port_rc()
    m = prima.reduce(G, C, [0], K=1)
    text = prima.subckt(m, "rc", ["prima_q1"])
    body = [ln.split() for ln in text.splitlines()[3:-1]]
    assert [e[:3] for e in body] == [["R1", "prima_q1", "_prima_q1"], ["C1", "_prima_q1", "0"]]


def test_subckt_rejects_bad_port_nodes():
    G, C = one_port_rc()
    m = prima.reduce(G, C, [0], K=1)
    for bad in (["PAD", "x"], ["0"], ["a b"]):
        with pytest.raises(prima.PrimaError):
            prima.subckt(m, "rc", bad)
    G, C = ladder()
    m2 = prima.reduce(G, C, [0, 1], K=1)
    with pytest.raises(prima.PrimaError, match="same node"):
        prima.subckt(m2, "rc", ["PAD", "pad"])


# --------------------------------------------------------------------------- diagonal form


def internal_offdiag(M, N):
    B = M[N:, N:]
    return B - np.diag(np.diag(B))


def test_diagonalize_keeps_2K_moments_and_clears_internal_blocks():
    G, C = ladder()
    m = prima.reduce(G, C, [0, 1], K=2)
    d = prima.diagonalize(m)
    assert (d.N, d.q, d.K, d.port_names) == (m.N, m.q, m.K, m.port_names)
    red, diag = (mna.moments(x.gt, x.ct, [0, 1], clean=False) for x in (m, d))
    assert rel(diag.m0, red.m0) <= 1e-9 and rel(diag.m1, red.m1) <= 1e-9
    for k in (2, 3):
        assert rel(moment(d.gt, d.ct, 2, k), moment(m.gt, m.ct, 2, k)) <= 1e-9
    assert not internal_offdiag(d.gt, 2).any() and not internal_offdiag(d.ct, 2).any()
    assert prima.psd_min_rel(d) >= -1e-12


def test_diagonalize_transient_equals_dense_model():
    G, C = ladder()
    m = prima.reduce(G, C, [0, 1], K=2)
    d = prima.diagonalize(m)
    tr = 100e-12
    t = np.concatenate([[0.0], np.linspace(tr, 2e-9, 381)])
    dense = prima.transient(m.gt, m.ct, 2, t, ramp(tr, 2))
    assert rel(prima.transient(d.gt, d.ct, 2, t, ramp(tr, 2)), dense) <= 1e-9


def test_diagonal_subckt_has_fewer_elements_and_no_internal_pair():
    G, C = ladder()
    m = prima.reduce(G, C, [0, 1], K=2)
    assert m.q >= 3
    ports = ["PAD.t12", "DM[0].n3"]
    inner = set(prima.internal_node_names(m.q, ports))
    count = {}
    for key, x in (("dense", m), ("diagonal", prima.diagonalize(m))):
        text = prima.subckt(x, "lad__prima", ports)
        elems = [ln.split() for ln in text.splitlines() if re.match(r"[RC]\d+ ", ln)]
        pairs = sum(1 for e in elems if e[1] in inner and e[2] in inner)
        count[key] = (len(elems), pairs, "internal block diagonal" in text.splitlines()[0])
    assert count["dense"][1] > 0 and not count["dense"][2]
    assert count["diagonal"][0] < count["dense"][0]
    assert count["diagonal"][1:] == (0, True)


def test_diagonalize_without_internal_node_returns_the_model():
    G, C = mna.stamp(2, [[0, 1, 50.0]], [[0, -1, 1e-15], [1, -1, 2e-15]])
    m = prima.reduce(G, C, [1, 0], K=3)
    d = prima.diagonalize(m)
    assert (d.N, d.q) == (2, 0)
    np.testing.assert_array_equal(d.gt, m.gt)
    np.testing.assert_array_equal(d.ct, m.ct)


# --------------------------------------------------------------------------- ngspice


def ngspice_port_currents(tmp_path, text, name, ports, tr, t_meas, t_stop):
    """Port currents at t_meas from ngspice -b: PWL ramp 0 -> 1 V on port 0, others at 0."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the second simulation cannot run"
    (tmp_path / "model.sp").write_text(text)
    src = [f"vdrv0 {ports[0]} 0 PWL(0 0 {tr:.17g} 1)"]
    src += [f"vdrv{k} {p} 0 0" for k, p in enumerate(ports) if k]
    meas = [f".meas tran ip{k} find i(vdrv{k}) at={t_meas:.17g}" for k in range(len(ports))]
    deck = "\n".join([
        "* PRIMA model against the scipy transient",
        ".include model.sp",
        *src,
        f"xm {' '.join(ports)} {name}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f".tran 0.1p {t_stop:.17g} 0 0.1p",
        *meas,
        ".control", "set num_threads=1", "run", "quit", ".endc",
        ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([exe, "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True,
                         text=True, timeout=120)
    log = run.stdout + run.stderr
    out = []
    for k in range(len(ports)):
        hit = re.search(rf"^ip{k}\s*=\s*(\S+)", log, re.M)
        assert hit, f"measure ip{k} missing from ngspice output of {tmp_path / 'deck.sp'}:\n{log}"
        out.append(-float(hit.group(1)))  # source current flows + to -: into the net is -i
    return np.array(out)


def test_ngspice_one_port_model_matches_transient(tmp_path):
    """Tolerance 1e-4 relative (ngspice reltol 1e-6, 0.1 ps steps, 7 printed digits)."""
    G, C = one_port_rc()
    m = prima.reduce(G, C, [0], K=2)
    tr, tm = 10e-12, 150e-12
    spice = ngspice_port_currents(tmp_path, prima.subckt(m, "rc__prima", ["PAD"]),
                                  "rc__prima", ["PAD"], tr, tm, 300e-12)
    t = np.array([0.0, tr, tm])
    ref = prima.transient(m.gt, m.ct, 1, t, ramp(tr, 1))[-1]
    assert np.abs(spice - ref) <= 1e-4 * np.abs(ref)


@pytest.mark.parametrize("diagonal", [False, True])
def test_ngspice_ladder_model_matches_transient(tmp_path, diagonal):
    """K = 2 ladder model (q = 4), dense with negative R or C present, and its diagonal
    form; tolerance 1e-4 of port 0's current at 150 ps."""
    G, C = ladder()
    m = prima.reduce(G, C, [0, 1], K=2)
    if diagonal:
        m = prima.diagonalize(m)
    text = prima.subckt(m, "lad__prima", ["PAD.t12", "DM[0].n3"])
    if not diagonal:
        assert re.search(r"^[RC]\d+ \S+ \S+ -", text, re.M), "no negative element to exercise"
    tr, tm = 10e-12, 150e-12
    spice = ngspice_port_currents(tmp_path, text, "lad__prima", ["PAD.t12", "DM[0].n3"],
                                  tr, tm, 300e-12)
    t = np.array([0.0, tr, tm])
    ref = prima.transient(m.gt, m.ct, 2, t, ramp(tr, 2))[-1]
    assert np.all(np.abs(spice - ref) <= 1e-4 * np.abs(ref[0]))


# --------------------------------------------------------------------------- transient input


def test_transient_rejects_bad_time_and_unstable_model():
    G, C = one_port_rc()
    with pytest.raises(prima.PrimaError, match="strictly increasing"):
        prima.transient(G, C, 1, [0.0, 1e-12, 1e-12], ramp(1e-12, 1))
    with pytest.raises(prima.PrimaError, match="2 finite port voltages"):
        prima.transient(G, C, 2, [0.0, 1e-12], lambda x: np.zeros(1))
    gt = np.array([[1e-3, -1e-3], [-1e-3, 1e-3]])
    ct = np.array([[0.0, 0.0], [0.0, -1e-13]])
    with pytest.raises(prima.PrimaError, match="not positive semidefinite"):
        prima.transient(gt, ct, 1, [0.0, 1e-12], ramp(1e-12, 1))


# --------------------------------------------------------------------------- limits by constant


def test_deflation_just_past_the_tolerance_keeps_the_column():
    e0, e1 = np.eye(5)[:, 0], np.eye(5)[:, 1]
    for eps, q in ((2.0 * prima.DEFLATION_RTOL, 2), (0.5 * prima.DEFLATION_RTOL, 1)):
        V, dropped = prima.block_arnoldi(None, None, np.column_stack([e0, e0 + eps * e1]), 1)
        assert (V.shape[1], dropped) == (q, 2 - q)


def test_remainder_just_past_the_round_off_limit_gets_an_element():
    for f, n_elem in ((2.0, 2), (0.5, 1)):
        d = f * prima.REMAINDER_RTOL * 2.0
        gt = np.array([[1.0 + d, -1.0], [-1.0, 1.0]])
        m = prima.PrimaModel(gt=gt, ct=np.diag([0.0, 1e-15]), N=1, q=1, K=1,
                             port_names=["PAD"])
        text = prima.subckt(m, "x", ["PAD"])
        assert len(re.findall(r"^R\d+ ", text, re.M)) == n_elem


def test_transient_negative_tau_just_past_round_off_raises():
    gt = np.array([[2.0, -1.0, -1.0], [-1.0, 1.0, 0.0], [-1.0, 0.0, 1.0]])
    for f, fails in ((2.0, True), (0.5, False)):
        ct = np.diag([0.0, 1e-12, -f * prima.TAU_ROUNDOFF_RTOL * 1e-12])
        if fails:
            with pytest.raises(prima.PrimaError, match="not positive semidefinite"):
                prima.transient(gt, ct, 1, [0.0, 1e-12], ramp(1e-12, 1))
        else:
            assert np.all(np.isfinite(prima.transient(gt, ct, 1, [0.0, 1e-12], ramp(1e-12, 1))))


def test_internal_offdiag_just_past_round_off_raises():
    for f, fails in ((2.0, True), (0.5, False)):
        M = np.diag([1.0, 1.0, 4.0])
        M[1, 2] = M[2, 1] = f * prima.DIAGONAL_RTOL * 2.0  # sqrt(1 * 4) = 2
        if fails:
            with pytest.raises(prima.PrimaError, match=r"entry \(1, 2\)"):
                prima._offdiag_roundoff(M, 1)
        else:
            assert prima._offdiag_roundoff(M, 1) == pytest.approx(f * prima.DIAGONAL_RTOL, abs=0)


def test_model_with_no_port_fails():
    empty = prima.PrimaModel(gt=np.zeros((0, 0)), ct=np.zeros((0, 0)), N=0, q=0, K=1,
                             port_names=[])
    with pytest.raises(prima.PrimaError, match="no port"):
        prima.diagonalize(empty)
    with pytest.raises(prima.PrimaError, match="no port"):
        prima.subckt(empty, "x", [])
    with pytest.raises(prima.PrimaError, match="non-empty"):
        prima.psd_min_rel(empty)
    G, C = ladder()
    with pytest.raises(prima.PrimaError, match="non-empty"):
        prima.reduce(G, C, [], K=1)

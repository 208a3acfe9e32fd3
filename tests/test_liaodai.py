import numpy as np
import pytest

from ucpad import mna
from ucpad import liaodai as ld
from ucpad import ldspice as lds
from ucpad import partition as part

R, C = 1000.0, 1e-12
FF = 1e-15


def rel(a, b):
    return abs(a - b) / abs(b)


def by_kind(model):
    return ([e for e in model.elements if e.kind == "R"],
            [e for e in model.elements if e.kind == "C"])


def line_moments():
    """Exact M0, M1 of a uniform 2-terminal RC line, total R and C."""
    m0 = np.array([[1 / R, -1 / R], [-1 / R, 1 / R]])
    m1 = C * np.array([[1 / 3, 1 / 6], [1 / 6, 1 / 3]])
    return m0, m1


def test_uniform_line_by_hand():
    m0, m1 = line_moments()
    m = ld.synthesize(m0, m1, ["a", "b"], "L")
    res, cap = by_kind(m)
    assert [(e.a, e.b) for e in res] == [("a", "L#t1"), ("L#t1", "b")]
    assert res[0].value == pytest.approx(R / 2, rel=1e-15)
    assert res[1].value == pytest.approx(R / 2, rel=1e-15)
    centre = [e for e in cap if e.a == "L#t1"]
    assert centre[0].value == pytest.approx(2 * C / 3, rel=1e-15, abs=0)
    port = {e.a: e.value for e in cap if e.b == "0" and e.a in "ab"}
    assert port["a"] == pytest.approx(C / 6, rel=1e-15, abs=0)
    assert port["b"] == pytest.approx(C / 6, rel=1e-15, abs=0)
    assert sum(e.value for e in cap) == pytest.approx(C, rel=1e-15, abs=0)
    assert not m.clamped
    assert ld.counts(m) == dict(r=2, c=3, nodes=3)


def pi_net():
    """2-port: ports 0, 1; internal 2, 3; chain 0-2-3-1 (100, 200, 300 ohm), 10 fF at 2,
    20 fF at 3, a floating 50 fF straight between the two ports."""
    res = np.array([[0, 2, 100.0], [2, 3, 200.0], [3, 1, 300.0]])
    cap = np.array([[2, -1, 10 * FF], [3, -1, 20 * FF], [0, 1, 50 * FF]])
    G, Cm = mna.stamp(4, res, cap)
    return mna.moments(G, Cm, [0, 1])


def test_pi_branch_5_18_5_19():
    mo = pi_net()
    # grounded part of m1_01 by hand: 10f*(5/6)(1/6) + 20f*(1/2)(1/2); minus the 50 fF
    m1_01 = 10 * FF * 5 / 36 + 20 * FF / 4 - 50 * FF
    assert mo.m1[0, 1] == pytest.approx(m1_01, rel=1e-12, abs=0)
    m = ld.synthesize(mo.m0, mo.m1, ["p", "q"], "N")
    res, cap = by_kind(m)
    assert len(res) == 1 and (res[0].a, res[0].b) == ("p", "q")
    assert res[0].value == pytest.approx(600.0, rel=1e-12)          # -1/m0ij
    flo = [e for e in cap if e.b != "0"]
    assert len(flo) == 1 and flo[0].value == pytest.approx(-m1_01, rel=1e-12, abs=0)
    gnd = {e.a: e.value for e in cap if e.b == "0"}
    assert gnd["p"] == pytest.approx(mo.m1[0, 0] + mo.m1[0, 1], rel=1e-12, abs=0)
    back = lds.model_moments(m)
    assert np.abs(back.m0 - mo.m0).max() <= 1e-12 * np.abs(mo.m0).max()
    assert np.abs(back.m1 - mo.m1).max() <= 1e-12 * np.abs(mo.m1).max()
    assert rel(back.ctot, mo.ctot) <= 1e-12
    assert rel(mo.ctot, 30 * FF) <= 1e-12        # the floating capacitor adds nothing


def star_like():
    """Hand M0, M1 (fF) whose three Cii come out -4, -1, -1 fF."""
    m0 = np.array([[2e-3, -1e-3, -1e-3], [-1e-3, 2e-3, -1e-3], [-1e-3, -1e-3, 2e-3]])
    m1 = FF * np.array([[4.0, 2.0, 2.0], [2.0, 1.0, 1.0], [2.0, 1.0, 1.0]])
    return m0, m1


def centre(model, a, b):
    """Centre capacitor of the T between ports a and b."""
    arms = [e for e in model.elements if e.kind == "R"]
    xa = {e.b for e in arms if e.a == a}
    xb = {e.a for e in arms if e.b == b}
    (x,) = xa & xb
    return next(e.value for e in model.elements if e.kind == "C" and e.a == x)


def test_clamp_rescale_keeps_ctot():
    m0, m1 = star_like()
    m = ld.synthesize(m0, m1, ["d", "a", "b"], "S")
    # before: centres 9, 9, 4 fF; Cii -4, -1, -1. Port order: d (S 18 -> 14), a, b.
    assert centre(m, "d", "a") == pytest.approx(9 * FF * 14 / 18 * 10 / 11, rel=1e-12, abs=0)
    fab = 4 * FF * 10 / 11
    sb = 9 * FF * 14 / 18 + fab
    assert centre(m, "d", "b") == pytest.approx(9 * FF * 14 / 18 * (sb - FF) / sb, rel=1e-12, abs=0)
    assert centre(m, "a", "b") == pytest.approx(fab * (sb - FF) / sb, rel=1e-12, abs=0)
    assert m.deficits == pytest.approx({"d": 4 * FF, "a": FF, "b": FF}, rel=1e-12)
    assert m.worst_deficit[0] == "d"
    caps = [e.value for e in m.elements if e.kind == "C"]
    assert min(caps) >= 0 and min(e.value for e in m.elements) >= 0
    assert rel(sum(caps), m1.sum()) <= 1e-14
    assert rel(lds.model_moments(m).ctot, m1.sum()) <= 1e-12


def test_clamp_worst_in_both_orders():
    m0, m1 = star_like()
    order = [2, 1, 0]                       # the greatest deficit last
    m = ld.synthesize(m0[np.ix_(order, order)], m1[np.ix_(order, order)],
                      ["b", "a", "d"], "S")
    assert m.worst_deficit[0] == "d"
    assert m.worst_deficit[1] == pytest.approx(4 * FF, rel=1e-12, abs=0)
    for d in ({"x": 1.0, "y": 2.0}, {"y": 2.0, "x": 1.0}):
        assert ld.LDModel([], [], [], deficits=d).worst_deficit == ("y", 2.0)


def test_clamp_fails_without_t():
    m0 = np.array([[1e-3, -1e-3], [-1e-3, 1e-3]])
    m1 = FF * np.array([[1.0, -2.0], [-2.0, 5.0]])          # Pi only, Cii(p) = -1 fF
    with pytest.raises(ld.LiaoDaiError, match="port p: .*no T"):
        ld.synthesize(m0, m1, ["p", "q"], "X")


def test_clamp_fails_when_centres_too_small():
    m0 = -1e-3 * np.array([[-2, 1, 1], [1, -1, 0], [1, 0, -1]], dtype=float)
    m1 = FF * np.array([[1.0, 0.1, -3.0], [0.1, 1.0, 0.0], [-3.0, 0.0, 10.0]])
    with pytest.raises(ld.LiaoDaiError, match="port p: .*sum to only"):
        ld.synthesize(m0, m1, ["p", "q", "r"], "X")


def test_cii_roundoff_rule_both_sides():
    # M1 = [[a, b], [b, 4a]]: Cii(p) = a - b/2 over the scale a + b/2 (and port q alike);
    # b is chosen so that Cii(p) = -k * CII_ROUNDOFF * scale, k just inside and past 1.
    m0, _ = line_moments()
    a = C / 3
    lim = ld.CII_ROUNDOFF
    for k, clamped in ((0.5, False), (2.0, True)):
        b = 2 * a * (1 + k * lim) / (1 - k * lim)
        mm = np.array([[a, b], [b, 4 * a]])
        m = ld.synthesize(mm * 0 + m0, mm, ["p", "q"], "X")
        assert m.clamped == clamped
        if clamped:
            assert m.deficits["p"] == pytest.approx(k * lim * (a + b / 2), rel=1e-3, abs=0)
        else:
            gnd = [e for e in m.elements if e.kind == "C" and e.b == "0" and e.a == "p"]
            assert gnd == []                       # set to 0, not written


def test_one_port():
    m = ld.synthesize(np.zeros((1, 1)), np.array([[3 * FF]]), ["PAD"], "P")
    assert [(e.kind, e.a, e.b, e.value) for e in m.elements] == [("C", "PAD", "0", 3 * FF)]
    assert m.internal == []


def test_zero_m1ij_gives_one_resistor():
    m0, _ = line_moments()
    m1 = np.diag([2 * FF, 3 * FF])
    m = ld.synthesize(m0, m1, ["a", "b"], "X")
    res, cap = by_kind(m)
    assert [(e.a, e.b, e.value) for e in res] == [("a", "b", pytest.approx(R, rel=1e-15))]
    assert m.internal == []                  # no T centre: one resistor is the branch
    assert sorted(e.value for e in cap) == [2 * FF, 3 * FF]


def test_zero_m0ij():
    m1 = FF * np.array([[2.0, -1.0], [-1.0, 2.0]])
    m = ld.synthesize(np.zeros((2, 2)), m1, ["a", "b"], "X")
    res, cap = by_kind(m)
    assert res == []                         # no resistor where m0ij = 0
    assert [(e.a, e.b, e.value) for e in cap if e.b != "0"] == [("a", "b", FF)]
    with pytest.raises(ld.LiaoDaiError, match=r"\(a, b\).*m0ij = 0"):
        ld.synthesize(np.zeros((2, 2)), np.abs(m1), ["a", "b"], "X")


def test_zero_m1ii_with_t_fails():
    m0, _ = line_moments()
    m1 = FF * np.array([[0.0, 1.0], [1.0, 2.0]])
    with pytest.raises(ld.LiaoDaiError, match=r"\(a, b\).*m1ii = 0"):
        ld.synthesize(m0, m1, ["a", "b"], "X")


def test_port_resistor_to_ground_and_residual_rule():
    g = 1e-3
    m1 = np.diag([FF, FF])
    lim = mna.ROW_RESIDUAL_LIMIT
    for extra, has_r in ((0.5 * lim, False), (2 * lim, True)):
        d = g * (1 + 2 * extra)              # row sum = 2 g extra, row |sum| ~ 2 g
        m0 = np.array([[d, -g], [-g, g]])
        m = ld.synthesize(m0, m1, ["a", "b"], "X")
        to_gnd = [e for e in m.elements if e.kind == "R" and e.b == "0"]
        assert bool(to_gnd) == has_r
        if has_r:
            assert to_gnd[0].value == pytest.approx(1 / (d - g), rel=1e-9)
            back = lds.model_moments(m)
            assert np.abs(back.m0 - m0).max() <= 1e-12 * g
    m0 = np.array([[0.5 * g, -g], [-g, g]])
    with pytest.raises(ld.LiaoDaiError, match="port a: m0i0"):
        ld.synthesize(m0, m1, ["a", "b"], "X")


@pytest.mark.parametrize("case, pattern", [
    ("shape", "do not match"),
    ("nan", "not finite"),
    ("asym", "not symmetric"),
    ("pos_m0", "positive"),
    ("neg_m1ii", "negative"),
    ("dup", "named twice"),
])
def test_garbled_input_fails(case, pattern):
    m0, m1 = line_moments()
    names = ["a", "b"]
    if case == "shape":
        m1 = np.eye(3)
    elif case == "nan":
        m1 = m1.copy()
        m1[0, 0] = np.nan
    elif case == "asym":
        m1 = m1.copy()
        m1[0, 1] *= 1 + 1e-15
    elif case == "pos_m0":
        m0 = -m0
    elif case == "neg_m1ii":
        m1 = m1.copy()
        m1[1, 1] = -FF
    elif case == "dup":
        names = ["a", "a"]
    with pytest.raises(ld.LiaoDaiError, match=pattern):
        ld.synthesize(m0, m1, names, "X")


def random_mesh(seed=7, n=30, nports=5):
    """A connected RC mesh: a random tree plus 15 chords, 0.1-2 fF on every node."""
    rng = np.random.default_rng(seed)
    edges = [(k, int(rng.integers(0, k)), rng.uniform(5, 50)) for k in range(1, n)]
    for _ in range(15):
        a, b = rng.choice(n, 2, replace=False)
        edges.append((int(a), int(b), rng.uniform(5, 50)))
    caps = [(k, -1, rng.uniform(0.1, 2) * FF) for k in range(n)]
    ports = [int(x) for x in rng.choice(n, nports, replace=False)]
    G, Cm = mna.stamp(n, np.array(edges, float), np.array(caps, float))
    return G, Cm, ports


def check_exact(model, mo, m1_too):
    back = lds.model_moments(model)
    assert np.abs(back.m0 - mo.m0).max() <= 1e-12 * np.abs(mo.m0).max()
    assert rel(back.ctot, mo.ctot) <= 1e-12
    if m1_too:
        assert np.abs(back.m1 - mo.m1).max() <= 1e-12 * np.abs(mo.m1).max()
    assert min(e.value for e in model.elements) >= 0


def test_random_mesh_restamp_exact():
    G, Cm, ports = random_mesh()
    names = [f"n{k}" for k in range(G.shape[0])]
    mo = mna.moments(G, Cm, ports, names)
    m = ld.synthesize(mo.m0, mo.m1, [names[p] for p in ports], "M")
    check_exact(m, mo, m1_too=not m.clamped)
    r = part.reduce_net(G, Cm, ports, names, "M")
    assert not r.clamped
    check_exact(r, mo, m1_too=True)


ODD_NAMES = ["PAD", "DM[0].n3", "a_277_27495#", "PAD.t12"]


def test_subckt_round_trip():
    G, Cm, ports = random_mesh(seed=3, n=12, nports=4)
    names = ODD_NAMES + [f"a_{k}_1#" for k in range(8)]
    mo = mna.moments(G, Cm, ports, names)
    m = ld.synthesize(mo.m0, mo.m1, [names[p] for p in ports], "PAD")
    assert not set(m.internal) & set(names)
    text = lds.subckt(m, "cell__PAD")
    assert text.startswith("* Liao-Dai model")
    name, back = lds.read_subckt(text)
    assert name == "cell__PAD" and back.ports == m.ports
    assert [(e.kind, e.a, e.b, e.value) for e in back.elements] == \
        [(e.kind, e.a, e.b, e.value) for e in m.elements]
    assert np.array_equal(lds.model_moments(back).m0, lds.model_moments(m).m0)


def test_subckt_wraps_long_port_list():
    ports = [f"PAD_A_NOESD_H.t{k}" for k in range(40)]
    m = ld.synthesize(np.zeros((40, 40)), np.diag(np.arange(1, 41) * FF), ports, "P")
    text = lds.subckt(m, "x")
    assert max(len(s) for s in text.splitlines()[1:]) <= 100
    assert lds.read_subckt(text)[1].ports == ports


def test_centre_name_clash_fails():
    m0, m1 = line_moments()
    with pytest.raises(ld.LiaoDaiError, match="X#t1 clashes"):
        ld.synthesize(m0, m1, ["a", "X#t1"], "X")


@pytest.mark.parametrize("text, pattern", [
    ("R1 a b 1\n", "no .subckt"),
    (".subckt x a b\nR1 a b 1\n", "no .ends"),
    (".subckt x a b\nR1 a b 1k\n.ends\n", "line 2: value"),
    (".subckt x a b\nR1 a b -1\n.ends\n", "line 2: value"),
    (".subckt x a b\nL1 a b 1\n.ends\n", "line 2: not an R or C"),
])
def test_read_subckt_garbled(text, pattern):
    with pytest.raises(ld.LiaoDaiError, match=pattern):
        lds.read_subckt(text)


# ----------------------------------------------------------------- reduce_net

def chain_through_port():
    """a -n1- k -n2- b, ports a, k, b; all capacitance at n1 and n2 (next to k): Ckk < 0."""
    res = np.array([[0, 3, 10.0], [3, 1, 10.0], [1, 4, 10.0], [4, 2, 10.0]])
    cap = np.array([[3, -1, 50 * FF], [4, -1, 50 * FF]])
    G, Cm = mna.stamp(5, res, cap)
    return G, Cm, [0, 1, 2], ["a", "k", "b", "n1", "n2"]


def test_reduce_net_promotes_children_of_port_when_paths_split_at_it():
    G, Cm, ports, names = chain_through_port()
    mo = mna.moments(G, Cm, ports, names)
    assert ld.branch_plan(mo.m0, mo.m1, ["a", "k", "b"]).cii[1] < 0
    r = part.reduce_net(G, Cm, ports, names, "ch")
    assert sorted(r.promoted) == ["n1", "n2"] and r.rounds == 1 and not r.clamped
    check_exact(r, mo, m1_too=True)
    c0 = part.reduce_net(G, Cm, ports, names, "ch", max_rounds=0)
    assert c0.clamped and c0.worst_deficit[0] == "k"
    check_exact(c0, mo, m1_too=False)


def test_reduce_net_floating_cap_across_parts():
    # star (centre 3) plus a floating capacitor between far ports 1 and 2
    res = np.array([[0, 3, 100.0], [3, 1, 1000.0], [3, 2, 1000.0]])
    cap = np.array([[3, -1, 200 * FF], [1, 2, 30 * FF], [1, -1, 1 * FF]])
    G, Cm = mna.stamp(4, res, cap)
    names = ["d", "f1", "f2", "x"]
    mo = mna.moments(G, Cm, [0, 1, 2], names)
    r = part.reduce_net(G, Cm, [0, 1, 2], names, "s")
    assert not r.clamped and r.promoted == ["x"]
    check_exact(r, mo, m1_too=True)


def test_merge_deficits_keeps_greatest_both_orders():
    for first, second in (({"x": 1.0}, {"x": 3.0, "y": 2.0}), ({"x": 3.0, "y": 2.0}, {"x": 1.0})):
        assert part.merge_deficits(dict(first), second) == {"x": 3.0, "y": 2.0}


def test_reduce_net_one_port_net_and_dangling_arm():
    # one terminal on an RC tree of unequal resistors: M1 = total C, M0 = 0 exactly
    res = np.array([[0, 1, 13.7], [1, 2, 71.3], [1, 3, 29.1], [3, 4, 3.3]])
    cap = np.c_[np.arange(5), -np.ones(5), np.arange(1, 6) * FF]
    G, Cm = mna.stamp(5, res, cap)
    r = part.reduce_net(G, Cm, [0], list("abcde"), "one")
    assert [(e.kind, e.a, e.b) for e in r.elements] == [("C", "a", "0")]
    assert rel(r.elements[0].value, 15 * FF) <= 1e-15
    # the star with a third, port-less arm of two nodes off the centre: after the split
    # the arm is a one-port part of the centre
    res = np.array([[0, 3, 100.0], [3, 1, 1000.0], [3, 2, 1000.0], [3, 4, 37.0], [4, 5, 53.0]])
    cap = np.array([[3, -1, 200 * FF], [4, -1, 7 * FF], [5, -1, 11 * FF]])
    G, Cm = mna.stamp(6, res, cap)
    names = ["d", "f1", "f2", "x", "s1", "s2"]
    mo = mna.moments(G, Cm, [0, 1, 2], names)
    r = part.reduce_net(G, Cm, [0, 1, 2], names, "s")
    assert not r.clamped and r.promoted == ["x"]
    check_exact(r, mo, m1_too=True)


@pytest.mark.parametrize("case, pattern", [
    ("island", "n3 has no resistive path"),
    ("names", "do not match"),
    ("dup", "listed twice"),
    ("neg_r", "negative resistor"),
    ("gnd_r", "resistor to ground"),
])
def test_reduce_net_garbled(case, pattern):
    G, Cm, ports = random_mesh(n=10, nports=3)
    names = [f"n{k}" for k in range(10)]
    if case == "island":
        res = np.array([[0, 1, 10.0], [1, 2, 10.0], [3, 4, 10.0]])   # 3-4 float
        G, Cm = mna.stamp(5, res, np.array([[4, -1, FF]]))
        ports, names = [0, 2], names[:5]
    elif case == "names":
        names = names[:-1]
    elif case == "dup":
        ports = [ports[0], ports[0]]
    elif case == "neg_r":
        G = G.tolil()
        G[0, 1] = G[1, 0] = abs(G[0, 1]) + 1.0
        G = G.tocsr()
    elif case == "gnd_r":
        G = G.tolil()
        G[0, 0] += 1e-3
        G = G.tocsr()
    with pytest.raises(ld.LiaoDaiError, match=pattern):
        part.reduce_net(G, Cm, ports, names, "bad")


# ----------------------------------------------------------------- parts and floating C

def split_chain():
    """a -x- p -y- b (10 ohm each), p promoted, 1 fF at x and y; C_xy 2 fF floats across p."""
    res = np.array([[0, 1, 10.0], [1, 2, 10.0], [2, 3, 10.0], [3, 4, 10.0]])
    cap = np.array([[1, -1, FF], [3, -1, FF], [1, 3, 2 * FF]])
    G, Cm = mna.stamp(5, res, cap)
    names = ["a", "x", "p", "y", "b"]
    promoted = np.zeros(5, bool)
    promoted[2] = True
    return part._read_net(G, Cm, names), np.array([0, 4]), promoted


def test_partition_takes_out_a_capacitor_that_joins_two_parts():
    """Split at p, the parts {a, x, p} and {p, y, b} are joined by C_xy alone. It must not
    join them into one part (port p's M0 row there would be round-off only): its internal
    ends x and y are returned to promote, and then it is a part of its own."""
    net, ports, promoted = split_chain()
    parts, needs = part._partition(net, ports, promoted, np.zeros(1, bool))
    assert np.flatnonzero(needs).tolist() == [1, 3]
    promoted[[1, 3]] = True
    parts, needs = part._partition(net, ports, promoted, np.zeros(1, bool))
    assert not needs.any()
    (alone,) = [p for p in parts if p.flo.size]
    assert alone.nodes.tolist() == [1, 3] and alone.res.size == 0
    assert sum(p.flo.size for p in parts) == 1


def test_partition_keeps_a_capacitor_within_its_part():
    net, ports, promoted = split_chain()
    promoted[:] = False
    parts, needs = part._partition(net, ports, promoted, np.zeros(1, bool))
    assert len(parts) == 1 and parts[0].flo.tolist() == [0] and not needs.any()


def test_partition_takes_out_a_marked_capacitor_between_two_ports():
    """Marked to stand alone, C_xy leaves its part although both ends are in it; its
    ends, not yet ports, are returned to promote."""
    net, ports, promoted = split_chain()
    promoted[:] = False
    parts, needs = part._partition(net, ports, promoted, np.ones(1, bool))
    assert np.flatnonzero(needs).tolist() == [1, 3]



def test_no_port_fails():
    with pytest.raises(ld.LiaoDaiError, match="no port"):
        ld.synthesize(np.zeros((0, 0)), np.zeros((0, 0)), [], "X")

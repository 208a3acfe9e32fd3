import math

import numpy as np
import pytest

from ucpad import liaodai, mna, partition
from ucpad.figures import rel_m0_err, rel_row_err
from ucpad.ldspice import model_moments
from ucpad.liaodai import Element, LDModel
from ucpad.partitioners import PartitionError, contract, mincut

LIMIT = 1e-6      # the m0 and m1 rows of the specification

# EQUATION 5.13 BY HAND

# t0 - m - s, and s - t1, s - t2: terminals t0, t1, t2; m has two elements, s three.
#   {t0, m} with {m, s}: m goes inside, N = 2 + 2 - 1 - 1 = 2, ratio (4 + 4) / 4 = 2
#   {m, s} with {s, t1}: s stays shared, N = 3, ratio 8 / 9
# After the first join, {t0, s} with {s, t1}: N = 3, ratio 8 / 9 again; then the part
# {t0, t1, s} with {s, t2}: s goes inside, N = 3 + 2 - 1 - 1 = 3, ratio 13 / 9.
NODES = ["t0", "m", "s", "t1", "t2"]
EA = [0, 1, 2, 2]
EB = [1, 2, 3, 4]
TERMINALS = [0, 3, 4]
EPS = 1e-9


def cut_names(beta):
    return [NODES[k] for k in np.flatnonzero(contract(5, EA, EB, TERMINALS, beta))]


@pytest.mark.parametrize("beta, cut", [
    (2 * (1 + EPS), ["m", "s"]),          # no pair passes
    (2 * (1 - EPS), ["s"]),               # only t0-m-s joins
    (8 / 9 * (1 + EPS), ["s"]),
    (8 / 9 * (1 - EPS), []),              # the star joins too, then the last arm at 13/9
])
def test_equation_5_13_by_hand(beta, cut):
    assert cut_names(beta) == cut


def test_parallel_elements_join_below_two():
    # two resistors between terminals a and b: N = 2 each and joined, ratio 2
    assert contract(2, [0, 0], [1, 1], [0, 1], 2 * (1 - EPS)).tolist() == [False, False]
    assert contract(2, [0, 0], [1, 1], [0, 1], 2 * (1 + EPS)).tolist() == [True, True]


@pytest.mark.parametrize("beta", [0, -1, math.nan, math.inf, "1"])
def test_contracting_factor_must_be_a_positive_number(beta):
    with pytest.raises(PartitionError, match="contracting factor"):
        contract(5, EA, EB, TERMINALS, beta)


@pytest.mark.parametrize("ea, eb, terminals, words", [
    ([0, 1], [1, 5], [0], "outside"),
    ([0, 1], [1], [0], "shapes"),
    ([0, 1], [1, 2], [7], "outside"),
    ([0, 1], [1, 1], [0], "both ends"),
])
def test_garbled_graph_fails(ea, eb, terminals, words):
    with pytest.raises(PartitionError, match=words):
        contract(5, ea, eb, terminals, 1.0)
    with pytest.raises(PartitionError, match=words):
        mincut(5, ea, eb, terminals, 2)


# MIN-CUT

def grid(rows, cols):
    """Node graph of a rows x cols grid, row by row."""
    ea, eb = [], []
    for r in range(rows):
        for c in range(cols):
            k = r * cols + c
            if c + 1 < cols:
                ea.append(k)
                eb.append(k + 1)
            if r + 1 < rows:
                ea.append(k)
                eb.append(k + cols)
    return rows * cols, np.array(ea), np.array(eb)


def test_mincut_halves_a_strip_across_its_width():
    # a 2 x 20 strip in two parts of 20 nodes: the fewest cut edges is one rung pair
    n, ea, eb = grid(2, 20)
    cut = mincut(n, ea, eb, [0], 20)
    assert cut.sum() == 2
    cols = sorted(k % 20 for k in np.flatnonzero(cut))
    assert cols[0] == cols[1]
    assert np.array_equal(cut, mincut(n, ea, eb, [0], 20))


def test_mincut_of_one_part_cuts_nothing():
    n, ea, eb = grid(3, 3)
    assert not mincut(n, ea, eb, [0], 9).any()
    assert mincut(n, ea, eb, [0], 8).any()


@pytest.mark.parametrize("size", [0, -4, 2.5, None])
def test_part_size_must_be_a_whole_number(size):
    n, ea, eb = grid(2, 2)
    with pytest.raises(PartitionError, match="part size"):
        mincut(n, ea, eb, [0], size)


# PARTS THAT ADD UP

def mesh_net(rows=4, cols=6):
    """A resistor mesh with unequal values, 1 fF to 6 fF a node, terminals at three
    corners and the middle."""
    n, ea, eb = grid(rows, cols)
    rng = np.random.default_rng(7)
    res = np.column_stack([ea, eb, rng.uniform(0.5, 50.0, len(ea))])
    cap = np.column_stack([np.arange(n), -np.ones(n), rng.uniform(1e-15, 6e-15, n)])
    G, C = mna.stamp(n, res, cap)
    ports = [0, cols - 1, n - 1, (rows // 2) * cols + cols // 2]
    names = [f"n{k}" for k in range(n)]
    return G, C, ports, names, ea, eb


def errors(ld, G, C, ports, names):
    full = mna.moments(G, C, ports, names=names)
    model = model_moments(ld, [names[p] for p in ports])
    return (rel_m0_err(model.m0, full.m0), rel_row_err(model.m0, full.m0),
            rel_m0_err(model.m1, full.m1))


@pytest.mark.parametrize("start", ["beta_0.5", "beta_0.85", "beta_2", "part_nodes_6"])
def test_every_partition_keeps_m0_and_m1(start):
    G, C, ports, names, ea, eb = mesh_net()
    kind, value = start.rsplit("_", 1)
    cut = (contract(len(names), ea, eb, ports, float(value)) if kind == "beta"
           else mincut(len(names), ea, eb, ports, int(value)))
    ld = partition.reduce_net(G, C, ports, names, "mesh", start=cut)
    assert not ld.clamped
    assert max(errors(ld, G, C, ports, names)) < LIMIT


def test_partition_whose_parts_do_not_add_up_fails_the_m0_rows():
    G, C, ports, names, ea, eb = mesh_net()
    ld = partition.reduce_net(G, C, ports, names, "mesh",
                              start=mincut(len(names), ea, eb, ports, 6))
    assert max(errors(ld, G, C, ports, names)) < LIMIT

    # a boundary node taken inside one part: that part's elements end on a node of its own
    node = ld.promoted[0]
    touching = [k for k, e in enumerate(ld.elements) if node in (e.a, e.b)]
    first = touching[:len(touching) // 2]
    lost = LDModel(ports=ld.ports, internal=ld.internal + [f"{node}#lost"], elements=[
        Element(e.kind, e.name, *(f"{node}#lost" if x == node else x for x in (e.a, e.b)),
                e.value) if k in first else e
        for k, e in enumerate(ld.elements)])
    m0, row, _ = errors(lost, G, C, ports, names)
    assert m0 > LIMIT and row > LIMIT


# PARTS OF EVERY SHAPE

def test_part_with_one_port_is_its_capacitance():
    G, C, ports, names, ea, eb = mesh_net()
    ld = partition.reduce_net(G, C, [ports[0]], names, "one")
    assert [e.kind for e in ld.elements] == ["C"]
    assert ld.elements[0].value == pytest.approx(float(C.sum()), rel=1e-12)


def test_parts_with_no_internal_node_are_the_network_itself():
    G, C, ports, names, ea, eb = mesh_net(3, 3)
    cut = np.ones(len(names), bool)
    ld = partition.reduce_net(G, C, ports, names, "fine", start=cut)
    assert ld.inside == dict(parts=0, full_elements=0, model_elements=0)
    res = sorted(round(e.value, 9) for e in ld.res)
    assert res == sorted(round(-1 / G[a, b], 9) for a, b in zip(ea, eb))
    assert sum(e.value for e in ld.caps) == pytest.approx(float(C.sum()), rel=1e-12)
    assert max(errors(ld, G, C, ports, names)) < 1e-12


def test_part_that_is_the_whole_net_is_the_synthesis_of_its_moments():
    G, C, ports, names, ea, eb = mesh_net(2, 3)
    mom = mna.moments(G, C, ports, names=names)
    plan = liaodai.branch_plan(mom.m0, mom.m1, [names[p] for p in ports])
    if np.any(plan.cii < 0):
        pytest.fail("the whole-net case needs a net whose every Cii >= 0")
    whole = partition.reduce_net(G, C, ports, names, "w", start=np.zeros(len(names), bool))
    alone = liaodai.synthesize(mom.m0, mom.m1, [names[p] for p in ports], "w#p0")
    assert whole.parts == 1 and whole.promoted == []
    assert [(e.kind, e.a, e.b) for e in whole.elements] == [
        (e.kind, e.a, e.b) for e in alone.elements]
    assert [e.value for e in whole.elements] == pytest.approx(
        [e.value for e in alone.elements], rel=1e-12)


def test_first_cut_must_be_a_node_mask():
    G, C, ports, names, ea, eb = mesh_net(2, 3)
    with pytest.raises(liaodai.LiaoDaiError, match="not a mask"):
        partition.reduce_net(G, C, ports, names, "bad", start=np.ones(5, bool))
    with pytest.raises(liaodai.LiaoDaiError, match="not a mask"):
        partition.reduce_net(G, C, ports, names, "bad", start=np.ones(6, int))

import json

import numpy as np
import pytest

from ucpad import mna, partition, record
from ucpad.builddir import reduce_dir
from ucpad.figures import clamped_nets
from ucpad.ldspice import model_moments
from ucpad.liaodai import LiaoDaiError
from ucpad.portnet import PortNet
from ucpad import reduce as reduce_mod
from ucpad.reduce import reduce_net

CELL = "sky130_fd_io__top_gpiov2"

# A 2 x 20 ladder (1 ohm rails, 10 ohm rungs, 1 fF a node), pin at one end of the top
# rail, gates at both far ends. Its split promotes about a rung a round and ends without
# the clamp after exactly ROUNDS rounds.
SECTIONS, ROUNDS = 20, 7


def ladder_net(name="t0") -> PortNet:
    top = [f"t{k}" for k in range(SECTIONS + 1)]
    bottom = [f"b{k}" for k in range(SECTIONS + 1)]
    nodes = top + bottom
    index = {n: k for k, n in enumerate(nodes)}
    res = [(index[a], index[b], 1.0) for rail in (top, bottom) for a, b in zip(rail, rail[1:])]
    res += [(index[a], index[b], 10.0) for a, b in zip(top, bottom)]
    cap = [(k, -1, 1e-15) for k in range(len(nodes))]
    return PortNet(cell=CELL, name=name, pins=[name], nodes=nodes,
                   ports=[index["t0"], index[f"t{SECTIONS}"], index[f"b{SECTIONS}"]],
                   res=np.array(res, float), cap=np.array(cap, float))


def test_ladder_needs_exactly_its_rounds():
    net = ladder_net()
    G, C = net.matrices()
    enough = partition.reduce_net(G, C, net.ports, net.nodes, "lad", max_rounds=ROUNDS)
    short = partition.reduce_net(G, C, net.ports, net.nodes, "lad", max_rounds=ROUNDS - 1)
    assert (enough.rounds, enough.clamped) == (ROUNDS, False)
    assert (short.rounds, short.clamped) == (ROUNDS - 1, True)
    assert short.worst_deficit[1] > 0


@pytest.mark.parametrize("cap, refused", [(ROUNDS - 1, 1), (ROUNDS, 0)])
def test_clamped_candidate_is_refused_and_no_net_counts_clamped(tmp_path, monkeypatch, cap,
                                                               refused):
    """The reduction's own cap, one round short and just enough: the whole-net candidate
    (beta = 0.5) is refused when its split ends in the clamp, the finer ones stand, and
    figures.clamped_nets reads 0 from the report either way."""
    monkeypatch.setattr(partition, "MAX_ROUNDS", cap)
    nets = [ladder_net("t0"), ladder_net("b0")]
    rows = [reduce_net(net)["row"] for net in nets]
    for row in rows:
        assert [r["tag"] for r in row["refused"]] == ["beta_0.5"] * refused
        assert ("beta_0.5" in [r["tag"] for r in row["ladder"]]) == (not refused)
        assert all(r["reason"].startswith("clamped") for r in row["refused"])
    folder = reduce_dir(tmp_path, CELL)
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(dict(
        cell=CELL, nets=rows, seconds=1.0, workers=1, betas=[0.5], part_sizes=[],
        record=record.stamp(tmp_path, "reduce by a test", [], folder, []))))
    assert clamped_nets(tmp_path, CELL, nets) == 0


def test_net_whose_every_candidate_is_clamped_fails(monkeypatch):
    monkeypatch.setattr(partition, "MAX_ROUNDS", ROUNDS - 1)
    monkeypatch.setattr(reduce_mod, "BETAS", (0.5,))
    monkeypatch.setattr(reduce_mod, "PART_SIZES", ())
    with pytest.raises(reduce_mod.ReduceError, match="every candidate partition ends in "
                                                     "the clamp rule.*beta_0.5 clamped"):
        reduce_net(ladder_net())


def test_no_port_fails():
    net = ladder_net()
    G, C = net.matrices()
    with pytest.raises(LiaoDaiError, match="no port"):
        partition.reduce_net(G, C, [], net.nodes, "lad")


def test_island_fails_naming_a_node_of_it():
    G, C = mna.stamp(5, [[0, 1, 10.0], [1, 2, 10.0], [3, 4, 10.0]], [[4, -1, 1e-15]])
    with pytest.raises(LiaoDaiError, match="net isl: n3 has no resistive path"):
        partition.reduce_net(G, C, [0, 2], [f"n{k}" for k in range(5)], "isl")


def test_weak_link_net_reduces_exactly():
    """Two pins joined by 10 Mohm each to a trunk of 200 x 1 mohm, 1 fF a trunk node."""
    nodes = ["p1", "p2"] + [f"t{k}" for k in range(201)]
    res = [[0, 2, 10e6], [202, 1, 10e6]] + [[k, k + 1, 1e-3] for k in range(2, 202)]
    cap = [[k, -1, 1e-15] for k in range(2, 203)]
    net = PortNet(cell=CELL, name="p1", pins=["p1", "p2"], nodes=nodes, ports=[0, 1],
                  res=np.array(res), cap=np.array(cap))
    row = reduce_net(net)["row"]
    assert row["m0_row_residual"] <= mna.ROW_RESIDUAL_LIMIT and not row["clamped"]
    G, C = net.matrices()
    model = partition.reduce_net(G, C, net.ports, net.nodes, "weak")
    full, back = mna.moments(G, C, net.ports), model_moments(model)
    total = 2 * 10e6 + 200 * 1e-3
    assert np.allclose(back.m0, np.array([[1, -1], [-1, 1]]) / total, rtol=1e-12, atol=0)
    assert np.allclose(back.m1, full.m1, rtol=1e-12, atol=0)


def test_moments_of_the_whole_net_are_taken_for_the_part_that_is_the_whole_net(monkeypatch):
    """Round 0 holds the whole net as one part; given the net's own moments, reduce_net
    eliminates that part no more and writes the same model."""
    net = ladder_net()
    G, C = net.matrices()
    whole = mna.moments(G, C, net.ports, names=net.nodes)
    calls = []
    moments = mna.moments

    def counted(G, *args, **kwargs):
        calls.append(G.shape[0])
        return moments(G, *args, **kwargs)

    monkeypatch.setattr(mna, "moments", counted)
    alone = partition.reduce_net(G, C, net.ports, net.nodes, "lad")
    first = list(calls)
    calls.clear()
    given = partition.reduce_net(G, C, net.ports, net.nodes, "lad", whole=whole)
    assert first.count(len(net.nodes)) == 1 and calls.count(len(net.nodes)) == 0
    assert len(calls) == len(first) - 1
    assert [(e.kind, e.a, e.b) for e in given.elements] == \
        [(e.kind, e.a, e.b) for e in alone.elements]
    assert np.allclose([e.value for e in given.elements], [e.value for e in alone.elements],
                       rtol=1e-12, atol=0)


@pytest.mark.parametrize("flip", [False, True])
def test_ladder_runs_from_the_smallest_model_whatever_the_order_of_settings(monkeypatch, flip):
    """On the 2 x 20 ladder the cuts give models of unequal size; the ladder is sorted by
    elements, then nodes, and its first is the default, in either order of the settings."""
    if flip:
        monkeypatch.setattr(reduce_mod, "BETAS", tuple(reversed(reduce_mod.BETAS)))
        monkeypatch.setattr(reduce_mod, "PART_SIZES", tuple(reversed(reduce_mod.PART_SIZES)))
    row = reduce_net(ladder_net())["row"]
    sizes = [(c["r"] + c["c"], c["nodes"]) for c in row["ladder"]]
    assert sizes == sorted(sizes) and len(set(sizes)) > 1
    assert row["default"] == row["ladder"][0]["tag"]
    assert (row["model"]["r"], row["model"]["c"]) == (row["ladder"][0]["r"], row["ladder"][0]["c"])


def test_default_is_the_same_in_either_order_of_settings(monkeypatch):
    first = reduce_net(ladder_net())["row"]["ladder"][0]
    monkeypatch.setattr(reduce_mod, "BETAS", tuple(reversed(reduce_mod.BETAS)))
    monkeypatch.setattr(reduce_mod, "PART_SIZES", tuple(reversed(reduce_mod.PART_SIZES)))
    flipped = reduce_net(ladder_net())["row"]["ladder"][0]
    assert (flipped["r"], flipped["c"], flipped["nodes"]) == (first["r"], first["c"], first["nodes"])
    assert {first["tag"], *first["same"]} == {flipped["tag"], *flipped["same"]}

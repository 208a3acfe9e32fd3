from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import scipy.sparse as sp
import scipy.sparse.csgraph as csg

from . import liaodai, mna
from .liaodai import Element, LDModel, LiaoDaiError
from .pick import greatest

#: Rounds of node promotion in ``reduce_net`` before the clamp rule applies, by count.
#: Measured on the pads: the reset pad's PAD net (115 terminals, 11,036 R) needs 9 rounds
#: and the GPIO's PAD net 8; 16 leaves room for meshed trunks, which promote a rung a round.
MAX_ROUNDS = 16

#: Parts with at most this many nodes are handed to mna.moments as dense arrays (numpy
#: solve); larger parts as CSR (sparse LU). Same equations either way.
DENSE_NODES = 64

# NET AND PARTS

@dataclass
class _Net:
    """Edges of a port net read from G, C (n, n): resistor edges (ra, rb, g) with g the
    summed conductance, floating capacitors (fa, fb, cf), grounded C per node cg (n,)."""

    n: int
    ra: np.ndarray
    rb: np.ndarray
    g: np.ndarray
    fa: np.ndarray
    fb: np.ndarray
    cf: np.ndarray
    cg: np.ndarray


def _read_net(G, C, names) -> _Net:
    G = sp.csr_matrix(G)
    C = sp.csr_matrix(C)
    n = G.shape[0]
    if G.shape != (n, n) or C.shape != (n, n) or len(names) != n:
        raise LiaoDaiError(f"G {G.shape}, C {C.shape} and {len(names)} names do not match")
    gu = sp.triu(G, 1).tocoo()
    gu.eliminate_zeros()
    if np.any(gu.data > 0):
        k = int(np.argmax(gu.data > 0))
        raise LiaoDaiError(f"G has a positive off-diagonal at ({names[gu.row[k]]}, "
                           f"{names[gu.col[k]]}): a negative resistor")
    gsum = np.asarray(G.sum(axis=1)).ravel()
    if np.any(np.abs(gsum) > 1e-12 * np.abs(G.diagonal())):
        k = int(np.argmax(np.abs(gsum) > 1e-12 * np.abs(G.diagonal())))
        raise LiaoDaiError(f"node {names[k]} has a resistor to ground: reduce_net takes "
                           f"port nets only (no supply resistor)")
    cu = sp.triu(C, 1).tocoo()
    cu.eliminate_zeros()
    if np.any(cu.data > 0):
        k = int(np.argmax(cu.data > 0))
        raise LiaoDaiError(f"C has a positive off-diagonal at ({names[cu.row[k]]}, "
                           f"{names[cu.col[k]]}): a negative floating capacitor")
    cg = np.asarray(C.sum(axis=1)).ravel()
    tiny = np.abs(cg) <= 1e-12 * np.abs(C.diagonal())
    cg[tiny & (cg < 0)] = 0.0
    if np.any(cg < 0):
        k = int(np.argmax(cg < 0))
        raise LiaoDaiError(f"node {names[k]} has a negative grounded capacitance")
    return _Net(n, gu.row.astype(int), gu.col.astype(int), -gu.data, cu.row.astype(int),
                cu.col.astype(int), -cu.data, cg)


@dataclass
class _Part:
    """One part: its nodes (global, sorted), which of them are ports (global, in port
    order) and its element index arrays into the net's edge arrays."""

    nodes: np.ndarray
    ports: np.ndarray
    res: np.ndarray
    flo: np.ndarray
    gnd: np.ndarray


def _partition(net: _Net, ports: np.ndarray, promoted: np.ndarray,
               alone: np.ndarray) -> tuple[list[_Part], np.ndarray]:
    """Parts of the net split at the promoted nodes, and the nodes still to promote.

    A part is a connected component of the resistor graph with the promoted nodes
    removed, plus the promoted nodes it touches by a resistor; its ports are the net's
    ports in it, then those promoted nodes. Resistors between two promoted nodes form a
    part of their own (one per pair).

    A floating capacitor stays in the part that holds both its ends. Otherwise, or when
    ``alone`` (a flag per floating capacitor) marks it, it is taken out into a part of
    its own with its two ends as ports, shared with the pair part of those ends where
    there is one. Its synthesis is the Pi branch of the capacitor alone (M0 = 0), so the
    joined model stays exact. Such an end that is neither a port of the net nor promoted
    must become a boundary node: it is returned in ``needs`` (bool, per node) and the
    caller promotes it and partitions again. Parts are never joined by a floating
    capacitor alone, which would leave a port whose M0 row is round-off only.

    A grounded capacitor of a promoted node belongs to the first part that touches the
    node (or to a one-port part of its own). A terminal may be promoted too: the net is
    then also cut there, and it stays a port of every part that touches it. Cost:
    O(n + edges) plus sorting.
    """
    n = net.n
    is_port = np.zeros(n, bool)
    is_port[ports] = True
    ra, rb, fa, fb = net.ra, net.rb, net.fa, net.fb
    uu = ~promoted[ra] & ~promoted[rb]
    A = sp.coo_matrix((np.ones(int(uu.sum())), (ra[uu], rb[uu])), shape=(n, n))
    _, lab = csg.connected_components(A, directed=False)

    # components of non-promoted nodes first, by lowest node
    comp_ids, comp_of = np.unique(lab[~promoted], return_inverse=True)
    part_of_node = np.full(n, -1)
    part_of_node[np.flatnonzero(~promoted)] = comp_of
    ncomp = len(comp_ids)

    # resistors
    pr = np.where(~promoted[ra], part_of_node[ra], part_of_node[rb])
    both_r = promoted[ra] & promoted[rb]

    # floating capacitors: kept where one part holds both ends
    pa, pb = part_of_node[fa], part_of_node[fb]
    pf = np.where(pa >= 0, pa, pb)
    touch = np.unique(np.concatenate([ra[~uu & ~both_r] * (ncomp + 1) + pr[~uu & ~both_r],
                                      rb[~uu & ~both_r] * (ncomp + 1) + pr[~uu & ~both_r]]))
    one_a = promoted[fa] & ~promoted[fb]
    one_b = ~promoted[fa] & promoted[fb]
    held = (pa >= 0) & (pa == pb)
    held |= one_a & np.isin(fa * (ncomp + 1) + pb, touch)
    held |= one_b & np.isin(fb * (ncomp + 1) + pa, touch)
    both_f = promoted[fa] & promoted[fb]
    taken = (~held & ~both_f) | alone
    ends = np.concatenate([fa[taken], fb[taken]])
    needs = np.zeros(n, bool)
    needs[ends[~is_port[ends] & ~promoted[ends]]] = True

    # pair parts: resistors between promoted nodes, and the capacitors taken out
    pf[both_f | taken] = -1
    key = np.concatenate([ra[both_r] * n + rb[both_r], fa[both_f | taken] * n + fb[both_f | taken]])
    pairs, pair = np.unique(key, return_inverse=True)
    nr = int(both_r.sum())
    pr[both_r] = ncomp + pair[:nr]
    pf[both_f | taken] = ncomp + pair[nr:]
    nparts = ncomp + len(pairs)
    pe = np.concatenate([pr, pf])
    ea = np.concatenate([ra, fa])
    eb = np.concatenate([rb, fb])

    # grounded capacitors of promoted nodes: first part touching the node
    first = np.full(n, np.iinfo(np.int64).max)
    np.minimum.at(first, ea, pe)
    np.minimum.at(first, eb, pe)
    gnodes = np.flatnonzero(net.cg > 0)
    pg = part_of_node[gnodes].copy()
    pm = promoted[gnodes]
    pg[pm] = first[gnodes[pm]]
    lone = pm & (pg == np.iinfo(np.int64).max)
    if np.any(lone):
        pg[lone] = nparts + np.arange(int(lone.sum()))
        nparts += int(lone.sum())
    nres = len(ra)

    # element indices by part
    e_order = np.argsort(pe, kind="stable")
    e_cut = np.searchsorted(pe[e_order], np.arange(nparts + 1))
    g_order = np.argsort(pg, kind="stable")
    g_cut = np.searchsorted(pg[g_order], np.arange(nparts + 1))
    n_order = np.argsort(part_of_node, kind="stable")
    n_sorted = part_of_node[n_order]
    n_cut = np.searchsorted(n_sorted, np.arange(nparts + 1))
    port_rank = np.full(n, -1)
    port_rank[ports] = np.arange(len(ports))
    parts = []
    for k in range(nparts):
        el = e_order[e_cut[k]:e_cut[k + 1]]
        gl = gnodes[g_order[g_cut[k]:g_cut[k + 1]]]
        own = n_order[n_cut[k]:n_cut[k + 1]] if k < ncomp else np.zeros(0, int)
        nodes = np.unique(np.concatenate([own, ea[el], eb[el], gl]))
        net_ports = nodes[port_rank[nodes] >= 0]
        net_ports = net_ports[np.argsort(port_rank[net_ports])]
        bnd = nodes[promoted[nodes] & ~is_port[nodes]]
        parts.append(_Part(nodes=nodes, ports=np.concatenate([net_ports, bnd]),
                           res=el[el < nres], flo=el[el >= nres] - nres, gnd=gl))
    return parts, needs


def _part_matrices(net: _Net, part: _Part):
    """Local (G, C, port indices) of a part, nodes in ``part.nodes`` order: dense (m, m)
    arrays up to DENSE_NODES nodes, CSR above."""
    m = len(part.nodes)
    la = np.searchsorted(part.nodes, net.ra[part.res])
    lb = np.searchsorted(part.nodes, net.rb[part.res])
    g = net.g[part.res]
    fa = np.searchsorted(part.nodes, net.fa[part.flo])
    fb = np.searchsorted(part.nodes, net.fb[part.flo])
    cf = net.cf[part.flo]
    gl = np.searchsorted(part.nodes, part.gnd)
    cg = net.cg[part.gnd]
    gr = np.concatenate([la, lb, la, lb])
    gc = np.concatenate([la, lb, lb, la])
    gv = np.concatenate([g, g, -g, -g])
    cr = np.concatenate([fa, fb, fa, fb, gl])
    cc = np.concatenate([fa, fb, fb, fa, gl])
    cv = np.concatenate([cf, cf, -cf, -cf, cg])
    lp = np.searchsorted(part.nodes, part.ports)
    if m <= DENSE_NODES:
        G = np.zeros((m, m))
        C = np.zeros((m, m))
        np.add.at(G, (gr, gc), gv)
        np.add.at(C, (cr, cc), cv)
        return G, C, lp
    G = sp.coo_matrix((gv, (gr, gc)), shape=(m, m)).tocsr()
    C = sp.coo_matrix((cv, (cr, cc)), shape=(m, m)).tocsr()
    return G, C, lp


def _part_moments(Gl, Cl, lp, node_names):
    """M0, M1 (N, N) of one part by mna.moments, M0 cleaned by its residual rule.

    Gl, Cl: (m, m) local matrices (dense or CSR, from _part_matrices); lp: (N,) local
    port indices, N >= 1. One port: M0 = [[0]] and M1 = [[1^T C 1]] exactly and with no
    elimination, because every node follows the port at DC (K = -1).
    """
    if len(lp) == 1:
        return np.zeros((1, 1)), np.array([[float(Cl.sum())]])

    # every node a port: nothing to eliminate
    if len(lp) == Gl.shape[0]:
        Gd = Gl.toarray() if sp.issparse(Gl) else np.asarray(Gl)
        Cd = Cl.toarray() if sp.issparse(Cl) else np.asarray(Cl)
        return Gd[np.ix_(lp, lp)].copy(), Cd[np.ix_(lp, lp)].copy()
    mo = mna.moments(Gl, Cl, lp, names=node_names)
    return mo.m0, mo.m1


def _promotions(part: _Part, G, lports, neg_local) -> np.ndarray:
    """Nodes to promote in a part whose port ``lports[neg_local]`` has Cii < 0 (global
    node indices).

    Rule: the shortest-path tree (resistance as length, scipy dijkstra) from the negative
    port p to the part's other ports, paths never passing through another port; its
    branch nodes (internal nodes with two or more children on the union of those paths)
    are promoted. Where the paths part only at p itself, p's children on that tree (the
    first node of each path) are promoted. Cost O(E log V) per negative port.
    """
    m = G.shape[0]
    W = sp.triu(sp.csr_matrix(G), 1).tocoo()
    w = 1.0 / (-W.data)
    src = np.concatenate([W.row, W.col])
    dst = np.concatenate([W.col, W.row])
    ww = np.concatenate([w, w])
    p = int(lports[neg_local])
    is_port = np.zeros(m, bool)
    is_port[lports] = True
    keep = ~is_port[src] | (src == p)
    A = sp.csr_matrix((ww[keep], (src[keep], dst[keep])), shape=(m, m))
    _, pred = csg.dijkstra(A, directed=True, indices=p, return_predecessors=True)
    targets = np.array([q for q in lports if q != p and pred[q] >= 0], dtype=int)
    on = np.zeros(m, bool)
    front = targets
    while front.size:
        on[front] = True
        up = pred[front]
        up = up[(up >= 0) & ~on[up]]
        front = np.unique(up[up != p])
    marked = np.flatnonzero(on)
    children = np.zeros(m, int)
    np.add.at(children, pred[marked], 1)
    branch = np.flatnonzero((children >= 2) & ~is_port)
    if branch.size == 0:
        branch = marked[(pred[marked] == p) & ~is_port[marked]]
    return part.nodes[branch]


def merge_deficits(into: dict, new: dict) -> dict:
    """Merge a part's {port: deficit} into a net's, keeping the greatest per port (a
    promoted node is a port of several parts; a NaN is the greatest). Returns ``into``."""
    for port, d in new.items():
        into[port] = greatest((into[port], d)) if port in into else d
    return into


# SPLIT

def reduce_net(G, C, ports, names, prefix: str, max_rounds: int | None = None,
               whole: mna.Moments | None = None, start=None) -> LDModel:
    """Liao-Dai model of a port net, split at internal branch nodes until every Cii >= 0.

    G, C: (n, n) nodal matrices (mna.stamp). ports: terminal node indices, in port order.
    names: the n node names. prefix: for the names the model adds. max_rounds: the cap on
    split rounds, ``MAX_ROUNDS`` when not given. whole: the net's own moments (mna.moments
    of G, C and ports, cleaned) where the caller has them, taken for the part that is the
    whole net rather than eliminating it again. start: the first cut, a boolean mask over
    the nodes from a partitioner (ucpad.partitioners); None starts from the whole net.

    Round 0 is the net cut at ``start`` (the whole net as one part without it, so a net
    whose every Cii >= 0 gets exactly synthesize's model). While some part has a port with Cii < 0, the nodes chosen by
    the rule of ``_promotions`` become boundary nodes, the net is split at all of them
    (``_partition``) and each part is synthesised from its own M0, M1 (``_part_moments``;
    a part unchanged since the last round keeps its moments). Where that rule finds no
    node, the part's floating capacitors are taken out into parts of their own in the
    next round, and their ends are promoted. Promoted nodes are internal nodes of the
    joined model. The model's ``inside`` counts the parts that hold internal nodes, the
    full network's elements in them and their models' elements; every other part is
    written element for element. Any partition keeps M0 and M1 of the joined model equal
    to the net's:
    the Schur complement of the part models onto the ports depends only on each part's
    M0 and M1. After ``max_rounds`` rounds, or a round that finds nothing new to split,
    the clamp rule applies in each part that still needs it: M0 and Ctot stay exact, M1
    does not, and the model's ``deficits`` name those ports. Graph work per round: one
    connected_components over the net, one dijkstra per negative port of its part.
    """
    if max_rounds is None:
        max_rounds = MAX_ROUNDS
    names = list(names)
    ports = np.asarray(ports, dtype=int)
    if ports.size == 0:
        raise LiaoDaiError(f"net {prefix}: no port")
    if len(set(ports.tolist())) != len(ports):
        raise LiaoDaiError(f"net {prefix}: a port is listed twice")
    net = _read_net(G, C, names)
    try:
        mna.check_islands(G, ports, names)
    except mna.SingularNetError as exc:
        raise LiaoDaiError(f"net {prefix}: {exc}") from exc
    promoted = np.zeros(net.n, bool)
    if start is not None:
        start = np.asarray(start)
        if start.shape != (net.n,) or start.dtype != bool:
            raise LiaoDaiError(f"net {prefix}: the first cut is not a mask over its "
                               f"{net.n} nodes")
        promoted |= start
    alone = np.zeros(len(net.cf), bool)
    rnd = 0
    cache: dict = {}
    while True:
        parts, needs = _partition(net, ports, promoted, alone)
        if needs.any():
            promoted |= needs
            continue
        work = []
        kept = {}
        new = np.zeros(net.n, bool)
        new_alone = np.zeros(len(net.cf), bool)
        for part in parts:
            key = (part.nodes.tobytes(), part.ports.tobytes(), part.res.tobytes(),
                   part.flo.tobytes(), part.gnd.tobytes())
            hit = cache.get(key)
            pnames = [names[x] for x in part.ports]
            if hit is None:
                Gl, Cl, lp = _part_matrices(net, part)
                try:
                    if (whole is not None and len(part.nodes) == net.n
                            and np.array_equal(part.ports, ports)):
                        m0, m1 = whole.m0, whole.m1
                    else:
                        m0, m1 = _part_moments(Gl, Cl, lp, [names[x] for x in part.nodes])
                    plan = liaodai.branch_plan(m0, m1, pnames)
                except FloatingPointError:
                    # kept as it is, so that the stage names the net's extreme element
                    raise
                except (mna.MNAError, LiaoDaiError) as exc:
                    raise LiaoDaiError(f"net {prefix}: {exc}") from exc
                neg = np.flatnonzero(plan.cii < 0)
                hit = (plan, neg, (Gl, lp) if neg.size else None)
            kept[key] = hit
            plan, neg, loc = hit
            work.append((plan, pnames, len(part.nodes) > len(part.ports),
                         len(part.res) + len(part.flo) + len(part.gnd)))
            if rnd < max_rounds:
                for k in neg:
                    nodes = _promotions(part, loc[0], loc[1], k)
                    if nodes.size:
                        new[nodes] = True
                    else:
                        # No internal branch node lies between this port and the others,
                        # so the part's floating capacitors are taken out next round.
                        new_alone[part.flo] = True
        cache = kept
        new &= ~promoted
        new_alone &= ~alone
        if not new.any() and not new_alone.any():
            break
        promoted |= new
        alone |= new_alone
        rnd += 1
    elements: list[Element] = []
    is_port = np.zeros(net.n, bool)
    is_port[ports] = True
    boundary = np.flatnonzero(promoted & ~is_port)
    internal = [names[x] for x in boundary]
    taken = set(names)
    deficits = {}
    nr = nc = 0
    inside = dict(parts=0, full_elements=0, model_elements=0)
    for k, (plan, pnames, has_inside, held) in enumerate(work):
        try:
            sub = liaodai.emit(plan, pnames, f"{prefix}#p{k}")
        except LiaoDaiError as exc:
            raise LiaoDaiError(f"net {prefix}: {exc}") from exc
        for x in sub.internal:
            if x in taken:
                raise LiaoDaiError(f"net {prefix}: new node {x} clashes with a net node")
            taken.add(x)
        internal += sub.internal
        merge_deficits(deficits, sub.deficits)
        if has_inside:
            inside["parts"] += 1
            inside["full_elements"] += held
            inside["model_elements"] += len(sub.elements)
        for e in sub.elements:
            if e.kind == "R":
                nr += 1
                e.name = f"R{nr}"
            else:
                nc += 1
                e.name = f"C{nc}"
            elements.append(e)
    return LDModel(ports=[names[p] for p in ports], internal=internal, elements=elements,
                   deficits=deficits, parts=len(parts), rounds=rnd, inside=inside,
                   promoted=[names[x] for x in boundary])

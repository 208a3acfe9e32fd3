"""Partitions of a port net's resistor graph, given as the nodes the net is cut at.

Two partitioners set where a Liao-Dai model is split (thesis section 5.3 and Publication
VII). Both return a boolean mask over the net's nodes: the boundary nodes, which every part
touching them keeps as a port. partition.reduce_net takes the mask as its first cut and
splits further only where a port capacitance comes out negative.
"""

from __future__ import annotations

import heapq
import math

import numpy as np
import scipy.sparse as sp

from .errors import UcpadError

#: METIS' random seed, fixed so that a net is cut the same way on every run
METIS_SEED = 1


class PartitionError(UcpadError):
    """A partitioner given a graph or a factor it cannot use."""


def _check(n: int, ea, eb, terminals) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    ea = np.asarray(ea, dtype=int)
    eb = np.asarray(eb, dtype=int)
    terminals = np.asarray(terminals, dtype=int)
    if ea.shape != eb.shape or ea.ndim != 1:
        raise PartitionError(f"edge ends of shapes {ea.shape} and {eb.shape}")
    for what, idx in (("edge end", ea), ("edge end", eb), ("terminal", terminals)):
        if idx.size and (idx.min() < 0 or idx.max() >= n):
            raise PartitionError(f"a {what} lies outside the net's {n} nodes")
    if np.any(ea == eb):
        k = int(np.argmax(ea == eb))
        raise PartitionError(f"edge {k} has both ends on node {ea[k]}")
    return ea, eb, terminals


# EDGE CONTRACTION (EQUATION 5.13)

def contract(n: int, ea, eb, terminals, beta: float) -> np.ndarray:
    """Boundary nodes after edge contraction with the contracting factor ``beta``.

    Every element (ends ea[k], eb[k]) starts as a part of its own. A node is a port of a
    part when it is a terminal of the net or another part touches it. Two parts x and y
    that share a node are joined while

        Nx^2 + Ny^2 > beta * Nxy^2                                          (5.13)

    with Nx, Ny their port counts and Nxy the port count of the joined part. The thesis
    writes Nxy = Nx + Ny - 2, which holds when the two share one node that no other part
    touches; on a mesh a shared node often stays a port, so the joined part's own count is
    used. The pair with the greatest ratio (Nx^2 + Ny^2) / Nxy^2 is joined first, ties to
    the lowest part numbers, and the ratios of the joined part's neighbours are
    recomputed. A small beta joins more and ends in larger parts.
    """
    if not (isinstance(beta, (int, float)) and beta > 0 and math.isfinite(beta)):
        raise PartitionError(f"contracting factor beta = {beta!r}: a positive number is needed")
    ea, eb, terminals = _check(n, ea, eb, terminals)
    is_term = np.zeros(n, bool)
    is_term[terminals] = True
    terminal = is_term.tolist()
    node_parts = [set() for _ in range(n)]
    nodes_of = {}
    for k, (a, b) in enumerate(zip(ea.tolist(), eb.tolist())):
        node_parts[a].add(k)
        node_parts[b].add(k)
        nodes_of[k] = {a, b}
    ports = {p: {v for v in s if terminal[v] or len(node_parts[v]) >= 2}
             for p, s in nodes_of.items()}
    stamp = dict.fromkeys(nodes_of, 0)
    heap = []

    def offer(x: int) -> None:
        shared: dict[int, list] = {}
        for v in ports[x]:
            for q in node_parts[v]:
                if q != x:
                    shared.setdefault(q, []).append(v)
        nx = len(ports[x])
        for q, common in shared.items():
            ny = len(ports[q])

            # a shared node that only x and q touch, and that is no terminal, goes inside
            inside = sum(1 for v in common if not terminal[v] and len(node_parts[v]) == 2)
            nxy = nx + ny - len(common) - inside
            gain = math.inf if nxy == 0 else (nx * nx + ny * ny) / (nxy * nxy)
            if gain > beta:
                a, b = (x, q) if x < q else (q, x)
                heapq.heappush(heap, (-gain, a, b, stamp[a], stamp[b]))

    for p in list(nodes_of):
        offer(p)
    while heap:
        _, a, b, sa, sb = heapq.heappop(heap)
        if stamp.get(a) != sa or stamp.get(b) != sb:
            continue

        # join the smaller part into the larger
        x, y = (a, b) if len(nodes_of[a]) >= len(nodes_of[b]) else (b, a)
        common = ports[x] & ports[y]
        for v in nodes_of[y]:
            node_parts[v].discard(y)
            node_parts[v].add(x)
        nodes_of[x] |= nodes_of.pop(y)
        joined = ports[x] | ports.pop(y)
        joined -= {v for v in common if not terminal[v] and len(node_parts[v]) == 1}
        ports[x] = joined
        del stamp[y]
        stamp[x] += 1
        offer(x)
    return np.array([len(s) >= 2 for s in node_parts], dtype=bool)


# MIN-CUT (METIS)

def mincut(n: int, ea, eb, terminals, part_nodes: int) -> np.ndarray:
    """Boundary nodes of a k-way min-cut of the resistor graph, k = ceil(n / part_nodes).

    METIS (pymetis) cuts the node graph into k parts of about ``part_nodes`` nodes with the
    fewest cut edges; of each cut edge the end in the higher-numbered part becomes a
    boundary node. The seed is fixed. With k < 2 nothing is cut.
    """
    import pymetis

    if not (isinstance(part_nodes, int) and part_nodes >= 1):
        raise PartitionError(f"part size {part_nodes!r}: a whole number of nodes >= 1")
    ea, eb, terminals = _check(n, ea, eb, terminals)
    k = min(-(-n // part_nodes), n)
    cut = np.zeros(n, bool)
    if k < 2 or ea.size == 0:
        return cut
    A = sp.coo_matrix((np.ones(ea.size), (ea, eb)), shape=(n, n))
    A = ((A + A.T) > 0).astype(np.int32).tocsr()
    A.sort_indices()
    opts = pymetis.Options(seed=METIS_SEED)
    _, member = pymetis.part_graph(k, pymetis.CSRAdjacency(A.indptr, A.indices), options=opts)
    member = np.asarray(member)
    across = member[ea] != member[eb]
    cut[np.where(member[ea[across]] > member[eb[across]], ea[across], eb[across])] = True
    return cut

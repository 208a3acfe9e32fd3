"""Port nets of a flat RC netlist (architecture section 4).

A **port net** is the net of a cell's signal pin in the flat RC netlist: the
resistor-connected component of nodes that holds the pin's node. Two signal pins on one
component share one port net (the GPIO's PAD and PAD_A_NOESD_H), named by the first of
them in the kit's pin order. Its **RC network** is every resistor with both ends on the
net's nodes and every capacitor with an end on them. A capacitor with one end off the net
(a supply, another signal net, an internal net) is grounded in the network and recorded
by its other end, so the assembler can keep that other end's load (second review, case 1).

**Terminals** are the ports of the reduced model: the pin nodes, then each node where a
device terminal touches the net (sorted by node name). Nothing inside a device is reduced.
"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sp
import scipy.sparse.csgraph as csg

from . import mna
from .netlist import Netlist
from .errors import UcpadError


class PortNetError(UcpadError):
    """A signal pin whose port net cannot be formed."""


@dataclass
class PortNet:
    """One port net. Node indices refer to ``nodes``; ``ports`` are terminal indices.

    res: (m, 3) rows (a, b, R); cap: (k, 3) rows (a, b, C), b = -1 when grounded.
    off_net: for each grounded capacitor, its other end's node name (same order as the
    grounded rows of cap), so coupling to other nets is known by name.
    """

    cell: str
    name: str
    pins: list[str]
    nodes: list[str]
    ports: list[int]
    res: np.ndarray
    cap: np.ndarray
    off_net: list[str] = field(default_factory=list)
    res_names: list[str] = field(default_factory=list)
    cap_names: list[str] = field(default_factory=list)

    @property
    def port_nodes(self) -> list[str]:
        return [self.nodes[p] for p in self.ports]

    @property
    def n_terminals(self) -> int:
        return len(self.ports)

    def matrices(self):
        """G, C of the network (mna.stamp)."""
        return mna.stamp(len(self.nodes), self.res, self.cap)

    def moments(self, clean: bool = True) -> mna.Moments:
        G, C = self.matrices()
        return mna.moments(G, C, self.ports, names=self.nodes, clean=clean)

    def ctot_elements(self) -> float:
        """Sum of the net's capacitors with coupling grounded (each counted once).

        A capacitor with both ends on the net adds nothing to the grounded total, so
        only grounded rows count; this equals 1^T M1 1 (architecture section 4).
        """
        grounded = self.cap[:, 1] < 0
        return float(self.cap[grounded, 2].sum())


def components(nl: Netlist):
    """Resistor-connected components of every node of nl: (sorted node names, node ->
    index, component label per index), by scipy.sparse.csgraph.connected_components."""
    names = sorted(nl.nodes())
    index = {n: i for i, n in enumerate(names)}
    if nl.res:
        a = np.fromiter((index[e.a] for e in nl.res), int, len(nl.res))
        b = np.fromiter((index[e.b] for e in nl.res), int, len(nl.res))
    else:
        a = b = np.zeros(0, int)
    adj = sp.coo_matrix((np.ones(len(a)), (a, b)), shape=(len(names), len(names)))
    _, label = csg.connected_components(adj, directed=False)
    return names, index, label


def port_nets(nl: Netlist, cell: str, signal_pins: list[str]) -> list[PortNet]:
    """The port net of every signal pin, in the order of ``signal_pins`` (kit pin order).

    A signal pin that is not a node of the netlist raises PortNetError naming it.
    """
    names, index, label = components(nl)
    missing = [p for p in signal_pins if p not in index]
    if missing:
        raise PortNetError(f"{cell}: signal pins not in the netlist: {', '.join(missing)}")

    # group pins by component, first pin names the net
    comp_pins: dict[int, list[str]] = defaultdict(list)
    for p in signal_pins:
        comp_pins[label[index[p]]].append(p)

    members: dict[int, list[int]] = defaultdict(list)
    wanted = set(comp_pins)
    for i, lab in enumerate(label):
        if lab in wanted:
            members[lab].append(i)

    dev_nodes: set[str] = set()
    for d in nl.devices:
        dev_nodes.update(d.nodes)

    res_by: dict[int, list] = defaultdict(list)
    for e in nl.res:
        lab = label[index[e.a]]
        if lab in wanted:
            res_by[lab].append(e)
    cap_by: dict[int, list] = defaultdict(list)
    for e in nl.caps:
        la, lb = label[index[e.a]], label[index[e.b]]
        if la in wanted:
            cap_by[la].append(e)
        if lb in wanted and lb != la:
            cap_by[lb].append(e)

    out = []
    seen = set()
    for p in signal_pins:
        lab = label[index[p]]
        if lab in seen:
            continue
        seen.add(lab)
        pins = comp_pins[lab]
        node_names = [names[i] for i in members[lab]]
        local = {n: k for k, n in enumerate(node_names)}
        terms = list(pins) + sorted(n for n in node_names if n in dev_nodes and n not in pins)
        ports = [local[t] for t in terms]
        res = np.array([(local[e.a], local[e.b], e.value) for e in res_by[lab]],
                       dtype=float).reshape(-1, 3)
        rows, off, cnames = [], [], []
        for e in cap_by[lab]:
            ina, inb = e.a in local, e.b in local
            if ina and inb:
                rows.append((local[e.a], local[e.b], e.value))
            elif ina:
                rows.append((local[e.a], -1, e.value))
                off.append(e.b)
            else:
                rows.append((local[e.b], -1, e.value))
                off.append(e.a)
            cnames.append(e.name)
        cap = np.array(rows, dtype=float).reshape(-1, 3)
        out.append(PortNet(cell=cell, name=pins[0], pins=pins, nodes=node_names,
                           ports=ports, res=res, cap=cap, off_net=off,
                           res_names=[e.name for e in res_by[lab]], cap_names=cnames))
    return out

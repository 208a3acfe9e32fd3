"""Port nets of a flat RC netlist.

A **port net** is the net of a cell's signal pin in the flat RC netlist: the
resistor-connected component of nodes that holds the pin's node. Two signal pins on one
component share one port net (the GPIO's PAD and PAD_A_NOESD_H), named by the first of
them in the kit's pin order. Its **RC network** is every resistor with both ends on the
net's nodes and every capacitor with an end on them. A capacitor with one end off the net
(a supply, another signal net, an internal net) is grounded in the network and recorded
by its other end, so the assembler can keep that other end's load on a net that is not
reduced.

**Terminals** are the ports of the reduced model: the pin nodes, then each node where a
device terminal touches the net (sorted by node name). Nothing inside a device is reduced.

Magic names the nodes of a net's RC network after the net (``DM[1].t0`` a device terminal,
``DM[1].n3`` an internal node). A node so named that no resistor path joins to the pin
is cut off from its net: it would form a component of its own, outside every port net, and
the assembler would keep it unreduced with its capacitance but no drive, so it fails here.
"""

from __future__ import annotations

import re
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
    source: str = ""      # the RC netlist the net was read from

    @property
    def where(self) -> str:
        """Cell, net and file, for messages."""
        return f"{self.cell} port net {self.name}" + (f" ({self.source})" if self.source else "")

    @property
    def port_nodes(self) -> list[str]:
        return [self.nodes[p] for p in self.ports]

    @property
    def n_terminals(self) -> int:
        return len(self.ports)

    def matrices(self):
        """G, C of the network (mna.stamp)."""
        return mna.stamp(len(self.nodes), self.res, self.cap)

    def elements(self) -> tuple[list, list]:
        """Resistor and capacitor rows (a, b, value, name) by node name. A grounded
        capacitor's other end is its node off the net where that is known, else 0."""
        res = [(self.nodes[int(a)], self.nodes[int(b)], float(v),
                self.res_names[k] if k < len(self.res_names) else f"#{k}")
               for k, (a, b, v) in enumerate(self.res)]
        others = iter(self.off_net)
        caps = []
        for k, (a, b, v) in enumerate(self.cap):
            other = self.nodes[int(b)] if b >= 0 else next(others, "0")
            caps.append((self.nodes[int(a)], other, float(v),
                         self.cap_names[k] if k < len(self.cap_names) else f"#{k}"))
        return res, caps

    def arithmetic_message(self, exc: FloatingPointError, work: str) -> str:
        """The message of a floating-point error in ``work`` on this net, naming the net and
        the element most likely to cause it, picked after the error by its value alone."""
        return f"{self.where}: {exc} in {work}; {mna.extreme_element(*self.elements())}"

    def moments(self, clean: bool = True) -> mna.Moments:
        G, C = self.matrices()
        return mna.moments(G, C, self.ports, names=self.nodes, clean=clean)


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
    if not signal_pins:
        raise PortNetError(f"{cell}: {nl.path}: no signal pin, so there is no port net")
    names, index, label = components(nl)
    missing = [p for p in signal_pins if p not in index]
    if missing:
        raise PortNetError(f"{cell}: {nl.path}: signal pins not in the netlist: "
                           f"{', '.join(missing)}")

    # A supply, any other pin of the cell or SPICE's ground (0, or gnd in ngspice) joined
    # to a signal pin's net by a resistor would be swallowed into that net's model and
    # lose its own node.
    signal = set(signal_pins)
    on_nets = {label[index[p]] for p in signal_pins}
    grounds = [n for n in index if n == "0" or n.lower() == "gnd"]
    for pin in [p for p in nl.ports if p not in signal] + grounds:
        if pin in index and label[index[pin]] in on_nets:
            net = next(p for p in signal_pins if label[index[p]] == label[index[pin]])
            wire = next((e for e in nl.res if pin in (e.a, e.b)), None)
            how = f" (resistor {wire.name}, line {wire.line})" if wire else ""
            what = "ground node" if pin in grounds else "pin"
            raise PortNetError(f"{cell}: {nl.path}: {what} {pin}, which is not a signal pin, "
                               f"lies on port net {net}{how}")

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

    check_cut_off(nl, cell, signal_pins, names, index, label)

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
                           res_names=[e.name for e in res_by[lab]], cap_names=cnames,
                           source=str(nl.path)))
    return out


#: A node Magic names for its net: the net's name, a dot, a letter and a number.
_NAMED_FOR_NET = re.compile(r"^(.*)\.[a-z]+\d+$")


def check_cut_off(nl: Netlist, cell: str, signal_pins: list[str], names, index,
                  label) -> None:
    """Fail on a node named for a signal pin's net that no resistor path joins to the
    pin, naming the node (a device terminal first), its device, the cell, the net and the
    file."""
    pins = set(signal_pins)
    cut = []
    for k, node in enumerate(names):
        match = _NAMED_FOR_NET.match(node)
        if match and match.group(1) in pins and label[k] != label[index[match.group(1)]]:
            cut.append(node)
    if not cut:
        return
    devices: dict[str, object] = {}
    for d in nl.devices:
        for node in d.nodes:
            devices.setdefault(node, d)
    node = next((n for n in cut if n in devices), cut[0])
    pin = _NAMED_FOR_NET.match(node).group(1)
    device = devices.get(node)
    on = (f"terminal of device {device.name} (line {device.line})" if device else
          "touching no device")
    more = f" ({len(cut)} nodes named for signal nets are cut off)" if len(cut) > 1 else ""
    raise PortNetError(f"{cell}: {nl.path}: node {node} of net {pin}, {on}, has no "
                       f"resistive path to pin {pin}{more}")

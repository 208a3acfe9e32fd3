from __future__ import annotations

from dataclasses import dataclass, asdict

from ..netlist import Netlist
from ..portnet import components
from ..errors import UcpadError

#: Largest relative difference between a net's total capacitance in the RC netlist and in
#: the C-only one. Both extractions see the same geometry, so a larger difference means
#: capacitance was lost or counted twice when the net was split.
C_REL_LIMIT = 0.05


class CheckError(UcpadError):
    """A check of the extracted netlists failed; the message names the net and the cause."""


class Components:
    """Resistor-connected components of a netlist (portnet.components), by node name."""

    def __init__(self, nl: Netlist):
        names, index, label = components(nl)
        self._index = index
        self._label = label
        groups: dict[int, set[str]] = {}
        for n, lab in zip(names, label):
            groups.setdefault(int(lab), set()).add(n)
        self._groups = {k: frozenset(v) for k, v in groups.items()}

    def root(self, node: str) -> str:
        """A name for the component holding `node` (a node not in the netlist is its own)."""
        i = self._index.get(node)
        return node if i is None else f"#component{int(self._label[i])}"

    def nodes(self, node: str) -> frozenset[str]:
        """The component holding `node` (a node on no resistor is a component alone)."""
        i = self._index.get(node)
        return frozenset((node,)) if i is None else self._groups[int(self._label[i])]


def total_c(nl: Netlist, nodes) -> float:
    """Sum of every capacitor of nl with exactly one end in `nodes`, in farad. A capacitor
    with both ends on the net stores no charge when the net moves as one, so it counts 0."""
    nodes = set(nodes)
    return sum(c.value for c in nl.caps if (c.a in nodes) != (c.b in nodes))


@dataclass
class NetFigures:
    """One signal net of the RC netlist against the C-only netlist.

    terminals: distinct nodes of the net that a device touches. c_rc_pin: the part of
    c_rc on the pin nodes; c_c_coupling: the part of c_c not to the substrate node;
    excess_over_coupling: (c_rc - c_c) / c_c_coupling, None where c_c_coupling is 0
    (near 1 where the RC netlist holds the net's coupling capacitance twice).
    """

    pin: str
    merged_with: list[str]
    nodes: int
    res: int
    terminals: int
    c_rc: float
    c_c: float
    rel_diff: float
    c_rc_pin: float
    c_c_coupling: float
    excess_over_coupling: float | None

    def as_dict(self) -> dict:
        return asdict(self)


def missing_ports(nl: Netlist, pins: list[str]) -> list[str]:
    """Pins that are not among the subcircuit's ports."""
    ports = set(nl.ports)
    return [p for p in pins if p not in ports]


def merges_from_netlist(comp: Components, pins: list[str]) -> list[list[str]]:
    """Groups of two or more signal pins on one resistor-connected net, each sorted."""
    groups: dict[str, list[str]] = {}
    for p in pins:
        groups.setdefault(comp.root(p), []).append(p)
    return sorted(sorted(g) for g in groups.values() if len(g) > 1)


def merges_from_log(pairs: list[tuple[str, str]], pins: list[str]) -> list[list[str]]:
    """Groups of two or more signal pins joined by the log's shorted-port pairs.

    The pairs are joined first over every port (a signal pin shorted to a supply that is
    shorted to another signal pin joins the two), then kept to the signal pins.
    """
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            x = parent[x]
        return x

    for a, b in pairs:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    groups: dict[str, list[str]] = {}
    for p in pins:
        groups.setdefault(find(p), []).append(p)
    return sorted(sorted(g) for g in groups.values() if len(g) > 1)


def rel_diff(c_rc: float, c_c: float) -> float:
    """(c_rc - c_c) / c_c; 0 if both are 0, infinite if only c_c is 0."""
    if c_c == 0.0:
        return 0.0 if c_rc == 0.0 else float("inf")
    return (c_rc - c_c) / c_c


def c_only_nodes(c_only: Netlist, pins: list[str], merges: list[list[str]]) -> dict[str, list[str]]:
    """Per pin, its net's nodes in the C-only netlist: the ports among the pins merged with
    it (ext2spice writes one port for shorted ports). A pin with none is a CheckError."""
    ports = set(c_only.ports)
    group = {p: [p] for p in pins}
    for g in merges:
        for p in g:
            group[p] = g
    out = {}
    for p in pins:
        nodes = [q for q in group[p] if q in ports]
        if not nodes:
            raise CheckError(f"signal pin {p} is not a port of the C-only netlist {c_only.path}"
                             + (f" (nor is any pin merged with it: {', '.join(group[p])})"
                                if len(group[p]) > 1 else ""))
        out[p] = nodes
    return out


def net_figures(rc: Netlist, c_only: Netlist, pins: list[str], merges: list[list[str]],
                substrate: str) -> list[NetFigures]:
    """Per signal pin: the RC net's nodes, resistors, terminal nodes and total C, the C-only
    total C of the same net, and their relative difference.

    In the RC netlist a signal net is the resistor-connected component that holds its
    pin's node, and in the C-only netlist it is the pin's node itself.

    merges: groups of pins that are one net (checked against the netlist by the caller);
    in the C-only netlist such a net is the set of its pins' port nodes. substrate: the
    substrate node's name, for the coupling part of the C-only total.
    """
    comp = Components(rc)
    c_nodes = c_only_nodes(c_only, pins, merges)
    device_nodes = {n for d in rc.devices for n in d.nodes}
    out = []
    for p in pins:
        nodes = comp.nodes(p)
        merged = [q for g in merges if p in g for q in g if q != p]
        n_res = sum(1 for r in rc.res if r.a in nodes)
        terms = len(nodes & device_nodes)
        c_rc = total_c(rc, nodes)
        c_rc_pin = sum(c.value for c in rc.caps
                       if ((c.a in nodes) != (c.b in nodes))
                       and (c.a == p or c.b == p or c.a in merged or c.b in merged))
        c_c = total_c(c_only, c_nodes[p])
        sub = set(c_nodes[p])
        c_c_sub = sum(c.value for c in c_only.caps
                      if (c.a in sub and c.b == substrate) or (c.b in sub and c.a == substrate))
        coupling = c_c - c_c_sub
        excess = (c_rc - c_c) / coupling if coupling != 0.0 else None
        out.append(NetFigures(p, merged, len(nodes), n_res, terms, c_rc, c_c,
                              rel_diff(c_rc, c_c), c_rc_pin, coupling, excess))
    return out


def over_limit(figs: list[NetFigures], limit: float = C_REL_LIMIT) -> list[NetFigures]:
    """The nets whose |relative difference| exceeds `limit`."""
    return [f for f in figs if not abs(f.rel_diff) <= limit]

"""Release-1 figures of one pad, printed by the signoff bench.

The figures judge the netlist that signoff hands over ($SIGNOFF_NETLIST, the assembled
build/{corner}/CELL.sp) as it is wired: every instance of a subcircuit that holds only R
and C is written out in place, and a port net's network is every node resistor-connected
to its terminals, with every capacitor that has an end there (one end only: grounded). The
full networks come from the extraction (build/extract/SHORT/CELL.rc.spice).

Figures, each printed as ``name = value``. A figure that is a worst or a least is
followed by a line naming the net, terminal, node or element that sets it:

- nets_unreduced: signal pins whose port net is neither reduced nor kept as extracted. A
  reduced net has a model subcircuit holding only R and C, instantiated exactly once with
  its ports on the net's terminals, and none of its full-network resistors left. A net
  that the step proof did not prove (handover.kept_nets, listed on signoff/pending) is kept
  as extracted: no instance of its model, and every resistor of its full network in the
  cell with its name, nodes and value. Either way its wired network must reach no pin or
  device node that is not one of its terminals.
- nets_clamped: port nets whose Liao-Dai model needed the negative-Cii clamp, from the
  reduction's report.json.
- m0_row_residual: largest |sum_j m0ij| / sum_j |m0ij| of the full networks' M0.
- m0_rel_err, m1_rel_err: largest over port nets, reduced or kept as extracted, of
  max|M(wired) - M(full)| / max|M(full)|.
- m0_row_rel_err: largest over ports of sum_j |m0ij(wired) - m0ij(full)| / m0ii(full).
- ctotal_rel_err: largest over port nets of |Ctot(wired) - Ctot(full)| / Ctot(full),
  Ctot = 1^T M1 1 (the grounded total).
- min_r_ohm, min_c_ff: least R and C written in any reduced model.
- prima_psd_min_rel: least eigenvalue over largest magnitude of PRIMA's reduced G and C,
  each net's model at the order the step proof chose (K = 1 for a net with no far port),
  internal block diagonalised as it is simulated.
- internal_c_rel_err: largest relative change, from the full RC netlist to the assembled
  one, of the total capacitance of a net that is not reduced.
- internal_c_conly_rel_err: the same nets' totals in the assembled netlist against the
  C-only extraction (5%, as for signal nets).
- ld_elements_ratio, ld_nodes_ratio: the R plus C count, and the node count, of every port
  net's network as wired over the same counts of its full network, summed over the port
  nets. A net's wired network is the one its M0 figures are taken on, so a net kept as
  extracted counts its full network on both sides, and capacitors left at cell level on a
  port-net node count as the model's. A node is a port or an internal node (ground not).
  A net whose terminals are not all in the cell has no wired network, and both ratios are
  then undefined.
"""

from __future__ import annotations

import json
import math
from collections import defaultdict
from pathlib import Path

import numpy as np
import scipy.sparse as sp
import scipy.sparse.csgraph as csg

from . import kit as kitmod
from . import mna, prima
from .pick import Pick
from .builddir import (load_port_nets, model_name, rc_netlist_path, reduce_dir,
                       supply_pins, verify_dir)
from .handover import figures_inputs, prima_orders, read_netlist_record, read_reduction
from .ldspice import element_rows
from .netlist import Netlist, read_all
from .netlist import read as read_netlist
from .portnet import PortNet
from .prima import prima_psd
from .errors import UcpadError


class FigureError(UcpadError):
    """A figure that cannot be computed; the bench exits non-zero."""


# MOMENTS OF A NETWORK

def network_moments(nodes: list, n_ports: int, res, caps, what: str) -> mna.Moments:
    """M0, M1 of an RC network whose first ``n_ports`` nodes are its ports (mna's
    network_moments). A model is judged, not trusted: a negative or grounded resistor is
    stamped as it is, so that min_r_ohm and the M0 figures measure it."""
    try:
        with mna.strict_arithmetic():
            return mna.network_moments(nodes, n_ports, res, caps)
    except FloatingPointError as exc:
        raise FigureError(f"{what}: {exc} in its moments; "
                          f"{mna.extreme_element(res, caps)}") from exc
    except mna.MNAError as exc:
        raise FigureError(f"{what}: {exc}") from exc


# RELATIVE ERRORS

def ratio(diff: float, scale: float) -> float:
    """diff / scale, where 0 / 0 is 0, anything else over 0 is infinite, and so is a NaN."""
    if math.isnan(diff) or math.isnan(scale):
        return math.inf
    if scale == 0.0:
        return 0.0 if diff == 0.0 else math.inf
    return diff / scale


def rel_m0_err(m_model: np.ndarray, m_full: np.ndarray) -> float:
    """max|M(model) - M(full)| / max|M(full)|, for M0 and M1 alike."""
    if not m_full.size:
        raise FigureError("a moment matrix with no port has no relative error")
    return ratio(float(np.abs(m_model - m_full).max()), float(np.abs(m_full).max()))


def rel_row_err(m_model: np.ndarray, m_full: np.ndarray) -> float:
    """Largest over rows i of sum_j |m_model_ij - m_full_ij| / m_full_ii.

    A row with m_full_ii = 0 (a one-terminal net) counts 0 only if the model's row is
    exactly 0, and infinity otherwise.
    """
    return worst_row(m_model, m_full)[0]


def worst_row(m_model: np.ndarray, m_full: np.ndarray) -> tuple[float, int]:
    """rel_row_err and the first row that sets it (0 and -1 for an empty matrix)."""
    worst = Pick()
    for i in range(m_full.shape[0]):
        if m_full[i, i] == 0.0:
            err = 0.0 if not np.any(m_model[i] != 0.0) else math.inf
        else:
            err = ratio(float(np.abs(m_model[i] - m_full[i]).sum()), abs(float(m_full[i, i])))
        worst.offer(err, i)
    return (0.0, -1) if worst.value is None else (worst.value, worst.who)


# WIRED NETWORKS

def expand(top: Netlist, subs: dict[str, Netlist]) -> tuple[list, list, set[str]]:
    """R and C rows (a, b, value, name) of the cell with every instance of a subcircuit
    holding only R and C written out in place, and the cell's terminals: its pins and the
    nodes of every other device."""
    res, caps = element_rows(top.res), element_rows(top.caps)
    terminals = set(top.ports)
    for position, inst in enumerate(top.devices):
        sub = subs.get(inst.model)
        if sub is None or sub.devices:
            terminals.update(inst.nodes)
            continue
        if len(inst.nodes) != len(sub.ports):
            raise FigureError(f"{top.name}: {top.path}: instance {inst.name} has "
                              f"{len(inst.nodes)} nodes for the {len(sub.ports)} ports of "
                              f"{sub.name}")
        ports = dict(zip(sub.ports, inst.nodes))

        # An internal node becomes the key (position, instance, node), which no node name of
        # the cell or of another instance can equal, even under a repeated instance name.
        def place(node, ports=ports, key=(position, inst.name)):
            if node == "0":
                return node
            return ports.get(node, key + (node,))

        for rows, elements in ((res, sub.res), (caps, sub.caps)):
            rows += [(place(e.a), place(e.b), e.value, f"{inst.name}.{e.name}")
                     for e in elements]
    return res, caps, terminals


class Wiring:
    """Resistor-connected components of the expanded cell (node 0 left out), with the
    node, resistor and capacitor rows of each."""

    def __init__(self, res: list, caps: list, cell_nodes: set[str]):
        self.res, self.caps = res, caps
        named = dict.fromkeys(n for row in res + caps for n in row[:2])
        named.update(dict.fromkeys(sorted(cell_nodes)))
        named.pop("0", None)
        nodes = list(named)
        self.index = {n: k for k, n in enumerate(nodes)}
        links = np.array([(self.index[a], self.index[b]) for a, b, _, _ in res
                          if "0" not in (a, b)], dtype=int).reshape(-1, 2)
        adjacency = sp.coo_matrix((np.ones(len(links)), (links[:, 0], links[:, 1])),
                                  shape=(len(nodes), len(nodes)))
        _, self.label = csg.connected_components(adjacency, directed=False)

        self.members = defaultdict(list)
        for n, k in self.index.items():
            self.members[self.label[k]].append(n)
        self.res_by = defaultdict(list)
        for k, (a, b, _, _) in enumerate(res):
            if (a, b) != ("0", "0"):
                self.res_by[self.label[self.index[b if a == "0" else a]]].append(k)
        self.caps_by = defaultdict(list)
        for k, (a, b, _, _) in enumerate(caps):
            for lab in {self.label[self.index[n]] for n in (a, b) if n != "0"}:
                self.caps_by[lab].append(k)

    def net(self, terminals: list[str]) -> tuple[list, list, list]:
        """Nodes (terminals first), resistor rows and capacitor rows of the network wired to
        ``terminals``."""
        labels = sorted({self.label[self.index[t]] for t in terminals})
        known = set(terminals)
        nodes = list(terminals) + [n for lab in labels for n in self.members[lab]
                                   if n not in known]
        res = [self.res[k] for lab in labels for k in self.res_by[lab]]
        caps = [self.caps[k] for k in sorted({k for lab in labels for k in self.caps_by[lab]})]
        return nodes, res, caps


def resistor_key(a: str, b: str, value: float) -> tuple:
    """A resistor by its two nodes, in either order, and its value."""
    return frozenset((a, b)), float(value)


def full_resistors(net: PortNet) -> dict[str, tuple]:
    """The resistors of a port net's full network by name (resistor_key)."""
    if len(net.res_names) != len(net.res):
        raise FigureError(f"{net.where}: {len(net.res)} resistors and {len(net.res_names)} "
                          "resistor names")
    return {name: resistor_key(net.nodes[int(a)], net.nodes[int(b)], r)
            for name, (a, b, r) in zip(net.res_names, net.res)}


def clamped_nets(build: Path, cell: str, nets: list[PortNet]) -> int:
    """Port nets whose Liao-Dai model was clamped, from the reduction's report.json."""
    report = read_reduction(build, cell)
    clamped = {row["net"]: row["clamped"] for row in report["nets"]}
    count = 0
    for net in nets:
        if net.name not in clamped:
            raise FigureError(f"{cell}: {reduce_dir(build, cell) / 'report.json'} has no "
                              f"clamp record of port net {net.name}")
        count += int(clamped[net.name])
    return count


# INTERNAL NETS

def node_totals(caps, nodes: set[str]) -> dict[str, float]:
    """Total capacitance at each node of ``nodes`` (a capacitor on one node counts 0)."""
    tot = {n: 0.0 for n in nodes}
    for e in caps:
        if e.a == e.b:
            continue
        if e.a in tot:
            tot[e.a] += e.value
        if e.b in tot:
            tot[e.b] += e.value
    return tot


def internal_c_rel_err(full: Netlist, cell_sub: Netlist, nets: list[PortNet],
                       supplies: set[str]) -> tuple[float, str]:
    """Largest relative change of an unreduced net's total capacitance, and its name."""
    on_port = {n for net in nets for n in net.nodes}
    inner = {n for e in full.caps for n in (e.a, e.b)} - on_port - supplies - {"0"}
    before = node_totals(full.caps, inner)
    after = node_totals(cell_sub.caps, inner)
    worst = Pick()
    for n in sorted(inner):
        b, a = before[n], after[n]
        if b == 0.0:
            err = 0.0 if a == 0.0 else math.inf
        else:
            err = abs(a - b) / abs(b)
        worst.offer(err, n)
    return (worst.value, worst.who) if worst.value else (0.0, "")


def internal_c_conly_rel_err(cell_sub: Netlist, c_only: Netlist, nets: list[PortNet],
                             supplies: set[str]) -> tuple[float, str]:
    """Largest relative difference between an unreduced net's total capacitance in the
    assembled netlist and in the C-only extraction, and its name. A net that the C-only
    netlist lacks counts as infinite."""
    on_port = {n for net in nets for n in net.nodes}
    inner = {n for e in cell_sub.caps for n in (e.a, e.b)} - on_port - supplies - {"0"}
    known = c_only.nodes()
    after = node_totals(cell_sub.caps, inner)
    ref = node_totals(c_only.caps, inner & known)
    worst = Pick()
    for n in sorted(inner):
        if n not in known:
            return math.inf, n
        b, a = ref[n], after[n]
        err = (0.0 if a == 0.0 else math.inf) if b == 0.0 else abs(a - b) / abs(b)
        worst.offer(err, n)
    return (worst.value, worst.who) if worst.value else (0.0, "")


# NETWORK SIZE

def size(res: list, caps: list, nodes: list) -> dict[str, int]:
    """R, C and node counts of one network."""
    return dict(r=len(res), c=len(caps), nodes=len(nodes))


def size_ratios(rows: list[dict]) -> tuple[float | None, float | None]:
    """ld_elements_ratio and ld_nodes_ratio over the per-net rows (None if a net has no
    wired network)."""
    if any(row["model"] is None for row in rows):
        return None, None
    model = {key: sum(row["model"][key] for row in rows) for key in ("r", "c", "nodes")}
    full = {key: sum(row["full"][key] for row in rows) for key in ("r", "c", "nodes")}
    return (ratio(float(model["r"] + model["c"]), float(full["r"] + full["c"])),
            ratio(float(model["nodes"]), float(full["nodes"])))


# FIGURES

def figures(cell: str, netlist_path: Path, build: Path, kit=None,
            sources: dict | None = None, sizes: list | None = None) -> dict[str, float]:
    """Every release-1 figure of `cell` from the netlist at ``netlist_path``.

    sources: if given, filled with the net, terminal, node or element that sets each figure
    that is a worst or a least, and with the pins that nets_unreduced counts (None where
    there is nothing to name).
    sizes: if given, filled with one row a port net: its name, whether it is kept as
    extracted, and the R, C and node counts of its network as wired ("model", None if it
    has none) and of its full network ("full").
    """
    build = Path(build)
    nets = load_port_nets(build, cell, kit)
    clamped = clamped_nets(build, cell, nets)
    chosen, alone = prima_orders(build, cell)
    kept = figures_inputs(build, cell, netlist_path)
    unknown = sorted(kept - {net.name for net in nets})
    if unknown:
        raise FigureError(f"{cell}: {netlist_path} keeps {', '.join(unknown)} as extracted, "
                          f"which is no port net of {rc_netlist_path(build, cell)}")
    full = read_netlist(rc_netlist_path(build, cell))
    subs = read_all(netlist_path, positive_r=False)
    if cell not in subs:
        raise FigureError(f"{cell}: {netlist_path} has no .subckt {cell}")
    top = subs[cell]
    placed = defaultdict(list)
    for d in top.devices:
        placed[d.model].append(d)
    resistor_nodes = {n for e in top.res for n in (e.a, e.b)}
    cell_resistors = {e.name: resistor_key(e.a, e.b, e.value) for e in top.res}
    cell_nodes = top.nodes()
    res, caps, cell_terminals = expand(top, subs)
    wiring = Wiring(res, caps, cell_nodes)

    unreduced, rows = [], []
    residual, m0_err, m0_row_err, m1_err, c_err = Pick(), Pick(), Pick(), Pick(), Pick()
    psd = Pick(least=True)
    for net in nets:
        G, C = net.matrices()
        try:
            with mna.strict_arithmetic():
                full_m = mna.moments(G, C, net.ports, names=net.nodes)
        except FloatingPointError as exc:
            raise FigureError(net.arithmetic_message(exc, "its moments")) from exc
        except mna.MNAError as exc:
            raise FigureError(f"{net.where}: {exc}") from exc
        residual.offer(full_m.worst_residual, f"port net {net.name}")
        if net.name not in chosen and net.name not in alone:
            raise FigureError(f"{cell}: port net {net.name}: the step proof's report "
                              f"{verify_dir(build, cell) / 'report.json'} has no PRIMA order "
                              f"for it")
        try:
            with mna.strict_arithmetic():
                pm = prima.diagonalize(prima.reduce(G, C, net.ports,
                                                    K=chosen.get(net.name, 1), names=net.nodes))
                psd.offer(prima_psd(pm, net), f"port net {net.name}")
        except FloatingPointError as exc:
            raise FigureError(net.arithmetic_message(exc, "its PRIMA model")) from exc
        except prima.PrimaError as exc:
            raise FigureError(f"{net.where}: {exc}") from exc

        terminals = net.port_nodes
        row = dict(net=net.name, kept_full=net.name in kept, model=None,
                   full=size(net.res, net.cap, net.nodes))
        rows.append(row)
        if not all(t in cell_nodes for t in terminals):
            unreduced += net.pins
            continue

        name = model_name(cell, net.name)
        sub = subs.get(name)
        nodes, net_res, net_caps = wiring.net(terminals)
        row["model"] = size(net_res, net_caps, nodes)
        own = set(terminals)
        reaches = any(n in cell_terminals and n not in own for n in nodes)
        if net.name in kept:
            as_extracted = all(cell_resistors.get(n) == key
                               for n, key in full_resistors(net).items())
            wired_right = as_extracted and not placed[name] and not reaches
        else:
            wired_right = not (sub is None or sub.devices or len(placed[name]) != 1
                               or placed[name][0].nodes != sub.ports
                               or any(n in resistor_nodes for n in net.nodes) or reaches)
        if not wired_right:
            unreduced += net.pins
        wired = network_moments(nodes, len(terminals), net_res, net_caps,
                                f"{cell} port net {net.name} as wired")
        where = f"port net {net.name}"
        try:
            with mna.strict_arithmetic():
                m0_err.offer(rel_m0_err(wired.m0, full_m.m0), where)
                row_err, row = worst_row(wired.m0, full_m.m0)
                m0_row_err.offer(row_err, f"{where} at terminal {terminals[row]}"
                                 if row >= 0 else where)
                m1_err.offer(rel_m0_err(wired.m1, full_m.m1), where)
                c_err.offer(ratio(abs(wired.ctot - full_m.ctot), abs(full_m.ctot)), where)
        except FloatingPointError as exc:
            raise FigureError(f"{cell} port net {net.name} as wired: {exc} in its errors "
                              f"against the full network; "
                              f"{mna.extreme_element(net_res, net_caps)}") from exc

    # least values, each model subcircuit once
    models = [subs[n] for n in dict.fromkeys(model_name(cell, net.name) for net in nets)
              if n in subs]
    min_r, min_c = Pick(least=True), Pick(least=True)
    for sub in models:
        for e in sub.res:
            min_r.offer(e.value, f"{e.name} of {sub.name}")
        for e in sub.caps:
            min_c.offer(e.value * 1e15, f"{e.name} of {sub.name}")

    elements_ratio, nodes_ratio = size_ratios(rows)
    if sizes is not None:
        sizes += rows

    supplies = supply_pins(build, cell, kit)
    inner, inner_node = internal_c_rel_err(full, top, nets, supplies)
    c_only = read_netlist(rc_netlist_path(build, cell).with_name(f"{cell}.c.spice"))
    inner_c, inner_c_node = internal_c_conly_rel_err(top, c_only, nets, supplies)

    picks = dict(m0_row_residual=residual, m0_rel_err=m0_err, m0_row_rel_err=m0_row_err,
                 m1_rel_err=m1_err, ctotal_rel_err=c_err, min_r_ohm=min_r, min_c_ff=min_c,
                 prima_psd_min_rel=psd)
    if sources is not None:
        sources.update({key: pick.who for key, pick in picks.items()})
        sources.update(nets_unreduced=f"signal pins {', '.join(unreduced)}" if unreduced else None,
                       internal_c_rel_err=f"node {inner_node}" if inner_node else None,
                       internal_c_conly_rel_err=f"node {inner_c_node}" if inner_c_node else None)

    # A worst or least over no net or element is undefined, not a pass: None, and the run
    # fails.
    return dict(nets_unreduced=len(unreduced), nets_clamped=clamped,
                **{key: pick.value for key, pick in picks.items()},
                internal_c_rel_err=inner, internal_c_conly_rel_err=inner_c,
                ld_elements_ratio=elements_ratio, ld_nodes_ratio=nodes_ratio)


def main_figures(cell: str, netlist: str | None, build: Path, kit=None,
                 json_path: Path | None = None) -> int:
    import os
    cell = kitmod.cell_name(cell)
    given = netlist or os.environ.get("SIGNOFF_NETLIST") or ""
    if not given:
        raise FigureError(f"{cell}: no netlist to judge (give --netlist or set SIGNOFF_NETLIST)")
    path = Path(given)
    if not path.is_file():
        raise FigureError(f"{cell}: netlist {path} does not exist or is not a file")
    read_netlist_record(build, cell, path)
    undefined = []
    sources: dict = {}
    sizes: list = []
    values = figures(cell, path, build, kit, sources, sizes)
    for key, val in values.items():
        if val is None:
            undefined.append(key)
            continue
        print(f"{key} = {val:.6g}")

        # The source goes on a line with no '=', so that the bench reader takes only the
        # figure above it as a value.
        if sources.get(key):
            print(f"  {key} is set by {sources[key]}")

    if json_path is not None:
        # JSON has no infinity, so a non-finite figure is written as text (inf, nan).
        written = {key: val if val is None or math.isfinite(val) else repr(float(val))
                   for key, val in values.items()}
        report = dict(generated_by=f"python3 -m ucpad figures --cell {cell} (ucpad.figures)",
                      cell=cell, netlist=str(path), figures=written, nets=sizes)
        Path(json_path).write_text(json.dumps(report, indent=1) + "\n")
    if undefined:
        absent = [row["net"] for row in sizes if row["model"] is None]
        why = f"; no network in it for port nets {', '.join(absent)}" if absent else ""
        raise FigureError(f"{cell}: {', '.join(undefined)} undefined: no port net or model "
                          f"element of {path} to take it over{why}")
    return 0

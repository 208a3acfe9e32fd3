"""Release-1 figures of one pad (architecture section 8), printed by the signoff bench.

The models are read from the netlist that signoff hands over ($SIGNOFF_NETLIST, the
assembled build/{corner}/CELL.sp), so the figures are of that very netlist; the full
networks come from the extraction (build/extract/SHORT/CELL.rc.spice).

Figures, each printed as ``name = value``:

- nets_unreduced: signal pins whose port net has no instance of its reduced model in the
  cell, or whose model cannot be read, or whose full-network resistors are still there.
- m0_row_residual: largest |sum_j m0ij| / sum_j |m0ij| of the full networks' M0.
- m0_rel_err: largest over port nets of max|M0(model) - M0(full)| / max|M0(full)|.
- ctotal_rel_err: largest over port nets of |Ctot(model) - Ctot(full)| / Ctot(full),
  Ctot = 1^T M1 1 (grounded total, finding O2).
- min_r_ohm, min_c_ff: least R and C written in any reduced model.
- prima_psd_min_rel: least eigenvalue over largest magnitude of PRIMA's reduced G and C.
- internal_c_rel_err: largest relative change, from the full RC netlist to the assembled
  one, of the total capacitance of a net that is not reduced (second review, case 1).
- internal_c_conly_rel_err: the same nets' totals in the assembled netlist against the
  C-only extraction (the check that review case suggests; 5% as for signal nets).
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import kit as kitmod
from . import mna, prima
from .netlist import Netlist, read_all
from .portnet import PortNet
from .reduce import (PRIMA_K, load_port_nets, model_name, prima_psd, rc_netlist_path,
                     supply_pins)
from .netlist import read as read_netlist


class FigureError(Exception):
    """A figure that cannot be computed; the bench exits non-zero."""


def model_moments(sub: Netlist, port_order: list[str]) -> mna.Moments:
    """M0, M1 of a model subcircuit with its ports in ``port_order`` (by name).

    A resistor to ground (node 0) is stamped on its other end's diagonal: a Liao-Dai port
    net has none (m0i0 is 0), so any such resistor shows in m0_rel_err.
    """
    if sorted(sub.ports) != sorted(port_order):
        raise FigureError(f"model {sub.name}: ports {len(sub.ports)} differ from the net's "
                          f"terminals {len(port_order)}")
    if sub.devices:
        raise FigureError(f"model {sub.name}: holds device {sub.devices[0].name}")
    nodes = list(port_order)
    index = {n: i for i, n in enumerate(nodes)}

    def idx(n):
        if n == "0":
            return -1
        if n not in index:
            index[n] = len(nodes)
            nodes.append(n)
        return index[n]

    def rows(elements, what):
        """(a, b, value) rows; an element to ground '0' has b = -1."""
        out = []
        for e in elements:
            a, b = idx(e.a), idx(e.b)
            if a < 0 and b < 0:
                raise FigureError(f"model {sub.name}: {what} {e.name} has both ends on ground")
            out.append((b, -1, e.value) if a < 0 else (a, b, e.value))
        return out

    res = rows(sub.res, "resistor")
    cap = rows(sub.caps, "capacitor")
    # A model is judged, not trusted: a negative or grounded resistor is stamped as it is,
    # so that min_r_ohm and m0_rel_err measure it.
    G, C = mna.stamp(len(nodes), np.array(res).reshape(-1, 3), np.array(cap).reshape(-1, 3),
                     allow_negative=True)
    return mna.moments(G, C, list(range(len(port_order))), names=nodes, clean=False,
                       signed=True)


def rel_m0_err(m_model: np.ndarray, m_full: np.ndarray) -> float:
    scale = float(np.abs(m_full).max()) if m_full.size else 0.0
    diff = float(np.abs(m_model - m_full).max()) if m_full.size else 0.0
    if scale == 0.0:
        return 0.0 if diff == 0.0 else math.inf
    return diff / scale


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
    worst, who = 0.0, ""
    for n in sorted(inner):
        b, a = before[n], after[n]
        if b == 0.0:
            err = 0.0 if a == 0.0 else math.inf
        else:
            err = abs(a - b) / abs(b)
        if err > worst:
            worst, who = err, n
    return worst, who


def internal_c_conly_rel_err(cell_sub: Netlist, c_only: Netlist, nets: list[PortNet],
                             supplies: set[str]) -> tuple[float, str]:
    """Largest relative difference between an unreduced net's total capacitance in the
    assembled netlist and in the C-only extraction (second review, case 1). A net that the
    C-only netlist lacks counts as infinite."""
    on_port = {n for net in nets for n in net.nodes}
    inner = {n for e in cell_sub.caps for n in (e.a, e.b)} - on_port - supplies - {"0"}
    known = c_only.nodes()
    after = node_totals(cell_sub.caps, inner)
    ref = node_totals(c_only.caps, inner & known)
    worst, who = 0.0, ""
    for n in sorted(inner):
        if n not in known:
            return math.inf, n
        b, a = ref[n], after[n]
        err = (0.0 if a == 0.0 else math.inf) if b == 0.0 else abs(a - b) / abs(b)
        if err > worst:
            worst, who = err, n
    return worst, who


def figures(cell: str, netlist_path: Path, build: Path) -> dict[str, float]:
    """Every release-1 figure of `cell` from the netlist at ``netlist_path``."""
    build = Path(build)
    nets = load_port_nets(build, cell)
    full = read_netlist(rc_netlist_path(build, cell))
    subs = read_all(netlist_path, positive_r=False)
    if cell not in subs:
        raise FigureError(f"{netlist_path} has no .subckt {cell}")
    top = subs[cell]
    instances = {d.model: d for d in top.devices}
    kept_res = {n for e in top.res for n in (e.a, e.b)}

    unreduced = 0
    residual = m0_err = c_err = 0.0
    min_r = min_c = math.inf
    psd = math.inf
    for net in nets:
        G, C = net.matrices()
        raw = mna.moments(G, C, net.ports, names=net.nodes, clean=False)
        residual = max(residual, raw.worst_residual)
        full_m = mna.moments(G, C, net.ports, names=net.nodes)
        pm = prima.reduce(G, C, net.ports, K=PRIMA_K, names=net.nodes)
        psd = min(psd, prima_psd(pm, net))

        name = model_name(cell, net.name)
        inst = instances.get(name)
        sub = subs.get(name)
        if (inst is None or sub is None or inst.nodes != sub.ports
                or any(n in kept_res for n in net.nodes)):
            unreduced += len(net.pins)
            continue
        mod = model_moments(sub, net.port_nodes)
        m0_err = max(m0_err, rel_m0_err(mod.m0, full_m.m0))
        c_err = max(c_err, abs(mod.ctot - full_m.ctot) / full_m.ctot)
        for e in sub.res:
            min_r = min(min_r, e.value)
        for e in sub.caps:
            min_c = min(min_c, e.value * 1e15)
    # A least value over no element is undefined, not a pass: None, and the run fails.
    min_r = min_r if math.isfinite(min_r) else None
    min_c = min_c if math.isfinite(min_c) else None
    supplies = supply_pins(build, cell)
    inner, _ = internal_c_rel_err(full, top, nets, supplies)
    c_only = read_netlist(rc_netlist_path(build, cell).with_name(f"{cell}.c.spice"))
    inner_c, _ = internal_c_conly_rel_err(top, c_only, nets, supplies)
    return dict(nets_unreduced=unreduced, m0_row_residual=residual, m0_rel_err=m0_err,
                ctotal_rel_err=c_err, min_r_ohm=min_r, min_c_ff=min_c,
                prima_psd_min_rel=psd, internal_c_rel_err=inner,
                internal_c_conly_rel_err=inner_c)


def main_figures(cell: str, netlist: str | None, build: Path) -> int:
    import os
    cell = kitmod.cell_name(cell)
    given = netlist or os.environ.get("SIGNOFF_NETLIST") or ""
    if not given:
        raise FigureError(f"{cell}: no netlist to judge (give --netlist or set SIGNOFF_NETLIST)")
    path = Path(given)
    if not path.is_file():
        raise FigureError(f"{cell}: netlist {path} does not exist")
    undefined = []
    for key, val in figures(cell, path, build).items():
        if val is None:
            undefined.append(key)
        else:
            print(f"{key} = {val:.6g}")
    if undefined:
        raise FigureError(f"{cell}: {', '.join(undefined)} undefined: no reduced model in "
                          f"{path} holds such an element")
    return 0

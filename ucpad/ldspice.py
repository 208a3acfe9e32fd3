from __future__ import annotations

import math

from . import mna
from .liaodai import Element, LDModel, LiaoDaiError, counts


class ModelError(LiaoDaiError):
    """A model subcircuit whose moments cannot be formed; the message names it."""


# TEXT

def _wrap(words: list[str], first: str, width: int = 100) -> list[str]:
    lines = [first]
    for w in words:
        if len(lines[-1]) + 1 + len(w) > width and lines[-1] not in (first, "+"):
            lines.append("+")
        lines[-1] += " " + w
    return lines


def subckt(model: LDModel, name: str) -> str:
    """The model as a SPICE subcircuit ``.subckt name <ports> ... .ends``.

    Values are written with %.17g, so every double survives the round trip. The first
    line is a comment naming the method and the counts.
    """
    if not model.ports:
        raise ModelError(f"{name}: a model with no port")
    n = counts(model)
    head = (f"* Liao-Dai model (Honkala, Building blocks for fast circuit simulation, 5.3): "
            f"{len(model.ports)} ports, {n['r']} R, {n['c']} C, {len(model.internal)} "
            f"internal nodes, {model.parts} parts")
    if model.clamped:
        who, d = model.worst_deficit
        head += f"; clamped, worst deficit {d:.6e} F at {who}"
    lines = [head]
    lines += _wrap(model.ports + [], f".subckt {name}")
    for e in model.elements:
        lines.append(f"{e.name} {e.a} {e.b} {e.value:.17g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def read_subckt(text: str) -> tuple[str, LDModel]:
    """Parse a subcircuit written by :func:`subckt` back to (name, LDModel).

    Accepts comment lines, '+' continuations, R and C lines with a plain number. Any
    other line fails with its line number.
    """
    logical: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not logical:
                raise LiaoDaiError(f"line {no}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s[1:])
        else:
            logical.append((no, s))
    if not logical or not logical[0][1].lower().startswith(".subckt"):
        raise LiaoDaiError("no .subckt line")
    w = logical[0][1].split()
    if len(w) < 3:
        raise LiaoDaiError(f"line {logical[0][0]}: .subckt without name and ports")
    name, ports = w[1], w[2:]
    elements, nodes = [], []
    ended = False
    for no, s in logical[1:]:
        w = s.split()
        if w[0].lower() == ".ends":
            ended = True
            break
        if w[0][0].upper() not in "RC" or len(w) != 4:
            raise LiaoDaiError(f"line {no}: not an R or C line: {s!r}")
        try:
            v = float(w[3])
        except ValueError:
            raise LiaoDaiError(f"line {no}: value {w[3]!r} is not a number") from None
        if not math.isfinite(v) or v < 0:
            raise LiaoDaiError(f"line {no}: value {v!r} is not a finite value >= 0")
        elements.append(Element(w[0][0].upper(), w[0], w[1], w[2], v))
        nodes += [w[1], w[2]]
    if not ended:
        raise LiaoDaiError(f"subckt {name}: no .ends")
    pset = set(ports)
    internal = list(dict.fromkeys(x for x in nodes if x not in pset and x != "0"))
    return name, LDModel(ports=ports, internal=internal, elements=elements)


# STAMPS AND MOMENTS

def element_rows(elements) -> list[tuple]:
    """(a, b, value, name) rows of R or C elements."""
    return [(e.a, e.b, e.value, e.name) for e in elements]


def _nodes(model, port_order: list[str]) -> list[str]:
    """Ports in ``port_order``, then every other node in the order the elements name it
    (ground '0' left out)."""
    taken = set(port_order)
    named = dict.fromkeys(n for e in model.res + model.caps for n in (e.a, e.b))
    return list(port_order) + [n for n in named if n != "0" and n not in taken]


def _port_order(model, port_order, what: str) -> list[str]:
    order = list(model.ports if port_order is None else port_order)
    if not order:
        raise ModelError(f"{what}: no port")
    if sorted(model.ports) != sorted(order):
        raise ModelError(f"{what}: ports {len(model.ports)} differ from the net's "
                         f"terminals {len(order)}")
    devices = getattr(model, "devices", [])
    if devices:
        raise ModelError(f"{what}: holds device {devices[0].name}")
    return order


def stamp_model(model, port_order: list[str] | None = None):
    """(G, C, ports, names) of a model through mna.stamp_named: its ports first, in
    ``port_order`` (the model's own order by default), then its other nodes; ground '0'
    is stamped as the last node and port when a resistor touches it."""
    order = _port_order(model, port_order, "model")
    G, C, ground = mna.stamp_named(_nodes(model, order), element_rows(model.res),
                                   element_rows(model.caps), allow_negative=True)
    ports = list(range(len(order))) + ([ground] if ground is not None else [])
    names = _nodes(model, order) + (["0"] if ground is not None else [])
    return G, C, ports, names


def model_moments(model, port_order: list[str] | None = None,
                  what: str | None = None) -> mna.Moments:
    """M0, M1 (N, N) of a model subcircuit alone, its ports in ``port_order``.

    model: an LDModel or a subcircuit read by ucpad.netlist (ports, res, caps). The
    model is judged, not trusted: negative resistors are stamped as they are, M0 is not
    cleaned, and a resistor to ground shows in M0 (a Liao-Dai port net has none, its m0i0
    is 0).
    """
    what = what or f"model {getattr(model, 'name', '')}".rstrip()
    order = _port_order(model, port_order, what)
    try:
        return mna.network_moments(_nodes(model, order), len(order),
                                   element_rows(model.res), element_rows(model.caps))
    except mna.MNAError as exc:
        raise ModelError(f"{what}: {exc}") from exc

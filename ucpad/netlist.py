"""Reader of the flat SPICE that Magic's ext2spice writes.

One subcircuit: its ports, its devices (X and M lines: nodes, model, parameters), its
resistors and its capacitors. Continuation lines (+) are joined and comment lines (*)
dropped. Any other element letter, a value that is not a SPICE number, an element name
used twice in one subcircuit, or a line outside the subcircuit is an error that names the
file and the line: nothing is skipped.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from .errors import UcpadError

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                  re.IGNORECASE)


class NetlistError(UcpadError):
    """A netlist that cannot be read; the message names the file and line."""


def spice_number(text: str) -> float:
    """Value of a SPICE number such as '0.129f', '24.27', '-0', '1meg'; ValueError if not one."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = _SUFFIX[m.group(2).lower()] if m.group(2) else 1.0
    return float(m.group(1)) * scale


@dataclass
class Device:
    """A device instance: X or M line. nodes in the line's order."""

    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]
    line: int
    text: str


@dataclass
class Element:
    """A two-terminal R or C element with its value in ohm or farad."""

    name: str
    a: str
    b: str
    value: float
    line: int


@dataclass
class Netlist:
    """One flat subcircuit."""

    path: str
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    res: list[Element] = field(default_factory=list)
    caps: list[Element] = field(default_factory=list)

    def nodes(self) -> set[str]:
        """Every node named by a port, device, resistor or capacitor."""
        out = set(self.ports)
        for d in self.devices:
            out.update(d.nodes)
        for e in self.res:
            out.update((e.a, e.b))
        for e in self.caps:
            out.update((e.a, e.b))
        return out


def _logical_lines(raw_lines, where):
    """(first physical line number, joined text) for each logical line."""
    cur, start = None, 0
    for num, raw in enumerate(raw_lines, 1):
        line = raw.rstrip("\n")
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if cur is None:
                raise NetlistError(f"{where}:{num}: continuation line with nothing to continue")
            cur += " " + line[1:].strip()
            continue
        if cur is not None:
            yield start, cur
        cur, start = line.strip(), num
    if cur is not None:
        yield start, cur


def read(path, cell: str | None = None) -> Netlist:
    """Read the flat subcircuit in ``path``.

    cell: the subcircuit's expected name; a file without it raises NetlistError.
    The file must hold exactly one subcircuit.
    """
    subs = read_all(path)
    if len(subs) != 1:
        raise NetlistError(f"{path}: {len(subs)} subcircuits; one flat subcircuit is expected")
    net = next(iter(subs.values()))
    if cell is not None and net.name != cell:
        raise NetlistError(f"{path}: subcircuit is {net.name!r}, expected {cell!r}")

    # SPICE folds node names to one case, so two names that differ only in case are one
    # node to the simulator and two to this reader.
    folded: dict[str, str] = {}
    for node in sorted(net.nodes()):
        other = folded.setdefault(node.lower(), node)
        if other != node:
            raise NetlistError(f"{path}: nodes {other} and {node} of .subckt {net.name} "
                               "differ only in case, and SPICE reads them as one node")
    return net


#: Depth of nested .include files read, by count.
MAX_INCLUDE_DEPTH = 8


def read_all(path, positive_r: bool = True, _subs: dict | None = None,
             _chain: tuple = ()) -> dict[str, Netlist]:
    """Every subcircuit in ``path`` by name (a file of models and the cell that uses them).

    `.include FILE` (quoted or not, relative to the including file) is read in place, as
    SPICE reads it, up to MAX_INCLUDE_DEPTH deep; a file that includes itself, directly or
    through others, is an error that names the chain. Every other line must lie inside a
    subcircuit; a name defined twice is an error. positive_r: a resistor must be > 0 (an
    extracted netlist); with False any finite non-zero value is read, so that a figure
    such as the least resistance of a model can measure a negative one.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    seen = [Path(p).resolve() for p in _chain]
    if path.resolve() in seen:
        loop = _chain[seen.index(path.resolve()):] + (path,)
        raise NetlistError(f"{_chain[-1]}: .include loop: "
                           + " includes ".join(str(p) for p in loop))
    if len(_chain) > MAX_INCLUDE_DEPTH:
        raise NetlistError(f"{path}: .include nested deeper than {MAX_INCLUDE_DEPTH}: "
                           + " includes ".join(str(p) for p in _chain + (path,)))
    subs: dict[str, Netlist] = {} if _subs is None else _subs
    try:
        raw = path.read_bytes()
    except OSError as exc:
        raise NetlistError(f"{path}: cannot be read: {exc.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as exc:
        line = raw.count(b"\n", 0, exc.start) + 1
        raise NetlistError(f"{path}:{line}: not UTF-8 text (byte {raw[exc.start]:#04x})") from None
    _parse(text.splitlines(), str(path), path.parent, positive_r, subs, _chain + (path,))
    if not subs:
        raise NetlistError(f"{path}: no .subckt found")
    return subs


def read_text(text: str, where: str, positive_r: bool = True) -> dict[str, Netlist]:
    """Every subcircuit in the SPICE ``text`` by name, as read_all reads a file; ``where``
    names the text in errors. An .include has no folder to be read from here and fails."""
    subs: dict[str, Netlist] = {}
    _parse(text.splitlines(), where, None, positive_r, subs, ())
    if not subs:
        raise NetlistError(f"{where}: no .subckt found")
    return subs


def _parse(raw_lines, where_file: str, folder: Path | None, positive_r: bool,
           subs: dict[str, Netlist], chain: tuple) -> None:
    net: Netlist | None = None
    seen: dict[str, int] = {}
    for num, text in _logical_lines(raw_lines, where_file):
        tok = text.split()
        head = tok[0].lower()
        where = f"{where_file}:{num}"
        if head == ".include":
            if net is not None:
                raise NetlistError(f"{where}: .include inside .subckt {net.name}")
            arg = text.split(None, 1)[1].strip() if len(tok) > 1 else ""
            arg = arg.strip("'\"")
            if not arg:
                raise NetlistError(f"{where}: .include without a file")
            if folder is None:
                raise NetlistError(f"{where}: .include {arg} in a text that is not a file")
            inc = Path(arg)
            if not inc.is_absolute():
                inc = folder / inc
            read_all(inc, positive_r, subs, chain)
            continue
        if head == ".subckt":
            if net is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {net.name}")
            if len(tok) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if tok[1] in subs:
                raise NetlistError(f"{where}: subcircuit {tok[1]} is defined twice")
            net = Netlist(path=where_file, name=tok[1], ports=tok[2:])
            seen = {}
            continue
        if head == ".ends":
            if net is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            subs[net.name] = net
            net = None
            continue
        if head == ".end":
            continue
        if net is None:
            raise NetlistError(f"{where}: line outside a subcircuit: {text[:60]!r}")

        # SPICE folds names to one case, so X1 and x1 are one element to the simulator
        # and the second line would replace or clash with the first.
        folded = tok[0].lower()
        if folded in seen:
            raise NetlistError(f"{where}: element {tok[0]} of .subckt {net.name} is already "
                               f"named on line {seen[folded]}")
        seen[folded] = num

        kind = head[0]
        try:
            if kind in "xm":
                k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
                if k < 3:
                    raise ValueError("device with no nodes or no model")
                params = {}
                for t in tok[k:]:
                    if "=" not in t:
                        raise ValueError(f"parameter without '=': {t!r}")
                    key, val = t.split("=", 1)
                    params[key.lower()] = val
                net.devices.append(Device(tok[0], tok[1:k - 1], tok[k - 1], params, num, text))
            elif kind in "rc":
                if len(tok) != 4:
                    raise ValueError(f"expected 'NAME a b value', got {len(tok)} fields")
                el = Element(tok[0], tok[1], tok[2], spice_number(tok[3]), num)
                if kind == "r":
                    if positive_r and not el.value > 0:
                        raise ValueError(f"resistor value {tok[3]} is not positive")
                    if el.value == 0 or not math.isfinite(el.value):
                        raise ValueError(f"resistor value {tok[3]} is zero or not finite")
                    net.res.append(el)
                else:
                    if not math.isfinite(el.value):
                        raise ValueError(f"capacitor value {tok[3]} is not finite")
                    net.caps.append(el)
            else:
                raise ValueError(f"element kind {tok[0][0]!r} is not read by this stage")
        except ValueError as exc:
            raise NetlistError(f"{where}: {exc}: {text[:80]!r}") from None
    if net is not None:
        raise NetlistError(f"{where_file}: .subckt {net.name} has no .ends (truncated file?)")

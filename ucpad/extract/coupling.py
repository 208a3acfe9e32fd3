from __future__ import annotations

import shlex
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist import Element, Netlist
from ..errors import UcpadError

#: Magic writes `cap` values in attofarad (cscale 1 of the .ext scale line).
AF = 1e-18
#: ext2spice prints capacitances with 5 decimals of fF or pF: a printed value differs
#: from the records' sum by at most half a unit of its last digit, 5e-6 pF = 5 aF.
PRINT_ABS = 5.0e-18
PRINT_REL = 1e-4


class CouplingError(UcpadError):
    """The RC netlist and the .ext coupling records disagree."""


def ext_couplings(path) -> dict[frozenset, float]:
    """Summed coupling capacitance in farad per unordered node pair, from `cap` records.

    Also checks the scale line: a cscale other than 1 is an error (values would not be aF).
    """
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such .ext file")
    out: dict[frozenset, float] = defaultdict(float)
    scale_seen = False
    with open(path, encoding="utf-8", errors="replace") as fh:
        for num, line in enumerate(fh, 1):
            if line.startswith("scale "):
                tok = line.split()
                if len(tok) != 4 or tok[2] != "1":
                    raise CouplingError(f"{path}:{num}: scale line {line.strip()!r}: cscale "
                                        "is not 1, so cap values are not attofarad")
                scale_seen = True
            elif line.startswith("cap "):
                try:
                    tok = shlex.split(line)
                    a, b, val = tok[1], tok[2], float(tok[3])
                except (ValueError, IndexError):
                    raise CouplingError(f"{path}:{num}: garbled cap record {line.strip()!r}") \
                        from None
                if a == b:
                    continue
                out[frozenset((a, b))] += val * AF
    if not scale_seen:
        raise CouplingError(f"{path}: no scale line")
    return dict(out)


@dataclass
class Correction:
    """What the correction did, for the report (values in farad)."""

    removed: int = 0
    removed_f: float = 0.0
    kept_at_other_end: int = 0
    kept_f: float = 0.0
    by_net: dict = field(default_factory=dict)   # signal-net node -> removed farad


def count_coupling_once(rc: Netlist, couplings: dict[frozenset, float], signal_nodes: set[str],
                        supplies: set[str], substrate: str) -> tuple[Netlist, Correction]:
    """RC netlist with each signal net's coupling capacitance counted once.

    Magic 8.3.629's resistance extraction moves each coupling capacitance of a net it
    splits into grounded capacitors on that net's new nodes (to the substrate node), and
    ext2spice still writes the original coupling capacitor on the net's original node when
    a new node keeps that name. Each coupling capacitance of a signal net is then counted
    twice. Measured on both pads, a signal net's RC total exceeded its C-only total by its
    coupling total, to within 0.5% on most nets. Magic's issue tracker describes the
    mechanism in issue 550, "extresist converts coupling capacitance to substrate
    capacitance and can double-count preserved coupling caps".

    We keep Magic's grounded, distributed copy on the signal nets, because port nets are
    modelled with their coupling grounded, and remove the original coupling capacitors that
    touch a signal net. Each is found by its node pair among the `.ext` file's `cap`
    records and must carry their summed value. Where the other end is a net that is not
    split (an internal net or a well), that end keeps the load as a capacitor of the same
    value to the substrate node. Otherwise the internal net would lose that capacitance when
    the port net is replaced by its model. A coupling between two signal nets is in both
    nets' grounded copies already. A record whose signal-net node exists but has no such
    capacitor, or a capacitor whose value differs from its records, fails the stage.

    signal_nodes: every node of every signal net (resistor-connected components of the
    signal pins). supplies: supply pin names (a load there needs no keeping).
    """
    nodes = rc.nodes()
    by_pair: dict[frozenset, list[Element]] = defaultdict(list)
    for e in rc.caps:
        if e.a != e.b:
            by_pair[frozenset((e.a, e.b))].append(e)
    drop: set[int] = set()
    added: list[Element] = []
    fix = Correction()
    for pair, value in sorted(couplings.items(), key=lambda kv: sorted(kv[0])):
        a, b = sorted(pair)
        on_a, on_b = a in signal_nodes, b in signal_nodes
        if not on_a and not on_b:
            continue
        if substrate in pair:
            raise CouplingError(f"coupling record between {a} and the substrate node "
                                f"{substrate}: cannot tell it from substrate capacitance")
        present = [n for n in (a, b) if n in signal_nodes and n in nodes]
        elems = by_pair.get(pair, [])
        if present and not elems:
            raise CouplingError(f"coupling record {a} - {b} ({value / 1e-15:.5g} fF) has no "
                                f"capacitor in {rc.path}")
        if elems:
            got = sum(e.value for e in elems)
            if abs(got - value) > max(PRINT_ABS * len(elems), PRINT_REL * abs(value)):
                raise CouplingError(f"capacitor(s) {', '.join(e.name for e in elems)} between "
                                    f"{a} and {b}: {got:.6e} F, but the .ext records sum to "
                                    f"{value:.6e} F")
            for e in elems:
                drop.add(id(e))
            fix.removed += len(elems)
            fix.removed_f += got
        for n, on in ((a, on_a), (b, on_b)):
            if on:
                fix.by_net[n] = fix.by_net.get(n, 0.0) + value
        for other, on in ((a, on_a), (b, on_b)):
            if on or other in supplies or other == substrate:
                continue
            added.append(Element(f"Ckeep{len(added)}", other, substrate, value, 0))
            fix.kept_at_other_end += 1
            fix.kept_f += value
    out = Netlist(path=rc.path, name=rc.name, ports=list(rc.ports), devices=rc.devices,
                  res=rc.res, caps=[e for e in rc.caps if id(e) not in drop] + added)
    return out, fix


def write_spice(nl: Netlist, path, header: str) -> None:
    """Write a flat netlist as SPICE: devices as read, then R and C with %.17g values."""
    lines = [f"* {header}", f".subckt {nl.name} " + " ".join(nl.ports)]
    lines += [d.text for d in nl.devices]
    lines += [f"{e.name} {e.a} {e.b} {e.value:.17g}" for e in nl.res]
    lines += [f"{e.name} {e.a} {e.b} {e.value:.17g}" for e in nl.caps]
    lines.append(".ends")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")

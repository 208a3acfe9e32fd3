from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass

from ..netlist import Netlist
from ..portnet import PortNet
from ..errors import UcpadError

# Pads whose named pin is driven both ways: from the pin and from the output drivers'
# drains. The reset pad's PAD also touches driver cells, but they are tied off.
BOTH_WAYS = {"sky130_fd_io__top_gpiov2": ("PAD",)}


class DriveError(UcpadError):
    """A port net whose driver cannot be placed; the message names the net."""


@dataclass(frozen=True)
class Drive:
    """One way of driving a port net. Indices are terminal positions (net.port_nodes)."""

    name: str                 # "pin" or "devices"
    driver: tuple[int, ...]   # tied to one source
    far: tuple[int, ...]      # loaded and measured
    pin: int | None = None    # far terminal that takes the pin load


def device_roles(nl: Netlist) -> dict[str, set[str]]:
    """What each node is to the devices on it: "sd" (a transistor's source or drain),
    "end" (a resistor's or diode's end), "gate" or "body". An unknown model raises."""
    roles: dict[str, set[str]] = defaultdict(set)
    for d in nl.devices:
        model = d.model.lower()
        if "fet" in model and len(d.nodes) == 4:
            drain, gate, source, body = d.nodes
            roles[drain].add("sd")
            roles[source].add("sd")
            roles[gate].add("gate")
            roles[body].add("body")
        elif ("__res_" in model or "diode" in model) and len(d.nodes) in (2, 3):
            roles[d.nodes[0]].add("end")
            roles[d.nodes[1]].add("end")
            if len(d.nodes) == 3:
                roles[d.nodes[2]].add("body")
        else:
            raise DriveError(f"device {d.name}: model {d.model} with {len(d.nodes)} nodes "
                             f"is neither a transistor nor a resistor or diode")
    return roles


def drives(net: PortNet, roles: dict[str, set[str]], direction: str, cell: str) -> list[Drive]:
    """The drives of a port net (an empty list for a net with one terminal).

    An output is driven from every terminal where a device can drive it, tied to one
    source. Any other net is driven from its first pin; a pad listed in BOTH_WAYS is also
    driven from its transistors' sources and drains, with its first pin loaded.
    """
    nodes = net.port_nodes
    if len(nodes) == 1:
        return []
    pins = range(len(net.pins))
    inner = [k for k in range(len(nodes)) if k not in pins]

    if direction == "output":
        driver = tuple(k for k in inner if roles.get(nodes[k], set()) & {"sd", "end"})
        if not driver:
            raise DriveError(f"{cell} {net.name}: output with no device that can drive it")
        far = tuple(k for k in range(len(nodes)) if k not in driver)
        return [Drive("devices", driver, far)]

    out = [Drive("pin", (0,), tuple(range(1, len(nodes))))]
    if net.name in BOTH_WAYS.get(cell, ()):
        driver = tuple(k for k in inner if "sd" in roles.get(nodes[k], set()))
        if not driver:
            raise DriveError(f"{cell} {net.name}: no transistor drives it")
        far = tuple(k for k in range(len(nodes)) if k not in driver)
        out.append(Drive("devices", driver, far, pin=0))
    return out

from __future__ import annotations

import math
import re

from ..errors import InputError

# ngspice's `rusage all` names, by the figure of a report
READ = {"read_seconds": "Total elapsed time (seconds)",
        "loading_seconds": "Netlist loading time",
        "expansion_seconds": "Subckt and Param expansion time",
        "parsing_seconds": "Netlist parsing time"}
TRANSIENT = {"tran_seconds": "Transient analysis time",
             "load_seconds": "Transient load time",
             "factor_seconds": "Transient factor time",
             "solve_seconds": "Transient solve time"}
COUNTS = {"equations": "Circuit Equations",
          "accepted": "Accepted timepoints",
          "rejected": "Rejected timepoints"}
ELAPSED = READ["read_seconds"]

_ENTRY = re.compile(r"^\s*([A-Za-z][A-Za-z .()/\-]*?)\s*=\s*(.*?)\s*$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class UsageError(InputError):
    """A usage block that is missing, short or garbled; the message names the log."""


def blocks(stdout: str) -> list[dict[str, str]]:
    """Every `rusage all` block of a session, each entry's value as printed. A block opens
    at the elapsed time and runs over blank lines to the first line that is not
    `name = value`."""
    out: list[dict[str, str]] = []
    block = None
    for line in stdout.splitlines():
        if line.strip().startswith(ELAPSED):
            block = {}
            out.append(block)
        if block is None or not line.strip():
            continue
        m = _ENTRY.match(line)
        if m:
            block.setdefault(m.group(1), m.group(2))
        else:
            block = None
    return out


def expect(usage: list[dict], count: int, where: str) -> None:
    if len(usage) != count:
        raise UsageError(f"{where}: ngspice printed {len(usage)} usage blocks, not {count}")


def number(usage: list[dict], block: int, key: str, where: str) -> float:
    """The entry as a finite number at or above 0."""
    if key not in usage[block]:
        raise UsageError(f"{where}: usage block {block + 1} has no {key!r}")
    text = usage[block][key]
    if not _NUMBER.fullmatch(text):
        raise UsageError(f"{where}: usage block {block + 1}: {key} = {text!r} is not a number")
    value = float(text)
    if not (math.isfinite(value) and value >= 0):
        raise UsageError(f"{where}: usage block {block + 1}: {key} = {value}")
    return value


def count(usage: list[dict], block: int, key: str, where: str) -> int:
    value = number(usage, block, key, where)
    if value != int(value):
        raise UsageError(f"{where}: usage block {block + 1}: {key} = {value} is not a count")
    return int(value)


def step(usage: list[dict], before: int, after: int, key: str, where: str) -> float:
    """How much a running total grew from one block to a later one."""
    grown = number(usage, after, key, where) - number(usage, before, key, where)
    if grown < 0:
        raise UsageError(f"{where}: {key} went back from usage block {before + 1} to "
                         f"{after + 1}")
    return grown

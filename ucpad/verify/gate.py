from __future__ import annotations

import math

from ..pick import Pick

REL = 0.05          # the step gate: 5 % of t50(full),
FLOOR = 2e-12       # or 2 ps, whichever is larger

ELMORE_REL = 0.01       # Elmore against t50(full) at the slow edge: 1 %,
ELMORE_FLOOR = 0.05e-12  # or 0.05 ps
ELMORE_EDGE_ELMORES = 20  # on cases whose edge is 20 Elmore delays or more


def excess(t_model: float, t_full: float, rel: float = REL, floor: float = FLOOR) -> float:
    """|t_model - t_full| past max(rel * |t_full|, floor), in seconds; > 0 misses."""
    for value in (t_model, t_full):
        if value is None or not math.isfinite(value):
            raise ValueError(f"t50 {value!r} is not a measured delay")
    return abs(t_model - t_full) - max(rel * abs(t_full), floor)


def holds(t_model: float, t_full: float) -> bool:
    return excess(t_model, t_full) <= 0


def elmore_excess(t_full: float, elmore: float) -> float:
    return excess(elmore, t_full, ELMORE_REL, ELMORE_FLOOR)


def worst_pick(rows: list[dict], key: str) -> Pick:
    """Pick of the largest rows[key] (a NaN is inf), the row as its ``who``."""
    pick = Pick()
    for row in rows:
        pick.offer(row[key], row)
    return pick


def worst(rows: list[dict], key: str) -> dict | None:
    """The row with the largest rows[key] (a NaN is the largest); the first of equals;
    None for no row."""
    return worst_pick(rows, key).who

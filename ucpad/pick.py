from __future__ import annotations

import math


class Pick:
    """The greatest (least=True: the least) of the values offered, and the first to offer
    it; value stays None until something is offered. A NaN counts as inf (-inf for a
    least), because max() and min() pass over a NaN and a broken figure would pass."""

    def __init__(self, least: bool = False):
        self.least = least
        self.value: float | None = None
        self.who = None

    def offer(self, value: float, who=None) -> None:
        value = float(value)
        if math.isnan(value):
            value = -math.inf if self.least else math.inf
        if (self.value is None
                or (value < self.value if self.least else value > self.value)):
            self.value, self.who = value, who


def greatest(values) -> float | None:
    """The greatest of ``values`` by Pick (a NaN is inf); None when there is none."""
    pick = Pick()
    for value in values:
        pick.offer(value)
    return pick.value


def least(values) -> float | None:
    """The least of ``values`` by Pick (a NaN is -inf); None when there is none."""
    pick = Pick(least=True)
    for value in values:
        pick.offer(value)
    return pick.value

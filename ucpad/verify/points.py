from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .drive import Drive

FF, PF, PS = 1e-15, 1e-12, 1e-12

# Training points span the held-out ones, so a choice made on them is never extrapolated.
SETS = {
    "training": dict(loads=(0.3 * FF, 300 * FF), pin_loads=(0.5 * PF, 30 * PF),
                     edges=(2 * PS, 500 * PS)),
    "held_out": dict(loads=(0.5 * FF, 5 * FF, 50 * FF, 200 * FF), pin_loads=(1 * PF, 20 * PF),
                     edges=(3 * PS, 30 * PS, 300 * PS)),
}

FAR_LOAD_WITH_PIN = 5 * FF   # other far ports while the pin carries the pin load


@dataclass(frozen=True)
class Point:
    load: float   # every far port, or the pin alone when the drive has a pin load
    edge: float   # 0-100 %


def points(drive: Drive, which: str) -> list[Point]:
    """Loads crossed with edges; a drive with a pin load sweeps the pin load only."""
    s = SETS[which]
    loads = s["pin_loads"] if drive.pin is not None else s["loads"]
    return [Point(load, edge) for load in loads for edge in s["edges"]]


def far_loads(drive: Drive, point: Point) -> np.ndarray:
    """Load capacitance of each far port, in drive.far order."""
    if drive.pin is None:
        return np.full(len(drive.far), point.load)
    return np.array([point.load if k == drive.pin else FAR_LOAD_WITH_PIN for k in drive.far])

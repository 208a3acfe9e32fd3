from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import UcpadError
from .drive import Drive

TEMPLATE = Path(__file__).resolve().parents[2] / "decks" / "step.sp"

WINDOW_ELMORES = 20    # stop time: 20 times the largest Elmore delay,
WINDOW_EDGES = 3       # and at least three edges
STEPS_AN_EDGE = 10     # step bound: a tenth of the edge,
STEPS_A_WINDOW = 100   # and a hundredth of the window


class DeckError(UcpadError):
    """The step deck cannot be written."""


@dataclass(frozen=True)
class Case:
    edge: float
    loads: tuple[float, ...]   # one a far port, drive.far order
    elmore: float              # largest Elmore delay of the far ports with these loads


def window(edge: float, elmore: float) -> float:
    """Stop time of a case; the ramp starts at 0."""
    if not (edge > 0 and elmore >= 0 and np.isfinite(elmore)):
        raise ValueError(f"edge {edge!r} and Elmore delay {elmore!r} give no window")
    return max(WINDOW_ELMORES * elmore, WINDOW_EDGES * edge)


def step_bound(edge: float, stop: float) -> float:
    return min(edge / STEPS_AN_EDGE, stop / STEPS_A_WINDOW)


def measure_name(case: int, far: int) -> str:
    return f"t50_c{case}_p{far}"


def node(drive: Drive, terminal: int) -> str:
    return "drv" if terminal in drive.driver else f"f{terminal}"


def deck_text(title: str, model: str, subckt: str, n_terminals: int, drive: Drive,
              cases: list[Case]) -> str:
    """A step deck of one model and drive, every case in one ngspice session."""
    if not cases:
        raise ValueError(f"{title}: no case")
    for c, case in enumerate(cases):
        if len(case.loads) != len(drive.far):
            raise ValueError(f"{title}: case {c} has {len(case.loads)} loads for "
                             f"{len(drive.far)} far ports")
    instance = "xdut " + " ".join(node(drive, k) for k in range(n_terminals)) + f" {subckt}"
    loads = "\n".join(f"cf{k} f{k} 0 {cases[0].loads[i]!r}" for i, k in enumerate(drive.far))

    lines = []
    for c, case in enumerate(cases):
        stop = window(case.edge, case.elmore)
        step = step_bound(case.edge, stop)
        lines += [f"alter cf{k} = {case.loads[i]!r}" for i, k in enumerate(drive.far)]
        lines.append(f"alter @vdrv[pwl] = [ 0 0 {case.edge!r} 1 ]")
        lines.append(f"tran {step!r} {stop!r} 0 {step!r}")
        lines += [f"meas tran {measure_name(c, i)} trig v(drv) val=0.5 rise=1 "
                  f"targ v(f{k}) val=0.5 rise=1" for i, k in enumerate(drive.far)]
        lines.append(f'echo "ucpad case {c} end"')
        lines.append("destroy all")

    try:
        template = TEMPLATE.read_text()
    except OSError as exc:
        raise DeckError(f"{title}: the step deck template {TEMPLATE} cannot be read: "
                        f"{exc.strerror}") from exc
    return template.format(title=title, model=model.rstrip("\n"),
                                       instance=instance, edge0=repr(cases[0].edge),
                                       loads=loads, cases="\n".join(lines))

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import UcpadError
from ..padbias import Bias

TEMPLATE = Path(__file__).resolve().parents[2] / "decks" / "pincap.sp"
RAMP = 20e-9            # s, the pin from its low to its high rail
RAMP_STEPS = 200        # maximum time step: the ramp over this


class PinCapError(UcpadError):
    """A pin-capacitance deck or run that cannot be read; the message names the file."""


def _source_name(pin: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", pin).lower()


def deck_text(b: Bias, header: str, netlist: str, label: str, added: float = 0.0,
              template: Path = TEMPLATE) -> str:
    """The deck that ramps the mode's input pin on one netlist, with ``added`` farads from
    the pin to ground."""
    pin = b.input_pin
    low, high = b.rails[pin]
    if not (math.isfinite(added) and added >= 0):
        raise PinCapError(f"{b.cell}: an added capacitance of {added!r} F is not a capacitor")
    try:
        text = Path(template).read_text()
    except OSError as exc:
        raise PinCapError(f"{b.cell}: the pin-capacitance deck template {template} cannot be "
                          f"read: {exc.strerror}") from None
    step = RAMP / RAMP_STEPS
    return text.format(
        title=f"{b.cell} {pin}, {b.mode} mode, {label} netlist, corner {b.corner}",
        header=header, netlist=netlist, output=b.output_pin,
        supplies="\n".join(f"v_{_source_name(p)} {p} 0 {v!r}" for p, v in b.supplies.items()),
        levels="\n".join(f"v_{_source_name(p)} {p} 0 {v!r}" for p, v in b.levels.items()),
        dc_paths="\n".join(f"r_{_source_name(p)} {p} {path.ground} {path.ohms!r}"
                           for p, path in b.dc_paths.items()) or "* none",
        pin=pin, low=repr(low), high=repr(high), ramp=repr(RAMP), step=repr(step),
        added=f"cadded {pin} 0 {added!r}" if added else "* none",
        ports=" ".join(b.ports), cell=b.cell)


# RUN OUTPUT

_CHARGE = re.compile(r"^\s*charge\s*=\s*(\S+)", re.IGNORECASE)
_FAILED = re.compile(r"^\s*meas\s+tran\s+charge\b.*\bfailed!", re.IGNORECASE)
_ERROR = re.compile(r"\berror\b", re.IGNORECASE)
_STDOUT_ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small",
                           re.IGNORECASE)


@dataclass(frozen=True)
class Charge:
    coulombs: float | None      # delivered into the pin over the ramp
    error: str | None = None


def parse(stdout: str, stderr: str, where: str = "ngspice") -> Charge:
    """The charge that the ramp's source delivered into the pin. ngspice's current of a
    voltage source flows into its positive node from outside, so the charge is minus the
    integral. An error, a failed measure or a session that did not end give no charge; a
    measure that is not a number raises PinCapError."""
    for line in stdout.splitlines():
        if _STDOUT_ERROR.search(line):
            return Charge(None, f"ngspice: {line.strip()}")
    for line in stderr.splitlines():
        if _ERROR.search(line):
            return Charge(None, f"ngspice: {line.strip()}")
    if "ucpad pincap end" not in stdout:
        return Charge(None, "ngspice: the session did not reach its end")
    value = None
    for no, line in enumerate(stdout.splitlines(), 1):
        if _FAILED.match(line):
            return Charge(None, "the charge measure failed")
        m = _CHARGE.match(line)
        if m:
            try:
                value = float(m.group(1))
            except ValueError:
                raise PinCapError(f"{where}:{no}: charge is not a number: "
                                  f"{m.group(1)!r}") from None
            if not math.isfinite(value):
                raise PinCapError(f"{where}:{no}: charge = {m.group(1)}")
    if value is None:
        return Charge(None, "no charge measure printed")
    return Charge(-value)


def capacitance(charge: Charge, b: Bias) -> tuple[float | None, str | None]:
    """Charge over the pin's swing, or None with the reason. A pin that gave charge back
    over a rising ramp has no capacitance to report."""
    if charge.coulombs is None:
        return None, charge.error
    low, high = b.rails[b.input_pin]
    farads = charge.coulombs / (high - low)
    if not farads > 0:
        return None, f"the pin took {charge.coulombs!r} C over a rising ramp"
    return farads, None


# NETLIST WITHOUT DEVICES

def without_devices(text: str, devices: list[str], where: str) -> str:
    """``text`` with the statement of each named device deleted, its + lines and the
    comment lines among them too. A device found other than exactly once fails."""
    wanted = {name.lower(): name for name in devices}
    found = dict.fromkeys(wanted, 0)
    out, dropping = [], False
    for line in text.split("\n"):
        stripped = line.strip()
        if dropping and (stripped.startswith(("+", "*")) or not stripped):
            continue
        dropping = False
        first = stripped.split()[0].lower() if stripped else ""
        if first in wanted:
            found[first] += 1
            dropping = True
            continue
        out.append(line)
    wrong = [f"{wanted[name]} {count} times" for name, count in found.items() if count != 1]
    if wrong:
        raise PinCapError(f"{where}: each device to leave out must be found once: "
                          + ", ".join(wrong))
    return "\n".join(out)

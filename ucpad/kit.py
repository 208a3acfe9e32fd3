"""The process kit and the cells of this project.

Only the kit on this machine is served: sky130A under $PDK_ROOT. A kit name that is not
installed, or a cell that the kit does not hold, is an error naming it.
"""

from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path
from .errors import UcpadError

#: Short names (used by the benches and the command line) and the kit's cell names.
CELLS = {
    "gpiov2": "sky130_fd_io__top_gpiov2",
    "xres4v2": "sky130_fd_io__top_xres4v2",
}
DEFAULT_CELLS = ("gpiov2", "xres4v2")

#: Corners: process, vdd (VCCD), vddio, temperature.
CORNERS = {
    "tt": dict(process="tt", vdd=1.80, vddio=3.30, temp=25),
    "ss": dict(process="ss", vdd=1.60, vddio=3.00, temp=100),
    "ff": dict(process="ff", vdd=1.95, vddio=5.50, temp=-40),
}
DEFAULT_CORNER = "tt"

#: Signal pins that are not named in Magic's `extresist include`, with the label that is
#: named in their place. The GPIO's PAD net crashes Magic's resistance extraction when
#: named by its metal5 label PAD, and extracts when named by its metal4 label
#: PAD_A_NOESD_H, which is one wire with it.
INCLUDE_BY_OTHER_LABEL = {
    "sky130_fd_io__top_gpiov2": {"PAD": "PAD_A_NOESD_H"},
}


class KitError(UcpadError):
    """An unknown kit, a missing kit file or a cell the kit does not hold."""


@dataclass(frozen=True)
class Pin:
    """A pin of the kit cell, from its top .mag: `port` line index, class and direction."""

    name: str
    index: int
    klass: str          # signal, power or ground
    direction: str      # input, output or bidirectional

    @property
    def is_signal(self) -> bool:
        return self.klass == "signal"


@dataclass(frozen=True)
class Kit:
    """Paths of one installed kit."""

    name: str
    root: Path

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def io_mag(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_io" / "mag"

    @property
    def io_lib(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_io" / "lib"

    @property
    def io_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_io" / "spice" / "sky130_fd_io.spice"

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    def cell_mag(self, cell: str) -> Path:
        path = self.io_mag / f"{cell}.mag"
        if not path.is_file():
            raise KitError(f"kit {self.name} has no layout for cell {cell!r} ({path})")
        return path


def kit(name: "str | Kit | None" = None) -> Kit:
    """The installed kit `name` (default $PDK, else sky130A) under $PDK_ROOT; a Kit is
    returned as it is."""
    if isinstance(name, Kit):
        return name
    name = name or os.environ.get("PDK") or "sky130A"
    if name != "sky130A":
        raise KitError(f"kit {name!r} is not served: this project models sky130A pads only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: no process kit to read")
    root = Path(pdk_root) / name
    if not (root / "libs.tech").is_dir():
        raise KitError(f"kit {name!r} is not installed under {pdk_root}")
    return Kit(name=name, root=root)


def cell_name(short_or_full: str) -> str:
    """Kit cell name of a short name (gpiov2) or of a full name; KitError if neither."""
    if short_or_full in CELLS:
        return CELLS[short_or_full]
    if short_or_full in CELLS.values():
        return short_or_full
    raise KitError(f"cell {short_or_full!r} is not one of this project's cells: "
                   f"{', '.join(CELLS)}")


def short_name(cell: str) -> str:
    for short, full in CELLS.items():
        if full == cell or short == cell:
            return short
    raise KitError(f"cell {cell!r} is not one of this project's cells")


def mag_labels(text: str) -> str:
    """The `<< labels >>` section of a .mag text, up to the next section."""
    start = text.find("<< labels >>")
    if start < 0:
        raise KitError("the layout has no << labels >> section")
    rest = text[start + len("<< labels >>"):]
    end = rest.find("\n<< ")
    return text[start:start + len("<< labels >>") + (end if end >= 0 else len(rest))] + "\n"


def pins(mag_text: str) -> list[Pin]:
    """Pins of a cell from the label section of its top .mag: one per port index.

    Each `flabel`/`rlabel` line followed by `port N use class direction` is one label of
    pin N; labels on the comment layer that carry no port are not pins.
    """
    lines = mag_labels(mag_text).splitlines()
    by_index: dict[int, Pin] = {}
    label = None
    for num, line in enumerate(lines):
        tok = line.split()
        if not tok:
            continue
        if tok[0] in ("flabel", "rlabel"):
            label = tok[-1]
        elif tok[0] == "port":
            if label is None or len(tok) < 4:
                raise KitError(f"label section line {num}: port line without its label: {line!r}")
            try:
                index = int(tok[1])
            except ValueError:
                raise KitError(f"label section line {num}: port number {tok[1]!r} "
                               f"is not an integer: {line!r}") from None
            use = tok[3] if len(tok) > 3 else ""
            direction = tok[4] if len(tok) > 4 else ""
            pin = Pin(label, index, use, direction)
            old = by_index.get(index)
            if old is not None and old.name != label:
                raise KitError(f"port {index} carries two names: {old.name}, {label}")
            by_index[index] = pin
            label = None
    if not by_index:
        raise KitError("the layout's labels carry no port")
    return [by_index[i] for i in sorted(by_index)]


def cell_pins(k: Kit, cell: str) -> list[Pin]:
    """Pins of a kit cell, read from its top .mag; an error names the cell and the file."""
    path = k.cell_mag(cell)
    try:
        return pins(path.read_text(encoding="utf-8", errors="replace"))
    except KitError as exc:
        raise KitError(f"{cell}: {path}: {exc}") from None


def kit_ports(k: Kit, cell: str) -> list[str]:
    """Port order of the cell's .SUBCKT line in the kit's SPICE view."""
    if not k.io_spice.is_file():
        raise KitError(f"{cell}: kit {k.name} has no SPICE view {k.io_spice}, which "
                       "gives the port order of the assembled netlist")
    return subckt_ports(k.io_spice.read_text(encoding="utf-8", errors="replace"), cell,
                        str(k.io_spice))


def subckt_ports(text: str, cell: str, where: str = "netlist") -> list[str]:
    """Ports of `.SUBCKT cell` in SPICE text: its line and every `+` line after it;
    comment and blank lines between them are passed over, as SPICE reads them."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = tok[2:]
            for nxt in lines[i + 1:]:
                s = nxt.strip()
                if not s or s.startswith("*"):
                    continue
                if not s.startswith("+"):
                    break
                ports += s[1:].split()
            return ports
    raise KitError(f"{where} has no .SUBCKT {cell}")

"""Where the stages read and write under the build folder, and the pad's pins.

build/extract/SHORT/   CELL.rc.spice, CELL.c.spice, pins.json, report.json (extract)
build/reduce/SHORT/    CELL__PIN.sp a port net, report.json (reduce)
build/verify/SHORT/    report.json, CELL__PIN__prima.sp, runs/ (verify)
build/CORNER/CELL.sp   the assembled netlist, with its record CELL.json (assemble)
build/CORNER/CELL.full.sp  the extracted RC netlist under the same ports (assemble)

SHORT is the cell's short name (gpiov2, xres4v2). Each stage writes its folder whole or
not at all (fresh_folder), and its report.json records the SHA-256 of what it read and
wrote (ucpad.record). pins.json is written by the extraction from the kit's layout: one
record a pin, with its name and class (signal, power, ground).
"""

from __future__ import annotations

import json
import os
import re
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

from . import kit as kitmod
from .errors import InputError
from .netlist import read as read_netlist
from .portnet import PortNet, port_nets

#: The repository's folder of short committed reports (written by `ucpad report` only).
REPORTS_DIR = Path(__file__).resolve().parents[1] / "reports"


def model_name(cell: str, pin: str) -> str:
    """Subcircuit name of a port net's model: CELL__PIN, with [ ] and other marks as _."""
    return f"{cell}__{re.sub(r'[^A-Za-z0-9_]', '_', pin)}"


def extract_dir(build: Path, cell: str) -> Path:
    return Path(build) / "extract" / kitmod.short_name(cell)


#: Folder of each net's candidate models, inside the reduction's folder
LADDER = "ladder"


def ladder_file(name: str, tag: str) -> str:
    """File name of one candidate model of the subcircuit ``name``."""
    return f"{name}__{tag}.sp"


def reduce_dir(build: Path, cell: str) -> Path:
    return Path(build) / "reduce" / kitmod.short_name(cell)


def verify_dir(build: Path, cell: str) -> Path:
    return Path(build) / "verify" / kitmod.short_name(cell)


def proof_report_path(build: Path, cell: str) -> Path:
    return verify_dir(build, cell) / "report.json"


def assembled_path(build: Path, cell: str, corner: str) -> Path:
    return Path(build) / corner / f"{cell}.sp"


def full_path(build: Path, cell: str, corner: str) -> Path:
    return Path(build) / corner / f"{cell}.full.sp"


def rc_netlist_path(build: Path, cell: str) -> Path:
    return extract_dir(build, cell) / f"{cell}.rc.spice"


# WHOLE OR NOTHING

def _remove(path: Path) -> None:
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    elif path.exists() or path.is_symlink():
        path.unlink()


def _temp_beside(final: Path) -> Path:
    try:
        final.parent.mkdir(parents=True, exist_ok=True)
        temp = Path(tempfile.mkdtemp(prefix=f".{final.name}.", suffix=".tmp",
                                     dir=final.parent))
    except OSError as exc:
        raise InputError(f"cannot write under {final.parent}: {exc.strerror} (is the "
                         f"build folder read-only, or a file where a folder should be?)") from None
    temp.chmod(0o755)
    return temp


@contextmanager
def fresh_folder(final: Path):
    """Yield a new folder beside ``final`` (same file system) for a stage to write into.
    On success it replaces ``final``; on any failure it is removed and so is the old
    ``final``, so that no later stage reads the output of an earlier run."""
    final = Path(final)
    temp = _temp_beside(final)
    try:
        yield temp
    except BaseException:
        shutil.rmtree(temp, ignore_errors=True)
        _remove(final)
        raise

    # An interrupt can land between removing the old folder and renaming the new one.
    # Unless the new one is already in place, both go.
    try:
        _remove(final)
        os.rename(temp, final)
    except BaseException:
        if temp.exists():
            shutil.rmtree(temp, ignore_errors=True)
            _remove(final)
        raise


@contextmanager
def fresh_files(folder: Path, names: list[str]):
    """As fresh_folder for files that share a folder with other cells' files: yields a
    new folder to write ``names`` into and moves them into ``folder`` on success. The
    last name is moved last and removed first, so a record named last never stands
    beside a half-written set."""
    folder = Path(folder)
    temp = _temp_beside(folder / f"{names[0]}.d")
    try:
        yield temp
    except BaseException:
        shutil.rmtree(temp, ignore_errors=True)
        for name in reversed(names):
            _remove(folder / name)
        raise
    try:
        _remove(folder / names[-1])
        for name in names:
            os.replace(temp / name, folder / name)

    # stopped before the record was in place: no file of the set is left
    except BaseException:
        if (temp / names[-1]).exists():
            for name in reversed(names):
                _remove(folder / name)
        raise
    finally:
        shutil.rmtree(temp, ignore_errors=True)


# PINS

def pins_by_class(build: Path, cell: str, kit=None) -> dict[str, list[str]]:
    """Pin names by class (signal, power, ground) in kit order, from the extraction's
    pins.json, which must list exactly the kit cell's own pins with their classes; a
    missing, garbled or differing file, or a cell with no signal pin, raises InputError
    naming the file."""
    k = kitmod.kit(kit)
    path = extract_dir(build, cell) / "pins.json"
    if not path.is_file():
        raise InputError(f"{cell}: {path} is missing: run `ucpad extract` first")
    try:
        records = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise InputError(f"{cell}: {path}: not valid JSON: {exc}") from exc
    out: dict[str, list[str]] = {"signal": [], "power": [], "ground": []}
    if not isinstance(records, list):
        raise InputError(f"{cell}: {path}: not a list of pin records")
    listed: dict[str, str] = {}
    for p in records:
        if (not isinstance(p, dict) or not isinstance(p.get("name"), str)
                or not isinstance(p.get("class"), str) or p["class"] not in out):
            raise InputError(f"{cell}: {path}: pin record {p!r} has no name or no class of "
                             f"{sorted(out)}")
        if p["name"] in listed:
            raise InputError(f"{cell}: {path}: pin {p['name']} is listed twice")
        listed[p["name"]] = p["class"]

    # A pin left out or reclassified here changes which nets are reduced and which are
    # held as AC ground, with no other stage to notice, so the file must match the layout.
    kit_pins = {pin.name: pin.klass for pin in kitmod.cell_pins(k, cell)}
    problems = [f"pin {name} ({klass}) is missing" for name, klass in kit_pins.items()
                if name not in listed]
    problems += [f"pin {name} is not a pin of the kit cell" for name in listed
                 if name not in kit_pins]
    problems += [f"pin {name} is {listed[name]} where the kit has {klass}"
                 for name, klass in kit_pins.items() if name in listed and listed[name] != klass]
    if problems:
        raise InputError(f"{cell}: {path} differs from the kit's layout "
                         f"{k.cell_mag(cell)}: {'; '.join(problems)}")

    for name, klass in kit_pins.items():
        out[klass].append(name)
    if not out["signal"]:
        raise InputError(f"{cell}: {path} lists no signal pin")
    return out


def signal_pins(build: Path, cell: str, kit=None) -> list[str]:
    """Signal pins in kit order."""
    return pins_by_class(build, cell, kit)["signal"]


def supply_pins(build: Path, cell: str, kit=None) -> set[str]:
    """Power and ground pins."""
    pins = pins_by_class(build, cell, kit)
    return set(pins["power"]) | set(pins["ground"])


def load_port_nets(build: Path, cell: str, kit=None) -> list[PortNet]:
    """Port nets of the cell's extracted RC netlist."""
    path = rc_netlist_path(build, cell)
    nl = read_netlist(path)
    return port_nets(nl, cell, signal_pins(build, cell, kit))

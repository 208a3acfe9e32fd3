from __future__ import annotations

import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Any, Mapping

from . import kit as kitmod
from .boolean import ExpressionError, evaluate, literals, parse, pins as expression_pins
from .errors import UcpadError

MODES_FILE = Path(__file__).with_name("pad_modes.toml")
SWING_FRACTION = 0.10          # DC check: output within 10% of its swing from the rail
VOLTAGE_TOLERANCE = 1e-3       # corner supplies against the Liberty's voltage_map
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
TREATMENTS = ("supply", "level", "dc_path", "open", "input", "output")
MODE_KEYS = {"arc", "leakage_group", "levels", "changes", "dc_paths", "open"}

# Liberty pin directions each treatment accepts
DIRECTIONS = {
    "level": {"input", "inout"},
    "dc_path": {"inout", "output"},
    "open": {"inout", "output"},
    "input": {"input", "inout"},
    "output": {"inout", "output"},
}


class LibertyError(UcpadError):
    """The kit's pad Liberty cannot be read, or lacks a group or attribute used here."""


class BiasError(UcpadError):
    """A pad mode that does not fit the kit's pad: a pin left out or treated twice, a level
    that breaks the kit arc's `when`, a supply that differs from the Liberty's."""


# KIT LIBERTY

def kit_liberty(kit, cell: str, corner: str) -> Path:
    """The kit's pad Liberty of a project corner (kit.CORNERS), named as the kit names it
    (tt_tt_025C_1v80_3v30, ff_ff_n40C_1v95_5v50)."""
    k = kitmod.kit(kit)
    cell = kitmod.cell_name(cell)
    if corner not in kitmod.CORNERS:
        raise kitmod.KitError(f"corner {corner!r} is not one of {', '.join(kitmod.CORNERS)}")
    c = kitmod.CORNERS[corner]
    temp = f"n{-c['temp']:02d}" if c["temp"] < 0 else f"{c['temp']:03d}"
    vdd, vddio = (f"{v:.2f}".replace(".", "v") for v in (c["vdd"], c["vddio"]))
    path = k.io_lib / f"{cell}_{c['process']}_{c['process']}_{temp}C_{vdd}_{vddio}.lib"
    if not path.is_file():
        raise kitmod.KitError(f"{cell}: kit {k.name} has no pad Liberty for corner {corner} "
                              f"({path})")
    return path


@dataclass(frozen=True)
class LibertyPin:
    name: str
    direction: str
    related_power_pin: str
    related_ground_pin: str


@dataclass(frozen=True)
class TimingArc:
    related_pins: tuple[str, ...]
    pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None


@dataclass(frozen=True)
class PadLiberty:
    path: Path
    cell: str
    voltage_map: Mapping[str, float]
    pg_pins: Mapping[str, tuple[str, str]]      # pg_pin -> (voltage_name, pg_type)
    pins: Mapping[str, LibertyPin]
    arcs: tuple[TimingArc, ...]
    leakage: Mapping[str, str | None]           # leakage_power group -> when
    thresholds: Mapping[str, float]


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip()


def _number(value, where: str) -> float:
    try:
        number = float(getattr(value, "value", value))
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: {value!r} is not finite")
    return number


def _one(group, key: str, where: str, default: Any = ...) -> Any:
    found = group.get_attributes(key)
    if len(found) > 1:
        raise LibertyError(f"{where} has {key} {len(found)} times")
    if not found:
        if default is ...:
            raise LibertyError(f"{where} has no {key}")
        return default
    return found[0]


def _name(group, where: str) -> str:
    if not group.args:
        raise LibertyError(f"{where}: {group.group_name} group without a name")
    return _text(group.args[0])


def _pin_attribute(group, bus, key: str, pin_where: str, where: str) -> str:
    value = _one(group, key, pin_where, None)
    if value is None and bus is not None:
        value = _one(bus, key, f"{where}: bus {_name(bus, where)}", None)
    if value is None:
        raise LibertyError(f"{pin_where} has no {key}")
    return _text(value)


def read_pad_liberty(path, cell: str) -> PadLiberty:
    """The groups and attributes of one cell of a pad Liberty that the pad bias uses."""
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as exc:
        raise LibertyError(f"{path}: cannot be read ({exc.strerror})") from None
    return _read_cached(str(path), cell, stat.st_mtime_ns, stat.st_size)


@functools.lru_cache(maxsize=16)
def _read_cached(name: str, cell: str, mtime_ns: int, size: int) -> PadLiberty:
    from liberty.parser import parse_liberty

    path = Path(name)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyError(f"{path}: cannot be read ({exc})") from None
    # The parser raises its own errors, and lets some others (IndexError) through.
    try:
        library = parse_liberty(text)
    except Exception as exc:
        raise LibertyError(f"{path}: not a Liberty file the parser reads: {exc}") from None
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")

    # library header
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise LibertyError(f"{path}: voltage_map {entry!r} is not a name and a voltage")
        voltage_map[_text(entry[0])] = _number(entry[1], f"{path}: voltage_map {_text(entry[0])}")
    if not voltage_map:
        raise LibertyError(f"{path}: library has no voltage_map")
    thresholds = {key: _number(_one(library, key, f"{path}: library"), f"{path}: {key}")
                  for key in THRESHOLDS}

    cells = [g for g in library.get_groups("cell") if g.args and _text(g.args[0]) == cell]
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cell groups named {cell}, not one")
    body = cells[0]
    where = f"{path}: cell {cell}"

    # pg_pin groups
    pg_pins = {}
    for group in body.get_groups("pg_pin"):
        name = _name(group, where)
        pg_pins[name] = (_text(_one(group, "voltage_name", f"{where}: pg_pin {name}")),
                         _text(_one(group, "pg_type", f"{where}: pg_pin {name}")))
    if not pg_pins:
        raise LibertyError(f"{where} has no pg_pin group")

    # signal pins, those of a bus with the bus's attributes where their own are absent
    pins, arcs = {}, []
    members = [(group, None) for group in body.get_groups("pin")]
    for bus in body.get_groups("bus"):
        members += [(group, bus) for group in bus.get_groups("pin")]
    for group, bus in members:
        name = _name(group, where)
        pin_where = f"{where}: pin {name}"
        if name in pins:
            raise LibertyError(f"{pin_where} is defined twice")

        pins[name] = LibertyPin(name, *(_pin_attribute(group, bus, key, pin_where, where)
                                        for key in ("direction", "related_power_pin",
                                                    "related_ground_pin")))
        for timing in group.get_groups("timing"):
            timing_where = f"{pin_where}: timing group"
            when = _one(timing, "when", timing_where, None)
            sense = _one(timing, "timing_sense", timing_where, None)
            arcs.append(TimingArc(
                tuple(_text(_one(timing, "related_pin", timing_where)).split()), name,
                _text(_one(timing, "timing_type", timing_where)),
                None if sense is None else _text(sense),
                None if when is None else _text(when)))
    if not pins:
        raise LibertyError(f"{where} has no pin group")

    leakage = {}
    for group in body.get_groups("leakage_power"):
        if group.args:
            when = _one(group, "when", f"{where}: leakage_power {_name(group, where)}", None)
            leakage[_name(group, where)] = None if when is None else _text(when)

    return PadLiberty(path, cell, MappingProxyType(voltage_map), MappingProxyType(pg_pins),
                      MappingProxyType(pins), tuple(arcs), MappingProxyType(leakage),
                      MappingProxyType(thresholds))


# MODE TABLE

def load_modes(path=MODES_FILE) -> dict:
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as exc:
        raise BiasError(f"{path}: cannot be read ({exc.strerror})") from None
    except tomllib.TOMLDecodeError as exc:
        raise BiasError(f"{path}: {exc}") from None


def mode_names(cell: str, modes: Mapping | None = None) -> tuple[str, ...]:
    table = load_modes() if modes is None else modes
    names = tuple(table.get(kitmod.short_name(cell), {}))
    if not names:
        raise BiasError(f"{MODES_FILE if modes is None else 'mode table'}: no mode for "
                        f"{kitmod.cell_name(cell)}")
    return names


@dataclass(frozen=True)
class DcPath:
    ground: str
    ohms: float


@dataclass(frozen=True)
class Mode:
    related_pin: str
    pin: str
    leakage_group: str
    levels: Mapping[str, int]
    changes: Mapping[str, str]
    dc_paths: Mapping[str, DcPath]
    open: Mapping[str, str]
    reasons: Mapping[str, str]


def _reason(value, where: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise BiasError(f"{where}: the reason must be a sentence, not {value!r}")
    return value.strip()


def _table(value, where: str) -> Mapping:
    if not isinstance(value, Mapping):
        raise BiasError(f"{where} must be a table, not {value!r}")
    return value


def read_mode(table: Mapping, cell: str, mode: str, where: str) -> Mode:
    short = kitmod.short_name(cell)
    modes = _table(table.get(short, {}), f"{where}: {short}")
    if mode not in modes:
        raise BiasError(f"{where}: cell {short} has no mode {mode!r} "
                        f"(modes: {', '.join(modes) or 'none'})")
    entry = _table(modes[mode], f"{where}: {short}.{mode}")
    where = f"{where}: {short}.{mode}"
    unknown = sorted(set(entry) - MODE_KEYS)
    if unknown:
        raise BiasError(f"{where}: unknown keys {', '.join(unknown)}")
    for key in ("arc", "leakage_group", "levels"):
        if key not in entry:
            raise BiasError(f"{where} has no {key}")

    arc = _table(entry["arc"], f"{where}.arc")
    if set(arc) != {"related_pin", "pin"} or not all(isinstance(v, str) for v in arc.values()):
        raise BiasError(f"{where}.arc must give related_pin and pin, not {dict(arc)!r}")
    if not isinstance(entry["leakage_group"], str):
        raise BiasError(f"{where}.leakage_group must name a leakage_power group")

    levels = {}
    for pin, level in _table(entry["levels"], f"{where}.levels").items():
        if isinstance(level, bool) or level not in (0, 1):
            raise BiasError(f"{where}.levels: {pin} = {level!r} is not 0 or 1")
        levels[pin] = level
    changes = {pin: _reason(reason, f"{where}.changes.{pin}")
               for pin, reason in _table(entry.get("changes", {}), f"{where}.changes").items()}
    opened = {pin: _reason(reason, f"{where}.open.{pin}")
              for pin, reason in _table(entry.get("open", {}), f"{where}.open").items()}

    dc_paths, reasons = {}, {}
    for pin, path in _table(entry.get("dc_paths", {}), f"{where}.dc_paths").items():
        path_where = f"{where}.dc_paths.{pin}"
        path = _table(path, path_where)
        if set(path) != {"ground", "ohms", "reason"}:
            raise BiasError(f"{path_where} must give ground, ohms and reason")
        ohms = path["ohms"]
        if (isinstance(ohms, bool) or not isinstance(ohms, (int, float))
                or not math.isfinite(ohms) or ohms <= 0):
            raise BiasError(f"{path_where}: ohms = {ohms!r} is not a positive resistance")
        if not isinstance(path["ground"], str):
            raise BiasError(f"{path_where}: ground must name a ground pin")
        dc_paths[pin] = DcPath(path["ground"], float(ohms))
        reasons[pin] = _reason(path["reason"], path_where)
    reasons.update(opened)
    reasons.update(changes)
    return Mode(arc["related_pin"], arc["pin"], entry["leakage_group"], levels, changes,
                dc_paths, opened, reasons)


# PAD BIAS

@dataclass(frozen=True)
class Bias:
    """Supplies, levels and treatment of every pin of a pad in one mode, in volts."""

    cell: str
    mode: str
    corner: str
    liberty: Path
    ports: tuple[str, ...]                      # the kit subckt's order
    treatment: Mapping[str, str]                # pin -> one of TREATMENTS
    supplies: Mapping[str, float]
    logic: Mapping[str, int]
    levels: Mapping[str, float]
    rails: Mapping[str, tuple[float, float]]    # every signal pin: (low, high)
    dc_paths: Mapping[str, DcPath]
    open_pins: tuple[str, ...]
    input_pin: str
    output_pin: str
    timing_sense: str
    when: str | None
    leakage_group: str
    thresholds: Mapping[str, float]
    reasons: Mapping[str, str]


def bias(cell: str, mode: str, corner: str, vdd: float, vddio: float, kit=None,
         modes: Mapping | None = None) -> Bias:
    """The bias of `cell` in `mode` (pad_modes.toml, or the table `modes`) at `corner`,
    checked against the kit's pad Liberty of that corner and the kit's subckt."""
    k = kitmod.kit(kit)
    cell = kitmod.cell_name(cell)
    liberty = read_pad_liberty(kit_liberty(k, cell, corner), cell)
    where = f"{MODES_FILE}" if modes is None else "mode table"
    chosen = read_mode(load_modes() if modes is None else modes, cell, mode, where)
    where = f"{where}: {kitmod.short_name(cell)}.{mode}"
    ports = kitmod.kit_ports(k, cell)

    # kit subckt against the Liberty
    described = set(liberty.pins) | set(liberty.pg_pins)
    if set(ports) != described:
        raise LibertyError(
            f"{liberty.path}: cell {cell} does not describe the pins of the kit subckt "
            f"({k.io_spice}): missing {', '.join(sorted(set(ports) - described)) or 'none'}, "
            f"not in the subckt {', '.join(sorted(described - set(ports))) or 'none'}")

    # supplies
    supplies = {}
    for pg_pin, (voltage_name, _) in liberty.pg_pins.items():
        if voltage_name not in liberty.voltage_map:
            raise LibertyError(f"{liberty.path}: pg_pin {pg_pin} names voltage {voltage_name}, "
                               "which voltage_map does not give")
        supplies[pg_pin] = liberty.voltage_map[voltage_name]
    for name, volts, supply in (("vdd", vdd, "VCCD"), ("vddio", vddio, "VDDIO")):
        if supply not in liberty.voltage_map:
            raise LibertyError(f"{liberty.path}: voltage_map has no {supply}")
        # 1e-12 keeps a supply exactly 1 mV off inside, which float subtraction can miss
        if not abs(float(volts) - liberty.voltage_map[supply]) <= VOLTAGE_TOLERANCE + 1e-12:
            raise BiasError(f"corner {corner}: {name} = {volts} V differs from {supply} = "
                            f"{liberty.voltage_map[supply]} V in the kit's voltage_map "
                            f"({liberty.path}) by more than 1 mV")

    # one treatment a pin
    named = {"supply": liberty.pg_pins, "level": chosen.levels, "dc_path": chosen.dc_paths,
             "open": chosen.open, "input": [chosen.related_pin], "output": [chosen.pin]}
    given: dict[str, list[str]] = {}
    for kind in TREATMENTS:
        for name in named[kind]:
            given.setdefault(name, []).append(kind)
    unknown = sorted(set(given) - set(ports))
    if unknown:
        raise BiasError(f"{where}: {', '.join(unknown)} not a pin of {cell} ({k.io_spice})")
    missing = [pin for pin in ports if pin not in given]
    if missing:
        raise BiasError(f"{where}: no treatment for {', '.join(missing)}")
    twice = [f"{pin} ({' and '.join(given[pin])})" for pin in ports if len(given[pin]) > 1]
    if twice:
        raise BiasError(f"{where}: more than one treatment for {', '.join(twice)}")
    treatment = {pin: given[pin][0] for pin in ports}

    wrong = [f"{pin} ({liberty.pins[pin].direction}) as {kind}"
             for pin, kind in treatment.items()
             if kind in DIRECTIONS and liberty.pins[pin].direction not in DIRECTIONS[kind]]
    if wrong:
        raise BiasError(f"{where}: the Liberty's direction forbids {', '.join(wrong)}")
    for pin, path in chosen.dc_paths.items():
        if "ground" not in liberty.pg_pins.get(path.ground, ("", ""))[1]:
            raise BiasError(f"{where}: dc path of {pin} ends on {path.ground}, which is no "
                            f"ground pg_pin of {cell}")

    # rails from each pin's own related pins
    rails = {}
    for name in ports:
        if name in liberty.pg_pins:
            continue
        pin = liberty.pins[name]
        ends = []
        for related, kind in ((pin.related_ground_pin, "ground"), (pin.related_power_pin, "power")):
            if kind not in liberty.pg_pins.get(related, ("", ""))[1]:
                raise LibertyError(f"{liberty.path}: pin {name}: related_{kind}_pin {related} "
                                   f"is no {kind} pg_pin of {cell}")
            ends.append(supplies[related])
        rails[name] = (ends[0], ends[1])
    levels = {pin: rails[pin][level] for pin, level in chosen.levels.items()}

    arc = kit_arc(liberty, chosen.related_pin, chosen.pin, chosen.levels, where)
    check_leakage_group(liberty, chosen, where)

    return Bias(
        cell=cell, mode=mode, corner=corner, liberty=liberty.path, ports=tuple(ports),
        treatment=MappingProxyType(treatment), supplies=MappingProxyType(supplies),
        logic=MappingProxyType(dict(chosen.levels)), levels=MappingProxyType(levels),
        rails=MappingProxyType(rails), dc_paths=MappingProxyType(dict(chosen.dc_paths)),
        open_pins=tuple(pin for pin in ports if treatment[pin] == "open"),
        input_pin=chosen.related_pin, output_pin=chosen.pin, timing_sense=arc.timing_sense,
        when=arc.when, leakage_group=chosen.leakage_group, thresholds=liberty.thresholds,
        reasons=MappingProxyType(dict(chosen.reasons)))


def breaking_pins(when: str, logic: Mapping[str, int]) -> list[str]:
    """Pins whose level breaks an AND of pins; every pin of any other expression."""
    try:
        return [pin for pin, level in literals(when).items() if logic.get(pin) != level]
    except ExpressionError:
        return sorted(expression_pins(parse(when)))


def kit_arc(liberty: PadLiberty, related_pin: str, pin: str, logic: Mapping[str, int],
            where: str) -> TimingArc:
    """The combinational arc related_pin -> pin whose `when` the levels satisfy."""
    candidates = [arc for arc in liberty.arcs if arc.pin == pin
                  and related_pin in arc.related_pins and arc.timing_type == "combinational"]
    if not candidates:
        raise BiasError(f"{where}: {liberty.path} has no combinational {related_pin} to {pin} "
                        "arc")
    held, broken = [], []
    for arc in candidates:
        try:
            holds = arc.when is None or evaluate(arc.when, logic)
        except ExpressionError as exc:
            raise BiasError(f"{where}: {related_pin} to {pin} arc of {liberty.path}: "
                            f"{exc}") from None
        if holds:
            held.append(arc)
        else:
            broken.append((arc, breaking_pins(arc.when, logic)))
    if len(held) > 1:
        raise BiasError(f"{where}: the levels hold {len(held)} combinational {related_pin} to "
                        f"{pin} arcs of {liberty.path}: "
                        + "; ".join(repr(arc.when) for arc in held))
    if not held:
        fewest = min(len(pins) for _, pins in broken)
        nearest = [(arc, pins) for arc, pins in broken if len(pins) == fewest]
        raise BiasError(
            f"{where}: the levels break the when of every combinational {related_pin} to {pin} "
            f"arc of {liberty.path}; the nearest is broken by "
            + "; ".join(f"{', '.join(pins)} in {arc.when!r}" for arc, pins in nearest))
    arc = held[0]
    if arc.timing_sense not in ("positive_unate", "negative_unate"):
        raise BiasError(f"{where}: the {related_pin} to {pin} arc of {liberty.path} has "
                        f"timing_sense {arc.timing_sense}, which has no DC check")
    return arc


def check_leakage_group(liberty: PadLiberty, chosen: Mode, where: str) -> None:
    """Every level is the named leakage_power group's, or a change with its reason."""
    name = chosen.leakage_group
    if name not in liberty.leakage:
        raise BiasError(f"{where}: {liberty.path} has no leakage_power group {name} "
                        f"(groups: {', '.join(liberty.leakage) or 'none'})")
    when = liberty.leakage[name]
    if when is None:
        raise LibertyError(f"{liberty.path}: leakage_power {name} has no when")
    try:
        kit_levels = literals(when)
    except ExpressionError as exc:
        raise BiasError(f"{where}: leakage_power {name} of {liberty.path} does not fix its "
                        f"pins: {exc}") from None
    for pin in chosen.changes:
        if pin not in chosen.levels:
            raise BiasError(f"{where}: change of {pin}, which has no level")
        if kit_levels.get(pin) == chosen.levels[pin]:
            raise BiasError(f"{where}: {pin} = {chosen.levels[pin]} is given as a change, "
                            f"but {name} holds it there too")
    for pin, level in chosen.levels.items():
        if pin in chosen.changes:
            continue
        if pin not in kit_levels:
            raise BiasError(f"{where}: {pin} = {level} is not fixed by {name}, and no change "
                            "gives its reason")
        if kit_levels[pin] != level:
            raise BiasError(f"{where}: {pin} = {level} differs from {name} ({pin} = "
                            f"{kit_levels[pin]}), and no change gives its reason")


# DC CHECK OF A MODE

def check_mode(sense: str, low_out, high_out, rail) -> str:
    """What fails in a mode's DC check, empty when it holds.

    low_out and high_out are the output's operating points with the input at its low and
    at its high rail. The output must sit within 10% of its rail's swing from the rail
    that the timing_sense asks for: low then high for positive_unate, high then low for
    negative_unate.
    """
    wanted = {"positive_unate": ("low", "high"), "negative_unate": ("high", "low")}
    if sense not in wanted:
        return f"timing_sense {sense!r} has no DC check"
    try:
        low, high = (float(volts) for volts in rail)
    except (TypeError, ValueError):
        return f"rail {rail!r} is not a low and a high voltage"
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        return f"rail ({low}, {high}) is not a low and a higher voltage"
    swing = high - low
    failures = []
    for side, out, want in (("low", low_out, wanted[sense][0]),
                            ("high", high_out, wanted[sense][1])):
        target = low if want == "low" else high
        try:
            out = float(out)
        except (TypeError, ValueError):
            failures.append(f"input {side}: output {out!r} is no voltage")
            continue
        if not math.isfinite(out):
            failures.append(f"input {side}: output {out} V")
        elif abs(out - target) > SWING_FRACTION * swing:
            failures.append(f"input {side}: output {out:.4g} V is {abs(out - target) / swing:.1%}"
                            f" of the {swing:.4g} V swing from the {want} rail ({target:.4g} V),"
                            f" more than {SWING_FRACTION:.0%}")
    return "; ".join(failures)

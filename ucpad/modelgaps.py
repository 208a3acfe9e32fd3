from __future__ import annotations

import ast
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from .errors import UcpadError
from .netlist import spice_number

TABLE = Path(__file__).with_name("model_gaps.toml")

#: Depth of .include and .lib calls, and of device subcircuits calling one another, by count
MAX_DEPTH = 8


class ModelGapError(UcpadError):
    """A kit device whose size has no model bin and no entry in the table, a garbled table,
    or kit models that cannot be read; the message names the device, the file and the line."""


class _Unevaluable(Exception):
    """An expression that the bin check does not evaluate."""


# NGSPICE'S BIN RULE
# Taken from INPgetModBin(), in_range() and is_equal() in src/spicelib/parser/inpgmod.c of
# ngspice (imr/ngspice at 56272eb68cec), with model_name_match() in src/misc/string.c. The
# cards are `.model NAME.k` of a BSIM or HiSIM type with all of lmin, lmax, wmin and wmax.
# l and w are the transistor's own values times `.option scale`, and w is divided by nf only
# under wnflag (`.option wnflag`, or ngbehavior hs or spe). The kit's ngspice start-up file
# sets ngbehavior=hsa, and the paths bench runs under it, while other decks may not: without
# `.option wnflag` a size with nf must have a bin both ways.
# When no card holds the size, ngspice falls back on a card named NAME exactly.

#: Distance in metres within which a size counts as on a bin limit
ON_LIMIT = 1e-9


def in_bin(value: float, low: float, high: float) -> bool:
    # Both limits lie inside, and the tolerance is absolute in metres, so a width 0.9 nm
    # under wmin is still in the bin. The comment in ngspice says min <= value < max, but
    # its code takes both ends.
    return abs(value - low) < ON_LIMIT or abs(value - high) < ON_LIMIT or low < value < high


# SPICE TEXT

def _tokens(text: str) -> list[str]:
    """Whitespace-separated tokens with `name = value` joined to `name=value`; braces and
    quotes keep their spaces."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    out, current, depth, quote = [], "", 0, ""
    for char in text:
        if quote:
            current += char
            quote = "" if char == quote else quote
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            current += char
            depth += 1
        elif char == "}":
            current += char
            depth = max(depth - 1, 0)
        elif char.isspace() and depth == 0:
            if current:
                out.append(current)
            current = ""
        else:
            current += char
    if current:
        out.append(current)
    return out


def _assignments(tokens: list[str], where: str) -> dict[str, str]:
    out = {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise ModelGapError(f"{where}: {token!r} is not name=value")
        out[name.lower()] = value
    return out


def _statements(path: Path):
    """(line number, text) of each statement of a SPICE file: `+` lines joined, comment
    lines and `;` comments dropped."""
    try:
        raw = path.read_text(encoding="utf-8", errors="replace")
    except OSError as exc:
        raise ModelGapError(f"{path}: cannot be read: {exc.strerror}") from None
    current, start = None, 0
    for number, line in enumerate(raw.splitlines(), 1):
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise ModelGapError(f"{path}:{number}: continuation line with nothing "
                                    "to continue")
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


# THE KIT'S MODELS

@dataclass
class Card:
    name: str
    limits: dict[str, str]       # lmin, lmax, wmin, wmax as written
    where: str

    @property
    def binned(self) -> bool:
        return all(k in self.limits for k in ("lmin", "lmax", "wmin", "wmax"))

    def bounds(self) -> tuple[float, float, float, float]:
        try:
            return tuple(spice_number(self.limits[k]) for k in ("lmin", "lmax", "wmin", "wmax"))
        except ValueError:
            raise ModelGapError(f"{self.where}: bin limits of {self.name} are not numbers: "
                                f"{self.limits}") from None


@dataclass
class Scope:
    """Model cards of the library or of one subcircuit: bins by base name and the names
    of cards without a bin suffix."""

    bins: dict[str, list[Card]] = field(default_factory=dict)
    plain: set[str] = field(default_factory=set)

    def add(self, card: Card, kind: str) -> None:
        base, dot, suffix = card.name.rpartition(".")
        if dot and base and suffix.isdigit() and kind in ("nmos", "pmos"):
            self.bins.setdefault(base, []).append(card)
        else:
            self.plain.add(card.name)

    def knows(self, model: str) -> bool:
        return model in self.bins or model in self.plain


@dataclass
class Transistor:
    model: str
    sizes: dict[str, str]        # l, w and nf as written on the M line
    where: str


@dataclass
class Call:
    subckt: str
    params: dict[str, str]
    where: str


@dataclass
class Device:
    """A device subcircuit of the kit's models."""

    name: str
    header: dict[str, str]
    params: dict[str, str]
    transistors: list[Transistor] = field(default_factory=list)
    calls: list[Call] = field(default_factory=list)
    cards: Scope = field(default_factory=Scope)
    where: str = ""
    broken: str = ""             # the first line of its body that was not read


@dataclass(frozen=True)
class Size:
    """One transistor of a device as ngspice bins it: l and w in metres."""

    model: str
    l: float
    w: float
    held: bool
    cards: tuple[Card, ...]
    where: str


@dataclass
class Models:
    """The kit's model library of one corner, read as ngspice reads `.lib FILE corner`."""

    path: Path
    corner: str
    files: list[Path] = field(default_factory=list)
    devices: dict[str, Device] = field(default_factory=dict)
    cards: Scope = field(default_factory=Scope)
    params: dict[str, str] = field(default_factory=dict)
    options: dict[str, tuple[str, str]] = field(default_factory=dict)

    @property
    def scale(self) -> float:
        if "scale" not in self.options:
            return 1.0
        value, where = self.options["scale"]
        try:
            return spice_number(value)
        except ValueError:
            raise ModelGapError(f"{where}: .option scale={value} is not a number") from None

    @property
    def wnflag(self) -> bool:
        value = self.options.get("wnflag", ("0", ""))[0]
        return value not in ("0", "0.0")

    def sizes(self, name: str, params: dict[str, str], where: str) -> list[Size]:
        """Every transistor of device ``name`` placed with instance ``params``, with the
        l and w that ngspice bins and whether a card holds them."""
        return self._sizes(name.lower(), {k.lower(): v for k, v in params.items()}, where, 0)

    def _sizes(self, name: str, params: dict[str, str], where: str, depth: int) -> list[Size]:
        device = self.devices[name]
        if device.broken:
            raise ModelGapError(f"{where}: kit device {device.name} cannot be checked: "
                                f"{device.broken}")
        if depth > MAX_DEPTH:
            raise ModelGapError(f"{where}: device subcircuits of the kit nest deeper than "
                                f"{MAX_DEPTH} at {device.name}")

        def lookup(key: str, seen: tuple) -> float:
            if key in seen:
                raise _Unevaluable(f"parameter {key} is defined by itself")
            for table in (params, device.header, device.params, self.params):
                if key in table:
                    return _evaluate(table[key], lambda k: lookup(k, seen + (key,)))
            raise _Unevaluable(f"parameter {key} is not defined")

        def value(text: str, what: str) -> float:
            try:
                return _evaluate(text, lambda k: lookup(k, ()))
            except _Unevaluable as exc:
                raise ModelGapError(f"{where}: {device.name}: {what} = {text} cannot be "
                                    f"evaluated ({exc}) in {device.where}") from None

        out = []
        for t in device.transistors:
            scope = device.cards if device.cards.knows(t.model) else self.cards
            cards = tuple(c for c in scope.bins.get(t.model, []) if c.binned)

            # ngspice bins only a line that gives both l and w
            if "l" not in t.sizes or "w" not in t.sizes:
                out.append(Size(t.model, math.nan, math.nan, t.model in scope.plain, cards,
                                t.where))
                continue
            l = value(t.sizes["l"], "l") * self.scale
            w = value(t.sizes["w"], "w") * self.scale
            widths = [w]
            if "nf" in t.sizes:
                per_finger = w / value(t.sizes["nf"], "nf")
                widths = [per_finger] if self.wnflag else [w, per_finger]
            held = t.model in scope.plain or all(
                any(in_bin(l, lmin, lmax) and in_bin(width, wmin, wmax)
                    for lmin, lmax, wmin, wmax in (c.bounds() for c in cards))
                for width in widths)
            out.append(Size(t.model, l, w, held, cards, t.where))
        for call in device.calls:
            if call.subckt not in self.devices:
                raise ModelGapError(f"{call.where}: {device.name} calls {call.subckt}, which "
                                    f"the kit's {self.corner} models do not define")
            given = {k: repr(value(v, k)) for k, v in call.params.items()}
            out += self._sizes(call.subckt, given, where, depth + 1)
        return out


def _evaluate(text: str, lookup) -> float:
    """Value of a number, a parameter name or an arithmetic expression of them."""
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'"), ('"', '"')):
        text = text[1:-1].strip()
    try:
        return spice_number(text)
    except ValueError:
        pass
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise _Unevaluable(f"{text!r} is not an expression of numbers and names") from None

    def walk(node) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id.lower())
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            inner = walk(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult,
                                                                 ast.Div)):
            a, b = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return a + b
            if isinstance(node.op, ast.Sub):
                return a - b
            if isinstance(node.op, ast.Mult):
                return a * b
            if b == 0:
                raise _Unevaluable(f"{text!r} divides by zero")
            return a / b
        raise _Unevaluable(f"{text!r} holds {type(node).__name__}, which is not read here")

    return walk(tree)


class _Reader:
    def __init__(self, models: Models):
        self.models = models
        self.device: Device | None = None

    def section(self, path: Path, name: str, chain: tuple) -> None:
        """The statements of `.lib name` ... `.endl` in ``path``."""
        self._enter(path, chain)
        inside = found = False
        for number, text in _statements(path):
            tokens = _tokens(text)
            head = tokens[0].lower()
            if head == ".lib" and len(tokens) == 2 and not inside:
                inside = tokens[1].lower() == name.lower()
                found = found or inside
                continue
            if head == ".endl":
                inside = False
                continue
            if inside:
                self.statement(path, number, tokens, chain + (path,))
        if not found:
            raise ModelGapError(f"{path} has no section .lib {name}")

    def file(self, path: Path, chain: tuple) -> None:
        self._enter(path, chain)
        skipping = False
        for number, text in _statements(path):
            tokens = _tokens(text)
            head = tokens[0].lower()
            if head == ".lib" and len(tokens) == 2:
                skipping = True
                continue
            if head == ".endl":
                skipping = False
                continue
            if not skipping:
                self.statement(path, number, tokens, chain + (path,))

    def _enter(self, path: Path, chain: tuple) -> None:
        if not path.is_file():
            where = f"{chain[-1]}: " if chain else ""
            raise ModelGapError(f"{where}model file {path} is missing")
        if path.resolve() in [p.resolve() for p in chain]:
            raise ModelGapError(f"{chain[-1]}: include loop: "
                                + " includes ".join(str(p) for p in chain + (path,)))
        if len(chain) > MAX_DEPTH:
            raise ModelGapError(f"{path}: includes nested deeper than {MAX_DEPTH}")
        self.models.files.append(path)

    def statement(self, path: Path, number: int, tokens: list[str], chain: tuple) -> None:
        where = f"{path}:{number}"
        head = tokens[0].lower()
        if head in (".include", ".inc"):
            if len(tokens) < 2:
                raise ModelGapError(f"{where}: .include without a file")
            self.file(path.parent / tokens[1].strip("'\""), chain)
        elif head == ".lib":
            if len(tokens) < 3:
                raise ModelGapError(f"{where}: .lib call without a file and a section")
            self.section(path.parent / tokens[1].strip("'\""), tokens[2], chain)
        elif head in (".option", ".options"):
            for token in tokens[1:]:
                key, equals, value = token.partition("=")
                key = key.lower()
                if key not in ("scale", "wnflag"):
                    continue
                value = value if equals else "1"
                old = self.models.options.get(key)
                if old is not None and old[0] != value:
                    raise ModelGapError(f"{where}: .option {key}={value}, where {old[1]} "
                                        f"set {old[0]}")
                self.models.options[key] = (value, where)
        elif head == ".subckt":
            if self.device is not None:
                raise ModelGapError(f"{where}: .subckt inside .subckt {self.device.name}")
            if len(tokens) < 2:
                raise ModelGapError(f"{where}: .subckt without a name")
            first = next((k for k, t in enumerate(tokens) if "=" in t or t.lower() == "params:"),
                         len(tokens))
            self.device = Device(tokens[1].lower(), _assignments(tokens[first:], where), {},
                                 where=where)
        elif head == ".ends":
            if self.device is None:
                raise ModelGapError(f"{where}: .ends before .subckt")
            self.models.devices[self.device.name] = self.device
            self.device = None
        elif head == ".param":
            target = self.device.params if self.device else self.models.params
            try:
                target.update(_assignments(tokens[1:], where))

            # The kit has .param lines with a stray `+ ...` term after the value, which
            # ngspice reads in its own way. Their names fail only where a size needs them.
            except ModelGapError:
                for token in tokens[1:]:
                    name, equals, _ = token.partition("=")
                    if equals and name:
                        target[name.lower()] = f"{{unread: {where}}}"
        elif head == ".model":
            if len(tokens) < 3:
                raise ModelGapError(f"{where}: .model without a name and a type")
            limits = {}
            for token in tokens[3:]:
                key, equals, value = token.partition("=")
                if equals and key.lower() in ("lmin", "lmax", "wmin", "wmax"):
                    limits[key.lower()] = value
            card = Card(tokens[1].lower(), limits, where)
            (self.device.cards if self.device else self.models.cards).add(card, tokens[2].lower())
        elif self.device is not None and head[0] in "mx":
            name = _instance_name(tokens)
            try:
                if name is None or len(tokens) - len(_parameters(tokens)) < 3:
                    raise ModelGapError(f"{where}: {tokens[0]} names no nodes or no model")
                params = _assignments(_parameters(tokens), where)
            except ModelGapError as exc:
                self.device.broken = self.device.broken or str(exc)
                return
            if head[0] == "m":
                sizes = {k: params[k] for k in ("l", "w", "nf") if k in params}
                self.device.transistors.append(Transistor(name.lower(), sizes, where))
            else:
                self.device.calls.append(Call(name.lower(), params, where))


def _parameters(tokens: list[str]) -> list[str]:
    return [t for t in tokens[1:] if "=" in t]


def _instance_name(tokens: list[str]) -> str | None:
    """The model or subcircuit an M or X line names: its last token without `=`, as
    ngspice takes it."""
    plain = [t for t in tokens[1:] if "=" not in t]
    return plain[-1] if plain else None


_CACHE: dict[tuple, tuple[Models, tuple]] = {}


def read_models(kit=None, corner: str = kitmod.DEFAULT_CORNER) -> Models:
    """The device subcircuits and model cards of the kit's combined library, section
    ``corner``, following every .include and .lib call."""
    k = kitmod.kit(kit)
    path = k.models
    if not path.is_file():
        raise ModelGapError(f"kit {k.name} has no model library {path}, so the model bins "
                            "cannot be checked")
    key = (str(path.resolve()), corner)
    if key in _CACHE:
        models, stamps = _CACHE[key]
        if _stamps(models.files) == stamps:
            return models
    models = Models(path=path, corner=corner)
    reader = _Reader(models)
    reader.section(path, corner, ())
    if reader.device is not None:
        raise ModelGapError(f"{path}: .subckt {reader.device.name} has no .ends")
    _CACHE[key] = (models, _stamps(models.files))
    return models


def _stamps(files: list[Path]) -> tuple:
    out = []
    for path in files:
        try:
            status = os.stat(path)
        except OSError:
            return ()
        out.append((str(path), status.st_mtime_ns, status.st_size))
    return tuple(out)


# THE TABLE

@dataclass(frozen=True)
class Gap:
    model: str
    w: float
    l: float
    substitute: tuple[tuple[str, float], ...]
    reason: str
    where: str

    def matches(self, model: str, w: float, l: float) -> bool:
        return self.model == model.lower() and self.w == w and self.l == l


GAP_KEYS = {"model", "w", "l", "substitute", "reason"}


def read_table(path: Path = TABLE) -> list[Gap]:
    """Entries of the model-gap table; a missing or garbled file raises ModelGapError."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as exc:
        raise ModelGapError(f"model-gap table {path} cannot be read: {exc.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise ModelGapError(f"model-gap table {path}: not TOML: {exc}") from None
    extra = sorted(set(data) - {"gap"})
    if extra:
        raise ModelGapError(f"model-gap table {path}: unknown key {', '.join(extra)}; only "
                            "[[gap]] entries are read")
    entries = data.get("gap", [])
    if not isinstance(entries, list):
        raise ModelGapError(f"model-gap table {path}: gap is not a list of [[gap]] entries")

    out: list[Gap] = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: entry {number}"
        if not isinstance(entry, dict):
            raise ModelGapError(f"{where} is not a table")
        problems = [f"unknown key {k}" for k in sorted(set(entry) - GAP_KEYS)]
        problems += [f"{k} is missing" for k in sorted(GAP_KEYS - set(entry))]
        if problems:
            raise ModelGapError(f"{where}: {'; '.join(problems)}")
        if not isinstance(entry["model"], str) or not entry["model"].strip():
            problems.append("model is not a name")
        for k in ("w", "l"):
            if not _is_size(entry[k]):
                problems.append(f"{k} is not a positive number")
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            problems.append("reason is empty")
        substitute = entry["substitute"]
        if not isinstance(substitute, dict) or not substitute:
            problems.append("substitute is not a table of parameters")
        else:
            problems += [f"substitute {k} is not a positive number"
                         for k, v in substitute.items() if not _is_size(v)]
        if problems:
            raise ModelGapError(f"{where}: {'; '.join(problems)}")
        gap = Gap(entry["model"].strip().lower(), float(entry["w"]), float(entry["l"]),
                  tuple((k.lower(), float(v)) for k, v in substitute.items()),
                  " ".join(entry["reason"].split()), where)
        twin = next((g for g in out if g.matches(gap.model, gap.w, gap.l)), None)
        if twin is not None:
            raise ModelGapError(f"{where}: {gap.model} w={gap.w:g} l={gap.l:g} is already "
                                f"{twin.where}")
        out.append(gap)
    return out


def _is_size(value) -> bool:
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and value > 0 and value != float("inf"))


def _number(value: float) -> str:
    return format(value, ".15g")


def check_table(gaps: list[Gap], models: Models) -> None:
    """Each entry names a kit device drawn at a size that no bin holds, and its substitute
    is held by a bin."""
    for gap in gaps:
        if gap.model not in models.devices:
            raise ModelGapError(f"{gap.where}: {gap.model} is not a device of the kit's "
                                f"{models.corner} models {models.path}")
        drawn = {"w": _number(gap.w), "l": _number(gap.l)}
        if all(s.held for s in models.sizes(gap.model, drawn, gap.where)):
            raise ModelGapError(f"{gap.where}: {gap.model} w={drawn['w']} l={drawn['l']} has "
                                f"a bin in the kit's {models.corner} models, so the entry "
                                "would replace a modelled size")
        after = dict(drawn, **{k: _number(v) for k, v in gap.substitute})
        missed = [s for s in models.sizes(gap.model, after, gap.where) if not s.held]
        if missed:
            raise ModelGapError(f"{gap.where}: the substitute of {gap.model} w={drawn['w']} "
                                f"l={drawn['l']} ({_words(after)}) has no bin: "
                                f"{_miss(missed[0])}")


def _words(params: dict[str, str]) -> str:
    return " ".join(f"{k}={v}" for k, v in params.items())


def _miss(size: Size) -> str:
    if math.isnan(size.w):
        return (f"the M line of model {size.model} ({size.where}) gives no l or w, and the "
                "model has no card of that name")
    if not size.cards:
        return (f"model {size.model} ({size.where}) has no bin card and no card of that "
                "name")
    spans = "; ".join(f"{c.name} l {b[0]:.6g}..{b[1]:.6g} m, w {b[2]:.6g}..{b[3]:.6g} m"
                      for c, b in ((c, c.bounds()) for c in size.cards[:4]))
    more = f" and {len(size.cards) - 4} more" if len(size.cards) > 4 else ""
    return (f"none of the {len(size.cards)} bins of {size.model} holds l={size.l:.6g} m, "
            f"w={size.w:.6g} m ({spans}{more})")


# SUBSTITUTION

def _physical_statements(lines: list[str]):
    """(indices of the physical lines, tokens with their line index and span) of each
    statement; comment and blank lines between `+` lines are passed over."""
    current: list | None = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise ValueError(index)
            start = line.index("+") + 1
        else:
            if current is not None:
                yield current
            current = []
            start = 0
        for match in re.finditer(r"\S+", line[start:]):
            current.append((index, start + match.start(), start + match.end(), match.group()))
    if current is not None:
        yield current


@dataclass
class _Instance:
    name: str
    model: str
    params: dict[str, str]
    at: dict[str, tuple]         # the token of each parameter
    tokens: list[tuple]
    parent: str | None           # the subcircuit of the text that holds it
    line: int


def _instances(lines: list[str], where: str) -> tuple[list[_Instance], dict, dict]:
    """The X lines of the text, the parameters each of its own subcircuits declares, and
    its global .param values."""
    try:
        statements = list(_physical_statements(lines))
    except ValueError as exc:
        raise ModelGapError(f"{where}:{exc.args[0] + 1}: continuation line with nothing to "
                            "continue") from None
    out, declared, globals_ = [], {}, {}
    parent = None
    for tokens in statements:
        words = [t[3] for t in tokens]
        head = words[0].lower()
        line = tokens[0][0] + 1
        here = f"{where}:{line}"
        if head == ".subckt" and len(words) > 1:
            parent = words[1].lower()
            first = next((k for k, w in enumerate(words) if "=" in w or w.lower() == "params:"),
                         len(words))
            declared[parent] = _assignments(_tokens(" ".join(words[first:])), here)
            continue
        if head == ".ends":
            parent = None
            continue
        if head == ".param" and parent is None:
            globals_.update(_assignments(_tokens(" ".join(words[1:])), here))
            continue
        if head[0] != "x":
            continue
        if any(w == "=" or w.startswith("=") or w.endswith("=") for w in words):
            raise ModelGapError(f"{here}: {words[0]} has a parameter not written as name=value")
        model = _instance_name(words)
        if model is None:
            raise ModelGapError(f"{here}: {words[0]} names no subcircuit")
        params, at = {}, {}
        for token in tokens[1:]:
            key, equals, value = token[3].partition("=")
            if not equals:
                continue
            if key.lower() in params:
                raise ModelGapError(f"{here}: {words[0]} gives {key} twice")
            params[key.lower()] = value
            at[key.lower()] = token
        out.append(_Instance(words[0], model.lower(), params, at, tokens, parent, line))
    return out, declared, globals_


class _Placements:
    """The parameter values each subcircuit of the text is placed with, followed from the
    top of its hierarchy."""

    LIMIT = 10000

    def __init__(self, instances: list[_Instance], declared: dict, globals_: dict, where: str):
        self.declared, self.where = declared, where
        self.root = {}
        for key, value in globals_.items():
            self.root[key] = _value(value, self.root)
        self.placed: dict[str, list[_Instance]] = {}
        for inst in instances:
            if inst.model in declared:
                self.placed.setdefault(inst.model, []).append(inst)
        self.cache: dict[str, list[dict]] = {}

    def environments(self, subckt: str | None, chain: tuple = ()) -> list[dict]:
        if subckt is None:
            return [self.root]
        if subckt in self.cache:
            return self.cache[subckt]
        if subckt in chain:
            raise ModelGapError(f"{self.where}: subcircuit {subckt} places itself through "
                                + " -> ".join(chain + (subckt,)))
        placements = self.placed.get(subckt) or [None]
        out, seen = [], set()
        for inst in placements:
            outer = [self.root] if inst is None else self.environments(inst.parent,
                                                                        chain + (subckt,))
            for env in outer:
                given = {} if inst is None else {k: _value(v, env)
                                                 for k, v in inst.params.items()}
                mine = dict(self.root)
                for key, value in self.declared[subckt].items():
                    mine[key] = given[key] if key in given else _value(value, env)
                mine.update(given)
                frozen = tuple(sorted((k, repr(v)) for k, v in mine.items()))
                if frozen not in seen:
                    seen.add(frozen)
                    out.append(mine)
                if len(out) > self.LIMIT:
                    raise ModelGapError(f"{self.where}: subcircuit {subckt} is placed with more "
                                        f"than {self.LIMIT} parameter sets")
        self.cache[subckt] = out
        return out


def _value(text: str, scope: dict):
    """The value of ``text`` in ``scope``, or the text where it is not arithmetic of known
    parameters (topography=normal)."""
    try:
        return _evaluate(text, lambda key: _known(scope, key))
    except _Unevaluable:
        return text


def _known(scope: dict, key: str) -> float:
    value = scope.get(key)
    if not isinstance(value, float):
        raise _Unevaluable(f"parameter {key} is not defined")
    return value


def _numeric(params: dict[str, str]) -> bool:
    try:
        for key in ("w", "l", "nf"):
            if key in params:
                spice_number(params[key])
    except ValueError:
        return False
    return True


def substitute_lines(text: str, where: str, gaps: list[Gap],
                     models: Models) -> tuple[str, list[dict]]:
    """``text`` with every kit device that has no bin for its size replaced as the table
    says, and the list of substitutions. A device with no bin and no entry raises
    ModelGapError naming it; instances of the text's own subcircuits are passed over."""
    lines = text.split("\n")
    instances, declared, globals_ = _instances(lines, where)
    placements = _Placements(instances, declared, globals_, where)

    done: list[dict] = []
    edits: list[tuple[int, int, int, str]] = []
    for inst in instances:
        if inst.model in declared or inst.model not in models.devices:
            continue
        here = f"{where}:{inst.line}"
        drawn = f"{inst.model} w={inst.params.get('w')} l={inst.params.get('l')}"

        # A size given by a parameter of the subcircuit that holds the line is checked at
        # every placement. One line serves them all, so the table cannot substitute it.
        if not _numeric(inst.params):
            for env in placements.environments(inst.parent):
                given = {k: _value(v, env) for k, v in inst.params.items()}
                given = {k: repr(v) if isinstance(v, float) else v for k, v in given.items()}
                missed = [s for s in models.sizes(inst.model, given, here) if not s.held]
                if missed:
                    raise ModelGapError(
                        f"{here}: device {inst.name} ({drawn}) in {inst.parent} has no bin in "
                        f"the kit's {models.corner} models where it is placed with "
                        f"w={given.get('w')} l={given.get('l')}, and a size set by a parameter "
                        f"is not substituted: {_miss(missed[0])}")
            continue

        sizes = models.sizes(inst.model, inst.params, here)
        if all(s.held for s in sizes):
            continue
        w, l = (spice_number(inst.params[k]) if k in inst.params else None for k in ("w", "l"))
        gap = next((g for g in gaps if g.matches(inst.model, w, l)), None)
        if gap is None:
            raise ModelGapError(
                f"{here}: device {inst.name} ({drawn}) has no bin in the kit's "
                f"{models.corner} models and no entry in the model-gap table {TABLE}: "
                f"{_miss(next(s for s in sizes if not s.held))}")

        after = dict(inst.params)
        for key, value in gap.substitute:
            after[key] = _number(value)
        missed = [s for s in models.sizes(inst.model, after, here) if not s.held]
        if missed:
            raise ModelGapError(f"{here}: device {inst.name}: the substitute of {gap.where} "
                                f"({_words(after)}) has no bin: {_miss(missed[0])}")
        for key, value in gap.substitute:
            if key in inst.at:
                index, start, end, token = inst.at[key]
                edits.append((index, start, end, f"{token.partition('=')[0]}={_number(value)}"))
            else:
                index, _, end, _ = inst.tokens[-1]
                edits.append((index, end, end, f" {key}={_number(value)}"))
        done.append(dict(device=inst.name, model=inst.model, before=inst.params, after=after,
                         reason=gap.reason, file=where, line=inst.line))

    for index, start, end, new in sorted(edits, reverse=True):
        lines[index] = lines[index][:start] + new + lines[index][end:]
    return "\n".join(lines), done


def substitute_text(text: str, where: str, corner: str = kitmod.DEFAULT_CORNER,
                    kit=None) -> tuple[str, list[dict]]:
    """substitute_lines with the table and the kit's models of ``corner``."""
    models = read_models(kit, corner)
    gaps = read_table()
    check_table(gaps, models)
    return substitute_lines(text, where, gaps, models)

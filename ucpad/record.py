"""What each stage read and wrote, by SHA-256, and the checks of a later reader.

Every stage's report.json holds a "record": the command, the commit of the code, the hash
of each input file (keyed by its path under the build folder, or by its absolute path for a
kit file) and of each file the stage wrote (keyed by its path inside the stage's folder).
The assembled netlist CELL.sp has its record in CELL.json beside it.
"""

from __future__ import annotations

import hashlib
import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

ROOT = Path(__file__).resolve().parents[1]


class StaleError(InputError):
    """A file that does not match the record of the stage that wrote or read it."""


def sha256_file(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as fh:
        for block in iter(lambda: fh.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def sha256_text(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def code_commit() -> str:
    """HEAD of the checkout that holds this code, marked "+dirty" when tracked files
    differ from it; "unknown" outside a git checkout or without git."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"],
                              capture_output=True, text=True, timeout=30)
        if head.returncode != 0:
            return "unknown"
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain",
                                 "--untracked-files=no"],
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    commit = head.stdout.strip() or "unknown"
    if status.returncode != 0:
        return commit + "+status-unknown"
    return commit + ("+dirty" if status.stdout.strip() else "")


def input_key(build: Path, path: Path) -> str:
    """A build file by its path under the build folder, so that a copied build folder
    still checks; any other file by its absolute path."""
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(build).resolve()).as_posix()
    except ValueError:
        return str(path)


def input_path(build: Path, key: str) -> Path:
    return Path(key) if Path(key).is_absolute() else Path(build) / key


def stamp(build: Path, command: str, inputs, folder: Path, outputs) -> dict:
    """The record of one stage run; outputs are files inside ``folder``."""
    folder = Path(folder)
    return dict(
        command=command,
        commit=code_commit(),
        inputs={input_key(build, p): sha256_file(p) for p in inputs},
        outputs={Path(p).relative_to(folder).as_posix(): sha256_file(p)
                 for p in sorted(outputs)},
    )


def files_under(folder: Path, leave_out=()) -> list[Path]:
    return [p for p in sorted(Path(folder).rglob("*"))
            if p.is_file() and p.name not in leave_out]


# CHECKS OF A READER

def load(path: Path) -> dict:
    """A report.json (or a netlist's record) with its record; missing, garbled or
    unrecorded fails naming the file."""
    path = Path(path)
    if not path.is_file():
        stage = path.parent.parent.name
        hint = f"`ucpad {stage}`" if stage in ("extract", "reduce", "verify") else "its stage"
        raise StaleError(f"{path} is missing: run {hint} first")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, ValueError) as exc:
        raise StaleError(f"{path}: not valid JSON: {exc}") from None
    rec = report.get("record") if isinstance(report, dict) else None
    if (not isinstance(rec, dict) or not isinstance(rec.get("inputs"), dict)
            or not isinstance(rec.get("outputs"), dict)
            or not isinstance(rec.get("command"), str) or not isinstance(rec.get("commit"), str)):
        raise StaleError(f"{path} holds no record of the stage's inputs and outputs: "
                         "run the stage again")
    return report


def check_inputs(build: Path, path: Path, report: dict, only: str | None = None,
                 subject: str | None = None) -> None:
    """Each input the record names is on disk with its recorded hash (only: the keys that
    begin with this folder). subject names what was made, by default the record."""
    subject = subject or str(path)
    for key, digest in report["record"]["inputs"].items():
        if only is not None and not key.startswith(only):
            continue
        file = input_path(build, key)
        if not file.is_file():
            raise StaleError(f"{file} is missing, and {subject} was made from it")
        if sha256_file(file) != digest:
            raise StaleError(f"stale output: {subject} was made from another {file}")


def check_outputs(path: Path, report: dict, files) -> None:
    """Each of ``files`` is one the record's stage wrote, unchanged."""
    folder = Path(path).parent
    outputs = report["record"]["outputs"]
    for file in files:
        file = Path(file)
        try:
            name = file.resolve().relative_to(folder.resolve()).as_posix()
        except ValueError:
            name = file.name
        if name not in outputs:
            raise StaleError(f"{file} is not among the files that {path} records")
        if not file.is_file():
            raise StaleError(f"{file} is missing, though {path} records it")
        if sha256_file(file) != outputs[name]:
            raise StaleError(f"stale output: {file} is not the file that {path} records")


def read_stage(build: Path, folder: Path, files=()) -> dict:
    """The report.json of a stage's folder, after checking that ``files`` are as it
    wrote them and that its own inputs are unchanged."""
    path = Path(folder) / "report.json"
    report = load(path)
    check_outputs(path, report, files)
    check_inputs(build, path, report)
    return report


# SHAPE OF A REPORT

COUNT, NUMBER, TEXT, FLAG = "count", "number", "string", "boolean"


@dataclass(frozen=True)
class OrNone:
    shape: object


@dataclass(frozen=True)
class IfPresent:
    """An entry the stage may leave out; ``needs`` are entries of the same object that
    must come with it."""
    shape: object
    needs: tuple = ()


@dataclass(frozen=True)
class ListOf:
    shape: object
    empty: bool = False


@dataclass(frozen=True)
class TableOf:
    shape: object


def is_number(value, none_too: bool = False) -> bool:
    if value is None:
        return none_too
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_names(value) -> bool:
    return isinstance(value, list) and all(isinstance(n, str) for n in value)


def _kind(value) -> str:
    if isinstance(value, bool):
        return "a boolean"
    if value is None:
        return "null"
    return {dict: "an object", list: "a list", str: "a string"}.get(type(value), "a number")


def _fits(value, shape: str) -> bool:
    if shape == COUNT:
        return isinstance(value, int) and not isinstance(value, bool)
    if shape == NUMBER:
        return is_number(value)
    if shape == TEXT:
        return isinstance(value, str)
    return isinstance(value, bool)


def shape_problems(value, shape, where: str = "") -> list[str]:
    """Entries of ``value`` that do not have ``shape``, each named by its path in the
    report (nets[3].full.r)."""
    name = where or "the report"
    if isinstance(shape, OrNone):
        return [] if value is None else shape_problems(value, shape.shape, where)
    if isinstance(shape, str):
        return [] if _fits(value, shape) else [f"{name} is not a {shape} ({_kind(value)})"]
    if isinstance(shape, ListOf):
        if not isinstance(value, list):
            return [f"{name} is not a list ({_kind(value)})"]
        if not value and not shape.empty:
            return [f"{name} is empty"]
        return [p for k, item in enumerate(value)
                for p in shape_problems(item, shape.shape, f"{where}[{k}]")]
    if not isinstance(value, dict):
        return [f"{name} is not an object ({_kind(value)})"]
    if isinstance(shape, TableOf):
        return [p for key, item in value.items()
                for p in shape_problems(item, shape.shape, f"{where}.{key}" if where else key)]

    out = []
    for key, entry in shape.items():
        path = f"{where}.{key}" if where else key
        if key not in value:
            if not isinstance(entry, IfPresent):
                out.append(f"{path} is missing")
            continue
        if isinstance(entry, IfPresent):
            out += [f"{where}.{n} is missing" if where else f"{n} is missing"
                    for n in entry.needs if n not in value]
            entry = entry.shape
        out += shape_problems(value[key], entry, path)
    return out


def check_shape(path: Path, report: dict, shape, cell: str, stage: str) -> dict:
    """The report of ``cell`` read from ``path``, if it has ``shape``; otherwise an
    InputError naming the file and the first few wrong entries."""
    wrong = shape_problems(report, shape)
    if not wrong and report.get("cell") != cell:
        wrong = [f"cell is {report.get('cell')!r}"]
    if wrong:
        more = f" and {len(wrong) - 5} more" if len(wrong) > 5 else ""
        raise InputError(f"{cell}: {path}: {'; '.join(wrong[:5])}{more}: "
                         f"run `ucpad {stage}` again")
    return report


def netlist_record_path(netlist: Path) -> Path:
    return Path(netlist).with_suffix(".json")


def seal_extraction(build: Path, folder: Path, cell: str, command: str) -> None:
    """The report.json that `ucpad extract` writes, for an extraction made by other means
    (a hand-made case): every file of ``folder`` recorded as written by ``command``."""
    folder = Path(folder)
    files = files_under(folder, leave_out=("report.json",))
    (folder / "report.json").write_text(json.dumps(dict(
        cell=cell, record=stamp(build, command, [], folder, files))))

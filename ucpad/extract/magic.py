"""Magic runs of the extraction stage.

The flat copy of a kit pad cell is made by Magic (`tcl/flatten.tcl`) and then edited as
text: the kit's metal-strap resistor markers become plain metal and the top cell's own
labels are put back. The RC and C-only extractions (`tcl/extract_rc.tcl`,
`tcl/extract_c.tcl`) each run in their own run folder on that copy. Each template is
filled per cell and written into its run folder, where Magic runs it under
`magic -dnull -noconsole -rcfile .magicrc` with a copy of the kit's magicrc.

A Magic run fails loudly: an exit status other than 0, a death by a signal, or a crash or
Tcl error line in its log raises ExtractError naming the cell, the run and the cause, with
the last lines of the log (the run folder is removed with the failed stage).
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, asdict
from pathlib import Path

from .. import kit as K
from ..errors import UcpadError

#: The Tcl templates of this stage (repository folder tcl/).
TCL_DIR = Path(__file__).resolve().parents[2] / "tcl"

#: Magic as found on PATH; a run with no `magic` there fails naming it.
MAGIC = "magic"

#: The kit's metal-strap resistor marker types and their aliases, each with the plain metal
#: it is drawn on. The sky130A tech file declares `device resistor
#: sky130_fd_pr__res_generic_m1 rmetal1 *metal1` ... `sky130_fd_pr__res_generic_m5 rm5 *m5`,
#: with the aliases rmetal1,rm1,rmet1 ... rm5,rmetal5,rmet5. Left as devices, they make
#: Magic's resistance extraction segfault.
STRAP_TO_METAL = {
    "rmetal1": "metal1", "rm1": "metal1", "rmet1": "metal1",
    "rmetal2": "metal2", "rm2": "metal2", "rmet2": "metal2",
    "rmetal3": "metal3", "rm3": "metal3", "rmet3": "metal3",
    "rmetal4": "metal4", "rm4": "metal4", "rmet4": "metal4",
    "rm5": "metal5", "rmetal5": "metal5", "rmet5": "metal5",
}

#: Lines of a Magic log that mean the run crashed or its script stopped on a Tcl error
#: (Magic prints 'Error parsing "script": ...' and goes on to exit 0).
CRASH_MARKERS = (
    "Segmentation",
    "core dumped",
    "Magic has encountered a fatal error",
    "Bus error",
    "Aborted",
    "Error parsing",
    "Killed",
)

_SECTION = re.compile(r"^<< (\S+) >>\s*$")
_VERSION = re.compile(r"^Magic (\d+\.\d+) revision (\d+)")
_NETS_EXTRACTED = re.compile(r"^Nets extracted:\s*(\d+)\s*\(")
_SHORTED = re.compile(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted')
_PLACEHOLDER = re.compile(r"@([A-Z_]+)@")


class ExtractError(UcpadError):
    """The extraction stage failed; the message names the cell and the cause."""


# --------------------------------------------------------------------------- flat copy

def straps_to_metal(text: str) -> tuple[str, dict[str, int]]:
    """Rename the strap marker sections of a .mag text to their plain metal.

    Returns the new text and, per strap section name found, the number of `rect` lines
    it held (sections of one name are summed). Magic reads two sections of one layer
    additively, so a renamed section next to the metal's own section is read as metal.
    """
    out = []
    counts: dict[str, int] = {}
    current = None
    for line in text.splitlines(keepends=True):
        m = _SECTION.match(line)
        if m:
            name = m.group(1)
            if name in STRAP_TO_METAL:
                current = name
                counts.setdefault(name, 0)
                out.append(f"<< {STRAP_TO_METAL[name]} >>\n")
                continue
            current = None
        elif current is not None and line.startswith("rect "):
            counts[current] += 1
        out.append(line)
    return "".join(out), counts


def put_top_labels(flat_text: str, kit_text: str, cell: str) -> str:
    """Insert the kit top cell's own `<< labels >>` section into the flat copy's text.

    The section goes before `<< properties >>` if the copy has one, else before
    `<< end >>`. A copy that already holds labels (sub-cell labels would break ext2spice)
    or has neither closing section is an error naming the cell.
    """
    if re.search(r"^<< labels >>", flat_text, re.MULTILINE):
        raise ExtractError(f"{cell}: the flat copy already holds a << labels >> section "
                           "(flatten -nolabels should have dropped every label)")
    try:
        labels = K.mag_labels(kit_text)
    except K.KitError as exc:
        raise ExtractError(f"{cell}: kit layout: {exc}") from None
    for anchor in ("<< properties >>", "<< end >>"):
        m = re.search(rf"^{re.escape(anchor)}", flat_text, re.MULTILINE)
        if m:
            return flat_text[:m.start()] + labels + flat_text[m.start():]
    raise ExtractError(f"{cell}: the flat copy has no << end >> line (truncated .mag?)")


def include_names(cell: str, pins: list[K.Pin]) -> list[str]:
    """Names for `extresist include`: the signal pins, in port order, each pin of
    kit.INCLUDE_BY_OTHER_LABEL replaced by its other label; each name once."""
    other = K.INCLUDE_BY_OTHER_LABEL.get(cell, {})
    names: list[str] = []
    for p in pins:
        if not p.is_signal:
            continue
        name = other.get(p.name, p.name)
        if name not in names:
            names.append(name)
    return names


# --------------------------------------------------------------------------- templates

def tcl_word(name: str) -> str:
    """A net name as one braced Tcl word (DM[0] would otherwise be a command call)."""
    if not name or any(ch in name for ch in "{}\\\n\r\t "):
        raise ExtractError(f"net name {name!r} cannot be written as a braced Tcl word")
    return "{" + name + "}"


def fill(template: Path, values: dict[str, str]) -> str:
    """The template's text with each @KEY@ replaced; an unknown or unused key is an error."""
    if not template.is_file():
        raise ExtractError(f"Tcl template {template} is missing")
    text = template.read_text(encoding="utf-8")
    found = set(_PLACEHOLDER.findall(text))
    unfilled, unused = sorted(found - set(values)), sorted(set(values) - found)
    if unfilled:
        raise ExtractError(f"{template}: placeholders without a value: {unfilled}")
    if unused:
        raise ExtractError(f"{template}: values for absent placeholders: {unused}")
    return _PLACEHOLDER.sub(lambda m: values[m.group(1)], text)


# --------------------------------------------------------------------------- Magic runs

@dataclass
class MagicRun:
    """One Magic run: its script and log, exit code, wall time and peak memory.

    peak_rss_kb is ru_maxrss of the Magic process as os.wait4 returns it for that child
    (Linux getrusage fields of the one process, not the whole stage).
    """

    what: str
    script: str
    log: str
    returncode: int
    wall_s: float
    peak_rss_kb: int

    def as_dict(self) -> dict:
        return asdict(self)


def log_version(text: str) -> str | None:
    """Magic's version from its banner, 'Magic 8.3 revision 629' -> '8.3.629'."""
    for line in text.splitlines():
        m = _VERSION.match(line.strip())
        if m:
            return f"{m.group(1)}.{m.group(2)}"
    return None


def log_nets_extracted(text: str) -> int | None:
    """A of Magic's 'Nets extracted: A (fraction)' line; None if the log has none."""
    found = None
    for line in text.splitlines():
        m = _NETS_EXTRACTED.match(line.strip())
        if m:
            found = int(m.group(1))
    return found


def log_shorted_ports(text: str) -> list[tuple[str, str]]:
    """Port pairs of Magic's 'Ports "A" and "B" are electrically shorted' warnings."""
    pairs = []
    for a, b in _SHORTED.findall(text):
        pair = tuple(sorted((a, b)))
        if pair not in pairs:
            pairs.append(pair)
    return pairs


def log_crash_lines(text: str) -> list[str]:
    """Lines of the log that hold one of CRASH_MARKERS."""
    return [line.strip() for line in text.splitlines()
            if any(mark in line for mark in CRASH_MARKERS)]


def log_tail(text: str, lines: int = 3) -> str:
    """The last non-blank lines of a log, joined by " | "."""
    kept = [line.strip() for line in text.splitlines() if line.strip()]
    return " | ".join(kept[-lines:]) or "(empty log)"


def run_magic(run_dir: Path, script_text: str, script_name: str, kit: K.Kit, cell: str,
              what: str) -> MagicRun:
    """Write the filled script into run_dir and run Magic on it there.

    The run folder gets a copy of the kit's magicrc as .magicrc. Standard input is
    /dev/null, so Magic exits at the end of its script or on the first Tcl error; its
    standard output and error go to `<script stem>.log`. Raises ExtractError naming the
    cell and the run on a missing `magic`, a non-zero exit, a death by a signal or a
    crash line in the log.
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    if not kit.magicrc.is_file():
        raise ExtractError(f"{cell}: kit {kit.name} has no magicrc ({kit.magicrc})")
    shutil.copyfile(kit.magicrc, run_dir / ".magicrc")
    script = run_dir / script_name
    script.write_text(script_text, encoding="utf-8")
    log = run_dir / (script.stem + ".log")
    exe = shutil.which(MAGIC)
    if exe is None:
        raise ExtractError(f"{cell}: Magic {what} run: no `{MAGIC}` on PATH")
    t0 = time.monotonic()
    with open(log, "wb") as fh:
        proc = subprocess.Popen([exe, "-dnull", "-noconsole", "-rcfile", ".magicrc", script.name],
                                cwd=run_dir, stdin=subprocess.DEVNULL, stdout=fh,
                                stderr=subprocess.STDOUT, start_new_session=True)

        # An interrupt ends Magic and waits for it, so that it writes nothing more into a
        # run folder that the failed stage removes.
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        except BaseException:
            proc.kill()
            proc.wait()
            raise
    wall = time.monotonic() - t0
    proc.returncode = os.waitstatus_to_exitcode(status)
    run = MagicRun(what, str(script), str(log), proc.returncode, round(wall, 3),
                   int(usage.ru_maxrss))
    text = log.read_text(encoding="utf-8", errors="replace")
    if proc.returncode < 0:
        raise ExtractError(f"{cell}: Magic {what} run was killed by signal {-proc.returncode}; "
                           f"log ends: {log_tail(text)}")
    if proc.returncode != 0:
        raise ExtractError(f"{cell}: Magic {what} run exited with status {proc.returncode}; "
                           f"log ends: {log_tail(text)}")
    crash = log_crash_lines(text)
    if crash:
        raise ExtractError(f"{cell}: Magic {what} run crashed or stopped: {crash[0]!r}")
    return run


def expect_output(path: Path, cell: str, what: str, end: str) -> str:
    """Text of an expected Magic output; ExtractError if it is missing or lacks `end`."""
    if not path.is_file():
        raise ExtractError(f"{cell}: Magic {what} run wrote no {path.name}")
    text = path.read_text(encoding="utf-8", errors="replace")
    if not re.search(rf"^{re.escape(end)}\s*$", text, re.MULTILINE):
        raise ExtractError(f"{cell}: Magic {what} output {path.name} has no '{end}' line "
                           "(truncated)")
    return text


def ext_substrate(path: Path, cell: str) -> str:
    """Name of the substrate node in a Magic .ext file (its `substrate "NAME"` line)."""
    if not path.is_file():
        raise ExtractError(f"{cell}: Magic wrote no {path.name}")
    with open(path, encoding="utf-8", errors="replace") as fh:
        for line in fh:
            m = re.match(r'^substrate "([^"]+)"', line)
            if m:
                return m.group(1)
    raise ExtractError(f"{cell}: {path.name} has no substrate line")

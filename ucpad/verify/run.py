from __future__ import annotations

import math
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from .deck import measure_name
from ..errors import UcpadError

_VALUE = re.compile(r"^\s*(t50_c\d+_p\d+)\s*=\s*(\S+)")
_FAILED = re.compile(r"^\s*meas\s+tran\s+(t50_c\d+_p\d+)\b.*\bfailed!", re.IGNORECASE)
_MEAS_ERROR = re.compile(r"^\s*Error:\s*measure\s+(t50_c\d+_p\d+)\b", re.IGNORECASE)
_ERROR = re.compile(r"\berror\b", re.IGNORECASE)
_STDOUT_ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted", re.IGNORECASE)


class StepError(UcpadError):
    """Output that cannot be read as a step run: the message names the file and line."""


@dataclass
class Result:
    """t50 of each (case, far port); None where unmeasured, with the reason beside it."""

    t50: dict[tuple[int, int], float | None]
    why: dict[tuple[int, int], str] = field(default_factory=dict)
    error: str | None = None   # an ngspice error: every case of the session is unmeasured
    seconds: float = 0.0
    log: str = ""


def failed_session(n_cases: int, n_far: int, error: str) -> Result:
    keys = [(c, p) for c in range(n_cases) for p in range(n_far)]
    return Result({key: None for key in keys}, {key: f"ngspice: {error}" for key in keys},
                  error=error)


def parse(stdout: str, stderr: str, n_cases: int, n_far: int, where: str = "ngspice") -> Result:
    """Measures of a step session. A failed measure, a missing one and every measure of a
    session that did not end are unmeasured; a measure line whose value is not a number
    raises StepError."""
    wanted = {measure_name(c, p): (c, p) for c in range(n_cases) for p in range(n_far)}
    t50: dict[tuple[int, int], float | None] = {key: None for key in wanted.values()}
    why: dict[tuple[int, int], str] = {}
    failed = set()

    for no, line in enumerate(stdout.splitlines(), 1):
        m = _VALUE.match(line)
        if m:
            if m.group(1) not in wanted:
                raise StepError(f"{where}:{no}: measure {m.group(1)} was not asked for")
            try:
                value = float(m.group(2))
            except ValueError:
                raise StepError(f"{where}:{no}: {m.group(1)} is not a number: {m.group(2)!r}") from None
            if not math.isfinite(value):
                raise StepError(f"{where}:{no}: {m.group(1)} = {m.group(2)}")
            t50[wanted[m.group(1)]] = value
            continue
        m = _FAILED.match(line)
        if m:
            failed.add(m.group(1))

    # stderr holds one line a failed measure; any other error ends the session's worth
    error = None
    for line in stdout.splitlines():
        if _STDOUT_ERROR.search(line):
            error = line.strip()
            break
    for line in ([] if error else stderr.splitlines()):
        if _MEAS_ERROR.match(line):
            failed.add(_MEAS_ERROR.match(line).group(1))
        elif _ERROR.search(line):
            error = line.strip()
            break
    if error is None and "ucpad session end" not in stdout:
        error = "the session did not reach its end"
    if error is not None:
        return failed_session(n_cases, n_far, error)

    for name, key in wanted.items():
        if name in failed:
            t50[key] = None
            why[key] = "measure failed"
        elif t50[key] is None:
            why[key] = "no measure printed"
    return Result(t50, why)


class Sessions:
    """ngspice sessions started from worker threads. stop() kills the running ones and
    refuses new ones, so that a stage can join its threads and remove its folder."""

    def __init__(self):
        self._lock = threading.Lock()
        self._running: set[subprocess.Popen] = set()
        self._stopped = False

    def run(self, args: list[str], cwd: Path, env: dict) -> tuple[int, str, str]:
        """Exit code, standard output and standard error of one session."""
        with self._lock:
            if self._stopped:
                raise StepError(f"{cwd}: ngspice not started, the batch was stopped")

            # Its own session keeps a terminal's Ctrl-C from reaching ngspice, so the
            # stage alone decides when it ends.
            proc = subprocess.Popen(args, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                    text=True, start_new_session=True)
            self._running.add(proc)
        with proc:
            try:
                stdout, stderr = proc.communicate()
            except BaseException:
                proc.kill()
                raise
            finally:
                with self._lock:
                    self._running.discard(proc)
        return proc.returncode, stdout, stderr

    def stop(self) -> None:
        with self._lock:
            self._stopped = True
            for proc in self._running:
                proc.kill()


def run(deck: Path, n_cases: int, n_far: int, sessions: Sessions | None = None) -> Result:
    """Runs one step deck with ngspice in batch mode on one thread, in the deck's folder.
    The output goes to ngspice.log beside the deck. A missing deck raises StepError."""
    deck = Path(deck)
    if not deck.is_file():
        raise StepError(f"{deck}: no such deck")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.perf_counter()
    code, stdout, stderr = (sessions or Sessions()).run(["ngspice", "-b", deck.name],
                                                        deck.parent, env)
    seconds = time.perf_counter() - t0
    log = deck.with_name("ngspice.log")
    log.write_text(stdout + "\n* stderr\n" + stderr)
    if code != 0:
        result = failed_session(n_cases, n_far, f"ngspice exit {code}")
    else:
        result = parse(stdout, stderr, n_cases, n_far, str(log))
    result.seconds = seconds
    result.log = str(log)
    return result

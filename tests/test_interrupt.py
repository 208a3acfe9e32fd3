"""SIGINT and SIGTERM during a stage: one line, exit 128 + the signal, no run left going and
no folder of the stage left behind. ngspice and Magic are stood in for by slow scripts put
first on PATH, each of which writes its process id into a folder of the test."""

from __future__ import annotations

import os
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from conftest import hand_kit, two_pin_pad
from ucpad import builddir
from ucpad.extract import magic
from ucpad.kit import Kit
from ucpad.verify import run as step_run

ROOT = Path(__file__).resolve().parents[1]
KITS = Path(__file__).resolve().parent / "cases" / "kits"
CELL = "sky130_fd_io__top_xres4v2"
PORTS = ["A", "B", "VDDIO", "VSSD"]
RC, C_ONLY, PINS = two_pin_pad()
POLL_S = 0.1
POLLS = 300           # 30 s for any one wait


class Boom(BaseException):
    pass


def stand_in(folder: Path, name: str, pids: Path, then: str) -> None:
    """An executable `name` in ``folder`` that writes its pid into ``pids`` and then runs
    the Python statement ``then``."""
    pids.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!{sys.executable}\n"
                    "import os, sys, time\n"
                    f"open(os.path.join({str(pids)!r}, str(os.getpid())), 'w').close()\n"
                    f"{then}\n")
    path.chmod(0o755)


def slow_ngspice(folder: Path, pids: Path, seconds: float) -> None:
    """ngspice that waits ``seconds`` and then becomes the real one (same process)."""
    real = shutil.which("ngspice")
    assert real, "no ngspice on PATH"
    stand_in(folder, "ngspice", pids,
             f"time.sleep({seconds}); os.execv({real!r}, ['ngspice'] + sys.argv[1:])")


def alive(pid: int) -> bool:
    stat = Path(f"/proc/{pid}/stat")
    if not stat.exists():
        return False
    return stat.read_text().rsplit(")", 1)[1].split()[0] != "Z"


def started(pids: Path) -> list[int]:
    return [int(p.name) for p in pids.iterdir()] if pids.is_dir() else []


def stop_stand_ins(pids: Path) -> None:
    """Kills what a failing test left going."""
    for pid in started(pids):
        if alive(pid):
            os.kill(pid, signal.SIGKILL)


def temporary(folder: Path) -> list[Path]:
    return sorted(folder.rglob("*.tmp")) if folder.exists() else []


def fake_pdk(tmp_path: Path, kit: str) -> Path:
    """$PDK_ROOT holding sky130A as the hand kit ``kit`` (its layout and model library) and
    an empty magicrc."""
    root = tmp_path / "pdk"
    (root / "sky130A" / "libs.tech" / "magic").mkdir(parents=True)
    (root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc").write_text("")
    (root / "sky130A" / "libs.ref").symlink_to(KITS / kit / "libs.ref")
    if (KITS / kit / "libs.tech" / "combined").is_dir():
        (root / "sky130A" / "libs.tech" / "combined").symlink_to(KITS / kit / "libs.tech"
                                                                 / "combined")
    return root


# WORKER SESSIONS AND MAGIC RUNS

def test_stopped_sessions_are_killed_and_no_new_one_starts(tmp_path, monkeypatch):
    bin_dir, pids = tmp_path / "bin", tmp_path / "pids"
    bin_dir.mkdir()
    stand_in(bin_dir, "ngspice", pids, "time.sleep(60)")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    sessions = step_run.Sessions()
    codes = []
    worker = threading.Thread(target=lambda: codes.append(
        sessions.run(["ngspice", "-b", "deck.sp"], tmp_path, dict(os.environ))[0]))
    worker.start()
    try:
        wait_for(lambda: started(pids), "ngspice session")
        assert len(started(pids)) == 1
        sessions.stop()
        worker.join(POLLS * POLL_S)
        assert not worker.is_alive()
        assert codes == [-signal.SIGKILL]
        assert not alive(started(pids)[0])
        with pytest.raises(step_run.StepError, match="stopped"):
            sessions.run(["ngspice", "-b", "deck.sp"], tmp_path, dict(os.environ))
        assert len(started(pids)) == 1
    finally:
        sessions.stop()
        worker.join(POLLS * POLL_S)
        stop_stand_ins(pids)


def test_an_interrupt_ends_the_magic_run_and_waits_for_it(tmp_path, monkeypatch):
    bin_dir, pids = tmp_path / "bin", tmp_path / "pids"
    bin_dir.mkdir()
    stand_in(bin_dir, "magic", pids, "time.sleep(60)")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    kit = Kit(name="sky130A", root=fake_pdk(tmp_path, "two_pin") / "sky130A")

    def boom(signum, frame):
        raise Boom

    previous = signal.signal(signal.SIGALRM, boom)
    try:
        signal.setitimer(signal.ITIMER_REAL, 1.0)
        with pytest.raises(Boom):
            magic.run_magic(tmp_path / "run", "quit\n", "x.tcl", kit, CELL, "flatten")
        assert len(started(pids)) == 1
        assert not alive(started(pids)[0])
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, previous)
        stop_stand_ins(pids)


# THE SWAP OF A STAGE'S FOLDER

def rename_then(real, after: bool):
    def rename(src, dst):
        if after:
            real(src, dst)
        raise Boom
    return rename


@pytest.mark.parametrize("after", [False, True])
def test_an_interrupt_in_the_swap_leaves_the_new_folder_whole_or_nothing(tmp_path, monkeypatch,
                                                                        after):
    final = tmp_path / "verify" / "xres4v2"
    final.mkdir(parents=True)
    (final / "old").write_text("old")
    monkeypatch.setattr(builddir.os, "rename", rename_then(os.rename, after))
    with pytest.raises(Boom):
        with builddir.fresh_folder(final) as out:
            (out / "new").write_text("new")
    assert temporary(tmp_path) == []
    if after:
        assert sorted(p.name for p in final.iterdir()) == ["new"]
    else:
        assert not final.exists()


@pytest.mark.parametrize("at", [0, 1])
def test_an_interrupt_before_the_record_is_in_place_leaves_no_file_of_the_set(tmp_path,
                                                                             monkeypatch, at):
    folder = tmp_path / "tt"
    folder.mkdir()
    names = ["pad.sp", "pad.json"]
    for name in names:
        (folder / name).write_text("old")
    real, calls = os.replace, []

    def replace(src, dst):
        calls.append(dst)
        if len(calls) > at:
            raise Boom
        real(src, dst)

    monkeypatch.setattr(builddir.os, "replace", replace)
    with pytest.raises(Boom):
        with builddir.fresh_files(folder, names) as out:
            for name in names:
                (out / name).write_text("new")
    assert sorted(p.name for p in folder.iterdir()) == []


# A WHOLE COMMAND

SIGNALS = pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM],
                                  ids=["SIGINT", "SIGTERM"])

#: Python run before the command line in reduce's and assemble's cases: the named step of
#: the stage writes the flag file and sleeps, so that the signal lands inside the stage.
SLOW_STEP = """
import sys, time
from ucpad import {module} as stage
def slow(*args, **kwargs):
    open({flag!r}, "w").close()
    time.sleep(60)
stage.{step} = slow
from ucpad.cli import main
sys.exit(main({argv!r}))
"""


def command(tmp_path: Path, build: Path, *args: str, slow: tuple | None = None):
    """``python3 -m ucpad --build BUILD ARGS``, or with a slow step (module, function,
    flag file) planted first."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT),
               PDK_ROOT=str(fake_pdk(tmp_path, "two_pin")),
               PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    env.pop("PDK", None)
    argv = ["--build", str(build), *args]
    if slow is None:
        python = ["-m", "ucpad", *argv]
    else:
        module, step, flag = slow
        python = ["-c", SLOW_STEP.format(module=module, step=step, flag=str(flag), argv=argv)]

    # A runner that ignores SIGINT would pass that on to the command.
    return subprocess.Popen([sys.executable, *python], cwd=tmp_path, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))


def lines_of(stream) -> tuple[list[str], threading.Thread]:
    """Lines read from ``stream`` by a thread of their own, as they come."""
    lines: list[str] = []
    reader = threading.Thread(target=lambda: lines.extend(iter(stream.readline, "")),
                              daemon=True)
    reader.start()
    return lines, reader


def wait_for(test, what: str) -> None:
    for _ in range(POLLS):
        if test():
            return
        time.sleep(POLL_S)
    raise AssertionError(f"no {what} after {POLLS * POLL_S:.0f} s")


def interrupt(proc: subprocess.Popen, sig: int, stage: str) -> None:
    """Sends ``sig`` and checks the exit code and the one line on stderr."""
    proc.send_signal(sig)
    wait_for(lambda: proc.poll() is not None, "exit")
    err = proc.stderr.read()
    assert proc.returncode == 128 + sig, err
    assert err.splitlines() == [f"ucpad {stage}: interrupted ({signal.Signals(sig).name})"]


def stop_all(proc: subprocess.Popen, pids: Path) -> None:
    if proc.poll() is None:
        proc.kill()
    proc.wait()
    stop_stand_ins(pids)


@pytest.fixture(scope="module")
def proved(hand_pad) -> Path:
    return hand_pad(RC, C_ONLY, PINS, PORTS, hand_kit("two_pin"))[0]


@pytest.fixture
def build(proved, tmp_path) -> Path:
    """A copy of the hand pad's build folder, extracted, reduced and proved."""
    copy = tmp_path / "build"
    shutil.copytree(proved, copy)
    return copy


@SIGNALS
def test_interrupted_verify_ends_with_one_line_and_leaves_no_folder(build, tmp_path, sig):
    previous = builddir.verify_dir(build, CELL)
    assert (previous / "report.json").is_file()
    (tmp_path / "bin").mkdir()
    pids = tmp_path / "pids"
    slow_ngspice(tmp_path / "bin", pids, 0.3)

    proc = command(tmp_path, build, "verify", "--cell", "xres4v2", "--jobs", "1")
    try:
        out, reader = lines_of(proc.stdout)
        wait_for(lambda: any(line.startswith("verify xres4v2: held out: 1/6, ") for line in out),
                 "progress line of the held-out set")
        interrupt(proc, sig, "verify")
        reader.join(POLLS * POLL_S)
        assert not reader.is_alive()
        assert started(pids) and not [pid for pid in started(pids) if alive(pid)]

        # At most one session ended without its line and one was running. The four
        # held-out sessions still queued must not start.
        progress = [line for line in out if " sessions, " in line]
        assert len(started(pids)) <= len(progress) + 2
        assert temporary(build / "verify") == []
        assert not previous.exists()
    finally:
        stop_all(proc, pids)


@SIGNALS
def test_interrupted_extract_ends_with_one_line_and_leaves_no_folder(tmp_path, sig):
    build = tmp_path / "build"
    previous = build / "extract" / "xres4v2"
    previous.mkdir(parents=True)
    (previous / "report.json").write_text("{}")
    (tmp_path / "bin").mkdir()
    pids = tmp_path / "pids"
    stand_in(tmp_path / "bin", "magic", pids, "time.sleep(60)")

    proc = command(tmp_path, build, "extract", "--cell", "xres4v2")
    try:
        wait_for(lambda: started(pids), "Magic run")
        interrupt(proc, sig, "extract")
        assert not [pid for pid in started(pids) if alive(pid)]
        assert temporary(build / "extract") == []
        assert not previous.exists()
    finally:
        stop_all(proc, pids)


@SIGNALS
@pytest.mark.parametrize("stage, step", [("reduce", "reduce_net"),
                                         ("assemble", "assemble_text")])
def test_interrupted_reduce_or_assemble_leaves_no_output(build, tmp_path, sig, stage, step):
    if stage == "reduce":
        previous = [builddir.reduce_dir(build, CELL)]
    else:
        previous = [build / "tt" / f"{CELL}.sp", build / "tt" / f"{CELL}.json"]
        previous[0].parent.mkdir()
        for path in previous:
            path.write_text("a previous run")
    assert all(path.exists() for path in previous)
    flag = tmp_path / "in the stage"

    proc = command(tmp_path, build, stage, "--cell", "xres4v2", slow=(stage, step, flag))
    try:
        wait_for(flag.exists, f"{step} call")
        interrupt(proc, sig, stage)
        assert temporary(build) == []
        assert not [path for path in previous if path.exists()]
    finally:
        stop_all(proc, tmp_path / "pids")

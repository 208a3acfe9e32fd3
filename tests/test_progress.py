"""Progress lines of the step proof, counted on a hand-made two-pin pad."""

from __future__ import annotations

import re
import shutil

import pytest

from conftest import hand_kit, two_pin_pad
from ucpad import builddir
from ucpad.verify import stage

CELL = "sky130_fd_io__top_xres4v2"
KIT = hand_kit("two_pin")
PORTS = ["A", "B", "VDDIO", "VSSD"]
RC, C_ONLY, PINS = two_pin_pad()
LINE = re.compile(r"^verify xres4v2: (.+): (\d+)/(\d+), proof (\d+)/(\d+) sessions, (\d+) s$")


@pytest.fixture(scope="module")
def proved(hand_pad):
    return hand_pad(RC, C_ONLY, PINS, PORTS, KIT)[0]


def progress_lines(lines: list[str]) -> list[tuple]:
    out = []
    for line in lines:
        m = LINE.match(line)
        if m:
            out.append((m.group(1),) + tuple(int(x) for x in m.groups()[1:]))
    return out


# COUNTING

def test_a_line_every_workers_sessions_and_at_the_end_of_a_batch():
    lines = []
    progress = stage.Progress(lines.append, 10, 3, 0.0)
    progress.begin("training full", 7, 7)
    for _ in range(7):
        progress.ended()
    assert [progress_lines([f"verify xres4v2: {x}"])[0][1] for x in lines] == [3, 6, 7]
    assert lines[-1].startswith("training full: 7/7, proof 7/10 sessions, ")


def test_a_raise_of_the_order_adds_to_the_total_and_a_short_batch_takes_from_it():
    lines = []
    progress = stage.Progress(lines.append, 10, 1, 0.0)
    progress.begin("training PRIMA K = 2", 2, 0)
    assert progress.total == 12
    progress.begin("held out", 4, 6)
    assert progress.total == 10
    for _ in range(4):
        progress.ended()
    assert lines[-1].startswith("held out: 4/4, proof 4/10 sessions, ")


# A RUN OF THE PROOF

@pytest.mark.parametrize("workers", [1, 2])
def test_verify_names_the_pad_in_every_line_and_counts_each_batch(proved, tmp_path, workers):
    build = tmp_path / "build"
    shutil.copytree(proved, build)
    lines = []
    stage.verify_cell(build, CELL, workers=workers, log=lines.append, kit=KIT)

    assert lines and all(line.startswith("verify xres4v2: ") for line in lines), lines
    planned = [int(m.group(1)) for m in map(re.compile(r"to run: (\d+) sessions").search, lines)
               if m]
    assert len(planned) == 1
    rows = progress_lines(lines)
    batches = list(dict.fromkeys(r[0] for r in rows))
    assert batches[0] == "training full" and batches[1] == "training round 1"
    assert batches[-1] == "held out"
    assert all(b.startswith("training round ") for b in batches[1:-1])

    # each batch: a line at every multiple of the workers and at its last session
    for batch in batches:
        mine = [r for r in rows if r[0] == batch]
        size = mine[0][2]
        assert [r[1] for r in mine] == [k for k in range(1, size + 1)
                                        if k % workers == 0 or k == size]
    done = [r[3] for r in rows]
    assert done == sorted(done) and len(set(done)) == len(done)
    seconds = [r[5] for r in rows]
    assert seconds == sorted(seconds)

    # one run folder a session
    sessions = len(list((builddir.verify_dir(build, CELL) / "runs").iterdir()))
    assert rows[-1][3] == rows[-1][4] == sessions
    assert rows[0][4] == planned[0]

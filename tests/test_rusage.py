from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from ucpad.verify import paths, rusage
from ucpad.verify.rusage import UsageError

SESSION = (Path(__file__).resolve().parent / "cases" / "paths" /
           "rusage_xres4v2_full.txt").read_text()
LAST_BLOCK = "Total elapsed time (seconds) = 16.642 "


def session_cost(text: str) -> paths.Cost:
    run = paths.parse(text, "", "XRES_H_N", "captured")
    assert run.error is None
    run.seconds = 16.8
    return paths.cost(run, "captured")


# CAPTURED SESSION

def test_blocks_of_the_captured_session():
    blocks = rusage.blocks(SESSION)
    assert [b["Total elapsed time (seconds)"] for b in blocks] == ["3.795", "6.833", "11.883",
                                                                  "16.642"]
    assert [b["Circuit Equations"] for b in blocks] == ["7082", "8556", "8556", "8556"]
    assert blocks[3]["Accepted timepoints"] == "272"
    assert blocks[0]["Stack"] == "0 bytes." and blocks[0]["Total DRAM available"] == "24103.852 MB."
    assert not any(key.startswith(("t50", "end", "v(")) for b in blocks for key in b)


def test_cost_of_the_captured_session():
    spent = session_cost(SESSION)
    assert spent.equations == 8556 and spent.wall_seconds == 16.8
    assert spent.tran_seconds == pytest.approx({"rise": 2.98654, "fall": 6.21208 - 2.98654})
    assert spent.elapsed_seconds == pytest.approx({"rise": 11.883 - 6.833,
                                                   "fall": 16.642 - 11.883})


# MISSING OR GARBLED

def test_missing_block_fails():
    start = SESSION.index(LAST_BLOCK)
    end = SESSION.index("t50_fall")
    with pytest.raises(UsageError, match="captured: ngspice printed 3 usage blocks, not 4"):
        session_cost(SESSION[:start] + SESSION[end:])


def test_session_without_usage_fails():
    bare = "\n".join(line for line in SESSION.splitlines()
                     if not line.startswith("Total elapsed time"))
    assert rusage.blocks(bare) == []
    with pytest.raises(UsageError, match="0 usage blocks, not 4"):
        session_cost(bare)


def test_missing_entry_fails():
    last = SESSION.rindex("Circuit Equations = 8556\n")
    text = SESSION[:last] + SESSION[last:].replace("Circuit Equations = 8556\n", "", 1)
    with pytest.raises(UsageError, match="usage block 4 has no 'Circuit Equations'"):
        session_cost(text)


@pytest.mark.parametrize("before, after, words", [
    ("Transient analysis time = 6.21208", "Transient analysis time = 6.21.208",
     "usage block 4: Transient analysis time = '6.21.208' is not a number"),
    ("Transient analysis time = 6.21208", "Transient analysis time = nan", "'nan' is not a"),
    ("Transient analysis time = 6.21208", "Transient analysis time = ", "'' is not a number"),
    ("Circuit Equations = 8556", "Circuit Equations = 85x56",
     "Circuit Equations = '85x56' is not a number"),
    ("Circuit Equations = 8556", "Circuit Equations = 8556.5",
     "Circuit Equations = 8556.5 is not a count"),
    (LAST_BLOCK, "Total elapsed time (seconds) = 1e999", "usage block 4: Total elapsed time "
     r"\(seconds\) = inf"),
])
def test_garbled_number_fails(before, after, words):
    start = SESSION.index(LAST_BLOCK)
    assert before in SESSION[start:]
    text = SESSION[:start] + SESSION[start:].replace(before, after, 1)
    with pytest.raises(UsageError, match=words):
        session_cost(text)


def test_line_that_is_no_entry_ends_the_block():
    text = SESSION.replace("Transient analysis time = 6.21208",
                           "Transient analysis time: 6.21208")
    with pytest.raises(UsageError, match="usage block 4 has no 'Transient analysis time'"):
        session_cost(text)


# A COUNT BY HAND

def test_equation_count_of_a_ladder_by_hand(tmp_path):
    """ngspice solves one row for each node, ground included, and one for each voltage
    source's current: three nodes, ground and v1 give 5; two more sections give 7."""
    counts = []
    for sections in (2, 4):
        body = "".join(f"r{k} {k} {k + 1} 1k\n" for k in range(1, sections + 1))
        deck = tmp_path / f"ladder{sections}.sp"
        deck.write_text(f"* ladder\nv1 1 0 dc 1\n{body}c1 {sections + 1} 0 1p\n"
                        ".control\nop\nrusage all\nquit\n.endc\n.end\n")
        out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                             text=True, check=True).stdout
        counts.append(rusage.count(rusage.blocks(out), 0, "Circuit Equations", str(deck)))
    assert counts == [5, 7]

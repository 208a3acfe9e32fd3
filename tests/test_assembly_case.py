"""Tests of the coupled hand-made pad that judges the assembler's kept load."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ucpad import assembly_case
from ucpad.assembly_case import CaseError, run_case

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "internal_c_other_end_dropped.patch"


def test_coupled_pad_keeps_the_internal_nets_total(tmp_path):
    values, sources, coupled = run_case(tmp_path)
    assert coupled == ["C6"]
    assert values["internal_c_rel_err"] == 0.0
    assert values["nets_unreduced"] == 0


def test_case_without_coupling_to_an_unreduced_net_fails(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(assembly_case.CASE, case)
    rc = case / "rc.spice"
    rc.write_text(rc.read_text().replace("C6 A.n1 a_1# 1f", "C6 A.n1 VSSD 1f"))
    with pytest.raises(CaseError, match="no capacitor from a port net to an unreduced net"):
        run_case(tmp_path / "build", case)


def test_case_with_a_missing_file_fails_naming_it(tmp_path):
    case = tmp_path / "case"
    shutil.copytree(assembly_case.CASE, case)
    (case / "c.spice").unlink()
    with pytest.raises(CaseError, match=r"c\.spice is missing"):
        run_case(tmp_path / "build", case)


def bench(project: Path, build: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", PYTHONPATH=str(project))
    return subprocess.run([sys.executable, "-m", "ucpad.assembly_case", str(build)],
                          cwd=project, env=env, capture_output=True, text=True, timeout=300)


def test_bench_prints_a_zero_figure(tmp_path):
    run = bench(ROOT, tmp_path)
    assert run.returncode == 0, run.stderr
    assert "internal_c_rel_err = 0\n" in run.stdout


def test_planted_fault_moves_the_figure_by_the_dropped_fifth(tmp_path):
    """With the patch, a_1# loses C6 (1 fF) of its 5 fF: internal_c_rel_err = 0.2."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "ucpad", project / "ucpad",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "cases", project / "tests" / "cases")
    shutil.copytree(ROOT / "decks", project / "decks")
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=project, check=True)
    run = bench(project, tmp_path / "build")
    assert run.returncode == 0, run.stderr
    assert "internal_c_rel_err = 0.2\n" in run.stdout
    assert "internal_c_rel_err is set by node a_1#" in run.stdout

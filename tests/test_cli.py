"""Tests of the command line (architecture section 2): exit codes and the names that its
error messages carry."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ucpad import cli

ROOT = Path(__file__).resolve().parents[1]
# Stages of later issues and their rows on the pending list, written out by hand.
PENDING = {
    "spef": "unbuilt:release1:spef",
    "characterize": "unbuilt:release2:engine",
    "liberty": "unbuilt:release2:header",
}


def pending_keys() -> set[str]:
    """First field of every row of signoff/pending (comment and blank lines passed over)."""
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


@pytest.mark.parametrize("stage", sorted(PENDING))
def test_unbuilt_stage_exits_2_naming_its_row(stage, capsys, tmp_path):
    assert cli.main(["--build", str(tmp_path), stage]) == 2
    assert PENDING[stage] in capsys.readouterr().err


@pytest.mark.parametrize("stage", sorted(PENDING))
def test_unbuilt_stage_row_is_on_the_pending_list(stage):
    assert PENDING[stage] in pending_keys()


def test_pending_list_is_read():
    """The reader above finds rows (a missing or emptied list fails here, not silently)."""
    assert "unbuilt:release1:spef" in pending_keys()


def test_python_m_ucpad_spef_exits_2(tmp_path):
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "ucpad", "--build", str(tmp_path), "spef"],
                         cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert "unbuilt:release1:spef" in run.stderr


def test_verify_without_a_reduction_exits_1_naming_the_missing_file(capsys, tmp_path):
    assert cli.main(["--build", str(tmp_path), "verify", "--cell", "xres4v2"]) == 1
    assert "report.json is missing: run `ucpad extract` first" in capsys.readouterr().err


def test_extract_with_an_unknown_kit_exits_1_naming_it(capsys, tmp_path):
    assert cli.main(["--build", str(tmp_path), "extract", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_extract_with_an_unknown_kit_and_no_pdk_root_names_the_kit(capsys, tmp_path,
                                                                    monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["--build", str(tmp_path), "extract", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_figures_with_a_missing_netlist_exits_1_naming_the_path(capsys, tmp_path,
                                                               monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cli.main(["--build", str(tmp_path), "figures", "--cell", "gpiov2",
                     "--netlist", "/nonexistent"]) == 1
    assert "/nonexistent" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["figures", "steps"])
def test_bench_with_no_netlist_at_all_exits_1(capsys, tmp_path, monkeypatch, bench):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cli.main(["--build", str(tmp_path), bench, "--cell", "gpiov2"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_figures_with_an_unknown_cell_fails_naming_it(capsys, tmp_path):
    assert cli.main(["--build", str(tmp_path), "figures", "--cell", "nocell"]) != 0
    assert "nocell" in capsys.readouterr().err

"""Tests of the command line: exit codes, options and the names its error messages carry."""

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


def test_figures_with_a_missing_netlist_writes_no_json(capsys, tmp_path):
    out = tmp_path / "figures.json"
    assert cli.main(["--build", str(tmp_path), "figures", "--cell", "gpiov2",
                     "--netlist", "/nonexistent", "--json", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("bench", ["figures", "steps"])
def test_bench_with_no_netlist_at_all_exits_1(capsys, tmp_path, monkeypatch, bench):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert cli.main(["--build", str(tmp_path), bench, "--cell", "gpiov2"]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_figures_with_an_unknown_cell_fails_naming_it(capsys, tmp_path):
    assert cli.main(["--build", str(tmp_path), "figures", "--cell", "nocell"]) != 0
    assert "nocell" in capsys.readouterr().err


def test_project_error_is_one_line_and_exit_1(capsys, tmp_path):
    assert cli.main(["--build", str(tmp_path), "reduce", "--cell", "xres4v2"]) == 1
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1
    assert err.startswith("ucpad reduce: StaleError: ") and "Traceback" not in err


def test_any_other_exception_keeps_its_traceback(tmp_path, monkeypatch):
    from ucpad import reduce

    def broken(*args, **kwargs):
        raise RuntimeError("a defect of the code")
    monkeypatch.setattr(reduce, "main_reduce", broken)
    with pytest.raises(RuntimeError, match="a defect of the code"):
        cli.main(["--build", str(tmp_path), "reduce", "--cell", "xres4v2"])


def test_python_m_ucpad_prints_the_traceback_of_a_defect(tmp_path):
    """Run as the user runs it: the interpreter prints the traceback and exits 1."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    code = ("import sys; from ucpad import cli, reduce\n"
            "def broken(*a, **k): raise RuntimeError('a defect of the code')\n"
            "reduce.main_reduce = broken\n"
            "sys.exit(cli.main(['--build', sys.argv[1], 'reduce']))\n")
    run = subprocess.run([sys.executable, "-c", code, str(tmp_path)], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "Traceback (most recent call last)" in run.stderr
    assert "RuntimeError: a defect of the code" in run.stderr


@pytest.mark.parametrize("stage", ["extract", "reduce", "verify", "assemble", "all"])
def test_unknown_kit_fails_every_stage_that_takes_it(stage, capsys, tmp_path):
    assert cli.main(["--build", str(tmp_path), stage, "--kit", "nokit"]) == 1
    err = capsys.readouterr().err
    assert "nokit" in err and len(err.splitlines()) == 1
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("stage", ["figures", "steps", "cases", "report"])
def test_stages_that_take_no_kit_refuse_the_option(stage, tmp_path):
    with pytest.raises(SystemExit) as exc:
        cli.main(["--build", str(tmp_path), stage, "--kit", "nokit"])
    assert exc.value.code == 2


def test_corner_only_where_a_stage_uses_it(tmp_path):
    for stage in ("extract", "reduce", "verify", "report"):
        with pytest.raises(SystemExit):
            cli.main(["--build", str(tmp_path), stage, "--corner", "tt"])


@pytest.mark.parametrize("stage", ["verify", "all"])
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_is_refused(stage, jobs, tmp_path, capsys):
    with pytest.raises(SystemExit) as exc:
        cli.main(["--build", str(tmp_path), stage, "--jobs", jobs])
    assert exc.value.code == 2
    assert "--jobs" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("stage", [["reduce", "--cell", "xres4v2"], ["cases"],
                                   ["assemble", "--cell", "xres4v2", "--unproved"]])
def test_build_folder_that_is_a_file_fails_naming_it(stage, tmp_path, capsys):
    build = tmp_path / "build"
    build.write_text("not a folder")
    assert cli.main(["--build", str(build), *stage]) == 1
    err = capsys.readouterr().err
    assert str(build) in err and len(err.splitlines()) == 1


def test_figures_with_a_folder_for_its_netlist_says_it_is_no_file(capsys, tmp_path,
                                                                   monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path))
    assert cli.main(["--build", str(tmp_path), "figures", "--cell", "gpiov2"]) == 1
    assert f"netlist {tmp_path} does not exist or is not a file" in capsys.readouterr().err

import os
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MARKER = "ucpad of the clone with the marker"

# The caller's make and Python settings stay out of the clones' runs.
CALLER = ("UCPAD_VENV", "PYTHONPATH", "PYTHONHOME", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")


def clean_env() -> dict:
    return {key: value for key, value in os.environ.items() if key not in CALLER}


def installs_the_package(line: str) -> bool:
    """A pip install of the checkout itself, editable or not."""
    found = re.search(r"pip\s+install\b(.*)", line)
    if not found:
        return False
    words = re.sub(r"[\"']", " ", found.group(1)).split()
    return any(word in ("-e", "--editable", ".") or word.startswith(("--editable=", ".["))
               for word in words)


def ucpad_command(clone: Path) -> list[str]:
    """Interpreter and module of `make run` in clone, read from make's dry run, which
    prints the recipes without running them."""
    dry = subprocess.run(["make", "-n", "--no-print-directory", "-C", str(clone), "run"],
                         env=clean_env(), capture_output=True, text=True, timeout=30)
    assert dry.returncode == 0, dry.stderr
    for line in dry.stdout.splitlines():
        words = shlex.split(line)
        for index in range(len(words) - 1):
            if words[index:index + 2] == ["-m", "ucpad"]:
                return words[:index + 2]
    raise AssertionError(f"`make -n run` in {clone} runs no `-m ucpad`:\n{dry.stdout}")


def interpreter(clone: Path) -> Path:
    """The interpreter of `make run` in clone, found as the recipe's shell finds it."""
    name = ucpad_command(clone)[0]
    if "/" not in name:
        found = shutil.which(name, path=clean_env().get("PATH"))
        assert found, f"{name} is not on PATH"
        return Path(found)
    return Path(os.path.abspath(clone / name))


def help_text(clone: Path) -> str:
    run = subprocess.run(ucpad_command(clone) + ["--help"], cwd=clone, env=clean_env(),
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.fixture
def clones(tmp_path):
    """Two clones of this checkout side by side, sharing its .venv by a link, the second
    with a marker printed by its ucpad/__init__.py."""
    venv = ROOT / ".venv"
    assert (venv / "bin" / "python").is_file(), f"{venv} is missing: run make venv"
    made = []
    for name in ("first", "second"):
        clone = tmp_path / name
        subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True, timeout=60)
        (clone / ".venv").symlink_to(venv)
        made.append(clone)
    init = made[1] / "ucpad" / "__init__.py"
    init.write_text(init.read_text() + f"\nprint({MARKER!r})\n")
    return made


def test_each_clone_runs_its_own_code(clones, tmp_path):
    first, second = clones
    for clone in clones:
        python = interpreter(clone)
        assert python.is_relative_to(clone), f"make runs {python}, outside {clone}"

    # The second clone's run leaves the first on its own code, in either order.
    assert MARKER in help_text(second)
    assert MARKER not in help_text(first)
    assert MARKER in help_text(second)
    assert MARKER not in help_text(first)

    # No ucpad is installed in the interpreter: from any other folder the import fails.
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    run = subprocess.run([interpreter(first), "-c", "import ucpad"],
                         cwd=elsewhere, env=clean_env(), capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 1
    assert "No module named 'ucpad'" in run.stderr


@pytest.mark.parametrize("path", ["Makefile", ".ci/run"])
def test_no_install_of_the_package(path):
    lines = (ROOT / path).read_text().splitlines()
    assert not [line for line in lines if installs_the_package(line)]


@pytest.mark.parametrize("line, installs", [
    ('python3 -m pip install --quiet --disable-pip-version-check -e ".[test]"', True),
    ("$(PYTHON) -m pip install --editable=.", True),
    ("pip install .", True),
    ("pip install '.[test]'", True),
    ("$(PYTHON) -m pip install --quiet -r $(UCPAD_VENV)/requirements.txt", False),
    ("pip install numpy", False),
])
def test_install_lines_are_told_apart(line, installs):
    assert installs_the_package(line) is installs

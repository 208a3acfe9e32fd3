# ucpad-rom: the two commands of the README, and the stages one by one.
# `make run`: the virtual environment, then extract, reduce, verify and assemble both pads at tt.
# `make test`: the virtual environment, pytest, the chain, then signoff on each configuration
# (ports, steps and paths).
# `make reports`: the committed reports/ files from the report.json files in $(BUILD).
BUILD  ?= build
CORNER ?= tt
# One BLAS thread a process: the runs share the cores (one thread a run).
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

# ngspice runs at once in `ucpad verify`, and processes building candidate models in
# `ucpad reduce` (default: the cores this process may use)
JOBS   ?=

# VIRTUAL ENVIRONMENT
# The dependencies of pyproject.toml are installed in .venv and the package is not
# installed at all. Every command runs `python -m ucpad` from the checkout root, so the
# checkout's own ucpad/ is imported. UCPAD_VENV is exported with its absolute path because
# signoff builds its fault copies with make and runs the benches there: both must take
# this checkout's environment and the copy's code.
ifeq ($(UCPAD_VENV),)
UCPAD_VENV := $(CURDIR)/.venv
endif
export UCPAD_VENV
PYTHON      := $(UCPAD_VENV)/bin/python
BASE_PYTHON ?= python3

# Requirements: [project] dependencies and the test extra
REQUIREMENTS = import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))

.PHONY: venv run test pytest extract reduce verify assemble assemble-unproved reports signoff

venv: $(UCPAD_VENV)/ready

$(UCPAD_VENV)/ready: pyproject.toml
	rm -rf $(UCPAD_VENV)
	$(BASE_PYTHON) -m venv $(UCPAD_VENV)
	$(PYTHON) -c '$(REQUIREMENTS)' > $(UCPAD_VENV)/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(UCPAD_VENV)/requirements.txt
	touch $@

run: venv
	$(PYTHON) -m ucpad --build $(BUILD) all --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

# The stages and reports take the environment that `make run` made. They never remake it,
# because the fault builds of signoff run them in a copy that shares this checkout's.
extract:
	$(PYTHON) -m ucpad --build $(BUILD) extract
reduce:
	$(PYTHON) -m ucpad --build $(BUILD) reduce $(if $(JOBS),--jobs $(JOBS))
verify:
	$(PYTHON) -m ucpad --build $(BUILD) verify $(if $(JOBS),--jobs $(JOBS))
assemble:
	$(PYTHON) -m ucpad --build $(BUILD) assemble --corner $(CORNER)

# The planted faults of signoff/ports.toml rebuild with this after `make reduce`: the step
# proof in build/ was run on the unpatched models, so it is left unread.
assemble-unproved:
	$(PYTHON) -m ucpad --build $(BUILD) assemble --unproved --corner $(CORNER)

reports:
	$(PYTHON) -m ucpad --build $(BUILD) report

pytest: venv
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff: venv
	signoff run signoff/ports.toml
	signoff run signoff/steps.toml
	signoff run signoff/paths.toml

test: pytest run signoff

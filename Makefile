# ucpad-rom: the two commands of the README, and the stages one by one.
# `make run`: install, then extract, reduce, verify and assemble both pads at tt.
# `make test`: install, pytest, the chain, then signoff on each configuration.
# `make reports`: the committed reports/ files from the report.json files in $(BUILD).
PYTHON ?= python3
BUILD  ?= build
CORNER ?= tt
# One BLAS thread a process: the runs share the cores (one thread a run).
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

# ngspice runs at once in `ucpad verify` (default: the cores this process may use)
JOBS   ?=

.PHONY: install run test pytest extract reduce verify assemble assemble-unproved reports signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

run: install
	$(PYTHON) -m ucpad --build $(BUILD) all --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

extract:
	$(PYTHON) -m ucpad --build $(BUILD) extract
reduce:
	$(PYTHON) -m ucpad --build $(BUILD) reduce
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

pytest: install
	$(PYTHON) -m pytest -q -p no:cacheprovider

signoff:
	signoff run signoff/ports.toml
	signoff run signoff/steps.toml

test: pytest run signoff

#!/bin/sh
# Bench nets_cases: the project's RC cases (tests/cases/ and the random-draw nets under
# tests/fixtures/) through the Liao-Dai reduction, each model judged against its full network.
set -eu
# UCPAD_VENV comes from make; a direct signoff run takes .venv of the folder it runs in
exec "${UCPAD_VENV:-.venv}/bin/python" -m ucpad cases

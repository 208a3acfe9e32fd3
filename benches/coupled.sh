#!/bin/sh
# Bench nets_coupled: the hand-made two-pin pad whose port net couples to an internal net
# (tests/cases/coupled_pad/), taken through reduce, the step proof and assemble.
set -eu
# UCPAD_VENV comes from make; a direct signoff run takes .venv of the folder it runs in
exec "${UCPAD_VENV:-.venv}/bin/python" -m ucpad.assembly_case

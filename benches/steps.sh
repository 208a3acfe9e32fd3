#!/bin/sh
# Step-proof bench of one pad: prints the held-out figures of `ucpad verify` for the
# Liao-Dai models inside $SIGNOFF_NETLIST. Usage: sh benches/steps.sh gpiov2|xres4v2
set -eu
# UCPAD_VENV comes from make; a direct signoff run takes .venv of the folder it runs in
exec "${UCPAD_VENV:-.venv}/bin/python" -m ucpad steps --cell "$1"

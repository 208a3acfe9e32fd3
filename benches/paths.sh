#!/bin/sh
# Paths bench of one pad: whole pad paths on $SIGNOFF_NETLIST, the assembled netlist, and
# on the full RC netlist beside it in build/. Usage: sh benches/paths.sh gpiov2|xres4v2
set -eu
# UCPAD_VENV comes from make; a direct signoff run takes .venv of the folder it runs in
exec "${UCPAD_VENV:-.venv}/bin/python" -m ucpad paths --cell "$1"

#!/bin/sh
# Release-1 figures of one pad: the reduced port nets inside $SIGNOFF_NETLIST, the
# assembled netlist signoff hands over, against the full extracted networks in
# build/extract/. Usage: sh benches/nets.sh gpiov2|xres4v2
set -eu
# UCPAD_VENV comes from make; a direct signoff run takes .venv of the folder it runs in
exec "${UCPAD_VENV:-.venv}/bin/python" -m ucpad figures --cell "$1"

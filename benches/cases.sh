#!/bin/sh
# Bench nets_cases: the project's RC cases (tests/cases/ and the random-draw nets under
# tests/fixtures/) through the Liao-Dai reduction, each model judged against its full network.
set -eu
exec python3 -m ucpad cases

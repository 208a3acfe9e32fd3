# ucpad-rom

Port models for the sky130_fd_io pad macros `sky130_fd_io__top_gpiov2` and
`sky130_fd_io__top_xres4v2`. Magic extracts each pad's layout with wire resistance on every
signal net; each port net's RC network is reduced by PRIMA and by Liao–Dai (the
model-order reduction chapter, sections 5.2 and 5.3, of Honkala, *Building blocks for fast
circuit simulation*, Aalto University, 2012); the Liao–Dai subcircuits replace the nets in
the extracted device netlist, which is the netlist that is characterised and signed off.

## Two commands, on a fresh machine

    make run     # install, then extract, reduce and assemble both pads at tt (build/)
    make test    # install, pytest, the same chain, then signoff run signoff/ports.toml

`make run` writes `build/extract/<pad>/` (flat copy, RC and C-only netlists, report.json),
`build/reduce/<pad>/` (one Liao–Dai subcircuit `CELL__PIN` and one PRIMA simulation model
per port net, report.json) and `build/tt/<cell>.sp` (the assembled netlist).
A stage runs alone as `python3 -m ucpad extract|reduce|assemble [--cell gpiov2]`.

## Tools the project needs

- The sky130A kit under `$PDK_ROOT` (sky130_fd_io layouts, `libs.tech/magic`,
  `libs.tech/combined` models). Another kit name is refused.
- Magic 8.3 (revision 629 here), ngspice (45 here), Python 3.11 with numpy and scipy.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means what failed is on `signoff/pending`,
  which is not signed off either.

## What is built (release 1, first slice)

| stage | what it does | where |
|---|---|---|
| extract | flat copy with the top labels only, metal straps as metal, `extresist include` per signal net before `extract all`; C-only run of the same copy; checks | `ucpad/extract/`, `tcl/` |
| reduce | port nets, M0 and M1 (mna), PRIMA (K = 2), Liao–Dai synthesis | `ucpad/portnet.py`, `mna.py`, `prima.py`, `liaodai.py`, `reduce.py` |
| assemble | device netlist with each port net replaced by its Liao–Dai subcircuit | `ucpad/assemble.py` |
| figures | release-1 figures of one pad, printed for signoff | `ucpad/figures.py`, `benches/nets.sh` |

Everything else in the plan stands on `signoff/pending`, one row each.

## Figures

See `reports/` (each report names the command that made it).

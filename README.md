# ucpad-rom

Port models for the sky130_fd_io pad macros `sky130_fd_io__top_gpiov2` and
`sky130_fd_io__top_xres4v2`. Magic extracts each pad's layout with wire resistance on every
signal net; each port net's RC network is reduced by PRIMA and by Liao–Dai (the
model-order reduction chapter, sections 5.2 and 5.3, of Honkala, *Building blocks for fast
circuit simulation*, Aalto University, 2012); the Liao–Dai subcircuits replace the nets in
the extracted device netlist, which is the netlist that is characterised and signed off.

## Two commands, on a fresh machine

    make run     # .venv, then extract, reduce, prove in ngspice and assemble both pads at tt (build/)
    make test    # .venv, pytest, the same chain, then signoff run on signoff/ports.toml, steps.toml and paths.toml

Both commands first make the virtual environment .venv in the checkout and install into
it, with pip, the dependencies that pyproject.toml lists (`[project] dependencies` and the
`test` extra). It is made once and made again whenever pyproject.toml changes. `make venv`
makes it alone, and the stage targets (`make reduce` and the like) use it but never remake
it. The package itself is not installed anywhere. Every command runs
`.venv/bin/python -m ucpad` from the checkout root, so it imports the checkout's own
ucpad/, and two clones side by side do not share a `ucpad`. The benches that signoff runs
use the same interpreter, in the checkout and in the copies where signoff plants its
faults.

`make run` writes under build/ and .venv/, and Python's bytecode caches (`__pycache__/`)
beside the code. Git ignores all three, so the work tree stays clean:

| stage | output |
|---|---|
| extract | `build/extract/<pad>/`: flat copy, RC and C-only netlists, pins.json, report.json, the Magic run folders flat/, rc/ and c/ |
| reduce | `build/reduce/<pad>/`: one Liao–Dai subcircuit `CELL__PIN` a port net, report.json |
| verify | `build/verify/<pad>/`: the step proof's report.json, PRIMA's model of each net at the order chosen, runs/ with one folder a ngspice session (deck and log) |
| assemble | `build/<corner>/<cell>.sp`, the assembled netlist, `build/<corner>/<cell>.full.sp`, the full RC netlist, both with the model-gap table applied, and their record `build/<corner>/<cell>.json` |

The Liao–Dai subcircuits and the assembled netlist are the outputs. The PRIMA models are
simulation models for the step proof, written under build/ only. They may hold negative
elements and are not an output.

A stage runs alone as

    .venv/bin/python -m ucpad [--build DIR] extract|reduce|verify [--cell gpiov2] [--kit sky130A] [--jobs N]
    .venv/bin/python -m ucpad [--build DIR] assemble [--cell gpiov2] [--kit sky130A] [--corner tt] [--unproved]
    .venv/bin/python -m ucpad [--build DIR] report [--cell gpiov2] [--profile]
    .venv/bin/python -m ucpad [--build DIR] profile [--jobs N]
    .venv/bin/python -m ucpad [--build DIR] study [--jobs N]

`--build` names the folder that every stage reads its inputs from and writes into
(default `build`). It belongs to the command, not to the stage, so it goes before the stage
name (`.venv/bin/python -m ucpad --build DIR reduce`). Placed after the stage name, it is
refused. `--jobs` (or `make run JOBS=N`) sets how many ngspice runs go at once, by default
the cores the process may use; verify, all and paths take it, and so does profile, whose
default is every run of a pad. `--corner` names the folder of the assembled netlist and is
taken only by assemble and all. Extraction prints each step (flatten, RC run, C-only run)
with its wall time, and every stage ends with one line naming what it wrote. The step proof prints its counted plan, then a line each time as many
ngspice sessions as there are jobs have ended in a batch (the full networks' training set,
PRIMA's training set at each order K, the held-out set) and at the end of the batch. The
line names the pad, the batch, the sessions done of the batch and of the whole proof, and
the seconds since the stage began. This line was printed by
`python3 -m ucpad --build build verify --cell xres4v2 --jobs 2` on the work tree committed
as 7911316 (2026-12-20), on a copy of the build of the clean-clone run of main at 50e8e2b:

    verify xres4v2: held out: 20/39, proof 46/65 sessions, 131 s

### Whole runs and records

Each stage writes into a new folder beside its output and moves it into place only when
the whole stage has succeeded. When a stage fails, its new folder is removed, and so is
that pad's output of the previous run, so a later stage finds nothing to read rather than
a partial or stale result. The step proof reads the previous run's seconds a session for
its cost estimate before that folder goes.

SIGINT (Ctrl-C) and SIGTERM end a stage in the same way. The running ngspice sessions and
Magic runs are killed, queued sessions are not started, and the stage's new folder and the
pad's previous output are removed. The command prints one line on stderr
(`ucpad verify: interrupted (SIGTERM)`) and exits with 130 for SIGINT and 143 for SIGTERM.
A signal that the command was started with ignored stays ignored, as SIGINT is for a job
put in the background by a shell without job control.

Every report.json, and the netlist's `<cell>.json`, records the command, the commit of the
code (`git rev-parse HEAD`, marked `+dirty` when tracked files differ, `unknown` outside a
git checkout) and the SHA-256 of every file the stage read and wrote, named by its path
under the build folder. A stage that reads another stage's output checks each file against
the record of the stage that wrote it, and that stage's recorded inputs against the files
now on disk. A mismatch fails as stale output, naming both the record and the file. The
benches apply the same rule to the netlist that signoff hands over (found through its
includes), so a netlist with no record, edited after assembly, or assembled from another
extraction or reduction is refused.

`assemble --unproved` (`make assemble-unproved`) does not read the step proof. Every port
net gets its Liao–Dai model, the netlist's second line says that the proof was not read,
and its record holds `"proof": "not read"`. The figures bench judges such a netlist and the
steps bench refuses it. The planted faults of `signoff/ports.toml` rebuild with
`make reduce assemble-unproved`, because the step proof in their copied build/ was run on
the unpatched models and a normal assembly refuses it as stale. `make run` always reads the
proof.

### Committed reports

No stage writes under reports/. The committed reports are written from the report.json
files of a build by one command:

    .venv/bin/python -m ucpad --build build report [--cell gpiov2]    # or: make reports

It writes `reports/extract_<pad>.md`, `reduce_<pad>.md`, `verify_<pad>.md` and
`step_errors_<pad>.csv` and `.png`, and, when the build holds a cost profile
(build/profile/report.json), `reports/cost_profile.md` and `model_gaps.md`. Without a
profile it says so and writes the others. `report --profile` writes the profile's two alone
and fails without one. `report --study` writes only `reports/partitioning.md` and
`partitioning.png`, from build/study/report.json and both pads' reductions and step proofs,
and fails without a study. The first line of each names the command that wrote it and the
stage command and commit of the run it was made from. It refuses a build whose records do
not match its files.

## Tools the project needs

- The sky130A kit under `$PDK_ROOT` (sky130_fd_io layouts, `libs.tech/magic`,
  `libs.tech/combined` models). Another kit name is refused.
- Magic 8.3 (revision 629 here), ngspice (45 here, built with KLU).
- Python 3.11 or later with its venv module (Debian's python3-venv, which `.ci/run`
  installs when a venv cannot be made), and pip access to PyPI for the dependencies of
  pyproject.toml (numpy, scipy, liberty-parser, matplotlib for the error histograms, tqdm,
  pytest), which `make` installs into .venv.
- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means what failed is on `signoff/pending`,
  which is not signed off either.

## What is built (release 1, first slice)

| stage | what it does | where |
|---|---|---|
| extract | flat copy with the top labels only, metal straps as metal, `extresist include` per signal net before `extract all`; C-only run of the same copy; coupling counted once (below); checks | `ucpad/extract/`, `tcl/` |
| reduce | port nets, M0 and M1 by GTH elimination (`mna.py`); for each net a ladder of candidate partitions, edge contraction by equation 5.13 and METIS min-cut (`partitioners.py`), each split again at branch nodes where a port capacitance would be negative, with floating capacitors that join two parts kept as Π parts of their own (`partition.py`); Liao–Dai synthesis of every part (`liaodai.py`); every candidate written as a subcircuit (`ldspice.py`), the smallest as the net's default | `ucpad/portnet.py`, `reduce.py` |
| verify | step-response proof in ngspice: full network, PRIMA (`prima.py`, order chosen on the training points, internal block diagonalised) and Liao–Dai (the smallest candidate that holds on the training points) on the held-out points; Elmore delay beside each t50 (`elmore.py`); error histograms | `ucpad/verify/`, `decks/step.sp`, `benches/steps.sh` |
| assemble | device netlist with each port net replaced by the Liao–Dai candidate the step proof chose (the default without the proof), except a net that the step proof did not prove (its Liao–Dai model missed the gate or its PRIMA training failed), which keeps its extracted RC; a removed coupling capacitor stays at its other, unreduced end; beside it the full RC netlist; the model-gap table applied to both | `ucpad/assemble.py`, `ucpad/modelgaps.py`, `ucpad/model_gaps.toml` |
| paths | whole pad paths in ngspice, assembled netlist against full RC netlist, with the pad biased from the kit's Liberty, printed for signoff | `ucpad/verify/paths.py`, `ucpad/padbias.py`, `decks/path.sp`, `benches/paths.sh` |
| profile | ngspice's cost breakdown of one path edge on the full, assembled and kit schematic netlists, and PAD's capacitance with and without the model-gap devices; run by hand, not by CI | `ucpad/verify/profile.py`, `ucpad/verify/pincap.py`, `decks/pincap.sp` |
| study | every candidate partition of both PAD nets, IN_H and AMUXBUS_A against the full network on the training set; run by hand, not by CI | `ucpad/verify/study.py` |
| figures | release-1 figures of one pad, judged on the assembled netlist as wired (every model instance written out in place, a net kept as extracted against its full network too), printed for signoff | `ucpad/figures.py`, `benches/nets.sh` |
| cases | the project's RC cases (Π branches, the clamp ladder, the random-draw nets) through the reduction, printed for signoff | `ucpad/cases.py`, `benches/cases.sh`, `tests/cases/` |

The stage modules (`extract/stage.py`, `reduce.py`, `verify/stage.py`, `assemble.py`) import
only modules below them. A stage is imported only by the command line and by the writers
that run or read several stages (`reports.py`, `assembly_case.py`), never by a bench. What
one stage hands to the next is read back through `ucpad/handover.py`: the checked inputs,
the model files, the step proof's report, the rule for kept nets and the assembled
netlist's record. The benches read the build through it as well. `tests/test_layers.py`
holds the layers and fails on an import that climbs or closes a loop.

Every stage checks its inputs before it uses them, and an error names the cell, the net and
the file where it has them:

- pins.json must list exactly the kit cell's own pins with their classes (signal, power,
  ground), as read from the cell's layout. A missing, extra or reclassified pin fails.
- The netlist reader refuses an element name used twice in one subcircuit, and node names
  that differ only in case (SPICE folds case), naming both lines, as well as a file that is
  not UTF-8 and a value that is not finite.
- A resistor from a signal net to a supply, another non-signal pin or SPICE's ground fails,
  naming the pin, the net and the resistor. The step proof takes each pin's direction from
  the kit's layout.
- Every node named for a pin must lie in that pin's resistor-connected net. A device
  terminal cut off from its pin fails, naming the node and the device.
- An internal node is an island only when no resistor path joins it to a port (connected
  components, no tolerance). A port net with no capacitance is refused.
- Assemble and the step proof read each model file first: exactly one subcircuit, named
  `CELL__PIN` for its net, with the net's terminals as its ports in order (a mismatch names
  only the extra and missing ports, or the first port out of order), and only R and C, none
  of them negative. Reading the proof, assemble also refuses a model whose SHA-256 is not
  the one in the proof's report, and a net with no hash there unless the proof lists it as
  having no far port.
- An `.include` that leads back to a file already being read is refused as a loop, naming
  the chain of files.
- An overflow, an invalid operation or a division by zero in the work on one net (reduce,
  the step proof's moments, PRIMA model and Elmore delays, the figures, the RC cases) fails
  that net and writes nothing. So does a result of splu, a sparse product or LAPACK that
  is not finite, since numpy does not watch their arithmetic. The message names the net
  and the element whose value lies farthest, in decades, from the median of its kind,
  picked after the error. No range is set on element values, so a 1e300 F capacitor fails
  only where its arithmetic overflows.
- Every worst, least or greatest figure takes a NaN as the worst value, whichever comes
  first.

The benches print each figure as `name = value`. Below a figure that picks a worst or a
least, or counts nets, a line with no `=` names the net, node, element or step-proof case
that sets it (for example `  m0_rel_err is set by port net PAD`).

Everything else in the plan stands on `signoff/pending`, one row each;
`doc/design_review.rst` names the test or run behind each finding of the design reviews.

## Moments

M0 and M1 of every network (a full port net, each part of its split, each written model)
come from a Gaussian elimination of the Laplacian G in the form of Grassmann, Taksar and
Heyman (GTH). Each pivot is recomputed as the sum of the conductances left in its row,
internal and port columns alike, and M0's diagonal as the sum of its off-diagonals, so
every row of M0 sums to zero by construction. The updated pivot of plain elimination
subtracts nearly equal numbers for a node tied to a low-ohm trunk and weakly to the rest,
and loses the weak link. The node voltages of M1 follow by back substitution of
non-negative terms. Large networks are put in reverse Cuthill–McKee order and eliminated
64 nodes a panel within the band. On the build of the 2-core run at ab52eee (Figures,
below) the band is 294 nodes wide on the reset pad's PAD net and 628 on its wired model. A network with a negative resistor, judged as it is, and PRIMA's reduced
matrices are solved by LU.

Measured on this machine (2026-12-20, otherwise idle) under `taskset -c 0,1`, before on
main at 50e8e2b and after on the work tree committed as fd01b9a, each from a copy of the
50e8e2b CI build. Times are the median of three runs, which spread by up to 20%:

| figure | gpiov2 | xres4v2 |
|---|---|---|
| worst m0_row_residual of the reduction (`build/reduce/<pad>/report.json`), before | 1.2e-12 (ANALOG_EN) | 9.9e-13 (PAD) |
| the same, after | 3.5e-16 (PAD) | 1.7e-16 (PAD) |
| `python3 -m ucpad --build build reduce --cell <pad>` (budget 60 s), before / after | 10.0 s / 13.0 s | 18.3 s / 17.9 s |
| `python3 -m ucpad figures --cell <pad> --netlist build/tt/<cell>.sp`, before / after | 4.3 s / 7.0 s | 4.0 s / 6.1 s |

The figures bench ran after `python3 -m ucpad --build build assemble --unproved`, because
the step proof in the copied build was run on the earlier models. It printed, after:

| figure (locked bound) | gpiov2 | xres4v2 |
|---|---|---|
| m0_row_residual (≤ 1e-9) | 3.5e-16 | 1.7e-16 |
| m0_rel_err (≤ 1e-6) | 4.2e-16 | 7.2e-16 |
| m0_row_rel_err (≤ 1e-6) | 3.1e-15 | 3.8e-15 |
| m1_rel_err (≤ 1e-6) | 6.9e-16 | 4.7e-16 |
| ctotal_rel_err (≤ 1e-6) | 5.6e-16 | 4.1e-16 |
| min_r_ohm (≥ 0) | 1.8e-4 | 5.9e-4 |
| min_c_ff (≥ 0) | 2.3e-14 | 7.2e-15 |

## The assembled netlist in a deck

`build/tt/<cell>.sp` holds the pad's extracted transistor netlist as the subcircuit `<cell>`,
with each port net replaced by its Liao–Dai subcircuit `<cell>__<pin>`, defined in the same
file. The ports are the kit's pins in the order of the kit's SPICE view of the cell
(`libs.ref/sky130_fd_io/spice/sky130_fd_io.spice`), so an instance line written for the
kit's schematic netlist fits the assembled one.

| subcircuit | ports, in order |
|---|---|
| sky130_fd_io__top_gpiov2 | AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL |
| sky130_fd_io__top_xres4v2 | AMUXBUS_A AMUXBUS_B DISABLE_PULLUP_H EN_VDDIO_SIG_H ENABLE_H ENABLE_VDDIO FILT_IN_H INP_SEL_H PAD PAD_A_ESD_H PULLUP_H TIE_HI_ESD TIE_LO_ESD TIE_WEAK_HI_H VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH XRES_H_N |

The transistors are instances of the kit's device subcircuits with their sizes in µm, so
the deck loads the kit's models at the wanted corner ahead of the netlist. The kit's
library sets `.option scale=1.0u` for those sizes.

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include ../build/tt/sky130_fd_io__top_gpiov2.sp
    xpad amuxbus_a amuxbus_b ... vswitch 0 sky130_fd_io__top_gpiov2

ngspice 45 expands `$PDK_ROOT` in the path and reads a relative include from the deck's
own folder (here decks/).

The kit's ngspice start-up file (`libs.tech/ngspice/spinit`, with `set ngbehavior=hsa` and
`set ng_nomodcheck`) belongs beside such a deck as `.spiceinit`. Without it ngspice 45 spent
73 to 80 s of the GPIO's 85 s read in "Subckt and Param expansion"; with it the whole read
took 10 to 13 s, and t50 of OUT→PAD moved by under 30 fs (probe on the assembled GPIO
netlist of main at fbdc11e, one thread a run). The paths bench copies it into each run
folder. `decks/path.sp` is the deck template of the bench below, and `ucpad paths` writes
and runs it.

## Model gaps

Some devices are drawn at a size that no bin of the kit's models holds, and ngspice stops
on them ("could not find a valid modelname"). `ucpad/model_gaps.toml` lists each such
size with what is simulated instead and why. Assemble applies it to both netlists it
writes, and the paths bench applies it to the kit's schematic. A device without a bin
and without an entry fails the stage, naming the device, its model, w and l, the file and
the line.

| netlist | devices | model | drawn | simulated |
|---|---|---|---|---|
| gpiov2 | X469, X1474 | sky130_fd_pr__esd_nfet_g5v0d10v5 | w=5.57 l=0.6 | w=17.5 |
| xres4v2 | X64, X81, X249, X263 | sky130_fd_pr__esd_nfet_g5v0d10v5 | w=5.57 l=0.6 | w=17.5 |
| kit schematic (both pads) | XI1 of sky130_fd_io__signal_5_sym_hv_local_5term | sky130_fd_pr__esd_nfet_g5v0d10v5 | w=5.4 l=0.6 | w=17.5 |

The model's only bin starts at w = 17.495 µm. The clamps are grounded-gate devices that
stay off, and their drawn l, ad, as, pd and ps are kept, so the wider channel adds
off-state leakage and gate capacitance on the node each one guards. Their nrd and nrs are
not drawn and follow the subcircuit's default of 0.14/w. None of them sits on PAD. In the GPIO
both guard the gate node of the input stage, which a poly resistor (X1621,
res_generic_po, l=10.07) joins to PAD_A_NOESD_H, so PAD sees them through it. PAD's capacitance by charge over
swing (input mode, 0 to 3.3 V in 20 ns, full RC netlist; the profile run at 834e978 on the
build of the CI run at 2d061f4) is:

| pad | with the substituted clamps | clamps left out | difference |
|---|---:|---:|---:|
| gpiov2 | 2.0396 pF | 2.0229 pF | 16.7 fF (0.8%) |
| xres4v2 | 1.0503 pF | 1.0333 pF | 17.0 fF (1.6%) |

`reports/model_gaps.md` lists every substituted device with its line and reason.

The bin rule is ngspice's own (`INPgetModBin` in ngspice's `inpgmod.c`): both limits of a
bin count as inside, within 1 nm after `.option scale`. ngspice bins w/nf under the kit's
start-up file (its `ngbehavior=hsa`) and w without it, so a size with nf must have a bin
both ways unless `.option wnflag` is given. No device of either pad or of the kit's
schematic gives nf. Runs of ngspice 45 on sizes just inside and just outside the bin's
edges, and on an nf=2 device with and without the start-up file, agree with the check
(`tests/test_model_gaps.py`).

## Pad bias

A deck that simulates a whole pad path must give every pin of the pad a voltage or a stated
treatment. `ucpad/padbias.py` builds that bias for a pad, a mode and a corner from the kit's
pad Liberty of the corner and the modes in `ucpad/pad_modes.toml`:

- Supplies take their voltage from the Liberty's voltage_map through each pg_pin. The
  corner's vdd and vddio must equal VCCD and VDDIO there to 1 mV.
- A control pin at level 1 sits at its related_power_pin, at level 0 at its
  related_ground_pin. The levels are those of a kit leakage_power group whose `when` fixes
  every control pin, and a level that differs from the group carries its reason.
- Every other pin is the arc's input (the testbench's stimulus), the arc's output (its
  load), an output left open or a DC path to a ground pin, each with its reason.
- The levels must satisfy the `when` of exactly one combinational kit arc from the mode's
  input to its output. That arc gives the timing_sense, and the Liberty's header gives the
  delay and slew thresholds.

Each pin of the kit subckt gets exactly one treatment, or `bias()` fails naming the pin.
The modes hold against the kit's Liberty at tt, ss and ff.

| pad | mode | kit arc and its `when` | leakage group | changed | DC path, 1 GΩ to VSSA | open |
|---|---|---|---|---|---|---|
| gpiov2 | output | OUT→PAD, `!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW` | lkgGroup3 | OE_N to 0 | AMUXBUS_A, AMUXBUS_B | IN, IN_H, TIE_HI_ESD, TIE_LO_ESD, PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H |
| gpiov2 | input | PAD→IN, `!IB_MODE_SEL & !VTRIP_SEL` | lkgGroup14 | none | AMUXBUS_A, AMUXBUS_B | IN_H, TIE_HI_ESD, TIE_LO_ESD, PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H |
| xres4v2 | input | PAD→XRES_H_N, `!INP_SEL_H & ENABLE_H & ENABLE_VDDIO & !EN_VDDIO_SIG_H` | lkgGroup1 | none | AMUXBUS_A, AMUXBUS_B | TIE_HI_ESD, TIE_LO_ESD, TIE_WEAK_HI_H, PAD_A_ESD_H |

After a mode's two operating points (the input at its low rail, then at its high rail),
`check_mode` requires the output to sit within 10% of its rail's swing from the rail that
the timing_sense asks for. A NaN or a missing value fails.

## Whole pad paths

The reduced subcircuits are models that neither OpenSTA nor Yosys reads, so the paths bench
plays them back in ngspice against the transistor netlist. Each path of
`ucpad/verify/paths.toml` runs on the assembled netlist that signoff hands over and on the
full RC netlist that the same assemble run wrote beside it (the record's SHA-256 of both
must match), with signoff's device header, the same bias and the same stimulus.

| pad | path | mode | load | input edge | delay bound |
|---|---|---|---|---|---|
| gpiov2 | OUT→PAD | output, DM=110, OE_N=0 | 10 pF on PAD | 0.1 ns | 8 ns |
| gpiov2 | PAD→IN | input, DM=001, OE_N=1 | 10 fF on IN | 0.1 ns | 2.3 ns |
| xres4v2 | PAD→XRES_H_N | input, arc `when` of the kit | 20 fF on XRES_H_N | 0.1 ns | 280 ns |

The deck (`decks/path.sp`) holds every pin at the level, DC path or load of its pad bias and
uses KLU on one thread, with the kit's start-up file beside it. Two operating points (input
at its low rail, then its high rail) must show the mode, or both edges of the path count
as unmeasured. Each input edge then runs a transient of its own, starting from the DC
state before it, over the edge plus the delay bound, with a maximum step of a hundredth
of the bound. t50 runs from the input's crossing to the output's, each at the header's
50% of its own rail (PAD and XRES_H_N on VDDIO or VDDIO_Q, IN on VCCHIB). An edge is
unmeasured when a measure fails, when the output ends the window more than 10% of its
swing from the rail, or when t50 falls outside the bound. The bench prints each t50,
`worst_err_pct` (locked limit 10%) and `unmeasured` (limit 0). Outside signoff it runs as

    .venv/bin/python -m ucpad paths --cell gpiov2 --header H --netlist build/tt/sky130_fd_io__top_gpiov2.sp --dir D [--jobs N]

where H is a device-model header such as the one signoff writes (the kit's model section
of the corner, `.temp`, `.param vdd` and `vddio`), and `SIGNOFF_CORNER`, `SIGNOFF_VDD` and
`SIGNOFF_VDDIO`, when set, give the corner (default tt at its own voltages).

The bench also prints what each run cost, for every path on every netlist it runs, which
puts the two netlists' cost side by side in one run. These figures have no limit, but a
run whose `rusage all` blocks are missing or garbled fails the bench.

| figure | value |
|---|---|
| `equations_<path>_<netlist>` | circuit equations after the last transient |
| `tran_s_<path>_<edge>_<netlist>` | ngspice's transient analysis time of the edge, in s |
| `elapsed_s_<path>_<edge>_<netlist>` | ngspice's elapsed time over the edge, which adds the transient's own operating point and the measures, in s |
| `wall_s_<path>_<netlist>` | the whole session timed from outside, read included, in s |

The deck prints a usage block after the read, after the operating points and after each
edge. ngspice adds every transient of a session to the same totals, so an edge's time is
what a total grew by since the block before it. The equation count printed after the read
is lower (7,082 against 8,556 on the reset pad's full RC netlist) and is not used.
`ucpad/verify/rusage.py` reads the blocks for this bench and for the cost profile.

A second simulation checks the method itself. On the reset pad the bench also runs the
kit's schematic netlist (the subcircuits the pad reaches, with the model-gap table
applied), and the project's row `xres4v2_path_schematic` bounds the greater of
t50(full)/t50(schematic) and its inverse by 1.5 over both edges. A factor of 2, or a rise
and fall taken from the wrong edges, fails it. The DC check already fails an output that
goes the wrong way.

From the clean-clone CI runs of main at 9a4e6dd (8 cores) and 2d061f4 (`taskset -c 0,1`),
which printed the same figures:

| path | edge | assembled (ns) | full RC (ns) | kit schematic (ns) | error |
|---|---|---:|---:|---:|---:|
| OUT→PAD | rise | 4.782640 | 4.782636 | | 0.0001% |
| OUT→PAD | fall | 5.153825 | 5.153779 | | 0.0009% |
| PAD→IN | rise | 1.309334 | 1.309334 | | 0 |
| PAD→IN | fall | 1.484129 | 1.484013 | | 0.008% |
| PAD→XRES_H_N | rise | 183.6867 | 183.6866 | 162.0619 | 0.00005% |
| PAD→XRES_H_N | fall | 181.8021 | 181.8021 | 150.4757 | 0 |

The worst error is 0.008% on the GPIO and 0.00005% on the reset pad, and
schematic_ratio is 1.21. The extracted reset pad is 13% (rise) and 21% (fall) slower than
its schematic.

The paths configuration's spec check (both pads) took 66 s in the 8-core run and 164 s
under `taskset -c 0,1`, and the whole `.ci/run` took 11 min 50 s and 13 min 49 s (budget
60 min on 2 cores). Other work ran beside both: a cost profile beside the 8-core run, and
the first minutes of another profile on the other six cores beside the 2-core run. The
ngspice sessions of the bench, each reading its netlist once:

| run | GPIO OUT→PAD, assembled / full | GPIO PAD→IN, assembled / full | reset pad, assembled / full / schematic |
|---|---:|---:|---:|
| 8 cores | 57 s / 61 s | 47 s / 58 s | 29 s / 23 s / 5 s |
| `taskset -c 0,1` | 101 s / 104 s | 48 s / 55 s | 56 s / 49 s / 14 s |

Before partitioning, we ran the bench on both pads at 2c5ebcd on the build made at
2d061f4, one pad after the other with `--jobs 2` and the device header that signoff wrote
in build/signoff:

    .venv/bin/python -m ucpad --build build paths --cell gpiov2 --header H --netlist build/tt/sky130_fd_io__top_gpiov2.sp --dir D --jobs 2

It printed the t50 of the table above and these costs:

| path | netlist | equations | transient, rise / fall (s) | elapsed, rise / fall (s) | session (s) |
|---|---|---:|---:|---:|---:|
| OUT→PAD | assembled | 14,991 | 12.90 / 12.75 | 23.32 / 19.87 | 66.2 |
| OUT→PAD | full RC | 15,236 | 12.76 / 12.89 | 22.14 / 21.67 | 67.5 |
| PAD→IN | assembled | 14,992 | 9.61 / 8.97 | 16.04 / 15.58 | 52.4 |
| PAD→IN | full RC | 15,237 | 9.43 / 9.31 | 18.27 / 18.78 | 60.7 |
| PAD→XRES_H_N | assembled | 10,210 | 4.74 / 4.26 | 6.74 / 6.66 | 21.6 |
| PAD→XRES_H_N | full RC | 8,556 | 2.99 / 3.23 | 5.05 / 4.76 | 16.8 |
| PAD→XRES_H_N | kit schematic | 1,290 | 0.22 / 0.24 | 0.27 / 0.27 | 1.6 |

Other work shared the 8 cores (load average 4.7 when the GPIO started, 3.5 when the reset
pad started). The assembled GPIO has 245 equations fewer than its full RC netlist (1.6%),
and its transients take about as long. The assembled reset pad has 1,654 equations more
than its full RC netlist (19%), and its transients took 1.3 to 1.6 times as long. A run of
the same code eight minutes earlier (at 9aed7a5, while the load average was higher)
printed the same equation counts, but there the reset pad's transients took 7.42 / 6.51 s
assembled against 7.64 / 6.49 s full, so two runs on a shared machine do not settle the
time ratio. On the GPIO each edge's elapsed time is 1.6 to 2.0 times its transient time,
because each transient first solves its own operating point (10.4 s of the 23.3 s of the
assembled OUT→PAD rise).

Two effects of the method were measured on the full RC netlists of the build of main at
c6874de:

- A transient that holds both edges carries the first edge's history into the second.
  The bench at 4ced101 took both edges from one transient. With the reset pad's fall
  started 400 ns after the rise the fall took 169.1 ns, and with 280 ns it took 151.1 ns.
  Started from DC it takes 181.8 ns. The output was within 10%
  of its rail in both, while the glitch filter inside was still charging. Each edge
  therefore starts from DC here, and release 2's engine must not take both edges of a
  point from one transient without a settled state between them.
- The step bound moves t50. At a quarter of the bound's hundredth, OUT→PAD rises 0.22%
  and falls 0.32% sooner, PAD→IN 0.1% and 0.02%, and PAD→XRES_H_N rises 0.37% and falls
  0.86% later. The change is the same for both netlists of a path.

## Cost profile

`.venv/bin/python -m ucpad --build build profile [--jobs N]` times one rising input edge
of a whole pad path in ngspice (the GPIO's OUT→PAD and the reset pad's PAD→XRES_H_N of
`ucpad/verify/paths.toml`) on the full RC netlist, the assembled netlist and the kit's
schematic. Each netlist runs with ngspice's default solver and with KLU at the paths
bench's step bound, and with KLU at a quarter of that step. One more run reads the GPIO's
assembled netlist without the kit's ngspice start-up file. Every run of one pad starts
together, one thread each, and `--jobs` caps how many go at once (by default all of them).
The figures of each run (ngspice's `rusage all`: read, operating points, transient, matrix
load, factor and solve, time points) and t50 go to build/profile/report.json, which is
written whole or not at all. A run that fails in ngspice, loses its mode or has no t50 is
recorded as failed with its reason and no figures, and the command exits with 1.

The same command measures PAD's capacitance by charge over swing (`decks/pincap.sp`): on
the full RC netlist with the pad in its input mode, PAD is ramped from 0 to VDDIO in 20 ns,
once as assembled and once with the model-gap devices deleted. A known 1 pF on the GPIO's
PAD must add its value within 1%, or the command fails. `reports/cost_profile.md` and
`reports/model_gaps.md` hold the figures and name the run that made them.

The committed profile is one run of `ucpad profile --jobs 2` at 834e978 on the build of the
2-core CI run at 2d061f4, with no other work on the machine (load average 0.06 at the
start, 334 s in all). One rising edge, KLU against the default solver:

| pad | netlist | equations | read s | operating points s | transient s, KLU / default | time points |
|---|---|---:|---:|---:|---:|---:|
| gpiov2 | full RC | 15,236 | 7.8 | 8.8 | 8.8 / 29.3 | 119 |
| gpiov2 | assembled | 14,991 | 7.5 | 7.8 | 9.0 / 19.7 | 119 |
| gpiov2 | kit schematic | 5,808 | 2.8 | 2.0 | 1.9 / 3.1 | 124 |
| xres4v2 | full RC | 8,556 | 2.3 | 2.2 | 2.6 / 7.9 | 135 |
| xres4v2 | assembled | 10,210 | 3.7 | 2.6 | 3.6 / 8.0 | 135 |
| xres4v2 | kit schematic | 1,290 | 0.7 | 0.1 | 0.3 / 0.2 | 131 |

- KLU runs the full GPIO's transient 3.3 times faster than ngspice's default solver, and
  the assembled one 2.2 times, with the same t50.
- The reset pad's assembled netlist has more equations than its full one (10,210 against
  8,556) and its transient is slower, because its Liao–Dai models are larger than the
  networks they replace. That was before partitioning; the paths bench's counts with the
  partitioned models are in Partitioning, below.
- At a quarter of the counted step, t50 moves by −0.22% on the GPIO and +0.37% on the
  reset pad, the same on both netlists.
- Without the kit's start-up file the GPIO's assembled netlist took 62.6 s to read, 59.7 s
  of it in subcircuit and parameter expansion, against 7.5 s with it.
- One table point of release 2 (the operating points and two one-edge transients on a
  session that has read the netlist) costs 25.9 s of one core on the assembled GPIO,
  1.3 times the upper end of the 15 to 20 s that the plan estimated, plus a read of 7.5 s
  once a session.


## Partitioning

The partition of a port net sets the size of its Liao–Dai model (thesis, section 5.3). Each
part of N ports becomes N(N−1)/2 branches between its ports plus N port capacitors, and its
internal nodes go away, so a partition pays only where its parts hold many internal nodes
for their ports. Boundary nodes between parts become internal nodes of the model, and each
part is synthesised from its own M0 and M1, so M0, M1 and Ctot of the joined model are the
net's whatever the partition.

The reduction gives every port net a ladder of candidate partitions from two partitioners
(`ucpad/partitioners.py`):

- Edge contraction by equation 5.13. Every element starts as a part of its own, and two
  parts that share a node are joined while Nx² + Ny² > β·Nxy², the pair with the greatest
  ratio first. Nxy is the joined part's own port count: the thesis writes Nx + Ny − 2,
  which holds only when the shared node touches no third part, and on the extracted meshes
  it often does. β is swept over 0.5, 0.7, 0.8, 0.85, 0.88, 0.9, 1 and 2. At β = 2 only
  parallel elements join, so every shared node is cut and the model is the extracted
  network itself, with parallel elements merged.
- METIS k-way min-cut (pymetis, seed fixed) at 32, 128 and 512 nodes a part. Of each cut
  edge, the end in the higher-numbered part becomes a boundary node.

Each cut is the first partition of `partition.reduce_net`, which splits a part again at its
branch nodes while a port capacitance comes out negative. A candidate that still ends at
the clamp rule is refused, because its M1 is no longer the net's, and settings that cut a
net the same way give one candidate. Every candidate is written under
`build/reduce/<pad>/ladder/`, and the smallest (fewest R plus C, then fewest nodes) is also
the net's default model. `ucpad reduce --jobs N` builds the candidates in N processes.

The step proof chooses among them on the training set only. In each round it runs PRIMA of
the next order on the nets whose order is open and the next larger candidate on the nets
whose partition is open, and a net keeps the first candidate that holds the gate at every
far port and training point. Where none holds, the net takes the candidate with the most
parts and the report says so, and an ngspice error fails the net's partition. The held-out
set then runs once on the chosen model. The assembler takes the chosen candidate, and
`assemble --unproved` takes the default.

### Figures

From the clean-clone `.ci/run` at 35eac42 under `taskset -c 0,1` (2026-12-20), which
passed, with build/reduce and build/verify of that run and its signoff logs:

| figure | gpiov2 | xres4v2 |
|---|---|---|
| ld_elements_ratio, all port nets (goal ≤ 0.25) | 0.748 (11,815 of 15,790 R + C) | 0.987 (17,953 of 18,191) |
| ld_nodes_ratio, all port nets | 0.747 | 0.989 |
| candidates, all port nets (refused) | 78 (0) | 48 (0) |
| chosen: first candidate that holds on training | 28 of 28 nets | 13 of 13 nets with a far port |
| nets whose chosen model is larger than its full network | 0 of 28 | 0 of 15 |
| PAD net: chosen candidate, its elements ratio, parts, boundary nodes | min-cut 128 nodes, 0.796, 2,080, 1,196 | β = 0.9 (the finest cut), 0.999, 11,036, 6,619 |
| PAD net: elements ratio of the other candidates | 0.998 to 1.353 | 1.073 to 1.371 |
| reduction of all port nets, 2 worker processes (budget 60 s a pad) | 46.5 s | 53.0 s |
| PAD net's held-out decks, full / chosen model | 25.4 s / 23.8 s | 28.9 s / 33.6 s |

The GPIO's ratio moves from run to run. METIS's cut depends on the order in which the nodes
reach it, which follows Magic's node names, and Magic numbers a split net's nodes
differently each run: the 8-core clean-clone run at 3867ea5 gave 0.742,
and a build of cd1f0ec 0.798 (PAD net 0.788 and 0.854). Every held-out step case of both
pads passed the gate (ld_worst_excess −1.994 ps and −2.000 ps).

The assembled netlist against the full RC netlist, from the paths bench of the same run
(signoff's paths configuration, one ngspice session a netlist and path, KLU):

| path | netlist | equations | transient, rise / fall (s) | session (s) |
|---|---|---:|---:|---:|
| OUT→PAD | assembled | 13,791 | 12.91 / 14.48 | 85.4 |
| OUT→PAD | full RC | 15,236 | 13.96 / 15.61 | 95.7 |
| PAD→IN | assembled | 13,792 | 11.08 / 12.06 | 57.2 |
| PAD→IN | full RC | 15,237 | 12.86 / 9.60 | 64.1 |
| PAD→XRES_H_N | assembled | 8,478 | 10.33 / 10.87 | 43.3 |
| PAD→XRES_H_N | full RC | 8,556 | 10.19 / 10.78 | 43.6 |

Before partitioning the assembled netlists had 14,991 and 10,210 equations (Whole pad paths,
above). The GPIO's now has 9.5% fewer than its full RC netlist, and the reset pad's 0.9%
fewer, because its PAD net keeps its extracted network and only its small nets shrink. The
transient time of the assembled netlist over the full one is 0.86 to 1.26 edge by edge,
both ways, and 0.89 to 0.99 for whole sessions (read, operating points and both edges), so
this run shows no consistent speed-up of the transient. The whole-path rows passed with the
chosen models (worst_err_pct 0.0144% on the GPIO and 0 on the reset pad, whose PAD model is
its extracted network).

### Why the size goal is not met

The goal of 0.25 stands on `signoff/pending` for both pads. The PAD nets hold most of each
pad's elements (13,536 of 15,790 and 17,632 of 18,191), and their extracted networks are
meshes: in this build every internal node of both has three or more resistors (3,470 and
5,806 with three, 1,200 and 813 with more). The reduction's report counts,
for each candidate, the parts that keep internal nodes, the full network's elements in
them and their models' elements. In the run above:

- GPIO PAD, min-cut at 128 nodes: 120 such parts replace 10,925 elements by 8,188 (0.75).
  The rest of the net, 2,611 elements of the full network, is written element for element
  as 2,586. Reaching 0.25 on this net alone would need those 120 parts at 0.073 of their
  mesh.
- Reset pad PAD: every candidate with such parts comes out larger than the extracted
  network (min-cut at 128 nodes: 10,935 model elements for 9,624), so the finest cut is
  the smallest.

Our reading of these counts: a part that takes in more of a mesh also gets more boundary
nodes, and every pair of its ports costs a T branch of three elements, so with M0 and M1
exact no partition that the two partitioners gave comes near a quarter of these meshes.
`reports/partitioning.md` holds the candidates of both PAD nets and of two small GPIO nets
with their training errors, from a study run on a copy of the same build.

### Study

`.venv/bin/python -m ucpad --build build study [--jobs N]` runs the training set of the step
proof on the full network and on every candidate of the reduction's ladder, for the PAD net
of both pads and for the GPIO's IN_H and AMUXBUS_A. Each run has its own folder under
build/study/runs and one ngspice thread, and `--jobs` sets how many go at once. The default
is the cores the process may use, and more are never started. For each candidate the
report gives the partitioner and its setting, the model's size, the worst |Δt50|, the worst
|Δt50|/t50 and the worst gate excess over every training case and far port, and the wall
time of its decks beside the full network's. build/study/report.json is written whole or
not at all and records the extraction and reduction files it read. A candidate with an
ngspice error or an unmeasured case is recorded as such, with no figure, and the command
exits with 1. `ucpad report --study` writes the tables and the size-against-error plot.

## Magic's coupling capacitance

Magic 8.3.629's resistance extraction grounds each coupling capacitance of a net it splits
on that net's new nodes, and ext2spice still writes the original coupling capacitor (Magic
issue 550). Measured here, every signal net's RC total exceeded its C-only total by its
coupling (47–95% on the GPIO). The extraction stage removes the original coupling
capacitors of signal nets, each checked against the `.ext` file's `cap` records, and keeps
each at its other end where that end is a net that is not split. Magic's own netlist is
kept beside the corrected one (`build/extract/<pad>/CELL.rc.magic.spice`).

## Figures

The figures of this README, unless a table names another run, are from two runs of
`.ci/run` on clean clones of main at ab52eee on this machine (2026-12-20), one on 8 cores
and one under `taskset -c 0,1`. Both passed. The committed reports/ were written by
`.venv/bin/python -m ucpad --build build report` from a copy of the build of the 2-core
run, and the rows below that are times come from that run. Magic numbers the terminal
nodes of a split net differently from run to run (the review table), so node names and
round-off differ between runs.

| figure | gpiov2 | xres4v2 |
|---|---|---|
| extraction wall time (flatten, RC, C-only; budget 300 s) | 51.5 s | 40.1 s |
| Magic peak memory (budget 4 GB) | 137 MB | 142 MB |
| devices / R / C, RC netlist as Magic wrote it | 1,836 / 10,293 / 19,626 | 359 / 11,353 / 8,364 |
| original coupling capacitors removed (fF) / kept at the other end (fF) | 2,338 (1,127.9) / 2,041 (411.2) | 421 (589.1) / 282 (160.0) |
| worst signal net, RC total against C-only (limit 5%) | 4.95% (PAD_A_ESD_1_H, 2.3 fF) | 1.0% (PAD_A_ESD_H) |
| port nets (signal pins) | 28 (29; PAD and PAD_A_NOESD_H are one wire) | 15 (15) |
| PAD net: terminals, full R | 126, 8,936 | 115, 11,036 |
| reduction of all port nets, 2 worker processes, run at 35eac42 (budget 60 s) | 46.5 s | 53.0 s |
| Liao–Dai R of the chosen models, all nets / full R, run at 35eac42 | 7,526 / 10,293 | 11,209 / 11,353 |
| nets whose chosen model is larger than the full net, run at 35eac42 | 0 of 28 | 0 of 15 |
| PAD net's chosen model: candidate, parts, boundary nodes, rounds; clamps left; run at 35eac42 | min-cut 128 nodes, 2,080, 1,196, 8; none | β = 0.9, 11,036, 6,619, 0; none |

Release-1 figures of the assembled netlists, judged as wired, from the
`signoff run signoff/ports.toml` of the 8-core run (build/signoff/ports/report.json). The
2-core run printed the same figures except five of gpiov2's, which moved at round-off with
Magic's terminal numbering (m0_row_residual 2.3e-16, m0_rel_err 4.2e-16, m0_row_rel_err
3.6e-15, m1_rel_err 9.4e-16, ctotal_rel_err 6.4e-16):

| figure (locked bound) | gpiov2 | xres4v2 |
|---|---|---|
| nets_unreduced (= 0) | 0 | 0 |
| nets_clamped (= 0) | 0 | 0 |
| m0_row_residual (≤ 1e-9) | 2.8e-16 | 1.7e-16 |
| m0_rel_err (≤ 1e-6) | 5.1e-16 | 7.2e-16 |
| m0_row_rel_err (≤ 1e-6) | 3.3e-15 | 4.1e-15 |
| m1_rel_err (≤ 1e-6) | 1.1e-15 | 7.0e-16 |
| ctotal_rel_err (≤ 1e-6) | 5.6e-16 | 6.2e-16 |
| min_r_ohm (≥ 0) | 1.8e-4 | 5.9e-4 |
| min_c_ff (≥ 0) | 2.3e-14 | 7.2e-15 |
| prima_psd_min_rel (≥ −1e-12; round-off about an exact zero eigenvalue of G~; each net's model at the order the step proof chose, internal block diagonalised) | −1.2e-13 | −2.0e-17 |
| internal_c_rel_err (project's own, ≤ 1e-9) | 0 | 0 |
| internal_c_conly_rel_err (project's own, ≤ 5%) | 4.5% | 4.7% |

gpiov2's prima_psd_min_rel was −8.7e-15 in the runs at 26a8e3a. Its value here is also
the one that a clean-clone run of main at 50e8e2b gave on this machine the same day, before
any change of this round, and PRIMA's arithmetic was not changed, so the move comes with
the extraction's terminal numbering. Its cause was not traced further.

Parasitics are nominal (Magic's extraction style); res/cap corners are not modelled.

## Step-response proof

Each port net is driven by a ramp through 0 Ω and the 50% delay t50 is measured at every
far port, in ngspice, on the full extracted network, on PRIMA's model and on the Liao–Dai
model. Inputs are driven from their pin. Outputs (IN, IN_H, XRES_H_N, TIE_HI_ESD,
TIE_LO_ESD) are driven from every device terminal that can drive them (a transistor's source
or drain, a resistor's end), tied to one source. The GPIO's PAD is driven both ways, from
the pin and from the output drivers' sources and drains with the pin loaded, and the reset
pad's PAD from the pin only. Every other terminal is a far port with a load capacitor.

| set | far-port loads | PAD pin load, driven from the drivers (far ports 5 fF) | edges (0–100%) | use |
|---|---|---|---|---|
| training | 0.3 fF, 300 fF | 0.5 pF, 30 pF | 2 ps, 500 ps | choose PRIMA's order K and the Liao–Dai partition |
| held out | 0.5, 5, 50, 200 fF | 1 pF, 20 pF | 3, 30, 300 ps | the gate, read once after every choice |

The gate is |t50(model) − t50(full)| ≤ max(5% of t50(full), 2 ps) at every far port and
held-out point. K is raised from 1 until every training point holds the gate, capped at 8.
A failed measure, a far port that never crosses 50% and an ngspice error are unmeasured,
never a pass, and an ngspice error in training fails the net without raising K. A net whose
Liao–Dai model misses, or whose PRIMA training failed, has no proved model. It keeps its
extracted RC in the assembled netlist and stands on `signoff/pending` as
`miss:step:<pad>:<net>`. The bench fails while such a net is not listed there or while the
netlist holds a model other than the one proved. One rule (`ucpad.handover.kept_nets`)
names these nets for the assembler, both benches and the netlist's record, and the figures
refuse a record whose kept nets differ from it. The figures judge a kept net as wired like
a reduced one: its moments at the terminals enter the error figures, and it counts in
nets_unreduced unless every resistor of its full network is in the cell, with no model
instance and no path to another net's terminal.

All cases of one model, drive and set run in one ngspice session (KLU, one thread), the
loads and the edge changed by `alter` between transients. The stop time is 20 times the
largest Elmore delay of the case and at least three edges; the step bound is a tenth of the
edge and at most a hundredth of the window. The Elmore delay of each far port is
M0_ff⁻¹((M1_ff + loads)·1 + M1_fd·1) from the full network's moments and is written beside
each t50.

Figures of the step proof, from the two runs at ab52eee. `signoff run signoff/steps.toml`
printed equal figures in the two runs, and equal to those of the runs at 26a8e3a. The rows
that signoff does not print were read from build/verify/<pad>/report.json of the 2-core
run, whose build gave `reports/verify_<pad>.md` (per-net tables) and
`reports/step_errors_<pad>.csv` and `.png` (the histograms).

| figure (bound) | gpiov2 | xres4v2 |
|---|---|---|
| held-out cases (net, drive, point, far port) | 3,096 | 1,920 |
| nets with no far port (counted apart) | 0 | 2 (AMUXBUS_A, AMUXBUS_B) |
| unmeasured (= 0) | 0 | 0 |
| ld_worst_excess_ps (≤ 0) | −1.994 | −1.999 |
| prima_worst_excess_ps (≤ 0) | −1.952 | −1.999 |
| worst \|Δt50\|, Liao–Dai / PRIMA | 0.006 ps / 0.048 ps (ANALOG_EN) | 0.0009 ps (XRES_H_N) / 0.0009 ps (ENABLE_VDDIO) |
| worst relative error, Liao–Dai / PRIMA | 5.7e-3 / 3.3e-2 (ANALOG_EN, t50 1.04 ps) | 1.1e-3 / 4.7e-4 |
| worst relative error where t50 > 40 ps (the 5% term above the 2 ps floor), Liao–Dai / PRIMA | 1.3e-6 / 2.2e-5 (306 cases) | 2.3e-7 / 4.7e-7 (115 cases) |
| PRIMA order chosen on training | K = 1 on all 28 nets | K = 1 on all 13 nets |
| Liao–Dai misses kept as extracted | none | none |
| Elmore against t50 at the 300 ps edge, settled cases: worst excess over max(1%, 0.05 ps) (project's own, ≤ 0) | −0.0498 ps (683 cases) | −0.0498 ps (444 cases) |
| Elmore against t50 at the 300 ps edge, settled cases with Elmore > 1 ps: worst relative difference | 2.7e-6 (287 cases) | 1.5e-6 (163 cases) |

The Elmore check reads only the cases whose 300 ps edge is at least 20 Elmore delays,
because before the response settles within the ramp t50 falls below Elmore (on the slow
gate-only nets by up to 100 ps). A hand ladder run in ngspice (`tests/test_verify.py`) and
these cases agree with Elmore far inside 1%.

### Cost

The stage counts the proof before it runs it: 145 ngspice sessions with 1,258 cases for
the GPIO and 65 sessions with 572 cases for the reset pad at K = 1. Since the partition is
chosen on training too, the count holds each net's smallest Liao–Dai candidate as well:
174 sessions with 1,374 cases and 78 with 624 in the run at 35eac42. Where build/ holds an
earlier report, it also prints the CPU time at that report's measured seconds a session.
Every session holds all cases of one model, drive and set.

| run | pad | step proof wall (budget 10 min a pad on 2 cores) | ngspice CPU, all sessions | slowest session (PRIMA training of PAD) | whole `.ci/run` (budget 60 min on 2 cores) |
|---|---|---:|---:|---:|---:|
| 8 cores | gpiov2 | 171.9 s | 281.0 s | 82.2 s | 11 min 1 s |
| 8 cores | xres4v2 | 162.5 s | 257.9 s | 66.8 s | |
| `taskset -c 0,1` | gpiov2 | 169.4 s | 254.9 s | 77.2 s | 11 min 30 s |
| `taskset -c 0,1` | xres4v2 | 162.4 s | 208.8 s | 55.6 s | |
| `taskset -c 0,1`, 35eac42, with partitioning | gpiov2 | 159.9 s | 283.8 s | 67.8 s (PRIMA held out) | 21 min 3 s |
| `taskset -c 0,1`, 35eac42, with partitioning | xres4v2 | 167.8 s | 235.6 s | 50.1 s | |

In the run at 35eac42 signoff's faults took 380 s of the 21 minutes, five of the eight
rebuilding the reduction of both pads (46.5 s and 53.0 s on 2 cores in the run itself).

The CPU time, 210 to 280 s a pad, would take two to two and a half minutes on two cores.
The wall time is longer because the PAD net's PRIMA sessions run one after the other
(training, then held out), so more cores do not shorten it. The per-session costs of the
2-core run are in `reports/verify_<pad>.md`.

The runs at 26a8e3a (2026-12-19) took 108 s and 88 s of wall and 130 to 175 s of CPU a
pad for the same sessions, with the slowest session at 54 s. A clean-clone run of main at
50e8e2b, before any change of this round, gave 192 s and 167 s of wall, 315 s and 258 s of
CPU and a slowest session of 89 s on this machine on 2026-12-20, with other work running.
The ngspice sessions, whose decks this round did not change, ran slower that day than on the
day before. The cause was not traced. Each `.ci/run` now also spends about a minute making
.venv.

PRIMA's model was made cheaper by the second congruence, which diagonalises the
reduced internal block. One held-out session of each PAD net (12 cases, the pin drive),
run one after another on one thread by `python3 benches/prima_cost.py` on this machine
(2026-12-19, on the build of the work tree that was committed as fc31646):

| pad | K | q | stamping | R + C | s | largest t50 difference, diagonal to dense |
|---|---:|---:|---|---:|---:|---:|
| gpiov2 | 1 | 119 | dense | 29,526 | 37.9 | |
| gpiov2 | 1 | 119 | diagonal | 15,484 | 49.9 | 1e-4 fs |
| gpiov2 | 2 | 237 | dense | 86,520 | 171.6 | |
| gpiov2 | 2 | 237 | diagonal | 30,588 | 50.1 | 1e-3 fs |
| xres4v2 | 1 | 111 | dense | 25,427 | 25.9 | |
| xres4v2 | 1 | 111 | diagonal | 13,217 | 29.5 | 1e-5 fs |
| xres4v2 | 2 | 222 | dense | 75,266 | 116.7 | |
| xres4v2 | 2 | 222 | diagonal | 26,204 | 38.0 | 1e-5 fs |

At K = 2 the diagonal form is 3.1 to 3.4 times faster. At K = 1, where q is close to the
number of ports, it has half the elements but ran 14% to 32% slower; the port block is
dense in both forms, and the cause was not measured further. The diagonal form is used at
every K, so one stamping is simulated and judged.

What the proof shows is that both models give the full network's 50% delay at every far
port of every port net, over loads from 0.5 fF to 20 pF and edges from 3 ps to 300 ps,
far inside the gate. What it cannot show on nets this fast is any difference the gate
would reject. Most t50 values are below 40 ps, where the 2 ps floor is the bound, and the
worst error is 40 times (PRIMA) and 330 times (Liao–Dai) below it. K = 1 holds on every
net, so the gate would not tell a good model from a merely adequate one; the relative
errors above are the finer measure. A probe run on a copy of main at c71efde on this
machine (2026-12-19) swapped the two arms of every T branch, which keeps M0 and Ctot and breaks
M1: the step gate still passed both pads (worst Liao–Dai excess −0.36 ps on the GPIO,
relative error 2.3% where t50 > 40 ps), while m1_rel_err came out 0.76 and 0.92 against its
1e-6 bound. That swap is now the planted fault `tests/faults/t_arms_swapped.patch` of
`signoff/ports.toml`, which must fail gpiov2_m1. ngspice keeps a measure to seven significant digits, so relative errors below about 1e-6 read as 0 (the first bin of
the histograms). The proof uses ideal ramps and capacitor loads. It does not judge slew or
waveform shape, the nonlinear drivers and receivers of the pad, or coupling between nets
(grounded in every model); whole paths through the transistor netlist are the path
playback's (Whole pad paths, above).

## RC cases

The pads ground their coupling, so their nets make no Π branch and never reach the clamp.
The bench nets_cases runs the reduction on nets that do: three nets with floating
capacitors (`tests/cases/pi_*.sp`), a 2 × 40 resistor ladder whose split rounds run out
(`tests/cases/ladder_2x40.sp`, written by `tests/cases/ladder.py`), and the nets of two
random draws that the reduction once failed. The seven of the first draw
(`tests/fixtures/liaodai-random-draw/`) failed because a part could be joined to another by
a floating capacitor alone, and because a floating capacitor could drive a port's
capacitance below 0 where no branch node was left to split at. Both are mended in the split
(`partition.py`). The nine of the second draw (`tests/fixtures/liaodai-random-draw-2/`,
meshes up to 24 × 24 with resistors 9.5 decades apart) failed the M0 row residual limit of
1e-9, in the full network or in a part, when M0 came from an LU solve. With GTH every one
reduces exactly:

| net | residual before (its first line) | full network after | worst part or model after |
|---|---:|---:|---:|
| fuzz_1220_43 | 2.6e-9 | 3.2e-17 | 6.9e-17 |
| fuzz_1220_59 | 1.9e-9 | 6.5e-17 | 1.2e-16 |
| fuzz_1220_121 | 9.7e-9 | 5.2e-17 | 7.1e-17 |
| fuzz_1220_234 | 4.9e-9 | 1.2e-16 | 1.2e-16 |
| fuzz_1220_282 | 4.5e-9 | 5.1e-17 | 9.2e-17 |
| fuzz_1220_286 | 6.5e-9 | 5.8e-17 | 6.3e-17 |
| fuzz_1220_327 | 2.5e-9 | 7.1e-17 | 1.5e-16 |
| fuzz_1220_331 | 2.2e-9 | 5.9e-17 | 1.9e-16 |
| fuzz_1220_391 | 1.4e-9 | 0 | 0 |

The residuals before are those the draw recorded. A rerun of the reduction of main at
50e8e2b on this machine failed seven of the nine as recorded, while fuzz_1220_121 and
fuzz_1220_331 reduced within the limit there. The cause of that difference was not traced.

Figures of `python3 -m ucpad --build build cases` on the work tree committed as fd01b9a
(5.3 s under `taskset -c 0,1`, against 3.0 s for the eleven cases at 50e8e2b):

| figure (locked bound) | cases |
|---|---|
| cases | 20 |
| m0_rel_err (≤ 1e-6) | 1.4e-15 |
| m1_rel_err (≤ 1e-6; the clamped ladder left out, its own error 1.7e-2) | 9.0e-16 |
| ctotal_rel_err (≤ 1e-6) | 5.4e-16 |
| min_c_ff (≥ 0) | 6.1e-37 |
| pi_branches (≥ 1) | 131 |

The planted faults `tests/faults/pi_cap_sign.patch` and `tests/faults/clamp_no_rescale.patch`
act on these cases and fail cases_m1 and cases_ctotal.

Every capacitor with an end on a port net of either pad ends on a supply, so the load that
the assembler keeps at an unreduced net's end (the coupling of an internal net to a port
net) never occurs on the pads. The bench nets_coupled takes a hand-made two-pin pad with one
1 fF coupling from a port net to an internal net (`tests/cases/coupled_pad/`, checked
against the hand kit `tests/cases/kits/two_pin/`) through reduce, the step proof and
assemble, and prints internal_c_rel_err (row coupled_internal_c, ≤ 1e-9; 0 in the run
above). It fails when the case holds no such capacitor. The planted fault
`tests/faults/internal_c_other_end_dropped.patch` drops the kept load and fails that row
(0.2, the dropped fifth of the internal net's 5 fF).

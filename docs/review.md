# Review table

One row per finding of the design review of the plan (ordinary operation O, limits and
errors L, budgets B, the probes on this machine K), then the cases of the second review and what
this project found while building. Each row names the test or run that shows the fix, or
the row of `signoff/pending` that stands for it while it is not built. Test names are
pytest's (`tests/FILE::TEST`); "signoff" is `signoff run signoff/ports.toml` as `make test`
runs it.

## Design review

| finding | in a line | shown by | state |
|---|---|---|---|
| O1 | Liao–Dai port capacitance from the M1 row sum double-counts T branches | `tests/test_liaodai.py::test_uniform_line_by_hand` (Cii = C/6, T centre 2C/3, total C); signoff fault `tests/faults/cii_row_sum.patch` fails row xres4v2_ctotal | built |
| O2 | two meanings of total capacitance; OpenSTA reads floating C its own way | one meaning, Ctot = 1ᵀM1·1 (`ucpad/mna.py`): `tests/test_mna.py::test_ctot_is_the_sum_of_the_capacitors`, `::test_floating_capacitor_between_internal_nodes_adds_nothing_to_ctot`, `tests/test_portnet.py::test_ctot_elements_equals_one_m1_one`; figure ctotal_rel_err. The SPEF reader check and OpenSTA's total are not built | part; `unbuilt:release1:spef` |
| O3 | no per-pin supply in the Liberty | — | `unbuilt:release2:header` |
| O4 | three-state arcs undefined | — | `unbuilt:release2:oe_n_pad` |
| O5 | cache key misses included files | — | `unbuilt:release2:cache` |
| L1 | drive modes make PAD three-state and IN mode-dependent | — | `unbuilt:release2:truth_table` |
| L2 | round-off gives random-sign port resistors | `ucpad/mna.py` clean_m0: `tests/test_mna.py::test_row_residual_just_past_the_limit_fails_naming_the_port` (both signs), `::test_row_residual_just_within_the_limit_passes_and_is_zeroed`, `::test_positive_off_diagonal_past_the_limit_fails_in_either_position`; signoff fault `tests/faults/m0i0_not_zeroed.patch` fails row xres4v2_min_r; figure m0_row_residual (measured 1.2e-12 and 9.3e-13, reports/reduce_*.md) | built |
| L3 | PRIMA in MNA form cannot be realised | port-preserving congruence (`ucpad/prima.py`): `tests/test_prima.py::test_one_port_rc_step_current_is_exact_exponential` (scipy transient, the second simulation), `::test_ngspice_one_port_model_matches_transient`, `::test_K_past_cap_raises_and_cap_is_allowed`; figure prima_psd_min_rel | built (order choice by the step gate: `unbuilt:release1:prima_order_choice`) |
| L4 | the kit's load axis includes PAD's own capacitance | — | `unbuilt:release2:load_convention` |
| L5 | failed runs and session state | — | `unbuilt:release2:engine` |
| B1 | release-2 signoff can overrun CI | — | `unbuilt:release2:pads_toml`, `unbuilt:release2:budget` |
| B2 | characterisation overruns | — | `unbuilt:release2:budget` |
| B3 | release-1 benches rerun per corner | both benches carry `no_corners` with the reason; signoff notes "commands that simulate no corner" and runs each once (signoff run in `make test`, about 20 s with the three faults) | built (step bench: `unbuilt:release1:step_gate`) |
| B4 | extraction scope inflates every run | R on signal nets only (`extresist include` per signal pin), supply nets ideal with their capacitance, internal nets C-only: reports/extract_*.md. The once-only supply-RC comparison is not built | part; `unbuilt:release1:supply_rc` |
| B5 | Liao–Dai grows as N² | nets are split at promoted branch nodes where a port capacitance would be negative (`liaodai.reduce_net`): the GPIO PAD net (126 terminals) gives 8,989 R against 8,936 in the full net instead of about 7,875 T branches (reports/reduce_gpiov2.md). Edge-contraction partitioning by equation 5.13 and committed models under a size cap are not built | part; `unbuilt:release1:partitioning`, `unbuilt:release1:models_committed` |
| K1 | Magic's resistance extraction crashes | flat copy with top labels only, straps as metal, `extresist include` before `extract all`, the GPIO PAD net by PAD_A_NOESD_H: `tests/test_extract.py::test_gpio_include_list_names_pad_by_its_metal4_label`, `::test_straps_become_metal_and_rects_are_counted`, `::test_stub_segfault_fails`; run `make run` extracts every signal net of both pads in one RC run each (reports/extract_*.md) | built |
| K2 | a kit device has no model bin | — | `unbuilt:release2:model_gaps` |
| K3 | the kit's tables and our schematic runs disagree before parasitics | — | `unbuilt:release2:kit_compare` |

## Second review of the plan

Cases read from the plan and the specification; each was run on the shortest case that
shows it.

| case | in a line | shown by | state |
|---|---|---|---|
| 1 | internal nets lose their coupling capacitance to port nets when the port nets are replaced | held. `ucpad/assemble.py` keeps a removed coupling capacitor at its other, unreduced end, and the extraction stage does the same where it removes Magic's duplicated coupling (below): `tests/test_assemble.py::test_coupling_to_an_internal_net_moves_to_its_other_end`, `::test_internal_c_without_the_moved_capacitor_is_off_by_100_percent_at_n1`; the project's own spec rows gpiov2_internal_c and xres4v2_internal_c (≤ 1e-9 against the full RC netlist, measured 0) and *_internal_c_conly (≤ 5% against the C-only extraction, measured 4.5% and 4.7%) | fixed |
| 2 | clamping a negative port capacitance keeps Ctot but breaks the delay of branched nets | held. The reviewer's star, run in ngspice at the 300 ps edge: clamped model 14.457 ps against 20.596 ps full (−6.1 ps, limit 2 ps); `liaodai.reduce_net` splits the net at promoted branch nodes and gives 20.596 ps: `tests/test_star_case.py::test_clamped_model_misses_the_gate`, `::test_reduce_net_fixes_the_star`. On the pads every net ends without a clamp (the reset pad's PAD net after 9 rounds, the GPIO's after 8; reports/reduce_*.md). By reasoning and a probe on synthetic nets, a meshed trunk (a 2 x 1000 ladder with two far ports) promotes one rung a round and can still end at the clamp; edge-contraction partitioning is the planned cure | fixed on the star and on both pads; meshed trunks stand under `unbuilt:release1:partitioning` |

## Found while building

| find | in a line | shown by | state |
|---|---|---|---|
| coupling counted twice | Magic 8.3.629's resistance extraction grounds each coupling capacitance of a split net on its new nodes and ext2spice keeps the original coupling capacitor (Magic issue 550): each signal net's RC total exceeded its C-only total by its coupling, 47–95% on the GPIO | `ucpad/extract/coupling.py` removes the originals, checked against the `.ext` records, and keeps each at its unsplit other end: `tests/test_coupling.py`; after it every signal net is within 5% of the C-only total (worst 4.95%, GPIO PAD_A_ESD_1_H, a 2.3 fF net; reports/extract_gpiov2.md) | fixed in the stage; the Magic bug stays upstream |
| one-port residual | a one-port net's M0 is a single round-off entry, so |row sum| / |row| is 1 | `tests/test_mna.py::test_one_port_net_with_internal_rc_has_zero_m0_and_small_residual` | fixed |

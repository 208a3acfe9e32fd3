Design review table
===================

One row per finding of the design review of the plan (ordinary operation O, limits and
errors L, budgets B, the probes on this machine K), of the later reviews of the plan, and of
what the project found while building. Each row names the test or run that shows the fix,
or the row of ``signoff/pending`` that stands for it while it is not built. Test names are
pytest's (``tests/FILE::TEST``). "signoff" is ``signoff run signoff/ports.toml`` as
``make test`` runs it.

Design review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 50 12

   * - finding
     - in a line
     - shown by
     - state
   * - O1
     - Liao–Dai port capacitance from the M1 row sum double-counts T branches
     - ``tests/test_liaodai.py::test_uniform_line_by_hand`` (Cii = C/6, T centre 2C/3, total C); signoff fault ``tests/faults/cii_row_sum.patch`` fails row xres4v2_ctotal
     - built
   * - O2
     - two meanings of total capacitance; OpenSTA reads floating C its own way
     - one meaning, Ctot = 1ᵀM1·1 (``ucpad/mna.py``): ``tests/test_mna.py::test_ctot_is_the_sum_of_the_capacitors``, ``::test_floating_capacitor_between_internal_nodes_adds_nothing_to_ctot``, ``tests/test_portnet.py::test_ctot_elements_equals_one_m1_one``; figure ctotal_rel_err. The SPEF reader check and OpenSTA's total are not built
     - part; ``unbuilt:release1:spef``
   * - O3
     - no per-pin supply in the Liberty
     - —
     - ``unbuilt:release2:header``
   * - O4
     - three-state arcs undefined
     - —
     - ``unbuilt:release2:oe_n_pad``
   * - O5
     - cache key misses included files
     - —
     - ``unbuilt:release2:cache``
   * - L1
     - drive modes make PAD three-state and IN mode-dependent
     - —
     - ``unbuilt:release2:truth_table``
   * - L2
     - round-off gives random-sign port resistors
     - ``ucpad/mna.py`` clean_m0: ``tests/test_mna.py::test_row_residual_just_past_the_limit_fails_naming_the_port`` (both signs), ``::test_row_residual_just_within_the_limit_passes_and_is_zeroed``, ``::test_positive_off_diagonal_past_the_limit_fails_in_either_position``; signoff fault ``tests/faults/m0i0_not_zeroed.patch`` fails row xres4v2_min_r; figure m0_row_residual (measured 1.2e-12 and 9.3e-13, reports/reduce_*.md)
     - built
   * - L3
     - PRIMA in MNA form cannot be realised
     - port-preserving congruence (``ucpad/prima.py``): ``tests/test_prima.py::test_one_port_rc_step_current_is_exact_exponential`` (scipy transient, the second simulation), ``::test_ngspice_one_port_model_matches_transient``, ``::test_K_past_cap_raises_and_cap_is_allowed``; figure prima_psd_min_rel, now of each net's model at the order the step proof chose; order raised on the training points: ``tests/test_verify.py::test_order_is_raised_until_training_holds``, ``::test_order_stops_at_the_cap``
     - built
   * - L4
     - the kit's load axis includes PAD's own capacitance
     - —
     - ``unbuilt:release2:load_convention``
   * - L5
     - failed runs and session state
     - —
     - ``unbuilt:release2:engine``
   * - B1
     - release-2 signoff can overrun CI
     - —
     - ``unbuilt:release2:pads_toml``, ``unbuilt:release2:budget``
   * - B2
     - characterisation overruns
     - —
     - ``unbuilt:release2:budget``
   * - B3
     - release-1 benches rerun per corner
     - every bench of ``signoff/ports.toml`` and ``signoff/steps.toml`` carries ``no_corners`` with the reason; signoff notes "commands that simulate no corner" and runs each once
     - built
   * - B4
     - extraction scope inflates every run
     - R on signal nets only (``extresist include`` per signal pin), supply nets ideal with their capacitance, internal nets C-only: reports/extract_*.md. The once-only supply-RC comparison is not built
     - part; ``unbuilt:release1:supply_rc``
   * - B5
     - Liao–Dai grows as N²
     - nets are split at promoted branch nodes where a port capacitance would be negative (``liaodai.reduce_net``): the GPIO PAD net (126 terminals) gives 8,989 R against 8,936 in the full net instead of about 7,875 T branches (reports/reduce_gpiov2.md). Edge-contraction partitioning by equation 5.13 and committed models under a size cap are not built
     - part; ``unbuilt:release1:partitioning``, ``unbuilt:release1:models_committed``
   * - K1
     - Magic's resistance extraction crashes
     - flat copy with top labels only, straps as metal, ``extresist include`` before ``extract all``, the GPIO PAD net by PAD_A_NOESD_H: ``tests/test_extract.py::test_gpio_include_list_names_pad_by_its_metal4_label``, ``::test_straps_become_metal_and_rects_are_counted``, ``::test_stub_segfault_fails``; run ``make run`` extracts every signal net of both pads in one RC run each (reports/extract_*.md)
     - built
   * - K2
     - a kit device has no model bin
     - —
     - ``unbuilt:release2:model_gaps``
   * - K3
     - the kit's tables and our schematic runs disagree before parasitics
     - —
     - ``unbuilt:release2:kit_compare``

Second review of the plan
-------------------------

Cases read from the plan and the specification; each was run on the shortest case that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 50 12

   * - case
     - in a line
     - shown by
     - state
   * - 1
     - internal nets lose their coupling capacitance to port nets when the port nets are replaced
     - held. ``ucpad/assemble.py`` keeps a removed coupling capacitor at its other, unreduced end, and the extraction stage does the same where it removes Magic's duplicated coupling (below): ``tests/test_assemble.py::test_coupling_to_an_internal_net_moves_to_its_other_end``, ``::test_internal_c_without_the_moved_capacitor_is_off_by_100_percent_at_n1``; the project's own spec rows gpiov2_internal_c and xres4v2_internal_c (≤ 1e-9 against the full RC netlist, measured 0) and gpiov2_internal_c_conly and xres4v2_internal_c_conly (≤ 5% against the C-only extraction, measured 4.5% and 4.7%)
     - fixed
   * - 2
     - clamping a negative port capacitance keeps Ctot but breaks the delay of branched nets
     - held. The reviewer's star, run in ngspice at the 300 ps edge: clamped model 14.457 ps against 20.596 ps full (−6.1 ps, limit 2 ps); ``liaodai.reduce_net`` splits the net at promoted branch nodes and gives 20.596 ps: ``tests/test_star_case.py::test_clamped_model_misses_the_gate``, ``::test_reduce_net_fixes_the_star``. On the pads every net ends without a clamp (the reset pad's PAD net after 9 rounds, the GPIO's after 8; reports/reduce_*.md). By reasoning and a probe on synthetic nets, a meshed trunk (a 2 x 1000 ladder with two far ports) promotes one rung a round and can still end at the clamp; edge-contraction partitioning is the planned cure
     - fixed on the star and on both pads; meshed trunks stand under ``unbuilt:release1:partitioning``

Review of the changed plan
--------------------------

Findings R1 to R5, read from the plan after the first build.

.. list-table::
   :header-rows: 1
   :widths: 8 30 50 12

   * - finding
     - in a line
     - shown by
     - state
   * - R1
     - the step proof overruns CI: dense PRIMA decks of the PAD nets, pin loads crossed with far loads, K raised on an ngspice error
     - pin loads swept with the far ports at 5 fF (``ucpad/verify/points.py``: ``tests/test_verify.py::test_input_is_driven_from_its_pin_and_a_both_ways_pad_from_its_drivers_too``); all cases of a model, drive and set in one ngspice session; PRIMA's internal block diagonalised by a second congruence (``prima.diagonalize``: ``tests/test_prima.py::test_diagonalize_keeps_2K_moments_and_clears_internal_blocks``, ``::test_ngspice_ladder_model_matches_transient[True]``), which took the GPIO PAD net's 12-case session at K = 2 from 171.6 s to 50.1 s (``benches/prima_cost.py``, README); an ngspice error in training fails the net: ``tests/test_verify.py::test_training_error_fails_the_net_and_never_raises_the_order``. CI times in the README
     - fixed
   * - R2
     - release 2 cannot be swept or signed off in CI at the measured cost
     - not built
     - ``unbuilt:release2:budget``, ``unbuilt:release2:pads_toml``
   * - R3
     - the planted rescale fault cannot act on either pad, which never reaches the clamp
     - the RC case ``tests/cases/ladder_2x40.sp`` (written by ``tests/cases/ladder.py``) ends at the clamp after 16 rounds: ``tests/test_cases.py::test_each_case_reduces_exactly[ladder_2x40]``; bench nets_cases fails when a clamp case ends without the clamp: ``tests/test_cases.py::test_clamp_case_that_ends_without_the_clamp_fails``; signoff fault ``tests/faults/clamp_no_rescale.patch`` fails row cases_ctotal (0.021 in the fault's copy against 1.2e-14 clean, ``python3 -m ucpad cases`` on a patched copy)
     - fixed on the case; the pin-capacitance figure of release 2 stands under ``unbuilt:fault:pin_cap_rescale``
   * - R4
     - the held-out set chose the fallback partition
     - training points span the held-out ones (``ucpad/verify/points.py``); PRIMA's order is chosen on training only and the held-out sessions run once, after every choice (``ucpad/verify/stage.py``). The Liao–Dai partition has no choice to make yet
     - fixed for PRIMA; the partition under ``unbuilt:release1:partitioning``
   * - R5
     - zero denominators on one-terminal nets (the reset pad's AMUXBUS_A and AMUXBUS_B)
     - m0_row_rel_err counts a zero row 0 only when the model's row is exactly 0: ``tests/test_figures.py::test_rel_row_err_of_a_one_terminal_net``; on the reset pad the figure is 6.7e-13 with both one-terminal nets in it (signoff run of ``signoff/ports.toml``); a branch with m1ij = 0 is one resistor: ``tests/test_liaodai.py::test_zero_m1ij_gives_one_resistor``; a net with one terminal has no drive and is counted apart (``tests/test_verify.py::test_one_terminal_net_has_no_drive_and_an_undrivable_output_raises``; figure nets_no_far_port, 2 on the reset pad)
     - fixed

Probes after the first build
----------------------------

Run on main at 554da4e from outside the project.

.. list-table::
   :header-rows: 1
   :widths: 8 30 50 12

   * - finding
     - in a line
     - shown by
     - state
   * - K4
     - the extracted GPIO's cost is the solver and the netlist read, not the port nets
     - not built
     - ``unbuilt:release1:path_playback`` (cost profile), ``unbuilt:release2:engine``
   * - K5
     - capacitor-only pins (AMUXBUS_A, AMUXBUS_B of the reset pad) break KLU
     - not built
     - ``unbuilt:release1:path_playback`` (a level or DC path on every pin)
   * - K6
     - floating capacitors break the Liao–Dai split: four random-draw nets raised on a round-off M0 row, three ended clamped
     - parts are resistor components; a floating capacitor that joins two parts stands alone as a Pi part with its ends promoted (six of the seven nets), and where a negative port has no branch node to promote, its part's floating capacitors stand alone next round (fuzz_20261219_42): ``tests/test_liaodai.py::test_partition_takes_out_a_capacitor_that_joins_two_parts``, ``::test_partition_keeps_a_capacitor_within_its_part``, ``::test_partition_takes_out_a_marked_capacitor_between_two_ports``, ``tests/test_cases.py::test_each_case_reduces_exactly`` (the seven nets, copied into ``tests/fixtures/liaodai-random-draw/``), ``::test_random_draw_net_needs_its_floating_capacitors_taken_out``; bench nets_cases over 11 cases, 19 Pi branches. The pads' models are unchanged (every model file compared with the previous build)
     - fixed
   * - K7
     - the extracted PAD capacitance is 1.83 times the kit's
     - not built
     - ``unbuilt:release2:pin_capacitance``, ``unbuilt:release2:load_convention``

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 50 12

   * - find
     - in a line
     - shown by
     - state
   * - coupling counted twice
     - Magic 8.3.629's resistance extraction grounds each coupling capacitance of a split net on its new nodes and ext2spice keeps the original coupling capacitor (Magic issue 550): each signal net's RC total exceeded its C-only total by its coupling, 47–95% on the GPIO
     - ``ucpad/extract/coupling.py`` removes the originals, checked against the ``.ext`` records, and keeps each at its unsplit other end: ``tests/test_coupling.py``; after it every signal net is within 5% of the C-only total (worst 4.95%, GPIO PAD_A_ESD_1_H, a 2.3 fF net; reports/extract_gpiov2.md)
     - fixed in the stage; the Magic bug stays upstream
   * - one-port residual
     - a one-port net's M0 is a single round-off entry, so the absolute row sum over the row's absolute sum is 1
     - ``tests/test_mna.py::test_one_port_net_with_internal_rc_has_zero_m0_and_small_residual``
     - fixed
   * - figures of each model alone
     - the release-1 figures judged each model file, not the netlist as wired: a second instance of one net's model or a 100 fF capacitor at cell level on a port-net node left every figure unchanged, and a weak branch dropped at 1e-7 of the largest M0 entry passed m0_rel_err
     - ``ucpad/figures.py`` writes every RC subcircuit instance out in place and judges each port net as wired; new figures m1_rel_err, m0_row_rel_err and nets_clamped: ``tests/test_figures_build.py::test_doubled_model_instance_fails``, ``::test_stray_capacitor_on_a_port_net_node_counts_in_its_ctot``, ``tests/test_figures_wired.py::test_weak_branch_taken_out_of_the_model_fails_the_row_figure_only`` (m0_rel_err 2.0e-7, m0_row_rel_err 2)
     - fixed
   * - Elmore before the response settles
     - the gate-only input nets of the GPIO have Elmore delays up to 370 ps with 200 fF loads, so at the 300 ps edge the ramp ends before the response settles and t50 falls up to 100 ps below Elmore (TIE_LO_ESD: 199 ps against 302 ps)
     - the Elmore check reads the 300 ps cases whose edge is at least 20 Elmore delays: ``tests/test_verify.py::test_elmore_check_reads_settled_cases_at_the_slowest_edge_only``, ``::test_ngspice_t50_at_a_slow_edge_equals_elmore``; rows gpiov2_step_elmore and xres4v2_step_elmore of ``signoff/steps.toml``
     - fixed (the check's scope is stated in the report)
   * - diagonal form at K = 1
     - the diagonalised PRIMA model has about half the elements of the dense one, but at K = 1 (q close to N) its ngspice session was 14% to 32% slower on the PAD nets, against 3.1 to 3.4 times faster at K = 2 (``benches/prima_cost.py``, README)
     - the diagonal form is kept at every K, so one stamping is simulated and judged
     - open, measured
   * - measure precision
     - ngspice keeps a ``.meas`` result to seven significant digits, so t50 errors below about 1e-6 of t50 read as 0
     - the histograms' first bin holds them; stated in the README
     - noted
   * - terminal numbering moves between runs
     - Magic numbers the terminal nodes of a split net differently from one extraction to the next (the GPIO's ``PAD_A_NOESD_H.t117`` in one clean clone was ``PAD_A_NOESD_H.t67`` in another); the networks are equal, but the terminals sort in another order, so the models differ at round-off and t50 moves in the seventh digit (6 of 3,096 Liao–Dai cases on the GPIO changed histogram bin between the two CI runs of 2026-12-19, with every signoff figure equal)
     - no check yet; the committed models must be compared by network, not by text
     - open, under ``unbuilt:release1:models_committed``
   * - the step gate passes swapped T arms
     - a probe on a copy of main at c71efde swapped the two arms of every T branch (M0 and Ctot exact, M1 not): the step gate passed both pads, worst Liao–Dai excess −0.36 ps on the GPIO and relative error 2.3% where t50 > 40 ps, because the 2 ps floor bounds nearly every case on these nets
     - m1_rel_err caught it (0.76 GPIO, 0.92 reset pad, bound 1e-6); signoff fault ``tests/faults/t_arms_swapped.patch`` must fail row gpiov2_m1
     - the M1 rows guard it; the step gate cannot on nets this fast

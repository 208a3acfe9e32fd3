Design review table
===================

Every finding against the design of ucpad-rom stands in one table below, with the test or
run that shows its fix. The findings come from these sources:

- the design review of the plan, in its sections Ordinary operation (O1 to O5), Limits,
  errors, mode changes (L1 to L5), Budgets (B1 to B5) and Probes on this machine (K1 to K3)
- the second review of the plan, whose two cases are S1 and S2 here
- the design review's later sections Review of the changed plan, second round (R1 to R5),
  Probes after the first build (K4 to K7), Review of the SPEF plan (P1, P2) and Probes at
  the second review (K8 to K10)
- our own runs while building, keyed by a short name

A finding that is not built names its row of ``signoff/pending`` instead of a test. Test
names are pytest's (``tests/FILE::TEST``), and a name that starts with ``::`` is in the
file named before it. A fault is a planted bug of ``signoff/ports.toml`` that must fail the
row named. "signoff" is ``signoff run`` on ``signoff/ports.toml`` or ``signoff/steps.toml``
as ``make test`` runs it.

Severity is graded by what the case does when it is left as it is:

- high: a wrong model, netlist, table or figure
- medium: a run that fails, stops or exceeds its budget, or a check that fails a correct
  result
- low: cost within budget, or a report, message or document only

.. list-table::
   :header-rows: 1
   :widths: 9 30 7 27 27

   * - key
     - failing case
     - severity
     - fix, or why there is none
     - test or run
   * - O1
     - A two-terminal uniform line (R, C) gets a T branch (R/2, R/2, 2C/3). With Cii taken
       from the M1 row sum, each port gains C/2 and the model totals 5C/3.
     - high
     - Cii is m1ii less what each synthesised branch adds at port i (the thesis' equation
       5.20).
     - ``tests/test_liaodai.py::test_uniform_line_by_hand`` (Cii = C/6, total C). Fault
       ``tests/faults/cii_row_sum.patch`` fails row xres4v2_ctotal.
   * - O2
     - A Π capacitor counts 0 in 1ᵀM1·1 but once in OpenSTA's net total, which OpenSTA also
       sums in float32.
     - high
     - One quantity, Ctot = 1ᵀM1·1 (``ucpad/mna.py``). The SPEF reader check and OpenSTA's
       own total wait for the SPEF writer.
     - ``tests/test_mna.py::test_ctot_is_the_sum_of_the_capacitors``,
       ``::test_floating_capacitor_between_internal_nodes_adds_nothing_to_ctot``,
       ``tests/test_portnet.py::test_ctot_equals_the_sum_of_the_grounded_capacitors``, figure
       ctotal_rel_err. The rest under ``unbuilt:release1:spef``.
   * - O3
     - PAD→IN at tt is ramped to 3.3 V by us, while a reader who assumes 1.8 V ramps to
       1.8 V and measures at the receiver's trip point.
     - high
     - Not built. The Liberty will carry the kit cell's pg_pin groups and each pin's rails.
     - ``unbuilt:release2:header``
   * - O4
     - OE_N rises with only a capacitor on PAD, PAD stays where it was, and there is no 50%
       crossing to measure.
     - medium
     - Not built. The kit's three-state pull resistors (1 kΩ) will be placed to the
       opposite rail.
     - ``unbuilt:release2:oe_n_pad``
   * - O5
     - After a fix is reduced again, ``characterize`` returns the old tables because the
       cache key misses included files.
     - high
     - Not built. The key will hash the fully expanded deck, the parameter vector and the
       versions of ngspice and of the measuring code.
     - ``unbuilt:release2:cache``
   * - L1
     - DM=001 with OE_N=0 leaves PAD floating while the function "(OUT)" says 1, and
       DM=000 turns the input buffer off.
     - high
     - Not built. Function, three_state and each timing type will come from a DC truth
       table of the extracted netlist.
     - ``unbuilt:release2:truth_table``
   * - L2
     - No port net has a resistor to a supply, so its M0 row sums are 0 only in exact
       arithmetic. Rii = 1/m0i0 comes out near ±1e13 Ω and min_r fails.
     - high
     - m0i0 is 0 by construction. The row sum is a residual gated at 1e-9 of the row's
       absolute sum, and a positive m0ij within it is taken as 0.
     - ``tests/test_mna.py::test_row_residual_just_past_the_limit_fails_naming_the_port``
       (both signs), ``::test_row_residual_just_within_the_limit_passes_and_is_zeroed``,
       ``::test_positive_off_diagonal_past_the_limit_fails_in_either_position``. Fault
       ``tests/faults/m0i0_not_zeroed.patch`` is refused by the assembler's model check
       (a command fault of ``signoff/ports.toml`` that must say so), before a min_r row
       could read it. Figure m0_row_residual in the README's Figures section.
   * - L3
     - With the port currents as unknowns, G⁻¹C is defective (a Jordan block at 0) and
       eigenvector synthesis gives gains near 1e15.
     - medium
     - Port-preserving congruence (``ucpad/prima.py``). G~ and C~ stay symmetric and are
       stamped as R and C for ngspice. K is capped at 8 and raised on the training points.
     - ``tests/test_prima.py::test_one_port_rc_step_current_is_exact_exponential``,
       ``::test_ngspice_one_port_model_matches_transient``,
       ``::test_K_past_cap_raises_and_cap_is_allowed``,
       ``tests/test_verify.py::test_order_is_raised_until_training_holds``,
       ``::test_order_stops_at_the_cap``. Figure prima_psd_min_rel.
   * - L4
     - The kit's OUT→PAD load axis starts at 1.12721 pF, which holds PAD's own 1.117215 pF.
       Compared at equal index, the first point is 45% off.
     - high
     - Not built. One load convention, read from OpenSTA's ``report_dcalc``, for the
       simulation and the comparison.
     - ``unbuilt:release2:load_convention``
   * - L5
     - Job A alters DM and job B omits it, so B runs in A's mode under B's key. A fatal
       ngspice error ends the worker.
     - high
     - Not built. Every job will set the whole parameter vector, and ngspice's
       ControlledExit will restart the session.
     - ``unbuilt:release2:engine``
   * - B1
     - Partial ``when`` strings leave side pins free and signoff tries up to 4 side states a
       point. The logic deck of a 2,000-FET pad may take over 30 min.
     - medium
     - Not built. Every side pin will be fixed, and the CI cost counted before a corner is
       shipped.
     - ``unbuilt:release2:pads_toml``, ``unbuilt:release2:budget``
   * - B2
     - 90 (arc, edge) pairs × 49 points at 30 to 120 s a run take hours a corner.
     - medium
     - Not built. The budget will be runs × measured seconds a run.
     - ``unbuilt:release2:budget``
   * - B3
     - signoff runs a command bench once per corner and once per fault.
     - medium
     - Every bench carries ``no_corners`` with its reason, because the RC networks have no
       device model.
     - ``signoff/ports.toml`` and ``signoff/steps.toml``. signoff lists the benches under
       "commands that simulate no corner" and runs each once.
   * - B4
     - R at threshold 0 on all of about 566 nets, supply rails included, puts about 1e5
       elements in every transient.
     - medium
     - R on signal nets only (``extresist include`` per signal pin), supply nets ideal with
       their capacitance, internal nets C-only. The once-only supply RC comparison is not
       built.
     - The extraction report of each pad. The rest under ``unbuilt:release1:supply_rc``.
   * - B5
     - The PAD net's 126 terminals would give 7,875 T branches, likely more than the full
       net, and 1.6 MB committed.
     - medium
     - Each net gets a ladder of candidate partitions, edge contraction by equation 5.13 and
       METIS min-cut over their settings, each split again where a port capacitance would be
       negative. The step proof keeps the smallest candidate that holds on training. In the
       clean-clone run at 35eac42 the GPIO's PAD net keeps 0.796 of its full network's R
       plus C and the reset pad's 0.999 (README, Partitioning). The size goal of 0.25 is
       unmet, and committed models under a size cap are not built.
     - ``tests/test_partitioners.py::test_every_partition_keeps_m0_and_m1``,
       ``tests/test_verify.py::test_partition_is_the_smallest_candidate_that_holds``;
       ``reports/partitioning.md``. The rest under ``ports:goals:spec.gpiov2_ld_elements``,
       ``ports:goals:spec.xres4v2_ld_elements`` and ``unbuilt:release1:models_committed``.
   * - K1
     - Magic's ``extresist`` segfaults on both pads, and ext2spice of a flat copy with the
       sub-cells' labels fails on a subscript in a bracketed name.
     - medium
     - Flat copy with the top labels only, straps as metal, ``extresist include`` before
       ``extract all``, the GPIO's PAD net by its metal4 label PAD_A_NOESD_H. A crash fails
       the stage.
     - ``tests/test_extract.py::test_gpio_include_list_names_pad_by_its_metal4_label``,
       ``::test_straps_become_metal_and_rects_are_counted``, ``::test_stub_segfault_fails``.
       ``make run`` extracts every signal net of both pads in one RC run each.
   * - K2
     - The ESD clamp esd_nfet_g5v0d10v5 (w=5.57, l=0.6) is narrower than the model's least
       width of 17.5 µm, and ngspice stops with "could not find a valid modelname".
     - medium
     - One table, ``ucpad/model_gaps.toml``, each entry with its reason: the clamp at the
       bin's least width, 17.5 µm, with its drawn l, ad, as, pd and ps. Assemble applies it
       to the assembled and the full RC netlist, the paths bench to the kit's schematic. A
       size without a bin and without an entry fails, naming the device. The bin rule is
       ngspice's own, with both limits inside within 1 nm.
     - ``tests/test_model_gaps.py::test_check_and_ngspice_agree_just_inside_and_just_outside_wmin``,
       ``::test_both_clamps_of_the_gpio_lines_are_substituted_and_nothing_else``. Every
       netlist of the paths bench simulates (signoff's paths configuration).
   * - K3
     - The kit's schematic, OUT→PAD at DM=110, 10 pF and a 0.1 ns edge at tt, gives 3.24 ns
       rise and 3.46 ns fall against about 4.4 ns and 4.7 ns in the kit's table. The
       extracted reset pad's PAD→XRES_H_N at 20 fF and a 1 ns edge falls in 120.8 ns
       against about 177.3 ns.
     - medium
     - Not built. Parasitics, the bias of every pin and the load convention come first, and
       no tolerance moves.
     - ``unbuilt:release2:kit_compare``
   * - S1
     - Internal nets lose their coupling capacitance to the port nets when the port nets are
       replaced.
     - high
     - A removed coupling capacitor is kept at its other, unreduced end, by the assembler
       and by the extraction stage.
     - ``tests/test_assemble.py::test_coupling_to_an_internal_net_moves_to_its_other_end``,
       ``::test_internal_c_without_the_moved_capacitor_is_off_by_100_percent_at_n1``.
       signoff rows gpiov2_internal_c and xres4v2_internal_c (≤ 1e-9, measured 0),
       gpiov2_internal_c_conly and xres4v2_internal_c_conly (≤ 5%, measured 4.5% and 4.7%).
   * - S2
     - The reviewer's star at the 300 ps edge: the clamped model gives 14.457 ps against
       20.596 ps for the full net, 6.1 ps off where 2 ps is allowed.
     - high
     - ``partition.reduce_net`` splits the net at promoted branch nodes and gives 20.596 ps.
       A candidate partition of a pad's net whose split still ends at the clamp is refused,
       and the finest candidate, whose parts have no internal node, never needs it. A net
       whose every candidate is clamped fails. The RC cases still reduce the whole net
       alone, so the ladder case ends at the clamp and carries the clamp fault.
     - ``tests/test_star_case.py::test_clamped_model_misses_the_gate``,
       ``::test_reduce_net_fixes_the_star``,
       ``tests/test_partition.py::test_clamped_candidate_is_refused_and_no_net_counts_clamped``,
       ``::test_net_whose_every_candidate_is_clamped_fails``.
   * - R1
     - 24 cases for each PAD net and 24 more for the GPIO's PAD driven from its drivers, at
       60 to 78 s a dense PRIMA deck, take 36 to 49 min on 2 cores for the two PAD nets
       alone, against 10 min a pad. An
       ngspice error in training raised K toward a 1,134-node dense model.
     - medium
     - Pin loads swept with the far ports at 5 fF. All cases of one model, drive and set in
       one session. The internal block diagonalised by a second congruence, which took the
       GPIO's 12-case PAD session at K = 2 from 171.6 s to 50.1 s. An ngspice error in
       training fails the net.
     - ``tests/test_verify.py::test_input_is_driven_from_its_pin_and_a_both_ways_pad_from_its_drivers_too``,
       ``::test_training_error_fails_the_net_and_never_raises_the_order``,
       ``tests/test_prima.py::test_diagonalize_keeps_2K_moments_and_clears_internal_blocks``,
       ``::test_ngspice_ladder_model_matches_transient[True]``. ``benches/prima_cost.py``
       and the CI times in the README's Cost section.
   * - R2
     - About 40 transients a grid point over the kit's 48 delay groups are 1,960 a corner
       at 7×7, 128 CPU-hours a corner at 229 s a transient. signoff's own re-simulation of every table at
       two points is 5.8 CPU-hours at tt.
     - medium
     - The cost profile measures one table point of the extracted GPIO and reset pad. CI
       will sign off a fixed sample library at tt, ss and ff, and the full libraries will
       come from a release run with a stated time.
     - ``reports/cost_profile.md``; ``unbuilt:release2:budget``, ``unbuilt:release2:pads_toml``
   * - R3
     - nets_clamped is 0 on both pads, so the rescale never runs and a fault that drops it
       changes nothing. signoff's own pin-capacitance check (factor 1.35) would also miss
       the star's 139 fF.
     - high
     - The RC case ``tests/cases/ladder_2x40.sp`` (written by ``tests/cases/ladder.py``)
       ends at the clamp after 16 rounds and carries the fault. The pin-capacitance figure
       waits for release 2.
     - ``tests/test_cases.py::test_each_case_reduces_exactly[ladder_2x40]``,
       ``::test_clamp_case_that_ends_without_the_clamp_fails``. Fault
       ``tests/faults/clamp_no_rescale.patch`` fails row cases_ctotal (0.021 in the
       fault's copy against 1.2e-14 clean). The rest under
       ``unbuilt:fault:pin_cap_rescale``.
   * - R4
     - Training ran at 2 to 20 fF and 10 to 100 ps, the held-out set at 0.5 to 200 fF and 3
       to 300 ps. A model that missed at 200 fF and 300 ps fell back to the largest
       partition that holds, judged on the held-out cases.
     - high
     - Training points span the held-out ones (``ucpad/verify/points.py``). PRIMA's order
       is chosen on training only, and the held-out sessions run once after every choice.
       So is the Liao–Dai partition: the smallest candidate that holds on training, or
       where none holds the one with the most parts, named in the proof's report.
     - ``tests/test_verify.py::test_partition_is_the_smallest_candidate_that_holds``,
       ``::test_partition_where_none_holds_is_the_largest``,
       ``::test_partition_training_error_fails_the_net_and_stops``.
   * - R5
     - The reset pad's AMUXBUS_A and AMUXBUS_B have one terminal, so M0 = [0],
       m0_row_rel_err is 0/0, and neither net has a far port.
     - medium
     - A zero row counts 0 only when the model's row is exactly 0. A net with no far port
       is counted apart. A branch with m1ij = 0 is a single resistor.
     - ``tests/test_figures.py::test_rel_row_err_of_a_one_terminal_net``,
       ``tests/test_liaodai.py::test_zero_m1ij_gives_one_resistor``,
       ``tests/test_verify.py::test_one_terminal_net_has_no_drive_and_an_undrivable_output_raises``.
       On the reset pad m0_row_rel_err is 6.7e-13 with both nets in it, and
       nets_no_far_port is 2.
   * - K4
     - One OUT→PAD edge of the extracted GPIO (12 ns, 10 pF) takes 74.8 s with ngspice's
       default solver and 25.8 s with KLU. Merging every port net to one node gains 1.26
       times under KLU, and reading the netlist costs 21 to 27 s a run.
     - medium
     - The paths bench runs whole pads with KLU, the kit's start-up file and a step bound
       counted from the path's delay bound; the cost profile measures the solvers, the
       netlists and the step side by side. One read a session waits for the engine.
     - ``reports/cost_profile.md``, ``unbuilt:release2:engine``. The paths bench prints each
       netlist's equations and transient times: with the partitioned models the assembled
       GPIO has 13,791 equations against 15,236 (README, Partitioning).
   * - K5
     - The reset pad's AMUXBUS_A and AMUXBUS_B touch only capacitors. KLU's operating point
       fails ("timestep too small", the bus at NaN).
     - medium
     - Every pin of a simulated pad gets exactly one treatment from ``ucpad/pad_modes.toml``:
       a level from the kit's Liberty, a stated DC path (1 GΩ to VSSA on both analog buses),
       an open output, or the path's input or load.
     - ``tests/test_padbias.py``; the reset pad's operating points with KLU in signoff's
       paths configuration.
   * - K6
     - A random draw of 300 RC meshes (seed 20261219) left seven nets, all with floating
       capacitors. Four raised on a part whose port row is round-off alone, and three ended
       clamped.
     - medium
     - Parts are resistor components. A floating capacitor that joins two parts stands
       alone as a Π part with its ends promoted. Where a negative port has no branch node
       left, its part's floating capacitors stand alone in the next round.
     - ``tests/test_liaodai.py::test_partition_takes_out_a_capacitor_that_joins_two_parts``,
       ``::test_partition_keeps_a_capacitor_within_its_part``,
       ``::test_partition_takes_out_a_marked_capacitor_between_two_ports``,
       ``tests/test_cases.py::test_each_case_reduces_exactly`` (the seven nets, copied into
       ``tests/fixtures/liaodai-random-draw/``),
       ``::test_random_draw_net_needs_its_floating_capacitors_taken_out``. Bench nets_cases
       over 11 cases with 19 Π branches.
   * - K7
     - PAD with the driver off (DM=001, OE_N=1), ramped from 0 to 3.3 V in 20 ns at tt,
       takes 2.045 pF on the extracted and on the assembled netlist, 0.624 pF on the kit's
       schematic and 1.117 pF in the kit's Liberty.
     - medium
     - Not built. The pin capacitance will be split into wire, junctions and coupling and
       reported beside the kit's before it is written. No value is taken from the kit.
     - ``unbuilt:release2:pin_capacitance``, ``unbuilt:release2:load_convention``. The
       cost profile's run gave 2.0396 pF on the full RC GPIO in input mode
       (``reports/model_gaps.md``).
   * - coupling counted twice
     - Magic 8.3.629's resistance extraction grounds each coupling capacitance of a split
       net on its new nodes, and ext2spice still writes the original coupling capacitor
       (Magic issue 550). Every signal net's RC total exceeded its C-only total by its
       coupling, 47% to 95% on the GPIO.
     - high
     - ``ucpad/extract/coupling.py`` removes the originals, each checked against the
       ``.ext`` records, and keeps each at its unsplit other end. The Magic bug stays
       upstream.
     - ``tests/test_coupling.py``. After the fix every signal net is within 5% of its
       C-only total (worst 4.95%, the GPIO's PAD_A_ESD_1_H, a 2.3 fF net), as the GPIO's
       extraction report shows.
   * - one-port residual
     - A one-port net's M0 is a single round-off entry, so its absolute row sum over the
       row's absolute sum is 1.
     - medium
     - The GTH elimination gives a one-port net M0 = 0 exactly, because M0's diagonal is
       the sum of its off-diagonals and a one-port net has none. Within the residual
       limit, M0 is set to 0.
     - ``tests/test_mna.py::test_one_port_net_with_internal_rc_has_zero_m0_and_small_residual``
   * - figures of each model alone
     - The release-1 figures judged each model file, not the netlist as wired. A second
       instance of one net's model, or 100 fF at cell level on a port-net node, left every
       figure unchanged, and a weak branch dropped at 1e-7 of the largest M0 entry passed
       m0_rel_err.
     - high
     - ``ucpad/figures.py`` writes every RC subcircuit instance out in place and judges
       each port net as wired. New figures m1_rel_err, m0_row_rel_err and nets_clamped.
     - ``tests/test_figures_build.py::test_doubled_model_instance_fails``,
       ``::test_stray_capacitor_on_a_port_net_node_counts_in_its_ctot``,
       ``tests/test_figures_wired.py::test_weak_branch_taken_out_of_the_model_fails_the_row_figure_only``
       (m0_rel_err 2.0e-7, m0_row_rel_err 2)
   * - Elmore before the response settles
     - The GPIO's gate-only input nets have Elmore delays up to 370 ps with 200 fF loads.
       At the 300 ps edge the ramp ends before the response settles, and t50 falls up to
       100 ps below Elmore (TIE_LO_ESD 199 ps against 302 ps).
     - medium
     - The Elmore check reads only the 300 ps cases whose edge is at least 20 Elmore
       delays, and the report states that scope.
     - ``tests/test_verify.py::test_elmore_check_reads_settled_cases_at_the_slowest_edge_only``,
       ``::test_ngspice_t50_at_a_slow_edge_equals_elmore``. signoff rows gpiov2_step_elmore
       and xres4v2_step_elmore.
   * - diagonal form at K = 1
     - The diagonalised PRIMA model has about half the elements of the dense one, but at
       K = 1 its session on the PAD nets ran 14% to 32% slower (3.1 to 3.4 times faster at
       K = 2).
     - low
     - None. The diagonal form is kept at every K, so that one stamping is simulated and
       judged. The cause was not measured further.
     - ``benches/prima_cost.py``, figures in the README's Cost section
   * - measure precision
     - ngspice keeps a ``.meas`` result to seven significant digits, so t50 errors below
       about 1e-6 of t50 read as 0.
     - low
     - None needed. The first bin of the error histograms holds them, and the README says
       so.
     - The README's Step-response proof section
   * - terminal numbering moves between runs
     - Magic numbers the terminal nodes of a split net differently from one extraction to
       the next (the GPIO's ``PAD_A_NOESD_H.t117`` in one clean clone was
       ``PAD_A_NOESD_H.t67`` in another). The terminals then sort in another order and the
       models differ at round-off. In the two CI runs, 6 of 3,096 Liao–Dai cases on the
       GPIO changed histogram bin while every signoff figure stayed equal.
     - low
     - None yet. Committed models must be compared by network, not by text.
     - ``unbuilt:release1:models_committed``
   * - the step gate passes swapped T arms
     - A probe on a copy of main at c71efde swapped the two arms of every T branch, which
       keeps M0 and Ctot and breaks M1. The step gate passed both pads (worst Liao–Dai
       excess −0.36 ps on the GPIO, 2.3% where t50 > 40 ps), because the 2 ps floor bounds
       nearly every case on these nets.
     - high
     - The M1 rows guard it. m1_rel_err was 0.76 on the GPIO and 0.92 on the reset pad
       against its bound of 1e-6. The step gate cannot catch it on nets this fast.
     - Fault ``tests/faults/t_arms_swapped.patch`` fails row gpiov2_m1.
   * - stale stage output
     - One capacitor of DM[1] made negative, then ``ucpad reduce --cell gpiov2``: exit 1,
       but 8 of 28 model files stayed beside the previous run's report and netlist, and the
       figures bench judged that old netlist against the new extraction (ctotal_rel_err
       2.19).
     - high
     - Each stage writes a fresh folder and moves it into place only on success, and a
       failed stage also removes its previous output. Every report.json records the
       SHA-256 of what the stage read and wrote, and each reader and bench refuses a file
       that does not match, naming the record and the file.
     - ``tests/test_outputs.py::test_failed_reduce_leaves_nothing_and_the_bench_refuses_the_old_netlist``,
       ``::test_reduce_refuses_an_edited_extraction_naming_both``,
       ``::test_proof_refuses_an_edited_model_naming_both``
   * - a damaged model file
     - One model file emptied, or replaced by another net's model, then
       ``ucpad assemble``: exit 0, with a netlist that names an undefined subcircuit or
       defines one twice.
     - high
     - Assemble reads each model before use: exactly one subcircuit, named for its net,
       with the net's terminals as its ports in order and only R and C.
     - ``tests/test_assemble.py::test_damaged_model_file_fails_naming_cell_net_and_file``,
       ``::test_bad_model_text_fails_naming_cell_net_and_file``,
       ``::test_assembly_with_another_nets_model_text_fails``
   * - an element name used twice
     - A duplicated device name in the RC netlist gave two ``X1`` lines in the assembled
       netlist, exit 0.
     - medium
     - The netlist reader fails on a name used twice in one subcircuit (SPICE folds case),
       naming both lines.
     - ``tests/test_netlist.py::test_element_named_twice_fails_naming_both_lines``
   * - pins.json unlike the kit
     - VSSD removed from pins.json gave 5,497 extra capacitors to node 0 in the assembled
       netlist, and DM[1] removed gave 27 port nets, both with exit 0. A pins.json that was
       not valid JSON gave a JSONDecodeError that named no file.
     - high
     - pins.json is compared with the kit cell's own pins and classes, read from its
       layout. A missing, extra or reclassified pin fails naming it, the cell and the file,
       and garbled JSON names the file.
     - ``tests/test_pins.py::test_pin_left_out_against_the_real_kit_fails_naming_it``,
       ``::test_stage_with_a_pin_left_out_exits_1_naming_it``,
       ``::test_reduce_with_pins_json_not_valid_json_exits_1_naming_the_file``,
       ``::test_garbled_pins_json_fails_naming_cell_and_file``
   * - a device terminal cut off
     - With the only resistor from a gate terminal to DM[1] removed, reduce, assemble and
       figures all exited 0. The terminal formed a net of its own with no pin, which was
       kept as an unreduced net, and only internal_c_conly_rel_err = inf showed it.
     - high
     - Every node named for a pin must lie in that pin's resistor-connected net. A
       cut-off node fails naming the node, the device, the cell, the net and the file.
     - ``tests/test_portnet.py::test_gate_terminal_cut_off_from_its_pin_fails_naming_node_device_and_file``,
       ``::test_cut_off_node_without_a_device_fails_too``
   * - a net with no capacitance
     - With every capacitor of DM[1] set to 0, PRIMA failed on a zero C~ with a message
       that named no cell.
     - medium
     - Reduce refuses a port net with no capacitance, and the PRIMA errors of the step
       proof and the figures name the cell, the net and the file.
     - ``tests/test_net_errors.py::test_reduce_refuses_a_net_with_no_capacitance``,
       ``::test_prima_figure_of_a_zero_c_model_names_cell_net_and_file``,
       ``::test_step_proof_prima_model_of_a_zero_c_net_names_cell_net_and_file``,
       ``tests/test_cases.py::test_case_with_no_capacitance_fails_naming_the_file``
   * - a crashing Magic overwrote a report
     - A Magic crash in the RC run overwrote the committed extraction report with "Stage
       failed".
     - low
     - No stage writes under reports/. The committed reports are written by
       ``ucpad report`` from a build's records, and a failed extraction leaves no folder.
     - ``tests/test_extract.py::test_failed_extraction_leaves_no_folder_and_no_report``
   * - make run dirtied the tree
     - ``make run`` rewrote four committed reports (their timings), and extraction printed
       nothing for 50 to 90 s.
     - low
     - Stages write only under build/. Extraction prints each step with its wall time,
       and each stage ends with a line naming what it wrote.
     - ``tests/test_outputs.py::test_stage_runs_write_nothing_under_the_repository_reports``,
       ``tests/test_extract.py::test_progress_lines_name_each_step_and_the_folder``
   * - a weak link taken for an island
     - A net whose two ports are joined by 10 MΩ to a trunk of 200 resistors of 1 mΩ
       failed as "no resistive path to a port". The island test scaled a 1e-12 tolerance
       with the component's conductance.
     - medium
     - The island test decides by connected components of the resistor graph, with no
       tolerance. The moments come from the GTH elimination (row K8), which keeps a weak
       link that plain elimination loses to cancellation in the pivot.
     - ``tests/test_mna.py::test_weak_link_to_a_low_ohm_trunk_is_not_an_island``,
       ``::test_gth_keeps_the_weak_links_of_a_node_on_a_low_ohm_trunk``,
       ``tests/test_partition.py::test_weak_link_net_reduces_exactly``
   * - the kept load has no pad to act on
     - Every capacitor with an end on a port net of either pad ends on a supply, so
       dropping the load that the assembler keeps at an unreduced net's end changed no
       figure of either pad.
     - medium
     - A hand-made pad with one coupling from a port net to an internal net is taken
       through reduce, the step proof and assemble by the bench nets_coupled, whose row
       coupled_internal_c catches the planted fault.
     - Fault ``tests/faults/internal_c_other_end_dropped.patch`` fails row
       coupled_internal_c;
       ``tests/test_assembly_case.py::test_planted_fault_moves_the_figure_by_the_dropped_fifth``
   * - tests that passed a factor of 2
     - 46 assertions on values below 1e-9 (seconds, farads) used ``pytest.approx`` without
       ``abs``. Its default absolute tolerance of 1e-12 then holds even with ``rel`` given,
       so 2 fF compared equal to 4 fF, and one test of the proof's worst PRIMA excess
       passed on the wrong case.
     - medium
     - Each such assertion now gives ``abs=0``, and the worst-case test was remade so that
       its worst case differs from the others by more than the tolerance. Every assertion
       still holds. The lines were found by a run of the suite with ``pytest.approx``
       wrapped to list each call with an expected value below 1e-9 and no ``abs``.
     - ``tests/test_verify.py::test_judge_picks_worst_over_far_ports_and_nets``
   * - the steps bench named no case
     - The steps bench printed its worst figures without the net, drive, far port, load and
       edge that set them.
     - low
     - The proof's report keeps the case behind each worst figure, and the bench prints it
       on a line of its own below the figure, with the nets behind each count.
     - ``tests/test_verify_bench.py::test_bench_prints_the_case_behind_each_worst_figure_on_its_own_line``,
       ``::test_report_without_its_worst_cases_fails``
   * - a supply or ground joined to a signal net
     - A resistor from FILT_IN_H to VSSD folded VSSD into the port net's model, and one to
       node 0 lost the short, both with exit 0. Node names that differ only in case
       (``filt_in_h.n0`` beside ``FILT_IN_H.n0``), which SPICE reads as one node, were
       taken as two.
     - high
     - Reduce fails on a resistor from a signal net to a supply, another non-signal pin or
       SPICE's ground, naming the pin, the net and the resistor. The netlist reader
       refuses node names that differ only in case.
     - ``tests/test_portnet.py::test_supply_joined_to_a_signal_net_fails_naming_pin_net_and_resistor``,
       ``::test_ground_node_joined_to_a_signal_net_fails_naming_it``,
       ``tests/test_netlist.py::test_nodes_that_differ_only_in_case_fail_naming_both``
   * - a capacitor to node 0 kept from 0 to 0
     - A capacitor from a port net to SPICE's ground was kept in the assembled netlist as a
       capacitor from node 0 to node 0.
     - medium
     - A capacitor to ground is left to the port net's model, as one to a supply is.
     - ``tests/test_assemble.py::test_capacitor_to_spice_ground_is_dropped_not_kept_from_0_to_0``
   * - the drives followed an edited pins.json
     - pins.json is checked against the kit by name and class only, so an edited pin
       direction changed which drives the step proof ran, with exit 0.
     - medium
     - The step proof takes each pin's direction from the kit's layout.
     - ``tests/test_outputs.py::test_drives_follow_the_kit_whatever_pins_json_says``
   * - reports read without a check of their shape
     - A step-proof report with an entry missing or of the wrong type, a proof that keeps a
       net the pad does not have, a model file that is empty or another net's (the proof
       ran ngspice on it for minutes), and 31 other bad inputs found by a second trial of
       114 inputs gave a traceback or exit 0.
     - medium
     - Each reader checks what it reads: the proof's report entry by entry, each model
       file before any ngspice run, files that are not UTF-8 or cannot be read, ``--jobs``
       below 1, a build folder that is a file or cannot be written.
     - ``tests/test_verify_bench.py::test_report_the_benches_would_misread_fails_naming_the_entry``,
       ``tests/test_outputs.py::test_proof_that_keeps_a_net_the_pad_does_not_have_fails_assemble``,
       ``::test_proof_refuses_a_bad_model_file_before_any_run``,
       ``tests/test_netlist.py::test_bytes_that_are_not_utf8_fail_naming_file_and_line``,
       ``tests/test_cli.py::test_jobs_below_one_is_refused``
   * - K8
     - A random draw of 400 meshes up to 24 × 24, with resistors 9.5 decades apart and up
       to 15 floating capacitors (seed 1220), left nine nets whose M0 row residual came out
       between 1.4e-9 and 9.7e-9, past the limit of 1e-9, in the full network (two) or in
       a part (seven), so the reduction stopped with an error. One has no floating
       capacitor.
     - medium
     - M0 and the node voltages of M1 come from a Gaussian elimination of the Laplacian in
       the form of Grassmann, Taksar and Heyman (GTH): each pivot is recomputed from the
       conductances left in its row, and M0's diagonal from its off-diagonals, so every row
       sums to zero by construction. Large networks are put in reverse Cuthill–McKee order
       and eliminated by panels within the band. A network with a negative resistor is
       solved by LU. The limit is unchanged. The nine nets are fixtures of the RC cases
       bench and each reduces exactly.
     - ``tests/test_mna.py::test_gth_keeps_the_weak_links_of_a_node_on_a_low_ohm_trunk``
       (against exact rational elimination), ``::test_banded_gth_agrees_with_the_dense_one_whatever_the_panel``,
       ``tests/test_cases.py::test_each_case_reduces_exactly`` (the nine nets), signoff
       rows cases_m0, cases_m1 and cases_ctotal. The README's Moments section gives the
       residuals of both pads before and after.
   * - K9
     - A step-proof miss recorded for the reset pad's TIE_WEAK_HI_H and its model instance
       deleted from the netlist left the pin with no path to its terminal, and the figures
       gave nets_unreduced 0 with every moment figure unchanged, because they skipped a net
       kept as extracted.
     - high
     - A kept net is judged as wired like a reduced one. Its moments at the terminals
       enter m0_rel_err, m0_row_rel_err, m1_rel_err and ctotal_rel_err, and it counts in
       nets_unreduced unless every resistor of its full network is in the cell (name,
       nodes and value), with no model instance and no path to another net's terminal.
     - ``tests/test_figures_build.py::test_kept_net_with_no_path_to_its_terminal_fails_locked_rows``
       (the case above fails xres4v2_m0 and xres4v2_nets_unreduced),
       ``::test_kept_net_that_also_has_its_model_counts``,
       ``::test_kept_net_whose_resistor_differs_from_the_extraction_counts``,
       ``::test_kept_net_joined_to_another_net_counts_both``,
       ``::test_net_kept_as_extracted_is_judged_at_round_off``
   * - K10
     - A net whose PRIMA training failed was kept as extracted by the assembler, but the
       steps bench counted its missing model in models_unverified, so the bench could
       never pass after a training error.
     - medium
     - One rule, ``ucpad.handover.kept_nets`` (the Liao-Dai misses and the training
       failures), is read by assemble, the figures, the steps bench and its pending-list
       check. The figures refuse a netlist record whose kept nets differ from it.
     - ``tests/test_verify_bench.py::test_net_that_failed_in_training_passes_once_listed``,
       ``::test_miss_and_training_failure_together_are_both_kept``,
       ``tests/test_outputs.py::test_net_that_failed_in_training_is_kept_and_judged``,
       ``::test_record_that_keeps_other_nets_than_the_rule_fails_the_figures``
   * - P1
     - OpenSTA 3.1.0 times a wire from an input port as ln 2 times the Elmore delay of a
       spanning tree of the net. It drops the resistors that close a loop (which ones
       depends on the order they are written in) and ignores the input slew, so a 10% delay
       row on a PAD net, whose model holds thousands of loops, cannot hold.
     - high
     - Not built. The delay point is taken on a net whose written model has no loop (a
       two-terminal net, one T) with a 0.1 ps edge, the PAD net's figures are printed
       beside it, and the README will say what OpenSTA does with meshed nets.
     - ``unbuilt:release1:sta_delay_point``
   * - P2
     - A supply pin with no ``*D_NET`` is always listed as unannotated, and with input-only
       stub pins the pad's output nets have no driver, so a deleted IN ``*D_NET`` is not
       reported. ``sta_unannotated`` = 0 could not be reached, or would miss a lost net.
     - high
     - Not built. Only drivers and pins on the signal pins' nets count, less the proof's
       misses, and the stub cells' drain, source and two-terminal ends are inout so every
       net has a driver.
     - ``unbuilt:release1:spef``
   * - stage imports that climb
     - record.py imported the step proof's stage, which imported assemble and reduce, and
       assemble imported the step proof again. A path through the assembler climbed back up
       the stages seven times, and a lower module could not be read or tested alone.
     - low
     - What one stage hands to the next (checked inputs, model files, the proof's report,
       the kept-net rule, the netlist record) lives in ``ucpad/handover.py`` below the
       stages. A stage imports only lower modules, and only the command line and the
       writers that run several stages import a stage.
     - ``tests/test_layers.py::test_no_module_below_the_stages_imports_a_stage``,
       ``::test_no_stage_imports_another_stage``, ``::test_import_graph_has_no_cycle``
   * - a model assembled with a negative element
     - The assembler read each model with negative resistors allowed and never compared a
       model with the hash the step proof recorded, so a model with a negative resistor
       and a rewritten reduction record was assembled with exit 0.
     - high
     - Assemble and the step proof refuse a model with an R at or below 0 or a negative C,
       naming the element, its line, the file and the net. Reading the proof, assemble
       refuses a model whose SHA-256 is not the proof's, and a net with no hash there that
       the proof does not list as having no far port.
     - ``tests/test_outputs.py::test_assembly_refuses_a_model_with_a_negative_element``,
       ``::test_assembly_refuses_a_model_that_is_not_the_proved_one``,
       ``::test_assembly_refuses_a_model_the_proof_holds_no_hash_of``,
       ``tests/test_assemble.py::test_model_with_a_negative_element_fails_naming_it``
   * - messages that did not name the cause
     - An extra port in a model's ``.subckt`` line gave one 2 KB line listing 115 ports
       twice, and an ``.include`` of itself said "nested deeper than 8".
     - low
     - The port check names only the extra and missing ports, ten at most each, or the
       first port out of order. An ``.include`` that leads back to a file being read is
       named as a loop with its chain of files.
     - ``tests/test_assemble.py::test_ports_of_a_wide_net_differ_in_a_short_message``,
       ``tests/test_netlist.py::test_file_that_includes_itself_is_named_as_a_loop``,
       ``::test_loop_through_another_file_names_the_chain``,
       ``::test_long_chain_without_a_loop_stops_at_the_depth_cap``
   * - a shared ucpad on the machine
     - ``make run`` installed the package as editable into the machine's interpreter, so
       the last clone to run repointed ``import ucpad`` for every checkout on the machine,
       and ucpad.egg-info was written into the work tree.
     - medium
     - The dependencies go into ``.venv`` in the checkout and the package is not installed.
       Every command and bench runs ``.venv/bin/python -m ucpad`` from the checkout root.
     - ``tests/test_checkout.py::test_each_clone_runs_its_own_code``,
       ``::test_no_install_of_the_package``
   * - a silent step proof
     - The step proof printed nothing for 1.5 to 2 minutes at a time, and its output into
       a pipe came in large chunks.
     - low
     - A progress line as sessions end (each time as many sessions as jobs have ended, and
       at the end of each batch), naming the pad by its short name in every line, and
       line-buffered output. A single PAD session still runs up to about 70 s alone on 2
       jobs (GPIO, on the work tree committed as 7911316), and no line is printed inside
       a session.
     - ``tests/test_progress.py::test_verify_names_the_pad_in_every_line_and_counts_each_batch``,
       ``::test_a_line_every_workers_sessions_and_at_the_end_of_a_batch``
   * - an interrupted stage
     - SIGINT gave a KeyboardInterrupt traceback, and SIGTERM left a 12 MB
       ``.xres4v2.*.tmp`` folder under build/verify/.
     - medium
     - The command line turns both signals into one line and exit 130 or 143. Running
       ngspice sessions and Magic runs are killed, queued sessions are not started, and
       the worker threads are joined before the stage's new folder is removed.
     - ``tests/test_interrupt.py::test_interrupted_verify_ends_with_one_line_and_leaves_no_folder``,
       ``::test_interrupted_extract_ends_with_one_line_and_leaves_no_folder``,
       ``::test_interrupted_reduce_or_assemble_leaves_no_output``,
       ``::test_stopped_sessions_are_killed_and_no_new_one_starts``
   * - a pick that drops a NaN
     - The RC cases' summary took max() over figures, which drops a NaN that comes after a
       number ([1e-15, nan] gave 1e-15, [nan, 1e-15] gave nan). The step proof's worst
       case had the same fault.
     - high
     - One pick (``ucpad/pick.py``) takes a NaN as the worst value in either order. Every
       worst, least or greatest figure of the package goes through it.
     - ``tests/test_pick.py`` (each pick in both orders)
   * - non-finite arithmetic passed
     - A capacitor of 1e300 F reduced with numpy's overflow warnings and exit 0, and the
       model held values near 1e141 F.
     - high
     - An overflow, an invalid operation or a division by zero in the work on one net
       (reduce, the step proof's moments, PRIMA model and Elmore delays, the figures, the
       RC cases) fails the net and writes nothing, and so does a result of scipy or LAPACK
       that is not finite. The message names the net and the element farthest in decades
       from the median of its kind. No range is set on element values.
     - ``tests/test_arithmetic.py::test_reduction_of_a_1e300_farad_capacitor_fails_naming_it``,
       ``::test_case_with_a_1e300_farad_capacitor_fails_naming_it_and_writes_no_model``,
       ``::test_wired_network_of_the_figures_names_its_element``,
       ``::test_elmore_overflow_in_a_job_thread_fails_naming_the_net``,
       ``tests/test_outputs.py::test_overflow_in_the_reduction_fails_naming_the_capacitor_and_writes_nothing``
   * - a 1e-30 Ω resistor
     - A net with a 1e-30 Ω resistor failed as an M0 row residual of 1.0, naming no
       resistor.
     - low
     - The GTH elimination keeps the row sums of such a net. Where a row check still
       fails, the message names the smallest resistor of the net with its nodes.
     - ``tests/test_mna.py::test_20_ohm_beside_a_1e_minus_30_ohm_resistor_keeps_its_series_value``,
       ``::test_failed_row_names_the_smallest_resistor_of_the_net``
   * - a conductance to ground lost by the refinement
     - The refinement of the earlier solve summed currents resistor by resistor and left
       out a conductance to ground, so a one-port network with one gave M0 = 0.0198 S where
       0.0667 S is right.
     - high
     - The refinement is gone. A G whose rows do not sum to zero, or that holds a
       negative resistor, is solved by LU.
     - ``tests/test_mna.py::test_ground_conductance_leaves_gth_for_lu``
   * - a planted fault that no longer acts
     - With the GTH elimination m0i0 is exactly 0, so the fault that removed the zeroing of
       M0's row sums left all 15 models of the reset pad unchanged.
     - medium
     - The fault takes M0's diagonal from G's stored diagonal instead. On the reset pad (work
       tree committed as 7d99c8f, on a copy of the 50e8e2b build) it writes 590 negative
       resistors of 15,840, and the assembler refuses them.
     - Fault ``tests/faults/m0i0_not_zeroed.patch``, signoff's faults check
   * - both edges in one transient
     - The paths bench at 4ced101 took the rise and then the fall of a path from one
       transient. The reset pad's fall took 169.1 ns with 400 ns between the edges and
       151.1 ns with 280 ns, though the output had settled within 10% of its rail both
       times; from DC it takes 181.8 ns. The glitch filter was still charging.
     - high
     - Each edge runs a transient of its own from the DC state before it. Release 2's
       engine, planned to take both edges of a point from one transient, must settle the
       pad between them first.
     - ``tests/test_paths.py::test_each_edge_starts_its_own_transient``,
       ``::test_t50_of_a_known_crossing``; the README's Whole pad paths.
   * - the bin check and the kit's start-up file
     - The kit's ngspice start-up file sets ngbehavior=hsa, under which ngspice bins w/nf.
       The bin check took w whole, as ngspice does without the file, so an nf=2 device at
       w=30 passed the check and stopped ngspice.
     - medium
     - Without ``.option wnflag`` a size with nf must have a bin both ways. No device of
       either pad or of the kit's schematic gives nf.
     - ``tests/test_model_gaps.py::test_size_with_nf_needs_a_bin_both_ways_unless_wnflag``,
       ``::test_ngspice_under_the_kit_start_up_file_bins_w_over_nf``
   * - reading the GPIO without the kit's start-up file
     - ngspice 45 read the assembled GPIO netlist in 85 s, 73 to 80 s of it in "Subckt and
       Param expansion". With the kit's start-up file the read took 10 to 13 s and t50 of
       OUT→PAD moved by under 30 fs.
     - low
     - The paths bench copies the kit's start-up file into each run folder.
     - ``reports/cost_profile.md``
   * - the example deck
     - ``decks/gpiov2_out_pad.sp`` ran a copy of the GPIO with its clamps swapped for the
       plain 5 V nfet, against what the model-gap table now says, and held ENABLE_INP_H
       high and ENABLE_VSWITCH_H low, unlike the kit's leakage states.
     - low
     - Removed. The paths bench's deck replaces it.
     - the README's Whole pad paths
   * - equation 5.13 on a mesh
     - The thesis counts a joined part's ports as Nx + Ny − 2, which holds when the two parts
       share one node that no other part touches. On the extracted meshes a shared node
       often stays a port of a third part, so that count understates the joined part's
       ports, and a join is taken that enlarges its S matrix.
     - low
     - The joined part's own port count is used in equation 5.13: shared nodes once, a
       shared node that no third part touches and that is no terminal inside.
     - ``tests/test_partitioners.py::test_equation_5_13_by_hand``,
       ``::test_parallel_elements_join_below_two``
   * - a boundary node lost between parts
     - A part that eliminates a boundary node as its own internal node cuts the other parts
       off from it, and the joined model's M0 no longer adds up to the net's.
     - high
     - Every boundary node is a port of each part that touches it, terminals included when
       a partitioner cuts at one.
     - ``tests/test_partitioners.py::test_partition_whose_parts_do_not_add_up_fails_the_m0_rows``.
       Fault ``tests/faults/boundary_node_dropped.patch`` fails gpiov2_m0.
   * - a partition that follows the node numbering
     - METIS's cut depends on the order in which the nodes reach it, which follows
       Magic's node names, and Magic numbers a split net's nodes differently from run to
       run. The GPIO's ld_elements_ratio was 0.742 and 0.748 in the clean-clone runs at
       3867ea5 and 35eac42, and 0.798 in a build of cd1f0ec.
     - low
     - None in the partitioner. Every run chooses again on its own training set, and the
       README gives the spread beside the figure with the runs that made it.
     - README, Partitioning

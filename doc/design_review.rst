Design review findings
======================

These tables hold every finding of the design review of the Pinor plan, every case of the second
review, the repairs after the first landing, the findings of the review of the step rule, the
repairs after the third and fourth reviews and the findings of the review of the probe and fault
plan, each with what Pinor does about it and the test or run that covers it. A finding whose part is not built yet says so and names the part and its row in
``signoff/pending``.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - O1
     - A 1 fs fall of an hdll inv_1 slew within a 4 fs spread refused the whole table, so
       inv_1 left the library and ABC could no longer map.
     - high
     - The noise probe writes noise and real dips into the table and refuses a table only for an
       entry that does not reproduce, a dip of class accuracy or a load-axis dip that its counts
       leave without a class. Ramp-axis dips are counted, not classed yet
       (``pinor:probe:classes:ramp-axis``).
     - ``probe`` tests ``flat_slew_run_with_step_sequence_dips_is_classed_noise_and_written`` and
       ``replay_one_digit_off_refuses_its_table``.
   * - O2
     - Dropping sa, sb and sd from the hdll CDL moves inv_1 delays by 5.2 % and 11.7 %.
     - medium
     - The CDL converter keeps w, l, m, mult, nf, sa, sb, sd, ad, as, pd and ps, drops only
       topography, area and perim, and refuses any other key. Pinor never points signoff at its
       converted file.
     - ``kit::netlist`` tests ``converter_keeps_model_keys_and_drops_layout_keys`` and
       ``converter_refuses_what_it_would_lose``, and signoff's arcs check on hdll nand3_2 and
       a21oi_4 at tt in CI.
   * - O3
     - One Thevenin fit over all loads of hd inv_1 misses delay by 97 % and slew by 52 %.
     - high
     - Not built yet. The driver will be fitted at each effective capacitance.
     - Not built yet: the driver test at three loads (``pinor:driver:thevenin``).
   * - O4
     - OpenSTA read the solver's own SDF after the SPEF, so the 5 % net gate could never fail.
     - high
     - Not built yet. The net bench will read the SPEF only under the arnoldi calculator and
       check the SDF apart.
     - Not built yet: the OpenSTA net bench and an SDF read-back test (``pinor:wire:opensta``,
       ``pinor:wire:sdf``).
   * - O5
     - a21oi_4 costs 0.60 s a point at tt and the probe had no limit.
     - medium
     - Every table's seconds a point, peak memory and ratio to the floor are reported. The
       probe is not built yet.
     - The timed baseline run in ``reports/baseline.md``.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - L1
     - ebufn_2 Z floats above the threshold with TE_B high, so every measure fails.
     - high
     - Not built yet. A three-state output is refused by the table sweep with an error, so it
       can never be written from the combinational template.
     - Not built yet: ebufn_2 tables at every corner
       (``hd:liberty:sky130_fd_sc_hd__ebufn_2/*/present`` and its hdll twin).
   * - L2
     - With a 1 ps step the TSTEP offset changes inv_1's delay by under 0.001 ps, so the planted
       fault makes no dip.
     - high
     - Not built yet. The fault will be measured first and planted on entries measured flat.
     - Not built yet (``pinor:fault:tstep-offset``).
   * - L3
     - Equal index values mean different ramps in hd and hdll, and load grids differ.
     - medium
     - Not built yet. Runs will share a 5x5 comparison grid in physical units.
     - Not built yet (``pinor:bench:twins``, ``pinor:bench:drift``).
   * - L4
     - The full-set budget left out the probe.
     - medium
     - The probe runs after the sweep from the run's store, with its own cost in its report:
       points, ngspice seconds, seconds a point and the ratio to the sweep's seconds of the same
       pin pairs. Its runs are capped by count, and a cell's runs share decks.
     - The cost section of ``reports/probe.md`` from the probe of the baseline run, and the
       ``probe`` test ``table_still_unclassed_after_the_batch_limit_is_refused_with_its_count``.
   * - L5
     - A point whose output has not crossed by the stop time was retried with the same deck.
     - medium
     - A point whose output has not crossed its last slew threshold by the stop time is run again
       with twice its window, at most three times. A crash is retried once with the same deck.
       Every retry is written in the run's report.
     - ``characterize::sweep`` tests ``late_point_doubles_its_window_and_succeeds``,
       ``late_retry_limit_is_judged_just_past_its_limit``, ``one_crash_is_retried_with_the_same_deck``
       and ``crash_is_retried_once_and_then_fails``, and the ngspice test
       ``one_point_agrees_with_a_second_deck_and_a_late_point_runs_again_alone``, which runs hd
       nand3_2 with a window too short by half.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - B1
     - 0.2 s a point holds for inv_1 at tt only.
     - high
     - Seconds a point are measured for every table and reported. The full set is not run yet,
       so its total is not measured.
     - ``reports/baseline.md``.
   * - B2
     - The kit's 7x7 grid of nand3_2 at tt misses 2.5 % or 1 ps at 18 of 36 centres.
     - high
     - The grid starts from the kit's index with slew midpoints 2 to 5 added. Every interval
       centre is simulated at every grid line of the other axis and split where it misses 2.5 %
       or 1 ps. An axis holds at most 15 points, and a table that reaches it unmet is not written.
       18 unseen points must be within 5 % or 2 ps.
     - ``characterize::refine`` tests, including a case just past the refinement bound, the
       unseen bound and the axis limit, and the worst unseen error of every table in
       ``reports/baseline.md``.
   * - B3
     - Tightened re-runs of every dip took the CI sample to 66 minutes on two cores.
     - high
     - Tightened runs are made only for dips larger than their base spread, largest first, at
       most 8 entries a table, and CI probes one fixed pin pair (hdll a21oi_4 B1 to Y at ss).
     - ``probe`` tests ``tightened_entries_go_to_the_largest_dips_in_either_order_within_their_limit``
       and ``dip_just_past_its_spread_waits_for_its_tightened_size_and_its_class_follows_d_t``, and
       the CI probe step's time that ``.ci/run`` prints.
   * - B4
     - Without ``destroy`` a 49-point a21oi_4 deck at ss peaked at 844 MB.
     - medium
     - Every template saves only the nodes it measures and destroys the plot after each point.
       Workers are held to the 2 GiB budget divided by a 150 MB deck peak.
     - ``spice::deck`` test ``templates_alter_save_only_measured_nodes_and_destroy_plots`` and the
       peak memory column of ``reports/baseline.md``.
   * - B5
     - Ramp-start variants gave no spread at a 1 ps step, so every dip went to tightened runs.
     - medium
     - The base spread also holds the entry's own step halved and doubled and reltol a decade
       either way, so an entry whose ramp starts change nothing still has a spread. The noise
       figure crosses the six ramp starts with fixed steps of 1, 5, 10 and 20 ps and the table's
       own rule, and the report counts the entries whose ramp starts changed nothing.
     - The noise-figure and base-spread sections of ``reports/probe.md``, and the ``probe`` test
       ``noise_figure_of_five_values_matches_a_hand_calculation``.

Second review
-------------

The cases below were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - what Pinor does
     - covered by
   * - R1
     - Dip classes take their spread from 20 ps variants, so a repeatable 0.2 ps dip in a
       1 ps table is called noise and never re-run at tightened accuracy.
     - Not built yet. A dip will be classed against the spread of the ramp-start variants at the
       table's own step and reltol. The coarse-step spreads are reported apart and feed only the
       noise figure. The TSTEP-offset fault will be planted in a table run at a 20 ps step.
     - ``pinor:probe:classes`` and ``pinor:fault:tstep-offset``.
   * - R2
     - The plan let a class of arcs take up to twice an accuracy bound with a measured reason.
     - Pinor widens no bound. The bounds are fixed in the code (5 % or 2 ps unseen, 2.5 % or
       1 ps refinement), the sign-off configurations set no ``wider`` key, and a table that
       misses leaves its cell out of the library.
     - ``signoff/hd.toml``, ``signoff/hdll.toml`` and ``characterize::refine::Limits``.
   * - R3
     - The rebuilt sample was compared only with a separate committed sample, never with the
       libraries that users read.
     - CI characterises the fixed sample of ``runs/ci.toml`` into ``build/lib/ci/``, and
       ``pinor subset`` cuts the same cells out of the committed ``lib/LIB/CORNER.lib`` into
       ``build/lib/committed/`` through the same writer. ``[[rebuilt]]`` compares the two, so the
       committed libraries themselves are judged, cell for cell, without a separate sample.
     - ``characterize`` test ``subset_of_a_run_equals_the_library_of_its_cells_alone`` and the
       ``[[rebuilt]]`` entries of both sign-off configurations.
   * - R4
     - The diff compares only delays and slews on the comparison grid, so a model that doubles
       leakage or lengthens setup shows no drift.
     - Not built yet. The drift section will also compare pin capacitance, leakage, internal
       energy and constraints at fixed physical ramps, and list values found in one run only.
     - ``pinor:bench:drift``.
   * - R5
     - Dips past the probe's 24 points or 8 tightened re-runs get no class, and their table is
       still written.
     - Not built yet. A table will be refused while any of its dips is unchecked or unclassed,
       and listed with the count.
     - ``pinor:probe:classes``.

Repairs after the first landing
-------------------------------

These cases were found at the review of the first landing. Each row names the test that covers its
repair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - A1
     - ngspice exits 0 after a failed ``alterparam`` or ``alter`` and measures the previous
       circuit, and a failed ``meas`` also prints ``Error:`` lines.
     - high
     - ngspice writes its log with ``-o``, so output and errors keep their order. Each edge opens
       with a marker line and reads back the ramp, its rails, the load and the side inputs, which
       the runner compares with the plan. An ``Error`` line inside a point's measurements marks that
       point, which then follows the stop-time rule. Any other ``Error`` line fails the deck,
       naming the deck and the line.
     - ``spice::measure`` tests ``error_outside_measurements_fails_the_deck`` and
       ``error_inside_measurements_marks_its_point_only``; ``characterize::sweep`` tests
       ``error_beside_valid_values_outside_a_point_fails_the_deck``,
       ``held_value_that_differs_from_the_plan_fails``, ``alter_of_a_source_that_does_not_exist_fails_the_deck``
       and ``late_point_is_run_again_alone``; ngspice tests
       ``alter_of_a_source_that_does_not_exist_fails_the_deck`` and
       ``one_point_agrees_with_a_second_deck_and_a_late_point_runs_again_alone``.
   * - A2
     - Three mutations survived every unit test: ``min`` to ``max`` in the max_capacitance pick,
       the corner tolerance raised from 1e-6 to 1.0 V, and rise and fall swapped for
       positive-unate states.
     - medium
     - Cell assembly has its own tests.
     - ``characterize`` tests ``max_capacitance_is_the_smallest_last_load_in_both_orders``,
       ``check_corner_is_judged_just_past_its_tolerance`` and
       ``two_state_pair_writes_its_largest_arc_first_then_each_state``, and ``characterize::sweep``
       test ``positive_arc_maps_first_edge_to_rise``. Each of the three mutations makes one of them
       fail.
   * - A3
     - Pin capacitance was measured in the first side state only, and its charge was taken
       without its sign.
     - medium
     - Capacitance is measured in every sensitising side state, and the largest rise and the
       largest fall are written apart. A rising input must draw charge and a falling one return it.
     - ``characterize`` tests ``capacitance_of_a_pin_is_its_largest_state_rise_and_fall_apart`` and
       ``input_capacitance_is_the_largest_over_states``; ``characterize::sweep`` tests
       ``capacitance_charge_must_have_the_sign_of_its_edge``,
       ``capacitance_settling_is_judged_just_past_its_limit`` and
       ``largest_capacitance_takes_rise_and_fall_apart_in_both_orders``.
   * - A4
     - index_1 was taken as the input transition whatever the template's ``variable_1`` said.
     - low
     - The template's variables are read. A table in the other order is stored with its axes
       swapped, and a delay or transition table with any other variable is refused.
     - ``kit::header`` tests ``read_table_transposes_a_load_first_template``,
       ``read_table_keeps_a_transition_first_template`` and ``read_table_refuses_bad_templates``.
   * - A5
     - ``scripts/signoff_figures.py`` judged an arc without ``when`` against the nearest ngspice
       value, not the slowest state.
     - low
     - An arc without ``when`` is judged against the largest of its ngspice values.
     - ``scripts/test_signoff_figures.py`` (95 ps against 90 and 104 ps gives 9 ps).
   * - A6
     - The pending list held ``omitted:*``, which names nothing, and the gate check in
       ``.ci/run`` was an untested pattern.
     - medium
     - ``omitted:*`` is gone. ``scripts/pending_gates.py`` holds a fixed list of gate keys, and a
       row on one may only say that its part is not built yet, without a figure.
     - ``scripts/test_pending_gates.py``.
   * - A7
     - The README quoted figures of the twin-netlist choice and of the first baseline run that no
       stored report held.
     - low
     - The figures are dropped. ``reports/baseline.md`` names the run and the commit that wrote
       the committed libraries.
     - ``reports/baseline.md``.
   * - A8
     - The test cases used a made-up kit named ``demo``.
     - low
     - It is named ``nokit``.
     - ``tests/cases/kit/``.
   * - A9
     - A three-state or sequential cell in a run stopped the whole run.
     - medium
     - Such a cell is left out with its reason in the ``.omitted`` file and the report, and the
       other cells are written.
     - ``characterize`` test ``cells_without_a_deck_are_left_out_and_the_others_written``.
   * - A10
     - A run in which a table failed still wrote the libraries of the other cells.
     - medium
     - A run writes its libraries and its report only when every table was simulated.
     - ``characterize`` test ``failed_table_leaves_the_library_folder_as_it_was``.
   * - A11
     - Output pins had no ``max_transition``.
     - medium
     - An output's ``max_transition`` is the largest transition in its written tables.
     - ``characterize`` tests ``output_max_transition_is_the_largest_written_transition_in_both_orders`` and
       ``capacitance_of_a_pin_is_its_largest_state_rise_and_fall_apart``.
   * - A12
     - The CI sample was the whole committed set, which cannot hold once more cells and corners
       land, and the twin-netlist fault build characterised a whole cell.
     - high
     - ``runs/ci.toml`` lists a fixed sample of whole cells with one in every written library and
       corner (hd nand3_2 at tt, hd buf_1 at ss, hd mux2i_1 at ff, hdll a21oi_4 at ss, hdll inv_1
       at tt and hdll nand2_1 at ff),
       ``make test`` cuts the same cells out of ``lib/``, and the fault build characterises hdll
       a21oi_4 A1 to Y alone. ``.ci/run`` prints the time of each step.
     - ``characterize::run`` test ``ci_sample_is_a_part_of_the_baseline_with_its_settings``, the
       ``[[rebuilt]]`` entries and the twin-netlist ``[[fault]]``.

Review of the step rule, the deck per cell and the CI sample
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - D1
     - "Any Error line fails the deck" also fails on a late point, whose failed ``meas`` prints
       ``Error:`` lines, so a large first grid would fail whole and never reach the stop-time
       retry.
     - high
     - As A1: a marker line opens each point and its measurements, and only an ``Error`` outside
       a point's measurements fails the deck.
     - As A1.
   * - D2
     - At a 1 ps step a ramp start of 1.00 to 1.10 times the step moves nothing at the printed
       digits, so the TSTEP-offset fault would make no dip.
     - high
     - Not built yet. The patch will run one point at a 20 ps time and maximum step with the ramp
       start at 1.01 times the step, measured again before the entry is written.
     - Not built yet (``pinor:fault:tstep-offset``).
   * - D3
     - The probe's base no longer matched the tables, whose maximum step depends on neighbours,
       and adaptive steps make small dips in flat regions.
     - high
     - Every point records its settings (time step, maximum step of each edge, reltol, ramp
       start, stop time and whether it was a re-run), and the run store keeps them in
       ``points.csv`` with what ngspice read back (see T4 below). The probe replays exactly
       those, and its base spread is taken around each entry's own settings: five more ramp
       starts, its step halved and doubled, and reltol a decade either way. Counts are batches of
       24 points a table, at most 10, and a table with a load-axis dip left unclassed is refused.
     - ``characterize::sweep`` test ``settings_of_each_point_are_read_back_and_kept``, and ``probe``
       tests ``fake_run_replays_its_corner_entries_and_runs_each_variant_at_its_own_settings``,
       ``flat_slew_run_with_step_sequence_dips_is_classed_noise_and_written`` and
       ``base_spread_and_tightened_run_agree_with_a_second_deck``.
   * - D4
     - Templates numbered by first use are renumbered in a file holding fewer cells, so a subset
       made by copying text fails ``[[rebuilt]]``.
     - high
     - Templates are named from their size and a hash of their index values, and
       ``pinor subset`` parses the committed file and writes the chosen cells through the same
       writer.
     - ``liberty::writer`` tests ``template_name_ignores_other_cells`` and
       ``template_name_collision_fails``; ``liberty::reader`` test
       ``subset_matches_library_of_its_cells``.
   * - D5
     - The CI budget was set on 8 cores and on 2 at once, which a workload that is nearly all
       parallel cannot meet together.
     - high
     - CI is budgeted on 2 cores item by item. The sample is one corner a cell, the fault build
       characterises one table, and ``.ci/run`` prints each step's time. Decks hold one cell a
       round and change it with ``alter``, the maximum step follows the output time with pilot
       points for the first grid, and the report gives seconds a point, the ratio to the floor,
       re-runs and peak memory.
     - ``.ci/run``'s printed step times, a CI run on two cores (``taskset -c 0,1``), ``tests/ngspice.rs``
       test ``step_rule_agrees_with_a_tenth_of_a_picosecond_reference`` and ``characterize::step``
       tests ``maxstep_is_a_fortieth_of_the_output_time_up_to_its_cap`` and
       ``rerun_rule_is_judged_just_inside_and_just_past_30_steps``.

Repairs after the third review
------------------------------

These cases were found when the landed decks, the capacitance deck and the tests were read and
run. Each row names the test that covers its repair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - T1
     - On a clean PATH the stand-in for ngspice ran faster than the transient seconds it printed,
       so the points' seconds of a deck exceeded the deck's and a unit test failed.
     - high
     - A point's seconds are its transient seconds and an equal share of the rest of the deck.
       When ngspice's count passes the deck's wall time, the transient seconds are scaled down to
       it. The stand-in's transient seconds are set by the test, and ``.ci/run`` starts from the
       system folders on PATH.
     - ``characterize::sweep`` tests ``points_seconds_add_up_to_the_deck_whatever_ngspice_counts``
       and ``seconds_split_is_judged_on_both_sides_of_the_wall_time``.
   * - T2
     - A test asserted that the model load took more than 1 s.
     - high
     - The load deck fails on any ``Error`` line and prints every output's operating point. Each
       output that its function decides with every input low must lie within 1 % of the supply of
       that rail (F2).
     - ngspice test ``model_load_deck_runs_in_ngspice`` and ``characterize::sweep`` test
       ``model_load_deck_runs_an_operating_point_alone``.
   * - T3
     - The input charge ran from 0 to a settled end, so rise and fall capacitance were one number.
     - high
     - The charge is integrated over the input ramp alone, at the middle ramp of the kit's grid.
     - ngspice test ``pin_capacitance_agrees_with_a_second_deck`` (hd mux2i_1 S, each edge within
       1 % of a deck at 0.1 ps and reltol 1e-7) and ``characterize::sweep`` test
       ``capacitance_point_integrates_each_edge_over_its_own_ramp``, which reads both charge windows
       from the deck that the code writes. ``committed_select_capacitance_differs_by_edge`` judges
       the committed library only.
   * - T4
     - Step, reltol, start, stop, maximum step and the re-run flag were echoed from the deck's own
       placeholders, so their comparison with the plan could not fail.
     - medium
     - The ramp's start comes from the source, the stop time, the largest step and the count of
       time points from each transient's time vector, and reltol from ngspice's ``option`` print.
       The time step and the re-run flag are planned only.
     - ``characterize::sweep`` tests ``transient_with_a_larger_step_than_planned_fails_the_deck``
       and ``deck_that_ran_with_another_reltol_or_none_fails``; ``spice::measure`` test
       ``reltol_is_read_from_the_options_once``; ngspice test
       ``deck_whose_transients_take_ten_times_the_planned_step_fails``.
   * - T5
     - One assertion of ``late_point_is_run_again_alone`` was always true, the pending check read
       ".5 %", "1e3 points" and "2ms" as text, and ``pointwise_max`` was called by its own tests
       alone.
     - low
     - The test asserts the retried point's load, the pending check counts those forms as figures,
       and ``pointwise_max`` is removed.
     - ``characterize::sweep`` test ``late_point_is_run_again_alone`` and
       ``scripts/test_pending_gates.py``.

Repairs after the fourth review
-------------------------------

These cases were found when the checks around the sweep were read and planted mutations were run
against the tests. Each row names the test that covers its repair, and each test failed before
its repair.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - F1
     - hdll a21oi_4 at ff was left out. B1->Y rise_transition with A1 high and A2 low at 0.5 fF
       bends between ramps of 0.1225 and 0.1624 ns, and the ramp axis reached its limit of 15
       points with the centre 0.142454 ns missing by 3.01 % (1.918 ps) against 2.5 % or 1 ps.
     - medium
     - The axis limit is 17 points, the count that this table needs, and no bound is eased. An
       axis with room for fewer midpoints than it missed splits the intervals of largest error
       first. The largest-first split alone did not bring the table in, because its ramp axis was
       full.
     - ``refine`` tests
       ``a_full_axis_takes_the_interval_of_largest_error_first_in_both_orders``,
       ``an_axis_with_room_for_every_miss_splits_them_all`` and
       ``axis_limit_is_judged_just_past_its_limit``, the baseline run, and signoff on
       ``lib/hdll/ff.lib``.
   * - F2
     - With VPWR and VGND swapped, the hd nand3_2 load deck printed Y between the rails and passed,
       because a CMOS output always lies between its rails.
     - high
     - The load deck prints every output. Each output that its function decides with every input
       low must lie within 1 % of the supply of that rail, and the deck fails when no output is
       decided.
     - ``characterize::sweep`` tests
       ``load_deck_output_is_judged_just_past_the_share_of_its_own_rail``,
       ``load_deck_without_a_decided_output_or_with_a_garbled_one_fails`` and
       ``output_level_takes_a_flip_flop_state_from_its_clear_or_its_preset``, and ngspice test
       ``load_deck_of_a_cell_with_its_supply_pins_swapped_fails``.
   * - F3
     - A kit ``when`` that does not parse, a kit table that fails its check or a kit file removed
       during the run stopped the falling-entries section after the sweep, and the run ended with
       only ``points.csv``.
     - high
     - The libraries, their left-out lists and the report are written first, and the falls are
       built after. A section that cannot be built puts its error under its heading in the report
       and fails the run.
     - ``characterize::write`` tests ``garbled_kit_when_leaves_the_libraries_written_and_fails``
       and ``unreadable_kit_file_fails_both_sections_after_the_libraries_are_written``.
   * - F4
     - An error of the three-state section, such as an unreadable kit file, lost the run in the
       same way. Moving the section after the writing would let a swapped disable pair into the
       library folder.
     - high
     - The three-state section still runs before the libraries are written, so a swapped pair
       keeps every library unwritten. Its own error goes under its heading, and the run fails
       after the libraries are written with their disable order unjudged.
     - ``characterize::write`` tests
       ``unreadable_kit_file_fails_both_sections_after_the_libraries_are_written`` and
       ``swapped_disable_pair_writes_no_library_and_a_right_way_pair_does``.
   * - F5
     - A second ``.temp 27`` line after the corner's in the table template ran an ss deck at 27 C,
       and every check passed. A wrong supply went unseen as well.
     - high
     - Every deck, the load deck included, reads the temperature from ngspice's ``option`` print
       and the supply from its source, and compares both with the corner within 1e-5.
     - ``characterize::sweep`` tests ``every_deck_kind_fails_at_another_temperature_or_supply``,
       ``temperature_and_supply_are_judged_just_past_their_read_back_limit`` and
       ``deck_with_a_second_temp_line_or_no_supply_line_fails``, ``spice::measure`` tests
       ``temperature_is_read_from_the_options_once`` and ``supply_is_read_from_its_own_line_once``,
       and ngspice test ``deck_with_a_second_temp_line_fails_in_ngspice``.
   * - F6
     - A gate row of the pending list that quoted "3x over", "6dB short", "4GB a run", "12MB",
       "5min a cell" or "2h a run" passed, because its unit was not in the check's list.
     - medium
     - The pending check counts any number that starts a word, with any letters glued on, as a
       figure. A number joined to a name by a letter, digit, underscore or dot stays part of the
       name, as in a21oi_4, x1e3 and ss_n40C_1v44.
     - ``scripts/test_pending_gates.py``.
   * - F7
     - Putting the falling edge's charge window back to start at 0 passed every unit test. The
       only test that would notice read the committed library, not the code.
     - medium
     - A unit test reads both charge windows from the deck that the code writes.
     - ``characterize::sweep`` test ``capacitance_point_integrates_each_edge_over_its_own_ramp``.
   * - F8
     - ``make map`` and the README's mapping section covered tt and ss only, with no reason given.
     - low
     - The ff libraries of both kits are mapped and timed too.
     - mapping test ``committed_libraries_map`` and ``make map`` in CI.
   * - F9
     - The README said that a deck echoes what it reads back with the point's settings, which no
       deck has done since the settings are read from ngspice.
     - low
     - The README's Decks section says what each deck reads back and what is planned only.
     - Not a test. The section was rewritten against the templates and the judging code.
   * - F10
     - Equal Pinor values at a kit fall could be reported as a fall, with ``<`` changed to ``<=``,
       and every test still passed.
     - medium
     - No product change. A test covers equal values, values 1e-9 apart in both orders and a
       whole section row.
     - ``bench::falls`` test ``pinor_values_at_a_kit_fall_hold_equal_only_when_equal``.
   * - F11
     - The kit groups of pin pairs that Pinor did not write could be listed, with the pin-pair
       filter made always true, and every test still passed.
     - medium
     - No product change. A test writes a subset of the pin pairs and expects the kit's other
       groups left out.
     - ``bench::falls`` test ``kit_groups_of_pin_pairs_pinor_did_not_write_are_left_out``.
   * - F12
     - The stop-time read-back could go uncompared with the plan and every test still passed, and
       the ramp, ramp start and rail read-backs had no failing case of their own.
     - medium
     - The stand-in ngspice gains a mode for each of the ramp, the ramp start, each rail and the
       stop time, each with a test that the deck fails naming the value.
     - ``characterize::sweep`` tests ``ramp_read_back_that_differs_from_the_plan_fails_the_deck``,
       ``ramp_start_read_back_that_differs_from_the_plan_fails_the_deck``,
       ``ramp_rail_read_back_that_differs_from_the_plan_fails_the_deck`` and
       ``stop_time_read_back_that_differs_from_the_plan_fails_the_deck``.
   * - F13
     - Rows B4, L5 and A11 named their covering tests by names that no longer exist, and nothing
       checked them.
     - low
     - The names are mended, and a test checks every test name of each covered-by cell against
       the tests of the tree. It fails on a table that it cannot parse.
     - ``design_review_names_only_tests_that_exist``, ``name_that_is_no_test_fails``,
       ``row_missing_its_covered_by_cell_fails``, ``garbled_tables_fail`` and
       ``tests_are_found_after_other_attributes_only``.

Review of the probe and fault plan
----------------------------------

These cases were found when the probe and fault issues were read with the design before they were
filed. Each row names the test or run that covers what Pinor does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix in Pinor
     - covered by
   * - R13
     - A base spread of variants at least as accurate as the table made the TSTEP-offset dip
       vanish when tightened and come out as accuracy, never noise.
     - high
     - The base spread is taken around each entry's own settings, so a coarse entry carries its
       own wide spread, and the classes use d, s and one tightened run d_t. The TSTEP-offset
       fault itself is not planted yet (``pinor:fault:tstep-offset``).
     - ``probe`` tests ``each_variant_changes_one_setting_around_the_point_own``,
       ``dip_no_larger_than_its_spread_is_noise_and_just_past_it_needs_a_tightened_run`` and
       ``tightened_size_past_the_spread_is_real_and_at_it_is_accuracy``.
   * - R14
     - A kit fall that Pinor's runs do not show would have refused Pinor's hdll ss nand3_2 table
       as an entry that does not reproduce.
     - medium
     - A kit fall is run on Pinor's netlist at the table's settings and tightened. When neither
       falls it is reported as absent from Pinor's runs, and a kit fall never refuses a table.
     - ``probe`` test ``kit_fall_absent_from_both_of_pinor_runs_is_reported_so_and_one_that_falls_is_classed``,
       and the kit-fall section of ``reports/probe.md``.
   * - R15
     - An exact read-back of the largest step fails every coarse variant in a short window.
     - medium
     - The largest step of a probe point is held to at most its plan, and a step below it passes.
     - ``probe`` test ``probe_point_that_prints_no_value_fails_and_a_largest_step_is_judged_just_past_its_plan``.

Design review findings
======================

This table holds every finding of the design review of the Pinor plan and every case of the
second review, with what Pinor does about it and the test or run that covers it. A finding whose
part is not built yet says so and names the part and its row in ``signoff/pending``.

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
     - Not built yet. The noise probe will write noise and real dips into the table and refuse
       a table only for an entry that does not reproduce or a dip of class accuracy.
     - Not built yet: a probe test on a flat slew run (``pinor:probe:classes``).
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
     - Not built yet. The probe will have its own budget line and capped points.
     - Not built yet (``pinor:probe:spread``).
   * - L5
     - A point whose output has not crossed by the stop time was retried with the same deck.
     - medium
     - A point whose output has not crossed its last slew threshold by the stop time is run again
       with twice its window, at most three times. A crash is retried once with the same deck.
       Every retry is written in the run's report.
     - ``characterize::sweep`` tests ``late_point_doubles_its_window_and_succeeds``,
       ``late_retry_limit_is_judged_just_past_its_limit``, ``one_crash_is_retried_with_the_same_deck``
       and ``crash_is_retried_once_and_then_fails``, and the ngspice test
       ``one_point_agrees_with_a_second_deck_and_survives_a_short_window``, which runs hd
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
     - Not built yet (probe).
     - Not built yet (``pinor:probe:classes``).
   * - B4
     - Without ``destroy`` a 49-point a21oi_4 deck at ss peaked at 844 MB.
     - medium
     - Every template saves only the nodes it measures and destroys the plot after each point.
       Workers are held to the 2 GiB budget divided by a 150 MB deck peak.
     - ``spice::deck`` test ``templates_save_only_measured_nodes_and_destroy_plots`` and the
       peak memory column of ``reports/baseline.md``.
   * - B5
     - Ramp-start variants gave no spread at a 1 ps step, so every dip went to tightened runs.
     - medium
     - Not built yet (probe).
     - Not built yet (``pinor:probe:noise-figure``).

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
     - The CI sample is every cell of the committed libraries, so ``[[rebuilt]]`` compares
       ``build/lib/ci/LIB/tt.lib`` with the committed ``lib/LIB/tt.lib`` itself. No separate
       sample is committed. Once the committed libraries hold more than the CI sample, the
       comparison must take the sample's cells from the committed file.
     - The ``[[rebuilt]]`` entries of both sign-off configurations.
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

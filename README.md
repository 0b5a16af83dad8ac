# Pinor

Pinor characterises sky130_fd_sc_hd and sky130_fd_sc_hdll standard cells in ngspice and writes
Liberty that OpenSTA and Yosys read. Every table value comes from Pinor's own ngspice runs. The
kits' shipped Liberty files are read for their headers, index grids, pins and functions, and as a
reference for the sign-off comparison, and are never copied.

## Set-up

You need the machine's tools on `PATH` (`cargo`, `ngspice`, `sta`, `yosys`, `signoff`, GNU `time`)
and `PDK_ROOT` pointing at the process kits. Two commands cover the work:

| command | what it does |
|---|---|
| `make lib` | characterises the built-in run into `lib/LIB/CORNER.lib`, probes every written table with `pinor probe baseline`, and copies the two reports to `reports/baseline.md` and `reports/probe.md` |
| `make test` | what CI runs: the unit tests, the CI sample (`runs/ci.toml`) characterised again into `build/lib/ci/` with its hdll a21oi_4 B1 to Y tables at ss probed, the same cells cut out of the committed libraries into `build/lib/committed/`, and the mapping check of the tt, ff and ss libraries of both kits |

`.ci/run` calls `make test`, then runs `signoff run` on both configurations and judges the pending list with
`scripts/pending_gates.py`. It prints the wall seconds of each step. After a `signoff run` of both
configurations, `make signoff-report` writes their figures (verdict, and for each corner the kit median
error, the count of arcs items and the worst arcs error) to `reports/signoff.md`, naming the signoff
version and the commit of the tree it ran in.

A change that moves any written figure of a sample cell by more than 1 % or 0.5 ps fails signoff's
`[[rebuilt]]` check in CI until the committed libraries are written again. To refresh them, run `make lib`
and commit `lib/` with `reports/baseline.md`, whose first lines name the run and the commit that wrote them.

## Sign-off

`signoff` is the project's sign-off tool and must be installed. Only a `SIGNOFF PASS` verdict is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

| configuration | judges |
|---|---|
| `signoff/hd.toml` | `lib/hd/tt.lib`, `lib/hd/ff.lib` and `lib/hd/ss.lib` against fresh ngspice runs and the kit's tables of each corner; `[[rebuilt]]` compares `build/lib/ci/hd/CORNER.lib` with `build/lib/committed/hd/CORNER.lib` at each corner |
| `signoff/hdll.toml` | the same for `lib/hdll/`, and the twin-netlist fault |

| corner | model section | VDD (V) | temperature (C) | kit Liberty read for header, grid and reference |
|---|---|---|---|---|
| tt | tt | 1.80 | 25 | `tt_025C_1v80` |
| ff | ff | 1.95 | 100 | `ff_100C_1v95` |
| ss | ss | 1.44 | -40 | `ss_n40C_1v44` |

The limits files `signoff/hd.limits.toml` and `signoff/hdll.limits.toml` are locked and never edited
here. dfrtp_1's setup, hold, recovery, removal and minimum pulse width are not characterised yet and
stand in `signoff/pending`, with the cells that a corner left out for a miss. A row there on an accuracy gate (kit median, arcs, unseen points,
reproduced dips, the wire and path benches) may only say that its part is not built yet. A row that
quotes a figure for such a gate fails CI. A cell left out for a miss stands under its own presence key
(`hd:liberty:CELL/CORNER/present`) with its measured error.

## Runs

A run is a TOML file under `runs/`. The baseline run is built into the program, so
`pinor characterize` with no file characterises it.

| key | meaning |
|---|---|
| `name` | names the work folder `build/runs/NAME` and the run in the written Liberty's comment |
| `libraries` | `hd`, `hdll` |
| `corners` | `tt`, `ff`, `ss` (model section, supply and temperature of the kit's own corner) |
| `cells` | short cell names, such as `nand3_2`, characterised in every library and corner of the run |
| `[[cell]]` | in place of the three keys above, a list of cells each with its `library`, `corner` and `name`, and optionally `arcs` (such as `["A1->Y"]`) to characterise those pin pairs alone |
| `netlist` | `plain`, the kit's SPICE for hd and its CDL for hdll. These netlists hold no layout parasitics, so the written delays, slews and pin capacitances are smaller than those of the drawn cells, and a design timed with them is optimistic. Libraries from extracted netlists are not built yet. |
| `models` | the model library, loaded once a deck with `.lib FILE SECTION` |
| `options` | the time step (`step_ps`), `reltol`, the divisor of the expected output time (`output_steps`), the largest maximum step (`maxstep_cap_ps`), the pilot points' maximum step (`pilot_maxstep_ps`) and the count of maximum steps below which a point runs again (`rerun_below_steps`) |

`runs/ci.toml` is the CI sample: whole cells, one for each kind of arc that the libraries hold, each in
one library and corner, with a cell in every written library and corner. It holds hd nand3_2 at tt,
hd ebufn_2 at tt, hd dfrtp_1 at tt, hd buf_1 at ss, hd mux2i_1 at ff, hdll a21oi_4 at ss, hdll inv_1
at tt and hdll nand2_1 at ff. `pinor subset --run runs/ci.toml --from lib --to build/lib/committed` cuts the same cells out of the
committed libraries, and `pinor subset LIB --cells NAME,... -o FILE` does it for one file. A subset is
written through the same writer, so it equals the file written from those cells alone. Lookup-table
templates are named from their size and a hash of their index values for the same reason.

A run writes its libraries, the list of cells it left out (`build/lib/LIB/CORNER.omitted`) and its
report only when every table was simulated. When a table fails, nothing is written to the library
folder and the report goes to `build/runs/NAME/report.failed.md`.

The report gives each pin pair's figures and the same figures by library and corner, and a section
on falling entries, which the user guide (`doc/user_guide.md`, Falling entries) describes. Every
point goes to the run's store in `build/runs/NAME/` with the settings it ran with (user guide, The
run store), and `pinor probe NAME` replays the dips and corners of the run's tables from there and
classes each dip (user guide, Noise probe).

### Results

`reports/baseline.md` holds the baseline run from commit 2fa7528: 69798 points in 8252 ngspice
seconds and 1998 s of wall time on 6 workers, with libraries byte-identical to those of the run from
commit 0424f63. `reports/probe.md` holds `pinor probe baseline` from commit ee97617, which took 12.1
minutes of wall time on 8 cores (4539 ngspice seconds for 12933 points, 0.55 times the sweep's
seconds for the same pin pairs).

| figure | value |
|---|---|
| tables probed | 1026 delay and slew tables of 126 pin pairs, every written table of the six libraries |
| entries replayed | 4114, every one equal to its table's value to the printed digits |
| load-axis dips | 16, all real: hd and hdll a21oi_4 B1 to Y fall_transition at ss with A1 high and A2 low, in that state's group and in the group without `when` (d 0.63 to 6.38 ps, s at most 0.180 ps, d_t within 0.034 ps of d) |
| kit falls | hdll ss nand3_2 A to Y rise_transition (B&C) at 5 ns, 0.5 to 1.388 fF: absent from Pinor's runs, which rise from 524.12 to 558.91 ps at the table's settings and tightened |
| refused tables | none |
| noise figure over every chosen table | median relative spread over six ramp starts: 0.0000 % at the table's own rule and at 1 ps, 0.0027 % at 5 ps, 0.0060 % at 10 ps and 0.0219 % at 20 ps (ebufn_2's rows are 0 by construction, see the user guide, Noise figure), against the reference's 0.5 % |

The CI sample's probe of hdll a21oi_4 B1 to Y at ss finds 6 of those dips, all real, and took 60 s
of the 1343 s that `.ci/run` took for commit bd829a8 on two cores.

The report's section on three-state disable arcs compares each written `three_state_disable` group
with the kit's at one point, to catch a cell_rise and cell_fall written the wrong way round (see
Three-state outputs below). It is built before anything is written, and a run in which a pair lies
the wrong way round writes no library. When the section itself cannot be built, the libraries are
written with their disable order unjudged, the report says why, and the run fails.

## Method

The kit reader takes the units, the thresholds, `slew_derate_from_library` and the operating
conditions from the kit's Liberty header, and the pins, functions, area, pg_pins and index grids
from each cell. A table's axes are taken from its template's `variable_1` and `variable_2`, in either
order, and a delay or transition table with any variable other than `input_net_transition` and
`total_output_net_capacitance` is refused. The hdll CDL is converted for ngspice by keeping every device parameter that the
sky130 models read and dropping only the layout keys topography, area and perim.

For every input and output, the side-input states in which the output follows the input are found
by the Boolean difference of the output's function. Each state is simulated as its own table. A pin
pair with more than one state is written as one arc for each state, with `when`, `sdf_cond` and the
sense of that state, and an arc without `when` that holds, entry by entry, the largest delay and slew
of its states. A table of an output edge holds both input edges that give it, so for the select pin
of mux2i_1, which is positive-unate with A0 high and A1 low and negative-unate with A0 low and A1
high, the arc without `when` is `non_unate` and each of its entries is the largest over both states
and both input edges that give that output edge.

A cell that Pinor has no deck for yet, a sequential cell, is left out of the library with its reason
in the `.omitted` file and the run's report, and the other cells are written. Three-state outputs
have their own arcs, described under Three-state outputs.

The input is a straight ramp. For an index value T the ramp crosses the lower and upper slew
thresholds `slew_derate_from_library` x T apart, so the full ramp lasts 1.67 T in hd (derate 1.0)
and 1.25 T in hdll (derate 0.75). Delay runs from the input's 50 % crossing to the output's. A
written slew is the output's 20 % to 80 % time divided by the derate. Each point is simulated as two
transients, one for the rising and one for the falling input edge, each from its own DC operating
point. Both edges in one transient would need the first edge's output to settle within 1 % of its rail
before the second edge starts. Separate transients avoid that wait and start every edge from DC, as
signoff's arcs check does.

### Decks

One deck holds every point of one cell for one round of the sweep, over all its pin pairs and side
states, so that the models load once a cell and round (9 to 11 s a process). A round ends with its
last deck, so each worker takes the dearest deck left, costed at its pin pairs' mean seconds a point
so far (0.1 s a point before any, 1 s for a flip-flop, scaled by corner). The order changes no
result. Every input pin has its
own PWL source and every output its own load. Between transients the deck changes the sources and the
load with `alter`, giving the driven input its ramp and every other input a flat level of its side
state. ngspice exits 0 after a failed `alter` and simulates the circuit it had, so the deck reads back
from ngspice what each transient holds and ran with, and the runner fails the deck on any difference
from the plan. After the `alter` lines of each edge the deck reads the driven input's ramp start, its
ramp and both its rails, the load, and the first and last level of every side input. A three-state
output's fixture is read back as well, with the levels and release time of its switch, the levels and
start of its source, and its pull resistor and pull level. A flip-flop point reads back every time and
level of every input's waveform in place of the ramp and the side levels, and its load. After each
transient the deck reads the stop time, the largest step and the count of time points from the time
vector. Once a deck, after its last analysis, ngspice's `option` command prints the reltol and the
temperature, and the deck prints the DC value of its supply source. The load deck reads back the same
reltol, temperature and supply and prints every output's operating point. Each output whose function
gives it a level with every input low must lie within 1 % of the supply of that rail, and at least one
output must. The measurement thresholds, the times at which a measurement reads the output, the charge
windows, the time step, the fixture's switch model and the load deck's input levels are written into
the deck and are not read back, so you know them from the plan alone.

ngspice writes its output and its errors to one log (`-o`), in order. Each edge of a point opens with
a marker line, and a second marker opens its measurements. An `Error` line inside a point's
measurements marks that point only, and an `Error` line anywhere else fails the whole deck, naming
the deck and the line. Each point also prints ngspice's running total of transient seconds.

What each transient ran with is read back from ngspice where it can be, and a deck that differs from
its plan fails.

| setting | how it is known |
|---|---|
| ramp start, ramp, rails, side levels, load | read from the sources after their `alter` lines, within 1e-5 of the plan |
| stop time | the last point of the transient's time vector, within 1e-5 of the plan |
| maximum step | the largest step between points of the time vector, which must not pass the plan by more than 1e-5 |
| count of time points | the length of the time vector, kept in `points.csv` |
| reltol | printed once a deck by ngspice's `option` command after the last transient, within 1e-5 of the run's |
| temperature | printed in kelvin once a deck by the same `option` command, within 1e-5 of the corner's |
| supply | the DC value of the supply source, printed once a deck, within 1e-5 of the corner's |
| time step | planned only (the `tran` line's first field) |
| re-run flag | planned only; it is Pinor's own record, not a simulator setting |

A point's seconds are its own transient seconds as ngspice counts them and an equal share of the rest of
its deck's wall time (model load, set-up and measurement). ngspice counts processor seconds, so its
total can exceed the deck's wall time; the transient seconds are then scaled down to the wall time and
nothing is shared, so the points' seconds of a deck always add up to the deck's.

### Time step

The time step is 1 ps and reltol is 1e-6. The maximum step of each transient is the output's expected
threshold-to-threshold time divided by 40, and never more than 20 ps. A pin pair with nothing simulated
yet starts with pilot points at a 1 ps maximum step, at the shortest and the longest ramp of each load,
and the rest of its first grid takes its expected times from them. Every later point takes them from
the points already simulated around it: on each load with simulated ramps on both sides of the point
the times are interpolated along the ramp, and then between the nearest such loads. A point whose
measured output time is shorter than 30 of its maximum steps runs again once with a fortieth of its
own output time, and the report counts these re-runs.

The rule was measured against a separately written deck at a 0.1 ps step and maximum step, at the
shortest ramp with the smallest load and at the longest ramp with the smallest and the largest load
of the kit's grid, both edges. Every value must agree within 0.2 % or 0.1 ps, whichever is larger.

| test in `tests/ngspice.rs` | pin pairs | worst share of the bound |
|---|---|---|
| `step_rule_agrees_with_a_tenth_of_a_picosecond_reference` | hd nand3_2 A to Y and hd buf_1 A to X at tt, buf_1 being a two-stage cell with a fast internal node that the output time does not see | 0.083 |
| `step_rule_agrees_with_a_tenth_of_a_picosecond_reference_at_ss` | hdll nand3_2 A to Y at ss (5 ns ramps, 0.229 pF) | 0.189 |
| `step_rule_agrees_with_a_tenth_of_a_picosecond_reference_at_ss_on_the_slowest_output` | hd a21oi_4 B1 to Y at ss with A1 and A2 low (5 ns ramps, 0.210 pF, a 5.2 ns delay) | 0.253 |

Every point records the settings it ran with (time step, maximum step of each edge, reltol, ramp
start, stop time, whether it was a re-run, and the largest step and time-point count that ngspice took
in each edge), and the run store keeps them in `build/runs/NAME/points.csv` beside each point's values.

### Stop time and retries

The stop time of each point is the input ramp plus 1.2 times the output's delay and 0.6 of its
threshold-to-threshold time at the nearest point already simulated, scaled up by the load ratio. A
pilot point takes a generous first estimate. A point whose output has not crossed its last slew
threshold by the stop time is run again with twice the window, at most three times. Late points and
re-runs go into a follow-up deck of the same cell and round. A crash is retried once with the same
deck. Every retry is written in the run's report. A point that fails after its retries stops its
table with an error that names the cell, arc, state and point, and no value is ever filled in.

### Grid and unseen points

The grid of a pin pair starts from the kit's index with the midpoints of slew intervals 2 to 5
added. The centre of every interval in each axis is then simulated at every grid line of the other
axis, and an interval whose centre misses bilinear interpolation by more than 2.5 % or 1 ps,
whichever is larger, is split. An axis holds at most 17 points. When an axis has room for fewer
midpoints than it missed, the intervals of largest error are split first, as many as fit, and a grid
whose full axis still misses leaves its cell out. The limit is a count that bounds the cost of a table
that cannot converge, not an accuracy bound. It was 15 points until hdll a21oi_4 at ff needed 17 on
the ramp axis of B1 to Y, whose rise_transition with A1 high and A2 low at 0.5 fF bends between ramps
of 0.1225 and 0.1624 ns. At 15 points that table missed by 3.01 % (1.918 ps) with its ramp axis full,
so splitting by error alone could not bring it in. In the baseline run from commit 0424f63 it took
1953 points on a 17x13 grid against 1593 points when it was refused, and the hdll ff run took 11154
points against 10794 with the same ngspice seconds within their run-to-run spread (1314 against
1331). Every other table of that run has the grid it had with the old limit. Finally a fixed list of 18 points,
at one third and two thirds into the first, middle and last intervals of the kit's grid, is compared
with interpolation on the final grid. Every table of a written cell is within 5 % or 2 ps there. A
cell with a table that misses is left out of the written library, listed in `CORNER.omitted` beside
that library (`lib/hdll/ff.omitted` holds hdll dfrtp_1) and in the run's report with its measured error.

Pin capacitance is the charge that the input source delivers over its own ramp, from the ramp's start
to its end, divided by the swing, for the rising and the falling edge apart, in every side state in
which the output follows the input. The ramp is the middle point of the kit's slew axis for the pin
pair (0.1225 ns on the tt and ff axes of both kits, a 204 ps full ramp in hd and 153 ps in hdll, and
0.2236 ns on their ss axes), and the output carries the first load of the axis. The Miller charge that flows while the input moves
counts, and the charge that flows after the ramp's end does not, so rise and fall differ. A window
that ran on until the output settled would give both edges the same charge, because it spans the
same two DC states. The transient still runs on to four times the table window, and the output must
have settled within 1 % of its rail at its end. The largest rise and the largest fall over the states
are written apart. A rising input must draw charge from its source and a falling one return it, and a
charge of the wrong sign fails the table. On hd mux2i_1 S at tt with A0 low and A1 high this gives
4.030 fF rise and 3.795 fF fall, against 4.030 and 3.795 fF from a second deck at a 0.1 ps step and
reltol 1e-7 (test `pin_capacitance_agrees_with_a_second_deck`).

An output's `max_capacitance` is the smallest of its pin pairs' largest loads, and its `max_transition`
the largest transition in its written tables, as the kits have them. An input's `max_transition` is
the longest ramp of its grids.

### Three-state outputs

An output with a `three_state` expression (ebufn_2: Z = A while TE_B is low, high impedance while TE_B
is high) gets three kinds of arc. The function's inputs get combinational arcs in every state that
turns the driver on, and each input of the `three_state` expression gets an enable and a disable arc in
every state of the expression's other inputs in which it turns the driver on and off. A function of
more than one input is refused, because the output of an enable or disable arc must rise in one
transient and fall in the other.

| arc of ebufn_2 | `timing_type` | `timing_sense` | cell_rise and rise_transition | cell_fall and fall_transition |
|---|---|---|---|---|
| A to Z, TE_B low | `combinational` | `positive_unate` | A rises | A falls |
| TE_B to Z, enable | `three_state_enable` | `negative_unate` | TE_B falls with A high (Z to 1) | TE_B falls with A low (Z to 0) |
| TE_B to Z, disable | `three_state_disable` | `positive_unate` | TE_B rises with A low (0 to Z) | TE_B rises with A high (1 to Z) |

The rise and fall of the three-state groups follow the timing_type table of the Liberty Reference
Manual (three_state_enable R->{Z0,Z1}, three_state_disable R->{0Z,1Z}, with Z1 and 0Z the rise).
ebufn_2 has one state of each arc, so no group carries `when`. The hdll kit splits its enable and
disable groups into `_rise` and `_fall` groups with `when` on A; Pinor writes one group of each, in
both libraries.

Every deck of a cell with a three-state output holds a fixture on that output: a switch from a
voltage source to Z (1 ohm closed, 1e12 ohm open) and a resistor from Z to a second source. Both are
set by `alter` in every transient and read back like the side inputs. On combinational points the
switch is open and the resistor is 1e12 ohm. A floating Z sits wherever leakage puts it (1.09 V at ss,
0.45 or 1.91 V at ff), so no deck relies on its level.

| measurement | how | numbers |
|---|---|---|
| enable | Z is held at the opposite rail by the closed switch from the DC operating point. The switch opens over the picosecond after the run's start (1 ps), and the TE_B ramp starts 10 ps after the run's start. Z must lie within 1 % of the supply of its held rail when the ramp starts. Delay and slew as for combinational arcs. | switch 1 ohm, open from 2 ps, TE_B ramp from 11 ps |
| disable | A 50 kohm resistor to the rail opposite Z's driven level, present from the DC operating point. The delay runs from TE_B's 50 % crossing to Z having moved 10 % of the supply from the level it held when the ramp started. The transition is the time from Z having moved 2 % to its having moved 8 %, divided by the derate. | 50 kohm, 10 %, 2 % and 8 % of the supply |
| Z capacitance | TE_B at the level that turns the driver off and A low, then high. The closed switch drives Z from its source with the ramp of the kit axis' middle index, the load capacitor is 0, and the charge that the source delivers over its ramp alone is divided by the swing, rise and fall apart. The largest rise and the largest fall of the two A levels are written. The source's current at the end must be at most 1 uA, which shows that the driver was off. | 1 uA |
| TE_B capacitance | Charge over swing from the TE_B source over its ramp, as for other inputs, with A low and with A high. On the edge that turns the driver on, Z is held at the rail opposite its driven level until the switch opens, and must end within 1 % of the supply of its driven rail. On the edge that turns it off, Z starts driven and then floats. | 1 % |

The disable delay includes the time that the pull needs to move the load, so it grows with load, and
it is negative at long ramps for 1 to Z, where Z moves before TE_B reaches mid-rail as the pull-up
weakens. The resistor must be weak beside the driver, or Z would not start near its rail: the
driver's pull-up at ss is the weakest, and the check above holds its level before every disable edge.
The transition is taken over the first part of Z's move rather than 20 % to 80 % of a swing, because a
disabled Z is not driven by the cell, and OpenSTA takes the largest transition of all arcs into an
output as that output's slew: the pull's full swing (about 1.4 times 50 kohm times the load) would slow
every path through Z. A disabled Z that has not moved 10 % of the supply by the stop time runs again
with twice the window, at most three times, and then fails its point with the error "did not move 10 %
of the supply from its driven level". A Z that is not driven at least 10 % of the supply short of
mid-rail before the edge fails its point at once.

signoff simulates the A and enable arcs and the input capacitances (the latter only roughly) again,
and simulates neither the disable arcs nor the output capacitance. These are compared with decks
written apart in `tests/ngspice.rs`, at a 0.1 ps step and maximum step and reltol 1e-7, on hd ebufn_2
at tt:

| test | figure | Pinor | second deck |
|---|---|---|---|
| `disable_arc_agrees_with_a_second_deck` (ramp 0.650743 ns, 5.90717 fF) | 0 to Z delay and transition | 128.851 and 39.825 ps | 128.850 and 39.817 ps |
| | 1 to Z delay and transition | -76.904 and 156.477 ps | -76.904 and 156.480 ps |
| `enable_pin_capacitance_agrees_with_a_second_deck` | TE_B rise and fall, A low | 3.1790 and 3.0926 fF | 3.1792 and 3.0931 fF |
| | TE_B rise and fall, A high | 3.2110 and 3.0442 fF | 3.2112 and 3.0447 fF |
| `output_capacitance_agrees_with_a_known_capacitor_and_a_second_deck` | Z rise and fall, A low | 2.4604 and 2.5348 fF | 2.4605 and 2.5350 fF |
| | Z rise and fall, A high | 2.9571 and 2.8296 fF | 2.9574 and 2.8297 fF |

The delays and transitions must agree within 1 % or 0.5 ps and the capacitances within 1 %. The last
test also runs the Z points with a known 10 fF load beside the floating Z, whose charge is 10 fF times
the swing by hand: the difference reads 9.9988 to 9.9993 fF, within the test's 0.1 %.

The kit's disable tables are measured otherwise and are nearly flat in load, so they are used only to
check the order of each written pair. At the kit disable cell_rise's longest ramp and smallest load,
Pinor's cell_rise and cell_fall are interpolated and compared with the kit's. The pair is the right
way round when its distance from the kit's rise and fall taken straight is strictly smaller than taken
crossed, swapped when it is larger, and undecided when the two are equal. The run report holds this
section, a swapped pair stops the run from writing any library, and
`committed_disable_arcs_are_the_right_way_round` checks every committed library. At ff the check is
undecided in both libraries and stands as a listed miss in that test: the kit's ff tables put 1 to Z
105 ps (hdll) and 206 ps (hd) above 0 to Z at the longest ramp, the reverse of its own tt and ss tables
and of Pinor's runs, so both of Pinor's values lie below both of the kit's. The order at ff is held by
the same deck code that `disable_arc_agrees_with_a_second_deck` checks at tt.

### Flip-flops

A cell with an `ff` group (dfrtp_1: Q takes D on the rising edge of CLK, and RESET_B low clears it) is
characterised from that group. Its output function must be the group's state (`IQ`), its clock must
load on the rising edge, and it must have a clear and no preset; any other flip-flop, and every latch
or state table, is left out of the library by name. The written cell keeps the kit's `ff` group, Q's
function and `clock : "true"` on CLK.

| arc of dfrtp_1 | `timing_type` | `timing_sense` | cell_rise and rise_transition | cell_fall and fall_transition |
|---|---|---|---|---|
| CLK to Q, RESET_B high | `rising_edge` | `non_unate` | CLK rises with D high (Q from 0 to 1) | CLK rises with D low (Q from 1 to 0) |
| RESET_B to Q, each level of CLK and D | `clear` | `positive_unate` | none | RESET_B falls with Q high |

The clear arc is written once without `when`, holding the largest delay and slew of its four states,
and once for each state with its `when` (`!CLK&!D` and so on). The CLK to Q arc has one state, so it is
written once, as the hd kit has it. The hdll kit splits it into a rise group and a fall group with
`when` on D.

hdll dfrtp_1 is left out of every hdll library. Its kit CDL gives four nfet_01v8 devices (MI4, MI42,
MI649 and MI655, the clocked pass devices of its latches) a width of 0.36 um, and the combined models
hold no bin of nfet_01v8 that narrow, so ngspice stops on the first deck with "could not find a valid
modelname", as signoff's own run of the same netlist does. The hd netlist gives its devices of that
width the model special_nfet_01v8. A deck that fails with that message leaves its cell out, named with
ngspice's words in `CORNER.omitted` and in the run's report, where any other failed deck fails the run.

#### Setting the state

Every transient sets the flip-flop's state with the cell's own inputs before its measured edge, so no
internal node is named or forced. The phases are built from the lead, which is the longest ramp index
of the pin pair's kit grid (1.5 ns at tt and ff, 5 ns at ss), and every preparing edge is a ramp of
the 0.01 ns index.

| phase | how long | why |
|---|---|---|
| clear | from the DC operating point until RESET_B is released at the first time step | a cleared latch pair has one DC solution, so every transient starts from the same state |
| recovery | half a lead from the release to the first clock edge | the kits' largest recovery is 0.17 ns (tt), 0.15 ns (ff) and 1.47 ns (ss) |
| loading, where Q must start high | a clock edge with D high, then three output times (the point's window less its ramp) for Q to settle, after which the clock falls and D takes the point's level | Q rises through the point's own load, which at ss and 0.2 pF takes about 13 ns to reach its rail |
| rest | one lead from the last preparing edge to the measured edge | the kits' largest setup is 0.11, 0.06 and 0.65 ns for a data edge this fast, and 0.63, 0.40 and 3.68 ns for any data ramp of their tables |
| measured edge | the point's ramp, and its window as for a combinational point | |

Q rises from the clear alone (D high from DC, no loading edge), so that transient has the recovery
phase and the measured edge only. Q falls after a loading edge with D low in the rest phase. The clear
point loads Q high, sets CLK and D to the state's levels and then lowers RESET_B. The whole transient
runs at the point's maximum step from the step rule, so the preparing phases count in the report's
seconds a point.

Q must lie within 1 % of the supply of its starting rail when the measured edge starts. A point whose Q
is not there runs again with twice the window, which doubles the settling time, at most three times,
and then fails with "did not reach its state before the measured edge". A Q that crosses its threshold
before the input does fails its point at once with "moved before the CLK edge".

#### Pin capacitance

Each input's charge is taken over its own ramp, and the largest rise and fall over its states are
written.

| pin | states | rising edge | falling edge |
|---|---|---|---|
| CLK | D high and D low | the measured edge of the CLK to Q transient | CLK falls once Q has settled |
| D | CLK low and CLK high | D rises a lead after the last preparing edge | D falls a lead later |
| RESET_B | the four clear states | RESET_B rises again once Q has settled | the clear edge |

#### Cost and checks

A flip-flop's round is dealt over eight decks, all states of one ramp and load in the same deck,
because its transients are long. In the baseline run from commit 0424f63 (`reports/baseline.md`), hd
dfrtp_1 took 2130 ngspice seconds at tt, 1892 at ff and 4120 at ss, three quarters of it for the clear
points, and the whole run took 5006 s of wall time on 6 workers.

signoff simulates the CLK to Q and clear arcs again. The step rule on this cell's preparing phases is
checked in `tests/ngspice.rs` against a deck written apart, with its own clock, a reset pulse and a
0.1 ps step and maximum step, at one grid point of hd dfrtp_1 at each corner. Pinor's point runs at the
step rule's maximum step for the second deck's output times. Every value must agree within 0.2 % or
0.1 ps.

| test | corner, ramp, load | figure | Pinor | second deck |
|---|---|---|---|---|
| `clock_to_q_agrees_with_a_second_deck_at_tt` | tt, 0.0531329 ns, 9.35082 fF | cell_rise and rise_transition | 253.192 and 107.601 ps | 253.099 and 107.587 ps |
| | | cell_fall and fall_transition | 247.471 and 56.350 ps | 247.489 and 56.343 ps |
| `clock_to_q_agrees_with_a_second_deck_at_ff` | ff, 0.0531329 ns, 11.097 fF | cell_rise and rise_transition | 209.864 and 108.319 ps | 209.819 and 108.312 ps |
| | | cell_fall and fall_transition | 190.348 and 54.873 ps | 190.354 and 54.863 ps |
| `clock_to_q_agrees_with_a_second_deck_at_ss` | ss, 0.0793701 ns, 10.0546 fF | cell_rise and rise_transition | 673.607 and 326.432 ps | 673.463 and 326.404 ps |
| | | cell_fall and fall_transition | 619.943 and 102.612 ps | 619.980 and 102.610 ps |

The largest difference is 0.144 ps (ss cell_rise), against a bound of 1.347 ps there.

signoff compares pin capacitance only within a factor of 1.35, which would not tell a rising edge
from a falling one. `clock_pin_capacitance_agrees_with_a_second_deck` runs the CLK point with D high at
tt (the kit axis' middle ramp, 0.122474 ns, and 0.5 fF on Q) and a second deck that clocks the cell
itself at a 0.1 ps step: Pinor gives 1.3231 fF rise and 1.1859 fF fall, the second deck 1.3235 and
1.1861 fF, within the test's 1 %.

Setup, hold, recovery, removal and minimum pulse width are not characterised yet, and stand in
`signoff/pending` under `pinor:liberty:constraints`.

## Mapping

`make map`, part of `make test`, maps a small design written for Pinor
(`tests/cases/map/adder_compare_mux.v`) onto the tt, ff and ss libraries of each kit with Yosys and
times it with OpenSTA:

    pinor map --lib lib/hd/ss.lib --design tests/cases/map/adder_compare_mux.v --top adder_compare_mux \
        --clock clk --clock-period 10 --input-transition 0.1 --output-load 0.01 --work build/map/hd_ss

The design holds its two operands in a register stage with an asynchronous active-low reset. A 4-bit
adder, a magnitude comparator and a 2-to-1 multiplexer then work on the held operands, so the paths
from the registers run through the library's gates.

| port | direction | width | use |
|---|---|---|---|
| `clk` | input | 1 | clock, whose rising edge loads the operand registers |
| `rst_n` | input | 1 | clears the operand registers while low |
| `a`, `b` | input | 4 | operands |
| `carry_in` | input | 1 | carry into the adder |
| `pick_larger` | input | 1 | picks the larger held operand in place of the sum |
| `result` | output | 4 | sum or larger operand |
| `carry_out` | output | 1 | carry out of the adder |
| `a_greater` | output | 1 | held `a` is greater than held `b` |
| `equal` | output | 1 | held operands are equal |

Yosys first maps the registers onto the library's flip-flop with `dfflibmap`, which picks `dfrtp_1`
for a register cleared by an active-low reset, and then maps the logic with ABC. The hdll libraries
hold no flip-flop, because hdll dfrtp_1 is left out (see Flip-flops), so they map the logic alone, the
module `adder_compare_mux_logic` of the same file, against a virtual clock and without `--clock`.

| library | top | clock | input transition | output load | work folder |
|---|---|---|---|---|---|
| `lib/hd/tt.lib` | `adder_compare_mux` | 10 ns on `clk` | 0.1 ns | 0.01 pF | `build/map/hd_tt` |
| `lib/hd/ff.lib` | `adder_compare_mux` | 10 ns on `clk` | 0.1 ns | 0.01 pF | `build/map/hd_ff` |
| `lib/hd/ss.lib` | `adder_compare_mux` | 10 ns on `clk` | 0.1 ns | 0.01 pF | `build/map/hd_ss` |
| `lib/hdll/tt.lib` | `adder_compare_mux_logic` | 10 ns, virtual | 0.1 ns | 0.01 pF | `build/map/hdll_tt` |
| `lib/hdll/ff.lib` | `adder_compare_mux_logic` | 10 ns, virtual | 0.1 ns | 0.01 pF | `build/map/hdll_ff` |
| `lib/hdll/ss.lib` | `adder_compare_mux_logic` | 10 ns, virtual | 0.1 ns | 0.01 pF | `build/map/hdll_ss` |

OpenSTA puts a clock with the period above on the `clk` port. Every other input arrives at the
clock's rising edge with the transition above, and every output drives the load above and is
required at the next rising edge. Paths into a flip-flop's D pin are timed only where the library
gives that pin a setup check. Every corner takes the same clock and stimulus, so you can read the
paths of tt, ff and ss side by side. At every corner the kit's grids of every table run from at
most 0.01 ns to at least 1.5 ns and from at most 0.0036 pF to at least 0.045 pF, and Pinor keeps
the kit's ends, so the stimulus lies inside them.

| result | what the report gives |
|---|---|
| cells | the instances and area of each cell of the library |
| chip area | the area that `stat -liberty` prints beside the sum of the library's cell areas |
| worst path | the start, end, data arrival and slack of the path of least slack |
| clocked path | the same for the path of least slack that starts at a flip-flop's clock pin, such as `_137_/CLK` of `dfrtp_1` |

The check fails when any of the six libraries is missing, when a library holds no inverter (ABC
cannot map without one), when Yosys or OpenSTA is missing or fails, when any instance of the mapped
netlist is a generic cell or a cell that is not in the library, and when the area that
`stat -liberty` prints differs from the sum of the cells' areas in the library. It also fails when
OpenSTA prints a warning or an error, when it reports no worst path, and, for a design mapped with
`--clock`, when it reports no path that starts at the clock pin of a flip-flop of the library. The transition and load must lie inside
every table's grid.

A library without a flip-flop that `dfflibmap` can use for the design's registers fails the check
with a message that names the library and the register type that Yosys could not map, such as
`$_DFF_PN0_` for a register with an active-low clear.

The mapped netlists under `tests/cases/map/` are written by `make map-netlists` from the tt
libraries alone and say so in their first line.

## Faults

Each planted bug is a patch under `tests/faults/` whose first lines say that it is a deliberate test
bug. signoff applies it to a copy of the project, runs its build and expects the named check to fail.

| fault | build | caught by |
|---|---|---|
| `twin_netlist`: the hd netlist is loaded under an hdll cell's name | characterises hdll a21oi_4, A1 to Y alone (`tests/cases/twin_netlist.toml`), into the copy's `lib/` | signoff's arcs check on `lib/hdll/tt.lib` |

## Layout

| path | contents |
|---|---|
| `src/kit` | kit Liberty parser, header, cells, netlist look-up and CDL conversion |
| `src/liberty` | functions, arcs, interpolation and the Liberty writer |
| `src/spice` | deck filling, the ngspice runner and measurement lines |
| `src/characterize` | run files, cell set-up, the step rule, cell decks and the flip-flop sequences, grid refinement, the unseen-point check, pin capacitance and the written libraries |
| `src/bench` | run reports, the falling entries, the disable arcs against the kit and the comparison of two written libraries |
| `src/probe` | the run store reader, the probe's runs and their settings, dip classes, the noise figure and the probe report |
| `src/mapping.rs` | the Yosys mapping and OpenSTA check |
| `decks` | SPICE deck templates |
| `runs` | run files |
| `lib` | committed Liberty written by Pinor |
| `signoff` | sign-off configurations and the pending list |
| `reports` | short reports, each naming the run that made it |
| `scripts` | the generator of `reports/signoff.md`, the pending-list gate check, and their tests |
| `doc` | the user guide and the design review table |
| `tests/cases` | test inputs written for Pinor, the mapping design and its mapped netlists, and the run file of the twin-netlist fault |
| `tests/faults` | planted bugs |

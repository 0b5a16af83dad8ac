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
| `make lib` | characterises the built-in run into `lib/LIB/CORNER.lib` and copies its report to `reports/baseline.md` |
| `make test` | what CI runs: the unit tests, then the CI sample (`runs/ci.toml`) characterised again into `build/lib/ci/` |

`.ci/run` calls `make test`, then runs `signoff run` on both configurations and prints the pending list.
After a `signoff run` of both configurations, `make signoff-report` writes their figures (verdict,
kit median error, worst arcs error) to `reports/signoff.md`.

## Sign-off

`signoff` is the project's sign-off tool and must be installed. Only a `SIGNOFF PASS` verdict is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

| configuration | judges |
|---|---|
| `signoff/hd.toml` | `lib/hd/tt.lib` against fresh ngspice runs and the kit's tables; `[[rebuilt]]` against `build/lib/ci/hd/tt.lib` |
| `signoff/hdll.toml` | the same for `lib/hdll/tt.lib` |

The limits files `signoff/hd.limits.toml` and `signoff/hdll.limits.toml` are locked and never edited
here. The ff and ss corners and the cells other than nand3_2 and a21oi_4 are not characterised yet
and stand in `signoff/pending`.

## Runs

A run is a TOML file under `runs/`. The baseline run is built into the program, so
`pinor characterize` with no file characterises it.

| key | meaning |
|---|---|
| `name` | names the work folder `build/runs/NAME` and the run in the written Liberty's comment |
| `libraries` | `hd`, `hdll` |
| `corners` | `tt`, `ff`, `ss` (model section, supply and temperature of the kit's own corner) |
| `cells` | short cell names, such as `nand3_2` |
| `netlist` | `plain`, the kit's SPICE for hd and its CDL for hdll |
| `models` | the model library, loaded once a deck with `.lib FILE SECTION` |
| `options` | `step_ps`, `maxstep_ps` and `reltol` of every table deck |

## Method

The kit reader takes the units, the thresholds, `slew_derate_from_library` and the operating
conditions from the kit's Liberty header, and the pins, functions, area, pg_pins and index grids
from each cell. The hdll CDL is converted for ngspice by keeping every device parameter that the
sky130 models read and dropping only the layout keys topography, area and perim.

For every input and output, the side-input states in which the output follows the input are found
by the Boolean difference of the output's function. Each state is simulated as its own table. A pin
pair with more than one state is written as one arc for each state, with `when` and `sdf_cond`, and
an arc without `when` that holds, entry by entry, the largest delay and slew of its states.

The input is a straight ramp. For an index value T the ramp crosses the lower and upper slew
thresholds `slew_derate_from_library` x T apart, so the full ramp lasts 1.67 T in hd (derate 1.0)
and 1.25 T in hdll (derate 0.75). Delay runs from the input's 50 % crossing to the output's. A
written slew is the output's 20 % to 80 % time divided by the derate. Each point is simulated as two
transients, one for the rising and one for the falling input edge, each from its own DC operating
point, with a 1 ps step and maximum step and reltol 1e-4. The plan drove both edges in one transient,
but then the first edge's output must settle within 1 % of its rail before the second edge starts.
On hd nand3_2 at tt with a 260 fF load that transient ran 13.2 ns in the first baseline run, while
each edge's delay was about 1.0 ns and its 20 % to 80 % time 1.34 ns. Separate transients also
start every edge from DC, as signoff's arcs check does.

The stop time of each point is the input ramp plus 1.2 times the output's delay and 0.6 of its
threshold-to-threshold time at the nearest point already simulated, scaled up by the load ratio. The
first grid of a table is simulated alone with a generous estimate, so that every later point has
measured neighbours. A point whose output has not crossed its last slew threshold by the stop time
is run again with twice the window, at most three times. A crash is retried once with the same deck.
Every retry is written in the run's report. A point that fails after its retries stops its table with
an error that names the cell, arc, edge and point, and no value is ever filled in.

The grid of a pin pair starts from the kit's index with the midpoints of slew intervals 2 to 5
added. The centre of every interval in each axis is then simulated at every grid line of the other
axis, and an interval whose centre misses bilinear interpolation by more than 2.5 % or 1 ps,
whichever is larger, is split. An axis holds at most 15 points. Finally a fixed list of 18 points,
at one third and two thirds into the first, middle and last intervals of the kit's grid, is compared
with interpolation on the final grid. Every table of a written cell is within 5 % or 2 ps there. A
cell with a table that misses is left out of the written library, listed in
`build/lib/LIB/CORNER.omitted` and in the run's report with its measured error.

Pin capacitance is the charge delivered by the input source over the swing, for the rising and the
falling edge, at the first index point, with the output switching and settled within 1 % of its rail
at the end of the window.

## Faults

Each planted bug is a patch under `tests/faults/` whose first lines say that it is a deliberate test
bug. signoff applies it to a copy of the project, runs its build and expects the named check to fail.

| fault | build | caught by |
|---|---|---|
| `twin_netlist`: the hd netlist is loaded under an hdll cell's name | characterises hdll a21oi_4 alone (`tests/cases/twin_netlist.toml`) into the copy's `lib/` | signoff's arcs check on `lib/hdll/tt.lib` |

The twin cell was chosen by running the patched program on hdll nand3_2 and a21oi_4 and comparing
its tables with the baseline run at their shared grid points. The fall delays of a21oi_4 moved most
(median -10.8 % on A1 and -11.5 % on A2, against -7.5 % to -7.8 % on nand3_2).

## Layout

| path | contents |
|---|---|
| `src/kit` | kit Liberty parser, header, cells, netlist look-up and CDL conversion |
| `src/liberty` | functions, arcs, interpolation and the Liberty writer |
| `src/spice` | deck filling, the ngspice runner and measurement lines |
| `src/characterize` | table sweeps, grid refinement, the unseen-point check and pin capacitance |
| `src/bench` | run files and reports |
| `decks` | SPICE deck templates |
| `runs` | run files |
| `lib` | committed Liberty written by Pinor |
| `signoff` | sign-off configurations and the pending list |
| `reports` | short reports, each naming the run that made it |
| `scripts` | the generator of `reports/signoff.md` and its test |
| `doc` | the design review table |
| `tests/cases` | test inputs written for Pinor |

# Pinor user guide

This guide holds the method of the parts that have moved out of the README: the run store, the
falling entries of a run's report and the noise probe. The README keeps the set-up, the two make
commands, the runs and their results.

## The run store

Every characterisation run keeps its store in `build/runs/NAME/`, beside its report and its decks.

| file | contents |
|---|---|
| `points.csv` | every simulated point with the settings of its last run: time step, maximum step of each transient, reltol, ramp start, stop time, re-run flag, late retries, the largest step and time-point count that ngspice took in each transient, its delays, slews or charges, and its seconds |
| `run.toml` | the run itself as a run file with a `[[cell]]` list, so that a later command uses the run's models and settings |
| `libraries.txt` | each library that the run wrote, as `LIBRARY CORNER PATH` |
| `report.md` | the run's report |

The first and second transient of a point are the rising and the falling input edge of a
combinational point, and the output's rise and fall of an enable, disable or rising_edge point. The
store's column names say "rise input" for both.

## Falling entries

The run's report lists every entry of a written cell_rise, cell_fall, rise_transition or
fall_transition table that is smaller than the entry at the next smaller load in its ramp row, beside
the same list from the kit's tables of those pin pairs at that corner, and gives Pinor's values at
each kit fall. Groups are matched by their `timing_type` as well as their pin pair and `when`, and a
kit table without a load axis (the kit's scalar disable transitions) is counted and named rather than
listed.

Along the ramp axis, an entry of a slew table falls when it is smaller than the entry at the next
shorter ramp in its load column. These falls are many and small (1216 to 1666 a library and corner
in the baseline run from commit 2fa7528, `reports/baseline.md`, counted over every group's slew
tables), so the section counts them for each of Pinor's rise_transition and fall_transition tables
and gives the largest fall of each table with its load and ramps, rather than listing them. They are not classed yet and stand in
`signoff/pending` under `pinor:probe:classes:ramp-axis`.

The section is built after the libraries, their left-out lists and the report are written. When the
kit's Liberty or one of its cells cannot be read, the section says so and why in the report, and the
run fails with the libraries written.

## Noise probe

A dip in a delay or slew table, an entry that falls where the table should rise, breaks a timing
tool's driver model, because the drive resistance taken from the slope of delay against load turns
negative. ESNUG 366 item 6 names its causes: physics (slew-control resistance, Miller coupling, the
long-ramp duck-tail) and simulator accuracy, with about 0.5 % of SPICE numerical noise in the
low-load, long-ramp corner (the reply signed "The Librarian"). `pinor probe` tells these apart for
every load-axis dip of a finished run's written tables.

    pinor probe RUN                                    every written table of the run in build/runs/RUN
    pinor probe RUN --pair hdll:ss:a21oi_4:B1->Y       the tables of one pin pair, every state

`make lib` probes the baseline after it characterises it, and `make test` probes the CI sample's
hdll a21oi_4 B1 to Y tables at ss. The probe writes `build/runs/RUN/probe.md`, which `make lib`
copies to `reports/probe.md`, and prints it.

### Entries and their runs

The probe reads the run's store and its written libraries. For every delay and slew table it takes
the entries of each load-axis dip, the entries of the table's low-load, long-ramp corner (its two
smallest loads at its two longest ramps) and, for a table of the same group and kind as a kit table
that falls, Pinor's entries at the kit's ramp and loads. Each entry is run again from the stored point
of its ramp and load:

| run | time step | maximum steps | ramp start | reltol |
|---|---|---|---|---|
| replay | the point's own | the point's own | the point's own (one time step) | the point's own |
| ramp start | own | own | 1.01, 1.02, 1.05, 1.10 and 1.50 times the time step | own |
| step | half and twice its own | half and twice their own | kept at its own time | own |
| reltol | own | own | own | a decade below and above its own |
| tightened | 0.1 ps | 0.1 ps | kept at its own time | 1e-7 |

The replay must give the table's value to the digits that the library prints. An entry that does not
reproduce was not simulated as its store says, and refuses its table. A table without `when` that
holds the largest of several states is replayed in every state and must give the same largest value.
Its variants and tightened run are made in the state that gave its value in the store, which the
report's dip tables name.

The base spread of an entry is its largest value less its smallest over its replay and the nine
variants. At a fine step the ramp start often changes nothing that ngspice prints: it holds the
circuit at its operating point until the source's first corner and breaks there, so the waveform
mostly moves in time. The report counts these entries, and the step variants carry their spread.

Every value is read from ngspice's `echo`, which prints six significant digits, so a value of 100 to
999 ps is known to 0.001 ps and one of 1 to 10 ns to 0.01 ps. The smallest spreads and dips of the
long-ramp entries lie at that resolution, and the report's lowest histogram bins count print
rounding as much as simulator noise.

### Read-back

Every probe point runs in a cell deck like the sweep's, with its own settings. The deck sets the
point's reltol with `option reltol=` before its transients, prints ngspice's options after them, and
sets the deck's reltol back. The probe then checks what ngspice ran with, and a point that differs
from its plan stops the probe:

| setting | how it is known |
|---|---|
| ramp start, ramp, rails, side levels, load, stop time | read back after the `alter` lines and from the time vector, as in the sweep |
| largest step | from the time vector; it must not pass the point's maximum step, and may lie below it where a short window keeps it there |
| reltol and temperature | from the options print after the point's own transients, within 1e-5 of the point's plan and the corner |
| time step | planned only (the `tran` line's first field) |

ngspice applies a reltol set in its control section at the next analysis, so the options print at
the deck's end gives the reltol of the deck's last transient, and the deck is judged against that.
A probe point is never run again with a longer window or another step: a point whose output has not
crossed its last threshold by its planned stop time, or that prints no value, stops the probe with
the point named.

### Classes

A dip has its size d in the table, the larger base spread s of its two entries, and its size d_t when
both entries are run tightened.

| class | rule | written |
|---|---|---|
| noise | d is at most s | yes |
| real | d is more than s, and d_t is more than s | yes |
| accuracy | d is more than s, and d_t is at most s | no: the table is refused |

Tightened runs are made only for dips larger than their spread, largest dip first. The counts are
limits of each table: its spread and tightened runs are counted in batches of 24 points, at most 10
batches, and at most 8 of its entries run tightened. A run that two entries of one table share counts
once. A load-axis dip left without a class by these counts refuses its table, and the refusal gives
their number and the largest.

A refused table leaves its cell out of the library of its corner: the probe writes the library again
without the cell, adds the reason and the measured figure to `CORNER.omitted`, and exits with status 1.
The cell must then stand in `signoff/pending` under its presence key with that figure until its table passes.

### Kit falls

A fall of the kit's tables of a probed pin pair is run on Pinor's plain netlist at the kit's ramp and
loads, which Pinor's grid keeps, at the table's settings (the replay) and tightened. When neither run
falls, the kit fall is absent from Pinor's runs and both of Pinor's values stand beside the kit's. When
either falls, it gets a class from Pinor's sizes as a dip does. A kit fall never refuses a table.

### Noise figure

For one table of each cell and corner, the first combinational pin pair's first state or the first pin
pair's where a cell has none, each entry of the low-load, long-ramp corner is run at the six ramp
starts (1.00 to 1.50 times the time step) at fixed steps of 1, 5, 10 and 20 ps, with the time step and
the maximum step equal, and at the table's own rule. The relative spread of an entry is its largest
less its smallest value over the six starts, over their mean size, for each delay and slew of the
group. The report gives, for each table and step, the median over the corner's entries and quantities
and the largest step that ngspice took, and the same over every chosen table beside the reference's
0.5 %. It is a measurement and never a pass mark.

On ebufn_2 the idle three-state fixture has corners at the ramp start and 1 ps after it, which move
with the start, so the six starts give the same values there. Its rows read 0 and measure no noise,
and they are counted in the figure over every chosen table.

### Report

| section | contents |
|---|---|
| Summary | tables, dips and their classes, entries replayed and not reproduced, by library and corner |
| Dips along the load axis | every dip outside the corner with d, s, d_t, class and the state run |
| Low-load, long-ramp corner | each cell's corner entries, replayed, reproduced, alike over their ramp starts, with the median and largest spread, and the dips inside the corner |
| Falls of the kit's tables | each kit fall beside Pinor's replayed and tightened values and its verdict |
| Noise figure | the medians by table and step, and over all tables |
| Base spreads | a text histogram of every entry's spread, the entries whose starts changed nothing, and the variant that lay farthest from the replay |
| Refused tables | each with its reason and figure |
| Cost | points, ngspice seconds, seconds a point, and the sweep's ngspice seconds of the same pin pairs |

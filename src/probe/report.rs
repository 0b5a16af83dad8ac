// Probe report

use std::collections::BTreeMap;
use std::fmt::Write as _;

use super::classes::{self, Class, Verdict};
use super::plan::{self, BATCH_POINTS, BATCHES, QUANTITY_NAMES, Setting, TIGHTENED_ENTRIES};
use super::{Dip, Entry, Probe};
use crate::kit::Library;

/// The noise figure that ESNUG 366 item 6 gives for SPICE, as a share
pub const REFERENCE_FIGURE: f64 = 0.005;

fn cell_text(text: &str) -> String {
    text.replace('|', "\\|")
}

fn short(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

fn ps(probe: &Probe, table: usize, value: Option<f64>) -> String {
    let written = &probe.tables[table];
    let units = probe.units[&(written.library, written.corner.clone())];
    value.map_or("-".to_string(), |value| format!("{:.4}", value * units.picoseconds))
}

fn class_text(verdict: Option<Verdict>) -> &'static str {
    match verdict {
        Some(Verdict::Classed(class)) => class.name(),
        Some(Verdict::NeedsTightened) => "no class: not run tightened within the count",
        None => "no class: spread not run within the count",
    }
}

/// Where an entry lies: its ramp in ns and load in fF
fn place(probe: &Probe, entry: &Entry) -> (String, String) {
    let table = &probe.tables[entry.table];
    let units = probe.units[&(table.library, table.corner.clone())];
    (
        format!("{:.4}", table.grid.index_1[entry.row] * units.picoseconds / 1000.0),
        format!("{:.3}", table.grid.index_2[entry.column] * units.femtofarads),
    )
}

fn dip_row(probe: &Probe, dip: &Dip) -> String {
    let table = &probe.tables[dip.table];
    let [lower, higher] = dip.entries.map(|entry| &probe.entries[entry]);
    let (ramp, load) = place(probe, lower);
    let (_, next) = place(probe, higher);
    let varied = match table.which {
        plan::Which::Largest => format!("{}", lower.varied_state),
        plan::Which::State(state) => format!("{state}"),
    };
    format!(
        "| {} | {} | {} | {} | {} | {} | {ramp} | {load} | {next} | {} | {} | {} | {} | {} | {} | {varied} |",
        table.library,
        table.corner,
        short(&table.cell),
        table.arc,
        cell_text(&table.state),
        QUANTITY_NAMES[table.quantity],
        ps(probe, dip.table, Some(lower.written)),
        ps(probe, dip.table, Some(higher.written)),
        ps(probe, dip.table, Some(dip.d)),
        ps(probe, dip.table, dip.s),
        ps(probe, dip.table, dip.d_t),
        class_text(dip.verdict)
    )
}

/// The dips inside or outside their tables' corners, as a table, or a line that there are none
fn dips_text(text: &mut String, probe: &Probe, in_corner: bool) {
    let listed: Vec<&Dip> = probe.dips.iter().filter(|dip| dip.in_corner == in_corner).collect();
    if listed.is_empty() {
        let place = if in_corner { "inside" } else { "outside" };
        let _ = writeln!(text, "No written table falls along the load axis {place} its low-load, long-ramp corner.");
        return;
    }
    let _ = writeln!(text, "{DIP_HEADER}");
    for dip in listed {
        let _ = writeln!(text, "{}", dip_row(probe, dip));
    }
}

const DIP_HEADER: &str = "| library | corner | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | value (ps) | next value (ps) | d (ps) | s (ps) | d_t (ps) | class | state run |\n|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|";

/// The probe's report in Markdown
pub fn markdown(probe: &Probe, run: &str, code: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Noise probe of run {run}\n");
    let pairs: std::collections::BTreeSet<(Library, &str, &str, &str)> =
        probe.tables.iter().map(|table| (table.library, table.corner.as_str(), table.cell.as_str(), table.arc.as_str())).collect();
    let _ = writeln!(
        text,
        "Written by `pinor probe` for run `{run}` from {code}. It probed {} delay and slew tables of {} pin pairs, replayed {} entries at the settings that the run store records for them and ran {} points in all.",
        probe.tables.len(),
        pairs.len(),
        probe.entries.iter().filter(|entry| entry.replay.is_some()).count(),
        probe.runs
    );
    let _ = writeln!(
        text,
        "An entry's base spread is its largest value less its smallest over its replay and nine variants, each changing one setting around its own: the ramp start at 1.01, 1.02, 1.05, 1.10 and 1.50 times its time step (1.00 is the replay), its time step and maximum steps halved and doubled with the ramp start kept, and reltol a decade below and above. A dip's s is the larger base spread of its two entries, d its size in the table and d_t its size with both entries run at a {:.1} ps fixed step and reltol {:e}. A dip is noise when d is at most s, real when d and d_t both exceed s, and a matter of accuracy when d exceeds s and d_t does not.",
        plan::TIGHT_STEP * 1e12,
        plan::TIGHT_RELTOL
    );
    let _ = writeln!(
        text,
        "An entry of a table without `when` that holds the largest of several states is replayed in every state, and its variants and tightened run are made in the state that gave it in the store (the last column of the dip tables). A table's runs are counted in batches of {BATCH_POINTS} points, at most {BATCHES} batches, and at most {TIGHTENED_ENTRIES} of its entries run tightened. Values are in ps, ramps in ns and loads in fF."
    );

    // Summary by library and corner
    let mut corners: BTreeMap<(Library, String), [usize; 8]> = BTreeMap::new();
    for (index, table) in probe.tables.iter().enumerate() {
        let counts = corners.entry((table.library, table.corner.clone())).or_default();
        counts[0] += 1;
        for dip in probe.dips.iter().filter(|dip| dip.table == index) {
            counts[1] += 1;
            match dip.verdict {
                Some(Verdict::Classed(Class::Noise)) => counts[2] += 1,
                Some(Verdict::Classed(Class::Real)) => counts[3] += 1,
                Some(Verdict::Classed(Class::Accuracy)) => counts[4] += 1,
                _ => counts[5] += 1,
            }
        }
        for entry in probe.entries.iter().filter(|entry| entry.table == index) {
            if entry.replay.is_some() {
                counts[6] += 1;
            }
            if entry.reproduces() == Some(false) {
                counts[7] += 1;
            }
        }
    }
    let _ = writeln!(text, "\n## Summary\n");
    let _ = writeln!(text, "| library | corner | tables | load-axis dips | noise | real | accuracy | without a class | entries replayed | not reproduced |");
    let _ = writeln!(text, "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|");
    for ((library, corner), counts) in &corners {
        let _ = writeln!(
            text,
            "| {library} | {corner} | {} | {} | {} | {} | {} | {} | {} | {} |",
            counts[0], counts[1], counts[2], counts[3], counts[4], counts[5], counts[6], counts[7]
        );
    }

    // Dips outside the corner, then the corner apart
    let _ = writeln!(text, "\n## Dips along the load axis\n");
    dips_text(&mut text, probe, false);
    corner_section(&mut text, probe);
    kit_section(&mut text, probe);
    figure_section(&mut text, probe);
    spread_section(&mut text, probe);

    // Refusals
    let _ = writeln!(text, "\n## Refused tables\n");
    if probe.refusals.is_empty() {
        let _ = writeln!(text, "No table is refused.");
    } else {
        let _ = writeln!(text, "Each refused table leaves its cell out of the library of its corner.\n");
        for refusal in &probe.refusals {
            let _ = writeln!(text, "- {}: {}", probe.tables[refusal.table].name(), refusal.reason);
        }
    }

    // Cost
    let _ = writeln!(text, "\n## Cost\n");
    let most = probe.table_runs.values().copied().max().unwrap_or(0);
    let _ = writeln!(
        text,
        "The probe ran {} points in {:.0} ngspice seconds, model loads included ({:.3} s a point). The sweep of the same pin pairs took {:.0} ngspice seconds, so the probe took {:.2} times the sweep's time. The largest count of spread and tightened runs of one table was {most}, {} batches of {BATCH_POINTS}.",
        probe.runs,
        probe.seconds,
        if probe.runs > 0 { probe.seconds / probe.runs as f64 } else { f64::NAN },
        probe.sweep_seconds,
        if probe.sweep_seconds > 0.0 { probe.seconds / probe.sweep_seconds } else { f64::NAN },
        most.div_ceil(BATCH_POINTS)
    );
    if !probe.log.is_empty() {
        let _ = writeln!(text, "\n## Log\n");
        for line in &probe.log {
            let _ = writeln!(text, "- {line}");
        }
    }
    text
}

fn corner_section(text: &mut String, probe: &Probe) {
    let _ = writeln!(text, "\n## Low-load, long-ramp corner\n");
    let _ = writeln!(
        text,
        "The corner of a table is its two smallest loads at its two longest ramps. Every entry there is replayed and run with the spread's variants. A row gives one cell's tables of one library and corner: the entries replayed, those whose ramp starts all gave the replay's value exactly, and the median and largest base spread."
    );
    let mut rows: BTreeMap<(Library, String, String), Vec<&Entry>> = BTreeMap::new();
    for entry in &probe.entries {
        let table = &probe.tables[entry.table];
        if table.corner_entries().contains(&(entry.row, entry.column)) {
            rows.entry((table.library, table.corner.clone(), table.cell.clone())).or_default().push(entry);
        }
    }
    let _ = writeln!(text, "\n| library | corner | cell | entries | replayed | reproduced | starts alike | median spread (ps) | largest spread (ps) | largest spread (%) |");
    let _ = writeln!(text, "|---|---|---|---:|---:|---:|---:|---:|---:|---:|");
    for ((library, corner, cell), entries) in &rows {
        let units = probe.units[&(*library, corner.clone())];
        let spreads: Vec<(f64, f64)> = entries.iter().filter_map(|entry| entry.spread().map(|spread| (spread, spread / entry.written.abs()))).collect();
        let median = classes::median(&spreads.iter().map(|(spread, _)| *spread).collect::<Vec<_>>()).ok();
        let largest = largest_spread(&spreads);
        let _ = writeln!(
            text,
            "| {library} | {corner} | {} | {} | {} | {} | {} | {} | {} | {} |",
            short(cell),
            entries.len(),
            entries.iter().filter(|entry| entry.replay.is_some()).count(),
            entries.iter().filter(|entry| entry.reproduces() == Some(true)).count(),
            entries.iter().filter(|entry| entry.starts_alike() == Some(true)).count(),
            median.map_or("-".to_string(), |value| format!("{:.4}", value * units.picoseconds)),
            largest.map_or("-".to_string(), |(value, _)| format!("{:.4}", value * units.picoseconds)),
            largest.map_or("-".to_string(), |(_, share)| format!("{:.4}", 100.0 * share)),
        );
    }
    let _ = writeln!(text, "\nDips inside the corner:\n");
    dips_text(text, probe, true);
}

/// The largest spread of a list of spreads and their shares, with its share
fn largest_spread(spreads: &[(f64, f64)]) -> Option<(f64, f64)> {
    spreads.iter().copied().fold(None, |kept: Option<(f64, f64)>, next| if kept.is_none_or(|kept| next.0 > kept.0) { Some(next) } else { kept })
}

fn kit_section(text: &mut String, probe: &Probe) {
    let _ = writeln!(text, "\n## Falls of the kit's tables\n");
    if probe.kit_falls.is_empty() {
        let _ = writeln!(text, "The kit's tables of the probed pin pairs do not fall along the load axis.");
        return;
    }
    let _ = writeln!(
        text,
        "Each fall of the kit's tables of the probed pin pairs is run on Pinor's netlist at the kit's ramp and loads, which Pinor's grid holds, at the table's settings (its replay) and tightened. A kit fall that neither of Pinor's runs shows is absent from Pinor's runs; otherwise it is classed from Pinor's sizes as a dip is.\n"
    );
    let _ = writeln!(text, "| library | corner | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | kit (ps) | kit next (ps) | Pinor (ps) | Pinor next (ps) | tightened (ps) | tightened next (ps) | s (ps) | verdict |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|");
    for fall in &probe.kit_falls {
        let listed = &fall.listed;
        let kit = fall.kit_units;
        let head = format!(
            "| {} | {} | {} | {} | {} | {} | {:.4} | {:.3} | {:.3} | {:.2} | {:.2}",
            fall.library,
            fall.corner,
            short(&listed.cell),
            listed.arc(),
            cell_text(&listed.state),
            listed.kind.liberty_name(),
            listed.fall.ramp * kit.picoseconds / 1000.0,
            listed.fall.loads[0] * kit.femtofarads,
            listed.fall.loads[1] * kit.femtofarads,
            listed.fall.values[0] * kit.picoseconds,
            listed.fall.values[1] * kit.picoseconds
        );
        let Some([lower, higher]) = fall.entries.map(|pair| pair.map(|entry| &probe.entries[entry])) else {
            let _ = writeln!(text, "{head} | - | - | - | - | - | Pinor's tables do not hold it: {} |", fall.missing.clone().unwrap_or_default());
            continue;
        };
        let table = lower.table;
        let (verdict, s) = kit_verdict(lower, higher);
        let _ = writeln!(
            text,
            "{head} | {} | {} | {} | {} | {} | {verdict} |",
            ps(probe, table, lower.replay),
            ps(probe, table, higher.replay),
            ps(probe, table, lower.tightened),
            ps(probe, table, higher.tightened),
            ps(probe, table, s)
        );
    }
}

/// The verdict on a kit fall from Pinor's two entries, and their larger base spread
pub fn kit_verdict(lower: &Entry, higher: &Entry) -> (String, Option<f64>) {
    let s = match (lower.spread(), higher.spread()) {
        (Some(a), Some(b)) => Some(a.max(b)),
        _ => None,
    };
    let (Some(replayed), Some(next)) = (lower.replay, higher.replay) else {
        return ("not replayed within the count".to_string(), s);
    };
    let (Some(tight), Some(tight_next)) = (lower.tightened, higher.tightened) else {
        return ("not run tightened within the count".to_string(), s);
    };
    let (d, d_t) = (replayed - next, tight - tight_next);
    if d <= 0.0 && d_t <= 0.0 {
        return ("absent from Pinor's runs: both rise".to_string(), s);
    }
    match s.map(|s| classes::class(d, s, Some(d_t))) {
        Some(Ok(Verdict::Classed(class))) => (format!("falls in Pinor's runs, class {}", class.name()), s),
        _ => ("falls in Pinor's runs, no class".to_string(), s),
    }
}

fn figure_section(text: &mut String, probe: &Probe) {
    let _ = writeln!(text, "\n## Noise figure\n");
    let _ = writeln!(
        text,
        "ESNUG 366 item 6 (the reply signed \"The Librarian\") gives about {:.1} % of delay and ramp variance from SPICE's numerical noise. For one table of each cell and corner (the first combinational pin pair's first state, or the first pin pair's where a cell has none), each entry of its low-load, long-ramp corner is run at the six ramp starts (1.00 to 1.50 times the time step) at each fixed step, with the time step and maximum step equal, and at the table's own rule. An entry's relative spread is the largest less the smallest value over the six starts, over their mean size, for each delay and slew of the group. A row gives the median over the corner's entries and quantities and the largest step that ngspice took. This is a measurement, not a pass mark.\n",
        100.0 * REFERENCE_FIGURE
    );
    if probe.figures.is_empty() {
        let _ = writeln!(text, "No table was chosen.");
        return;
    }
    let _ = writeln!(text, "| library | corner | cell | arc | step | values | median spread (%) | largest step (ps) |");
    let _ = writeln!(text, "|---|---|---|---|---|---:|---:|---:|");
    let mut by_rule: Vec<(String, Vec<f64>, f64)> = Vec::new();
    for row in &probe.figures {
        let table = &probe.tables[row.table];
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {:.4} | {:.3} |",
            table.library,
            table.corner,
            short(&table.cell),
            table.arc,
            row.rule,
            row.values,
            100.0 * row.median,
            row.largest_step * 1e12
        );
        match by_rule.iter_mut().find(|(rule, _, _)| *rule == row.rule) {
            Some((_, spreads, largest)) => {
                spreads.extend(&row.spreads);
                *largest = largest.max(row.largest_step);
            }
            None => by_rule.push((row.rule.clone(), row.spreads.clone(), row.largest_step)),
        }
    }
    let _ = writeln!(text, "\nOver every chosen table, beside the reference's {:.1} %:\n", 100.0 * REFERENCE_FIGURE);
    let _ = writeln!(text, "| step | values | median spread (%) | largest step (ps) |");
    let _ = writeln!(text, "|---|---:|---:|---:|");
    for (rule, spreads, largest) in &by_rule {
        let median = classes::median(spreads).map_or("-".to_string(), |value| format!("{:.4}", 100.0 * value));
        let _ = writeln!(text, "| {rule} | {} | {median} | {:.3} |", spreads.len(), largest * 1e12);
    }
}

fn spread_section(text: &mut String, probe: &Probe) {
    let _ = writeln!(text, "\n## Base spreads\n");
    let spreads: Vec<f64> = probe
        .entries
        .iter()
        .filter_map(|entry| {
            let table = &probe.tables[entry.table];
            let units = probe.units[&(table.library, table.corner.clone())];
            entry.spread().map(|spread| spread * units.picoseconds)
        })
        .collect();
    let alike = probe.entries.iter().filter(|entry| entry.starts_alike() == Some(true)).count();
    let varied = probe.entries.iter().filter(|entry| entry.starts_alike().is_some()).count();
    let _ = writeln!(
        text,
        "At {alike} of {varied} entries every ramp start gave exactly the replay's value to the six significant digits that ngspice prints, so the step and reltol variants carry the spread of those entries. ngspice holds the circuit at its operating point until the source's first corner and breaks there, so a later start mostly moves the waveform in time.\n"
    );
    let carried: BTreeMap<String, usize> = probe.entries.iter().filter_map(|entry| widest(entry).map(|setting| setting.name())).fold(BTreeMap::new(), |mut counts, name| {
        *counts.entry(name).or_default() += 1;
        counts
    });
    if !carried.is_empty() {
        let listed: Vec<String> = carried.iter().map(|(name, count)| format!("{name} {count}")).collect();
        let _ = writeln!(text, "The variant farthest from the replay, counted over the entries: {}.\n", listed.join(", "));
    }
    match classes::histogram(&spreads) {
        Ok(counts) => {
            let _ = writeln!(text, "```");
            for line in classes::histogram_lines(&counts, 50) {
                let _ = writeln!(text, "{line}");
            }
            let _ = writeln!(text, "```");
        }
        Err(err) => {
            let _ = writeln!(text, "The histogram could not be drawn: {err}");
        }
    }
}

/// The variant whose value lies farthest from the replay
fn widest(entry: &Entry) -> Option<Setting> {
    let replay = entry.replay?;
    entry
        .variants
        .iter()
        .filter(|(_, value)| *value != replay)
        .max_by(|a, b| (a.1 - replay).abs().total_cmp(&(b.1 - replay).abs()))
        .map(|(setting, _)| *setting)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::probe::plan::Setting;

    #[test]
    fn largest_spread_and_widest_variant_are_picked_in_either_order() {
        for spreads in [[(0.02, 0.001), (0.05, 0.0004), (0.01, 0.002)], [(0.01, 0.002), (0.02, 0.001), (0.05, 0.0004)]] {
            println!("{spreads:?}: {:?}", largest_spread(&spreads));
            assert_eq!(largest_spread(&spreads), Some((0.05, 0.0004)));
        }
        assert_eq!(largest_spread(&[]), None);

        // The variant farthest from the replay, below it in one order and above it in the other
        let entry = |variants: Vec<(Setting, f64)>| Entry {
            table: 0,
            row: 0,
            column: 0,
            replay_states: vec![0],
            varied_state: 0,
            written: 1.0,
            replay: Some(1.0),
            variants,
            tightened: None,
            reached: true,
        };
        let one = entry(vec![(Setting::HalfStep, 1.002), (Setting::DoubleStep, 0.995), (Setting::ReltolAbove, 1.0)]);
        let other = entry(vec![(Setting::DoubleStep, 1.005), (Setting::HalfStep, 0.998), (Setting::ReltolAbove, 1.0)]);
        println!("{:?} and {:?}", widest(&one), widest(&other));
        assert_eq!((widest(&one), widest(&other)), (Some(Setting::DoubleStep), Some(Setting::DoubleStep)));
        assert_eq!(widest(&entry(vec![(Setting::HalfStep, 1.0)])), None, "no variant moved");
    }
}

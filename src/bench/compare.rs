// Comparison of two Liberty files

use std::collections::BTreeSet;
use std::fmt::Write as _;

use crate::liberty::arcs::ArcKind;
use crate::liberty::{Cell, LibraryOut, Pin, Table, TimingArc};
use crate::{Error, Result};

/// Share of its old value by which an entry may move
const RELATIVE_BOUND: f64 = 0.002;

/// Move in picoseconds that is always allowed, whatever the old value
const FLOOR_PS: f64 = 0.1;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TableKind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl TableKind {
    pub const ALL: [TableKind; 4] =
        [TableKind::CellRise, TableKind::CellFall, TableKind::RiseTransition, TableKind::FallTransition];

    pub fn liberty_name(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::CellFall => "cell_fall",
            TableKind::RiseTransition => "rise_transition",
            TableKind::FallTransition => "fall_transition",
        }
    }

    /// The table of this kind, none where the group holds no such table
    pub fn of(self, arc: &TimingArc) -> Option<&Table> {
        match self {
            TableKind::CellRise => arc.cell_rise.as_ref(),
            TableKind::CellFall => Some(&arc.cell_fall),
            TableKind::RiseTransition => arc.rise_transition.as_ref(),
            TableKind::FallTransition => Some(&arc.fall_transition),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Old,
    New,
}

impl Side {
    fn name(self) -> &'static str {
        match self {
            Side::Old => "old",
            Side::New => "new",
        }
    }
}

/// A timing group of an output pin is matched across the two files by its related pin, its
/// timing type and its when condition. The unconditional group has no when.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ArcKey {
    pub related_pin: String,
    pub kind: ArcKind,
    pub when: Option<String>,
}

impl ArcKey {
    /// Fails on a timing type that Pinor does not write
    fn of(arc: &TimingArc) -> Result<ArcKey> {
        let Some(kind) = ArcKind::of_timing_type(&arc.timing_type) else {
            return Err(Error::new(format!(
                "timing from {}: timing_type '{}' is not combinational, three_state_enable, three_state_disable, rising_edge or clear",
                arc.related_pin, arc.timing_type
            )));
        };
        Ok(ArcKey { related_pin: arc.related_pin.clone(), kind, when: arc.when.clone() })
    }

    /// The related pin, followed by the timing type where it is not combinational
    fn related_text(&self) -> String {
        match self.kind {
            ArcKind::Combinational => self.related_pin.clone(),
            kind => format!("{} ({})", self.related_pin, kind.timing_type()),
        }
    }

    fn describe(&self) -> String {
        let from = match self.kind {
            ArcKind::Combinational => format!("timing from {}", self.related_pin),
            kind => format!("{} timing from {}", kind.timing_type(), self.related_pin),
        };
        match &self.when {
            Some(when) => format!("{from} when \"{when}\""),
            None => from,
        }
    }
}

/// One table entry at a grid point that both files hold. Values, the difference and the bound
/// are in library time units.
#[derive(Clone, Debug, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub pin: String,
    pub arc: ArcKey,
    pub kind: TableKind,
    pub index_1: f64,
    pub index_2: f64,
    pub old: f64,
    pub new: f64,
    pub difference: f64,
    pub picoseconds: f64,
    /// Infinite when the old value is zero and the entry moved
    pub percent: f64,
    pub bound: f64,
    pub past: bool,
}

impl Entry {
    /// The difference as a share of the bound, 1 at the bound
    pub fn share(&self) -> f64 {
        self.difference.abs() / self.bound
    }
}

/// Distribution of a list of magnitudes
#[derive(Clone, Debug, PartialEq)]
pub struct Distribution {
    pub median: f64,
    pub p90: f64,
    pub p99: f64,
    pub largest: f64,
}

impl Distribution {
    fn of(mut values: Vec<f64>) -> Distribution {
        values.sort_by(f64::total_cmp);
        Distribution {
            median: nearest_rank(&values, 50),
            p90: nearest_rank(&values, 90),
            p99: nearest_rank(&values, 99),
            largest: nearest_rank(&values, 100),
        }
    }
}

/// Nearest rank: the p-th percentile of n sorted values is the one at rank ceil(p n / 100),
/// counted from 1, so it is always a member of the list. The list must not be empty.
fn nearest_rank(sorted: &[f64], percent: usize) -> f64 {
    let rank = (percent * sorted.len()).div_ceil(100).max(1);
    sorted[rank - 1]
}

/// Entries compared, entries past the bound, the distributions of |difference| and the entry
/// that takes the largest share of its bound (the first one in walk order on a tie)
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub entries: usize,
    pub past: usize,
    pub percent: Distribution,
    pub picoseconds: Distribution,
    pub worst: Entry,
}

impl Summary {
    fn of(entries: &[Entry]) -> Option<Summary> {
        let mut worst = entries.first()?;
        for entry in entries {
            if entry.share() > worst.share() {
                worst = entry;
            }
        }
        Some(Summary {
            entries: entries.len(),
            past: entries.iter().filter(|entry| entry.past).count(),
            percent: Distribution::of(entries.iter().map(|entry| entry.percent.abs()).collect()),
            picoseconds: Distribution::of(entries.iter().map(|entry| entry.picoseconds.abs()).collect()),
            worst: worst.clone(),
        })
    }
}

/// A cell held by both files. It has no summary when the two share no timing group.
#[derive(Clone, Debug, PartialEq)]
pub struct CellRow {
    pub cell: String,
    pub summary: Option<Summary>,
}

/// A cell, an output pin of a shared cell, a timing group of a shared pin or a table of a shared
/// timing group that only one file holds
#[derive(Clone, Debug, PartialEq)]
pub struct OneSided {
    pub side: Side,
    pub cell: String,
    pub pin: Option<String>,
    pub arc: Option<ArcKey>,
    pub table: Option<TableKind>,
}

impl OneSided {
    pub fn describe(&self) -> String {
        match (&self.pin, &self.arc, self.table) {
            (Some(pin), Some(arc), Some(table)) => {
                format!("{} of cell {} pin {pin} {}", table.liberty_name(), self.cell, arc.describe())
            }
            (Some(pin), Some(arc), None) => format!("cell {} pin {pin} {}", self.cell, arc.describe()),
            (Some(pin), None, _) => format!("cell {} pin {pin}", self.cell),
            _ => format!("cell {}", self.cell),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub library: String,
    pub time_unit: String,
    pub entries: Vec<Entry>,
    pub summary: Summary,
    pub cells: Vec<CellRow>,
    pub one_sided: Vec<OneSided>,
}

/// Compares every table entry of `new` with the entry of `old` at the same grid point, over the
/// cells, output pins and timing groups that both hold.
pub fn compare(old: &LibraryOut, new: &LibraryOut) -> Result<Comparison> {
    check_library(Side::Old, old)?;
    check_library(Side::New, new)?;

    // Refuse libraries of other corners or units
    if old.name != new.name {
        return Err(Error::new(format!(
            "old library {} and new library {} are not the same library",
            old.name, new.name
        )));
    }
    let (old_units, new_units) = (&old.header, &new.header);
    if old_units.time_unit != new_units.time_unit || old_units.capacitive_load_unit != new_units.capacitive_load_unit {
        return Err(Error::new(format!(
            "library {}: units differ (old {} and {:?}, new {} and {:?})",
            old.name,
            old_units.time_unit,
            old_units.capacitive_load_unit,
            new_units.time_unit,
            new_units.capacitive_load_unit
        )));
    }
    let scale = Scale::of(old);

    // Walk the cells of the old file, then list the cells that only the new one holds
    let mut entries = Vec::new();
    let mut one_sided = Vec::new();
    let mut cells = Vec::new();
    for old_cell in &old.cells {
        let Some(new_cell) = new.cells.iter().find(|cell| cell.name == old_cell.name) else {
            one_sided.push(OneSided { side: Side::Old, cell: old_cell.name.clone(), pin: None, arc: None, table: None });
            continue;
        };
        let start = entries.len();
        compare_cell(old_cell, new_cell, scale, &mut entries, &mut one_sided)?;
        cells.push(CellRow { cell: old_cell.name.clone(), summary: Summary::of(&entries[start..]) });
    }
    for new_cell in &new.cells {
        if !old.cells.iter().any(|cell| cell.name == new_cell.name) {
            one_sided.push(OneSided { side: Side::New, cell: new_cell.name.clone(), pin: None, arc: None, table: None });
        }
    }

    let Some(summary) = Summary::of(&entries) else {
        return Err(Error::new(format!(
            "library {}: the two files share no table entry ({} cells in both, {} on one side only)",
            old.name,
            cells.len(),
            one_sided.len()
        )));
    };
    Ok(Comparison {
        library: old.name.clone(),
        time_unit: old.header.time_unit.clone(),
        entries,
        summary,
        cells,
        one_sided,
    })
}

/// Picoseconds per library time unit and the floor of the bound in library time units
#[derive(Clone, Copy)]
struct Scale {
    picoseconds: f64,
    floor: f64,
}

impl Scale {
    /// Rounds the whole number of picoseconds in a time unit, so that 1ns gives exactly 1000 and
    /// the floor exactly 0.0001 rather than a value one ulp off.
    fn of(library: &LibraryOut) -> Scale {
        let picoseconds = (library.header.time_scale_s() * 1e12).round();
        Scale { picoseconds, floor: FLOOR_PS / picoseconds }
    }
}

fn timed(pin: &Pin) -> bool {
    pin.direction != "input" || !pin.timings.is_empty()
}

fn timed_pin<'a>(cell: &'a Cell, name: &str) -> Option<&'a Pin> {
    cell.pins.iter().find(|pin| pin.name == name && timed(pin))
}

fn check_library(side: Side, library: &LibraryOut) -> Result<()> {
    let fail = |message: String| Error::new(format!("{} library {}: {message}", side.name(), library.name));
    if library.cells.is_empty() {
        return Err(fail("holds no cells".to_string()));
    }

    // Refuse repeated names, which would make the match ambiguous
    let mut cells = BTreeSet::new();
    for cell in &library.cells {
        if !cells.insert(cell.name.as_str()) {
            return Err(fail(format!("cell {} is given twice", cell.name)));
        }
        let mut pins = BTreeSet::new();
        for pin in &cell.pins {
            if !pins.insert(pin.name.as_str()) {
                return Err(fail(format!("cell {} pin {} is given twice", cell.name, pin.name)));
            }
            let mut arcs = Vec::new();
            for arc in &pin.timings {
                let key = ArcKey::of(arc).map_err(|err| fail(format!("cell {} pin {} {}", cell.name, pin.name, err.message)))?;
                let place = format!("cell {} pin {} {}", cell.name, pin.name, key.describe());
                if arcs.contains(&key) {
                    return Err(fail(format!("{place} is given twice")));
                }
                arcs.push(key);

                // Check shapes and values of every table present
                for kind in TableKind::ALL {
                    if let Some(table) = kind.of(arc) {
                        table.check().map_err(|err| fail(format!("{place} {}: {}", kind.liberty_name(), err.message)))?;
                    }
                }
            }
        }
    }
    Ok(())
}

fn compare_cell(
    old: &Cell,
    new: &Cell,
    scale: Scale,
    entries: &mut Vec<Entry>,
    one_sided: &mut Vec<OneSided>,
) -> Result<()> {
    let lone_pin = |side: Side, pin: &Pin| OneSided {
        side,
        cell: old.name.clone(),
        pin: Some(pin.name.clone()),
        arc: None,
        table: None,
    };
    for old_pin in old.pins.iter().filter(|pin| timed(pin)) {
        let Some(new_pin) = timed_pin(new, &old_pin.name) else {
            one_sided.push(lone_pin(Side::Old, old_pin));
            continue;
        };

        // Match timing groups by related pin, timing type and when
        let old_keys = old_pin.timings.iter().map(ArcKey::of).collect::<Result<Vec<_>>>()?;
        let new_keys = new_pin.timings.iter().map(ArcKey::of).collect::<Result<Vec<_>>>()?;
        for (old_arc, key) in old_pin.timings.iter().zip(old_keys.iter().cloned()) {
            let Some(new_arc) = new_keys.iter().position(|other| *other == key).map(|at| &new_pin.timings[at]) else {
                one_sided.push(OneSided {
                    side: Side::Old,
                    cell: old.name.clone(),
                    pin: Some(old_pin.name.clone()),
                    arc: Some(key),
                    table: None,
                });
                continue;
            };

            // Compare shared tables, list lone ones
            for kind in TableKind::ALL {
                let side = match (kind.of(old_arc), kind.of(new_arc)) {
                    (Some(old_table), Some(new_table)) => {
                        let place = Place { cell: &old.name, pin: &old_pin.name, arc: &key, kind };
                        compare_table(&place, old_table, new_table, scale, entries)?;
                        continue;
                    }
                    (Some(_), None) => Side::Old,
                    (None, Some(_)) => Side::New,
                    (None, None) => continue,
                };
                one_sided.push(OneSided {
                    side,
                    cell: old.name.clone(),
                    pin: Some(old_pin.name.clone()),
                    arc: Some(key.clone()),
                    table: Some(kind),
                });
            }
        }
        for key in new_keys {
            if !old_keys.contains(&key) {
                one_sided.push(OneSided {
                    side: Side::New,
                    cell: old.name.clone(),
                    pin: Some(old_pin.name.clone()),
                    arc: Some(key),
                    table: None,
                });
            }
        }
    }

    for new_pin in new.pins.iter().filter(|pin| timed(pin)) {
        if timed_pin(old, &new_pin.name).is_none() {
            one_sided.push(lone_pin(Side::New, new_pin));
        }
    }
    Ok(())
}

struct Place<'a> {
    cell: &'a str,
    pin: &'a str,
    arc: &'a ArcKey,
    kind: TableKind,
}

fn compare_table(place: &Place, old: &Table, new: &Table, scale: Scale, entries: &mut Vec<Entry>) -> Result<()> {
    // Pair the index points that both grids hold
    let shared = |old_axis: &[f64], new_axis: &[f64]| -> Vec<(usize, usize)> {
        old_axis
            .iter()
            .enumerate()
            .filter_map(|(at, value)| new_axis.iter().position(|other| other == value).map(|other| (at, other)))
            .collect()
    };
    let rows = shared(&old.index_1, &new.index_1);
    let columns = shared(&old.index_2, &new.index_2);
    if rows.is_empty() || columns.is_empty() {
        return Err(Error::new(format!(
            "cell {} pin {} {} {}: the old {}x{} grid and the new {}x{} grid share no index point",
            place.cell,
            place.pin,
            place.arc.describe(),
            place.kind.liberty_name(),
            old.index_1.len(),
            old.index_2.len(),
            new.index_1.len(),
            new.index_2.len()
        )));
    }

    for &(old_row, new_row) in &rows {
        for &(old_column, new_column) in &columns {
            let (before, after) = (old.values[old_row][old_column], new.values[new_row][new_column]);
            let difference = after - before;

            // Give a moved entry with an old value of zero an infinite percentage rather than NaN
            let percent = if difference == 0.0 { 0.0 } else { 100.0 * difference / before.abs() };
            let bound = (RELATIVE_BOUND * before.abs()).max(scale.floor);
            entries.push(Entry {
                cell: place.cell.to_string(),
                pin: place.pin.to_string(),
                arc: place.arc.clone(),
                kind: place.kind,
                index_1: old.index_1[old_row],
                index_2: old.index_2[old_column],
                old: before,
                new: after,
                difference,
                picoseconds: difference * scale.picoseconds,
                percent,
                bound,
                past: difference.abs() > bound,
            });
        }
    }
    Ok(())
}

/// Escapes the bar of a Liberty OR, which would split a Markdown table cell
fn cell_text(text: &str) -> String {
    text.replace('|', "\\|")
}

impl Comparison {
    /// A short Markdown report: a row for each cell, the distribution, the worst entry and what
    /// only one file holds
    pub fn markdown(&self, old_name: &str, new_name: &str) -> String {
        let mut text = String::new();
        let summary = &self.summary;
        let only = |side: Side| self.one_sided.iter().filter(|item| item.side == side && item.pin.is_none()).count();

        // Title and runs
        let _ = writeln!(text, "# Liberty comparison of {new_name} with {old_name}\n");
        let _ = writeln!(
            text,
            "This report compares the tables of library {} from run `{new_name}` with those from run `{old_name}` at the {} entries whose grid points both runs hold.",
            self.library, summary.entries
        );
        let _ = writeln!(
            text,
            "An entry is past its bound when it moved by more than 0.2 % of its old value or 0.1 ps, whichever is larger. Values are in library time units of {}, and percentiles take the nearest rank.",
            self.time_unit
        );

        // Cells
        let _ = writeln!(text, "\n## Cells\n");
        let _ = writeln!(text, "| Cells in both runs | Only in `{old_name}` | Only in `{new_name}` |");
        let _ = writeln!(text, "|---:|---:|---:|");
        let _ = writeln!(text, "| {} | {} | {} |\n", self.cells.len(), only(Side::Old), only(Side::New));
        let _ = writeln!(text, "| Cell | Entries | Past the bound | Median % | Largest % | Largest ps |");
        let _ = writeln!(text, "|---|---:|---:|---:|---:|---:|");
        for row in &self.cells {
            match &row.summary {
                Some(cell) => {
                    let _ = writeln!(
                        text,
                        "| {} | {} | {} | {:.4} | {:.4} | {:.4} |",
                        row.cell,
                        cell.entries,
                        cell.past,
                        cell.percent.median,
                        cell.percent.largest,
                        cell.picoseconds.largest
                    );
                }
                None => {
                    let _ = writeln!(text, "| {} | 0 | 0 | - | - | - |", row.cell);
                }
            }
        }

        // Distribution
        let _ = writeln!(text, "\n## Distribution\n");
        let _ = writeln!(text, "Of {} entries compared, {} are past the bound.\n", summary.entries, summary.past);
        let _ =
            writeln!(text, "| Magnitude of the difference | Median | 90th percentile | 99th percentile | Largest |");
        let _ = writeln!(text, "|---|---:|---:|---:|---:|");
        for (name, spread) in [("%", &summary.percent), ("ps", &summary.picoseconds)] {
            let _ = writeln!(
                text,
                "| {name} | {:.4} | {:.4} | {:.4} | {:.4} |",
                spread.median, spread.p90, spread.p99, spread.largest
            );
        }

        // Worst entry
        let worst = &summary.worst;
        let _ = writeln!(text, "\n## Worst entry\n");
        let _ = writeln!(text, "The worst entry is the one whose difference is the largest share of its bound.\n");
        let _ = writeln!(
            text,
            "| Cell | Pin | Related pin | When | Table | index_1 | index_2 | Old | New | Difference ps | Difference % | Share of bound |"
        );
        let _ = writeln!(text, "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|");
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.4} | {:.4} | {:.3} |",
            worst.cell,
            worst.pin,
            worst.arc.related_text(),
            worst.arc.when.as_deref().map_or("-".to_string(), cell_text),
            worst.kind.liberty_name(),
            worst.index_1,
            worst.index_2,
            worst.old,
            worst.new,
            worst.picoseconds,
            worst.percent,
            worst.share()
        );

        // One side only
        let _ = writeln!(text, "\n## One side only\n");
        if self.one_sided.is_empty() {
            let _ = writeln!(text, "Both runs hold the same cells, output pins, timing groups and tables.");
        } else {
            for item in &self.one_sided {
                let run = match item.side {
                    Side::Old => old_name,
                    Side::New => new_name,
                };
                let _ = writeln!(text, "- {} is only in `{run}`.", item.describe());
            }
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::kit::header::{Header, PgPin};
    use crate::liberty::{Sense, reader, writer};

    fn header() -> Header {
        Header { library: "pinor_compare_tt".to_string(), ..crate::liberty::writer::tests::header() }
    }

    fn supply(name: &str, pg_type: &str) -> PgPin {
        PgPin {
            name: name.to_string(),
            pg_type: pg_type.to_string(),
            voltage_name: name.to_string(),
            related_bias_pin: None,
            physical_connection: None,
        }
    }

    const INDEX_1: &[f64] = &[0.01, 0.5];
    const INDEX_2: &[f64] = &[0.0005, 0.002];

    fn table(index_1: &[f64], index_2: &[f64], value: impl Fn(f64, f64) -> f64) -> Table {
        Table {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values: index_1.iter().map(|&slew| index_2.iter().map(|&load| value(slew, load)).collect()).collect(),
        }
    }

    // One value in every entry of every table
    fn flat(value: f64) -> Table {
        table(INDEX_1, INDEX_2, |_, _| value)
    }

    fn arc(related_pin: &str, when: Option<&str>, tables: [Table; 4]) -> TimingArc {
        let [cell_rise, cell_fall, rise_transition, fall_transition] = tables;
        TimingArc {
            related_pin: related_pin.to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: Sense::Negative,
            when: when.map(str::to_string),
            sdf_cond: when.map(|when| format!("{when} == 1'b1")),
            cell_rise: Some(cell_rise),
            cell_fall,
            rise_transition: Some(rise_transition),
            fall_transition,
        }
    }

    fn plain(related_pin: &str, when: Option<&str>, value: f64) -> TimingArc {
        arc(related_pin, when, [flat(value), flat(value), flat(value), flat(value)])
    }

    fn input(name: &str) -> Pin {
        Pin {
            name: name.to_string(),
            direction: "input".to_string(),
            clock: false,
            function: None,
            three_state: None,
            rise_capacitance: Some(0.0017),
            fall_capacitance: Some(0.0018),
            max_capacitance: None,
            max_transition: Some(1.5),
            timings: Vec::new(),
        }
    }

    fn nand(name: &str, timings: Vec<TimingArc>) -> Cell {
        let output = Pin {
            name: "Y".to_string(),
            direction: "output".to_string(),
            clock: false,
            function: Some("!(A&B)".to_string()),
            three_state: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: Some(0.05),
            max_transition: Some(1.5),
            timings,
        };
        Cell {
            name: name.to_string(),
            area: 3.75,
            pg_pins: vec![supply("VGND", "primary_ground"), supply("VPWR", "primary_power")],
            ff: None,
            pins: vec![input("A"), input("B"), output],
        }
    }

    fn library(run: &str, cells: Vec<Cell>) -> LibraryOut {
        LibraryOut {
            name: "pinor_compare_tt".to_string(),
            header: header(),
            comment: format!("Generated by pinor, run {run}, corner tt"),
            cells,
        }
    }

    // Both runs of one cell with one unconditional group, old and new at every entry of cell_rise
    fn one_arc(old: f64, new: f64) -> (LibraryOut, LibraryOut) {
        let tables = |value: f64| [flat(value), flat(0.1), flat(0.1), flat(0.1)];
        let old = library("old", vec![nand("pinor_test_nand2", vec![arc("A", None, tables(old))])]);
        let new = library("new", vec![nand("pinor_test_nand2", vec![arc("A", None, tables(new))])]);
        (old, new)
    }

    fn fails(old: &LibraryOut, new: &LibraryOut, words: &[&str]) {
        let err = compare(old, new).unwrap_err();
        println!("  {err}");
        for word in words {
            assert!(err.message.contains(word), "{err} does not name {word}");
        }
    }

    #[test]
    fn bound_is_the_larger_of_percent_and_picoseconds() {
        println!("entries just inside and just past the bound");
        let cases = [
            // Percent regime: 0.2 % of 1 ns is 2 ps
            (1.0, 1.00199, false),
            (1.0, 1.00201, true),
            (1.0, 0.99801, false),
            (1.0, 0.99799, true),
            // Picosecond regime: 0.2 % of 20 ps is 0.04 ps, below the 0.1 ps floor
            (0.02, 0.020099, false),
            (0.02, 0.020101, true),
            (0.02, 0.019901, false),
            (0.02, 0.019899, true),
            // Past the floor but inside 0.2 % of 100 ps
            (0.1, 0.10015, false),
        ];
        for (old_value, new_value, past) in cases {
            let (old, new) = one_arc(old_value, new_value);
            let comparison = compare(&old, &new).unwrap();
            let entry = &comparison.entries[0];
            println!(
                "  old {old_value} new {new_value}: {:+.5} ps, {:+.4} %, bound {} ns, share {:.4}, past {}",
                entry.picoseconds,
                entry.percent,
                entry.bound,
                entry.share(),
                entry.past
            );
            assert_eq!(entry.past, past, "old {old_value} new {new_value}");
            assert_eq!(entry.bound, if old_value == 0.02 { 0.0001 } else { 0.002 * old_value });
            assert_eq!(comparison.entries.len(), 16);
            let past_count = comparison.entries.iter().filter(|entry| entry.past).count();
            assert_eq!(comparison.summary.past, past_count);
            assert_eq!(past_count, if past { 4 } else { 0 });
            assert!((entry.difference - (new_value - old_value)).abs() < 1e-15);
            assert!((entry.picoseconds - 1000.0 * (new_value - old_value)).abs() < 1e-12);
        }
    }

    #[test]
    fn worst_entry_is_the_largest_share_of_its_bound() {
        println!("picking the worst entry in both orders");

        // A large move far inside its bound against a small move close to its bound
        let large = (1.0, 1.0015);
        let close = (0.02, 0.02009);
        for order in [[large, close], [close, large]] {
            let cells = |pick: fn((f64, f64)) -> f64| {
                let mut cells = Vec::new();
                for (name, values) in ["pinor_test_a", "pinor_test_b"].iter().zip(order) {
                    let tables = [flat(pick(values)), flat(0.1), flat(0.1), flat(0.1)];
                    cells.push(nand(name, vec![arc("A", None, tables)]));
                }
                cells
            };
            let old = library("old", cells(|(old, _)| old));
            let new = library("new", cells(|(_, new)| new));
            let comparison = compare(&old, &new).unwrap();
            let worst = &comparison.summary.worst;
            println!(
                "  order {order:?}: worst {} {} old {} new {} share {:.3}, largest {:.3} ps",
                worst.cell,
                worst.kind.liberty_name(),
                worst.old,
                worst.new,
                worst.share(),
                comparison.summary.picoseconds.largest
            );
            assert_eq!((worst.old, worst.new), close);
            assert_eq!(worst.kind, TableKind::CellRise);
            assert!((comparison.summary.picoseconds.largest - 1.5).abs() < 1e-9);
            assert_eq!(comparison.summary.past, 0);
        }
    }

    #[test]
    fn only_shared_grid_points_are_compared() {
        println!("comparing a 2x2 grid with a 3x3 grid that adds the midpoints");
        let old_tables = |shift: f64| {
            [0.0, 0.001, 0.002, 0.003]
                .map(|offset| table(INDEX_1, INDEX_2, |slew, load| 0.05 + slew + 10.0 * load + offset + shift))
        };
        let index_1 = [0.01, 0.255, 0.5];
        let index_2 = [0.0005, 0.00125, 0.002];

        // Shift the midpoints far away so that any use of them shows
        let new_tables = [0.0, 0.001, 0.002, 0.003].map(|offset| {
            table(&index_1, &index_2, |slew, load| {
                let midpoint = slew == 0.255 || load == 0.00125;
                0.05 + slew + 10.0 * load + offset + if midpoint { 1.0 } else { 0.000001 }
            })
        });
        let old = library("old", vec![nand("pinor_test_nand2", vec![arc("A", None, old_tables(0.0))])]);
        let new = library("new", vec![nand("pinor_test_nand2", vec![arc("A", None, new_tables)])]);

        // Go through the printed text, as the files are read
        let old = reader::read(&writer::write(&old).unwrap(), "old.lib").unwrap();
        let new = reader::read(&writer::write(&new).unwrap(), "new.lib").unwrap();
        let comparison = compare(&old, &new).unwrap();
        for entry in comparison.entries.iter().take(4) {
            println!(
                "  {} at ({}, {}): old {} new {} ({:+.4} ps)",
                entry.kind.liberty_name(),
                entry.index_1,
                entry.index_2,
                entry.old,
                entry.new,
                entry.picoseconds
            );
        }
        assert_eq!(comparison.entries.len(), 16);
        for entry in &comparison.entries {
            assert!(INDEX_1.contains(&entry.index_1) && INDEX_2.contains(&entry.index_2));
            assert!((entry.picoseconds - 0.001).abs() < 1e-9, "{entry:?}");
        }
        assert_eq!(comparison.summary.past, 0);
        assert!(comparison.one_sided.is_empty());
    }

    #[test]
    fn one_sided_cells_pins_and_arcs_are_listed() {
        println!("listing what only one file holds");
        let old = library(
            "old",
            vec![
                nand("pinor_test_a", vec![plain("A", None, 0.1), plain("B", Some("A"), 0.1)]),
                nand("pinor_test_b", vec![plain("A", None, 0.1)]),
                nand("pinor_test_d", vec![plain("A", None, 0.1)]),
            ],
        );

        // The new pinor_test_d has no output pin
        let mut without_output = nand("pinor_test_d", Vec::new());
        without_output.pins.pop();
        let new = library(
            "new",
            vec![
                nand("pinor_test_a", vec![plain("A", None, 0.1), plain("B", Some("A|!A"), 0.1)]),
                nand("pinor_test_c", vec![plain("A", None, 0.1)]),
                without_output,
            ],
        );
        let comparison = compare(&old, &new).unwrap();
        let listed: Vec<String> =
            comparison.one_sided.iter().map(|item| format!("{} {}", item.side.name(), item.describe())).collect();
        for line in &listed {
            println!("  {line}");
        }
        assert_eq!(
            listed,
            [
                "old cell pinor_test_a pin Y timing from B when \"A\"",
                "new cell pinor_test_a pin Y timing from B when \"A|!A\"",
                "old cell pinor_test_b",
                "old cell pinor_test_d pin Y",
                "new cell pinor_test_c",
            ]
        );
        assert_eq!(comparison.entries.len(), 16);
        assert_eq!(comparison.cells.len(), 2);
        assert_eq!(comparison.cells[1].summary, None);

        let report = comparison.markdown("old-run", "new-run");
        println!("{report}");
        assert!(report.contains(
            "| Cells in both runs | Only in `old-run` | Only in `new-run` |\n|---:|---:|---:|\n| 2 | 1 | 1 |"
        ));
        assert!(report.contains("- cell pinor_test_c is only in `new-run`."));
        assert!(report.contains("| pinor_test_d | 0 | 0 | - | - | - |"));
    }

    #[test]
    fn garbled_input_fails() {
        println!("refusing garbled or unmatched input");

        // Values that are not finite
        let (old, mut new) = one_arc(0.1, 0.1);
        new.cells[0].pins[2].timings[0].fall_transition.values[1][0] = f64::NAN;
        fails(&old, &new, &["new library", "cell pinor_test_nand2", "fall_transition", "not finite"]);
        let (mut old, new) = one_arc(0.1, 0.1);
        old.cells[0].pins[2].timings[0].cell_rise.as_mut().unwrap().values[0][1] = f64::INFINITY;
        fails(&old, &new, &["old library", "cell pinor_test_nand2", "cell_rise", "not finite"]);

        // Grids without a shared point on one axis
        let (old, mut new) = one_arc(0.1, 0.1);
        new.cells[0].pins[2].timings[0].rise_transition.as_mut().unwrap().index_2 = vec![0.0006, 0.002001];
        fails(&old, &new, &["cell pinor_test_nand2", "rise_transition", "share no index point"]);

        // An empty library on either side
        let (old, mut new) = one_arc(0.1, 0.1);
        new.cells.clear();
        fails(&old, &new, &["new library", "holds no cells"]);
        fails(&new, &old, &["old library", "holds no cells"]);

        // No cell in common
        let (old, mut new) = one_arc(0.1, 0.1);
        new.cells[0].name = "pinor_test_nor2".to_string();
        fails(&old, &new, &["share no table entry"]);

        // A timing group given twice
        let (mut old, new) = one_arc(0.1, 0.1);
        let twice = old.cells[0].pins[2].timings[0].clone();
        old.cells[0].pins[2].timings.push(twice);
        fails(&old, &new, &["cell pinor_test_nand2 pin Y timing from A is given twice"]);

        // Units or corners that differ
        let (old, mut new) = one_arc(0.1, 0.1);
        new.header.time_unit = "1ps".to_string();
        fails(&old, &new, &["units differ"]);
        let (old, mut new) = one_arc(0.1, 0.1);
        new.name = "pinor_compare_ss".to_string();
        fails(&old, &new, &["not the same library"]);
    }

    #[test]
    fn nearest_rank_percentiles() {
        let sorted = [15.0, 20.0, 35.0, 40.0, 50.0];
        for (percent, want) in [(5, 15.0), (20, 15.0), (30, 20.0), (40, 20.0), (50, 35.0), (90, 50.0), (100, 50.0)] {
            let found = nearest_rank(&sorted, percent);
            println!("  {percent}th percentile of {sorted:?}: {found}");
            assert_eq!(found, want);
        }
        assert_eq!(nearest_rank(&[7.0], 1), 7.0);

        // A hundred values 1 to 100 give each percentile its own value
        let hundred: Vec<f64> = (1..=100).map(f64::from).collect();
        let spread = Distribution::of(hundred.iter().rev().copied().collect());
        println!("  1 to 100: {spread:?}");
        assert_eq!(spread, Distribution { median: 50.0, p90: 90.0, p99: 99.0, largest: 100.0 });
    }

    #[test]
    fn committed_libraries_match_themselves() {
        for library in ["hd", "hdll"] {
            let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib").join(library).join("tt.lib");
            println!("comparing {} with itself", path.display());
            let text = std::fs::read_to_string(&path).unwrap();
            let read = reader::read(&text, &path.display().to_string()).unwrap();
            let comparison = compare(&read, &read).unwrap();
            println!("{}", comparison.markdown(&format!("{library} committed"), &format!("{library} committed")));
            assert!(comparison.summary.entries > 0);
            assert!(comparison.entries.iter().all(|entry| entry.difference == 0.0 && entry.percent == 0.0));
            assert_eq!(comparison.summary.past, 0);
            assert_eq!(comparison.summary.picoseconds.largest, 0.0);
            assert!(comparison.one_sided.is_empty());
            assert_eq!(comparison.cells.len(), read.cells.len());

            // Every entry of every table is compared
            let total: usize = read
                .cells
                .iter()
                .flat_map(|cell| &cell.pins)
                .flat_map(|pin| &pin.timings)
                .flat_map(|arc| TableKind::ALL.into_iter().filter_map(|kind| kind.of(arc)))
                .map(|table| table.index_1.len() * table.index_2.len())
                .sum();
            assert_eq!(comparison.summary.entries, total);
        }
    }
    fn typed(related_pin: &str, timing_type: &str, sense: Sense, value: f64) -> TimingArc {
        TimingArc { timing_type: timing_type.to_string(), timing_sense: sense, ..plain(related_pin, None, value) }
    }

    /// A three-state buffer, Z = A while TE_B is low
    fn ebufn(name: &str, timings: Vec<TimingArc>) -> Cell {
        let output = Pin {
            name: "Z".to_string(),
            direction: "output".to_string(),
            clock: false,
            function: Some("(A)".to_string()),
            three_state: Some("(TE_B)".to_string()),
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: Some(0.05),
            max_transition: Some(1.5),
            timings,
        };
        Cell {
            name: name.to_string(),
            area: 10.0,
            pg_pins: vec![supply("VGND", "primary_ground"), supply("VPWR", "primary_power")],
            ff: None,
            pins: vec![input("A"), input("TE_B"), output],
        }
    }

    /// The buffer's three groups at 0.1, 0.2 and 0.3 ns, the enable group moved by `moved` ns
    fn ebufn_groups(moved: f64) -> [TimingArc; 3] {
        [
            typed("A", "combinational", Sense::Positive, 0.1),
            typed("TE_B", "three_state_enable", Sense::Negative, 0.2 + moved),
            typed("TE_B", "three_state_disable", Sense::Positive, 0.3),
        ]
    }

    #[test]
    fn enable_and_disable_groups_are_matched_apart() {
        let old_groups = ebufn_groups(0.0);
        let new_groups = ebufn_groups(0.00015);
        let orders = [([0, 1, 2], [0, 1, 2]), ([0, 1, 2], [2, 0, 1]), ([2, 1, 0], [0, 1, 2]), ([1, 2, 0], [2, 1, 0])];
        for (old_order, new_order) in orders {
            println!("old order {old_order:?}, new order {new_order:?}");
            let old = library("old", vec![ebufn("pinor_test_ebufn", old_order.map(|at| old_groups[at].clone()).to_vec())]);
            let new = library("new", vec![ebufn("pinor_test_ebufn", new_order.map(|at| new_groups[at].clone()).to_vec())]);

            // Go through the printed text, as the files are read
            let old = reader::read(&writer::write(&old).unwrap(), "old.lib").unwrap();
            let new = reader::read(&writer::write(&new).unwrap(), "new.lib").unwrap();
            let comparison = compare(&old, &new).unwrap();
            assert_eq!(comparison.entries.len(), 48);
            assert!(comparison.one_sided.is_empty());
            for kind in [ArcKind::Combinational, ArcKind::Enable, ArcKind::Disable] {
                let entries: Vec<&Entry> = comparison.entries.iter().filter(|entry| entry.arc.kind == kind).collect();
                let (old_value, new_value) = match kind {
                    ArcKind::Combinational => (0.1, 0.1),
                    ArcKind::Enable => (0.2, 0.20015),
                    ArcKind::Disable => (0.3, 0.3),
                    ArcKind::RisingEdge | ArcKind::Clear => unreachable!("the sample holds no flip-flop"),
                };
                println!(
                    "  {}: {} entries, old {:?}, new {:?}",
                    kind.timing_type(),
                    entries.len(),
                    entries.first().map(|entry| entry.old),
                    entries.first().map(|entry| entry.new)
                );
                assert_eq!(entries.len(), 16);
                assert!(entries.iter().all(|entry| entry.old == old_value && entry.new == new_value), "{}", kind.timing_type());
            }
            assert_eq!(comparison.summary.past, 0);

            let worst = &comparison.summary.worst;
            assert_eq!((worst.arc.related_pin.as_str(), worst.arc.kind), ("TE_B", ArcKind::Enable));
            let report = comparison.markdown("old-run", "new-run");
            assert!(report.contains("| pinor_test_ebufn | Z | TE_B (three_state_enable) | - | cell_rise |"), "{report}");
        }

        println!("describing groups of each timing type");
        for (kind, when, text) in [
            (ArcKind::Combinational, None, "timing from TE_B"),
            (ArcKind::Enable, None, "three_state_enable timing from TE_B"),
            (ArcKind::Disable, Some("!E2"), "three_state_disable timing from TE_B when \"!E2\""),
        ] {
            let key = ArcKey { related_pin: "TE_B".to_string(), kind, when: when.map(str::to_string) };
            println!("  {}", key.describe());
            assert_eq!(key.describe(), text);
        }
    }

    #[test]
    fn group_of_one_timing_type_on_one_side_only_is_listed() {
        let [combinational, enable, disable] = ebufn_groups(0.0);
        let whole = library("old", vec![ebufn("pinor_test_ebufn", vec![combinational.clone(), enable.clone(), disable.clone()])]);
        for (lacking, kept, words) in [
            (ArcKind::Disable, vec![combinational.clone(), enable.clone()], "three_state_disable timing from TE_B"),
            (ArcKind::Enable, vec![disable.clone(), combinational.clone()], "three_state_enable timing from TE_B"),
        ] {
            let part = library("new", vec![ebufn("pinor_test_ebufn", kept)]);
            for (old, new, side) in [(&whole, &part, Side::Old), (&part, &whole, Side::New)] {
                let comparison = compare(old, new).unwrap();
                let listed: Vec<String> =
                    comparison.one_sided.iter().map(|item| format!("{} {}", item.side.name(), item.describe())).collect();
                println!("  without {} on the other side: {listed:?}", lacking.timing_type());
                assert_eq!(listed, [format!("{} cell pinor_test_ebufn pin Z {words}", side.name())]);
                assert_eq!(comparison.entries.len(), 32);
                assert!(comparison.entries.iter().all(|entry| entry.arc.kind != lacking && entry.difference == 0.0));
                let report = comparison.markdown("old-run", "new-run");
                let run = if side == Side::Old { "old-run" } else { "new-run" };
                assert!(report.contains(&format!("- cell pinor_test_ebufn pin Z {words} is only in `{run}`.")), "{report}");
            }
        }
    }

    #[test]
    fn garbled_or_repeated_timing_type_fails() {
        println!("refusing a garbled timing_type on either side");
        let good = library("good", vec![ebufn("pinor_test_ebufn", ebufn_groups(0.0).to_vec())]);
        let mut groups = ebufn_groups(0.0);
        groups[2].timing_type = "three_state_sideways".to_string();
        let garbled = library("garbled", vec![ebufn("pinor_test_ebufn", groups.to_vec())]);
        let words = "cell pinor_test_ebufn pin Z timing from TE_B: timing_type 'three_state_sideways' is not combinational, three_state_enable, three_state_disable, rising_edge or clear";
        fails(&garbled, &good, &["old library", words]);
        fails(&good, &garbled, &["new library", words]);

        println!("an enable and a disable group of one pin are no repeat, two enable groups are");
        let [combinational, enable, _] = ebufn_groups(0.0);
        let twice = library("twice", vec![ebufn("pinor_test_ebufn", vec![combinational, enable.clone(), enable])]);
        fails(&twice, &good, &["old library", "cell pinor_test_ebufn pin Z three_state_enable timing from TE_B is given twice"]);
        assert!(compare(&good, &good).is_ok());
    }

    /// A flip-flop whose Q has a rising_edge group from CLK and a clear group from RESET_B that
    /// holds fall tables alone
    fn dff(rising: f64, clear: f64) -> Cell {
        let output = Pin {
            name: "Q".to_string(),
            direction: "output".to_string(),
            clock: false,
            function: Some("IQ".to_string()),
            three_state: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: Some(0.05),
            max_transition: Some(1.5),
            timings: vec![
                typed("CLK", "rising_edge", Sense::NonUnate, rising),
                TimingArc { cell_rise: None, rise_transition: None, ..typed("RESET_B", "clear", Sense::Positive, clear) },
            ],
        };
        Cell {
            name: "nokit__dff".to_string(),
            area: 25.0,
            pg_pins: vec![supply("VGND", "primary_ground"), supply("VPWR", "primary_power")],
            ff: Some(crate::liberty::FlipFlop::dfrtp()),
            pins: vec![Pin { clock: true, ..input("CLK") }, input("D"), input("RESET_B"), output],
        }
    }

    #[test]
    fn table_on_one_side_only_is_listed_and_tables_on_neither_are_skipped() {
        println!("comparing a flip-flop whose clear group holds fall tables alone");
        let old = library("old", vec![dff(0.3, 0.4)]);
        let new = library("new", vec![dff(0.3, 0.4002)]);

        // Go through the printed text, as the files are read
        let old = reader::read(&writer::write(&old).unwrap(), "old.lib").unwrap();
        let new = reader::read(&writer::write(&new).unwrap(), "new.lib").unwrap();
        let comparison = compare(&old, &new).unwrap();
        let count = |kind: ArcKind| comparison.entries.iter().filter(|entry| entry.arc.kind == kind).count();
        println!("  rising_edge entries {}, clear entries {}", count(ArcKind::RisingEdge), count(ArcKind::Clear));
        assert_eq!((count(ArcKind::RisingEdge), count(ArcKind::Clear)), (16, 8));
        assert!(comparison.entries.iter().filter(|entry| entry.arc.kind == ArcKind::Clear).all(|entry| {
            matches!(entry.kind, TableKind::CellFall | TableKind::FallTransition) && (entry.new - 0.4002).abs() < 1e-12
        }));
        assert!(comparison.one_sided.is_empty());

        println!("listing a cell_rise that one side holds alone");
        let mut with_rise = dff(0.3, 0.4);
        with_rise.pins[3].timings[1].cell_rise = Some(flat(0.4));
        let with_rise = library("rise", vec![with_rise]);
        let without = library("plain", vec![dff(0.3, 0.4)]);
        for (old, new, side, run) in [(&with_rise, &without, Side::Old, "old-run"), (&without, &with_rise, Side::New, "new-run")] {
            let comparison = compare(old, new).unwrap();
            let listed: Vec<String> =
                comparison.one_sided.iter().map(|item| format!("{} {}", item.side.name(), item.describe())).collect();
            println!("  {listed:?}");
            assert_eq!(listed, [format!("{} cell_rise of cell nokit__dff pin Q clear timing from RESET_B", side.name())]);
            assert_eq!(comparison.entries.len(), 24);
            let report = comparison.markdown("old-run", "new-run");
            assert!(report.contains(&format!("- cell_rise of cell nokit__dff pin Q clear timing from RESET_B is only in `{run}`.")), "{report}");
            assert!(report.contains("| Cells in both runs | Only in `old-run` | Only in `new-run` |\n|---:|---:|---:|\n| 1 | 0 | 0 |"));
        }
    }
}

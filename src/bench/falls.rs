// Falling entries

use std::fmt::Write as _;
use std::path::Path;

use crate::bench::compare::TableKind;
use crate::characterize::write::Written;
use crate::kit::header::{Header, KitCell, read_cell, read_header};
use crate::kit::{Corner, Library, liberty};
use crate::liberty::arcs::{ArcSpec, derive};
use crate::liberty::{Cell, LibraryOut, Sense, Table, TimingArc, function};
use crate::{Error, Result};

/// Relative distance within which a kit index point is taken as a point of Pinor's grid. Kit
/// points pass into Pinor's grid unchanged, so this only absorbs rounding in a change of unit.
const ON_GRID: f64 = 1e-9;

/// An entry smaller than the entry at the next smaller load in its ramp row. The ramp, loads and
/// values are in library units, the lower load first.
#[derive(Clone, Debug, PartialEq)]
pub struct Fall {
    pub ramp: f64,
    pub loads: [f64; 2],
    pub values: [f64; 2],
}

impl Fall {
    pub fn size(&self) -> f64 {
        self.values[0] - self.values[1]
    }

    /// The fall as a share of the lower-load value in per cent, none when that value is zero
    pub fn percent(&self) -> Option<f64> {
        percent(self.values)
    }
}

fn percent(values: [f64; 2]) -> Option<f64> {
    (values[0] != 0.0).then(|| 100.0 * (values[0] - values[1]) / values[0].abs())
}

/// Every falling entry of one table, row by row. Equal neighbours are no fall, and a table that
/// fails its check fails here too.
pub fn falls(table: &Table) -> Result<Vec<Fall>> {
    table.check()?;
    let mut found = Vec::new();
    for (&ramp, row) in table.index_1.iter().zip(&table.values) {
        for load in 1..row.len() {
            if row[load] < row[load - 1] {
                found.push(Fall {
                    ramp,
                    loads: [table.index_2[load - 1], table.index_2[load]],
                    values: [row[load - 1], row[load]],
                });
            }
        }
    }
    Ok(found)
}

/// Picoseconds per library time unit and femtofarads per library capacitance unit
#[derive(Clone, Copy, Debug, PartialEq)]
struct Units {
    picoseconds: f64,
    femtofarads: f64,
}

impl Units {
    fn of(header: &Header) -> Units {
        Units { picoseconds: header.time_scale_s() * 1e12, femtofarads: header.cap_scale_f() * 1e15 }
    }
}

/// One timing group of either side with its delay and transition tables
struct Timing<'a> {
    pin: &'a str,
    related_pin: &'a str,
    when: Option<&'a str>,
    sense: Option<Sense>,
    tables: Vec<(TableKind, Table)>,
}

/// One fall of one table of one timing group
#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub when: Option<String>,
    pub sense: Option<Sense>,
    /// The when, or "-" without one. A group without when that shares its pin pair with another
    /// such group also names its sense.
    pub state: String,
    pub kind: TableKind,
    pub fall: Fall,
}

impl Listed {
    fn arc(&self) -> String {
        format!("{}->{}", self.related_pin, self.pin)
    }
}

fn list(source: &str, cell: &str, timings: &[Timing]) -> Result<Vec<Listed>> {
    let mut listed = Vec::new();
    for timing in timings {
        // Name the sense where the when alone does not tell groups apart
        let shared = timings
            .iter()
            .filter(|other| other.when.is_none() && other.pin == timing.pin && other.related_pin == timing.related_pin)
            .count()
            > 1;
        let state = match (timing.when, timing.sense) {
            (Some(when), _) => when.to_string(),
            (None, Some(sense)) if shared => format!("- ({})", sense.liberty_name()),
            (None, _) => "-".to_string(),
        };

        for (kind, table) in &timing.tables {
            let found = falls(table).map_err(|err| {
                Error::new(format!(
                    "{source} {cell} {}->{} {state} {}: {}",
                    timing.related_pin,
                    timing.pin,
                    kind.liberty_name(),
                    err.message
                ))
            })?;
            listed.extend(found.into_iter().map(|fall| Listed {
                cell: cell.to_string(),
                pin: timing.pin.to_string(),
                related_pin: timing.related_pin.to_string(),
                when: timing.when.map(str::to_string),
                sense: timing.sense,
                state: state.clone(),
                kind: *kind,
                fall,
            }));
        }
    }
    Ok(listed)
}

fn pinor_timings(cell: &Cell) -> Vec<Timing<'_>> {
    cell.pins
        .iter()
        .flat_map(|pin| {
            pin.timings.iter().map(move |arc| Timing {
                pin: &pin.name,
                related_pin: &arc.related_pin,
                when: arc.when.as_deref(),
                sense: Some(arc.timing_sense),
                tables: TableKind::ALL.iter().map(|&kind| (kind, kind.of(arc).clone())).collect(),
            })
        })
        .collect()
}

fn sense_named(name: &str) -> Result<Sense> {
    [Sense::Positive, Sense::Negative, Sense::NonUnate]
        .into_iter()
        .find(|sense| sense.liberty_name() == name)
        .ok_or_else(|| Error::new(format!("timing_sense '{name}' is not understood")))
}

/// The kit's timing groups of the pin pairs that Pinor wrote for one cell
fn kit_timings<'a>(kit: &'a KitCell, cell: &Cell, file: &str) -> Result<Vec<Timing<'a>>> {
    let pairs: Vec<(&str, &str)> = cell
        .pins
        .iter()
        .flat_map(|pin| pin.timings.iter().map(move |arc| (pin.name.as_str(), arc.related_pin.as_str())))
        .collect();
    let mut timings = Vec::new();
    for timing in kit.timings.iter().filter(|timing| pairs.contains(&(timing.pin.as_str(), timing.related_pin.as_str()))) {
        let sense = timing
            .timing_sense
            .as_deref()
            .map(sense_named)
            .transpose()
            .map_err(|err| Error::new(format!("{file}: {} {}->{}: {}", kit.name, timing.related_pin, timing.pin, err.message)))?;
        let tables = TableKind::ALL
            .iter()
            .flat_map(|&kind| {
                timing.tables.iter().filter(move |table| table.kind == kind.liberty_name()).map(move |table| {
                    let grid = Table { index_1: table.index_1.clone(), index_2: table.index_2.clone(), values: table.values.clone() };
                    (kind, grid)
                })
            })
            .collect();
        timings.push(Timing { pin: &timing.pin, related_pin: &timing.related_pin, when: timing.when.as_deref(), sense, tables });
    }
    Ok(timings)
}

/// The side states of a pin pair that a timing group stands for: those that satisfy its when and,
/// for a unate group, have its sense.
fn states(spec: &ArcSpec, when: Option<&str>, sense: Option<Sense>) -> Result<Vec<usize>> {
    let arc = format!("{}->{}", spec.input, spec.output);
    let condition = match when {
        Some(text) => {
            let condition =
                function::parse(text).map_err(|err| Error::new(format!("{arc}: when \"{text}\": {}", err.message)))?;
            let side: Vec<&str> = spec.states.iter().flat_map(|(state, _)| state.values.iter().map(|(name, _)| name.as_str())).collect();
            if let Some(other) = condition.variables().into_iter().find(|name| !side.contains(&name.as_str())) {
                return Err(Error::new(format!("{arc}: when \"{text}\" names {other}, which is no side input")));
            }
            Some(condition)
        }
        None => None,
    };

    let mut chosen = Vec::new();
    for (index, (state, state_sense)) in spec.states.iter().enumerate() {
        let held = condition.as_ref().is_none_or(|condition| {
            condition.eval(&|name: &str| state.values.iter().any(|(side, value)| side == name && *value))
        });
        let sensed = match sense {
            Some(Sense::Positive | Sense::Negative) => sense == Some(*state_sense),
            _ => true,
        };
        if held && sensed {
            chosen.push(index);
        }
    }
    Ok(chosen)
}

/// Pinor's timing group of a pin pair that stands for the same side states as a kit group, judged
/// by the meaning of the two whens rather than their text. None when no group does.
pub fn matching_arc<'a>(
    cell: &'a Cell,
    pin: &str,
    related_pin: &str,
    when: Option<&str>,
    sense: Option<Sense>,
) -> Result<Option<&'a TimingArc>> {
    let fail = |message: String| Error::new(format!("{} {related_pin}->{pin}: {message}", cell.name));
    let output = cell.pins.iter().find(|candidate| candidate.name == pin).ok_or_else(|| fail("no such output".to_string()))?;
    let function = output.function.as_deref().ok_or_else(|| fail("the output has no function, so its states are unknown".to_string()))?;
    let inputs: Vec<String> =
        cell.pins.iter().filter(|candidate| candidate.direction == "input").map(|candidate| candidate.name.clone()).collect();
    let specs = derive(&inputs, pin, function).map_err(|err| fail(err.message))?;
    let spec = specs
        .iter()
        .find(|spec| spec.input == related_pin)
        .ok_or_else(|| fail(format!("{pin} does not follow {related_pin}")))?;

    let wanted = states(spec, when, sense).map_err(|err| fail(err.message))?;
    if wanted.is_empty() {
        return Ok(None);
    }
    for arc in output.timings.iter().filter(|arc| arc.related_pin == related_pin) {
        if states(spec, arc.when.as_deref(), Some(arc.timing_sense)).map_err(|err| fail(err.message))? == wanted {
            return Ok(Some(arc));
        }
    }
    Ok(None)
}

/// What Pinor's table holds at a kit fall
#[derive(Clone, Debug, PartialEq)]
pub enum Answer {
    /// Pinor's values at the lower and the higher load, in ps
    Values([f64; 2]),
    /// No Pinor group stands for the kit group's states
    NoArc,
    /// The kit index point that Pinor's grid lacks
    OffGrid(String),
}

fn answer(cell: &Cell, kit_fall: &Listed, kit: Units, pinor: Units) -> Result<Answer> {
    let Some(arc) = matching_arc(cell, &kit_fall.pin, &kit_fall.related_pin, kit_fall.when.as_deref(), kit_fall.sense)? else {
        return Ok(Answer::NoArc);
    };
    let table = kit_fall.kind.of(arc);
    table.check().map_err(|err| Error::new(format!("Pinor {} {} {}: {}", cell.name, kit_fall.arc(), kit_fall.kind.liberty_name(), err.message)))?;
    let find = |axis: &[f64], scale: f64, wanted: f64| {
        axis.iter().position(|&point| (point * scale - wanted).abs() <= ON_GRID * wanted.abs())
    };

    // Find the ramp and both loads on Pinor's grid
    let ramp = kit_fall.fall.ramp * kit.picoseconds;
    let Some(row) = find(&table.index_1, pinor.picoseconds, ramp) else {
        return Ok(Answer::OffGrid(format!("no {:.4} ns ramp", ramp / 1000.0)));
    };
    let mut columns = [0; 2];
    for (column, load) in columns.iter_mut().zip(kit_fall.fall.loads) {
        let load = load * kit.femtofarads;
        match find(&table.index_2, pinor.femtofarads, load) {
            Some(found) => *column = found,
            None => return Ok(Answer::OffGrid(format!("no {load:.3} fF load"))),
        }
    }
    Ok(Answer::Values(columns.map(|column| table.values[row][column] * pinor.picoseconds)))
}

/// Escapes the bar of a Liberty OR, which would split a Markdown table cell
fn cell_text(text: &str) -> String {
    text.replace('|', "\\|")
}

fn percent_text(share: Option<f64>) -> String {
    share.map_or("-".to_string(), |share| format!("{share:.3}"))
}

fn fall_row(source: &str, listed: &Listed, units: Units) -> String {
    let fall = &listed.fall;
    format!(
        "| {source} | {} | {} | {} | {} | {:.4} | {:.3} | {:.3} | {:.2} | {:.2} | {:.2} | {} |",
        listed.cell,
        listed.arc(),
        cell_text(&listed.state),
        listed.kind.liberty_name(),
        fall.ramp * units.picoseconds / 1000.0,
        fall.loads[0] * units.femtofarads,
        fall.loads[1] * units.femtofarads,
        fall.values[0] * units.picoseconds,
        fall.values[1] * units.picoseconds,
        fall.size() * units.picoseconds,
        percent_text(fall.percent())
    )
}

fn answer_text(answer: &Answer) -> (String, String, String) {
    match answer {
        Answer::Values([lower, higher]) => {
            let verdict = if higher < lower {
                format!("falls {:.2} ps ({} %)", lower - higher, percent_text(percent([*lower, *higher])))
            } else if higher > lower {
                format!("rises {:.2} ps", higher - lower)
            } else {
                "holds equal".to_string()
            };
            (format!("{lower:.2}"), format!("{higher:.2}"), verdict)
        }
        Answer::NoArc => ("-".to_string(), "-".to_string(), "has no group of this state".to_string()),
        Answer::OffGrid(point) => ("-".to_string(), "-".to_string(), format!("has {point} on its grid")),
    }
}

/// One library and corner of the section, from the run's library and the kit's parsed Liberty
fn library_section(library: Library, corner: &str, written: &LibraryOut, kit: &liberty::Group, file: &str) -> Result<String> {
    let kit_units = Units::of(&read_header(kit, file)?);
    let pinor_units = Units::of(&written.header);

    // List the falls of both sides
    let mut pinor_falls = Vec::new();
    let mut kit_falls = Vec::new();
    for cell in &written.cells {
        let kit_cell = read_cell(kit, file, &cell.name)?;
        pinor_falls.extend(list("Pinor", &cell.name, &pinor_timings(cell))?);
        kit_falls.extend(list(&format!("kit {file}"), &cell.name, &kit_timings(&kit_cell, cell, file)?)?);
    }

    // Look up Pinor's values at each kit fall
    let mut answers = Vec::new();
    for kit_fall in &kit_falls {
        let cell = written.cells.iter().find(|cell| cell.name == kit_fall.cell).expect("kit falls come from written cells");
        answers.push(answer(cell, kit_fall, kit_units, pinor_units)?);
    }

    let mut text = String::new();
    let _ = writeln!(text, "\n### {library} {corner}\n");
    let _ = writeln!(
        text,
        "Pinor's tables hold {} falling entries and the kit's hold {}.",
        pinor_falls.len(),
        kit_falls.len()
    );
    if !pinor_falls.is_empty() || !kit_falls.is_empty() {
        let _ = writeln!(
            text,
            "\n| source | cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | value (ps) | next value (ps) | fall (ps) | fall (%) |"
        );
        let _ = writeln!(text, "|---|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|");
        for listed in &pinor_falls {
            let _ = writeln!(text, "{}", fall_row("Pinor", listed, pinor_units));
        }
        for listed in &kit_falls {
            let _ = writeln!(text, "{}", fall_row("kit", listed, kit_units));
        }
    }
    if kit_falls.is_empty() {
        return Ok(text);
    }
    let _ = writeln!(text, "\nAt each kit fall, Pinor's table of the same cell, arc, state and kind holds these values.\n");
    let _ = writeln!(
        text,
        "| cell | arc | state | table | ramp (ns) | load (fF) | next load (fF) | kit fall (ps) | Pinor value (ps) | Pinor next value (ps) | Pinor |"
    );
    let _ = writeln!(text, "|---|---|---|---|---:|---:|---:|---:|---:|---:|---|");
    for (kit_fall, answer) in kit_falls.iter().zip(&answers) {
        let fall = &kit_fall.fall;
        let (lower, higher, verdict) = answer_text(answer);
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.4} | {:.3} | {:.3} | {:.2} | {lower} | {higher} | {verdict} |",
            kit_fall.cell,
            kit_fall.arc(),
            cell_text(&kit_fall.state),
            kit_fall.kind.liberty_name(),
            fall.ramp * kit_units.picoseconds / 1000.0,
            fall.loads[0] * kit_units.femtofarads,
            fall.loads[1] * kit_units.femtofarads,
            fall.size() * kit_units.picoseconds
        );
    }
    Ok(text)
}

/// The "Falling entries" section of a run report. For each written library and corner it lists
/// the falls of Pinor's tables and of the kit's tables of the same pin pairs, and gives Pinor's
/// values at each kit fall. A kit file or cell that cannot be read fails the section.
pub fn section(libraries: &[Written], pdk_root: &Path) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "\n## Falling entries\n");
    let _ = writeln!(
        text,
        "An entry falls when it is smaller than the entry at the next smaller load in its ramp row, and equal neighbours do not fall. The lists cover the cell_rise, cell_fall, rise_transition and fall_transition tables of every timing group of the written cells, Pinor's from this run and the kit's from its Liberty of the same corner for the same pin pairs."
    );
    let _ = writeln!(
        text,
        "Values and falls are in ps and loads in fF, and a fall in per cent is of the lower-load value. At each kit fall, Pinor's values are read at the same ramp and loads without interpolation, from the group that stands for the same side states as the kit's, judged by the meaning of its `when` and, for a unate group, its sense."
    );
    for (library, corner, written, _) in libraries {
        let path = library.liberty_path(pdk_root, &Corner::standard(corner)?.kit_corner);
        let kit = liberty::read(&path)?;
        text.push_str(&library_section(*library, corner, written, &kit, &path.display().to_string())?);
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use std::sync::OnceLock;

    use super::*;
    use crate::kit::pdk_root;
    use crate::liberty::Pin;

    fn table(index_1: &[f64], index_2: &[f64], values: &[&[f64]]) -> Table {
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: values.iter().map(|row| row.to_vec()).collect() }
    }

    #[test]
    fn falls_in_the_first_row_and_the_last_column_are_listed() {
        // Every entry differs, and only row 0 at its second load and row 2 at its last load fall
        let grid = table(
            &[0.01, 0.1, 1.5],
            &[0.0005, 0.002, 0.01, 0.05],
            &[&[0.20, 0.15, 0.30, 0.60], &[0.25, 0.31, 0.42, 0.71], &[0.90, 0.95, 1.10, 1.05]],
        );
        let found = falls(&grid).unwrap();
        println!("falls of a 3 by 4 table: {found:?}");
        assert_eq!(
            found,
            vec![
                Fall { ramp: 0.01, loads: [0.0005, 0.002], values: [0.20, 0.15] },
                Fall { ramp: 1.5, loads: [0.01, 0.05], values: [1.10, 1.05] },
            ]
        );
        assert!((found[0].size() - 0.05).abs() < 1e-12);
        assert!((found[0].percent().unwrap() - 25.0).abs() < 1e-9);
        assert!((found[1].percent().unwrap() - 100.0 * 0.05 / 1.10).abs() < 1e-9);
    }

    #[test]
    fn fall_share_is_of_the_size_of_the_lower_load_value() {
        println!("share of a fall from a negative value and from zero");
        let negative = Fall { ramp: 1.5, loads: [0.0005, 0.001], values: [-0.02, -0.03] };
        assert!((negative.percent().unwrap() - 50.0).abs() < 1e-9);
        let zero = Fall { ramp: 1.5, loads: [0.0005, 0.001], values: [0.0, -0.01] };
        assert_eq!(zero.percent(), None);
    }

    #[test]
    fn rising_table_lists_nothing() {
        println!("falls of a table that rises along every row");
        let grid = table(&[0.01, 1.5], &[0.0005, 0.01, 0.1], &[&[0.1, 0.2, 0.9], &[0.5, 0.6, 1.4]]);
        assert!(falls(&grid).unwrap().is_empty());
    }

    #[test]
    fn equal_neighbours_are_no_fall_and_a_drop_just_below_is() {
        println!("falls of equal neighbours and of a drop of 1e-12");
        let equal = table(&[0.01, 1.5], &[0.0005, 0.01, 0.1], &[&[0.3, 0.3, 0.9], &[0.5, 0.6, 0.6]]);
        assert!(falls(&equal).unwrap().is_empty());
        let below = table(&[0.01, 1.5], &[0.0005, 0.01, 0.1], &[&[0.3, 0.3 - 1e-12, 0.9], &[0.5, 0.6, 0.6]]);
        let found = falls(&below).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!((found[0].ramp, found[0].loads), (0.01, [0.0005, 0.01]));
    }

    #[test]
    fn garbled_table_fails() {
        let loads: &[f64] = &[0.0005, 0.01, 0.1];
        for (name, grid) in [
            ("row of unequal length", table(&[0.01, 1.5], loads, &[&[0.3, 0.2, 0.9], &[0.5, 0.6]])),
            ("more rows than ramps", table(&[0.01], loads, &[&[0.3, 0.2, 0.9], &[0.5, 0.6, 0.7]])),
            ("fewer rows than ramps", table(&[0.01, 0.1, 1.5], loads, &[&[0.3, 0.2, 0.9], &[0.5, 0.6, 0.7]])),
            ("value not a number", table(&[0.01, 1.5], loads, &[&[0.3, f64::NAN, 0.9], &[0.5, 0.6, 0.7]])),
            ("infinite value", table(&[0.01, 1.5], loads, &[&[0.3, 0.2, 0.9], &[0.5, 0.6, f64::INFINITY]])),
            ("load axis with a repeat", table(&[0.01, 1.5], &[0.0005, 0.01, 0.01], &[&[0.3, 0.2, 0.9], &[0.5, 0.6, 0.7]])),
            ("load axis falling", table(&[0.01, 1.5], &[0.1, 0.01, 0.0005], &[&[0.3, 0.2, 0.9], &[0.5, 0.6, 0.7]])),
            ("empty load axis", table(&[0.01, 1.5], &[], &[&[], &[]])),
            ("ramp axis falling", table(&[1.5, 0.01], loads, &[&[0.3, 0.2, 0.9], &[0.5, 0.6, 0.7]])),
        ] {
            let result = falls(&grid);
            println!("  {name}: {result:?}");
            assert!(result.is_err(), "{name}");
        }
    }

    fn kit_hdll_ss() -> &'static (liberty::Group, String) {
        static PARSED: OnceLock<Result<(liberty::Group, String)>> = OnceLock::new();
        let parsed = PARSED.get_or_init(|| {
            println!("parsing the hdll ss Liberty");
            let path = Library::Hdll.liberty_path(&pdk_root()?, "ss_n40C_1v44");
            Ok((liberty::read(&path)?, path.display().to_string()))
        });
        match parsed {
            Ok(parsed) => parsed,
            Err(err) => panic!("{err}"),
        }
    }

    /// A Pinor cell with the kit's pins and tables, one group without when for each kit group, as
    /// Pinor writes a pin pair of one side state
    fn pinor_copy(kit: &KitCell) -> Cell {
        let pins = kit
            .pins
            .iter()
            .map(|pin| Pin {
                name: pin.name.clone(),
                direction: pin.direction.clone(),
                function: pin.function.clone(),
                three_state: None,
                rise_capacitance: pin.rise_capacitance,
                fall_capacitance: pin.fall_capacitance,
                max_capacitance: pin.max_capacitance,
                max_transition: pin.max_transition,
                timings: kit
                    .timings
                    .iter()
                    .filter(|timing| timing.pin == pin.name)
                    .map(|timing| {
                        let kind = |name: &str| {
                            let table = timing.tables.iter().find(|table| table.kind == name).unwrap();
                            Table { index_1: table.index_1.clone(), index_2: table.index_2.clone(), values: table.values.clone() }
                        };
                        TimingArc {
                            related_pin: timing.related_pin.clone(),
                            timing_type: "combinational".to_string(),
                            timing_sense: sense_named(timing.timing_sense.as_deref().unwrap()).unwrap(),
                            when: None,
                            sdf_cond: None,
                            cell_rise: kind("cell_rise"),
                            cell_fall: kind("cell_fall"),
                            rise_transition: kind("rise_transition"),
                            fall_transition: kind("fall_transition"),
                        }
                    })
                    .collect(),
            })
            .collect();
        Cell { name: kit.name.clone(), area: kit.area, pg_pins: kit.pg_pins.clone(), pins }
    }

    fn nand3_2() -> (KitCell, LibraryOut) {
        let (group, file) = kit_hdll_ss();
        let kit = read_cell(group, file, "sky130_fd_sc_hdll__nand3_2").unwrap();
        let header = read_header(group, file).unwrap();
        let written = LibraryOut {
            name: "pinor_sky130_fd_sc_hdll__ss_n40C_1v44".to_string(),
            header,
            comment: "Copied from the kit's tables for a test".to_string(),
            cells: vec![pinor_copy(&kit)],
        };
        (kit, written)
    }

    #[test]
    fn kit_hdll_ss_nand3_2_rise_transition_falls_at_the_longest_ramp() {
        let (kit, written) = nand3_2();
        let (_, file) = kit_hdll_ss();
        println!("listing the falls of the kit's hdll ss nand3_2");
        let found = list("kit", &kit.name, &kit_timings(&kit, &written.cells[0], file).unwrap()).unwrap();
        println!("  {found:?}");
        assert_eq!(found.len(), 1);
        let fall = &found[0];
        assert_eq!((fall.arc(), fall.when.as_deref(), fall.state.as_str()), ("A->Y".to_string(), Some("(B&C)"), "(B&C)"));
        assert_eq!(fall.kind, TableKind::RiseTransition);
        assert_eq!(fall.fall, Fall { ramp: 5.0, loads: [0.0005, 0.0013881], values: [0.6333811, 0.6306291] });
        assert_eq!(format!("{:.1} {:.1}", fall.fall.values[0] * 1000.0, fall.fall.values[1] * 1000.0), "633.4 630.6");
    }

    #[test]
    fn section_sets_pinor_beside_the_kit_and_answers_each_kit_fall() {
        let (group, file) = kit_hdll_ss();
        let row = "| sky130_fd_sc_hdll__nand3_2 | A->Y | (B&C) | rise_transition | 5.0000 | 0.500 | 1.388 | 2.75 |";

        println!("Pinor's tables equal to the kit's");
        let (_, same) = nand3_2();
        let text = library_section(Library::Hdll, "ss", &same, group, file).unwrap();
        println!("{text}");
        assert!(text.contains("Pinor's tables hold 1 falling entries and the kit's hold 1."));
        assert!(text.contains("| Pinor | sky130_fd_sc_hdll__nand3_2 | A->Y | - | rise_transition | 5.0000 | 0.500 | 1.388 | 633.38 | 630.63 | 2.75 | 0.434 |"));
        assert!(text.contains("| kit | sky130_fd_sc_hdll__nand3_2 | A->Y | (B&C) | rise_transition | 5.0000 | 0.500 | 1.388 | 633.38 | 630.63 | 2.75 | 0.434 |"));
        assert!(text.contains(&format!("{row} 633.38 | 630.63 | falls 2.75 ps (0.434 %) |")));

        println!("Pinor's entry at 1.39 fF raised above its neighbour");
        let (_, mut raised) = nand3_2();
        raised.cells[0].pins[3].timings[0].rise_transition.values[6][1] = 0.6400;
        let text = library_section(Library::Hdll, "ss", &raised, group, file).unwrap();
        assert!(text.contains("Pinor's tables hold 0 falling entries and the kit's hold 1."));
        assert!(text.contains(&format!("{row} 633.38 | 640.00 | rises 6.62 ps |")), "{text}");

        println!("Pinor's grid without the 1.39 fF load");
        let (_, mut cut) = nand3_2();
        let rise = &mut cut.cells[0].pins[3].timings[0].rise_transition;
        rise.index_2.remove(1);
        rise.values.iter_mut().for_each(|values| {
            values.remove(1);
        });
        let text = library_section(Library::Hdll, "ss", &cut, group, file).unwrap();
        assert!(text.contains(&format!("{row} - | - | has no 1.388 fF load on its grid |")), "{text}");

        println!("Pinor's grid without the 5 ns ramp");
        let (_, mut short) = nand3_2();
        let rise = &mut short.cells[0].pins[3].timings[0].rise_transition;
        rise.index_1.pop();
        rise.values.pop();
        let text = library_section(Library::Hdll, "ss", &short, group, file).unwrap();
        assert!(text.contains(&format!("{row} - | - | has no 5.0000 ns ramp on its grid |")), "{text}");
    }

    #[test]
    fn missing_kit_file_or_cell_fails_the_section() {
        let (_, written) = nand3_2();
        let nowhere = std::env::temp_dir().join("nokit");
        println!("reading the kit under {}", nowhere.display());
        let libraries = vec![(Library::Hdll, "ss".to_string(), written.clone(), Vec::new())];
        let err = section(&libraries, &nowhere).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("cannot open"), "{err}");

        println!("reading a cell that the kit lacks");
        let (group, file) = kit_hdll_ss();
        let mut missing = written;
        missing.cells[0].name = "sky130_fd_sc_hdll__nokit_1".to_string();
        let err = library_section(Library::Hdll, "ss", &missing, group, file).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("no cell sky130_fd_sc_hdll__nokit_1"), "{err}");
    }

    fn flat() -> Table {
        table(&[0.01, 1.5], &[0.0005, 0.01], &[&[0.1, 0.2], &[0.3, 0.4]])
    }

    fn arc(related_pin: &str, when: Option<&str>, sense: Sense) -> TimingArc {
        TimingArc {
            related_pin: related_pin.to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: sense,
            when: when.map(str::to_string),
            sdf_cond: None,
            cell_rise: flat(),
            cell_fall: flat(),
            rise_transition: flat(),
            fall_transition: flat(),
        }
    }

    fn pin(name: &str, direction: &str, function: Option<&str>, timings: Vec<TimingArc>) -> Pin {
        Pin {
            name: name.to_string(),
            direction: direction.to_string(),
            function: function.map(str::to_string),
            three_state: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: None,
            max_transition: None,
            timings,
        }
    }

    /// A two-input multiplexer with an inverting output, with the groups Pinor writes for it
    fn mux2i() -> Cell {
        let timings = vec![
            arc("A0", None, Sense::Negative),
            arc("A0", Some("!A1&!S"), Sense::Negative),
            arc("A0", Some("A1&!S"), Sense::Negative),
            arc("S", None, Sense::NonUnate),
            arc("S", Some("!A0&A1"), Sense::Negative),
            arc("S", Some("A0&!A1"), Sense::Positive),
        ];
        Cell {
            name: "nokit__mux2i".to_string(),
            area: 1.0,
            pg_pins: Vec::new(),
            pins: vec![
                pin("A0", "input", None, Vec::new()),
                pin("A1", "input", None, Vec::new()),
                pin("S", "input", None, Vec::new()),
                pin("Y", "output", Some("(!A0&!S) | (!A1&S)"), timings),
            ],
        }
    }

    #[test]
    fn kit_when_in_another_form_matches_pinor_state() {
        let cell = mux2i();
        for (related, when, sense, want) in [
            ("S", Some("(A1&!A0)"), Some(Sense::Negative), Some(Some("!A0&A1"))),
            ("S", Some("!(A0|!A1)"), None, Some(Some("!A0&A1"))),
            ("S", Some("A0 A1'"), Some(Sense::Positive), Some(Some("A0&!A1"))),
            ("S", None, Some(Sense::Negative), Some(Some("!A0&A1"))),
            ("S", None, Some(Sense::Positive), Some(Some("A0&!A1"))),
            ("S", None, None, Some(None)),
            ("S", None, Some(Sense::NonUnate), Some(None)),
            ("A0", Some("(!A1&!S)"), Some(Sense::Negative), Some(Some("!A1&!S"))),
            ("A0", Some("(!S)"), Some(Sense::Negative), Some(None)),
            ("A0", None, Some(Sense::Negative), Some(None)),
            ("S", Some("(A0&A1)"), Some(Sense::Negative), None),
            ("A0", Some("(!A1&!S)"), Some(Sense::Positive), None),
        ] {
            let found = matching_arc(&cell, "Y", related, when, sense).unwrap();
            println!("  {related} when {when:?} sense {sense:?}: {:?}", found.map(|arc| &arc.when));
            assert_eq!(found.map(|arc| arc.when.as_deref()), want, "{related} {when:?} {sense:?}");
        }

        // A nand3 group of one state matches a kit when that names its state
        let nand = Cell {
            name: "nokit__nand3".to_string(),
            area: 1.0,
            pg_pins: Vec::new(),
            pins: vec![
                pin("A", "input", None, Vec::new()),
                pin("B", "input", None, Vec::new()),
                pin("C", "input", None, Vec::new()),
                pin("Y", "output", Some("(!A) | (!B) | (!C)"), vec![arc("A", None, Sense::Negative)]),
            ],
        };
        println!("  nand3 A when (B&C)");
        assert!(matching_arc(&nand, "Y", "A", Some("(B&C)"), Some(Sense::Negative)).unwrap().is_some());
        assert!(matching_arc(&nand, "Y", "A", Some("(B&!C)"), Some(Sense::Negative)).unwrap().is_none());

        // A when that names the related pin or an unknown pin, or does not parse, fails
        for when in ["S&A1", "A0&C", "A0&&A1"] {
            let err = matching_arc(&cell, "Y", "S", Some(when), None).unwrap_err();
            println!("  when {when}: {err}");
            assert!(err.message.contains("nokit__mux2i S->Y"), "{err}");
        }
        assert!(matching_arc(&cell, "X", "S", None, None).is_err());
    }

    #[test]
    fn pinor_grid_point_is_found_within_its_tolerance_only() {
        let units = Units { picoseconds: 1000.0, femtofarads: 1000.0 };
        let fall = |load: f64| Listed {
            cell: "nokit__mux2i".to_string(),
            pin: "Y".to_string(),
            related_pin: "A0".to_string(),
            when: None,
            sense: Some(Sense::Negative),
            state: "-".to_string(),
            kind: TableKind::CellRise,
            fall: Fall { ramp: 1.5, loads: [0.0005, load], values: [0.5, 0.4] },
        };
        let cell = mux2i();
        for (offset, found) in [(0.5e-9, true), (-0.5e-9, true), (2e-9, false), (-2e-9, false)] {
            let load = 0.01 * (1.0 + offset);
            let got = answer(&cell, &fall(load), units, units).unwrap();
            println!("  load off by {offset:e} of itself: {got:?}");
            match got {
                Answer::Values(values) => {
                    assert!(found, "{offset}");
                    assert!((values[0] - 300.0).abs() < 1e-9 && (values[1] - 400.0).abs() < 1e-9, "{values:?}");
                }
                Answer::OffGrid(point) => {
                    assert!(!found, "{offset}");
                    assert_eq!(point, "no 10.000 fF load");
                }
                Answer::NoArc => panic!("no arc"),
            }
        }
    }
}

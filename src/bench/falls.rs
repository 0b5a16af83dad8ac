// Falling entries

use std::fmt::Write as _;
use std::path::Path;

use crate::bench::compare::TableKind;
use crate::bench::Units;
use crate::characterize::write::Written;
use crate::kit::header::{KitCell, read_cell, read_header};
use crate::kit::{Corner, Library, liberty};
use crate::liberty::arcs::{ArcKind, ArcSpec, derive, derive_sequential, derive_three_state};
use crate::liberty::{Cell, LibraryOut, Sense, Table, TimingArc, function};
use crate::{Error, Result};

/// Heading of the section in the run report
pub const HEADING: &str = "Falling entries";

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

/// An entry of a slew table smaller than the entry at the next shorter ramp in its load column.
/// The load, ramps and values are in library units, the shorter ramp first.
#[derive(Clone, Debug, PartialEq)]
pub struct RampFall {
    pub load: f64,
    pub ramps: [f64; 2],
    pub values: [f64; 2],
}

impl RampFall {
    pub fn size(&self) -> f64 {
        self.values[0] - self.values[1]
    }
}

/// Every entry of one table that falls along the ramp axis, column by column. Equal neighbours are
/// no fall, and a table that fails its check fails here too.
pub fn ramp_falls(table: &Table) -> Result<Vec<RampFall>> {
    table.check()?;
    let mut found = Vec::new();
    for (column, &load) in table.index_2.iter().enumerate() {
        for row in 1..table.index_1.len() {
            let values = [table.values[row - 1][column], table.values[row][column]];
            if values[1] < values[0] {
                found.push(RampFall { load, ramps: [table.index_1[row - 1], table.index_1[row]], values });
            }
        }
    }
    Ok(found)
}

/// The ramp-axis falls of one of Pinor's slew tables: their count and the largest of them
#[derive(Clone, Debug, PartialEq)]
pub struct RampCount {
    pub cell: String,
    pub arc: String,
    pub state: String,
    pub kind: TableKind,
    pub count: usize,
    pub largest: RampFall,
}

/// Count the ramp-axis falls of every rise_transition and fall_transition table of a cell's groups.
/// Tables without a fall are left out of the list and counted in the second value.
fn ramp_counts(cell: &str, timings: &[Timing]) -> Result<(Vec<RampCount>, usize)> {
    let mut counts = Vec::new();
    let mut flat = 0;
    for timing in timings {
        let state = state_text(timing, timings);
        for (kind, table) in timing.tables.iter().filter(|(kind, _)| matches!(kind, TableKind::RiseTransition | TableKind::FallTransition)) {
            let found = ramp_falls(table).map_err(|err| {
                Error::new(format!("Pinor {cell} {}->{} {state} {}: {}", timing.related_pin, timing.pin, kind.liberty_name(), err.message))
            })?;
            let largest = found.iter().cloned().reduce(|kept, next| if next.size() > kept.size() { next } else { kept });
            match largest {
                Some(largest) => counts.push(RampCount {
                    cell: cell.to_string(),
                    arc: format!("{}->{}", timing.related_pin, timing.pin),
                    state: state.clone(),
                    kind: *kind,
                    count: found.len(),
                    largest,
                }),
                None => flat += 1,
            }
        }
    }
    Ok((counts, flat))
}

/// The arc kind of a kit group's timing_type, and for a type that ends in _rise or _fall the output
/// edge whose tables it holds alone (0 rise, 1 fall)
fn kit_timing_type(name: &str) -> Option<(ArcKind, Option<usize>)> {
    if let Some(kind) = ArcKind::of_timing_type(name) {
        return Some((kind, None));
    }
    [("_rise", 0), ("_fall", 1)]
        .into_iter()
        .find_map(|(suffix, edge)| name.strip_suffix(suffix).and_then(ArcKind::of_timing_type).map(|kind| (kind, Some(edge))))
}

/// The arc kind of one of Pinor's groups, which is always one of the kinds that Pinor writes
fn pinor_kind(arc: &TimingArc) -> Result<ArcKind> {
    ArcKind::of_timing_type(&arc.timing_type).ok_or_else(|| {
        Error::new(format!(
            "timing_type '{}' is not combinational, three_state_enable, three_state_disable, rising_edge or clear",
            arc.timing_type
        ))
    })
}

/// One timing group of either side with its delay and transition tables
struct Timing<'a> {
    pin: &'a str,
    related_pin: &'a str,
    timing_type: &'a str,
    when: Option<&'a str>,
    sense: Option<Sense>,
    tables: Vec<(TableKind, Table)>,
    /// Kit tables given as a scalar, without a load axis
    scalars: Vec<TableKind>,
}

/// One fall of one table of one timing group
#[derive(Clone, Debug, PartialEq)]
pub struct Listed {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    /// The group's timing_type, combinational for a kit group without one
    pub timing_type: String,
    pub when: Option<String>,
    pub sense: Option<Sense>,
    /// The when, or "-" without one. A group that shares its pin pair and when with a group of
    /// another timing_type also names its timing_type, and a group without when that shares its
    /// pin pair and timing_type with another such group also names its sense.
    pub state: String,
    pub kind: TableKind,
    pub fall: Fall,
}

impl Listed {
    pub fn arc(&self) -> String {
        format!("{}->{}", self.related_pin, self.pin)
    }
}

fn state_text(timing: &Timing, timings: &[Timing]) -> String {
    let pair = |other: &&Timing| other.pin == timing.pin && other.related_pin == timing.related_pin;

    // Name the timing type and the sense where the when alone does not tell groups apart
    let mut names = Vec::new();
    if timings.iter().filter(pair).any(|other| other.when == timing.when && other.timing_type != timing.timing_type) {
        names.push(timing.timing_type);
    }
    let shared =
        timings.iter().filter(pair).filter(|other| other.when.is_none() && other.timing_type == timing.timing_type).count() > 1;
    if let (None, Some(sense), true) = (timing.when, timing.sense, shared) {
        names.push(sense.liberty_name());
    }
    let when = timing.when.unwrap_or("-");
    if names.is_empty() { when.to_string() } else { format!("{when} ({})", names.join(", ")) }
}

fn list(source: &str, cell: &str, timings: &[Timing]) -> Result<Vec<Listed>> {
    let mut listed = Vec::new();
    for timing in timings {
        let state = state_text(timing, timings);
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
                timing_type: timing.timing_type.to_string(),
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

/// Every kit table given as a scalar, named by its cell, arc, state and kind
fn scalar_tables(cell: &str, timings: &[Timing]) -> Vec<String> {
    timings
        .iter()
        .flat_map(|timing| {
            let state = state_text(timing, timings);
            timing.scalars.iter().map(move |kind| {
                format!("{cell} {}->{} {state} {}", timing.related_pin, timing.pin, kind.liberty_name())
            })
        })
        .collect()
}

/// The sentence that counts and names the kit's scalar tables, none without any
fn scalar_text(scalars: &[String]) -> Option<String> {
    match scalars {
        [] => None,
        [one] => Some(format!("One kit table is a scalar without a load axis, so it holds no fall and is not listed: {one}.")),
        all => Some(format!(
            "{} kit tables are scalars without a load axis, so they hold no fall and are not listed: {}.",
            all.len(),
            all.join(", ")
        )),
    }
}

fn pinor_timings(cell: &Cell) -> Result<Vec<Timing<'_>>> {
    let mut timings = Vec::new();
    for pin in &cell.pins {
        for arc in &pin.timings {
            pinor_kind(arc).map_err(|err| {
                Error::new(format!("Pinor {} {}->{}: {}", cell.name, arc.related_pin, pin.name, err.message))
            })?;
            timings.push(Timing {
                pin: &pin.name,
                related_pin: &arc.related_pin,
                timing_type: &arc.timing_type,
                when: arc.when.as_deref(),
                sense: Some(arc.timing_sense),
                tables: TableKind::ALL.iter().filter_map(|&kind| kind.of(arc).map(|table| (kind, table.clone()))).collect(),
                scalars: Vec::new(),
            });
        }
    }
    Ok(timings)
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
        let fail = |message: String| Error::new(format!("{file}: {} {}->{}: {message}", kit.name, timing.related_pin, timing.pin));
        let sense = timing.timing_sense.as_deref().map(sense_named).transpose().map_err(|err| fail(err.message))?;
        let timing_type = timing.timing_type.as_deref().unwrap_or(ArcKind::Combinational.timing_type());
        if kit_timing_type(timing_type).is_none() {
            return Err(fail(format!("timing_type '{timing_type}' is not understood")));
        }

        // Set scalar tables apart, which have no load axis to fall along
        let mut tables = Vec::new();
        let mut scalars = Vec::new();
        for kind in TableKind::ALL {
            for table in timing.tables.iter().filter(|table| table.kind == kind.liberty_name()) {
                if table.index_2.is_empty() {
                    scalars.push(kind);
                } else {
                    let grid = Table { index_1: table.index_1.clone(), index_2: table.index_2.clone(), values: table.values.clone() };
                    tables.push((kind, grid));
                }
            }
        }
        timings.push(Timing {
            pin: &timing.pin,
            related_pin: &timing.related_pin,
            timing_type,
            when: timing.when.as_deref(),
            sense,
            tables,
            scalars,
        });
    }
    Ok(timings)
}

/// The side states of a pin pair that a timing group stands for: those that satisfy its when and,
/// for a unate group, have its sense. The when of a group that holds one output edge alone may also
/// name the inputs that Pinor's transients of that edge hold at a level.
fn states(spec: &ArcSpec, when: Option<&str>, sense: Option<Sense>, edge: Option<usize>) -> Result<Vec<usize>> {
    let arc = format!("{}->{}", spec.input, spec.output);

    // A group of either edge may name the levels of both, as the hdll kit's rising_edge groups do with D
    let levels: Vec<&[(String, bool)]> = match (edge, &spec.levels) {
        (Some(edge), _) => vec![spec.edge_levels(edge)],
        (None, Some(_)) if spec.kind == ArcKind::RisingEdge => vec![spec.edge_levels(0), spec.edge_levels(1)],
        (None, _) => vec![&[]],
    };
    let condition = match when {
        Some(text) => {
            let condition =
                function::parse(text).map_err(|err| Error::new(format!("{arc}: when \"{text}\": {}", err.message)))?;
            let side: Vec<&str> = spec
                .states
                .iter()
                .flat_map(|(state, _)| state.values.iter())
                .chain(levels.iter().flat_map(|list| list.iter()))
                .map(|(name, _)| name.as_str())
                .collect();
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
            levels.iter().any(|list| condition.eval(&|name: &str| state.values.iter().chain(list.iter()).any(|(side, value)| side == name && *value)))
        });
        let sensed = match sense {
            Some(Sense::Positive | Sense::Negative) if spec.kind != ArcKind::RisingEdge => sense == Some(*state_sense),
            _ => true,
        };
        if held && sensed {
            chosen.push(index);
        }
    }
    Ok(chosen)
}

/// Pinor's timing group of a pin pair that has the kind of a kit group's timing_type and stands for
/// the same side states, judged by the meaning of the two whens rather than their text. None when
/// no group does.
pub fn matching_arc<'a>(
    cell: &'a Cell,
    pin: &str,
    related_pin: &str,
    timing_type: &str,
    when: Option<&str>,
    sense: Option<Sense>,
) -> Result<Option<&'a TimingArc>> {
    let fail = |message: String| Error::new(format!("{} {related_pin}->{pin}: {message}", cell.name));
    let (kind, edge) =
        kit_timing_type(timing_type).ok_or_else(|| fail(format!("timing_type '{timing_type}' is not understood")))?;
    let output = cell.pins.iter().find(|candidate| candidate.name == pin).ok_or_else(|| fail("no such output".to_string()))?;
    let function = output.function.as_deref().ok_or_else(|| fail("the output has no function, so its states are unknown".to_string()))?;

    let inputs: Vec<String> =
        cell.pins.iter().filter(|candidate| candidate.direction == "input").map(|candidate| candidate.name.clone()).collect();
    let specs = match (output.three_state.as_deref(), &cell.ff) {
        (Some(three_state), _) => derive_three_state(&inputs, pin, function, three_state),
        (None, Some(ff)) => derive_sequential(&inputs, pin, function, ff),
        (None, None) => derive(&inputs, pin, function),
    }
    .map_err(|err| fail(err.message))?;
    let spec = specs.iter().find(|spec| spec.input == related_pin && spec.kind == kind).ok_or_else(|| match kind {
        ArcKind::Combinational => fail(format!("{pin} does not follow {related_pin}")),
        _ => fail(format!("{related_pin} has no {} arc to {pin}", kind.timing_type())),
    })?;

    // Check the type of every group of the pin pair before any is matched
    let mut candidates = Vec::new();
    for arc in output.timings.iter().filter(|arc| arc.related_pin == related_pin) {
        if pinor_kind(arc).map_err(|err| fail(format!("Pinor's {}", err.message)))? == kind {
            candidates.push(arc);
        }
    }

    let wanted = states(spec, when, sense, edge).map_err(|err| fail(err.message))?;
    if wanted.is_empty() {
        return Ok(None);
    }
    for arc in candidates {
        if states(spec, arc.when.as_deref(), Some(arc.timing_sense), None).map_err(|err| fail(err.message))? == wanted {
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
    /// Pinor's group holds no table of the kit fall's kind
    NoTable,
    /// The kit index point that Pinor's grid lacks
    OffGrid(String),
}

fn answer(cell: &Cell, kit_fall: &Listed, kit: Units, pinor: Units) -> Result<Answer> {
    Ok(match locate(cell, kit_fall, kit, pinor)? {
        Located::At { arc, row, columns } => {
            let table = kit_fall.kind.of(arc).expect("a located table");
            Answer::Values(columns.map(|column| table.values[row][column] * pinor.picoseconds))
        }
        Located::Missing(answer) => answer,
    })
}

/// Where a kit fall lies in Pinor's tables: the group that stands for the kit group's states, with
/// the row of the kit's ramp and the columns of its two loads in that group's table of the fall's
/// kind, or the answer that tells why it lies nowhere
pub enum Located<'a> {
    At { arc: &'a TimingArc, row: usize, columns: [usize; 2] },
    Missing(Answer),
}

pub fn locate<'a>(cell: &'a Cell, kit_fall: &Listed, kit: Units, pinor: Units) -> Result<Located<'a>> {
    let Some(arc) =
        matching_arc(cell, &kit_fall.pin, &kit_fall.related_pin, &kit_fall.timing_type, kit_fall.when.as_deref(), kit_fall.sense)?
    else {
        return Ok(Located::Missing(Answer::NoArc));
    };
    let Some(table) = kit_fall.kind.of(arc) else {
        return Ok(Located::Missing(Answer::NoTable));
    };
    table.check().map_err(|err| Error::new(format!("Pinor {} {} {}: {}", cell.name, kit_fall.arc(), kit_fall.kind.liberty_name(), err.message)))?;
    let find = |axis: &[f64], scale: f64, wanted: f64| {
        axis.iter().position(|&point| (point * scale - wanted).abs() <= ON_GRID * wanted.abs())
    };

    // Find the ramp and both loads on Pinor's grid
    let ramp = kit_fall.fall.ramp * kit.picoseconds;
    let Some(row) = find(&table.index_1, pinor.picoseconds, ramp) else {
        return Ok(Located::Missing(Answer::OffGrid(format!("no {:.4} ns ramp", ramp / 1000.0))));
    };
    let mut columns = [0; 2];
    for (column, load) in columns.iter_mut().zip(kit_fall.fall.loads) {
        let load = load * kit.femtofarads;
        match find(&table.index_2, pinor.femtofarads, load) {
            Some(found) => *column = found,
            None => return Ok(Located::Missing(Answer::OffGrid(format!("no {load:.3} fF load")))),
        }
    }
    Ok(Located::At { arc, row, columns })
}

/// Every fall of the kit's tables of the pin pairs of a written library, with the kit's units
pub fn kit_falls(written: &LibraryOut, kit: &liberty::Group, file: &str) -> Result<(Vec<Listed>, Units)> {
    let units = Units::of(&read_header(kit, file)?);
    let mut found = Vec::new();
    for cell in &written.cells {
        let kit_cell = read_cell(kit, file, &cell.name)?;
        found.extend(list(&format!("kit {file}"), &cell.name, &kit_timings(&kit_cell, cell, file)?)?);
    }
    Ok((found, units))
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
        Answer::NoTable => ("-".to_string(), "-".to_string(), "has no table of this kind in its group".to_string()),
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
    let mut kit_scalars = Vec::new();
    let mut ramp_rows = Vec::new();
    let mut flat_slew_tables = 0;
    for cell in &written.cells {
        let kit_cell = read_cell(kit, file, &cell.name)?;
        let timings = pinor_timings(cell)?;
        pinor_falls.extend(list("Pinor", &cell.name, &timings)?);
        let (counts, flat) = ramp_counts(&cell.name, &timings)?;
        ramp_rows.extend(counts);
        flat_slew_tables += flat;
        let timings = kit_timings(&kit_cell, cell, file)?;
        kit_falls.extend(list(&format!("kit {file}"), &cell.name, &timings)?);
        kit_scalars.extend(scalar_tables(&cell.name, &timings));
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
    if let Some(line) = scalar_text(&kit_scalars) {
        let _ = writeln!(text, "{line}");
    }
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
    text.push_str(&ramp_text(&ramp_rows, flat_slew_tables, pinor_units));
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

/// The count of Pinor's ramp-axis slew falls of one library and corner, with a row for each table
/// that holds one
fn ramp_text(rows: &[RampCount], flat: usize, units: Units) -> String {
    let mut text = String::new();
    let total: usize = rows.iter().map(|row| row.count).sum();
    let _ = writeln!(
        text,
        "\nAlong the ramp axis, Pinor's rise_transition and fall_transition tables hold {total} falling entries in {} of their {} tables.",
        rows.len(),
        rows.len() + flat
    );
    if rows.is_empty() {
        return text;
    }
    let _ = writeln!(text, "\n| cell | arc | state | table | falls | largest fall (ps) | load (fF) | ramp (ns) | next ramp (ns) |");
    let _ = writeln!(text, "|---|---|---|---|---:|---:|---:|---:|---:|");
    for row in rows {
        let largest = &row.largest;
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.4} | {:.3} | {:.4} | {:.4} |",
            row.cell,
            row.arc,
            cell_text(&row.state),
            row.kind.liberty_name(),
            row.count,
            largest.size() * units.picoseconds,
            largest.load * units.femtofarads,
            largest.ramps[0] * units.picoseconds / 1000.0,
            largest.ramps[1] * units.picoseconds / 1000.0
        );
    }
    text
}

/// The "Falling entries" section of a run report. For each written library and corner it lists
/// the falls of Pinor's tables and of the kit's tables of the same pin pairs, and gives Pinor's
/// values at each kit fall. A kit file or cell that cannot be read fails the section.
pub fn section(libraries: &[Written], pdk_root: &Path) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "\n## {HEADING}\n");
    let _ = writeln!(
        text,
        "An entry falls when it is smaller than the entry at the next smaller load in its ramp row, and equal neighbours do not fall. The lists cover the cell_rise, cell_fall, rise_transition and fall_transition tables of every timing group of the written cells, Pinor's from this run and the kit's from its Liberty of the same corner for the same pin pairs."
    );
    let _ = writeln!(
        text,
        "Along the ramp axis, an entry of a slew table falls when it is smaller than the entry at the next shorter ramp in its load column. These falls are counted for Pinor's rise_transition and fall_transition tables, each table with the largest of its falls, and are not listed one by one."
    );
    let _ = writeln!(
        text,
        "Values and falls are in ps and loads in fF, and a fall in per cent is of the lower-load value. At each kit fall, Pinor's values are read at the same ramp and loads without interpolation, from the group that stands for the same side states as the kit's, judged by the meaning of its `when` and, for a unate group, its sense."
    );
    let mut pins = libraries.iter().flat_map(|(_, _, written, _)| &written.cells).flat_map(|cell| &cell.pins);
    if pins.any(|pin| pin.three_state.is_some()) {
        let _ = writeln!(
            text,
            "A group of a three-state output is matched by its `timing_type` as well, and a kit group without one is combinational. A kit type that ends in _rise or _fall holds the tables of that output edge alone, and its `when` may name the inputs that Pinor's transients of that edge hold at a level."
        );
    }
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
    use crate::kit::liberty::kit_tt;
    use crate::kit::header::{KitPin, KitTable, KitTiming};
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

    #[test]
    fn ramp_axis_falls_are_found_column_by_column_and_equal_neighbours_are_none() {
        // Every entry differs; column 0 falls from ramp 0.1 to 1.5, column 2 from 0.01 to 0.1, and
        // column 1 holds an equal pair and a drop of 1e-12 just past it
        let grid = table(
            &[0.01, 0.1, 1.5],
            &[0.0005, 0.01, 0.1],
            &[&[0.20, 0.31, 0.95], &[0.26, 0.31, 0.90], &[0.25, 0.31 - 1e-12, 1.40]],
        );
        let found = ramp_falls(&grid).unwrap();
        println!("ramp-axis falls of a 3 by 3 table: {found:?}");
        assert_eq!(
            found,
            vec![
                RampFall { load: 0.0005, ramps: [0.1, 1.5], values: [0.26, 0.25] },
                RampFall { load: 0.01, ramps: [0.1, 1.5], values: [0.31, 0.31 - 1e-12] },
                RampFall { load: 0.1, ramps: [0.01, 0.1], values: [0.95, 0.90] },
            ]
        );
        assert!(ramp_falls(&table(&[0.01, 1.5], &[0.0005, 0.01], &[&[0.3, f64::NAN], &[0.5, 0.6]])).is_err());
        assert!(ramp_falls(&table(&[1.5, 0.01], &[0.0005, 0.01], &[&[0.3, 0.2], &[0.5, 0.6]])).is_err());
    }

    #[test]
    fn ramp_count_keeps_the_largest_fall_in_both_orders() {
        // The larger fall first in one table and last in the other
        let arc = |slew: Table| TimingArc { fall_transition: slew, ..arc("A", None, Sense::Negative) };
        for (name, rows) in [
            ("larger first", [[0.30, 0.50], [0.20, 0.49]]),
            ("larger last", [[0.30, 0.50], [0.29, 0.40]]),
        ] {
            let slew = table(&[0.01, 1.5], &[0.0005, 0.01], &[&rows[0], &rows[1]]);
            let cell = Cell { pins: vec![pin("A", "input", None, vec![]), pin("Y", "output", Some("!A"), vec![arc(slew)])], ..mux2i() };
            let (counts, flat) = ramp_counts(&cell.name, &pinor_timings(&cell).unwrap()).unwrap();
            println!("{name}: {counts:?}, {flat} flat");
            let falls: Vec<&RampCount> = counts.iter().filter(|row| row.kind == TableKind::FallTransition).collect();
            assert_eq!(falls.len(), 1);
            assert_eq!(falls[0].count, 2);
            assert!((falls[0].largest.size() - 0.10).abs() < 1e-12, "{name}: {:?}", falls[0].largest);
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
                clock: pin.clock,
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
                            cell_rise: Some(kind("cell_rise")),
                            cell_fall: kind("cell_fall"),
                            rise_transition: Some(kind("rise_transition")),
                            fall_transition: kind("fall_transition"),
                        }
                    })
                    .collect(),
            })
            .collect();
        Cell { name: kit.name.clone(), area: kit.area, pg_pins: kit.pg_pins.clone(), ff: kit.ff.clone(), pins }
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
        raised.cells[0].pins[3].timings[0].rise_transition.as_mut().unwrap().values[6][1] = 0.6400;
        let text = library_section(Library::Hdll, "ss", &raised, group, file).unwrap();
        assert!(text.contains("Pinor's tables hold 0 falling entries and the kit's hold 1."));
        assert!(text.contains(&format!("{row} 633.38 | 640.00 | rises 6.62 ps |")), "{text}");

        println!("Pinor's grid without the 1.39 fF load");
        let (_, mut cut) = nand3_2();
        let rise = cut.cells[0].pins[3].timings[0].rise_transition.as_mut().unwrap();
        rise.index_2.remove(1);
        rise.values.iter_mut().for_each(|values| {
            values.remove(1);
        });
        let text = library_section(Library::Hdll, "ss", &cut, group, file).unwrap();
        assert!(text.contains(&format!("{row} - | - | has no 1.388 fF load on its grid |")), "{text}");

        println!("Pinor's grid without the 5 ns ramp");
        let (_, mut short) = nand3_2();
        let rise = short.cells[0].pins[3].timings[0].rise_transition.as_mut().unwrap();
        rise.index_1.pop();
        rise.values.pop();
        let text = library_section(Library::Hdll, "ss", &short, group, file).unwrap();
        assert!(text.contains(&format!("{row} - | - | has no 5.0000 ns ramp on its grid |")), "{text}");
    }

    #[test]
    fn pinor_values_at_a_kit_fall_hold_equal_only_when_equal() {
        println!("judging Pinor's values at a kit fall, equal and apart in both orders");
        for (values, want) in [
            ([633.38, 633.38], "holds equal"),
            ([633.38, 633.38 - 1e-9], "falls 0.00 ps (0.000 %)"),
            ([633.38, 633.38 + 1e-9], "rises 0.00 ps"),
            ([633.38, 633.37], "falls 0.01 ps (0.002 %)"),
            ([633.37, 633.38], "rises 0.01 ps"),
        ] {
            let (lower, higher, verdict) = answer_text(&Answer::Values(values));
            println!("  {values:?}: {lower} | {higher} | {verdict}");
            assert_eq!(verdict, want, "{values:?}");
        }

        println!("Pinor's entry at 1.39 fF equal to its neighbour at the kit's nand3_2 fall");
        let (group, file) = kit_hdll_ss();
        let (_, mut level) = nand3_2();
        let row = &mut level.cells[0].pins[3].timings[0].rise_transition.as_mut().unwrap().values[6];
        row[1] = row[0];
        let text = library_section(Library::Hdll, "ss", &level, group, file).unwrap();
        assert!(text.contains("Pinor's tables hold 0 falling entries and the kit's hold 1."), "{text}");
        assert!(text.contains("| 2.75 | 633.38 | 633.38 | holds equal |"), "{text}");
    }

    #[test]
    fn kit_groups_of_pin_pairs_pinor_did_not_write_are_left_out() {
        // Pinor wrote A->Z alone, and the kit's TE_B->Z groups come first or last in its order
        let [combinational, _, _] = ebufn_groups();
        let cell = ebufn(vec![combinational]);
        let [kit_combinational, kit_enable, kit_disable] = kit_ebufn_groups();
        for kit_order in [
            vec![kit_combinational.clone(), kit_enable.clone(), kit_disable.clone()],
            vec![kit_enable, kit_disable, kit_combinational],
        ] {
            let kit = kit_ebufn(kit_order);
            let timings = kit_timings(&kit, &cell, "nokit.lib").unwrap();
            let kept: Vec<(&str, &str)> = timings.iter().map(|timing| (timing.related_pin, timing.timing_type)).collect();
            println!("  kit groups {:?}: kept {kept:?}", kit.timings.iter().map(|timing| &timing.related_pin).collect::<Vec<_>>());
            assert_eq!(kept, [("A", "combinational")]);
            let listed = list("kit", &kit.name, &timings).unwrap();
            assert_eq!(listed.iter().map(summary).collect::<Vec<_>>(), [("A->Z".to_string(), "-", "combinational", "cell_fall", 1.5, [0.0005, 0.01])]);
            assert!(scalar_tables(&kit.name, &timings).is_empty());
        }

        println!("the hdll ss nand3_2 with B->Y alone written");
        let (group, file) = kit_hdll_ss();
        let (_, mut written) = nand3_2();
        written.cells[0].pins[3].timings.retain(|arc| arc.related_pin == "B");
        let text = library_section(Library::Hdll, "ss", &written, group, file).unwrap();
        println!("{text}");
        assert!(text.contains("Pinor's tables hold 0 falling entries and the kit's hold 0."), "{text}");
        assert!(!text.contains("A->Y"), "{text}");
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
            cell_rise: Some(flat()),
            cell_fall: flat(),
            rise_transition: Some(flat()),
            fall_transition: flat(),
        }
    }

    fn pin(name: &str, direction: &str, function: Option<&str>, timings: Vec<TimingArc>) -> Pin {
        Pin {
            name: name.to_string(),
            direction: direction.to_string(),
            clock: false,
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
            ff: None,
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
            let found = matching_arc(&cell, "Y", related, "combinational", when, sense).unwrap();
            println!("  {related} when {when:?} sense {sense:?}: {:?}", found.map(|arc| &arc.when));
            assert_eq!(found.map(|arc| arc.when.as_deref()), want, "{related} {when:?} {sense:?}");
        }

        // A nand3 group of one state matches a kit when that names its state
        let nand = Cell {
            name: "nokit__nand3".to_string(),
            area: 1.0,
            pg_pins: Vec::new(),
            ff: None,
            pins: vec![
                pin("A", "input", None, Vec::new()),
                pin("B", "input", None, Vec::new()),
                pin("C", "input", None, Vec::new()),
                pin("Y", "output", Some("(!A) | (!B) | (!C)"), vec![arc("A", None, Sense::Negative)]),
            ],
        };
        println!("  nand3 A when (B&C)");
        assert!(matching_arc(&nand, "Y", "A", "combinational", Some("(B&C)"), Some(Sense::Negative)).unwrap().is_some());
        assert!(matching_arc(&nand, "Y", "A", "combinational", Some("(B&!C)"), Some(Sense::Negative)).unwrap().is_none());

        // A when that names the related pin or an unknown pin, or does not parse, fails
        for when in ["S&A1", "A0&C", "A0&&A1"] {
            let err = matching_arc(&cell, "Y", "S", "combinational", Some(when), None).unwrap_err();
            println!("  when {when}: {err}");
            assert!(err.message.contains("nokit__mux2i S->Y"), "{err}");
        }
        assert!(matching_arc(&cell, "X", "S", "combinational", None, None).is_err());
    }

    #[test]
    fn pinor_grid_point_is_found_within_its_tolerance_only() {
        let units = Units { picoseconds: 1000.0, femtofarads: 1000.0 };
        let fall = |load: f64| Listed {
            cell: "nokit__mux2i".to_string(),
            pin: "Y".to_string(),
            related_pin: "A0".to_string(),
            timing_type: "combinational".to_string(),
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
                Answer::NoArc | Answer::NoTable => panic!("no arc or table: {got:?}"),
            }
        }
    }
    /// A table on the given grid whose values rise with ramp and load from `base` ns
    fn made_up(index_1: &[f64], index_2: &[f64], base: f64) -> Table {
        Table {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values: index_1.iter().map(|&ramp| index_2.iter().map(|&load| base + 0.2 * ramp + 3.0 * load).collect()).collect(),
        }
    }

    const RAMPS: &[f64] = &[0.01, 1.5];
    const LOADS: &[f64] = &[0.0005, 0.01, 0.1];

    /// A group without when whose four tables rise from `base` ns
    fn typed(related_pin: &str, timing_type: &str, sense: Sense, base: f64) -> TimingArc {
        let grid = made_up(RAMPS, LOADS, base);
        TimingArc {
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: sense,
            when: None,
            sdf_cond: None,
            cell_rise: Some(grid.clone()),
            cell_fall: grid.clone(),
            rise_transition: Some(grid.clone()),
            fall_transition: grid,
        }
    }

    /// A three-state buffer, Z = A while TE_B is low
    fn ebufn(timings: Vec<TimingArc>) -> Cell {
        let mut output = pin("Z", "output", Some("(A)"), timings);
        output.three_state = Some("(TE_B)".to_string());
        Cell {
            name: "nokit__ebufn".to_string(),
            area: 1.0,
            pg_pins: Vec::new(),
            ff: None,
            pins: vec![pin("A", "input", None, Vec::new()), pin("TE_B", "input", None, Vec::new()), output],
        }
    }

    /// Pinor's three groups of the buffer, from 0.1, 0.2 and 0.3 ns, each with one fall of its own
    fn ebufn_groups() -> [TimingArc; 3] {
        let mut combinational = typed("A", "combinational", Sense::Positive, 0.1);
        let transition = combinational.rise_transition.as_mut().unwrap();
        transition.values[0][2] = transition.values[0][1] - 0.004;
        let mut enable = typed("TE_B", "three_state_enable", Sense::Negative, 0.2);
        let delay = enable.cell_rise.as_mut().unwrap();
        delay.values[0][1] = delay.values[0][0] - 0.005;
        let mut disable = typed("TE_B", "three_state_disable", Sense::Positive, 0.3);
        disable.cell_fall.values[1][2] = disable.cell_fall.values[1][1] - 0.006;
        [combinational, enable, disable]
    }

    fn kit_table(kind: TableKind, grid: &Table) -> KitTable {
        KitTable {
            kind: kind.liberty_name().to_string(),
            template: "nokit_2_3".to_string(),
            variables: vec!["input_net_transition".to_string(), "total_output_net_capacitance".to_string()],
            index_1: grid.index_1.clone(),
            index_2: grid.index_2.clone(),
            values: grid.values.clone(),
        }
    }

    fn kit_scalar(kind: TableKind) -> KitTable {
        KitTable {
            kind: kind.liberty_name().to_string(),
            template: "scalar".to_string(),
            variables: Vec::new(),
            index_1: Vec::new(),
            index_2: Vec::new(),
            values: vec![vec![0.0]],
        }
    }

    fn kit_timing(related_pin: &str, timing_type: Option<&str>, sense: &str, tables: Vec<KitTable>) -> KitTiming {
        KitTiming {
            pin: "Z".to_string(),
            related_pin: related_pin.to_string(),
            timing_type: timing_type.map(str::to_string),
            timing_sense: Some(sense.to_string()),
            when: None,
            tables,
        }
    }

    fn kit_pin(name: &str, direction: &str, function: Option<&str>, three_state: Option<&str>) -> KitPin {
        KitPin {
            name: name.to_string(),
            direction: direction.to_string(),
            clock: false,
            function: function.map(str::to_string),
            three_state: three_state.map(str::to_string),
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
        }
    }

    /// The kit's side of the buffer as the hd kit gives it: a combinational group without
    /// timing_type from 0.11 ns, an enable group from 0.21 ns and a disable group from 0.31 ns whose
    /// transitions are scalars, each with one fall of its own
    fn kit_ebufn_groups() -> [KitTiming; 3] {
        let tables = |base: f64, fall: (TableKind, usize, usize)| -> Vec<KitTable> {
            TableKind::ALL
                .iter()
                .map(|&kind| {
                    let mut grid = made_up(RAMPS, LOADS, base);
                    if kind == fall.0 {
                        grid.values[fall.1][fall.2] = grid.values[fall.1][fall.2 - 1] - 0.003;
                    }
                    kit_table(kind, &grid)
                })
                .collect()
        };
        let combinational = kit_timing("A", None, "positive_unate", tables(0.11, (TableKind::CellFall, 1, 1)));
        let enable =
            kit_timing("TE_B", Some("three_state_enable"), "negative_unate", tables(0.21, (TableKind::RiseTransition, 1, 2)));
        let mut disable_tables = tables(0.31, (TableKind::CellFall, 0, 1));
        disable_tables.truncate(2);
        disable_tables.extend([kit_scalar(TableKind::RiseTransition), kit_scalar(TableKind::FallTransition)]);
        let disable = kit_timing("TE_B", Some("three_state_disable"), "positive_unate", disable_tables);
        [combinational, enable, disable]
    }

    fn kit_ebufn(timings: Vec<KitTiming>) -> KitCell {
        KitCell {
            name: "nokit__ebufn".to_string(),
            area: 1.0,
            sequential: false,
            ff: None,
            pg_pins: Vec::new(),
            pins: vec![
                kit_pin("A", "input", None, None),
                kit_pin("TE_B", "input", None, None),
                kit_pin("Z", "output", Some("(A)"), Some("(TE_B)")),
            ],
            timings,
        }
    }

    fn summary(listed: &Listed) -> (String, &str, &str, &str, f64, [f64; 2]) {
        let fall = &listed.fall;
        (listed.arc(), listed.state.as_str(), listed.timing_type.as_str(), listed.kind.liberty_name(), fall.ramp, fall.loads)
    }

    /// The value in ps that `made_up` gives from `base` at one ramp and load
    fn made_up_ps(base: f64, ramp: f64, load: f64) -> f64 {
        (base + 0.2 * ramp + 3.0 * load) * 1000.0
    }

    fn close(found: [f64; 2], want: [f64; 2]) -> bool {
        found.iter().zip(want).all(|(found, want)| (found - want).abs() < 1e-9)
    }

    const NS_PF: Units = Units { picoseconds: 1000.0, femtofarads: 1000.0 };

    #[test]
    fn three_state_groups_are_listed_and_matched_by_timing_type() {
        let cell = ebufn(ebufn_groups().to_vec());
        println!("listing Pinor's falls of a three-state buffer");
        let listed = list("Pinor", &cell.name, &pinor_timings(&cell).unwrap()).unwrap();
        for item in &listed {
            println!("  {:?}", summary(item));
        }
        assert_eq!(
            listed.iter().map(summary).collect::<Vec<_>>(),
            [
                ("A->Z".to_string(), "-", "combinational", "rise_transition", 0.01, [0.01, 0.1]),
                ("TE_B->Z".to_string(), "- (three_state_enable)", "three_state_enable", "cell_rise", 0.01, [0.0005, 0.01]),
                ("TE_B->Z".to_string(), "- (three_state_disable)", "three_state_disable", "cell_fall", 1.5, [0.01, 0.1]),
            ]
        );

        println!("matching kit groups to Pinor's");
        for (related_pin, timing_type, when, sense, want) in [
            ("A", "combinational", None, Some(Sense::Positive), Some("combinational")),
            ("A", "combinational", Some("(!TE_B)"), Some(Sense::Positive), Some("combinational")),
            ("A", "combinational", Some("(TE_B)"), Some(Sense::Positive), None),
            ("A", "combinational", None, Some(Sense::Negative), None),
            ("TE_B", "three_state_enable", None, Some(Sense::Negative), Some("three_state_enable")),
            ("TE_B", "three_state_enable", None, None, Some("three_state_enable")),
            ("TE_B", "three_state_enable", None, Some(Sense::Positive), None),
            ("TE_B", "three_state_disable", None, Some(Sense::Positive), Some("three_state_disable")),
            ("TE_B", "three_state_disable", None, Some(Sense::Negative), None),
        ] {
            let found = matching_arc(&cell, "Z", related_pin, timing_type, when, sense).unwrap();
            println!("  {related_pin} {timing_type} when {when:?} sense {sense:?}: {:?}", found.map(|arc| &arc.timing_type));
            assert_eq!(found.map(|arc| arc.timing_type.as_str()), want, "{related_pin} {timing_type} {when:?} {sense:?}");
        }
        for (related_pin, timing_type, words) in
            [("TE_B", "combinational", "Z does not follow TE_B"), ("A", "three_state_enable", "A has no three_state_enable arc to Z")]
        {
            let err = matching_arc(&cell, "Z", related_pin, timing_type, None, None).unwrap_err();
            println!("  {related_pin} {timing_type}: {err}");
            assert!(err.message.contains(words), "{err}");
        }

        println!("reading Pinor's values at the kit's falls");
        let kit = kit_ebufn(kit_ebufn_groups().to_vec());
        let kit_falls = list("kit", &kit.name, &kit_timings(&kit, &cell, "nokit.lib").unwrap()).unwrap();
        assert_eq!(kit_falls.len(), 3);
        for (kit_fall, base) in kit_falls.iter().zip([0.1, 0.2, 0.3]) {
            let got = answer(&cell, kit_fall, NS_PF, NS_PF).unwrap();
            let fall = &kit_fall.fall;
            let want = fall.loads.map(|load| made_up_ps(base, fall.ramp, load));
            println!("  {:?}: {got:?}, from {base} ns {want:?}", summary(kit_fall));
            assert!(matches!(got, Answer::Values(values) if close(values, want)), "{got:?}");
        }
    }

    #[test]
    fn scalar_kit_tables_are_counted_not_failed() {
        let cell = ebufn(ebufn_groups().to_vec());
        let kit = kit_ebufn(kit_ebufn_groups().to_vec());
        println!("setting the kit's scalar disable transitions apart");
        let timings = kit_timings(&kit, &cell, "nokit.lib").unwrap();
        let disable = &timings[2];
        assert_eq!(disable.scalars, [TableKind::RiseTransition, TableKind::FallTransition]);
        assert_eq!(disable.tables.iter().map(|(kind, _)| *kind).collect::<Vec<_>>(), [TableKind::CellRise, TableKind::CellFall]);
        assert!(timings[..2].iter().all(|timing| timing.scalars.is_empty() && timing.tables.len() == 4));
        let scalars = scalar_tables(&kit.name, &timings);
        println!("  {scalars:?}");
        assert_eq!(
            scalars,
            [
                "nokit__ebufn TE_B->Z - (three_state_disable) rise_transition",
                "nokit__ebufn TE_B->Z - (three_state_disable) fall_transition"
            ]
        );
        let listed = list("kit", &kit.name, &timings).unwrap();
        println!("  {} falls listed beside them", listed.len());
        assert_eq!(listed.iter().filter(|item| item.timing_type == "three_state_disable").count(), 1);

        println!("wording the count");
        let text = scalar_text(&scalars).unwrap();
        println!("  {text}");
        assert_eq!(
            text,
            "2 kit tables are scalars without a load axis, so they hold no fall and are not listed: nokit__ebufn TE_B->Z - (three_state_disable) rise_transition, nokit__ebufn TE_B->Z - (three_state_disable) fall_transition."
        );
        let one = scalar_text(&scalars[..1]).unwrap();
        println!("  {one}");
        assert!(one.starts_with("One kit table is a scalar without a load axis, so it holds no fall"));
        assert_eq!(scalar_text(&[]), None);

        println!("refusing a Pinor table without a load axis");
        let mut groups = ebufn_groups();
        groups[2].rise_transition = Some(Table { index_1: Vec::new(), index_2: Vec::new(), values: vec![vec![0.0]] });
        let scalar_cell = ebufn(groups.to_vec());
        let err = list("Pinor", &scalar_cell.name, &pinor_timings(&scalar_cell).unwrap()).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("nokit__ebufn TE_B->Z - (three_state_disable) rise_transition: table index_1 is empty"), "{err}");
    }

    #[test]
    fn enable_and_disable_are_not_confused_in_either_order() {
        let [combinational, enable, disable] = ebufn_groups();
        let [kit_combinational, kit_enable, kit_disable] = kit_ebufn_groups();
        for pinor_order in [[&combinational, &enable, &disable], [&disable, &enable, &combinational]] {
            for kit_order in [[&kit_combinational, &kit_enable, &kit_disable], [&kit_disable, &kit_enable, &kit_combinational]] {
                let cell = ebufn(pinor_order.iter().map(|&arc| arc.clone()).collect());
                let kit = kit_ebufn(kit_order.iter().map(|&timing| timing.clone()).collect());
                println!(
                    "Pinor's order {:?}, the kit's {:?}",
                    pinor_order.map(|arc| arc.timing_type.as_str()),
                    kit_order.map(|timing| timing.timing_type.as_deref().unwrap_or("none"))
                );
                let pinor_falls = list("Pinor", &cell.name, &pinor_timings(&cell).unwrap()).unwrap();
                let mut pinor_states: Vec<String> = pinor_falls.iter().map(|item| item.state.clone()).collect();
                pinor_states.sort();
                assert_eq!(pinor_states, ["-", "- (three_state_disable)", "- (three_state_enable)"]);

                let kit_falls = list("kit", &kit.name, &kit_timings(&kit, &cell, "nokit.lib").unwrap()).unwrap();
                assert_eq!(kit_falls.len(), 3);
                for kit_fall in &kit_falls {
                    let base = match kit_fall.timing_type.as_str() {
                        "combinational" => 0.1,
                        "three_state_enable" => 0.2,
                        "three_state_disable" => 0.3,
                        other => panic!("{other}"),
                    };
                    let fall = &kit_fall.fall;
                    let want = fall.loads.map(|load| made_up_ps(base, fall.ramp, load));
                    let got = answer(&cell, kit_fall, NS_PF, NS_PF).unwrap();
                    println!("  {} {} {}: {got:?}", kit_fall.state, kit_fall.kind.liberty_name(), fall.ramp);
                    assert!(matches!(got, Answer::Values(values) if close(values, want)), "{got:?} against {want:?}");
                }
            }
        }
    }

    #[test]
    fn garbled_timing_type_fails() {
        println!("a Pinor group of a garbled timing_type");
        let mut groups = ebufn_groups();
        groups[2].timing_type = "three_state_sideways".to_string();
        let cell = ebufn(groups.to_vec());
        let err = pinor_timings(&cell).err().expect("must fail");
        println!("  listing: {err}");
        assert!(err.message.contains("Pinor nokit__ebufn TE_B->Z: timing_type 'three_state_sideways' is not combinational"), "{err}");
        for timing_type in ["three_state_enable", "three_state_disable"] {
            let err = matching_arc(&cell, "Z", "TE_B", timing_type, None, None).unwrap_err();
            println!("  matching {timing_type}: {err}");
            assert!(err.message.contains("nokit__ebufn TE_B->Z: Pinor's timing_type 'three_state_sideways'"), "{err}");
        }

        println!("a kit group of a garbled timing_type");
        let good = ebufn(ebufn_groups().to_vec());
        for garbled in ["three_state_sideways", "three_state_sideways_rise", "three_state_enable_sideways", "falling_edge", ""] {
            let mut timings = kit_ebufn_groups();
            timings[1].timing_type = Some(garbled.to_string());
            let err = kit_timings(&kit_ebufn(timings.to_vec()), &good, "nokit.lib").err().expect("must fail");
            println!("  {garbled:?}: {err}");
            assert!(err.message.contains(&format!("nokit.lib: nokit__ebufn TE_B->Z: timing_type '{garbled}' is not understood")), "{err}");
            let err = matching_arc(&good, "Z", "TE_B", garbled, None, None).unwrap_err();
            assert!(err.message.contains(&format!("timing_type '{garbled}' is not understood")), "{err}");
        }
        for understood in ["three_state_enable_rise", "three_state_disable_fall", "combinational_rise"] {
            println!("  {understood} is understood");
            assert!(kit_timing_type(understood).is_some());
        }
    }

    #[test]
    fn split_kit_types_match_by_the_levels_of_their_edge() {
        let cell = ebufn(ebufn_groups().to_vec());
        let specs = derive_three_state(&["A".to_string(), "TE_B".to_string()], "Z", "(A)", "(TE_B)").unwrap();
        for (kind, sense) in [(ArcKind::Enable, Sense::Negative), (ArcKind::Disable, Sense::Positive)] {
            let spec = specs.iter().find(|spec| spec.kind == kind).unwrap();
            for (suffix, edge) in [("_rise", 0), ("_fall", 1)] {
                let timing_type = format!("{}{suffix}", kind.timing_type());
                let level = spec.edge_levels(edge).iter().find(|(name, _)| name == "A").map(|(_, high)| *high).unwrap();
                for (when, high) in [("(A)", true), ("(!A)", false)] {
                    let found = matching_arc(&cell, "Z", "TE_B", &timing_type, Some(when), Some(sense)).unwrap();
                    println!("  {timing_type} when {when}, A {level} in Pinor's transient: {:?}", found.map(|arc| &arc.timing_type));
                    let want = (high == level).then_some(kind.timing_type());
                    assert_eq!(found.map(|arc| arc.timing_type.as_str()), want);
                }
            }
        }

        // A group that holds both edges has no level of A to name
        let err = matching_arc(&cell, "Z", "TE_B", "three_state_enable", Some("(A)"), None).unwrap_err();
        println!("  three_state_enable when (A): {err}");
        assert!(err.message.contains("names A, which is no side input"), "{err}");
    }


    /// A flip-flop whose Q has a rising_edge group from CLK and a clear group from RESET_B that
    /// holds fall tables alone, the clear group's cell_fall with one fall at the longest ramp
    fn dff() -> Cell {
        let mut clear = TimingArc { cell_rise: None, rise_transition: None, ..typed("RESET_B", "clear", Sense::Positive, 0.5) };
        clear.cell_fall.values[1][2] = clear.cell_fall.values[1][1] - 0.002;
        let timings = vec![typed("CLK", "rising_edge", Sense::NonUnate, 0.4), clear];
        Cell {
            name: "nokit__dff".to_string(),
            area: 1.0,
            pg_pins: Vec::new(),
            ff: Some(crate::liberty::FlipFlop::dfrtp()),
            pins: vec![
                Pin { clock: true, ..pin("CLK", "input", None, Vec::new()) },
                pin("D", "input", None, Vec::new()),
                pin("RESET_B", "input", None, Vec::new()),
                pin("Q", "output", Some("IQ"), timings),
            ],
        }
    }

    #[test]
    fn flip_flop_groups_list_their_present_tables_and_are_not_matched_here() {
        let cell = dff();
        println!("listing the tables and falls of a flip-flop's groups");
        let timings = pinor_timings(&cell).unwrap();
        let kinds: Vec<(&str, Vec<&str>)> = timings
            .iter()
            .map(|timing| (timing.timing_type, timing.tables.iter().map(|(kind, _)| kind.liberty_name()).collect()))
            .collect();
        println!("  {kinds:?}");
        assert_eq!(
            kinds,
            [
                ("rising_edge", vec!["cell_rise", "cell_fall", "rise_transition", "fall_transition"]),
                ("clear", vec!["cell_fall", "fall_transition"])
            ]
        );
        let listed = list("Pinor", &cell.name, &timings).unwrap();
        assert_eq!(listed.iter().map(summary).collect::<Vec<_>>(), [("RESET_B->Q".to_string(), "-", "clear", "cell_fall", 1.5, [0.01, 0.1])]);

        println!("matching the kit's groups of a flip-flop, the hdll kit's split rising_edge groups by the data level");
        for (related_pin, timing_type, when, sense) in [
            ("CLK", "rising_edge", None, Some(Sense::NonUnate)),
            ("CLK", "rising_edge", Some("(D&RESET_B)"), Some(Sense::Positive)),
            ("CLK", "rising_edge", Some("(!D&RESET_B)"), Some(Sense::Negative)),
            ("RESET_B", "clear", None, Some(Sense::Positive)),
        ] {
            let found = matching_arc(&cell, "Q", related_pin, timing_type, when, sense).unwrap();
            println!("  {related_pin} {timing_type} {when:?}: {:?}", found.map(|arc| (&arc.timing_type, &arc.when)));
            assert_eq!(found.map(|arc| arc.timing_type.as_str()), Some(timing_type));
        }

        // A when that names no input of the flip-flop fails, and a clock held low matches no group
        let err = matching_arc(&cell, "Q", "CLK", "rising_edge", Some("(SCE)"), None).unwrap_err();
        assert!(err.message.contains("names SCE, which is no side input"), "{err}");
        assert!(matching_arc(&cell, "Q", "CLK", "rising_edge", Some("(!RESET_B)"), None).unwrap().is_none());
    }

    #[test]
    fn kit_fall_on_a_table_pinor_lacks_is_answered_so() {
        println!("answering a kit fall on a table that Pinor's group does not hold");
        let mut groups = ebufn_groups();
        groups[0].rise_transition = None;
        let cell = ebufn(groups.to_vec());
        let kit = kit_ebufn(kit_ebufn_groups().to_vec());
        let mut kit_falls = list("kit", &kit.name, &kit_timings(&kit, &cell, "nokit.lib").unwrap()).unwrap();
        let fall = kit_falls.iter_mut().find(|listed| listed.related_pin == "A").unwrap();
        fall.kind = TableKind::RiseTransition;
        let got = answer(&cell, fall, NS_PF, NS_PF).unwrap();
        println!("  {got:?}: {:?}", answer_text(&got));
        assert_eq!(got, Answer::NoTable);
        assert_eq!(answer_text(&got).2, "has no table of this kind in its group");
    }

    fn base_of(kind: ArcKind) -> f64 {
        match kind {
            ArcKind::Combinational => 0.1,
            ArcKind::Enable => 0.2,
            ArcKind::Disable => 0.3,
            ArcKind::RisingEdge => 0.4,
            ArcKind::Clear => 0.5,
        }
    }

    /// A Pinor-like ebufn_2 with the kit's pins and, for each of its three groups, the grid of the
    /// kit's first table of that kind with a load axis. The values come from `made_up` with the base
    /// of the group's kind, and the disable group's cell_fall has one fall at the shortest ramp.
    fn pinor_ebufn_2(kit: &KitCell) -> Cell {
        let group = |related_pin: &str, kind: ArcKind, sense: Sense| {
            let grid = kit
                .timings
                .iter()
                .filter(|timing| kit_timing_type(timing.timing_type.as_deref().unwrap_or("combinational")).unwrap().0 == kind)
                .flat_map(|timing| &timing.tables)
                .find(|table| !table.index_2.is_empty())
                .unwrap();
            let table = made_up(&grid.index_1, &grid.index_2, base_of(kind));
            TimingArc {
                related_pin: related_pin.to_string(),
                timing_type: kind.timing_type().to_string(),
                timing_sense: sense,
                when: None,
                sdf_cond: None,
                cell_rise: Some(table.clone()),
                cell_fall: table.clone(),
                rise_transition: Some(table.clone()),
                fall_transition: table,
            }
        };
        let mut disable = group("TE_B", ArcKind::Disable, Sense::Positive);
        disable.cell_fall.values[0][1] = disable.cell_fall.values[0][0] - 0.0005;
        let timings =
            vec![group("A", ArcKind::Combinational, Sense::Positive), group("TE_B", ArcKind::Enable, Sense::Negative), disable];
        let pins = kit
            .pins
            .iter()
            .map(|kit_pin| Pin {
                name: kit_pin.name.clone(),
                direction: kit_pin.direction.clone(),
                clock: kit_pin.clock,
                function: kit_pin.function.clone(),
                three_state: kit_pin.three_state.clone(),
                rise_capacitance: kit_pin.rise_capacitance,
                fall_capacitance: kit_pin.fall_capacitance,
                max_capacitance: kit_pin.max_capacitance,
                max_transition: kit_pin.max_transition,
                timings: if kit_pin.name == "Z" { timings.clone() } else { Vec::new() },
            })
            .collect();
        Cell { name: kit.name.clone(), area: kit.area, pg_pins: kit.pg_pins.clone(), ff: kit.ff.clone(), pins }
    }

    /// Pinor's values at a point of every table that a kit group holds, as if the kit fell there
    fn answers_on_kit_grids<'a>(cell: &Cell, timings: &[Timing<'a>]) -> Vec<(&'a str, String, TableKind, Answer, [f64; 2])> {
        let mut found = Vec::new();
        for timing in timings {
            let kind = kit_timing_type(timing.timing_type).unwrap().0;
            for (table_kind, grid) in &timing.tables {
                let last = grid.index_1.len() - 1;
                let (ramp, loads) = (grid.index_1[last], [grid.index_2[1], grid.index_2[2]]);
                let point = Listed {
                    cell: cell.name.clone(),
                    pin: timing.pin.to_string(),
                    related_pin: timing.related_pin.to_string(),
                    timing_type: timing.timing_type.to_string(),
                    when: timing.when.map(str::to_string),
                    sense: timing.sense,
                    state: state_text(timing, timings),
                    kind: *table_kind,
                    fall: Fall { ramp, loads, values: [grid.values[last][1], grid.values[last][2]] },
                };
                let want = loads.map(|load| made_up_ps(base_of(kind), ramp, load));
                let got = answer(cell, &point, NS_PF, NS_PF).unwrap();
                found.push((timing.timing_type, format!("{} {}", point.arc(), point.state), *table_kind, got, want));
            }
        }
        found
    }

    #[test]
    fn kit_hd_tt_ebufn_2_is_matched_on_its_own_grids() {
        let (group, file) = kit_tt(Library::Hd);
        let kit = read_cell(group, file, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let header = read_header(group, file).unwrap();
        assert_eq!((header.time_scale_s(), header.cap_scale_f()), (1e-9, 1e-12));
        let cell = pinor_ebufn_2(&kit);

        println!("matching the kit's hd tt ebufn_2 groups to Pinor's");
        let timings = kit_timings(&kit, &cell, file).unwrap();
        assert_eq!(
            timings.iter().map(|timing| (timing.related_pin, timing.timing_type, timing.when)).collect::<Vec<_>>(),
            [("A", "combinational", None), ("TE_B", "three_state_enable", None), ("TE_B", "three_state_disable", None)]
        );
        for timing in &timings {
            let found = matching_arc(&cell, "Z", timing.related_pin, timing.timing_type, timing.when, timing.sense).unwrap();
            let found = found.unwrap();
            println!("  {}->Z {} {:?}: Pinor's {}", timing.related_pin, timing.timing_type, timing.sense, found.timing_type);
            assert_eq!(found.timing_type, timing.timing_type);
        }
        let answers = answers_on_kit_grids(&cell, &timings);
        for (_, place, table_kind, got, want) in &answers {
            println!("  {place} {}: {got:?}, made {want:?}", table_kind.liberty_name());
            assert!(matches!(got, Answer::Values(values) if close(*values, *want)), "{place} {got:?}");
        }
        assert_eq!(answers.len(), 10);

        println!("writing the section");
        let written = LibraryOut {
            name: "pinor_sky130_fd_sc_hd__tt_025C_1v80".to_string(),
            header,
            comment: "Values made up for a test".to_string(),
            cells: vec![cell],
        };
        let text = library_section(Library::Hd, "tt", &written, group, file).unwrap();
        println!("{text}");
        assert!(text.contains("Pinor's tables hold 1 falling entries and the kit's hold 0.\n2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) rise_transition, sky130_fd_sc_hd__ebufn_2 TE_B->Z - (three_state_disable) fall_transition.\n"));
        assert!(text.contains("| Pinor | sky130_fd_sc_hd__ebufn_2 | TE_B->Z | - (three_state_disable) | cell_fall | 0.0100 | 3.254 | 4.009 |"), "{text}");
        assert!(!text.contains("At each kit fall"));

        let libraries = vec![(Library::Hd, "tt".to_string(), written, Vec::new())];
        let whole = section(&libraries, &pdk_root().unwrap()).unwrap();
        assert!(whole.contains("A group of a three-state output is matched by its `timing_type` as well"));
        assert!(whole.ends_with(&text));
    }

    #[test]
    fn kit_hdll_tt_ebufn_2_split_groups_are_matched_on_their_own_grids() {
        let (group, file) = kit_tt(Library::Hdll);
        let kit = read_cell(group, file, "sky130_fd_sc_hdll__ebufn_2").unwrap();
        let header = read_header(group, file).unwrap();
        let cell = pinor_ebufn_2(&kit);
        let specs = derive_three_state(&["A".to_string(), "TE_B".to_string()], "Z", "(A)", "(TE_B)").unwrap();

        println!("matching the kit's hdll tt ebufn_2 groups, split by output edge, to Pinor's");
        let timings = kit_timings(&kit, &cell, file).unwrap();
        let mut matched = Vec::new();
        for timing in &timings {
            let (kind, edge) = kit_timing_type(timing.timing_type).unwrap();
            let found = matching_arc(&cell, "Z", timing.related_pin, timing.timing_type, timing.when, timing.sense).unwrap();
            let name = found.map(|arc| &arc.timing_type);
            println!("  {}->Z {} when {:?}: {name:?}", timing.related_pin, timing.timing_type, timing.when);

            // A split group stands for Pinor's group where its when holds at the levels of that edge
            let want = match edge {
                None => true,
                Some(edge) => {
                    let spec = specs.iter().find(|spec| spec.kind == kind).unwrap();
                    let high = spec.edge_levels(edge) == [("A".to_string(), true)];
                    timing.when == Some(if high { "(A)" } else { "(!A)" })
                }
            };
            assert_eq!(found.map(|arc| arc.timing_type.as_str()), want.then_some(kind.timing_type()));
            if want {
                matched.push(timing.timing_type);
            }
        }
        assert_eq!(matched.len(), 5);
        for (timing_type, place, table_kind, got, want) in answers_on_kit_grids(&cell, &timings) {
            println!("  {place} {}: {got:?}, made {want:?}", table_kind.liberty_name());
            if matched.contains(&timing_type) {
                assert!(matches!(got, Answer::Values(values) if close(values, want)), "{place} {got:?}");
            } else {
                assert_eq!(got, Answer::NoArc, "{place}");
            }
        }

        println!("writing the section");
        let written = LibraryOut {
            name: "pinor_sky130_fd_sc_hdll__tt_025C_1v80".to_string(),
            header,
            comment: "Values made up for a test".to_string(),
            cells: vec![cell],
        };
        let text = library_section(Library::Hdll, "tt", &written, group, file).unwrap();
        println!("{text}");
        assert!(text.contains("2 kit tables are scalars without a load axis, so they hold no fall and are not listed: sky130_fd_sc_hdll__ebufn_2 TE_B->Z (!A) (three_state_disable_rise) rise_transition, sky130_fd_sc_hdll__ebufn_2 TE_B->Z (A) (three_state_disable_fall) fall_transition."), "{text}");
    }
}

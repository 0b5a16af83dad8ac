// Reader for pinor's own Liberty

use std::collections::{BTreeMap, BTreeSet};

use super::arcs::ArcKind;
use super::writer::{self, template_name};
use super::{Cell, FlipFlop, LibraryOut, Pin, Sense, Table, TimingArc};
use crate::kit::header::{PgPin, group_name, number, read_header};
use crate::kit::liberty::{self, Group, Item, parse_floats};
use crate::{Error, Result};

const HEADER_ATTRIBUTES: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
];

const PIN_ATTRIBUTES: &[&str] = &[
    "direction",
    "clock",
    "capacitance",
    "rise_capacitance",
    "fall_capacitance",
    "related_power_pin",
    "related_ground_pin",
    "function",
    "three_state",
    "max_capacitance",
    "max_transition",
];

const TABLE_KINDS: [&str; 4] = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"];

/// Reads Liberty text that `writer::write` made back into the library it was written from.
/// Anything that the writer would not have written fails with the file and line.
pub fn read(text: &str, file: &str) -> Result<LibraryOut> {
    let comment = first_line_comment(text, file)?;
    let library = liberty::parse(text, file)?;
    let header = read_header(&library, file)?;
    let mut templates = read_library_items(&library, file)?;

    // Read the cells
    let mut lines: BTreeMap<&str, usize> = BTreeMap::new();
    let mut cells = Vec::new();
    for group in library.groups("cell") {
        let cell = read_cell(group, file, &mut templates)?;
        if let Some(first) = lines.get(cell.name.as_str()) {
            return Err(at(file, group.line, format!("cell {} is given again (first at line {first})", cell.name)));
        }
        lines.insert(group.args[0].as_str(), group.line);
        cells.push(cell);
    }

    // Refuse a template that no table uses
    if let Some((name, unused)) = templates.iter().find(|(_, template)| !template.used) {
        return Err(at(file, unused.line, format!("lu_table_template {name} is used by no table")));
    }

    // Compare with the writer's text for the same library
    let out = LibraryOut { name: header.library.clone(), header, comment, cells };
    check_as_written(text, file, &out)?;
    Ok(out)
}

/// Writes the header and the named cells of a library that pinor wrote, exactly as the writer
/// writes a library of those cells alone. Every name must be the full name of a cell in the file.
pub fn subset(text: &str, file: &str, cells: &[String]) -> Result<String> {
    if cells.is_empty() {
        return Err(Error::new(format!("no cells given for a subset of {file}")));
    }
    let mut wanted = BTreeSet::new();
    for name in cells {
        if !wanted.insert(name.as_str()) {
            return Err(Error::new(format!("cell {name} is given twice for a subset of {file}")));
        }
    }

    let mut library = read(text, file)?;
    let missing: Vec<&str> =
        wanted.iter().copied().filter(|name| !library.cells.iter().any(|cell| cell.name == *name)).collect();
    if !missing.is_empty() {
        return Err(Error::new(format!("{file}: no cell {}", missing.join(", "))));
    }
    library.cells.retain(|cell| wanted.contains(cell.name.as_str()));
    writer::write(&library)
}

fn at(file: &str, line: usize, message: String) -> Error {
    Error::new(format!("{file}:{line}: {message}"))
}

fn first_line_comment(text: &str, file: &str) -> Result<String> {
    if text.trim().is_empty() {
        return Err(at(file, 1, "file is empty".to_string()));
    }
    let first = text.lines().next().unwrap_or_default();
    match first.strip_prefix("/* ").and_then(|rest| rest.strip_suffix(" */")) {
        Some(comment) if !comment.trim().is_empty() && !comment.contains("*/") => Ok(comment.to_string()),
        _ => Err(at(file, 1, "the first line is not the /* ... */ comment that pinor writes".to_string())),
    }
}

/// Attributes of one group whose items have all been checked against the names pinor writes
struct Attributes<'a> {
    group: &'a Group,
    file: &'a str,
    simple: BTreeMap<&'a str, (&'a str, usize)>,
    complex: BTreeMap<&'a str, (&'a [String], usize)>,
}

impl<'a> Attributes<'a> {
    /// Fails on an item of another name or kind and on an attribute given twice. Child groups of
    /// the allowed kinds are left to the caller.
    fn of(group: &'a Group, file: &'a str, simple: &[&str], complex: &[&str], groups: &[&str]) -> Result<Self> {
        let mut attributes = Attributes { group, file, simple: BTreeMap::new(), complex: BTreeMap::new() };
        for item in &group.items {
            let (name, line, earlier) = match item {
                Item::Simple { name, value, line } if simple.contains(&name.as_str()) => {
                    (name, *line, attributes.simple.insert(name, (value, *line)).map(|(_, first)| first))
                }
                Item::Complex { name, args, line } if complex.contains(&name.as_str()) => {
                    (name, *line, attributes.complex.insert(name, (args, *line)).map(|(_, first)| first))
                }
                Item::Group(child) if groups.contains(&child.kind.as_str()) => continue,
                Item::Simple { name, line, .. } | Item::Complex { name, line, .. } => {
                    let message =
                        format!("{} group holds attribute {name}, which pinor does not write there", group.kind);
                    return Err(at(file, *line, message));
                }
                Item::Group(child) => {
                    let message =
                        format!("{} group holds group {}, which pinor does not write there", group.kind, child.kind);
                    return Err(at(file, child.line, message));
                }
            };
            if let Some(first) = earlier {
                return Err(at(file, line, format!("{name} is given again (first at line {first})")));
            }
        }
        Ok(attributes)
    }

    fn missing(&self, key: &str) -> Error {
        at(self.file, self.group.line, format!("{} group has no {key}", self.group.kind))
    }

    fn optional_text(&self, key: &str) -> Option<String> {
        self.simple.get(key).map(|(value, _)| value.to_string())
    }

    fn text(&self, key: &str) -> Result<String> {
        self.optional_text(key).ok_or_else(|| self.missing(key))
    }

    fn optional_number(&self, key: &str) -> Result<Option<f64>> {
        self.simple.get(key).map(|(value, line)| number(self.file, key, (value, *line))).transpose()
    }

    fn number(&self, key: &str) -> Result<f64> {
        self.optional_number(key)?.ok_or_else(|| self.missing(key))
    }

    /// Line of the attribute, or of its group when it is absent
    fn line(&self, key: &str) -> usize {
        self.simple.get(key).map_or(self.group.line, |(_, line)| *line)
    }

    /// Rows of a complex attribute, each one quoted number list
    fn rows(&self, key: &str) -> Result<Vec<Vec<f64>>> {
        let (args, line) = self.complex.get(key).ok_or_else(|| self.missing(key))?;
        if args.is_empty() {
            return Err(at(self.file, *line, format!("{key} is empty")));
        }
        args.iter()
            .map(|list| parse_floats(list).map_err(|err| at(self.file, *line, format!("{key}: {}", err.message))))
            .collect()
    }

    fn list(&self, key: &str) -> Result<Vec<f64>> {
        let mut rows = self.rows(key)?;
        if rows.len() != 1 {
            return Err(at(self.file, self.complex[key].1, format!("{key} needs exactly one quoted list")));
        }
        Ok(rows.remove(0))
    }
}

struct Template {
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    line: usize,
    used: bool,
}

/// Checks the items of the library group and reads its templates. The header values themselves
/// are read by `read_header`.
fn read_library_items(library: &Group, file: &str) -> Result<BTreeMap<String, Template>> {
    let mut technology: Option<usize> = None;
    let mut conditions: Option<usize> = None;
    let mut templates: BTreeMap<String, Template> = BTreeMap::new();
    for item in &library.items {
        match item {
            Item::Simple { name, .. } if HEADER_ATTRIBUTES.contains(&name.as_str()) => {}
            Item::Complex { name, .. } if name == "capacitive_load_unit" || name == "voltage_map" => {}
            Item::Complex { name, args, line } if name == "technology" => {
                if let Some(first) = technology.replace(*line) {
                    return Err(at(file, *line, format!("technology is given again (first at line {first})")));
                }
                if args.as_slice() != ["cmos"] {
                    return Err(at(file, *line, format!("technology ({}) is not (\"cmos\")", args.join(", "))));
                }
            }
            Item::Simple { name, line, .. } | Item::Complex { name, line, .. } => {
                let message = format!("library group holds attribute {name}, which pinor does not write there");
                return Err(at(file, *line, message));
            }
            Item::Group(group) => match group.kind.as_str() {
                "cell" => {}
                "operating_conditions" => {
                    if let Some(first) = conditions.replace(group.line) {
                        return Err(at(
                            file,
                            group.line,
                            format!("operating_conditions is given again (first at line {first})"),
                        ));
                    }
                    Attributes::of(group, file, &["process", "temperature", "voltage", "tree_type"], &[], &[])?;
                }
                "lu_table_template" => {
                    let (name, template) = read_template(group, file)?;
                    if let Some(first) = templates.get(&name) {
                        return Err(at(
                            file,
                            group.line,
                            format!("lu_table_template {name} is given again (first at line {})", first.line),
                        ));
                    }
                    templates.insert(name, template);
                }
                kind => {
                    return Err(at(
                        file,
                        group.line,
                        format!("library group holds group {kind}, which pinor does not write there"),
                    ));
                }
            },
        }
    }
    if technology.is_none() {
        return Err(at(file, library.line, "library group has no technology".to_string()));
    }
    Ok(templates)
}

fn read_template(group: &Group, file: &str) -> Result<(String, Template)> {
    let name = group_name(group, file)?;
    let attributes = Attributes::of(group, file, &["variable_1", "variable_2"], &["index_1", "index_2"], &[])?;
    for (key, want) in [("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance")] {
        let found = attributes.text(key)?;
        if found != want {
            return Err(at(file, attributes.line(key), format!("{key} is {found}, expected {want}")));
        }
    }

    // Name the grid as the writer does
    let index_1 = attributes.list("index_1")?;
    let index_2 = attributes.list("index_2")?;
    let shape = Table { values: vec![vec![0.0; index_2.len()]; index_1.len()], index_1, index_2 };
    shape.check().map_err(|err| at(file, group.line, format!("lu_table_template {name}: {}", err.message)))?;
    let named = template_name(&shape)?;
    if name != named {
        return Err(at(
            file,
            group.line,
            format!("lu_table_template {name} does not follow the name of its grid, {named}"),
        ));
    }
    let Table { index_1, index_2, .. } = shape;
    Ok((name.to_string(), Template { index_1, index_2, line: group.line, used: false }))
}

fn read_cell(group: &Group, file: &str, templates: &mut BTreeMap<String, Template>) -> Result<Cell> {
    let name = group_name(group, file)?;
    let attributes = Attributes::of(group, file, &["area"], &[], &["pg_pin", "ff", "pin"])?;
    let area = attributes.number("area")?;
    let pg_pins = group.groups("pg_pin").map(|pg_pin| read_pg_pin(pg_pin, file)).collect::<Result<Vec<_>>>()?;

    // Take at most one ff group
    let flip_flops: Vec<&Group> = group.groups("ff").collect();
    if let [first, again, ..] = flip_flops.as_slice() {
        let message = format!("cell {name} holds a second ff group (first at line {})", first.line);
        return Err(at(file, again.line, message));
    }
    let ff = flip_flops.first().map(|ff| read_flip_flop(ff, file)).transpose()?;

    // Find the supplies that every signal pin names
    let supply = |pg_type: &str| {
        pg_pins.iter().find(|pg_pin| pg_pin.pg_type == pg_type).map(|pg_pin| pg_pin.name.as_str())
    };
    let supplies = [
        ("related_power_pin", "primary_power", supply("primary_power")),
        ("related_ground_pin", "primary_ground", supply("primary_ground")),
    ];

    let pins =
        group.groups("pin").map(|pin| read_pin(pin, file, &supplies, templates)).collect::<Result<Vec<_>>>()?;
    let cell = Cell { name: name.to_string(), area, pg_pins, ff, pins };
    writer::check_cell(&cell).map_err(|err| at(file, group.line, format!("cell {name}: {}", err.message)))?;
    Ok(cell)
}

fn read_flip_flop(group: &Group, file: &str) -> Result<FlipFlop> {
    let [state, state_inverted] = group.args.as_slice() else {
        let message = format!("ff group needs the state and its inverse as two names, found {}", group.args.len());
        return Err(at(file, group.line, message));
    };
    let attributes = Attributes::of(group, file, &FlipFlop::ATTRIBUTES, &[], &[])?;
    Ok(FlipFlop {
        state: state.clone(),
        state_inverted: state_inverted.clone(),
        clocked_on: attributes.text("clocked_on")?,
        next_state: attributes.text("next_state")?,
        clear: attributes.optional_text("clear"),
        preset: attributes.optional_text("preset"),
    })
}

fn read_pg_pin(group: &Group, file: &str) -> Result<PgPin> {
    let attributes = Attributes::of(
        group,
        file,
        &["pg_type", "voltage_name", "related_bias_pin", "physical_connection"],
        &[],
        &[],
    )?;
    Ok(PgPin {
        name: group_name(group, file)?.to_string(),
        pg_type: attributes.text("pg_type")?,
        voltage_name: attributes.text("voltage_name")?,
        related_bias_pin: attributes.optional_text("related_bias_pin"),
        physical_connection: attributes.optional_text("physical_connection"),
    })
}

fn read_pin(
    group: &Group,
    file: &str,
    supplies: &[(&str, &str, Option<&str>)],
    templates: &mut BTreeMap<String, Template>,
) -> Result<Pin> {
    let name = group_name(group, file)?;
    let attributes = Attributes::of(group, file, PIN_ATTRIBUTES, &[], &["timing"])?;
    let rise_capacitance = attributes.optional_number("rise_capacitance")?;
    let fall_capacitance = attributes.optional_number("fall_capacitance")?;

    // Check capacitance against the larger of rise and fall
    let larger = match (rise_capacitance, fall_capacitance) {
        (Some(rise), Some(fall)) => Some(rise.max(fall)),
        (rise, fall) => rise.or(fall),
    };
    let capacitance = attributes.optional_number("capacitance")?;
    if capacitance != larger {
        let line = attributes.line("capacitance");
        return Err(at(file, line, match (capacitance, larger) {
            (Some(found), Some(want)) => format!(
                "capacitance {found} of pin {name} is not the larger of rise_capacitance and fall_capacitance ({want})"
            ),
            (Some(found), None) => {
                format!("capacitance {found} of pin {name} is given without rise_capacitance or fall_capacitance")
            }
            (None, _) => format!("pin {name} has no capacitance, which must be the larger of rise and fall"),
        }));
    }

    for (key, pg_type, want) in supplies {
        let found = attributes.optional_text(key);
        if found.as_deref() != *want {
            let line = attributes.line(key);
            return Err(at(file, line, match (found, want) {
                (Some(found), Some(want)) => {
                    format!("{key} of pin {name} is {found}, but the {pg_type} pg_pin of the cell is {want}")
                }
                (Some(found), None) => format!("{key} of pin {name} is {found}, but the cell has no {pg_type} pg_pin"),
                (None, _) => format!("pin {name} has no {key}"),
            }));
        }
    }

    // Take clock only as the writer writes it
    let clock = match attributes.optional_text("clock").as_deref() {
        None => false,
        Some("true") => true,
        Some(found) => {
            let message = format!("clock of pin {name} is '{found}', but pinor writes clock only as \"true\" on a clock pin");
            return Err(at(file, attributes.line("clock"), message));
        }
    };

    let timings =
        group.groups("timing").map(|timing| read_timing(timing, file, templates)).collect::<Result<Vec<_>>>()?;
    Ok(Pin {
        name: name.to_string(),
        direction: attributes.text("direction")?,
        clock,
        function: attributes.optional_text("function"),
        three_state: attributes.optional_text("three_state"),
        rise_capacitance,
        fall_capacitance,
        max_capacitance: attributes.optional_number("max_capacitance")?,
        max_transition: attributes.optional_number("max_transition")?,
        timings,
    })
}

fn read_timing(group: &Group, file: &str, templates: &mut BTreeMap<String, Template>) -> Result<TimingArc> {
    if !group.args.is_empty() {
        return Err(at(file, group.line, "timing group takes no name".to_string()));
    }
    let attributes = Attributes::of(
        group,
        file,
        &["related_pin", "timing_sense", "timing_type", "when", "sdf_cond"],
        &[],
        &TABLE_KINDS,
    )?;
    let sense = attributes.text("timing_sense")?;
    let Some(timing_sense) =
        [Sense::Positive, Sense::Negative, Sense::NonUnate].into_iter().find(|known| known.liberty_name() == sense)
    else {
        return Err(at(
            file,
            attributes.line("timing_sense"),
            format!("timing_sense '{sense}' is not positive_unate, negative_unate or non_unate"),
        ));
    };

    // Take each table at most once
    let mut take = |kind: &str| -> Result<Option<(Table, usize)>> {
        let mut found = group.groups(kind);
        let Some(table) = found.next() else { return Ok(None) };
        if let Some(again) = found.next() {
            return Err(at(file, again.line, format!("{kind} is given again (first at line {})", table.line)));
        }
        Ok(Some((read_table(table, file, templates)?, table.line)))
    };

    // Require the tables of the arc's kind
    let timing_type = attributes.text("timing_type")?;
    let has_rise = ArcKind::of_timing_type(&timing_type).is_none_or(ArcKind::has_rise);
    let missing = |kind: &str| at(file, group.line, format!("timing group has no {kind} table"));
    let mut rise = |kind: &str| -> Result<Option<Table>> {
        match take(kind)? {
            Some((_, line)) if !has_rise => {
                Err(at(file, line, format!("a {timing_type} arc only falls, but its timing group holds a {kind} table")))
            }
            Some((table, _)) => Ok(Some(table)),
            None if has_rise => Err(missing(kind)),
            None => Ok(None),
        }
    };
    let cell_rise = rise("cell_rise")?;
    let rise_transition = rise("rise_transition")?;
    let cell_fall = take("cell_fall")?.ok_or_else(|| missing("cell_fall"))?.0;
    let fall_transition = take("fall_transition")?.ok_or_else(|| missing("fall_transition"))?.0;

    Ok(TimingArc {
        related_pin: attributes.text("related_pin")?,
        timing_type,
        timing_sense,
        when: attributes.optional_text("when"),
        sdf_cond: attributes.optional_text("sdf_cond"),
        cell_rise,
        cell_fall,
        rise_transition,
        fall_transition,
    })
}

fn read_table(group: &Group, file: &str, templates: &mut BTreeMap<String, Template>) -> Result<Table> {
    let name = group_name(group, file)?;
    let attributes = Attributes::of(group, file, &[], &["index_1", "index_2", "values"], &[])?;
    let table = Table {
        index_1: attributes.list("index_1")?,
        index_2: attributes.list("index_2")?,
        values: attributes.rows("values")?,
    };
    table.check().map_err(|err| at(file, group.line, format!("{}: {}", group.kind, err.message)))?;

    // Match the table to the template that its grid names
    let named = template_name(&table)?;
    if name != named {
        let message = format!("{} names template {name}, but its grid is named {named}", group.kind);
        return Err(at(file, group.line, message));
    }
    let Some(template) = templates.get_mut(name) else {
        let message = format!("{} names template {name}, which the library does not hold", group.kind);
        return Err(at(file, group.line, message));
    };
    if template.index_1 != table.index_1 || template.index_2 != table.index_2 {
        return Err(at(
            file,
            group.line,
            format!("{} grid differs from that of lu_table_template {name} at line {}", group.kind, template.line),
        ));
    }
    template.used = true;
    Ok(table)
}

/// Fails at the first line that differs from the writer's text for the library that was read,
/// which catches order, spacing, comments and number forms that the parse leaves out.
fn check_as_written(text: &str, file: &str, library: &LibraryOut) -> Result<()> {
    let written = writer::write(library).map_err(|err| Error::new(format!("{file}: {}", err.message)))?;
    if written == text {
        return Ok(());
    }
    let show = |line: Option<&str>| line.map_or("the end of the file".to_string(), |line| format!("{line:?}"));
    let mut found = text.split_inclusive('\n');
    let mut want = written.split_inclusive('\n');
    let mut number = 1;
    loop {
        match (found.next(), want.next()) {
            (Some(left), Some(right)) if left == right => number += 1,
            (left, right) => {
                return Err(at(
                    file,
                    number,
                    format!("line is not as pinor writes it: found {}, expected {}", show(left), show(right)),
                ));
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::writer::tests::{flip_flop_library, header, input, pg_pin};
    use crate::liberty::writer::write;

    const GRID_A: (&[f64], &[f64]) = (&[0.01, 0.5], &[0.0005, 0.002]);
    const GRID_B: (&[f64], &[f64]) = (&[0.01, 0.1, 1.5], &[0.0005, 0.0006]);
    const GRID_B2: (&[f64], &[f64]) = (&[0.01, 0.1, 1.5], &[0.0005, 0.0011, 0.0031]);
    const GRID_C: (&[f64], &[f64]) = (&[0.02, 0.75], &[0.0004, 0.0012, 0.0036]);

    // Values are whole micro-units, so they print exactly and read back to the same numbers
    fn table((index_1, index_2): (&[f64], &[f64]), seed: u32) -> Table {
        let values = (0..index_1.len() as u32)
            .map(|row| {
                let value = |column: u32| f64::from(seed * 1000 + row * 37 + column * 11 + 3) / 1e6;
                (0..index_2.len() as u32).map(value).collect()
            })
            .collect();
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
    }

    fn arc(related_pin: &str, sense: Sense, grid: (&[f64], &[f64]), seed: u32) -> TimingArc {
        TimingArc {
            related_pin: related_pin.to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: sense,
            when: None,
            sdf_cond: None,
            cell_rise: Some(table(grid, seed)),
            rise_transition: Some(table(grid, seed + 1)),
            cell_fall: table(grid, seed + 2),
            fall_transition: table(grid, seed + 3),
        }
    }

    fn output(name: &str, function: &str, max_capacitance: Option<f64>, timings: Vec<TimingArc>) -> Pin {
        Pin {
            name: name.to_string(),
            direction: "output".to_string(),
            clock: false,
            function: Some(function.to_string()),
            three_state: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance,
            max_transition: Some(1.5),
            timings,
        }
    }

    fn kit_supplies() -> Vec<PgPin> {
        vec![
            pg_pin("VGND", "primary_ground", Some("VNB"), None),
            pg_pin("VNB", "pwell", None, Some("device_layer")),
            pg_pin("VPB", "nwell", None, Some("device_layer")),
            pg_pin("VPWR", "primary_power", Some("VPB"), None),
        ]
    }

    // Three cells on four grids, every table with its own values
    fn cells() -> Vec<Cell> {
        let inverter = Cell {
            name: "pinor_test_a_inv".to_string(),
            area: 1.25,
            pg_pins: kit_supplies(),
            ff: None,
            pins: vec![
                input("A", 0.0017, 0.0018),
                output("Y", "!A", Some(0.05), vec![arc("A", Sense::Negative, GRID_A, 10)]),
            ],
        };

        let mut conditional = arc("A", Sense::Negative, GRID_B, 20);
        conditional.when = Some("B".to_string());
        conditional.sdf_cond = Some("B == 1'b1".to_string());
        let nand = Cell {
            name: "pinor_test_b_nand2".to_string(),
            area: 3.7536,
            pg_pins: kit_supplies(),
            ff: None,
            pins: vec![
                input("A", 0.0023456, 0.0023446),
                input("B", 0.0021, 0.0022),
                output(
                    "Y",
                    "!(A&B)",
                    Some(0.0686745),
                    vec![conditional, arc("A", Sense::Negative, GRID_B, 24), arc("B", Sense::Negative, GRID_B2, 30)],
                ),
            ],
        };

        // Tristate buffer with a rise-only input and no bias pins
        let mut enable = arc("TE_B", Sense::NonUnate, GRID_C, 50);
        enable.timing_type = "three_state_enable".to_string();
        let mut data = input("A", 0.0015, 0.0);
        data.fall_capacitance = None;
        data.max_transition = None;
        let mut tristate = output("Z", "A", None, vec![arc("A", Sense::Positive, GRID_C, 40), enable]);
        tristate.three_state = Some("TE_B".to_string());
        let buffer = Cell {
            name: "pinor_test_c_ebufn".to_string(),
            area: 6.25,
            pg_pins: vec![pg_pin("VGND", "primary_ground", None, None), pg_pin("VPWR", "primary_power", None, None)],
            ff: None,
            pins: vec![data, input("TE_B", 0.0031, 0.0029), tristate],
        };
        vec![inverter, nand, buffer]
    }

    fn library(cells: Vec<Cell>) -> LibraryOut {
        let mut header = header();
        header.library = "pinor_test_tt".to_string();
        LibraryOut {
            name: header.library.clone(),
            header,
            comment: "Generated by pinor, run reader-test, corner tt".to_string(),
            cells,
        }
    }

    fn sample() -> LibraryOut {
        library(cells())
    }

    fn written() -> String {
        write(&sample()).unwrap()
    }

    fn line_of(text: &str, needle: &str) -> usize {
        let found = text.find(needle).unwrap_or_else(|| panic!("no {needle:?} in the text"));
        text[..found].matches('\n').count() + 1
    }

    fn garbled(from: &str, to: &str) -> String {
        let text = written();
        assert!(text.contains(from), "no {from:?} in the written text");
        text.replacen(from, to, 1)
    }

    fn fails(text: &str, line: usize, words: &str) {
        let err = read(text, "garbled.lib").unwrap_err();
        println!("  {err}");
        assert!(err.message.starts_with(&format!("garbled.lib:{line}: ")), "{err}");
        assert!(err.message.contains(words), "{err}");
    }

    #[test]
    fn reads_back_what_was_written() {
        println!("reading a written library of three cells");
        let original = sample();
        let text = write(&original).unwrap();

        // Every table differs from every other, and there is one template for each grid
        let tables: Vec<&Table> = original
            .cells
            .iter()
            .flat_map(|cell| &cell.pins)
            .flat_map(|pin| &pin.timings)
            .flat_map(|arc| arc.tables().into_iter().map(|(_, table)| table))
            .collect();
        assert_eq!(tables.len(), 24);
        for (at, table) in tables.iter().enumerate() {
            assert!(!tables[at + 1..].contains(table), "table {at} is repeated");
        }
        assert_eq!(text.matches("lu_table_template (").count(), 4);

        let read_back = read(&text, "sample.lib").unwrap();
        assert_eq!(read_back, original);
    }

    #[test]
    fn rewrite_is_byte_identical() {
        println!("writing a library that was read back");
        let text = written();
        let again = write(&read(&text, "sample.lib").unwrap()).unwrap();
        assert_eq!(again, text);
    }

    #[test]
    fn unknown_items_fail() {
        println!("rejecting attributes and groups that pinor does not write");
        let at = line_of(&written(), "            direction : \"output\";") + 1;
        let direction = "            direction : \"output\";\n";
        let text = garbled(direction, &format!("{direction}            drive : 2;\n"));
        fails(&text, at, "pin group holds attribute drive");

        let text = garbled(direction, &format!("{direction}            internal_power () {{\n            }}\n"));
        fails(&text, at, "pin group holds group internal_power");

        let at = line_of(&written(), "    time_unit") + 1;
        let unit = "    time_unit : \"1ns\";\n";
        fails(&garbled(unit, &format!("{unit}    revision : 1;\n")), at, "attribute revision");

        let at = line_of(&written(), "                    index_2 (") + 1;
        let values = "                    values (";
        let text = garbled(values, &format!("                    index_3 (\"1\");\n{values}"));
        fails(&text, at, "cell_rise group holds attribute index_3");

        let at = line_of(&written(), "        area : 1.25;") + 1;
        let area = "        area : 1.25;\n";
        fails(&garbled(area, &area.repeat(2)), at, "area is given again");
    }

    #[test]
    fn capacitance_must_be_the_larger_of_rise_and_fall() {
        println!("rejecting a capacitance that is not the larger of rise and fall");
        let text = written();

        // Rise is the larger on pin A, fall on pin B
        let rise_larger = "            capacitance : 0.0023456;";
        let fall_larger = "            capacitance : 0.0022;";
        let capacitance = |value: &str| format!("            capacitance : {value};");
        fails(&garbled(rise_larger, &capacitance("0.0023446")), line_of(&text, rise_larger), "not the larger");
        fails(&garbled(fall_larger, &capacitance("0.0021")), line_of(&text, fall_larger), "not the larger");
        fails(&garbled(fall_larger, &capacitance("0.0022001")), line_of(&text, fall_larger), "not the larger");
        fails(&garbled(&format!("{fall_larger}\n"), ""), line_of(&text, "        pin (\"B\")"), "has no capacitance");

        // Rise only and neither
        let rise_only = "            capacitance : 0.0015;";
        fails(&garbled(rise_only, &capacitance("0.0016")), line_of(&text, rise_only), "not the larger");
        let output = "            direction : \"output\";";
        let text_with = garbled(output, "            direction : \"output\";\n            capacitance : 0.001;");
        fails(&text_with, line_of(&text, output) + 1, "without rise_capacitance or fall_capacitance");
    }

    #[test]
    fn supply_pins_must_follow_the_pg_pins() {
        println!("rejecting related supply pins that do not follow the pg_pins");
        let text = written();
        let power = "            related_power_pin : \"VPWR\";";
        let wrong = "            related_power_pin : \"VPB\";";
        fails(&garbled(power, wrong), line_of(&text, power), "primary_power pg_pin");
        fails(&garbled(&format!("{power}\n"), ""), line_of(&text, "        pin ("), "has no related_power_pin");
        let ground = "            related_ground_pin : \"VGND\";";
        fails(&garbled(ground, "            related_ground_pin : \"VNB\";"), line_of(&text, ground), "primary_ground");

        // A cell without a primary_ground pg_pin whose pins still name one
        let pg_type = "            pg_type : \"primary_ground\";";
        fails(&garbled(pg_type, "            pg_type : \"ground\";"), line_of(&text, ground), "has no primary_ground");
    }

    #[test]
    fn template_names_must_follow_the_grids() {
        println!("rejecting template names that do not follow the grids");
        let text = written();
        let names: Vec<String> = liberty::parse(&text, "sample.lib")
            .unwrap()
            .groups("lu_table_template")
            .map(|group| group.args[0].clone())
            .collect();
        let grid_a = template_name(&table(GRID_A, 0)).unwrap();
        let grid_b = template_name(&table(GRID_B, 0)).unwrap();
        assert!(names.contains(&grid_a) && names.contains(&grid_b));

        // A table naming the template of another grid
        let first_table = format!("                cell_rise (\"{grid_a}\")");
        let wrong = format!("                cell_rise (\"{grid_b}\")");
        fails(&garbled(&first_table, &wrong), line_of(&text, &first_table), "but its grid is named");

        // A table naming a template that is not there
        let template = format!("    lu_table_template (\"{grid_a}\")");
        let start = text.find(&template).unwrap();
        let end = start + text[start..].find("    }\n").unwrap() + "    }\n".len();
        let cut = format!("{}{}", &text[..start], &text[end..]);
        let at = line_of(&text, &first_table) - text[start..end].matches('\n').count();
        fails(&cut, at, "which the library does not hold");

        // Templates numbered by first use, as the old writer named them
        let numbered = text.replace(&grid_a, "pinor_del_2x2_0");
        fails(&numbered, line_of(&text, &format!("lu_table_template (\"{grid_a}\")")), "does not follow the name");

        // A table whose grid is not its template's
        let index = "                    index_2 (\"0.0005, 0.002\");";
        let moved = "                    index_2 (\"0.0005, 0.003\");";
        fails(&garbled(index, moved), line_of(&text, &first_table), "but its grid is named");

        // A template whose grid was changed under its name
        let template_index = "        index_2 (\"0.0005, 0.002\");";
        let at = line_of(&text, &format!("lu_table_template (\"{grid_a}\")"));
        fails(&garbled(template_index, "        index_2 (\"0.0005, 0.003\");"), at, "does not follow the name");

        // A template that no table uses
        let unused = Table { index_1: vec![0.01, 0.2], index_2: vec![0.0005, 0.002], values: vec![vec![0.0; 2]; 2] };
        let unused_name = template_name(&unused).unwrap();
        let block = format!(
            "    lu_table_template (\"{unused_name}\") {{\n        variable_1 : \"input_net_transition\";\n        \
             variable_2 : \"total_output_net_capacitance\";\n        index_1 (\"0.01, 0.2\");\n        \
             index_2 (\"0.0005, 0.002\");\n    }}\n"
        );
        let first = "    lu_table_template (";
        fails(&garbled(first, &format!("{block}{first}")), line_of(&text, first), "is used by no table");
    }

    #[test]
    fn missing_fall_transition_fails() {
        println!("rejecting a timing group without fall_transition");
        let text = written();
        let start = text.find("                fall_transition (").unwrap();
        let end = start + text[start..].find("                }\n").unwrap() + "                }\n".len();
        let cut = format!("{}{}", &text[..start], &text[end..]);
        let timing = text[..start].rfind("            timing () {").unwrap();
        fails(&cut, text[..timing].matches('\n').count() + 1, "timing group has no fall_transition table");

        // The same table twice
        let doubled = format!("{}{}", &text[..end], &text[start..]);
        let second = line_of(&text, "                fall_transition (") + text[start..end].matches('\n').count();
        fails(&doubled, second, "fall_transition is given again");
    }

    #[test]
    fn bad_numbers_fail() {
        println!("rejecting numbers that do not parse");
        let text = written();
        let area = "        area : 3.7536;";
        fails(&garbled(area, "        area : 3.75.36;"), line_of(&text, area), "'3.75.36' is not a number");
        fails(&garbled(area, "        area : inf;"), line_of(&text, area), "'inf' is not a number");

        let values = "                    values (\"0.010003, ";
        let garbled_values = garbled(values, "                    values (\"0.01x003, ");
        fails(&garbled_values, line_of(&text, values), "values");

        let index = "        index_1 (\"0.01, 0.5\");";
        fails(&garbled(index, "        index_1 (\"0.01, nan\");"), line_of(&text, index), "index_1");
        let capacitance = "            max_capacitance : 0.05;";
        fails(&garbled(capacitance, "            max_capacitance : 0.05pf;"), line_of(&text, capacitance), "0.05pf");
    }

    #[test]
    fn unknown_timing_sense_fails() {
        println!("rejecting an unknown timing_sense");
        let text = written();
        let sense = "                timing_sense : \"positive_unate\";";
        let unknown = "                timing_sense : \"positive\";";
        fails(&garbled(sense, unknown), line_of(&text, sense), "timing_sense 'positive'");
    }

    #[test]
    fn empty_file_fails() {
        println!("rejecting empty files");
        fails("", 1, "file is empty");
        fails("\n  \n", 1, "file is empty");
    }

    #[test]
    fn missing_comment_line_fails() {
        println!("rejecting a file without its comment line");
        let text = written();
        let (_, rest) = text.split_once('\n').unwrap();
        fails(rest, 1, "comment");
        fails(&format!("\n{text}"), 1, "comment");
        fails(&garbled("/* Generated", "/*Generated"), 1, "comment");
    }

    #[test]
    fn text_out_of_writer_form_fails() {
        println!("rejecting lines that the writer would write otherwise");
        let text = written();

        // Swapped attributes, a number with a trailing zero, an added comment, a missing final newline
        let pair = "            rise_capacitance : 0.0017;\n            fall_capacitance : 0.0018;\n";
        let swapped = "            fall_capacitance : 0.0018;\n            rise_capacitance : 0.0017;\n";
        fails(&garbled(pair, swapped), line_of(&text, pair), "not as pinor writes it");
        let area = "        area : 1.25;";
        fails(&garbled(area, "        area : 1.250;"), line_of(&text, area), "1.250");
        fails(&garbled(area, "        area : 1.25; /* note */"), line_of(&text, area), "note");
        let last = text.matches('\n').count();
        fails(text.strip_suffix('\n').unwrap(), last, "not as pinor writes it");

        // Cells out of name order, and one cell twice
        let inverter = text.find("    cell (\"pinor_test_a_inv\")").unwrap();
        let nand = text.find("    cell (\"pinor_test_b_nand2\")").unwrap();
        let moved = format!("{}{}{}", &text[..inverter], &text[nand..text.len() - 2], &text[inverter..nand]) + "}\n";
        fails(&moved, line_of(&text, "    cell (\"pinor_test_a_inv\")"), "not as pinor writes it");
        let doubled = format!("{}{}", &text[..nand], &text[inverter..]);
        fails(&doubled, line_of(&text, "    cell (\"pinor_test_b_nand2\")"), "cell pinor_test_a_inv is given again");
    }

    #[test]
    fn garbled_header_fails() {
        println!("rejecting a garbled header");
        let text = written();
        fails(&garbled("    time_unit : \"1ns\";\n", ""), line_of(&text, "library ("), "no time_unit");
        fails(&garbled("    technology (\"cmos\");\n", ""), line_of(&text, "library ("), "no technology");
        let technology = "    technology (\"cmos\");";
        fails(&garbled(technology, "    technology (\"fpga\");"), line_of(&text, technology), "technology");
        let conditions = "    operating_conditions (";
        let block_end = text.find("    default_operating_conditions").unwrap();
        let block = &text[text.find(conditions).unwrap()..block_end];
        let twice = garbled(block, &format!("{block}{}", block.replace("tt_025C_1v80", "ff")));
        fails(&twice, line_of(&text, "    default_operating_conditions"), "operating_conditions is given again");
    }

    #[test]
    fn subset_matches_library_of_its_cells() {
        println!("cutting cells out of a written library");
        let full = written();
        let names = |text: &str| -> Vec<String> {
            liberty::parse(text, "names.lib").unwrap().groups("lu_table_template").map(|g| g.args[0].clone()).collect()
        };

        for chosen in [&["pinor_test_b_nand2"][..], &["pinor_test_c_ebufn", "pinor_test_a_inv"][..]] {
            let wanted: Vec<String> = chosen.iter().map(|name| name.to_string()).collect();
            let cut = subset(&full, "full.lib", &wanted).unwrap();
            let kept = cells().into_iter().filter(|cell| chosen.contains(&cell.name.as_str())).collect();
            let alone = write(&library(kept)).unwrap();
            println!("  {chosen:?}: templates {:?} of {:?}", names(&cut), names(&full));
            assert_ne!(names(&cut), names(&full));
            assert_eq!(cut, alone);
        }

        // All cells give the file back
        let every: Vec<String> = sample().cells.iter().map(|cell| cell.name.clone()).collect();
        assert_eq!(subset(&full, "full.lib", &every).unwrap(), full);
    }

    #[test]
    fn subset_refuses_bad_requests() {
        println!("refusing subsets that cannot be cut");
        let full = written();
        let names = |list: &[&str]| -> Vec<String> { list.iter().map(|name| name.to_string()).collect() };

        let err = subset(&full, "full.lib", &[]).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("no cells given"), "{err}");

        let err = subset(&full, "full.lib", &names(&["pinor_test_a_inv", "pinor_test_a_inv"])).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("pinor_test_a_inv is given twice"), "{err}");

        let asked = names(&["pinor_test_a_inv", "pinor_test_d_nor2", "pinor_test_b"]);
        let err = subset(&full, "full.lib", &asked).unwrap_err();
        println!("  {err}");
        assert_eq!(err.message, "full.lib: no cell pinor_test_b, pinor_test_d_nor2");

        let bad = full.replacen("        area : 1.25;\n", "        area : 1.25;\n        footprint : \"inv\";\n", 1);
        let err = subset(&bad, "full.lib", &names(&["pinor_test_b_nand2"])).unwrap_err();
        println!("  {err}");
        assert!(err.message.starts_with("full.lib:"), "{err}");
        assert!(err.message.contains("footprint"), "{err}");

        assert!(subset("", "empty.lib", &names(&["pinor_test_a_inv"])).is_err());
    }

    /// The span of the group that opens at the first line holding `opening` after `from`, up to its
    /// closing brace at the same indent
    fn group_span(text: &str, opening: &str, from: usize) -> (usize, usize) {
        let start = from + text[from..].find(opening).unwrap_or_else(|| panic!("no {opening:?} in the text"));
        let indent = opening.len() - opening.trim_start().len();
        let closing = format!("\n{}}}\n", " ".repeat(indent));
        let end = start + text[start..].find(&closing).unwrap() + closing.len();
        (start, end)
    }

    #[test]
    fn flip_flop_reads_back_and_bad_ff_groups_fail() {
        println!("reading a written flip-flop back");
        let text = write(&flip_flop_library()).unwrap();
        assert_eq!(read(&text, "flip_flop.lib").unwrap(), flip_flop_library());
        let changed = |from: &str, to: &str| {
            assert!(text.contains(from), "no {from:?} in the written text");
            text.replacen(from, to, 1)
        };

        println!("rejecting ff groups that pinor does not write");
        let (ff_start, ff_end) = group_span(&text, "        ff (", 0);
        let ff = &text[ff_start..ff_end];
        let ff_line = line_of(&text, "        ff (");
        let next_state = "            next_state : \"D\";\n";
        let extra = format!("{next_state}            clear_preset_var1 : \"L\";\n");
        fails(&changed(next_state, &extra), line_of(&text, next_state) + 1, "ff group holds attribute clear_preset_var1");
        let second = ff_line + ff.matches('\n').count();
        fails(&changed(ff, &ff.repeat(2)), second, &format!("holds a second ff group (first at line {ff_line})"));
        fails(&changed("            clocked_on : \"CLK\";\n", ""), ff_line, "ff group has no clocked_on");
        fails(&changed("        ff (\"IQ\",\"IQ_N\")", "        ff (\"IQ\")"), ff_line, "two names, found 1");
        let cell_line = line_of(&text, "    cell (");
        fails(&changed("clocked_on : \"CLK\"", "clocked_on : \"CLK_N\""), cell_line, "clocked_on 'CLK_N' uses CLK_N");

        println!("rejecting latch and statetable groups");
        let latch = "        latch (\"IQ\",\"IQ_N\") {\n            enable : \"CLK\";\n            data_in : \"D\";\n        }\n";
        let after_ff = ff_line + ff.matches('\n').count();
        fails(&changed(ff, &format!("{ff}{latch}")), after_ff, "cell group holds group latch");
        let statetable = "        statetable (\"D CLK\", \"IQ\") {\n            table : \"H R : - : H, L R : - : L\";\n        }\n";
        fails(&changed(ff, statetable), ff_line, "cell group holds group statetable");

        println!("rejecting a clock attribute that the writer would not write");
        let clock = "            clock : \"true\";";
        fails(&changed(clock, "            clock : \"false\";"), line_of(&text, clock), "clock of pin CLK is 'false'");

        println!("rejecting timing groups without the tables of their kind");
        let clear_at = text.find("timing_type : \"clear\";").unwrap();
        let clear_line = text[..text[..clear_at].rfind("            timing () {").unwrap()].matches('\n').count() + 1;
        let (fall_start, fall_end) = group_span(&text, "                cell_fall (", clear_at);
        let (rise_start, rise_end) = group_span(&text, "                cell_rise (", 0);
        let with_rise = format!("{}{}{}", &text[..fall_start], &text[rise_start..rise_end], &text[fall_start..]);
        let fall_line = text[..fall_start].matches('\n').count() + 1;
        fails(&with_rise, fall_line, "a clear arc only falls, but its timing group holds a cell_rise table");
        let without_fall = format!("{}{}", &text[..fall_start], &text[fall_end..]);
        fails(&without_fall, clear_line, "timing group has no cell_fall table");
        let without_rise = format!("{}{}", &text[..rise_start], &text[rise_end..]);
        let rising_line = line_of(&text, "            timing () {");
        fails(&without_rise, rising_line, "timing group has no cell_rise table");
    }
}

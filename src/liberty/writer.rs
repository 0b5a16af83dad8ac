// Liberty writer

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use super::arcs::ArcKind;
use super::function;
use super::{Cell, FlipFlop, LibraryOut, Pin, Table, TimingArc};
use crate::kit::header::Header;
use crate::{Error, Result};

/// Renders a library as Liberty text. Cells and templates are written in name order, and pins,
/// pg_pins and timing groups in the order given. A cell's ff group comes between its pg_pins and
/// its pins, and a timing group holds only the tables it has.
pub fn write(lib: &LibraryOut) -> Result<String> {
    check_library(lib)?;

    let mut cells: Vec<&Cell> = lib.cells.iter().collect();
    cells.sort_by(|a, b| a.name.cmp(&b.name));
    let templates = collect_templates(&cells)?;

    let mut out = String::new();
    writeln!(out, "/* {} */", lib.comment).unwrap();
    writeln!(out, "library ({}) {{", quote(&lib.name)?).unwrap();
    write_header(&mut out, &lib.header)?;

    for (name, grid) in &templates {
        writeln!(out, "    lu_table_template ({}) {{", quote(name)?).unwrap();
        writeln!(out, "        variable_1 : \"input_net_transition\";").unwrap();
        writeln!(
            out,
            "        variable_2 : \"total_output_net_capacitance\";"
        )
        .unwrap();
        writeln!(out, "        index_1 (\"{}\");", grid.0).unwrap();
        writeln!(out, "        index_2 (\"{}\");", grid.1).unwrap();
        writeln!(out, "    }}").unwrap();
    }

    for cell in cells {
        write_cell(&mut out, cell)?;
    }
    writeln!(out, "}}").unwrap();
    Ok(out)
}

/// Formats a number with at least seven significant digits and at least ten decimals, so
/// 0.1 fs in ns and 0.001 fF in pF are kept, and drops trailing zeros.
pub fn number(value: f64) -> Result<String> {
    if !value.is_finite() {
        return Err(Error::new(format!("number {value} is not finite")));
    }
    if value == 0.0 {
        return Ok("0".to_string());
    }

    let exponent = value.abs().log10().floor() as i32;
    let decimals = (6 - exponent).clamp(10, 40) as usize;
    let mut text = format!("{value:.decimals$}");
    if text.contains('.') {
        let trimmed = text.trim_end_matches('0').trim_end_matches('.').len();
        text.truncate(trimmed);
    }
    if text == "-0" {
        text = "0".to_string();
    }
    Ok(text)
}

fn number_list(values: &[f64]) -> Result<String> {
    let parts = values
        .iter()
        .map(|v| number(*v))
        .collect::<Result<Vec<_>>>()?;
    Ok(parts.join(", "))
}

fn quote(text: &str) -> Result<String> {
    if text.is_empty() || text.contains(['"', '\\', '\n', '\r']) {
        return Err(Error::new(format!(
            "'{text}' cannot be written as a Liberty string"
        )));
    }
    Ok(format!("\"{text}\""))
}

// Grid of one table as written, as its printed index_1 and index_2
type Grid = (String, String);

fn collect_templates(cells: &[&Cell]) -> Result<BTreeMap<String, Grid>> {
    let mut templates = BTreeMap::new();
    for cell in cells {
        for pin in &cell.pins {
            for arc in &pin.timings {
                for (_, table) in arc.tables() {
                    let grid = grid_of(table)?;
                    let name = grid_name(table, &grid);
                    add_template(&mut templates, name, grid)
                        .map_err(|err| Error::new(format!("cell {}: {}", cell.name, err.message)))?;
                }
            }
        }
    }
    Ok(templates)
}

/// Fails when the name already stands for another grid, because two tables with different
/// indices must never share a template.
fn add_template(templates: &mut BTreeMap<String, Grid>, name: String, grid: Grid) -> Result<()> {
    match templates.get(&name) {
        Some(known) if *known != grid => Err(Error::new(format!(
            "lu_table_template {name} would stand for two grids, (\"{}\"; \"{}\") and (\"{}\"; \"{}\")",
            known.0, known.1, grid.0, grid.1
        ))),
        Some(_) => Ok(()),
        None => {
            templates.insert(name, grid);
            Ok(())
        }
    }
}

/// Names the template of a table from its size and a hash of its printed indices, so the name
/// does not depend on the other tables of the library.
pub(super) fn template_name(table: &Table) -> Result<String> {
    Ok(grid_name(table, &grid_of(table)?))
}

fn grid_name(table: &Table, grid: &Grid) -> String {
    let hash = fnv1a(&[grid.0.as_bytes(), b";", grid.1.as_bytes()]);
    format!("pinor_del_{}x{}_{hash:08x}", table.index_1.len(), table.index_2.len())
}

// 32-bit FNV-1a, written out so names stay the same across Rust releases
fn fnv1a(parts: &[&[u8]]) -> u32 {
    let mut hash: u32 = 0x811c_9dc5;
    for byte in parts.iter().flat_map(|part| part.iter()) {
        hash ^= u32::from(*byte);
        hash = hash.wrapping_mul(0x0100_0193);
    }
    hash
}

fn grid_of(table: &Table) -> Result<Grid> {
    Ok((number_list(&table.index_1)?, number_list(&table.index_2)?))
}

// Checks

fn check_library(lib: &LibraryOut) -> Result<()> {
    if lib.comment.trim().is_empty() || lib.comment.contains("*/") || lib.comment.contains('\n') {
        return Err(Error::new(format!(
            "library {}: the comment must be one non-empty line without '*/'",
            lib.name
        )));
    }
    quote(&lib.name)?;

    let mut names = BTreeSet::new();
    for cell in &lib.cells {
        if !names.insert(cell.name.as_str()) {
            return Err(Error::new(format!(
                "library {}: cell {} appears twice",
                lib.name, cell.name
            )));
        }
        check_cell(cell)
            .map_err(|err| Error::new(format!("cell {}: {}", cell.name, err.message)))?;
    }
    Ok(())
}

pub(super) fn check_cell(cell: &Cell) -> Result<()> {
    quote(&cell.name)?;
    if !cell.area.is_finite() || cell.area < 0.0 {
        return Err(Error::new(format!(
            "area {} is not a finite non-negative number",
            cell.area
        )));
    }

    let mut names = BTreeSet::new();
    for pg_pin in &cell.pg_pins {
        if !names.insert(pg_pin.name.as_str()) {
            return Err(Error::new(format!("pg_pin {} appears twice", pg_pin.name)));
        }
    }
    for pin in &cell.pins {
        if !names.insert(pin.name.as_str()) {
            return Err(Error::new(format!("pin {} appears twice", pin.name)));
        }
    }

    let pin_names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    if let Some(ff) = &cell.ff {
        check_flip_flop(ff, &names, &pin_names)?;
    }
    let states = cell.ff.as_ref().map(FlipFlop::states);
    for pin in &cell.pins {
        check_pin(pin, &pin_names, states)
            .map_err(|err| Error::new(format!("pin {}: {}", pin.name, err.message)))?;
    }
    Ok(())
}

/// The state names must be new names of the cell, and the expressions may name only its pins.
fn check_flip_flop(ff: &FlipFlop, taken: &BTreeSet<&str>, pin_names: &[&str]) -> Result<()> {
    let fail = |message: String| Error::new(format!("ff (\"{}\", \"{}\"): {message}", ff.state, ff.state_inverted));
    for state in ff.states() {
        quote(state).map_err(|err| fail(err.message))?;
        if taken.contains(state) {
            return Err(fail(format!("state {state} is also the name of a pin or pg_pin of the cell")));
        }
    }
    if ff.state == ff.state_inverted {
        return Err(fail("the state and its inverse have one name".to_string()));
    }
    for (attribute, text) in ff.expressions() {
        check_expression(attribute, text, pin_names, "a pin of the cell").map_err(|err| fail(err.message))?;
    }
    Ok(())
}

fn check_pin(pin: &Pin, pin_names: &[&str], states: Option<[&str; 2]>) -> Result<()> {
    if !["input", "output", "inout", "internal"].contains(&pin.direction.as_str()) {
        return Err(Error::new(format!(
            "direction '{}' is not a Liberty direction",
            pin.direction
        )));
    }
    for (attribute, value) in [
        ("rise_capacitance", pin.rise_capacitance),
        ("fall_capacitance", pin.fall_capacitance),
        ("max_capacitance", pin.max_capacitance),
        ("max_transition", pin.max_transition),
    ] {
        if let Some(value) = value
            && (!value.is_finite() || value < 0.0)
        {
            return Err(Error::new(format!(
                "{attribute} {value} is not a finite non-negative number"
            )));
        }
    }

    // Let an output function name the flip-flop's states
    if let Some(text) = &pin.function {
        match states {
            Some(states) if pin.direction == "output" || pin.direction == "inout" => {
                let names: Vec<&str> = pin_names.iter().copied().chain(states).collect();
                check_expression("function", text, &names, "a pin of the cell or a state of its ff group")?;
            }
            Some(_) => check_expression("function", text, pin_names, "a pin of the cell")?,
            None => check_expression("function", text, pin_names, "a pin of the cell, and the cell has no ff group")?,
        }
    }
    if let Some(text) = &pin.three_state {
        check_expression("three_state", text, pin_names, "a pin of the cell")?;
    }

    for arc in &pin.timings {
        let label = format!("timing from {}", arc.related_pin);
        let fail = |message: String| Error::new(format!("{label}: {message}"));
        if !pin_names.contains(&arc.related_pin.as_str()) || arc.related_pin == pin.name {
            return Err(fail(
                "related_pin is not another pin of the cell".to_string(),
            ));
        }
        quote(&arc.timing_type).map_err(|err| fail(err.message))?;
        if let Some(when) = &arc.when {
            check_expression("when", when, pin_names, "a pin of the cell").map_err(|err| fail(err.message))?;
        }
        if let Some(sdf_cond) = &arc.sdf_cond {
            quote(sdf_cond).map_err(|err| fail(err.message))?;
        }

        // Check rise tables against the kind
        let has_rise = ArcKind::of_timing_type(&arc.timing_type).is_none_or(ArcKind::has_rise);
        for (name, table) in [("cell_rise", &arc.cell_rise), ("rise_transition", &arc.rise_transition)] {
            match (has_rise, table) {
                (true, None) => {
                    return Err(fail(format!("a {} arc needs a {name} table", arc.timing_type)));
                }
                (false, Some(_)) => {
                    return Err(fail(format!("a {} arc only falls, so it holds no {name} table", arc.timing_type)));
                }
                _ => {}
            }
        }
        for (name, table) in arc.tables() {
            table
                .check()
                .map_err(|err| fail(format!("{name}: {}", err.message)))?;
        }
    }
    Ok(())
}

/// Fails unless the expression parses and names only the given names, which `known` describes.
fn check_expression(attribute: &str, text: &str, names: &[&str], known: &str) -> Result<()> {
    quote(text)?;
    let expr =
        function::parse(text).map_err(|err| Error::new(format!("{attribute}: {}", err.message)))?;
    if let Some(unknown) = expr
        .variables()
        .iter()
        .find(|name| !names.contains(&name.as_str()))
    {
        return Err(Error::new(format!(
            "{attribute} '{text}' uses {unknown}, which is not {known}"
        )));
    }
    Ok(())
}

// Sections

fn write_header(out: &mut String, header: &Header) -> Result<()> {
    let simple = |out: &mut String, name: &str, value: f64| -> Result<()> {
        writeln!(out, "    {name} : {};", number(value)?).unwrap();
        Ok(())
    };
    let string = |out: &mut String, name: &str, value: &str| -> Result<()> {
        writeln!(out, "    {name} : {};", quote(value)?).unwrap();
        Ok(())
    };

    writeln!(out, "    technology (\"cmos\");").unwrap();
    string(out, "delay_model", &header.delay_model)?;
    string(out, "time_unit", &header.time_unit)?;
    string(out, "voltage_unit", &header.voltage_unit)?;
    string(out, "current_unit", &header.current_unit)?;
    string(out, "leakage_power_unit", &header.leakage_power_unit)?;
    string(
        out,
        "pulling_resistance_unit",
        &header.pulling_resistance_unit,
    )?;
    let (scale, unit) = &header.capacitive_load_unit;
    writeln!(
        out,
        "    capacitive_load_unit ({}, {});",
        number(*scale)?,
        quote(unit)?
    )
    .unwrap();

    // Thresholds
    simple(
        out,
        "input_threshold_pct_rise",
        header.input_threshold_pct_rise,
    )?;
    simple(
        out,
        "input_threshold_pct_fall",
        header.input_threshold_pct_fall,
    )?;
    simple(
        out,
        "output_threshold_pct_rise",
        header.output_threshold_pct_rise,
    )?;
    simple(
        out,
        "output_threshold_pct_fall",
        header.output_threshold_pct_fall,
    )?;
    simple(
        out,
        "slew_lower_threshold_pct_rise",
        header.slew_lower_threshold_pct_rise,
    )?;
    simple(
        out,
        "slew_lower_threshold_pct_fall",
        header.slew_lower_threshold_pct_fall,
    )?;
    simple(
        out,
        "slew_upper_threshold_pct_rise",
        header.slew_upper_threshold_pct_rise,
    )?;
    simple(
        out,
        "slew_upper_threshold_pct_fall",
        header.slew_upper_threshold_pct_fall,
    )?;
    simple(
        out,
        "slew_derate_from_library",
        header.slew_derate_from_library,
    )?;

    // Nominal and operating conditions
    simple(out, "nom_process", header.nom_process)?;
    simple(out, "nom_temperature", header.nom_temperature)?;
    simple(out, "nom_voltage", header.nom_voltage)?;
    let conditions = &header.operating_conditions;
    writeln!(
        out,
        "    operating_conditions ({}) {{",
        quote(&conditions.name)?
    )
    .unwrap();
    writeln!(out, "        process : {};", number(conditions.process)?).unwrap();
    writeln!(
        out,
        "        temperature : {};",
        number(conditions.temperature)?
    )
    .unwrap();
    writeln!(out, "        voltage : {};", number(conditions.voltage)?).unwrap();
    writeln!(
        out,
        "        tree_type : {};",
        quote(&conditions.tree_type)?
    )
    .unwrap();
    writeln!(out, "    }}").unwrap();
    string(
        out,
        "default_operating_conditions",
        &header.default_operating_conditions,
    )?;

    for (name, voltage) in &header.voltage_map {
        writeln!(
            out,
            "    voltage_map ({}, {});",
            quote(name)?,
            number(*voltage)?
        )
        .unwrap();
    }
    Ok(())
}

fn write_cell(out: &mut String, cell: &Cell) -> Result<()> {
    writeln!(out, "    cell ({}) {{", quote(&cell.name)?).unwrap();
    writeln!(out, "        area : {};", number(cell.area)?).unwrap();

    for pg_pin in &cell.pg_pins {
        writeln!(out, "        pg_pin ({}) {{", quote(&pg_pin.name)?).unwrap();
        writeln!(out, "            pg_type : {};", quote(&pg_pin.pg_type)?).unwrap();
        writeln!(
            out,
            "            voltage_name : {};",
            quote(&pg_pin.voltage_name)?
        )
        .unwrap();
        if let Some(bias) = &pg_pin.related_bias_pin {
            writeln!(out, "            related_bias_pin : {};", quote(bias)?).unwrap();
        }
        if let Some(connection) = &pg_pin.physical_connection {
            writeln!(
                out,
                "            physical_connection : {};",
                quote(connection)?
            )
            .unwrap();
        }
        writeln!(out, "        }}").unwrap();
    }

    // Write the ff group as the kits do
    if let Some(ff) = &cell.ff {
        writeln!(out, "        ff ({},{}) {{", quote(&ff.state)?, quote(&ff.state_inverted)?).unwrap();
        for (attribute, text) in ff.expressions() {
            writeln!(out, "            {attribute} : {};", quote(text)?).unwrap();
        }
        writeln!(out, "        }}").unwrap();
    }

    // Supplies of the signal pins
    let supply = |pg_type: &str| {
        cell.pg_pins
            .iter()
            .find(|p| p.pg_type == pg_type)
            .map(|p| p.name.as_str())
    };
    let power = supply("primary_power");
    let ground = supply("primary_ground");

    for pin in &cell.pins {
        writeln!(out, "        pin ({}) {{", quote(&pin.name)?).unwrap();
        writeln!(out, "            direction : {};", quote(&pin.direction)?).unwrap();
        if pin.clock {
            writeln!(out, "            clock : \"true\";").unwrap();
        }
        let capacitance = match (pin.rise_capacitance, pin.fall_capacitance) {
            (Some(rise), Some(fall)) => Some(rise.max(fall)),
            (rise, fall) => rise.or(fall),
        };
        if let Some(value) = capacitance {
            writeln!(out, "            capacitance : {};", number(value)?).unwrap();
        }
        if let Some(value) = pin.rise_capacitance {
            writeln!(out, "            rise_capacitance : {};", number(value)?).unwrap();
        }
        if let Some(value) = pin.fall_capacitance {
            writeln!(out, "            fall_capacitance : {};", number(value)?).unwrap();
        }
        if let Some(name) = power {
            writeln!(out, "            related_power_pin : {};", quote(name)?).unwrap();
        }
        if let Some(name) = ground {
            writeln!(out, "            related_ground_pin : {};", quote(name)?).unwrap();
        }
        if let Some(text) = &pin.function {
            writeln!(out, "            function : {};", quote(text)?).unwrap();
        }
        if let Some(text) = &pin.three_state {
            writeln!(out, "            three_state : {};", quote(text)?).unwrap();
        }
        if let Some(value) = pin.max_capacitance {
            writeln!(out, "            max_capacitance : {};", number(value)?).unwrap();
        }
        if let Some(value) = pin.max_transition {
            writeln!(out, "            max_transition : {};", number(value)?).unwrap();
        }

        for arc in &pin.timings {
            write_timing(out, arc)?;
        }
        writeln!(out, "        }}").unwrap();
    }

    writeln!(out, "    }}").unwrap();
    Ok(())
}

fn write_timing(out: &mut String, arc: &TimingArc) -> Result<()> {
    writeln!(out, "            timing () {{").unwrap();
    writeln!(
        out,
        "                related_pin : {};",
        quote(&arc.related_pin)?
    )
    .unwrap();
    writeln!(
        out,
        "                timing_sense : {};",
        quote(arc.timing_sense.liberty_name())?
    )
    .unwrap();
    writeln!(
        out,
        "                timing_type : {};",
        quote(&arc.timing_type)?
    )
    .unwrap();
    if let Some(when) = &arc.when {
        writeln!(out, "                when : {};", quote(when)?).unwrap();
    }
    if let Some(sdf_cond) = &arc.sdf_cond {
        writeln!(out, "                sdf_cond : {};", quote(sdf_cond)?).unwrap();
    }

    for (name, table) in arc.tables() {
        writeln!(
            out,
            "                {name} ({}) {{",
            quote(&template_name(table)?)?
        )
        .unwrap();
        writeln!(
            out,
            "                    index_1 (\"{}\");",
            number_list(&table.index_1)?
        )
        .unwrap();
        writeln!(
            out,
            "                    index_2 (\"{}\");",
            number_list(&table.index_2)?
        )
        .unwrap();
        let rows = table
            .values
            .iter()
            .map(|row| Ok(format!("\"{}\"", number_list(row)?)))
            .collect::<Result<Vec<_>>>()?;
        let separator = ", \\\n                        ";
        writeln!(
            out,
            "                    values ({});",
            rows.join(separator)
        )
        .unwrap();
        writeln!(out, "                }}").unwrap();
    }

    writeln!(out, "            }}").unwrap();
    Ok(())
}

#[cfg(test)]
pub(crate) mod tests {
    use std::path::{Path, PathBuf};
    use std::process::Command;

    use super::*;
    use crate::kit::header::{OperatingConditions, PgPin, kit_header};
    use crate::kit::liberty::{self, Group};
    use crate::kit::{Corner, Library};
    use crate::liberty::{FlipFlop, Sense, reader};

    pub(crate) fn header() -> Header {
        Header {
            library: "sky130_fd_sc_hd__tt_025C_1v80".to_string(),
            delay_model: "table_lookup".to_string(),
            time_unit: "1ns".to_string(),
            voltage_unit: "1V".to_string(),
            current_unit: "1mA".to_string(),
            leakage_power_unit: "1nW".to_string(),
            pulling_resistance_unit: "1kohm".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            nom_process: 1.0,
            nom_temperature: 25.0,
            nom_voltage: 1.8,
            operating_conditions: OperatingConditions {
                name: "tt_025C_1v80".to_string(),
                voltage: 1.8,
                process: 1.0,
                temperature: 25.0,
                tree_type: "balanced_tree".to_string(),
            },
            default_operating_conditions: "tt_025C_1v80".to_string(),
            voltage_map: vec![
                ("VGND".to_string(), 0.0),
                ("VNB".to_string(), 0.0),
                ("VPB".to_string(), 1.8),
                ("VPWR".to_string(), 1.8),
            ],
        }
    }

    pub(crate) fn pg_pin(name: &str, pg_type: &str, bias: Option<&str>, connection: Option<&str>) -> PgPin {
        PgPin {
            name: name.to_string(),
            pg_type: pg_type.to_string(),
            voltage_name: name.to_string(),
            related_bias_pin: bias.map(str::to_string),
            physical_connection: connection.map(str::to_string),
        }
    }

    // Every table differs, with a sub-picosecond entry and a load step of 0.1 fF
    fn table(offset: f64) -> Table {
        Table {
            index_1: vec![0.01, 0.1, 1.5],
            index_2: vec![0.0005, 0.0006],
            values: vec![
                vec![0.0001234 + offset, 0.0213579 + offset],
                vec![0.0456789 + offset, 0.0612345 + offset],
                vec![0.3141593 + offset, 0.4271828 + offset],
            ],
        }
    }

    fn arc(
        related_pin: &str,
        when: Option<&str>,
        sdf_cond: Option<&str>,
        offset: f64,
    ) -> TimingArc {
        TimingArc {
            related_pin: related_pin.to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: Sense::Negative,
            when: when.map(str::to_string),
            sdf_cond: sdf_cond.map(str::to_string),
            cell_rise: Some(table(offset)),
            cell_fall: table(offset + 0.001),
            rise_transition: Some(table(offset + 0.002)),
            fall_transition: table(offset + 0.003),
        }
    }

    pub(crate) fn input(name: &str, rise: f64, fall: f64) -> Pin {
        Pin {
            name: name.to_string(),
            direction: "input".to_string(),
            clock: false,
            function: None,
            three_state: None,
            rise_capacitance: Some(rise),
            fall_capacitance: Some(fall),
            max_capacitance: None,
            max_transition: Some(1.5),
            timings: Vec::new(),
        }
    }

    fn sample() -> LibraryOut {
        let output = Pin {
            name: "Y".to_string(),
            direction: "output".to_string(),
            clock: false,
            function: Some("!(A&B)".to_string()),
            three_state: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: Some(0.0686745),
            max_transition: Some(1.5),
            timings: vec![
                arc("A", Some("B"), Some("B == 1'b1"), 0.0),
                arc("A", None, None, 0.01),
                arc("B", None, None, 0.02),
            ],
        };
        let cell = Cell {
            name: "pinor_sample_nand2".to_string(),
            area: 3.7536,
            pg_pins: vec![
                pg_pin("VGND", "primary_ground", Some("VNB"), None),
                pg_pin("VNB", "pwell", None, Some("device_layer")),
                pg_pin("VPB", "nwell", None, Some("device_layer")),
                pg_pin("VPWR", "primary_power", Some("VPB"), None),
            ],
            ff: None,
            pins: vec![
                input("A", 0.0023456, 0.0023446),
                input("B", 0.0021, 0.0022),
                output,
            ],
        };
        LibraryOut {
            name: "pinor_sample_tt".to_string(),
            header: header(),
            comment: "Generated by pinor, run writer-test, corner tt".to_string(),
            cells: vec![cell],
        }
    }

    pub(crate) fn scratch(test: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("pinor-liberty-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    // Values are whole hundredths of a picosecond, so they print exactly and read back equal
    fn steps(seed: u32) -> Table {
        let value = |row: u32, column: u32| f64::from(seed * 1000 + row * 37 + column * 11 + 3) / 1e5;
        Table {
            index_1: vec![0.01, 0.1, 1.5],
            index_2: vec![0.0005, 0.0006],
            values: (0..3).map(|row| (0..2).map(|column| value(row, column)).collect()).collect(),
        }
    }

    /// A made-up flip-flop: Q takes D on the rising edge of CLK and clears while RESET_B is low.
    /// Its clear arc holds fall tables only.
    pub(crate) fn flip_flop_library() -> LibraryOut {
        let rising = TimingArc {
            related_pin: "CLK".to_string(),
            timing_type: "rising_edge".to_string(),
            timing_sense: Sense::NonUnate,
            when: None,
            sdf_cond: None,
            cell_rise: Some(steps(30)),
            cell_fall: steps(31),
            rise_transition: Some(steps(32)),
            fall_transition: steps(33),
        };
        let clear = TimingArc {
            related_pin: "RESET_B".to_string(),
            timing_type: "clear".to_string(),
            timing_sense: Sense::Positive,
            when: None,
            sdf_cond: None,
            cell_rise: None,
            cell_fall: steps(40),
            rise_transition: None,
            fall_transition: steps(43),
        };
        let output = Pin {
            name: "Q".to_string(),
            direction: "output".to_string(),
            clock: false,
            function: Some("IQ".to_string()),
            three_state: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: Some(0.0512),
            max_transition: Some(1.5),
            timings: vec![rising, clear],
        };
        let clock = Pin { clock: true, ..input("CLK", 0.0017, 0.0018) };
        let cell = Cell {
            name: "nokit__dff".to_string(),
            area: 25.024,
            pg_pins: vec![
                pg_pin("VGND", "primary_ground", Some("VNB"), None),
                pg_pin("VNB", "pwell", None, Some("device_layer")),
                pg_pin("VPB", "nwell", None, Some("device_layer")),
                pg_pin("VPWR", "primary_power", Some("VPB"), None),
            ],
            ff: Some(FlipFlop::dfrtp()),
            pins: vec![clock, input("D", 0.0019, 0.0017), input("RESET_B", 0.0015, 0.0016), output],
        };
        let header = Header { library: "nokit__tt".to_string(), ..header() };
        LibraryOut {
            name: header.library.clone(),
            header,
            comment: "Generated by pinor, run writer-test, corner tt".to_string(),
            cells: vec![cell],
        }
    }

    fn write_flip_flop(test: &str) -> PathBuf {
        let path = scratch(test).join("flip_flop.lib");
        std::fs::write(&path, write(&flip_flop_library()).unwrap()).unwrap();
        println!("wrote {}", path.display());
        path
    }

    fn write_sample(test: &str) -> PathBuf {
        let path = scratch(test).join("sample.lib");
        std::fs::write(&path, write(&sample()).unwrap()).unwrap();
        println!("wrote {}", path.display());
        path
    }

    fn floats(group: &Group, name: &str) -> Vec<f64> {
        let args = group
            .complex(name)
            .unwrap_or_else(|| panic!("no {name} in {}", group.kind));
        args.iter()
            .flat_map(|arg| liberty::parse_floats(arg).unwrap())
            .collect()
    }

    pub(crate) fn run(program: &str, args: &[&str], env: &[(&str, &Path)]) -> String {
        let mut command = Command::new(program);
        command.args(args);
        for (name, value) in env {
            command.env(name, value);
        }
        let output = match command.output() {
            Ok(output) => output,
            Err(err) => panic!("{program} is missing or cannot run ({err}); it must be on PATH"),
        };
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        println!("{program} said:\n{text}");
        assert!(
            output.status.success(),
            "{program} exited with {}",
            output.status
        );
        text
    }

    #[test]
    fn numbers_keep_small_steps() {
        println!("formatting numbers");
        assert_eq!(number(0.0).unwrap(), "0");
        assert_eq!(number(-0.0).unwrap(), "0");
        assert_eq!(number(1.5).unwrap(), "1.5");
        assert_eq!(number(25.0).unwrap(), "25");
        assert_eq!(number(0.0000001).unwrap(), "0.0000001");
        assert_eq!(number(0.000001).unwrap(), "0.000001");
        assert_eq!(number(0.01234567891).unwrap(), "0.0123456789");
        assert_eq!(number(1.234567e-12).unwrap(), "0.000000000001234567");
        assert_eq!(number(-0.0456789).unwrap(), "-0.0456789");
        assert_eq!(number(12345.6789).unwrap(), "12345.6789");
        assert!(number(f64::NAN).is_err());
        assert!(number(f64::NEG_INFINITY).is_err());

        // Steps of 0.1 fs in ns and 0.001 fF in pF survive a round trip
        for value in [0.0123456, 0.0123457, 1.4999999, 0.000500001, 0.000500002] {
            assert_eq!(number(value).unwrap().parse::<f64>().unwrap(), value);
        }
    }

    #[test]
    fn writes_and_rereads() {
        println!("writing and re-reading the sample library");
        let path = write_sample("reread");
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("/* Generated by pinor, run writer-test, corner tt */\n"));
        assert_eq!(text, write(&sample()).unwrap(), "two writes differ");

        let library = liberty::parse(&text, &path.display().to_string()).unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.args, ["pinor_sample_tt"]);
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(
            library.simple("default_operating_conditions"),
            Some("tt_025C_1v80")
        );
        assert_eq!(library.simple("slew_upper_threshold_pct_fall"), Some("80"));
        assert_eq!(
            library.complex("capacitive_load_unit").unwrap(),
            ["1", "pf"]
        );
        assert_eq!(library.complex_all("voltage_map").count(), 4);

        // One template for the one grid, named by FNV-1a of "0.01, 0.1, 1.5;0.0005, 0.0006"
        let templates: Vec<&Group> = library.groups("lu_table_template").collect();
        assert_eq!(templates.len(), 1);
        assert_eq!(templates[0].args, ["pinor_del_3x2_00d8ee73"]);
        assert_eq!(floats(templates[0], "index_1"), [0.01, 0.1, 1.5]);
        assert_eq!(floats(templates[0], "index_2"), [0.0005, 0.0006]);

        let cell = library.group("cell", "pinor_sample_nand2").unwrap();
        assert_eq!(cell.simple("area"), Some("3.7536"));
        let ground = cell.group("pg_pin", "VGND").unwrap();
        assert_eq!(ground.simple("pg_type"), Some("primary_ground"));
        assert_eq!(ground.simple("related_bias_pin"), Some("VNB"));
        assert_eq!(
            cell.group("pg_pin", "VNB")
                .unwrap()
                .simple("physical_connection"),
            Some("device_layer")
        );

        let a = cell.group("pin", "A").unwrap();
        assert_eq!(a.simple("capacitance"), Some("0.0023456"));
        assert_eq!(a.simple("fall_capacitance"), Some("0.0023446"));
        assert_eq!(a.simple("related_power_pin"), Some("VPWR"));
        assert_eq!(a.simple("related_ground_pin"), Some("VGND"));
        assert_eq!(
            cell.group("pin", "B").unwrap().simple("capacitance"),
            Some("0.0022")
        );

        let y = cell.group("pin", "Y").unwrap();
        assert_eq!(y.simple("function"), Some("!(A&B)"));
        assert_eq!(y.simple("max_capacitance"), Some("0.0686745"));
        let timings: Vec<&Group> = y.groups("timing").collect();
        assert_eq!(timings.len(), 3);
        assert_eq!(timings[0].simple("when"), Some("B"));
        assert_eq!(timings[0].simple("sdf_cond"), Some("B == 1'b1"));
        assert_eq!(timings[0].simple("timing_sense"), Some("negative_unate"));
        assert_eq!(timings[1].simple("when"), None);
        assert_eq!(timings[2].simple("related_pin"), Some("B"));

        // Every table comes back as written
        let original = sample();
        let arcs = &original.cells[0].pins[2].timings;
        for (group, arc) in timings.iter().zip(arcs) {
            for (name, table) in arc.tables() {
                let read = group.groups(name).next().unwrap();
                assert_eq!(read.args, ["pinor_del_3x2_00d8ee73"]);
                assert_eq!(floats(read, "index_1"), table.index_1);
                assert_eq!(floats(read, "index_2"), table.index_2);
                let values = floats(read, "values");
                let want: Vec<f64> = table.values.iter().flatten().copied().collect();
                assert_eq!(values.len(), want.len());
                for (got, want) in values.iter().zip(&want) {
                    assert!(
                        (got - want).abs() < 1e-12,
                        "{name}: read {got}, wrote {want}"
                    );
                }
            }
        }
    }

    #[test]
    fn cell_order_is_fixed() {
        println!("checking that cell order does not depend on input order");
        let mut library = sample();
        let mut second = library.cells[0].clone();
        second.name = "pinor_sample_a_first".to_string();
        second.pins[2].timings[0].cell_rise.as_mut().unwrap().index_2 = vec![0.0005, 0.0007];
        library.cells.push(second);
        let forward = write(&library).unwrap();
        library.cells.reverse();
        assert_eq!(write(&library).unwrap(), forward);

        let first_cell = forward.find("cell (\"pinor_sample_a_first\")").unwrap();
        assert!(first_cell < forward.find("cell (\"pinor_sample_nand2\")").unwrap());

        // Two templates in name order, although the grid of the first cell sorts last
        let first = forward.find("lu_table_template (\"pinor_del_3x2_00d8ee73\")").unwrap();
        let second = forward.find("lu_table_template (\"pinor_del_3x2_ffd8ece0\")").unwrap();
        assert!(first < second);
        assert_eq!(forward.matches("lu_table_template (").count(), 2);
    }

    fn table_name(index_1: &[f64], index_2: &[f64]) -> String {
        let values = vec![vec![0.0; index_2.len()]; index_1.len()];
        template_name(&Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }).unwrap()
    }

    fn template_names(text: &str) -> Vec<String> {
        let library = liberty::parse(text, "names.lib").unwrap();
        library.groups("lu_table_template").map(|group| group.args[0].clone()).collect()
    }

    #[test]
    fn template_name_ignores_other_cells() {
        println!("naming a grid with and without other cells in the library");
        let alone = write(&sample()).unwrap();

        // Add cells whose grids sort before and after the sample's own
        let mut library = sample();
        for (name, loads) in [("pinor_sample_a_first", [0.0004, 0.0006]), ("pinor_sample_z_last", [0.0005, 0.0009])] {
            let mut other = library.cells[0].clone();
            other.name = name.to_string();
            for arc in &mut other.pins[2].timings {
                arc.cell_fall.index_2 = loads.to_vec();
                arc.fall_transition.index_2 = loads.to_vec();
            }
            library.cells.push(other);
        }
        let together = write(&library).unwrap();

        let own = table_name(&[0.01, 0.1, 1.5], &[0.0005, 0.0006]);
        println!("  grid alone: {:?}", template_names(&alone));
        println!("  with others: {:?}", template_names(&together));
        assert_eq!(template_names(&alone), std::slice::from_ref(&own));
        assert_eq!(template_names(&together).len(), 3);
        assert!(template_names(&together).contains(&own));
        let cell = together.find("cell (\"pinor_sample_nand2\")").unwrap();
        let end = together[cell..].find("cell (\"pinor_sample_z_last\")").unwrap() + cell;
        assert_eq!(together[cell..end].matches(&format!("(\"{own}\")")).count(), 12);
        assert_eq!(together[cell..end].matches("pinor_del_").count(), 12);
    }

    #[test]
    fn grids_of_one_size_get_different_names() {
        println!("naming grids of the same size");
        let names = [
            table_name(&[0.01, 0.1, 1.5], &[0.0005, 0.0006]),
            table_name(&[0.01, 0.1, 1.5], &[0.0005, 0.0007]),
            table_name(&[0.01, 0.2, 1.5], &[0.0005, 0.0006]),
            table_name(&[0.01, 0.1, 1.5], &[0.0005, 0.00051]),
        ];
        println!("  {names:?}");
        for (at, name) in names.iter().enumerate() {
            assert!(name.starts_with("pinor_del_3x2_") && name.len() == "pinor_del_3x2_".len() + 8, "{name}");
            assert!(!names[at + 1..].contains(name), "{name} is given to two grids");
        }
        assert_eq!(names[0], "pinor_del_3x2_00d8ee73");

        // Published FNV-1a vectors
        assert_eq!(fnv1a(&[b""]), 0x811c_9dc5);
        assert_eq!(fnv1a(&[b"a"]), 0xe40c_292c);
        assert_eq!(fnv1a(&[b"foo", b"bar"]), 0xbf9c_f968);
        assert_eq!(table_name(&[0.5], &[0.001, 0.002]), table_name(&[0.5], &[0.001, 0.002]));
    }

    #[test]
    fn template_name_collision_fails() {
        println!("forcing two grids onto one template name");
        let mut templates = BTreeMap::new();
        let grid = ("0.01, 0.1".to_string(), "0.0005, 0.0006".to_string());
        let other = ("0.01, 0.1".to_string(), "0.0005, 0.0007".to_string());
        add_template(&mut templates, "pinor_del_2x2_forced".to_string(), grid.clone()).unwrap();
        add_template(&mut templates, "pinor_del_2x2_forced".to_string(), grid.clone()).unwrap();
        let err = add_template(&mut templates, "pinor_del_2x2_forced".to_string(), other.clone()).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("would stand for two grids"), "{err}");
        assert_eq!(templates.len(), 1);
        assert_eq!(templates["pinor_del_2x2_forced"], grid);

        // The other order fails the same way
        let mut templates = BTreeMap::new();
        add_template(&mut templates, "pinor_del_2x2_forced".to_string(), other).unwrap();
        assert!(add_template(&mut templates, "pinor_del_2x2_forced".to_string(), grid).is_err());
    }

    fn with_library(change: impl Fn(&mut LibraryOut)) -> Result<String> {
        let mut library = sample();
        change(&mut library);
        write(&library)
    }

    fn with_arc(change: impl Fn(&mut TimingArc)) -> Result<String> {
        with_library(|library| change(&mut library.cells[0].pins[2].timings[0]))
    }

    #[test]
    fn bad_libraries_fail() {
        println!("rejecting bad tables, names and expressions");
        assert!(write(&sample()).is_ok());

        // Tables
        assert!(with_arc(|a| a.cell_rise.as_mut().unwrap().values[1][0] = f64::NAN).is_err());
        assert!(with_arc(|a| a.fall_transition.values[2][1] = f64::INFINITY).is_err());
        assert!(with_arc(|a| a.rise_transition.as_mut().unwrap().values[0].push(0.1)).is_err());
        assert!(with_arc(|a| a.cell_fall.values.truncate(2)).is_err());
        assert!(with_arc(|a| a.cell_rise.as_mut().unwrap().index_2 = vec![0.0005]).is_err());
        assert!(with_arc(|a| a.cell_rise.as_mut().unwrap().index_1 = vec![0.01, 0.1, 0.1]).is_err());

        // Arcs
        assert!(with_arc(|a| a.when = Some("B &".to_string())).is_err());
        assert!(with_arc(|a| a.when = Some("C".to_string())).is_err());
        assert!(with_arc(|a| a.related_pin = "C".to_string()).is_err());
        assert!(with_arc(|a| a.related_pin = "Y".to_string()).is_err());

        // Pins, cells and library
        assert!(
            with_library(|l| l.cells[0].pins[2].function = Some("!(A&&B)".to_string())).is_err()
        );
        assert!(with_library(|l| l.cells[0].pins[0].direction = "in".to_string()).is_err());
        assert!(with_library(|l| l.cells[0].pins[0].rise_capacitance = Some(f64::NAN)).is_err());
        assert!(with_library(|l| l.cells[0].pins[1].name = "A".to_string()).is_err());
        assert!(with_library(|l| l.cells[0].area = f64::NAN).is_err());
        assert!(with_library(|l| l.cells.push(l.cells[0].clone())).is_err());
        assert!(with_library(|l| l.comment = "ends */ early".to_string()).is_err());
        assert!(with_library(|l| l.comment = String::new()).is_err());
        assert!(with_library(|l| l.header.nom_voltage = f64::NAN).is_err());
        assert!(with_library(|l| l.name = "quote\"d".to_string()).is_err());
    }

    #[test]
    fn opensta_reads_written_library() {
        println!("reading the sample library in OpenSTA");
        let path = write_sample("opensta");
        let script =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/read_liberty.tcl");
        let script = script.to_str().unwrap();
        let text = run(
            "sta",
            &["-no_init", "-no_splash", "-exit", script],
            &[("PINOR_LIBERTY", &path)],
        );

        for line in text.lines() {
            assert!(
                !line.contains("Warning") && !line.contains("Error"),
                "OpenSTA complained: {line}"
            );
        }
        assert!(
            text.lines().any(|l| l == "cell pinor_sample_nand2"),
            "OpenSTA did not list the cell"
        );
        assert!(
            text.lines().any(|l| l == "PINOR_LIBERTY_READ"),
            "OpenSTA did not reach the end of the script"
        );
    }

    #[test]
    fn opensta_lookups_match_bilinear() {
        println!("comparing OpenSTA table lookups with bilinear");
        let path = write_sample("lookups");
        let script =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/interpolate.tcl");
        let points = [
            (0.3, 0.00055),
            (1.2, 0.00058),
            (0.1, 0.0005),
            (2.0, 0.0008),
            (0.005, 0.0004),
            (0.05, 0.00065),
        ];
        let list: Vec<String> = points
            .iter()
            .map(|(slew, load)| format!("{slew} {load}"))
            .collect();
        let list = list.join(" ");
        let text = run(
            "sta",
            &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()],
            &[("PINOR_LIBERTY", &path), ("PINOR_POINTS", Path::new(&list))],
        );
        for line in text.lines() {
            assert!(
                !line.contains("Warning") && !line.contains("Error"),
                "OpenSTA complained: {line}"
            );
        }
        assert!(
            text.lines().any(|l| l == "PINOR_INTERPOLATE_DONE"),
            "OpenSTA did not reach the end of the script"
        );

        // Collect the table values reported after each point marker
        let mut reported: Vec<Vec<f64>> = Vec::new();
        for line in text.lines() {
            if line.starts_with("PINOR_POINT ") {
                reported.push(Vec::new());
            } else if let Some(value) = line.strip_prefix("Table value = ") {
                let current = reported
                    .last_mut()
                    .expect("table value before the first point");
                current.push(value.trim().parse().unwrap());
            }
        }
        assert_eq!(reported.len(), points.len());

        // Both arcs from A, four tables each, compared in sorted order because every table differs
        let library = sample();
        let arcs: Vec<&TimingArc> = library.cells[0].pins[2]
            .timings
            .iter()
            .filter(|a| a.related_pin == "A")
            .collect();
        for ((slew, load), mut got) in points.iter().zip(reported) {
            let mut want: Vec<f64> = arcs
                .iter()
                .flat_map(|arc| arc.tables())
                .map(|(_, table)| crate::liberty::interp::bilinear(table, *slew, *load).unwrap())
                .collect();
            got.sort_by(f64::total_cmp);
            want.sort_by(f64::total_cmp);
            println!("at slew {slew} load {load}: OpenSTA {got:?}, bilinear {want:?}");
            assert_eq!(got.len(), want.len());
            for (g, w) in got.iter().zip(&want) {
                assert!(
                    (g - w).abs() <= 2e-7 + 1e-6 * w.abs(),
                    "slew {slew} load {load}: OpenSTA {g}, bilinear {w}"
                );
            }
        }
    }

    #[test]
    fn opensta_reads_kit_headers() {
        println!("reading the sample cell under each kit header in OpenSTA");
        let script =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/read_liberty.tcl");
        let folder = scratch("kit-headers");
        for kit in [Library::Hd, Library::Hdll] {
            for corner in ["tt", "ff", "ss"] {
                let mut library = sample();
                library.header = kit_header(kit, &Corner::standard(corner).unwrap()).unwrap();
                library.name = format!("pinor_{kit}_{corner}");
                let path = folder.join(format!("{kit}_{corner}.lib"));
                std::fs::write(&path, write(&library).unwrap()).unwrap();
                println!("wrote {}", path.display());

                let text = run(
                    "sta",
                    &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()],
                    &[("PINOR_LIBERTY", &path)],
                );
                for line in text.lines() {
                    assert!(
                        !line.contains("Warning") && !line.contains("Error"),
                        "OpenSTA complained about the {kit} {corner} header: {line}"
                    );
                }
                assert!(text.lines().any(|l| l == "PINOR_LIBERTY_READ"));
            }
        }
    }

    #[test]
    fn yosys_reads_written_library() {
        println!("reading the sample library in Yosys");
        let path = write_sample("yosys");
        let command = format!("read_liberty -lib {}", path.display());
        let text = run("yosys", &["-p", &command], &[]);
        for line in text.lines() {
            assert!(
                !line.contains("ERROR") && !line.contains("Warning"),
                "Yosys complained: {line}"
            );
        }
        assert!(
            text.contains("Imported 1 cell types"),
            "Yosys did not import the cell"
        );
    }

    #[test]
    fn flip_flop_writes_and_rereads() {
        println!("writing and re-reading a flip-flop");
        let library = flip_flop_library();
        let path = write_flip_flop("flip-flop-reread");
        let text = std::fs::read_to_string(&path).unwrap();

        // Find the ff group before the pins
        let ff = "        }\n        ff (\"IQ\",\"IQ_N\") {\n            clear : \"!RESET_B\";\n            clocked_on : \"CLK\";\n            \
                  next_state : \"D\";\n        }\n        pin (\"CLK\") {\n            direction : \"input\";\n            clock : \"true\";\n";
        assert!(text.contains(ff), "no ff group before the pins:\n{text}");
        assert!(text.find("pg_pin (\"VPWR\")").unwrap() < text.find("ff (").unwrap());
        println!("  clock written {} times", text.matches("clock :").count());
        assert_eq!(text.matches("clock :").count(), 1);

        // Check the tables of each group
        let parsed = liberty::parse(&text, "flip_flop.lib").unwrap();
        let q = parsed.group("cell", "nokit__dff").unwrap().group("pin", "Q").unwrap();
        let kinds = |group: &Group| -> Vec<String> {
            let tables = group.items.iter().filter_map(|item| match item {
                liberty::Item::Group(table) => Some(table.kind.clone()),
                _ => None,
            });
            tables.collect()
        };
        let timings: Vec<&Group> = q.groups("timing").collect();
        println!("  {:?}: {:?}", timings[0].simple("timing_type"), kinds(timings[0]));
        println!("  {:?}: {:?}", timings[1].simple("timing_type"), kinds(timings[1]));
        assert_eq!(timings[0].simple("timing_sense"), Some("non_unate"));
        assert_eq!(kinds(timings[0]), ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]);
        assert_eq!(timings[1].simple("timing_sense"), Some("positive_unate"));
        assert_eq!(kinds(timings[1]), ["cell_fall", "fall_transition"]);

        // Read back and write again
        let read = reader::read(&text, &path.display().to_string()).unwrap();
        assert_eq!(read, library);
        assert_eq!(write(&read).unwrap(), text);
    }

    fn with_flip_flop(change: impl Fn(&mut Cell)) -> Result<String> {
        let mut library = flip_flop_library();
        change(&mut library.cells[0]);
        write(&library)
    }

    fn flip_flop_fails(what: &str, change: impl Fn(&mut Cell), words: &[&str]) {
        let err = with_flip_flop(change).unwrap_err();
        println!("  {what}: {err}");
        for word in words {
            assert!(err.message.contains(word), "{err} does not name {word}");
        }
    }

    #[test]
    fn bad_flip_flops_fail() {
        println!("rejecting flip-flops that do not hold together");
        assert!(with_flip_flop(|_| {}).is_ok());
        let q = 3;
        flip_flop_fails("no ff group", |cell| cell.ff = None, &["cell nokit__dff", "pin Q", "function 'IQ' uses IQ", "no ff group"]);
        flip_flop_fails(
            "unknown clock",
            |cell| cell.ff.as_mut().unwrap().clocked_on = "CLK_N".to_string(),
            &["cell nokit__dff", "clocked_on 'CLK_N' uses CLK_N, which is not a pin of the cell"],
        );
        flip_flop_fails(
            "unknown data",
            |cell| cell.ff.as_mut().unwrap().next_state = "D&DE".to_string(),
            &["next_state 'D&DE' uses DE"],
        );
        flip_flop_fails(
            "unknown clear",
            |cell| cell.ff.as_mut().unwrap().clear = Some("!RESET".to_string()),
            &["clear '!RESET' uses RESET"],
        );
        flip_flop_fails(
            "unknown preset",
            |cell| cell.ff.as_mut().unwrap().preset = Some("!SET_B".to_string()),
            &["preset '!SET_B' uses SET_B"],
        );
        flip_flop_fails("garbled clock", |cell| cell.ff.as_mut().unwrap().clocked_on = "CLK &".to_string(), &["clocked_on"]);
        flip_flop_fails("a state named as a pin", |cell| cell.ff.as_mut().unwrap().state = "D".to_string(), &["state D"]);
        flip_flop_fails("one name for both states", |cell| cell.ff.as_mut().unwrap().state_inverted = "IQ".to_string(), &["one name"]);
        flip_flop_fails("a state in a when", |cell| cell.pins[q].timings[0].when = Some("IQ".to_string()), &["when 'IQ' uses IQ"]);
        flip_flop_fails("a state in an input function", |cell| cell.pins[1].function = Some("IQ".to_string()), &["pin D", "uses IQ"]);

        // Misplace rise tables
        let table = |cell: &Cell| cell.pins[q].timings[0].cell_fall.clone();
        flip_flop_fails(
            "clear with cell_rise",
            |cell| cell.pins[q].timings[1].cell_rise = Some(table(cell)),
            &["timing from RESET_B", "clear arc only falls, so it holds no cell_rise"],
        );
        flip_flop_fails(
            "clear with rise_transition",
            |cell| cell.pins[q].timings[1].rise_transition = Some(table(cell)),
            &["no rise_transition"],
        );
        flip_flop_fails(
            "rising_edge without cell_rise",
            |cell| cell.pins[q].timings[0].cell_rise = None,
            &["timing from CLK", "rising_edge arc needs a cell_rise table"],
        );
        flip_flop_fails(
            "rising_edge without rise_transition",
            |cell| cell.pins[q].timings[0].rise_transition = None,
            &["needs a rise_transition table"],
        );
        let err = with_arc(|arc| arc.rise_transition = None).unwrap_err();
        println!("  combinational without rise_transition: {err}");
        assert!(err.message.contains("combinational arc needs a rise_transition table"), "{err}");
    }

    #[test]
    fn opensta_reads_written_flip_flop() {
        println!("reading the flip-flop library in OpenSTA");
        let path = write_flip_flop("opensta-flip-flop");
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/read_flip_flop.tcl");
        let text = run("sta", &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()], &[("PINOR_LIBERTY", &path)]);
        for line in text.lines() {
            assert!(!line.contains("Warning") && !line.contains("Error"), "OpenSTA complained: {line}");
        }
        assert!(text.lines().any(|l| l == "cell nokit__dff"), "OpenSTA did not list the cell");
        assert!(text.lines().any(|l| l == "PINOR_LIBERTY_READ"), "OpenSTA did not reach the end of the script");

        // Check the register and clear arcs
        let arcs = "Timing arcs\n CLK -> Q\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v\n RESET_B -> Q\n  Reg Set/Clr\n  v -> v\n";
        assert!(text.contains(arcs), "OpenSTA did not take the arcs as written");
        assert!(text.lines().any(|l| l == "pin CLK clock 1"), "OpenSTA does not clock the register on CLK");
    }

    #[test]
    fn yosys_reads_written_flip_flop() {
        println!("reading the flip-flop library in Yosys");
        let path = write_flip_flop("yosys-flip-flop");
        let text = run("yosys", &["-p", &format!("read_liberty -lib {}", path.display())], &[]);
        for line in text.lines() {
            assert!(!line.contains("ERROR") && !line.contains("Warning"), "Yosys complained: {line}");
        }
        assert!(text.contains("Imported 1 cell types"), "Yosys did not import the cell");
    }

    #[test]
    fn yosys_maps_a_reset_flop_onto_written_flip_flop() {
        println!("mapping a flip-flop with an active-low reset onto the written cell");
        let path = write_flip_flop("yosys-dfflibmap");
        let design = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/reset_flop.sv");
        let script = format!(
            "read_verilog -sv {}; synth -top reset_flop; dfflibmap -liberty {}; stat",
            design.display(),
            path.display()
        );
        let text = run("yosys", &["-p", &script], &[]);
        for line in text.lines() {
            assert!(!line.contains("ERROR") && !line.contains("Warning"), "Yosys complained: {line}");
        }

        // Count the mapped flip-flops
        assert!(text.contains("is a direct match for cell type $_DFF_PN0_"), "dfflibmap found no cell for the flip-flop");
        assert!(text.contains("mapped 1 $_DFF_PN0_ cells to \\nokit__dff cells."), "dfflibmap did not take the cell");
        let statistics = &text[text.rfind("Printing statistics").expect("no statistics")..];
        let count = |name: &str| {
            statistics.lines().find_map(|line| {
                let mut words = line.split_whitespace();
                match (words.next(), words.next(), words.next()) {
                    (Some(count), Some(found), None) if found == name => count.parse::<usize>().ok(),
                    (Some(found), Some(count), None) if found == name => count.parse::<usize>().ok(),
                    _ => None,
                }
            })
        };
        println!("  nokit__dff cells: {:?}", count("nokit__dff"));
        assert_eq!(count("nokit__dff"), Some(1), "{statistics}");
        assert!(!statistics.contains("$_DFF_"), "a generic flip-flop is left:\n{statistics}");
    }
}

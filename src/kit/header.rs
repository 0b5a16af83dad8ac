// Kit Liberty header and cells

use crate::Error;
use crate::liberty::FlipFlop;
use crate::kit::liberty::{self, Group, parse_floats};
use crate::kit::{Corner, Library, pdk_root};

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub voltage: f64,
    pub process: f64,
    pub temperature: f64,
    pub tree_type: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub library: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub voltage_map: Vec<(String, f64)>,
}

const TIME_UNITS: &[(&str, f64)] = &[("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10), ("1ns", 1e-9)];
const VOLTAGE_UNITS: &[(&str, f64)] = &[("1mV", 1e-3), ("10mV", 1e-2), ("100mV", 1e-1), ("1V", 1.0)];
const CURRENT_UNITS: &[(&str, f64)] = &[("1uA", 1e-6), ("10uA", 1e-5), ("100uA", 1e-4), ("1mA", 1e-3), ("1A", 1.0)];
const RESISTANCE_UNITS: &[(&str, f64)] = &[("1ohm", 1.0), ("10ohm", 10.0), ("100ohm", 100.0), ("1kohm", 1e3)];
const POWER_UNITS: &[(&str, f64)] = &[
    ("1mW", 1e-3),
    ("100uW", 1e-4),
    ("10uW", 1e-5),
    ("1uW", 1e-6),
    ("100nW", 1e-7),
    ("10nW", 1e-8),
    ("1nW", 1e-9),
    ("100pW", 1e-10),
    ("10pW", 1e-11),
    ("1pW", 1e-12),
];
const CAP_UNITS: &[(&str, f64)] = &[("ff", 1e-15), ("pf", 1e-12)];
const TREE_TYPES: &[&str] = &["best_case_tree", "balanced_tree", "worst_case_tree"];

fn unit_scale(units: &[(&str, f64)], text: &str) -> Option<f64> {
    units.iter().find(|(name, _)| *name == text).map(|(_, scale)| *scale)
}

impl Header {
    /// Seconds per Liberty time unit (1ns gives 1e-9).
    pub fn time_scale_s(&self) -> f64 {
        unit_scale(TIME_UNITS, &self.time_unit)
            .unwrap_or_else(|| panic!("time_unit '{}' is not one read_header accepts", self.time_unit))
    }

    /// Farads per Liberty capacitance unit (1 pf gives 1e-12).
    pub fn cap_scale_f(&self) -> f64 {
        let (count, unit) = &self.capacitive_load_unit;
        let scale = unit_scale(CAP_UNITS, unit)
            .unwrap_or_else(|| panic!("capacitive_load_unit '{unit}' is not one read_header accepts"));
        count * scale
    }

    /// Volts per Liberty voltage unit.
    pub fn voltage_scale_v(&self) -> f64 {
        unit_scale(VOLTAGE_UNITS, &self.voltage_unit)
            .unwrap_or_else(|| panic!("voltage_unit '{}' is not one read_header accepts", self.voltage_unit))
    }

    /// Look up a supply in the voltage map.
    pub fn voltage_of(&self, name: &str) -> Option<f64> {
        self.voltage_map.iter().find(|(supply, _)| supply == name).map(|(_, volts)| *volts)
    }
}

/// One simple attribute that must be present exactly once in the group.
fn single<'a>(group: &'a Group, file: &str, key: &str) -> crate::Result<(&'a str, usize)> {
    let mut found = group.simple_all(key);
    let Some(first) = found.next() else {
        return Err(Error::new(format!("{file}:{}: {} group has no {key}", group.line, group.kind)));
    };
    if let Some((_, line)) = found.next() {
        return Err(Error::new(format!("{file}:{line}: {key} is given again (first at line {})", first.1)));
    }
    Ok(first)
}

fn optional<'a>(group: &'a Group, file: &str, key: &str) -> crate::Result<Option<(&'a str, usize)>> {
    let mut found = group.simple_all(key);
    let first = found.next();
    if let (Some((_, earlier)), Some((_, line))) = (first, found.next()) {
        return Err(Error::new(format!("{file}:{line}: {key} is given again (first at line {earlier})")));
    }
    Ok(first)
}

pub(crate) fn number(file: &str, key: &str, (text, line): (&str, usize)) -> crate::Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(Error::new(format!("{file}:{line}: {key} '{text}' is not a number"))),
    }
}

fn single_number(group: &Group, file: &str, key: &str) -> crate::Result<f64> {
    number(file, key, single(group, file, key)?)
}

fn optional_number(group: &Group, file: &str, key: &str) -> crate::Result<Option<f64>> {
    optional(group, file, key)?.map(|found| number(file, key, found)).transpose()
}

fn single_unit(group: &Group, file: &str, key: &str, units: &[(&str, f64)]) -> crate::Result<String> {
    let (text, line) = single(group, file, key)?;
    if unit_scale(units, text).is_none() {
        let known: Vec<&str> = units.iter().map(|(name, _)| *name).collect();
        return Err(Error::new(format!("{file}:{line}: {key} '{text}' is not one of {}", known.join(", "))));
    }
    Ok(text.to_string())
}

fn percent(group: &Group, file: &str, key: &str) -> crate::Result<f64> {
    let found = single(group, file, key)?;
    let value = number(file, key, found)?;
    if value <= 0.0 || value >= 100.0 {
        return Err(Error::new(format!("{file}:{}: {key} {value} is outside 0 to 100", found.1)));
    }
    Ok(value)
}

fn single_complex<'a>(group: &'a Group, file: &str, key: &str) -> crate::Result<(&'a [String], usize)> {
    let mut found = group.complex_all(key);
    let Some(first) = found.next() else {
        return Err(Error::new(format!("{file}:{}: {} group has no {key}", group.line, group.kind)));
    };
    if let Some((_, line)) = found.next() {
        return Err(Error::new(format!("{file}:{line}: {key} is given again (first at line {})", first.1)));
    }
    Ok(first)
}

/// Read the library header: units, thresholds, derate and nominal conditions.
pub fn read_header(lib: &Group, file: &str) -> crate::Result<Header> {
    let library = match lib.args.as_slice() {
        [name] if !name.is_empty() => name.clone(),
        _ => return Err(Error::new(format!("{file}:{}: library group needs exactly one name", lib.line))),
    };

    let (delay_model, line) = single(lib, file, "delay_model")?;
    if delay_model != "table_lookup" {
        return Err(Error::new(format!("{file}:{line}: delay_model '{delay_model}' is not table_lookup")));
    }

    // Read the capacitance unit
    let (cap_args, cap_line) = single_complex(lib, file, "capacitive_load_unit")?;
    let capacitive_load_unit = match cap_args {
        [count, unit] => {
            let count = number(file, "capacitive_load_unit", (count, cap_line))?;
            if count <= 0.0 || unit_scale(CAP_UNITS, unit).is_none() {
                return Err(Error::new(format!(
                    "{file}:{cap_line}: capacitive_load_unit({count}, {unit}) is not understood"
                )));
            }
            (count, unit.clone())
        }
        _ => return Err(Error::new(format!("{file}:{cap_line}: capacitive_load_unit needs a number and ff or pf"))),
    };

    // Read the thresholds and derate
    let slew_lower_threshold_pct_rise = percent(lib, file, "slew_lower_threshold_pct_rise")?;
    let slew_lower_threshold_pct_fall = percent(lib, file, "slew_lower_threshold_pct_fall")?;
    let slew_upper_threshold_pct_rise = percent(lib, file, "slew_upper_threshold_pct_rise")?;
    let slew_upper_threshold_pct_fall = percent(lib, file, "slew_upper_threshold_pct_fall")?;
    for (edge, lower, upper) in [
        ("rise", slew_lower_threshold_pct_rise, slew_upper_threshold_pct_rise),
        ("fall", slew_lower_threshold_pct_fall, slew_upper_threshold_pct_fall),
    ] {
        if lower >= upper {
            let line = single(lib, file, &format!("slew_upper_threshold_pct_{edge}"))?.1;
            return Err(Error::new(format!("{file}:{line}: slew thresholds for {edge} are {lower} and {upper}")));
        }
    }
    let (derate_text, derate_line) = single(lib, file, "slew_derate_from_library")?;
    let slew_derate_from_library = number(file, "slew_derate_from_library", (derate_text, derate_line))?;
    if slew_derate_from_library <= 0.0 || slew_derate_from_library > 1.0 {
        return Err(Error::new(format!(
            "{file}:{derate_line}: slew_derate_from_library {slew_derate_from_library} is outside 0 to 1"
        )));
    }

    // Find the default operating conditions
    let (default_name, default_line) = single(lib, file, "default_operating_conditions")?;
    let mut named =
        lib.groups("operating_conditions").filter(|group| group.args.first().is_some_and(|arg| arg == default_name));
    let Some(conditions) = named.next() else {
        return Err(Error::new(format!("{file}:{default_line}: no operating_conditions group named {default_name}")));
    };
    if let Some(again) = named.next() {
        return Err(Error::new(format!("{file}:{}: operating_conditions {default_name} is given again", again.line)));
    }
    let (tree_type, tree_line) = single(conditions, file, "tree_type")?;
    if !TREE_TYPES.contains(&tree_type) {
        return Err(Error::new(format!("{file}:{tree_line}: tree_type '{tree_type}' is not understood")));
    }
    let operating_conditions = OperatingConditions {
        name: default_name.to_string(),
        voltage: single_number(conditions, file, "voltage")?,
        process: single_number(conditions, file, "process")?,
        temperature: single_number(conditions, file, "temperature")?,
        tree_type: tree_type.to_string(),
    };

    // Read the voltage map
    let mut voltage_map: Vec<(String, f64)> = Vec::new();
    for (args, line) in lib.complex_all("voltage_map") {
        let [supply, volts] = args else {
            return Err(Error::new(format!("{file}:{line}: voltage_map needs a name and a voltage")));
        };
        if voltage_map.iter().any(|(known, _)| known == supply) {
            return Err(Error::new(format!("{file}:{line}: voltage_map {supply} is given again")));
        }
        voltage_map.push((supply.clone(), number(file, "voltage_map", (volts, line))?));
    }
    if voltage_map.is_empty() {
        return Err(Error::new(format!("{file}:{}: library group has no voltage_map", lib.line)));
    }

    Ok(Header {
        library,
        delay_model: delay_model.to_string(),
        time_unit: single_unit(lib, file, "time_unit", TIME_UNITS)?,
        voltage_unit: single_unit(lib, file, "voltage_unit", VOLTAGE_UNITS)?,
        current_unit: single_unit(lib, file, "current_unit", CURRENT_UNITS)?,
        leakage_power_unit: single_unit(lib, file, "leakage_power_unit", POWER_UNITS)?,
        pulling_resistance_unit: single_unit(lib, file, "pulling_resistance_unit", RESISTANCE_UNITS)?,
        capacitive_load_unit,
        input_threshold_pct_rise: percent(lib, file, "input_threshold_pct_rise")?,
        input_threshold_pct_fall: percent(lib, file, "input_threshold_pct_fall")?,
        output_threshold_pct_rise: percent(lib, file, "output_threshold_pct_rise")?,
        output_threshold_pct_fall: percent(lib, file, "output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise,
        slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_rise,
        slew_upper_threshold_pct_fall,
        slew_derate_from_library,
        nom_process: single_number(lib, file, "nom_process")?,
        nom_temperature: single_number(lib, file, "nom_temperature")?,
        nom_voltage: single_number(lib, file, "nom_voltage")?,
        default_operating_conditions: default_name.to_string(),
        operating_conditions,
        voltage_map,
    })
}

/// Read the header of the kit Liberty behind one library and corner.
pub fn kit_header(lib: Library, corner: &Corner) -> crate::Result<Header> {
    let path = lib.liberty_path(&pdk_root()?, &corner.kit_corner);
    let file = path.display().to_string();
    let group = liberty::read(&path)?;
    let header = read_header(&group, &file)?;
    check_corner(&header, lib, corner, &file, group.line)?;
    Ok(header)
}

/// Refuse a kit file whose name or nominal point belongs to another corner.
fn check_corner(header: &Header, lib: Library, corner: &Corner, file: &str, line: usize) -> crate::Result<()> {
    let expected = format!("{}__{}", lib.full(), corner.kit_corner);
    if header.library != expected {
        return Err(Error::new(format!("{file}:{line}: library is {}, expected {expected}", header.library)));
    }
    if (header.nom_voltage - corner.vdd).abs() > 1e-6 || (header.nom_temperature - corner.temp).abs() > 1e-6 {
        return Err(Error::new(format!(
            "{file}:{line}: nominal {} V {} C does not match corner {} at {} V {} C",
            header.nom_voltage, header.nom_temperature, corner.name, corner.vdd, corner.temp
        )));
    }
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitPin {
    pub name: String,
    pub direction: String,
    pub clock: bool,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
}

/// One timing table. The variables name the index_1 and index_2 axes in that order and are empty for a
/// scalar table. A delay or transition table is always stored with index_1 the input transition and
/// index_2 the load, and its values as [transition][load], whatever order its template gives.
#[derive(Clone, Debug, PartialEq)]
pub struct KitTable {
    pub kind: String,
    pub template: String,
    pub variables: Vec<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitTiming {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: Option<String>,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<KitTable>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub area: f64,
    pub sequential: bool,
    pub ff: Option<FlipFlop>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<KitPin>,
    pub timings: Vec<KitTiming>,
}

impl KitCell {
    pub fn pin(&self, name: &str) -> Option<&KitPin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    /// Outputs with a three_state expression
    pub fn three_state_outputs(&self) -> Vec<String> {
        self.pins.iter().filter(|pin| pin.direction == "output" && pin.three_state.is_some()).map(|pin| pin.name.clone()).collect()
    }

    /// Input transitions and loads of the first arc from related_pin to pin with a cell_rise table,
    /// or with a cell_fall table where no group has a cell_rise (a clear arc).
    pub fn grid(&self, pin: &str, related_pin: &str) -> Option<(Vec<f64>, Vec<f64>)> {
        self.first_grid(pin, related_pin, |_| true)
    }

    /// The same for the arcs of one timing type, a group without timing_type being combinational. The
    /// hdll kit splits its three-state arcs into _rise and _fall groups, which count as their type.
    pub fn grid_of_type(&self, pin: &str, related_pin: &str, timing_type: &str) -> Option<(Vec<f64>, Vec<f64>)> {
        let same = |found: &str| found == timing_type || [format!("{timing_type}_rise"), format!("{timing_type}_fall")].iter().any(|split| found == split);
        self.first_grid(pin, related_pin, |timing| same(timing.timing_type.as_deref().unwrap_or("combinational")))
    }

    fn first_grid(&self, pin: &str, related_pin: &str, keep: impl Fn(&KitTiming) -> bool) -> Option<(Vec<f64>, Vec<f64>)> {
        self.timings
            .iter()
            .filter(|timing| timing.pin == pin && timing.related_pin == related_pin && keep(timing))
            .flat_map(|timing| timing.tables.iter())
            .filter(|table| table.kind == "cell_rise" || table.kind == "cell_fall")
            .min_by_key(|table| table.kind != "cell_rise")
            .map(|table| (table.index_1.clone(), table.index_2.clone()))
    }
}

const DIRECTIONS: &[&str] = &["input", "output", "inout", "internal"];
const DELAY_KINDS: &[&str] = &["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const CONSTRAINT_KINDS: &[&str] = &["rise_constraint", "fall_constraint"];
const DELAY_VARIABLES: &[&str] = &["input_net_transition", "total_output_net_capacitance"];
const CONSTRAINT_VARIABLES: &[&str] = &["related_pin_transition", "constrained_pin_transition"];
const SEQUENTIAL_GROUPS: &[&str] = &["ff", "latch", "ff_bank", "latch_bank", "statetable"];

fn text(group: &Group, file: &str, key: &str) -> crate::Result<String> {
    Ok(single(group, file, key)?.0.to_string())
}

fn optional_text(group: &Group, file: &str, key: &str) -> crate::Result<Option<String>> {
    Ok(optional(group, file, key)?.map(|(value, _)| value.to_string()))
}

pub(crate) fn group_name<'a>(group: &'a Group, file: &str) -> crate::Result<&'a str> {
    match group.args.as_slice() {
        [name] if !name.is_empty() => Ok(name),
        _ => Err(Error::new(format!("{file}:{}: {} group needs exactly one name", group.line, group.kind))),
    }
}

/// One quoted number list of a table, with the line for errors.
fn index(group: &Group, file: &str, key: &str) -> crate::Result<Option<Vec<f64>>> {
    let mut found = group.complex_all(key);
    let Some((args, line)) = found.next() else { return Ok(None) };
    if let Some((_, again)) = found.next() {
        return Err(Error::new(format!("{file}:{again}: {key} is given again (first at line {line})")));
    }
    let [list] = args else {
        return Err(Error::new(format!("{file}:{line}: {key} needs one quoted list")));
    };
    let numbers = parse_floats(list).map_err(|err| Error::new(format!("{file}:{line}: {err}")))?;
    if numbers.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(Error::new(format!("{file}:{line}: {key} does not rise")));
    }
    Ok(Some(numbers))
}

/// Refuse a third axis, which the tables below have no place for.
fn refuse_index_3(group: &Group, file: &str) -> crate::Result<()> {
    if let Some((_, line)) = group.complex_all("index_3").next() {
        let kind = &group.kind;
        return Err(Error::new(format!("{file}:{line}: index_3 of {kind} is given, but only two axes are read")));
    }
    Ok(())
}

/// Variables of a template with their lines, in file order.
fn template_variables(shape: &Group, file: &str, template: &str) -> crate::Result<Vec<(String, usize)>> {
    if let Some((variable, line)) = shape.simple_all("variable_3").next() {
        return Err(Error::new(format!(
            "{file}:{line}: variable_3 '{variable}' of lu_table_template {template} is given, \
             but only two axes are read"
        )));
    }
    let mut variables = vec![single(shape, file, "variable_1")?];
    variables.extend(optional(shape, file, "variable_2")?);
    Ok(variables.into_iter().map(|(variable, line)| (variable.to_string(), line)).collect())
}

/// Check a template's variables against the kind of table that uses it.
fn check_variables(file: &str, table: &Group, template: &str, variables: &[(String, usize)]) -> crate::Result<()> {
    let allowed = if DELAY_KINDS.contains(&table.kind.as_str()) { DELAY_VARIABLES } else { CONSTRAINT_VARIABLES };
    for (number, (variable, line)) in variables.iter().enumerate() {
        if !allowed.contains(&variable.as_str()) {
            return Err(Error::new(format!(
                "{file}:{line}: variable_{} '{variable}' of lu_table_template {template} cannot index {} \
                 at line {}, which takes {}",
                number + 1,
                table.kind,
                table.line,
                allowed.join(" or ")
            )));
        }
        if variables[..number].iter().any(|(earlier, _)| earlier == variable) {
            return Err(Error::new(format!(
                "{file}:{line}: variable_{} '{variable}' of lu_table_template {template} repeats variable_1",
                number + 1
            )));
        }
    }
    if allowed == DELAY_VARIABLES && variables.len() != 2 {
        return Err(Error::new(format!(
            "{file}:{}: {} needs both {} from its template, but {template} gives only {}",
            table.line,
            table.kind,
            DELAY_VARIABLES.join(" and "),
            variables.iter().map(|(variable, _)| variable.as_str()).collect::<Vec<_>>().join(", ")
        )));
    }
    Ok(())
}

fn read_table(lib: &Group, file: &str, table: &Group) -> crate::Result<KitTable> {
    let template = group_name(table, file)?.to_string();
    refuse_index_3(table, file)?;

    // Find the template, whose variables name the axes even when the table gives its own indices
    let mut shape = None;
    let mut variables = Vec::new();
    if template != "scalar" {
        let mut named = lib
            .groups("lu_table_template")
            .filter(|group| group.args.first().is_some_and(|name| *name == template));
        let Some(found) = named.next() else {
            return Err(Error::new(format!("{file}:{}: no lu_table_template {template}", table.line)));
        };
        if let Some(again) = named.next() {
            return Err(Error::new(format!(
                "{file}:{}: lu_table_template {template} is given again (first at line {})",
                again.line, found.line
            )));
        }
        refuse_index_3(found, file)?;
        variables = template_variables(found, file, &template)?;
        check_variables(file, table, &template, &variables)?;
        shape = Some(found);
    }

    // Take each index from the table, else from its template
    let mut index_1 = index(table, file, "index_1")?;
    let mut index_2 = index(table, file, "index_2")?;
    if let Some(shape) = shape {
        if index_1.is_none() {
            index_1 = index(shape, file, "index_1")?;
        }
        if index_2.is_none() {
            index_2 = index(shape, file, "index_2")?;
        }
    }
    if index_1.is_some() != (!variables.is_empty()) || index_2.is_some() != (variables.len() == 2) {
        let given = usize::from(index_1.is_some()) + usize::from(index_2.is_some());
        return Err(Error::new(format!(
            "{file}:{}: {} with template {template} needs {} index lists, found {given}",
            table.line,
            table.kind,
            variables.len()
        )));
    }
    let mut index_1 = index_1.unwrap_or_default();
    let mut index_2 = index_2.unwrap_or_default();

    // Check the values against the grid
    let (rows, line) = single_complex(table, file, "values")?;
    let mut values = rows
        .iter()
        .map(|row| parse_floats(row).map_err(|err| Error::new(format!("{file}:{line}: {err}"))))
        .collect::<crate::Result<Vec<Vec<f64>>>>()?;
    let (want_rows, want_columns) = match (index_1.len(), index_2.len()) {
        (0, 0) => (1, 1),
        (count, 0) => (1, count),
        (count_1, count_2) => (count_1, count_2),
    };
    if values.len() != want_rows || values.iter().any(|row| row.len() != want_columns) {
        return Err(Error::new(format!(
            "{file}:{line}: {} values do not fill a {want_rows} by {want_columns} table",
            table.kind
        )));
    }

    // Turn a load-first delay table to transition first
    let mut variables: Vec<String> = variables.into_iter().map(|(variable, _)| variable).collect();
    let load_first = variables.first().is_some_and(|first| first == DELAY_VARIABLES[1]);
    if DELAY_KINDS.contains(&table.kind.as_str()) && load_first {
        values = (0..index_2.len()).map(|column| values.iter().map(|row| row[column]).collect()).collect();
        std::mem::swap(&mut index_1, &mut index_2);
        variables.swap(0, 1);
    }

    Ok(KitTable { kind: table.kind.clone(), template, variables, index_1, index_2, values })
}

fn read_pg_pin(group: &Group, file: &str, supplies: &[String]) -> crate::Result<PgPin> {
    let (voltage_name, line) = single(group, file, "voltage_name")?;
    if !supplies.iter().any(|supply| supply == voltage_name) {
        return Err(Error::new(format!("{file}:{line}: voltage_name {voltage_name} is not in the voltage_map")));
    }
    Ok(PgPin {
        name: group_name(group, file)?.to_string(),
        pg_type: text(group, file, "pg_type")?,
        voltage_name: voltage_name.to_string(),
        related_bias_pin: optional_text(group, file, "related_bias_pin")?,
        physical_connection: optional_text(group, file, "physical_connection")?,
    })
}

fn read_pin(group: &Group, file: &str) -> crate::Result<KitPin> {
    let (direction, line) = single(group, file, "direction")?;
    if !DIRECTIONS.contains(&direction) {
        return Err(Error::new(format!("{file}:{line}: direction '{direction}' is not understood")));
    }
    let clock = match optional(group, file, "clock")? {
        None | Some(("false", _)) => false,
        Some(("true", _)) => true,
        Some((found, line)) => {
            return Err(Error::new(format!("{file}:{line}: clock '{found}' is neither true nor false")));
        }
    };
    Ok(KitPin {
        name: group_name(group, file)?.to_string(),
        direction: direction.to_string(),
        clock,
        function: optional_text(group, file, "function")?,
        three_state: optional_text(group, file, "three_state")?,
        capacitance: optional_number(group, file, "capacitance")?,
        rise_capacitance: optional_number(group, file, "rise_capacitance")?,
        fall_capacitance: optional_number(group, file, "fall_capacitance")?,
        max_transition: optional_number(group, file, "max_transition")?,
        max_capacitance: optional_number(group, file, "max_capacitance")?,
    })
}

/// Read an ff group. An attribute that FlipFlop has no place for, such as clear_preset_var1, fails
/// rather than being dropped, since it changes what the flip-flop does.
fn read_flip_flop(group: &Group, file: &str) -> crate::Result<FlipFlop> {
    let [state, state_inverted] = group.args.as_slice() else {
        return Err(Error::new(format!(
            "{file}:{}: ff group needs the state and its inverse as two names, found {}",
            group.line,
            group.args.len()
        )));
    };
    for item in &group.items {
        let (what, line) = match item {
            liberty::Item::Simple { name, .. } if FlipFlop::ATTRIBUTES.contains(&name.as_str()) => continue,
            liberty::Item::Simple { name, line, .. } | liberty::Item::Complex { name, line, .. } => {
                (format!("attribute {name}"), *line)
            }
            liberty::Item::Group(child) => (format!("group {}", child.kind), child.line),
        };
        return Err(Error::new(format!(
            "{file}:{line}: ff group holds {what}, which Pinor does not read (it reads {})",
            FlipFlop::ATTRIBUTES.join(", ")
        )));
    }
    Ok(FlipFlop {
        state: state.clone(),
        state_inverted: state_inverted.clone(),
        clocked_on: text(group, file, "clocked_on")?,
        next_state: text(group, file, "next_state")?,
        clear: optional_text(group, file, "clear")?,
        preset: optional_text(group, file, "preset")?,
    })
}

fn read_timing(lib: &Group, file: &str, pin: &str, group: &Group) -> crate::Result<KitTiming> {
    let mut tables = Vec::new();
    for item in &group.items {
        if let liberty::Item::Group(table) = item {
            if !DELAY_KINDS.contains(&table.kind.as_str()) && !CONSTRAINT_KINDS.contains(&table.kind.as_str()) {
                return Err(Error::new(format!(
                    "{file}:{}: timing table {} is not understood",
                    table.line, table.kind
                )));
            }
            tables.push(read_table(lib, file, table)?);
        }
    }
    Ok(KitTiming {
        pin: pin.to_string(),
        related_pin: text(group, file, "related_pin")?,
        timing_type: optional_text(group, file, "timing_type")?,
        timing_sense: optional_text(group, file, "timing_sense")?,
        when: optional_text(group, file, "when")?,
        tables,
    })
}

/// Read one cell's area, pins, pg_pins, ff group and timing tables from the kit Liberty.
pub fn read_cell(lib: &Group, file: &str, cell: &str) -> crate::Result<KitCell> {
    let mut found = lib.groups("cell").filter(|group| group.args.first().is_some_and(|name| name == cell));
    let Some(group) = found.next() else {
        return Err(Error::new(format!("{file}: no cell {cell}")));
    };
    if let Some(again) = found.next() {
        return Err(Error::new(format!(
            "{file}:{}: cell {cell} is given again (first at line {})",
            again.line, group.line
        )));
    }

    // Refuse buses and bundles, whose pins the list below would miss
    if let Some(bus) = group.groups("bus").chain(group.groups("bundle")).next() {
        return Err(Error::new(format!("{file}:{}: {} pins of {cell} are not read", bus.line, bus.kind)));
    }

    // Mark flip-flops and latches, and read a single flip-flop
    let sequential = SEQUENTIAL_GROUPS.iter().any(|kind| group.groups(kind).next().is_some());
    let flip_flops: Vec<&Group> = group.groups("ff").collect();
    if let [first, again, ..] = flip_flops.as_slice() {
        return Err(Error::new(format!(
            "{file}:{}: cell {cell} holds a second ff group (first at line {})",
            again.line, first.line
        )));
    }
    let ff = flip_flops.first().map(|ff| read_flip_flop(ff, file)).transpose()?;

    let area = single_number(group, file, "area")?;
    if area <= 0.0 {
        return Err(Error::new(format!("{file}:{}: area of {cell} is {area}", single(group, file, "area")?.1)));
    }

    let supplies: Vec<String> = lib.complex_all("voltage_map").filter_map(|(args, _)| args.first().cloned()).collect();
    let pg_pins =
        group.groups("pg_pin").map(|pg| read_pg_pin(pg, file, &supplies)).collect::<crate::Result<Vec<_>>>()?;

    let mut pins = Vec::new();
    let mut timings = Vec::new();
    for pin_group in group.groups("pin") {
        let pin = read_pin(pin_group, file)?;
        if pins.iter().any(|known: &KitPin| known.name == pin.name) {
            return Err(Error::new(format!("{file}:{}: pin {} of {cell} is given again", pin_group.line, pin.name)));
        }
        for timing in pin_group.groups("timing") {
            timings.push(read_timing(lib, file, &pin.name, timing)?);
        }
        pins.push(pin);
    }

    Ok(KitCell { name: cell.to_string(), area, sequential, ff, pg_pins, pins, timings })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;
    use std::sync::OnceLock;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
    }

    fn read_case(name: &str) -> (Group, String) {
        let path = case(name);
        (liberty::read(&path).unwrap(), path.display().to_string())
    }

    /// Parse each kit's tt Liberty once for all tests in this module.
    fn kit_tt(lib: Library) -> &'static (Group, String) {
        static HD: OnceLock<Result<(Group, String), Error>> = OnceLock::new();
        static HDLL: OnceLock<Result<(Group, String), Error>> = OnceLock::new();
        let slot = match lib {
            Library::Hd => &HD,
            Library::Hdll => &HDLL,
        };
        let parsed = slot.get_or_init(|| {
            println!("parsing the {lib} tt Liberty");
            let path = lib.liberty_path(&pdk_root()?, "tt_025C_1v80");
            Ok((liberty::read(&path)?, path.display().to_string()))
        });
        match parsed {
            Ok(parsed) => parsed,
            Err(err) => panic!("{err}"),
        }
    }

    fn fails_with(name: &str, line: usize, words: &str) {
        let (group, file) = read_case(name);
        let err = read_header(&group, &file).unwrap_err();
        println!("  {name}: {err}");
        assert!(err.message.starts_with(&format!("{file}:{line}: ")), "{err}");
        assert!(err.message.contains(words), "{err}");
    }

    #[test]
    fn header_reads_small_case() {
        println!("reading the header of a small case");
        let (group, file) = read_case("header.lib");
        let header = read_header(&group, &file).unwrap();
        assert_eq!(header.library, "nokit__tt");
        assert_eq!(header.time_scale_s(), 1e-9);
        assert_eq!(header.cap_scale_f(), 1e-12);
        assert_eq!(header.voltage_scale_v(), 1.0);
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert_eq!(header.operating_conditions.temperature, 25.0);
        assert_eq!(header.voltage_map, vec![("VPWR".to_string(), 1.8), ("VGND".to_string(), 0.0)]);
        assert_eq!(header.voltage_of("VPWR"), Some(1.8));
        assert_eq!(header.voltage_of("VSS"), None);
    }

    #[test]
    fn garbled_header_fails_naming_the_line() {
        println!("rejecting garbled headers");
        fails_with("garbled_header.lib", 24, "slew_derate_from_library is given again (first at line 23)");
        fails_with("garbled_threshold.lib", 20, "input_threshold_pct_rise 'fifty' is not a number");
        fails_with("missing_header_key.lib", 1, "library group has no slew_derate_from_library");
        fails_with("unknown_unit.lib", 4, "time_unit '1us' is not one of");
        fails_with("threshold_range.lib", 25, "slew_lower_threshold_pct_rise 100 is outside 0 to 100");
        fails_with("crossed_thresholds.lib", 26, "slew thresholds for fall are 20 and 20");
        fails_with("derate_range.lib", 23, "slew_derate_from_library 1.01 is outside 0 to 1");
        fails_with("missing_conditions.lib", 10, "no operating_conditions group named tt");
    }

    #[test]
    fn nokit_library_is_refused() {
        println!("asking for the nokit library");
        let err = Library::parse("nokit").unwrap_err();
        assert!(err.message.contains("nokit"), "{err}");
    }

    #[test]
    fn kit_header_of_both_kits_at_tt() {
        let corner = Corner::standard("tt").unwrap();
        for (lib, derate) in [(Library::Hd, 1.0), (Library::Hdll, 0.75)] {
            println!("reading the {lib} tt header");
            let header = kit_header(lib, &corner).unwrap();
            assert_eq!(header.library, format!("{}__tt_025C_1v80", lib.full()));
            assert_eq!(header.slew_derate_from_library, derate);
            assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
            assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
            assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
            assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
            assert_eq!(header.input_threshold_pct_rise, 50.0);
            assert_eq!(header.input_threshold_pct_fall, 50.0);
            assert_eq!(header.output_threshold_pct_rise, 50.0);
            assert_eq!(header.output_threshold_pct_fall, 50.0);
            assert_eq!(header.time_scale_s(), 1e-9);
            assert_eq!(header.cap_scale_f(), 1e-12);
            assert_eq!(header.nom_voltage, 1.8);
            assert_eq!(header.operating_conditions.name, "tt_025C_1v80");
            assert_eq!(header.voltage_of("VPWR"), Some(1.8));
            assert_eq!(header.voltage_of("VGND"), Some(0.0));
        }
    }

    #[test]
    fn kit_header_refuses_a_corner_that_does_not_match() {
        println!("reading the hd tt header for a corner at 1.95 V");
        let mut corner = Corner::standard("tt").unwrap();
        corner.vdd = 1.95;
        let err = kit_header(Library::Hd, &corner).unwrap_err();
        assert!(err.message.contains("does not match corner tt"), "{err}");
    }

    #[test]
    fn read_cell_on_both_kits() {
        for lib in [Library::Hd, Library::Hdll] {
            let (group, file) = kit_tt(lib);
            for (short, inputs, output, function) in [
                ("nand3_2", &["A", "B", "C"][..], "Y", "(!A) | (!B) | (!C)"),
                ("a21oi_4", &["A1", "A2", "B1"][..], "Y", "(!A1&!B1) | (!A2&!B1)"),
            ] {
                let name = lib.cell_name(short);
                println!("reading {name}");
                let cell = read_cell(group, file, &name).unwrap();
                assert!(cell.area > 0.0);
                let supplies: Vec<&str> = cell.pg_pins.iter().map(|pg| pg.name.as_str()).collect();
                assert_eq!(supplies, ["VGND", "VNB", "VPB", "VPWR"]);
                let vpwr = cell.pg_pins.iter().find(|pg| pg.name == "VPWR").unwrap();
                assert_eq!(vpwr.pg_type, "primary_power");
                assert_eq!(vpwr.related_bias_pin.as_deref(), Some("VPB"));

                let mut names: Vec<&str> = inputs.to_vec();
                names.push(output);
                assert_eq!(cell.pins.iter().map(|pin| pin.name.as_str()).collect::<Vec<_>>(), names);
                for input in inputs {
                    let pin = cell.pin(input).unwrap();
                    assert_eq!(pin.direction, "input");
                    assert!(pin.capacitance.unwrap() > 0.0);
                    assert!(pin.function.is_none());
                }
                let out = cell.pin(output).unwrap();
                assert_eq!(out.direction, "output");
                assert_eq!(out.function.as_deref(), Some(function));
                assert!(out.max_capacitance.unwrap() > 0.0);

                for input in inputs {
                    let (slews, loads) = cell.grid(output, input).unwrap();
                    assert_eq!((slews.len(), loads.len()), (7, 7), "{name} {input}");
                    assert_eq!(slews[0], 0.01);
                    assert_eq!(slews[6], 1.5);
                    assert_eq!(loads[0], 0.0005);
                }
                assert!(cell.grid(output, "Q").is_none());
                assert!(cell.timings.iter().all(|timing| timing.tables.iter().all(|table| table.values.len() == 7)));
            }
        }
    }

    #[test]
    fn read_cell_refuses_a_missing_cell() {
        let (group, file) = kit_tt(Library::Hd);
        println!("reading a cell that the hd kit lacks");
        let err = read_cell(group, file, "sky130_fd_sc_hdll__nand3_2").unwrap_err();
        assert!(err.message.contains("no cell sky130_fd_sc_hdll__nand3_2"), "{err}");
    }

    #[test]
    fn read_cell_takes_template_index_and_checks_values() {
        println!("reading cells of the small case");
        let (group, file) = read_case("header.lib");
        let cell = read_cell(&group, &file, "nokit__inv").unwrap();
        assert_eq!(cell.area, 3.75);
        assert_eq!(cell.pins[1].three_state.as_deref(), Some("EN"));
        let timing = &cell.timings[0];
        assert_eq!(timing.related_pin, "A");
        let rise = &timing.tables[0];
        assert_eq!(rise.kind, "cell_rise");
        assert_eq!(rise.variables, DELAY_VARIABLES);
        assert_eq!(rise.index_1, vec![0.01, 0.02]);
        assert_eq!(rise.index_2, vec![0.5, 0.75]);
        assert_eq!(rise.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        let fall = &timing.tables[1];
        assert_eq!(fall.index_1, vec![0.1, 0.2]);
        assert_eq!(fall.index_2, vec![0.001, 0.002]);
        let scalar = &timing.tables[2];
        assert_eq!((scalar.template.as_str(), scalar.values.clone()), ("scalar", vec![vec![0.25]]));
        assert!(scalar.variables.is_empty());
        assert!(!cell.sequential);
        assert_eq!(cell.grid("Y", "A"), Some((vec![0.01, 0.02], vec![0.5, 0.75])));

        for (name, line, words) in [
            ("nokit__short_values", 75, "cell_rise values do not fill a 2 by 2 table"),
            ("nokit__bad_direction", 83, "direction 'sideways' is not understood"),
            ("nokit__no_area", 86, "cell group has no area"),
            ("nokit__bad_supply", 95, "voltage_name VDDX is not in the voltage_map"),
        ] {
            let err = read_cell(&group, &file, name).unwrap_err();
            println!("  {name}: {err}");
            assert!(err.message.starts_with(&format!("{file}:{line}: ")), "{err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    fn table<'a>(cell: &'a KitCell, pin: &str, kind: &str) -> &'a KitTable {
        cell.timings
            .iter()
            .filter(|timing| timing.pin == pin)
            .flat_map(|timing| timing.tables.iter())
            .find(|table| table.kind == kind)
            .unwrap_or_else(|| panic!("{} has no {kind} on {pin}", cell.name))
    }

    #[test]
    fn read_table_keeps_a_transition_first_template() {
        println!("reading tables of a transition-first template");
        let (group, file) = read_case("templates.lib");
        let cell = read_cell(&group, &file, "nokit__usual").unwrap();
        let rise = table(&cell, "Y", "cell_rise");
        assert_eq!(rise.variables, ["input_net_transition", "total_output_net_capacitance"]);
        assert_eq!(rise.index_1, [0.01, 0.1]);
        assert_eq!(rise.index_2, [0.001, 0.01, 0.1]);
        assert_eq!(rise.values, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]);
        let transition = table(&cell, "Y", "rise_transition");
        assert_eq!(transition.index_2, [0.002, 0.02, 0.2]);
        assert_eq!(transition.values, [[11.0, 12.0, 13.0], [14.0, 15.0, 16.0]]);
        assert_eq!(cell.grid("Y", "A"), Some((vec![0.01, 0.1], vec![0.001, 0.01, 0.1])));
    }

    #[test]
    fn read_table_transposes_a_load_first_template() {
        println!("reading tables of a load-first template");
        let (group, file) = read_case("templates.lib");
        let usual = read_cell(&group, &file, "nokit__usual").unwrap();
        let swapped = read_cell(&group, &file, "nokit__swapped").unwrap();
        for kind in ["cell_rise", "rise_transition"] {
            let want = table(&usual, "Y", kind);
            let got = table(&swapped, "Y", kind);
            println!("  {kind}: {:?} by {:?}", got.index_1, got.index_2);
            assert_eq!(got.template, "del_swapped");
            assert_eq!(got.variables, want.variables);
            assert_eq!(got.index_1, want.index_1);
            assert_eq!(got.index_2, want.index_2);
            assert_eq!(got.values, want.values);
        }
        assert_eq!(swapped.grid("Y", "A"), Some((vec![0.01, 0.1], vec![0.001, 0.01, 0.1])));
    }

    #[test]
    fn read_table_keeps_constraint_variables_in_file_order() {
        println!("reading constraint tables");
        let (group, file) = read_case("templates.lib");
        let cell = read_cell(&group, &file, "nokit__constraints").unwrap();
        let [setup, pulse] = cell.timings.as_slice() else { panic!("{:?}", cell.timings) };

        let rise = &setup.tables[0];
        assert_eq!(rise.variables, ["related_pin_transition", "constrained_pin_transition"]);
        assert_eq!((rise.index_1.as_slice(), rise.index_2.as_slice()), (&[0.01, 0.5][..], &[0.01, 0.5, 1.5][..]));
        assert_eq!(rise.values, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]);
        let fall = &setup.tables[1];
        assert_eq!(fall.variables, ["constrained_pin_transition", "related_pin_transition"]);
        assert_eq!((fall.index_1.as_slice(), fall.index_2.as_slice()), (&[0.01, 0.5, 1.5][..], &[0.01, 0.5][..]));
        assert_eq!(fall.values, [[1.0, 4.0], [2.0, 5.0], [3.0, 6.0]]);

        let [rise, fall] = pulse.tables.as_slice() else { panic!("{:?}", pulse.tables) };
        assert_eq!(rise.variables, ["related_pin_transition"]);
        assert_eq!(rise.index_1, [0.01, 0.5, 1.5]);
        assert!(rise.index_2.is_empty());
        assert_eq!(rise.values, [[0.1, 0.2, 0.3]]);
        assert_eq!(fall.index_1, [0.02, 0.6, 1.6]);
        assert_eq!(fall.values, [[0.4, 0.5, 0.6]]);
    }

    #[test]
    fn read_table_refuses_bad_templates() {
        println!("rejecting tables whose templates do not fit");
        let (group, file) = read_case("templates.lib");
        for (name, line, words) in [
            ("nokit__other_variable", 20, "variable_1 'input_transition_time' of lu_table_template del_time"),
            ("nokit__variable_twice", 27, "variable_2 'input_net_transition' of lu_table_template del_twice repeats"),
            ("nokit__third_variable", 34, "variable_3 'related_out_total_output_net_capacitance' of"),
            ("nokit__missing_template", 137, "no lu_table_template del_missing"),
            ("nokit__one_delay_variable", 151, "cell_fall needs both input_net_transition and total_output_net_"),
            ("nokit__constraint_on_delay", 8, "del_usual cannot index rise_constraint at line 164"),
            ("nokit__delay_on_constraint", 48, "'related_pin_transition' of lu_table_template vio_usual cannot"),
            ("nokit__missing_index", 188, "cell_rise with template del_no_index_2 needs 2 index lists, found 1"),
            ("nokit__indexed_scalar", 200, "cell_rise with template scalar needs 0 index lists, found 1"),
            ("nokit__constraint_twice", 249, "'constrained_pin_transition' of lu_table_template vio_repeated repeats"),
            ("nokit__template_twice", 271, "lu_table_template del_again is given again (first at line 267)"),
            ("nokit__third_index", 282, "index_3 of cell_rise is given"),
            ("nokit__no_variables", 288, "lu_table_template group has no variable_1"),
        ] {
            let err = read_cell(&group, &file, name).unwrap_err();
            println!("  {name}: {err}");
            assert!(err.message.starts_with(&format!("{file}:{line}: ")), "{err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    #[test]
    fn read_cell_marks_sequential_cells() {
        println!("marking sequential cells of the small case");
        let (group, file) = read_case("sequential.lib");
        for (name, sequential, ff) in [
            ("nokit__ff", true, true),
            ("nokit__latch", true, false),
            ("nokit__ff_bank", true, false),
            ("nokit__latch_bank", true, false),
            ("nokit__statetable", true, false),
            ("nokit__and", false, false),
            ("nokit__dff", true, true),
        ] {
            let cell = read_cell(&group, &file, name).unwrap();
            println!("  {name}: sequential {}, ff {:?}", cell.sequential, cell.ff);
            assert_eq!(cell.sequential, sequential, "{name}");
            assert_eq!(cell.ff.is_some(), ff, "{name}");
        }
    }

    #[test]
    fn read_cell_reads_the_ff_group_and_clock_pins() {
        println!("reading the ff group and clock pins of the small case");
        let (group, file) = read_case("sequential.lib");
        let cell = read_cell(&group, &file, "nokit__dff").unwrap();
        println!("  {:?}", cell.ff);
        assert_eq!(cell.ff, Some(FlipFlop::dfrtp()));
        let clocks: Vec<(&str, bool)> = cell.pins.iter().map(|pin| (pin.name.as_str(), pin.clock)).collect();
        println!("  clock pins {clocks:?}");
        assert_eq!(clocks, [("CLK", true), ("D", false), ("Q", false), ("RESET_B", false)]);

        let plain = read_cell(&group, &file, "nokit__ff").unwrap().ff.unwrap();
        assert_eq!((plain.clocked_on.as_str(), plain.next_state.as_str()), ("CLK", "D"));
        assert_eq!((plain.clear, plain.preset), (None, None));
    }

    #[test]
    fn read_cell_refuses_bad_ff_groups() {
        println!("rejecting ff groups and clock attributes that Pinor cannot hold");
        let (group, file) = read_case("sequential.lib");
        for (name, line, words) in [
            ("nokit__dff_twice", 86, "cell nokit__dff_twice holds a second ff group (first at line 82)"),
            ("nokit__dff_clear_preset_var", 95, "ff group holds attribute clear_preset_var1, which Pinor does not read"),
            ("nokit__dff_one_name", 103, "ff group needs the state and its inverse as two names, found 1"),
            ("nokit__dff_no_clock", 110, "ff group has no clocked_on"),
            ("nokit__dff_clock_twice", 118, "clocked_on is given again (first at line 117)"),
            ("nokit__clock_maybe", 125, "clock 'maybe' is neither true nor false"),
        ] {
            let err = read_cell(&group, &file, name).unwrap_err();
            println!("  {name}: {err}");
            assert!(err.message.starts_with(&format!("{file}:{line}: ")), "{err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    #[test]
    fn read_cell_reads_dfrtp_1_of_both_kits() {
        for lib in [Library::Hd, Library::Hdll] {
            let (group, file) = kit_tt(lib);
            let name = lib.cell_name("dfrtp_1");
            println!("reading the ff group and clock pins of {name}");
            let cell = read_cell(group, file, &name).unwrap();
            println!("  {:?}", cell.ff);
            assert!(cell.sequential);
            assert_eq!(cell.ff, Some(FlipFlop::dfrtp()));
            let mut clocks: Vec<(&str, bool)> = cell.pins.iter().map(|pin| (pin.name.as_str(), pin.clock)).collect();
            clocks.sort();
            println!("  clock pins {clocks:?}");
            assert_eq!(clocks, [("CLK", true), ("D", false), ("Q", false), ("RESET_B", false)]);
            assert_eq!(cell.pin("Q").unwrap().function.as_deref(), Some("IQ"));
        }
    }

    #[test]
    fn read_cell_reads_the_bench_cells_of_both_kits() {
        let cells = ["a21oi_4", "mux2i_1", "nand3_2", "o22ai_1", "ebufn_2", "dfrtp_1", "inv_1", "buf_1", "nand2_1"];
        for lib in [Library::Hd, Library::Hdll] {
            let (group, file) = kit_tt(lib);
            for short in cells {
                let name = lib.cell_name(short);
                let cell = read_cell(group, file, &name).unwrap();
                println!("  {name}: {} arcs, sequential {}", cell.timings.len(), cell.sequential);
                assert_eq!(cell.sequential, short == "dfrtp_1", "{name}");
                assert_eq!(cell.ff.is_some(), short == "dfrtp_1", "{name}");
                let clocks: Vec<&str> = cell.pins.iter().filter(|pin| pin.clock).map(|pin| pin.name.as_str()).collect();
                assert_eq!(clocks, if short == "dfrtp_1" { &["CLK"][..] } else { &[] }, "{name}");
                assert!(!cell.timings.is_empty(), "{name}");

                // Check the axes of every table
                for timing in &cell.timings {
                    for table in &timing.tables {
                        let context = format!("{name} {} to {} {}", timing.related_pin, timing.pin, table.kind);
                        if table.template == "scalar" {
                            assert!(table.variables.is_empty(), "{context}");
                        } else if DELAY_KINDS.contains(&table.kind.as_str()) {
                            assert_eq!(table.variables, DELAY_VARIABLES, "{context}");
                        } else {
                            assert_eq!(table.variables[0], "related_pin_transition", "{context}");
                        }
                    }
                }

                let outputs: Vec<&KitPin> = cell.pins.iter().filter(|pin| pin.direction == "output").collect();
                assert_eq!(outputs.len(), 1, "{name}");
                let three_state = outputs[0].three_state.as_deref();
                if short == "ebufn_2" {
                    assert_eq!(three_state, Some("(TE_B)"), "{name}");
                } else {
                    assert_eq!(three_state, None, "{name}");
                }
            }

            // Check the flip-flop's constraint arcs
            let dfrtp = read_cell(group, file, &lib.cell_name("dfrtp_1")).unwrap();
            let setup = dfrtp
                .timings
                .iter()
                .find(|timing| timing.pin == "D" && timing.timing_type.as_deref() == Some("setup_rising"))
                .unwrap();
            for table in &setup.tables {
                assert_eq!(table.variables, ["related_pin_transition", "constrained_pin_transition"]);
                assert_eq!((table.index_1.len(), table.index_2.len(), table.values.len()), (3, 3, 3));
            }
            let (slews, loads) = dfrtp.grid("Q", "CLK").unwrap();
            assert_eq!((slews[0], loads[0], slews.len(), loads.len()), (0.01, 0.0005, 7, 7));
        }
    }
}

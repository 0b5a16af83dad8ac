// Liberty

pub mod arcs;
pub mod function;
pub mod interp;
pub mod reader;
pub mod writer;

use crate::kit::header::{Header, PgPin};
use crate::{Error, Result};

/// A 2D NLDM table: index_1 is the input transition in library time units, index_2 the load in
/// library capacitance units, and values[i1][i2].
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// Fails unless both indices are non-empty, finite and strictly increasing and the values
    /// are finite and exactly index_1 rows of index_2 entries.
    pub fn check(&self) -> Result<()> {
        check_axis("index_1", &self.index_1)?;
        check_axis("index_2", &self.index_2)?;

        if self.values.len() != self.index_1.len() {
            return Err(Error::new(format!(
                "table has {} rows of values but index_1 has {} points",
                self.values.len(),
                self.index_1.len()
            )));
        }
        for (row_number, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                return Err(Error::new(format!(
                    "table row {row_number} has {} values but index_2 has {} points",
                    row.len(),
                    self.index_2.len()
                )));
            }
            if let Some(bad) = row.iter().position(|v| !v.is_finite()) {
                return Err(Error::new(format!(
                    "table value [{row_number}][{bad}] is not finite ({})",
                    row[bad]
                )));
            }
        }
        Ok(())
    }

    pub fn same_grid(&self, other: &Table) -> bool {
        self.index_1 == other.index_1 && self.index_2 == other.index_2
    }
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.is_empty() {
        return Err(Error::new(format!("table {name} is empty")));
    }
    if let Some(bad) = axis.iter().position(|v| !v.is_finite()) {
        return Err(Error::new(format!(
            "table {name} point {bad} is not finite ({})",
            axis[bad]
        )));
    }
    if let Some(bad) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(Error::new(format!(
            "table {name} is not strictly increasing at point {} ({} after {})",
            bad + 1,
            axis[bad + 1],
            axis[bad]
        )));
    }
    Ok(())
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    NonUnate,
}

impl Sense {
    pub fn liberty_name(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// A cell's `ff` group: the state and its inverse, the clock pin whose rising edge loads the state,
/// the data, and the expressions that clear and preset it
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct FlipFlop {
    pub state: String,
    pub state_inverted: String,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

#[cfg(test)]
impl FlipFlop {
    /// The flip-flop of the kits' dfrtp cells, with a rising clock and an active-low clear
    pub fn dfrtp() -> FlipFlop {
        FlipFlop {
            state: "IQ".to_string(),
            state_inverted: "IQ_N".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
            preset: None,
        }
    }
}

impl FlipFlop {
    pub const ATTRIBUTES: [&str; 4] = ["clear", "clocked_on", "next_state", "preset"];

    /// The expressions on the cell's pins, by their Liberty names in the order the kits write them
    pub fn expressions(&self) -> Vec<(&'static str, &str)> {
        let all = [
            ("clear", self.clear.as_deref()),
            ("clocked_on", Some(self.clocked_on.as_str())),
            ("next_state", Some(self.next_state.as_str())),
            ("preset", self.preset.as_deref()),
        ];
        all.into_iter().filter_map(|(name, text)| text.map(|text| (name, text))).collect()
    }

    pub fn states(&self) -> [&str; 2] {
        [&self.state, &self.state_inverted]
    }
}

/// One timing group. Every group holds its fall tables, and every kind but a clear arc, which
/// only moves its output low, also holds its rise tables.
#[derive(Clone, Debug, PartialEq)]
pub struct TimingArc {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Sense,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Table,
    pub rise_transition: Option<Table>,
    pub fall_transition: Table,
}

impl TimingArc {
    /// The tables that the group holds, by their Liberty names in the order they are written
    pub fn tables(&self) -> Vec<(&'static str, &Table)> {
        let all = [
            ("cell_rise", self.cell_rise.as_ref()),
            ("rise_transition", self.rise_transition.as_ref()),
            ("cell_fall", Some(&self.cell_fall)),
            ("fall_transition", Some(&self.fall_transition)),
        ];
        all.into_iter().filter_map(|(name, table)| table.map(|table| (name, table))).collect()
    }
}

/// One pin of a written cell. The plain `capacitance` attribute is written as the larger of
/// rise and fall, and `clock` only on a clock pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub clock: bool,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub timings: Vec<TimingArc>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub ff: Option<FlipFlop>,
    pub pins: Vec<Pin>,
}

/// A library ready to be written. The comment is written as the first line and names the
/// program and the run that made the file.
#[derive(Clone, Debug, PartialEq)]
pub struct LibraryOut {
    pub name: String,
    pub header: Header,
    pub comment: String,
    pub cells: Vec<Cell>,
}

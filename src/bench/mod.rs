// Reports and comparisons

pub mod compare;
pub mod falls;
pub mod report;
pub mod three_state;

use crate::kit::header::Header;

/// Picoseconds per library time unit and femtofarads per library capacitance unit
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub picoseconds: f64,
    pub femtofarads: f64,
}

impl Units {
    pub fn of(header: &Header) -> Units {
        Units { picoseconds: header.time_scale_s() * 1e12, femtofarads: header.cap_scale_f() * 1e15 }
    }
}

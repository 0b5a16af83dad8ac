// Reports and comparisons

pub mod compare;
pub mod falls;
pub mod report;
pub mod three_state;

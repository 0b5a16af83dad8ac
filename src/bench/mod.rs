// Reports and comparisons

pub mod compare;
pub mod report;

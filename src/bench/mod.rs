// Runs and reports

pub mod report;
pub mod run;

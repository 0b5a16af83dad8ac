// Run reports

use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use crate::characterize::{Outcome, TableRow};
use crate::kit::Library;

fn unseen_text(row: &TableRow) -> (String, String, String) {
    match &row.unseen {
        Some(miss) => (format!("{:.2}", miss.ratio), format!("{:.2}", miss.percent()), format!("{:.3}", miss.picoseconds())),
        None => ("-".to_string(), "-".to_string(), "-".to_string()),
    }
}

/// The commit of the working tree, and whether what a run is built from (sources, decks and run
/// files) holds uncommitted changes.
pub fn code_version(root: &Path) -> String {
    let git = |args: &[&str]| {
        Command::new("git")
            .args(args)
            .current_dir(root)
            .output()
            .ok()
            .filter(|output| output.status.success())
            .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    match (git(&["rev-parse", "--short=12", "HEAD"]), git(&["status", "--porcelain", "--", "src", "decks", "runs", "Cargo.toml", "Cargo.lock"])) {
        (Some(commit), Some(changes)) if changes.is_empty() => format!("commit {commit}"),
        (Some(commit), Some(_)) => format!("commit {commit} with uncommitted changes to its sources"),
        _ => "a tree outside git".to_string(),
    }
}

/// Figures of one library and corner of a run, summed over its tables
#[derive(Clone, Debug, PartialEq)]
pub struct CornerSummary {
    pub library: Library,
    pub corner: String,
    pub tables: usize,
    pub points: usize,
    pub seconds: f64,
    /// ngspice seconds and floor seconds of the tables whose floor was timed
    pub floored: Option<(f64, f64)>,
    pub reruns: usize,
    pub late_retries: usize,
    /// Peak of the largest deck
    pub peak_kb: u64,
}

impl CornerSummary {
    pub fn ratio(&self) -> Option<f64> {
        self.floored.filter(|(_, floor)| *floor > 0.0).map(|(seconds, floor)| seconds / floor)
    }
}

/// One summary for each library and corner, in the order of their first rows
pub fn corner_summaries(rows: &[TableRow]) -> Vec<CornerSummary> {
    let mut summaries: Vec<CornerSummary> = Vec::new();
    for row in rows {
        let at = match summaries.iter().position(|summary| summary.library == row.library && summary.corner == row.corner) {
            Some(at) => at,
            None => {
                summaries.push(CornerSummary {
                    library: row.library,
                    corner: row.corner.clone(),
                    tables: 0,
                    points: 0,
                    seconds: 0.0,
                    floored: None,
                    reruns: 0,
                    late_retries: 0,
                    peak_kb: 0,
                });
                summaries.len() - 1
            }
        };
        let summary = &mut summaries[at];
        summary.tables += 1;
        summary.points += row.points;
        summary.seconds += row.seconds;
        if let Some(floor) = row.floor_seconds {
            let (seconds, floors) = summary.floored.unwrap_or((0.0, 0.0));
            summary.floored = Some((seconds + row.seconds, floors + floor));
        }
        summary.reruns += row.reruns;
        summary.late_retries += row.late_retries;
        summary.peak_kb = summary.peak_kb.max(row.peak_kb);
    }
    summaries
}

/// The table of figures by library and corner. The ratio to the floor is left out when the run
/// did not time it.
fn corner_table(rows: &[TableRow], floor: bool) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "| library | corner | tables | points | ngspice s | s per point | ratio to floor | re-runs | late retries | largest deck peak MB |"
    );
    let _ = writeln!(text, "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|");
    for summary in corner_summaries(rows) {
        let per_point = if summary.points > 0 { format!("{:.3}", summary.seconds / summary.points as f64) } else { "-".to_string() };
        let ratio = match summary.ratio() {
            Some(ratio) if floor => format!("{ratio:.2}"),
            _ => "-".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.0} | {per_point} | {ratio} | {} | {} | {:.0} |",
            summary.library,
            summary.corner,
            summary.tables,
            summary.points,
            summary.seconds,
            summary.reruns,
            summary.late_retries,
            summary.peak_kb as f64 / 1024.0
        );
    }
    text
}

/// A short Markdown report of one run: a row for each pin pair, the same figures by library and
/// corner, and the falling entries section given.
pub fn markdown(run: &str, code: &str, outcome: &Outcome, floor: bool, wall_seconds: f64, falls: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Characterisation run {run}\n");
    let _ = writeln!(
        text,
        "Written by `pinor characterize` for run `{run}` from {code} with {} workers. Times are ngspice wall seconds on one core, model loads included: a deck holds one cell's points for one round, and a pin pair takes its transients' own seconds and an equal share a point of the rest of each deck.",
        outcome.workers
    );
    let _ = writeln!(
        text,
        "The worst unseen point of a pin pair is the one whose interpolation error is the largest share of its bound (5 % or 2 ps, whichever is larger), over every side state and the largest-of-states table."
    );
    if !floor {
        let _ = writeln!(text, "The floor was not timed in this run, so the ratio to the floor is not given.");
    } else {
        let _ = writeln!(
            text,
            "The floor of a pin pair is the ngspice time of its final grid points alone, each replayed once at the settings of its last run in one deck a cell, less that deck's model load (timed by a deck of the cell without points), with one model load a worker shared over all points."
        );
    }
    let points: usize = outcome.rows.iter().map(|row| row.points).sum();
    let seconds: f64 = outcome.rows.iter().map(|row| row.seconds).sum();
    let reruns: usize = outcome.rows.iter().map(|row| row.reruns).sum();
    let late: usize = outcome.rows.iter().map(|row| row.late_retries).sum();
    let peak_kb = outcome.rows.iter().map(|row| row.peak_kb).max().unwrap_or(0);
    let _ = writeln!(
        text,
        "\nIn all, {points} points took {seconds:.0} ngspice seconds ({:.3} s a point) and the run took {wall_seconds:.0} s of wall time. {reruns} points ran again for too few maximum steps and {late} for a short window. The largest deck peaked at {:.0} MB.",
        seconds / points.max(1) as f64,
        peak_kb as f64 / 1024.0
    );
    if floor {
        let floored: Vec<&TableRow> = outcome.rows.iter().filter(|row| row.floor_seconds.is_some()).collect();
        let spent: f64 = floored.iter().map(|row| row.seconds).sum();
        let floor_seconds: f64 = floored.iter().filter_map(|row| row.floor_seconds).sum();
        if floor_seconds > 0.0 {
            let _ = writeln!(
                text,
                "The floor of the {} written tables is {floor_seconds:.0} s, so they took {:.2} times their floor.",
                floored.len(),
                spent / floor_seconds
            );
        }
    }
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "| library | corner | cell | arc | states | grid | worst unseen share of bound | worst unseen (%) | worst unseen (ps) | points | s per point | ratio to floor | peak MB | re-runs | late retries | outcome |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for row in &outcome.rows {
        let (share, percent, picoseconds) = unseen_text(row);
        let per_point = if row.points > 0 { format!("{:.3}", row.seconds / row.points as f64) } else { "-".to_string() };
        let ratio = match row.floor_seconds {
            Some(floor) if floor > 0.0 => format!("{:.2}", row.seconds / floor),
            _ => "-".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {}x{} | {} | {} | {} | {} | {} | {} | {:.0} | {} | {} | {} |",
            row.library,
            row.corner,
            row.cell,
            row.arc,
            row.states,
            row.slews,
            row.loads,
            share,
            percent,
            picoseconds,
            row.points,
            per_point,
            ratio,
            row.peak_kb as f64 / 1024.0,
            row.reruns,
            row.late_retries,
            row.outcome
        );
    }
    let _ = writeln!(text, "\n## By library and corner\n");
    if floor {
        let _ = writeln!(text, "The ratio to the floor of a library and corner takes the tables whose floor was timed.\n");
    }
    text.push_str(&corner_table(&outcome.rows, floor));
    text.push_str(falls);
    if !outcome.failures.is_empty() {
        let _ = writeln!(text, "\n## Failed tables\n");
        let _ = writeln!(text, "Because these tables failed, the run wrote no library.\n");
        for line in &outcome.failures {
            let _ = writeln!(text, "- {line}");
        }
    }
    if !outcome.partial.is_empty() {
        let _ = writeln!(text, "\n## Cells characterised in part\n");
        for line in &outcome.partial {
            let _ = writeln!(text, "- {line}");
        }
    }
    let omitted: Vec<&String> = outcome.libraries.iter().flat_map(|(_, _, _, omitted)| omitted).collect();
    if !omitted.is_empty() {
        let _ = writeln!(text, "\n## Cells left out\n");
        for line in omitted {
            let _ = writeln!(text, "- {line}");
        }
    }
    if !outcome.log.is_empty() {
        let _ = writeln!(text, "\n## Retries\n");
        for line in &outcome.log {
            let _ = writeln!(text, "- {line}");
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(library: Library, corner: &str, figures: (usize, f64, u64, usize, usize), floor_seconds: Option<f64>) -> TableRow {
        let (points, seconds, peak_kb, reruns, late_retries) = figures;
        TableRow {
            library,
            corner: corner.to_string(),
            cell: "sky130_fd_sc_hd__nand2_1".to_string(),
            arc: "A->Y".to_string(),
            states: 1,
            slews: 12,
            loads: 7,
            points,
            rounds: 3,
            seconds,
            peak_kb,
            late_retries,
            reruns,
            unseen: None,
            outcome: "written".to_string(),
            floor_seconds,
        }
    }

    #[test]
    fn corner_summary_sums_its_own_tables_and_takes_the_largest_peak_in_both_orders() {
        let rows = vec![
            row(Library::Hd, "tt", (100, 20.0, 80 * 1024, 2, 1), Some(10.0)),
            row(Library::Hd, "ss", (300, 90.0, 95 * 1024, 5, 0), Some(30.0)),
            row(Library::Hd, "tt", (50, 7.0, 91 * 1024, 1, 4), None),
            row(Library::Hd, "ss", (40, 6.0, 70 * 1024, 0, 3), Some(2.0)),
        ];
        let mut reversed = rows.clone();
        reversed.reverse();
        for (order, rows) in [("given", rows), ("reversed", reversed)] {
            let summaries = corner_summaries(&rows);
            println!("rows in {order} order: {summaries:?}");
            assert_eq!(summaries.len(), 2);
            let tt = summaries.iter().find(|summary| summary.corner == "tt").unwrap();
            let ss = summaries.iter().find(|summary| summary.corner == "ss").unwrap();
            assert_eq!((tt.tables, tt.points, tt.reruns, tt.late_retries, tt.peak_kb), (2, 150, 3, 5, 91 * 1024));
            assert_eq!((ss.tables, ss.points, ss.reruns, ss.late_retries, ss.peak_kb), (2, 340, 5, 3, 95 * 1024));
            assert!((tt.seconds - 27.0).abs() < 1e-12 && (ss.seconds - 96.0).abs() < 1e-12);

            // Take the ratio over the tables whose floor was timed
            assert!((tt.ratio().unwrap() - 2.0).abs() < 1e-12);
            assert!((ss.ratio().unwrap() - 96.0 / 32.0).abs() < 1e-12);
        }
    }

    #[test]
    fn report_sets_the_corner_table_and_the_falls_section_before_the_failures() {
        let outcome = Outcome {
            libraries: Vec::new(),
            rows: vec![row(Library::Hd, "tt", (100, 20.0, 80 * 1024, 2, 1), Some(10.0))],
            log: Vec::new(),
            workers: 2,
            failures: vec!["hd tt sky130_fd_sc_hd__nand2_1 B->Y: failed: printed nothing".to_string()],
            partial: Vec::new(),
        };
        let text = markdown("report-test", "a tree outside git", &outcome, true, 30.0, "\n## Falling entries\n\nSection text.\n");
        println!("{text}");
        let at = |heading: &str| text.find(heading).unwrap_or_else(|| panic!("no {heading}"));
        assert!(at("| library | corner | cell |") < at("## By library and corner"));
        assert!(at("## By library and corner") < at("## Falling entries"));
        assert!(at("## Falling entries") < at("## Failed tables"));
        assert!(text.contains("| hd | tt | 1 | 100 | 20 | 0.200 | 2.00 | 2 | 1 | 80 |"), "{text}");
    }

    #[test]
    fn pin_pair_left_out_before_any_point_gives_no_seconds_a_point() {
        let mut refused = row(Library::Hdll, "tt", (0, 0.0, 0, 0, 0), None);
        refused.outcome = "left out: the kit's netlist does not simulate with this run's models".to_string();
        let outcome = Outcome {
            libraries: Vec::new(),
            rows: vec![refused, row(Library::Hd, "tt", (100, 20.0, 80 * 1024, 2, 1), None)],
            log: Vec::new(),
            workers: 2,
            failures: Vec::new(),
            partial: Vec::new(),
        };
        let text = markdown("report-test", "a tree outside git", &outcome, false, 30.0, "");
        let lines: Vec<&str> = text.lines().filter(|line| line.starts_with("| hd") && line.contains("x")).collect();
        println!("{}", lines.join("\n"));
        assert!(!text.contains("NaN"), "{text}");
        assert!(lines.iter().any(|line| line.contains("| 0 | - | - | 0 |")), "{text}");
        assert!(lines.iter().any(|line| line.contains("| 100 | 0.200 | - | 80 |")), "{text}");
    }

    #[test]
    fn corner_summary_keeps_libraries_apart_and_gives_no_ratio_without_a_floor() {
        let rows = vec![
            row(Library::Hd, "tt", (100, 20.0, 80 * 1024, 2, 1), None),
            row(Library::Hdll, "tt", (60, 12.0, 85 * 1024, 0, 0), None),
        ];
        let summaries = corner_summaries(&rows);
        println!("hd and hdll at tt: {summaries:?}");
        assert_eq!(summaries.iter().map(|summary| (summary.library, summary.points)).collect::<Vec<_>>(), [(Library::Hd, 100), (Library::Hdll, 60)]);
        assert!(summaries.iter().all(|summary| summary.ratio().is_none()));

        let text = corner_table(&rows, false);
        println!("{text}");
        assert!(text.contains("| hd | tt | 1 | 100 | 20 | 0.200 | - | 2 | 1 | 80 |"), "{text}");
        assert!(text.contains("| hdll | tt | 1 | 60 | 12 | 0.200 | - | 0 | 0 | 85 |"), "{text}");

        // A floor of zero seconds gives no ratio either
        let zero = vec![row(Library::Hd, "ff", (10, 1.0, 1024, 0, 0), Some(0.0))];
        assert_eq!(corner_summaries(&zero)[0].ratio(), None);
        assert!(corner_table(&zero, true).contains("| hd | ff | 1 | 10 | 1 | 0.100 | - | 0 | 0 | 1 |"));
    }
}

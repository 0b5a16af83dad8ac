// Run reports

use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use crate::characterize::{Outcome, TableRow};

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

/// A short Markdown report of one run: a row for each pin pair.
pub fn markdown(run: &str, code: &str, outcome: &Outcome, floor: bool, wall_seconds: f64) -> String {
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
        let per_point = if row.points > 0 { row.seconds / row.points as f64 } else { f64::NAN };
        let ratio = match row.floor_seconds {
            Some(floor) if floor > 0.0 => format!("{:.2}", row.seconds / floor),
            _ => "-".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {}x{} | {} | {} | {} | {} | {:.3} | {} | {:.0} | {} | {} | {} |",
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

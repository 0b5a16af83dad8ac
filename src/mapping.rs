// Mapping check with Yosys and OpenSTA

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::liberty::function;
use crate::liberty::reader;
use crate::liberty::{Cell, LibraryOut};
use crate::{Error, Result};

/// Files that Yosys leaves in the work folder
pub const MAPPED_VERILOG: &str = "mapped.v";
pub const MAPPED_JSON: &str = "mapped.json";
pub const STAT: &str = "stat.txt";

const YOSYS_SCRIPT: &str = "map.ys";
const YOSYS_LOG: &str = "yosys.log";
const STA_SCRIPT: &str = "sta.tcl";
const STA_LOG: &str = "sta.log";

/// Lines that the OpenSTA script prints before each of its two reports
const WORST_MARK: &str = "Pinor report: worst path";
const CLOCKED_MARK: &str = "Pinor report: clocked path";

/// The clock and stimulus under which OpenSTA times the mapped netlist. Every input but the
/// clock arrives at the clock's rising edge, and every output is required at the next one. A
/// design without registers has no clock port and is timed against a virtual clock.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraints {
    pub clock: Option<String>,
    pub period_ns: f64,
    pub input_transition_ns: f64,
    pub output_load_pf: f64,
}

impl Constraints {
    fn check(&self) -> Result<()> {
        if let Some(clock) = &self.clock {
            check_name(clock, "clock port")?;
        }
        if !self.period_ns.is_finite() || self.period_ns <= 0.0 {
            return Err(Error::new(format!("clock period {} ns is not a positive number", self.period_ns)));
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellCount {
    pub cell: String,
    pub instances: usize,
    pub area: f64,
}

/// Area that `stat -liberty` printed, with the value of one unit in its last printed digit
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StatArea {
    pub area: f64,
    pub decimals: usize,
}

impl StatArea {
    pub fn resolution(&self) -> f64 {
        10f64.powi(-(self.decimals as i32))
    }
}

/// One path of `report_checks`. A path that leaves a cell starts at that cell's pin, named
/// INSTANCE/PIN, and `start_cell` names the cell; a path from an input port has none.
#[derive(Clone, Debug, PartialEq)]
pub struct TimedPath {
    pub start: String,
    pub start_cell: Option<String>,
    pub end: String,
    pub arrival_ns: f64,
    pub slack_ns: f64,
}

impl TimedPath {
    fn start_text(&self) -> String {
        match &self.start_cell {
            Some(cell) => format!("{} ({cell})", self.start),
            None => self.start.clone(),
        }
    }
}

/// The path of least slack, and the path of least slack among those that start at a
/// flip-flop's clock pin, which a design timed against a virtual clock has none of
#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub worst: TimedPath,
    pub clocked: Option<TimedPath>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MapReport {
    pub library: String,
    pub top: String,
    pub inverters: Vec<String>,
    pub counts: Vec<CellCount>,
    pub stat_area: StatArea,
    pub library_area: f64,
    pub constraints: Constraints,
    pub timing: Timing,
}

impl MapReport {
    pub fn instances(&self) -> usize {
        self.counts.iter().map(|count| count.instances).sum()
    }

    pub fn markdown(&self, library_name: &str) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "# Mapping of {} onto {library_name}\n", self.top);
        let clock = match &self.constraints.clock {
            Some(port) => format!("a clock of {} ns on port `{port}`", self.constraints.period_ns),
            None => format!("a virtual clock of {} ns", self.constraints.period_ns),
        };
        let _ = writeln!(
            text,
            "Yosys and ABC mapped `{}` onto {} instances of {} cells of library `{}`, whose inverter is {}. \
             OpenSTA timed the mapped netlist against {clock}. Every other input arrives at the \
             clock's rising edge with a transition of {} ns, and every output drives a load of {} pF and is required \
             at the next rising edge.\n",
            self.top,
            self.instances(),
            self.counts.len(),
            self.library,
            self.inverters.join(" and "),
            self.constraints.input_transition_ns,
            self.constraints.output_load_pf
        );

        // Cells
        let _ = writeln!(text, "| Cell | Instances | Area each (µm²) | Area (µm²) |");
        let _ = writeln!(text, "|---|---:|---:|---:|");
        for count in &self.counts {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.4} |",
                count.cell,
                count.instances,
                count.area,
                count.area * count.instances as f64
            );
        }
        let _ = writeln!(text, "| All | {} | | {:.4} |\n", self.instances(), self.library_area);

        // Results
        let _ = writeln!(text, "| Result | Value |");
        let _ = writeln!(text, "|---|---|");
        let _ =
            writeln!(text, "| Chip area from Yosys stat | {:.*} µm² |", self.stat_area.decimals, self.stat_area.area);
        let _ = writeln!(text, "| Sum of the library's cell areas | {:.4} µm² |", self.library_area);
        let paths = std::iter::once(("Worst", &self.timing.worst)).chain(self.timing.clocked.iter().map(|path| ("Clocked", path)));
        for (label, path) in paths {
            let _ = writeln!(text, "| {label} path start | {} |", path.start_text());
            let _ = writeln!(text, "| {label} path end | {} |", path.end);
            let _ = writeln!(text, "| {label} path data arrival | {:.4} ns |", path.arrival_ns);
            let _ = writeln!(text, "| {label} path slack | {:.4} ns |", path.slack_ns);
        }
        text
    }
}

/// Maps a design onto a library that pinor wrote and checks the result with Yosys and OpenSTA.
/// The work folder receives the scripts, the logs and the mapped netlist.
pub fn check(library: &Path, design: &Path, top: &str, work: &Path, constraints: &Constraints) -> Result<MapReport> {
    let library_path = existing(library, "library")?;
    let design_path = existing(design, "design")?;
    constraints.check()?;
    let written = read_library(&library_path)?;
    let found = inverters(&written, &library_path.display().to_string())?;
    within_grids(&written, constraints.input_transition_ns, constraints.output_load_pf)?;

    // Clear the outputs of an earlier run
    std::fs::create_dir_all(work)
        .map_err(|err| Error::new(format!("cannot make work folder {}: {err}", work.display())))?;
    for name in [MAPPED_VERILOG, MAPPED_JSON, STAT, YOSYS_SCRIPT, YOSYS_LOG, STA_SCRIPT, STA_LOG] {
        let path = work.join(name);
        if path.exists() {
            std::fs::remove_file(&path)
                .map_err(|err| Error::new(format!("cannot remove {}: {err}", path.display())))?;
        }
    }

    // Map with Yosys
    let script = yosys_script(&library_path, &design_path, top)?;
    write_file(&work.join(YOSYS_SCRIPT), &script)?;
    let output = run_tool("yosys", &["-q", "-l", YOSYS_LOG, "-s", YOSYS_SCRIPT], work)?;
    if !output.success {
        if let Some(refusal) = refused_registers(&output.text) {
            return Err(Error::new(format!(
                "library {} holds no flip-flop that Yosys's dfflibmap can use for {} (log in {})",
                library_path.display(),
                refusal,
                work.join(YOSYS_LOG).display()
            )));
        }
        return Err(Error::new(format!(
            "yosys failed on {} (log in {}):\n{}",
            design.display(),
            work.join(YOSYS_LOG).display(),
            last_lines(&output.text, 20)
        )));
    }

    judge_outputs(&library_path, written, found, work, top, constraints)
}

/// Checks what Yosys left in the work folder: the instances of the mapped JSON, the area of
/// `stat -liberty` and the paths that OpenSTA finds through the mapped Verilog.
pub fn check_outputs(library: &Path, work: &Path, top: &str, constraints: &Constraints) -> Result<MapReport> {
    let library_path = existing(library, "library")?;
    constraints.check()?;
    let written = read_library(&library_path)?;
    let found = inverters(&written, &library_path.display().to_string())?;
    within_grids(&written, constraints.input_transition_ns, constraints.output_load_pf)?;
    judge_outputs(&library_path, written, found, work, top, constraints)
}

fn judge_outputs(
    library_path: &Path,
    written: LibraryOut,
    inverters: Vec<String>,
    work: &Path,
    top: &str,
    constraints: &Constraints,
) -> Result<MapReport> {
    // Count the instances
    let counts = count_instances(&read_output(work, MAPPED_JSON)?, &written, top)?;
    let library_area: f64 = counts.iter().map(|count| count.area * count.instances as f64).sum();

    // Compare the areas
    let stat_area = stat_area(&read_output(work, STAT)?, top)?;
    compare_areas(stat_area, library_area)?;

    // Time the netlist
    let netlist = existing(&work.join(MAPPED_VERILOG), "mapped netlist")?;
    let timing = timing(library_path, &netlist, top, work, constraints)?;

    Ok(MapReport {
        library: written.name.clone(),
        top: top.to_string(),
        inverters,
        counts,
        stat_area,
        library_area,
        constraints: constraints.clone(),
        timing,
    })
}

/// Runs OpenSTA on a netlist under the constraints and returns the worst path and the worst path
/// from a flip-flop's clock pin. Any warning or error that OpenSTA prints fails, and so does a
/// clocked path that does not start at the clock pin of a flip-flop of the library.
pub fn timing(library: &Path, netlist: &Path, top: &str, work: &Path, constraints: &Constraints) -> Result<Timing> {
    let library_path = existing(library, "library")?;
    let netlist_path = existing(netlist, "netlist")?;
    constraints.check()?;
    let script = sta_script(&library_path, &netlist_path, top, constraints)?;
    std::fs::create_dir_all(work)
        .map_err(|err| Error::new(format!("cannot make work folder {}: {err}", work.display())))?;
    write_file(&work.join(STA_SCRIPT), &script)?;

    let output = run_tool("sta", &["-no_init", "-no_splash", "-exit", STA_SCRIPT], work)?;
    write_file(&work.join(STA_LOG), &output.text)?;
    if !output.success {
        return Err(Error::new(format!("OpenSTA failed on {}:\n{}", netlist.display(), last_lines(&output.text, 20))));
    }
    let timing = read_timing(&output.text, constraints.clock.is_some())?;
    if let Some(clocked) = &timing.clocked {
        clock_pin_start(&read_library(&library_path)?, clocked)?;
    }
    Ok(timing)
}

/// Names of the library's inverters: cells of one input and one output whose function is the
/// negation of that input. Fails, naming the library, when there is none.
pub fn inverters(library: &LibraryOut, library_name: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for cell in &library.cells {
        if is_inverter(cell)? {
            names.push(cell.name.clone());
        }
    }
    if names.is_empty() {
        return Err(Error::new(format!(
            "library {library_name} holds no inverter (a cell of one input whose output is its negation), \
             and Yosys and ABC cannot map logic without one"
        )));
    }
    Ok(names)
}

fn is_inverter(cell: &Cell) -> Result<bool> {
    let inputs: Vec<_> = cell.pins.iter().filter(|pin| pin.direction == "input").collect();
    let outputs: Vec<_> = cell.pins.iter().filter(|pin| pin.direction == "output").collect();
    if inputs.len() != 1 || outputs.len() != 1 || cell.pins.len() != 2 || outputs[0].three_state.is_some() {
        return Ok(false);
    }
    let Some(text) = &outputs[0].function else {
        return Ok(false);
    };
    let expr = function::parse(text)
        .map_err(|err| Error::new(format!("cell {} pin {}: {}", cell.name, outputs[0].name, err.message)))?;
    let input = inputs[0].name.as_str();
    if expr.variables().iter().any(|name| name != input) {
        return Ok(false);
    }
    let low = expr.eval(&|_| false);
    let high = expr.eval(&|_| true);
    Ok(low && !high)
}

/// Fails when the input transition or the output load lies outside the index of any table in
/// the library, since OpenSTA would then extrapolate.
pub fn within_grids(library: &LibraryOut, input_transition_ns: f64, output_load_pf: f64) -> Result<()> {
    let mut transitions = (f64::NEG_INFINITY, f64::INFINITY);
    let mut loads = (f64::NEG_INFINITY, f64::INFINITY);
    let mut tables = 0;
    for cell in &library.cells {
        for pin in &cell.pins {
            for arc in &pin.timings {
                for (_, table) in arc.tables() {
                    let (Some(first_transition), Some(last_transition)) = (table.index_1.first(), table.index_1.last())
                    else {
                        continue;
                    };
                    let (Some(first_load), Some(last_load)) = (table.index_2.first(), table.index_2.last()) else {
                        continue;
                    };
                    transitions = (transitions.0.max(*first_transition), transitions.1.min(*last_transition));
                    loads = (loads.0.max(*first_load), loads.1.min(*last_load));
                    tables += 1;
                }
            }
        }
    }
    if tables == 0 {
        return Err(Error::new(format!("library {} holds no timing table", library.name)));
    }

    let inside = |value: f64, range: (f64, f64)| value.is_finite() && value >= range.0 && value <= range.1;
    if !inside(input_transition_ns, transitions) {
        return Err(Error::new(format!(
            "input transition {input_transition_ns} ns lies outside {} to {} ns, the span that every table of {} covers",
            transitions.0, transitions.1, library.name
        )));
    }
    if !inside(output_load_pf, loads) {
        return Err(Error::new(format!(
            "output load {output_load_pf} pF lies outside {} to {} pF, the span that every table of {} covers",
            loads.0, loads.1, library.name
        )));
    }
    Ok(())
}

/// Counts the cell instances of the top module in Yosys JSON. Every instance must be of a
/// cell of the library.
pub fn count_instances(json: &str, library: &LibraryOut, top: &str) -> Result<Vec<CellCount>> {
    let document: serde_json::Value =
        serde_json::from_str(json).map_err(|err| Error::new(format!("mapped JSON cannot be read: {err}")))?;
    let modules = document["modules"]
        .as_object()
        .ok_or_else(|| Error::new("mapped JSON has no modules object".to_string()))?;
    if let Some(other) = modules.keys().find(|name| *name != top) {
        return Err(Error::new(format!("mapped JSON holds module {other} besides the top module {top}")));
    }
    let module = modules.get(top).ok_or_else(|| Error::new(format!("mapped JSON has no module {top}")))?;
    let cells = module["cells"]
        .as_object()
        .ok_or_else(|| Error::new(format!("module {top} of the mapped JSON has no cells object")))?;

    // Sort the instances by type
    let mut counts: BTreeMap<&str, usize> = BTreeMap::new();
    let mut foreign = Vec::new();
    for (instance, value) in cells {
        let kind = value["type"]
            .as_str()
            .ok_or_else(|| Error::new(format!("instance {instance} of the mapped JSON has no type")))?;
        if kind.starts_with('$') {
            foreign.push(format!("{instance} is generic cell {kind}"));
        } else if !library.cells.iter().any(|cell| cell.name == kind) {
            foreign.push(format!("{instance} is {kind}, which is not a cell of {}", library.name));
        } else {
            *counts.entry(kind).or_default() += 1;
        }
    }
    if !foreign.is_empty() {
        let shown = foreign.len().min(10);
        let mut message = format!(
            "{} of {} instances of {top} are not cells of library {}: {}",
            foreign.len(),
            cells.len(),
            library.name,
            foreign[..shown].join("; ")
        );
        if foreign.len() > shown {
            let _ = write!(message, "; and {} more", foreign.len() - shown);
        }
        return Err(Error::new(message));
    }
    if counts.is_empty() {
        return Err(Error::new(format!("module {top} of the mapped JSON holds no cell instance")));
    }

    Ok(counts
        .into_iter()
        .map(|(name, instances)| {
            let area = library.cells.iter().find(|cell| cell.name == name).map_or(0.0, |cell| cell.area);
            CellCount { cell: name.to_string(), instances, area }
        })
        .collect())
}

/// Reads the chip area of the top module from the output of `stat -liberty`
pub fn stat_area(text: &str, top: &str) -> Result<StatArea> {
    let mut found = Vec::new();
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix("Chip area for module ") else {
            continue;
        };
        let Some((quoted, number)) = rest.rsplit_once(':') else {
            return Err(Error::new(format!("cannot read the chip area line '{}'", line.trim())));
        };
        let module = quoted.trim().trim_matches('\'');
        let module = module.strip_prefix('\\').unwrap_or(module);
        if module != top {
            continue;
        }
        let number = number.trim();
        let area: f64 = number
            .parse()
            .ok()
            .filter(|area: &f64| area.is_finite() && *area > 0.0)
            .ok_or_else(|| Error::new(format!("chip area '{number}' of {top} is not a positive number")))?;
        let decimals = number.split_once('.').map_or(0, |(_, fraction)| fraction.len());
        found.push(StatArea { area, decimals });
    }
    match found.as_slice() {
        [one] => Ok(*one),
        [] => Err(Error::new(format!("Yosys stat printed no chip area for module {top}"))),
        _ => Err(Error::new(format!("Yosys stat printed {} chip areas for module {top}", found.len()))),
    }
}

/// Fails unless the printed chip area and the sum of the library's cell areas differ by at
/// most one unit in the last printed digit. Rounding accounts for half a unit, and the other
/// half covers the floating-point sums on both sides.
pub fn compare_areas(stat: StatArea, library_area: f64) -> Result<()> {
    let difference = (stat.area - library_area).abs();
    if !library_area.is_finite() || difference > stat.resolution() {
        return Err(Error::new(format!(
            "Yosys stat gives a chip area of {:.*} but the library's cell areas sum to {library_area}, \
             {difference:e} apart where {:e} is allowed",
            stat.decimals,
            stat.area,
            stat.resolution()
        )));
    }
    Ok(())
}

/// Reads the two reports of the OpenSTA log: the worst path, and, for a design with a clock, the
/// worst path from a register's clock pin. Each report may hold one path for each path group, and
/// the path of least slack is kept. A warning or error anywhere in the log fails.
pub fn read_timing(log: &str, clocked: bool) -> Result<Timing> {
    let complaints: Vec<&str> = log.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect();
    if !complaints.is_empty() {
        return Err(Error::new(format!("OpenSTA complained:\n{}", complaints.join("\n"))));
    }

    // Split the log at the marks
    let lines: Vec<&str> = log.lines().collect();
    let mark = |text: &str| -> Result<usize> {
        let found: Vec<usize> = (0..lines.len()).filter(|&index| lines[index].trim() == text).collect();
        match found.as_slice() {
            [one] => Ok(*one),
            _ => Err(Error::new(format!("OpenSTA's log holds {} lines '{text}' where one was expected", found.len()))),
        }
    };
    let worst_at = mark(WORST_MARK)?;
    if !clocked {
        if lines.iter().any(|line| line.trim() == CLOCKED_MARK) {
            return Err(Error::new("OpenSTA's log gives a clocked path for a design timed against a virtual clock".to_string()));
        }
        return Ok(Timing { worst: least_slack(&lines[worst_at + 1..], "worst")?, clocked: None });
    }
    let clocked_at = mark(CLOCKED_MARK)?;
    if clocked_at < worst_at {
        return Err(Error::new("OpenSTA's log gives the clocked path before the worst path".to_string()));
    }

    // Keep the least slack of each report
    let worst = least_slack(&lines[worst_at + 1..clocked_at], "worst")?;
    let clocked = least_slack(&lines[clocked_at + 1..], "clocked")?;
    if clocked.start_cell.is_none() {
        return Err(Error::new(format!(
            "OpenSTA's clocked path starts at {}, which is not a pin of a register",
            clocked.start
        )));
    }
    Ok(Timing { worst, clocked: Some(clocked) })
}

fn least_slack(lines: &[&str], what: &str) -> Result<TimedPath> {
    let starts: Vec<usize> =
        (0..lines.len()).filter(|&index| lines[index].trim_start().starts_with("Startpoint:")).collect();
    if starts.is_empty() {
        let found = lines.iter().find(|line| line.contains("No paths")).map_or("no path report", |line| line.trim());
        return Err(Error::new(format!("OpenSTA reported no {what} path ({found})")));
    }

    // Read each path from its start point to the next
    let mut paths = Vec::new();
    for (number, &first) in starts.iter().enumerate() {
        let last = starts.get(number + 1).copied().unwrap_or(lines.len());
        paths.push(timed_path(&lines[first..last], what)?);
    }
    Ok(paths.into_iter().min_by(|one, other| one.slack_ns.total_cmp(&other.slack_ns)).expect("one path at least"))
}

fn timed_path(lines: &[&str], what: &str) -> Result<TimedPath> {
    // Find the path's ends
    let point = |label: &str, name: &str| -> Result<String> {
        let found: Vec<String> = lines
            .iter()
            .filter_map(|line| line.trim().strip_prefix(label))
            .map(|rest| rest.trim())
            .map(|rest| if rest.starts_with('(') { "" } else { rest.split(" (").next().unwrap_or_default().trim() })
            .map(str::to_string)
            .collect();
        match found.as_slice() {
            [one] if !one.is_empty() => Ok(one.clone()),
            [_] => Err(Error::new(format!("OpenSTA's {what} path has an unnamed {name}"))),
            _ => Err(Error::new(format!("OpenSTA's {what} path has {} {name}s where one was expected", found.len()))),
        }
    };
    let start_point = point("Startpoint:", "start point")?;
    let end = point("Endpoint:", "end point")?;

    // Find the start's pin. A path from a register lists the register's clock pin, then its output.
    let pins: Vec<(String, Option<String>)> = lines.iter().filter_map(|line| path_pin(line)).collect();
    let of_start = |pin: &str| pin.strip_prefix(start_point.as_str()).is_some_and(|rest| rest.starts_with('/'));
    let (start, start_cell) = match pins.as_slice() {
        [(pin, None), ..] if *pin == start_point => (pin.clone(), None),
        [(pin, Some(cell)), (output, Some(same)), ..] if of_start(pin) && of_start(output) && cell == same => {
            (pin.clone(), Some(cell.clone()))
        }
        _ => {
            return Err(Error::new(format!(
                "OpenSTA's {what} path does not begin with the pins of its start point {start_point}"
            )));
        }
    };

    // Read the arrival and the slack
    let arrival = lines
        .iter()
        .filter_map(|line| line.trim().strip_suffix("data arrival time"))
        .map(str::trim)
        .find(|number| !number.starts_with('-'))
        .ok_or_else(|| Error::new(format!("OpenSTA's {what} path has no data arrival time")))?;
    let arrival_ns = number(arrival, what, "data arrival time")?;
    let slacks: Vec<&str> =
        lines.iter().filter_map(|line| line.split_once("slack (")).map(|(number, _)| number.trim()).collect();
    let [slack] = slacks.as_slice() else {
        return Err(Error::new(format!(
            "OpenSTA's {what} path has {} slack lines where one was expected",
            slacks.len()
        )));
    };
    let slack_ns = number(slack, what, "slack")?;

    Ok(TimedPath { start, start_cell, end, arrival_ns, slack_ns })
}

/// Reads the pin and the cell of one line of a path, such as `^ _137_/CLK (cell)`. A port's
/// line names `(in)` or `(out)` in place of a cell.
fn path_pin(line: &str) -> Option<(String, Option<String>)> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let edge = words.iter().position(|word| *word == "^" || *word == "v")?;
    let pin = words.get(edge + 1)?;
    let owner = words.get(edge + 2)?.strip_prefix('(')?.strip_suffix(')')?;
    let cell = (owner != "in" && owner != "out").then(|| owner.to_string());
    Some((pin.to_string(), cell))
}

fn number(text: &str, what: &str, name: &str) -> Result<f64> {
    text.parse()
        .ok()
        .filter(|value: &f64| value.is_finite())
        .ok_or_else(|| Error::new(format!("OpenSTA's {what} path has a {name} of '{text}', which is not a number")))
}

/// Fails unless a path starts at the clock pin of a flip-flop of the library
pub fn clock_pin_start(library: &LibraryOut, path: &TimedPath) -> Result<()> {
    let Some(cell_name) = &path.start_cell else {
        return Err(Error::new(format!("path from {} does not start at a pin of a cell", path.start)));
    };
    let cell = library.cells.iter().find(|cell| cell.name == *cell_name).ok_or_else(|| {
        Error::new(format!("path from {} starts at cell {cell_name}, which is not in {}", path.start, library.name))
    })?;
    let pin_name = path.start.rsplit_once('/').map_or("", |(_, pin)| pin);
    let pin = cell
        .pins
        .iter()
        .find(|pin| pin.name == pin_name)
        .ok_or_else(|| Error::new(format!("path from {} starts at no pin of {cell_name}", path.start)))?;
    if cell.ff.is_none() || !pin.clock {
        return Err(Error::new(format!(
            "path from {} starts at pin {pin_name} of {cell_name}, which is not the clock of a flip-flop",
            path.start
        )));
    }
    Ok(())
}

/// Reads Yosys's refusal to map registers: dfflibmap names each register type that no cell of
/// the library can implement, such as `$_DFF_PN0_` for a flip-flop with an active-low clear.
fn refused_registers(output: &str) -> Option<String> {
    let mut kinds = BTreeMap::new();
    for line in output.lines().filter(|line| line.contains("cannot be legalized")) {
        for piece in line.split("(type ").skip(1) {
            let Some((kind, rest)) = piece.split_once(')') else {
                continue;
            };
            let reason = rest.split_once("cannot be legalized:").map_or("", |(_, reason)| reason);
            let reason = reason.split("ERROR:").next().unwrap_or_default().trim();
            kinds.entry(kind.trim().to_string()).or_insert_with(|| reason.to_string());
        }
    }
    if kinds.is_empty() {
        return None;
    }
    let named: Vec<String> = kinds
        .iter()
        .map(|(kind, reason)| if reason.is_empty() { kind.clone() } else { format!("{kind} ({reason})") })
        .collect();
    Some(format!("the design's registers of type {}", named.join(", ")))
}

fn yosys_script(library: &Path, design: &Path, top: &str) -> Result<String> {
    check_name(top, "top module")?;
    let library = quoted_for_yosys(library)?;
    let design = quoted_for_yosys(design)?;
    // Drop the scope cells that flattening leaves for each submodule, as they hold no logic
    Ok(format!(
        "read_verilog {design}\n\
         synth -top {top} -flatten\n\
         delete t:$scopeinfo\n\
         dfflibmap -liberty {library}\n\
         abc -liberty {library}\n\
         opt_clean\n\
         tee -o {STAT} stat -liberty {library}\n\
         write_verilog -noattr -noexpr {MAPPED_VERILOG}\n\
         write_json {MAPPED_JSON}\n"
    ))
}

fn sta_script(library: &Path, netlist: &Path, top: &str, constraints: &Constraints) -> Result<String> {
    check_name(top, "top module")?;
    let library = braced_for_tcl(library)?;
    let netlist = braced_for_tcl(netlist)?;
    let Constraints { clock, period_ns, input_transition_ns, output_load_pf } = constraints;
    let (clock_lines, clocked_lines) = match clock {
        Some(clock) => (
            format!(
                "create_clock -name {clock} -period {period_ns} [get_ports {clock}]\n\
                 set_input_delay 0 -clock {clock} [all_inputs -no_clocks]\n\
                 set_output_delay 0 -clock {clock} [all_outputs]\n"
            ),
            format!(
                "puts \"{CLOCKED_MARK}\"\n\
                 report_checks -path_delay max -from [all_registers -clock_pins] -digits 4 -fields {{slew cap}}\n"
            ),
        ),
        None => (
            format!(
                "create_clock -name virtual_clock -period {period_ns}\n\
                 set_input_delay 0 -clock virtual_clock [all_inputs]\n\
                 set_output_delay 0 -clock virtual_clock [all_outputs]\n"
            ),
            String::new(),
        ),
    };
    Ok(format!(
        "read_liberty {library}\n\
         read_verilog {netlist}\n\
         link_design {top}\n\
         {clock_lines}\
         set_input_transition {input_transition_ns} [all_inputs]\n\
         set_load {output_load_pf} [all_outputs]\n\
         check_setup -verbose\n\
         puts \"{WORST_MARK}\"\n\
         report_checks -path_delay max -digits 4 -fields {{slew cap}}\n\
         {clocked_lines}"
    ))
}

fn check_name(name: &str, what: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(Error::new(format!("{what} name '{name}' is not a plain Verilog name")));
    }
    Ok(())
}

fn quoted_for_yosys(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    if text.contains('"') || text.contains('\n') {
        return Err(Error::new(format!("path {text} cannot be quoted for Yosys")));
    }
    Ok(format!("\"{text}\""))
}

fn braced_for_tcl(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    if text.contains(['{', '}', '\\', '\n']) {
        return Err(Error::new(format!("path {text} cannot be braced for Tcl")));
    }
    Ok(format!("{{{text}}}"))
}

fn existing(path: &Path, what: &str) -> Result<PathBuf> {
    std::fs::canonicalize(path).map_err(|err| Error::new(format!("cannot find {what} {}: {err}", path.display())))
}

fn read_library(path: &Path) -> Result<LibraryOut> {
    let text = std::fs::read_to_string(path)
        .map_err(|err| Error::new(format!("cannot read library {}: {err}", path.display())))?;
    reader::read(&text, &path.display().to_string())
}

fn read_output(work: &Path, name: &str) -> Result<String> {
    let path = work.join(name);
    std::fs::read_to_string(&path).map_err(|err| Error::new(format!("Yosys left no {} ({err})", path.display())))
}

fn write_file(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).map_err(|err| Error::new(format!("cannot write {}: {err}", path.display())))
}

struct ToolOutput {
    success: bool,
    text: String,
}

/// Runs a tool in the work folder and joins its standard output and error
fn run_tool(program: &str, args: &[&str], work: &Path) -> Result<ToolOutput> {
    let output = Command::new(program).args(args).current_dir(work).output().map_err(|err| {
        if err.kind() == std::io::ErrorKind::NotFound {
            Error::new(format!("{program} is not on PATH; the mapping check needs it"))
        } else {
            Error::new(format!("cannot run {program}: {err}"))
        }
    })?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    Ok(ToolOutput { success: output.status.success(), text })
}

fn last_lines(text: &str, count: usize) -> String {
    let lines: Vec<&str> = text.lines().collect();
    lines[lines.len().saturating_sub(count)..].join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn library_text(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib").join(name).join("tt.lib");
        std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("cannot read {}: {err}", path.display()))
    }

    fn hd() -> LibraryOut {
        reader::read(&library_text("hd"), "lib/hd/tt.lib").unwrap()
    }

    fn cell_named<'a>(library: &'a LibraryOut, short: &str) -> &'a Cell {
        library
            .cells
            .iter()
            .find(|cell| cell.name.ends_with(&format!("__{short}")))
            .unwrap_or_else(|| panic!("no {short} in {}", library.name))
    }

    fn mapped_json(instances: &[(&str, &str)]) -> String {
        let cells: Vec<String> = instances
            .iter()
            .map(|(name, kind)| {
                format!(
                    "\"{name}\": {{ \"hide_name\": 1, \"type\": \"{kind}\", \"parameters\": {{}}, \
                     \"attributes\": {{ \"src\": \"a.v:3.1-4.2\" }}, \"connections\": {{ \"A\": [ 2 ], \"Y\": [ \"0\" ] }} }}"
                )
            })
            .collect();
        format!(
            "{{\n  \"creator\": \"Yosys \\\"test\\\"\",\n  \"modules\": {{\n    \"top\": {{\n      \"attributes\": {{}},\n      \
             \"ports\": {{ \"a\": {{ \"direction\": \"input\", \"bits\": [ 2 ] }} }},\n      \"cells\": {{\n{}\n      }},\n      \
             \"netnames\": {{}}\n    }}\n  }}\n}}\n",
            cells.join(",\n")
        )
    }

    fn stat_text(area: &str) -> String {
        format!(
            "\n5. Printing statistics.\n\n=== top ===\n\n       67  250.013 cells\n\n   Chip area for module '\\top': {area}\n     \
             of which used for sequential elements: 0.000000 (0.00%)\n"
        )
    }

    const INPUT_PATH: &str = "Startpoint: carry_in (input port clocked by clk)
Endpoint: carry_out (output port clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
                       0.0000    0.0000 ^ input external delay
   0.0061    0.1000    0.0000    0.0000 ^ carry_in (in)
   0.0040    0.0543    0.0855    0.0855 v _076_/Y (sky130_fd_sc_hd__inv_1)
             0.0884    0.0000    0.4761 v carry_out (out)
                                 0.4761   data arrival time

                                10.0000   data required time
                                -0.4761   data arrival time
-------------------------------------------------------------------------------
                                 9.5239   slack (MET)
";

    const CLOCKED_PATH: &str = "Startpoint: _137_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: result[3] (output port clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
             0.0000    0.0000    0.0000 ^ _137_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.0075    0.0600    0.4120    0.4120 v _137_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.0100    0.2500    0.7230    1.1350 ^ _136_/Y (sky130_fd_sc_hd__mux2i_1)
             0.2500    0.0000    1.1350 ^ result[3] (out)
                                 1.1350   data arrival time

                                10.0000   data required time
                                -1.1350   data arrival time
-------------------------------------------------------------------------------
                                 8.8650   slack (MET)
";

    fn sta_log(worst: &str, clocked: &str) -> String {
        format!("{WORST_MARK}\n{worst}\n\n{CLOCKED_MARK}\n{clocked}\n")
    }

    fn clocked_path() -> TimedPath {
        TimedPath {
            start: "_137_/CLK".to_string(),
            start_cell: Some("sky130_fd_sc_hd__dfrtp_1".to_string()),
            end: "result[3]".to_string(),
            arrival_ns: 1.1350,
            slack_ns: 8.8650,
        }
    }

    #[test]
    fn library_cells_count() {
        let library = hd();
        let inv = cell_named(&library, "inv_1").name.clone();
        let nand = cell_named(&library, "nand2_1").name.clone();
        println!("counting {inv} twice and {nand} once");
        let json = mapped_json(&[("_1_", &inv), ("_2_", &nand), ("_3_", &inv)]);
        let counts = count_instances(&json, &library, "top").unwrap();
        let found: Vec<(&str, usize)> = counts.iter().map(|count| (count.cell.as_str(), count.instances)).collect();
        assert_eq!(found, vec![(inv.as_str(), 2), (nand.as_str(), 1)]);
        assert_eq!(counts[0].area, cell_named(&library, "inv_1").area);
    }

    #[test]
    fn generic_cells_fail() {
        let library = hd();
        let inv = cell_named(&library, "inv_1").name.clone();
        for generic in ["$_AND_", "$and", "$mux", "$_DFF_P_", "$scopeinfo"] {
            println!("rejecting generic cell {generic}");
            let json = mapped_json(&[("_1_", &inv), ("$auto$7", generic)]);
            let err = count_instances(&json, &library, "top").unwrap_err().message;
            assert!(err.contains("$auto$7") && err.contains(generic), "{err}");
        }
    }

    #[test]
    fn foreign_cells_fail() {
        let library = hd();
        let inv = cell_named(&library, "inv_1").name.clone();
        for foreign in ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hdll__inv_1", "inv_1"] {
            println!("rejecting {foreign}, which is not in {}", library.name);
            let json = mapped_json(&[("_1_", &inv), ("_9_", foreign)]);
            let err = count_instances(&json, &library, "top").unwrap_err().message;
            assert!(err.contains("_9_") && err.contains(foreign) && err.contains("not a cell"), "{err}");
        }
    }

    #[test]
    fn garbled_or_empty_json_fails() {
        let library = hd();
        let inv = cell_named(&library, "inv_1").name.clone();
        let good = mapped_json(&[("_1_", &inv)]);
        let cases = [
            ("empty text", String::new()),
            ("cut short", good[..good.len() / 2].to_string()),
            ("no cells", mapped_json(&[])),
            ("another top", good.replace("\"top\"", "\"other\"")),
            ("an extra module", good.replacen("\"modules\": {", "\"modules\": { \"extra\": { \"cells\": {} },", 1)),
            ("instance without type", good.replace("\"type\"", "\"kind\"")),
            ("trailing text", format!("{good} x")),
        ];
        for (what, json) in cases {
            println!("rejecting mapped JSON with {what}");
            assert!(count_instances(&json, &library, "top").is_err(), "{what} passed");
        }
    }

    #[test]
    fn areas_agree_to_the_printed_digit() {
        let library_area = 250.0128;
        let stat = stat_area(&stat_text("250.012800"), "top").unwrap();
        assert_eq!(stat.decimals, 6);
        println!("comparing stat {} with the library sum {library_area}", stat.area);
        compare_areas(stat, library_area).unwrap();

        // Step just inside and just past one unit in both directions
        for (offset, passes) in [(0.9e-6, true), (-0.9e-6, true), (1.1e-6, false), (-1.1e-6, false)] {
            let shifted = library_area + offset;
            println!("comparing stat {} with a library sum of {shifted}, expecting pass {passes}", stat.area);
            assert_eq!(compare_areas(stat, shifted).is_ok(), passes, "offset {offset}");
        }

        // Follow the printed resolution
        let coarse = stat_area(&stat_text("250.01"), "top").unwrap();
        println!("comparing stat 250.01 with 250.0128 at two printed digits");
        compare_areas(coarse, library_area).unwrap();
        assert!(compare_areas(coarse, library_area + 0.011).is_err());
    }

    #[test]
    fn unparsable_stat_fails() {
        for (what, text) in [
            ("no chip area", "\n=== top ===\n   Area for cell type $_AND_ is unknown!\n".to_string()),
            ("an empty file", String::new()),
            ("a word for the area", stat_text("unknown")),
            ("a negative area", stat_text("-3.5")),
            ("a zero area", stat_text("0.000000")),
            ("another module", stat_text("250.012800").replace("'\\top'", "'\\other'")),
            ("two areas", format!("{}{}", stat_text("250.012800"), stat_text("250.012800"))),
        ] {
            println!("rejecting stat output with {what}");
            assert!(stat_area(&text, "top").is_err(), "{what} passed");
        }
    }

    #[test]
    fn opensta_paths_are_read() {
        println!("reading the worst and the clocked path of an OpenSTA log");
        let timing = read_timing(&sta_log(CLOCKED_PATH, CLOCKED_PATH), true).unwrap();
        assert_eq!(timing, Timing { worst: clocked_path(), clocked: Some(clocked_path()) });

        println!("reading a path from an input port");
        let timing = read_timing(&sta_log(INPUT_PATH, CLOCKED_PATH), true).unwrap();
        let from_port = TimedPath {
            start: "carry_in".to_string(),
            start_cell: None,
            end: "carry_out".to_string(),
            arrival_ns: 0.4761,
            slack_ns: 9.5239,
        };
        assert_eq!(timing.worst, from_port);

        println!("keeping the least slack of two path groups");
        let groups = format!("{INPUT_PATH}\n{CLOCKED_PATH}");
        let timing = read_timing(&sta_log(&groups, &groups), true).unwrap();
        assert_eq!(timing, Timing { worst: clocked_path(), clocked: Some(clocked_path()) });

        println!("reading the worst path alone against a virtual clock, where a clocked report fails");
        let alone = format!("{WORST_MARK}\n{INPUT_PATH}\n");
        assert_eq!(read_timing(&alone, false).unwrap(), Timing { worst: from_port.clone(), clocked: None });
        assert!(read_timing(&sta_log(INPUT_PATH, CLOCKED_PATH), false).is_err());
        assert!(read_timing(&alone, true).is_err());
    }

    #[test]
    fn opensta_warnings_and_errors_fail() {
        for line in [
            "Warning 198: mapped.v line 63, module $_NAND_ not found. Creating black box for _43_.",
            "Warning: There are 7 unconstrained endpoints.",
            "Warning 366: sta.tcl line 1, port 'clock' not found.",
            "Error 511: sta.tcl line 1, report_checks command failed.",
        ] {
            println!("rejecting an OpenSTA log with '{line}'");
            let log = format!("{line}\n{}", sta_log(CLOCKED_PATH, CLOCKED_PATH));
            let err = read_timing(&log, true).unwrap_err().message;
            assert!(err.contains(line), "{err}");
        }
    }

    #[test]
    fn clocked_path_starts_at_a_clock_pin() {
        let library = hd();
        let inv = cell_named(&library, "inv_1").name.clone();
        println!("rejecting a path from {inv}, which has no clock pin");
        let mut path = clocked_path();
        path.start = "_076_/Y".to_string();
        path.start_cell = Some(inv);
        assert!(clock_pin_start(&library, &path).is_err());

        println!("rejecting a path from a cell that is not in {}", library.name);
        assert!(
            clock_pin_start(&library, &TimedPath { start_cell: Some("nokit_dff".to_string()), ..clocked_path() })
                .is_err()
        );

        println!("rejecting a path from a port");
        assert!(
            clock_pin_start(&library, &TimedPath { start: "a[0]".to_string(), start_cell: None, ..clocked_path() })
                .is_err()
        );

        // Start at each pin of a made-up flip-flop
        let flip_flop = crate::liberty::writer::tests::flip_flop_library();
        let cell = flip_flop.cells[0].name.clone();
        for (pin, passes) in [("CLK", true), ("D", false), ("RESET_B", false), ("Q", false), ("CK", false)] {
            println!("starting at pin {pin} of {cell}, expecting pass {passes}");
            let path = TimedPath { start: format!("_137_/{pin}"), start_cell: Some(cell.clone()), ..clocked_path() };
            assert_eq!(clock_pin_start(&flip_flop, &path).is_ok(), passes, "{pin}");
        }
    }

    #[test]
    fn refused_registers_are_named() {
        let output = "3.1. Executing DFFLEGALIZE pass (convert FFs and LATCHes to types supported by the target).\n\
                      ERROR: FF top.$auto$ff.cc:337:slice$130 (type $_DFF_PN0_) cannot be legalized: dffs with async set or reset are not supported\
                      ERROR: FF top.$auto$ff.cc:337:slice$130 (type $_DFF_PN0_) cannot be legalized: dffs with async set or reset are not supported\n";
        println!("reading dfflibmap's refusal");
        assert_eq!(
            refused_registers(output).unwrap(),
            "the design's registers of type $_DFF_PN0_ (dffs with async set or reset are not supported)"
        );
        assert_eq!(refused_registers("ERROR: Module `missing_top' not found!\n"), None);
    }

    #[test]
    fn inverter_is_found_or_missing() {
        let text = library_text("hd");
        let library = hd();
        let inv = cell_named(&library, "inv_1").name.clone();
        println!("finding the inverter of {}", library.name);
        assert_eq!(inverters(&library, "lib/hd/tt.lib").unwrap(), vec![inv.clone()]);

        let others: Vec<String> =
            library.cells.iter().map(|cell| cell.name.clone()).filter(|name| *name != inv).collect();
        println!("looking for an inverter among {}", others.join(", "));
        let cut = reader::subset(&text, "lib/hd/tt.lib", &others).unwrap();
        let without = reader::read(&cut, "no-inverter.lib").unwrap();
        let err = inverters(&without, "no-inverter.lib").unwrap_err().message;
        assert!(err.contains("no-inverter.lib") && err.contains("no inverter"), "{err}");

        // Spell the negation another way and turn the inverter into a buffer
        let rewrite = |function: &str| {
            let mut changed = library.clone();
            let cell = changed.cells.iter_mut().find(|cell| cell.name == inv).unwrap();
            let output = cell.pins.iter_mut().find(|pin| pin.direction == "output").unwrap();
            output.function = Some(function.to_string());
            changed
        };
        let spelled = rewrite("A'");
        let buffer = rewrite("!!A");
        println!("finding an inverter written as A' and missing one written as !!A");
        assert_eq!(inverters(&spelled, "spelled").unwrap(), vec![inv]);
        assert!(inverters(&buffer, "buffer").is_err());
    }

    #[test]
    fn stimulus_inside_grids() {
        let library = hd();
        let tables: Vec<_> = library
            .cells
            .iter()
            .flat_map(|cell| cell.pins.iter())
            .flat_map(|pin| pin.timings.iter())
            .flat_map(|arc| arc.tables().into_iter().map(|(_, table)| table))
            .collect();
        let lowest_transition = tables.iter().map(|table| table.index_1[0]).fold(f64::NEG_INFINITY, f64::max);
        let highest_transition =
            tables.iter().map(|table| *table.index_1.last().unwrap()).fold(f64::INFINITY, f64::min);
        let lowest_load = tables.iter().map(|table| table.index_2[0]).fold(f64::NEG_INFINITY, f64::max);
        let highest_load = tables.iter().map(|table| *table.index_2.last().unwrap()).fold(f64::INFINITY, f64::min);
        println!(
            "transitions {lowest_transition} to {highest_transition} ns and loads {lowest_load} to {highest_load} pF"
        );

        within_grids(&library, 0.1, 0.01).unwrap();
        within_grids(&library, lowest_transition, highest_load).unwrap();
        within_grids(&library, highest_transition, lowest_load).unwrap();
        for (transition, load) in [
            (lowest_transition * 0.999, 0.01),
            (highest_transition * 1.001, 0.01),
            (0.1, lowest_load * 0.999),
            (0.1, highest_load * 1.001),
            (f64::NAN, 0.01),
            (0.1, f64::INFINITY),
        ] {
            println!("rejecting {transition} ns and {load} pF");
            assert!(within_grids(&library, transition, load).is_err(), "{transition} ns, {load} pF passed");
        }
    }

    #[test]
    fn stimulus_inside_the_grids_of_fall_only_tables() {
        println!("bounding the stimulus by a clear group that holds fall tables alone");
        let mut library = crate::liberty::writer::tests::flip_flop_library();
        let clear = &mut library.cells[0].pins[3].timings[1];
        assert!(clear.cell_rise.is_none() && clear.rise_transition.is_none());
        for table in [&mut clear.cell_fall, &mut clear.fall_transition] {
            table.index_1[2] = 1.2;
            table.index_2[1] = 0.00058;
        }
        within_grids(&library, 1.2, 0.00058).unwrap();
        for (transition, load) in [(1.3, 0.00055), (0.5, 0.00059)] {
            let err = within_grids(&library, transition, load).unwrap_err();
            println!("  {transition} ns and {load} pF: {err}");
            assert!(err.message.contains("lies outside"), "{err}");
        }
    }
}

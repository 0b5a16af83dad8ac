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
const VIRTUAL_CLOCK_PERIOD_NS: f64 = 10.0;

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

#[derive(Clone, Debug, PartialEq)]
pub struct WorstPath {
    pub start: String,
    pub end: String,
    pub arrival_ns: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MapReport {
    pub library: String,
    pub top: String,
    pub inverters: Vec<String>,
    pub counts: Vec<CellCount>,
    pub stat_area: StatArea,
    pub library_area: f64,
    pub input_transition_ns: f64,
    pub output_load_pf: f64,
    pub worst: WorstPath,
}

impl MapReport {
    pub fn instances(&self) -> usize {
        self.counts.iter().map(|count| count.instances).sum()
    }

    pub fn markdown(&self, library_name: &str) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "# Mapping of {} onto {library_name}\n", self.top);
        let _ = writeln!(
            text,
            "Yosys and ABC mapped `{}` onto {} instances of {} cells of library `{}`, whose inverter is {}. \
             OpenSTA timed the mapped netlist with an input transition of {} ns on every input and a load of {} pF on every output.\n",
            self.top,
            self.instances(),
            self.counts.len(),
            self.library,
            self.inverters.join(" and "),
            self.input_transition_ns,
            self.output_load_pf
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
        let _ = writeln!(text, "| Worst path start | {} |", self.worst.start);
        let _ = writeln!(text, "| Worst path end | {} |", self.worst.end);
        let _ = writeln!(text, "| Worst data arrival | {:.4} ns |", self.worst.arrival_ns);
        text
    }
}

/// Maps a design onto a library that pinor wrote and checks the result with Yosys and OpenSTA.
/// The work folder receives the scripts, the logs and the mapped netlist.
pub fn check(
    library: &Path,
    design: &Path,
    top: &str,
    work: &Path,
    input_transition_ns: f64,
    output_load_pf: f64,
) -> Result<MapReport> {
    let library_path = existing(library, "library")?;
    let design_path = existing(design, "design")?;
    let written = read_library(&library_path)?;
    let found = inverters(&written, &library_path.display().to_string())?;
    within_grids(&written, input_transition_ns, output_load_pf)?;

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
        return Err(Error::new(format!(
            "yosys failed on {} (log in {}):\n{}",
            design.display(),
            work.join(YOSYS_LOG).display(),
            last_lines(&output.text, 20)
        )));
    }

    judge_outputs(&library_path, written, found, work, top, input_transition_ns, output_load_pf)
}

/// Checks what Yosys left in the work folder: the instances of the mapped JSON, the area of
/// `stat -liberty` and the worst path that OpenSTA finds through the mapped Verilog.
pub fn check_outputs(
    library: &Path,
    work: &Path,
    top: &str,
    input_transition_ns: f64,
    output_load_pf: f64,
) -> Result<MapReport> {
    let library_path = existing(library, "library")?;
    let written = read_library(&library_path)?;
    let found = inverters(&written, &library_path.display().to_string())?;
    within_grids(&written, input_transition_ns, output_load_pf)?;
    judge_outputs(&library_path, written, found, work, top, input_transition_ns, output_load_pf)
}

fn judge_outputs(
    library_path: &Path,
    written: LibraryOut,
    inverters: Vec<String>,
    work: &Path,
    top: &str,
    input_transition_ns: f64,
    output_load_pf: f64,
) -> Result<MapReport> {
    // Count the instances
    let counts = count_instances(&read_output(work, MAPPED_JSON)?, &written, top)?;
    let library_area: f64 = counts.iter().map(|count| count.area * count.instances as f64).sum();

    // Compare the areas
    let stat_area = stat_area(&read_output(work, STAT)?, top)?;
    compare_areas(stat_area, library_area)?;

    // Time the netlist
    let netlist = existing(&work.join(MAPPED_VERILOG), "mapped netlist")?;
    let worst = timing(library_path, &netlist, top, work, input_transition_ns, output_load_pf)?;

    Ok(MapReport {
        library: written.name.clone(),
        top: top.to_string(),
        inverters,
        counts,
        stat_area,
        library_area,
        input_transition_ns,
        output_load_pf,
        worst,
    })
}

/// Runs OpenSTA on a netlist with a virtual clock on every input and output, and returns the
/// worst path. Any warning or error that OpenSTA prints fails.
pub fn timing(
    library: &Path,
    netlist: &Path,
    top: &str,
    work: &Path,
    input_transition_ns: f64,
    output_load_pf: f64,
) -> Result<WorstPath> {
    let library_path = existing(library, "library")?;
    let netlist_path = existing(netlist, "netlist")?;
    let script = sta_script(&library_path, &netlist_path, top, input_transition_ns, output_load_pf)?;
    std::fs::create_dir_all(work)
        .map_err(|err| Error::new(format!("cannot make work folder {}: {err}", work.display())))?;
    write_file(&work.join(STA_SCRIPT), &script)?;

    let output = run_tool("sta", &["-no_init", "-no_splash", "-exit", STA_SCRIPT], work)?;
    write_file(&work.join(STA_LOG), &output.text)?;
    if !output.success {
        return Err(Error::new(format!("OpenSTA failed on {}:\n{}", netlist.display(), last_lines(&output.text, 20))));
    }
    worst_path(&output.text)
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

/// Reads the one path of `report_checks`. A warning or error anywhere in the log fails.
pub fn worst_path(log: &str) -> Result<WorstPath> {
    let complaints: Vec<&str> = log.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect();
    if !complaints.is_empty() {
        return Err(Error::new(format!("OpenSTA complained:\n{}", complaints.join("\n"))));
    }

    // Find the path's ends
    let points = |label: &str| -> Vec<String> {
        log.lines()
            .filter_map(|line| line.trim().strip_prefix(label))
            .map(|rest| rest.trim().split(" (").next().unwrap_or_default().trim().to_string())
            .collect()
    };
    let starts = points("Startpoint:");
    let ends = points("Endpoint:");
    if starts.is_empty() || ends.is_empty() {
        let found = log.lines().find(|line| line.contains("No paths")).unwrap_or("no path report");
        return Err(Error::new(format!("OpenSTA reported no path ({})", found.trim())));
    }
    if starts.len() != 1 || ends.len() != 1 {
        return Err(Error::new(format!(
            "OpenSTA reported {} start points and {} end points where one path was expected",
            starts.len(),
            ends.len()
        )));
    }
    if starts[0].is_empty() || ends[0].is_empty() {
        return Err(Error::new("OpenSTA's path has an unnamed start or end point".to_string()));
    }

    // Read the arrival
    let arrival = log
        .lines()
        .filter_map(|line| line.trim().strip_suffix("data arrival time"))
        .map(str::trim)
        .find(|number| !number.starts_with('-'))
        .ok_or_else(|| Error::new("OpenSTA's path has no data arrival time".to_string()))?;
    let arrival_ns: f64 = arrival
        .parse()
        .ok()
        .filter(|value: &f64| value.is_finite())
        .ok_or_else(|| Error::new(format!("OpenSTA's data arrival time '{arrival}' is not a number")))?;

    Ok(WorstPath { start: starts[0].clone(), end: ends[0].clone(), arrival_ns })
}

fn yosys_script(library: &Path, design: &Path, top: &str) -> Result<String> {
    check_name(top)?;
    let library = quoted_for_yosys(library)?;
    let design = quoted_for_yosys(design)?;
    // Drop the scope cells that flattening leaves for each submodule, as they hold no logic
    Ok(format!(
        "read_verilog {design}\n\
         synth -top {top} -flatten\n\
         delete t:$scopeinfo\n\
         abc -liberty {library}\n\
         opt_clean\n\
         tee -o {STAT} stat -liberty {library}\n\
         write_verilog -noattr -noexpr {MAPPED_VERILOG}\n\
         write_json {MAPPED_JSON}\n"
    ))
}

fn sta_script(
    library: &Path,
    netlist: &Path,
    top: &str,
    input_transition_ns: f64,
    output_load_pf: f64,
) -> Result<String> {
    check_name(top)?;
    let library = braced_for_tcl(library)?;
    let netlist = braced_for_tcl(netlist)?;
    Ok(format!(
        "read_liberty {library}\n\
         read_verilog {netlist}\n\
         link_design {top}\n\
         create_clock -name virtual_clock -period {VIRTUAL_CLOCK_PERIOD_NS}\n\
         set_input_delay 0 -clock virtual_clock [all_inputs]\n\
         set_output_delay 0 -clock virtual_clock [all_outputs]\n\
         set_input_transition {input_transition_ns} [all_inputs]\n\
         set_load {output_load_pf} [all_outputs]\n\
         check_setup -verbose\n\
         report_checks -path_delay max -digits 4 -fields {{slew cap}}\n"
    ))
}

fn check_name(top: &str) -> Result<()> {
    if top.is_empty() || !top.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$') {
        return Err(Error::new(format!("top module name '{top}' is not a plain Verilog name")));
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

    const STA_LOG: &str = "Startpoint: a[0] (input port clocked by virtual_clock)
Endpoint: result[3] (output port clocked by virtual_clock)
Path Group: virtual_clock
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock virtual_clock (rise edge)
   0.0061    0.1000    0.0000    0.0000 v a[0] (in)
   0.0040    0.0543    0.0855    0.0855 ^ _076_/Y (sky130_fd_sc_hd__inv_1)
             0.0884    0.0000    0.8761 ^ result[3] (out)
                                 0.8761   data arrival time

                                10.0000   data required time
                                -0.8761   data arrival time
-------------------------------------------------------------------------------
                                 9.1239   slack (MET)
";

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
    fn opensta_path_is_read() {
        println!("reading the worst path of an OpenSTA log");
        let worst = worst_path(STA_LOG).unwrap();
        assert_eq!(worst, WorstPath { start: "a[0]".to_string(), end: "result[3]".to_string(), arrival_ns: 0.8761 });
    }

    #[test]
    fn opensta_warnings_and_errors_fail() {
        for line in [
            "Warning 198: mapped.v line 63, module $_NAND_ not found. Creating black box for _43_.",
            "Warning: There are 7 unconstrained endpoints.",
            "Error: cannot read file nofile.lib.",
        ] {
            println!("rejecting an OpenSTA log with '{line}'");
            let log = format!("{line}\n{STA_LOG}");
            let err = worst_path(&log).unwrap_err().message;
            assert!(err.contains(line), "{err}");
        }
    }

    #[test]
    fn opensta_log_without_path_fails() {
        let without_arrival: String =
            STA_LOG.lines().filter(|line| !line.contains("data arrival")).map(|line| format!("{line}\n")).collect();
        let without_end: String =
            STA_LOG.lines().filter(|line| !line.starts_with("Endpoint")).map(|line| format!("{line}\n")).collect();
        for (what, log) in [
            ("no paths", "No paths found.\n".to_string()),
            ("nothing", String::new()),
            ("no arrival", without_arrival),
            ("no end point", without_end),
            ("two paths", format!("{STA_LOG}{STA_LOG}")),
            ("a garbled arrival", STA_LOG.replace("  0.8761   data arrival", "  0.87x1   data arrival")),
        ] {
            println!("rejecting an OpenSTA log with {what}");
            assert!(worst_path(&log).is_err(), "{what} passed");
        }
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

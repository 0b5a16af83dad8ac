// Table sweeps, refinement and pin capacitance

pub mod refine;
pub mod sweep;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::bench::run::{CellRequest, RunSpec};
use crate::kit::header::{self, Header, KitCell};
use crate::kit::{Corner, Library, liberty, netlist};
use crate::liberty::arcs::{self, ArcSpec};
use crate::liberty::{Cell, LibraryOut, Pin, Sense, Table, TimingArc};
use crate::spice::runner::Runner;
use crate::liberty::writer;
use crate::{Error, Result};
use refine::{Limits, Measured, Miss, Refiner, Step};
use sweep::{CellSetup, PointPlan, Settings, StateJob};

/// Peak memory of one table deck, used to hold the worker count to the memory budget
pub const DECK_PEAK_MB: u64 = 150;

/// Memory budget of a whole run
pub const MEMORY_BUDGET_MB: u64 = 2048;

/// Output time estimate before any point of a table is known: a drive resistance at tt in ohms,
/// scaled by corner, that overestimates every cell of the set so that late retries stay rare.
const FIRST_GUESS_OHMS: f64 = 10e3;

fn corner_scale(corner: &Corner) -> f64 {
    match corner.name.as_str() {
        "ss" => 2.5,
        "ff" => 0.7,
        _ => 1.0,
    }
}

/// One pin pair of one cell, refined over all its side states.
pub struct PairWork {
    pub setup_index: usize,
    pub input: String,
    pub output: String,
    pub spec: ArcSpec,
    pub refiner: Refiner,
    pub status: PairStatus,
    pub seconds: f64,
    pub peak_kb: u64,
    pub decks: usize,
    pub late_retries: usize,
    pub capacitance: Vec<(f64, f64)>,
    pub wants_capacitance: bool,
}

impl PairWork {
    fn state_job<'a>(&self, setup: &'a CellSetup, state: usize, suffix: &str) -> StateJob<'a> {
        let (side_state, sense) = &self.spec.states[state];
        StateJob {
            setup,
            input: self.input.clone(),
            output: self.output.clone(),
            sides: side_state.values.clone(),
            sense: *sense,
            label: format!(
                "{}_{}_{}_{}_{}_{suffix}",
                setup.library,
                setup.corner.name,
                short_name(&setup.cell),
                self.input,
                self.output
            ),
        }
    }
}

impl PairWork {
    /// The input's capacitance: the largest over every side state, rise and fall apart.
    fn input_capacitance(&self) -> Result<Option<(f64, f64)>> {
        if !self.wants_capacitance {
            return Ok(None);
        }
        if self.capacitance.len() != self.spec.states.len() {
            return Err(Error::new(format!(
                "{}->{}: capacitance was measured in {} of {} side states",
                self.input,
                self.output,
                self.capacitance.len(),
                self.spec.states.len()
            )));
        }
        Ok(sweep::largest_capacitance(&self.capacitance))
    }

    fn name(&self) -> String {
        format!("{}->{}", self.input, self.output)
    }
}

#[derive(Clone, Debug)]
pub enum PairStatus {
    Active,
    Done,
    Refused(String),
    Failed(String),
}

/// What one pin pair gave, for the report.
#[derive(Clone, Debug)]
pub struct TableRow {
    pub library: Library,
    pub corner: String,
    pub cell: String,
    pub arc: String,
    pub states: usize,
    pub slews: usize,
    pub loads: usize,
    pub points: usize,
    pub rounds: usize,
    pub seconds: f64,
    pub peak_kb: u64,
    pub late_retries: usize,
    pub unseen: Option<Miss>,
    pub outcome: String,
    pub floor_seconds: Option<f64>,
}

pub struct Outcome {
    pub libraries: Vec<(Library, String, LibraryOut, Vec<String>)>,
    pub rows: Vec<TableRow>,
    pub log: Vec<String>,
    pub workers: usize,
    /// Tables that failed to simulate; a run with any writes nothing
    pub failures: Vec<String>,
    /// Cells characterised for some pin pairs only, with those pairs
    pub partial: Vec<String>,
}

/// The program that runs the decks and its environment, ngspice unless a test says otherwise.
#[derive(Clone, Debug)]
pub struct Simulator {
    pub program: String,
    pub environment: Vec<(String, String)>,
}

impl Default for Simulator {
    fn default() -> Simulator {
        Simulator { program: "ngspice".to_string(), environment: Vec::new() }
    }
}

#[derive(Clone, Debug, Default)]
pub struct Options {
    /// Also time a plain deck of each finished grid, for the ratio to the floor
    pub floor: bool,
    pub simulator: Simulator,
}

pub fn workers() -> usize {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let memory = (MEMORY_BUDGET_MB / DECK_PEAK_MB) as usize;
    cores.min(memory).max(1)
}

/// Characterise every library, corner and cell of a run and build its libraries.
pub fn characterize(run: &RunSpec, root: &Path, work: &Path, options: &Options) -> Result<Outcome> {
    let pdk_root = crate::kit::pdk_root()?;
    let mut runner = Runner::new(&root.join("decks"), &work.join("ngspice"));
    runner.program = options.simulator.program.clone();
    runner.environment = options.simulator.environment.clone();
    std::fs::create_dir_all(work.join("netlists"))?;
    let settings = run.settings.clone();
    let limits = Limits::standard();

    // Read the kits and set up every cell
    let mut setups: Vec<CellSetup> = Vec::new();
    let mut kit_cells: Vec<KitCell> = Vec::new();
    let mut whole_cells: Vec<bool> = Vec::new();
    let mut headers: BTreeMap<(Library, String), (Header, Corner)> = BTreeMap::new();
    let mut pairs: Vec<PairWork> = Vec::new();
    let mut unsupported: Vec<(Library, String, String)> = Vec::new();
    let mut partial = Vec::new();
    let mut netlists: BTreeMap<Library, String> = BTreeMap::new();
    for (library, corner) in run.library_corners() {
        let kit_path = library.liberty_path(&pdk_root, &corner.kit_corner);
        let kit = liberty::read(&kit_path)?;
        let file = kit_path.display().to_string();
        let kit_header = header::read_header(&kit, &file)?;
        check_corner(&kit_header, &corner, &file)?;
        headers.insert((library, corner.name.clone()), (kit_header.clone(), corner.clone()));
        for request in run.cells.iter().filter(|request| request.library == library && request.corner.name == corner.name) {
            let name = library.cell_name(&request.cell);
            let kit_cell = header::read_cell(&kit, &file, &name)?;
            if let Some(reason) = unsupported_reason(&kit_cell) {
                unsupported.push((library, corner.name.clone(), format!("{name}: not characterised: {reason}")));
                continue;
            }
            if !netlists.contains_key(&library) {
                let path = library.netlist_path(&pdk_root);
                let text = std::fs::read_to_string(&path).map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
                netlists.insert(library, text);
            }
            let subckt = netlist::find(&netlists[&library], library, &name)?;
            let netlist_path = work.join("netlists").join(format!("{name}.sp"));
            std::fs::write(&netlist_path, &subckt.body)?;
            let setup_index = setups.len();
            setups.push(CellSetup {
                library,
                corner: corner.clone(),
                header: kit_header.clone(),
                cell: name.clone(),
                ports: subckt.ports.clone(),
                netlist: netlist_path,
                models: run.models.clone(),
                transistors: subckt.transistors,
            });
            let chosen = choose_pairs(cell_pairs(&kit_cell, setup_index, limits)?, request)?;
            if let Some(arcs) = &request.arcs {
                partial.push(format!("{library} {} {name}: {} only", corner.name, arcs.join(", ")));
            }
            pairs.extend(chosen);
            kit_cells.push(kit_cell);
            whole_cells.push(request.arcs.is_none());
        }
    }

    // Run rounds until every pair is done, refused or failed
    let workers = workers();
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .map_err(|err| Error::new(format!("worker pool: {err}")))?;
    let mut round = 0;
    loop {
        let mut jobs: Vec<(usize, usize, Vec<PointPlan>, Option<PointPlan>)> = Vec::new();
        for (pair_index, pair) in pairs.iter().enumerate() {
            if !matches!(pair.status, PairStatus::Active) {
                continue;
            }
            let setup = &setups[pair.setup_index];
            let needed = pair.refiner.needed();
            let plans: Vec<PointPlan> = needed
                .iter()
                .map(|&(slew, load)| Ok(PointPlan { slew, load, window: window(setup, &pair.refiner, slew, load)? }))
                .collect::<Result<_>>()?;
            for state in 0..pair.spec.states.len() {
                let capacitance = if round == 0 && pair.wants_capacitance {
                    // The charge must be complete, so the output settles on its rail, not just past a threshold
                    let slew = pair.refiner.slews[0];
                    let load = pair.refiner.loads[0];
                    Some(PointPlan { slew, load, window: 4.0 * window(setup, &pair.refiner, slew, load)? })
                } else {
                    None
                };
                if !plans.is_empty() || capacitance.is_some() {
                    jobs.push((pair_index, state, plans.clone(), capacitance));
                }
            }
        }
        if jobs.is_empty() {
            break;
        }
        eprintln!("pinor: round {round}: {} decks, {} points", jobs.len(), jobs.iter().map(|job| job.2.len()).sum::<usize>());

        let results: Vec<Result<sweep::StateResult>> = pool.install(|| {
            jobs.par_iter()
                .map(|(pair_index, state, plans, capacitance)| {
                    let pair = &pairs[*pair_index];
                    let job = pair.state_job(&setups[pair.setup_index], *state, &format!("s{state}_r{round}"));
                    job.run(&runner, &settings, plans, *capacitance)
                })
                .collect()
        });

        // Gather the states of each pair, then judge it
        let mut gathered: BTreeMap<usize, Vec<(usize, sweep::StateResult)>> = BTreeMap::new();
        for ((pair_index, state, _, _), result) in jobs.iter().zip(results) {
            match result {
                Ok(result) => gathered.entry(*pair_index).or_default().push((*state, result)),
                Err(err) => pairs[*pair_index].status = PairStatus::Failed(err.message),
            }
        }
        for (pair_index, mut results) in gathered {
            let pair = &mut pairs[pair_index];
            if !matches!(pair.status, PairStatus::Active) {
                continue;
            }
            results.sort_by_key(|(state, _)| *state);
            let needed = pair.refiner.needed();
            for (_, result) in &results {
                pair.seconds += result.seconds;
                pair.peak_kb = pair.peak_kb.max(result.peak_kb);
                pair.decks += result.decks;
                pair.late_retries += result.late_retries;
                if let Some(capacitance) = result.capacitance {
                    pair.capacitance.push(capacitance);
                }
            }
            for (point, &(slew, load)) in needed.iter().enumerate() {
                let states: Vec<Measured> = results.iter().map(|(_, result)| result.measured[point]).collect();
                if let Err(err) = pair.refiner.absorb(slew, load, states) {
                    pair.status = PairStatus::Failed(err.message);
                    break;
                }
            }
            if !matches!(pair.status, PairStatus::Active) || !pair.refiner.needed().is_empty() {
                continue;
            }
            pair.status = match pair.refiner.step() {
                Ok(Step::Continue) => PairStatus::Active,
                Ok(Step::Done) => match pair.refiner.unseen_error() {
                    Ok(miss) if miss.ratio <= 1.0 => PairStatus::Done,
                    Ok(miss) => PairStatus::Refused(format!("unseen-point error {}", miss.describe())),
                    Err(err) => PairStatus::Failed(err.message),
                },
                Ok(Step::Refused(miss)) => PairStatus::Refused(format!(
                    "grid reached {} points an axis without meeting the refinement bound: {}",
                    limits.axis_points,
                    miss.describe()
                )),
                Err(err) => PairStatus::Failed(err.message),
            };
        }
        round += 1;
    }

    // Time a plain deck of each finished grid for the floor
    let mut floors: BTreeMap<usize, f64> = BTreeMap::new();
    if options.floor {
        let finished: Vec<usize> = (0..pairs.len()).filter(|&i| matches!(pairs[i].status, PairStatus::Done)).collect();
        let timed: Vec<(usize, Result<f64>)> = pool.install(|| {
            finished
                .par_iter()
                .map(|&pair_index| (pair_index, floor_seconds(&runner, &settings, &setups, &pairs[pair_index])))
                .collect()
        });
        for (pair_index, seconds) in timed {
            floors.insert(pair_index, seconds?);
        }
    }

    // Build the libraries and the report rows
    let mut rows = Vec::new();
    let mut libraries = Vec::new();
    let mut failures = Vec::new();
    for (&(library, ref corner_name), (kit_header, corner)) in &headers {
        let mut cells = Vec::new();
        let mut omitted: Vec<String> = unsupported
            .iter()
            .filter(|(left_library, left_corner, _)| *left_library == library && left_corner == corner_name)
            .map(|(_, _, line)| line.clone())
            .collect();
        for (setup_index, setup) in setups.iter().enumerate() {
            if setup.library != library || &setup.corner.name != corner_name {
                continue;
            }
            let cell_pairs: Vec<usize> = (0..pairs.len()).filter(|&i| pairs[i].setup_index == setup_index).collect();
            let mut problems = Vec::new();
            for &pair_index in &cell_pairs {
                let pair = &pairs[pair_index];
                let unseen = match pair.status {
                    PairStatus::Done => pair.refiner.unseen_error().ok(),
                    _ => None,
                };
                let outcome = match &pair.status {
                    PairStatus::Done => "written".to_string(),
                    PairStatus::Refused(reason) => format!("left out: {reason}"),
                    PairStatus::Failed(reason) => format!("failed: {reason}"),
                    PairStatus::Active => "unfinished".to_string(),
                };
                match &pair.status {
                    PairStatus::Done => {}
                    PairStatus::Refused(_) => problems.push(format!("{}: {}", pair.name(), outcome)),
                    _ => failures.push(format!("{library} {corner_name} {} {}: {}", setup.cell, pair.name(), outcome)),
                }
                rows.push(TableRow {
                    library,
                    corner: corner_name.clone(),
                    cell: setup.cell.clone(),
                    arc: pair.name(),
                    states: pair.spec.states.len(),
                    slews: pair.refiner.slews.len(),
                    loads: pair.refiner.loads.len(),
                    points: pair.refiner.simulated_points() * pair.spec.states.len(),
                    rounds: pair.refiner.rounds,
                    seconds: pair.seconds,
                    peak_kb: pair.peak_kb,
                    late_retries: pair.late_retries,
                    unseen,
                    outcome,
                    floor_seconds: floors.get(&pair_index).copied(),
                });
            }
            let failed = cell_pairs.iter().any(|&i| !matches!(pairs[i].status, PairStatus::Done | PairStatus::Refused(_)));
            if !problems.is_empty() {
                omitted.push(format!("{}: {}", setup.cell, problems.join("; ")));
            } else if !failed {
                let chosen: Vec<&PairWork> = cell_pairs.iter().map(|&i| &pairs[i]).collect();
                cells.push(build_cell(&kit_cells[setup_index], &chosen, whole_cells[setup_index])?);
            }
        }
        let mut written_header = kit_header.clone();
        written_header.library = format!("pinor_{}__{}", library.full(), corner.kit_corner);
        libraries.push((
            library,
            corner_name.clone(),
            LibraryOut {
                name: written_header.library.clone(),
                header: written_header,
                comment: format!("Generated by pinor from its own ngspice runs (run {}); do not edit.", run.name),
                cells,
            },
            omitted,
        ));
    }

    let log = runner.log.lock().expect("runner log").clone();
    Ok(Outcome { libraries, rows, log, workers, failures, partial })
}

/// Write every library of a successful run, its list of cells left out and the run's report. A run
/// in which a table failed writes none of them, so that the library folder and the reports never
/// disagree, and its report goes to the work folder under another name.
pub fn finish(outcome: &Outcome, lib_dir: &Path, work: &Path, report: &str) -> Result<Vec<PathBuf>> {
    if !outcome.failures.is_empty() {
        std::fs::write(work.join("report.failed.md"), report)?;
        return Err(Error::new(format!(
            "{} tables failed, so nothing was written to {}:\n{}",
            outcome.failures.len(),
            lib_dir.display(),
            outcome.failures.join("\n")
        )));
    }

    // Render every file before writing any
    let mut files = Vec::new();
    for (library, corner, written, omitted) in &outcome.libraries {
        let path = library_path(lib_dir, *library, corner);
        let text = writer::write(written)?;
        let omitted_text: String = omitted.iter().map(|line| format!("{line}\n")).collect();
        files.push((path, text, omitted_text));
    }

    let mut written = Vec::new();
    for (path, text, omitted_text) in files {
        std::fs::create_dir_all(path.parent().expect("library folder"))?;
        std::fs::write(&path, text)?;
        let omitted_path = path.with_extension("omitted");
        if omitted_text.is_empty() {
            if omitted_path.exists() {
                std::fs::remove_file(&omitted_path)?;
            }
        } else {
            std::fs::write(&omitted_path, omitted_text)?;
        }
        written.push(path);
    }
    std::fs::write(work.join("report.md"), report)?;
    Ok(written)
}

/// Cut the cells of a run out of the libraries of its libraries and corners in one folder, and
/// write them to another, as the files that the run itself would write. A run that names arcs has
/// no whole cells to cut.
pub fn subset_run(run: &RunSpec, from: &Path, to: &Path) -> Result<Vec<PathBuf>> {
    let mut cuts = Vec::new();
    for (library, corner) in run.library_corners() {
        let mut cells = Vec::new();
        for request in run.cells.iter().filter(|request| request.library == library && request.corner.name == corner.name) {
            if request.arcs.is_some() {
                return Err(Error::new(format!("{}: {} names arcs, so it is no whole cell to cut", run.name, request.cell)));
            }
            cells.push(library.cell_name(&request.cell));
        }
        let source = library_path(from, library, &corner.name);
        let text = std::fs::read_to_string(&source).map_err(|err| Error::new(format!("cannot read {}: {err}", source.display())))?;
        cuts.push((library_path(to, library, &corner.name), crate::liberty::reader::subset(&text, &source.display().to_string(), &cells)?));
    }

    let mut written = Vec::new();
    for (path, text) in cuts {
        std::fs::create_dir_all(path.parent().expect("library folder"))?;
        std::fs::write(&path, text)?;
        written.push(path);
    }
    Ok(written)
}

/// Why Pinor has no deck for a cell yet, if it has none.
fn unsupported_reason(kit_cell: &KitCell) -> Option<String> {
    if kit_cell.sequential {
        return Some("sequential cells have no table deck yet".to_string());
    }
    if kit_cell.pins.iter().any(|pin| pin.direction == "output" && pin.three_state.is_some()) {
        return Some("three-state outputs have no table deck yet".to_string());
    }
    None
}

/// Keep the pin pairs that a request names, every one when it names none.
fn choose_pairs(pairs: Vec<PairWork>, request: &CellRequest) -> Result<Vec<PairWork>> {
    let Some(arcs) = &request.arcs else { return Ok(pairs) };
    for arc in arcs {
        if !pairs.iter().any(|pair| &pair.name() == arc) {
            let known: Vec<String> = pairs.iter().map(PairWork::name).collect();
            return Err(Error::new(format!("{}: no pin pair {arc} (known: {})", request.cell, known.join(", "))));
        }
    }
    Ok(pairs.into_iter().filter(|pair| arcs.contains(&pair.name())).collect())
}

fn short_name(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

/// The kit's header must describe the corner that the run simulates.
fn check_corner(header: &Header, corner: &Corner, file: &str) -> Result<()> {
    let conditions = &header.operating_conditions;
    if (conditions.voltage - corner.vdd).abs() > 1e-6 || (conditions.temperature - corner.temp).abs() > 1e-6 {
        return Err(Error::new(format!(
            "{file}: operating conditions {} V {} C do not match corner {} ({} V {} C)",
            conditions.voltage, conditions.temperature, corner.name, corner.vdd, corner.temp
        )));
    }
    Ok(())
}

/// Pin pairs of a cell: every input to every output that has a function.
fn cell_pairs(kit_cell: &KitCell, setup_index: usize, limits: Limits) -> Result<Vec<PairWork>> {
    let inputs: Vec<String> = kit_cell.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect();
    let mut pairs = Vec::new();
    let mut capacitance_taken: Vec<String> = Vec::new();
    for pin in kit_cell.pins.iter().filter(|pin| pin.direction == "output") {
        let function = pin
            .function
            .as_ref()
            .ok_or_else(|| Error::new(format!("{}: output {} has no function", kit_cell.name, pin.name)))?;
        for spec in arcs::derive(&inputs, &pin.name, function)? {
            let (slews, loads) = kit_cell
                .grid(&pin.name, &spec.input)
                .ok_or_else(|| Error::new(format!("{}: the kit has no grid for {} to {}", kit_cell.name, spec.input, pin.name)))?;
            let refiner = Refiner::new(spec.states.len(), &slews, &loads, limits)?;
            let wants_capacitance = !capacitance_taken.contains(&spec.input);
            capacitance_taken.push(spec.input.clone());
            pairs.push(PairWork {
                setup_index,
                input: spec.input.clone(),
                output: pin.name.clone(),
                spec,
                refiner,
                status: PairStatus::Active,
                seconds: 0.0,
                peak_kb: 0,
                decks: 0,
                late_retries: 0,
                capacitance: Vec::new(),
                wants_capacitance,
            });
        }
    }
    Ok(pairs)
}

/// Transient window of one point: the input ramp and the time for the output to pass its last
/// threshold with a margin, from measured neighbours where there are any, otherwise from a
/// generous first guess. A short window only costs a late retry.
fn window(setup: &CellSetup, refiner: &Refiner, slew: f64, load: f64) -> Result<f64> {
    let ramp = setup.ramp_seconds(slew)?;
    let time = setup.header.time_scale_s();
    let derate = setup.derate();

    let mut nearest: Option<(f64, f64, &Vec<Measured>)> = None;
    for &known_slew in &refiner.slews {
        for &known_load in &refiner.loads {
            if let Some(states) = refiner.point(known_slew, known_load) {
                let distance = (known_slew / slew).ln().abs() + (known_load.max(1e-9) / load.max(1e-9)).ln().abs();
                if nearest.is_none_or(|(best, _, _)| distance < best) {
                    nearest = Some((distance, known_load, states));
                }
            }
        }
    }

    let output = match nearest {
        Some((_, known_load, states)) => {
            let mut worst: f64 = 0.0;
            for measured in states {
                let rise = measured.cell_rise + 0.6 * measured.rise_transition * derate;
                let fall = measured.cell_fall + 0.6 * measured.fall_transition * derate;
                worst = worst.max(rise).max(fall);
            }
            1.2 * worst * time * (load / known_load.max(1e-9)).max(1.0)
        }
        None => 50e-12 + 2.0 * FIRST_GUESS_OHMS * load * setup.header.cap_scale_f() * corner_scale(&setup.corner),
    };
    Ok(ramp + output.max(50e-12))
}

fn floor_seconds(runner: &Runner, settings: &Settings, setups: &[CellSetup], pair: &PairWork) -> Result<f64> {
    let setup = &setups[pair.setup_index];
    let mut plans = Vec::new();
    for &slew in &pair.refiner.slews {
        for &load in &pair.refiner.loads {
            plans.push(PointPlan { slew, load, window: window(setup, &pair.refiner, slew, load)? });
        }
    }
    let result = pair.state_job(setup, 0, "floor").run(runner, settings, &plans, None)?;
    Ok(result.seconds * pair.spec.states.len() as f64)
}

/// One written cell. An input's capacitance is the largest over its side states and its
/// max_transition the longest ramp of its grids. An output's max_capacitance is the smallest
/// largest load of its pin pairs and its max_transition the largest transition in its tables, as
/// the kits have them. A cell characterised in part writes no capacitance on inputs it did not drive.
fn build_cell(kit_cell: &KitCell, pairs: &[&PairWork], whole: bool) -> Result<Cell> {
    let mut pins = Vec::new();
    for kit_pin in &kit_cell.pins {
        let mut pin = Pin {
            name: kit_pin.name.clone(),
            direction: kit_pin.direction.clone(),
            function: kit_pin.function.clone(),
            three_state: kit_pin.three_state.clone(),
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: None,
            max_transition: None,
            timings: Vec::new(),
        };
        if kit_pin.direction == "input" {
            let driven: Vec<&&PairWork> = pairs.iter().filter(|pair| pair.input == kit_pin.name).collect();
            let mut measured = None;
            for pair in &driven {
                if let Some(capacitance) = pair.input_capacitance()? {
                    measured = Some(capacitance);
                }
            }
            match measured {
                Some((rise, fall)) => {
                    pin.rise_capacitance = Some(rise);
                    pin.fall_capacitance = Some(fall);
                }
                None if whole || !driven.is_empty() => {
                    return Err(Error::new(format!("{}: input {} has no measured capacitance", kit_cell.name, kit_pin.name)));
                }
                None => {}
            }
            pin.max_transition = driven.iter().filter_map(|pair| pair.refiner.slews.last().copied()).reduce(f64::max);
        } else {
            for pair in pairs.iter().filter(|pair| pair.output == kit_pin.name) {
                pin.timings.extend(pair_timings(pair)?);
            }
            pin.max_capacitance = pairs
                .iter()
                .filter(|pair| pair.output == kit_pin.name)
                .map(|pair| *pair.refiner.loads.last().expect("load axis"))
                .reduce(f64::min);
            pin.max_transition = pin
                .timings
                .iter()
                .flat_map(|arc| [&arc.rise_transition, &arc.fall_transition])
                .flat_map(|table| table.values.iter().flatten().copied())
                .reduce(f64::max);
        }
        pins.push(pin);
    }
    Ok(Cell { name: kit_cell.name.clone(), area: kit_cell.area, pg_pins: kit_cell.pg_pins.clone(), pins })
}

/// The unconditional arc holds the largest delay and slew of its side states. With more than one
/// state, each state is also written as its own conditional arc.
fn pair_timings(pair: &PairWork) -> Result<Vec<TimingArc>> {
    let tables = |state: Option<usize>| -> Result<[Table; 4]> {
        Ok([
            pair.refiner.table(state, 0)?,
            pair.refiner.table(state, 1)?,
            pair.refiner.table(state, 2)?,
            pair.refiner.table(state, 3)?,
        ])
    };
    let arc = |state: Option<usize>, sense: Sense| -> Result<TimingArc> {
        let [cell_rise, cell_fall, rise_transition, fall_transition] = tables(state)?;
        let (when, sdf_cond) = match state {
            Some(index) => {
                let side = &pair.spec.states[index].0;
                (Some(side.when()), Some(side.sdf_cond()))
            }
            None => (None, None),
        };
        Ok(TimingArc {
            related_pin: pair.input.clone(),
            timing_type: "combinational".to_string(),
            timing_sense: sense,
            when,
            sdf_cond,
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
        })
    };

    let mut timings = vec![arc(if pair.spec.states.len() == 1 { Some(0) } else { None }, pair.spec.sense)?];
    if pair.spec.states.len() == 1 {
        timings[0].when = None;
        timings[0].sdf_cond = None;
    } else {
        for (index, (_, sense)) in pair.spec.states.iter().enumerate() {
            timings.push(arc(Some(index), *sense)?);
        }
    }
    Ok(timings)
}

pub fn library_path(out: &Path, library: Library, corner: &str) -> PathBuf {
    out.join(library.short()).join(format!("{corner}.lib"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::{KitPin, KitTable, KitTiming, kit_header};
    use refine::Measured;

    const SLEWS: [f64; 3] = [0.01, 0.1, 1.5];

    fn kit_pin(name: &str, direction: &str, function: Option<&str>) -> KitPin {
        KitPin {
            name: name.to_string(),
            direction: direction.to_string(),
            function: function.map(str::to_string),
            three_state: None,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
        }
    }

    /// A cell whose inputs each have their own load axis.
    fn kit_cell(function: &str, inputs: &[(&str, &[f64])]) -> KitCell {
        let mut pins: Vec<KitPin> = inputs.iter().map(|(name, _)| kit_pin(name, "input", None)).collect();
        pins.push(kit_pin("Y", "output", Some(function)));
        let timings = inputs
            .iter()
            .map(|(name, loads)| KitTiming {
                pin: "Y".to_string(),
                related_pin: name.to_string(),
                timing_type: None,
                timing_sense: None,
                when: None,
                tables: vec![KitTable {
                    kind: "cell_rise".to_string(),
                    template: "del".to_string(),
                    variables: vec!["input_net_transition".to_string(), "total_output_net_capacitance".to_string()],
                    index_1: SLEWS.to_vec(),
                    index_2: loads.to_vec(),
                    values: vec![vec![0.1; loads.len()]; SLEWS.len()],
                }],
            })
            .collect();
        KitCell { name: "nokit__cell".to_string(), area: 1.0, sequential: false, pg_pins: Vec::new(), pins, timings }
    }

    /// State 0 of a pair is slower on rise and faster on fall than state 1, so the largest-of-states
    /// table takes entries from both.
    fn model(slew: f64, load: f64, state: usize) -> Measured {
        let skew = 0.002 * state as f64;
        Measured {
            cell_rise: 0.05 + 0.3 * slew + 4.0 * load - skew,
            cell_fall: 0.04 + 0.2 * slew + 3.0 * load + skew,
            rise_transition: 0.03 + 6.0 * load + 0.1 * slew - skew,
            fall_transition: 0.02 + 5.0 * load + 0.1 * slew + skew,
        }
    }

    /// Fill every pair's refiner with the model until its grid is done, and give every state a
    /// capacitance.
    fn fill(pairs: &mut [PairWork]) {
        for pair in pairs.iter_mut() {
            loop {
                while !pair.refiner.needed().is_empty() {
                    for (slew, load) in pair.refiner.needed() {
                        let states = (0..pair.spec.states.len()).map(|state| model(slew, load, state)).collect();
                        pair.refiner.absorb(slew, load, states).unwrap();
                    }
                }
                match pair.refiner.step().unwrap() {
                    Step::Continue => continue,
                    Step::Done => break,
                    Step::Refused(miss) => panic!("model refused: {}", miss.describe()),
                }
            }
            pair.capacitance = (0..pair.spec.states.len()).map(|state| (0.002 + 0.001 * state as f64, 0.003)).collect();
        }
    }

    fn built(cell: &KitCell) -> Cell {
        let mut pairs = cell_pairs(cell, 0, Limits::standard()).unwrap();
        fill(&mut pairs);
        build_cell(cell, &pairs.iter().collect::<Vec<_>>(), true).unwrap()
    }

    #[test]
    fn max_capacitance_is_the_smallest_last_load_in_both_orders() {
        let short: &[f64] = &[0.0005, 0.01, 0.2];
        let long: &[f64] = &[0.0005, 0.01, 0.26];
        for inputs in [[("A", short), ("B", long)], [("A", long), ("B", short)]] {
            let cell = built(&kit_cell("!(A&B)", &inputs));
            let y = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
            println!("loads ending {:?}: max_capacitance {:?}", inputs.map(|(_, loads)| loads[2]), y.max_capacitance);
            assert_eq!(y.max_capacitance, Some(0.2));
        }
    }

    #[test]
    fn output_max_transition_is_the_largest_written_transition_in_both_orders() {
        // The pair with the longer load axis holds the largest transition, first or second
        let short: &[f64] = &[0.0005, 0.01, 0.2];
        let long: &[f64] = &[0.0005, 0.01, 0.26];
        for inputs in [[("A", short), ("B", long)], [("A", long), ("B", short)]] {
            let cell = built(&kit_cell("!(A&B)", &inputs));
            let y = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
            let largest = model(1.5, 0.26, 0).rise_transition;
            assert!((y.max_transition.unwrap() - largest).abs() < 1e-12, "{:?} against {largest}", y.max_transition);
            let a = cell.pins.iter().find(|pin| pin.name == "A").unwrap();
            assert_eq!(a.max_transition, Some(1.5));
        }
    }

    #[test]
    fn two_state_pair_writes_its_largest_arc_first_then_each_state() {
        // A0 follows to Y while S is low, with A1 high or low
        let loads: &[f64] = &[0.0005, 0.01, 0.26];
        let cell = built(&kit_cell("!((A0&!S)|(A1&S))", &[("A0", loads), ("A1", loads), ("S", loads)]));
        let y = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
        let from_a0: Vec<&TimingArc> = y.timings.iter().filter(|arc| arc.related_pin == "A0").collect();
        assert_eq!(from_a0.len(), 3);
        assert_eq!((from_a0[0].when.as_deref(), from_a0[0].sdf_cond.as_deref()), (None, None));
        assert_eq!(from_a0[0].timing_sense, Sense::Negative);
        let whens: Vec<&str> = from_a0[1..].iter().map(|arc| arc.when.as_deref().unwrap()).collect();
        let conds: Vec<&str> = from_a0[1..].iter().map(|arc| arc.sdf_cond.as_deref().unwrap()).collect();
        println!("A0 states: when {whens:?}, sdf_cond {conds:?}");
        assert_eq!(whens.len(), 2);
        assert_ne!(whens[0], whens[1]);
        assert!(whens.iter().all(|when| when.contains("!S")) && conds.iter().all(|cond| cond.contains("S == 1'b0")));

        // The unconditional arc takes the slower state entry by entry
        let state_0 = &from_a0[1].cell_rise.values;
        let state_1 = &from_a0[2].cell_rise.values;
        assert!(state_0[0][0] > state_1[0][0]);
        assert_eq!(from_a0[0].cell_rise.values, *state_0);
        assert_eq!(from_a0[0].cell_fall.values, from_a0[2].cell_fall.values);

        // An input with one side state gets one arc and no when
        let nand = built(&kit_cell("!(A&B)", &[("A", loads), ("B", loads)]));
        let arcs = &nand.pins.iter().find(|pin| pin.name == "Y").unwrap().timings;
        assert_eq!(arcs.len(), 2);
        assert!(arcs.iter().all(|arc| arc.when.is_none() && arc.sdf_cond.is_none()));
    }

    #[test]
    fn input_capacitance_is_the_largest_over_states() {
        let loads: &[f64] = &[0.0005, 0.01, 0.26];
        let cell = built(&kit_cell("!((A0&!S)|(A1&S))", &[("A0", loads), ("A1", loads), ("S", loads)]));
        let a0 = cell.pins.iter().find(|pin| pin.name == "A0").unwrap();
        assert_eq!((a0.rise_capacitance, a0.fall_capacitance), (Some(0.003), Some(0.003)));

        // A state without its capacitance fails
        let kit = kit_cell("!((A0&!S)|(A1&S))", &[("A0", loads), ("A1", loads), ("S", loads)]);
        let mut pairs = cell_pairs(&kit, 0, Limits::standard()).unwrap();
        fill(&mut pairs);
        pairs[0].capacitance.pop();
        assert!(build_cell(&kit, &pairs.iter().collect::<Vec<_>>(), true).is_err());
    }

    #[test]
    fn check_corner_is_judged_just_past_its_tolerance() {
        let corner = Corner::standard("tt").unwrap();
        let header = kit_header(Library::Hd, &corner).unwrap();
        assert!(check_corner(&header, &corner, "kit").is_ok());
        for (offset, passes) in [(0.9e-6, true), (-0.9e-6, true), (1.1e-6, false), (-1.1e-6, false)] {
            let mut voltage = header.clone();
            voltage.operating_conditions.voltage += offset;
            assert_eq!(check_corner(&voltage, &corner, "kit").is_ok(), passes, "voltage offset {offset}");
            let mut temperature = header.clone();
            temperature.operating_conditions.temperature += offset;
            assert_eq!(check_corner(&temperature, &corner, "kit").is_ok(), passes, "temperature offset {offset}");
        }
    }

    #[test]
    fn named_arcs_are_kept_and_an_unknown_one_fails() {
        let loads: &[f64] = &[0.0005, 0.01, 0.26];
        let cell = kit_cell("!(A&B)", &[("A", loads), ("B", loads)]);
        let request = |arcs: Option<Vec<&str>>| CellRequest {
            library: Library::Hd,
            corner: Corner::standard("tt").unwrap(),
            cell: "cell".to_string(),
            arcs: arcs.map(|arcs| arcs.iter().map(|arc| arc.to_string()).collect()),
        };
        let all = choose_pairs(cell_pairs(&cell, 0, Limits::standard()).unwrap(), &request(None)).unwrap();
        assert_eq!(all.len(), 2);
        let one = choose_pairs(cell_pairs(&cell, 0, Limits::standard()).unwrap(), &request(Some(vec!["B->Y"]))).unwrap();
        assert_eq!(one.iter().map(PairWork::name).collect::<Vec<_>>(), vec!["B->Y"]);
        assert!(choose_pairs(cell_pairs(&cell, 0, Limits::standard()).unwrap(), &request(Some(vec!["C->Y"]))).is_err());
    }

    // Whole runs through the fake ngspice

    fn fake_run(name: &str, cells: &[&str], environment: &[(&str, &str)]) -> (Result<Outcome>, PathBuf) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let work = std::env::temp_dir().join(format!("pinor-characterize-{name}-{}", std::process::id()));
        if work.exists() {
            std::fs::remove_dir_all(&work).unwrap();
        }
        std::fs::create_dir_all(&work).unwrap();
        let mut run = RunSpec::baseline().unwrap();
        run.name = name.to_string();
        run.cells = cells
            .iter()
            .map(|cell| CellRequest { library: Library::Hd, corner: Corner::standard("tt").unwrap(), cell: cell.to_string(), arcs: None })
            .collect();
        let simulator = Simulator {
            program: root.join("tests/cases/spice/fake_ngspice.py").display().to_string(),
            environment: environment.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect(),
        };
        let options = Options { floor: false, simulator };
        println!("characterising {cells:?} through the fake ngspice");
        (characterize(&run, root, &work, &options), work)
    }

    #[test]
    fn cells_without_a_deck_are_left_out_and_the_others_written() {
        let (outcome, _) = fake_run("unsupported", &["nand3_2", "ebufn_2", "dfrtp_1"], &[]);
        let outcome = outcome.unwrap();
        assert!(outcome.failures.is_empty(), "{:?}", outcome.failures);
        let (_, _, library, omitted) = &outcome.libraries[0];
        let names: Vec<&str> = library.cells.iter().map(|cell| cell.name.as_str()).collect();
        println!("written {names:?}, left out {omitted:?}");
        assert_eq!(names, ["sky130_fd_sc_hd__nand3_2"]);
        assert_eq!(omitted.len(), 2);
        assert!(omitted.iter().any(|line| line.starts_with("sky130_fd_sc_hd__ebufn_2: ") && line.contains("three-state")));
        assert!(omitted.iter().any(|line| line.starts_with("sky130_fd_sc_hd__dfrtp_1: ") && line.contains("sequential")));
        let report = crate::bench::report::markdown("unsupported", "a test", &outcome, false, 1.0);
        assert!(report.contains("ebufn_2: not characterised: three-state outputs have no table deck yet"));
    }

    #[test]
    fn capacitance_of_a_pin_is_its_largest_state_rise_and_fall_apart() {
        // The fake's charge grows with the high side inputs on a rise and the low ones on a fall, so
        // B1's largest rise comes from A1 or A2 high and its largest fall from both low
        let (outcome, _) = fake_run("capacitance", &["a21oi_4"], &[("FAKE_CHARGE_BY_SIDES", "1")]);
        let outcome = outcome.unwrap();
        let cell = &outcome.libraries[0].2.cells[0];
        let b1 = cell.pins.iter().find(|pin| pin.name == "B1").unwrap();
        let a1 = cell.pins.iter().find(|pin| pin.name == "A1").unwrap();
        println!("B1 rise {:?} fall {:?}, A1 rise {:?} fall {:?}", b1.rise_capacitance, b1.fall_capacitance, a1.rise_capacitance, a1.fall_capacitance);
        let close = |value: Option<f64>, want: f64| (value.unwrap() - want).abs() < 1e-12;
        assert!(close(b1.rise_capacitance, 0.010) && close(b1.fall_capacitance, 0.015));
        assert!(close(a1.rise_capacitance, 0.010) && close(a1.fall_capacitance, 0.010));

        // The fake's slews are 30 ps on the first edge and 50 ps on the second
        let y = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
        assert!(close(y.max_transition, 0.050), "{:?}", y.max_transition);
    }

    #[test]
    fn subset_of_a_run_equals_the_library_of_its_cells_alone() {
        let (both, both_work) = fake_run("subset-both", &["nand3_2", "a21oi_4"], &[]);
        let committed = both_work.join("lib");
        finish(&both.unwrap(), &committed, &both_work, "report").unwrap();
        let (alone, alone_work) = fake_run("subset-alone", &["nand3_2"], &[]);
        let rebuilt = alone_work.join("lib");
        finish(&alone.unwrap(), &rebuilt, &alone_work, "report").unwrap();

        let mut sample = RunSpec::baseline().unwrap();
        sample.cells.retain(|request| request.library == Library::Hd && request.cell == "nand3_2");
        let cut = both_work.join("cut");
        let written = subset_run(&sample, &committed, &cut).unwrap();
        assert_eq!(written, vec![library_path(&cut, Library::Hd, "tt")]);
        let cut_text = std::fs::read_to_string(&written[0]).unwrap();
        let alone_text = std::fs::read_to_string(library_path(&rebuilt, Library::Hd, "tt")).unwrap();
        assert_eq!(cut_text.replace("subset-both", "RUN"), alone_text.replace("subset-alone", "RUN"));
        assert!(!cut_text.contains("a21oi_4"));

        // A missing library, a cell that is not in it and a run that names arcs fail
        assert!(subset_run(&sample, &both_work.join("nowhere"), &cut).is_err());
        let mut missing = sample.clone();
        missing.cells[0].cell = "o22ai_1".to_string();
        assert!(subset_run(&missing, &committed, &cut).is_err());
        let mut arcs = sample.clone();
        arcs.cells[0].arcs = Some(vec!["A->Y".to_string()]);
        assert!(subset_run(&arcs, &committed, &cut).is_err());
    }

    #[test]
    fn failed_table_leaves_the_library_folder_as_it_was() {
        let (outcome, work) = fake_run("failed", &["nand3_2"], &[("FAKE_SILENT_ARC", "B->Y")]);
        let outcome = outcome.unwrap();
        println!("failures: {:?}", outcome.failures);
        assert_eq!(outcome.failures.len(), 1);
        assert!(outcome.failures[0].contains("B->Y") && outcome.failures[0].contains("printed nothing"));

        let lib_dir = work.join("lib");
        let committed = library_path(&lib_dir, Library::Hd, "tt");
        std::fs::create_dir_all(committed.parent().unwrap()).unwrap();
        std::fs::write(&committed, "committed text\n").unwrap();
        let err = finish(&outcome, &lib_dir, &work, "report").unwrap_err();
        assert!(err.message.contains("1 tables failed"), "{err}");
        assert_eq!(std::fs::read_to_string(&committed).unwrap(), "committed text\n");
        assert!(!work.join("report.md").exists());
        assert!(!committed.with_extension("omitted").exists());

        // The same run without the failure writes both
        let (outcome, work) = fake_run("written", &["nand3_2"], &[]);
        let outcome = outcome.unwrap();
        let lib_dir = work.join("lib");
        let written = finish(&outcome, &lib_dir, &work, "report").unwrap();
        assert_eq!(written, vec![library_path(&lib_dir, Library::Hd, "tt")]);
        assert!(std::fs::read_to_string(&written[0]).unwrap().contains("cell (\"sky130_fd_sc_hd__nand3_2\")"));
        assert!(work.join("report.md").exists());
    }
}

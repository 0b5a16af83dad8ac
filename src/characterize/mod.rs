// Table sweeps, refinement and pin capacitance

pub mod refine;
pub mod sweep;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::bench::run::RunSpec;
use crate::kit::header::{self, Header, KitCell};
use crate::kit::{Corner, Library, liberty, netlist};
use crate::liberty::arcs::{self, ArcSpec};
use crate::liberty::{Cell, LibraryOut, Pin, Sense, Table, TimingArc};
use crate::spice::runner::Runner;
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
    pub capacitance: Option<(f64, f64)>,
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
}

pub fn workers() -> usize {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let memory = (MEMORY_BUDGET_MB / DECK_PEAK_MB) as usize;
    cores.min(memory).max(1)
}

/// Characterise every library, corner and cell of a run and build its libraries.
pub fn characterize(run: &RunSpec, root: &Path, work: &Path, floor: bool) -> Result<Outcome> {
    let pdk_root = crate::kit::pdk_root()?;
    let runner = Runner::new(&root.join("decks"), &work.join("ngspice"));
    std::fs::create_dir_all(work.join("netlists"))?;
    let settings = run.settings.clone();
    let limits = Limits::standard();

    // Read the kits and set up every cell
    let mut setups: Vec<CellSetup> = Vec::new();
    let mut kit_cells: Vec<KitCell> = Vec::new();
    let mut headers: BTreeMap<(Library, String), Header> = BTreeMap::new();
    let mut pairs: Vec<PairWork> = Vec::new();
    for &library in &run.libraries {
        let netlist_text = std::fs::read_to_string(library.netlist_path(&pdk_root))
            .map_err(|err| Error::new(format!("{}: {err}", library.netlist_path(&pdk_root).display())))?;
        for corner in &run.corners {
            let kit_path = library.liberty_path(&pdk_root, &corner.kit_corner);
            let kit = liberty::read(&kit_path)?;
            let file = kit_path.display().to_string();
            let kit_header = header::read_header(&kit, &file)?;
            check_corner(&kit_header, corner, &file)?;
            headers.insert((library, corner.name.clone()), kit_header.clone());
            for short in &run.cells {
                let name = library.cell_name(short);
                let kit_cell = header::read_cell(&kit, &file, &name)?;
                let subckt = netlist::find(&netlist_text, library, &name)?;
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
                pairs.extend(cell_pairs(&kit_cell, setup_index, limits)?);
                kit_cells.push(kit_cell);
            }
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
                let capacitance = if round == 0 && state == 0 && pair.wants_capacitance {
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
                    pair.capacitance = Some(capacitance);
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
    if floor {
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
    for (&(library, ref corner_name), kit_header) in &headers {
        let mut cells = Vec::new();
        let mut omitted = Vec::new();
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
                if !matches!(pair.status, PairStatus::Done) {
                    problems.push(format!("{}->{}: {}", pair.input, pair.output, outcome));
                }
                rows.push(TableRow {
                    library,
                    corner: corner_name.clone(),
                    cell: setup.cell.clone(),
                    arc: format!("{}->{}", pair.input, pair.output),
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
            if problems.is_empty() {
                cells.push(build_cell(&kit_cells[setup_index], &cell_pairs.iter().map(|&i| &pairs[i]).collect::<Vec<_>>())?);
            } else {
                omitted.push(format!("{}: {}", setup.cell, problems.join("; ")));
            }
        }
        let mut written_header = kit_header.clone();
        written_header.library = format!("pinor_{}__{}", library.full(), setups_corner(&setups, library, corner_name)?.kit_corner);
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
    Ok(Outcome { libraries, rows, log, workers })
}

fn setups_corner<'a>(setups: &'a [CellSetup], library: Library, corner: &str) -> Result<&'a Corner> {
    setups
        .iter()
        .find(|setup| setup.library == library && setup.corner.name == corner)
        .map(|setup| &setup.corner)
        .ok_or_else(|| Error::new(format!("no cell set up for {library} {corner}")))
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
        if pin.three_state.is_some() {
            return Err(Error::new(format!("{}: three-state outputs have no table deck yet", kit_cell.name)));
        }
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
                capacitance: None,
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

fn build_cell(kit_cell: &KitCell, pairs: &[&PairWork]) -> Result<Cell> {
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
            let measured = pairs
                .iter()
                .find_map(|pair| if pair.input == kit_pin.name { pair.capacitance } else { None })
                .ok_or_else(|| Error::new(format!("{}: input {} has no measured capacitance", kit_cell.name, kit_pin.name)))?;
            pin.rise_capacitance = Some(measured.0);
            pin.fall_capacitance = Some(measured.1);
            let largest_ramp = pairs
                .iter()
                .filter(|pair| pair.input == kit_pin.name)
                .filter_map(|pair| pair.refiner.slews.last().copied())
                .fold(f64::NEG_INFINITY, f64::max);
            pin.max_transition = Some(largest_ramp);
        } else {
            let mut largest_load = f64::INFINITY;
            for pair in pairs.iter().filter(|pair| pair.output == kit_pin.name) {
                largest_load = largest_load.min(*pair.refiner.loads.last().expect("load axis"));
                pin.timings.extend(pair_timings(pair)?);
            }
            if largest_load.is_finite() {
                pin.max_capacitance = Some(largest_load);
            }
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

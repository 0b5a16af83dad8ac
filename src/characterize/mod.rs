// Table sweeps, refinement and pin capacitance

pub mod refine;
pub mod rounds;
pub mod run;
pub mod setup;
pub mod step;
pub mod sweep;
pub mod write;

use std::path::Path;

use crate::kit::Library;
use crate::liberty::Sense;
use crate::liberty::arcs::{ArcKind, ArcSpec};
use crate::spice::runner::Runner;
use crate::{Error, Result};
use refine::{Limits, Miss, Refiner};
use run::RunSpec;
use sweep::{PointKind, PointResult};

pub use write::{Concluded, conclude, finish, library_path, subset_run};

/// Files of a run's store beside `points.csv`: the run itself, and the libraries that it wrote
pub const STORED_RUN: &str = "run.toml";
pub const STORED_LIBRARIES: &str = "libraries.txt";

/// Peak memory of one table deck, used to hold the worker count to the memory budget
pub const DECK_PEAK_MB: u64 = 150;

/// Memory budget of a whole run
pub const MEMORY_BUDGET_MB: u64 = 2048;

/// One simulated point of a pin pair, kept for the run store.
#[derive(Clone, Debug)]
pub struct PointRecord {
    pub state: usize,
    pub kind: PointKind,
    pub slew: f64,
    pub load: f64,
    pub result: PointResult,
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
    pub late_retries: usize,
    pub reruns: usize,
    pub capacitance: Vec<(f64, f64)>,
    pub wants_capacitance: bool,
    /// Input ramp index of the capacitance points: the middle of the kit's slew axis
    pub capacitance_slew: f64,
    /// Capacitance of a three-state output with its driver off, measured with the pair's disable arc
    pub output_capacitance: Vec<(f64, f64)>,
    pub wants_output_capacitance: bool,
    /// Capacitance of a flip-flop's data input, measured with the pair's rising_edge arc
    pub data_capacitance: Vec<(f64, f64)>,
    pub wants_data_capacitance: bool,
    pub records: Vec<PointRecord>,
}

impl PairWork {
    pub fn new(setup_index: usize, spec: ArcSpec, output: String, refiner: Refiner, wants_capacitance: bool, capacitance_slew: f64) -> PairWork {
        let wants_output_capacitance = spec.kind == ArcKind::Disable;
        let wants_data_capacitance = spec.kind == ArcKind::RisingEdge;
        PairWork {
            setup_index,
            input: spec.input.clone(),
            output,
            spec,
            refiner,
            status: PairStatus::Active,
            seconds: 0.0,
            peak_kb: 0,
            late_retries: 0,
            reruns: 0,
            capacitance: Vec::new(),
            wants_capacitance,
            capacitance_slew,
            output_capacitance: Vec::new(),
            wants_output_capacitance,
            data_capacitance: Vec::new(),
            wants_data_capacitance,
            records: Vec::new(),
        }
    }

    /// Side levels of each capacitance point of the input. An enable input is measured in every
    /// state of its arc with the function inputs at the output's rise and at its fall, with the
    /// output's driven level; a combinational input in every side state of its arc.
    pub fn capacitance_states(&self) -> Vec<(usize, Vec<(String, bool)>, Option<bool>)> {
        let mut list = Vec::new();
        for (state, (side, _)) in self.spec.states.iter().enumerate() {
            match &self.spec.levels {
                Some(levels) => {
                    let rise_high = self.spec.kind == ArcKind::Enable;
                    for (edge, driven) in [(0, rise_high), (1, !rise_high)] {
                        let mut values = side.values.clone();
                        values.extend(levels[edge].iter().cloned());
                        list.push((state, values, Some(driven)));
                    }
                }
                None => list.push((state, side.values.clone(), None)),
            }
        }
        list
    }

    /// Side levels of each output capacitance point: the pair's input at the level that turns the
    /// driver off and the function inputs at the output's rise and at its fall.
    pub fn output_capacitance_states(&self) -> Result<Vec<(usize, Vec<(String, bool)>)>> {
        let Some(levels) = &self.spec.levels else { return Ok(Vec::new()) };
        let mut list = Vec::new();
        for (state, (side, sense)) in self.spec.states.iter().enumerate() {
            let off_high = match sense {
                Sense::Positive => true,
                Sense::Negative => false,
                Sense::NonUnate => return Err(Error::new(format!("{}: a side state must have one sense", self.name()))),
            };
            for edge in 0..2 {
                let mut values = side.values.clone();
                values.push((self.input.clone(), off_high));
                values.extend(levels[edge].iter().cloned());
                list.push((state, values));
            }
        }
        Ok(list)
    }

    /// Side levels of each capacitance point of a flip-flop's data input: the clear released and the
    /// clock low, then high.
    pub fn data_capacitance_states(&self) -> Result<Vec<(usize, Vec<(String, bool)>)>> {
        let register = self.spec.register.as_ref().ok_or_else(|| Error::new(format!("{}: the pin pair has no flip-flop", self.name())))?;
        let states = [false, true]
            .into_iter()
            .map(|clock| {
                let mut sides = vec![(register.clear.clone(), register.released()), (register.clock.clone(), clock)];
                sides.sort_by(|a, b| a.0.cmp(&b.0));
                (0, sides)
            })
            .collect();
        Ok(states)
    }

    /// The flip-flop data input's capacitance: the largest over both clock levels.
    pub(super) fn data_capacitance(&self) -> Result<Option<(f64, f64)>> {
        if !self.wants_data_capacitance {
            return Ok(None);
        }
        let wanted = self.data_capacitance_states()?.len();
        if self.data_capacitance.len() != wanted {
            return Err(Error::new(format!(
                "{}: capacitance of the data input was measured in {} of {} clock levels",
                self.name(),
                self.data_capacitance.len(),
                wanted
            )));
        }
        Ok(sweep::largest_capacitance(&self.data_capacitance))
    }

    /// The input's capacitance: the largest over every side state, rise and fall apart.
    pub(super) fn input_capacitance(&self) -> Result<Option<(f64, f64)>> {
        if !self.wants_capacitance {
            return Ok(None);
        }
        let wanted = self.capacitance_states().len();
        if self.capacitance.len() != wanted {
            return Err(Error::new(format!(
                "{}->{}: capacitance was measured in {} of {} side states",
                self.input,
                self.output,
                self.capacitance.len(),
                wanted
            )));
        }
        Ok(sweep::largest_capacitance(&self.capacitance))
    }

    /// The three-state output's capacitance with its driver off: the largest over its states.
    pub(super) fn output_capacitance(&self) -> Result<Option<(f64, f64)>> {
        if !self.wants_output_capacitance {
            return Ok(None);
        }
        let wanted = self.output_capacitance_states()?.len();
        if self.output_capacitance.len() != wanted || wanted == 0 {
            return Err(Error::new(format!(
                "{}: capacitance of {} with its driver off was measured in {} of {} states",
                self.name(),
                self.output,
                self.output_capacitance.len(),
                wanted
            )));
        }
        Ok(sweep::largest_capacitance(&self.output_capacitance))
    }

    /// The pin pair, and for an enable or disable arc its kind, which tells apart the two arcs of one pair
    pub fn name(&self) -> String {
        match self.spec.kind {
            ArcKind::Combinational => format!("{}->{}", self.input, self.output),
            ArcKind::Enable => format!("{}->{} enable", self.input, self.output),
            ArcKind::Disable => format!("{}->{} disable", self.input, self.output),
            ArcKind::RisingEdge => format!("{}->{} rising_edge", self.input, self.output),
            ArcKind::Clear => format!("{}->{} clear", self.input, self.output),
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
    pub reruns: usize,
    pub unseen: Option<Miss>,
    pub outcome: String,
    pub floor_seconds: Option<f64>,
}

pub struct Outcome {
    pub libraries: Vec<write::Written>,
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
    /// Also time the final grid points alone, for the ratio to the floor
    pub floor: bool,
    pub simulator: Simulator,
}

pub fn workers() -> usize {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let memory = (MEMORY_BUDGET_MB / DECK_PEAK_MB) as usize;
    cores.min(memory).max(1)
}

/// Characterise every library, corner and cell of a run and build its libraries. Every simulated
/// point goes to the run store (`points.csv` in the work folder) with the settings it ran with.
pub fn characterize(run: &RunSpec, root: &Path, work: &Path, options: &Options) -> Result<Outcome> {
    let pdk_root = crate::kit::pdk_root()?;
    let mut runner = Runner::new(&root.join("decks"), &work.join("ngspice"));
    runner.program = options.simulator.program.clone();
    runner.environment = options.simulator.environment.clone();
    let limits = Limits::standard();
    let workers = workers();
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(workers)
        .build()
        .map_err(|err| Error::new(format!("worker pool: {err}")))?;

    let mut cells = setup::set_up(run, &pdk_root, work, limits)?;
    rounds::sweep(&mut cells, &runner, &run.settings, &pool, limits)?;
    let floors = if options.floor { rounds::floor(&cells, &runner, &run.settings, &pool, workers)? } else { Default::default() };
    std::fs::write(work.join("points.csv"), write::points_csv(&cells))?;
    std::fs::write(work.join(STORED_RUN), run.to_toml()?)?;

    let (libraries, rows, failures) = write::assemble(run, &cells, &floors)?;
    let log = runner.log.lock().expect("runner log").clone();
    Ok(Outcome { libraries, rows, log, workers, failures, partial: cells.partial })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::{KitCell, KitPin, KitTable, KitTiming, kit_header};
    use crate::kit::Corner;
    use crate::liberty::{Cell, Sense, TimingArc};
    use refine::{Measured, Step};
    use run::CellRequest;
    use setup::{cell_pairs, check_corner, choose_pairs};
    use std::path::PathBuf;
    use write::build_cell;

    const SLEWS: [f64; 3] = [0.01, 0.1, 1.5];

    fn kit_pin(name: &str, direction: &str, function: Option<&str>) -> KitPin {
        KitPin {
            name: name.to_string(),
            direction: direction.to_string(),
            clock: false,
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
        KitCell { name: "nokit__cell".to_string(), area: 1.0, sequential: false, ff: None, pg_pins: Vec::new(), pins, timings }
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
            pair.capacitance = (0..pair.capacitance_states().len()).map(|state| (0.002 + 0.001 * state as f64, 0.003)).collect();
            pair.output_capacitance = (0..pair.output_capacitance_states().unwrap().len()).map(|state| (0.0025, 0.002 + 0.001 * state as f64)).collect();
        }
    }

    /// ebufn_2's pins with the A arc and the TE_B enable and disable arcs, each on its own load axis.
    fn three_state_kit_cell(a_loads: &[f64], enable_loads: &[f64], disable_loads: &[f64]) -> KitCell {
        let mut cell = kit_cell("A", &[("A", a_loads), ("TE_B", enable_loads)]);
        let z = cell.pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
        z.name = "Z".to_string();
        z.three_state = Some("TE_B".to_string());
        for timing in &mut cell.timings {
            timing.pin = "Z".to_string();
        }
        cell.timings[1].timing_type = Some("three_state_enable".to_string());
        let mut disable = cell.timings[1].clone();
        disable.timing_type = Some("three_state_disable".to_string());
        disable.tables[0].index_2 = disable_loads.to_vec();
        disable.tables[0].values = vec![vec![0.1; disable_loads.len()]; SLEWS.len()];
        cell.timings.push(disable);
        cell
    }

    #[test]
    fn three_state_output_picks_its_limits_over_all_three_arcs_in_both_orders() {
        let short: &[f64] = &[0.0005, 0.01, 0.2];
        let long: &[f64] = &[0.0005, 0.01, 0.26];
        for (a, enable, disable, shortest) in [(short, long, long, "A"), (long, short, long, "enable"), (long, long, short, "disable")] {
            let cell = built(&three_state_kit_cell(a, enable, disable));
            let z = cell.pins.iter().find(|pin| pin.name == "Z").unwrap();
            let largest = model(1.5, 0.26, 0).rise_transition;
            println!("{shortest} axis shortest: max_capacitance {:?}, max_transition {:?}", z.max_capacitance, z.max_transition);
            assert_eq!(z.max_capacitance, Some(0.2));
            assert!((z.max_transition.unwrap() - largest).abs() < 1e-12, "{:?} against {largest}", z.max_transition);
            let kinds: Vec<&str> = z.timings.iter().map(|arc| arc.timing_type.as_str()).collect();
            assert_eq!(kinds, ["combinational", "three_state_enable", "three_state_disable"]);

            // The largest output capacitance of the two A levels, rise and fall apart
            assert_eq!((z.rise_capacitance, z.fall_capacitance), (Some(0.0025), Some(0.003)));
            let te_b = cell.pins.iter().find(|pin| pin.name == "TE_B").unwrap();
            assert_eq!((te_b.rise_capacitance, te_b.fall_capacitance), (Some(0.003), Some(0.003)));
        }

        // A three-state output without its capacitance fails
        let kit = three_state_kit_cell(short, long, long);
        let mut pairs = cell_pairs(&kit, 0, Limits::standard()).unwrap();
        fill(&mut pairs);
        pairs.iter_mut().find(|pair| pair.spec.kind == ArcKind::Disable).unwrap().output_capacitance.pop();
        let err = build_cell(&kit, &pairs.iter().collect::<Vec<_>>(), true).unwrap_err();
        println!("{err}");
        assert!(err.message.contains("capacitance of Z with its driver off was measured in 1 of 2 states"), "{err}");
    }

    fn built(cell: &KitCell) -> Cell {
        let mut pairs = cell_pairs(cell, 0, Limits::standard()).unwrap();
        fill(&mut pairs);
        build_cell(cell, &pairs.iter().collect::<Vec<_>>(), true).unwrap()
    }

    #[test]
    fn pair_of_a_falling_kind_writes_no_rise_tables_and_the_cell_keeps_its_flip_flop() {
        println!("building a cell whose one pair is of a kind that only falls");
        let loads: &[f64] = &[0.0005, 0.01, 0.26];
        let mut kit = kit_cell("A", &[("A", loads)]);
        kit.pins[0].clock = true;
        let ff = crate::liberty::FlipFlop {
            state: "IQ".to_string(),
            state_inverted: "IQ_N".to_string(),
            clocked_on: "A".to_string(),
            next_state: "A".to_string(),
            clear: None,
            preset: None,
        };
        let mut pairs = cell_pairs(&kit, 0, Limits::standard()).unwrap();
        kit.ff = Some(ff.clone());
        fill(&mut pairs);
        pairs[0].spec.kind = ArcKind::Clear;
        let cell = build_cell(&kit, &pairs.iter().collect::<Vec<_>>(), true).unwrap();

        let y = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
        let arc = &y.timings[0];
        println!("  {} arc: cell_rise {:?}, rise_transition {:?}", arc.timing_type, arc.cell_rise.is_some(), arc.rise_transition.is_some());
        assert_eq!(arc.timing_type, "clear");
        assert!(arc.cell_rise.is_none() && arc.rise_transition.is_none());
        let largest_fall = arc.fall_transition.values.iter().flatten().copied().fold(f64::NEG_INFINITY, f64::max);
        println!("  max_transition {:?}, largest fall_transition {largest_fall}", y.max_transition);
        assert_eq!(y.max_transition, Some(largest_fall));
        assert!(largest_fall < model(1.5, 0.26, 0).rise_transition);
        assert_eq!(cell.ff, Some(ff));
        assert!(cell.pins[0].clock && !y.clock);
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
        let rise = |arc: &TimingArc| arc.cell_rise.clone().unwrap().values;
        let (state_0, state_1) = (rise(from_a0[1]), rise(from_a0[2]));
        assert!(state_0[0][0] > state_1[0][0]);
        assert_eq!(rise(from_a0[0]), state_0);
        assert_eq!(from_a0[0].cell_fall.values, from_a0[2].cell_fall.values);

        // An input with one side state gets one arc and no when
        let nand = built(&kit_cell("!(A&B)", &[("A", loads), ("B", loads)]));
        let arcs = &nand.pins.iter().find(|pin| pin.name == "Y").unwrap().timings;
        assert_eq!(arcs.len(), 2);
        assert!(arcs.iter().all(|arc| arc.when.is_none() && arc.sdf_cond.is_none()));
    }

    #[test]
    fn non_unate_select_writes_the_largest_of_both_states_in_both_orders() {
        // S follows to Y negatively with A0 low and A1 high, positively with A0 high and A1 low
        let loads: &[f64] = &[0.0005, 0.01, 0.26];
        let kit = kit_cell("(!A0&!S) | (!A1&S)", &[("A0", loads), ("A1", loads), ("S", loads)]);
        for slower in [0, 1] {
            let mut pairs = cell_pairs(&kit, 0, Limits::standard()).unwrap();
            fill(&mut pairs);
            let select = pairs.iter_mut().find(|pair| pair.input == "S").unwrap();
            assert_eq!(select.spec.sense, Sense::NonUnate);

            // Give the chosen state the larger rise and the other the larger fall, entry by entry
            let states: Vec<(f64, f64)> = select.refiner.simulated().map(|(slew, load, _)| (slew, load)).collect();
            let mut refiner = Refiner::new(2, &select.refiner.slews, &select.refiner.loads, Limits::standard()).unwrap();
            for (slew, load) in states {
                let base = model(slew, load, 0);
                let larger = Measured { cell_rise: base.cell_rise + 0.01, fall_transition: base.fall_transition + 0.001, ..base };
                let smaller = Measured { cell_fall: base.cell_fall + 0.02, rise_transition: base.rise_transition + 0.003, ..base };
                let both = if slower == 0 { vec![larger, smaller] } else { vec![smaller, larger] };
                refiner.absorb(slew, load, both).unwrap();
            }
            refiner.slews = select.refiner.slews.clone();
            refiner.loads = select.refiner.loads.clone();
            select.refiner = refiner;

            let cell = build_cell(&kit, &pairs.iter().collect::<Vec<_>>(), true).unwrap();
            let y = cell.pins.iter().find(|pin| pin.name == "Y").unwrap();
            let from_s: Vec<&TimingArc> = y.timings.iter().filter(|arc| arc.related_pin == "S").collect();
            println!("slower rise in state {slower}: S arcs {:?}", from_s.iter().map(|arc| (arc.timing_sense, arc.when.clone())).collect::<Vec<_>>());
            assert_eq!(from_s.len(), 3);
            assert_eq!((from_s[0].timing_sense, from_s[0].when.as_deref()), (Sense::NonUnate, None));
            assert_eq!((from_s[1].timing_sense, from_s[1].when.as_deref()), (Sense::Negative, Some("!A0&A1")));
            assert_eq!((from_s[2].timing_sense, from_s[2].when.as_deref()), (Sense::Positive, Some("A0&!A1")));
            let (rise_state, fall_state) = (from_s[1 + slower], from_s[2 - slower]);
            assert_eq!(from_s[0].cell_rise, rise_state.cell_rise);
            assert_eq!(from_s[0].fall_transition.values, rise_state.fall_transition.values);
            assert_eq!(from_s[0].cell_fall.values, fall_state.cell_fall.values);
            assert_eq!(from_s[0].rise_transition, fall_state.rise_transition);
            assert_ne!(from_s[1].cell_rise, from_s[2].cell_rise);
        }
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

    #[test]
    fn capacitance_ramp_is_the_middle_of_the_kit_slew_axis() {
        // An odd axis takes its middle point, an even one the lower of its two middle points
        let loads: &[f64] = &[0.0005, 0.01, 0.26];
        let odd = cell_pairs(&kit_cell("!A", &[("A", loads)]), 0, Limits::standard()).unwrap();
        println!("capacitance ramp of a {:?} axis: {}", SLEWS, odd[0].capacitance_slew);
        assert_eq!(odd[0].capacitance_slew, 0.1);
        let mut even = kit_cell("!A", &[("A", loads)]);
        for table in &mut even.timings[0].tables {
            table.index_1 = vec![0.01, 0.05, 0.3, 1.5];
            table.values = vec![vec![0.1; loads.len()]; 4];
        }
        let pairs = cell_pairs(&even, 0, Limits::standard()).unwrap();
        println!("capacitance ramp of a 4-point axis: {}", pairs[0].capacitance_slew);
        assert_eq!(pairs[0].capacitance_slew, 0.05);
    }

    #[test]
    fn committed_select_capacitance_differs_by_edge() {
        // The Miller charge of mux2i_1 S flows mostly on its rising edge, as the kit's tables have it
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/hd/tt.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        let library = crate::liberty::reader::read(&text, &path.display().to_string()).unwrap();
        let cell = library.cells.iter().find(|cell| cell.name == "sky130_fd_sc_hd__mux2i_1").expect("mux2i_1 is written");
        let select = cell.pins.iter().find(|pin| pin.name == "S").unwrap();
        let (rise, fall) = (select.rise_capacitance.unwrap(), select.fall_capacitance.unwrap());
        println!("committed hd mux2i_1 S: rise {rise} pF, fall {fall} pF");
        assert!((rise - fall).abs() > 0.02 * rise.max(fall), "rise {rise} and fall {fall} pF are one number");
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

    /// A deck of a run, from the folder of whichever worker ran it
    fn deck_of(work: &Path, name: &str) -> String {
        let folders = std::fs::read_dir(work.join("ngspice")).unwrap();
        let found: Vec<PathBuf> = folders.map(|entry| entry.unwrap().path().join(name)).filter(|path| path.exists()).collect();
        assert_eq!(found.len(), 1, "{name} must be in one worker folder: {found:?}");
        std::fs::read_to_string(&found[0]).unwrap()
    }

    #[test]
    fn cells_without_a_deck_are_left_out_and_the_others_written() {
        let (outcome, _) = fake_run("unsupported", &["nand3_2", "ebufn_2", "dlxtp_1"], &[]);
        let outcome = outcome.unwrap();
        assert!(outcome.failures.is_empty(), "{:?}", outcome.failures);
        let (_, _, library, omitted) = &outcome.libraries[0];
        let names: Vec<&str> = library.cells.iter().map(|cell| cell.name.as_str()).collect();
        println!("written {names:?}, left out {omitted:?}");
        assert_eq!(names, ["sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__ebufn_2"]);
        assert_eq!(omitted.len(), 1);
        assert!(omitted.iter().any(|line| line.contains("dlxtp_1: not characterised: latches and state tables have no deck yet")));
    }

    #[test]
    fn cell_whose_netlist_the_models_cannot_bin_is_left_out_and_a_crash_fails() {
        let (outcome, _) = fake_run("unbinned", &["dfrtp_1"], &[("FAKE_MODE", "unbinned")]);
        let outcome = outcome.unwrap();
        let (_, _, library, omitted) = &outcome.libraries[0];
        println!("failures {:?}, left out {omitted:?}", outcome.failures);
        assert!(outcome.failures.is_empty() && library.cells.is_empty());
        assert_eq!(omitted.len(), 1);
        assert!(omitted[0].contains("sky130_fd_sc_hd__dfrtp_1: CLK->Q rising_edge: left out: the kit's netlist does not simulate with this run's models"), "{}", omitted[0]);
        assert!(omitted[0].contains("could not find a valid modelname"), "{}", omitted[0]);

        // Any other crash still fails the run
        let (outcome, _) = fake_run("crashed", &["nand3_2"], &[("FAKE_MODE", "crash")]);
        let outcome = outcome.unwrap();
        println!("failures {:?}", outcome.failures);
        assert_eq!(outcome.failures.len(), 3);
    }

    #[test]
    fn flip_flop_gets_its_edge_and_clear_arcs_its_ff_group_and_every_pin_capacitance() {
        let (outcome, work) = fake_run("flip-flop", &["dfrtp_1"], &[]);
        let outcome = outcome.unwrap();
        assert!(outcome.failures.is_empty(), "{:?}", outcome.failures);
        let cell = &outcome.libraries[0].2.cells[0];
        let ff = cell.ff.as_ref().expect("the ff group is written");
        println!("ff {ff:?}");
        assert_eq!((ff.clocked_on.as_str(), ff.next_state.as_str(), ff.clear.as_deref()), ("CLK", "D", Some("!RESET_B")));
        let q = cell.pins.iter().find(|pin| pin.name == "Q").unwrap();
        assert_eq!(q.function.as_deref(), Some("IQ"));
        let arcs: Vec<(&str, &str, Sense, Option<&str>, bool)> = q
            .timings
            .iter()
            .map(|arc| (arc.related_pin.as_str(), arc.timing_type.as_str(), arc.timing_sense, arc.when.as_deref(), arc.cell_rise.is_some()))
            .collect();
        println!("Q arcs {arcs:?}");
        assert_eq!(
            arcs,
            [
                ("CLK", "rising_edge", Sense::NonUnate, None, true),
                ("RESET_B", "clear", Sense::Positive, None, false),
                ("RESET_B", "clear", Sense::Positive, Some("!CLK&!D"), false),
                ("RESET_B", "clear", Sense::Positive, Some("!CLK&D"), false),
                ("RESET_B", "clear", Sense::Positive, Some("CLK&!D"), false),
                ("RESET_B", "clear", Sense::Positive, Some("CLK&D"), false),
            ]
        );

        // Every input has its charge, and only the clock is a clock
        for pin in cell.pins.iter().filter(|pin| pin.direction == "input") {
            println!("{}: rise {:?} fall {:?}, clock {}, max_transition {:?}", pin.name, pin.rise_capacitance, pin.fall_capacitance, pin.clock, pin.max_transition);
            assert!(pin.rise_capacitance.is_some() && pin.fall_capacitance.is_some());
            assert_eq!(pin.clock, pin.name == "CLK");
            assert_eq!(pin.max_transition, Some(1.5));
        }
        let points = std::fs::read_to_string(work.join("points.csv")).unwrap();
        let capacitance_rows = points.lines().filter(|line| line.contains(",capacitance,")).count();
        assert_eq!(capacitance_rows, 2 + 2 + 4, "CLK in both data levels, D in both clock levels, RESET_B in four states");
    }

    #[test]
    fn three_state_cell_gets_its_enable_and_disable_arcs_and_an_output_capacitance() {
        // The fake's charge grows with the inputs held high on a rise and low on a fall, so each pin's
        // largest rise and fall come from different A levels
        let (outcome, work) = fake_run("three-state", &["ebufn_2"], &[("FAKE_CHARGE_BY_SIDES", "1")]);
        let outcome = outcome.unwrap();
        assert!(outcome.failures.is_empty(), "{:?}", outcome.failures);
        let cell = &outcome.libraries[0].2.cells[0];
        let z = cell.pins.iter().find(|pin| pin.name == "Z").unwrap();
        let arcs: Vec<(&str, &str, Sense, Option<&str>)> =
            z.timings.iter().map(|arc| (arc.related_pin.as_str(), arc.timing_type.as_str(), arc.timing_sense, arc.when.as_deref())).collect();
        println!("Z arcs {arcs:?}, three_state {:?}", z.three_state);
        assert_eq!(
            arcs,
            [
                ("A", "combinational", Sense::Positive, None),
                ("TE_B", "three_state_enable", Sense::Negative, None),
                ("TE_B", "three_state_disable", Sense::Positive, None)
            ]
        );
        assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));

        // Z: A high gives the larger rise (three inputs high) and A low the larger fall
        let close = |value: Option<f64>, want: f64| value.is_some_and(|value| (value - want).abs() < 1e-12);
        println!("Z rise {:?} fall {:?}", z.rise_capacitance, z.fall_capacitance);
        assert!(close(z.rise_capacitance, 0.015) && close(z.fall_capacitance, 0.010));
        let te_b = cell.pins.iter().find(|pin| pin.name == "TE_B").unwrap();
        let a = cell.pins.iter().find(|pin| pin.name == "A").unwrap();
        println!("TE_B rise {:?} fall {:?}, A rise {:?} fall {:?}", te_b.rise_capacitance, te_b.fall_capacitance, a.rise_capacitance, a.fall_capacitance);
        assert!(close(te_b.rise_capacitance, 0.010) && close(te_b.fall_capacitance, 0.010));
        assert!(close(a.rise_capacitance, 0.005) && close(a.fall_capacitance, 0.010));

        // Both A levels were measured for TE_B and for Z, so each deck holds four capacitance points
        let deck = deck_of(&work, "hd_tt_ebufn_2_r0_0.sp");
        assert_eq!(deck.matches("capacitance with its driver off").count(), 2);
        assert_eq!(deck.matches("charge over swing from the enable source").count(), 2);
        let points = std::fs::read_to_string(work.join("points.csv")).unwrap();
        assert_eq!(points.lines().filter(|line| line.contains(",output_capacitance,")).count(), 2);
    }

    #[test]
    fn capacitance_of_a_pin_is_its_largest_state_rise_and_fall_apart() {
        // The fake's charge grows with the high side inputs on a rise and the low ones on a fall, so
        // B1's largest rise comes from A1 or A2 high and its largest fall from both low
        let (outcome, work) = fake_run("capacitance", &["a21oi_4"], &[("FAKE_CHARGE_BY_SIDES", "1")]);
        let outcome = outcome.unwrap();
        let cell = &outcome.libraries[0].2.cells[0];

        // The charge runs over the ramp of the kit axis' middle point, 0.122474 ns over 0.6 in hd
        let deck = deck_of(&work, "hd_tt_a21oi_4_r0_0.sp");
        let windows: Vec<&str> = deck.lines().filter(|line| line.starts_with("meas tran q_first")).collect();
        println!("charge windows {windows:?}");
        assert!(!windows.is_empty());
        assert!(windows.iter().all(|line| line.ends_with("from=1.000000e-12 to=2.051233e-10")), "{windows:?}");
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
        sample.cells.retain(|request| request.library == Library::Hd && request.corner.name == "tt" && request.cell == "nand3_2");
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

        // The store names the run and the libraries it wrote
        let listed = std::fs::read_to_string(work.join(STORED_LIBRARIES)).unwrap();
        println!("stored libraries: {listed}");
        assert_eq!(listed, format!("hd tt {}\n", written[0].display()));
        let stored = RunSpec::parse(&std::fs::read_to_string(work.join(STORED_RUN)).unwrap(), "stored run").unwrap();
        assert_eq!((stored.name.as_str(), stored.cells.len()), ("written", 1));
    }
}

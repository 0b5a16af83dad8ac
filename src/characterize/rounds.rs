// Rounds of cell decks

use std::collections::BTreeMap;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering as AtomicOrdering};

use super::refine::{Limits, Measured, Refiner, Step};
use super::setup::Cells;
use super::step::{self, Settings};
use super::sweep::{CellJob, CellResult, CellSetup, DeckPoint, PointKind, PointPlan};
use super::{PairStatus, PairWork, PointRecord};
use crate::kit::Corner;
use crate::liberty::Sense;
use crate::liberty::arcs::ArcKind;
use crate::spice::runner::Runner;
use crate::{Error, Result};

/// Output time estimate before any point of a table is known: a drive resistance at tt in ohms,
/// scaled by corner, that overestimates every cell of the set so that late retries stay rare.
const FIRST_GUESS_OHMS: f64 = 10e3;

/// Delay at tt before a flip-flop's output moves at all, for the same first guess
const FIRST_GUESS_SEQUENTIAL_S: f64 = 0.5e-9;

/// What ngspice says of a device whose width or length lies in no bin of its model
const UNBINNED: &str = "could not find a valid modelname";

/// Decks a round of a flip-flop is split into. Each of its transients runs through the state-setting
/// edges at the point's own step, so one deck would hold a worker for tens of minutes while the
/// others wait.
const SEQUENTIAL_DECKS: usize = 8;

fn corner_scale(corner: &Corner) -> f64 {
    match corner.name.as_str() {
        "ss" => 2.5,
        "ff" => 0.7,
        _ => 1.0,
    }
}

/// Run rounds until every pin pair is done, refused or failed. Each round is one deck a cell.
pub fn sweep(cells: &mut Cells, runner: &Runner, settings: &Settings, pool: &rayon::ThreadPool, limits: Limits) -> Result<()> {
    let setups = &cells.setups;
    let pairs = &mut cells.pairs;
    let mut round = 0;
    loop {
        // Plan one deck a cell
        let mut jobs = Vec::new();
        for (setup_index, setup) in setups.iter().enumerate() {
            let mut points = Vec::new();
            for (pair_index, pair) in pairs.iter().enumerate() {
                if pair.setup_index == setup_index && matches!(pair.status, PairStatus::Active) {
                    points.extend(plan_points(setup, pair, pair_index, settings)?);
                }
            }
            if points.is_empty() {
                continue;
            }
            let label = format!("{}_{}_{}_r{round}", setup.library, setup.corner.name, short_name(&setup.cell));
            let sequential = points.iter().any(|point| point.register.is_some());
            let decks = if sequential { SEQUENTIAL_DECKS.min(points.len()) } else { 1 };
            if decks == 1 {
                jobs.push(CellJob { setup, label, points });
                continue;
            }

            for (part, points) in deal(points, decks).into_iter().enumerate() {
                jobs.push(CellJob { setup, label: format!("{label}_d{part}"), points });
            }
        }
        if jobs.is_empty() {
            return Ok(());
        }
        eprintln!("pinor: round {round}: {} decks, {} points", jobs.len(), jobs.iter().map(|job| job.points.len()).sum::<usize>());

        let costs: Vec<f64> = jobs.iter().map(|job| expected_seconds(job, pairs)).collect();
        let results = run_dearest_first(&jobs, &costs, pool, |job| job.run(runner, settings));
        for (job, result) in jobs.iter().zip(results) {
            gather(pairs, job, result);
        }
        for pair in pairs.iter_mut() {
            judge(pair, limits);
        }
        round += 1;
    }
}

/// Points of one pin pair for the next round, in every side state. A pair with nothing simulated
/// starts with its pilot points at the pilot step, and its capacitance points beside them. Every
/// later point takes its maximum step from the output times expected from the points around it.
fn plan_points(setup: &CellSetup, pair: &PairWork, pair_index: usize, settings: &Settings) -> Result<Vec<DeckPoint>> {
    let refiner = &pair.refiner;
    let pilot = refiner.simulated_points() == 0;
    let needed = if pilot { step::pilot_points(&refiner.slews, &refiner.loads) } else { refiner.needed() };
    let derate = setup.derate();
    let time_scale = setup.header.time_scale_s();
    let sequential = pair.spec.register.is_some();

    let mut points = Vec::new();
    for (state, (_, sense)) in pair.spec.states.iter().enumerate() {
        let positive = match (sense, pair.spec.kind) {
            (Sense::NonUnate, _) => return Err(Error::new(format!("{}: a side state must have one sense", pair.name()))),
            (_, ArcKind::Enable | ArcKind::Disable | ArcKind::RisingEdge | ArcKind::Clear) => true,
            (sense, ArcKind::Combinational) => *sense == Sense::Positive,
        };
        let times = |measured: &Measured| match pair.spec.kind {
            ArcKind::Clear => [measured.fall_transition * derate * time_scale; 2],
            _ => step::output_times(measured, positive, derate, time_scale),
        };
        for &(slew, load) in &needed {
            let maxstep = match step::expected_times(refiner, state, slew, load, &times) {
                Some(expected) if !pilot => [settings.maxstep(expected[0])?, settings.maxstep(expected[1])?],
                _ => [settings.pilot_maxstep; 2],
            };
            let plan = PointPlan { slew, load, window: window(setup, refiner, slew, load, sequential)? };
            points.push(deck_point(setup, pair, pair_index, state, PointKind::Table, plan, maxstep, false));
        }

        // Measure the charge at the middle ramp of the kit's grid, with the output left to settle
        if pilot && pair.wants_capacitance && pair.spec.levels.is_none() {
            let (slew, load) = (pair.capacitance_slew, refiner.loads[0]);
            let plan = PointPlan { slew, load, window: 4.0 * window(setup, refiner, slew, load, sequential)? };
            points.push(deck_point(setup, pair, pair_index, state, PointKind::Capacitance, plan, [settings.pilot_maxstep; 2], false));
        }
    }

    // Measure an enable input in both driven levels, and the three-state output with its driver off
    if pilot && pair.spec.levels.is_some() {
        let (slew, load) = (pair.capacitance_slew, refiner.loads[0]);
        let window = 4.0 * window(setup, refiner, slew, load, sequential)?;
        if pair.wants_capacitance {
            for (state, sides, driven_high) in pair.capacitance_states() {
                let plan = PointPlan { slew, load, window };
                let point = deck_point(setup, pair, pair_index, state, PointKind::Capacitance, plan, [settings.pilot_maxstep; 2], false);
                points.push(DeckPoint { sides, edge_sides: [Vec::new(), Vec::new()], driven_high, ..point });
            }
        }

        // Drive the flip-flop's data in both clock levels
        if pair.wants_data_capacitance {
            for (state, sides) in pair.data_capacitance_states()? {
                let plan = PointPlan { slew, load, window };
                let point = deck_point(setup, pair, pair_index, state, PointKind::Capacitance, plan, [settings.pilot_maxstep; 2], false);
                let data = pair.spec.register.as_ref().map(|register| register.data.clone()).unwrap_or_default();
                points.push(DeckPoint { input: data, sides, edge_sides: [Vec::new(), Vec::new()], ..point });
            }
        }

        // Drive the three-state output itself, with no load beside it
        if pair.wants_output_capacitance {
            for (state, sides) in pair.output_capacitance_states()? {
                let plan = PointPlan { slew, load: 0.0, window };
                let point = deck_point(setup, pair, pair_index, state, PointKind::OutputCapacitance, plan, [settings.pilot_maxstep; 2], false);
                points.push(DeckPoint { sides, edge_sides: [Vec::new(), Vec::new()], ..point });
            }
        }
    }
    Ok(points)
}

pub fn deck_point(
    setup: &CellSetup,
    pair: &PairWork,
    pair_index: usize,
    state: usize,
    kind: PointKind,
    plan: PointPlan,
    maxstep: [f64; 2],
    rerun: bool,
) -> DeckPoint {
    let (side_state, sense) = &pair.spec.states[state];
    let longest = pair.refiner.slews.last().copied().unwrap_or(0.0);
    DeckPoint {
        pair: pair_index,
        state,
        input: pair.input.clone(),
        output: pair.output.clone(),
        sides: side_state.values.clone(),
        sense: *sense,
        kind,
        plan,
        maxstep,
        rerun,
        arc: pair.spec.kind,
        edge_sides: [pair.spec.edge_levels(0).to_vec(), pair.spec.edge_levels(1).to_vec()],
        driven_high: None,
        register: pair.spec.register.clone(),
        lead: longest * setup.header.time_scale_s(),
        variant: None,
    }
}

/// Model load of a deck in ngspice seconds, for ordering decks only
const MODEL_LOAD_S: f64 = 10.0;

/// Seconds a point before a pin pair has any, for ordering decks only: a flip-flop point runs its
/// state-setting edges too
const FIRST_GUESS_POINT_S: f64 = 0.1;
const FIRST_GUESS_SEQUENTIAL_POINT_S: f64 = 1.0;

/// A deck's expected ngspice seconds: each point at its pin pair's mean seconds a point so far, or
/// a first guess scaled by corner, and one model load
fn expected_seconds(job: &CellJob, pairs: &[PairWork]) -> f64 {
    let scale = corner_scale(&job.setup.corner);
    let point_seconds = |point: &DeckPoint| {
        let records = &pairs[point.pair].records;
        if records.is_empty() {
            let guess = if point.register.is_some() { FIRST_GUESS_SEQUENTIAL_POINT_S } else { FIRST_GUESS_POINT_S };
            guess * scale
        } else {
            records.iter().map(|record| record.result.seconds).sum::<f64>() / records.len() as f64
        }
    };
    MODEL_LOAD_S + job.points.iter().map(point_seconds).sum::<f64>()
}

/// Deck order of a round, dearest first and in planned order between equal costs
fn dearest_first(costs: &[f64]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..costs.len()).collect();
    order.sort_by(|&a, &b| costs[b].total_cmp(&costs[a]).then(a.cmp(&b)));
    order
}

/// Run every deck of a round on the pool, each worker taking the dearest deck left, and return the
/// results in the decks' own order. Rounds wait for their last deck, so a long deck that starts
/// last holds every other worker idle.
/// Run jobs on the pool, each worker taking the dearest job left, and give their results in the jobs' order
pub fn run_dearest_first<J: Sync, T: Send>(jobs: &[J], costs: &[f64], pool: &rayon::ThreadPool, run: impl Fn(&J) -> T + Sync) -> Vec<T> {
    let order = dearest_first(costs);
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<T>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
    pool.scope(|scope| {
        for _ in 0..pool.current_num_threads() {
            scope.spawn(|_| {
                while let Some(&index) = order.get(next.fetch_add(1, AtomicOrdering::SeqCst)) {
                    let result = run(&jobs[index]);
                    *slots[index].lock().unwrap_or_else(|poisoned| poisoned.into_inner()) = Some(result);
                }
            });
        }
    });
    slots
        .into_iter()
        .map(|slot| slot.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner()).expect("every deck of the round ran"))
        .collect()
}

/// Deal a cell's points round its decks so that each deck gets its share of every pin pair. Every
/// side state of one pin pair's ramp and load goes to the same deck, because a point is taken into
/// its table only with all its states.
fn deal(points: Vec<DeckPoint>, decks: usize) -> Vec<Vec<DeckPoint>> {
    let mut parts: Vec<Vec<DeckPoint>> = vec![Vec::new(); decks];
    let mut seen: Vec<(usize, PointKind, u64, u64)> = Vec::new();
    for point in points {
        let key = (point.pair, point.kind, point.plan.slew.to_bits(), point.plan.load.to_bits());
        let at = match seen.iter().position(|known| *known == key) {
            Some(at) => at,
            None => {
                seen.push(key);
                seen.len() - 1
            }
        };
        parts[at % decks].push(point);
    }
    parts.retain(|part| !part.is_empty());
    parts
}

/// Take a cell deck's results into its pin pairs. A failed deck fails every pair in it, and a
/// failed point its own pair.
fn gather(pairs: &mut [PairWork], job: &CellJob, result: Result<CellResult>) {
    let result = match result {
        Ok(result) => result,
        Err(err) => {
            // A netlist that the models cannot bin leaves its cell out, named with ngspice's words
            let status = if err.message.contains(UNBINNED) {
                PairStatus::Refused(format!("the kit's netlist does not simulate with this run's models: {}", err.message))
            } else {
                PairStatus::Failed(err.message.clone())
            };
            for point in &job.points {
                if matches!(pairs[point.pair].status, PairStatus::Active) {
                    pairs[point.pair].status = status.clone();
                }
            }
            return;
        }
    };

    let mut collected: BTreeMap<usize, Vec<(f64, f64, Vec<Option<Measured>>)>> = BTreeMap::new();
    for (point, outcome) in job.points.iter().zip(result.points) {
        let pair = &mut pairs[point.pair];
        pair.peak_kb = pair.peak_kb.max(result.peak_kb);
        let done = match outcome {
            Ok(done) => done,
            Err(err) => {
                if matches!(pair.status, PairStatus::Active) {
                    pair.status = PairStatus::Failed(err.message);
                }
                continue;
            }
        };
        pair.seconds += done.seconds;
        pair.late_retries += done.late_retries;
        pair.reruns += usize::from(done.settings.rerun);
        match point.kind {
            PointKind::Capacitance if point.input == pair.input => pair.capacitance.extend(done.capacitance),
            PointKind::Capacitance => pair.data_capacitance.extend(done.capacitance),
            PointKind::OutputCapacitance => pair.output_capacitance.extend(done.capacitance),
            PointKind::Table => {
                let states = pair.spec.states.len();
                let list = collected.entry(point.pair).or_default();
                let at = match list.iter().position(|(slew, load, _)| *slew == point.plan.slew && *load == point.plan.load) {
                    Some(at) => at,
                    None => {
                        list.push((point.plan.slew, point.plan.load, vec![None; states]));
                        list.len() - 1
                    }
                };
                list[at].2[point.state] = done.measured;
            }
        }
        pair.records.push(PointRecord { state: point.state, kind: point.kind, slew: point.plan.slew, load: point.plan.load, result: done });
    }

    // Absorb every point that has all its states
    for (pair_index, points) in collected {
        let pair = &mut pairs[pair_index];
        for (slew, load, states) in points {
            if !matches!(pair.status, PairStatus::Active) {
                break;
            }
            let absorbed = match states.into_iter().collect::<Option<Vec<Measured>>>() {
                Some(states) => pair.refiner.absorb(slew, load, states),
                None => Err(Error::new(format!("{}: ramp {slew}, load {load} is missing a side state", pair.name()))),
            };
            if let Err(err) = absorbed {
                pair.status = PairStatus::Failed(err.message);
            }
        }
    }
}

/// Refine a pin pair once all its points are in, and decide whether it is done.
fn judge(pair: &mut PairWork, limits: Limits) {
    if !matches!(pair.status, PairStatus::Active) || !pair.refiner.needed().is_empty() {
        return;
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

/// Floor seconds of every finished pin pair: its final grid points alone, each replayed once at the
/// settings of its last run, without the model loads of their decks but with one model load a
/// worker. A deck of each cell without points gives its model load.
pub fn floor(cells: &Cells, runner: &Runner, settings: &Settings, pool: &rayon::ThreadPool, workers: usize) -> Result<BTreeMap<usize, f64>> {
    let mut jobs = Vec::new();
    for (setup_index, setup) in cells.setups.iter().enumerate() {
        let mut points = Vec::new();
        for (pair_index, pair) in cells.pairs.iter().enumerate() {
            if pair.setup_index != setup_index || !matches!(pair.status, PairStatus::Done) {
                continue;
            }
            for state in 0..pair.spec.states.len() {
                for &slew in &pair.refiner.slews {
                    for &load in &pair.refiner.loads {
                        let record = pair
                            .records
                            .iter()
                            .rev()
                            .find(|record| record.kind == PointKind::Table && record.state == state && record.slew == slew && record.load == load)
                            .ok_or_else(|| Error::new(format!("{}: grid point ramp {slew}, load {load} has no record", pair.name())))?;
                        let run = &record.result.settings;
                        let plan = PointPlan { slew, load, window: run.stop - run.start };
                        points.push(deck_point(setup, pair, pair_index, state, PointKind::Table, plan, run.maxstep, true));
                    }
                }
            }
        }
        if points.is_empty() {
            continue;
        }
        let label = format!("{}_{}_{}_floor", setup.library, setup.corner.name, short_name(&setup.cell));
        let decks = if points.iter().any(|point| point.register.is_some()) { SEQUENTIAL_DECKS.min(points.len()) } else { 1 };
        for (part, points) in deal(points, decks).into_iter().enumerate() {
            let label = if decks == 1 { label.clone() } else { format!("{label}_d{part}") };
            jobs.push(CellJob { setup, label, points });
        }
    }

    eprintln!("pinor: floor: {} decks, {} points", jobs.len(), jobs.iter().map(|job| job.points.len()).sum::<usize>());
    let costs: Vec<f64> = jobs.iter().map(|job| expected_seconds(job, &cells.pairs)).collect();
    let results = run_dearest_first(&jobs, &costs, pool, |job| (job.run(runner, settings), job.load_seconds(runner, settings)));

    let mut decks = Vec::new();
    for (job, (result, load)) in jobs.iter().zip(results) {
        let (result, load) = (result?, load?);
        let points = job.points.iter().zip(result.points).map(|(point, outcome)| Ok((point.pair, outcome?.seconds))).collect::<Result<Vec<_>>>()?;
        decks.push((points, load));
    }
    Ok(spread_floor(&decks, workers))
}

/// Floor seconds of each pin pair from decks of (pin pair, point seconds) with each deck's model
/// load: every deck's load comes off its points, and one mean load a worker is spread over all points.
fn spread_floor(decks: &[(Vec<(usize, f64)>, f64)], workers: usize) -> BTreeMap<usize, f64> {
    let mut floors: BTreeMap<usize, f64> = BTreeMap::new();
    let mut counts: BTreeMap<usize, usize> = BTreeMap::new();
    for (points, load) in decks {
        for &(pair, seconds) in points {
            *floors.entry(pair).or_default() += seconds - load / points.len() as f64;
            *counts.entry(pair).or_default() += 1;
        }
    }
    let total_points: usize = counts.values().sum();
    let mean_load = if decks.is_empty() { 0.0 } else { decks.iter().map(|(_, load)| load).sum::<f64>() / decks.len() as f64 };
    let worker_loads = mean_load * workers.min(decks.len()) as f64;
    floors.into_iter().map(|(pair, seconds)| (pair, seconds + worker_loads * counts[&pair] as f64 / total_points.max(1) as f64)).collect()
}

/// Transient window of one point: the input ramp and the time for the output to pass its last
/// threshold with a margin, from measured neighbours where there are any, otherwise from a
/// generous first guess. A short window only costs a late retry.
fn window(setup: &CellSetup, refiner: &Refiner, slew: f64, load: f64, sequential: bool) -> Result<f64> {
    let ramp = setup.ramp_seconds(slew)?;
    let time = setup.header.time_scale_s();
    let derate = setup.derate();

    let mut nearest: Option<(f64, f64, &Vec<Measured>)> = None;
    for (known_slew, known_load, states) in refiner.simulated() {
        let distance = (known_slew / slew).ln().abs() + (known_load.max(1e-9) / load.max(1e-9)).ln().abs();
        if nearest.is_none_or(|(best, _, _)| distance < best) {
            nearest = Some((distance, known_load, states));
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
        None => {
            let intrinsic = if sequential { FIRST_GUESS_SEQUENTIAL_S * corner_scale(&setup.corner) } else { 50e-12 };
            intrinsic + 2.0 * FIRST_GUESS_OHMS * load * setup.header.cap_scale_f() * corner_scale(&setup.corner)
        }
    };
    Ok(ramp + output.max(50e-12))
}

pub(super) fn short_name(cell: &str) -> &str {
    cell.rsplit("__").next().unwrap_or(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn floor_takes_each_deck_load_off_and_adds_one_load_a_worker() {
        // Deck one: pairs 0 and 1, 10 s of load; deck two: pair 2, 6 s of load; two workers
        let decks = vec![(vec![(0, 12.0), (1, 4.0), (0, 5.0)], 9.0), (vec![(2, 8.0)], 6.0)];
        let floors = spread_floor(&decks, 2);
        println!("floors {floors:?}");

        // Mean load 7.5 s, twice, over four points is 3.75 s a point
        assert!((floors[&0] - (12.0 - 3.0 + 5.0 - 3.0 + 2.0 * 3.75)).abs() < 1e-12);
        assert!((floors[&1] - (4.0 - 3.0 + 3.75)).abs() < 1e-12);
        assert!((floors[&2] - (8.0 - 6.0 + 3.75)).abs() < 1e-12);

        // More workers than decks load the models once a deck
        let more = spread_floor(&decks, 8);
        assert!((more.values().sum::<f64>() - (29.0 - 15.0 + 15.0)).abs() < 1e-12);
        assert!(spread_floor(&[], 2).is_empty());
    }

    #[test]
    fn decks_are_ordered_dearest_first_in_both_orders_and_ties_keep_their_plan() {
        for (costs, expected) in [
            (vec![5.0, 90.0, 20.0], vec![1, 2, 0]),
            (vec![90.0, 5.0, 20.0], vec![0, 2, 1]),
            (vec![20.0, 5.0, 90.0], vec![2, 0, 1]),
            (vec![7.0, 7.0, 7.5], vec![2, 0, 1]),
        ] {
            println!("costs {costs:?}: order {:?}", dearest_first(&costs));
            assert_eq!(dearest_first(&costs), expected);
        }
        assert!(dearest_first(&[]).is_empty());
    }

    #[test]
    fn one_worker_starts_the_dearest_deck_first_and_results_keep_the_deck_order() {
        let jobs = ["inv_1", "dfrtp_1", "nand3_2", "ebufn_2"];
        let costs = [12.0, 700.0, 40.0, 80.0];
        for workers in [1, 2] {
            let pool = rayon::ThreadPoolBuilder::new().num_threads(workers).build().unwrap();
            let started = Mutex::new(Vec::new());
            let results = run_dearest_first(&jobs, &costs, &pool, |job| {
                started.lock().unwrap().push(*job);
                format!("{job} ran")
            });
            let started = started.into_inner().unwrap();
            println!("{workers} workers started {started:?}");
            assert_eq!(results, ["inv_1 ran", "dfrtp_1 ran", "nand3_2 ran", "ebufn_2 ran"]);
            assert_eq!(started.len(), 4);
            if workers == 1 {
                assert_eq!(started, ["dfrtp_1", "ebufn_2", "nand3_2", "inv_1"]);
            }
        }
    }

    #[test]
    fn dealt_decks_keep_every_state_of_a_point_together() {
        use crate::liberty::arcs::ArcKind;
        let point = |pair: usize, state: usize, slew: f64, load: f64| DeckPoint {
            pair,
            state,
            input: "RESET_B".to_string(),
            output: "Q".to_string(),
            sides: Vec::new(),
            sense: Sense::Positive,
            kind: PointKind::Table,
            plan: PointPlan { slew, load, window: 1e-9 },
            maxstep: [1e-12; 2],
            rerun: false,
            arc: ArcKind::Clear,
            edge_sides: [Vec::new(), Vec::new()],
            driven_high: None,
            register: None,
            lead: 1.5e-9,
            variant: None,
        };
        let mut points = Vec::new();
        for (slew, load) in [(0.01, 0.0005), (0.01, 0.002), (0.1, 0.0005), (0.1, 0.002), (1.5, 0.0005)] {
            for state in 0..4 {
                points.push(point(1, state, slew, load));
            }
            points.push(point(0, 0, slew, load));
        }
        let parts = deal(points, 4);
        for (at, part) in parts.iter().enumerate() {
            println!("deck {at}: {:?}", part.iter().map(|point| (point.pair, point.state, point.plan.slew, point.plan.load)).collect::<Vec<_>>());
        }
        assert_eq!(parts.len(), 4);
        assert_eq!(parts.iter().map(Vec::len).sum::<usize>(), 25);
        for part in &parts {
            for point in part.iter().filter(|point| point.pair == 1) {
                let together = part.iter().filter(|other| other.pair == 1 && other.plan == point.plan).count();
                assert_eq!(together, 4, "every state of a clear point shares its deck");
            }
        }

        // Fewer points than decks make fewer decks, none empty
        assert_eq!(deal(vec![point(0, 0, 0.01, 0.0005)], 4).len(), 1);
    }
}

// Tables, entries and the settings of each probe run

use std::collections::BTreeMap;

use crate::characterize::sweep::Variant;
use crate::characterize::setup::Cells;
use crate::kit::Library;
use crate::liberty::{LibraryOut, Table, TimingArc};
use crate::probe::store::StoredPoint;
use crate::{Error, Result};

/// Ramp starts of the spread and the noise figure, in the entry's own time steps
pub const START_FACTORS: [f64; 6] = [1.00, 1.01, 1.02, 1.05, 1.10, 1.50];

/// Fixed time and maximum steps of the noise figure
pub const FIXED_STEPS: [f64; 4] = [1e-12, 5e-12, 10e-12, 20e-12];

/// Tightened runs: a fixed step and the reltol below
pub const TIGHT_STEP: f64 = 0.1e-12;
pub const TIGHT_RELTOL: f64 = 1e-7;

/// Count limits of one table: points a batch, batches, and entries run tightened
pub const BATCH_POINTS: usize = 24;
pub const BATCHES: usize = 10;
pub const TIGHTENED_ENTRIES: usize = 8;

/// Relative distance within which a written index value is taken as a stored point's ramp or load.
/// The writer keeps ten decimals, so this only absorbs its rounding.
const ON_GRID: f64 = 1e-6;

/// The states whose points give a written table: one, or the largest of all of them
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Which {
    State(usize),
    Largest,
}

/// One written table: a timing group's delay or slew table, with the pin pair and states it holds
#[derive(Clone, Debug)]
pub struct WrittenTable {
    pub library: Library,
    pub corner: String,
    pub cell: String,
    pub pair: usize,
    pub arc: String,
    /// The group's pins and timing_type, which with its when name it
    pub output: String,
    pub related_pin: String,
    pub timing_type: String,
    /// The group's when, or "-"
    pub state: String,
    pub which: Which,
    pub quantity: usize,
    pub grid: Table,
}

impl WrittenTable {
    pub fn name(&self) -> String {
        format!("{} {} {} {} {} {}", self.library, self.corner, self.cell, self.arc, self.state, QUANTITY_NAMES[self.quantity])
    }

    /// The two smallest loads at the two longest ramps, as row and column
    pub fn corner_entries(&self) -> Vec<(usize, usize)> {
        let rows = self.grid.index_1.len();
        let columns = self.grid.index_2.len();
        let mut entries = Vec::new();
        for row in rows.saturating_sub(2)..rows {
            for column in 0..columns.min(2) {
                entries.push((row, column));
            }
        }
        entries
    }
}

pub const QUANTITY_NAMES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Every delay and slew table of the written libraries, with the pin pair of the run's set-up that
/// made it. A group whose pin pair or when no pair of the set-up has fails.
pub fn written_tables(libraries: &[(Library, String, LibraryOut)], cells: &Cells) -> Result<Vec<WrittenTable>> {
    let mut tables = Vec::new();
    for (library, corner, written) in libraries {
        for cell in &written.cells {
            for pin in &cell.pins {
                for arc in &pin.timings {
                    let (pair, which) = pair_of(cells, *library, corner, &cell.name, &pin.name, arc)?;
                    let groups = [arc.cell_rise.as_ref(), Some(&arc.cell_fall), arc.rise_transition.as_ref(), Some(&arc.fall_transition)];
                    for (quantity, grid) in groups.into_iter().enumerate() {
                        let Some(grid) = grid else { continue };
                        grid.check().map_err(|err| Error::new(format!("{library} {corner} {}: {}", cell.name, err.message)))?;
                        tables.push(WrittenTable {
                            library: *library,
                            corner: corner.clone(),
                            cell: cell.name.clone(),
                            pair,
                            arc: cells.pairs[pair].name(),
                            output: pin.name.clone(),
                            related_pin: arc.related_pin.clone(),
                            timing_type: arc.timing_type.clone(),
                            state: arc.when.clone().unwrap_or_else(|| "-".to_string()),
                            which,
                            quantity,
                            grid: grid.clone(),
                        });
                    }
                }
            }
        }
    }
    Ok(tables)
}

fn pair_of(cells: &Cells, library: Library, corner: &str, cell: &str, output: &str, arc: &TimingArc) -> Result<(usize, Which)> {
    let fail = |message: &str| Error::new(format!("{library} {corner} {cell} {}->{output} {}: {message}", arc.related_pin, arc.timing_type));
    let pair = cells
        .pairs
        .iter()
        .position(|pair| {
            let setup = &cells.setups[pair.setup_index];
            setup.library == library
                && setup.corner.name == corner
                && setup.cell == cell
                && pair.input == arc.related_pin
                && pair.output == output
                && pair.spec.kind.timing_type() == arc.timing_type
        })
        .ok_or_else(|| fail("the run has no such pin pair"))?;
    let states = &cells.pairs[pair].spec.states;
    let which = match &arc.when {
        None if states.len() == 1 => Which::State(0),
        None => Which::Largest,
        Some(when) => {
            let found: Vec<usize> = (0..states.len()).filter(|&state| states[state].0.when() == *when).collect();
            match found.as_slice() {
                [state] => Which::State(*state),
                _ => return Err(fail(&format!("when \"{when}\" is not one state of the pin pair"))),
            }
        }
    };
    Ok((pair, which))
}

/// The settings of one probe run of an entry, around its own
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Setting {
    Replay,
    /// The ramp start at a factor of `START_FACTORS` times the entry's own step
    Start(usize),
    HalfStep,
    DoubleStep,
    ReltolBelow,
    ReltolAbove,
    Tightened,
    /// The noise figure: a fixed step of `FIXED_STEPS` with a ramp start of `START_FACTORS`
    Fixed { step: usize, start: usize },
}

impl Setting {
    /// The variants of the base spread, which with the replay give it
    pub const SPREAD: [Setting; 9] = [
        Setting::Start(1),
        Setting::Start(2),
        Setting::Start(3),
        Setting::Start(4),
        Setting::Start(5),
        Setting::HalfStep,
        Setting::DoubleStep,
        Setting::ReltolBelow,
        Setting::ReltolAbove,
    ];

    pub fn name(self) -> String {
        match self {
            Setting::Replay => "replay".to_string(),
            Setting::Start(factor) => format!("start {:.2} steps", START_FACTORS[factor]),
            Setting::HalfStep => "half step".to_string(),
            Setting::DoubleStep => "double step".to_string(),
            Setting::ReltolBelow => "reltol a decade below".to_string(),
            Setting::ReltolAbove => "reltol a decade above".to_string(),
            Setting::Tightened => "tightened".to_string(),
            Setting::Fixed { step, start } => format!("{:.0} ps step, start {:.2} steps", FIXED_STEPS[step] * 1e12, START_FACTORS[start]),
        }
    }

    /// The time step, ramp start, reltol and maximum steps of a run of a stored point. The replay
    /// takes the point's own, with the ramp start at `start_steps` of its step as the run had it. A
    /// changed step keeps the ramp start where it was, so that one setting changes at a time.
    pub fn of(self, point: &StoredPoint, start_steps: f64) -> (Variant, [f64; 2]) {
        let own = &point.settings;
        let start = start_steps * own.step;
        let at = |step: f64, maxstep: [f64; 2], reltol: f64| (Variant { step, start_steps: start / step, reltol }, maxstep);
        match self {
            Setting::Replay => at(own.step, own.maxstep, own.reltol),
            Setting::Start(factor) => (Variant { step: own.step, start_steps: START_FACTORS[factor], reltol: own.reltol }, own.maxstep),
            Setting::HalfStep => at(own.step / 2.0, own.maxstep.map(|step| step / 2.0), own.reltol),
            Setting::DoubleStep => at(own.step * 2.0, own.maxstep.map(|step| step * 2.0), own.reltol),
            Setting::ReltolBelow => at(own.step, own.maxstep, decade(own.reltol, -1)),
            Setting::ReltolAbove => at(own.step, own.maxstep, decade(own.reltol, 1)),
            Setting::Tightened => at(TIGHT_STEP, [TIGHT_STEP; 2], TIGHT_RELTOL),
            Setting::Fixed { step, start } => {
                let fixed = FIXED_STEPS[step];
                (Variant { step: fixed, start_steps: START_FACTORS[start], reltol: own.reltol }, [fixed; 2])
            }
        }
    }
}

/// A value moved by whole decades, kept to the digits of its own decimal form, so that 1e-6 a decade
/// up is written as 1e-5 and not 1.0000000000000001e-5
fn decade(value: f64, decades: i32) -> f64 {
    let text = format!("{value:e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("exponent");
    format!("{mantissa}e{}", exponent + decades).parse().expect("decade of a number")
}

/// One probe run: a stored point at one setting. Two runs with the same numbers are one run.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct RunKey {
    pub pair: usize,
    pub state: usize,
    slew: u64,
    load: u64,
    step: u64,
    start_steps: u64,
    reltol: u64,
    maxstep: [u64; 2],
}

impl RunKey {
    pub fn new(pair: usize, state: usize, point: &StoredPoint, variant: Variant, maxstep: [f64; 2]) -> RunKey {
        RunKey {
            pair,
            state,
            slew: point.slew.to_bits(),
            load: point.load.to_bits(),
            step: variant.step.to_bits(),
            start_steps: variant.start_steps.to_bits(),
            reltol: variant.reltol.to_bits(),
            maxstep: maxstep.map(f64::to_bits),
        }
    }

    pub fn variant(&self) -> Variant {
        Variant { step: f64::from_bits(self.step), start_steps: f64::from_bits(self.start_steps), reltol: f64::from_bits(self.reltol) }
    }

    pub fn maxstep(&self) -> [f64; 2] {
        self.maxstep.map(f64::from_bits)
    }

    pub fn slew(&self) -> f64 {
        f64::from_bits(self.slew)
    }

    pub fn load(&self) -> f64 {
        f64::from_bits(self.load)
    }
}

/// The stored points of a run by pin pair and state
pub struct Records<'a> {
    by_pair: BTreeMap<(usize, usize), Vec<&'a StoredPoint>>,
}

impl<'a> Records<'a> {
    /// Sort the stored table points by the pin pair of the set-up. A point of a pin pair that the
    /// set-up does not have is left out, since only written tables are probed.
    pub fn new(points: &'a [StoredPoint], cells: &Cells) -> Records<'a> {
        let mut names = BTreeMap::new();
        for (index, pair) in cells.pairs.iter().enumerate() {
            let setup = &cells.setups[pair.setup_index];
            names.insert((setup.library, setup.corner.name.clone(), setup.cell.clone(), pair.name()), index);
        }
        let mut by_pair: BTreeMap<(usize, usize), Vec<&StoredPoint>> = BTreeMap::new();
        for point in points {
            if let Some(&pair) = names.get(&(point.library, point.corner.clone(), point.cell.clone(), point.arc.clone())) {
                by_pair.entry((pair, point.state)).or_default().push(point);
            }
        }
        Records { by_pair }
    }

    /// The last stored point of a state at a written ramp and load
    pub fn at(&self, pair: usize, state: usize, slew: f64, load: f64) -> Result<&'a StoredPoint> {
        let close = |stored: f64, written: f64| (stored - written).abs() <= ON_GRID * written.abs().max(1e-12);
        self.by_pair
            .get(&(pair, state))
            .and_then(|points| points.iter().rev().find(|point| close(point.slew, slew) && close(point.load, load)))
            .copied()
            .ok_or_else(|| Error::new(format!("the store holds no point of pin pair {pair} state {state} at ramp {slew} and load {load}")))
    }
}

/// A table's entry at a row and column: the states whose replays give it, and the state whose
/// variants give its spread. An entry of the largest of several states is replayed in every state
/// and varied in the state that gave it in the store.
pub fn entry_states(table: &WrittenTable, records: &Records, states: usize, row: usize, column: usize) -> Result<(Vec<usize>, usize)> {
    let (slew, load) = (table.grid.index_1[row], table.grid.index_2[column]);
    match table.which {
        Which::State(state) => Ok((vec![state], state)),
        Which::Largest => {
            let mut largest: Option<(usize, f64)> = None;
            for state in 0..states {
                let value = records.at(table.pair, state, slew, load)?.measured.get(table.quantity);
                if largest.is_none_or(|(_, kept)| value > kept) {
                    largest = Some((state, value));
                }
            }
            let (state, _) = largest.ok_or_else(|| Error::new(format!("{}: the pin pair has no state", table.name())))?;
            Ok(((0..states).collect(), state))
        }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::characterize::refine::Measured;
    use crate::characterize::step::PointSettings;

    pub(crate) fn stored(step: f64, maxstep: [f64; 2], reltol: f64) -> StoredPoint {
        StoredPoint {
            library: Library::Hd,
            corner: "tt".to_string(),
            cell: "nokit__cell".to_string(),
            arc: "A->Y".to_string(),
            state: 0,
            slew: 0.1,
            load: 0.002,
            settings: PointSettings {
                step,
                reltol,
                start: step,
                stop: 1e-9,
                maxstep,
                rerun: false,
                largest_step: maxstep,
                time_points: [100, 100],
            },
            late_retries: 0,
            measured: Measured { cell_rise: 0.1, cell_fall: 0.1, rise_transition: 0.1, fall_transition: 0.1 },
            seconds: 0.1,
        }
    }

    #[test]
    fn each_variant_changes_one_setting_around_the_point_own() {
        let point = stored(1e-12, [4e-12, 7e-12], 1e-6);
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-12 * b.abs();
        let cases = [
            (Setting::Replay, 1e-12, 1e-12, 1e-6, [4e-12, 7e-12]),
            (Setting::Start(3), 1e-12, 1.05e-12, 1e-6, [4e-12, 7e-12]),
            (Setting::Start(5), 1e-12, 1.5e-12, 1e-6, [4e-12, 7e-12]),
            (Setting::HalfStep, 0.5e-12, 1e-12, 1e-6, [2e-12, 3.5e-12]),
            (Setting::DoubleStep, 2e-12, 1e-12, 1e-6, [8e-12, 14e-12]),
            (Setting::ReltolBelow, 1e-12, 1e-12, 1e-7, [4e-12, 7e-12]),
            (Setting::ReltolAbove, 1e-12, 1e-12, 1e-5, [4e-12, 7e-12]),
            (Setting::Tightened, 0.1e-12, 1e-12, 1e-7, [0.1e-12, 0.1e-12]),
            (Setting::Fixed { step: 3, start: 1 }, 20e-12, 20.2e-12, 1e-6, [20e-12, 20e-12]),
        ];
        for (setting, step, start, reltol, maxstep) in cases {
            let (variant, got) = setting.of(&point, 1.0);
            println!("{}: step {:e}, start {:e}, reltol {:e}, maximum steps {got:?}", setting.name(), variant.step, variant.start_steps * variant.step, variant.reltol);
            assert!(close(variant.step, step) && close(variant.start_steps * variant.step, start) && close(variant.reltol, reltol), "{}", setting.name());
            assert!(close(got[0], maxstep[0]) && close(got[1], maxstep[1]), "{}", setting.name());
        }

        // A decade is exact in decimal
        assert_eq!(format!("{:e}", decade(1e-6, 1)), "1e-5");
        assert_eq!(format!("{:e}", decade(1e-6, -1)), "1e-7");
        assert_eq!(format!("{:e}", decade(2.5e-6, -1)), "2.5e-7");

        // The replay and the start of 1.00 steps are one run
        let replay = Setting::Replay.of(&point, 1.0);
        let first = Setting::Start(0).of(&point, 1.0);
        assert_eq!(RunKey::new(0, 0, &point, replay.0, replay.1), RunKey::new(0, 0, &point, first.0, first.1));
    }

    #[test]
    fn entry_of_the_largest_of_states_is_varied_in_the_state_that_gave_it_in_either_order() {
        for (values, want) in [([0.62, 0.61, 0.60], 0), ([0.60, 0.61, 0.62], 2), ([0.60, 0.62, 0.61], 1)] {
            let points: Vec<StoredPoint> = values
                .iter()
                .enumerate()
                .map(|(state, value)| {
                    let mut point = stored(1e-12, [4e-12, 7e-12], 1e-6);
                    point.state = state;
                    point.measured.fall_transition = *value;
                    point
                })
                .collect();
            let records = Records { by_pair: (0..3).map(|state| ((0, state), vec![&points[state]])).collect() };
            let table = WrittenTable {
                library: Library::Hd,
                corner: "tt".to_string(),
                cell: "nokit__cell".to_string(),
                pair: 0,
                arc: "A->Y".to_string(),
                output: "Y".to_string(),
                related_pin: "A".to_string(),
                timing_type: "combinational".to_string(),
                state: "-".to_string(),
                which: Which::Largest,
                quantity: 3,
                grid: Table { index_1: vec![0.1], index_2: vec![0.002], values: vec![vec![values.iter().copied().fold(0.0, f64::max)]] },
            };
            let (replayed, varied) = entry_states(&table, &records, 3, 0, 0).unwrap();
            println!("states {values:?}: replayed {replayed:?}, varied {varied}");
            assert_eq!((replayed, varied), (vec![0, 1, 2], want));
        }

        // A state without a stored point fails
        let points = [stored(1e-12, [4e-12, 7e-12], 1e-6)];
        let records = Records { by_pair: [((0, 0), vec![&points[0]])].into_iter().collect() };
        assert!(records.at(0, 1, 0.1, 0.002).is_err());
        assert!(records.at(0, 0, 0.1, 0.0021).is_err(), "a load off the stored one by 5 % is no match");
        assert!(records.at(0, 0, 0.1 * (1.0 + 1e-7), 0.002).is_ok(), "the writer's rounding is absorbed");
    }
}

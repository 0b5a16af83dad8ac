// Grid refinement and the unseen-point check

use std::collections::BTreeMap;

use crate::liberty::Table;
use crate::liberty::interp::bilinear;
use crate::{Error, Result};

/// One simulated point of one side state, in library units (ns).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

pub const QUANTITIES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

impl Measured {
    pub fn get(&self, quantity: usize) -> f64 {
        match quantity {
            0 => self.cell_rise,
            1 => self.cell_fall,
            2 => self.rise_transition,
            _ => self.fall_transition,
        }
    }

    /// Entry by entry, the larger of two side states.
    pub fn max(&self, other: &Measured) -> Measured {
        Measured {
            cell_rise: self.cell_rise.max(other.cell_rise),
            cell_fall: self.cell_fall.max(other.cell_fall),
            rise_transition: self.rise_transition.max(other.rise_transition),
            fall_transition: self.fall_transition.max(other.fall_transition),
        }
    }
}

/// An error bound: the larger of a share of the simulated value and an absolute time.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub percent: f64,
    pub absolute: f64,
}

impl Bound {
    pub fn allowed(&self, simulated: f64) -> f64 {
        (self.percent / 100.0 * simulated.abs()).max(self.absolute)
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub axis_points: usize,
    pub refine: Bound,
    pub unseen: Bound,
}

impl Limits {
    /// Interpolation must stay within 5 % or 2 ps at unseen points. Refinement works to half of
    /// that, and an axis holds at most 17 points, which the bend of hdll a21oi_4 B1->Y
    /// rise_transition at ff needs on its ramp axis.
    pub fn standard() -> Limits {
        Limits {
            axis_points: 17,
            refine: Bound { percent: 2.5, absolute: 0.001 },
            unseen: Bound { percent: 5.0, absolute: 0.002 },
        }
    }
}

/// The worst interpolation error found, as a share of what the bound allows.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub state: Option<usize>,
    pub quantity: &'static str,
    pub slew: f64,
    pub load: f64,
    pub simulated: f64,
    pub interpolated: f64,
    pub ratio: f64,
}

impl Miss {
    pub fn percent(&self) -> f64 {
        100.0 * (self.interpolated - self.simulated).abs() / self.simulated.abs().max(1e-30)
    }

    pub fn picoseconds(&self) -> f64 {
        1000.0 * (self.interpolated - self.simulated).abs()
    }

    pub fn describe(&self) -> String {
        let state = match self.state {
            Some(index) => format!("state {index}"),
            None => "largest of states".to_string(),
        };
        format!(
            "{} {} at ramp {:.6} ns, load {:.6} pF: {:.2} % ({:.3} ps)",
            self.quantity,
            state,
            self.slew,
            self.load,
            self.percent(),
            self.picoseconds()
        )
    }

    fn worse(a: Option<Miss>, b: Miss) -> Option<Miss> {
        match a {
            Some(kept) if kept.ratio >= b.ratio => Some(kept),
            _ => Some(b),
        }
    }
}

fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// The starting grid: the kit's own index with the midpoints of slew intervals 2 to 5 added.
pub fn initial_grid(slews: &[f64], loads: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
    check_axis("slew", slews)?;
    check_axis("load", loads)?;
    let mut refined = slews.to_vec();
    for interval in 1..slews.len().saturating_sub(1).min(5) {
        refined.push(0.5 * (slews[interval] + slews[interval + 1]));
    }
    refined.sort_by(f64::total_cmp);
    Ok((refined, loads.to_vec()))
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        return Err(Error::new(format!("{name} axis has {} points, at least 2 are needed", axis.len())));
    }
    if axis.iter().any(|value| !value.is_finite() || *value < 0.0) || axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(Error::new(format!("{name} axis is not rising and positive: {axis:?}")));
    }
    Ok(())
}

/// A fixed list of points that no refinement step uses: one third and two thirds into the first,
/// middle and last interval of each axis of the kit's grid.
pub fn unseen_points(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let chosen = |axis: &[f64]| {
        let last = axis.len() - 2;
        let mut intervals = vec![0, last / 2, last];
        intervals.dedup();
        intervals
    };
    let at = |axis: &[f64], interval: usize, fraction: f64| axis[interval] + fraction * (axis[interval + 1] - axis[interval]);

    let mut points = Vec::new();
    for &i in &chosen(slews) {
        for &j in &chosen(loads) {
            points.push((at(slews, i, 1.0 / 3.0), at(loads, j, 2.0 / 3.0)));
            points.push((at(slews, i, 2.0 / 3.0), at(loads, j, 1.0 / 3.0)));
        }
    }
    points
}

/// Refinement of one pin pair: every side state shares the grid, and the largest-of-states
/// table is checked with them.
pub struct Refiner {
    pub states: usize,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub unseen: Vec<(f64, f64)>,
    pub limits: Limits,
    pub rounds: usize,
    /// Quantities that the pin pair measures, by their index in QUANTITIES
    pub quantities: Vec<usize>,
    cache: BTreeMap<(u64, u64), Vec<Measured>>,
}

pub enum Step {
    /// More points are needed
    Continue,
    /// The grid meets the refinement bound
    Done,
    /// The grid reached its axis limit without meeting the bound
    Refused(Miss),
}

impl Refiner {
    pub fn new(states: usize, kit_slews: &[f64], kit_loads: &[f64], limits: Limits) -> Result<Refiner> {
        if states == 0 {
            return Err(Error::new("a pin pair needs at least one side state".to_string()));
        }
        let (slews, loads) = initial_grid(kit_slews, kit_loads)?;
        if slews.len() > limits.axis_points || loads.len() > limits.axis_points {
            return Err(Error::new(format!(
                "the starting grid {}x{} is already past the axis limit of {}",
                slews.len(),
                loads.len(),
                limits.axis_points
            )));
        }
        let unseen = unseen_points(kit_slews, kit_loads);
        Ok(Refiner { states, slews, loads, unseen, limits, rounds: 0, quantities: vec![0, 1, 2, 3], cache: BTreeMap::new() })
    }

    /// Measure cell_fall and fall_transition alone, as a clear arc does
    pub fn falls_only(mut self) -> Refiner {
        self.quantities = vec![1, 3];
        self
    }

    fn checks(&self) -> (Vec<(usize, f64, f64)>, Vec<(usize, f64, f64)>) {
        let mut along_slew = Vec::new();
        for i in 0..self.slews.len() - 1 {
            let middle = 0.5 * (self.slews[i] + self.slews[i + 1]);
            for &load in &self.loads {
                along_slew.push((i, middle, load));
            }
        }
        let mut along_load = Vec::new();
        for j in 0..self.loads.len() - 1 {
            let middle = 0.5 * (self.loads[j] + self.loads[j + 1]);
            for &slew in &self.slews {
                along_load.push((j, slew, middle));
            }
        }
        (along_slew, along_load)
    }

    /// Points of the grid, its centre checks and the unseen list that are not simulated yet. The
    /// first grid comes alone, so that every later point has measured neighbours to size its
    /// transient from.
    pub fn needed(&self) -> Vec<(f64, f64)> {
        let (along_slew, along_load) = self.checks();
        let mut points = Vec::new();
        for &slew in &self.slews {
            for &load in &self.loads {
                points.push((slew, load));
            }
        }
        if self.rounds == 0 && points.iter().any(|&(slew, load)| !self.cache.contains_key(&key(slew, load))) {
            points.retain(|&(slew, load)| !self.cache.contains_key(&key(slew, load)));
            return points;
        }
        points.extend(along_slew.iter().map(|&(_, slew, load)| (slew, load)));
        points.extend(along_load.iter().map(|&(_, slew, load)| (slew, load)));
        points.extend(self.unseen.iter().copied());

        let mut seen = std::collections::BTreeSet::new();
        points.retain(|&(slew, load)| !self.cache.contains_key(&key(slew, load)) && seen.insert(key(slew, load)));
        points
    }

    pub fn absorb(&mut self, slew: f64, load: f64, states: Vec<Measured>) -> Result<()> {
        if states.len() != self.states {
            return Err(Error::new(format!("point has {} states, {} expected", states.len(), self.states)));
        }
        for measured in &states {
            for &quantity in &self.quantities {
                let value = measured.get(quantity);
                if !value.is_finite() {
                    return Err(Error::new(format!("{} is not a number at ramp {slew}, load {load}", QUANTITIES[quantity])));
                }
            }
        }
        self.cache.insert(key(slew, load), states);
        Ok(())
    }

    pub fn point(&self, slew: f64, load: f64) -> Option<&Vec<Measured>> {
        self.cache.get(&key(slew, load))
    }

    /// Every simulated point with its side states.
    pub fn simulated(&self) -> impl Iterator<Item = (f64, f64, &Vec<Measured>)> + '_ {
        self.cache.iter().map(|(&(slew, load), states)| (f64::from_bits(slew), f64::from_bits(load), states))
    }

    pub fn simulated_points(&self) -> usize {
        self.cache.len()
    }

    /// The table of one quantity on the current grid, for one state or, with None, the largest of all.
    pub fn table(&self, state: Option<usize>, quantity: usize) -> Result<Table> {
        if !self.quantities.contains(&quantity) {
            return Err(Error::new(format!("{} is not measured for this pin pair", QUANTITIES[quantity])));
        }
        let mut values = Vec::with_capacity(self.slews.len());
        for &slew in &self.slews {
            let mut row = Vec::with_capacity(self.loads.len());
            for &load in &self.loads {
                let states = self
                    .point(slew, load)
                    .ok_or_else(|| Error::new(format!("grid point ramp {slew}, load {load} is not simulated")))?;
                row.push(pick(states, state, quantity));
            }
            values.push(row);
        }
        Ok(Table { index_1: self.slews.clone(), index_2: self.loads.clone(), values })
    }

    fn tables(&self) -> Result<Vec<(Option<usize>, usize, Table)>> {
        let mut tables = Vec::new();
        let mut states: Vec<Option<usize>> = (0..self.states).map(Some).collect();
        if self.states > 1 {
            states.push(None);
        }
        for state in states {
            for &quantity in &self.quantities {
                tables.push((state, quantity, self.table(state, quantity)?));
            }
        }
        Ok(tables)
    }

    fn error_at(&self, tables: &[(Option<usize>, usize, Table)], slew: f64, load: f64, bound: Bound) -> Result<Option<Miss>> {
        let states = self
            .point(slew, load)
            .ok_or_else(|| Error::new(format!("check point ramp {slew}, load {load} is not simulated")))?;
        let mut worst = None;
        for (state, quantity, table) in tables {
            let simulated = pick(states, *state, *quantity);
            let interpolated = bilinear(table, slew, load)?;
            let ratio = (interpolated - simulated).abs() / bound.allowed(simulated);
            worst = Miss::worse(
                worst,
                Miss { state: *state, quantity: QUANTITIES[*quantity], slew, load, simulated, interpolated, ratio },
            );
        }
        Ok(worst)
    }

    /// Judge the centre checks once every needed point is in, and split the intervals that miss.
    pub fn step(&mut self) -> Result<Step> {
        if !self.needed().is_empty() {
            return Err(Error::new("refinement step taken before every point was simulated".to_string()));
        }
        self.rounds += 1;
        let tables = self.tables()?;
        let (along_slew, along_load) = self.checks();

        let mut slew_misses: BTreeMap<usize, Miss> = BTreeMap::new();
        for &(interval, slew, load) in &along_slew {
            if let Some(miss) = self.error_at(&tables, slew, load, self.limits.refine)? {
                if miss.ratio > 1.0 {
                    let kept = Miss::worse(slew_misses.remove(&interval), miss).expect("miss");
                    slew_misses.insert(interval, kept);
                }
            }
        }
        let mut load_misses: BTreeMap<usize, Miss> = BTreeMap::new();
        for &(interval, slew, load) in &along_load {
            if let Some(miss) = self.error_at(&tables, slew, load, self.limits.refine)? {
                if miss.ratio > 1.0 {
                    let kept = Miss::worse(load_misses.remove(&interval), miss).expect("miss");
                    load_misses.insert(interval, kept);
                }
            }
        }
        if slew_misses.is_empty() && load_misses.is_empty() {
            return Ok(Step::Done);
        }

        // Refuse when an axis that still misses is full
        let worst = slew_misses.values().chain(load_misses.values()).cloned().fold(None, Miss::worse).expect("miss");
        let slew_room = self.limits.axis_points.saturating_sub(self.slews.len());
        let load_room = self.limits.axis_points.saturating_sub(self.loads.len());
        if (!slew_misses.is_empty() && slew_room == 0) || (!load_misses.is_empty() && load_room == 0) {
            return Ok(Step::Refused(worst));
        }

        // Split the intervals that missed, largest error first while the axis has room
        let new_slews: Vec<f64> =
            largest_first(&slew_misses, slew_room).into_iter().map(|i| 0.5 * (self.slews[i] + self.slews[i + 1])).collect();
        let new_loads: Vec<f64> =
            largest_first(&load_misses, load_room).into_iter().map(|j| 0.5 * (self.loads[j] + self.loads[j + 1])).collect();
        self.slews.extend(new_slews);
        self.slews.sort_by(f64::total_cmp);
        self.loads.extend(new_loads);
        self.loads.sort_by(f64::total_cmp);
        Ok(Step::Continue)
    }

    /// The worst interpolation error at the unseen points, on the final grid.
    pub fn unseen_error(&self) -> Result<Miss> {
        let tables = self.tables()?;
        let mut worst = None;
        for &(slew, load) in &self.unseen {
            if let Some(miss) = self.error_at(&tables, slew, load, self.limits.unseen)? {
                worst = Miss::worse(worst, miss);
            }
        }
        worst.ok_or_else(|| Error::new("no unseen points to judge".to_string()))
    }
}

/// The intervals to split on one axis: all that missed when they fit, else the `room` of largest
/// error, the lower interval first between equal errors.
fn largest_first(misses: &BTreeMap<usize, Miss>, room: usize) -> Vec<usize> {
    let mut intervals: Vec<(usize, f64)> = misses.iter().map(|(&interval, miss)| (interval, miss.ratio)).collect();
    intervals.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(&b.0)));
    intervals.truncate(room);
    intervals.into_iter().map(|(interval, _)| interval).collect()
}

fn pick(states: &[Measured], state: Option<usize>, quantity: usize) -> f64 {
    match state {
        Some(index) => states[index].get(quantity),
        None => states.iter().map(|measured| measured.get(quantity)).fold(f64::NEG_INFINITY, f64::max),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 7] = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5];
    const LOADS: [f64; 7] = [0.0005, 0.0014, 0.004, 0.0114, 0.0323, 0.0917, 0.26];

    fn linear(slew: f64, load: f64) -> Measured {
        let delay = 0.02 + 0.3 * slew + 4.0 * load;
        Measured { cell_rise: delay, cell_fall: 0.9 * delay, rise_transition: 0.01 + 6.0 * load, fall_transition: 0.01 + 5.0 * load }
    }

    fn fill(refiner: &mut Refiner, model: &dyn Fn(f64, f64, usize) -> Measured) {
        loop {
            let needed = refiner.needed();
            if needed.is_empty() {
                return;
            }
            for (slew, load) in needed {
                let states = (0..refiner.states).map(|state| model(slew, load, state)).collect();
                refiner.absorb(slew, load, states).unwrap();
            }
        }
    }

    fn run(refiner: &mut Refiner, model: &dyn Fn(f64, f64, usize) -> Measured) -> Step {
        loop {
            fill(refiner, model);
            match refiner.step().unwrap() {
                Step::Continue => continue,
                other => return other,
            }
        }
    }

    #[test]
    fn starting_grid_adds_slew_midpoints_two_to_five() {
        let (slews, loads) = initial_grid(&SLEWS, &LOADS).unwrap();
        assert_eq!(slews.len(), 11);
        assert_eq!(loads.len(), 7);
        assert!(slews.contains(&(0.5 * (0.023 + 0.053))));
        assert!(slews.contains(&(0.5 * (0.282 + 0.651))));
        assert!(!slews.contains(&(0.5 * (0.01 + 0.023))));
        assert!(!slews.contains(&(0.5 * (0.651 + 1.5))));
    }

    #[test]
    fn garbled_axis_fails() {
        assert!(initial_grid(&[0.1], &LOADS).is_err());
        assert!(initial_grid(&[0.1, 0.05, 0.2], &LOADS).is_err());
        assert!(initial_grid(&SLEWS, &[0.001, f64::NAN]).is_err());
    }

    #[test]
    fn unseen_points_are_off_grid_and_include_last_intervals() {
        let points = unseen_points(&SLEWS, &LOADS);
        assert_eq!(points.len(), 18);
        assert!(points.iter().all(|(s, l)| !SLEWS.contains(s) && !LOADS.contains(l)));
        assert!(points.iter().any(|(s, _)| *s > 0.651));
        assert!(points.iter().any(|(_, l)| *l > 0.0917));
    }

    #[test]
    fn first_grid_comes_before_its_checks() {
        let mut refiner = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
        let first = refiner.needed();
        assert_eq!(first.len(), 11 * 7);
        for (slew, load) in first {
            refiner.absorb(slew, load, vec![linear(slew, load)]).unwrap();
        }
        assert_eq!(refiner.needed().len(), 10 * 7 + 11 * 6 + 18);
    }

    #[test]
    fn rest_of_the_first_grid_comes_after_its_pilots_and_before_its_checks() {
        let mut refiner = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
        for load in LOADS {
            for slew in [SLEWS[0], SLEWS[6]] {
                refiner.absorb(slew, load, vec![linear(slew, load)]).unwrap();
            }
        }
        let rest = refiner.needed();
        println!("after 14 pilots, {} points of the first grid remain", rest.len());
        assert_eq!(rest.len(), 11 * 7 - 14);
        for (slew, load) in rest {
            refiner.absorb(slew, load, vec![linear(slew, load)]).unwrap();
        }
        assert_eq!(refiner.needed().len(), 10 * 7 + 11 * 6 + 18);
    }

    #[test]
    fn linear_cell_needs_no_refinement() {
        let mut refiner = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
        assert!(matches!(run(&mut refiner, &|s, l, _| linear(s, l)), Step::Done));
        assert_eq!(refiner.rounds, 1);
        assert!(refiner.unseen_error().unwrap().ratio < 1e-6);
    }

    #[test]
    fn curved_load_axis_is_refined_until_bound_is_met() {
        let curved = |s: f64, l: f64, _| {
            let delay = 0.02 + 0.3 * s + 2.0 * l + 3.0 * l * l;
            Measured { cell_rise: delay, cell_fall: delay, rise_transition: delay, fall_transition: delay }
        };
        let mut refiner = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
        assert!(matches!(run(&mut refiner, &curved), Step::Done));
        assert!(refiner.loads.len() > 7, "load axis was not refined");
        assert!(refiner.loads.len() <= Limits::standard().axis_points);
    }

    #[test]
    fn axis_limit_refuses_a_table_that_cannot_converge() {
        // a step in the load axis can never be interpolated within the bound
        let step = |_s: f64, l: f64, _| {
            let delay = if l > 0.0123 { 1.0 } else { 0.1 };
            Measured { cell_rise: delay, cell_fall: delay, rise_transition: delay, fall_transition: delay }
        };
        let mut refiner = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
        assert!(matches!(run(&mut refiner, &step), Step::Refused(_)));
        assert!(refiner.loads.len() <= Limits::standard().axis_points);
    }

    #[test]
    fn refinement_bound_is_judged_just_past_its_limit() {
        // a bump at one load centre just under and just over 1 ps (the absolute part of the bound)
        for (bump, splits) in [(0.00099, false), (0.00101, true)] {
            let middle = 0.5 * (LOADS[0] + LOADS[1]);
            let model = move |_s: f64, l: f64, _| {
                let extra = if l == middle { bump } else { 0.0 };
                let delay = 0.001 + extra;
                Measured { cell_rise: delay, cell_fall: 0.001, rise_transition: 0.001, fall_transition: 0.001 }
            };
            let mut refiner = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
            fill(&mut refiner, &model);
            let step = refiner.step().unwrap();
            assert_eq!(matches!(step, Step::Continue), splits, "bump {bump}");
        }
    }

    #[test]
    fn axis_limit_is_judged_just_past_its_limit() {
        // a bump at the centre of the first slew interval needs a twelfth slew point
        let middle = 0.5 * (SLEWS[0] + SLEWS[1]);
        let model = move |s: f64, _l: f64| {
            let delay = if s == middle { 0.5 } else { 0.1 };
            Measured { cell_rise: delay, cell_fall: 0.1, rise_transition: 0.1, fall_transition: 0.1 }
        };
        for (axis_points, refused) in [(12, false), (11, true)] {
            let mut limits = Limits::standard();
            limits.axis_points = axis_points;
            let mut refiner = Refiner::new(1, &SLEWS, &LOADS, limits).unwrap();
            fill(&mut refiner, &|s, l, _| model(s, l));
            let step = refiner.step().unwrap();
            assert_eq!(matches!(step, Step::Refused(_)), refused, "limit {axis_points}");
        }
    }

    // A bump of `height` over one interval, zero at its ends and linear to its centre, so one
    // split makes it exact on the grid
    fn tent(axis: &[f64], interval: usize, height: f64, value: f64) -> f64 {
        let centre = tent_centre(axis, interval);
        let half = 0.5 * (axis[interval + 1] - axis[interval]);
        height * (1.0 - (value - centre).abs() / half).max(0.0)
    }

    fn tent_centre(axis: &[f64], interval: usize) -> f64 {
        0.5 * (axis[interval] + axis[interval + 1])
    }

    #[test]
    fn a_full_axis_takes_the_interval_of_largest_error_first_in_both_orders() {
        // tent bumps over the first and last ramp intervals, room for one more ramp
        let (slews, _) = initial_grid(&SLEWS, &LOADS).unwrap();
        let (first, last) = (tent_centre(&slews, 0), tent_centre(&slews, slews.len() - 2));
        for (first_bump, last_bump) in [(0.5, 0.3), (0.3, 0.5)] {
            let axis = slews.clone();
            let model = move |s: f64, _l: f64, _| {
                let delay = 0.1 + tent(&axis, 0, first_bump, s) + tent(&axis, axis.len() - 2, last_bump, s);
                Measured { cell_rise: delay, cell_fall: 0.1, rise_transition: 0.1, fall_transition: 0.1 }
            };
            let mut limits = Limits::standard();
            limits.axis_points = slews.len() + 1;
            let mut refiner = Refiner::new(1, &SLEWS, &LOADS, limits).unwrap();
            fill(&mut refiner, &model);
            assert!(matches!(refiner.step().unwrap(), Step::Continue), "bumps {first_bump}, {last_bump}");
            let (split, kept) = if first_bump > last_bump { (first, last) } else { (last, first) };
            assert!(refiner.slews.contains(&split) && !refiner.slews.contains(&kept), "bumps {first_bump}, {last_bump}");

            // The smaller bump still misses on the full axis
            fill(&mut refiner, &model);
            match refiner.step().unwrap() {
                Step::Refused(miss) => assert_eq!(miss.slew, kept, "bumps {first_bump}, {last_bump}"),
                _ => panic!("bumps {first_bump}, {last_bump}: a full axis that misses must refuse"),
            }
        }
    }

    #[test]
    fn an_axis_with_room_for_every_miss_splits_them_all() {
        let (slews, _) = initial_grid(&SLEWS, &LOADS).unwrap();
        let axis = slews.clone();
        let model = move |s: f64, _l: f64, _| {
            let delay = 0.1 + tent(&axis, 0, 0.3, s) + tent(&axis, axis.len() - 2, 0.3, s);
            Measured { cell_rise: delay, cell_fall: 0.1, rise_transition: 0.1, fall_transition: 0.1 }
        };
        let mut limits = Limits::standard();
        limits.axis_points = slews.len() + 2;
        let mut refiner = Refiner::new(1, &SLEWS, &LOADS, limits).unwrap();
        assert!(matches!(run(&mut refiner, &model), Step::Done));
        assert_eq!(refiner.slews.len(), slews.len() + 2);
    }

    #[test]
    fn largest_of_states_is_checked_in_both_orders() {
        // state 0 is slower at small loads, state 1 at large loads: the largest-of-states
        // table has a kink that neither state has, and it must be refined
        let crossing = |s: f64, l: f64, state: usize| {
            let a = 0.05 + 0.3 * s + 1.0 * l;
            let b = 0.02 + 0.3 * s + 3.0 * l;
            let delay = if state == 0 { a } else { b };
            Measured { cell_rise: delay, cell_fall: delay, rise_transition: delay, fall_transition: delay }
        };
        let swapped = move |s: f64, l: f64, state: usize| crossing(s, l, 1 - state);
        for model in [&crossing as &dyn Fn(f64, f64, usize) -> Measured, &swapped] {
            let mut refiner = Refiner::new(2, &SLEWS, &LOADS, Limits::standard()).unwrap();
            let outcome = run(&mut refiner, model);
            assert!(matches!(outcome, Step::Done));
            assert!(refiner.loads.len() > 7, "the kink of the largest-of-states table was not refined");
            let table = refiner.table(None, 0).unwrap();
            let last = table.values[0].len() - 1;
            assert_eq!(table.values[0][last], crossing(SLEWS[0], LOADS[6], 1).cell_rise);
        }
    }

    #[test]
    fn unseen_bound_is_judged_just_past_its_limit() {
        // a flat 10 ps table with one unseen point off by just under and just over 2 ps
        for (offset, passes) in [(0.00199, true), (0.00201, false)] {
            let mut refiner = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
            let target = refiner.unseen[3];
            let model = move |s: f64, l: f64| {
                let delay = if (s, l) == target { 0.01 + offset } else { 0.01 };
                Measured { cell_rise: delay, cell_fall: 0.01, rise_transition: 0.01, fall_transition: 0.01 }
            };
            assert!(matches!(run(&mut refiner, &|s, l, _| model(s, l)), Step::Done));
            let worst = refiner.unseen_error().unwrap();
            assert_eq!(worst.ratio <= 1.0, passes, "offset {offset}: {}", worst.describe());
            assert_eq!(worst.quantity, "cell_rise");
        }
    }

    #[test]
    fn unseen_bound_takes_the_larger_of_share_and_time() {
        let bound = Limits::standard().unseen;
        assert_eq!(bound.allowed(0.01), 0.002);
        assert!((bound.allowed(0.1) - 0.005).abs() < 1e-15);
        assert!((bound.allowed(-0.1) - 0.005).abs() < 1e-15);
    }

    #[test]
    fn absorb_rejects_a_garbled_point() {
        let mut refiner = Refiner::new(2, &SLEWS, &LOADS, Limits::standard()).unwrap();
        assert!(refiner.absorb(0.01, 0.0005, vec![linear(0.01, 0.0005)]).is_err());
        let mut bad = linear(0.01, 0.0005);
        bad.cell_fall = f64::NAN;
        assert!(refiner.absorb(0.01, 0.0005, vec![bad, bad]).is_err());
        assert!(refiner.step().is_err(), "a step before every point is in must fail");
    }

    #[test]
    fn fall_only_pair_refines_on_its_falls_and_has_no_rise_table() {
        // The rise quantities of a clear point are unknown, and a bend in them must not count
        let model = |slew: f64, load: f64, _: usize| Measured { cell_rise: f64::NAN, rise_transition: f64::NAN, ..linear(slew, load) };
        let mut refiner = Refiner::new(4, &SLEWS, &LOADS, Limits::standard()).unwrap().falls_only();
        assert!(matches!(run(&mut refiner, &model), Step::Done));
        let miss = refiner.unseen_error().unwrap();
        println!("fall-only pair: grid {}x{}, worst unseen {}", refiner.slews.len(), refiner.loads.len(), miss.describe());
        assert!(miss.quantity == "cell_fall" || miss.quantity == "fall_transition");
        assert!(refiner.table(None, 1).is_ok() && refiner.table(Some(3), 3).is_ok());
        let err = refiner.table(None, 0).unwrap_err();
        assert!(err.message.contains("cell_rise is not measured"), "{err}");

        // A fall that is not a number still fails, and a full pair refuses an unknown rise
        let mut bad = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap().falls_only();
        let garbled = Measured { cell_fall: f64::NAN, ..model(0.01, 0.0005, 0) };
        assert!(bad.absorb(0.01, 0.0005, vec![garbled]).is_err());
        let mut full = Refiner::new(1, &SLEWS, &LOADS, Limits::standard()).unwrap();
        let err = full.absorb(0.01, 0.0005, vec![model(0.01, 0.0005, 0)]).unwrap_err();
        assert!(err.message.contains("cell_rise is not a number"), "{err}");
    }
}

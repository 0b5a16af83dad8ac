// Time step rule

use crate::characterize::refine::{Measured, Refiner};
use crate::{Error, Result};

/// Simulator settings of every table deck of a run.
#[derive(Clone, Debug, PartialEq)]
pub struct Settings {
    pub step: f64,
    pub reltol: f64,
    /// The maximum step is the expected output threshold-to-threshold time over this count
    pub output_steps: f64,
    pub maxstep_cap: f64,
    pub pilot_maxstep: f64,
    /// A point whose output time is shorter than this many of its maximum steps runs again
    pub rerun_below_steps: f64,
    /// The input ramp starts this many time steps in
    pub start_steps: f64,
}

impl Settings {
    /// A 1 ps step, reltol 1e-6, a fortieth of the output time as maximum step and at most 20 ps.
    pub fn standard() -> Settings {
        Settings {
            step: 1e-12,
            reltol: 1e-6,
            output_steps: 40.0,
            maxstep_cap: 20e-12,
            pilot_maxstep: 1e-12,
            rerun_below_steps: 30.0,
            start_steps: 1.0,
        }
    }

    pub fn check(&self, origin: &str) -> Result<()> {
        let values = [
            ("step", self.step),
            ("reltol", self.reltol),
            ("output_steps", self.output_steps),
            ("maxstep_cap", self.maxstep_cap),
            ("pilot_maxstep", self.pilot_maxstep),
            ("rerun_below_steps", self.rerun_below_steps),
            ("start_steps", self.start_steps),
        ];
        for (name, value) in values {
            if !(value.is_finite() && value > 0.0) {
                return Err(Error::new(format!("{origin}: {name} must be a positive number")));
            }
        }
        if self.rerun_below_steps > self.output_steps {
            return Err(Error::new(format!(
                "{origin}: rerun_below_steps ({}) is above output_steps ({}), so every point would run twice",
                self.rerun_below_steps, self.output_steps
            )));
        }
        Ok(())
    }

    pub fn start(&self) -> f64 {
        self.start_steps * self.step
    }

    /// Maximum step for an expected output threshold-to-threshold time.
    pub fn maxstep(&self, expected: f64) -> Result<f64> {
        if !(expected.is_finite() && expected > 0.0) {
            return Err(Error::new(format!("expected output time {expected:e} s is not a positive number")));
        }
        Ok((expected / self.output_steps).min(self.maxstep_cap))
    }

    /// Whether a measured output time spans too few maximum steps, so the point must run again.
    pub fn needs_rerun(&self, measured: f64, maxstep: f64) -> bool {
        measured < self.rerun_below_steps * maxstep
    }
}

/// What one transient pair of a point ran with. The time step and reltol are the deck's, the start,
/// stop and maximum step the plan that ngspice was found to hold, and the largest step and the
/// time-point count are read from ngspice's own time vector. Rising-input edge first.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointSettings {
    pub step: f64,
    pub reltol: f64,
    pub start: f64,
    pub stop: f64,
    pub maxstep: [f64; 2],
    pub rerun: bool,
    pub largest_step: [f64; 2],
    pub time_points: [usize; 2],
}

/// Output threshold-to-threshold times in seconds of the rising-input and the falling-input edge.
pub fn output_times(measured: &Measured, positive: bool, derate: f64, time_scale: f64) -> [f64; 2] {
    let rise = measured.rise_transition * derate * time_scale;
    let fall = measured.fall_transition * derate * time_scale;
    if positive { [rise, fall] } else { [fall, rise] }
}

/// Expected output times of a point of one side state from the points already simulated. On each
/// load with simulated points at ramps on both sides, the times are interpolated along the ramp,
/// and then between the nearest such loads on either side (the nearest one alone outside them).
/// None when no load brackets the ramp, which makes the point a pilot.
pub fn expected_times(
    refiner: &Refiner,
    state: usize,
    slew: f64,
    load: f64,
    times: &dyn Fn(&Measured) -> [f64; 2],
) -> Option<[f64; 2]> {
    let mut lines: Vec<(f64, [f64; 2])> = Vec::new();
    let mut loads: Vec<f64> = refiner.simulated().map(|(_, known_load, _)| known_load).collect();
    loads.sort_by(f64::total_cmp);
    loads.dedup();

    // Interpolate along the ramp on every load that brackets it
    for known_load in loads {
        let mut below: Option<(f64, [f64; 2])> = None;
        let mut above: Option<(f64, [f64; 2])> = None;
        for (known_slew, at_load, states) in refiner.simulated() {
            if at_load != known_load {
                continue;
            }
            let value = times(&states[state]);
            if known_slew <= slew && below.is_none_or(|(kept, _)| known_slew > kept) {
                below = Some((known_slew, value));
            }
            if known_slew >= slew && above.is_none_or(|(kept, _)| known_slew < kept) {
                above = Some((known_slew, value));
            }
        }
        if let (Some(low), Some(high)) = (below, above) {
            lines.push((known_load, between(low, high, slew)));
        }
    }

    // Interpolate between the loads on either side
    let below = lines.iter().filter(|(at, _)| *at <= load).max_by(|a, b| a.0.total_cmp(&b.0)).copied();
    let above = lines.iter().filter(|(at, _)| *at >= load).min_by(|a, b| a.0.total_cmp(&b.0)).copied();
    match (below, above) {
        (Some(low), Some(high)) => Some(between(low, high, load)),
        (Some(only), None) | (None, Some(only)) => Some(only.1),
        (None, None) => None,
    }
}

fn between(low: (f64, [f64; 2]), high: (f64, [f64; 2]), at: f64) -> [f64; 2] {
    if high.0 == low.0 {
        return low.1;
    }
    let fraction = (at - low.0) / (high.0 - low.0);
    [0, 1].map(|edge| low.1[edge] + fraction * (high.1[edge] - low.1[edge]))
}

/// Pilot points of a first grid: the shortest and the longest ramp at every load.
pub fn pilot_points(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for &load in loads {
        points.push((slews[0], load));
        points.push((*slews.last().expect("slew axis"), load));
    }
    points
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::refine::Limits;

    fn measured(rise: f64, fall: f64) -> Measured {
        Measured { cell_rise: 0.1, cell_fall: 0.1, rise_transition: rise, fall_transition: fall }
    }

    #[test]
    fn maxstep_is_a_fortieth_of_the_output_time_up_to_its_cap() {
        let settings = Settings::standard();
        let cases = [(400e-12, 10e-12), (799e-12, 799e-12 / 40.0), (801e-12, 20e-12), (5e-9, 20e-12)];
        for (expected, maxstep) in cases {
            let got = settings.maxstep(expected).unwrap();
            println!("expected output time {expected:e} s: maximum step {got:e} s");
            assert!((got - maxstep).abs() < 1e-24, "{got:e} against {maxstep:e}");
        }
        assert!(settings.maxstep(0.0).is_err());
        assert!(settings.maxstep(f64::NAN).is_err());
        assert!(settings.maxstep(-1e-12).is_err());
    }

    #[test]
    fn rerun_rule_is_judged_just_inside_and_just_past_30_steps() {
        let settings = Settings::standard();
        let maxstep = 2e-12;
        println!("30 steps of 2 ps are 60 ps");
        assert!(!settings.needs_rerun(60.1e-12, maxstep));
        assert!(!settings.needs_rerun(60e-12, maxstep));
        assert!(settings.needs_rerun(59.9e-12, maxstep));
    }

    #[test]
    fn garbled_settings_fail() {
        assert!(Settings::standard().check("test").is_ok());
        let mut zero = Settings::standard();
        zero.maxstep_cap = 0.0;
        assert!(zero.check("test").is_err());
        let mut nan = Settings::standard();
        nan.reltol = f64::NAN;
        assert!(nan.check("test").is_err());
        let mut loose = Settings::standard();
        loose.rerun_below_steps = 41.0;
        assert!(loose.check("test").is_err());
    }

    #[test]
    fn output_times_follow_the_sense() {
        let point = measured(0.2, 0.1);
        let close = |got: [f64; 2], want: [f64; 2]| (0..2).all(|edge| (got[edge] - want[edge]).abs() < 1e-22);
        assert!(close(output_times(&point, true, 0.5, 1e-9), [0.1e-9, 0.05e-9]));
        assert!(close(output_times(&point, false, 0.5, 1e-9), [0.05e-9, 0.1e-9]));
    }

    fn refiner_with(points: &[(f64, f64, f64, f64)]) -> Refiner {
        let mut refiner = Refiner::new(1, &[0.01, 0.1, 1.5], &[0.001, 0.01, 0.1], Limits::standard()).unwrap();
        for &(slew, load, rise, fall) in points {
            refiner.absorb(slew, load, vec![measured(rise, fall)]).unwrap();
        }
        refiner
    }

    #[test]
    fn first_grid_takes_its_times_from_the_pilots_at_its_load() {
        // Every corner differs, and both edges differ
        let refiner = refiner_with(&[
            (0.01, 0.001, 0.010, 0.020),
            (1.5, 0.001, 0.310, 0.420),
            (0.01, 0.1, 1.000, 1.200),
            (1.5, 0.1, 1.600, 1.900),
        ]);
        let times = |point: &Measured| [point.rise_transition, point.fall_transition];
        let fraction = (0.1 - 0.01) / (1.5 - 0.01);
        let got = expected_times(&refiner, 0, 0.1, 0.001, &times).unwrap();
        println!("ramp 0.1 at load 0.001: {got:?}");
        assert!((got[0] - (0.010 + fraction * 0.300)).abs() < 1e-12);
        assert!((got[1] - (0.020 + fraction * 0.400)).abs() < 1e-12);

        // Off the grid in both axes: along the ramp on each load, then between the loads
        let load_fraction = (0.04 - 0.001) / (0.1 - 0.001);
        let low = 0.010 + fraction * 0.300;
        let high = 1.000 + fraction * 0.600;
        let got = expected_times(&refiner, 0, 0.1, 0.04, &times).unwrap();
        println!("ramp 0.1 at load 0.04: {got:?}");
        assert!((got[0] - (low + load_fraction * (high - low))).abs() < 1e-12);

        // Past the last load the nearest load stands alone, and no bracket means a pilot
        let got = expected_times(&refiner, 0, 1.5, 0.2, &times).unwrap();
        assert_eq!(got, [1.600, 1.900]);
        assert!(expected_times(&refiner, 0, 2.0, 0.01, &times).is_none());
        let empty = refiner_with(&[]);
        assert!(expected_times(&empty, 0, 0.1, 0.01, &times).is_none());
    }

    #[test]
    fn pilots_are_the_shortest_and_longest_ramp_of_each_load() {
        let points = pilot_points(&[0.01, 0.1, 1.5], &[0.001, 0.1]);
        assert_eq!(points, vec![(0.01, 0.001), (1.5, 0.001), (0.01, 0.1), (1.5, 0.1)]);
    }
}

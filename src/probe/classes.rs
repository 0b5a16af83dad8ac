// Spreads, dip classes and the noise figure

use crate::{Error, Result};

/// Class of a dip from its size at the table's settings (d), the larger base spread of its two
/// entries (s) and its size when both entries are run again tightened (d_t)
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Class {
    Noise,
    Real,
    Accuracy,
}

impl Class {
    pub fn name(self) -> &'static str {
        match self {
            Class::Noise => "noise",
            Class::Real => "real",
            Class::Accuracy => "accuracy",
        }
    }
}

/// What a dip is while the probe works on it: classed, waiting for its tightened size, or left
/// without one by the count limits
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Verdict {
    Classed(Class),
    NeedsTightened,
}

/// Class a dip. A dip no larger than its spread is noise and needs no tightened run; a larger one
/// is real when it stays larger than the spread tightened, and a matter of accuracy when it does not.
pub fn class(d: f64, s: f64, d_t: Option<f64>) -> Result<Verdict> {
    for (name, value) in [("d", Some(d)), ("s", Some(s)), ("d_t", d_t)] {
        if value.is_some_and(|value| !value.is_finite()) {
            return Err(Error::new(format!("a dip's {name} is not a number")));
        }
    }
    if s < 0.0 {
        return Err(Error::new(format!("a spread of {s} is below zero")));
    }
    if d <= s {
        return Ok(Verdict::Classed(Class::Noise));
    }
    Ok(match d_t {
        Some(d_t) if d_t > s => Verdict::Classed(Class::Real),
        Some(_) => Verdict::Classed(Class::Accuracy),
        None => Verdict::NeedsTightened,
    })
}

/// The largest value less the smallest
pub fn spread(values: &[f64]) -> Result<f64> {
    let (least, most) = range(values)?;
    Ok(most - least)
}

fn range(values: &[f64]) -> Result<(f64, f64)> {
    if values.is_empty() {
        return Err(Error::new("a spread needs at least one value".to_string()));
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(Error::new(format!("a spread cannot hold {bad}")));
    }
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let most = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    Ok((least, most))
}

/// The spread as a share of the mean size of the values
pub fn relative_spread(values: &[f64]) -> Result<f64> {
    let width = spread(values)?;
    let size = values.iter().map(|value| value.abs()).sum::<f64>() / values.len() as f64;
    if size == 0.0 {
        return Err(Error::new("a relative spread of values that are all zero has no size".to_string()));
    }
    Ok(width / size)
}

/// The median, the mean of the two middle values of an even count
pub fn median(values: &[f64]) -> Result<f64> {
    range(values)?;
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Bins of the base-spread histogram in ps, each the upper edge of its bin; the last bin is open
pub const SPREAD_BINS_PS: [f64; 7] = [0.0, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0];

/// Counts of spreads in each bin of `SPREAD_BINS_PS`, and above the last edge
pub fn histogram(spreads_ps: &[f64]) -> Result<Vec<usize>> {
    let mut counts = vec![0; SPREAD_BINS_PS.len() + 1];
    for &value in spreads_ps {
        if !(value.is_finite() && value >= 0.0) {
            return Err(Error::new(format!("a spread of {value} ps cannot be binned")));
        }
        let bin = SPREAD_BINS_PS.iter().position(|&edge| value <= edge).unwrap_or(SPREAD_BINS_PS.len());
        counts[bin] += 1;
    }
    Ok(counts)
}

/// One text line a bin: its range, its count and a bar of at most `width` marks
pub fn histogram_lines(counts: &[usize], width: usize) -> Vec<String> {
    let most = counts.iter().copied().max().unwrap_or(0).max(1);
    counts
        .iter()
        .enumerate()
        .map(|(bin, &count)| {
            let label = match bin {
                0 => "0 ps".to_string(),
                bin if bin < SPREAD_BINS_PS.len() => format!("{} to {} ps", SPREAD_BINS_PS[bin - 1], SPREAD_BINS_PS[bin]),
                _ => format!("over {} ps", SPREAD_BINS_PS[SPREAD_BINS_PS.len() - 1]),
            };
            let marks = (count * width).div_ceil(most);
            format!("{label:>15} | {count:>6} | {}", "#".repeat(marks))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: f64 = 1e-6;

    #[test]
    fn dip_no_larger_than_its_spread_is_noise_and_just_past_it_needs_a_tightened_run() {
        let s = 0.05;
        println!("d at s, just below and just past it");
        assert_eq!(class(s, s, None).unwrap(), Verdict::Classed(Class::Noise));
        assert_eq!(class(s - SMALL, s, None).unwrap(), Verdict::Classed(Class::Noise));
        assert_eq!(class(s + SMALL, s, None).unwrap(), Verdict::NeedsTightened);

        // A noise dip stays noise whatever its tightened size
        assert_eq!(class(s - SMALL, s, Some(1.0)).unwrap(), Verdict::Classed(Class::Noise));
    }

    #[test]
    fn tightened_size_past_the_spread_is_real_and_at_it_is_accuracy() {
        let (d, s) = (0.30, 0.05);
        println!("d_t at s, just below and just past it");
        assert_eq!(class(d, s, Some(s + SMALL)).unwrap(), Verdict::Classed(Class::Real));
        assert_eq!(class(d, s, Some(s)).unwrap(), Verdict::Classed(Class::Accuracy));
        assert_eq!(class(d, s, Some(s - SMALL)).unwrap(), Verdict::Classed(Class::Accuracy));
        assert_eq!(class(d, s, Some(-0.2)).unwrap(), Verdict::Classed(Class::Accuracy), "a dip that turns round tightened");
    }

    #[test]
    fn garbled_class_inputs_fail() {
        assert!(class(f64::NAN, 0.1, None).is_err());
        assert!(class(0.2, f64::INFINITY, None).is_err());
        assert!(class(0.2, 0.1, Some(f64::NAN)).is_err());
        assert!(class(0.2, -0.1, None).is_err());
    }

    #[test]
    fn spread_is_the_largest_less_the_smallest_in_either_order() {
        for values in [[1.2, 0.9, 1.0, 1.5], [1.5, 1.0, 0.9, 1.2], [0.9, 1.5, 1.2, 1.0]] {
            let got = spread(&values).unwrap();
            println!("{values:?}: {got}");
            assert!((got - 0.6).abs() < 1e-12);
        }
        assert_eq!(spread(&[2.5]).unwrap(), 0.0);
        assert!(spread(&[]).is_err());
        assert!(spread(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn noise_figure_of_five_values_matches_a_hand_calculation() {
        // Delays in ps of five ramp starts: largest 100.4, smallest 99.8, mean 500.5 / 5 = 100.1,
        // so 0.6 / 100.1 = 0.5994 %
        let values = [100.0, 100.4, 99.8, 100.1, 100.2];
        let got = relative_spread(&values).unwrap();
        println!("relative spread {:.4} %", 100.0 * got);
        assert!((got - 0.6 / 100.1).abs() < 1e-12);

        // The median of five spreads is the third smallest, of four the mean of the middle two
        assert_eq!(median(&[0.004, 0.001, 0.007, 0.002, 0.005]).unwrap(), 0.004);
        assert!((median(&[0.004, 0.001, 0.007, 0.002]).unwrap() - 0.003).abs() < 1e-15);
        assert!(median(&[]).is_err());
        assert!(relative_spread(&[0.0, 0.0]).is_err());
    }

    #[test]
    fn spreads_fall_into_their_bins_at_each_edge() {
        let counts = histogram(&[0.0, 0.01, 0.0100001, 0.1, 2.9, 3.0, 3.1]).unwrap();
        println!("{counts:?}");
        assert_eq!(counts, vec![1, 1, 1, 1, 0, 0, 2, 1]);
        assert!(histogram(&[-0.1]).is_err());
        assert!(histogram(&[f64::NAN]).is_err());
        let lines = histogram_lines(&counts, 10);
        for line in &lines {
            println!("{line}");
        }
        assert_eq!(lines.len(), 8);
        assert!(lines[6].ends_with(&"#".repeat(10)));
    }
}

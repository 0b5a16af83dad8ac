// Table interpolation

use super::Table;
use crate::{Error, Result};

/// Interpolates a table at input transition `x1` and load `x2` the way OpenSTA does. Points
/// outside the grid are extrapolated from the end interval, and an axis of one point holds the
/// table constant along it. OpenSTA works in single precision, so its results agree with these
/// to about seven digits.
pub fn bilinear(table: &Table, x1: f64, x2: f64) -> Result<f64> {
    table.check()?;
    if !x1.is_finite() || !x2.is_finite() {
        return Err(Error::new(format!(
            "interpolation point ({x1}, {x2}) is not finite"
        )));
    }

    let (low1, fraction1) = locate(&table.index_1, x1);
    let (low2, fraction2) = locate(&table.index_2, x2);
    let high1 = (low1 + 1).min(table.index_1.len() - 1);
    let high2 = (low2 + 1).min(table.index_2.len() - 1);

    let y00 = table.values[low1][low2];
    let y01 = table.values[low1][high2];
    let y10 = table.values[high1][low2];
    let y11 = table.values[high1][high2];
    Ok((1.0 - fraction1) * (1.0 - fraction2) * y00
        + fraction1 * (1.0 - fraction2) * y10
        + fraction1 * fraction2 * y11
        + (1.0 - fraction1) * fraction2 * y01)
}

/// Returns the lower index of the interval used for `x` and the position of `x` in it. The
/// first and last intervals are used for points below and above the grid, and a one-point axis
/// gives index 0 with position 0.
fn locate(axis: &[f64], x: f64) -> (usize, f64) {
    if axis.len() == 1 {
        return (0, 0.0);
    }

    let last = axis.len() - 1;
    let low = if x <= axis[0] {
        0
    } else if x >= axis[last] {
        last - 1
    } else {
        axis.partition_point(|&point| point <= x) - 1
    };
    (low, (x - axis[low]) / (axis[low + 1] - axis[low]))
}

#[cfg(test)]
mod tests {
    use super::*;

    // Every corner differs and the table is not symmetric, so swapped axes show up
    fn corners() -> Table {
        Table {
            index_1: vec![0.0, 1.0, 3.0],
            index_2: vec![0.0, 2.0, 4.0, 10.0],
            values: vec![
                vec![1.0, 2.0, 4.0, 8.0],
                vec![3.0, 5.0, 11.0, 13.0],
                vec![7.0, 17.0, 19.0, 29.0],
            ],
        }
    }

    fn close(got: f64, want: f64) {
        assert!((got - want).abs() < 1e-12, "got {got}, want {want}");
    }

    #[test]
    fn grid_points_are_exact() {
        println!("interpolating at grid points");
        let table = corners();
        for (i1, x1) in table.index_1.iter().enumerate() {
            for (i2, x2) in table.index_2.iter().enumerate() {
                close(bilinear(&table, *x1, *x2).unwrap(), table.values[i1][i2]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes() {
        println!("interpolating between grid points");
        let table = corners();

        // First interval of both axes, a quarter along x1 and half along x2
        let want = 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.25 * 0.5 * 5.0 + 0.75 * 0.5 * 2.0;
        close(bilinear(&table, 0.25, 1.0).unwrap(), want);

        // Swapping the roles of the two axes would give a different number
        let swapped = Table {
            index_1: table.index_2.clone(),
            index_2: table.index_1.clone(),
            values: (0..4)
                .map(|i2| (0..3).map(|i1| table.values[i1][i2]).collect())
                .collect(),
        };
        close(bilinear(&swapped, 1.0, 0.25).unwrap(), want);
        assert!((bilinear(&table, 1.0, 0.25).unwrap() - want).abs() > 0.1);

        // Last interval of both axes, x1 = 2.5 is 3/4 along and x2 = 5.5 is 1/4 along
        let (f1, f2) = (0.75, 0.25);
        let want = (1.0 - f1) * (1.0 - f2) * 11.0
            + f1 * (1.0 - f2) * 19.0
            + f1 * f2 * 29.0
            + (1.0 - f1) * f2 * 13.0;
        close(bilinear(&table, 2.5, 5.5).unwrap(), want);

        // On a grid line of one axis only
        close(bilinear(&table, 1.0, 3.0).unwrap(), 8.0);
        close(bilinear(&table, 2.0, 2.0).unwrap(), 11.0);
    }

    #[test]
    fn outside_grid_extrapolates() {
        println!("extrapolating beyond the grid");
        let table = corners();

        // Beyond the top of both axes, from the last interval
        let (f1, f2) = (2.0, 1.5);
        let want = (1.0 - f1) * (1.0 - f2) * 11.0
            + f1 * (1.0 - f2) * 19.0
            + f1 * f2 * 29.0
            + (1.0 - f1) * f2 * 13.0;
        close(bilinear(&table, 5.0, 13.0).unwrap(), want);

        // Below the bottom of both axes, from the first interval
        let (f1, f2) = (-1.0, -0.5);
        let want = (1.0 - f1) * (1.0 - f2) * 1.0
            + f1 * (1.0 - f2) * 3.0
            + f1 * f2 * 5.0
            + (1.0 - f1) * f2 * 2.0;
        close(bilinear(&table, -1.0, -1.0).unwrap(), want);

        // Below in one axis and above in the other
        let (f1, f2) = (-0.5, 1.5);
        let want = (1.0 - f1) * (1.0 - f2) * 4.0
            + f1 * (1.0 - f2) * 11.0
            + f1 * f2 * 13.0
            + (1.0 - f1) * f2 * 8.0;
        close(bilinear(&table, -0.5, 13.0).unwrap(), want);
    }

    #[test]
    fn one_point_axes_are_constant() {
        println!("interpolating tables with one-point axes");
        let row = Table {
            index_1: vec![0.5],
            index_2: vec![1.0, 3.0],
            values: vec![vec![2.0, 6.0]],
        };
        close(bilinear(&row, 0.0, 2.0).unwrap(), 4.0);
        close(bilinear(&row, 9.0, 2.0).unwrap(), 4.0);
        close(bilinear(&row, 0.5, 5.0).unwrap(), 10.0);

        let column = Table {
            index_1: vec![1.0, 3.0],
            index_2: vec![0.5],
            values: vec![vec![2.0], vec![6.0]],
        };
        close(bilinear(&column, 2.0, -4.0).unwrap(), 4.0);
        close(bilinear(&column, 0.0, 7.0).unwrap(), 0.0);

        let single = Table {
            index_1: vec![1.0],
            index_2: vec![1.0],
            values: vec![vec![3.5]],
        };
        close(bilinear(&single, -2.0, 8.0).unwrap(), 3.5);
    }

    #[test]
    fn bad_tables_and_points_fail() {
        println!("rejecting bad tables and points");
        let mut ragged = corners();
        ragged.values[1].pop();
        assert!(bilinear(&ragged, 0.5, 0.5).is_err());

        let mut short = corners();
        short.values.pop();
        assert!(bilinear(&short, 0.5, 0.5).is_err());

        let empty = Table {
            index_1: vec![],
            index_2: vec![],
            values: vec![],
        };
        assert!(bilinear(&empty, 0.5, 0.5).is_err());

        let mut unsorted = corners();
        unsorted.index_2.swap(1, 2);
        assert!(bilinear(&unsorted, 0.5, 0.5).is_err());

        let mut not_finite = corners();
        not_finite.values[2][3] = f64::INFINITY;
        assert!(bilinear(&not_finite, 0.5, 0.5).is_err());

        let table = corners();
        assert!(bilinear(&table, f64::NAN, 0.5).is_err());
        assert!(bilinear(&table, 0.5, f64::INFINITY).is_err());
    }
}

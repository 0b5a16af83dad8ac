// Tagged echo lines from decks

use std::collections::BTreeMap;

use crate::{Error, Result};

/// One `pinor point=N key=value ...` line. A key whose value is empty or not a number is kept
/// as None, so the caller can name exactly what failed.
#[derive(Clone, Debug, PartialEq)]
pub struct EchoLine {
    pub point: usize,
    pub values: BTreeMap<String, Option<f64>>,
}

impl EchoLine {
    pub fn get(&self, key: &str) -> Option<f64> {
        self.values.get(key).copied().flatten()
    }

    pub fn require(&self, key: &str) -> Result<f64> {
        match self.values.get(key) {
            Some(Some(value)) => Ok(*value),
            Some(None) => Err(Error::new(format!("measurement '{key}' printed no number"))),
            None => Err(Error::new(format!("measurement '{key}' is missing"))),
        }
    }
}

/// Parse every tagged line. Lines of one point are merged, so a point may print once for each
/// transient; a key printed twice for one point is an error. Untagged lines are ngspice's own
/// output and are left alone.
pub fn parse(stdout: &str) -> Result<Vec<EchoLine>> {
    let mut lines: Vec<EchoLine> = Vec::new();
    for raw in stdout.lines() {
        let Some(rest) = raw.trim().strip_prefix("pinor ") else { continue };
        let mut point = None;
        let mut values = BTreeMap::new();
        for field in rest.split_whitespace() {
            let (key, value) = field
                .split_once('=')
                .ok_or_else(|| Error::new(format!("garbled measurement line: {raw}")))?;
            if key == "point" {
                point = Some(value.parse::<usize>().map_err(|_| Error::new(format!("garbled point number: {raw}")))?);
            } else {
                let number = value.parse::<f64>().ok().filter(|v| v.is_finite());
                values.insert(key.to_string(), number);
            }
        }
        let point = point.ok_or_else(|| Error::new(format!("measurement line without a point: {raw}")))?;
        match lines.iter_mut().find(|line| line.point == point) {
            Some(line) => {
                for (key, value) in values {
                    if line.values.insert(key.clone(), value).is_some() {
                        return Err(Error::new(format!("point {point} printed '{key}' twice")));
                    }
                }
            }
            None => lines.push(EchoLine { point, values }),
        }
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_values_and_empty_fields() {
        let out = "Circuit: x\npinor point=3 d_first=1.5E-11 s_first= v_end=1.79\nother\n";
        let lines = parse(out).unwrap();
        assert_eq!(lines.len(), 1);
        assert_eq!(lines[0].point, 3);
        assert_eq!(lines[0].get("d_first"), Some(1.5e-11));
        assert!(lines[0].require("s_first").is_err());
        assert!(lines[0].require("d_second").is_err());
        assert_eq!(lines[0].require("v_end").unwrap(), 1.79);
    }

    #[test]
    fn garbled_line_fails() {
        assert!(parse("pinor point=x d=1").is_err());
        assert!(parse("pinor d_first=1").is_err());
        assert!(parse("pinor point=1 garbage").is_err());
    }

    #[test]
    fn lines_of_one_point_merge() {
        let lines = parse("pinor point=2 d_first=1e-11\npinor point=2 d_second=2e-11\npinor point=3 d_first=5e-11\n").unwrap();
        assert_eq!(lines.len(), 2);
        assert_eq!(lines[0].get("d_second"), Some(2e-11));
        assert!(parse("pinor point=2 d_first=1e-11\npinor point=2 d_first=2e-11\n").is_err());
    }

    #[test]
    fn not_a_number_is_no_value() {
        let lines = parse("pinor point=0 d_first=nan s_first=abc").unwrap();
        assert_eq!(lines[0].get("d_first"), None);
        assert_eq!(lines[0].get("s_first"), None);
    }
}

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

/// What one deck's log holds: the echo lines of every point, and the ngspice errors printed inside
/// each point's measurements.
#[derive(Clone, Debug, PartialEq)]
pub struct Scan {
    pub lines: Vec<EchoLine>,
    pub failed: BTreeMap<usize, Vec<String>>,
    /// ngspice's running total of transient analysis seconds, as printed last inside each point
    pub transient_seconds: BTreeMap<usize, f64>,
    /// The relative tolerance that ngspice's `option` command printed
    pub reltol: Option<f64>,
    /// The circuit's temperature in kelvin, as ngspice's `option` command printed it
    pub temp_kelvin: Option<f64>,
    /// The supply source's DC value, as the deck printed it on its `pinor-supply` line
    pub supply: Option<f64>,
    /// The options that ngspice printed after a point's own `pinor-options` marker, by point
    pub point_options: BTreeMap<usize, Options>,
}

/// The reltol and the temperature in kelvin of one print of ngspice's `option` command
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Options {
    pub reltol: Option<f64>,
    pub temp_kelvin: Option<f64>,
}

impl Scan {
    pub fn line(&self, point: usize) -> Option<&EchoLine> {
        self.lines.iter().find(|line| line.point == point)
    }
}

fn marker_point(raw: &str, marker: &str) -> Result<Option<usize>> {
    let Some(rest) = raw.trim().strip_prefix(marker) else { return Ok(None) };
    rest.trim()
        .strip_prefix("point=")
        .and_then(|number| number.parse::<usize>().ok())
        .map(Some)
        .ok_or_else(|| Error::new(format!("garbled marker line: {raw}")))
}

/// Read a deck's log, in which ngspice wrote its output and its errors in order. Each edge of a
/// point opens with `pinor-begin`, and `pinor-measure` opens its measurements, which end at the
/// point's next echo line. An error inside a point's measurements marks that point only; any other
/// error fails the whole deck, because ngspice exits 0 after a failed `alter` and
/// then measures the previous circuit.
pub fn scan(log: &str, deck: &str) -> Result<Scan> {
    let mut current: Option<(usize, bool)> = None;
    let mut failed: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    let mut transient_seconds: BTreeMap<usize, f64> = BTreeMap::new();
    let mut echoed = String::new();
    let mut deck_options = Options::default();
    let mut supply = None;
    let mut point_options: BTreeMap<usize, Options> = BTreeMap::new();
    let mut options_of: Option<usize> = None;
    for (number, raw) in log.lines().enumerate() {
        let text = raw.trim();
        if let Some(point) = marker_point(text, "pinor-options ")? {
            if point_options.insert(point, Options::default()).is_some() {
                return Err(Error::new(format!("{deck}: line {}: point {point} printed its options twice", number + 1)));
            }
            options_of = Some(point);
            continue;
        }
        if text.starts_with("pinor-begin ") || text.starts_with("pinor-supply ") {
            options_of = None;
        }
        let options = match options_of {
            Some(point) => point_options.get_mut(&point).expect("options of the marked point"),
            None => &mut deck_options,
        };
        if let Some(point) = marker_point(text, "pinor-begin ")? {
            current = Some((point, false));
        } else if let Some(point) = marker_point(text, "pinor-measure ")? {
            match current {
                Some((open, _)) if open == point => current = Some((point, true)),
                _ => return Err(Error::new(format!("{deck}: line {}: measurements of point {point} outside its point", number + 1))),
            }
        } else if text.starts_with("pinor ") {
            echoed.push_str(text);
            echoed.push('\n');
            if let Some((open, true)) = current {
                let line = parse(text)?;
                if line.first().is_some_and(|line| line.point == open) {
                    current = Some((open, false));
                }
            }
        } else if let Some(rest) = text.strip_prefix("Transient analysis time") {
            let seconds = rest
                .trim()
                .strip_prefix('=')
                .and_then(|value| value.trim().parse::<f64>().ok())
                .filter(|value| value.is_finite() && *value >= 0.0)
                .ok_or_else(|| Error::new(format!("{deck}: line {}: garbled transient time: {text}", number + 1)))?;
            match current {
                Some((point, _)) => {
                    transient_seconds.insert(point, seconds);
                }
                None => return Err(Error::new(format!("{deck}: line {}: transient time outside any point", number + 1))),
            }
        } else if let Some(rest) = text.strip_prefix("reltol").and_then(|rest| rest.trim_start().strip_prefix("(current)")) {
            let value = rest
                .trim()
                .strip_prefix('=')
                .and_then(|value| value.trim().parse::<f64>().ok())
                .filter(|value| value.is_finite() && *value > 0.0)
                .ok_or_else(|| Error::new(format!("{deck}: line {}: garbled reltol: {text}", number + 1)))?;
            if options.reltol.replace(value).is_some() {
                return Err(Error::new(format!("{deck}: line {}: reltol is printed again", number + 1)));
            }
        } else if let Some(rest) = text.strip_prefix("temp").and_then(|rest| rest.trim_start().strip_prefix('=')) {
            let value = rest
                .trim()
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() && *value > 0.0)
                .ok_or_else(|| Error::new(format!("{deck}: line {}: garbled temperature: {text}", number + 1)))?;
            if options.temp_kelvin.replace(value).is_some() {
                return Err(Error::new(format!("{deck}: line {}: the temperature is printed again", number + 1)));
            }
        } else if let Some(rest) = text.strip_prefix("pinor-supply ") {
            let value = rest
                .trim()
                .strip_prefix("vdd=")
                .and_then(|value| value.parse::<f64>().ok())
                .filter(|value| value.is_finite())
                .ok_or_else(|| Error::new(format!("{deck}: line {}: garbled supply: {text}", number + 1)))?;
            if supply.replace(value).is_some() {
                return Err(Error::new(format!("{deck}: line {}: the supply is printed again", number + 1)));
            }
        } else if text.to_ascii_lowercase().starts_with("error") {
            match current {
                Some((point, true)) => failed.entry(point).or_default().push(text.to_string()),
                _ => return Err(Error::new(format!("{deck}: line {}: {text}", number + 1))),
            }
        }
    }
    Ok(Scan {
        lines: parse(&echoed)?,
        failed,
        transient_seconds,
        reltol: deck_options.reltol,
        temp_kelvin: deck_options.temp_kelvin,
        supply,
        point_options,
    })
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

    const POINT: &str = "pinor-begin point=0\nReset re-loads circuit\npinor point=0 load_first=1E-12\n\
                         pinor-measure point=0\npinor point=0 d_first=1.5E-11 end_first=1.8\n";

    #[test]
    fn scan_reads_points_between_markers() {
        let read = scan(POINT, "deck").unwrap();
        assert_eq!(read.line(0).unwrap().get("load_first"), Some(1e-12));
        assert_eq!(read.line(0).unwrap().get("d_first"), Some(1.5e-11));
        assert!(read.failed.is_empty());
    }

    #[test]
    fn error_outside_measurements_fails_the_deck() {
        // ngspice goes on after a failed alter, so its error beside valid values must fail
        let log = POINT.replace("Reset re-loads", "Error: parameter 'lod' not found,\nReset re-loads");
        let err = scan(&log, "nand3_2_r0").unwrap_err();
        assert!(err.message.contains("nand3_2_r0: line 2: Error: parameter 'lod' not found"), "{err}");

        let after = format!("{POINT}Error: no such vector x\n");
        assert!(scan(&after, "deck").unwrap_err().message.contains("line 6"));
        assert!(scan("Error: incomplete or empty netlist\n", "deck").is_err());
    }

    #[test]
    fn error_inside_measurements_marks_its_point_only() {
        let log = format!(
            "{POINT}pinor-begin point=1\npinor-measure point=1\nError: measure  d_first  trig(TARG) : out of interval\n\
             Error: &d_first: no such variable.\npinor point=1 d_first= end_first=0.9\n"
        );
        let read = scan(&log, "deck").unwrap();
        assert_eq!(read.failed.keys().copied().collect::<Vec<_>>(), vec![1]);
        assert_eq!(read.failed[&1].len(), 2);
        assert_eq!(read.line(1).unwrap().get("d_first"), None);

        // the window closes at the point's echo line
        let late = format!("{log}Error: after the echo\n");
        assert!(scan(&late, "deck").is_err());
    }

    #[test]
    fn transient_time_is_kept_for_its_point() {
        let log = "pinor-begin point=4\nTransient analysis time = 0.0165584\npinor-begin point=5\nTransient analysis time = 0.03\n";
        let read = scan(log, "deck").unwrap();
        println!("transient seconds {:?}", read.transient_seconds);
        assert_eq!(read.transient_seconds[&4], 0.0165584);
        assert_eq!(read.transient_seconds[&5], 0.03);
        assert!(scan("pinor-begin point=4\nTransient analysis time = x\n", "deck").is_err());
        assert!(scan("pinor-begin point=4\nTransient analysis time = -1\n", "deck").is_err());
        assert!(scan("Transient analysis time = 0.1\n", "deck").is_err());
    }

    #[test]
    fn reltol_is_read_from_the_options_once() {
        let log = format!("{POINT}Tolerances (relative):\nreltol      (current) = 1e-06\npivrel      (pivot)   = 0.001\n");
        let read = scan(&log, "deck").unwrap();
        println!("reltol {:?}", read.reltol);
        assert_eq!(read.reltol, Some(1e-6));
        assert_eq!(scan(POINT, "deck").unwrap().reltol, None);
        assert!(scan(&format!("{log}reltol      (current) = 1e-06\n"), "deck").is_err());
        assert!(scan("reltol      (current) = x\n", "deck").is_err());
        assert!(scan("reltol      (current) = 0\n", "deck").is_err());
    }

    #[test]
    fn temperature_is_read_from_the_options_once() {
        // ngspice-45 prints the circuit's temperature and the model's nominal one in kelvin
        let log = format!("{POINT}Temperatures:\ntemp = 233.150000\ntnom = 300.150000\n");
        let read = scan(&log, "deck").unwrap();
        println!("temperature {:?} K", read.temp_kelvin);
        assert_eq!(read.temp_kelvin, Some(233.15));
        assert_eq!(scan(POINT, "deck").unwrap().temp_kelvin, None);
        assert!(scan("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "deck").unwrap().temp_kelvin.is_none());

        // Printed twice, garbled or not above 0 K fails
        for bad in [format!("{log}temp = 233.150000\n"), "temp = x\n".to_string(), "temp =\n".to_string(), "temp = 0\n".to_string()] {
            let err = scan(&bad, "deck").unwrap_err();
            println!("{}: {err}", bad.lines().last().unwrap());
            assert!(err.message.contains("temperature"), "{err}");
        }
    }

    #[test]
    fn options_after_a_point_marker_belong_to_that_point_and_the_deck_keeps_its_own() {
        // Two points print their own options, and the deck prints its own after the supply line
        let log = "pinor-begin point=0\npinor point=0 d_first=1e-11\npinor-options point=0\nreltol      (current) = 1e-07\ntemp = 233.150000\n\
                   pinor-begin point=1\npinor point=1 d_first=2e-11\npinor-options point=1\nreltol      (current) = 1e-05\ntemp = 233.150000\n\
                   pinor-supply vdd=1.44\nreltol      (current) = 1e-06\ntemp = 233.150000\n";
        let read = scan(log, "deck").unwrap();
        println!("point options {:?}, deck reltol {:?}", read.point_options, read.reltol);
        assert_eq!(read.point_options[&0], Options { reltol: Some(1e-7), temp_kelvin: Some(233.15) });
        assert_eq!(read.point_options[&1], Options { reltol: Some(1e-5), temp_kelvin: Some(233.15) });
        assert_eq!((read.reltol, read.temp_kelvin), (Some(1e-6), Some(233.15)));

        // A marker without a print leaves the point's options empty, and a second marker or print fails
        let silent = scan("pinor-begin point=0\npinor-options point=0\npinor-supply vdd=1.44\n", "deck").unwrap();
        assert_eq!(silent.point_options[&0], Options::default());
        assert!(scan("pinor-options point=0\npinor-options point=0\n", "deck").is_err());
        assert!(scan("pinor-options point=0\nreltol      (current) = 1e-07\nreltol      (current) = 1e-07\n", "deck").is_err());
        assert!(scan("pinor-options point=x\n", "deck").is_err());
    }

    #[test]
    fn supply_is_read_from_its_own_line_once() {
        let log = format!("{POINT}pinor-supply vdd=1.8\n");
        let read = scan(&log, "deck").unwrap();
        println!("supply {:?} V", read.supply);
        assert_eq!(read.supply, Some(1.8));
        assert_eq!(read.line(0).unwrap().get("vdd"), None, "the supply is no value of a point");
        assert_eq!(scan(POINT, "deck").unwrap().supply, None);

        // Printed twice, without a number or without its key fails
        for bad in [format!("{log}pinor-supply vdd=1.8\n"), "pinor-supply vdd=\n".to_string(), "pinor-supply 1.8\n".to_string()] {
            let err = scan(&bad, "deck").unwrap_err();
            println!("{}: {err}", bad.lines().last().unwrap());
            assert!(err.message.contains("supply"), "{err}");
        }
    }

    #[test]
    fn garbled_or_misplaced_markers_fail() {
        assert!(scan("pinor-begin point=x\n", "deck").is_err());
        assert!(scan("pinor-measure point=0\n", "deck").is_err());
        assert!(scan("pinor-begin point=0\npinor-measure point=1\n", "deck").is_err());
    }
}

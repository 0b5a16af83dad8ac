// Run store of a finished characterisation run

use std::path::{Path, PathBuf};

use crate::characterize::refine::Measured;
use crate::characterize::run::RunSpec;
use crate::characterize::step::PointSettings;
use crate::characterize::write::POINT_COLUMNS as COLUMNS;
use crate::characterize::{STORED_LIBRARIES, STORED_RUN};
use crate::kit::Library;
use crate::{Error, Result};


/// One table point of the store, with the settings that its last run had. The maximum steps,
/// largest steps and time-point counts are those of its first and second transient.
#[derive(Clone, Debug, PartialEq)]
pub struct StoredPoint {
    pub library: Library,
    pub corner: String,
    pub cell: String,
    pub arc: String,
    pub state: usize,
    pub slew: f64,
    pub load: f64,
    pub settings: PointSettings,
    pub late_retries: usize,
    pub measured: Measured,
    pub seconds: f64,
}

/// A finished run: its run file, its table points and the libraries that it wrote
pub struct Store {
    pub folder: PathBuf,
    pub run: RunSpec,
    pub points: Vec<StoredPoint>,
    /// Seconds of every point of the run, capacitance points included, by library, corner, cell and arc
    pub seconds: Vec<(Library, String, String, String, f64)>,
    pub libraries: Vec<(Library, String, PathBuf)>,
}

impl Store {
    pub fn read(folder: &Path) -> Result<Store> {
        let read = |name: &str| -> Result<String> {
            let path = folder.join(name);
            std::fs::read_to_string(&path).map_err(|err| Error::new(format!("the run store has no {}: {err}", path.display())))
        };
        let run = RunSpec::parse(&read(STORED_RUN)?, &folder.join(STORED_RUN).display().to_string())?;
        let origin = folder.join("points.csv").display().to_string();
        let (points, seconds) = parse_points(&read("points.csv")?, &origin)?;
        let libraries = parse_libraries(&read(STORED_LIBRARIES)?, &folder.join(STORED_LIBRARIES).display().to_string())?;
        Ok(Store { folder: folder.to_path_buf(), run, points, seconds, libraries })
    }
}

/// Read `points.csv`. Every setting of every row must be there and be a number; a table point must
/// hold all four values, and a clear point its falling ones. Capacitance rows count for their
/// seconds only.
pub fn parse_points(text: &str, origin: &str) -> Result<(Vec<StoredPoint>, Vec<(Library, String, String, String, f64)>)> {
    let mut lines = text.lines();
    let header = lines.next().ok_or_else(|| Error::new(format!("{origin}: the store is empty")))?;
    if header.split(',').ne(COLUMNS) {
        return Err(Error::new(format!("{origin}: line 1 does not name the store's columns: {header}")));
    }
    let mut points = Vec::new();
    let mut seconds = Vec::new();
    for (number, line) in lines.enumerate() {
        let at = format!("{origin}: line {}", number + 2);
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != COLUMNS.len() {
            return Err(Error::new(format!("{at}: {} fields where the store has {}", fields.len(), COLUMNS.len())));
        }
        let field = |name: &str| fields[COLUMNS.iter().position(|column| *column == name).expect("store column")];
        let number = |name: &str| -> Result<f64> {
            let text = field(name);
            text.parse::<f64>()
                .ok()
                .filter(|value| value.is_finite())
                .ok_or_else(|| Error::new(format!("{at}: {name} is '{text}', not a number")))
        };
        let count = |name: &str| -> Result<usize> {
            let text = field(name);
            text.parse::<usize>().map_err(|_| Error::new(format!("{at}: {name} is '{text}', not a count")))
        };
        let library = Library::parse(field("library")).map_err(|err| Error::new(format!("{at}: {err}")))?;
        for name in ["corner", "cell", "arc"] {
            if field(name).is_empty() {
                return Err(Error::new(format!("{at}: {name} is empty")));
            }
        }
        let spent = number("seconds")?;
        seconds.push((library, field("corner").to_string(), field("cell").to_string(), field("arc").to_string(), spent));

        let settings = PointSettings {
            step: number("step_s")?,
            reltol: number("reltol")?,
            start: number("start_s")?,
            stop: number("stop_s")?,
            maxstep: [number("maxstep_rise_input_s")?, number("maxstep_fall_input_s")?],
            rerun: match field("rerun") {
                "0" => false,
                "1" => true,
                other => return Err(Error::new(format!("{at}: rerun is '{other}', not 0 or 1"))),
            },
            largest_step: [number("largest_step_rise_input_s")?, number("largest_step_fall_input_s")?],
            time_points: [count("time_points_rise_input")?, count("time_points_fall_input")?],
        };
        let late_retries = count("late_retries")?;
        match field("kind") {
            "table" => {}
            "capacitance" | "output_capacitance" => continue,
            other => return Err(Error::new(format!("{at}: kind '{other}' is not a point kind"))),
        }

        // A clear point holds no rising values, which the store writes as NaN
        let value = |name: &str| -> Result<f64> {
            match field(name) {
                "NaN" if matches!(name, "cell_rise" | "rise_transition") && field("arc").ends_with(" clear") => Ok(f64::NAN),
                _ => number(name),
            }
        };
        let measured = Measured {
            cell_rise: value("cell_rise")?,
            cell_fall: value("cell_fall")?,
            rise_transition: value("rise_transition")?,
            fall_transition: value("fall_transition")?,
        };
        points.push(StoredPoint {
            library,
            corner: field("corner").to_string(),
            cell: field("cell").to_string(),
            arc: field("arc").to_string(),
            state: count("state")?,
            slew: number("slew")?,
            load: number("load")?,
            settings,
            late_retries,
            measured,
            seconds: spent,
        });
    }
    Ok((points, seconds))
}

/// Read the list of libraries that a run wrote: library, corner and path on each line
pub fn parse_libraries(text: &str, origin: &str) -> Result<Vec<(Library, String, PathBuf)>> {
    let mut libraries = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let mut words = line.splitn(3, ' ');
        let (Some(library), Some(corner), Some(path)) = (words.next(), words.next(), words.next()) else {
            return Err(Error::new(format!("{origin}: line {} is not 'LIBRARY CORNER PATH': {line}", number + 1)));
        };
        let library = Library::parse(library).map_err(|err| Error::new(format!("{origin}: line {}: {err}", number + 1)))?;
        libraries.push((library, corner.to_string(), PathBuf::from(path)));
    }
    if libraries.is_empty() {
        return Err(Error::new(format!("{origin}: the run wrote no library")));
    }
    Ok(libraries)
}

#[cfg(test)]
mod tests {
    use super::*;

    const ROW: &str = "hdll,ss,sky130_fd_sc_hdll__a21oi_4,B1->Y,1,table,5,0.0005,1e-12,5e-12,2e-11,1e-6,1e-12,9.5e-9,0,1,4.9e-12,2e-11,2016,950,\
                       1.23e0,2.34e0,0.5,0.619180000e0,,,0.8123";

    fn store(rows: &[&str]) -> String {
        let mut text = COLUMNS.join(",");
        for row in rows {
            text.push('\n');
            text.push_str(row);
        }
        text
    }

    #[test]
    fn stored_point_keeps_every_setting_of_its_last_run() {
        let (points, seconds) = parse_points(&store(&[ROW]), "test").unwrap();
        println!("{:?}", points[0]);
        let point = &points[0];
        assert_eq!((point.library, point.corner.as_str(), point.arc.as_str(), point.state), (Library::Hdll, "ss", "B1->Y", 1));
        assert_eq!(point.settings.maxstep, [5e-12, 2e-11]);
        assert_eq!(point.settings.time_points, [2016, 950]);
        assert_eq!((point.settings.stop, point.late_retries, point.settings.rerun), (9.5e-9, 1, false));
        assert_eq!(point.measured.fall_transition, 0.61918);
        assert_eq!(seconds.len(), 1);
    }

    #[test]
    fn record_with_a_setting_missing_or_garbled_fails() {
        let fields: Vec<&str> = ROW.split(',').collect();
        for (column, bad) in [(8, ""), (9, "x"), (11, ""), (12, "nan"), (13, "inf"), (14, "2"), (18, "12.5"), (23, ""), (4, "-1")] {
            let mut changed = fields.clone();
            changed[column] = bad;
            let row = changed.join(",");
            let err = parse_points(&store(&[&row]), "test").unwrap_err();
            println!("{} = '{bad}': {err}", COLUMNS[column]);
            assert!(err.message.contains("line 2"), "{err}");
        }

        // A short row, another header, a clear value on a rising table and an unknown kind fail
        assert!(parse_points(&store(&[&ROW[..ROW.len() - 7]]), "test").is_err());
        assert!(parse_points(&store(&[ROW]).replacen("slew", "ramp", 1), "test").is_err());
        assert!(parse_points(&store(&[&ROW.replace("1.23e0", "NaN")]), "test").is_err());
        assert!(parse_points(&store(&[&ROW.replace(",table,", ",tabel,")]), "test").is_err());
        assert!(parse_points("", "test").is_err());
    }

    #[test]
    fn clear_point_holds_its_falling_values_alone() {
        let row = ROW.replace("B1->Y", "RESET_B->Q clear").replace("1.23e0", "NaN").replace(",0.5,", ",NaN,");
        let (points, _) = parse_points(&store(&[&row]), "test").unwrap();
        assert!(points[0].measured.cell_rise.is_nan() && points[0].measured.rise_transition.is_nan());
        assert!(parse_points(&store(&[&row.replace("2.34e0", "NaN")]), "test").is_err());
    }

    #[test]
    fn stored_libraries_are_read_and_a_garbled_line_fails() {
        let listed = parse_libraries("hd tt build/lib/hd/tt.lib\nhdll ss build/lib a/hdll/ss.lib\n", "test").unwrap();
        assert_eq!(listed[1], (Library::Hdll, "ss".to_string(), PathBuf::from("build/lib a/hdll/ss.lib")));
        assert!(parse_libraries("hd tt\n", "test").is_err());
        assert!(parse_libraries("nokit tt x.lib\n", "test").is_err());
        assert!(parse_libraries("", "test").is_err());
    }
}

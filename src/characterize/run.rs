// Run files

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::characterize::step::Settings;
use crate::kit::{Corner, Library};
use crate::{Error, Result};

pub const BASELINE: &str = include_str!("../../runs/baseline.toml");

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RunFile {
    name: String,
    libraries: Option<Vec<String>>,
    corners: Option<Vec<String>>,
    cells: Option<Vec<String>>,
    cell: Option<Vec<CellFile>>,
    netlist: String,
    models: String,
    options: OptionsFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    library: String,
    corner: String,
    name: String,
    arcs: Option<Vec<String>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct OptionsFile {
    step_ps: f64,
    reltol: f64,
    output_steps: f64,
    maxstep_cap_ps: f64,
    pilot_maxstep_ps: f64,
    rerun_below_steps: f64,
}

/// One cell of a run in one library and corner. `arcs` limits the cell to some pin pairs
/// (`A1->Y`); without it every pin pair is characterised.
#[derive(Clone, Debug, PartialEq)]
pub struct CellRequest {
    pub library: Library,
    pub corner: Corner,
    pub cell: String,
    pub arcs: Option<Vec<String>>,
}

#[derive(Clone, Debug)]
pub struct RunSpec {
    pub name: String,
    pub cells: Vec<CellRequest>,
    pub models: PathBuf,
    pub settings: Settings,
}

impl RunSpec {
    pub fn parse(text: &str, origin: &str) -> Result<RunSpec> {
        let file: RunFile = toml::from_str(text).map_err(|err| Error::new(format!("{origin}: {err}")))?;
        if file.netlist != "plain" {
            return Err(Error::new(format!("{origin}: netlist kind '{}' is not characterised yet (only plain)", file.netlist)));
        }
        let options = &file.options;
        let settings = Settings {
            step: options.step_ps * 1e-12,
            reltol: options.reltol,
            output_steps: options.output_steps,
            maxstep_cap: options.maxstep_cap_ps * 1e-12,
            pilot_maxstep: options.pilot_maxstep_ps * 1e-12,
            rerun_below_steps: options.rerun_below_steps,
            start_steps: 1.0,
        };
        settings.check(origin)?;

        // Take every library, corner and cell, or the listed sample
        let mut cells = Vec::new();
        match (file.libraries, file.corners, file.cells, file.cell) {
            (Some(libraries), Some(corners), Some(names), None) => {
                if libraries.is_empty() || corners.is_empty() || names.is_empty() {
                    return Err(Error::new(format!("{origin}: libraries, corners and cells must not be empty")));
                }
                for library in &libraries {
                    for corner in &corners {
                        for name in &names {
                            cells.push(CellRequest {
                                library: Library::parse(library)?,
                                corner: Corner::standard(corner)?,
                                cell: name.clone(),
                                arcs: None,
                            });
                        }
                    }
                }
            }
            (None, None, None, Some(listed)) => {
                if listed.is_empty() {
                    return Err(Error::new(format!("{origin}: the [[cell]] list is empty")));
                }
                for entry in listed {
                    if entry.arcs.as_ref().is_some_and(|arcs| arcs.is_empty()) {
                        return Err(Error::new(format!("{origin}: {} lists no arcs", entry.name)));
                    }
                    cells.push(CellRequest {
                        library: Library::parse(&entry.library)?,
                        corner: Corner::standard(&entry.corner)?,
                        cell: entry.name,
                        arcs: entry.arcs,
                    });
                }
            }
            _ => {
                return Err(Error::new(format!(
                    "{origin}: give either libraries, corners and cells, or a [[cell]] list, not both or a part"
                )));
            }
        }
        for (index, request) in cells.iter().enumerate() {
            let again = cells[..index]
                .iter()
                .any(|earlier| (earlier.library, &earlier.corner.name, &earlier.cell) == (request.library, &request.corner.name, &request.cell));
            if again {
                return Err(Error::new(format!("{origin}: {} {} {} is given twice", request.library, request.corner.name, request.cell)));
            }
        }

        Ok(RunSpec { name: file.name, cells, models: expand(&file.models)?, settings })
    }

    pub fn baseline() -> Result<RunSpec> {
        RunSpec::parse(BASELINE, "built-in baseline run")
    }

    pub fn read(path: &Path) -> Result<RunSpec> {
        let text = std::fs::read_to_string(path).map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
        RunSpec::parse(&text, &path.display().to_string())
    }

    /// The run as a run file with a `[[cell]]` list, which parses back to the same run. The store of
    /// a finished run keeps it, so that the probe replays with the run's own models and settings.
    pub fn to_toml(&self) -> Result<String> {
        let mut text = String::new();
        let quoted = |value: &str| toml::Value::String(value.to_string()).to_string();
        let models = self
            .models
            .to_str()
            .ok_or_else(|| Error::new(format!("{}: the model path {} is not text", self.name, self.models.display())))?;
        text.push_str(&format!("name = {}\nnetlist = \"plain\"\nmodels = {}\n\n", quoted(&self.name), quoted(models)));
        let settings = &self.settings;
        if settings.start_steps != 1.0 {
            return Err(Error::new(format!("{}: a run file cannot hold a ramp start of {} steps", self.name, settings.start_steps)));
        }
        text.push_str(&format!(
            "[options]\nstep_ps = {:?}\nreltol = {:?}\noutput_steps = {:?}\nmaxstep_cap_ps = {:?}\npilot_maxstep_ps = {:?}\nrerun_below_steps = {:?}\n",
            settings.step * 1e12,
            settings.reltol,
            settings.output_steps,
            settings.maxstep_cap * 1e12,
            settings.pilot_maxstep * 1e12,
            settings.rerun_below_steps
        ));
        for request in &self.cells {
            text.push_str(&format!(
                "\n[[cell]]\nlibrary = \"{}\"\ncorner = {}\nname = {}\n",
                request.library.short(),
                quoted(&request.corner.name),
                quoted(&request.cell)
            ));
            if let Some(arcs) = &request.arcs {
                let listed: Vec<String> = arcs.iter().map(|arc| quoted(arc)).collect();
                text.push_str(&format!("arcs = [{}]\n", listed.join(", ")));
            }
        }
        Ok(text)
    }

    /// Every library and corner of the run, in the order first named.
    pub fn library_corners(&self) -> Vec<(Library, Corner)> {
        let mut found: Vec<(Library, Corner)> = Vec::new();
        for request in &self.cells {
            if !found.iter().any(|(library, corner)| *library == request.library && corner.name == request.corner.name) {
                found.push((request.library, request.corner.clone()));
            }
        }
        found
    }
}

fn expand(path: &str) -> Result<PathBuf> {
    if let Some(rest) = path.strip_prefix("$PDK_ROOT/") {
        Ok(crate::kit::pdk_root()?.join(rest))
    } else if path.contains('$') {
        Err(Error::new(format!("model path '{path}' names a variable other than $PDK_ROOT")))
    } else {
        Ok(PathBuf::from(path))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn run_written_as_a_file_parses_back_to_the_same_run() {
        for mut run in [RunSpec::baseline().unwrap(), RunSpec::read(&root().join("tests/cases/twin_netlist.toml")).unwrap()] {
            run.settings.reltol = 3e-7;
            let text = run.to_toml().unwrap();
            let again = RunSpec::parse(&text, "written run").unwrap();
            println!("{}: {} cells, settings {:?}", run.name, again.cells.len(), again.settings);
            assert_eq!((again.name.as_str(), &again.cells, &again.models), (run.name.as_str(), &run.cells, &run.models));
            for (written, first) in [
                (again.settings.step, run.settings.step),
                (again.settings.reltol, run.settings.reltol),
                (again.settings.maxstep_cap, run.settings.maxstep_cap),
                (again.settings.pilot_maxstep, run.settings.pilot_maxstep),
            ] {
                assert!((written - first).abs() <= 1e-12 * first, "{written:e} against {first:e}");
            }
            assert_eq!((again.settings.output_steps, again.settings.rerun_below_steps), (run.settings.output_steps, run.settings.rerun_below_steps));
        }
        let mut moved = RunSpec::baseline().unwrap();
        moved.settings.start_steps = 1.5;
        assert!(moved.to_toml().is_err());
    }

    #[test]
    fn baseline_is_built_in() {
        let run = RunSpec::baseline().unwrap();
        assert_eq!(run.name, "baseline");
        let pairs: Vec<(Library, String)> = run.library_corners().into_iter().map(|(library, corner)| (library, corner.name)).collect();
        let mut want = Vec::new();
        for library in [Library::Hd, Library::Hdll] {
            for corner in ["tt", "ff", "ss"] {
                want.push((library, corner.to_string()));
            }
        }
        assert_eq!(pairs, want);
        assert_eq!(run.settings, Settings::standard());
        assert!(run.cells.iter().all(|request| request.arcs.is_none()));
    }

    #[test]
    fn ci_sample_is_a_part_of_the_baseline_with_its_settings() {
        let ci = RunSpec::read(&root().join("runs/ci.toml")).unwrap();
        let baseline = RunSpec::baseline().unwrap();
        println!("CI sample: {:?}", ci.cells.iter().map(|r| format!("{} {} {}", r.library, r.corner.name, r.cell)).collect::<Vec<_>>());
        assert_eq!(ci.name, "ci");
        assert_eq!(ci.settings, baseline.settings);
        assert_eq!(ci.models, baseline.models);
        assert!(ci.cells.len() < baseline.cells.len(), "the CI sample must be smaller than the baseline");
        for request in &ci.cells {
            assert!(request.arcs.is_none(), "the CI sample holds whole cells");
            assert!(baseline.cells.contains(request), "{} {} {} is not in the baseline", request.library, request.corner.name, request.cell);
        }
        assert!(ci.cells.iter().any(|request| request.cell == "ebufn_2"), "the CI sample must hold the three-state cell");
        for (library, corner) in baseline.library_corners() {
            assert!(
                ci.cells.iter().any(|request| request.library == library && request.corner.name == corner.name),
                "corner {} of {library} is written but not in the CI sample",
                corner.name
            );
        }
    }

    #[test]
    fn listed_cells_and_arcs_are_read() {
        let text = "name = \"pick\"\nnetlist = \"plain\"\nmodels = \"models.lib\"\n\
                    [options]\nstep_ps = 1.0\nreltol = 1e-6\noutput_steps = 40\nmaxstep_cap_ps = 20.0\npilot_maxstep_ps = 1.0\nrerun_below_steps = 30\n\
                    [[cell]]\nlibrary = \"hdll\"\ncorner = \"tt\"\nname = \"a21oi_4\"\narcs = [\"A1->Y\"]\n\
                    [[cell]]\nlibrary = \"hd\"\ncorner = \"tt\"\nname = \"nand3_2\"\n";
        let run = RunSpec::parse(text, "test").unwrap();
        assert_eq!(run.cells.len(), 2);
        assert_eq!(run.cells[0].library, Library::Hdll);
        assert_eq!(run.cells[0].arcs, Some(vec!["A1->Y".to_string()]));
        assert_eq!(run.cells[1].arcs, None);

        assert!(RunSpec::parse(&text.replace("[\"A1->Y\"]", "[]"), "test").is_err());
        assert!(RunSpec::parse(&text.replace("\"a21oi_4\"", "\"nand3_2\"").replace("\"hdll\"", "\"hd\""), "test").is_err());
        assert!(RunSpec::parse(&format!("libraries = [\"hd\"]\n{text}"), "test").is_err());
        assert!(RunSpec::parse(&text.replace("library = \"hd\"", "library = \"nokit\""), "test").is_err());
    }

    #[test]
    fn garbled_run_files_fail() {
        let good = BASELINE;
        assert!(RunSpec::parse(good, "test").is_ok());

        // Change one line of the baseline, which must hold it
        let changed = |from: &str, to: &str| {
            assert!(good.contains(from), "the baseline run has no '{from}'");
            good.replace(from, to)
        };
        let cells = good.lines().find(|line| line.starts_with("cells = [")).expect("the baseline lists its cells");
        assert!(RunSpec::parse(&changed("\"tt\"", "\"nokit\""), "test").is_err());
        assert!(RunSpec::parse(&changed("\"hdll\"", "\"nokit\""), "test").is_err());
        assert!(RunSpec::parse(&changed("reltol = 1e-6", "reltol = -1"), "test").is_err());
        assert!(RunSpec::parse(&changed("output_steps = 40", "output_steps = 0"), "test").is_err());
        assert!(RunSpec::parse(&changed("rerun_below_steps = 30", "rerun_below_steps = 41"), "test").is_err());
        assert!(RunSpec::parse(&changed("maxstep_cap_ps = 20.0\n", ""), "test").is_err());
        assert!(RunSpec::parse(&changed("netlist = \"plain\"", "netlist = \"c\""), "test").is_err());
        assert!(RunSpec::parse(&changed(cells, "cells = []"), "test").is_err());
        assert!(RunSpec::parse(&changed("corners = [\"tt\", \"ff\", \"ss\"]\n", ""), "test").is_err());
        assert!(RunSpec::parse(&format!("{good}\nunknown = 1\n"), "test").is_err());
        assert!(RunSpec::parse("name = \"x\"", "test").is_err());
    }
}

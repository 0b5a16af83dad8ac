// Run files

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::characterize::sweep::Settings;
use crate::kit::{Corner, Library};
use crate::{Error, Result};

pub const BASELINE: &str = include_str!("../../runs/baseline.toml");

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RunFile {
    name: String,
    libraries: Vec<String>,
    corners: Vec<String>,
    cells: Vec<String>,
    netlist: String,
    models: String,
    options: OptionsFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct OptionsFile {
    step_ps: f64,
    maxstep_ps: f64,
    reltol: f64,
}

#[derive(Clone, Debug)]
pub struct RunSpec {
    pub name: String,
    pub libraries: Vec<Library>,
    pub corners: Vec<Corner>,
    pub cells: Vec<String>,
    pub models: PathBuf,
    pub settings: Settings,
}

impl RunSpec {
    pub fn parse(text: &str, origin: &str) -> Result<RunSpec> {
        let file: RunFile = toml::from_str(text).map_err(|err| Error::new(format!("{origin}: {err}")))?;
        if file.netlist != "plain" {
            return Err(Error::new(format!("{origin}: netlist kind '{}' is not characterised yet (only plain)", file.netlist)));
        }
        if file.libraries.is_empty() || file.corners.is_empty() || file.cells.is_empty() {
            return Err(Error::new(format!("{origin}: libraries, corners and cells must not be empty")));
        }
        let positive = |name: &str, value: f64| {
            if value.is_finite() && value > 0.0 { Ok(value) } else { Err(Error::new(format!("{origin}: {name} must be a positive number"))) }
        };
        let settings = Settings {
            step: positive("step_ps", file.options.step_ps)? * 1e-12,
            maxstep: positive("maxstep_ps", file.options.maxstep_ps)? * 1e-12,
            reltol: positive("reltol", file.options.reltol)?,
            start_steps: 1.0,
        };
        let models = expand(&file.models)?;
        Ok(RunSpec {
            name: file.name,
            libraries: file.libraries.iter().map(|name| Library::parse(name)).collect::<Result<_>>()?,
            corners: file.corners.iter().map(|name| Corner::standard(name)).collect::<Result<_>>()?,
            cells: file.cells,
            models,
            settings,
        })
    }

    pub fn baseline() -> Result<RunSpec> {
        RunSpec::parse(BASELINE, "built-in baseline run")
    }

    pub fn read(path: &Path) -> Result<RunSpec> {
        let text = std::fs::read_to_string(path).map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
        RunSpec::parse(&text, &path.display().to_string())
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

    #[test]
    fn baseline_is_built_in() {
        let run = RunSpec::baseline().unwrap();
        assert_eq!(run.name, "baseline");
        assert_eq!(run.libraries, vec![Library::Hd, Library::Hdll]);
        assert_eq!(run.corners[0].name, "tt");
        assert_eq!(run.settings.step, 1e-12);
    }

    #[test]
    fn ci_sample_matches_the_baseline_but_for_its_name() {
        let ci = RunSpec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("runs/ci.toml")).unwrap();
        let baseline = RunSpec::baseline().unwrap();
        assert_eq!(ci.name, "ci");
        assert_eq!(ci.libraries, baseline.libraries);
        assert_eq!(ci.corners, baseline.corners);
        assert_eq!(ci.cells, baseline.cells);
        assert_eq!(ci.settings, baseline.settings);
    }

    #[test]
    fn garbled_run_files_fail() {
        let good = BASELINE;
        assert!(RunSpec::parse(&good.replace("\"tt\"", "\"nokit\""), "test").is_err());
        assert!(RunSpec::parse(&good.replace("\"hdll\"", "\"nokit\""), "test").is_err());
        assert!(RunSpec::parse(&good.replace("reltol = 1e-4", "reltol = -1"), "test").is_err());
        assert!(RunSpec::parse(&good.replace("netlist = \"plain\"", "netlist = \"c\""), "test").is_err());
        assert!(RunSpec::parse(&format!("{good}\nunknown = 1\n"), "test").is_err());
        assert!(RunSpec::parse("name = \"x\"", "test").is_err());
    }
}

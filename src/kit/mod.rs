// Kit files, corners and netlists

pub mod header;
pub mod liberty;
pub mod netlist;

use std::fmt;
use std::path::{Path, PathBuf};

use crate::Error;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Library {
    Hd,
    Hdll,
}

impl Library {
    pub fn parse(name: &str) -> Result<Library, Error> {
        match name {
            "hd" | "sky130_fd_sc_hd" => Ok(Library::Hd),
            "hdll" | "sky130_fd_sc_hdll" => Ok(Library::Hdll),
            other => Err(Error::new(format!("unknown kit library '{other}' (known: hd, hdll)"))),
        }
    }

    pub fn short(self) -> &'static str {
        match self {
            Library::Hd => "hd",
            Library::Hdll => "hdll",
        }
    }

    pub fn full(self) -> &'static str {
        match self {
            Library::Hd => "sky130_fd_sc_hd",
            Library::Hdll => "sky130_fd_sc_hdll",
        }
    }

    pub fn cell_name(self, short: &str) -> String {
        format!("{}__{}", self.full(), short)
    }

    /// The kit's Liberty for one corner; hdll ships it gzipped.
    pub fn liberty_path(self, pdk_root: &Path, kit_corner: &str) -> PathBuf {
        match self {
            Library::Hd => pdk_root
                .join("sky130A/libs.ref/sky130_fd_sc_hd/lib")
                .join(format!("sky130_fd_sc_hd__{kit_corner}.lib")),
            Library::Hdll => pdk_root
                .join("sky130_fd_sc_hdll/nldm")
                .join(format!("sky130_fd_sc_hdll__{kit_corner}.lib.gz")),
        }
    }

    /// The kit's transistor netlist: SPICE for hd, CDL for hdll.
    pub fn netlist_path(self, pdk_root: &Path) -> PathBuf {
        match self {
            Library::Hd => pdk_root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            Library::Hdll => pdk_root.join("sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"),
        }
    }
}

impl fmt::Display for Library {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.short())
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
    pub kit_corner: String,
}

impl Corner {
    pub fn standard(name: &str) -> Result<Corner, Error> {
        let (vdd, temp, kit) = match name {
            "tt" => (1.80, 25.0, "tt_025C_1v80"),
            "ff" => (1.95, 100.0, "ff_100C_1v95"),
            "ss" => (1.44, -40.0, "ss_n40C_1v44"),
            other => return Err(Error::new(format!("unknown corner '{other}' (known: tt, ff, ss)"))),
        };
        Ok(Corner { name: name.into(), section: name.into(), vdd, temp, kit_corner: kit.into() })
    }
}

pub fn pdk_root() -> Result<PathBuf, Error> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => Err(Error::new("PDK_ROOT is not set".to_string())),
    }
}

pub fn model_file(pdk_root: &Path) -> PathBuf {
    pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice")
}

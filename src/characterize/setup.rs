// Cell set-up from the kits

use std::collections::BTreeMap;
use std::path::Path;

use super::refine::{Limits, Refiner};
use super::run::{CellRequest, RunSpec};
use super::sweep::{CellSetup, OutputFunction};
use super::PairWork;
use crate::kit::header::{self, Header, KitCell};
use crate::kit::{Corner, Library, liberty, netlist};
use crate::liberty::arcs;
use crate::{Error, Result};

/// Every cell of a run ready to simulate, and its pin pairs.
pub struct Cells {
    pub setups: Vec<CellSetup>,
    pub kit_cells: Vec<KitCell>,
    pub whole: Vec<bool>,
    pub headers: BTreeMap<(Library, String), (Header, Corner)>,
    pub pairs: Vec<PairWork>,
    /// Cells that have no deck yet, with the reason, by library and corner
    pub unsupported: Vec<(Library, String, String)>,
    /// Cells characterised for some pin pairs only, with those pairs
    pub partial: Vec<String>,
}

/// Read the kits, write each cell's netlist into the work folder and list its pin pairs.
pub fn set_up(run: &RunSpec, pdk_root: &Path, work: &Path, limits: Limits) -> Result<Cells> {
    std::fs::create_dir_all(work.join("netlists"))?;
    let mut cells = Cells {
        setups: Vec::new(),
        kit_cells: Vec::new(),
        whole: Vec::new(),
        headers: BTreeMap::new(),
        pairs: Vec::new(),
        unsupported: Vec::new(),
        partial: Vec::new(),
    };
    let mut netlists: BTreeMap<Library, String> = BTreeMap::new();

    for (library, corner) in run.library_corners() {
        // Read the kit's header for this corner
        let kit_path = library.liberty_path(pdk_root, &corner.kit_corner);
        let kit = liberty::read(&kit_path)?;
        let file = kit_path.display().to_string();
        let kit_header = header::read_header(&kit, &file)?;
        check_corner(&kit_header, &corner, &file)?;
        cells.headers.insert((library, corner.name.clone()), (kit_header.clone(), corner.clone()));

        for request in run.cells.iter().filter(|request| request.library == library && request.corner.name == corner.name) {
            let name = library.cell_name(&request.cell);
            let kit_cell = header::read_cell(&kit, &file, &name)?;
            if let Some(reason) = unsupported_reason(&kit_cell) {
                cells.unsupported.push((library, corner.name.clone(), format!("{name}: not characterised: {reason}")));
                continue;
            }

            // Write the cell's netlist
            if !netlists.contains_key(&library) {
                let path = library.netlist_path(pdk_root);
                let text = std::fs::read_to_string(&path).map_err(|err| Error::new(format!("{}: {err}", path.display())))?;
                netlists.insert(library, text);
            }
            let subckt = netlist::find(&netlists[&library], library, &name)?;
            let netlist_path = work.join("netlists").join(format!("{name}.sp"));
            std::fs::write(&netlist_path, &subckt.body)?;

            let pins_of = |direction: &str| -> Vec<String> {
                kit_cell.pins.iter().filter(|pin| pin.direction == direction).map(|pin| pin.name.clone()).collect()
            };
            let setup_index = cells.setups.len();
            cells.setups.push(CellSetup {
                library,
                corner: corner.clone(),
                header: kit_header.clone(),
                cell: name.clone(),
                ports: subckt.ports.clone(),
                inputs: pins_of("input"),
                outputs: pins_of("output"),
                three_state: kit_cell.three_state_outputs(),
                functions: kit_cell
                    .pins
                    .iter()
                    .filter(|pin| pin.direction == "output")
                    .filter_map(|pin| {
                        let function = pin.function.clone()?;
                        Some(OutputFunction { output: pin.name.clone(), function, three_state: pin.three_state.clone() })
                    })
                    .collect(),
                flip_flop: kit_cell.ff.clone(),
                netlist: netlist_path,
                models: run.models.clone(),
                transistors: subckt.transistors,
            });
            let chosen = choose_pairs(cell_pairs(&kit_cell, setup_index, limits)?, request)?;
            if let Some(arcs) = &request.arcs {
                cells.partial.push(format!("{library} {} {name}: {} only", corner.name, arcs.join(", ")));
            }
            cells.pairs.extend(chosen);
            cells.kit_cells.push(kit_cell);
            cells.whole.push(request.arcs.is_none());
        }
    }
    Ok(cells)
}

/// Why Pinor has no deck for a cell yet, if it has none.
pub(super) fn unsupported_reason(kit_cell: &KitCell) -> Option<String> {
    if kit_cell.sequential && kit_cell.ff.is_none() {
        return Some("latches and state tables have no deck yet".to_string());
    }
    None
}

/// Keep the pin pairs that a request names, every one when it names none.
pub(super) fn choose_pairs(pairs: Vec<PairWork>, request: &CellRequest) -> Result<Vec<PairWork>> {
    let Some(arcs) = &request.arcs else { return Ok(pairs) };
    for arc in arcs {
        if !pairs.iter().any(|pair| &pair.name() == arc) {
            let known: Vec<String> = pairs.iter().map(PairWork::name).collect();
            return Err(Error::new(format!("{}: no pin pair {arc} (known: {})", request.cell, known.join(", "))));
        }
    }
    Ok(pairs.into_iter().filter(|pair| arcs.contains(&pair.name())).collect())
}

/// The kit's header must describe the corner that the run simulates.
pub(super) fn check_corner(header: &Header, corner: &Corner, file: &str) -> Result<()> {
    let conditions = &header.operating_conditions;
    if (conditions.voltage - corner.vdd).abs() > 1e-6 || (conditions.temperature - corner.temp).abs() > 1e-6 {
        return Err(Error::new(format!(
            "{file}: operating conditions {} V {} C do not match corner {} ({} V {} C)",
            conditions.voltage, conditions.temperature, corner.name, corner.vdd, corner.temp
        )));
    }
    Ok(())
}

/// Pin pairs of a cell: every input to every output that has a function.
pub(super) fn cell_pairs(kit_cell: &KitCell, setup_index: usize, limits: Limits) -> Result<Vec<PairWork>> {
    let inputs: Vec<String> = kit_cell.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect();
    let mut pairs = Vec::new();
    let mut capacitance_taken: Vec<String> = Vec::new();
    for pin in kit_cell.pins.iter().filter(|pin| pin.direction == "output") {
        let function = pin
            .function
            .as_ref()
            .ok_or_else(|| Error::new(format!("{}: output {} has no function", kit_cell.name, pin.name)))?;
        let specs = match (&pin.three_state, &kit_cell.ff) {
            (Some(three_state), _) => arcs::derive_three_state(&inputs, &pin.name, function, three_state),
            (None, Some(ff)) => arcs::derive_sequential(&inputs, &pin.name, function, ff),
            (None, None) => arcs::derive(&inputs, &pin.name, function),
        }
        .map_err(|err| Error::new(format!("{}: {}", kit_cell.name, err.message)))?;
        for spec in specs {
            let timing_type = spec.kind.timing_type();
            let (slews, loads) = kit_cell.grid_of_type(&pin.name, &spec.input, timing_type).ok_or_else(|| {
                Error::new(format!("{}: the kit has no {timing_type} grid for {} to {}", kit_cell.name, spec.input, pin.name))
            })?;
            let mut refiner = Refiner::new(spec.states.len(), &slews, &loads, limits)?;
            if !spec.kind.has_rise() {
                refiner = refiner.falls_only();
            }
            let wants_capacitance = !capacitance_taken.contains(&spec.input);
            capacitance_taken.push(spec.input.clone());
            let middle = slews[(slews.len() - 1) / 2];
            pairs.push(PairWork::new(setup_index, spec, pin.name.clone(), refiner, wants_capacitance, middle));
        }
    }
    Ok(pairs)
}

// Three-state disable arcs

use std::fmt::Write as _;
use std::path::Path;

use crate::characterize::sweep::{DISABLE_MARK_SHARE, PULL_OHMS};
use crate::bench::Units;
use crate::characterize::write::Written;
use crate::kit::header::{Header, KitCell, read_cell, read_header};
use crate::kit::{Corner, Library, liberty};
use crate::liberty::arcs::ArcKind;
use crate::liberty::interp::bilinear;
use crate::liberty::{Cell, LibraryOut, Table};
use crate::{Error, Result};

/// Heading of the section in the run report
pub const HEADING: &str = "Three-state disable arcs";

/// Relative distance within which a kit point is taken as the end of Pinor's axis. Pinor keeps the
/// kit's ends, so this only absorbs rounding in a change of unit.
const AT_END: f64 = 1e-9;

/// Kit timing types whose groups may hold the 0->Z cell_rise and the 1->Z cell_fall. The hd kit
/// writes both tables in one three_state_disable group, and the hdll kit splits them into a
/// three_state_disable_rise and a three_state_disable_fall group.
const KIT_RISE_TYPES: &[&str] = &["three_state_disable", "three_state_disable_rise"];
const KIT_FALL_TYPES: &[&str] = &["three_state_disable", "three_state_disable_fall"];


/// One three_state_disable group of a written cell, judged at the kit's point
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub library: Library,
    pub corner: String,
    pub cell: String,
    /// Related pin to pin, with the group's when where it has one
    pub arc: String,
    /// The longest ramp of the kit's disable cell_rise in ns
    pub ramp: f64,
    /// The smallest load of the kit's disable cell_rise in fF
    pub load: f64,
    /// Pinor's cell_rise and cell_fall in ps
    pub own: [f64; 2],
    /// The kit's cell_rise and cell_fall in ps
    pub kit: [f64; 2],
    /// Rise to rise plus fall to fall in ps
    pub straight: f64,
    /// Rise to fall plus fall to rise in ps
    pub crossed: f64,
    pub right_way_round: bool,
}

impl Row {
    /// Whether the crossed sum is the smaller, so the pair lies the wrong way round
    pub fn swapped(&self) -> bool {
        self.straight > self.crossed
    }

    pub fn verdict(&self) -> &'static str {
        if self.right_way_round {
            "right way round"
        } else if self.straight > self.crossed {
            "swapped"
        } else {
            "undecided, equal sums"
        }
    }
}

/// The straight and crossed distances of Pinor's rise and fall from the kit's, and whether the
/// straight one is strictly smaller. When both of Pinor's values lie on one side of both kit
/// values the two sums are equal, which decides nothing and fails.
pub fn judge(own: [f64; 2], kit: [f64; 2]) -> (f64, f64, bool) {
    let straight = (own[0] - kit[0]).abs() + (own[1] - kit[1]).abs();
    let crossed = (own[0] - kit[1]).abs() + (own[1] - kit[0]).abs();
    (straight, crossed, straight < crossed)
}

/// The point clamped onto an axis that reaches it, none when it lies outside
fn within(axis: &[f64], point: f64) -> Option<f64> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if point < first - AT_END * first.abs() || point > last + AT_END * last.abs() {
        return None;
    }
    Some(point.clamp(first, last))
}

/// A table's value in ps at a ramp in ps and a load in fF inside its grid
fn value_at(table: &Table, units: Units, ramp: f64, load: f64) -> Result<f64> {
    table.check()?;
    let (Some(at_ramp), Some(at_load)) =
        (within(&table.index_1, ramp / units.picoseconds), within(&table.index_2, load / units.femtofarads))
    else {
        let span = |axis: &[f64], scale: f64| (axis[0] * scale, axis[axis.len() - 1] * scale);
        let (shortest, longest) = span(&table.index_1, units.picoseconds / 1000.0);
        let (smallest, largest) = span(&table.index_2, units.femtofarads);
        return Err(Error::new(format!(
            "the point at {:.4} ns and {load:.3} fF lies outside the grid of {shortest:.4} to {longest:.4} ns and {smallest:.3} to {largest:.3} fF",
            ramp / 1000.0
        )));
    };
    Ok(bilinear(table, at_ramp, at_load)? * units.picoseconds)
}

/// The one table of a kind among the kit's disable groups of a pin pair that may hold it
fn kit_table(kit: &KitCell, pin: &str, related_pin: &str, kind: &str, types: &[&str]) -> std::result::Result<Table, String> {
    let found: Vec<_> = kit
        .timings
        .iter()
        .filter(|timing| timing.pin == pin && timing.related_pin == related_pin)
        .filter(|timing| timing.timing_type.as_deref().is_some_and(|timing_type| types.contains(&timing_type)))
        .flat_map(|timing| timing.tables.iter().filter(|table| table.kind == kind))
        .collect();
    let table = match found.as_slice() {
        [] => return Err(format!("no {kind} in a {} group", types.join(" or "))),
        [table] => table,
        more => return Err(format!("{} {kind} tables in its {} groups, so the one to compare is not known", more.len(), types.join(" or "))),
    };
    if table.variables.len() != 2 {
        return Err(format!("{kind} is {} table, not one of ramp and load", if table.variables.is_empty() { "a scalar" } else { "a 1D" }));
    }
    let grid = Table { index_1: table.index_1.clone(), index_2: table.index_2.clone(), values: table.values.clone() };
    grid.check().map_err(|err| format!("{kind}: {}", err.message))?;
    Ok(grid)
}

/// Judges every three_state_disable group of one written cell against the kit's disable tables of
/// the same pin pair. The point is the kit's cell_rise grid point at the longest ramp and the
/// smallest load, and both sides are read there, Pinor's by interpolation inside its own grid.
/// A three-state output of either side without a Pinor disable group, a kit without the disable
/// tables of the pair, and a table that fails its check all fail. A cell without three-state
/// outputs gives no rows.
pub fn disable_rows(library: Library, corner: &str, cell: &Cell, own_header: &Header, kit: &KitCell, kit_header: &Header) -> Result<Vec<Row>> {
    let own_units = Units::of(own_header);
    let kit_units = Units::of(kit_header);
    let disable = ArcKind::Disable.timing_type();

    // Require a disable group on every three-state output
    for pin in &cell.pins {
        let three_state = pin.three_state.is_some() || kit.pin(&pin.name).is_some_and(|kit_pin| kit_pin.three_state.is_some());
        if three_state && !pin.timings.iter().any(|arc| arc.timing_type == disable) {
            return Err(Error::new(format!(
                "Pinor {library} {corner} {}: output {} is three-state, but Pinor wrote no {disable} group for it",
                cell.name, pin.name
            )));
        }
    }

    let mut rows = Vec::new();
    for pin in &cell.pins {
        for arc in pin.timings.iter().filter(|arc| arc.timing_type == disable) {
            let pair = format!("{}->{}", arc.related_pin, pin.name);
            let name = match &arc.when {
                Some(when) => format!("{pair} when {when}"),
                None => pair.clone(),
            };

            // Find the kit's tables of the pair
            let kit_fail = |message: String| Error::new(format!("kit {} {} {pair}: {message}", kit_header.library, kit.name));
            let types: Vec<&str> = kit
                .timings
                .iter()
                .filter(|timing| timing.pin == pin.name && timing.related_pin == arc.related_pin)
                .filter_map(|timing| timing.timing_type.as_deref())
                .collect();
            if !types.iter().any(|timing_type| KIT_RISE_TYPES.contains(timing_type) || KIT_FALL_TYPES.contains(timing_type)) {
                return Err(kit_fail(format!("no {disable} group (timing types of the pair: {})", list_text(&types))));
            }
            let kit_rise = kit_table(kit, &pin.name, &arc.related_pin, "cell_rise", KIT_RISE_TYPES).map_err(kit_fail)?;
            let kit_fall = kit_table(kit, &pin.name, &arc.related_pin, "cell_fall", KIT_FALL_TYPES).map_err(kit_fail)?;

            // Take the kit's longest ramp and smallest load
            let longest = kit_rise.index_1.len() - 1;
            let ramp = kit_rise.index_1[longest] * kit_units.picoseconds;
            let load = kit_rise.index_2[0] * kit_units.femtofarads;
            let kit_values = [
                kit_rise.values[longest][0] * kit_units.picoseconds,
                value_at(&kit_fall, kit_units, ramp, load).map_err(|err| kit_fail(format!("cell_fall: {}", err.message)))?,
            ];

            // Interpolate Pinor's tables there
            let own_value = |kind: &str, table: Option<&Table>| {
                let fail = |message: String| Error::new(format!("Pinor {library} {corner} {} {name} {kind}: {message}", cell.name));
                let table = table.ok_or_else(|| fail("the group holds no such table".to_string()))?;
                value_at(table, own_units, ramp, load).map_err(|err| fail(err.message))
            };
            let own = [own_value("cell_rise", arc.cell_rise.as_ref())?, own_value("cell_fall", Some(&arc.cell_fall))?];

            let (straight, crossed, right_way_round) = judge(own, kit_values);
            rows.push(Row {
                library,
                corner: corner.to_string(),
                cell: cell.name.clone(),
                arc: name,
                ramp: ramp / 1000.0,
                load,
                own,
                kit: kit_values,
                straight,
                crossed,
                right_way_round,
            });
        }
    }
    Ok(rows)
}

fn list_text(names: &[&str]) -> String {
    if names.is_empty() { "none".to_string() } else { names.join(", ") }
}

/// The rows of every written cell of one library and corner, from the kit's parsed Liberty
fn library_rows(library: Library, corner: &str, written: &LibraryOut, kit: &liberty::Group, file: &str) -> Result<Vec<Row>> {
    let kit_header = read_header(kit, file)?;
    let mut rows = Vec::new();
    for cell in &written.cells {
        let kit_cell = read_cell(kit, file, &cell.name)?;
        rows.extend(disable_rows(library, corner, cell, &written.header, &kit_cell, &kit_header)?);
    }
    Ok(rows)
}

/// The "Three-state disable arcs" section of a run report, and its rows. A kit file or cell that
/// cannot be read, or a disable group that cannot be judged, fails the section. Libraries without a
/// disable group give no rows, and the text says so.
pub fn section(libraries: &[Written], pdk_root: &Path) -> Result<(String, Vec<Row>)> {
    let mut rows = Vec::new();
    let mut sources = Vec::new();
    for (library, corner, written, _) in libraries {
        let kit_corner = Corner::standard(corner)?.kit_corner;
        let path = library.liberty_path(pdk_root, &kit_corner);
        let file = path.display().to_string();
        let kit = liberty::read(&path)?;
        rows.extend(library_rows(*library, corner, written, &kit, &file)?);

        // Name the kit file under $PDK_ROOT, so the report holds no path of this machine
        let named = match path.strip_prefix(pdk_root) {
            Ok(below) => format!("$PDK_ROOT/{}", below.display()),
            Err(_) => file.clone(),
        };
        sources.push(format!("{library} {corner} is compared with `{named}`, the kit's {kit_corner} corner."));
    }
    let mut text = String::new();
    let _ = writeln!(text, "\n## {HEADING}\n");
    let _ = writeln!(
        text,
        "Following the timing_type table of the Liberty Reference Manual, the cell_rise of a three_state_disable group holds the 0->Z delay and its cell_fall the 1->Z delay. Pinor measures both against a {:.0} kOhm pull resistor to the opposite rail, to where the output has moved {:.0} % of VDD, so its values include the pull's RC time and differ from the kit's, which are measured otherwise. Only the order of the pair is compared here, to catch a cell_rise and cell_fall written the wrong way round.",
        PULL_OHMS / 1e3,
        100.0 * DISABLE_MARK_SHARE
    );
    let _ = writeln!(
        text,
        "At the longest ramp and the smallest load of the kit's disable cell_rise of the same pin pair, Pinor's cell_rise and cell_fall are interpolated inside Pinor's grid. The straight sum is the distance of Pinor's rise from the kit's rise plus that of the falls, the crossed sum the distance of Pinor's rise from the kit's fall plus that of Pinor's fall from the kit's rise, and the pair is the right way round when the straight sum is strictly smaller. Values and sums are in ps, ramps in ns and loads in fF."
    );
    if !sources.is_empty() {
        let _ = writeln!(text, "\n{}", sources.join("\n"));
    }
    if rows.is_empty() {
        let _ = writeln!(text, "\nNo written cell has a three_state_disable group, so no pair was judged.");
        return Ok((text, rows));
    }

    let _ = writeln!(
        text,
        "\n| library | corner | cell | arc | ramp (ns) | load (fF) | Pinor rise (ps) | Pinor fall (ps) | kit rise (ps) | kit fall (ps) | straight (ps) | crossed (ps) | verdict |"
    );
    let _ = writeln!(text, "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|");
    for row in &rows {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.4} | {:.3} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {} |",
            row.library,
            row.corner,
            row.cell,
            row.arc.replace('|', "\\|"),
            row.ramp,
            row.load,
            row.own[0],
            row.own[1],
            row.kit[0],
            row.kit[1],
            row.straight,
            row.crossed,
            row.verdict()
        );
    }
    let right_count = rows.iter().filter(|row| row.right_way_round).count();
    let swapped_count = rows.iter().filter(|row| row.swapped()).count();
    let _ = writeln!(
        text,
        "\nRight way round: {right_count} of {} pairs. Swapped: {swapped_count}. An undecided pair is no pass: its two sums are equal, which happens where both of Pinor's values lie on one side of both of the kit's.",
        rows.len()
    );
    Ok((text, rows))
}

#[cfg(test)]
pub(crate) mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::kit::liberty::kit_tt;
    use crate::kit::header::{KitPin, KitTable, KitTiming};
    use crate::kit::pdk_root;
    use crate::liberty::writer::tests::header;
    use crate::liberty::{Pin, Sense, TimingArc, reader};

    const RAMPS: &[f64] = &[0.01, 0.5, 1.5];
    const LOADS: &[f64] = &[0.0005, 0.01, 0.1];

    fn table(index_1: &[f64], index_2: &[f64], value: impl Fn(f64, f64) -> f64) -> Table {
        Table {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values: index_1.iter().map(|&ramp| index_2.iter().map(|&load| value(ramp, load)).collect()).collect(),
        }
    }

    /// A table on the small grid that holds the given value at 1.5 ns and 0.5 fF, with all corners
    /// different
    fn through(value: f64) -> Table {
        table(RAMPS, LOADS, |ramp, load| value + 0.02 * (ramp - 1.5) + 0.3 * (load - 0.0005) + 0.01 * (ramp - 1.5) * (load - 0.0005))
    }

    fn kit_grid(kind: &str, grid: &Table) -> KitTable {
        KitTable {
            kind: kind.to_string(),
            template: "nokit_3x3".to_string(),
            variables: vec!["input_net_transition".to_string(), "total_output_net_capacitance".to_string()],
            index_1: grid.index_1.clone(),
            index_2: grid.index_2.clone(),
            values: grid.values.clone(),
        }
    }

    fn kit_timing(timing_type: &str, tables: Vec<KitTable>) -> KitTiming {
        KitTiming {
            pin: "Z".to_string(),
            related_pin: "TE_B".to_string(),
            timing_type: Some(timing_type.to_string()),
            timing_sense: Some("positive_unate".to_string()),
            when: None,
            tables,
        }
    }

    fn kit_pin(name: &str, direction: &str, three_state: Option<&str>) -> KitPin {
        KitPin {
            name: name.to_string(),
            direction: direction.to_string(),
            clock: false,
            function: (direction == "output").then(|| "(A)".to_string()),
            three_state: three_state.map(str::to_string),
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
        }
    }

    fn kit_cell(timings: Vec<KitTiming>) -> KitCell {
        KitCell {
            name: "nokit__ebufn_2".to_string(),
            area: 1.0,
            sequential: false,
            ff: None,
            pg_pins: Vec::new(),
            pins: vec![kit_pin("A", "input", None), kit_pin("TE_B", "input", None), kit_pin("Z", "output", Some("(TE_B)"))],
            timings,
        }
    }

    /// A kit cell with one three_state_disable group of the given values at the point
    fn kit_with(rise: f64, fall: f64) -> KitCell {
        kit_cell(vec![kit_timing("three_state_disable", vec![kit_grid("cell_rise", &through(rise)), kit_grid("cell_fall", &through(fall))])])
    }

    fn timing(related_pin: &str, timing_type: &str, cell_rise: Table, cell_fall: Table) -> TimingArc {
        let transition = table(&cell_rise.index_1, &cell_rise.index_2, |ramp, load| 0.02 + 0.1 * ramp + 5.0 * load);
        TimingArc {
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            timing_sense: Sense::Positive,
            when: None,
            sdf_cond: None,
            cell_rise: Some(cell_rise),
            cell_fall,
            rise_transition: Some(transition.clone()),
            fall_transition: transition,
        }
    }

    fn pin(name: &str, direction: &str, three_state: Option<&str>, timings: Vec<TimingArc>) -> Pin {
        Pin {
            name: name.to_string(),
            direction: direction.to_string(),
            clock: false,
            function: (direction == "output").then(|| "(A)".to_string()),
            three_state: three_state.map(str::to_string),
            rise_capacitance: None,
            fall_capacitance: None,
            max_capacitance: None,
            max_transition: None,
            timings,
        }
    }

    fn pinor_cell(name: &str, timings: Vec<TimingArc>) -> Cell {
        Cell {
            name: name.to_string(),
            area: 1.0,
            pg_pins: Vec::new(),
            ff: None,
            pins: vec![pin("A", "input", None, Vec::new()), pin("TE_B", "input", None, Vec::new()), pin("Z", "output", Some("(TE_B)"), timings)],
        }
    }

    /// Pinor's cell with one disable group of the given values at the point
    fn pinor_with(rise: f64, fall: f64) -> Cell {
        pinor_cell("nokit__ebufn_2", vec![timing("TE_B", "three_state_disable", through(rise), through(fall))])
    }

    fn one_row(cell: &Cell, kit: &KitCell) -> Result<Row> {
        let mut rows = disable_rows(Library::Hd, "tt", cell, &header(), kit, &header())?;
        assert_eq!(rows.len(), 1);
        Ok(rows.remove(0))
    }

    fn close(got: f64, want: f64) {
        assert!((got - want).abs() <= 1e-9 * want.abs().max(1.0), "got {got}, want {want}");
    }

    #[test]
    fn right_way_pair_passes_and_swapped_pair_fails_in_both_orders() {
        // The kit's rise above its fall as in the hd kit, and below it
        for (kit_rise, kit_fall) in [(0.157, -0.104), (0.040, 0.120)] {
            let kit = kit_with(kit_rise, kit_fall);
            let (own_rise, own_fall) = (kit_rise + 0.020, kit_fall + 0.015);
            for (name, rise, fall, want) in [("right way", own_rise, own_fall, true), ("swapped", own_fall, own_rise, false)] {
                let row = one_row(&pinor_with(rise, fall), &kit).unwrap();
                println!(
                    "  kit {:.1}/{:.1} ps, Pinor {name} {:.1}/{:.1} ps: straight {:.3} crossed {:.3} -> {}",
                    row.kit[0], row.kit[1], row.own[0], row.own[1], row.straight, row.crossed, row.verdict()
                );
                close(row.kit[0], kit_rise * 1000.0);
                close(row.kit[1], kit_fall * 1000.0);
                close(row.own[0], rise * 1000.0);
                close(row.own[1], fall * 1000.0);
                assert_eq!(row.right_way_round, want, "{name} {kit_rise} {kit_fall}");
                close(row.ramp, 1.5);
                close(row.load, 0.5);
            }
        }
    }

    #[test]
    fn equal_sums_fail_and_a_pair_just_inside_passes() {
        // Whole picoseconds, so the sums on the limit are exact
        let cases = [
            ("both above the kit, equal sums", [300.0, 250.0], false),
            ("fall on the kit's rise, equal sums", [300.0, 157.0], false),
            ("fall just below the kit's rise, straight smaller by 0.002", [300.0, 156.999], true),
            ("both below the kit, equal sums", [-300.0, -250.0], false),
            ("fall just above the kit's fall, straight larger by 0.002", [-300.0, -103.999], false),
        ];
        for kit in [[157.0, -104.0], [-104.0, 157.0]] {
            for (name, pair, right_way_round) in cases {
                // Turn Pinor's pair round with the kit's
                let own = if kit[0] > kit[1] { pair } else { [pair[1], pair[0]] };
                let (straight, crossed, verdict) = judge(own, kit);
                println!("  kit {kit:?}, Pinor {own:?} ({name}): straight {straight:.3} crossed {crossed:.3} -> {verdict}");
                assert_eq!(verdict, right_way_round, "{name} {kit:?}");
            }
        }
        let (straight, crossed, verdict) = judge([300.0, 250.0], [157.0, -104.0]);
        assert_eq!((straight, crossed, verdict), (497.0, 497.0, false));
        let (straight, crossed, _) = judge([300.0, 156.999], [157.0, -104.0]);
        assert!((crossed - straight - 0.002).abs() < 1e-9);
        let (straight, crossed, _) = judge([-300.0, -103.999], [157.0, -104.0]);
        assert!((straight - crossed - 0.002).abs() < 1e-9);
    }

    #[test]
    fn pinor_values_are_interpolated_off_its_grid_in_both_axes() {
        let kit = kit_with(0.157, -0.104);

        // The kit's point 1.5 ns and 0.5 fF lies half-way into the last ramp interval and a third
        // into the last load interval, and every corner differs
        let ramps = [0.01, 0.2, 1.0, 2.0];
        let loads = [0.0001, 0.0002, 0.0003, 0.0009];
        let rise = Table {
            index_1: ramps.to_vec(),
            index_2: loads.to_vec(),
            values: vec![
                vec![0.011, 0.013, 0.017, 0.019],
                vec![0.023, 0.029, 0.031, 0.037],
                vec![0.041, 0.043, 0.047, 0.053],
                vec![0.161, 0.167, 0.173, 0.199],
            ],
        };
        let fall = Table { values: rise.values.iter().map(|row| row.iter().map(|value| 0.05 - 1.5 * value).collect()).collect(), ..rise.clone() };
        let (f1, f2) = (0.5, 1.0 / 3.0);
        let at = |grid: &Table| {
            let y = &grid.values;
            (1.0 - f1) * (1.0 - f2) * y[2][2] + f1 * (1.0 - f2) * y[3][2] + f1 * f2 * y[3][3] + (1.0 - f1) * f2 * y[2][3]
        };
        let row = one_row(&pinor_cell("nokit__ebufn_2", vec![timing("TE_B", "three_state_disable", rise.clone(), fall.clone())]), &kit).unwrap();
        println!("  last intervals of both axes: Pinor {:.4}/{:.4} ps, want {:.4}/{:.4}", row.own[0], row.own[1], at(&rise) * 1000.0, at(&fall) * 1000.0);
        close(row.own[0], at(&rise) * 1000.0);
        close(row.own[1], at(&fall) * 1000.0);

        // The same point in the last ramp interval and the first load interval
        let loads = [0.0002, 0.004, 0.02, 0.1];
        let ramps = [0.01, 1.2, 1.8];
        let rise = Table {
            index_1: ramps.to_vec(),
            index_2: loads.to_vec(),
            values: vec![vec![0.011, 0.013, 0.017, 0.019], vec![0.023, 0.029, 0.031, 0.037], vec![0.161, 0.167, 0.173, 0.199]],
        };
        let fall = Table { values: rise.values.iter().map(|row| row.iter().map(|value| 0.05 - 1.5 * value).collect()).collect(), ..rise.clone() };
        let (f1, f2) = (0.5, 0.0003 / 0.0038);
        let at = |grid: &Table| {
            let y = &grid.values;
            (1.0 - f1) * (1.0 - f2) * y[1][0] + f1 * (1.0 - f2) * y[2][0] + f1 * f2 * y[2][1] + (1.0 - f1) * f2 * y[1][1]
        };
        let row = one_row(&pinor_cell("nokit__ebufn_2", vec![timing("TE_B", "three_state_disable", rise.clone(), fall.clone())]), &kit).unwrap();
        println!("  last ramp and first load interval: Pinor {:.4}/{:.4} ps, want {:.4}/{:.4}", row.own[0], row.own[1], at(&rise) * 1000.0, at(&fall) * 1000.0);
        close(row.own[0], at(&rise) * 1000.0);
        close(row.own[1], at(&fall) * 1000.0);

        // The kit's cell_fall on a grid of its own, the point in the last interval of both axes
        let kit_fall = Table {
            index_1: vec![0.01, 1.0, 2.0],
            index_2: vec![0.0001, 0.0003, 0.0009],
            values: vec![vec![0.031, 0.037, 0.041], vec![-0.043, -0.047, -0.053], vec![-0.101, -0.109, -0.127]],
        };
        let kit = kit_cell(vec![kit_timing("three_state_disable", vec![kit_grid("cell_rise", &through(0.157)), kit_grid("cell_fall", &kit_fall)])]);
        let (f1, f2) = (0.5, 1.0 / 3.0);
        let y = &kit_fall.values;
        let want = (1.0 - f1) * (1.0 - f2) * y[1][1] + f1 * (1.0 - f2) * y[2][1] + f1 * f2 * y[2][2] + (1.0 - f1) * f2 * y[1][2];
        let row = one_row(&pinor_with(0.18, -0.09), &kit).unwrap();
        println!("  kit cell_fall off its grid: {:.4} ps, want {:.4}", row.kit[1], want * 1000.0);
        close(row.kit[1], want * 1000.0);
        close(row.kit[0], 157.0);
    }

    #[test]
    fn pinor_units_differ_from_the_kit_units() {
        // Pinor written in ps and fF against the kit in ns and pF
        let mut own_header = header();
        own_header.time_unit = "1ps".to_string();
        own_header.capacitive_load_unit = (1.0, "ff".to_string());
        let ramps: Vec<f64> = RAMPS.iter().map(|ramp| ramp * 1000.0).collect();
        let loads: Vec<f64> = LOADS.iter().map(|load| load * 1000.0).collect();
        let rise = table(&ramps, &loads, |ramp, load| 177.0 + 0.01 * ramp + 3.0 * load);
        let fall = table(&ramps, &loads, |ramp, load| -89.0 + 0.02 * ramp + 4.0 * load);
        let cell = pinor_cell("nokit__ebufn_2", vec![timing("TE_B", "three_state_disable", rise, fall)]);
        let rows = disable_rows(Library::Hd, "tt", &cell, &own_header, &kit_with(0.157, -0.104), &header()).unwrap();
        let row = &rows[0];
        println!("  Pinor in ps and fF: {:.4}/{:.4} ps at {:.4} ns and {:.3} fF", row.own[0], row.own[1], row.ramp, row.load);
        close(row.own[0], 177.0 + 15.0 + 1.5);
        close(row.own[1], -89.0 + 30.0 + 2.0);
        close(row.kit[0], 157.0);
        assert!(row.right_way_round);
    }

    #[test]
    fn point_outside_pinor_grid_fails_naming_it() {
        let kit = kit_with(0.157, -0.104);
        let with_axes = |ramps: &[f64], loads: &[f64]| {
            let grid = table(ramps, loads, |ramp, load| 0.17 + 0.02 * ramp + 0.3 * load);
            pinor_cell("nokit__ebufn_2", vec![timing("TE_B", "three_state_disable", grid.clone(), grid)])
        };
        for (name, ramps, loads, inside) in [
            ("longest ramp 1.4 ns", vec![0.01, 0.5, 1.4], LOADS.to_vec(), false),
            ("smallest load 0.6 fF", RAMPS.to_vec(), vec![0.0006, 0.01, 0.1], false),
            ("longest ramp short by 2e-9 of itself", vec![0.01, 0.5, 1.5 * (1.0 - 2e-9)], LOADS.to_vec(), false),
            ("smallest load above by 2e-9 of itself", RAMPS.to_vec(), vec![0.0005 * (1.0 + 2e-9), 0.01, 0.1], false),
            ("longest ramp short by 0.5e-9 of itself", vec![0.01, 0.5, 1.5 * (1.0 - 0.5e-9)], LOADS.to_vec(), true),
            ("smallest load above by 0.5e-9 of itself", RAMPS.to_vec(), vec![0.0005 * (1.0 + 0.5e-9), 0.01, 0.1], true),
        ] {
            let result = one_row(&with_axes(&ramps, &loads), &kit);
            println!("  {name}: {:?}", result.as_ref().map(|row| row.own).map_err(|err| &err.message));
            match result {
                Ok(_) => assert!(inside, "{name}"),
                Err(err) => {
                    assert!(!inside, "{name}: {err}");
                    assert!(err.message.contains("Pinor hd tt nokit__ebufn_2 TE_B->Z cell_rise"), "{err}");
                    assert!(err.message.contains("the point at 1.5000 ns and 0.500 fF lies outside the grid"), "{err}");
                }
            }
        }
    }

    #[test]
    fn disable_group_without_cell_rise_fails_naming_it() {
        println!("judging a Pinor disable group that holds no cell_rise");
        let mut cell = pinor_with(0.157, -0.104);
        cell.pins[2].timings[0].cell_rise = None;
        let err = one_row(&cell, &kit_with(0.157, -0.104)).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("Pinor hd tt nokit__ebufn_2 TE_B->Z cell_rise: the group holds no such table"), "{err}");
    }

    #[test]
    fn missing_scalar_or_garbled_kit_tables_fail() {
        let rise = kit_grid("cell_rise", &through(0.157));
        let fall = kit_grid("cell_fall", &through(-0.104));
        let scalar = |kind: &str| KitTable {
            kind: kind.to_string(),
            template: "scalar".to_string(),
            variables: Vec::new(),
            index_1: Vec::new(),
            index_2: Vec::new(),
            values: vec![vec![0.0]],
        };
        let mut short = rise.clone();
        short.values[1].pop();
        let mut one_axis = rise.clone();
        one_axis.variables.pop();

        let enable = kit_timing("three_state_enable", vec![kit_grid("cell_rise", &through(0.05)), kit_grid("cell_fall", &through(0.06))]);
        for (name, timings, words) in [
            ("no disable group", vec![enable.clone()], "no three_state_disable group (timing types of the pair: three_state_enable)"),
            ("no group of the pair at all", Vec::new(), "no three_state_disable group (timing types of the pair: none)"),
            ("no cell_rise", vec![kit_timing("three_state_disable", vec![fall.clone()])], "no cell_rise in a three_state_disable or three_state_disable_rise group"),
            ("no cell_fall", vec![kit_timing("three_state_disable", vec![rise.clone()])], "no cell_fall in a three_state_disable or three_state_disable_fall group"),
            ("scalar cell_rise", vec![kit_timing("three_state_disable", vec![scalar("cell_rise"), fall.clone()])], "cell_rise is a scalar table"),
            ("scalar cell_fall", vec![kit_timing("three_state_disable", vec![rise.clone(), scalar("cell_fall")])], "cell_fall is a scalar table"),
            ("1D cell_rise", vec![kit_timing("three_state_disable", vec![one_axis, fall.clone()])], "cell_rise is a 1D table"),
            ("short row", vec![kit_timing("three_state_disable", vec![short, fall.clone()])], "cell_rise: table row 1 has 2 values"),
            (
                "two cell_rise tables",
                vec![kit_timing("three_state_disable", vec![rise.clone(), fall.clone()]), kit_timing("three_state_disable_rise", vec![rise.clone()])],
                "2 cell_rise tables",
            ),
        ] {
            let err = one_row(&pinor_with(0.18, -0.09), &kit_cell(timings)).unwrap_err();
            println!("  {name}: {err}");
            assert!(err.message.starts_with("kit sky130_fd_sc_hd__tt_025C_1v80 nokit__ebufn_2 TE_B->Z: "), "{err}");
            assert!(err.message.contains(words), "{name}: {err}");
        }

        // The kit's split groups, as the hdll kit writes them, are read together
        let split = kit_cell(vec![kit_timing("three_state_disable_rise", vec![rise.clone()]), kit_timing("three_state_disable_fall", vec![fall.clone()])]);
        let row = one_row(&pinor_with(0.18, -0.09), &split).unwrap();
        println!("  split kit groups: kit {:.1}/{:.1} ps -> {}", row.kit[0], row.kit[1], row.verdict());
        close(row.kit[0], 157.0);
        close(row.kit[1], -104.0);
        assert!(row.right_way_round);
    }

    #[test]
    fn garbled_pinor_table_fails() {
        let kit = kit_with(0.157, -0.104);
        let mut ragged = through(-0.09);
        ragged.values[2].pop();
        let mut not_finite = through(0.18);
        not_finite.values[0][1] = f64::NAN;
        for (name, rise, fall, words) in [
            ("ragged cell_fall", through(0.18), ragged, "cell_fall: table row 2 has 2 values"),
            ("cell_rise not a number", not_finite, through(-0.09), "cell_rise: table value [0][1] is not finite"),
        ] {
            let cell = pinor_cell("nokit__ebufn_2", vec![timing("TE_B", "three_state_disable", rise, fall)]);
            let err = one_row(&cell, &kit).unwrap_err();
            println!("  {name}: {err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    #[test]
    fn three_state_output_without_disable_group_fails() {
        let kit = kit_with(0.157, -0.104);

        println!("Pinor's three-state Z with an enable group alone");
        let enable_only = pinor_cell("nokit__ebufn_2", vec![timing("TE_B", "three_state_enable", through(0.05), through(0.06))]);
        let err = one_row(&enable_only, &kit).unwrap_err();
        println!("  {err}");
        assert_eq!(err.message, "Pinor hd tt nokit__ebufn_2: output Z is three-state, but Pinor wrote no three_state_disable group for it");

        println!("Pinor's Z without three_state, three-state in the kit");
        let mut plain = enable_only;
        plain.pins[2].three_state = None;
        let err = one_row(&plain, &kit).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("output Z is three-state"), "{err}");
    }

    #[test]
    fn cell_without_three_state_outputs_gives_no_rows() {
        println!("a buffer with a combinational arc alone");
        let mut cell = pinor_cell("nokit__buf_1", vec![timing("A", "combinational", through(0.1), through(0.12))]);
        cell.pins[2].three_state = None;
        let mut kit = kit_cell(vec![KitTiming { related_pin: "A".to_string(), ..kit_timing("combinational", vec![kit_grid("cell_rise", &through(0.1))]) }]);
        kit.pins[2].three_state = None;
        let rows = disable_rows(Library::Hd, "tt", &cell, &header(), &kit, &header()).unwrap();
        assert!(rows.is_empty());
    }


    /// A Pinor-like ebufn_2 on the kit's own disable grids. Its delays are the kit's plus an offset
    /// that grows with load, as the pull resistor's RC time adds to Pinor's, and swapped turns
    /// cell_rise and cell_fall round.
    pub(crate) fn pinor_like_ebufn_2(library: Library, kit: &KitCell, swapped: bool) -> Cell {
        let made = |kind: &str, types: &[&str]| {
            let source = kit_table(kit, "Z", "TE_B", kind, types).unwrap();
            let values = source.values.iter().map(|row| row.iter().zip(&source.index_2).map(|(value, load)| value + 0.005 + 5.0 * load).collect()).collect();
            Table { values, ..source }
        };
        let (rise, fall) = (made("cell_rise", KIT_RISE_TYPES), made("cell_fall", KIT_FALL_TYPES));
        let (rise, fall) = if swapped { (fall, rise) } else { (rise, fall) };
        pinor_cell(&library.cell_name("ebufn_2"), vec![timing("TE_B", "three_state_disable", rise, fall)])
    }

    #[test]
    fn kit_tt_ebufn_2_against_a_pinor_like_cell() {
        // The hd kit's one disable group and the hdll kit's split groups
        for (library, load, kit_values) in [(Library::Hd, "3.2537", ["157.1110", "-103.7431"]), (Library::Hdll, "3.4632", ["148.6727", "-62.8232"])] {
            let (group, file) = kit_tt(library);
            let kit = read_cell(group, file, &library.cell_name("ebufn_2")).unwrap();
            let kit_header = read_header(group, file).unwrap();
            for (swapped, want) in [(false, true), (true, false)] {
                let cell = pinor_like_ebufn_2(library, &kit, swapped);
                let rows = disable_rows(library, "tt", &cell, &header(), &kit, &kit_header).unwrap();
                assert_eq!(rows.len(), 1);
                let row = &rows[0];
                println!(
                    "  {library} swapped {swapped}: {} at {:.4} ns {:.4} fF, Pinor {:.2}/{:.2} ps, kit {:.2}/{:.2} ps, straight {:.2} crossed {:.2} -> {}",
                    row.arc, row.ramp, row.load, row.own[0], row.own[1], row.kit[0], row.kit[1], row.straight, row.crossed, row.verdict()
                );
                assert_eq!(row.arc, "TE_B->Z");
                close(row.ramp, 1.5);
                assert_eq!(format!("{:.4}", row.load), load);
                assert_eq!([format!("{:.4}", row.kit[0]), format!("{:.4}", row.kit[1])], kit_values);
                assert_eq!(row.right_way_round, want);
            }
        }
    }

    #[test]
    fn section_names_the_kit_file_and_judges_every_row() {
        let (group, file) = kit_tt(Library::Hd);
        let kit = read_cell(group, file, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let root = pdk_root().unwrap();
        for (swapped, want, verdict) in [(false, true, "right way round |"), (true, false, "swapped |")] {
            let written = LibraryOut {
                name: "pinor_sky130_fd_sc_hd__tt_025C_1v80".to_string(),
                header: header(),
                comment: "Made in a test".to_string(),
                cells: vec![pinor_like_ebufn_2(Library::Hd, &kit, swapped)],
            };
            let (text, rows) = section(&[(Library::Hd, "tt".to_string(), written, Vec::new())], &root).unwrap();
            println!("{text}");
            assert_eq!(rows.iter().all(|row| row.right_way_round), want);
            assert_eq!(rows.iter().any(Row::swapped), !want);
            let named = file.replacen(&root.display().to_string(), "$PDK_ROOT", 1);
            assert!(named.starts_with("$PDK_ROOT/sky130A/"), "{named}");
            assert!(text.contains(&format!("hd tt is compared with `{named}`, the kit's tt_025C_1v80 corner.")), "{text}");
            assert!(text.contains("| hd | tt | sky130_fd_sc_hd__ebufn_2 | TE_B->Z | 1.5000 | 3.254 |"), "{text}");
            assert!(text.contains("| 157.11 | -103.74 |"), "{text}");
            assert!(text.contains(verdict), "{text}");
        }
    }

    #[test]
    fn missing_kit_file_or_cell_fails_the_section() {
        let (group, file) = kit_tt(Library::Hd);
        let kit = read_cell(group, file, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let written = LibraryOut {
            name: "pinor_sky130_fd_sc_hd__tt_025C_1v80".to_string(),
            header: header(),
            comment: "Made in a test".to_string(),
            cells: vec![pinor_like_ebufn_2(Library::Hd, &kit, false)],
        };

        let nowhere = std::env::temp_dir().join("nokit");
        println!("reading the kit under {}", nowhere.display());
        let err = section(&[(Library::Hd, "tt".to_string(), written.clone(), Vec::new())], &nowhere).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("cannot open"), "{err}");

        println!("reading a cell that the kit lacks");
        let mut missing = written;
        missing.cells[0].name = "sky130_fd_sc_hd__nokit_2".to_string();
        let err = library_rows(Library::Hd, "tt", &missing, group, file).unwrap_err();
        println!("  {err}");
        assert!(err.message.contains("no cell sky130_fd_sc_hd__nokit_2"), "{err}");
    }

    #[test]
    fn committed_disable_arcs_are_the_right_way_round() {
        // The kit's ff disable tables put 1->Z 105 to 206 ps above 0->Z at the longest ramp, the reverse
        // of its own tt and ss tables and of Pinor's runs, so both of Pinor's values lie below both of
        // the kit's and the check cannot decide. These stay listed as misses, and must stay undecided
        // rather than turn swapped; one that starts to pass is taken off the list.
        let undecided: &[(Library, &str)] = &[(Library::Hd, "ff"), (Library::Hdll, "ff")];
        let root = pdk_root().unwrap();
        let mut problems = Vec::new();
        let mut misses = Vec::new();
        for library in [Library::Hd, Library::Hdll] {
            for corner in ["tt", "ff", "ss"] {
                let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("lib").join(library.short()).join(format!("{corner}.lib"));
                let file = path.display().to_string();
                let kit_path = library.liberty_path(&root, &Corner::standard(corner).unwrap().kit_corner);
                println!("reading {file} against {}", kit_path.display());
                let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("cannot read {file}: {err}"));
                let written = reader::read(&text, &file).unwrap();
                let kit = liberty::read(&kit_path).unwrap();
                let rows = library_rows(library, corner, &written, &kit, &kit_path.display().to_string()).unwrap();
                for row in &rows {
                    println!(
                        "  {} {}: Pinor {:.2}/{:.2} ps, kit {:.2}/{:.2} ps, straight {:.2} crossed {:.2} -> {}",
                        row.cell, row.arc, row.own[0], row.own[1], row.kit[0], row.kit[1], row.straight, row.crossed, row.verdict()
                    );
                    let listed = undecided.contains(&(library, corner));
                    match (row.right_way_round, row.swapped(), listed) {
                        (true, _, false) => {}
                        (false, false, true) => misses.push(format!("{file}: {} {} is {} (listed miss)", row.cell, row.arc, row.verdict())),
                        (true, _, true) => problems.push(format!("{file}: {} {} is right way round, so take it off the list of misses", row.cell, row.arc)),
                        _ => problems.push(format!("{file}: {} {} is {}", row.cell, row.arc, row.verdict())),
                    }
                }

                // Require ebufn_2 with a disable group
                let ebufn_2 = library.cell_name("ebufn_2");
                if !written.cells.iter().any(|cell| cell.name == ebufn_2) {
                    problems.push(format!("{file}: cell {ebufn_2} is missing, so its three_state_disable arc cannot be checked"));
                } else if !rows.iter().any(|row| row.cell == ebufn_2) {
                    problems.push(format!("{file}: cell {ebufn_2} has no three_state_disable group"));
                }
            }
        }
        for line in misses.iter().chain(&problems) {
            println!("  {line}");
        }
        assert!(problems.is_empty(), "{}", problems.join("\n"));
    }
}

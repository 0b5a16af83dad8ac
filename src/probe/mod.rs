// Noise probe: replays, spreads and dip classes

pub mod classes;
pub mod plan;
pub mod report;
pub mod store;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::bench::Units;
use crate::bench::falls::{self, Located};
use crate::characterize::refine::Limits;
use crate::characterize::rounds::{deck_point, run_dearest_first};
use crate::characterize::setup::{self, Cells};
use crate::characterize::step::Settings;
use crate::characterize::sweep::{CellJob, DeckPoint, PointKind, PointPlan, PointResult};
use crate::characterize::{Simulator, workers};
use crate::kit::{Corner, Library, liberty};
use crate::liberty::{LibraryOut, reader, writer};
use crate::spice::runner::Runner;
use crate::{Error, Result};
use classes::{Class, Verdict};
use plan::{BATCH_POINTS, BATCHES, Records, RunKey, Setting, TIGHTENED_ENTRIES, WrittenTable};
use crate::characterize::refine::Measured;
use store::{Store, StoredPoint};

/// Points a probe deck holds at least before a cell's runs are split into more decks. A deck holds
/// its share of two decks a worker, so that a large probe loads the models about once a cell.
const DECK_POINTS: usize = 40;

/// What to probe: the store of a finished run, and optionally some of its pin pairs alone
pub struct Request {
    pub store: PathBuf,
    /// The deck templates
    pub decks: PathBuf,
    /// Pin pairs as LIBRARY:CORNER:CELL:ARC, such as hdll:ss:a21oi_4:B1->Y; every table when empty
    pub pairs: Vec<String>,
    pub simulator: Simulator,
}

/// One entry of a written table: its row and column, and what the probe ran and found there
#[derive(Clone, Debug)]
pub struct Entry {
    pub table: usize,
    pub row: usize,
    pub column: usize,
    pub replay_states: Vec<usize>,
    pub varied_state: usize,
    /// The table's value, the replay and each variant, in library units
    pub written: f64,
    pub replay: Option<f64>,
    pub variants: Vec<(Setting, f64)>,
    pub tightened: Option<f64>,
    /// Whether every run of the base spread was made within the table's count
    pub reached: bool,
}

impl Entry {
    pub fn spread(&self) -> Option<f64> {
        let replay = self.replay?;
        if !self.reached {
            return None;
        }
        let values: Vec<f64> = std::iter::once(replay).chain(self.variants.iter().map(|(_, value)| *value)).collect();
        classes::spread(&values).ok()
    }

    /// Whether the replay gives the table's value to the digits that the library prints
    pub fn reproduces(&self) -> Option<bool> {
        let replay = self.replay?;
        Some(printed(replay) == printed(self.written))
    }

    /// Whether every ramp start gave the replay's value exactly
    pub fn starts_alike(&self) -> Option<bool> {
        let replay = self.replay?;
        let starts: Vec<f64> = self.variants.iter().filter(|(setting, _)| matches!(setting, Setting::Start(_))).map(|(_, value)| *value).collect();
        (!starts.is_empty()).then(|| starts.iter().all(|value| *value == replay))
    }
}

fn printed(value: f64) -> String {
    writer::number(value).unwrap_or_else(|_| value.to_string())
}

/// A fall along the load axis of a written table, between two entries
#[derive(Clone, Debug)]
pub struct Dip {
    pub table: usize,
    pub entries: [usize; 2],
    pub d: f64,
    pub s: Option<f64>,
    pub d_t: Option<f64>,
    pub verdict: Option<Verdict>,
    /// Part of the low-load, long-ramp corner: both entries there
    pub in_corner: bool,
}

/// A fall of the kit's table, with Pinor's entries at the kit's ramp and loads where Pinor's grid has them
#[derive(Clone, Debug)]
pub struct KitFall {
    pub library: Library,
    pub corner: String,
    pub listed: falls::Listed,
    pub kit_units: Units,
    pub entries: Option<[usize; 2]>,
    pub missing: Option<String>,
}

/// A table that the probe refuses, with the reason and its figure
#[derive(Clone, Debug)]
pub struct Refusal {
    pub table: usize,
    pub reason: String,
}

/// The noise figure of one table of a cell and corner at one step rule
#[derive(Clone, Debug)]
pub struct FigureRow {
    pub table: usize,
    pub rule: String,
    pub median: f64,
    pub largest_step: f64,
    pub values: usize,
    /// The relative spread of every entry and quantity, for the median over all cells
    pub spreads: Vec<f64>,
}

/// Everything the probe found
pub struct Probe {
    pub run: String,
    pub tables: Vec<WrittenTable>,
    pub units: BTreeMap<(Library, String), Units>,
    pub entries: Vec<Entry>,
    pub dips: Vec<Dip>,
    pub kit_falls: Vec<KitFall>,
    pub refusals: Vec<Refusal>,
    pub figures: Vec<FigureRow>,
    /// Points run and their ngspice seconds, and the sweep's seconds of the same pin pairs
    pub runs: usize,
    pub seconds: f64,
    pub sweep_seconds: f64,
    /// Runs by table, for the batch count
    pub table_runs: BTreeMap<usize, usize>,
    pub log: Vec<String>,
}

impl Probe {
    /// A probe of the given tables before anything is found or run
    pub fn new(run: &str, tables: Vec<WrittenTable>, units: BTreeMap<(Library, String), Units>) -> Probe {
        Probe {
            run: run.to_string(),
            tables,
            units,
            entries: Vec::new(),
            dips: Vec::new(),
            kit_falls: Vec::new(),
            refusals: Vec::new(),
            figures: Vec::new(),
            runs: 0,
            seconds: 0.0,
            sweep_seconds: 0.0,
            table_runs: BTreeMap::new(),
            log: Vec::new(),
        }
    }
}

/// What the probe wrote
pub struct Probed {
    pub probe: Probe,
    pub report: String,
    pub rewritten: Vec<PathBuf>,
}

/// Probe a finished run, write its report into its store and leave the cells of refused tables out
/// of the libraries that the run wrote.
pub fn run(request: &Request, code: &str) -> Result<Probed> {
    let store = Store::read(&request.store)?;
    let pdk_root = crate::kit::pdk_root()?;
    let work = request.store.join("probe");
    if work.exists() {
        std::fs::remove_dir_all(&work)?;
    }
    std::fs::create_dir_all(&work)?;
    let cells = setup::set_up(&store.run, &pdk_root, &work, Limits::standard())?;

    // Read the written libraries
    let mut libraries = Vec::new();
    for (library, corner, path) in &store.libraries {
        let text = std::fs::read_to_string(path).map_err(|err| Error::new(format!("cannot read {}: {err}", path.display())))?;
        libraries.push((*library, corner.clone(), reader::read(&text, &path.display().to_string())?));
    }
    let runner = runner(&request.decks, &work, &request.simulator);
    let mut probe = probe(&store, &cells, &libraries, &request.pairs, &pdk_root, &runner)?;

    // Leave the cells of refused tables out of their libraries
    let mut rewritten = Vec::new();
    for ((library, corner, path), (_, _, written)) in store.libraries.iter().zip(&libraries) {
        let refused: BTreeSet<&str> = probe
            .refusals
            .iter()
            .map(|refusal| &probe.tables[refusal.table])
            .filter(|table| table.library == *library && table.corner == *corner)
            .map(|table| table.cell.as_str())
            .collect();
        if refused.is_empty() {
            continue;
        }
        let mut kept = written.clone();
        kept.cells.retain(|cell| !refused.contains(cell.name.as_str()));
        std::fs::write(path, writer::write(&kept)?)?;
        let omitted_path = path.with_extension("omitted");
        let mut omitted = std::fs::read_to_string(&omitted_path).unwrap_or_default();
        for refusal in probe.refusals.iter().filter(|refusal| refused.contains(probe.tables[refusal.table].cell.as_str())) {
            let table = &probe.tables[refusal.table];
            if table.library == *library && table.corner == *corner {
                omitted.push_str(&format!("{}: left out by the probe: {} {} {}: {}\n", table.cell, table.arc, table.state, plan::QUANTITY_NAMES[table.quantity], refusal.reason));
            }
        }
        std::fs::write(&omitted_path, omitted)?;
        rewritten.push(path.clone());
    }
    probe.log.extend(rewritten.iter().map(|path| format!("left refused cells out of {}", path.display())));

    let report = report::markdown(&probe, &store.run.name, code);
    std::fs::write(request.store.join("probe.md"), &report)?;
    Ok(Probed { probe, report, rewritten })
}

/// The probe's work on tables already read: plan, run, class and judge.
pub fn probe(
    store: &Store,
    cells: &Cells,
    libraries: &[(Library, String, LibraryOut)],
    pairs: &[String],
    pdk_root: &Path,
    runner: &Runner,
) -> Result<Probe> {
    let mut tables = plan::written_tables(libraries, cells)?;
    let chosen = chosen_pairs(pairs, cells)?;
    if let Some(chosen) = &chosen {
        tables.retain(|table| chosen.contains(&table.pair));
    }
    if tables.is_empty() {
        return Err(Error::new("the probe found no written table to probe".to_string()));
    }
    let records = Records::new(&store.points, cells);
    let units: BTreeMap<(Library, String), Units> =
        libraries.iter().map(|(library, corner, written)| ((*library, corner.clone()), Units::of(&written.header))).collect();

    // Find the load-axis dips and the kit's falls, and the entries that they and each corner need
    let mut entries: Vec<Entry> = Vec::new();
    let mut entry_at: BTreeMap<(usize, usize, usize), usize> = BTreeMap::new();
    let mut add_entry = |entries: &mut Vec<Entry>, table: usize, row: usize, column: usize| -> Result<usize> {
        if let Some(&known) = entry_at.get(&(table, row, column)) {
            return Ok(known);
        }
        let written = &tables[table];
        let states = cells.pairs[written.pair].spec.states.len();
        let (replay_states, varied_state) = plan::entry_states(written, &records, states, row, column)?;
        entries.push(Entry {
            table,
            row,
            column,
            replay_states,
            varied_state,
            written: written.grid.values[row][column],
            replay: None,
            variants: Vec::new(),
            tightened: None,
            reached: false,
        });
        entry_at.insert((table, row, column), entries.len() - 1);
        Ok(entries.len() - 1)
    };
    let mut dips = Vec::new();
    let mut order: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for (index, table) in tables.iter().enumerate() {
        let corner: Vec<(usize, usize)> = table.corner_entries();
        let at = |axis: &[f64], value: f64| axis.iter().position(|&point| point == value).expect("a fall lies on its table's axes");
        let mut found: Vec<(f64, usize, usize)> = falls::falls(&table.grid)?
            .into_iter()
            .map(|fall| (fall.size(), at(&table.grid.index_1, fall.ramp), at(&table.grid.index_2, fall.loads[1])))
            .collect();

        // Largest dips first, then the corner's entries
        found.sort_by(|a, b| b.0.total_cmp(&a.0).then(a.1.cmp(&b.1)).then(a.2.cmp(&b.2)));
        let mut listed = Vec::new();
        for (d, row, column) in found {
            let lower = add_entry(&mut entries, index, row, column - 1)?;
            let higher = add_entry(&mut entries, index, row, column)?;
            listed.extend([lower, higher]);
            let in_corner = corner.contains(&(row, column - 1)) && corner.contains(&(row, column));
            dips.push(Dip { table: index, entries: [lower, higher], d, s: None, d_t: None, verdict: None, in_corner });
        }
        for (row, column) in corner {
            listed.push(add_entry(&mut entries, index, row, column)?);
        }
        order.insert(index, listed);
    }
    let kit_falls = kit_falls(libraries, &tables, pdk_root, &mut |table, row, column| add_entry(&mut entries, table, row, column))?;
    for fall in &kit_falls {
        if let Some(pair) = fall.entries {
            order.entry(entries[pair[0]].table).or_default().extend(pair);
        }
    }

    let mut probe = Probe { entries, dips, kit_falls, ..Probe::new(&store.run.name, tables, units) };
    let start_steps = store.run.settings.start_steps;

    // Replay every entry and run its variants, within each table's count
    let mut wanted: BTreeSet<RunKey> = BTreeSet::new();
    let mut reached = vec![false; probe.entries.len()];
    probe.table_runs = reach(&order, &mut |entry| spread_keys(&probe, &records, entry, start_steps), &mut reached)?;
    for (entry, reached) in reached.into_iter().enumerate() {
        probe.entries[entry].reached = reached;
        if reached {
            wanted.extend(spread_keys(&probe, &records, entry, start_steps)?);
        }
    }
    let figure_keys = figure_keys(&probe, cells, &records, chosen.as_ref(), start_steps)?;
    wanted.extend(figure_keys.iter().flat_map(|(_, runs)| runs.iter().map(|run| run.key)));
    let settings = &store.run.settings;
    let mut results = simulate(runner, cells, &records, settings, wanted.into_iter().collect(), "spread", &mut probe)?;
    for entry in 0..probe.entries.len() {
        take_spread(&mut probe, &records, &results, entry, start_steps)?;
    }

    // Class every dip that its spread decides, and tighten the largest of the rest
    let waiting = class_by_spread(&mut probe)?;
    let tight_entries = choose_tightened(&mut probe, &waiting);
    let mut tight = BTreeSet::new();
    for &entry in tight_entries.values().flatten() {
        tight.insert(tight_key(&probe, &records, entry, start_steps)?);
    }
    results.extend(simulate(runner, cells, &records, settings, tight.into_iter().collect(), "tightened", &mut probe)?);
    for &entry in tight_entries.values().flatten() {
        let key = tight_key(&probe, &records, entry, start_steps)?;
        let quantity = probe.tables[probe.entries[entry].table].quantity;
        probe.entries[entry].tightened = Some(value_of(&results, &key, quantity)?);
    }
    class_by_tightened(&mut probe)?;

    // Work out the noise figure of each chosen table
    for (table, keys) in &figure_keys {
        probe.figures.extend(noise_figure(&probe, &results, *table, keys)?);
    }

    // Judge each table
    probe.refusals = refusals(&probe);
    probe.sweep_seconds = sweep_seconds(store, &probe);
    Ok(probe)
}

/// Mark the entries of each table whose runs fit in its count, in the table's order, and count each
/// table's runs. A run that two entries of one table share counts once, and an entry whose runs no
/// longer fit is passed over for the next.
pub fn reach<K: Ord + Copy>(
    order: &BTreeMap<usize, Vec<usize>>,
    keys_of: &mut dyn FnMut(usize) -> Result<Vec<K>>,
    reached: &mut [bool],
) -> Result<BTreeMap<usize, usize>> {
    let mut counts = BTreeMap::new();
    for (&table, listed) in order {
        let mut counted: BTreeSet<K> = BTreeSet::new();
        for &entry in listed {
            if reached[entry] {
                continue;
            }
            let added: BTreeSet<K> = keys_of(entry)?.into_iter().filter(|key| !counted.contains(key)).collect();
            if counted.len() + added.len() > BATCHES * BATCH_POINTS {
                continue;
            }
            counted.extend(added);
            reached[entry] = true;
        }
        counts.insert(table, counted.len());
    }
    Ok(counts)
}

/// Set each dip's spread and the class that it decides, and list the dips that wait for their
/// tightened size, largest first
pub fn class_by_spread(probe: &mut Probe) -> Result<Vec<usize>> {
    let mut waiting = Vec::new();
    for (index, dip) in probe.dips.iter_mut().enumerate() {
        if let [Some(lower), Some(higher)] = dip.entries.map(|entry| probe.entries[entry].spread()) {
            let s = lower.max(higher);
            dip.s = Some(s);
            dip.verdict = Some(classes::class(dip.d, s, None)?);
            if dip.verdict == Some(Verdict::NeedsTightened) {
                waiting.push(index);
            }
        }
    }
    waiting.sort_by(|a, b| probe.dips[*b].d.total_cmp(&probe.dips[*a].d).then(a.cmp(b)));
    Ok(waiting)
}

/// The entries of each table to run tightened: both entries of each waiting dip, largest first, then
/// those of each kit fall, while the table has room in its tightened entries and its count
pub fn choose_tightened(probe: &mut Probe, waiting: &[usize]) -> BTreeMap<usize, BTreeSet<usize>> {
    let kit_pairs = probe.kit_falls.iter().filter_map(|fall| fall.entries);
    let candidates: Vec<[usize; 2]> = waiting.iter().map(|&dip| probe.dips[dip].entries).chain(kit_pairs).collect();
    let mut chosen: BTreeMap<usize, BTreeSet<usize>> = BTreeMap::new();
    for pair in candidates {
        let table = probe.entries[pair[0]].table;
        let entries = chosen.entry(table).or_default();
        let new_runs = pair.iter().filter(|entry| !entries.contains(entry)).count();
        let used = probe.table_runs.get(&table).copied().unwrap_or(0);
        if entries.len() + new_runs > TIGHTENED_ENTRIES || used + new_runs > BATCHES * BATCH_POINTS {
            continue;
        }
        entries.extend(pair);
        probe.table_runs.insert(table, used + new_runs);
    }
    chosen.retain(|_, entries| !entries.is_empty());
    chosen
}

/// Class each waiting dip whose two entries ran tightened
pub fn class_by_tightened(probe: &mut Probe) -> Result<()> {
    for dip in probe.dips.iter_mut() {
        if dip.verdict == Some(Verdict::NeedsTightened)
            && let [Some(lower), Some(higher)] = dip.entries.map(|entry| probe.entries[entry].tightened)
        {
            let s = dip.s.ok_or_else(|| Error::new("a dip waits for its tightened size without a spread".to_string()))?;
            dip.d_t = Some(lower - higher);
            dip.verdict = Some(classes::class(dip.d, s, dip.d_t)?);
        }
    }
    Ok(())
}

/// A runner of the deck templates in `decks` whose run folders lie under `work`
pub fn runner(decks: &Path, work: &Path, simulator: &Simulator) -> Runner {
    let mut runner = Runner::new(decks, &work.join("ngspice"));
    runner.program = simulator.program.clone();
    runner.environment = simulator.environment.clone();
    runner
}

/// The pin pairs that a request names, none when it names none
fn chosen_pairs(pairs: &[String], cells: &Cells) -> Result<Option<BTreeSet<usize>>> {
    if pairs.is_empty() {
        return Ok(None);
    }
    let mut chosen = BTreeSet::new();
    for text in pairs {
        let parts: Vec<&str> = text.splitn(4, ':').collect();
        let [library, corner, cell, arc] = parts.as_slice() else {
            return Err(Error::new(format!("pin pair '{text}' is not LIBRARY:CORNER:CELL:ARC")));
        };
        let library = Library::parse(library)?;
        let cell = if cell.contains("__") { cell.to_string() } else { library.cell_name(cell) };
        let found = cells.pairs.iter().position(|pair| {
            let setup = &cells.setups[pair.setup_index];
            setup.library == library && setup.corner.name == *corner && setup.cell == cell && pair.name() == *arc
        });
        chosen.insert(found.ok_or_else(|| Error::new(format!("the run has no pin pair {text}")))?);
    }
    Ok(Some(chosen))
}

/// The runs of an entry's base spread: its replay in every state that gives it, and each variant in
/// the state that gave it
fn spread_keys(probe: &Probe, records: &Records, entry: usize, start_steps: f64) -> Result<Vec<RunKey>> {
    let at = &probe.entries[entry];
    let table = &probe.tables[at.table];
    let (slew, load) = (table.grid.index_1[at.row], table.grid.index_2[at.column]);
    let mut keys = Vec::new();
    for &state in &at.replay_states {
        let point = records.at(table.pair, state, slew, load)?;
        let (variant, maxstep) = Setting::Replay.of(point, start_steps);
        keys.push(RunKey::new(table.pair, state, point, variant, maxstep));
    }
    let point = records.at(table.pair, at.varied_state, slew, load)?;
    for setting in Setting::SPREAD {
        let (variant, maxstep) = setting.of(point, start_steps);
        keys.push(RunKey::new(table.pair, at.varied_state, point, variant, maxstep));
    }
    Ok(keys)
}

fn tight_key(probe: &Probe, records: &Records, entry: usize, start_steps: f64) -> Result<RunKey> {
    let at = &probe.entries[entry];
    let table = &probe.tables[at.table];
    let point = records.at(table.pair, at.varied_state, table.grid.index_1[at.row], table.grid.index_2[at.column])?;
    let (variant, maxstep) = Setting::Tightened.of(point, start_steps);
    Ok(RunKey::new(table.pair, at.varied_state, point, variant, maxstep))
}

/// The table of each cell and corner whose low-load, long-ramp corner gives the noise figure: the
/// first combinational pin pair's first state, or the first pin pair's where the cell has none,
/// with the runs of every fixed step and of the table's own rule at each ramp start
fn figure_keys(probe: &Probe, cells: &Cells, records: &Records, chosen: Option<&BTreeSet<usize>>, start_steps: f64) -> Result<Vec<(usize, Vec<FigureRun>)>> {
    let mut figures = Vec::new();
    let mut done = BTreeSet::new();
    for table in &probe.tables {
        let setup_index = cells.pairs[table.pair].setup_index;
        if done.contains(&setup_index) || chosen.is_some_and(|chosen| !chosen.contains(&table.pair)) {
            continue;
        }
        let candidates: Vec<usize> = probe
            .tables
            .iter()
            .enumerate()
            .filter(|(_, other)| cells.pairs[other.pair].setup_index == setup_index && other.which == plan::Which::State(0))
            .filter(|(_, other)| chosen.is_none_or(|chosen| chosen.contains(&other.pair)))
            .map(|(at, _)| at)
            .collect();
        let combinational = candidates.iter().copied().find(|&at| cells.pairs[probe.tables[at].pair].spec.kind == crate::liberty::arcs::ArcKind::Combinational);
        let Some(first) = combinational.or(candidates.first().copied()) else { continue };
        done.insert(setup_index);
        let pair = probe.tables[first].pair;
        let mut keys = Vec::new();
        for (row, column) in probe.tables[first].corner_entries() {
            let point = records.at(pair, 0, probe.tables[first].grid.index_1[row], probe.tables[first].grid.index_2[column])?;
            for start in 0..plan::START_FACTORS.len() {
                let (variant, maxstep) = Setting::Start(start).of(point, start_steps);
                keys.push(FigureRun { rule: None, entry: (row, column), key: RunKey::new(pair, 0, point, variant, maxstep) });
                for step in 0..plan::FIXED_STEPS.len() {
                    let (variant, maxstep) = Setting::Fixed { step, start }.of(point, start_steps);
                    keys.push(FigureRun { rule: Some(step), entry: (row, column), key: RunKey::new(pair, 0, point, variant, maxstep) });
                }
            }
        }
        figures.push((first, keys));
    }
    Ok(figures)
}

/// One run of the noise figure: its step rule (a fixed step, or the table's own rule for none), and
/// the row and column of its entry
pub struct FigureRun {
    rule: Option<usize>,
    entry: (usize, usize),
    key: RunKey,
}

/// Run probe points, one deck a cell's share of them, each point at its own settings
fn simulate(
    runner: &Runner,
    cells: &Cells,
    records: &Records,
    settings: &Settings,
    keys: Vec<RunKey>,
    phase: &str,
    probe: &mut Probe,
) -> Result<BTreeMap<RunKey, PointResult>> {
    let simulated = run_keys(runner, cells, records, settings, keys, phase)?;
    probe.runs += simulated.results.len();
    probe.seconds += simulated.seconds;
    probe.log.extend(simulated.log);
    Ok(simulated.results)
}

/// What a set of probe runs gave, with their decks' seconds and the runner's log
pub struct Simulated {
    pub results: BTreeMap<RunKey, PointResult>,
    pub seconds: f64,
    pub log: Vec<String>,
}

/// Run one stored point's replay and the variants of its base spread in one deck, and give each
/// setting's measurement, the replay first
pub fn base_spread(runner: &Runner, cells: &Cells, pair: usize, point: &StoredPoint, settings: &Settings) -> Result<Vec<(Setting, Measured)>> {
    let listed: Vec<Setting> = std::iter::once(Setting::Replay).chain(Setting::SPREAD).collect();
    run_settings(runner, cells, pair, point, settings, &listed)
}

/// Run one stored point at each of the given settings in one deck, and give each setting's measurement
pub fn run_settings(runner: &Runner, cells: &Cells, pair: usize, point: &StoredPoint, settings: &Settings, listed: &[Setting]) -> Result<Vec<(Setting, Measured)>> {
    let points = std::slice::from_ref(point);
    let records = Records::new(points, cells);
    let settings_list = listed.to_vec();
    let keys: Vec<RunKey> = settings_list
        .iter()
        .map(|setting| {
            let (variant, maxstep) = setting.of(point, settings.start_steps);
            RunKey::new(pair, point.state, point, variant, maxstep)
        })
        .collect();
    let simulated = run_keys(runner, cells, &records, settings, keys.clone(), "spread")?;
    settings_list
        .into_iter()
        .zip(keys)
        .map(|(setting, key)| {
            let measured = simulated.results.get(&key).and_then(|result| result.measured);
            measured.map(|measured| (setting, measured)).ok_or_else(|| Error::new(format!("{} measured nothing", setting.name())))
        })
        .collect()
}

fn run_keys(runner: &Runner, cells: &Cells, records: &Records, settings: &Settings, keys: Vec<RunKey>, phase: &str) -> Result<Simulated> {
    let mut by_setup: BTreeMap<usize, Vec<RunKey>> = BTreeMap::new();
    for key in keys {
        by_setup.entry(cells.pairs[key.pair].setup_index).or_default().push(key);
    }
    // Cost each run at its stored seconds, scaled by how much finer its step is
    let mut costs = BTreeMap::new();
    for key in by_setup.values().flatten() {
        let stored = records.at(key.pair, key.state, key.slew(), key.load())?;
        costs.insert(*key, stored.seconds * (stored.settings.maxstep[0] / key.maxstep()[0]).max(1.0));
    }
    let target = costs.values().sum::<f64>() / (2 * workers()) as f64;

    // Deal each cell's runs into decks of about an even share of the cost
    let mut jobs = Vec::new();
    for (setup_index, keys) in &by_setup {
        let setup = &cells.setups[*setup_index];
        let short = setup.cell.rsplit("__").next().unwrap_or(&setup.cell);
        let mut chunks: Vec<Vec<RunKey>> = vec![Vec::new()];
        let mut spent = 0.0;
        for key in keys {
            let last = chunks.last_mut().expect("a deck");
            if spent >= target && last.len() >= DECK_POINTS {
                chunks.push(Vec::new());
                spent = 0.0;
            }
            chunks.last_mut().expect("a deck").push(*key);
            spent += costs[key];
        }
        for (part, chunk) in chunks.iter().enumerate() {
            let mut points = Vec::new();
            for key in chunk {
                let pair = &cells.pairs[key.pair];
                let stored = records.at(key.pair, key.state, key.slew(), key.load())?;
                let plan = PointPlan { slew: stored.slew, load: stored.load, window: stored.settings.stop - stored.settings.start };
                let point = deck_point(setup, pair, key.pair, key.state, PointKind::Table, plan, key.maxstep(), true);
                points.push(DeckPoint { variant: Some(key.variant()), ..point });
            }
            let cost: f64 = chunk.iter().map(|key| costs[key]).sum();
            let label = format!("{}_{}_{short}_probe_{phase}_{part}", setup.library, setup.corner.name);
            jobs.push((CellJob { setup, label, points }, chunk.to_vec(), cost));
        }
    }
    eprintln!("pinor: probe {phase}: {} decks, {} points", jobs.len(), jobs.iter().map(|job| job.1.len()).sum::<usize>());
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(workers())
        .build()
        .map_err(|err| Error::new(format!("worker pool: {err}")))?;
    let job_costs: Vec<f64> = jobs.iter().map(|(_, _, cost)| *cost).collect();
    let outcomes = run_dearest_first(&jobs, &job_costs, &pool, |(job, _, _)| job.run(runner, settings));

    let mut simulated = Simulated { results: BTreeMap::new(), seconds: 0.0, log: Vec::new() };
    let mut failures = Vec::new();
    for ((job, keys, _), outcome) in jobs.iter().zip(outcomes) {
        let outcome = match outcome {
            Ok(outcome) => outcome,
            Err(err) => {
                failures.push(format!("{}: {err}", job.label));
                continue;
            }
        };
        simulated.seconds += outcome.seconds;
        for (key, point) in keys.iter().zip(outcome.points) {
            match point {
                Ok(point) => {
                    simulated.results.insert(*key, point);
                }
                Err(err) => failures.push(err.message),
            }
        }
    }
    simulated.log.extend(runner.log.lock().expect("runner log").drain(..));
    if !failures.is_empty() {
        return Err(Error::new(format!("{} probe points failed, so the probe stops:\n{}", failures.len(), failures.join("\n"))));
    }
    Ok(simulated)
}

fn value_of(results: &BTreeMap<RunKey, PointResult>, key: &RunKey, quantity: usize) -> Result<f64> {
    let result = results.get(key).ok_or_else(|| Error::new(format!("probe point {key:?} has no result")))?;
    let measured = result.measured.ok_or_else(|| Error::new(format!("probe point {key:?} measured no delay or slew")))?;
    let value = measured.get(quantity);
    if !value.is_finite() {
        return Err(Error::new(format!("probe point {key:?} gave no {}", plan::QUANTITY_NAMES[quantity])));
    }
    Ok(value)
}

/// Read an entry's replay and variants from the results, and check that the replay ran with the
/// settings that the store records for it
fn take_spread(probe: &mut Probe, records: &Records, results: &BTreeMap<RunKey, PointResult>, entry: usize, start_steps: f64) -> Result<()> {
    if !probe.entries[entry].reached {
        return Ok(());
    }
    let keys = spread_keys(probe, records, entry, start_steps)?;
    let at = probe.entries[entry].clone();
    let table = &probe.tables[at.table];
    let replays = at.replay_states.len();
    let mut replay = f64::NEG_INFINITY;
    for key in &keys[..replays] {
        replay = replay.max(value_of(results, key, table.quantity)?);
        let stored = records.at(key.pair, key.state, key.slew(), key.load())?;
        let ran = &results[key].settings;
        let own = &stored.settings;
        let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs();
        if !(same(ran.step, own.step) && same(ran.reltol, own.reltol) && same(ran.start, own.start) && same(ran.stop, own.stop)
            && same(ran.maxstep[0], own.maxstep[0]) && same(ran.maxstep[1], own.maxstep[1]))
        {
            return Err(Error::new(format!("{}: the replay of state {} ran with {ran:?} where the store has {own:?}", table.name(), key.state)));
        }
    }
    let mut variants = Vec::new();
    for (setting, key) in Setting::SPREAD.iter().zip(&keys[replays..]) {
        variants.push((*setting, value_of(results, key, table.quantity)?));
    }
    probe.entries[entry].replay = Some(replay);
    probe.entries[entry].variants = variants;
    Ok(())
}

/// The noise figure of one table: for each step rule, the median over the corner's entries and
/// quantities of the relative spread over the ramp starts, and the largest step that ngspice took
fn noise_figure(probe: &Probe, results: &BTreeMap<RunKey, PointResult>, table: usize, keys: &[FigureRun]) -> Result<Vec<FigureRow>> {
    let pair = probe.tables[table].pair;
    let quantities: Vec<usize> = probe
        .tables
        .iter()
        .filter(|other| other.pair == pair && other.which == plan::Which::State(0))
        .map(|other| other.quantity)
        .collect();
    let rules = std::iter::once(None).chain((0..plan::FIXED_STEPS.len()).map(Some));
    rules.map(|rule| Ok(FigureRow { table, ..figure_row(results, keys, rule, &quantities)? })).collect()
}

/// The noise figure of one step rule: the median relative spread over the ramp starts of every entry
/// and quantity, and the largest step of any of its runs
fn figure_row(results: &BTreeMap<RunKey, PointResult>, keys: &[FigureRun], rule: Option<usize>, quantities: &[usize]) -> Result<FigureRow> {
    let mut spreads = Vec::new();
    let mut largest: f64 = 0.0;
    let entries: BTreeSet<(usize, usize)> = keys.iter().filter(|run| run.rule == rule).map(|run| run.entry).collect();
    if entries.is_empty() {
        return Err(Error::new(format!("the noise figure has no runs at {}", rule_name(rule))));
    }
    for entry in entries {
        let runs: Vec<&RunKey> = keys.iter().filter(|run| run.rule == rule && run.entry == entry).map(|run| &run.key).collect();
        for key in &runs {
            let result = results.get(key).ok_or_else(|| Error::new(format!("noise-figure point {key:?} has no result")))?;
            largest = largest.max(result.settings.largest_step[0]).max(result.settings.largest_step[1]);
        }
        for &quantity in quantities {
            let values = runs.iter().map(|key| value_of(results, key, quantity)).collect::<Result<Vec<f64>>>()?;
            spreads.push(classes::relative_spread(&values)?);
        }
    }
    Ok(FigureRow { table: 0, rule: rule_name(rule), median: classes::median(&spreads)?, largest_step: largest, values: spreads.len(), spreads })
}

fn rule_name(rule: Option<usize>) -> String {
    match rule {
        None => "table's own rule".to_string(),
        Some(step) => format!("{:.0} ps fixed", plan::FIXED_STEPS[step] * 1e12),
    }
}

/// The kit's falls of every library and corner that holds a probed table, each located in Pinor's
/// tables. A kit fall is run at Pinor's entries at the kit's ramp and loads.
fn kit_falls(
    libraries: &[(Library, String, LibraryOut)],
    tables: &[WrittenTable],
    pdk_root: &Path,
    add_entry: &mut dyn FnMut(usize, usize, usize) -> Result<usize>,
) -> Result<Vec<KitFall>> {
    let mut found = Vec::new();
    for (library, corner, written) in libraries {
        let probed: BTreeSet<&str> =
            tables.iter().filter(|table| table.library == *library && table.corner == *corner).map(|table| table.cell.as_str()).collect();
        if probed.is_empty() {
            continue;
        }
        let path = library.liberty_path(pdk_root, &Corner::standard(corner)?.kit_corner);
        let kit = liberty::read(&path)?;
        let (listed, kit_units) = falls::kit_falls(written, &kit, &path.display().to_string())?;
        let pinor_units = Units::of(&written.header);
        for fall in listed {
            let cell = written.cells.iter().find(|cell| cell.name == fall.cell).expect("kit falls come from written cells");
            let mut entry = KitFall { library: *library, corner: corner.clone(), listed: fall.clone(), kit_units, entries: None, missing: None };
            match falls::locate(cell, &fall, kit_units, pinor_units)? {
                Located::At { arc, row, columns } => {
                    let when = arc.when.clone().unwrap_or_else(|| "-".to_string());
                    let table = tables.iter().position(|table| {
                        table.library == *library
                            && table.corner == *corner
                            && table.cell == fall.cell
                            && table.output == fall.pin
                            && table.related_pin == arc.related_pin
                            && table.timing_type == arc.timing_type
                            && table.state == when
                            && plan::QUANTITY_NAMES[table.quantity] == fall.kind.liberty_name()
                    });
                    let Some(table) = table else { continue };
                    entry.entries = Some([add_entry(table, row, columns[0])?, add_entry(table, row, columns[1])?]);
                }
                Located::Missing(answer) => entry.missing = Some(format!("{answer:?}")),
            }
            found.push(entry);
        }
    }
    Ok(found)
}

/// Tables refused: an entry that does not reproduce, a dip of class accuracy, or a dip that the
/// counts left without a class
fn refusals(probe: &Probe) -> Vec<Refusal> {
    let mut refusals = Vec::new();
    for (index, table) in probe.tables.iter().enumerate() {
        let units = probe.units[&(table.library, table.corner.clone())];
        let ps = |value: f64| value * units.picoseconds;
        for entry in probe.entries.iter().filter(|entry| entry.table == index) {
            if entry.reproduces() == Some(false) {
                refusals.push(Refusal {
                    table: index,
                    reason: format!(
                        "the entry at ramp {} and load {} does not reproduce: replayed {} against the table's {}",
                        table.grid.index_1[entry.row],
                        table.grid.index_2[entry.column],
                        printed(entry.replay.expect("a replayed entry")),
                        printed(entry.written)
                    ),
                });
            }
        }
        for dip in probe.dips.iter().filter(|dip| dip.table == index) {
            let at = &probe.entries[dip.entries[0]];
            let place = format!("ramp {} from load {} to {}", table.grid.index_1[at.row], table.grid.index_2[at.column], table.grid.index_2[at.column + 1]);
            match dip.verdict {
                Some(Verdict::Classed(Class::Accuracy)) => refusals.push(Refusal {
                    table: index,
                    reason: format!(
                        "the dip at {place} is of class accuracy: d {:.4} ps, s {:.4} ps, d_t {:.4} ps",
                        ps(dip.d),
                        ps(dip.s.unwrap_or(f64::NAN)),
                        ps(dip.d_t.unwrap_or(f64::NAN))
                    ),
                }),
                _ => {}
            }
        }
        let unclassed: Vec<&Dip> = probe.dips.iter().filter(|dip| dip.table == index && !matches!(dip.verdict, Some(Verdict::Classed(_)))).collect();
        if let Some(largest) = unclassed.iter().map(|dip| dip.d).reduce(f64::max) {
            refusals.push(Refusal {
                table: index,
                reason: format!(
                    "{} load-axis dips have no class after at most {BATCHES} batches of {BATCH_POINTS} points and {TIGHTENED_ENTRIES} tightened entries, the largest {:.4} ps",
                    unclassed.len(),
                    ps(largest)
                ),
            });
        }
    }
    refusals
}

fn sweep_seconds(store: &Store, probe: &Probe) -> f64 {
    let pairs: BTreeSet<(Library, String, String, String)> =
        probe.tables.iter().map(|table| (table.library, table.corner.clone(), table.cell.clone(), table.arc.clone())).collect();
    store
        .seconds
        .iter()
        .filter(|(library, corner, cell, arc, _)| pairs.contains(&(*library, corner.clone(), cell.clone(), arc.clone())))
        .map(|(.., seconds)| seconds)
        .sum()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::Table;
    use plan::Which;

    const RAMPS: [f64; 3] = [0.5, 1.5, 5.0];
    const LOADS: [f64; 4] = [0.0005, 0.0013, 0.0037, 0.26];

    fn table(values: Vec<Vec<f64>>) -> WrittenTable {
        WrittenTable {
            library: Library::Hd,
            corner: "ss".to_string(),
            cell: "nokit__cell".to_string(),
            pair: 0,
            arc: "A->Y".to_string(),
            output: "Y".to_string(),
            related_pin: "A".to_string(),
            timing_type: "combinational".to_string(),
            state: "-".to_string(),
            which: Which::State(0),
            quantity: 3,
            grid: Table { index_1: RAMPS.to_vec(), index_2: LOADS.to_vec(), values },
        }
    }

    fn probe_of(tables: Vec<WrittenTable>) -> Probe {
        let units = Units { picoseconds: 1000.0, femtofarads: 1000.0 };
        Probe::new("test", tables, [((Library::Hd, "ss".to_string()), units)].into_iter().collect())
    }

    /// An entry replayed at its table's value, with variants spread `spread` ns around it
    fn entry(probe: &Probe, table: usize, row: usize, column: usize, spread: f64) -> Entry {
        let written = probe.tables[table].grid.values[row][column];
        let variants = Setting::SPREAD
            .iter()
            .enumerate()
            .map(|(at, setting)| (*setting, written + if at == 5 { spread } else { 0.0 }))
            .collect();
        Entry {
            table,
            row,
            column,
            replay_states: vec![0],
            varied_state: 0,
            written,
            replay: Some(written),
            variants,
            tightened: None,
            reached: true,
        }
    }

    /// Every load-axis dip of the probe's tables, with its two entries spread `spread` ns
    fn with_dips(mut probe: Probe, spread: f64) -> Probe {
        for index in 0..probe.tables.len() {
            let rows = probe.tables[index].grid.values.clone();
            for (row, values) in rows.iter().enumerate() {
                for column in 1..values.len() {
                    if values[column] < values[column - 1] {
                        let lower = entry(&probe, index, row, column - 1, spread);
                        let higher = entry(&probe, index, row, column, spread);
                        probe.entries.extend([lower, higher]);
                        let entries = [probe.entries.len() - 2, probe.entries.len() - 1];
                        probe.dips.push(Dip { table: index, entries, d: values[column - 1] - values[column], s: None, d_t: None, verdict: None, in_corner: false });
                    }
                }
            }
        }
        probe
    }

    #[test]
    fn flat_slew_run_with_step_sequence_dips_is_classed_noise_and_written() {
        // A slew that no longer depends on load, 1.5960 ns at the long ramp, holds dips of 0.01 to
        // 0.05 ps that the adaptive step makes; each entry's step variants spread it by 0.06 ps
        let flat = vec![
            vec![0.60, 0.61, 0.62, 0.90],
            vec![1.00, 1.01, 1.02, 1.30],
            vec![1.59600, 1.59599, 1.59602, 1.59597],
        ];
        let mut probe = with_dips(probe_of(vec![table(flat)]), 0.00006);
        println!("{} dips", probe.dips.len());
        assert_eq!(probe.dips.len(), 2);
        let waiting = class_by_spread(&mut probe).unwrap();
        assert!(waiting.is_empty());
        for dip in &probe.dips {
            println!("d {:.4} ps, s {:.4} ps: {:?}", dip.d * 1000.0, dip.s.unwrap() * 1000.0, dip.verdict);
            assert_eq!(dip.verdict, Some(Verdict::Classed(Class::Noise)));
        }
        assert!(refusals(&probe).is_empty(), "a table of noise dips is written");
    }

    #[test]
    fn dip_just_past_its_spread_waits_for_its_tightened_size_and_its_class_follows_d_t() {
        let values = vec![vec![0.60, 0.61, 0.62, 0.90], vec![1.00, 1.01, 1.02, 1.30], vec![1.5, 1.4999, 1.51, 1.6]];
        let d = 0.0001;
        for (spread, waits) in [(d, false), (d - 1e-9, true)] {
            let mut probe = with_dips(probe_of(vec![table(values.clone())]), spread);
            let waiting = class_by_spread(&mut probe).unwrap();
            println!("s {spread:e} against d {d:e}: waiting {waiting:?}");
            assert_eq!(waiting.is_empty(), !waits);
        }

        // Tightened just past and at the spread
        let spread = 0.00005;
        for (tightened, class) in [(spread + 1e-9, Class::Real), (spread, Class::Accuracy)] {
            let mut probe = with_dips(probe_of(vec![table(values.clone())]), spread);
            let waiting = class_by_spread(&mut probe).unwrap();
            let chosen = choose_tightened(&mut probe, &waiting);
            assert_eq!(chosen[&0].len(), 2);
            let [lower, higher] = probe.dips[0].entries;
            probe.entries[lower].tightened = Some(1.5);
            probe.entries[higher].tightened = Some(1.5 - tightened);
            class_by_tightened(&mut probe).unwrap();
            println!("d_t {tightened:e}: {:?}", probe.dips[0].verdict);
            assert_eq!(probe.dips[0].verdict, Some(Verdict::Classed(class)));
            assert_eq!(refusals(&probe).len(), usize::from(class == Class::Accuracy), "only an accuracy dip refuses its table");
        }
    }

    #[test]
    fn replay_one_digit_off_refuses_its_table() {
        let values = vec![vec![0.60, 0.61, 0.62, 0.90], vec![1.00, 1.01, 1.02, 1.30], vec![1.5, 1.51, 1.52, 1.6]];
        let mut probe = probe_of(vec![table(values)]);
        let mut same = entry(&probe, 0, 2, 0, 0.0);
        same.written = 0.6191800000;
        same.replay = Some(0.6191800000);
        let mut off = same.clone();
        off.column = 1;
        off.replay = Some(0.6191800001);
        probe.entries = vec![same, off];
        println!("{} against {}", printed(probe.entries[1].written), printed(probe.entries[1].replay.unwrap()));
        assert_eq!(probe.entries[0].reproduces(), Some(true));
        assert_eq!(probe.entries[1].reproduces(), Some(false));
        let refused = refusals(&probe);
        println!("{refused:?}");
        assert_eq!(refused.len(), 1);
        assert!(refused[0].reason.contains("does not reproduce") && refused[0].reason.contains("0.6191800001"));
    }

    #[test]
    fn table_still_unclassed_after_the_batch_limit_is_refused_with_its_count() {
        // Every run of an entry is its own, ten of them, so 24 entries fill the ten batches
        let count = BATCHES * BATCH_POINTS / 10;
        let order: BTreeMap<usize, Vec<usize>> = [(0, (0..count + 2).collect())].into_iter().collect();
        let mut reached = vec![false; count + 2];
        let runs = reach(&order, &mut |entry| Ok((0..10).map(|run| entry * 10 + run).collect()), &mut reached).unwrap();
        println!("runs {runs:?}, reached {} of {}", reached.iter().filter(|seen| **seen).count(), reached.len());
        assert_eq!(runs[&0], BATCHES * BATCH_POINTS);
        assert_eq!(reached.iter().filter(|seen| **seen).count(), count);
        assert!(!reached[count] && !reached[count + 1]);

        // Runs shared with an entry already counted fit again
        let mut shared = vec![false; 3];
        let order: BTreeMap<usize, Vec<usize>> = [(0, vec![0, 1, 2])].into_iter().collect();
        reach(&order, &mut |entry| Ok(if entry == 2 { vec![0; 1] } else { (0..120).map(|run| entry * 120 + run).collect() }), &mut shared).unwrap();
        assert_eq!(shared, vec![true, true, true]);

        // A table whose dips were not all reached is refused, naming how many have no class
        let values = vec![vec![0.60, 0.59, 0.62, 0.61], vec![1.00, 1.01, 1.02, 1.30], vec![1.5, 1.51, 1.52, 1.6]];
        let mut probe = with_dips(probe_of(vec![table(values)]), 0.1);
        for index in [0, 1] {
            probe.entries[index].reached = false;
        }
        class_by_spread(&mut probe).unwrap();
        let refused = refusals(&probe);
        println!("{refused:?}");
        assert_eq!(refused.len(), 1);
        assert!(refused[0].reason.starts_with("1 load-axis dips have no class"), "{}", refused[0].reason);
    }

    #[test]
    fn tightened_entries_go_to_the_largest_dips_in_either_order_within_their_limit() {
        // Six dips in a row of alternating falls, the largest first in one table and last in the other
        let falling = |largest_first: bool| {
            let mut row = vec![2.0];
            for step in 0..6 {
                let d = if largest_first { 0.006 - 0.001 * step as f64 } else { 0.001 + 0.001 * step as f64 };
                let last = *row.last().unwrap();
                row.push(last - d);
                row.push(last - d + 0.1);
            }
            row
        };
        for largest_first in [true, false] {
            let row = falling(largest_first);
            let loads: Vec<f64> = (0..row.len()).map(|at| 0.001 * (at + 1) as f64).collect();
            let mut written = table(vec![row.iter().map(|v| v - 1.0).collect(), row.iter().map(|v| v - 0.5).collect(), row.clone()]);
            written.grid.index_2 = loads;
            let mut probe = probe_of(vec![written]);
            let values = probe.tables[0].grid.values[2].clone();
            for column in 1..values.len() {
                if values[column] < values[column - 1] {
                    let lower = entry(&probe, 0, 2, column - 1, 0.0);
                    let higher = entry(&probe, 0, 2, column, 0.0);
                    probe.entries.extend([lower, higher]);
                    let entries = [probe.entries.len() - 2, probe.entries.len() - 1];
                    probe.dips.push(Dip { table: 0, entries, d: values[column - 1] - values[column], s: None, d_t: None, verdict: None, in_corner: false });
                }
            }
            let waiting = class_by_spread(&mut probe).unwrap();
            let chosen = choose_tightened(&mut probe, &waiting);
            let sizes: Vec<f64> = probe.dips.iter().filter(|dip| dip.entries.iter().all(|entry| chosen[&0].contains(entry))).map(|dip| (dip.d * 1e6).round()).collect();
            println!("largest first {largest_first}: tightened dips of {sizes:?} fs");
            assert_eq!(chosen[&0].len(), TIGHTENED_ENTRIES);
            let mut sorted = sizes.clone();
            sorted.sort_by(f64::total_cmp);
            assert_eq!(sorted, vec![3000.0, 4000.0, 5000.0, 6000.0]);
            class_by_tightened(&mut probe).unwrap();
            assert_eq!(refusals(&probe).len(), 1, "the two smallest dips stay without a class");
        }
    }

    #[test]
    fn kit_fall_absent_from_both_of_pinor_runs_is_reported_so_and_one_that_falls_is_classed() {
        let probe = probe_of(vec![table(vec![vec![0.6, 0.61, 0.62, 0.9], vec![1.0, 1.01, 1.02, 1.3], vec![0.52412, 0.55891, 0.6, 0.7]])]);
        let mut lower = entry(&probe, 0, 2, 0, 0.00002);
        let mut higher = entry(&probe, 0, 2, 1, 0.00002);
        lower.tightened = Some(0.52410);
        higher.tightened = Some(0.55890);
        let (verdict, s) = report::kit_verdict(&lower, &higher);
        println!("{verdict}, s {s:?}");
        assert!(verdict.starts_with("absent from Pinor's runs"));

        // Falling when tightened alone is a fall of Pinor's, no larger than its spread here
        higher.tightened = Some(0.52409);
        let (verdict, _) = report::kit_verdict(&lower, &higher);
        println!("{verdict}");
        assert_eq!(verdict, "falls in Pinor's runs, class noise");
        higher.tightened = None;
        assert!(report::kit_verdict(&lower, &higher).0.starts_with("not run tightened"));
    }

    #[test]
    fn dip_takes_the_larger_spread_of_its_two_entries_in_either_order() {
        let values = vec![vec![0.60, 0.61, 0.62, 0.90], vec![1.00, 1.01, 1.02, 1.30], vec![1.5, 1.4999, 1.51, 1.6]];
        for (lower, higher) in [(0.00002, 0.00015), (0.00015, 0.00002)] {
            let mut probe = with_dips(probe_of(vec![table(values.clone())]), 0.0);
            for (at, spread) in [(0, lower), (1, higher)] {
                probe.entries[at].variants[5].1 = probe.entries[at].written + spread;
            }
            let waiting = class_by_spread(&mut probe).unwrap();
            println!("spreads {lower:e} and {higher:e}: s {:?}, {:?}", probe.dips[0].s, probe.dips[0].verdict);
            assert!((probe.dips[0].s.unwrap() - 0.00015).abs() < 1e-12);
            assert!(waiting.is_empty(), "a 0.1 ps dip within a 0.15 ps spread is noise");
        }
    }

    #[test]
    fn noise_figure_takes_the_median_spread_and_the_largest_step_of_each_rule() {
        use crate::characterize::refine::Measured;
        use crate::characterize::step::PointSettings;

        // Four corner entries, each run at six starts with a 20 ps fixed step; the fall slews of
        // one entry spread by 1, 2, 3 and 4 ps, and the largest step lies in the first or last run
        let mut probe = probe_of(vec![table(vec![vec![0.60, 0.61, 0.62, 0.90], vec![1.00, 1.01, 1.02, 1.30], vec![1.5, 1.51, 1.52, 1.6]])]);
        probe.tables[0].quantity = 3;
        let point = plan::tests::stored(1e-12, [5e-12; 2], 1e-6);
        for last_largest in [false, true] {
            let mut runs = Vec::new();
            let mut results = BTreeMap::new();
            for (entry, (row, column)) in probe.tables[0].corner_entries().into_iter().enumerate() {
                for start in 0..plan::START_FACTORS.len() {
                    let (variant, maxstep) = Setting::Fixed { step: 3, start }.of(&point, 1.0);
                    let key = RunKey::new(0, 0, &StoredPoint { slew: probe.tables[0].grid.index_1[row], load: probe.tables[0].grid.index_2[column], ..point.clone() }, variant, maxstep);
                    let spread = 0.001 * (entry + 1) as f64;
                    let value = 1.0 + if start == 2 { spread } else { 0.0 };
                    let largest = if (start == 0 && !last_largest) || (start == 5 && last_largest && entry == 3) { 19.9e-12 } else { 7e-12 };
                    let settings = PointSettings { largest_step: [largest, 6e-12], ..point.settings };
                    let measured = Measured { fall_transition: value, ..point.measured };
                    results.insert(key, PointResult { measured: Some(measured), capacitance: None, settings, late_retries: 0, seconds: 0.0, transient_seconds: 0.0 });
                    runs.push(FigureRun { rule: Some(3), entry: (row, column), key });
                }
            }
            let rows = noise_figure(&probe, &results, 0, &runs).unwrap_err();
            println!("a rule without runs fails: {rows}");
            let row = figure_row(&results, &runs, Some(3), &[3]).unwrap();
            println!("median {:.6}, largest step {:e} s over {} values", row.median, row.largest_step, row.values);
            // Spreads of 1 to 4 ps over a mean of 1.0 ns and a little more: the median lies between 2 and 3 ps
            let share = |ps: f64| ps * 1e-3 / (1.0 + ps * 1e-3 / 6.0);
            assert!((row.median - 0.5 * (share(2.0) + share(3.0))).abs() < 1e-12);
            assert_eq!((row.largest_step, row.values), (19.9e-12, 4));
        }
    }

    #[test]
    fn garbled_pin_pair_or_a_missing_store_fails() {
        let cells = crate::characterize::setup::Cells {
            setups: Vec::new(),
            kit_cells: Vec::new(),
            whole: Vec::new(),
            headers: BTreeMap::new(),
            pairs: Vec::new(),
            unsupported: Vec::new(),
            partial: Vec::new(),
        };
        for text in ["hdll:ss:a21oi_4", "nokit:ss:a21oi_4:B1->Y", "hdll:ss:a21oi_4:B1->Y"] {
            let err = chosen_pairs(&[text.to_string()], &cells).unwrap_err();
            println!("{text}: {err}");
        }
        assert_eq!(chosen_pairs(&[], &cells).unwrap(), None);
        let err = Store::read(Path::new("/nonexistent/pinor-store")).err().expect("a missing store fails");
        println!("{err}");
        assert!(err.message.contains("the run store has no"));
    }

    // Whole probes through the fake ngspice

    fn fake(environment: &[(&str, &str)]) -> Simulator {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        Simulator {
            program: root.join("tests/cases/spice/fake_ngspice.py").display().to_string(),
            environment: environment.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect(),
        }
    }

    /// A finished fake run of hd nand2_1 at tt, with its store and library in a folder of its own
    fn fake_store(name: &str) -> PathBuf {
        use crate::characterize::run::{CellRequest, RunSpec};
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let work = std::env::temp_dir().join(format!("pinor-probe-{name}-{}", std::process::id()));
        if work.exists() {
            std::fs::remove_dir_all(&work).unwrap();
        }
        std::fs::create_dir_all(&work).unwrap();
        let mut run = RunSpec::baseline().unwrap();
        run.name = name.to_string();
        run.cells = vec![CellRequest { library: Library::Hd, corner: Corner::standard("tt").unwrap(), cell: "nand2_1".to_string(), arcs: None }];
        let options = crate::characterize::Options { floor: false, simulator: fake(&[]) };
        println!("characterising hd nand2_1 through the fake ngspice into {}", work.display());
        let outcome = crate::characterize::characterize(&run, root, &work, &options).unwrap();
        crate::characterize::finish(&outcome, &work.join("lib"), &work, "report").unwrap();
        work
    }

    fn request(store: &Path, environment: &[(&str, &str)]) -> Request {
        Request {
            store: store.to_path_buf(),
            decks: Path::new(env!("CARGO_MANIFEST_DIR")).join("decks"),
            pairs: vec!["hd:tt:nand2_1:A->Y".to_string()],
            simulator: fake(environment),
        }
    }

    #[test]
    fn fake_run_replays_its_corner_entries_and_runs_each_variant_at_its_own_settings() {
        let store = fake_store("replay");
        let probed = run(&request(&store, &[]), "test").unwrap();
        let probe = &probed.probe;
        println!("{} tables, {} entries, {} runs, refusals {:?}", probe.tables.len(), probe.entries.len(), probe.runs, probe.refusals);
        assert!(probe.refusals.is_empty() && probed.rewritten.is_empty());
        assert_eq!(probe.tables.len(), 4, "A->Y of nand2_1 has one state and four tables");
        assert!(probe.entries.iter().all(|entry| entry.reproduces() == Some(true)));
        assert!(store.join("probe.md").exists());

        // The deck sets each point's reltol and start, and the tightened step
        let decks: Vec<String> = std::fs::read_dir(store.join("probe/ngspice"))
            .unwrap()
            .flat_map(|folder| std::fs::read_dir(folder.unwrap().path()).unwrap())
            .map(|file| file.unwrap().path())
            .filter(|path| path.extension().is_some_and(|ext| ext == "sp"))
            .map(|path| std::fs::read_to_string(path).unwrap())
            .collect();
        let text = decks.concat();
        for line in ["option reltol=1e-7", "option reltol=1e-5", "pinor-options point=0", "tran 5.000000e-13 ", "tran 2.000000e-12 ", "tran 2.000000e-11 "] {
            assert!(text.contains(line), "no deck holds '{line}'");
        }
        assert!(text.contains("1.500000e-12 0 "), "a ramp starts at 1.5 steps");
    }

    #[test]
    fn table_whose_entry_does_not_reproduce_leaves_its_cell_out_of_its_library() {
        let store = fake_store("refused");
        let path = store.join("lib/hd/tt.lib");
        let text = std::fs::read_to_string(&path).unwrap();
        let mut library = reader::read(&text, "fake library").unwrap();

        // Move one corner entry of A->Y's fall slew up by 0.1 ps, past the digits that the replay
        // gives, which also makes a dip that the replay does not show
        let arc = library.cells[0].pins.iter_mut().flat_map(|pin| pin.timings.iter_mut()).find(|arc| arc.related_pin == "A").unwrap();
        let last = arc.fall_transition.values.len() - 1;
        arc.fall_transition.values[last][0] += 1e-4;
        std::fs::write(&path, writer::write(&library).unwrap()).unwrap();

        let probed = run(&request(&store, &[]), "test").unwrap();
        println!("refusals {:?}", probed.probe.refusals.iter().map(|refusal| &refusal.reason).collect::<Vec<_>>());
        assert_eq!(probed.probe.refusals.len(), 2);
        assert!(probed.probe.refusals[0].reason.contains("does not reproduce"));
        assert!(probed.probe.refusals[1].reason.contains("is of class accuracy"));
        assert_eq!(probed.rewritten, vec![path.clone()]);
        let written = reader::read(&std::fs::read_to_string(&path).unwrap(), "rewritten library").unwrap();
        assert!(written.cells.is_empty(), "the cell is left out");
        let omitted = std::fs::read_to_string(path.with_extension("omitted")).unwrap();
        println!("{omitted}");
        assert!(omitted.starts_with("sky130_fd_sc_hd__nand2_1: left out by the probe: A->Y - fall_transition: the entry at ramp"));
        assert!(probed.report.contains("## Refused tables") && probed.report.contains("does not reproduce"));
    }

    #[test]
    fn variant_whose_reltol_or_start_did_not_reach_ngspice_fails_the_probe() {
        let store = fake_store("not-reached");
        for mode in ["fixed-reltol", "wrong-start"] {
            let err = run(&request(&store, &[("FAKE_MODE", mode)]), "test").err().expect("the probe must fail");
            println!("{mode}: {}", err.message.lines().take(2).collect::<Vec<_>>().join(" / "));
            let wanted = if mode == "fixed-reltol" { "ran with reltol" } else { "start_first" };
            assert!(err.message.contains(wanted), "{err}");
        }
    }

    #[test]
    fn probe_point_that_prints_no_value_fails_and_a_largest_step_is_judged_just_past_its_plan() {
        let store = fake_store("silent");
        let err = run(&request(&store, &[("FAKE_SILENT_ARC", "A->Y")]), "test").err().expect("a silent point must fail");
        println!("silent: {}", err.message.lines().nth(1).unwrap_or_default());
        assert!(err.message.contains("printed nothing"), "{err}");

        // A largest step below its plan passes, one just past it fails
        let below = run(&request(&store, &[("FAKE_STEP_SCALE", "0.5")]), "test");
        assert!(below.is_ok(), "{:?}", below.err());
        let err = run(&request(&store, &[("FAKE_STEP_SCALE", "1.0001")]), "test").err().expect("a step past its plan must fail");
        println!("past: {}", err.message.lines().nth(1).unwrap_or_default());
        assert!(err.message.contains("where the plan allows at most"), "{err}");
    }
}

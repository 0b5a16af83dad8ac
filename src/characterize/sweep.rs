// Cell decks

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::characterize::refine::Measured;
use crate::characterize::step::{PointSettings, Settings};
use crate::kit::header::Header;
use crate::kit::{Corner, Library};
use crate::liberty::arcs::{ArcKind, Register};
use crate::liberty::{FlipFlop, Sense, function};
use crate::spice::deck::{self, Values, number};
use crate::spice::measure;
use crate::spice::runner::Runner;
use crate::{Error, Result};

/// Doublings of the edge window for a point whose output has not settled
pub const LATE_RETRIES: usize = 3;

/// Share of the supply within which the output counts as settled for the capacitance point
pub const SETTLED_SHARE: f64 = 0.01;

/// ngspice echoes six significant digits, so a value it holds may differ from the plan by this share
const HELD_SHARE: f64 = 1e-5;

/// Pull resistor of a disable arc, to the rail opposite the level that the output is driven to
pub const PULL_OHMS: f64 = 50e3;

/// Share of the supply that a disabled output moves from its driven level by its delay's end, and
/// the shares that bound its transition
pub const DISABLE_MARK_SHARE: f64 = 0.10;
pub const DISABLE_SLEW_SHARES: [f64; 2] = [0.02, 0.08];

/// The enable edge starts this long after the run's start, and the switch that holds the output at
/// the other rail opens over the picosecond that follows the run's start
pub const ENABLE_LEAD_S: f64 = 10e-12;
pub const RELEASE_S: f64 = 1e-12;

/// On resistance of the fixture switch and the resistance of an open switch or an unused pull
pub const SWITCH_OHMS: f64 = 1.0;
pub const OPEN_OHMS: f64 = 1e12;

/// Largest current through the output's source at the end of an output capacitance point, which
/// tells that the output's driver was off
pub const DRIVER_OFF_AMPS: f64 = 1e-6;

/// Index of the ramp of every edge that sets a flip-flop's state, the shortest of the kits' grids
pub const PREPARE_SLEW: f64 = 0.01;

/// Output times, each the point's window less its ramp, that a loaded output is given to settle
pub const SETTLE_OUTPUT_TIMES: f64 = 3.0;

/// Leads between a flip-flop's edges, in leads of the point: from the clear's release to the first
/// clock edge, and from the last preparing edge to the measured edge
pub const RELEASE_LEADS: f64 = 0.5;
pub const SETTLE_LEADS: f64 = 1.0;

/// Kelvin at 0 C, to compare the corner with the temperature that ngspice prints
const KELVIN_AT_ZERO_C: f64 = 273.15;

/// An output's Liberty function, and the three_state expression under which it floats
#[derive(Clone, Debug, PartialEq)]
pub struct OutputFunction {
    pub output: String,
    pub function: String,
    pub three_state: Option<String>,
}

/// A cell ready to simulate at one corner.
pub struct CellSetup {
    pub library: Library,
    pub corner: Corner,
    pub header: Header,
    pub cell: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Outputs with a three_state expression, which get the hold switch and pull resistor
    pub three_state: Vec<String>,
    /// Each output's function, and the ff group that a flip-flop's functions name
    pub functions: Vec<OutputFunction>,
    pub flip_flop: Option<FlipFlop>,
    pub netlist: PathBuf,
    pub models: PathBuf,
    pub transistors: usize,
}

impl CellSetup {
    pub fn derate(&self) -> f64 {
        self.header.slew_derate_from_library
    }

    /// Full-swing input ramp for an index value, in seconds.
    pub fn ramp_seconds(&self, slew_index: f64) -> Result<f64> {
        let header = &self.header;
        let rise_span = header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise;
        let fall_span = header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall;
        if (rise_span - fall_span).abs() > 1e-9 || rise_span <= 0.0 {
            return Err(Error::new(format!(
                "{}: rise and fall slew thresholds must span the same positive share (rise {rise_span} %, fall {fall_span} %)",
                self.cell
            )));
        }
        Ok(slew_index * header.time_scale_s() * self.derate() / (rise_span / 100.0))
    }

    /// The level of an output with the inputs at the given levels, from its function, or None where
    /// the output floats or holds a state that neither its clear nor its preset sets.
    pub fn output_level(&self, output: &str, input_high: &dyn Fn(&str) -> bool) -> Result<Option<bool>> {
        let fail = |message: String| Error::new(format!("{}: output {output}: {message}", self.cell));
        let entry = self
            .functions
            .iter()
            .find(|entry| entry.output == output)
            .ok_or_else(|| fail("no function".to_string()))?;
        let input_expr = |text: &str| -> Result<function::Expr> {
            let expr = function::parse(text).map_err(|err| fail(format!("\"{text}\": {}", err.message)))?;
            match expr.variables().iter().find(|name| !self.inputs.contains(name)) {
                Some(name) => Err(fail(format!("\"{text}\" names {name}, which is not an input of the cell"))),
                None => Ok(expr),
            }
        };

        // Float under the three_state expression
        if let Some(text) = &entry.three_state {
            if input_expr(text)?.eval(input_high) {
                return Ok(None);
            }
        }

        // Set the flip-flop's state from its clear and preset
        let state = match &self.flip_flop {
            Some(flip_flop) => {
                let active = |text: &Option<String>| -> Result<bool> {
                    Ok(match text {
                        Some(text) => input_expr(text)?.eval(input_high),
                        None => false,
                    })
                };
                match (active(&flip_flop.clear)?, active(&flip_flop.preset)?) {
                    (true, false) => Some(false),
                    (false, true) => Some(true),
                    _ => None,
                }
            }
            None => None,
        };

        // Evaluate the function over the inputs and the state
        let expr = function::parse(&entry.function).map_err(|err| fail(format!("\"{}\": {}", entry.function, err.message)))?;
        let mut known: Vec<(String, bool)> = Vec::new();
        for name in expr.variables() {
            let level = if self.inputs.contains(&name) {
                Some(input_high(&name))
            } else {
                match &self.flip_flop {
                    Some(flip_flop) if name == flip_flop.state => state,
                    Some(flip_flop) if name == flip_flop.state_inverted => state.map(|high| !high),
                    _ => return Err(fail(format!("\"{}\" names {name}, which is neither an input nor a state of the cell", entry.function))),
                }
            };
            match level {
                Some(high) => known.push((name, high)),
                None => return Ok(None),
            }
        }
        let lookup = |name: &str| known.iter().any(|(known, high)| known == name && *high);
        Ok(Some(expr.eval(&lookup)))
    }

    fn port_nodes(&self) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                name if self.inputs.iter().any(|input| input == name) => input_node(name),
                name if self.outputs.iter().any(|output| output == name) => output_node(name),
                name => return Err(Error::new(format!("{}: port {name} has no connection in the table deck", self.cell))),
            };
            nodes.push(node);
        }
        Ok(nodes.join(" "))
    }
}

/// One point: index ramp and load in library units, and the time from the ramp's start to the
/// stop of each edge's transient, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointPlan {
    pub slew: f64,
    pub load: f64,
    pub window: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PointKind {
    Table,
    Capacitance,
    /// Capacitance of a three-state output with its driver off, driven by the fixture's source
    OutputCapacitance,
}

impl PointKind {
    pub fn name(self) -> &'static str {
        match self {
            PointKind::Table => "table",
            PointKind::Capacitance => "capacitance",
            PointKind::OutputCapacitance => "output_capacitance",
        }
    }
}

/// One point of a cell deck: one side state of one pin pair at one ramp and load, and the maximum
/// step of its first and second transient. A combinational point ramps its input up in the first
/// transient and down in the second. An enable or disable point moves its input the same way in both,
/// with the output rising in the first and falling in the second, and `edge_sides` holds the inputs
/// that differ between the two. `sense` is that of the state, so an enable or disable input ramps up
/// when it is positive.
#[derive(Clone, Debug)]
pub struct DeckPoint {
    pub pair: usize,
    pub state: usize,
    pub input: String,
    pub output: String,
    pub sides: Vec<(String, bool)>,
    pub sense: Sense,
    pub kind: PointKind,
    pub plan: PointPlan,
    pub maxstep: [f64; 2],
    pub rerun: bool,
    pub arc: ArcKind,
    pub edge_sides: [Vec<(String, bool)>; 2],
    /// The level that the output is driven to once enabled, for the enable pin's capacitance
    pub driven_high: Option<bool>,
    /// A flip-flop's clock, data and clear, whose own edges set the state before the measured edge
    pub register: Option<Register>,
    /// Seconds between a flip-flop's preparing edges: the longest ramp of the kit's grid of the pin pair
    pub lead: f64,
    /// Settings of this point alone, for the probe; none where the point runs at the deck's own
    pub variant: Option<Variant>,
}

/// A point's own time step, ramp start and reltol, which the probe sets one at a time. The deck sets
/// the reltol before the point's transients, prints the options that ngspice then holds, and sets
/// its own reltol back. Such a point is never run again with a longer window or another step, so
/// that it runs exactly as planned or fails.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Variant {
    pub step: f64,
    /// The input ramp starts this many of the point's own time steps in
    pub start_steps: f64,
    pub reltol: f64,
}

/// One transient of a flip-flop point: every input's waveform as time and volt pairs, the measured
/// edge, the edge that returns the pin for a capacitance point, and the stop time.
#[derive(Clone, Debug, PartialEq)]
pub struct Sequence {
    pub waves: Vec<(String, Vec<(f64, f64)>)>,
    pub measured: [f64; 2],
    pub back: Option<[f64; 2]>,
    pub stop: f64,
    pub output_rises: bool,
}

/// A waveform that starts at a level and moves by straight ramps
#[derive(Clone)]
struct Wave {
    points: Vec<(f64, f64)>,
}

impl Wave {
    fn at(level: f64, time: f64) -> Wave {
        Wave { points: vec![(0.0, level), (time, level)] }
    }

    fn level(&self) -> f64 {
        self.points.last().expect("wave").1
    }

    /// Ramp to a level from a time, unless the wave is there already
    fn to(&mut self, time: f64, ramp: f64, level: f64) -> bool {
        if self.level() == level {
            return false;
        }
        let (last, from) = *self.points.last().expect("wave");
        if time > last {
            self.points.push((time, from));
        }
        self.points.push((time + ramp, level));
        true
    }
}

impl DeckPoint {
    /// The deck's settings with the point's own variant, if it has one
    pub fn settings(&self, deck: &Settings) -> Settings {
        match self.variant {
            Some(variant) => Settings { step: variant.step, start_steps: variant.start_steps, reltol: variant.reltol, ..deck.clone() },
            None => deck.clone(),
        }
    }

    /// Transients of the point: a clear point and every flip-flop capacitance point run one
    pub fn transients(&self) -> usize {
        match (self.kind, self.arc) {
            (PointKind::Table, ArcKind::Clear) => 1,
            (PointKind::Capacitance, ArcKind::RisingEdge | ArcKind::Clear) => 1,
            _ => 2,
        }
    }

    fn sequential(&self) -> bool {
        matches!(self.arc, ArcKind::RisingEdge | ArcKind::Clear)
    }

    fn level_of(&self, levels: &[(String, bool)], pin: &str) -> Result<bool> {
        levels
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, high)| *high)
            .ok_or_else(|| Error::new(format!("{}: input {pin} has no level in the side state", self.describe())))
    }

    fn arc_name(&self) -> String {
        format!("{}->{}", self.input, self.output)
    }

    fn state_text(&self) -> String {
        let mut parts: Vec<String> = self.sides.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
        if self.edge_sides.iter().any(|levels| !levels.is_empty()) {
            let edge = |levels: &[(String, bool)]| levels.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(",");
            parts.push(format!("{}/{}", edge(&self.edge_sides[0]), edge(&self.edge_sides[1])));
        }
        if parts.is_empty() {
            return "-".to_string();
        }
        parts.join(" ")
    }

    fn input_rises(&self) -> Result<bool> {
        match self.sense {
            Sense::Positive => Ok(true),
            Sense::Negative => Ok(false),
            Sense::NonUnate => Err(Error::new(format!("{} {}: a side state must have one sense", self.arc_name(), self.state_text()))),
        }
    }

    /// Whether the output rises in the first transient
    fn rising_output_first(&self) -> Result<bool> {
        let rises = self.input_rises()?;
        Ok(match self.arc {
            ArcKind::Combinational => rises,
            ArcKind::Enable | ArcKind::Disable | ArcKind::RisingEdge => true,
            ArcKind::Clear => false,
        })
    }

    /// Whether the first transient's input edge turns the output's driver on, for the enable pin
    fn enables_first(&self) -> Result<bool> {
        self.input_rises()
    }

    /// Time from the run's start to the input edge of each transient
    fn lead(&self) -> Result<[f64; 2]> {
        Ok(match (self.kind, self.arc) {
            (PointKind::Table, ArcKind::Enable) => [ENABLE_LEAD_S; 2],
            (PointKind::Capacitance, ArcKind::Enable) => {
                if self.enables_first()? {
                    [ENABLE_LEAD_S, 0.0]
                } else {
                    [0.0, ENABLE_LEAD_S]
                }
            }
            _ => [0.0; 2],
        })
    }

    /// Time from the run's start to the stop of both transients
    fn span(&self) -> Result<f64> {
        let lead = self.lead()?;
        Ok(lead[0].max(lead[1]) + self.plan.window)
    }

    fn template(&self) -> &'static str {
        match (self.kind, self.arc) {
            (PointKind::Table, ArcKind::Combinational) => "table_point.sp",
            (PointKind::Table, ArcKind::Enable) => "enable_point.sp",
            (PointKind::Table, ArcKind::Disable) => "disable_point.sp",
            (PointKind::Table, ArcKind::RisingEdge | ArcKind::Clear) => "sequential_point.sp",
            (PointKind::Capacitance, ArcKind::Enable) => "enable_capacitance_point.sp",
            (PointKind::Capacitance, ArcKind::RisingEdge | ArcKind::Clear) => "sequential_capacitance_point.sp",
            (PointKind::Capacitance, _) => "capacitance_point.sp",
            (PointKind::OutputCapacitance, _) => "output_capacitance_point.sp",
        }
    }

    fn describe(&self) -> String {
        let what = match (self.kind, self.arc) {
            (PointKind::Table, ArcKind::Combinational) => String::new(),
            (PointKind::Table, kind) => format!(" {}", kind.timing_type()),
            (PointKind::Capacitance, _) => format!(" {} capacitance", self.input),
            (PointKind::OutputCapacitance, _) => format!(" {} capacitance", self.output),
        };
        format!("{}{what} {} at ramp {} and load {}", self.arc_name(), self.state_text(), self.plan.slew, self.plan.load)
    }
}

/// What one point gave, with the settings of its last run.
#[derive(Clone, Debug)]
pub struct PointResult {
    pub measured: Option<Measured>,
    pub capacitance: Option<(f64, f64)>,
    pub settings: PointSettings,
    pub late_retries: usize,
    /// Its transient seconds and its share of each deck's model load
    pub seconds: f64,
    pub transient_seconds: f64,
}

pub struct CellResult {
    pub points: Vec<Result<PointResult>>,
    pub seconds: f64,
    /// Deck seconds outside the transients: model loads, parsing and set-up
    pub overhead_seconds: f64,
    pub peak_kb: u64,
    pub decks: usize,
    pub late_retries: usize,
    pub reruns: usize,
}

/// Every point of one cell for one round, in one deck, so that the models load once.
pub struct CellJob<'a> {
    pub setup: &'a CellSetup,
    pub label: String,
    pub points: Vec<DeckPoint>,
}

enum Verdict {
    Done(PointResult, [f64; 2]),
    /// Run again with twice the window, and fail with this reason after the last retry
    Late(String),
}

/// What ngspice ran each transient of a point with: the largest step between time points and the
/// count of time points, first transient first.
#[derive(Clone, Copy, Debug)]
struct Held {
    largest_step: [f64; 2],
    time_points: [usize; 2],
}

/// The state of one three-state output's fixture in one transient: the switch's control before and
/// after its change, the Z source's level before and after its ramp or step, both with their times,
/// and the pull resistor with its rail.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Fixture {
    control: [f64; 2],
    control_times: [f64; 2],
    source: [f64; 2],
    source_times: [f64; 2],
    pull_ohms: f64,
    pull_level: f64,
}

impl Fixture {
    fn idle(start: f64) -> Fixture {
        Fixture {
            control: [0.0; 2],
            control_times: [start, start + RELEASE_S],
            source: [0.0; 2],
            source_times: [start, start + RELEASE_S],
            pull_ohms: OPEN_OHMS,
            pull_level: 0.0,
        }
    }

    /// Alter lines, read-back lines, echo fields and the values that the read-back must give
    fn lines(&self, output: &str, edge: &str) -> (Vec<String>, Vec<String>, String, Vec<(String, f64, f64)>) {
        let pin = output.to_lowercase();
        let (control, source, pull, pull_source) = fixture_names(output);
        let alters = vec![
            format!(
                "alter @{control}[pwl] = [ 0 {c0} {t0} {c0} {t1} {c1} ]",
                c0 = number(self.control[0]),
                c1 = number(self.control[1]),
                t0 = number(self.control_times[0]),
                t1 = number(self.control_times[1])
            ),
            format!(
                "alter @{source}[pwl] = [ 0 {s0} {t0} {s0} {t1} {s1} ]",
                s0 = number(self.source[0]),
                s1 = number(self.source[1]),
                t0 = number(self.source_times[0]),
                t1 = number(self.source_times[1])
            ),
            format!("alter @{pull}[resistance] = {}", number(self.pull_ohms)),
            format!("alter @{pull_source}[pwl] = [ 0 {level} 1 {level} ]", level = number(self.pull_level)),
        ];
        let key = |name: &str| format!("{name}_{pin}_{edge}");
        let reads = vec![
            format!(
                "let held_fixture = @{control}[pwl]\nlet {} = held_fixture[1]\nlet {} = held_fixture[2]\nlet {} = held_fixture[5]",
                key("hold"),
                key("release"),
                key("hold_end")
            ),
            format!(
                "let held_fixture = @{source}[pwl]\nlet {} = held_fixture[1]\nlet {} = held_fixture[2]\nlet {} = held_fixture[5]",
                key("source"),
                key("source_from"),
                key("source_end")
            ),
            format!("let {} = @{pull}[resistance]", key("pull")),
            format!("let held_fixture = @{pull_source}[pwl]\nlet {} = held_fixture[1]", key("pull_level")),
        ];
        let keys = ["hold", "release", "hold_end", "source", "source_from", "source_end", "pull", "pull_level"];
        let echo: String = keys.iter().map(|name| format!(" {k}=$&{k}", k = key(name))).collect();
        let expected = vec![
            (key("hold"), self.control[0], 1.0),
            (key("release"), self.control_times[0], self.control_times[0]),
            (key("hold_end"), self.control[1], 1.0),
            (key("source"), self.source[0], 1.0),
            (key("source_from"), self.source_times[0], self.source_times[0]),
            (key("source_end"), self.source[1], 1.0),
            (key("pull"), self.pull_ohms, self.pull_ohms),
            (key("pull_level"), self.pull_level, 1.0),
        ];
        (alters, reads, echo, expected)
    }
}

/// Placeholders of the first and the second transient of the three-state templates
const TRANSIENT_KEYS: [[&str; 5]; 2] = [
    ["alter_first", "read_first", "echo_first", "start_first", "ramp_end_first"],
    ["alter_second", "read_second", "echo_second", "start_second", "ramp_end_second"],
];

/// Control, Z source, pull resistor and pull source of an output's fixture
fn fixture_names(output: &str) -> (String, String, String, String) {
    let pin = output.to_lowercase();
    (format!("vhold_{pin}"), format!("vzsrc_{pin}"), format!("rpull_{pin}"), format!("vpull_{pin}"))
}

/// Side levels of one transient: alter lines, read-back lines, echo fields and expected values.
/// The combinational templates read each side once, under its plain key.
struct Sides {
    alters: Vec<String>,
    reads: Vec<String>,
    echo: String,
    expected: Vec<(String, f64, f64)>,
}

impl CellJob<'_> {
    fn deck_text(&self, decks: &Path, settings: &Settings, points: &[(usize, DeckPoint)]) -> Result<String> {
        let mut templates: BTreeMap<&str, String> = BTreeMap::new();
        let mut blocks = String::new();
        for (index, point) in points {
            if !templates.contains_key(point.template()) {
                templates.insert(point.template(), deck::load_template(decks, point.template())?);
            }
            let template = &templates[point.template()];
            let own = point.settings(settings);
            if let Some(variant) = point.variant {
                blocks.push_str(&format!("option reltol={:e}\n", variant.reltol));
            }
            if point.sequential() {
                for values in self.sequential_values(&own, *index, point)? {
                    blocks.push_str(&deck::fill(template, &values)?);
                    blocks.push('\n');
                }
            } else {
                let values = match (point.kind, point.arc) {
                    (PointKind::Table, ArcKind::Combinational) => self.point_values(&own, *index, point)?,
                    (PointKind::Capacitance, ArcKind::Combinational) => {
                        let mut values = self.shared_values(&own, *index, point)?;
                        values.insert("sense", point.sense.liberty_name().to_string());
                        values
                    }
                    _ => self.three_state_values(&own, *index, point)?,
                };
                blocks.push_str(&deck::fill(template, &values)?);
                blocks.push('\n');
            }

            // Print the options that the point ran with, and restore the deck's reltol
            if point.variant.is_some() {
                blocks.push_str(&format!("echo \"pinor-options point={index}\"\noption\noption reltol={:e}\n\n", settings.reltol));
            }
        }
        let charges = points.iter().any(|(_, point)| point.kind != PointKind::Table);
        self.cell_deck(decks, settings, blocks, charges)
    }

    /// The cell's deck around the given control lines, saving the source currents for capacitance.
    fn cell_deck(&self, decks: &Path, settings: &Settings, blocks: String, capacitance: bool) -> Result<String> {
        let setup = self.setup;
        let vdd = setup.corner.vdd;
        let table = deck::load_template(decks, "table.sp")?;

        let sources: Vec<String> = setup
            .inputs
            .iter()
            .map(|pin| format!("{} {} 0 pwl(0 0 1e-12 0 2e-12 0)", input_source(pin), input_node(pin)))
            .collect();
        let loads: Vec<String> = setup.outputs.iter().map(|pin| format!("{} {} 0 1e-15", load_source(pin), output_node(pin))).collect();
        let mut saved: Vec<String> = setup.inputs.iter().map(|pin| format!("v({})", input_node(pin))).collect();
        saved.extend(setup.outputs.iter().map(|pin| format!("v({})", output_node(pin))));
        if capacitance {
            saved.extend(setup.inputs.iter().map(|pin| format!("i({})", input_source(pin))));
            saved.extend(setup.three_state.iter().map(|pin| format!("i({})", fixture_names(pin).1)));
        }

        // Add each three-state output's switch and pull
        let mut fixtures = Vec::new();
        if !setup.three_state.is_empty() {
            let template = deck::load_template(decks, "three_state_fixture.sp")?;
            for pin in &setup.three_state {
                let (control, source, pull, pull_source) = fixture_names(pin);
                let lower = pin.to_lowercase();
                let mut values = Values::new();
                values.insert("output", pin.clone());
                values.insert("output_node", output_node(pin));
                values.insert("source", source);
                values.insert("source_node", format!("zsrc_{lower}"));
                values.insert("control", control);
                values.insert("control_node", format!("hold_{lower}"));
                values.insert("switch", format!("shold_{lower}"));
                values.insert("pull_source", pull_source);
                values.insert("pull_node", format!("pull_{lower}"));
                values.insert("pull", pull);
                values.insert("pull_off", number(OPEN_OHMS));
                values.insert("switch_ohms", number(SWITCH_OHMS));
                fixtures.push(deck::fill(&template, &values)?);
            }
        }

        let mut values = Values::new();
        values.insert("cell", setup.cell.clone());
        values.insert("round", self.label.clone());
        values.insert("models", setup.models.display().to_string());
        values.insert("section", setup.corner.section.clone());
        values.insert("netlist", setup.netlist.display().to_string());
        values.insert("temp", number(setup.corner.temp));
        values.insert("reltol", format!("{:e}", settings.reltol));
        values.insert("vdd", number(vdd));
        values.insert("sources", sources.join("\n"));
        values.insert("ports", setup.port_nodes()?);
        values.insert("loads", loads.join("\n"));
        values.insert("fixture", fixtures.concat().trim_end().to_string());
        values.insert("saved", saved.join(" "));
        values.insert("points", blocks);
        deck::fill(&table, &values)
    }

    /// Levels of the inputs that a point does not drive, in the cell's input order. Every one must
    /// have a level.
    fn held_inputs(&self, point: &DeckPoint, edge: usize) -> Result<Vec<(String, bool)>> {
        let setup = self.setup;
        let mut held = Vec::new();
        for pin in setup.inputs.iter().filter(|pin| point.kind == PointKind::OutputCapacitance || **pin != point.input) {
            let high = point.sides
                .iter()
                .chain(&point.edge_sides[edge])
                .find(|(side, _)| side == pin)
                .map(|(_, high)| *high)
                .ok_or_else(|| Error::new(format!("{}: {}: input {pin} has no level in the side state", setup.cell, point.describe())))?;
            held.push((pin.clone(), high));
        }
        Ok(held)
    }

    /// Side alter, read-back and echo lines of one transient. With `suffix` the keys carry the
    /// transient's name, otherwise they are the combinational templates' plain keys.
    fn side_lines(&self, settings: &Settings, point: &DeckPoint, edge: usize, suffix: Option<&str>) -> Result<Sides> {
        let vdd = self.setup.corner.vdd;
        let start = settings.start();
        let ramp = self.setup.ramp_seconds(point.plan.slew)?;
        let mut sides = Sides { alters: Vec::new(), reads: Vec::new(), echo: String::new(), expected: Vec::new() };
        for (pin, high) in self.held_inputs(point, edge)? {
            let level = if high { vdd } else { 0.0 };
            let text = number(level);
            let source = input_source(&pin);
            let node = match suffix {
                Some(edge) => format!("{}_{edge}", side_key(&pin)),
                None => side_key(&pin),
            };
            let end = match suffix {
                Some(edge) => format!("{}_end_{edge}", side_key(&pin)),
                None => format!("{node}_end"),
            };
            sides.alters.push(format!("alter @{source}[pwl] = [ 0 {text} {} {text} {} {text} ]", number(start), number(start + ramp)));
            sides.reads.push(format!("let held_side = @{source}[pwl]\nlet {node} = held_side[1]\nlet {end} = held_side[5]"));
            sides.echo.push_str(&format!(" {node}=$&{node} {end}=$&{end}"));
            sides.expected.push((node, level, vdd));
            sides.expected.push((end, level, vdd));
        }
        Ok(sides)
    }

    /// Each three-state output's fixture in each transient of a point
    fn fixtures(&self, settings: &Settings, point: &DeckPoint) -> Result<Vec<(String, [Fixture; 2])>> {
        let vdd = self.setup.corner.vdd;
        let start = settings.start();
        let ramp = self.setup.ramp_seconds(point.plan.slew)?;
        let idle = Fixture::idle(start);
        let held_at = |level: f64| Fixture {
            control: [1.0, 0.0],
            source: [level, level],
            ..idle
        };
        let mut all = Vec::new();
        for pin in &self.setup.three_state {
            let fixtures = if *pin != point.output {
                [idle; 2]
            } else {
                match (point.kind, point.arc) {
                    (PointKind::Table, ArcKind::Enable) => [held_at(0.0), held_at(vdd)],
                    (PointKind::Table, ArcKind::Disable) => [
                        Fixture { pull_ohms: PULL_OHMS, pull_level: vdd, ..idle },
                        Fixture { pull_ohms: PULL_OHMS, pull_level: 0.0, ..idle },
                    ],
                    (PointKind::Capacitance, ArcKind::Enable) => {
                        let driven = point.driven_high.ok_or_else(|| Error::new(format!("{}: no driven level", point.describe())))?;
                        let held = held_at(if driven { 0.0 } else { vdd });
                        if point.enables_first()? { [held, idle] } else { [idle, held] }
                    }
                    (PointKind::OutputCapacitance, _) => {
                        let driving = |from: f64, to: f64| Fixture {
                            control: [1.0, 1.0],
                            source: [from, to],
                            source_times: [start, start + ramp],
                            ..idle
                        };
                        [driving(0.0, vdd), driving(vdd, 0.0)]
                    }
                    _ => [idle; 2],
                }
            };
            all.push((pin.clone(), fixtures));
        }
        Ok(all)
    }

    /// The transients of a flip-flop point. The clear is active from the DC operating point, so the
    /// state starts cleared, and is released over the first preparing ramp. A point whose output
    /// must start high loads the data (high) with a clock edge one lead later, and its output is
    /// given the settling time before the clock falls and the data and clock take the point's levels.
    /// Every input then rests a lead before the measured edge. A capacitance point's pin returns
    /// once its output has settled after the measured edge.
    pub fn sequences(&self, settings: &Settings, point: &DeckPoint) -> Result<Vec<Sequence>> {
        let setup = self.setup;
        let vdd = setup.corner.vdd;
        let register = point.register.as_ref().ok_or_else(|| Error::new(format!("{}: {} has no flip-flop", setup.cell, point.describe())))?;
        let start = settings.start();
        let prepare = setup.ramp_seconds(PREPARE_SLEW)?;
        let ramp = setup.ramp_seconds(point.plan.slew)?;
        let output_time = point.plan.window - ramp;
        if !(output_time > 0.0 && point.lead > 0.0) {
            return Err(Error::new(format!("{}: {}: the window must outlast the ramp, and the lead be positive", setup.cell, point.describe())));
        }
        let settle = SETTLE_OUTPUT_TIMES * output_time;
        let level = |high: bool| if high { vdd } else { 0.0 };
        let released = level(register.released());
        let active = level(register.clear_high);
        let first_edge = start + prepare + RELEASE_LEADS * point.lead;

        // Clear from DC and release
        let mut clear = Wave::at(active, start);
        clear.to(start, prepare, released);

        // Set the state, then each case's measured edge
        let mut sequences = Vec::new();
        let mut finish = |clear: Wave, clock: Wave, data: Wave, measured: f64, back: Option<f64>, output_rises: bool| {
            let waves = vec![(register.clock.clone(), clock.points), (register.data.clone(), data.points), (register.clear.clone(), clear.points)];
            let ordered = setup.inputs.iter().map(|pin| waves.iter().find(|(name, _)| name == pin).cloned().ok_or_else(|| Error::new(format!("{}: input {pin} is no pin of the flip-flop", setup.cell)))).collect::<Result<Vec<_>>>()?;
            let back = back.map(|time| [time, time + ramp]);
            let last = back.map_or(measured + ramp, |[_, end]| end);
            let stop = match back {
                Some(_) => last + output_time,
                None => measured + point.plan.window,
            };
            sequences.push(Sequence { waves: ordered, measured: [measured, measured + ramp], back, stop, output_rises });
            Ok::<(), Error>(())
        };
        let load_high = |clock: &mut Wave, data: &mut Wave| -> f64 {
            clock.to(first_edge, prepare, vdd);
            let _ = data;
            first_edge + prepare + settle
        };
        match (point.kind, point.arc) {
            (PointKind::Table, ArcKind::RisingEdge) | (PointKind::Capacitance, ArcKind::RisingEdge) if point.input == register.clock => {
                let edges: Vec<usize> = match point.kind {
                    PointKind::Table => vec![0, 1],
                    _ => vec![if point.level_of(&point.sides, &register.data)? { 0 } else { 1 }],
                };
                for edge in edges {
                    let mut clock = Wave::at(0.0, start);
                    let mut data = Wave::at(vdd, start);
                    let measured = if edge == 0 {
                        first_edge
                    } else {
                        let changed = load_high(&mut clock, &mut data);
                        clock.to(changed, prepare, 0.0);
                        data.to(changed, prepare, 0.0);
                        changed + prepare + SETTLE_LEADS * point.lead
                    };
                    clock.to(measured, ramp, vdd);
                    let back = (point.kind == PointKind::Capacitance).then(|| measured + ramp + settle);
                    if let Some(time) = back {
                        clock.to(time, ramp, 0.0);
                    }
                    finish(clear.clone(), clock, data, measured, back, edge == 0)?;
                }
            }
            (PointKind::Capacitance, ArcKind::RisingEdge) if point.input == register.data => {
                let mut clock = Wave::at(0.0, start);
                let mut data = Wave::at(0.0, start);
                clock.to(first_edge, prepare, level(point.level_of(&point.sides, &register.clock)?));
                let measured = first_edge + prepare + SETTLE_LEADS * point.lead;
                data.to(measured, ramp, vdd);
                let back = measured + ramp + point.lead;
                data.to(back, ramp, 0.0);
                finish(clear.clone(), clock, data, measured, Some(back), false)?;
            }
            (PointKind::Table | PointKind::Capacitance, ArcKind::Clear) if point.input == register.clear => {
                let mut clock = Wave::at(0.0, start);
                let mut data = Wave::at(vdd, start);
                let changed = load_high(&mut clock, &mut data);
                clock.to(changed, prepare, level(point.level_of(&point.sides, &register.clock)?));
                data.to(changed, prepare, level(point.level_of(&point.sides, &register.data)?));
                let measured = changed + prepare + SETTLE_LEADS * point.lead;
                let mut wave = clear.clone();
                wave.to(measured, ramp, active);
                let back = (point.kind == PointKind::Capacitance).then(|| measured + ramp + settle);
                if let Some(time) = back {
                    wave.to(time, ramp, released);
                }
                finish(wave, clock, data, measured, back, false)?;
            }
            _ => return Err(Error::new(format!("{}: {} is no flip-flop point", setup.cell, point.describe()))),
        }
        Ok(sequences)
    }

    /// Alter, read-back and echo lines of a flip-flop transient's waveforms, with the values that the
    /// read-back must give
    fn wave_lines(&self, settings: &Settings, sequence: &Sequence, edge: &str) -> Sides {
        let vdd = self.setup.corner.vdd;
        let mut sides = Sides { alters: Vec::new(), reads: Vec::new(), echo: String::new(), expected: Vec::new() };
        for (pin, points) in &sequence.waves {
            let source = input_source(pin);
            let text: Vec<String> = points.iter().map(|(time, volts)| format!("{} {}", number(*time), number(*volts))).collect();
            sides.alters.push(format!("alter @{source}[pwl] = [ {} ]", text.join(" ")));
            let mut reads = vec![format!("let held_wave = @{source}[pwl]")];
            for (at, (time, volts)) in points.iter().enumerate() {
                for (slot, value, scale) in [(2 * at, *time, settings.start()), (2 * at + 1, *volts, vdd)] {
                    let key = format!("wave_{}_{edge}_{slot}", pin.to_lowercase());
                    reads.push(format!("let {key} = held_wave[{slot}]"));
                    sides.echo.push_str(&format!(" {key}=$&{key}"));
                    sides.expected.push((key, value, scale));
                }
            }
            sides.reads.push(reads.join("\n"));
        }
        sides
    }

    /// Values of the flip-flop templates, one set a transient
    fn sequential_values(&self, settings: &Settings, index: usize, point: &DeckPoint) -> Result<Vec<Values>> {
        let setup = self.setup;
        let header = &setup.header;
        let vdd = setup.corner.vdd;
        let register = point.register.as_ref().ok_or_else(|| Error::new(format!("{}: {} has no flip-flop", setup.cell, point.describe())))?;
        if !setup.inputs.contains(&point.input) || !setup.outputs.contains(&point.output) {
            return Err(Error::new(format!("{}: {} is no pin pair of the cell", setup.cell, point.arc_name())));
        }
        let sequences = self.sequences(settings, point)?;
        let count = sequences.len();
        let mut all = Vec::new();
        for (at, sequence) in sequences.iter().enumerate() {
            let edge = ["first", "second"][at];
            let lines = self.wave_lines(settings, sequence, edge);
            let mut values = Values::new();
            values.insert("index", index.to_string());
            values.insert("arc", point.arc_name());
            values.insert("state", point.state_text());
            values.insert("alters", lines.alters.join("\n"));
            values.insert("reads", lines.reads.join("\n"));
            values.insert("echo", lines.echo);
            values.insert("load_source", load_source(&point.output));
            values.insert("load", number(point.plan.load * header.cap_scale_f()));
            values.insert("step", number(settings.step));
            values.insert("stop", number(sequence.stop));
            values.insert("maxstep", number(point.maxstep[at]));
            values.insert("output_node", output_node(&point.output));
            values.insert("t_end", number(sequence.stop - 0.005 * (sequence.stop - sequence.measured[0])));
            if point.kind == PointKind::Table {
                values.insert("output", point.output.clone());
                values.insert("edge", edge.to_string());
                values.insert("rusage", if at + 1 == count { "rusage trantime" } else { "" }.to_string());
                let input_rises = point.input == register.clock || register.clear_high;
                let (input_edge, v_in) = if input_rises {
                    ("rise", header.input_threshold_pct_rise)
                } else {
                    ("fall", header.input_threshold_pct_fall)
                };
                let output_edge = if sequence.output_rises { "rise" } else { "fall" };
                let (from, to) = slew_from_to(header, vdd, output_edge);
                values.insert("input_node", input_node(&point.input));
                values.insert("input_edge", input_edge.to_string());
                values.insert("v_in", number(v_in * vdd / 100.0));
                values.insert("output_edge", output_edge.to_string());
                values.insert("v_out", number(output_threshold(header, vdd, output_edge)));
                values.insert("v_slew_from", number(from));
                values.insert("v_slew_to", number(to));
                values.insert("t_measured", number(sequence.measured[0]));
            } else {
                let back = sequence.back.ok_or_else(|| Error::new(format!("{}: {} has no return edge", setup.cell, point.describe())))?;
                values.insert("input", point.input.clone());
                values.insert("input_source", input_source(&point.input));
                values.insert("measured_start", number(sequence.measured[0]));
                values.insert("measured_end", number(sequence.measured[1]));
                values.insert("back_start", number(back[0]));
                values.insert("back_end", number(back[1]));
            }
            all.push(values);
        }
        Ok(all)
    }

    /// Values that the table and capacitance templates both take.
    fn shared_values(&self, settings: &Settings, index: usize, point: &DeckPoint) -> Result<Values> {
        let setup = self.setup;
        let vdd = setup.corner.vdd;
        let start = settings.start();
        let ramp = setup.ramp_seconds(point.plan.slew)?;
        if !setup.inputs.contains(&point.input) || !setup.outputs.contains(&point.output) {
            return Err(Error::new(format!("{}: {} is no pin pair of the cell", setup.cell, point.arc_name())));
        }

        // Hold every other input at its side level, and open every fixture
        let mut sides = self.side_lines(settings, point, 0, None)?;
        for (pin, fixtures) in self.fixtures(settings, point)? {
            let (alters, reads, echo, _) = fixtures[0].lines(&pin, "first");
            sides.alters.extend(alters);
            sides.reads.extend(reads);
            sides.echo.push_str(&echo);
        }
        let stop = start + point.plan.window;

        let mut values = Values::new();
        values.insert("index", index.to_string());
        values.insert("input", point.input.clone());
        values.insert("arc", point.arc_name());
        values.insert("state", point.state_text());
        values.insert("alter_sides", sides.alters.join("\n"));
        values.insert("read_sides", sides.reads.join("\n"));
        values.insert("echo_sides", sides.echo);
        values.insert("load_source", load_source(&point.output));
        values.insert("load", number(point.plan.load * setup.header.cap_scale_f()));
        values.insert("input_source", input_source(&point.input));
        values.insert("output_node", output_node(&point.output));
        values.insert("start", number(start));
        values.insert("ramp_end", number(start + ramp));
        values.insert("vdd", number(vdd));
        values.insert("step", number(settings.step));
        values.insert("stop", number(stop));
        values.insert("maxstep_first", number(point.maxstep[0]));
        values.insert("maxstep_second", number(point.maxstep[1]));
        values.insert("t_end", number(end_time(start, point.plan.window)));
        Ok(values)
    }

    fn point_values(&self, settings: &Settings, index: usize, point: &DeckPoint) -> Result<Values> {
        let header = &self.setup.header;
        let vdd = self.setup.corner.vdd;
        let rise_first = point.rising_output_first()?;
        let (edge_out_first, edge_out_second) = if rise_first { ("rise", "fall") } else { ("fall", "rise") };
        let (from_first, to_first) = slew_from_to(header, vdd, edge_out_first);
        let (from_second, to_second) = slew_from_to(header, vdd, edge_out_second);

        let mut values = self.shared_values(settings, index, point)?;
        values.remove("input");
        values.insert("input_node", input_node(&point.input));
        values.insert("v_in_first", number(header.input_threshold_pct_rise * vdd / 100.0));
        values.insert("v_in_second", number(header.input_threshold_pct_fall * vdd / 100.0));
        values.insert("v_out_first", number(output_threshold(header, vdd, edge_out_first)));
        values.insert("v_out_second", number(output_threshold(header, vdd, edge_out_second)));
        values.insert("edge_out_first", edge_out_first.to_string());
        values.insert("edge_out_second", edge_out_second.to_string());
        values.insert("v_slew_from_first", number(from_first));
        values.insert("v_slew_to_first", number(to_first));
        values.insert("v_slew_from_second", number(from_second));
        values.insert("v_slew_to_second", number(to_second));
        Ok(values)
    }

    /// Values of the enable, disable, enable capacitance and output capacitance templates, whose
    /// transients each set and read back their own side levels and fixture.
    fn three_state_values(&self, settings: &Settings, index: usize, point: &DeckPoint) -> Result<Values> {
        let setup = self.setup;
        let header = &setup.header;
        let vdd = setup.corner.vdd;
        let start = settings.start();
        let ramp = setup.ramp_seconds(point.plan.slew)?;
        let lead = point.lead()?;
        let driven = point.kind != PointKind::OutputCapacitance;
        if (driven && !setup.inputs.contains(&point.input)) || !setup.three_state.contains(&point.output) {
            return Err(Error::new(format!("{}: {} is no three-state pin pair of the cell", setup.cell, point.arc_name())));
        }

        let mut values = Values::new();
        let fixtures = self.fixtures(settings, point)?;
        for (edge, name) in ["first", "second"].iter().enumerate() {
            let mut sides = self.side_lines(settings, point, edge, Some(name))?;
            for (pin, fixture) in &fixtures {
                let (alters, reads, echo, _) = fixture[edge].lines(pin, name);
                sides.alters.extend(alters);
                sides.reads.extend(reads);
                sides.echo.push_str(&echo);
            }
            let [alter, read, echo, start_key, end_key] = TRANSIENT_KEYS[edge];
            values.insert(alter, sides.alters.join("\n"));
            values.insert(read, sides.reads.join("\n"));
            values.insert(echo, sides.echo);
            values.insert(start_key, number(start + lead[edge]));
            values.insert(end_key, number(start + lead[edge] + ramp));
        }

        let span = point.span()?;
        values.insert("index", index.to_string());
        values.insert("arc", point.arc_name());
        values.insert("state", point.state_text());
        values.insert("load_source", load_source(&point.output));
        values.insert("load", number(point.plan.load * header.cap_scale_f()));
        if point.kind != PointKind::OutputCapacitance {
            values.insert("output_node", output_node(&point.output));
        }
        values.insert("step", number(settings.step));
        values.insert("stop", number(start + span));
        values.insert("maxstep_first", number(point.maxstep[0]));
        values.insert("maxstep_second", number(point.maxstep[1]));
        values.insert("t_end", number(end_time(start, span)));

        match (point.kind, point.arc) {
            (PointKind::Table, arc) => {
                let rises = point.input_rises()?;
                let (v_from, v_to) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
                values.insert("input_source", input_source(&point.input));
                values.insert("input_node", input_node(&point.input));
                values.insert("input_edge", if rises { "rise" } else { "fall" }.to_string());
                values.insert("v_from", number(v_from));
                values.insert("v_to", number(v_to));
                let v_in = if rises { header.input_threshold_pct_rise } else { header.input_threshold_pct_fall } * vdd / 100.0;
                values.insert("v_in", number(v_in));
                if arc == ArcKind::Enable {
                    let (low, high) = slew_from_to(header, vdd, "rise");
                    values.insert("v_slew_low", number(low));
                    values.insert("v_slew_high", number(high));
                    values.insert("v_out_rise", number(output_threshold(header, vdd, "rise")));
                    values.insert("v_out_fall", number(output_threshold(header, vdd, "fall")));
                } else {
                    values.insert("v_mark", number(DISABLE_MARK_SHARE * vdd));
                    values.insert("v_near", number(DISABLE_SLEW_SHARES[0] * vdd));
                    values.insert("v_far", number(DISABLE_SLEW_SHARES[1] * vdd));
                }
            }
            (PointKind::Capacitance, _) => {
                values.insert("input", point.input.clone());
                values.insert("input_source", input_source(&point.input));
                values.insert("vdd", number(vdd));
            }
            (PointKind::OutputCapacitance, _) => {
                values.insert("output", point.output.clone());
                values.insert("z_source", fixture_names(&point.output).1);
            }
        }
        Ok(values)
    }

    /// Compare a flip-flop point's waveforms, load and stop, as ngspice holds them, with the plan,
    /// and read what each transient ran with.
    fn check_held_sequential(&self, settings: &Settings, line: &measure::EchoLine, point: &DeckPoint) -> Result<Held> {
        let load = point.plan.load * self.setup.header.cap_scale_f();
        let mut expected: Vec<(String, f64, f64)> = Vec::new();
        for (at, sequence) in self.sequences(settings, point)?.iter().enumerate() {
            let edge = ["first", "second"][at];
            expected.extend(self.wave_lines(settings, sequence, edge).expected);
            expected.push((format!("load_{edge}"), load, load.max(1e-18)));
            expected.push((format!("stop_{edge}"), sequence.stop, sequence.stop));
        }
        compare_held(line, &expected)?;
        read_steps(line, point)
    }

    /// Judge a flip-flop point. Its output must sit within the settling share of its starting rail
    /// when the measured edge starts, and cross after the input does.
    fn verdict_sequential(&self, settings: &Settings, scan: &measure::Scan, index: usize, point: &DeckPoint, held: Held) -> Result<Verdict> {
        let setup = self.setup;
        let header = &setup.header;
        let vdd = setup.corner.vdd;
        let register = point.register.as_ref().ok_or_else(|| Error::new(format!("{}: {} has no flip-flop", setup.cell, point.describe())))?;
        let line = scan.line(index).ok_or_else(|| Error::new(format!("{}: {} printed nothing", setup.cell, point.describe())))?;
        let value = |key: &str| -> Result<f64> {
            line.require(key).map_err(|err| Error::new(format!("{}: {}: {err}{}", setup.cell, point.describe(), ngspice_said(scan, index))))
        };
        let fail = |message: String| Error::new(format!("{}: {}: {message}", setup.cell, point.describe()));
        let sequences = self.sequences(settings, point)?;
        let first = &sequences[0];
        let run_settings = PointSettings {
            step: settings.step,
            reltol: settings.reltol,
            start: first.measured[0],
            stop: first.stop,
            maxstep: point.maxstep,
            rerun: point.rerun,
            largest_step: held.largest_step,
            time_points: held.time_points,
        };

        // Charge over the measured edge and the return edge, with the output settled at the end
        if point.kind == PointKind::Capacitance {
            let end_level = if point.input == register.clock { point.level_of(&point.sides, &register.data)? } else { false };
            let end = value("end_first")?;
            if !settled(end, if end_level { vdd } else { 0.0 }, vdd) {
                return Ok(Verdict::Late(format!("{} has not settled at its end level", point.output)));
            }
            let measured_rises = point.input == register.clock || point.input == register.data || register.clear_high;
            let (edge, back) = (value("q_first")?, value("q_second")?);
            let (rising, falling) = if measured_rises { (edge, back) } else { (back, edge) };
            let (rise_charge, fall_charge) = input_charge(rising, falling).map_err(|err| fail(err.message))?;
            let scale = header.cap_scale_f() * vdd;
            let result = PointResult {
                measured: None,
                capacitance: Some((rise_charge / scale, fall_charge / scale)),
                settings: run_settings,
                late_retries: 0,
                seconds: 0.0,
                transient_seconds: 0.0,
            };
            return Ok(Verdict::Done(result, [f64::INFINITY; 2]));
        }

        // Check the state before the edge, the crossing and the order of the two edges
        let mut delays = Vec::new();
        for (at, sequence) in sequences.iter().enumerate() {
            let edge = ["first", "second"][at];
            let begin = value(&format!("begin_{edge}"))?;
            let rail = if sequence.output_rises { 0.0 } else { vdd };
            if !settled(begin, rail, vdd) {
                return Ok(Verdict::Late(format!(
                    "{} did not reach its state before the measured edge ({begin} V where {rail} V)",
                    point.output
                )));
            }
            let end = value(&format!("end_{edge}"))?;
            let crossed = if sequence.output_rises {
                end >= header.slew_upper_threshold_pct_rise * vdd / 100.0
            } else {
                end <= header.slew_lower_threshold_pct_fall * vdd / 100.0
            };
            if !crossed {
                return Ok(Verdict::Late("output has not crossed its last threshold".to_string()));
            }
            if scan.failed.contains_key(&index) {
                return Err(Error::new(format!("{}: {}: a measurement failed{}", setup.cell, point.describe(), ngspice_said(scan, index))));
            }
            let (delay, slew) = (value(&format!("d_{edge}"))?, value(&format!("s_{edge}"))?);
            if !(delay > 0.0) {
                return Err(fail(format!("{} moved before the {} edge: it crossed {:e} s after it", point.output, point.input, delay)));
            }
            delays.push((delay, slew));
        }
        let time_scale = header.time_scale_s();
        let derate = setup.derate();
        let scaled = |(delay, slew): (f64, f64)| (delay / time_scale, slew / time_scale / derate);
        let (measured, times) = match delays.as_slice() {
            [rise, fall] if point.arc == ArcKind::RisingEdge => {
                let (cell_rise, rise_transition) = scaled(*rise);
                let (cell_fall, fall_transition) = scaled(*fall);
                (Measured { cell_rise, cell_fall, rise_transition, fall_transition }, [rise.1, fall.1])
            }
            [fall] if point.arc == ArcKind::Clear => {
                let (cell_fall, fall_transition) = scaled(*fall);
                (Measured { cell_rise: f64::NAN, cell_fall, rise_transition: f64::NAN, fall_transition }, [fall.1, fall.1])
            }
            _ => return Err(fail(format!("{} transients do not make a {} point", delays.len(), point.arc.timing_type()))),
        };
        let result = PointResult { measured: Some(measured), capacitance: None, settings: run_settings, late_retries: 0, seconds: 0.0, transient_seconds: 0.0 };
        Ok(Verdict::Done(result, times))
    }

    /// Compare what ngspice holds after its `alter` lines and what each transient ran with (the
    /// ramp's start, the last time point and the largest step between time points) with the plan.
    fn check_held(&self, settings: &Settings, line: &measure::EchoLine, point: &DeckPoint) -> Result<Held> {
        if point.sequential() {
            return self.check_held_sequential(settings, line, point);
        }
        let setup = self.setup;
        let vdd = setup.corner.vdd;
        let ramp = setup.ramp_seconds(point.plan.slew)?;
        let load = point.plan.load * setup.header.cap_scale_f();
        let start = settings.start();
        let lead = point.lead()?;
        let combinational = point.arc == ArcKind::Combinational && point.kind != PointKind::OutputCapacitance;
        let same_edge = point.kind == PointKind::Table && point.arc != ArcKind::Combinational;
        let rises = point.kind == PointKind::OutputCapacitance || point.input_rises()?;
        let mut expected: Vec<(String, f64, f64)> = Vec::new();
        for (at, edge) in ["first", "second"].iter().enumerate() {
            let up = if same_edge { rises } else { at == 0 };
            let (from, to) = if up { (0.0, vdd) } else { (vdd, 0.0) };
            expected.push((format!("ramp_{edge}"), ramp, ramp));
            expected.push((format!("load_{edge}"), load, load.max(1e-18)));
            expected.push((format!("vfrom_{edge}"), from, vdd));
            expected.push((format!("vto_{edge}"), to, vdd));
            expected.push((format!("start_{edge}"), start + lead[at], start));
        }
        if combinational {
            expected.extend(self.side_lines(settings, point, 0, None)?.expected);
            for (pin, fixtures) in self.fixtures(settings, point)? {
                expected.extend(fixtures[0].lines(&pin, "first").3);
            }
        } else {
            for (at, edge) in ["first", "second"].iter().enumerate() {
                expected.extend(self.side_lines(settings, point, at, Some(edge))?.expected);
            }
            for (pin, fixtures) in self.fixtures(settings, point)? {
                for (at, edge) in ["first", "second"].iter().enumerate() {
                    expected.extend(fixtures[at].lines(&pin, edge).3);
                }
            }
        }
        let stop = start + point.span()?;
        for edge in ["first", "second"] {
            expected.push((format!("stop_{edge}"), stop, stop));
        }
        compare_held(line, &expected)?;

        read_steps(line, point)
    }

    /// Judge one point of a deck: a result, or late when its output had not crossed its last
    /// threshold (settled on its rail, for a capacitance point) by the stop time.
    fn verdict(&self, settings: &Settings, scan: &measure::Scan, index: usize, point: &DeckPoint, held: Held) -> Result<Verdict> {
        if point.sequential() {
            return self.verdict_sequential(settings, scan, index, point, held);
        }
        let setup = self.setup;
        let header = &setup.header;
        let vdd = setup.corner.vdd;
        let rise_first = point.rising_output_first()?;
        let line = scan.line(index).ok_or_else(|| Error::new(format!("{}: {} printed nothing", setup.cell, point.describe())))?;
        let value = |key: &str| -> Result<f64> {
            line.require(key).map_err(|err| Error::new(format!("{}: {}: {err}{}", setup.cell, point.describe(), ngspice_said(scan, index))))
        };
        let fail = |message: String| Error::new(format!("{}: {}: {message}", setup.cell, point.describe()));
        let end_first = value("end_first")?;
        let end_second = value("end_second")?;
        let lead = point.lead()?;
        let run_settings = PointSettings {
            step: settings.step,
            reltol: settings.reltol,
            start: settings.start() + lead[0].max(lead[1]),
            stop: settings.start() + point.span()?,
            maxstep: point.maxstep,
            rerun: point.rerun,
            largest_step: held.largest_step,
            time_points: held.time_points,
        };
        let charge_result = |rising: f64, falling: f64| -> Result<Verdict> {
            let (rise_charge, fall_charge) = input_charge(rising, falling).map_err(|err| fail(err.message))?;
            let scale = header.cap_scale_f() * vdd;
            let result = PointResult {
                measured: None,
                capacitance: Some((rise_charge / scale, fall_charge / scale)),
                settings: run_settings,
                late_retries: 0,
                seconds: 0.0,
                transient_seconds: 0.0,
            };
            Ok(Verdict::Done(result, [f64::INFINITY; 2]))
        };

        match (point.kind, point.arc) {
            (PointKind::Capacitance, ArcKind::Combinational) => {
                let (rail_first, rail_second) = if rise_first { (vdd, 0.0) } else { (0.0, vdd) };
                if !settled(end_first, rail_first, vdd) || !settled(end_second, rail_second, vdd) {
                    return Ok(Verdict::Late("output has not settled on its rail".to_string()));
                }
                return charge_result(value("q_first")?, value("q_second")?);
            }
            (PointKind::Capacitance, _) => {
                // Only the enabling edge drives the output, which floats after the other
                let driven = point.driven_high.ok_or_else(|| fail("no driven level".to_string()))?;
                let end = if point.enables_first()? { end_first } else { end_second };
                if !settled(end, if driven { vdd } else { 0.0 }, vdd) {
                    return Ok(Verdict::Late("output has not settled on its rail".to_string()));
                }
                return charge_result(value("q_first")?, value("q_second")?);
            }
            (PointKind::OutputCapacitance, _) => {
                for current in [end_first, end_second] {
                    if !(current.abs() <= DRIVER_OFF_AMPS) {
                        return Err(fail(format!(
                            "the driver of {} is not off: {current:e} A flows through its source at the end, where at most {DRIVER_OFF_AMPS:e} A may",
                            point.output
                        )));
                    }
                }
                return charge_result(value("q_first")?, value("q_second")?);
            }
            (PointKind::Table, ArcKind::Disable) => {
                // The output must start on its driven side and move by the mark
                let mark = DISABLE_MARK_SHARE * vdd;
                let (begin_first, begin_second) = (value("begin_first")?, value("begin_second")?);
                if !(begin_first + mark <= 0.5 * vdd) {
                    return Err(fail(format!("{} is not driven low before the edge: {begin_first} V", point.output)));
                }
                if !(begin_second - mark >= 0.5 * vdd) {
                    return Err(fail(format!("{} is not driven high before the edge: {begin_second} V", point.output)));
                }
                if !(end_first - begin_first >= mark) || !(begin_second - end_second >= mark) {
                    return Ok(Verdict::Late(format!("{} did not move {:.0} % of the supply from its driven level", point.output, 100.0 * DISABLE_MARK_SHARE)));
                }
            }
            (PointKind::Table, arc) => {
                if arc == ArcKind::Enable {
                    let (begin_first, begin_second) = (value("begin_first")?, value("begin_second")?);
                    if !settled(begin_first, 0.0, vdd) || !settled(begin_second, vdd, vdd) {
                        return Err(fail(format!(
                            "{} does not start at the other rail: {begin_first} V before its rise and {begin_second} V before its fall",
                            point.output
                        )));
                    }
                }
                let rise_last = header.slew_upper_threshold_pct_rise * vdd / 100.0;
                let fall_last = header.slew_lower_threshold_pct_fall * vdd / 100.0;
                let crossed = |end: f64, rising: bool| if rising { end >= rise_last } else { end <= fall_last };
                if !crossed(end_first, rise_first) || !crossed(end_second, !rise_first) {
                    return Ok(Verdict::Late("output has not crossed its last threshold".to_string()));
                }
            }
        }
        if scan.failed.contains_key(&index) {
            return Err(Error::new(format!("{}: {}: a measurement failed{}", setup.cell, point.describe(), ngspice_said(scan, index))));
        }

        let time_scale = header.time_scale_s();
        let derate = setup.derate();
        let (d_first, s_first) = (value("d_first")?, value("s_first")?);
        let (d_second, s_second) = (value("d_second")?, value("s_second")?);
        let first = (d_first / time_scale, s_first / time_scale / derate);
        let second = (d_second / time_scale, s_second / time_scale / derate);
        let measured = if rise_first {
            Measured { cell_rise: first.0, rise_transition: first.1, cell_fall: second.0, fall_transition: second.1 }
        } else {
            Measured { cell_fall: first.0, fall_transition: first.1, cell_rise: second.0, rise_transition: second.1 }
        };
        let result = PointResult {
            measured: Some(measured),
            capacitance: None,
            settings: run_settings,
            late_retries: 0,
            seconds: 0.0,
            transient_seconds: 0.0,
        };
        Ok(Verdict::Done(result, [s_first, s_second]))
    }
    /// Seconds of the cell's deck with a DC operating point in place of its points, which loads
    /// the models and sets up the devices. ngspice in batch mode fails a deck with no analysis. The
    /// deck prints every output's operating point. Each output whose level the deck's input levels
    /// decide must lie within the settling share of that rail, and at least one output must be
    /// decided. A CMOS output lies between its rails whatever its supply pins, so only its own rail
    /// tells a cell that works from one that does not.
    pub fn load_seconds(&self, runner: &Runner, settings: &Settings) -> Result<f64> {
        let setup = self.setup;
        let name = format!("{}_load", self.label);
        if setup.outputs.is_empty() {
            return Err(Error::new(format!("{}: the cell has no output", setup.cell)));
        }

        // Print every output's operating point
        let mut blocks = String::from("op\n");
        for output in &setup.outputs {
            let node = output_node(output);
            blocks.push_str(&format!("let held_output = v({node})\necho \"pinor point=0 {node}=$&held_output\"\n"));
        }
        let text = self.cell_deck(&runner.decks, settings, blocks, false)?;
        let run = runner.run(&name, &text)?;
        let scan = measure::scan(&run.log, &name)?;
        check_deck(&name, &scan, settings, &setup.corner)?;

        // Judge each output against the rail that its function gives with every input at 0 V, where
        // the cell deck's sources hold them until a point alters them
        let vdd = setup.corner.vdd;
        let line = scan.line(0).ok_or_else(|| Error::new(format!("{name}: the operating point printed nothing")))?;
        let mut judged = 0;
        for output in &setup.outputs {
            let level = line.require(&output_node(output)).map_err(|err| Error::new(format!("{name}: {err}")))?;
            let Some(high) = setup.output_level(output, &|_| false)? else { continue };
            let rail = if high { vdd } else { 0.0 };
            if !settled(level, rail, vdd) {
                return Err(Error::new(format!(
                    "{name}: output {output} sits at {level} V where its function puts it at {rail} V with every input low"
                )));
            }
            judged += 1;
        }
        if judged == 0 {
            return Err(Error::new(format!(
                "{name}: no output of {} has a level that its inputs decide when all are low, so the operating point cannot be judged",
                setup.cell
            )));
        }
        Ok(run.seconds)
    }

    /// Simulate every point. A point whose output has not crossed its last threshold by the stop
    /// time runs again with twice the window, at most LATE_RETRIES times. A table point whose
    /// output time spans fewer than the rule's count of its maximum steps runs again once with the
    /// step taken from its own measurement. Both go into follow-up decks.
    pub fn run(&self, runner: &Runner, settings: &Settings) -> Result<CellResult> {
        let mut pending: Vec<(usize, DeckPoint, usize)> = self.points.iter().cloned().enumerate().map(|(at, point)| (at, point, 0)).collect();
        let mut outcomes: Vec<Option<Result<PointResult>>> = vec![None; self.points.len()];
        let mut seconds = vec![0.0; self.points.len()];
        let mut transient_seconds = vec![0.0; self.points.len()];
        let mut result =
            CellResult { points: Vec::new(), seconds: 0.0, overhead_seconds: 0.0, peak_kb: 0, decks: 0, late_retries: 0, reruns: 0 };

        // Each point takes at most its late retries and one re-run
        for attempt in 0..=LATE_RETRIES + 1 {
            if pending.is_empty() {
                break;
            }
            let name = format!("{}_{attempt}", self.label);
            let listed: Vec<(usize, DeckPoint)> = pending.iter().enumerate().map(|(index, (_, point, _))| (index, point.clone())).collect();
            let text = self.deck_text(&runner.decks, settings, &listed)?;
            let run = runner.run(&name, &text)?;
            result.seconds += run.seconds;
            result.peak_kb = result.peak_kb.max(run.peak_kb);
            result.decks += 1;
            let scan = measure::scan(&run.log, &name)?;
            // ngspice's last options print gives the reltol that the last transient ran with, which
            // a point with its own reltol sets, since setting it back takes effect only at the next analysis
            let last = listed.last().map_or_else(|| settings.clone(), |(_, point)| point.settings(settings));
            check_deck(&name, &scan, &Settings { reltol: last.reltol, ..settings.clone() }, &self.setup.corner)?;

            // Split the deck's time into each point's transients and a share of the rest
            let mut previous = 0.0;
            let mut transient = Vec::with_capacity(listed.len());
            for (index, _) in &listed {
                let total = scan.transient_seconds.get(index).copied();
                let own = match total {
                    Some(total) if total >= previous => total - previous,
                    Some(total) => total,
                    None => 0.0,
                };
                previous = total.unwrap_or(previous);
                transient.push(own);
            }
            let (spent, overhead) = split_seconds(run.seconds, &transient);
            result.overhead_seconds += overhead;

            let mut next = Vec::new();
            let mut late_count = 0;
            let mut rerun_count = 0;
            for (index, (slot, point, late)) in pending.into_iter().enumerate() {
                seconds[slot] += spent[index];
                transient_seconds[slot] += transient[index];
                let own = point.settings(settings);
                if point.variant.is_some() {
                    check_options(&name, &scan, index, &own, &self.setup.corner).map_err(|err| Error::new(format!("{err}: {}", point.describe())))?;
                }
                let held = match scan.line(index) {
                    Some(line) => {
                        let held = self
                            .check_held(&own, line, &point)
                            .map_err(|err| Error::new(format!("{name}: {}: {err}", point.describe())))?;
                        if !scan.transient_seconds.contains_key(&index) {
                            return Err(Error::new(format!("{name}: {} printed no transient time", point.describe())));
                        }
                        held
                    }
                    None => Held { largest_step: [f64::NAN; 2], time_points: [0; 2] },
                };
                match self.verdict(&own, &scan, index, &point, held) {
                    Ok(Verdict::Late(what)) if point.variant.is_some() => {
                        outcomes[slot] = Some(Err(Error::new(format!("{}: {}: {what} at its planned stop time", self.setup.cell, point.describe()))));
                    }
                    Ok(Verdict::Late(_)) if late < LATE_RETRIES => {
                        late_count += 1;
                        let plan = PointPlan { window: 2.0 * point.plan.window, ..point.plan };
                        next.push((slot, DeckPoint { plan, ..point }, late + 1));
                    }
                    Ok(Verdict::Late(what)) => {
                        outcomes[slot] = Some(Err(Error::new(format!(
                            "{}: {}: {what} after {LATE_RETRIES} doublings",
                            self.setup.cell,
                            point.describe()
                        ))));
                    }
                    Ok(Verdict::Done(done, times)) => {
                        let short = point.kind == PointKind::Table
                            && !point.rerun
                            && point.variant.is_none()
                            && (0..point.transients()).any(|edge| settings.needs_rerun(times[edge], point.maxstep[edge]));
                        if short {
                            match (settings.maxstep(times[0]), settings.maxstep(times[1])) {
                                (Ok(first), Ok(second)) => {
                                    rerun_count += 1;
                                    next.push((slot, DeckPoint { maxstep: [first, second], rerun: true, ..point }, late));
                                }
                                (Err(err), _) | (_, Err(err)) => {
                                    outcomes[slot] = Some(Err(Error::new(format!("{}: {}: {err}", self.setup.cell, point.describe()))));
                                }
                            }
                        } else {
                            outcomes[slot] = Some(Ok(PointResult { late_retries: late, ..done }));
                        }
                    }
                    Err(err) => outcomes[slot] = Some(Err(err)),
                }
            }
            if late_count > 0 {
                result.late_retries += late_count;
                runner.note(format!("{name}: {late_count} points had not crossed their last threshold by the stop time, running them again with twice the window"));
            }
            if rerun_count > 0 {
                result.reruns += rerun_count;
                runner.note(format!("{name}: {rerun_count} points spanned fewer than {} maximum steps, running them again with the step from their own output time", settings.rerun_below_steps));
            }
            pending = next;
        }

        result.points = outcomes
            .into_iter()
            .zip(seconds.into_iter().zip(transient_seconds))
            .zip(&self.points)
            .map(|((outcome, (spent, transient)), point)| match outcome {
                Some(Ok(done)) => Ok(PointResult { seconds: spent, transient_seconds: transient, ..done }),
                Some(Err(err)) => Err(err),
                None => Err(Error::new(format!("{}: {} has no result after its retries", self.setup.cell, point.describe()))),
            })
            .collect();
        Ok(result)
    }
}

/// Compare the reltol and the temperature that ngspice printed after one point with its own
/// settings and the corner, each within the read-back share.
fn check_options(name: &str, scan: &measure::Scan, index: usize, settings: &Settings, corner: &Corner) -> Result<()> {
    let options = scan.point_options.get(&index).ok_or_else(|| Error::new(format!("{name}: point {index} printed no options")))?;
    judge_options(&format!("{name}: point {index}"), options, settings, corner)
}

/// Judge one print of ngspice's options against the plan's reltol and the corner's temperature
fn judge_options(who: &str, options: &measure::Options, settings: &Settings, corner: &Corner) -> Result<()> {
    match options.reltol {
        Some(reltol) if held_close(reltol, settings.reltol, settings.reltol) => {}
        Some(reltol) => return Err(Error::new(format!("{who}: ngspice ran with reltol {reltol:e} where the plan has {:e}", settings.reltol))),
        None => return Err(Error::new(format!("{who}: ngspice printed no reltol among its options"))),
    }
    let kelvin = corner.temp + KELVIN_AT_ZERO_C;
    match options.temp_kelvin {
        Some(held) if held_close(held, kelvin, kelvin) => Ok(()),
        Some(held) => Err(Error::new(format!(
            "{who}: ngspice ran at {held:.3} K ({:.3} C) where corner {} has {kelvin:.3} K ({:.3} C)",
            held - KELVIN_AT_ZERO_C,
            corner.name,
            corner.temp
        ))),
        None => Err(Error::new(format!("{who}: ngspice printed no temperature among its options"))),
    }
}

/// Compare the reltol, the temperature and the supply that a deck ran with, as ngspice printed
/// them once after its last analysis, with the plan and the corner, each within the read-back share.
fn check_deck(name: &str, scan: &measure::Scan, settings: &Settings, corner: &Corner) -> Result<()> {
    judge_options(name, &measure::Options { reltol: scan.reltol, temp_kelvin: scan.temp_kelvin }, settings, corner)?;
    match scan.supply {
        Some(held) if held_close(held, corner.vdd, corner.vdd) => Ok(()),
        Some(held) => Err(Error::new(format!("{name}: ngspice ran with a supply of {held} V where corner {} has {} V", corner.name, corner.vdd))),
        None => Err(Error::new(format!("{name}: the deck printed no supply"))),
    }
}

/// Every value that ngspice holds must be the plan's within the read-back share of its scale
fn compare_held(line: &measure::EchoLine, expected: &[(String, f64, f64)]) -> Result<()> {
    for (key, planned, scale) in expected {
        let held = line.require(key)?;
        if !held_close(held, *planned, *scale) {
            return Err(Error::new(format!("ngspice holds {key} = {held:e} where the plan has {planned:e}")));
        }
    }
    Ok(())
}

/// The largest step and the time-point count of each transient of a point, which must lie within
/// its plan.
fn read_steps(line: &measure::EchoLine, point: &DeckPoint) -> Result<Held> {
    let mut held = Held { largest_step: [0.0; 2], time_points: [0; 2] };
    for (at, edge) in ["first", "second"].iter().enumerate().take(point.transients()) {
        let largest = line.require(&format!("largest_{edge}"))?;
        if !(largest > 0.0 && largest <= point.maxstep[at] * (1.0 + HELD_SHARE)) {
            return Err(Error::new(format!(
                "ngspice took a step of {largest:e} s in the {edge} transient where the plan allows at most {:e} s",
                point.maxstep[at]
            )));
        }
        let count = line.require(&format!("points_{edge}"))?;
        if !(count >= 2.0 && count.fract() == 0.0) {
            return Err(Error::new(format!("ngspice reports {count} time points in the {edge} transient")));
        }
        held.largest_step[at] = largest;
        held.time_points[at] = count as usize;
    }
    if point.transients() == 1 {
        held.largest_step[1] = held.largest_step[0];
        held.time_points[1] = held.time_points[0];
    }
    Ok(held)
}

fn slew_from_to(header: &Header, vdd: f64, edge: &str) -> (f64, f64) {
    if edge == "rise" {
        (header.slew_lower_threshold_pct_rise * vdd / 100.0, header.slew_upper_threshold_pct_rise * vdd / 100.0)
    } else {
        (header.slew_upper_threshold_pct_fall * vdd / 100.0, header.slew_lower_threshold_pct_fall * vdd / 100.0)
    }
}

fn output_threshold(header: &Header, vdd: f64, edge: &str) -> f64 {
    if edge == "rise" { header.output_threshold_pct_rise * vdd / 100.0 } else { header.output_threshold_pct_fall * vdd / 100.0 }
}

fn input_source(pin: &str) -> String {
    format!("vin_{}", pin.to_lowercase())
}

fn input_node(pin: &str) -> String {
    format!("in_{}", pin.to_lowercase())
}

fn output_node(pin: &str) -> String {
    format!("out_{}", pin.to_lowercase())
}

fn load_source(pin: &str) -> String {
    format!("cload_{}", pin.to_lowercase())
}

fn side_key(pin: &str) -> String {
    format!("side_{}", pin.to_lowercase())
}

/// The first ngspice error inside a point's measurements, for a message.
fn ngspice_said(scan: &measure::Scan, point: usize) -> String {
    match scan.failed.get(&point).and_then(|errors| errors.first()) {
        Some(error) => format!(" (ngspice: {error})"),
        None => String::new(),
    }
}

/// Share of the supply within which the output counts as settled on its rail.
fn settled(end: f64, rail: f64, vdd: f64) -> bool {
    (end - rail).abs() <= SETTLED_SHARE * vdd
}

/// Charge delivered by the input source on its rising edge and returned on its falling one. ngspice
/// counts a source's current from its positive node through the source, so a source that drives
/// charge into the pin reads negative.
pub fn input_charge(rising: f64, falling: f64) -> Result<(f64, f64)> {
    if !(rising < 0.0) {
        return Err(Error::new(format!("the input source drew no charge on the rising edge ({rising:e} C)")));
    }
    if !(falling > 0.0) {
        return Err(Error::new(format!("the input source took back no charge on the falling edge ({falling:e} C)")));
    }
    Ok((-rising, falling))
}

/// Largest rise and largest fall capacitance over the side states, each on its own.
pub fn largest_capacitance(states: &[(f64, f64)]) -> Option<(f64, f64)> {
    states.iter().copied().reduce(|kept, next| (kept.0.max(next.0), kept.1.max(next.1)))
}

/// Each point's seconds of a deck: its own transient seconds as ngspice counts them and an equal
/// share of the rest of the deck's wall time, with that rest returned apart. When ngspice's count
/// exceeds the wall time (it counts processor seconds, and a stand-in in tests prints fixed ones),
/// the transient seconds are scaled down to the wall time and there is no rest, so the points'
/// seconds always add up to the deck's.
fn split_seconds(deck: f64, transient: &[f64]) -> (Vec<f64>, f64) {
    let counted: f64 = transient.iter().sum();
    if transient.is_empty() {
        return (Vec::new(), deck);
    }
    if counted > deck {
        return (transient.iter().map(|own| own * deck / counted).collect(), 0.0);
    }
    let share = (deck - counted) / transient.len() as f64;
    (transient.iter().map(|own| own + share).collect(), deck - counted)
}

fn held_close(held: f64, planned: f64, scale: f64) -> bool {
    (held - planned).abs() <= HELD_SHARE * planned.abs().max(scale)
}

/// Read the output a little before the stop time, where every transient has a point.
fn end_time(start: f64, window: f64) -> f64 {
    start + 0.995 * window
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::kit_header;

    fn setup(library: Library) -> CellSetup {
        let corner = Corner::standard("tt").unwrap();
        CellSetup {
            library,
            header: kit_header(library, &corner).unwrap(),
            corner,
            cell: library.cell_name("nand3_2"),
            ports: ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect(),
            inputs: ["A", "B", "C"].iter().map(|pin| pin.to_string()).collect(),
            outputs: vec!["Y".to_string()],
            three_state: Vec::new(),
            functions: vec![output_function("Y", "(!A) | (!B) | (!C)", None)],
            flip_flop: None,
            netlist: PathBuf::from("nand3_2.sp"),
            models: PathBuf::from("models.lib"),
            transistors: 12,
        }
    }

    fn output_function(output: &str, function: &str, three_state: Option<&str>) -> OutputFunction {
        OutputFunction { output: output.to_string(), function: function.to_string(), three_state: three_state.map(str::to_string) }
    }

    const WIDTH: f64 = 1e-9;

    fn point(slew: f64, load: f64, window: f64) -> DeckPoint {
        DeckPoint {
            pair: 0,
            state: 0,
            input: "A".to_string(),
            output: "Y".to_string(),
            sides: vec![("B".to_string(), true), ("C".to_string(), true)],
            sense: Sense::Negative,
            kind: PointKind::Table,
            plan: PointPlan { slew, load, window },
            maxstep: [1e-12, 1e-12],
            rerun: false,
            arc: ArcKind::Combinational,
            edge_sides: [Vec::new(), Vec::new()],
            driven_high: None,
            register: None,
            lead: 0.0,
            variant: None,
        }
    }

    fn job(setup: &CellSetup, points: Vec<DeckPoint>) -> CellJob<'_> {
        CellJob { setup, label: "test".to_string(), points }
    }

    fn plan() -> Vec<DeckPoint> {
        vec![point(0.1, 0.01, WIDTH), point(0.5, 0.02, WIDTH)]
    }

    fn capacitance_point() -> DeckPoint {
        DeckPoint { kind: PointKind::Capacitance, ..point(0.01, 0.0005, WIDTH) }
    }

    fn fake_runner(name: &str, settings: &[(&str, String)]) -> Runner {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let work = std::env::temp_dir().join(format!("pinor-sweep-{name}-{}", std::process::id()));
        if work.exists() {
            std::fs::remove_dir_all(&work).unwrap();
        }
        let mut runner = Runner::new(&root.join("decks"), &work);
        runner.program = root.join("tests/cases/spice/fake_ngspice.py").display().to_string();
        runner.environment = settings.iter().map(|(key, value)| (key.to_string(), value.clone())).collect();
        runner
    }

    /// A copy of the deck templates that a test may change
    fn copied_decks(name: &str) -> PathBuf {
        let decks = std::env::temp_dir().join(format!("pinor-sweep-{name}-decks-{}", std::process::id()));
        std::fs::create_dir_all(&decks).unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        for file in std::fs::read_dir(&root).unwrap().map(|entry| entry.unwrap().file_name()) {
            std::fs::copy(root.join(&file), decks.join(&file)).unwrap();
        }
        decks
    }

    fn measured(result: &CellResult, index: usize) -> Measured {
        result.points[index].as_ref().unwrap().measured.unwrap()
    }

    fn error(result: &CellResult, index: usize) -> String {
        result.points[index].as_ref().err().expect("the point must fail").message.clone()
    }

    #[test]
    fn ramp_spans_derate_times_index_between_slew_thresholds() {
        // 20 % to 80 % is 0.6 of the swing, so the full ramp is derate x T / 0.6
        let hd = setup(Library::Hd);
        let hdll = setup(Library::Hdll);
        assert!((hd.ramp_seconds(1.5).unwrap() - 1.5e-9 / 0.6).abs() < 1e-21);
        assert!((hdll.ramp_seconds(1.5).unwrap() - 0.75 * 1.5e-9 / 0.6).abs() < 1e-21);
    }

    #[test]
    fn negative_arc_maps_first_edge_to_fall_and_divides_slew_by_derate() {
        for library in [Library::Hd, Library::Hdll] {
            let setup = setup(library);
            let runner = fake_runner(&format!("map-{library}"), &[]);
            let result = job(&setup, plan()).run(&runner, &Settings::standard()).unwrap();
            let derate = setup.derate();
            let first = measured(&result, 0);
            println!("{library}: {first:?}");
            assert!((first.cell_fall - 0.020).abs() < 1e-9);
            assert!((first.cell_rise - 0.040).abs() < 1e-9);
            assert!((first.fall_transition - 0.030 / derate).abs() < 1e-9);
            assert!((first.rise_transition - 0.050 / derate).abs() < 1e-9);
            assert_eq!((result.late_retries, result.reruns, result.decks), (0, 0, 1));
        }
    }

    #[test]
    fn positive_arc_maps_first_edge_to_rise() {
        let setup = setup(Library::Hdll);
        let runner = fake_runner("positive", &[]);
        let points = plan().into_iter().map(|point| DeckPoint { sense: Sense::Positive, ..point }).collect();
        let result = job(&setup, points).run(&runner, &Settings::standard()).unwrap();
        let first = measured(&result, 0);
        let derate = setup.derate();
        assert!((first.cell_rise - 0.020).abs() < 1e-9, "{first:?}");
        assert!((first.cell_fall - 0.040).abs() < 1e-9, "{first:?}");
        assert!((first.rise_transition - 0.030 / derate).abs() < 1e-9, "{first:?}");
        assert!((first.fall_transition - 0.050 / derate).abs() < 1e-9, "{first:?}");
    }

    #[test]
    fn pairs_and_states_share_one_deck_and_every_other_input_holds_its_level() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("shared", &[]);
        let b_point = DeckPoint {
            input: "B".to_string(),
            sides: vec![("A".to_string(), true), ("C".to_string(), true)],
            ..point(0.2, 0.03, WIDTH)
        };
        let result = job(&setup, vec![point(0.1, 0.01, WIDTH), b_point]).run(&runner, &Settings::standard()).unwrap();
        assert_eq!(result.decks, 1);
        assert!(result.points.iter().all(|point| point.is_ok()));
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        assert!(deck.contains("alter @vin_a[pwl] = [ 0 1.8"), "A must be held high while B drives");
        assert!(deck.contains("alter @vin_b[pwl] = [ 0 0"), "B must ramp from 0 on its rising edge");
    }

    #[test]
    fn settings_of_each_point_are_read_back_and_kept() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("settings", &[]);
        let mut slow = point(0.5, 0.02, 2.0 * WIDTH);
        slow.maxstep = [0.5e-12, 0.6e-12];
        let result = job(&setup, vec![point(0.1, 0.01, WIDTH), slow]).run(&runner, &Settings::standard()).unwrap();
        let kept = result.points[1].as_ref().unwrap().settings;
        println!("kept {kept:?}");
        assert_eq!(kept.maxstep, [0.5e-12, 0.6e-12]);
        assert!((kept.stop - (1e-12 + 2.0 * WIDTH)).abs() < 1e-24);
        assert_eq!((kept.step, kept.reltol, kept.start, kept.rerun), (1e-12, 1e-6, 1e-12, false));

        // The fake takes its largest step at the maximum and one time point a maximum step
        assert_eq!(kept.largest_step, [0.5e-12, 0.6e-12]);
        let stop = 1e-12 + 2.0 * WIDTH;
        assert_eq!(kept.time_points, [(stop / 0.5e-12) as usize + 2, (stop / 0.6e-12) as usize + 2]);

        // The fake's transients take 20 ms and 10 fs over the maximum step each, and ngspice prints their running total
        let first = result.points[0].as_ref().unwrap().transient_seconds;
        let second = result.points[1].as_ref().unwrap().transient_seconds;
        let expected = 0.02 + 1e-14 / 0.5e-12 + 0.02 + 1e-14 / 0.6e-12;
        println!("transient seconds {first} and {second}, {expected} from the fake's rule for the second");
        assert!((first - 0.06).abs() < 2e-6 && (second - expected).abs() < 2e-6);
    }

    #[test]
    fn points_seconds_add_up_to_the_deck_whatever_ngspice_counts() {
        // A transient count far above any wall time, and one of nothing
        for (each, counted_above_wall) in [("1000", true), ("0", false)] {
            let setup = setup(Library::Hd);
            let runner = fake_runner(&format!("seconds-{each}"), &[("FAKE_TRANSIENT_S", each.to_string())]);
            let result = job(&setup, plan()).run(&runner, &Settings::standard()).unwrap();
            let spent: Vec<f64> = result.points.iter().map(|point| point.as_ref().unwrap().seconds).collect();
            println!("{each} s a transient: points {spent:?} of a {} s deck, {} s outside transients", result.seconds, result.overhead_seconds);
            assert!((spent.iter().sum::<f64>() - result.seconds).abs() < 1e-9, "the points' seconds must add up to the deck's");
            assert!(spent.iter().all(|seconds| *seconds > 0.0));
            assert_eq!(result.overhead_seconds == 0.0, counted_above_wall);
        }
    }

    #[test]
    fn seconds_split_is_judged_on_both_sides_of_the_wall_time() {
        // Transients just under the wall time share the rest equally
        let (spent, rest) = split_seconds(10.0, &[2.0, 7.9]);
        println!("under: {spent:?} with {rest} s shared");
        assert!((spent[0] - 2.05).abs() < 1e-12 && (spent[1] - 7.95).abs() < 1e-12 && (rest - 0.1).abs() < 1e-12);

        // Transients just over it are scaled down, in both orders
        for transient in [[2.0, 8.1], [8.1, 2.0]] {
            let (spent, rest) = split_seconds(10.0, &transient);
            println!("over: {transient:?} gives {spent:?}");
            assert_eq!(rest, 0.0);
            assert!((spent.iter().sum::<f64>() - 10.0).abs() < 1e-12);
            assert!((spent[0] / spent[1] - transient[0] / transient[1]).abs() < 1e-12);
        }
        assert_eq!(split_seconds(3.0, &[]), (Vec::new(), 3.0));
    }

    #[test]
    fn transient_with_a_larger_step_than_planned_fails_the_deck() {
        // Ten times the planned maximum step, and just past the read-back tolerance
        let setup = setup(Library::Hd);
        for scale in ["10", "1.00002"] {
            let runner = fake_runner(&format!("wide-step-{scale}"), &[("FAKE_STEP_SCALE", scale.to_string())]);
            let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
            println!("step {scale} times the plan: {err}");
            assert!(err.message.contains("ngspice took a step of") && err.message.contains("first transient"), "{err}");
        }
        let inside = fake_runner("wide-step-inside", &[("FAKE_STEP_SCALE", "1.000009".to_string())]);
        assert!(job(&setup, plan()).run(&inside, &Settings::standard()).is_ok());
    }

    #[test]
    fn garbled_or_missing_time_point_count_fails_the_deck() {
        // Two points is the least a transient has; a fraction, one point or no number fails
        let setup = setup(Library::Hd);
        let least = fake_runner("time-points-2", &[("FAKE_TIME_POINTS", "2".to_string())]);
        assert!(job(&setup, plan()).run(&least, &Settings::standard()).is_ok());
        for (count, words) in [("2.5", "2.5 time points"), ("1", "1 time points"), ("none", "'points_first' printed no number")] {
            let runner = fake_runner(&format!("time-points-{count}"), &[("FAKE_TIME_POINTS", count.to_string())]);
            let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
            println!("{count} time points: {err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    #[test]
    fn load_deck_output_is_judged_just_past_the_share_of_its_own_rail() {
        // With every input low nand3_2's Y is high, ebufn_2's Z follows A low and dfrtp_1's Q is cleared
        let nand = setup(Library::Hd);
        let ebufn = ebufn(Library::Hd);
        let flop = dfrtp(Library::Hd);
        let cases = [
            (&nand, "Y", [(0.991, true), (0.989, false), (1.009, true), (1.011, false), (0.47, false)]),
            (&ebufn, "Z", [(0.009, true), (0.011, false), (-0.009, true), (-0.011, false), (0.47, false)]),
            (&flop, "Q", [(0.009, true), (0.011, false), (-0.009, true), (-0.011, false), (1.0, false)]),
        ];
        for (setup, output, levels) in cases {
            for (level, passes) in levels {
                let runner = fake_runner(&format!("load-level-{output}-{level}"), &[("FAKE_OUTPUT_LEVEL", level.to_string())]);
                let outcome = job(setup, Vec::new()).load_seconds(&runner, &Settings::standard());
                println!("{} {output} at {level} of the supply: {:?}", setup.cell, outcome.as_ref().map_err(|err| err.message.clone()));
                assert_eq!(outcome.is_ok(), passes, "{output} at {level} of the supply");
                if let Err(err) = outcome {
                    assert!(err.message.contains(&format!("output {output} sits at")) && err.message.contains("with every input low"), "{err}");
                }
            }
        }
    }

    #[test]
    fn load_deck_without_a_decided_output_or_with_a_garbled_one_fails() {
        // An output that floats with every input low, and a flip-flop that nothing clears, decide nothing
        let floating = CellSetup { functions: vec![output_function("Z", "(A)", Some("(!TE_B)"))], ..ebufn(Library::Hd) };
        let unset = CellSetup { flip_flop: dfrtp(Library::Hd).flip_flop.map(|flip_flop| FlipFlop { clear: None, ..flip_flop }), ..dfrtp(Library::Hd) };
        for setup in [&floating, &unset] {
            let runner = fake_runner(&format!("load-undecided-{}", setup.cell), &[]);
            let err = job(setup, Vec::new()).load_seconds(&runner, &Settings::standard()).err().expect("must fail");
            println!("{err}");
            assert!(err.message.contains("has a level that its inputs decide"), "{err}");
        }

        // A function that does not parse, one that names no pin of the cell, and a level that is no number
        let garbled = CellSetup { functions: vec![output_function("Y", "(!A | ", None)], ..setup(Library::Hd) };
        let stranger = CellSetup { functions: vec![output_function("Y", "!D", None)], ..setup(Library::Hd) };
        let runner = fake_runner("load-garbled", &[]);
        for (setup, words) in [(&garbled, "output Y: \"(!A | \""), (&stranger, "names D")] {
            let err = job(setup, Vec::new()).load_seconds(&runner, &Settings::standard()).err().expect("must fail");
            println!("{err}");
            assert!(err.message.contains(words), "{err}");
        }
        let nothing = fake_runner("load-nan", &[("FAKE_OUTPUT_LEVEL", "nan".to_string())]);
        let err = job(&setup(Library::Hd), Vec::new()).load_seconds(&nothing, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("'out_y' printed no number"), "{err}");
    }

    #[test]
    fn output_level_takes_a_flip_flop_state_from_its_clear_or_its_preset() {
        // With every input low an active-low clear clears IQ, so IQ_N is high; a preset sets IQ
        let low = |_: &str| false;
        let flop = dfrtp(Library::Hd);
        let inverted = CellSetup { functions: vec![output_function("Q", "IQ_N", None)], ..dfrtp(Library::Hd) };
        let ff = flop.flip_flop.clone().unwrap();
        let preset = CellSetup { flip_flop: Some(FlipFlop { clear: None, preset: Some("!RESET_B".to_string()), ..ff.clone() }), ..dfrtp(Library::Hd) };
        let both = CellSetup { flip_flop: Some(FlipFlop { preset: Some("!D".to_string()), ..ff.clone() }), ..dfrtp(Library::Hd) };
        let released = CellSetup { flip_flop: Some(FlipFlop { clear: Some("RESET_B".to_string()), ..ff }), ..dfrtp(Library::Hd) };
        for (what, setup, level) in [("cleared IQ", &flop, Some(false)), ("cleared IQ_N", &inverted, Some(true)), ("preset IQ", &preset, Some(true)), ("clear and preset", &both, None), ("released", &released, None)] {
            let found = setup.output_level("Q", &low).unwrap();
            println!("{what}: {found:?}");
            assert_eq!(found, level, "{what}");
        }
        assert!(flop.output_level("QN", &low).unwrap_err().message.contains("output QN: no function"));
    }

    #[test]
    fn deck_that_ran_with_another_reltol_or_none_fails() {
        let setup = setup(Library::Hd);
        let other = fake_runner("reltol-other", &[("FAKE_RELTOL", "1e-5".to_string())]);
        let err = job(&setup, plan()).run(&other, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("ngspice ran with reltol 1e-5"), "{err}");

        // A deck template without the options line prints no reltol
        let decks = copied_decks("no-options");
        let text = std::fs::read_to_string(decks.join("table.sp")).unwrap();
        assert!(text.contains("\noption\n"));
        std::fs::write(decks.join("table.sp"), text.replace("\noption\n", "\n")).unwrap();
        let mut silent = fake_runner("reltol-none", &[]);
        silent.decks = decks;
        let err = job(&setup, plan()).run(&silent, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("printed no reltol"), "{err}");
    }

    /// One point of every deck kind, with the cell it belongs to
    fn every_deck_kind() -> Vec<(&'static str, CellSetup, Option<DeckPoint>)> {
        let enable_capacitance = DeckPoint {
            sides: vec![("A".to_string(), true)],
            edge_sides: [Vec::new(), Vec::new()],
            driven_high: Some(true),
            ..three_state_point(PointKind::Capacitance, ArcKind::Enable)
        };
        let output_capacitance = DeckPoint {
            sides: vec![("A".to_string(), true), ("TE_B".to_string(), true)],
            edge_sides: [Vec::new(), Vec::new()],
            plan: PointPlan { slew: 0.1, load: 0.0, window: WIDTH },
            ..three_state_point(PointKind::OutputCapacitance, ArcKind::Disable)
        };
        vec![
            ("table", setup(Library::Hd), Some(point(0.1, 0.01, WIDTH))),
            ("capacitance", setup(Library::Hd), Some(capacitance_point())),
            ("enable", ebufn(Library::Hd), Some(three_state_point(PointKind::Table, ArcKind::Enable))),
            ("disable", ebufn(Library::Hd), Some(three_state_point(PointKind::Table, ArcKind::Disable))),
            ("enable capacitance", ebufn(Library::Hd), Some(enable_capacitance)),
            ("output capacitance", ebufn(Library::Hd), Some(output_capacitance)),
            ("sequential", dfrtp(Library::Hd), Some(flop_point(PointKind::Table, ArcKind::RisingEdge, false, false))),
            ("sequential capacitance", dfrtp(Library::Hd), Some(flop_point(PointKind::Capacitance, ArcKind::Clear, true, false))),
            ("load", setup(Library::Hd), None),
        ]
    }

    fn run_deck(setup: &CellSetup, point: &Option<DeckPoint>, runner: &Runner) -> Result<()> {
        match point {
            Some(point) => job(setup, vec![point.clone()]).run(runner, &Settings::standard()).map(|_| ()),
            None => job(setup, Vec::new()).load_seconds(runner, &Settings::standard()).map(|_| ()),
        }
    }

    #[test]
    fn every_deck_kind_fails_at_another_temperature_or_supply() {
        // 27 C where tt has 25 C, and a supply 0.05 V under tt's 1.8 V
        let changes = [
            ("FAKE_TEMP", "300.15", "ngspice ran at 300.150 K (27.000 C) where corner tt has 298.150 K (25.000 C)"),
            ("FAKE_VDD", "1.75", "ngspice ran with a supply of 1.75 V where corner tt has 1.8 V"),
        ];
        for (kind, setup, point) in every_deck_kind() {
            let plain = fake_runner(&format!("deck-kind-{kind}"), &[]);
            run_deck(&setup, &point, &plain).unwrap_or_else(|err| panic!("{kind} deck at the corner: {err}"));
            for (key, value, words) in changes {
                let runner = fake_runner(&format!("deck-kind-{kind}-{key}"), &[(key, value.to_string())]);
                let err = run_deck(&setup, &point, &runner).err().unwrap_or_else(|| panic!("{kind} deck with {key}={value} must fail"));
                println!("{kind} deck with {key}={value}: {err}");
                assert!(err.message.contains(words), "{err}");
            }
        }
    }

    #[test]
    fn point_options_are_judged_just_past_their_read_back_limit_and_a_missing_print_fails() {
        // A point's own reltol of 1e-7 and tt's 298.15 K, each within the read-back share of 1e-5
        let settings = Settings { reltol: 1e-7, ..Settings::standard() };
        let corner = Corner::standard("tt").unwrap();
        let scan_of = |reltol: Option<f64>, temp_kelvin: Option<f64>| measure::Scan {
            lines: Vec::new(),
            failed: BTreeMap::new(),
            transient_seconds: BTreeMap::new(),
            reltol: None,
            temp_kelvin: None,
            supply: None,
            point_options: [(3, measure::Options { reltol, temp_kelvin })].into_iter().collect(),
        };
        let cases = [
            (Some(1.000009e-7), Some(298.15), true),
            (Some(1.000011e-7), Some(298.15), false),
            (Some(0.999989e-7), Some(298.15), false),
            (Some(1e-6), Some(298.15), false),
            (Some(1e-7), Some(298.1529), true),
            (Some(1e-7), Some(298.1531), false),
            (None, Some(298.15), false),
            (Some(1e-7), None, false),
        ];
        for (reltol, temp, passes) in cases {
            let outcome = check_options("deck", &scan_of(reltol, temp), 3, &settings, &corner);
            println!("reltol {reltol:?}, {temp:?} K: {:?}", outcome.as_ref().err().map(|err| err.message.clone()));
            assert_eq!(outcome.is_ok(), passes, "reltol {reltol:?}, {temp:?} K");
        }
        let err = check_options("deck", &scan_of(Some(1e-7), Some(298.15)), 4, &settings, &corner).unwrap_err();
        assert!(err.message.contains("point 4 printed no options"), "{err}");
    }

    #[test]
    fn temperature_and_supply_are_judged_just_past_their_read_back_limit() {
        // The read-back share is 1e-5: 2.98 mK of tt's 298.15 K and 18 uV of its 1.8 V, on either side
        let setup = setup(Library::Hd);
        let cases = [
            ("FAKE_TEMP", "298.1529", true),
            ("FAKE_TEMP", "298.1531", false),
            ("FAKE_TEMP", "298.1471", true),
            ("FAKE_TEMP", "298.1469", false),
            ("FAKE_VDD", "1.800017", true),
            ("FAKE_VDD", "1.800019", false),
            ("FAKE_VDD", "1.799983", true),
            ("FAKE_VDD", "1.799981", false),
        ];
        for (key, value, passes) in cases {
            let runner = fake_runner(&format!("read-back-{key}-{value}"), &[(key, value.to_string())]);
            let outcome = job(&setup, plan()).run(&runner, &Settings::standard());
            println!("{key}={value}: {:?}", outcome.as_ref().err().map(|err| err.message.clone()));
            assert_eq!(outcome.is_ok(), passes, "{key}={value}");
            let load = job(&setup, plan()).load_seconds(&runner, &Settings::standard());
            assert_eq!(load.is_ok(), passes, "load deck with {key}={value}");
        }
    }

    #[test]
    fn deck_with_a_second_temp_line_or_no_supply_line_fails() {
        // A second .temp line after the corner's wins in ngspice, and the stand-in prints the last one
        let setup = setup(Library::Hd);
        let decks = copied_decks("second-temp");
        let text = std::fs::read_to_string(decks.join("table.sp")).unwrap();
        let changed = text.replacen(".temp {temp}\n", ".temp {temp}\n.temp 27\n", 1);
        assert_ne!(text, changed);
        std::fs::write(decks.join("table.sp"), changed).unwrap();
        let mut runner = fake_runner("second-temp", &[]);
        runner.decks = decks;
        for outcome in [job(&setup, plan()).run(&runner, &Settings::standard()).map(|_| ()), job(&setup, plan()).load_seconds(&runner, &Settings::standard()).map(|_| ())] {
            let err = outcome.err().expect("must fail");
            println!("{err}");
            assert!(err.message.contains("ngspice ran at 300.150 K (27.000 C) where corner tt has 298.150 K (25.000 C)"), "{err}");
        }

        // A template that no longer prints the supply
        let decks = copied_decks("no-supply");
        let text = std::fs::read_to_string(decks.join("table.sp")).unwrap();
        let cut: String = text.lines().filter(|line| !line.contains("pinor-supply")).map(|line| format!("{line}\n")).collect();
        assert_ne!(text, cut);
        std::fs::write(decks.join("table.sp"), cut).unwrap();
        let mut runner = fake_runner("no-supply", &[]);
        runner.decks = decks;
        let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("the deck printed no supply"), "{err}");
    }

    #[test]
    fn ramp_read_back_that_differs_from_the_plan_fails_the_deck() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("wrong-ramp", &[("FAKE_MODE", "wrong-ramp".to_string())]);
        let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("ngspice holds ramp_first = 3.333334e-10 where the plan has 1.666666"), "{err}");
    }

    #[test]
    fn ramp_start_read_back_that_differs_from_the_plan_fails_the_deck() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("wrong-start", &[("FAKE_MODE", "wrong-start".to_string())]);
        let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("ngspice holds start_first = 2e-12 where the plan has 1e-12"), "{err}");
    }

    #[test]
    fn ramp_rail_read_back_that_differs_from_the_plan_fails_the_deck() {
        // The rising edge starts at 0 V and ends at the supply
        let setup = setup(Library::Hd);
        for (mode, words) in [("wrong-from", "ngspice holds vfrom_first = 1.8e0 where the plan has 0e0"), ("wrong-to", "ngspice holds vto_first = 0e0 where the plan has 1.8e0")] {
            let runner = fake_runner(mode, &[("FAKE_MODE", mode.to_string())]);
            let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
            println!("{mode}: {err}");
            assert!(err.message.contains(words), "{err}");
        }
    }

    #[test]
    fn stop_time_read_back_that_differs_from_the_plan_fails_the_deck() {
        // A combinational point and a flip-flop point, whose stops are planned apart
        let runner = fake_runner("wrong-stop", &[("FAKE_MODE", "wrong-stop".to_string())]);
        let err = job(&setup(Library::Hd), plan()).run(&runner, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("ngspice holds stop_first = 5.005e-10 where the plan has 1.001"), "{err}");
        let flop = dfrtp(Library::Hd);
        let err = job(&flop, vec![flop_point(PointKind::Table, ArcKind::Clear, false, true)]).run(&runner, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("ngspice holds stop_first = "), "{err}");
    }

    #[test]
    fn capacitance_point_integrates_each_edge_over_its_own_ramp() {
        // Each edge runs its own transient, so both windows start at the ramp's start and end at its end
        let setup = setup(Library::Hd);
        let runner = fake_runner("capacitance-windows", &[]);
        job(&setup, vec![capacitance_point()]).run(&runner, &Settings::standard()).unwrap();
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        let ramp_end = number(1e-12 + setup.ramp_seconds(0.01).unwrap());
        for (edge, source) in [("first", "alter @vin_a[pwl] = [ 0 0 1.000000e-12 0"), ("second", "alter @vin_a[pwl] = [ 0 1.800000e0 1.000000e-12 1.800000e0")] {
            let window = deck.lines().find(|line| line.starts_with(&format!("meas tran q_{edge} "))).expect("a charge measurement");
            println!("{edge} edge: {window}");
            assert_eq!(window, format!("meas tran q_{edge} integ i(vin_a) from=1.000000e-12 to={ramp_end}"));
            assert!(deck.contains(&format!("{source} {ramp_end} ")), "the {edge} edge must ramp over its window");
        }
    }

    #[test]
    fn model_load_deck_runs_an_operating_point_alone() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("load", &[]);
        let seconds = job(&setup, plan()).load_seconds(&runner, &Settings::standard()).unwrap();
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_load.sp")).unwrap();
        println!("load deck took {seconds:.3} s");
        assert!(deck.contains("\nop\nlet held_output = v(out_y)") && !deck.contains("tran "), "{deck}");

        // A deck with an error outside any point fails
        let failing = fake_runner("load-error", &[("FAKE_MODE", "error-outside".to_string())]);
        assert!(job(&setup, plan()).load_seconds(&failing, &Settings::standard()).is_err());
    }

    #[test]
    fn peak_memory_is_that_of_the_deck_process() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("memory", &[("FAKE_ALLOCATE_MB", "200".to_string())]);
        let result = job(&setup, plan()).run(&runner, &Settings::standard()).unwrap();
        let megabytes = result.peak_kb as f64 / 1024.0;
        println!("a deck that holds 200 MB peaked at {megabytes:.0} MB");
        assert!(megabytes > 200.0 && megabytes < 300.0);
    }

    #[test]
    fn short_output_time_runs_again_once_with_its_own_step() {
        // 30 steps of 1 ps are 30 ps: 29.9 ps runs again at 29.9/40 ps, 30.1 ps does not
        let setup = setup(Library::Hd);
        let inside = fake_runner("rerun-inside", &[("FAKE_SLEW_FIRST_S", "30.1e-12".to_string())]);
        let result = job(&setup, plan()).run(&inside, &Settings::standard()).unwrap();
        assert_eq!((result.reruns, result.decks), (0, 1));

        let past = fake_runner("rerun-past", &[("FAKE_SLEW_FIRST_S", "29.9e-12".to_string())]);
        let result = job(&setup, plan()).run(&past, &Settings::standard()).unwrap();
        println!("re-runs {} in {} decks", result.reruns, result.decks);
        assert_eq!((result.reruns, result.decks), (2, 2));
        let kept = result.points[0].as_ref().unwrap().settings;
        assert!(kept.rerun);
        assert!((kept.maxstep[0] - 29.9e-12 / 40.0).abs() < 1e-24, "{:?}", kept.maxstep);
        assert!((kept.maxstep[1] - 50e-12 / 40.0).abs() < 1e-24, "{:?}", kept.maxstep);
        let again = std::fs::read_to_string(past.work.join("worker0/test_1.sp")).unwrap();
        assert!(again.contains(" 0 7.475000e-13\n"), "the re-run must ask for 29.9/40 ps");
    }

    #[test]
    fn output_time_of_zero_fails_its_point_alone() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("zero-output-time", &[("FAKE_SLEW_FIRST_S", "0".to_string())]);
        let result = job(&setup, plan()).run(&runner, &Settings::standard()).unwrap();
        println!("{}", error(&result, 0));
        assert!(error(&result, 0).contains("is not a positive number"), "{}", error(&result, 0));
        assert_eq!(result.decks, 1);
    }

    #[test]
    fn error_beside_valid_values_outside_a_point_fails_the_deck() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("error-outside", &[("FAKE_MODE", "error-outside".to_string())]);
        let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("test_0: line 2: Error: no such device or model name vin_x"), "{err}");
    }

    #[test]
    fn alter_of_a_source_that_does_not_exist_fails_the_deck() {
        let setup = setup(Library::Hd);
        let decks = copied_decks("misnamed");
        let text = std::fs::read_to_string(decks.join("table_point.sp")).unwrap();
        let misnamed = text.replacen("alter @{load_source}[capacitance]", "alter @{load_source}x[capacitance]", 1);
        assert_ne!(text, misnamed);
        std::fs::write(decks.join("table_point.sp"), misnamed).unwrap();
        let mut runner = fake_runner("misnamed", &[]);
        runner.decks = decks;
        let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("no such device or model name cload_yx"), "{err}");
    }

    #[test]
    fn held_value_that_differs_from_the_plan_fails() {
        let setup = setup(Library::Hd);
        let load = fake_runner("wrong-load", &[("FAKE_MODE", "wrong-load".to_string())]);
        let err = job(&setup, plan()).run(&load, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("ngspice holds load_first"), "{err}");
        let side = fake_runner("wrong-side", &[("FAKE_MODE", "wrong-side".to_string())]);
        let err = job(&setup, plan()).run(&side, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("ngspice holds side_b"), "{err}");
    }

    #[test]
    fn side_state_without_every_other_input_fails() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("missing-side", &[]);
        let lacking = DeckPoint { sides: vec![("B".to_string(), true)], ..point(0.1, 0.01, WIDTH) };
        let err = job(&setup, vec![lacking]).run(&runner, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("input C has no level"), "{err}");
    }

    #[test]
    fn held_value_is_judged_just_past_its_limit() {
        for (share, close) in [(0.9e-5, true), (1.1e-5, false)] {
            assert_eq!(held_close(2e-12 * (1.0 + share), 2e-12, 2e-12), close, "share {share}");
            assert_eq!(held_close(2e-12 * (1.0 - share), 2e-12, 2e-12), close, "share -{share}");
            // a rail at 0 V is judged against the supply
            assert_eq!(held_close(1.8 * share, 0.0, 1.8), close, "0 V off by {share} of the supply");
        }
        assert!(!held_close(f64::NAN, 2e-12, 2e-12));
    }

    #[test]
    fn deck_that_leaves_no_log_fails() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("no-log", &[("FAKE_MODE", "no-log".to_string())]);
        let err = job(&setup, plan()).run(&runner, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("left no log"), "{err}");
    }

    #[test]
    fn late_point_is_run_again_alone() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("late-alone", &[("FAKE_SETTLE_S", format!("{:e}", WIDTH))]);
        let points = vec![point(0.1, 0.01, 2.0 * WIDTH), point(0.5, 0.02, 0.5 * WIDTH), point(0.9, 0.03, 2.0 * WIDTH)];
        let result = job(&setup, points).run(&runner, &Settings::standard()).unwrap();
        assert_eq!((result.late_retries, result.decks), (1, 2));
        assert!((0..3).all(|index| (measured(&result, index).cell_fall - 0.020).abs() < 1e-9));
        assert_eq!(result.points[1].as_ref().unwrap().late_retries, 1);
        let retry = std::fs::read_to_string(runner.work.join("worker0/test_1.sp")).unwrap();
        println!("the retry deck holds {} points", retry.matches("rising input").count());
        assert_eq!(retry.matches("rising input").count(), 1);

        // The one point of the retry deck is the late point's own load, 0.02 pF
        let loads: Vec<&str> = retry.lines().filter(|line| line.starts_with("alter @cload_y[capacitance]")).collect();
        println!("retry deck loads {loads:?}");
        assert_eq!(loads, ["alter @cload_y[capacitance] = 2.000000e-14"]);
    }

    #[test]
    fn late_point_doubles_its_window_and_succeeds() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("late", &[("FAKE_SETTLE_S", format!("{:e}", 1.5 * WIDTH))]);
        let result = job(&setup, plan()).run(&runner, &Settings::standard()).unwrap();
        assert_eq!(result.late_retries, 2, "both points must be run again once");
        assert_eq!(result.decks, 2);
        assert!(runner.log.lock().unwrap().iter().any(|line| line.contains("twice the window")));
    }

    #[test]
    fn late_retry_limit_is_judged_just_past_its_limit() {
        let setup = setup(Library::Hd);
        // three doublings reach 8 windows; a point that needs a little more must fail
        let passes = fake_runner("limit-pass", &[("FAKE_SETTLE_S", format!("{:e}", 8.0 * WIDTH))]);
        let result = job(&setup, plan()).run(&passes, &Settings::standard()).unwrap();
        assert!(result.points.iter().all(|point| point.is_ok()));
        let fails = fake_runner("limit-fail", &[("FAKE_SETTLE_S", format!("{:e}", 8.01 * WIDTH))]);
        let result = job(&setup, plan()).run(&fails, &Settings::standard()).unwrap();
        assert!(error(&result, 0).contains("has not crossed"), "{}", error(&result, 0));
    }

    #[test]
    fn point_that_prints_nothing_fails() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("silent", &[("FAKE_MODE", "silent".to_string())]);
        let result = job(&setup, plan()).run(&runner, &Settings::standard()).unwrap();
        assert!(error(&result, 0).contains("printed nothing"), "{}", error(&result, 0));
    }

    #[test]
    fn one_crash_is_retried_with_the_same_deck() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("crash-once", &[("FAKE_MODE", "crash-once".to_string())]);
        assert!(job(&setup, plan()).run(&runner, &Settings::standard()).is_ok());
        assert_eq!(runner.log.lock().unwrap().iter().filter(|line| line.contains("crash retry")).count(), 1);
    }

    #[test]
    fn crash_is_retried_once_and_then_fails() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("crash", &[("FAKE_MODE", "crash".to_string())]);
        assert!(job(&setup, plan()).run(&runner, &Settings::standard()).is_err());
        let log = runner.log.lock().unwrap();
        assert_eq!(log.iter().filter(|line| line.contains("crash retry")).count(), 1);
    }

    #[test]
    fn capacitance_is_charge_over_swing() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("capacitance", &[]);
        let mut points = plan();
        points.push(capacitance_point());
        let result = job(&setup, points).run(&runner, &Settings::standard()).unwrap();
        let (rise, fall) = result.points[2].as_ref().unwrap().capacitance.unwrap();
        // 9 fC over 1.8 V is 5 fF, written in pF
        assert!((rise - 0.005).abs() < 1e-12 && (fall - 0.005).abs() < 1e-12);
    }

    #[test]
    fn capacitance_charge_must_have_the_sign_of_its_edge() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("capacitance-sign", &[("FAKE_CHARGE_SIGN", "-1".to_string())]);
        let result = job(&setup, vec![capacitance_point()]).run(&runner, &Settings::standard()).unwrap();
        assert!(error(&result, 0).contains("drew no charge on the rising edge"), "{}", error(&result, 0));

        assert_eq!(input_charge(-2e-15, 3e-15).unwrap(), (2e-15, 3e-15));
        assert!(input_charge(2e-15, 3e-15).is_err());
        assert!(input_charge(-2e-15, -3e-15).is_err());
        assert!(input_charge(0.0, 3e-15).is_err());
        assert!(input_charge(f64::NAN, 3e-15).is_err());
    }

    #[test]
    fn capacitance_settling_is_judged_just_past_its_limit() {
        let setup = setup(Library::Hd);
        let vdd = setup.corner.vdd;
        let inside = fake_runner("settle-inside", &[("FAKE_CAP_END_OFFSET", format!("{:e}", 0.0099 * vdd))]);
        let result = job(&setup, vec![capacitance_point()]).run(&inside, &Settings::standard()).unwrap();
        assert!(result.points[0].is_ok());
        let past = fake_runner("settle-past", &[("FAKE_CAP_END_OFFSET", format!("{:e}", 0.0101 * vdd))]);
        let result = job(&setup, vec![capacitance_point()]).run(&past, &Settings::standard()).unwrap();
        assert!(error(&result, 0).contains("has not settled on its rail"), "{}", error(&result, 0));
    }

    #[test]
    fn largest_capacitance_takes_rise_and_fall_apart_in_both_orders() {
        let states = [(0.004, 0.007), (0.006, 0.005)];
        assert_eq!(largest_capacitance(&states), Some((0.006, 0.007)));
        let reversed = [states[1], states[0]];
        assert_eq!(largest_capacitance(&reversed), Some((0.006, 0.007)));
        assert_eq!(largest_capacitance(&[]), None);
    }

    // Three-state points of an ebufn_2-like cell: Z = A while TE_B is low

    fn ebufn(library: Library) -> CellSetup {
        CellSetup {
            cell: library.cell_name("ebufn_2"),
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].iter().map(|port| port.to_string()).collect(),
            inputs: vec!["A".to_string(), "TE_B".to_string()],
            outputs: vec!["Z".to_string()],
            three_state: vec!["Z".to_string()],
            functions: vec![output_function("Z", "(A)", Some("(TE_B)"))],
            transistors: 12,
            ..setup(library)
        }
    }

    fn three_state_point(kind: PointKind, arc: ArcKind) -> DeckPoint {
        let sense = if arc == ArcKind::Enable { Sense::Negative } else { Sense::Positive };
        DeckPoint {
            input: "TE_B".to_string(),
            output: "Z".to_string(),
            sides: Vec::new(),
            sense,
            kind,
            arc,
            edge_sides: [vec![("A".to_string(), arc == ArcKind::Enable)], vec![("A".to_string(), arc != ArcKind::Enable)]],
            ..point(0.1, 0.01, WIDTH)
        }
    }

    #[test]
    fn enable_point_holds_the_output_at_the_other_rail_and_maps_first_to_rise() {
        let setup = ebufn(Library::Hd);
        let runner = fake_runner("enable", &[]);
        let result = job(&setup, vec![three_state_point(PointKind::Table, ArcKind::Enable)]).run(&runner, &Settings::standard()).unwrap();
        let enable = measured(&result, 0);
        println!("enable {enable:?}");
        assert!((enable.cell_rise - 0.020).abs() < 1e-9 && (enable.cell_fall - 0.040).abs() < 1e-9, "{enable:?}");
        assert!((enable.rise_transition - 0.030).abs() < 1e-9 && (enable.fall_transition - 0.050).abs() < 1e-9, "{enable:?}");

        // The switch holds Z low for the rise and high for the fall, and opens before TE_B falls
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        assert!(deck.contains("alter @vhold_z[pwl] = [ 0 1.000000e0 1.000000e-12 1.000000e0 2.000000e-12 0.000000e0 ]"), "{deck}");
        assert!(deck.contains("alter @vzsrc_z[pwl] = [ 0 1.800000e0 "), "Z must be held high before its fall");
        assert!(deck.contains("alter @vin_te_b[pwl] = [ 0 1.800000e0 1.100000e-11 1.800000e0"), "TE_B must fall after the release");
        assert!(deck.contains("alter @vin_a[pwl] = [ 0 1.800000e0") && deck.contains("alter @vin_a[pwl] = [ 0 0.000000e0"));
        assert!(deck.contains("shold_z out_z zsrc_z hold_z 0 pinor_switch"));
    }

    #[test]
    fn enable_output_that_does_not_start_at_the_other_rail_fails_just_past_its_limit() {
        let setup = ebufn(Library::Hd);
        let vdd = setup.corner.vdd;
        for (share, passes) in [(0.0099, true), (0.0101, false)] {
            for key in ["FAKE_BEGIN_FIRST", "FAKE_BEGIN_SECOND"] {
                let level = if key == "FAKE_BEGIN_FIRST" { share * vdd } else { (1.0 - share) * vdd };
                let runner = fake_runner(&format!("enable-begin-{key}-{share}"), &[(key, format!("{level:e}"))]);
                let result = job(&setup, vec![three_state_point(PointKind::Table, ArcKind::Enable)]).run(&runner, &Settings::standard()).unwrap();
                println!("{key} at {level} V: {:?}", result.points[0].as_ref().err());
                assert_eq!(result.points[0].is_ok(), passes, "{key} {share}");
                if !passes {
                    assert!(error(&result, 0).contains("does not start at the other rail"), "{}", error(&result, 0));
                }
            }
        }
    }

    #[test]
    fn disable_point_pulls_the_output_to_the_other_rail() {
        let setup = ebufn(Library::Hdll);
        let runner = fake_runner("disable", &[]);
        let result = job(&setup, vec![three_state_point(PointKind::Table, ArcKind::Disable)]).run(&runner, &Settings::standard()).unwrap();
        let disable = measured(&result, 0);
        println!("disable {disable:?}");
        assert!((disable.cell_rise - 0.020).abs() < 1e-9 && (disable.cell_fall - 0.040).abs() < 1e-9);
        assert!((disable.rise_transition - 0.030 / 0.75).abs() < 1e-9, "{disable:?}");
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        assert!(deck.contains("alter @rpull_z[resistance] = 5.000000e4"));
        let (low, high) = deck.split_once("1 to Z").expect("a 1 to Z transient");
        assert!(low.contains("alter @vin_a[pwl] = [ 0 0.000000e0") && high.contains("alter @vin_a[pwl] = [ 0 1.800000e0"), "0 to Z starts with A low");
        assert!(deck.contains("alter @vpull_z[pwl] = [ 0 1.800000e0 1 1.800000e0 ]"), "0 to Z pulls to the supply");
        assert!(deck.contains("alter @vpull_z[pwl] = [ 0 0.000000e0 1 0.000000e0 ]"), "1 to Z pulls to ground");
        assert!(deck.contains("let mark_first = begin_first + 1.800000e-1") && deck.contains("let far_second = begin_second - 1.440000e-1"));
    }

    #[test]
    fn disable_output_that_is_not_driven_fails_just_past_its_limit() {
        // The 10 % mark must not pass mid-rail, so a low output may start at most at 40 % of the supply
        let setup = ebufn(Library::Hd);
        let vdd = setup.corner.vdd;
        for (share, passes) in [(0.399, true), (0.401, false)] {
            for key in ["FAKE_BEGIN_FIRST", "FAKE_BEGIN_SECOND"] {
                let level = if key == "FAKE_BEGIN_FIRST" { share * vdd } else { (1.0 - share) * vdd };
                let runner = fake_runner(&format!("disable-begin-{key}-{share}"), &[(key, format!("{level:e}"))]);
                let result = job(&setup, vec![three_state_point(PointKind::Table, ArcKind::Disable)]).run(&runner, &Settings::standard()).unwrap();
                println!("{key} at {level} V: {:?}", result.points[0].as_ref().err());
                assert_eq!(result.points[0].is_ok(), passes, "{key} {share}");
                if !passes {
                    assert!(error(&result, 0).contains("is not driven"), "{}", error(&result, 0));
                }
            }
        }
    }

    #[test]
    fn disabled_output_that_never_leaves_its_rail_fails_with_a_named_error() {
        let setup = ebufn(Library::Hd);
        let runner = fake_runner("stuck", &[("FAKE_STUCK_DISABLE", "1".to_string())]);
        let result = job(&setup, vec![three_state_point(PointKind::Table, ArcKind::Disable)]).run(&runner, &Settings::standard()).unwrap();
        println!("{}", error(&result, 0));
        assert!(error(&result, 0).contains("Z did not move 10 % of the supply from its driven level after 3 doublings"), "{}", error(&result, 0));
        assert!(result.points[0].as_ref().is_err());
        assert_eq!(result.late_retries, LATE_RETRIES);
    }

    #[test]
    fn disabled_output_is_judged_just_past_its_mark() {
        // The output must move 10 % of the supply, 0.18 V at tt, from where it started
        let setup = ebufn(Library::Hd);
        for (moved, passes) in [(0.181, true), (0.179, false)] {
            let runner = fake_runner(&format!("disable-move-{moved}"), &[("FAKE_DISABLE_MOVE", moved.to_string())]);
            let result = job(&setup, vec![three_state_point(PointKind::Table, ArcKind::Disable)]).run(&runner, &Settings::standard()).unwrap();
            println!("moved {moved} V: {:?}", result.points[0].as_ref().err());
            assert_eq!(result.points[0].is_ok(), passes, "moved {moved} V");
            if !passes {
                assert!(error(&result, 0).contains("did not move 10 % of the supply"), "{}", error(&result, 0));
            }
        }
    }

    #[test]
    fn enabling_edge_of_the_enable_pin_capacitance_is_judged_just_past_its_settling() {
        let setup = ebufn(Library::Hd);
        let vdd = setup.corner.vdd;
        for (share, passes) in [(0.0099, true), (0.0101, false)] {
            let runner = fake_runner(&format!("enable-settle-{share}"), &[("FAKE_CAP_END_OFFSET", format!("{:e}", share * vdd))]);
            let point = DeckPoint {
                sides: vec![("A".to_string(), true)],
                edge_sides: [Vec::new(), Vec::new()],
                driven_high: Some(true),
                ..three_state_point(PointKind::Capacitance, ArcKind::Enable)
            };
            let result = job(&setup, vec![point]).run(&runner, &Settings::standard()).unwrap();
            println!("end {share} of the supply off its rail: {:?}", result.points[0].as_ref().err());
            assert_eq!(result.points[0].is_ok(), passes, "share {share}");
        }
    }

    #[test]
    fn fixture_that_reads_back_another_way_fails_the_deck() {
        let setup = ebufn(Library::Hd);
        let runner = fake_runner("wrong-fixture", &[("FAKE_MODE", "wrong-fixture".to_string())]);
        let err = job(&setup, vec![three_state_point(PointKind::Table, ArcKind::Enable)]).run(&runner, &Settings::standard()).err().expect("must fail");
        println!("{err}");
        assert!(err.message.contains("ngspice holds hold_z_first"), "{err}");
        // A combinational point of the same cell also reads its open fixture back
        let a_point = DeckPoint { input: "A".to_string(), output: "Z".to_string(), sides: vec![("TE_B".to_string(), false)], sense: Sense::Positive, ..point(0.1, 0.01, WIDTH) };
        let err = job(&setup, vec![a_point]).run(&runner, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("ngspice holds hold_z_first"), "{err}");
    }

    #[test]
    fn output_capacitance_is_charge_over_swing_from_the_z_source() {
        let setup = ebufn(Library::Hd);
        let runner = fake_runner("output-capacitance", &[]);
        let point = DeckPoint {
            sides: vec![("A".to_string(), true), ("TE_B".to_string(), true)],
            edge_sides: [Vec::new(), Vec::new()],
            plan: PointPlan { slew: 0.1, load: 0.0, window: WIDTH },
            ..three_state_point(PointKind::OutputCapacitance, ArcKind::Disable)
        };
        let result = job(&setup, vec![point.clone()]).run(&runner, &Settings::standard()).unwrap();
        let (rise, fall) = result.points[0].as_ref().unwrap().capacitance.unwrap();
        println!("Z capacitance rise {rise} fall {fall} pF");
        assert!((rise - 0.005).abs() < 1e-12 && (fall - 0.005).abs() < 1e-12);
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        assert!(deck.contains("meas tran q_first integ i(vzsrc_z)") && deck.contains("i(vzsrc_z)"));
        assert!(deck.contains("alter @vin_te_b[pwl] = [ 0 1.800000e0"), "TE_B must be high, the driver off");

        // A driver that is not off fails, just past the limit and in both directions
        for (current, passes) in [(0.99e-6, true), (1.01e-6, false), (-0.99e-6, true), (-1.01e-6, false)] {
            let runner = fake_runner(&format!("driver-{current}"), &[("FAKE_DRIVER_CURRENT", format!("{current:e}"))]);
            let result = job(&setup, vec![point.clone()]).run(&runner, &Settings::standard()).unwrap();
            assert_eq!(result.points[0].is_ok(), passes, "{current} A");
            if !passes {
                assert!(error(&result, 0).contains("the driver of Z is not off"), "{}", error(&result, 0));
            }
        }

        // A charge of the wrong sign fails
        let runner = fake_runner("output-capacitance-sign", &[("FAKE_CHARGE_SIGN", "-1".to_string())]);
        let result = job(&setup, vec![point]).run(&runner, &Settings::standard()).unwrap();
        assert!(error(&result, 0).contains("drew no charge on the rising edge"), "{}", error(&result, 0));
    }

    #[test]
    fn enable_pin_capacitance_holds_the_output_before_its_enabling_edge() {
        let setup = ebufn(Library::Hd);
        let runner = fake_runner("enable-capacitance", &[]);
        let point = DeckPoint {
            sides: vec![("A".to_string(), true)],
            edge_sides: [Vec::new(), Vec::new()],
            driven_high: Some(true),
            ..three_state_point(PointKind::Capacitance, ArcKind::Enable)
        };
        let result = job(&setup, vec![point]).run(&runner, &Settings::standard()).unwrap();
        let (rise, fall) = result.points[0].as_ref().unwrap().capacitance.unwrap();
        assert!((rise - 0.005).abs() < 1e-12 && (fall - 0.005).abs() < 1e-12);

        // TE_B falls in the second transient and enables, so Z is held low before it and the ramp waits
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        let second = deck.split("falling edge").nth(1).expect("a falling edge");
        println!("{}", second.lines().take(8).collect::<Vec<_>>().join("\n"));
        assert!(second.contains("alter @vhold_z[pwl] = [ 0 1.000000e0"));
        assert!(second.contains("alter @vin_te_b[pwl] = [ 0 1.800000e0 1.100000e-11"));
        let first = deck.split("falling edge").next().unwrap();
        assert!(first.contains("alter @vhold_z[pwl] = [ 0 0.000000e0"), "the disabling edge needs no hold");
    }

    #[test]
    fn non_unate_state_is_refused() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("nonunate", &[]);
        let bad = DeckPoint { sense: Sense::NonUnate, ..point(0.1, 0.01, WIDTH) };
        assert!(job(&setup, vec![bad]).run(&runner, &Settings::standard()).is_err());
    }

    fn dfrtp(library: Library) -> CellSetup {
        CellSetup {
            cell: library.cell_name("dfrtp_1"),
            ports: ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"].iter().map(|port| port.to_string()).collect(),
            inputs: vec!["CLK".to_string(), "D".to_string(), "RESET_B".to_string()],
            outputs: vec!["Q".to_string()],
            functions: vec![output_function("Q", "IQ", None)],
            flip_flop: Some(FlipFlop::dfrtp()),
            transistors: 28,
            ..setup(library)
        }
    }

    const LEAD: f64 = 1.5e-9;

    fn register() -> Register {
        Register { clock: "CLK".to_string(), data: "D".to_string(), clear: "RESET_B".to_string(), clear_high: false }
    }

    /// A point of dfrtp_1's rising_edge arc, or of its clear arc in one clock and data level
    fn flop_point(kind: PointKind, arc: ArcKind, clock: bool, data: bool) -> DeckPoint {
        let base = DeckPoint { kind, arc, register: Some(register()), lead: LEAD, ..point(0.1, 0.01, WIDTH) };
        match arc {
            ArcKind::RisingEdge => DeckPoint {
                input: "CLK".to_string(),
                output: "Q".to_string(),
                sides: vec![("RESET_B".to_string(), true)],
                sense: Sense::Positive,
                edge_sides: [vec![("D".to_string(), true)], vec![("D".to_string(), false)]],
                ..base
            },
            _ => DeckPoint {
                input: "RESET_B".to_string(),
                output: "Q".to_string(),
                sides: vec![("CLK".to_string(), clock), ("D".to_string(), data)],
                sense: Sense::Positive,
                edge_sides: [Vec::new(), Vec::new()],
                ..base
            },
        }
    }

    fn close(found: f64, want: f64) -> bool {
        (found - want).abs() <= 1e-15
    }

    #[test]
    fn rising_edge_point_sets_its_state_with_the_cell_inputs_and_maps_first_to_rise() {
        let setup = dfrtp(Library::Hd);
        let settings = Settings::standard();
        let point = flop_point(PointKind::Table, ArcKind::RisingEdge, false, false);
        let job = job(&setup, vec![point.clone()]);
        let sequences = job.sequences(&settings, &point).unwrap();
        let (start, prepare, ramp) = (1e-12, setup.ramp_seconds(PREPARE_SLEW).unwrap(), setup.ramp_seconds(0.1).unwrap());
        let settle = SETTLE_OUTPUT_TIMES * (WIDTH - ramp);
        println!("prepare {prepare:e} s, ramp {ramp:e} s, settle {settle:e} s, lead {LEAD:e} s");
        for sequence in &sequences {
            println!("  output rises {}: measured {:?}, stop {:e}", sequence.output_rises, sequence.measured, sequence.stop);
            for (pin, wave) in &sequence.waves {
                println!("    {pin}: {wave:?}");
            }
        }

        // The clear is active from DC and released over the first preparing ramp in both
        for sequence in &sequences {
            let clear = &sequence.waves[2];
            assert_eq!(clear.0, "RESET_B");
            assert_eq!(clear.1, vec![(0.0, 0.0), (start, 0.0), (start + prepare, 1.8)]);
        }

        // Q rises on the first clock edge, half a lead after the release, with D high from DC
        let first = &sequences[0];
        assert!(first.output_rises && close(first.measured[0], start + prepare + 0.5 * LEAD));
        assert_eq!(first.waves[1].1, vec![(0.0, 1.8), (start, 1.8)]);

        // Q falls after a loading edge, with D low and the clock at rest a lead before the edge
        let second = &sequences[1];
        let loading = start + prepare + 0.5 * LEAD;
        let changed = loading + prepare + settle;
        let edge = changed + prepare + LEAD;
        assert!(!second.output_rises && close(second.measured[0], edge), "{:?}", second.measured);
        let clock = &second.waves[0].1;
        assert_eq!(clock.len(), 8);
        assert!(close(clock[2].0, loading) && close(clock[4].0, changed) && close(clock[6].0, edge) && close(clock[7].0, edge + ramp));
        let data = &second.waves[1].1;
        assert!(close(data[2].0, changed) && data[3].1 == 0.0);
        assert!(close(second.stop, edge + WIDTH));

        // Through the stand-in, the first transient gives the rise and the second the fall
        let runner = fake_runner("rising-edge", &[]);
        let result = job.run(&runner, &settings).unwrap();
        let measured = measured(&result, 0);
        println!("measured {measured:?}");
        assert!((measured.cell_rise - 0.020).abs() < 1e-9 && (measured.cell_fall - 0.040).abs() < 1e-9);
        assert!((measured.rise_transition - 0.030).abs() < 1e-9 && (measured.fall_transition - 0.050).abs() < 1e-9);
        let kept = result.points[0].as_ref().unwrap().settings;
        assert!(close(kept.start, first.measured[0]) && close(kept.stop, first.stop));
    }

    #[test]
    fn clear_point_runs_one_transient_and_rests_its_inputs_before_the_edge_in_every_level() {
        let setup = dfrtp(Library::Hd);
        let settings = Settings::standard();
        let (start, prepare) = (1e-12, setup.ramp_seconds(PREPARE_SLEW).unwrap());
        let settle = SETTLE_OUTPUT_TIMES * (WIDTH - setup.ramp_seconds(0.1).unwrap());
        let changed = start + prepare + 0.5 * LEAD + prepare + settle;
        for (clock, data) in [(false, false), (false, true), (true, false), (true, true)] {
            let point = flop_point(PointKind::Table, ArcKind::Clear, clock, data);
            let sequences = job(&setup, vec![point.clone()]).sequences(&settings, &point).unwrap();
            assert_eq!(sequences.len(), 1);
            let sequence = &sequences[0];
            let want = changed + prepare + LEAD;
            println!("CLK={} D={}: clear edge at {:e} s, {want:e} s wanted", u8::from(clock), u8::from(data), sequence.measured[0]);
            assert!(close(sequence.measured[0], want) && !sequence.output_rises);
            assert_eq!(sequence.waves[0].1.last().unwrap().1, if clock { 1.8 } else { 0.0 });
            assert_eq!(sequence.waves[1].1.last().unwrap().1, if data { 1.8 } else { 0.0 });
            assert_eq!(sequence.waves[2].1.last().unwrap().1, 0.0);
        }

        // Only the fall is measured, and the rise stays unknown
        let runner = fake_runner("clear", &[]);
        let result = job(&setup, vec![flop_point(PointKind::Table, ArcKind::Clear, false, true)]).run(&runner, &settings).unwrap();
        let measured = measured(&result, 0);
        println!("measured {measured:?}");
        assert!((measured.cell_fall - 0.020).abs() < 1e-9 && (measured.fall_transition - 0.030).abs() < 1e-9);
        assert!(measured.cell_rise.is_nan() && measured.rise_transition.is_nan());
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        assert_eq!(deck.matches("pinor-begin").count(), 1);
        assert_eq!(deck.matches("rusage trantime").count(), 1);
    }

    #[test]
    fn flip_flop_output_off_its_state_before_the_edge_fails_just_past_its_limit() {
        // The output must lie within 1 % of the supply of its rail, 18 mV at tt, on either edge
        let setup = dfrtp(Library::Hd);
        for (offset, passes) in [("0.0179", true), ("0.0181", false)] {
            for (arc, words) in [(ArcKind::RisingEdge, "(0.0181 V where 0 V)"), (ArcKind::Clear, "(1.7819 V where 1.8 V)")] {
                let runner = fake_runner(&format!("flop-begin-{offset}-{arc:?}"), &[("FAKE_Q_BEGIN", offset.to_string())]);
                let result = job(&setup, vec![flop_point(PointKind::Table, arc, false, false)]).run(&runner, &Settings::standard()).unwrap();
                println!("{arc:?}, Q {offset} V off its rail: {:?}", result.points[0].as_ref().map(|done| done.measured).map_err(|err| err.message.clone()));
                match (&result.points[0], passes) {
                    (Ok(_), true) => {}
                    (Err(err), false) => assert!(err.message.contains(&format!("Q did not reach its state before the measured edge {words} after 3 doublings")), "{err}"),
                    (other, _) => panic!("{arc:?} with Q {offset} V off: {other:?}"),
                }
            }
        }
    }

    #[test]
    fn flip_flop_output_that_moves_before_its_input_fails_with_a_named_error() {
        let setup = dfrtp(Library::Hd);
        let runner = fake_runner("flop-early", &[("FAKE_Q_EARLY", "1".to_string())]);
        let result = job(&setup, vec![flop_point(PointKind::Table, ArcKind::RisingEdge, false, false)]).run(&runner, &Settings::standard()).unwrap();
        let err = error(&result, 0);
        println!("{err}");
        assert!(err.contains("Q moved before the CLK edge: it crossed -2e-11 s after it"), "{err}");
    }

    #[test]
    fn flip_flop_pins_give_rise_and_fall_charge_from_their_own_edges() {
        let setup = dfrtp(Library::Hdll);
        let runner = fake_runner("flop-capacitance", &[]);
        let clock = DeckPoint {
            sides: vec![("RESET_B".to_string(), true), ("D".to_string(), true)],
            edge_sides: [Vec::new(), Vec::new()],
            ..flop_point(PointKind::Capacitance, ArcKind::RisingEdge, false, false)
        };
        let data = DeckPoint {
            input: "D".to_string(),
            sides: vec![("CLK".to_string(), true), ("RESET_B".to_string(), true)],
            ..clock.clone()
        };
        let clear = flop_point(PointKind::Capacitance, ArcKind::Clear, true, false);
        let result = job(&setup, vec![clock, data, clear]).run(&runner, &Settings::standard()).unwrap();
        let scale = 1e-12 * 1.8;
        for (index, pin) in ["CLK", "D", "RESET_B"].iter().enumerate() {
            let capacitance = result.points[index].as_ref().unwrap().capacitance.unwrap();
            println!("{pin}: rise {} pF, fall {} pF", capacitance.0, capacitance.1);
            assert!((capacitance.0 - 9e-15 / scale).abs() < 1e-12 && (capacitance.1 - 9e-15 / scale).abs() < 1e-12);
        }
        let deck = std::fs::read_to_string(runner.work.join("worker0/test_0.sp")).unwrap();
        assert_eq!(deck.matches("pinor-begin").count(), 3);

        // A charge of the wrong sign fails
        let turned = fake_runner("flop-capacitance-sign", &[("FAKE_CHARGE_SIGN", "-1".to_string())]);
        let clear = flop_point(PointKind::Capacitance, ArcKind::Clear, false, false);
        let result = job(&setup, vec![clear]).run(&turned, &Settings::standard()).unwrap();
        let err = error(&result, 0);
        println!("{err}");
        assert!(err.contains("drew no charge on the rising edge"), "{err}");
    }

    #[test]
    fn flip_flop_waveform_that_reads_back_another_way_fails_the_deck() {
        let setup = dfrtp(Library::Hd);
        let runner = fake_runner("flop-wrong-wave", &[("FAKE_MODE", "wrong-side".to_string())]);
        let err = job(&setup, vec![flop_point(PointKind::Table, ArcKind::RisingEdge, false, false)])
            .run(&runner, &Settings::standard())
            .err()
            .expect("must fail");
        println!("{err}");
        assert!(err.message.contains("ngspice holds wave_"), "{err}");

        // A point without its flip-flop fails alone
        let runner = fake_runner("flop-no-register", &[]);
        let point = DeckPoint { register: None, ..flop_point(PointKind::Table, ArcKind::Clear, false, false) };
        let err = job(&setup, vec![point]).run(&runner, &Settings::standard()).err().expect("must fail");
        assert!(err.message.contains("has no flip-flop"), "{err}");
    }

    #[test]
    fn flip_flop_delay_is_judged_just_past_zero() {
        // A delay of nothing is a Q that moved with its input, and the least positive one passes
        let setup = dfrtp(Library::Hd);
        for (delay, passes) in [("0", false), ("1e-15", true)] {
            let runner = fake_runner(&format!("flop-delay-{delay}"), &[("FAKE_Q_DELAY", delay.to_string())]);
            let result = job(&setup, vec![flop_point(PointKind::Table, ArcKind::Clear, true, true)]).run(&runner, &Settings::standard()).unwrap();
            println!("delay {delay} s: {:?}", result.points[0].as_ref().map(|done| done.measured).map_err(|err| err.message.clone()));
            assert_eq!(result.points[0].is_ok(), passes, "delay {delay} s");
        }
    }

    #[test]
    fn flip_flop_point_with_a_missing_or_silent_measurement_fails() {
        let setup = dfrtp(Library::Hd);

        // A template that no longer reads the output before the edge
        let decks = copied_decks("flop-no-begin");
        let text = std::fs::read_to_string(decks.join("sequential_point.sp")).unwrap();
        let cut: String = text.lines().filter(|line| !line.starts_with("meas tran begin_")).map(|line| format!("{line}\n")).collect();
        std::fs::write(decks.join("sequential_point.sp"), cut).unwrap();
        let mut runner = fake_runner("flop-no-begin", &[]);
        runner.decks = decks;
        let result = job(&setup, vec![flop_point(PointKind::Table, ArcKind::RisingEdge, false, false)]).run(&runner, &Settings::standard()).unwrap();
        let err = error(&result, 0);
        println!("{err}");
        assert!(err.contains("'begin_first' printed no number"), "{err}");

        // A point that prints nothing
        let silent = fake_runner("flop-silent", &[("FAKE_SILENT_ARC", "RESET_B->Q".to_string())]);
        let result = job(&setup, vec![flop_point(PointKind::Table, ArcKind::Clear, false, true)]).run(&silent, &Settings::standard()).unwrap();
        let err = error(&result, 0);
        println!("{err}");
        assert!(err.contains("printed nothing"), "{err}");
    }
}

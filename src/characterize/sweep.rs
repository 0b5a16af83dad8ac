// Table decks for one side state

use std::path::PathBuf;

use crate::characterize::refine::Measured;
use crate::kit::header::Header;
use crate::kit::{Corner, Library};
use crate::liberty::Sense;
use crate::spice::deck::{self, Values, number};
use crate::spice::measure;
use crate::spice::runner::Runner;
use crate::{Error, Result};

/// Doublings of the edge window for a point whose output has not settled
pub const LATE_RETRIES: usize = 3;

/// Share of the supply within which the output counts as settled for the capacitance point
pub const SETTLED_SHARE: f64 = 0.01;

/// Simulator settings of a table deck.
#[derive(Clone, Debug, PartialEq)]
pub struct Settings {
    pub step: f64,
    pub maxstep: f64,
    pub reltol: f64,
    pub start_steps: f64,
}

impl Settings {
    /// A 1 ps step and maximum step and reltol 1e-4; the input ramp starts one step in.
    pub fn base() -> Settings {
        Settings { step: 1e-12, maxstep: 1e-12, reltol: 1e-4, start_steps: 1.0 }
    }
}

/// A cell ready to simulate at one corner.
pub struct CellSetup {
    pub library: Library,
    pub corner: Corner,
    pub header: Header,
    pub cell: String,
    pub ports: Vec<String>,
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
}

/// One side state of one pin pair.
pub struct StateJob<'a> {
    pub setup: &'a CellSetup,
    pub input: String,
    pub output: String,
    pub sides: Vec<(String, bool)>,
    pub sense: Sense,
    pub label: String,
}

/// One point: index ramp and load in library units, and the time from the ramp's start to the
/// stop of each edge's transient, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PointPlan {
    pub slew: f64,
    pub load: f64,
    pub window: f64,
}

pub struct StateResult {
    pub measured: Vec<Measured>,
    pub capacitance: Option<(f64, f64)>,
    pub seconds: f64,
    pub peak_kb: u64,
    pub decks: usize,
    pub late_retries: usize,
}

const CAPACITANCE_POINT: usize = 999_999;

/// ngspice echoes six significant digits, so a value it holds may differ from the plan by this share
const HELD_SHARE: f64 = 1e-5;

impl StateJob<'_> {
    fn rising_output_first(&self) -> Result<bool> {
        match self.sense {
            Sense::Positive => Ok(true),
            Sense::Negative => Ok(false),
            Sense::NonUnate => Err(Error::new(format!("{}: a side state must have one sense", self.label))),
        }
    }

    /// Compare the ramp, supplies, load and side inputs that ngspice holds after its `alterparam`
    /// lines with the plan.
    fn check_held(&self, line: &measure::EchoLine, plan: &PointPlan, vdd: f64) -> Result<()> {
        let ramp = self.setup.ramp_seconds(plan.slew)?;
        let load = plan.load * self.setup.header.cap_scale_f();
        let mut expected: Vec<(String, f64, f64)> = Vec::new();
        for (edge, from, to) in [("first", 0.0, vdd), ("second", vdd, 0.0)] {
            expected.push((format!("ramp_{edge}"), ramp, ramp));
            expected.push((format!("load_{edge}"), load, load));
            expected.push((format!("vfrom_{edge}"), from, vdd));
            expected.push((format!("vto_{edge}"), to, vdd));
        }
        for (pin, high) in &self.sides {
            expected.push((side_node(pin), if *high { vdd } else { 0.0 }, vdd));
        }
        for (key, planned, scale) in expected {
            let held = line.require(&key)?;
            if !held_close(held, planned, scale) {
                return Err(Error::new(format!("ngspice holds {key} = {held:e} where the plan has {planned:e}")));
            }
        }
        Ok(())
    }

    fn port_nodes(&self) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.setup.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                name if name == self.input => "in".to_string(),
                name if name == self.output => "out".to_string(),
                name if self.sides.iter().any(|(side, _)| side == name) => side_node(name),
                name => return Err(Error::new(format!("{}: port {name} has no connection in the table deck", self.label))),
            };
            nodes.push(node);
        }
        Ok(nodes.join(" "))
    }

    fn deck_text(&self, decks: &std::path::Path, settings: &Settings, points: &[(usize, PointPlan)], capacitance: Option<PointPlan>) -> Result<String> {
        let setup = self.setup;
        let header = &setup.header;
        let vdd = setup.corner.vdd;
        let rise_first = self.rising_output_first()?;
        let table = deck::load_template(decks, "table.sp")?;
        let point_template = deck::load_template(decks, "table_point.sp")?;
        let capacitance_template = deck::load_template(decks, "capacitance_point.sp")?;

        let (edge_out_first, edge_out_second) = if rise_first { ("rise", "fall") } else { ("fall", "rise") };
        let slew_from_to = |edge: &str| {
            let (lower, upper) = if edge == "rise" {
                (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
            } else {
                (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
            };
            if edge == "rise" { (lower * vdd / 100.0, upper * vdd / 100.0) } else { (upper * vdd / 100.0, lower * vdd / 100.0) }
        };
        let out_threshold = |edge: &str| {
            if edge == "rise" { header.output_threshold_pct_rise * vdd / 100.0 } else { header.output_threshold_pct_fall * vdd / 100.0 }
        };
        let start = settings.start_steps * settings.step;

        let read_sides: Vec<String> = self
            .sides
            .iter()
            .map(|(pin, _)| format!("let {0} = @v{0}[dc]", side_node(pin)))
            .collect();
        let read_sides = read_sides.join("\n");
        let echo_sides: String = self.sides.iter().map(|(pin, _)| format!(" {0}=$&{0}", side_node(pin))).collect();

        let (from_first, to_first) = slew_from_to(edge_out_first);
        let (from_second, to_second) = slew_from_to(edge_out_second);
        let mut blocks = String::new();
        for (index, plan) in points {
            let stop = start + plan.window;
            let mut values = Values::new();
            values.insert("index", index.to_string());
            values.insert("ramp", number(setup.ramp_seconds(plan.slew)?));
            values.insert("load", number(plan.load * header.cap_scale_f()));
            values.insert("vdd", number(vdd));
            values.insert("step", number(settings.step));
            values.insert("maxstep", number(settings.maxstep));
            values.insert("stop", number(stop));
            values.insert("t_end", number(end_time(start, plan.window)));
            values.insert("v_in_first", number(header.input_threshold_pct_rise * vdd / 100.0));
            values.insert("v_in_second", number(header.input_threshold_pct_fall * vdd / 100.0));
            values.insert("v_out_first", number(out_threshold(edge_out_first)));
            values.insert("v_out_second", number(out_threshold(edge_out_second)));
            values.insert("edge_out_first", edge_out_first.to_string());
            values.insert("edge_out_second", edge_out_second.to_string());
            values.insert("v_slew_from_first", number(from_first));
            values.insert("v_slew_to_first", number(to_first));
            values.insert("v_slew_from_second", number(from_second));
            values.insert("v_slew_to_second", number(to_second));
            values.insert("read_sides", read_sides.clone());
            values.insert("echo_sides", echo_sides.clone());
            blocks.push_str(&deck::fill(&point_template, &values)?);
        }
        if let Some(plan) = capacitance {
            let mut values = Values::new();
            values.insert("index", CAPACITANCE_POINT.to_string());
            values.insert("ramp", number(setup.ramp_seconds(plan.slew)?));
            values.insert("load", number(plan.load * header.cap_scale_f()));
            values.insert("vdd", number(vdd));
            values.insert("step", number(settings.step));
            values.insert("maxstep", number(settings.maxstep));
            values.insert("stop", number(start + plan.window));
            values.insert("t_end", number(end_time(start, plan.window)));
            values.insert("read_sides", read_sides.clone());
            values.insert("echo_sides", echo_sides.clone());
            blocks.push_str(&deck::fill(&capacitance_template, &values)?);
        }

        let sides: Vec<String> = self
            .sides
            .iter()
            .map(|(pin, high)| {
                let node = side_node(pin);
                format!("v{node} {node} 0 {}", if *high { number(vdd) } else { number(0.0) })
            })
            .collect();

        let mut values = Values::new();
        values.insert("cell", setup.cell.clone());
        values.insert("arc", format!("{}->{}", self.input, self.output));
        values.insert("state", if self.sides.is_empty() { "-".to_string() } else { self.label.clone() });
        values.insert("sense", self.sense.liberty_name().to_string());
        values.insert("models", setup.models.display().to_string());
        values.insert("section", setup.corner.section.clone());
        values.insert("netlist", setup.netlist.display().to_string());
        values.insert("temp", number(setup.corner.temp));
        values.insert("reltol", format!("{:e}", settings.reltol));
        values.insert("start", number(start));
        values.insert("vdd", number(vdd));
        values.insert("sides", sides.join("\n"));
        values.insert("ports", self.port_nodes()?);
        values.insert("points", blocks);
        deck::fill(&table, &values)
    }

    /// Simulate every point of the list for this state. A point whose output has not crossed its
    /// last slew threshold by the stop time is run again with twice the window, at most
    /// LATE_RETRIES times.
    pub fn run(&self, runner: &Runner, settings: &Settings, points: &[PointPlan], capacitance: Option<PointPlan>) -> Result<StateResult> {
        let header = &self.setup.header;
        let vdd = self.setup.corner.vdd;
        let rise_first = self.rising_output_first()?;
        let (rail_first, rail_second) = if rise_first { (vdd, 0.0) } else { (0.0, vdd) };
        let derate = self.setup.derate();
        let time_scale = header.time_scale_s();
        let cap_scale = header.cap_scale_f();

        // Last threshold of each output edge
        let rise_last = header.slew_upper_threshold_pct_rise * vdd / 100.0;
        let fall_last = header.slew_lower_threshold_pct_fall * vdd / 100.0;
        let crossed = |value: f64, rising: bool| if rising { value >= rise_last } else { value <= fall_last };

        let mut plans: Vec<(usize, PointPlan)> = points.iter().copied().enumerate().collect();
        let mut capacitance_plan = capacitance;
        let mut measured: Vec<Option<Measured>> = vec![None; points.len()];
        let mut capacitance_value = None;
        let mut result = StateResult { measured: Vec::new(), capacitance: None, seconds: 0.0, peak_kb: 0, decks: 0, late_retries: 0 };

        for attempt in 0..=LATE_RETRIES {
            if plans.is_empty() && capacitance_plan.is_none() {
                break;
            }
            let name = format!("{}_{}", sanitize(&self.label), attempt);
            let text = self.deck_text(&runner.decks, settings, &plans, capacitance_plan)?;
            let run = runner.run(&name, &text)?;
            result.seconds += run.seconds;
            result.peak_kb = result.peak_kb.max(run.peak_kb);
            result.decks += 1;

            let scan = measure::scan(&run.log, &name)?;
            let mut late = Vec::new();
            let mut late_capacitance = None;
            for (index, plan) in &plans {
                let line = scan
                    .line(*index)
                    .ok_or_else(|| Error::new(format!("{}: point {index} printed nothing", self.label)))?;
                let (edge_first, edge_second) = if rise_first { ("rise", "fall") } else { ("fall", "rise") };
                let at = format!("at ramp {} and load {} (point {index})", plan.slew, plan.load);
                let value = |key: &str, edge: &str| -> Result<f64> {
                    line.require(key)
                        .map_err(|err| Error::new(format!("{}: output {edge} {at}: {err}{}", self.label, ngspice_said(&scan, *index))))
                };
                self.check_held(line, plan, vdd).map_err(|err| Error::new(format!("{}: {at}: {err}", self.label)))?;
                let end_first = value("end_first", edge_first)?;
                let end_second = value("end_second", edge_second)?;
                if !crossed(end_first, rise_first) || !crossed(end_second, !rise_first) {
                    late.push((*index, PointPlan { window: 2.0 * plan.window, ..*plan }));
                    continue;
                }
                if scan.failed.contains_key(index) {
                    return Err(Error::new(format!("{}: {at}: a measurement failed{}", self.label, ngspice_said(&scan, *index))));
                }
                let d_first = value("d_first", edge_first)? / time_scale;
                let s_first = value("s_first", edge_first)? / time_scale / derate;
                let d_second = value("d_second", edge_second)? / time_scale;
                let s_second = value("s_second", edge_second)? / time_scale / derate;
                measured[*index] = Some(if rise_first {
                    Measured { cell_rise: d_first, rise_transition: s_first, cell_fall: d_second, fall_transition: s_second }
                } else {
                    Measured { cell_fall: d_first, fall_transition: s_first, cell_rise: d_second, rise_transition: s_second }
                });
            }
            if let Some(plan) = capacitance_plan {
                let line = scan
                    .line(CAPACITANCE_POINT)
                    .ok_or_else(|| Error::new(format!("{}: the capacitance point printed nothing", self.label)))?;
                let value = |key: &str| {
                    line.require(key).map_err(|err| {
                        Error::new(format!("{}: capacitance: {err}{}", self.label, ngspice_said(&scan, CAPACITANCE_POINT)))
                    })
                };
                self.check_held(line, &plan, vdd).map_err(|err| Error::new(format!("{}: capacitance: {err}", self.label)))?;
                if settled(value("end_first")?, rail_first, vdd) && settled(value("end_second")?, rail_second, vdd) {
                    if scan.failed.contains_key(&CAPACITANCE_POINT) {
                        return Err(Error::new(format!(
                            "{}: capacitance: a measurement failed{}",
                            self.label,
                            ngspice_said(&scan, CAPACITANCE_POINT)
                        )));
                    }
                    let charge = input_charge(value("q_first")?, value("q_second")?)
                        .map_err(|err| Error::new(format!("{}: capacitance: {err}", self.label)))?;
                    capacitance_value = Some((charge.0 / vdd / cap_scale, charge.1 / vdd / cap_scale));
                } else {
                    late_capacitance = Some(PointPlan { window: 2.0 * plan.window, ..plan });
                }
            }

            let late_count = late.len() + usize::from(late_capacitance.is_some());
            if late_count > 0 {
                if attempt == LATE_RETRIES {
                    let (index, plan) = late
                        .first()
                        .copied()
                        .unwrap_or_else(|| (CAPACITANCE_POINT, late_capacitance.expect("late capacitance point")));
                    return Err(Error::new(format!(
                        "{}: output has not crossed its last threshold at ramp {} and load {} (point {index}) after {LATE_RETRIES} doublings",
                        self.label, plan.slew, plan.load
                    )));
                }
                result.late_retries += late_count;
                runner.note(format!(
                    "{}: {late_count} points had not crossed their last threshold by the stop time, running them again with twice the window",
                    self.label
                ));
            }
            plans = late;
            capacitance_plan = late_capacitance;
        }

        result.measured = measured
            .into_iter()
            .enumerate()
            .map(|(index, value)| value.ok_or_else(|| Error::new(format!("{}: point {index} has no result", self.label))))
            .collect::<Result<_>>()?;
        result.capacitance = capacitance_value;
        Ok(result)
    }
}

fn side_node(pin: &str) -> String {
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

fn held_close(held: f64, planned: f64, scale: f64) -> bool {
    (held - planned).abs() <= HELD_SHARE * planned.abs().max(scale)
}

/// Read the output a little before the stop time, where every transient has a point.
fn end_time(start: f64, window: f64) -> f64 {
    start + 0.995 * window
}

fn sanitize(label: &str) -> String {
    label.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::kit_header;
    use std::path::Path;

    fn setup(library: Library) -> CellSetup {
        let corner = Corner::standard("tt").unwrap();
        CellSetup {
            library,
            header: kit_header(library, &corner).unwrap(),
            corner,
            cell: library.cell_name("nand3_2"),
            ports: ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|port| port.to_string()).collect(),
            netlist: PathBuf::from("nand3_2.sp"),
            models: PathBuf::from("models.lib"),
            transistors: 12,
        }
    }

    fn job(setup: &CellSetup) -> StateJob<'_> {
        StateJob {
            setup,
            input: "A".to_string(),
            output: "Y".to_string(),
            sides: vec![("B".to_string(), true), ("C".to_string(), true)],
            sense: Sense::Negative,
            label: "test".to_string(),
        }
    }

    fn fake_runner(name: &str, settings: &[(&str, String)]) -> Runner {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let work = std::env::temp_dir().join(format!("pinor-sweep-{name}-{}", std::process::id()));
        let mut runner = Runner::new(&root.join("decks"), &work);
        runner.program = root.join("tests/cases/spice/fake_ngspice.py").display().to_string();
        runner.environment = settings.iter().map(|(key, value)| (key.to_string(), value.clone())).collect();
        runner
    }

    const WIDTH: f64 = 1e-9;

    fn plan() -> Vec<PointPlan> {
        vec![PointPlan { slew: 0.1, load: 0.01, window: WIDTH }, PointPlan { slew: 0.5, load: 0.02, window: WIDTH }]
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
            let result = job(&setup).run(&runner, &Settings::base(), &plan(), None).unwrap();
            let derate = setup.derate();
            let first = result.measured[0];
            assert!((first.cell_fall - 0.020).abs() < 1e-9);
            assert!((first.cell_rise - 0.040).abs() < 1e-9);
            assert!((first.fall_transition - 0.030 / derate).abs() < 1e-9);
            assert!((first.rise_transition - 0.050 / derate).abs() < 1e-9);
            assert_eq!(result.late_retries, 0);
        }
    }

    #[test]
    fn positive_arc_maps_first_edge_to_rise() {
        let setup = setup(Library::Hdll);
        let runner = fake_runner("positive", &[]);
        let mut positive = job(&setup);
        positive.sense = Sense::Positive;
        let result = positive.run(&runner, &Settings::base(), &plan(), None).unwrap();
        let first = result.measured[0];
        let derate = setup.derate();
        assert!((first.cell_rise - 0.020).abs() < 1e-9, "{first:?}");
        assert!((first.cell_fall - 0.040).abs() < 1e-9, "{first:?}");
        assert!((first.rise_transition - 0.030 / derate).abs() < 1e-9, "{first:?}");
        assert!((first.fall_transition - 0.050 / derate).abs() < 1e-9, "{first:?}");
    }

    #[test]
    fn error_beside_valid_values_outside_a_point_fails_the_deck() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("error-outside", &[("FAKE_MODE", "error-outside".to_string())]);
        let err = job(&setup).run(&runner, &Settings::base(), &plan(), None).err().expect("must fail");
        assert!(err.message.contains("test_0: line 2: Error: parameter 'lod' not found"), "{err}");
    }

    #[test]
    fn held_value_that_differs_from_the_plan_fails() {
        let setup = setup(Library::Hd);
        let load = fake_runner("wrong-load", &[("FAKE_MODE", "wrong-load".to_string())]);
        let err = job(&setup).run(&load, &Settings::base(), &plan(), None).err().expect("must fail");
        assert!(err.message.contains("ngspice holds load_first"), "{err}");
        let side = fake_runner("wrong-side", &[("FAKE_MODE", "wrong-side".to_string())]);
        let err = job(&setup).run(&side, &Settings::base(), &plan(), None).err().expect("must fail");
        assert!(err.message.contains("ngspice holds side_b"), "{err}");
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
        let err = job(&setup).run(&runner, &Settings::base(), &plan(), None).err().expect("must fail");
        assert!(err.message.contains("left no log"), "{err}");
    }

    #[test]
    fn late_point_is_run_again_alone() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("late-alone", &[("FAKE_SETTLE_S", format!("{:e}", WIDTH))]);
        let points = vec![
            PointPlan { slew: 0.1, load: 0.01, window: 2.0 * WIDTH },
            PointPlan { slew: 0.5, load: 0.02, window: 0.5 * WIDTH },
            PointPlan { slew: 0.9, load: 0.03, window: 2.0 * WIDTH },
        ];
        let result = job(&setup).run(&runner, &Settings::base(), &points, None).unwrap();
        assert_eq!((result.late_retries, result.decks), (1, 2));
        assert_eq!(result.measured.len(), 3);
        assert!(result.measured.iter().all(|measured| (measured.cell_fall - 0.020).abs() < 1e-9));
        let retry = std::fs::read_to_string(runner.work.join("worker0/test_1.sp")).unwrap();
        assert!(retry.contains("* point 1:") && !retry.contains("* point 0:") && !retry.contains("* point 2:"));
    }

    #[test]
    fn late_point_doubles_its_window_and_succeeds() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("late", &[("FAKE_SETTLE_S", format!("{:e}", 1.5 * WIDTH))]);
        let result = job(&setup).run(&runner, &Settings::base(), &plan(), None).unwrap();
        assert_eq!(result.late_retries, 2, "both points must be run again once");
        assert_eq!(result.decks, 2);
        assert!(runner.log.lock().unwrap().iter().any(|line| line.contains("twice the window")));
    }

    #[test]
    fn late_retry_limit_is_judged_just_past_its_limit() {
        let setup = setup(Library::Hd);
        // three doublings reach 8 windows; a point that needs a little more must fail
        let passes = fake_runner("limit-pass", &[("FAKE_SETTLE_S", format!("{:e}", 8.0 * WIDTH))]);
        assert!(job(&setup).run(&passes, &Settings::base(), &plan(), None).is_ok());
        let fails = fake_runner("limit-fail", &[("FAKE_SETTLE_S", format!("{:e}", 8.01 * WIDTH))]);
        let err = job(&setup).run(&fails, &Settings::base(), &plan(), None).err().expect("must fail");
        assert!(err.message.contains("has not crossed"), "{err}");
    }

    #[test]
    fn deck_that_prints_nothing_fails() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("silent", &[("FAKE_MODE", "silent".to_string())]);
        let err = job(&setup).run(&runner, &Settings::base(), &plan(), None).err().expect("must fail");
        assert!(err.message.contains("printed nothing"), "{err}");
    }

    #[test]
    fn one_crash_is_retried_with_the_same_deck() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("crash-once", &[("FAKE_MODE", "crash-once".to_string())]);
        assert!(job(&setup).run(&runner, &Settings::base(), &plan(), None).is_ok());
        assert_eq!(runner.log.lock().unwrap().iter().filter(|line| line.contains("crash retry")).count(), 1);
    }

    #[test]
    fn crash_is_retried_once_and_then_fails() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("crash", &[("FAKE_MODE", "crash".to_string())]);
        assert!(job(&setup).run(&runner, &Settings::base(), &plan(), None).is_err());
        let log = runner.log.lock().unwrap();
        assert_eq!(log.iter().filter(|line| line.contains("crash retry")).count(), 1);
    }

    #[test]
    fn capacitance_is_charge_over_swing() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("capacitance", &[]);
        let point = PointPlan { slew: 0.01, load: 0.0005, window: WIDTH };
        let result = job(&setup).run(&runner, &Settings::base(), &plan(), Some(point)).unwrap();
        let (rise, fall) = result.capacitance.unwrap();
        // 9 fC over 1.8 V is 5 fF, written in pF
        assert!((rise - 0.005).abs() < 1e-12 && (fall - 0.005).abs() < 1e-12);
    }

    #[test]
    fn capacitance_charge_must_have_the_sign_of_its_edge() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("capacitance-sign", &[("FAKE_CHARGE_SIGN", "-1".to_string())]);
        let point = PointPlan { slew: 0.01, load: 0.0005, window: WIDTH };
        let err = job(&setup).run(&runner, &Settings::base(), &[], Some(point)).err().expect("must fail");
        assert!(err.message.contains("drew no charge on the rising edge"), "{err}");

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
        let point = PointPlan { slew: 0.01, load: 0.0005, window: WIDTH };
        let inside = fake_runner("settle-inside", &[("FAKE_CAP_END_OFFSET", format!("{:e}", 0.0099 * vdd))]);
        assert!(job(&setup).run(&inside, &Settings::base(), &[], Some(point)).is_ok());
        let past = fake_runner("settle-past", &[("FAKE_CAP_END_OFFSET", format!("{:e}", 0.0101 * vdd))]);
        let err = job(&setup).run(&past, &Settings::base(), &[], Some(point)).err().expect("must fail");
        assert!(err.message.contains("has not crossed"), "{err}");
    }

    #[test]
    fn largest_capacitance_takes_rise_and_fall_apart_in_both_orders() {
        let states = [(0.004, 0.007), (0.006, 0.005)];
        assert_eq!(largest_capacitance(&states), Some((0.006, 0.007)));
        let reversed = [states[1], states[0]];
        assert_eq!(largest_capacitance(&reversed), Some((0.006, 0.007)));
        assert_eq!(largest_capacitance(&[]), None);
    }

    #[test]
    fn non_unate_state_is_refused() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("nonunate", &[]);
        let mut bad = job(&setup);
        bad.sense = Sense::NonUnate;
        assert!(bad.run(&runner, &Settings::base(), &plan(), None).is_err());
    }
}

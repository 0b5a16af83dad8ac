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

impl StateJob<'_> {
    fn rising_output_first(&self) -> Result<bool> {
        match self.sense {
            Sense::Positive => Ok(true),
            Sense::Negative => Ok(false),
            Sense::NonUnate => Err(Error::new(format!("{}: a side state must have one sense", self.label))),
        }
    }

    fn port_nodes(&self) -> Result<String> {
        let mut nodes = Vec::new();
        for port in &self.setup.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                name if name == self.input => "in".to_string(),
                name if name == self.output => "out".to_string(),
                name if self.sides.iter().any(|(side, _)| side == name) => format!("side_{}", name.to_lowercase()),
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
            blocks.push_str(&deck::fill(&capacitance_template, &values)?);
        }

        let sides: Vec<String> = self
            .sides
            .iter()
            .map(|(pin, high)| {
                let node = format!("side_{}", pin.to_lowercase());
                format!("v{node} {node} 0 {}", if *high { number(vdd) } else { number(0.0) })
            })
            .collect();

        let mut values = Values::new();
        values.insert("cell", setup.cell.clone());
        values.insert("arc", format!("{}->{}", self.input, self.output));
        values.insert("state", if self.sides.is_empty() { "-".to_string() } else { self.label.clone() });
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

            let lines = measure::parse(&run.stdout)?;
            let mut late = Vec::new();
            let mut late_capacitance = None;
            for (index, plan) in &plans {
                let line = lines
                    .iter()
                    .find(|line| line.point == *index)
                    .ok_or_else(|| Error::new(format!("{}: point {index} printed nothing", self.label)))?;
                let (edge_first, edge_second) = if rise_first { ("rise", "fall") } else { ("fall", "rise") };
                let value = |key: &str, edge: &str| -> Result<f64> {
                    line.require(key).map_err(|err| {
                        Error::new(format!(
                            "{}: output {edge} at ramp {} and load {} (point {index}): {err}",
                            self.label, plan.slew, plan.load
                        ))
                    })
                };
                let end_first = value("end_first", edge_first)?;
                let end_second = value("end_second", edge_second)?;
                if !crossed(end_first, rise_first) || !crossed(end_second, !rise_first) {
                    late.push((*index, PointPlan { window: 2.0 * plan.window, ..*plan }));
                    continue;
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
                let line = lines
                    .iter()
                    .find(|line| line.point == CAPACITANCE_POINT)
                    .ok_or_else(|| Error::new(format!("{}: the capacitance point printed nothing", self.label)))?;
                let value = |key: &str| line.require(key).map_err(|err| Error::new(format!("{}: capacitance: {err}", self.label)));
                let settled = (value("end_first")? - rail_first).abs() <= SETTLED_SHARE * vdd
                    && (value("end_second")? - rail_second).abs() <= SETTLED_SHARE * vdd;
                if settled {
                    capacitance_value = Some((value("q_first")?.abs() / vdd / cap_scale, value("q_second")?.abs() / vdd / cap_scale));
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
    fn non_unate_state_is_refused() {
        let setup = setup(Library::Hd);
        let runner = fake_runner("nonunate", &[]);
        let mut bad = job(&setup);
        bad.sense = Sense::NonUnate;
        assert!(bad.run(&runner, &Settings::base(), &plan(), None).is_err());
    }
}

// Decks against ngspice

use std::path::{Path, PathBuf};

use pinor::characterize::Simulator;
use pinor::characterize::refine::{Limits, Measured};
use pinor::characterize::run::RunSpec;
use pinor::characterize::setup;
use pinor::characterize::step::{self, PointSettings, Settings};
use pinor::characterize::sweep::{CellJob, CellSetup, DeckPoint, OutputFunction, PointKind, PointPlan};
use pinor::kit::header::{self, kit_header};
use pinor::kit::{Corner, Library, liberty, model_file, netlist, pdk_root};
use pinor::liberty::Sense;
use pinor::liberty::arcs::{ArcKind, Register};
use pinor::probe::classes;
use pinor::probe::plan::{QUANTITY_NAMES, Setting};
use pinor::probe::store::StoredPoint;
use pinor::spice::deck::{self, Values, number};
use pinor::spice::measure;
use pinor::spice::runner::Runner;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("pinor-ngspice-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn nand3_2(library: Library, folder: &Path) -> CellSetup {
    let corner = Corner::standard("tt").unwrap();
    let pdk = pdk_root().expect("PDK_ROOT must be set for the ngspice tests");
    let cell = library.cell_name("nand3_2");
    let subckt = netlist::load(library, &pdk, &cell).unwrap();
    let path = folder.join(format!("{cell}.sp"));
    std::fs::write(&path, &subckt.body).unwrap();
    CellSetup {
        library,
        header: kit_header(library, &corner).unwrap(),
        corner,
        cell,
        ports: subckt.ports.clone(),
        inputs: vec!["A".to_string(), "B".to_string(), "C".to_string()],
        outputs: vec!["Y".to_string()],
        three_state: Vec::new(),
        functions: vec![OutputFunction { output: "Y".to_string(), function: "(!A) | (!B) | (!C)".to_string(), three_state: None }],
        flip_flop: None,
        netlist: path,
        models: model_file(&pdk),
        transistors: subckt.transistors,
    }
}

fn a_to_y(kind: PointKind, plan: PointPlan) -> DeckPoint {
    DeckPoint {
        pair: 0,
        state: 0,
        input: "A".to_string(),
        output: "Y".to_string(),
        sides: vec![("B".to_string(), true), ("C".to_string(), true)],
        sense: Sense::Negative,
        kind,
        plan,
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

fn job<'a>(setup: &'a CellSetup, points: Vec<DeckPoint>) -> CellJob<'a> {
    CellJob { setup, label: "nand3_2_a".to_string(), points }
}

fn run_ngspice(folder: &Path, name: &str, text: &str) -> String {
    std::fs::write(folder.join(name), text).unwrap();
    std::fs::copy(root().join("decks/spiceinit"), folder.join(".spiceinit")).unwrap();
    let output = std::process::Command::new("ngspice")
        .args(["-b", name])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    assert!(output.status.success(), "ngspice failed on {name}");
    String::from_utf8_lossy(&output.stdout).into_owned()
}

/// Run a separately written deck from tests/cases/spice, whose values it echoes as "second ...".
fn second_deck(folder: &Path, file: &str) -> measure::EchoLine {
    let pdk = pdk_root().expect("PDK_ROOT must be set for the ngspice tests");
    let text = std::fs::read_to_string(root().join("tests/cases/spice").join(file))
        .unwrap()
        .replace("{pdk_root}", &pdk.display().to_string())
        .replace("echo \"second ", "echo \"pinor point=0 ");
    let mut lines = measure::parse(&run_ngspice(folder, file, &text)).unwrap();
    assert_eq!(lines.len(), 1, "{file} must print one point");
    lines.remove(0)
}

fn close(a: f64, b: f64, share: f64) -> bool {
    (a - b).abs() <= share * b.abs()
}

#[test]
fn input_ramp_crosses_slew_thresholds_derate_times_index_apart() {
    // Drive nothing with the ramp that a table point alters its input source to
    let point = std::fs::read_to_string(root().join("decks/table_point.sp")).unwrap();
    assert!(point.contains("alter @{input_source}[pwl] = [ 0 0 {start} 0 {ramp_end} {vdd} ]"));
    assert!(point.contains("alter @{input_source}[pwl] = [ 0 {vdd} {start} {vdd} {ramp_end} 0 ]"));
    let folder = scratch("ramp");

    for library in [Library::Hd, Library::Hdll] {
        let setup = nand3_2(library, &folder);
        let index = 0.5;
        let ramp = setup.ramp_seconds(index).unwrap();
        let deck = format!(
            "* ramp alone\nvin_a in 0 pwl(0 0 1e-12 0 2e-12 0)\nrload in 0 1meg\n.control\n\
             alter @vin_a[pwl] = [ 0 0 1e-12 0 {end:e} 1.8 ]\n\
             tran 1p 6n 0 1p\n\
             meas tran rise trig v(in) val=0.36 rise=1 targ v(in) val=1.44 rise=1\n\
             echo \"pinor point=0 rise=$&rise\"\n\
             alter @vin_a[pwl] = [ 0 1.8 1e-12 1.8 {end:e} 0 ]\ntran 1p 6n 0 1p\n\
             meas tran fall trig v(in) val=1.44 fall=1 targ v(in) val=0.36 fall=1\n\
             echo \"pinor point=0 fall=$&fall\"\n.endc\n.end\n",
            end = 1e-12 + ramp
        );
        let lines = measure::parse(&run_ngspice(&folder, &format!("ramp_{library}.sp"), &deck)).unwrap();
        let expected = setup.header.slew_derate_from_library * index * 1e-9;
        let rise = lines[0].require("rise").unwrap();
        let fall = lines[0].require("fall").unwrap();
        println!("{library}: 20-80 % rise {rise:e} s, fall {fall:e} s, expected {expected:e} s");
        assert!(close(rise, expected, 1e-3) && close(fall, expected, 1e-3), "{library}: {rise} {fall} against {expected}");
    }
}

#[test]
fn one_point_agrees_with_a_second_deck_and_a_late_point_runs_again_alone() {
    let folder = scratch("second");
    let second = second_deck(&folder, "nand3_2_point.sp");
    let fall_delay = second.require("fall_delay").unwrap() * 1e9;
    let fall_slew = second.require("fall_slew").unwrap() * 1e9;
    let rise_delay = second.require("rise_delay").unwrap() * 1e9;
    let rise_slew = second.require("rise_slew").unwrap() * 1e9;
    println!("second deck: cell_fall {fall_delay} cell_rise {rise_delay} fall_transition {fall_slew} rise_transition {rise_slew} ns");

    // The edges differ by more than the tolerance, so a swap would show
    assert!(!close(rise_delay, fall_delay, 0.03));

    // The second point's window is too short by half: it alone must run again with a longer one
    let setup = nand3_2(Library::Hd, &folder);
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let point = PointPlan { slew: 0.1224745, load: 0.01140219, window: 1.5e-9 };
    let short = PointPlan { window: 0.13e-9, ..point };
    let points = vec![a_to_y(PointKind::Table, point), a_to_y(PointKind::Table, short)];
    let result = job(&setup, points).run(&runner, &Settings::standard()).unwrap();
    let table = result.points[0].as_ref().unwrap().measured.unwrap();
    println!("table deck:  cell_fall {} cell_rise {} fall_transition {} rise_transition {} ns", table.cell_fall, table.cell_rise, table.fall_transition, table.rise_transition);
    assert!(close(table.cell_fall, fall_delay, 0.015), "cell_fall {} against {fall_delay}", table.cell_fall);
    assert!(close(table.cell_rise, rise_delay, 0.015), "cell_rise {} against {rise_delay}", table.cell_rise);
    assert!(close(table.fall_transition, fall_slew, 0.015), "fall_transition {} against {fall_slew}", table.fall_transition);
    assert!(close(table.rise_transition, rise_slew, 0.015), "rise_transition {} against {rise_slew}", table.rise_transition);

    println!("short window: {} late retries in {} decks", result.late_retries, result.decks);
    assert!(result.late_retries >= 1);
    let retry = std::fs::read_to_string(folder.join("work/worker0/nand3_2_a_1.sp")).unwrap();
    assert_eq!(retry.matches("rising input").count(), 1, "the retry deck must hold the late point alone");
    let again = result.points[1].as_ref().unwrap().measured.unwrap();
    assert!(close(again.cell_fall, table.cell_fall, 2e-3) && close(again.cell_rise, table.cell_rise, 2e-3));
}

#[test]
fn alter_of_a_source_that_does_not_exist_fails_the_deck() {
    // ngspice exits 0 after a failed alter and measures the circuit it had
    let folder = scratch("misnamed");
    let decks = folder.join("decks");
    std::fs::create_dir_all(&decks).unwrap();
    for name in ["table.sp", "table_point.sp", "capacitance_point.sp", "spiceinit"] {
        std::fs::copy(root().join("decks").join(name), decks.join(name)).unwrap();
    }
    let point_deck = std::fs::read_to_string(decks.join("table_point.sp")).unwrap();
    let misnamed = point_deck.replacen("alter @{input_source}[pwl]", "alter @{input_source}x[pwl]", 1);
    assert_ne!(point_deck, misnamed);
    std::fs::write(decks.join("table_point.sp"), misnamed).unwrap();

    let setup = nand3_2(Library::Hd, &folder);
    let runner = Runner::new(&decks, &folder.join("work"));
    let point = PointPlan { slew: 0.1224745, load: 0.01140219, window: 1.5e-9 };
    let err = job(&setup, vec![a_to_y(PointKind::Table, point)]).run(&runner, &Settings::standard()).err().expect("a misnamed source must fail");
    println!("{err}");
    assert!(err.message.contains("nand3_2_a_0: line ") && err.message.contains("vin_ax"), "{err}");
}

#[test]
fn pin_capacitance_agrees_with_a_second_deck() {
    // mux2i_1 S draws more charge on its rising edge than on its falling one, so a swap shows
    let folder = scratch("capacitance");
    let second = second_deck(&folder, "mux2i_1_capacitance.sp");
    let second_rise = second.require("rise_ff").unwrap();
    let second_fall = second.require("fall_ff").unwrap();
    assert!(!close(second_rise, second_fall, 0.02), "rise {second_rise} fF and fall {second_fall} fF are too close to tell a swap");

    // The ramp is the middle of the kit's slew axis, as the characterisation takes it
    let (setup, slews, _) = kit_cell(Library::Hd, "tt", "mux2i_1", "Y", "S", &folder);
    let middle = slews[(slews.len() - 1) / 2];
    assert_eq!(middle, 0.122474, "the second deck's ramp is written for this index");
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let point = DeckPoint {
        pair: 0,
        state: 0,
        input: "S".to_string(),
        output: "Y".to_string(),
        sides: vec![("A0".to_string(), false), ("A1".to_string(), true)],
        sense: Sense::Negative,
        kind: PointKind::Capacitance,
        plan: PointPlan { slew: middle, load: 0.0005, window: 1.5e-9 },
        maxstep: [1e-12, 1e-12],
        rerun: false,
        arc: ArcKind::Combinational,
        edge_sides: [Vec::new(), Vec::new()],
        driven_high: None,
        register: None,
        lead: 0.0,
        variant: None,
    };
    let result = CellJob { setup: &setup, label: "mux2i_1_s".to_string(), points: vec![point] }.run(&runner, &Settings::standard()).unwrap();
    let (rise, fall) = result.points[0].as_ref().unwrap().capacitance.expect("a capacitance point was asked for");
    println!(
        "pin S capacitance: rise {:.4} fF against {second_rise:.4} fF, fall {:.4} fF against {second_fall:.4} fF from the second deck",
        rise * 1e3,
        fall * 1e3
    );
    assert!(close(rise * 1e3, second_rise, 0.01), "rise capacitance {} fF against {second_rise} fF", rise * 1e3);
    assert!(close(fall * 1e3, second_fall, 0.01), "fall capacitance {} fF against {second_fall} fF", fall * 1e3);
}

/// A kit cell set up for the table decks at a corner, with one pin pair's slew and load axes.
fn kit_cell(library: Library, corner: &str, short: &str, output: &str, input: &str, folder: &Path) -> (CellSetup, Vec<f64>, Vec<f64>) {
    let corner = Corner::standard(corner).unwrap();
    let pdk = pdk_root().expect("PDK_ROOT must be set for the ngspice tests");
    let cell = library.cell_name(short);
    let kit_path = library.liberty_path(&pdk, &corner.kit_corner);
    let kit = liberty::read(&kit_path).unwrap();
    let kit_cell = header::read_cell(&kit, &kit_path.display().to_string(), &cell).unwrap();
    let (slews, loads) = kit_cell.grid(output, input).expect("the kit has a grid for the pair");
    let pins = |direction: &str| -> Vec<String> {
        kit_cell.pins.iter().filter(|pin| pin.direction == direction).map(|pin| pin.name.clone()).collect()
    };
    let subckt = netlist::load(library, &pdk, &cell).unwrap();
    let path = folder.join(format!("{cell}.sp"));
    std::fs::write(&path, &subckt.body).unwrap();
    let setup = CellSetup {
        library,
        header: kit_header(library, &corner).unwrap(),
        corner,
        cell,
        ports: subckt.ports.clone(),
        inputs: pins("input"),
        outputs: pins("output"),
        three_state: kit_cell.three_state_outputs(),
        functions: kit_cell
            .pins
            .iter()
            .filter(|pin| pin.direction == "output")
            .map(|pin| OutputFunction { output: pin.name.clone(), function: pin.function.clone().expect("a function"), three_state: pin.three_state.clone() })
            .collect(),
        flip_flop: kit_cell.ff.clone(),
        netlist: path,
        models: model_file(&pdk),
        transistors: subckt.transistors,
    };
    (setup, slews, loads)
}

/// Delay and written slew of each point and input edge from the separately written reference deck,
/// at a 0.1 ps step and maximum step, in ns.
fn reference(folder: &Path, setup: &CellSetup, points: &[DeckPoint]) -> Vec<[(f64, f64); 2]> {
    let cases = root().join("tests/cases/spice");
    let deck_template = deck::load_template(&cases, "reference_deck.sp").unwrap();
    let transient_template = deck::load_template(&cases, "reference_transient.sp").unwrap();
    let header = &setup.header;
    let vdd = setup.corner.vdd;
    let start = Settings::standard().start();

    let mut transients = String::new();
    for (at, point) in points.iter().enumerate() {
        let ramp = setup.ramp_seconds(point.plan.slew).unwrap();
        let rising_output_first = point.sense == Sense::Positive;
        for (edge, rising_input) in [(0, true), (1, false)] {
            let rising_output = rising_input == rising_output_first;
            let (from, to) = if rising_input { (0.0, vdd) } else { (vdd, 0.0) };
            let (slew_from, slew_to) = if rising_output {
                (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
            } else {
                (header.slew_upper_threshold_pct_fall, header.slew_lower_threshold_pct_fall)
            };
            let edge_name = |rising: bool| if rising { "rise" } else { "fall" }.to_string();
            let mut values = Values::new();
            values.insert("index", (2 * at + edge).to_string());
            values.insert("pwl", format!("0 {0} {1} {0} {2} {3}", number(from), number(start), number(start + ramp), number(to)));
            values.insert("load", number(point.plan.load * header.cap_scale_f()));
            values.insert("stop", number(start + point.plan.window));
            values.insert("t_end", number(start + 0.995 * point.plan.window));
            values.insert("v_in", number(header.input_threshold_pct_rise * vdd / 100.0));
            values.insert("v_out", number(header.output_threshold_pct_rise * vdd / 100.0));
            values.insert("v_slew_from", number(slew_from * vdd / 100.0));
            values.insert("v_slew_to", number(slew_to * vdd / 100.0));
            values.insert("edge_in", edge_name(rising_input));
            values.insert("edge_out", edge_name(rising_output));
            transients.push_str(&deck::fill(&transient_template, &values).unwrap());
        }
    }

    let point = &points[0];
    let sides: Vec<String> = point
        .sides
        .iter()
        .map(|(pin, high)| format!("v{0} {0} 0 {1}", pin.to_lowercase(), number(if *high { vdd } else { 0.0 })))
        .collect();
    let ports: Vec<String> = setup
        .ports
        .iter()
        .map(|port| match port.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            name if name == point.input => "in".to_string(),
            name if name == point.output => "out".to_string(),
            name => name.to_lowercase(),
        })
        .collect();
    let mut values = Values::new();
    values.insert("cell", setup.cell.clone());
    values.insert("arc", format!("{}->{}", point.input, point.output));
    values.insert("models", setup.models.display().to_string());
    values.insert("section", setup.corner.section.clone());
    values.insert("netlist", setup.netlist.display().to_string());
    values.insert("temp", number(setup.corner.temp));
    values.insert("vdd", number(vdd));
    values.insert("sides", sides.join("\n"));
    values.insert("ports", ports.join(" "));
    values.insert("transients", transients);
    let text = deck::fill(&deck_template, &values).unwrap();
    let name = format!("reference_{}.sp", setup.cell);
    let lines = measure::parse(&run_ngspice(folder, &name, &text)).unwrap();

    let derate = setup.derate();
    (0..points.len())
        .map(|at| {
            [0, 1].map(|edge| {
                let line = lines.iter().find(|line| line.point == 2 * at + edge).expect("the reference printed every edge");
                (line.require("delay").unwrap() * 1e9, line.require("slew").unwrap() * 1e9 / derate)
            })
        })
        .collect()
}

/// One pin pair against the 0.1 ps reference at the shortest ramp with the smallest load and at the
/// longest ramp with the smallest and the largest load of the kit's grid, both edges: pilots at 1 ps,
/// then the rule's step from the pilots' own output times, within 0.2 % or 0.1 ps.
fn step_rule_case(library: Library, corner: &str, short: &str, input: &str, output: &str, sides: &[(&str, bool)], sense: Sense) {
    let folder = scratch(&format!("step-rule-{library}-{corner}-{short}"));
    let settings = Settings::standard();
    let (setup, slews, loads) = kit_cell(library, corner, short, output, input, &folder);
    let (shortest, longest) = (slews[0], *slews.last().unwrap());
    let (smallest, largest) = (loads[0], *loads.last().unwrap());

    // Give every point a generous window; a short one only costs a late retry
    let scale = if corner == "ss" { 3.0 } else { 1.0 };
    let guess = |slew: f64, load: f64| setup.ramp_seconds(slew).unwrap() + scale * if load > 0.05 { 4.5e-9 } else { 0.4e-9 };
    let deck_point = |slew: f64, load: f64, maxstep: [f64; 2], rerun: bool| DeckPoint {
        pair: 0,
        state: 0,
        input: input.to_string(),
        output: output.to_string(),
        sides: sides.iter().map(|(pin, high)| (pin.to_string(), *high)).collect(),
        sense,
        kind: PointKind::Table,
        plan: PointPlan { slew, load, window: guess(slew, load) },
        maxstep,
        rerun,
        arc: ArcKind::Combinational,
        edge_sides: [Vec::new(), Vec::new()],
        driven_high: None,
        register: None,
        lead: 0.0,
        variant: None,
    };
    let grid = [(shortest, smallest), (longest, smallest), (longest, largest)];

    // Pilot at 1 ps, then the rule's step from the pilot's own output times
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let pilots: Vec<DeckPoint> = grid.iter().map(|&(slew, load)| deck_point(slew, load, [1e-12; 2], true)).collect();
    let piloted = CellJob { setup: &setup, label: format!("{short}_pilot"), points: pilots }.run(&runner, &settings).unwrap();
    let mut ruled = Vec::new();
    for (&(slew, load), result) in grid.iter().zip(&piloted.points) {
        let measured = result.as_ref().unwrap().measured.unwrap();
        let times = step::output_times(&measured, sense == Sense::Positive, setup.derate(), 1e-9);
        ruled.push(deck_point(slew, load, [settings.maxstep(times[0]).unwrap(), settings.maxstep(times[1]).unwrap()], false));
    }
    let rule = CellJob { setup: &setup, label: format!("{short}_rule"), points: ruled.clone() }.run(&runner, &settings).unwrap();
    let tight = reference(&folder, &setup, &ruled);

    for ((point, result), reference) in ruled.iter().zip(&rule.points).zip(&tight) {
        let measured = result.as_ref().unwrap().measured.unwrap();
        let edges = if sense == Sense::Positive {
            [(measured.cell_rise, measured.rise_transition), (measured.cell_fall, measured.fall_transition)]
        } else {
            [(measured.cell_fall, measured.fall_transition), (measured.cell_rise, measured.rise_transition)]
        };
        for (edge, name) in [(0, "rising input"), (1, "falling input")] {
            for (quantity, got, want) in [("delay", edges[edge].0, reference[edge].0), ("slew", edges[edge].1, reference[edge].1)] {
                let allowed = (0.002 * want.abs()).max(0.0001);
                println!(
                    "{library} {corner} {short} ramp {} load {} {name}, maximum step {:.3} ps: {quantity} {:.4} ps at the rule, {:.4} ps at 0.1 ps ({:.3} of the bound)",
                    point.plan.slew,
                    point.plan.load,
                    point.maxstep[edge] * 1e12,
                    got * 1e3,
                    want * 1e3,
                    (got - want).abs() / allowed
                );
                assert!((got - want).abs() <= allowed, "{library} {corner} {short} {name} {quantity}: {got} ns against {want} ns");
            }
        }
    }
}

#[test]
fn step_rule_agrees_with_a_tenth_of_a_picosecond_reference() {
    // A single-stage cell, and a buffer whose fast internal node the output time does not see
    step_rule_case(Library::Hd, "tt", "nand3_2", "A", "Y", &[("B", true), ("C", true)], Sense::Negative);
    step_rule_case(Library::Hd, "tt", "buf_1", "A", "X", &[], Sense::Positive);
}

// The two ss cases run as tests of their own, because each takes minutes and CI runs the tests
// two at a time
#[test]
fn step_rule_agrees_with_a_tenth_of_a_picosecond_reference_at_ss() {
    // The longest ramps of the set
    step_rule_case(Library::Hdll, "ss", "nand3_2", "A", "Y", &[("B", true), ("C", true)], Sense::Negative);
}

#[test]
fn step_rule_agrees_with_a_tenth_of_a_picosecond_reference_at_ss_on_the_slowest_output() {
    // The slowest output of the set at its largest load
    step_rule_case(Library::Hd, "ss", "a21oi_4", "B1", "Y", &[("A1", false), ("A2", false)], Sense::Negative);
}

#[test]
fn model_load_deck_runs_in_ngspice() {
    // The floor takes this deck's time as the model load of a cell deck
    let folder = scratch("load");
    let setup = nand3_2(Library::Hd, &folder);
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let point = PointPlan { slew: 0.1224745, load: 0.01140219, window: 1.5e-9 };
    job(&setup, vec![a_to_y(PointKind::Table, point)]).load_seconds(&runner, &Settings::standard()).unwrap();

    // With every input low the output of the NAND sits at the supply
    let log = std::fs::read_to_string(folder.join("work/worker0/nand3_2_a_load.log")).unwrap();
    let lines = measure::parse(&log).unwrap();
    let output = lines[0].require("out_y").unwrap();
    println!("operating point of the load deck: Y at {output} V");
    assert!(close(output, 1.8, 1e-3), "Y at {output} V");
    assert!(!log.lines().any(|line| line.trim().to_ascii_lowercase().starts_with("error")), "{log}");
    assert!(log.contains("reltol      (current) = 1e-06"), "the load deck must print the options it ran with");

    // ngspice prints tt's 25 C in kelvin among its options, and the deck the supply it held
    let scan = measure::scan(&log, "load").unwrap();
    println!("the load deck ran at {:?} K with a supply of {:?} V", scan.temp_kelvin, scan.supply);
    assert_eq!((scan.temp_kelvin, scan.supply), (Some(298.15), Some(1.8)));
}

#[test]
fn load_deck_of_a_cell_with_its_supply_pins_swapped_fails() {
    // The NAND's output still lies between the rails, but far from the supply that its function gives
    let folder = scratch("swapped-supply");
    let mut setup = nand3_2(Library::Hd, &folder);
    let power = setup.ports.iter().position(|port| port == "VPWR").unwrap();
    let ground = setup.ports.iter().position(|port| port == "VGND").unwrap();
    setup.ports.swap(power, ground);
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let err = job(&setup, Vec::new()).load_seconds(&runner, &Settings::standard()).err().expect("swapped supply pins must fail");
    println!("{err}");
    assert!(err.message.contains("output Y sits at") && err.message.contains("where its function puts it at 1.8 V with every input low"), "{err}");
    let deck = std::fs::read_to_string(folder.join("work/worker0/nand3_2_a_load.sp")).unwrap();
    let instance = deck.lines().find(|line| line.starts_with("xdut ")).unwrap();
    println!("{instance}");
    assert!(instance.starts_with("xdut in_a in_b in_c vpwr 0 vpwr 0 out_y "), "VGND must take the supply and VPWR ground: {instance}");
}

#[test]
fn deck_with_a_second_temp_line_fails_in_ngspice() {
    // The later .temp line wins, so the deck runs at 27 C where tt has 25 C
    let folder = scratch("second-temp");
    let decks = folder.join("decks");
    std::fs::create_dir_all(&decks).unwrap();
    for name in ["table.sp", "table_point.sp", "spiceinit"] {
        std::fs::copy(root().join("decks").join(name), decks.join(name)).unwrap();
    }
    let text = std::fs::read_to_string(decks.join("table.sp")).unwrap();
    let changed = text.replacen(".temp {temp}\n", ".temp {temp}\n.temp 27\n", 1);
    assert_ne!(text, changed);
    std::fs::write(decks.join("table.sp"), changed).unwrap();

    let setup = nand3_2(Library::Hd, &folder);
    let runner = Runner::new(&decks, &folder.join("work"));
    let point = PointPlan { slew: 0.1224745, load: 0.01140219, window: 1.5e-9 };
    let err = job(&setup, vec![a_to_y(PointKind::Table, point)]).run(&runner, &Settings::standard()).err().expect("a second .temp line must fail");
    println!("{err}");
    assert!(err.message.contains("nand3_2_a_0: ngspice ran at 300.150 K (27.000 C) where corner tt has 298.150 K (25.000 C)"), "{err}");
}

#[test]
fn deck_whose_transients_take_ten_times_the_planned_step_fails() {
    // A stand-in program rewrites every tran line to ten times its maximum step before ngspice runs it
    let folder = scratch("wide-step");
    let setup = nand3_2(Library::Hd, &folder);
    let mut runner = Runner::new(&root().join("decks"), &folder.join("work"));
    runner.program = root().join("tests/cases/spice/ngspice_wide_step.py").display().to_string();
    let point = PointPlan { slew: 0.1224745, load: 0.01140219, window: 1.5e-9 };
    let err = job(&setup, vec![a_to_y(PointKind::Table, point)]).run(&runner, &Settings::standard()).err().expect("ten times the step must fail");
    println!("{err}");
    assert!(err.message.contains("ngspice took a step of") && err.message.contains("where the plan allows at most 1e-12 s"), "{err}");
    let deck = std::fs::read_to_string(folder.join("work/worker0/nand3_2_a_0.sp")).unwrap();
    assert!(deck.contains(" 0 1.000000e-11\n"), "the stand-in must have widened the step");

    // The same point through ngspice itself keeps to its step
    let plain = Runner::new(&root().join("decks"), &folder.join("plain"));
    let result = job(&setup, vec![a_to_y(PointKind::Table, point)]).run(&plain, &Settings::standard()).unwrap();
    let settings = result.points[0].as_ref().unwrap().settings;
    println!("plain deck: largest steps {:?} s in {:?} time points", settings.largest_step, settings.time_points);
    assert!(settings.largest_step.iter().all(|step| *step <= 1e-12 * (1.0 + 1e-5)));
}

/// A point of hd ebufn_2 at tt from TE_B to Z, of the given kind and arc
fn te_b_to_z(kind: PointKind, arc: ArcKind, plan: PointPlan, sides: Vec<(String, bool)>) -> DeckPoint {
    let levels = |high: bool| vec![("A".to_string(), high)];
    DeckPoint {
        pair: 0,
        state: 0,
        input: "TE_B".to_string(),
        output: "Z".to_string(),
        sides,
        sense: if arc == ArcKind::Enable { Sense::Negative } else { Sense::Positive },
        kind,
        plan,
        maxstep: [1e-12, 1e-12],
        rerun: false,
        arc,
        edge_sides: if kind == PointKind::Table { [levels(arc == ArcKind::Enable), levels(arc != ArcKind::Enable)] } else { [Vec::new(), Vec::new()] },
        driven_high: None,
        register: None,
        lead: 0.0,
        variant: None,
    }
}

#[test]
fn disable_arc_agrees_with_a_second_deck() {
    // At this ramp 0 to Z and 1 to Z differ by 200 ps, so a swapped pair or a factor of 2 shows
    let folder = scratch("disable");
    let second = second_deck(&folder, "ebufn_2_disable.sp");
    let want = |key: &str| second.require(key).unwrap();
    let (setup, slews, loads) = kit_cell(Library::Hd, "tt", "ebufn_2", "Z", "TE_B", &folder);
    assert!(slews.contains(&0.650743) && loads.contains(&0.00590717), "the second deck is written for a kit grid point");

    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let plan = PointPlan { slew: 0.650743, load: 0.00590717, window: 3.5e-9 };
    let point = te_b_to_z(PointKind::Table, ArcKind::Disable, plan, Vec::new());
    let result = CellJob { setup: &setup, label: "ebufn_2_disable".to_string(), points: vec![point] }.run(&runner, &Settings::standard()).unwrap();
    let measured = result.points[0].as_ref().unwrap().measured.unwrap();
    let pairs = [
        ("0 to Z delay", measured.cell_rise * 1e3, want("rise_delay_ps")),
        ("0 to Z transition", measured.rise_transition * 1e3, want("rise_transition_ps")),
        ("1 to Z delay", measured.cell_fall * 1e3, want("fall_delay_ps")),
        ("1 to Z transition", measured.fall_transition * 1e3, want("fall_transition_ps")),
    ];
    for (what, own, reference) in pairs {
        let bound = (0.01 * reference.abs()).max(0.5);
        println!("{what}: {own:.3} ps against {reference:.3} ps from the second deck (bound {bound:.3} ps)");
        assert!((own - reference).abs() <= bound, "{what}: {own} ps against {reference} ps");
    }
    assert!((want("rise_delay_ps") - want("fall_delay_ps")).abs() > 100.0, "the point must tell 0 to Z from 1 to Z");
}

#[test]
fn enable_pin_capacitance_agrees_with_a_second_deck() {
    let folder = scratch("enable-capacitance");
    let second = second_deck(&folder, "ebufn_2_enable_capacitance.sp");
    let (setup, slews, loads) = kit_cell(Library::Hd, "tt", "ebufn_2", "Z", "TE_B", &folder);
    let middle = slews[(slews.len() - 1) / 2];
    assert_eq!((middle, loads[0]), (0.122474, 0.0032537), "the second deck's ramp and load are written for these");

    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let plan = PointPlan { slew: middle, load: loads[0], window: 1.5e-9 };
    let points: Vec<DeckPoint> = [false, true]
        .iter()
        .map(|&high| DeckPoint { driven_high: Some(high), ..te_b_to_z(PointKind::Capacitance, ArcKind::Enable, plan, vec![("A".to_string(), high)]) })
        .collect();
    let result = CellJob { setup: &setup, label: "ebufn_2_te_b".to_string(), points }.run(&runner, &Settings::standard()).unwrap();
    for (index, level) in ["low", "high"].iter().enumerate() {
        let (rise, fall) = result.points[index].as_ref().unwrap().capacitance.unwrap();
        for (edge, own) in [("rise", rise), ("fall", fall)] {
            let reference = second.require(&format!("a_{level}_{edge}_ff")).unwrap();
            println!("TE_B {edge} with A {level}: {:.4} fF against {reference:.4} fF from the second deck", own * 1e3);
            assert!(close(own * 1e3, reference, 0.01), "TE_B {edge} with A {level}: {} fF against {reference} fF", own * 1e3);
        }
    }

    // With A high the rise is 5 % above the fall, so a swapped pair shows
    let (high_rise, high_fall) = (second.require("a_high_rise_ff").unwrap(), second.require("a_high_fall_ff").unwrap());
    assert!(!close(high_rise, high_fall, 0.02), "rise {high_rise} fF and fall {high_fall} fF are too close to tell a swap");
}

#[test]
fn output_capacitance_agrees_with_a_known_capacitor_and_a_second_deck() {
    // The charge into a known 10 fF beside the floating Z is 10 fF times the swing, by hand
    let folder = scratch("output-capacitance");
    let second = second_deck(&folder, "ebufn_2_z_capacitance.sp");
    let (setup, slews, _) = kit_cell(Library::Hd, "tt", "ebufn_2", "Z", "TE_B", &folder);
    let middle = slews[(slews.len() - 1) / 2];
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let known = 0.010;
    let mut points = Vec::new();
    for load in [0.0, known] {
        for high in [false, true] {
            let plan = PointPlan { slew: middle, load, window: 1.5e-9 };
            let sides = vec![("A".to_string(), high), ("TE_B".to_string(), true)];
            points.push(te_b_to_z(PointKind::OutputCapacitance, ArcKind::Disable, plan, sides));
        }
    }
    let result = CellJob { setup: &setup, label: "ebufn_2_z".to_string(), points }.run(&runner, &Settings::standard()).unwrap();
    let values: Vec<(f64, f64)> = result.points.iter().map(|point| point.as_ref().unwrap().capacitance.unwrap()).collect();
    for (index, level) in ["low", "high"].iter().enumerate() {
        let (bare, with) = (values[index], values[index + 2]);
        for (edge, own, added) in [("rise", bare.0, with.0), ("fall", bare.1, with.1)] {
            let reference = second.require(&format!("a_{level}_{edge}_ff")).unwrap();
            let by_hand = (added - own) * 1e3;
            println!(
                "Z {edge} with A {level}: {:.4} fF against {reference:.4} fF from the second deck; with 10 fF beside it {:.4} fF, {by_hand:.5} fF more",
                own * 1e3,
                added * 1e3
            );
            assert!(close(own * 1e3, reference, 0.01), "Z {edge} with A {level}: {} fF against {reference} fF", own * 1e3);
            assert!(close(by_hand, known * 1e3, 0.001), "the known capacitor reads {by_hand} fF");
        }
    }
}

/// CLK to Q of hd dfrtp_1 at one kit grid point of a corner, from Pinor's sequence of its own inputs
/// and from the second deck, whose own clock loads Q high and then low in one transient
fn clock_to_q_case(corner: &str, slew: f64, load: f64, unit: f64) {
    let folder = scratch(&format!("clock-to-q-{corner}"));
    let (setup, slews, loads) = kit_cell(Library::Hd, corner, "dfrtp_1", "Q", "CLK", &folder);
    assert!(slews.contains(&slew) && loads.contains(&load), "the point must lie on the kit's {corner} grid");
    let vdd = setup.corner.vdd;
    let ramp = setup.ramp_seconds(slew).unwrap();

    // Run the second deck with its own timing
    let pdk = pdk_root().unwrap();
    let mut values = Values::new();
    values.insert("pdk_root", pdk.display().to_string());
    values.insert("section", setup.corner.section.clone());
    values.insert("temp", number(setup.corner.temp));
    values.insert("vdd", number(vdd));
    values.insert("load", number(load * 1e-12));
    values.insert("t_first", number(unit));
    values.insert("t_first_end", number(unit + ramp));
    values.insert("t_data", number(2.0 * unit));
    values.insert("t_data_end", number(2.0 * unit + 20e-12));
    values.insert("t_second", number(3.5 * unit));
    values.insert("t_second_end", number(3.5 * unit + ramp));
    values.insert("t_stop", number(5.0 * unit));
    values.insert("mid", number(0.5 * vdd));
    values.insert("low", number(0.2 * vdd));
    values.insert("high", number(0.8 * vdd));
    let template = deck::load_template(&root().join("tests/cases/spice"), "dfrtp_1_clk_to_q.sp").unwrap().replace("echo \"second ", "echo \"pinor point=0 ");
    let mut lines = measure::parse(&run_ngspice(&folder, "second.sp", &deck::fill(&template, &values).unwrap())).unwrap();
    let second = lines.remove(0);
    let want = |key: &str| second.require(key).unwrap();
    assert!(want("held_v").abs() < 0.01 * vdd, "the reset must leave Q low before the first edge");

    // Run Pinor's point at the step rule's maximum step for the reference's output times
    let settings = Settings::standard();
    let maxstep = [settings.maxstep(want("rise_transition_ps") * 1e-12).unwrap(), settings.maxstep(want("fall_transition_ps") * 1e-12).unwrap()];
    let point = DeckPoint {
        pair: 0,
        state: 0,
        input: "CLK".to_string(),
        output: "Q".to_string(),
        sides: vec![("RESET_B".to_string(), true)],
        sense: Sense::Positive,
        kind: PointKind::Table,
        plan: PointPlan { slew, load, window: ramp + unit },
        maxstep,
        rerun: false,
        arc: ArcKind::RisingEdge,
        edge_sides: [vec![("D".to_string(), true)], vec![("D".to_string(), false)]],
        driven_high: None,
        register: Some(Register { clock: "CLK".to_string(), data: "D".to_string(), clear: "RESET_B".to_string(), clear_high: false }),
        lead: slews.last().unwrap() * 1e-9,
        variant: None,
    };
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let result = CellJob { setup: &setup, label: format!("dfrtp_1_{corner}"), points: vec![point] }.run(&runner, &settings).unwrap();
    let measured = result.points[0].as_ref().unwrap().measured.unwrap();
    let pairs = [
        ("cell_rise", measured.cell_rise * 1e3, want("rise_delay_ps")),
        ("rise_transition", measured.rise_transition * 1e3, want("rise_transition_ps")),
        ("cell_fall", measured.cell_fall * 1e3, want("fall_delay_ps")),
        ("fall_transition", measured.fall_transition * 1e3, want("fall_transition_ps")),
    ];
    println!("hd dfrtp_1 at {corner}, ramp {slew} ns, load {load} pF, maximum steps {maxstep:?} s");
    for (what, own, reference) in pairs {
        let bound = (0.002 * reference.abs()).max(0.1);
        println!("  {what}: {own:.3} ps against {reference:.3} ps from the second deck (bound {bound:.3} ps)");
        assert!((own - reference).abs() <= bound, "{corner} {what}: {own} ps against {reference} ps");
    }
}

#[test]
fn clock_to_q_agrees_with_a_second_deck_at_tt() {
    clock_to_q_case("tt", 0.0531329, 0.00935082, 1.5e-9);
}

#[test]
fn clock_to_q_agrees_with_a_second_deck_at_ff() {
    clock_to_q_case("ff", 0.0531329, 0.011097, 1.5e-9);
}

#[test]
fn clock_to_q_agrees_with_a_second_deck_at_ss() {
    clock_to_q_case("ss", 0.0793701, 0.0100546, 4e-9);
}

#[test]
fn clock_pin_capacitance_agrees_with_a_second_deck() {
    // Rise and fall differ by 11 % here, so a swapped edge or a factor of 2 shows
    let folder = scratch("clock-capacitance");
    let second = second_deck(&folder, "dfrtp_1_clk_capacitance.sp");
    let want = |key: &str| second.require(key).unwrap();
    assert!((want("q_end_v") - 1.8).abs() < 0.018, "the second deck's clock edge must load Q high");
    let (setup, slews, loads) = kit_cell(Library::Hd, "tt", "dfrtp_1", "Q", "CLK", &folder);
    let middle = slews[(slews.len() - 1) / 2];
    assert_eq!((middle, loads[0]), (0.122474, 0.0005), "the second deck's ramp and load are written for these");

    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let point = DeckPoint {
        pair: 0,
        state: 0,
        input: "CLK".to_string(),
        output: "Q".to_string(),
        sides: vec![("RESET_B".to_string(), true), ("D".to_string(), true)],
        sense: Sense::Positive,
        kind: PointKind::Capacitance,
        plan: PointPlan { slew: middle, load: loads[0], window: 1.5e-9 },
        maxstep: [1e-12, 1e-12],
        rerun: false,
        arc: ArcKind::RisingEdge,
        edge_sides: [Vec::new(), Vec::new()],
        driven_high: None,
        register: Some(Register { clock: "CLK".to_string(), data: "D".to_string(), clear: "RESET_B".to_string(), clear_high: false }),
        lead: slews.last().unwrap() * 1e-9,
        variant: None,
    };
    let result = CellJob { setup: &setup, label: "dfrtp_1_clock".to_string(), points: vec![point] }.run(&runner, &Settings::standard()).unwrap();
    let (rise, fall) = result.points[0].as_ref().unwrap().capacitance.unwrap();
    for (what, own, reference) in [("rise", rise * 1e3, want("rise_ff")), ("fall", fall * 1e3, want("fall_ff"))] {
        println!("CLK {what}: {own:.4} fF against {reference:.4} fF from the second deck");
        assert!(close(own, reference, 0.01), "CLK {what}: {own} fF against {reference} fF");
    }
    assert!((want("rise_ff") - want("fall_ff")).abs() > 0.05 * want("rise_ff"), "the point must tell rise from fall");
}

#[test]
fn base_spread_and_tightened_run_agree_with_a_second_deck() {
    // The low-load, long-ramp corner of the kit's grid, where SPICE noise is largest
    let folder = scratch("base-spread");
    let (_, slews, loads) = kit_cell(Library::Hd, "tt", "nand3_2", "Y", "A", &folder);
    let (slew, load) = (*slews.last().unwrap(), loads[0]);
    assert_eq!((slew, load), (1.5, 0.0005), "the second deck is written for this ramp and load");

    // Set up the run of hd nand3_2 at tt alone
    let pdk = pdk_root().expect("PDK_ROOT must be set for the ngspice tests");
    let mut run = RunSpec::baseline().unwrap();
    run.cells.retain(|request| request.library == Library::Hd && request.corner.name == "tt" && request.cell == "nand3_2");
    assert_eq!(run.cells.len(), 1);
    let cells = setup::set_up(&run, &pdk, &folder.join("setup"), Limits::standard()).unwrap();
    let pair = cells.pairs.iter().position(|pair| pair.name() == "A->Y").expect("nand3_2 has A->Y");

    // Size the maximum steps by the step rule for the output times of a 1 ps pilot, 141 ps falling
    // and 151 ps rising. The output has settled well before 0.995 of a 4 ns window.
    let settings = &run.settings;
    let maxstep = [settings.maxstep(141e-12).unwrap(), settings.maxstep(151e-12).unwrap()];
    let (step, start, window, reltol) = (1e-12, 1e-12, 4e-9, 1e-6);
    println!("hd nand3_2 A->Y at tt, ramp {slew} ns, load {load} pF, maximum steps {maxstep:?} s");

    // Build the stored point, whose measured values and step counts a replay does not read
    let point = StoredPoint {
        library: Library::Hd,
        corner: "tt".to_string(),
        cell: Library::Hd.cell_name("nand3_2"),
        arc: "A->Y".to_string(),
        state: 0,
        slew,
        load,
        settings: PointSettings { step, reltol, start, stop: start + window, maxstep, rerun: false, largest_step: maxstep, time_points: [0, 0] },
        late_retries: 0,
        measured: Measured { cell_rise: f64::NAN, cell_fall: f64::NAN, rise_transition: f64::NAN, fall_transition: f64::NAN },
        seconds: 0.0,
    };

    // Run the probe's replay and its nine variants
    let runner = pinor::probe::runner(&root().join("decks"), &folder.join("probe"), &Simulator::default());
    let probed = pinor::probe::base_spread(&runner, &cells, pair, &point, settings).unwrap();
    assert_eq!(probed.len(), 10);
    let replay = probed[0].1;
    println!("probe replay: fall_transition {:.3} ps, rise_transition {:.3} ps", replay.fall_transition * 1e3, replay.rise_transition * 1e3);
    assert!(close(replay.fall_transition, 0.141, 0.01) && close(replay.rise_transition, 0.151, 0.01), "the maximum steps were sized for other output times");

    // Write the same ten settings by hand: time step, ramp start, reltol and a factor on both maximum steps
    let runs = [
        ("replay", step, start, reltol, 1.0),
        ("start 1.01 steps", step, 1.01 * step, reltol, 1.0),
        ("start 1.02 steps", step, 1.02 * step, reltol, 1.0),
        ("start 1.05 steps", step, 1.05 * step, reltol, 1.0),
        ("start 1.10 steps", step, 1.10 * step, reltol, 1.0),
        ("start 1.50 steps", step, 1.50 * step, reltol, 1.0),
        ("half step", step / 2.0, start, reltol, 0.5),
        ("double step", step * 2.0, start, reltol, 2.0),
        ("reltol a decade below", step, start, 1e-7, 1.0),
        ("reltol a decade above", step, start, 1e-5, 1.0),
    ];
    let ramp = 2.5e-9;
    let mut text = String::new();
    let mut listed: Vec<(&str, f64, f64, f64, [f64; 2])> =
        runs.iter().map(|(name, run_step, run_start, run_reltol, factor)| (*name, *run_step, *run_start, *run_reltol, maxstep.map(|value| value * factor))).collect();
    listed.push(("tightened", 0.1e-12, start, 1e-7, [0.1e-12; 2]));
    for (index, (name, run_step, run_start, run_reltol, [fall_max, rise_max])) in listed.iter().enumerate() {
        let (end, stop) = (run_start + ramp, run_start + window);
        text.push_str(&format!(
            "* {name}\n\
             option reltol={run_reltol:e}\n\
             alter @va[pwl] = [ 0 0 {run_start:e} 0 {end:e} 1.8 ]\n\
             tran {run_step:e} {stop:e} 0 {fall_max:e}\n\
             meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n\
             meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n\
             echo \"pinor point={index} fall_delay=$&fall_delay fall_slew=$&fall_slew\"\n\
             destroy all\n\
             alter @va[pwl] = [ 0 1.8 {run_start:e} 1.8 {end:e} 0 ]\n\
             tran {run_step:e} {stop:e} 0 {rise_max:e}\n\
             meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n\
             meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n\
             echo \"pinor point={index} rise_delay=$&rise_delay rise_slew=$&rise_slew\"\n\
             destroy all\n\n"
        ));
    }
    let template = deck::load_template(&root().join("tests/cases/spice"), "nand3_2_base_spread.sp").unwrap();
    let mut values = Values::new();
    values.insert("pdk_root", pdk.display().to_string());
    values.insert("runs", text);
    let lines = measure::parse(&run_ngspice(&folder, "second.sp", &deck::fill(&template, &values).unwrap())).unwrap();
    assert_eq!(lines.len(), listed.len(), "the second deck must print every run");

    // Compare each setting's values and the tightened run's, in ps and in the order of QUANTITY_NAMES. Both decks run one
    // circuit at one setting, so each value must agree to ngspice's six printed digits, 0.001 ps at
    // these sizes. A setting run wrongly shows here even where it leaves the spread within its bound.
    let mut own: [Vec<f64>; 4] = Default::default();
    let mut second: [Vec<f64>; 4] = Default::default();
    let tightened = pinor::probe::run_settings(&runner, &cells, pair, &point, settings, &[Setting::Tightened]).unwrap();
    for ((setting, measured), line) in probed.iter().chain(&tightened).zip(&lines) {
        let name = listed[line.point].0;
        assert_eq!(setting.name(), name, "the probe and the second deck must run the settings in one order");
        let theirs = ["rise_delay", "fall_delay", "rise_slew", "fall_slew"].map(|key| line.require(key).unwrap() * 1e12);
        println!("{name}:");
        for quantity in 0..4 {
            let value = measured.get(quantity) * 1e3;
            println!("  {}: {value:.4} ps against {:.4} ps from the second deck", QUANTITY_NAMES[quantity], theirs[quantity]);
            assert!((value - theirs[quantity]).abs() <= 0.002, "{name} {}: {value} ps against {} ps", QUANTITY_NAMES[quantity], theirs[quantity]);
            if *setting != Setting::Tightened {
                own[quantity].push(value);
                second[quantity].push(theirs[quantity]);
            }
        }
    }

    // Check each quantity's spread, the largest value less the smallest
    let mut largest: f64 = 0.0;
    for quantity in 0..4 {
        let probe_spread = classes::spread(&own[quantity]).unwrap();
        let most = second[quantity].iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let least = second[quantity].iter().copied().fold(f64::INFINITY, f64::min);
        let second_spread = most - least;
        largest = largest.max((probe_spread - second_spread).abs());
        println!("{} spread: {probe_spread:.4} ps from the probe, {second_spread:.4} ps from the second deck", QUANTITY_NAMES[quantity]);
        assert!((probe_spread - second_spread).abs() <= 0.05, "{} spread: {probe_spread} ps against {second_spread} ps", QUANTITY_NAMES[quantity]);
    }
    println!("largest difference of the spreads: {largest:.4} ps");
}

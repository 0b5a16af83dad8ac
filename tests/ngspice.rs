// Decks against ngspice

use std::path::{Path, PathBuf};

use pinor::characterize::sweep::{CellSetup, PointPlan, Settings, StateJob};
use pinor::kit::header::kit_header;
use pinor::kit::{Corner, Library, model_file, netlist, pdk_root};
use pinor::liberty::Sense;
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
        netlist: path,
        models: model_file(&pdk),
        transistors: subckt.transistors,
    }
}

fn a_to_y(setup: &CellSetup) -> StateJob<'_> {
    StateJob {
        setup,
        input: "A".to_string(),
        output: "Y".to_string(),
        sides: vec![("B".to_string(), true), ("C".to_string(), true)],
        sense: Sense::Negative,
        label: "nand3_2_a".to_string(),
    }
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
    // Take the source line of the table template and drive nothing with it
    let template = std::fs::read_to_string(root().join("decks/table.sp")).unwrap();
    let source = template.lines().find(|line| line.starts_with("vin ")).expect("table deck has a vin source");
    let folder = scratch("ramp");

    for library in [Library::Hd, Library::Hdll] {
        let setup = nand3_2(library, &folder);
        let index = 0.5;
        let ramp = setup.ramp_seconds(index).unwrap();
        let deck = format!(
            "* ramp alone\n.param ramp={ramp:e} vfrom=0 vto=1.8 start=1p\n{source}\nrload in 0 1meg\n.control\n\
             tran 1p 6n 0 1p\n\
             meas tran rise trig v(in) val=0.36 rise=1 targ v(in) val=1.44 rise=1\n\
             echo \"pinor point=0 rise=$&rise\"\n\
             alterparam vfrom=1.8\nalterparam vto=0\nreset\ntran 1p 6n 0 1p\n\
             meas tran fall trig v(in) val=1.44 fall=1 targ v(in) val=0.36 fall=1\n\
             echo \"pinor point=0 fall=$&fall\"\n.endc\n.end\n"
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
    let result = a_to_y(&setup).run(&runner, &Settings::base(), &[point, short], None).unwrap();
    let table = result.measured[0];
    println!("table deck:  cell_fall {} cell_rise {} fall_transition {} rise_transition {} ns", table.cell_fall, table.cell_rise, table.fall_transition, table.rise_transition);
    assert!(close(table.cell_fall, fall_delay, 0.015), "cell_fall {} against {fall_delay}", table.cell_fall);
    assert!(close(table.cell_rise, rise_delay, 0.015), "cell_rise {} against {rise_delay}", table.cell_rise);
    assert!(close(table.fall_transition, fall_slew, 0.015), "fall_transition {} against {fall_slew}", table.fall_transition);
    assert!(close(table.rise_transition, rise_slew, 0.015), "rise_transition {} against {rise_slew}", table.rise_transition);

    println!("short window: {} late retries in {} decks", result.late_retries, result.decks);
    assert!(result.late_retries >= 1);
    let retry = std::fs::read_to_string(folder.join("work/worker0/nand3_2_a_1.sp")).unwrap();
    assert!(retry.contains("* point 1:") && !retry.contains("* point 0:"), "the retry deck must hold the late point alone");
    let again = result.measured[1];
    assert!(close(again.cell_fall, table.cell_fall, 2e-3) && close(again.cell_rise, table.cell_rise, 2e-3));
}

#[test]
fn misspelt_parameter_fails_the_deck() {
    // ngspice exits 0 after a failed alterparam and measures the circuit it had
    let folder = scratch("misspelt");
    let decks = folder.join("decks");
    std::fs::create_dir_all(&decks).unwrap();
    for name in ["table.sp", "table_point.sp", "capacitance_point.sp", "spiceinit"] {
        std::fs::copy(root().join("decks").join(name), decks.join(name)).unwrap();
    }
    let point_deck = std::fs::read_to_string(decks.join("table_point.sp")).unwrap();
    assert!(point_deck.contains("alterparam load={load}"));
    std::fs::write(decks.join("table_point.sp"), point_deck.replace("alterparam load={load}", "alterparam lod={load}")).unwrap();

    let setup = nand3_2(Library::Hd, &folder);
    let runner = Runner::new(&decks, &folder.join("work"));
    let point = PointPlan { slew: 0.1224745, load: 0.01140219, window: 1.5e-9 };
    let err = a_to_y(&setup).run(&runner, &Settings::base(), &[point], None).err().expect("a misspelt parameter must fail");
    println!("{err}");
    assert!(err.message.contains("nand3_2_a_0: line ") && err.message.contains("Error: parameter 'lod' not found"), "{err}");
}

#[test]
fn pin_capacitance_agrees_with_a_second_deck() {
    let folder = scratch("capacitance");
    let second = second_deck(&folder, "nand3_2_capacitance.sp");
    let second_rise = second.require("rise_ff").unwrap();
    let second_fall = second.require("fall_ff").unwrap();

    let setup = nand3_2(Library::Hd, &folder);
    let runner = Runner::new(&root().join("decks"), &folder.join("work"));
    let capacitance = PointPlan { slew: 0.01, load: 0.0005, window: 1.0e-9 };
    let result = a_to_y(&setup).run(&runner, &Settings::base(), &[], Some(capacitance)).unwrap();
    let (rise, fall) = result.capacitance.expect("a capacitance point was asked for");
    println!(
        "pin A capacitance: rise {:.4} fF against {second_rise:.4} fF, fall {:.4} fF against {second_fall:.4} fF from the second deck",
        rise * 1e3,
        fall * 1e3
    );
    assert!(close(rise * 1e3, second_rise, 0.02), "rise capacitance {} fF against {second_rise} fF", rise * 1e3);
    assert!(close(fall * 1e3, second_fall, 0.02), "fall capacitance {} fF against {second_fall} fF", fall * 1e3);
}

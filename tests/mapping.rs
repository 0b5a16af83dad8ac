// Mapping check against Yosys and OpenSTA

use std::path::{Path, PathBuf};
use std::process::Command;

use pinor::liberty::reader;
use pinor::mapping::{self, Constraints, MapReport, TimedPath};

const TOP: &str = "adder_compare_mux";
const LOGIC_TOP: &str = "adder_compare_mux_logic";

fn constraints() -> Constraints {
    Constraints { clock: Some("clk".to_string()), period_ns: 10.0, input_transition_ns: 0.1, output_load_pf: 0.01 }
}

/// The top that the Makefile maps onto each kit's libraries and its constraints. The hdll libraries
/// hold no flip-flop, because hdll dfrtp_1 is left out, so they take the logic alone against a
/// virtual clock.
fn mapped(name: &str) -> (&'static str, Constraints) {
    match name {
        "hd" => (TOP, constraints()),
        _ => (LOGIC_TOP, Constraints { clock: None, ..constraints() }),
    }
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn design() -> PathBuf {
    root().join("tests/cases/map/adder_compare_mux.v")
}

fn library(name: &str) -> PathBuf {
    corner(name, "tt")
}

fn corner(name: &str, corner: &str) -> PathBuf {
    root().join("lib").join(name).join(format!("{corner}.lib"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("pinor-mapping-{name}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn print_report(name: &str, report: &MapReport) {
    println!("{name}: {} instances of {} cells", report.instances(), report.counts.len());
    for count in &report.counts {
        println!("{name}:   {} x {} at {} each", count.instances, count.cell, count.area);
    }
    println!(
        "{name}: stat area {:.*} against library sum {:.4}",
        report.stat_area.decimals, report.stat_area.area, report.library_area
    );
    print_path(name, "worst", &report.timing.worst);
    if let Some(clocked) = &report.timing.clocked {
        print_path(name, "clocked", clocked);
    }
}

fn print_path(name: &str, what: &str, path: &TimedPath) {
    println!(
        "{name}: {what} path {} ({}) to {} arrives at {:.4} ns with {:.4} ns of slack",
        path.start,
        path.start_cell.as_deref().unwrap_or("port"),
        path.end,
        path.arrival_ns,
        path.slack_ns
    );
}

/// Fails unless a path starts at the CLK pin of the kit's dfrtp_1
fn assert_from_dfrtp(name: &str, path: &TimedPath) {
    assert!(path.start.ends_with("/CLK"), "{name}: clocked path starts at {}", path.start);
    assert_eq!(path.start_cell.as_deref(), Some(format!("sky130_fd_sc_{name}__dfrtp_1").as_str()), "{name}");
}

/// Runs Yosys on a script in a folder and fails the test when Yosys fails
fn yosys(folder: &Path, script: &str) {
    std::fs::write(folder.join("script.ys"), script).unwrap();
    let output = Command::new("yosys")
        .args(["-q", "-l", "yosys.log", "-s", "script.ys"])
        .current_dir(folder)
        .output()
        .expect("yosys must be on PATH");
    assert!(output.status.success(), "yosys failed: {}", String::from_utf8_lossy(&output.stderr));
}

#[test]
fn committed_libraries_map() {
    for name in ["hd", "hdll"] {
        for corner_name in ["tt", "ff", "ss"] {
            let label = format!("{name} {corner_name}");
            let (top, constraints) = mapped(name);
            println!("{label}: mapping {top} onto lib/{name}/{corner_name}.lib");
            let work = scratch(&format!("{name}-{corner_name}"));
            let report = mapping::check(&corner(name, corner_name), &design(), top, &work, &constraints)
                .unwrap_or_else(|err| panic!("{label}: {err}"));
            print_report(&label, &report);

            assert!(report.counts.iter().all(|count| count.cell.starts_with(&format!("sky130_fd_sc_{name}__"))));
            assert!(report.inverters.contains(&format!("sky130_fd_sc_{name}__inv_1")));
            assert!((report.stat_area.area - report.library_area).abs() <= report.stat_area.resolution());

            // Check the eight operand registers and the path from one of them
            let flip_flops = report.counts.iter().find(|count| count.cell == format!("sky130_fd_sc_{name}__dfrtp_1"));
            let worst = &report.timing.worst;
            match &report.timing.clocked {
                Some(clocked) => {
                    assert_eq!(flip_flops.map(|count| count.instances), Some(8), "{label}: {:?}", report.counts);
                    assert_from_dfrtp(name, clocked);
                    assert!(clocked.arrival_ns > 0.0 && clocked.slack_ns > 0.0, "{label}: {clocked:?}");
                    assert!(worst.slack_ns <= clocked.slack_ns, "{label}: worst {worst:?}, clocked {clocked:?}");
                }
                None => assert!(flip_flops.is_none() && constraints.clock.is_none(), "{label}: {:?}", report.counts),
            }

            // Check that the worst path ends at an output port
            let port = |point: &str| point.split('[').next().unwrap_or_default().to_string();
            let outputs = ["result", "carry_out", "a_greater", "equal"];
            assert!(outputs.contains(&port(&worst.end).as_str()), "{label}: end {}", worst.end);
            print!("{}", report.markdown(&format!("lib/{name}/{corner_name}.lib")));
        }
    }
}

#[test]
fn committed_netlists_time_cleanly() {
    for name in ["hd", "hdll"] {
        let (top, constraints) = mapped(name);
        let netlist = root().join(format!("tests/cases/map/{TOP}_{name}.v"));
        println!("{name}: timing the committed netlist {}", netlist.display());
        let first = std::fs::read_to_string(&netlist).unwrap();
        let first = first.lines().next().unwrap_or_default();
        assert!(first.starts_with("// Generated by \"pinor map ") && first.ends_with("do not edit."), "{first}");

        let work = scratch(&format!("committed-{name}"));
        let timing = mapping::timing(&library(name), &netlist, top, &work, &constraints)
            .unwrap_or_else(|err| panic!("{name}: {err}"));
        print_path(name, "worst", &timing.worst);
        match (&timing.clocked, constraints.clock.is_some()) {
            (Some(clocked), true) => {
                print_path(name, "clocked", clocked);
                assert_from_dfrtp(name, clocked);
            }
            (None, false) => {}
            (clocked, _) => panic!("{name}: clocked path {clocked:?}"),
        }
    }
}

#[test]
fn library_without_flip_flop_fails() {
    let source = library("hd");
    let text = std::fs::read_to_string(&source).unwrap();
    let written = reader::read(&text, "lib/hd/tt.lib").unwrap();
    let kept: Vec<String> =
        written.cells.iter().filter(|cell| cell.ff.is_none()).map(|cell| cell.name.clone()).collect();
    println!("cutting lib/hd/tt.lib down to {}", kept.join(", "));

    let work = scratch("no-flip-flop");
    let cut = work.join("no_flip_flop.lib");
    std::fs::write(&cut, reader::subset(&text, "lib/hd/tt.lib", &kept).unwrap()).unwrap();
    let err = mapping::check(&cut, &design(), TOP, &work.join("map"), &constraints()).unwrap_err().message;
    println!("check failed with: {err}");
    assert!(err.contains("no_flip_flop.lib") && err.contains("no flip-flop") && err.contains("$_DFF_PN0_"), "{err}");
    assert!(work.join("map").join("map.ys").exists(), "the check failed before Yosys ran");
}

#[test]
fn library_without_inverter_fails() {
    let source = library("hd");
    let text = std::fs::read_to_string(&source).unwrap();
    let written = reader::read(&text, "lib/hd/tt.lib").unwrap();
    let kept: Vec<String> =
        written.cells.iter().map(|cell| cell.name.clone()).filter(|name| !name.ends_with("__inv_1")).collect();
    println!("cutting lib/hd/tt.lib down to {}", kept.join(", "));
    assert_eq!(kept.len() + 1, written.cells.len(), "lib/hd/tt.lib has no single inv_1");

    let work = scratch("no-inverter");
    let cut = work.join("no_inverter.lib");
    std::fs::write(&cut, reader::subset(&text, "lib/hd/tt.lib", &kept).unwrap()).unwrap();
    let err = mapping::check(&cut, &design(), TOP, &work.join("map"), &constraints()).unwrap_err().message;
    println!("check failed with: {err}");
    assert!(err.contains("no_inverter.lib") && err.contains("no inverter"), "{err}");
    assert!(!work.join("map").join("map.ys").exists(), "yosys ran on a library without an inverter");
}

#[test]
fn generic_netlist_fails() {
    let lib = library("hd");
    let work = scratch("generic");
    println!("leaving {TOP} in generic cells by skipping abc");
    yosys(
        &work,
        &format!(
            "read_verilog \"{}\"\nsynth -top {TOP} -flatten\nopt_clean\ntee -o {} stat -liberty \"{}\"\n\
             write_verilog -noattr -noexpr {}\nwrite_json {}\n",
            design().display(),
            mapping::STAT,
            lib.display(),
            mapping::MAPPED_VERILOG,
            mapping::MAPPED_JSON
        ),
    );

    // Check the instances, then the area and the timing alone
    let err = mapping::check_outputs(&lib, &work, TOP, &constraints()).unwrap_err().message;
    println!("check of the generic outputs failed with: {err}");
    assert!(err.contains("generic cell $_"), "{err}");

    let stat = std::fs::read_to_string(work.join(mapping::STAT)).unwrap();
    let err = mapping::stat_area(&stat, TOP).unwrap_err().message;
    println!("area of the generic netlist failed with: {err}");
    assert!(err.contains("no chip area"), "{err}");

    let netlist = work.join(mapping::MAPPED_VERILOG);
    let err = mapping::timing(&lib, &netlist, TOP, &work.join("sta"), &constraints()).unwrap_err().message;
    println!("timing of the generic netlist failed with: {err}");
    assert!(err.contains("Warning") && err.contains("$_"), "{err}");
}

#[test]
fn missing_outputs_fail() {
    let work = scratch("empty");
    println!("checking an empty work folder");
    let err = mapping::check_outputs(&library("hd"), &work, TOP, &constraints()).unwrap_err().message;
    println!("check failed with: {err}");
    assert!(err.contains("Yosys left no"), "{err}");

    println!("mapping a design that does not exist");
    let missing = work.join("missing.v");
    let err = mapping::check(&library("hd"), &missing, TOP, &work, &constraints()).unwrap_err().message;
    println!("check failed with: {err}");
    assert!(err.contains("missing.v"), "{err}");

    println!("mapping onto a top module that the design does not hold");
    let err = mapping::check(&library("hd"), &design(), "missing_top", &work, &constraints()).unwrap_err().message;
    println!("check failed with: {err}");
    assert!(err.contains("yosys failed"), "{err}");
}

#[test]
fn design_with_submodule_maps() {
    let work = scratch("submodule");
    let nested = work.join("nested.v");
    std::fs::write(
        &nested,
        "module leaf (input a, input b, output y);\n  assign y = a & b;\nendmodule\n\n\
         module nested (input clk, input rst_n, input a, input b, input c, output y);\n  reg held;\n  wire t;\n  \
         always @(posedge clk or negedge rst_n)\n    if (!rst_n) held <= 1'b0;\n    else held <= c;\n  \
         leaf inner (.a(a), .b(b), .y(t));\n  assign y = t | held;\nendmodule\n",
    )
    .unwrap();
    println!("mapping a design whose submodule flattening leaves a scope cell");
    let report = mapping::check(&library("hd"), &nested, "nested", &work.join("map"), &constraints())
        .unwrap_or_else(|err| panic!("{err}"));
    print_report("nested", &report);
    assert_eq!(report.timing.worst.end, "y");
    let clocked = report.timing.clocked.as_ref().expect("a clocked path");
    assert_eq!(clocked.end, "y");
    assert_from_dfrtp("hd", clocked);
}

#[test]
fn garbled_or_missing_path_line_fails() {
    let path = "Startpoint: _20_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: equal (output port clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
             0.0000    0.0000    0.0000 ^ _20_/CLK (sky130_fd_sc_hd__dfrtp_1)
   0.0040    0.0500    0.4000    0.4000 v _20_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.0100    0.1200    0.2000    0.6000 ^ _21_/Y (sky130_fd_sc_hd__inv_1)
             0.1200    0.0000    0.6000 ^ equal (out)
                                 0.6000   data arrival time

                                10.0000   data required time
                                -0.6000   data arrival time
-------------------------------------------------------------------------------
                                 9.4000   slack (MET)
";
    let log = |worst: &str, clocked: &str| {
        format!("Pinor report: worst path\n{worst}\n\nPinor report: clocked path\n{clocked}\n")
    };
    let good = log(path, path);
    let timing = mapping::read_timing(&good, true).unwrap();
    let clocked = timing.clocked.as_ref().expect("a clocked path");
    print_path("sample", "clocked", clocked);
    assert_eq!(clocked.start, "_20_/CLK");

    // Drop or garble one line at a time
    let without = |cut: &str| -> String {
        good.lines().filter(|line| !line.contains(cut)).map(|line| format!("{line}\n")).collect()
    };
    let from_port = path
        .replace("_20_ (rising edge-triggered flip-flop", "a[0] (input port")
        .replace("^ _20_/CLK (sky130_fd_sc_hd__dfrtp_1)", "^ a[0] (in)");
    for (what, text) in [
        ("an empty log", String::new()),
        ("no path in either report", log("No paths found.", "No paths found.")),
        ("no clocked path", log(path, "No paths found.")),
        ("a clocked path from an input port", log(path, &from_port)),
        ("no report marks", format!("{path}{path}")),
        (
            "the reports swapped",
            good.replace("worst path", "first").replace("clocked path", "worst path").replace("first", "clocked path"),
        ),
        ("no start point", without("Startpoint")),
        ("no end point", without("Endpoint")),
        ("no CLK line", without("_20_/CLK")),
        ("no data arrival", without("data arrival")),
        ("no slack", without("slack (")),
        ("an unnamed start point", good.replace("Startpoint: _20_", "Startpoint:")),
        ("two end points", good.replace("Path Group", "Endpoint: a_greater (output port clocked by clk)\nPath Group")),
        ("a garbled arrival", good.replace("  0.6000   data arrival", "  0.6O00   data arrival")),
        ("a garbled slack", good.replace("9.4000   slack", "9.4.00   slack")),
        ("a warning", format!("Warning: There is 1 unclocked register/latch pin.\n{good}")),
    ] {
        println!("rejecting an OpenSTA log with {what}");
        match mapping::read_timing(&text, true) {
            Ok(timing) => panic!("a log with {what} passed as {timing:?}"),
            Err(err) => println!("  {}", err.message.lines().next().unwrap_or_default()),
        }
    }
}

// pinor command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use pinor::bench::{compare, report};
use pinor::characterize::run::RunSpec;
use pinor::characterize;
use pinor::liberty::reader;
use pinor::mapping;

#[derive(Parser)]
#[command(name = "pinor", about = "Standard-cell characterisation and regression bench for sky130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise a run (the built-in baseline when no file is given) and write its Liberty
    Characterize {
        /// Run file under runs/
        run: Option<PathBuf>,
        /// Folder for the written libraries (LIB/CORNER.lib)
        #[arg(long, default_value = "build/lib")]
        lib_dir: PathBuf,
        /// Also time a plain deck of each finished grid, for the ratio to the floor
        #[arg(long)]
        floor: bool,
    },
    /// Cut cells out of a Liberty file that pinor wrote, as if they alone had been characterised
    Subset(SubsetArgs),
    /// Compare two Liberty files that pinor wrote at their shared grid points
    Compare {
        /// The older library
        old: PathBuf,
        /// The newer library of the same library and corner
        new: PathBuf,
        /// Name of the older run in the report
        #[arg(long)]
        old_run: String,
        /// Name of the newer run in the report
        #[arg(long)]
        new_run: String,
    },
    /// Map a design onto a library that pinor wrote with Yosys and time it with OpenSTA
    Map(MapArgs),
    /// Replay the dips and corners of a finished run's tables, class each dip and report the noise figure
    Probe {
        /// Name of the finished run, whose store is build/runs/NAME
        run: String,
        /// Probe this pin pair alone, as LIBRARY:CORNER:CELL:ARC (hdll:ss:a21oi_4:B1->Y); may be given again
        #[arg(long = "pair")]
        pairs: Vec<String>,
    },
}

#[derive(Args)]
struct SubsetArgs {
    /// Liberty file written by pinor
    #[arg(required_unless_present = "run", conflicts_with = "run", requires_all = ["cells", "output"])]
    lib: Option<PathBuf>,
    /// Full cell names, separated by commas
    #[arg(long, value_delimiter = ',')]
    cells: Vec<String>,
    /// File for the subset
    #[arg(short, long)]
    output: Option<PathBuf>,
    /// Cut the cells of a run out of each of its libraries and corners instead
    #[arg(long, requires_all = ["from", "to"])]
    run: Option<PathBuf>,
    /// Folder of the libraries to cut from (LIB/CORNER.lib)
    #[arg(long)]
    from: Option<PathBuf>,
    /// Folder for the cut libraries
    #[arg(long)]
    to: Option<PathBuf>,
}

#[derive(Args)]
struct MapArgs {
    /// Liberty file written by pinor
    #[arg(long)]
    lib: PathBuf,
    /// Verilog of the design
    #[arg(long)]
    design: PathBuf,
    /// Top module of the design
    #[arg(long)]
    top: String,
    /// Also copy the mapped Verilog here, headed by the command that made it
    #[arg(long)]
    netlist: Option<PathBuf>,
    /// Input port of the design's clock; a design without one is timed against a virtual clock
    #[arg(long)]
    clock: Option<String>,
    /// Clock period in ns
    #[arg(long, default_value_t = 10.0)]
    clock_period: f64,
    /// Transition on every input in ns
    #[arg(long, default_value_t = 0.1)]
    input_transition: f64,
    /// Load on every output in pF
    #[arg(long, default_value_t = 0.01)]
    output_load: f64,
    /// Folder for the scripts, logs and mapped files (build/map/FOLDER_STEM of the library by default)
    #[arg(long)]
    work: Option<PathBuf>,
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(cli) {
        Ok(code) => code,
        Err(err) => {
            eprintln!("pinor: error: {err}");
            ExitCode::from(2)
        }
    }
}

fn run(cli: Cli) -> pinor::Result<ExitCode> {
    match cli.command {
        Command::Characterize { run, lib_dir, floor } => {
            let spec = match run {
                Some(path) => RunSpec::read(&path)?,
                None => RunSpec::baseline()?,
            };
            let root = std::env::current_dir()?;
            let work = root.join("build/runs").join(&spec.name);
            if work.exists() {
                std::fs::remove_dir_all(&work)?;
            }
            std::fs::create_dir_all(&work)?;
            eprintln!("pinor: run {} into {}", spec.name, work.display());

            // Name the commit before the run, which is what the binary was built from
            let code = report::code_version(&root);
            let started = std::time::Instant::now();
            let options = characterize::Options { floor, ..Default::default() };
            let mut outcome = characterize::characterize(&spec, &root, &work, &options)?;
            let wall_seconds = started.elapsed().as_secs_f64();
            let pdk_root = pinor::kit::pdk_root()?;
            let render = |outcome: &characterize::Outcome, sections: &str| {
                report::markdown(&spec.name, &code, outcome, floor, wall_seconds, sections)
            };
            let concluded = characterize::conclude(&mut outcome, &pdk_root, &lib_dir, &work, &render)?;
            print!("{}", concluded.report);
            for path in &concluded.written {
                eprintln!("pinor: wrote {}", path.display());
            }
            for (_, _, written, omitted) in &outcome.libraries {
                eprintln!("pinor: {}: {} cells written, {} left out", written.name, written.cells.len(), omitted.len());
                for line in omitted {
                    eprintln!("pinor:   left out {line}");
                }
            }
            Ok(ExitCode::SUCCESS)
        }
        Command::Probe { run, pairs } => {
            let root = std::env::current_dir()?;
            let request = pinor::probe::Request {
                store: root.join("build/runs").join(&run),
                decks: root.join("decks"),
                pairs,
                simulator: pinor::characterize::Simulator::default(),
            };
            eprintln!("pinor: probing run {run} from {}", request.store.display());
            let probed = pinor::probe::run(&request, &report::code_version(&root))?;
            print!("{}", probed.report);
            eprintln!("pinor: wrote {}", request.store.join("probe.md").display());
            for path in &probed.rewritten {
                eprintln!("pinor: left refused cells out of {}", path.display());
            }
            if probed.probe.refusals.is_empty() {
                return Ok(ExitCode::SUCCESS);
            }
            for refusal in &probed.probe.refusals {
                eprintln!("pinor: refused {}: {}", probed.probe.tables[refusal.table].name(), refusal.reason);
            }
            Ok(ExitCode::from(1))
        }
        Command::Compare { old, new, old_run, new_run } => {
            let read = |path: &PathBuf| -> pinor::Result<pinor::liberty::LibraryOut> {
                let text = std::fs::read_to_string(path)
                    .map_err(|err| pinor::Error::new(format!("cannot read {}: {err}", path.display())))?;
                reader::read(&text, &path.display().to_string())
            };
            let comparison = compare::compare(&read(&old)?, &read(&new)?)?;
            print!("{}", comparison.markdown(&old_run, &new_run));
            Ok(ExitCode::SUCCESS)
        }
        Command::Subset(args) => {
            if let (Some(run), Some(from), Some(to)) = (&args.run, &args.from, &args.to) {
                for path in characterize::subset_run(&RunSpec::read(run)?, from, to)? {
                    eprintln!("pinor: wrote {}", path.display());
                }
                return Ok(ExitCode::SUCCESS);
            }
            let (Some(lib), Some(output)) = (&args.lib, &args.output) else {
                return Err(pinor::Error::new("subset needs a library and -o, or --run with --from and --to".to_string()));
            };
            let text = std::fs::read_to_string(lib)
                .map_err(|err| pinor::Error::new(format!("cannot read {}: {err}", lib.display())))?;
            let written = reader::subset(&text, &lib.display().to_string(), &args.cells)?;
            let cannot_write = |err| pinor::Error::new(format!("cannot write {}: {err}", output.display()));
            if let Some(folder) = output.parent() {
                std::fs::create_dir_all(folder).map_err(cannot_write)?;
            }
            std::fs::write(output, written).map_err(cannot_write)?;
            eprintln!("pinor: wrote {} ({} cells)", output.display(), args.cells.len());
            Ok(ExitCode::SUCCESS)
        }
        Command::Map(args) => {
            let work = args.work.clone().unwrap_or_else(|| default_map_work(&args.lib));
            eprintln!("pinor: mapping {} onto {} in {}", args.design.display(), args.lib.display(), work.display());
            let constraints = mapping::Constraints {
                clock: args.clock.clone(),
                period_ns: args.clock_period,
                input_transition_ns: args.input_transition,
                output_load_pf: args.output_load,
            };
            let report = mapping::check(&args.lib, &args.design, &args.top, &work, &constraints)?;
            print!("{}", report.markdown(&args.lib.display().to_string()));

            // Copy the netlist under the command that made it
            if let Some(output) = &args.netlist {
                let mapped = work.join(mapping::MAPPED_VERILOG);
                let text = std::fs::read_to_string(&mapped)
                    .map_err(|err| pinor::Error::new(format!("cannot read {}: {err}", mapped.display())))?;
                let header = format!("// Generated by \"{}\"; do not edit.\n", command_line());
                let cannot_write = |err| pinor::Error::new(format!("cannot write {}: {err}", output.display()));
                if let Some(folder) = output.parent() {
                    std::fs::create_dir_all(folder).map_err(cannot_write)?;
                }
                std::fs::write(output, header + &text).map_err(cannot_write)?;
                eprintln!("pinor: wrote {}", output.display());
            }
            Ok(ExitCode::SUCCESS)
        }
    }
}

fn default_map_work(library: &std::path::Path) -> PathBuf {
    let stem = library.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let name = match library.parent().and_then(|folder| folder.file_name()) {
        Some(folder) => format!("{}_{stem}", folder.to_string_lossy()),
        None => stem,
    };
    PathBuf::from("build/map").join(name)
}

/// The command as given, under the program's own name and with shell quotes where needed
fn command_line() -> String {
    let mut words = vec!["pinor".to_string()];
    for word in std::env::args().skip(1) {
        let plain = !word.is_empty()
            && word.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '-' | '_' | '.' | '/' | '=' | ',' | ':'));
        words.push(if plain { word } else { format!("'{}'", word.replace('\'', "'\\''")) });
    }
    words.join(" ")
}

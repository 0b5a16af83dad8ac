// pinor command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use pinor::bench::report;
use pinor::bench::run::RunSpec;
use pinor::characterize;
use pinor::liberty::writer;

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

            let started = std::time::Instant::now();
            let outcome = characterize::characterize(&spec, &root, &work, floor)?;
            let wall_seconds = started.elapsed().as_secs_f64();
            let mut left_out = 0;
            for (library, corner, written, omitted) in &outcome.libraries {
                let path = characterize::library_path(&lib_dir, *library, corner);
                std::fs::create_dir_all(path.parent().expect("library folder"))?;
                std::fs::write(&path, writer::write(written)?)?;
                let omitted_path = path.with_extension("omitted");
                std::fs::write(&omitted_path, omitted.iter().map(|line| format!("{line}\n")).collect::<String>())?;
                eprintln!("pinor: wrote {} ({} cells, {} left out)", path.display(), written.cells.len(), omitted.len());
                left_out += omitted.len();
            }
            let text = report::markdown(&spec.name, &outcome, floor, wall_seconds);
            std::fs::write(work.join("report.md"), &text)?;
            print!("{text}");
            Ok(if left_out == 0 { ExitCode::SUCCESS } else { ExitCode::from(1) })
        }
    }
}

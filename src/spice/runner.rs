// ngspice process runner

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::time::Instant;

use crate::{Error, Result};

/// Crash retries with the same deck
pub const CRASH_RETRIES: usize = 1;

pub struct DeckRun {
    pub log: String,
    pub peak_kb: u64,
    pub seconds: f64,
}

/// Runs decks, one ngspice process at a time for each calling worker, and keeps the retry log.
pub struct Runner {
    pub decks: PathBuf,
    pub work: PathBuf,
    pub program: String,
    pub environment: Vec<(String, String)>,
    pub log: Mutex<Vec<String>>,
}

impl Runner {
    pub fn new(decks: &Path, work: &Path) -> Runner {
        Runner {
            decks: decks.to_path_buf(),
            work: work.to_path_buf(),
            program: "ngspice".to_string(),
            environment: Vec::new(),
            log: Mutex::new(Vec::new()),
        }
    }

    pub fn note(&self, line: String) {
        self.log.lock().expect("runner log").push(line);
    }

    /// The run folder of the calling rayon worker, so two decks never share one.
    pub fn worker_folder(&self) -> Result<PathBuf> {
        let worker = rayon::current_thread_index().unwrap_or(0);
        let folder = self.work.join(format!("worker{worker}"));
        std::fs::create_dir_all(&folder)?;
        let init = std::fs::read_to_string(self.decks.join("spiceinit"))
            .map_err(|err| Error::new(format!("decks/spiceinit: {err}")))?;
        std::fs::write(folder.join(".spiceinit"), init)?;
        Ok(folder)
    }

    /// Run one deck. A crash (a non-zero exit or a signal) is retried once with the same deck.
    pub fn run(&self, name: &str, text: &str) -> Result<DeckRun> {
        let folder = self.worker_folder()?;
        let deck = folder.join(format!("{name}.sp"));
        std::fs::write(&deck, text)?;

        let mut attempt = 0;
        loop {
            match self.run_once(&folder, name) {
                Ok(run) => return Ok(run),
                Err(err) if attempt < CRASH_RETRIES => {
                    attempt += 1;
                    self.note(format!("{name}: crash retry {attempt}: {err}"));
                }
                Err(err) => return Err(Error::new(format!("{name}: {err}"))),
            }
        }
    }

    /// ngspice writes its output and its errors to one log with `-o`, in the order it printed
    /// them, which two pipes would not keep.
    fn run_once(&self, folder: &Path, name: &str) -> Result<DeckRun> {
        let log_path = folder.join(format!("{name}.log"));
        let time_path = folder.join(format!("{name}.time"));
        for stale in [&log_path, &time_path] {
            if stale.exists() {
                std::fs::remove_file(stale)?;
            }
        }

        let started = Instant::now();
        let output = Command::new("time")
            .args(["-f", "pinor-peak-kb %M", "-o", &format!("{name}.time")])
            .args([self.program.as_str(), "-b", "-o", &format!("{name}.log"), &format!("{name}.sp")])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .envs(self.environment.iter().map(|(key, value)| (key.as_str(), value.as_str())))
            .stdin(Stdio::null())
            .output()
            .map_err(|err| Error::new(format!("cannot start '{}' under 'time': {err}", self.program)))?;
        let seconds = started.elapsed().as_secs_f64();

        if !output.status.success() {
            let stderr = String::from_utf8_lossy(&output.stderr);
            let tail: Vec<&str> = stderr.lines().rev().take(3).collect();
            let logged = std::fs::read_to_string(&log_path).unwrap_or_default();
            let said = match logged.lines().position(|line| line.starts_with("Error")) {
                Some(at) => format!("; its log says: {}", logged.lines().skip(at).take(3).map(str::trim).collect::<Vec<_>>().join(" ")),
                None => String::new(),
            };
            return Err(Error::new(format!("ngspice exited with {} ({}){said}", output.status, tail.join(" | "))));
        }
        let log = std::fs::read_to_string(&log_path)
            .map_err(|err| Error::new(format!("ngspice left no log {}: {err}", log_path.display())))?;
        let timing = std::fs::read_to_string(&time_path)
            .map_err(|err| Error::new(format!("'time' left no report {}: {err}", time_path.display())))?;
        let peak_kb = timing
            .lines()
            .find_map(|line| line.strip_prefix("pinor-peak-kb "))
            .and_then(|value| value.trim().parse().ok())
            .ok_or_else(|| Error::new("no peak memory line from 'time'".to_string()))?;
        Ok(DeckRun { log, peak_kb, seconds })
    }
}

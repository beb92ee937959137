// -----------------------------------------------------------------------------
// runs.rs : characterisation runs, one ngspice process a worker folder
// -----------------------------------------------------------------------------

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use crate::error::{Error, Result};
use crate::spice::run::spiceinit;

/// Marker that the deck echoes before the measurements of each point.
pub const MARKER: &str = "abric point ";

/// Marker echoed after the last point; a log without it was cut short.
pub const END: &str = "abric end";

/// A run that has not ended after this long is hung, and fails.
pub const WATCHDOG: Duration = Duration::from_secs(900);

/// build/runs/liberty
pub fn runs_folder() -> PathBuf {
    Path::new("build").join("runs").join("liberty")
}

/// The folder of the worker that runs this job, build/runs/liberty/WORKER, with its .spiceinit.
pub fn worker_folder(root: &Path) -> Result<PathBuf> {
    let worker = rayon::current_thread_index().unwrap_or(0);
    let folder = root.join(format!("{worker}"));
    if !folder.join(".spiceinit").exists() {
        std::fs::create_dir_all(&folder).map_err(|cause| Error::io(&folder, cause))?;
        spiceinit(&folder)?;
    }
    Ok(folder)
}

/// The measurements of one point: name to value, s or C.
pub type Values = HashMap<String, f64>;

/// The solver option of every characterisation deck.
pub const KLU: &str = ".options klu ";

/// The deck with ngspice's own sparse solver in place of KLU, if it names KLU.
pub fn without_klu(deck: &str) -> Option<String> {
    let count = deck.lines().filter(|line| line.starts_with(KLU)).count();
    (count == 1).then(|| deck.lines().map(|line| line.strip_prefix(KLU).map_or(line.to_string(), |rest| format!(".options {rest}"))).collect::<Vec<_>>().join("\n") + "\n")
}

/// Writes `deck` as `folder`/`name`.sp, runs ngspice on it and reads one set of values a point.
///
/// A run that exits with an error, aborts, reports a temperature other than `temperature`, or
/// ends without the closing marker is an error that names the deck; a measurement that did not
/// trigger is simply absent from its point's values.
///
/// A run that stops on "Timestep too small" is run once more as `name`_sparse with ngspice's
/// own sparse solver. KLU stopped so at the start of a clock ramp in a hold search of DFFHQNx2
/// at SS (40 ps, 20 ps), where the sparse solver ran through and gave the same crossings
/// within 0.01 ps.
pub fn run(folder: &Path, name: &str, deck: &str, points: usize, temperature: f64) -> Result<Vec<Values>> {
    match run_once(folder, name, deck, points, temperature) {
        Err(Error::Spice(message)) if message.to_lowercase().contains("timestep too small") => match without_klu(deck) {
            Some(sparse) => run_once(folder, &format!("{name}_sparse"), &sparse, points, temperature)
                .map_err(|error| Error::Spice(format!("{message}; again with the sparse solver: {error}"))),
            None => Err(Error::Spice(message)),
        },
        other => other,
    }
}

fn run_once(folder: &Path, name: &str, deck: &str, points: usize, temperature: f64) -> Result<Vec<Values>> {
    let path = folder.join(format!("{name}.sp"));
    std::fs::write(&path, deck).map_err(|cause| Error::io(&path, cause))?;
    let log_path = path.with_extension("log");
    let log = std::fs::File::create(&log_path).map_err(|cause| Error::io(&log_path, cause))?;
    let copy = log.try_clone().map_err(|cause| Error::io(&log_path, cause))?;
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(folder)
        .stdout(Stdio::from(log))
        .stderr(Stdio::from(copy))
        .spawn()
        .map_err(|cause| Error::Spice(format!("cannot start ngspice: {cause}")))?;
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().map_err(|cause| Error::Spice(format!("ngspice on {}: {cause}", path.display())))? {
            break status;
        }
        if started.elapsed() > WATCHDOG {
            let _ = child.kill();
            let _ = child.wait();
            return Err(Error::Spice(format!("ngspice on {} ran past the {} s watchdog", path.display(), WATCHDOG.as_secs())));
        }
        std::thread::sleep(Duration::from_millis(20));
    };
    let bytes = std::fs::read(&log_path).map_err(|cause| Error::io(&log_path, cause))?;
    let text = String::from_utf8_lossy(&bytes);
    if !status.success() {
        let reason = aborted(&text).unwrap_or("no reason in the log");
        return Err(Error::Spice(format!("ngspice failed on {} ({status}): {reason}", path.display())));
    }
    read(&text, points, temperature).map_err(|message| Error::Spice(format!("{}: {message}", log_path.display())))
}

/// The line of a log that says the run aborted, if any.
pub fn aborted(log: &str) -> Option<&str> {
    // ngspice rewrites its progress line with carriage returns, so each part is a line of its own
    log.split(['\n', '\r']).map(str::trim).find(|line| {
        let lower = line.to_lowercase();
        lower.contains("timestep too small")
            || lower.contains("simulation(s) aborted")
            || lower.contains("tran simulation(s) aborted")
            || lower.starts_with("error on line")
            || lower.contains("no such vector")
            || lower.contains("singular matrix")
            || (lower.starts_with("error:") && !lower.starts_with("error: measure"))
    })
}

/// Reads `points` sets of values from a log.
pub fn read(log: &str, points: usize, temperature: f64) -> std::result::Result<Vec<Values>, String> {
    if let Some(line) = aborted(log) {
        return Err(format!("the run aborted: {line}"));
    }
    let mut values: Vec<Values> = Vec::new();
    let mut ended = false;
    for line in log.lines().map(str::trim) {
        if let Some(rest) = line.strip_prefix("Doing analysis at TEMP = ") {
            let found = rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok());
            if found.is_none_or(|found| (found - temperature).abs() > 1e-6) {
                return Err(format!("the run was at {line:?}, not at {temperature} C"));
            }
            continue;
        }
        if let Some(rest) = line.strip_prefix(MARKER) {
            let number: usize = rest.trim().parse().map_err(|_| format!("unreadable marker {line:?}"))?;
            if number != values.len() {
                return Err(format!("point {number} came after {} points", values.len()));
            }
            values.push(Values::new());
            continue;
        }
        if line == END {
            ended = true;
            continue;
        }
        let Some(current) = values.last_mut() else { continue };
        if let Some((name, rest)) = line.split_once('=') {
            let name = name.trim();
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                continue;
            }
            let Some(word) = rest.split_whitespace().next() else { continue };
            let Ok(value) = word.parse::<f64>() else { continue };
            if !value.is_finite() {
                return Err(format!("{name} is {word} at point {}", values.len() - 1));
            }
            if current.insert(name.to_string(), value).is_some() {
                return Err(format!("{name} is measured twice at point {}", values.len() - 1));
            }
        }
    }
    if !ended {
        return Err("the log ends before the closing marker".into());
    }
    if values.len() != points {
        return Err(format!("{} points in the log for {points} in the deck", values.len()));
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use crate::liberty::runs::*;

    const LOG: &str = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
abric point 0
cell_fall           =  1.697064e-11 targ=  7.947064e-11 trig=  6.250000e-11
Error: measure  nothing  trig(TRIG) : out of interval
 meas tran nothing trig v(a) val=0.35 rise=3 targ v(y) val=0.35 fall=1 failed!
abric point 1
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
cell_fall           =  2.684114e-11 targ=  8.934114e-11 trig=  6.250000e-11
abric end
";

    #[test]
    fn values_by_point_and_a_measurement_that_did_not_trigger_is_absent() {
        let values = read(LOG, 2, 25.0).unwrap();
        assert!((values[0]["cell_fall"] - 1.697064e-11).abs() < 1e-20);
        assert!(!values[0].contains_key("nothing"));
        assert!((values[1]["cell_fall"] - 2.684114e-11).abs() < 1e-20);
    }

    #[test]
    fn another_temperature_fails() {
        let error = read(LOG, 2, 100.0).unwrap_err();
        assert!(error.contains("not at 100 C"), "{error}");
    }

    #[test]
    fn a_cut_log_fails() {
        let cut = LOG.replace("abric end\n", "");
        assert!(read(&cut, 2, 25.0).unwrap_err().contains("closing marker"));
        assert!(read(LOG, 3, 25.0).unwrap_err().contains("2 points"));
    }

    #[test]
    fn an_aborted_run_fails() {
        let aborted = LOG.replace("abric point 1", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10\nabric point 1");
        assert!(read(&aborted, 2, 25.0).unwrap_err().contains("Timestep too small"));
        let progress = LOG.replace("abric point 1", "Reference value :  0.00000e+00\rReference value :  6.8e-10\rdoAnalyses: TRAN:  Timestep too small; time = 1e-09\nabric point 1");
        assert_eq!(super::aborted(&progress), Some("doAnalyses: TRAN:  Timestep too small; time = 1e-09"));
        let stopped = LOG.replace("abric end", "tran simulation(s) aborted\nabric end");
        assert!(read(&stopped, 2, 25.0).unwrap_err().contains("aborted"));
    }

    #[test]
    fn the_sparse_deck_drops_klu_alone_and_a_deck_without_it_has_none() {
        let deck = "* deck\n.options klu method=gear abstol=1e-9\n.control\necho \"klu\"\n.endc\n";
        assert_eq!(without_klu(deck).unwrap(), "* deck\n.options method=gear abstol=1e-9\n.control\necho \"klu\"\n.endc\n");
        assert!(without_klu("* deck\n.options method=gear\n").is_none());
        assert!(without_klu(&format!("{deck}{deck}")).is_none());
    }

    #[test]
    fn a_value_measured_twice_at_one_point_fails() {
        let twice = LOG.replace("abric point 1", "cell_fall = 2e-11\nabric point 1");
        assert!(read(&twice, 2, 25.0).unwrap_err().contains("twice"));
    }
}

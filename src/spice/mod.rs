// -----------------------------------------------------------------------------
// spice : deck templates and ngspice runs
// -----------------------------------------------------------------------------

pub mod card;
pub mod delay;
pub mod moments;
pub mod playback;
pub mod prepare;
pub mod record;
pub mod run;
pub mod whole;

use std::fmt::Write;
use std::path::Path;
use std::process::{Command, ExitStatus};

use crate::error::{Error, Result};
use crate::net::number;

// step drive of the delay and playback decks
pub const RAMP: f64 = 10e-12;
pub const RAMP_START: f64 = 10e-12;
pub const DRIVER_OHM: f64 = 25.0;
pub const LOAD: f64 = 5e-15;
/// Time steps of a step transient.
pub const TRANSIENT_STEPS: f64 = 5000.0;

/// Stop time of a step transient: the ramp, then 6 Elmore delays of a lumped bound on the line.
pub fn stop_time(resistance: f64, capacitance: f64) -> f64 {
    let elmore = (DRIVER_OHM + resistance) * (capacitance + LOAD);
    RAMP_START + RAMP + 6.0 * elmore
}

/// The control lines that set every subcircuit in `subcircuits` to `length` (m) and run the step
/// transient, with the stop time of `resistance` (Ohm/m) and `capacitance` (F/m) at that length.
pub fn length_run(out: &mut String, case: &str, subcircuits: &[&str], length: f64, resistance: f64, capacitance: f64) -> Result<()> {
    if !(length.is_finite() && length > 0.0) {
        return Err(Error::Spice(format!("case {case}: length {length} m is not positive")));
    }
    let stop = stop_time(resistance * length, capacitance * length);
    let step = stop / TRANSIENT_STEPS;
    let _ = writeln!(out, "* {:.3} um", length * 1e6);
    for subcircuit in subcircuits {
        let _ = writeln!(out, "alterparam {subcircuit} len={}", number(length));
    }
    let _ = writeln!(out, "reset");
    let _ = writeln!(out, "tran {} {} 0 {}", number(step), number(stop), number(step));
    Ok(())
}

/// Replaces every @KEY@ of a template; a key not in the template or a field left over is an error.
pub fn fill(name: &str, template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut text = template.to_string();
    for (key, value) in values {
        let field = format!("@{key}@");
        if !text.contains(&field) {
            return Err(Error::Spice(format!("template {name} has no field {field}")));
        }
        text = text.replace(&field, value);
    }
    let mut rest = text.as_str();
    while let Some(start) = rest.find('@') {
        let after = &rest[start + 1..];
        let Some(end) = after.find('@') else { break };
        let key = &after[..end];
        if !key.is_empty() && key.chars().all(|c| c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_') {
            return Err(Error::Spice(format!("template {name} field @{key}@ is not filled")));
        }
        rest = &after[end..];
    }
    Ok(text)
}

/// The folder that holds `script`, "." for a bare name.
pub fn folder_of(script: &Path) -> &Path {
    script.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."))
}

/// One process of `program` with `arguments` and the script's name, in the script's folder.
///
/// Its output goes beside the script as SCRIPT.log; `wrap` makes an error of the tool's stage.
pub fn batch(program: &str, arguments: &[&str], script: &Path, wrap: fn(String) -> Error) -> Result<(ExitStatus, String)> {
    let name = script.file_name().ok_or_else(|| wrap(format!("{} is not a file", script.display())))?;
    let log = script.with_extension("log");
    let output = Command::new(program)
        .args(arguments)
        .arg(name)
        .current_dir(folder_of(script))
        .output()
        .map_err(|cause| wrap(format!("cannot start {program}: {cause}")))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log, &text).map_err(|cause| Error::io(&log, cause))?;
    Ok((output.status, text))
}

/// One ngspice process in batch mode on `deck`, in the deck's folder, with one thread.
///
/// The log goes beside the deck as DECK.log; a failed run or an error line in the log is an error.
pub fn run(deck: &Path) -> Result<String> {
    let folder = folder_of(deck);
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n").map_err(|cause| Error::io(folder, cause))?;
    let (status, text) = batch("ngspice", &["-b"], deck, Error::Spice)?;
    if !status.success() {
        let log = deck.with_extension("log");
        return Err(Error::Spice(format!("ngspice failed on {} ({status}), see {}", deck.display(), log.display())));
    }
    let failed = |line: &&str| {
        let lower = line.trim_start().to_lowercase();
        lower.starts_with("error") || lower.contains("error:") || lower.contains("error on line")
    };
    if let Some(line) = text.lines().find(failed) {
        return Err(Error::Spice(format!("ngspice on {}: {line}", deck.display())));
    }
    Ok(text)
}

/// The value printed as "name = value"; missing or unreadable is an error.
pub fn figure(log: &str, name: &str) -> Result<f64> {
    let prefix = format!("{name} = ");
    let line = log
        .lines()
        .find(|line| line.trim_start().starts_with(&prefix))
        .ok_or_else(|| Error::Spice(format!("ngspice printed no {name}")))?;
    let text = line.trim_start()[prefix.len()..].trim();
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(Error::Spice(format!("cannot read {name} as a number from \"{line}\""))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fields_are_filled_and_checked() {
        let template = "a @ONE@ b @TWO_2@ c user@host";
        let filled = fill("t", template, &[("ONE", "1".into()), ("TWO_2", "2".into())]).unwrap();
        assert_eq!(filled, "a 1 b 2 c user@host");
        assert!(fill("t", template, &[("ONE", "1".into())]).is_err());
        assert!(fill("t", template, &[("ONE", "1".into()), ("TWO_2", "2".into()), ("THREE", "3".into())]).is_err());
        assert!(fill("t", "a@b @LEFT@ x", &[]).is_err());
    }

    #[test]
    fn figures_are_read_or_refused() {
        let log = "x = 1\nr_error_max_pct = 1.250000e+00\nbad = 1.2.3\nlow = -inf\nundecided = nan\n";
        assert_eq!(figure(log, "r_error_max_pct").unwrap(), 1.25);
        assert!(figure(log, "l_error_max_pct").is_err());
        assert!(figure(log, "bad").is_err());
        assert!(figure(log, "low").is_err());
        assert!(figure(log, "undecided").is_err());
    }
}

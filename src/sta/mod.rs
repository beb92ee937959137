// -----------------------------------------------------------------------------
// sta : OpenSTA runs and their reports
// -----------------------------------------------------------------------------

pub mod checks;
pub mod edge;
pub mod read_spef;
pub mod readers;

use std::path::Path;

use crate::error::{Error, Result};
use crate::spice::batch;
use crate::tech::liberty::{self, Units};

/// A Tcl word in braces, so that a path keeps its spaces and brackets.
pub fn braced(text: &str) -> Result<String> {
    if text.contains(['{', '}', '\\', '\n']) {
        return Err(Error::Sta(format!("\"{text}\" cannot be passed to Tcl in braces")));
    }
    Ok(format!("{{{text}}}"))
}

/// The first line of an OpenSTA log that is a warning or an error.
pub fn complaint(log: &str) -> Option<&str> {
    log.lines().find(|line| {
        let lower = line.trim_start().to_lowercase();
        lower.starts_with("warning")
            || lower.starts_with("error")
            || lower.contains("[warning")
            || lower.contains("[error")
            || lower.contains(" warning:")
            || lower.contains(" error:")
    })
}

/// One line of report_units, such as " time 1ps", against the Liberty's units: true for the
/// time, capacitance and resistance units, which must agree, false for the others.
pub fn unit_line(line: &str, units: &Units) -> std::result::Result<bool, String> {
    let unparsed = || format!("unparsed unit line \"{line}\"");
    let (quantity, value) = line.trim().split_once(' ').ok_or_else(unparsed)?;
    let (expected, base) = match quantity {
        "time" => (units.time, "s"),
        "capacitance" => (units.capacitance, "f"),
        "resistance" => (units.resistance, "ohm"),
        "voltage" | "current" | "power" | "distance" => return Ok(false),
        _ => return Err(unparsed()),
    };
    let read = liberty::quantity(value.trim(), base).ok_or_else(unparsed)?;
    if (read / expected - 1.0).abs() > 1e-9 {
        return Err(format!("OpenSTA's {quantity} unit is {}, not the Liberty's {expected:e}", value.trim()));
    }
    Ok(true)
}

/// One OpenSTA process in batch mode on `script`, in the script's folder.
///
/// The log goes beside the script as SCRIPT.log. A failed run, or any line of the log that
/// is a warning or an error, is an error.
pub fn run(script: &Path) -> Result<String> {
    let (status, text) = batch("sta", &["-no_init", "-no_splash", "-exit"], script, Error::Sta)?;
    if let Some(line) = complaint(&text) {
        return Err(Error::Sta(format!("{}: {line}", script.display())));
    }
    if !status.success() {
        let log = script.with_extension("log");
        return Err(Error::Sta(format!("sta failed on {} ({status}), see {}", script.display(), log.display())));
    }
    Ok(text)
}

/// Removes the named outputs of `out` that exist.
pub(crate) fn remove(out: &Path, names: &[&str]) -> Result<()> {
    for name in names {
        let path = out.join(name);
        if path.exists() {
            std::fs::remove_file(&path).map_err(|cause| Error::io(&path, cause))?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn warnings_and_errors_are_found() {
        for line in [
            "Warning 1650: spine_250um.spef line 26, net spine_renamed not found.",
            "Warning 1643: garbled.spef line 13, unknown units KOHMS.",
            "Error: 1670 garbled2.spef line 13, syntax error",
            "Error: read_spef.tcl, 12 invalid command name \"foo\"",
            "  warning: something",
            "[WARNING STA-1212] from openroad",
        ] {
            let log = format!("abric: units\n time 1ps\n{line}\nabric: end\n");
            assert_eq!(complaint(&log), Some(line), "{line}");
        }
        let clean = "abric: annotation\nFound 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n";
        assert_eq!(complaint(clean), None);
    }

    #[test]
    fn braces_keep_a_path_whole() {
        assert_eq!(braced("/tmp/a b/spine.spef").unwrap(), "{/tmp/a b/spine.spef}");
        assert_eq!(braced("x[1]").unwrap(), "{x[1]}");
        assert!(braced("a}b").is_err());
    }
}

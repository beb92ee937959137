// -----------------------------------------------------------------------------
// left_out.rs : cells and corners held out of the written library
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use serde::Deserialize;

use crate::error::{Error, Result};

/// lib/left_out.toml
pub const FILE: &str = "lib/left_out.toml";

/// One cell at one corner that is left out of lib/, with what was last measured of it.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Entry {
    pub cell: String,
    pub corner: String,
    /// the worst error signoff printed for the cell at the corner, %; absent where no Liberty
    /// of it could be written
    pub error_pct: Option<f64>,
    /// the signoff item of that error, or why no Liberty was written
    pub item: String,
    /// the run that measured it
    pub run: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    #[serde(default)]
    left_out: Vec<Entry>,
}

pub fn parse(text: &str, path: &Path) -> Result<Vec<Entry>> {
    let file: File = toml::from_str(text).map_err(|cause| Error::Tech(format!("{}: {cause}", path.display())))?;
    let mut seen: Vec<(&str, &str)> = Vec::new();
    for entry in &file.left_out {
        crate::liberty::cells::definition(&entry.cell).map_err(|error| Error::Tech(format!("{}: {error}", path.display())))?;
        if seen.contains(&(entry.cell.as_str(), entry.corner.as_str())) {
            return Err(Error::Tech(format!("{}: {} at {} is listed twice", path.display(), entry.cell, entry.corner)));
        }
        if entry.error_pct.is_some_and(|error| !error.is_finite()) {
            return Err(Error::Tech(format!("{}: {} at {} has an error that is not a number", path.display(), entry.cell, entry.corner)));
        }
        seen.push((&entry.cell, &entry.corner));
    }
    Ok(file.left_out)
}

/// The list in `path`; a missing file is an error, so that a lost list never passes as empty.
pub fn read(path: &Path) -> Result<Vec<Entry>> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path)
}

pub fn is_left_out(entries: &[Entry], cell: &str, corner: &str) -> bool {
    entries.iter().any(|entry| entry.cell == cell && entry.corner == corner)
}

/// A TOML basic string; control characters, such as the carriage returns of ngspice's
/// progress lines in a reason, are escaped.
pub fn quoted(text: &str) -> String {
    let mut out = String::from("\"");
    for character in text.chars() {
        match character {
            '\\' => out.push_str("\\\\"),
            '"' => out.push_str("\\\""),
            '\n' => out.push_str("\\n"),
            '\r' => out.push_str("\\r"),
            '\t' => out.push_str("\\t"),
            control if control.is_control() => out.push_str(&format!("\\u{:04X}", u32::from(control))),
            other => out.push(other),
        }
    }
    out.push('"');
    out
}

pub fn text(entries: &[Entry]) -> String {
    let rule = "-".repeat(77);
    let mut text = String::new();
    let _ = writeln!(text, "# {rule}");
    let _ = writeln!(text, "# left_out.toml : clock cells held out of lib/, by cell and corner");
    let _ = writeln!(text, "# {rule}");
    let _ = writeln!(text, "# Written by abric liberty. Each cell and corner listed here is characterised into");
    let _ = writeln!(text, "# lib/held/ instead of lib/, and stands in signoff/pending until it passes.");
    for entry in entries {
        let _ = writeln!(text, "\n[[left_out]]");
        let _ = writeln!(text, "cell = {}", quoted(&entry.cell));
        let _ = writeln!(text, "corner = {}", quoted(&entry.corner));
        if let Some(error) = entry.error_pct {
            let _ = writeln!(text, "error_pct = {error}");
        }
        let _ = writeln!(text, "item = {}", quoted(&entry.item));
        let _ = writeln!(text, "run = {}", quoted(&entry.run));
    }
    text
}

/// The pending row that a left-out cell and corner must have.
pub fn pending_key(entry: &Entry) -> String {
    format!("abric:liberty:{}/{}/present", entry.cell, entry.corner)
}

/// Rows of a pending file that name a left-out cell and corner, by key.
pub fn pending_keys(pending: &str) -> Vec<String> {
    pending
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('#'))
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with("abric:liberty:") && key.ends_with("/present"))
        .map(str::to_string)
        .collect()
}

/// Every entry has its pending row and every such row its entry.
pub fn check_pending(entries: &[Entry], pending: &str) -> std::result::Result<(), String> {
    let keys = pending_keys(pending);
    for entry in entries {
        let key = pending_key(entry);
        if !keys.contains(&key) {
            return Err(format!("{} at {} is left out, but signoff/pending has no row {key}", entry.cell, entry.corner));
        }
    }
    for key in &keys {
        if !entries.iter().any(|entry| pending_key(entry) == *key) {
            return Err(format!("signoff/pending has {key}, but lib/left_out.toml does not list it"));
        }
    }
    Ok(())
}

/// The worst error of each held cell and corner as the held signoff run reported it.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Held {
    pub cell: String,
    pub corner: String,
    pub error_pct: f64,
    pub item: String,
}

/// Every listed cell with an error has a held Liberty holding it and the same error as the
/// held report; `held_cells` gives the cells of each corner's held Liberty.
pub fn check_held(entries: &[Entry], held_cells: &dyn Fn(&str) -> Option<Vec<String>>, report: &[Held]) -> std::result::Result<(), String> {
    for entry in entries.iter().filter(|entry| entry.error_pct.is_some()) {
        let Some(cells) = held_cells(&entry.corner) else {
            return Err(format!("{} at {} is listed, but there is no held Liberty of corner {}", entry.cell, entry.corner, entry.corner));
        };
        if !cells.contains(&entry.cell) {
            return Err(format!("{} at {} is listed, but the held Liberty of corner {} does not hold it", entry.cell, entry.corner, entry.corner));
        }
        let Some(found) = report.iter().find(|held| held.cell == entry.cell && held.corner == entry.corner) else {
            return Err(format!("{} at {} is listed, but the held report has no figure of it", entry.cell, entry.corner));
        };
        let listed = entry.error_pct.unwrap_or(f64::NAN);
        if (found.error_pct - listed).abs() > 1e-9 * found.error_pct.abs().max(1.0) {
            return Err(format!(
                "{} at {} is listed at {listed} %, but the held report gives {} %",
                entry.cell, entry.corner, found.error_pct
            ));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use crate::liberty::left_out::*;

    fn entry(cell: &str, corner: &str, error: Option<f64>) -> Entry {
        Entry { cell: cell.into(), corner: corner.into(), error_pct: error, item: "arcs".into(), run: "test".into() }
    }

    #[test]
    fn the_written_list_reads_back() {
        let entries = vec![entry("INVx1_ASAP7_75t_R", "ss", Some(6.25)), entry("ICGx2_ASAP7_75t_R", "ff", None)];
        let read = parse(&text(&entries), Path::new("left_out.toml")).unwrap();
        assert_eq!(read, entries);
        assert!(parse(&text(&[]), Path::new("left_out.toml")).unwrap().is_empty());
    }

    #[test]
    fn a_reason_with_quotes_returns_and_control_characters_reads_back() {
        let mut listed = entry("INVx1_ASAP7_75t_R", "ss", None);
        listed.item = "Reference value :  0.0e+00\rdoAnalyses: TRAN: \"x\" \\ tab\there\nnext\u{1b}".into();
        let read = parse(&text(std::slice::from_ref(&listed)), Path::new("left_out.toml")).unwrap();
        assert_eq!(read, vec![listed]);
    }

    #[test]
    fn a_garbled_or_made_up_list_fails() {
        let path = Path::new("left_out.toml");
        assert!(parse("[[left_out]]\ncell = \"INVx1_ASAP7_75t_R\"\n", path).is_err());
        let made_up = text(&[entry("NOCELLx1_ASAP7_75t_R", "tt", Some(6.0))]);
        assert!(parse(&made_up, path).unwrap_err().to_string().contains("NOCELLx1"));
        let twice = text(&[entry("INVx1_ASAP7_75t_R", "tt", Some(6.0)), entry("INVx1_ASAP7_75t_R", "tt", Some(7.0))]);
        assert!(parse(&twice, path).unwrap_err().to_string().contains("twice"));
        assert!(parse("left_out = 3", path).is_err());
    }

    #[test]
    fn pending_must_list_each_entry_and_nothing_else() {
        let entries = vec![entry("INVx1_ASAP7_75t_R", "ss", Some(6.25))];
        let pending = "brief:kit_median   not built\nabric:liberty:INVx1_ASAP7_75t_R/ss/present   6.25 % on A-Y fall\n";
        assert!(check_pending(&entries, pending).is_ok());
        assert!(check_pending(&entries, "brief:kit_median   x\n").unwrap_err().contains("no row"));
        assert!(check_pending(&[], pending).unwrap_err().contains("does not list"));
    }

    #[test]
    fn a_listed_cell_needs_its_held_liberty_and_the_held_reports_error() {
        let entries = vec![entry("INVx1_ASAP7_75t_R", "ss", Some(6.25))];
        let report = vec![Held { cell: "INVx1_ASAP7_75t_R".into(), corner: "ss".into(), error_pct: 6.25, item: "arcs".into() }];
        let holding = |corner: &str| (corner == "ss").then(|| vec!["INVx1_ASAP7_75t_R".to_string()]);
        assert!(check_held(&entries, &holding, &report).is_ok());

        let no_file = |_: &str| None;
        assert!(check_held(&entries, &no_file, &report).unwrap_err().contains("no held Liberty"));
        let other = |_: &str| Some(vec!["BUFx4_ASAP7_75t_R".to_string()]);
        assert!(check_held(&entries, &other, &report).unwrap_err().contains("does not hold"));
        let stale = vec![Held { error_pct: 7.5, ..report[0].clone() }];
        assert!(check_held(&entries, &holding, &stale).unwrap_err().contains("7.5"));
        assert!(check_held(&entries, &holding, &[]).unwrap_err().contains("no figure"));
    }
}

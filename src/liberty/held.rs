// -----------------------------------------------------------------------------
// held.rs : left-out cells judged again by a second signoff configuration
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{Error, Result};
use crate::liberty::files::{KIT, file_name};
use crate::liberty::left_out::{Entry, Held, quoted};
use crate::spice::card::Corner;

/// signoff/held.toml, written by abric liberty and never run by CI.
pub const CONFIGURATION: &str = "signoff/held.toml";

/// lib/held/report.toml, the worst error of each held cell and corner.
pub const REPORT: &str = "lib/held/report.toml";

/// Where signoff leaves the held run's report.
pub const REPORT_JSON: &str = "build/signoff/held/report.json";

/// The held configuration: every corner of the limits with its held library, and the held cells.
pub fn configuration(corners: &[Corner], held: &Path, cells: &[String]) -> String {
    let rule = "-".repeat(77);
    let mut text = String::new();
    let _ = writeln!(text, "# {rule}");
    let _ = writeln!(text, "# held.toml : signoff of the clock cells held out of lib/");
    let _ = writeln!(text, "# {rule}");
    let _ = writeln!(text, "# Written by abric liberty from lib/left_out.toml and the limits' corners. CI does not run it.");
    let _ = writeln!(text, "# Each corner's held library holds every cell listed here, so that each is judged at every corner.\n");
    let _ = writeln!(text, "kind = \"models\"\nkit = \"{}\"", KIT);
    for corner in corners {
        let _ = writeln!(text, "\n[[corner]]\nname = \"{}\"\nprocess = \"{}\"\nvdd = {}\ntemp = {}", corner.name, corner.process, corner.vdd, corner.temp);
        let _ = writeln!(text, "lib = [\"{}\"]", held.join(file_name(&corner.name)).display());
    }
    let names: Vec<String> = cells.iter().map(|cell| format!("\"{cell}\"")).collect();
    let _ = writeln!(text, "\n[library]\ncells = [{}]", names.join(", "));
    text
}

#[derive(Debug, Deserialize)]
struct Report {
    checks: std::collections::HashMap<String, Check>,
}

#[derive(Debug, Deserialize)]
struct Check {
    #[serde(default)]
    items: Vec<Item>,
}

#[derive(Debug, Deserialize)]
struct Item {
    name: String,
    status: String,
    table_ps: Option<f64>,
    ngspice_ps: Option<serde_json::Value>,
}

/// The ngspice figure of an item, the one furthest from the table where there are several.
fn ngspice_of(item: &Item) -> Option<f64> {
    let table = item.table_ps?;
    let values: Vec<f64> = match item.ngspice_ps.as_ref()? {
        serde_json::Value::Number(number) => vec![number.as_f64()?],
        serde_json::Value::Array(numbers) => numbers.iter().filter_map(serde_json::Value::as_f64).collect(),
        _ => return None,
    };
    values.into_iter().max_by(|a, b| (a - table).abs().total_cmp(&(b - table).abs()))
}

/// What the held run said of one cell at one corner: its worst arcs error, and whether every
/// item of it in the liberty, logic, arcs and reference checks passed.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub held: Held,
    pub passed: bool,
}

/// Reads signoff's report.json of the held run for `cell` at `corner`.
pub fn verdict(report: &str, cell: &str, corner: &str) -> std::result::Result<Verdict, String> {
    let report: Report = serde_json::from_str(report).map_err(|cause| format!("the held report cannot be read: {cause}"))?;
    let prefix = format!("{cell}/{corner}/");
    let mut worst: Option<(f64, String)> = None;
    let mut passed = true;
    let mut seen = 0;
    for name in ["liberty", "logic", "arcs", "reference"] {
        let Some(check) = report.checks.get(name) else {
            return Err(format!("the held report has no {name} check"));
        };
        for item in check.items.iter().filter(|item| item.name.starts_with(&prefix)) {
            seen += 1;
            passed &= item.status == "pass";
            if let (Some(table), Some(ngspice)) = (item.table_ps, ngspice_of(item)) {
                let error = 100.0 * (table - ngspice) / ngspice.abs();
                if worst.as_ref().is_none_or(|(kept, _)| error.abs() > kept.abs()) {
                    worst = Some((error, format!("{name}:{}", item.name)));
                }
            }
        }
    }
    if seen == 0 {
        return Err(format!("the held report has no item of {cell} at {corner}"));
    }
    let (error, item) = worst.ok_or_else(|| format!("the held report has no delay or slew of {cell} at {corner}"))?;
    let error = (error * 100.0).round() / 100.0;
    Ok(Verdict { held: Held { cell: cell.into(), corner: corner.into(), error_pct: error, item }, passed })
}

pub fn report_text(held: &[Held], run: &str) -> String {
    let rule = "-".repeat(77);
    let mut text = String::new();
    let _ = writeln!(text, "# {rule}");
    let _ = writeln!(text, "# report.toml : worst errors of the held clock cells");
    let _ = writeln!(text, "# {rule}");
    let _ = writeln!(text, "# Written by abric liberty from {REPORT_JSON} of {run}.");
    for entry in held {
        let _ = writeln!(text, "\n[[held]]\ncell = {}\ncorner = {}\nerror_pct = {}\nitem = {}", quoted(&entry.cell), quoted(&entry.corner), entry.error_pct, quoted(&entry.item));
    }
    text
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ReportFile {
    #[serde(default)]
    held: Vec<Held>,
}

pub fn read_report(path: &Path) -> Result<Vec<Held>> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    let file: ReportFile = toml::from_str(&text).map_err(|cause| Error::Tech(format!("{}: {cause}", path.display())))?;
    Ok(file.held)
}

/// Runs signoff on the held configuration and gives each held cell and corner its verdict.
pub fn judge(configuration: &Path, entries: &[Entry]) -> Result<Vec<Verdict>> {
    let output = std::process::Command::new("signoff")
        .arg("run")
        .arg(configuration)
        .arg("--only")
        .arg("liberty,logic,arcs,reference")
        .output()
        .map_err(|cause| Error::Bench(format!("cannot start signoff: {cause}")))?;
    let report_path = PathBuf::from(REPORT_JSON);
    if !report_path.exists() {
        return Err(Error::Bench(format!(
            "signoff run {} left no {}: {}",
            configuration.display(),
            REPORT_JSON,
            String::from_utf8_lossy(&output.stderr).lines().last().unwrap_or_default()
        )));
    }
    let report = std::fs::read_to_string(&report_path).map_err(|cause| Error::io(&report_path, cause))?;
    entries
        .iter()
        .map(|entry| verdict(&report, &entry.cell, &entry.corner).map_err(|message| Error::Bench(format!("{}: {message}", REPORT_JSON))))
        .collect()
}

#[cfg(test)]
mod tests {
    use crate::liberty::held::*;

    const REPORT: &str = r#"{"checks": {
        "liberty": {"items": [{"name": "INVx1_ASAP7_75t_R/ss/pins", "status": "pass", "text": ""}]},
        "logic": {"items": []},
        "arcs": {"items": [
            {"name": "INVx1_ASAP7_75t_R/ss/delay/A-Y/fall", "status": "pass", "text": "", "table_ps": 100.0, "ngspice_ps": [101.0, 101.0]},
            {"name": "INVx1_ASAP7_75t_R/ss/delay/A-Y/fall/between", "status": "fail", "text": "", "table_ps": 47.0, "ngspice_ps": [50.0, 49.0]},
            {"name": "INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", "status": "fail", "text": "", "table_ps": 10.0, "ngspice_ps": [20.0]}
        ]},
        "reference": {"items": []}
    }}"#;

    #[test]
    fn the_worst_error_of_a_cell_and_corner_and_its_verdict() {
        let found = verdict(REPORT, "INVx1_ASAP7_75t_R", "ss").unwrap();
        assert_eq!(found.held.error_pct, -6.0);
        assert!(found.held.item.ends_with("A-Y/fall/between"));
        assert!(!found.passed);
    }

    #[test]
    fn unequal_errors_in_both_orders_give_the_larger() {
        let swapped = REPORT.replace("\"table_ps\": 100.0, \"ngspice_ps\": [101.0, 101.0]", "\"table_ps\": 100.0, \"ngspice_ps\": [90.0]");
        let found = verdict(&swapped, "INVx1_ASAP7_75t_R", "ss").unwrap();
        assert_eq!(found.held.error_pct, 11.11);
    }

    #[test]
    fn a_report_without_the_cell_or_a_check_or_garbled_fails() {
        assert!(verdict(REPORT, "INVx1_ASAP7_75t_R", "ff").unwrap_err().contains("no item"));
        assert!(verdict(&REPORT.replace("\"reference\"", "\"other\""), "INVx1_ASAP7_75t_R", "ss").unwrap_err().contains("no reference"));
        assert!(verdict("{", "INVx1_ASAP7_75t_R", "ss").is_err());
    }

    #[test]
    fn the_report_file_reads_back() {
        let held = vec![Held { cell: "INVx1_ASAP7_75t_R".into(), corner: "ss".into(), error_pct: -6.0, item: "arcs:x".into() }];
        let text = report_text(&held, "test");
        let file: ReportFile = toml::from_str(&text).unwrap();
        assert_eq!(file.held, held);
    }
}

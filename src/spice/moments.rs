// -----------------------------------------------------------------------------
// moments.rs : Elmore and D2M against ngspice on the RC ladder
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use super::{DRIVER_OHM, LOAD, RAMP, RAMP_START, fill, figure, length_run, run};
use crate::error::{Error, Result};
use crate::net::moments::Moments;
use crate::net::{length_tag, number};

pub const TEMPLATE: &str = include_str!("../../decks/moments.sp");
pub const DECK: &str = "moments.sp";
pub const LOG: &str = "moments.log";

/// Elmore, D2M and ngspice's 50 % delay of the RC ladder at one length.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Row {
    /// m
    pub length: f64,
    /// s
    pub elmore: f64,
    /// s
    pub d2m: f64,
    /// s
    pub ngspice: f64,
}

impl Row {
    /// %, (Elmore - ngspice) / ngspice
    pub fn elmore_error(&self) -> f64 {
        100.0 * (self.elmore - self.ngspice) / self.ngspice
    }

    /// %, (D2M - ngspice) / ngspice
    pub fn d2m_error(&self) -> f64 {
        100.0 * (self.d2m - self.ngspice) / self.ngspice
    }
}

/// The figure names of one length, in the order the deck prints them.
pub fn names(length: f64) -> [String; 5] {
    let tag = length_tag(length);
    ["elmore_error_pct", "d2m_error_pct", "elmore_ps", "d2m_ps", "ngspice_ps"].map(|name| format!("length_{tag}_{name}"))
}

/// The filled deck: `ladder` is spine_rc.sp's text, and each length carries its moments.
///
/// `resistance` (Ohm/m) and `capacitance` (F/m) only set the stop time, as in the delay deck.
pub fn deck(case: &str, ladder: &str, lengths: &[(f64, Moments)], resistance: f64, capacitance: f64) -> Result<String> {
    if lengths.is_empty() {
        return Err(Error::Spice(format!("case {case}: no length to run")));
    }
    let mut runs = String::new();
    for (index, (length, moments)) in lengths.iter().enumerate() {
        // the delay deck's drive and time step, so its RC delay is this one
        let k = index + 1;
        length_run(&mut runs, case, &["spine_rc"], *length, resistance, capacitance)?;
        let [elmore_error, d2m_error, elmore, d2m, ngspice] = names(*length);
        let _ = writeln!(runs, "meas tran delay_{k} trig v(source) val=0.5 rise=1 targ v(far) val=0.5 rise=1");
        let _ = writeln!(runs, "if delay_{k} > 0");
        let _ = writeln!(runs, "  let {ngspice} = 1e12 * delay_{k}");
        let _ = writeln!(runs, "  let {elmore} = {}", number(moments.elmore * 1e12));
        let _ = writeln!(runs, "  let {d2m} = {}", number(moments.d2m() * 1e12));
        let _ = writeln!(runs, "  let {elmore_error} = 100 * ({elmore} - {ngspice}) / {ngspice}");
        let _ = writeln!(runs, "  let {d2m_error} = 100 * ({d2m} - {ngspice}) / {ngspice}");
        let _ = writeln!(runs, "  print {elmore_error} {d2m_error} {elmore} {d2m} {ngspice}");
        let _ = writeln!(runs, "else");
        let _ = writeln!(runs, "  echo \"moments: the delay at {:.3} um is not positive, so no figure is printed\"", length * 1e6);
        let _ = writeln!(runs, "end\n");
    }
    let values = [
        ("CASE", case.to_string()),
        ("GENERATOR", format!("abric {} from decks/{DECK}", env!("CARGO_PKG_VERSION"))),
        ("LADDER", ladder.trim_end().to_string()),
        ("START", number(RAMP_START)),
        ("END", number(RAMP_START + RAMP)),
        ("DRIVER", number(DRIVER_OHM)),
        ("LOAD", number(LOAD)),
        ("RUNS", runs.trim_end().to_string()),
    ];
    fill(&format!("decks/{DECK}"), TEMPLATE, &values)
}

/// The figures of one length from a log of the deck; a missing one is an error.
pub fn row(log: &str, length: f64) -> Result<Row> {
    let [_, _, elmore, d2m, ngspice] = names(length);
    let row = Row {
        length,
        elmore: figure(log, &elmore)? * 1e-12,
        d2m: figure(log, &d2m)? * 1e-12,
        ngspice: figure(log, &ngspice)? * 1e-12,
    };
    if !(row.ngspice > 0.0) {
        return Err(Error::Spice(format!("ngspice's delay at {:.3} um is not positive", length * 1e6)));
    }
    Ok(row)
}

/// Writes `folder`/moments.sp, runs it and reads one row a length.
pub fn measure(
    folder: &Path,
    case: &str,
    ladder: &str,
    lengths: &[(f64, Moments)],
    resistance: f64,
    capacitance: f64,
) -> Result<Vec<Row>> {
    let path = folder.join(DECK);
    let text = deck(case, ladder, lengths, resistance, capacitance)?;
    std::fs::write(&path, text).map_err(|cause| Error::io(&path, cause))?;
    let log = run(&path)?;
    lengths
        .iter()
        .map(|(length, moments)| {
            let row = row(&log, *length).map_err(|error| Error::Spice(format!("{}: {error}", path.display())))?;

            // the deck must hold the moments it was given, to the 12 digits written
            for (what, printed, given) in [("Elmore", row.elmore, moments.elmore), ("D2M", row.d2m, moments.d2m())] {
                if !((printed - given).abs() <= 1e-6 * given) {
                    return Err(Error::Spice(format!(
                        "{}: the deck printed {what} {printed:e} s at {:.3} um, not {given:e} s",
                        path.display(),
                        length * 1e6
                    )));
                }
            }
            Ok(row)
        })
        .collect()
}

// -----------------------------------------------------------------------------
// delay.rs : far-end delays of the written ladders
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use super::{DRIVER_OHM, LOAD, RAMP, RAMP_START, fill, figure, length_run, run};
use crate::error::{Error, Result};
use crate::net::number;

pub const TEMPLATE: &str = include_str!("../../decks/ladder_delay.sp");
pub const DECK: &str = "ladder_delay.sp";
pub const LOG: &str = "ladder_delay.log";

/// Far-end 50 % delay of both ladders at one length.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delay {
    /// m
    pub length: f64,
    /// s
    pub rlc: f64,
    /// s
    pub rc: f64,
}

/// The filled deck; `resistance` (Ohm/m) and `capacitance` (F/m) only set the stop time.
pub fn deck(case: &str, lengths: &[f64], resistance: f64, capacitance: f64) -> Result<String> {
    if lengths.is_empty() {
        return Err(Error::Spice(format!("case {case}: no length to run")));
    }
    let mut runs = String::new();
    for (index, &length) in lengths.iter().enumerate() {
        let k = index + 1;
        length_run(&mut runs, case, &["spine_rlc", "spine_rc"], length, resistance, capacitance)?;
        let _ = writeln!(runs, "meas tran rlc_delay_{k} trig v(source) val=0.5 rise=1 targ v(rlc_far) val=0.5 rise=1");
        let _ = writeln!(runs, "meas tran rc_delay_{k} trig v(source) val=0.5 rise=1 targ v(rc_far) val=0.5 rise=1");
        let _ = writeln!(runs, "print rlc_delay_{k} rc_delay_{k}\n");
    }
    let values = [
        ("CASE", case.to_string()),
        ("GENERATOR", format!("abric {} from decks/{DECK}", env!("CARGO_PKG_VERSION"))),
        ("START", number(RAMP_START)),
        ("END", number(RAMP_START + RAMP)),
        ("DRIVER", number(DRIVER_OHM)),
        ("LOAD", number(LOAD)),
        ("RUNS", runs.trim_end().to_string()),
    ];
    fill(&format!("decks/{DECK}"), TEMPLATE, &values)
}

/// Runs `folder`/ladder_delay.sp beside spine_rlc.sp and spine_rc.sp, one delay a length.
pub fn measure(folder: &Path, case: &str, lengths: &[f64], resistance: f64, capacitance: f64) -> Result<Vec<Delay>> {
    let path = folder.join(DECK);
    let text = deck(case, lengths, resistance, capacitance)?;
    std::fs::write(&path, text).map_err(|cause| Error::io(&path, cause))?;
    let log = run(&path)?;
    lengths
        .iter()
        .enumerate()
        .map(|(index, &length)| {
            let k = index + 1;
            let rlc = figure(&log, &format!("rlc_delay_{k}"))?;
            let rc = figure(&log, &format!("rc_delay_{k}"))?;
            if !(rlc > 0.0 && rc > 0.0) {
                return Err(Error::Spice(format!("{}: delay at {:.3} um is not positive", path.display(), length * 1e6)));
            }
            Ok(Delay { length, rlc, rc })
        })
        .collect()
}

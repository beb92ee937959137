// -----------------------------------------------------------------------------
// playback.rs : playback decks of the written Foster models
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::{DRIVER_OHM, LOAD, RAMP, RAMP_START, TRANSIENT_STEPS, fill, stop_time};
use crate::error::{Error, Result};
use crate::field::sweep::{Point, Problem};
use crate::fit::foster::Network;
use crate::fit::split;
use crate::net::{self, number};

pub const AC_TEMPLATE: &str = include_str!("../../decks/ac_playback.sp");
pub const STEP_TEMPLATE: &str = include_str!("../../decks/step_playback.sp");

/// The filled AC playback deck: both netlists of one segment `length` long (m) and the unseen points.
pub fn ac_deck(case: &str, problem: &Problem, network: &Network, points: &[Point], length: f64) -> Result<String> {
    let (_, unseen) = split(points);
    let (Some(first), Some(last)) = (points.first(), points.last()) else {
        return Err(Error::Spice(format!("case {case}: the sweep has no points")));
    };
    if unseen.is_empty() {
        return Err(Error::Spice(format!("case {case}: the sweep has no unseen point")));
    }

    let mut lines = String::new();
    for (k, point) in unseen.iter().enumerate() {
        let _ = writeln!(lines, "let unseen[{k}] = {}", number(point.frequency));
    }
    let values = [
        ("CASE", case.to_string()),
        ("SEGMENT_UM", format!("{:.3}", length * 1e6)),
        ("GENERATOR", format!("abric {} playback from decks/ac_playback.sp", env!("CARGO_PKG_VERSION"))),
        ("FILAMENT_SEGMENT", net::filament::subcircuit(problem, length)?),
        ("FOSTER_SEGMENT", net::foster::subcircuit(network, length)),
        ("UNSEEN_COUNT", unseen.len().to_string()),
        ("UNSEEN", lines.trim_end().to_string()),
        ("F_LOW", number(first.frequency)),
        ("F_HIGH", number(last.frequency)),
    ];
    fill("decks/ac_playback.sp", AC_TEMPLATE, &values)
}

/// The filled step playback deck: the written RLC ladder at `length` (m) against the filament
/// netlist chained over the same `segments`, each with C' (F/m) as half a segment's C at each end.
///
/// `loop_resistance` (Ohm/m) only sets the stop time.
pub fn step_deck(
    case: &str,
    problem: &Problem,
    ladder: &str,
    segments: usize,
    capacitance: f64,
    loop_resistance: f64,
    length: f64,
) -> Result<String> {
    if !(length.is_finite() && length > 0.0) {
        return Err(Error::Spice(format!("case {case}: step playback length {length} m is not positive")));
    }
    if segments == 0 {
        return Err(Error::Spice(format!("case {case}: a ladder of no segments")));
    }
    if !(capacitance.is_finite() && capacitance > 0.0) {
        return Err(Error::Spice(format!("case {case}: C' is {capacitance:e}, a positive number is needed")));
    }
    let segment = length / segments as f64;
    let chain = filament_chain(segments, capacitance * segment / 2.0);

    let stop = stop_time(loop_resistance * length, capacitance * length);
    let step = stop / TRANSIENT_STEPS;
    let values = [
        ("CASE", case.to_string()),
        ("LENGTH_UM", format!("{:.3}", length * 1e6)),
        ("SEGMENTS", segments.to_string()),
        ("GENERATOR", format!("abric {} playback from decks/step_playback.sp", env!("CARGO_PKG_VERSION"))),
        ("LADDER", ladder.trim_end().to_string()),
        ("SEGMENT_UM", format!("{:.3}", segment * 1e6)),
        ("FILAMENT_SEGMENT", net::filament::subcircuit(problem, segment)?.trim_end().to_string()),
        ("START", number(RAMP_START)),
        ("END", number(RAMP_START + RAMP)),
        ("DRIVER", number(DRIVER_OHM)),
        ("LENGTH", number(length)),
        ("LOAD", number(LOAD)),
        ("CHAIN", chain.trim_end().to_string()),
        ("STEP", number(step)),
        ("STOP", number(stop)),
    ];
    fill("decks/step_playback.sp", STEP_TEMPLATE, &values)
}

/// The filament netlist chained over `segments` from f0 to fN, signal over return, with `half` (F)
/// from signal to return at both ends of each segment. The return's near end is ground.
pub fn filament_chain(segments: usize, half: f64) -> String {
    let half = number(half);
    let return_node = |k: usize| if k == 0 { "0".to_string() } else { format!("r{k}") };
    let mut chain = String::new();
    for k in 1..=segments {
        let (near, far) = (return_node(k - 1), return_node(k));
        let _ = writeln!(chain, "xf{k} f{} f{k} {near} {far} {}", k - 1, net::filament::SUBCIRCUIT);
        let _ = writeln!(chain, "cfa{k} f{} {near} {half}", k - 1);
        let _ = writeln!(chain, "cfb{k} f{k} {far} {half}");
    }
    chain
}

// -----------------------------------------------------------------------------
// outcome.rs : what the path bench found on one case
// -----------------------------------------------------------------------------

use std::path::PathBuf;

use super::arcs::Arc;
use super::compare::{Compared, PathName};
use super::deck::Point;
use super::opensta::WireValues;
use super::own;
use crate::error::{Error, Result};
use crate::net::length_tag;
use crate::sta::edge::Edge;

/// What one case's session measured, arc by arc.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub point: usize,
    pub arc: Arc,
    /// s
    pub arrival: f64,
    pub clock_to_q: f64,
    pub transition: f64,
    pub sink_slew: f64,
    pub spine_transition: f64,
    pub driver_delay: f64,
}

/// One inverter delay of the corner check, in the session and in a fresh kit-card process.
#[derive(Debug, Clone, PartialEq)]
pub struct InverterRow {
    pub corner: String,
    pub cell: &'static str,
    pub input_edge: Edge,
    /// s, every point of the corner in the session
    pub session: Vec<f64>,
    /// s
    pub kit: f64,
}

/// Everything the bench found on one case.
#[derive(Debug, Clone)]
pub struct CaseResult {
    pub case: String,
    pub case_path: PathBuf,
    pub driver: String,
    pub deck: PathBuf,
    pub points: Vec<Point>,
    pub rows: Vec<Row>,
    pub inverters: Vec<InverterRow>,
    pub wire: WireValues,
    /// F, the largest sink clock pin at TT
    pub pin: f64,
    /// OpenSTA beside RC and RLC ngspice, arc by arc
    pub compared: Vec<Compared>,
    /// every path that ran, with the reason where it is not gated
    pub gating: Vec<(PathName, Option<String>)>,
    /// the case file's gated paths, where it lists them
    pub listed: Option<Vec<PathName>>,
    /// the paths timed with Abric's Liberty and those left out
    pub own: own::OwnCase,
    /// each session whose transients were read again from an earlier run, and its record
    pub read_again: Vec<String>,
    pub seconds: f64,
}

/// Driver delays (ss, tt, ff) of every length, wire model and arc of a case, by the corners' process.
pub fn driver_triples(result: &CaseResult) -> Result<Vec<(f64, f64, f64)>> {
    let mut triples = Vec::new();
    for row in result.rows.iter().filter(|row| result.points[row.point].corner.process == "tt") {
        let point = &result.points[row.point];
        let at = |process: &str| {
            result
                .rows
                .iter()
                .find(|other| {
                    let other_point = &result.points[other.point];
                    other.arc == row.arc
                        && other_point.corner.process == process
                        && other_point.wire == point.wire
                        && other_point.length == point.length
                })
                .map(|other| other.driver_delay)
                .ok_or_else(|| {
                    Error::Spice(format!(
                        "case {}: no {process} run at {} for the corner order",
                        result.case,
                        length_tag(point.length)
                    ))
                })
        };
        triples.push((at("ss")?, row.driver_delay, at("ff")?));
    }
    if triples.is_empty() {
        return Err(Error::Spice(format!("case {}: no tt run for the corner order", result.case)));
    }
    Ok(triples)
}

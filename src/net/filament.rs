// -----------------------------------------------------------------------------
// filament.rs : full filament netlist of one segment
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::number;
use crate::error::{Error, Result};
use crate::field::partial;
use crate::field::sweep::Problem;
use crate::section::conductor::Role;

pub const SUBCIRCUIT: &str = "abric_filament_segment";

/// Subcircuit (signal_near signal_far return_near return_far) of one segment `length` long (m).
///
/// Every filament is R in series with L from the near to the far end, so all inductors point
/// the same way, and every pair is coupled by K. D0 is the segment length.
pub fn subcircuit(problem: &Problem, length: f64) -> Result<String> {
    let filaments = &problem.mesh.filaments;
    let inductance = partial::inductance(filaments, length);

    // coupling stays below 1 only if L is positive definite
    if inductance.clone().cholesky().is_none() {
        return Err(Error::Solve(format!(
            "case {}: partial inductance with D0 = {:.3} um is not positive definite; the segment is too short for the cross-section",
            problem.section.name,
            length * 1e6
        )));
    }

    let mut out = String::new();
    let _ = writeln!(out, ".subckt {SUBCIRCUIT} signal_near signal_far return_near return_far");
    for (k, filament) in filaments.iter().enumerate() {
        let (near, far) = match problem.section.conductors[filament.conductor].role {
            Role::Signal => ("signal_near", "signal_far"),
            Role::Return => ("return_near", "return_far"),
        };
        let label = k + 1;
        let _ = writeln!(out, "r{label} {near} n{label} {}", number(filament.resistance() * length));
        let _ = writeln!(out, "l{label} n{label} {far} {}", number(inductance[(k, k)] * length));
    }
    for i in 0..filaments.len() {
        for j in i + 1..filaments.len() {
            let coupling = inductance[(i, j)] / (inductance[(i, i)] * inductance[(j, j)]).sqrt();
            if !(coupling.abs() < 1.0) {
                return Err(Error::Solve(format!(
                    "case {}: coupling of filaments {} and {} is {coupling} with D0 = {:.3} um",
                    problem.section.name,
                    i + 1,
                    j + 1,
                    length * 1e6
                )));
            }
            let _ = writeln!(out, "k{}_{} l{} l{} {}", i + 1, j + 1, i + 1, j + 1, number(coupling));
        }
    }
    let _ = writeln!(out, ".ends {SUBCIRCUIT}");
    Ok(out)
}

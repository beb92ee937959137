// -----------------------------------------------------------------------------
// bench.rs : release 1 figures, printed for signoff as name = value
// -----------------------------------------------------------------------------

use std::path::Path;

use rayon::prelude::*;

use crate::error::{Error, Result};
use crate::field::sweep::{self, Problem};
use crate::field::zloop;
use crate::section::conductor::{Role, Shape};
use crate::section::{MU0, case};

/// Relative step that counts as R falling or L rising.
pub const MONOTONIC_TOLERANCE: f64 = 1.0e-9;

/// two_wire is judged at this frequency
pub const TWO_WIRE_FREQUENCY: f64 = 1.0e6;

/// dc_limit is judged at this frequency
pub const DC_LIMIT_FREQUENCY: f64 = 1.0e3;

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub value: f64,
}

impl Figure {
    fn new(name: impl Into<String>, value: f64) -> Self {
        Figure { name: name.into(), value }
    }
}

/// Adjacent pairs where the value falls by more than the tolerance, relative to the first of the pair.
pub fn falls(values: &[f64]) -> usize {
    values.windows(2).filter(|pair| (pair[0] - pair[1]) / pair[0].abs() > MONOTONIC_TOLERANCE).count()
}

/// Adjacent pairs where the value rises by more than the tolerance.
pub fn rises(values: &[f64]) -> usize {
    values.windows(2).filter(|pair| (pair[1] - pair[0]) / pair[0].abs() > MONOTONIC_TOLERANCE).count()
}

/// The figure of largest value; the first one on a tie, and a value that is not a number beats all.
pub fn worst(figures: &[Figure]) -> Option<&Figure> {
    figures.iter().fold(None, |best: Option<&Figure>, figure| match best {
        Some(kept) if kept.value.is_nan() || kept.value >= figure.value => Some(kept),
        _ => Some(figure),
    })
}

/// Every figure must be a number before it is printed for signoff.
pub fn checked(figures: Vec<Figure>) -> Result<Vec<Figure>> {
    match figures.iter().find(|figure| !figure.value.is_finite()) {
        Some(figure) => Err(Error::Bench(format!("{} is {}, not a number", figure.name, figure.value))),
        None => Ok(figures),
    }
}

/// Loop inductance of two round wires, uniform current: (mu0 / pi)(ln(d / r) + 1/4), H/m.
pub fn two_wire_inductance(distance: f64, radius: f64) -> f64 {
    MU0 / std::f64::consts::PI * ((distance / radius).ln() + 0.25)
}

/// Loop L error of one two-wire case at 1 MHz, in percent.
fn two_wire_case(path: &Path) -> Result<Figure> {
    let section = case::read(path)?;
    let [first, second] = section.conductors.as_slice() else {
        return Err(Error::Bench(format!("{}: two_wire needs exactly two conductors", path.display())));
    };
    let (Shape::Round { x: x1, y: y1, radius: r1 }, Shape::Round { x: x2, y: y2, radius: r2 }) = (first.shape, second.shape)
    else {
        return Err(Error::Bench(format!("{}: two_wire needs two round conductors", path.display())));
    };
    if (r1 / r2 - 1.0).abs() > 1e-12 {
        return Err(Error::Bench(format!("{}: two_wire needs equal radii", path.display())));
    }
    let distance = (x2 - x1).hypot(y2 - y1);
    let ratio = distance / r1;

    let problem = Problem::new(section)?;
    let solved = problem.point(TWO_WIRE_FREQUENCY)?.inductance;
    let formula = two_wire_inductance(distance, r1);
    let label = if (ratio - ratio.round()).abs() < 1e-9 {
        format!("{}", ratio.round())
    } else {
        format!("{ratio:.2}").replace('.', "p")
    };
    Ok(Figure::new(format!("l_error_pct_d{label}"), 100.0 * (solved - formula).abs() / formula))
}

/// Solver loop L at 1 MHz against the two-wire formula, each case and the worst.
pub fn two_wire(cases: &[&Path]) -> Result<Vec<Figure>> {
    if cases.is_empty() {
        return Err(Error::Bench("two_wire needs at least one case file".into()));
    }
    let errors = cases.par_iter().map(|path| two_wire_case(path)).collect::<Result<Vec<Figure>>>()?;

    let mut figures = errors.clone();
    let largest = worst(&errors).expect("at least one case").value;
    figures.push(Figure::new("l_error_pct", largest));
    checked(figures)
}

/// Solver R at 1 kHz against signal and return filaments in parallel, computed apart.
pub fn dc_limit(path: &Path) -> Result<Vec<Figure>> {
    let problem = Problem::new(case::read(path)?)?;
    let parallel = |role: Role| -> f64 {
        let conductance: f64 = problem
            .mesh
            .filaments
            .iter()
            .filter(|f| problem.section.conductors[f.conductor].role == role)
            .map(|f| f.conductivity * f.width * f.height)
            .sum();
        1.0 / conductance
    };
    let expected = parallel(Role::Signal) + parallel(Role::Return);
    let solved = problem.point(DC_LIMIT_FREQUENCY)?.resistance;
    checked(vec![
        Figure::new("r_error_pct", 100.0 * (solved - expected).abs() / expected),
        Figure::new("r_ohm_per_mm", solved * 1e-3),
    ])
}

/// Sweeps the case, writes zloop.csv to `out`, and counts from the file read back.
pub fn shielded(path: &Path, out: &Path, progress: bool) -> Result<Vec<Figure>> {
    let problem = Problem::new(case::read(path)?)?;
    let points = sweep::sweep(&problem, progress)?;
    std::fs::create_dir_all(out).map_err(|cause| Error::io(out, cause))?;
    let file = out.join("zloop.csv");
    let zloop = zloop::Zloop {
        r_dc: problem.dc_resistance()?,
        l_inf: problem.infinite_frequency_inductance()?,
        points,
    };
    zloop::write(&file, &zloop)?;

    let read = zloop::read(&file)?.points;
    let resistance: Vec<f64> = read.iter().map(|p| p.resistance).collect();
    let inductance: Vec<f64> = read.iter().map(|p| p.inductance).collect();
    checked(vec![
        Figure::new("r_falls", falls(&resistance) as f64),
        Figure::new("l_rises", rises(&inductance) as f64),
        Figure::new("points", read.len() as f64),
        Figure::new("filaments", problem.mesh.filaments.len() as f64),
    ])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn with_step(length: usize, at: usize, step: f64) -> Vec<f64> {
        let mut values = vec![2.0; length];
        for value in values.iter_mut().skip(at + 1) {
            *value = 2.0 * (1.0 + step);
        }
        values
    }

    #[test]
    fn counter_at_the_tolerance() {
        // first and last pair of eight points
        for at in [0, 6] {
            assert_eq!(rises(&with_step(8, at, 1.01e-9)), 1);
            assert_eq!(rises(&with_step(8, at, 0.99e-9)), 0);
            assert_eq!(falls(&with_step(8, at, -1.01e-9)), 1);
            assert_eq!(falls(&with_step(8, at, -0.99e-9)), 0);
            assert_eq!(falls(&with_step(8, at, 1.01e-9)), 0);
            assert_eq!(rises(&with_step(8, at, -1.01e-9)), 0);
        }
    }

    #[test]
    fn worst_in_both_orders() {
        let small = Figure::new("a", 0.2);
        let large = Figure::new("b", 0.7);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().name, "b");
        assert_eq!(worst(&[large.clone(), small.clone()]).unwrap().name, "b");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_value_that_is_not_a_number_is_never_dropped() {
        let small = Figure::new("a", 0.2);
        let undecided = Figure::new("b", f64::NAN);
        assert_eq!(worst(&[small.clone(), undecided.clone()]).unwrap().name, "b");
        assert_eq!(worst(&[undecided.clone(), small.clone()]).unwrap().name, "b");
        assert!(checked(vec![small.clone(), undecided]).is_err());
        assert!(checked(vec![small, Figure::new("c", f64::INFINITY)]).is_err());
        assert!(checked(vec![Figure::new("d", 0.0)]).is_ok());
    }

    #[test]
    fn formula_at_d_over_r_of_e() {
        // ln(e) + 1/4 = 1.25, so L = 1.25 mu0 / pi = 0.5 uH/m
        let value = two_wire_inductance(std::f64::consts::E, 1.0);
        assert!((value - 5.0e-7).abs() < 1e-18);
    }
}

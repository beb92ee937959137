// -----------------------------------------------------------------------------
// sweep.rs : loop R(f), L(f), exact DC and L_inf of a cross-section
// -----------------------------------------------------------------------------

use std::sync::OnceLock;
use std::time::Instant;

use nalgebra::{DMatrix, SymmetricEigen};
use num_complex::Complex64;

use super::fold::{conductor_admittance, incidence, loop_impedance};
use super::partial::{self, reference_length};
use crate::error::{Error, Result};
use crate::section::mesh::{self, Mesh};
use crate::section::{Section, Sweep};

/// QR sweeps allowed per filament in the eigendecomposition.
pub const ITERATIONS_PER_FILAMENT: usize = 30;

/// Least ratio of the smallest to the largest eigenvalue that the sweep accepts.
pub const LEAST_EIGENVALUE_RATIO: f64 = 1.0e-8;

/// A meshed cross-section with its partial elements, ready to solve.
pub struct Problem {
    pub section: Section,
    pub mesh: Mesh,
    /// D0 of the partial inductance (m)
    pub reference: f64,
    pub inductance: DMatrix<f64>,
    pub resistance: Vec<f64>,
    pub signals: Vec<usize>,
    pub returns: Vec<usize>,
    modes: OnceLock<Modes>,
}

/// R^-1/2 L R^-1/2 = Q diag(lambda) Q^T, kept as lambda and B = Q^T R^-1/2 A.
#[derive(Debug, Clone)]
pub struct Modes {
    /// s
    pub eigenvalues: Vec<f64>,
    /// modes x conductors, Ohm^-1/2 m^1/2
    pub projection: DMatrix<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    /// Hz
    pub frequency: f64,
    /// Ohm/m
    pub resistance: f64,
    /// H/m
    pub inductance: f64,
}

impl Problem {
    /// Partial elements with D0 from the extent of the mesh.
    pub fn new(section: Section) -> Result<Self> {
        let mesh = mesh::mesh(&section)?;
        let reference = reference_length(&mesh.filaments);
        Self::build(section, mesh, reference)
    }

    /// Partial elements with the given D0 (m).
    pub fn with_reference(section: Section, reference: f64) -> Result<Self> {
        let mesh = mesh::mesh(&section)?;
        Self::build(section, mesh, reference)
    }

    fn build(section: Section, mesh: Mesh, reference: f64) -> Result<Self> {
        if !(reference.is_finite() && reference > 0.0) {
            return Err(Error::Solve(format!("case {}: reference length D0 {reference} m is not positive", section.name)));
        }
        let inductance = partial::inductance(&mesh.filaments, reference);
        let resistance = partial::resistance(&mesh.filaments);
        let signals = section.signals();
        let returns = section.returns();
        if signals.len() != 1 {
            return Err(Error::Solve(format!(
                "case {} has {} signal conductors; one is solved, coupled lines are not built yet",
                section.name,
                signals.len()
            )));
        }
        Ok(Problem { section, mesh, reference, inductance, resistance, signals, returns, modes: OnceLock::new() })
    }

    fn owners(&self) -> Vec<usize> {
        self.mesh.filaments.iter().map(|f| f.conductor).collect()
    }

    /// The case's eigendecomposition, made on first use.
    pub fn modes(&self) -> Result<&Modes> {
        if let Some(modes) = self.modes.get() {
            return Ok(modes);
        }
        let modes = self.decompose()?;
        Ok(self.modes.get_or_init(|| modes))
    }

    fn decompose(&self) -> Result<Modes> {
        let name = &self.section.name;
        let count = self.resistance.len();
        let scale: Vec<f64> = self.resistance.iter().map(|r| 1.0 / r.sqrt()).collect();
        let scaled = DMatrix::from_fn(count, count, |i, j| scale[i] * self.inductance[(i, j)] * scale[j]);

        let limit = ITERATIONS_PER_FILAMENT * count.max(1);
        let eigen = SymmetricEigen::try_new(scaled, f64::EPSILON, limit).ok_or_else(|| {
            Error::Solve(format!("case {name}: eigendecomposition of {count} filaments did not converge in {limit} QR sweeps"))
        })?;
        let eigenvalues: Vec<f64> = eigen.eigenvalues.iter().copied().collect();

        check_eigenvalues(name, &eigenvalues, self.reference)?;

        // B = Q^T R^-1/2 A
        let owners = self.owners();
        let mut projection = DMatrix::zeros(count, self.section.conductors.len());
        for k in 0..count {
            let vector = eigen.eigenvectors.column(k);
            for (i, &conductor) in owners.iter().enumerate() {
                projection[(k, conductor)] += vector[i] * scale[i];
            }
        }
        Ok(Modes { eigenvalues, projection })
    }

    /// Loop impedance per unit length at one frequency, from the eigendecomposition (Ohm/m).
    pub fn impedance(&self, frequency: f64) -> Result<Complex64> {
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let admittance = self.modes()?.weighted(|lambda| Complex64::new(1.0, omega * lambda).inv());
        let folded = loop_impedance(&admittance, &self.signals, &self.returns).ok_or_else(|| {
            Error::Solve(format!("case {}: conductor admittance is singular at {frequency} Hz", self.section.name))
        })?;
        Ok(folded[(0, 0)])
    }

    /// Loop impedance per unit length by one complex LU at this frequency (Ohm/m).
    ///
    /// This is the second computation, kept to check the eigendecomposition and to time against it.
    pub fn impedance_by_lu(&self, frequency: f64) -> Result<Complex64> {
        let omega = 2.0 * std::f64::consts::PI * frequency;
        let mut impedance = self.inductance.map(|l| Complex64::new(0.0, omega * l));
        for (k, &r) in self.resistance.iter().enumerate() {
            impedance[(k, k)] += r;
        }
        let columns = incidence::<Complex64>(&self.owners(), self.section.conductors.len());
        let admittance = conductor_admittance(impedance, &columns)
            .ok_or_else(|| Error::Solve(format!("filament impedance is singular at {frequency} Hz")))?;
        let folded = loop_impedance(&admittance, &self.signals, &self.returns)
            .ok_or_else(|| Error::Solve(format!("conductor admittance is singular at {frequency} Hz")))?;
        Ok(folded[(0, 0)])
    }

    /// Exact loop resistance at DC, from the filament conductances alone (Ohm/m).
    pub fn dc_resistance(&self) -> Result<f64> {
        let conductors = self.section.conductors.len();
        let mut admittance = DMatrix::<f64>::zeros(conductors, conductors);
        for (filament, &r) in self.mesh.filaments.iter().zip(&self.resistance) {
            admittance[(filament.conductor, filament.conductor)] += 1.0 / r;
        }
        let folded = loop_impedance(&admittance, &self.signals, &self.returns)
            .ok_or_else(|| Error::Solve("conductance matrix is singular".into()))?;
        Ok(folded[(0, 0)])
    }

    /// DC resistance of the signal conductor alone (Ohm/m).
    pub fn signal_dc_resistance(&self) -> f64 {
        let signal = self.signals[0];
        let conductance: f64 = self
            .mesh
            .filaments
            .iter()
            .zip(&self.resistance)
            .filter(|(filament, _)| filament.conductor == signal)
            .map(|(_, r)| 1.0 / r)
            .sum();
        1.0 / conductance
    }

    /// Loop inductance at infinite frequency, A^T L^-1 A = B^T diag(1 / lambda) B folded (H/m).
    pub fn infinite_frequency_inductance(&self) -> Result<f64> {
        let modes = self.modes()?;
        let admittance = modes.weighted(|lambda| 1.0 / lambda);
        let folded = loop_impedance(&admittance, &self.signals, &self.returns).ok_or_else(|| {
            Error::Solve(format!("case {}: inverse inductance fold is singular", self.section.name))
        })?;
        finite(&self.section.name, "L_inf", folded[(0, 0)])
    }

    /// L_inf with A^T L^-1 A by LU, the second computation (H/m).
    pub fn infinite_frequency_inductance_by_lu(&self) -> Result<f64> {
        let columns = incidence::<f64>(&self.owners(), self.section.conductors.len());
        let admittance = conductor_admittance(self.inductance.clone(), &columns)
            .ok_or_else(|| Error::Solve("partial inductance matrix is singular".into()))?;
        let folded = loop_impedance(&admittance, &self.signals, &self.returns)
            .ok_or_else(|| Error::Solve("inverse inductance fold is singular".into()))?;
        Ok(folded[(0, 0)])
    }

    /// R and L at one frequency, from the eigendecomposition.
    pub fn point(&self, frequency: f64) -> Result<Point> {
        point(&self.section.name, frequency, self.impedance(frequency)?)
    }

    /// R and L at one frequency by LU, the second computation.
    pub fn point_by_lu(&self, frequency: f64) -> Result<Point> {
        point(&self.section.name, frequency, self.impedance_by_lu(frequency)?)
    }
}

impl Modes {
    /// B^T diag(weight(lambda)) B, conductors x conductors; Y_c takes 1 / (1 + j w lambda).
    fn weighted<T>(&self, weight: impl Fn(f64) -> T) -> DMatrix<T>
    where
        T: nalgebra::ComplexField + Copy + std::ops::Mul<f64, Output = T>,
    {
        let conductors = self.projection.ncols();
        let mut admittance = DMatrix::<T>::zeros(conductors, conductors);
        for (k, &lambda) in self.eigenvalues.iter().enumerate() {
            let scale = weight(lambda);
            for i in 0..conductors {
                let first = self.projection[(k, i)];
                for j in 0..conductors {
                    admittance[(i, j)] += scale * (first * self.projection[(k, j)]);
                }
            }
        }
        admittance
    }
}

/// Every eigenvalue finite, positive and at least LEAST_EIGENVALUE_RATIO of the largest.
fn check_eigenvalues(name: &str, eigenvalues: &[f64], reference: f64) -> Result<()> {
    let count = eigenvalues.len();
    if let Some(value) = eigenvalues.iter().find(|value| !value.is_finite()) {
        return Err(Error::Solve(format!("case {name}: an eigenvalue of R^-1/2 L R^-1/2 is {value}, not a number")));
    }
    let smallest = eigenvalues.iter().copied().fold(f64::INFINITY, f64::min);
    let largest = eigenvalues.iter().copied().fold(0.0, f64::max);
    if smallest <= 0.0 {
        let failing = eigenvalues.iter().filter(|&&value| value <= 0.0).count();
        return Err(Error::Solve(format!(
            "case {name}: eigenvalue {smallest:.4e} s of R^-1/2 L R^-1/2 is not positive ({failing} of {count}), \
             so the partial inductance with D0 = {:.3} um is not positive definite",
            reference * 1e6
        )));
    }
    // An eigenvalue under this share of the largest fails, because the decomposition gives each eigenvalue
    // only to about eps times the largest and L_inf takes its inverse.
    if smallest < LEAST_EIGENVALUE_RATIO * largest {
        return Err(Error::Solve(format!(
            "case {name}: eigenvalue {smallest:.4e} s of R^-1/2 L R^-1/2 is below {LEAST_EIGENVALUE_RATIO:e} of the largest, \
             {largest:.4e} s, so the decomposition does not resolve it; the filament resistances span too wide a range"
        )));
    }
    Ok(())
}

fn finite(case: &str, what: &str, value: f64) -> Result<f64> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(Error::Solve(format!("case {case}: {what} is {value}, not a number")))
    }
}

fn point(case: &str, frequency: f64, z: Complex64) -> Result<Point> {
    let point = Point { frequency, resistance: z.re, inductance: z.im / (2.0 * std::f64::consts::PI * frequency) };
    if !(point.resistance.is_finite() && point.inductance.is_finite()) {
        return Err(Error::Solve(format!(
            "case {case}: loop R or L is not a number at {frequency} Hz (R {}, L {})",
            point.resistance, point.inductance
        )));
    }
    Ok(point)
}

/// Log-spaced from f_min to f_max, both included, at no fewer points a decade than asked.
pub fn frequencies(sweep: &Sweep) -> Vec<f64> {
    let decades = (sweep.f_max / sweep.f_min).log10();
    let intervals = (decades * sweep.points_per_decade as f64 - 1e-9).ceil().max(1.0) as usize;
    (0..=intervals)
        .map(|k| {
            if k == intervals {
                sweep.f_max
            } else {
                sweep.f_min * 10f64.powf(decades * k as f64 / intervals as f64)
            }
        })
        .collect()
}

/// Every sweep frequency in order, after one eigendecomposition; `progress` reports to standard error.
pub fn sweep(problem: &Problem, progress: bool) -> Result<Vec<Point>> {
    let name = &problem.section.name;
    let count = problem.mesh.filaments.len();
    if progress {
        eprintln!("solve {name}: eigendecomposition of {count} filaments");
    }
    let start = Instant::now();
    problem.modes()?;
    if progress {
        eprintln!("solve {name}: eigendecomposition of {count} filaments took {:.3} s", start.elapsed().as_secs_f64());
    }

    let start = Instant::now();
    let frequencies = frequencies(&problem.section.sweep);
    let points = frequencies.iter().map(|&frequency| problem.point(frequency)).collect::<Result<Vec<Point>>>()?;
    if progress {
        let total = frequencies.len();
        eprintln!("solve {name}: {total}/{total} frequencies took {:.3} s", start.elapsed().as_secs_f64());
    }
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn eigenvalues_just_inside_and_past_each_limit() {
        let check = |values: &[f64]| check_eigenvalues("t", values, 1e-3);
        assert!(check(&[1.0001e-8, 1.0, 0.5]).is_ok());
        assert!(check(&[1.0, 0.9999e-8, 0.5]).unwrap_err().to_string().contains("below 1e-8 of the largest"));
        assert!(check(&[0.9999e-8, 1.0]).is_err());
        assert!(check(&[1.0, 0.0]).unwrap_err().to_string().contains("not positive"));
        assert!(check(&[-1e-20, 1.0]).unwrap_err().to_string().contains("not positive"));
        assert!(check(&[1.0, f64::NAN]).unwrap_err().to_string().contains("not a number"));
        assert!(check(&[f64::INFINITY, 1.0]).is_err());
    }

    #[test]
    fn frequencies_span_the_band_densely_enough() {
        let sweep = Sweep { f_min: 1e6, f_max: 200e9, points_per_decade: 8 };
        let list = frequencies(&sweep);
        assert_eq!(list[0], 1e6);
        assert_eq!(*list.last().unwrap(), 200e9);
        for pair in list.windows(2) {
            assert!((pair[1] / pair[0]).log10() <= 1.0 / 8.0 + 1e-12);
        }
    }
}

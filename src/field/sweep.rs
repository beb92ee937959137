// -----------------------------------------------------------------------------
// sweep.rs : loop R(f), L(f), exact DC and L_inf of a cross-section
// -----------------------------------------------------------------------------

use std::io::Write;
use std::sync::Mutex;

use nalgebra::DMatrix;
use num_complex::Complex64;
use rayon::prelude::*;

use super::fold::{conductor_admittance, incidence, loop_impedance};
use super::partial::{self, SOLVER_REFERENCE};
use crate::error::{Error, Result};
use crate::section::mesh::{self, Mesh};
use crate::section::{Section, Sweep};

/// A meshed cross-section with its partial elements, ready to solve.
pub struct Problem {
    pub section: Section,
    pub mesh: Mesh,
    pub inductance: DMatrix<f64>,
    pub resistance: Vec<f64>,
    pub signals: Vec<usize>,
    pub returns: Vec<usize>,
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
    pub fn new(section: Section) -> Result<Self> {
        let mesh = mesh::mesh(&section)?;
        let inductance = partial::inductance(&mesh.filaments, SOLVER_REFERENCE);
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
        Ok(Problem { section, mesh, inductance, resistance, signals, returns })
    }

    fn owners(&self) -> Vec<usize> {
        self.mesh.filaments.iter().map(|f| f.conductor).collect()
    }

    /// Loop impedance per unit length at one frequency (Ohm/m).
    pub fn impedance(&self, frequency: f64) -> Result<Complex64> {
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

    /// Loop inductance at infinite frequency, folded from L alone (H/m).
    pub fn infinite_frequency_inductance(&self) -> Result<f64> {
        let columns = incidence::<f64>(&self.owners(), self.section.conductors.len());
        let admittance = conductor_admittance(self.inductance.clone(), &columns)
            .ok_or_else(|| Error::Solve("partial inductance matrix is singular".into()))?;
        let folded = loop_impedance(&admittance, &self.signals, &self.returns)
            .ok_or_else(|| Error::Solve("inverse inductance fold is singular".into()))?;
        Ok(folded[(0, 0)])
    }

    pub fn point(&self, frequency: f64) -> Result<Point> {
        let z = self.impedance(frequency)?;
        let point = Point {
            frequency,
            resistance: z.re,
            inductance: z.im / (2.0 * std::f64::consts::PI * frequency),
        };
        if !(point.resistance.is_finite() && point.inductance.is_finite()) {
            return Err(Error::Solve(format!(
                "loop R or L is not a number at {frequency} Hz (R {}, L {})",
                point.resistance, point.inductance
            )));
        }
        Ok(point)
    }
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

/// Every sweep frequency in parallel; `progress` reports to standard error.
pub fn sweep(problem: &Problem, progress: bool) -> Result<Vec<Point>> {
    let frequencies = frequencies(&problem.section.sweep);
    let total = frequencies.len();
    let done = Mutex::new(0usize);
    let step = (total / 10).max(1);

    let points: Result<Vec<Point>> = frequencies
        .par_iter()
        .map(|&frequency| {
            let point = problem.point(frequency);
            if let Ok(mut count) = done.lock() {
                *count += 1;
                if progress && (*count % step == 0 || *count == total) {
                    eprintln!("solve {}: {}/{total} frequencies", problem.section.name, *count);
                    let _ = std::io::stderr().flush();
                }
            }
            point
        })
        .collect();
    points
}

#[cfg(test)]
mod tests {
    use super::*;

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

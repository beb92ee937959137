// -----------------------------------------------------------------------------
// rational.rs : rational fit of the dispersion and its real poles
// -----------------------------------------------------------------------------

use nalgebra::{DMatrix, DVector};
use num_complex::Complex64;

use crate::field::sweep::Point;

const TWO_PI: f64 = 2.0 * std::f64::consts::PI;

/// Singular values below this share of the largest are dropped in least squares.
const RANK_TOLERANCE: f64 = 1.0e-14;

/// A root whose imaginary part is below this share of its magnitude is real.
const REAL_TOLERANCE: f64 = 1.0e-9;

/// Frequency-dependent part of the loop impedance at the fit points, in a normalised frame.
#[derive(Debug, Clone)]
pub struct Dispersion {
    /// normalised frequency, omega / omega0
    pub frequency: Vec<f64>,
    /// (R - R_dc) / scale
    pub resistance: Vec<f64>,
    /// omega (L - L_inf) / scale, inductive reactance
    pub reactance: Vec<f64>,
    /// rad/s
    pub omega0: f64,
    /// Ohm/m
    pub scale: f64,
}

impl Dispersion {
    /// omega0 is the geometric mean of the first and last point; scale the largest |dZ|.
    pub fn new(points: &[Point], r_dc: f64, l_inf: f64) -> Self {
        let omega0 = match (points.first(), points.last()) {
            (Some(first), Some(last)) => TWO_PI * (first.frequency * last.frequency).sqrt(),
            _ => 1.0,
        };
        let delta: Vec<(f64, f64)> = points
            .iter()
            .map(|p| (p.resistance - r_dc, TWO_PI * p.frequency * (p.inductance - l_inf)))
            .collect();
        let scale = delta.iter().map(|(r, x)| r.hypot(*x)).fold(0.0, f64::max);
        let scale = if scale > 0.0 { scale } else { 1.0 };
        Dispersion {
            frequency: points.iter().map(|p| TWO_PI * p.frequency / omega0).collect(),
            resistance: delta.iter().map(|(r, _)| r / scale).collect(),
            reactance: delta.iter().map(|(_, x)| x / scale).collect(),
            omega0,
            scale,
        }
    }

    pub fn len(&self) -> usize {
        self.frequency.len()
    }

    pub fn is_empty(&self) -> bool {
        self.frequency.is_empty()
    }
}

/// Least squares with columns scaled to unit length; None when a column is empty or the solve fails.
pub fn least_squares(matrix: DMatrix<f64>, right: DVector<f64>) -> Option<DVector<f64>> {
    let mut matrix = matrix;
    let norms: Vec<f64> = matrix.column_iter().map(|column| column.norm()).collect();
    if norms.iter().any(|&norm| !(norm > 0.0 && norm.is_finite())) {
        return None;
    }
    for (k, &norm) in norms.iter().enumerate() {
        matrix.column_mut(k).scale_mut(1.0 / norm);
    }
    let svd = matrix.svd(true, true);
    let largest = svd.singular_values.max();
    let scaled = svd.solve(&right, RANK_TOLERANCE * largest).ok()?;
    let solution = DVector::from_iterator(scaled.len(), scaled.iter().zip(&norms).map(|(x, norm)| x / norm));
    solution.iter().all(|x| x.is_finite()).then_some(solution)
}

/// Passes of step 1; every pass after the first reweights by the last denominator.
pub const DENOMINATOR_PASSES: usize = 6;

/// One weighted pass of step 1 for sum_k c_k s / (s + p_k) = s N(s) / D(s), monic D of degree `order`.
///
/// Each point gives s N - dZ (D - s^n) = dZ s^n, split into a real and an imaginary row, both
/// multiplied by the point's weight. The imaginary rows keep their common factor omega, so the
/// residual is in inductive reactance. Returns b_0 .. b_{n-1} of D in the normalised frame.
pub fn levy(dispersion: &Dispersion, order: usize, weights: &[f64]) -> Option<Vec<f64>> {
    let rows = 2 * dispersion.len();
    let mut matrix = DMatrix::<f64>::zeros(rows, 2 * order);
    let mut right = DVector::<f64>::zeros(rows);
    for k in 0..dispersion.len() {
        let s = Complex64::new(0.0, dispersion.frequency[k]);
        let z = Complex64::new(dispersion.resistance[k], dispersion.reactance[k]);
        let weight = weights[k];
        for i in 0..order {
            let numerator = s.powu(i as u32 + 1) * weight;
            let denominator = -z * s.powu(i as u32) * weight;
            matrix[(2 * k, i)] = numerator.re;
            matrix[(2 * k + 1, i)] = numerator.im;
            matrix[(2 * k, order + i)] = denominator.re;
            matrix[(2 * k + 1, order + i)] = denominator.im;
        }
        let value = z * s.powu(order as u32) * weight;
        right[2 * k] = value.re;
        right[2 * k + 1] = value.im;
    }
    let solution = least_squares(matrix, right)?;
    Some(solution.iter().skip(order).copied().collect())
}

/// |D(j w)| of the monic polynomial with lower coefficients b, at normalised w.
fn magnitude(coefficients: &[f64], frequency: f64) -> f64 {
    let s = Complex64::new(0.0, frequency);
    let mut value = s.powu(coefficients.len() as u32);
    for (i, &b) in coefficients.iter().enumerate() {
        value += b * s.powu(i as u32);
    }
    value.norm()
}

/// Step 1: the paper's linear fit, then passes weighted by 1 / |D(j w)| of the pass before.
///
/// The plain fit weights each row by |D(j w)|, which grows as w^n and drowns the low-frequency
/// rows, so poles below the band's middle came back wrong at orders 5 and 6. Dividing by the
/// last denominator (the Sanathanan-Koerner iteration) removes that weight; the count is fixed.
pub fn denominator(dispersion: &Dispersion, order: usize) -> Option<Vec<f64>> {
    let mut weights = vec![1.0; dispersion.len()];
    let mut coefficients = levy(dispersion, order, &weights)?;
    for _ in 1..DENOMINATOR_PASSES {
        for (weight, &frequency) in weights.iter_mut().zip(&dispersion.frequency) {
            let size = magnitude(&coefficients, frequency);
            if !(size > 0.0 && size.is_finite()) {
                return None;
            }
            *weight = 1.0 / size;
        }
        coefficients = levy(dispersion, order, &weights)?;
    }
    Some(coefficients)
}

/// Step 2: roots of s^n + b_{n-1} s^{n-1} + ... + b_0, from the companion matrix.
pub fn roots(coefficients: &[f64]) -> Vec<Complex64> {
    let order = coefficients.len();
    if order == 0 {
        return Vec::new();
    }
    let mut companion = DMatrix::<f64>::zeros(order, order);
    for i in 1..order {
        companion[(i, i - 1)] = 1.0;
    }
    for (i, &b) in coefficients.iter().enumerate() {
        companion[(i, order - 1)] = -b;
    }
    companion.complex_eigenvalues().iter().copied().collect()
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Reason {
    RightHalfPlane,
    Complex,
}

impl Reason {
    pub fn text(self) -> &'static str {
        match self {
            Reason::RightHalfPlane => "right half plane or origin",
            Reason::Complex => "complex",
        }
    }
}

/// A root of the denominator that is not a Foster pole (s in rad/s).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Removed {
    pub root: Complex64,
    pub reason: Reason,
}

/// Step 3: real roots in the left half plane become poles p = -s (rad/s, ascending); the rest are named.
pub fn poles(roots: &[Complex64], omega0: f64) -> (Vec<f64>, Vec<Removed>) {
    let mut kept = Vec::new();
    let mut removed = Vec::new();
    for &root in roots {
        let root = root * omega0;
        let real = root.im.abs() <= REAL_TOLERANCE * root.norm();
        if !real {
            removed.push(Removed { root, reason: Reason::Complex });
        } else if root.re >= 0.0 {
            removed.push(Removed { root, reason: Reason::RightHalfPlane });
        } else {
            kept.push(-root.re);
        }
    }
    kept.sort_by(f64::total_cmp);
    (kept, removed)
}

/// Step 4: residues c_k of fixed poles, fitted to R and to inductive reactance (Ohm/m).
pub fn residues(dispersion: &Dispersion, poles: &[f64]) -> Option<Vec<f64>> {
    if poles.is_empty() {
        return None;
    }
    let rows = 2 * dispersion.len();
    let mut matrix = DMatrix::<f64>::zeros(rows, poles.len());
    let mut right = DVector::<f64>::zeros(rows);
    for k in 0..dispersion.len() {
        let omega = dispersion.frequency[k];
        for (i, &pole) in poles.iter().enumerate() {
            let pole = pole / dispersion.omega0;
            let denominator = omega * omega + pole * pole;
            matrix[(2 * k, i)] = omega * omega / denominator;
            matrix[(2 * k + 1, i)] = omega * pole / denominator;
        }
        right[2 * k] = dispersion.resistance[k];
        right[2 * k + 1] = dispersion.reactance[k];
    }
    let solution = least_squares(matrix, right)?;
    Some(solution.iter().map(|c| c * dispersion.scale).collect())
}

#[cfg(test)]
mod tests {
    use crate::fit::rational::*;

    #[test]
    fn companion_roots_of_a_known_cubic() {
        // (s + 1)(s + 2)(s + 3) = s^3 + 6 s^2 + 11 s + 6
        let mut found: Vec<f64> = roots(&[6.0, 11.0, 6.0]).iter().map(|r| r.re).collect();
        found.sort_by(f64::total_cmp);
        for (root, expected) in found.iter().zip([-3.0, -2.0, -1.0]) {
            assert!((root - expected).abs() < 1e-12, "{found:?}");
        }
    }

    #[test]
    fn roots_are_sorted_into_poles_and_removed_in_either_order() {
        let given = [
            Complex64::new(-2.0, 0.0),
            Complex64::new(3.0, 0.0),
            Complex64::new(-1.0, 0.5),
            Complex64::new(-1.0, -0.5),
            Complex64::new(-0.5, 0.0),
            Complex64::new(0.0, 0.0),
        ];
        for reverse in [false, true] {
            let mut list = given.to_vec();
            if reverse {
                list.reverse();
            }
            let (kept, removed) = poles(&list, 10.0);
            assert_eq!(kept, vec![5.0, 20.0]);
            assert_eq!(removed.len(), 4);
            assert_eq!(removed.iter().filter(|r| r.reason == Reason::Complex).count(), 2);
            assert_eq!(removed.iter().filter(|r| r.reason == Reason::RightHalfPlane).count(), 2);
        }
    }

    #[test]
    fn an_empty_column_has_no_least_squares_answer() {
        let matrix = DMatrix::from_row_slice(3, 2, &[1.0, 0.0, 2.0, 0.0, 3.0, 0.0]);
        assert!(least_squares(matrix, DVector::from_vec(vec![1.0, 2.0, 3.0])).is_none());
    }
}

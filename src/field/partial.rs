// -----------------------------------------------------------------------------
// partial.rs : per-unit-length partial inductance and filament resistance
// -----------------------------------------------------------------------------

use nalgebra::DMatrix;
use rayon::prelude::*;

use super::gmd::ln_gmd;
use crate::section::MU0;
use crate::section::mesh::Filament;

/// Least reference length D0 of the solver (m).
pub const LEAST_REFERENCE: f64 = 1.0e-3;

/// D0 of a mesh: 10 times its extent, and at least 1 mm (m).
///
/// A D0 well past the cross-section keeps L positive definite, and no loop quantity depends on it.
pub fn reference_length(filaments: &[Filament]) -> f64 {
    // extent is the diagonal of the box around all filaments, which bounds the distance of any two of their points
    let mut low = (f64::INFINITY, f64::INFINITY);
    let mut high = (f64::NEG_INFINITY, f64::NEG_INFINITY);
    for filament in filaments {
        low.0 = low.0.min(filament.x - filament.width / 2.0);
        low.1 = low.1.min(filament.y - filament.height / 2.0);
        high.0 = high.0.max(filament.x + filament.width / 2.0);
        high.1 = high.1.max(filament.y + filament.height / 2.0);
    }
    let extent = if filaments.is_empty() { 0.0 } else { (high.0 - low.0).hypot(high.1 - low.1) };
    (10.0 * extent).max(LEAST_REFERENCE)
}

/// L_ij = (mu0 / 2 pi) ln(D0 / g_ij), H/m.
pub fn inductance(filaments: &[Filament], reference: f64) -> DMatrix<f64> {
    let count = filaments.len();
    let scale = MU0 / (2.0 * std::f64::consts::PI);
    let rows: Vec<Vec<f64>> = (0..count)
        .into_par_iter()
        .map(|i| {
            (i..count)
                .map(|j| scale * (reference.ln() - ln_gmd(&filaments[i], &filaments[j])))
                .collect()
        })
        .collect();

    let mut matrix = DMatrix::zeros(count, count);
    for (i, row) in rows.iter().enumerate() {
        for (offset, &value) in row.iter().enumerate() {
            matrix[(i, i + offset)] = value;
            matrix[(i + offset, i)] = value;
        }
    }
    matrix
}

/// Ohm/m of each filament.
pub fn resistance(filaments: &[Filament]) -> Vec<f64> {
    filaments.iter().map(Filament::resistance).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bar_resistance_is_rho_over_area() {
        // one bar of 2 um x 0.5 um at rho = 2e-8 Ohm m, 1 mm long
        let rho = 2.0e-8;
        let bar = Filament { x: 0.0, y: 0.0, width: 2.0e-6, height: 0.5e-6, conductor: 0, conductivity: 1.0 / rho };
        let per_metre = resistance(&[bar])[0];
        let expected = rho * 1.0e-3 / (2.0e-6 * 0.5e-6);
        assert!((per_metre * 1.0e-3 / expected - 1.0).abs() < 1e-12);
    }

    fn pair(distance: f64) -> [Filament; 2] {
        let square = |x: f64| Filament { x, y: 0.0, width: 1e-6, height: 1e-6, conductor: 0, conductivity: 1.0 };
        [square(0.0), square(distance)]
    }

    #[test]
    fn reference_is_ten_extents_above_one_millimetre() {
        // two 1 um squares whose box is 1 um high and (distance + 1 um) wide
        let below = (99.9e-6f64.powi(2) - 1e-12).sqrt() - 1e-6;
        let above = (100.1e-6f64.powi(2) - 1e-12).sqrt() - 1e-6;
        assert_eq!(reference_length(&pair(below)), LEAST_REFERENCE);
        assert!((reference_length(&pair(above)) / 1.001e-3 - 1.0).abs() < 1e-12);
        assert!((reference_length(&pair(1.0)) / (10.0 * (1.0 + 1e-6f64).hypot(1e-6)) - 1.0).abs() < 1e-12);
        assert_eq!(reference_length(&[]), LEAST_REFERENCE);
    }

    #[test]
    fn matrix_is_symmetric_with_largest_diagonal() {
        let filaments: Vec<Filament> = (0..4)
            .map(|k| Filament { x: k as f64 * 1e-7, y: 0.0, width: 1e-7, height: 8e-8, conductor: 0, conductivity: 1.0 })
            .collect();
        let matrix = inductance(&filaments, reference_length(&filaments));
        for i in 0..4 {
            for j in 0..4 {
                assert_eq!(matrix[(i, j)], matrix[(j, i)]);
                if i != j {
                    assert!(matrix[(i, i)] > matrix[(i, j)]);
                }
            }
        }
    }
}

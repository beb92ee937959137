// -----------------------------------------------------------------------------
// partial.rs : per-unit-length partial inductance and filament resistance
// -----------------------------------------------------------------------------

use nalgebra::DMatrix;
use rayon::prelude::*;

use super::gmd::ln_gmd;
use crate::section::MU0;
use crate::section::mesh::Filament;

/// Reference length D0 of the solver (m); it cancels in every loop quantity.
pub const SOLVER_REFERENCE: f64 = 1.0e-3;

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

    #[test]
    fn matrix_is_symmetric_with_largest_diagonal() {
        let filaments: Vec<Filament> = (0..4)
            .map(|k| Filament { x: k as f64 * 1e-7, y: 0.0, width: 1e-7, height: 8e-8, conductor: 0, conductivity: 1.0 })
            .collect();
        let matrix = inductance(&filaments, SOLVER_REFERENCE);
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

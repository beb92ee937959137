// -----------------------------------------------------------------------------
// fold.rs : conductor admittance and reference-lead loop folding
// -----------------------------------------------------------------------------

use nalgebra::{ComplexField, DMatrix};

/// Filament-to-conductor incidence A (filaments x conductors).
pub fn incidence<T: ComplexField>(owners: &[usize], conductors: usize) -> DMatrix<T> {
    let mut matrix = DMatrix::zeros(owners.len(), conductors);
    for (filament, &conductor) in owners.iter().enumerate() {
        matrix[(filament, conductor)] = T::one();
    }
    matrix
}

/// Y_c = A^T Z_f^-1 A from one LU of the filament impedance.
pub fn conductor_admittance<T: ComplexField>(filament_impedance: DMatrix<T>, incidence: &DMatrix<T>) -> Option<DMatrix<T>> {
    let currents = filament_impedance.lu().solve(incidence)?;
    Some(incidence.transpose() * currents)
}

/// Commons the returns by equal voltage drop, then folds the commoned return
/// into each signal as reference lead: Z_ij - Z_ig - Z_gj + Z_gg.
pub fn loop_impedance<T: ComplexField + Copy>(
    conductor_admittance: &DMatrix<T>,
    signals: &[usize],
    returns: &[usize],
) -> Option<DMatrix<T>> {
    let conductors = conductor_admittance.nrows();
    let ground = signals.len();

    // commoning incidence
    let mut common = DMatrix::zeros(conductors, ground + 1);
    for (column, &signal) in signals.iter().enumerate() {
        common[(signal, column)] = T::one();
    }
    for &conductor in returns {
        common[(conductor, ground)] = T::one();
    }
    let admittance = common.transpose() * conductor_admittance * &common;
    let z = admittance.try_inverse()?;

    // reference-lead fold
    let mut folded = DMatrix::zeros(ground, ground);
    for i in 0..ground {
        for j in 0..ground {
            folded[(i, j)] = z[(i, j)] - z[(i, ground)] - z[(ground, j)] + z[(ground, ground)];
        }
    }
    Some(folded)
}

#[cfg(test)]
mod tests {
    use super::*;
    use num_complex::Complex64;

    #[test]
    fn uncoupled_conductors_add_in_series_and_parallel() {
        // signal 2 Ohm, returns 3 and 6 Ohm: loop 2 + 3 || 6 = 4 Ohm, in either order
        for order in [[1, 2], [2, 1]] {
            let admittance = DMatrix::from_diagonal(&nalgebra::DVector::from_vec(vec![
                Complex64::new(0.5, 0.0),
                Complex64::new(1.0 / 3.0, 0.0),
                Complex64::new(1.0 / 6.0, 0.0),
            ]));
            let folded = loop_impedance(&admittance, &[0], &order).unwrap();
            assert!((folded[(0, 0)] - Complex64::new(4.0, 0.0)).norm() < 1e-12);
        }
    }

    #[test]
    fn two_conductor_loop_is_self_terms_less_mutuals() {
        // Z_c = [[a, m], [m, b]] gives a + b - 2m
        let (a, b, m) = (Complex64::new(1.0, 5.0), Complex64::new(2.0, 4.0), Complex64::new(0.0, 3.0));
        let impedance = DMatrix::from_row_slice(2, 2, &[a, m, m, b]);
        let admittance = impedance.try_inverse().unwrap();
        let folded = loop_impedance(&admittance, &[0], &[1]).unwrap();
        assert!((folded[(0, 0)] - (a + b - m * 2.0)).norm() < 1e-12);
    }
}

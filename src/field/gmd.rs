// -----------------------------------------------------------------------------
// gmd.rs : geometric mean distance of axis-aligned rectangles
// -----------------------------------------------------------------------------

use crate::section::mesh::Filament;

/// Above this ratio of centre distance to largest edge the moment series is used,
/// because the closed form then loses digits to cancellation.
pub const FAR_RATIO: f64 = 20.0;

/// ln of the geometric mean distance between two filaments (ln m).
pub fn ln_gmd(first: &Filament, second: &Filament) -> f64 {
    let size = first.width.max(first.height).max(second.width).max(second.height);
    let dx = second.x - first.x;
    let dy = second.y - first.y;
    if dx.hypot(dy) > FAR_RATIO * size {
        ln_gmd_series(first, second)
    } else {
        ln_gmd_exact(first, second)
    }
}

/// Closed form: the mean of ln r over both areas, from the fourth antiderivative of ln r.
pub fn ln_gmd_exact(first: &Filament, second: &Filament) -> f64 {
    // scale to the largest edge so the corner terms stay near 1
    let scale = first.width.max(first.height).max(second.width).max(second.height);
    let dx = (second.x - first.x) / scale;
    let dy = (second.y - first.y) / scale;
    let (w1, h1) = (first.width / scale, first.height / scale);
    let (w2, h2) = (second.width / scale, second.height / scale);

    // offsets x1 - x2 at the interval ends, with their signs
    let across = [
        (w1 / 2.0 - (dx - w2 / 2.0), 1.0),
        (w1 / 2.0 - (dx + w2 / 2.0), -1.0),
        (-w1 / 2.0 - (dx - w2 / 2.0), -1.0),
        (-w1 / 2.0 - (dx + w2 / 2.0), 1.0),
    ];
    let up = [
        (h1 / 2.0 - (dy - h2 / 2.0), 1.0),
        (h1 / 2.0 - (dy + h2 / 2.0), -1.0),
        (-h1 / 2.0 - (dy - h2 / 2.0), -1.0),
        (-h1 / 2.0 - (dy + h2 / 2.0), 1.0),
    ];

    let mut total = 0.0;
    for &(u, su) in &across {
        for &(v, sv) in &up {
            total += su * sv * antiderivative(u, v);
        }
    }
    total / (w1 * h1 * w2 * h2) + scale.ln()
}

/// F with d4F / dx2 dy2 = ln sqrt(x2 + y2); terms that cancel in the corner sum are left out.
fn antiderivative(x: f64, y: f64) -> f64 {
    let (x2, y2) = (x * x, y * y);
    let r2 = x2 + y2;
    if r2 == 0.0 {
        return 0.0;
    }
    let arctangents = if x == 0.0 || y == 0.0 {
        0.0
    } else {
        (x2 * x * y * (y / x).atan() + x * y2 * y * (x / y).atan()) / 6.0
    };
    arctangents - 25.0 / 48.0 * x2 * y2 - (x2 * x2 - 6.0 * x2 * y2 + y2 * y2) / 48.0 * r2.ln()
}

/// Moment series of ln |c + xi| to sixth order; for filaments far apart.
pub fn ln_gmd_series(first: &Filament, second: &Filament) -> f64 {
    let moments = |a: f64, b: f64| {
        // even moments of the difference of two uniform variables of widths a and b
        let m2 = |w: f64| w * w / 12.0;
        let m4 = |w: f64| w.powi(4) / 80.0;
        let m6 = |w: f64| w.powi(6) / 448.0;
        let second = m2(a) + m2(b);
        let fourth = m4(a) + 6.0 * m2(a) * m2(b) + m4(b);
        let sixth = m6(a) + 15.0 * m4(a) * m2(b) + 15.0 * m2(a) * m4(b) + m6(b);
        (second, fourth, sixth)
    };
    let (x2, x4, x6) = moments(first.width, second.width);
    let (y2, y4, y6) = moments(first.height, second.height);

    // even moments of xi = X + iY, real because odd moments vanish
    let xi2 = x2 - y2;
    let xi4 = x4 - 6.0 * x2 * y2 + y4;
    let xi6 = x6 - 15.0 * x4 * y2 + 15.0 * x2 * y4 - y6;

    let c = num_complex::Complex64::new(second.x - first.x, second.y - first.y);
    let inverse2 = (c * c).inv();
    c.norm().ln()
        - (inverse2 * xi2 / 2.0).re
        - (inverse2 * inverse2 * xi4 / 4.0).re
        - (inverse2 * inverse2 * inverse2 * xi6 / 6.0).re
}

#[cfg(test)]
mod tests {
    use super::*;

    fn filament(x: f64, y: f64, width: f64, height: f64) -> Filament {
        Filament { x, y, width, height, conductor: 0, conductivity: 1.0 }
    }

    #[test]
    fn square_against_its_side() {
        for side in [1e-9, 1e-6, 2.0] {
            let square = filament(0.3, -0.2, side, side);
            let gmd = ln_gmd(&square, &square).exp();
            assert!((gmd / side - 0.44705).abs() < 1e-5, "{}", gmd / side);
        }
    }

    #[test]
    fn thin_strip_against_width_plus_thickness() {
        // 0.2235 (w + t) is itself an approximation, 0.17 % above the thin limit w exp(-3/2)
        let strip = filament(0.0, 0.0, 1.0e-6, 1.0e-9);
        let gmd = ln_gmd(&strip, &strip).exp();
        assert!((gmd / 1.001e-6 / 0.2235 - 1.0).abs() < 2e-3, "{}", gmd / 1.001e-6);
        let thinner = filament(0.0, 0.0, 1.0e-6, 1.0e-12);
        let limit = ln_gmd(&thinner, &thinner).exp() / 1.0e-6;
        assert!((limit / (-1.5f64).exp() - 1.0).abs() < 1e-5, "{limit}");
    }

    #[test]
    fn distant_filaments_against_centre_distance() {
        let first = filament(0.0, 0.0, 1e-7, 8e-8);
        for distance in [1e-5, 1e-4] {
            let second = filament(distance * 0.6, distance * 0.8, 9e-8, 8e-8);
            let gmd = ln_gmd(&first, &second).exp();
            assert!((gmd / distance - 1.0).abs() < 1e-4, "{}", gmd / distance);
        }
    }

    #[test]
    fn series_and_closed_form_agree_at_the_switch() {
        for (width, height) in [(1.0, 1.0), (3.3, 1.0), (1.0, 0.3)] {
            let first = filament(0.0, 0.0, width, height);
            for angle in [0.0, 0.4, 1.2, std::f64::consts::FRAC_PI_2] {
                let distance = FAR_RATIO * width.max(height);
                let second = filament(distance * f64::cos(angle), distance * f64::sin(angle), height, width);
                let exact = ln_gmd_exact(&first, &second);
                let series = ln_gmd_series(&first, &second);
                assert!((exact - series).abs() < 1e-9, "{exact} {series}");
            }
        }
    }

    #[test]
    fn symmetric_in_its_arguments() {
        let first = filament(0.0, 0.0, 2.0, 0.5);
        let second = filament(1.7, 0.9, 0.4, 1.1);
        let forward = ln_gmd(&first, &second);
        let backward = ln_gmd(&second, &first);
        assert!((forward - backward).abs() < 1e-13);
    }

    #[test]
    fn touching_squares_against_quadrature() {
        // midpoint rule over both squares, a second computation of the same mean
        let first = filament(0.0, 0.0, 1.0, 1.0);
        let second = filament(1.0, 0.3, 1.0, 1.0);
        let points = 24;
        let step = 1.0 / points as f64;
        let mut total = 0.0;
        for i in 0..points {
            for j in 0..points {
                let (x1, y1) = (-0.5 + (i as f64 + 0.5) * step, -0.5 + (j as f64 + 0.5) * step);
                for k in 0..points {
                    for l in 0..points {
                        let x2 = 0.5 + (k as f64 + 0.5) * step;
                        let y2 = -0.2 + (l as f64 + 0.5) * step;
                        total += (x2 - x1).hypot(y2 - y1).ln();
                    }
                }
            }
        }
        let quadrature = total / (points as f64).powi(4);
        let exact = ln_gmd(&first, &second);
        assert!((exact - quadrature).abs() < 2e-4, "{exact} {quadrature}");
    }
}

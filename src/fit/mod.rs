// -----------------------------------------------------------------------------
// fit : Foster synthesis of the loop impedance
// -----------------------------------------------------------------------------

pub mod foster;
pub mod model;
pub mod rational;
pub mod report;

use crate::error::{Error, Result};
use crate::field::sweep::Point;
use crate::field::zloop::Zloop;
use foster::Network;
use model::{Attempt, Fit, ORDER_THRESHOLD, evaluate, fall};
use rational::Dispersion;

pub const MAX_ORDER: usize = 6;

/// Least in-band change of R and of L, relative to R_dc and to L at the first fit point.
pub const DISPERSION_FLOOR: f64 = 1.0e-6;

/// Even-indexed points are fit points, odd-indexed points are unseen.
pub fn split(points: &[Point]) -> (Vec<Point>, Vec<Point>) {
    let fit = points.iter().step_by(2).copied().collect();
    let unseen = points.iter().skip(1).step_by(2).copied().collect();
    (fit, unseen)
}

fn span(values: impl Iterator<Item = f64> + Clone) -> f64 {
    let largest = values.clone().fold(f64::NEG_INFINITY, f64::max);
    let least = values.fold(f64::INFINITY, f64::min);
    largest - least
}

fn attempt(dispersion: &Dispersion, points: &[Point], r_dc: f64, l_inf: f64, order: usize) -> Attempt {
    let mut attempt = Attempt {
        order,
        poles: Vec::new(),
        residues: Vec::new(),
        removed: Vec::new(),
        r_error: f64::NAN,
        l_error: f64::NAN,
        note: None,
    };

    // steps 1 to 3
    let Some(coefficients) = rational::denominator(dispersion, order) else {
        attempt.note = Some("the rational least-squares fit has no solution".into());
        return attempt;
    };
    let (poles, removed) = rational::poles(&rational::roots(&coefficients), dispersion.omega0);
    attempt.removed = removed;
    if poles.is_empty() {
        attempt.note = Some("no real pole in the left half plane".into());
        return attempt;
    }

    // step 4
    let Some(residues) = rational::residues(dispersion, &poles) else {
        attempt.note = Some("the residue least-squares fit has no solution".into());
        return attempt;
    };

    let (r_error, l_error) = worst_errors(points, r_dc, l_inf, &poles, &residues);
    attempt.poles = poles;
    attempt.residues = residues;
    attempt.r_error = r_error;
    attempt.l_error = l_error;
    attempt
}

/// Worst abs error in R and in L over the points; NaN if any error is not a number.
pub fn worst_errors(points: &[Point], r_dc: f64, l_inf: f64, poles: &[f64], residues: &[f64]) -> (f64, f64) {
    let larger = |worst: f64, error: f64| if worst.is_nan() || error.is_nan() { f64::NAN } else { worst.max(error) };
    points.iter().fold((0.0, 0.0), |(r_worst, l_worst), point| {
        let (r, l) = evaluate(r_dc, l_inf, poles, residues, point.frequency);
        (larger(r_worst, (r - point.resistance).abs()), larger(l_worst, (l - point.inductance).abs()))
    })
}

/// The pole whose section gives the largest part of the fall of L from the first to the last point.
pub fn dominant(poles: &[f64], residues: &[f64], first: f64, last: f64) -> usize {
    let share = |k: usize| fall(poles[k], residues[k], first, last);
    (0..poles.len()).fold(0, |best, k| if share(k) > share(best) { k } else { best })
}

/// Fits the fit points of a sweep; the unseen points are counted and never read.
pub fn fit(zloop: &Zloop) -> Result<Fit> {
    let (points, unseen) = split(&zloop.points);
    fit_points(zloop.r_dc, zloop.l_inf, &points, unseen.len())
}

/// Orders 1 to MAX_ORDER; the first whose worst fit-point errors meet the threshold is kept.
pub fn fit_points(r_dc: f64, l_inf: f64, points: &[Point], unseen_count: usize) -> Result<Fit> {
    let r_span = span(points.iter().map(|p| p.resistance));
    let l_span = span(points.iter().map(|p| p.inductance));
    let l_first = points.first().map_or(f64::NAN, |p| p.inductance);
    if !(r_span > DISPERSION_FLOOR * r_dc && l_span > DISPERSION_FLOOR * l_first) {
        return Err(Error::Fit(format!(
            "no in-band dispersion to fit: over the fit points R changes by {:.3e} of R_dc and L by {:.3e} of L, and {DISPERSION_FLOOR:e} of each is needed (abric solve runs the solve alone)",
            r_span / r_dc,
            l_span / l_first
        )));
    }
    let dispersion = Dispersion::new(points, r_dc, l_inf);

    let mut attempts = Vec::new();
    for order in 1..=MAX_ORDER {
        if points.len() <= 2 * order {
            return Err(Error::Fit(format!(
                "order {order} has {} unknowns and there are {} fit points; more points than unknowns are needed",
                2 * order,
                points.len()
            )));
        }
        let tried = attempt(&dispersion, points, r_dc, l_inf, order);
        let passed = tried.passes(r_span, l_span);
        attempts.push(tried);
        if !passed {
            continue;
        }

        let chosen = attempts.last().expect("just pushed");
        let poles = chosen.poles.clone();
        let residues = chosen.residues.clone();
        let first = points.first().expect("fit points").frequency;
        let last = points.last().expect("fit points").frequency;
        let dominant = dominant(&poles, &residues, first, last);

        // step 5
        let network = Network::from_poles(r_dc, l_inf, &poles, &residues)?;
        return Ok(Fit {
            network,
            r_dc,
            l_inf,
            poles,
            residues,
            attempts,
            r_span,
            l_span,
            fit_points: points.to_vec(),
            unseen_count,
            omega0: dispersion.omega0,
            dominant,
        });
    }

    let summary: Vec<String> = attempts
        .iter()
        .map(|a| match &a.note {
            Some(note) => format!("order {}: {note}", a.order),
            None => format!(
                "order {}: R {:.2} %, L {:.2} % of the in-band change",
                a.order,
                100.0 * a.r_error / r_span,
                100.0 * a.l_error / l_span
            ),
        })
        .collect();
    Err(Error::Fit(format!(
        "no order up to {MAX_ORDER} meets {:.0} % of the in-band rise of R and fall of L on the fit points ({}); no model is written",
        100.0 * ORDER_THRESHOLD,
        summary.join("; ")
    )))
}

#[cfg(test)]
mod tests {
    use super::*;

    const R_DC: f64 = 3.7e5;
    const L_INF: f64 = 4.3e-7;

    fn sweep() -> Vec<f64> {
        // 1 MHz to 200 GHz, 16 a decade
        let intervals = 85;
        (0..=intervals).map(|k| 1.0e6 * (2.0e5f64).powf(k as f64 / intervals as f64)).collect()
    }

    fn synthetic(poles: &[f64], residues: &[f64]) -> Zloop {
        let points = sweep()
            .into_iter()
            .map(|frequency| {
                let (resistance, inductance) = evaluate(R_DC, L_INF, poles, residues, frequency);
                Point { frequency, resistance, inductance }
            })
            .collect();
        Zloop { r_dc: R_DC, l_inf: L_INF, points }
    }

    #[test]
    fn three_rl_sections_are_fitted_back() {
        let poles = [2.0e9, 6.0e10, 9.0e11];
        let residues = [400.0, 2500.0, 30000.0];
        let fit = fit(&synthetic(&poles, &residues)).unwrap();
        assert_eq!(fit.poles.len(), 3);
        for k in 0..3 {
            assert!((fit.poles[k] / poles[k] - 1.0).abs() < 1e-6, "{:?}", fit.poles);
            assert!((fit.residues[k] / residues[k] - 1.0).abs() < 1e-6, "{:?}", fit.residues);
        }
        assert!(fit.network.sections.iter().all(|s| matches!(s, foster::Section::Rl { .. })));
        assert_eq!(fit.network.r_dc_ohm_per_m, R_DC);
    }

    #[test]
    fn falling_resistance_gives_rc_section_and_lowers_dc_resistance() {
        // c = -500 Ohm/m at p = 1e11 rad/s: RC of 500 Ohm/m and 2e-14 F m, R_dc 3.7e5 - 500
        let poles = [1.0e10, 1.0e11];
        let residues = [3000.0, -500.0];
        let fit = fit(&synthetic(&poles, &residues)).unwrap();
        let rc: Vec<_> = fit
            .network
            .sections
            .iter()
            .filter_map(|s| match *s {
                foster::Section::Rc { resistance_ohm_per_m, capacitance_f_m } => Some((resistance_ohm_per_m, capacitance_f_m)),
                _ => None,
            })
            .collect();
        assert_eq!(rc.len(), 1);
        assert!((rc[0].0 / 500.0 - 1.0).abs() < 1e-6);
        assert!((rc[0].1 / 2.0e-14 - 1.0).abs() < 1e-6);
        assert!((fit.network.r_dc_ohm_per_m - 369_500.0).abs() < 1e-6 * 500.0);
        assert!((fit.r_dc - fit.network.r_dc_ohm_per_m - rc[0].0).abs() < 1e-9 * rc[0].0);
    }

    #[test]
    fn unseen_points_are_never_read() {
        let base = synthetic(&[5.0e9, 3.0e11], &[800.0, 9000.0]);
        let mut changed = base.clone();
        for point in changed.points.iter_mut().skip(1).step_by(2) {
            point.resistance *= 1.5;
            point.inductance *= 0.5;
        }
        let a = fit(&base).unwrap();
        let b = fit(&changed).unwrap();
        assert_eq!(a.network, b.network);
        assert_eq!(a.poles, b.poles);
        assert_eq!(a.residues, b.residues);
        assert_eq!(a.unseen_count, 43);
        assert_eq!(a.fit_points.len(), 43);
    }

    #[test]
    fn dc_resistance_turning_negative_fails() {
        // the RC section takes 1.1 R_dc; in-band R stays positive
        let zloop = synthetic(&[2.0e13], &[-1.1 * R_DC]);
        match fit(&zloop) {
            Err(Error::Fit(message)) => assert!(message.contains("R_dc after folding"), "{message}"),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn zigzag_data_meets_no_order() {
        // 5 % of the rise of R, alternating sign on the fit points
        let mut zloop = synthetic(&[3.0e10, 4.0e11], &[2000.0, 20000.0]);
        let rise = zloop.points.last().unwrap().resistance - zloop.points[0].resistance;
        for (k, point) in zloop.points.iter_mut().step_by(2).enumerate() {
            point.resistance += if k % 2 == 0 { 0.05 } else { -0.05 } * rise;
        }
        match fit(&zloop) {
            Err(Error::Fit(message)) => assert!(message.contains("no order up to 6"), "{message}"),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn right_half_plane_root_is_removed_and_named() {
        // c s / (s - p) at p = 1e11 rad/s beside two stable sections, fitted at order 3
        let zloop = synthetic(&[5.0e9, 3.0e11, -1.0e11], &[1000.0, 20000.0, 50.0]);
        let (points, _) = split(&zloop.points);
        let dispersion = Dispersion::new(&points, R_DC, L_INF);
        let tried = attempt(&dispersion, &points, R_DC, L_INF, 3);
        assert_eq!(tried.removed.len(), 1, "{:?}", tried.removed);
        let removed = tried.removed[0];
        assert_eq!(removed.reason, rational::Reason::RightHalfPlane);
        assert!((removed.root.re / 1.0e11 - 1.0).abs() < 1e-6, "{removed:?}");
        assert_eq!(tried.poles.len(), 2);
        assert!((tried.poles[0] / 5.0e9 - 1.0).abs() < 1e-6 && (tried.poles[1] / 3.0e11 - 1.0).abs() < 1e-6);

        let fit = Fit {
            network: Network::from_poles(R_DC, L_INF, &tried.poles, &tried.residues).unwrap(),
            r_dc: R_DC,
            l_inf: L_INF,
            poles: tried.poles.clone(),
            residues: tried.residues.clone(),
            attempts: vec![tried],
            r_span: 1.0,
            l_span: 1.0,
            fit_points: points,
            unseen_count: 43,
            omega0: dispersion.omega0,
            dominant: 0,
        };
        let text = report::write("rhp", "zloop.csv", &fit);
        assert!(text.contains("| 1.000000e11 | 0.000000e0 | right half plane or origin |"), "{text}");
    }

    #[test]
    fn points_just_past_the_unknowns() {
        // order 1 has two unknowns: three points fit, two do not
        let zloop = synthetic(&[1.0e11], &[5000.0]);
        let (points, _) = split(&zloop.points);
        let three = [points[0], points[20], points[42]];
        assert!(fit_points(R_DC, L_INF, &three, 0).is_ok());
        match fit_points(R_DC, L_INF, &three[1..], 0) {
            Err(Error::Fit(message)) => assert!(message.contains("more points than unknowns"), "{message}"),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn six_poles_over_five_decades_are_fitted_back() {
        let poles = [1.0e7, 1.0e8, 1.0e9, 1.0e10, 1.0e11, 1.0e12];
        let residues = [10.0, 30.0, 100.0, 300.0, 1000.0, 3000.0];
        let fit = fit(&synthetic(&poles, &residues)).unwrap();
        assert_eq!(fit.poles.len(), 6);
        for k in 0..6 {
            assert!((fit.poles[k] / poles[k] - 1.0).abs() < 1e-6, "{:?}", fit.poles);
            assert!((fit.residues[k] / residues[k] - 1.0).abs() < 1e-6, "{:?}", fit.residues);
        }
    }

    /// Two-pole data at the fit points, which one pole cannot match.
    fn inexact() -> (Vec<Point>, Dispersion) {
        let zloop = synthetic(&[2.0e10, 6.0e11], &[3000.0, 30000.0]);
        let (points, _) = split(&zloop.points);
        let dispersion = Dispersion::new(&points, R_DC, L_INF);
        (points, dispersion)
    }

    /// Least squares of two unknowns from rows (a, b, y) by the normal equations.
    fn two_unknowns(rows: &[(f64, f64, f64)]) -> (f64, f64) {
        let (mut aa, mut ab, mut bb, mut ay, mut by) = (0.0, 0.0, 0.0, 0.0, 0.0);
        for &(a, b, y) in rows {
            aa += a * a;
            ab += a * b;
            bb += b * b;
            ay += a * y;
            by += b * y;
        }
        let det = aa * bb - ab * ab;
        ((bb * ay - ab * by) / det, (aa * by - ab * ay) / det)
    }

    #[test]
    fn first_step_is_weighted_on_inductive_reactance() {
        // order 1, one pass: a0 s - z b0 = z s gives the rows (0, -r | -x w) and (w, -x | r w)
        let (_, dispersion) = inexact();
        let rows = |divide: bool| -> Vec<(f64, f64, f64)> {
            let mut rows = Vec::new();
            for k in 0..dispersion.len() {
                let (w, r, x) = (dispersion.frequency[k], dispersion.resistance[k], dispersion.reactance[k]);
                let scale = if divide { w } else { 1.0 };
                rows.push((0.0, -r, -x * w));
                rows.push((w / scale, -x / scale, r * w / scale));
            }
            rows
        };
        let reactance = two_unknowns(&rows(false)).1;
        let inductance = two_unknowns(&rows(true)).1;
        let found = rational::levy(&dispersion, 1, &vec![1.0; dispersion.len()]).unwrap()[0];
        assert!((found / reactance - 1.0).abs() < 1e-9, "{found} against {reactance}");
        assert!((inductance / reactance - 1.0).abs() > 0.01, "the two weightings must differ on this data");
    }

    #[test]
    fn residues_are_weighted_on_inductive_reactance() {
        // one fixed pole: c = sum(a y) / sum(a a) over the R rows and the reactance rows
        let (_, dispersion) = inexact();
        let pole = 1.0e11;
        let closed = |divide: bool| -> f64 {
            let (mut ay, mut aa) = (0.0, 0.0);
            for k in 0..dispersion.len() {
                let w = dispersion.frequency[k];
                let p = pole / dispersion.omega0;
                let scale = if divide { w } else { 1.0 };
                let rows = [(w * w / (w * w + p * p), dispersion.resistance[k]), (w * p / (w * w + p * p) / scale, dispersion.reactance[k] / scale)];
                for (a, y) in rows {
                    ay += a * y;
                    aa += a * a;
                }
            }
            ay / aa * dispersion.scale
        };
        let found = rational::residues(&dispersion, &[pole]).unwrap()[0];
        assert!((found / closed(false) - 1.0).abs() < 1e-9, "{found} against {}", closed(false));
        assert!((closed(true) / closed(false) - 1.0).abs() > 0.01, "the two weightings must differ on this data");
    }

    #[test]
    fn dispersion_just_past_the_floor() {
        // one section; at 3e11 rad/s the rise of R binds, at 1e13 rad/s the fall of L
        for (pole, binding_is_r) in [(3.0e11, true), (1.0e13, false)] {
            let shares = |residue: f64| {
                let zloop = synthetic(&[pole], &[residue]);
                let (points, _) = split(&zloop.points);
                let r = span(points.iter().map(|p| p.resistance)) / R_DC;
                let l = span(points.iter().map(|p| p.inductance)) / points[0].inductance;
                (r, l, fit(&zloop))
            };
            let (r, l, _) = shares(1.0e3);
            let binding = if binding_is_r { r } else { l };
            assert!(binding < if binding_is_r { l } else { r });

            let (r, l, above) = shares(1.0e3 * 1.01 * DISPERSION_FLOOR / binding);
            assert!(r > DISPERSION_FLOOR && l > DISPERSION_FLOOR, "{r} {l}");
            assert!(above.is_ok(), "{:?}", above.err());

            let (r, l, below) = shares(1.0e3 * 0.99 * DISPERSION_FLOOR / binding);
            assert!((if binding_is_r { r } else { l }) < DISPERSION_FLOOR);
            match below {
                Err(Error::Fit(message)) => assert!(message.contains("no in-band dispersion"), "{message}"),
                other => panic!("{other:?}"),
            }
        }
    }

    #[test]
    fn worst_errors_in_both_orders_and_undecided() {
        // one section; the points sit 1 and 3 Ohm/m and 1e-12 and 5e-12 H/m off the model
        let model = |f: f64| evaluate(100.0, 1e-7, &[1e10], &[50.0], f);
        let point = |f: f64, dr: f64, dl: f64| {
            let (r, l) = model(f);
            Point { frequency: f, resistance: r + dr, inductance: l - dl }
        };
        let near = point(1e8, 1.0, 5e-12);
        let far = point(1e10, -3.0, 1e-12);
        for points in [[near, far], [far, near]] {
            let (r, l) = worst_errors(&points, 100.0, 1e-7, &[1e10], &[50.0]);
            assert!((r - 3.0).abs() < 1e-9 && (l - 5e-12).abs() < 1e-21, "{r} {l}");
        }
        let (r, l) = worst_errors(&[near, far], 100.0, 1e-7, &[1e10], &[f64::NAN]);
        assert!(r.is_nan() && l.is_nan());
    }

    #[test]
    fn span_in_both_orders() {
        assert_eq!(span([1.0, 4.0, 2.5].into_iter()), 3.0);
        assert_eq!(span([2.5, 4.0, 1.0].into_iter()), 3.0);
    }

    #[test]
    fn dominant_section_in_both_orders() {
        let first = 1.0e6;
        let last = 2.0e11;
        // the pole near the band's top gives most of the in-band fall
        assert_eq!(dominant(&[1.0e12, 1.0e14], &[5000.0, 5000.0], first, last), 0);
        assert_eq!(dominant(&[1.0e14, 1.0e12], &[5000.0, 5000.0], first, last), 1);
    }
}

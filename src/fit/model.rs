// -----------------------------------------------------------------------------
// model.rs : orders tried, the chosen fit and its R and L
// -----------------------------------------------------------------------------

use super::foster::Network;
use super::rational::Removed;
use crate::field::sweep::Point;

const TWO_PI: f64 = 2.0 * std::f64::consts::PI;

/// Worst fit-point error allowed, as a share of the in-band rise of R and fall of L.
pub const ORDER_THRESHOLD: f64 = 0.02;

/// One order tried.
#[derive(Debug, Clone)]
pub struct Attempt {
    pub order: usize,
    pub poles: Vec<f64>,
    pub residues: Vec<f64>,
    pub removed: Vec<Removed>,
    /// worst over fit points (Ohm/m, H/m); NaN when the order gave no network
    pub r_error: f64,
    pub l_error: f64,
    pub note: Option<String>,
}

impl Attempt {
    pub(crate) fn passes(&self, r_span: f64, l_span: f64) -> bool {
        self.r_error < ORDER_THRESHOLD * r_span && self.l_error < ORDER_THRESHOLD * l_span
    }
}

/// The chosen fit and how it was reached.
#[derive(Debug, Clone)]
pub struct Fit {
    pub network: Network,
    /// R_dc and L_inf as read
    pub r_dc: f64,
    pub l_inf: f64,
    pub poles: Vec<f64>,
    pub residues: Vec<f64>,
    pub attempts: Vec<Attempt>,
    /// in-band rise of R and fall of L over fit points (Ohm/m, H/m)
    pub r_span: f64,
    pub l_span: f64,
    pub fit_points: Vec<Point>,
    pub unseen_count: usize,
    pub omega0: f64,
    /// index of the pole that gives most of the in-band fall of L
    pub dominant: usize,
}

impl Fit {
    pub fn chosen(&self) -> &Attempt {
        self.attempts.last().expect("a fit has at least one attempt")
    }
}

/// R and L of c s / (s + p) sections over R_dc + s L_inf (Ohm/m, H/m).
pub fn evaluate(r_dc: f64, l_inf: f64, poles: &[f64], residues: &[f64], frequency: f64) -> (f64, f64) {
    let omega = TWO_PI * frequency;
    let mut resistance = r_dc;
    let mut inductance = l_inf;
    for (&p, &c) in poles.iter().zip(residues) {
        let denominator = omega * omega + p * p;
        resistance += c * omega * omega / denominator;
        inductance += c * p / denominator;
    }
    (resistance, inductance)
}

/// Fall of L of one section c s / (s + p) from frequency `first` to `last` (H/m).
pub fn fall(pole: f64, residue: f64, first: f64, last: f64) -> f64 {
    let inductance = |f: f64| evaluate(0.0, 0.0, &[pole], &[residue], f).1;
    inductance(first) - inductance(last)
}

#[cfg(test)]
mod tests {
    use crate::fit::model::*;

    #[test]
    fn section_values_by_hand() {
        // at omega = p: R = R_dc + c / 2, L = L_inf + c / (2 p)
        let (pole, residue) = (1.0e10, 2.0);
        let (r, l) = evaluate(100.0, 1e-7, &[pole], &[residue], pole / TWO_PI);
        assert!((r - 101.0).abs() < 1e-12);
        assert!((l - (1e-7 + 1e-10)).abs() < 1e-22);
    }

    #[test]
    fn order_threshold_just_met_and_just_missed() {
        let attempt = |r: f64, l: f64| Attempt {
            order: 1,
            poles: vec![],
            residues: vec![],
            removed: vec![],
            r_error: r,
            l_error: l,
            note: None,
        };
        assert!(attempt(0.0199, 0.0199).passes(1.0, 1.0));
        assert!(!attempt(0.0201, 0.0199).passes(1.0, 1.0));
        assert!(!attempt(0.0199, 0.0201).passes(1.0, 1.0));
        assert!(!attempt(f64::NAN, 0.0).passes(1.0, 1.0));
    }
}

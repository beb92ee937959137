// -----------------------------------------------------------------------------
// findings.rs : corner checks, Bakoglu verdict and wire figures
// -----------------------------------------------------------------------------

use crate::error::{Error, Result};

/// 1 when every triple of delays (SS, TT, FF) is ordered SS > TT > FF, else 0.
pub fn corner_order(triples: &[(f64, f64, f64)]) -> Result<f64> {
    if triples.is_empty() {
        return Err(Error::Spice("no driver delays to order".into()));
    }
    for &(slow, typical, fast) in triples {
        if ![slow, typical, fast].iter().all(|value| value.is_finite() && *value > 0.0) {
            return Err(Error::Spice(format!("driver delays {slow:e}, {typical:e}, {fast:e} s are not all positive")));
        }
    }
    Ok(if triples.iter().all(|&(slow, typical, fast)| slow > typical && typical > fast) { 1.0 } else { 0.0 })
}

/// Worst abs(merged - kit) / kit over pairs of delays, in percent.
pub fn corner_card_error(pairs: &[(f64, f64)]) -> Result<f64> {
    if pairs.is_empty() {
        return Err(Error::Spice("no inverter delays to compare".into()));
    }
    let mut worst: f64 = 0.0;
    for &(merged, kit) in pairs {
        if !(merged.is_finite() && kit.is_finite() && merged > 0.0 && kit > 0.0) {
            return Err(Error::Spice(format!("inverter delays {merged:e} and {kit:e} s are not both positive")));
        }
        worst = worst.max(100.0 * (merged - kit).abs() / kit);
    }
    Ok(worst)
}

/// The smallest 10-90 % transition that a ladder of `segments` supports at `length`:
/// 10 x l x sqrt(L_dc C') / N, with L_dc in H/m and C' in F/m.
pub fn least_transition(length: f64, inductance: f64, capacitance: f64, segments: usize) -> f64 {
    10.0 * length * (inductance * capacitance).sqrt() / segments as f64
}

/// A measured t_r below what the written ladder supports is an error.
pub fn check_transition(measured: f64, least: f64, what: &str) -> Result<()> {
    if measured >= least {
        Ok(())
    } else {
        Err(Error::Spice(format!(
            "{what}: t_r {:.2} ps at the spine's input is below the {:.2} ps that the ladder's segments support; the ladder needs more segments",
            measured * 1e12,
            least * 1e12
        )))
    }
}

/// Bakoglu's criterion on one line: inductance matters when t_r < 2.5 t_f and R l < 2 Z0.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bakoglu {
    /// s, l sqrt(L C)
    pub flight: f64,
    /// Ohm, sqrt(L / C)
    pub impedance: f64,
    /// Ohm, R l
    pub resistance: f64,
    /// s, measured at the spine's input
    pub transition: f64,
}

impl Bakoglu {
    /// `inductance` H/m, `capacitance` F/m, `resistance` Ohm/m.
    pub fn new(length: f64, inductance: f64, capacitance: f64, resistance: f64, transition: f64) -> Bakoglu {
        Bakoglu {
            flight: length * (inductance * capacitance).sqrt(),
            impedance: (inductance / capacitance).sqrt(),
            resistance: resistance * length,
            transition,
        }
    }

    pub fn fast_edge(&self) -> bool {
        self.transition < 2.5 * self.flight
    }

    pub fn low_loss(&self) -> bool {
        self.resistance < 2.0 * self.impedance
    }

    pub fn inductive(&self) -> bool {
        self.fast_edge() && self.low_loss()
    }

    pub fn verdict(&self) -> String {
        let edge = if self.fast_edge() { "t_r < 2.5 t_f" } else { "t_r >= 2.5 t_f" };
        let loss = if self.low_loss() { "R l < 2 Z0" } else { "R l >= 2 Z0" };
        let kind = if self.inductive() { "inductive" } else { "RC" };
        format!("{kind} ({edge}, {loss})")
    }
}

/// Return resistance as a share of the loop's DC resistance.
pub fn return_share(loop_resistance: f64, signal_resistance: f64) -> Result<f64> {
    if !(loop_resistance.is_finite()
        && signal_resistance.is_finite()
        && signal_resistance > 0.0
        && loop_resistance >= signal_resistance)
    {
        return Err(Error::Spice(format!(
            "loop R {loop_resistance:e} Ohm/m is not at least the signal's {signal_resistance:e} Ohm/m"
        )));
    }
    Ok((loop_resistance - signal_resistance) / loop_resistance)
}

#[cfg(test)]
mod tests {
    use crate::paths::findings::*;

    #[test]
    fn corner_order_on_unequal_delays_in_both_orders() {
        assert_eq!(corner_order(&[(30.0, 20.0, 10.0), (31.0, 21.0, 11.0)]).unwrap(), 1.0);
        // SS faster than TT
        assert_eq!(corner_order(&[(19.0, 20.0, 10.0)]).unwrap(), 0.0);
        assert_eq!(corner_order(&[(30.0, 20.0, 10.0), (19.0, 20.0, 10.0)]).unwrap(), 0.0);
        assert_eq!(corner_order(&[(19.0, 20.0, 10.0), (30.0, 20.0, 10.0)]).unwrap(), 0.0);
        // FF slower than TT, and a tie
        assert_eq!(corner_order(&[(30.0, 20.0, 21.0)]).unwrap(), 0.0);
        assert_eq!(corner_order(&[(30.0, 20.0, 20.0)]).unwrap(), 0.0);
        assert!(corner_order(&[]).is_err());
        assert!(corner_order(&[(30.0, f64::NAN, 10.0)]).is_err());
        assert!(corner_order(&[(30.0, 20.0, -1.0)]).is_err());
    }

    #[test]
    fn corner_card_error_is_the_worst_pair() {
        let small = (10.1, 10.0);
        let large = (9.7, 10.0);
        assert!((corner_card_error(&[small, large]).unwrap() - 3.0).abs() < 1e-9);
        assert!((corner_card_error(&[large, small]).unwrap() - 3.0).abs() < 1e-9);
        assert!(corner_card_error(&[]).is_err());
        assert!(corner_card_error(&[(10.0, 0.0)]).is_err());
        assert!(corner_card_error(&[(f64::NAN, 10.0)]).is_err());
    }

    #[test]
    fn transition_check_just_under_and_over() {
        // 2 mm, 16 segments, default case's L_dc and C'
        let least = least_transition(2e-3, 4.913936e-7, 6.966198e-10, 16);
        assert!((least - 23.13e-12).abs() < 0.01e-12, "{least:e}");
        assert!(check_transition(least * 1.001, least, "p").is_ok());
        assert!(check_transition(least * 0.999, least, "p").is_err());
        assert!(check_transition(f64::NAN, least, "p").is_err());
    }

    #[test]
    fn bakoglu_by_hand() {
        // 1 mm, L 0.5 uH/m, C 0.2 nF/m: t_f = 1e-3 x 1e-8 = 10 ps, Z0 = 50 Ohm
        let line = Bakoglu::new(1e-3, 0.5e-6, 0.2e-9, 50e3, 20e-12);
        assert!((line.flight - 10e-12).abs() < 1e-24);
        assert!((line.impedance - 50.0).abs() < 1e-9);
        assert!((line.resistance - 50.0).abs() < 1e-9);
        assert!(line.inductive());
        assert_eq!(line.verdict(), "inductive (t_r < 2.5 t_f, R l < 2 Z0)");

        // just past each bound
        assert!(!Bakoglu::new(1e-3, 0.5e-6, 0.2e-9, 50e3, 25.01e-12).inductive());
        assert!(Bakoglu::new(1e-3, 0.5e-6, 0.2e-9, 50e3, 24.99e-12).inductive());
        assert!(!Bakoglu::new(1e-3, 0.5e-6, 0.2e-9, 100.01e3, 20e-12).inductive());
        assert_eq!(Bakoglu::new(1e-3, 0.5e-6, 0.2e-9, 200e3, 20e-12).verdict(), "RC (t_r < 2.5 t_f, R l >= 2 Z0)");
    }

    #[test]
    fn bakoglu_of_one_path_by_hand() {
        // DFFHQNx2 path of the default case at TT and 250 um, t_r 106.71 ps at the spine's input
        // in the RC run of abric paths. By hand: t_f = 250 um x sqrt(4.913936e-7 x 6.966198e-10)
        // = 4.6254 ps, so 2.5 t_f = 11.56 ps; R l = 3.748854e5 x 250e-6 = 93.72 Ohm against
        // 2 Z0 = 2 sqrt(4.913936e-7 / 6.966198e-10) = 53.12 Ohm. Neither holds, so the path is RC.
        let line = Bakoglu::new(250e-6, 4.913936e-7, 6.966198e-10, 3.748854e5, 106.71e-12);
        assert!((line.flight - 4.6254e-12).abs() < 0.0005e-12, "{:e}", line.flight);
        assert!((line.resistance - 93.72).abs() < 0.005);
        assert!((2.0 * line.impedance - 53.12).abs() < 0.005, "{}", line.impedance);
        assert!(!line.fast_edge() && !line.low_loss());
        assert_eq!(line.verdict(), "RC (t_r >= 2.5 t_f, R l >= 2 Z0)");
    }

    #[test]
    fn return_share_by_hand() {
        assert!((return_share(4.0, 3.0).unwrap() - 0.25).abs() < 1e-12);
        assert!(return_share(2.0, 3.0).is_err());
        assert!(return_share(f64::NAN, 3.0).is_err());
    }
}

// -----------------------------------------------------------------------------
// moments.rs : Elmore and D2M delays of the RC ladder
// -----------------------------------------------------------------------------

use super::ladder::RcLadder;
use crate::error::{Error, Result};

/// First two moments of the far end's step response, both taken positive.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Moments {
    /// s, Elmore delay, -m1
    pub elmore: f64,
    /// s^2, m2
    pub second: f64,
}

impl Moments {
    /// s, ln 2 x m1^2 / sqrt(m2)
    pub fn d2m(&self) -> f64 {
        std::f64::consts::LN_2 * self.elmore * self.elmore / self.second.sqrt()
    }
}

/// Moments at the far end of `ladder` driven through `driver` (Ohm) from an ideal source,
/// with `load` (F) at the far end. A driver of 0 Ohm gives the wire's own moments from its near end.
pub fn far_end(ladder: &RcLadder, driver: f64, load: f64) -> Result<Moments> {
    let finite = |value: f64| value.is_finite() && value >= 0.0;
    if !finite(driver) || !finite(load) {
        return Err(Error::Ladder(format!("driver {driver:e} Ohm and load {load:e} F must be finite and not negative")));
    }
    if ladder.count() == 0 || ladder.capacitors.len() != ladder.count() + 1 {
        return Err(Error::Ladder(format!(
            "a ladder of {} resistors and {} capacitors has no far end",
            ladder.count(),
            ladder.capacitors.len()
        )));
    }
    if let Some(bad) = ladder.resistors.iter().find(|r| !(r.is_finite() && **r > 0.0)) {
        return Err(Error::Ladder(format!("series resistor of {bad:e} Ohm, a positive number is needed")));
    }
    if let Some(bad) = ladder.capacitors.iter().find(|c| !finite(**c)) {
        return Err(Error::Ladder(format!("capacitor of {bad:e} F, a number not negative is needed")));
    }

    // node capacitance with the load at the far end
    let mut capacitors = ladder.capacitors.clone();
    *capacitors.last_mut().unwrap() += load;
    if !(capacitors.iter().sum::<f64>() > 0.0) {
        return Err(Error::Ladder("the ladder and load hold no capacitance".into()));
    }

    // resistance from the source to each node
    let mut path = Vec::with_capacity(capacitors.len());
    path.push(driver);
    for resistor in &ladder.resistors {
        path.push(path.last().unwrap() + resistor);
    }

    // Elmore delay of each node from the capacitance downstream of each resistor
    let mut downstream = capacitors.clone();
    for k in (0..downstream.len() - 1).rev() {
        downstream[k] += downstream[k + 1];
    }
    let mut delay = Vec::with_capacity(capacitors.len());
    delay.push(driver * downstream[0]);
    for (k, resistor) in ladder.resistors.iter().enumerate() {
        delay.push(delay[k] + resistor * downstream[k + 1]);
    }

    // m2 of the far end; on a chain every node lies on the far end's path
    let second = (0..capacitors.len()).map(|k| path[k] * capacitors[k] * delay[k]).sum::<f64>();
    let elmore = *delay.last().unwrap();
    if !(elmore > 0.0 && second > 0.0) {
        return Err(Error::Ladder(format!("moments m1 {elmore:e} s and m2 {second:e} s^2 are not positive")));
    }
    Ok(Moments { elmore, second })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn two_segments() -> RcLadder {
        // 200 Ohm and 40 fF in two pi segments
        RcLadder::new(200.0 / 1e-3, 40e-15 / 1e-3, 2, 1e-3).unwrap()
    }

    #[test]
    fn two_segments_with_driver_and_load_by_hand() {
        // nodes 10, 20 and 10 + 5 fF; paths 25, 125 and 225 Ohm
        // T0 = 25 x 45 fF = 1.125 ps, T1 = T0 + 100 x 35 fF = 4.625 ps, T2 = T1 + 100 x 15 fF = 6.125 ps
        // m2 = 25 x 10 x 1.125 + 125 x 20 x 4.625 + 225 x 15 x 6.125 = 32.515625 (Ohm fF ps, so e-24 s^2)
        // D2M = ln 2 x 6.125^2 / sqrt(32.515625) = 4.560281 ps
        let moments = far_end(&two_segments(), 25.0, 5e-15).unwrap();
        assert!((moments.elmore / 6.125e-12 - 1.0).abs() < 1e-12, "{}", moments.elmore);
        assert!((moments.second / 32.515625e-24 - 1.0).abs() < 1e-12, "{}", moments.second);
        assert!((moments.d2m() / 4.5602808920e-12 - 1.0).abs() < 1e-9, "{}", moments.d2m());
    }

    #[test]
    fn one_lumped_pole_gives_ln2_tau() {
        // a tiny wire: RC of the driver and load alone, D2M = ln 2 x tau
        let ladder = RcLadder::new(1e-9, 1e-18, 4, 1e-3).unwrap();
        let moments = far_end(&ladder, 1000.0, 1e-12).unwrap();
        assert!((moments.elmore / 1e-9 - 1.0).abs() < 1e-6, "{}", moments.elmore);
        assert!((moments.d2m() / (std::f64::consts::LN_2 * 1e-9) - 1.0).abs() < 1e-6, "{}", moments.d2m());
    }

    #[test]
    fn distributed_line_tends_to_rc_over_two() {
        // a 16-segment ladder with no driver or load: Elmore = R C / 2 exactly for pi segments
        let ladder = RcLadder::new(1.8e5, 7e-10, 16, 1e-3).unwrap();
        let moments = far_end(&ladder, 0.0, 0.0).unwrap();
        let rc = 180.0 * 700e-15;
        assert!((moments.elmore / (rc / 2.0) - 1.0).abs() < 1e-12, "{}", moments.elmore);
        // m2 of a distributed line is 5 (RC)^2 / 24; 16 pi segments land within 0.1 %
        assert!((moments.second / (5.0 * rc * rc / 24.0) - 1.0).abs() < 1e-3, "{}", moments.second);
    }

    #[test]
    fn driver_and_load_each_add_their_own_share() {
        let ladder = two_segments();
        let bare = far_end(&ladder, 0.0, 0.0).unwrap().elmore;
        // driver: 25 Ohm x 40 fF; load: 200 Ohm x 5 fF; both: also 25 Ohm x 5 fF
        assert!((far_end(&ladder, 25.0, 0.0).unwrap().elmore - bare - 1e-12).abs() < 1e-24);
        assert!((far_end(&ladder, 0.0, 5e-15).unwrap().elmore - bare - 1e-12).abs() < 1e-24);
        assert!((far_end(&ladder, 25.0, 5e-15).unwrap().elmore - bare - 2.125e-12).abs() < 1e-24);
    }

    #[test]
    fn bad_values_fail() {
        let ladder = two_segments();
        for (driver, load) in [(-1.0, 5e-15), (25.0, -1e-15), (f64::NAN, 0.0), (25.0, f64::INFINITY)] {
            assert!(far_end(&ladder, driver, load).is_err(), "{driver} {load}");
        }
        let mut broken = ladder.clone();
        broken.resistors[1] = 0.0;
        assert!(far_end(&broken, 25.0, 5e-15).is_err());
        let mut broken = ladder.clone();
        broken.capacitors.pop();
        assert!(far_end(&broken, 25.0, 5e-15).is_err());
        let mut broken = ladder.clone();
        broken.capacitors[0] = -1e-15;
        assert!(far_end(&broken, 25.0, 5e-15).is_err());
        let empty = RcLadder { length: 1e-3, resistors: vec![100.0], capacitors: vec![0.0, 0.0] };
        assert!(far_end(&empty, 25.0, 0.0).is_err());
        assert!(RcLadder::new(1.8e5, 7e-10, 4, 0.0).is_err());
        assert!(RcLadder::new(1.8e5, 7e-10, 0, 1e-3).is_err());
    }
}

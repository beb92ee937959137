// -----------------------------------------------------------------------------
// window.rs : clock period and expected arrival per point
// -----------------------------------------------------------------------------

use super::deck::{HALF_MIN, Window};
use crate::error::{Error, Result};
use crate::tech::liberty::Table;

/// A straight line in load: value = at_zero + slope x load (s, s/F).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub at_zero: f64,
    pub slope: f64,
}

impl Line {
    /// The line through the last two load points of a table's first row (least input transition).
    pub fn through_last_loads(table: &Table) -> Result<Line> {
        let loads = &table.index_2;
        let row = table.values.first().ok_or_else(|| Error::Tech("a timing table has no rows".into()))?;
        let count = loads.len();
        if count < 2 || row.len() != count {
            return Err(Error::Tech(format!("a timing table row of {} values has {} load points", row.len(), count)));
        }
        let (first_load, last_load) = (loads[count - 2], loads[count - 1]);
        let (first, last) = (row[count - 2], row[count - 1]);
        let slope = (last - first) / (last_load - first_load);
        if !(slope.is_finite() && slope > 0.0) {
            return Err(Error::Tech(format!(
                "a timing table does not grow with load between its last two points ({first} s to {last} s)"
            )));
        }
        Ok(Line { at_zero: first - slope * first_load, slope })
    }

    pub fn at(&self, load: f64) -> f64 {
        self.at_zero + self.slope * load
    }
}

/// What sets the window of one corner, length and wire.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drive {
    /// driver delay and output transition against load, rise and fall
    pub delay: [Line; 2],
    pub transition: [Line; 2],
    /// Ohm/m of the wire model, F/m
    pub resistance: f64,
    pub capacitance: f64,
    /// F, the largest sink pin
    pub pin: f64,
}

/// The greater of two lines at `load`.
pub fn slower(lines: &[Line; 2], load: f64) -> f64 {
    lines[0].at(load).max(lines[1].at(load))
}

/// Half period: the sink edge 1.5 times over and 150 ps for the sink's own edge, at least HALF_MIN.
/// Arrival: the driver's delay at the spine's load and ln 2 of the wire's Elmore constant, slower edge.
pub fn window(drive: &Drive, length: f64) -> Result<Window> {
    if !(length.is_finite() && length > 0.0) {
        return Err(Error::Spice(format!("length {length} m is not positive")));
    }
    let wire_capacitance = drive.capacitance * length;
    let load = wire_capacitance + drive.pin;
    let wire = drive.resistance * length * (wire_capacitance / 2.0 + drive.pin);
    let slew = slower(&drive.transition, load) + 2.2 * wire;
    let arrival = slower(&drive.delay, load) + std::f64::consts::LN_2 * wire;
    let half = (1.5 * slew + 150e-12).max(HALF_MIN);
    if !(half.is_finite() && arrival.is_finite() && arrival > 0.0) {
        return Err(Error::Spice(format!("no window for {:.1} um: half period {half} s, arrival {arrival} s", length * 1e6)));
    }
    Ok(Window { half, arrival })
}

/// The measured sink slew must fit the half period as the sizing rule has it, and the
/// measured arrival lie within a quarter of a half period of the expected one, so
/// that the data edges stay clear of the clock edges.
pub fn check(window: &Window, sink_slew: f64, spine_transition: f64, arrival: f64, what: &str) -> Result<()> {
    if !(sink_slew.is_finite() && spine_transition.is_finite() && arrival.is_finite()) {
        return Err(Error::Spice(format!("{what}: a clock edge or the arrival was not measured")));
    }
    let slowest = sink_slew.max(spine_transition);
    if !(1.5 * slowest <= window.half) {
        return Err(Error::Spice(format!(
            "{what}: the {:.1} ps edge does not fit the {:.1} ps half period",
            slowest * 1e12,
            window.half * 1e12
        )));
    }
    if !((arrival - window.arrival).abs() <= window.half / 4.0) {
        return Err(Error::Spice(format!(
            "{what}: arrival {:.1} ps is more than a quarter of the {:.1} ps half period from the expected {:.1} ps, so the data edges may meet the clock",
            arrival * 1e12,
            window.half * 1e12,
            window.arrival * 1e12
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use crate::paths::window::*;

    fn table() -> Table {
        // every entry differs
        let ps = |values: [f64; 3]| values.map(|value| value * 1e-12).to_vec();
        Table {
            index_1: ps([5.0, 20.0, 80.0]),
            index_2: [1.0, 4.0, 16.0].map(|value| value * 1e-15).to_vec(),
            values: vec![ps([10.0, 19.0, 55.0]), ps([12.0, 22.0, 60.0]), ps([20.0, 31.0, 70.0])],
        }
    }

    #[test]
    fn line_in_and_past_the_last_interval() {
        let line = Line::through_last_loads(&table()).unwrap();
        // 19 ps at 4 fF, 55 ps at 16 fF: 3 ps/fF
        assert!((line.slope - 3e-12 / 1e-15).abs() < 1e-6);
        assert!((line.at(10e-15) - 37e-12).abs() < 1e-22);
        assert!((line.at(20e-15) - 67e-12).abs() < 1e-22);
    }

    #[test]
    fn falling_or_short_table_fails() {
        let mut falling = table();
        falling.values[0][2] = 15e-12;
        assert!(Line::through_last_loads(&falling).is_err());
        let mut short = table();
        short.index_2.truncate(1);
        short.values[0].truncate(1);
        assert!(Line::through_last_loads(&short).is_err());
        let mut ragged = table();
        ragged.values[0].pop();
        assert!(Line::through_last_loads(&ragged).is_err());
    }

    #[test]
    fn window_by_hand() {
        // 100 Ohm driver line, 1 mm of 200 Ohm/mm and 0.2 fF/um, 1 fF pin
        let fast = Line { at_zero: 1e-12, slope: 10.0 };
        let drive = Drive {
            delay: [Line { at_zero: 10e-12, slope: 69.3 }, fast],
            transition: [fast, Line { at_zero: 5e-12, slope: 440.0 }],
            resistance: 2e5,
            capacitance: 2e-10,
            pin: 1e-15,
        };
        let window = window(&drive, 1e-3).unwrap();
        // load 201 fF; wire 200 Ohm x 101 fF = 20.2 ps
        let slew = 5e-12 + 440.0 * 201e-15 + 2.2 * 20.2e-12;
        let arrival = 10e-12 + 69.3 * 201e-15 + std::f64::consts::LN_2 * 20.2e-12;
        assert!((window.half - (1.5 * slew + 150e-12)).abs() < 1e-18);
        assert!((window.arrival - arrival).abs() < 1e-18);
        assert!(super::window(&drive, 0.0).is_err());

        // short wire: the least half period
        let short = super::window(&drive, 1e-9).unwrap();
        assert_eq!(short.half, HALF_MIN);
    }

    #[test]
    fn slower_line_in_both_orders() {
        let early = Line { at_zero: 10e-12, slope: 1.0 };
        let late = Line { at_zero: 12e-12, slope: 1.0 };
        assert_eq!(slower(&[early, late], 1e-15), late.at(1e-15));
        assert_eq!(slower(&[late, early], 1e-15), late.at(1e-15));
    }

    #[test]
    fn check_just_inside_and_past() {
        let window = Window { half: 600e-12, arrival: 200e-12 };
        assert!(check(&window, 399e-12, 100e-12, 200e-12, "p").is_ok());
        assert!(check(&window, 401e-12, 100e-12, 200e-12, "p").is_err());
        assert!(check(&window, 100e-12, 401e-12, 200e-12, "p").is_err());
        assert!(check(&window, 100e-12, 100e-12, 349e-12, "p").is_ok());
        assert!(check(&window, 100e-12, 100e-12, 351e-12, "p").is_err());
        assert!(check(&window, 100e-12, 100e-12, 49e-12, "p").is_err());
        assert!(check(&window, f64::NAN, 100e-12, 200e-12, "p").is_err());
        assert!(check(&window, 100e-12, f64::NAN, 200e-12, "p").is_err());
        assert!(check(&window, 100e-12, 100e-12, f64::NAN, "p").is_err());
    }
}

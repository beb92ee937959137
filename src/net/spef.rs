// -----------------------------------------------------------------------------
// spef.rs : SPEF of the RC ladders on a design's nets
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::ladder::RcLadder;
use super::netlist::Design;
use crate::error::{Error, Result};
use crate::tech::liberty::Units;

/// Relative agreement of a ladder's totals with R' x l and C' x l.
pub const TOTAL_TOLERANCE: f64 = 1e-9;

/// Significant digits of a written value.
const DIGITS: i32 = 10;

/// One net of the design and the RC ladder on it, with the signal conductor's R' (Ohm/m)
/// and C' (F/m) that its totals must give.
pub struct Net<'a> {
    pub name: &'a str,
    pub ladder: &'a RcLadder,
    pub resistance: f64,
    pub capacitance: f64,
}

/// Multiplier and unit word of a SPEF unit line, for one library unit in SI.
fn unit_line(value: f64, words: &[(&str, f64)]) -> Option<String> {
    for (word, scale) in words {
        for multiplier in [1.0, 10.0, 100.0] {
            if ((multiplier * scale) / value - 1.0).abs() < 1e-9 {
                return Some(format!("{multiplier} {word}"));
            }
        }
    }
    None
}

/// A value with DIGITS significant digits and no exponent.
pub fn decimal(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let places = (DIGITS - 1 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.places$}");
    if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text }
}

/// The ladder's totals against R' x l and C' x l.
fn check_totals(net: &Net) -> Result<()> {
    let ladder = net.ladder;
    for (what, total, per_length) in [
        ("R", ladder.total_resistance(), net.resistance),
        ("C", ladder.total_capacitance(), net.capacitance),
    ] {
        let expected = per_length * ladder.length;
        if !(expected.is_finite() && expected > 0.0) {
            return Err(Error::Spef(format!("net {}: {what}' x l is {expected:e}, a positive number is needed", net.name)));
        }
        if !((total - expected).abs() <= TOTAL_TOLERANCE * expected) {
            return Err(Error::Spef(format!(
                "net {}: the ladder's total {what} is {total:.9e}, but {what}' x l = {expected:.9e} at {:.3} um; \
                 the RC ladder must hold the signal conductor's own R and its C to ground",
                net.name,
                ladder.length * 1e6
            )));
        }
    }
    Ok(())
}

/// SPEF (IEEE 1481) of `nets` on `design`, in the units of `units`.
///
/// Node 0 of each ladder is the net's driving pin and its last node the load pin.
pub fn write(design: &Design, nets: &[Net], units: &Units, generator: &str, date: &str) -> Result<String> {
    design.check()?;
    if nets.is_empty() {
        return Err(Error::Spef(format!("design {}: no net to write", design.name)));
    }
    for net in nets {
        check_totals(net)?;
        if net.ladder.capacitors.len() != net.ladder.count() + 1 {
            return Err(Error::Spef(format!("net {}: the ladder's capacitors do not sit on its nodes", net.name)));
        }
    }

    // unit lines
    let time = unit_line(units.time, &[("PS", 1e-12), ("NS", 1e-9)]);
    let capacitance = unit_line(units.capacitance, &[("FF", 1e-15), ("PF", 1e-12)]);
    let resistance = unit_line(units.resistance, &[("OHM", 1.0), ("KOHM", 1e3)]);
    let (Some(time), Some(capacitance), Some(resistance)) = (time, capacitance, resistance) else {
        return Err(Error::Spef(format!(
            "the library's units ({:e} s, {:e} F, {:e} Ohm) have no SPEF unit line",
            units.time, units.capacitance, units.resistance
        )));
    };

    // name map: nets, then instances
    let mut names: Vec<&str> = nets.iter().map(|net| net.name).collect();
    names.extend(design.instances.iter().map(|instance| instance.name.as_str()));
    let index = |name: &str| names.iter().position(|known| *known == name).map(|k| k + 1);

    let mut out = String::new();
    let _ = writeln!(out, "*SPEF \"IEEE 1481-1998\"");
    let _ = writeln!(out, "*DESIGN \"{}\"", design.name);
    let _ = writeln!(out, "*DATE \"{date}\"");
    let _ = writeln!(out, "*VENDOR \"Abric\"");
    let _ = writeln!(out, "*PROGRAM \"{generator}\"");
    let _ = writeln!(out, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(out, "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"");
    let _ = writeln!(out, "*DIVIDER /");
    let _ = writeln!(out, "*DELIMITER :");
    let _ = writeln!(out, "*BUS_DELIMITER [ ]");
    let _ = writeln!(out, "*T_UNIT {time}");
    let _ = writeln!(out, "*C_UNIT {capacitance}");
    let _ = writeln!(out, "*R_UNIT {resistance}");
    let _ = writeln!(out, "*L_UNIT 1 HENRY\n");

    let _ = writeln!(out, "*NAME_MAP");
    for (k, name) in names.iter().enumerate() {
        let _ = writeln!(out, "*{} {name}", k + 1);
    }
    let _ = writeln!(out, "\n*PORTS");
    for port in &design.ports {
        let _ = writeln!(out, "{} {}", port.name, port.direction.letter());
    }

    for net in nets {
        let (driver, load) = design.ends(net.name)?;
        let net_index = index(net.name).unwrap();
        let pin = |reference: &super::netlist::PinRef| {
            format!("*{}:{}", index(&reference.instance.name).unwrap(), reference.connection.pin)
        };
        let count = net.ladder.count();
        let node = |k: usize| match k {
            0 => pin(&driver),
            k if k == count => pin(&load),
            k => format!("*{net_index}:{k}"),
        };
        let farads = |value: f64| decimal(value / units.capacitance);
        let ohms = |value: f64| decimal(value / units.resistance);

        let _ = writeln!(out, "\n*D_NET *{net_index} {}", farads(net.ladder.total_capacitance()));
        let _ = writeln!(out, "*CONN");
        for end in [&driver, &load] {
            let _ = writeln!(out, "*I {} {} *D {}", pin(end), end.connection.direction.letter(), end.instance.cell);
        }
        let _ = writeln!(out, "*CAP");
        for (k, capacitor) in net.ladder.capacitors.iter().enumerate() {
            let _ = writeln!(out, "{} {} {}", k + 1, node(k), farads(*capacitor));
        }
        let _ = writeln!(out, "*RES");
        for (k, resistor) in net.ladder.resistors.iter().enumerate() {
            let _ = writeln!(out, "{} {} {} {}", k + 1, node(k), node(k + 1), ohms(*resistor));
        }
        let _ = writeln!(out, "*END");
    }
    Ok(out)
}

/// UTC date and time of now, for the *DATE line.
pub fn now() -> String {
    let seconds = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map_or(0, |elapsed| elapsed.as_secs());
    date(seconds)
}

/// UTC date and time of a count of seconds since 1970.
pub fn date(seconds: u64) -> String {
    let days = (seconds / 86_400) as i64;
    let time = seconds % 86_400;

    // civil date from a day count, with the year starting in March
    let shifted = days + 719_468;
    let era = shifted.div_euclid(146_097);
    let day_of_era = shifted.rem_euclid(146_097);
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_index = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_index + 2) / 5 + 1;
    let month = if month_index < 10 { month_index + 3 } else { month_index - 9 };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02} {:02}:{:02}:{:02} UTC", time / 3600, time / 60 % 60, time % 60)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::netlist::{SPINE_NET, clock_path};

    const KIT: Units = Units { time: 1e-12, capacitance: 1e-15, resistance: 1e3, voltage: 1.0 };

    fn ladder() -> RcLadder {
        RcLadder::new(1.815235e5, 6.966198e-10, 4, 250e-6).unwrap()
    }

    fn spef(ladder: &RcLadder, resistance: f64, capacitance: f64) -> Result<String> {
        let net = Net { name: SPINE_NET, ladder, resistance, capacitance };
        write(&clock_path(), &[net], &KIT, "abric test", "2026-12-20 00:00:00 UTC")
    }

    #[test]
    fn totals_by_hand() {
        // 250 um of 0.1815235 Ohm/um and 0.6966198 fF/um: 45.380875 Ohm and 174.15495 fF
        let text = spef(&ladder(), 1.815235e5, 6.966198e-10).unwrap();
        assert!(text.contains("\n*D_NET *1 174.15495\n"), "{text}");
        let resistors: f64 = text
            .lines()
            .skip_while(|line| *line != "*RES")
            .skip(1)
            .take_while(|line| *line != "*END")
            .map(|line| line.split_whitespace().nth(3).unwrap().parse::<f64>().unwrap())
            .sum();
        assert!((resistors / 0.045380875 - 1.0).abs() < 1e-9, "{resistors} kOhm");
        assert!(text.contains("*R_UNIT 1 KOHM\n") && text.contains("*C_UNIT 1 FF\n") && text.contains("*T_UNIT 1 PS\n"));
        assert!(text.contains("*I *2:Y O *D BUFx24_ASAP7_75t_R\n*I *3:CLK I *D DFFHQNx2_ASAP7_75t_R\n"), "{text}");
        assert!(text.contains("\n1 *2:Y *1:1 0.01134521875\n"), "{text}");
        assert!(text.contains("\n4 *1:3 *3:CLK 0.01134521875\n"), "{text}");
    }

    #[test]
    fn ladder_off_its_totals_is_refused() {
        // the loop R of design review DR-2 in place of the signal's own
        let loop_ladder = RcLadder::new(3.748854e5, 6.966198e-10, 4, 250e-6).unwrap();
        let error = spef(&loop_ladder, 1.815235e5, 6.966198e-10).unwrap_err().to_string();
        assert!(error.contains("total R"), "{error}");

        // just past the tolerance in each direction, for R and for C
        for scale in [1.0 + 2e-9, 1.0 - 2e-9] {
            assert!(spef(&ladder(), 1.815235e5 * scale, 6.966198e-10).is_err(), "R x {scale}");
            assert!(spef(&ladder(), 1.815235e5, 6.966198e-10 * scale).is_err(), "C x {scale}");
        }
        for scale in [1.0 + 5e-10, 1.0 - 5e-10] {
            assert!(spef(&ladder(), 1.815235e5 * scale, 6.966198e-10 * scale).is_ok(), "x {scale}");
        }
        let mut short = ladder();
        short.capacitors.pop();
        assert!(spef(&short, 1.815235e5, 6.966198e-10 * 0.75).is_err());
        assert!(spef(&ladder(), 0.0, 6.966198e-10).is_err());
    }

    #[test]
    fn units_of_other_libraries() {
        let net = Net { name: SPINE_NET, ladder: &ladder(), resistance: 1.815235e5, capacitance: 6.966198e-10 };
        let units = Units { time: 1e-9, capacitance: 1e-12, resistance: 1.0, voltage: 1.0 };
        let text = write(&clock_path(), &[net], &units, "abric test", "now").unwrap();
        assert!(text.contains("*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n"), "{text}");
        assert!(text.contains("\n*D_NET *1 0.17415495\n"), "{text}");
        assert!(text.contains("\n1 *2:Y *1:1 11.34521875\n"), "{text}");

        let net = Net { name: SPINE_NET, ladder: &ladder(), resistance: 1.815235e5, capacitance: 6.966198e-10 };
        let odd = Units { time: 3e-12, ..units };
        assert!(write(&clock_path(), &[net], &odd, "abric test", "now").is_err());
    }

    #[test]
    fn net_not_in_the_design_fails() {
        let net = Net { name: "trunk", ladder: &ladder(), resistance: 1.815235e5, capacitance: 6.966198e-10 };
        assert!(write(&clock_path(), &[net], &KIT, "abric test", "now").is_err());
        assert!(write(&clock_path(), &[], &KIT, "abric test", "now").is_err());
    }

    #[test]
    fn decimals_keep_ten_digits_without_exponent() {
        assert_eq!(decimal(174.15495), "174.15495");
        assert_eq!(decimal(0.01134521875), "0.01134521875");
        assert_eq!(decimal(1234567.891234), "1234567.891");
        assert_eq!(decimal(2.0), "2");
        assert_eq!(decimal(0.0), "0");
    }

    #[test]
    fn dates_by_hand() {
        assert_eq!(date(0), "1970-01-01 00:00:00 UTC");
        // 2026-12-20 02:55:31 UTC is day 20,807 after 1970-01-01, plus 10,531 s
        assert_eq!(date(20_807 * 86_400 + 10_531), "2026-12-20 02:55:31 UTC");
        // 2024-02-29, a leap day, is day 19,782
        assert_eq!(date(19_782 * 86_400), "2024-02-29 00:00:00 UTC");
    }
}

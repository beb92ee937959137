// -----------------------------------------------------------------------------
// read_spef.rs : OpenSTA reading one SPEF, and its wire delays
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use nom::Parser;
use nom::bytes::complete::tag;
use nom::character::complete::{char, one_of, space0, space1};
use nom::combinator::{all_consuming, opt};
use nom::sequence::preceded;
use nom::number::complete::double;

use super::{braced, run, unit_line};
use crate::error::{Error, Result};
use crate::net::netlist::Design;
use crate::spice::fill;
use crate::tech::liberty::Units;

pub const TEMPLATE: &str = include_str!("../../sta/read_spef.tcl");

/// Delay calculators run on every SPEF; the first is the one that times paths.
pub const CALCULATORS: [&str; 2] = ["arnoldi", "dmp_ceff_elmore"];

/// Relative agreement of OpenSTA's wire capacitance with the SPEF's, at six decimals of a unit.
pub const CAPACITANCE_TOLERANCE: f64 = 1e-6;

/// Wire delay of one net under one calculator, the later of OpenSTA's min:max.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WireDelay {
    /// s
    pub rise: f64,
    /// s
    pub fall: f64,
}

/// What OpenSTA made of one SPEF.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    /// F
    pub wire_capacitance: f64,
    /// in the order of CALCULATORS
    pub delays: Vec<WireDelay>,
}

impl Reading {
    pub fn delay(&self, calculator: &str) -> Option<WireDelay> {
        CALCULATORS.iter().position(|name| *name == calculator).and_then(|k| self.delays.get(k).copied())
    }
}

/// The OpenSTA run of one SPEF.
pub struct Job<'a> {
    pub design: &'a Design,
    pub net: &'a str,
    /// kit Liberty files, the first of which sets OpenSTA's units
    pub libraries: &'a [PathBuf],
    pub units: &'a Units,
    /// beside the script
    pub netlist: &'a str,
    pub spef: &'a str,
    /// s, at the clock port
    pub transition: f64,
    pub clock_port: &'a str,
}

/// The filled script.
pub fn script(job: &Job) -> Result<String> {
    let (driver, load) = job.design.ends(job.net)?;
    if job.libraries.is_empty() {
        return Err(Error::Sta("no Liberty file to read".into()));
    }
    if !(job.transition.is_finite() && job.transition >= 0.0) {
        return Err(Error::Sta(format!("input transition {:e} s is not a time", job.transition)));
    }
    let mut libraries = Vec::new();
    for library in job.libraries {
        libraries.push(braced(&library.display().to_string())?);
    }
    for name in [job.netlist, job.spef] {
        braced(name)?;
    }
    let values = [
        ("GENERATOR", format!("abric {} from sta/read_spef.tcl", env!("CARGO_PKG_VERSION"))),
        ("LIBERTY", libraries.join(" ")),
        ("NETLIST", job.netlist.to_string()),
        ("TOP", job.design.name.clone()),
        ("SPEF", job.spef.to_string()),
        ("TRANSITION", crate::net::spef::decimal(job.transition / job.units.time)),
        ("CLOCK_PORT", job.clock_port.to_string()),
        ("NET", job.net.to_string()),
        ("CALCULATORS", CALCULATORS.join(" ")),
        ("DRIVER_PIN", driver.path()),
        ("LOAD_PIN", load.path()),
    ];
    fill("sta/read_spef.tcl", TEMPLATE, &values)
}

/// Writes `script_name` in `folder`, beside the netlist and SPEF, runs it, and reads the log.
///
/// `total` (F) is the SPEF's capacitance of the net, which OpenSTA must report back.
pub fn check(folder: &Path, script_name: &str, job: &Job, total: f64) -> Result<Reading> {
    let path = folder.join(script_name);
    let text = script(job)?;
    std::fs::write(&path, text).map_err(|cause| Error::io(&path, cause))?;
    let log = run(&path)?;
    let (driver, load) = job.design.ends(job.net)?;
    let reading = parse(&log, job.units, job.net, &driver.path(), &load.path())
        .map_err(|message| Error::Sta(format!("{}: {message}", path.with_extension("log").display())))?;
    if !same_capacitance(reading.wire_capacitance, total, job.units) {
        return Err(Error::Sta(format!(
            "{}: OpenSTA reads {:.6e} F on net {} of {}, where the SPEF holds {total:.6e} F",
            path.display(),
            reading.wire_capacitance,
            job.net,
            job.spef
        )));
    }
    Ok(reading)
}

/// OpenSTA's wire capacitance against the SPEF's total, both in F, at six decimals of the unit.
pub fn same_capacitance(read: f64, total: f64, units: &Units) -> bool {
    (read - total).abs() <= CAPACITANCE_TOLERANCE * total.abs() + 1e-6 * units.capacitance
}

/// Sections of the log, each from its "abric: NAME" line to the next.
fn sections(log: &str) -> Vec<(&str, Vec<&str>)> {
    let mut found: Vec<(&str, Vec<&str>)> = vec![("", Vec::new())];
    for line in log.lines() {
        match line.strip_prefix("abric: ") {
            Some(name) => found.push((name.trim(), Vec::new())),
            None if line.trim().is_empty() => {}
            None => found.last_mut().unwrap().1.push(line),
        }
    }
    found
}

/// "174.154953-174.154968" or "174.154953", as OpenSTA prints a value that may differ by edge.
fn range(text: &str) -> Option<(f64, f64)> {
    let parsed: nom::IResult<&str, _> = all_consuming((double, opt(preceded(char('-'), double)))).parse(text);
    parsed.ok().map(|(_, (low, high))| (low, high.unwrap_or(low)))
}

/// "  ^ -> ^ 65.0200:65.0400" as (from, to, min, max).
fn edge(line: &str) -> Option<(char, char, f64, f64)> {
    let parsed: nom::IResult<&str, _> =
        all_consuming((space0, one_of("^v"), tag(" -> "), one_of("^v"), space1, double, char(':'), double, space0)).parse(line);
    parsed.ok().map(|(_, (_, from, _, to, _, low, _, high, _))| (from, to, low, high))
}

/// Wire capacitance and wire delays from the log of read_spef.tcl.
pub fn parse(log: &str, units: &Units, net: &str, driver: &str, load: &str) -> std::result::Result<Reading, String> {
    let sections = sections(log);
    let section = |name: &str| -> std::result::Result<&Vec<&str>, String> {
        let mut matching = sections.iter().filter(|(found, _)| *found == name);
        match (matching.next(), matching.next()) {
            (Some((_, lines)), None) => Ok(lines),
            (None, _) => Err(format!("the log has no {name} section")),
            _ => Err(format!("the log has the {name} section twice")),
        }
    };
    if let Some(line) = sections[0].1.first() {
        return Err(format!("unparsed line before the report: \"{line}\""));
    }
    if !section("end")?.is_empty() {
        return Err(format!("unparsed line after the report: \"{}\"", section("end")?[0]));
    }
    let known: Vec<String> = ["units", "annotation", "net", "end"]
        .iter()
        .map(|name| name.to_string())
        .chain(CALCULATORS.iter().map(|name| format!("calculator {name}")))
        .collect();
    if let Some((name, _)) = sections[1..].iter().find(|(name, _)| !known.iter().any(|known| known == name)) {
        return Err(format!("unknown section \"abric: {name}\""));
    }

    // units
    let mut seen = 0;
    for line in section("units")? {
        if unit_line(line, units)? {
            seen += 1;
        }
    }
    if seen != 3 {
        return Err("report_units did not give the time, capacitance and resistance units".into());
    }

    // annotation: the net's driver annotated, nothing partly annotated
    let annotation = section("annotation")?;
    let count = |line: &str, what: &str| -> Option<usize> {
        line.strip_prefix("Found ")?.strip_suffix(&format!(" {what} drivers."))?.parse().ok()
    };
    let mut lines = annotation.iter();
    let unannotated = lines.next().and_then(|line| count(line, "unannotated")).ok_or("no count of unannotated drivers")?;
    let names: Vec<&str> = (0..unannotated).filter_map(|_| lines.next().map(|line| line.trim())).collect();
    let partial = lines.next().and_then(|line| count(line, "partially unannotated")).ok_or("no count of partially unannotated drivers")?;
    if let Some(line) = lines.next() {
        return Err(format!("{partial} partially unannotated drivers, first \"{}\"", line.trim()));
    }
    if names.len() != unannotated {
        return Err(format!("{unannotated} unannotated drivers, but {} named", names.len()));
    }
    if partial != 0 {
        return Err(format!("{partial} partially unannotated drivers"));
    }
    if names.contains(&driver) {
        return Err(format!("the driver {driver} of net {net} has no parasitics"));
    }

    // wire capacitance of the net
    let net_lines = section("net")?;
    if net_lines.first().map(|line| line.trim()) != Some(&format!("Net {net}")) {
        return Err(format!("report_net does not start with \"Net {net}\""));
    }
    let mut wire = None;
    for line in &net_lines[1..] {
        let trimmed = line.trim();
        if let Some(value) = trimmed.strip_prefix("Wire capacitance:") {
            let (low, high) = range(value.trim()).ok_or_else(|| format!("unparsed line \"{line}\""))?;
            if !((high - low).abs() <= CAPACITANCE_TOLERANCE * low.abs().max(high.abs())) {
                return Err(format!("the wire capacitance of net {net} differs between edges, \"{line}\""));
            }
            if wire.replace(low.max(high) * units.capacitance).is_some() {
                return Err("report_net gives the wire capacitance twice".into());
            }
            continue;
        }
        let known = ["Pin capacitance:", "Total capacitance:", "Number of drivers:", "Number of loads:", "Number of pins:"];
        let pin = trimmed.starts_with(&format!("{driver} ")) || trimmed.starts_with(&format!("{load} "));
        if !(known.iter().any(|prefix| trimmed.starts_with(prefix)) || pin || trimmed == "Driver pins" || trimmed == "Load pins") {
            return Err(format!("unparsed line \"{line}\""));
        }
    }
    let wire_capacitance = wire.ok_or("report_net gives no wire capacitance")?;

    // wire delay under each calculator
    let mut delays = Vec::new();
    for calculator in CALCULATORS {
        let lines = section(&format!("calculator {calculator}"))?;
        let heading = format!("{driver} -> {load} wire");
        if lines.first().map(|line| line.trim()) != Some(heading.as_str()) {
            return Err(format!("{calculator}: report_edges does not start with \"{heading}\""));
        }
        let mut rise = None;
        let mut fall = None;
        for line in &lines[1..] {
            let (from, to, low, high) = edge(line).ok_or_else(|| format!("{calculator}: unparsed line \"{line}\""))?;
            let slot = match (from, to) {
                ('^', '^') => &mut rise,
                ('v', 'v') => &mut fall,
                _ => return Err(format!("{calculator}: a wire that inverts, \"{line}\"")),
            };
            if !(low > 0.0 && high > 0.0) {
                return Err(format!("{calculator}: wire delay not positive, \"{line}\""));
            }
            if slot.replace(low.max(high) * units.time).is_some() {
                return Err(format!("{calculator}: an edge is given twice"));
            }
        }
        match (rise, fall) {
            (Some(rise), Some(fall)) => delays.push(WireDelay { rise, fall }),
            _ => return Err(format!("{calculator}: report_edges lacks the rising or the falling edge")),
        }
    }
    Ok(Reading { wire_capacitance, delays })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::liberty;

    const KIT: Units = Units { time: 1e-12, capacitance: 1e-15, resistance: 1e3, voltage: 1.0 };

    // the shape of an OpenSTA 3.1.0 log of read_spef.tcl on the 1 mm spine
    const LOG: &str = "abric: units
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
abric: annotation
Found 3 unannotated drivers.
 clock
 d
 sink/QN
Found 0 partially unannotated drivers.
abric: net
Net spine
 Pin capacitance: 0.351663-0.474859
 Wire capacitance: 696.619792-696.619800
 Total capacitance: 696.971463-697.094659
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 driver/Y output (BUFx24_ASAP7_75t_R)

Load pins
 sink/CLK input (DFFHQNx2_ASAP7_75t_R) 0.351663-0.474859

abric: calculator arnoldi
driver/Y -> sink/CLK wire
  ^ -> ^ 65.0200:65.0400
  v -> v 64.6500:64.6700
abric: calculator dmp_ceff_elmore
driver/Y -> sink/CLK wire
  ^ -> ^ 60.6400:60.6600
  v -> v 59.8900:59.9100
abric: end
";

    fn read(log: &str) -> std::result::Result<Reading, String> {
        parse(log, &KIT, "spine", "driver/Y", "sink/CLK")
    }

    #[test]
    fn log_is_read() {
        let reading = read(LOG).unwrap();
        assert!((reading.wire_capacitance / 696.6198e-15 - 1.0).abs() < 1e-12);
        let arnoldi = reading.delay("arnoldi").unwrap();
        assert!((arnoldi.rise / 65.04e-12 - 1.0).abs() < 1e-12 && (arnoldi.fall / 64.67e-12 - 1.0).abs() < 1e-12);
        let dmp = reading.delay("dmp_ceff_elmore").unwrap();
        assert!((dmp.rise / 60.66e-12 - 1.0).abs() < 1e-12 && (dmp.fall / 59.91e-12 - 1.0).abs() < 1e-12);
        assert_eq!(reading.delay("prima"), None);
    }

    #[test]
    fn later_of_min_and_max_in_both_orders() {
        let swapped = LOG.replace("65.0200:65.0400", "65.0400:65.0200");
        assert_eq!(read(&swapped).unwrap().delays[0].rise, read(LOG).unwrap().delays[0].rise);
        let wider = LOG.replace("65.0200:65.0400", "65.0900:65.0400");
        assert!((read(&wider).unwrap().delays[0].rise / 65.09e-12 - 1.0).abs() < 1e-12);
    }

    #[test]
    fn bad_logs_fail() {
        for (what, log) in [
            ("no end", LOG.replace("abric: end\n", "")),
            ("no net section", LOG.replace("abric: net\n", "")),
            ("calculator missing", LOG.replace("abric: calculator dmp_ceff_elmore", "abric: calculator prima")),
            ("section twice", LOG.replace("abric: end\n", "abric: units\nabric: end\n")),
            ("time unit", LOG.replace(" time 1ps", " time 1ns")),
            ("capacitance unit", LOG.replace(" capacitance 1fF", " capacitance 1pF")),
            ("resistance unit", LOG.replace(" resistance 1kohm", " resistance 1ohm")),
            ("units missing", LOG.replace(" resistance 1kohm\n", "")),
            ("driver unannotated", LOG.replace("Found 3 unannotated drivers.\n", "Found 4 unannotated drivers.\n driver/Y\n")),
            ("count short", LOG.replace("Found 3 unannotated", "Found 4 unannotated")),
            (
                "partly annotated",
                LOG.replace("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n driver/Y"),
            ),
            ("other net", LOG.replace("Net spine", "Net trunk")),
            ("no wire capacitance", LOG.replace(" Wire capacitance: 696.619792-696.619800\n", "")),
            ("garbled capacitance", LOG.replace("696.619792-696.619800", "696.6x")),
            ("capacitance by edge", LOG.replace("696.619792-696.619800", "696.619792-697.619800")),
            ("unknown line", LOG.replace("Number of pins: 2", "Fanout: 2")),
            ("garbled edge", LOG.replace("65.0200:65.0400", "65.0200")),
            ("no fall", LOG.replace("  v -> v 64.6500:64.6700\n", "")),
            ("inverting", LOG.replace("  v -> v 64.6500:64.6700", "  v -> ^ 64.6500:64.6700")),
            ("zero delay", LOG.replace("65.0200:65.0400", "0.0000:0.0000")),
            ("other pins", LOG.replace("driver/Y -> sink/CLK wire\n  ^ -> ^ 65", "driver/Y -> sink/D wire\n  ^ -> ^ 65")),
            ("line before", format!("Reading extra\n{LOG}")),
            ("line after", format!("{LOG}extra\n")),
        ] {
            assert!(read(&log).is_err(), "{what} passed");
        }
        assert!(read("").is_err());
    }

    #[test]
    fn capacitance_just_inside_and_just_past_the_tolerance() {
        // 696.6198 fF: 1e-6 of it plus 1e-6 fF is 0.000698 fF
        let total = 696.6198e-15;
        for (read, same) in [
            (696.620497e-15, true),
            (696.619103e-15, true),
            (696.620499e-15, false),
            (696.619101e-15, false),
            (696.6198e-12, false),
        ] {
            assert_eq!(same_capacitance(read, total, &KIT), same, "{read:e}");
        }
        let apart = LOG.replace("696.619792-696.619800", "696.619800-696.620500");
        assert!(read(&apart).is_err());
        let close = LOG.replace("696.619792-696.619800", "696.619800-696.620400");
        assert!(read(&close).is_ok());
    }

    #[test]
    fn ranges_in_both_orders() {
        assert_eq!(range("174.154953-174.154968"), Some((174.154953, 174.154968)));
        assert_eq!(range("174.154968-174.154953"), Some((174.154968, 174.154953)));
        assert_eq!(range("174.154953"), Some((174.154953, 174.154953)));
        assert_eq!(range("174.15x"), None);
        let single = LOG.replace("696.619792-696.619800", "696.619800");
        assert_eq!(read(&single).unwrap().wire_capacitance, read(LOG).unwrap().wire_capacitance);
        let reversed = LOG.replace("696.619792-696.619800", "696.619800-696.619792");
        assert_eq!(read(&reversed).unwrap().wire_capacitance, read(LOG).unwrap().wire_capacitance);
    }

    #[test]
    fn quantities_of_report_units() {
        assert_eq!(liberty::quantity("1ps", "s"), Some(1e-12));
        assert_eq!(liberty::quantity("1fF", "f"), Some(1e-15));
        assert_eq!(liberty::quantity("1kohm", "ohm"), Some(1e3));
        assert_eq!(liberty::quantity("1ohm", "ohm"), Some(1.0));
        assert_eq!(liberty::quantity("1xs", "s"), None);
        assert_eq!(liberty::quantity("0ps", "s"), None);
    }
}

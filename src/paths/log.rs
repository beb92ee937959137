// -----------------------------------------------------------------------------
// log.rs : path session log, measurements and run checks
// -----------------------------------------------------------------------------

use std::collections::HashMap;

use super::deck::{Measure, Point};
use crate::error::{Error, Result};

/// Temperature that a TEMP line may differ from its corner's (C).
pub const TEMPERATURE_TOLERANCE: f64 = 1e-6;

/// One measured value with its crossings (s).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reading {
    pub value: f64,
    pub trigger: f64,
    pub target: f64,
}

const MARKER: &str = "abric point ";

/// Reads a session log against its points and measurements.
///
/// An aborted transient names its point, a TEMP line unlike its corner's stops the bench,
/// and every measurement must be in the log with crossings after its start.
pub fn read(log: &str, points: &[Point], measures: &[Measure]) -> Result<Vec<Reading>> {
    let tags: Vec<String> = points.iter().map(Point::tag).collect();
    let mut current: Option<usize> = None;
    let mut temperatures = vec![0usize; points.len()];
    let mut found: HashMap<String, Reading> = HashMap::new();
    let here = |current: Option<usize>| match current {
        Some(index) => format!("at {}", points[index].label()),
        None => "before the first point".to_string(),
    };

    for (number, line) in log.lines().enumerate() {
        let text = line.trim();
        if let Some(tag) = text.strip_prefix(MARKER) {
            let index = tags
                .iter()
                .position(|known| known == tag.trim())
                .ok_or_else(|| Error::Spice(format!("log line {}: unknown point {tag}", number + 1)))?;
            current = Some(index);
            continue;
        }
        let lower = text.to_lowercase();
        if complaint(&lower) {
            return Err(Error::Spice(format!("ngspice complained {}: {text}", here(current))));
        }
        if lower.contains("timestep too small") || lower.contains("simulation(s) aborted") {
            // progress output shares the line, so the message is cut from its first word
            let start = ["doAnalyses", "Timestep too small", "simulation(s) aborted"]
                .iter()
                .filter_map(|word| text.find(word))
                .min()
                .unwrap_or(0);
            let message = &text[start..];
            return Err(Error::Spice(format!("ngspice stopped {}: {message}", here(current))));
        }
        if let Some(rest) = text.strip_prefix("Doing analysis at TEMP = ") {
            let Some(index) = current else {
                return Err(Error::Spice(format!("log line {}: an analysis ran before the first point", number + 1)));
            };
            let value = rest.split_whitespace().next().and_then(|word| word.parse::<f64>().ok());
            let expected = points[index].corner.temp;
            match value {
                Some(value) if (value - expected).abs() <= TEMPERATURE_TOLERANCE => temperatures[index] += 1,
                _ => {
                    return Err(Error::Spice(format!(
                        "ngspice ran {} at \"{text}\", not at the corner's {expected} C",
                        here(current)
                    )));
                }
            }
            continue;
        }
        if let Some((name, reading)) = measurement(text) {
            found.insert(name, reading);
        }
    }

    // one analysis a point
    for (index, count) in temperatures.iter().enumerate() {
        if *count != 1 {
            return Err(Error::Spice(format!("the log holds {count} analyses at {}, not one", points[index].label())));
        }
    }

    let mut readings = Vec::with_capacity(measures.len());
    for measure in measures {
        let Some(reading) = found.get(&measure.name) else {
            return Err(Error::Spice(format!(
                "measurement {} did not trigger at {}",
                measure.name,
                points[measure.point].label()
            )));
        };
        if !(reading.trigger >= measure.from && reading.target >= measure.from) {
            return Err(Error::Spice(format!(
                "measurement {} crossed at {:.3} and {:.3} ps, before its start at {:.3} ps",
                measure.name,
                reading.trigger * 1e12,
                reading.target * 1e12,
                measure.from * 1e12
            )));
        }
        readings.push(*reading);
    }
    Ok(readings)
}

/// A line by which ngspice says that a command failed: an error, a waveform that was not
/// written or not read back, or a vector missing from a write. The kit's model cards print
/// warnings of their own on every run, which are not complaints, and a measurement that does
/// not trigger is named by the reading of the measurements.
fn complaint(lower: &str) -> bool {
    let error = lower.starts_with("error") || lower.contains("error during") || lower.contains("error:");
    (error && !lower.starts_with("error: measure"))
        || lower.contains("no data read")
        || lower.contains("load aborted")
        || lower.contains("no such file or directory")
        || lower.starts_with("warning from checkvalid")
}

/// "name = value targ= t trig= t" as ngspice prints a trig/targ measurement.
fn measurement(line: &str) -> Option<(String, Reading)> {
    let (name, rest) = line.split_once('=')?;
    let name = name.trim();
    if name.is_empty() || name.contains(char::is_whitespace) {
        return None;
    }
    let mut words = rest.split_whitespace();
    let value = words.next()?.parse::<f64>().ok()?;
    let mut target = None;
    let mut trigger = None;
    while let Some(word) = words.next() {
        match word {
            "targ=" => target = words.next()?.parse::<f64>().ok(),
            "trig=" => trigger = words.next()?.parse::<f64>().ok(),
            _ => return None,
        }
    }
    let reading = Reading { value, trigger: trigger?, target: target? };
    [reading.value, reading.trigger, reading.target].iter().all(|v| v.is_finite()).then(|| (name.to_lowercase(), reading))
}

#[cfg(test)]
mod tests {
    use crate::paths::log::*;
    use crate::sta::edge::Edge;
    use crate::paths::deck::{Corner, Crossing, Quantity, Subject, Window, Wire};

    fn point(name: &str, temp: f64) -> Point {
        Point {
            corner: Corner { name: name.into(), process: name.into(), index: 1, vdd: 0.63, temp },
            length: 500e-6,
            wire: Wire::Rc,
            window: Window { half: 500e-12, arrival: 100e-12 },
        }
    }

    fn measure(name: &str) -> Measure {
        let crossing = Crossing { node: "a", level: 0.5, edge: Edge::Rise };
        let subject = Subject::Inverter("INVx1_ASAP7_75t_R", Edge::Rise);
        Measure::new(name.into(), 0, subject, Quantity::InverterDelay, 4e-10, 0.63, crossing, crossing).unwrap()
    }

    const GOOD: &str = "abric point ss_500um_rc\nDoing analysis at TEMP = 100.000000 and TNOM = 27.000000\n\
        ss_500um_rc_inv_r_r_delay =  1.879756e-11 targ=  4.287976e-10 trig=  4.100000e-10\n";

    #[test]
    fn good_log_reads() {
        let readings = read(GOOD, &[point("ss", 100.0)], &[measure("ss_500um_rc_inv_r_r_delay")]).unwrap();
        assert_eq!(readings[0].value, 1.879756e-11);
        assert_eq!(readings[0].trigger, 4.1e-10);
    }

    #[test]
    fn wrong_temperature_stops_the_bench() {
        let log = GOOD.replace("TEMP = 100.000000", "TEMP = 27.000000");
        let error = read(&log, &[point("ss", 100.0)], &[measure("ss_500um_rc_inv_r_r_delay")]).unwrap_err();
        assert!(error.to_string().contains("corner ss"), "{error}");
    }

    #[test]
    fn aborted_run_names_its_point() {
        let log = GOOD.replace(
            "ss_500um_rc_inv",
            "doAnalyses: TRAN:  Timestep too small; time = 1.36e-09\nsimulation(s) aborted\nss_500um_rc_inv",
        );
        let error = read(&log, &[point("ss", 100.0)], &[measure("ss_500um_rc_inv_r_r_delay")]).unwrap_err();
        let text = error.to_string();
        assert!(text.contains("corner ss") && text.contains("500um") && text.contains("Timestep too small"), "{text}");
    }

    #[test]
    fn missing_or_early_measurement_fails() {
        let points = [point("ss", 100.0)];
        assert!(read(GOOD, &points, &[measure("ss_500um_rc_inv_r_f_delay")]).is_err());
        let early = GOOD.replace("trig=  4.100000e-10", "trig=  3.000000e-10");
        assert!(read(&early, &points, &[measure("ss_500um_rc_inv_r_r_delay")]).is_err());
        let failed = GOOD.replace(" =  1.879756e-11 targ=  4.287976e-10 trig=  4.100000e-10", " failed!");
        assert!(read(&failed, &points, &[measure("ss_500um_rc_inv_r_r_delay")]).is_err());
    }

    #[test]
    fn a_failed_write_or_load_or_an_error_names_its_point() {
        let points = [point("ss", 100.0)];
        let measures = [measure("ss_500um_rc_inv_r_r_delay")];
        for line in [
            "Warning from checkvalid: vector out_icg is not available or has zero length.",
            "Error during 'write': no writable vector found.",
            "ss_500um_rc.raw: No such file or directory",
            "no data read.",
            "Error: strange line in rawfile:",
            "  load aborted.",
        ] {
            let log = GOOD.replace("ss_500um_rc_inv_r_r_delay =", &format!("{line}\nss_500um_rc_inv_r_r_delay ="));
            let error = read(&log, &points, &measures).unwrap_err().to_string();
            assert!(error.contains("corner ss") && error.contains(line.trim()), "{line}: {error}");
        }
        let model = GOOD.replace("abric point ss_500um_rc\n", "abric point ss_500um_rc\nWarning: Model issue on line 145 :\n");
        assert!(read(&model, &points, &measures).is_ok());

        // a measurement out of its interval is named as one that did not trigger
        let out = GOOD.replace(
            "ss_500um_rc_inv_r_r_delay =  1.879756e-11 targ=  4.287976e-10 trig=  4.100000e-10",
            "Error: measure  ss_500um_rc_inv_r_r_delay  trig(TRIG) : out of interval",
        );
        let error = read(&out, &points, &measures).unwrap_err().to_string();
        assert!(error.contains("ss_500um_rc_inv_r_r_delay did not trigger at corner ss"), "{error}");
    }

    #[test]
    fn analysis_count_is_one_a_point() {
        let points = [point("ss", 100.0)];
        let twice = format!("{GOOD}Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\n");
        assert!(read(&twice, &points, &[]).is_err());
        assert!(read("abric point ss_500um_rc\n", &points, &[]).is_err());
    }
}

// -----------------------------------------------------------------------------
// checks.rs : report_checks paths of OpenSTA, read line by line
// -----------------------------------------------------------------------------

use nom::Parser;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till1, take_while1};
use nom::character::complete::{char, one_of, space0, space1};
use nom::combinator::{all_consuming, rest};
use nom::number::complete::double;
use nom::sequence::delimited;

use super::edge::Edge;
use crate::tech::liberty::Units;

/// One pin line of a path, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub slew: f64,
    pub delay: f64,
    pub time: f64,
    pub edge: Edge,
    /// instance/pin, or a port name
    pub pin: String,
    /// cell name, or "in" and "out" on a port
    pub cell: String,
}

/// One path of report_checks.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    pub startpoint: String,
    pub endpoint: String,
    pub steps: Vec<Step>,
    /// the "data arrival time" line
    pub arrival: f64,
    /// the check at the endpoint of a path to a flip-flop; None on an unconstrained path
    pub setup: Option<Setup>,
}

/// The setup check that closes a path to a flip-flop, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct Setup {
    /// the "library setup time" line's delay, negative for a check that takes time
    pub library: f64,
    /// the "data required time" line
    pub required: f64,
    pub slack: f64,
}

impl Path {
    /// The line of `pin`; a path that passes it twice or never is an error.
    pub fn step(&self, pin: &str) -> Result<&Step, String> {
        let mut found = self.steps.iter().filter(|step| step.pin == pin);
        match (found.next(), found.next()) {
            (Some(step), None) => Ok(step),
            (None, _) => Err(format!("the path from {} to {} has no line for pin {pin}", self.startpoint, self.endpoint)),
            _ => Err(format!("the path from {} to {} passes pin {pin} twice", self.startpoint, self.endpoint)),
        }
    }
}

/// The paths that one report_checks call returned, under its "abric: path NAME" marker.
#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub calculator: String,
    pub name: String,
    pub paths: Vec<Path>,
}

/// A whole log of paths.tcl.
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    /// drivers that report_parasitic_annotation names as unannotated
    pub unannotated: Vec<String>,
    pub requests: Vec<Request>,
}

impl Report {
    /// The paths of request `name` under `calculator`, of which there must be at least one.
    pub fn paths(&self, calculator: &str, name: &str) -> Result<&[Path], String> {
        let mut found = self.requests.iter().filter(|request| request.calculator == calculator && request.name == name);
        match (found.next(), found.next()) {
            (Some(request), None) => Ok(&request.paths),
            (None, _) => Err(format!("the report has no path {name} under {calculator}")),
            _ => Err(format!("the report has path {name} twice under {calculator}")),
        }
    }
}

// line shapes
#[derive(Debug, Clone, PartialEq)]
enum Line {
    Blank,
    Marker(String),
    Unit(String, String),
    Startpoint(String),
    Endpoint(String),
    Group,
    Type,
    Heading,
    Rule,
    Step(Step),
    External,
    Arrival(f64),
    Unconstrained,
    NoPaths,
    Clock,
    ClockPin,
    Library(f64),
    Required(f64),
    Slack(f64),
}

type Parsed<'a, T> = nom::IResult<&'a str, T>;

fn word(text: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace())(text)
}

fn edge(text: &str) -> Parsed<'_, Edge> {
    one_of("^v").map(|mark| if mark == '^' { Edge::Rise } else { Edge::Fall }).parse(text)
}

fn step(text: &str) -> Parsed<'_, Line> {
    let cell = delimited(char('('), take_till1(|c| c == ')'), char(')'));
    all_consuming((space0, double, space1, double, space1, double, space1, edge, space1, word, space1, cell, space0))
        .map(|(_, slew, _, delay, _, time, _, edge, _, pin, _, cell, _)| {
            Line::Step(Step { slew, delay, time, edge, pin: pin.to_string(), cell: cell.to_string() })
        })
        .parse(text)
}

fn line(text: &str) -> Option<Line> {
    let trimmed = text.trim();
    if trimmed.is_empty() {
        return Some(Line::Blank);
    }
    let labelled = |label: &'static str| {
        move |input| -> Parsed<'_, String> {
            all_consuming((tag(label), space0, rest)).map(|(_, _, value): (_, _, &str)| value.trim().to_string()).parse(input)
        }
    };
    let fixed = |text: &'static str, shape: Line| {
        move |input| -> Parsed<'_, Line> { all_consuming(tag(text)).map(|_| shape.clone()).parse(input) }
    };
    let unit = all_consuming((word, space1, word))
        .map(|(quantity, _, value): (&str, _, &str)| Line::Unit(quantity.into(), value.into()));
    let arrival = all_consuming((double, space1, tag("data arrival time"))).map(|(time, _, _)| Line::Arrival(time));
    let external = all_consuming((double, space1, double, space1, edge, space1, tag("input external delay"))).map(|_| Line::External);
    let heading = all_consuming((tag("Slew"), space1, tag("Delay"), space1, tag("Time"), space1, tag("Description")))
        .map(|_| Line::Heading);
    let rule = all_consuming(take_while1(|c| c == '-')).map(|_| Line::Rule);

    // lines of a path with a setup check
    let clock_edge = (tag("clock"), space1, word, space1, alt((tag("(rise edge)"), tag("(fall edge)")))).map(|_| ());
    let network = (tag("clock network delay ("), alt((tag("ideal"), tag("propagated"))), char(')')).map(|_| ());
    let pessimism = tag("clock reconvergence pessimism").map(|_| ());
    let clock = all_consuming((double, space1, double, space1, alt((clock_edge, network, pessimism)))).map(|_| Line::Clock);
    let cell = delimited(char('('), take_till1(|c| c == ')'), char(')'));
    let clock_pin = all_consuming((double, space1, edge, space1, word, space1, cell)).map(|_| Line::ClockPin);
    let library = all_consuming((double, space1, double, space1, tag("library setup time"))).map(|(delay, ..)| Line::Library(delay));
    let required = all_consuming((double, space1, tag("data required time"))).map(|(time, _, _)| Line::Required(time));
    let slack = all_consuming((double, space1, tag("slack ("), alt((tag("MET"), tag("VIOLATED"))), char(')'))).map(|(slack, ..)| Line::Slack(slack));
    let parsed: Parsed<'_, Line> = alt((
        labelled("abric:").map(Line::Marker),
        labelled("Startpoint:").map(Line::Startpoint),
        labelled("Endpoint:").map(Line::Endpoint),
        labelled("Path Group:").map(|_| Line::Group),
        fixed("Path Type: max", Line::Type),
        fixed("(Path is unconstrained)", Line::Unconstrained),
        fixed("No paths found.", Line::NoPaths),
        heading,
        rule,
        arrival,
        external,
        step,
        clock,
        clock_pin,
        library,
        required,
        slack,
        unit,
    ))
    .parse(trimmed);
    parsed.ok().map(|(_, shape)| shape)
}

/// The paths of a paths.tcl log, whose units must be those of `units`.
///
/// Every line must be of a known shape, every path whole, and every request must return a path.
pub fn parse(log: &str, units: &Units) -> Result<Report, String> {
    let mut requests: Vec<Request> = Vec::new();
    let mut calculator: Option<String> = None;
    let mut in_units = false;
    let mut units_seen = 0;
    let mut annotation: Option<Annotation> = None;
    let mut ended = false;
    let mut open: Option<Path> = None;
    let mut capture = Capture::default();

    let close = |open: &mut Option<Path>, capture: &mut Capture, requests: &mut Vec<Request>| -> Result<(), String> {
        let read = std::mem::take(capture);
        if let Some(mut path) = open.take() {
            if path.steps.is_empty() || path.arrival.is_nan() {
                return Err(format!("the path from {} to {} is not whole", path.startpoint, path.endpoint));
            }
            path.setup = match (read.library, read.required, read.summary, read.slack) {
                (None, None, Summary::None, None) => None,
                (Some(library), Some(required), Summary::Arrival, Some(slack)) => Some(Setup { library, required, slack }),
                _ => return Err(format!("the setup check of the path from {} to {} is not whole", path.startpoint, path.endpoint)),
            };
            requests.last_mut().ok_or("a path before any request")?.paths.push(path);
        }
        Ok(())
    };

    for (number, text) in log.lines().enumerate() {
        let at = |message: String| format!("line {}: {message}", number + 1);
        if ended {
            return Err(at(format!("unparsed line after the end: \"{text}\"")));
        }
        if let Some(reading) = annotation.as_mut()
            && !reading.closed
            && !text.trim_start().starts_with("abric:")
        {
            reading.read(text).map_err(at)?;
            continue;
        }
        let shape = line(text).ok_or_else(|| at(format!("unparsed line \"{text}\"")))?;
        if in_units {
            if let Line::Unit(..) = &shape {
                if super::unit_line(text, units).map_err(at)? {
                    units_seen += 1;
                }
                continue;
            }
            in_units = false;
        }
        match shape {
            Line::Blank | Line::Group | Line::Type | Line::Heading | Line::Rule | Line::Unconstrained => {}
            Line::Marker(marker) => {
                close(&mut open, &mut capture, &mut requests)?;
                if let Some(last) = requests.last()
                    && last.paths.is_empty()
                {
                    return Err(at(format!("path {} under {} has no path", last.name, last.calculator)));
                }
                if let Some(reading) = annotation.as_mut()
                    && !reading.closed
                {
                    reading.close().map_err(at)?;
                }
                if marker == "units" {
                    in_units = true;
                } else if marker == "annotation" {
                    if annotation.is_some() {
                        return Err(at("a second annotation report".into()));
                    }
                    annotation = Some(Annotation::default());
                } else if marker == "end" {
                    ended = true;
                } else if let Some(name) = marker.strip_prefix("calculator ") {
                    calculator = Some(name.trim().to_string());
                } else if let Some(name) = marker.strip_prefix("path ") {
                    let calculator = calculator.clone().ok_or_else(|| at(format!("path {name} before any calculator")))?;
                    requests.push(Request { calculator, name: name.trim().to_string(), paths: Vec::new() });
                } else {
                    return Err(at(format!("unknown marker \"abric: {marker}\"")));
                }
            }
            Line::Unit(..) => return Err(at(format!("unparsed line \"{text}\""))),
            Line::Startpoint(startpoint) => {
                close(&mut open, &mut capture, &mut requests)?;
                if requests.is_empty() {
                    return Err(at("a path before any request".into()));
                }
                open = Some(Path { startpoint, endpoint: String::new(), steps: Vec::new(), arrival: f64::NAN, setup: None });
            }
            Line::Endpoint(endpoint) => match &mut open {
                Some(path) if path.endpoint.is_empty() => path.endpoint = endpoint,
                _ => return Err(at(format!("unexpected endpoint line \"{text}\""))),
            },
            Line::Step(step) => match &mut open {
                Some(path) if !path.endpoint.is_empty() && path.arrival.is_nan() => path.steps.push(step),
                _ => return Err(at(format!("a pin line outside a path, \"{text}\""))),
            },
            Line::External => match &open {
                Some(path) if !path.endpoint.is_empty() && path.steps.is_empty() => {}
                _ => return Err(at(format!("an input delay line outside the head of a path, \"{text}\""))),
            },
            Line::Arrival(time) => match &mut open {
                Some(path) if !path.steps.is_empty() && path.arrival.is_nan() => path.arrival = time,
                Some(path) if capture.summary == Summary::Required && time == -path.arrival => capture.summary = Summary::Arrival,
                _ => return Err(at(format!("an arrival line outside a path, \"{text}\""))),
            },
            Line::Clock => match &open {
                Some(path) if !path.endpoint.is_empty() && path.steps.is_empty() => {}
                Some(path) if !path.arrival.is_nan() && capture.required.is_none() => {}
                _ => return Err(at(format!("a clock line outside the launch or capture of a path, \"{text}\""))),
            },
            Line::ClockPin => match &open {
                Some(path) if !path.arrival.is_nan() && capture.library.is_none() => {}
                _ => return Err(at(format!("a clock pin line outside the capture of a path, \"{text}\""))),
            },
            Line::Library(delay) => match &open {
                Some(path) if !path.arrival.is_nan() && capture.library.is_none() => capture.library = Some(delay),
                _ => return Err(at(format!("a setup time line outside the capture of a path, \"{text}\""))),
            },
            Line::Required(time) => match (capture.library, capture.required, capture.summary) {
                (Some(_), None, Summary::None) => capture.required = Some(time),
                (Some(_), Some(required), Summary::None) if time == required => capture.summary = Summary::Required,
                _ => return Err(at(format!("a required time line out of place, \"{text}\""))),
            },
            Line::Slack(slack) => match (capture.summary, capture.slack) {
                (Summary::Arrival, None) => capture.slack = Some(slack),
                _ => return Err(at(format!("a slack line out of place, \"{text}\""))),
            },
            Line::NoPaths => {
                let name = requests.last().map_or("before any request".to_string(), |request| request.name.clone());
                return Err(at(format!("OpenSTA found no paths for path {name}")));
            }
        }
    }
    if !ended {
        return Err("the log ends before \"abric: end\"".into());
    }
    if units_seen != 3 {
        return Err("report_units did not give the time, capacitance and resistance units".into());
    }
    if requests.is_empty() {
        return Err("the log holds no path".into());
    }
    let annotation = annotation.ok_or("the log has no report_parasitic_annotation")?;
    Ok(Report { unannotated: annotation.unannotated, requests })
}

/// The lines of a path after its data arrival, as they are read.
#[derive(Debug, Default)]
struct Capture {
    library: Option<f64>,
    required: Option<f64>,
    summary: Summary,
    slack: Option<f64>,
}

/// How far the summary under the capture has been read: its required time, then its arrival negated.
#[derive(Debug, Default, Clone, Copy, PartialEq)]
enum Summary {
    #[default]
    None,
    Required,
    Arrival,
}

/// report_parasitic_annotation -report_unannotated, as it is read.
#[derive(Debug, Default)]
struct Annotation {
    expected: Option<usize>,
    unannotated: Vec<String>,
    partial: Option<usize>,
    closed: bool,
}

impl Annotation {
    fn read(&mut self, text: &str) -> Result<(), String> {
        let trimmed = text.trim();
        let count = |kind: &str| -> Option<usize> {
            trimmed.strip_prefix("Found ")?.strip_suffix(&format!(" {kind} drivers."))?.parse().ok()
        };
        if let Some(found) = count("unannotated") {
            match self.expected {
                None => self.expected = Some(found),
                Some(_) => return Err(format!("a second count of unannotated drivers, \"{text}\"")),
            }
        } else if let Some(found) = count("partially unannotated") {
            if self.expected.is_none() || self.partial.is_some() {
                return Err(format!("unexpected line \"{text}\""));
            }
            if found != 0 {
                return Err(format!("OpenSTA finds {found} partially unannotated drivers"));
            }
            self.partial = Some(found);
        } else if self.expected.is_some() && self.partial.is_none() && !trimmed.is_empty() && !trimmed.contains(' ') {
            self.unannotated.push(trimmed.to_string());
        } else {
            return Err(format!("unparsed annotation line \"{text}\""));
        }
        Ok(())
    }

    fn close(&mut self) -> Result<(), String> {
        self.closed = true;
        match (self.expected, self.partial) {
            (Some(count), Some(_)) if count == self.unannotated.len() => Ok(()),
            (Some(count), Some(_)) => Err(format!("{count} unannotated drivers, but {} named", self.unannotated.len())),
            _ => Err("report_parasitic_annotation is not whole".into()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT: Units = Units { time: 1e-12, capacitance: 1e-15, resistance: 1e3, voltage: 1.0 };

    const LOG: &str = "abric: annotation
Found 2 unannotated drivers.
 clock
 sink_icg/GCLK
Found 0 partially unannotated drivers.
abric: units
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
abric: calculator arnoldi
abric: path icg rise
Startpoint: clock (clock source 'clock')
Endpoint: gclk_icg (output port)
Path Group: unconstrained
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
  20.0000    0.0000    0.0000 ^ clock (in)
  20.0000    0.0000    0.0000 ^ driver_icg/A (BUFx24_ASAP7_75t_R)
 105.1341   62.4188   62.4188 ^ driver_icg/Y (BUFx24_ASAP7_75t_R)
 105.4349    4.0163   66.4351 ^ sink_icg/CLK (ICGx2_ASAP7_75t_R)
  18.0393   32.8433   99.2784 ^ sink_icg/GCLK (ICGx2_ASAP7_75t_R)
  18.0393    0.0000   99.2784 ^ gclk_icg (out)
                      99.2784   data arrival time
----------------------------------------------------------------------
(Path is unconstrained)


abric: end
";

    #[test]
    fn one_path_read_whole() {
        let report = parse(LOG, &KIT).unwrap();
        let paths = report.paths("arnoldi", "icg rise").unwrap();
        assert_eq!(paths.len(), 1);
        let path = &paths[0];
        assert_eq!(
            (path.startpoint.as_str(), path.endpoint.as_str()),
            ("clock (clock source 'clock')", "gclk_icg (output port)")
        );
        assert_eq!(path.steps.len(), 6);
        let pin = path.step("sink_icg/CLK").unwrap();
        assert_eq!((pin.slew, pin.delay, pin.time, pin.edge), (105.4349, 4.0163, 66.4351, Edge::Rise));
        assert_eq!(pin.cell, "ICGx2_ASAP7_75t_R");
        assert_eq!(path.steps[0].cell, "in");
        assert_eq!(path.arrival, 99.2784);
        assert!(path.step("sink_icg/ENA").is_err());
        assert!(report.paths("arnoldi", "icg fall").is_err());
        assert!(report.paths("dmp_ceff_elmore", "icg rise").is_err());
    }

    #[test]
    fn a_garbled_line_fails() {
        let garbled = LOG.replace(" 105.4349    4.0163   66.4351 ^ sink_icg/CLK", " 105.4349    4.0l63   66.4351 ^ sink_icg/CLK");
        let error = parse(&garbled, &KIT).unwrap_err();
        assert!(error.contains("line 26") && error.contains("unparsed line"), "{error}");
        let stray = LOG.replace("(Path is unconstrained)", "(Path is unconstrained)\nSlack: 12.0");
        assert!(parse(&stray, &KIT).unwrap_err().contains("unparsed line \"Slack: 12.0\""));
    }

    #[test]
    fn no_paths_found_fails() {
        let start = LOG.find("Startpoint").unwrap();
        let end = LOG.find("abric: end").unwrap();
        let empty = format!("{}No paths found.\n{}", &LOG[..start], &LOG[end..]);
        let error = parse(&empty, &KIT).unwrap_err();
        assert!(error.contains("no paths for path icg rise"), "{error}");
    }

    #[test]
    fn a_request_with_no_path_fails() {
        let start = LOG.find("Startpoint").unwrap();
        let end = LOG.find("abric: end").unwrap();
        let empty = format!("{}{}", &LOG[..start], &LOG[end..]);
        assert!(parse(&empty, &KIT).unwrap_err().contains("has no path"));
    }

    #[test]
    fn a_cut_log_fails() {
        let cut = &LOG[..LOG.find("abric: end").unwrap()];
        assert!(parse(cut, &KIT).unwrap_err().contains("ends before"));
        let half_path = &LOG[..LOG.find("                      99.2784").unwrap()];
        assert!(parse(&format!("{half_path}abric: end\n"), &KIT).unwrap_err().contains("not whole"));
        assert!(parse("", &KIT).is_err());
    }

    #[test]
    fn the_annotation_is_read_whole() {
        assert_eq!(parse(LOG, &KIT).unwrap().unannotated, ["clock", "sink_icg/GCLK"]);
        let miscounted = LOG.replace("Found 2 unannotated", "Found 3 unannotated");
        assert!(parse(&miscounted, &KIT).unwrap_err().contains("3 unannotated drivers, but 2 named"));
        let partial = LOG.replace("Found 0 partially", "Found 1 partially");
        assert!(parse(&partial, &KIT).unwrap_err().contains("1 partially unannotated"));
        let cut = LOG.replace("Found 0 partially unannotated drivers.\n", "");
        assert!(parse(&cut, &KIT).unwrap_err().contains("not whole"));
        let garbled = LOG.replace(" sink_icg/GCLK\n", " sink_icg GCLK\n");
        assert!(parse(&garbled, &KIT).unwrap_err().contains("unparsed annotation line"));
        let missing = &LOG[LOG.find("abric: units").unwrap()..];
        assert!(parse(missing, &KIT).unwrap_err().contains("no report_parasitic_annotation"));
    }

    #[test]
    fn other_units_fail() {
        let nanoseconds = LOG.replace(" time 1ps", " time 1ns");
        assert!(parse(&nanoseconds, &KIT).unwrap_err().contains("time unit is 1ns"));
        let missing = LOG.replace(" capacitance 1fF\n", "");
        assert!(parse(&missing, &KIT).unwrap_err().contains("report_units"));
    }

    #[test]
    fn input_delay_only_at_the_head_of_a_path() {
        let external = "             0.0000    0.0000 ^ input external delay\n";
        let head = LOG.replace("  20.0000    0.0000    0.0000 ^ clock (in)", &format!("{external}  20.0000    0.0000    0.0000 ^ clock (in)"));
        assert_eq!(parse(&head, &KIT).unwrap().paths("arnoldi", "icg rise").unwrap()[0].steps.len(), 6);
        let inside = LOG.replace("  18.0393    0.0000   99.2784 ^ gclk_icg (out)", &format!("{external}  18.0393    0.0000   99.2784 ^ gclk_icg (out)"));
        assert!(parse(&inside, &KIT).unwrap_err().contains("input delay line"));
    }

    #[test]
    fn a_setup_check_read_whole() {
        assert_eq!(parse(LOG, &KIT).unwrap().paths("arnoldi", "icg rise").unwrap()[0].setup, None);
        let start = LOG.find("Startpoint").unwrap();
        let end = LOG.find("abric: end").unwrap();
        let constrained = "Startpoint: _64_ (rising edge-triggered flip-flop clocked by clock)
Endpoint: _67_ (rising edge-triggered flip-flop clocked by clock)
Path Group: clock
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000   clock clock (rise edge)
             0.0000    0.0000   clock network delay (propagated)
  20.0000    0.0000    0.0000 ^ _64_/CLK (DFFHQNx2_ASAP7_75t_R)
  10.4205   40.7817   40.7817 v _64_/QN (DFFHQNx2_ASAP7_75t_R)
  10.4205    0.0000   40.7817 v _67_/D (DFFHQNx2_ASAP7_75t_R)
                      40.7817   data arrival time

          1000.0000 1000.0000   clock clock (rise edge)
             0.0000 1000.0000   clock network delay (propagated)
             0.0000 1000.0000   clock reconvergence pessimism
                    1000.0000 ^ _67_/CLK (DFFHQNx2_ASAP7_75t_R)
           -10.2256  989.7744   library setup time
                     989.7744   data required time
----------------------------------------------------------------------
                     989.7744   data required time
                     -40.7817   data arrival time
----------------------------------------------------------------------
                     948.9927   slack (MET)


";
        let log = format!("{}{constrained}{}", &LOG[..start], &LOG[end..]);
        let report = parse(&log, &KIT).unwrap();
        let path = &report.paths("arnoldi", "icg rise").unwrap()[0];
        assert_eq!((path.steps.len(), path.arrival), (3, 40.7817));
        assert_eq!(path.setup, Some(Setup { library: -10.2256, required: 989.7744, slack: 948.9927 }));
        let violated = log.replace("948.9927   slack (MET)", "-8.1000   slack (VIOLATED)");
        assert_eq!(parse(&violated, &KIT).unwrap().paths("arnoldi", "icg rise").unwrap()[0].setup.as_ref().unwrap().slack, -8.1);
        let cut = log.replace("                     948.9927   slack (MET)\n", "");
        assert!(parse(&cut, &KIT).unwrap_err().contains("setup check of the path from _64_"));
        let early = log.replace("  10.4205    0.0000   40.7817 v _67_/D", "           -10.2256  989.7744   library setup time\n  10.4205    0.0000   40.7817 v _67_/D");
        assert!(parse(&early, &KIT).unwrap_err().contains("setup time line outside"));
    }
}

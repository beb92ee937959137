// -----------------------------------------------------------------------------
// deck.rs : one-session path deck and its measurements
// -----------------------------------------------------------------------------

use std::fmt::Write;
use std::path::PathBuf;

use super::arcs::{self, Arc, DRIVER_INPUT, DRIVER_OUTPUT, INVERTER_ARCS, Side, Sink};
use crate::error::{Error, Result};
use crate::net::{length_tag, number};
use crate::spice::fill;
use crate::sta::edge::Edge;

pub const TEMPLATE: &str = include_str!("../../decks/paths.sp");
pub const MEASURE_TEMPLATE: &str = include_str!("../../decks/paths_measure.sp");

/// Integration method and maximum step of every path and cell run, chosen by the
/// step tests of tests/paths.rs over the three corners and the DFFHQNx2 table extremes.
pub const METHOD: &str = "trap";
pub const STEP: f64 = 3e-12;

// stimulus
pub const SUPPLY_RAMP: f64 = 100e-12;
/// first clock edge at the source
pub const START: f64 = 400e-12;
/// 10-90 % transition of the ideal clock ramp, also OpenSTA's input transition
pub const TRANSITION: f64 = 20e-12;
/// load on every output
pub const LOAD: f64 = 2.88e-15;
/// the data pin rises to 1 this long after the supply ramp, ahead of clock edge 0
pub const DATA_SETTLE: f64 = 50e-12;
pub const DATA_EDGE: f64 = 20e-12;
/// least half period
pub const HALF_MIN: f64 = 300e-12;

/// 0-100 % time of a linear ramp with a 10-90 % transition of `transition`.
pub fn full_edge(transition: f64) -> f64 {
    transition / 0.8
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Wire {
    Rc,
    Rlc,
}

impl Wire {
    pub const BOTH: [Wire; 2] = [Wire::Rc, Wire::Rlc];

    pub fn word(self) -> &'static str {
        match self {
            Wire::Rc => "rc",
            Wire::Rlc => "rlc",
        }
    }

    fn index(self) -> u32 {
        match self {
            Wire::Rc => 0,
            Wire::Rlc => 1,
        }
    }
}

/// A kit corner as the deck sets it.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    /// tt, ss or ff
    pub process: String,
    /// the merged card's parameter corner
    pub index: u32,
    /// V
    pub vdd: f64,
    /// C
    pub temp: f64,
}

/// Half period and expected clock arrival at the sink pins of one corner and length.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    /// s
    pub half: f64,
    /// s, from the source's 50 % point to the sink pin's
    pub arrival: f64,
}

impl Window {
    /// Three cycles and a quarter of a half period, so the last capture (a falling edge, 5 half
    /// periods in) has 1.25 half periods to settle. A stop time on a source breakpoint left
    /// ngspice a step of 1e-23 s and "Timestep too small".
    pub fn stop(&self) -> f64 {
        START + 6.25 * self.half
    }
}

/// One transient: a corner, a length and a wire model.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: Corner,
    /// m
    pub length: f64,
    pub wire: Wire,
    pub window: Window,
}

impl Point {
    pub fn tag(&self) -> String {
        format!("{}_{}_{}", self.corner.name, length_tag(self.length), self.wire.word())
    }

    pub fn label(&self) -> String {
        format!("corner {}, {}, {}", self.corner.name, length_tag(self.length), self.wire.word().to_uppercase())
    }
}

/// The model card the deck loads.
#[derive(Debug, Clone, PartialEq)]
pub enum Card {
    /// the merged card, every corner by alterparam corner
    Merged(PathBuf),
    /// the kit's own card of one corner, for fresh runs
    Kit(PathBuf),
}

/// The circuit of one session.
#[derive(Debug, Clone)]
pub struct Setup {
    pub case: String,
    pub generator: String,
    pub card: Card,
    /// prepared cell netlists, CELL.sp, with the card's model names
    pub cells: PathBuf,
    /// clock buffer and the spine files (RC, RLC); None runs the sinks from the source
    pub driver: Option<String>,
    pub ladders: Option<(PathBuf, PathBuf)>,
    pub sinks: Vec<&'static Sink>,
    /// rows of the arc table that the sinks measure
    pub arcs: Vec<Arc>,
    pub inverters: Vec<&'static str>,
    /// s, 10-90 % of the ideal clock ramp, and F on every output
    pub transition: f64,
    pub load: f64,
    /// integration method and maximum step
    pub method: String,
    pub step: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Quantity {
    /// source 50 % to sink pin 50 %
    Arrival,
    /// sink pin 50 % to output 50 %
    ClockToQ,
    /// output 10-90 %
    Transition,
    /// sink pin 10-90 %
    SinkSlew,
    /// driver output 10-90 %, the spine's input
    SpineTransition,
    /// source 50 % to driver output 50 %
    DriverDelay,
    /// source 50 % to inverter output 50 %
    InverterDelay,
}

impl Quantity {
    pub fn word(self) -> &'static str {
        match self {
            Quantity::Arrival => "arrival",
            Quantity::ClockToQ => "clock_to_q",
            Quantity::Transition => "transition",
            Quantity::SinkSlew => "sink_slew",
            Quantity::SpineTransition => "spine_transition",
            Quantity::DriverDelay => "driver_delay",
            Quantity::InverterDelay => "delay",
        }
    }
}

/// What a measurement belongs to.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Subject {
    Arc(Arc),
    /// an inverter of the corner check and its input edge
    Inverter(&'static str, Edge),
}

/// One `meas tran` line of one point.
#[derive(Debug, Clone, PartialEq)]
pub struct Measure {
    pub name: String,
    pub point: usize,
    pub subject: Subject,
    pub quantity: Quantity,
    /// s, neither crossing is looked for before it
    pub from: f64,
    /// trigger and target nodes
    pub nodes: [String; 2],
    pub line: String,
}

/// A crossing that a measurement looks for.
#[derive(Debug, Clone, Copy)]
pub struct Crossing<'a> {
    pub node: &'a str,
    /// share of the supply
    pub level: f64,
    pub edge: Edge,
}

impl Measure {
    /// A measurement from `from` on; one that would start inside the supply ramp is refused.
    pub fn new(
        name: String,
        point: usize,
        subject: Subject,
        quantity: Quantity,
        from: f64,
        vdd: f64,
        trigger: Crossing,
        target: Crossing,
    ) -> Result<Measure> {
        if !(from.is_finite() && from >= SUPPLY_RAMP) {
            return Err(Error::Spice(format!(
                "measurement {name} would start at {:.1} ps, inside the {:.1} ps supply ramp",
                from * 1e12,
                SUPPLY_RAMP * 1e12
            )));
        }
        let crossing = |crossing: &Crossing| {
            format!("v({}) val={} {}=1 td={}", crossing.node, number(crossing.level * vdd), crossing.edge.word(), number(from))
        };
        let line = format!("meas tran {name} trig {} targ {}", crossing(&trigger), crossing(&target));
        let nodes = [trigger.node.to_string(), target.node.to_string()];
        Ok(Measure { name, point, subject, quantity, from, nodes, line })
    }
}

/// Source edge time of clock edge `index` (s): the start of its ramp.
pub fn source_edge(window: &Window, edge: Edge, index: usize) -> f64 {
    let offset = match edge {
        Edge::Rise => 0.0,
        Edge::Fall => window.half,
    };
    START + 2.0 * window.half * index as f64 + offset
}

// node names
fn near(sink: &Sink) -> String {
    format!("near_{}", sink.label)
}
fn pin(sink: &Sink) -> String {
    format!("pin_{}", sink.label)
}
fn output(sink: &Sink) -> String {
    format!("out_{}", sink.label)
}
fn data(sink: &Sink) -> String {
    format!("d_{}", sink.label)
}
fn inverter_output(cell: &str) -> String {
    format!("inv_{}", flavour_word(cell))
}
fn flavour_word(cell: &str) -> String {
    cell.rsplit('_').next().unwrap_or(cell).to_lowercase()
}

/// The ports of a prepared cell, in order, from its .subckt line.
pub fn ports(cells: &std::path::Path, cell: &str) -> Result<Vec<String>> {
    let path = cells.join(format!("{cell}.sp"));
    let text = std::fs::read_to_string(&path).map_err(|cause| Error::io(&path, cause))?;
    let line = text
        .lines()
        .find(|line| {
            let mut fields = line.split_whitespace();
            fields.next().is_some_and(|first| first.eq_ignore_ascii_case(".subckt")) && fields.next() == Some(cell)
        })
        .ok_or_else(|| Error::Spice(format!("{} holds no .subckt {cell}", path.display())))?;
    Ok(line.split_whitespace().skip(2).map(str::to_string).collect())
}

/// An instance line with every port of `cell` connected by name.
fn instance(name: &str, cell: &str, ports: &[String], connect: &dyn Fn(&str) -> Option<String>) -> Result<String> {
    let mut line = format!("x{name}");
    for port in ports {
        let node = match port.to_ascii_uppercase().as_str() {
            "VSS" => Some("0".to_string()),
            "VDD" => Some("vdd".to_string()),
            other => connect(other),
        };
        let node = node.ok_or_else(|| Error::Spice(format!("port {port} of {cell} is not connected by the path bench")))?;
        let _ = write!(line, " {node}");
    }
    let _ = write!(line, " {cell}");
    Ok(line)
}

/// The two decks of one session and its measurements, one point after another.
#[derive(Debug, Clone)]
pub struct Decks {
    /// every transient, each writing its point's waveforms
    pub simulation: String,
    /// each point's waveforms loaded again and measured
    pub measurement: String,
    pub measures: Vec<Measure>,
    /// waveform file of each point, in the decks' folder
    pub waveforms: Vec<String>,
}

/// The waveform file of a point.
pub fn waveform_file(point: &Point) -> String {
    format!("{}.raw", point.tag())
}

/// The filled decks and their measurements.
pub fn deck(setup: &Setup, points: &[Point]) -> Result<Decks> {
    let first = points.first().ok_or_else(|| Error::Spice(format!("case {}: no point to run", setup.case)))?;
    if setup.driver.is_some() != setup.ladders.is_some() {
        return Err(Error::Spice(format!("case {}: a driver needs the spine and the spine a driver", setup.case)));
    }
    for (what, value) in [("maximum step", setup.step), ("clock transition", setup.transition), ("load", setup.load)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(Error::Spice(format!("case {}: {what} {value} is not positive", setup.case)));
        }
    }

    // models and cells
    let mut includes = String::new();
    let card_note = match &setup.card {
        Card::Merged(path) => {
            let _ = writeln!(includes, ".include {}", path.display());
            "Models: the merged corner card, corner 0 tt, 1 ss, 2 ff.".to_string()
        }
        Card::Kit(path) => {
            let _ = writeln!(includes, ".include {}", path.display());
            format!("Models: the kit's own card {}.", path.display())
        }
    };
    let mut cells: Vec<String> = Vec::new();
    cells.extend(setup.driver.iter().cloned());
    cells.extend(setup.sinks.iter().map(|sink| sink.cell.to_string()));
    cells.extend(setup.inverters.iter().map(|cell| cell.to_string()));
    cells.dedup();
    for cell in &cells {
        let _ = writeln!(includes, ".include {}", setup.cells.join(format!("{cell}.sp")).display());
    }
    if let Some((rc, rlc)) = &setup.ladders {
        let _ = writeln!(includes, ".include {}", rc.display());
        let _ = writeln!(includes, ".include {}", rlc.display());
    }

    // one path a sink
    let edge = full_edge(setup.transition);
    let mut paths = String::new();
    for sink in &setup.sinks {
        let _ = writeln!(paths, "* {}", sink.cell);
        let clock = match (&setup.driver, &setup.ladders) {
            (Some(driver), Some(_)) => {
                let driver_ports = ports(&setup.cells, driver)?;
                let connect = |port: &str| match port {
                    p if p == DRIVER_INPUT => Some("source".to_string()),
                    p if p == DRIVER_OUTPUT => Some(near(sink)),
                    _ => None,
                };
                let _ = writeln!(paths, "{}", instance(&format!("driver_{}", sink.label), driver, &driver_ports, &connect)?);
                for wire in Wire::BOTH {
                    let word = wire.word();
                    let selector = format!("{{wire=={} ? 1m : 1T}}", wire.index());
                    let label = sink.label;
                    let _ = writeln!(paths, "r{word}_near_{label} {} {word}_near_{label} {selector}", near(sink));
                    let _ = writeln!(paths, "x{word}_{label} {word}_near_{label} {word}_far_{label} spine_{word} len={{len}}");
                    let _ = writeln!(paths, "r{word}_far_{label} {word}_far_{label} {} {selector}", pin(sink));
                }
                pin(sink)
            }
            _ => "source".to_string(),
        };
        let sink_ports = ports(&setup.cells, sink.cell)?;
        let connect = |port: &str| {
            if port == sink.clock_pin {
                return Some(clock.clone());
            }
            if port == sink.output_pin {
                return Some(output(sink));
            }
            sink.sides.iter().find(|(name, _)| *name == port).map(|(_, side)| match side {
                Side::High => "vdd".to_string(),
                Side::Low => "0".to_string(),
                Side::Data => data(sink),
            })
        };
        let _ = writeln!(paths, "{}", instance(&format!("sink_{}", sink.label), sink.cell, &sink_ports, &connect)?);
        let _ = writeln!(paths, "cload_{} {} 0 {}", sink.label, output(sink), number(setup.load));
        if sink.sides.iter().any(|(_, side)| *side == Side::Data) {
            let _ = writeln!(paths, "{}", data_source(sink, &setup.arcs, setup.transition)?);
        }
        paths.push('\n');
    }

    // merged-card inverters of the corner check
    let mut inverters = String::new();
    if !setup.inverters.is_empty() {
        let _ = writeln!(inverters, "* inverters of the corner check");
    }
    for cell in &setup.inverters {
        let inverter_ports = ports(&setup.cells, cell)?;
        let output_node = inverter_output(cell);
        let connect = |port: &str| match port {
            "A" => Some("source".to_string()),
            "Y" => Some(output_node.clone()),
            _ => None,
        };
        let _ =
            writeln!(inverters, "{}", instance(&format!("inverter_{}", flavour_word(cell)), cell, &inverter_ports, &connect)?);
        let _ = writeln!(inverters, "cload_inv_{} {output_node} 0 {}", flavour_word(cell), number(setup.load));
    }

    // one transient a point, its waveforms stored, then read back and measured
    let mut runs = String::new();
    let mut readbacks = String::new();
    let mut measures = Vec::new();
    let mut waveforms = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let corner = &point.corner;
        let _ = writeln!(runs, "echo abric point {}", point.tag());
        for (name, value) in [
            ("corner", corner.index.to_string()),
            ("vsup", number(corner.vdd)),
            ("len", number(point.length)),
            ("wire", point.wire.index().to_string()),
            ("half", number(point.window.half)),
            ("arrival", number(point.window.arrival)),
        ] {
            let _ = writeln!(runs, "alterparam {name}={value}");
        }
        let _ = writeln!(runs, "reset");
        let _ = writeln!(runs, "option temp={}", number(corner.temp));
        let _ = writeln!(runs, "tran {} {} 0 {} uic", number(setup.step), number(point.window.stop()), number(setup.step));
        let point_measures = point_measures(setup, index, point)?;
        let mut nodes: Vec<&str> = Vec::new();
        for node in point_measures.iter().flat_map(|measure| measure.nodes.iter()) {
            if !nodes.contains(&node.as_str()) {
                nodes.push(node);
            }
        }
        let file = waveform_file(point);
        let vectors: Vec<String> = nodes.iter().map(|node| format!("v({node})")).collect();
        let _ = writeln!(runs, "write {file} {}", vectors.join(" "));
        runs.push('\n');

        let _ = writeln!(readbacks, "echo abric point {}", point.tag());
        let _ = writeln!(readbacks, "load {file}");
        for measure in &point_measures {
            let _ = writeln!(readbacks, "{}", measure.line);
        }
        readbacks.push('\n');
        measures.extend(point_measures);
        waveforms.push(file);
    }

    let text = fill(
        "paths.sp",
        TEMPLATE,
        &[
            ("CASE", setup.case.clone()),
            ("GENERATOR", setup.generator.clone()),
            ("CARD_NOTE", card_note),
            ("LENGTH", number(first.length)),
            ("HALF", number(first.window.half)),
            ("ARRIVAL", number(first.window.arrival)),
            ("INCLUDES", includes.trim_end().to_string()),
            ("SUPPLY_RAMP", number(SUPPLY_RAMP)),
            ("TRANSITION", format!("{:.1} ps", setup.transition * 1e12)),
            ("START", number(START)),
            ("EDGE", number(edge)),
            ("PATHS", paths.trim_end().to_string()),
            ("INVERTERS", inverters.trim_end().to_string()),
            ("METHOD", setup.method.clone()),
            ("RUNS", runs.trim_end().to_string()),
        ],
    )?;
    let measurement = fill(
        "paths_measure.sp",
        MEASURE_TEMPLATE,
        &[("CASE", setup.case.clone()), ("GENERATOR", setup.generator.clone()), ("MEASURES", readbacks.trim_end().to_string())],
    )?;
    Ok(Decks { simulation: text, measurement, measures, waveforms })
}

/// The data pin's source: 1 for clock edge 0, then a toggle half a half period ahead of
/// edges 1 and 2 at the sink pin, placed by the window's expected arrival.
fn data_source(sink: &Sink, table: &[Arc], transition: f64) -> Result<String> {
    let capture = table
        .iter()
        .find(|arc| arc.sink == sink.cell)
        .map(|arc| arc.clock_edge)
        .ok_or_else(|| Error::Spice(format!("sink {} has no arc", sink.cell)))?;
    let offset = match capture {
        Edge::Rise => "0",
        Edge::Fall => "half",
    };
    let first = SUPPLY_RAMP + DATA_SETTLE;
    let ramp = number(DATA_EDGE);
    let edge = number(full_edge(transition) / 2.0);
    let mut levels = vec![format!("0 0 {} 0 {} {{vsup}}", number(first), number(first + DATA_EDGE))];
    for index in 1..arcs::DATA_EDGES {
        let from = if arcs::data_at(index - 1) { "{vsup}" } else { "0" };
        let to = if arcs::data_at(index) { "{vsup}" } else { "0" };
        let at = format!("{}+{index}*2*half+{offset}+{edge}+arrival-half/2", number(START));
        levels.push(format!("{{{at}}} {from} {{{at}+{ramp}}} {to}"));
    }
    Ok(format!("vdata_{} {} 0 pwl({})", sink.label, data(sink), levels.join(" ")))
}

/// Every measurement of one point.
fn point_measures(setup: &Setup, index: usize, point: &Point) -> Result<Vec<Measure>> {
    let vdd = point.corner.vdd;
    let tag = point.tag();
    let mut measures = Vec::new();
    let short = |edge: Edge| &edge.word()[..1];

    for sink in &setup.sinks {
        for arc in setup.arcs.iter().filter(|arc| arc.sink == sink.cell) {
            let cycle = arcs::cycle(arc)?;
            let from = source_edge(&point.window, arc.clock_edge, cycle);
            let name = |quantity: Quantity| {
                format!("{tag}_{}_{}{}_{}", sink.label, short(arc.clock_edge), short(arc.output_edge), quantity.word())
            };
            let clock = arc.clock_edge;
            let pin_node = match setup.driver {
                Some(_) => pin(sink),
                None => "source".to_string(),
            };
            let output_node = output(sink);
            let near_node = near(sink);
            let mut add = |quantity: Quantity, trigger: Crossing, target: Crossing| -> Result<()> {
                measures.push(Measure::new(name(quantity), index, Subject::Arc(*arc), quantity, from, vdd, trigger, target)?);
                Ok(())
            };
            let half = |node, edge| Crossing { node, level: 0.5, edge };
            let low = |edge: Edge| if edge == Edge::Rise { 0.1 } else { 0.9 };
            let slew =
                |node, edge: Edge| (Crossing { node, level: low(edge), edge }, Crossing { node, level: 1.0 - low(edge), edge });

            if setup.driver.is_some() {
                add(Quantity::Arrival, half("source", clock), half(&pin_node, clock))?;
                add(Quantity::DriverDelay, half("source", clock), half(&near_node, clock))?;
                let (from_level, to_level) = slew(&near_node, clock);
                add(Quantity::SpineTransition, from_level, to_level)?;
            }
            add(Quantity::ClockToQ, half(&pin_node, clock), half(&output_node, arc.output_edge))?;
            let (from_level, to_level) = slew(&output_node, arc.output_edge);
            add(Quantity::Transition, from_level, to_level)?;
            let (from_level, to_level) = slew(&pin_node, clock);
            add(Quantity::SinkSlew, from_level, to_level)?;
        }
    }

    for cell in &setup.inverters {
        let output_node = inverter_output(cell);
        for (input_edge, output_edge) in INVERTER_ARCS {
            let from = source_edge(&point.window, input_edge, 1);
            let name = format!("{tag}_inv_{}_{}_delay", flavour_word(cell), short(input_edge));
            measures.push(Measure::new(
                name,
                index,
                Subject::Inverter(cell, input_edge),
                Quantity::InverterDelay,
                from,
                vdd,
                Crossing { node: "source", level: 0.5, edge: input_edge },
                Crossing { node: &output_node, level: 0.5, edge: output_edge },
            )?);
        }
    }
    Ok(measures)
}

#[cfg(test)]
mod tests {
    use crate::paths::deck::*;

    #[test]
    fn measurement_inside_the_supply_ramp_is_refused() {
        let crossing = Crossing { node: "a", level: 0.5, edge: Edge::Rise };
        let subject = Subject::Inverter("INVx1_ASAP7_75t_R", Edge::Rise);
        let made = |from| Measure::new("m".into(), 0, subject, Quantity::InverterDelay, from, 0.7, crossing, crossing);
        assert!(made(SUPPLY_RAMP * 0.99).is_err());
        assert!(made(f64::NAN).is_err());
        let measure = made(SUPPLY_RAMP).unwrap();
        assert_eq!(
            measure.line,
            "meas tran m trig v(a) val=3.50000000000e-1 rise=1 td=1.00000000000e-10 targ v(a) val=3.50000000000e-1 rise=1 td=1.00000000000e-10"
        );
    }

    #[test]
    fn source_edges_follow_the_window() {
        let window = Window { half: 500e-12, arrival: 100e-12 };
        assert!((source_edge(&window, Edge::Rise, 0) - START).abs() < 1e-18);
        assert!((source_edge(&window, Edge::Fall, 1) - (START + 1500e-12)).abs() < 1e-18);
        assert!((window.stop() - (START + 3125e-12)).abs() < 1e-18);
    }

    fn fake_cells() -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("abric-deck-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        for (cell, ports) in [
            ("BUFx24_ASAP7_75t_R", "VSS VDD A Y"),
            ("DFFHQNx2_ASAP7_75t_R", "VSS VDD CLK D QN"),
            ("INVx1_ASAP7_75t_R", "VSS VDD A Y"),
        ] {
            std::fs::write(folder.join(format!("{cell}.sp")), format!(".subckt {cell} {ports}\n.ends\n")).unwrap();
        }
        folder
    }

    fn setup(cells: std::path::PathBuf) -> Setup {
        Setup {
            case: "test".into(),
            generator: "test".into(),
            card: Card::Merged(cells.join("corners.pm")),
            cells: cells.clone(),
            driver: Some("BUFx24_ASAP7_75t_R".into()),
            ladders: Some((cells.join("spine_rc.sp"), cells.join("spine_rlc.sp"))),
            sinks: vec![arcs::sink("DFFHQNx2_ASAP7_75t_R").unwrap()],
            arcs: arcs::ARCS.to_vec(),
            inverters: vec!["INVx1_ASAP7_75t_R"],
            transition: TRANSITION,
            load: LOAD,
            method: "trap".into(),
            step: 3e-12,
        }
    }

    #[test]
    fn deck_sets_temperature_after_the_reset_and_measures_every_arc() {
        let setup = setup(fake_cells());
        let corner = Corner { name: "ss".into(), process: "ss".into(), index: 1, vdd: 0.63, temp: 100.0 };
        let point = Point { corner, length: 500e-6, wire: Wire::Rlc, window: Window { half: 600e-12, arrival: 150e-12 } };
        let decks = deck(&setup, &[point]).unwrap();
        let (text, measures) = (&decks.simulation, &decks.measures);

        // alterparam, reset, then option temp, then the transient, which stores its waveforms
        let control: Vec<&str> = text.lines().skip_while(|line| !line.starts_with("echo abric point")).collect();
        let at = |start: &str| control.iter().position(|line| line.starts_with(start)).unwrap();
        assert!(at("alterparam corner=1") < at("reset"));
        assert!(at("alterparam wire=1") < at("reset"));
        assert!(at("reset") < at("option temp=1.00000000000e2"));
        assert!(at("option temp") < at("tran "));
        assert!(at("tran ") < at("write ss_500um_rlc.raw "));
        assert!(text.contains("method=trap"));
        assert_eq!(decks.waveforms, ["ss_500um_rlc.raw"]);

        // six quantities a flip-flop arc, one an inverter edge, every one in the measurement
        // deck after its point's waveforms, and none in the session deck
        assert_eq!(measures.len(), 2 * 6 + 2);
        let measurement: Vec<&str> = decks.measurement.lines().collect();
        let load = measurement.iter().position(|line| *line == "load ss_500um_rlc.raw").unwrap();
        assert_eq!(measurement[load - 1], "echo abric point ss_500um_rlc");
        let stored = control[at("write ")];
        for measure in measures {
            let line = measurement.iter().position(|line| *line == measure.line).unwrap_or_else(|| panic!("{}", measure.name));
            assert!(line > load);
            assert!(!text.contains(&measure.line), "{}", measure.name);
            assert!(measure.from >= SUPPLY_RAMP);
            for node in &measure.nodes {
                assert!(stored.contains(&format!(" v({node})")), "{node} of {} is not stored", measure.name);
            }
        }
        for node in ["source", "near_dffhqn", "pin_dffhqn", "out_dffhqn", "inv_r"] {
            assert_eq!(stored.matches(&format!(" v({node})")).count(), 1, "{node}");
        }
        assert!(text.contains("xsink_dffhqn 0 vdd pin_dffhqn d_dffhqn out_dffhqn DFFHQNx2_ASAP7_75t_R"));
        assert!(text.contains("{wire==1 ? 1m : 1T}"));
    }

    #[test]
    fn deck_refuses_bad_setups() {
        let cells = fake_cells();
        let point = Point {
            corner: Corner { name: "tt".into(), process: "tt".into(), index: 0, vdd: 0.7, temp: 25.0 },
            length: 250e-6,
            wire: Wire::Rc,
            window: Window { half: 300e-12, arrival: 60e-12 },
        };
        assert!(deck(&setup(cells.clone()), &[]).is_err());
        let mut no_spine = setup(cells.clone());
        no_spine.ladders = None;
        assert!(deck(&no_spine, std::slice::from_ref(&point)).is_err());
        let mut zero_step = setup(cells.clone());
        zero_step.step = 0.0;
        assert!(deck(&zero_step, std::slice::from_ref(&point)).is_err());
        let mut unknown = setup(cells);
        unknown.driver = Some("BUFx99_ASAP7_75t_R".into());
        assert!(deck(&unknown, std::slice::from_ref(&point)).is_err());
    }
}

// -----------------------------------------------------------------------------
// opensta.rs : the five clock paths timed by OpenSTA
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use rayon::prelude::*;

use super::arcs::{self, Arc, Sink};
use super::deck::{self, Corner, Point, Wire};
use crate::error::{Error, Result};
use crate::net::ladder::RcLadder;
use crate::net::netlist::{Connection, Design, Direction, Instance, Port};
use crate::net::{length_tag, spef};
use crate::spice::fill;
use crate::sta::checks::{self, Report};
use crate::sta::edge::Edge;
use crate::sta::read_spef::CALCULATORS;
use crate::sta::{braced, run};
use crate::tech::liberty::Units;

pub const TEMPLATE: &str = include_str!("../../sta/paths.tcl");
pub const TOP: &str = "paths";
pub const CLOCK_PORT: &str = "clock";
pub const NETLIST: &str = "paths.v";

/// build/runs/paths/CASE/sta
pub const FOLDER: &str = "sta";

// names in the netlist
pub fn spine(sink: &Sink) -> String {
    format!("spine_{}", sink.label)
}
pub fn driver_instance(sink: &Sink) -> String {
    format!("driver_{}", sink.label)
}
pub fn sink_instance(sink: &Sink) -> String {
    format!("sink_{}", sink.label)
}
fn port(pin: &str, sink: &Sink) -> String {
    format!("{}_{}", pin.to_lowercase(), sink.label)
}

/// The paths of `sinks` side by side, each its own driver from the clock port, with every side
/// pin from an input port. A constant ENA would disable the ICG's rising CLK to GCLK arc in the
/// kit's Liberty, so no pin is tied.
pub fn design(driver: &str, sinks: &[&Sink]) -> Result<Design> {
    if sinks.is_empty() {
        return Err(Error::Sta("a path netlist needs at least one sink".into()));
    }
    let connection = |pin: &str, net: String, direction| Connection { pin: pin.into(), net, direction };
    let mut ports = vec![Port { name: CLOCK_PORT.into(), direction: Direction::Input }];
    let mut outputs = Vec::new();
    let mut wires = Vec::new();
    let mut instances = Vec::new();
    for sink in sinks {
        wires.push(spine(sink));
        instances.push(Instance {
            name: driver_instance(sink),
            cell: driver.to_string(),
            connections: vec![
                connection(arcs::DRIVER_INPUT, CLOCK_PORT.into(), Direction::Input),
                connection(arcs::DRIVER_OUTPUT, spine(sink), Direction::Output),
            ],
        });
        let mut connections = vec![connection(sink.clock_pin, spine(sink), Direction::Input)];
        for (pin, _) in sink.sides {
            ports.push(Port { name: port(pin, sink), direction: Direction::Input });
            connections.push(connection(pin, port(pin, sink), Direction::Input));
        }
        outputs.push(Port { name: port(sink.output_pin, sink), direction: Direction::Output });
        connections.push(connection(sink.output_pin, port(sink.output_pin, sink), Direction::Output));
        instances.push(Instance { name: sink_instance(sink), cell: sink.cell.to_string(), connections });
    }
    ports.extend(outputs);
    let design = Design { name: TOP.into(), ports, wires, instances };
    design.check()?;
    Ok(design)
}

/// SPEF of one length: the same RC ladder on the spine of each of `sinks`.
pub fn spef_text(
    design: &Design,
    sinks: &[&Sink],
    ladder: &RcLadder,
    resistance: f64,
    capacitance: f64,
    units: &Units,
    date: &str,
) -> Result<String> {
    let names: Vec<String> = sinks.iter().map(|sink| spine(sink)).collect();
    let nets: Vec<spef::Net> = names.iter().map(|name| spef::Net { name, ladder, resistance, capacitance }).collect();
    spef::write(design, &nets, units, &format!("abric {} paths", env!("CARGO_PKG_VERSION")), date)
}

/// paths_LEN.spef
pub fn spef_name(length: f64) -> String {
    format!("paths_{}.spef", length_tag(length))
}

/// paths_CORNER_LEN.tcl
pub fn script_name(corner: &str, length: f64) -> String {
    format!("paths_{corner}_{}.tcl", length_tag(length))
}

/// Each sink once for each clock edge that the arc table names.
pub fn requests(arcs: &[Arc]) -> Result<Vec<(&'static Sink, Edge)>> {
    let mut found: Vec<(&'static Sink, Edge)> = Vec::new();
    for arc in arcs {
        let sink = arcs::sink(arc.sink)?;
        if !found.iter().any(|(known, edge)| known.cell == sink.cell && *edge == arc.clock_edge) {
            found.push((sink, arc.clock_edge));
        }
    }
    Ok(found)
}

pub fn request_name(sink: &Sink, edge: Edge) -> String {
    format!("{} {edge}", sink.label)
}

/// One OpenSTA run: a corner's Liberty, the netlist and one length's SPEF.
pub struct Job<'a> {
    pub arcs: &'a [Arc],
    pub corner: &'a str,
    pub length: f64,
    pub libraries: &'a [PathBuf],
    pub units: &'a Units,
    /// s
    pub period: f64,
    pub transition: f64,
    /// F
    pub load: f64,
}

/// The filled script.
pub fn script(job: &Job) -> Result<String> {
    if job.libraries.is_empty() {
        return Err(Error::Sta("no Liberty file to read".into()));
    }
    for (what, value) in [("period", job.period), ("input transition", job.transition), ("load", job.load)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(Error::Sta(format!("{what} {value:e} is not positive")));
        }
    }
    let mut libraries = Vec::new();
    for library in job.libraries {
        libraries.push(braced(&library.display().to_string())?);
    }
    let mut asked = Vec::new();
    for (sink, edge) in requests(job.arcs)? {
        asked.push(format!("{{{{{}}} {edge} {}}}", request_name(sink, edge), port(sink.output_pin, sink)));
    }
    let unit = |value: f64, scale: f64| spef::decimal(value / scale);
    let values = [
        ("GENERATOR", format!("abric {} from sta/paths.tcl", env!("CARGO_PKG_VERSION"))),
        ("CORNER", job.corner.to_string()),
        ("LENGTH", length_tag(job.length)),
        ("LIBERTY", libraries.join(" ")),
        ("NETLIST", NETLIST.to_string()),
        ("TOP", TOP.to_string()),
        ("SPEF", spef_name(job.length)),
        ("PERIOD", unit(job.period, job.units.time)),
        ("CLOCK_PORT", CLOCK_PORT.to_string()),
        ("TRANSITION", unit(job.transition, job.units.time)),
        ("LOAD", unit(job.load, job.units.capacitance)),
        ("CALCULATORS", CALCULATORS.join(" ")),
        ("REQUESTS", asked.join(" ")),
    ];
    fill("sta/paths.tcl", TEMPLATE, &values)
}

/// OpenSTA's answer on one row of the arc table, in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    /// source to the sink's clock pin
    pub arrival: f64,
    /// source to the sink's output pin
    pub launch: f64,
    pub sink_slew: f64,
    pub output_edge: Edge,
}

impl Timing {
    pub fn clock_to_q(&self) -> f64 {
        self.launch - self.arrival
    }
}

/// The path that answers `arc`: the one of the same output edge where OpenSTA returned both
/// edges, else the first (worst) path whatever edge the row names, so that a wrong row gives a
/// wrong value and never a missing path.
pub fn pair(arc: &Arc, paths: &[checks::Path], units: &Units) -> std::result::Result<Timing, String> {
    let sink = arcs::sink(arc.sink).map_err(|error| error.to_string())?;
    let output_pin = format!("{}/{}", sink_instance(sink), sink.output_pin);
    let mut edges = Vec::new();
    for path in paths {
        edges.push(path.step(&output_pin)?.edge);
    }
    let both = edges.contains(&Edge::Rise) && edges.contains(&Edge::Fall);
    let chosen = if both {
        paths.iter().zip(&edges).find(|(_, edge)| **edge == arc.output_edge).map(|(path, _)| path)
    } else {
        paths.first()
    };
    let path = chosen.ok_or_else(|| format!("no path answers {} {} to {}", arc.sink, arc.clock_edge, sink.output_pin))?;

    let source = path.steps.first().ok_or("a path with no line")?;
    if source.pin != CLOCK_PORT || source.edge != arc.clock_edge {
        return Err(format!(
            "the path to {output_pin} starts at {} {}, not at {CLOCK_PORT} {}",
            source.pin, source.edge, arc.clock_edge
        ));
    }
    let pin = path.step(&format!("{}/{}", sink_instance(sink), sink.clock_pin))?;
    let output = path.step(&output_pin)?;
    Ok(Timing {
        arrival: (pin.time - source.time) * units.time,
        launch: (output.time - source.time) * units.time,
        sink_slew: pin.slew * units.time,
        output_edge: output.edge,
    })
}

/// OpenSTA's answer on one arc at one corner and length under one calculator.
#[derive(Debug, Clone, PartialEq)]
pub struct Timed {
    pub corner: String,
    pub length: f64,
    pub arc: Arc,
    pub calculator: &'static str,
    pub timing: Timing,
}

/// Every arc of the table from a parsed report of one corner and length.
pub fn timed(report: &Report, arcs: &[Arc], corner: &str, length: f64, units: &Units) -> std::result::Result<Vec<Timed>, String> {
    for (sink, _) in requests(arcs).map_err(|error| error.to_string())? {
        let driver = format!("{}/{}", driver_instance(sink), arcs::DRIVER_OUTPUT);
        if report.unannotated.contains(&driver) {
            return Err(format!("the spine {} has no parasitics: OpenSTA lists its driver {driver} as unannotated", spine(sink)));
        }
    }
    let mut found = Vec::new();
    for calculator in CALCULATORS {
        for arc in arcs {
            let sink = arcs::sink(arc.sink).map_err(|error| error.to_string())?;
            let paths = report.paths(calculator, &request_name(sink, arc.clock_edge))?;
            let timing = pair(arc, paths, units).map_err(|message| format!("{calculator}: {message}"))?;
            found.push(Timed { corner: corner.to_string(), length, arc: *arc, calculator, timing });
        }
    }
    Ok(found)
}

/// Writes the script of `job` in `folder`, beside the netlist and the SPEF, runs OpenSTA and reads its log.
pub fn time(folder: &Path, job: &Job) -> Result<Vec<Timed>> {
    let path = folder.join(script_name(job.corner, job.length));
    std::fs::write(&path, script(job)?).map_err(|cause| Error::io(&path, cause))?;
    let log = run(&path)?;
    let log_name = path.with_extension("log").display().to_string();
    let report = checks::parse(&log, job.units).map_err(|message| Error::Sta(format!("{log_name}: {message}")))?;
    timed(&report, job.arcs, job.corner, job.length, job.units).map_err(|message| Error::Sta(format!("{log_name}: {message}")))
}

/// The wire of one case, per metre.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WireValues {
    /// Ohm/m
    pub signal_resistance: f64,
    pub loop_resistance: f64,
    /// F/m
    pub capacitance: f64,
    /// H/m, loop L at the bottom of the sweep
    pub inductance: f64,
    pub segments: usize,
}

/// The netlist of `design` and one SPEF a length in `folder`, the spines of `sinks` alike.
pub(crate) fn write_inputs(
    folder: &Path,
    design: &Design,
    sinks: &[&arcs::Sink],
    wire: &WireValues,
    lengths: &[f64],
    units: &Units,
) -> Result<()> {
    std::fs::create_dir_all(folder).map_err(|cause| Error::io(folder, cause))?;
    let generator = format!("abric {} paths", env!("CARGO_PKG_VERSION"));
    let netlist = folder.join(NETLIST);
    std::fs::write(&netlist, design.verilog(&generator)?).map_err(|cause| Error::io(&netlist, cause))?;
    let date = spef::now();
    for &length in lengths {
        let ladder = RcLadder::new(wire.signal_resistance, wire.capacitance, wire.segments, length)?;
        let text = spef_text(design, sinks, &ladder, wire.signal_resistance, wire.capacitance, units, &date)?;
        let path = folder.join(spef_name(length));
        std::fs::write(&path, text).map_err(|cause| Error::io(&path, cause))?;
    }
    Ok(())
}

/// The run of one corner and length, its clock period that of the RC window.
pub(crate) fn job<'a>(
    arcs: &'a [Arc],
    corner: &'a Corner,
    length: f64,
    libraries: &'a [PathBuf],
    units: &'a Units,
    points: &[Point],
) -> Result<Job<'a>> {
    let point = points
        .iter()
        .find(|point| point.corner.name == corner.name && point.length == length && point.wire == Wire::Rc)
        .ok_or_else(|| Error::Sta(format!("no RC point at {} {}", corner.name, length_tag(length))))?;
    Ok(Job {
        arcs,
        corner: &corner.name,
        length,
        libraries,
        units,
        period: 2.0 * point.window.half,
        transition: deck::TRANSITION,
        load: deck::LOAD,
    })
}

/// Every job side by side, each in its folder.
pub(crate) fn run_jobs(jobs: &[(&Path, Job)]) -> Result<Vec<Timed>> {
    let found: Vec<Result<Vec<Timed>>> = jobs.par_iter().map(|(folder, job)| time(folder, job)).collect();
    let mut timed = Vec::new();
    for result in found {
        timed.extend(result?);
    }
    Ok(timed)
}

// -----------------------------------------------------------------------------
// playback.rs : path playback deck of the written RLC ladder
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::arcs::{self, DRIVER_INPUT, DRIVER_OUTPUT, Side, Sink};
use super::deck::{self as path, METHOD, STEP};
use crate::error::{Error, Result};
use crate::field::sweep::Problem;
use crate::net::{self, number};
use crate::spice::playback::filament_chain;
use crate::spice::{fill, stop_time};
use crate::sta::edge::Edge;

pub const PATH_TEMPLATE: &str = include_str!("../../decks/path_playback.sp");

/// Sink of the path playback, whose side inputs are tied, so one transient holds both edges.
pub const PATH_SINK: &str = "ICGx2_ASAP7_75t_R";

/// Bound on a point: the larger of this share of the filament netlist's value and BOUND_FLOOR.
pub const POINT_SHARE: f64 = 0.05;
pub const BOUND_FLOOR: f64 = 2e-12;

/// The models of a path playback, in measurement names.
pub const MODELS: [&str; 2] = ["ladder", "filament"];

/// Figures of the path playback deck, worst over both edges.
pub const FIGURES: [&str; 3] = ["arrival_bound_ratio", "slew_bound_ratio", "launch_error_pct"];

/// What the path playback deck plays: the written RLC ladder and the filament netlist, each
/// between its own copy of the kit's clock driver and sink.
#[derive(Debug, Clone)]
pub struct PathPlayback<'a> {
    pub case: &'a str,
    /// spine_rlc.sp as abric run wrote it
    pub ladder: &'a str,
    pub segments: usize,
    /// F/m
    pub capacitance: f64,
    /// Ohm/m, sets the half period only
    pub loop_resistance: f64,
    /// m
    pub length: f64,
    pub driver: &'a str,
    /// the cells' ports in their .subckt order
    pub driver_ports: &'a [String],
    pub sink: &'static Sink,
    pub sink_ports: &'a [String],
}

/// Half period of the path playback: 150 ps for the sink's own edge after the step deck's
/// lumped bound on the line, and at least the path bench's least half period.
pub fn path_half(loop_resistance: f64, capacitance: f64, length: f64) -> f64 {
    (150e-12 + stop_time(loop_resistance * length, capacitance * length)).max(path::HALF_MIN)
}

/// An instance line with every port of `cell` connected by `connect`; a port left open is an error.
fn connected(name: &str, cell: &str, ports: &[String], connect: &dyn Fn(&str) -> Option<String>) -> Result<String> {
    let mut line = format!("x{name}");
    for port in ports {
        let node = connect(&port.to_ascii_uppercase())
            .ok_or_else(|| Error::Spice(format!("port {port} of {cell} is not connected by the path playback")))?;
        let _ = write!(line, " {node}");
    }
    let _ = write!(line, " {cell}");
    Ok(line)
}

/// The driver of one model on the near rails, from the ideal source to `near`.
fn driver_of(playback: &PathPlayback, model: &str, near: &str) -> Result<String> {
    let connect = |port: &str| match port {
        "VSS" => Some("0".to_string()),
        "VDD" => Some("vdd".to_string()),
        p if p == DRIVER_INPUT => Some("source".to_string()),
        p if p == DRIVER_OUTPUT => Some(near.to_string()),
        _ => None,
    };
    connected(&format!("driver_{model}"), playback.driver, playback.driver_ports, &connect)
}

/// The sink of one model and its load, on the rails `low` and `high`.
fn sink_of(playback: &PathPlayback, model: &str, pin: &str, low: &str, high: &str) -> Result<String> {
    let sink = playback.sink;
    let output = format!("{model}_out");
    let connect = |port: &str| match port {
        "VSS" => Some(low.to_string()),
        "VDD" => Some(high.to_string()),
        p if p == sink.clock_pin => Some(pin.to_string()),
        p if p == sink.output_pin => Some(output.clone()),
        p => sink.sides.iter().find(|(name, _)| *name == p).and_then(|(_, side)| match side {
            Side::High => Some(high.to_string()),
            Side::Low => Some(low.to_string()),
            Side::Data => None,
        }),
    };
    let line = connected(&format!("sink_{model}"), sink.cell, playback.sink_ports, &connect)?;
    Ok(format!("{line}\ncload_{model} {output} {low} {}", number(path::LOAD)))
}

/// The filled path playback deck.
pub fn path_deck(problem: &Problem, playback: &PathPlayback) -> Result<String> {
    let case = playback.case;
    let (length, segments, capacitance) = (playback.length, playback.segments, playback.capacitance);
    if !(length.is_finite() && length > 0.0) {
        return Err(Error::Spice(format!("case {case}: path playback length {length} m is not positive")));
    }
    if segments == 0 {
        return Err(Error::Spice(format!("case {case}: a ladder of no segments")));
    }
    for (what, value) in [("C'", capacitance), ("loop R'", playback.loop_resistance)] {
        if !(value.is_finite() && value > 0.0) {
            return Err(Error::Spice(format!("case {case}: {what} is {value:e}, a positive number is needed")));
        }
    }
    let sink = playback.sink;
    if sink.sides.iter().any(|(_, side)| *side == Side::Data) {
        return Err(Error::Spice(format!(
            "case {case}: sink {} has a data pin, and the path playback ties every side input",
            sink.cell
        )));
    }
    for (cell, ports, needed) in [
        (playback.driver, playback.driver_ports, [DRIVER_INPUT, DRIVER_OUTPUT]),
        (sink.cell, playback.sink_ports, [sink.clock_pin, sink.output_pin]),
    ] {
        if let Some(missing) = needed.iter().find(|pin| !ports.iter().any(|port| port.eq_ignore_ascii_case(pin))) {
            return Err(Error::Spice(format!("case {case}: {cell} has no port {missing} among {}", ports.join(" "))));
        }
    }
    let edges: Vec<(Edge, Edge)> =
        arcs::ARCS.iter().filter(|arc| arc.sink == sink.cell).map(|arc| (arc.clock_edge, arc.output_edge)).collect();
    if edges.len() != 2 || edges[0].0 == edges[1].0 {
        return Err(Error::Spice(format!("case {case}: sink {} needs one arc of each clock edge", sink.cell)));
    }

    // both paths
    let segment = length / segments as f64;
    let far = format!("f{segments}");
    let return_far = format!("r{segments}");
    let ladder_path = [
        driver_of(playback, "ladder", "ladder_near")?,
        format!("xladder ladder_near ladder_far {} len={}", net::ladder::RLC_SUBCIRCUIT, number(length)),
        sink_of(playback, "ladder", "ladder_far", "0", "vdd")?,
    ]
    .join("\n");
    let filament_path = [
        driver_of(playback, "filament", "f0")?,
        filament_chain(segments, capacitance * segment / 2.0).trim_end().to_string(),
        format!("vsupply_far vdd_far {return_far} pwl(0 0 {} {{vdd}})", number(path::SUPPLY_RAMP)),
        sink_of(playback, "filament", &far, &return_far, "vdd_far")?,
    ]
    .join("\n");

    // window
    let half = path_half(playback.loop_resistance, capacitance, length);
    let edge = path::full_edge(path::TRANSITION);
    let stop = path::START + 2.0 * half;
    let source_edge = |clock: Edge| match clock {
        Edge::Rise => path::START,
        Edge::Fall => path::START + half,
    };
    let next_edge = |clock: Edge| match clock {
        Edge::Rise => path::START + half,
        Edge::Fall => stop,
    };

    // measurements
    let mut names = Vec::new();
    let mut measures = String::new();
    for (clock, output) in &edges {
        let (clock, output) = (*clock, *output);
        let from = number(source_edge(clock));
        let at = number(next_edge(clock));
        let (low, high) = match clock {
            Edge::Rise => ("level_low", "level_high"),
            Edge::Fall => ("level_high", "level_low"),
        };
        for model in MODELS {
            let (pin, out) = match model {
                "ladder" => ("v(ladder_far)".to_string(), "v(ladder_out)".to_string()),
                _ => ("pin_filament".to_string(), "out_filament".to_string()),
            };
            let (c, o) = (clock.word(), output.word());
            let name = |quantity: &str| format!("{quantity}_{c}_{model}");
            let crossing = |node: &str, level: &str, sense: &str| format!("{node} val=$&{level} {sense}=1 td={from}");
            let lines = [
                (name("arrival"), format!("trig {} targ {}", crossing("v(source)", "level_half", c), crossing(&pin, "level_half", c))),
                (name("slew"), format!("trig {} targ {}", crossing(&pin, low, c), crossing(&pin, high, c))),
                (name("launch"), format!("trig {} targ {}", crossing("v(source)", "level_half", c), crossing(&out, "level_half", o))),
                (name("pin_end"), format!("find {pin} at={at}")),
                (name("out_end"), format!("find {out} at={at}")),
            ];
            for (measure, body) in lines {
                let _ = writeln!(measures, "meas tran {measure} {body}");
                names.push(measure);
            }
        }
    }
    let start_values: Vec<String> =
        std::iter::once("supply").chain(names.iter().map(String::as_str)).map(|name| format!("let {name} = -1")).collect();

    let values = [
        ("CASE", case.to_string()),
        ("LENGTH_UM", format!("{:.3}", length * 1e6)),
        ("SEGMENTS", segments.to_string()),
        ("DRIVER", playback.driver.to_string()),
        ("SINK", sink.cell.to_string()),
        ("GENERATOR", format!("abric {} playback from decks/path_playback.sp", env!("CARGO_PKG_VERSION"))),
        ("LADDER", playback.ladder.trim_end().to_string()),
        ("SEGMENT_UM", format!("{:.3}", segment * 1e6)),
        ("FILAMENT_SEGMENT", net::filament::subcircuit(problem, segment)?.trim_end().to_string()),
        ("SUPPLY_RAMP", number(path::SUPPLY_RAMP)),
        ("TRANSITION", format!("{:.1} ps", path::TRANSITION * 1e12)),
        ("HALF", format!("{:.1} ps", half * 1e12)),
        ("START", number(path::START)),
        ("EDGE", number(edge)),
        ("WIDTH", number(half - edge)),
        ("PERIOD", number(2.0 * half)),
        ("LADDER_PATH", ladder_path),
        ("FILAMENT_PATH", filament_path),
        ("METHOD", METHOD.to_string()),
        ("START_VALUES", start_values.join("\n")),
        ("STEP", number(STEP)),
        ("STOP", number(stop)),
        ("FAR", far.clone()),
        ("RETURN_FAR", return_far.clone()),
        ("MEASURES", measures.trim_end().to_string()),
        ("FIGURES", figures(&edges).trim_end().to_string()),
    ];
    fill("decks/path_playback.sp", PATH_TEMPLATE, &values)
}

/// The control lines that turn the measurements of `edges` (clock edge, output edge) into the
/// figures, in the constant plot. They print nothing when a measurement is missing or not
/// positive, or when a pin or output has not settled within 10 % of its rail by the next edge.
pub fn figures(edges: &[(Edge, Edge)]) -> String {
    let mut raw = Vec::new();
    let mut settled = Vec::new();
    for (clock, output) in edges {
        let c = clock.word();
        for model in MODELS {
            for quantity in ["arrival", "slew", "launch"] {
                raw.push(format!("{quantity}_{c}_{model}"));
            }
            for (quantity, edge) in [("pin_end", *clock), ("out_end", *output)] {
                let name = format!("{quantity}_{c}_{model}");
                settled.push(match edge {
                    Edge::Rise => format!("({name} ge 0.9 * supply)"),
                    Edge::Fall => format!("({name} le 0.1 * supply)"),
                });
            }
        }
    }
    let positive: Vec<String> = raw.iter().map(|name| format!("({name} gt 0)")).collect();
    let mut printed: Vec<String> = FIGURES.iter().map(|name| name.to_string()).collect();

    let mut lines = vec![
        "* figures: ratios to max(5 % of the filament netlist's value, 2 ps) at the pin, percent over the path".to_string(),
        "setplot const".to_string(),
        format!("let measured = (supply gt 0) * {}", positive.join(" * ")),
        "if measured".to_string(),
        format!("  let settled = {}", settled.join(" * ")),
        "  if settled".to_string(),
    ];
    for figure in FIGURES {
        lines.push(format!("    let {figure} = 0"));
    }
    for (clock, _) in edges {
        let c = clock.word();
        for quantity in ["arrival", "slew"] {
            let (ladder, filament) = (format!("{quantity}_{c}_ladder"), format!("{quantity}_{c}_filament"));
            lines.extend([
                format!("    let bound = {POINT_SHARE} * {filament}"),
                format!("    if bound < {}", number(BOUND_FLOOR)),
                format!("      let bound = {}", number(BOUND_FLOOR)),
                "    end".to_string(),
                format!("    let ratio = abs({ladder} - {filament}) / bound"),
                format!("    if ratio > {quantity}_bound_ratio"),
                format!("      let {quantity}_bound_ratio = ratio"),
                "    end".to_string(),
            ]);
        }
        let (ladder, filament) = (format!("launch_{c}_ladder"), format!("launch_{c}_filament"));
        lines.extend([
            format!("    let error = 100 * abs({ladder} - {filament}) / {filament}"),
            "    if error > launch_error_pct".to_string(),
            "      let launch_error_pct = error".to_string(),
            "    end".to_string(),
        ]);
    }
    for name in &raw {
        lines.push(format!("    let {name}_ps = 1e12 * {name}"));
        printed.push(format!("{name}_ps"));
    }
    lines.extend([
        format!("    print {}", printed.join(" ")),
        "  else".to_string(),
        "    echo \"path_playback: a pin or output did not settle within 10 % of its rail by the next edge, so no figure is printed\"".to_string(),
        "  end".to_string(),
        "else".to_string(),
        "  echo \"path_playback: a measurement did not trigger or was not positive, so no figure is printed\"".to_string(),
        "end".to_string(),
    ]);
    lines.join("\n")
}

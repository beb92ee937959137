// -----------------------------------------------------------------------------
// build.rs : cross-section on a LEF track grid, values from the platform
// -----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use super::conductor::{Conductor, Role, Shape};
use crate::error::{Error, Result};
use crate::tech::lef::Direction;
use crate::tech::rcx::Context;
use crate::tech::Platform;
use crate::tech::units::{format_microns, metres, microns, picometres};

/// Assumed thickness of every layer, in minimum widths.
pub const THICKNESS_IN_WIDTHS: i64 = 2;

/// Assumed relative permittivity, for the capacitance of width past the minimum.
pub const RELATIVE_PERMITTIVITY: f64 = 3.0;

pub const VACUUM_PERMITTIVITY: f64 = 8.8541878128e-12;

/// Widest wire the builder places (pm); it keeps track arithmetic far from overflow.
pub const LARGEST_WIDTH: i64 = 1_000_000_000;

/// Slowest transition a case may give for the spine's input (ps).
pub const MAX_TRANSITION_PS: f64 = 1000.0;

/// A setRC.tcl value is taken only within this factor of the RCX rules' value for the layer.
pub const SET_RC_AGREEMENT: f64 = 4.0;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SectionFile {
    pub kit: String,
    pub layer: String,
    pub lengths_um: Vec<f64>,
    /// 10-90 % transition expected at the spine's input, which sets the ladders' segment count
    pub transition_ps: f64,
    pub signal: SignalFile,
    #[serde(default)]
    pub shield: Vec<ShieldFile>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SignalFile {
    #[serde(default = "spine")]
    pub name: String,
    pub tracks: usize,
    pub cells: Option<Vec<usize>>,
}

fn spine() -> String {
    "spine".into()
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ShieldFile {
    pub name: String,
    pub side: String,
    pub tracks: usize,
    /// edge to edge from the conductor next inward; the least legal spacing when absent
    pub spacing_um: Option<f64>,
    pub cells: Option<Vec<usize>>,
}

/// One value of the technology table in report.md.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub quantity: String,
    pub value: String,
    pub source: String,
    pub assumed: bool,
}

/// A gap between neighbours on the layer, against the rule.
#[derive(Debug, Clone, PartialEq)]
pub struct Gap {
    pub inner: String,
    pub outer: String,
    /// m
    pub spacing: f64,
    /// m
    pub rule: f64,
}

/// What the builder read and derived, for reports and later stages.
#[derive(Debug, Clone)]
pub struct Technology {
    pub kit: String,
    pub layer: String,
    /// m
    pub lengths: Vec<f64>,
    /// Ohm/m of the signal conductor alone
    pub signal_resistance: f64,
    /// F/m of the signal conductor
    pub capacitance: f64,
    /// s, 10-90 % at the spine's input
    pub transition: f64,
    pub gaps: Vec<Gap>,
    pub values: Vec<Value>,
}

pub struct Built {
    pub conductors: Vec<Conductor>,
    pub technology: Technology,
}

#[derive(Clone, Copy, PartialEq)]
enum Side {
    Left,
    Right,
}

/// A wire of whole tracks, first to last track index.
struct Placed {
    name: String,
    first: i64,
    last: i64,
    width: i64,
    cells: Option<Vec<usize>>,
    source: String,
}

fn check_cells(name: &str, cells: &Option<Vec<usize>>) -> std::result::Result<(), String> {
    match cells {
        Some(cells) if cells.len() != 2 || cells.contains(&0) => {
            Err(format!("{name}: cells must hold 2 counts of at least 1 ([across width, across thickness]), got {cells:?}"))
        }
        _ => Ok(()),
    }
}

/// A setRC.tcl value far from the RCX rules' is a placeholder or a unit error, and is refused.
fn agrees(quantity: &str, layer: &str, set_rc: f64, rules: f64) -> std::result::Result<(), String> {
    let ratio = set_rc / rules;
    if ratio.is_finite() && (1.0 / SET_RC_AGREEMENT..=SET_RC_AGREEMENT).contains(&ratio) {
        Ok(())
    } else {
        Err(format!(
            "{quantity} of {layer} in setRC.tcl is {set_rc:.4e}, {ratio:.3e} times the RCX rules' {rules:.4e} (SI units), \
             outside a factor of {SET_RC_AGREEMENT}; it is refused as a placeholder or a unit error"
        ))
    }
}

/// Places the spine and its shields on the layer's tracks and reads every value they need.
pub fn build(file: &SectionFile, platform: &Platform, path: &Path) -> Result<Built> {
    let fail = |message: String| Error::case(path, message);
    let kit = platform.files.kit;
    let lef_file = format!("$FLOW_HOME/platforms/{kit}/{}", platform.files.lef);
    let lef_at = |line: usize| format!("{lef_file}:{line}");

    // layer
    let Some(layer) = platform.lef.layer(&file.layer) else {
        return Err(fail(format!(
            "layer {} is not in {lef_file}; its routing layers are {}",
            file.layer,
            platform.lef.routing_names().join(", ")
        )));
    };
    if !layer.is_routing() {
        return Err(fail(format!("layer {} is a {} layer, not a routing layer", layer.name, layer.kind)));
    }
    let (Some(minimum), Some(pitch), Some(metal)) = (layer.width, layer.track_pitch(), platform.lef.routing_number(&layer.name))
    else {
        return Err(fail(format!("layer {} has no width or track pitch", layer.name)));
    };

    // lengths and run length
    if file.lengths_um.is_empty() {
        return Err(fail("section.lengths_um needs at least one length; the longest sets the run length of the spacing rule".into()));
    }
    let mut lengths = Vec::new();
    for &length in &file.lengths_um {
        if !(length > 0.0 && length <= 1.0e6) {
            return Err(fail(format!("section.lengths_um holds {length}, a length above 0 and at most 1 m (in um) is needed")));
        }
        match picometres(length) {
            Some(value) => lengths.push(value),
            None => return Err(fail(format!("section.lengths_um holds {length} um, which is finer than 1 pm"))),
        }
    }
    let run = *lengths.iter().max().expect("at least one length");
    if !(file.transition_ps > 0.0 && file.transition_ps <= MAX_TRANSITION_PS) {
        return Err(fail(format!(
            "section.transition_ps is {}, a 10-90 % transition above 0 and at most {MAX_TRANSITION_PS} ps is needed",
            file.transition_ps
        )));
    }

    // widths
    let width_of = |name: &str, tracks: usize| -> Result<i64> {
        if tracks == 0 {
            return Err(fail(format!("{name}: tracks is 0, a wire needs at least 1")));
        }
        let width = i64::try_from(tracks - 1)
            .ok()
            .and_then(|steps| steps.checked_mul(pitch))
            .and_then(|span| span.checked_add(minimum))
            .filter(|width| *width <= LARGEST_WIDTH)
            .ok_or_else(|| fail(format!("{name}: {tracks} tracks of {} make a wire wider than 1 mm", layer.name)))?;
        if let Some(largest) = layer.max_width.filter(|largest| width > *largest) {
            return Err(fail(format!(
                "{name}: {tracks} tracks of {} make a {} um wire, wider than MAXWIDTH {} um ({})",
                layer.name,
                format_microns(width),
                format_microns(largest),
                lef_at(layer.line_of("MAXWIDTH"))
            )));
        }
        if !layer.width_table.is_empty() && !layer.width_table.contains(&width) {
            return Err(fail(format!(
                "{name}: {tracks} tracks of {} make a {} um wire, which is not in LEF58_WIDTHTABLE {} ({})",
                layer.name,
                format_microns(width),
                layer.width_table.iter().map(|width| format_microns(*width)).collect::<Vec<_>>().join(" "),
                lef_at(layer.line_of("LEF58_WIDTHTABLE"))
            )));
        }
        Ok(width)
    };
    let track_source = |tracks: usize| {
        format!(
            "{tracks} {} of {}: (tracks - 1) x PITCH {} + WIDTH {} ({}, {})",
            if tracks == 1 { "track" } else { "tracks" },
            layer.name,
            format_microns(pitch),
            format_microns(minimum),
            lef_at(layer.line_of("PITCH")),
            lef_at(layer.line_of("WIDTH"))
        )
    };

    // spine on tracks 0 to N - 1
    check_cells(&file.signal.name, &file.signal.cells).map_err(fail)?;
    let signal_width = width_of(&file.signal.name, file.signal.tracks)?;
    let spine = Placed {
        name: file.signal.name.clone(),
        first: 0,
        last: file.signal.tracks as i64 - 1,
        width: signal_width,
        cells: file.signal.cells.clone(),
        source: track_source(file.signal.tracks),
    };

    // shields outward, side by side
    if file.shield.is_empty() {
        return Err(fail("section has no shield; a loop needs at least one return".into()));
    }
    let mut gaps = Vec::new();
    let mut values = Vec::new();
    let mut shields: Vec<(Side, Placed, String)> = Vec::new();
    for side in [Side::Left, Side::Right] {
        let mut inner = (spine.name.clone(), spine.first, spine.last, spine.width);
        for shield in file.shield.iter() {
            let this_side = match shield.side.as_str() {
                "left" => Side::Left,
                "right" => Side::Right,
                other => return Err(fail(format!("shield {}: side is \"{other}\", expected \"left\" or \"right\"", shield.name))),
            };
            if this_side != side {
                continue;
            }
            check_cells(&shield.name, &shield.cells).map_err(fail)?;
            let width = width_of(&shield.name, shield.tracks)?;
            let Some(rule) = layer.required_spacing(inner.3, width, run) else {
                return Err(fail(format!("layer {} has no SPACING or SPACINGTABLE rule", layer.name)));
            };
            let steps = match shield.spacing_um {
                None => ((rule.spacing + minimum + pitch - 1) / pitch).max(1),
                Some(spacing) if !(spacing > 0.0 && spacing <= 1.0e6) => {
                    return Err(fail(format!("shield {}: spacing_um is {spacing}, it must be above 0 and at most 1 m", shield.name)));
                }
                Some(spacing) => {
                    let Some(gap) = picometres(spacing).filter(|gap| (gap + minimum) % pitch == 0) else {
                        return Err(fail(format!(
                            "shield {}: spacing {spacing} um is off the {} track grid, where a gap is k x {} - {} um",
                            shield.name,
                            layer.name,
                            format_microns(pitch),
                            format_microns(minimum)
                        )));
                    };
                    (gap + minimum) / pitch
                }
            };
            let gap = steps * pitch - minimum;
            if gap < rule.spacing {
                return Err(fail(format!(
                    "shield {} is {} um from {}, closer than the {} um that {} requires at width {} um and run length {} um ({})",
                    shield.name,
                    format_microns(gap),
                    inner.0,
                    format_microns(rule.spacing),
                    rule.rule,
                    format_microns(inner.3.max(width)),
                    format_microns(run),
                    lef_at(rule.line)
                )));
            }
            let (first, last) = match side {
                Side::Right => (inner.2 + steps, inner.2 + steps + shield.tracks as i64 - 1),
                Side::Left => (inner.1 - steps - shield.tracks as i64 + 1, inner.1 - steps),
            };
            gaps.push(Gap { inner: inner.0.clone(), outer: shield.name.clone(), spacing: metres(gap), rule: metres(rule.spacing) });
            values.push(Value {
                quantity: format!("spacing, {} to {}", inner.0, shield.name),
                value: format!("{} um (rule {} um)", format_microns(gap), format_microns(rule.spacing)),
                source: format!(
                    "{} at width {} um and run length {} um ({})",
                    rule.rule,
                    format_microns(inner.3.max(width)),
                    format_microns(run),
                    lef_at(rule.line)
                ),
                assumed: false,
            });
            let placement = format!(
                "{} um {} of {}, on the {} track grid",
                format_microns(gap),
                if side == Side::Left { "left" } else { "right" },
                inner.0,
                layer.name
            );
            inner = (shield.name.clone(), first, last, width);
            shields.push((
                side,
                Placed { name: shield.name.clone(), first, last, width, cells: shield.cells.clone(), source: track_source(shield.tracks) },
                placement,
            ));
        }
    }

    // resistance at minimum width
    let minimum_um = microns(minimum);
    let rules_resistance = platform.rcx.resistance(metal, minimum_um);
    let (layer_resistance, resistance_source) = match platform.set_rc.layer(&layer.name).and_then(|setting| setting.resistance.map(|r| (r, setting.line))) {
        Some((value, line)) => {
            let resistance = value * platform.files.set_rc_resistance;
            let rules = rules_resistance.as_ref().map_err(|error| fail(format!("R' of setRC.tcl cannot be checked against the RCX rules: {error}")))?.0 * 1.0e9;
            agrees("R'", &layer.name, resistance, rules).map_err(fail)?;
            (
                resistance,
                format!("$FLOW_HOME/platforms/{kit}/{}:{line}, set_layer_rc -layer {} -resistance {value} {}", platform.files.set_rc, layer.name, platform.files.set_rc_resistance_unit),
            )
        }
        None => {
            let (value, line) = rules_resistance?;
            (
                value * 1.0e9,
                format!("$FLOW_HOME/platforms/{kit}/{}:{line}, Metal {metal} RESOVER 0 at width {} um, {value} Ohm/nm", platform.files.rcx, format_microns(minimum)),
            )
        }
    };

    // thickness and conductivity
    let thickness = THICKNESS_IN_WIDTHS * minimum;
    let conductivity = 1.0 / (layer_resistance * metres(minimum) * metres(thickness));
    let signal_resistance = 1.0 / (conductivity * metres(signal_width) * metres(thickness));

    // capacitance of the signal
    let gap_on = |side: Side| -> Option<f64> {
        let next = shields.iter().find(|(found, _, _)| *found == side)?;
        let gap = match side {
            Side::Right => (next.1.first - spine.last) * pitch - minimum,
            Side::Left => (spine.first - next.1.last) * pitch - minimum,
        };
        Some(microns(gap))
    };
    let spacings = [gap_on(Side::Left), gap_on(Side::Right)];
    let set_rc_capacitance = platform.set_rc.layer(&layer.name).and_then(|setting| setting.capacitance.map(|c| (c, setting.line)));
    let from_rules = set_rc_capacitance.is_none();
    let (minimum_capacitance, capacitance_source) = match set_rc_capacitance {
        Some((value, line)) => {
            let capacitance = value * platform.files.set_rc_capacitance;
            // setRC.tcl holds a routed average, so it is held to the densest row of the table
            let densest = platform
                .rcx
                .table(metal, Context::Over(metal - 1), minimum_um)
                .and_then(|table| table.rows.first().map(|row| row[0]))
                .ok_or_else(|| fail(format!("C' of setRC.tcl cannot be checked: the RCX rules have no Metal {metal} OVER {} table", metal - 1)))?;
            let rules = platform.rcx.capacitance(metal, Context::Over(metal - 1), minimum_um, [Some(densest); 2])?.total * 1.0e-6;
            agrees("C'", &layer.name, capacitance, rules).map_err(fail)?;
            (
            capacitance,
            format!(
                "$FLOW_HOME/platforms/{kit}/{}:{line}, set_layer_rc -layer {} -capacitance {value} {}, the layer's routed average",
                platform.files.set_rc,
                layer.name,
                platform.files.set_rc_capacitance_unit
            ),
            )
        }
        None => {
            let found = platform.rcx.capacitance(metal, Context::Over(metal - 1), minimum_um, spacings)?;
            let describe = |spacing: Option<f64>| spacing.map_or("none".to_string(), |value| format!("{value} um"));
            (
                found.total * 1.0e-6,
                format!(
                    "assumed with no metal above, from $FLOW_HOME/platforms/{kit}/{}:{}, Metal {metal} OVER {} at width {} um with neighbours at {} (left) and {} (right): coupling {:.4e} and fringe {:.4e} fF/nm",
                    platform.files.rcx,
                    found.line,
                    metal - 1,
                    format_microns(minimum),
                    describe(spacings[0]),
                    describe(spacings[1]),
                    found.coupling,
                    found.fringe
                ),
            )
        }
    };
    let extra = signal_width - minimum;
    let area = VACUUM_PERMITTIVITY * RELATIVE_PERMITTIVITY * metres(extra) / metres(thickness);
    let capacitance = minimum_capacitance + area;

    // conductors, left to right
    let centre = (spine.first + spine.last) as f64 * pitch as f64 / 2.0;
    let rectangle = |placed: &Placed| Shape::Rectangle {
        x: (placed.first as f64 * pitch as f64 - minimum as f64 / 2.0 - centre) * 1.0e-12,
        y: 0.0,
        width: metres(placed.width),
        thickness: metres(thickness),
    };
    let thickness_source = format!("assumed, {THICKNESS_IN_WIDTHS} x {} minimum width", layer.name);
    let conductivity_source = "derived, 1 / (R' x w_min x t) from the R' at minimum width and the assumed thickness".to_string();
    let conductor = |placed: &Placed, role: Role, placement: String| {
        let mut sources = BTreeMap::new();
        sources.insert("x_um".to_string(), placement);
        sources.insert("y_um".to_string(), format!("{} bottom taken as the origin", layer.name));
        sources.insert("width_um".to_string(), placed.source.clone());
        sources.insert("thickness_um".to_string(), thickness_source.clone());
        sources.insert("conductivity_s_per_m".to_string(), conductivity_source.clone());
        Conductor { name: placed.name.clone(), role, shape: rectangle(placed), conductivity, cells: placed.cells.clone(), sources }
    };
    let mut conductors: Vec<Conductor> = Vec::new();
    for (_, placed, placement) in shields.iter().filter(|(side, _, _)| *side == Side::Left).rev() {
        conductors.push(conductor(placed, Role::Return, placement.clone()));
    }
    conductors.push(conductor(&spine, Role::Signal, format!("centred on the origin, on the {} track grid", layer.name)));
    for (_, placed, placement) in shields.iter().filter(|(side, _, _)| *side == Side::Right) {
        conductors.push(conductor(placed, Role::Return, placement.clone()));
    }

    // technology table
    let mut table = vec![
        Value { quantity: "kit".into(), value: kit.into(), source: format!("$FLOW_HOME/platforms/{kit}"), assumed: false },
        Value {
            quantity: "layer".into(),
            value: format!(
                "{}, routing layer {metal}, {}",
                layer.name,
                if layer.direction == Some(Direction::Vertical) { "VERTICAL" } else { "HORIZONTAL" }
            ),
            source: lef_at(layer.line),
            assumed: false,
        },
        Value { quantity: "minimum width".into(), value: format!("{} um", format_microns(minimum)), source: lef_at(layer.line_of("WIDTH")), assumed: false },
        Value { quantity: "track pitch".into(), value: format!("{} um", format_microns(pitch)), source: lef_at(layer.line_of("PITCH")), assumed: false },
        Value {
            quantity: "maximum width".into(),
            value: layer.max_width.map_or("none given".into(), |width| format!("{} um", format_microns(width))),
            source: layer.max_width.map_or(format!("no MAXWIDTH in {lef_file}"), |_| lef_at(layer.line_of("MAXWIDTH"))),
            assumed: false,
        },
        Value {
            quantity: "run length".into(),
            value: format!("{} um", format_microns(run)),
            source: "longest of the case's lengths".into(),
            assumed: false,
        },
        Value {
            quantity: "transition at the spine's input, 10-90 %".into(),
            value: format!("{} ps", file.transition_ps),
            source: "case file, section.transition_ps".into(),
            assumed: false,
        },
    ];
    table.extend(values);
    table.extend([
        Value {
            quantity: format!("R' of {} at minimum width", layer.name),
            value: format!("{:.6} Ohm/um", layer_resistance * 1.0e-6),
            source: resistance_source,
            assumed: false,
        },
        Value {
            quantity: "thickness".into(),
            value: format!("{} um", format_microns(thickness)),
            source: thickness_source.clone(),
            assumed: true,
        },
        Value { quantity: "conductivity".into(), value: format!("{conductivity:.5e} S/m"), source: conductivity_source, assumed: false },
        Value {
            quantity: format!("R' of {}", spine.name),
            value: format!("{:.6} Ohm/um", signal_resistance * 1.0e-6),
            source: format!("derived, R' x {} / {} um", format_microns(minimum), format_microns(signal_width)),
            assumed: false,
        },
        Value {
            quantity: format!("C' of {} at minimum width", layer.name),
            value: format!("{:.6} fF/um", minimum_capacitance * 1.0e9),
            source: capacitance_source,
            assumed: from_rules,
        },
    ]);
    if extra > 0 {
        table.extend([
            Value {
                quantity: "relative permittivity".into(),
                value: format!("{RELATIVE_PERMITTIVITY:.1}"),
                source: "assumed, for the capacitance of width past the minimum".into(),
                assumed: true,
            },
            Value {
                quantity: "dielectric height to the layer below".into(),
                value: format!("{} um", format_microns(thickness)),
                source: "assumed, equal to the assumed thickness".into(),
                assumed: true,
            },
            Value {
                quantity: format!("C' of {}", spine.name),
                value: format!("{:.6} fF/um", capacitance * 1.0e9),
                source: format!(
                    "assumed, C' at minimum width plus eps0 x {RELATIVE_PERMITTIVITY:.1} x {} um / {} um for the width past the minimum",
                    format_microns(extra),
                    format_microns(thickness)
                ),
                assumed: true,
            },
        ]);
    } else {
        table.push(Value {
            quantity: format!("C' of {}", spine.name),
            value: format!("{:.6} fF/um", capacitance * 1.0e9),
            source: "the layer's C' at minimum width".into(),
            assumed: from_rules,
        });
    }

    Ok(Built {
        conductors,
        technology: Technology {
            kit: kit.into(),
            layer: layer.name.clone(),
            lengths: lengths.iter().map(|length| metres(*length)).collect(),
            signal_resistance,
            capacitance,
            transition: file.transition_ps * 1e-12,
            gaps,
            values: table,
        },
    })
}

#[cfg(test)]
mod tests {
    use crate::section::build::*;
    use crate::tech;

    fn platform() -> Platform {
        tech::load("asap7").expect("the asap7 platform under $FLOW_HOME")
    }

    struct Shield<'a> {
        name: &'a str,
        side: &'a str,
        tracks: usize,
        spacing: Option<f64>,
    }

    fn plan(layer: &str, tracks: usize, shields: &[Shield]) -> SectionFile {
        SectionFile {
            kit: "asap7".into(),
            layer: layer.into(),
            lengths_um: vec![250.0, 2000.0],
            transition_ps: 10.0,
            signal: SignalFile { name: "spine".into(), tracks, cells: None },
            shield: shields
                .iter()
                .map(|shield| ShieldFile {
                    name: shield.name.into(),
                    side: shield.side.into(),
                    tracks: shield.tracks,
                    spacing_um: shield.spacing,
                    cells: None,
                })
                .collect(),
        }
    }

    fn default_plan(spacing: Option<f64>) -> SectionFile {
        plan(
            "M9",
            25,
            &[
                Shield { name: "vss", side: "left", tracks: 12, spacing },
                Shield { name: "vdd", side: "right", tracks: 12, spacing },
            ],
        )
    }

    fn built(file: &SectionFile) -> Result<Built> {
        build(file, &platform(), Path::new("plan.toml"))
    }

    fn fails(file: &SectionFile, words: &str) {
        match built(file) {
            Err(error) => assert!(error.to_string().contains(words), "expected \"{words}\" in: {error}"),
            Ok(_) => panic!("expected \"{words}\", the plan was built"),
        }
    }

    fn edges(built: &Built) -> Vec<(f64, f64)> {
        built
            .conductors
            .iter()
            .map(|conductor| match conductor.shape {
                Shape::Rectangle { x, width, .. } => ((x * 1e6 * 1e4).round() / 1e4, (width * 1e6 * 1e4).round() / 1e4),
                Shape::Round { .. } => panic!("a built conductor is a rectangle"),
            })
            .collect()
    }

    #[test]
    fn default_spine_at_the_spacing_rule() {
        // 1.96 um M9 spine: 0.04 um is one track away and fails, 1.0 um is the rule
        fails(&default_plan(Some(0.04)), "closer than the 1 um");
        let at_rule = built(&default_plan(Some(1.0))).unwrap();
        assert_eq!(edges(&at_rule), vec![(-2.9, 0.92), (-0.98, 1.96), (1.98, 0.92)]);
        let automatic = built(&default_plan(None)).unwrap();
        assert_eq!(edges(&automatic), edges(&at_rule));
        // one track short of the rule
        fails(&default_plan(Some(0.92)), "closer than the 1 um");
        fails(&default_plan(Some(0.95)), "off the M9 track grid");
    }

    #[test]
    fn real_m9_table_just_under_and_over_its_widest_row() {
        let platform = platform();
        let m9 = platform.lef.layer("M9").unwrap();
        let long = 2_000_000_000;
        assert_eq!(m9.required_spacing(999_749, 40_000, long).unwrap().spacing, 500_000);
        assert_eq!(m9.required_spacing(40_000, 999_751, long).unwrap().spacing, 1_000_000);
        assert_eq!(m9.required_spacing(1_960_000, 40_000, 1_799_749).unwrap().spacing, 40_000);
        assert_eq!(m9.required_spacing(1_960_000, 40_000, 1_799_751).unwrap().spacing, 1_000_000);
    }

    #[test]
    fn width_just_past_maxwidth_on_m8() {
        // 25 tracks make 1.96 um, 26 make 2.04 um against MAXWIDTH 2.0
        let shields = [Shield { name: "vss", side: "left", tracks: 1, spacing: None }];
        assert!(built(&plan("M8", 25, &shields)).is_ok());
        fails(&plan("M8", 26, &shields), "2.04 um wire, wider than MAXWIDTH 2 um");
        let wide_shield = [Shield { name: "vss", side: "left", tracks: 26, spacing: None }];
        fails(&plan("M8", 1, &wide_shield), "vss: 26 tracks of M8");
    }

    #[test]
    fn default_spine_resistance_by_hand() {
        // rcx_patterns.rules Metal 9 RESOVER 0 at 0.04 um: 0.00889465 Ohm/nm,
        // scaled by 0.04 / 1.96: 181.5235 Ohm/mm; each 0.92 um shield 386.7239 Ohm/mm
        let built = built(&default_plan(None)).unwrap();
        let expected = 0.00889465e9 * 0.04 / 1.96;
        assert!((built.technology.signal_resistance / expected - 1.0).abs() < 1e-9);
        assert!((built.conductors[1].dc_resistance() / expected - 1.0).abs() < 1e-9);
        assert!((built.conductors[0].dc_resistance() * 1e-3 - 386.7239).abs() < 1e-3);
        // conductivity 1 / (R' w_min t) with t = 0.08 um
        assert!((built.conductors[0].conductivity / 3.51335e7 - 1.0).abs() < 1e-5);
    }

    #[test]
    fn m7_capacitance_by_hand() {
        // setRC.tcl: set_layer_rc -layer M7 -capacitance 1.47030E-01 fF/um, and R' 1.25311E-02 kOhm/um
        let shields = [
            Shield { name: "vss", side: "left", tracks: 1, spacing: None },
            Shield { name: "vdd", side: "right", tracks: 1, spacing: None },
        ];
        let built = built(&plan("M7", 1, &shields)).unwrap();
        assert!((built.technology.capacitance / 1.4703e-10 - 1.0).abs() < 1e-9);
        assert!((built.technology.signal_resistance / 1.25311e7 - 1.0).abs() < 1e-9);
        assert_eq!(edges(&built), vec![(-0.08, 0.032), (-0.016, 0.032), (0.048, 0.032)]);
    }

    #[test]
    fn wide_spine_capacitance_by_hand() {
        // Metal 9 OVER 8, last row (shields 1 um away): fringe 5.91183e-5 fF/nm and no coupling,
        // plus eps0 x 3.0 x 1.92 um / 0.08 um: 0.0591183 + 0.637502 = 0.696620 fF/um
        let built = built(&default_plan(None)).unwrap();
        let expected = 5.91183e-5 * 1.0e-6 + 8.8541878128e-12 * 3.0 * 1.92 / 0.08;
        assert!((built.technology.capacitance / expected - 1.0).abs() < 1e-9);
        assert!((built.technology.capacitance * 1e9 - 0.69662).abs() < 1e-5);
        assert!(built.technology.values.iter().any(|value| value.quantity == "C' of spine" && value.assumed));
    }

    #[test]
    fn unequal_shields_stack_outward_on_either_side() {
        // a 4-track shield outside the 12-track one on the left, a 1-track one alone on the right
        let left = [
            Shield { name: "vss", side: "left", tracks: 12, spacing: None },
            Shield { name: "outer", side: "left", tracks: 4, spacing: None },
            Shield { name: "vdd", side: "right", tracks: 1, spacing: None },
        ];
        let built = built(&plan("M9", 25, &left)).unwrap();
        let names: Vec<&str> = built.conductors.iter().map(|conductor| conductor.name.as_str()).collect();
        assert_eq!(names, vec!["outer", "vss", "spine", "vdd"]);
        // spine to vss at 1.0 (width 1.96), vss to outer at 0.52 (width 0.92: 0.5 rounded up to the grid)
        let gaps: Vec<(f64, f64)> = built.technology.gaps.iter().map(|gap| (gap.spacing * 1e6, gap.rule * 1e6)).collect();
        for ((spacing, rule), (expected, expected_rule)) in gaps.iter().zip([(1.0, 1.0), (0.52, 0.5), (1.0, 1.0)]) {
            assert!((spacing - expected).abs() < 1e-9 && (rule - expected_rule).abs() < 1e-9, "{gaps:?}");
        }
        // outer edge: -2.90 - 0.52 - 0.28
        assert_eq!(edges(&built)[0], (-3.7, 0.28));
        // the mirror image gives the same capacitance
        let right = [
            Shield { name: "vss", side: "right", tracks: 12, spacing: None },
            Shield { name: "outer", side: "right", tracks: 4, spacing: None },
            Shield { name: "vdd", side: "left", tracks: 1, spacing: None },
        ];
        let mirrored = super::tests::built(&plan("M9", 25, &right)).unwrap();
        assert!((mirrored.technology.capacitance / built.technology.capacitance - 1.0).abs() < 1e-12);
    }

    #[test]
    fn set_rc_placeholder_is_refused() {
        // setRC.tcl gives M1 a capacitance of 1e-10 fF/um, which its own comment calls a fix-up
        let shields = [Shield { name: "vss", side: "left", tracks: 1, spacing: None }];
        fails(&plan("M1", 1, &shields), "refused as a placeholder or a unit error");
    }

    #[test]
    fn set_rc_agreement_just_inside_and_past_the_factor() {
        assert!(agrees("C'", "M7", 3.99, 1.0).is_ok());
        assert!(agrees("C'", "M7", 4.01, 1.0).is_err());
        assert!(agrees("C'", "M7", 1.0, 3.99).is_ok());
        assert!(agrees("C'", "M7", 1.0, 4.01).is_err());
        assert!(agrees("C'", "M7", f64::NAN, 1.0).is_err());
        assert!(agrees("C'", "M7", 1.0, 0.0).is_err());
    }

    #[test]
    fn rcx_capacitance_context_is_marked_assumed() {
        // no metal above the M8 spine is the builder's choice, so its C' at minimum width is marked
        let shields = [
            Shield { name: "vss", side: "left", tracks: 6, spacing: None },
            Shield { name: "vdd", side: "right", tracks: 6, spacing: None },
        ];
        let built = built(&plan("M8", 12, &shields)).unwrap();
        let value = built.technology.values.iter().find(|value| value.quantity == "C' of M8 at minimum width").unwrap();
        assert!(value.assumed && value.source.starts_with("assumed with no metal above"), "{value:?}");
        // Metal 8 OVER 7, last row (gaps 0.52 um): fringe 5.81052e-5 fF/nm
        assert!((value.value.trim_end_matches(" fF/um").parse::<f64>().unwrap() - 0.0581052).abs() < 1e-6, "{value:?}");
    }

    #[test]
    fn bad_plans_fail_clearly() {
        let one = |side: &'static str| [Shield { name: "vss", side, tracks: 1, spacing: None }];
        fails(&plan("M42", 1, &one("left")), "layer M42 is not in");
        fails(&plan("V8", 1, &one("left")), "V8 is a CUT layer");
        fails(&plan("M9", 0, &one("left")), "spine: tracks is 0");
        fails(&plan("M9", 1, &[Shield { name: "vss", side: "left", tracks: 0, spacing: None }]), "vss: tracks is 0");
        fails(&plan("M9", 1, &one("middle")), "side is \"middle\"");
        fails(&plan("M9", 1, &[]), "no shield");
        fails(&plan("M7", 2, &one("left")), "not in LEF58_WIDTHTABLE");
        let mut no_lengths = plan("M9", 1, &one("left"));
        no_lengths.lengths_um.clear();
        fails(&no_lengths, "at least one length");
        let mut negative = plan("M9", 1, &one("left"));
        negative.lengths_um = vec![-5.0];
        fails(&negative, "a length above 0");
        fails(&plan("M9", 200_000_000_000_000, &one("left")), "wider than 1 mm");
        fails(&plan("M9", 1, &[Shield { name: "vss", side: "left", tracks: 1, spacing: Some(0.0) }]), "must be above 0");
        fails(&plan("M9", 1, &[Shield { name: "vss", side: "left", tracks: 1, spacing: Some(-0.04) }]), "must be above 0");
        let mut fine = plan("M9", 1, &one("left"));
        fine.lengths_um = vec![250.0000005];
        fails(&fine, "finer than 1 pm");
        for (transition, good) in [(0.0, false), (-1.0, false), (f64::NAN, false), (1e-3, true), (1000.0, true), (1000.001, false)] {
            let mut file = plan("M9", 1, &one("left"));
            file.transition_ps = transition;
            if good {
                assert!(built(&file).is_ok(), "transition {transition} ps");
            } else {
                fails(&file, "section.transition_ps");
            }
        }
        let mut coarse = plan("M9", 1, &one("left"));
        coarse.signal.cells = Some(vec![4]);
        fails(&coarse, "cells must hold 2 counts");
    }
}

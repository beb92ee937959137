// -----------------------------------------------------------------------------
// arcs.rs : delay, transition and pin capacitance runs
// -----------------------------------------------------------------------------

use std::collections::HashMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::error::{Error, Result};
use crate::liberty::cells::{self, Arc, Definition, Edge, State};
use crate::liberty::grid::{self, KitArc};
use crate::liberty::model::{Sense, Table};
use crate::liberty::runs::{self, Values};
use crate::net::number;
use crate::spice::card::Corner;

pub const TEMPLATE: &str = include_str!("../../decks/liberty_arc.sp");

/// Time before the first input edge.
pub const LEAD: f64 = 20e-12;

/// Least settling time after an input edge.
pub const LEAST_SETTLE: f64 = 100e-12;

/// Settling time as a multiple of the kit's delay plus transition at the point.
pub const SETTLE_FACTOR: f64 = 2.0;

/// Time step of the transient output; the maximum step is the characterisation step.
pub const PRINT_STEP: f64 = 1e-12;

/// Input transition and load of the pin capacitance run.
pub const CAPACITANCE_TRANSITION: f64 = 20e-12;

/// Delay thresholds and transition thresholds, as shares of the supply.
pub const DELAY_THRESHOLD: f64 = 0.5;
pub const SLEW_LOWER: f64 = 0.1;
pub const SLEW_UPPER: f64 = 0.9;

/// The measurements of an arc at one point, in the order of the written tables.
pub const QUANTITIES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Everything a run of one cell at one corner needs.
#[derive(Debug, Clone)]
pub struct Setup {
    pub cell: &'static Definition,
    pub corner: Corner,
    /// the kit's own card of the corner
    pub card: PathBuf,
    /// the prepared netlist of the cell, devices naming the kit card's models
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub generator: String,
    /// integration method and maximum step
    pub method: String,
    pub step: f64,
    /// build/runs/liberty
    pub runs: PathBuf,
}

impl Setup {
    pub fn tag(&self) -> String {
        format!("{}_{}", self.cell.name, self.corner.name)
    }
}

/// The full duration of a straight ramp whose 10-90 % transition is `transition`.
pub fn ramp(transition: f64) -> f64 {
    transition / (SLEW_UPPER - SLEW_LOWER)
}

/// The instance line of the cell, its ports on nodes of the same names.
pub fn instance(setup: &Setup) -> String {
    let nodes: Vec<String> = setup.ports.iter().map(|port| port.to_lowercase()).collect();
    format!("{} {}", nodes.join(" "), setup.cell.name)
}

/// DC sources of the side inputs of `state`; inputs named in `driven` get none.
pub fn sides(setup: &Setup, state: &[(&str, bool)], driven: &[&str]) -> Result<String> {
    let mut text = String::new();
    for pin in setup.cell.inputs.iter().filter(|pin| !driven.contains(pin)) {
        let Some(level) = cells::level(state, pin) else {
            return Err(Error::Bench(format!("{}: input {pin} has no level in side state {}", setup.tag(), cells::spelled(state))));
        };
        let volts = if level { setup.corner.vdd } else { 0.0 };
        let _ = writeln!(text, "vside_{} {} 0 {}", pin.to_lowercase(), pin.to_lowercase(), number(volts));
    }
    Ok(text)
}

/// The deck text with its points.
pub fn fill(setup: &Setup, what: &str, input: &str, output: &str, sides: &str, points: &str) -> Result<String> {
    crate::spice::fill(
        "liberty_arc.sp",
        TEMPLATE,
        &[
            ("CELL", setup.cell.name.to_string()),
            ("WHAT", what.to_string()),
            ("CORNER", setup.corner.name.clone()),
            ("GENERATOR", setup.generator.clone()),
            ("CARD", setup.card.display().to_string()),
            ("NETLIST", setup.netlist.display().to_string()),
            ("TEMP", number(setup.corner.temp)),
            ("VDD", number(setup.corner.vdd)),
            ("SIDES", sides.to_string()),
            ("INPUT", input.to_lowercase()),
            ("PORTS", instance(setup)),
            ("OUTPUT", output.to_lowercase()),
            ("METHOD", setup.method.clone()),
            ("POINTS", points.to_string()),
        ],
    )
}

/// The input's rising then falling ramp of `full`, each followed by `settle`, the load, and the
/// transient, as control lines of point `number_of`.
fn edges(text: &mut String, setup: &Setup, number_of: usize, full: f64, settle: f64, load: f64) {
    let vdd = number(setup.corner.vdd);
    let first = LEAD;
    let second = first + full + settle;
    let stop = second + full + settle;
    let _ = writeln!(text, "echo \"{}{number_of}\"", runs::MARKER);
    let _ = writeln!(
        text,
        "alter @vin[pwl] = [ 0 0 {} 0 {} {vdd} {} {vdd} {} 0 ]",
        number(first),
        number(first + full),
        number(second),
        number(second + full)
    );
    let _ = writeln!(text, "alter cload = {}", number(load));
    let _ = writeln!(text, "tran {} {} 0 {}", number(PRINT_STEP), number(stop), number(setup.step));
}

/// One point of an arc deck: the input rises then falls, each edge followed by `settle`.
fn arc_point(setup: &Setup, arc: &Arc, number_of: usize, transition: f64, load: f64, settle: f64) -> String {
    let vdd = setup.corner.vdd;
    let full = ramp(transition);
    let input = arc.related.to_lowercase();
    let output = arc.output.to_lowercase();
    let half = number(DELAY_THRESHOLD * vdd);
    let lower = number(SLEW_LOWER * vdd);
    let upper = number(SLEW_UPPER * vdd);
    let (on_rise, on_fall) = match arc.sense {
        Sense::Negative => (("cell_fall", "fall"), ("cell_rise", "rise")),
        Sense::Positive | Sense::NonUnate => (("cell_rise", "rise"), ("cell_fall", "fall")),
    };
    let mut text = String::new();
    edges(&mut text, setup, number_of, full, settle, load);
    let _ = writeln!(text, "meas tran {} trig v({input}) val={half} rise=1 targ v({output}) val={half} {}=1", on_rise.0, on_rise.1);
    let _ = writeln!(text, "meas tran {} trig v({input}) val={half} fall=1 targ v({output}) val={half} {}=1", on_fall.0, on_fall.1);
    let _ = writeln!(text, "meas tran rise_transition trig v({output}) val={lower} rise=1 targ v({output}) val={upper} rise=1");
    let _ = writeln!(text, "meas tran fall_transition trig v({output}) val={upper} fall=1 targ v({output}) val={lower} fall=1");
    text
}

/// The ngspice line that sets PWL source `source` to `points` for the next transient.
pub fn alter_pwl(source: &str, points: &[(f64, f64)]) -> String {
    let vector: Vec<String> = points.iter().map(|(time, level)| format!("{} {}", number(*time), number(*level))).collect();
    format!("alter @{source}[pwl] = [ {} ]", vector.join(" "))
}

/// Transition of a flip-flop's data edges between the measured clock edges.
pub const DATA_TRANSITION: f64 = 20e-12;

/// The data source of a flip-flop's arc deck, altered at each point.
pub const DATA_SOURCE: &str = "vdata";

/// Times of a flip-flop's arc point: the 50 % points of the three capturing clock edges and of
/// the two data edges between them, and the end of the run.
#[derive(Debug, Clone, PartialEq)]
pub struct Clocked {
    pub clock: [f64; 3],
    pub data: [f64; 2],
    pub stop: f64,
}

/// The capturing edges of a flip-flop's arc point come a period apart, each held for `settle`
/// and released for as long, and the data moves halfway between release and the next edge.
pub fn clocked_times(full: f64, settle: f64) -> Clocked {
    let half_period = full + settle;
    let first = LEAD + 0.5 * full;
    let clock = std::array::from_fn(|k| first + 2.0 * half_period * k as f64);
    let data = std::array::from_fn(|k| clock[k] + 1.5 * half_period);
    Clocked { clock, data, stop: clock[2] + 0.5 * full + settle }
}

/// One point of a flip-flop's arc. The data starts at the level whose capture takes the output
/// low, the first clock edge stores it, and the next two store the other level and then the
/// first again, so the output rises once and falls once from a stored state that is known.
fn clocked_point(setup: &Setup, arc: &Arc, edge: Edge, number_of: usize, transition: f64, load: f64, settle: f64) -> String {
    let vdd = setup.corner.vdd;
    let full = ramp(transition);
    let data_full = ramp(DATA_TRANSITION);
    let times = clocked_times(full, settle);
    let (idle, active) = if edge.rising { (0.0, vdd) } else { (vdd, 0.0) };
    let low_level = if arc.sense == Sense::Negative { vdd } else { 0.0 };
    let high_level = vdd - low_level;

    let mut clock = vec![(0.0, idle)];
    for middle in times.clock {
        clock.push((middle - 0.5 * full, idle));
        clock.push((middle + 0.5 * full, active));
        let release = middle + full + settle;
        clock.push((release - 0.5 * full, active));
        clock.push((release + 0.5 * full, idle));
    }
    let mut data = vec![(0.0, low_level)];
    for (middle, level) in times.data.iter().zip([high_level, low_level]) {
        let from = data.last().expect("a first level").1;
        data.push((middle - 0.5 * data_full, from));
        data.push((middle + 0.5 * data_full, level));
    }

    let input = arc.related.to_lowercase();
    let output = arc.output.to_lowercase();
    let half = number(DELAY_THRESHOLD * vdd);
    let lower = number(SLEW_LOWER * vdd);
    let upper = number(SLEW_UPPER * vdd);
    let direction = if edge.rising { "rise" } else { "fall" };
    let mut text = String::new();
    let _ = writeln!(text, "echo \"{}{number_of}\"", runs::MARKER);
    let _ = writeln!(text, "{}", alter_pwl("vin", &clock));
    let _ = writeln!(text, "{}", alter_pwl(DATA_SOURCE, &data));
    let _ = writeln!(text, "alter cload = {}", number(load));
    let _ = writeln!(text, "tran {} {} 0 {}", number(PRINT_STEP), number(times.stop), number(setup.step));
    for (k, (delay, transition, sense)) in [("cell_rise", "rise_transition", "rise"), ("cell_fall", "fall_transition", "fall")].into_iter().enumerate() {
        let after = number(times.clock[k + 1] - 0.5 * (full + settle));
        let (first, second) = if sense == "rise" { (&lower, &upper) } else { (&upper, &lower) };
        let _ = writeln!(text, "meas tran {delay} trig v({input}) val={half} {direction}=1 td={after} targ v({output}) val={half} {sense}=1 td={after}");
        let _ = writeln!(text, "meas tran {transition} trig v({output}) val={first} {sense}=1 td={after} targ v({output}) val={second} {sense}=1 td={after}");
    }
    text
}

/// The four measurements of an arc at one point, or the name of the first that did not trigger.
pub fn quantities(values: &Values) -> std::result::Result<[f64; 4], &'static str> {
    let mut found = [0.0; 4];
    for (slot, name) in found.iter_mut().zip(QUANTITIES) {
        match values.get(name) {
            Some(value) if *value > 0.0 => *slot = *value,
            _ => return Err(name),
        }
    }
    Ok(found)
}

/// The slowest side state at one point: each quantity the largest over the states.
pub fn slowest(states: &[[f64; 4]]) -> Option<[f64; 4]> {
    let first = *states.first()?;
    Some(states.iter().fold(first, |worst, state| std::array::from_fn(|k| worst[k].max(state[k]))))
}

/// Runs `points` (transition, load) of `arc` at side state `state` in one deck.
pub fn run_arc(setup: &Setup, arc: &Arc, state: State, kit: &KitArc, points: &[(f64, f64)], label: &str) -> Result<Vec<[f64; 4]>> {
    let mut text = String::new();
    for (k, &(transition, load)) in points.iter().enumerate() {
        let settle = (SETTLE_FACTOR * kit.settle(transition, load)).max(LEAST_SETTLE);
        match arc.edge {
            None => text.push_str(&arc_point(setup, arc, k, transition, load, settle)),
            Some(edge) => text.push_str(&clocked_point(setup, arc, edge, k, transition, load, settle)),
        }
    }
    let what = format!("{} to {} at {}", arc.related, arc.output, cells::spelled(state));
    let side_text = match arc.edge {
        None => sides(setup, state, &[arc.related])?,
        Some(_) => {
            let data = setup.cell.data_pin(arc, state)?;
            format!("{}{DATA_SOURCE} {} 0 pwl(0 0 1 0)\n", sides(setup, state, &[arc.related, data])?, data.to_lowercase())
        }
    };
    let deck = fill(setup, &what, arc.related, arc.output, &side_text, &text)?;
    let folder = runs::worker_folder(&setup.runs)?;
    let values = runs::run(&folder, &format!("{}_{label}", setup.tag()), &deck, points.len(), setup.corner.temp)?;
    let mut found = Vec::new();
    for (k, point) in values.iter().enumerate() {
        let (transition, load) = points[k];
        match quantities(point) {
            Ok(four) => found.push(four),
            Err(name) => {
                return Err(Error::Spice(format!(
                    "{}: {name} of {what} did not trigger at {:.3} ps, {:.3} fF (deck {}/{}_{label}.sp)",
                    setup.tag(),
                    transition * 1e12,
                    load * 1e15,
                    folder.display(),
                    setup.tag()
                )));
            }
        }
    }
    Ok(found)
}

/// Point key for the run cache.
fn key(transition: f64, load: f64) -> (u64, u64) {
    (transition.to_bits(), load.to_bits())
}

/// The slowest side state at every point, each state's points run in one deck a transition.
fn evaluate(setup: &Setup, arc: &Arc, kit: &KitArc, points: &[(f64, f64)], round: &str) -> Result<Vec<[f64; 4]>> {
    let mut jobs: Vec<(usize, f64)> = Vec::new();
    for (s, _) in arc.states.iter().enumerate() {
        let mut rows: Vec<f64> = points.iter().map(|(transition, _)| *transition).collect();
        rows.sort_by(f64::total_cmp);
        rows.dedup();
        jobs.extend(rows.into_iter().map(|transition| (s, transition)));
    }
    let results: Vec<Result<(usize, Vec<((f64, f64), [f64; 4])>)>> = jobs
        .par_iter()
        .enumerate()
        .map(|(j, &(s, transition))| {
            let row: Vec<(f64, f64)> = points.iter().copied().filter(|(x, _)| *x == transition).collect();
            let label = format!("{}_{}_{round}{j}", arc.related, arc.output);
            let values = run_arc(setup, arc, arc.states[s], kit, &row, &label)?;
            Ok((s, row.into_iter().zip(values).collect()))
        })
        .collect();
    let mut by_state: Vec<HashMap<(u64, u64), [f64; 4]>> = vec![HashMap::new(); arc.states.len()];
    for result in results {
        let (s, values) = result?;
        for ((transition, load), value) in values {
            by_state[s].insert(key(transition, load), value);
        }
    }
    points
        .iter()
        .map(|&(transition, load)| {
            let states: Vec<[f64; 4]> = by_state.iter().map(|found| found[&key(transition, load)]).collect();
            Ok(slowest(&states).expect("an arc has at least one state"))
        })
        .collect()
}

/// The characterised tables of one arc, and a note for each cell still missed after the last round.
#[derive(Debug, Clone)]
pub struct ArcTables {
    /// cell_rise, cell_fall, rise_transition, fall_transition
    pub tables: [Table; 4],
    pub runs: usize,
    pub added: (usize, usize),
    pub notes: Vec<String>,
}

/// Every table of `arc` on the kit's index grid, with the points that the 2 % rule adds, or
/// on the `fixed` grid alone, with no point added.
pub fn characterise(setup: &Setup, arc: &Arc, kit: &KitArc, fixed: Option<(&[f64], &[f64])>) -> Result<ArcTables> {
    let (mut index_1, mut index_2) = match fixed {
        Some((first, second)) => (first.to_vec(), second.to_vec()),
        None => (kit.index_1().to_vec(), kit.index_2().to_vec()),
    };
    let mut cache: HashMap<(u64, u64), [f64; 4]> = HashMap::new();
    let mut runs = 0;
    let mut checked: Vec<(u64, u64)> = Vec::new();
    let mut notes = Vec::new();

    for round in 0..=grid::ROUNDS {
        // grid points not run yet
        let missing: Vec<(f64, f64)> = index_1
            .iter()
            .flat_map(|&x1| index_2.iter().map(move |&x2| (x1, x2)))
            .filter(|&(x1, x2)| !cache.contains_key(&key(x1, x2)))
            .collect();
        if !missing.is_empty() {
            let values = evaluate(setup, arc, kit, &missing, &format!("g{round}_"))?;
            runs += missing.len() * arc.states.len();
            for (point, value) in missing.iter().zip(values) {
                cache.insert(key(point.0, point.1), value);
            }
        }
        let tables = tables_of(&index_1, &index_2, &cache);
        if fixed.is_some() {
            break;
        }

        // centres not checked yet
        let middles_1 = grid::middles(&index_1);
        let middles_2 = grid::middles(&index_2);
        let centres: Vec<(usize, usize, f64, f64)> = middles_1
            .iter()
            .enumerate()
            .flat_map(|(i, &x1)| middles_2.iter().enumerate().map(move |(j, &x2)| (i, j, x1, x2)))
            .filter(|&(_, _, x1, x2)| !checked.contains(&key(x1, x2)))
            .collect();
        if centres.is_empty() {
            break;
        }
        let points: Vec<(f64, f64)> = centres.iter().map(|&(_, _, x1, x2)| (x1, x2)).collect();
        let values = evaluate(setup, arc, kit, &points, &format!("c{round}_"))?;
        runs += points.len() * arc.states.len();
        let mut misses = vec![vec![f64::NAN; middles_2.len()]; middles_1.len()];
        for (&(i, j, x1, x2), value) in centres.iter().zip(&values) {
            let worst = (0..4).map(|k| grid::miss(&tables[k], x1, x2, value[k])).fold(0.0, f64::max);
            misses[i][j] = worst;
            checked.push(key(x1, x2));
            if round == grid::ROUNDS && worst > 1.0 {
                notes.push(format!(
                    "{} to {}: bilinear interpolation misses the run at {:.2} ps, {:.3} fF by {:.2} times its bound after {} rounds of added points",
                    arc.related,
                    arc.output,
                    x1 * 1e12,
                    x2 * 1e15,
                    worst,
                    grid::ROUNDS
                ));
            }
        }
        if round == grid::ROUNDS {
            break;
        }
        let (first, second) = grid::added_points(&index_1, &index_2, &misses);
        if first.is_empty() && second.is_empty() {
            break;
        }
        index_1 = grid::merged(&index_1, &first);
        index_2 = grid::merged(&index_2, &second);
    }

    let tables = tables_of(&index_1, &index_2, &cache);
    let added = (index_1.len().saturating_sub(kit.index_1().len()), index_2.len().saturating_sub(kit.index_2().len()));
    Ok(ArcTables { tables, runs, added, notes })
}

fn tables_of(index_1: &[f64], index_2: &[f64], cache: &HashMap<(u64, u64), [f64; 4]>) -> [Table; 4] {
    std::array::from_fn(|k| Table {
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
        values: index_1.iter().map(|&x1| index_2.iter().map(|&x2| cache[&key(x1, x2)][k]).collect()).collect(),
    })
}

// pin capacitance

/// The side state under which an input's capacitance is measured: that of the first arc it
/// drives, else the cell's first check or pulse width that holds it, with the clock pin idle.
pub fn capacitance_state(cell: &Definition, pin: &str) -> Vec<(&'static str, bool)> {
    if let Some(arc) = cell.arcs.iter().find(|arc| arc.related == pin) {
        let mut state = arc.states[0].to_vec();
        if arc.edge.is_some() {
            let data = cell.data_pin(arc, arc.states[0]).expect("a clocked arc leaves one data pin free");
            state.push((data, false));
        }
        return state;
    }
    let mut state: Vec<(&'static str, bool)> = Vec::new();
    if let Some(check) = cell.checks.iter().find(|check| check.pin == pin) {
        // a flip-flop's clock at its idle level, where the data reaches the open master latch
        let idle = cell.capturing_edge().is_some_and(|edge| !edge.rising);
        state.extend(check.sides[0].iter().copied());
        state.push((check.related, idle));
    }
    let rest: Vec<&'static str> = cell.inputs.iter().copied().filter(|input| *input != pin && !state.iter().any(|(name, _)| name == input)).collect();
    state.extend(rest.into_iter().map(|input| (input, false)));
    state
}

/// (rise, fall) capacitance of an input in F, from the charge the source delivers over each edge.
pub fn capacitance(setup: &Setup, pin: &str, output: &str, load: f64, kit: &KitArc) -> Result<(f64, f64)> {
    let vdd = setup.corner.vdd;
    let state = capacitance_state(setup.cell, pin);
    let state = state.as_slice();
    let full = ramp(CAPACITANCE_TRANSITION);
    let settle = (SETTLE_FACTOR * kit.settle(CAPACITANCE_TRANSITION, load)).max(LEAST_SETTLE);
    let first = LEAD;
    let second = first + full + settle;
    let stop = second + full + settle;
    let mut text = String::new();
    edges(&mut text, setup, 0, full, settle, load);
    let _ = writeln!(text, "meas tran charge_rise integ i(vin) from={} to={}", number(0.5 * first), number(second));
    let _ = writeln!(text, "meas tran charge_fall integ i(vin) from={} to={}", number(second), number(stop));
    let what = format!("capacitance of {pin} at {}", cells::spelled(state));
    let deck = fill(setup, &what, pin, output, &sides(setup, state, &[pin])?, &text)?;
    let folder = runs::worker_folder(&setup.runs)?;
    let values = runs::run(&folder, &format!("{}_{pin}_capacitance", setup.tag()), &deck, 1, setup.corner.temp)?;
    let values = &values[0];
    let charge = |name: &str| values.get(name).copied();
    // the source's current flows into its + node, so charging the pin reads negative
    match (charge("charge_rise"), charge("charge_fall")) {
        (Some(rise), Some(fall)) if -rise > 0.0 && fall > 0.0 => Ok((-rise / vdd, fall / vdd)),
        (rise, fall) => Err(Error::Spice(format!(
            "{}: {what} gave charges {rise:?} and {fall:?} C, not a positive charge on each edge",
            setup.tag()
        ))),
    }
}

/// The prepared netlist folder of the Liberty runs.
pub fn cells_folder() -> PathBuf {
    Path::new("build").join("liberty").join("cells")
}

#[cfg(test)]
mod tests {
    use crate::liberty::arcs::*;

    #[test]
    fn the_slowest_state_is_picked_from_unequal_delays_in_both_orders() {
        let fast = [10e-12, 12e-12, 20e-12, 18e-12];
        let slow = [11e-12, 13e-12, 21e-12, 19e-12];
        assert_eq!(slowest(&[fast, slow]), Some(slow));
        assert_eq!(slowest(&[slow, fast]), Some(slow));
        // each quantity on its own
        let mixed = [12e-12, 11e-12, 22e-12, 17e-12];
        assert_eq!(slowest(&[fast, mixed]), Some([12e-12, 12e-12, 22e-12, 18e-12]));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn a_quantity_that_did_not_trigger_or_is_not_positive_is_named() {
        let mut values = Values::new();
        values.insert("cell_rise".into(), 1e-11);
        values.insert("cell_fall".into(), 1e-11);
        values.insert("rise_transition".into(), 2e-11);
        assert_eq!(quantities(&values), Err("fall_transition"));
        values.insert("fall_transition".into(), -1e-12);
        assert_eq!(quantities(&values), Err("fall_transition"));
        values.insert("fall_transition".into(), 1e-12);
        assert!(quantities(&values).is_ok());
    }

    #[test]
    fn a_flip_flop_point_measures_after_a_first_capture_with_its_data_settled() {
        for (transition, settle) in [(5e-12, 100e-12), (320e-12, 600e-12)] {
            let full = ramp(transition);
            let times = clocked_times(full, settle);
            let half_period = full + settle;
            for k in 0..2 {
                // each measured edge a period after the one before, its data edge between release and capture
                assert!((times.clock[k + 1] - times.clock[k] - 2.0 * half_period).abs() < 1e-18);
                let release = times.clock[k] + half_period;
                let data_full = ramp(DATA_TRANSITION);
                assert!(times.data[k] - 0.5 * data_full > release + 0.5 * full);
                assert!(times.clock[k + 1] - (times.data[k] + 0.5 * data_full) >= 40e-12);
                // the measurement starts after the release of the capture before it
                let after = times.clock[k + 1] - 0.5 * half_period;
                assert!(after > release + 0.5 * full && after < times.clock[k + 1] - 0.5 * full);
            }
            assert!((times.stop - times.clock[2] - 0.5 * full - settle).abs() < 1e-18);
        }
    }

    #[test]
    fn a_ramp_of_the_tables_transition_is_its_10_to_90_share() {
        assert!((ramp(40e-12) - 50e-12).abs() < 1e-24);
    }

    #[test]
    fn capacitance_states_follow_the_arcs_and_checks() {
        let icg = cells::ICGX2;
        assert_eq!(capacitance_state(&icg, "CLK"), vec![("ENA", true), ("SE", false)]);
        assert_eq!(capacitance_state(&icg, "ENA"), vec![("SE", false), ("CLK", false)]);
        assert_eq!(capacitance_state(&icg, "SE"), vec![("ENA", false), ("CLK", false)]);
        assert_eq!(capacitance_state(&cells::NAND2XP5, "B"), vec![("A", true)]);
    }
}

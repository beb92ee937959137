// -----------------------------------------------------------------------------
// constraint.rs : setup, hold and pulse-width searches
// -----------------------------------------------------------------------------

use std::fmt::Write;

use crate::error::{Error, Result};
use crate::liberty::arcs::{self, Setup};
use crate::liberty::cells::{self, Check, Criterion, PulseWidth, State};
use crate::liberty::grid::KitArc;
use crate::liberty::model::TimingType;
use crate::liberty::runs::{self, Values};
use crate::net::number;

/// A switching output may be this much slower than at a wide offset.
pub const PUSH_OUT: f64 = 0.10;

/// A still output may move by this share of the swing.
pub const GLITCH: f64 = 0.10;

/// Offsets a run after the first.
pub const OFFSETS: usize = 10;

/// The search stops once the passing and failing offsets are this close.
pub const RESOLUTION: f64 = 1e-12;

/// Half-width of the first run's offsets around the guess: a quarter of both ramps, within
/// these bounds, so that a boundary inside it is found in two runs.
pub const LEAST_WIDTH: f64 = 15e-12;
pub const MOST_WIDTH: f64 = 45e-12;

/// Runs of one search before it gives up.
pub const MOST_RUNS: usize = 12;

/// Gap between a clock or data ramp and the next event.
const GAP: f64 = 20e-12;

/// What one clock cycle of a search run showed, times in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cycle {
    /// 50 % of the data edge, or of the clock edge that opens the pulse being searched
    pub edge: f64,
    /// 50 % of the clock edge that launches the output
    pub clock: f64,
    /// 50 % of the clock edge that ends the output's pulse
    pub close: f64,
    /// the output's 50 % rising crossing in the cycle, if any
    pub up: Option<f64>,
    /// the output's highest and lowest level in the cycle's window, V
    pub highest: Option<f64>,
    pub lowest: Option<f64>,
    /// the output's first 90 % rising and falling crossings in the cycle
    pub up_90: Option<f64>,
    pub down_90: Option<f64>,
    /// the output's 50 % falling crossing in the cycle, and its level at the window's end
    pub down: Option<f64>,
    pub last: Option<f64>,
    /// the edge that a switching output's delay is measured from
    pub launch: f64,
    /// the level a flip-flop's output must take, high or low
    pub expect: Option<bool>,
}

impl Cycle {
    /// A cycle with its edges and no readings yet; the delay runs from the later edge.
    pub fn new(edge: f64, clock: f64, close: f64) -> Cycle {
        Cycle { edge, clock, close, up: None, highest: None, lowest: None, up_90: None, down_90: None, down: None, last: None, launch: edge.max(clock), expect: None }
    }

    /// Delay of a switching output from the later of the data and clock edges.
    pub fn delay(&self) -> Option<f64> {
        self.up.filter(|up| *up < self.close).map(|up| up - self.launch)
    }

    /// Delay of the output's 50 % crossing toward `high` from the launching edge.
    pub fn delay_toward(&self, high: bool) -> Option<f64> {
        let crossing = if high { self.up } else { self.down };
        crossing.filter(|time| *time < self.close && *time > self.launch).map(|time| time - self.launch)
    }

    /// The output ends the window within 10 % of the swing from the rail of `high`.
    pub fn settled_at(&self, high: bool, vdd: f64) -> bool {
        self.last.is_some_and(|last| if high { last >= (1.0 - GLITCH) * vdd } else { last <= GLITCH * vdd })
    }
}

/// Whether a cycle meets the criterion, given the reference cycle at a wide offset.
pub fn passes(criterion: Criterion, cycle: &Cycle, reference: &Cycle, vdd: f64, close_ramp: f64) -> bool {
    match criterion {
        Criterion::Switch => match (cycle.delay(), reference.delay()) {
            (Some(delay), Some(wide)) => delay <= (1.0 + PUSH_OUT) * wide,
            _ => false,
        },
        Criterion::StayLow => cycle.highest.is_some_and(|highest| highest < GLITCH * vdd),
        Criterion::WholePulse => {
            let whole = match (cycle.up_90, cycle.down_90) {
                (Some(up), Some(down)) => up < cycle.close && down >= cycle.close - 0.5 * close_ramp,
                (Some(up), None) => up < cycle.close,
                _ => false,
            };
            whole
                && match (cycle.delay_toward(true), reference.delay_toward(true)) {
                    (Some(delay), Some(wide)) => delay <= (1.0 + PUSH_OUT) * wide,
                    _ => false,
                }
        }
        Criterion::Capture | Criterion::Follow => {
            let Some(high) = cycle.expect else { return false };
            match (cycle.delay_toward(high), reference.delay_toward(high)) {
                (Some(delay), Some(wide)) => delay <= (1.0 + PUSH_OUT) * wide && cycle.settled_at(high, vdd),
                _ => false,
            }
        }
        Criterion::Keep => match cycle.expect {
            Some(true) => cycle.lowest.is_some_and(|lowest| lowest > (1.0 - GLITCH) * vdd),
            Some(false) => cycle.highest.is_some_and(|highest| highest < GLITCH * vdd),
            None => false,
        },
    }
}

/// The least offset of the passing side: every offset from it up passes. None when no offset
/// passes; the first when all do.
pub fn least_passing(offsets: &[f64], passed: &[bool]) -> Option<usize> {
    let mut least = None;
    for k in (0..offsets.len()).rev() {
        if passed[k] {
            least = Some(k);
        } else {
            break;
        }
    }
    least
}

/// Searches the boundary between failing offsets (below) and passing ones (above), starting
/// from `guess` +- `width`, each run of `measure` taking OFFSETS offsets in rising order and
/// none already run. Gives the least passing offset and the runs taken. No offset goes below
/// `floor`, and a search that passes at the floor ends there.
pub fn boundary(mut measure: impl FnMut(&[f64]) -> Result<Vec<bool>>, guess: f64, width: f64, floor: Option<f64>) -> Result<(f64, usize)> {
    let lowest = floor.unwrap_or(f64::NEG_INFINITY);
    let mut failing: Option<f64> = None;
    let mut passing: Option<f64> = None;
    let mut span = 2.0 * width;
    let mut runs = 0;
    let count = OFFSETS as f64;
    loop {
        let offsets: Vec<f64> = match (failing, passing) {
            (Some(fail), Some(pass)) => {
                if pass - fail <= RESOLUTION {
                    return Ok((pass, runs));
                }
                (1..=OFFSETS).map(|k| fail + (pass - fail) * k as f64 / (count + 1.0)).collect()
            }
            (None, None) => {
                let low = (guess - width).max(lowest);
                let high = (guess + width).max(low + 2.0 * RESOLUTION);
                (0..OFFSETS).map(|k| low + (high - low) * k as f64 / (count - 1.0)).collect()
            }
            (None, Some(pass)) => {
                if pass <= lowest {
                    return Ok((pass, runs));
                }
                span *= 2.0;
                let low = (pass - span).max(lowest);
                (0..OFFSETS).map(|k| low + (pass - low) * k as f64 / count).collect()
            }
            (Some(fail), None) => {
                span *= 2.0;
                (1..=OFFSETS).map(|k| fail + span * k as f64 / count).collect()
            }
        };
        if runs == MOST_RUNS {
            return Err(Error::Bench(match passing {
                Some(found) => format!("no boundary within {MOST_RUNS} runs; the least passing offset seen was {:.2} ps", found * 1e12),
                None => format!("no passing offset within {MOST_RUNS} runs, up to {:.2} ps", offsets[OFFSETS - 1] * 1e12),
            }));
        }
        let passed = measure(&offsets)?;
        runs += 1;
        match least_passing(&offsets, &passed) {
            Some(k) => {
                passing = Some(offsets[k]);
                if k > 0 {
                    failing = Some(offsets[k - 1]);
                }
            }
            None => failing = Some(offsets[OFFSETS - 1]),
        }
        if let (Some(fail), Some(pass)) = (failing, passing) {
            if fail >= pass {
                return Err(Error::Bench(format!("{:.2} ps fails though {:.2} ps passed before", fail * 1e12, pass * 1e12)));
            }
        }
    }
}

// search runs

/// The timeline of one search run: a reference cycle at a wide offset, then one cycle an offset.
/// Each cycle begins with the clock low and the data at its first level, and is run on its own.
#[derive(Debug, Clone)]
pub struct Timeline {
    pub clock: Vec<(f64, f64)>,
    pub data: Vec<(f64, f64)>,
    pub cycles: Vec<Cycle>,
    /// (from, to) of each cycle's window
    pub windows: Vec<(f64, f64)>,
    /// where each cycle begins
    pub starts: Vec<f64>,
    pub stop: f64,
}

impl Timeline {
    /// The sources of cycle `k` alone, from 0, each starting at its level where the cycle begins.
    pub fn lone(&self, k: usize) -> (Vec<(f64, f64)>, Vec<(f64, f64)>, f64) {
        let start = self.starts[k];
        let end = self.starts.get(k + 1).copied().unwrap_or(self.stop);
        let piece = |points: &[(f64, f64)]| -> Vec<(f64, f64)> {
            if points.is_empty() {
                return Vec::new();
            }
            let level = points.iter().take_while(|(time, _)| *time <= start).last().map_or(points[0].1, |point| point.1);
            let mut found = vec![(0.0, level)];
            found.extend(points.iter().filter(|(time, _)| *time > start && *time < end).map(|(time, level)| (time - start, *level)));
            found
        };
        (piece(&self.clock), piece(&self.data), end - start)
    }
}

/// Adds a ramp from `from` to `to` whose 50 % point is at `middle`.
fn ramp_at(points: &mut Vec<(f64, f64)>, middle: f64, full: f64, from: f64, to: f64) {
    points.push((middle - 0.5 * full, from));
    points.push((middle + 0.5 * full, to));
}

/// A setup or hold run. Offsets are after the clock edge for a hold and before it for a setup,
/// so a larger offset is always the safer one. Each cycle is as long as its own offset needs.
/// A hold's delay runs from the clock edge, a setup's from the later edge.
pub fn check_timeline(timing_type: TimingType, data_rising: bool, offsets: &[f64], data_ramp: f64, clock_ramp: f64, settle: f64, vdd: f64) -> Timeline {
    let hold = timing_type == TimingType::HoldRising;
    let widest = offsets.iter().copied().fold(0.0, f64::max);
    let wide = widest + data_ramp + clock_ramp + settle;
    let (before, after) = if data_rising { (0.0, vdd) } else { (vdd, 0.0) };

    let mut clock = vec![(0.0, 0.0)];
    let mut data = vec![(0.0, before)];
    let mut cycles = Vec::new();
    let mut windows = Vec::new();
    let mut starts = Vec::new();
    let mut start = 0.0;
    for (k, &offset) in std::iter::once(&wide).chain(offsets).enumerate() {
        starts.push(start);
        // clock rise after the data ramp of a setup; high past the data ramp of a hold
        let lead = if hold { (0.5 * clock_ramp).max(0.5 * data_ramp - offset) } else { (offset + 0.5 * data_ramp).max(0.5 * clock_ramp) };
        let rise = start + lead + GAP;
        let high = if hold && k > 0 { (clock_ramp + settle).max(offset + data_ramp + GAP) } else { clock_ramp + settle };
        let fall = rise + high;
        let edge = if hold { rise + offset } else { rise - offset };
        ramp_at(&mut clock, rise, clock_ramp, 0.0, vdd);
        ramp_at(&mut clock, fall, clock_ramp, vdd, 0.0);
        ramp_at(&mut data, edge, data_ramp, before, after);
        let restore = (fall + 0.5 * clock_ramp + 0.5 * data_ramp + GAP).max(edge + data_ramp + GAP);
        ramp_at(&mut data, restore, data_ramp, after, before);
        // a hold's output follows the clock whichever edge comes later
        let mut cycle = Cycle::new(edge, rise, fall);
        if hold {
            cycle.launch = rise;
        }
        cycles.push(cycle);
        windows.push((start, fall + 0.5 * clock_ramp + settle));
        start = restore + 0.5 * data_ramp + settle;
    }
    Timeline { clock, data, cycles, windows, starts, stop: start }
}

/// A pulse shape: a trapezoid, or a triangle that does not reach the rail where the pulse is
/// narrower than its ramp.
fn pulse_at(points: &mut Vec<(f64, f64)>, middle: f64, width: f64, ramp: f64, from: f64, to: f64) {
    if width >= ramp {
        ramp_at(points, middle, ramp, from, to);
        ramp_at(points, middle + width, ramp, to, from);
    } else {
        let share = (0.5 * (width + ramp) / ramp).max(0.0);
        points.push((middle - 0.5 * ramp, from));
        points.push((middle + 0.5 * width, from + (to - from) * share));
        points.push((middle + width + 0.5 * ramp, from));
    }
}

/// A high-pulse run: the output must reach 90 % of the supply on each clock pulse.
pub fn high_pulse_timeline(widths: &[f64], clock_ramp: f64, settle: f64, vdd: f64) -> Timeline {
    let wide = widths.iter().copied().fold(0.0, f64::max) + clock_ramp + settle;
    let mut clock = vec![(0.0, 0.0)];
    let mut cycles = Vec::new();
    let mut windows = Vec::new();
    let mut starts = Vec::new();
    let mut start = 0.0;
    for &width in std::iter::once(&wide).chain(widths) {
        starts.push(start);
        let rise = start + 0.5 * clock_ramp + GAP;
        pulse_at(&mut clock, rise, width, clock_ramp, 0.0, vdd);
        let close = rise + width;
        cycles.push(Cycle::new(rise, rise, close));
        windows.push((rise - 0.5 * clock_ramp, close + 0.5 * clock_ramp + settle));
        start = close + 0.5 * clock_ramp + settle;
    }
    Timeline { clock, data: Vec::new(), cycles, windows, starts, stop: start }
}

/// A low-pulse run: the data pin takes its new level while the clock is high and the latch
/// closed, and the low pulse must let the latch take it, so that the output pulses on the next
/// high phase (data rising) or stays low through it (data falling). `delay` is the output's
/// expected delay and transition, after which a pulse of the first high phase has gone.
pub fn low_pulse_timeline(data_rising: bool, widths: &[f64], clock_ramp: f64, data_ramp: f64, settle: f64, delay: f64, vdd: f64) -> Timeline {
    let wide = widths.iter().copied().fold(0.0, f64::max) + clock_ramp + settle;
    let (before, after) = if data_rising { (0.0, vdd) } else { (vdd, 0.0) };
    let mut clock = vec![(0.0, 0.0)];
    let mut data = vec![(0.0, before)];
    let mut cycles = Vec::new();
    let mut windows = Vec::new();
    let mut starts = Vec::new();
    let mut start = 0.0;
    for &width in std::iter::once(&wide).chain(widths) {
        starts.push(start);
        let rise = start + settle + 0.5 * clock_ramp + GAP;
        ramp_at(&mut clock, rise, clock_ramp, 0.0, vdd);
        let edge = rise + 0.5 * clock_ramp + GAP + 0.5 * data_ramp;
        ramp_at(&mut data, edge, data_ramp, before, after);
        let fall = edge + 0.5 * data_ramp + settle;
        pulse_at(&mut clock, fall, width, clock_ramp, vdd, 0.0);
        let back = fall + width;
        let close = back + clock_ramp + settle;
        ramp_at(&mut clock, close, clock_ramp, vdd, 0.0);
        let restore = close + 0.5 * clock_ramp + GAP + 0.5 * data_ramp;
        ramp_at(&mut data, restore, data_ramp, after, before);
        let from = if data_rising { back - 0.5 * clock_ramp } else { back + 0.5 * clock_ramp + delay };
        cycles.push(Cycle::new(edge, back, close));
        windows.push((from, close));
        start = restore + 0.5 * data_ramp + GAP;
    }
    Timeline { clock, data, cycles, windows, starts, stop: start }
}

// flip-flop runs, drawn for a clock that captures on its rising edge

/// A flip-flop's setup or hold run. Each cycle first stores the level that its capture must
/// change, so that the output switches at the measured edge. A setup's data moves `offset`
/// ahead of the clock to the level the clock must capture; a hold's data takes the level to be
/// captured long before the clock and leaves it `offset` after. The output's delay runs from
/// the later edge for a setup and from the clock edge for a hold, whose output follows the
/// clock whichever edge comes later. `inverting` says that the output is the inverse of the
/// captured level.
pub fn flop_timeline(timing_type: TimingType, data_rising: bool, offsets: &[f64], data_ramp: f64, clock_ramp: f64, settle: f64, inverting: bool, vdd: f64) -> Timeline {
    let hold = timing_type.is_hold();
    let widest = offsets.iter().copied().fold(0.0, f64::max);
    let wide = widest + data_ramp + clock_ramp + settle;
    let (before, after) = if data_rising { (0.0, vdd) } else { (vdd, 0.0) };
    let captured_high = if hold { !data_rising } else { data_rising };
    let expect = captured_high != inverting;
    let first_level = if hold { after } else { before };

    let mut clock = vec![(0.0, 0.0)];
    let mut data = vec![(0.0, first_level)];
    let mut cycles = Vec::new();
    let mut windows = Vec::new();
    let mut starts = Vec::new();
    let mut start = 0.0;
    for &offset in std::iter::once(&wide).chain(offsets) {
        starts.push(start);

        // first capture, then release
        let first = start + GAP + 0.5 * clock_ramp;
        let release = first + clock_ramp + settle;
        ramp_at(&mut clock, first, clock_ramp, 0.0, vdd);
        ramp_at(&mut clock, release, clock_ramp, vdd, 0.0);
        let free = release + 0.5 * clock_ramp + GAP;

        // measured capture and its data edge
        let (rise, edge) = if hold {
            let middle = free + 0.5 * data_ramp;
            ramp_at(&mut data, middle, data_ramp, after, before);
            let settled = middle + 0.5 * data_ramp;
            let rise = (settled + settle + 0.5 * clock_ramp).max(settled + GAP + 0.5 * data_ramp - offset);
            (rise, rise + offset)
        } else {
            let rise = (free + settle + 0.5 * clock_ramp).max(free + 0.5 * data_ramp + offset);
            (rise, rise - offset)
        };
        ramp_at(&mut clock, rise, clock_ramp, 0.0, vdd);
        ramp_at(&mut data, edge, data_ramp, before, after);
        let close = rise.max(edge) + 0.5 * clock_ramp.max(data_ramp) + settle;
        let mut cycle = Cycle::new(edge, rise, close);
        if hold {
            cycle.launch = rise;
        }
        cycle.expect = Some(expect);
        cycles.push(cycle);
        windows.push((release, close));

        // back to the first level for the next cycle's start
        let back = close + GAP;
        ramp_at(&mut clock, back, clock_ramp, vdd, 0.0);
        ramp_at(&mut data, back, data_ramp, after, first_level);
        start = back + 0.5 * clock_ramp.max(data_ramp) + GAP;
    }
    Timeline { clock, data, cycles, windows, starts, stop: start }
}

/// A flip-flop's pulse-width run. Each cycle stores the other level of the data, then the data
/// takes `high` or low, and the clock gives a pulse of each width: held at its capturing level
/// (`active`), or released and taken back to it. The output must end at the level the cell
/// stores from the new data.
pub fn flop_pulse_timeline(active: bool, high: bool, widths: &[f64], clock_ramp: f64, data_ramp: f64, settle: f64, inverting: bool, vdd: f64) -> Timeline {
    let wide = widths.iter().copied().fold(0.0, f64::max) + clock_ramp + settle;
    let (before, after) = if high { (0.0, vdd) } else { (vdd, 0.0) };
    let mut clock = vec![(0.0, 0.0)];
    let mut data = vec![(0.0, before)];
    let mut cycles = Vec::new();
    let mut windows = Vec::new();
    let mut starts = Vec::new();
    let mut start = 0.0;
    for &width in std::iter::once(&wide).chain(widths) {
        starts.push(start);

        // the other level stored
        let first = start + GAP + 0.5 * clock_ramp;
        ramp_at(&mut clock, first, clock_ramp, 0.0, vdd);
        let mut free = first + 0.5 * clock_ramp + settle;
        if active {
            let release = free + 0.5 * clock_ramp;
            ramp_at(&mut clock, release, clock_ramp, vdd, 0.0);
            free = release + 0.5 * clock_ramp + GAP;
        }

        // new data, then the pulse under search
        let middle = free + 0.5 * data_ramp;
        ramp_at(&mut data, middle, data_ramp, before, after);
        let pulse = middle + 0.5 * data_ramp + settle + 0.5 * clock_ramp;
        let (from, to) = if active { (0.0, vdd) } else { (vdd, 0.0) };
        pulse_at(&mut clock, pulse, width, clock_ramp, from, to);
        let close = pulse + width + 0.5 * clock_ramp + settle;
        let mut cycle = Cycle::new(pulse, pulse, close);
        cycle.expect = Some(high != inverting);
        cycles.push(cycle);
        windows.push((pulse, close));

        // back to the first levels
        let back = close + GAP;
        if !active {
            ramp_at(&mut clock, back, clock_ramp, vdd, 0.0);
        }
        ramp_at(&mut data, back, data_ramp, after, before);
        start = back + 0.5 * clock_ramp.max(data_ramp) + GAP;
    }
    Timeline { clock, data, cycles, windows, starts, stop: start }
}

/// A latch's setup or hold run, drawn for a latch that is open while the clock is high. Each
/// cycle opens the latch on the old level of the data. For a setup the data then moves
/// `offset` ahead of the closing edge, and the output must follow it, its delay measured from
/// the data edge. For a hold the data moves `offset` after the closing edge, and the output
/// must keep the old level.
pub fn latch_timeline(timing_type: TimingType, data_rising: bool, offsets: &[f64], data_ramp: f64, clock_ramp: f64, settle: f64, vdd: f64) -> Timeline {
    let hold = timing_type.is_hold();
    let widest = offsets.iter().copied().fold(0.0, f64::max);
    let wide = widest + data_ramp + clock_ramp + settle;
    let (before, after) = if data_rising { (0.0, vdd) } else { (vdd, 0.0) };

    let mut clock = vec![(0.0, 0.0)];
    let mut data = vec![(0.0, before)];
    let mut cycles = Vec::new();
    let mut windows = Vec::new();
    let mut starts = Vec::new();
    let mut start = 0.0;
    for &offset in std::iter::once(&wide).chain(offsets) {
        starts.push(start);

        // open on the old level
        let open = start + GAP + 0.5 * clock_ramp;
        ramp_at(&mut clock, open, clock_ramp, 0.0, vdd);
        let earliest = open + 0.5 * clock_ramp + settle;

        // closing edge and data edge
        let (fall, edge) = if hold {
            let fall = (earliest + 0.5 * clock_ramp).max(earliest + 0.5 * data_ramp - offset);
            (fall, fall + offset)
        } else {
            let fall = (earliest + 0.5 * data_ramp + offset).max(earliest + 0.5 * clock_ramp);
            (fall, fall - offset)
        };
        ramp_at(&mut clock, fall, clock_ramp, vdd, 0.0);
        ramp_at(&mut data, edge, data_ramp, before, after);
        let close = fall.max(edge) + 0.5 * clock_ramp.max(data_ramp) + settle;
        let mut cycle = Cycle::new(edge, fall, close);
        cycle.launch = edge;
        cycle.expect = Some(if hold { !data_rising } else { data_rising });
        cycles.push(cycle);
        windows.push(((edge - 0.5 * data_ramp).min(fall - 0.5 * clock_ramp), close));

        // back to the old level
        let back = close + GAP;
        ramp_at(&mut data, back, data_ramp, after, before);
        start = back + 0.5 * data_ramp + GAP;
    }
    Timeline { clock, data, cycles, windows, starts, stop: start }
}

/// The timeline with its clock levels turned over, for a flip-flop that captures on the
/// falling edge; every edge keeps its time.
pub fn falling_clock(mut timeline: Timeline, vdd: f64) -> Timeline {
    for point in &mut timeline.clock {
        point.1 = vdd - point.1;
    }
    timeline
}

/// Points with their times made strictly rising.
fn rising(points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut last = f64::NEG_INFINITY;
    points
        .iter()
        .map(|&(time, level)| {
            let time = if time <= last { last + 1e-15 } else { time };
            last = time;
            (time, level)
        })
        .collect()
}

/// A PWL source text, times made strictly rising.
fn pwl(name: &str, node: &str, points: &[(f64, f64)]) -> String {
    let mut text = format!("{name} {node} 0 pwl(");
    for (time, level) in rising(points) {
        let _ = write!(text, "\n+ {} {}", number(time), number(level));
    }
    text.push(')');
    text
}

/// Runs the cycles of one timeline in one ngspice process, each as a transient of its own from
/// the DC state, and fills each cycle's readings from the log.
///
/// Run back to back in one transient, the cycles carried history: on ICGx2 at TT an enable
/// restored about 130 ps before the next data edge moved the disabling setup 1.1 ps earlier
/// than a lone cycle's.
fn run_timeline(setup: &Setup, timeline: &Timeline, what: &str, clock: &str, data: Option<&str>, sides: &str, output: &str, load: f64, name: &str) -> Result<Vec<Cycle>> {
    let vdd = setup.corner.vdd;
    let out = output.to_lowercase();
    let data = data.filter(|_| !timeline.data.is_empty());
    let (first_clock, first_data, _) = timeline.lone(0);
    let mut sources = sides.to_string();
    sources.push_str(&pwl("vclock", &clock.to_lowercase(), &first_clock));
    sources.push('\n');
    if let Some(pin) = data {
        sources.push_str(&pwl(arcs::DATA_SOURCE, &pin.to_lowercase(), &first_data));
        sources.push('\n');
    }
    let mut text = String::new();
    let _ = writeln!(text, "alter cload = {}", number(load));
    for k in 0..timeline.cycles.len() {
        let (clock_points, data_points, stop) = timeline.lone(k);
        let start = timeline.starts[k];
        let (from, to) = (number(timeline.windows[k].0 - start), number(timeline.windows[k].1 - start));
        let _ = writeln!(text, "echo \"{}{k}\"", runs::MARKER);
        let _ = writeln!(text, "{}", arcs::alter_pwl("vclock", &rising(&clock_points)));
        if data.is_some() {
            let _ = writeln!(text, "{}", arcs::alter_pwl(arcs::DATA_SOURCE, &rising(&data_points)));
        }
        // the transient ends shortly after the window, since nothing after it is read
        let end = (timeline.windows[k].1 - start + GAP).min(stop);
        let _ = writeln!(text, "tran {} {} 0 {}", number(arcs::PRINT_STEP), number(end), number(setup.step));
        let _ = writeln!(text, "meas tran up when v({out})={} rise=1 td={from}", number(0.5 * vdd));
        let _ = writeln!(text, "meas tran up90 when v({out})={} rise=1 td={from}", number(0.9 * vdd));
        let _ = writeln!(text, "meas tran down90 when v({out})={} fall=1 td={from}", number(0.9 * vdd));
        let _ = writeln!(text, "meas tran down when v({out})={} fall=1 td={from}", number(0.5 * vdd));
        let _ = writeln!(text, "meas tran highest max v({out}) from={from} to={to}");
        let _ = writeln!(text, "meas tran lowest min v({out}) from={from} to={to}");
        let _ = writeln!(text, "meas tran last find v({out}) at={to}");
    }
    // the clock source carries the pulse; the input source of the template stays idle
    let deck = arcs::fill(setup, what, "idle", output, &sources, &text)?;
    let folder = runs::worker_folder(&setup.runs)?;
    let values = runs::run(&folder, name, &deck, timeline.cycles.len(), setup.corner.temp)?;
    Ok(read_cycles(timeline, &values))
}

/// Each cycle with the readings of its own transient, in the timeline's time; a crossing after
/// the cycle's window counts as none.
pub fn read_cycles(timeline: &Timeline, values: &[Values]) -> Vec<Cycle> {
    timeline
        .cycles
        .iter()
        .zip(&timeline.windows)
        .zip(&timeline.starts)
        .zip(values)
        .map(|(((cycle, (_, to)), start), values)| {
            let inside = |name: &str| values.get(name).map(|time| time + start).filter(|time| *time <= *to);
            Cycle {
                up: inside("up"),
                down: inside("down"),
                up_90: inside("up90"),
                down_90: inside("down90"),
                highest: values.get("highest").copied(),
                lowest: values.get("lowest").copied(),
                last: values.get("last").copied(),
                ..*cycle
            }
        })
        .collect()
}

/// One searched constraint value and the runs it took.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub value: f64,
    pub runs: usize,
}

/// The output and its load for a cell's searches.
fn output_of(setup: &Setup, kit: &KitArc) -> (&'static str, f64) {
    (setup.cell.outputs[0].name, kit.index_2()[0])
}

/// Setup or hold of `check` at side state `side` and one point: data `rising` or falling with
/// `data_transition`, the clock with `clock_transition`, searched around `guess`.
#[allow(clippy::too_many_arguments)]
pub fn search_check(setup: &Setup, check: &Check, side: State, rising: bool, data_transition: f64, clock_transition: f64, guess: f64, kit: &KitArc, label: &str) -> Result<Found> {
    let vdd = setup.corner.vdd;
    let criterion = check.criteria[usize::from(!rising)];
    let (output, load) = output_of(setup, kit);
    let data_ramp = arcs::ramp(data_transition);
    let clock_ramp = arcs::ramp(clock_transition);
    let settle = (arcs::SETTLE_FACTOR * kit.settle(clock_transition, load)).max(arcs::LEAST_SETTLE);
    let sides = arcs::sides(setup, side, &[check.pin, check.related])?;
    let edge = if rising { "rising" } else { "falling" };
    let what = format!("{} {} {} {edge} at {:.1} ps, {} at {:.1} ps", check.pin, check.timing_type.word(), cells::spelled(side), data_transition * 1e12, check.related, clock_transition * 1e12);
    let inverting = if setup.cell.register.is_some() { setup.cell.inverting(check.pin, side)? } else { false };
    let mut run = 0;
    let measure = |offsets: &[f64]| -> Result<Vec<bool>> {
        let timeline = match setup.cell.capturing_edge() {
            None => check_timeline(check.timing_type, rising, offsets, data_ramp, clock_ramp, settle, vdd),
            Some(clocked) => {
                let timeline = if setup.cell.is_latch() {
                    latch_timeline(check.timing_type, rising, offsets, data_ramp, clock_ramp, settle, vdd)
                } else {
                    flop_timeline(check.timing_type, rising, offsets, data_ramp, clock_ramp, settle, inverting, vdd)
                };
                if clocked.rising { timeline } else { falling_clock(timeline, vdd) }
            }
        };
        let name = format!("{}_{label}_{run}", setup.tag());
        run += 1;
        let cycles = run_timeline(setup, &timeline, &what, check.related, Some(check.pin), &sides, output, load, &name)?;
        let reference = cycles[0];
        if !passes(criterion, &reference, &reference, vdd, clock_ramp) {
            return Err(Error::Spice(format!("{}: {what}: the output does not do as it must even at a wide offset ({:.1} ps), see {name}.sp", setup.tag(), (reference.clock - reference.edge).abs() * 1e12)));
        }
        Ok(cycles[1..].iter().map(|cycle| passes(criterion, cycle, &reference, vdd, clock_ramp)).collect())
    };
    let width = (0.25 * (data_ramp + clock_ramp)).clamp(LEAST_WIDTH, MOST_WIDTH);
    let (value, runs) = boundary(measure, guess, width, None).map_err(|error| Error::Bench(format!("{}: {what}: {error}", setup.tag())))?;
    Ok(Found { value, runs })
}

/// The least high (`high`) or low pulse of the clock pin at one clock transition. A low pulse
/// must let the latch take both levels of the data pin, and a flip-flop must store both levels
/// of its data after either pulse, so each is the larger of two searches.
pub fn search_pulse(setup: &Setup, pulse: &PulseWidth, high: bool, clock_transition: f64, guess: f64, kit: &KitArc, label: &str) -> Result<Found> {
    let vdd = setup.corner.vdd;
    let (output, load) = output_of(setup, kit);
    let clock_ramp = arcs::ramp(clock_transition);
    let delay = kit.settle(clock_transition, load);
    let settle = (arcs::SETTLE_FACTOR * delay).max(arcs::LEAST_SETTLE);
    let width = (0.25 * clock_ramp).clamp(LEAST_WIDTH, MOST_WIDTH);
    if let Some(clocked) = setup.cell.capturing_edge() {
        let active = high == clocked.rising;
        let inverting = setup.cell.inverting(pulse.data, pulse.side)?;
        let data_ramp = arcs::ramp(arcs::DATA_TRANSITION);
        let sides = arcs::sides(setup, pulse.side, &[pulse.pin, pulse.data])?;
        let mut found = Found { value: f64::NEG_INFINITY, runs: 0 };
        for level in [true, false] {
            let what = format!("{} {} pulse storing {} {}, {:.1} ps", pulse.pin, if high { "high" } else { "low" }, pulse.data, u8::from(level), clock_transition * 1e12);
            let mut run = 0;
            let measure = |widths: &[f64]| -> Result<Vec<bool>> {
                let timeline = flop_pulse_timeline(active, level, widths, clock_ramp, data_ramp, settle, inverting, vdd);
                let timeline = if clocked.rising { timeline } else { falling_clock(timeline, vdd) };
                let name = format!("{}_{label}_{}_{run}", setup.tag(), u8::from(level));
                run += 1;
                let cycles = run_timeline(setup, &timeline, &what, pulse.pin, Some(pulse.data), &sides, output, load, &name)?;
                let stored = |cycle: &Cycle| cycle.expect.is_some_and(|high| cycle.settled_at(high, vdd));
                if !stored(&cycles[0]) {
                    return Err(Error::Spice(format!("{}: {what}: the cell does not store the level even at a wide pulse, see {name}.sp", setup.tag())));
                }
                Ok(cycles[1..].iter().map(stored).collect())
            };
            let (value, runs) = boundary(measure, guess, width, Some(0.0)).map_err(|error| Error::Bench(format!("{}: {what}: {error}", setup.tag())))?;
            found = Found { value: found.value.max(value), runs: found.runs + runs };
        }
        return Ok(found);
    }
    if high {
        let sides = arcs::sides(setup, pulse.side, &[pulse.pin])?;
        let what = format!("{} high pulse at {}, {:.1} ps", pulse.pin, cells::spelled(pulse.side), clock_transition * 1e12);
        let mut run = 0;
        let measure = |widths: &[f64]| -> Result<Vec<bool>> {
            let timeline = high_pulse_timeline(widths, clock_ramp, settle, vdd);
            let name = format!("{}_{label}_{run}", setup.tag());
            run += 1;
            let cycles = run_timeline(setup, &timeline, &what, pulse.pin, None, &sides, output, load, &name)?;
            let whole = |cycle: &Cycle| cycle.highest.is_some_and(|highest| highest >= (1.0 - GLITCH) * vdd);
            if !whole(&cycles[0]) {
                return Err(Error::Spice(format!("{}: {what}: the output gives no whole pulse even at a wide pulse, see {name}.sp", setup.tag())));
            }
            Ok(cycles[1..].iter().map(whole).collect())
        };
        let (value, runs) = boundary(measure, guess, width, Some(0.0)).map_err(|error| Error::Bench(format!("{}: {what}: {error}", setup.tag())))?;
        return Ok(Found { value, runs });
    }

    let side: Vec<(&str, bool)> = pulse.side.iter().copied().filter(|(pin, _)| *pin != pulse.data).collect();
    let sides = arcs::sides(setup, &side, &[pulse.pin, pulse.data])?;
    let mut found = Found { value: f64::NEG_INFINITY, runs: 0 };
    for rising in [true, false] {
        let what = format!("{} low pulse taking {} {}, {:.1} ps", pulse.pin, pulse.data, if rising { "rising" } else { "falling" }, clock_transition * 1e12);
        let mut run = 0;
        let measure = |widths: &[f64]| -> Result<Vec<bool>> {
            let timeline = low_pulse_timeline(rising, widths, clock_ramp, clock_ramp, settle, delay, vdd);
            let name = format!("{}_{label}_{}_{run}", setup.tag(), if rising { "rise" } else { "fall" });
            run += 1;
            let cycles = run_timeline(setup, &timeline, &what, pulse.pin, Some(pulse.data), &sides, output, load, &name)?;
            let taken = |cycle: &Cycle| {
                cycle.highest.is_some_and(|highest| if rising { highest >= (1.0 - GLITCH) * vdd } else { highest < GLITCH * vdd })
            };
            if !taken(&cycles[0]) {
                return Err(Error::Spice(format!("{}: {what}: the latch does not take the new level even at a wide pulse, see {name}.sp", setup.tag())));
            }
            Ok(cycles[1..].iter().map(taken).collect())
        };
        let (value, runs) = boundary(measure, guess, width, Some(0.0)).map_err(|error| Error::Bench(format!("{}: {what}: {error}", setup.tag())))?;
        found = Found { value: found.value.max(value), runs: found.runs + runs };
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use crate::liberty::constraint::*;

    const VDD: f64 = 0.7;

    fn cycle(edge: f64) -> Cycle {
        Cycle::new(edge, 0.0, 200e-12)
    }

    /// A hold's cycle, its delay from the clock edge at 0, as check_timeline draws it.
    fn hold_cycle(edge: f64) -> Cycle {
        Cycle { launch: 0.0, ..cycle(edge) }
    }

    // the review's ICGx2 probe at TT: GCLK stays at 0 V when ENA falls 35 ps or more ahead of
    // CLK and passes a whole pulse at 32 ps and less, while CLK to GCLK grows from 19.3 ps at a
    // wide offset to 21.2 ps at 25 ps
    fn review(offset: f64) -> Cycle {
        let highest = if offset >= 35e-12 {
            0.0
        } else if offset <= 32e-12 {
            VDD
        } else {
            VDD * (35e-12 - offset) / 3e-12
        };
        let delay = if offset >= 60e-12 { 19.3e-12 } else { 19.3e-12 + 1.9e-12 * (60e-12 - offset) / 35e-12 };
        Cycle { up: Some(delay), highest: Some(highest), ..cycle(-offset) }
    }

    fn search(criterion: Criterion, curve: fn(f64) -> Cycle, guess: f64) -> f64 {
        let reference = curve(200e-12);
        let measure = |offsets: &[f64]| Ok(offsets.iter().map(|offset| passes(criterion, &curve(*offset), &reference, VDD, 20e-12)).collect());
        boundary(measure, guess, 15e-12, None).unwrap().0
    }

    #[test]
    fn a_disabling_enable_is_searched_by_the_still_output_and_lands_between_32_and_35_ps() {
        for guess in [20e-12, 34e-12, 60e-12] {
            let found = search(Criterion::StayLow, review, guess);
            assert!(found > 32e-12 && found <= 35e-12 + RESOLUTION, "{found}");
            assert!((found - 25e-12).abs() > 5e-12);
        }
    }

    #[test]
    fn push_out_on_the_same_curve_would_find_the_wrong_side() {
        // the review's point: 10 % push-out is met down at 25 ps, where GCLK passes a pulse
        let found = search(Criterion::Switch, review, 30e-12);
        assert!(found < 26e-12, "{found}");
    }

    #[test]
    fn push_out_just_past_ten_percent_fails_and_just_under_passes() {
        let reference = Cycle { up: Some(20e-12), ..cycle(-100e-12) };
        let under = Cycle { up: Some(21.99e-12), ..cycle(-10e-12) };
        let over = Cycle { up: Some(22.01e-12), ..cycle(-10e-12) };
        assert!(passes(Criterion::Switch, &under, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::Switch, &over, &reference, VDD, 20e-12));
        // measured from the later edge: data 5 ps after the clock
        let late = Cycle { up: Some(26e-12), ..cycle(5e-12) };
        assert!(passes(Criterion::Switch, &late, &reference, VDD, 20e-12));
        // a rise after the clock closes is no pulse
        let closed = Cycle { up: Some(250e-12), ..cycle(-10e-12) };
        assert!(!passes(Criterion::Switch, &closed, &reference, VDD, 20e-12));
    }

    #[test]
    fn a_glitch_just_under_and_just_over_ten_percent() {
        let reference = cycle(-100e-12);
        let under = Cycle { highest: Some(0.0699), ..cycle(-10e-12) };
        let over = Cycle { highest: Some(0.0701), ..cycle(-10e-12) };
        assert!(passes(Criterion::StayLow, &under, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::StayLow, &over, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::StayLow, &cycle(0.0), &reference, VDD, 20e-12));
    }

    #[test]
    fn a_pulse_kept_whole_and_one_cut_short() {
        // GCLK rises 20 ps after CLK at a wide offset; CLK falls at 200 ps with a 20 ps ramp
        let reference = Cycle { up: Some(20e-12), up_90: Some(25e-12), ..hold_cycle(100e-12) };
        let whole = Cycle { up: Some(20e-12), up_90: Some(30e-12), down_90: Some(205e-12), ..hold_cycle(10e-12) };
        let cut = Cycle { down_90: Some(60e-12), ..whole };
        let none = hold_cycle(10e-12);
        assert!(passes(Criterion::WholePulse, &whole, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::WholePulse, &cut, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::WholePulse, &none, &reference, VDD, 20e-12));
        // falling back through 90 % from the start of CLK's falling ramp on is still whole
        assert!(passes(Criterion::WholePulse, &Cycle { down_90: Some(190.01e-12), ..whole }, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::WholePulse, &Cycle { down_90: Some(189.99e-12), ..whole }, &reference, VDD, 20e-12));
    }

    #[test]
    fn a_whole_pulse_just_past_ten_percent_late_from_the_clock_edge_fails() {
        let reference = Cycle { up: Some(20e-12), up_90: Some(25e-12), ..hold_cycle(300e-12) };
        let late = |up: f64, edge: f64| Cycle { up: Some(up), up_90: Some(up + 5e-12), ..hold_cycle(edge) };
        assert!(passes(Criterion::WholePulse, &late(21.99e-12, -30e-12), &reference, VDD, 20e-12));
        assert!(!passes(Criterion::WholePulse, &late(22.01e-12, -30e-12), &reference, VDD, 20e-12));
        // the enable falling 10 ps after CLK: 22.01 ps from CLK is 12.01 ps from the enable's
        // edge, and the delay runs from CLK
        assert!(!passes(Criterion::WholePulse, &late(22.01e-12, 10e-12), &reference, VDD, 20e-12));
        assert!(passes(Criterion::WholePulse, &late(21.99e-12, 10e-12), &reference, VDD, 20e-12));
        // measured from the enable's edge, the same rise would pass
        assert!(passes(Criterion::WholePulse, &Cycle { launch: 10e-12, ..late(22.01e-12, 10e-12) }, &Cycle { launch: 0.0, ..reference }, VDD, 20e-12));
        // a reference without a rise decides nothing, and a rise after CLK falls is no pulse
        assert!(!passes(Criterion::WholePulse, &late(20e-12, -30e-12), &Cycle { up: None, ..reference }, VDD, 20e-12));
        assert!(!passes(Criterion::WholePulse, &Cycle { up: Some(201e-12), ..late(20e-12, -30e-12) }, &reference, VDD, 20e-12));
    }

    // made up after lib/'s ICGx2 at TT before the delay bound: with ENA falling `offset` after
    // CLK, GCLK keeps a whole pulse down to -34.31 ps, while CLK to GCLK grows from 19.21 ps at
    // -20 ps and more to 21.131 ps (10 % over) at -25.58 ps and 66.9 ps at -34.31 ps
    fn falling_enable(offset: f64) -> Cycle {
        let wide = 19.21e-12;
        let delay = if offset >= -20e-12 {
            wide
        } else if offset >= -25.58e-12 {
            wide * (1.0 + 0.1 * (-20e-12 - offset) / 5.58e-12)
        } else {
            1.1 * wide + (66.9e-12 - 1.1 * wide) * (-25.58e-12 - offset) / 8.73e-12
        };
        let whole = offset >= -34.31e-12;
        Cycle { up: Some(delay), up_90: whole.then_some(delay + 4e-12), ..hold_cycle(offset) }
    }

    #[test]
    fn a_falling_enable_hold_is_searched_by_the_delay_from_clk_and_not_by_the_whole_pulse_alone() {
        assert!(falling_enable(-34e-12).up_90.is_some() && falling_enable(-34.5e-12).up_90.is_none());
        for guess in [-45e-12, -30e-12, -10e-12] {
            let found = search(Criterion::WholePulse, falling_enable, guess);
            assert!(found >= -25.58e-12 - 1e-16 && found <= -25.58e-12 + RESOLUTION, "{found}");
        }
    }

    fn capture(launch: f64, up: Option<f64>, down: Option<f64>, last: f64, expect: bool) -> Cycle {
        Cycle { up, down, last: Some(last), launch, expect: Some(expect), ..Cycle::new(launch, launch, 400e-12) }
    }

    #[test]
    fn a_capture_just_past_ten_percent_or_ending_off_its_rail_fails() {
        // QN falls 60 ps after the edge at a wide offset
        let reference = capture(100e-12, None, Some(160e-12), 0.0, false);
        assert!(passes(Criterion::Capture, &reference, &reference, VDD, 20e-12));
        assert!(passes(Criterion::Capture, &capture(100e-12, None, Some(165.99e-12), 0.069, false), &reference, VDD, 20e-12));
        assert!(!passes(Criterion::Capture, &capture(100e-12, None, Some(166.01e-12), 0.0, false), &reference, VDD, 20e-12));
        // in time, but back up past 10 % of the supply at the window's end
        assert!(!passes(Criterion::Capture, &capture(100e-12, None, Some(160e-12), 0.071, false), &reference, VDD, 20e-12));
        // a rising crossing is not the falling one asked for, and one before the launch is no capture
        assert!(!passes(Criterion::Capture, &capture(100e-12, Some(160e-12), None, 0.0, false), &reference, VDD, 20e-12));
        assert!(!passes(Criterion::Capture, &capture(100e-12, None, Some(90e-12), 0.0, false), &reference, VDD, 20e-12));
        // rising output, from a later launch
        let rising = capture(100e-12, Some(150e-12), None, VDD, true);
        assert!(passes(Criterion::Capture, &capture(120e-12, Some(174e-12), None, 0.64, true), &rising, VDD, 20e-12));
        assert!(!passes(Criterion::Capture, &capture(120e-12, Some(176e-12), None, VDD, true), &rising, VDD, 20e-12));
        assert!(!passes(Criterion::Capture, &capture(120e-12, Some(174e-12), None, 0.62, true), &rising, VDD, 20e-12));
        // a cycle that asks for no level never passes
        assert!(!passes(Criterion::Capture, &Cycle { expect: None, ..reference }, &reference, VDD, 20e-12));
    }

    #[test]
    fn flip_flop_timelines_store_the_other_level_first_and_measure_from_the_right_edge() {
        let offsets = [-5e-12, 10e-12, 30e-12];
        for data_rising in [true, false] {
            for kind in [TimingType::SetupRising, TimingType::HoldRising] {
                let timeline = flop_timeline(kind, data_rising, &offsets, 25e-12, 25e-12, 100e-12, true, VDD);
                assert_eq!(timeline.cycles.len(), 4);
                let hold = kind.is_hold();
                for (k, cycle) in timeline.cycles.iter().enumerate() {
                    // the offset in the safe direction, and the delay's edge
                    if k > 0 {
                        let offset = if hold { cycle.edge - cycle.clock } else { cycle.clock - cycle.edge };
                        assert!((offset - offsets[k - 1]).abs() < 1e-18, "{kind:?} {k}");
                    }
                    let launch = if hold { cycle.clock } else { cycle.clock.max(cycle.edge) };
                    assert_eq!(cycle.launch, launch);
                    // QN is the inverse of the level captured: the new one for a setup, the old one for a hold
                    let captured_high = if hold { !data_rising } else { data_rising };
                    assert_eq!(cycle.expect, Some(!captured_high));

                    // alone: clock low, a first capture of the other level, then the measured one
                    let (clock, data, stop) = timeline.lone(k);
                    assert_eq!(clock[0], (0.0, 0.0));
                    let start = timeline.starts[k];
                    let first_level = data[0].1;
                    let first_capture = clock.iter().position(|(_, level)| *level > 0.0).unwrap();
                    let level_at = |points: &[(f64, f64)], time: f64| points.iter().take_while(|(at, _)| *at <= time).last().unwrap().1;
                    assert_eq!(first_level == VDD, !(captured_high), "{kind:?} {data_rising}");
                    assert_eq!(level_at(&data, clock[first_capture].0), first_level);
                    assert!(clock.iter().all(|(time, _)| *time >= 0.0 && *time < stop));
                    assert!(timeline.windows[k].0 - start > clock[first_capture].0);
                    assert!(cycle.close - start <= stop);
                }
                assert!(timeline.clock.windows(2).all(|pair| pair[1].0 >= pair[0].0));
                assert!(timeline.data.windows(2).all(|pair| pair[1].0 >= pair[0].0));
                assert_eq!(timeline.data.first().unwrap().1, timeline.data.last().unwrap().1);
                assert_eq!(timeline.clock.last().unwrap().1, 0.0);
            }
        }
    }

    #[test]
    fn flip_flop_pulses_hold_or_release_the_clock_and_ask_for_the_new_level() {
        for active in [true, false] {
            for high in [true, false] {
                let timeline = flop_pulse_timeline(active, high, &[8e-12, 40e-12], 25e-12, 25e-12, 100e-12, true, VDD);
                assert_eq!(timeline.cycles.len(), 3);
                for (k, cycle) in timeline.cycles.iter().enumerate() {
                    assert_eq!(cycle.expect, Some(!high));
                    let (clock, data, _) = timeline.lone(k);
                    let start = timeline.starts[k];
                    let level_at = |points: &[(f64, f64)], time: f64| points.iter().take_while(|(at, _)| *at <= time).last().unwrap().1;
                    // the new data is in place before the pulse, and the clock sits where the pulse leaves from
                    let pulse = cycle.clock - start;
                    assert_eq!(level_at(&data, pulse - 12.5e-12), if high { VDD } else { 0.0 });
                    assert_eq!(level_at(&clock, pulse - 12.5e-12), if active { 0.0 } else { VDD });
                    assert_eq!(data[0].1, if high { 0.0 } else { VDD });
                }
                assert!(timeline.clock.windows(2).all(|pair| pair[1].0 >= pair[0].0));
                assert_eq!(timeline.clock.last().unwrap().1, 0.0);
            }
        }
        let drawn = flop_pulse_timeline(true, true, &[8e-12], 25e-12, 25e-12, 100e-12, true, VDD);
        let turned = falling_clock(drawn.clone(), VDD);
        for (one, other) in drawn.clock.iter().zip(&turned.clock) {
            assert_eq!((one.0, VDD - one.1), *other);
        }
        assert_eq!((turned.data, turned.cycles), (drawn.data, drawn.cycles));
    }

    // the review's DHLx1 probe at TT: with the latch open, Q follows D by 22.8 ps, so clock to
    // Q is -177, -77, -27 and -7 ps at offsets of 200, 100, 50 and 30 ps; below 30 ps D to Q
    // grows 0.2 ps a ps, and below 10 ps the latch keeps the old level
    fn latch_review(offset: f64) -> Cycle {
        let data_to_q = 22.8e-12 + 0.2 * (30e-12 - offset).max(0.0);
        let edge = -offset;
        let captured = offset >= 10e-12;
        let mut cycle = Cycle::new(edge, 0.0, 300e-12);
        cycle.launch = edge;
        cycle.expect = Some(true);
        cycle.up = captured.then_some(edge + data_to_q);
        cycle.last = Some(if captured { VDD } else { 0.0 });
        cycle
    }

    #[test]
    fn the_latch_setup_is_searched_by_data_to_q_where_clock_to_q_push_out_finds_the_wrong_side() {
        for (offset, clock_to_q) in [(200e-12, -177.2e-12), (100e-12, -77.2e-12), (50e-12, -27.2e-12), (30e-12, -7.2e-12)] {
            let cycle = latch_review(offset);
            assert!((cycle.up.unwrap() - clock_to_q).abs() < 1e-18 && (cycle.delay_toward(true).unwrap() - 22.8e-12).abs() < 1e-18);
        }
        // D to Q reaches 25.08 ps, 10 % over 22.8 ps, at an offset of 18.6 ps
        for guess in [10e-12, 25e-12, 60e-12] {
            let found = search(Criterion::Follow, latch_review, guess);
            assert!((found - 18.6e-12).abs() <= RESOLUTION + 1e-15, "{found}");
        }
        // clock to Q against its wide value, the later edge being the clock's, passes only past 200 ps
        let reference = latch_review(200e-12);
        let clock_based = |offset: f64| Cycle { launch: 0.0, ..latch_review(offset) };
        let measure = |offsets: &[f64]| Ok(offsets.iter().map(|offset| passes(Criterion::Switch, &clock_based(*offset), &Cycle { launch: 0.0, ..reference }, VDD, 20e-12)).collect());
        let wrong = boundary(measure, 25e-12, 15e-12, None).map(|(found, _)| found);
        assert!(wrong.as_ref().map_or(true, |found| (found - 18.6e-12).abs() > 100e-12), "{wrong:?}");
    }

    #[test]
    fn a_closed_latch_that_moves_just_past_ten_percent_fails_either_level() {
        let reference = cycle(100e-12);
        let low = |highest: f64| Cycle { highest: Some(highest), lowest: Some(0.0), expect: Some(false), ..cycle(10e-12) };
        let high = |lowest: f64| Cycle { highest: Some(VDD), lowest: Some(lowest), expect: Some(true), ..cycle(10e-12) };
        assert!(passes(Criterion::Keep, &low(0.0699), &reference, VDD, 20e-12));
        assert!(!passes(Criterion::Keep, &low(0.0701), &reference, VDD, 20e-12));
        assert!(passes(Criterion::Keep, &high(0.6301), &reference, VDD, 20e-12));
        assert!(!passes(Criterion::Keep, &high(0.6299), &reference, VDD, 20e-12));
        // no level asked for, or no reading, never passes
        assert!(!passes(Criterion::Keep, &Cycle { expect: None, ..low(0.0) }, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::Keep, &Cycle { lowest: None, ..high(VDD) }, &reference, VDD, 20e-12));
    }

    #[test]
    fn latch_timelines_open_on_the_old_level_and_move_the_data_where_the_offset_says() {
        let offsets = [-8e-12, 5e-12, 30e-12];
        for data_rising in [true, false] {
            for kind in [TimingType::SetupFalling, TimingType::HoldFalling] {
                let hold = kind.is_hold();
                let timeline = latch_timeline(kind, data_rising, &offsets, 25e-12, 30e-12, 100e-12, VDD);
                assert_eq!(timeline.cycles.len(), 4);
                for (k, cycle) in timeline.cycles.iter().enumerate() {
                    // the offset on the safe side of the closing edge, the delay from the data edge
                    if k > 0 {
                        let offset = if hold { cycle.edge - cycle.clock } else { cycle.clock - cycle.edge };
                        assert!((offset - offsets[k - 1]).abs() < 1e-18, "{kind:?} {k}");
                    }
                    assert_eq!(cycle.launch, cycle.edge);
                    assert_eq!(cycle.expect, Some(if hold { !data_rising } else { data_rising }));

                    // alone: clock low, opened on the old level, which the window starts after
                    let (clock, data, stop) = timeline.lone(k);
                    let start = timeline.starts[k];
                    assert_eq!(clock[0], (0.0, 0.0));
                    assert_eq!(data[0].1, if data_rising { 0.0 } else { VDD });
                    let opened = clock.iter().find(|(_, level)| *level == VDD).unwrap().0;
                    let (from, to) = timeline.windows[k];
                    assert!(from - start >= opened + 100e-12 - 1e-18);
                    assert!(from <= cycle.edge - 12.5e-12 + 1e-18 && from <= cycle.clock - 15e-12 + 1e-18);
                    assert!(to >= cycle.edge.max(cycle.clock) + 100e-12 && to - start <= stop);
                }
                assert!(timeline.clock.windows(2).all(|pair| pair[1].0 >= pair[0].0));
                assert!(timeline.data.windows(2).all(|pair| pair[1].0 >= pair[0].0));
                assert_eq!(timeline.data.first().unwrap().1, timeline.data.last().unwrap().1);
                assert_eq!(timeline.clock.last().unwrap().1, 0.0);
            }
        }
    }

    #[test]
    fn least_passing_needs_every_offset_above_it_to_pass() {
        let offsets = [1.0, 2.0, 3.0, 4.0];
        assert_eq!(least_passing(&offsets, &[false, false, true, true]), Some(2));
        assert_eq!(least_passing(&offsets, &[true, false, true, true]), Some(2));
        assert_eq!(least_passing(&offsets, &[true, true, true, true]), Some(0));
        assert_eq!(least_passing(&offsets, &[true, true, true, false]), None);
    }

    #[test]
    fn the_search_widens_when_the_guess_is_far_and_reaches_the_resolution() {
        let step = |offset: f64| if offset >= 137.3e-12 { Cycle { highest: Some(0.0), ..cycle(-offset) } } else { Cycle { highest: Some(VDD), ..cycle(-offset) } };
        let reference = step(500e-12);
        let mut runs = 0;
        let measure = |offsets: &[f64]| {
            runs += 1;
            Ok(offsets.iter().map(|offset| passes(Criterion::StayLow, &step(*offset), &reference, VDD, 20e-12)).collect())
        };
        let (found, taken) = boundary(measure, 20e-12, 15e-12, None).unwrap();
        assert!(found >= 137.3e-12 && found <= 137.3e-12 + RESOLUTION, "{found}");
        assert_eq!(taken, runs);
    }

    #[test]
    fn a_search_where_no_offset_ever_passes_fails() {
        let measure = |offsets: &[f64]| Ok(vec![false; offsets.len()]);
        assert!(boundary(measure, 0.0, 15e-12, None).is_err());
    }

    #[test]
    fn timelines_put_each_edge_where_its_offset_says() {
        let offsets = [10e-12, 20e-12, 30e-12];
        let setup = check_timeline(TimingType::SetupRising, true, &offsets, 25e-12, 25e-12, 100e-12, VDD);
        for (cycle, offset) in setup.cycles[1..].iter().zip(offsets) {
            assert!((cycle.clock - cycle.edge - offset).abs() < 1e-18);
        }
        assert!(setup.cycles[0].clock - setup.cycles[0].edge > 30e-12);
        let hold = check_timeline(TimingType::HoldRising, false, &[-10e-12, 5e-12], 25e-12, 25e-12, 100e-12, VDD);
        assert!((hold.cycles[1].edge - hold.cycles[1].clock + 10e-12).abs() < 1e-18);
        assert!((hold.cycles[2].edge - hold.cycles[2].clock - 5e-12).abs() < 1e-18);
        // a hold's delay runs from the clock edge, whichever edge comes later; a setup's from the later
        assert!(hold.cycles.iter().all(|cycle| cycle.launch == cycle.clock));
        assert!(setup.cycles.iter().all(|cycle| cycle.launch == cycle.clock.max(cycle.edge)));
        // every source rises in time, and the data ends each cycle where it began
        for timeline in [&setup, &hold] {
            assert!(timeline.clock.windows(2).all(|pair| pair[1].0 >= pair[0].0));
            assert!(timeline.data.windows(2).all(|pair| pair[1].0 >= pair[0].0));
            assert_eq!(timeline.data.first().unwrap().1, timeline.data.last().unwrap().1);
        }
        // each cycle alone from 0, the clock low and the data at its first level
        for k in 0..setup.cycles.len() {
            let (clock, data, stop) = setup.lone(k);
            assert_eq!((clock[0], data[0]), ((0.0, 0.0), (0.0, 0.0)));
            assert!(clock.iter().chain(&data).all(|(time, _)| *time >= 0.0 && *time < stop));
            let offset = setup.cycles[k].clock - setup.cycles[k].edge;
            let rise = clock.iter().position(|(_, level)| *level > 0.0).unwrap();
            let edge = data.iter().position(|(_, level)| *level > 0.0).unwrap();
            let middle = |points: &[(f64, f64)], at: usize| 0.5 * (points[at - 1].0 + points[at].0);
            assert!((middle(&clock, rise) - middle(&data, edge) - offset).abs() < 1e-18);
            assert_eq!(data.last().unwrap().1, 0.0);
        }
        let pulses = high_pulse_timeline(&[5e-12, 40e-12], 25e-12, 100e-12, VDD);
        assert!(pulses.clock.windows(2).all(|pair| pair[1].0 >= pair[0].0));
        assert_eq!(pulses.cycles.len(), 3);
        for rising in [true, false] {
            let low = low_pulse_timeline(rising, &[5e-12, 40e-12], 25e-12, 25e-12, 100e-12, 30e-12, VDD);
            assert!(low.clock.windows(2).all(|pair| pair[1].0 >= pair[0].0));
            assert!(low.data.windows(2).all(|pair| pair[1].0 >= pair[0].0));
            // the low pulse under search lies between the data edge and the window's end
            for (cycle, width) in low.cycles[1..].iter().zip([5e-12, 40e-12]) {
                assert!(cycle.edge < cycle.clock - width && cycle.clock < cycle.close);
            }
            assert_eq!(low.data.first().unwrap().1, low.data.last().unwrap().1);
        }
    }
}

// -----------------------------------------------------------------------------
// constraint.rs : setup, hold and pulse-width searches
// -----------------------------------------------------------------------------

use std::fmt::Write;

use crate::error::{Error, Result};
use crate::liberty::arcs::{self, Setup};
use crate::liberty::cells::{self, Check, Criterion, PulseWidth};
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
}

impl Cycle {
    /// Delay of a switching output from the later of the data and clock edges.
    pub fn delay(&self) -> Option<f64> {
        self.up.filter(|up| *up < self.close).map(|up| up - self.edge.max(self.clock))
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
        Criterion::StayHigh => match (cycle.up_90, cycle.down_90) {
            (Some(up), Some(down)) => up < cycle.close && down >= cycle.close - 0.5 * close_ramp,
            (Some(up), None) => up < cycle.close,
            _ => false,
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
        cycles.push(Cycle { edge, clock: rise, close: fall, up: None, highest: None, lowest: None, up_90: None, down_90: None });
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
        cycles.push(Cycle { edge: rise, clock: rise, close, up: None, highest: None, lowest: None, up_90: None, down_90: None });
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
        cycles.push(Cycle { edge, clock: back, close, up: None, highest: None, lowest: None, up_90: None, down_90: None });
        windows.push((from, close));
        start = restore + 0.5 * data_ramp + GAP;
    }
    Timeline { clock, data, cycles, windows, starts, stop: start }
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
        sources.push_str(&pwl("vdata", &pin.to_lowercase(), &first_data));
        sources.push('\n');
    }
    let vector = |points: &[(f64, f64)]| points.iter().map(|(time, level)| format!("{} {}", number(*time), number(*level))).collect::<Vec<_>>().join(" ");
    let mut text = String::new();
    let _ = writeln!(text, "alter cload = {}", number(load));
    for k in 0..timeline.cycles.len() {
        let (clock_points, data_points, stop) = timeline.lone(k);
        let start = timeline.starts[k];
        let (from, to) = (number(timeline.windows[k].0 - start), number(timeline.windows[k].1 - start));
        let _ = writeln!(text, "echo \"{}{k}\"", runs::MARKER);
        let _ = writeln!(text, "alter @vclock[pwl] = [ {} ]", vector(&rising(&clock_points)));
        if data.is_some() {
            let _ = writeln!(text, "alter @vdata[pwl] = [ {} ]", vector(&rising(&data_points)));
        }
        let _ = writeln!(text, "tran {} {} 0 {}", number(arcs::PRINT_STEP), number(stop), number(setup.step));
        let _ = writeln!(text, "meas tran up when v({out})={} rise=1 td={from}", number(0.5 * vdd));
        let _ = writeln!(text, "meas tran up90 when v({out})={} rise=1 td={from}", number(0.9 * vdd));
        let _ = writeln!(text, "meas tran down90 when v({out})={} fall=1 td={from}", number(0.9 * vdd));
        let _ = writeln!(text, "meas tran highest max v({out}) from={from} to={to}");
        let _ = writeln!(text, "meas tran lowest min v({out}) from={from} to={to}");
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
                up_90: inside("up90"),
                down_90: inside("down90"),
                highest: values.get("highest").copied(),
                lowest: values.get("lowest").copied(),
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

/// Setup or hold of `check` at one point: data `rising` or falling with `data_transition`,
/// the clock with `clock_transition`, searched around `guess`.
pub fn search_check(setup: &Setup, check: &Check, rising: bool, data_transition: f64, clock_transition: f64, guess: f64, kit: &KitArc, label: &str) -> Result<Found> {
    let vdd = setup.corner.vdd;
    let criterion = check.criteria[usize::from(!rising)];
    let (output, load) = output_of(setup, kit);
    let data_ramp = arcs::ramp(data_transition);
    let clock_ramp = arcs::ramp(clock_transition);
    let settle = (arcs::SETTLE_FACTOR * kit.settle(clock_transition, load)).max(arcs::LEAST_SETTLE);
    let sides = arcs::sides(setup, check.side, &[check.pin, check.related])?;
    let edge = if rising { "rising" } else { "falling" };
    let what = format!("{} {} {} {edge} at {:.1} ps, {} at {:.1} ps", check.pin, check.timing_type.word(), cells::spelled(check.side), data_transition * 1e12, check.related, clock_transition * 1e12);
    let mut run = 0;
    let measure = |offsets: &[f64]| -> Result<Vec<bool>> {
        let timeline = check_timeline(check.timing_type, rising, offsets, data_ramp, clock_ramp, settle, vdd);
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
/// must let the latch take both levels of the data pin, so it is the larger of two searches.
pub fn search_pulse(setup: &Setup, pulse: &PulseWidth, high: bool, clock_transition: f64, guess: f64, kit: &KitArc, label: &str) -> Result<Found> {
    let vdd = setup.corner.vdd;
    let (output, load) = output_of(setup, kit);
    let clock_ramp = arcs::ramp(clock_transition);
    let delay = kit.settle(clock_transition, load);
    let settle = (arcs::SETTLE_FACTOR * delay).max(arcs::LEAST_SETTLE);
    let width = (0.25 * clock_ramp).clamp(LEAST_WIDTH, MOST_WIDTH);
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
    use super::*;

    const VDD: f64 = 0.7;

    fn cycle(edge: f64) -> Cycle {
        Cycle { edge, clock: 0.0, close: 200e-12, up: None, highest: None, lowest: None, up_90: None, down_90: None }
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
        let reference = cycle(100e-12);
        let whole = Cycle { up_90: Some(30e-12), down_90: Some(205e-12), ..cycle(10e-12) };
        let cut = Cycle { up_90: Some(30e-12), down_90: Some(60e-12), ..cycle(10e-12) };
        let none = cycle(10e-12);
        assert!(passes(Criterion::StayHigh, &whole, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::StayHigh, &cut, &reference, VDD, 20e-12));
        assert!(!passes(Criterion::StayHigh, &none, &reference, VDD, 20e-12));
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

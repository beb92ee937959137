// -----------------------------------------------------------------------------
// ladder.rs : RLC and RC pi ladders of the spine
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::{MAX_SEGMENTS, number};
use crate::error::{Error, Result};
use super::foster::{Scale, branch};
use crate::fit::foster::Network;

pub const MIN_SEGMENTS: usize = 4;
pub const RLC_SUBCIRCUIT: &str = "spine_rlc";
pub const RC_SUBCIRCUIT: &str = "spine_rc";

/// Segment count of a case and the values that set it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Segments {
    /// m, the case's longest length
    pub length: f64,
    /// H/m, loop L at the bottom of the sweep
    pub inductance: f64,
    /// F/m
    pub capacitance: f64,
    /// s, 10-90 % at the spine's input
    pub transition: f64,
    /// 10 l sqrt(L C) / t_r before rounding up
    pub raw: f64,
    pub count: usize,
}

/// ceil(raw) bounded to MIN_SEGMENTS to MAX_SEGMENTS.
pub fn bounded(raw: f64) -> usize {
    (raw.ceil() as usize).clamp(MIN_SEGMENTS, MAX_SEGMENTS)
}

fn positive(name: &str, value: f64) -> Result<()> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(Error::Ladder(format!("{name} is {value:e}, a positive number is needed")))
    }
}

impl Segments {
    /// N = ceil(10 l sqrt(L_dc C) / t_r), bounded to 4 to 16.
    pub fn new(length: f64, inductance: f64, capacitance: f64, transition: f64) -> Result<Segments> {
        positive("length", length)?;
        positive("L_dc", inductance)?;
        positive("C'", capacitance)?;
        positive("t_r", transition)?;
        let raw = 10.0 * length * (inductance * capacitance).sqrt() / transition;
        positive("the raw segment count", raw)?;
        Ok(Segments { length, inductance, capacitance, transition, raw, count: bounded(raw) })
    }

    fn describe(&self) -> String {
        format!(
            "* Segments: N = {} from ceil(10 x l x sqrt(L_dc x C') / t_r) = ceil({:.4}), bounded to {MIN_SEGMENTS} to {MAX_SEGMENTS},\n\
             * with l = {:.3} um (the case's longest length), L_dc = {} H/m (loop L at the bottom of the sweep),\n\
             * C' = {} F/m and t_r = {:.3} ps.\n",
            self.count,
            self.raw,
            self.length * 1e6,
            number(self.inductance),
            number(self.capacitance),
            self.transition * 1e12
        )
    }
}

/// `value` per unit length times the segment length len / N.
fn scaled(value: f64, count: usize) -> String {
    format!("{{{}*len/{count}}}", number(value))
}

/// C' len / 2N, the half of a segment's C at each of its ends.
fn half(capacitance: f64, count: usize) -> String {
    format!("{{{}*len/{}}}", number(capacitance), 2 * count)
}

fn header(out: &mut String, name: &str, case: &str, sources: &str, branch: &str, segments: &Segments, length: f64) {
    let _ = writeln!(out, "* {name}.sp : {} ladder of case {case}", if name == RLC_SUBCIRCUIT { "RLC" } else { "RC" });
    let _ = writeln!(out, "* {}", "-".repeat(77));
    let _ = writeln!(out, "* Written by abric {} from {sources}.", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(out, "* Series branch: {branch}. Shunt: C' with half of each segment's C at each of its ends.");
    out.push_str(&segments.describe());
    let _ = writeln!(
        out,
        "* Every element is its per-unit-length value times the segment length len / {}; len defaults to {:.3} um.\n",
        segments.count,
        length * 1e6
    );
}

/// Ladder of N pi segments whose series branch is the loop R_dc, L_inf and the Foster sections.
///
/// `length` (m) is the default of the parameter len.
pub fn rlc(case: &str, sources: &str, network: &Network, segments: &Segments, length: f64) -> Result<String> {
    positive("the ladder length", length)?;
    network.check().map_err(|message| Error::Ladder(format!("Foster network: {message}")))?;
    positive("C'", segments.capacitance)?;
    let count = segments.count;
    let sections = network.sections.len();
    let times = |value: f64| scaled(value, count);
    let over = |value: f64| format!("{{{}*{count}/len}}", number(value));
    let scale = Scale { times: &times, over: &over };

    let mut out = String::new();
    let description = format!("loop R_dc, L_inf and {sections} Foster section{}", if sections == 1 { "" } else { "s" });
    header(&mut out, RLC_SUBCIRCUIT, case, sources, &description, segments, length);
    let _ = writeln!(out, ".subckt {RLC_SUBCIRCUIT} near far params: len={}", number(length));
    for k in 1..=count {
        let (from, to) = (node(k - 1, count), node(k, count));

        // segment k
        let _ = writeln!(out, "* segment {k}");
        let _ = writeln!(out, "ca{k} {from} 0 {}", half(segments.capacitance, count));
        branch(&mut out, network, &k.to_string(), &from, &to, &format!("m{k}_"), &scale);
        let _ = writeln!(out, "cb{k} {to} 0 {}", half(segments.capacitance, count));
    }
    let _ = writeln!(out, ".ends {RLC_SUBCIRCUIT}");
    Ok(out)
}

/// Ladder of N pi segments whose series branch is the signal conductor's own R, over an ideal ground.
pub fn rc(case: &str, sources: &str, resistance: f64, segments: &Segments, length: f64) -> Result<String> {
    positive("the ladder length", length)?;
    positive("R' of the signal conductor", resistance)?;
    positive("C'", segments.capacitance)?;
    let count = segments.count;

    let mut out = String::new();
    header(&mut out, RC_SUBCIRCUIT, case, sources, "the signal conductor's own DC resistance", segments, length);
    let _ = writeln!(out, ".subckt {RC_SUBCIRCUIT} near far params: len={}", number(length));
    for k in 1..=count {
        let (from, to) = (node(k - 1, count), node(k, count));
        let _ = writeln!(out, "ca{k} {from} 0 {}", half(segments.capacitance, count));
        let _ = writeln!(out, "r{k} {from} {to} {}", scaled(resistance, count));
        let _ = writeln!(out, "cb{k} {to} 0 {}", half(segments.capacitance, count));
    }
    let _ = writeln!(out, ".ends {RC_SUBCIRCUIT}");
    Ok(out)
}

/// The RC ladder at one length as element values: the series resistor k joins node k to
/// node k + 1, and node 0 is the near end.
#[derive(Debug, Clone, PartialEq)]
pub struct RcLadder {
    /// m
    pub length: f64,
    /// Ohm, N of them
    pub resistors: Vec<f64>,
    /// F to ground at each of the N + 1 nodes, both half segments summed
    pub capacitors: Vec<f64>,
}

impl RcLadder {
    /// N equal pi segments of R' and C' (Ohm/m, F/m) over `length` (m), as `rc` writes them.
    pub fn new(resistance: f64, capacitance: f64, count: usize, length: f64) -> Result<RcLadder> {
        positive("the ladder length", length)?;
        positive("R' of the signal conductor", resistance)?;
        positive("C'", capacitance)?;
        if count == 0 {
            return Err(Error::Ladder("a ladder of no segments".into()));
        }
        let segment = length / count as f64;
        let half = capacitance * segment / 2.0;
        let mut capacitors = vec![0.0; count + 1];
        for k in 0..count {
            capacitors[k] += half;
            capacitors[k + 1] += half;
        }
        Ok(RcLadder { length, resistors: vec![resistance * segment; count], capacitors })
    }

    pub fn count(&self) -> usize {
        self.resistors.len()
    }

    /// Ohm
    pub fn total_resistance(&self) -> f64 {
        self.resistors.iter().sum()
    }

    /// F
    pub fn total_capacitance(&self) -> f64 {
        self.capacitors.iter().sum()
    }
}

/// near, s1 .. s(N-1), far
fn node(k: usize, count: usize) -> String {
    match k {
        0 => "near".into(),
        k if k == count => "far".into(),
        k => format!("s{k}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::foster::Section;

    #[test]
    fn segment_count_on_both_sides_of_each_bound() {
        for (raw, count) in [(0.2, 4), (2.5, 4), (4.0, 4), (4.1, 5), (15.0, 15), (15.9, 16), (16.0, 16), (16.1, 16), (400.0, 16)] {
            assert_eq!(bounded(raw), count, "raw {raw}");
        }
    }

    #[test]
    fn segment_count_from_the_rule() {
        // 10 x 2 mm x sqrt(4.9e-7 x 7e-10) / 40 ps = 9.2601, so 10
        let segments = Segments::new(2e-3, 4.9e-7, 7e-10, 40e-12).unwrap();
        assert!((segments.raw - 9.260129589).abs() < 1e-6, "{}", segments.raw);
        assert_eq!(segments.count, 10);
        let short = Segments::new(100e-6, 2.8e-7, 1.47e-10, 10e-12).unwrap();
        assert_eq!(short.count, 4);
    }

    #[test]
    fn bad_values_fail() {
        for (l, inductance, c, t) in [
            (0.0, 4.9e-7, 7e-10, 1e-11),
            (-1e-3, 4.9e-7, 7e-10, 1e-11),
            (1e-3, 0.0, 7e-10, 1e-11),
            (1e-3, 4.9e-7, f64::NAN, 1e-11),
            (1e-3, 4.9e-7, 7e-10, 0.0),
        ] {
            assert!(Segments::new(l, inductance, c, t).is_err());
        }
        let segments = Segments::new(1e-3, 4.9e-7, 7e-10, 1e-11).unwrap();
        let network = Network { r_dc_ohm_per_m: 3.7e5, l_inf_h_per_m: 4.3e-7, sections: vec![] };
        assert!(rlc("t", "test", &network, &segments, 0.0).is_err());
        assert!(rc("t", "test", 1.8e5, &segments, 0.0).is_err());
        assert!(rc("t", "test", -1.8e5, &segments, 1e-3).is_err());
        let negative = Network {
            sections: vec![Section::Rl { resistance_ohm_per_m: -1.0, inductance_h_per_m: 1e-9 }],
            ..network.clone()
        };
        assert!(rlc("t", "test", &negative, &segments, 1e-3).is_err());
        let zero = Network { l_inf_h_per_m: 0.0, ..network };
        assert!(rlc("t", "test", &zero, &segments, 1e-3).is_err());
    }
}

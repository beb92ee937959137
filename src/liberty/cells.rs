// -----------------------------------------------------------------------------
// cells.rs : cells of Abric's clock-cell Liberty
// -----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::liberty::model::{Sense, TimingType};

/// Levels of the side inputs while an arc or a check is run.
pub type State = &'static [(&'static str, bool)];

/// A delay arc, characterised at every side state in `states` and written as the slowest.
/// A flip-flop's arc runs from the clock edge that captures `edge.data`, and its `sense` is
/// that of the output to the data.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Arc {
    pub related: &'static str,
    pub output: &'static str,
    pub sense: Sense,
    pub when: Option<&'static str>,
    pub states: &'static [State],
    pub edge: Option<Edge>,
}

/// The capturing clock edge of a flip-flop's arc and the data pin it captures.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Edge {
    pub data: &'static str,
    pub rising: bool,
}

/// A flip-flop's state, as the ff group of the kit's Liberty gives it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Register {
    pub state: &'static str,
    pub inverse: &'static str,
    pub clocked_on: &'static str,
    pub next_state: &'static str,
}

/// What the output must do when the constrained pin moves near the clock edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Criterion {
    /// the output pulses, and its delay from the later input edge grows by at most 10 %
    Switch,
    /// the output stays low through the clock pulse, within 10 % of the swing
    StayLow,
    /// the output keeps its whole pulse, within 10 % of the swing
    StayHigh,
    /// a flip-flop's output takes the level captured at the clock edge and ends there, within
    /// 10 % of the swing, and its delay grows by at most 10 %: from the later input edge for a
    /// setup, from the clock edge for a hold
    Capture,
}

/// A setup or hold table of a pin to the rising clock, one criterion a data edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Check {
    pub pin: &'static str,
    pub related: &'static str,
    pub timing_type: TimingType,
    pub when: Option<&'static str>,
    pub side: State,
    /// data rising (rise_constraint), then data falling (fall_constraint)
    pub criteria: [Criterion; 2],
}

/// The least high and low pulses of the clock pin. A clock gate must still give a whole pulse
/// (high) and its latch take either level of `data` (low); a flip-flop must still store
/// either level of `data`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PulseWidth {
    pub pin: &'static str,
    pub data: &'static str,
    pub when: Option<&'static str>,
    pub side: State,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Output {
    pub name: &'static str,
    /// function, or state_function of a clock-gating cell
    pub function: &'static str,
}

/// One cell of the library, as the kit's function gives it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Definition {
    pub name: &'static str,
    pub inputs: &'static [&'static str],
    pub outputs: &'static [Output],
    pub arcs: &'static [Arc],
    pub checks: &'static [Check],
    pub pulse_width: Option<PulseWidth>,
    /// clock_gating_integrated_cell and its statetable (inputs, internal node, rows)
    pub gating: Option<(&'static str, &'static str, &'static str, &'static str)>,
    pub register: Option<Register>,
}

impl Definition {
    pub fn is_gate(&self) -> bool {
        self.gating.is_some()
    }

    pub fn is_flip_flop(&self) -> bool {
        self.register.is_some()
    }

    /// The clock edge that a flip-flop captures on.
    pub fn capturing_edge(&self) -> Option<Edge> {
        self.arcs.iter().find_map(|arc| arc.edge)
    }
}

const ALONE: &[State] = &[&[]];

pub const BUFX24: Definition = Definition {
    name: "BUFx24_ASAP7_75t_R",
    inputs: &["A"],
    outputs: &[Output { name: "Y", function: "A" }],
    arcs: &[Arc { related: "A", output: "Y", sense: Sense::Positive, when: None, states: ALONE, edge: None }],
    checks: &[],
    pulse_width: None,
    gating: None,
    register: None,
};

pub const BUFX4: Definition = Definition { name: "BUFx4_ASAP7_75t_R", ..BUFX24 };

pub const INVX1: Definition = Definition {
    name: "INVx1_ASAP7_75t_R",
    inputs: &["A"],
    outputs: &[Output { name: "Y", function: "!A" }],
    arcs: &[Arc { related: "A", output: "Y", sense: Sense::Negative, when: None, states: ALONE, edge: None }],
    checks: &[],
    pulse_width: None,
    gating: None,
    register: None,
};

pub const NAND2XP5: Definition = Definition {
    name: "NAND2xp5_ASAP7_75t_R",
    inputs: &["A", "B"],
    outputs: &[Output { name: "Y", function: "!(A * B)" }],
    arcs: &[
        Arc { related: "A", output: "Y", sense: Sense::Negative, when: None, states: &[&[("B", true)]], edge: None },
        Arc { related: "B", output: "Y", sense: Sense::Negative, when: None, states: &[&[("A", true)]], edge: None },
    ],
    checks: &[],
    pulse_width: None,
    gating: None,
    register: None,
};

// The latch is open while CLK is low, so GCLK = CLK & IQ passes whole pulses only.
pub const ICGX2: Definition = Definition {
    name: "ICGx2_ASAP7_75t_R",
    inputs: &["CLK", "ENA", "SE"],
    outputs: &[Output { name: "GCLK", function: "CLK & IQ" }],
    arcs: &[Arc {
        related: "CLK",
        output: "GCLK",
        sense: Sense::Positive,
        when: Some("ENA + SE"),
        states: &[&[("ENA", true), ("SE", false)], &[("ENA", false), ("SE", true)], &[("ENA", true), ("SE", true)]],
        edge: None,
    }],
    checks: &[
        Check {
            pin: "ENA",
            related: "CLK",
            timing_type: TimingType::SetupRising,
            when: Some("!SE"),
            side: &[("SE", false)],
            criteria: [Criterion::Switch, Criterion::StayLow],
        },
        Check {
            pin: "ENA",
            related: "CLK",
            timing_type: TimingType::HoldRising,
            when: Some("!SE"),
            side: &[("SE", false)],
            criteria: [Criterion::StayLow, Criterion::StayHigh],
        },
        Check {
            pin: "SE",
            related: "CLK",
            timing_type: TimingType::SetupRising,
            when: Some("!ENA"),
            side: &[("ENA", false)],
            criteria: [Criterion::Switch, Criterion::StayLow],
        },
        Check {
            pin: "SE",
            related: "CLK",
            timing_type: TimingType::HoldRising,
            when: Some("!ENA"),
            side: &[("ENA", false)],
            criteria: [Criterion::StayLow, Criterion::StayHigh],
        },
    ],
    pulse_width: Some(PulseWidth { pin: "CLK", data: "ENA", when: Some("ENA * !SE"), side: &[("ENA", true), ("SE", false)] }),
    gating: Some((
        "latch_posedge_precontrol",
        "CLK ENA SE",
        "IQ",
        "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N",
    )),
    register: None,
};

// QN takes the inverse of D at the capturing edge, so its sense to D is negative.
pub const DFFHQNX2: Definition = Definition {
    name: "DFFHQNx2_ASAP7_75t_R",
    inputs: &["CLK", "D"],
    outputs: &[Output { name: "QN", function: "IQN" }],
    arcs: &[Arc { related: "CLK", output: "QN", sense: Sense::Negative, when: None, states: ALONE, edge: Some(Edge { data: "D", rising: true }) }],
    checks: &[
        Check { pin: "D", related: "CLK", timing_type: TimingType::SetupRising, when: None, side: &[], criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "D", related: "CLK", timing_type: TimingType::HoldRising, when: None, side: &[], criteria: [Criterion::Capture, Criterion::Capture] },
    ],
    pulse_width: Some(PulseWidth { pin: "CLK", data: "D", when: None, side: &[] }),
    gating: None,
    register: Some(Register { state: "IQN", inverse: "IQNN", clocked_on: "CLK", next_state: "!D" }),
};

pub const DFFLQNX3: Definition = Definition {
    name: "DFFLQNx3_ASAP7_75t_R",
    arcs: &[Arc { related: "CLK", output: "QN", sense: Sense::Negative, when: None, states: ALONE, edge: Some(Edge { data: "D", rising: false }) }],
    checks: &[
        Check { pin: "D", related: "CLK", timing_type: TimingType::SetupFalling, when: None, side: &[], criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "D", related: "CLK", timing_type: TimingType::HoldFalling, when: None, side: &[], criteria: [Criterion::Capture, Criterion::Capture] },
    ],
    register: Some(Register { state: "IQN", inverse: "IQNN", clocked_on: "!CLK", next_state: "!D" }),
    ..DFFHQNX2
};

/// Every cell Abric characterises, in the order of the written library.
pub const CELLS: [Definition; 7] = [BUFX24, BUFX4, INVX1, NAND2XP5, ICGX2, DFFHQNX2, DFFLQNX3];

/// The definition of a cell by its full name; a name Abric does not characterise is an error.
pub fn definition(name: &str) -> Result<&'static Definition> {
    CELLS.iter().find(|cell| cell.name == name).ok_or_else(|| {
        let known: Vec<&str> = CELLS.iter().map(|cell| cell.name).collect();
        Error::Bench(format!("cell {name} is not one that abric liberty characterises ({})", known.join(", ")))
    })
}

/// The level of `pin` in `state`, if the state names it.
pub fn level(state: &[(&str, bool)], pin: &str) -> Option<bool> {
    state.iter().find(|(name, _)| *name == pin).map(|(_, level)| *level)
}

/// A side state as the Liberty `when` would spell it, for messages.
pub fn spelled(state: &[(&str, bool)]) -> String {
    if state.is_empty() {
        return "no side input".into();
    }
    state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_cell_is_found_and_a_made_up_one_is_not() {
        for cell in CELLS {
            assert_eq!(definition(cell.name).unwrap().name, cell.name);
        }
        let error = definition("NOCELLx1_ASAP7_75t_R").unwrap_err().to_string();
        assert!(error.contains("NOCELLx1_ASAP7_75t_R"), "{error}");
    }

    #[test]
    fn every_side_state_names_only_inputs_of_its_cell() {
        for cell in CELLS {
            for arc in cell.arcs {
                assert!(cell.inputs.contains(&arc.related));
                for state in arc.states {
                    for (pin, _) in *state {
                        assert!(cell.inputs.contains(pin) && *pin != arc.related, "{} {pin}", cell.name);
                    }
                }
            }
            for check in cell.checks {
                assert!(cell.inputs.contains(&check.pin) && cell.inputs.contains(&check.related));
                assert!(check.side.iter().all(|(pin, _)| cell.inputs.contains(pin) && *pin != check.pin));
            }
        }
    }

    #[test]
    fn the_gate_arc_runs_only_where_gclk_follows_clk() {
        // GCLK = CLK & IQ, and IQ takes ENA + SE while CLK is low
        let arc = ICGX2.arcs[0];
        for state in arc.states {
            let enable = level(state, "ENA").unwrap() || level(state, "SE").unwrap();
            assert!(enable, "{}", spelled(state));
        }
        assert_eq!(arc.states.len(), 3);
    }
}

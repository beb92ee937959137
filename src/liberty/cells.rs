// -----------------------------------------------------------------------------
// cells.rs : cells of Abric's clock-cell Liberty
// -----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::liberty::function;
use crate::liberty::model::{Sense, Storage, TimingType};

/// Levels of the side inputs while an arc or a check is run.
pub type State = &'static [(&'static str, bool)];

/// A delay arc, characterised at every side state in `states` and written as the slowest.
/// A flip-flop's or latch's arc runs from the clock edge that captures its data pin, and its
/// `sense` is that of the output to the data. The data pin of each side state is the one input
/// other than the clock that the state leaves free.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Arc {
    pub related: &'static str,
    pub output: &'static str,
    pub sense: Sense,
    pub when: Option<&'static str>,
    pub states: &'static [State],
    pub edge: Option<Edge>,
}

/// The capturing clock edge of a flip-flop's arc, or the edge that opens a latch.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Edge {
    pub rising: bool,
}

/// A flip-flop's or latch's state, as the ff or latch group of the kit's Liberty gives it. A
/// latch's `clocked_on` is its enable and its `next_state` its data_in.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Register {
    pub storage: Storage,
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
    /// the output keeps its whole pulse, within 10 % of the swing, and its delay from the clock
    /// edge grows by at most 10 %
    WholePulse,
    /// a flip-flop's output takes the level captured at the clock edge and ends there, within
    /// 10 % of the swing, and its delay grows by at most 10 %: from the later input edge for a
    /// setup, from the clock edge for a hold
    Capture,
    /// a latch's output follows the data edge before the latch closes and keeps the new level,
    /// within 10 % of the swing, and its delay from the data edge grows by at most 10 %
    Follow,
    /// a closed latch's output keeps its level within 10 % of the swing
    Keep,
}

/// A setup or hold table of a pin to the clock, one criterion a data edge. The table is that of
/// the slowest of the side states in `sides`, which are every state that `when` allows.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Check {
    pub pin: &'static str,
    pub related: &'static str,
    pub timing_type: TimingType,
    pub when: Option<&'static str>,
    pub sides: &'static [State],
    /// data rising (rise_constraint), then data falling (fall_constraint)
    pub criteria: [Criterion; 2],
}

/// The least high and low pulses of the clock pin. A clock gate must still give a whole pulse
/// (high) and its latch take either level of `data` (low); a flip-flop or latch must still
/// store either level of `data`. A latch has the high pulse alone.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PulseWidth {
    pub pin: &'static str,
    pub data: &'static str,
    pub when: Option<&'static str>,
    pub side: State,
    pub low: bool,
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
        self.register.is_some_and(|register| register.storage == Storage::Flop)
    }

    pub fn is_latch(&self) -> bool {
        self.register.is_some_and(|register| register.storage == Storage::Latch)
    }

    /// The clock edge that a flip-flop captures on, or that opens a latch.
    pub fn capturing_edge(&self) -> Option<Edge> {
        self.arcs.iter().find_map(|arc| arc.edge)
    }

    /// The output's level once the cell has stored `pin` at `level`, the other inputs as `state`
    /// gives them.
    pub fn stored_output(&self, pin: &str, level: bool, state: &[(&str, bool)]) -> Result<bool> {
        let register = self.register.ok_or_else(|| Error::Bench(format!("cell {} stores no state", self.name)))?;
        let mut levels: Vec<(&str, bool)> = state.iter().copied().filter(|(name, _)| *name != pin).collect();
        levels.push((pin, level));
        let next = function::evaluate(register.next_state, &levels)?;
        let output = self.outputs[0];
        function::evaluate(output.function, &[(register.state, next), (register.inverse, !next)])
    }

    /// Whether `pin` decides what the cell stores while the other inputs are at `state`.
    pub fn decides(&self, pin: &str, state: &[(&str, bool)]) -> Result<bool> {
        Ok(self.stored_output(pin, true, state)? != self.stored_output(pin, false, state)?)
    }

    /// Whether the output is the inverse of `pin` at `state`; an error where `pin` decides nothing.
    pub fn inverting(&self, pin: &str, state: &[(&str, bool)]) -> Result<bool> {
        if !self.decides(pin, state)? {
            return Err(Error::Bench(format!("cell {}: {pin} does not decide the stored level at {}", self.name, spelled(state))));
        }
        Ok(!self.stored_output(pin, true, state)?)
    }

    /// The data pin of a clocked arc at side state `state`: the one input other than the clock
    /// that the state leaves free.
    pub fn data_pin(&self, arc: &Arc, state: &[(&str, bool)]) -> Result<&'static str> {
        let free: Vec<&'static str> = self.inputs.iter().copied().filter(|pin| *pin != arc.related && level(state, pin).is_none()).collect();
        match free.as_slice() {
            [pin] => Ok(pin),
            _ => Err(Error::Bench(format!("cell {}: side state {} of {} to {} leaves {} inputs free, not one data pin", self.name, spelled(state), arc.related, arc.output, free.len()))),
        }
    }
}

/// Holds a stored cell's check to its function: every side state must meet the `when`, every
/// state of the other inputs that the `when` allows must be among the sides, and the pin must
/// decide the stored level in each.
pub fn when_matches(cell: &Definition, check: &Check) -> Result<()> {
    let fail = |what: String| Err(Error::Bench(format!("cell {}: {} {} when {:?}: {what}", cell.name, check.pin, check.timing_type.word(), check.when)));
    let others: Vec<&str> = cell.inputs.iter().copied().filter(|pin| *pin != check.pin && *pin != check.related).collect();
    for levels in function::assignments(&others) {
        let allowed = match check.when {
            Some(when) => function::evaluate(when, &levels)?,
            None => true,
        };
        let listed = check.sides.iter().any(|side| levels.iter().all(|(pin, value)| level(side, pin) == Some(*value)));
        if allowed && !cell.decides(check.pin, &levels)? {
            return fail(format!("allows {}, where {} cannot change the stored level", spelled(&levels), check.pin));
        }
        if allowed != listed {
            let word = if allowed { "allows" } else { "does not allow" };
            return fail(format!("{word} {}, which the side states {}", spelled(&levels), if listed { "hold" } else { "leave out" }));
        }
    }
    Ok(())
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
            sides: &[&[("SE", false)]],
            criteria: [Criterion::Switch, Criterion::StayLow],
        },
        Check {
            pin: "ENA",
            related: "CLK",
            timing_type: TimingType::HoldRising,
            when: Some("!SE"),
            sides: &[&[("SE", false)]],
            criteria: [Criterion::StayLow, Criterion::WholePulse],
        },
        Check {
            pin: "SE",
            related: "CLK",
            timing_type: TimingType::SetupRising,
            when: Some("!ENA"),
            sides: &[&[("ENA", false)]],
            criteria: [Criterion::Switch, Criterion::StayLow],
        },
        Check {
            pin: "SE",
            related: "CLK",
            timing_type: TimingType::HoldRising,
            when: Some("!ENA"),
            sides: &[&[("ENA", false)]],
            criteria: [Criterion::StayLow, Criterion::WholePulse],
        },
    ],
    pulse_width: Some(PulseWidth { pin: "CLK", data: "ENA", when: Some("ENA * !SE"), side: &[("ENA", true), ("SE", false)], low: true }),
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
    arcs: &[Arc { related: "CLK", output: "QN", sense: Sense::Negative, when: None, states: ALONE, edge: Some(Edge { rising: true }) }],
    checks: &[
        Check { pin: "D", related: "CLK", timing_type: TimingType::SetupRising, when: None, sides: ALONE, criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "D", related: "CLK", timing_type: TimingType::HoldRising, when: None, sides: ALONE, criteria: [Criterion::Capture, Criterion::Capture] },
    ],
    pulse_width: Some(PulseWidth { pin: "CLK", data: "D", when: None, side: &[], low: true }),
    gating: None,
    register: Some(Register { storage: Storage::Flop, state: "IQN", inverse: "IQNN", clocked_on: "CLK", next_state: "!D" }),
};

pub const DFFLQNX3: Definition = Definition {
    name: "DFFLQNx3_ASAP7_75t_R",
    arcs: &[Arc { related: "CLK", output: "QN", sense: Sense::Negative, when: None, states: ALONE, edge: Some(Edge { rising: false }) }],
    checks: &[
        Check { pin: "D", related: "CLK", timing_type: TimingType::SetupFalling, when: None, sides: ALONE, criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "D", related: "CLK", timing_type: TimingType::HoldFalling, when: None, sides: ALONE, criteria: [Criterion::Capture, Criterion::Capture] },
    ],
    register: Some(Register { storage: Storage::Flop, state: "IQN", inverse: "IQNN", clocked_on: "!CLK", next_state: "!D" }),
    ..DFFHQNX2
};

// The latch is open while CLK is high: Q follows D then, and keeps its level once CLK falls.
pub const DHLX1: Definition = Definition {
    name: "DHLx1_ASAP7_75t_L",
    inputs: &["CLK", "D"],
    outputs: &[Output { name: "Q", function: "IQ" }],
    arcs: &[
        Arc { related: "CLK", output: "Q", sense: Sense::Positive, when: None, states: ALONE, edge: Some(Edge { rising: true }) },
        Arc { related: "D", output: "Q", sense: Sense::Positive, when: None, states: &[&[("CLK", true)]], edge: None },
    ],
    checks: &[
        Check { pin: "D", related: "CLK", timing_type: TimingType::SetupFalling, when: None, sides: ALONE, criteria: [Criterion::Follow, Criterion::Follow] },
        Check { pin: "D", related: "CLK", timing_type: TimingType::HoldFalling, when: None, sides: ALONE, criteria: [Criterion::Keep, Criterion::Keep] },
    ],
    pulse_width: Some(PulseWidth { pin: "CLK", data: "D", when: None, side: &[], low: false }),
    gating: None,
    register: Some(Register { storage: Storage::Latch, state: "IQ", inverse: "IQN", clocked_on: "CLK", next_state: "D" }),
};

// SE selects SI over D. Each check runs at every state that its when allows, and the kit's
// next_state keeps the consensus term (!D * !SI).
const SCAN_D: &[State] = &[&[("SE", false), ("SI", false)], &[("SE", false), ("SI", true)]];
const SCAN_SI: &[State] = &[&[("D", false), ("SE", true)], &[("D", true), ("SE", true)]];
const SCAN_SE: &[State] = &[&[("D", true), ("SI", false)], &[("D", false), ("SI", true)]];

pub const SDFHX1: Definition = Definition {
    name: "SDFHx1_ASAP7_75t_SL",
    inputs: &["CLK", "D", "SE", "SI"],
    outputs: &[Output { name: "QN", function: "IQN" }],
    arcs: &[Arc {
        related: "CLK",
        output: "QN",
        sense: Sense::Negative,
        when: None,
        states: &[&[("SE", false), ("SI", false)], &[("SE", false), ("SI", true)], &[("D", false), ("SE", true)], &[("D", true), ("SE", true)]],
        edge: Some(Edge { rising: true }),
    }],
    checks: &[
        Check { pin: "D", related: "CLK", timing_type: TimingType::SetupRising, when: Some("!SE"), sides: SCAN_D, criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "D", related: "CLK", timing_type: TimingType::HoldRising, when: Some("!SE"), sides: SCAN_D, criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "SE", related: "CLK", timing_type: TimingType::SetupRising, when: Some("(D * !SI) + (!D * SI)"), sides: SCAN_SE, criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "SE", related: "CLK", timing_type: TimingType::HoldRising, when: Some("(D * !SI) + (!D * SI)"), sides: SCAN_SE, criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "SI", related: "CLK", timing_type: TimingType::SetupRising, when: Some("SE"), sides: SCAN_SI, criteria: [Criterion::Capture, Criterion::Capture] },
        Check { pin: "SI", related: "CLK", timing_type: TimingType::HoldRising, when: Some("SE"), sides: SCAN_SI, criteria: [Criterion::Capture, Criterion::Capture] },
    ],
    pulse_width: Some(PulseWidth { pin: "CLK", data: "D", when: None, side: &[("SE", false), ("SI", false)], low: true }),
    gating: None,
    register: Some(Register { storage: Storage::Flop, state: "IQN", inverse: "IQNN", clocked_on: "CLK", next_state: "(!D * !SE) + (!D * !SI) + (SE * !SI)" }),
};

/// Every cell Abric characterises, in the order of the written library.
pub const CELLS: [Definition; 9] = [BUFX24, BUFX4, INVX1, NAND2XP5, ICGX2, DFFHQNX2, DFFLQNX3, DHLX1, SDFHX1];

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
    use crate::liberty::cells::*;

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
                assert!(check.sides.iter().flat_map(|side| side.iter()).all(|(pin, _)| cell.inputs.contains(pin) && *pin != check.pin));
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

    #[test]
    fn every_when_of_a_stored_cell_allows_only_states_where_its_pin_decides() {
        for cell in CELLS.iter().filter(|cell| cell.register.is_some()) {
            for check in cell.checks {
                when_matches(cell, check).unwrap();
            }
        }
        assert_eq!(SDFHX1.checks.len(), 6);
    }

    #[test]
    fn a_when_that_lets_a_scan_pin_decide_nothing_or_leaves_a_state_out_fails() {
        // D checked with SE high, where SI is stored
        let wrong = Check { when: Some("SE"), sides: SCAN_SI, ..SDFHX1.checks[0] };
        let error = when_matches(&SDFHX1, &wrong).unwrap_err().to_string();
        assert!(error.contains("where D cannot change the stored level"), "{error}");
        // SE checked under its own when but with one of its two states
        let short = Check { sides: &[&[("D", true), ("SI", false)]], ..SDFHX1.checks[2] };
        let error = when_matches(&SDFHX1, &short).unwrap_err().to_string();
        assert!(error.contains("D=0 SI=1"), "{error}");
        // SE with no when allows D = SI, where the two inputs agree
        let open = Check { when: None, ..SDFHX1.checks[2] };
        assert!(when_matches(&SDFHX1, &open).is_err());
        // a side state outside the when
        let outside = Check { sides: &[&[("SE", false), ("SI", false)], &[("SE", true), ("SI", false)]], ..SDFHX1.checks[0] };
        assert!(when_matches(&SDFHX1, &outside).is_err());
    }

    #[test]
    fn stored_levels_follow_the_kits_functions() {
        // QN is the inverse of the selected input, and the latch's Q its data
        assert!(SDFHX1.inverting("D", &[("SE", false), ("SI", true)]).unwrap());
        assert!(SDFHX1.inverting("SI", &[("D", true), ("SE", true)]).unwrap());
        assert!(!SDFHX1.inverting("SE", &[("D", true), ("SI", false)]).unwrap());
        assert!(SDFHX1.inverting("SE", &[("D", false), ("SI", true)]).unwrap());
        assert!(SDFHX1.inverting("D", &[("SE", true), ("SI", true)]).is_err());
        assert!(!DHLX1.inverting("D", &[]).unwrap());
        assert!(DFFHQNX2.inverting("D", &[]).unwrap());
        assert!(INVX1.inverting("A", &[]).is_err());
    }

    #[test]
    fn each_scan_arc_state_leaves_one_data_pin_free() {
        let arc = SDFHX1.arcs[0];
        let pins: Vec<&str> = arc.states.iter().map(|state| SDFHX1.data_pin(&arc, state).unwrap()).collect();
        assert_eq!(pins, ["D", "D", "SI", "SI"]);
        assert_eq!(DFFHQNX2.data_pin(&DFFHQNX2.arcs[0], &[]).unwrap(), "D");
        assert!(SDFHX1.data_pin(&arc, &[("SE", false)]).is_err());
    }
}

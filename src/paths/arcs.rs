// -----------------------------------------------------------------------------
// arcs.rs : clock arcs of the path bench, edge by edge
// -----------------------------------------------------------------------------

use crate::error::{Error, Result};
use crate::sta::edge::Edge;

/// How a sink's output follows its data input once the clock edge has passed.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    /// Q = D
    Positive,
    /// QN = !D
    Negative,
}

/// A side input's drive in ngspice.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    High,
    Low,
    /// toggles every cycle, half a period ahead of the capturing edge at the sink pin
    Data,
}

/// One sink of the path bench.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sink {
    pub cell: &'static str,
    /// short name in nodes and measurement names
    pub label: &'static str,
    pub clock_pin: &'static str,
    pub output_pin: &'static str,
    /// sense of the output against the data pin; None where the output follows the clock
    pub sense: Option<Sense>,
    pub sides: &'static [(&'static str, Side)],
}

/// One arc: the clock edge at the sink pin and the output edge that follows it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Arc {
    pub sink: &'static str,
    pub clock_edge: Edge,
    pub output_edge: Edge,
}

// sinks and their side inputs
pub const SINKS: [Sink; 5] = [
    Sink {
        cell: "ICGx2_ASAP7_75t_R",
        label: "icg",
        clock_pin: "CLK",
        output_pin: "GCLK",
        sense: None,
        sides: &[("ENA", Side::High), ("SE", Side::Low)],
    },
    Sink {
        cell: "DFFHQNx2_ASAP7_75t_R",
        label: "dffhqn",
        clock_pin: "CLK",
        output_pin: "QN",
        sense: Some(Sense::Negative),
        sides: &[("D", Side::Data)],
    },
    Sink {
        cell: "DHLx1_ASAP7_75t_L",
        label: "dhl",
        clock_pin: "CLK",
        output_pin: "Q",
        sense: Some(Sense::Positive),
        sides: &[("D", Side::Data)],
    },
    Sink {
        cell: "SDFHx1_ASAP7_75t_SL",
        label: "sdfh",
        clock_pin: "CLK",
        output_pin: "QN",
        sense: Some(Sense::Negative),
        sides: &[("SE", Side::Low), ("SI", Side::Low), ("D", Side::Data)],
    },
    Sink {
        cell: "DFFLQNx3_ASAP7_75t_R",
        label: "dfflqn",
        clock_pin: "CLK",
        output_pin: "QN",
        sense: Some(Sense::Negative),
        sides: &[("D", Side::Data)],
    },
];

// edge pairs of the five sinks
pub const ARCS: [Arc; 10] = [
    Arc { sink: "ICGx2_ASAP7_75t_R", clock_edge: Edge::Rise, output_edge: Edge::Rise },
    Arc { sink: "ICGx2_ASAP7_75t_R", clock_edge: Edge::Fall, output_edge: Edge::Fall },
    Arc { sink: "DFFHQNx2_ASAP7_75t_R", clock_edge: Edge::Rise, output_edge: Edge::Rise },
    Arc { sink: "DFFHQNx2_ASAP7_75t_R", clock_edge: Edge::Rise, output_edge: Edge::Fall },
    Arc { sink: "DHLx1_ASAP7_75t_L", clock_edge: Edge::Rise, output_edge: Edge::Rise },
    Arc { sink: "DHLx1_ASAP7_75t_L", clock_edge: Edge::Rise, output_edge: Edge::Fall },
    Arc { sink: "SDFHx1_ASAP7_75t_SL", clock_edge: Edge::Rise, output_edge: Edge::Rise },
    Arc { sink: "SDFHx1_ASAP7_75t_SL", clock_edge: Edge::Rise, output_edge: Edge::Fall },
    Arc { sink: "DFFLQNx3_ASAP7_75t_R", clock_edge: Edge::Fall, output_edge: Edge::Rise },
    Arc { sink: "DFFLQNx3_ASAP7_75t_R", clock_edge: Edge::Fall, output_edge: Edge::Fall },
];

// clock buffers, input A to output Y
pub const DRIVER_INPUT: &str = "A";
pub const DRIVER_OUTPUT: &str = "Y";
pub const DRIVER_ARCS: [(Edge, Edge); 2] = [(Edge::Rise, Edge::Rise), (Edge::Fall, Edge::Fall)];

// inverters of the corner check, input A to output Y
pub const INVERTERS: [&str; 3] = ["INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_SL"];
pub const INVERTER_ARCS: [(Edge, Edge); 2] = [(Edge::Rise, Edge::Fall), (Edge::Fall, Edge::Rise)];

/// The sink of that cell name.
pub fn sink(cell: &str) -> Result<&'static Sink> {
    SINKS
        .iter()
        .find(|sink| sink.cell == cell)
        .ok_or_else(|| Error::Spice(format!("cell {cell} is not a sink of the path bench")))
}

/// Capturing clock edges are counted from 0 after the supply ramp. The data pin holds 1 for
/// edge 0 and toggles before each later edge, so edge 1 captures 0 and edge 2 captures 1.
pub const DATA_EDGES: usize = 3;

/// The data value captured at clock edge `index`.
pub fn data_at(index: usize) -> bool {
    index % 2 == 0
}

/// The clock edge (1 or 2) at which `arc`'s output makes its edge; 1 for a sink that follows the clock.
pub fn cycle(arc: &Arc) -> Result<usize> {
    let sink = sink(arc.sink)?;
    let Some(sense) = sink.sense else {
        return Ok(1);
    };
    for index in 1..DATA_EDGES {
        let before = output_level(sense, data_at(index - 1));
        let after = output_level(sense, data_at(index));
        let edge = match (before, after) {
            (false, true) => Edge::Rise,
            (true, false) => Edge::Fall,
            _ => continue,
        };
        if edge == arc.output_edge {
            return Ok(index);
        }
    }
    Err(Error::Spice(format!("the data pattern gives {} no {} output edge", arc.sink, arc.output_edge)))
}

fn output_level(sense: Sense, data: bool) -> bool {
    match sense {
        Sense::Positive => data,
        Sense::Negative => !data,
    }
}

#[cfg(test)]
mod tests {
    use crate::paths::arcs::*;

    #[test]
    fn every_arc_has_a_sink_and_a_cycle() {
        for arc in &ARCS {
            let sink = sink(arc.sink).unwrap();
            let index = cycle(arc).unwrap();
            assert!((1..DATA_EDGES).contains(&index), "{arc:?}");
            if sink.sense.is_none() {
                assert_eq!(index, 1);
            }
        }
        for sink in &SINKS {
            let arcs: Vec<_> = ARCS.iter().filter(|arc| arc.sink == sink.cell).collect();
            assert_eq!(arcs.len(), 2, "{}", sink.cell);
            assert_ne!(arcs[0].output_edge, arcs[1].output_edge, "{}", sink.cell);
        }
    }

    #[test]
    fn data_pattern_sets_the_cycle() {
        // QN = !D: D captures 1, 0, 1, so QN rises at edge 1 and falls at edge 2
        let rise = Arc { sink: "DFFHQNx2_ASAP7_75t_R", clock_edge: Edge::Rise, output_edge: Edge::Rise };
        let fall = Arc { output_edge: Edge::Fall, ..rise };
        assert_eq!(cycle(&rise).unwrap(), 1);
        assert_eq!(cycle(&fall).unwrap(), 2);

        // Q = D: the other way round
        let latch = Arc { sink: "DHLx1_ASAP7_75t_L", clock_edge: Edge::Rise, output_edge: Edge::Rise };
        assert_eq!(cycle(&latch).unwrap(), 2);
        assert_eq!(cycle(&Arc { output_edge: Edge::Fall, ..latch }).unwrap(), 1);
    }

    #[test]
    fn unknown_sink_fails() {
        assert!(sink("DFFHQNx9_ASAP7_75t_R").is_err());
        let arc = Arc { sink: "BUFx24_ASAP7_75t_R", clock_edge: Edge::Rise, output_edge: Edge::Rise };
        assert!(cycle(&arc).is_err());
    }
}

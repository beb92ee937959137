// -----------------------------------------------------------------------------
// netlist.rs : gate-level netlists for OpenSTA
// -----------------------------------------------------------------------------

use std::fmt::Write;

use crate::error::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

impl Direction {
    /// Verilog keyword
    pub fn keyword(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
        }
    }

    /// SPEF direction letter
    pub fn letter(self) -> char {
        match self {
            Direction::Input => 'I',
            Direction::Output => 'O',
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// One pin of an instance and the net on it; the direction is the cell pin's.
#[derive(Debug, Clone, PartialEq)]
pub struct Connection {
    pub pin: String,
    pub net: String,
    pub direction: Direction,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub connections: Vec<Connection>,
}

/// A flat design whose nets are its ports and its wires.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub name: String,
    pub ports: Vec<Port>,
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
}

/// An instance pin on a net.
#[derive(Debug, Clone, PartialEq)]
pub struct PinRef<'a> {
    pub instance: &'a Instance,
    pub connection: &'a Connection,
}

impl PinRef<'_> {
    /// instance/pin, as OpenSTA names it
    pub fn path(&self) -> String {
        format!("{}/{}", self.instance.name, self.connection.pin)
    }
}

// cells and pins of the clock path
pub const DRIVER_CELL: &str = "BUFx24_ASAP7_75t_R";
pub const SINK_CELL: &str = "DFFHQNx2_ASAP7_75t_R";
pub const CLOCK_PATH: &str = "clock_path";
pub const CLOCK_PORT: &str = "clock";
pub const SPINE_NET: &str = "spine";

/// The clock buffer driving the spine net into the flip-flop's CLK pin, D from a port.
pub fn clock_path() -> Design {
    let pin = |pin: &str, net: &str, direction| Connection { pin: pin.into(), net: net.into(), direction };
    Design {
        name: CLOCK_PATH.into(),
        ports: vec![
            Port { name: CLOCK_PORT.into(), direction: Direction::Input },
            Port { name: "d".into(), direction: Direction::Input },
            Port { name: "qn".into(), direction: Direction::Output },
        ],
        wires: vec![SPINE_NET.into()],
        instances: vec![
            Instance {
                name: "driver".into(),
                cell: DRIVER_CELL.into(),
                connections: vec![pin("A", CLOCK_PORT, Direction::Input), pin("Y", SPINE_NET, Direction::Output)],
            },
            Instance {
                name: "sink".into(),
                cell: SINK_CELL.into(),
                connections: vec![
                    pin("CLK", SPINE_NET, Direction::Input),
                    pin("D", "d", Direction::Input),
                    pin("QN", "qn", Direction::Output),
                ],
            },
        ],
    }
}

fn legal(name: &str) -> bool {
    let mut characters = name.chars();
    characters.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && characters.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

impl Design {
    /// Names are plain identifiers, unique, and every connection is to a port or a wire.
    pub fn check(&self) -> Result<()> {
        let fail = |message: String| Err(Error::Sta(format!("design {}: {message}", self.name)));
        let mut names: Vec<&str> = vec![&self.name];
        names.extend(self.ports.iter().map(|port| port.name.as_str()));
        names.extend(self.wires.iter().map(String::as_str));
        names.extend(self.instances.iter().map(|instance| instance.name.as_str()));
        if let Some(name) = names.iter().find(|name| !legal(name)) {
            return fail(format!("\"{name}\" is not a plain identifier"));
        }
        let mut sorted = names[1..].to_vec();
        sorted.sort_unstable();
        if let Some(pair) = sorted.windows(2).find(|pair| pair[0] == pair[1]) {
            return fail(format!("\"{}\" is named twice", pair[0]));
        }
        for instance in &self.instances {
            if !legal(&instance.cell) {
                return fail(format!("cell \"{}\" is not a plain identifier", instance.cell));
            }
            for connection in &instance.connections {
                if !legal(&connection.pin) {
                    return fail(format!("pin \"{}\" of {} is not a plain identifier", connection.pin, instance.name));
                }
                if !self.is_net(&connection.net) {
                    return fail(format!("{}/{} is on {}, which is neither a port nor a wire", instance.name, connection.pin, connection.net));
                }
            }
        }
        Ok(())
    }

    pub fn is_net(&self, name: &str) -> bool {
        self.wires.iter().any(|wire| wire == name) || self.ports.iter().any(|port| port.name == name)
    }

    /// Every instance pin on `net`, in instance order.
    pub fn pins_on<'a>(&'a self, net: &str) -> Vec<PinRef<'a>> {
        self.instances
            .iter()
            .flat_map(|instance| {
                instance.connections.iter().filter(|connection| connection.net == net).map(move |connection| PinRef { instance, connection })
            })
            .collect()
    }

    /// The net's one driving pin and one load pin, which a ladder joins.
    pub fn ends<'a>(&'a self, net: &str) -> Result<(PinRef<'a>, PinRef<'a>)> {
        if !self.wires.iter().any(|wire| wire == net) {
            return Err(Error::Sta(format!("design {} has no wire {net}", self.name)));
        }
        let pins = self.pins_on(net);
        let drivers: Vec<_> = pins.iter().filter(|pin| pin.connection.direction == Direction::Output).cloned().collect();
        let loads: Vec<_> = pins.iter().filter(|pin| pin.connection.direction == Direction::Input).cloned().collect();
        match (drivers.as_slice(), loads.as_slice()) {
            ([driver], [load]) => Ok((driver.clone(), load.clone())),
            _ => Err(Error::Sta(format!(
                "net {net} of design {} has {} drivers and {} loads, and a ladder joins exactly one of each",
                self.name,
                drivers.len(),
                loads.len()
            ))),
        }
    }

    /// Structural Verilog of the design.
    pub fn verilog(&self, generator: &str) -> Result<String> {
        self.check()?;
        let mut out = String::new();
        let _ = writeln!(out, "// {}.v : generated by {generator}", self.name);
        let ports: Vec<&str> = self.ports.iter().map(|port| port.name.as_str()).collect();
        let _ = writeln!(out, "module {} ({});", self.name, ports.join(", "));
        for port in &self.ports {
            let _ = writeln!(out, "  {} {};", port.direction.keyword(), port.name);
        }
        for wire in &self.wires {
            let _ = writeln!(out, "  wire {wire};");
        }
        for instance in &self.instances {
            let pins: Vec<String> =
                instance.connections.iter().map(|connection| format!(".{}({})", connection.pin, connection.net)).collect();
            let _ = writeln!(out, "  {} {} ({});", instance.cell, instance.name, pins.join(", "));
        }
        let _ = writeln!(out, "endmodule");
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn clock_path_verilog() {
        let text = clock_path().verilog("test").unwrap();
        assert!(text.contains("module clock_path (clock, d, qn);"), "{text}");
        assert!(text.contains("  BUFx24_ASAP7_75t_R driver (.A(clock), .Y(spine));"), "{text}");
        assert!(text.contains("  DFFHQNx2_ASAP7_75t_R sink (.CLK(spine), .D(d), .QN(qn));"), "{text}");
        assert!(text.ends_with("endmodule\n"));
    }

    #[test]
    fn spine_ends_are_the_buffer_output_and_the_clock_pin() {
        let design = clock_path();
        let (driver, load) = design.ends(SPINE_NET).unwrap();
        assert_eq!((driver.path(), load.path()), ("driver/Y".to_string(), "sink/CLK".to_string()));
        assert!(design.ends("d").is_err(), "a port is not a ladder's net");
        assert!(design.ends("nothing").is_err());
    }

    #[test]
    fn bad_designs_fail() {
        let mut design = clock_path();
        design.instances[1].connections[0].net = "spin".into();
        assert!(design.check().unwrap_err().to_string().contains("neither a port nor a wire"));

        let mut design = clock_path();
        design.instances[1].name = "driver".into();
        assert!(design.check().unwrap_err().to_string().contains("named twice"));

        let mut design = clock_path();
        design.wires[0] = "spine net".into();
        assert!(design.verilog("test").is_err());

        // two loads on the spine
        let mut design = clock_path();
        design.instances[1].connections[1].net = SPINE_NET.into();
        assert!(design.ends(SPINE_NET).unwrap_err().to_string().contains("2 loads"));
        // no driver
        let mut design = clock_path();
        design.instances[0].connections[1].net = CLOCK_PORT.into();
        assert!(design.ends(SPINE_NET).unwrap_err().to_string().contains("0 drivers"));
    }
}

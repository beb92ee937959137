// -----------------------------------------------------------------------------
// model.rs : characterised cells of one corner
// -----------------------------------------------------------------------------

use crate::error::{Error, Result};

/// A timing table in SI units: a row per point of index_1, a column per point of index_2.
///
/// A pulse-width table has one column and an empty index_2.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// A table of `index_1` by `index_2` with every value NaN.
    pub fn empty(index_1: &[f64], index_2: &[f64]) -> Table {
        let columns = index_2.len().max(1);
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: vec![vec![f64::NAN; columns]; index_1.len()] }
    }

    /// Every value is a finite number.
    pub fn complete(&self) -> bool {
        self.values.iter().flatten().all(|value| value.is_finite())
    }

    pub fn check(&self, what: &str) -> Result<()> {
        let columns = self.index_2.len().max(1);
        if self.index_1.is_empty() || self.values.len() != self.index_1.len() || self.values.iter().any(|row| row.len() != columns) {
            return Err(Error::Bench(format!("{what}: the table is not {} by {columns}", self.index_1.len())));
        }
        for index in [&self.index_1, &self.index_2] {
            if index.windows(2).any(|pair| pair[1] <= pair[0]) {
                return Err(Error::Bench(format!("{what}: an index does not rise from point to point")));
            }
        }
        if !self.complete() {
            return Err(Error::Bench(format!("{what}: a value is missing")));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    NonUnate,
}

impl Sense {
    pub fn word(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// Liberty's timing_type of the groups Abric writes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
    SetupRising,
    HoldRising,
    SetupFalling,
    HoldFalling,
    MinPulseWidth,
}

impl TimingType {
    pub fn word(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
            TimingType::SetupRising => "setup_rising",
            TimingType::HoldRising => "hold_rising",
            TimingType::SetupFalling => "setup_falling",
            TimingType::HoldFalling => "hold_falling",
            TimingType::MinPulseWidth => "min_pulse_width",
        }
    }

    pub fn from_word(word: &str) -> Option<TimingType> {
        TimingType::ALL.into_iter().find(|kind| kind.word() == word)
    }

    pub const ALL: [TimingType; 8] = [
        TimingType::Combinational,
        TimingType::RisingEdge,
        TimingType::FallingEdge,
        TimingType::SetupRising,
        TimingType::HoldRising,
        TimingType::SetupFalling,
        TimingType::HoldFalling,
        TimingType::MinPulseWidth,
    ];

    /// A delay arc, combinational or from a clock edge.
    pub fn is_delay(self) -> bool {
        matches!(self, TimingType::Combinational | TimingType::RisingEdge | TimingType::FallingEdge)
    }

    pub fn is_hold(self) -> bool {
        matches!(self, TimingType::HoldRising | TimingType::HoldFalling)
    }

    pub fn is_setup_or_hold(self) -> bool {
        matches!(self, TimingType::SetupRising | TimingType::HoldRising | TimingType::SetupFalling | TimingType::HoldFalling)
    }
}

/// One timing group of a pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub sense: Option<Sense>,
    pub when: Option<String>,
    /// (cell_rise, rise_constraint, ...) in the order they are written
    pub tables: Vec<(String, Table)>,
}

impl Timing {
    /// The group's key as a name, such as "timing group related_pin CLK, setup_rising, when !SE".
    pub fn label(&self) -> String {
        let when = self.when.as_deref().map(|when| format!(", when {when}")).unwrap_or_default();
        format!("timing group related_pin {}, {}{when}", self.related_pin, self.timing_type.word())
    }

    pub fn table(&self, kind: &str) -> Option<&Table> {
        self.tables.iter().find(|(name, _)| name == kind).map(|(_, table)| table)
    }

    pub fn table_mut(&mut self, kind: &str) -> Option<&mut Table> {
        self.tables.iter_mut().find(|(name, _)| name == kind).map(|(_, table)| table)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Internal,
}

impl Direction {
    pub fn word(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Internal => "internal",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    /// F, (rise, fall) from the charge over the swing
    pub capacitance: Option<(f64, f64)>,
    pub function: Option<String>,
    /// attributes written as they stand, such as ("clock", "true")
    pub flags: Vec<(String, String)>,
    pub timings: Vec<Timing>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// um2
    pub area: f64,
    /// clock_gating_integrated_cell, where the cell is one
    pub gating: Option<String>,
    /// (inputs, internal, rows) of a statetable
    pub statetable: Option<(String, String, String)>,
    pub ff: Option<Ff>,
    pub pins: Vec<Pin>,
}

/// Whether a cell's state group is an ff or a latch.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Storage {
    Flop,
    Latch,
}

impl Storage {
    /// The group's name and the names of its clock and data attributes.
    pub fn words(self) -> (&'static str, &'static str, &'static str) {
        match self {
            Storage::Flop => ("ff", "clocked_on", "next_state"),
            Storage::Latch => ("latch", "enable", "data_in"),
        }
    }
}

/// The state group of a flip-flop, ff (IQN,IQNN) with its clocked_on and next_state, or of a
/// latch, latch (IQ,IQN) with its enable and data_in in the same two fields.
#[derive(Debug, Clone, PartialEq)]
pub struct Ff {
    pub storage: Storage,
    pub state: String,
    pub inverse: String,
    pub clocked_on: String,
    pub next_state: String,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn pin_mut(&mut self, name: &str) -> Option<&mut Pin> {
        self.pins.iter_mut().find(|pin| pin.name == name)
    }
}

/// The conditions of a corner as the Liberty states them.
#[derive(Debug, Clone, PartialEq)]
pub struct Conditions {
    pub corner: String,
    pub process: String,
    /// V
    pub voltage: f64,
    /// C
    pub temperature: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub conditions: Conditions,
    /// header lines, without comment marks
    pub header: Vec<String>,
    pub cells: Vec<Cell>,
}

impl Library {
    /// The first name the library holds twice: a cell, a pin of a cell, or a timing group of a
    /// pin with the same related pin, timing type and when.
    pub fn repeated(&self) -> Option<String> {
        fn twice<T, K: PartialEq>(items: &[T], key: impl Fn(&T) -> K) -> Option<&T> {
            items.iter().enumerate().find(|(k, item)| items[..*k].iter().any(|earlier| key(earlier) == key(item))).map(|(_, item)| item)
        }
        if let Some(cell) = twice(&self.cells, |cell| cell.name.clone()) {
            return Some(format!("cell {}", cell.name));
        }
        for cell in &self.cells {
            if let Some(pin) = twice(&cell.pins, |pin| pin.name.clone()) {
                return Some(format!("pin {} of cell {}", pin.name, cell.name));
            }
            for pin in &cell.pins {
                if let Some(timing) = twice(&pin.timings, |timing| (timing.related_pin.clone(), timing.timing_type, timing.when.clone())) {
                    return Some(format!("{} of pin {} of cell {}", timing.label(), pin.name, cell.name));
                }
                for timing in &pin.timings {
                    if let Some((kind, _)) = twice(&timing.tables, |(kind, _)| kind.clone()) {
                        return Some(format!("{kind} of the {} of pin {} of cell {}", timing.label(), pin.name, cell.name));
                    }
                }
            }
        }
        None
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    pub fn cell_mut(&mut self, name: &str) -> Option<&mut Cell> {
        self.cells.iter_mut().find(|cell| cell.name == name)
    }
}

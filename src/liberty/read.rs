// -----------------------------------------------------------------------------
// read.rs : Abric's own Liberty read back into cells
// -----------------------------------------------------------------------------

use std::path::Path;

use crate::error::{Error, Result};
use crate::liberty::model::{Cell, Conditions, Direction, Ff, Library, Pin, Sense, Storage, Table, Timing, TimingType};
use crate::liberty::write::{CAPACITANCE_UNIT, PULSE_TEMPLATE, TIME_UNIT};
use crate::tech::liberty::{self as kit, Attribute, Group};

/// Pin attributes that are kept as they stand.
pub const FLAGS: [&str; 5] = ["clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin"];

/// Table groups that are kept.
pub const TABLES: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];

struct Reader<'a> {
    path: &'a Path,
}

impl Reader<'_> {
    /// Fails on the first key that two of `groups` share, naming both groups' lines.
    fn once<'g, K: PartialEq>(&self, groups: impl Iterator<Item = &'g Group>, key: impl Fn(&'g Group) -> Result<K>, describe: impl Fn(&Group) -> String) -> Result<()> {
        let mut seen: Vec<(K, usize)> = Vec::new();
        for group in groups {
            let this = key(group)?;
            if let Some((_, first)) = seen.iter().find(|(other, _)| *other == this) {
                return Err(self.fail(group.line, format!("{} is held twice, at lines {first} and {}", describe(group), group.line)));
            }
            seen.push((this, group.line));
        }
        Ok(())
    }

    fn fail(&self, line: usize, message: impl Into<String>) -> Error {
        Error::parse(self.path, line, message)
    }

    fn single<'g>(&self, group: &'g Group, name: &str) -> Result<Option<&'g str>> {
        match group.attribute(name) {
            None => Ok(None),
            Some(Attribute { values, line, .. }) => match values.as_slice() {
                [value] => Ok(Some(value.as_str())),
                _ => Err(self.fail(*line, format!("{name} holds {} values, not one", values.len()))),
            },
        }
    }

    fn number(&self, group: &Group, name: &str) -> Result<Option<f64>> {
        match self.single(group, name)? {
            None => Ok(None),
            Some(text) => kit::number(text)
                .map(Some)
                .ok_or_else(|| self.fail(group.attribute(name).map_or(group.line, |a| a.line), format!("{name} is not a number: {text:?}"))),
        }
    }

    fn points(&self, group: &Group, name: &str, unit: f64) -> Result<Vec<f64>> {
        match group.attribute(name) {
            None => Ok(Vec::new()),
            Some(attribute) => kit::numbers(&attribute.values)
                .map(|points| points.iter().map(|point| point * unit).collect())
                .ok_or_else(|| self.fail(attribute.line, format!("{name} is not a list of numbers"))),
        }
    }

    fn table(&self, group: &Group) -> Result<Table> {
        let template = group.arguments.first().map(String::as_str).unwrap_or_default();
        let second_unit = if template.starts_with("delay") { CAPACITANCE_UNIT } else { TIME_UNIT };
        let index_1 = self.points(group, "index_1", TIME_UNIT)?;
        let index_2 = self.points(group, "index_2", second_unit)?;
        let Some(attribute) = group.attribute("values") else {
            return Err(self.fail(group.line, format!("{} has no values", group.kind)));
        };
        let mut values = Vec::new();
        for text in &attribute.values {
            let row = kit::numbers(std::slice::from_ref(text)).ok_or_else(|| self.fail(attribute.line, format!("values row {text:?} is not numbers")))?;
            values.push(row.iter().map(|value| value * TIME_UNIT).collect::<Vec<f64>>());
        }
        if template.starts_with(PULSE_TEMPLATE) && values.len() == 1 {
            values = values[0].iter().map(|value| vec![*value]).collect();
        }
        let table = Table { index_1, index_2, values };
        table.check(&format!("{} at line {}", group.kind, group.line)).map_err(|error| self.fail(group.line, error.to_string()))?;
        Ok(table)
    }

    fn timing(&self, group: &Group) -> Result<Timing> {
        let related_pin = self.single(group, "related_pin")?.ok_or_else(|| self.fail(group.line, "timing group has no related_pin"))?;
        let kind = self.single(group, "timing_type")?.unwrap_or("combinational");
        let timing_type = TimingType::from_word(kind).ok_or_else(|| self.fail(group.line, format!("timing_type {kind} is not one Abric writes")))?;
        let sense = match self.single(group, "timing_sense")? {
            None => None,
            Some("positive_unate") => Some(Sense::Positive),
            Some("negative_unate") => Some(Sense::Negative),
            Some("non_unate") => Some(Sense::NonUnate),
            Some(other) => return Err(self.fail(group.line, format!("timing_sense {other} is not one Abric writes"))),
        };
        let kept = || group.groups.iter().filter(|table| TABLES.contains(&table.kind.as_str()));
        self.once(kept(), |table| Ok(table.kind.clone()), |table| format!("{} of the timing group at line {}", table.kind, group.line))?;
        let mut tables = Vec::new();
        for table in kept() {
            tables.push((table.kind.clone(), self.table(table)?));
        }
        Ok(Timing {
            related_pin: related_pin.to_string(),
            timing_type,
            sense,
            when: self.single(group, "when")?.map(str::to_string),
            tables,
        })
    }

    fn pin(&self, group: &Group) -> Result<Pin> {
        let name = group.arguments.first().ok_or_else(|| self.fail(group.line, "pin group has no name"))?;
        let direction = match self.single(group, "direction")? {
            Some("input") => Direction::Input,
            Some("output") => Direction::Output,
            Some("internal") => Direction::Internal,
            other => return Err(self.fail(group.line, format!("pin {name} has direction {other:?}"))),
        };
        let capacitance = match (self.number(group, "rise_capacitance")?, self.number(group, "fall_capacitance")?) {
            (Some(rise), Some(fall)) => Some((rise * CAPACITANCE_UNIT, fall * CAPACITANCE_UNIT)),
            _ => None,
        };
        let function = match (self.single(group, "function")?, self.single(group, "state_function")?) {
            (Some(function), _) | (None, Some(function)) => Some(function.to_string()),
            (None, None) => None,
        };
        let flags = FLAGS
            .iter()
            .filter_map(|flag| self.single(group, flag).transpose().map(|value| value.map(|value| (flag.to_string(), value.to_string()))))
            .collect::<Result<Vec<_>>>()?;
        let key = |timing: &'_ Group| -> Result<[Option<String>; 3]> {
            let value = |attribute: &str| self.single(timing, attribute).map(|found| found.map(str::to_string));
            Ok([value("related_pin")?, value("timing_type")?.or_else(|| Some("combinational".into())), value("when")?])
        };
        let describe = |timing: &Group| {
            let [related, kind, when] = key(timing).unwrap_or_default();
            let or_none = |value: Option<String>| value.unwrap_or_else(|| "none".into());
            format!("the timing group of pin {name} with related_pin {}, timing_type {} and when {}", or_none(related), or_none(kind), or_none(when))
        };
        self.once(group.groups_of("timing"), key, describe)?;
        let timings = group.groups_of("timing").map(|timing| self.timing(timing)).collect::<Result<Vec<_>>>()?;
        Ok(Pin { name: name.clone(), direction, capacitance, function, flags, timings })
    }

    fn cell(&self, group: &Group) -> Result<Cell> {
        let name = group.arguments.first().ok_or_else(|| self.fail(group.line, "cell group has no name"))?;
        let area = self.number(group, "area")?.ok_or_else(|| self.fail(group.line, format!("cell {name} has no area")))?;
        let statetable = match group.groups_of("statetable").next() {
            None => None,
            Some(table) => {
                let rows = self.single(table, "table")?.ok_or_else(|| self.fail(table.line, "statetable has no table"))?;
                match table.arguments.as_slice() {
                    [inputs, internal] => Some((inputs.clone(), internal.clone(), rows.to_string())),
                    _ => return Err(self.fail(table.line, "statetable does not name its inputs and internal node")),
                }
            }
        };
        let mut stored = Vec::new();
        for storage in [Storage::Flop, Storage::Latch] {
            let (word, clock, data) = storage.words();
            for found in group.groups_of(word) {
                let [state, inverse] = found.arguments.as_slice() else {
                    return Err(self.fail(found.line, format!("{word} does not name its state and inverse")));
                };
                let clocked_on = self.single(found, clock)?.ok_or_else(|| self.fail(found.line, format!("{word} has no {clock}")))?;
                let next_state = self.single(found, data)?.ok_or_else(|| self.fail(found.line, format!("{word} has no {data}")))?;
                stored.push((found.line, Ff { storage, state: state.clone(), inverse: inverse.clone(), clocked_on: clocked_on.into(), next_state: next_state.into() }));
            }
        }
        if let [_, (line, _), ..] = stored.as_slice() {
            return Err(self.fail(*line, format!("cell {name} has more than one ff or latch group")));
        }
        let ff = stored.pop().map(|(_, ff)| ff);
        self.once(group.groups_of("pin"), |pin| Ok(pin.arguments.first().cloned()), |pin| format!("pin {} of cell {name}", pin.arguments.first().map_or("", String::as_str)))?;
        let pins = group.groups_of("pin").map(|pin| self.pin(pin)).collect::<Result<Vec<_>>>()?;
        Ok(Cell {
            name: name.clone(),
            area,
            gating: self.single(group, "clock_gating_integrated_cell")?.map(str::to_string),
            statetable,
            ff,
            pins,
        })
    }
}

/// Reads Liberty text written by Abric for `corner` (its name and process).
pub fn parse(text: &str, path: &Path, corner: &str, process: &str) -> Result<Library> {
    let library = kit::parse(text, path)?;
    let units = library.units;
    if (units.time - TIME_UNIT).abs() > 1e-3 * TIME_UNIT || (units.capacitance - CAPACITANCE_UNIT).abs() > 1e-3 * CAPACITANCE_UNIT {
        return Err(Error::Tech(format!("{} is not in ps and fF, the units Abric writes", path.display())));
    }
    let reader = Reader { path };
    let root = &library.root;
    let voltage = reader.number(root, "nom_voltage")?.ok_or_else(|| reader.fail(root.line, "no nom_voltage"))?;
    let temperature = reader.number(root, "nom_temperature")?.ok_or_else(|| reader.fail(root.line, "no nom_temperature"))?;
    reader.once(root.groups_of("cell"), |cell| Ok(cell.arguments.first().cloned()), |cell| format!("cell {}", cell.arguments.first().map_or("", String::as_str)))?;
    let cells = root.groups_of("cell").map(|cell| reader.cell(cell)).collect::<Result<Vec<_>>>()?;
    Ok(Library {
        name: library.name.clone(),
        conditions: Conditions { corner: corner.to_string(), process: process.to_string(), voltage, temperature },
        header: Vec::new(),
        cells,
    })
}

pub fn read(path: &Path, corner: &str, process: &str) -> Result<Library> {
    let text = std::fs::read_to_string(path).map_err(|cause| Error::io(path, cause))?;
    parse(&text, path, corner, process)
}

#[cfg(test)]
mod tests {
    use crate::liberty::read::*;
    use crate::liberty::model::Conditions;
    use crate::liberty::write;

    fn table(rows: usize, columns: usize, first: f64) -> Table {
        Table {
            index_1: (0..rows).map(|k| (5 << k) as f64 * 1e-12).collect(),
            index_2: (0..columns).map(|k| (k as f64 + 1.0) * 1.44e-15).collect(),
            values: (0..rows).map(|i| (0..columns).map(|j| (first + 3.0 * i as f64 + 7.0 * j as f64) * 1e-12).collect()).collect(),
        }
    }

    fn gate() -> Library {
        let mut constraint = table(3, 3, -4.5);
        constraint.index_2 = vec![5e-12, 10e-12, 20e-12];
        let pulse = Table { index_1: vec![5e-12, 10e-12, 20e-12], index_2: Vec::new(), values: vec![vec![13.5e-12], vec![14e-12], vec![21e-12]] };
        let delay = Timing {
            related_pin: "CLK".into(),
            timing_type: TimingType::Combinational,
            sense: Some(Sense::Positive),
            when: Some("ENA + SE".into()),
            tables: vec![("cell_rise".into(), table(3, 2, 20.0)), ("rise_transition".into(), table(3, 2, 10.0))],
        };
        let setup = Timing { related_pin: "CLK".into(), timing_type: TimingType::SetupRising, sense: None, when: Some("!SE".into()), tables: vec![("rise_constraint".into(), constraint)] };
        let width = Timing { related_pin: "CLK".into(), timing_type: TimingType::MinPulseWidth, sense: None, when: Some("ENA * !SE".into()), tables: vec![("rise_constraint".into(), pulse)] };
        let input = |name: &str, timings: Vec<Timing>| Pin { name: name.into(), direction: Direction::Input, capacitance: Some((0.61e-15, 0.62e-15)), function: None, flags: vec![("clock".into(), "true".into())], timings };
        Library {
            name: "abric_asap7_tt".into(),
            conditions: Conditions { corner: "tt".into(), process: "tt".into(), voltage: 0.7, temperature: 25.0 },
            header: vec!["test".into()],
            cells: vec![Cell {
                name: "ICGx2_ASAP7_75t_R".into(),
                area: 0.27702,
                gating: Some("latch_posedge_precontrol".into()),
                statetable: Some(("CLK ENA SE".into(), "IQ".into(), "L L L : - : L , H - - : - : N".into())),
                ff: None,
                pins: vec![
                    input("CLK", vec![width]),
                    input("ENA", vec![setup]),
                    Pin { name: "IQ".into(), direction: Direction::Internal, capacitance: None, function: None, flags: Vec::new(), timings: Vec::new() },
                    Pin { name: "GCLK".into(), direction: Direction::Output, capacitance: None, function: Some("CLK & IQ".into()), flags: Vec::new(), timings: vec![delay] },
                ],
            }],
        }
    }

    #[test]
    fn a_written_gate_reads_back_group_by_group() {
        let library = gate();
        let text = write::text(&library).unwrap();
        let again = parse(&text, Path::new("gate.lib"), "tt", "tt").unwrap();
        assert_eq!(again.name, library.name);
        assert_eq!(again.conditions, library.conditions);
        let (written, read) = (&library.cells[0], &again.cells[0]);
        assert_eq!(read.gating, written.gating);
        assert_eq!(read.statetable, written.statetable);
        for (left, right) in written.pins.iter().zip(&read.pins) {
            assert_eq!(left.name, right.name);
            assert_eq!(left.direction, right.direction);
            assert_eq!(left.function, right.function);
            assert_eq!(left.flags, right.flags);
            for (one, other) in left.timings.iter().zip(&right.timings) {
                assert_eq!((one.timing_type, one.sense, &one.when), (other.timing_type, other.sense, &other.when));
                for ((kind, table), (kind_again, table_again)) in one.tables.iter().zip(&other.tables) {
                    assert_eq!(kind, kind_again);
                    assert_eq!(table.index_2.len(), table_again.index_2.len());
                    for (row, row_again) in table.values.iter().zip(&table_again.values) {
                        for (value, value_again) in row.iter().zip(row_again) {
                            assert!((value - value_again).abs() < 1e-17, "{kind} {value} {value_again}");
                        }
                    }
                }
            }
        }
        assert!(text.contains("state_function : \"CLK & IQ\";"));
        // one template a grid shape, each table naming the template of its own shape
        for template in ["delay_template_3x2", "constraint_template_3x3", "mpw_constraint_template_3"] {
            assert_eq!(text.matches(&format!("lu_table_template ({template})")).count(), 1, "{template}");
        }
        assert_eq!(text.matches("cell_rise (delay_template_3x2)").count(), 1);
        assert!(text.contains("operating_conditions (tt_0p70V_25C)"));
    }

    fn flip_flop() -> Library {
        let mut library = gate();
        let delay = Timing {
            related_pin: "CLK".into(),
            timing_type: TimingType::FallingEdge,
            sense: Some(Sense::NonUnate),
            when: None,
            tables: vec![("cell_rise".into(), table(3, 2, 60.0)), ("cell_fall".into(), table(3, 2, 64.0))],
        };
        let mut constraint = table(3, 3, -7.5);
        constraint.index_2 = vec![5e-12, 10e-12, 20e-12];
        let hold = Timing { related_pin: "CLK".into(), timing_type: TimingType::HoldFalling, sense: None, when: None, tables: vec![("fall_constraint".into(), constraint)] };
        library.cells = vec![Cell {
            name: "DFFLQNx3_ASAP7_75t_R".into(),
            area: 0.34992,
            gating: None,
            statetable: None,
            ff: Some(Ff { storage: Storage::Flop, state: "IQN".into(), inverse: "IQNN".into(), clocked_on: "!CLK".into(), next_state: "!D".into() }),
            pins: vec![
                Pin { name: "CLK".into(), direction: Direction::Input, capacitance: Some((0.47e-15, 0.46e-15)), function: None, flags: vec![("clock".into(), "true".into())], timings: Vec::new() },
                Pin { name: "D".into(), direction: Direction::Input, capacitance: Some((0.56e-15, 0.55e-15)), function: None, flags: Vec::new(), timings: vec![hold] },
                Pin { name: "QN".into(), direction: Direction::Output, capacitance: None, function: Some("IQN".into()), flags: Vec::new(), timings: vec![delay] },
            ],
        }];
        library
    }

    #[test]
    fn a_written_flip_flop_reads_back_with_its_state_and_edge() {
        let library = flip_flop();
        let text = write::text(&library).unwrap();
        assert!(text.contains("    ff (IQN,IQNN) {\n      clocked_on : \"!CLK\";\n      next_state : \"!D\";\n    }\n"), "{text}");
        assert!(text.contains("timing_type : falling_edge;") && text.contains("timing_sense : non_unate;"));
        let again = parse(&text, Path::new("flop.lib"), "tt", "tt").unwrap();
        let (written, read) = (&library.cells[0], &again.cells[0]);
        assert_eq!(read.ff, written.ff);
        assert_eq!(read.pin("QN").unwrap().timings[0].timing_type, TimingType::FallingEdge);
        assert_eq!(read.pin("QN").unwrap().timings[0].sense, Some(Sense::NonUnate));
        assert_eq!(read.pin("D").unwrap().timings[0].timing_type, TimingType::HoldFalling);
        assert_eq!(read.pin("CLK").unwrap().flags, vec![("clock".to_string(), "true".to_string())]);
        // the edge arc's loads set the output's range, as a combinational arc's do
        assert!(text.contains("max_capacitance : 2.88;"), "{text}");

        // an ff without its clock or next state, or with one name, is refused
        for (from, to) in [("      clocked_on : \"!CLK\";\n", ""), ("      next_state : \"!D\";\n", ""), ("ff (IQN,IQNN)", "ff (IQN)")] {
            assert!(parse(&text.replace(from, to), Path::new("flop.lib"), "tt", "tt").is_err(), "{from}");
        }
    }

    #[test]
    fn a_written_latch_reads_back_and_two_state_groups_are_refused() {
        let mut library = flip_flop();
        library.cells[0].ff = Some(Ff { storage: Storage::Latch, state: "IQ".into(), inverse: "IQN".into(), clocked_on: "CLK".into(), next_state: "D".into() });
        let text = write::text(&library).unwrap();
        assert!(text.contains("    latch (IQ,IQN) {\n      enable : \"CLK\";\n      data_in : \"D\";\n    }\n"), "{text}");
        let again = parse(&text, Path::new("latch.lib"), "tt", "tt").unwrap();
        assert_eq!(again.cells[0].ff, library.cells[0].ff);
        for (from, to) in [("      enable : \"CLK\";\n", ""), ("      data_in : \"D\";\n", ""), ("latch (IQ,IQN)", "latch (IQ)")] {
            assert!(parse(&text.replace(from, to), Path::new("latch.lib"), "tt", "tt").is_err(), "{from}");
        }
        let both = text.replace("    latch (IQ,IQN) {", "    ff (IQN,IQNN) {\n      clocked_on : \"CLK\";\n      next_state : \"!D\";\n    }\n    latch (IQ,IQN) {");
        let error = parse(&both, Path::new("latch.lib"), "tt", "tt").unwrap_err().to_string();
        assert!(error.contains("more than one ff or latch group"), "{error}");
    }

    /// The line of the first line of `text` that starts with `start` after `after` lines.
    fn line_of(text: &str, start: &str, after: usize) -> usize {
        text.lines().enumerate().skip(after).find(|(_, line)| line.trim_start().starts_with(start)).unwrap().0 + 1
    }

    /// `text` with lines `first` to `last` (1-based, inclusive) written again after `last`.
    fn doubled(text: &str, first: usize, last: usize) -> String {
        let lines: Vec<&str> = text.lines().collect();
        let mut out: Vec<&str> = lines[..last].to_vec();
        out.extend_from_slice(&lines[first - 1..last]);
        out.extend_from_slice(&lines[last..]);
        out.join("\n")
    }

    /// The last line of the group that opens at `first`.
    fn closing(text: &str, first: usize) -> usize {
        let mut depth = 0;
        for (k, line) in text.lines().enumerate().skip(first - 1) {
            depth += line.matches('{').count() as i64 - line.matches('}').count() as i64;
            if depth == 0 {
                return k + 1;
            }
        }
        panic!("group at line {first} does not close")
    }

    #[test]
    fn a_cell_a_pin_or_a_timing_group_held_twice_fails_with_both_lines() {
        let text = write::text(&flip_flop()).unwrap();
        let path = Path::new("twice.lib");
        let cell = line_of(&text, "cell (", 0);
        let pin = line_of(&text, "pin (D)", 0);
        let timing = line_of(&text, "timing (", pin);
        let table = line_of(&text, "fall_constraint (", timing);
        for (what, first, expected) in [
            ("cell", cell, "cell DFFLQNx3_ASAP7_75t_R is held twice"),
            ("pin", pin, "pin D of cell DFFLQNx3_ASAP7_75t_R is held twice"),
            ("timing", timing, "the timing group of pin D with related_pin CLK, timing_type hold_falling and when none is held twice"),
            ("table", table, "fall_constraint of the timing group at line"),
        ] {
            let last = closing(&text, first);
            let error = parse(&doubled(&text, first, last), path, "tt", "tt").unwrap_err().to_string();
            let second = last + 1;
            assert!(error.starts_with(&format!("twice.lib:{second}: ")), "{what}: {error}");
            assert!(error.contains(expected) && error.ends_with(&format!("at lines {first} and {second}")), "{what}: {error}");
        }

        // a second timing group that differs in when alone, and a second cell of another name, pass
        let last = closing(&text, timing);
        let lines: Vec<String> = text.lines().map(str::to_string).collect();
        let mut other = lines[..last].to_vec();
        other.extend(lines[timing - 1..last].iter().map(|line| line.replace("timing_type : hold_falling;", "timing_type : hold_falling;\n          when : \"CLK\";")));
        other.extend_from_slice(&lines[last..]);
        let library = parse(&other.join("\n"), path, "tt", "tt").unwrap();
        assert_eq!(library.cells[0].pin("D").unwrap().timings.len(), 2);
        let last = closing(&text, cell);
        let mut two = lines[..last].to_vec();
        two.extend(lines[cell - 1..last].iter().map(|line| line.replace("DFFLQNx3_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R")));
        two.extend_from_slice(&lines[last..]);
        let library = parse(&two.join("\n"), path, "tt", "tt").unwrap();
        assert_eq!(library.cells.iter().map(|cell| cell.name.as_str()).collect::<Vec<_>>(), ["DFFLQNx3_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R"]);

        // a timing group with no timing_type is a combinational one
        let text = write::text(&gate()).unwrap();
        let timing = line_of(&text, "timing (", line_of(&text, "pin (GCLK)", 0));
        let last = closing(&text, timing);
        let lines: Vec<&str> = text.lines().collect();
        let mut plain: Vec<&str> = lines[..last].to_vec();
        plain.extend(lines[timing - 1..last].iter().filter(|line| !line.contains("timing_type : combinational;")));
        plain.extend_from_slice(&lines[last..]);
        let error = parse(&plain.join("\n"), path, "tt", "tt").unwrap_err().to_string();
        assert!(error.contains("related_pin CLK, timing_type combinational and when ENA + SE is held twice"), "{error}");
    }

    #[test]
    fn the_writer_refuses_a_cell_a_pin_or_a_timing_group_twice() {
        let mut library = flip_flop();
        library.cells.push(library.cells[0].clone());
        let error = write::text(&library).unwrap_err().to_string();
        assert!(error.contains("cell DFFLQNx3_ASAP7_75t_R twice"), "{error}");

        let mut library = flip_flop();
        let pin = library.cells[0].pins[1].clone();
        library.cells[0].pins.push(pin);
        assert!(write::text(&library).unwrap_err().to_string().contains("pin D of cell DFFLQNx3_ASAP7_75t_R twice"));

        let mut library = flip_flop();
        let timing = library.cells[0].pins[1].timings[0].clone();
        library.cells[0].pins[1].timings.push(timing.clone());
        let error = write::text(&library).unwrap_err().to_string();
        assert!(error.contains("timing group related_pin CLK, hold_falling of pin D"), "{error}");

        let mut library = flip_flop();
        let table = library.cells[0].pins[2].timings[0].tables[0].clone();
        library.cells[0].pins[2].timings[0].tables.push(table);
        assert!(write::text(&library).unwrap_err().to_string().contains("cell_rise of the timing group related_pin CLK, falling_edge of pin QN"));

        // the same timing group under another when, and a cell of another name, are written
        let mut library = flip_flop();
        let mut timing = library.cells[0].pins[1].timings[0].clone();
        timing.when = Some("CLK".into());
        library.cells[0].pins[1].timings.push(timing);
        let mut cell = library.cells[0].clone();
        cell.name = "DFFLQNx2_ASAP7_75t_R".into();
        library.cells.push(cell);
        assert!(write::text(&library).is_ok());
    }

    #[test]
    fn garbled_or_foreign_text_fails() {
        let text = write::text(&gate()).unwrap();
        let path = Path::new("gate.lib");
        assert!(parse(&text.replace("time_unit : \"1ps\";", "time_unit : \"1ns\";"), path, "tt", "tt").unwrap_err().to_string().contains("ps and fF"));
        assert!(parse(&text.replace("timing_type : setup_rising;", "timing_type : recovery_rising;"), path, "tt", "tt").is_err());
        assert!(parse(&text.replace("area : 0.277", "area : x0.277"), path, "tt", "tt").is_err());
        let cut = &text[..text.len() / 2];
        assert!(parse(cut, path, "tt", "tt").is_err());
        assert!(read(Path::new("no/such/file.lib"), "tt", "tt").is_err());
    }
}

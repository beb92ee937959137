// -----------------------------------------------------------------------------
// write.rs : Liberty text of one corner
// -----------------------------------------------------------------------------

use std::fmt::Write;

use crate::error::{Error, Result};
use crate::liberty::model::{Direction, Library, Pin, Table, Timing, TimingType};

/// Units of the written library, those of the kit's Liberty.
pub const TIME_UNIT: f64 = 1e-12;
pub const CAPACITANCE_UNIT: f64 = 1e-15;

pub const DELAY_TEMPLATE: &str = "delay_template";
pub const CONSTRAINT_TEMPLATE: &str = "constraint_template";
pub const PULSE_TEMPLATE: &str = "mpw_constraint_template";

/// A value in the library's unit, with four decimals and no trailing zeros.
pub fn value(si: f64, unit: f64) -> String {
    let text = format!("{:.4}", si / unit);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".into() } else { text.to_string() }
}

fn list(points: &[f64], unit: f64) -> String {
    points.iter().map(|point| value(*point, unit)).collect::<Vec<_>>().join(", ")
}

/// The operating conditions' name, such as tt_0p70V_25C.
pub fn conditions_name(library: &Library) -> String {
    let conditions = &library.conditions;
    let volts = format!("{:.2}", conditions.voltage).replace('.', "p");
    let degrees = format!("{}", conditions.temperature.round() as i64).replace('-', "m");
    format!("{}_{volts}V_{degrees}C", conditions.corner)
}

/// The family of a table's template.
fn family_of(timing_type: TimingType) -> &'static str {
    match timing_type {
        TimingType::MinPulseWidth => PULSE_TEMPLATE,
        TimingType::SetupRising | TimingType::HoldRising | TimingType::SetupFalling | TimingType::HoldFalling => CONSTRAINT_TEMPLATE,
        TimingType::Combinational | TimingType::RisingEdge | TimingType::FallingEdge => DELAY_TEMPLATE,
    }
}

/// A template a grid shape, such as delay_template_9x11, because ABC refuses a table whose
/// index has another length than its template's.
fn template_of(timing_type: TimingType, table: &Table) -> String {
    let family = family_of(timing_type);
    if family == PULSE_TEMPLATE {
        format!("{family}_{}", table.index_1.len())
    } else {
        format!("{family}_{}x{}", table.index_1.len(), table.index_2.len())
    }
}

/// The first table of the library written with each template, for the template's own index.
fn first_tables(library: &Library) -> Vec<(String, &'static str, &Table)> {
    let mut found: Vec<(String, &'static str, &Table)> = Vec::new();
    for cell in &library.cells {
        for pin in &cell.pins {
            for timing in &pin.timings {
                for (_, table) in &timing.tables {
                    let template = template_of(timing.timing_type, table);
                    if !found.iter().any(|(name, _, _)| *name == template) {
                        found.push((template, family_of(timing.timing_type), table));
                    }
                }
            }
        }
    }
    found
}

fn write_table(text: &mut String, kind: &str, timing_type: TimingType, table: &Table, indent: &str) {
    let template = template_of(timing_type, table);
    let family = family_of(timing_type);
    let _ = writeln!(text, "{indent}{kind} ({template}) {{");
    let _ = writeln!(text, "{indent}  index_1 (\"{}\");", list(&table.index_1, TIME_UNIT));
    if family == PULSE_TEMPLATE {
        let column: Vec<f64> = table.values.iter().map(|row| row[0]).collect();
        let _ = writeln!(text, "{indent}  values (\"{}\");", list(&column, TIME_UNIT));
    } else {
        let second_unit = if family == DELAY_TEMPLATE { CAPACITANCE_UNIT } else { TIME_UNIT };
        let _ = writeln!(text, "{indent}  index_2 (\"{}\");", list(&table.index_2, second_unit));
        let rows: Vec<String> = table.values.iter().map(|row| format!("{indent}    \"{}\"", list(row, TIME_UNIT))).collect();
        let _ = writeln!(text, "{indent}  values ( \\\n{} \\\n{indent}  );", rows.join(", \\\n"));
    }
    let _ = writeln!(text, "{indent}}}");
}

fn write_timing(text: &mut String, timing: &Timing) {
    let indent = "        ";
    let _ = writeln!(text, "      timing () {{");
    let _ = writeln!(text, "{indent}related_pin : \"{}\";", timing.related_pin);
    if let Some(sense) = timing.sense {
        let _ = writeln!(text, "{indent}timing_sense : {};", sense.word());
    }
    let _ = writeln!(text, "{indent}timing_type : {};", timing.timing_type.word());
    if let Some(when) = &timing.when {
        let _ = writeln!(text, "{indent}when : \"{when}\";");
    }
    for (kind, table) in &timing.tables {
        write_table(text, kind, timing.timing_type, table, indent);
    }
    let _ = writeln!(text, "      }}");
}

fn write_pin(text: &mut String, pin: &Pin, gating: bool) {
    let _ = writeln!(text, "    pin ({}) {{", pin.name);
    let _ = writeln!(text, "      direction : {};", pin.direction.word());
    if pin.direction == Direction::Internal {
        let _ = writeln!(text, "      internal_node : \"{}\";", pin.name);
        let _ = writeln!(text, "    }}");
        return;
    }
    let _ = writeln!(text, "      related_power_pin : VDD;");
    let _ = writeln!(text, "      related_ground_pin : VSS;");
    for (name, setting) in &pin.flags {
        let _ = writeln!(text, "      {name} : {setting};");
    }
    if let Some((rise, fall)) = pin.capacitance {
        let _ = writeln!(text, "      capacitance : {};", value(rise.max(fall), CAPACITANCE_UNIT));
        let _ = writeln!(text, "      rise_capacitance : {};", value(rise, CAPACITANCE_UNIT));
        let _ = writeln!(text, "      fall_capacitance : {};", value(fall, CAPACITANCE_UNIT));
    }
    if let Some(function) = &pin.function {
        let attribute = if gating { "state_function" } else { "function" };
        let _ = writeln!(text, "      {attribute} : \"{function}\";");
    }
    // the characterised range of the pin
    let delays = pin.timings.iter().filter(|timing| timing.timing_type.is_delay());
    if let Some(largest) = delays.flat_map(|timing| timing.tables.iter()).filter_map(|(_, table)| table.index_2.last()).copied().reduce(f64::max) {
        let _ = writeln!(text, "      max_capacitance : {};", value(largest, CAPACITANCE_UNIT));
    }
    for timing in &pin.timings {
        write_timing(text, timing);
    }
    let _ = writeln!(text, "    }}");
}

/// The library as Liberty text.
/// The library's text; a library that holds a cell, a pin or a timing group twice is refused,
/// because OpenSTA and Yosys read such a file without a word and keep one of the two.
pub fn text(library: &Library) -> Result<String> {
    if let Some(repeated) = library.repeated() {
        return Err(Error::Bench(format!("library {} holds the {repeated} twice, and is not written", library.name)));
    }
    let conditions = &library.conditions;
    let file = format!("{}.lib", library.name);
    let rule = "-".repeat(77);
    let mut text = String::new();
    let _ = writeln!(text, "/* {rule}");
    let _ = writeln!(text, " * {file} : Abric clock-cell Liberty, corner {}", conditions.corner);
    let _ = writeln!(text, " * {rule}");
    for line in &library.header {
        let _ = writeln!(text, " * {line}");
    }
    let _ = writeln!(text, " */\n");

    let _ = writeln!(text, "library ({}) {{", library.name);
    for line in [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,ff);",
        "current_unit : \"1mA\";",
        "leakage_power_unit : \"1pW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "time_unit : \"1ps\";",
        "voltage_unit : \"1V\";",
    ] {
        let _ = writeln!(text, "  {line}");
    }
    let volts = value(conditions.voltage, 1.0);
    let degrees = value(conditions.temperature, 1.0);
    let _ = writeln!(text, "  voltage_map (VDD, {volts});");
    let _ = writeln!(text, "  voltage_map (VSS, 0);");
    let _ = writeln!(text, "  nom_process : 1;");
    let _ = writeln!(text, "  nom_temperature : {degrees};");
    let _ = writeln!(text, "  nom_voltage : {volts};");
    for edge in ["rise", "fall"] {
        let _ = writeln!(text, "  input_threshold_pct_{edge} : 50;");
        let _ = writeln!(text, "  output_threshold_pct_{edge} : 50;");
        let _ = writeln!(text, "  slew_lower_threshold_pct_{edge} : 10;");
        let _ = writeln!(text, "  slew_upper_threshold_pct_{edge} : 90;");
    }
    let _ = writeln!(text, "  slew_derate_from_library : 1;");
    let name = conditions_name(library);
    let _ = writeln!(text, "  operating_conditions ({name}) {{");
    let _ = writeln!(text, "    process : 1;");
    let _ = writeln!(text, "    temperature : {degrees};");
    let _ = writeln!(text, "    voltage : {volts};");
    let _ = writeln!(text, "  }}");
    let _ = writeln!(text, "  default_operating_conditions : {name};");

    // templates
    for (template, family, table) in first_tables(library) {
        let _ = writeln!(text, "  lu_table_template ({template}) {{");
        match family {
            DELAY_TEMPLATE => {
                let _ = writeln!(text, "    variable_1 : input_net_transition;");
                let _ = writeln!(text, "    variable_2 : total_output_net_capacitance;");
                let _ = writeln!(text, "    index_1 (\"{}\");", list(&table.index_1, TIME_UNIT));
                let _ = writeln!(text, "    index_2 (\"{}\");", list(&table.index_2, CAPACITANCE_UNIT));
            }
            CONSTRAINT_TEMPLATE => {
                let _ = writeln!(text, "    variable_1 : constrained_pin_transition;");
                let _ = writeln!(text, "    variable_2 : related_pin_transition;");
                let _ = writeln!(text, "    index_1 (\"{}\");", list(&table.index_1, TIME_UNIT));
                let _ = writeln!(text, "    index_2 (\"{}\");", list(&table.index_2, TIME_UNIT));
            }
            _ => {
                let _ = writeln!(text, "    variable_1 : constrained_pin_transition;");
                let _ = writeln!(text, "    index_1 (\"{}\");", list(&table.index_1, TIME_UNIT));
            }
        }
        let _ = writeln!(text, "  }}");
    }

    for cell in &library.cells {
        let _ = writeln!(text, "\n  cell ({}) {{", cell.name);
        let _ = writeln!(text, "    area : {};", value(cell.area, 1.0));
        if let Some(gating) = &cell.gating {
            let _ = writeln!(text, "    clock_gating_integrated_cell : {gating};");
        }
        let _ = writeln!(text, "    pg_pin (VDD) {{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }}");
        let _ = writeln!(text, "    pg_pin (VSS) {{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }}");
        if let Some((inputs, internal, rows)) = &cell.statetable {
            let _ = writeln!(text, "    statetable (\"{inputs}\", \"{internal}\") {{\n      table : \"{rows}\";\n    }}");
        }
        if let Some(ff) = &cell.ff {
            let (group, clock, data) = ff.storage.words();
            let _ = writeln!(text, "    {group} ({},{}) {{", ff.state, ff.inverse);
            let _ = writeln!(text, "      {clock} : \"{}\";", ff.clocked_on);
            let _ = writeln!(text, "      {data} : \"{}\";", ff.next_state);
            let _ = writeln!(text, "    }}");
        }
        for pin in &cell.pins {
            write_pin(&mut text, pin, cell.gating.is_some());
        }
        let _ = writeln!(text, "  }}");
    }
    let _ = writeln!(text, "}}");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use crate::liberty::write::*;

    #[test]
    fn values_in_the_librarys_units() {
        assert_eq!(value(12.34567e-12, TIME_UNIT), "12.3457");
        assert_eq!(value(20e-12, TIME_UNIT), "20");
        assert_eq!(value(0.61992e-15, CAPACITANCE_UNIT), "0.6199");
        assert_eq!(value(-0.00001e-12, TIME_UNIT), "0");
        assert_eq!(value(-3.5e-12, TIME_UNIT), "-3.5");
    }
}

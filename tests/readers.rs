// -----------------------------------------------------------------------------
// readers.rs : Liberty files mapped by Yosys and timed by OpenSTA
// -----------------------------------------------------------------------------

use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::Command;

use abric::sta::readers::{self, DESIGN, TOP};
use abric::tech::liberty;

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-readers-{}-{label}", std::process::id()));
    if path.exists() {
        std::fs::remove_dir_all(&path).unwrap();
    }
    std::fs::create_dir_all(&path).unwrap();
    path
}

/// The group that starts at line `head`, braces matched.
fn group(text: &str, head: &str) -> String {
    let start = text.find(head).unwrap_or_else(|| panic!("no \"{head}\" in the kit Liberty"));
    let mut depth = 0;
    for (offset, c) in text[start..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' if depth == 1 => return text[start..=start + offset].to_string(),
            '}' => depth -= 1,
            _ => {}
        }
    }
    panic!("\"{head}\" does not close");
}

fn kit_text(family: &str) -> String {
    let path = liberty::kit_file(&liberty::nldm_folder("asap7").unwrap(), family, "RVT", "TT").unwrap();
    let bytes = std::fs::read(&path).unwrap();
    let mut text = String::new();
    if path.extension().is_some_and(|extension| extension == "gz") {
        flate2::read::MultiGzDecoder::new(&bytes[..]).read_to_string(&mut text).unwrap();
    } else {
        text = String::from_utf8(bytes).unwrap();
    }
    text
}

/// A Liberty of the kit's own TT cells, the four that Abric writes and ICGx2_ASAP7_75t_R with its statetable.
fn kit_liberty(path: &Path) {
    let buffers = kit_text("INVBUF");
    let simple = kit_text("SIMPLE");
    let sequential = kit_text("SEQ");
    let mut text = buffers[..buffers.find("  cell (").unwrap()].to_string();

    // templates of the clock-gating cell that the buffer file lacks
    let header = &sequential[..sequential.find("  cell (").unwrap()];
    for line in header.lines().filter(|line| line.starts_with("  lu_table_template (") || line.starts_with("  power_lut_template (")) {
        if !text.contains(&format!("{line}\n")) {
            text.push_str(&group(header, line));
            text.push('\n');
        }
    }

    for (source, cell) in [
        (&buffers, "BUFx24_ASAP7_75t_R"),
        (&buffers, "BUFx4_ASAP7_75t_R"),
        (&buffers, "INVx1_ASAP7_75t_R"),
        (&simple, "NAND2xp5_ASAP7_75t_R"),
        (&sequential, "ICGx2_ASAP7_75t_R"),
    ] {
        text.push_str(&group(source, &format!("  cell ({cell}) {{")));
        text.push('\n');
    }
    text.push_str("}\n");
    std::fs::write(path, text).unwrap();
}

fn names(reading: &readers::Reading) -> Vec<&str> {
    reading.cells.iter().map(|(cell, _)| cell.as_str()).collect()
}

#[test]
fn comparator4_maps_onto_inverters_and_nands_of_the_written_liberty_and_times() {
    let place = folder("written");
    let reading = readers::check(Path::new("lib/abric_asap7_tt.lib"), Path::new(DESIGN), TOP, &place).unwrap();
    assert_eq!(names(&reading), ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]);
    assert!(reading.cells.iter().all(|(_, count)| *count > 0));
    assert!(["a[", "b["].iter().any(|port| reading.startpoint.starts_with(port)), "{}", reading.startpoint);
    assert!(["greater", "equal"].contains(&reading.endpoint.as_str()), "{}", reading.endpoint);
    assert!(reading.delay > 1e-12 && reading.delay < 1e-9, "{:e}", reading.delay);
    std::fs::remove_dir_all(&place).unwrap();
}

#[test]
fn a_statetable_clock_gating_cell_does_not_trip_the_check() {
    let place = folder("statetable");
    let library = place.join("kit_asap7_tt.lib");
    kit_liberty(&library);
    let reading = readers::check(&library, Path::new(DESIGN), TOP, &place.join("run")).unwrap();
    assert!(!names(&reading).contains(&"ICGx2_ASAP7_75t_R"));
    assert!(names(&reading).iter().all(|cell| ["BUFx24_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"].contains(cell)));
    assert!(reading.delay > 1e-12 && reading.delay < 1e-9, "{:e}", reading.delay);
    std::fs::remove_dir_all(&place).unwrap();
}

#[test]
fn the_command_prints_a_line_a_file_and_fails_on_any() {
    // the command reads the design and writes build/runs/readers from where it runs
    let place = folder("command");
    std::fs::create_dir_all(place.join("tests/cases")).unwrap();
    std::fs::copy(DESIGN, place.join(DESIGN)).unwrap();
    kit_liberty(&place.join("kit_asap7_tt.lib"));
    std::fs::write(place.join("garbled.lib"), "library (garbled) {\n  cell (INVx1_ASAP7_75t_R) {\n").unwrap();
    let abric = |libraries: &[&str]| Command::new(env!("CARGO_BIN_EXE_abric")).arg("readers").args(libraries).current_dir(&place).output().unwrap();

    let good = abric(&["kit_asap7_tt.lib"]);
    let stdout = String::from_utf8_lossy(&good.stdout);
    assert!(good.status.success(), "{}", String::from_utf8_lossy(&good.stderr));
    assert_eq!(stdout.lines().count(), 1, "{stdout}");
    assert!(stdout.starts_with("kit_asap7_tt.lib: ") && stdout.contains("INVx1_ASAP7_75t_R") && stdout.contains(" ps\n"), "{stdout}");
    assert!(place.join("build/runs/readers/kit_asap7_tt/mapped.v").exists());

    let mixed = abric(&["kit_asap7_tt.lib", "garbled.lib", "nokit.lib"]);
    let stdout = String::from_utf8_lossy(&mixed.stdout);
    let stderr = String::from_utf8_lossy(&mixed.stderr);
    assert_eq!(mixed.status.code(), Some(1), "{stderr}");
    assert_eq!(stdout.lines().count(), 1, "{stdout}");
    assert!(stderr.contains("readers: garbled.lib fails, yosys: garbled.lib does not map") && stderr.contains("ERROR:"), "{stderr}");
    assert!(stderr.contains("readers: nokit.lib fails, nokit.lib: "), "{stderr}");
    assert!(stderr.contains("2 of 3 Liberty files fail the reader check"), "{stderr}");
    std::fs::remove_dir_all(&place).unwrap();
}

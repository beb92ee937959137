// -----------------------------------------------------------------------------
// readers.rs : Liberty files mapped by Yosys and timed by OpenSTA
// -----------------------------------------------------------------------------

use std::io::Read;
use std::path::{Path, PathBuf};
use std::process::Command;

use abric::sta::readers::{self, COMPARATOR, COUNTER, Design};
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

/// The written TT Liberty without its flip-flops, read and written again by the product.
fn without_flip_flops(path: &Path) {
    let mut library = abric::liberty::read::read(Path::new("lib/abric_asap7_tt.lib"), "tt", "tt").unwrap();
    library.cells.retain(|cell| cell.ff.is_none());
    assert!(library.cells.iter().any(|cell| cell.name == "INVx1_ASAP7_75t_R"));
    std::fs::write(path, abric::liberty::write::text(&library).unwrap()).unwrap();
}

fn names(reading: &readers::Reading) -> Vec<&str> {
    reading.cells.iter().map(|(cell, _)| cell.as_str()).collect()
}

#[test]
fn comparator4_maps_onto_inverters_and_nands_of_the_written_liberty_and_times() {
    let place = folder("written");
    let reading = readers::check(Path::new("lib/abric_asap7_tt.lib"), &COMPARATOR, &place).unwrap();
    assert_eq!(names(&reading), ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]);
    assert!(reading.cells.iter().all(|(_, count)| *count > 0));
    assert!(["a[", "b["].iter().any(|port| reading.startpoint.starts_with(port)), "{}", reading.startpoint);
    assert!(["greater", "equal"].contains(&reading.endpoint.as_str()), "{}", reading.endpoint);
    assert!(reading.delay > 1e-12 && reading.delay < 1e-9, "{:e}", reading.delay);
    assert_eq!(reading.slack, None);
    std::fs::remove_dir_all(&place).unwrap();
}

#[test]
fn counter4_maps_onto_the_flip_flops_and_times_its_register_paths() {
    let place = folder("counter");
    let reading = readers::check(Path::new("lib/abric_asap7_tt.lib"), &COUNTER, &place.join("run")).unwrap();
    assert_eq!(names(&reading), ["DFFHQNx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]);
    assert_eq!(reading.cells[0].1, 4);
    assert!(reading.startpoint.starts_with('_') && reading.endpoint.starts_with('_'), "{reading:?}");
    assert!(reading.delay > 40e-12 && reading.delay < 1e-9, "{:e}", reading.delay);
    let slack = reading.slack.unwrap();
    assert!(slack > 0.0 && slack + reading.delay < readers::PERIOD, "{slack:e}");
    std::fs::remove_dir_all(&place).unwrap();
}

#[test]
fn a_liberty_without_flip_flops_fails_the_counter() {
    let place = folder("no_flip_flop");
    let library = place.join("abric_asap7_tt.lib");
    without_flip_flops(&library);
    let error = readers::check(&library, &COUNTER, &place.join("run")).unwrap_err().to_string();
    assert_eq!(error, format!("yosys: {} cannot map counter4: it has no flip-flop cell, a cell with an ff group", library.display()));
    assert!(!place.join("run/map.log").exists());
    std::fs::remove_dir_all(&place).unwrap();
}

#[test]
fn a_flip_flop_with_an_asynchronous_clear_fails_naming_the_yosys_cell() {
    let place = folder("reset");
    let design = Design { verilog: "tests/cases/counter4_reset.v", top: "counter4_reset", clock: Some("clock") };
    let error = readers::check(Path::new("lib/abric_asap7_tt.lib"), &design, &place.join("run")).unwrap_err().to_string();
    assert!(error.contains("lib/abric_asap7_tt.lib does not map counter4_reset, it has no cell for Yosys cell $_DFF"), "{error}");
    assert!(error.contains("async set or reset"), "{error}");
    std::fs::remove_dir_all(&place).unwrap();
}

#[test]
fn a_statetable_clock_gating_cell_does_not_trip_the_check() {
    let place = folder("statetable");
    let library = place.join("kit_asap7_tt.lib");
    kit_liberty(&library);
    let reading = readers::check(&library, &COMPARATOR, &place.join("run")).unwrap();
    assert!(!names(&reading).contains(&"ICGx2_ASAP7_75t_R"));
    assert!(names(&reading).iter().all(|cell| ["BUFx24_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"].contains(cell)));
    assert!(reading.delay > 1e-12 && reading.delay < 1e-9, "{:e}", reading.delay);
    std::fs::remove_dir_all(&place).unwrap();
}

#[test]
fn the_command_prints_a_line_a_file_and_design_and_fails_on_any() {
    // the command reads the designs and writes build/runs/readers from where it runs
    let place = folder("command");
    std::fs::create_dir_all(place.join("tests/cases")).unwrap();
    for design in readers::DESIGNS {
        std::fs::copy(design.verilog, place.join(design.verilog)).unwrap();
    }
    std::fs::copy("lib/abric_asap7_tt.lib", place.join("written_asap7_tt.lib")).unwrap();
    without_flip_flops(&place.join("abric_asap7_tt.lib"));
    std::fs::write(place.join("garbled.lib"), "library (garbled) {\n  cell (INVx1_ASAP7_75t_R) {\n").unwrap();
    let abric = |libraries: &[&str]| Command::new(env!("CARGO_BIN_EXE_abric")).arg("readers").args(libraries).current_dir(&place).output().unwrap();

    let good = abric(&["written_asap7_tt.lib"]);
    let stdout = String::from_utf8_lossy(&good.stdout);
    assert!(good.status.success(), "{}", String::from_utf8_lossy(&good.stderr));
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 2, "{stdout}");
    assert!(lines[0].starts_with("written_asap7_tt.lib comparator4: ") && lines[0].contains("INVx1_ASAP7_75t_R, ") && lines[0].ends_with(" ps"), "{stdout}");
    assert!(lines[1].starts_with("written_asap7_tt.lib counter4: 4 DFFHQNx2_ASAP7_75t_R, ") && lines[1].contains(", worst register path _"), "{stdout}");
    assert!(lines[1].contains(" ps, slack ") && lines[1].ends_with(" ps"), "{stdout}");
    for design in ["comparator4", "counter4"] {
        assert!(place.join("build/runs/readers/written_asap7_tt").join(design).join("mapped.v").exists());
    }

    let mixed = abric(&["written_asap7_tt.lib", "abric_asap7_tt.lib", "garbled.lib", "nokit.lib"]);
    let stdout = String::from_utf8_lossy(&mixed.stdout);
    let stderr = String::from_utf8_lossy(&mixed.stderr);
    assert_eq!(mixed.status.code(), Some(1), "{stderr}");
    assert_eq!(stdout.lines().count(), 3, "{stdout}");
    assert!(stdout.contains("\nabric_asap7_tt.lib comparator4: "), "{stdout}");
    assert!(stderr.contains("readers: abric_asap7_tt.lib fails counter4, yosys: abric_asap7_tt.lib cannot map counter4: it has no flip-flop cell"), "{stderr}");
    for design in ["comparator4", "counter4"] {
        assert!(stderr.contains(&format!("readers: garbled.lib fails {design}, yosys: garbled.lib does not map {design}: ")), "{stderr}");
        assert!(stderr.contains(&format!("readers: nokit.lib fails {design}, nokit.lib: ")), "{stderr}");
    }
    assert!(stderr.contains("ERROR:"), "{stderr}");
    assert!(stderr.contains("3 of 4 Liberty files fail the reader check"), "{stderr}");
    std::fs::remove_dir_all(&place).unwrap();
}

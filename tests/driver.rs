// -----------------------------------------------------------------------------
// driver.rs : clock drivers of the cases against the kit load index
// -----------------------------------------------------------------------------

use std::io::Read;
use std::path::{Path, PathBuf};

use abric::paths::driver::{self, CORNER, DRIVER_PIN, LoadIndex, ladder_in_load_index, ladder_in_load_index_from, largest};
use abric::section::{Section, case};
use abric::tech::liberty;

const M7: &str = "tests/cases/m7_minimum.toml";

fn nldm() -> PathBuf {
    liberty::nldm_folder("asap7").unwrap()
}

fn m7_with(driver: &str) -> Section {
    let text = std::fs::read_to_string(M7).unwrap().replace("driver = \"BUFx4_ASAP7_75t_R\"", &format!("driver = \"{driver}\""));
    case::parse(&text, Path::new(M7)).unwrap()
}

/// The M7 case at one length.
fn m7_at(length: f64) -> Section {
    let mut section = case::read(Path::new(M7)).unwrap();
    section.technology.as_mut().unwrap().lengths = vec![length];
    section
}

fn check_fails(section: &Section, words: &[&str]) {
    let error = ladder_in_load_index(section).expect_err("the check must fail").to_string();
    for word in words {
        assert!(error.contains(word), "expected \"{word}\" in: {error}");
    }
}

#[test]
fn every_case_with_a_driver_lies_in_its_load_index() {
    let mut checked = Vec::new();
    let mut entries: Vec<PathBuf> = std::fs::read_dir("tests/cases")
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    entries.sort();
    for path in entries {
        let section = case::read(&path).unwrap();
        let Some(driver) = section.driver.clone() else {
            assert!(section.technology.is_none(), "{} is on a kit but names no driver", path.display());
            continue;
        };
        let found: LoadIndex = ladder_in_load_index(&section).unwrap();
        let technology = section.technology.as_ref().unwrap();
        assert_eq!((found.driver.as_str(), found.loads.len()), (driver.as_str(), technology.lengths.len()));
        for ((length, load), expected) in found.loads.iter().zip(&technology.lengths) {
            assert_eq!(length, expected);
            assert!(found.least <= *load && *load <= found.greatest, "{}: {found:?}", section.name);
        }
        checked.push((section.name.clone(), driver));
    }
    let expected = [
        ("m7_minimum", "BUFx4_ASAP7_75t_R"),
        ("m8_shielded", "BUFx24_ASAP7_75t_R"),
        ("shielded", "BUFx24_ASAP7_75t_R"),
        ("shielded_playback", "BUFx24_ASAP7_75t_R"),
    ];
    let expected: Vec<(String, String)> = expected.iter().map(|(name, driver)| (name.to_string(), driver.to_string())).collect();
    assert_eq!(checked, expected);
}

#[test]
fn the_largest_sink_pin_is_taken() {
    let pins = driver::sink_pins(&nldm(), CORNER).unwrap();
    let names: Vec<&str> = pins.iter().map(|(cell, _)| *cell).collect();
    assert_eq!(names, abric::paths::arcs::SINKS.map(|sink| sink.cell));
    assert!(pins.iter().all(|(_, capacitance)| *capacitance > 0.0 && *capacitance < 1.0e-14), "{pins:?}");
    let found = ladder_in_load_index(&m7_at(50.0e-6)).unwrap();
    assert_eq!(Some((found.sink, found.pin)), largest(&pins));
    assert!(pins.iter().all(|(_, capacitance)| *capacitance <= found.pin), "{pins:?}");
}

#[test]
fn largest_of_unequal_values_in_both_orders() {
    assert_eq!(largest(&[("a", 1.0e-15), ("b", 2.0e-15)]), Some(("b", 2.0e-15)));
    assert_eq!(largest(&[("b", 2.0e-15), ("a", 1.0e-15)]), Some(("b", 2.0e-15)));
    assert_eq!(largest(&[("a", 1.0e-15), ("c", 3.0e-15), ("b", 2.0e-15)]), Some(("c", 3.0e-15)));
    assert_eq!(largest(&[("a", 2.0e-15), ("b", 2.0e-15)]), Some(("a", 2.0e-15)));
    assert_eq!(largest(&[("a", 0.0)]), Some(("a", 0.0)));
    assert_eq!(largest(&[]), None);
}

#[test]
fn a_length_just_past_the_greatest_load_fails() {
    let found = ladder_in_load_index(&m7_at(50.0e-6)).unwrap();
    let capacitance = case::read(Path::new(M7)).unwrap().technology.unwrap().capacitance;
    let edge = (found.greatest - found.pin) / capacitance;
    assert!(edge > 100.0e-6, "{edge}");

    let inside = ladder_in_load_index(&m7_at(edge * (1.0 - 1.0e-6))).unwrap();
    assert!(inside.loads[0].1 < found.greatest, "{inside:?}");
    let past = edge * (1.0 + 1.0e-6);
    check_fails(
        &m7_at(past),
        &["m7_minimum at", &format!("{:.3} um", past * 1e6), "loads BUFx4_ASAP7_75t_R with", "outside its load index of"],
    );
}

#[test]
fn a_length_just_below_the_least_load_fails() {
    let found = ladder_in_load_index(&m7_at(50.0e-6)).unwrap();
    let capacitance = case::read(Path::new(M7)).unwrap().technology.unwrap().capacitance;
    let edge = (found.least - found.pin) / capacitance;
    assert!(edge > 0.0 && edge < 25.0e-6, "{edge}");

    assert!(ladder_in_load_index(&m7_at(edge * (1.0 + 1.0e-6))).is_ok());
    let below = edge * (1.0 - 1.0e-6);
    check_fails(&m7_at(below), &["m7_minimum at", &format!("{:.3} um", below * 1e6), "outside its load index"]);
}

#[test]
fn the_m7_case_under_bufx24_fails_below_its_least_load() {
    let section = m7_with("BUFx24_ASAP7_75t_R");
    let buffer = liberty::read(&liberty::kit_file(&nldm(), "INVBUF", "RVT", CORNER).unwrap()).unwrap();
    let (least, greatest) = buffer.load_index("BUFx24_ASAP7_75t_R", DRIVER_PIN).unwrap();
    let words = format!("outside its load index of {:.4} to {:.4} fF at TT", least * 1e15, greatest * 1e15);
    check_fails(&section, &["case tests/cases/m7_minimum.toml", "m7_minimum at 25.000 um loads BUFx24_ASAP7_75t_R", &words]);
}

#[test]
fn a_driver_missing_from_the_kit_fails() {
    check_fails(&m7_with("BUFx99_ASAP7_75t_R"), &["cell BUFx99_ASAP7_75t_R is not in", "asap7sc7p5t_INVBUF_RVT_TT_nldm_"]);
    check_fails(&m7_with("FOOx4_ASAP7_75t_R"), &["cell FOOx4_ASAP7_75t_R has a name prefix that is in no ASAP7 family file"]);
}

#[test]
fn a_case_without_a_driver_fails_when_asked() {
    let whole = std::fs::read_to_string(M7).unwrap();
    let text = &whole[..whole.find("[paths]").unwrap()];
    let section = case::parse(text, Path::new(M7)).unwrap();
    assert_eq!(section.driver, None);
    check_fails(&section, &["case tests/cases/m7_minimum.toml: the case names no clock driver in [paths]"]);

    let typed = case::read(Path::new("tests/cases/two_strips.toml")).unwrap();
    check_fails(&typed, &["two_strips.toml: the case has no [section] on a kit"]);
}

#[test]
fn a_kit_that_is_not_there_fails() {
    let mut section = m7_at(50.0e-6);
    section.technology.as_mut().unwrap().kit = "nokit".into();
    check_fails(&section, &["platforms/nokit/lib/NLDM"]);
}

fn scratch(label: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("abric-driver-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A folder holding the kit's SEQ files at TT and `buffers` as its INVBUF RVT file.
fn kit_with(label: &str, buffers: &str) -> PathBuf {
    let folder = scratch(label);
    for flavour in ["RVT", "LVT", "SLVT"] {
        let seq = liberty::kit_file(&nldm(), "SEQ", flavour, CORNER).unwrap();
        std::os::unix::fs::symlink(&seq, folder.join(seq.file_name().unwrap())).unwrap();
    }
    std::fs::write(folder.join("asap7sc7p5t_INVBUF_RVT_TT_nldm_0.lib"), buffers).unwrap();
    folder
}

fn kit_buffers() -> String {
    let path = liberty::kit_file(&nldm(), "INVBUF", "RVT", CORNER).unwrap();
    let mut text = String::new();
    flate2::read::MultiGzDecoder::new(std::fs::File::open(path).unwrap()).read_to_string(&mut text).unwrap();
    text
}

#[test]
fn garbled_driver_liberty_fails() {
    let section = m7_at(50.0e-6);
    let text = kit_buffers();

    // whole, then cut short
    let folder = kit_with("whole", &text);
    assert_eq!(ladder_in_load_index_from(&section, &folder).unwrap(), ladder_in_load_index(&section).unwrap());
    std::fs::remove_dir_all(&folder).unwrap();
    let folder = kit_with("cut", &text[..text.len() / 2]);
    let error = ladder_in_load_index_from(&section, &folder).unwrap_err().to_string();
    assert!(error.contains("asap7sc7p5t_INVBUF_RVT_TT_nldm_0.lib:") && error.contains("is not closed"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();

    // the first number of BUFx4's first table dropped
    let cell = text.find("cell (BUFx4_ASAP7_75t_R)").unwrap();
    let row = cell + text[cell..].find("values (").unwrap();
    let first = row + text[row..].find('"').unwrap() + 1;
    let comma = first + text[first..].find(',').unwrap() + 1;
    let garbled = format!("{}{}", &text[..first], &text[comma..]);
    let folder = kit_with("row", &garbled);
    let error = ladder_in_load_index_from(&section, &folder).unwrap_err().to_string();
    assert!(error.contains("of pin Y of cell BUFx4_ASAP7_75t_R: row 1 of values holds"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}

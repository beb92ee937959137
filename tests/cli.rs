// -----------------------------------------------------------------------------
// cli.rs : bad input through the abric binary
// -----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::{Command, Output};

const GOOD: &str = r#"
name = "bad_input"
[[conductor]]
name = "spine"
role = "signal"
x_um = -0.98
y_um = 0.0
width_um = 1.96
thickness_um = 0.08
conductivity_s_per_m = 3.5e7
cells = [12, 1]
source = { thickness_um = "assumed, 2 x minimum width" }
[[conductor]]
name = "vss"
role = "return"
x_um = -2.90
y_um = 0.0
width_um = 0.92
thickness_um = 0.08
conductivity_s_per_m = 3.5e7
cells = [8, 1]
"#;

fn folder() -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-cli-{}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn solve_text(label: &str, text: &str) -> Output {
    let case = folder().join(format!("{label}.toml"));
    std::fs::write(&case, text).unwrap();
    Command::new(env!("CARGO_BIN_EXE_abric"))
        .args(["solve", "--quiet", "--out"])
        .arg(folder().join(label))
        .arg(&case)
        .output()
        .unwrap()
}

fn fails_with(output: &Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains(words), "expected \"{words}\" in: {stderr}");
    assert!(output.stdout.is_empty());
}

#[test]
fn good_case_solves() {
    let output = solve_text("good", GOOD);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(folder().join("good/zloop.csv").exists());
    let report = std::fs::read_to_string(folder().join("good/report.md")).unwrap();
    assert!(report.contains("| spine | thickness_um = 0.0800 (assumed) | assumed, 2 x minimum width |"));
    assert!(report.contains("| vss | thickness_um = 0.0800 | case file |"));
}

#[test]
fn run_without_argument_solves_the_built_in_default() {
    let place = folder().join("default_run");
    std::fs::create_dir_all(&place).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_abric")).arg("run").current_dir(&place).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    assert!(stderr.contains("solve shielded: 86/86 frequencies"), "{stderr}");
    let report = std::fs::read_to_string(place.join("build/shielded/report.md")).unwrap();
    assert!(report.contains("| wL/R at 2.0000e11 Hz |"));
}

#[test]
fn missing_case_file() {
    let output = Command::new(env!("CARGO_BIN_EXE_abric")).args(["solve", "no/such/case.toml"]).output().unwrap();
    fails_with(&output, "no/such/case.toml");
}

#[test]
fn garbled_toml() {
    fails_with(&solve_text("garbled", "name = \"x\n[[conductor]\n"), "case ");
}

#[test]
fn zero_width() {
    let text = GOOD.replacen("width_um = 1.96", "width_um = 0.0", 1);
    fails_with(&solve_text("zero_width", &text), "width_um must be positive");
}

#[test]
fn overlapping_conductors() {
    let text = GOOD.replacen("x_um = -2.90", "x_um = -1.50", 1);
    fails_with(&solve_text("overlap", &text), "conductors spine and vss overlap");
}

#[test]
fn no_return_conductor() {
    let text = GOOD.replacen("role = \"return\"", "role = \"signal\"", 1);
    fails_with(&solve_text("no_return", &text), "no return conductor");
}

#[test]
fn two_signal_conductors() {
    let text = GOOD.replacen("role = \"return\"", "role = \"signal\"", 1)
        + "[[conductor]]\nname = \"vdd\"\nrole = \"return\"\nx_um = 1.98\ny_um = 0.0\nwidth_um = 0.92\n\
           thickness_um = 0.08\nconductivity_s_per_m = 3.5e7\ncells = [8, 1]\n";
    fails_with(&solve_text("two_signals", &text), "coupled lines are not built yet");
}

#[test]
fn filament_limit_exceeded() {
    // 12 + 8 filaments against a limit of 19
    let text = GOOD.replacen("name = \"bad_input\"", "name = \"bad_input\"\n[mesh]\nmax_filaments = 19", 1);
    fails_with(&solve_text("limit", &text), "over the limit of 19");
    let text = GOOD.replacen("name = \"bad_input\"", "name = \"bad_input\"\n[mesh]\nmax_filaments = 20", 1);
    assert!(solve_text("limit_met", &text).status.success());
}

#[test]
fn explicit_mesh_coarser_than_the_skin_rule() {
    let text = GOOD.replacen("cells = [12, 1]", "cells = [2, 1]", 1);
    fails_with(&solve_text("coarse", &text), "edge filament");
}

#[test]
fn unknown_key() {
    let text = GOOD.replacen("role = \"signal\"", "role = \"signal\"\nwidht_um = 2.0", 1);
    fails_with(&solve_text("unknown_key", &text), "widht_um");
}

#[test]
fn bench_prints_name_equals_value() {
    let output = Command::new(env!("CARGO_BIN_EXE_abric"))
        .args(["bench", "two-wire", "tests/cases/two_wire_d10.toml"])
        .output()
        .unwrap();
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    let line = stdout.lines().find(|l| l.starts_with("l_error_pct = ")).expect("l_error_pct line");
    let value: f64 = line["l_error_pct = ".len()..].parse().unwrap();
    assert!(value > 0.0 && value < 1.0);
}

#[test]
fn bench_on_a_missing_case_fails() {
    let output = Command::new(env!("CARGO_BIN_EXE_abric")).args(["bench", "dc-limit", "no/such/case.toml"]).output().unwrap();
    fails_with(&output, "no/such/case.toml");
}

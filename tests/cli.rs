// -----------------------------------------------------------------------------
// cli.rs : bad input through the abric binary
// -----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::{Command, Output};

const GOOD: &str = include_str!("cases/two_strips.toml");

const SECTION: &str = r#"
name = "built"
[section]
kit = "asap7"
layer = "M9"
lengths_um = [1000.0]
transition_ps = 10.0
[section.signal]
tracks = 25
[[section.shield]]
name = "vss"
side = "left"
tracks = 12
[[section.shield]]
name = "vdd"
side = "right"
tracks = 12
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

fn section_text(label: &str, text: &str, flow_home: Option<&std::path::Path>) -> Output {
    let case = folder().join(format!("{label}.toml"));
    std::fs::write(&case, text).unwrap();
    let mut command = Command::new(env!("CARGO_BIN_EXE_abric"));
    command.arg("section").arg(&case);
    match flow_home {
        Some(home) => command.env("FLOW_HOME", home),
        None => command.env_remove("FLOW_HOME"),
    };
    command.output().unwrap()
}

/// A copy of the asap7 technology files in a folder of its own, with `edit` applied to the LEF.
fn platform_copy(label: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let source = flow_home().join("platforms/asap7");
    let copy = folder().join(label);
    let target = copy.join("platforms/asap7");
    std::fs::create_dir_all(target.join("lef")).unwrap();
    for file in ["setRC.tcl", "rcx_patterns.rules"] {
        std::fs::copy(source.join(file), target.join(file)).unwrap();
    }
    let lef = std::fs::read_to_string(source.join("lef/asap7_tech_1x_201209.lef")).unwrap();
    std::fs::write(target.join("lef/asap7_tech_1x_201209.lef"), edit(&lef)).unwrap();
    copy
}

fn flow_home() -> PathBuf {
    PathBuf::from(std::env::var_os("FLOW_HOME").expect("FLOW_HOME names the OpenROAD flow"))
}

#[test]
fn section_prints_the_resolved_cross_section() {
    let output = section_text("section", SECTION, Some(&flow_home()));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("| spine | signal | -0.9800 | 0.0000 | 1.9600 | 0.0800 |"), "{stdout}");
    assert!(stdout.contains("| vdd | return | 1.9800 |"), "{stdout}");
    assert!(stdout.contains("| spacing, spine to vss | 1 um (rule 1 um) |"), "{stdout}");
    assert!(stdout.contains("| thickness | 0.08 um (assumed) |"), "{stdout}");
}

#[test]
fn flow_home_unset() {
    fails_with(&section_text("no_flow_home", SECTION, None), "FLOW_HOME is not set");
}

#[test]
fn garbled_lef_line() {
    let home = platform_copy("garbled_lef", |lef| {
        let mut lines: Vec<&str> = lef.lines().collect();
        assert_eq!(lines[604].trim(), "WIDTH 0.04 ;", "line 605 of the LEF is M9's WIDTH");
        lines[604] = " WIDTH 0.0x4 ;";
        lines.join("\n")
    });
    fails_with(
        &section_text("garbled_lef", SECTION, Some(&home)),
        "asap7_tech_1x_201209.lef:605: LAYER M9: WIDTH needs one length",
    );
}

#[test]
fn lef_copy_that_is_unchanged_reads() {
    let home = platform_copy("same_lef", |lef| lef.to_string());
    assert!(section_text("same_lef", SECTION, Some(&home)).status.success());
}

#[test]
fn layer_that_does_not_exist() {
    let text = SECTION.replacen("layer = \"M9\"", "layer = \"M42\"", 1);
    fails_with(&section_text("no_layer", &text, Some(&flow_home())), "layer M42 is not in");
}

#[test]
fn zero_tracks() {
    let text = SECTION.replacen("tracks = 25", "tracks = 0", 1);
    fails_with(&section_text("zero_tracks", &text, Some(&flow_home())), "spine: tracks is 0");
}

#[test]
fn kit_that_is_not_on_this_machine() {
    let text = SECTION.replacen("kit = \"asap7\"", "kit = \"nokit\"", 1);
    fails_with(&section_text("nokit", &text, Some(&flow_home())), "kit nokit is not on this machine");
}

#[test]
fn shield_closer_than_the_rule() {
    let text = SECTION.replacen("side = \"right\"", "side = \"right\"\nspacing_um = 0.04", 1);
    fails_with(
        &section_text("close_shield", &text, Some(&flow_home())),
        "shield vdd is 0.04 um from spine, closer than the 1 um",
    );
}

#[test]
fn good_case_solves() {
    let output = solve_text("good", GOOD);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(folder().join("good/zloop.csv").exists());
    let report = std::fs::read_to_string(folder().join("good/report.md")).unwrap();
    assert!(report.contains("| spine | thickness_um = 0.0800 (assumed) | assumed, 2 x minimum width |"));
    assert!(report.contains("| vss | thickness_um = 0.0800 | case file |"));
    assert!(!report.contains(abric::report::RETURN_CAVEAT), "a case off a kit has no ladders");
}

#[test]
fn run_without_argument_solves_the_built_in_default() {
    let place = folder().join("default_run");
    std::fs::create_dir_all(&place).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_abric")).arg("run").current_dir(&place).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    assert!(stderr.contains("section shielded: spine to vdd at 1.000 um on M9 of asap7 (rule 1.000 um)"), "{stderr}");
    assert!(stderr.contains("solve shielded: 86/86 frequencies"), "{stderr}");
    let report = std::fs::read_to_string(place.join("build/shielded/report.md")).unwrap();
    assert!(report.contains("| wL/R at 2.0000e11 Hz |"));
    assert!(report.contains("above 1 as design review finding DR-1 expects"), "{report}");
    assert!(report.contains("| C', signal conductor |"), "{report}");
    assert!(report.contains("| return share of loop R_dc | 0.5158 |  |\n| R at"), "{report}");
    assert!(report.contains(&format!(" | fF/um |\n\n{}\n", abric::report::RETURN_CAVEAT)), "{report}");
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
    let text = GOOD.replacen("name = \"two_strips\"", "name = \"two_strips\"\n[mesh]\nmax_filaments = 19", 1);
    fails_with(&solve_text("limit", &text), "over the limit of 19");
    let text = GOOD.replacen("name = \"two_strips\"", "name = \"two_strips\"\n[mesh]\nmax_filaments = 20", 1);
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
    let output =
        Command::new(env!("CARGO_BIN_EXE_abric")).args(["bench", "two-wire", "tests/cases/two_wire_d10.toml"]).output().unwrap();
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

fn abric(arguments: &[&str], out: &std::path::Path, case: &std::path::Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_abric")).args(arguments).arg("--out").arg(out).arg(case).output().unwrap()
}

#[test]
fn fit_without_zloop_fails() {
    let case = folder().join("fit_missing.toml");
    std::fs::write(&case, GOOD).unwrap();
    let out = folder().join("fit_missing");
    std::fs::create_dir_all(&out).unwrap();
    fails_with(&abric(&["fit"], &out, &case), "zloop.csv");
    assert!(!out.join("foster.json").exists());
}

#[test]
fn fit_of_garbled_zloop_fails_and_writes_nothing() {
    let case = folder().join("fit_garbled.toml");
    std::fs::write(&case, GOOD).unwrap();
    let out = folder().join("fit_garbled");
    assert!(abric(&["solve", "--quiet"], &out, &case).status.success());
    let text = std::fs::read_to_string(out.join("zloop.csv")).unwrap();
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[10] = lines[10].replacen(',', ";", 1);
    std::fs::write(out.join("zloop.csv"), lines.join("\n")).unwrap();
    std::fs::write(out.join("foster.json"), "{}").unwrap();
    fails_with(&abric(&["fit"], &out, &case), "zloop.csv:11");
    assert!(!out.join("foster.json").exists() && !out.join("fit.md").exists());
}

#[test]
fn fit_then_playback_writes_the_deck() {
    let case = folder().join("fit_good.toml");
    std::fs::write(&case, GOOD).unwrap();
    let out = folder().join("fit_good");
    assert!(abric(&["solve", "--quiet"], &out, &case).status.success());

    // playback before the fit, then without a segment length
    fails_with(&abric(&["playback", "--segment-um", "100"], &out, &case), "foster.json");
    assert!(abric(&["fit"], &out, &case).status.success());
    fails_with(&abric(&["playback"], &out, &case), "segment");
    fails_with(&abric(&["playback", "--segment-um=-5"], &out, &case), "not positive");
    let output = abric(&["playback", "--segment-um", "100"], &out, &case);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let deck = std::fs::read_to_string(out.join("ac_playback.sp")).unwrap();
    assert!(deck.starts_with("* ac_playback.sp : "));
    assert!(deck.contains(".options klu") && !deck.contains('@'));

    // a zloop.csv of another mesh under the same fit is refused
    let zloop = std::fs::read_to_string(out.join("zloop.csv")).unwrap();
    let mut lines: Vec<&str> = zloop.lines().collect();
    let l_inf = format!("{}9", lines[1]);
    lines[1] = &l_inf;
    std::fs::write(out.join("zloop.csv"), lines.join("\n")).unwrap();
    fails_with(&abric(&["playback", "--segment-um", "100"], &out, &case), "another zloop.csv");
    assert!(!out.join("ac_playback.sp").exists());

    // a new solve removes the fit and the deck
    std::fs::write(out.join("zloop.csv"), zloop).unwrap();
    assert!(abric(&["playback", "--segment-um", "100"], &out, &case).status.success());
    assert!(abric(&["solve", "--quiet"], &out, &case).status.success());
    assert!(!out.join("foster.json").exists() && !out.join("fit.md").exists() && !out.join("ac_playback.sp").exists());
}

#[test]
fn run_writes_both_ladders_and_their_delays() {
    let case = folder().join("ladders.toml");
    std::fs::write(&case, SECTION).unwrap();
    let out = folder().join("ladders");
    let output = abric(&["run"], &out, &case);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for file in ["spine_rlc.sp", "spine_rc.sp", "ladder_delay.sp"] {
        assert!(out.join(file).exists(), "{file}");
    }
    let report = std::fs::read_to_string(out.join("report.md")).unwrap();
    assert!(report.contains(" Ladders\n"), "{report}");
    assert!(report.contains("| 1000.0 | 16 |"), "{report}");
    let rlc = std::fs::read_to_string(out.join("spine_rlc.sp")).unwrap();
    assert!(rlc.starts_with("* spine_rlc.sp : RLC ladder of case built\n"));

    // SPEF, netlist, OpenSTA and moments of the one length
    for file in ["spine_1000um.spef", "clock_path.v", "read_spef_1000um.tcl", "read_spef_1000um.log", "moments.sp", "moments.log"]
    {
        assert!(out.join(file).exists(), "{file}");
    }
    assert!(report.contains(" SPEF, moments and OpenSTA\n"), "{report}");
    assert!(report.find(" Ladders\n").unwrap() < report.find(" SPEF, moments and OpenSTA\n").unwrap());
    let deck = std::fs::read_to_string(out.join("moments.sp")).unwrap();
    assert!(deck.contains("print length_1000um_elmore_error_pct length_1000um_d2m_error_pct"), "{deck}");

    // ladders again: the report keeps one ladder section, and the SPEF stage's outputs go with the old ladders
    assert!(abric(&["ladders"], &out, &case).status.success());
    let again = std::fs::read_to_string(out.join("report.md")).unwrap();
    assert_eq!(again.matches(" Ladders\n").count(), 1);
    assert!(!again.contains(" SPEF, moments and OpenSTA\n"));
    assert!(!out.join("spine_1000um.spef").exists() && !out.join("moments.sp").exists());
    assert!(abric(&["spef"], &out, &case).status.success());
    assert!(abric(&["spef"], &out, &case).status.success());
    let again = std::fs::read_to_string(out.join("report.md")).unwrap();
    assert_eq!(again.matches(" SPEF, moments and OpenSTA\n").count(), 1);
    assert_eq!(again.matches(" Ladders\n").count(), 1);

    // the SPEF stage needs the RC ladder as this fit writes it, and leaves no SPEF without it
    std::fs::rename(out.join("spine_rc.sp"), out.join("moved.sp")).unwrap();
    fails_with(&abric(&["spef"], &out, &case), "run abric ladders first");
    assert!(!out.join("spine_1000um.spef").exists() && !out.join("moments.sp").exists());
    let edited = std::fs::read_to_string(out.join("moved.sp")).unwrap().replacen("r1 near s1 {", "r1 near s1 {2*", 1);
    std::fs::write(out.join("spine_rc.sp"), edited).unwrap();
    fails_with(&abric(&["spef"], &out, &case), "run abric ladders again");
    assert!(!out.join("spine_1000um.spef").exists());
    std::fs::rename(out.join("moved.sp"), out.join("spine_rc.sp")).unwrap();
    assert!(abric(&["spef"], &out, &case).status.success());

    // no OpenSTA on the path: a clear error and no SPEF
    let output = Command::new(env!("CARGO_BIN_EXE_abric"))
        .args(["spef", "--out"])
        .arg(&out)
        .arg(&case)
        .env("PATH", folder().join("no_tools"))
        .output()
        .unwrap();
    fails_with(&output, "cannot start sta");
    assert!(!out.join("spine_1000um.spef").exists());
    assert!(abric(&["spef"], &out, &case).status.success());

    // playback of a case on a kit needs its ladders
    std::fs::rename(out.join("spine_rlc.sp"), out.join("moved.sp")).unwrap();
    fails_with(&abric(&["playback"], &out, &case), "run abric ladders first");
    std::fs::rename(out.join("moved.sp"), out.join("spine_rlc.sp")).unwrap();

    // a case file edited since the solve, under the same name, is refused
    let narrower = folder().join("ladders_narrower.toml");
    std::fs::write(&narrower, SECTION.replace("tracks = 25", "tracks = 5")).unwrap();
    fails_with(&abric(&["ladders"], &out, &narrower), "as its file now stands");
    assert!(!out.join("spine_rlc.sp").exists() && !out.join("spine_rc.sp").exists());
    fails_with(&abric(&["playback"], &out, &narrower), "as its file now stands");
    assert!(abric(&["ladders"], &out, &case).status.success());

    // bad foster.json: each a clear error, and no ladder is left
    let foster = std::fs::read_to_string(out.join("foster.json")).unwrap();
    // the network's L_inf comes after the stamp's
    let at = foster.rfind("\"l_inf_h_per_m\": ").unwrap() + "\"l_inf_h_per_m\": ".len();
    let negative = format!("{}-{}", &foster[..at], &foster[at..]);
    assert_ne!(negative, foster);
    for (label, text, words) in [
        ("missing", None, "foster.json"),
        ("garbled", Some("{\"generator\": ".to_string()), "foster.json"),
        ("negative", Some(negative), "l_inf_h_per_m"),
    ] {
        match text {
            Some(text) => std::fs::write(out.join("foster.json"), text).unwrap(),
            None => std::fs::remove_file(out.join("foster.json")).unwrap(),
        }
        fails_with(&abric(&["ladders"], &out, &case), words);
        for file in ["spine_rlc.sp", "spine_rc.sp"] {
            assert!(!out.join(file).exists(), "{label}: {file} was left");
        }
        assert!(!std::fs::read_to_string(out.join("report.md")).unwrap().contains(" Ladders\n"), "{label}");
        std::fs::write(out.join("foster.json"), &foster).unwrap();
        assert!(abric(&["ladders"], &out, &case).status.success(), "{label}: good file again");
    }

    // a length of zero never reaches the ladders
    let zero = SECTION.replace("lengths_um = [1000.0]", "lengths_um = [0.0]");
    let zero_case = folder().join("ladders_zero.toml");
    std::fs::write(&zero_case, zero).unwrap();
    for file in ["spine_rlc.sp", "spine_rc.sp"] {
        std::fs::remove_file(out.join(file)).unwrap();
    }
    fails_with(&abric(&["ladders"], &out, &zero_case), "lengths_um");
    assert!(!out.join("spine_rlc.sp").exists() && !out.join("spine_rc.sp").exists());
    fails_with(&abric(&["spef"], &out, &zero_case), "lengths_um");
    assert!(!out.join("spine_1000um.spef").exists());
}

#[test]
fn fit_removes_the_ladders_and_their_report_section() {
    let case = folder().join("refit.toml");
    std::fs::write(&case, SECTION.replace("name = \"built\"", "name = \"refit\"")).unwrap();
    let out = folder().join("refit");
    assert!(abric(&["run"], &out, &case).status.success());
    assert!(out.join("ladder_delay.log").exists());
    assert!(std::fs::read_to_string(out.join("report.md")).unwrap().contains(" Ladders\n"));
    assert!(out.join("spine_1000um.spef").exists() && out.join("moments.log").exists());
    assert!(abric(&["fit"], &out, &case).status.success());
    for file in ["spine_rlc.sp", "spine_rc.sp", "ladder_delay.sp", "ladder_delay.log", "spine_1000um.spef", "clock_path.v"] {
        assert!(!out.join(file).exists(), "{file}");
    }
    for file in ["read_spef_1000um.tcl", "read_spef_1000um.log", "moments.sp", "moments.log"] {
        assert!(!out.join(file).exists(), "{file}");
    }
    let report = std::fs::read_to_string(out.join("report.md")).unwrap();
    assert!(!report.contains(" Ladders\n") && report.contains(" Lengths\n"), "{report}");
}

#[test]
fn ladders_of_a_case_not_on_a_kit_fail() {
    let case = folder().join("ladders_strips.toml");
    std::fs::write(&case, GOOD).unwrap();
    let out = folder().join("ladders_strips");
    assert!(abric(&["solve", "--quiet"], &out, &case).status.success());
    assert!(abric(&["fit"], &out, &case).status.success());
    fails_with(&abric(&["ladders"], &out, &case), "no ladder can be written");
    assert!(!out.join("spine_rlc.sp").exists());
}

#[test]
fn spef_that_opensta_refuses_is_not_left() {
    // a platform copy whose INVBUF Liberty holds no cell, so OpenSTA cannot link the clock buffer
    use std::io::Write;
    let copy = platform_copy("empty_invbuf", |lef| lef.to_string());
    let nldm = copy.join("platforms/asap7/lib/NLDM");
    std::fs::create_dir_all(&nldm).unwrap();
    let seq = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib";
    std::fs::copy(flow_home().join("platforms/asap7/lib/NLDM").join(seq), nldm.join(seq)).unwrap();
    let empty = "library (empty) {\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n  capacitive_load_unit (1,ff);\n  \
                 pulling_resistance_unit : \"1kohm\";\n  current_unit : \"1mA\";\n}\n";
    let file = std::fs::File::create(nldm.join("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")).unwrap();
    let mut encoder = flate2::write::GzEncoder::new(file, flate2::Compression::default());
    encoder.write_all(empty.as_bytes()).unwrap();
    encoder.finish().unwrap();

    let case = folder().join("empty_invbuf.toml");
    std::fs::write(&case, SECTION.replace("name = \"built\"", "name = \"empty_invbuf\"")).unwrap();
    let out = folder().join("empty_invbuf");
    let output = Command::new(env!("CARGO_BIN_EXE_abric"))
        .args(["run", "--out"])
        .arg(&out)
        .arg(&case)
        .env("FLOW_HOME", &copy)
        .output()
        .unwrap();
    fails_with(&output, "opensta");
    assert!(out.join("spine_rc.sp").exists(), "the ladders do not depend on OpenSTA");
    assert!(!out.join("spine_1000um.spef").exists(), "a SPEF that failed its check was left");
    assert!(out.join("read_spef_1000um.log").exists(), "the log that tells why is kept");
    let report = std::fs::read_to_string(out.join("report.md")).unwrap();
    assert!(report.contains(" Ladders\n") && !report.contains(" SPEF, moments and OpenSTA\n"), "{report}");
}

#[test]
fn paths_of_a_case_without_a_driver_fails() {
    let place = folder().join("paths_no_driver");
    std::fs::create_dir_all(&place).unwrap();
    let case = std::fs::canonicalize("tests/cases/two_strips.toml").unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_abric")).arg("paths").arg(&case).current_dir(&place).output().unwrap();
    fails_with(&output, "names no clock driver");
    assert!(!place.join("build").exists());
}

#[test]
fn paths_without_ladders_fails() {
    let place = folder().join("paths_no_ladders");
    std::fs::create_dir_all(&place).unwrap();
    let case = std::fs::canonicalize("tests/cases/m7_minimum.toml").unwrap();
    let limits = std::fs::canonicalize("signoff/abric.limits.toml").unwrap();
    std::fs::create_dir_all(place.join("signoff")).unwrap();
    std::fs::copy(limits, place.join("signoff/abric.limits.toml")).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_abric")).arg("paths").arg(&case).current_dir(&place).output().unwrap();
    fails_with(&output, "zloop.csv");
    assert!(!place.join("build/m7_minimum/paths.md").exists());
}

/// A copy of the M7 case and the limits in a fresh folder, with the case's text edited.
fn m7_copy(label: &str, edit: impl Fn(&str) -> String) -> (PathBuf, PathBuf) {
    let place = folder().join(label);
    std::fs::create_dir_all(place.join("signoff")).unwrap();
    std::fs::copy("signoff/abric.limits.toml", place.join("signoff/abric.limits.toml")).unwrap();
    let text = std::fs::read_to_string("tests/cases/m7_minimum.toml").unwrap();
    let case = place.join("m7_minimum.toml");
    std::fs::write(&case, edit(&text)).unwrap();
    (place, case)
}

/// A fresh folder holding only the limits, where the path bench writes its build/.
fn limits_place(label: &str) -> PathBuf {
    let place = folder().join(label);
    std::fs::create_dir_all(place.join("signoff")).unwrap();
    std::fs::copy("signoff/abric.limits.toml", place.join("signoff/abric.limits.toml")).unwrap();
    place
}

#[test]
fn bench_paths_of_a_case_without_a_gated_list_fails_before_any_run() {
    let m8 = std::fs::canonicalize("tests/cases/m8_shielded.toml").unwrap();
    let m7 = std::fs::canonicalize("tests/cases/m7_minimum.toml").unwrap();
    for (label, cases) in [("bench_no_list", vec![&m8]), ("bench_no_list_second", vec![&m7, &m8])] {
        let place = limits_place(label);
        let output =
            Command::new(env!("CARGO_BIN_EXE_abric")).args(["bench", "paths"]).args(&cases).current_dir(&place).output().unwrap();
        fails_with(&output, &format!("case {}: the case lists no gated paths ([paths] gated)", m8.display()));
        fails_with(&output, &format!("`abric paths {}` runs the case and prints the [paths] table", m8.display()));
        assert!(!place.join("build").exists(), "{label}");
    }
}

/// Lengths of the M8 run below, its 0.5 mm alone: every path there was gated in a run of both lengths,
/// and the 1 mm points would add minutes to every CI run.
const M8_LONGEST_UM: &str = "500";

#[test]
fn paths_of_a_case_without_a_gated_list_runs_and_prints_the_list() {
    use abric::report::RETURN_CAVEAT;
    let place = limits_place("paths_no_list");
    let case = std::fs::canonicalize("tests/cases/m8_shielded.toml").unwrap();
    let lib = std::fs::canonicalize("lib").unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_abric")).arg("run").arg(&case).current_dir(&place).output().unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));

    let started = std::time::Instant::now();
    let output = Command::new(env!("CARGO_BIN_EXE_abric"))
        .arg("paths")
        .arg(&case)
        .args(["--max-length-um", M8_LONGEST_UM, "--own-liberty"])
        .arg(&lib)
        .arg("--left-out")
        .arg(lib.join("left_out.toml"))
        .current_dir(&place)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    eprintln!("abric paths on the M8 case up to {M8_LONGEST_UM} um took {:.0} s", started.elapsed().as_secs_f64());

    // figures without the mismatch, which needs a list
    assert!(stdout.contains("\narrival_error_max_pct = "), "{stdout}");
    assert!(!stdout.contains("gated_set_mismatch"), "{stdout}");
    assert!(stderr.contains("gated_set_mismatch has no value: case m8_shielded lists no gated paths"), "{stderr}");
    assert!(stderr.contains("the case lists no gated paths, and abric bench paths refuses it until it does"), "{stderr}");

    // the printed table
    let table_text = &stdout[stdout.find("# clock driver of the path bench\n[paths]\n").expect("a [paths] table on stdout")..];
    let table: toml::Table = toml::from_str(table_text).unwrap_or_else(|error| panic!("{error}\n{table_text}"));
    let paths = table["paths"].as_table().unwrap();
    assert_eq!(paths["driver"].as_str(), Some("BUFx24_ASAP7_75t_R"));
    let printed: Vec<&str> = paths["gated"].as_array().unwrap().iter().map(|entry| entry.as_str().unwrap()).collect();

    // the run's own gate, from paths.md
    let report = std::fs::read_to_string(place.join("build/m8_shielded/paths.md")).unwrap();
    let rows: Vec<Vec<&str>> = report
        .lines()
        .filter(|line| line.contains(" | no list | "))
        .map(|line| line.trim_matches('|').split(" | ").map(str::trim).collect())
        .collect();
    assert!(!rows.is_empty(), "{report}");
    let gated: Vec<&str> = rows.iter().filter(|row| row[1] == "yes").map(|row| row[0]).collect();
    assert!(!gated.is_empty(), "{report}");
    assert_eq!(printed, gated);
    for row in rows.iter().filter(|row| row[1] == "no") {
        assert!(table_text.contains(&format!("#   {}, {}\n", row[0], row[3])), "{table_text}");
    }
    assert!(report.contains("The case file lists no gated paths"), "{report}");
    assert!(report.contains(&format!(" fF |\n\n{RETURN_CAVEAT}\n")), "{report}");
    let case_report = std::fs::read_to_string(place.join("build/m8_shielded/report.md")).unwrap();
    assert!(case_report.contains(RETURN_CAVEAT), "{case_report}");

    // the table in place of the case's own
    let text = std::fs::read_to_string(&case).unwrap();
    let listed = place.join("m8_listed.toml");
    std::fs::write(&listed, format!("{}{table_text}", &text[..text.find("# clock driver of the path bench").unwrap()])).unwrap();
    let section = abric::section::case::read(&listed).unwrap();
    assert_eq!(section.gated.unwrap(), printed);
    abric::paths::require_list(&listed).unwrap();
}

#[test]
fn paths_with_a_garbled_gated_path_fails() {
    for (label, from, to, words) in [
        ("paths_list_fields", "\"tt 25um ICGx2_ASAP7_75t_R\"", "\"tt 25um\"", "is not \"CORNER LENGTH SINK\""),
        (
            "paths_list_length",
            "\"tt 25um ICGx2_ASAP7_75t_R\"",
            "\"tt 30um ICGx2_ASAP7_75t_R\"",
            "length 30um is not one of the case's",
        ),
        ("paths_list_corner", "\"tt 25um ICGx2_ASAP7_75t_R\"", "\"hot 25um ICGx2_ASAP7_75t_R\"", "corner hot is not one of"),
        ("paths_list_sink", "\"tt 25um ICGx2_ASAP7_75t_R\"", "\"tt 25um BUFx4_ASAP7_75t_R\"", "is not a sink of the path bench"),
        ("paths_list_type", "\"tt 25um ICGx2_ASAP7_75t_R\"", "25", "m7_minimum.toml"),
    ] {
        let (place, case) = m7_copy(label, |text| text.replacen(from, to, 1));
        let output = Command::new(env!("CARGO_BIN_EXE_abric")).arg("paths").arg(&case).current_dir(&place).output().unwrap();
        fails_with(&output, words);
        assert!(!place.join("build/runs").exists(), "{label}");
    }
}

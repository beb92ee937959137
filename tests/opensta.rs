// -----------------------------------------------------------------------------
// opensta.rs : OpenSTA's clock paths, captured and live
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use abric::paths::arcs::{self, Arc, Edge};
use abric::paths::compare::{Delays, Errors};
use abric::paths::deck::{Point, Wire};
use abric::paths::opensta::{self, Timed};
use abric::paths::{self, WireValues, window};
use abric::sta::checks;
use abric::sta::read_spef::CALCULATORS;
use abric::tech::liberty::Units;

// per-unit-length values of the default case
const R_LOOP: f64 = 3.748854259e5;
const R_SIGNAL: f64 = 1.815234694e5;
const C_SIGNAL: f64 = 6.966198225e-10;
const L_DC: f64 = 4.913935701e-7;
const SEGMENTS: usize = 16;

const DRIVER: &str = "BUFx24_ASAP7_75t_R";
const KIT: Units = Units { time: 1e-12, capacitance: 1e-15, resistance: 1e3, voltage: 1.0 };

/// OpenSTA's log of the default case at TT and 250 um, as the path bench wrote it.
const CAPTURE: &str = include_str!("fixtures/opensta/paths_tt_250um.log");

fn read(log: &str) -> Result<Vec<Timed>, String> {
    let report = checks::parse(log, &KIT)?;
    opensta::timed(&report, &arcs::ARCS, "tt", 250e-6, &KIT)
}

fn find<'a>(timed: &'a [Timed], arc: &Arc, calculator: &str) -> &'a Timed {
    timed.iter().find(|found| found.arc == *arc && found.calculator == calculator).unwrap()
}

#[test]
fn captured_report_answers_every_arc() {
    let timed = read(CAPTURE).unwrap();
    assert_eq!(timed.len(), 2 * arcs::ARCS.len());
    for found in &timed {
        let timing = &found.timing;
        assert!(timing.arrival > 0.0 && timing.launch > timing.arrival && timing.sink_slew > 0.0, "{found:?}");
    }

    // DR-7: the ICG's rising CLK to GCLK path, its CLK pin line read
    let rising = find(&timed, &arcs::ARCS[0], CALCULATORS[0]);
    assert_eq!((rising.arc.sink, rising.arc.clock_edge), ("ICGx2_ASAP7_75t_R", Edge::Rise));
    assert_eq!(rising.timing.output_edge, Edge::Rise);

    // a flip-flop's two output edges, each paired with its own row
    for arc in arcs::ARCS.iter().filter(|arc| arc.sink == "DFFHQNx2_ASAP7_75t_R") {
        assert_eq!(find(&timed, arc, CALCULATORS[0]).timing.output_edge, arc.output_edge);
    }
}

#[test]
fn captured_report_without_the_icg_clock_line_fails() {
    let cut: String = CAPTURE.lines().filter(|line| !line.contains("sink_icg/CLK ")).map(|line| format!("{line}\n")).collect();
    let error = read(&cut).unwrap_err();
    assert!(error.contains("no line for pin sink_icg/CLK"), "{error}");
}

#[test]
fn captured_report_garbled_or_empty_fails() {
    let line = CAPTURE.lines().find(|line| line.contains("sink_dffhqn/QN ")).unwrap();
    let garbled = CAPTURE.replacen(line, &line.replacen(' ', "x", 3), 1);
    assert!(read(&garbled).unwrap_err().contains("unparsed line"));

    let start = CAPTURE.find("abric: path dhl rise").unwrap();
    let end = start + CAPTURE[start..].find("abric: path sdfh rise").unwrap();
    let empty = format!("{}abric: path dhl rise\nNo paths found.\n{}", &CAPTURE[..start], &CAPTURE[end..]);
    assert!(read(&empty).unwrap_err().contains("no paths for path dhl rise"));
}

#[test]
fn captured_report_with_a_bare_spine_fails() {
    let bare = CAPTURE.replace("Found 14 unannotated drivers.\n", "Found 15 unannotated drivers.\n driver_sdfh/Y\n");
    let error = read(&bare).unwrap_err();
    assert!(error.contains("spine_sdfh has no parasitics"), "{error}");
}

#[test]
fn a_swapped_row_is_answered_by_the_single_path() {
    let report = checks::parse(CAPTURE, &KIT).unwrap();
    let swapped: Vec<Arc> = arcs::ARCS[..2].iter().map(|arc| Arc { output_edge: arc.output_edge.other(), ..*arc }).collect();
    let timed = opensta::timed(&report, &swapped, "tt", 250e-6, &KIT).unwrap();
    let straight = read(CAPTURE).unwrap();
    for (arc, original) in swapped.iter().zip(&arcs::ARCS[..2]) {
        let found = find(&timed, arc, CALCULATORS[0]);
        assert_eq!(found.timing, find(&straight, original, CALCULATORS[0]).timing);
        assert_ne!(found.timing.output_edge, arc.output_edge);
    }
}

// hand calculation on the DFFHQNx2 path, CLK rise to QN fall, TT, 250 um, from the lines of
// the capture (clock 0 ps, sink_dffhqn/CLK 66.0475 ps, sink_dffhqn/QN 150.7534 ps) and the RC
// ngspice run of the same bench as its paths.md printed it (arrival 67.04 ps, clock-to-Q 89.82 ps):
//   arrival     (66.0475 - 67.04) / 67.04                          = -1.48046 %
//   launch      (150.7534 - (67.04 + 89.82)) / 156.86              = -3.89303 %
//   clock-to-Q  ((150.7534 - 66.0475) - 89.82) / 89.82 = -5.1141 / 89.82 = -5.69372 %
const HAND_OPENSTA_ARRIVAL: f64 = 66.0475e-12;
const HAND_OPENSTA_LAUNCH: f64 = 150.7534e-12;
const HAND_RC_ARRIVAL: f64 = 67.04e-12;
const HAND_RC_CLOCK_TO_Q: f64 = 89.82e-12;
const HAND_ARRIVAL_PCT: f64 = -1.48046;
const HAND_LAUNCH_PCT: f64 = -3.89303;
const HAND_CLOCK_TO_Q_PCT: f64 = -5.69372;

#[test]
fn three_errors_of_one_path_by_hand() {
    let arc = arcs::ARCS[3];
    assert_eq!((arc.sink, arc.clock_edge, arc.output_edge), ("DFFHQNx2_ASAP7_75t_R", Edge::Rise, Edge::Fall));
    let timing = find(&read(CAPTURE).unwrap(), &arc, CALCULATORS[0]).timing;
    let opensta = Delays { arrival: timing.arrival, launch: timing.launch };
    assert!((opensta.arrival - HAND_OPENSTA_ARRIVAL).abs() < 1e-17, "{:e}", opensta.arrival);
    assert!((opensta.launch - HAND_OPENSTA_LAUNCH).abs() < 1e-17, "{:e}", opensta.launch);

    let ngspice = Delays { arrival: HAND_RC_ARRIVAL, launch: HAND_RC_ARRIVAL + HAND_RC_CLOCK_TO_Q };
    let errors = Errors::new(&opensta, &ngspice);
    for (what, found, expected) in [
        ("arrival", errors.arrival, HAND_ARRIVAL_PCT),
        ("launch", errors.launch, HAND_LAUNCH_PCT),
        ("clock-to-Q", errors.clock_to_q, HAND_CLOCK_TO_Q_PCT),
    ] {
        let found = found.unwrap();
        assert!((found - expected).abs() < 1e-3, "{what}: {found} % against {expected} % by hand");
    }
}

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-opensta-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

/// OpenSTA live on the five paths of the default spine at TT and `length`.
fn live(out: &Path, length: f64) -> Vec<Timed> {
    let typical = paths::corners(Path::new(paths::LIMITS)).unwrap().into_iter().find(|corner| corner.name == "tt").unwrap();
    let drive = paths::drive(DRIVER, "tt", R_SIGNAL, C_SIGNAL).unwrap();
    let point = Point { corner: typical.clone(), length, wire: Wire::Rc, window: window::window(&drive, length).unwrap() };
    let wire = WireValues {
        signal_resistance: R_SIGNAL,
        loop_resistance: R_LOOP,
        capacitance: C_SIGNAL,
        inductance: L_DC,
        segments: SEGMENTS,
    };
    paths::opensta_runs(out, &arcs::ARCS, DRIVER, &wire, &[typical], &[length], &[point], None).unwrap()
}

// DR-5: on the 1 mm spine the two calculators must part past OpenSTA's four printed decimals,
// and DR-7: the ICG's rising CLK to GCLK path is reported
#[test]
fn calculators_part_on_the_spine_and_the_icg_rises() {
    let timed = live(&folder("calculators"), 1e-3);
    let mut least = f64::INFINITY;
    for arc in &arcs::ARCS {
        let gate = find(&timed, arc, CALCULATORS[0]).timing;
        let beside = find(&timed, arc, CALCULATORS[1]).timing;
        let apart = (gate.arrival - beside.arrival).abs();
        least = least.min(apart);
        assert!(apart >= 1e-16, "{arc:?}: {} and {} agree to {:e} s", CALCULATORS[0], CALCULATORS[1], apart);
    }
    eprintln!(
        "1 mm spine at TT: {} and {} part by at least {:.4} ps at the sink pins",
        CALCULATORS[0],
        CALCULATORS[1],
        least * 1e12
    );
    let rising = find(&timed, &arcs::ARCS[0], CALCULATORS[0]);
    assert_eq!(
        (rising.arc.sink, rising.arc.clock_edge, rising.timing.output_edge),
        ("ICGx2_ASAP7_75t_R", Edge::Rise, Edge::Rise)
    );
}

// -----------------------------------------------------------------------------
// opensta.rs : OpenSTA's clock paths, captured and live
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use abric::paths::arcs::{self, Arc};
use abric::paths::compare::{self, Compared, Delays, Errors, PathName};
use abric::paths::deck::{Corner, Point, Wire};
use abric::paths::opensta::{self, Timed, WireValues};
use abric::paths::outcome::CaseResult;
use abric::paths::own::{self, Sources};
use abric::paths::{self, markdown, window};
use abric::spice::run::LIMITS;
use abric::sta::checks;
use abric::sta::edge::Edge;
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
    let typical = paths::corners(Path::new(LIMITS)).unwrap().into_iter().find(|corner| corner.name == "tt").unwrap();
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

/// OpenSTA's log of the default case at FF and 500 um with Abric's Liberty, ICG path alone.
const OWN_CAPTURE: &str = include_str!("fixtures/opensta/own_paths_ff_500um.log");

// hand check of the bench's own_cq_error_max_pct, 5.779148 %, which the default case's ICG path,
// CLK fall to GCLK fall, FF, 500 um, set in the same run, from the lines of the capture (clock
// 439.1191 ps, sink_icg/CLK 523.2405 ps, sink_icg/GCLK 558.1103 ps) and the RC ngspice run as
// its paths.md printed it (arrival 85.23 ps, clock-to-Q 32.96 ps):
//   arrival     (84.1214 - 85.23) / 85.23                         = -1.30072 %
//   launch      (118.9912 - (85.23 + 32.96)) / 118.19             = +0.67789 %
//   clock-to-Q  (34.8698 - 32.96) / 32.96 = 1.9098 / 32.96        = +5.79430 %
// The printed clock-to-Q holds 0.005 ps of rounding, worth 100 x 34.8698 x 0.005 / 32.955^2
// = 0.01605 % of the error, so the figure must lie within that of the hand value.
const OWN_HAND_ARRIVAL: f64 = 84.1214e-12;
const OWN_HAND_LAUNCH: f64 = 118.9912e-12;
const OWN_HAND_RC_ARRIVAL: f64 = 85.23e-12;
const OWN_HAND_RC_CLOCK_TO_Q: f64 = 32.96e-12;
const OWN_HAND_PCT: [f64; 3] = [-1.30072, 0.67789, 5.79430];
const OWN_CQ_FIGURE: f64 = 5.779148;
const OWN_ROUNDING_PCT: f64 = 0.01605;

#[test]
fn own_figure_of_one_path_by_hand() {
    let arc = arcs::ARCS[1];
    assert_eq!((arc.sink, arc.clock_edge, arc.output_edge), ("ICGx2_ASAP7_75t_R", Edge::Fall, Edge::Fall));
    let icg_arcs: Vec<Arc> = arcs::ARCS.iter().filter(|found| found.sink == arc.sink).copied().collect();
    let report = checks::parse(OWN_CAPTURE, &KIT).unwrap();
    let timed = opensta::timed(&report, &icg_arcs, "ff", 500e-6, &KIT).unwrap();
    let timing = find(&timed, &arc, CALCULATORS[0]).timing;
    assert!((timing.arrival - OWN_HAND_ARRIVAL).abs() < 1e-17, "{:e}", timing.arrival);
    assert!((timing.launch - OWN_HAND_LAUNCH).abs() < 1e-17, "{:e}", timing.launch);

    let ngspice = Delays { arrival: OWN_HAND_RC_ARRIVAL, launch: OWN_HAND_RC_ARRIVAL + OWN_HAND_RC_CLOCK_TO_Q };
    let errors = Errors::new(&Delays { arrival: timing.arrival, launch: timing.launch }, &ngspice);
    for (what, found, expected) in [
        ("arrival", errors.arrival, OWN_HAND_PCT[0]),
        ("launch", errors.launch, OWN_HAND_PCT[1]),
        ("clock-to-Q", errors.clock_to_q, OWN_HAND_PCT[2]),
    ] {
        let found = found.unwrap();
        assert!((found - expected).abs() < 1e-3, "{what}: {found} % against {expected} % by hand");
    }
    let apart = (OWN_HAND_PCT[2] - OWN_CQ_FIGURE).abs();
    assert!(apart <= OWN_ROUNDING_PCT, "the bench's figure {OWN_CQ_FIGURE} % is {apart} % from the hand value");
}

// R3-2: a left-out list of the test's own names ICGx2 at ss, and OpenSTA runs with Abric's
// Liberty from lib/ at tt and ss on the default spine at 250 um. The RC ngspice side is the
// bench's, as build/runs/paths/shielded/paths.md printed it: (corner, clock edge, arrival,
// clock-to-Q) in ps.
const ICG: &str = "ICGx2_ASAP7_75t_R";
const ICG_RC: [(&str, Edge, f64, f64); 4] = [
    ("tt", Edge::Rise, 67.35, 34.84),
    ("tt", Edge::Fall, 65.79, 35.95),
    ("ss", Edge::Rise, 94.82, 54.48),
    ("ss", Edge::Fall, 92.20, 51.76),
];

fn wire() -> WireValues {
    WireValues { signal_resistance: R_SIGNAL, loop_resistance: R_LOOP, capacitance: C_SIGNAL, inductance: L_DC, segments: SEGMENTS }
}

/// The ICG rows at tt and ss and 250 um, timed with the kit's Liberty and with Abric's under the
/// left-out list `list`, in a case result as the bench makes it.
fn icg_case(out: &Path, list: &str) -> CaseResult {
    let left_out = out.join("left_out.toml");
    std::fs::write(&left_out, list).unwrap();
    let sources = Sources { folder: PathBuf::from("lib"), left_out };
    let corners: Vec<Corner> = paths::corners(Path::new(LIMITS))
        .unwrap()
        .into_iter()
        .filter(|corner| corner.name == "tt" || corner.name == "ss")
        .collect();
    let length = 250e-6;
    let points: Vec<Point> = corners
        .iter()
        .map(|corner| {
            let drive = paths::drive(DRIVER, &corner.process, R_SIGNAL, C_SIGNAL).unwrap();
            Point { corner: corner.clone(), length, wire: Wire::Rc, window: window::window(&drive, length).unwrap() }
        })
        .collect();
    let icg_arcs: Vec<Arc> = arcs::ARCS.iter().filter(|arc| arc.sink == ICG).copied().collect();
    let sta = out.join("sta");
    let kit = paths::opensta_runs(&sta, &icg_arcs, DRIVER, &wire(), &corners, &[length], &points, None).unwrap();
    let plan = own::plan(DRIVER, &corners, &sources).unwrap();
    let timed = own::runs(&plan, &sta, &icg_arcs, DRIVER, &wire(), &corners, &[length], &points, None).unwrap();

    let mut compared = Vec::new();
    for (corner, edge, arrival, clock_to_q) in ICG_RC {
        let arc = *icg_arcs.iter().find(|arc| arc.clock_edge == edge).unwrap();
        let rc = Delays { arrival: arrival * 1e-12, launch: (arrival + clock_to_q) * 1e-12 };
        let opensta = kit.iter().find(|found| found.corner == corner && found.arc == arc && found.calculator == CALCULATORS[0]).unwrap();
        compared.push(Compared {
            path: PathName::new(corner, length, ICG),
            arc,
            length,
            rc,
            rlc: rc,
            opensta: Delays { arrival: opensta.timing.arrival, launch: opensta.timing.launch },
            beside: rc,
            own: None,
            gated: true,
        });
    }
    own::attach(&mut compared, &plan, &timed).unwrap();
    CaseResult {
        case: "shielded".into(),
        case_path: PathBuf::from("tests/cases/shielded.toml"),
        driver: DRIVER.into(),
        deck: out.join("paths.sp"),
        points,
        rows: Vec::new(),
        inverters: Vec::new(),
        wire: wire(),
        pin: 0.0,
        compared,
        gating: Vec::new(),
        listed: Some(Vec::new()),
        own: plan,
        read_again: Vec::new(),
        seconds: 0.0,
    }
}

/// The worst abs error of each own figure over the rows of `corners`, straight from the rows.
fn worst_by_hand(result: &CaseResult, corners: &[&str]) -> Vec<f64> {
    compare::OWN_FIGURES
        .iter()
        .map(|(_, _, pick)| {
            result
                .compared
                .iter()
                .filter(|row| corners.contains(&row.path.corner.as_str()))
                .map(|row| pick(&Errors::new(&row.own.unwrap(), &row.rc)).unwrap().abs())
                .fold(0.0, f64::max)
        })
        .collect()
}

fn own_values(result: &CaseResult) -> (Vec<f64>, Vec<String>) {
    let (figures, notes) = paths::own_figures(std::slice::from_ref(result));
    let values = compare::OWN_FIGURES
        .iter()
        .map(|(name, _, _)| figures.iter().find(|figure| figure.name == *name).unwrap().value)
        .collect();
    (values, notes)
}

#[test]
fn icg_listed_at_ss_leaves_the_own_figures_and_is_named() {
    let out = folder("own-listed");
    let list = "[[left_out]]\ncell = \"ICGx2_ASAP7_75t_R\"\ncorner = \"ss\"\nerror_pct = 12.5\nitem = \"test list\"\nrun = \"tests/opensta.rs\"\n";
    let listed = icg_case(&out, list);
    assert!(listed.own.holds("tt", ICG) && !listed.own.holds("ss", ICG), "{:?}", listed.own.corners);
    for row in &listed.compared {
        assert_eq!(row.own.is_some(), row.path.corner == "tt", "{}", row.label());
    }
    assert!(!out.join("sta").join(own::folder_name("ss")).exists(), "no run at ss");

    // the figures take tt alone, and the ss path is named with its error
    let (values, notes) = own_values(&listed);
    for (value, expected) in values.iter().zip(worst_by_hand(&listed, &["tt"])) {
        assert!((value - expected).abs() < 1e-12, "{value} against {expected}");
    }
    let list_path = out.join("left_out.toml");
    let named = format!(
        "the ICGx2_ASAP7_75t_R paths at ss are left out of the own figures, ICGx2_ASAP7_75t_R is listed in {} with an error of 12.5 % (test list)",
        list_path.display()
    );
    assert!(notes.iter().any(|note| note.ends_with(&named)), "{notes:?}");

    // paths.md: the listing and the side-by-side table
    let text = markdown::opensta_section(&listed, "4").unwrap();
    assert!(text.contains(&format!("| ICGx2_ASAP7_75t_R | ss | ICGx2_ASAP7_75t_R | listed in {} with an error of 12.5 % (test list) |", list_path.display())), "{text}");
    let side: Vec<&str> = text.lines().filter(|line| line.starts_with("| ICGx2_ASAP7_75t_R | ss | ") && line.contains("left out")).collect();
    assert_eq!(side.len(), 1, "{text}");
    assert_eq!(side[0].matches("left out").count(), 3, "{}", side[0]);
    eprintln!("own figures with ICGx2 listed at ss: {values:?} %");

    // the same with an empty list takes both corners, and the ss path's clock-to-Q is the worse
    let whole = icg_case(&folder("own-whole"), "");
    assert!(whole.own.holds("ss", ICG));
    let (whole_values, _) = own_values(&whole);
    for (value, expected) in whole_values.iter().zip(worst_by_hand(&whole, &["tt", "ss"])) {
        assert!((value - expected).abs() < 1e-12, "{value} against {expected}");
    }
    assert!(whole_values[2] > values[2], "{whole_values:?} against {values:?}");
    eprintln!("own figures with an empty list: {whole_values:?} %");
}

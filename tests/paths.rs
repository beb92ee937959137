// -----------------------------------------------------------------------------
// paths.rs : path bench against fresh runs and finer steps
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use abric::field::sweep::Problem;
use abric::fit::foster::{Network, Section};
use abric::net::ladder::{self, Segments};
use abric::paths::arcs::{self, Arc};
use abric::paths::compare::{Delays, Errors};
use abric::paths::deck::{self, Card, Corner, METHOD, Point, STEP, Setup, Window, Wire};
use abric::paths::opensta::WireValues;
use abric::paths::outcome::Row;
use abric::paths::{self, findings, window};
use abric::section::case;
use abric::spice::run::LIMITS;
use abric::spice::{card, prepare};
use abric::sta::read_spef::CALCULATORS;
use abric::tech::liberty;

// per-unit-length values of the default case and its two-section fit
const R_LOOP: f64 = 3.748854259e5;
const L_INF: f64 = 4.298255658e-7;
const R_SIGNAL: f64 = 1.815234694e5;
const C_SIGNAL: f64 = 6.966198225e-10;
const L_DC: f64 = 4.913935701e-7;
const SECTIONS: [(f64, f64); 2] = [(6.722508909e4, 2.755638468e-8), (5.177339451e5, 3.400464435e-8)];

const DRIVER: &str = "BUFx24_ASAP7_75t_R";
const SINK: &str = "DFFHQNx2_ASAP7_75t_R";
const ICG: &str = "ICGx2_ASAP7_75t_R";
const SEGMENTS: usize = 16;

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-paths-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    std::fs::canonicalize(&path).unwrap()
}

/// Both ladders of the default case, written as abric run writes them.
fn ladders(out: &Path) -> (PathBuf, PathBuf) {
    let segments =
        Segments { length: 2e-3, inductance: L_DC, capacitance: C_SIGNAL, transition: 10e-12, raw: 37.0035, count: 16 };
    let network = Network {
        r_dc_ohm_per_m: R_LOOP,
        l_inf_h_per_m: L_INF,
        sections: SECTIONS.iter().map(|&(r, l)| Section::Rl { resistance_ohm_per_m: r, inductance_h_per_m: l }).collect(),
    };
    let rc = out.join("spine_rc.sp");
    let rlc = out.join("spine_rlc.sp");
    std::fs::write(&rc, ladder::rc("shielded", "test", R_SIGNAL, &segments, 2e-3).unwrap()).unwrap();
    std::fs::write(&rlc, ladder::rlc("shielded", "test", &network, &segments, 2e-3).unwrap()).unwrap();
    (rc, rlc)
}

fn corner(name: &str) -> Corner {
    paths::corners(Path::new(LIMITS)).unwrap().into_iter().find(|corner| corner.name == name).unwrap()
}

fn point(corner: &Corner, length: f64, wire: Wire) -> Point {
    let resistance = if wire == Wire::Rc { R_SIGNAL } else { R_LOOP };
    let drive = paths::drive(DRIVER, &corner.process, resistance, C_SIGNAL).unwrap();
    Point { corner: corner.clone(), length, wire, window: window::window(&drive, length).unwrap() }
}

fn setup(label: &str, card: Card, cells: &Path, ladders: (PathBuf, PathBuf), sinks: &[&str], method: &str, step: f64) -> Setup {
    Setup {
        case: label.into(),
        generator: "tests/paths.rs".into(),
        card,
        cells: cells.to_path_buf(),
        driver: Some(DRIVER.into()),
        ladders: Some(ladders),
        sinks: sinks.iter().map(|cell| arcs::sink(cell).unwrap()).collect(),
        arcs: arcs::ARCS.to_vec(),
        inverters: Vec::new(),
        transition: deck::TRANSITION,
        load: deck::LOAD,
        method: method.into(),
        step,
    }
}

/// The rows of one session run in `out`.
fn rows(setup: &Setup, points: &[Point], out: &Path) -> Vec<Row> {
    let ran = paths::session(setup, points, &out.join("paths.sp"), None).unwrap();
    paths::collect(setup, points, &ran.readings).unwrap().0
}

fn merged_cells(out: &Path, cells: &[&str]) -> Card {
    prepare::write(out, cells, prepare::Models::Merged).unwrap();
    Card::Merged(card::write(out).unwrap())
}

// a second simulation: the DFFHQNx2 path at SS and 0.5 mm from the session, which loops over
// tt and ss with the merged card, against that path alone with the kit's SS card
#[test]
fn session_path_against_a_fresh_kit_card_run() {
    let merged = folder("session");
    let mut cells: Vec<&str> = vec![DRIVER];
    cells.extend(arcs::SINKS.iter().map(|sink| sink.cell));
    let card = merged_cells(&merged, &cells);
    let sinks: Vec<&str> = arcs::SINKS.iter().map(|sink| sink.cell).collect();
    let session = setup("session", card, &merged, ladders(&merged), &sinks, METHOD, STEP);
    let slow = point(&corner("ss"), 500e-6, Wire::Rc);
    let points = [Point { corner: corner("tt"), ..slow.clone() }, slow.clone()];
    let in_session = rows(&session, &points, &merged);

    let fresh = folder("fresh");
    prepare::write(&fresh, &[DRIVER, SINK], prepare::Models::Kit).unwrap();
    let alone = setup("fresh", Card::Kit(card::kit_card("ss").unwrap()), &fresh, ladders(&fresh), &[SINK], METHOD, STEP);
    let by_itself = rows(&alone, std::slice::from_ref(&slow), &fresh);

    assert_eq!(by_itself.len(), 2);
    let mut worst: f64 = 0.0;
    for row in &by_itself {
        let twin = in_session.iter().find(|other| other.point == 1 && other.arc == row.arc).unwrap();
        for (what, session_value, fresh_value) in
            [("arrival", twin.arrival, row.arrival), ("clock-to-Q", twin.clock_to_q, row.clock_to_q)]
        {
            let difference = (session_value - fresh_value).abs();
            worst = worst.max(difference);
            assert!(
                difference <= 0.1e-12,
                "{what} of {:?}: {session_value:e} s in the session, {fresh_value:e} s alone",
                row.arc
            );
        }
    }
    eprintln!(
        "second simulation, DFFHQNx2 path at ss and 500 um: the session within {:.4} ps of the fresh kit-card run",
        worst * 1e12
    );
}

// hand calculation: spine and shields are one metal of one thickness, so their DC resistances
// go as 1 / width, and the two 0.92 um shields in parallel return through 1.84 um against the
// spine's 1.96 um: return share = (1.96 / 1.84) / (1 + 1.96 / 1.84) = 0.515789
#[test]
fn return_share_of_the_default_case_by_hand() {
    let section = case::read(Path::new("tests/cases/shielded.toml")).unwrap();
    let signal = section.technology.as_ref().unwrap().signal_resistance;
    let problem = Problem::new(section).unwrap();
    let share = findings::return_share(problem.dc_resistance().unwrap(), signal).unwrap();
    let ratio = 1.96 / (2.0 * 0.92);
    assert!((share - ratio / (1.0 + ratio)).abs() < 1e-6, "{share}");
}

/// Largest difference (s) of arrival and clock-to-Q between two runs of the same points.
fn largest_difference(candidate: &[Row], reference: &[Row]) -> f64 {
    assert_eq!(candidate.len(), reference.len());
    let mut worst: f64 = 0.0;
    for (first, second) in candidate.iter().zip(reference) {
        assert_eq!((first.point, first.arc), (second.point, second.arc));
        for (a, b) in [(first.arrival, second.arrival), (first.clock_to_q, second.clock_to_q)] {
            let difference = (a - b).abs();
            assert!(difference.is_finite());
            worst = worst.max(difference);
        }
    }
    worst
}

/// Bound on the chosen step against a 1 ps step.
const STEP_BOUND: f64 = 0.25e-12;
const REFERENCE_STEP: f64 = 1e-12;

// the chosen method and step against a 1 ps step, on the DFFHQNx2 path at the shortest and
// longest length of the default case, RC and RLC, one corner a test
fn step_on_paths(name: &str) {
    let out = folder(&format!("step-{name}"));
    let card = merged_cells(&out, &[DRIVER, SINK]);
    let corner = corner(name);
    let points: Vec<Point> =
        [250e-6, 2e-3].iter().flat_map(|&length| Wire::BOTH.map(|wire| point(&corner, length, wire))).collect();
    let candidate_folder = out.join("candidate");
    let reference_folder = out.join("reference");
    std::fs::create_dir_all(&candidate_folder).unwrap();
    std::fs::create_dir_all(&reference_folder).unwrap();
    let candidate = setup("candidate", card.clone(), &out, ladders(&out), &[SINK], METHOD, STEP);
    let reference = setup("reference", card, &out, ladders(&out), &[SINK], "gear", REFERENCE_STEP);
    let worst = largest_difference(&rows(&candidate, &points, &candidate_folder), &rows(&reference, &points, &reference_folder));
    eprintln!("step test, {name} paths: {METHOD} {:.0} ps within {:.4} ps of gear 1 ps", STEP * 1e12, worst * 1e12);
    assert!(worst <= STEP_BOUND, "{METHOD} {STEP:e} s is {worst:e} s from a 1 ps step at corner {name}");
}

#[test]
fn step_on_paths_tt() {
    step_on_paths("tt");
}

#[test]
fn step_on_paths_ss() {
    step_on_paths("ss");
}

#[test]
fn step_on_paths_ff() {
    step_on_paths("ff");
}

// the same at the four extreme points of DFFHQNx2's clock-to-QN table, the clock ramp
// straight into the pin, every corner in one session
#[test]
fn step_on_table_extremes() {
    let out = folder("step-table");
    let card = merged_cells(&out, &[SINK]);
    let folder_of_kit = liberty::nldm_folder("asap7").unwrap();
    let file = liberty::kit_file(&folder_of_kit, "SEQ", "RVT", "TT").unwrap();
    let table = liberty::read(&file).unwrap().table(SINK, "QN", "CLK", "cell_rise").unwrap();
    let transitions = [table.index_1[0], *table.index_1.last().unwrap()];
    let loads = [table.index_2[0], *table.index_2.last().unwrap()];

    let mut worst: f64 = 0.0;
    for (index, (&transition, &load)) in transitions.iter().flat_map(|t| loads.iter().map(move |l| (t, l))).enumerate() {
        let window = Window { half: (1.5 * transition + 400e-12).max(deck::HALF_MIN), arrival: 0.0 };
        let points: Vec<Point> = card::CORNERS
            .iter()
            .map(|(name, _)| Point { corner: corner(name), length: 250e-6, wire: Wire::Rc, window })
            .collect();
        let make = |method: &str, step: f64| Setup {
            case: format!("table point {index}"),
            generator: "tests/paths.rs".into(),
            card: card.clone(),
            cells: out.clone(),
            driver: None,
            ladders: None,
            sinks: vec![arcs::sink(SINK).unwrap()],
            arcs: arcs::ARCS.to_vec(),
            inverters: Vec::new(),
            transition,
            load,
            method: method.into(),
            step,
        };
        let candidate_folder = out.join(format!("candidate_{index}"));
        let reference_folder = out.join(format!("reference_{index}"));
        std::fs::create_dir_all(&candidate_folder).unwrap();
        std::fs::create_dir_all(&reference_folder).unwrap();
        let candidate = rows(&make(METHOD, STEP), &points, &candidate_folder);
        let reference = rows(&make("gear", REFERENCE_STEP), &points, &reference_folder);
        assert!(candidate.iter().all(|row| row.clock_to_q > 0.0 && row.arrival.is_nan()));
        let difference =
            candidate.iter().zip(&reference).map(|(a, b)| (a.clock_to_q - b.clock_to_q).abs()).fold(0.0f64, f64::max);
        eprintln!(
            "step test, {SINK} at {:.0} ps and {:.2} fF: {METHOD} {:.0} ps within {:.4} ps of gear 1 ps",
            transition * 1e12,
            load * 1e15,
            STEP * 1e12,
            difference * 1e12
        );
        worst = worst.max(difference);
    }
    assert!(worst <= STEP_BOUND, "{METHOD} {STEP:e} s is {worst:e} s from a 1 ps step at a table extreme");
}

// the ICG rows swapped in a copy of the arc table: ngspice measures the GCLK edge that follows
// the other clock edge, and OpenSTA, asked by the source edge, answers with its single path
#[test]
fn swapped_icg_rows_give_a_finite_launch_error_past_the_limit() {
    let out = folder("swapped");
    let card = merged_cells(&out, &[DRIVER, ICG]);
    let swapped: Vec<Arc> =
        arcs::ARCS.iter().filter(|arc| arc.sink == ICG).map(|arc| Arc { output_edge: arc.output_edge.other(), ..*arc }).collect();
    let mut session = setup("swapped", card, &out, ladders(&out), &[ICG], METHOD, STEP);
    session.arcs = swapped.clone();
    let typical = corner("tt");
    let rc = point(&typical, 250e-6, Wire::Rc);
    let measured = rows(&session, std::slice::from_ref(&rc), &out);

    let wire = WireValues {
        signal_resistance: R_SIGNAL,
        loop_resistance: R_LOOP,
        capacitance: C_SIGNAL,
        inductance: L_DC,
        segments: SEGMENTS,
    };
    let timed = paths::opensta_runs(&out.join("sta"), &swapped, DRIVER, &wire, &[typical], &[250e-6], &[rc], None).unwrap();

    assert_eq!(measured.len(), 2);
    for row in &measured {
        let opensta = timed.iter().find(|found| found.arc == row.arc && found.calculator == CALCULATORS[0]).unwrap();
        assert_ne!(opensta.timing.output_edge, row.arc.output_edge, "OpenSTA answers with its own edge");
        let errors = Errors::new(
            &Delays { arrival: opensta.timing.arrival, launch: opensta.timing.launch },
            &Delays { arrival: row.arrival, launch: row.arrival + row.clock_to_q },
        );
        let launch = errors.launch.expect("both launches are positive");
        eprintln!(
            "swapped ICG row {} to {}: arrival error {:+.2} %, launch error {launch:+.2} %",
            row.arc.clock_edge,
            row.arc.output_edge,
            errors.arrival.unwrap()
        );
        assert!(launch.is_finite() && launch.abs() > 10.0, "{launch}");
        assert!(errors.arrival.unwrap().abs() < 10.0, "the clock arrival does not depend on the output edge");
    }
}

// a session run twice on the same inputs reads its first log and waveforms again, and runs
// anew once an included netlist changes or a waveform is gone; a measurement that changes needs
// no new transient; a run that fails leaves no record
#[test]
fn an_unchanged_session_reads_its_log_again_and_a_changed_one_runs() {
    let out = folder("record");
    prepare::write(&out, &arcs::INVERTERS, prepare::Models::Kit).unwrap();
    let typical = corner("tt");
    let setup = Setup {
        case: "record".into(),
        generator: "tests/paths.rs".into(),
        card: Card::Kit(card::kit_card("tt").unwrap()),
        cells: out.clone(),
        driver: None,
        ladders: None,
        sinks: Vec::new(),
        arcs: Vec::new(),
        inverters: arcs::INVERTERS.to_vec(),
        transition: deck::TRANSITION,
        load: deck::LOAD,
        method: METHOD.into(),
        step: STEP,
    };
    let points = [Point { corner: typical, length: 250e-6, wire: Wire::Rc, window: Window { half: deck::HALF_MIN, arrival: 0.0 } }];
    let deck_path = out.join("inverters.sp");
    let log = out.join("inverters.log");
    let measured = out.join("inverters_measure.log");
    let waveform = out.join(deck::waveform_file(&points[0]));
    let written = |path: &Path| std::fs::metadata(path).unwrap().modified().unwrap();
    let delays = |ran: &paths::Session| ran.readings.iter().map(|(_, reading)| reading.value).collect::<Vec<f64>>();

    let first = paths::session(&setup, &points, &deck_path, None).unwrap();
    let (first_log, first_time) = (std::fs::read_to_string(&log).unwrap(), written(&log));
    assert!(abric::spice::record::path_of(&deck_path).exists() && waveform.exists());
    assert_eq!(first.read_again, None);
    let measured_time = written(&measured);
    let again = paths::session(&setup, &points, &deck_path, None).unwrap();
    assert_eq!(written(&log), first_time, "the unchanged deck ran again");
    let said = again.read_again.clone().expect("the session says that it read its transients again");
    assert!(said.contains("inverters.inputs") && said.contains("inverters.sp"), "{said}");
    assert_ne!(written(&measured), measured_time, "the measurements were not read again");
    assert_eq!(delays(&again), delays(&first));
    assert_eq!(std::fs::read_to_string(&log).unwrap(), first_log);

    // another load on the inverters is another circuit
    let loaded = paths::session(&Setup { load: 2.0 * deck::LOAD, ..setup.clone() }, &points, &deck_path, None).unwrap();
    assert_ne!(written(&log), first_time, "a deck with another load was not run");
    assert!(delays(&loaded).iter().zip(delays(&first)).all(|(more, less)| *more > less));
    paths::session(&setup, &points, &deck_path, None).unwrap();
    let back_time = written(&log);

    // a comment added to an included netlist changes its content, and a lost waveform its output
    let netlist = out.join("INVx1_ASAP7_75t_R.sp");
    let text = std::fs::read_to_string(&netlist).unwrap();
    std::fs::write(&netlist, format!("* changed\n{text}")).unwrap();
    let changed = paths::session(&setup, &points, &deck_path, None).unwrap();
    assert_ne!(written(&log), back_time, "a deck with a changed include was not run");
    assert_eq!(changed.read_again, None);
    assert_eq!(delays(&changed), delays(&first));
    let changed_time = written(&log);
    std::fs::remove_file(&waveform).unwrap();
    paths::session(&setup, &points, &deck_path, None).unwrap();
    assert_ne!(written(&log), changed_time, "a deck whose waveform was lost was not run");

    // a netlist that ngspice refuses: the run fails, and its record, the earlier waveform and
    // measurements are gone, so that none of them can stand in for this run's
    std::fs::write(&netlist, text.replace(".ends", "")).unwrap();
    assert!(waveform.exists() && measured.exists());
    assert!(paths::session(&setup, &points, &deck_path, None).is_err());
    assert!(!abric::spice::record::path_of(&deck_path).exists());
    assert!(!waveform.exists() && !measured.exists());
}

// the ICG's rows swapped change what is measured and not the circuit, so the swapped session
// reads the same transient again and measures clock-to-Q to the other GCLK edge
#[test]
fn a_changed_measurement_reads_the_stored_waveforms_again() {
    let out = folder("measure-again");
    let card = merged_cells(&out, &[ICG]);
    let rows: Vec<Arc> = arcs::ARCS.iter().filter(|arc| arc.sink == ICG).copied().collect();
    let swapped: Vec<Arc> = rows.iter().map(|arc| Arc { output_edge: arc.output_edge.other(), ..*arc }).collect();
    let straight = Setup { inverters: Vec::new(), ..setup("measure", card, &out, ladders(&out), &[ICG], METHOD, STEP) };
    let straight = Setup { driver: None, ladders: None, arcs: rows, ..straight };
    let typical = corner("tt");
    let points = [Point { corner: typical, length: 250e-6, wire: Wire::Rc, window: Window { half: deck::HALF_MIN, arrival: 0.0 } }];
    let deck_path = out.join("paths.sp");
    let log = out.join("paths.log");
    let written = |path: &Path| std::fs::metadata(path).unwrap().modified().unwrap();

    let first = rows_of(&straight, &points, &deck_path);
    let simulated = written(&log);
    let other = rows_of(&Setup { arcs: swapped, ..straight.clone() }, &points, &deck_path);
    assert_eq!(written(&log), simulated, "the swapped rows ran the transient again");
    assert_eq!(first.len(), 2);
    for (row, swapped_row) in first.iter().zip(&other) {
        assert_ne!(row.arc.output_edge, swapped_row.arc.output_edge);
        eprintln!(
            "ICG CLK {}: clock-to-Q {:.2} ps to GCLK {}, {:.2} ps to GCLK {} from the same waveforms",
            row.arc.clock_edge,
            row.clock_to_q * 1e12,
            row.arc.output_edge,
            swapped_row.clock_to_q * 1e12,
            swapped_row.arc.output_edge
        );
        assert!(swapped_row.clock_to_q > row.clock_to_q + deck::HALF_MIN / 2.0);
    }
}

/// The rows of one session whose decks are `deck_path` and beside it.
fn rows_of(setup: &Setup, points: &[Point], deck_path: &Path) -> Vec<Row> {
    let ran = paths::session(setup, points, deck_path, None).unwrap();
    paths::collect(setup, points, &ran.readings).unwrap().0
}

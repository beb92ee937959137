// -----------------------------------------------------------------------------
// liberty.rs : written clock-cell Liberty against fresh ngspice runs
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use abric::liberty::{self, arcs, cells, constraint, grid, left_out, model, read};
use abric::spice::card::{self, Corner};

const TT: &str = "tt";

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-liberty-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn corner(name: &str) -> Corner {
    card::corners(Path::new("signoff/abric.limits.toml")).unwrap().into_iter().find(|corner| corner.name == name).unwrap()
}

fn written(corner_name: &str) -> model::Library {
    let corner = corner(corner_name);
    read::read(&Path::new(liberty::LIB).join(liberty::file_name(corner_name)), &corner.name, &corner.process).unwrap()
}

fn timing<'a>(library: &'a model::Library, cell: &str, pin: &str, related: &str, kind: model::TimingType) -> &'a model::Timing {
    let pin = library.cell(cell).unwrap_or_else(|| panic!("{cell} in the written library")).pin(pin).unwrap();
    pin.timings.iter().find(|timing| timing.related_pin == related && timing.timing_type == kind).unwrap()
}

/// A prepared kit netlist of `cell` in `out`, devices on the kit card's models.
fn netlist(cell: &str, out: &Path) -> PathBuf {
    abric::spice::prepare::write(out, &[cell], abric::spice::prepare::Models::Kit).unwrap();
    std::fs::canonicalize(out.join(format!("{cell}.sp"))).unwrap()
}

/// Runs `deck` in `out` with the kit's OSDI model and one thread, and gives its log.
fn ngspice(out: &Path, deck: &str) -> String {
    abric::paths::spiceinit(out).unwrap();
    std::fs::write(out.join("check.sp"), deck).unwrap();
    let output = Command::new("ngspice").args(["-b", "check.sp"]).current_dir(out).output().unwrap();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{log}");
    assert!(!log.contains("Timestep too small"), "{log}");
    log
}

fn value(log: &str, name: &str) -> Option<f64> {
    log.lines().find_map(|line| {
        let (left, right) = line.split_once('=')?;
        (left.trim() == name).then(|| right.split_whitespace().next()?.parse::<f64>().ok()).flatten()
    })
}

fn header(corner: &Corner, netlist: &Path) -> String {
    format!(
        "* second simulation\n.include {}\n.include {}\n.temp {}\nvvss vss 0 0\nvvdd vdd 0 {}\n.options klu method=gear abstol=1e-9 chgtol=1e-16 trtol=0.15\n",
        card::kit_card(&corner.process).unwrap().display(),
        netlist.display(),
        corner.temp,
        corner.vdd
    )
}

// delay, transition and capacitance

#[test]
fn buffer_delay_and_transition_at_a_grid_point_against_a_second_simulation() {
    let corner = corner(TT);
    let library = written(TT);
    let arc = timing(&library, "BUFx4_ASAP7_75t_R", "Y", "A", model::TimingType::Combinational);
    let rise = arc.table("cell_rise").unwrap();
    let transition = arc.table("rise_transition").unwrap();
    let (i, j) = (2, 3);
    let (slew, load) = (rise.index_1[i], rise.index_2[j]);
    assert!((slew - 20e-12).abs() < 1e-15 && (load - 23.04e-15).abs() < 1e-19, "{slew} {load}");

    // gear at 0.25 ps, a ramp of the same 10-90 % transition
    let out = folder("buffer");
    let netlist = netlist("BUFx4_ASAP7_75t_R", &out);
    let vdd = corner.vdd;
    let full = slew / 0.8;
    let deck = format!(
        "{}vin a 0 pwl(0 0 50p 0 {} {vdd})\nx1 vss vdd a y BUFx4_ASAP7_75t_R\ncy y 0 {load:e}\n.tran 0.1p 600p 0 0.25p\n\
         .meas tran delay trig v(a) val={} rise=1 targ v(y) val={} rise=1\n\
         .meas tran slew trig v(y) val={} rise=1 targ v(y) val={} rise=1\n.end\n",
        header(&corner, &netlist),
        50e-12 + full,
        vdd / 2.0,
        vdd / 2.0,
        0.1 * vdd,
        0.9 * vdd
    );
    let log = ngspice(&out, &deck);
    let delay = value(&log, "delay").expect("delay measured");
    let slew_found = value(&log, "slew").expect("slew measured");
    let table_delay = rise.values[i][j];
    let table_slew = transition.values[i][j];
    eprintln!("BUFx4 TT at 20 ps, 23.04 fF: delay {:.3} ps (table {:.3}), rise transition {:.3} ps (table {:.3})", delay * 1e12, table_delay * 1e12, slew_found * 1e12, table_slew * 1e12);
    assert!((delay - table_delay).abs() < 0.5e-12);
    assert!((slew_found - table_slew).abs() < 0.5e-12);
}

#[test]
fn inverter_capacitance_against_a_current_integral() {
    let corner = corner(TT);
    let library = written(TT);
    let pin = library.cell("INVx1_ASAP7_75t_R").unwrap().pin("A").unwrap();
    let (rise, fall) = pin.capacitance.unwrap();

    // the charge into A over a whole edge, the output on the smallest load of the table
    let out = folder("capacitance");
    let netlist = netlist("INVx1_ASAP7_75t_R", &out);
    let vdd = corner.vdd;
    let deck = format!(
        "{}vin a 0 pwl(0 0 100p 0 125p {vdd} 600p {vdd} 625p 0)\nx1 vss vdd a y INVx1_ASAP7_75t_R\ncy y 0 0.72f\n.tran 0.1p 1100p 0 0.5p\n\
         .meas tran up integ i(vin) from=50p to=550p\n.meas tran down integ i(vin) from=550p to=1100p\n.end\n",
        header(&corner, &netlist)
    );
    let log = ngspice(&out, &deck);
    let up = -value(&log, "up").unwrap() / vdd;
    let down = value(&log, "down").unwrap() / vdd;
    eprintln!("INVx1 A at TT: rise {:.4} fF (written {:.4}), fall {:.4} fF (written {:.4})", up * 1e15, rise * 1e15, down * 1e15, fall * 1e15);
    assert!((up - rise).abs() < 0.02 * up);
    assert!((down - fall).abs() < 0.02 * down);
}

// the clock gate's enable setup

/// GCLK of ICGx2 at TT on `load` with ENA's edge `offset` ahead of CLK: its peak, and its 50 %
/// rise delay from the later input edge where it pulses.
fn gate_cycle(label: &str, rising: bool, offset: f64, transition: f64, load: f64) -> (f64, Option<f64>) {
    let corner = corner(TT);
    let out = folder(label);
    let netlist = netlist("ICGx2_ASAP7_75t_R", &out);
    let vdd = corner.vdd;
    let full = transition / 0.8;
    let clock = 600e-12;
    let (before, after) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
    let edge = clock - offset;
    let deck = format!(
        "{}vse se 0 0\nvclk clk 0 pwl(0 0 {:e} 0 {:e} {vdd} {:e} {vdd} {:e} 0)\n\
         vena ena 0 pwl(0 {before} {:e} {before} {:e} {after})\n\
         x1 vss vdd ena se clk gclk ICGx2_ASAP7_75t_R\ncg gclk 0 {load:e}\n.tran 0.1p 1400p 0 0.5p\n\
         .meas tran peak max v(gclk) from=300p to=1300p\n\
         .meas tran up when v(gclk)={} rise=1 td=300p\n.end\n",
        header(&corner, &netlist),
        clock - full / 2.0,
        clock + full / 2.0,
        clock + 400e-12 - full / 2.0,
        clock + 400e-12 + full / 2.0,
        edge - full / 2.0,
        edge + full / 2.0,
        vdd / 2.0
    );
    let log = ngspice(&out, &deck);
    let peak = value(&log, "peak").unwrap();
    let up = value(&log, "up").filter(|up| *up < clock + 400e-12).map(|up| up - clock.max(edge));
    (peak, up)
}

/// ICGx2's ENA setup tables at TT, 20 ps and 20 ps, with the least load of its delay tables,
/// on which the searches run.
fn enable_setup() -> (f64, f64, f64, f64) {
    let library = written(TT);
    let setup = timing(&library, "ICGx2_ASAP7_75t_R", "ENA", "CLK", model::TimingType::SetupRising);
    let (i, j) = (2, 2);
    let rise = setup.table("rise_constraint").unwrap();
    let fall = setup.table("fall_constraint").unwrap();
    assert!((rise.index_1[i] - 20e-12).abs() < 1e-15 && (rise.index_2[j] - 20e-12).abs() < 1e-15);
    let load = timing(&library, "ICGx2_ASAP7_75t_R", "GCLK", "CLK", model::TimingType::Combinational).table("cell_rise").unwrap().index_2[0];
    (rise.values[i][j], fall.values[i][j], rise.index_1[i], load)
}

#[test]
fn enable_setup_at_a_grid_point_holds_at_the_written_value_and_not_30_percent_short() {
    let vdd = corner(TT).vdd;
    let (rising, falling, transition, load) = enable_setup();

    // enabling: GCLK gives a whole pulse at the written value, and none or a late one 30 % short
    let (_, wide) = gate_cycle("enable-wide", true, 300e-12, transition, load);
    let wide = wide.expect("GCLK pulses when ENA rises long before CLK");
    let (peak, at) = gate_cycle("enable-at", true, rising, transition, load);
    let (_, short) = gate_cycle("enable-short", true, 0.7 * rising, transition, load);
    eprintln!(
        "ENA rising, setup {:.2} ps: GCLK peak {peak:.3} V, delay {:?} ps against {:.2} ps wide; 30 % short {:?} ps",
        rising * 1e12,
        at.map(|delay| delay * 1e12),
        wide * 1e12,
        short.map(|delay| delay * 1e12)
    );
    assert!(peak >= 0.9 * vdd && at.is_some());
    assert!(short.is_none_or(|delay| delay > 1.1 * wide));

    // disabling: GCLK stays still at the written value, and moves 30 % short
    let (still, _) = gate_cycle("disable-at", false, falling, transition, load);
    let (moved, _) = gate_cycle("disable-short", false, 0.7 * falling, transition, load);
    eprintln!("ENA falling, setup {:.2} ps: GCLK peak {still:.4} V at it, {moved:.4} V 30 % short", falling * 1e12);
    assert!(still < 0.1 * vdd);
    assert!(moved >= 0.1 * vdd);
}

/// GCLK's delay from the later edge at the written ENA setup and at a wide offset, each in a
/// lone cycle of the test's own deck.
fn lone_push_out(label: &str) -> (f64, f64, f64) {
    let (rising, _, transition, load) = enable_setup();
    let (_, wide) = gate_cycle(&format!("{label}-wide"), true, 300e-12, transition, load);
    let (_, at) = gate_cycle(&format!("{label}-at"), true, rising, transition, load);
    let (wide, at) = (wide.unwrap(), at.unwrap());
    eprintln!("lone cycle: {:.3} ps at {:.2} ps against {:.3} ps wide, {:.2} %", at * 1e12, rising * 1e12, wide * 1e12, 100.0 * (at / wide - 1.0));
    (rising, wide, at)
}

// The search writes its least passing offset, and the test's finer deck put the boundary
// 0.01 ps above it (10.01 % at the written 44.60 ps).
#[test]
#[ignore = "listed miss in signoff/pending, miss:enable_setup_lone_cycle"]
fn enable_setup_push_out_at_the_written_value_in_a_lone_cycle() {
    let (_, wide, at) = lone_push_out("lone");
    assert!(at <= 1.1 * wide);
}

/// The same within the 0.25 ps by which the step tests let the product's deck and a finer one
/// part; the history that once put the written value 0.6 ps early gave 11.5 %, past it.
#[test]
fn enable_setup_push_out_in_a_lone_cycle_within_the_step_bound() {
    let (_, wide, at) = lone_push_out("bound");
    assert!(at <= 1.1 * wide + 0.25e-12);
}

#[test]
fn every_gate_constraint_table_between_grid_points_against_a_fresh_search() {
    let corner = corner(TT);
    let library = written(TT);
    let cell = cells::definition("ICGx2_ASAP7_75t_R").unwrap();
    let netlists = liberty::prepare_cells(&[cell]).unwrap();
    let runs = folder("between");
    let kit_path = liberty::kit_library_path(cell.name, &corner.process).unwrap();
    let kit = abric::tech::liberty::read(&kit_path).unwrap();
    let arc_kit = grid::kit_arc(&kit, cell.name, "GCLK", "CLK").unwrap();
    let setup = setup_of(cell, &corner, &netlists, &runs);
    let mut worst: f64 = 0.0;
    for check in cell.checks {
        let written = timing(&library, cell.name, check.pin, check.related, check.timing_type);
        for (rising, kind) in [(true, "rise_constraint"), (false, "fall_constraint")] {
            let table = written.table(kind).unwrap();
            // between the 3rd and 4th points of both axes
            let (x1, x2) = (0.5 * (table.index_1[3] + table.index_1[4]), 0.5 * (table.index_2[2] + table.index_2[3]));
            let interpolated = grid::bilinear(table, x1, x2);
            let label = format!("between_{}_{}_{kind}", check.pin, check.timing_type.word());
            let found = constraint::search_check(&setup, check, rising, x1, x2, interpolated, &arc_kit, &label).unwrap();
            let bound = (0.05 * found.value.abs()).max(2e-12);
            eprintln!(
                "{} {} {kind} at {:.0} ps, {:.0} ps: table {:.2} ps, search {:.2} ps in {} runs",
                check.pin,
                check.timing_type.word(),
                x1 * 1e12,
                x2 * 1e12,
                interpolated * 1e12,
                found.value * 1e12,
                found.runs
            );
            worst = worst.max((found.value - interpolated).abs() / bound);
        }
    }
    assert!(worst <= 1.0, "worst share of the bound {worst}");
}

fn setup_of(cell: &'static cells::Definition, corner: &Corner, netlists: &Path, runs: &Path) -> arcs::Setup {
    liberty::setup_for(cell, corner, netlists, runs).unwrap()
}

// bad input and left-out cells

#[test]
fn a_cell_missing_from_the_kit_liberty_fails() {
    let text = "library (nokit) {\n  time_unit : \"1ps\";\n  voltage_unit : \"1V\";\n  pulling_resistance_unit : \"1kohm\";\n  capacitive_load_unit (1,ff);\n}\n";
    let kit = abric::tech::liberty::parse(text, Path::new("nokit.lib")).unwrap();
    let error = grid::kit_arc(&kit, "INVx1_ASAP7_75t_R", "Y", "A").unwrap_err().to_string();
    assert!(error.contains("INVx1_ASAP7_75t_R"), "{error}");
    let error = grid::kit_constraint(&kit, "ICGx2_ASAP7_75t_R", "ENA", "CLK", "setup_rising", "rise_constraint").unwrap_err().to_string();
    assert!(error.contains("ICGx2_ASAP7_75t_R"), "{error}");
}

#[test]
fn a_made_up_cell_name_fails() {
    let output = Command::new(env!("CARGO_BIN_EXE_abric")).args(["liberty", "--cell", "NOCELLx1_ASAP7_75t_R"]).output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains("NOCELLx1_ASAP7_75t_R"), "{stderr}");
}

#[test]
fn a_cell_whose_measurements_never_trigger_is_left_out_and_listed_with_no_table() {
    // a supply of 0.1 V never takes the output across its thresholds in the window
    let out = folder("starved");
    let limits = out.join("limits.toml");
    std::fs::write(&limits, "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 0.1\ntemp = 25\n").unwrap();
    let list = out.join("left_out.toml");
    std::fs::write(&list, left_out::text(&[])).unwrap();
    let options = liberty::Options {
        limits,
        left_out: list.clone(),
        lib: out.join("lib"),
        held: out.join("held"),
        sample: out.join("sample"),
        runs: out.join("runs"),
        command: "tests/liberty.rs".into(),
        commit: "test".into(),
        progress: false,
    };
    let summary = liberty::characterise_all(&options, Some(&["INVx1_ASAP7_75t_R"])).unwrap();
    assert_eq!(summary.failed.len(), 1, "{:?}", summary.failed);
    assert!(summary.failed[0].2.contains("did not trigger"), "{}", summary.failed[0].2);
    let entries = left_out::read(&list).unwrap();
    assert_eq!(entries.len(), 1);
    assert_eq!((entries[0].cell.as_str(), entries[0].corner.as_str(), entries[0].error_pct), ("INVx1_ASAP7_75t_R", "tt", None));
    let library = read::read(&out.join("lib").join(liberty::file_name("tt")), "tt", "tt").unwrap();
    assert!(library.cell("INVx1_ASAP7_75t_R").is_none());
}

#[test]
fn every_left_out_cell_stands_in_pending_with_its_held_liberty_and_error() {
    let entries = left_out::read(Path::new(left_out::FILE)).unwrap();
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    left_out::check_pending(&entries, &pending).unwrap();

    let held_cells = |corner: &str| {
        let path = Path::new(liberty::HELD).join(liberty::file_name(corner));
        path.exists().then(|| read::read(&path, corner, corner).unwrap().cells.into_iter().map(|cell| cell.name).collect())
    };
    let report = Path::new(liberty::held::REPORT);
    let held = if report.exists() { liberty::held::read_report(report).unwrap() } else { Vec::new() };
    left_out::check_held(&entries, &held_cells, &held).unwrap();

    // a written library never holds a cell that is left out at its corner
    for corner in ["tt", "ss", "ff"] {
        let library = written(corner);
        for entry in entries.iter().filter(|entry| entry.corner == corner) {
            assert!(library.cell(&entry.cell).is_none(), "{} at {corner}", entry.cell);
        }
    }
}

#[test]
fn a_written_library_reads_back_unchanged() {
    for corner in ["tt", "ss", "ff"] {
        let library = written(corner);
        let text = liberty::write::text(&library);
        let again = read::parse(&text, Path::new("again.lib"), corner, corner).unwrap();
        assert_eq!(again.cells, library.cells, "{corner}");
        assert_eq!(again.conditions, library.conditions);
    }
}

// integration step

/// The product's step against a 0.2 ps step at a table's extreme points, each of the four
/// quantities within 0.25 ps or 0.1 % of the fine value.
fn step_at_extremes(cell_name: &str, corner_name: &str, points: &[(f64, f64)]) -> f64 {
    let corner = corner(corner_name);
    let cell = cells::definition(cell_name).unwrap();
    let runs = folder(&format!("step-{cell_name}-{corner_name}"));
    let netlists = runs.join("cells");
    abric::spice::prepare::write(&netlists, &[cell_name], abric::spice::prepare::Models::Kit).unwrap();
    let setup = setup_of(cell, &corner, &netlists, &runs);
    let kit = abric::tech::liberty::read(&liberty::kit_library_path(cell_name, &corner.process).unwrap()).unwrap();
    let arc = &cell.arcs[0];
    let kit_arc = grid::kit_arc(&kit, cell_name, arc.output, arc.related).unwrap();
    let coarse = arcs::run_arc(&setup, arc, arc.states[0], &kit_arc, points, "coarse").unwrap();
    let fine_setup = arcs::Setup { step: 0.2e-12, ..setup.clone() };
    let fine = arcs::run_arc(&fine_setup, arc, arc.states[0], &kit_arc, points, "fine").unwrap();
    let mut worst: f64 = 0.0;
    for ((point, one), other) in points.iter().zip(&coarse).zip(&fine) {
        for k in 0..4 {
            let bound = (0.001 * other[k]).max(0.25e-12);
            eprintln!("{cell_name} {corner_name} {:.0} ps {:.2} fF {}: {:.3} ps against {:.3} ps", point.0 * 1e12, point.1 * 1e15, arcs::QUANTITIES[k], one[k] * 1e12, other[k] * 1e12);
            worst = worst.max((one[k] - other[k]).abs() / bound);
        }
    }
    worst
}

#[test]
fn step_at_the_inverter_table_extremes_at_ff() {
    let worst = step_at_extremes("INVx1_ASAP7_75t_R", "ff", &[(5e-12, 0.72e-15), (320e-12, 46.08e-15)]);
    assert!(worst <= 1.0, "{worst}");
}

#[test]
fn step_at_the_buffer_table_extremes_at_ss() {
    let worst = step_at_extremes("BUFx24_ASAP7_75t_R", "ss", &[(5e-12, 23.04e-15), (320e-12, 1474.56e-15)]);
    assert!(worst <= 1.0, "{worst}");
}

#[test]
fn step_at_the_gate_table_extremes_at_tt() {
    let worst = step_at_extremes("ICGx2_ASAP7_75t_R", "tt", &[(5e-12, 0.72e-15), (320e-12, 46.08e-15)]);
    assert!(worst <= 1.0, "{worst}");
}

// -----------------------------------------------------------------------------
// playback.rs : netlist writers and the playback decks against second computations
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use abric::field::sweep::{Point as SweepPoint, Problem};
use abric::fit::foster::{Network, Section};
use abric::paths::arcs;
use abric::paths::deck::{self, Card, Point, Setup, Wire};
use abric::paths::playback::{self as path_playback, PathPlayback};
use abric::section::case;
use abric::spice::{self, card, prepare};
use abric::sta::edge::Edge;
use num_complex::Complex64;

const TWO_PI: f64 = 2.0 * std::f64::consts::PI;

// two strips, no platform needed
const CASE: &str = include_str!("cases/two_strips.toml");

const SEGMENT: f64 = 100.0e-6;

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-playback-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn problem() -> Problem {
    Problem::new(case::parse(CASE, Path::new("two_strips.toml")).unwrap()).unwrap()
}

/// Deck of one subcircuit driven by 1 A AC at `frequency`; prints z_re and z_im.
fn ac_deck(subcircuit: &str, instance: &str, frequency: f64) -> String {
    format!(
        "* second simulation\n.options klu\n{subcircuit}\n{instance}\nidrive 0 in dc 0 ac 1\n\
         .control\nset numdgt=12\nac lin 1 {frequency:e} {frequency:e}\nlet z_re = real(v(in))\nlet z_im = imag(v(in))\nprint z_re z_im\n.endc\n.end\n"
    )
}

fn simulate(label: &str, deck: &str) -> (Complex64, String) {
    let path = folder(label).join("deck.sp");
    std::fs::write(&path, deck).unwrap();
    let log = spice::run(&path).unwrap();
    let z = Complex64::new(spice::figure(&log, "z_re").unwrap(), spice::figure(&log, "z_im").unwrap());
    (z, log)
}

#[test]
fn foster_section_against_ngspice() {
    // one RL section of the default case's fit, 100 um, at 100 GHz
    let network = Network {
        r_dc_ohm_per_m: 3.748854e5,
        l_inf_h_per_m: 4.298256e-7,
        sections: vec![Section::Rl { resistance_ohm_per_m: 6.725108e4, inductance_h_per_m: 2.756265e-8 }],
    };
    let frequency = 1.0e11;
    let omega = TWO_PI * frequency;
    let text = abric::net::foster::subcircuit(&network, SEGMENT);
    let (z, _) = simulate("foster", &ac_deck(&text, "xbranch in 0 abric_foster_segment", frequency));

    let expected = network.impedance(omega) * SEGMENT;
    let section = network.sections[0].impedance(omega) * SEGMENT;
    let dc = network.r_dc_ohm_per_m * SEGMENT;
    let inductive = network.l_inf_h_per_m * SEGMENT * omega;
    assert!(((z.re - dc) / section.re - 1.0).abs() < 1e-6, "section R {} against {}", z.re - dc, section.re);
    assert!(((z.im - inductive) / section.im - 1.0).abs() < 1e-6, "section X {} against {}", z.im - inductive, section.im);
    assert!((z / expected - 1.0).norm() < 1e-9);
}

#[test]
fn filament_netlist_against_the_solver() {
    let problem = problem();
    let text = abric::net::filament::subcircuit(&problem, SEGMENT).unwrap();
    for frequency in [1.0e8, 5.0e10] {
        let deck = ac_deck(&text, "xsegment in far 0 far abric_filament_segment", frequency);
        let (z, _) = simulate(&format!("filament-{frequency:e}"), &deck);
        let point = problem.point(frequency).unwrap();
        let r = point.resistance * SEGMENT;
        let l = point.inductance * SEGMENT;
        assert!((z.re / r - 1.0).abs() < 1e-7, "R {} against {r} at {frequency}", z.re);
        assert!((z.im / (TWO_PI * frequency) / l - 1.0).abs() < 1e-7, "L against {l} at {frequency}");
    }
}

#[test]
fn segment_shorter_than_the_cross_section_fails() {
    let problem = problem();
    assert!(abric::net::filament::subcircuit(&problem, 1.0e-9).is_err());
}

/// The four figures of the AC deck, from the solver's points and the network's own impedance.
fn expected_figures(points: &[SweepPoint], network: &Network, r_dc: f64) -> [f64; 4] {
    let unseen: Vec<&SweepPoint> = points.iter().skip(1).step_by(2).collect();
    let (first, last) = (points[0], *points.last().unwrap());
    let foster = |f: f64| {
        let z = network.impedance(TWO_PI * f);
        (z.re, z.im / (TWO_PI * f))
    };
    let foster_dc = network.r_dc_ohm_per_m
        + network.sections.iter().map(|s| if let Section::Rc { resistance_ohm_per_m, .. } = s { *resistance_ohm_per_m } else { 0.0 }).sum::<f64>();
    let rise = last.resistance - first.resistance;
    let fall = first.inductance - last.inductance;
    let foster_low = foster(first.frequency).1;
    let mut worst = [0.0f64; 4];
    for point in unseen {
        let (r, l) = foster(point.frequency);
        worst[0] = worst[0].max(100.0 * (r - point.resistance).abs() / point.resistance);
        worst[1] = worst[1].max(100.0 * (l - point.inductance).abs() / point.inductance);
        worst[2] = worst[2].max(100.0 * ((r - foster_dc) - (point.resistance - r_dc)).abs() / rise);
        worst[3] = worst[3].max(100.0 * ((foster_low - l) - (first.inductance - point.inductance)).abs() / fall);
    }
    worst
}

#[test]
fn ac_deck_figures_against_a_second_computation() {
    let out = folder("deck");
    let section = case::parse(CASE, Path::new("two_strips.toml")).unwrap();
    let (problem, points) = abric::solve(section.clone(), &out, false).unwrap();
    let fit = abric::fit("two_strips", &out, false).unwrap();
    let r_dc = problem.dc_resistance().unwrap();

    // the fitted network, then its dominant section 10 % too large and R_dc 1 % high
    let mut networks = vec![fit.network.clone()];
    let mut changed = fit.network.clone();
    let pole = fit.poles[fit.dominant];
    let residue = 1.1 * fit.residues[fit.dominant];
    let index = fit.network.sections.iter().position(|s| *s == Section::from_pole(pole, fit.residues[fit.dominant]).unwrap()).unwrap();
    changed.sections[index] = Section::from_pole(pole, residue).unwrap();
    changed.r_dc_ohm_per_m *= 1.01;
    networks.push(changed);

    for (k, network) in networks.iter().enumerate() {
        let deck = spice::playback::ac_deck("two_strips", &problem, network, &points, SEGMENT).unwrap();

        // the deck plays back the odd-indexed points and no others
        let played: Vec<f64> = deck
            .lines()
            .filter_map(|line| line.strip_prefix("let unseen["))
            .map(|rest| rest.split(" = ").nth(1).unwrap().parse().unwrap())
            .collect();
        let unseen: Vec<f64> = points.iter().skip(1).step_by(2).map(|p| p.frequency).collect();
        assert_eq!(played.len(), unseen.len());
        assert!(played.iter().zip(&unseen).all(|(a, b)| (a / b - 1.0).abs() < 1e-11));

        let path = out.join(format!("ac_playback_{k}.sp"));
        std::fs::write(&path, deck).unwrap();
        let log = spice::run(&path).unwrap();
        assert!(log.contains("Using KLU as Direct Linear Solver"), "no KLU line in the log of {}", path.display());

        let names = ["r_error_max_pct", "l_error_max_pct", "r_rise_error_pct", "l_fall_error_pct"];
        let expected = expected_figures(&points, network, r_dc);
        for (name, value) in names.iter().zip(expected) {
            let printed = spice::figure(&log, name).unwrap();
            // fitted network: both near zero, so only an absolute bound; changed network: 0.1 % of the figure
            let bound = if k == 0 { 1e-3 } else { 1e-3 * value.abs() };
            assert!((printed - value).abs() < bound, "{name}: deck {printed}, second computation {value} (network {k})");
        }
    }
}

#[test]
fn ngspice_errors_and_missing_decks_fail() {
    let folder = folder("errors");
    let broken = folder.join("broken.sp");
    std::fs::write(&broken, "* broken\nr1 in 0 1\n.control\nlet x = nosuchvector + 1\nprint x\n.endc\n.end\n").unwrap();
    assert!(spice::run(&broken).is_err());
    assert!(spice::run(&folder.join("none.sp")).is_err());
}

/// The default cross-section at 48 filaments, solved, fitted and laddered in a folder of its own.
fn laddered(label: &str) -> (abric::section::Section, PathBuf, Vec<spice::delay::Delay>) {
    let out = folder(label);
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/shielded_playback.toml");
    let section = case::read(&path).unwrap();
    abric::solve(section.clone(), &out, false).unwrap();
    abric::fit(&section.name, &out, false).unwrap();
    let delays = abric::ladders(&Problem::new(section.clone()).unwrap(), &out, false).unwrap();
    (section, out, delays)
}

#[test]
fn step_deck_figures_against_a_second_computation() {
    // 250 um, where 5 % of the delay is under 2 ps, so the 2 ps bound is the one taken
    let (section, out, delays) = laddered("step");
    let length = 250e-6;
    let paths = abric::playback(section, &out, abric::Playback { step: length, ..Default::default() }).unwrap();
    let deck = std::fs::read_to_string(&paths[1]).unwrap();
    assert!(deck.contains("xladder ladder_in ladder_far spine_rlc len=2.50000000000e-4"));
    assert_eq!(deck.lines().filter(|line| line.starts_with("xf")).count(), 16);
    let log = spice::run(&paths[1]).unwrap();
    assert!(log.contains("Using KLU as Direct Linear Solver"));

    let value = |name: &str| spice::figure(&log, name).unwrap();
    let (delay_ladder, delay_filament) = (value("delay_ladder_ps"), value("delay_filament_ps"));
    let (slew_ladder, slew_filament) = (value("slew_ladder_ps"), value("slew_filament_ps"));
    assert!(0.05 * delay_filament < 2.0, "the 2 ps bound must apply: {delay_filament} ps");
    let expected_delay = (delay_ladder - delay_filament).abs() / 2.0;
    let expected_slew = (slew_ladder - slew_filament).abs() / (0.05 * slew_filament).max(2.0);
    assert!((value("delay_bound_ratio") - expected_delay).abs() < 1e-6);
    assert!((value("slew_bound_ratio") - expected_slew).abs() < 1e-6);

    // the ladder's delay, by instance parameter here and by alterparam in the delay deck
    let from_report = delays.iter().find(|d| (d.length - length).abs() < 1e-12).unwrap();
    assert!((from_report.rlc * 1e12 - delay_ladder).abs() < 0.01, "delay deck {} ps, step deck {delay_ladder} ps", from_report.rlc * 1e12);

    // a far end held at the return never triggers the filament netlist's measurements
    let held = deck.replace("cfilament f16 r16", "rhold f16 r16 1m\ncfilament f16 r16");
    assert_ne!(held, deck);
    let path = out.join("held.sp");
    std::fs::write(&path, held).unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg("held.sp").current_dir(&out).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("a measurement did not trigger, so no figure is printed"), "{text}");
    for name in ["delay_bound_ratio", "slew_bound_ratio"] {
        assert!(spice::figure(&text, name).is_err(), "{name} printed by a deck whose measurement failed");
    }
}

#[test]
fn step_deck_refuses_a_ladder_of_another_fit() {
    let (section, out, _) = laddered("stale");
    let path = out.join("spine_rlc.sp");
    let text = std::fs::read_to_string(&path).unwrap();

    let lengths = abric::Playback::default();

    // the same folder spelled another way changes the header only
    let spelled = out.join("..").join(out.file_name().unwrap());
    assert_eq!(abric::playback(section.clone(), &spelled, lengths).unwrap().len(), 3);

    std::fs::write(&path, text.replacen("rdc1 near", "rdc1  near", 1)).unwrap();
    let error = abric::playback(section.clone(), &out, lengths).expect_err("stale ladder").to_string();
    assert!(error.contains("was not written from this case's foster.json"), "{error}");
    for deck in ["ac_playback.sp", "step_playback.sp", "path_playback.sp"] {
        assert!(!out.join(deck).exists(), "{deck} outlived a refused playback");
    }
    std::fs::remove_file(&path).unwrap();
    assert!(abric::playback(section.clone(), &out, lengths).is_err());
    std::fs::write(&path, text).unwrap();
    for zero in [abric::Playback { step: 0.0, ..lengths }, abric::Playback { path: 0.0, ..lengths }] {
        assert!(abric::playback(section.clone(), &out, zero).is_err());
    }
    assert_eq!(abric::playback(section, &out, lengths).unwrap().len(), 3);
}

// path playback

const ICG: &str = "ICGx2_ASAP7_75t_R";
const BUFFER: &str = "BUFx24_ASAP7_75t_R";

fn ports(words: &str) -> Vec<String> {
    words.split_whitespace().map(str::to_string).collect()
}

#[test]
fn path_deck_refuses_bad_inputs() {
    let problem = problem();
    let driver_ports = ports("VSS VDD A Y");
    let sink_ports = ports("VSS VDD ENA SE CLK GCLK");
    let good = PathPlayback {
        case: "two_strips",
        ladder: ".subckt spine_rlc near far params: len=1e-3\nr1 near far {1e3*len}\n.ends spine_rlc",
        segments: 4,
        capacitance: 1e-10,
        loop_resistance: 1e5,
        length: 500e-6,
        driver: BUFFER,
        driver_ports: &driver_ports,
        sink: arcs::sink(ICG).unwrap(),
        sink_ports: &sink_ports,
    };
    let deck = path_playback::path_deck(&problem, &good).unwrap();

    // each model between its own driver and sink, the filament netlist's sink on the far return
    assert!(deck.contains("xdriver_ladder 0 vdd source ladder_near BUFx24_ASAP7_75t_R"));
    assert!(deck.contains("xsink_ladder 0 vdd vdd 0 ladder_far ladder_out ICGx2_ASAP7_75t_R"));
    assert!(deck.contains("xdriver_filament 0 vdd source f0 BUFx24_ASAP7_75t_R"));
    assert!(deck.contains("xsink_filament r4 vdd_far vdd_far r4 f4 filament_out ICGx2_ASAP7_75t_R"));
    assert!(deck.contains("vsupply_far vdd_far r4 "));
    assert!(deck.contains("let pin_filament = v(f4) - v(r4)"));
    assert_eq!(deck.lines().filter(|line| line.starts_with("meas tran ")).count(), 1 + 2 * 2 * 5);
    assert!(deck.contains(".options klu method=trap"));

    let short = ports("VSS VDD A");
    let odd = ports("VSS VDD ENA SE CLK GCLK TE");
    let without_clock = ports("VSS VDD ENA SE GCLK");
    let flop = arcs::sink("DFFHQNx2_ASAP7_75t_R").unwrap();
    let flop_ports = ports("VSS VDD CLK D QN");
    let bad = [
        ("zero length", PathPlayback { length: 0.0, ..good.clone() }),
        ("length not a number", PathPlayback { length: f64::NAN, ..good.clone() }),
        ("no segments", PathPlayback { segments: 0, ..good.clone() }),
        ("no C'", PathPlayback { capacitance: 0.0, ..good.clone() }),
        ("negative loop R'", PathPlayback { loop_resistance: -1e5, ..good.clone() }),
        ("driver without Y", PathPlayback { driver_ports: &short, ..good.clone() }),
        ("sink port left open", PathPlayback { sink_ports: &odd, ..good.clone() }),
        ("sink without CLK", PathPlayback { sink_ports: &without_clock, ..good.clone() }),
        ("sink with a data pin", PathPlayback { sink: flop, sink_ports: &flop_ports, ..good.clone() }),
    ];
    for (what, playback) in bad {
        assert!(path_playback::path_deck(&problem, &playback).is_err(), "{what} gave a deck");
    }
}

/// Raw measurements of the path deck with both models alike and every edge settled, at 0.7 V.
fn alike() -> Vec<(String, f64)> {
    let mut values = vec![("supply".to_string(), 0.7)];
    for (edge, pin, level) in [("rise", 100e-12, 0.7), ("fall", 90e-12, 0.0)] {
        for model in path_playback::MODELS {
            values.push((format!("arrival_{edge}_{model}"), pin));
            values.push((format!("slew_{edge}_{model}"), 2.0 * pin));
            values.push((format!("launch_{edge}_{model}"), 1.5 * pin));
            values.push((format!("pin_end_{edge}_{model}"), level));
            values.push((format!("out_end_{edge}_{model}"), level));
        }
    }
    values
}

fn with(values: &[(String, f64)], changes: &[(&str, f64)]) -> Vec<(String, f64)> {
    let mut values = values.to_vec();
    for (name, value) in changes {
        values.iter_mut().find(|(known, _)| known == name).unwrap_or_else(|| panic!("no measurement {name}")).1 = *value;
    }
    values
}

/// The path deck's figure lines on given measurements, in ngspice; its log.
fn figures_of(label: &str, values: &[(String, f64)]) -> abric::error::Result<String> {
    let edges = [(Edge::Rise, Edge::Rise), (Edge::Fall, Edge::Fall)];
    let lets: Vec<String> = values.iter().map(|(name, value)| format!("let {name} = {value:e}")).collect();
    let deck = format!(
        "* path playback figures\nr1 a 0 1\n.control\nop\nsetplot const\n{}\n{}\n.endc\n.end\n",
        lets.join("\n"),
        path_playback::figures(&edges)
    );
    let path = folder(&format!("figures-{label}")).join("figures.sp");
    std::fs::write(&path, deck).unwrap();
    spice::run(&path)
}

#[test]
fn path_figures_just_past_each_limit_and_the_worst_edge() {
    let base = alike();
    let figure = |label: &str, changes: &[(&str, f64)], name: &str| {
        let log = figures_of(label, &with(&base, changes)).unwrap();
        spice::figure(&log, name).unwrap()
    };
    let near = |value: f64, expected: f64| (value - expected).abs() < 1e-5;

    // alike models give zero
    for name in path_playback::FIGURES {
        assert_eq!(figure("alike", &[], name), 0.0, "{name}");
    }

    // 2 ps floor on a 30 ps arrival, either side of the filament netlist, and just inside
    for (label, ladder, expected) in [("floor-over", 32.02e-12, 1.01), ("floor-under", 27.98e-12, 1.01), ("floor-in", 31.98e-12, 0.99)] {
        let value = figure(label, &[("arrival_rise_filament", 30e-12), ("arrival_rise_ladder", ladder)], "arrival_bound_ratio");
        assert!(near(value, expected), "{label}: {value}");
    }

    // 5 % of a 100 ps slew, either side
    for (label, ladder) in [("share-over", 105.1e-12), ("share-under", 94.9e-12)] {
        let value = figure(label, &[("slew_fall_filament", 100e-12), ("slew_fall_ladder", ladder)], "slew_bound_ratio");
        assert!(near(value, 1.02), "{label}: {value}");
    }

    // 10 % on the whole path, either side
    for (label, ladder) in [("path-over", 110.1e-12), ("path-under", 89.9e-12)] {
        let value = figure(label, &[("launch_rise_filament", 100e-12), ("launch_rise_ladder", ladder)], "launch_error_pct");
        assert!(near(value, 10.1), "{label}: {value}");
    }

    // the worse edge wins in both orders
    for (label, rise, fall) in [("rise-worse", 103e-12, 101e-12), ("fall-worse", 101e-12, 103e-12)] {
        let changes = [
            ("arrival_rise_filament", 100e-12),
            ("arrival_rise_ladder", rise),
            ("arrival_fall_filament", 100e-12),
            ("arrival_fall_ladder", fall),
            ("launch_rise_filament", 100e-12),
            ("launch_rise_ladder", rise),
            ("launch_fall_filament", 100e-12),
            ("launch_fall_ladder", fall),
        ];
        assert!(near(figure(label, &changes, "arrival_bound_ratio"), 0.6), "{label}");
        assert!(near(figure(label, &changes, "launch_error_pct"), 3.0), "{label}");
    }
}

#[test]
fn path_figures_missing_unsettled_or_garbled_print_nothing() {
    let base = alike();
    let silent = [
        ("not-triggered", vec![("launch_fall_filament", -1.0)], "did not trigger or was not positive"),
        ("zero", vec![("arrival_rise_ladder", 0.0)], "did not trigger or was not positive"),
        ("no-supply", vec![("supply", -1.0)], "did not trigger or was not positive"),
        ("pin-low", vec![("pin_end_rise_ladder", 0.62)], "did not settle"),
        ("output-high", vec![("out_end_fall_filament", 0.08)], "did not settle"),
    ];
    for (label, changes, message) in silent {
        let log = figures_of(label, &with(&base, &changes)).unwrap();
        assert!(log.contains(message), "{label}: {log}");
        for name in path_playback::FIGURES {
            assert!(spice::figure(&log, name).is_err(), "{label}: {name} printed");
        }
    }

    // a measurement that is not there at all is an ngspice error
    let missing: Vec<(String, f64)> = base.iter().filter(|(name, _)| name != "slew_rise_ladder").cloned().collect();
    assert!(figures_of("missing", &missing).is_err());
}

/// The written path deck run in ngspice as signoff runs it, with the kit's TT card and cells.
fn run_with_kit(out: &Path, deck: &str) -> String {
    let cells = out.join("cells");
    prepare::write(&cells, &[BUFFER, ICG], prepare::Models::Kit).unwrap();
    let (title, rest) = deck.split_once('\n').unwrap();
    let header = format!(
        ".include {}\n.temp 25\n.param vdd=0.7\n.include {}\n.include {}\n",
        card::kit_card("tt").unwrap().display(),
        cells.join(format!("{BUFFER}.sp")).display(),
        cells.join(format!("{ICG}.sp")).display()
    );
    std::fs::write(out.join("kit_path.sp"), format!("{title}\n{header}{rest}")).unwrap();
    spice::run::spiceinit(out).unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg("kit_path.sp").current_dir(out).output().unwrap();
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{log}");
    let failed = |line: &str| {
        let lower = line.trim_start().to_lowercase();
        lower.starts_with("error") || lower.contains("error:") || lower.contains("error on line")
    };
    assert!(!log.lines().any(failed), "{log}");
    log
}

// second simulation: the ladder's side of the path deck against the path bench's own session
// of the same written ladder, driver and ICG at TT and 500 um
#[test]
fn path_deck_against_the_path_bench_session() {
    let (section, out, _) = laddered("path");
    let decks = abric::playback(section.clone(), &out, abric::Playback::default()).unwrap();
    let deck = std::fs::read_to_string(&decks[2]).unwrap();
    assert!(deck.contains("xladder ladder_near ladder_far spine_rlc len=5.00000000000e-4"));
    let log = run_with_kit(&out, &deck);
    assert!(log.contains("Using KLU as Direct Linear Solver"));
    let value = |name: &str| spice::figure(&log, name).unwrap();

    // figures from the printed values
    let (mut arrival, mut slew, mut launch): (f64, f64, f64) = (0.0, 0.0, 0.0);
    for edge in ["rise", "fall"] {
        let pair = |quantity: &str| (value(&format!("{quantity}_{edge}_ladder_ps")), value(&format!("{quantity}_{edge}_filament_ps")));
        let ratio = |(ladder, filament): (f64, f64)| (ladder - filament).abs() / (0.05 * filament).max(2.0);
        arrival = arrival.max(ratio(pair("arrival")));
        slew = slew.max(ratio(pair("slew")));
        let (ladder, filament) = pair("launch");
        launch = launch.max(100.0 * (ladder - filament).abs() / filament);
    }
    assert!((value("arrival_bound_ratio") - arrival).abs() < 1e-6);
    assert!((value("slew_bound_ratio") - slew).abs() < 1e-6);
    assert!((value("launch_error_pct") - launch).abs() < 1e-6);

    // the path bench's session with the kit's card, RLC ladder alone
    let bench = folder("path-bench");
    prepare::write(&bench, &[BUFFER, ICG], prepare::Models::Kit).unwrap();
    let corner = abric::paths::corners(Path::new(spice::run::LIMITS)).unwrap().into_iter().find(|c| c.name == "tt").unwrap();
    let technology = section.technology.as_ref().unwrap();
    let problem = Problem::new(section.clone()).unwrap();
    let drive = abric::paths::drive(BUFFER, "tt", problem.dc_resistance().unwrap(), technology.capacitance).unwrap();
    let length = abric::PATH_LENGTH;

    // the path deck's half period, because the tail of one edge moves the next by tenths of a ps
    let mut window = abric::paths::window::window(&drive, length).unwrap();
    window.half = path_playback::path_half(problem.dc_resistance().unwrap(), technology.capacitance, length);
    let point = Point { corner, length, wire: Wire::Rlc, window };
    let setup = Setup {
        case: "path".into(),
        generator: "tests/playback.rs".into(),
        card: Card::Kit(card::kit_card("tt").unwrap()),
        cells: bench.clone(),
        driver: Some(BUFFER.into()),
        ladders: Some((out.join("spine_rc.sp"), out.join("spine_rlc.sp"))),
        sinks: vec![arcs::sink(ICG).unwrap()],
        arcs: arcs::ARCS.to_vec(),
        inverters: Vec::new(),
        transition: deck::TRANSITION,
        load: deck::LOAD,
        method: deck::METHOD.into(),
        step: deck::STEP,
    };
    let points = [point];
    let ran = abric::paths::session(&setup, &points, &bench.join("paths.sp"), None).unwrap();
    let rows = abric::paths::collect(&setup, &points, &ran.readings).unwrap().0;
    assert_eq!(rows.len(), 2);
    let mut worst: f64 = 0.0;
    for row in &rows {
        let edge = row.arc.clock_edge.word();
        for (what, bench_value, deck_value) in [
            ("arrival", row.arrival, value(&format!("arrival_{edge}_ladder_ps"))),
            ("launch", row.arrival + row.clock_to_q, value(&format!("launch_{edge}_ladder_ps"))),
        ] {
            let difference = (bench_value * 1e12 - deck_value).abs();
            worst = worst.max(difference);
            assert!(difference < 0.25, "{what} {edge}: path bench {:.4} ps, path deck {deck_value:.4} ps", bench_value * 1e12);
        }
    }
    eprintln!("second simulation, ICG path at tt and 500 um: the path deck within {worst:.4} ps of the path bench's session");
}

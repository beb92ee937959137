// -----------------------------------------------------------------------------
// playback.rs : netlist writers and the AC deck against second computations
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use abric::field::sweep::{Point, Problem};
use abric::fit::foster::{Network, Section};
use abric::section::case;
use abric::spice;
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
fn expected_figures(points: &[Point], network: &Network, r_dc: f64) -> [f64; 4] {
    let unseen: Vec<&Point> = points.iter().skip(1).step_by(2).collect();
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
    let paths = abric::playback(section, &out, None, length).unwrap();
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

    // the same folder spelled another way changes the header only
    let spelled = out.join("..").join(out.file_name().unwrap());
    assert_eq!(abric::playback(section.clone(), &spelled, None, 1e-3).unwrap().len(), 2);

    std::fs::write(&path, text.replacen("rdc1 near", "rdc1  near", 1)).unwrap();
    let error = abric::playback(section.clone(), &out, None, 1e-3).expect_err("stale ladder").to_string();
    assert!(error.contains("was not written from this case's foster.json"), "{error}");
    assert!(!out.join("ac_playback.sp").exists() && !out.join("step_playback.sp").exists());
    std::fs::remove_file(&path).unwrap();
    assert!(abric::playback(section.clone(), &out, None, 1e-3).is_err());
    std::fs::write(&path, text).unwrap();
    assert!(abric::playback(section.clone(), &out, None, 0.0).is_err());
    assert_eq!(abric::playback(section, &out, None, 1e-3).unwrap().len(), 2);
}

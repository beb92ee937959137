// -----------------------------------------------------------------------------
// solver.rs : loop impedance against hand calculations, symmetry and LU
// -----------------------------------------------------------------------------

use std::path::Path;

use abric::field::sweep::{self, Problem};
use abric::section::{Section, case};

const FREQUENCIES: [f64; 3] = [1.0e6, 2.0e10, 2.0e11];

struct Strip<'a> {
    name: &'a str,
    role: &'a str,
    x: f64,
    width: f64,
    cells: usize,
}

fn case_text(strips: &[Strip]) -> String {
    let mut text = String::from("name = \"order\"\n[mesh]\ngrading = 1.2\n");
    for strip in strips {
        text.push_str(&format!(
            "[[conductor]]\nname = \"{}\"\nrole = \"{}\"\nx_um = {}\ny_um = 0.0\nwidth_um = {}\nthickness_um = 0.08\n\
             conductivity_s_per_m = 3.5e7\ncells = [{}, 1]\n",
            strip.name, strip.role, strip.x, strip.width, strip.cells
        ));
    }
    text
}

fn solve(strips: &[Strip]) -> Vec<num_complex::Complex64> {
    let section = case::parse(&case_text(strips), Path::new("order.toml")).unwrap();
    let problem = Problem::new(section).unwrap();
    FREQUENCIES.iter().map(|&f| problem.impedance(f).unwrap()).collect()
}

fn same(first: &[num_complex::Complex64], second: &[num_complex::Complex64]) -> bool {
    first.iter().zip(second).all(|(a, b)| (a - b).norm() / a.norm() < 1e-10)
}

#[test]
fn symmetric_shields_in_either_order() {
    let spine = || Strip { name: "spine", role: "signal", x: -0.98, width: 1.96, cells: 20 };
    let vss = || Strip { name: "vss", role: "return", x: -2.90, width: 0.92, cells: 10 };
    let vdd = || Strip { name: "vdd", role: "return", x: 1.98, width: 0.92, cells: 10 };
    let listed = solve(&[spine(), vss(), vdd()]);
    assert!(same(&listed, &solve(&[spine(), vdd(), vss()])));
    assert!(same(&listed, &solve(&[vdd(), spine(), vss()])));
}

#[test]
fn unequal_shields_in_both_orders_and_mirrored() {
    // narrow shield close on the left, wide shield far on the right
    let spine = |x: f64| Strip { name: "spine", role: "signal", x, width: 1.96, cells: 20 };
    let near = |x: f64| Strip { name: "near", role: "return", x, width: 0.44, cells: 8 };
    let far = |x: f64| Strip { name: "far", role: "return", x, width: 0.92, cells: 10 };

    let forward = solve(&[spine(-0.98), near(-1.62), far(2.98)]);
    let backward = solve(&[spine(-0.98), far(2.98), near(-1.62)]);
    assert!(same(&forward, &backward));

    // mirror image about x = 0
    let mirrored = solve(&[spine(-0.98), near(1.18), far(-3.90)]);
    assert!(same(&forward, &mirrored));

    // DC: 1 / (sigma t) (1 / 1.96 + 1 / (0.44 + 0.92)) per um of width
    let sheet = 1.0 / (3.5e7 * 0.08e-6);
    let expected = sheet * (1.0 / 1.96e-6 + 1.0 / (0.44e-6 + 0.92e-6));
    assert!((forward[0].re / expected - 1.0).abs() < 1e-6, "{} {}", forward[0].re, expected);

    // loop L lies between the cases with the near shield on both sides and the far one on both sides
    let both_near = solve(&[spine(-0.98), near(-1.62), Strip { name: "near_right", ..near(1.18) }]);
    let both_far = solve(&[spine(-0.98), Strip { name: "far_left", ..far(-3.90) }, far(2.98)]);
    for k in 0..FREQUENCIES.len() {
        assert!(both_near[k].im < forward[k].im && forward[k].im < both_far[k].im);
    }
}

#[test]
fn loop_resistance_at_low_frequency_is_the_exact_dc_value() {
    let section = case::read(Path::new("tests/cases/shielded.toml")).unwrap();
    let problem = Problem::new(section).unwrap();
    let dc = problem.dc_resistance().unwrap();
    let low = problem.impedance(1.0).unwrap().re;
    assert!((low / dc - 1.0).abs() < 1e-9);
    // 181.52 Ohm/mm signal plus two 386.72 Ohm/mm shields in parallel
    assert!((dc * 1e-3 - (181.5235 + 386.7239 / 2.0)).abs() < 1e-3, "{}", dc * 1e-3);
}

#[test]
fn inductance_falls_toward_the_infinite_frequency_limit() {
    let section = case::read(Path::new("tests/cases/shielded.toml")).unwrap();
    let problem = Problem::new(section).unwrap();
    let infinite = problem.infinite_frequency_inductance().unwrap();
    let at_top = problem.point(2.0e11).unwrap().inductance;
    let far_above = problem.point(1.0e15).unwrap().inductance;
    assert!(infinite < at_top);
    assert!((far_above / infinite - 1.0).abs() < 1e-3, "{far_above} {infinite}");
}

/// J0 and J1 by their power series, for |z| up to about 10.
fn bessel(z: num_complex::Complex64) -> (num_complex::Complex64, num_complex::Complex64) {
    let quarter = z * z / 4.0;
    let (mut j0, mut j1) = (num_complex::Complex64::new(0.0, 0.0), num_complex::Complex64::new(0.0, 0.0));
    let mut term0 = num_complex::Complex64::new(1.0, 0.0);
    let mut term1 = z / 2.0;
    for k in 0..60 {
        j0 += term0;
        j1 += term1;
        let k = k as f64;
        term0 *= -quarter / ((k + 1.0) * (k + 1.0));
        term1 *= -quarter / ((k + 1.0) * (k + 2.0));
    }
    (j0, j1)
}

#[test]
fn round_wires_against_the_bessel_solution() {
    // two wires of 1 um radius at d / r = 40, radius two skin depths: the loop is
    // both wires' internal impedance k J0(ka) / (2 pi a sigma J1(ka)) plus the
    // external jw (mu0 / pi) acosh(d / 2a); proximity adds about (a / d)^2
    let (radius, distance, sigma) = (1.0e-6, 40.0e-6, 5.8e7);
    let mu0 = abric::section::MU0;
    let depth = radius / 2.0;
    let frequency = 1.0 / (std::f64::consts::PI * mu0 * sigma * depth * depth);
    let omega = 2.0 * std::f64::consts::PI * frequency;

    let k = num_complex::Complex64::new(1.0, -1.0) / depth;
    let (j0, j1) = bessel(k * radius);
    let internal = k * j0 / (j1 * 2.0 * std::f64::consts::PI * radius * sigma);
    let external = num_complex::Complex64::new(0.0, omega * mu0 / std::f64::consts::PI * (distance / (2.0 * radius)).acosh());
    let expected = internal * 2.0 + external;

    let text = format!(
        "name = \"bessel\"\n[sweep]\nf_min_hz = 1e6\nf_max_hz = {frequency}\n[mesh]\nround_cells = 30\n\
         [[conductor]]\nname = \"a\"\nrole = \"signal\"\ncentre_um = [0.0, 0.0]\nradius_um = 1.0\nconductivity_s_per_m = 5.8e7\n\
         [[conductor]]\nname = \"b\"\nrole = \"return\"\ncentre_um = [40.0, 0.0]\nradius_um = 1.0\nconductivity_s_per_m = 5.8e7\n"
    );
    let problem = Problem::new(case::parse(&text, Path::new("bessel.toml")).unwrap()).unwrap();
    let solved = problem.impedance(frequency).unwrap();

    // R at two skin depths is about 1.26 times R_dc, so a factor of 2 or a lost skin effect fails
    let dc = 2.0 / (std::f64::consts::PI * radius * radius * sigma);
    assert!(expected.re / dc > 1.2, "{}", expected.re / dc);
    // run of 2026-12-19: R 0.07 % high, X 0.17 % low, from the squares' staircase edge
    assert!((solved.re / expected.re - 1.0).abs() < 0.005, "R {} against {}", solved.re, expected.re);
    assert!((solved.im / expected.im - 1.0).abs() < 0.003, "X {} against {}", solved.im, expected.im);
}

/// The default case from the LEF at 96 filaments: spine [24, 2], shields [12, 2].
fn coarse_default() -> Section {
    let text = std::fs::read_to_string("tests/cases/shielded.toml")
        .unwrap()
        .replace("cells = [60, 4]", "cells = [24, 2]")
        .replace("cells = [30, 4]", "cells = [12, 2]");
    case::parse(&text, Path::new("tests/cases/shielded.toml")).unwrap()
}

fn relative(value: f64, reference: f64) -> f64 {
    (value / reference - 1.0).abs()
}

/// Every sweep point against one LU at its frequency, R and L within `tolerance` relative.
fn sweep_matches_lu(problem: &Problem, tolerance: f64) {
    let points = sweep::sweep(problem, false).unwrap();
    assert_eq!(points.len(), sweep::frequencies(&problem.section.sweep).len());
    for point in &points {
        let lu = problem.point_by_lu(point.frequency).unwrap();
        assert!(relative(point.resistance, lu.resistance) < tolerance, "R at {} Hz: {point:?} against {lu:?}", point.frequency);
        assert!(relative(point.inductance, lu.inductance) < tolerance, "L at {} Hz: {point:?} against {lu:?}", point.frequency);
    }
}

#[test]
fn sweep_matches_the_lu_at_every_frequency() {
    let problem = Problem::new(coarse_default()).unwrap();
    assert_eq!(problem.mesh.filaments.len(), 96);
    sweep_matches_lu(&problem, 1e-9);
}

#[test]
fn infinite_frequency_inductance_matches_the_lu_fold() {
    let problem = Problem::new(coarse_default()).unwrap();
    let modes = problem.infinite_frequency_inductance().unwrap();
    let lu = problem.infinite_frequency_inductance_by_lu().unwrap();
    assert!(relative(modes, lu) < 1e-9, "{modes} against {lu}");
}

#[test]
fn reference_below_the_cross_section_is_an_error_naming_the_case() {
    let problem = Problem::with_reference(coarse_default(), 1.0e-9).unwrap();
    let message = sweep::sweep(&problem, false).unwrap_err().to_string();
    assert!(message.contains("case shielded: eigenvalue -"), "{message}");
    assert!(message.contains("not positive"), "{message}");
    assert!(problem.infinite_frequency_inductance().is_err());
}

#[test]
fn shield_one_metre_away_matches_the_lu() {
    let text = case_text(&[
        Strip { name: "spine", role: "signal", x: -0.98, width: 1.96, cells: 20 },
        Strip { name: "far", role: "return", x: 1.0e6, width: 0.92, cells: 10 },
    ]);
    let problem = Problem::new(case::parse(&text, Path::new("far.toml")).unwrap()).unwrap();
    assert!(problem.reference > 10.0, "D0 {} m", problem.reference);
    sweep_matches_lu(&problem, 1e-9);
    let modes = problem.infinite_frequency_inductance().unwrap();
    let lu = problem.infinite_frequency_inductance_by_lu().unwrap();
    assert!(relative(modes, lu) < 1e-9, "{modes} against {lu}");
}

#[test]
fn resistive_filament_is_an_error_or_matches_the_lu() {
    // a return of one filament beside the spine and a good shield, from 1e-6 S/m up
    let (mut errors, mut solved) = (0, 0);
    for conductivity in [1e-6, 1e-4, 1e-2, 1.0, 1e2, 1e4] {
        let mut text = case_text(&[
            Strip { name: "spine", role: "signal", x: -0.98, width: 1.96, cells: 20 },
            Strip { name: "vdd", role: "return", x: 1.98, width: 0.92, cells: 10 },
        ]);
        text.push_str(&format!(
            "[[conductor]]\nname = \"resistive\"\nrole = \"return\"\nx_um = -2.0\ny_um = 0.0\nwidth_um = 0.08\n\
             thickness_um = 0.08\nconductivity_s_per_m = {conductivity:e}\ncells = [1, 1]\n"
        ));
        let section = case::parse(&text, Path::new("resistive.toml")).unwrap();
        let out = std::env::temp_dir().join(format!("abric-solver-{}-resistive-{conductivity:e}", std::process::id()));
        let _ = std::fs::remove_dir_all(&out);

        match abric::solve(section, &out, false) {
            Ok((problem, points)) => {
                solved += 1;
                for point in &points {
                    let lu = problem.point_by_lu(point.frequency).unwrap();
                    assert!(relative(point.resistance, lu.resistance) < 1e-9, "{conductivity:e} S/m: {point:?} against {lu:?}");
                    assert!(relative(point.inductance, lu.inductance) < 1e-9, "{conductivity:e} S/m: {point:?} against {lu:?}");
                }
                let modes = problem.infinite_frequency_inductance().unwrap();
                let lu = problem.infinite_frequency_inductance_by_lu().unwrap();
                assert!(relative(modes, lu) < 1e-9, "{conductivity:e} S/m: L_inf {modes} against {lu}");
            }
            Err(error) => {
                errors += 1;
                let message = error.to_string();
                assert!(message.contains("case order: eigenvalue"), "{message}");
                assert!(!message.contains("NaN"), "{message}");
                assert!(!out.join("zloop.csv").exists());
            }
        }
        let _ = std::fs::remove_dir_all(&out);
    }
    assert!(errors > 0 && solved > 0, "{errors} errors, {solved} solved");
}

// -----------------------------------------------------------------------------
// ladder.rs : written ladders against hand calculations and ngspice
// -----------------------------------------------------------------------------

use std::path::PathBuf;

use abric::fit::foster::{Network, Section};
use abric::net::ladder::{self, Segments};
use abric::spice;
use num_complex::Complex64;

const TWO_PI: f64 = 2.0 * std::f64::consts::PI;

// per-unit-length values near the default case's
const R_LOOP: f64 = 3.748854e5;
const L_INF: f64 = 4.395079e-7;
const R_SIGNAL: f64 = 1.815235e5;
const C_SIGNAL: f64 = 6.966198e-10;
const L_DC: f64 = 4.913936e-7;

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-ladder-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn network() -> Network {
    Network {
        r_dc_ohm_per_m: R_LOOP,
        l_inf_h_per_m: L_INF,
        sections: vec![
            Section::Rl { resistance_ohm_per_m: 6.092893e4, inductance_h_per_m: 2.488078e-8 },
            Section::Rc { resistance_ohm_per_m: 3.0e3, capacitance_f_m: 2.0e-21 },
        ],
    }
}

fn segments(count: usize) -> Segments {
    Segments { length: 2e-3, inductance: L_DC, capacitance: C_SIGNAL, transition: 10e-12, raw: count as f64, count }
}

/// Value of a written element at `len`: "{A*len/B}", "{A*B/len}" or a plain number.
fn value(field: &str, len: f64) -> f64 {
    let Some(expression) = field.strip_prefix('{').and_then(|rest| rest.strip_suffix('}')) else {
        return field.parse().unwrap();
    };
    let (a, rest) = expression.split_once('*').unwrap();
    let (b, c) = rest.split_once('/').unwrap();
    let number = |text: &str| if text == "len" { len } else { text.parse::<f64>().unwrap() };
    number(a) * number(b) / number(c)
}

/// Sum of the values of the elements whose names start with `prefix` and then a digit.
fn total(text: &str, prefix: &str, len: f64) -> f64 {
    text.lines()
        .filter(|line| !line.starts_with('*') && !line.starts_with('.'))
        .filter_map(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let name = fields.first()?;
            let rest = name.strip_prefix(prefix)?;
            rest.starts_with(|c: char| c.is_ascii_digit()).then(|| value(fields[3], len))
        })
        .sum()
}

fn close(a: f64, b: f64, tolerance: f64) -> bool {
    ((a - b) / b).abs() < tolerance
}

#[test]
fn totals_of_written_ladders_are_per_unit_length_times_length() {
    let rlc = ladder::rlc("totals", "test", &network(), &segments(16), 2e-3).unwrap();
    let rc = ladder::rc("totals", "test", R_SIGNAL, &segments(16), 2e-3).unwrap();
    for len in [2e-3, 0.25e-3] {
        assert!(close(total(&rc, "r", len), R_SIGNAL * len, 1e-9), "RC series R at {len}");
        assert!(close(total(&rc, "ca", len) + total(&rc, "cb", len), C_SIGNAL * len, 1e-9), "RC shunt C at {len}");
        assert!(close(total(&rlc, "rdc", len), R_LOOP * len, 1e-9), "RLC R_dc at {len}");
        assert!(close(total(&rlc, "linf", len), L_INF * len, 1e-9), "RLC L_inf at {len}");
        assert!(close(total(&rlc, "ca", len) + total(&rlc, "cb", len), C_SIGNAL * len, 1e-9), "RLC shunt C at {len}");
        assert!(close(total(&rlc, "rs", len), (6.092893e4 + 3.0e3) * len, 1e-9), "RLC section R at {len}");
        assert!(close(total(&rlc, "ls", len), 2.488078e-8 * len, 1e-9), "RLC section L at {len}");

        // the RC section's C of a segment is C x length over the segment's length
        let segment = len / 16.0;
        for line in rlc.lines().filter(|line| line.starts_with("cs")) {
            let c = value(line.split_whitespace().nth(3).unwrap(), len);
            assert!(close(c * segment, 2.0e-21, 1e-9), "{line} at {len}");
        }
    }
    assert_eq!(rlc.lines().filter(|line| line.starts_with("cs")).count(), 16);
    assert_eq!(rc.lines().filter(|line| line.starts_with('r')).count(), 16);
    assert_eq!(rlc.lines().filter(|line| line.starts_with("rdc")).count(), 16);
    assert!(rlc.contains(".subckt spine_rlc near far params: len=2.00000000000e-3"));
    assert!(rlc.contains("* Segments: N = 16 from ceil("));
}

#[test]
fn one_pi_segment_against_a_hand_calculation() {
    // R_dc, L_inf, one RL and one RC section, 100 um, far end open, at 50 GHz
    let length = 100e-6;
    let frequency = 50e9;
    let text = ladder::rlc("hand", "test", &network(), &segments(1), 2e-3).unwrap();
    let deck = format!(
        "* one pi segment\n{text}\nxladder near far spine_rlc len={length:e}\nidrive 0 near dc 0 ac 1\n.control\nset numdgt=12\n\
         ac lin 1 {frequency:e} {frequency:e}\nlet z_re = real(v(near))\nlet z_im = imag(v(near))\nprint z_re z_im\n.endc\n.end\n"
    );
    let path = folder("hand").join("segment.sp");
    std::fs::write(&path, deck).unwrap();
    let log = spice::run(&path).unwrap();
    let z = Complex64::new(spice::figure(&log, "z_re").unwrap(), spice::figure(&log, "z_im").unwrap());

    // series: 37.48854 + j w 43.95079 pH + (6.092893 || j w 2.488078 pH) + (0.3 || 1 / (j w 2e-17 F))
    let s = Complex64::new(0.0, TWO_PI * frequency);
    let rl = 6.092893 * s * 2.488078e-12 / (6.092893 + s * 2.488078e-12);
    let rc = 0.3 / (1.0 + s * 0.3 * 2.0e-17);
    let series = 37.48854 + s * 43.95079e-12 + rl + rc;
    // shunt: C/2 = 34.83099 fF at each end
    let end = 1.0 / (s * 34.83099e-15);
    let expected = 1.0 / (1.0 / end + 1.0 / (series + end));
    assert!((z - expected).norm() / expected.norm() < 1e-6, "ngspice {z}, hand {expected}");
}

/// Deck that drives spine_rc.sp of `folder` as the delay decks do, with `control` before the transient.
fn rc_delay(folder: &std::path::Path, control: &str) -> f64 {
    let deck = format!(
        "* RC ladder delay\n.include spine_rc.sp\nvsource source 0 pwl(0 0 10p 0 20p 1)\nrdrive source in 25\nxrc in far spine_rc\n\
         cload far 0 5f\n.control\n{control}tran 0.05p 600p 0 0.05p\n\
         meas tran rc_delay trig v(source) val=0.5 rise=1 targ v(far) val=0.5 rise=1\nprint rc_delay\n.endc\n.end\n"
    );
    let path = folder.join("delay.sp");
    std::fs::write(&path, deck).unwrap();
    spice::figure(&spice::run(&path).unwrap(), "rc_delay").unwrap()
}

#[test]
fn one_netlist_serves_every_length_under_alterparam() {
    let short = folder("short");
    let long = folder("long");
    std::fs::write(short.join("spine_rc.sp"), ladder::rc("alter", "test", R_SIGNAL, &segments(16), 0.5e-3).unwrap()).unwrap();
    std::fs::write(long.join("spine_rc.sp"), ladder::rc("alter", "test", R_SIGNAL, &segments(16), 2e-3).unwrap()).unwrap();

    let written = rc_delay(&short, "");
    let altered = rc_delay(&long, "alterparam spine_rc len=0.5e-3\nreset\n");
    let unaltered = rc_delay(&long, "");
    assert!((written - altered).abs() < 0.1e-12, "written for 0.5 mm {written}, altered {altered}");
    assert!(unaltered > 4.0 * written, "2 mm {unaltered} against 0.5 mm {written}");

    // the product's delay deck on the same netlists gives the same delay
    std::fs::write(long.join("spine_rlc.sp"), ladder::rlc("alter", "test", &network(), &segments(16), 2e-3).unwrap()).unwrap();
    let delays = spice::delay::measure(&long, "alter", &[0.5e-3, 2e-3], R_LOOP, C_SIGNAL).unwrap();
    assert!((delays[0].rc - written).abs() < 0.1e-12, "deck {}, written {written}", delays[0].rc);
    assert!((delays[1].rc - unaltered).abs() < 0.1e-12, "deck {}, written {unaltered}", delays[1].rc);
    assert!(delays[0].rlc > delays[0].rc, "the loop R of the RLC ladder is about twice the signal's own");
}

#[test]
fn a_delay_that_does_not_trigger_is_an_error() {
    // a far end held near ground, so it never reaches half the swing
    let place = folder("stuck");
    let held = ladder::rc("stuck", "test", R_SIGNAL, &segments(4), 1e-3).unwrap().replace("cb4 far 0", "rhold far 0 1m\ncb4 far 0");
    std::fs::write(place.join("spine_rc.sp"), held).unwrap();
    std::fs::write(place.join("spine_rlc.sp"), ladder::rlc("stuck", "test", &network(), &segments(4), 1e-3).unwrap()).unwrap();
    let error = spice::delay::measure(&place, "stuck", &[1e-3], R_LOOP, C_SIGNAL).expect_err("no delay").to_string();
    assert!(error.contains("rc_delay_1") || error.contains("measure"), "{error}");

    // no ladder files at all
    let empty = folder("empty");
    assert!(spice::delay::measure(&empty, "empty", &[1e-3], R_LOOP, C_SIGNAL).is_err());
    assert!(spice::delay::deck("none", &[], R_LOOP, C_SIGNAL).is_err());
    assert!(spice::delay::deck("zero", &[0.0], R_LOOP, C_SIGNAL).is_err());
}

/// The figure block of decks/step_playback.sp on given delays and slews (s).
fn figures(delays: (f64, f64), slews: (f64, f64)) -> String {
    let template = spice::playback::STEP_TEMPLATE;
    let start = template.find("* figures against").unwrap();
    let end = template.find(".endc").unwrap();
    let deck = format!(
        "* figure block\n.control\nlet delay_ladder = {:e}\nlet delay_filament = {:e}\nlet slew_ladder = {:e}\nlet slew_filament = {:e}\n{}.endc\n.end\n",
        delays.0,
        delays.1,
        slews.0,
        slews.1,
        &template[start..end]
    );
    let label = format!("figures-{:e}-{:e}-{:e}-{:e}", delays.0, delays.1, slews.0, slews.1);
    let path = folder(&label).join("figures.sp");
    std::fs::write(&path, deck).unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg("figures.sp").current_dir(path.parent().unwrap()).output().unwrap();
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

#[test]
fn step_figures_in_both_orders_and_on_both_bounds() {
    // 5 % of the filament netlist's value, with the ladder slower and then faster
    let log = figures((110e-12, 100e-12), (90e-12, 100e-12));
    assert!((spice::figure(&log, "delay_bound_ratio").unwrap() - 2.0).abs() < 1e-6, "{log}");
    assert!((spice::figure(&log, "slew_bound_ratio").unwrap() - 2.0).abs() < 1e-6, "{log}");
    let log = figures((100e-12, 110e-12), (100e-12, 90e-12));
    assert!((spice::figure(&log, "delay_bound_ratio").unwrap() - 10.0 / 5.5).abs() < 1e-6, "{log}");
    assert!((spice::figure(&log, "slew_bound_ratio").unwrap() - 10.0 / 4.5).abs() < 1e-6, "{log}");
    assert!((spice::figure(&log, "delay_ladder_ps").unwrap() - 100.0).abs() < 1e-6, "{log}");
    assert!((spice::figure(&log, "slew_filament_ps").unwrap() - 90.0).abs() < 1e-6, "{log}");

    // 2 ps where 5 % is less, just either side of 40 ps
    let log = figures((41e-12, 40.2e-12), (39e-12, 39.8e-12));
    assert!((spice::figure(&log, "delay_bound_ratio").unwrap() - 0.8 / 2.01).abs() < 1e-6, "{log}");
    assert!((spice::figure(&log, "slew_bound_ratio").unwrap() - 0.8 / 2.0).abs() < 1e-6, "{log}");

    // a measurement left at -1 prints nothing
    let log = figures((-1.0, 100e-12), (90e-12, 100e-12));
    assert!(log.contains("a measurement did not trigger"), "{log}");
    assert!(spice::figure(&log, "delay_bound_ratio").is_err() && spice::figure(&log, "slew_bound_ratio").is_err());
    let log = figures((100e-12, 100e-12), (90e-12, -1.0));
    assert!(spice::figure(&log, "slew_bound_ratio").is_err(), "{log}");
}

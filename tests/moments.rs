// -----------------------------------------------------------------------------
// moments.rs : moments deck against the delay deck and bad runs
// -----------------------------------------------------------------------------

use std::path::PathBuf;

use abric::fit::foster::Network;
use abric::net::ladder::{self, RcLadder, Segments};
use abric::net::moments::{self, Moments};
use abric::spice::{self, DRIVER_OHM, LOAD};

// per-unit-length values of the default case
const R_LOOP: f64 = 3.748854e5;
const L_INF: f64 = 4.298300e-7;
const R_SIGNAL: f64 = 1.815235e5;
const C_SIGNAL: f64 = 6.966198e-10;
const L_DC: f64 = 4.913936e-7;
const LENGTHS: [f64; 4] = [250e-6, 500e-6, 1e-3, 2e-3];

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-moments-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn segments() -> Segments {
    Segments { length: 2e-3, inductance: L_DC, capacitance: C_SIGNAL, transition: 10e-12, raw: 37.0, count: 16 }
}

fn rc_text() -> String {
    ladder::rc("moments", "test", R_SIGNAL, &segments(), 2e-3).unwrap()
}

fn deck_moments() -> Vec<(f64, Moments)> {
    LENGTHS
        .iter()
        .map(|&length| {
            let rc = RcLadder::new(R_SIGNAL, C_SIGNAL, 16, length).unwrap();
            (length, moments::far_end(&rc, DRIVER_OHM, LOAD).unwrap())
        })
        .collect()
}

#[test]
fn moments_deck_against_the_delay_deck() {
    let out = folder("against");
    let network = Network { r_dc_ohm_per_m: R_LOOP, l_inf_h_per_m: L_INF, sections: vec![] };
    std::fs::write(out.join("spine_rlc.sp"), ladder::rlc("moments", "test", &network, &segments(), 2e-3).unwrap()).unwrap();
    std::fs::write(out.join("spine_rc.sp"), rc_text()).unwrap();
    let delays = spice::delay::measure(&out, "moments", &LENGTHS, R_LOOP, C_SIGNAL).unwrap();
    let rows = spice::moments::measure(&out, "moments", &rc_text(), &deck_moments(), R_LOOP, C_SIGNAL).unwrap();

    for ((row, delay), (_, given)) in rows.iter().zip(&delays).zip(deck_moments()) {
        // a second simulation: the ladder delay deck runs the same ladder, drive and step
        assert!((row.ngspice / delay.rc - 1.0).abs() < 1e-6, "{row:?} against {delay:?}");
        assert!((row.elmore / given.elmore - 1.0).abs() < 1e-6);
        assert!((row.d2m / given.d2m() - 1.0).abs() < 1e-6);

        // Elmore bounds the 50 % delay of an RC ladder from above, and D2M lies below it
        assert!(row.elmore_error() > 0.0, "{row:?}");
        assert!(row.d2m < row.elmore, "{row:?}");
    }

    // the short ladder is driver-dominated, where D2M is close and Elmore 40 % high
    let short = &rows[0];
    assert!(short.d2m_error().abs() < short.elmore_error().abs(), "{short:?}");
}

#[test]
fn elmore_of_the_deck_by_hand() {
    // 250 um: R = 45.380875 Ohm, C = 174.15495 fF; with 25 Ohm and 5 fF,
    // Elmore = 25 x 179.15495 fF + 45.380875 x (174.15495 / 2 + 5) fF, as pi segments give R C / 2
    let (length, given) = deck_moments()[0];
    assert_eq!(length, 250e-6);
    let by_hand = 25.0 * 179.15495e-15 + 45.380875 * (174.15495e-15 / 2.0 + 5e-15);
    assert!((given.elmore / by_hand - 1.0).abs() < 1e-9, "{} against {by_hand}", given.elmore);
}

#[test]
fn measurement_that_fails_gives_no_figure() {
    let out = folder("fails");
    let deck = spice::moments::deck("moments", &rc_text(), &deck_moments()[..1], R_LOOP, C_SIGNAL).unwrap();
    let names = spice::moments::names(250e-6);

    // a window that ends before the far end crosses 50 %: ngspice reports the failed measure
    let short = deck.lines().map(|line| if line.starts_with("tran ") { "tran 1e-15 1.6e-11 0 1e-15" } else { line }).collect::<Vec<_>>();
    let path = out.join("short.sp");
    std::fs::write(&path, short.join("\n")).unwrap();
    assert!(spice::run(&path).is_err());
    let log = std::fs::read_to_string(path.with_extension("log")).unwrap();
    for name in &names {
        assert!(spice::figure(&log, name).is_err(), "{name} was printed");
    }
    assert!(spice::moments::row(&log, 250e-6).is_err());

    // a delay that is not positive: the deck prints no figure, and no row is read
    let backwards = deck.replace("trig v(source) val=0.5 rise=1 targ v(far)", "trig v(far) val=0.5 rise=1 targ v(source)");
    assert_ne!(backwards, deck);
    let path = out.join("backwards.sp");
    std::fs::write(&path, backwards).unwrap();
    let log = spice::run(&path).unwrap();
    assert!(log.contains("is not positive, so no figure is printed"), "{log}");
    assert!(spice::moments::row(&log, 250e-6).is_err());

    // the good deck gives every figure
    let path = out.join("good.sp");
    std::fs::write(&path, &deck).unwrap();
    let log = spice::run(&path).unwrap();
    for name in &names {
        assert!(spice::figure(&log, name).is_ok(), "{name}");
    }
}

#[test]
fn bad_deck_input_fails() {
    assert!(spice::moments::deck("moments", &rc_text(), &[], R_LOOP, C_SIGNAL).is_err());
    let zero = [(0.0, deck_moments()[0].1)];
    assert!(spice::moments::deck("moments", &rc_text(), &zero, R_LOOP, C_SIGNAL).is_err());
    assert!(spice::moments::row("", 250e-6).is_err());
}

// -----------------------------------------------------------------------------
// card.rs : merged corner card against the kit's cards
// -----------------------------------------------------------------------------

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use abric::error::Error;
use abric::spice::card::{self, CORNERS, Card};
use abric::spice::prepare::{self, Models};
use abric::spice;

const INVERTER: &str = "INVx1_ASAP7_75t_R";

// the parameters the kit's three cards set apart, in every model
const DIFFERING: [&str; 7] = ["eot", "tfin", "xl", "hfin", "dsub", "u0", "rdsw"];

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-card-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn pdk_root() -> PathBuf {
    prepare::pdk_root().expect("PDK_ROOT must name the folder that holds asap7/ for the kit card tests")
}

fn kit_cards() -> Vec<Card> {
    CORNERS.iter().map(|(process, _)| card::read(&card::kit_card(process).unwrap()).unwrap()).collect()
}

fn kit_defaults() -> HashMap<String, f64> {
    let path = pdk_root().join(card::DEFAULTS);
    card::defaults(&std::fs::read_to_string(&path).unwrap(), &path).unwrap()
}

#[test]
fn kit_cards_read() {
    let cards = kit_cards();
    let names = ["nmos_lvt", "nmos_rvt", "nmos_slvt", "nmos_sram", "pmos_lvt", "pmos_rvt", "pmos_slvt", "pmos_sram"];
    for card in &cards {
        let mut found: Vec<&str> = card.models.iter().map(|model| model.name.as_str()).collect();
        found.sort();
        assert_eq!(found, names, "{}", card.path.display());
        for model in &card.models {
            assert_eq!(model.kind, "bsimcmg_va");
            let kind = if model.name.starts_with("nmos") { 1.0 } else { -1.0 };
            assert_eq!(model.parameter("type"), Some(kind));
        }
    }
    assert_eq!(cards[2].model("pmos_lvt").unwrap().parameter("qmtcencv"), Some(0.0));
    assert_eq!(cards[0].model("pmos_lvt").unwrap().parameter("qmtcencv"), None);
    assert_eq!(cards[0].model("nmos_lvt").unwrap().parameter("toxg"), Some(1.8e-9));

    let defaults = kit_defaults();
    assert_eq!(defaults["qmtcencv"], 0.0);
    assert_eq!(defaults["tfin"], 1.5e-8);
    assert_eq!(defaults["eot"], 1.0e-9);
    assert!(!defaults.contains_key("cgdo"));
}

#[test]
fn merged_card_gives_every_kit_value_back() {
    let out = folder("merged");
    let path = card::write(&out).unwrap();
    assert_eq!(path, out.join(card::MERGED));
    let text = std::fs::read_to_string(&path).unwrap();
    let cards = kit_cards();
    let defaults = kit_defaults();
    for card in &cards {
        assert!(text.contains(&card.path.display().to_string()), "{}", card.path.display());
    }

    for (kit, (process, corner)) in cards.iter().zip(CORNERS) {
        let back = card::evaluate(&text, corner).unwrap();
        assert_eq!(back.models.len(), kit.models.len());
        for model in &kit.models {
            let read = back.model(&model.name).unwrap_or_else(|| panic!("{process} {}", model.name));
            assert_eq!(read.kind, model.kind);
            for (name, value) in &model.parameters {
                let found = read.parameter(name).map(f64::to_bits);
                assert_eq!(found, Some(value.to_bits()), "{process} {} {name}", model.name);
            }
            for (name, value) in &read.parameters {
                if model.parameter(name).is_none() {
                    assert_eq!(value.to_bits(), defaults[name].to_bits(), "{process} {} {name} against its default", model.name);
                }
            }
        }
    }

    // which values depend on the corner
    for model in &cards[0].models {
        let start = text.find(&format!("\n.model abric_{} ", model.name)).unwrap();
        let block = &text[start + 1..];
        let block = &block[..block[1..].find("\n.model").map_or(block.len(), |end| end + 1)];
        let mut varying: Vec<&str> = block
            .lines()
            .filter(|line| line.contains("corner=="))
            .map(|line| line.trim_start_matches('+').split_whitespace().next().unwrap())
            .collect();
        varying.sort();
        let mut expected = DIFFERING.to_vec();
        expected.sort();
        assert_eq!(varying, expected, "{}", model.name);
    }
}

fn spiceinit(out: &Path) {
    spice::run::spiceinit(out).unwrap();
}

fn simulate(deck: &Path) -> String {
    let (status, log) = spice::batch("ngspice", &["-b"], deck, Error::Spice).unwrap();
    assert!(status.success(), "{log}");
    let error = log.lines().find(|line| line.to_lowercase().contains("error"));
    assert!(error.is_none(), "{log}");
    log
}

/// Inverter deck at 0.7 V and 25 C; `runs` are the control lines of each measured run.
fn deck(card: &Path, cell: &Path, parameters: &str, runs: &str) -> String {
    format!(
        "* {INVERTER} on a card\n\
         .include {}\n\
         .include {}\n\
         {parameters}\
         .temp 25\n\
         vdd vdd 0 pwl(0 0 20p 0.7)\n\
         vin in 0 pwl(0 0 100p 0 110p 0.7)\n\
         xinverter 0 vdd in out {INVERTER}\n\
         cload out 0 1f\n\
         .control\n\
         set numdgt=12\n\
         {runs}\
         .endc\n\
         .end\n",
        card.display(),
        cell.display()
    )
}

fn run_lines(label: &str) -> String {
    format!(
        "tran 0.1p 300p uic\n\
         meas tran tpd trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1\n\
         let delay_{label} = tpd\n\
         print delay_{label}\n"
    )
}

#[test]
fn merged_card_runs_as_the_kit_cards() {
    let kit_out = folder("kit-runs");
    let kit_cell = prepare::write(&kit_out, &[INVERTER], Models::Kit).unwrap();
    spiceinit(&kit_out);
    let mut kit_delays = Vec::new();
    for (process, _) in CORNERS {
        let path = kit_out.join(format!("{process}.sp"));
        std::fs::write(&path, deck(&card::kit_card(process).unwrap(), &kit_cell[0], "", &run_lines(process))).unwrap();
        let log = simulate(&path);
        kit_delays.push(spice::figure(&log, &format!("delay_{process}")).unwrap());
    }

    // one deck, the corner set by alterparam
    let out = folder("merged-runs");
    let merged = card::write(&out).unwrap();
    let cell = prepare::write(&out, &[INVERTER], Models::Merged).unwrap();
    spiceinit(&out);
    let mut runs = String::new();
    for (k, (process, corner)) in CORNERS.iter().enumerate() {
        if k > 0 {
            runs.push_str(&format!("alterparam corner={corner}\nreset\n"));
        }
        runs.push_str(&run_lines(process));
    }
    let path = out.join("corners.sp");
    std::fs::write(&path, deck(&merged, &cell[0], ".param corner=0\n", &runs)).unwrap();
    let log = simulate(&path);

    for ((process, _), kit) in CORNERS.iter().zip(&kit_delays) {
        let delay = spice::figure(&log, &format!("delay_{process}")).unwrap();
        assert!(kit.is_finite() && *kit > 1e-12 && *kit < 100e-12, "{process} kit card delay {kit}");
        assert!(((delay - kit) / kit).abs() < 1e-9, "{process}: {delay} on the merged card, {kit} on the kit card");
    }
    assert!(kit_delays[1] > kit_delays[0] && kit_delays[0] > kit_delays[2], "tt, ss, ff delays {kit_delays:?}");
}

// -----------------------------------------------------------------------------
// prepare.rs : kit cell netlists prepared, checked and run in ngspice
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use abric::error::Error;
use abric::spice::{self, prepare};
use abric::spice::prepare::Models;

const BUFFER: &str = "BUFx24_ASAP7_75t_R";
const INVERTER: &str = "INVx1_ASAP7_75t_R";

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-prepare-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn pdk_root() -> PathBuf {
    prepare::pdk_root().expect("PDK_ROOT must name the folder that holds asap7/ for the kit netlist tests")
}

fn kit_text(cell: &str) -> (PathBuf, String) {
    let path = prepare::kit_netlist(cell).unwrap();
    let text = std::fs::read_to_string(&path).unwrap();
    (path, text)
}

/// The M lines of the cell's own .subckt in the kit file, counted by line.
fn kit_devices(text: &str, cell: &str) -> usize {
    let header = format!(".subckt {cell} ");
    let start = text.find(&header).expect("the cell in the kit file");
    let body = &text[start..];
    let end = body.find("\n.ends").expect("the cell's .ends");
    body[..end].lines().filter(|line| line.starts_with(['M', 'm'])).count()
}

#[test]
fn prepared_buffer_keeps_every_device() {
    let (path, text) = kit_text(BUFFER);
    assert!(path.ends_with("asap7/netlist/asap7sc7p5t_28_R.sp"), "{}", path.display());
    let prepared = prepare::prepare(&text, &path, BUFFER).unwrap();

    let expected = kit_devices(&text, BUFFER);
    assert_eq!(expected, 56);
    assert_eq!(prepared.devices, expected);
    let renamed = prepared.text.lines().filter(|line| line.starts_with("NM")).count();
    assert_eq!(renamed, expected);
    assert_eq!(prepared.ports, ["VSS", "VDD", "A", "Y"]);

    assert!(!prepared.text.contains('$'));
    assert!(!prepared.text.contains("W="));
    assert!(!prepared.text.split_whitespace().any(|word| word.to_ascii_lowercase().starts_with("w=")));
    for child in ["PM_BUFx24_ASAP7_75t_R%A", "PM_BUFx24_ASAP7_75t_R%4", "PM_BUFx24_ASAP7_75t_R%Y"] {
        assert_eq!(prepared.text.matches(&format!(".subckt {child} ")).count(), 1, "{child}");
    }
    let top = prepared.text.find(&format!(".subckt {BUFFER} ")).unwrap();
    assert!(prepared.text.rfind(".subckt PM_").unwrap() < top);
    for line in prepared.text.lines().filter(|line| line.starts_with("NM")) {
        let model = line.split_whitespace().nth(5).unwrap();
        assert!(model == "abric_nmos_rvt" || model == "abric_pmos_rvt", "{line}");
    }
}

#[test]
fn prepared_buffer_keeps_values_exactly() {
    let (path, text) = kit_text(BUFFER);
    let prepared = prepare::prepare(&text, &path, BUFFER).unwrap();
    for line in [
        "NM0 N_M0_d N_M0_g VSS VSS abric_nmos_rvt L=2e-08 nfin=3\n",
        "NM55 N_M55_d N_M55_g VDD VDD abric_pmos_rvt L=2e-08 nfin=3\n",
        "c1 1 vss 0.0239575f\n",
        "r3 8 12 3.1337\n",
        "r27 31 23 19.3796\n",
        "cc_127 N_Y_84 N_4_60 0.0648128f\n",
    ] {
        assert!(prepared.text.contains(line), "no {line}");
    }
}

#[test]
fn prepare_refuses_a_made_up_cell() {
    let (path, text) = kit_text(BUFFER);
    let error = prepare::prepare(&text, &path, "BUFx99_ASAP7_75t_R").unwrap_err().to_string();
    assert!(error.contains("cell BUFx99_ASAP7_75t_R is not defined in") && error.contains("asap7sc7p5t_28_R.sp"), "{error}");

    let out = folder("made-up");
    let error = prepare::write(&out, &[INVERTER, "BUFx99_ASAP7_75t_R"], Models::Merged).unwrap_err().to_string();
    assert!(error.contains("cell BUFx99_ASAP7_75t_R is not defined"), "{error}");
}

#[test]
fn prepare_refuses_a_garbled_subckt() {
    let (path, text) = kit_text(BUFFER);
    let header = format!(".subckt {BUFFER} VSS VDD A Y\n");
    let garbled = text.replacen(&header, &format!(".subckt {BUFFER}\n"), 1);
    let error = prepare::prepare(&garbled, &path, BUFFER).unwrap_err().to_string();
    assert!(error.contains(&format!(".subckt {BUFFER} has no ports")) && error.contains(&format!("cell {BUFFER}")), "{error}");

    let start = text.find(&header).unwrap();
    let ends = start + text[start..].find("\n.ends\n").unwrap();
    let open = format!("{}\n{}", &text[..ends], &text[ends + "\n.ends\n".len()..]);
    let error = prepare::prepare(&open, &path, BUFFER).unwrap_err().to_string();
    assert!(error.contains(&format!(".subckt {BUFFER} has no .ends")), "{error}");
}

#[test]
fn prepare_refuses_a_missing_child() {
    let (path, text) = kit_text(BUFFER);
    let text = text.replacen(".subckt PM_BUFx24_ASAP7_75t_R%Y ", ".subckt PM_BUFx24_ASAP7_75t_R%Z ", 1);
    let error = prepare::prepare(&text, &path, BUFFER).unwrap_err().to_string();
    assert!(error.contains("names subcircuit PM_BUFx24_ASAP7_75t_R%Y, which is not defined"), "{error}");
    assert!(error.contains(&format!("cell {BUFFER}")) && error.contains("asap7sc7p5t_28_R.sp"), "{error}");
}

#[test]
fn prepare_refuses_a_bad_flavour() {
    for cell in ["INVx1_ASAP7_75t_Q", "INVx1_ASAP7_75t_SRAM"] {
        let error = prepare::kit_netlist(cell).unwrap_err().to_string();
        assert!(error.contains(&format!("cell {cell} does not end in _R, _L or _SL")), "{error}");
        assert!(prepare::write(&folder("flavour"), &[cell], Models::Kit).is_err());
    }
}

#[test]
fn prepare_finds_every_flavour() {
    for (cell, file) in [(INVERTER, "R"), ("INVx1_ASAP7_75t_L", "L"), ("INVx1_ASAP7_75t_SL", "SL")] {
        let path = prepare::kit_netlist(cell).unwrap();
        assert_eq!(path, pdk_root().join(format!("asap7/netlist/asap7sc7p5t_28_{file}.sp")));
    }
    let out = folder("flavours");
    let written = prepare::write(&out, &["INVx1_ASAP7_75t_SL", INVERTER, "INVx1_ASAP7_75t_L", BUFFER], Models::Merged).unwrap();
    assert_eq!(written.len(), 4);
    for path in &written {
        let text = std::fs::read_to_string(path).unwrap();
        let cell = path.file_stem().unwrap().to_string_lossy();
        assert!(text.starts_with(&format!("* {cell} from ")), "{}", path.display());
    }
    let lvt = std::fs::read_to_string(&written[2]).unwrap();
    assert!(lvt.contains(" abric_nmos_lvt ") && lvt.contains(" abric_pmos_lvt "));
}

/// The run folder's .spiceinit loads the kit's OSDI BSIM-CMG.
fn spiceinit(out: &Path) {
    spice::run::spiceinit(out).unwrap();
}

/// One ngspice run of the deck; the log must hold no error line.
fn simulate(deck: &Path) -> String {
    let (status, log) = spice::batch("ngspice", &["-b"], deck, Error::Spice).unwrap();
    assert!(status.success(), "{log}");
    let error = log.lines().find(|line| line.to_lowercase().contains("error"));
    assert!(error.is_none(), "{log}");
    log
}

#[test]
fn prepared_inverter_inverts_in_ngspice() {
    let out = folder("smoke");
    let written = prepare::write(&out, &[INVERTER], Models::Kit).unwrap();
    spiceinit(&out);
    let card = pdk_root().join("asap7/models/ngspice/7nm_TT.pm");

    // supply ramps from 0 under uic, then the input rises
    let deck = format!(
        "* {INVERTER} smoke run\n\
         .include {}\n\
         .include {}\n\
         vdd vdd 0 pwl(0 0 20p 0.7)\n\
         vin in 0 pwl(0 0 100p 0 110p 0.7)\n\
         xinverter 0 vdd in out {INVERTER}\n\
         cload out 0 1f\n\
         .control\n\
         tran 0.1p 300p uic\n\
         meas tran tpd trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1\n\
         meas tran high find v(out) at=90p\n\
         meas tran low find v(out) at=290p\n\
         let delay = tpd\n\
         let before = high\n\
         let after = low\n\
         print delay before after\n\
         .endc\n\
         .end\n",
        card.display(),
        written[0].display()
    );
    let path = out.join("smoke.sp");
    std::fs::write(&path, deck).unwrap();
    let log = simulate(&path);

    let delay = spice::figure(&log, "delay").unwrap();
    let before = spice::figure(&log, "before").unwrap();
    let after = spice::figure(&log, "after").unwrap();
    assert!(delay > 1e-12 && delay < 100e-12, "delay {delay}");
    assert!(before > 0.65, "output {before} V before the input rises");
    assert!(after < 0.05, "output {after} V after the input rose");
}

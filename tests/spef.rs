// -----------------------------------------------------------------------------
// spef.rs : written SPEF read back, by nom and by OpenSTA
// -----------------------------------------------------------------------------

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use nom::Parser;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{char, digit1, space1};
use nom::combinator::{all_consuming, map_res, recognize};
use nom::number::complete::double;
use nom::sequence::preceded;

use abric::delays::{NETLIST, STA_CORNER, kit as kit_of};
use abric::net::ladder::{self, RcLadder, Segments};
use abric::net::moments;
use abric::net::spef;
use abric::spice::RAMP;
use abric::net::netlist::{self, CLOCK_PORT, SPINE_NET};
use abric::sta::read_spef::{self, Job, Reading};
use abric::tech::liberty::Units;

// signal R' and C' of the default case
const R_SIGNAL: f64 = 1.815235e5;
const C_SIGNAL: f64 = 6.966198e-10;
const L_DC: f64 = 4.913936e-7;

fn folder(label: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("abric-spef-{}-{label}", std::process::id()));
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn segments(count: usize) -> Segments {
    Segments { length: 2e-3, inductance: L_DC, capacitance: C_SIGNAL, transition: 10e-12, raw: count as f64, count }
}

// -----------------------------------------------------------------------------
// a small SPEF reader
// -----------------------------------------------------------------------------

#[derive(Debug, Default)]
struct Read {
    /// SI value of one T, C and R unit
    units: HashMap<String, f64>,
    names: HashMap<String, String>,
    /// net name, total C in C units, capacitors (node, value) and resistors (node, node, value)
    nets: Vec<(String, f64, Vec<(String, f64)>, Vec<(String, String, f64)>)>,
}

fn word(input: &str) -> nom::IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace())(input)
}

fn index(input: &str) -> nom::IResult<&str, usize> {
    map_res(digit1, str::parse).parse(input)
}

/// "*3", a name map key
fn key(input: &str) -> nom::IResult<&str, &str> {
    preceded(char('*'), digit1).parse(input)
}

fn unit(input: &str) -> nom::IResult<&str, (&str, f64, &str)> {
    let (rest, (unit, _, multiplier, _, word)) =
        all_consuming((alt((tag("*T_UNIT"), tag("*C_UNIT"), tag("*R_UNIT"), tag("*L_UNIT"))), space1, double, space1, word))
            .parse(input)?;
    Ok((rest, (unit, multiplier, word)))
}

fn keyed(input: &str) -> nom::IResult<&str, (&str, &str)> {
    let (rest, (key, _, value)) = all_consuming((key, space1, word)).parse(input)?;
    Ok((rest, (key, value)))
}

fn port(input: &str) -> nom::IResult<&str, &str> {
    let (rest, (name, _, _)) = all_consuming((word, space1, alt((tag("I"), tag("O"), tag("B"))))).parse(input)?;
    Ok((rest, name))
}

fn connection(input: &str) -> nom::IResult<&str, &str> {
    let (rest, (_, _, pin, _, _, _, _, _, _)) =
        all_consuming((tag("*I"), space1, word, space1, alt((tag("I"), tag("O"))), space1, tag("*D"), space1, word)).parse(input)?;
    Ok((rest, pin))
}

fn capacitor(input: &str) -> nom::IResult<&str, (&str, f64)> {
    let (rest, (_, _, at, _, value)) = all_consuming((index, space1, word, space1, double)).parse(input)?;
    Ok((rest, (at, value)))
}

fn resistor(input: &str) -> nom::IResult<&str, (&str, &str, &str)> {
    let (rest, (_, _, from, _, to, _, value)) =
        all_consuming((index, space1, word, space1, word, space1, recognize(double))).parse(input)?;
    Ok((rest, (from, to, value)))
}

/// "*1:3" or "*2:Y", resolved to "spine:3" or "driver:Y" through the name map.
fn node(names: &HashMap<String, String>, text: &str) -> String {
    let (head, pin) = text.split_once(':').unwrap_or((text, ""));
    let name = head.strip_prefix('*').map(|key| names.get(key).unwrap_or_else(|| panic!("{key} is not in the name map")));
    format!("{}:{pin}", name.unwrap())
}

fn read(text: &str) -> Read {
    let mut read = Read::default();
    let mut section = "";
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        if let Ok((_, (unit, multiplier, word))) = unit(line) {
            let scale = match word {
                "PS" => 1e-12,
                "NS" => 1e-9,
                "FF" => 1e-15,
                "PF" => 1e-12,
                "OHM" => 1.0,
                "KOHM" => 1e3,
                "HENRY" => 1.0,
                other => panic!("unit {other}"),
            };
            read.units.insert(unit.to_string(), multiplier * scale);
            continue;
        }
        if let Some(rest) = line.strip_prefix("*D_NET ") {
            let (_, (key, total)) = keyed(rest).unwrap();
            read.nets.push((read.names[key].clone(), total.parse().unwrap(), Vec::new(), Vec::new()));
            continue;
        }
        if ["*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES", "*END"].contains(&line) {
            section = line;
            continue;
        }
        if line.starts_with("*SPEF") || line.starts_with("*DESIGN") || line.starts_with("*DATE") || line.starts_with("*VENDOR") {
            continue;
        }
        if ["*PROGRAM", "*VERSION", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER"].iter().any(|key| line.starts_with(key)) {
            continue;
        }
        match section {
            "*NAME_MAP" => {
                let (_, (key, name)) = keyed(line).unwrap();
                read.names.insert(key.to_string(), name.to_string());
            }
            "*PORTS" => {
                port(line).unwrap();
            }
            "*CONN" => {
                let (_, pin) = connection(line).unwrap();
                node(&read.names, pin);
            }
            "*CAP" => {
                let (_, (at, value)) = capacitor(line).unwrap();
                let at = node(&read.names, at);
                read.nets.last_mut().unwrap().2.push((at, value));
            }
            "*RES" => {
                let (_, (from, to, value)) = resistor(line).unwrap();
                let (from, to) = (node(&read.names, from), node(&read.names, to));
                read.nets.last_mut().unwrap().3.push((from, to, value.parse().unwrap()));
            }
            other => panic!("line \"{line}\" in section {other:?}"),
        }
    }
    read
}

/// Value of a written element at `len`: "{A*len/B}".
fn value(field: &str, len: f64) -> f64 {
    let expression = field.strip_prefix('{').and_then(|rest| rest.strip_suffix('}')).unwrap();
    let (a, rest) = expression.split_once('*').unwrap();
    let (b, c) = rest.split_once('/').unwrap();
    assert_eq!(b, "len");
    a.parse::<f64>().unwrap() * len / c.parse::<f64>().unwrap()
}

#[test]
fn spef_of_a_short_ladder_is_the_spice_ladder() {
    let length = 250e-6;
    let count = 4;
    let spice = ladder::rc("readback", "test", R_SIGNAL, &segments(count), 2e-3).unwrap();
    let rc = RcLadder::new(R_SIGNAL, C_SIGNAL, count, length).unwrap();
    let units = Units { time: 1e-12, capacitance: 1e-15, resistance: 1e3, voltage: 1.0 };
    let net = spef::Net { name: SPINE_NET, ladder: &rc, resistance: R_SIGNAL, capacitance: C_SIGNAL };
    let text = spef::write(&netlist::clock_path(), &[net], &units, "abric test", "2026-12-20 00:00:00 UTC").unwrap();
    let read = read(&text);
    assert_eq!(read.units["*T_UNIT"], 1e-12);
    assert_eq!(read.units["*C_UNIT"], 1e-15);
    assert_eq!(read.units["*R_UNIT"], 1e3);
    assert_eq!(read.nets.len(), 1);
    let (name, total, capacitors, resistors) = &read.nets[0];
    assert_eq!(name, SPINE_NET);

    // SPICE node names as the SPEF names them
    let spef_node = |spice: &str| match spice {
        "near" => "driver:Y".to_string(),
        "far" => "sink:CLK".to_string(),
        inner => format!("spine:{}", inner.strip_prefix('s').unwrap()),
    };

    // every resistor, with its nodes and value
    let mut spice_resistors = Vec::new();
    let mut spice_capacitors: HashMap<String, f64> = HashMap::new();
    for line in spice.lines().filter(|line| !line.starts_with('*') && !line.starts_with('.') && !line.is_empty()) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let element = value(fields[3], length);
        match fields[0].chars().next().unwrap() {
            'r' => spice_resistors.push((spef_node(fields[1]), spef_node(fields[2]), element)),
            'c' => {
                assert_eq!(fields[2], "0", "{line}");
                *spice_capacitors.entry(spef_node(fields[1])).or_default() += element;
            }
            _ => panic!("{line}"),
        }
    }
    assert_eq!(resistors.len(), spice_resistors.len());
    for ((from, to, ohms), (spice_from, spice_to, spice_ohms)) in resistors.iter().zip(&spice_resistors) {
        assert_eq!((from, to), (spice_from, spice_to));
        assert!((ohms * 1e3 / spice_ohms - 1.0).abs() < 1e-9, "{from} {to}: {ohms} kOhm against {spice_ohms} Ohm");
    }

    // every capacitor, by node, both half segments summed as the SPEF holds them
    assert_eq!(capacitors.len(), spice_capacitors.len());
    for (at, femtofarads) in capacitors {
        let expected = spice_capacitors[at];
        assert!((femtofarads * 1e-15 / expected - 1.0).abs() < 1e-9, "{at}: {femtofarads} fF against {expected} F");
    }
    let sum: f64 = capacitors.iter().map(|(_, value)| value).sum();
    assert!((total / sum - 1.0).abs() < 1e-9);
    assert!((total * 1e-15 / (C_SIGNAL * length) - 1.0).abs() < 1e-9);
}

// -----------------------------------------------------------------------------
// OpenSTA
// -----------------------------------------------------------------------------

fn kit() -> (Vec<PathBuf>, Units, f64) {
    let found = kit_of(&netlist::clock_path(), SPINE_NET, STA_CORNER).expect("the kit's Liberty under $FLOW_HOME");
    (found.libraries, found.units, found.pin_capacitance)
}

/// Writes the netlist and `text` as spine.spef in `folder` and has OpenSTA read them.
fn opensta(folder: &Path, text: &str, total: f64) -> abric::error::Result<Reading> {
    let design = netlist::clock_path();
    let (libraries, units, _) = kit();
    std::fs::write(folder.join(NETLIST), design.verilog("abric test").unwrap()).unwrap();
    std::fs::write(folder.join("spine.spef"), text).unwrap();
    let job = Job {
        design: &design,
        net: SPINE_NET,
        libraries: &libraries,
        units: &units,
        netlist: NETLIST,
        spef: "spine.spef",
        transition: RAMP,
        clock_port: CLOCK_PORT,
    };
    read_spef::check(folder, "read_spef.tcl", &job, total)
}

fn written(length: f64) -> (RcLadder, String) {
    let rc = RcLadder::new(R_SIGNAL, C_SIGNAL, 16, length).unwrap();
    let (_, units, _) = kit();
    let net = spef::Net { name: SPINE_NET, ladder: &rc, resistance: R_SIGNAL, capacitance: C_SIGNAL };
    let text = spef::write(&netlist::clock_path(), &[net], &units, "abric test", "2026-12-20 00:00:00 UTC").unwrap();
    (rc, text)
}

#[test]
fn opensta_passes_the_written_spef_and_fails_damaged_ones() {
    let (rc, text) = written(1e-3);
    let total = rc.total_capacitance();
    let reading = opensta(&folder("good"), &text, total).unwrap();
    assert!((reading.wire_capacitance / total - 1.0).abs() < 1e-6);

    let renamed = text.replace("*1 spine\n", "*1 spine_renamed\n");
    let garbled = text.replace("*R_UNIT 1 KOHM\n", "*R_UNIT 1 KOHMS\n");
    let pin = text.replace("*3:CLK", "*3:CK");
    let instance = text.replace("*3 sink\n", "*3 sinks\n");
    let syntax = text.replace("*R_UNIT 1 KOHM\n", "*R_UNIT one KOHM\n");
    for (label, damaged, words) in [
        ("renamed", renamed, "net spine_renamed not found"),
        ("garbled", garbled, "unknown units KOHMS"),
        ("pin", pin, "sink:CK not found"),
        ("instance", instance, "sinks"),
        ("syntax", syntax, "syntax error"),
    ] {
        assert_ne!(damaged, text, "{label}: the damage must change the file");
        let error = opensta(&folder(label), &damaged, total).unwrap_err().to_string();
        assert!(error.contains(words), "{label}: {error}");
    }

    // the SPEF's capacitance must come back from OpenSTA, so a capacitance off by 1000 fails
    let error = opensta(&folder("total"), &text, total * 1000.0).unwrap_err().to_string();
    assert!(error.contains("where the SPEF holds"), "{error}");
}

#[test]
fn opensta_wire_delay_near_the_elmore_delay() {
    // 1 mm in 16 segments into the CLK pin: DMP's wire delay lies within 30 % of Elmore,
    // which a unit or a factor of 2 in R or C of the SPEF would break
    let (rc, text) = written(1e-3);
    let reading = opensta(&folder("elmore"), &text, rc.total_capacitance()).unwrap();
    let (_, _, pin) = kit();
    let elmore = moments::far_end(&rc, 0.0, pin).unwrap().elmore;
    let dmp = reading.delay("dmp_ceff_elmore").unwrap();
    for delay in [dmp.rise, dmp.fall] {
        assert!((delay / elmore - 1.0).abs() < 0.30, "DMP {delay:e} s against Elmore {elmore:e} s");
    }
    // by hand: 16 segments of 11.345 Ohm and 43.54 fF into 0.4749 fF, Elmore = R C / 2 + R C_pin
    let by_hand = 181.5235 * 696.6198e-15 / 2.0 + 181.5235 * pin;
    assert!((elmore / by_hand - 1.0).abs() < 1e-9, "{elmore:e} against {by_hand:e}");

    // design review DR-5: the two calculators must differ where the net is this long
    let arnoldi = reading.delay("arnoldi").unwrap();
    assert!((arnoldi.rise * 1e12 - dmp.rise * 1e12).abs() > 1e-3, "{arnoldi:?} {dmp:?}");

    // a SPEF with R or C doubled moves the DMP delay out of the bound
    let (_, units, _) = kit();
    for (label, resistance, capacitance) in [("r_doubled", 2.0 * R_SIGNAL, C_SIGNAL), ("c_doubled", R_SIGNAL, 2.0 * C_SIGNAL)] {
        let doubled = RcLadder::new(resistance, capacitance, 16, 1e-3).unwrap();
        let net = spef::Net { name: SPINE_NET, ladder: &doubled, resistance, capacitance };
        let text = spef::write(&netlist::clock_path(), &[net], &units, "abric test", "now").unwrap();
        let reading = opensta(&folder(label), &text, doubled.total_capacitance()).unwrap();
        let delay = reading.delay("dmp_ceff_elmore").unwrap().rise;
        assert!((delay / elmore - 1.0).abs() >= 0.30, "{label} gave {delay:e} s against Elmore {elmore:e} s");
    }
}

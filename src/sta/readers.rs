// -----------------------------------------------------------------------------
// readers.rs : written Liberty mapped by Yosys and timed by OpenSTA
// -----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::{Duration, Instant};

use nom::Parser;
use nom::branch::alt;
use nom::bytes::complete::take_while1;
use nom::character::complete::{char, multispace0, multispace1};
use nom::sequence::preceded;

use super::checks::{self, Report};
use super::{braced, complaint, remove, run};
use crate::error::{Error, Result};
use crate::spice::{fill, folder_of};
use crate::tech::liberty;

pub const MAP_TEMPLATE: &str = include_str!("../../sta/map.ys");
pub const TIMING_TEMPLATE: &str = include_str!("../../sta/map_timing.tcl");
pub const REGISTERS_TEMPLATE: &str = include_str!("../../sta/map_registers.tcl");

/// A design that every Liberty maps: its Verilog, its top module and, if it is clocked, its clock port.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Design<'a> {
    pub verilog: &'a str,
    pub top: &'a str,
    pub clock: Option<&'a str>,
}

pub const COMPARATOR: Design<'static> = Design { verilog: "tests/cases/comparator4.v", top: "comparator4", clock: None };
pub const COUNTER: Design<'static> = Design { verilog: "tests/cases/counter4.v", top: "counter4", clock: Some("clock") };
/// in the order of the command's lines
pub const DESIGNS: [Design<'static>; 2] = [COMPARATOR, COUNTER];

pub const CALCULATOR: &str = "dmp_ceff_elmore";
/// s, at every input port
pub const TRANSITION: f64 = 20e-12;
/// F, on every output port
pub const LOAD: f64 = 1e-15;
/// s, of the clock of a clocked design
pub const PERIOD: f64 = 1e-9;

/// Wall time of one Yosys run, after which its processes are killed.
pub const YOSYS_LIMIT: Duration = Duration::from_secs(120);

// files of a run folder
pub const MAP_SCRIPT: &str = "map.ys";
pub const TIMING_SCRIPT: &str = "map_timing.tcl";
pub const REGISTERS_SCRIPT: &str = "map_registers.tcl";
pub const NETLIST: &str = "mapped.v";
const LOGS: [&str; 3] = ["map.log", "map_timing.log", "map_registers.log"];

/// request of map_registers.tcl
const REGISTERS: &str = "registers";

/// What one Liberty made of the design.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    /// cell name and instance count, by name
    pub cells: Vec<(String, usize)>,
    pub startpoint: String,
    pub endpoint: String,
    /// s, the data arrival of the worst path
    pub delay: f64,
    /// s, of the setup check of the worst register-to-register path; None for a design without a clock
    pub slack: Option<f64>,
}

/// The register-to-register path of least setup slack, in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct RegisterPath {
    /// flip-flop instances
    pub launch: String,
    pub capture: String,
    pub arrival: f64,
    pub slack: f64,
}

/// build/runs/readers
pub fn runs_folder() -> PathBuf {
    Path::new("build").join("runs").join("readers")
}

/// A run folder under `runs` for each Liberty, named by the file's stem, with _2, _3 and so on
/// for a stem that was given before, such as lib/X.lib and build/lib/X.lib.
pub fn run_folders(libraries: &[PathBuf], runs: &Path) -> Result<Vec<PathBuf>> {
    let mut names: Vec<String> = Vec::new();
    for library in libraries {
        let stem = library
            .file_stem()
            .and_then(|stem| stem.to_str())
            .filter(|stem| !stem.is_empty())
            .ok_or_else(|| Error::Yosys(format!("{} has no file name to name its run folder", library.display())))?;
        let mut name = stem.to_string();
        let mut count = 1;
        while names.contains(&name) {
            count += 1;
            name = format!("{stem}_{count}");
        }
        names.push(name);
    }
    Ok(names.iter().map(|name| runs.join(name)).collect())
}

/// A path in double quotes for a Yosys script.
fn quoted(text: &str) -> Result<String> {
    if text.contains(['"', '\\', '\n']) {
        return Err(Error::Yosys(format!("\"{text}\" cannot be passed to Yosys in quotes")));
    }
    Ok(format!("\"{text}\""))
}

/// The filled Yosys script; paths are absolute, the netlist is beside the script.
pub fn map_script(library: &Path, design: &Path, top: &str) -> Result<String> {
    let values = [
        ("GENERATOR", format!("abric {} from sta/map.ys", env!("CARGO_PKG_VERSION"))),
        ("LIBERTY", quoted(&library.display().to_string())?),
        ("DESIGN", quoted(&design.display().to_string())?),
        ("TOP", top.to_string()),
        ("NETLIST", quoted(NETLIST)?),
    ];
    fill("sta/map.ys", MAP_TEMPLATE, &values)
}

/// The filled OpenSTA script, with the drive and load in the Liberty's units.
pub fn timing_script(library: &Path, top: &str, units: &liberty::Units) -> Result<String> {
    let values = [
        ("GENERATOR", format!("abric {} from sta/map_timing.tcl", env!("CARGO_PKG_VERSION"))),
        ("LIBERTY", braced(&library.display().to_string())?),
        ("NETLIST", braced(NETLIST)?),
        ("TOP", top.to_string()),
        ("TRANSITION", crate::net::spef::decimal(TRANSITION / units.time)),
        ("LOAD", crate::net::spef::decimal(LOAD / units.capacitance)),
        ("CALCULATOR", CALCULATOR.to_string()),
    ];
    fill("sta/map_timing.tcl", TIMING_TEMPLATE, &values)
}

/// The filled OpenSTA script of a clocked design, with the period, drive and load in the Liberty's units.
pub fn registers_script(library: &Path, top: &str, clock: &str, units: &liberty::Units) -> Result<String> {
    let values = [
        ("GENERATOR", format!("abric {} from sta/map_registers.tcl", env!("CARGO_PKG_VERSION"))),
        ("LIBERTY", braced(&library.display().to_string())?),
        ("NETLIST", braced(NETLIST)?),
        ("TOP", top.to_string()),
        ("CLOCK", braced(clock)?),
        ("PERIOD", crate::net::spef::decimal(PERIOD / units.time)),
        ("TRANSITION", crate::net::spef::decimal(TRANSITION / units.time)),
        ("LOAD", crate::net::spef::decimal(LOAD / units.capacitance)),
        ("CALCULATOR", CALCULATOR.to_string()),
    ];
    fill("sta/map_registers.tcl", REGISTERS_TEMPLATE, &values)
}

/// Maps `design` onto `library` alone in Yosys, then times the mapped netlist in OpenSTA, all in `folder`.
///
/// A clocked design is timed by its worst register-to-register path, and a Liberty without a
/// flip-flop cell fails it.
pub fn check(library: &Path, design: &Design, folder: &Path) -> Result<Reading> {
    let verilog = Path::new(design.verilog);
    let top = design.top;
    let text = std::fs::read_to_string(library).map_err(|cause| Error::io(library, cause))?;
    std::fs::read_to_string(verilog).map_err(|cause| Error::io(verilog, cause))?;
    let library_path = std::fs::canonicalize(library).map_err(|cause| Error::io(library, cause))?;
    let design_path = std::fs::canonicalize(verilog).map_err(|cause| Error::io(verilog, cause))?;
    std::fs::create_dir_all(folder).map_err(|cause| Error::io(folder, cause))?;
    remove(folder, &[NETLIST, LOGS[0], LOGS[1], LOGS[2]])?;

    // flip-flops of a clocked design
    // A Liberty that does not parse is left to Yosys, whose complaint names the line.
    let read = liberty::parse(&text, library);
    if let (Some(_), Ok(parsed)) = (design.clock, &read)
        && !parsed.root.groups_of("cell").any(|cell| cell.groups_of("ff").next().is_some())
    {
        return Err(Error::Yosys(format!("{} cannot map {top}: it has no flip-flop cell, a cell with an ff group", library.display())));
    }

    // mapping
    let script = folder.join(MAP_SCRIPT);
    let filled = map_script(&library_path, &design_path, top)?;
    std::fs::write(&script, filled).map_err(|cause| Error::io(&script, cause))?;
    yosys(&script).map_err(|error| Error::Yosys(not_mapped(library, top, bare(error))))?;

    // cells of the mapped netlist, all of them the Liberty's
    let read = read?;
    let names: Vec<&str> = read.root.groups_of("cell").filter_map(|cell| cell.arguments.first().map(String::as_str)).collect();
    let netlist = folder.join(NETLIST);
    let mapped = std::fs::read_to_string(&netlist).map_err(|cause| Error::io(&netlist, cause))?;
    let cells = mapped_cells(&mapped, top, &names)
        .map_err(|message| Error::Yosys(format!("{} maps badly, {}: {message}", library.display(), netlist.display())))?;

    // worst path
    let (name, filled) = match design.clock {
        None => (TIMING_SCRIPT, timing_script(&library_path, top, &read.units)?),
        Some(clock) => (REGISTERS_SCRIPT, registers_script(&library_path, top, clock, &read.units)?),
    };
    let script = folder.join(name);
    std::fs::write(&script, filled).map_err(|cause| Error::io(&script, cause))?;
    let log = run(&script).map_err(|error| Error::Sta(format!("{} does not time {top}: {}", library.display(), bare(error))))?;
    let located = |message: String| Error::Sta(format!("{}: {}: {message}", library.display(), script.with_extension("log").display()));
    let report = checks::parse(&log, &read.units).map_err(located)?;
    let time = read.units.time;
    match design.clock {
        None => {
            let (startpoint, endpoint, arrival) = worst_path(&report, &names).map_err(located)?;
            Ok(Reading { cells, startpoint, endpoint, delay: arrival * time, slack: None })
        }
        Some(_) => {
            let path = worst_register_path(&report, &names).map_err(located)?;
            Ok(Reading { cells, startpoint: path.launch, endpoint: path.capture, delay: path.arrival * time, slack: Some(path.slack * time) })
        }
    }
}

/// The message of a failed Yosys run, naming the Yosys cell that the Liberty has no cell for.
fn not_mapped(library: &Path, top: &str, message: String) -> String {
    match unmapped(&message) {
        Some(cell) => format!("{} does not map {top}, it has no cell for Yosys cell {cell}: {message}", library.display()),
        None => format!("{} does not map {top}: {message}", library.display()),
    }
}

/// The Yosys cell of dfflibmap's error "FF NAME (type $CELL) cannot be legalized".
fn unmapped(message: &str) -> Option<&str> {
    let start = message.find("(type $")? + "(type ".len();
    let end = start + message[start..].find(") cannot be legalized")?;
    Some(&message[start..end])
}

/// An error's message without its stage, to be put in another.
fn bare(error: Error) -> String {
    match error {
        Error::Yosys(message) | Error::Sta(message) => message,
        other => other.to_string(),
    }
}

/// Start and end port of the one worst path and its arrival in library units; the path must run
/// from an input port to an output port through cells of the Liberty only.
pub fn worst_path(report: &Report, cells: &[&str]) -> std::result::Result<(String, String, f64), String> {
    let paths = report.paths(CALCULATOR, "worst")?;
    let [path] = paths else {
        return Err(format!("{} worst paths where one was asked for", paths.len()));
    };
    let port = |text: &str, kind: &str| text.strip_suffix(&format!(" ({kind} port)")).map(str::to_string);
    let startpoint = port(&path.startpoint, "input").ok_or_else(|| format!("the worst path starts at {}, not an input port", path.startpoint))?;
    let endpoint = port(&path.endpoint, "output").ok_or_else(|| format!("the worst path ends at {}, not an output port", path.endpoint))?;
    let mut through = 0;
    for step in &path.steps {
        match step.cell.as_str() {
            "in" | "out" => {}
            cell if cells.contains(&cell) => through += 1,
            cell => return Err(format!("the worst path passes {} of cell {cell}, which the Liberty lacks", step.pin)),
        }
    }
    if through == 0 {
        return Err(format!("the worst path from {startpoint} to {endpoint} passes no cell"));
    }
    if !(path.arrival.is_finite() && path.arrival > 0.0) {
        return Err(format!("the worst path from {startpoint} to {endpoint} arrives at {}", path.arrival));
    }
    Ok((startpoint, endpoint, path.arrival))
}

/// The register-to-register path of least setup slack in request "registers", in library units.
///
/// Every path of the request must start and end at a flip-flop, pass cells of the Liberty only
/// and close with a setup check.
pub fn worst_register_path(report: &Report, cells: &[&str]) -> std::result::Result<RegisterPath, String> {
    let mut worst: Option<RegisterPath> = None;
    for path in report.paths(CALCULATOR, REGISTERS)? {
        let launch = flip_flop(&path.startpoint).ok_or_else(|| format!("a register path starts at {}, not a flip-flop", path.startpoint))?;
        let capture = flip_flop(&path.endpoint).ok_or_else(|| format!("a register path ends at {}, not a flip-flop", path.endpoint))?;
        let setup = path.setup.as_ref().ok_or_else(|| format!("the path from {launch} to {capture} has no setup check"))?;
        if let Some(step) = path.steps.iter().find(|step| !cells.contains(&step.cell.as_str())) {
            return Err(format!("the path from {launch} to {capture} passes {} of cell {}, which the Liberty lacks", step.pin, step.cell));
        }
        if !(path.arrival.is_finite() && path.arrival > 0.0 && setup.slack.is_finite()) {
            return Err(format!("the path from {launch} to {capture} arrives at {} with slack {}", path.arrival, setup.slack));
        }
        if worst.as_ref().is_none_or(|found| setup.slack < found.slack) {
            worst = Some(RegisterPath { launch: launch.to_string(), capture: capture.to_string(), arrival: path.arrival, slack: setup.slack });
        }
    }
    worst.ok_or_else(|| "the report holds no register-to-register path".to_string())
}

/// The instance of a startpoint or endpoint "NAME (rising edge-triggered flip-flop clocked by CLOCK)".
fn flip_flop(point: &str) -> Option<&str> {
    let (instance, kind) = point.split_once(" (")?;
    let kind = kind.strip_prefix("rising ").or_else(|| kind.strip_prefix("falling "))?;
    kind.starts_with("edge-triggered flip-flop clocked by ").then_some(instance)
}

/// One Yosys process on `script`, in the script's folder, within YOSYS_LIMIT.
///
/// The log goes beside the script as SCRIPT.log. A failed run, a time-out, or any line of the
/// log that is a warning, an error or a failed assertion, is an error, which names the first
/// error or assertion line if there is one.
pub fn yosys(script: &Path) -> Result<String> {
    tool("yosys", &["-s"], script, YOSYS_LIMIT, Error::Yosys)
}

fn tool(program: &str, arguments: &[&str], script: &Path, limit: Duration, wrap: fn(String) -> Error) -> Result<String> {
    let (status, text) = limited(program, arguments, script, limit, wrap)?;
    let log = script.with_extension("log");
    let crashed = |line: &str| line.contains("Assertion `") && line.trim_end().ends_with("failed.");
    let complaints: Vec<&str> = text.lines().filter(|line| complaint(line).is_some() || crashed(line)).collect();
    let first_error = complaints.iter().find(|line| crashed(line) || line.to_lowercase().contains("error"));
    if let Some(line) = first_error.or(complaints.first()) {
        return Err(wrap(format!("{}: {line}, see {}", script.display(), log.display())));
    }
    if !status.success() {
        return Err(wrap(format!("{program} failed on {} ({status}), see {}", script.display(), log.display())));
    }
    Ok(text)
}

/// One process of `program` on `script`, in the script's folder, with a TMPDIR of its own.
///
/// Its output goes beside the script as SCRIPT.log. Past `limit` the process and its children
/// are killed and the run is an error.
fn limited(program: &str, arguments: &[&str], script: &Path, limit: Duration, wrap: fn(String) -> Error) -> Result<(ExitStatus, String)> {
    let name = script.file_name().ok_or_else(|| wrap(format!("{} is not a file", script.display())))?;
    let log = script.with_extension("log");
    let output = std::fs::File::create(&log).map_err(|cause| Error::io(&log, cause))?;
    let errors = output.try_clone().map_err(|cause| Error::io(&log, cause))?;
    let temporary = scratch()?;
    let spawned = Command::new(program)
        .args(arguments)
        .arg(name)
        .current_dir(folder_of(script))
        .env("TMPDIR", &temporary)
        .stdin(Stdio::null())
        .stdout(output)
        .stderr(errors)
        .process_group(0)
        .spawn();
    let waited = spawned.map_err(|cause| wrap(format!("cannot start {program}: {cause}"))).and_then(|mut child| {
        let start = Instant::now();
        loop {
            match child.try_wait() {
                Ok(Some(status)) => return Ok(Some(status)),
                Ok(None) if start.elapsed() > limit => {
                    // yosys-abc runs as a child of Yosys and would outlive it, so the whole group is killed
                    let group = format!("-{}", child.id());
                    let _ = Command::new("kill").args(["-KILL", "--", &group]).status();
                    let _ = child.kill();
                    let _ = child.wait();
                    return Ok(None);
                }
                Ok(None) => std::thread::sleep(Duration::from_millis(20)),
                Err(cause) => return Err(wrap(format!("cannot wait for {program}: {cause}"))),
            }
        }
    });
    std::fs::remove_dir_all(&temporary).map_err(|cause| Error::io(&temporary, cause))?;
    let text = std::fs::read_to_string(&log).map_err(|cause| Error::io(&log, cause))?;
    match waited? {
        Some(status) => Ok((status, text)),
        None => Err(wrap(format!(
            "{program} on {} ran past its limit of {} s and was killed, see {}",
            script.display(),
            limit.as_secs_f64(),
            log.display()
        ))),
    }
}

/// A new folder directly under /tmp for one run's TMPDIR.
///
/// Yosys keeps its Liberty conversions for ABC in TMPDIR, keyed by the Liberty's path, and
/// trusts one that is no older than the file to the second, so a shared TMPDIR can hand ABC
/// an earlier Liberty. Each run gets its own folder instead. The name stays short because ABC
/// hangs when TMPDIR is long and TERM is unset or dumb.
fn scratch() -> Result<PathBuf> {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let count = COUNT.fetch_add(1, Ordering::Relaxed);
    let folder = Path::new("/tmp").join(format!("abric-yosys-{}-{count}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|cause| Error::io(&folder, cause))?;
    }
    std::fs::create_dir(&folder).map_err(|cause| Error::io(&folder, cause))?;
    Ok(folder)
}

/// Cells of module `top` in a netlist of Yosys's write_verilog -noattr -noexpr, each with its
/// instance count, by name.
///
/// The netlist must hold that module alone, and every cell must be one of `known`. A Yosys
/// cell such as $_AND_, or a statement of another shape, is an error.
pub fn mapped_cells(netlist: &str, top: &str, known: &[&str]) -> std::result::Result<Vec<(String, usize)>, String> {
    let text = uncommented(netlist)?;
    let mut module = false;
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    let mut statements: Vec<&str> = text.split(';').map(str::trim).collect();
    let last = statements.pop().unwrap_or_default();
    if last != "endmodule" {
        return Err(format!("the netlist ends in \"{last}\", not endmodule"));
    }
    for statement in statements {
        let first = statement.split(|c: char| c.is_whitespace() || c == '(').next().unwrap_or_default();
        match first {
            "module" => {
                let name = statement["module".len()..].split('(').next().unwrap_or_default().trim();
                if module || name != top {
                    return Err(format!("module {name} where the netlist should hold module {top} alone"));
                }
                module = true;
            }
            _ if !module => return Err(format!("\"{}\" before module {top}", head(statement))),
            "input" | "output" | "inout" | "wire" | "assign" => {}
            "endmodule" => return Err(format!("the netlist holds more than module {top}, \"{}\"", head(statement))),
            _ => {
                let cell = instance(statement).ok_or_else(|| format!("unparsed statement \"{}\"", head(statement)))?;
                *counts.entry(cell).or_default() += 1;
            }
        }
    }
    if !module {
        return Err(format!("the netlist has no module {top}"));
    }
    if counts.is_empty() {
        return Err(format!("module {top} holds no cell"));
    }
    for cell in counts.keys() {
        if cell.starts_with('$') {
            return Err(format!("Yosys cell {cell} is left in the netlist"));
        }
        if !known.contains(&cell.as_str()) {
            return Err(format!("cell {cell} is not in the Liberty"));
        }
    }
    Ok(counts.into_iter().collect())
}

/// The first line of a statement, for a message.
fn head(statement: &str) -> &str {
    statement.lines().next().unwrap_or_default().trim()
}

/// The netlist without its /* */ and // comments.
fn uncommented(netlist: &str) -> std::result::Result<String, String> {
    let mut text = String::new();
    let mut rest = netlist;
    loop {
        let block = rest.find("/*").unwrap_or(rest.len());
        let line = rest.find("//").unwrap_or(rest.len());
        let start = block.min(line);
        text.push_str(&rest[..start]);
        if start == rest.len() {
            return Ok(text);
        }
        if block < line {
            let end = rest[start + 2..].find("*/").ok_or("a /* comment that does not end")?;
            rest = &rest[start + 2 + end + 2..];
        } else {
            rest = rest[start..].find('\n').map_or("", |end| &rest[start + end..]);
        }
    }
}

/// The cell of an instance statement "CELL NAME (.A(x), .Y(y))", an escaped name without its backslash.
fn instance(statement: &str) -> Option<String> {
    fn name(text: &str) -> nom::IResult<&str, &str> {
        let escaped = preceded(char('\\'), take_while1(|c: char| !c.is_whitespace()));
        let plain = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '$');
        alt((escaped, plain)).parse(text)
    }
    let parsed: nom::IResult<&str, _> = (name, multispace1, name, multispace0, char('(')).parse(statement);
    let (rest, (cell, _, _, _, _)) = parsed.ok()?;
    rest.trim_end().ends_with(')').then(|| cell.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    const KNOWN: [&str; 4] = ["BUFx24_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"];

    // the shape of Yosys 0.69's write_verilog -noattr -noexpr, cut to three cells
    const MAPPED: &str = "/* Generated by Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0) */

module comparator4(a, b, greater, equal);
  input [3:0] a;
  wire [3:0] a;
  input [3:0] b;
  wire [3:0] b;
  output greater;
  wire greater;
  output equal;
  wire equal;
  wire _00_;
  wire _01_;
  INVx1_ASAP7_75t_R _34_ (
    .A(b[3]),
    .Y(_00_)
  );
  NAND2xp5_ASAP7_75t_R _42_ (
    .A(_00_),
    .B(a[3]),
    .Y(_01_)
  );
  INVx1_ASAP7_75t_R _69_ (
    .A(_01_),
    .Y(greater)
  );
  assign equal = 1'h0;
endmodule
";

    // the shape of an OpenSTA 3.1.0 log of map_timing.tcl, its driver list cut
    const LOG: &str = "abric: annotation
Found 3 unannotated drivers.
 a[3]
 _35_/Y
 _69_/Y
Found 0 partially unannotated drivers.
abric: units
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
abric: calculator dmp_ceff_elmore
abric: path worst
Startpoint: a[3] (input port)
Endpoint: greater (output port)
Path Group: unconstrained
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000 ^ input external delay
  20.0000    0.0000    0.0000 ^ a[3] (in)
   8.7104    9.3351    9.3351 v _35_/Y (INVx1_ASAP7_75t_R)
  12.2645   10.3249   19.6600 ^ _69_/Y (INVx1_ASAP7_75t_R)
  12.2645    0.0000   19.6600 ^ greater (out)
                      19.6600   data arrival time
----------------------------------------------------------------------
(Path is unconstrained)


abric: end
";

    // the shape of an OpenSTA 3.1.0 log of map_registers.tcl, its driver list and data paths cut
    const REGISTERS_LOG: &str = "abric: annotation
Found 2 unannotated drivers.
 clock
 _64_/QN
Found 0 partially unannotated drivers.
abric: units
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
abric: calculator dmp_ceff_elmore
abric: path registers
Startpoint: _64_ (rising edge-triggered flip-flop clocked by clock)
Endpoint: _67_ (rising edge-triggered flip-flop clocked by clock)
Path Group: clock
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000   clock clock (rise edge)
             0.0000    0.0000   clock network delay (propagated)
  20.0000    0.0000    0.0000 ^ _64_/CLK (DFFHQNx2_ASAP7_75t_R)
  10.4205   40.7817   40.7817 v _64_/QN (DFFHQNx2_ASAP7_75t_R)
  12.8448  125.0000  165.7817 v _62_/Y (NAND2xp5_ASAP7_75t_R)
   8.9475    8.9146  174.6963 ^ _63_/Y (INVx1_ASAP7_75t_R)
   8.9475    0.0000  174.6963 ^ _67_/D (DFFHQNx2_ASAP7_75t_R)
                     174.6963   data arrival time

          1000.0000 1000.0000   clock clock (rise edge)
             0.0000 1000.0000   clock network delay (propagated)
             0.0000 1000.0000   clock reconvergence pessimism
                    1000.0000 ^ _67_/CLK (DFFHQNx2_ASAP7_75t_R)
           -10.2256  989.7744   library setup time
                     989.7744   data required time
----------------------------------------------------------------------
                     989.7744   data required time
                    -174.6963   data arrival time
----------------------------------------------------------------------
                     815.0781   slack (MET)


Startpoint: _64_ (rising edge-triggered flip-flop clocked by clock)
Endpoint: _66_ (rising edge-triggered flip-flop clocked by clock)
Path Group: clock
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000   clock clock (rise edge)
             0.0000    0.0000   clock network delay (propagated)
  20.0000    0.0000    0.0000 ^ _64_/CLK (DFFHQNx2_ASAP7_75t_R)
  10.4205   40.7817   40.7817 v _64_/QN (DFFHQNx2_ASAP7_75t_R)
   7.9773  108.2015  148.9832 v _58_/Y (INVx1_ASAP7_75t_R)
   7.9773    0.0000  148.9832 v _66_/D (DFFHQNx2_ASAP7_75t_R)
                     148.9832   data arrival time

          1000.0000 1000.0000   clock clock (rise edge)
             0.0000 1000.0000   clock network delay (propagated)
             0.0000 1000.0000   clock reconvergence pessimism
                    1000.0000 ^ _66_/CLK (DFFHQNx2_ASAP7_75t_R)
           -12.1701  987.8298   library setup time
                     987.8298   data required time
----------------------------------------------------------------------
                     987.8298   data required time
                    -148.9832   data arrival time
----------------------------------------------------------------------
                     838.8466   slack (MET)


abric: end
";

    const FLOPS: [&str; 4] = ["DFFHQNx2_ASAP7_75t_R", "DFFLQNx3_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"];

    /// REGISTERS_LOG with its two paths swapped.
    fn swapped(log: &str) -> String {
        let first = log.find("Startpoint").unwrap();
        let second = first + 1 + log[first + 1..].find("Startpoint").unwrap();
        let end = log.find("abric: end").unwrap();
        format!("{}{}{}{}", &log[..first], &log[second..end], &log[first..second], &log[end..])
    }

    const KIT: liberty::Units = liberty::Units { time: 1e-12, capacitance: 1e-15, resistance: 1e3, voltage: 1.0 };

    fn folder(label: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("abric-readers-{}-{label}", std::process::id()));
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    #[test]
    fn warnings_and_errors_of_both_tools_are_found() {
        for line in [
            "Warning: ABC: merged SCL conversion failed, falling back to liberty format",
            "ERROR: ABC failed with status 6",
            "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
            "ERROR: Assertion failed: selection is not empty: t:$*",
            "Warning 1212: abric_asap7_tt.lib line 40, library abric_asap7_tt already exists.",
            "Error: map_timing.tcl, 9 module comparator4 not found.",
        ] {
            let log = format!("6.1.2. Re-integrating ABC results.\n{line}\nEnd of script.\n");
            assert_eq!(complaint(&log), Some(line), "{line}");
        }
        let clean = "ABC RESULTS:   INVx1_ASAP7_75t_R cells:       16
Found and reported 0 problems.
Removing temp directory.
End of script. Logfile hash: fd4ea8a69f, time: 0.21s, user: 0.09s, system: 0.03s, MEM: 33.95 MB peak
";
        assert_eq!(complaint(clean), None);
        assert_eq!(complaint(LOG), None);
    }

    #[test]
    fn a_tool_that_warns_errs_or_exits_badly_fails() {
        let place = folder("tool");
        for (label, body, words) in [
            ("warning", "echo 'Warning: Yosys has only limited support'", "Warning: Yosys"),
            ("error", "echo 'ERROR: Parser error in line 3'", "ERROR: Parser error"),
            ("exit", "echo done; exit 3", "failed on"),
            (
                "assertion",
                "echo 'Warning: ABC: merged SCL conversion failed'\necho \"yosys-abc: sclLiberty.c:1255: Assertion \\`a == b' failed.\"\necho 'ERROR: ABC failed with status 6'",
                "sclLiberty.c:1255: Assertion `a == b' failed.",
            ),
        ] {
            let script = place.join(format!("{label}.sh"));
            std::fs::write(&script, format!("{body}\n")).unwrap();
            let error = tool("sh", &[], &script, Duration::from_secs(20), Error::Yosys).unwrap_err().to_string();
            assert!(error.starts_with("yosys: ") && error.contains(words), "{label}: {error}");
        }
        let script = place.join("clean.sh");
        std::fs::write(&script, "echo 'End of script.'\n").unwrap();
        assert_eq!(tool("sh", &[], &script, Duration::from_secs(20), Error::Yosys).unwrap(), "End of script.\n");
        assert_eq!(std::fs::read_to_string(place.join("clean.log")).unwrap(), "End of script.\n");
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn a_run_past_its_limit_is_killed() {
        let place = folder("limit");
        let script = place.join("slow.sh");
        std::fs::write(&script, "echo started\nsleep 3 &\nwait\n").unwrap();
        let start = Instant::now();
        let error = tool("sh", &[], &script, Duration::from_millis(300), Error::Yosys).unwrap_err().to_string();
        assert!(error.contains("past its limit of 0.3 s"), "{error}");
        assert!(start.elapsed() < Duration::from_secs(2));
        assert_eq!(std::fs::read_to_string(place.join("slow.log")).unwrap(), "started\n");
        let quick = place.join("quick.sh");
        std::fs::write(&quick, "sleep 0.1\n").unwrap();
        assert!(tool("sh", &[], &quick, Duration::from_secs(20), Error::Yosys).is_ok());
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn each_run_has_a_short_temporary_folder_of_its_own() {
        let place = folder("scratch");
        let script = place.join("where.sh");
        std::fs::write(&script, "echo \"$TMPDIR\"\n").unwrap();
        let first = tool("sh", &[], &script, Duration::from_secs(20), Error::Yosys).unwrap();
        let second = tool("sh", &[], &script, Duration::from_secs(20), Error::Yosys).unwrap();
        assert_ne!(first, second);
        for folder in [first.trim(), second.trim()] {
            assert!(folder.starts_with("/tmp/abric-yosys-") && folder.len() < 32, "{folder}");
            assert!(!Path::new(folder).exists());
        }
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn cells_of_a_clean_netlist() {
        let cells = mapped_cells(MAPPED, "comparator4", &KNOWN).unwrap();
        assert_eq!(cells, [("INVx1_ASAP7_75t_R".to_string(), 2), ("NAND2xp5_ASAP7_75t_R".to_string(), 1)]);
    }

    #[test]
    fn a_netlist_with_a_foreign_or_yosys_cell_fails() {
        let foreign = MAPPED.replace("NAND2xp5_ASAP7_75t_R _42_", "NOR2xp33_ASAP7_75t_R _42_");
        assert!(mapped_cells(&foreign, "comparator4", &KNOWN).unwrap_err().contains("cell NOR2xp33_ASAP7_75t_R is not in the Liberty"));
        let internal = MAPPED.replace("NAND2xp5_ASAP7_75t_R _42_ (\n    .A(_00_),\n    .B(a[3]),", "\\$_AND_  _42_ (\n    .A(_00_),\n    .B(a[3]),");
        assert!(mapped_cells(&internal, "comparator4", &KNOWN).unwrap_err().contains("Yosys cell $_AND_ is left"));
        let latch = MAPPED.replace("INVx1_ASAP7_75t_R _69_", "$_DLATCH_P_ _69_");
        assert!(mapped_cells(&latch, "comparator4", &KNOWN).unwrap_err().contains("Yosys cell $_DLATCH_P_"));
    }

    #[test]
    fn a_netlist_of_another_shape_fails() {
        for (what, netlist) in [
            ("other top", MAPPED.replace("module comparator4(", "module comparator8(")),
            ("second module", MAPPED.replace("endmodule\n", "endmodule\nmodule extra(a);\n  input a;\nendmodule\n")),
            ("no endmodule", MAPPED.replace("endmodule\n", "")),
            ("unparsed", MAPPED.replace("  assign equal = 1'h0;", "  always @(a) x = 1;")),
            ("parameters", MAPPED.replace("INVx1_ASAP7_75t_R _34_ (", "INVx1_ASAP7_75t_R #(.W(1)) _34_ (")),
            ("no cells", MAPPED[..MAPPED.find("  INVx1").unwrap()].to_string() + "endmodule\n"),
            ("open comment", MAPPED.replace("*/\n", "\n")),
            ("empty", String::new()),
        ] {
            assert!(mapped_cells(&netlist, "comparator4", &KNOWN).is_err(), "{what} passed");
        }
    }

    #[test]
    fn worst_path_of_a_log() {
        let report = checks::parse(LOG, &KIT).unwrap();
        assert_eq!(worst_path(&report, &KNOWN).unwrap(), ("a[3]".to_string(), "greater".to_string(), 19.66));
    }

    #[test]
    fn a_worst_path_that_is_missing_or_not_through_the_design_fails() {
        let read = |log: &str| checks::parse(log, &KIT).and_then(|report| worst_path(&report, &KNOWN));
        let start = LOG.find("Startpoint").unwrap();
        let end = LOG.find("abric: end").unwrap();
        let none = format!("{}No paths found.\n{}", &LOG[..start], &LOG[end..]);
        assert!(read(&none).unwrap_err().contains("no paths"));
        let bare = LOG.replace("   8.7104    9.3351    9.3351 v _35_/Y (INVx1_ASAP7_75t_R)\n", "").replace(
            "  12.2645   10.3249   19.6600 ^ _69_/Y (INVx1_ASAP7_75t_R)\n",
            "",
        );
        assert!(read(&bare).unwrap_err().contains("passes no cell"));
        let foreign = LOG.replace("_69_/Y (INVx1_ASAP7_75t_R)", "_69_/Y (INVx2_ASAP7_75t_R)");
        assert!(read(&foreign).unwrap_err().contains("INVx2_ASAP7_75t_R, which the Liberty lacks"));
        let internal = LOG.replace("Endpoint: greater (output port)", "Endpoint: _69_/A (internal pin)");
        assert!(read(&internal).unwrap_err().contains("not an output port"));
        let other = LOG.replace("abric: path worst", "abric: path best");
        assert!(read(&other).is_err());
        let zero = LOG.replace("19.6600   data arrival time", "0.0000   data arrival time");
        assert!(read(&zero).unwrap_err().contains("arrives at 0"));
    }

    #[test]
    fn run_folders_by_stem() {
        let libraries = [
            PathBuf::from("lib/abric_asap7_tt.lib"),
            PathBuf::from("build/lib/abric_asap7_tt.lib"),
            PathBuf::from("lib/abric_asap7_ss.lib"),
            PathBuf::from("other/abric_asap7_tt.lib"),
        ];
        let folders = run_folders(&libraries, Path::new("runs")).unwrap();
        let names: Vec<String> = folders.iter().map(|folder| folder.display().to_string()).collect();
        assert_eq!(names, ["runs/abric_asap7_tt", "runs/abric_asap7_tt_2", "runs/abric_asap7_ss", "runs/abric_asap7_tt_3"]);
        assert!(run_folders(&[PathBuf::from("/")], Path::new("runs")).is_err());
    }

    #[test]
    fn scripts_are_filled_whole() {
        let map = map_script(Path::new("/work/lib/a b.lib"), Path::new("/work/comparator4.v"), "comparator4").unwrap();
        assert!(map.contains("read_liberty -lib \"/work/lib/a b.lib\"\n"));
        assert!(map.contains("abc -liberty \"/work/lib/a b.lib\" -script"));
        assert!(map.contains("write_verilog -noattr -noexpr -nohex -nodec \"mapped.v\""));
        assert!(map_script(Path::new("/work/lib/a\"b.lib"), Path::new("/work/c.v"), "comparator4").is_err());
        let timing = timing_script(Path::new("/work/lib/a b.lib"), "comparator4", &KIT).unwrap();
        assert!(timing.contains("read_liberty {/work/lib/a b.lib}\n"));
        assert!(timing.contains("set_input_transition 20 [all_inputs]\n") && timing.contains("set_load 1 [all_outputs]\n"));
        assert!(timing_script(Path::new("/work/lib/a{b.lib"), "comparator4", &KIT).is_err());
        let registers = registers_script(Path::new("/work/lib/a b.lib"), "counter4", "clock", &KIT).unwrap();
        assert!(registers.contains("create_clock -name {clock} -period 1000 [get_ports {clock}]\n"));
        assert!(registers.contains("link_design counter4\n") && registers.contains("set_load 1 [all_outputs]\n"));
    }

    #[test]
    fn a_missing_liberty_or_design_fails() {
        let place = folder("missing");
        let error = check(&place.join("nokit.lib"), &COMPARATOR, &place.join("run")).unwrap_err();
        assert!(matches!(&error, Error::Io { path, .. } if path.ends_with("nokit.lib")), "{error}");
        let library = place.join("abric_asap7_tt.lib");
        std::fs::write(&library, "library (x) {\n}\n").unwrap();
        let absent = place.join("absent.v");
        let design = Design { verilog: absent.to_str().unwrap(), ..COMPARATOR };
        let error = check(&library, &design, &place.join("run")).unwrap_err();
        assert!(error.to_string().contains("absent.v"), "{error}");
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn a_garbled_liberty_fails_with_yosys_complaint() {
        let place = folder("garbled");
        let library = place.join("garbled.lib");
        std::fs::write(&library, "library (garbled) {\n  time_unit : \"1ps\";\n  cell (INVx1_ASAP7_75t_R) {\n    area : 0.04;\n").unwrap();
        let error = check(&library, &COMPARATOR, &place.join("run")).unwrap_err().to_string();
        let log = std::fs::read_to_string(place.join("run/map.log")).unwrap();
        let line = log.lines().find(|line| line.starts_with("ERROR:")).expect("an ERROR line in the Yosys log");
        assert!(error.starts_with("yosys: ") && error.contains("garbled.lib does not map") && error.contains(line), "{error}");
        assert!(!place.join("run").join(NETLIST).exists());
        std::fs::remove_dir_all(&place).unwrap();
    }

    #[test]
    fn the_register_path_of_least_slack_in_either_order() {
        let expected = RegisterPath { launch: "_64_".into(), capture: "_67_".into(), arrival: 174.6963, slack: 815.0781 };
        for log in [REGISTERS_LOG.to_string(), swapped(REGISTERS_LOG)] {
            let report = checks::parse(&log, &KIT).unwrap();
            assert_eq!(report.paths(CALCULATOR, REGISTERS).unwrap().len(), 2);
            assert_eq!(worst_register_path(&report, &FLOPS).unwrap(), expected);
        }
        let falling = REGISTERS_LOG.replace("rising edge-triggered", "falling edge-triggered").replace("(rise edge)", "(fall edge)");
        let report = checks::parse(&falling, &KIT).unwrap();
        assert_eq!(worst_register_path(&report, &FLOPS).unwrap().capture, "_67_");
    }

    #[test]
    fn a_report_without_a_register_to_register_path_fails() {
        let read = |log: &str| checks::parse(log, &KIT).and_then(|report| worst_register_path(&report, &FLOPS));
        let from_port = REGISTERS_LOG.replace("Startpoint: _64_ (rising edge-triggered flip-flop clocked by clock)", "Startpoint: enable (input port clocked by clock)");
        assert!(read(&from_port).unwrap_err().contains("starts at enable (input port clocked by clock), not a flip-flop"));
        let to_port = REGISTERS_LOG.replace("Endpoint: _66_ (rising edge-triggered flip-flop clocked by clock)", "Endpoint: count[1] (output port clocked by clock)");
        assert!(read(&to_port).unwrap_err().contains("not a flip-flop"));
        let start = REGISTERS_LOG.find("Startpoint").unwrap();
        let end = REGISTERS_LOG.find("abric: end").unwrap();
        let none = format!("{}No paths found.\n{}", &REGISTERS_LOG[..start], &REGISTERS_LOG[end..]);
        assert!(read(&none).unwrap_err().contains("no paths for path registers"));
        let unconstrained = REGISTERS_LOG.replace("abric: path registers", "abric: path worst");
        assert!(read(&unconstrained).unwrap_err().contains("no path registers"));

        // a path that keeps its data lines but not its setup check
        let check = REGISTERS_LOG.find("\n          1000.0000").unwrap();
        let slack = REGISTERS_LOG.find("slack (MET)").unwrap() + "slack (MET)\n".len();
        let bare = format!("{}{}", &REGISTERS_LOG[..check + 1], &REGISTERS_LOG[slack..]);
        assert!(read(&bare).unwrap_err().contains("from _64_ to _67_ has no setup check"));
        let foreign = REGISTERS_LOG.replace("_58_/Y (INVx1_ASAP7_75t_R)", "_58_/Y (INVx2_ASAP7_75t_R)");
        assert!(read(&foreign).unwrap_err().contains("INVx2_ASAP7_75t_R, which the Liberty lacks"));
    }

    #[test]
    fn a_garbled_register_report_fails() {
        let read = |log: &str| checks::parse(log, &KIT).and_then(|report| worst_register_path(&report, &FLOPS));
        for (what, log) in [
            ("garbled setup line", REGISTERS_LOG.replacen("library setup time", "library setup tme", 1)),
            ("no slack", REGISTERS_LOG.replacen("                     815.0781   slack (MET)\n", "", 1)),
            ("no setup time", REGISTERS_LOG.replacen("           -10.2256  989.7744   library setup time\n", "", 1)),
            ("other arrival", REGISTERS_LOG.replacen("-174.6963   data arrival time", "-174.6000   data arrival time", 1)),
            ("other required", REGISTERS_LOG.replacen("                     989.7744   data required time\n---", "                     989.0000   data required time\n---", 1)),
            ("slack twice", REGISTERS_LOG.replacen("815.0781   slack (MET)\n", "815.0781   slack (MET)\n 815.0781   slack (MET)\n", 1)),
            ("clock in the data", REGISTERS_LOG.replacen("   8.9475    0.0000  174.6963 ^ _67_/D", " 0.0000 174.6963   clock clock (rise edge)\n   8.9475    0.0000  174.6963 ^ _67_/D", 1)),
            ("cut", REGISTERS_LOG[..REGISTERS_LOG.find("-148.9832").unwrap()].to_string()),
        ] {
            assert!(read(&log).is_err(), "{what} passed");
        }
    }

    #[test]
    fn an_unmapped_yosys_cell_is_named() {
        let message = "map.ys: ERROR: FF counter4_reset.$auto$ff.cc:337:slice$87 (type $_DFFE_PP0P_) cannot be legalized: dffs with async set or reset are not supported, see map.log";
        assert_eq!(unmapped(message), Some("$_DFFE_PP0P_"));
        let named = not_mapped(Path::new("nokit.lib"), "counter4_reset", message.to_string());
        assert!(named.starts_with("nokit.lib does not map counter4_reset, it has no cell for Yosys cell $_DFFE_PP0P_: map.ys: ERROR:"), "{named}");
        assert_eq!(unmapped("map.ys: ERROR: Parser error in line 3"), None);
    }
}

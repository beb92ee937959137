// -----------------------------------------------------------------------------
// prepare.rs : kit cell netlists prepared for ngspice
// -----------------------------------------------------------------------------

use std::collections::{HashMap, HashSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// Prefix of the model names in the merged corner card.
pub const MODEL_PREFIX: &str = "abric_";

/// The kit's folder under $PDK_ROOT.
pub const KIT: &str = "asap7";

/// Which card the prepared devices name.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Models {
    /// abric_nmos_* and abric_pmos_* of the merged corner card
    Merged,
    /// the kit card's own nmos_* and pmos_*
    Kit,
}

/// One cell's subcircuit and its children, ready to include.
#[derive(Debug, Clone)]
pub struct Prepared {
    pub cell: String,
    pub ports: Vec<String>,
    /// MOS devices of the cell and its children
    pub devices: usize,
    pub text: String,
}

/// $PDK_ROOT, which must name a folder.
pub fn pdk_root() -> Result<PathBuf> {
    let value = std::env::var_os("PDK_ROOT").filter(|value| !value.is_empty()).ok_or_else(|| {
        Error::Spice(format!("PDK_ROOT is not set; it must name the folder that holds {KIT}/"))
    })?;
    let folder = PathBuf::from(value);
    if !folder.is_dir() {
        return Err(Error::Spice(format!("PDK_ROOT is {}, which is not a folder", folder.display())));
    }
    Ok(folder)
}

/// The kit netlist's flavour of a cell from its name suffix.
fn flavour(cell: &str) -> Result<&'static str> {
    match cell.rsplit_once('_').map(|(_, suffix)| suffix) {
        Some("R") => Ok("R"),
        Some("L") => Ok("L"),
        Some("SL") => Ok("SL"),
        _ => Err(Error::Spice(format!(
            "cell {cell} does not end in _R, _L or _SL, so the kit netlist that holds it is not known"
        ))),
    }
}

/// The kit netlist $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_{R,L,SL}.sp that holds `cell`.
pub fn kit_netlist(cell: &str) -> Result<PathBuf> {
    flavour(cell)?;
    netlist_in(&pdk_root()?, cell)
}

fn netlist_in(root: &Path, cell: &str) -> Result<PathBuf> {
    let path = root.join(KIT).join("netlist").join(format!("asap7sc7p5t_28_{}.sp", flavour(cell)?));
    if !path.is_file() {
        return Err(Error::Spice(format!("cell {cell}: the kit netlist {} is missing", path.display())));
    }
    Ok(path)
}

/// One statement with its continuation lines joined.
struct Statement<'a> {
    line: usize,
    words: Vec<&'a str>,
}

struct Subcircuit<'a> {
    name: &'a str,
    ports: Vec<&'a str>,
    line: usize,
    body: Vec<Statement<'a>>,
}

/// Every subcircuit of a kit netlist by name.
struct Netlist<'a> {
    source: &'a Path,
    subcircuits: HashMap<&'a str, Subcircuit<'a>>,
}

fn keyword(word: &str, name: &str) -> bool {
    word.eq_ignore_ascii_case(name)
}

impl<'a> Netlist<'a> {
    /// Errors name `cell`, the cell the file was read for.
    fn parse(text: &'a str, source: &'a Path, cell: &str) -> Result<Self> {
        let place = |line: usize| format!("cell {cell}: {}:{line}", source.display());

        // statements
        let mut statements: Vec<Statement> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let trimmed = raw.trim();
            if trimmed.is_empty() || trimmed.starts_with(['*', '$']) {
                continue;
            }
            match trimmed.strip_prefix('+') {
                Some(rest) => {
                    let Some(last) = statements.last_mut() else {
                        return Err(Error::Spice(format!("{}: continuation line with no line before it", place(index + 1))));
                    };
                    last.words.extend(rest.split_whitespace());
                }
                None => statements.push(Statement { line: index + 1, words: trimmed.split_whitespace().collect() }),
            }
        }

        // subcircuits
        let mut subcircuits: HashMap<&str, Subcircuit> = HashMap::new();
        let mut open: Option<Subcircuit> = None;
        for statement in statements {
            let first = statement.words[0];
            if keyword(first, ".subckt") {
                if let Some(earlier) = &open {
                    return Err(Error::Spice(format!(
                        "{}: .subckt {} has no .ends before the next .subckt",
                        place(earlier.line),
                        earlier.name
                    )));
                }
                let Some(&name) = statement.words.get(1) else {
                    return Err(Error::Spice(format!("{}: .subckt has no name", place(statement.line))));
                };
                let ports = statement.words[2..].to_vec();
                if ports.is_empty() {
                    return Err(Error::Spice(format!("{}: .subckt {name} has no ports", place(statement.line))));
                }
                open = Some(Subcircuit { name, ports, line: statement.line, body: Vec::new() });
            } else if keyword(first, ".ends") {
                let Some(done) = open.take() else {
                    return Err(Error::Spice(format!("{}: .ends with no .subckt", place(statement.line))));
                };
                if let Some(earlier) = subcircuits.get(done.name) {
                    return Err(Error::Spice(format!(
                        "{}: .subckt {} is defined again (first at line {})",
                        place(done.line),
                        done.name,
                        earlier.line
                    )));
                }
                subcircuits.insert(done.name, done);
            } else if let Some(subcircuit) = open.as_mut() {
                subcircuit.body.push(statement);
            }
        }
        if let Some(earlier) = open {
            return Err(Error::Spice(format!("{}: .subckt {} has no .ends", place(earlier.line), earlier.name)));
        }
        Ok(Netlist { source, subcircuits })
    }

    /// The cell and the subcircuits it needs, children first, each once.
    fn needed(&self, cell: &str) -> Result<Vec<&Subcircuit<'a>>> {
        let Some(top) = self.subcircuits.get(cell) else {
            return Err(Error::Spice(format!("cell {cell} is not defined in {}", self.source.display())));
        };
        let mut order = Vec::new();
        let mut done = HashSet::new();
        let mut path = Vec::new();
        self.visit(cell, top, &mut order, &mut done, &mut path)?;
        Ok(order)
    }

    fn visit<'s>(
        &'s self,
        cell: &str,
        subcircuit: &'s Subcircuit<'a>,
        order: &mut Vec<&'s Subcircuit<'a>>,
        done: &mut HashSet<&'a str>,
        path: &mut Vec<&'a str>,
    ) -> Result<()> {
        if done.contains(subcircuit.name) {
            return Ok(());
        }
        if path.contains(&subcircuit.name) {
            return Err(Error::Spice(format!(
                "cell {cell}: subcircuit {} of {} instantiates itself",
                subcircuit.name,
                self.source.display()
            )));
        }
        path.push(subcircuit.name);
        for statement in &subcircuit.body {
            if !statement.words[0].starts_with(['x', 'X']) {
                continue;
            }
            let instance = statement.words[0];
            if statement.words.len() < 3 {
                return Err(Error::Spice(format!(
                    "cell {cell}: {}:{}: instance {instance} in {} needs nodes and a subcircuit name",
                    self.source.display(),
                    statement.line,
                    subcircuit.name
                )));
            }
            let child_name = statement.words[statement.words.len() - 1];
            let nodes = statement.words.len() - 2;
            let Some(child) = self.subcircuits.get(child_name) else {
                return Err(Error::Spice(format!(
                    "cell {cell}: {}:{}: instance {instance} in {} names subcircuit {child_name}, which is not defined in the file",
                    self.source.display(),
                    statement.line,
                    subcircuit.name
                )));
            };
            if nodes != child.ports.len() {
                return Err(Error::Spice(format!(
                    "cell {cell}: {}:{}: instance {instance} in {} has {nodes} nodes, but {child_name} has {} ports",
                    self.source.display(),
                    statement.line,
                    subcircuit.name,
                    child.ports.len()
                )));
            }
            self.visit(cell, child, order, done, path)?;
        }
        path.pop();
        done.insert(subcircuit.name);
        order.push(subcircuit);
        Ok(())
    }
}

/// One statement as written to the prepared netlist; true for a MOS device.
fn rewrite(cell: &str, source: &Path, subcircuit: &str, statement: &Statement, models: Models) -> Result<(String, bool)> {
    let words: Vec<&str> = statement.words.iter().copied().filter(|word| !word.starts_with('$')).collect();
    let fail = |what: String| Error::Spice(format!("cell {cell}: {}:{}: {what} in {subcircuit}", source.display(), statement.line));
    let name = words[0];
    let mos = name.starts_with(['m', 'M']);
    if name.starts_with(['r', 'R', 'c', 'C']) && words.len() < 4 {
        return Err(fail(format!("element {name} has {} fields, at least 4 are needed", words.len())));
    }
    if !mos {
        return Ok((words.join(" "), false));
    }

    // MOS device
    let positional = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
    if positional != 6 {
        return Err(fail(format!(
            "device {name} has {positional} fields before its parameters, not 6 (name, drain, gate, source, bulk, model)"
        )));
    }
    let model = words[5];
    let lower = model.to_ascii_lowercase();
    if !(lower.starts_with("nmos_") || lower.starts_with("pmos_")) {
        return Err(fail(format!("device {name} has model {model}, not an nmos_* or pmos_* of the kit card")));
    }
    // Rename M0 to NM0: ngspice takes a device of an OSDI model only under a name starting with N.
    let mut fins = false;
    let mut out = vec![format!("N{name}")];
    out.extend(words[1..5].iter().map(|word| word.to_string()));
    out.push(match models {
        Models::Merged => format!("{MODEL_PREFIX}{model}"),
        Models::Kit => model.to_string(),
    });
    for word in &words[6..] {
        let Some((key, _)) = word.split_once('=') else {
            return Err(fail(format!("device {name} has parameter {word}, not KEY=VALUE")));
        };
        if key.eq_ignore_ascii_case("w") {
            continue;
        }
        fins |= key.eq_ignore_ascii_case("nfin");
        out.push(word.to_string());
    }

    // Refuse a device without nfin: W is dropped, and the OSDI model would quietly give it one fin.
    if !fins {
        return Err(fail(format!("device {name} has no nfin=")));
    }
    Ok((out.join(" "), true))
}

fn prepare_from(netlist: &Netlist, cell: &str, models: Models) -> Result<Prepared> {
    let source = netlist.source;
    let needed = netlist.needed(cell)?;

    let mut text = String::new();
    let _ = writeln!(text, "* {cell} from {}, written by abric {}", source.display(), env!("CARGO_PKG_VERSION"));
    let _ = match models {
        Models::Merged => writeln!(text, "* for ngspice with OSDI BSIM-CMG and the merged corner card (models {MODEL_PREFIX}*)"),
        Models::Kit => writeln!(text, "* for ngspice with OSDI BSIM-CMG and the kit's own card"),
    };

    let mut devices = 0;
    for subcircuit in &needed {
        let _ = writeln!(text, "\n.subckt {} {}", subcircuit.name, subcircuit.ports.join(" "));
        for statement in &subcircuit.body {
            let (line, device) = rewrite(cell, source, subcircuit.name, statement, models)?;
            devices += usize::from(device);
            let _ = writeln!(text, "{line}");
        }
        let _ = writeln!(text, ".ends");
    }
    let top = &netlist.subcircuits[cell];
    Ok(Prepared { cell: cell.to_string(), ports: top.ports.iter().map(|port| port.to_string()).collect(), devices, text })
}

/// The subcircuit of `cell` in kit netlist text from `source`, with every child it instantiates,
/// prepared for ngspice's OSDI BSIM-CMG and pointed at the merged corner card.
pub fn prepare(kit_text: &str, source: &Path, cell: &str) -> Result<Prepared> {
    prepare_with(kit_text, source, cell, Models::Merged)
}

/// As `prepare`, with the devices naming the models of `models`.
pub fn prepare_with(kit_text: &str, source: &Path, cell: &str, models: Models) -> Result<Prepared> {
    let netlist = Netlist::parse(kit_text, source, cell)?;
    prepare_from(&netlist, cell, models)
}

/// The ports of `cell` in the order of its .subckt line in the kit netlist.
pub fn kit_ports(cell: &str) -> Result<Vec<String>> {
    let source = kit_netlist(cell)?;
    let text = std::fs::read_to_string(&source).map_err(|cause| Error::io(&source, cause))?;
    Ok(prepare_with(&text, &source, cell, Models::Kit)?.ports)
}

/// Writes `folder`/CELL.sp of every cell, reading each kit netlist once.
pub fn write(folder: &Path, cells: &[&str], models: Models) -> Result<Vec<PathBuf>> {
    let sources = cells.iter().map(|cell| kit_netlist(cell)).collect::<Result<Vec<_>>>()?;
    std::fs::create_dir_all(folder).map_err(|cause| Error::io(folder, cause))?;

    let mut written = vec![PathBuf::new(); cells.len()];
    for (k, source) in sources.iter().enumerate() {
        if sources[..k].contains(source) {
            continue;
        }
        let text = std::fs::read_to_string(source).map_err(|cause| Error::io(source, cause))?;
        let netlist = Netlist::parse(&text, source, cells[k])?;
        for j in (k..cells.len()).filter(|&j| sources[j] == *source) {
            let prepared = prepare_from(&netlist, cells[j], models)?;
            let path = folder.join(format!("{}.sp", cells[j]));
            super::whole::write_whole(&path, &prepared.text)?;
            written[j] = path;
        }
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT_TEXT: &str = "\
* Design:\tINVx1_ASAP7_75t_R
* Start of included file INVx1_ASAP7_75t_R.pex.sp.pex

.subckt PM_INVx1_ASAP7_75t_R%A vss 22 10 16
+ 3
c1 3 vss 0.0887847f $X=0.081 $Y=0.0245
r1 22 10 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $thickness=3.6e-08
+ $X=0.027 $Y=0.234 $X2=0.027 $Y2=0.1845
r2 10 3 14.6259 $a=3.24e-16 $layer=V0LIG $X=0.061
+ $Y=0.1335
.ends

.subckt PM_INVx1_ASAP7_75t_R%Y vss 17 13 7
c1 7 vss 0.00713519f $X=0.027 $Y=0.036
r1 17 13 2.7211 $w=2.1e-08 $l=8e-09 $layer=Gate_1 $thickness=5.6e-08
r2 13 7 1e3
.ends

*
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162

* Start of included file INVx1_ASAP7_75t_R.pex.sp.pxi
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g N_A_3
+ PM_INVx1_ASAP7_75t_R%A
x_PM_INVx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d PM_INVx1_ASAP7_75t_R%Y
cc_1 N_M0_d N_A_3 0.00251825f $X=0.135 $Y=0.0795
.ends
*
";

    fn source() -> &'static Path {
        Path::new("asap7sc7p5t_28_R.sp")
    }

    fn failure(text: &str, cell: &str) -> String {
        prepare(text, source(), cell).unwrap_err().to_string()
    }

    #[test]
    fn cell_and_children_prepared() {
        let prepared = prepare(KIT_TEXT, source(), "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(prepared.cell, "INVx1_ASAP7_75t_R");
        assert_eq!(prepared.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!(prepared.devices, 2);
        let text = &prepared.text;
        assert!(text.starts_with("* INVx1_ASAP7_75t_R from asap7sc7p5t_28_R.sp, written by abric"), "{text}");
        assert!(!text.contains('$') && !text.contains("W="), "{text}");

        let a = text.find(".subckt PM_INVx1_ASAP7_75t_R%A vss 22 10 16 3\n").unwrap();
        let y = text.find(".subckt PM_INVx1_ASAP7_75t_R%Y vss 17 13 7\n").unwrap();
        let top = text.find(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n").unwrap();
        assert!(a < top && y < top);
        for line in [
            "c1 3 vss 0.0887847f\n",
            "r1 22 10 10.3626\n",
            "r2 10 3 14.6259\n",
            "r2 13 7 1e3\n",
            "NM0 N_M0_d N_M0_g VSS VSS abric_nmos_rvt L=2e-08 nfin=3\n",
            "NM1 N_M1_d N_M1_g VDD VDD abric_pmos_rvt L=2e-08 nfin=3\n",
            "x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g N_A_3 PM_INVx1_ASAP7_75t_R%A\n",
            "cc_1 N_M0_d N_A_3 0.00251825f\n",
        ] {
            assert!(text.contains(line), "no {line} in\n{text}");
        }
        assert_eq!(text.matches(".subckt").count(), 3);
        assert_eq!(text.matches(".ends").count(), 3);
    }

    #[test]
    fn kit_model_names_kept() {
        let prepared = prepare_with(KIT_TEXT, source(), "INVx1_ASAP7_75t_R", Models::Kit).unwrap();
        assert!(prepared.text.contains("NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3\n"), "{}", prepared.text);
        assert!(!prepared.text.contains(MODEL_PREFIX));
    }

    #[test]
    fn shared_children_written_once_before_their_parents() {
        let text = "\
.subckt PM_LEAF a b
r1 a b 1
.ends
.subckt PM_MID a b
x1 a b PM_LEAF
x2 b a PM_LEAF
.ends
.subckt TOP_R p q
x1 p q PM_MID
x2 q p PM_LEAF
.ends
";
        let prepared = prepare(text, source(), "TOP_R").unwrap();
        assert_eq!(prepared.devices, 0);
        let leaf = prepared.text.find(".subckt PM_LEAF").unwrap();
        let middle = prepared.text.find(".subckt PM_MID").unwrap();
        let top = prepared.text.find(".subckt TOP_R").unwrap();
        assert!(leaf < middle && middle < top);
        assert_eq!(prepared.text.matches(".subckt PM_LEAF").count(), 1);
    }

    #[test]
    fn unknown_cell_and_missing_child_refused() {
        let error = failure(KIT_TEXT, "INVx9_ASAP7_75t_R");
        assert!(error.contains("cell INVx9_ASAP7_75t_R is not defined in asap7sc7p5t_28_R.sp"), "{error}");

        let text = KIT_TEXT.replace(".subckt PM_INVx1_ASAP7_75t_R%Y", ".subckt PM_INVx1_ASAP7_75t_R%Z");
        let error = failure(&text, "INVx1_ASAP7_75t_R");
        assert!(error.contains("cell INVx1_ASAP7_75t_R") && error.contains("PM_INVx1_ASAP7_75t_R%Y, which is not defined"), "{error}");
    }

    #[test]
    fn garbled_subcircuits_refused() {
        let cases = [
            (".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n", ".subckt\n", ".subckt has no name"),
            (".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n", ".subckt INVx1_ASAP7_75t_R\n", "has no ports"),
            ("x_PM_INVx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d", "x_PM_INVx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d N_extra", "has 5 nodes, but"),
            ("+ $Y=0.1335\n.ends\n", "+ $Y=0.1335\n", "PM_INVx1_ASAP7_75t_R%A has no .ends before"),
            ("cc_1 N_M0_d N_A_3 0.00251825f $X=0.135 $Y=0.0795\n.ends", "cc_1", "has no .ends"),
            ("M1 N_M1_d N_M1_g VDD VDD pmos_rvt", "M1 N_M1_d N_M1_g VDD pmos_rvt", "device M1 has 5 fields before its parameters, not 6"),
            ("c1 7 vss 0.00713519f $X=0.027", "c1 7 vss $X=0.027", "element c1 has 3 fields, at least 4"),
            ("L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162", "L=2e-08 W=8.1e-08 $X=0.071 $Y=0.162", "device M1 has no nfin="),
            ("pmos_rvt L=2e-08", "pfet L=2e-08", "device M1 has model pfet"),
            ("\n.subckt PM_INVx1_ASAP7_75t_R%A", "\n+ 1\n.subckt PM_INVx1_ASAP7_75t_R%A", "continuation line with no line before it"),
            ("*\n.subckt INVx1", ".ends\n.subckt INVx1", ".ends with no .subckt"),
            (".subckt PM_INVx1_ASAP7_75t_R%Y", ".subckt PM_INVx1_ASAP7_75t_R%A", "is defined again"),
        ];
        for (from, to, expected) in cases {
            assert!(KIT_TEXT.contains(from), "{from}");
            let text = KIT_TEXT.replacen(from, to, 1);
            let error = failure(&text, "INVx1_ASAP7_75t_R");
            assert!(error.contains(expected) && error.contains("cell INVx1_ASAP7_75t_R"), "{to}: {error}");
            assert!(error.contains("asap7sc7p5t_28_R.sp"), "{error}");
        }
    }

    #[test]
    fn fields_at_the_limits_accepted() {
        let text = ".subckt ONE_R a\nM0 a a a a nmos_rvt nfin=1\nr1 a 0 1\nx1 a PM_ONE\n.ends\n.subckt PM_ONE b\nc1 b 0 1f\n.ends\n";
        let prepared = prepare(text, source(), "ONE_R").unwrap();
        assert_eq!(prepared.devices, 1);
        assert!(prepared.text.contains("NM0 a a a a abric_nmos_rvt nfin=1\n"));

        let past = [
            ("M0 a a a a nmos_rvt", "M0 a a a a a nmos_rvt", "device M0 has 7 fields before its parameters"),
            ("x1 a PM_ONE", "x1 PM_ONE", "instance x1 in ONE_R needs nodes"),
            ("r1 a 0 1", "r1 a 0", "element r1 has 3 fields"),
        ];
        for (from, to, expected) in past {
            let error = failure(&text.replace(from, to), "ONE_R");
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn flavour_from_the_suffix() {
        let root = std::env::temp_dir().join(format!("abric-prepare-{}", std::process::id()));
        let folder = root.join(KIT).join("netlist");
        std::fs::create_dir_all(&folder).unwrap();
        for (cell, file) in [("INVx1_ASAP7_75t_R", "R"), ("INVx1_ASAP7_75t_L", "L"), ("INVx1_ASAP7_75t_SL", "SL")] {
            let path = folder.join(format!("asap7sc7p5t_28_{file}.sp"));
            std::fs::write(&path, "*\n").unwrap();
            assert_eq!(netlist_in(&root, cell).unwrap(), path);
        }
        for cell in ["INVx1_ASAP7_75t_Q", "INVx1_ASAP7_75t_SRAM", "INVx1"] {
            let error = netlist_in(&root, cell).unwrap_err().to_string();
            assert!(error.contains(&format!("cell {cell} does not end in _R, _L or _SL")), "{error}");
            assert!(kit_netlist(cell).is_err());
        }
        std::fs::remove_file(folder.join("asap7sc7p5t_28_L.sp")).unwrap();
        let error = netlist_in(&root, "INVx1_ASAP7_75t_L").unwrap_err().to_string();
        assert!(error.contains("cell INVx1_ASAP7_75t_L: the kit netlist") && error.contains("is missing"), "{error}");
        std::fs::remove_dir_all(&root).unwrap();
    }
}

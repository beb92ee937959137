// -----------------------------------------------------------------------------
// record.rs : inputs of a finished ngspice run, for reuse of its log
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use crate::error::{Error, Result};

/// Deepest chain of .include lines followed.
const DEPTH: usize = 8;

/// FNV-1a, 64 bits; the record compares contents, so any fixed hash serves.
pub fn hash(bytes: &[u8]) -> u64 {
    let mut value: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        value ^= u64::from(*byte);
        value = value.wrapping_mul(0x0000_0100_0000_01b3);
    }
    value
}

fn read(path: &Path) -> Result<Vec<u8>> {
    std::fs::read(path).map_err(|cause| Error::io(path, cause))
}

/// The file that an .include, .inc or .lib line names, with the rest of the line, or None.
fn included(line: &str, folder: &Path) -> Option<(PathBuf, String)> {
    let mut words = line.split_whitespace();
    let keyword = words.next()?.to_lowercase();
    if !matches!(keyword.as_str(), ".include" | ".inc" | ".lib") {
        return None;
    }
    let named = words.next()?.trim_matches(|c| c == '"' || c == '\'');
    let rest: Vec<&str> = words.collect();

    // a .lib line with no section after its file opens a section of a library file
    if keyword == ".lib" && rest.is_empty() {
        return None;
    }
    Some((folder.join(named), rest.join(" ")))
}

/// The deck's text with each included file's name replaced by the hash of its content, so
/// that the same deck written into another folder or project gives the same text.
fn contents(path: &Path, depth: usize, lines: &mut Vec<String>) -> Result<()> {
    if depth > DEPTH {
        return Err(Error::Spice(format!("{}: .include lines nest deeper than {DEPTH}", path.display())));
    }
    let text = String::from_utf8_lossy(&read(path)?).into_owned();
    let folder = crate::spice::folder_of(path);
    let mut own = String::new();
    for line in text.lines() {
        match included(line, folder) {
            Some((file, rest)) => {
                let mut inner = Vec::new();
                contents(&file, depth + 1, &mut inner).map_err(|error| match error {
                    Error::Io { .. } => Error::Spice(format!("{}: included file {} cannot be read", path.display(), file.display())),
                    other => other,
                })?;
                own.push_str(&format!(".include {:016x} {rest}\n", hash(inner.join("\n").as_bytes())));
                lines.extend(inner);
            }
            None => {
                own.push_str(line);
                own.push('\n');
            }
        }
    }
    lines.push(format!("text {:016x}", hash(own.as_bytes())));
    Ok(())
}

/// The ngspice that PATH gives.
fn ngspice_binary() -> Option<PathBuf> {
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path).map(|folder| folder.join("ngspice")).find(|candidate| candidate.is_file())
}

/// The ngspice release line, such as "** ngspice-45 : ...", and a hash of everything that
/// makes that build: its whole --version text (solver and options), its binary, and the spinit
/// of its share folder with the script folders that the environment may set instead.
fn ngspice_build() -> Result<[String; 2]> {
    static BUILD: OnceLock<std::result::Result<[String; 2], String>> = OnceLock::new();
    BUILD
        .get_or_init(|| {
            let binary = ngspice_binary().ok_or("ngspice is not on PATH")?;
            let output = std::process::Command::new(&binary).arg("--version").output().map_err(|cause| format!("cannot start ngspice: {cause}"))?;
            let text = String::from_utf8_lossy(&output.stdout).into_owned();
            let release = text.lines().find(|line| line.contains("ngspice-")).map(|line| line.trim().to_string()).ok_or_else(|| format!("ngspice --version printed no release: {text:?}"))?;
            let mut bytes = text.into_bytes();
            bytes.extend(std::fs::read(&binary).map_err(|cause| format!("{}: {cause}", binary.display()))?);
            let spinit = binary.parent().and_then(Path::parent).map(|prefix| prefix.join("share/ngspice/scripts/spinit"));
            if let Some(text) = spinit.and_then(|path| std::fs::read(path).ok()) {
                bytes.extend(text);
            }
            for variable in ["SPICE_SCRIPTS", "SPICE_LIB_DIR", "SPICE_ASCIIRAWFILE"] {
                bytes.extend(format!("{variable}={:?}", std::env::var_os(variable)).into_bytes());
            }
            Ok([format!("ngspice {release}"), format!("ngspice-build {:016x}", hash(&bytes))])
        })
        .clone()
        .map_err(Error::Spice)
}

/// Every input that decides what ngspice prints for `deck` in its folder: the deck and each
/// file it includes, by content, the folder's .spiceinit and each OSDI model that it loads, and
/// the ngspice build. A line each.
pub fn inputs(deck: &Path) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    contents(deck, 0, &mut lines)?;
    let spiceinit = crate::spice::folder_of(deck).join(".spiceinit");
    if spiceinit.exists() {
        let text = String::from_utf8_lossy(&read(&spiceinit)?).into_owned();
        lines.push(format!("spiceinit {:016x}", hash(text.as_bytes())));
        for model in text.lines().filter_map(|line| line.trim().strip_prefix("osdi ")) {
            lines.push(format!("osdi {:016x}", hash(&read(Path::new(model.trim()))?)));
        }
    }
    lines.extend(ngspice_build()?);
    Ok(lines)
}

/// DECK.inputs beside the deck, the record of its last run.
pub fn path_of(deck: &Path) -> PathBuf {
    deck.with_extension("inputs")
}

/// The hash line of each file that the run writes, by file name, or None where one is missing.
fn outputs_of(outputs: &[PathBuf]) -> Option<Vec<String>> {
    outputs
        .iter()
        .map(|path| {
            let bytes = std::fs::read(path).ok()?;
            let name = path.file_name()?.to_string_lossy().into_owned();
            Some(format!("output {name} {:016x}", hash(&bytes)))
        })
        .collect()
}

/// The record of a run that finished and whose log was read: its inputs, the files it wrote
/// and its log, by content.
pub fn write(deck: &Path, inputs: &[String], log: &str, outputs: &[PathBuf]) -> Result<()> {
    let path = path_of(deck);
    let written = outputs_of(outputs).ok_or_else(|| Error::Spice(format!("{}: a file that the run writes is missing", deck.display())))?;
    let mut text = String::from("# inputs of the ngspice run whose log lies beside this file, and the files it wrote, by content; written once the log was read\n");
    for line in inputs.iter().chain(&written) {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(&format!("log {:016x}\n", hash(log.as_bytes())));
    std::fs::write(&path, text).map_err(|cause| Error::io(&path, cause))
}

/// Drops the record, before a run that may not finish.
pub fn remove(deck: &Path) -> Result<()> {
    let path = path_of(deck);
    match std::fs::remove_file(&path) {
        Err(cause) if cause.kind() != std::io::ErrorKind::NotFound => Err(Error::io(&path, cause)),
        _ => Ok(()),
    }
}

/// The log of an earlier run of the same inputs, where the record holds exactly `inputs`, and
/// the files it wrote and the log beside it are those it recorded; else None, and the deck runs
/// again.
pub fn reusable(deck: &Path, inputs: &[String], outputs: &[PathBuf]) -> Option<String> {
    let record = std::fs::read_to_string(path_of(deck)).ok()?;
    let log = std::fs::read(deck.with_extension("log")).ok()?;
    let mut expected: Vec<String> = inputs.to_vec();
    expected.extend(outputs_of(outputs)?);
    expected.push(format!("log {:016x}", hash(&log)));
    let lines: Vec<&str> = record.lines().filter(|line| !line.starts_with('#')).collect();
    (lines == expected).then(|| String::from_utf8_lossy(&log).into_owned())
}

#[cfg(test)]
mod tests {
    use crate::spice::record::*;

    fn folder(label: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("abric-record-{}-{label}", std::process::id()));
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(path.join("cells")).unwrap();
        path
    }

    /// A deck in `root`/run that includes `root`/cells/cell.sp by its absolute path.
    fn project(root: &Path, cell: &str) -> PathBuf {
        std::fs::create_dir_all(root.join("run")).unwrap();
        std::fs::write(root.join("cells/cell.sp"), cell).unwrap();
        let deck = root.join("run/deck.sp");
        std::fs::write(&deck, format!("* deck\n.include {}\nv1 a 0 1\n.end\n", root.join("cells/cell.sp").display())).unwrap();
        deck
    }

    #[test]
    fn fnv_of_known_strings() {
        assert_eq!(hash(b""), 0xcbf2_9ce4_8422_2325);
        assert_eq!(hash(b"a"), 0xaf63_dc4c_8601_ec8c);
        assert_eq!(hash(b"foobar"), 0x85944171f73967e8);
    }

    #[test]
    fn the_same_deck_in_another_folder_has_the_same_inputs() {
        let one = project(&folder("one"), ".subckt cell a\n.ends\n");
        let other = project(&folder("other"), ".subckt cell a\n.ends\n");
        assert_eq!(inputs(&one).unwrap(), inputs(&other).unwrap());
        let lines = inputs(&one).unwrap();
        assert!(lines[lines.len() - 2].starts_with("ngspice ** ngspice-"), "{lines:?}");
        assert!(lines[lines.len() - 1].starts_with("ngspice-build "), "{lines:?}");
    }

    #[test]
    fn a_change_in_the_deck_an_included_file_or_the_spiceinit_changes_the_inputs() {
        let root = folder("change");
        let deck = project(&root, ".subckt cell a\n.ends\n");
        let before = inputs(&deck).unwrap();

        let cell = std::fs::read_to_string(root.join("cells/cell.sp")).unwrap();
        std::fs::write(root.join("cells/cell.sp"), cell.replace("a\n", "b\n")).unwrap();
        assert_ne!(inputs(&deck).unwrap(), before);
        std::fs::write(root.join("cells/cell.sp"), cell).unwrap();
        assert_eq!(inputs(&deck).unwrap(), before);

        let text = std::fs::read_to_string(&deck).unwrap();
        std::fs::write(&deck, text.replace("v1 a 0 1", "v1 a 0 2")).unwrap();
        assert_ne!(inputs(&deck).unwrap(), before);
        std::fs::write(&deck, &text).unwrap();

        std::fs::write(root.join("run/.spiceinit"), "set num_threads=1\n").unwrap();
        let with_init = inputs(&deck).unwrap();
        assert_ne!(with_init, before);
        std::fs::write(root.join("model.osdi"), "one").unwrap();
        std::fs::write(root.join("run/.spiceinit"), format!("set num_threads=1\nosdi {}\n", root.join("model.osdi").display())).unwrap();
        let with_model = inputs(&deck).unwrap();
        std::fs::write(root.join("model.osdi"), "two").unwrap();
        assert_ne!(inputs(&deck).unwrap(), with_model);
    }

    #[test]
    fn a_missing_include_or_model_fails() {
        let root = folder("missing");
        let deck = project(&root, ".subckt cell a\n.ends\n");
        std::fs::remove_file(root.join("cells/cell.sp")).unwrap();
        let error = inputs(&deck).unwrap_err().to_string();
        assert!(error.contains("cell.sp cannot be read"), "{error}");
        let deck = project(&root, ".subckt cell a\n.ends\n");
        std::fs::write(root.join("run/.spiceinit"), "osdi /no/such/model.osdi\n").unwrap();
        assert!(inputs(&deck).is_err());
        assert!(inputs(&root.join("run/none.sp")).is_err());
    }

    #[test]
    fn a_log_is_reused_only_with_its_own_record() {
        let root = folder("reuse");
        let deck = project(&root, ".subckt cell a\n.ends\n");
        let now = inputs(&deck).unwrap();
        let log = deck.with_extension("log");
        let waveform = root.join("run/point.raw");
        let outputs = [waveform.clone()];

        // no record, then a record with its log and waveforms
        std::fs::write(&log, "delay = 1\n").unwrap();
        std::fs::write(&waveform, "one").unwrap();
        assert_eq!(reusable(&deck, &now, &outputs), None);
        write(&deck, &now, "delay = 1\n", &outputs).unwrap();
        assert_eq!(reusable(&deck, &now, &outputs).as_deref(), Some("delay = 1\n"));

        // another log or waveform, a waveform gone, other inputs, a garbled or cut record, or none
        std::fs::write(&log, "delay = 2\n").unwrap();
        assert_eq!(reusable(&deck, &now, &outputs), None);
        std::fs::write(&log, "delay = 1\n").unwrap();
        std::fs::write(&waveform, "two").unwrap();
        assert_eq!(reusable(&deck, &now, &outputs), None);
        std::fs::write(&waveform, "one").unwrap();
        assert!(reusable(&deck, &now, &outputs).is_some());
        assert_eq!(reusable(&deck, &now, &[root.join("run/other.raw")]), None);
        assert_eq!(reusable(&deck, &now, &[]), None);
        let mut other = now.clone();
        other[0].push('0');
        assert_eq!(reusable(&deck, &other, &outputs), None);
        assert_eq!(reusable(&deck, &now[1..], &outputs), None);
        let record = std::fs::read_to_string(path_of(&deck)).unwrap();
        std::fs::write(path_of(&deck), record.replace("log ", "lag ")).unwrap();
        assert_eq!(reusable(&deck, &now, &outputs), None);
        std::fs::write(path_of(&deck), &record[..record.len() / 2]).unwrap();
        assert_eq!(reusable(&deck, &now, &outputs), None);
        remove(&deck).unwrap();
        remove(&deck).unwrap();
        assert_eq!(reusable(&deck, &now, &outputs), None);

        // a record is not written while a file the run writes is missing
        std::fs::remove_file(&waveform).unwrap();
        assert!(write(&deck, &now, "delay = 1\n", &outputs).is_err());
    }
}

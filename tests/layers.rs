// -----------------------------------------------------------------------------
// layers.rs : use graph of src/, free of circles and upward imports
// -----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// Stages from the bottom up. A file may import from its own stage or from a stage below it.
const STAGES: [&str; 15] = [
    "error", "tech", "section", "field", "fit", "net", "spice", "sta", "bench", "delays", "report", "liberty", "paths", "lib", "main",
];

/// One source file, its text reduced to code.
struct File {
    name: String,
    stage: String,
    module: Vec<String>,
    code: String,
}

/// Every .rs file under `folder`, in name order, named from the folder above `src`.
fn read_files(folder: &Path, src: &Path, found: &mut Vec<File>) -> Result<(), String> {
    let entries = std::fs::read_dir(folder).map_err(|cause| format!("{}: {cause}", folder.display()))?;
    let mut paths: Vec<PathBuf> = entries.filter_map(|entry| entry.ok().map(|entry| entry.path())).collect();
    paths.sort();
    for path in paths {
        if path.is_dir() {
            read_files(&path, src, found)?;
            continue;
        }
        if path.extension().is_none_or(|extension| extension != "rs") {
            continue;
        }
        let text = std::fs::read_to_string(&path).map_err(|cause| format!("{}: {cause}", path.display()))?;
        let relative = path.strip_prefix(src).expect("under src");
        let mut module: Vec<String> = relative.with_extension("").iter().map(|part| part.to_string_lossy().into_owned()).collect();
        let stage = module[0].clone();
        if module.last().is_some_and(|last| last == "mod") || module == ["lib"] || module == ["main"] {
            module.pop();
        }
        let name = Path::new(src.file_name().expect("a named folder")).join(relative).display().to_string();
        found.push(File { name, stage, module, code: code(&text) });
    }
    Ok(())
}

/// `text` with each comment, string and character literal turned into one space.
fn code(text: &str) -> String {
    let chars: Vec<char> = text.chars().collect();
    let at = |k: usize| chars.get(k).copied().unwrap_or(' ');
    let mut out = String::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let word_before = i > 0 && (chars[i - 1].is_alphanumeric() || chars[i - 1] == '_');
        let hashes = (i + 1..chars.len()).take_while(|&k| chars[k] == '#').count();
        let mut k = i + 1;
        if c == '/' && at(i + 1) == '/' {
            while k < chars.len() && chars[k] != '\n' {
                k += 1;
            }
        } else if c == '/' && at(i + 1) == '*' {
            let mut depth = 1;
            k = i + 2;
            while k < chars.len() && depth > 0 {
                let pair = (chars[k], at(k + 1));
                depth += match pair {
                    ('/', '*') => 1,
                    ('*', '/') => -1,
                    _ => 0,
                };
                k += if matches!(pair, ('/', '*') | ('*', '/')) { 2 } else { 1 };
            }
        } else if c == 'r' && !word_before && at(i + 1 + hashes) == '"' {
            // A raw string ends at a quote followed by as many hashes as it opened with.
            k = i + 2 + hashes;
            while k < chars.len() && !(chars[k] == '"' && (1..=hashes).all(|h| at(k + h) == '#')) {
                k += 1;
            }
            k += 1 + hashes;
        } else if c == '"' {
            while k < chars.len() && chars[k] != '"' {
                k += if chars[k] == '\\' { 2 } else { 1 };
            }
            k += 1;
        } else if c == '\'' && at(i + 1) == '\\' {
            k = i + 3;
            while k < chars.len() && chars[k] != '\'' {
                k += 1;
            }
            k += 1;
        } else if c == '\'' && at(i + 2) == '\'' {
            k = i + 3;
        } else {
            out.push(c);
            i += 1;
            continue;
        }
        out.push(' ');
        i = k;
    }
    out
}

/// Words, `::` and single marks.
fn tokens(code: &str) -> Vec<String> {
    let chars: Vec<char> = code.chars().collect();
    let mut found = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let start = i;
        if chars[i].is_alphanumeric() || chars[i] == '_' {
            while i < chars.len() && (chars[i].is_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
        } else if chars[i] == ':' && chars.get(i + 1) == Some(&':') {
            i += 2;
        } else {
            i += 1;
            if chars[start].is_whitespace() {
                continue;
            }
        }
        found.push(chars[start..i].iter().collect());
    }
    found
}

/// Every path of one use tree, such as a::{b, c::{d, e}}, with `prefix` ahead of each.
fn use_paths(tree: &[String], prefix: Vec<String>, found: &mut Vec<Vec<String>>) {
    let mut path = prefix;
    let mut i = 0;
    while i < tree.len() {
        match tree[i].as_str() {
            "{" => {
                let mut depth = 0;
                let mut start = i + 1;
                for k in i..tree.len() {
                    match tree[k].as_str() {
                        "{" => depth += 1,
                        "}" => depth -= 1,
                        _ => {}
                    }
                    if (depth == 1 && tree[k] == ",") || (depth == 0 && tree[k] == "}") {
                        use_paths(&tree[start..k], path.clone(), found);
                        start = k + 1;
                    }
                    if depth == 0 {
                        break;
                    }
                }
                return;
            }
            "as" => break,
            "::" | "*" => {}
            "self" if !path.is_empty() => {}
            word => path.push(word.to_string()),
        }
        i += 1;
    }
    if !path.is_empty() {
        found.push(path);
    }
}

/// The file that `path`, written in module `here`, names; None outside the crate. A bare first
/// word names a child that this file declares by `mod child;`. An inline module of the file is
/// taken to reach those children too, as a test module does through `use super::*`.
fn target<'a>(modules: &'a BTreeMap<Vec<String>, String>, declared: &BTreeSet<Vec<String>>, here: &[String], path: &[String]) -> Option<&'a String> {
    let first = path.first()?.as_str();
    let parent = (0..=here.len()).rev().find(|&k| declared.contains(&[&here[..k], &path[..1]].concat()));
    let (mut base, rest) = match (first, parent) {
        ("crate", _) => (Vec::new(), &path[1..]),
        ("self", _) => (here.to_vec(), &path[1..]),
        ("super", _) => {
            let count = path.iter().take_while(|part| *part == "super").count();
            (here[..here.len().saturating_sub(count)].to_vec(), &path[count..])
        }
        (_, Some(k)) => (here[..k].to_vec(), path),
        _ => return None,
    };
    base.extend(rest.iter().cloned());
    (0..=base.len()).rev().find_map(|k| modules.get(&base[..k]))
}

/// Files that one file imports, from its use statements, its crate, super and self paths and its
/// bare paths into the children it declares.
fn imports(file: &File, modules: &BTreeMap<Vec<String>, String>) -> BTreeSet<String> {
    let words = tokens(&file.code);
    let is_word = |word: &str| word.chars().all(|c| c.is_alphanumeric() || c == '_');
    let mut declared = BTreeSet::new();
    let mut paths = Vec::new();
    let mut inline: Vec<(String, usize)> = Vec::new();
    let mut depth = 0;
    let mut i = 0;
    while i < words.len() {
        let mut here = file.module.clone();
        here.extend(inline.iter().map(|(name, _)| name.clone()));
        let next = |k: usize| words.get(i + k).map_or("", String::as_str);
        let after_colons = i > 0 && words[i - 1] == "::";
        match words[i].as_str() {
            "mod" if next(2) == "{" => inline.push((next(1).to_string(), depth + 1)),
            "mod" if next(2) == ";" => {
                declared.insert([here.clone(), vec![next(1).to_string()]].concat());
            }
            "{" => depth += 1,
            "}" => {
                if inline.last().is_some_and(|(_, level)| *level == depth) {
                    inline.pop();
                }
                depth -= 1;
            }
            "use" => {
                let end = (i..words.len()).find(|&k| words[k] == ";").unwrap_or(words.len());
                let mut trees = Vec::new();
                use_paths(&words[i + 1..end], Vec::new(), &mut trees);
                paths.extend(trees.into_iter().map(|path| (here.clone(), path)));
                i = end;
            }
            word if next(1) == "::" && !after_colons && is_word(word) => {
                let mut path = vec![words[i].clone()];
                let mut k = i + 1;
                while k + 1 < words.len() && words[k] == "::" && is_word(&words[k + 1]) {
                    path.push(words[k + 1].clone());
                    k += 2;
                }
                paths.push((here.clone(), path));
                i = k - 1;
            }
            _ => {}
        }
        i += 1;
    }

    // Paths are read once every declaration is known, as a use line may come before its mod line.
    let mut found = BTreeSet::new();
    for (here, path) in paths {
        if let Some(name) = target(modules, &declared, &here, &path).filter(|name| **name != file.name) {
            found.insert(name.clone());
        }
    }
    found
}

/// Every circle and every import from a stage above in the tree `src`, each named; none is clean.
fn faults(src: &Path) -> Vec<String> {
    if !src.is_dir() {
        return vec![format!("no folder {}", src.display())];
    }
    let mut files = Vec::new();
    if let Err(error) = read_files(src, src, &mut files) {
        return vec![error];
    }
    let mut found = Vec::new();
    let rank = |stage: &str| STAGES.iter().position(|known| *known == stage);
    for file in files.iter().filter(|file| rank(&file.stage).is_none()) {
        found.push(format!("{}: stage {} is not in the stage order", file.name, file.stage));
    }

    // main.rs is left out of the graph, because it is the binary's own crate root and reaches
    // the library by abric:: paths alone.
    let modules: BTreeMap<Vec<String>, String> =
        files.iter().filter(|file| file.stage != "main").map(|file| (file.module.clone(), file.name.clone())).collect();
    let stages: BTreeMap<&String, &String> = files.iter().map(|file| (&file.name, &file.stage)).collect();
    let mut graph: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for file in files.iter().filter(|file| file.stage != "main") {
        graph.insert(file.name.clone(), imports(file, &modules));
    }

    // upward imports
    for (from, targets) in &graph {
        for to in targets {
            if let (Some(low), Some(high)) = (rank(stages[from]), rank(stages[to]))
                && high > low
            {
                found.push(format!("{from} imports {to}, and stage {} is above stage {}", stages[to], stages[from]));
            }
        }
    }

    // circles, as the files that reach each other
    let reach = |start: &String| {
        let mut seen = BTreeSet::new();
        let mut open = vec![start.clone()];
        while let Some(name) = open.pop() {
            for next in &graph[&name] {
                if seen.insert(next.clone()) {
                    open.push(next.clone());
                }
            }
        }
        seen
    };
    let reached: BTreeMap<&String, BTreeSet<String>> = graph.keys().map(|name| (name, reach(name))).collect();
    let mut named = BTreeSet::new();
    for (name, seen) in &reached {
        let circle: Vec<&String> = seen.iter().filter(|other| reached[other].contains(*name)).collect();
        if circle.len() > 1 && named.insert(circle.clone()) {
            found.push(format!("circle of {}", circle.iter().map(|name| name.as_str()).collect::<Vec<_>>().join(", ")));
        }
    }
    found
}

#[test]
fn src_has_no_circle_and_no_upward_import() {
    let found = faults(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src"));
    assert!(found.is_empty(), "{}", found.join("\n"));
}

// the checker on small trees

/// A tree of `files` under a fresh folder, and its src folder.
fn tree(label: &str, files: &[(&str, &str)]) -> PathBuf {
    let root = std::env::temp_dir().join(format!("abric-layers-{}-{label}", std::process::id()));
    if root.exists() {
        std::fs::remove_dir_all(&root).unwrap();
    }
    for (name, text) in files {
        let path = root.join(name);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
    }
    root.join("src")
}

#[test]
fn a_two_file_circle_is_found() {
    let src = tree(
        "circle",
        &[
            ("src/lib.rs", "pub mod net;\n"),
            ("src/net/mod.rs", "pub mod ladder;\n\nuse ladder::Ladder;\n\npub fn number() {}\n"),
            ("src/net/ladder.rs", "pub struct Ladder;\n\nfn count() {\n    super::number();\n}\n"),
        ],
    );
    assert_eq!(faults(&src), ["circle of src/net/ladder.rs, src/net/mod.rs"]);
}

#[test]
fn a_bare_path_into_a_child_closes_a_circle() {
    let src = tree(
        "bare",
        &[
            ("src/lib.rs", "pub mod tech;\n"),
            ("src/tech/mod.rs", "mod lef;\n\npub fn microns(value: f64) -> f64 {\n    value\n}\n\npub fn read() -> f64 {\n    lef::read()\n}\n"),
            ("src/tech/lef.rs", "use super::microns;\n\npub fn read() -> f64 {\n    microns(1.0)\n}\n"),
        ],
    );
    assert_eq!(faults(&src), ["circle of src/tech/lef.rs, src/tech/mod.rs"]);
}

#[test]
fn bare_paths_down_into_children_pass() {
    let src = tree(
        "bare-clean",
        &[
            ("src/lib.rs", "pub mod tech;\n"),
            (
                "src/tech/mod.rs",
                "mod lef;\nmod units;\n\npub use units::microns;\n\npub fn read() -> f64 {\n    lef::read()\n}\n\n\
                 #[cfg(test)]\nmod tests {\n    use super::*;\n\n    #[test]\n    fn reads() {\n        assert_eq!(lef::read(), units::microns(1.0));\n    }\n}\n",
            ),
            ("src/tech/lef.rs", "use super::units::microns;\n\npub fn read() -> f64 {\n    microns(1.0)\n}\n"),
            ("src/tech/units.rs", "pub fn microns(value: f64) -> f64 {\n    value\n}\n"),
        ],
    );
    assert_eq!(faults(&src), Vec::<String>::new());
}

#[test]
fn an_upward_import_in_a_nested_tree_is_found() {
    let src = tree(
        "upward",
        &[
            ("src/lib.rs", "pub mod error;\npub mod net;\npub mod tech;\n"),
            ("src/error.rs", "pub struct Error;\n"),
            ("src/net/mod.rs", "pub mod ladder;\n"),
            ("src/net/ladder.rs", "pub struct Ladder;\n"),
            ("src/tech/mod.rs", "use crate::{error::Error, net::{self, ladder::{Ladder}}};\n"),
        ],
    );
    let found = faults(&src);
    assert_eq!(found.len(), 2, "{found:?}");
    assert!(found.contains(&"src/tech/mod.rs imports src/net/ladder.rs, and stage net is above stage tech".to_string()), "{found:?}");
    assert!(found.contains(&"src/tech/mod.rs imports src/net/mod.rs, and stage net is above stage tech".to_string()), "{found:?}");
}

#[test]
fn a_clean_tree_passes() {
    let src = tree(
        "clean",
        &[
            ("src/lib.rs", "pub mod error;\npub mod net;\n\nuse net::{ladder::{self, Ladder}, number};\n"),
            ("src/main.rs", "use abric::net;\n\nfn main() {}\n"),
            ("src/error.rs", "pub struct Error;\n"),
            ("src/net/mod.rs", "pub mod ladder;\n\nuse ladder::Ladder;\n\npub fn number() {}\n"),
            (
                "src/net/ladder.rs",
                "use crate::error::Error;\n\n/// crate::paths::deck in a comment\npub struct Ladder;\n\n\
                 const NAME: &str = \"crate::paths::deck\";\nconst QUOTE: char = '\"';\n\n\
                 #[cfg(test)]\nmod tests {\n    use super::*;\n}\n",
            ),
        ],
    );
    assert_eq!(faults(&src), Vec::<String>::new());
}

#[test]
fn a_file_outside_the_stage_order_fails() {
    let src = tree("unnamed", &[("src/lib.rs", "pub mod extra;\n"), ("src/extra.rs", "pub fn extra() {}\n")]);
    assert_eq!(faults(&src), ["src/extra.rs: stage extra is not in the stage order"]);
}

#[test]
fn a_missing_src_folder_fails() {
    let src = tree("missing", &[("README.md", "no sources\n")]);
    assert_eq!(faults(&src), [format!("no folder {}", src.display())]);
}

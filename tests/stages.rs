use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

// lowest first: a stage may import itself and the stages before it
const STAGES: [&str; 7] = ["kit", "runs", "model", "tables", "checks", "mis", "study"];
// every stage but the study is a product stage, and none of them may import the study
const STUDY: &str = "study";
const ROOT_FILES: [&str; 2] = ["lib.rs", "main.rs"];

type Graph = BTreeMap<String, BTreeSet<String>>;

fn stage_of(name: &str) -> Option<usize> {
    STAGES.iter().position(|s| *s == name)
}

fn skip_space(text: &[u8], at: &mut usize) {
    while text.get(*at).is_some_and(|c| c.is_ascii_whitespace()) {
        *at += 1;
    }
}

fn name(text: &[u8], at: &mut usize) -> Option<String> {
    let start = *at;
    while text.get(*at).is_some_and(|c| c.is_ascii_alphanumeric() || *c == b'_') {
        *at += 1;
    }
    if *at == start || text[start].is_ascii_digit() {
        *at = start;
        return None;
    }
    Some(String::from_utf8_lossy(&text[start..*at]).into_owned())
}

// one use tree after `crate::`: a path, a glob or a braced group, as the paths it names
fn use_tree(text: &[u8], at: &mut usize, prefix: &[String], out: &mut Vec<Vec<String>>) -> Result<(), String> {
    match text.get(*at) {
        Some(b'{') => {
            *at += 1;
            loop {
                skip_space(text, at);
                if text.get(*at) == Some(&b'}') {
                    *at += 1;
                    return Ok(());
                }
                use_tree(text, at, prefix, out)?;
                skip_space(text, at);
                if text[*at..].starts_with(b"as") && text.get(*at + 2).is_some_and(|c| c.is_ascii_whitespace()) {
                    *at += 2;
                    skip_space(text, at);
                    name(text, at).ok_or("a rename without a name")?;
                    skip_space(text, at);
                }
                match text.get(*at) {
                    Some(b',') => *at += 1,
                    Some(b'}') => {
                        *at += 1;
                        return Ok(());
                    }
                    _ => return Err("a group that is not closed".into()),
                }
            }
        }
        Some(b'*') => {
            *at += 1;
            out.push(prefix.to_vec());
            Ok(())
        }
        _ => {
            let segment = name(text, at).ok_or("no name")?;
            let mut path = prefix.to_vec();
            if segment != "self" {
                path.push(segment);
            }
            let more = text[*at..].starts_with(b"::")
                && text.get(*at + 2).is_some_and(|c| c.is_ascii_alphabetic() || matches!(c, b'_' | b'{' | b'*'));
            if more {
                *at += 2;
                return use_tree(text, at, &path, out);
            }
            out.push(path);
            Ok(())
        }
    }
}

// the file a path names: a file of the stage folder by its second segment, else the folder's mod.rs
fn target(path: &[String], files: &BTreeSet<String>) -> Result<String, String> {
    let stage = path.first().ok_or("it names no stage")?;
    if stage_of(stage).is_none() {
        return Err(format!("{stage} is no stage folder"));
    }
    let file = match path.get(1) {
        Some(next) if files.contains(&format!("{stage}/{next}.rs")) => format!("{stage}/{next}.rs"),
        _ => format!("{stage}/mod.rs"),
    };
    if !files.contains(&file) {
        return Err(format!("{file} is not among the files"));
    }
    Ok(file)
}

// the files each file imports, and what could not be read
fn read(files: &[(String, String)]) -> (Graph, Vec<String>) {
    let names: BTreeSet<String> = files.iter().map(|(path, _)| path.clone()).collect();
    let mut graph = Graph::new();
    let mut faults = Vec::new();
    if files.is_empty() {
        faults.push("no source file to check".to_string());
    }
    for (path, text) in files {
        let parts: Vec<&str> = path.split('/').collect();
        match parts.as_slice() {
            [file] if ROOT_FILES.contains(file) => continue,
            [folder, _] if stage_of(folder).is_some() => {}
            [folder, _] => {
                faults.push(format!("{path}: {folder} is no stage folder"));
                continue;
            }
            _ => {
                faults.push(format!("{path}: outside every stage folder"));
                continue;
            }
        }
        let edges = graph.entry(path.clone()).or_default();
        let bytes = text.as_bytes();

        // crate paths
        for (start, _) in text.match_indices("crate::") {
            let mut at = start + "crate::".len();
            let mut paths = Vec::new();
            let found = use_tree(bytes, &mut at, &[], &mut paths).and_then(|_| {
                paths.iter().map(|p| target(p, &names)).collect::<Result<Vec<_>, _>>()
            });
            match found {
                Ok(targets) => edges.extend(targets),
                Err(e) => {
                    let shown: String = text[start..].chars().take(40).collect();
                    faults.push(format!("{path}: cannot read `{}`: {e}", shown.lines().next().unwrap_or("")));
                }
            }
        }

        // a folder's mod.rs may name its own files without crate::
        if path.ends_with("/mod.rs") {
            let folder = parts[0];
            for line in text.lines() {
                let words: Vec<&str> = line.split_whitespace().collect();
                let child = match words.as_slice() {
                    ["mod", child] | ["pub", "mod", child] => child.strip_suffix(';'),
                    _ => None,
                };
                let Some(child) = child else { continue };
                let needle = format!("{child}::");
                let named = text.match_indices(&needle).any(|(k, _)| {
                    k == 0 || text[..k].ends_with("self::") || (!matches!(bytes[k - 1], b'_' | b':') && !bytes[k - 1].is_ascii_alphanumeric())
                });
                if named {
                    edges.insert(format!("{folder}/{child}.rs"));
                }
            }
        }
        if text.contains("super::super") {
            faults.push(format!("{path}: a super::super path, which this check does not read"));
        }
        edges.remove(path);
    }
    (graph, faults)
}

// the files that reach each other, each group once
fn circles(graph: &Graph) -> Vec<Vec<String>> {
    let reach = |from: &String| -> BTreeSet<String> {
        let mut seen = BTreeSet::new();
        let mut next: Vec<&String> = graph.get(from).into_iter().flatten().collect();
        while let Some(file) = next.pop() {
            if seen.insert(file.clone()) {
                next.extend(graph.get(file).into_iter().flatten());
            }
        }
        seen
    };
    let reached: BTreeMap<&String, BTreeSet<String>> = graph.keys().map(|f| (f, reach(f))).collect();
    let mut out: Vec<Vec<String>> = Vec::new();
    for (file, seen) in &reached {
        if !seen.contains(*file) || out.iter().any(|c| c.contains(file)) {
            continue;
        }
        let circle = seen.iter().filter(|other| reached.get(other).is_some_and(|back| back.contains(*file))).cloned().collect();
        out.push(circle);
    }
    out
}

fn faults(files: &[(String, String)]) -> Vec<String> {
    let (graph, mut faults) = read(files);
    for (file, targets) in &graph {
        let stage = file.split('/').next().unwrap();
        let rank = stage_of(stage).unwrap();
        for to in targets {
            let other = to.split('/').next().unwrap();
            if stage_of(other).unwrap() > rank {
                faults.push(format!("{file} imports {to}, of {other}, a later stage than {stage}"));
            }
            if other == STUDY && stage != STUDY {
                faults.push(format!("{file} imports {to}; no product stage imports the study folder"));
            }
        }
    }
    for circle in circles(&graph) {
        faults.push(format!("circle: {}", circle.join(", ")));
    }
    faults
}

fn sources(dir: &Path, under: &str, out: &mut Vec<(String, String)>) {
    let mut entries: Vec<_> = std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().path()).collect();
    entries.sort();
    for path in entries {
        let name = path.file_name().unwrap().to_str().unwrap();
        let relative = if under.is_empty() { name.to_string() } else { format!("{under}/{name}") };
        if path.is_dir() {
            sources(&path, &relative, out);
        } else if name.ends_with(".rs") {
            out.push((relative, std::fs::read_to_string(&path).unwrap()));
        }
    }
}

fn files(pairs: &[(&str, &str)]) -> Vec<(String, String)> {
    pairs.iter().map(|(path, text)| (path.to_string(), text.to_string())).collect()
}

#[test]
fn one_stage_up_fails_and_the_same_stage_passes() {
    let base = [
        ("lib.rs", "pub mod kit;\npub mod runs;\npub mod model;\n"),
        ("kit/mod.rs", "pub mod cells;\n"),
        ("kit/cells.rs", "use crate::kit::{self, CELL_PREFIX};\n"),
        ("runs/mod.rs", "pub mod decks;\n\nuse crate::runs::decks::{Deck, Measures};\nuse crate::kit::cells::Cell;\n"),
        ("model/mod.rs", "pub mod fit;\n"),
        ("model/fit.rs", ""),
    ];
    assert_eq!(faults(&files(&base)), Vec::<String>::new());

    let same = [base.as_slice(), &[("runs/decks.rs", "pub fn edge_step(m: &crate::runs::decks::Measures) {}\nuse crate::kit;\n")]].concat();
    assert_eq!(faults(&files(&same)), Vec::<String>::new());
    let up = [base.as_slice(), &[("runs/decks.rs", "pub fn bound() -> f64 { crate::model::fit::bound(1.0) }\n")]].concat();
    let found = faults(&files(&up));
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].contains("runs/decks.rs imports model/fit.rs"), "{found:?}");

    // a product stage that reads the study fails twice over, while the study may read any stage
    let study = [
        base.as_slice(),
        &[("checks/mod.rs", "pub mod validate;\n"), ("checks/validate.rs", "use crate::study::share;\n"), ("study/mod.rs", ""), ("study/share.rs", "use crate::checks::validate;\n")],
    ]
    .concat();
    let found = faults(&files(&study));
    assert_eq!(found.len(), 3, "{found:?}");
    assert!(found.iter().any(|f| f.contains("no product stage imports the study")), "{found:?}");
    assert!(found.iter().any(|f| f.starts_with("circle: checks/validate.rs, study/share.rs")), "{found:?}");
}

#[test]
fn a_circle_fails() {
    let two = [
        ("kit/mod.rs", "pub mod cells;\npub mod config;\n"),
        ("kit/cells.rs", "use crate::kit::config::arc_key;\n"),
        ("kit/config.rs", "use crate::kit::{\n    cells::{Edge, Sense},\n    self,\n};\n"),
    ];
    assert_eq!(faults(&files(&two)), ["circle: kit/cells.rs, kit/config.rs"]);

    // round a loop of three, one leg through the folder's own mod.rs
    let three = [
        ("kit/mod.rs", "pub mod cells;\npub mod config;\n\npub fn label() -> String { config::arc_label() }\n"),
        ("kit/cells.rs", "use crate::kit::CELL_PREFIX;\n"),
        ("kit/config.rs", "use crate::kit::cells::Edge;\n"),
    ];
    assert_eq!(faults(&files(&three)), ["circle: kit/cells.rs, kit/config.rs, kit/mod.rs"]);
}

#[test]
fn what_cannot_be_read_fails() {
    let kit = ("kit/mod.rs", "");
    for (pair, said) in [
        (("extra/mod.rs", ""), "extra is no stage folder"),
        (("flow.rs", ""), "outside every stage folder"),
        (("kit/deep/mod.rs", ""), "outside every stage folder"),
        (("kit/cells.rs", "use crate::extra::Thing;\n"), "extra is no stage folder"),
        (("kit/cells.rs", "use crate::Config;\n"), "Config is no stage folder"),
        (("kit/cells.rs", "use crate::runs::Runner;\n"), "runs/mod.rs is not among the files"),
        (("kit/cells.rs", "use crate::{kit, runs::Runner;\n"), "cannot read"),
        (("kit/cells.rs", "use crate::*;\n"), "it names no stage"),
        (("kit/cells.rs", "let n = crate:: kit::CELL_PREFIX;\n"), "no name"),
        (("kit/cells.rs", "use super::super::kit;\n"), "super::super"),
    ] {
        let found = faults(&files(&[kit, pair]));
        assert!(found.iter().any(|f| f.contains(said)), "{pair:?}: {found:?}");
    }
    assert_eq!(faults(&[]), ["no source file to check"]);
}

#[test]
fn the_source_tree_keeps_the_stage_rule() {
    let mut tree = Vec::new();
    sources(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src"), "", &mut tree);
    assert_eq!(faults(&tree), Vec::<String>::new());

    // the reader finds what is there: every stage has files, and known imports are read
    for stage in STAGES {
        assert!(tree.iter().any(|(path, _)| path.starts_with(&format!("{stage}/"))), "{stage}");
    }
    let (graph, _) = read(&tree);
    for (from, to) in [
        ("kit/config.rs", "kit/cells.rs"),
        ("runs/mod.rs", "runs/decks.rs"),
        ("model/mod.rs", "model/alpha.rs"),
        ("model/flow.rs", "runs/session.rs"),
        ("tables/late.rs", "kit/pending.rs"),
        ("checks/validate.rs", "checks/lattice.rs"),
        ("study/mod.rs", "study/judge.rs"),
        ("study/insertion.rs", "study/mod.rs"),
    ] {
        assert!(graph[from].contains(to), "{from} -> {to}");
    }
}

use crate::kit::config::Config;
use crate::kit::pending::Pending;
use crate::kit::CELL_PREFIX;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

pub const DESIGN: &str = "synth/decode_select.v";
pub const TOP: &str = "decode_select";

// OpenSTA's input transition (ns) and output load (pF), inside the kit's index range
pub const INPUT_TRANSITION_NS: f64 = 0.1;
pub const OUTPUT_LOAD_PF: f64 = 0.005;

pub const PROOF_LINE: &str = "SAT proof finished - no model found: SUCCESS!";
const COUNTEREXAMPLE_LINE: &str = "SAT proof finished - model found: FAIL!";
const NO_INVERTER: &str = "cannot detect the invertor gate";

// &nf, the mapper of Yosys 0.69's default abc script, stops with SIGSEGV on the six-cell library,
// so the default's optimisation steps are followed by dch and map instead of &dch and &nf
const ABC_SCRIPT: &str = "strash\n&get -n\n&fraig -x\n&put\nscorr\ndc2\ndretime\nstrash\ndch -f\nmap\ntopo\n";

// a simple or complex attribute or a group inside a library group, as written
#[derive(Debug, Clone, PartialEq)]
pub struct Statement {
    pub name: String,
    pub argument: String,
    pub group: bool,
    pub text: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibertyText {
    pub name: String,
    pub statements: Vec<Statement>,
}

impl LibertyText {
    pub fn cells(&self) -> Vec<&str> {
        self.statements.iter().filter(|s| s.group && s.name == "cell").map(|s| s.argument.as_str()).collect()
    }
}

// byte offset and character of everything outside comments and whitespace, with the
// characters of a string replaced by a letter so that no brace or semicolon inside counts
fn significant(text: &str) -> Result<Vec<(usize, char)>> {
    let mut marks = Vec::new();
    let mut chars = text.char_indices().peekable();
    while let Some((offset, c)) = chars.next() {
        match c {
            '"' => {
                marks.push((offset, 's'));
                let mut closed = false;
                while let Some((_, inner)) = chars.next() {
                    if inner == '\\' {
                        chars.next();
                    } else if inner == '"' {
                        closed = true;
                        break;
                    }
                }
                if !closed {
                    bail!("a string opened at byte {offset} is not closed");
                }
            }
            '/' if matches!(chars.peek(), Some((_, '*'))) => {
                chars.next();
                let mut last = ' ';
                let mut closed = false;
                for (_, inner) in chars.by_ref() {
                    if last == '*' && inner == '/' {
                        closed = true;
                        break;
                    }
                    last = inner;
                }
                if !closed {
                    bail!("a comment opened at byte {offset} is not closed");
                }
            }
            '\\' if matches!(chars.peek(), Some((_, '\n' | '\r'))) => {}
            c if c.is_whitespace() => {}
            c => marks.push((offset, c)),
        }
    }
    Ok(marks)
}

fn head(text: &str, group: bool) -> Result<(String, String)> {
    let shown = || text.chars().take(40).collect::<String>();
    let name: String = text.chars().take_while(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '.')).collect();
    if name.is_empty() {
        bail!("a statement has no name: {}", shown());
    }
    let rest = text[name.len()..].trim_start();
    if rest.starts_with(':') {
        if group {
            bail!("{name} : runs into a group, so a ';' may be missing: {}", shown());
        }
        return Ok((name, String::new()));
    }
    let Some(inside) = rest.strip_prefix('(') else {
        bail!("{name} is followed by neither ':' nor '(': {}", shown());
    };
    let end = inside.find([')', ',']).ok_or_else(|| anyhow!("{name}: '(' is not closed: {}", shown()))?;
    Ok((name, inside[..end].trim().trim_matches('"').to_string()))
}

// statements up to the '}' that closes the group, each checked and every inner group with them
fn group_body(text: &str, marks: &[(usize, char)], next: &mut usize, group: &str) -> Result<Vec<Statement>> {
    let mut statements = Vec::new();
    let mut start: Option<usize> = None;
    while let Some(&(offset, c)) = marks.get(*next) {
        *next += 1;
        match c {
            '}' => {
                if let Some(from) = start {
                    bail!("a statement without its ';' at the end of {group}: {}", text[from..offset].trim());
                }
                return Ok(statements);
            }
            ';' => {
                if let Some(from) = start.take() {
                    statements.push(statement(&text[from..=offset], false)?);
                }
            }
            '{' => {
                let from = start.take().unwrap_or(offset);
                let (name, argument) = head(&text[from..offset], true)?;
                group_body(text, marks, next, &format!("{name} {argument}"))?;
                let end = marks[*next - 1].0;
                statements.push(statement(&text[from..=end], true)?);
            }
            _ => {
                start.get_or_insert(offset);
            }
        }
    }
    bail!("{group} is not closed")
}

// the statements of the one library group of a Liberty text
pub fn split_library(text: &str) -> Result<LibertyText> {
    let marks = significant(text)?;
    let Some(&(from, _)) = marks.first() else { bail!("no library group") };
    let open =
        marks.iter().position(|&(_, c)| matches!(c, '{' | ';' | '}')).ok_or_else(|| anyhow!("no library group"))?;
    let (offset, c) = marks[open];
    if c != '{' {
        bail!("'{c}' outside the library group at byte {offset}");
    }
    let (kind, name) = head(&text[from..offset], true)?;
    if kind != "library" {
        bail!("the text opens with a {kind} group, not a library group");
    }
    let mut next = open + 1;
    let statements = group_body(text, &marks, &mut next, &format!("the library group {name}"))?;
    if let Some(&(offset, _)) = marks.get(next) {
        bail!("text after the end of the library group at byte {offset}");
    }
    Ok(LibertyText { name, statements })
}

// a statement's form past its head, which catches two statements run together by a lost ';'
fn statement(text: &str, group: bool) -> Result<Statement> {
    let (name, argument) = head(text, group)?;
    let rest = text[name.len()..].trim_start();
    let shown = || text.chars().take(60).collect::<String>();
    if group {
        let close = rest.find(')').unwrap_or(0);
        if !rest[close + 1..].trim_start().starts_with('{') {
            bail!("group {name} has text between its name and '{{': {}", shown());
        }
    } else if let Some(value) = rest.strip_prefix(':') {
        let value = value.trim_end_matches(';').trim();
        let quoted = value.len() >= 2
            && value.starts_with('"')
            && value.ends_with('"')
            && !value[1..value.len() - 1].contains('"');
        let word = !value.is_empty() && !value.contains(|c: char| c.is_whitespace() || c == '"');
        if !quoted && !word {
            bail!("{name} takes one value, so a ';' may be missing: {}", shown());
        }
    } else if !rest.trim_end_matches(';').trim_end().ends_with(')') {
        bail!("{name} (...) is followed by more than its ';': {}", shown());
    }
    Ok(Statement { name, argument, group, text: text.to_string() })
}

fn normal(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

fn is_template(s: &Statement) -> bool {
    s.group && s.name == "lu_table_template"
}

fn is_cell(s: &Statement) -> bool {
    s.group && s.name == "cell"
}

// one library of every cell for ABC: the header of the first file, which every file must
// share, each table template once and every cell
pub fn merge(name: &str, libraries: &[(PathBuf, LibertyText)]) -> Result<String> {
    let Some((first_path, first)) = libraries.first() else { bail!("no library to merge") };
    let header = |lib: &LibertyText| -> Vec<String> {
        lib.statements.iter().filter(|s| !is_template(s) && !is_cell(s)).map(|s| normal(&s.text)).collect()
    };
    let reference = header(first);
    let mut templates: Vec<&Statement> = Vec::new();
    let mut cells: BTreeMap<&str, &Path> = BTreeMap::new();
    for (path, lib) in libraries {
        let own = header(lib);
        if own != reference {
            let differs = own
                .iter()
                .zip(&reference)
                .find(|(a, b)| a != b)
                .map(|(a, _)| a.clone())
                .unwrap_or_else(|| format!("{} header statements against {}", own.len(), reference.len()));
            bail!("{} and {} differ in their library header ({differs})", path.display(), first_path.display());
        }
        for template in lib.statements.iter().filter(|s| is_template(s)) {
            match templates.iter().find(|t| t.argument == template.argument) {
                Some(known) if normal(&known.text) != normal(&template.text) => {
                    bail!(
                        "{}: lu_table_template {} differs from an earlier library's",
                        path.display(),
                        template.argument
                    )
                }
                Some(_) => {}
                None => templates.push(template),
            }
        }
        for cell in lib.cells() {
            if let Some(other) = cells.insert(cell, path) {
                bail!("cell {cell} is in both {} and {}", other.display(), path.display());
            }
        }
    }

    let mut text = format!("library (\"{name}\") {{\n");
    let body = first.statements.iter().filter(|s| !is_template(s) && !is_cell(s));
    let cell_groups = libraries.iter().flat_map(|(_, lib)| lib.statements.iter().filter(|s| is_cell(s)));
    for s in body.chain(templates.iter().copied()).chain(cell_groups) {
        writeln!(text, "    {}", s.text)?;
    }
    text.push_str("}\n");
    Ok(text)
}

// the late library of each cell, which the corner's folder must hold and nothing else
pub fn late_libraries(cfg: &Config, pending: &Pending) -> Result<(Vec<(PathBuf, LibertyText)>, Vec<(String, String)>)> {
    let folder = cfg.build.join("lib/late").join(&cfg.corner);
    if !folder.is_dir() {
        bail!("no late libraries: {} is missing (run characterise or run first)", folder.display());
    }
    let mut found = BTreeSet::new();
    for entry in std::fs::read_dir(&folder).with_context(|| format!("reading {}", folder.display()))? {
        let path = entry?.path();
        if path.extension().is_some_and(|e| e == "lib") {
            found.insert(path);
        }
    }
    let mut libraries = Vec::new();
    let mut withheld = Vec::new();
    for cell in &cfg.cells {
        let path = cfg.late_lib(cell);
        let full = format!("{CELL_PREFIX}{cell}");
        if !found.remove(&path) {
            let key = format!("late:liberty:{full}/{}/present", cfg.corner);
            if pending.has(&key) {
                withheld.push((full, format!("no library, {key} in signoff/pending")));
                continue;
            }
            bail!("no late library for {cell}: {} is missing", path.display());
        }
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        if text.trim().is_empty() {
            bail!("{} is empty", path.display());
        }
        let library =
            split_library(&text).with_context(|| format!("{} is not a readable Liberty file", path.display()))?;
        if library.cells() != [full.as_str()] {
            bail!("{} holds the cells [{}], not {full} alone", path.display(), library.cells().join(", "));
        }
        libraries.push((path, library));
    }
    if let Some(extra) = found.first() {
        bail!("{} is not the library of a named cell ({})", extra.display(), cfg.cells.join(", "));
    }
    Ok((libraries, withheld))
}

// a path written into a Yosys or Tcl script, quoted there
fn script_path(path: &Path) -> Result<String> {
    let text = path.to_str().ok_or_else(|| anyhow!("{} is not UTF-8", path.display()))?;
    if text.chars().any(|c| matches!(c, '"' | '{' | '}' | '\\') || c.is_control()) {
        bail!("{text} holds a character that a Yosys or OpenSTA script cannot quote");
    }
    Ok(text.to_string())
}

pub fn map_script(libraries: &[String], design: &str, merged: &str, abc_script: &str) -> String {
    let mut text = String::new();
    for library in libraries {
        text += &format!("read_liberty -lib \"{library}\"\n");
    }
    text += &format!("read_verilog -noautowire \"{design}\"\n");
    text += &format!("synth -flatten -top {TOP}\n");
    text += &format!("abc -liberty \"{merged}\" -script \"{abc_script}\"\n");
    text += "opt_clean -purge\ncheck -assert\n";
    text += "write_verilog -noattr -noexpr mapped.v\n";
    text
}

// the mapped netlist against the design, with each cell as its library's function
pub fn equivalence_script(libraries: &[String], design: &str) -> String {
    let mut text = format!("read_verilog -noautowire \"{design}\"\nproc\nrename {TOP} gold\ndesign -stash gold\n");
    for library in libraries {
        text += &format!("read_liberty \"{library}\"\n");
    }
    text += &format!("read_verilog -noautowire mapped.v\nhierarchy -check -top {TOP}\nflatten\nrename {TOP} gate\n");
    text += "design -copy-from gold -as gold gold\n";
    text += "miter -equiv -flatten -make_assert gold gate miter\nhierarchy -top miter\n";
    text += "sat -verify -prove-asserts -show-inputs miter\n";
    text
}

pub fn sta_script(libraries: &[String]) -> String {
    let mut text = String::new();
    for library in libraries {
        text += &format!("read_liberty {{{library}}}\n");
    }
    text += &format!("read_verilog mapped.v\nlink_design {TOP}\n");
    text += "set_cmd_units -time ns -capacitance pF\n";
    text += &format!("set_input_transition {INPUT_TRANSITION_NS} [all_inputs]\n");
    text += &format!("set_load {OUTPUT_LOAD_PF} [all_outputs]\n");
    text += "report_checks -unconstrained -digits 4\n";
    text
}

#[derive(Debug)]
pub struct Run {
    pub success: bool,
    pub status: String,
    pub text: String,
    pub errors: String,
}

impl Run {
    // the tool's error lines and whatever reached stderr, where ABC reports why it stopped
    pub fn failure(&self, program: &str) -> anyhow::Error {
        let mut reasons: Vec<&str> = Vec::new();
        let lines = self
            .text
            .lines()
            .filter(|l| l.starts_with("ERROR") || l.starts_with("Error") || l.starts_with("ABC: Error"));
        for line in lines.chain(self.errors.lines()).map(str::trim) {
            if !line.is_empty() && !reasons.contains(&line) {
                reasons.push(line);
            }
        }
        match reasons.as_slice() {
            [] => anyhow!("{program} exited with {} and printed no error line", self.status),
            _ => anyhow!("{program} exited with {}: {}", self.status, reasons.join("; ")),
        }
    }
}

// a tool run in `folder`, an error only when the tool cannot start
pub fn run_tool(program: &str, args: &[&str], folder: &Path, temporary: Option<&Path>) -> Result<Run> {
    let mut command = Command::new(program);
    // yosys-abc waits on its pipe to Yosys for good when TERM is unset or dumb (Yosys 0.69, as
    // under env -i in CI), so every tool gets a terminal type that it runs under
    command.args(args).current_dir(folder).env("TERM", "xterm");
    if let Some(dir) = temporary {
        command.env("TMPDIR", dir);
    }
    let output = match command.output() {
        Ok(output) => output,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => bail!("{program} is not on PATH"),
        Err(e) => return Err(anyhow!(e).context(format!("starting {program}"))),
    };
    Ok(Run {
        success: output.status.success(),
        status: output.status.to_string(),
        text: String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr),
        errors: String::from_utf8_lossy(&output.stderr).to_string(),
    })
}

// Yosys's own warnings and errors, where ABC's lines carry an "ABC: " prefix and pass
pub fn yosys_problems(log: &str) -> Vec<String> {
    log.lines().filter(|l| l.starts_with("Warning:") || l.starts_with("ERROR:")).map(str::to_string).collect()
}

fn verilog_tokens(text: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '/' if chars.peek() == Some(&'*') => {
                chars.next();
                let mut last = ' ';
                loop {
                    match chars.next() {
                        Some('/') if last == '*' => break,
                        Some(inner) => last = inner,
                        None => bail!("a comment is not closed"),
                    }
                }
            }
            '/' if chars.peek() == Some(&'/') => while chars.next_if(|c| *c != '\n').is_some() {},
            '\\' => {
                let mut name = String::new();
                while let Some(inner) = chars.next_if(|c| !c.is_whitespace()) {
                    name.push(inner);
                }
                if name.is_empty() {
                    bail!("an escaped name is empty");
                }
                tokens.push(name);
            }
            c if c.is_ascii_alphanumeric() || matches!(c, '_' | '$' | '\'') => {
                let mut word = c.to_string();
                while let Some(inner) = chars.next_if(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '$' | '\'')) {
                    word.push(inner);
                }
                tokens.push(word);
            }
            c if c.is_whitespace() => {}
            c => tokens.push(c.to_string()),
        }
    }
    Ok(tokens)
}

// instances of each cell type in the one module of a netlist from write_verilog -noexpr
pub fn netlist_cells(text: &str, top: &str) -> Result<BTreeMap<String, usize>> {
    let tokens = verilog_tokens(text)?;
    let mut position = tokens.iter().peekable();
    let mut cells = BTreeMap::new();
    let skip_statement = |position: &mut std::iter::Peekable<std::slice::Iter<String>>| -> Result<()> {
        for token in position.by_ref() {
            if token == ";" {
                return Ok(());
            }
        }
        bail!("a statement of the netlist has no ';'")
    };

    match (position.next().map(String::as_str), position.next().map(String::as_str)) {
        (Some("module"), Some(name)) if name == top => {}
        (Some("module"), Some(name)) => bail!("the netlist holds module {name}, not {top}"),
        _ => bail!("the netlist does not start with a module"),
    }
    skip_statement(&mut position)?;
    loop {
        let Some(token) = position.next() else { bail!("module {top} has no endmodule") };
        match token.as_str() {
            "endmodule" => break,
            "input" | "output" | "inout" | "wire" | "assign" => skip_statement(&mut position)?,
            word if word.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_' || c == '$') => {
                if matches!(word, "module" | "reg" | "always" | "initial" | "generate" | "function" | "task") {
                    bail!("unexpected {word} in module {top}");
                }
                match position.next().map(String::as_str) {
                    Some("(") | Some(";") | None => bail!("instance of {word} without a name"),
                    Some(_) => {}
                }
                if position.next().map(String::as_str) != Some("(") {
                    bail!("instance of {word} without its connections");
                }
                skip_statement(&mut position)?;
                *cells.entry(word.to_string()).or_insert(0) += 1;
            }
            other => bail!("unexpected '{other}' in module {top}"),
        }
    }
    if let Some(extra) = position.next() {
        bail!("'{extra}' after the end of module {top}");
    }
    if cells.is_empty() {
        bail!("module {top} holds no cell");
    }
    Ok(cells)
}

// cell types of the netlist that no library holds, Yosys's internal $_..._ gates among them
pub fn unmapped(cells: &BTreeMap<String, usize>, library_cells: &BTreeSet<String>) -> Vec<String> {
    cells.keys().filter(|c| !library_cells.contains(*c)).cloned().collect()
}

// the one path of report_checks -unconstrained
#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub start: String,
    pub end: String,
    pub arrival_ns: f64,
    pub cells: Vec<String>,
}

pub fn sta_path(log: &str) -> Result<TimedPath> {
    let problems: Vec<&str> =
        log.lines().map(str::trim).filter(|l| l.starts_with("Warning") || l.starts_with("Error")).collect();
    if !problems.is_empty() {
        bail!("sta printed {}", problems.join("; "));
    }
    let point = |key: &str| -> Result<String> {
        let found: Vec<&str> = log.lines().filter_map(|l| l.trim().strip_prefix(key)).collect();
        match found.as_slice() {
            [one] => Ok(one.split(" (").next().unwrap_or("").trim().to_string()),
            [] => bail!("sta reported no path (no {key} line)"),
            _ => bail!("sta reported {} paths where one was asked for", found.len()),
        }
    };
    let start = point("Startpoint:")?;
    let end = point("Endpoint:")?;
    let arrival_ns = log
        .lines()
        .find(|l| l.trim_end().ends_with("data arrival time"))
        .and_then(|l| l.split_whitespace().next())
        .ok_or_else(|| anyhow!("sta's path has no data arrival time"))?
        .parse::<f64>()
        .map_err(|e| anyhow!("sta's data arrival time is not a number: {e}"))?;
    if !(arrival_ns.is_finite() && arrival_ns > 0.0) {
        bail!("sta's data arrival time is {arrival_ns} ns");
    }
    let cells: Vec<String> = log
        .lines()
        .filter_map(|l| {
            let inside = l.trim_end().strip_suffix(')')?;
            let open = inside.rfind('(')?;
            let kind = &inside[open + 1..];
            (inside[..open].contains('/') && !kind.is_empty()).then(|| kind.to_string())
        })
        .collect();
    if cells.is_empty() {
        bail!("sta's path from {start} to {end} passes no cell");
    }
    Ok(TimedPath { start, end, arrival_ns, cells })
}

pub struct Mapping {
    pub cells: BTreeMap<String, usize>,
    pub library_cells: BTreeSet<String>,
    // cells named but left out whole, each with its reason
    pub withheld: Vec<(String, String)>,
    // arc edges listed as left out, with the instances of their cell that OpenSTA times without them
    pub untimed: Vec<(String, usize)>,
    pub path: TimedPath,
    pub tools: Vec<String>,
}

fn version(program: &str, flag: &str, folder: &Path) -> Result<String> {
    let run = run_tool(program, &[flag], folder, None)?;
    if !run.success {
        return Err(run.failure(program));
    }
    run.text
        .lines()
        .map(str::trim)
        .find(|l| !l.is_empty())
        .map(str::to_string)
        .ok_or_else(|| anyhow!("{program} {flag} printed nothing"))
}

pub fn report_text(cfg: &Config, mapping: &Mapping) -> String {
    let mut text = format!("{DESIGN} mapped with the late libraries of {}\n", cfg.corner);
    for tool in &mapping.tools {
        let _ = writeln!(text, "{tool}");
    }
    let _ = writeln!(text, "\n{:<28} {:>5}", "cell", "count");
    for cell in &mapping.library_cells {
        let _ = writeln!(text, "{cell:<28} {:>5}", mapping.cells.get(cell).copied().unwrap_or(0));
    }
    let _ = writeln!(text, "{:<28} {:>5}", "total", mapping.cells.values().sum::<usize>());
    for (cell, reason) in &mapping.withheld {
        let _ = writeln!(text, "not mapped: {cell}, {reason}");
    }
    for (key, count) in &mapping.untimed {
        let _ = writeln!(text, "not timed on {count} instances: {key}, left out of its library and listed in signoff/pending");
    }
    let path = &mapping.path;
    let _ = writeln!(text, "\nequivalent to {TOP}: yes, Yosys sat proof");
    let _ = writeln!(
        text,
        "longest path: {} to {} through {} cells, {:.4} ns at {INPUT_TRANSITION_NS} ns input transition and {OUTPUT_LOAD_PF} pF load",
        path.start,
        path.end,
        path.cells.len(),
        path.arrival_ns
    );
    text
}

pub fn run(cfg: &Config, pending: &Pending) -> Result<Mapping> {
    let report = cfg.report_dir().join("map.txt");
    if report.exists() {
        std::fs::remove_file(&report)?;
    }
    let (libraries, withheld) = late_libraries(cfg, pending)?;
    let design = cfg.project.join(DESIGN);
    if !design.is_file() {
        bail!("the design {} is missing", design.display());
    }

    // scripts and logs
    let folder = cfg.build.join("map").join(&cfg.corner);
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    // Yosys caches ABC's reading of a library under TMPDIR by path and mtime in whole seconds, and
    // a library rewritten within that second would be read stale, so each run has its own TMPDIR
    let temporary = folder.join("tmp");
    std::fs::create_dir_all(&temporary)?;
    let folder = folder.canonicalize()?;
    let temporary = temporary.canonicalize()?;

    // Yosys 0.69 hands ABC each -liberty file on its own, and ABC refuses a library of fewer than
    // three cell classes, so ABC gets one merged library while Yosys and OpenSTA read the written files
    let merged = folder.join("cells.lib");
    std::fs::write(&merged, merge(&format!("evenswitch_{}", cfg.corner), &libraries)?)?;
    let abc_script = folder.join("abc.script");
    std::fs::write(&abc_script, ABC_SCRIPT)?;
    let paths: Vec<String> = libraries
        .iter()
        .map(|(p, _)| p.canonicalize().map_err(anyhow::Error::from).and_then(|p| script_path(&p)))
        .collect::<Result<_>>()?;
    let design = script_path(&design.canonicalize()?)?;
    std::fs::write(
        folder.join("map.ys"),
        map_script(&paths, &design, &script_path(&merged)?, &script_path(&abc_script)?),
    )?;
    std::fs::write(folder.join("equivalence.ys"), equivalence_script(&paths, &design))?;
    std::fs::write(folder.join("sta.tcl"), sta_script(&paths))?;
    let tools = vec![version("yosys", "-V", &folder)?, format!("OpenSTA {}", version("sta", "-version", &folder)?)];

    // mapping
    let mapping = run_tool("yosys", &["-s", "map.ys", "-l", "map.log"], &folder, Some(&temporary))?;
    if !mapping.success {
        return Err(mapping.failure("yosys")).context("mapping in Yosys");
    }
    let problems = yosys_problems(&mapping.text);
    if !problems.is_empty() {
        bail!("Yosys printed while mapping: {}", problems.join("; "));
    }
    let netlist = std::fs::read_to_string(folder.join("mapped.v")).context("reading the mapped netlist")?;
    let cells = netlist_cells(&netlist, TOP).context("reading the mapped netlist")?;
    let library_cells: BTreeSet<String> =
        libraries.iter().flat_map(|(_, lib)| lib.cells()).map(str::to_string).collect();
    let left = unmapped(&cells, &library_cells);
    if !left.is_empty() {
        bail!("the mapped netlist holds cells that no late library has: {}", left.join(", "));
    }
    // an arc edge left out of a library is missing from OpenSTA's timing of every instance
    let untimed: Vec<(String, usize)> = pending
        .arc_rows()
        .filter_map(|row| {
            let cell = row.key.strip_prefix(&format!("arc:{}/", cfg.corner))?.split('/').next()?;
            let count = cells.get(&format!("{CELL_PREFIX}{cell}")).copied()?;
            Some((row.key.clone(), count))
        })
        .collect();

    // equivalence
    let proof = run_tool("yosys", &["-s", "equivalence.ys", "-l", "equivalence.log"], &folder, Some(&temporary))?;
    if proof.text.contains(COUNTEREXAMPLE_LINE) {
        let hint = if mapping.text.contains(NO_INVERTER) { ", and ABC found no inverter among the cells" } else { "" };
        bail!(
            "the mapped netlist does not compute {DESIGN}{hint} (Yosys found inputs where they differ, see {})",
            folder.join("equivalence.log").display()
        );
    }
    if !proof.success {
        return Err(proof.failure("yosys")).context("checking the mapped netlist against the design in Yosys");
    }
    let problems = yosys_problems(&proof.text);
    if !problems.is_empty() {
        bail!("Yosys printed in the equivalence check: {}", problems.join("; "));
    }
    if !proof.text.lines().any(|l| l.trim() == PROOF_LINE) {
        bail!("the equivalence check printed no line '{PROOF_LINE}'");
    }

    // timing
    let sta = run_tool("sta", &["-no_init", "-no_splash", "-exit", "sta.tcl"], &folder, None)?;
    std::fs::write(folder.join("sta.log"), &sta.text)?;
    if !sta.success {
        return Err(sta.failure("sta")).context("timing in OpenSTA");
    }
    let path = sta_path(&sta.text).context("timing in OpenSTA")?;
    if let Some(stranger) = path.cells.iter().find(|c| !library_cells.contains(*c)) {
        bail!("sta's path passes {stranger}, which no late library has");
    }

    let mapping = Mapping { cells, library_cells, withheld, untimed, path, tools };
    std::fs::create_dir_all(cfg.report_dir())?;
    std::fs::write(&report, report_text(cfg, &mapping))?;
    Ok(mapping)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = r#"library ("evenswitch_tt_inv_8") {
    technology ("cmos");
    /* a comment with { and ; */
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.26;
        pin ("Y") {
            function : "(!A);{";
        }
    }
}
"#;

    fn other(cell: &str, template: &str) -> String {
        LIBRARY.replace("sky130_fd_sc_hd__inv_8", cell).replace("del_1_2_2", template)
    }

    fn error<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("should fail"))
    }

    #[test]
    fn a_written_library_splits_into_its_statements() {
        let library = split_library(LIBRARY).unwrap();
        assert_eq!(library.name, "evenswitch_tt_inv_8");
        let heads: Vec<(&str, &str, bool)> =
            library.statements.iter().map(|s| (s.name.as_str(), s.argument.as_str(), s.group)).collect();
        assert_eq!(
            heads,
            [
                ("technology", "cmos", false),
                ("time_unit", "", false),
                ("capacitive_load_unit", "1", false),
                ("lu_table_template", "del_1_2_2", true),
                ("cell", "sky130_fd_sc_hd__inv_8", true),
            ]
        );
        assert_eq!(library.cells(), ["sky130_fd_sc_hd__inv_8"]);
        assert!(library.statements[4].text.ends_with("}\n    }"), "{}", library.statements[4].text);
    }

    #[test]
    fn a_garbled_library_fails() {
        let truncated = &LIBRARY[..LIBRARY.find("area").unwrap()];
        for (text, message) in [
            ("", "no library group"),
            ("   \n", "no library group"),
            (truncated, "not closed"),
            (&LIBRARY.replace("\"1ns\";", "\"1ns\""), "a ';' may be missing"),
            (&LIBRARY.replace("\"cmos\");", "\"cmos\")"), "followed by more than its ';'"),
            (&LIBRARY.replace("area : 11.26;", "area : 11.26"), "area : runs into a group"),
            ("library (x) { cell (y) z { } }\n", "group cell has text between"),
            ("library (x) { a : 1; b : ; }\n", "b takes one value"),
            ("library (x) { a : 1 }\n", "without its ';' at the end of the library group x"),
            ("library (x) { cell (y) { a : 1 } }\n", "without its ';' at the end of cell y"),
            ("library (x) { cell (y) { pin (A) { }\n", "cell y is not closed"),
            (&format!("{LIBRARY}cell (x) {{ }}\n"), "after the end of the library"),
            (&LIBRARY.replacen("library", "cell", 1), "not a library group"),
            (&LIBRARY.replace("\"(!A);{\"", "\"(!A);{"), "string"),
            (&LIBRARY.replace("with { and ; */", "with { and ;"), "comment"),
            ("time_unit : \"1ns\";\nlibrary (x) { }\n", "outside the library group"),
            ("library (x) { : 1; }\n", "no name"),
            ("library (x) { area = 3; }\n", "neither ':' nor '('"),
            ("library (x) { }\n}\n", "after the end of the library"),
        ] {
            let e = error(split_library(text));
            assert!(e.contains(message), "{text:?}: {e}");
        }
    }

    #[test]
    fn libraries_merge_with_one_header_and_each_template_once() {
        let libraries: Vec<(PathBuf, LibertyText)> = [
            ("inv.lib", LIBRARY.to_string()),
            ("nand.lib", other("sky130_fd_sc_hd__nand3_2", "del_1_2_2")),
            ("nor.lib", other("sky130_fd_sc_hd__nor2_4", "del_1_3_2")),
        ]
        .into_iter()
        .map(|(path, text)| (PathBuf::from(path), split_library(&text).unwrap()))
        .collect();
        let merged = split_library(&merge("evenswitch_tt", &libraries).unwrap()).unwrap();
        assert_eq!(merged.name, "evenswitch_tt");
        assert_eq!(merged.cells(), ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__nor2_4"]);
        let templates: Vec<&str> =
            merged.statements.iter().filter(|s| is_template(s)).map(|s| s.argument.as_str()).collect();
        assert_eq!(templates, ["del_1_2_2", "del_1_3_2"]);
        assert_eq!(merged.statements.iter().filter(|s| s.name == "time_unit").count(), 1);
        assert!(error(merge("none", &[])).contains("no library"));
    }

    #[test]
    fn libraries_that_disagree_do_not_merge() {
        let pair = |second: String| {
            vec![
                (PathBuf::from("inv.lib"), split_library(LIBRARY).unwrap()),
                (PathBuf::from("other.lib"), split_library(&second).unwrap()),
            ]
        };
        let units = other("sky130_fd_sc_hd__nand3_2", "del_1_3_2").replace("1ns", "1ps");
        let e = error(merge("m", &pair(units)));
        assert!(e.contains("other.lib and inv.lib differ") && e.contains("1ps"), "{e}");
        let extra = other("sky130_fd_sc_hd__nand3_2", "del_1_3_2")
            .replace("technology", "voltage_map (\"VPWR\", 1.8);\n    technology");
        assert!(error(merge("m", &pair(extra))).contains("differ in their library header"));
        let template = other("sky130_fd_sc_hd__nand3_2", "del_1_2_2").replace("\"1, 2\"", "\"1, 3\"");
        assert!(error(merge("m", &pair(template))).contains("lu_table_template del_1_2_2 differs"));
        let twice = other("sky130_fd_sc_hd__inv_8", "del_1_3_2");
        assert!(error(merge("m", &pair(twice))).contains("cell sky130_fd_sc_hd__inv_8 is in both"));
    }

    fn config(folder: &str, cells: &[&str]) -> Config {
        let build = std::env::temp_dir().join(format!("evenswitch-map-{}-{folder}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        std::fs::create_dir_all(build.join("lib/late/tt")).unwrap();
        Config {
            pdk_root: PathBuf::from("/pdk"),
            project: PathBuf::from(env!("CARGO_MANIFEST_DIR")),
            build,
            corner: "tt".into(),
            cells: cells.iter().map(|c| c.to_string()).collect(),
            jobs: 1,
            batch_points: 1,
            tables: crate::kit::config::TABLE_RULE,
        }
    }

    #[test]
    fn each_named_cell_needs_its_own_library() {
        let cfg = config("good", &["inv_8", "nand3_2"]);
        std::fs::write(cfg.late_lib("inv_8"), LIBRARY).unwrap();
        std::fs::write(cfg.late_lib("nand3_2"), other("sky130_fd_sc_hd__nand3_2", "del_1_2_2")).unwrap();
        let (found, withheld) = late_libraries(&cfg, &Pending::default()).unwrap();
        assert!(withheld.is_empty());
        assert_eq!(
            found.iter().map(|(_, l)| l.cells()[0]).collect::<Vec<_>>(),
            ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2"]
        );

        let cfg = config("missing", &["inv_8", "nand3_2"]);
        std::fs::write(cfg.late_lib("inv_8"), LIBRARY).unwrap();
        assert!(error(late_libraries(&cfg, &Pending::default())).contains("no late library for nand3_2"));
        // a cell left out whole stands in signoff/pending with signoff's row for its library
        let listed = Pending::parse("late:liberty:sky130_fd_sc_hd__nand3_2/tt/present  every arc edge misses here\n").unwrap();
        let (found, withheld) = late_libraries(&cfg, &listed).unwrap();
        assert_eq!((found.len(), withheld[0].0.as_str()), (1, "sky130_fd_sc_hd__nand3_2"));
        let other_corner = Pending::parse("late:liberty:sky130_fd_sc_hd__nand3_2/ss/present  every arc edge misses here\n").unwrap();
        assert!(error(late_libraries(&cfg, &other_corner)).contains("no late library for nand3_2"));

        let cfg = config("no-folder", &["inv_8"]);
        std::fs::remove_dir_all(cfg.build.join("lib/late/tt")).unwrap();
        assert!(error(late_libraries(&cfg, &Pending::default())).contains("no late libraries"));

        let cfg = config("empty", &["inv_8"]);
        std::fs::write(cfg.late_lib("inv_8"), "\n").unwrap();
        assert!(error(late_libraries(&cfg, &Pending::default())).contains("is empty"));

        let cfg = config("garbled", &["inv_8"]);
        std::fs::write(cfg.late_lib("inv_8"), &LIBRARY[..200]).unwrap();
        let e = error(late_libraries(&cfg, &Pending::default()));
        assert!(e.contains("not a readable Liberty file") && e.contains("not closed"), "{e}");

        let cfg = config("stranger", &["inv_8"]);
        std::fs::write(cfg.late_lib("inv_8"), other("sky130_fd_sc_hd__inv_4", "del_1_2_2")).unwrap();
        assert!(
            error(late_libraries(&cfg, &Pending::default()))
                .contains("holds the cells [sky130_fd_sc_hd__inv_4], not sky130_fd_sc_hd__inv_8 alone")
        );

        let cfg = config("extra", &["inv_8"]);
        std::fs::write(cfg.late_lib("inv_8"), LIBRARY).unwrap();
        std::fs::write(cfg.late_lib("nand3_2"), other("sky130_fd_sc_hd__nand3_2", "del_1_2_2")).unwrap();
        assert!(
            error(late_libraries(&cfg, &Pending::default())).contains("sky130_fd_sc_hd__nand3_2.lib is not the library of a named cell")
        );
    }

    const NETLIST: &str = r#"/* Generated by Yosys 0.69+post */

module decode_select(enable, address, select, data, decoded, selected);
  input enable;
  wire enable;
  input [1:0] address;
  wire [1:0] address;
  output [3:0] decoded;
  wire [3:0] decoded;
  wire _00_;
  sky130_fd_sc_hd__inv_8 _08_ (
    .A(address[0]),
    .Y(_00_)
  );
  sky130_fd_sc_hd__nand3_2 _09_ (
    .A(_00_),
    .B(enable),
    .C(address[1]),
    .Y(decoded[0])
  );
  // a line comment
  sky130_fd_sc_hd__inv_8 _10_ (
    .A(decoded[0]),
    .Y(decoded[1])
  );
  assign decoded[3:2] = 2'h0;
endmodule
"#;

    fn library_cells(names: &[&str]) -> BTreeSet<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    #[test]
    fn netlist_cells_are_counted_by_type() {
        let cells = netlist_cells(NETLIST, TOP).unwrap();
        assert_eq!(
            cells,
            BTreeMap::from([("sky130_fd_sc_hd__inv_8".to_string(), 2), ("sky130_fd_sc_hd__nand3_2".to_string(), 1)])
        );
        assert!(unmapped(&cells, &library_cells(&["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2"])).is_empty());
    }

    #[test]
    fn a_gate_that_no_library_holds_is_unmapped() {
        let internal = NETLIST.replacen("sky130_fd_sc_hd__inv_8 _10_", "\\$_NOT_  _10_", 1);
        let cells = netlist_cells(&internal, TOP).unwrap();
        assert_eq!(cells.get("$_NOT_"), Some(&1));
        let known = library_cells(&["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2"]);
        assert_eq!(unmapped(&cells, &known), ["$_NOT_"]);

        // a kit cell the libraries lack
        let foreign = NETLIST.replace("sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__nand3_1");
        assert_eq!(unmapped(&netlist_cells(&foreign, TOP).unwrap(), &known), ["sky130_fd_sc_hd__nand3_1"]);
        assert_eq!(
            unmapped(&netlist_cells(NETLIST, TOP).unwrap(), &library_cells(&["sky130_fd_sc_hd__nand3_2"])),
            ["sky130_fd_sc_hd__inv_8"]
        );
    }

    #[test]
    fn a_garbled_netlist_fails() {
        let without_cells: String = NETLIST
            .lines()
            .filter(|l| !l.starts_with("  sky130") && !l.starts_with("    .") && l.trim() != ");")
            .collect::<Vec<_>>()
            .join("\n");
        for (text, message) in [
            ("", "does not start with a module"),
            (&NETLIST.replace("module decode_select", "module other"), "module other, not decode_select"),
            (&NETLIST.replace("endmodule", ""), "no endmodule"),
            (&format!("{NETLIST}module extra(); endmodule\n"), "after the end of module"),
            (&NETLIST.replace("  wire _00_;", "  always @* x = 1;"), "unexpected always"),
            (&NETLIST.replace("  wire _00_;", "  reg _00_;"), "unexpected reg"),
            (&NETLIST.replace("_10_ (", "("), "without a name"),
            (&NETLIST.replace("_10_ (", "_10_ ."), "without its connections"),
            (&NETLIST.replace("/* Generated", "/* Generated\n").replace("*/", ""), "comment is not closed"),
            (
                &NETLIST
                    .replace("  );\n  assign", "  )\n  assign")
                    .replace(" = 2'h0;\nendmodule", " = 2'h0\nendmodule"),
                "no ';'",
            ),
            (&without_cells, "holds no cell"),
            (&NETLIST.replace("  wire _00_;", "  #1;"), "unexpected '#'"),
        ] {
            let e = error(netlist_cells(text, TOP));
            assert!(e.contains(message), "{message}: {e}");
        }
    }

    const STA_REPORT: &str = "Startpoint: address[0] (input port)
Endpoint: decoded[0] (output port)
Path Group: unconstrained
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000 v input external delay
   0.0000    0.0000 v address[0] (in)
   0.0559    0.0559 ^ _08_/Y (sky130_fd_sc_hd__inv_8)
   0.0948    0.1507 v _14_/Y (sky130_fd_sc_hd__nand3_2)
   0.0501    0.2008 ^ _15_/Y (sky130_fd_sc_hd__inv_8)
   0.0000    0.2008 ^ decoded[0] (out)
             0.2008   data arrival time
-------------------------------------------------------------
(Path is unconstrained)
";

    #[test]
    fn the_sta_path_is_read() {
        let path = sta_path(STA_REPORT).unwrap();
        assert_eq!((path.start.as_str(), path.end.as_str()), ("address[0]", "decoded[0]"));
        assert_eq!(path.arrival_ns, 0.2008);
        assert_eq!(path.cells, ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__inv_8"]);
    }

    #[test]
    fn an_sta_warning_error_or_missing_path_fails() {
        let warned = format!(
            "Warning 198: mapped.v line 58, module $_NOT_ not found. Creating black box for _15_.\n{STA_REPORT}"
        );
        let second = STA_REPORT.replace("(Path is unconstrained)", &format!("(Path is unconstrained)\n\n{STA_REPORT}"));
        for (text, message) in [
            (warned.as_str(), "sta printed Warning 198"),
            (&format!("{STA_REPORT}Error: 1571 No network has been linked.\n"), "sta printed Error: 1571"),
            ("", "no path"),
            ("No paths found.\n", "no path"),
            (&STA_REPORT.replace("Endpoint: decoded[0] (output port)\n", ""), "no Endpoint: line"),
            (&second, "2 paths"),
            (&STA_REPORT.replace("0.2008   data arrival time", "data arrival time"), "not a number"),
            (&STA_REPORT.replace("             0.2008   data arrival time\n", ""), "no data arrival time"),
            (&STA_REPORT.replace("0.2008   data", "0.0000   data"), "arrival time is 0 ns"),
            (&STA_REPORT.replace("0.2008   data", "NaN   data"), "arrival time is NaN ns"),
            (
                &STA_REPORT.lines().filter(|l| !l.contains("_/Y")).map(|l| format!("{l}\n")).collect::<String>(),
                "passes no cell",
            ),
        ] {
            let e = error(sta_path(text));
            assert!(e.contains(message), "{message}: {e}");
        }
    }

    #[test]
    fn the_report_counts_every_library_cell() {
        let cfg = config("report", &["inv_8"]);
        let mapping = Mapping {
            cells: BTreeMap::from([("sky130_fd_sc_hd__nand3_2".to_string(), 1), ("sky130_fd_sc_hd__inv_8".to_string(), 2)]),
            library_cells: library_cells(&["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__nor2_4"]),
            withheld: vec![("sky130_fd_sc_hd__o22ai_2".into(), "no library, late:liberty:sky130_fd_sc_hd__o22ai_2/tt/present in signoff/pending".into())],
            untimed: vec![("arc:tt/nand3_2/A/negative_unate/rise".into(), 1)],
            path: sta_path(STA_REPORT).unwrap(),
            tools: vec!["Yosys 0.69".into(), "OpenSTA 3.1.0".into()],
        };
        let text = report_text(&cfg, &mapping);
        let rows: Vec<&str> = text.lines().skip_while(|l| !l.starts_with("cell ")).skip(1).take(4).collect();
        assert_eq!(
            rows.iter().map(|r| r.split_whitespace().collect::<Vec<_>>()).collect::<Vec<_>>(),
            [
                ["sky130_fd_sc_hd__inv_8", "2"],
                ["sky130_fd_sc_hd__nand3_2", "1"],
                ["sky130_fd_sc_hd__nor2_4", "0"],
                ["total", "3"],
            ]
        );
        assert!(text.contains("address[0] to decoded[0] through 3 cells, 0.2008 ns"), "{text}");
        assert!(text.contains("\nnot mapped: sky130_fd_sc_hd__o22ai_2, no library, late:liberty:"), "{text}");
        assert!(text.contains("\nnot timed on 1 instances: arc:tt/nand3_2/A/negative_unate/rise,"), "{text}");
        assert!(text.starts_with("synth/decode_select.v mapped with the late libraries of tt\nYosys 0.69\nOpenSTA 3.1.0\n"), "{text}");
    }

    #[test]
    fn yosys_warnings_count_and_abc_chatter_does_not() {
        let log = "ABC: Warning: The network is combinational.\nABC: Warnings: genlib library reader cannot detect the buffer gate.\n\
                   Warning: ABC: Merged scl conversion failed, using liberty format\nERROR: ABC script did not complete successfully\n";
        assert_eq!(
            yosys_problems(log),
            [
                "Warning: ABC: Merged scl conversion failed, using liberty format",
                "ERROR: ABC script did not complete successfully"
            ]
        );
        assert!(yosys_problems("ABC: Warning: The network is combinational.\n").is_empty());
    }

    #[test]
    fn a_missing_or_failing_tool_fails() {
        let dir = std::env::temp_dir();
        assert!(
            error(run_tool("evenswitch-no-such-tool", &[], &dir, None))
                .contains("evenswitch-no-such-tool is not on PATH")
        );
        let run = Run {
            success: false,
            status: "exit status: 1".into(),
            text: "ABC: Error: Mapping has failed.\nERROR: ABC script did not complete successfully\n".into(),
            errors: "Library with only 2 cell classes cannot be used.\n".into(),
        };
        let e = run.failure("yosys").to_string();
        assert!(
            e.contains("Mapping has failed") && e.contains("did not complete") && e.contains("only 2 cell classes"),
            "{e}"
        );
        let quiet =
            Run { success: false, status: "exit status: 1".into(), text: "done\n".into(), errors: String::new() };
        assert!(quiet.failure("sta").to_string().contains("printed no error line"));
    }

    #[test]
    fn scripts_name_every_library_and_refuse_an_unquotable_path() {
        let libraries = ["/b/lib/late/tt/a.lib".to_string(), "/b/lib/late/tt/b.lib".to_string()];
        let map = map_script(&libraries, "/p/synth/decode_select.v", "/b/map/tt/cells.lib", "/b/map/tt/abc.script");
        assert!(
            map.contains("read_liberty -lib \"/b/lib/late/tt/a.lib\"\nread_liberty -lib \"/b/lib/late/tt/b.lib\"\n"),
            "{map}"
        );
        assert!(map.contains("abc -liberty \"/b/map/tt/cells.lib\" -script \"/b/map/tt/abc.script\""), "{map}");
        let proof = equivalence_script(&libraries, "/p/synth/decode_select.v");
        assert!(proof.contains("read_liberty \"/b/lib/late/tt/b.lib\"") && !proof.contains("-lib"), "{proof}");
        let sta = sta_script(&libraries);
        assert!(sta.contains("read_liberty {/b/lib/late/tt/a.lib}\nread_liberty {/b/lib/late/tt/b.lib}\n"), "{sta}");
        assert!(script_path(Path::new("/b/with space/a.lib")).is_ok());
        for bad in ["/b/\"a.lib", "/b/{a}.lib", "/b/a\\b.lib", "/b/a\nb.lib"] {
            assert!(error(script_path(Path::new(bad))).contains("cannot quote"), "{bad}");
        }
    }
}

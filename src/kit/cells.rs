use crate::kit::{self, CELL_PREFIX};
use anyhow::{Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Sense {
    #[serde(rename = "positive_unate")]
    Positive,
    #[serde(rename = "negative_unate")]
    Negative,
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    #[serde(rename = "rise")]
    Rise,
    #[serde(rename = "fall")]
    Fall,
}

#[derive(Debug, Clone, Copy, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Relation {
    #[serde(rename = "series")]
    Series,
    #[serde(rename = "parallel")]
    Parallel,
}

pub type SideState = BTreeMap<String, bool>;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Arc {
    pub pin: String,
    pub sense: Sense,
    pub side_states: Vec<SideState>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Pair {
    pub related: String,
    pub aggressor: String,
    pub related_edge: Edge,
    pub aggressor_edge: Edge,
    pub output_edge: Edge,
    pub side_state: SideState,
    pub relation: Relation,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Cell {
    pub name: String,
    pub full_name: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub output: String,
    pub pg_pins: Vec<PgPin>,
    pub truth: Vec<bool>,
    pub function: String,
    pub arcs: Vec<Arc>,
    pub pairs: Vec<Pair>,
    pub area_um2: f64,
    pub subckt: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub channel: Channel,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pins {
    pub inputs: Vec<String>,
    pub output: String,
    pub pg_pins: Vec<PgPin>,
}

pub const POWER: &str = "VPWR";
pub const GROUND: &str = "VGND";

// the truth table has 2^n rows
pub const MAX_INPUTS: usize = 12;

// name, pg_type, related_bias_pin, physical_connection
const PG_PINS: &[(&str, &str, Option<&str>, Option<&str>)] = &[
    ("VPWR", "primary_power", Some("VPB"), None),
    ("VGND", "primary_ground", Some("VNB"), None),
    ("VPB", "nwell", None, Some("device_layer")),
    ("VNB", "pwell", None, Some("device_layer")),
];

pub fn load_cell(root: &Path, name: &str) -> Result<Cell> {
    let name = kit::short_cell_name(name)?;
    let full_name = format!("{CELL_PREFIX}{name}");

    let netlist_path = kit::cell_netlist(root);
    let netlist = std::fs::read_to_string(&netlist_path)
        .map_err(|e| anyhow!("{full_name}: reading {}: {e}", netlist_path.display()))?;
    let subckt = subckt_text(&netlist, &full_name).map_err(|e| anyhow!("{}: {e}", netlist_path.display()))?;
    let parsed = parse_subckt(&subckt)?;
    let pins = classify_ports(&parsed)?;

    let truth = truth_table(&parsed, &pins.inputs, &pins.output)?;
    let function = sum_of_products(&pins.inputs, &truth).map_err(|e| anyhow!("{full_name}: {e}"))?;
    let arcs = timing_arcs(&pins.inputs, &truth).map_err(|e| anyhow!("{full_name}: {e}"))?;
    let pairs = input_pairs(&pins.inputs, &truth).map_err(|e| anyhow!("{full_name}: {e}"))?;

    let lef_path = kit::cell_lef(root);
    let lef =
        std::fs::read_to_string(&lef_path).map_err(|e| anyhow!("{full_name}: reading {}: {e}", lef_path.display()))?;
    let area_um2 = macro_area(&lef, &full_name).map_err(|e| anyhow!("{}: {e}", lef_path.display()))?;

    Ok(Cell {
        name,
        full_name,
        ports: parsed.ports,
        inputs: pins.inputs,
        output: pins.output,
        pg_pins: pins.pg_pins,
        truth,
        function,
        arcs,
        pairs,
        area_um2,
        subckt,
    })
}

// cells of the list that the kit netlist has no subcircuit for, each named once
pub fn unknown_cells(netlist: &str, names: &[String]) -> Vec<String> {
    let known: BTreeSet<&str> = netlist
        .lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            let keyword = words.next()?;
            keyword.eq_ignore_ascii_case(".subckt").then(|| words.next()).flatten()
        })
        .collect();
    let mut unknown: Vec<String> = Vec::new();
    for name in names {
        if !known.contains(format!("{CELL_PREFIX}{name}").as_str()) && !unknown.contains(name) {
            unknown.push(name.clone());
        }
    }
    unknown
}

// every cell of the list must be a subcircuit of the kit netlist
pub fn check_known(root: &Path, names: &[String]) -> Result<()> {
    let path = kit::cell_netlist(root);
    let netlist = std::fs::read_to_string(&path).map_err(|e| anyhow!("reading {}: {e}", path.display()))?;
    let unknown = unknown_cells(&netlist, names);
    if !unknown.is_empty() {
        let full: Vec<String> = unknown.iter().map(|n| format!("{CELL_PREFIX}{n}")).collect();
        bail!(
            "unknown {} {}: {} has no subcircuit {}",
            if unknown.len() == 1 { "cell" } else { "cells" },
            unknown.join(", "),
            path.display(),
            full.join(", ")
        );
    }
    Ok(())
}

// netlist text

pub fn subckt_text(netlist: &str, full_name: &str) -> Result<String> {
    let mut start = None;
    let mut offset = 0;
    for line in netlist.split_inclusive('\n') {
        let mut words = line.split_whitespace();
        let keyword = words.next().map(str::to_ascii_lowercase);
        match (start, keyword.as_deref()) {
            (None, Some(".subckt")) if words.next() == Some(full_name) => start = Some(offset),
            (Some(_), Some(".subckt")) => bail!("cell {full_name} has no .ends before the next .subckt"),
            (Some(begin), Some(".ends")) => return Ok(netlist[begin..offset + line.len()].to_string()),
            _ => {}
        }
        offset += line.len();
    }
    match start {
        None => bail!("cell {full_name} not found in the netlist"),
        Some(_) => bail!("cell {full_name} has no .ends"),
    }
}

fn logical_lines(text: &str) -> Result<Vec<String>> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => {
                let last = lines
                    .last_mut()
                    .ok_or_else(|| anyhow!("continuation line '{line}' has nothing to continue"))?;
                last.push(' ');
                last.push_str(rest.trim());
            }
            None => lines.push(line.to_string()),
        }
    }
    Ok(lines)
}

pub fn parse_subckt(text: &str) -> Result<Subckt> {
    let lines = logical_lines(text)?;
    let header = lines.first().ok_or_else(|| anyhow!("empty subcircuit text"))?;
    let mut words = header.split_whitespace();
    if !words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) {
        bail!("subcircuit text does not begin with .subckt: '{header}'");
    }
    let name = words.next().ok_or_else(|| anyhow!("unnamed .subckt line"))?.to_string();
    let ports: Vec<String> = words.map(str::to_string).collect();
    if ports.is_empty() {
        bail!("{name}: .subckt line has no ports");
    }
    if let Some(bad) = ports.iter().find(|p| p.contains('=')) {
        bail!("{name}: parameter '{bad}' on the .subckt line is not supported");
    }
    let unique: BTreeSet<&String> = ports.iter().collect();
    if unique.len() != ports.len() {
        bail!("{name}: repeated port on the .subckt line");
    }

    let mut devices = Vec::new();
    let mut ended = false;
    for line in &lines[1..] {
        if line
            .split_whitespace()
            .next()
            .is_some_and(|w| w.eq_ignore_ascii_case(".ends"))
        {
            ended = true;
            break;
        }
        match line.chars().next() {
            Some('X' | 'x' | 'M' | 'm') => devices.push(parse_device(line).map_err(|e| anyhow!("{name}: {e}"))?),
            _ => bail!("{name}: unexpected line '{line}'"),
        }
    }
    if !ended {
        bail!("{name}: no .ends");
    }
    if devices.is_empty() {
        bail!("{name}: no devices");
    }
    Ok(Subckt { name, ports, devices })
}

pub fn parse_device(line: &str) -> Result<Device> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let split = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    let (positional, params) = words.split_at(split);
    let [name, drain, gate, source, bulk, model] = positional else {
        bail!("garbled device line '{line}': expected name, drain, gate, source, bulk and model");
    };

    let mut keys = BTreeSet::new();
    for param in params {
        match param.split_once('=') {
            Some((key, value)) if !key.is_empty() && !value.is_empty() && !value.contains('=') => {
                keys.insert(key.to_ascii_lowercase());
            }
            _ => bail!("garbled device line '{line}': parameter '{param}' is not key=value"),
        }
    }
    if !keys.contains("w") || !keys.contains("l") {
        bail!("garbled device line '{line}': w and l are both required");
    }

    let family = model.rsplit("__").next().unwrap_or(model);
    let family = family.strip_prefix("special_").unwrap_or(family);
    let channel = if family.starts_with("nfet") {
        Channel::N
    } else if family.starts_with("pfet") {
        Channel::P
    } else {
        bail!("device {name} has model {model}, which is not an nfet or pfet");
    };

    Ok(Device {
        name: name.to_string(),
        channel,
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        bulk: bulk.to_string(),
        model: model.to_string(),
    })
}

// ports

pub fn classify_ports(subckt: &Subckt) -> Result<Pins> {
    let name = &subckt.name;
    for (pin, ..) in PG_PINS {
        if !subckt.ports.iter().any(|p| p == pin) {
            bail!("{name}: port list lacks {pin}");
        }
    }

    let mut pg_pins = Vec::new();
    let mut signals = Vec::new();
    for port in &subckt.ports {
        match PG_PINS.iter().find(|entry| entry.0 == port) {
            Some(&(pin, pg_type, bias, connection)) => pg_pins.push(PgPin {
                name: pin.to_string(),
                pg_type: pg_type.to_string(),
                voltage_name: pin.to_string(),
                related_bias_pin: bias.map(str::to_string),
                physical_connection: connection.map(str::to_string),
            }),
            None => signals.push(port.clone()),
        }
    }

    let gates: BTreeSet<&str> = subckt.devices.iter().map(|d| d.gate.as_str()).collect();
    let channels: BTreeSet<&str> = subckt
        .devices
        .iter()
        .flat_map(|d| [d.drain.as_str(), d.source.as_str()])
        .collect();

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for port in signals {
        match (gates.contains(port.as_str()), channels.contains(port.as_str())) {
            (true, false) => inputs.push(port),
            (false, true) => outputs.push(port),
            (true, true) => bail!("{name}: port {port} is on both a gate and a channel"),
            (false, false) => bail!("{name}: port {port} is not connected to any device"),
        }
    }
    if outputs.len() != 1 {
        bail!(
            "{name}: expected exactly one output, found {} ({})",
            outputs.len(),
            outputs.join(" ")
        );
    }
    if inputs.is_empty() {
        bail!("{name}: no inputs");
    }

    Ok(Pins {
        inputs,
        output: outputs.remove(0),
        pg_pins,
    })
}

// switch-level evaluation

struct Network {
    names: Vec<String>,
    power: usize,
    ground: usize,
    inputs: Vec<usize>,
    output: usize,
    // channel, gate, drain, source
    devices: Vec<(Channel, usize, usize, usize)>,
}

impl Network {
    fn new(subckt: &Subckt, inputs: &[String], output: &str) -> Result<Self> {
        let mut names: Vec<String> = Vec::new();
        let mut index: BTreeMap<String, usize> = BTreeMap::new();
        let mut node = |net: &str| -> usize {
            *index.entry(net.to_string()).or_insert_with(|| {
                names.push(net.to_string());
                names.len() - 1
            })
        };

        let devices: Vec<_> = subckt
            .devices
            .iter()
            .map(|d| (d.channel, node(&d.gate), node(&d.drain), node(&d.source)))
            .collect();
        let power = node(POWER);
        let ground = node(GROUND);
        let output = node(output);
        let inputs: Vec<usize> = inputs.iter().map(|pin| node(pin)).collect();

        let mut seen = BTreeSet::from([power, ground, output]);
        for &id in &inputs {
            if !seen.insert(id) {
                bail!(
                    "{}: input {} is repeated or is a rail or the output",
                    subckt.name,
                    names[id]
                );
            }
        }
        Ok(Network {
            names,
            power,
            ground,
            inputs,
            output,
            devices,
        })
    }

    fn describe(&self, bits: usize) -> String {
        let terms: Vec<String> = self
            .inputs
            .iter()
            .enumerate()
            .map(|(i, &id)| format!("{}={}", self.names[id], (bits >> i) & 1))
            .collect();
        terms.join(" ")
    }

    // Node values only move from unknown to known, because the set of
    // conducting devices only grows, so the loop ends within one pass per node.
    fn evaluate(&self, cell: &str, bits: usize) -> Result<bool> {
        let count = self.names.len();
        let mut values: Vec<Option<bool>> = vec![None; count];
        values[self.power] = Some(true);
        values[self.ground] = Some(false);
        for (i, &id) in self.inputs.iter().enumerate() {
            values[id] = Some((bits >> i) & 1 == 1);
        }

        loop {
            let mut parent: Vec<usize> = (0..count).collect();
            for &(channel, gate, drain, source) in &self.devices {
                let on = match (channel, values[gate]) {
                    (Channel::N, Some(level)) => level,
                    (Channel::P, Some(level)) => !level,
                    (_, None) => false,
                };
                if on {
                    let a = find(&mut parent, drain);
                    let b = find(&mut parent, source);
                    parent[a] = b;
                }
            }

            let high = find(&mut parent, self.power);
            let low = find(&mut parent, self.ground);
            if high == low {
                bail!("{cell}: {POWER} and {GROUND} are shorted for {}", self.describe(bits));
            }

            let mut next = values.clone();
            for (id, value) in next.iter_mut().enumerate() {
                if id == self.power || id == self.ground || self.inputs.contains(&id) {
                    continue;
                }
                let root = find(&mut parent, id);
                *value = if root == high {
                    Some(true)
                } else if root == low {
                    Some(false)
                } else {
                    None
                };
            }
            if next == values {
                break;
            }
            values = next;
        }

        values[self.output].ok_or_else(|| {
            anyhow!(
                "{cell}: output {} floats for {}",
                self.names[self.output],
                self.describe(bits)
            )
        })
    }
}

fn find(parent: &mut [usize], node: usize) -> usize {
    let mut root = node;
    while parent[root] != root {
        root = parent[root];
    }
    let mut walk = node;
    while parent[walk] != root {
        let up = parent[walk];
        parent[walk] = root;
        walk = up;
    }
    root
}

pub fn truth_table(subckt: &Subckt, inputs: &[String], output: &str) -> Result<Vec<bool>> {
    if inputs.len() > MAX_INPUTS {
        bail!(
            "{}: {} inputs, more than the {MAX_INPUTS} a truth table is built for",
            subckt.name,
            inputs.len()
        );
    }
    let network = Network::new(subckt, inputs, output)?;
    (0..1usize << inputs.len())
        .map(|bits| network.evaluate(&subckt.name, bits))
        .collect()
}

fn check_rows(inputs: &[String], truth: &[bool]) -> Result<()> {
    if inputs.len() > MAX_INPUTS || truth.len() != 1usize << inputs.len() {
        bail!(
            "truth table has {} rows, which does not fit {} inputs",
            truth.len(),
            inputs.len()
        );
    }
    Ok(())
}

// function string

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Implicant {
    value: usize,
    care: usize,
}

impl Implicant {
    fn covers(&self, row: usize) -> bool {
        row & self.care == self.value
    }

    fn literals(&self, width: usize) -> Vec<(usize, bool)> {
        (0..width)
            .filter(|i| self.care >> i & 1 == 1)
            .map(|i| (i, self.value >> i & 1 == 1))
            .collect()
    }
}

pub fn sum_of_products(inputs: &[String], truth: &[bool]) -> Result<String> {
    check_rows(inputs, truth)?;
    let minterms: Vec<usize> = (0..truth.len()).filter(|&row| truth[row]).collect();
    if minterms.is_empty() || minterms.len() == truth.len() {
        bail!("output is constant {}", u8::from(truth[0]));
    }

    let primes = prime_implicants(inputs.len(), &minterms);
    let mut cover = select_cover(&primes, &minterms)?;
    cover.sort_by_key(|term| {
        let literals = term.literals(inputs.len());
        (literals.len(), literals)
    });

    let products: Vec<String> = cover
        .iter()
        .map(|term| {
            let literals: Vec<String> = term
                .literals(inputs.len())
                .into_iter()
                .map(|(i, level)| {
                    if level {
                        inputs[i].clone()
                    } else {
                        format!("!{}", inputs[i])
                    }
                })
                .collect();
            format!("({})", literals.join("&"))
        })
        .collect();
    Ok(products.join(" | "))
}

fn prime_implicants(width: usize, minterms: &[usize]) -> Vec<Implicant> {
    let full = (1usize << width) - 1;
    let mut current: BTreeSet<Implicant> = minterms.iter().map(|&m| Implicant { value: m, care: full }).collect();
    let mut primes = Vec::new();
    while !current.is_empty() {
        let terms: Vec<Implicant> = current.into_iter().collect();
        let mut merged = vec![false; terms.len()];
        let mut next = BTreeSet::new();
        for i in 0..terms.len() {
            for j in i + 1..terms.len() {
                let (a, b) = (terms[i], terms[j]);
                let diff = a.value ^ b.value;
                if a.care == b.care && diff.count_ones() == 1 {
                    next.insert(Implicant {
                        value: a.value & !diff,
                        care: a.care & !diff,
                    });
                    merged[i] = true;
                    merged[j] = true;
                }
            }
        }
        primes.extend(terms.iter().zip(&merged).filter(|(_, m)| !**m).map(|(t, _)| *t));
        current = next;
    }
    primes
}

fn select_cover(primes: &[Implicant], minterms: &[usize]) -> Result<Vec<Implicant>> {
    let mut chosen: Vec<Implicant> = Vec::new();

    // essential primes
    for &row in minterms {
        let covering: Vec<&Implicant> = primes.iter().filter(|p| p.covers(row)).collect();
        if let [only] = covering.as_slice()
            && !chosen.contains(only)
        {
            chosen.push(**only);
        }
    }

    // greedy for the rest
    loop {
        let uncovered: BTreeSet<usize> = minterms
            .iter()
            .copied()
            .filter(|&row| !chosen.iter().any(|p| p.covers(row)))
            .collect();
        let Some(&row) = uncovered.first() else { break };
        let candidates: Vec<Implicant> = primes.iter().copied().filter(|p| p.covers(row)).collect();
        let best = widest(&candidates, &uncovered).ok_or_else(|| anyhow!("no prime implicant covers row {row}"))?;
        chosen.push(candidates[best]);
    }
    Ok(chosen)
}

// most uncovered rows, then fewest literals, then first listed
fn widest(candidates: &[Implicant], uncovered: &BTreeSet<usize>) -> Option<usize> {
    let mut best: Option<(usize, usize, u32)> = None;
    for (i, term) in candidates.iter().enumerate() {
        let gain = uncovered.iter().filter(|&&row| term.covers(row)).count();
        let literals = term.care.count_ones();
        let better = match best {
            None => true,
            Some((_, top_gain, top_literals)) => gain > top_gain || (gain == top_gain && literals < top_literals),
        };
        if better {
            best = Some((i, gain, literals));
        }
    }
    best.map(|(i, ..)| i)
}

// arcs and pairs

fn side_state(inputs: &[String], bits: usize, switching: &[usize]) -> SideState {
    inputs
        .iter()
        .enumerate()
        .filter(|(i, _)| !switching.contains(i))
        .map(|(i, pin)| (pin.clone(), bits >> i & 1 == 1))
        .collect()
}

fn edge(rising: bool) -> Edge {
    if rising { Edge::Rise } else { Edge::Fall }
}

pub fn timing_arcs(inputs: &[String], truth: &[bool]) -> Result<Vec<Arc>> {
    check_rows(inputs, truth)?;
    let mut arcs = Vec::new();
    for (i, pin) in inputs.iter().enumerate() {
        let bit = 1usize << i;
        let mut by_sense: BTreeMap<Sense, Vec<SideState>> = BTreeMap::new();
        for low in (0..truth.len()).filter(|row| row & bit == 0) {
            let (before, after) = (truth[low], truth[low | bit]);
            if before == after {
                continue;
            }
            let sense = if after { Sense::Positive } else { Sense::Negative };
            by_sense.entry(sense).or_default().push(side_state(inputs, low, &[i]));
        }
        for (sense, side_states) in by_sense {
            arcs.push(Arc {
                pin: pin.clone(),
                sense,
                side_states,
            });
        }
    }
    if arcs.is_empty() {
        bail!("no input changes the output");
    }
    Ok(arcs)
}

// Pairs are classified from the truth table and not from the device graph,
// because devices in series in one network can still act as a parallel pair
// for the output edge (mux2i_1 with A0 falling and S rising).
pub fn input_pairs(inputs: &[String], truth: &[bool]) -> Result<Vec<Pair>> {
    check_rows(inputs, truth)?;
    let mut pairs = Vec::new();
    for a in 0..inputs.len() {
        for b in a + 1..inputs.len() {
            let (bit_a, bit_b) = (1usize << a, 1usize << b);
            let both = bit_a | bit_b;
            for base in (0..truth.len()).filter(|row| row & both == 0) {
                for start in [0, bit_a, bit_b, both] {
                    let from = base | start;
                    let to = from ^ both;
                    if truth[from] == truth[to] {
                        continue;
                    }
                    let a_alone = truth[from ^ bit_a] == truth[to];
                    let b_alone = truth[from ^ bit_b] == truth[to];
                    let relation = match (a_alone, b_alone) {
                        (true, true) => Relation::Parallel,
                        (false, false) => Relation::Series,
                        _ => continue,
                    };
                    pairs.push(Pair {
                        related: inputs[a].clone(),
                        aggressor: inputs[b].clone(),
                        related_edge: edge(from & bit_a == 0),
                        aggressor_edge: edge(from & bit_b == 0),
                        output_edge: edge(truth[to]),
                        side_state: side_state(inputs, base, &[a, b]),
                        relation,
                    });
                }
            }
        }
    }
    Ok(pairs)
}

// inputs that each switch the output alone and together, three or more of them, as the pull-up
// of nand3_2; a group inside a larger one under the same side inputs is not listed
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Group {
    pub pins: Vec<String>,
    pub edges: Vec<Edge>,
    pub output_edge: Edge,
    pub side_state: SideState,
}

pub fn parallel_groups(inputs: &[String], truth: &[bool]) -> Result<Vec<Group>> {
    check_rows(inputs, truth)?;
    let n = inputs.len();
    let mut found: Vec<(usize, usize, Group)> = Vec::new();
    for set in 1usize..(1 << n) {
        if set.count_ones() < 3 {
            continue;
        }
        let members: Vec<usize> = (0..n).filter(|i| set >> i & 1 == 1).collect();
        for from in 0..truth.len() {
            let to = from ^ set;
            let alone = members.iter().all(|i| truth[from ^ (1 << i)] == truth[to]);
            if truth[from] == truth[to] || !alone {
                continue;
            }
            let group = Group {
                pins: members.iter().map(|&i| inputs[i].clone()).collect(),
                edges: members.iter().map(|&i| edge(from >> i & 1 == 0)).collect(),
                output_edge: edge(truth[to]),
                side_state: side_state(inputs, from, &members),
            };
            found.push((set, from, group));
        }
    }
    let inside = |(set, from, _): &(usize, usize, Group)| {
        found.iter().any(|(larger, other, _)| larger != set && larger & set == *set && (other & !larger) == (from & !larger) && (other & set) == (from & set))
    };
    Ok(found.iter().filter(|f| !inside(f)).map(|f| f.2.clone()).collect())
}

// area

pub fn macro_area(lef: &str, full_name: &str) -> Result<f64> {
    let mut inside = false;
    for line in lef.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] if *name == full_name => inside = true,
            ["END", name] if inside && *name == full_name => bail!("LEF macro {full_name} has no SIZE"),
            ["SIZE", ..] if inside => {
                let (width, height) = match words.as_slice() {
                    ["SIZE", width, "BY", height, ";"] => (width.parse::<f64>(), height.parse::<f64>()),
                    _ => bail!("LEF macro {full_name} has a garbled SIZE line '{}'", line.trim()),
                };
                let (Ok(width), Ok(height)) = (width, height) else {
                    bail!("LEF macro {full_name} has a garbled SIZE line '{}'", line.trim());
                };
                if !(width > 0.0 && height > 0.0 && width.is_finite() && height.is_finite()) {
                    bail!(
                        "LEF macro {full_name} has a size that is not positive: '{}'",
                        line.trim()
                    );
                }
                // LEF sizes carry three decimals, so rounding to six drops float noise only
                return Ok((width * height * 1e6).round() / 1e6);
            }
            _ => {}
        }
    }
    if inside {
        bail!("LEF macro {full_name} has no END");
    }
    bail!("LEF macro {full_name} not found")
}

// a two-device inverter record, for tests that write or judge a cell
#[cfg(test)]
pub fn sample_inverter(name: &str) -> Cell {
    let full_name = format!("{CELL_PREFIX}{name}");
    let subckt = format!(
        ".subckt {full_name} A VGND VNB VPB VPWR Y\n\
         X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
         X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
         .ends\n"
    );
    let parsed = parse_subckt(&subckt).unwrap();
    let pins = classify_ports(&parsed).unwrap();
    let truth = truth_table(&parsed, &pins.inputs, &pins.output).unwrap();
    Cell {
        name: name.into(),
        full_name,
        ports: parsed.ports,
        function: sum_of_products(&pins.inputs, &truth).unwrap(),
        arcs: timing_arcs(&pins.inputs, &truth).unwrap(),
        pairs: Vec::new(),
        inputs: pins.inputs,
        output: pins.output,
        pg_pins: pins.pg_pins,
        truth,
        area_um2: 4.5,
        subckt,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = include_str!("../../tests/cases/cells/small.spice");
    const SMALL_LEF: &str = include_str!("../../tests/cases/cells/small.lef");
    const NOR12: &str = include_str!("../../tests/cases/cells/nor12.spice");
    const NOR13: &str = include_str!("../../tests/cases/cells/nor13.spice");

    const TARGETS: &[&str] = &["inv_8", "nand3_2", "nor2_4", "a21oi_1", "o22ai_2", "mux2i_1"];
    // study cells of the AOI, OAI and mux kinds
    const NEW_KINDS: &[&str] = &["a21oi_2", "o22ai_1", "mux2i_2"];

    fn case(short: &str) -> Result<Subckt> {
        parse_subckt(&subckt_text(SMALL, &format!("{CELL_PREFIX}{short}"))?)
    }

    fn kit_cell(name: &str) -> Cell {
        let root = kit::pdk_root().expect("PDK_ROOT must point at the kit for the cell tests");
        load_cell(&root, name).unwrap_or_else(|e| panic!("{name}: {e:#}"))
    }

    fn names(pins: &[&str]) -> Vec<String> {
        pins.iter().map(|p| p.to_string()).collect()
    }

    #[test]
    fn unknown_cells_of_a_netlist() {
        assert!(unknown_cells(SMALL, &names(&["case_buf", "case_after"])).is_empty());
        assert_eq!(unknown_cells(SMALL, &names(&["inv_99", "case_buf", "inv_99"])), ["inv_99"]);
        assert_eq!(unknown_cells(SMALL, &names(&["case_bu", "case_buff"])), ["case_bu", "case_buff"]);
        assert_eq!(unknown_cells(SMALL, &names(&["sky130_fd_sc_hd__case_buf"])), ["sky130_fd_sc_hd__case_buf"]);
        // the keyword is read in any case, and a comment names nothing
        let text = ".SUBCKT sky130_fd_sc_hd__upper A Y\n* .subckt sky130_fd_sc_hd__said A Y\n";
        assert_eq!(unknown_cells(text, &names(&["upper", "said"])), ["said"]);
        assert_eq!(unknown_cells("", &names(&["inv_1"])), ["inv_1"]);
    }

    #[test]
    fn an_unknown_kit_cell_is_named() {
        let root = kit::pdk_root().expect("PDK_ROOT must point at the kit for the cell tests");
        check_known(&root, &names(&["inv_8", "nand3_2", "inv_1"])).unwrap();
        let e = check_known(&root, &names(&["inv_8", "inv_99"])).unwrap_err().to_string();
        assert!(e.starts_with("unknown cell inv_99:"), "{e}");
        assert!(e.ends_with("has no subcircuit sky130_fd_sc_hd__inv_99"), "{e}");
        let e = check_known(&root, &names(&["inv_99", "nand3_2", "nand9_9"])).unwrap_err().to_string();
        assert!(e.starts_with("unknown cells inv_99, nand9_9:"), "{e}");
        assert!(check_known(Path::new("/nonexistent"), &names(&["inv_8"])).is_err());
    }

    #[test]
    fn a_kit_cell_by_its_full_name() {
        let full = kit_cell("sky130_fd_sc_hd__inv_8");
        assert_eq!(full, kit_cell("inv_8"));
        assert_eq!((full.name.as_str(), full.full_name.as_str()), ("inv_8", "sky130_fd_sc_hd__inv_8"));
        let root = kit::pdk_root().unwrap();
        assert!(load_cell(&root, "sky130_fd_sc_hd__sky130_fd_sc_hd__inv_8").is_err());
        assert!(load_cell(&root, "").is_err());
    }

    fn state(pairs: &[(&str, bool)]) -> SideState {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
    }

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("an error was expected"))
    }

    // Boolean functions of the cell kinds, as test oracles
    fn oracle(cell: &str, v: &BTreeMap<&str, bool>) -> bool {
        let p = |pin: &str| v[pin];
        let kind = cell.rsplit_once('_').map_or(cell, |(kind, _)| kind);
        match kind {
            "inv" => !p("A"),
            "nand3" => !(p("A") && p("B") && p("C")),
            "nor2" => !(p("A") || p("B")),
            "a21oi" => !((p("A1") && p("A2")) || p("B1")),
            "o22ai" => !((p("A1") || p("A2")) && (p("B1") || p("B2"))),
            "mux2i" => !(if p("S") { p("A1") } else { p("A0") }),
            _ => panic!("no oracle for {cell}"),
        }
    }

    fn vector(inputs: &[String], bits: usize) -> BTreeMap<&str, bool> {
        inputs
            .iter()
            .enumerate()
            .map(|(i, pin)| (pin.as_str(), bits >> i & 1 == 1))
            .collect()
    }

    // small reader for the generated function strings: | over & over ! and parentheses
    fn eval_function(text: &str, values: &BTreeMap<&str, bool>) -> bool {
        fn or(tokens: &[String], at: &mut usize, values: &BTreeMap<&str, bool>) -> bool {
            let mut result = and(tokens, at, values);
            while tokens.get(*at).map(String::as_str) == Some("|") {
                *at += 1;
                result |= and(tokens, at, values);
            }
            result
        }
        fn and(tokens: &[String], at: &mut usize, values: &BTreeMap<&str, bool>) -> bool {
            let mut result = unary(tokens, at, values);
            while tokens.get(*at).map(String::as_str) == Some("&") {
                *at += 1;
                result &= unary(tokens, at, values);
            }
            result
        }
        fn unary(tokens: &[String], at: &mut usize, values: &BTreeMap<&str, bool>) -> bool {
            let token = tokens[*at].clone();
            *at += 1;
            match token.as_str() {
                "!" => !unary(tokens, at, values),
                "(" => {
                    let inner = or(tokens, at, values);
                    assert_eq!(tokens[*at], ")", "unbalanced parentheses");
                    *at += 1;
                    inner
                }
                pin => *values.get(pin).unwrap_or_else(|| panic!("unknown pin {pin}")),
            }
        }

        let mut tokens = Vec::new();
        let mut word = String::new();
        for c in text.chars() {
            if c.is_alphanumeric() || c == '_' {
                word.push(c);
                continue;
            }
            if !word.is_empty() {
                tokens.push(std::mem::take(&mut word));
            }
            if !c.is_whitespace() {
                tokens.push(c.to_string());
            }
        }
        if !word.is_empty() {
            tokens.push(word);
        }
        let mut at = 0;
        let result = or(&tokens, &mut at, values);
        assert_eq!(at, tokens.len(), "trailing tokens in {text}");
        result
    }

    // netlist text

    #[test]
    fn subckt_text_is_exact() {
        let text = subckt_text(SMALL, "sky130_fd_sc_hd__case_buf").unwrap();
        assert!(text.starts_with(".subckt sky130_fd_sc_hd__case_buf A VGND VNB VPB\n+ VPWR X\n"));
        assert!(text.ends_with(".ends\n"));
        assert_eq!(text.matches(".ends").count(), 1);
        assert!(text.contains("* input stage listed last"));
    }

    #[test]
    fn subckt_text_missing_cell() {
        let message = error_of(subckt_text(SMALL, "sky130_fd_sc_hd__case_absent"));
        assert!(
            message.contains("sky130_fd_sc_hd__case_absent") && message.contains("not found"),
            "{message}"
        );
    }

    #[test]
    fn subckt_text_prefix_is_not_a_match() {
        assert!(subckt_text(SMALL, "sky130_fd_sc_hd__case_bu").is_err());
    }

    #[test]
    fn subckt_text_unterminated() {
        let message = error_of(subckt_text(SMALL, "sky130_fd_sc_hd__case_unterminated"));
        assert!(
            message.contains("case_unterminated") && message.contains(".ends"),
            "{message}"
        );
        let last = "* cut\n.subckt sky130_fd_sc_hd__case_cut A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=1u\n";
        let message = error_of(subckt_text(last, "sky130_fd_sc_hd__case_cut"));
        assert!(message.contains("case_cut has no .ends"), "{message}");
    }

    #[test]
    fn continuation_lines_join() {
        let subckt = case("case_buf").unwrap();
        assert_eq!(subckt.ports, names(&["A", "VGND", "VNB", "VPB", "VPWR", "X"]));
        assert_eq!(subckt.devices.len(), 4);
        let split = &subckt.devices[1];
        assert_eq!(split.name, "X1");
        assert_eq!(split.channel, Channel::P);
        assert_eq!(
            (split.drain.as_str(), split.gate.as_str(), split.source.as_str()),
            ("X", "a_27_47#", "VPWR")
        );
        assert_eq!(split.bulk, "VPB");
        assert_eq!(split.model, "sky130_fd_pr__pfet_01v8_hvt");
    }

    #[test]
    fn garbled_device_lines() {
        let message = error_of(case("case_no_bulk"));
        assert!(
            message.contains("sky130_fd_sc_hd__case_no_bulk") && message.contains("garbled device line"),
            "{message}"
        );
        let message = error_of(case("case_bad_param"));
        assert!(
            message.contains("case_bad_param") && message.contains("w650000u"),
            "{message}"
        );
        let message = error_of(case("case_resistor"));
        assert!(
            message.contains("case_resistor") && message.contains("not an nfet or pfet"),
            "{message}"
        );
        let message = error_of(case("case_stray"));
        assert!(
            message.contains("case_stray") && message.contains("unexpected line 'R1"),
            "{message}"
        );
        let special = parse_device("X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=420000u l=150000u").unwrap();
        assert_eq!(special.channel, Channel::N);
        let message = error_of(parse_device("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u"));
        assert!(message.contains("w and l"), "{message}");
        let message = error_of(parse_device("X0 Y A w=1u VGND VNB sky130_fd_pr__nfet_01v8 l=1u"));
        assert!(message.contains("garbled"), "{message}");
    }

    #[test]
    fn subckt_text_shapes() {
        assert!(error_of(parse_subckt("")).contains("empty"));
        assert!(error_of(parse_subckt("+ A B\n")).contains("nothing to continue"));
        assert!(error_of(parse_subckt("X0 Y A VGND VNB n w=1u l=1u\n")).contains("does not begin with .subckt"));
        assert!(error_of(parse_subckt(".subckt lone\n.ends\n")).contains("no ports"));
        assert!(error_of(parse_subckt(".subckt twice A A\n.ends\n")).contains("repeated port"));
        let open = ".subckt open A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1u l=1u\n";
        assert!(error_of(parse_subckt(open)).contains("open: no .ends"));
        assert!(error_of(parse_subckt(".subckt empty A Y\n.ends\n")).contains("empty: no devices"));
    }

    // ports

    #[test]
    fn pg_pins_in_port_order() {
        let subckt = case("case_buf").unwrap();
        let pins = classify_ports(&subckt).unwrap();
        assert_eq!(pins.inputs, names(&["A"]));
        assert_eq!(pins.output, "X");
        let order: Vec<&str> = pins.pg_pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(order, ["VGND", "VNB", "VPB", "VPWR"]);
        let power = &pins.pg_pins[3];
        assert_eq!(power.pg_type, "primary_power");
        assert_eq!(power.voltage_name, "VPWR");
        assert_eq!(power.related_bias_pin.as_deref(), Some("VPB"));
        assert_eq!(power.physical_connection, None);
        let ground = &pins.pg_pins[0];
        assert_eq!(ground.pg_type, "primary_ground");
        assert_eq!(ground.related_bias_pin.as_deref(), Some("VNB"));
        let nwell = &pins.pg_pins[2];
        assert_eq!(
            (nwell.pg_type.as_str(), nwell.related_bias_pin.as_deref()),
            ("nwell", None)
        );
        assert_eq!(nwell.physical_connection.as_deref(), Some("device_layer"));
        assert_eq!(pins.pg_pins[1].pg_type, "pwell");
    }

    #[test]
    fn port_errors() {
        let message = error_of(classify_ports(&case("case_no_vpb").unwrap()));
        assert!(
            message.contains("case_no_vpb") && message.contains("lacks VPB"),
            "{message}"
        );
        let message = error_of(classify_ports(&case("case_two_out").unwrap()));
        assert!(message.contains("exactly one output, found 2 (Y Z)"), "{message}");
        let message = error_of(classify_ports(&case("case_no_out").unwrap()));
        assert!(message.contains("exactly one output, found 0"), "{message}");
        let message = error_of(classify_ports(&case("case_feedback").unwrap()));
        assert!(message.contains("port Y is on both a gate and a channel"), "{message}");
        let message = error_of(classify_ports(&case("case_open").unwrap()));
        assert!(message.contains("port B is not connected"), "{message}");
    }

    // switch-level evaluation

    #[test]
    fn internal_node_resolves() {
        let subckt = case("case_buf").unwrap();
        assert_eq!(truth_table(&subckt, &names(&["A"]), "X").unwrap(), [false, true]);
    }

    #[test]
    fn inputs_must_be_distinct_signals() {
        let subckt = case("case_short").unwrap();
        let message = error_of(truth_table(&subckt, &names(&["A", "A"]), "Y"));
        assert!(message.contains("input A is repeated"), "{message}");
        let message = error_of(truth_table(&subckt, &names(&["A", "VPWR"]), "Y"));
        assert!(message.contains("input VPWR is repeated or is a rail"), "{message}");
    }

    #[test]
    fn floating_output_names_vector() {
        let subckt = case("case_float").unwrap();
        let message = error_of(truth_table(&subckt, &names(&["A"]), "Y"));
        assert!(message.contains("case_float: output Y floats for A=0"), "{message}");
    }

    #[test]
    fn rail_short_names_vector() {
        let subckt = case("case_short").unwrap();
        let message = error_of(truth_table(&subckt, &names(&["A", "B"]), "Y"));
        assert!(
            message.contains("case_short: VPWR and VGND are shorted for A=0 B=1"),
            "{message}"
        );
    }

    #[test]
    fn input_count_limit() {
        let subckt = parse_subckt(NOR12).unwrap();
        let pins = classify_ports(&subckt).unwrap();
        assert_eq!(pins.inputs.len(), MAX_INPUTS);
        let truth = truth_table(&subckt, &pins.inputs, &pins.output).unwrap();
        assert_eq!(truth.len(), 4096);
        assert!(truth[0] && truth[1..].iter().all(|v| !v));

        let subckt = parse_subckt(NOR13).unwrap();
        let pins = classify_ports(&subckt).unwrap();
        let message = error_of(truth_table(&subckt, &pins.inputs, &pins.output));
        assert!(message.contains("13 inputs, more than the 12"), "{message}");
    }

    #[test]
    fn kit_truth_tables_match_oracles() {
        for name in TARGETS.iter().chain(NEW_KINDS) {
            let cell = kit_cell(name);
            assert_eq!(cell.truth.len(), 1 << cell.inputs.len());
            for (bits, &value) in cell.truth.iter().enumerate() {
                assert_eq!(value, oracle(name, &vector(&cell.inputs, bits)), "{name} row {bits}");
            }
        }
    }

    #[test]
    fn mux2i_rows_by_hand() {
        // rows A0 + 2 A1 + 4 S of Y = !(S ? A1 : A0)
        let rows = [true, false, true, false, true, true, false, false];
        for name in ["mux2i_1", "mux2i_2"] {
            let cell = kit_cell(name);
            assert_eq!(cell.inputs, names(&["A0", "A1", "S"]), "{name}");
            assert_eq!(cell.truth, rows, "{name}");
        }
    }

    #[test]
    fn kit_ports() {
        let cell = kit_cell("mux2i_1");
        assert_eq!(cell.full_name, "sky130_fd_sc_hd__mux2i_1");
        assert_eq!(cell.ports, names(&["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]));
        assert_eq!(cell.inputs, names(&["A0", "A1", "S"]));
        assert_eq!(cell.output, "Y");
        assert_eq!(cell.pg_pins.len(), 4);
        assert!(
            cell.subckt
                .starts_with(".subckt sky130_fd_sc_hd__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y\n")
        );
        assert!(cell.subckt.trim_end().ends_with(".ends"));
        assert_eq!(cell.subckt.matches(".subckt").count(), 1);
    }

    #[test]
    fn kit_missing_cell() {
        let root = kit::pdk_root().unwrap();
        let message = error_of(load_cell(&root, "nand9_1"));
        assert!(
            message.contains("sky130_fd_sc_hd__nand9_1") && message.contains("not found"),
            "{message}"
        );
        let message = error_of(load_cell(Path::new("/nonexistent/nokit"), "nand3_2"));
        assert!(
            message.contains("sky130_fd_sc_hd__nand3_2: reading /nonexistent/nokit"),
            "{message}"
        );
    }

    // function string

    #[test]
    fn kit_functions_reproduce_truth() {
        for name in TARGETS.iter().chain(NEW_KINDS) {
            let cell = kit_cell(name);
            for (bits, &value) in cell.truth.iter().enumerate() {
                let values = vector(&cell.inputs, bits);
                assert_eq!(
                    eval_function(&cell.function, &values),
                    value,
                    "{name}: {} row {bits}",
                    cell.function
                );
            }
        }
    }

    #[test]
    fn kit_function_strings() {
        let expected = [
            ("inv_8", "(!A)"),
            ("nand3_2", "(!A) | (!B) | (!C)"),
            ("nor2_4", "(!A&!B)"),
            ("a21oi_1", "(!A1&!B1) | (!A2&!B1)"),
            ("o22ai_2", "(!A1&!A2) | (!B1&!B2)"),
            ("mux2i_1", "(!A0&!S) | (!A1&S)"),
            ("a21oi_2", "(!A1&!B1) | (!A2&!B1)"),
            ("o22ai_1", "(!A1&!A2) | (!B1&!B2)"),
            ("mux2i_2", "(!A0&!S) | (!A1&S)"),
        ];
        for (name, function) in expected {
            assert_eq!(kit_cell(name).function, function, "{name}");
        }
    }

    #[test]
    fn cyclic_function_needs_greedy_cover() {
        // rows 0,1,2,5,6,7 of three inputs have six primes and no essential one
        let inputs = names(&["A", "B", "C"]);
        let truth: Vec<bool> = (0..8).map(|row| [0, 1, 2, 5, 6, 7].contains(&row)).collect();
        let function = sum_of_products(&inputs, &truth).unwrap();
        assert_eq!(function.matches('|').count(), 2, "{function}");
        for (bits, &value) in truth.iter().enumerate() {
            assert_eq!(
                eval_function(&function, &vector(&inputs, bits)),
                value,
                "{function} row {bits}"
            );
        }
    }

    #[test]
    fn widest_picks_most_rows_in_either_order() {
        let narrow = Implicant {
            value: 0b00,
            care: 0b11,
        };
        let wide = Implicant {
            value: 0b00,
            care: 0b10,
        };
        let uncovered = BTreeSet::from([0, 1]);
        assert_eq!(widest(&[narrow, wide], &uncovered), Some(1));
        assert_eq!(widest(&[wide, narrow], &uncovered), Some(0));

        // equal rows, fewer literals wins in either order
        let only_zero = BTreeSet::from([0]);
        assert_eq!(widest(&[narrow, wide], &only_zero), Some(1));
        assert_eq!(widest(&[wide, narrow], &only_zero), Some(0));
        assert_eq!(widest(&[], &only_zero), None);
    }

    #[test]
    fn function_rejects_bad_tables() {
        let inputs = names(&["A", "B"]);
        assert!(error_of(sum_of_products(&inputs, &[true; 4])).contains("constant 1"));
        assert!(error_of(sum_of_products(&inputs, &[false; 4])).contains("constant 0"));
        assert!(error_of(sum_of_products(&inputs, &[true, false, true])).contains("3 rows"));
        assert!(error_of(sum_of_products(&inputs, &[])).contains("0 rows"));
    }

    #[test]
    fn kit_functions_against_truth_tables_by_hand() {
        // one row a vector: the input levels in the order of the pins listed, then Y
        let tables: &[(&str, &[&str], &[&str])] = &[
            ("nor2_4", &["A", "B"], &["00 1", "01 0", "10 0", "11 0"]),
            (
                "a21oi_1",
                &["A1", "A2", "B1"],
                &["000 1", "001 0", "010 1", "011 0", "100 1", "101 0", "110 0", "111 0"],
            ),
            (
                "o22ai_2",
                &["A1", "A2", "B1", "B2"],
                &[
                    "0000 1", "0001 1", "0010 1", "0011 1", "0100 1", "0101 0", "0110 0", "0111 0",
                    "1000 1", "1001 0", "1010 0", "1011 0", "1100 1", "1101 0", "1110 0", "1111 0",
                ],
            ),
            (
                "mux2i_1",
                &["A0", "A1", "S"],
                &["000 1", "010 1", "100 0", "110 0", "001 1", "011 0", "101 1", "111 0"],
            ),
        ];
        for (name, pins, rows) in tables {
            let cell = kit_cell(name);
            assert_eq!(cell.inputs, names(pins), "{name}");

            let mut seen = BTreeSet::new();
            for row in *rows {
                let (levels, output) = row.split_once(' ').unwrap();
                assert_eq!(levels.len(), pins.len(), "{name}: row '{row}'");
                assert!(seen.insert(levels), "{name}: row '{row}' is written twice");
                let values: BTreeMap<&str, bool> = pins.iter().copied().zip(levels.chars().map(|c| c == '1')).collect();
                assert_eq!(eval_function(&cell.function, &values), output == "1", "{name}: {} at {row}", cell.function);
            }
            assert_eq!(seen.len(), 1 << pins.len(), "{name}: every vector needs a row");
        }
    }

    // arcs

    fn arc_summary(cell: &Cell) -> Vec<(String, Sense, usize)> {
        cell.arcs
            .iter()
            .map(|a| (a.pin.clone(), a.sense, a.side_states.len()))
            .collect()
    }

    #[test]
    fn kit_arc_counts() {
        use Sense::{Negative, Positive};
        type Expected<'a> = &'a [(&'a str, Sense, usize)];
        let expected: &[(&str, Expected)] = &[
            ("inv_8", &[("A", Negative, 1)]),
            ("nand3_2", &[("A", Negative, 1), ("B", Negative, 1), ("C", Negative, 1)]),
            ("nor2_4", &[("A", Negative, 1), ("B", Negative, 1)]),
            (
                "a21oi_1",
                &[("A1", Negative, 1), ("A2", Negative, 1), ("B1", Negative, 3)],
            ),
            (
                "o22ai_2",
                &[
                    ("A1", Negative, 3),
                    ("A2", Negative, 3),
                    ("B1", Negative, 3),
                    ("B2", Negative, 3),
                ],
            ),
            (
                "mux2i_1",
                &[
                    ("A0", Negative, 2),
                    ("A1", Negative, 2),
                    ("S", Positive, 1),
                    ("S", Negative, 1),
                ],
            ),
        ];
        for (name, arcs) in expected {
            let found = arc_summary(&kit_cell(name));
            let wanted: Vec<(String, Sense, usize)> = arcs.iter().map(|(p, s, n)| (p.to_string(), *s, *n)).collect();
            assert_eq!(found, wanted, "{name}");
        }
    }

    #[test]
    fn kit_side_states() {
        let inv = kit_cell("inv_8");
        assert_eq!(inv.arcs[0].side_states, [SideState::new()]);

        let nand = kit_cell("nand3_2");
        assert_eq!(nand.arcs[1].side_states, [state(&[("A", true), ("C", true)])]);

        let a21oi = kit_cell("a21oi_1");
        assert_eq!(a21oi.arcs[0].side_states, [state(&[("A2", true), ("B1", false)])]);
        assert_eq!(
            a21oi.arcs[2].side_states,
            [
                state(&[("A1", false), ("A2", false)]),
                state(&[("A1", true), ("A2", false)]),
                state(&[("A1", false), ("A2", true)]),
            ]
        );

        let mux = kit_cell("mux2i_1");
        assert_eq!(mux.arcs[2].side_states, [state(&[("A0", true), ("A1", false)])]);
        assert_eq!(mux.arcs[3].side_states, [state(&[("A0", false), ("A1", true)])]);
    }

    #[test]
    fn kit_side_states_by_hand() {
        use Sense::Negative;
        // nor2: a pin moves Y only while the other is low
        // o22ai: an OR input moves Y only while its partner is low and the other OR is high
        let levels = |pins: &[&str], rows: &[&str]| -> BTreeSet<SideState> {
            rows.iter()
                .map(|row| pins.iter().map(|p| p.to_string()).zip(row.chars().map(|c| c == '1')).collect())
                .collect()
        };
        let expected: &[(&str, Vec<(&str, Sense, BTreeSet<SideState>)>)] = &[
            (
                "nor2_4",
                vec![("A", Negative, levels(&["B"], &["0"])), ("B", Negative, levels(&["A"], &["0"]))],
            ),
            (
                "o22ai_2",
                vec![
                    ("A1", Negative, levels(&["A2", "B1", "B2"], &["010", "001", "011"])),
                    ("A2", Negative, levels(&["A1", "B1", "B2"], &["010", "001", "011"])),
                    ("B1", Negative, levels(&["A1", "A2", "B2"], &["100", "010", "110"])),
                    ("B2", Negative, levels(&["A1", "A2", "B1"], &["100", "010", "110"])),
                ],
            ),
        ];
        for (name, arcs) in expected {
            let cell = kit_cell(name);
            let found: Vec<(&str, Sense, BTreeSet<SideState>)> = cell
                .arcs
                .iter()
                .map(|a| (a.pin.as_str(), a.sense, a.side_states.iter().cloned().collect()))
                .collect();
            for arc in &cell.arcs {
                let unique: BTreeSet<&SideState> = arc.side_states.iter().collect();
                assert_eq!(unique.len(), arc.side_states.len(), "{name} {}: a state is listed twice", arc.pin);
            }
            assert_eq!(&found, arcs, "{name}");
        }
    }

    #[test]
    fn study_cells_of_the_new_kinds() {
        use Sense::{Negative, Positive};
        // counts by hand from the functions
        // a21oi: A1 moves Y only with A2=1 and B1=0, B1 whenever A1 and A2 are not both high
        // o22ai: A1 moves Y only with A2=0 and B1 or B2 high, three states, and each other pin likewise
        // mux2i: A0 moves Y with S=0 and either A1, S with A0 != A1 in one state each way
        type Expected<'a> = &'a [(&'a str, Sense, usize)];
        let expected: &[(&str, Expected)] = &[
            ("a21oi_2", &[("A1", Negative, 1), ("A2", Negative, 1), ("B1", Negative, 3)]),
            (
                "o22ai_1",
                &[("A1", Negative, 3), ("A2", Negative, 3), ("B1", Negative, 3), ("B2", Negative, 3)],
            ),
            (
                "mux2i_2",
                &[("A0", Negative, 2), ("A1", Negative, 2), ("S", Positive, 1), ("S", Negative, 1)],
            ),
        ];
        for (name, arcs) in expected {
            let wanted: Vec<(String, Sense, usize)> = arcs.iter().map(|(p, s, n)| (p.to_string(), *s, *n)).collect();
            assert_eq!(arc_summary(&kit_cell(name)), wanted, "{name}");
        }

        let a21oi = kit_cell("a21oi_2");
        assert_eq!(a21oi.arcs[1].side_states, [state(&[("A1", true), ("B1", false)])]);
        assert_eq!(
            a21oi.arcs[2].side_states,
            [
                state(&[("A1", false), ("A2", false)]),
                state(&[("A1", true), ("A2", false)]),
                state(&[("A1", false), ("A2", true)]),
            ]
        );

        let o22ai = kit_cell("o22ai_1");
        assert_eq!(
            o22ai.arcs[0].side_states,
            [
                state(&[("A2", false), ("B1", true), ("B2", false)]),
                state(&[("A2", false), ("B1", false), ("B2", true)]),
                state(&[("A2", false), ("B1", true), ("B2", true)]),
            ]
        );
        assert_eq!(
            o22ai.arcs[3].side_states,
            [
                state(&[("A1", true), ("A2", false), ("B1", false)]),
                state(&[("A1", false), ("A2", true), ("B1", false)]),
                state(&[("A1", true), ("A2", true), ("B1", false)]),
            ]
        );

        let mux = kit_cell("mux2i_2");
        assert_eq!(mux.arcs[0].side_states, [state(&[("A1", false), ("S", false)]), state(&[("A1", true), ("S", false)])]);
        assert_eq!(mux.arcs[1].side_states, [state(&[("A0", false), ("S", true)]), state(&[("A0", true), ("S", true)])]);
        assert_eq!((mux.arcs[2].pin.as_str(), mux.arcs[2].sense), ("S", Positive));
        assert_eq!(mux.arcs[2].side_states, [state(&[("A0", true), ("A1", false)])]);
        assert_eq!((mux.arcs[3].pin.as_str(), mux.arcs[3].sense), ("S", Negative));
        assert_eq!(mux.arcs[3].side_states, [state(&[("A0", false), ("A1", true)])]);
    }

    #[test]
    fn mux2i_select_splits_in_every_input_order() {
        // the kit netlist evaluated with its inputs listed in each of the six orders
        let root = kit::pdk_root().expect("PDK_ROOT must point at the kit for the cell tests");
        let netlist = std::fs::read_to_string(kit::cell_netlist(&root)).unwrap();
        let subckt = parse_subckt(&subckt_text(&netlist, "sky130_fd_sc_hd__mux2i_2").unwrap()).unwrap();
        let orders = [
            ["A0", "A1", "S"],
            ["A1", "A0", "S"],
            ["S", "A0", "A1"],
            ["S", "A1", "A0"],
            ["A0", "S", "A1"],
            ["A1", "S", "A0"],
        ];
        for order in orders {
            let inputs = names(&order);
            let truth = truth_table(&subckt, &inputs, "Y").unwrap();
            for (bits, &value) in truth.iter().enumerate() {
                assert_eq!(value, oracle("mux2i_2", &vector(&inputs, bits)), "{order:?} row {bits}");
            }
            let arcs = timing_arcs(&inputs, &truth).unwrap();
            let select: Vec<(Sense, &[SideState])> =
                arcs.iter().filter(|a| a.pin == "S").map(|a| (a.sense, a.side_states.as_slice())).collect();
            assert_eq!(
                select,
                [
                    (Sense::Positive, &[state(&[("A0", true), ("A1", false)])][..]),
                    (Sense::Negative, &[state(&[("A0", false), ("A1", true)])][..]),
                ],
                "{order:?}"
            );
            for data in ["A0", "A1"] {
                let found: Vec<(Sense, usize)> =
                    arcs.iter().filter(|a| a.pin == data).map(|a| (a.sense, a.side_states.len())).collect();
                assert_eq!(found, [(Sense::Negative, 2)], "{order:?} {data}");
            }
        }
    }

    #[test]
    fn arcs_reject_bad_tables() {
        let inputs = names(&["A"]);
        assert!(error_of(timing_arcs(&inputs, &[true, true])).contains("no input changes the output"));
        assert!(error_of(timing_arcs(&inputs, &[true, false, true])).contains("3 rows"));
        assert!(error_of(input_pairs(&names(&["A", "B"]), &[true, false])).contains("2 rows"));
        let many: Vec<String> = (0..=MAX_INPUTS).map(|i| format!("I{i}")).collect();
        assert!(error_of(timing_arcs(&many, &vec![false; 1 << many.len()])).contains("13 inputs"));
    }

    // pairs

    fn pair_counts(cell: &Cell) -> (usize, usize) {
        let parallel = cell.pairs.iter().filter(|p| p.relation == Relation::Parallel).count();
        (parallel, cell.pairs.len() - parallel)
    }

    #[test]
    fn kit_pair_counts() {
        let expected = [
            ("inv_8", (0, 0)),
            ("nand3_2", (3, 3)),
            ("nor2_4", (1, 1)),
            ("a21oi_1", (3, 3)),
            ("o22ai_2", (10, 10)),
            ("mux2i_1", (4, 4)),
        ];
        for (name, counts) in expected {
            assert_eq!(pair_counts(&kit_cell(name)), counts, "{name} (parallel, series)");
        }
    }

    #[test]
    fn nand3_pair_edges() {
        let cell = kit_cell("nand3_2");
        for pair in &cell.pairs {
            let (edge, input) = match pair.relation {
                Relation::Parallel => (Edge::Rise, Edge::Fall),
                Relation::Series => (Edge::Fall, Edge::Rise),
            };
            assert_eq!(
                (pair.output_edge, pair.related_edge, pair.aggressor_edge),
                (edge, input, input),
                "{pair:?}"
            );
            assert_eq!(pair.side_state.len(), 1);
            assert!(pair.side_state.values().all(|v| *v));
        }
        let order: Vec<(&str, &str)> = cell
            .pairs
            .iter()
            .map(|p| (p.related.as_str(), p.aggressor.as_str()))
            .collect();
        assert_eq!(
            order,
            [("A", "B"), ("A", "B"), ("A", "C"), ("A", "C"), ("B", "C"), ("B", "C")]
        );
    }

    #[test]
    fn a21oi_one_alone_is_not_a_pair() {
        // with A2 low, B1 alone decides Y, so flipping A1 with it is no pair case
        let cell = kit_cell("a21oi_1");
        assert!(
            !cell
                .pairs
                .iter()
                .any(|p| p.related == "A1" && p.aggressor == "B1" && !p.side_state["A2"])
        );
        let nor_like: Vec<&Pair> = cell
            .pairs
            .iter()
            .filter(|p| p.related == "A1" && p.aggressor == "B1")
            .collect();
        assert_eq!(nor_like.len(), 2);
        assert!(nor_like.iter().all(|p| p.side_state == state(&[("A2", true)])));
    }

    #[test]
    fn mux2i_series_pfets_act_in_parallel() {
        let cell = kit_cell("mux2i_1");
        let case = Pair {
            related: "A0".into(),
            aggressor: "S".into(),
            related_edge: Edge::Fall,
            aggressor_edge: Edge::Rise,
            output_edge: Edge::Rise,
            side_state: state(&[("A1", false)]),
            relation: Relation::Parallel,
        };
        assert!(cell.pairs.contains(&case), "{:#?}", cell.pairs);
        assert!(!cell.pairs.iter().any(|p| p.related == "A0" && p.aggressor == "A1"));
    }

    #[test]
    fn groups_of_three_or_more() {
        let nand3 = kit_cell("nand3_2");
        let groups = parallel_groups(&nand3.inputs, &nand3.truth).unwrap();
        // A, B and C falling together pull Y up through three devices at once
        assert_eq!(groups.len(), 1, "{groups:#?}");
        assert_eq!(groups[0].pins, ["A", "B", "C"]);
        assert_eq!(groups[0].edges, [Edge::Fall; 3]);
        assert_eq!(groups[0].output_edge, Edge::Rise);
        assert!(groups[0].side_state.is_empty());
        let nor2 = kit_cell("nor2_4");
        assert!(parallel_groups(&nor2.inputs, &nor2.truth).unwrap().is_empty());
        // a four-input OR lists the four together, not its groups of three
        let inputs = names(&["A", "B", "C", "D"]);
        let truth: Vec<bool> = (0..16).map(|row| row != 0).collect();
        let or4 = parallel_groups(&inputs, &truth).unwrap();
        assert_eq!(or4.len(), 1, "{or4:#?}");
        assert_eq!(or4[0].pins.len(), 4);
        assert!(parallel_groups(&inputs, &truth[..8]).is_err());
    }

    // area

    #[test]
    fn kit_area() {
        // SIZE 3.680 BY 2.720 and 4.140 BY 2.720 in the kit LEF
        assert_eq!(kit_cell("nand3_2").area_um2, 10.0096);
        assert_eq!(kit_cell("inv_8").area_um2, 11.2608);
    }

    #[test]
    fn kit_area_of_the_new_cells() {
        // SIZE lines of the kit LEF: 4.140, 1.840, 4.600 and 3.680 wide, each 2.720 high
        let expected = [("nor2_4", 11.2608), ("a21oi_1", 5.0048), ("o22ai_2", 12.512), ("mux2i_1", 10.0096)];
        let root = kit::pdk_root().expect("PDK_ROOT must point at the kit for the cell tests");
        let lef = std::fs::read_to_string(kit::cell_lef(&root)).unwrap();
        for (name, area) in expected {
            assert_eq!(macro_area(&lef, &format!("{CELL_PREFIX}{name}")).unwrap(), area, "{name}");
            assert_eq!(kit_cell(name).area_um2, area, "{name}");
        }
    }

    #[test]
    fn lef_area_cases() {
        assert_eq!(macro_area(SMALL_LEF, "sky130_fd_sc_hd__case_a").unwrap(), 3.7536);
        let message = error_of(macro_area(SMALL_LEF, "sky130_fd_sc_hd__case_b"));
        assert!(message.contains("case_b not found"), "{message}");
        let message = error_of(macro_area(SMALL_LEF, "sky130_fd_sc_hd__case_nosize"));
        assert!(message.contains("case_nosize has no SIZE"), "{message}");
        let message = error_of(macro_area(SMALL_LEF, "sky130_fd_sc_hd__case_garbled"));
        assert!(message.contains("garbled SIZE line 'SIZE 1.380 2.720 ;'"), "{message}");
        let message = error_of(macro_area(SMALL_LEF, "sky130_fd_sc_hd__case_negative"));
        assert!(message.contains("not positive"), "{message}");
        let open = "MACRO sky130_fd_sc_hd__case_c\n  CLASS CORE ;\n";
        assert!(error_of(macro_area(open, "sky130_fd_sc_hd__case_c")).contains("has no END"));
        let bad_number = "MACRO sky130_fd_sc_hd__case_d\n  SIZE 1.x BY 2.720 ;\nEND sky130_fd_sc_hd__case_d\n";
        assert!(error_of(macro_area(bad_number, "sky130_fd_sc_hd__case_d")).contains("garbled SIZE"));
    }
}

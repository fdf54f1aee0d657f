pub mod decks;
pub mod session;

use crate::runs::decks::{Deck, Kind, Measures, SUBCKT_FILE, Templates};
use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Arc, Mutex, mpsc};

// points a process may carry: the start and model read cost about 0.5 core-s and a
// transient about 0.13 core-s at tt, so a full table's 49 points share one start
pub const MAX_BATCH_POINTS: usize = 49;

pub const POINT_MARK: &str = "evenswitch point";

pub struct Runner {
    pub cache: PathBuf,
    pub runs: PathBuf,
    pub jobs: usize,
    pub batch_points: usize,
    version: String,
    file_hashes: Mutex<HashMap<PathBuf, String>>,
    pub simulated: Mutex<usize>,
    pub cached: Mutex<usize>,
    pub processes: Mutex<usize>,
    pub core_seconds: Mutex<f64>,
    pub time_points: Mutex<f64>,
    // runs that report their time points, the arc transients
    pub transients: Mutex<usize>,
    // points run again at the step of their own edge
    pub restepped: Mutex<usize>,
    // the cache key of every deck asked for, in order
    pub keys: Mutex<Vec<String>>,
}

// process-wide counts of every runner, for the benchmark
static POINTS_SIMULATED: AtomicUsize = AtomicUsize::new(0);
static PROCESSES_STARTED: AtomicUsize = AtomicUsize::new(0);

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Totals {
    pub points: usize,
    pub processes: usize,
    pub core_seconds: f64,
}

// user and system time of every ngspice process this program has waited for
pub fn totals() -> Totals {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    // getrusage only writes into the struct it is given
    let rc = unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage) };
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let core_seconds = if rc == 0 { seconds(usage.ru_utime) + seconds(usage.ru_stime) } else { f64::NAN };
    Totals {
        points: POINTS_SIMULATED.load(Ordering::SeqCst),
        processes: PROCESSES_STARTED.load(Ordering::SeqCst),
        core_seconds,
    }
}

pub fn ngspice_version() -> Result<String> {
    let out = Command::new("ngspice")
        .arg("-v")
        .output()
        .context("ngspice is not on PATH")?;
    let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    text.lines()
        .find(|l| l.contains("ngspice-"))
        .map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
        .ok_or_else(|| anyhow!("ngspice -v printed no version line"))
}

// a start and model read cost about as much as four transients
const START_IN_POINTS: usize = 4;

// chunks of near-equal size, at most `size` points, of every group in first-seen order
fn chunk(order: &[&str], members: &HashMap<&str, Vec<usize>>, size: usize) -> Vec<Vec<usize>> {
    let mut units = Vec::new();
    for g in order {
        let points = &members[g];
        let each = points.len().div_ceil(points.len().div_ceil(size));
        units.extend(points.chunks(each).map(|c| c.to_vec()));
    }
    units
}

// longest first onto the least loaded worker, in points with a start counted as four
fn makespan(sizes: &[usize], jobs: usize) -> usize {
    let mut sorted = sizes.to_vec();
    sorted.sort_unstable_by(|a, b| b.cmp(a));
    let mut load = vec![0; jobs.max(1)];
    for n in sorted {
        let least = load.iter_mut().min().unwrap();
        *least += START_IN_POINTS + n;
    }
    load.into_iter().max().unwrap_or(0)
}

// work units: points of one batch group in chunks, points without a group alone. The chunk
// size is the one of ceil(points / (r · workers)), r = 1 to 4, at most `most`, whose
// estimated finish is earliest (the largest on a tie), and units are handed out longest first
pub fn cut(groups: &[Option<&str>], jobs: usize, most: usize) -> Vec<Vec<usize>> {
    let mut order: Vec<&str> = Vec::new();
    let mut members: HashMap<&str, Vec<usize>> = HashMap::new();
    let mut singles = Vec::new();
    for (i, g) in groups.iter().enumerate() {
        match g {
            Some(g) => {
                if !members.contains_key(g) {
                    order.push(g);
                }
                members.entry(g).or_default().push(i);
            }
            None => singles.push(vec![i]),
        }
    }
    let batchable = groups.len() - singles.len();
    let mut best: Option<(usize, Vec<Vec<usize>>)> = None;
    for rounds in 1..=4 {
        let size = batchable.div_ceil(rounds * jobs.max(1)).clamp(1, most.max(1));
        let units = chunk(&order, &members, size);
        let sizes: Vec<usize> = units.iter().chain(&singles).map(|u| u.len()).collect();
        let finish = makespan(&sizes, jobs);
        if best.as_ref().is_none_or(|b| finish < b.0) {
            best = Some((finish, units));
        }
    }
    let mut units = best.map(|b| b.1).unwrap_or_default();
    units.extend(singles);
    units.sort_by_key(|u| std::cmp::Reverse(u.len()));
    units
}

#[derive(Debug, thiserror::Error, PartialEq)]
#[error("{}{reason}", point.map(|p| format!("point {p}: ")).unwrap_or_default())]
pub struct BatchFault {
    pub point: Option<usize>,
    pub reason: String,
}

fn fault<T>(point: Option<usize>, reason: String) -> std::result::Result<T, BatchFault> {
    Err(BatchFault { point, reason })
}

// a batch log: each point's mark, then its measures named NAME_INDEX; points must come
// in order and complete, so no value can be taken for another point's
pub fn parse_batch(log: &str, names: &[&str], count: usize) -> std::result::Result<Vec<Measures>, BatchFault> {
    let mut found = vec![Measures::new(); count];
    let mut current: Option<usize> = None;
    let complete = |k: usize, m: &Measures| -> std::result::Result<(), BatchFault> {
        check_measures(m, names).or_else(|e| fault(Some(k), e.to_string()))
    };
    for line in log.lines() {
        let text = line.trim();
        let lower = text.to_lowercase();
        if let Some(rest) = lower.strip_prefix(POINT_MARK) {
            let Ok(k) = rest.trim().parse::<usize>() else {
                return fault(current, format!("garbled point mark: {text}"));
            };
            let due = current.map_or(0, |c| c + 1);
            if k != due {
                return fault(Some(k), format!("printed where point {due} was due"));
            }
            if let Some(c) = current {
                complete(c, &found[c])?;
            }
            if k >= count {
                return fault(Some(k), format!("the batch has {count} points"));
            }
            current = Some(k);
            continue;
        }
        let failed = lower.starts_with("error")
            || lower.contains("timestep too small")
            || lower.contains("aborted")
            || (lower.contains("meas") && lower.contains("failed"));
        if failed {
            return fault(current, format!("ngspice: {text}"));
        }
        let Some((name, rest)) = lower.split_once('=') else { continue };
        let Some((base, index)) = name.trim().rsplit_once('_') else { continue };
        if !names.contains(&base) {
            continue;
        }
        let Ok(index) = index.parse::<usize>() else { continue };
        let Some(c) = current else {
            return fault(Some(index), format!("measure {base} printed before any point mark"));
        };
        if index != c {
            return fault(Some(c), format!("measure {base} of point {index} printed under point {c}"));
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let Ok(value) = word.parse::<f64>() else {
            return fault(Some(c), format!("measure {base} has no number: {text}"));
        };
        if found[c].insert(base.to_string(), value).is_some() {
            return fault(Some(c), format!("measure {base} printed twice"));
        }
    }
    let due = current.map_or(0, |c| c + 1);
    if let Some(c) = current {
        complete(c, &found[c])?;
    }
    if due < count {
        return fault(Some(due), "never printed".to_string());
    }
    Ok(found)
}

impl Runner {
    pub fn new(build: &Path, jobs: usize, batch_points: usize) -> Result<Self> {
        if jobs == 0 {
            bail!("-j must be at least 1");
        }
        if !(1..=MAX_BATCH_POINTS).contains(&batch_points) {
            bail!("a batch holds 1 to {MAX_BATCH_POINTS} points, not {batch_points}");
        }
        static INSTANCE: AtomicUsize = AtomicUsize::new(0);
        let cache = build.join("cache");
        // one folder per runner and worker, so runners in one process never share a folder
        let n = INSTANCE.fetch_add(1, Ordering::SeqCst);
        let runs = build.join("runs").join(format!("p{}-r{n}", std::process::id()));
        std::fs::create_dir_all(&cache)?;
        std::fs::create_dir_all(&runs)?;
        Ok(Runner {
            cache,
            runs,
            jobs,
            batch_points,
            version: ngspice_version()?,
            file_hashes: Mutex::new(HashMap::new()),
            simulated: Mutex::new(0),
            cached: Mutex::new(0),
            processes: Mutex::new(0),
            core_seconds: Mutex::new(0.0),
            time_points: Mutex::new(0.0),
            transients: Mutex::new(0),
            restepped: Mutex::new(0),
            keys: Mutex::new(Vec::new()),
        })
    }

    fn file_hash(&self, path: &Path) -> Result<String> {
        if let Some(h) = self.file_hashes.lock().unwrap().get(path) {
            return Ok(h.clone());
        }
        let bytes = std::fs::read(path).with_context(|| format!("hashing included file {}", path.display()))?;
        let h = hex::encode(Sha256::digest(&bytes));
        self.file_hashes.lock().unwrap().insert(path.to_path_buf(), h.clone());
        Ok(h)
    }

    // a point's key is its own one-point deck, whichever batch carries it
    pub fn key(&self, deck: &Deck) -> Result<String> {
        let mut hasher = Sha256::new();
        hasher.update(deck.text.as_bytes());
        hasher.update(b"\0subckt\0");
        hasher.update(deck.subckt.as_bytes());
        for path in &deck.includes {
            hasher.update(b"\0include\0");
            hasher.update(path.to_string_lossy().as_bytes());
            hasher.update(self.file_hash(path)?.as_bytes());
        }
        hasher.update(b"\0ngspice\0");
        hasher.update(self.version.as_bytes());
        Ok(hex::encode(hasher.finalize()))
    }

    fn cached_result(&self, key: &str) -> Result<Option<Measures>> {
        let path = self.cache.join(format!("{key}.toml"));
        if !path.is_file() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&path)?;
        let m: Measures = toml::from_str(&text).with_context(|| format!("cache entry {} is unreadable", path.display()))?;
        Ok(Some(m))
    }

    fn store(&self, key: &str, m: &Measures) -> Result<()> {
        let path = self.cache.join(format!("{key}.toml"));
        let tmp = self.cache.join(format!("{key}.{}.tmp", self.runs.file_name().unwrap_or_default().to_string_lossy()));
        std::fs::write(&tmp, toml::to_string(m)?)?;
        std::fs::rename(&tmp, &path)?;
        Ok(())
    }

    // one ngspice process for the decks given, which are one deck or the points of one batch
    pub fn simulate(&self, templates: &Templates, decks: &[&Deck], folder: &Path) -> Result<Vec<Measures>> {
        let first = decks.first().ok_or_else(|| anyhow!("nothing to simulate"))?;
        let text = if decks.len() == 1 { first.text.clone() } else { templates.batch(decks)? };
        let what = if decks.len() == 1 {
            format!("deck '{}'", first.title)
        } else {
            format!("batch of {} points from '{}'", decks.len(), first.title)
        };
        std::fs::create_dir_all(folder)?;
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n")?;
        std::fs::write(folder.join(SUBCKT_FILE), &first.subckt)?;
        std::fs::write(folder.join("deck.sp"), &text)?;
        let log_path = folder.join("deck.log");
        let start = std::time::Instant::now();
        let out = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .context("starting ngspice")?;
        *self.core_seconds.lock().unwrap() += start.elapsed().as_secs_f64();
        *self.processes.lock().unwrap() += 1;
        PROCESSES_STARTED.fetch_add(1, Ordering::SeqCst);
        let log = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        std::fs::write(&log_path, &log)?;
        if !out.status.success() {
            bail!("ngspice failed ({}) on {what}; log in {}", out.status, log_path.display());
        }
        let measured = if matches!(first.kind, Kind::Arc | Kind::Mis) {
            parse_batch(&log, &first.measures, decks.len()).map_err(|f| {
                let point = f.point.and_then(|p| decks.get(p)).map(|d| format!(", point '{}'", d.title)).unwrap_or_default();
                anyhow!("{what}{point}: {f}; deck and log in {}", folder.display())
            })?
        } else {
            if decks.len() != 1 {
                bail!("{what}: only arc decks run in batches");
            }
            vec![parse_measures(&log, &first.measures).map_err(|e| anyhow!("{what}: {e}; log in {}", log_path.display()))?]
        };
        for (deck, m) in decks.iter().zip(&measured) {
            check_rails(deck, m).map_err(|e| anyhow!("{what}, point '{}': {e}; deck and log in {}", deck.title, folder.display()))?;
        }
        *self.time_points.lock().unwrap() += measured.iter().filter_map(|m| m.get("time_points")).sum::<f64>();
        *self.transients.lock().unwrap() += measured.iter().filter(|m| m.contains_key("time_points")).count();
        POINTS_SIMULATED.fetch_add(decks.len(), Ordering::SeqCst);
        Ok(measured)
    }

    // every deck in order, cached ones without a run; the first failure is returned
    pub fn run_all(&self, templates: &Templates, decks: &[Deck], label: &str) -> Result<Vec<Measures>> {
        let mut results: Vec<Option<Measures>> = vec![None; decks.len()];
        let mut todo = Vec::new();
        let mut keys = Vec::with_capacity(decks.len());
        for (i, deck) in decks.iter().enumerate() {
            let key = self.key(deck)?;
            match self.cached_result(&key)? {
                Some(m) => {
                    check_measures(&m, &deck.measures).map_err(|e| anyhow!("cache entry for '{}': {e}", deck.title))?;
                    check_rails(deck, &m).map_err(|e| anyhow!("cache entry for '{}': {e}", deck.title))?;
                    results[i] = Some(m);
                    *self.cached.lock().unwrap() += 1;
                }
                None => {
                    templates.check_part(deck)?;
                    todo.push(i);
                }
            }
            keys.push(key);
        }
        self.keys.lock().unwrap().extend(keys.iter().cloned());
        // a batch writes one subcircuit and one include list, so they are part of its group
        let carriers: Vec<Option<String>> = todo
            .iter()
            .map(|&i| decks[i].batch.as_ref().map(|b| format!("{}\0{}\0{:?}", b.group, decks[i].subckt, decks[i].includes)))
            .collect();
        let groups: Vec<Option<&str>> = carriers.iter().map(|g| g.as_deref()).collect();
        let units: Vec<Vec<usize>> = cut(&groups, self.jobs, self.batch_points)
            .into_iter()
            .map(|u| u.into_iter().map(|k| todo[k]).collect())
            .collect();
        let (total, batches) = (todo.len(), units.len());
        let workers = self.jobs.min(batches);
        if total > 0 {
            eprintln!("{label}: {} points, {} cached, {total} to run in {batches} processes on {workers} workers", decks.len(), decks.len() - total);
        }
        let queue = Arc::new(Mutex::new(units.into_iter()));
        let (tx, rx) = mpsc::channel::<(Vec<usize>, Result<Vec<Measures>>)>();
        std::thread::scope(|scope| {
            for worker in 0..workers {
                let queue = Arc::clone(&queue);
                let tx = tx.clone();
                let folder = self.runs.join(format!("w{worker}"));
                let keys = &keys;
                scope.spawn(move || {
                    loop {
                        let next = queue.lock().unwrap().next();
                        let Some(unit) = next else { break };
                        let members: Vec<&Deck> = unit.iter().map(|&i| &decks[i]).collect();
                        let result = self.simulate(templates, &members, &folder).and_then(|measured| {
                            for (&i, m) in unit.iter().zip(&measured) {
                                self.store(&keys[i], m)?;
                            }
                            Ok(measured)
                        });
                        let failed = result.is_err();
                        let _ = tx.send((unit, result));
                        // the failed run's deck and log stay in the worker's folder
                        if failed {
                            break;
                        }
                    }
                });
            }
            drop(tx);
            let (mut done, mut finished) = (0, 0);
            let mut first_error = None;
            for (unit, result) in rx {
                match result {
                    Ok(measured) => {
                        done += unit.len();
                        finished += 1;
                        *self.simulated.lock().unwrap() += unit.len();
                        for (i, m) in unit.into_iter().zip(measured) {
                            results[i] = Some(m);
                        }
                        if total >= 20 && finished % (batches / 10).max(1) == 0 {
                            eprintln!("{label}: {done}/{total} points, {finished}/{batches} processes");
                        }
                    }
                    Err(e) => {
                        // stop handing out work; workers finish their current run
                        queue.lock().unwrap().by_ref().for_each(drop);
                        first_error.get_or_insert(e);
                    }
                }
            }
            match first_error {
                Some(e) => Err(e),
                None => Ok(()),
            }
        })?;
        results
            .into_iter()
            .enumerate()
            .map(|(i, r)| r.ok_or_else(|| anyhow!("deck '{}' has no result", decks[i].title)))
            .collect()
    }
}

// an output still off its rail at the end of its window has not finished its edge there; the
// run fails, and no longer window is tried in its place
pub fn check_rails(deck: &Deck, m: &Measures) -> Result<()> {
    for rail in &deck.rails {
        let v = *m.get(rail.measure).ok_or_else(|| anyhow!("measure {} is missing", rail.measure))?;
        if !v.is_finite() || (v - rail.volts).abs() > rail.tolerance {
            bail!(
                "the output is at {v:.4} V at the end of its window, {:.4} V from its {:.2} V rail where {:.4} V is allowed",
                (v - rail.volts).abs(),
                rail.volts,
                rail.tolerance
            );
        }
    }
    Ok(())
}

fn check_measures(m: &Measures, expected: &[&str]) -> Result<()> {
    for name in expected {
        match m.get(*name) {
            Some(v) if v.is_finite() => {}
            Some(v) => bail!("measure {name} is {v}"),
            None => bail!("measure {name} is missing"),
        }
    }
    Ok(())
}

// ngspice prints "name = value ..." for each measure, or an error line when it fails
pub fn parse_measures(log: &str, expected: &[&str]) -> Result<Measures> {
    let mut found = Measures::new();
    for line in log.lines() {
        let lower = line.trim().to_lowercase();
        for name in expected {
            let words: Vec<&str> = lower.split_whitespace().collect();
            if words.iter().any(|w| w.ends_with("measure")) && words.contains(name) && (lower.contains("fail") || lower.contains("error")) {
                bail!("measure {name} failed: {}", line.trim());
            }
            let Some(rest) = lower.strip_prefix(name) else { continue };
            let rest = rest.trim_start();
            let Some(rest) = rest.strip_prefix('=') else { continue };
            let word = rest.split_whitespace().next().unwrap_or("");
            if word == "failed" {
                bail!("measure {name} failed");
            }
            let value: f64 = word.parse().map_err(|_| anyhow!("measure {name} has no number: {}", line.trim()))?;
            if found.insert(name.to_string(), value).is_some() {
                bail!("measure {name} printed twice");
            }
        }
    }
    check_measures(&found, expected)?;
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cache_key_changes_with_an_included_file() {
        let dir = std::env::temp_dir().join(format!("evenswitch-key-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let model = dir.join("model.spice");
        std::fs::write(&model, "* one\n").unwrap();
        let deck = Deck {
            title: "key".into(),
            kind: crate::runs::decks::Kind::Vm,
            text: format!(".include {}\n.end\n", model.display()),
            subckt: String::new(),
            includes: vec![model.clone()],
            measures: vec!["vm"],
            rails: Vec::new(),
            batch: None,
        };
        let before = Runner::new(&dir, 1, 1).unwrap().key(&deck).unwrap();
        assert_eq!(before, Runner::new(&dir, 1, 1).unwrap().key(&deck).unwrap());
        std::fs::write(&model, "* two\n").unwrap();
        let after = Runner::new(&dir, 1, 1).unwrap().key(&deck).unwrap();
        assert_ne!(before, after);
        std::fs::remove_file(&model).unwrap();
        assert!(Runner::new(&dir, 1, 1).unwrap().key(&deck).is_err());
    }

    fn railed(v: f64) -> (Deck, Measures) {
        let rail = crate::runs::decks::Rail { measure: "settled_rise", volts: 1.8, tolerance: 0.018 };
        let deck = Deck {
            title: "arc inv_8 A negative - slew=10ps load=1fF".into(),
            kind: Kind::Arc,
            text: String::new(),
            subckt: String::new(),
            includes: Vec::new(),
            measures: vec!["settled_rise"],
            rails: vec![rail],
            batch: None,
        };
        (deck, [("settled_rise".to_string(), v)].into_iter().collect())
    }

    #[test]
    fn an_output_off_its_rail_fails_just_past_the_tolerance() {
        for (v, ok) in [(1.8, true), (1.7821, true), (1.7819, false), (1.8179, true), (1.8181, false), (0.9, false), (f64::NAN, false)] {
            let (deck, m) = railed(v);
            assert_eq!(check_rails(&deck, &m).is_ok(), ok, "{v}");
        }
        let (deck, _) = railed(1.8);
        assert!(check_rails(&deck, &Measures::new()).unwrap_err().to_string().contains("settled_rise is missing"));
    }

    #[test]
    fn measures_parse() {
        let log = "cell_fall           =  6.303614e-11 targ=  1.713861e-10 trig=  1.083500e-10\nfall_transition = 7.2e-11 targ= 1 trig= 0\n";
        let m = parse_measures(log, &["cell_fall", "fall_transition"]).unwrap();
        assert_eq!(m["cell_fall"], 6.303614e-11);
    }

    #[test]
    fn measure_not_printed_fails() {
        let log = "cell_fall = 6.3e-11 targ= 1 trig= 0\n";
        let e = parse_measures(log, &["cell_fall", "fall_transition"]).unwrap_err();
        assert!(e.to_string().contains("fall_transition is missing"), "{e}");
    }

    #[test]
    fn measure_failed_line_fails() {
        let log = "Error: measure  cell_rise  trig(TARG) : out of interval\n .measure tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=2.5 rise=1 failed!\ncell_fall = 6.3e-11\n";
        let e = parse_measures(log, &["cell_fall", "cell_rise"]).unwrap_err();
        assert!(e.to_string().contains("cell_rise failed"), "{e}");
    }

    #[test]
    fn measure_garbled_value_fails() {
        let log = "cell_fall = 6.3e-1x1\n";
        assert!(parse_measures(log, &["cell_fall"]).is_err());
    }
    const NAMES: [&str; 2] = ["cell_fall", "fall_transition"];

    fn batch_log(points: &[(usize, f64)]) -> String {
        let mut log = String::from("Circuit: * evenswitch arc inv_8 a negative batch of 3 points\n");
        for &(k, v) in points {
            log += &format!("evenswitch point {k}\nNo. of Data Rows : 962\n");
            log += &format!("cell_fall_{k}         =  {v:e} targ=  7.8e-11 trig=  5.8e-11\n");
            log += &format!("fall_transition_{k}   =  {:e} targ=  8.8e-11 trig=  7.2e-11\n", 2.0 * v);
        }
        log
    }

    #[test]
    fn batch_log_parses_in_order() {
        let m = parse_batch(&batch_log(&[(0, 1e-11), (1, 2e-11), (2, 3e-11)]), &NAMES, 3).unwrap();
        assert_eq!(m.len(), 3);
        assert_eq!(m[1]["cell_fall"], 2e-11);
        assert_eq!(m[2]["fall_transition"], 6e-11);
    }

    #[test]
    fn batch_point_missing_a_measure_fails() {
        let log = batch_log(&[(0, 1e-11), (1, 2e-11), (2, 3e-11)]).replace("fall_transition_1 ", "other_1 ");
        let fault = parse_batch(&log, &NAMES, 3).unwrap_err();
        assert_eq!(fault.point, Some(1), "{fault}");
        assert!(fault.reason.contains("fall_transition is missing"), "{fault}");
        // the last point too, where no later mark closes it
        let log = batch_log(&[(0, 1e-11), (1, 2e-11), (2, 3e-11)]).replace("fall_transition_2 ", "other_2 ");
        assert_eq!(parse_batch(&log, &NAMES, 3).unwrap_err().point, Some(2));
    }

    #[test]
    fn batch_points_swapped_in_printing_fail() {
        let fault = parse_batch(&batch_log(&[(0, 1e-11), (2, 3e-11), (1, 2e-11)]), &NAMES, 3).unwrap_err();
        assert_eq!(fault.point, Some(2), "{fault}");
        assert!(fault.reason.contains("point 1 was due"), "{fault}");
    }

    #[test]
    fn batch_values_swapped_between_points_fail() {
        let log = batch_log(&[(0, 1e-11), (1, 2e-11)]);
        let swapped = log.replace("cell_fall_0 ", "cell_fall_x ").replace("cell_fall_1 ", "cell_fall_0 ").replace("cell_fall_x ", "cell_fall_1 ");
        let fault = parse_batch(&swapped, &NAMES, 2).unwrap_err();
        assert_eq!(fault.point, Some(0), "{fault}");
        assert!(fault.reason.contains("of point 1 printed under point 0"), "{fault}");
    }

    #[test]
    fn batch_short_or_long_fails() {
        let fault = parse_batch(&batch_log(&[(0, 1e-11), (1, 2e-11)]), &NAMES, 3).unwrap_err();
        assert_eq!(fault.point, Some(2));
        let fault = parse_batch(&batch_log(&[(0, 1e-11), (1, 2e-11)]), &NAMES, 1).unwrap_err();
        assert_eq!(fault.point, Some(1));
        assert!(parse_batch("", &NAMES, 1).is_err());
    }

    #[test]
    fn batch_ngspice_failures_name_the_point() {
        let log = batch_log(&[(0, 1e-11), (1, 2e-11)]);
        let aborted = log.replace("evenswitch point 1\n", "evenswitch point 1\ndoAnalyses: TRAN:  Timestep too small; time = 4.6e-23\ntran simulation(s) aborted\n");
        assert_eq!(parse_batch(&aborted, &NAMES, 2).unwrap_err().point, Some(1));
        let failed = log.replace("evenswitch point 1\n", "evenswitch point 1\nError: measure  cell_fall_1  trig(TARG) : out of interval\n meas tran cell_fall_1 trig v(a) val=0.9 failed!\n");
        assert_eq!(parse_batch(&failed, &NAMES, 2).unwrap_err().point, Some(1));
        let before = format!("Error: unknown subckt: xdut\n{log}");
        assert_eq!(parse_batch(&before, &NAMES, 2).unwrap_err().point, None);
    }

    #[test]
    fn batch_garbled_value_or_mark_fails() {
        let log = batch_log(&[(0, 1e-11)]).replace("cell_fall_0         =  1e-11", "cell_fall_0 = 1e-1x1");
        assert_eq!(parse_batch(&log, &NAMES, 1).unwrap_err().point, Some(0));
        let log = batch_log(&[(0, 1e-11)]).replace("evenswitch point 0", "evenswitch point zero");
        assert!(parse_batch(&log, &NAMES, 1).is_err());
        let log = batch_log(&[(0, 1e-11)]) + "cell_fall_0 = 1e-11\n";
        assert!(parse_batch(&log, &NAMES, 1).unwrap_err().reason.contains("twice"));
    }

    fn sizes(units: &[Vec<usize>]) -> Vec<usize> {
        units.iter().map(|u| u.len()).collect()
    }

    #[test]
    fn cut_just_past_the_batch_size_gives_two() {
        let group = vec![Some("a"); 5];
        assert_eq!(cut(&group, 1, 4), vec![vec![0, 1, 2], vec![3, 4]]);
        assert_eq!(cut(&group[..4], 1, 4), vec![vec![0, 1, 2, 3]]);
        assert!(cut(&[], 2, 4).is_empty());
        assert_eq!(sizes(&cut(&[Some("a"); 50], 1, MAX_BATCH_POINTS)), vec![25, 25]);
    }

    #[test]
    fn cut_gives_every_worker_work() {
        assert_eq!(cut(&[Some("a"); 6], 3, 49), vec![vec![0, 1], vec![2, 3], vec![4, 5]]);
        // groups never mix, and points without one run alone and last
        let mixed = [Some("a"), None, Some("b"), Some("a"), Some("b")];
        assert_eq!(cut(&mixed, 1, 49), vec![vec![0, 3], vec![2, 4], vec![1]]);
        assert_eq!(cut(&[Some("a"); 3], 1, 1), vec![vec![0], vec![1], vec![2]]);
    }

    #[test]
    fn cut_balances_groups_over_workers() {
        // three probe groups of 42 on two workers: whole groups would leave one worker twice as long
        let probes: Vec<Option<&str>> = ["a", "b", "c"].iter().flat_map(|g| std::iter::repeat_n(Some(*g), 42)).collect();
        assert_eq!(sizes(&cut(&probes, 2, 49)), vec![21; 6]);
        // a small set keeps one start a worker
        assert_eq!(sizes(&cut(&[Some("a"); 11], 2, 49)), vec![6, 5]);
        // the estimate counts a start as four points
        assert_eq!(makespan(&[21; 6], 2), 75);
        assert_eq!(makespan(&[42; 3], 2), 92);
        assert_eq!(makespan(&[], 2), 0);
        // the least loaded worker takes the next batch, whatever order the batches come in
        assert_eq!(makespan(&[6, 5, 4], 2), 17);
        assert_eq!(makespan(&[4, 5, 6], 2), 17);
        assert_eq!(makespan(&[10, 1, 1], 2), 14);
        assert_eq!(makespan(&[1, 1, 10], 2), 14);
    }

    #[test]
    fn nothing_to_run_starts_nothing() {
        let dir = std::env::temp_dir().join(format!("evenswitch-empty-{}", std::process::id()));
        let runner = Runner::new(&dir, 2, 49).unwrap();
        let templates = Templates::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("templates")).unwrap();
        assert!(runner.run_all(&templates, &[], "empty").unwrap().is_empty());
        assert_eq!((*runner.processes.lock().unwrap(), *runner.simulated.lock().unwrap()), (0, 0));
        assert_eq!(std::fs::read_dir(&runner.runs).unwrap().count(), 0);
        assert!(Runner::new(&dir, 2, 0).is_err());
        assert!(Runner::new(&dir, 2, MAX_BATCH_POINTS + 1).is_err());
        assert!(Runner::new(&dir, 2, MAX_BATCH_POINTS).is_ok());
    }
}

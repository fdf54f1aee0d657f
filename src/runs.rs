use crate::decks::{Deck, SUBCKT_FILE};
use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex, mpsc};

pub type Measures = BTreeMap<String, f64>;

pub struct Runner {
    pub cache: PathBuf,
    pub runs: PathBuf,
    pub jobs: usize,
    version: String,
    file_hashes: Mutex<HashMap<PathBuf, String>>,
    pub simulated: Mutex<usize>,
    pub cached: Mutex<usize>,
    pub core_seconds: Mutex<f64>,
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

impl Runner {
    pub fn new(build: &Path, jobs: usize) -> Result<Self> {
        if jobs == 0 {
            bail!("-j must be at least 1");
        }
        static INSTANCE: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let cache = build.join("cache");
        // one folder per runner and worker, so runners in one process never share a folder
        let n = INSTANCE.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let runs = build.join("runs").join(format!("p{}-r{n}", std::process::id()));
        std::fs::create_dir_all(&cache)?;
        std::fs::create_dir_all(&runs)?;
        Ok(Runner {
            cache,
            runs,
            jobs,
            version: ngspice_version()?,
            file_hashes: Mutex::new(HashMap::new()),
            simulated: Mutex::new(0),
            cached: Mutex::new(0),
            core_seconds: Mutex::new(0.0),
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

    fn simulate(&self, deck: &Deck, folder: &Path) -> Result<Measures> {
        std::fs::create_dir_all(folder)?;
        std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n")?;
        std::fs::write(folder.join(SUBCKT_FILE), &deck.subckt)?;
        std::fs::write(folder.join("deck.sp"), &deck.text)?;
        let start = std::time::Instant::now();
        let out = Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .context("starting ngspice")?;
        *self.core_seconds.lock().unwrap() += start.elapsed().as_secs_f64();
        let text = String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
        std::fs::write(folder.join("deck.log"), &text)?;
        if !out.status.success() {
            bail!("ngspice failed ({}) on deck '{}'; log in {}", out.status, deck.title, folder.join("deck.log").display());
        }
        parse_measures(&text, &deck.measures).map_err(|e| anyhow!("deck '{}': {e}", deck.title))
    }

    // every deck in order, cached ones without a run; the first failure is returned
    pub fn run_all(&self, decks: &[Deck], label: &str) -> Result<Vec<Measures>> {
        let mut results: Vec<Option<Measures>> = vec![None; decks.len()];
        let mut todo = Vec::new();
        let mut keys = Vec::with_capacity(decks.len());
        for (i, deck) in decks.iter().enumerate() {
            let key = self.key(deck)?;
            match self.cached_result(&key)? {
                Some(m) => {
                    check_measures(&m, &deck.measures).map_err(|e| anyhow!("cache entry for '{}': {e}", deck.title))?;
                    results[i] = Some(m);
                    *self.cached.lock().unwrap() += 1;
                }
                None => todo.push(i),
            }
            keys.push(key);
        }
        let total = todo.len();
        if total > 0 {
            eprintln!("{label}: {} decks, {} cached, {} to run on {} workers", decks.len(), decks.len() - total, total, self.jobs.min(total));
        }
        let queue = Arc::new(Mutex::new(todo.into_iter()));
        let (tx, rx) = mpsc::channel::<(usize, Result<Measures>)>();
        std::thread::scope(|scope| {
            for worker in 0..self.jobs.min(total.max(1)) {
                let queue = Arc::clone(&queue);
                let tx = tx.clone();
                let folder = self.runs.join(format!("w{worker}"));
                let keys = &keys;
                scope.spawn(move || {
                    loop {
                        let next = queue.lock().unwrap().next();
                        let Some(i) = next else { break };
                        let result = self.simulate(&decks[i], &folder).and_then(|m| {
                            self.store(&keys[i], &m)?;
                            Ok(m)
                        });
                        let failed = result.is_err();
                        let _ = tx.send((i, result));
                        if failed {
                            break;
                        }
                    }
                });
            }
            drop(tx);
            let mut done = 0;
            let mut first_error = None;
            for (i, result) in rx {
                match result {
                    Ok(m) => {
                        results[i] = Some(m);
                        done += 1;
                        *self.simulated.lock().unwrap() += 1;
                        if total >= 20 && done % (total / 10).max(1) == 0 {
                            eprintln!("{label}: {done}/{total} run");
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
            kind: crate::decks::Kind::Vm,
            text: format!(".include {}\n.end\n", model.display()),
            subckt: String::new(),
            includes: vec![model.clone()],
            measures: vec!["vm"],
        };
        let before = Runner::new(&dir, 1).unwrap().key(&deck).unwrap();
        assert_eq!(before, Runner::new(&dir, 1).unwrap().key(&deck).unwrap());
        std::fs::write(&model, "* two\n").unwrap();
        let after = Runner::new(&dir, 1).unwrap().key(&deck).unwrap();
        assert_ne!(before, after);
        std::fs::remove_file(&model).unwrap();
        assert!(Runner::new(&dir, 1).unwrap().key(&deck).is_err());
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
}

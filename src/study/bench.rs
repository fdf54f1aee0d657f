use crate::kit::config::{Config, TABLE_RULE};
use crate::model::flow;
use crate::runs::{self, decks::Measures};
use crate::checks::validate;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::time::Instant;

pub const CORNER: &str = "tt";
pub const MAX_RELATIVE_DIFFERENCE: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Half {
    pub points: usize,
    pub processes: usize,
    pub core_seconds: f64,
    pub wall_seconds: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Agreement {
    pub entries: usize,
    pub worst_relative: f64,
    pub worst_at: String,
}

pub struct Outcome {
    pub single: Half,
    pub batch: Half,
    pub agreement: Agreement,
}

pub fn half_folder(build: &Path, name: &str) -> PathBuf {
    build.join("bench").join(name)
}

// both halves from empty caches
pub fn run(pdk_root: &Path, project: &Path, build: &Path, jobs: usize) -> Result<Outcome> {
    let config = |name: &str, batch_points: usize| Config {
        pdk_root: pdk_root.to_path_buf(),
        project: project.to_path_buf(),
        build: half_folder(build, name),
        corner: CORNER.into(),
        cells: flow::DEFAULT_CELLS.iter().map(|c| c.to_string()).collect(),
        jobs,
        batch_points,
        tables: TABLE_RULE,
    };
    let single_cfg = config("single", 1);
    let batch_cfg = config("batch", runs::MAX_BATCH_POINTS);
    let single = half(&single_cfg, "one process a point")?;
    let batch = half(&batch_cfg, "batches")?;

    println!("{}", table_head());
    println!("{}", table_row("one process a point", &single));
    println!("{}", table_row("batches", &batch));
    if single.points != batch.points {
        bail!("one process a point simulated {} points but batches {}", single.points, batch.points);
    }

    let (start, transient) = start_and_transient(&single, &batch)?;
    println!("core-s a process start {start:.3}, a transient {transient:.3}");
    let agreement = compare_caches(&single_cfg.build.join("cache"), &batch_cfg.build.join("cache"))?;
    println!(
        "core time ratio {:.2}, measures of {} points equal to {:.1e} relative at worst",
        single.core_seconds / batch.core_seconds,
        agreement.entries,
        agreement.worst_relative
    );
    Ok(Outcome { single, batch, agreement })
}

fn half(cfg: &Config, mode: &str) -> Result<Half> {
    empty(&cfg.build)?;
    eprintln!("bench: {mode} in {}", cfg.build.display());
    let before = runs::totals();
    let start = Instant::now();
    flow::characterise(cfg)?;
    validate::run(cfg)?;
    let wall_seconds = start.elapsed().as_secs_f64();
    let after = runs::totals();
    let core_seconds = after.core_seconds - before.core_seconds;
    if !core_seconds.is_finite() {
        bail!("{mode}: the core time of ngspice could not be read (getrusage)");
    }
    Ok(Half { points: after.points - before.points, processes: after.processes - before.processes, core_seconds, wall_seconds })
}

fn empty(dir: &Path) -> Result<()> {
    match std::fs::remove_dir_all(dir) {
        Err(e) if e.kind() != std::io::ErrorKind::NotFound => Err(e).with_context(|| format!("removing {}", dir.display())),
        _ => Ok(()),
    }
}

// both halves ran the same points, one in as many processes as points, so the difference of
// their core times is the difference of their process counts times a start
pub fn start_and_transient(single: &Half, batch: &Half) -> Result<(f64, f64)> {
    if single.points != batch.points || single.points == 0 {
        bail!("the halves ran {} and {} points", single.points, batch.points);
    }
    if single.processes <= batch.processes {
        bail!("one process a point started {} processes where batches started {}", single.processes, batch.processes);
    }
    let start = (single.core_seconds - batch.core_seconds) / (single.processes - batch.processes) as f64;
    let transient = (batch.core_seconds - start * batch.processes as f64) / batch.points as f64;
    if !(start.is_finite() && transient.is_finite()) {
        bail!("the core times give no start and transient cost");
    }
    Ok((start, transient))
}

pub fn table_head() -> String {
    format!("{:<20} {:>7} {:>10} {:>8} {:>8}", "mode", "points", "processes", "core s", "wall s")
}

pub fn table_row(mode: &str, half: &Half) -> String {
    format!("{mode:<20} {:>7} {:>10} {:>8.1} {:>8.1}", half.points, half.processes, half.core_seconds, half.wall_seconds)
}

fn cache_keys(dir: &Path) -> Result<BTreeSet<String>> {
    let mut keys = BTreeSet::new();
    for entry in std::fs::read_dir(dir).with_context(|| format!("listing {}", dir.display()))? {
        let name = entry?.file_name();
        if let Some(key) = name.to_str().and_then(|n| n.strip_suffix(".toml")) {
            keys.insert(key.to_string());
        }
    }
    Ok(keys)
}

fn read_measures(dir: &Path, key: &str) -> Result<Measures> {
    let path = dir.join(format!("{key}.toml"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text).map_err(|e| anyhow!("{}: {e}", path.display()))
}

fn missing(keys: &BTreeSet<String>, others: &BTreeSet<String>, dir: &Path) -> Result<()> {
    let absent: Vec<&String> = keys.difference(others).collect();
    if let Some(first) = absent.first() {
        bail!("{} cache entries are missing from {}, the first {first}", absent.len(), dir.display());
    }
    Ok(())
}

// a value that is not finite on either side counts as an infinite difference unless both are equal
pub fn relative_difference(a: f64, b: f64) -> f64 {
    if a == b {
        return 0.0;
    }
    let r = (a - b).abs() / a.abs().max(b.abs());
    if r.is_nan() { f64::INFINITY } else { r }
}

pub fn compare_caches(single: &Path, batch: &Path) -> Result<Agreement> {
    let single_keys = cache_keys(single)?;
    let batch_keys = cache_keys(batch)?;
    missing(&single_keys, &batch_keys, batch)?;
    missing(&batch_keys, &single_keys, single)?;
    if single_keys.is_empty() {
        bail!("{} and {} hold no cache entries to compare", single.display(), batch.display());
    }

    let mut worst_relative = 0.0;
    let mut worst_at = String::new();
    for key in &single_keys {
        let a = read_measures(single, key)?;
        let b = read_measures(batch, key)?;
        if !a.keys().eq(b.keys()) {
            let names = |m: &Measures| m.keys().cloned().collect::<Vec<_>>().join(", ");
            bail!("cache entry {key}: measures {} against {}", names(&a), names(&b));
        }
        for ((name, x), y) in a.iter().zip(b.values()) {
            let r = relative_difference(*x, *y);
            if r > worst_relative {
                worst_relative = r;
                worst_at = format!("{key} {name}");
            }
        }
    }
    if worst_relative > MAX_RELATIVE_DIFFERENCE {
        bail!("the two modes differ by {worst_relative:.2e} relative at {worst_at}, above {MAX_RELATIVE_DIFFERENCE:e}");
    }
    Ok(Agreement { entries: single_keys.len(), worst_relative, worst_at })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::atomic::{AtomicUsize, Ordering};

    struct Pair {
        root: PathBuf,
        single: PathBuf,
        batch: PathBuf,
    }

    impl Pair {
        fn new() -> Self {
            static COUNT: AtomicUsize = AtomicUsize::new(0);
            let n = COUNT.fetch_add(1, Ordering::SeqCst);
            let root = std::env::temp_dir().join(format!("evenswitch-bench-{}-{n}", std::process::id()));
            let (single, batch) = (root.join("single"), root.join("batch"));
            std::fs::create_dir_all(&single).unwrap();
            std::fs::create_dir_all(&batch).unwrap();
            Pair { root, single, batch }
        }

        fn both(&self, key: &str, text: &str) {
            std::fs::write(self.single.join(format!("{key}.toml")), text).unwrap();
            std::fs::write(self.batch.join(format!("{key}.toml")), text).unwrap();
        }

        fn compare(&self) -> Result<Agreement> {
            compare_caches(&self.single, &self.batch)
        }
    }

    impl Drop for Pair {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.root);
        }
    }

    const ENTRY: &str = "cell_fall = 2.5e-11\ncell_rise = 3.125e-11\n";

    fn filled() -> Pair {
        let pair = Pair::new();
        pair.both("aa", ENTRY);
        pair.both("bb", "vm = 0.875\n");
        pair
    }

    #[test]
    fn start_and_transient_by_hand() {
        // 100 points: 100 starts and 100 transients at 0.4 + 0.1, or 10 starts and 100 transients
        let half = |processes, core_seconds| Half { points: 100, processes, core_seconds, wall_seconds: 1.0 };
        let (start, transient) = start_and_transient(&half(100, 50.0), &half(10, 14.0)).unwrap();
        assert!((start - 0.4).abs() < 1e-12 && (transient - 0.1).abs() < 1e-12, "{start} {transient}");
        // the halves swapped, equal process counts, unequal points or a time that is not a number
        assert!(start_and_transient(&half(10, 14.0), &half(100, 50.0)).is_err());
        assert!(start_and_transient(&half(10, 14.0), &half(10, 14.0)).is_err());
        assert!(start_and_transient(&half(100, 50.0), &Half { points: 99, ..half(10, 14.0) }).is_err());
        assert!(start_and_transient(&half(100, f64::NAN), &half(10, 14.0)).is_err());
    }

    #[test]
    fn equal_caches_pass() {
        let pair = filled();
        std::fs::write(pair.single.join("cc.aa.tmp"), "left over").unwrap();
        let agreement = pair.compare().unwrap();
        assert_eq!(agreement.entries, 2);
        assert_eq!(agreement.worst_relative, 0.0);
    }

    #[test]
    fn a_key_missing_on_either_side_fails() {
        for side in ["single", "batch"] {
            let pair = filled();
            let only = if side == "single" { &pair.single } else { &pair.batch };
            std::fs::write(only.join("cc.toml"), ENTRY).unwrap();
            let e = pair.compare().unwrap_err().to_string();
            assert!(e.contains("missing") && e.contains("cc"), "{side}: {e}");
        }
    }

    #[test]
    fn a_difference_of_two_parts_in_a_million_fails() {
        let pair = filled();
        std::fs::write(pair.batch.join("aa.toml"), format!("cell_fall = {:e}\ncell_rise = 3.125e-11\n", 2.5e-11 * (1.0 + 2e-6))).unwrap();
        let e = pair.compare().unwrap_err().to_string();
        assert!(e.contains("aa cell_fall"), "{e}");
    }

    #[test]
    fn a_difference_below_the_limit_passes() {
        let pair = filled();
        std::fs::write(pair.batch.join("bb.toml"), format!("vm = {:e}\n", 0.875 * (1.0 + 5e-7))).unwrap();
        let agreement = pair.compare().unwrap();
        assert!(agreement.worst_relative > 4e-7 && agreement.worst_relative < 6e-7);
        assert_eq!(agreement.worst_at, "bb vm");
    }

    #[test]
    fn the_worst_difference_is_found_in_both_orders() {
        for (aa, bb, worst) in [(3e-7, 5e-7, "bb vm"), (5e-7, 3e-7, "aa cell_fall")] {
            let pair = filled();
            std::fs::write(pair.batch.join("aa.toml"), format!("cell_fall = {:e}\ncell_rise = 3.125e-11\n", 2.5e-11 * (1.0 + aa))).unwrap();
            std::fs::write(pair.batch.join("bb.toml"), format!("vm = {:e}\n", 0.875 * (1.0 + bb))).unwrap();
            assert_eq!(pair.compare().unwrap().worst_at, worst);
        }
        assert_eq!(relative_difference(-1.0, -2.0), relative_difference(-2.0, -1.0));
    }

    #[test]
    fn different_names_fail() {
        let pair = filled();
        std::fs::write(pair.batch.join("bb.toml"), "vm = 0.875\nextra = 1.0\n").unwrap();
        assert!(pair.compare().unwrap_err().to_string().contains("measures"));
    }

    #[test]
    fn a_garbled_file_fails() {
        let pair = filled();
        std::fs::write(pair.single.join("bb.toml"), "vm = = 0.875\n").unwrap();
        assert!(pair.compare().unwrap_err().to_string().contains("bb.toml"));
    }

    #[test]
    fn empty_caches_fail() {
        let pair = Pair::new();
        assert!(pair.compare().is_err());
    }

    #[test]
    fn relative_difference_of_odd_values() {
        assert_eq!(relative_difference(0.0, 0.0), 0.0);
        assert_eq!(relative_difference(-2.0, -1.0), 0.5);
        assert_eq!(relative_difference(f64::NAN, f64::NAN), f64::INFINITY);
        assert_eq!(relative_difference(f64::INFINITY, 1.0), f64::INFINITY);
    }

    #[test]
    fn table_columns_line_up() {
        let half = Half { points: 356, processes: 24, core_seconds: 40.12, wall_seconds: 21.46 };
        let (head, row) = (table_head(), table_row("batches", &half));
        assert_eq!(head.len(), row.len());
        assert!(row.ends_with("    40.1     21.5"), "{row}");
    }
}

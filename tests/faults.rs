use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// the sources, templates, tests and signoff files, without build folders or git
fn copy_project(from: &Path, to: &Path) {
    let _ = std::fs::remove_dir_all(to);
    copy_tree(from, to, &["target", "build", ".git"]);
}

fn copy_tree(from: &Path, to: &Path, skip: &[&str]) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        if skip.iter().any(|s| entry.file_name() == *s) {
            continue;
        }
        let target = to.join(entry.file_name());
        if entry.path().is_dir() {
            copy_tree(&entry.path(), &target, &[]);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

// a build folder emptied but for its run cache
fn fresh_build(dir: &Path) {
    std::fs::create_dir_all(dir).unwrap();
    for entry in std::fs::read_dir(dir).unwrap() {
        let entry = entry.unwrap();
        if entry.file_name() != "cache" {
            let path = entry.path();
            if path.is_dir() { std::fs::remove_dir_all(&path) } else { std::fs::remove_file(&path) }.unwrap();
        }
    }
}

fn run(program: &Path, args: &[&str], build: &Path, folder: &Path) -> Output {
    let output = Command::new(program)
        .args(args)
        .args(["-j", "2", "--build"])
        .arg(build)
        .current_dir(folder)
        .output()
        .unwrap_or_else(|e| panic!("{}: {e}", program.display()));
    eprintln!("{} {}: {}", program.display(), args.join(" "), String::from_utf8_lossy(&output.stderr));
    output
}

fn tau_ps(build: &Path) -> f64 {
    evenswitch::checks::tau::read_process(&build.join("model/tt/process.toml")).unwrap().tau_ps
}

// a copy of the project, removed however the test ends
struct Copy(PathBuf);

impl Drop for Copy {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

// the tau check passes on inv_8 from this build, and fails on the same runs from a copy of the
// project with tests/faults/tau-ns.patch applied, whose late library is byte for byte the same
#[test]
fn tau_in_ns_is_caught_by_the_tau_check() {
    let root = project();
    let work = root.join("target/fault-tau");
    let (clean, patched) = (work.join("clean"), work.join("patched"));
    let guard = Copy(std::env::temp_dir().join(format!("evenswitch-fault-tau-{}", std::process::id())));
    let copy = guard.0.clone();

    // clean
    fresh_build(&clean);
    let product = PathBuf::from(env!("CARGO_BIN_EXE_evenswitch"));
    assert!(run(&product, &["characterise", "--cells", "inv_8"], &clean, &root).status.success());
    let passed = run(&product, &["tau"], &clean, &root);
    assert!(passed.status.success(), "the tau check fails on a clean build");
    assert!(String::from_utf8_lossy(&passed.stdout).starts_with("tau_ps "));

    // patched copy, built in a target folder of its own so the product's binary stays
    copy_project(&root, &copy);
    let patch = Command::new("patch")
        .args(["-p1", "--batch", "--forward", "-i"])
        .arg(root.join("tests/faults/tau-ns.patch"))
        .current_dir(&copy)
        .output()
        .expect("patch is not on PATH");
    assert!(patch.status.success(), "{}", String::from_utf8_lossy(&patch.stdout));
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".into());
    let built = Command::new(cargo)
        .args(["build", "--release", "--locked"])
        .env("CARGO_TARGET_DIR", work.join("target"))
        .current_dir(&copy)
        .status()
        .unwrap();
    assert!(built.success(), "the patched copy does not build");
    let faulty = work.join("target/release/evenswitch");

    let _ = std::fs::remove_dir_all(&patched);
    copy_tree(&clean.join("cache"), &patched.join("cache"), &[]);
    assert!(run(&faulty, &["characterise", "--cells", "inv_8"], &patched, &copy).status.success());
    let ratio = tau_ps(&patched) / tau_ps(&clean);
    assert!((ratio - 1e-3).abs() < 1e-9, "tau_ps {} against {} on the clean build", tau_ps(&patched), tau_ps(&clean));
    let lib = "lib/late/tt/sky130_fd_sc_hd__inv_8.lib";
    assert_eq!(std::fs::read(patched.join(lib)).unwrap(), std::fs::read(clean.join(lib)).unwrap(), "the fault shows in the library");

    let caught = run(&faulty, &["tau"], &patched, &copy);
    let said = String::from_utf8_lossy(&caught.stderr);
    assert!(!caught.status.success() && said.contains("tau check: tau_ps ") && said.contains("by hand"), "{said}");
}

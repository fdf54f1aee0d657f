use anyhow::Result;
use clap::{Args, Parser, Subcommand};
use evenswitch::checks::{lattice, map, report, tau, validate};
use evenswitch::kit::config::{Config, TABLE_RULE, TableRule};
use evenswitch::kit::pending::Pending;
use evenswitch::mis;
use evenswitch::model::flow;
use evenswitch::study::{self, bench, insertion, share, steps};
use evenswitch::tables::late;
use evenswitch::{kit, runs};
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Parser, Debug)]
#[command(
    name = "evenswitch",
    version,
    about = "late Liberty timing of sky130_fd_sc_hd cells from ngspice runs and a fitted model",
    args_override_self = true
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand, Debug)]
enum Command {
    #[command(about = "runs, fit, model files and late Liberty of the cells")]
    Characterise(Selection),
    #[command(about = "skew sweeps, zero-skew arcs, factor tables and their replay for the MIS cells, after characterise; `mis replay` replays the written fits again")]
    Mis(MisSelection),
    #[command(about = "direct runs at unseen points, the report and the gate against signoff/pending")]
    Validate(Selection),
    #[command(about = "characterise, then validate (the built-in default: the six cells of the specification at tt)")]
    Run(Selection),
    #[command(about = "maps synth/decode_select.v with the late libraries in Yosys and times one path in OpenSTA")]
    Map(MapSelection),
    #[command(about = "one ngspice process a point against batches, on the built-in default from empty caches")]
    Bench(Resources),
    #[command(about = "error histograms and the logical-effort report, after validation and signoff")]
    Report(Selection),
    #[command(about = "the decks of characterised cells against the same decks at a 0.2 ps largest step")]
    Steps(Selection),
    #[command(about = "direct runs of the study cells on the 13 by 13 lattice, then the curve of error against transients")]
    Study(StudySelection),
    #[command(about = "index insertion shares against points, file size and error, from the study data without ngspice")]
    Insertion(StudySelection),
    #[command(about = "shared starts of later side states on the study's AOI, OAI and mux cells, from the study data without ngspice")]
    Share(StudySelection),
    #[command(about = "the written tau and p_inv against a hand calculation from inv_1's runs at s0")]
    Tau(CornerSelection),
}

#[derive(Args, Debug)]
struct CellChoice {
    #[arg(long, value_name = "CORNER", default_value = "tt", help = "process corner")]
    corner: String,
    #[arg(
        long,
        value_name = "LIST",
        default_value_t = Cells::builtin(),
        value_parser = cell_list,
        help = "comma-separated cell names, with or without the sky130_fd_sc_hd__ prefix"
    )]
    cells: Cells,
}

#[derive(Args, Debug)]
struct Selection {
    #[command(flatten)]
    choice: CellChoice,
    #[arg(
        long,
        value_name = "SHARE",
        default_value_t = TABLE_RULE.share,
        value_parser = insertion_share,
        allow_negative_numbers = true,
        help = "index insertion where interpolation leaves the model by more than this share of the bound"
    )]
    insertion: f64,
    #[arg(long, help = "one index pair for every table of a cell")]
    shared_index: bool,
    #[command(flatten)]
    resources: Resources,
}

#[derive(Args, Debug)]
struct MisSelection {
    #[arg(value_parser = ["replay"], help = "replay: the factor tables and their replay alone, from the written sweep and zero-skew files")]
    part: Option<String>,
    #[command(flatten)]
    selection: Selection,
}

#[derive(Args, Debug)]
struct MapSelection {
    #[command(flatten)]
    choice: CellChoice,
    #[arg(long, value_name = "DIR", default_value = "build", help = "build folder, relative to the current folder")]
    build: PathBuf,
}

#[derive(Args, Debug)]
struct StudySelection {
    #[arg(long, value_name = "CORNER", default_value = "tt", help = "process corner")]
    corner: String,
    #[command(flatten)]
    resources: Resources,
}

#[derive(Args, Debug)]
struct CornerSelection {
    #[arg(long, value_name = "CORNER", default_value = "tt", help = "process corner")]
    corner: String,
    #[command(flatten)]
    resources: Resources,
}

#[derive(Args, Debug)]
struct Resources {
    #[arg(short = 'j', value_name = "N", default_value_t = available_jobs(), value_parser = job_count, help = "ngspice processes or fitting threads at once")]
    jobs: usize,
    #[arg(long, value_name = "DIR", default_value = "build", help = "build folder, relative to the current folder")]
    build: PathBuf,
}

#[derive(Clone, Debug, PartialEq)]
struct Cells(Vec<String>);

impl Cells {
    fn builtin() -> Self {
        Cells(flow::DEFAULT_CELLS.iter().map(|c| c.to_string()).collect())
    }
}

impl fmt::Display for Cells {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0.join(","))
    }
}

fn cell_list(text: &str) -> Result<Cells, String> {
    if text.split(',').all(str::is_empty) {
        return Err("the list names no cell".into());
    }
    let mut cells: Vec<String> = Vec::new();
    for name in text.split(',') {
        let short = kit::short_cell_name(name).map_err(|e| e.to_string())?;
        if cells.contains(&short) {
            return Err(format!("cell {short} is named twice"));
        }
        cells.push(short);
    }
    Ok(Cells(cells))
}

fn available_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn insertion_share(text: &str) -> Result<f64, String> {
    match text.parse::<f64>() {
        Ok(share) if share > 0.0 && share < 1.0 => Ok(share),
        Ok(share) => Err(format!("{share} is not a share between 0 and 1")),
        Err(e) => Err(format!("not a number: {e}")),
    }
}

fn job_count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("at least one ngspice process is needed".into()),
        Ok(n) => Ok(n),
        Err(e) => Err(format!("not a count: {e}")),
    }
}

impl Resources {
    fn config(&self, pdk_root: PathBuf, project: &Path, corner: &str, cells: Vec<String>, tables: TableRule) -> Config {
        Config {
            pdk_root,
            project: project.to_path_buf(),
            build: project.join(&self.build),
            corner: corner.to_string(),
            cells,
            jobs: self.jobs,
            batch_points: runs::MAX_BATCH_POINTS,
            tables,
        }
    }
}

impl Selection {
    fn config(&self, pdk_root: PathBuf, project: &Path) -> Config {
        let tables = TableRule { share: self.insertion, shared_index: self.shared_index };
        self.resources.config(pdk_root, project, &self.choice.corner, self.choice.cells.0.clone(), tables)
    }
}

impl MapSelection {
    fn config(&self, pdk_root: PathBuf, project: &Path) -> Config {
        Config {
            pdk_root,
            project: project.to_path_buf(),
            build: project.join(&self.build),
            corner: self.choice.corner.clone(),
            cells: self.choice.cells.0.clone(),
            jobs: 1,
            batch_points: runs::MAX_BATCH_POINTS,
            tables: TABLE_RULE,
        }
    }
}

impl StudySelection {
    fn config(&self, pdk_root: PathBuf, project: &Path) -> Config {
        let cells = lattice::STUDY_CELLS.iter().map(|c| c.to_string()).collect();
        self.resources.config(pdk_root, project, &self.corner, cells, TABLE_RULE)
    }
}

impl CornerSelection {
    fn config(&self, pdk_root: PathBuf, project: &Path) -> Config {
        self.resources.config(pdk_root, project, &self.corner, vec![flow::UNIT_INVERTER.into()], TABLE_RULE)
    }
}

fn characterise(cfg: &Config) -> Result<()> {
    let pending = Pending::read(&cfg.pending_path())?;
    let models = flow::characterise(cfg)?;
    late::write_late(cfg, &models, &pending)?;
    Ok(())
}

fn validate(cfg: &Config) -> Result<()> {
    let pending = Pending::read(&cfg.pending_path())?;
    let report = validate::run(cfg)?;
    validate::gate(cfg, &report, &pending)
}

// the sweep, the zero-skew arcs, the factor tables and their replay, then the replay's gate
fn sweep(cfg: &Config) -> Result<()> {
    let pending = Pending::read(&cfg.pending_path())?;
    let ctx = runs::session::open(cfg)?;
    let sweeps = mis::sweep_with(&ctx, cfg)?;
    if sweeps.is_empty() {
        return Ok(());
    }
    for path in mis::report::write(cfg, &sweeps)? {
        eprintln!("wrote {}", path.display());
    }
    mis::run::fit_zero(&ctx, cfg, &sweeps)?;
    replay(cfg, &ctx, &pending)
}

fn replay(cfg: &Config, ctx: &runs::session::Session, pending: &Pending) -> Result<()> {
    let results = mis::run::replay_all(ctx, cfg, pending)?;
    eprintln!("wrote {}", mis::report::write_replay(cfg, &results)?.display());
    eprintln!("MIS zero-skew arcs and replay: {}", ctx.tally());
    let replays: Vec<mis::replay::CellReplay> = results.into_iter().map(|r| r.2).collect();
    mis::replay::gate(&cfg.corner, &replays, pending)
}

// the report is written before the libraries, so a miss is on record whatever the gate says
fn run(cfg: &Config) -> Result<()> {
    let pending = Pending::read(&cfg.pending_path())?;
    let models = flow::characterise(cfg)?;
    let report = validate::run(cfg)?;
    late::write_late(cfg, &models, &pending)?;
    validate::gate(cfg, &report, &pending)?;
    sweep(cfg)
}

fn execute(command: &Command) -> Result<()> {
    let pdk_root = kit::pdk_root()?;
    let project = std::env::current_dir()?;
    match command {
        Command::Characterise(selection) => characterise(&selection.config(pdk_root, &project)),
        Command::Validate(selection) => validate(&selection.config(pdk_root, &project)),
        Command::Mis(mis_selection) => {
            let cfg = mis_selection.selection.config(pdk_root, &project);
            if !cfg.cells.iter().any(|c| mis::MIS_CELLS.contains(&c.as_str())) {
                anyhow::bail!("no cell named is swept for MIS; the MIS cells are {}", mis::MIS_CELLS.join(", "));
            }
            match mis_selection.part.as_deref() {
                Some("replay") => {
                    let pending = Pending::read(&cfg.pending_path())?;
                    let ctx = runs::session::open(&cfg)?;
                    replay(&cfg, &ctx, &pending)
                }
                _ => sweep(&cfg),
            }
        }
        Command::Run(selection) => run(&selection.config(pdk_root, &project)),
        Command::Map(selection) => {
            let cfg = selection.config(pdk_root, &project);
            let pending = Pending::read(&cfg.pending_path())?;
            let mapping = map::run(&cfg, &pending)?;
            print!("{}", map::report_text(&cfg, &mapping));
            eprintln!("wrote {}", cfg.report_dir().join("map.txt").display());
            Ok(())
        }
        Command::Report(selection) => {
            for path in report::write(&selection.config(pdk_root, &project))? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Study(selection) => {
            let cfg = selection.config(pdk_root, &project);
            let cells = lattice::STUDY_CELLS.iter().chain(study::CHECK_CELLS).map(|c| c.to_string()).collect();
            study::measure(&Config { cells, ..cfg.clone() })?;
            let studies = study::read_study(&cfg)?;
            let checks = study::read_check(&cfg)?;
            let corner = kit::load_corner(&cfg.pdk_root, &cfg.corner)?;
            let settings = study::settings(&studies, &corner)?;
            let check = study::settings(&checks, &corner)?;
            let choice = study::choose(&settings, &check, cfg.jobs)?;
            let text = study::choice_text(&choice, &settings, &check);
            std::fs::create_dir_all(cfg.report_dir())?;
            let path = cfg.report_dir().join("study.txt");
            std::fs::write(&path, &text)?;
            print!("{text}");
            eprintln!("wrote {}", path.display());
            let faults = choice.faults();
            if !faults.is_empty() {
                anyhow::bail!("the study's choice does not stand: {}", faults.join("; "));
            }
            Ok(())
        }
        Command::Steps(selection) => {
            let cfg = selection.config(pdk_root, &project);
            let report = steps::run(&cfg)?;
            steps::check(&cfg, &report)
        }
        Command::Insertion(selection) => {
            let (path, text) = insertion::run(&selection.config(pdk_root, &project))?;
            print!("{text}");
            eprintln!("wrote {}", path.display());
            Ok(())
        }
        Command::Share(selection) => {
            let (path, text) = share::run(&selection.config(pdk_root, &project))?;
            print!("{text}");
            eprintln!("wrote {}", path.display());
            Ok(())
        }
        Command::Tau(selection) => tau::run(&selection.config(pdk_root, &project)).map(|_| ()),
        Command::Bench(resources) => {
            bench::run(&pdk_root, &project, &project.join(&resources.build), resources.jobs)?;
            Ok(())
        }
    }
}

fn main() {
    let cli = Cli::parse();
    if let Err(e) = execute(&cli.command) {
        eprintln!("error: {e:#}");
        std::process::exit(1);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use clap::CommandFactory;
    use clap::error::ErrorKind;

    fn parse(args: &[&str]) -> Result<Command, clap::Error> {
        Cli::try_parse_from(std::iter::once("evenswitch").chain(args.iter().copied())).map(|cli| cli.command)
    }

    fn selection(args: &[&str]) -> Selection {
        match parse(args).unwrap() {
            Command::Characterise(s) | Command::Validate(s) | Command::Run(s) | Command::Report(s) | Command::Steps(s) => s,
            Command::Mis(m) => m.selection,
            Command::Bench(_) | Command::Study(_) | Command::Insertion(_) | Command::Share(_) | Command::Map(_) | Command::Tau(_) => {
                panic!("no cell selection")
            }
        }
    }

    fn failure(args: &[&str]) -> clap::Error {
        parse(args).expect_err("the command line should be refused")
    }

    #[test]
    fn mis_takes_replay_alone_as_its_part() {
        let part = |args: &[&str]| match parse(args).unwrap() {
            Command::Mis(m) => m.part,
            _ => panic!("not the mis command"),
        };
        assert_eq!(part(&["mis", "--cells", "nor2_4"]), None);
        assert_eq!(part(&["mis", "replay", "--cells", "nor2_4", "-j", "2"]).as_deref(), Some("replay"));
        assert_eq!(selection(&["mis", "replay", "--cells", "nor2_4"]).choice.cells.0, ["nor2_4"]);
        assert_eq!(failure(&["mis", "fit"]).kind(), ErrorKind::InvalidValue);
    }

    #[test]
    fn definition_is_consistent() {
        Cli::command().debug_assert();
    }

    #[test]
    fn defaults_as_stated() {
        let s = selection(&["characterise"]);
        assert_eq!(s.choice.corner, "tt");
        assert_eq!(s.choice.cells, Cells::builtin());
        assert_eq!(s.choice.cells.0, flow::DEFAULT_CELLS);
        assert_eq!(s.resources.jobs, std::thread::available_parallelism().unwrap().get());
        assert_eq!(s.resources.build, PathBuf::from("build"));

        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!(cfg.build, PathBuf::from("/project/build"));
        assert_eq!(cfg.project, PathBuf::from("/project"));
        assert_eq!(cfg.batch_points, runs::MAX_BATCH_POINTS);
    }

    #[test]
    fn bench_defaults_as_stated() {
        let Command::Bench(r) = parse(&["bench"]).unwrap() else { panic!("not bench") };
        assert_eq!(r.jobs, available_jobs());
        assert_eq!(r.build, PathBuf::from("build"));
    }

    #[test]
    fn insertion_reads_a_study_selection() {
        let Command::Insertion(s) = parse(&["insertion"]).unwrap() else { panic!("not insertion") };
        assert_eq!((s.corner.as_str(), s.resources.jobs, s.resources.build.as_path()), ("tt", available_jobs(), Path::new("build")));
        let Command::Insertion(s) = parse(&["insertion", "-j", "2", "--build", "b2", "--corner", "ff"]).unwrap() else {
            panic!("not insertion")
        };
        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!((cfg.jobs, cfg.build, cfg.corner), (2, PathBuf::from("/project/b2"), "ff".to_string()));
        assert_eq!(cfg.cells, lattice::STUDY_CELLS);
        // the shares are the command's own, and the cells are the study's
        assert_eq!(failure(&["insertion", "--insertion", "0.1"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["insertion", "--cells", "inv_8"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["insertion", "-j", "0"]).kind(), ErrorKind::ValueValidation);
    }

    #[test]
    fn share_reads_a_study_selection() {
        let Command::Share(s) = parse(&["share", "-j", "3", "--build", "b3"]).unwrap() else { panic!("not share") };
        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!((cfg.jobs, cfg.build, cfg.corner), (3, PathBuf::from("/project/b3"), "tt".to_string()));
        assert!(parse(&["share", "--cells", "inv_8"]).is_err());
    }

    #[test]
    fn map_reads_corner_cells_and_build() {
        let Command::Map(s) = parse(&["map"]).unwrap() else { panic!("not map") };
        assert_eq!((s.choice.corner.as_str(), &s.choice.cells, s.build.as_path()), ("tt", &Cells::builtin(), Path::new("build")));
        let Command::Map(s) = parse(&["map", "--cells", "sky130_fd_sc_hd__inv_8,nor2_4", "--build", "b6", "--corner", "ff"]).unwrap() else {
            panic!("not map")
        };
        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!((cfg.cells, cfg.build, cfg.corner), (vec!["inv_8".to_string(), "nor2_4".to_string()], PathBuf::from("/project/b6"), "ff".to_string()));
        assert_eq!(failure(&["map", "-j", "2"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["map", "--insertion", "0.1"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["map", "--cells", "inv_8,inv_8"]).kind(), ErrorKind::ValueValidation);
    }

    #[test]
    fn tau_reads_a_corner_and_resources() {
        let Command::Tau(s) = parse(&["tau"]).unwrap() else { panic!("not tau") };
        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!((cfg.corner.as_str(), cfg.jobs, cfg.build), ("tt", available_jobs(), PathBuf::from("/project/build")));
        assert_eq!(cfg.cells, [flow::UNIT_INVERTER]);
        let Command::Tau(s) = parse(&["tau", "-j", "2", "--build", "b2"]).unwrap() else { panic!("not tau") };
        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!((cfg.jobs, cfg.build), (2, PathBuf::from("/project/b2")));
        assert_eq!(failure(&["tau", "--cells", "inv_8"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["tau", "-j", "0"]).kind(), ErrorKind::ValueValidation);
    }

    #[test]
    fn options_are_read() {
        let s = selection(&["run", "--corner", "ss_100C_1v60", "--cells", "inv_1,nand2_1", "-j", "3", "--build", "/tmp/b"]);
        assert_eq!(s.choice.corner, "ss_100C_1v60");
        assert_eq!(s.choice.cells.0, ["inv_1", "nand2_1"]);
        assert_eq!(s.resources.jobs, 3);
        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!(cfg.build, PathBuf::from("/tmp/b"));
        assert!(matches!(parse(&["validate", "-j4"]), Ok(Command::Validate(s)) if s.resources.jobs == 4));
    }

    #[test]
    fn insertion_share_is_read() {
        let s = selection(&["run"]);
        assert_eq!((s.insertion, s.shared_index), (TABLE_RULE.share, TABLE_RULE.shared_index));
        let s = selection(&["run", "--insertion", "0.05", "--shared-index"]);
        let cfg = s.config(PathBuf::from("/pdk"), Path::new("/project"));
        assert_eq!(cfg.tables, TableRule { share: 0.05, shared_index: true });
        assert_eq!(selection(&["run", "--insertion", "1e-9"]).insertion, 1e-9);
        assert_eq!(selection(&["run", "--insertion", "0.999"]).insertion, 0.999);
        for bad in ["0", "1", "-0.2", "many", "NaN"] {
            assert_eq!(failure(&["run", "--insertion", bad]).kind(), ErrorKind::ValueValidation, "{bad}");
        }
    }

    #[test]
    fn a_repeated_option_takes_the_last_value() {
        assert_eq!(selection(&["run", "--corner", "ff", "--corner", "ss"]).choice.corner, "ss");
    }

    #[test]
    fn an_unknown_option_fails() {
        assert_eq!(failure(&["run", "--speed", "2"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["bench", "--corner", "tt"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["bench", "--cells", "inv_8"]).kind(), ErrorKind::UnknownArgument);
        assert_eq!(failure(&["fit"]).kind(), ErrorKind::InvalidSubcommand);
    }

    #[test]
    fn no_jobs_fails() {
        let e = failure(&["run", "-j", "0"]);
        assert_eq!(e.kind(), ErrorKind::ValueValidation);
        assert!(e.to_string().contains("at least one ngspice process"), "{e}");
        assert_eq!(failure(&["bench", "-j", "0"]).kind(), ErrorKind::ValueValidation);
        assert_eq!(failure(&["run", "-j", "many"]).kind(), ErrorKind::ValueValidation);
    }

    #[test]
    fn an_empty_cell_list_fails() {
        for list in ["", ",", ",,"] {
            let e = failure(&["characterise", "--cells", list]);
            assert_eq!(e.kind(), ErrorKind::ValueValidation);
            assert!(e.to_string().contains("names no cell"), "{e}");
        }
    }

    #[test]
    fn a_cell_by_its_full_or_short_name() {
        let short = selection(&["run", "--cells", "inv_8,nand3_2"]).choice.cells;
        assert_eq!(short.0, ["inv_8", "nand3_2"]);
        assert_eq!(selection(&["run", "--cells", "sky130_fd_sc_hd__inv_8,sky130_fd_sc_hd__nand3_2"]).choice.cells, short);
        assert_eq!(selection(&["run", "--cells", "sky130_fd_sc_hd__inv_8,nand3_2"]).choice.cells, short);
        assert_eq!(selection(&["validate", "--cells", "sky130_fd_sc_hd__nand3_2"]).choice.cells.0, ["nand3_2"]);
    }

    #[test]
    fn a_garbled_cell_name_fails() {
        for (list, message) in [
            ("inv_1,,nand2_1", "empty"),
            ("inv_1,", "empty"),
            (",inv_1", "empty"),
            ("sky130_fd_sc_hd__", "without a cell"),
            ("inv_8,sky130_fd_sc_hd__", "without a cell"),
            ("sky130_fd_sc_hd__sky130_fd_sc_hd__nand3_2", "twice"),
            ("inv_8,sky130_fd_sc_hd__inv_8", "named twice"),
            ("inv_8,inv_8", "named twice"),
            ("inv_8, nand3_2", "other than a letter"),
            ("../inv_8", "other than a letter"),
        ] {
            let e = failure(&["characterise", "--cells", list]);
            assert_eq!(e.kind(), ErrorKind::ValueValidation, "{list}");
            assert!(e.to_string().contains(message), "{list}: {e}");
        }
    }

    #[test]
    fn a_missing_value_or_command_fails() {
        assert_eq!(failure(&["run", "-j"]).kind(), ErrorKind::InvalidValue);
        assert_eq!(failure(&["run", "--corner"]).kind(), ErrorKind::InvalidValue);
        assert_eq!(failure(&[]).kind(), ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand);
    }
}

use anyhow::{Result, bail};
use evenswitch::flow::{self, Config};
use evenswitch::pending::Pending;
use evenswitch::validate;
use std::path::PathBuf;

const USAGE: &str = "usage: evenswitch COMMAND [--corner tt] [--cells inv_8,nand3_2] [-j N] [--build build]

commands:
  characterise   runs, fit, model files and late Liberty of the cells
  validate       direct runs at unseen points, the report and the gate against signoff/pending
  run            characterise, then validate (the built-in default: inv_8 and nand3_2 at tt)";

fn parse(args: &[String]) -> Result<(String, Config)> {
    let command = args.first().cloned().unwrap_or_default();
    if command.is_empty() || command == "-h" || command == "--help" {
        bail!("{USAGE}");
    }
    let mut cfg = Config {
        pdk_root: evenswitch::kit::pdk_root()?,
        project: std::env::current_dir()?,
        build: PathBuf::from("build"),
        corner: "tt".into(),
        cells: flow::DEFAULT_CELLS.iter().map(|c| c.to_string()).collect(),
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        batch_points: evenswitch::runs::MAX_BATCH_POINTS,
    };
    let mut rest = args[1..].iter();
    while let Some(flag) = rest.next() {
        let mut value = || rest.next().cloned().ok_or_else(|| anyhow::anyhow!("{flag} needs a value"));
        match flag.as_str() {
            "--corner" => cfg.corner = value()?,
            "--cells" => cfg.cells = value()?.split(',').filter(|c| !c.is_empty()).map(String::from).collect(),
            "-j" => cfg.jobs = value()?.parse().map_err(|_| anyhow::anyhow!("-j needs a count"))?,
            "--build" => cfg.build = PathBuf::from(value()?),
            other => bail!("unknown option {other}\n{USAGE}"),
        }
    }
    if cfg.cells.is_empty() {
        bail!("--cells names no cell");
    }
    cfg.build = cfg.project.join(&cfg.build);
    Ok((command, cfg))
}

fn characterise(cfg: &Config) -> Result<()> {
    let pending = Pending::read(&cfg.pending_path())?;
    let models = flow::characterise(cfg)?;
    flow::write_late(cfg, &models, &pending)?;
    Ok(())
}

fn validate(cfg: &Config) -> Result<()> {
    let pending = Pending::read(&cfg.pending_path())?;
    let results = validate::run(cfg, flow::SAMPLE_CELLS)?;
    validate::gate(cfg, &results, &pending)
}

// the validation report comes before the tables, so a model that cannot be tabulated is already measured
fn run(cfg: &Config) -> Result<()> {
    let pending = Pending::read(&cfg.pending_path())?;
    let models = flow::characterise(cfg)?;
    let results = validate::run(cfg, flow::SAMPLE_CELLS)?;
    flow::write_late(cfg, &models, &pending)?;
    validate::gate(cfg, &results, &pending)
}

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let outcome = parse(&args).and_then(|(command, cfg)| match command.as_str() {
        "characterise" => characterise(&cfg),
        "validate" => validate(&cfg),
        "run" => run(&cfg),
        other => bail!("unknown command {other}\n{USAGE}"),
    });
    if let Err(e) = outcome {
        eprintln!("error: {e:#}");
        std::process::exit(1);
    }
}

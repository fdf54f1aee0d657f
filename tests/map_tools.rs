use evenswitch::checks::map;
use evenswitch::kit::cells::load_cell;
use evenswitch::kit::config::{Config, TABLE_RULE};
use evenswitch::kit::pending::Pending;
use evenswitch::kit::{self, Corner};
use evenswitch::tables::Table;
use evenswitch::tables::liberty::{InputPin, LibertyCell, TimingGroup, write_library};
use std::path::{Path, PathBuf};

const CELLS: [&str; 6] = ["inv_8", "nand3_2", "nor2_4", "a21oi_1", "o22ai_2", "mux2i_1"];

fn corner() -> Corner {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/corner.toml");
    toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
}

// made-up tables in seconds and farads, every value its own. ABC takes a cell's load slope
// between the first and the second-last load, so two loads give it no slope and three are used
fn table(offset_ps: f64) -> Table {
    let ps = 1e-12;
    let rows = [[20.0, 60.0, 150.0], [90.0, 140.0, 310.0]];
    Table {
        index_1: vec![2e-11, 1.2e-9],
        index_2: vec![1e-15, 1e-14, 5e-14],
        values: rows.iter().map(|row| row.iter().map(|v| (v + offset_ps) * ps).collect()).collect(),
    }
}

// function, pins and arcs of the kit cell with made-up tables and pin capacitances
fn liberty_cell(name: &str, number: usize) -> LibertyCell {
    let cell = load_cell(&kit::pdk_root().unwrap(), name).unwrap();
    let timing = cell
        .arcs
        .iter()
        .enumerate()
        .map(|(k, arc)| {
            let offset = (10 * number + k) as f64;
            TimingGroup {
                related_pin: arc.pin.clone(),
                timing_sense: arc.sense,
                cell_rise: Some(table(offset)),
                cell_fall: Some(table(offset + 0.25)),
                rise_transition: Some(table(offset + 0.5)),
                fall_transition: Some(table(offset + 0.75)),
            }
        })
        .collect();
    let inputs = cell
        .inputs
        .iter()
        .enumerate()
        .map(|(k, pin)| InputPin {
            name: pin.clone(),
            rise_capacitance: (2.0 + number as f64 + 0.1 * k as f64) * 1e-15,
            fall_capacitance: (1.9 + number as f64 + 0.1 * k as f64) * 1e-15,
        })
        .collect();
    LibertyCell {
        name: cell.full_name,
        area_um2: cell.area_um2,
        pg_pins: cell.pg_pins,
        inputs,
        output: cell.output,
        function: cell.function,
        timing,
    }
}

// a build folder with one late library per cell, as write_late lays them out
fn build_with(test: &str, cells: &[&str]) -> Config {
    let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("map_tools").join(test);
    let _ = std::fs::remove_dir_all(&build);
    let cfg = Config {
        pdk_root: PathBuf::from("/unused"),
        project: PathBuf::from(env!("CARGO_MANIFEST_DIR")),
        build,
        corner: "tt".into(),
        cells: cells.iter().map(|c| c.to_string()).collect(),
        jobs: 1,
        batch_points: 1,
        tables: TABLE_RULE,
    };
    let corner = corner();
    for (number, name) in cells.iter().enumerate() {
        let path = cfg.late_lib(name);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, write_library(&corner, &[liberty_cell(name, number)]).unwrap()).unwrap();
    }
    cfg
}

fn failure(cfg: &Config) -> String {
    match map::run(cfg, &Pending::default()) {
        Ok(_) => panic!("the map check passed"),
        Err(e) => format!("{e:#}"),
    }
}

#[test]
fn six_cells_map_and_time_without_warnings() {
    // CI runs under env -i, where TERM is unset
    unsafe { std::env::remove_var("TERM") };
    let cfg = build_with("six", &CELLS);
    let mapping = map::run(&cfg, &Pending::default()).unwrap_or_else(|e| panic!("{e:#}"));
    let full: Vec<String> = CELLS.iter().map(|c| format!("{}{c}", kit::CELL_PREFIX)).collect();
    assert_eq!(mapping.library_cells.len(), 6);
    assert!(full.iter().all(|c| mapping.library_cells.contains(c)));
    assert!(mapping.cells.keys().all(|c| mapping.library_cells.contains(c)), "{:?}", mapping.cells);
    assert!(mapping.cells.values().sum::<usize>() >= 5, "{:?}", mapping.cells);
    assert!(mapping.path.arrival_ns > 0.0 && !mapping.path.cells.is_empty());

    let report = std::fs::read_to_string(cfg.report_dir().join("map.txt")).unwrap();
    assert_eq!(report, map::report_text(&cfg, &mapping));
    for cell in &full {
        assert!(report.lines().any(|l| l.starts_with(cell.as_str())), "{report}");
    }
    let sta = std::fs::read_to_string(cfg.build.join("map/tt/sta.log")).unwrap();
    assert!(!sta.contains("Warning") && !sta.contains("Error"), "{sta}");
}

// ABC maps without an inverter and gives a netlist that does not compute the design
#[test]
fn a_library_set_without_the_inverter_fails() {
    let cfg = build_with("no_inverter", &CELLS[1..]);
    let e = failure(&cfg);
    assert!(e.contains("does not compute synth/decode_select.v") && e.contains("no inverter"), "{e}");
    assert!(!cfg.report_dir().join("map.txt").exists());

    let cfg = build_with("inverter_missing", &CELLS);
    std::fs::remove_file(cfg.late_lib("inv_8")).unwrap();
    let e = failure(&cfg);
    assert!(e.contains("no late library for inv_8"), "{e}");
}

#[test]
fn a_garbled_library_fails() {
    let cfg = build_with("truncated", &CELLS);
    let path = cfg.late_lib("nand3_2");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    let e = failure(&cfg);
    assert!(e.contains("sky130_fd_sc_hd__nand3_2.lib is not a readable Liberty file"), "{e}");

    // well formed, but a table names a template that the library lacks
    let cfg = build_with("template", &CELLS);
    let path = cfg.late_lib("nor2_4");
    let text = std::fs::read_to_string(&path).unwrap();
    let broken = text.replacen("cell_rise (\"del_1_2_3\")", "cell_rise (\"del_1_9_9\")", 1);
    assert_ne!(broken, text);
    std::fs::write(&path, broken).unwrap();
    let e = failure(&cfg);
    assert!(e.contains("sta printed Warning") && e.contains("del_1_9_9"), "{e}");
}

// an arc edge listed as left out is named with the instances that OpenSTA times without it
#[test]
fn instances_of_a_cell_with_a_listed_arc_edge_are_named() {
    let cfg = build_with("listed", &CELLS);
    // inv_8 is the only inverter, so ABC always chooses it
    let pending = Pending::parse("arc:tt/inv_8/A/negative_unate/rise  misses by a measured margin\narc:ss/nand3_2/A/negative_unate/rise  misses at another corner\n").unwrap();
    let mapping = map::run(&cfg, &pending).unwrap_or_else(|e| panic!("{e:#}"));
    let inverters = mapping.cells["sky130_fd_sc_hd__inv_8"];
    assert!(inverters > 0);
    assert_eq!(mapping.untimed, [("arc:tt/inv_8/A/negative_unate/rise".to_string(), inverters)]);
    let report = std::fs::read_to_string(cfg.report_dir().join("map.txt")).unwrap();
    assert!(report.contains(&format!("not timed on {inverters} instances: arc:tt/inv_8/A/negative_unate/rise")), "{report}");
}

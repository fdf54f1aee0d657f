use crate::kit::cells::{Sense, SideState};
use crate::kit::config::{Config, arc_label, edge_name, sense_name};
use crate::runs::decks::side_label;
use crate::model::fit::bound;
use crate::kit::CELL_PREFIX;
use crate::model::{CellModel, EdgeModel};
use anyhow::{Context, Result, anyhow, bail};
use plotters::prelude::*;
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const VALIDATION_BIN: f64 = 0.1;
pub const REFERENCE_BIN_PCT: f64 = 2.5;

// signoff's columns: cell,arc,timing_type,table,index,own_ps,kit_ps
pub const REFERENCE_OURS: &str = "own_ps";
pub const REFERENCE_KIT: &str = "kit_ps";

pub fn write(cfg: &Config) -> Result<Vec<PathBuf>> {
    let dir = cfg.report_dir();
    let validation = dir.join("validation_points.csv");
    let reference = cfg.build.join("signoff/late/models").join(format!("reference.{}.csv", cfg.corner));
    for input in [&validation, &reference] {
        if !input.is_file() {
            bail!("{} is missing", input.display());
        }
    }
    let effort = logical_effort_text(cfg)?;
    std::fs::create_dir_all(&dir)?;
    let mut written = Vec::new();

    // written tables against ngspice
    let errors = bound_multiples(&Csv::read(&validation)?)?;
    let caption = format!("written tables against ngspice, unseen points, {}", cfg.corner);
    let axis = "signed error (written - ngspice) in bounds, max(5%, 2 ps)";
    written.extend(histogram_files(&dir, "validation_error", &caption, axis, &errors, VALIDATION_BIN)?);

    // written library against the kit
    let errors = relative_errors_pct(&Csv::read(&reference)?, REFERENCE_OURS, REFERENCE_KIT)?;
    let caption = format!("written library against the kit's tables, {}", cfg.corner);
    let axis = "signed error (written - kit) / |kit|, %";
    written.extend(histogram_files(&dir, "reference_error", &caption, axis, &errors, REFERENCE_BIN_PCT)?);

    let path = dir.join("logical_effort.txt");
    std::fs::write(&path, effort).with_context(|| format!("writing {}", path.display()))?;
    written.push(path);
    Ok(written)
}

// histograms

#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub start: f64,
    pub width: f64,
    pub counts: Vec<usize>,
}

impl Histogram {
    pub fn edges(&self, bin: usize) -> (f64, f64) {
        let low = self.start + bin as f64 * self.width;
        (low, low + self.width)
    }
}

// bins are [low, high) on multiples of the width, so a value on an edge counts in the upper bin
pub fn bin(values: &[f64], width: f64) -> Result<Histogram> {
    if !(width.is_finite() && width > 0.0) {
        bail!("bin width {width} is not positive");
    }
    if values.is_empty() {
        bail!("no value to bin");
    }
    if let Some(v) = values.iter().find(|v| !v.is_finite()) {
        bail!("value {v} cannot be binned");
    }
    let index = |v: f64| (v / width).floor() as i64;
    let first = values.iter().map(|&v| index(v)).min().unwrap();
    let last = values.iter().map(|&v| index(v)).max().unwrap();
    let mut counts = vec![0; (last - first + 1) as usize];
    for &v in values {
        counts[(index(v) - first) as usize] += 1;
    }
    Ok(Histogram { start: first as f64 * width, width, counts })
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no value for a median");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let mid = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[mid] } else { 0.5 * (sorted[mid - 1] + sorted[mid]) })
}

// divide by the magnitude, since a delay can be negative at a slow input and the sign must stay
// that of written minus truth
pub fn relative_errors_pct(table: &Csv, value: &str, truth: &str) -> Result<Vec<f64>> {
    let values = table.numbers(value)?;
    let truths = table.numbers(truth)?;
    let mut errors = Vec::with_capacity(values.len());
    for (row, (v, t)) in values.iter().zip(&truths).enumerate() {
        if *t == 0.0 {
            bail!("{} line {}: {truth} is zero", table.path.display(), row + 2);
        }
        errors.push(100.0 * (v - t) / t.abs());
    }
    Ok(errors)
}

pub fn bound_multiples(table: &Csv) -> Result<Vec<f64>> {
    let written = table.numbers("written_ps")?;
    let ngspice = table.numbers("ngspice_ps")?;
    Ok(written.iter().zip(&ngspice).map(|(w, n)| (w - n) * 1e-12 / bound(n * 1e-12)).collect())
}

pub fn histogram_text(histogram: &Histogram, errors: &[f64], axis: &str) -> Result<String> {
    let absolute: Vec<f64> = errors.iter().map(|e| e.abs()).collect();
    let mut text = String::new();
    writeln!(text, "{axis}")?;
    writeln!(text, "points {}", errors.len())?;
    writeln!(text, "median {:.3}", median(errors)?)?;
    writeln!(text, "median of magnitude {:.3}", median(&absolute)?)?;
    writeln!(text, "largest magnitude {:.2}", absolute.iter().copied().fold(0.0, f64::max))?;
    writeln!(text)?;
    writeln!(text, "{:>9} {:>9} {:>6}", "from", "below", "count")?;
    for (bin, count) in histogram.counts.iter().enumerate() {
        let (low, high) = histogram.edges(bin);
        writeln!(text, "{low:>9.2} {high:>9.2} {count:>6}")?;
    }
    Ok(text)
}

fn histogram_files(
    dir: &Path,
    stem: &str,
    caption: &str,
    axis: &str,
    errors: &[f64],
    width: f64,
) -> Result<Vec<PathBuf>> {
    let histogram = bin(errors, width).with_context(|| format!("{stem} histogram"))?;
    let svg = dir.join(format!("{stem}.svg"));
    draw(&svg, &histogram, caption, axis).with_context(|| format!("drawing {}", svg.display()))?;
    let txt = dir.join(format!("{stem}.txt"));
    std::fs::write(&txt, histogram_text(&histogram, errors, axis)?)?;
    Ok(vec![svg, txt])
}

// the svg backend leaves glyphs to the viewer, so plotters' built-in size estimate needs no font file
fn draw(path: &Path, histogram: &Histogram, caption: &str, axis: &str) -> Result<()> {
    let root = SVGBackend::new(path, (800, 480)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| anyhow!("{e}"))?;
    let low = histogram.start;
    let high = histogram.edges(histogram.counts.len() - 1).1;
    let top = histogram.counts.iter().copied().max().unwrap_or(0) + 1;
    let mut chart = ChartBuilder::on(&root)
        .caption(caption, ("sans-serif", 18))
        .margin(16)
        .x_label_area_size(48)
        .y_label_area_size(56)
        .build_cartesian_2d(low..high, 0..top)
        .map_err(|e| anyhow!("{e}"))?;
    chart.configure_mesh().disable_x_mesh().x_desc(axis).y_desc("points").draw().map_err(|e| anyhow!("{e}"))?;
    let bars = histogram.counts.iter().enumerate().map(|(bin, &count)| {
        let (left, right) = histogram.edges(bin);
        Rectangle::new([(left, 0), (right, count)], BLUE.mix(0.6).filled())
    });
    chart.draw_series(bars).map_err(|e| anyhow!("{e}"))?;
    root.present().map_err(|e| anyhow!("{e}"))?;
    Ok(())
}

// csv

pub struct Csv {
    pub path: PathBuf,
    pub header: Vec<String>,
    pub rows: Vec<Vec<String>>,
}

impl Csv {
    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Self::parse(path, &text)
    }

    // plain comma-separated fields; a quote anywhere is refused rather than split wrongly
    pub fn parse(path: &Path, text: &str) -> Result<Self> {
        let mut lines = text.lines().enumerate();
        let (_, first) = lines.next().ok_or_else(|| anyhow!("{} is empty", path.display()))?;
        let split = |line: &str| -> Vec<String> { line.split(',').map(|f| f.trim().to_string()).collect() };
        let header = split(first);
        let mut rows = Vec::new();
        for (index, line) in lines {
            let fields = split(line);
            if line.contains('"') || fields.len() != header.len() {
                bail!("{} line {}: cannot read {line:?} as {} fields", path.display(), index + 1, header.len());
            }
            rows.push(fields);
        }
        if rows.is_empty() {
            bail!("{} has no rows", path.display());
        }
        Ok(Csv { path: path.to_path_buf(), header, rows })
    }

    pub fn column(&self, name: &str) -> Result<usize> {
        self.header
            .iter()
            .position(|h| h == name)
            .ok_or_else(|| anyhow!("{} has no column {name} (columns: {})", self.path.display(), self.header.join(",")))
    }

    pub fn numbers(&self, name: &str) -> Result<Vec<f64>> {
        let column = self.column(name)?;
        let mut values = Vec::with_capacity(self.rows.len());
        for (row, fields) in self.rows.iter().enumerate() {
            let field = &fields[column];
            match field.parse::<f64>() {
                Ok(v) if v.is_finite() => values.push(v),
                _ => bail!("{} line {}: {name} {field:?} is not a number", self.path.display(), row + 2),
            }
        }
        Ok(values)
    }
}

// logical effort

// g and parasitic delay in units of p_inv from the notes' tables; of a mux only the data inputs
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Notes {
    pub g: f64,
    pub p_over_p_inv: f64,
}

pub fn notes(cell: &str, pin: &str) -> Option<Notes> {
    let name = cell.strip_prefix(CELL_PREFIX).unwrap_or(cell);
    let (kind, drive) = name.rsplit_once('_')?;
    drive.parse::<u32>().ok()?;
    let inputs = |prefix: &str, suffix: &str| -> Option<f64> {
        let n = kind.strip_prefix(prefix)?.strip_suffix(suffix)?.parse::<u32>().ok()?;
        (n >= 2).then_some(n as f64)
    };
    if kind == "inv" {
        return Some(Notes { g: 1.0, p_over_p_inv: 1.0 });
    }
    if let Some(n) = inputs("nand", "") {
        return Some(Notes { g: (n + 2.0) / 3.0, p_over_p_inv: n });
    }
    if let Some(n) = inputs("nor", "") {
        return Some(Notes { g: (2.0 * n + 1.0) / 3.0, p_over_p_inv: n });
    }
    if let Some(n) = inputs("mux", "i") {
        let data = pin.strip_prefix('A').is_some_and(|i| i.parse::<u32>().is_ok());
        return data.then_some(Notes { g: 2.0, p_over_p_inv: 2.0 * n });
    }
    None
}

pub fn logical_effort_text(cfg: &Config) -> Result<String> {
    let mut models = Vec::new();
    for cell in &cfg.cells {
        models.push(CellModel::read(&cfg.model_dir().join(format!("{cell}.toml")))?);
    }
    effort_text(&cfg.corner, &models)
}

// p_inv is the intercept of inv_1 at s0, so the s0 line's p is the one compared with the notes
pub fn effort_text(corner: &str, models: &[CellModel]) -> Result<String> {
    let cells: Vec<EffortCell> = models
        .iter()
        .map(|m| EffortCell {
            cell: &m.cell,
            tau_ps: m.tau_ps,
            p_inv: m.p_inv,
            states: m
                .arcs
                .iter()
                .map(|a| EffortState { pin: &a.pin, sense: a.sense, side: &a.side_state, edges: &a.edges })
                .collect(),
        })
        .collect();
    effort_table(&format!("logical effort at {corner}, model against the notes' tables; '-' where the notes give none"), &cells)
}

// one cell of the logical-effort table with its process figures and fitted arc states
pub struct EffortCell<'a> {
    pub cell: &'a str,
    pub tau_ps: f64,
    pub p_inv: f64,
    pub states: Vec<EffortState<'a>>,
}

pub struct EffortState<'a> {
    pub pin: &'a str,
    pub sense: Sense,
    pub side: &'a SideState,
    pub edges: &'a [EdgeModel],
}

// the table of the logical-effort report: a line of tau and p_inv a cell, then a row an arc
// state and edge
pub fn effort_table(title: &str, cells: &[EffortCell]) -> Result<String> {
    if cells.is_empty() {
        bail!("no cell to report");
    }
    for c in cells {
        if !(c.p_inv.is_finite() && c.p_inv > 0.0 && c.tau_ps.is_finite() && c.tau_ps > 0.0) {
            bail!("{}: tau {} ps and p_inv {} must be positive numbers", c.cell, c.tau_ps, c.p_inv);
        }
        if c.states.is_empty() {
            bail!("{}: no arc state to report", c.cell);
        }
        for state in &c.states {
            let label = format!("{}/{}", arc_label(c.cell, state.pin, state.sense), side_label(state.side));
            if state.edges.is_empty() {
                bail!("{label}: no edge to report");
            }
            for e in state.edges {
                if ![e.g, e.g_s0, e.p, e.p_s0].iter().all(|v| v.is_finite()) {
                    bail!("{label} {}: g or p is not a number", edge_name(e.edge));
                }
            }
        }
    }

    let mut text = String::new();
    writeln!(text, "{title}")?;
    writeln!(text, "g, p: the step-input line of the base; g_s0, p_s0: the line through the three loads at s0")?;
    writeln!(text, "p and p_s0 in units of tau; p_s0/p_inv and the notes' p in units of p_inv, both at s0")?;
    writeln!(text)?;
    writeln!(text, "{:<10} {:>8} {:>7}", "cell", "tau_ps", "p_inv")?;
    for c in cells {
        writeln!(text, "{:<10} {:>8.3} {:>7.3}", c.cell, c.tau_ps, c.p_inv)?;
    }
    writeln!(text)?;
    writeln!(
        text,
        "{:<10} {:<4} {:<15} {:<14} {:<5} {:>6} {:>6} {:>7} {:>6} {:>6} {:>10} {:>7}",
        "cell", "pin", "sense", "side", "edge", "g", "g_s0", "g_notes", "p", "p_s0", "p_s0/p_inv", "p_notes"
    )?;
    for c in cells {
        for state in &c.states {
            let reference = notes(c.cell, state.pin);
            let g_notes = reference.map_or("-".to_string(), |n| format!("{:.3}", n.g));
            let p_notes = reference.map_or("-".to_string(), |n| format!("{:.3}", n.p_over_p_inv));
            for e in state.edges {
                writeln!(
                    text,
                    "{:<10} {:<4} {:<15} {:<14} {:<5} {:>6.3} {:>6.3} {:>7} {:>6.3} {:>6.3} {:>10.3} {:>7}",
                    c.cell,
                    state.pin,
                    sense_name(state.sense),
                    side_label(state.side),
                    edge_name(e.edge),
                    e.g,
                    e.g_s0,
                    g_notes,
                    e.p,
                    e.p_s0,
                    e.p_s0 / c.p_inv,
                    p_notes
                )?;
            }
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_value_past_an_edge_lands_above() {
        let h = bin(&[0.1, 5.0 + 1e-9, 5.0 - 1e-9, 5.0], 2.5).unwrap();
        assert_eq!(h.start, 0.0);
        assert_eq!(h.counts, [1, 1, 2]);
        let h = bin(&[-1e-9, 1e-9], 1.0).unwrap();
        assert_eq!((h.start, h.counts.clone()), (-1.0, vec![1, 1]));
        assert_eq!(h.edges(1), (0.0, 1.0));
    }

    #[test]
    fn an_empty_input_fails() {
        let e = bin(&[], 1.0).unwrap_err();
        assert!(e.to_string().contains("no value"), "{e}");
        assert!(bin(&[1.0], 0.0).is_err());
        assert!(bin(&[f64::NAN], 1.0).is_err());
    }

    #[test]
    fn medians() {
        assert_eq!(median(&[3.0, -1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
    }

    const CSV: &str = "arc,table,ngspice_ps,written_ps\ninv_8/A,cell_rise,100,103\ninv_8/A,cell_fall,50,49\n";

    #[test]
    fn errors_from_the_csv() {
        let table = Csv::parse(Path::new("v.csv"), CSV).unwrap();
        let errors = relative_errors_pct(&table, "written_ps", "ngspice_ps").unwrap();
        assert!((errors[0] - 3.0).abs() < 1e-12 && (errors[1] + 2.0).abs() < 1e-12, "{errors:?}");
    }

    #[test]
    fn errors_in_bounds() {
        let text = "written_ps,ngspice_ps\n105,100\n38,40\n-3,-2\n";
        let table = Csv::parse(Path::new("v.csv"), text).unwrap();
        let multiples = bound_multiples(&table).unwrap();
        let expected = [1.0, -1.0, -0.5];
        assert!(multiples.iter().zip(expected).all(|(m, e)| (m - e).abs() < 1e-9), "{multiples:?}");
        let errors = relative_errors_pct(&table, "written_ps", "ngspice_ps").unwrap();
        assert!((errors[2] + 50.0).abs() < 1e-9, "{errors:?}");
    }

    #[test]
    fn a_garbled_line_fails() {
        for bad in ["inv_8/A,cell_rise,100\n", "inv_8/A,cell_rise,100,103,7\n", "\n", "\"inv_8,A\",cell_rise,1,2\n"] {
            let text = format!("{CSV}{bad}");
            let e = Csv::parse(Path::new("v.csv"), &text).err().expect(bad);
            assert!(e.to_string().contains("line 4"), "{e}");
        }
        let text = format!("{CSV}inv_8/A,cell_rise,1O0,103\n");
        let table = Csv::parse(Path::new("v.csv"), &text).unwrap();
        let e = table.numbers("ngspice_ps").unwrap_err();
        assert!(e.to_string().contains("line 4"), "{e}");
        let text = format!("{CSV}inv_8/A,cell_rise,0,103\n");
        let table = Csv::parse(Path::new("v.csv"), &text).unwrap();
        assert!(relative_errors_pct(&table, "written_ps", "ngspice_ps").is_err());
    }

    #[test]
    fn a_missing_column_or_file_fails() {
        let table = Csv::parse(Path::new("v.csv"), CSV).unwrap();
        let e = table.numbers("kit_ps").unwrap_err();
        assert!(e.to_string().contains("no column kit_ps"), "{e}");
        assert!(Csv::parse(Path::new("v.csv"), "arc,table\n").is_err());
        assert!(Csv::read(Path::new("/nonexistent/validation_points.csv")).is_err());
    }

    #[test]
    fn a_missing_input_fails() {
        let build = std::env::temp_dir().join(format!("evenswitch-report-missing-{}", std::process::id()));
        let cfg = Config {
            pdk_root: PathBuf::from("/pdk"),
            project: build.clone(),
            build: build.clone(),
            corner: "tt".into(),
            cells: vec!["inv_8".into()],
            jobs: 1,
            batch_points: 1,
            tables: crate::kit::config::TABLE_RULE,
        };
        let e = write(&cfg).unwrap_err();
        assert!(e.to_string().contains("validation_points.csv is missing"), "{e}");
        assert!(!build.exists());
    }

    fn model(p: f64, p_s0: f64) -> CellModel {
        use crate::kit::cells::{Edge, Sense};
        use crate::model::{ArcModel, sample_cell, sample_edge};
        let edge = |edge: Edge| sample_edge(edge, 1.2, p, 1.5, p_s0);
        sample_cell(
            "nand3_2",
            vec![ArcModel {
                pin: "A".into(),
                sense: Sense::Negative,
                side_state: Default::default(),
                cin_ff: 4.0,
                vm_v: 0.8,
                drive: crate::model::sample_drive(),
                training_runs: 17,
                edges: vec![edge(Edge::Rise)],
                refinement: Default::default(),
            }],
        )
    }

    #[test]
    fn effort_rows_by_hand() {
        // p_s0 = 7.5 tau over p_inv = 2.5 is 3, the notes' NAND3; the step-input p of 1.0 is not divided
        let text = effort_text("tt", &[model(1.0, 7.5)]).unwrap();
        let row = text.lines().find(|l| l.starts_with("nand3_2    A")).unwrap();
        let fields: Vec<&str> = row.split_whitespace().collect();
        assert_eq!(&fields[4..], ["rise", "1.200", "1.500", "1.667", "1.000", "7.500", "3.000", "3.000"], "{row}");
        let swapped = effort_text("tt", &[model(7.5, 1.0)]).unwrap();
        assert!(swapped.contains(" 0.400 "), "{swapped}");
        assert!(effort_text("tt", &[]).is_err());
    }

    fn state<'a>(pin: &'a str, sense: Sense, side: &'a SideState, edges: &'a [EdgeModel]) -> EffortState<'a> {
        EffortState { pin, sense, side, edges }
    }

    fn side(pairs: &[(&str, bool)]) -> SideState {
        pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    fn fields(text: &str, start: &str) -> Vec<String> {
        let row = text.lines().find(|l| l.starts_with(start)).unwrap_or_else(|| panic!("no row {start}:\n{text}"));
        row.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn effort_rows_of_the_new_kinds_by_hand() {
        use crate::kit::cells::Edge;
        use crate::model::sample_edge;
        let low = side(&[("A1", false), ("A2", false)]);
        let data = side(&[("A1", false), ("S", false)]);
        let rising = side(&[("A0", true), ("A1", false)]);
        let falling = side(&[("A0", false), ("A1", true)]);
        let b1 = [sample_edge(Edge::Rise, 1.8, 2.0, 2.1, 5.0)];
        let a0 = [sample_edge(Edge::Fall, 2.2, 3.0, 2.4, 10.0)];
        let s_rise = [sample_edge(Edge::Rise, 2.6, 4.0, 2.8, 8.0)];
        let s_fall = [sample_edge(Edge::Fall, 2.5, 4.5, 2.7, 9.0)];
        let cells = [
            EffortCell { cell: "a21oi_2", tau_ps: 10.0, p_inv: 2.5, states: vec![state("B1", Sense::Negative, &low, &b1)] },
            EffortCell {
                cell: "mux2i_2",
                tau_ps: 10.0,
                p_inv: 2.0,
                states: vec![
                    state("A0", Sense::Negative, &data, &a0),
                    state("S", Sense::Positive, &rising, &s_rise),
                    state("S", Sense::Negative, &falling, &s_fall),
                ],
            },
        ];
        let text = effort_table("logical effort by hand", &cells).unwrap();
        assert!(text.starts_with("logical effort by hand\n"), "{text}");
        assert_eq!(fields(&text, "a21oi_2    "), ["a21oi_2", "10.000", "2.500"]);
        // p_s0 of 5 tau over p_inv 2.5; the notes give nothing for an AOI
        assert_eq!(
            fields(&text, "a21oi_2    B1"),
            ["a21oi_2", "B1", "negative_unate", "A1=0,A2=0", "rise", "1.800", "2.100", "-", "2.000", "5.000", "2.000", "-"]
        );
        // the data input beside the notes' g of 2 and p of 2n, the select input beside nothing
        assert_eq!(
            fields(&text, "mux2i_2    A0"),
            ["mux2i_2", "A0", "negative_unate", "A1=0,S=0", "fall", "2.200", "2.400", "2.000", "3.000", "10.000", "5.000", "4.000"]
        );
        assert_eq!(
            fields(&text, "mux2i_2    S    positive_unate"),
            ["mux2i_2", "S", "positive_unate", "A0=1,A1=0", "rise", "2.600", "2.800", "-", "4.000", "8.000", "4.000", "-"]
        );
        assert_eq!(
            fields(&text, "mux2i_2    S    negative_unate"),
            ["mux2i_2", "S", "negative_unate", "A0=0,A1=1", "fall", "2.500", "2.700", "-", "4.500", "9.000", "4.500", "-"]
        );
        assert_eq!(text.lines().filter(|l| l.starts_with("mux2i_2    ")).count(), 4);
    }

    #[test]
    fn a_garbled_effort_input_fails() {
        use crate::kit::cells::Edge;
        use crate::model::sample_edge;
        let none = SideState::new();
        let good = [sample_edge(Edge::Rise, 1.0, 1.0, 1.0, 2.5)];
        let table = |tau_ps: f64, p_inv: f64, edges: &[EdgeModel]| {
            let cells = [EffortCell { cell: "inv_2", tau_ps, p_inv, states: vec![state("A", Sense::Negative, &none, edges)] }];
            effort_table("t", &cells).map_err(|e| e.to_string())
        };
        table(10.0, 2.5, &good).unwrap();
        for (tau, p_inv) in [(10.0, 0.0), (10.0, -2.5), (10.0, f64::NAN), (f64::NAN, 2.5), (0.0, 2.5)] {
            let e = table(tau, p_inv, &good).unwrap_err();
            assert!(e.contains("inv_2: tau") && e.contains("positive numbers"), "{tau} {p_inv}: {e}");
        }
        for field in 0..4 {
            let mut bad = good.clone();
            *[&mut bad[0].g, &mut bad[0].g_s0, &mut bad[0].p, &mut bad[0].p_s0][field] = f64::NAN;
            let e = table(10.0, 2.5, &bad).unwrap_err();
            assert!(e.contains("inv_2/A/negative_unate/- rise: g or p is not a number"), "{field}: {e}");
        }
        assert!(table(10.0, 2.5, &[]).unwrap_err().contains("no edge"));
        let empty = [EffortCell { cell: "inv_2", tau_ps: 10.0, p_inv: 2.5, states: Vec::new() }];
        assert!(effort_table("t", &empty).unwrap_err().to_string().contains("inv_2: no arc state"));
        assert!(effort_table("t", &[]).unwrap_err().to_string().contains("no cell"));
    }

    #[test]
    fn the_notes_by_cell_kind() {
        assert_eq!(notes("inv_8", "A"), Some(Notes { g: 1.0, p_over_p_inv: 1.0 }));
        assert_eq!(notes("sky130_fd_sc_hd__nand3_2", "B"), Some(Notes { g: 5.0 / 3.0, p_over_p_inv: 3.0 }));
        assert_eq!(notes("nor2_4", "A"), Some(Notes { g: 5.0 / 3.0, p_over_p_inv: 2.0 }));
        assert_eq!(notes("mux2i_1", "A1"), Some(Notes { g: 2.0, p_over_p_inv: 4.0 }));
        assert_eq!(notes("mux2i_1", "S"), None);
        assert_eq!(notes("mux2i_2", "A0"), Some(Notes { g: 2.0, p_over_p_inv: 4.0 }));
        assert_eq!(notes("mux2i_2", "S"), None);
        // the notes' tables have no AOI or OAI row
        for unknown in ["a21oi_1", "a21oi_2", "nand2b_1", "o22ai_1", "o22ai_2", "xor2_1", "inv", "clkinv_1"] {
            assert_eq!(notes(unknown, "A"), None, "{unknown}");
        }
    }

    #[test]
    fn a_histogram_is_drawn() {
        let dir = std::env::temp_dir().join(format!("evenswitch-report-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let files = histogram_files(&dir, "test", "test", "signed error, %", &[-1.5, 0.2, 0.4, 3.0], 1.0).unwrap();
        let svg = std::fs::read_to_string(&files[0]).unwrap();
        assert!(svg.contains("<svg") && svg.contains("signed error"));
        let txt = std::fs::read_to_string(&files[1]).unwrap();
        assert!(txt.contains("points 4") && txt.contains("median 0.300"), "{txt}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}

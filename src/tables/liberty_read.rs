use crate::kit::cells::{Edge, Sense};
use crate::tables::Table;
use anyhow::{Context, Result, anyhow, bail};
use liberty_db::timing::{TimingSenseType, TimingTableLookUp};
use liberty_db::{Cell, DefaultCtx, Library, Timing};
use std::collections::BTreeSet;
use std::path::Path;

// one NLDM table as written, in seconds and farads
#[derive(Debug, Clone, PartialEq)]
pub struct WrittenTable {
    pub related_pin: String,
    pub sense: Sense,
    pub kind: String,
    pub table: Table,
}

fn parse(path: &Path) -> Result<Library<DefaultCtx>> {
    Library::<DefaultCtx>::parse_lib_file(path).map_err(|e| anyhow!("{}: {e}", path.display()))
}

fn find_cell<'a>(lib: &'a Library<DefaultCtx>, path: &Path, cell: &str) -> Result<&'a Cell<DefaultCtx>> {
    lib.cell
        .iter()
        .find(|c| c.name == cell)
        .ok_or_else(|| anyhow!("{}: no cell {cell}", path.display()))
}

fn sense_of(timing: &Timing<DefaultCtx>, what: &str) -> Result<Sense> {
    match timing.timing_sense {
        Some(TimingSenseType::PositiveUnate) => Ok(Sense::Positive),
        Some(TimingSenseType::NegativeUnate) => Ok(Sense::Negative),
        Some(other) => bail!("{what}: timing group with sense {other}"),
        None => bail!("{what}: timing group without a timing_sense"),
    }
}

// which (related pin, sense, output edge) a written library holds for a cell
pub fn arc_edges(path: &Path, cell: &str) -> Result<BTreeSet<(String, Sense, Edge)>> {
    let lib = parse(path)?;
    let found = find_cell(&lib, path, cell)?;
    let mut set = BTreeSet::new();
    for pin in found.pin.iter() {
        for timing in pin.timing.iter() {
            let sense = sense_of(timing, &format!("{}: cell {cell} pin {}", path.display(), pin.name))?;
            for related in timing.related_pin.inner.iter() {
                if timing.cell_rise.is_some() && timing.rise_transition.is_some() {
                    set.insert((related.to_string(), sense, Edge::Rise));
                }
                if timing.cell_fall.is_some() && timing.fall_transition.is_some() {
                    set.insert((related.to_string(), sense, Edge::Fall));
                }
            }
        }
    }
    Ok(set)
}

// seconds and farads per library unit
fn units(lib: &Library<DefaultCtx>, path: &Path) -> Result<(f64, f64)> {
    // liberty-db files a unit string it cannot parse among the undefined
    // attributes and keeps its default, so look there before trusting the field
    for key in ["time_unit", "capacitive_load_unit"] {
        if let Some(value) = lib.attributes.get(key) {
            bail!("{}: {key} {value:?} is not a known unit", path.display());
        }
    }
    let capacitance = lib
        .capacitive_load_unit
        .ok_or_else(|| anyhow!("{}: no capacitive_load_unit", path.display()))?
        .value();
    if !(capacitance.is_finite() && capacitance > 0.0) {
        bail!("{}: capacitive_load_unit is {capacitance:e} F", path.display());
    }
    Ok((lib.time_unit.value(), capacitance))
}

fn convert(written: &TimingTableLookUp<DefaultCtx>, time_s: f64, capacitance_f: f64) -> Result<Table> {
    let rows = written.index_1.len();
    let columns = written.index_2.len();

    // liberty-db flattens the values and only logs rows of unequal length, so
    // the shape is checked on the count alone
    if written.values.len() != rows * columns {
        bail!(
            "{} values do not fill index_1 by index_2 ({rows} by {columns})",
            written.values.len()
        );
    }

    // chunks(0) panics; an empty index_2 is reported by check
    let table = Table {
        index_1: written.index_1.iter().map(|v| v * time_s).collect(),
        index_2: written.index_2.iter().map(|v| v * capacitance_f).collect(),
        values: written
            .values
            .chunks(columns.max(1))
            .map(|row| row.iter().map(|v| v * time_s).collect())
            .collect(),
    };
    table.check()?;
    Ok(table)
}

// the delay and transition tables of one cell, sorted by related pin, sense and kind
pub fn tables(path: &Path, cell: &str) -> Result<Vec<WrittenTable>> {
    let lib = parse(path)?;
    let found = find_cell(&lib, path, cell)?;
    let (time_s, capacitance_f) = units(&lib, path)?;

    let mut tables = Vec::new();
    for pin in found.pin.iter() {
        for timing in pin.timing.iter() {
            let related: Vec<String> = timing.related_pin.inner.iter().map(|name| name.to_string()).collect();
            let what = format!(
                "{}: cell {cell} pin {}: timing from {}",
                path.display(),
                pin.name,
                related.join(" ")
            );
            let sense = sense_of(timing, &what)?;
            for (kind, written) in [
                ("cell_rise", &timing.cell_rise),
                ("cell_fall", &timing.cell_fall),
                ("rise_transition", &timing.rise_transition),
                ("fall_transition", &timing.fall_transition),
            ] {
                let Some(written) = written else { continue };
                let table = convert(written, time_s, capacitance_f).with_context(|| format!("{what}: {kind}"))?;
                for related_pin in &related {
                    tables.push(WrittenTable {
                        related_pin: related_pin.clone(),
                        sense,
                        kind: kind.to_string(),
                        table: table.clone(),
                    });
                }
            }
        }
    }
    tables.sort_by(|a, b| (&a.related_pin, a.sense, &a.kind).cmp(&(&b.related_pin, b.sense, &b.kind)));
    Ok(tables)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Corner;
    use crate::tables::liberty::{LibertyCell, write_library};
    use std::path::PathBuf;

    #[derive(serde::Deserialize)]
    struct Sample {
        cell: Vec<LibertyCell>,
    }

    fn sample() -> (Corner, Vec<LibertyCell>) {
        let corner = toml::from_str(include_str!("../../tests/cases/liberty/corner.toml")).unwrap();
        let cells = toml::from_str::<Sample>(include_str!("../../tests/cases/liberty/cells.toml"))
            .unwrap()
            .cell;
        (corner, cells)
    }

    fn write(name: &str, text: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("evenswitch-liberty-read-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(format!("{name}.lib"));
        std::fs::write(&path, text).unwrap();
        path
    }

    fn sample_library(name: &str) -> PathBuf {
        let (corner, cells) = sample();
        write(name, &write_library(&corner, &cells).unwrap())
    }

    fn close(read: f64, original: f64) -> bool {
        (read - original).abs() <= 5e-7 * original.abs() * (1.0 + 1e-9)
    }

    fn same_table(read: &Table, original: &Table) -> bool {
        let axis = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| close(*x, *y));
        axis(&read.index_1, &original.index_1)
            && axis(&read.index_2, &original.index_2)
            && read.values.len() == original.values.len()
            && read.values.iter().zip(&original.values).all(|(x, y)| axis(x, y))
    }

    #[test]
    fn tables_read_back_as_written() {
        let path = sample_library("round_trip");
        let (_, cells) = sample();
        for cell in &cells {
            let read = tables(&path, &cell.name).unwrap();
            let mut count = 0;
            for group in &cell.timing {
                for (kind, original) in [
                    ("cell_rise", &group.cell_rise),
                    ("cell_fall", &group.cell_fall),
                    ("rise_transition", &group.rise_transition),
                    ("fall_transition", &group.fall_transition),
                ] {
                    let Some(original) = original else { continue };
                    let found = read
                        .iter()
                        .find(|t| t.related_pin == group.related_pin && t.sense == group.timing_sense && t.kind == kind)
                        .unwrap_or_else(|| panic!("{} {} {kind} not read", cell.name, group.related_pin));
                    assert!(same_table(&found.table, original), "{} {kind}: {found:?}", cell.name);
                    count += 1;
                }
            }
            assert_eq!(read.len(), count, "{}", cell.name);
        }

        // sample_inv cell_rise by hand: 20 ps by 20 fF gives 162.4 ps
        let inverter = tables(&path, "sample_inv").unwrap();
        let rise = &inverter.iter().find(|t| t.kind == "cell_rise").unwrap().table;
        assert!(close(rise.index_1[0], 2e-11) && close(rise.index_1[2], 1.2e-9));
        assert!(close(rise.index_2[1], 2e-14));
        assert!(close(rise.values[0][1], 1.624e-10));
    }

    #[test]
    fn both_senses_of_one_pin_read_back() {
        let (corner, _) = sample();
        let mux = toml::from_str::<Sample>(include_str!("../../tests/cases/liberty/mux.toml")).unwrap().cell;
        let path = write("mux", &write_library(&corner, &mux).unwrap());
        let read = tables(&path, "sample_mux2i").unwrap();
        assert_eq!(read.len(), 16);
        for group in &mux[0].timing {
            for (kind, original) in [
                ("cell_rise", &group.cell_rise),
                ("cell_fall", &group.cell_fall),
                ("rise_transition", &group.rise_transition),
                ("fall_transition", &group.fall_transition),
            ] {
                let found: Vec<&WrittenTable> = read
                    .iter()
                    .filter(|t| t.related_pin == group.related_pin && t.sense == group.timing_sense && t.kind == kind)
                    .collect();
                assert_eq!(found.len(), 1, "{} {:?} {kind}", group.related_pin, group.timing_sense);
                assert!(same_table(&found[0].table, original.as_ref().unwrap()), "{found:?}");
            }
        }
        let edges = arc_edges(&path, "sample_mux2i").unwrap();
        let select: Vec<(Sense, Edge)> = edges.iter().filter(|e| e.0 == "S").map(|e| (e.1, e.2)).collect();
        assert_eq!(
            select,
            [(Sense::Positive, Edge::Rise), (Sense::Positive, Edge::Fall), (Sense::Negative, Edge::Rise), (Sense::Negative, Edge::Fall)]
        );
    }

    #[test]
    fn units_come_from_the_file() {
        let (corner, cells) = sample();
        let text = write_library(&corner, &cells).unwrap();
        let scaled = text
            .replace("time_unit : \"1ns\"", "time_unit : \"100ps\"")
            .replace("capacitive_load_unit (1, \"pf\")", "capacitive_load_unit (1, \"ff\")");
        let read = tables(&write("scaled_units", &scaled), "sample_inv").unwrap();
        let rise = &read.iter().find(|t| t.kind == "cell_rise").unwrap().table;
        assert!(close(rise.index_1[0], 2e-12) && close(rise.index_2[1], 2e-17) && close(rise.values[0][1], 1.624e-11));

        let odd = text.replace("time_unit : \"1ns\"", "time_unit : \"2ns\"");
        let message = tables(&write("odd_unit", &odd), "sample_inv").unwrap_err().to_string();
        assert!(
            message.contains("odd_unit.lib: time_unit") && message.contains("not a known unit"),
            "{message}"
        );
    }

    #[test]
    fn garbled_table_fails() {
        let (corner, cells) = sample();
        let text = write_library(&corner, &cells).unwrap();
        let row = "\"0.04412, 0.2187\", \\\n                        ";
        assert!(text.contains(row));
        let path = write("garbled", &text.replacen(row, "", 1));
        let message = format!("{:#}", tables(&path, "sample_inv").unwrap_err());
        assert!(
            message.contains("garbled.lib: cell sample_inv pin Y: timing from A: cell_rise: 4 values do not fill"),
            "{message}"
        );
    }

    #[test]
    fn timing_without_sense_fails() {
        let (corner, cells) = sample();
        let text = write_library(&corner, &cells).unwrap();
        let path = write("no_sense", &text.replacen("timing_sense : \"negative_unate\";", "", 1));
        let message = tables(&path, "sample_inv").unwrap_err().to_string();
        assert!(
            message.contains("no_sense.lib: cell sample_inv pin Y: timing from A: timing group without a timing_sense"),
            "{message}"
        );
    }

    #[test]
    fn missing_cell_or_file_fails() {
        let path = sample_library("missing_cell");
        let message = tables(&path, "sample_nor2").unwrap_err().to_string();
        assert!(message.contains("missing_cell.lib: no cell sample_nor2"), "{message}");

        let missing = path.with_file_name("absent.lib");
        let message = tables(&missing, "sample_inv").unwrap_err().to_string();
        assert!(message.contains("absent.lib"), "{message}");

        let unparsable = write("unparsable", "library (x) { cell (sample_inv) { pin (Y) { timing ( {");
        assert!(
            tables(&unparsable, "sample_inv")
                .unwrap_err()
                .to_string()
                .contains("unparsable.lib")
        );
    }
}

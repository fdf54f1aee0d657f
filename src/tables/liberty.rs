use crate::kit::cells::{PgPin, Sense};
use crate::kit::Corner;
use crate::tables::Table;
use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use std::fmt::Write;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub timing_sense: Sense,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

impl TimingGroup {
    fn tables(&self) -> impl Iterator<Item = (&'static str, &Table)> {
        [
            ("cell_rise", &self.cell_rise),
            ("cell_fall", &self.cell_fall),
            ("rise_transition", &self.rise_transition),
            ("fall_transition", &self.fall_transition),
        ]
        .into_iter()
        .filter_map(|(name, table)| table.as_ref().map(|table| (name, table)))
    }
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LibertyCell {
    pub name: String,
    pub area_um2: f64,
    pub pg_pins: Vec<PgPin>,
    pub inputs: Vec<InputPin>,
    pub output: String,
    pub function: String,
    pub timing: Vec<TimingGroup>,
}

const INDENT: &str = "    ";

pub fn write_library(corner: &Corner, cells: &[LibertyCell]) -> Result<String> {
    let scale = Scale::of(corner)?;
    if cells.is_empty() {
        bail!("library for corner {} has no cells", corner.name);
    }
    let mut names = BTreeSet::new();
    for cell in cells {
        check_cell(corner, cell)?;
        if !names.insert(cell.name.as_str()) {
            bail!("cell {} appears twice", cell.name);
        }
    }

    // one library per cell must have a name of its own, or OpenSTA drops the second it reads
    let name = match cells {
        [one] => format!("evenswitch_{}_{}", corner.name, one.name.strip_prefix(crate::kit::CELL_PREFIX).unwrap_or(&one.name)),
        _ => format!("evenswitch_{}", corner.name),
    };
    let mut text = format!("/* written by evenswitch from its own ngspice runs at the {} corner */\n", corner.name);
    write_header(&mut text, corner, &name)?;

    // one template per table size, in size order
    let sizes: BTreeSet<(usize, usize)> = cells
        .iter()
        .flat_map(|cell| cell.timing.iter())
        .flat_map(|group| group.tables())
        .map(|(_, table)| (table.index_1.len(), table.index_2.len()))
        .collect();
    for &(rows, columns) in &sizes {
        let placeholder = |count: usize| (1..=count).map(|k| k.to_string()).collect::<Vec<_>>().join(", ");
        writeln!(
            text,
            "{INDENT}lu_table_template (\"{}\") {{",
            template_name(rows, columns)
        )?;
        writeln!(text, "{INDENT}{INDENT}variable_1 : \"input_net_transition\";")?;
        writeln!(text, "{INDENT}{INDENT}variable_2 : \"total_output_net_capacitance\";")?;
        writeln!(text, "{INDENT}{INDENT}index_1 (\"{}\");", placeholder(rows))?;
        writeln!(text, "{INDENT}{INDENT}index_2 (\"{}\");", placeholder(columns))?;
        writeln!(text, "{INDENT}}}")?;
    }

    for cell in cells {
        write_cell(&mut text, cell, &scale)?;
    }
    writeln!(text, "}}")?;
    Ok(text)
}

fn template_name(rows: usize, columns: usize) -> String {
    format!("del_1_{rows}_{columns}")
}

struct Scale {
    time_s: f64,
    capacitance_f: f64,
}

impl Scale {
    // the tables are divided by these factors, so the unit strings written
    // in the header must name the same units
    fn of(corner: &Corner) -> Result<Scale> {
        let time_s = corner.time_unit_s;
        let capacitance_f = corner.capacitive_load_unit_f;
        if !(time_s.is_finite() && time_s > 0.0) {
            bail!("corner {}: time_unit_s is {time_s}", corner.name);
        }
        if !(capacitance_f.is_finite() && capacitance_f > 0.0) {
            bail!("corner {}: capacitive_load_unit_f is {capacitance_f}", corner.name);
        }
        let named =
            time_unit_seconds(&corner.time_unit).with_context(|| format!("corner {}: time_unit", corner.name))?;
        if !same(named, time_s) {
            bail!(
                "corner {}: time_unit \"{}\" disagrees with time_unit_s {time_s:e}",
                corner.name,
                corner.time_unit
            );
        }
        let named = capacitive_unit_farads(&corner.capacitive_load_unit)
            .with_context(|| format!("corner {}: capacitive_load_unit", corner.name))?;
        if !same(named, capacitance_f) {
            bail!(
                "corner {}: capacitive_load_unit ({}) disagrees with capacitive_load_unit_f {capacitance_f:e}",
                corner.name,
                corner.capacitive_load_unit
            );
        }
        Ok(Scale { time_s, capacitance_f })
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

fn time_unit_seconds(text: &str) -> Result<f64> {
    let split = text
        .find(|c: char| c.is_ascii_alphabetic())
        .ok_or_else(|| anyhow!("\"{text}\" has no unit"))?;
    let (count, unit) = text.split_at(split);
    let count: f64 = count
        .trim()
        .parse()
        .map_err(|_| anyhow!("\"{text}\" does not start with a number"))?;
    let factor = match unit {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        _ => bail!("\"{text}\" is not a time unit"),
    };
    Ok(count * factor)
}

// as kit::corner_from_liberty stores it, e.g. 1, "pf"
fn capacitive_unit_farads(text: &str) -> Result<f64> {
    let (count, unit) = text
        .split_once(',')
        .ok_or_else(|| anyhow!("\"{text}\" is not <number>, \"pf\" or \"ff\""))?;
    let count: f64 = count
        .trim()
        .parse()
        .map_err(|_| anyhow!("\"{text}\" does not start with a number"))?;
    let factor = match unit.trim().trim_matches('"').to_ascii_lowercase().as_str() {
        "pf" => 1e-12,
        "ff" => 1e-15,
        _ => bail!("\"{text}\" names neither pf nor ff"),
    };
    Ok(count * factor)
}

// about 7 significant digits without an exponent
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (6 - magnitude).max(0) as usize;
    let mut text = format!("{value:.decimals$}");
    if text.contains('.') {
        let trimmed = text.trim_end_matches('0').trim_end_matches('.').len();
        text.truncate(trimmed);
    }
    text
}

fn plain(text: &str, what: &str) -> Result<()> {
    if text.is_empty() {
        bail!("{what} is empty");
    }
    if let Some(bad) = text.chars().find(|c| matches!(c, '"' | '\\') || c.is_control()) {
        bail!(
            "{what} \"{}\" contains {bad:?}, which cannot be written in a Liberty string",
            text.escape_debug()
        );
    }
    Ok(())
}

fn finite(value: f64, what: &str) -> Result<()> {
    if !value.is_finite() {
        bail!("{what} is {value}");
    }
    Ok(())
}

fn positive(value: f64, what: &str) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{what} is {value:e}, a positive value is needed");
    }
    Ok(())
}

fn write_header(text: &mut String, corner: &Corner, name: &str) -> Result<()> {
    let named = |value: &str, what: &str| plain(value, &format!("corner {}: {what}", corner.name));
    named(&corner.name, "name")?;
    for (value, what) in [
        (&corner.time_unit, "time_unit"),
        (&corner.voltage_unit, "voltage_unit"),
        (&corner.current_unit, "current_unit"),
        (&corner.pulling_resistance_unit, "pulling_resistance_unit"),
        (&corner.leakage_power_unit, "leakage_power_unit"),
        (&corner.operating_conditions, "operating_conditions"),
    ] {
        named(value, what)?;
    }

    let limits = &corner.thresholds;
    let numbers = [
        ("input_threshold_pct_rise", limits.input_rise_pct),
        ("input_threshold_pct_fall", limits.input_fall_pct),
        ("output_threshold_pct_rise", limits.output_rise_pct),
        ("output_threshold_pct_fall", limits.output_fall_pct),
        ("slew_lower_threshold_pct_rise", limits.slew_lower_rise_pct),
        ("slew_lower_threshold_pct_fall", limits.slew_lower_fall_pct),
        ("slew_upper_threshold_pct_rise", limits.slew_upper_rise_pct),
        ("slew_upper_threshold_pct_fall", limits.slew_upper_fall_pct),
        ("slew_derate_from_library", limits.slew_derate),
        ("nom_process", corner.nom_process),
        ("nom_temperature", corner.nom_temperature),
        ("nom_voltage", corner.nom_voltage),
    ];
    for (key, value) in numbers {
        finite(value, &format!("corner {}: {key}", corner.name))?;
    }
    for (value, key) in [
        (corner.process, "process"),
        (corner.voltage, "voltage"),
        (corner.temperature, "temperature"),
    ] {
        finite(value, &format!("corner {}: operating condition {key}", corner.name))?;
    }
    if corner.voltage_maps.is_empty() {
        bail!("corner {}: no voltage_map entries", corner.name);
    }

    writeln!(text, "library (\"{name}\") {{")?;
    writeln!(text, "{INDENT}technology (\"cmos\");")?;
    writeln!(text, "{INDENT}delay_model : \"table_lookup\";")?;

    // units
    writeln!(text, "{INDENT}time_unit : \"{}\";", corner.time_unit)?;
    writeln!(text, "{INDENT}voltage_unit : \"{}\";", corner.voltage_unit)?;
    writeln!(text, "{INDENT}current_unit : \"{}\";", corner.current_unit)?;
    writeln!(
        text,
        "{INDENT}pulling_resistance_unit : \"{}\";",
        corner.pulling_resistance_unit
    )?;
    writeln!(text, "{INDENT}leakage_power_unit : \"{}\";", corner.leakage_power_unit)?;
    writeln!(text, "{INDENT}capacitive_load_unit ({});", corner.capacitive_load_unit)?;

    // thresholds and nominal conditions
    for (key, value) in numbers {
        writeln!(text, "{INDENT}{key} : {};", number(value))?;
    }

    // supplies
    for (name, voltage) in &corner.voltage_maps {
        named(name, "voltage_map name")?;
        finite(*voltage, &format!("corner {}: voltage_map {name}", corner.name))?;
        writeln!(text, "{INDENT}voltage_map (\"{name}\", {});", number(*voltage))?;
    }

    writeln!(
        text,
        "{INDENT}operating_conditions (\"{}\") {{",
        corner.operating_conditions
    )?;
    writeln!(text, "{INDENT}{INDENT}process : {};", number(corner.process))?;
    writeln!(text, "{INDENT}{INDENT}voltage : {};", number(corner.voltage))?;
    writeln!(text, "{INDENT}{INDENT}temperature : {};", number(corner.temperature))?;
    writeln!(text, "{INDENT}}}")?;
    writeln!(
        text,
        "{INDENT}default_operating_conditions : \"{}\";",
        corner.operating_conditions
    )?;
    Ok(())
}

fn single_pg_pin<'a>(cell: &'a LibertyCell, pg_type: &str) -> Result<&'a str> {
    let found: Vec<&PgPin> = cell.pg_pins.iter().filter(|pin| pin.pg_type == pg_type).collect();
    match found.as_slice() {
        [pin] => Ok(&pin.name),
        [] => bail!("cell {}: no {pg_type} pg_pin", cell.name),
        _ => bail!("cell {}: {} {pg_type} pg_pins", cell.name, found.len()),
    }
}

fn check_cell(corner: &Corner, cell: &LibertyCell) -> Result<()> {
    plain(&cell.name, "cell name")?;
    let name = &cell.name;
    positive(cell.area_um2, &format!("cell {name}: area"))?;
    plain(&cell.function, &format!("cell {name} pin {}: function", cell.output))?;

    // supply pins
    let mut pg_names = BTreeSet::new();
    for pin in &cell.pg_pins {
        plain(&pin.name, &format!("cell {name}: pg_pin name"))?;
        let what = format!("cell {name} pg_pin {}", pin.name);
        if !pg_names.insert(pin.name.as_str()) {
            bail!("{what} appears twice");
        }
        plain(&pin.pg_type, &format!("{what}: pg_type"))?;
        plain(&pin.voltage_name, &format!("{what}: voltage_name"))?;
        if !corner.voltage_maps.iter().any(|(map, _)| *map == pin.voltage_name) {
            bail!(
                "{what}: voltage_name {} has no voltage_map in corner {}",
                pin.voltage_name,
                corner.name
            );
        }
        if let Some(connection) = &pin.physical_connection {
            plain(connection, &format!("{what}: physical_connection"))?;
        }
    }
    for pin in &cell.pg_pins {
        if let Some(bias) = &pin.related_bias_pin
            && !pg_names.contains(bias.as_str())
        {
            bail!(
                "cell {name} pg_pin {}: related_bias_pin {bias} is not a pg_pin of the cell",
                pin.name
            );
        }
    }
    single_pg_pin(cell, "primary_power")?;
    single_pg_pin(cell, "primary_ground")?;

    // signal pins
    if cell.inputs.is_empty() {
        bail!("cell {name}: no input pins");
    }
    let mut pins = BTreeSet::new();
    for input in &cell.inputs {
        plain(&input.name, &format!("cell {name}: input pin name"))?;
        let what = format!("cell {name} pin {}", input.name);
        if !pins.insert(input.name.as_str()) || pg_names.contains(input.name.as_str()) {
            bail!("{what} appears twice");
        }
        positive(input.rise_capacitance, &format!("{what}: rise_capacitance"))?;
        positive(input.fall_capacitance, &format!("{what}: fall_capacitance"))?;
    }
    plain(&cell.output, &format!("cell {name}: output pin name"))?;
    if pins.contains(cell.output.as_str()) || pg_names.contains(cell.output.as_str()) {
        bail!("cell {name} pin {} appears twice", cell.output);
    }

    // arcs
    let output = format!("cell {name} pin {}", cell.output);
    if cell.timing.is_empty() {
        bail!("{output}: no timing group");
    }
    let mut arcs = BTreeSet::new();
    for group in &cell.timing {
        let what = format!("{output}: timing from {}", group.related_pin);
        if !pins.contains(group.related_pin.as_str()) {
            bail!("{what}: {} is not an input pin of the cell", group.related_pin);
        }
        if !arcs.insert((group.related_pin.as_str(), group.timing_sense)) {
            bail!("{what}: {} arc appears twice", sense_name(group.timing_sense));
        }
        if group.tables().next().is_none() {
            bail!("{what}: no table");
        }
        for (kind, table) in group.tables() {
            table.check().with_context(|| format!("{what}: {kind}"))?;
        }
    }
    Ok(())
}

fn sense_name(sense: Sense) -> &'static str {
    match sense {
        Sense::Positive => "positive_unate",
        Sense::Negative => "negative_unate",
    }
}

fn write_cell(text: &mut String, cell: &LibertyCell, scale: &Scale) -> Result<()> {
    let power = single_pg_pin(cell, "primary_power")?;
    let ground = single_pg_pin(cell, "primary_ground")?;
    let pad = INDENT.repeat(2);
    let inner = INDENT.repeat(3);

    writeln!(text, "{INDENT}cell (\"{}\") {{", cell.name)?;
    writeln!(text, "{pad}area : {};", number(cell.area_um2))?;

    for pin in &cell.pg_pins {
        writeln!(text, "{pad}pg_pin (\"{}\") {{", pin.name)?;
        writeln!(text, "{inner}pg_type : \"{}\";", pin.pg_type)?;
        writeln!(text, "{inner}voltage_name : \"{}\";", pin.voltage_name)?;
        if let Some(bias) = &pin.related_bias_pin {
            writeln!(text, "{inner}related_bias_pin : \"{bias}\";")?;
        }
        if let Some(connection) = &pin.physical_connection {
            writeln!(text, "{inner}physical_connection : \"{connection}\";")?;
        }
        writeln!(text, "{pad}}}")?;
    }

    for input in &cell.inputs {
        let rise = input.rise_capacitance / scale.capacitance_f;
        let fall = input.fall_capacitance / scale.capacitance_f;
        writeln!(text, "{pad}pin (\"{}\") {{", input.name)?;
        writeln!(text, "{inner}direction : \"input\";")?;
        writeln!(text, "{inner}related_power_pin : \"{power}\";")?;
        writeln!(text, "{inner}related_ground_pin : \"{ground}\";")?;
        writeln!(text, "{inner}capacitance : {};", number((rise + fall) / 2.0))?;
        writeln!(text, "{inner}rise_capacitance : {};", number(rise))?;
        writeln!(text, "{inner}fall_capacitance : {};", number(fall))?;
        writeln!(text, "{pad}}}")?;
    }

    writeln!(text, "{pad}pin (\"{}\") {{", cell.output)?;
    writeln!(text, "{inner}direction : \"output\";")?;
    writeln!(text, "{inner}function : \"{}\";", cell.function)?;
    writeln!(text, "{inner}related_power_pin : \"{power}\";")?;
    writeln!(text, "{inner}related_ground_pin : \"{ground}\";")?;
    for group in &cell.timing {
        let what = format!(
            "cell {} pin {}: timing from {}",
            cell.name, cell.output, group.related_pin
        );
        writeln!(text, "{inner}timing () {{")?;
        writeln!(text, "{inner}{INDENT}related_pin : \"{}\";", group.related_pin)?;
        writeln!(
            text,
            "{inner}{INDENT}timing_sense : \"{}\";",
            sense_name(group.timing_sense)
        )?;
        writeln!(text, "{inner}{INDENT}timing_type : \"combinational\";")?;
        for (kind, table) in group.tables() {
            write_table(text, kind, table, scale, &format!("{inner}{INDENT}"))
                .with_context(|| format!("{what}: {kind}"))?;
        }
        writeln!(text, "{inner}}}")?;
    }
    writeln!(text, "{pad}}}")?;
    writeln!(text, "{INDENT}}}")?;
    Ok(())
}

// rounding to 7 digits can merge two index points that sit very close, so
// the written index is read back and must still be strictly increasing
fn index_text(points: &[f64], unit: f64, name: &str) -> Result<String> {
    let written: Vec<String> = points.iter().map(|point| number(point / unit)).collect();
    let read: Vec<f64> = written
        .iter()
        .map(|item| item.parse::<f64>())
        .collect::<Result<_, _>>()?;
    if let Some(position) = read.windows(2).position(|pair| pair[0] >= pair[1]) {
        bail!(
            "{name} points {position} and {} both print as {}, so the written index is not increasing",
            position + 1,
            written[position]
        );
    }
    Ok(written.join(", "))
}

fn write_table(text: &mut String, kind: &str, table: &Table, scale: &Scale, pad: &str) -> Result<()> {
    let index_1 = index_text(&table.index_1, scale.time_s, "index_1")?;
    let index_2 = index_text(&table.index_2, scale.capacitance_f, "index_2")?;
    let rows: Vec<String> = table
        .values
        .iter()
        .map(|row| {
            row.iter()
                .map(|value| number(value / scale.time_s))
                .collect::<Vec<_>>()
                .join(", ")
        })
        .collect();

    writeln!(
        text,
        "{pad}{kind} (\"{}\") {{",
        template_name(table.index_1.len(), table.index_2.len())
    )?;
    writeln!(text, "{pad}{INDENT}index_1 (\"{index_1}\");")?;
    writeln!(text, "{pad}{INDENT}index_2 (\"{index_2}\");")?;
    let separator = format!("\", \\\n{pad}{INDENT}{INDENT}\"");
    writeln!(text, "{pad}{INDENT}values (\"{}\");", rows.join(&separator))?;
    writeln!(text, "{pad}}}")?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::bilinear;

    const CORNER: &str = include_str!("../../tests/cases/liberty/corner.toml");
    const CELLS: &str = include_str!("../../tests/cases/liberty/cells.toml");
    const MUX: &str = include_str!("../../tests/cases/liberty/mux.toml");

    #[derive(Deserialize)]
    struct Sample {
        cell: Vec<LibertyCell>,
    }

    fn corner() -> Corner {
        toml::from_str(CORNER).unwrap()
    }

    fn cells() -> Vec<LibertyCell> {
        toml::from_str::<Sample>(CELLS).unwrap().cell
    }

    fn error(corner: &Corner, cells: &[LibertyCell]) -> String {
        format!("{:#}", write_library(corner, cells).unwrap_err())
    }

    #[test]
    fn numbers_keep_seven_digits() {
        assert_eq!(number(0.0), "0");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(1.8), "1.8");
        assert_eq!(number(25.0), "25");
        assert_eq!(number(0.012345678), "0.01234568");
        assert_eq!(number(-0.5), "-0.5");
        assert_eq!(number(123456789.0), "123456789");
        assert_eq!(number(9.99999996), "10");
        assert_eq!(number(1.2345e-5), "0.000012345");
    }

    #[test]
    fn unit_strings_parse() {
        assert_eq!(time_unit_seconds("1ns").unwrap(), 1e-9);
        assert_eq!(time_unit_seconds("100ps").unwrap(), 1e-10);
        assert!(time_unit_seconds("1nF").is_err());
        assert!(time_unit_seconds("ns").is_err());
        assert_eq!(capacitive_unit_farads("1, \"pf\"").unwrap(), 1e-12);
        assert_eq!(capacitive_unit_farads("1, \"ff\"").unwrap(), 1e-15);
        assert!(capacitive_unit_farads("1 pf").is_err());
        assert!(capacitive_unit_farads("1, \"nf\"").is_err());
    }

    #[test]
    fn header_follows_corner() {
        let text = write_library(&corner(), &cells()).unwrap();
        assert!(text.starts_with("/* written by evenswitch from its own ngspice runs at the tt corner */\nlibrary (\"evenswitch_tt\") {\n"), "{text}");
        let mut one = cells();
        one.truncate(1);
        one[0].name = format!("{}inv_8", crate::kit::CELL_PREFIX);
        assert!(write_library(&corner(), &one).unwrap().contains("*/\nlibrary (\"evenswitch_tt_inv_8\") {\n"));
        assert!(text.ends_with("}\n"));
        for line in [
            "technology (\"cmos\");",
            "delay_model : \"table_lookup\";",
            "time_unit : \"1ns\";",
            "voltage_unit : \"1V\";",
            "current_unit : \"1mA\";",
            "pulling_resistance_unit : \"1kohm\";",
            "leakage_power_unit : \"1nW\";",
            "capacitive_load_unit (1, \"pf\");",
            "input_threshold_pct_rise : 50;",
            "slew_lower_threshold_pct_fall : 20;",
            "slew_upper_threshold_pct_rise : 80;",
            "slew_derate_from_library : 1;",
            "nom_voltage : 1.8;",
            "nom_temperature : 25;",
            "voltage_map (\"VPWR\", 1.8);",
            "voltage_map (\"VNB\", 0);",
            "operating_conditions (\"tt_025C_1v80\") {",
            "temperature : 25;",
            "default_operating_conditions : \"tt_025C_1v80\";",
        ] {
            assert!(
                text.contains(&format!("\n    {line}\n")) || text.contains(&format!("\n        {line}\n")),
                "{line}"
            );
        }
        for group in [
            "leakage_power (",
            "internal_power (",
            "driver_waveform",
            "in_place_swap_mode",
        ] {
            assert!(!text.contains(group), "{group}");
        }
    }

    #[test]
    fn one_template_per_table_size() {
        let text = write_library(&corner(), &cells()).unwrap();
        let templates: Vec<&str> = text.lines().filter(|line| line.contains("lu_table_template")).collect();
        assert_eq!(
            templates,
            vec![
                "    lu_table_template (\"del_1_2_3\") {",
                "    lu_table_template (\"del_1_3_2\") {"
            ]
        );
        assert!(text.contains("        index_1 (\"1, 2, 3\");\n        index_2 (\"1, 2\");"));
    }

    #[test]
    fn tables_in_corner_units() {
        let text = write_library(&corner(), &cells()).unwrap();

        // sample_inv cell_rise: 20 ps, 300 ps, 1.2 ns by 1 fF, 20 fF
        let expected = concat!(
            "                cell_rise (\"del_1_3_2\") {\n",
            "                    index_1 (\"0.02, 0.3, 1.2\");\n",
            "                    index_2 (\"0.001, 0.02\");\n",
            "                    values (\"0.01873, 0.1624\", \\\n",
            "                        \"0.04412, 0.2187\", \\\n",
            "                        \"0.09931, 0.3395\");\n",
            "                }\n",
        );
        assert!(text.contains(expected), "{text}");
    }

    #[test]
    fn pins_and_arcs() {
        let text = write_library(&corner(), &cells()).unwrap();
        let inverter =
            &text[text.find("cell (\"sample_inv\")").unwrap()..text.find("cell (\"sample_nand2\")").unwrap()];
        assert!(inverter.contains("area : 3.1"));
        assert!(inverter.contains("pg_type : \"primary_power\";\n            voltage_name : \"VPWR\";\n            related_bias_pin : \"VPB\";"));
        assert!(inverter.contains("pg_type : \"nwell\";\n            voltage_name : \"VPB\";\n            physical_connection : \"device_layer\";"));

        // 2.1 fF rise and 1.9 fF fall
        assert!(inverter.contains(concat!(
            "            direction : \"input\";\n",
            "            related_power_pin : \"VPWR\";\n",
            "            related_ground_pin : \"VGND\";\n",
            "            capacitance : 0.002;\n",
            "            rise_capacitance : 0.0021;\n",
            "            fall_capacitance : 0.0019;\n",
        )));
        assert!(inverter.contains("function : \"!A\";"));
        assert!(inverter.contains("related_pin : \"A\";\n                timing_sense : \"negative_unate\";\n                timing_type : \"combinational\";"));

        // B carries falling edges only
        let nand = &text[text.find("cell (\"sample_nand2\")").unwrap()..];
        let from_b = &nand[nand.find("related_pin : \"B\"").unwrap()..];
        assert!(from_b.contains("cell_fall") && from_b.contains("fall_transition"));
        assert!(!from_b.contains("cell_rise") && !from_b.contains("rise_transition"));
        assert_eq!(nand.matches("timing () {").count(), 2);
    }

    #[test]
    fn select_pin_of_both_senses_gets_two_groups() {
        let mux = toml::from_str::<Sample>(MUX).unwrap().cell;
        let text = write_library(&corner(), &mux).unwrap();
        let groups: Vec<&str> = text.split("timing () {").skip(1).collect();
        let arcs = [
            ("A0", "negative_unate"),
            ("A1", "negative_unate"),
            ("S", "positive_unate"),
            ("S", "negative_unate"),
        ];
        assert_eq!(groups.len(), arcs.len(), "{text}");
        for (group, (pin, sense)) in groups.iter().zip(arcs) {
            let head = format!(
                "\n                related_pin : \"{pin}\";\n                timing_sense : \"{sense}\";\n                timing_type : \"combinational\";\n"
            );
            assert!(group.starts_with(&head), "{pin} {sense}:{group}");
            for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
                assert_eq!(group.matches(&format!("{kind} (\"del_1_2_3\")")).count(), 1, "{pin} {sense} {kind}");
            }
        }

        // one sense twice on S is refused
        let mut twice = mux.clone();
        twice[0].timing[3].timing_sense = Sense::Positive;
        let message = error(&corner(), &twice);
        assert!(message.contains("cell sample_mux2i pin Y: timing from S: positive_unate arc appears twice"), "{message}");
    }

    #[test]
    fn written_values_interpolate_like_the_tables() {
        // stretch the values to more digits than are written
        let mut cells = cells();
        let table = cells[0].timing[0].cell_rise.as_mut().unwrap();
        for value in table.values.iter_mut().flatten() {
            *value *= 1.000123456789;
        }
        let table = table.clone();

        let text = write_library(&corner(), &cells).unwrap();
        let block = &text[text.find("cell_rise (\"del_1_3_2\")").unwrap()..];
        let block = &block[block.find("values (").unwrap() + 8..];
        let values = &block[..block.find(");").unwrap()];
        let written: Vec<f64> = values
            .split(|c: char| c == ',' || c == '"' || c == '\\' || c.is_whitespace())
            .filter(|item| !item.is_empty())
            .map(|item| item.parse::<f64>().unwrap() * 1e-9)
            .collect();
        assert_eq!(written.len(), 6);
        let read = Table {
            index_1: table.index_1.clone(),
            index_2: table.index_2.clone(),
            values: written.chunks(2).map(|row| row.to_vec()).collect(),
        };
        for (slew, load) in [(1e-10, 5e-15), (8e-10, 1.5e-14)] {
            let original = bilinear(&table, slew, load);
            assert!((bilinear(&read, slew, load) - original).abs() <= 1e-6 * original);
        }
    }

    #[test]
    fn garbled_table_names_cell_and_pin() {
        let mut cells = cells();
        cells[1].timing[0].cell_fall.as_mut().unwrap().index_2.reverse();
        let message = error(&corner(), &cells);
        assert!(
            message.contains("cell sample_nand2 pin Y: timing from A: cell_fall: index_2 is not strictly increasing"),
            "{message}"
        );

        let mut cells = self::cells();
        cells[1].timing[1].fall_transition.as_mut().unwrap().values[0].pop();
        let message = error(&corner(), &cells);
        assert!(
            message.contains("cell sample_nand2 pin Y: timing from B: fall_transition: table row 0 has 2 values"),
            "{message}"
        );
    }

    #[test]
    fn nan_is_rejected() {
        let mut cells = cells();
        cells[0].timing[0].rise_transition.as_mut().unwrap().values[2][1] = f64::NAN;
        let message = error(&corner(), &cells);
        assert!(
            message.contains("cell sample_inv pin Y: timing from A: rise_transition: table value [2][1] is NaN"),
            "{message}"
        );

        let mut cells = self::cells();
        cells[1].inputs[1].fall_capacitance = f64::NAN;
        let message = error(&corner(), &cells);
        assert!(
            message.contains("cell sample_nand2 pin B: fall_capacitance is NaN"),
            "{message}"
        );

        let mut cells = self::cells();
        cells[0].inputs[0].rise_capacitance = 0.0;
        assert!(error(&corner(), &cells).contains("cell sample_inv pin A: rise_capacitance is 0e0, a positive value"));
    }

    #[test]
    fn missing_timing_is_rejected() {
        let mut cells = cells();
        cells[0].timing.clear();
        assert!(error(&corner(), &cells).contains("cell sample_inv pin Y: no timing group"));

        let mut cells = self::cells();
        let group = &mut cells[1].timing[1];
        group.cell_fall = None;
        group.fall_transition = None;
        assert!(error(&corner(), &cells).contains("cell sample_nand2 pin Y: timing from B: no table"));

        let mut cells = self::cells();
        cells[1].timing[1].related_pin = "C".to_string();
        assert!(error(&corner(), &cells).contains("timing from C: C is not an input pin"));

        let mut cells = self::cells();
        cells[1].timing[1].related_pin = "A".to_string();
        assert!(error(&corner(), &cells).contains("timing from A: negative_unate arc appears twice"));
    }

    #[test]
    fn supply_pins_are_checked() {
        let mut cells = cells();
        cells[0].pg_pins.retain(|pin| pin.pg_type != "primary_ground");
        assert!(error(&corner(), &cells).contains("cell sample_inv: no primary_ground pg_pin"));

        let mut cells = self::cells();
        cells[0].pg_pins[0].voltage_name = "VDDX".to_string();
        assert!(error(&corner(), &cells).contains("voltage_name VDDX has no voltage_map"));

        let mut cells = self::cells();
        cells[0].pg_pins[0].related_bias_pin = Some("VXB".to_string());
        assert!(error(&corner(), &cells).contains("related_bias_pin VXB is not a pg_pin"));
    }

    #[test]
    fn bad_corner_and_names_are_rejected() {
        let mut bad = corner();
        bad.time_unit = "1ps".to_string();
        assert!(error(&bad, &cells()).contains("time_unit \"1ps\" disagrees with time_unit_s"));

        let mut bad = corner();
        bad.capacitive_load_unit = "1, \"ff\"".to_string();
        assert!(error(&bad, &cells()).contains("disagrees with capacitive_load_unit_f"));

        let mut bad = corner();
        bad.capacitive_load_unit = "pf".to_string();
        assert!(error(&bad, &cells()).contains("capacitive_load_unit"));

        let mut bad = corner();
        bad.nom_voltage = f64::NAN;
        assert!(error(&bad, &cells()).contains("nom_voltage is NaN"));

        assert!(error(&corner(), &[]).contains("no cells"));

        let mut cells = self::cells();
        cells[1].function = "!(A & \"B)".to_string();
        assert!(error(&corner(), &cells).contains("cell sample_nand2 pin Y: function"));

        let mut cells = self::cells();
        cells[1].name = cells[0].name.clone();
        assert!(error(&corner(), &cells).contains("cell sample_inv appears twice"));
    }

    #[test]
    fn index_points_that_print_alike_are_rejected() {
        let mut cells = cells();
        let table = cells[0].timing[0].cell_fall.as_mut().unwrap();
        table.index_1[1] = table.index_1[0] * (1.0 + 1e-9);
        let message = error(&corner(), &cells);
        assert!(
            message
                .contains("cell sample_inv pin Y: timing from A: cell_fall: index_1 points 0 and 1 both print as 0.02"),
            "{message}"
        );
    }
}

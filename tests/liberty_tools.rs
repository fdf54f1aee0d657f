use evenswitch::kit::{self, Corner};
use evenswitch::tables::liberty::{LibertyCell, write_library};
use evenswitch::tables::bilinear;
use serde::Deserialize;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

#[derive(Deserialize)]
struct Sample {
    cell: Vec<LibertyCell>,
}

fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/liberty")
        .join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("reading {}: {e}", path.display()))
}

fn sample_corner() -> Corner {
    toml::from_str(&case("corner.toml")).unwrap()
}

fn sample_cells() -> Vec<LibertyCell> {
    toml::from_str::<Sample>(&case("cells.toml")).unwrap().cell
}

fn sample_mux() -> Vec<LibertyCell> {
    toml::from_str::<Sample>(&case("mux.toml")).unwrap().cell
}

fn write_mux(dir: &Path) -> PathBuf {
    let library = dir.join("mux.lib");
    std::fs::write(&library, write_library(&sample_corner(), &sample_mux()).unwrap()).unwrap();
    library
}

fn work_dir(test: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty_tools").join(test);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn run(program: &str, args: &[&str], dir: &Path) -> Output {
    Command::new(program)
        .args(args)
        .current_dir(dir)
        .output()
        .unwrap_or_else(|e| panic!("cannot run {program} (it must be on PATH): {e}"))
}

fn text(output: &Output) -> String {
    format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    )
}

// OpenSTA reports liberty problems on stdout and stays silent on a clean read
fn sta(dir: &Path, script: &str) -> String {
    std::fs::write(dir.join("script.tcl"), script).unwrap();
    let output = run("sta", &["-no_init", "-no_splash", "-exit", "script.tcl"], dir);
    let printed = text(&output);
    assert!(output.status.success(), "sta exited with {}:\n{printed}", output.status);
    printed
}

fn sta_read_problems(library: &Path) -> String {
    let dir = library.parent().unwrap();
    sta(dir, &format!("read_liberty {{{}}}\n", library.display()))
}

fn yosys_read(library: &Path) -> String {
    let dir = library.parent().unwrap();
    let output = run(
        "yosys",
        &["-p", &format!("read_liberty -lib {}", library.display())],
        dir,
    );
    let printed = text(&output);
    assert!(
        output.status.success(),
        "yosys exited with {}:\n{printed}",
        output.status
    );
    printed
}

fn write_sample(dir: &Path, corner: &Corner) -> PathBuf {
    let library = dir.join("sample.lib");
    std::fs::write(&library, write_library(corner, &sample_cells()).unwrap()).unwrap();
    library
}

#[test]
fn sta_reads_two_one_cell_libraries_without_warnings() {
    let dir = work_dir("sta_two_libraries");
    let corner = sample_corner();
    let mut paths = Vec::new();
    for cell in sample_cells() {
        let path = dir.join(format!("{}.lib", cell.name));
        std::fs::write(&path, write_library(&corner, &[cell]).unwrap()).unwrap();
        paths.push(path);
    }
    assert_eq!(paths.len(), 2);
    let script: String = paths.iter().map(|p| format!("read_liberty {{{}}}\n", p.display())).collect();
    let printed = sta(&dir, &script);
    assert!(printed.trim().is_empty(), "sta printed:\n{printed}");
}

#[test]
fn sta_reads_sample_without_warnings() {
    let library = write_sample(&work_dir("sta_clean"), &sample_corner());
    let printed = sta_read_problems(&library);
    assert!(printed.trim().is_empty(), "sta printed:\n{printed}");
}

#[test]
fn yosys_reads_sample_without_warnings() {
    let library = write_sample(&work_dir("yosys_clean"), &sample_corner());
    let printed = yosys_read(&library);
    let lower = printed.to_ascii_lowercase();
    assert!(
        !lower.contains("warning") && !lower.contains("error"),
        "yosys printed:\n{printed}"
    );
    assert!(
        printed.contains("Imported 2 cell types from liberty file."),
        "yosys printed:\n{printed}"
    );
}

#[test]
fn sta_reads_sample_with_kit_corner_without_warnings() {
    let root = kit::pdk_root().unwrap();
    let corner = kit::load_corner(&root, "tt").unwrap();
    let library = write_sample(&work_dir("sta_kit_corner"), &corner);
    let printed = sta_read_problems(&library);
    assert!(printed.trim().is_empty(), "sta printed:\n{printed}");
}

// the same check must notice a broken library, or its silence means nothing
#[test]
fn sta_check_reports_a_missing_template() {
    let dir = work_dir("sta_broken");
    let library = write_sample(&dir, &sample_corner());
    let text = std::fs::read_to_string(&library).unwrap();
    let broken = text.replacen("cell_rise (\"del_1_3_2\")", "cell_rise (\"del_1_9_9\")", 1);
    assert_ne!(broken, text);
    std::fs::write(&library, broken).unwrap();
    let printed = sta_read_problems(&library);
    assert!(
        printed.contains("Warning") && printed.contains("del_1_9_9"),
        "sta printed:\n{printed}"
    );
}

// report_dcalc prints the table value OpenSTA looked up for each arc and edge
fn table_values(report: &str) -> Vec<(String, f64)> {
    let mut found = Vec::new();
    let mut arc = String::new();
    for line in report.lines() {
        if line.contains(" -> ") {
            arc = line.trim().to_string();
        } else if let Some(value) = line.strip_prefix("Table value = ") {
            found.push((arc.clone(), value.trim().parse().unwrap()));
        }
    }
    found
}

#[test]
fn sta_lookup_matches_bilinear() {
    let dir = work_dir("sta_dcalc");
    let library = write_sample(&dir, &sample_corner());
    std::fs::write(
        dir.join("top.v"),
        concat!(
            "module top (a, b, c, y, z, w);\n",
            "  input a, b, c;\n",
            "  output y, z, w;\n",
            "  sample_inv u1 (.A(a), .Y(y));\n",
            "  sample_nand2 u2 (.A(a), .B(b), .Y(z));\n",
            "  sample_nand2 u3 (.A(c), .B(c), .Y(w));\n",
            "endmodule\n",
        ),
    )
    .unwrap();

    // u1 off grid inside, u2 in the last interval of both axes, u3 past both ends
    let script = format!(
        concat!(
            "read_liberty {{{}}}\n",
            "read_verilog top.v\n",
            "link_design top\n",
            "set_input_transition 0.1 [get_ports a]\n",
            "set_input_transition 0.8 [get_ports b]\n",
            "set_input_transition 1.5 [get_ports c]\n",
            "set_load 0.005 [get_ports y]\n",
            "set_load 0.015 [get_ports z]\n",
            "set_load 0.06 [get_ports w]\n",
            "report_dcalc -from u1/A -to u1/Y -digits 6\n",
            "report_dcalc -from u2/B -to u2/Y -digits 6\n",
            "report_dcalc -from u3/A -to u3/Y -digits 6\n",
        ),
        library.display()
    );
    let report = sta(&dir, &script);
    let found = table_values(&report);

    let cells = sample_cells();
    let inverter = &cells[0].timing[0];
    let from_a = &cells[1].timing[0];
    let from_b = &cells[1].timing[1];
    let ns = 1e-9;
    let pf = 1e-12;
    let expected = [
        ("A ^ -> Y v", inverter.cell_fall.as_ref(), 0.1, 0.005),
        ("A ^ -> Y v", inverter.fall_transition.as_ref(), 0.1, 0.005),
        ("A v -> Y ^", inverter.cell_rise.as_ref(), 0.1, 0.005),
        ("A v -> Y ^", inverter.rise_transition.as_ref(), 0.1, 0.005),
        ("B ^ -> Y v", from_b.cell_fall.as_ref(), 0.8, 0.015),
        ("B ^ -> Y v", from_b.fall_transition.as_ref(), 0.8, 0.015),
        ("A ^ -> Y v", from_a.cell_fall.as_ref(), 1.5, 0.06),
        ("A ^ -> Y v", from_a.fall_transition.as_ref(), 1.5, 0.06),
        ("A v -> Y ^", from_a.cell_rise.as_ref(), 1.5, 0.06),
        ("A v -> Y ^", from_a.rise_transition.as_ref(), 1.5, 0.06),
    ];
    assert_eq!(found.len(), expected.len(), "sta printed:\n{report}");
    for ((arc, value), (want_arc, table, slew, load)) in found.iter().zip(expected) {
        let ours = bilinear(table.unwrap(), slew * ns, load * pf) / ns;
        assert_eq!(arc, want_arc, "sta printed:\n{report}");
        assert!(
            (value - ours).abs() <= 1e-6,
            "{arc}: sta {value} ns, bilinear {ours} ns"
        );
    }
}

#[test]
fn sta_and_yosys_read_two_groups_on_one_pin_without_warnings() {
    let library = write_mux(&work_dir("mux_clean"));
    let text = std::fs::read_to_string(&library).unwrap();
    assert_eq!(text.matches("related_pin : \"S\";").count(), 2);

    let printed = sta_read_problems(&library);
    assert!(printed.trim().is_empty(), "sta printed:\n{printed}");

    let printed = yosys_read(&library);
    let lower = printed.to_ascii_lowercase();
    assert!(!lower.contains("warning") && !lower.contains("error"), "yosys printed:\n{printed}");
    assert!(printed.contains("Imported 1 cell types from liberty file."), "yosys printed:\n{printed}");
}

// OpenSTA must keep both groups of S: each edge of S is looked up in both, and the value of each
// comes from the group of its own sense
#[test]
fn sta_lookup_of_both_select_groups_matches_bilinear() {
    let dir = work_dir("mux_dcalc");
    let library = write_mux(&dir);
    std::fs::write(
        dir.join("top.v"),
        concat!(
            "module top (a0, a1, s, y);\n",
            "  input a0, a1, s;\n",
            "  output y;\n",
            "  sample_mux2i u1 (.A0(a0), .A1(a1), .S(s), .Y(y));\n",
            "endmodule\n",
        ),
    )
    .unwrap();
    let script = format!(
        concat!(
            "read_liberty {{{}}}\n",
            "read_verilog top.v\n",
            "link_design top\n",
            "set_input_transition 0.25 [get_ports s]\n",
            "set_load 0.012 [get_ports y]\n",
            "report_dcalc -from u1/S -to u1/Y -digits 6\n",
        ),
        library.display()
    );
    let report = sta(&dir, &script);
    let mut found = table_values(&report);
    found.sort_by(|a, b| a.0.cmp(&b.0));

    let cells = sample_mux();
    let positive = &cells[0].timing[2];
    let negative = &cells[0].timing[3];
    assert_eq!((positive.related_pin.as_str(), negative.related_pin.as_str()), ("S", "S"));
    let (ns, pf) = (1e-9, 1e-12);
    let mut expected = [
        ("S ^ -> Y ^", positive.cell_rise.as_ref()),
        ("S ^ -> Y ^", positive.rise_transition.as_ref()),
        ("S v -> Y v", positive.cell_fall.as_ref()),
        ("S v -> Y v", positive.fall_transition.as_ref()),
        ("S ^ -> Y v", negative.cell_fall.as_ref()),
        ("S ^ -> Y v", negative.fall_transition.as_ref()),
        ("S v -> Y ^", negative.cell_rise.as_ref()),
        ("S v -> Y ^", negative.rise_transition.as_ref()),
    ];
    expected.sort_by(|a, b| a.0.cmp(b.0));
    assert_eq!(found.len(), expected.len(), "sta printed:\n{report}");
    for ((arc, value), (want_arc, table)) in found.iter().zip(expected) {
        let ours = bilinear(table.unwrap(), 0.25 * ns, 0.012 * pf) / ns;
        assert_eq!(arc, want_arc, "sta printed:\n{report}");
        assert!((value - ours).abs() <= 1e-6, "{arc}: sta {value} ns, bilinear {ours} ns");
    }
}

use evenswitch::kit::cells::{Edge, Relation};
use evenswitch::kit::pending::Pending;
use evenswitch::mis::Class;
use evenswitch::mis::deck::{Run, Switching};
use evenswitch::mis::replay::{
    CASES, CellReplay, ClassResult, Compared, SkewRun, Worst, case_exclusions, check_keys, check_points, classes, compare, gate, parse_cases, plan, predict, read_cases, replay_points,
    replay_skews, same_point, worst_class, written,
};
use evenswitch::mis::select::Half;
use evenswitch::mis::table::{Factor, FactorTable, bilinear};
use evenswitch::mis::zero::{Case, K_BOUND};
use evenswitch::runs::decks::{DriveLines, EdgeLine};
use std::collections::{BTreeMap, BTreeSet};

const SLEWS: [f64; 7] = [10e-12, 23.05e-12, 53.13e-12, 122.5e-12, 282.3e-12, 650.7e-12, 1500e-12];
const LOADS: [f64; 7] = [0.5e-15, 1.418e-15, 4.021e-15, 11.40e-15, 32.33e-15, 91.69e-15, 260.0e-15];

const PARALLEL_RISE: Class = Class { relation: Relation::Parallel, output_edge: Edge::Rise };
const SERIES_FALL: Class = Class { relation: Relation::Series, output_edge: Edge::Fall };

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
}

#[test]
fn replay_points_stay_off_every_fit_probe_and_sweep_point() {
    let at = replay_points(&SLEWS, &LOADS).unwrap();
    // the fourth lies between grid slews: 650.7 ps times the cube root of 1500 / 650.7
    let third = 650.7e-12 * (1500.0f64 / 650.7).cbrt();
    let expected = [(282.3e-12, 32.33e-15), (1500e-12, 0.707e-15), (53.13e-12, 32.33e-15), (third, 0.6e-15)];
    assert_eq!(at.len(), 4);
    assert!((third * 1e12 - 859.58).abs() < 0.01);
    for (p, q) in at.iter().zip(expected) {
        assert!(near(p.0, q.0) && near(p.1, q.1), "{p:?} against {q:?}");
    }
    let taken = vec![(SLEWS[0], LOADS[0]), (SLEWS[3], LOADS[3]), (SLEWS[6], LOADS[6])];
    assert!(check_points("nand3_2", &at, &taken).is_ok());
    for &p in &at {
        let mut on = taken.clone();
        on.push(p);
        assert!(check_points("nand3_2", &at, &on).is_err(), "{p:?}");
        // one percent off in either axis is another point
        for off in [(p.0 * 1.01, p.1), (p.0, p.1 * 0.99)] {
            let mut beside = taken.clone();
            beside.push(off);
            assert!(check_points("nand3_2", &at, &beside).is_ok(), "{off:?}");
        }
    }

    // too small a grid, or a light load below the second grid load
    assert!(replay_points(&SLEWS[..6], &LOADS[..6]).is_err());
    assert!(replay_points(&SLEWS, &LOADS[..6]).is_err());
    let mut light = LOADS;
    light[1] = 0.65e-15;
    assert!(replay_points(&SLEWS, &light).is_err());
    light[1] = 0.7e-15;
    assert!(replay_points(&SLEWS, &light).is_err());
    light[1] = 0.71e-15;
    assert!(replay_points(&SLEWS, &light).is_ok());
}

#[test]
fn a_replay_deck_with_a_taken_key_fails_by_its_title() {
    let taken: BTreeSet<String> = ["3f9a", "77c0"].map(String::from).into();
    let decks = vec![
        ("mis nand3_2 A+B slew=282.3000ps load=32.33000fF skew=0.0000ps".to_string(), "a41d".to_string()),
        ("mis nand3_2 A+B slew=1500.0000ps load=0.70700fF skew=0.0000ps".to_string(), "77c0".to_string()),
    ];
    let e = check_keys("nand3_2", &decks, &taken).unwrap_err().to_string();
    assert!(e.contains(&decks[1].0), "{e}");
    assert!(!e.contains(&decks[0].0), "{e}");
    assert!(check_keys("nand3_2", &decks[..1], &taken).is_ok());
}

fn lines() -> DriveLines {
    let line = EdgeLine { delay_intercept_ps: 20.0, delay_slope_ps_per_ff: 4.0, transition_intercept_ps: 30.0, transition_slope_ps_per_ff: 8.0 };
    DriveLines { rise: line, fall: line }
}

fn case(relation: Relation, input: Edge, output: Edge) -> Case {
    Case {
        switching: Switching { pins: vec!["A".into(), "B".into()], edges: vec![input, input], side: BTreeMap::new(), output_edge: output, relation },
        group: false,
        lines: vec![lines(), lines()],
    }
}

// a 2 by 2 grid at 100 and 400 ps, 10 and 40 fF, zero skew only, every corner different
fn factor(case: usize, index: usize, class: Class) -> Factor {
    Factor {
        case,
        index,
        related: ["A", "B"][index].into(),
        class,
        half: Half::WithOrAfter,
        floor_ps: 20.0,
        skews_units: vec![0.0],
        slews_ps: vec![100.0, 400.0],
        loads_ff: vec![10.0, 40.0],
        capped: false,
        single_delay_ps: vec![vec![50.0, 80.0], vec![70.0, 110.0]],
        single_transition_ps: vec![vec![40.0, 60.0], vec![55.0, 90.0]],
        delay_shift_ps: vec![vec![vec![-10.0, -14.0], vec![-12.0, -20.0]]],
        transition_shift_ps: vec![vec![vec![-5.0, -7.0], vec![-6.0, -9.0]]],
        k: vec![vec![vec![0.8, 0.825], vec![0.829, 0.818]]],
    }
}

fn table() -> FactorTable {
    FactorTable {
        generator: "by hand".into(),
        cell: "nand3_2".into(),
        corner: "tt".into(),
        slews_ps: vec![100.0, 400.0],
        loads_ff: vec![10.0, 40.0],
        cases: vec![case(Relation::Parallel, Edge::Fall, Edge::Rise), case(Relation::Series, Edge::Rise, Edge::Fall)],
        factors: vec![factor(0, 1, PARALLEL_RISE), factor(1, 0, SERIES_FALL)],
    }
}

fn run(single_delays: [f64; 2]) -> Run {
    Run {
        slew: 175e-12,
        load: 32.5e-15,
        offsets: vec![0.0, 0.0],
        delays: vec![45e-12, 60e-12],
        transition: 52e-12,
        single_delays: single_delays.to_vec(),
        single_transitions: vec![70e-12, 72e-12],
    }
}

#[test]
fn k_at_a_replay_point_comes_from_the_paired_run_of_its_own_input() {
    let table = table();
    table.check().unwrap();
    let b = &table.factors[0];
    assert_eq!(b.index, 1);
    // the runs differ only in d_single of A, the other input
    let (first, second) = (run([70e-12, 75e-12]), run([40e-12, 75e-12]));
    let one = compare(&table, b, &first, 0.0).unwrap();
    let two = compare(&table, b, &second, 0.0).unwrap();
    assert_eq!(one, two);
    let k = first.delays[1] / first.single_delays[1];
    assert!(near(one.k.unwrap(), k), "k {:?} against {k}", one.k);
    assert!(near(one.single_delay_ps, 75.0) && near(one.delay_ps, 60.0));

    // at a quarter of the slew interval and three quarters of the load interval
    assert!(near(one.predicted_single_ps, 79.375), "{}", one.predicted_single_ps);
    assert!(near(one.predicted_delay_ps, 79.375 - 14.25), "{}", one.predicted_delay_ps);
    assert!(near(one.predicted_transition_ps, 61.5625 - 6.9375), "{}", one.predicted_transition_ps);
    let predicted_k = 65.125 / 79.375;
    assert!(near(one.predicted_k.unwrap(), predicted_k));
    assert!(near(one.k_error.unwrap(), (predicted_k - k).abs() / K_BOUND));
    let p = predict(&table, b, 175.0, 32.5, 0.0).unwrap();
    assert!(near(p.delay_ps, one.predicted_delay_ps) && near(p.single_delay_ps, one.predicted_single_ps));

    // d_single of the factor's own input does move k
    let three = compare(&table, b, &run([70e-12, 50e-12]), 0.0).unwrap();
    assert!(near(three.k.unwrap(), 60.0 / 50.0));
}

fn result(class: Class, k: Option<f64>, delay: f64, transition: f64) -> ClassResult {
    let worst = |error: f64| Worst { error, at: format!("{error} of the bound") };
    ClassResult { cell: "nand3_2".into(), class, runs: 3, k: k.map(worst), delay: worst(delay), transition: worst(transition), zero_misses: Vec::new() }
}

fn compared(class: Class, k_error: Option<f64>, delay_error: f64) -> Compared {
    Compared {
        label: "nand3_2 A with B".into(),
        class,
        slew_ps: 282.3,
        load_ff: 32.33,
        skew_units: 0.0,
        single_delay_ps: 100.0,
        delay_ps: 80.0,
        transition_ps: 60.0,
        predicted_delay_ps: 80.0,
        predicted_single_ps: 100.0,
        predicted_transition_ps: 60.0,
        k: Some(0.8),
        predicted_k: Some(0.8),
        delay_error,
        transition_error: 0.1,
        k_error,
    }
}

fn replay(results: Vec<ClassResult>) -> CellReplay {
    CellReplay {
        cell: "nand3_2".into(),
        corner: "tt".into(),
        points_ps_ff: vec![[282.3, 32.33]],
        compared: Vec::new(),
        cases: Vec::new(),
        halved: Vec::new(),
        classes: results,
        runs: 12,
        core_seconds: 6.0,
    }
}

#[test]
fn the_replay_gate_holds_each_class_to_its_bounds() {
    // the worse class in either order
    let (by_k, by_delay) = (result(PARALLEL_RISE, Some(1.3), 0.4, 0.2), result(SERIES_FALL, Some(0.2), 1.6, 0.3));
    for pair in [[by_k.clone(), by_delay.clone()], [by_delay.clone(), by_k.clone()]] {
        assert_eq!(worst_class(&pair).unwrap().class, SERIES_FALL);
    }

    // the worst k error of a class in either order
    let runs = [compared(PARALLEL_RISE, Some(0.3), 0.2), compared(PARALLEL_RISE, Some(0.9), 0.1), compared(PARALLEL_RISE, None, 0.4)];
    for order in [runs.to_vec(), runs.iter().rev().cloned().collect()] {
        let out = classes("nand3_2", &order, &[]).unwrap();
        assert_eq!(out.len(), 1);
        assert_eq!((out[0].runs, out[0].k.as_ref().unwrap().error, out[0].delay.error), (3, 0.9, 0.4));
    }

    // just past 0.05 in k, and just inside
    let past = classes("nand3_2", &[compared(SERIES_FALL, Some(0.0501 / K_BOUND), 0.2)], &[]).unwrap().remove(0);
    let inside = classes("nand3_2", &[compared(PARALLEL_RISE, Some(0.0499 / K_BOUND), 0.2)], &[]).unwrap().remove(0);
    assert!(near(past.ratio(), 1.002) && !past.passes(), "{}", past.describe());
    assert!(inside.passes(), "{}", inside.describe());

    // signoff/pending against the classes
    let replays = [replay(vec![inside, past])];
    let pending = |rows: &[&str]| Pending::parse(&rows.iter().map(|r| format!("{r} misses its k bound\n")).collect::<String>()).unwrap();
    let e = gate("tt", &replays, &pending(&[])).unwrap_err().to_string();
    assert!(e.contains("mis:tt/nand3_2/series_fall misses"), "{e}");
    let e = gate("tt", &replays, &pending(&["mis:tt/nand3_2/series_fall", "mis:tt/nand3_2/parallel_rise"])).unwrap_err().to_string();
    assert!(e.contains("mis:tt/nand3_2/parallel_rise passes"), "{e}");
    let e = gate("tt", &replays, &pending(&["mis:tt/nand3_2/series_fall", "mis:tt/nand3_2/parallel_fall"])).unwrap_err().to_string();
    assert!(e.contains("mis:tt/nand3_2/parallel_fall names no replayed class"), "{e}");
    let listed = pending(&["mis:tt/nand3_2/series_fall"]);
    gate("tt", &replays, &listed).unwrap();

    // the listed class is left out of the written table
    let table = table();
    let out = written(&table, &listed);
    assert_eq!(out.factors, vec![table.factors[0].clone()]);
    assert_eq!(written(&table, &Pending::default()), table);
}

#[test]
fn a_garbled_table_or_a_point_off_it_fails() {
    let table = table();
    let f = &table.factors[0];
    let z = &f.single_delay_ps;
    assert!(bilinear(&table.slews_ps, &table.loads_ff, z, 175.0, 32.5).is_ok());
    for (s, c) in [(401.0, 20.0), (99.0, 20.0), (200.0, 41.0), (200.0, 9.0)] {
        assert!(bilinear(&table.slews_ps, &table.loads_ff, z, s, c).is_err(), "{s} ps, {c} fF");
    }
    let off = Run { slew: 1.5e-9, ..run([70e-12, 75e-12]) };
    assert!(compare(&table, f, &off, 0.0).is_err());
    // a skew the table does not hold
    assert!(compare(&table, f, &run([70e-12, 75e-12]), 0.5).is_err());

    // a NaN in the cell of the point, also where it has no weight
    let mut nan = table.clone();
    nan.factors[0].single_delay_ps[1][0] = f64::NAN;
    assert!(compare(&nan, &nan.factors[0], &run([70e-12, 75e-12]), 0.0).is_err());
    let at_corner = Run { slew: 100e-12, load: 40e-15, ..run([70e-12, 75e-12]) };
    assert!(compare(&nan, &nan.factors[0], &at_corner, 0.0).is_err());
    let mut nan = table.clone();
    nan.factors[0].delay_shift_ps[0][1][1] = f64::NAN;
    assert!(compare(&nan, &nan.factors[0], &run([70e-12, 75e-12]), 0.0).is_err());

    // a shift table of the wrong size or skew count
    let mut short = table.clone();
    short.factors[0].delay_shift_ps[0].pop();
    assert!(short.check().is_err());
    let mut narrow = table.clone();
    narrow.factors[1].transition_shift_ps[0][1].pop();
    assert!(narrow.check().is_err());
    let mut extra = table.clone();
    extra.factors[0].delay_shift_ps.push(table.factors[0].delay_shift_ps[0].clone());
    assert!(extra.check().is_err());
}

#[test]
fn replay_skews_fall_between_the_table_skews_where_the_table_gained_theirs() {
    assert_eq!(replay_skews(&[0.0, 0.25, 0.5, 1.0]), [0.375, 0.5, 0.75, 1.0]);
    // 0.375 and 0.75 gained by the table: the midpoints below them are replayed as well
    assert_eq!(replay_skews(&[0.0, 0.25, 0.375, 0.5, 0.75, 1.0]), [0.3125, 0.375, 0.5, 0.625, 0.75, 1.0]);
    assert_eq!(replay_skews(&[0.0, -0.125, -0.25, -0.375, -0.5, -1.0]), [0.3125, 0.375, 0.5, 0.75, 1.0]);
}

fn halved(k: Option<f64>, halved_k: Option<f64>) -> evenswitch::mis::replay::Halved {
    evenswitch::mis::replay::Halved { label: "nand3_2 B with C, output fall".into(), slew_ps: 1500.0, load_ff: 0.707, step_ps: 1.2, k, halved_k, delay_move_ps: 0.01 }
}

#[test]
fn halving_the_step_holds_k_within_its_limit_in_either_direction() {
    use evenswitch::mis::replay::check_halved;
    // 0.0099 either way passes, 0.0101 either way fails and names the point
    for (a, b) in [(7.3880, 7.3979), (7.3979, 7.3880)] {
        assert!(check_halved(&[halved(Some(a), Some(b))]).is_ok(), "{a} {b}");
    }
    for (a, b) in [(7.3880, 7.3981), (7.3981, 7.3880)] {
        let e = check_halved(&[halved(None, None), halved(Some(a), Some(b))]).unwrap_err().to_string();
        assert!(e.contains("1500.0 ps, 0.707 fF"), "{e}");
    }
    // k on one side only decides nothing, and no k on either side is below the floor
    assert!(check_halved(&[halved(Some(7.39), None)]).is_err());
    assert!(check_halved(&[halved(None, Some(7.39))]).is_err());
    assert!(check_halved(&[halved(None, None)]).is_ok());
    assert!(check_halved(&[halved(Some(f64::NAN), Some(7.39))]).is_err());
    assert_eq!(halved(Some(2.0), Some(2.004)).k_move().map(|m| (m * 1e3).round()), Some(4.0));
}

const CASE: &str = r#"
[[case]]
cell = "nand3_2"
related = "A"
aggressor = "B"
output = "fall"
slew_ps = 175.0
load_ff = 32.5
skew_units = -0.25
note = "between grid points"
"#;

#[test]
fn the_committed_replay_cases_hold_the_points_between_the_sweep_lines_of_nor2_4() {
    let cases = read_cases(std::path::Path::new(CASES)).unwrap();
    for (slew, load) in [(80.67, 1.410), (122.47, 3.978)] {
        assert!(
            cases.iter().any(|c| c.cell == "nor2_4" && c.related == "B" && c.aggressor == "A" && c.output == Edge::Rise && c.slew_ps == slew && c.load_ff == load && c.skew_units == -0.125),
            "no case at {slew} ps, {load} fF"
        );
    }
    assert!(read_cases(std::path::Path::new("tests/cases/mis/no_such_file.toml")).is_err());
}

#[test]
fn a_garbled_replay_case_fails() {
    let one = parse_cases(CASE).unwrap();
    assert_eq!(one.len(), 1);
    assert_eq!((one[0].point().0, one[0].point().1), (175e-12, 32.5e-15));
    let with = |from: &str, to: &str| parse_cases(&CASE.replace(from, to));
    // a skew of one unit is the table's last, just past it is outside
    assert!(with("-0.25", "-1.0").is_ok() && with("-0.25", "1.0").is_ok());
    assert!(with("-0.25", "-1.01").is_err() && with("-0.25", "1.01").is_err());
    for (from, to) in [
        ("nand3_2", "nokit"),
        ("nand3_2", "sky130_fd_sc_hd__nand3_2"),
        ("nand3_2", "inv_8"),
        ("\"B\"", "\"A\""),
        ("\"fall\"", "\"down\""),
        ("175.0", "0.0"),
        ("32.5", "-32.5"),
        ("-0.25", "nan"),
        ("note", "source"),
        ("skew_units = -0.25\n", ""),
        ("[[case]]", "[[cases]]"),
        ("= 175.0", "175.0"),
    ] {
        assert!(with(from, to).is_err(), "{from} as {to} should fail");
    }
    // the same run twice, whatever its note
    let twice = format!("{CASE}{}", CASE.replace("between grid points", "again"));
    assert!(parse_cases(&twice).unwrap_err().to_string().contains("case 2 repeats case 1"));
    assert!(parse_cases(&format!("{CASE}{}", CASE.replace("-0.25", "-0.5"))).is_ok());
}

#[test]
fn a_replay_case_names_an_input_of_the_table_on_its_half_and_grid() {
    let mut table = table();
    table.factors[1].half = Half::WithOrBefore;
    let case = |text: &str| parse_cases(text).unwrap().remove(0);
    // nand3_2 A with B, output fall: the series factor, input 0
    assert_eq!(case(CASE).factor(&table).unwrap(), 1);
    // B with A has no series factor, nor has A with B a rising output, and 0.25 is off the half
    let swapped = CASE.replace("related = \"A\"", "related = \"X\"").replace("aggressor = \"B\"", "aggressor = \"A\"").replace("\"X\"", "\"B\"");
    for text in [swapped, CASE.replace("\"fall\"", "\"rise\""), CASE.replace("-0.25", "0.25")] {
        assert!(case(&text).factor(&table).is_err(), "{text}");
    }
    // zero skew is on either half, and just past it is off the half before
    assert!(case(&CASE.replace("-0.25", "0.0")).factor(&table).is_ok());
    assert!(case(&CASE.replace("-0.25", "-0.001")).factor(&table).is_ok());
    assert!(case(&CASE.replace("-0.25", "0.001")).factor(&table).is_err());
    // the grid's ends hold, a ten-thousandth past either end does not
    for (slew, load, inside) in [(100.0, 10.0, true), (400.0, 40.0, true), (99.99, 32.5, false), (400.04, 32.5, false), (175.0, 9.999, false), (175.0, 40.004, false)] {
        let c = case(&CASE.replace("175.0", &format!("{slew:?}")).replace("32.5", &format!("{load:?}")));
        assert_eq!(c.factor(&table).is_ok(), inside, "{slew} ps, {load} fF");
    }
}

#[test]
fn a_case_within_a_thousandth_in_log_of_a_taken_point_is_that_point() {
    // 122.47 ps and 11.22 fF as the cases file writes the sweep point 122.474 ps, 11.2201 fF
    let sweep = (122.474e-12, 11.2201e-15);
    assert!(same_point((122.47e-12, 11.22e-15), sweep) && same_point(sweep, (122.47e-12, 11.22e-15)));
    assert!(check_points("nor2_4", &[(122.47e-12, 11.22e-15)], &[sweep]).is_err());
    // a thousandth and a half off in either axis is another point
    for off in [(sweep.0 * 1.0015, sweep.1), (sweep.0, sweep.1 / 1.0015)] {
        assert!(!same_point(off, sweep) && check_points("nor2_4", &[off], &[sweep]).is_ok(), "{off:?}");
    }
    for off in [(sweep.0 * 1.0009, sweep.1), (sweep.0, sweep.1 / 1.0009)] {
        assert!(same_point(off, sweep), "{off:?}");
    }
}

#[test]
fn the_zero_skew_probes_keep_off_the_lattice_points_of_the_cases() {
    let slews = [10.0, 23.0506, 53.1329, 122.474, 282.311, 650.743, 1500.0].map(|s| s * 1e-12);
    let loads = [0.5, 1.4103, 3.9779, 11.2201, 31.6474, 89.2646, 251.78].map(|c| c * 1e-15);
    let cases = parse_cases(&format!("{}{}", CASE.replace("nand3_2", "nor2_4").replace("175.0", "80.67").replace("32.5", "1.410"), CASE.replace("175.0", "94.8"))).unwrap();
    let out = case_exclusions("nor2_4", &cases, &slews, &loads);
    // the case itself and the lattice point 80.668 ps, 1.4103 fF beside it; nand3_2's case is not
    // nor2_4's
    let lattice = ((53.1329f64 * 122.474).sqrt() * 1e-12, 1.4103e-15);
    assert_eq!(out.len(), 2, "{out:?}");
    assert!(out.contains(&(80.67e-12, 1.41e-15)) && out.iter().any(|&p| same_point(p, lattice) && p != (80.67e-12, 1.41e-15)));
    assert!(case_exclusions("nand3_2", &cases, &slews, &loads).len() == 1);
}

#[test]
fn the_replay_plan_shares_a_zero_skew_run_among_the_cases_at_one_point() {
    let mut table = table();
    table.factors[1].half = Half::WithOrBefore;
    table.factors[1].skews_units = vec![0.0, -0.25, -0.5, -1.0];
    let at = [(150e-12, 20e-15)];
    let text = format!("{CASE}{}{}", CASE.replace("-0.25", "0.0"), CASE.replace("175.0", "300.0").replace("-0.25", "-0.75"));
    let cases = parse_cases(&text).unwrap();
    let refs: Vec<_> = cases.iter().collect();
    let factors: Vec<usize> = cases.iter().map(|c| c.factor(&table).unwrap()).collect();
    let (zero, skews) = plan(&table, &at, &refs, &factors).unwrap();
    // both cases of the table at the replay point, then one zero-skew run for the two cases at
    // 175 ps and one for the case at 300 ps
    assert_eq!(zero.len(), 4);
    assert_eq!((zero[0].case, zero[0].inputs.clone(), zero[1].case, zero[1].inputs.clone()), (0, vec![0], 1, vec![1]));
    assert!(zero[0].replay_cases.is_empty() && zero[1].replay_cases.is_empty());
    assert_eq!((zero[2].replay_cases.clone(), zero[2].inputs.clone(), zero[2].slew), (vec![0, 1], vec![1], 175e-12));
    assert_eq!((zero[3].replay_cases.clone(), zero[3].inputs.clone(), zero[3].slew), (vec![2], vec![1], 300e-12));
    // the replay skews of each input on its half, then the cases' own skews and none for the
    // case at zero skew
    let after: Vec<SkewRun> = replay_skews(&[0.0]).into_iter().map(|u| SkewRun { zero: 0, factor: 0, units: u }).collect();
    let before: Vec<SkewRun> = replay_skews(&[0.0, -0.25, -0.5, -1.0]).into_iter().map(|u| SkewRun { zero: 1, factor: 1, units: -u }).collect();
    let mut expected = after;
    expected.extend(before);
    expected.push(SkewRun { zero: 2, factor: 1, units: -0.25 });
    expected.push(SkewRun { zero: 3, factor: 1, units: -0.75 });
    assert_eq!(skews, expected);
    // a case at a replay point fails
    let on = parse_cases(&CASE.replace("175.0", "150.0").replace("32.5", "20.0")).unwrap();
    assert!(plan(&table, &at, &[&on[0]], &[1]).is_err());
}

use evenswitch::kit::cells::{Edge, Sense};
use evenswitch::kit::config::{Config, TABLE_RULE};
use evenswitch::kit::pending::Pending;
use evenswitch::model::flow;
use evenswitch::model::{CellModel, Process, fit};
use evenswitch::runs::{decks, session};
use evenswitch::kit;
use std::path::PathBuf;
use std::sync::OnceLock;

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn config() -> Config {
    Config {
        pdk_root: kit::pdk_root().expect("PDK_ROOT"),
        project: project(),
        build: project().join("target/sim-tests"),
        corner: "tt".into(),
        cells: vec!["nand3_2".into()],
        jobs: 2,
        batch_points: evenswitch::runs::MAX_BATCH_POINTS,
        tables: TABLE_RULE,
    }
}

// one characterisation of nand3_2 serves every test here
fn nand3_2() -> &'static (CellModel, Process) {
    static MODEL: OnceLock<(CellModel, Process)> = OnceLock::new();
    MODEL.get_or_init(|| {
        let cfg = config();
        let models = flow::characterise(&cfg).expect("characterise nand3_2");
        let text = std::fs::read_to_string(cfg.model_dir().join("process.toml")).unwrap();
        (models.into_iter().next().unwrap(), toml::from_str(&text).unwrap())
    })
}

fn arc<'a>(m: &'a CellModel, pin: &str) -> &'a evenswitch::model::ArcModel {
    m.arcs.iter().find(|a| a.pin == pin && a.sense == Sense::Negative).unwrap()
}

// a test that misses stays in as a listed miss, with its row in signoff/pending
fn listed_miss(name: &str, misses: &[String]) {
    let pending = Pending::read(&project().join("signoff/pending")).unwrap();
    let key = format!("test:{name}");
    match (misses.is_empty(), pending.has(&key)) {
        (true, false) => {}
        (true, true) => panic!("{name} passes; remove {key} from signoff/pending"),
        (false, true) => eprintln!("listed miss {key}: {}", misses.join("; ")),
        (false, false) => panic!("{name} misses and {key} is not in signoff/pending: {}", misses.join("; ")),
    }
}

// a direct run of the arc's first side state, windowed by its fitted s0 lines as validation runs are
fn simulate(pin: &str, slew: f64, load: f64) -> evenswitch::runs::decks::Measures {
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&cfg, "nand3_2").unwrap();
    let a = &cell.arcs.iter().find(|a| a.pin == pin).unwrap();
    let window = decks::Window::Lines(arc(&nand3_2().0, pin).drive);
    let deck = decks::arc_deck(&session.templates, &cell, &session.corner, pin, a.sense, &a.side_states[0], slew, load, &window).unwrap();
    session.run(&[deck], "test run").unwrap().remove(0)
}

#[test]
fn dr1_nand3_2_a_rise_corners() {
    let (m, _) = nand3_2();
    let eval = m.edge(arc(m, "A"), Edge::Rise).unwrap();
    let mut misses = Vec::new();
    for (slew, load) in [(10e-12, 0.5e-15), (650.743e-12, 260.02e-15)] {
        let measured = simulate("A", slew, load)["cell_rise"];
        let ratio = fit::error_ratio(eval.delay(slew, load), measured);
        if ratio > 1.0 {
            misses.push(format!("{:.2} times the bound at {:.0} ps, {:.1} fF", ratio, slew * 1e12, load * 1e15));
        }
    }
    listed_miss("dr1_nand3_2_a_rise_corners", &misses);
}

#[test]
fn dr2_slew_asymptote_nand3_2_a() {
    let (m, _) = nand3_2();
    let a = arc(m, "A");
    // hand calculation: the output crosses mid-rail as the 20-80% ramp of 0.6 swing per slew passes V_M
    let vm = a.vm_v;
    assert!(vm > 0.6 && vm < 1.2, "V_M {vm} V");
    let falling_input = (0.5 - vm / 1.8) / 0.6;
    let rising_input = (vm / 1.8 - 0.5) / 0.6;
    let session = session::open(&config()).unwrap();
    let th = &session.corner.thresholds;
    let rise = fit::slope_at_large_slew(vm, 1.8, th.input_fall_pct, th.slew_span_fall(), th.slew_derate, false);
    let fall = fit::slope_at_large_slew(vm, 1.8, th.input_rise_pct, th.slew_span_rise(), th.slew_derate, true);
    assert!((rise - falling_input).abs() < 1e-9, "{rise} against {falling_input}");
    assert!((fall - rising_input).abs() < 1e-9, "{fall} against {rising_input}");
    // V_M sits below mid-rail, so a falling input reaches it late and the rising output is delayed
    assert!(rise > 0.05 && fall < -0.05);
}

#[test]
fn tau_and_p_inv_from_three_inv_1_points() {
    let (_, process) = nand3_2();
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let inv = evenswitch::kit::cells::load_cell(&cfg.pdk_root, "inv_1").unwrap();
    let a = &inv.arcs[0];
    let grid = kit::cell_grid(&cfg.pdk_root, &session.corner, "inv_1").unwrap();
    let s0 = process.s0_ps * 1e-12;
    let cin = process.inv_cin_ff * 1e-15;
    let loads = [grid.loads[0], grid.loads[3], grid.loads[6]];
    let decks: Vec<_> = loads
        .iter()
        .map(|&c| decks::arc_deck(&session.templates, &inv, &session.corner, &a.pin, a.sense, &a.side_states[0], s0, c, &decks::Window::WeakDrive).unwrap())
        .collect();
    let runs = session.run(&decks, "inv_1 by hand").unwrap();
    // slope and intercept from the raw sums, n Σxy − Σx Σy over n Σx² − (Σx)²
    let xs: Vec<f64> = loads.iter().map(|c| c / cin).collect();
    let ys: Vec<f64> = runs.iter().map(|r| 0.5 * (r["cell_rise"] + r["cell_fall"])).collect();
    let (sx, sy) = (xs.iter().sum::<f64>(), ys.iter().sum::<f64>());
    let sxy: f64 = xs.iter().zip(&ys).map(|(x, y)| x * y).sum();
    let sxx: f64 = xs.iter().map(|x| x * x).sum();
    let tau = (3.0 * sxy - sx * sy) / (3.0 * sxx - sx * sx);
    let p_inv = (sy - tau * sx) / 3.0 / tau;
    assert!((process.tau_ps - tau * 1e12).abs() < 1e-3 * process.tau_ps, "tau {} ps against {} ps", process.tau_ps, tau * 1e12);
    assert!((process.p_inv - p_inv).abs() < 1e-3 * p_inv.abs(), "p_inv {} against {p_inv}", process.p_inv);
    assert!(process.tau_ps > 5.0 && process.tau_ps < 30.0, "tau {} ps is not of a 130 nm process", process.tau_ps);
}

// the tau check on the characterisation's own inv_1 runs, then on the same runs with tau in ns
#[test]
fn tau_check_on_the_inv_1_runs() {
    let (_, process) = nand3_2();
    let rows = evenswitch::checks::tau::run(&config()).unwrap();
    let tau = rows.iter().find(|r| r.name == "tau_ps").unwrap();
    assert_eq!(tau.written, process.tau_ps);
    assert!(rows.iter().all(evenswitch::checks::tau::Row::holds));

    let cfg = batch_config("sim-tests-tau");
    std::fs::create_dir_all(cfg.model_dir()).unwrap();
    let in_ns = Process { tau_ps: process.tau_ps * 1e-3, ..process.clone() };
    std::fs::write(cfg.model_dir().join("process.toml"), toml::to_string(&in_ns).unwrap()).unwrap();
    let e = evenswitch::checks::tau::run(&cfg).unwrap_err().to_string();
    assert!(e.starts_with("tau check: tau_ps ") && e.contains(&format!("{} written", in_ns.tau_ps)), "{e}");
    assert!(e.contains(" by hand from the inv_1 runs at s0 (ratio 0.00"), "{e}");
}

#[test]
fn nand3_2_c_delay_from_g_and_p_at_an_unseen_load() {
    let (m, process) = nand3_2();
    let s0 = process.s0_ps * 1e-12;
    // 6 fF lies off the kit grid and off every probe, which sit on the grid or halfway between its lines
    let load = 6.0e-15;
    let a = arc(m, "C");
    let measured = simulate("C", s0, load);
    let tau = m.tau_ps * 1e-12;
    let predict = |edge: Edge| {
        let e = a.edges.iter().find(|e| e.edge == edge).unwrap();
        tau * (e.g_s0 * load / (a.cin_ff * 1e-15) + e.p_s0)
    };
    for (edge, name, other) in [(Edge::Rise, "cell_rise", "cell_fall"), (Edge::Fall, "cell_fall", "cell_rise")] {
        let ratio = fit::error_ratio(predict(edge), measured[name]);
        assert!(ratio <= 1.0, "{name}: {:.2} ps predicted, {:.2} ps simulated", predict(edge) * 1e12, measured[name] * 1e12);
        // the other edge's g and p would miss, so a swap is caught here
        assert!(fit::error_ratio(predict(edge), measured[other]) > 1.0, "{name} cannot tell the edges apart");
    }
}

// the alpha-power base alone, before the residual, at a point off the lattice in both axes
#[test]
fn alpha_base_of_nand3_2_b_against_a_second_run() {
    let (m, _) = nand3_2();
    let a = arc(m, "B");
    let (slew, load) = (400e-12, 20e-15);
    let measured = simulate("B", slew, load);
    for (edge, delay, transition, other) in [(Edge::Rise, "cell_rise", "rise_transition", "cell_fall"), (Edge::Fall, "cell_fall", "fall_transition", "cell_rise")] {
        let eval = m.edge(a, edge).unwrap();
        assert_eq!(eval.model.base.form(), evenswitch::model::Form::Alpha);
        let d = fit::error_ratio(eval.delay_form(slew, load), measured[delay]);
        let t = fit::error_ratio(eval.transition_form(slew, load), measured[transition]);
        assert!(d <= 1.0 && t <= 1.0, "{delay} {d:.2}, {transition} {t:.2} times the bound");
        // twice the load, or the other edge, is far outside
        assert!(fit::error_ratio(eval.delay_form(slew, 2.0 * load), measured[delay]) > 3.0, "{delay} at twice the load");
        assert!(fit::error_ratio(eval.transition_form(slew, 2.0 * load), measured[transition]) > 3.0, "{transition} at twice the load");
        assert!(fit::error_ratio(eval.delay_form(slew, load), measured[other]) > 3.0, "{delay} against {other}");
    }
}

#[test]
fn model_expansion_matches_the_lib_line_on_nand3_2() {
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let cell = evenswitch::kit::cells::load_cell(&cfg.pdk_root, "nand3_2").unwrap();
    let a = &cell.arcs[0];
    let expanded = decks::arc_deck(&session.templates, &cell, &session.corner, &a.pin, a.sense, &a.side_states[0], 53.1329e-12, 11.4022e-15, &decks::Window::WeakDrive).unwrap();
    let mut direct = expanded.clone();
    direct.batch = None;
    let combined = kit::combined_lib(&cfg.pdk_root);
    let models = session.corner.model_lines.join("\n");
    assert!(direct.text.contains(&models));
    direct.text = direct.text.replace(&models, &format!(".lib {} {}", combined.display(), session.corner.model_section));
    direct.includes = vec![combined];
    let runs = session.run(&[expanded, direct], "expansion").unwrap();
    for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
        let (x, y) = (runs[0][name], runs[1][name]);
        assert!((x - y).abs() <= 1e-3 * y.abs(), "{name}: {x:e} expanded against {y:e} by .lib");
    }
}

fn run_text(title: &str, text: String, subckt: &str, measures: Vec<&'static str>) -> evenswitch::runs::decks::Measures {
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let deck = decks::Deck {
        title: title.into(),
        kind: decks::Kind::Vm,
        text,
        subckt: subckt.into(),
        includes: kit::included_files(&session.corner.model_lines),
        measures,
        rails: Vec::new(),
        batch: None,
    };
    session.run(&[deck], title).unwrap().remove(0)
}

#[test]
fn vm_of_nand3_2_a_against_two_operating_points() {
    let (m, _) = nand3_2();
    let vm = arc(m, "A").vm_v;
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&cfg, "nand3_2").unwrap();
    let a = cell.arcs.iter().find(|a| a.pin == "A").unwrap();
    let deck = decks::vm_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_states[0]).unwrap();
    // the output is read 10 mV either side of V_M, so a wrong level or sense shows at once
    let mut text: Vec<String> = deck.text.lines().filter(|l| !l.starts_with(".dc") && !l.starts_with(".measure")).map(String::from).collect();
    let end = text.iter().position(|l| l == ".end").unwrap();
    text.insert(end, format!(".dc vin {:.4} {:.4} 0.02\n.measure dc below find v(y) at={:.4}\n.measure dc above find v(y) at={:.4}", vm - 0.01, vm + 0.01, vm - 0.01, vm + 0.01));
    let r = run_text("vm check", text.join("\n") + "\n", &cell.subckt, vec!["below", "above"]);
    eprintln!("V_M {vm:.4} V: output {:.3} V at 10 mV below, {:.3} V at 10 mV above", r["below"], r["above"]);
    assert!(r["below"] > 0.9 && r["above"] < 0.9, "V_M {vm} V: output {} V below and {} V above", r["below"], r["above"]);
    assert!(r["below"] - r["above"] < 0.5, "the output moves {} V over 20 mV", r["below"] - r["above"]);
}

#[test]
fn pin_capacitance_of_nand3_2_a_against_an_rc_charge() {
    let (m, _) = nand3_2();
    let pin = m.pins.iter().find(|p| p.pin == "A").unwrap();
    let cin = 0.5 * (pin.rise_capacitance_ff + pin.fall_capacitance_ff) * 1e-15;
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&cfg, "nand3_2").unwrap();
    let a = cell.arcs.iter().find(|a| a.pin == "A").unwrap();
    let deck = decks::pincap_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_states[0], 10e-12, 11.4022e-15).unwrap();
    // a step through 20 kΩ charges the pin: 0 to 50% takes ln 2 · R · C
    let r = 20e3;
    let mut text: Vec<String> = deck
        .text
        .lines()
        .filter(|l| !l.starts_with(".measure") && !l.starts_with("vrise "))
        .map(String::from)
        .collect();
    let end = text.iter().position(|l| l == ".end").unwrap();
    text.insert(end, format!("vin src 0 pwl(0 0 50p 0 51p 1.8)\nrin src a_rise {r}\n.measure tran t50 trig v(src) val=0.9 rise=1 targ v(a_rise) val=0.9 rise=1"));
    let run = run_text("rc check", text.join("\n") + "\n", &cell.subckt, vec!["t50"]);
    let rc = run["t50"] / (2f64.ln() * r);
    let ratio = rc / cin;
    eprintln!("pin A: {:.3} fF by charge, {:.3} fF by the RC charge", cin * 1e15, rc * 1e15);
    assert!((0.75..1.33).contains(&ratio), "pincap {:.3} fF against {:.3} fF from the RC charge", cin * 1e15, rc * 1e15);
}

// the falling edge's charge from the DC state: after a rising edge on the same copy, nor2_4 A's
// pull-up node was still moving and the charge came out 14.573 fC, against 14.665 fC from a
// single-edge deck of a review
#[test]
fn pin_charge_of_nor2_4_a_from_the_dc_state() {
    let cfg = batch_config("sim-tests-pincap-nor2_4");
    let session = session::open(&cfg).unwrap();
    let cell = evenswitch::kit::cells::load_cell(&cfg.pdk_root, "nor2_4").unwrap();
    let a = cell.arcs.iter().find(|a| a.pin == "A").unwrap();
    let deck = decks::pincap_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_states[0], 122.5e-12, 11.22e-15).unwrap();
    let fall = session.run(&[deck], "nor2_4 A pincap").unwrap()[0]["charge_fall"].abs();
    assert!((fall / 14.665e-15 - 1.0).abs() < 0.002, "charge_fall {:.3} fC", fall * 1e15);
}

fn batch_config(folder: &str) -> Config {
    let build = project().join("target").join(folder);
    let _ = std::fs::remove_dir_all(&build);
    Config { build, ..config() }
}

fn nand3_2_a_decks(session: &session::Session, points: &[(f64, f64)]) -> Vec<decks::Deck> {
    let cell = evenswitch::kit::cells::load_cell(&config().pdk_root, "nand3_2").unwrap();
    let a = cell.arcs.iter().find(|a| a.pin == "A").unwrap();
    points
        .iter()
        .map(|&(slew, load)| decks::arc_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_states[0], slew, load, &decks::Window::WeakDrive).unwrap())
        .collect()
}

// DR-16: light and heavy loads alternate and slews change, so a point that kept any of
// the previous point's stimulus would move
#[test]
fn dr16_batch_in_order_matches_single_point_decks() {
    let cfg = batch_config("sim-tests-dr16");
    let session = session::open(&cfg).unwrap();
    let points = [
        (10e-12, 0.5e-15),
        (10e-12, 91.7e-15),
        (1.5e-9, 0.5e-15),
        (282.1e-12, 260.02e-15),
        (10e-12, 91.7e-15),
        (53.13e-12, 4.0e-15),
        (650.7e-12, 32.3e-15),
        (122.5e-12, 1.42e-15),
    ];
    let decks = nand3_2_a_decks(&session, &points);
    let all: Vec<&decks::Deck> = decks.iter().collect();
    let batch = session.runner.simulate(&session.templates, &all, &cfg.build.join("batch")).unwrap();
    assert_eq!(*session.runner.processes.lock().unwrap(), 1);
    for (k, deck) in decks.iter().enumerate() {
        let single = session.runner.simulate(&session.templates, &[deck], &cfg.build.join(format!("single{k}"))).unwrap().remove(0);
        for (name, value) in &single {
            let other = batch[k][name];
            assert!((other - value).abs() <= 1e-6 * value.abs(), "{}: {name} {other:e} in the batch, {value:e} alone", deck.title);
        }
    }
}

#[test]
fn a_point_is_one_cache_entry_whichever_run_carried_it() {
    let cfg = Config { jobs: 1, ..batch_config("sim-tests-cache") };
    let session = session::open(&cfg).unwrap();
    let decks = nand3_2_a_decks(&session, &[(10e-12, 0.5e-15), (122.5e-12, 4.0e-15), (650.7e-12, 32.3e-15), (1.5e-9, 1.42e-15)]);
    let counts = || (*session.runner.simulated.lock().unwrap(), *session.runner.cached.lock().unwrap(), *session.runner.processes.lock().unwrap());

    // measured in a batch, asked for alone
    let batch = session.run(&decks[..3], "batch").unwrap();
    assert_eq!(counts(), (3, 0, 1));
    let alone = session.run(&decks[1..2], "alone").unwrap();
    assert_eq!(counts(), (3, 1, 1));
    assert_eq!(alone[0], batch[1]);

    // measured alone, then carried with others: only the new one runs
    session.run(&decks[3..4], "alone").unwrap();
    assert_eq!(counts(), (4, 1, 2));
    session.run(&decks, "batch").unwrap();
    assert_eq!(counts(), (4, 5, 2));
}

// a batch writes one subcircuit, so a point whose netlist was edited must travel alone
#[test]
fn an_edited_subcircuit_never_shares_a_batch() {
    let cfg = Config { jobs: 1, ..batch_config("sim-tests-subckt") };
    let session = session::open(&cfg).unwrap();
    let mut decks = nand3_2_a_decks(&session, &[(53.13e-12, 4.0e-15), (53.13e-12, 4.0e-15)]);
    assert!(decks[1].subckt.contains("w=650000u"));
    decks[1].subckt = decks[1].subckt.replace("w=650000u", "w=420000u");
    assert!(session.templates.batch(&[&decks[0], &decks[1]]).is_err());
    let runs = session.run(&decks, "edited").unwrap();
    assert_eq!(*session.runner.processes.lock().unwrap(), 2);
    assert!(runs[1]["cell_fall"] > 1.1 * runs[0]["cell_fall"], "{} against {}", runs[1]["cell_fall"], runs[0]["cell_fall"]);
}

// the s0 lines scaled down give windows too short for a heavy load: one ends after the output
// crossed its thresholds but short of its rail, one before its delay threshold; each run fails
// and names its point, and nothing is measured in a longer window instead
#[test]
fn a_window_too_short_for_its_edge_fails_by_name() {
    let (m, _) = nand3_2();
    let cfg = batch_config("sim-tests-window");
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&config(), "nand3_2").unwrap();
    let a = arc(m, "A");
    let shrink = |delay: f64, transition: f64| {
        let line = |l: decks::EdgeLine| decks::EdgeLine {
            delay_intercept_ps: delay * l.delay_intercept_ps,
            delay_slope_ps_per_ff: delay * l.delay_slope_ps_per_ff,
            transition_intercept_ps: transition * l.transition_intercept_ps,
            transition_slope_ps_per_ff: transition * l.transition_slope_ps_per_ff,
        };
        decks::Window::Lines(decks::DriveLines { rise: line(a.drive.rise), fall: line(a.drive.fall) })
    };
    let deck = |window: &decks::Window| {
        decks::arc_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_state, 53.1329e-12, 260.02e-15, window).unwrap()
    };
    // about 1.4 transitions past the delay: the output is near 7% of the supply, short of its rail
    let near = deck(&shrink(0.5, 0.25));
    let e = format!("{:#}", session.run(&[near.clone()], "short window").unwrap_err());
    assert!(e.contains(&near.title) && e.contains("at the end of its window"), "{e}");
    // a tenth of the delay: the delay threshold is never crossed inside the window
    let far = deck(&shrink(0.1, 0.02));
    let e = format!("{:#}", session.run(&[far.clone()], "shorter window").unwrap_err());
    assert!(e.contains(&far.title) && e.contains("failed"), "{e}");
    assert_eq!(*session.runner.simulated.lock().unwrap(), 0);

    // the fitted lines settle the same point
    assert!(session.run(&[deck(&decks::Window::Lines(a.drive))], "fitted window").is_ok());
}

// the s0 loads of the initial set ran under the weak-drive window before any line was known:
// their weak-window decks are in the characterisation's cache, and their fitted-window decks are not
#[test]
fn the_initial_s0_runs_use_the_weak_drive_window() {
    let (m, _) = nand3_2();
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&cfg, "nand3_2").unwrap();
    let a = arc(m, "A");
    let (s0, light) = (m.s0_ps * 1e-12, m.loads_ff[0] * 1e-15);
    let weak = decks::arc_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_state, s0, light, &decks::Window::WeakDrive).unwrap();
    let lines = decks::arc_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_state, s0, light, &decks::Window::Lines(a.drive)).unwrap();
    assert_ne!(session.runner.key(&lines).unwrap(), session.runner.key(&weak).unwrap());
    session.run(&[weak], "weak window at s0").unwrap();
    assert_eq!((*session.runner.cached.lock().unwrap(), *session.runner.simulated.lock().unwrap()), (1, 0));
}

// one fixed case: the product's deck against the same deck at a 0.2 ps largest step
#[test]
fn step_comparison_at_a_fixed_case() {
    let (m, _) = nand3_2();
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&cfg, "nand3_2").unwrap();
    let a = arc(m, "A");
    let (slew, load) = (528.1279e-12, 32.3341e-15);
    let t = decks::timing(&session.corner, slew, load, &decks::Window::Lines(a.drive)).unwrap();
    let fine = decks::Timing { max_step: evenswitch::study::steps::REFERENCE_STEP, ..t.clone() };
    let runs: Vec<_> = [&t, &fine]
        .into_iter()
        .map(|timing| decks::arc_deck_timed(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_state, slew, load, timing).unwrap())
        .collect();
    let measured = session.run(&runs, "step comparison").unwrap();
    let (product, reference) = (measured[0]["time_points"], measured[1]["time_points"]);
    assert!(reference > 3.0 * product, "{reference} time points at 0.2 ps against {product}");
    for measure in evenswitch::study::steps::MEASURES {
        let row = evenswitch::study::steps::row("nand3_2 A fixed case", "s0 lines", measure, &measured[0], &measured[1]).unwrap();
        assert!(row.ratio <= 1.0, "{measure}: {:e} against {:e} at 0.2 ps", row.product, row.reference);
    }
}

// one copy of the cell and one input edge from the DC state of its starting level, written
// apart from the product's template, with the product's timing and step
#[allow(clippy::too_many_arguments)]
fn edge_alone(session: &session::Session, cell: &evenswitch::kit::cells::Cell, pin: &str, sense: Sense, side: &evenswitch::kit::cells::SideState, slew: f64, load: f64, window: &decks::Window, input_rising: bool) -> decks::Deck {
    let corner = &session.corner;
    let (th, vdd) = (&corner.thresholds, corner.voltage);
    let t = decks::timing(corner, slew, load, window).unwrap();
    let output_rising = input_rising == (sense == Sense::Positive);
    let (dir, to_rail) = if output_rising { ("rise", vdd) } else { ("fall", 0.0) };
    let (from, to) = if output_rising {
        (th.slew_lower_rise_pct, th.slew_upper_rise_pct)
    } else {
        (th.slew_upper_fall_pct, th.slew_lower_fall_pct)
    };
    let out_threshold = if output_rising { th.output_rise_pct } else { th.output_fall_pct } / 100.0 * vdd;
    let (start, end, ramp, trig, vin) = if input_rising {
        (0.0, vdd, t.ramp_rise, "rise", th.input_rise_pct / 100.0 * vdd)
    } else {
        (vdd, 0.0, t.ramp_fall, "fall", th.input_fall_pct / 100.0 * vdd)
    };
    let (node, out) = (pin.to_lowercase(), cell.output.to_lowercase());
    let mut text = format!("* {} {pin} edge alone\n", cell.name);
    for line in &corner.model_lines {
        text.push_str(&format!("{line}\n"));
    }
    text.push_str(&format!(".include {}\n.temp {}\n.options method=gear reltol=1e-4 chgtol=1e-16 itl4=200\nvpwr vpwr 0 {vdd}\n", decks::SUBCKT_FILE, corner.temperature));
    for (side_pin, level) in side {
        text.push_str(&format!("v{0} {0} 0 {1}\n", side_pin.to_lowercase(), if *level { vdd } else { 0.0 }));
    }
    text.push_str(&format!("vin {node} 0 pwl(0 {start} {} {start} {} {end})\n", t.t1, t.t1 + ramp));
    text.push_str(&format!("xdut {} {}\ncload {out} 0 {load}\n", decks::port_nodes(cell).join(" "), cell.full_name));
    text.push_str(&format!(".tran {} {} 0 {}\n", t.max_step / 10.0, t.stop, t.max_step));
    text.push_str(&format!(".measure tran cell_{dir} trig v({node}) val={vin} {trig}=1 targ v({out}) val={out_threshold} {dir}=1\n"));
    text.push_str(&format!(".measure tran {dir}_transition trig v({out}) val={} {dir}=1 targ v({out}) val={} {dir}=1\n", from / 100.0 * vdd, to / 100.0 * vdd));
    text.push_str(&format!(".measure tran settled_{dir} find v({out}) at={}\n.end\n", t.stop));
    let (delay, transition, settled) = if output_rising { ("cell_rise", "rise_transition", "settled_rise") } else { ("cell_fall", "fall_transition", "settled_fall") };
    decks::Deck {
        title: format!("{} {pin} {} input {trig} alone", cell.name, decks::side_label(side)),
        // plain .measure lines, read as a DC sweep's are
        kind: decks::Kind::Vm,
        text,
        subckt: cell.subckt.clone(),
        includes: kit::included_files(&corner.model_lines),
        measures: vec![delay, transition, settled],
        rails: vec![decks::Rail { measure: settled, volts: to_rail, tolerance: decks::SETTLE_SHARE * vdd }],
        batch: None,
    }
}

// an arc state's s0 lines from its three s0 loads in the weak-drive window, as characterise takes them
fn s0_lines(session: &session::Session, cell: &evenswitch::kit::cells::Cell, pin: &str, sense: Sense, side: &evenswitch::kit::cells::SideState, s0: f64, grid: &kit::Grid) -> decks::Window {
    let loads = [grid.loads[0], grid.loads[3], grid.loads[6]];
    let weak: Vec<_> = loads
        .iter()
        .map(|&c| decks::arc_deck(&session.templates, cell, &session.corner, pin, sense, side, s0, c, &decks::Window::WeakDrive).unwrap())
        .collect();
    let runs = session.run(&weak, &format!("{} {pin} at s0", cell.name)).unwrap();
    let at_s0: Vec<_> = runs.iter().zip(loads).map(|(r, c)| session::derated(&session.corner, session::point(s0, c, r))).collect();
    decks::Window::Lines(flow::drive_lines(&at_s0).unwrap())
}

// both edges of each product run against each edge alone from its DC state; misses are named
#[allow(clippy::type_complexity)]
fn history_misses(session: &session::Session, runs: &[(&evenswitch::kit::cells::Cell, &str, Sense, &evenswitch::kit::cells::SideState, f64, f64, decks::Window)]) -> Vec<String> {
    let mut all = Vec::new();
    for &(cell, pin, sense, side, slew, load, window) in runs {
        all.push(decks::arc_deck(&session.templates, cell, &session.corner, pin, sense, side, slew, load, &window).unwrap());
        for input_rising in [true, false] {
            all.push(edge_alone(session, cell, pin, sense, side, slew, load, &window, input_rising));
        }
    }
    let measured = session.run(&all, "edges alone").unwrap();
    let mut misses = Vec::new();
    for (deck, three) in all.iter().step_by(3).zip(measured.chunks(3)) {
        for (alone, edge) in [(&three[1], 0), (&three[2], 1)] {
            for measure in evenswitch::study::steps::MEASURES.iter().filter(|m| alone.contains_key(**m)) {
                let row = evenswitch::study::steps::row(&deck.title, "s0 lines", measure, &three[0], alone).unwrap();
                if row.ratio > 1.0 {
                    misses.push(format!("{} {measure} (input edge {edge}): {:.3} ps against {:.3} ps alone from DC ({:.2} of the allowed change)", deck.title, row.product * 1e12, row.reference * 1e12, row.ratio));
                }
            }
        }
    }
    misses
}

// each output edge of the written cells' runs must match that edge alone from its DC state
#[test]
fn edges_of_the_written_cells_match_each_edge_alone() {
    let (m, _) = nand3_2();
    let cfg = batch_config("sim-tests-history");
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&config(), "nand3_2").unwrap();
    let inv = evenswitch::kit::cells::load_cell(&cfg.pdk_root, "inv_8").unwrap();
    let inv_grid = kit::cell_grid(&cfg.pdk_root, &session.corner, "inv_8").unwrap();
    let (s0, loads) = (m.s0_ps * 1e-12, m.loads_ff.iter().map(|c| c * 1e-15).collect::<Vec<_>>());

    let a = &inv.arcs[0];
    let inv_lines = s0_lines(&session, &inv, &a.pin, a.sense, &a.side_states[0], s0, &inv_grid);

    let mut runs = Vec::new();
    for slew in [10e-12, 282.3e-12, 1.5e-9] {
        for (k, &load) in [loads[0], loads[3]].iter().enumerate() {
            for arc in &m.arcs {
                runs.push((&cell, arc.pin.as_str(), arc.sense, &arc.side_state, slew, load, decks::Window::Lines(arc.drive)));
            }
            runs.push((&inv, a.pin.as_str(), a.sense, &a.side_states[0], slew, [inv_grid.loads[0], inv_grid.loads[3]][k], inv_lines));
        }
    }
    let misses = history_misses(&session, &runs);
    assert!(misses.is_empty(), "{}", misses.join("; "));
}

// DR-46: nor2_4 A with B = 0 left its pull-up node short of its DC level after a first edge, and
// the rising output that followed was 5.3% slow; from the DC state it is 50.13 ps
#[test]
fn second_edge_of_nor2_4_a_from_dc() {
    let cfg = batch_config("sim-tests-history-nor2_4");
    let session = session::open(&cfg).unwrap();
    let cell = evenswitch::kit::cells::load_cell(&cfg.pdk_root, "nor2_4").unwrap();
    let a = cell.arcs.iter().find(|a| a.pin == "A").unwrap();
    let runs = [(&cell, "A", a.sense, &a.side_states[0], 282.3e-12, 0.5e-15, decks::Window::WeakDrive)];
    let misses = history_misses(&session, &runs);
    assert!(misses.is_empty(), "{}", misses.join("; "));
    let deck = decks::arc_deck(&session.templates, &cell, &session.corner, "A", a.sense, &a.side_states[0], 282.3e-12, 0.5e-15, &decks::Window::WeakDrive).unwrap();
    let rise = session.run(&[deck], "nor2_4 A").unwrap()[0]["rise_transition"];
    assert!((rise - 50.13e-12).abs() < 0.5e-12, "rise_transition {:.2} ps", rise * 1e12);
}

// DR-47: mux2i_1 S with A0 = 1, A1 = 0 keeps a sharp output under a slow input, finer than the cap
#[test]
fn step_comparison_of_mux2i_1_s_at_a_slow_input() {
    let (_, process) = nand3_2();
    let cfg = batch_config("sim-tests-steps-mux2i_1");
    let session = session::open(&cfg).unwrap();
    let cell = evenswitch::kit::cells::load_cell(&cfg.pdk_root, "mux2i_1").unwrap();
    let grid = kit::cell_grid(&cfg.pdk_root, &session.corner, "mux2i_1").unwrap();
    let a = cell.arcs.iter().find(|a| a.pin == "S" && a.sense == Sense::Positive).unwrap();
    let side = &a.side_states[0];
    let window = s0_lines(&session, &cell, "S", a.sense, side, process.s0_ps * 1e-12, &grid);
    let (slew, load) = (grid.slews[6], grid.loads[1]);
    let t = decks::timing(&session.corner, slew, load, &window).unwrap();
    let fine = decks::Timing { max_step: evenswitch::study::steps::REFERENCE_STEP, ..t.clone() };
    let pair: Vec<_> = [&t, &fine]
        .into_iter()
        .map(|timing| decks::arc_deck_timed(&session.templates, &cell, &session.corner, "S", a.sense, side, slew, load, timing).unwrap())
        .collect();
    let measured = session.run(&pair, "mux2i_1 S steps").unwrap();
    let mut misses = Vec::new();
    for measure in evenswitch::study::steps::MEASURES {
        let row = evenswitch::study::steps::row("mux2i_1 S", "s0 lines", measure, &measured[0], &measured[1]).unwrap();
        if row.ratio > 1.0 {
            misses.push(format!("{measure} at {:.1} ps, {:.2} fF: {:.3} ps against {:.3} ps at 0.2 ps ({:.2} of the allowed change)", slew * 1e12, load * 1e15, row.product * 1e12, row.reference * 1e12, row.ratio));
        }
    }
    listed_miss("step_comparison_of_mux2i_1_s_at_a_slow_input", &misses);
}

// nor2_4 B rise through the series pull-up at the light-load bend, where the release before
// this one left the arc edge out at 1.27 times the bound; the library is read back as written
#[test]
fn nor2_4_b_rise_at_the_light_load_bend() {
    let cfg = Config { cells: vec!["nor2_4".into()], build: project().join("target/sim-tests-nor2_4"), ..config() };
    let models = flow::characterise(&cfg).expect("characterise nor2_4");
    let written = evenswitch::tables::late::write_late(&cfg, &models, &Pending::default()).unwrap();
    assert_eq!(written.len(), 1);
    let tables = evenswitch::tables::liberty_read::tables(&written[0], "sky130_fd_sc_hd__nor2_4").unwrap();
    let table = |kind: &str| tables.iter().find(|t| t.related_pin == "B" && t.kind == kind).unwrap_or_else(|| panic!("no B {kind}")).table.clone();

    // the second log third point of the kit interval from 53.1 to 122.5 ps, on the lightest load
    let session = session::open(&cfg).unwrap();
    let grid = kit::cell_grid(&cfg.pdk_root, &session.corner, "nor2_4").unwrap();
    let slew = grid.slews[2] * (grid.slews[3] / grid.slews[2]).powf(2.0 / 3.0);
    let load = grid.loads[0];
    assert!((slew * 1e12 - 92.7).abs() < 0.05 && (load * 1e15 - 0.5).abs() < 1e-9, "{slew:e}, {load:e}");

    let cell = flow::read_cell(&cfg, "nor2_4").unwrap();
    let a = cell.arcs.iter().find(|a| a.pin == "B").unwrap();
    assert_eq!(a.side_states.len(), 1);
    let state = models[0].arcs.iter().find(|s| s.pin == "B").unwrap();
    let deck = decks::arc_deck(&session.templates, &cell, &session.corner, "B", a.sense, &a.side_states[0], slew, load, &decks::Window::Lines(state.drive)).unwrap();
    let run = session::derated(&session.corner, session::point(slew, load, &session.run(&[deck], "nor2_4 B at the bend").unwrap()[0]));
    for (kind, measured) in [("cell_rise", run.cell_rise), ("rise_transition", run.rise_transition)] {
        let value = table(kind).lookup(slew, load).unwrap();
        let ratio = fit::error_ratio(value, measured);
        assert!(ratio <= 1.0, "{kind}: {:.2} ps written against ngspice {:.2} ps, {ratio:.2} times the bound", value * 1e12, measured * 1e12);
    }
}

// MIS runs of nand3_2 windowed by the s0 lines of the characterised model
fn mis_runs(sw: &evenswitch::mis::deck::Switching, slew: f64, load: f64, offsets: &[&[f64]]) -> (session::Session, Vec<decks::Deck>, Vec<evenswitch::mis::deck::Run>) {
    let cfg = config();
    let model = &nand3_2().0;
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&cfg, "nand3_2").unwrap();
    let window = evenswitch::mis::run_window(&session.corner, &cell, model, sw, load).unwrap();
    let decks: Vec<decks::Deck> = offsets
        .iter()
        .map(|o| evenswitch::mis::deck::mis_deck(&session.templates, &cell, &session.corner, sw, slew, load, o, &window).unwrap())
        .collect();
    let measured = session.run(&decks, "mis test runs").unwrap();
    let runs = offsets
        .iter()
        .zip(&measured)
        .map(|(o, m)| evenswitch::mis::deck::read_run(&session.corner, sw, slew, load, o, m).unwrap())
        .collect();
    (session, decks, runs)
}

fn nand3_2_pair(related: &str, aggressor: &str, relation: evenswitch::kit::cells::Relation) -> evenswitch::mis::deck::Switching {
    nand3_2();
    let cell = flow::read_cell(&config(), "nand3_2").unwrap();
    let pair = cell.pairs.iter().find(|p| p.related == related && p.aggressor == aggressor && p.relation == relation).unwrap();
    evenswitch::mis::deck::Switching::pair(pair)
}

// shared architecture, MIS model: nand3_2 A with B at s0 and 4 fF, parallel rise, k near 0.78
// at zero skew, and the output slower when B trails A by the slew than when both switch together
#[test]
fn mis_skew_sign_on_nand3_2_a_with_b() {
    nand3_2();
    let sw = nand3_2_pair("A", "B", evenswitch::kit::cells::Relation::Parallel);
    let (slew, load) = (53.1329e-12, 4.02083e-15);
    let (_, _, runs) = mis_runs(&sw, slew, load, &[&[0.0, 0.0], &[0.0, slew]]);
    let k = runs[0].delays[0] / runs[0].single_delays[0];
    assert!((k - 0.78).abs() < 0.03, "k {k:.3}: {:.2} ps with B against {:.2} ps alone", runs[0].delays[0] * 1e12, runs[0].single_delays[0] * 1e12);
    assert!(runs[0].delays[0] < runs[1].delays[0], "{:.2} ps at zero skew, {:.2} ps with B a slew later", runs[0].delays[0] * 1e12, runs[1].delays[0] * 1e12);
    // the crossing of B is the slew after A's, so its delay is A's less the slew
    assert!((runs[1].delays[1] - (runs[1].delays[0] - slew)).abs() < 0.05e-12, "{:e} {:e}", runs[1].delays[1], runs[1].delays[0]);
}

// the same skew with the inputs listed the other way round in the deck: the delay from A must
// not change, and a swapped pin would move it by the skew
#[test]
fn a_swept_mis_delay_against_the_inputs_swapped_in_the_deck() {
    nand3_2();
    let forward = nand3_2_pair("A", "B", evenswitch::kit::cells::Relation::Parallel);
    let backward = evenswitch::mis::deck::Switching {
        pins: vec!["B".into(), "A".into()],
        edges: vec![forward.edges[1], forward.edges[0]],
        ..forward.clone()
    };
    // a sweep point: the middle slew and load, half a unit of A's d_single + s
    let (slew, load) = (122.474e-12, 11.4022e-15);
    let (_, _, zero) = mis_runs(&forward, slew, load, &[&[0.0, 0.0]]);
    let skew = 0.5 * (zero[0].single_delays[0] + slew);
    let (_, _, a) = mis_runs(&forward, slew, load, &[&[0.0, skew]]);
    let (_, _, b) = mis_runs(&backward, slew, load, &[&[0.0, -skew]]);
    let tolerance = 0.05e-12;
    assert!(skew > 50.0 * tolerance);
    assert!((a[0].delays[0] - b[0].delays[1]).abs() < tolerance, "from A {:e} and {:e}", a[0].delays[0], b[0].delays[1]);
    assert!((a[0].delays[1] - b[0].delays[0]).abs() < tolerance, "from B {:e} and {:e}", a[0].delays[1], b[0].delays[0]);
    assert!((a[0].transition - b[0].transition).abs() < tolerance);
    assert!((a[0].single_delays[0] - b[0].single_delays[1]).abs() < tolerance);
}

// DR-17's point, nand3_2 B with C at 1.5 ns and 0.5 fF, series fall at zero skew, where k is
// near 10: halving the largest step of the rule moves k by less than 0.01
#[test]
fn mis_k_step_sensitivity_at_one_sweep_point() {
    nand3_2();
    let sw = nand3_2_pair("B", "C", evenswitch::kit::cells::Relation::Series);
    let (slew, load) = (1.5e-9, 0.5e-15);
    let (session, decks, runs) = mis_runs(&sw, slew, load, &[&[0.0, 0.0]]);
    let measured = session.run(&decks, "mis step").unwrap().remove(0);
    let step = decks::edge_step(&decks[0], &measured).unwrap().unwrap_or(decks[0].batch.as_ref().unwrap().timing.max_step);
    let halved = session.templates.restep(&decks[0], 0.5 * step).unwrap();
    let m = session.run(&[halved], "mis step halved").unwrap().remove(0);
    let fine = evenswitch::mis::deck::read_run(&session.corner, &sw, slew, load, &[0.0, 0.0], &m).unwrap();
    for k in 0..2 {
        let coarse_k = runs[0].delays[k] / runs[0].single_delays[k];
        let fine_k = fine.delays[k] / fine.single_delays[k];
        assert!(coarse_k > 5.0, "k {coarse_k:.3} is not the steep case of DR-17");
        assert!((coarse_k - fine_k).abs() < evenswitch::mis::K_STEP_LIMIT, "input {k}: k {coarse_k:.4} at {:.3} ps, {fine_k:.4} at half", step * 1e12);
    }
}

// nand3_2 A, B and C falling together at zero skew, listed C, A, B in the second deck: every
// pin's delay and the transition must not move, and the group is faster than any pin alone
#[test]
fn mis_group_delay_with_the_inputs_permuted_in_the_deck() {
    let (model, _) = nand3_2();
    let cfg = config();
    let session = session::open(&cfg).unwrap();
    let cell = flow::read_cell(&cfg, "nand3_2").unwrap();
    let groups = evenswitch::kit::cells::parallel_groups(&cell.inputs, &cell.truth).unwrap();
    let group = groups.iter().find(|g| g.pins.len() == 3 && g.output_edge == Edge::Rise).unwrap();
    assert_eq!(group.pins, ["A", "B", "C"]);
    assert!(group.edges.iter().all(|&e| e == Edge::Fall) && group.side_state.is_empty());
    let forward = evenswitch::mis::deck::Switching {
        pins: group.pins.clone(),
        edges: group.edges.clone(),
        side: group.side_state.clone(),
        output_edge: group.output_edge,
        relation: evenswitch::kit::cells::Relation::Parallel,
    };
    let order = [2, 0, 1];
    let permuted = evenswitch::mis::deck::Switching {
        pins: order.iter().map(|&k| forward.pins[k].clone()).collect(),
        edges: order.iter().map(|&k| forward.edges[k]).collect(),
        ..forward.clone()
    };

    // off the sweep's slews and loads
    let (slew, load) = (282.3e-12, 32.33e-15);
    let offsets = [0.0; 3];
    let decks: Vec<decks::Deck> = [&forward, &permuted]
        .iter()
        .map(|sw| {
            let lines = evenswitch::mis::alone_lines(&cell, model, sw).unwrap();
            let window = evenswitch::mis::lines_window(&session.corner, &lines, load).unwrap();
            evenswitch::mis::deck::mis_deck(&session.templates, &cell, &session.corner, sw, slew, load, &offsets, &window).unwrap()
        })
        .collect();
    let measured = session.run(&decks, "nand3_2 group permuted").unwrap();
    let a = evenswitch::mis::deck::read_run(&session.corner, &forward, slew, load, &offsets, &measured[0]).unwrap();
    let b = evenswitch::mis::deck::read_run(&session.corner, &permuted, slew, load, &offsets, &measured[1]).unwrap();

    let close = |x: f64, y: f64| (x - y).abs() <= (0.2e-12f64).max(0.005 * y.abs());
    for (k, pin) in forward.pins.iter().enumerate() {
        let j = permuted.pins.iter().position(|p| p == pin).unwrap();
        eprintln!(
            "{pin}: {:.3} ps in A, B, C and {:.3} ps in C, A, B; alone {:.3} and {:.3} ps",
            a.delays[k] * 1e12,
            b.delays[j] * 1e12,
            a.single_delays[k] * 1e12,
            b.single_delays[j] * 1e12
        );
        assert!(close(a.delays[k], b.delays[j]), "{pin}: {:e} against {:e}", a.delays[k], b.delays[j]);
        // the copies alone tell the pins apart, where the group's delays are all alike
        assert!(close(a.single_delays[k], b.single_delays[j]), "{pin} alone: {:e} against {:e}", a.single_delays[k], b.single_delays[j]);
        assert!(a.delays[k] < a.single_delays[k] && b.delays[j] < b.single_delays[j], "{pin}: the group is not faster than {pin} alone");
    }
    eprintln!("transition {:.3} ps in A, B, C and {:.3} ps in C, A, B", a.transition * 1e12, b.transition * 1e12);
    assert!(close(a.transition, b.transition), "transition {:e} against {:e}", a.transition, b.transition);
}

// the written factor table of nor2_4's series rise, replayed in ngspice at its replay points and
// the replay cases of its classes; each skew of the table is on the side where both inputs are
// needed, so a skew of the wrong sign delays the output by about the skew
#[test]
fn mis_replay_of_the_committed_nor2_4_table() {
    let cfg = Config { cells: vec!["nor2_4".into()], ..config() };
    let session = session::open(&cfg).unwrap();
    let cell = evenswitch::kit::cells::load_cell(&cfg.pdk_root, "nor2_4").unwrap();
    let table = evenswitch::mis::table::FactorTable::read(&project().join("tests/cases/mis/nor2_4.factors.toml")).unwrap();
    assert!(!table.factors.is_empty(), "the committed table holds no input");
    // the written table leaves the listed classes out, and with them their cases
    let mut cases = evenswitch::mis::replay::read_cases(&project().join(evenswitch::mis::replay::CASES)).unwrap();
    cases.retain(|c| c.cell == "nor2_4" && table.factors.iter().any(|f| f.related == c.related && table.cases[f.case].switching.output_edge == c.output));
    assert!(cases.iter().filter(|c| c.skew_units != 0.0).count() >= 2, "the nor2_4 series rise cases are gone");
    let replay = evenswitch::mis::replay::replay_cell(&session, &cell, &table, &cases, &[], &[], &std::collections::BTreeSet::new()).unwrap();
    for c in &replay.classes {
        eprintln!("{} {}: {} runs, {}", c.cell, c.class.name(), c.runs, c.describe());
    }
    for c in &replay.classes {
        assert!(c.passes(), "{} {} misses: {}", c.cell, c.class.name(), c.describe());
    }
}

use evenswitch::cells::*;
use evenswitch::decks::*;
use evenswitch::kit;
use evenswitch::runs::Runner;
use std::collections::BTreeMap;

fn main() -> anyhow::Result<()> {
    let root = kit::pdk_root()?;
    let corner = kit::load_corner(&root, "tt")?;
    let grid = kit::cell_grid(&root, &corner, "nand3_2")?;
    let net = std::fs::read_to_string(kit::cell_netlist(&root))?;
    let start = net.find(".subckt sky130_fd_sc_hd__nand3_2 ").unwrap();
    let end = start + net[start..].find(".ends").unwrap() + 5;
    let cell = Cell {
        name: "nand3_2".into(), full_name: "sky130_fd_sc_hd__nand3_2".into(),
        ports: "A B C VGND VNB VPB VPWR Y".split(' ').map(String::from).collect(),
        inputs: vec!["A".into(), "B".into(), "C".into()], output: "Y".into(), pg_pins: vec![], truth: vec![],
        function: String::new(), arcs: vec![], pairs: vec![], area_um2: 0.0, subckt: net[start..end].to_string() + "\n",
    };
    let t = Templates::load(std::path::Path::new("templates"))?;
    let mut side = BTreeMap::new();
    side.insert("B".to_string(), true);
    side.insert("C".to_string(), true);
    let runner = Runner::new(std::path::Path::new("build"), 8)?;
    let mut decks = vec![];
    for s in &grid.slews { for c in &grid.loads {
        decks.push(arc_deck(&t, &cell, &corner, "A", Sense::Negative, &side, *s, *c)?);
    }}
    decks.push(pincap_deck(&t, &cell, &corner, "A", Sense::Negative, &side, grid.slews[2], grid.loads[0])?);
    decks.push(vm_deck(&t, &cell, &corner, "A", Sense::Negative, &side)?);
    std::fs::write("/tmp/deck0.sp", &decks[0].text)?;
    let r = runner.run_all(&decks, "scratch")?;
    let mut i = 0;
    for s in &grid.slews { for c in &grid.loads {
        let m = &r[i]; i += 1;
        println!("{:8.1} {:8.2} {:9.2} {:9.2} {:9.2} {:9.2}", s*1e12, c*1e15, m["cell_rise"]*1e12, m["cell_fall"]*1e12, m["rise_transition"]*1e12, m["fall_transition"]*1e12);
    }}
    println!("{:?}\n{:?}", r[i], r[i+1]);
    use evenswitch::fit::*;
    let n = grid.loads.len();
    let at = |a: usize, b: usize, k: &str| r[a * n + b][k];
    let s0i = 2usize; let s0 = grid.slews[s0i];
    let last = grid.slews.len() - 1; let mid = n / 2;
    let train = [(s0i, 0), (s0i, mid), (s0i, n - 1), (last, 0), (last, mid), (last, n - 1), (0, 0)];
    let vm = r[i + 1]["vm"];
    for (k, rising_in, tk) in [("cell_rise", false, "rise_transition"), ("cell_fall", true, "fall_transition")] {
        let xs: Vec<f64> = [0, mid, n - 1].iter().map(|&j| grid.loads[j]).collect();
        let ys: Vec<f64> = [0, mid, n - 1].iter().map(|&j| at(s0i, j, k)).collect();
        let (sl, ic) = line_fit(&xs, &ys)?;
        let yt: Vec<f64> = [0, mid, n - 1].iter().map(|&j| at(s0i, j, tk)).collect();
        let (slt, ict) = line_fit(&xs, &yt)?;
        let shifts: Vec<Sample> = train.iter().filter(|p| p.0 != s0i).map(|&(a, b)| Sample { slew: grid.slews[a], load: grid.loads[b], value: at(a, b, k) - (ic + sl * grid.loads[b]) }).collect();
        let tshifts: Vec<Sample> = train.iter().filter(|p| p.0 != s0i).map(|&(a, b)| Sample { slew: grid.slews[a], load: grid.loads[b], value: at(a, b, tk) - (ict + slt * grid.loads[b]) }).collect();
        let m_inf = slope_at_large_slew(vm, 1.8, 50.0, 0.6, 1.0, rising_in);
        let cf = ClosedForm::fit(s0, &shifts, Some(m_inf), None)?;
        let ct = ClosedForm::fit_held(s0, &tshifts, None, Some(0.0), None)?;
        println!("{k}: {:?}\n  {:?}", cf, ct);
        let mut worst = (0.0f64, 0, 0); let mut worst_t = (0.0f64, 0, 0);
        for a in 0..grid.slews.len() { let mut line = String::new(); for b in 0..n {
            let pred = ic + sl * grid.loads[b] + cf.offset(grid.slews[a], grid.loads[b]);
            let e = error_ratio(pred, at(a, b, k));
            let predt = ict + slt * grid.loads[b] + ct.offset(grid.slews[a], grid.loads[b]);
            let et = error_ratio(predt, at(a, b, tk));
            line += &format!(" {:5.2}/{:5.2}", e, et);
            if e > worst.0 { worst = (e, a, b); } if et > worst_t.0 { worst_t = (et, a, b); }
        } println!("{line}"); }
        println!("worst delay {:?} transition {:?}", worst, worst_t);
    }
    println!("core s {}", runner.core_seconds.lock().unwrap());
    Ok(())
}

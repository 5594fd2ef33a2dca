//! The independent bench of the layout figures (reports/<cell>.json "layout",
//! written by src/bench/parasitics.rs): each figure found again by
//! simulation, with nothing of the report's code.
//!
//! - The circuit: the C cards of the cell's extraction at tt, and nothing
//!   else. The transistors are removed, not kept with grounded terminals: their
//!   gate, overlap and junction capacitances come from the kit's models, are
//!   not in the extraction's wiring figure, and would be counted in the charge
//!   (and the models take seconds to load). Removing them is one rule: keep the
//!   cards of the .subckt whose name begins with C, drop every other card.
//! - Every node is renamed n<i> (Magic's names hold `#` and differ by case,
//!   which ngspice folds) and held by its own voltage source v<i>; SPICE's node
//!   0 stays the ground and has no source.
//! - One transient: in window k the source of signal net k ramps 0 -> 1 V while
//!   every other node stays at 0 V. The charge each source delivers over the
//!   ramp (integrated current) is, at 1 V, a capacitance: the ramped source's
//!   own charge is the net's total; the charge into the complement rail's
//!   source is the pair's coupling; the charge into the ground nodes' sources
//!   (the cell's ground pin, Magic's substrate VSUBS), plus what no source took
//!   (it went into node 0), is the capacitance to ground.
//! - The area: the prBoundary (235/4) of the cell in its GDS, read by KLayout
//!   (the report reads it with gds21).
//!
//! The comparison is within spec [tolerance].independent_sim_rel of the
//! bench's figure, or within half the report's last decimal (a figure the
//! report rounds to zero).

use super::compare::Pair;
use super::run;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The extraction the report reads: tt.
pub const CORNER: &str = "tt";
/// Each signal's window (s): the ramp starts 0.1 ns in and lasts 1 ns; the
/// charge is integrated over the first 1.5 ns; the source returns to 0 V before
/// the next window.
pub const WINDOW_S: f64 = 2e-9;
const RAMP_AT_S: f64 = 0.1e-9;
const RAMP_S: f64 = 1e-9;
const CHARGE_TO_S: f64 = 1.5e-9;
const STEP_S: f64 = 10e-12;
/// Half the last decimal the report prints: capacitances (fF) and area (um2).
pub const FF_RESOLUTION: f64 = 0.5e-5;
pub const AREA_RESOLUTION: f64 = 0.5e-4;

/// The layout figures as the bench finds them (fF, um2).
#[derive(Debug, Clone, PartialEq)]
pub struct LayoutMeasured {
    pub cell: String,
    pub area_um2: f64,
    /// net -> (to ground, total)
    pub nets: BTreeMap<String, (f64, f64)>,
    /// (rail, complement) -> coupling
    pub couplings: Vec<(String, String, f64)>,
}

/// The dual-rail pairs of the spec's [[cell]] (inputs, then outputs, each with
/// its complement) and the nodes that count as ground, written from the
/// report's definitions (reports/<cell>.md, "Layout parasitics").
pub fn signals(spec: &crate::spec::Spec, cell: &str) -> Result<(Vec<(String, String)>, Vec<String>)> {
    let e = spec.cell(cell).with_context(|| format!("{}: the spec lists no cell {cell}", crate::paths::spec().display()))?;
    let sfx = &spec.library.complement_suffix;
    let mut pairs: Vec<(String, String)> = e.inputs.iter().map(|i| (i.clone(), format!("{i}{sfx}"))).collect();
    pairs.extend(e.outputs.keys().map(|o| (o.clone(), format!("{o}{sfx}"))));
    Ok((pairs, vec![spec.library.ground_pin.clone(), "VSUBS".to_string()]))
}

/// The circuit the bench simulates: the .subckt's pins and its C cards with
/// every node renamed (n<i>, 0 kept).
#[derive(Debug, Clone, PartialEq)]
pub struct CapCircuit {
    /// node names in order of first appearance (pins first); index i is n<i>
    pub nodes: Vec<String>,
    /// C cards as ngspice text
    pub cards: Vec<String>,
}

impl CapCircuit {
    pub fn index(&self, name: &str) -> Option<usize> {
        self.nodes.iter().position(|n| n == name)
    }
}

/// Keeps the C cards of `.subckt cell` (the transistors and every other card
/// are dropped) and renames their nodes. `what` names the file in errors.
pub fn cap_circuit(text: &str, cell: &str, what: &str) -> Result<CapCircuit> {
    let mut in_cell = false;
    let mut found = false;
    let mut nodes: Vec<String> = Vec::new();
    let mut cards = Vec::new();
    let mut last_was_header = false;
    let id = |n: &str, nodes: &mut Vec<String>| -> String {
        if n == "0" {
            return "0".into();
        }
        let i = nodes.iter().position(|x| x == n).unwrap_or_else(|| {
            nodes.push(n.to_string());
            nodes.len() - 1
        });
        format!("n{i}")
    };
    for (i, line) in text.lines().enumerate() {
        // what follows a `$` is a comment (Magic writes `$ **FLOATING`)
        let l = line.split('$').next().unwrap_or("");
        let w: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = w.first() else { continue };
        if !in_cell {
            if first.eq_ignore_ascii_case(".subckt") && w.get(1) == Some(&cell) {
                in_cell = true;
                found = true;
                last_was_header = true;
                for p in w[2..].iter().filter(|p| !p.contains('=')) {
                    id(p, &mut nodes);
                }
            }
            continue;
        }
        if first.starts_with('+') {
            if last_was_header {
                for p in l.trim_start()[1..].split_whitespace().filter(|p| !p.contains('=')) {
                    id(p, &mut nodes);
                }
                continue;
            }
            bail!("{what}: line {}: a continued card inside .subckt {cell}: the bench reads one card a line", i + 1);
        }
        last_was_header = false;
        if first.eq_ignore_ascii_case(".ends") {
            return if nodes.is_empty() { bail!("{what}: .subckt {cell} has no pins") } else { Ok(CapCircuit { nodes, cards }) };
        }
        if first.starts_with(['C', 'c']) {
            if w.len() != 4 {
                bail!("{what}: line {}: '{}' is not C<name> <node> <node> <value>", i + 1, l.trim());
            }
            let (a, b) = (id(w[1], &mut nodes), id(w[2], &mut nodes));
            cards.push(format!("c{} {a} {b} {}", cards.len(), w[3]));
        }
    }
    if found {
        bail!("{what}: .subckt {cell} has no .ends")
    }
    bail!("{what}: no .subckt {cell}")
}

/// The deck: the cards, a source on every node, one window per ramped node
/// (indices into `c.nodes`), and a charge measurement of every source in
/// every window, printed as o_q<k>_<i> (coulombs, at 1 V: farads).
pub fn deck(title: &str, c: &CapCircuit, ramped: &[usize]) -> String {
    let mut o = String::new();
    writeln!(o, "* {title}").unwrap();
    for card in &c.cards {
        writeln!(o, "{card}").unwrap();
    }
    for i in 0..c.nodes.len() {
        match ramped.iter().position(|&r| r == i) {
            Some(k) => {
                let t0 = k as f64 * WINDOW_S;
                let (a, b, d) = (t0 + RAMP_AT_S, t0 + RAMP_AT_S + RAMP_S, t0 + WINDOW_S - RAMP_AT_S);
                writeln!(o, "v{i} n{i} 0 pwl(0 0 {a:.6e} 0 {b:.6e} 1 {c:.6e} 1 {d:.6e} 0)", c = t0 + CHARGE_TO_S + RAMP_AT_S).unwrap();
            }
            None => writeln!(o, "v{i} n{i} 0 0").unwrap(),
        }
    }
    writeln!(o, ".control\ntran {STEP_S:e} {:e}", ramped.len().max(1) as f64 * WINDOW_S).unwrap();
    for (k, _) in ramped.iter().enumerate() {
        let t0 = k as f64 * WINDOW_S;
        for i in 0..c.nodes.len() {
            writeln!(o, "meas tran q{k}_{i} integ i(v{i}) from={t0:.6e} to={:.6e}", t0 + CHARGE_TO_S).unwrap();
            writeln!(o, "let o_q{k}_{i} = q{k}_{i}\nprint o_q{k}_{i}").unwrap();
        }
    }
    writeln!(o, "let o_end = 1\nprint o_end\n.endc\n.end").unwrap();
    o
}

/// The figures from a run's charges: for ramped node k (index r), total =
/// -q(k, r) (the source delivers the charge: its current is negative),
/// coupling to m = q(k, m), ground = the ground nodes' charges plus what went
/// into node 0 (total minus every source's charge but its own).
pub fn fold(r: &run::Results, c: &CapCircuit, ramped: &[usize], pairs: &[(String, String)], ground: &[String]) -> Result<(BTreeMap<String, (f64, f64)>, Vec<(String, String, f64)>)> {
    let ff = 1e15;
    let mut nets = BTreeMap::new();
    for (k, &ri) in ramped.iter().enumerate() {
        let q = |i: usize| r.get(&format!("q{k}_{i}"));
        let total = -q(ri)?;
        let mut others = 0.0;
        let mut to_ground = 0.0;
        for i in (0..c.nodes.len()).filter(|&i| i != ri) {
            others += q(i)?;
            if ground.contains(&c.nodes[i]) {
                to_ground += q(i)?;
            }
        }
        let into_node_0 = total - others;
        nets.insert(c.nodes[ri].clone(), ((to_ground + into_node_0) * ff, total * ff));
    }
    let mut couplings = Vec::new();
    for (a, b) in pairs {
        let (ka, ib) = (ramped.iter().position(|&x| Some(x) == c.index(a)), c.index(b));
        let (Some(k), Some(i)) = (ka, ib) else { bail!("{}: pair {a}/{b} was not measured", r.log) };
        couplings.push((a.clone(), b.clone(), r.get(&format!("q{k}_{i}"))? * ff));
    }
    Ok((nets, couplings))
}

/// The area (um2) of the prBoundary (235/4) of `cell` in `gds`, by KLayout.
pub fn klayout_area(gds: &Path, cell: &str, dir: &Path) -> Result<f64> {
    const SCRIPT: &str = "import sys\nimport klayout.db as db\nly = db.Layout()\nly.read(sys.argv[1])\n\
        c = ly.cell(sys.argv[2])\nif c is None:\n    sys.exit('no cell ' + sys.argv[2])\nli = ly.find_layer(235, 4)\n\
        b = None if li is None else c.dbbox_per_layer(li)\nif b is None or b.empty():\n    sys.exit('no prBoundary 235/4 in ' + sys.argv[2])\n\
        print('o_area_um2 = %.9f' % (b.width() * b.height()))\n";
    let py = crate::flow::klayout::klayout_python()?;
    std::fs::write(dir.join("area.py"), SCRIPT)?;
    let out = std::process::Command::new(py)
        .arg("area.py")
        .arg(gds)
        .arg(cell)
        .current_dir(dir)
        .output()
        .context("cannot start the Python with the klayout module")?;
    let text = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
    std::fs::write(dir.join("area.log"), &text)?;
    if !out.status.success() {
        bail!("{}: KLayout could not read the area: {}", gds.display(), text.trim());
    }
    text.lines()
        .find_map(|l| l.strip_prefix("o_area_um2 = "))
        .and_then(|v| v.trim().parse().ok())
        .with_context(|| format!("{}: KLayout printed no area ({})", gds.display(), dir.join("area.log").display()))
}

/// Measures the layout figures of `cell` (its GDS, its extraction at tt) in
/// the run folder `dir`: one ngspice run and one KLayout read. `pairs` and
/// `ground` as signals() gives them (any other cell: its own).
pub fn measure_with(cell: &str, gds: &Path, netlist: &Path, pairs: &[(String, String)], ground: &[String], dir: &Path) -> Result<LayoutMeasured> {
    let what = netlist.display().to_string();
    let text = std::fs::read_to_string(netlist).with_context(|| format!("{what}: cannot read the extraction"))?;
    let c = cap_circuit(&text, cell, &what)?;
    let mut ramped = Vec::new();
    for (a, b) in pairs {
        for n in [a, b] {
            ramped.push(c.index(n).with_context(|| format!("{what}: .subckt {cell} has no pin {n}"))?);
        }
    }
    let r = run::ngspice(dir, &deck(&format!("independent bench: layout capacitance of {cell}"), &c, &ramped))?;
    let (nets, couplings) = fold(&r, &c, &ramped, pairs, ground)?;
    Ok(LayoutMeasured { cell: cell.to_string(), area_um2: klayout_area(gds, cell, dir)?, nets, couplings })
}

/// A library cell's figures: build/gds/<cell>.gds and the extraction at tt
/// given, in build/runs/indep/layout/<cell>. The extraction's header must name
/// the tt corner's Magic style.
pub fn measure(cell: &str, netlist: &Path) -> Result<LayoutMeasured> {
    let spec = crate::spec::Spec::load()?;
    let want = spec.rc_style(CORNER)?;
    let text = std::fs::read_to_string(netlist).with_context(|| format!("{}: cannot read the extraction", netlist.display()))?;
    let style = text
        .lines()
        .take_while(|l| l.starts_with('*'))
        .find_map(|l| l.split_once("with style ").map(|x| x.1.split([',', ' ']).next().unwrap_or("").to_string()));
    if style.as_deref() != Some(want) {
        bail!("{}: not an extraction in the {CORNER} style {want} (header names {style:?})", netlist.display());
    }
    let (pairs, ground) = signals(&spec, cell)?;
    let dir = crate::paths::run_dir("indep", &format!("layout/{cell}"))?;
    measure_with(cell, &crate::paths::gds(cell), netlist, &pairs, &ground, &dir)
}

/// Every layout figure of a report (its "layout" member) beside the bench's:
/// the area, each net's ground and total capacitance, each pair's coupling.
/// Keys: layout/area_um2, layout/<net>/c_ground_ff, layout/<net>/c_total_ff,
/// layout/<rail>-<complement>/coupling_ff. Errors name what the report lacks.
pub fn report_pairs(report: &serde_json::Value, what: &str, m: &LayoutMeasured) -> Result<Vec<Pair>> {
    let l = report.get("layout").with_context(|| format!("{what}: no \"layout\" section (make parasitics CELL={})", m.cell))?;
    let num = |v: &serde_json::Value, k: &str, at: &str| v[k].as_f64().with_context(|| format!("{what}: layout {at} has no number \"{k}\""));
    let mut v = vec![Pair { key: "layout/area_um2".into(), claimed: num(l, "area_um2", "")?, measured: m.area_um2 }];
    let nets = l["nets"].as_array().with_context(|| format!("{what}: layout has no \"nets\" list"))?;
    for (net, (g, t)) in &m.nets {
        let e = nets.iter().find(|e| e["net"].as_str() == Some(net)).with_context(|| format!("{what}: layout lists no net {net}"))?;
        v.push(Pair { key: format!("layout/{net}/c_ground_ff"), claimed: num(e, "c_ground_ff", net)?, measured: *g });
        v.push(Pair { key: format!("layout/{net}/c_total_ff"), claimed: num(e, "c_total_ff", net)?, measured: *t });
    }
    let pairs = l["pairs"].as_array().with_context(|| format!("{what}: layout has no \"pairs\" list"))?;
    for (a, b, c) in &m.couplings {
        let e = pairs
            .iter()
            .find(|e| e["rail"].as_str() == Some(a) && e["complement"].as_str() == Some(b))
            .with_context(|| format!("{what}: layout lists no pair {a}/{b}"))?;
        v.push(Pair { key: format!("layout/{a}-{b}/coupling_ff"), claimed: num(e, "coupling_ff", &format!("{a}/{b}"))?, measured: *c });
    }
    Ok(v)
}

/// The gate: within `rel` of the bench's figure, or within half the report's
/// last decimal.
pub fn agrees(p: &Pair, rel: f64) -> bool {
    let floor = if p.key.ends_with("area_um2") { AREA_RESOLUTION } else { FF_RESOLUTION };
    (p.claimed - p.measured).abs() <= floor || super::compare::agrees(p.claimed, p.measured, rel)
}

/// The bench's run folder for a cell (for messages).
pub fn run_folder(cell: &str) -> PathBuf {
    crate::paths::build().join("runs").join("indep").join("layout").join(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "* x\n.subckt c A A_N\n+ X X_N VGND\nX0 VGND A_N X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
        C0 X X_N 0.4f\nc1 x X 1f $ **FLOATING\nC2 a_1_2# X 0\nC3 X 0 2e-18\n.ends\n.subckt other B\nC0 B 0 1f\n.ends\n";

    #[test]
    fn only_the_c_cards_stay_with_their_nodes_renamed() {
        let c = cap_circuit(NET, "c", "n.spice").unwrap();
        // pins first (continued header too), then the nodes of the cards; case kept apart
        assert_eq!(c.nodes, ["A", "A_N", "X", "X_N", "VGND", "x", "a_1_2#"]);
        assert_eq!(c.cards, ["c0 n2 n3 0.4f", "c1 n5 n2 1f", "c2 n6 n2 0", "c3 n2 0 2e-18"]);
        assert!(format!("{:#}", cap_circuit(NET, "d", "n.spice").unwrap_err()).contains("no .subckt d"));
        assert!(format!("{:#}", cap_circuit(".subckt c A\nC0 A 0\n.ends\n", "c", "n.spice").unwrap_err()).contains("line 2"));
        assert!(cap_circuit(".subckt c A\nC0 A 0 1f\n", "c", "n.spice").is_err());
        assert!(cap_circuit(".subckt c A\nC0 A 0\n+ 1f\n.ends\n", "c", "n.spice").is_err());
    }

    #[test]
    fn the_deck_ramps_each_signal_in_its_window_and_measures_every_source() {
        let c = cap_circuit(NET, "c", "n.spice").unwrap();
        let d = deck("t", &c, &[2, 3]);
        assert!(d.contains("v2 n2 0 pwl(0 0 1.000000e-10 0 1.100000e-9 1 1.600000e-9 1 1.900000e-9 0)"), "{d}");
        assert!(d.contains("v3 n3 0 pwl(0 0 2.100000e-9 0"), "{d}");
        assert!(d.contains("v4 n4 0 0\n") && d.contains("tran 1e-11 4e-9"));
        assert!(d.contains("meas tran q1_6 integ i(v6) from=2.000000e-9 to=3.500000e-9"), "{d}");
        assert_eq!(d.matches("\nmeas tran").count(), 2 * 7);
        assert!(d.trim_end().ends_with("print o_end\n.endc\n.end"));
    }

    #[test]
    fn charges_fold_into_ground_total_and_coupling() {
        let c = cap_circuit(NET, "c", "n.spice").unwrap();
        // ramp X (n2): 0.4 fF to X_N, 1 fF to x, 0.002 fF into node 0, 0.3 fF to VGND
        let mut v = BTreeMap::new();
        for i in 0..7 {
            v.insert(format!("q0_{i}"), 0.0);
            v.insert(format!("q1_{i}"), 0.0);
        }
        v.insert("q0_2".into(), -(0.4 + 1.0 + 0.002 + 0.3) * 1e-15);
        v.insert("q0_3".into(), 0.4e-15);
        v.insert("q0_5".into(), 1.0e-15);
        v.insert("q0_4".into(), 0.3e-15);
        v.insert("q1_3".into(), -0.4e-15);
        v.insert("q1_2".into(), 0.4e-15);
        let r = run::Results { values: v, log: "l".into(), usage: vec![], cpu_s: None };
        let (nets, cp) = fold(&r, &c, &[2, 3], &[("X".into(), "X_N".into())], &["VGND".into(), "VSUBS".into()]).unwrap();
        let (g, t) = nets["X"];
        assert!((g - 0.302).abs() < 1e-9 && (t - 1.702).abs() < 1e-9, "{g} {t}");
        let (g, t) = nets["X_N"];
        assert!(g.abs() < 1e-9 && (t - 0.4).abs() < 1e-9, "{g} {t}");
        assert!(cp.len() == 1 && cp[0].0 == "X" && cp[0].1 == "X_N" && (cp[0].2 - 0.4).abs() < 1e-9, "{cp:?}");
    }

    #[test]
    fn report_pairs_by_name_and_the_gate_with_its_floor() {
        let m = LayoutMeasured {
            cell: "c".into(),
            area_um2: 19.4208,
            nets: [("X".to_string(), (0.8, 1.5)), ("X_N".to_string(), (0.82, 1.4))].into_iter().collect(),
            couplings: vec![("X".into(), "X_N".into(), 0.0)],
        };
        let rep = serde_json::json!({"layout": {"area_um2": 19.4208,
            "nets": [{"net": "X_N", "c_ground_ff": 0.82, "c_total_ff": 1.4}, {"net": "X", "c_ground_ff": 0.8, "c_total_ff": 1.5}],
            "pairs": [{"rail": "X", "complement": "X_N", "coupling_ff": 0.000004}]}});
        let p = report_pairs(&rep, "r.json", &m).unwrap();
        assert_eq!(p.len(), 6);
        assert!(p.iter().all(|p| agrees(p, 0.05)), "{p:?}");
        let x = p.iter().find(|p| p.key == "layout/X/c_total_ff").unwrap();
        assert_eq!((x.claimed, x.measured), (1.5, 1.5));
        // past the floor on a zero coupling, past 5 % on a figure
        let past = Pair { key: "layout/X-X_N/coupling_ff".into(), claimed: 0.000006, measured: 0.0 };
        assert!(!agrees(&past, 0.05));
        assert!(!agrees(&Pair { key: "layout/X/c_ground_ff".into(), claimed: 0.8 * 1.0501, measured: 0.8 }, 0.05));
        assert!(agrees(&Pair { key: "layout/X/c_ground_ff".into(), claimed: 0.8 * 1.0499, measured: 0.8 }, 0.05));
        // a report without the section, or without a net, is an error naming it
        assert!(format!("{:#}", report_pairs(&serde_json::json!({"points": []}), "r.json", &m).unwrap_err()).contains("make parasitics"));
        let mut short = rep.clone();
        short["layout"]["nets"].as_array_mut().unwrap().remove(0);
        assert!(format!("{:#}", report_pairs(&short, "r.json", &m).unwrap_err()).contains("no net X_N"));
    }
}

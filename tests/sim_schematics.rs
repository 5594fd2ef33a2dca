//! Each logic cell's hand schematic computes its [[cell]] function: every
//! input vector held on the dual-rail inputs while the cell's power-clock
//! rises, with the kit's models at tt, 27 C. At the crest the output whose
//! function is true follows the clock (spec [swing] high) and its complement
//! stays near ground (spec [swing] low). One ngspice run for every cell with
//! a schematic, the schematic itself as the netlist (no layout involved).

use rotary_slice::flow::ngspice::{self, Deck, Meas, Models};
use rotary_slice::kit::Kit;
use rotary_slice::spec::{CellEntry, Spec};
use rotary_slice::{paths, spice};
use std::collections::BTreeMap;

/// The [[cell]]s of the spec that have a hand schematic.
fn cells_with_schematic(spec: &Spec) -> Vec<&CellEntry> {
    spec.cells.iter().filter(|c| paths::schematic(&c.name).exists()).collect()
}

/// Every assignment of the cell's inputs (true rails), input 0 the slowest.
fn vectors(c: &CellEntry) -> Vec<BTreeMap<String, bool>> {
    let n = c.inputs.len();
    (0..1u32 << n)
        .map(|v| c.inputs.iter().enumerate().map(|(i, name)| (name.clone(), v >> (n - 1 - i) & 1 == 1)).collect())
        .collect()
}

#[test]
fn each_schematic_computes_its_function_at_the_crest() {
    let spec = Spec::load().unwrap();
    let kit = Kit::find(&spec.kit.name).unwrap();
    let lib = &spec.library;
    let sfx = &lib.complement_suffix;
    let cells = cells_with_schematic(&spec);
    for want in ["rs_ecrl_buf_1", "rs_ecrl_and2_1", "rs_ecrl_or2_1"] {
        assert!(cells.iter().any(|c| c.name == want), "schematics/{want}.spice missing");
    }
    let amp = spec.power_clock.amplitude_v;
    let f = spec.power_clock.frequency_hz;
    let period = 1.0 / f;
    // Phase 0: amp/2 * (1 - cos(2 pi f t)); the crest of the second cycle.
    let crest = 1.5 * period;
    let mut circuit = vec![
        format!("VPC pc 0 SIN({} {} {f} 0 0 -90)", amp / 2.0, amp / 2.0),
        format!("VPB vpb 0 {}", spec.power_clock.well_bias_v),
        "VGND vgnd 0 0".to_string(),
    ];
    let mut meas = Vec::new();
    // (measurement name, cell, vector, rail, expected high)
    let mut expect = Vec::new();
    for c in &cells {
        let sub = spice::read_cell(&paths::schematic(&c.name), &c.name).unwrap();
        assert_eq!(sub.pins, c.pins(lib), "schematics/{}.spice: pins", c.name);
        for (k, v) in vectors(c).iter().enumerate() {
            let tag = format!("{}_{k}", c.name);
            let mut conns = Vec::new();
            for i in &c.inputs {
                let (t, f) = if v[i] { (amp, 0.0) } else { (0.0, amp) };
                circuit.push(format!("V{tag}_{i} {tag}_{i} 0 {t}"));
                circuit.push(format!("V{tag}_{i}n {tag}_{i}n 0 {f}"));
                conns.push(format!("{tag}_{i}"));
                conns.push(format!("{tag}_{i}n"));
            }
            for (o, _) in c.output_functions() {
                let high = c.eval(&o, v).unwrap();
                for (node, rail_high, rail) in [(format!("{tag}_{o}"), high, o.clone()), (format!("{tag}_{o}n"), !high, format!("{o}{sfx}"))] {
                    // a fanout-of-one-like load on each rail
                    circuit.push(format!("C{node} {node} 0 2f"));
                    let name = format!("v_{node}");
                    meas.push(Meas::FindAt { name: name.clone(), expr: format!("v({node})"), at_s: crest });
                    expect.push((name, c.name.clone(), v.clone(), rail, rail_high));
                    conns.push(node);
                }
            }
            conns.extend(["pc".to_string(), "vpb".to_string(), "vgnd".to_string()]);
            circuit.push(format!("X{tag} {} {}", conns.join(" "), c.name));
        }
    }
    let deck = Deck {
        title: "every hand schematic at every input vector".into(),
        models: Models::of_kit(&kit, "tt").unwrap(),
        temp_c: 27.0,
        includes: cells.iter().map(|c| paths::schematic(&c.name)).collect(),
        circuit,
        tran_step_s: 0.1e-9,
        tran_stop_s: crest + 1e-9,
        tran_max_step_s: 0.2e-9,
        meas,
        meas_optional: vec![],
        wrdata: vec![],
        control: vec![],
        expect: vec![],
    };
    let dir = paths::run_dir("test-sim", "schematics").unwrap();
    let out = ngspice::run(&dir, &deck).unwrap();
    let hi = spec.swing.ecrl_high_min_frac * amp;
    let lo = spec.swing.ecrl_low_max_frac * amp;
    let mut bad = Vec::new();
    for (name, cell, v, rail, high) in &expect {
        let got = out.get(name).unwrap();
        println!("{cell} {v:?}: {rail} = {got:.3} V (want {})", if *high { "high" } else { "low" });
        if (*high && got < hi) || (!*high && got > lo) {
            bad.push(format!("{cell} {v:?}: {rail} = {got:.3} V, want {} (run {})", if *high { format!(">= {hi:.2}") } else { format!("<= {lo:.2}") }, dir.display()));
        }
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

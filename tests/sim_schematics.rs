//! Each logic cell's hand schematic computes its [[cell]] function: every
//! input vector on the dual-rail inputs as the phase before drives them (the
//! high rail follows that phase's clock, a quarter period ahead, and falls
//! back while this cell's clock reaches its crest), after a cycle of the
//! complement vector (each output must first be pulled down from where
//! recovery left it). At the crest the output whose function is true follows
//! the clock (spec [swing] high) and its complement stays near ground (spec
//! [swing] low). At tt 27 C and at the cold slow point, ss -40 C, where the
//! three-high stacks of the full adder are weakest. One ngspice run per point
//! for every cell with a schematic, the schematic itself as the netlist (no
//! layout involved).

mod support;
use rotary_slice::flow::ngspice::{self, Deck, Meas, Models};
use rotary_slice::kit::Kit;
use rotary_slice::spec::{CellEntry, Spec};
use rotary_slice::{paths, spice};
use std::collections::BTreeMap;

/// The logic [[cell]]s of the spec that have a hand schematic.
fn cells_with_schematic(spec: &Spec) -> Vec<&CellEntry> {
    spec.cells.iter().filter(|c| c.is_logic() && paths::schematic(&c.name).exists()).collect()
}

/// Every assignment of the cell's inputs (true rails), input 0 the slowest.
fn vectors(c: &CellEntry) -> Vec<BTreeMap<String, bool>> {
    let n = c.inputs.len();
    (0..1u32 << n)
        .map(|v| c.inputs.iter().enumerate().map(|(i, name)| (name.clone(), v >> (n - 1 - i) & 1 == 1)).collect())
        .collect()
}

/// A rail at the crest is where it must be: at least `hi` when its function
/// is true, at most `lo` when false (spec [swing], of the amplitude).
fn at_level(v: f64, high: bool, hi: f64, lo: f64) -> bool {
    if high {
        v >= hi
    } else {
        v <= lo
    }
}

/// The gate on both sides and of both kinds of rail: 1 mV past each limit fails.
#[test]
fn a_rail_1mv_past_the_swing_limits_fails() {
    let spec = Spec::load().unwrap();
    let amp = spec.power_clock.amplitude_v;
    let (hi, lo) = (spec.swing.ecrl_high_min_frac * amp, spec.swing.ecrl_low_max_frac * amp);
    assert!(at_level(hi, true, hi, lo) && !at_level(hi - 1e-3, true, hi, lo));
    assert!(at_level(lo, false, hi, lo) && !at_level(lo + 1e-3, false, hi, lo));
}

/// The schematics at one process corner and temperature; returns the misses.
fn schematics_at(corner: &str, temp_c: f64) -> Vec<String> {
    schematics_with(corner, temp_c, None)
}

/// `schematics_at`, with one cell's schematic replaced by `planted` (cell,
/// file defining a subckt of the same name), e.g. a damaged copy.
fn schematics_with(corner: &str, temp_c: f64, planted: Option<(&str, std::path::PathBuf)>) -> Vec<String> {
    let spec = Spec::load().unwrap();
    let kit = Kit::find(&spec.kit.name).unwrap();
    let lib = &spec.library;
    let sfx = &lib.complement_suffix;
    let cells = cells_with_schematic(&spec);
    for want in rotary_slice::library::drawn_logic(&spec) {
        assert!(cells.iter().any(|c| c.name == want.name), "schematics/{}.spice missing", want.name);
    }
    let amp = spec.power_clock.amplitude_v;
    let f = spec.power_clock.frequency_hz;
    let period = 1.0 / f;
    // The cell on phase 1: amp/2 * (1 - cos(2 pi f t - 90 deg)); its inputs
    // from phase 0, a quarter period ahead. The complement vector during the
    // first period, the vector after it; the cell's crest in the second period.
    let crest = period + 0.75 * period;
    let mut circuit = vec![
        format!("VPC0 pc0 0 SIN({} {} {f} 0 0 -90)", amp / 2.0, amp / 2.0),
        format!("VPC1 pc1 0 SIN({} {} {f} 0 0 -180)", amp / 2.0, amp / 2.0),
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
                // The rail that is high follows phase 0; the other stays at ground.
                let (t, n) = if v[i] { (1, 0) } else { (0, 1) };
                circuit.push(format!("B{tag}_{i} {tag}_{i} 0 V = v(pc0) * (time < {period:e} ? {n} : {t})"));
                circuit.push(format!("B{tag}_{i}n {tag}_{i}n 0 V = v(pc0) * (time < {period:e} ? {t} : {n})"));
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
            conns.extend(["pc1".to_string(), "vpb".to_string(), "vgnd".to_string()]);
            circuit.push(format!("X{tag} {} {}", conns.join(" "), c.name));
        }
    }
    let deck = Deck {
        title: format!("every hand schematic at every input vector, {corner} {temp_c} C"),
        models: Models::of_kit(&kit, corner).unwrap(),
        temp_c,
        includes: cells
            .iter()
            .map(|c| match &planted {
                Some((name, file)) if *name == c.name => file.clone(),
                _ => paths::schematic(&c.name),
            })
            .collect(),
        circuit,
        tran_step_s: 0.1e-9,
        tran_stop_s: crest + 1e-9,
        tran_max_step_s: 0.2e-9,
        meas,
        meas_optional: vec![],
        wrdata: vec![],
        control: vec![],
        expect: vec![],
        more_temps_c: vec![],
    };
    let tag = planted.as_ref().map_or(String::new(), |(n, _)| format!("-planted-{n}"));
    let dir = paths::run_dir("test-sim", &format!("schematics-{corner}-{temp_c}{tag}")).unwrap();
    let out = ngspice::run(&dir, &deck).unwrap();
    let hi = spec.swing.ecrl_high_min_frac * amp;
    let lo = spec.swing.ecrl_low_max_frac * amp;
    let mut bad = Vec::new();
    for (name, cell, v, rail, high) in &expect {
        let got = out.get(name).unwrap();
        println!("{corner} {temp_c} C {cell} {v:?}: {rail} = {got:.3} V (want {})", if *high { "high" } else { "low" });
        if !at_level(got, *high, hi, lo) {
            bad.push(format!("{corner} {temp_c} C {cell} {v:?}: {rail} = {got:.3} V, want {} (run {})", if *high { format!(">= {hi:.2}") } else { format!("<= {lo:.2}") }, dir.display()));
        }
    }
    bad
}

#[test]
fn each_schematic_computes_its_function_at_the_crest_tt_27c() {
    let bad = schematics_at("tt", 27.0);
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

#[test]
fn each_schematic_computes_its_function_at_the_crest_ss_cold() {
    let bad = schematics_at("ss", -40.0);
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

/// A planted fault of the request: the XOR2 with its input A's true and
/// complement rails exchanged inside the cell (an XNOR) must fail, at every
/// input vector, on both output rails.
#[test]
fn the_xor2_with_its_a_rails_exchanged_fails() {
    let cell = "rs_ecrl_xor2_1";
    let text = std::fs::read_to_string(paths::schematic(cell)).unwrap();
    let mut sub = spice::read_cell(&paths::schematic(cell), cell).unwrap();
    let mut swapped = 0;
    for d in sub.devices.iter_mut() {
        match d.g.as_str() {
            "A" => d.g = "A_N".into(),
            "A_N" => d.g = "A".into(),
            _ => continue,
        }
        swapped += 1;
    }
    assert_eq!(swapped, 4, "{text}");
    let dir = paths::run_dir("test-sim", "planted-xor2-a-rails").unwrap();
    let file = dir.join(format!("{}.spice", support::bug::name("xor_rails_exchanged", cell)));
    let mut deck = support::bug::header(support::bug::Syntax::Spice, "XOR input A's true and complement rails exchanged at every gate", "tests/sim_schematics.rs");
    deck.push_str(&format!(".subckt {} {}\n", sub.name, sub.pins.join(" ")));
    for d in &sub.devices {
        deck.push_str(&format!("{} {} {} {} {} {} w={} l={}\n", d.name, d.d, d.g, d.s, d.b, d.model, d.w_um, d.l_um));
    }
    deck.push_str(&format!(".ends {}\n", sub.name));
    std::fs::write(&file, deck).unwrap();
    let bad = schematics_with("tt", 27.0, Some((cell, file)));
    let missed: Vec<&String> = bad.iter().filter(|m| m.contains(cell)).collect();
    // 4 vectors x 2 rails, and no other cell disturbed.
    assert_eq!(missed.len(), 8, "{}", bad.join("\n"));
    assert_eq!(bad.len(), 8, "{}", bad.join("\n"));
}

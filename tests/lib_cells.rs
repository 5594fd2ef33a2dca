//! The library against the spec's [[cell]] list (tests/fixtures/spec.toml):
//! each built cell's schematic, Verilog ports and Liberty pins and pg_pins are
//! the list's, its Verilog model computes the list's function at every input
//! vector (iverilog), and the cells still to come are counted in UNMET.md.

use rotary_slice::charz::vcheck::{preprocess, read_model};
use rotary_slice::spec::{CellEntry, Spec};
use rotary_slice::unmet::{Better, Figure};
use rotary_slice::views::liberty::Library;
use rotary_slice::{cells, library, paths, spice};
use std::collections::BTreeMap;

/// The logic cells built with every view (layout, Liberty, Verilog, chain):
/// the drawn ones the characterizer applies to.
fn built(spec: &Spec) -> Vec<&CellEntry> {
    library::drawn_logic(spec).into_iter().filter(|c| rotary_slice::charz::released(c)).collect()
}

/// The pins and their directions that a cell's views must have, without the
/// pg pins (VPB, VGND).
fn logic_pins(spec: &Spec, c: &CellEntry) -> Vec<(String, String)> {
    let lib = &spec.library;
    c.pins(lib)
        .into_iter()
        .filter(|p| *p != lib.well_bias_pin && *p != lib.ground_pin)
        .map(|p| {
            let base = p.strip_suffix(lib.complement_suffix.as_str()).unwrap_or(&p).to_string();
            let dir = if c.outputs.contains_key(&base) { "output" } else { "input" };
            (p, dir.to_string())
        })
        .collect()
}

/// The logic cells the library draws (a superset of the built ones).
fn drawn(spec: &Spec) -> Vec<&CellEntry> {
    library::drawn_logic(spec)
}

#[test]
fn schematics_and_generator_pins_are_the_lists() {
    let spec = Spec::load().unwrap();
    assert!(!built(&spec).is_empty(), "no built cell");
    for c in drawn(&spec) {
        let sub = spice::read_cell(&paths::schematic(&c.name), &c.name).unwrap();
        assert_eq!(sub.pins, c.pins(&spec.library), "schematics/{}.spice", c.name);
        let g = cells::cell_spec(&c.name).unwrap();
        assert_eq!(g.pins.iter().map(|p| p.0.clone()).collect::<Vec<_>>(), c.pins(&spec.library), "generator of {}", c.name);
    }
    // a cell the spec does not list is refused by name
    let e = cells::cell_spec("rs_ecrl_nosuch_1").err().expect("an unlisted cell");
    assert!(format!("{e:#}").contains("rs_ecrl_nosuch_1") && format!("{e:#}").contains("rs_ecrl_buf_1"), "{e:#}");
}

#[test]
fn verilog_ports_are_the_lists() {
    let spec = Spec::load().unwrap();
    for c in built(&spec) {
        let path = paths::verilog(&c.name);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let mut want = logic_pins(&spec, c);
        let m = read_model(&preprocess(&text, &[]), &c.name).unwrap();
        let mut got = m.ports.clone();
        want.sort();
        got.sort();
        assert_eq!(got, want, "{}: ports", path.display());
        let m = read_model(&preprocess(&text, &["USE_POWER_PINS"]), &c.name).unwrap();
        let mut got: Vec<String> = m.ports.iter().map(|p| p.0.clone()).collect();
        let mut want: Vec<String> = c.pins(&spec.library);
        got.sort();
        want.sort();
        assert_eq!(got, want, "{}: ports under USE_POWER_PINS", path.display());
    }
}

#[test]
fn liberty_pins_and_pg_pins_are_the_lists() {
    let spec = Spec::load().unwrap();
    for corner in &spec.corners.ci {
        for &t in &spec.corners.temperatures_c {
            let path = paths::liberty(corner, t);
            let lib = Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"));
            for c in built(&spec) {
                let cell = lib.cell(&c.name).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
                let mut got: Vec<(String, String)> = cell.pins.iter().map(|p| (p.name.clone(), p.direction.clone())).collect();
                let mut want = logic_pins(&spec, c);
                got.sort();
                want.sort();
                assert_eq!(got, want, "{} cell {}: pins", path.display(), c.name);
                let pc = cell.pin(&spec.library.power_clock_pin).unwrap();
                assert!(pc.clock, "{}: PC is a clock pin", path.display());
                let mut pg: Vec<&str> = cell.pg_pins.iter().map(|p| p.0.as_str()).collect();
                pg.sort();
                let mut want_pg = vec![spec.library.well_bias_pin.as_str(), spec.library.ground_pin.as_str()];
                want_pg.sort();
                assert_eq!(pg, want_pg, "{} cell {}: pg_pins", path.display(), c.name);
            }
        }
    }
}

/// A testbench that applies every input vector as a valid dual-rail datum at
/// the nominal ECRL timing of phase 0 (inputs rise a quarter period before
/// PC's rising edge and fall a quarter period after it) and prints the
/// outputs just before the inputs fall.
fn function_bench(spec: &Spec, c: &CellEntry) -> (String, Vec<BTreeMap<String, bool>>) {
    let clk = &spec.sdc.ecrl_clocks[0];
    let t = spec.sdc.clock_period_ns;
    let lib = &spec.library;
    let n = c.inputs.len();
    let vectors: Vec<BTreeMap<String, bool>> =
        (0..1usize << n).map(|k| c.inputs.iter().enumerate().map(|(i, p)| (p.clone(), k >> i & 1 == 1)).collect()).collect();
    let pins = c.pins(lib);
    let mut s = String::from("`timescale 1ns / 1ps\nmodule tb;\n");
    for p in &pins {
        let outp = logic_pins(spec, c).iter().any(|(q, d)| q == p && d == "output");
        if *p == lib.well_bias_pin || *p == lib.ground_pin {
            continue;
        }
        s.push_str(&format!("  {} {};\n", if outp { "wire" } else { "reg" }, p.to_lowercase()));
    }
    let conns: Vec<String> = pins
        .iter()
        .filter(|p| **p != lib.well_bias_pin && **p != lib.ground_pin)
        .map(|p| format!(".{p}({})", p.to_lowercase()))
        .collect();
    s.push_str(&format!("  {} dut ({});\n  initial begin\n", c.name, conns.join(", ")));
    let pc = lib.power_clock_pin.to_lowercase();
    s.push_str(&format!("    {pc} = 0;\n"));
    for i in &c.inputs {
        s.push_str(&format!("    {} = 0; {}{} = 0;\n", i.to_lowercase(), i.to_lowercase(), lib.complement_suffix.to_lowercase()));
    }
    for (k, v) in vectors.iter().enumerate() {
        let t0 = k as f64 * t;
        let rise = t0 + clk.rise_ns;
        // the datum: from a quarter period before PC's rise to a quarter after
        s.push_str(&format!("    #({:.3} - $realtime);\n", rise - t / 4.0));
        for (p, b) in v {
            let (tr, cm) = (p.to_lowercase(), format!("{}{}", p.to_lowercase(), lib.complement_suffix.to_lowercase()));
            s.push_str(&format!("    {tr} = {}; {cm} = {};\n", u8::from(*b), u8::from(!*b)));
        }
        s.push_str(&format!("    #({rise:.3} - $realtime) {pc} = 1;\n"));
        s.push_str(&format!("    #({:.3} - $realtime);\n", rise + t / 4.0 - 0.5));
        let outs: Vec<String> = c
            .output_functions()
            .iter()
            .flat_map(|(o, _)| [o.to_lowercase(), format!("{}{}", o.to_lowercase(), lib.complement_suffix.to_lowercase())])
            .collect();
        let fmt = outs.iter().map(|_| "%b").collect::<Vec<_>>().join(" ");
        s.push_str(&format!("    $display(\"V {k} {fmt}\", {});\n", outs.join(", ")));
        s.push_str(&format!("    #({:.3} - $realtime);\n", rise + t / 4.0));
        for p in &c.inputs {
            s.push_str(&format!("    {} = 0; {}{} = 0;\n", p.to_lowercase(), p.to_lowercase(), lib.complement_suffix.to_lowercase()));
        }
        s.push_str(&format!("    #({:.3} - $realtime) {pc} = 0;\n", rise + t / 2.0));
    }
    s.push_str("    $display(\"END\");\n    $finish;\n  end\nendmodule\n");
    (s, vectors)
}

#[test]
fn verilog_models_compute_the_lists_functions() {
    let spec = Spec::load().unwrap();
    for c in built(&spec) {
        let dir = paths::run_dir("test-lib", &format!("function_{}", c.name)).unwrap();
        let (tb, vectors) = function_bench(&spec, c);
        std::fs::write(dir.join("tb.v"), &tb).unwrap();
        let out = std::process::Command::new("iverilog")
            .args(["-g2012", "-gspecify", "-o", "tb.vvp", "tb.v"])
            .arg(paths::verilog(&c.name))
            .current_dir(&dir)
            .output()
            .expect("iverilog on PATH");
        let log = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success() && !log.to_lowercase().contains("warning"), "iverilog:\n{log}");
        let out = std::process::Command::new("vvp").args(["-n", "tb.vvp"]).current_dir(&dir).output().expect("vvp on PATH");
        let log = String::from_utf8_lossy(&out.stdout).to_string();
        assert!(log.contains("END"), "vvp:\n{log}");
        let mut seen = 0;
        for l in log.lines().filter(|l| l.starts_with("V ")) {
            let w: Vec<&str> = l.split_whitespace().collect();
            let k: usize = w[1].parse().unwrap();
            for (i, (o, _)) in c.output_functions().iter().enumerate() {
                let want = c.eval(o, &vectors[k]).unwrap();
                let (t, n) = (w[2 + 2 * i], w[3 + 2 * i]);
                assert_eq!((t, n), (if want { ("1", "0") } else { ("0", "1") }), "{}: {o} at {:?}", c.name, vectors[k]);
            }
            seen += 1;
        }
        assert_eq!(seen, vectors.len(), "vvp printed {seen} of {} vectors:\n{log}", vectors.len());
    }
}

/// How far the library is from its list: one figure, the count of listed
/// cells that are built with every view of their kind (UNMET.md
/// `library-cells-built` until all are): the built logic cells and the tap.
#[test]
fn listed_cells_built() {
    let spec = Spec::load().unwrap();
    let n = built(&spec).len() + usize::from(library::tap(&spec).map(library::is_drawn).unwrap_or(false));
    let f = Figure::new("library-cells-built", Better::Higher, "cells").point("built", n as f64, spec.cells.len() as f64);
    rotary_slice::unmet::judge(&f).unwrap();
}

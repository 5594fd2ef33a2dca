//! The characterizer: ngspice runs on the extracted netlist that write the Liberty tables.
//!
//! `characterize` renders one deck per (corner, temperature) into a run folder
//! of its own (deck.rs), runs it with our own runner (run.rs) and folds the
//! printed results into `Measured`; `liberty` turns that into the Liberty
//! model (views::liberty). Definitions of every figure: docs/liberty.md.

pub mod deck;
pub mod run;
pub mod vcheck;

use crate::views::liberty::{Cell, Library, Pin, Table, Timing};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const CELL: &str = "rs_ecrl_buf_1";
/// The cell's pins in the schematic's order, and the deck's node for each.
pub const PINS: [(&str, &str); 7] =
    [("A", "a"), ("A_N", "an"), ("X", "x"), ("X_N", "xn"), ("PC", "pc"), ("VPB", "vpb"), ("VGND", "0")];
/// Output loads of the delay tables (fF), up to spec [liberty].table_max_load_ff.
pub const LOADS_FF: [f64; 7] = [0.5, 1.0, 2.0, 4.0, 8.0, 14.0, 20.0];
/// Steps of the search for max_capacitance (regula falsi, Illinois, each
/// step at least CAP_REL_WIDTH / 4 inside the bracket) between the two table
/// loads that bracket the limit. Measured (tt and ss at -40 C): 3 to 5 steps
/// close the bracket within CAP_REL_WIDTH / 4 of the value, 7 to about 3e-5
/// (the transitions' own numerical noise, ~0.3 ps). The fold refuses a
/// bracket wider than CAP_REL_WIDTH, so a slower case stops the run rather
/// than being tabulated.
pub const CAP_ITERATIONS: u32 = 7;
/// The widest final bracket of max_capacitance, relative to the value kept
/// (its passing side): well within the 5 % of an independent bench.
pub const CAP_REL_WIDTH: f64 = 1e-3;
/// Loads at which setup and hold are bisected; the larger result is kept.
pub const CONSTRAINT_LOADS_FF: [f64; 2] = [0.5, 20.0];
/// Bisection steps: the widest range (1.25 periods, 92 ns) / 2^18 = 0.35 ps,
/// under the 0.5 ps comparison tolerance.
pub const ITERATIONS: u32 = 18;
/// Data per cycle of the delay run (cycle 0 settles): each output rises once
/// after a low cycle and once after a high one; the slower of the two is kept.
pub const PATTERN: [bool; 5] = [false, true, true, false, false];
/// The Verilog model's specify delays are the tt 027C tables at this load
/// (one index point, so no interpolation): about one input of the next stage.
pub const VERILOG_LOAD_FF: f64 = 1.0;
/// Process corner -> Magic extraction style of the netlist build/pex/<corner>/
/// that is characterized there (spec [corners].rc; a test compares them).
pub const RC_STYLES: [(&str, &str); 5] =
    [("tt", "ngspice()"), ("ss", "ngspice(hrhc)"), ("ff", "ngspice(lrlc)"), ("sf", "ngspice()"), ("fs", "ngspice()")];

pub fn rc_style(corner: &str) -> Result<&'static str> {
    RC_STYLES.iter().find(|(c, _)| *c == corner).map(|(_, s)| *s).ok_or_else(|| anyhow!("unknown corner '{corner}' (tt ss ff sf fs)"))
}

/// The FO4 floor of a cell's outputs (fF): `fanout` x the largest
/// capacitance of its data inputs + `wire_ff` (spec [liberty]
/// min_drive_fanout, min_drive_wire_ff). The clock pin (PC, the power-clock)
/// is not a data input: an output never drives a PC.
pub fn fo4_floor(cell: &Cell, fanout: f64, wire_ff: f64) -> Result<f64> {
    let caps: Vec<f64> = cell.pins.iter().filter(|p| p.direction == "input" && !p.clock).filter_map(|p| p.capacitance).collect();
    if caps.is_empty() {
        bail!("cell {}: no data input with a capacitance", cell.name);
    }
    Ok(fanout * caps.iter().copied().fold(f64::NEG_INFINITY, f64::max) + wire_ff)
}

/// The figure `liberty-fo4-floor/<cell>`: each output pin's max_capacitance
/// at each point (`<corner>_<temp tag>/<pin>`) against the cell's FO4 floor
/// there. `libs`: (point tag, library).
pub fn fo4_figure(libs: &[(String, &Library)], cell: &str, spec: &crate::spec::Spec) -> Result<crate::unmet::Figure> {
    let mut f = crate::unmet::Figure::new(format!("liberty-fo4-floor/{cell}"), crate::unmet::Better::Higher, "fF");
    for (tag, lib) in libs {
        let c = lib.cell(cell)?;
        let floor = fo4_floor(c, spec.liberty.min_drive_fanout, spec.liberty.min_drive_wire_ff)?;
        for p in c.pins.iter().filter(|p| p.direction == "output") {
            let mc = p.max_capacitance.ok_or_else(|| anyhow!("{tag}: cell {cell} pin {}: no max_capacitance", p.name))?;
            f.push(format!("{tag}/{}", p.name), mc, floor);
        }
    }
    if f.points.is_empty() {
        bail!("cell {cell}: no output pin");
    }
    Ok(f)
}

pub use crate::spec::Point;

/// Whether the characterizer applies to `entry`, or why not: it characterizes
/// drawn ECRL logic cells with one input pair and one output pair. Liberty and
/// Verilog of the cells with more inputs or outputs come in a later issue.
pub fn applies(entry: &crate::spec::CellEntry) -> std::result::Result<(), String> {
    if !entry.is_logic() {
        return Err(format!("{} is of kind {}: it has no timing to characterize (its Liberty entry is its area and pg_pins)", entry.name, entry.kind));
    }
    if !crate::library::is_drawn(entry) {
        return Err(format!("{} is not drawn yet", entry.name));
    }
    if entry.inputs.len() != 1 || entry.outputs.len() != 1 {
        return Err(format!(
            "the characterizer handles cells with one input pair and one output pair; {} has inputs {:?} and outputs {:?} (its Liberty comes in a later issue)",
            entry.name,
            entry.inputs,
            entry.outputs.keys().collect::<Vec<_>>()
        ));
    }
    Ok(())
}

impl Point {
    /// A characterization point; the corner must have an RC extraction style.
    pub fn new(corner: &str, temp_c: i32) -> Result<Point> {
        rc_style(corner)?;
        Ok(Point { corner: corner.to_string(), temp_c })
    }
}

/// Delay-table columns of one output, ns, one value per load, and its
/// max_capacitance (fF).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Arcs {
    pub cell_rise: Vec<f64>,
    pub rise_transition: Vec<f64>,
    pub cell_fall: Vec<f64>,
    pub fall_transition: Vec<f64>,
    /// The largest load at which every transition of the output (rise and
    /// fall, every history) stays within max_transition; the largest table
    /// load when they all do there.
    pub max_capacitance: f64,
}

/// The table loads that bracket the limit: (the last load before the first
/// one whose worst transition exceeds `limit`, that load), with 0 before the
/// first load; None when no load exceeds it. The first crossing counts: a
/// load past it is never claimed even if a heavier one passes again.
pub fn cap_bracket(loads: &[f64], worst: &[f64], limit: f64) -> Option<(f64, f64)> {
    let i = worst.iter().position(|w| *w > limit)?;
    Some((if i == 0 { 0.0 } else { loads[i - 1] }, loads[i]))
}

/// What one point measured (ns, fF).
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub loads_ff: Vec<f64>,
    pub x: Arcs,
    pub x_n: Arcs,
    pub cap_a: f64,
    pub cap_a_n: f64,
    pub cap_pc: f64,
    /// "su_a_rise", "ho_an_fall", ... -> ns
    pub constraints: BTreeMap<String, f64>,
}

/// The netlist's pin order for the cell: reads the `.subckt <cell>` line (with
/// `+` continuations) and checks that it has exactly the cell's seven pins.
pub fn subckt_pins(text: &str, cell: &str, what: &str) -> Result<Vec<String>> {
    let lines: Vec<&str> = text.lines().collect();
    for (i, l) in lines.iter().enumerate() {
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks.len() >= 2 && toks[0].eq_ignore_ascii_case(".subckt") && toks[1] == cell {
            let mut pins: Vec<String> = toks[2..].iter().map(|s| s.to_string()).collect();
            for c in &lines[i + 1..] {
                match c.trim().strip_prefix('+') {
                    Some(rest) => pins.extend(rest.split_whitespace().map(|s| s.to_string())),
                    None => break,
                }
            }
            pins.retain(|p| !p.contains('='));
            let mut want: Vec<&str> = PINS.iter().map(|p| p.0).collect();
            let mut got: Vec<&str> = pins.iter().map(|s| s.as_str()).collect();
            want.sort();
            got.sort();
            if want != got {
                bail!("{what}: .subckt {cell} has pins {pins:?}, expected {:?}", PINS.map(|p| p.0));
            }
            return Ok(pins);
        }
    }
    bail!("{what}: no .subckt {cell}")
}

/// The plan of one point's deck (pure; a unit test renders it).
pub fn plan(point: &Point, pins: &[String], model_lib: &str, spec: &crate::spec::Spec) -> Result<deck::DeckPlan> {
    let inst_nodes = pins
        .iter()
        .map(|p| PINS.iter().find(|(n, _)| n == p).map(|(_, node)| node.to_string()).ok_or_else(|| anyhow!("pin {p}")))
        .collect::<Result<Vec<_>>>()?;
    let t = 1.0 / spec.power_clock.frequency_hz;
    Ok(deck::DeckPlan {
        title: format!("rotary-slice charz: {CELL} at {} {} C", point.corner, point.temp_c),
        model_lib: model_lib.to_string(),
        corner: point.corner.clone(),
        temp_c: point.temp_c,
        netlist: "cell.spice".into(),
        cell: CELL.into(),
        inst_nodes,
        amp: spec.power_clock.amplitude_v,
        freq: spec.power_clock.frequency_hz,
        loads_f: LOADS_FF.iter().map(|c| c * 1e-15).collect(),
        constraint_loads_f: CONSTRAINT_LOADS_FF.iter().map(|c| c * 1e-15).collect(),
        iterations: ITERATIONS,
        track_frac: spec.swing.ecrl_track_frac,
        low_frac: spec.swing.ecrl_low_max_frac,
        max_transition: spec.liberty.max_transition_ns * 1e-9,
        cap_iterations: CAP_ITERATIONS,
        cap_min_step: CAP_REL_WIDTH / 4.0,
        delay_frac: spec.liberty.delay_threshold_pct / 100.0,
        slew_upper_frac: spec.liberty.slew_upper_threshold_pct / 100.0,
        pattern: PATTERN.to_vec(),
        bisections: deck::bisections(t),
    })
}

/// Characterizes the cell at one point on `netlist`, in `dir` (a fresh run folder).
pub fn characterize(point: &Point, netlist: &Path, dir: &Path) -> Result<Measured> {
    let spec = crate::spec::Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let text = std::fs::read_to_string(netlist).with_context(|| format!("{}: cannot read the netlist", netlist.display()))?;
    let pins = subckt_pins(&text, CELL, &netlist.display().to_string())?;
    check_style(&text, point, &netlist.display().to_string())?;
    // the run folder holds its own copy: the deck never points into build/ or the repository
    std::fs::write(dir.join("cell.spice"), &text)?;
    let p = plan(point, &pins, &kit.spice_lib().display().to_string(), &spec)?;
    let d = deck::render(&p).map_err(|e| anyhow!(e))?;
    let r = run::ngspice(dir, &d)?;
    fold(&r, &p).with_context(|| format!("results of {}", dir.display()))
}

/// Folds the printed results into the measured figures (s -> ns, C -> fF).
pub fn fold(r: &BTreeMap<String, f64>, p: &deck::DeckPlan) -> Result<Measured> {
    let get = |k: &str| r.get(k).copied().ok_or_else(|| anyhow!("result r_{k} missing"));
    let mut m = Measured {
        loads_ff: p.loads_f.iter().map(|c| round_ff(c * 1e15)).collect(),
        x: Arcs::default(),
        x_n: Arcs::default(),
        cap_a: 0.0,
        cap_a_n: 0.0,
        cap_pc: 0.0,
        constraints: BTreeMap::new(),
    };
    for li in 0..p.loads_f.len() {
        for (out, high) in [(&mut m.x, true), (&mut m.x_n, false)] {
            let cycles: Vec<usize> = (1..p.pattern.len()).filter(|&n| p.pattern[n] == high).collect();
            if cycles.is_empty() {
                bail!("the delay pattern never makes {} high", if high { "X" } else { "X_N" });
            }
            let worst = |m: &str| -> Result<f64> {
                let mut w = f64::NEG_INFINITY;
                for n in &cycles {
                    w = w.max(get(&format!("l{li}_c{n}_{m}"))? * 1e9);
                }
                Ok(w)
            };
            out.cell_rise.push(worst("cr")?);
            out.rise_transition.push(worst("rt")?);
            out.cell_fall.push(worst("cf")?);
            out.fall_transition.push(worst("ft")?);
        }
        for n in 1..p.pattern.len() {
            let c = get(&format!("l{li}_c{n}_qi"))? / p.amp * 1e15;
            if p.pattern[n] {
                m.cap_a = m.cap_a.max(c);
            } else {
                m.cap_a_n = m.cap_a_n.max(c);
            }
            if li == 0 {
                m.cap_pc = m.cap_pc.max(get(&format!("l{li}_c{n}_qp"))? / p.amp * 1e15);
            }
        }
    }
    // max_capacitance: the deck's bracket must be the one the tables give
    // (the two are computed apart: in ngspice's control language and here)
    let limit = p.max_transition * 1e9;
    for ((key, _, _), out) in deck::cap_outputs(&p.pattern).iter().zip([&mut m.x, &mut m.x_n]) {
        let worst: Vec<f64> = out.rise_transition.iter().zip(&out.fall_transition).map(|(r, f)| r.max(*f)).collect();
        let want = cap_bracket(&m.loads_ff, &worst, limit);
        let found = get(&format!("{key}_found"))? != 0.0;
        let (lo0, hi0) = (round_ff(get(&format!("{key}_lo0"))? * 1e15), round_ff(get(&format!("{key}_hi0"))? * 1e15));
        let close = |a: f64, b: f64| (a - b).abs() < 1e-6;
        match want {
            None if !found => out.max_capacitance = *m.loads_ff.last().ok_or_else(|| anyhow!("no table loads"))?,
            Some((lo, hi)) if found && close(lo, lo0) && close(hi, hi0) => {
                let (mc, mc_hi) = (get(key)? * 1e15, get(&format!("{key}_hi"))? * 1e15);
                if !(mc >= lo - 1e-9 && mc_hi <= hi + 1e-9 && mc < mc_hi && mc_hi - mc <= CAP_REL_WIDTH * mc) {
                    bail!(
                        "{key}: the search for max_capacitance ended on ({mc:.6}, {mc_hi:.6}) fF after {} steps: \
                         not an interval inside ({lo}, {hi}) fF narrower than {} % of its lower end",
                        p.cap_iterations,
                        CAP_REL_WIDTH * 100.0
                    );
                }
                out.max_capacitance = round_ff(mc);
            }
            _ => bail!(
                "{key}: the deck bracketed max_capacitance as {} but the tables give {}",
                if found { format!("({lo0}, {hi0}) fF") } else { "none (every transition within the limit)".into() },
                match want {
                    Some((lo, hi)) => format!("({lo}, {hi}) fF"),
                    None => "none".into(),
                }
            ),
        }
    }
    for b in &p.bisections {
        let mut w = f64::NEG_INFINITY;
        for li in 0..p.constraint_loads_f.len() {
            let k = format!("{}_l{li}", b.key);
            if get(&format!("{k}_endpass"))? != 1.0 || get(&format!("{k}_endfail"))? != 0.0 {
                bail!("bisection {k} is not bracketed: it must pass at {:.3} ns and fail at {:.3} ns", b.v_pass * 1e9, b.v_fail * 1e9);
            }
            w = w.max(get(&k)? * 1e9);
        }
        m.constraints.insert(b.key.clone(), w);
    }
    // A crossing found outside its own quarter belongs to another cycle (or
    // the output never crossed): refuse rather than tabulate it.
    let tq = p.period() * 1e9 / 4.0;
    for (name, a) in [("X", &m.x), ("X_N", &m.x_n)] {
        for (li, load) in m.loads_ff.iter().enumerate() {
            let bad = |what: &str, v: f64, lo: f64, hi: f64| -> Result<()> {
                if v > lo && v < hi {
                    Ok(())
                } else {
                    bail!("{name} at {load} fF: {what} {v:.4} ns lies outside ({lo:.3}, {hi:.3}) ns: the output did not cross its threshold in that quarter")
                }
            };
            bad("cell_rise", a.cell_rise[li], -tq, tq)?;
            bad("cell_fall (recovery below 50 % before the next evaluate)", a.cell_fall[li], -tq, 2.0 * tq)?;
            bad("rise_transition", a.rise_transition[li], 0.0, 4.0 * tq)?;
            bad("fall_transition", a.fall_transition[li], 0.0, 4.0 * tq)?;
        }
    }
    Ok(m)
}

fn round_ff(x: f64) -> f64 {
    (x * 1e6).round() / 1e6
}

/// The cell's area from the committed LEF (SIZE w BY h of its MACRO), if the LEF has it.
pub fn lef_area(cell: &str) -> Option<f64> {
    let text = std::fs::read_to_string(crate::paths::lef()).ok()?;
    let mut in_macro = false;
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.as_slice() {
            ["MACRO", name, ..] => in_macro = *name == cell,
            ["SIZE", w, "BY", h, ..] if in_macro => {
                let h = h.trim_end_matches(';');
                return Some(w.parse::<f64>().ok()? * h.parse::<f64>().ok()?);
            }
            _ => {}
        }
    }
    None
}

/// Where a netlist came from, for the Liberty header.
pub fn provenance(point: &Point, netlist: &Path) -> String {
    let root = crate::paths::root();
    let rel = netlist.strip_prefix(&root).unwrap_or(netlist).display().to_string();
    let pex = crate::paths::pex_spice(&point.corner, CELL);
    if netlist == pex || netlist.ends_with(format!("pex/{}/{CELL}.spice", point.corner)) {
        format!("netlist: {rel} (Magic extraction with parasitic C, style {})", rc_style(&point.corner).unwrap_or("?"))
    } else if netlist.ends_with(format!("schematics/{CELL}.spice")) {
        format!("netlist: {rel} (hand schematic, STAND-IN without parasitics)")
    } else {
        format!("netlist: {rel}")
    }
}

/// The Liberty model of the library at one point.
pub fn liberty(point: &Point, m: &Measured, spec: &crate::spec::Spec, provenance: &str) -> Library {
    let ls = &spec.liberty;
    let n = |x: f64| crate::views::liberty::num(x);
    let pct = |x: f64| format!("{}", x);
    let mut attrs: Vec<(String, String)> = vec![
        ("delay_model".into(), "table_lookup".into()),
        ("time_unit".into(), format!("\"{}\"", ls.time_unit)),
        ("voltage_unit".into(), format!("\"{}\"", ls.voltage_unit)),
        ("leakage_power_unit".into(), format!("\"{}\"", ls.leakage_power_unit)),
        ("capacitive_load_unit".into(), format!("{}, ff", ls.capacitive_load_unit_ff)),
    ];
    for dir in ["rise", "fall"] {
        attrs.push((format!("input_threshold_pct_{dir}"), pct(ls.delay_threshold_pct)));
        attrs.push((format!("output_threshold_pct_{dir}"), pct(ls.delay_threshold_pct)));
    }
    for dir in ["rise", "fall"] {
        attrs.push((format!("slew_lower_threshold_pct_{dir}"), pct(ls.slew_lower_threshold_pct)));
        attrs.push((format!("slew_upper_threshold_pct_{dir}"), pct(ls.slew_upper_threshold_pct)));
    }
    attrs.push(("slew_derate_from_library".into(), pct(ls.slew_derate_from_library)));
    attrs.push(("default_max_transition".into(), n(ls.max_transition_ns)));
    // the smallest max_capacitance of the file's output pins: a pin that
    // states none gets no more than the weakest measured output can drive
    attrs.push(("default_max_capacitance".into(), n(m.x.max_capacitance.min(m.x_n.max_capacitance))));
    attrs.push(("nom_process".into(), "1".into()));

    let tmpl = format!("rs_load_{}", m.loads_ff.len());
    let table = |kind: &str, vals: &[f64]| Table { kind: kind.into(), template: tmpl.clone(), index_1: m.loads_ff.clone(), values: vals.to_vec() };
    let scalar = |kind: &str, v: f64| Table { kind: kind.into(), template: "scalar".into(), index_1: vec![], values: vec![v] };
    let pc = spec.library.power_clock_pin.clone();
    let input = |name: &str, cap: f64, rail: &str| Pin {
        name: name.into(),
        direction: "input".into(),
        clock: false,
        capacitance: Some(cap),
        max_capacitance: None,
        max_transition: None,
        timings: vec![
            Timing {
                related_pin: pc.clone(),
                timing_type: "setup_rising".into(),
                tables: vec![
                    scalar("rise_constraint", m.constraints[&format!("su_{rail}_rise")]),
                    scalar("fall_constraint", m.constraints[&format!("su_{rail}_fall")]),
                ],
            },
            Timing {
                related_pin: pc.clone(),
                timing_type: "hold_rising".into(),
                tables: vec![
                    scalar("rise_constraint", m.constraints[&format!("ho_{rail}_rise")]),
                    scalar("fall_constraint", m.constraints[&format!("ho_{rail}_fall")]),
                ],
            },
        ],
    };
    let output = |name: &str, a: &Arcs| Pin {
        name: name.into(),
        direction: "output".into(),
        clock: false,
        capacitance: None,
        max_capacitance: Some(a.max_capacitance),
        max_transition: Some(ls.max_transition_ns),
        timings: vec![
            Timing {
                related_pin: pc.clone(),
                timing_type: "rising_edge".into(),
                tables: vec![table("cell_rise", &a.cell_rise), table("rise_transition", &a.rise_transition)],
            },
            Timing {
                related_pin: pc.clone(),
                timing_type: "falling_edge".into(),
                tables: vec![table("cell_fall", &a.cell_fall), table("fall_transition", &a.fall_transition)],
            },
        ],
    };
    let an = format!("A{}", spec.library.complement_suffix);
    let xn = format!("X{}", spec.library.complement_suffix);
    let cell = Cell {
        name: CELL.into(),
        area: lef_area(CELL),
        pg_pins: vec![(spec.library.well_bias_pin.clone(), "nwell".into()), (spec.library.ground_pin.clone(), "primary_ground".into())],
        pins: vec![
            input("A", m.cap_a, "a"),
            input(&an, m.cap_a_n, "an"),
            Pin {
                name: pc.clone(),
                direction: "input".into(),
                clock: true,
                capacitance: Some(m.cap_pc),
                max_capacitance: None,
                max_transition: None,
                timings: vec![],
            },
            output("X", &m.x),
            output(&xn, &m.x_n),
        ],
    };
    // the tap: a library cell without logic pins, so that STA and netlists accept it
    let tap_name = crate::library::tap(spec).map(|t| t.name.clone()).unwrap_or_default();
    let tap = Cell {
        area: lef_area(&tap_name),
        name: tap_name,
        pg_pins: vec![(spec.library.well_bias_pin.clone(), "nwell".into()), (spec.library.ground_pin.clone(), "primary_ground".into())],
        pins: vec![],
    };
    let comment = format!(
        "{lib} at process corner {c}, {t} C, power-clock {a} V sine at {f} MHz.\n\
         Characterized by `rotary lib characterize` with our own ngspice runs\n\
         (models: {kit}/{sl}, section {c});\n\
         {prov}.\n\
         PC is the power-clock, modelled as a clock pin. Definitions: docs/liberty.md.",
        lib = spec.library.name,
        c = point.corner,
        t = point.temp_c,
        a = spec.power_clock.amplitude_v,
        f = spec.power_clock.frequency_hz / 1e6,
        kit = spec.kit.name,
        sl = spec.kit.spice_lib,
        prov = provenance,
    );
    Library {
        name: format!("{}__{}", spec.library.name, point.tag()),
        comment,
        attrs,
        nom_temperature: point.temp_c as f64,
        nom_voltage: spec.power_clock.amplitude_v,
        voltage_map: vec![(spec.library.well_bias_pin.clone(), spec.power_clock.well_bias_v), (spec.library.ground_pin.clone(), 0.0)],
        load_template: Some((tmpl, m.loads_ff.clone())),
        cells: vec![cell, tap],
    }
}

/// Writes a file through a temporary name, so that a failed run never leaves
/// a half-written file that looks good.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    crate::paths::write_atomic(path, text)
}

/// The default netlist of a point: the extracted one, build/pex/<corner>/<cell>.spice.
pub fn default_netlist(point: &Point) -> PathBuf {
    crate::paths::pex_spice(&point.corner, CELL)
}

/// The extracted netlist of a point, extracted again (and the layout drawn
/// first) when missing or older than the cell's GDS, so that a fresh clone
/// characterizes what its own source draws.
pub fn ensure_extracted(point: &Point) -> Result<PathBuf> {
    let pex = default_netlist(point);
    let gds = crate::paths::gds(CELL);
    if !gds.is_file() {
        println!("lib: drawing the cells for {}", gds.display());
        crate::cli::main(&["build".to_string(), "cells".to_string()])?;
    }
    let age = |p: &Path| std::fs::metadata(p).and_then(|m| m.modified()).ok();
    match (age(&pex), age(&gds)) {
        (Some(p), Some(g)) if p >= g => Ok(pex),
        _ => {
            println!("lib: extracting {CELL} at {} ({})", point.corner, rc_style(&point.corner)?);
            let kit = crate::kit::Kit::from_env()?;
            crate::flow::magic::pex(&kit, CELL, &point.corner, None)
        }
    }
}

/// An extracted netlist names its Magic style in its header ("with style X"):
/// it must be the corner's style (spec [corners].rc). A netlist without the
/// header is refused, except the hand schematic named as a stand-in
/// (flow::magic::check_netlist_style).
pub fn check_style(text: &str, point: &Point, what: &str) -> Result<()> {
    crate::flow::magic::check_netlist_style(Path::new(what), text, CELL, &point.corner, rc_style(&point.corner)?)
}

/// Characterizes one point and writes its Liberty file to `out`.
pub fn characterize_to(point: &Point, netlist: &Path, out: &Path) -> Result<Library> {
    if netlist == default_netlist(point) {
        ensure_extracted(point)?;
    }
    if !netlist.is_file() {
        bail!(
            "{}: netlist not found (the extracted netlist comes from the sign-off extraction; \
             or pass --netlist <file>, e.g. schematics/{CELL}.spice as a stand-in)",
            netlist.display()
        );
    }
    let spec = crate::spec::Spec::load()?;
    let dir = crate::paths::run_dir("charz", &point.tag())?;
    let m = characterize(point, netlist, &dir)?;
    let lib = liberty(point, &m, &spec, &provenance(point, netlist));
    write_atomic(out, &crate::views::liberty::write(&lib))?;
    Ok(lib)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_from_subckt_line_with_continuation() {
        let t = "* x\n.subckt rs_ecrl_buf_1 A A_N X\n+ X_N PC VPB VGND w=1\nM1 a b c d e\n.ends\n";
        assert_eq!(subckt_pins(t, CELL, "t").unwrap(), vec!["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"]);
        let e = subckt_pins(".subckt rs_ecrl_buf_1 A X PC\n", CELL, "f.spice").unwrap_err();
        assert!(format!("{e}").contains("f.spice"));
        assert!(subckt_pins(".subckt other A\n", CELL, "f").is_err());
    }

    #[test]
    fn extraction_style_must_match_the_corner() {
        let tt = Point::new("tt", 27).unwrap();
        let ss = Point::new("ss", 27).unwrap();
        let h = "* rotary-slice: c extracted by Magic from x.gds with style ngspice(), capacitance only\n.subckt c\n";
        assert!(check_style(h, &tt, "f").is_ok());
        assert!(check_style(h, &ss, "f").is_err());
        // no header: refused, except the hand schematic named as a stand-in
        let e = check_style(".subckt c\n", &ss, "f").unwrap_err();
        assert!(format!("{e:#}").contains("names no extraction style"), "{e:#}");
        let sch = crate::paths::schematic(CELL);
        assert!(check_style(".subckt c\n", &ss, &sch.display().to_string()).is_ok(), "the hand schematic as a stand-in");
    }

    #[test]
    fn deck_renders_models_temperature_and_every_measurement() {
        let spec = crate::spec::Spec::load().unwrap();
        let pins: Vec<String> = PINS.iter().map(|p| p.0.to_string()).collect();
        let p = plan(&Point::new("ss", -40).unwrap(), &pins, "/k/sky130.lib.spice", &spec).unwrap();
        let d = deck::render(&p).unwrap();
        assert!(d.contains(".lib /k/sky130.lib.spice ss\n"));
        assert!(d.contains(".temp -40\n"));
        assert!(d.contains("XDUT a an x xn pc vpb 0 rs_ecrl_buf_1\n"));
        assert!(d.contains("VPC pcs 0 SIN(9.000000000e-1 9.000000000e-1 1.356000000e7 0 0 -90)"), "phase 0 sine");
        assert_eq!(d.matches("* -- load ").count(), LOADS_FF.len());
        assert_eq!(d.matches("* -- bisection ").count(), 8 * CONSTRAINT_LOADS_FF.len());
        assert_eq!(d.matches(&format!("while i < {}", ITERATIONS + 2)).count(), 16);
        // max_capacitance: one search per output, bracketed after every load, judged against 20 ns
        assert_eq!(d.matches(&format!("while i < {CAP_ITERATIONS}")).count(), 2);
        for key in ["mc_x", "mc_xn"] {
            assert_eq!(d.matches(&format!("if {key}_found eq 0\nif w > 2.000000000e-8\n")).count(), LOADS_FF.len());
            for m in ["", "_hi", "_lo0", "_hi0", "_found"] {
                assert!(d.contains(&format!("print r_{key}{m}\n")), "{key}{m}");
            }
        }
        // X is high in cycles 1 and 2 of the pattern, X_N in 3 and 4: the search measures those
        let x = &d[d.find("* -- max_capacitance mc_x:").unwrap()..d.find("* -- max_capacitance mc_xn:").unwrap()];
        assert!(x.contains("meas tran ft2 trig v(x) ") && !x.contains("v(xn)") && !x.contains("ft3"));
        // setup and hold judge the high output against ecrl_track_frac x V(PC)
        assert!(d.contains(&format!("BMX mx 0 V = v(x) - {}*v(pc)\n", spec.swing.ecrl_track_frac)));
        // every result the fold needs is printed
        for li in 0..LOADS_FF.len() {
            for n in 1..PATTERN.len() {
                for m in ["cr", "rt", "cf", "ft", "qi", "qp"] {
                    assert!(d.contains(&format!("print r_l{li}_c{n}_{m}\n")), "l{li} c{n} {m}");
                }
            }
        }
        assert!(d.trim_end().ends_with(".endc\n.end"));
    }

    fn synthetic(p: &deck::DeckPlan) -> BTreeMap<String, f64> {
        let mut r = BTreeMap::new();
        for li in 0..p.loads_f.len() {
            for n in 1..p.pattern.len() {
                let k = format!("l{li}_c{n}");
                // cycle 2 and 4 (a repeat) slower than 1 and 3
                let slow = if n % 2 == 0 { 2.0 } else { 1.0 };
                r.insert(format!("{k}_cr"), slow * 1e-9);
                r.insert(format!("{k}_rt"), 12e-9);
                r.insert(format!("{k}_cf"), 0.1e-9);
                r.insert(format!("{k}_ft"), 15e-9);
                r.insert(format!("{k}_qi"), 1.8e-15 * slow);
                r.insert(format!("{k}_qp"), 18e-15);
            }
        }
        for b in &p.bisections {
            for li in 0..p.constraint_loads_f.len() {
                let k = format!("{}_l{li}", b.key);
                r.insert(k.clone(), -1e-9 * (li as f64 + 1.0));
                r.insert(format!("{k}_endpass"), 1.0);
                r.insert(format!("{k}_endfail"), 0.0);
            }
        }
        // every transition within 20 ns: no search, the deck's lo stays on the last load
        for key in ["mc_x", "mc_xn"] {
            let last = *p.loads_f.last().unwrap();
            for (m, v) in [("", last), ("_hi", 0.0), ("_lo0", last), ("_hi0", 0.0), ("_found", 0.0)] {
                r.insert(format!("{key}{m}"), v);
            }
        }
        r
    }

    /// The synthetic results with X's fall transition over 20 ns from load 4
    /// (8 fF) on, and the deck's search for X ending on (lo, hi) fF.
    fn over_from_load_4(p: &deck::DeckPlan, lo0: f64, lo: f64, hi: f64) -> BTreeMap<String, f64> {
        let mut r = synthetic(p);
        for li in 4..p.loads_f.len() {
            r.insert(format!("l{li}_c2_ft"), (20.5 + li as f64) * 1e-9);
        }
        for (m, v) in [("", lo), ("_hi", hi), ("_lo0", lo0), ("_hi0", 8.0), ("_found", 1.0)] {
            r.insert(format!("mc_x{m}"), if m == "_found" { v } else { v * 1e-15 });
        }
        r
    }

    #[test]
    fn cap_bracket_is_the_first_crossing() {
        let loads = [0.5, 1.0, 2.0, 4.0];
        assert_eq!(cap_bracket(&loads, &[10.0, 20.0, 20.0, 20.0], 20.0), None, "on the limit is within");
        assert_eq!(cap_bracket(&loads, &[10.0, 20.0, 20.0001, 19.0], 20.0), Some((1.0, 2.0)), "a lighter crossing counts even if a heavier load passes again");
        assert_eq!(cap_bracket(&loads, &[20.0001, 10.0, 10.0, 10.0], 20.0), Some((0.0, 0.5)));
    }

    #[test]
    fn fold_takes_max_capacitance_from_a_bracket_that_agrees_with_the_tables() {
        let spec = crate::spec::Spec::load().unwrap();
        let pins: Vec<String> = PINS.iter().map(|p| p.0.to_string()).collect();
        let p = plan(&Point::new("ss", -40).unwrap(), &pins, "m", &spec).unwrap();
        // none over the limit: the table's largest load
        let m = fold(&synthetic(&p), &p).unwrap();
        assert_eq!((m.x.max_capacitance, m.x_n.max_capacitance), (20.0, 20.0));
        // over from 8 fF: the search's passing side, rounded to 1e-6 fF
        let m = fold(&over_from_load_4(&p, 4.0, 6.2769339, 6.2771309), &p).unwrap();
        assert_eq!(m.x.max_capacitance, 6.276934);
        assert_eq!(m.x_n.max_capacitance, 20.0);
        // the widest bracket accepted: CAP_REL_WIDTH of the value, and just past it
        let lo = 6.0;
        assert!(fold(&over_from_load_4(&p, 4.0, lo, lo * (1.0 + CAP_REL_WIDTH) - 1e-9), &p).is_ok());
        let e = fold(&over_from_load_4(&p, 4.0, lo, lo * (1.0 + CAP_REL_WIDTH) + 1e-9), &p).unwrap_err();
        assert!(format!("{e:#}").contains("mc_x: the search"), "{e:#}");
        // a result outside the table's bracket
        assert!(fold(&over_from_load_4(&p, 4.0, 8.0, 8.001), &p).is_err());
        // the deck's bracket differs from the tables' (4, 8) fF
        let e = fold(&over_from_load_4(&p, 2.0, 6.0, 6.001), &p).unwrap_err();
        assert!(format!("{e:#}").contains("the tables give (4, 8) fF"), "{e:#}");
        // the deck found no crossing where the tables have one, and the reverse
        let mut r = over_from_load_4(&p, 4.0, 6.0, 6.001);
        r.insert("mc_x_found".into(), 0.0);
        assert!(fold(&r, &p).is_err());
        let mut r = synthetic(&p);
        r.insert("mc_xn_found".into(), 1.0);
        assert!(fold(&r, &p).is_err());
    }

    /// A cell as the Liberty holds it: inputs A and A_N, clock PC, outputs X and X_N.
    fn lib_with(cap_a: f64, cap_an: f64, mc_x: f64, mc_xn: f64) -> Library {
        let pin = |name: &str, dir: &str, clock: bool, cap: Option<f64>, mc: Option<f64>| Pin {
            name: name.into(),
            direction: dir.into(),
            clock,
            capacitance: cap,
            max_capacitance: mc,
            max_transition: None,
            timings: vec![],
        };
        Library {
            name: "l".into(),
            comment: String::new(),
            attrs: vec![],
            nom_temperature: 27.0,
            nom_voltage: 1.8,
            voltage_map: vec![],
            load_template: None,
            cells: vec![Cell {
                name: CELL.into(),
                area: None,
                pg_pins: vec![],
                pins: vec![
                    pin("A", "input", false, Some(cap_a), None),
                    pin("A_N", "input", false, Some(cap_an), None),
                    pin("PC", "input", true, Some(20.0), None),
                    pin("X", "output", false, None, Some(mc_x)),
                    pin("X_N", "output", false, None, Some(mc_xn)),
                ],
            }],
        }
    }

    // The FO4 floor: 4 x 1.25 fF + 1 fF = 6 fF (PC's 20 fF does not count),
    // each side of the limit, on each pin.
    #[test]
    fn fo4_floor_each_side_of_the_limit() {
        let spec = crate::spec::Spec::load().unwrap();
        assert_eq!((spec.liberty.min_drive_fanout, spec.liberty.min_drive_wire_ff), (4.0, 1.0));
        let l = lib_with(1.2, 1.25, 6.0, 20.0);
        assert_eq!(fo4_floor(l.cell(CELL).unwrap(), 4.0, 1.0).unwrap(), 6.0);
        let fig = |mx: f64, mxn: f64| {
            let l = lib_with(1.2, 1.25, mx, mxn);
            fo4_figure(&[("ss_n40C".to_string(), &l)], CELL, &spec).unwrap()
        };
        let f = fig(6.0, 20.0);
        assert_eq!(f.id, "liberty-fo4-floor/rs_ecrl_buf_1");
        assert_eq!(f.points.iter().map(|p| p.key.as_str()).collect::<Vec<_>>(), ["ss_n40C/X", "ss_n40C/X_N"]);
        assert!(f.missed().is_empty());
        let f = fig(5.9999, 20.0);
        assert_eq!(f.missed().len(), 1);
        assert_eq!(f.row_measured(), "`ss_n40C/X=5.9999` fF");
        assert_eq!(fig(20.0, 5.9999).missed()[0].key, "ss_n40C/X_N");
        // the larger input sets the floor
        let l = lib_with(1.2500001, 1.25, 6.0, 20.0);
        assert_eq!(fo4_figure(&[("p".to_string(), &l)], CELL, &spec).unwrap().missed().len(), 1);
        // a pin without max_capacitance is an error, not a pass
        let mut l = lib_with(1.2, 1.25, 6.0, 20.0);
        l.cells[0].pins[3].max_capacitance = None;
        assert!(fo4_figure(&[("p".to_string(), &l)], CELL, &spec).is_err());
    }

    #[test]
    fn fold_keeps_the_worst_and_refuses_unbracketed_or_stray_results() {
        let spec = crate::spec::Spec::load().unwrap();
        let pins: Vec<String> = PINS.iter().map(|p| p.0.to_string()).collect();
        let p = plan(&Point::new("tt", 27).unwrap(), &pins, "m", &spec).unwrap();
        let r = synthetic(&p);
        let m = fold(&r, &p).unwrap();
        assert!((m.x.cell_rise[0] - 2.0).abs() < 1e-12, "the slower history is kept");
        assert!((m.cap_a - 2.0).abs() < 1e-9 && (m.cap_pc - 10.0).abs() < 1e-9);
        assert!((m.constraints["su_a_rise"] + 1.0).abs() < 1e-12, "the larger over loads");
        let mut bad = r.clone();
        bad.insert("ho_an_fall_l1_endfail".into(), 1.0);
        assert!(format!("{:#}", fold(&bad, &p).unwrap_err()).contains("not bracketed"));
        let mut bad = r.clone();
        bad.insert("l3_c2_cf".into(), 40e-9); // past the next evaluate
        assert!(format!("{:#}", fold(&bad, &p).unwrap_err()).contains("cell_fall"));
        let mut bad = r.clone();
        bad.remove("l6_c4_ft");
        assert!(fold(&bad, &p).is_err());
    }

    #[test]
    fn corners_are_known() {
        assert!(Point::new("tt", 27).is_ok());
        assert!(Point::new("xx", 27).is_err());
        assert_eq!(Point::new("ss", -40).unwrap().tag(), "ss_n40C");
    }
}

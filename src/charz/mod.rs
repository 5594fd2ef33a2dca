//! The characterizer: ngspice runs on the extracted netlist that write the Liberty tables.
//!
//! It handles the drawn ECRL logic cells, any number of input and output
//! pairs (`applies`); each is read from its spec [[cell]] entry (`CellPins`),
//! and the ones with a Verilog model are the library's (`released`).
//! `characterize` renders two decks per (cell, corner, temperature), the delay
//! run and the constraint run, into a run folder of its own (deck.rs), runs
//! them with our own runner (run.rs) and folds the printed results into
//! `Measured`; `liberty` turns the cells of one point
//! into the Liberty model (views::liberty), the tap's entry (area, pg_pins)
//! included. `run_points` does all of that for many points and cells and
//! writes each point's Liberty file. Definitions of every figure: docs/liberty.md.

pub mod deck;
pub mod run;
pub mod vcheck;

use crate::spec::{CellEntry, LibrarySpec, Spec};
use crate::views::liberty::{Cell, Library, Pin, Table, Timing};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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
/// Loads at which setup and hold are searched; the larger result is kept.
pub const CONSTRAINT_LOADS_FF: [f64; 2] = [0.5, 20.0];
/// Largest time step of the delay transients. Against 10 ps, the step of the
/// files up to 41b192d: see docs/liberty.md ("Cost and accuracy").
pub const DELAY_STEP: f64 = 50e-12;
/// Largest time step of the constraint transients (the bisection's step
/// since the first files).
pub const CONSTRAINT_STEP: f64 = 50e-12;
/// The constraint searches (deck::SearchLimits): each figure's first search
/// over the whole range, the next ones warm from 1 ns either side of the
/// previous result; each stops within 0.1 % of its value or 0.25 ps (a tenth
/// and a half of the committed-Liberty tolerance, 1 % or 0.5 ps), and after
/// 40 transients the fold refuses an open bracket.
pub const SEARCH: deck::SearchLimits = deck::SearchLimits { warm_half_width: 1e-9, rel_width: 1e-3, abs_width: 0.25e-12, max_runs: 40 };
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
pub fn fo4_figure(libs: &[(String, &Library)], cell: &str, spec: &Spec) -> Result<crate::unmet::Figure> {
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
/// drawn ECRL logic cells, with any number of input pairs and output pairs,
/// all on one power-clock phase.
pub fn applies(entry: &CellEntry) -> std::result::Result<(), String> {
    if !entry.is_logic() {
        return Err(format!(
            "{} is of kind {}: it has no timing to characterize; its Liberty entry (area and pg_pins) is written with every Liberty file",
            entry.name, entry.kind
        ));
    }
    if !crate::library::is_drawn(entry) {
        return Err(format!("{} is not drawn yet", entry.name));
    }
    if entry.style != "ecrl" {
        return Err(format!("{} is a {} cell: the characterizer's deck drives ECRL cells on one power-clock phase", entry.name, entry.style));
    }
    if entry.inputs.is_empty() || entry.outputs.is_empty() {
        return Err(format!("{} has no input or no output pair", entry.name));
    }
    Ok(())
}

/// Whether a cell's characterization is part of the library's Liberty files
/// (and so of `make liberty`, the regeneration test and the independent
/// bench): the characterizer applies and the cell has its Verilog model,
/// `verilog/<cell>.v`, so that the two timing views enter the library
/// together. Another cell the characterizer applies to is characterized on
/// request only (`rotary lib characterize --cell <cell> --out <file>`).
pub fn released(entry: &CellEntry) -> bool {
    applies(entry).is_ok() && crate::paths::verilog(&entry.name).is_file()
}

/// Whether a cell has an entry in the Liberty files (and so a Verilog model):
/// the released cells, and the tap (area and pg_pins).
pub fn in_liberty(entry: &CellEntry) -> bool {
    released(entry) || entry.kind == "tap"
}

/// The cells a characterizer command acts on: the one named (a drawn cell
/// the characterizer applies to, `library::select`) or, without a name,
/// every released cell. A named cell it does not apply to is an error that
/// says why; `what` names the command's work. Checked before anything is
/// written.
pub fn select<'a>(spec: &'a Spec, name: Option<&str>, what: &str) -> Result<Vec<&'a CellEntry>> {
    let cells = crate::library::select(spec, name)?;
    if name.is_some() {
        for c in &cells {
            if let Err(why) = applies(c) {
                bail!("{}: {what} does not apply to it: {why}", c.name);
            }
        }
        return Ok(cells);
    }
    let cells: Vec<&CellEntry> = cells.into_iter().filter(|c| released(c)).collect();
    if cells.is_empty() {
        bail!("no released cell (characterized, with a Verilog model): nothing for {what}");
    }
    Ok(cells)
}

impl Point {
    /// A characterization point; the corner must have an RC extraction style.
    pub fn new(corner: &str, temp_c: i32) -> Result<Point> {
        rc_style(corner)?;
        Ok(Point { corner: corner.to_string(), temp_c })
    }
}

/// A cell the characterizer handles, as its spec [[cell]] entry and the
/// spec's [library] name its pins. The deck drives input pair k on nodes i<k>
/// (true rail) and i<k>n (complement) and loads output pair j on o<j> and
/// o<j>n; PC, VPB and VGND are nodes pc, vpb and 0.
#[derive(Debug, Clone, PartialEq)]
pub struct CellPins {
    pub cell: String,
    /// The input pairs, in the spec's order: (true rail, complement).
    pub inputs: Vec<(String, String)>,
    /// The output pairs, in the spec's order: (true rail, complement).
    pub outputs: Vec<(String, String)>,
    /// truth[vector][j]: output j's value for the input vector (bit k = input k).
    pub truth: Vec<Vec<bool>>,
    pub pc: String,
    pub vpb: String,
    pub vgnd: String,
    /// Every pin in the spec's port order.
    pub ports: Vec<String>,
}

impl CellPins {
    /// The pins of `entry`, which the characterizer must apply to.
    pub fn of(entry: &CellEntry, lib: &LibrarySpec) -> Result<CellPins> {
        applies(entry).map_err(|why| anyhow!("{why}"))?;
        let n = |p: &str| format!("{p}{}", lib.complement_suffix);
        let outs = entry.output_functions();
        let mut truth = Vec::new();
        for v in 0..1usize << entry.inputs.len() {
            let vals: BTreeMap<String, bool> = entry.inputs.iter().enumerate().map(|(k, i)| (i.clone(), v >> k & 1 == 1)).collect();
            truth.push(outs.iter().map(|(o, _)| entry.eval(o, &vals)).collect::<Result<Vec<bool>>>()?);
        }
        for (j, (o, _)) in outs.iter().enumerate() {
            if truth.iter().all(|t| t[j] == truth[0][j]) {
                bail!("{}: output {o} does not depend on any input: no timing arc to characterize", entry.name);
            }
        }
        Ok(CellPins {
            cell: entry.name.clone(),
            inputs: entry.inputs.iter().map(|i| (i.clone(), n(i))).collect(),
            outputs: outs.iter().map(|(o, _)| (o.clone(), n(o))).collect(),
            truth,
            pc: lib.power_clock_pin.clone(),
            vpb: lib.well_bias_pin.clone(),
            vgnd: lib.ground_pin.clone(),
            ports: entry.pins(lib),
        })
    }

    /// The pins of the spec's cell `name`, which the characterizer must apply to.
    pub fn named(spec: &Spec, name: &str) -> Result<CellPins> {
        let entry = spec.cell(name).with_context(|| format!("no [[cell]] '{name}' in {}", crate::paths::spec().display()))?;
        CellPins::of(entry, &spec.library)
    }

    /// Each pin and its deck node, in the spec's port order.
    pub fn nodes(&self) -> Vec<(String, String)> {
        self.ports.iter().map(|p| (p.clone(), self.node(p).unwrap_or_else(|| "0".into()))).collect()
    }

    /// The deck node of `pin` (None for a pin the cell does not have; VGND is node 0).
    pub fn node(&self, pin: &str) -> Option<String> {
        for (k, (t, c)) in self.inputs.iter().enumerate() {
            if pin == t {
                return Some(format!("i{k}"));
            }
            if pin == c {
                return Some(format!("i{k}n"));
            }
        }
        for (j, (t, c)) in self.outputs.iter().enumerate() {
            if pin == t {
                return Some(format!("o{j}"));
            }
            if pin == c {
                return Some(format!("o{j}n"));
            }
        }
        match pin {
            _ if pin == self.pc => Some("pc".into()),
            _ if pin == self.vpb => Some("vpb".into()),
            _ if pin == self.vgnd => Some("0".into()),
            _ => None,
        }
    }

    /// The pin on deck node `node`.
    pub fn pin_of(&self, node: &str) -> Option<&str> {
        let rails = self.inputs.iter().enumerate().flat_map(|(k, (t, c))| [(format!("i{k}"), t), (format!("i{k}n"), c)]);
        let outs = self.outputs.iter().enumerate().flat_map(|(j, (t, c))| [(format!("o{j}"), t), (format!("o{j}n"), c)]);
        rails.chain(outs).find(|(n, _)| n == node).map(|(_, p)| p.as_str())
    }

    /// For a cell with one input pair, the input rail whose evaluate-phase
    /// value an output pin takes (X = A: X from A, X_N from A_N; X = !A: X
    /// from A_N); None for any other pin or cell.
    pub fn source(&self, output: &str) -> Option<&str> {
        if self.inputs.len() != 1 {
            return None;
        }
        let (j, comp) = self.outputs.iter().enumerate().find_map(|(j, (t, c))| if output == t { Some((j, false)) } else if output == c { Some((j, true)) } else { None })?;
        // the output's true rail follows the input's when it is high for input 1
        let follows = self.truth[1][j] && !self.truth[0][j];
        let (a, a_n) = (&self.inputs[0].0, &self.inputs[0].1);
        Some(if follows != comp { a } else { a_n })
    }
}

/// Delay-table columns of one output pin, ns, one value per load, and its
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

/// What one point measured on one cell (ns, fF), by deck node (`CellPins`):
/// output rails o<j>, o<j>n; input rails i<k>, i<k>n.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub loads_ff: Vec<f64>,
    /// each output rail's tables and max_capacitance
    pub outputs: BTreeMap<String, Arcs>,
    /// each input rail's capacitance
    pub caps: BTreeMap<String, f64>,
    pub cap_pc: f64,
    /// "su_i0_rise", "ho_i1n_fall", ... -> ns (the worst over histories and loads)
    pub constraints: BTreeMap<String, f64>,
}

/// The netlist's pin order for the cell: reads the `.subckt <cell>` line (with
/// `+` continuations) and checks that it has exactly the cell's pins.
pub fn subckt_pins(text: &str, cell: &CellPins, what: &str) -> Result<Vec<String>> {
    let name = &cell.cell;
    let lines: Vec<&str> = text.lines().collect();
    for (i, l) in lines.iter().enumerate() {
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks.len() >= 2 && toks[0].eq_ignore_ascii_case(".subckt") && toks[1] == name {
            let mut pins: Vec<String> = toks[2..].iter().map(|s| s.to_string()).collect();
            for c in &lines[i + 1..] {
                match c.trim().strip_prefix('+') {
                    Some(rest) => pins.extend(rest.split_whitespace().map(|s| s.to_string())),
                    None => break,
                }
            }
            pins.retain(|p| !p.contains('='));
            let mut want: Vec<&str> = cell.ports.iter().map(|p| p.as_str()).collect();
            let mut got: Vec<&str> = pins.iter().map(|s| s.as_str()).collect();
            want.sort();
            got.sort();
            if want != got {
                bail!("{what}: .subckt {name} has pins {pins:?}, expected {:?}", cell.ports);
            }
            return Ok(pins);
        }
    }
    bail!("{what}: no .subckt {name}")
}

/// The plan of one point's decks for `cell`, whose netlist lists `pins` in
/// that order (pure; a unit test renders it).
pub fn plan(cell: &CellPins, point: &Point, pins: &[String], model_lib: &str, spec: &Spec) -> Result<deck::DeckPlan> {
    let inst_nodes = pins.iter().map(|p| cell.node(p).ok_or_else(|| anyhow!("{}: pin {p} is not a pin of the cell", cell.cell))).collect::<Result<Vec<_>>>()?;
    let t = 1.0 / spec.power_clock.frequency_hz;
    Ok(deck::DeckPlan {
        title: format!("rotary-slice charz: {} at {} {} C", cell.cell, point.corner, point.temp_c),
        model_lib: model_lib.to_string(),
        corner: point.corner.clone(),
        temp_c: point.temp_c,
        netlist: "cell.spice".into(),
        cell: cell.cell.clone(),
        inst_nodes,
        inputs: cell.inputs.len(),
        outputs: cell.outputs.len(),
        truth: cell.truth.clone(),
        amp: spec.power_clock.amplitude_v,
        freq: spec.power_clock.frequency_hz,
        loads_f: LOADS_FF.iter().map(|c| c * 1e-15).collect(),
        constraint_loads_f: CONSTRAINT_LOADS_FF.iter().map(|c| c * 1e-15).collect(),
        track_frac: spec.swing.ecrl_track_frac,
        low_frac: spec.swing.ecrl_low_max_frac,
        max_transition: spec.liberty.max_transition_ns * 1e-9,
        cap_iterations: CAP_ITERATIONS,
        cap_min_step: CAP_REL_WIDTH / 4.0,
        delay_frac: spec.liberty.delay_threshold_pct / 100.0,
        slew_upper_frac: spec.liberty.slew_upper_threshold_pct / 100.0,
        pattern: deck::de_bruijn_cycles(cell.truth.len()),
        delay_step: DELAY_STEP,
        constraint_step: CONSTRAINT_STEP,
        search: SEARCH,
        experiments: deck::experiments(t, cell.inputs.len(), &cell.truth),
    })
}

/// The run folder of one cell at one point: build/runs/charz/<cell>_<tag>.
pub fn run_name(cell: &str, point: &Point) -> String {
    format!("{cell}_{}", point.tag())
}

/// Characterizes `cell` at one point on `netlist`, in `dir` (a fresh run
/// folder): the delay run in `dir/delays`, the constraint run in
/// `dir/constraints`, one after the other.
pub fn characterize(cell: &CellPins, point: &Point, netlist: &Path, dir: &Path) -> Result<Measured> {
    let spec = Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let text = std::fs::read_to_string(netlist).with_context(|| format!("{}: cannot read the netlist", netlist.display()))?;
    let pins = subckt_pins(&text, cell, &netlist.display().to_string())?;
    check_style(&text, &cell.cell, point, &netlist.display().to_string())?;
    let p = plan(cell, point, &pins, &kit.fet_lib()?.display().to_string(), &spec)?;
    let mut results = Vec::new();
    for (sub, d) in [("delays", deck::render_delays(&p)), ("constraints", deck::render_constraints(&p))] {
        let d = d.map_err(|e| anyhow!(e))?;
        let sd = dir.join(sub);
        std::fs::create_dir_all(&sd)?;
        // the run folder holds its own copy: the deck never points into build/ or the repository
        std::fs::write(sd.join("cell.spice"), &text)?;
        results.push(run::ngspice(&sd, &d).with_context(|| format!("the {sub} run"))?);
    }
    let mut r = results.remove(0);
    r.extend(results.remove(0));
    fold(&r, &p).with_context(|| format!("results of {}", dir.display()))
}

/// Folds the printed results of both runs into the measured figures (s -> ns, C -> fF).
pub fn fold(r: &BTreeMap<String, f64>, p: &deck::DeckPlan) -> Result<Measured> {
    let get = |k: &str| r.get(k).copied().ok_or_else(|| anyhow!("result r_{k} missing"));
    let mut m = Measured {
        loads_ff: p.loads_f.iter().map(|c| round_ff(c * 1e15)).collect(),
        outputs: BTreeMap::new(),
        caps: p.input_nodes().into_iter().map(|n| (n, 0.0)).collect(),
        cap_pc: 0.0,
        constraints: BTreeMap::new(),
    };
    for node in p.output_nodes() {
        let cycles = p.cycles_high(&node);
        if cycles.is_empty() {
            bail!("the delay pattern never makes output rail {node} high");
        }
        let mut a = Arcs::default();
        for li in 0..p.loads_f.len() {
            let worst = |q: &str| -> Result<f64> {
                let mut w = f64::NEG_INFINITY;
                for n in &cycles {
                    w = w.max(get(&format!("l{li}_c{n}_{node}_{q}"))? * 1e9);
                }
                Ok(w)
            };
            a.cell_rise.push(worst("cr")?);
            a.rise_transition.push(worst("rt")?);
            a.cell_fall.push(worst("cf")?);
            a.fall_transition.push(worst("ft")?);
        }
        m.outputs.insert(node, a);
    }
    for li in 0..p.loads_f.len() {
        for n in p.measured_cycles() {
            for k in 0..p.inputs {
                let node = if p.pattern[n] >> k & 1 == 1 { format!("i{k}") } else { format!("i{k}n") };
                let c = get(&format!("l{li}_c{n}_{node}_qi"))? / p.amp * 1e15;
                let e = m.caps.get_mut(&node).ok_or_else(|| anyhow!("no input rail {node}"))?;
                *e = e.max(c);
            }
            if li == 0 {
                m.cap_pc = m.cap_pc.max(get(&format!("l0_c{n}_qp"))? / p.amp * 1e15);
            }
        }
    }
    // max_capacitance: the deck's bracket must be the one the tables give
    // (the two are computed apart: in ngspice's control language and here)
    let limit = p.max_transition * 1e9;
    for (node, out) in m.outputs.iter_mut() {
        let key = format!("mc_{node}");
        let worst: Vec<f64> = out.rise_transition.iter().zip(&out.fall_transition).map(|(r, f)| r.max(*f)).collect();
        let want = cap_bracket(&m.loads_ff, &worst, limit);
        let found = get(&format!("{key}_found"))? != 0.0;
        let (lo0, hi0) = (round_ff(get(&format!("{key}_lo0"))? * 1e15), round_ff(get(&format!("{key}_hi0"))? * 1e15));
        let close = |a: f64, b: f64| (a - b).abs() < 1e-6;
        match want {
            None if !found => out.max_capacitance = *m.loads_ff.last().ok_or_else(|| anyhow!("no table loads"))?,
            Some((lo, hi)) if found && close(lo, lo0) && close(hi, hi0) => {
                let (mc, mc_hi) = (get(&key)? * 1e15, get(&format!("{key}_hi"))? * 1e15);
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
    for x in &p.experiments {
        for li in 0..p.constraint_loads_f.len() {
            let k = format!("{}_l{li}", x.key);
            let (lo, hi) = (get(&k)?, get(&format!("{k}_hi"))?);
            if get(&format!("{k}_pe"))? != 1.0 {
                bail!(
                    "search {k} (vectors {} -> {}) is not bracketed: it must pass at {:.3} ns (the nominal timing)",
                    x.vectors.0,
                    x.vectors.1,
                    x.v_pass * 1e9
                );
            }
            if get(&format!("{k}_fe"))? != 1.0 {
                // The outputs are right even at the failing end: under this
                // history the rail's timing does not matter within the range
                // (e.g. AND2 with B = 1: a stale A beside A_N pulls X down, and
                // X_N's series A-B stack loses to its pull-up). The range's
                // end is the constraint then: the most lenient timing that
                // was simulated (the passing end must still pass, above).
                if !((hi - x.v_fail).abs() < 1e-15 && lo >= hi) {
                    bail!("search {k}: the failing end passed, but the search did not end on it ({:.4} ns)", hi * 1e9);
                }
                let w = m.constraints.entry(x.figure.clone()).or_insert(f64::NEG_INFINITY);
                *w = w.max(x.v_fail * 1e9);
                continue;
            }
            let tol = (p.search.rel_width * ((lo + hi) / 2.0).abs()).max(p.search.abs_width);
            if !(lo > hi && lo - hi <= tol * (1.0 + 1e-9)) {
                bail!(
                    "search {k}: the bracket ({:.4}, {:.4}) ns did not close to {:.4} ps in {} transients",
                    hi * 1e9,
                    lo * 1e9,
                    tol * 1e12,
                    get(&format!("{k}_n"))?
                );
            }
            let w = m.constraints.entry(x.figure.clone()).or_insert(f64::NEG_INFINITY);
            *w = w.max(lo * 1e9);
        }
    }
    // A crossing found outside its own quarter belongs to another cycle (or
    // the output never crossed): refuse rather than tabulate it.
    let tq = p.period() * 1e9 / 4.0;
    for (name, a) in &m.outputs {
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

/// Where the netlist of `cell` came from, for the Liberty header: its path
/// (relative to the repository root) and what kind of netlist it is.
pub fn provenance(cell: &str, point: &Point, netlist: &Path) -> String {
    let root = crate::paths::root();
    let rel = netlist.strip_prefix(&root).unwrap_or(netlist).display().to_string();
    let pex = crate::paths::pex_spice(&point.corner, cell);
    if netlist == pex || netlist.ends_with(format!("pex/{}/{cell}.spice", point.corner)) {
        format!("{rel} (Magic extraction with parasitic C, style {})", rc_style(&point.corner).unwrap_or("?"))
    } else if netlist.ends_with(format!("schematics/{cell}.spice")) {
        format!("{rel} (hand schematic, STAND-IN without parasitics)")
    } else {
        rel
    }
}

/// The provenance that a Liberty file's header records for `cell`: its line
/// `netlist of <cell>: ...`, or `netlist: ...` in a file with one
/// characterized cell (None when the header records none).
pub fn recorded_provenance(lib: &Library, cell: &str) -> Option<String> {
    let clean = |s: &str| s.trim().trim_end_matches(['.', ';']).to_string();
    let tag = format!("netlist of {cell}: ");
    if let Some(l) = lib.comment.lines().find_map(|l| l.trim().strip_prefix(tag.as_str()).map(clean)) {
        return Some(l);
    }
    let timed: Vec<&Cell> = lib.cells.iter().filter(|c| !c.pins.is_empty()).collect();
    match timed.as_slice() {
        [c] if c.name == cell => lib.comment.lines().find_map(|l| l.trim().strip_prefix("netlist: ").map(clean)),
        _ => None,
    }
}

/// The netlist that a Liberty file's header records for `cell`, under the repository root.
pub fn recorded_netlist(lib: &Library, cell: &str) -> Option<PathBuf> {
    let p = recorded_provenance(lib, cell)?;
    Some(crate::paths::root().join(p.split(" (").next()?.trim()))
}

/// The name of the load template of tables with `n` loads.
fn load_template(n: usize) -> String {
    format!("rs_load_{n}")
}

/// The Liberty group of a characterized cell: each input pin with its
/// capacitance and its setup and hold against PC, PC as a clock pin, each
/// output pin with the delay and transition tables of its deck node, in the
/// order inputs (true rail, complement, pair by pair), PC, outputs.
pub fn cell_group(cell: &CellPins, m: &Measured, spec: &Spec) -> Cell {
    let ls = &spec.liberty;
    let tmpl = load_template(m.loads_ff.len());
    let table = |kind: &str, vals: &[f64]| Table { kind: kind.into(), template: tmpl.clone(), index_1: m.loads_ff.clone(), values: vals.to_vec() };
    let scalar = |kind: &str, v: f64| Table { kind: kind.into(), template: "scalar".into(), index_1: vec![], values: vec![v] };
    let pc = cell.pc.clone();
    let input = |name: &str, rail: &str| Pin {
        name: name.into(),
        direction: "input".into(),
        clock: false,
        capacitance: m.caps.get(rail).copied(),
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
    let mut pins = Vec::new();
    for (k, (t, c)) in cell.inputs.iter().enumerate() {
        pins.push(input(t, &format!("i{k}")));
        pins.push(input(c, &format!("i{k}n")));
    }
    pins.push(Pin { name: pc.clone(), direction: "input".into(), clock: true, capacitance: Some(m.cap_pc), max_capacitance: None, max_transition: None, timings: vec![] });
    for (j, (t, c)) in cell.outputs.iter().enumerate() {
        pins.push(output(t, &m.outputs[&format!("o{j}")]));
        pins.push(output(c, &m.outputs[&format!("o{j}n")]));
    }
    Cell {
        name: cell.cell.clone(),
        area: lef_area(&cell.cell),
        pg_pins: vec![(cell.vpb.clone(), "nwell".into()), (cell.vgnd.clone(), "primary_ground".into())],
        pins,
    }
}

/// The tap's Liberty group: a library cell without logic pins (its area from
/// the committed LEF, its well and ground pg_pins), so that STA and netlists
/// accept it. Every Liberty file holds it.
pub fn tap_group(spec: &Spec) -> Result<Cell> {
    let name = crate::library::tap(spec)?.name.clone();
    Ok(Cell {
        area: lef_area(&name),
        name,
        pg_pins: vec![(spec.library.well_bias_pin.clone(), "nwell".into()), (spec.library.ground_pin.clone(), "primary_ground".into())],
        pins: vec![],
    })
}

/// One characterized cell of a point's Liberty file: its group and where its
/// netlist came from (`provenance`).
#[derive(Debug, Clone, PartialEq)]
pub struct Characterized {
    pub cell: Cell,
    pub provenance: String,
}

/// The Liberty model of the library at one point: the characterized `cells`
/// in the order given, then the tap; `loads_ff` is the delay tables' index.
pub fn liberty(point: &Point, cells: &[Characterized], loads_ff: &[f64], spec: &Spec) -> Result<Library> {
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
    let weakest = cells
        .iter()
        .flat_map(|c| c.cell.pins.iter())
        .filter(|p| p.direction == "output")
        .filter_map(|p| p.max_capacitance)
        .fold(f64::INFINITY, f64::min);
    if !weakest.is_finite() {
        bail!("{} at {}: no characterized output pin to write", spec.library.name, point.tag());
    }
    attrs.push(("default_max_capacitance".into(), n(weakest)));
    attrs.push(("nom_process".into(), "1".into()));
    let prov = match cells {
        [c] => format!("netlist: {}", c.provenance),
        _ => cells.iter().map(|c| format!("netlist of {}: {}", c.cell.name, c.provenance)).collect::<Vec<_>>().join(";\n"),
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
    );
    let mut groups: Vec<Cell> = cells.iter().map(|c| c.cell.clone()).collect();
    groups.push(tap_group(spec)?);
    Ok(Library {
        name: format!("{}__{}", spec.library.name, point.tag()),
        comment,
        attrs,
        nom_temperature: point.temp_c as f64,
        nom_voltage: spec.power_clock.amplitude_v,
        voltage_map: vec![(spec.library.well_bias_pin.clone(), spec.power_clock.well_bias_v), (spec.library.ground_pin.clone(), 0.0)],
        load_template: Some((load_template(loads_ff.len()), loads_ff.to_vec())),
        cells: groups,
    })
}

/// The Liberty model of `point` with `fresh` (a cell just characterized
/// there) and the other characterized cells that `old` (the file being
/// replaced, if any) holds for the same point, in the spec's order; a cell
/// the characterizer no longer applies to is left out. `old` must be of this
/// library and point, and the cells kept must use the same load index.
pub fn merged(point: &Point, fresh: &Characterized, loads_ff: &[f64], old: Option<&Library>, spec: &Spec, what: &str) -> Result<Library> {
    let want_name = format!("{}__{}", spec.library.name, point.tag());
    if let Some(o) = old {
        if o.name != want_name {
            bail!("{what}: holds library {}, not {want_name}: not overwritten (remove it or write elsewhere)", o.name);
        }
    }
    let tmpl = load_template(loads_ff.len());
    let mut cells = Vec::new();
    for entry in spec.cells.iter().filter(|c| released(c) || c.name == fresh.cell.name) {
        if entry.name == fresh.cell.name {
            cells.push(fresh.clone());
            continue;
        }
        let Some(kept) = old.and_then(|o| o.cells.iter().find(|c| c.name == entry.name && !c.pins.is_empty())) else { continue };
        let tables = kept.pins.iter().flat_map(|p| &p.timings).flat_map(|t| &t.tables);
        if tables.filter(|t| t.template != "scalar").any(|t| t.template != tmpl || t.index_1 != loads_ff) {
            bail!("{what}: the tables of {} use another load index than {tmpl}: characterize every cell again (no --cell)", entry.name);
        }
        let provenance = old.and_then(|o| recorded_provenance(o, &entry.name)).unwrap_or_else(|| "not recorded (kept from the earlier file)".into());
        cells.push(Characterized { cell: kept.clone(), provenance });
    }
    if !cells.iter().any(|c| c.cell.name == fresh.cell.name) {
        bail!("{}: the characterizer does not apply to it", fresh.cell.name);
    }
    liberty(point, &cells, loads_ff, spec)
}

/// Writes `fresh` into the Liberty file `out` of `point` (`merged` with what
/// `out` already holds), atomically. An `out` that exists but is not a
/// readable Liberty file of this point is refused, not overwritten.
pub fn write_point(point: &Point, fresh: &Characterized, loads_ff: &[f64], out: &Path, spec: &Spec) -> Result<Library> {
    let old = match out.is_file() {
        true => Some(Library::read(out).with_context(|| format!("{}: not overwritten", out.display()))?),
        false => None,
    };
    let lib = merged(point, fresh, loads_ff, old.as_ref(), spec, &out.display().to_string())?;
    crate::paths::write_atomic(out, crate::views::liberty::write(&lib))?;
    Ok(lib)
}

/// The default netlist of a cell at a point: its extraction, build/pex/<corner>/<cell>.spice.
pub fn default_netlist(cell: &str, point: &Point) -> PathBuf {
    crate::paths::pex_spice(&point.corner, cell)
}

/// The extracted netlist of `cell` at a point, extracted again (and the
/// library drawn first) when missing or older than the cell's GDS, so that a
/// fresh clone characterizes what its own source draws.
pub fn ensure_extracted(cell: &str, point: &Point) -> Result<PathBuf> {
    let pex = default_netlist(cell, point);
    let gds = crate::paths::gds(cell);
    if !gds.is_file() {
        println!("lib: drawing the library for {}", gds.display());
        crate::views::library::draw_and_write(crate::cells::template::PITCH_TRACKS, crate::place::solve::Backend::Z3, true)?;
    }
    let age = |p: &Path| std::fs::metadata(p).and_then(|m| m.modified()).ok();
    match (age(&pex), age(&gds)) {
        (Some(p), Some(g)) if p >= g => Ok(pex),
        _ => {
            println!("lib: extracting {cell} at {} ({})", point.corner, rc_style(&point.corner)?);
            let kit = crate::kit::Kit::from_env()?;
            crate::flow::magic::pex(&kit, cell, &point.corner, None)
        }
    }
}

/// An extracted netlist names its Magic style in its header ("with style X"):
/// it must be the corner's style (spec [corners].rc). A netlist without the
/// header is refused, except the hand schematic of `cell` named as a
/// stand-in (flow::magic::check_netlist_style).
pub fn check_style(text: &str, cell: &str, point: &Point, what: &str) -> Result<()> {
    crate::flow::magic::check_netlist_style(Path::new(what), text, cell, &point.corner, rc_style(&point.corner)?)
}

/// One point's work: the cells to characterize there, each with its
/// netlist, and the Liberty file they go into.
#[derive(Debug, Clone)]
pub struct PointJob {
    pub point: Point,
    pub cells: Vec<(CellPins, PathBuf)>,
    pub out: PathBuf,
}

/// Characterizes every cell of every job, at most `jobs` ngspice runs at a
/// time, each in its run folder build/runs/charz/<cell>_<tag>, and writes
/// each result into its point's Liberty file as soon as it is there
/// (`write_point`): a failed cell leaves every other cell's entry in place.
/// Default netlists (`default_netlist`) are extracted first, one at a time,
/// when missing or stale; any other netlist must exist before anything runs.
/// Fails listing every cell and point that failed.
pub fn run_points(jobs: &[PointJob], n: usize) -> Result<()> {
    let spec = Spec::load()?;
    for j in jobs {
        for (c, net) in &j.cells {
            if *net != default_netlist(&c.cell, &j.point) && !net.is_file() {
                bail!(
                    "{}: netlist of {} not found (the extracted netlist comes from the sign-off extraction, \
                     `make pex`; or name a file, e.g. the cell's hand schematic schematics/{}.spice as a stand-in)",
                    net.display(),
                    c.cell,
                    c.cell
                );
            }
        }
    }
    let errors = std::sync::Mutex::new(Vec::<String>::new());
    let what = |c: &CellPins, p: &Point| format!("{} {} {}C", c.cell, p.corner, p.temp_c);
    // extractions first, one at a time: the points of a corner share one netlist
    let mut units = Vec::new();
    let mut failed_extraction: Vec<(String, String)> = Vec::new();
    for (ji, j) in jobs.iter().enumerate() {
        for (ci, (c, net)) in j.cells.iter().enumerate() {
            if *net == default_netlist(&c.cell, &j.point) {
                let key = (c.cell.clone(), j.point.corner.clone());
                if failed_extraction.contains(&key) {
                    errors.lock().unwrap().push(format!("{}: no extracted netlist (see above)", what(c, &j.point)));
                    continue;
                }
                if let Err(e) = ensure_extracted(&c.cell, &j.point) {
                    errors.lock().unwrap().push(format!("{}: {e:#}", what(c, &j.point)));
                    failed_extraction.push(key);
                    continue;
                }
            }
            units.push((ji, ci));
        }
    }
    let total = units.len();
    let next = std::sync::Mutex::new(0usize);
    // one writer at a time: the cells of a point share its Liberty file
    let writing = std::sync::Mutex::new(());
    std::thread::scope(|s| {
        for _ in 0..n.max(1) {
            s.spawn(|| loop {
                let i = {
                    let mut k = next.lock().unwrap();
                    let i = *k;
                    *k += 1;
                    i
                };
                let Some(&(ji, ci)) = units.get(i) else { break };
                let j = &jobs[ji];
                let (c, net) = &j.cells[ci];
                println!("lib: {} ({} of {total})", what(c, &j.point), i + 1);
                let r = crate::paths::run_dir("charz", &run_name(&c.cell, &j.point))
                    .map_err(anyhow::Error::from)
                    .and_then(|dir| characterize(c, &j.point, net, &dir))
                    .and_then(|m| {
                        let fresh = Characterized { cell: cell_group(c, &m, &spec), provenance: provenance(&c.cell, &j.point, net) };
                        let _w = writing.lock().unwrap_or_else(|e| e.into_inner());
                        write_point(&j.point, &fresh, &m.loads_ff, &j.out, &spec)
                    });
                match r {
                    Ok(_) => println!("lib: wrote {} ({})", j.out.display(), what(c, &j.point)),
                    Err(e) => errors.lock().unwrap().push(format!("{}: {e:#}", what(c, &j.point))),
                }
            });
        }
    });
    let errors = errors.into_inner().unwrap();
    if !errors.is_empty() {
        let all: usize = jobs.iter().map(|j| j.cells.len()).sum();
        bail!("{} of {all} characterizations failed:\n{}", errors.len(), errors.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The buffer, the one released cell today.
    const BUF: &str = "rs_ecrl_buf_1";

    fn buf() -> CellPins {
        CellPins::named(&Spec::load().unwrap(), BUF).unwrap()
    }

    fn buf_plan(corner: &str, temp: i32, model_lib: &str) -> deck::DeckPlan {
        let spec = Spec::load().unwrap();
        let c = buf();
        plan(&c, &Point::new(corner, temp).unwrap(), &c.ports, model_lib, &spec).unwrap()
    }

    #[test]
    fn pins_from_subckt_line_with_continuation() {
        let t = "* x\n.subckt rs_ecrl_buf_1 A A_N X\n+ X_N PC VPB VGND w=1\nM1 a b c d e\n.ends\n";
        assert_eq!(subckt_pins(t, &buf(), "t").unwrap(), vec!["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"]);
        let e = subckt_pins(".subckt rs_ecrl_buf_1 A X PC\n", &buf(), "f.spice").unwrap_err();
        assert!(format!("{e}").contains("f.spice"));
        assert!(subckt_pins(".subckt other A\n", &buf(), "f").is_err());
    }

    #[test]
    fn extraction_style_must_match_the_corner() {
        let tt = Point::new("tt", 27).unwrap();
        let ss = Point::new("ss", 27).unwrap();
        let h = "* rotary-slice: c extracted by Magic from x.gds with style ngspice(), capacitance only\n.subckt c\n";
        assert!(check_style(h, BUF, &tt, "f").is_ok());
        assert!(check_style(h, BUF, &ss, "f").is_err());
        // no header: refused, except the hand schematic named as a stand-in
        let e = check_style(".subckt c\n", BUF, &ss, "f").unwrap_err();
        assert!(format!("{e:#}").contains("names no extraction style"), "{e:#}");
        let sch = crate::paths::schematic(BUF);
        assert!(check_style(".subckt c\n", BUF, &ss, &sch.display().to_string()).is_ok(), "the hand schematic as a stand-in");
    }

    #[test]
    fn decks_render_models_temperature_and_every_measurement() {
        let spec = crate::spec::Spec::load().unwrap();
        let p = buf_plan("ss", -40, "/k/sky130.lib.spice");
        for d in [deck::render_delays(&p).unwrap(), deck::render_constraints(&p).unwrap()] {
            assert!(d.contains(".lib /k/sky130.lib.spice ss\n"));
            assert!(d.contains(".temp -40\n"));
            assert!(d.contains("XDUT i0 i0n o0 o0n pc vpb 0 rs_ecrl_buf_1\n"));
            assert!(d.contains("VPC pcs 0 SIN(9.000000000e-1 9.000000000e-1 1.356000000e7 0 0 -90)"), "phase 0 sine");
            assert!(d.trim_end().ends_with("let r_done = 1\nprint r_done\n.endc\n.end"));
        }
        let d = deck::render_delays(&p).unwrap();
        assert_eq!(d.matches("* -- load ").count(), LOADS_FF.len());
        assert!((p.delay_end() - 9.5 * p.period()).abs() < 1e-15, "the last measured cycle (8) and its recovery");
        assert_eq!(d.matches(&format!("tran 5.000000000e-11 {:.9e} 0 5.000000000e-11\n", p.delay_end())).count(), LOADS_FF.len() + 2, "tables and two searches");
        // max_capacitance: one search per output rail, bracketed after every load, judged against 20 ns
        assert_eq!(d.matches(&format!("while i < {CAP_ITERATIONS}")).count(), 2);
        for key in ["mc_o0", "mc_o0n"] {
            assert_eq!(d.matches(&format!("if {key}_found eq 0\nif w > 2.000000000e-8\n")).count(), LOADS_FF.len());
            for m in ["", "_hi", "_lo0", "_hi0", "_found"] {
                assert!(d.contains(&format!("print r_{key}{m}\n")), "{key}{m}");
            }
        }
        // X (o0) is high in cycles 3, 5, 6 and 7 of the pattern: its search measures those
        let x = &d[d.find("* -- max_capacitance mc_o0:").unwrap()..d.find("* -- max_capacitance mc_o0n:").unwrap()];
        assert!(x.contains("meas tran ft7 trig v(o0) ") && !x.contains("v(o0n)") && !x.contains("ft4 "), "{x}");
        let c = deck::render_constraints(&p).unwrap();
        assert_eq!(c.matches("* -- search ").count(), 8 * CONSTRAINT_LOADS_FF.len());
        assert!(c.contains(&format!("BM_o0 m_o0 0 V = v(o0) - {}*v(pc)\n", spec.swing.ecrl_track_frac)));
        assert_eq!(c.matches(&format!("if n >= {}\n", SEARCH.max_runs)).count(), 16);
    }

    /// Results of both decks for `p`: every cycle's figures, slower in the
    /// cycles that follow a repeat (a figure of history); every search closed.
    fn synthetic(p: &deck::DeckPlan) -> BTreeMap<String, f64> {
        let mut r = BTreeMap::new();
        for li in 0..p.loads_f.len() {
            for n in p.measured_cycles() {
                let slow = if p.pattern[n] == p.pattern[n - 1] { 2.0 } else { 1.0 };
                for j in 0..p.outputs {
                    let k = format!("l{li}_c{n}_{}", p.high_node(j, p.pattern[n]));
                    r.insert(format!("{k}_cr"), slow * 1e-9);
                    r.insert(format!("{k}_rt"), 12e-9);
                    r.insert(format!("{k}_cf"), 0.1e-9);
                    r.insert(format!("{k}_ft"), 15e-9);
                }
                for kk in 0..p.inputs {
                    let node = if p.pattern[n] >> kk & 1 == 1 { format!("i{kk}") } else { format!("i{kk}n") };
                    r.insert(format!("l{li}_c{n}_{node}_qi"), 1.8e-15 * slow);
                }
                r.insert(format!("l{li}_c{n}_qp"), 18e-15);
            }
        }
        for x in &p.experiments {
            for li in 0..p.constraint_loads_f.len() {
                let k = format!("{}_l{li}", x.key);
                let v = -1e-9 * (li as f64 + 1.0);
                r.insert(k.clone(), v);
                r.insert(format!("{k}_hi"), v - 0.2e-12);
                r.insert(format!("{k}_pe"), 1.0);
                r.insert(format!("{k}_fe"), 1.0);
                r.insert(format!("{k}_n"), 12.0);
            }
        }
        // every transition within 20 ns: no search, the deck's lo stays on the last load
        for n in p.output_nodes() {
            let last = *p.loads_f.last().unwrap();
            for (m, v) in [("", last), ("_hi", 0.0), ("_lo0", last), ("_hi0", 0.0), ("_found", 0.0)] {
                r.insert(format!("mc_{n}{m}"), v);
            }
        }
        r
    }

    /// The synthetic results with X's fall transition over 20 ns from load 4
    /// (8 fF) on, and the deck's search for X ending on (lo, hi) fF.
    fn over_from_load_4(p: &deck::DeckPlan, lo0: f64, lo: f64, hi: f64) -> BTreeMap<String, f64> {
        let mut r = synthetic(p);
        for li in 4..p.loads_f.len() {
            r.insert(format!("l{li}_c6_o0_ft"), (20.5 + li as f64) * 1e-9);
        }
        for (m, v) in [("", lo), ("_hi", hi), ("_lo0", lo0), ("_hi0", 8.0), ("_found", 1.0)] {
            r.insert(format!("mc_o0{m}"), if m == "_found" { v } else { v * 1e-15 });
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
        let p = buf_plan("ss", -40, "m");
        let mc = |m: &Measured, n: &str| m.outputs[n].max_capacitance;
        // none over the limit: the table's largest load
        let m = fold(&synthetic(&p), &p).unwrap();
        assert_eq!((mc(&m, "o0"), mc(&m, "o0n")), (20.0, 20.0));
        // over from 8 fF: the search's passing side, rounded to 1e-6 fF
        let m = fold(&over_from_load_4(&p, 4.0, 6.2769339, 6.2771309), &p).unwrap();
        assert_eq!(mc(&m, "o0"), 6.276934);
        assert_eq!(mc(&m, "o0n"), 20.0);
        // the widest bracket accepted: CAP_REL_WIDTH of the value, and just past it
        let lo = 6.0;
        assert!(fold(&over_from_load_4(&p, 4.0, lo, lo * (1.0 + CAP_REL_WIDTH) - 1e-9), &p).is_ok());
        let e = fold(&over_from_load_4(&p, 4.0, lo, lo * (1.0 + CAP_REL_WIDTH) + 1e-9), &p).unwrap_err();
        assert!(format!("{e:#}").contains("mc_o0: the search"), "{e:#}");
        // a result outside the table's bracket
        assert!(fold(&over_from_load_4(&p, 4.0, 8.0, 8.001), &p).is_err());
        // the deck's bracket differs from the tables' (4, 8) fF
        let e = fold(&over_from_load_4(&p, 2.0, 6.0, 6.001), &p).unwrap_err();
        assert!(format!("{e:#}").contains("the tables give (4, 8) fF"), "{e:#}");
        // the deck found no crossing where the tables have one, and the reverse
        let mut r = over_from_load_4(&p, 4.0, 6.0, 6.001);
        r.insert("mc_o0_found".into(), 0.0);
        assert!(fold(&r, &p).is_err());
        let mut r = synthetic(&p);
        r.insert("mc_o0n_found".into(), 1.0);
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
                name: BUF.into(),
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
        assert_eq!(fo4_floor(l.cell(BUF).unwrap(), 4.0, 1.0).unwrap(), 6.0);
        let fig = |mx: f64, mxn: f64| {
            let l = lib_with(1.2, 1.25, mx, mxn);
            fo4_figure(&[("ss_n40C".to_string(), &l)], BUF, &spec).unwrap()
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
        assert_eq!(fo4_figure(&[("p".to_string(), &l)], BUF, &spec).unwrap().missed().len(), 1);
        // a pin without max_capacitance is an error, not a pass
        let mut l = lib_with(1.2, 1.25, 6.0, 20.0);
        l.cells[0].pins[3].max_capacitance = None;
        assert!(fo4_figure(&[("p".to_string(), &l)], BUF, &spec).is_err());
    }

    #[test]
    fn fold_keeps_the_worst_and_refuses_unbracketed_open_or_stray_results() {
        let p = buf_plan("tt", 27, "m");
        let r = synthetic(&p);
        let m = fold(&r, &p).unwrap();
        assert!((m.outputs["o0"].cell_rise[0] - 2.0).abs() < 1e-12, "the slower history is kept");
        assert!((m.caps["i0"] - 2.0).abs() < 1e-9 && (m.cap_pc - 10.0).abs() < 1e-9);
        assert!((m.constraints["su_i0_rise"] + 1.0).abs() < 1e-12, "the larger over loads");
        // a failing end that passes: the range's end is the figure, if the search ended there
        let mut open = r.clone();
        open.insert("ho_i0n_fall_h0_l1_fe".into(), 0.0);
        assert!(format!("{:#}", fold(&open, &p).unwrap_err()).contains("did not end on it"));
        let fail_end = p.experiments.iter().find(|x| x.key == "ho_i0n_fall_h0").unwrap().v_fail;
        open.insert("ho_i0n_fall_h0_l1_hi".into(), fail_end);
        let m = fold(&open, &p).unwrap();
        assert!((m.constraints["ho_i0n_fall"] + 1.0).abs() < 1e-12, "the 0.5 fF search (-1 ns) is larger than the range's end");
        open.insert("ho_i0n_fall_h0_l0_fe".into(), 0.0);
        open.insert("ho_i0n_fall_h0_l0_hi".into(), fail_end);
        let m = fold(&open, &p).unwrap();
        assert!((m.constraints["ho_i0n_fall"] - fail_end * 1e9).abs() < 1e-9, "both loads unbounded: the range's end");
        let mut bad = r.clone();
        bad.insert("su_i0_rise_h0_l0_pe".into(), 0.0);
        assert!(format!("{:#}", fold(&bad, &p).unwrap_err()).contains("not bracketed"));
        // a bracket just within its width (1 ps at -1 ns: 0.1 %) and just past it
        let mut ok = r.clone();
        ok.insert("su_i0_rise_h0_l0_hi".into(), -1e-9 - 1e-12);
        assert!(fold(&ok, &p).is_ok());
        let mut bad = r.clone();
        bad.insert("su_i0_rise_h0_l0_hi".into(), -1e-9 - 1.002e-12);
        assert!(format!("{:#}", fold(&bad, &p).unwrap_err()).contains("did not close"));
        // near zero the absolute width (0.25 ps) holds, and just past it fails
        let mut ok = r.clone();
        ok.insert("ho_i0_fall_h0_l0".into(), 1e-13);
        ok.insert("ho_i0_fall_h0_l0_hi".into(), 1e-13 - 0.25e-12);
        assert!(fold(&ok, &p).is_ok());
        let mut bad = ok.clone();
        bad.insert("ho_i0_fall_h0_l0_hi".into(), 1e-13 - 0.2501e-12);
        assert!(fold(&bad, &p).is_err());
        let mut bad = r.clone();
        bad.insert("l3_c6_o0_cf".into(), 40e-9); // past the next evaluate
        assert!(format!("{:#}", fold(&bad, &p).unwrap_err()).contains("cell_fall"));
        let mut bad = r.clone();
        bad.remove("l6_c8_o0n_ft");
        assert!(fold(&bad, &p).is_err());
    }

    /// Every worst-of of the fold, on unequal inputs in both orders: the
    /// larger cell_rise (histories), the larger capacitance (cycles), the
    /// larger constraint (histories and loads) is kept whichever comes
    /// first; min for max would keep the other.
    #[test]
    fn every_worst_of_keeps_the_larger_in_both_orders() {
        let truth: Vec<Vec<bool>> = (0..4).map(|v| vec![v == 3]).collect();
        let spec = Spec::load().unwrap();
        let and2 = CellPins::named(&spec, "rs_ecrl_and2_1").unwrap();
        assert_eq!(and2.truth, truth);
        let p = plan(&and2, &Point::new("tt", 27).unwrap(), &and2.ports, "m", &spec).unwrap();
        let base = synthetic(&p);
        let o0 = p.cycles_high("o0");
        let (a, b) = (o0[0], o0[1]);
        let cx = p.experiments.iter().filter(|x| x.figure == "su_i1_rise").map(|x| x.key.clone()).collect::<Vec<_>>();
        assert_eq!(cx.len(), 2, "two histories of B's setup");
        for (first, second) in [(a, b), (b, a)] {
            let mut r = base.clone();
            r.insert(format!("l0_c{first}_o0_cr"), 3e-9);
            r.insert(format!("l0_c{second}_o0_cr"), 0.5e-9);
            r.insert(format!("l0_c{first}_i0_qi"), 3.6e-15);
            r.insert(format!("l0_c{second}_i0_qi"), 0.9e-15);
            let m = fold(&r, &p).unwrap();
            assert!((m.outputs["o0"].cell_rise[0] - 3.0).abs() < 1e-12);
            assert!((m.caps["i0"] - 2.0).abs() < 1e-9);
        }
        for (h0, h1) in [(&cx[0], &cx[1]), (&cx[1], &cx[0])] {
            let mut r = base.clone();
            r.insert(format!("{h0}_l0"), -0.5e-9);
            r.insert(format!("{h0}_l0_hi"), -0.5e-9 - 0.2e-12);
            r.insert(format!("{h1}_l1"), -3e-9);
            r.insert(format!("{h1}_l1_hi"), -3e-9 - 0.2e-12);
            let m = fold(&r, &p).unwrap();
            assert!((m.constraints["su_i1_rise"] + 0.5).abs() < 1e-12, "{h0} first");
        }
    }

    #[test]
    fn corners_are_known() {
        assert!(Point::new("tt", 27).is_ok());
        assert!(Point::new("xx", 27).is_err());
        assert_eq!(Point::new("ss", -40).unwrap().tag(), "ss_n40C");
    }

    #[test]
    fn pins_and_nodes_come_from_the_spec_entry() {
        let spec = Spec::load().unwrap();
        let b = buf();
        assert_eq!((b.inputs.clone(), b.outputs.clone()), (vec![("A".to_string(), "A_N".to_string())], vec![("X".to_string(), "X_N".to_string())]));
        let nodes = b.nodes();
        let nodes: Vec<(&str, &str)> = nodes.iter().map(|(p, n)| (p.as_str(), n.as_str())).collect();
        assert_eq!(nodes, [("A", "i0"), ("A_N", "i0n"), ("X", "o0"), ("X_N", "o0n"), ("PC", "pc"), ("VPB", "vpb"), ("VGND", "0")]);
        assert_eq!((b.source("X"), b.source("X_N"), b.source("A")), (Some("A"), Some("A_N"), None));
        // a made-up one-input cell with other pin names and an inverting function
        let mut inv = spec.cell(BUF).unwrap().clone();
        inv.inputs = vec!["D".into()];
        inv.outputs = toml::map::Map::from_iter([("Q".to_string(), toml::Value::String("!D".into()))]);
        inv.ports = Some(["D", "D_N", "Q", "Q_N", "PC", "VPB", "VGND"].map(String::from).to_vec());
        let p = CellPins::of(&inv, &spec.library).unwrap();
        assert_eq!(p.truth, [vec![true], vec![false]]);
        assert_eq!((p.node("D").as_deref(), p.node("Q").as_deref(), p.node("Q_N").as_deref()), (Some("i0"), Some("o0"), Some("o0n")));
        assert_eq!(p.source("Q"), Some("D_N"));
        // the adder: three input pairs, two output pairs, in the spec's order
        let fa = CellPins::named(&spec, "rs_ecrl_fa_1").unwrap();
        assert_eq!(fa.inputs.iter().map(|i| i.0.as_str()).collect::<Vec<_>>(), ["A", "B", "CI"]);
        assert_eq!(fa.outputs.iter().map(|o| o.0.as_str()).collect::<Vec<_>>(), ["S", "CO"]);
        assert_eq!(fa.pin_of("o1n"), Some("CO_N"));
        // A=1 B=1 CI=0: S=0, CO=1
        assert_eq!(fa.truth[0b011], [false, true]);
        assert_eq!(fa.source("S"), None, "no single source rail for a cell of several inputs");
        let e = CellPins::named(&spec, "rs_tap_1").unwrap_err().to_string();
        assert!(e.contains("kind tap") && e.contains("written with every Liberty file"), "{e}");
    }

    #[test]
    fn select_takes_the_released_cells_and_refuses_the_others_by_name() {
        let spec = Spec::load().unwrap();
        let names = |v: Vec<&CellEntry>| v.iter().map(|c| c.name.clone()).collect::<Vec<_>>();
        // without a name: the cells with a Verilog model (released); with one: any it applies to
        assert_eq!(names(select(&spec, None, "x").unwrap()), [BUF]);
        assert_eq!(names(select(&spec, Some(BUF), "x").unwrap()), [BUF]);
        assert_eq!(names(select(&spec, Some("rs_ecrl_and2_1"), "x").unwrap()), ["rs_ecrl_and2_1"]);
        assert!(!released(spec.cell("rs_ecrl_and2_1").unwrap()));
        let e = format!("{:#}", select(&spec, Some("rs_tap_1"), "characterization").unwrap_err());
        assert!(e.contains("its Liberty entry (area and pg_pins) is written with every Liberty file"), "{e}");
        let e = format!("{:#}", select(&spec, Some("rs_nosuch"), "characterization").unwrap_err());
        assert!(e.contains("no cell 'rs_nosuch'"), "{e}");
        // what the manifest lists: Liberty and Verilog for the buffer and the tap
        let with: Vec<&str> = crate::library::drawn(&spec).into_iter().filter(|c| in_liberty(c)).map(|c| c.name.as_str()).collect();
        assert_eq!(with, ["rs_tap_1", BUF]);
    }

    /// What a Liberty cell group says, back as what the deck measured.
    fn measured_of(c: &Cell, pins: &CellPins, loads_ff: &[f64]) -> Measured {
        let arcs = |pin: &str| {
            let p = c.pin(pin).unwrap();
            let t = |tt: &str, k: &str| p.table(&pins.pc, tt, k).unwrap().values.clone();
            Arcs {
                cell_rise: t("rising_edge", "cell_rise"),
                rise_transition: t("rising_edge", "rise_transition"),
                cell_fall: t("falling_edge", "cell_fall"),
                fall_transition: t("falling_edge", "fall_transition"),
                max_capacitance: p.max_capacitance.unwrap(),
            }
        };
        let mut constraints = BTreeMap::new();
        let mut caps = BTreeMap::new();
        let mut outputs = BTreeMap::new();
        for pin in &pins.ports {
            let Some(node) = pins.node(pin) else { continue };
            if node.starts_with('i') {
                caps.insert(node.clone(), c.pin(pin).unwrap().capacitance.unwrap());
                for (tt, k) in [("setup_rising", "su"), ("hold_rising", "ho")] {
                    for (kind, edge) in [("rise_constraint", "rise"), ("fall_constraint", "fall")] {
                        let v = c.pin(pin).unwrap().table(&pins.pc, tt, kind).unwrap().values[0];
                        constraints.insert(format!("{k}_{node}_{edge}"), v);
                    }
                }
            } else if node.starts_with('o') {
                outputs.insert(node, arcs(pin));
            }
        }
        Measured { loads_ff: loads_ff.to_vec(), outputs, caps, cap_pc: c.pin(&pins.pc).unwrap().capacitance.unwrap(), constraints }
    }

    /// Every committed Liberty file is what the writer makes of its own
    /// numbers, byte for byte: the cell group from the spec's pins, the tap's
    /// group, the header and the attributes (a run that measures the same
    /// numbers writes the same file).
    #[test]
    fn the_committed_liberty_files_are_what_the_writer_makes_of_their_numbers() {
        let spec = Spec::load().unwrap();
        let b = buf();
        for p in spec.ci_points() {
            let path = crate::paths::liberty(&p.corner, p.temp_c);
            let text = std::fs::read_to_string(&path).unwrap();
            let committed = crate::views::liberty::parse(&text).unwrap();
            let loads = committed.load_template.clone().unwrap().1;
            let m = measured_of(committed.cell(BUF).unwrap(), &b, &loads);
            let prov = recorded_provenance(&committed, BUF).unwrap();
            assert_eq!(recorded_netlist(&committed, BUF), Some(crate::paths::pex_spice(&p.corner, BUF)), "{}", path.display());
            assert_eq!(prov, provenance(BUF, &p, &crate::paths::pex_spice(&p.corner, BUF)));
            let fresh = Characterized { cell: cell_group(&b, &m, &spec), provenance: prov };
            let lib = liberty(&p, &[fresh.clone()], &m.loads_ff, &spec).unwrap();
            assert!(crate::views::liberty::write(&lib) == text, "{}: the writer makes another file of its numbers", path.display());
            // written into the committed file (kept cells and all), the same again
            let again = merged(&p, &fresh, &m.loads_ff, Some(&committed), &spec, "f").unwrap();
            assert!(crate::views::liberty::write(&again) == text, "{}", path.display());
        }
    }

    /// default_max_capacitance is the smallest output pin's max_capacitance,
    /// whichever pin and cell holds it (both orders of two unequal pins).
    #[test]
    fn default_max_capacitance_is_the_smallest_in_both_orders() {
        let spec = Spec::load().unwrap();
        let p = Point::new("ss", -40).unwrap();
        let committed = Library::read(&crate::paths::liberty("ss", -40)).unwrap();
        let b = buf();
        let loads = committed.load_template.clone().unwrap().1;
        for (x, xn) in [(5.0, 7.0), (7.0, 5.0)] {
            let mut m = measured_of(committed.cell(BUF).unwrap(), &b, &loads);
            m.outputs.get_mut("o0").unwrap().max_capacitance = x;
            m.outputs.get_mut("o0n").unwrap().max_capacitance = xn;
            let fresh = Characterized { cell: cell_group(&b, &m, &spec), provenance: "n".into() };
            let l = liberty(&p, &[fresh], &loads, &spec).unwrap();
            assert_eq!(l.attr("default_max_capacitance"), Some("5.0000"), "X {x}, X_N {xn}");
        }
    }

    #[test]
    fn a_point_file_keeps_its_other_cells_and_refuses_another_points_file() {
        let spec = Spec::load().unwrap();
        let p = Point::new("tt", 27).unwrap();
        let committed = Library::read(&crate::paths::liberty("tt", 27)).unwrap();
        let b = buf();
        let loads = committed.load_template.clone().unwrap().1;
        let mut m = measured_of(committed.cell(BUF).unwrap(), &b, &loads);
        m.cap_pc = 99.0;
        let fresh = Characterized { cell: cell_group(&b, &m, &spec), provenance: "n.spice".into() };
        // the fresh group replaces the old one; the tap stays last
        let l = merged(&p, &fresh, &loads, Some(&committed), &spec, "f").unwrap();
        assert_eq!(l.cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), [BUF, "rs_tap_1"]);
        assert_eq!(l.cell(BUF).unwrap().pin("PC").unwrap().capacitance, Some(99.0));
        assert!(l.comment.contains("\nnetlist: n.spice.\n"), "{}", l.comment);
        // a group of a cell that is not released (AND2 has no Verilog model) is not kept
        let mut old = committed.clone();
        let mut and2 = old.cells[0].clone();
        and2.name = "rs_ecrl_and2_1".into();
        old.cells.insert(1, and2);
        assert_eq!(merged(&p, &fresh, &loads, Some(&old), &spec, "f").unwrap().cells.len(), 2);
        // the file of another point is refused, naming it
        let e = merged(&Point::new("ss", 27).unwrap(), &fresh, &loads, Some(&committed), &spec, "old.lib").unwrap_err().to_string();
        assert!(e.contains("old.lib: holds library rotary_slice_sky130__tt_027C, not rotary_slice_sky130__ss_027C"), "{e}");
        // several cells: one netlist line each, read back per cell
        let mut other = fresh.clone();
        other.cell.name = "rs_other_1".into();
        other.provenance = "o.spice".into();
        let l = liberty(&p, &[fresh.clone(), other], &loads, &spec).unwrap();
        assert!(l.comment.contains(&format!("\nnetlist of {BUF}: n.spice;\nnetlist of rs_other_1: o.spice.\n")), "{}", l.comment);
        let back = crate::views::liberty::parse(&crate::views::liberty::write(&l)).unwrap();
        assert_eq!(recorded_provenance(&back, BUF).as_deref(), Some("n.spice"));
        assert_eq!(recorded_provenance(&back, "rs_other_1").as_deref(), Some("o.spice"));
        assert_eq!(recorded_provenance(&back, "rs_tap_1"), None);
    }

    /// A file written by `write_point` into a run folder: the tap's entry comes
    /// with the cell's, and an existing file that is not Liberty is refused and kept.
    #[test]
    fn write_point_refuses_a_file_it_cannot_read() {
        let spec = Spec::load().unwrap();
        let dir = crate::paths::run_dir("test-charz", "write-point").unwrap();
        let p = Point::new("tt", 27).unwrap();
        let committed = Library::read(&crate::paths::liberty("tt", 27)).unwrap();
        let b = buf();
        let loads = committed.load_template.clone().unwrap().1;
        let fresh = Characterized { cell: cell_group(&b, &measured_of(committed.cell(BUF).unwrap(), &b, &loads), &spec), provenance: "n".into() };
        let out = dir.join("a.lib");
        let l = write_point(&p, &fresh, &loads, &out, &spec).unwrap();
        assert_eq!(l.cells.last().unwrap().name, "rs_tap_1");
        assert_eq!(std::fs::read_to_string(&out).unwrap(), crate::views::liberty::write(&l));
        let junk = dir.join("junk.lib");
        std::fs::write(&junk, "not liberty").unwrap();
        let e = format!("{:#}", write_point(&p, &fresh, &loads, &junk, &spec).unwrap_err());
        assert!(e.contains("junk.lib: not overwritten"), "{e}");
        assert_eq!(std::fs::read_to_string(&junk).unwrap(), "not liberty");
    }
}

//! The chain bench on a cell netlist (extracted with parasitics, or a stand-in):
//! four copies of the cell, stage k on power-clock phase k with a source of
//! its own, stage k+1's first input pair driven by stage k's first output
//! pair, every other input an ideal dual-rail source on the phase before
//! (stimulus.rs plans their data). Every output pair that drives no stage
//! drives a load copy of the cell on the next phase (the first input pair
//! of a copy whose other inputs are held, spec [energy].comparison_load), so
//! every cell drives one copy of itself: the middle stage's energy is the FO1
//! figure. VPB is DC at the clock peak.
//!
//! The comparison load (the FO4 figure of spec [energy]) is not here: it is
//! the energy bench's (energy.rs, docs/energy.md), which builds its circuit
//! from the same parts (`Circuit`).
//!
//! One ngspice run holds everything at a corner and temperature: the samples
//! of every output pair of every stage at its crest and end of hold, the
//! lowest tracking margin from crest to end of hold (spec [swing]), the
//! energies over the middle stage's de Bruijn window, and its PC-to-output
//! timing.

use super::check::{self, Logic};
use super::stimulus::{Plan, Timing, MIDDLE, STAGES};
use crate::flow::ngspice::{self, Deck, Edge, Models};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// Around each rising edge from low of the middle stage's first output (the
/// edges pc_to_x averages), from EDGE_BEFORE_S before PC's 50 % rising
/// crossing to EDGE_AFTER_S after it, a time point at least every
/// EDGE_STEP_S (the breakpoints of a source of their own): the crossings are
/// interpolated between time points, and at the run's largest step pc_to_x
/// at tt 125 C (0.15 ns) came out 3.5 % short of a run at 20 ps; with these
/// points it is within 0.2 % (docs/chain.md, "Step").
pub const EDGE_STEP_S: f64 = 100e-12;
pub const EDGE_BEFORE_S: f64 = 0.5e-9;
pub const EDGE_AFTER_S: f64 = 8e-9;

#[derive(Debug, Clone)]
pub struct ChainParams {
    pub cell: String,
    /// A file holding `.subckt <cell> <ports>`.
    pub netlist: PathBuf,
    /// The cell's ports in the spec's order (its `ports`).
    pub ports: Vec<String>,
    /// Spec [library]: the complement suffix and the three supply pins.
    pub suffix: String,
    pub pc_pin: String,
    pub vpb_pin: String,
    pub gnd_pin: String,
    pub plan: Plan,
    /// The cell's truth table, [output][vector] (stimulus::truth_table).
    pub table: Vec<Vec<bool>>,
    pub models: Models,
    pub temp_c: i32,
    pub timing: Timing,
    pub vpb_v: f64,
    /// Spec [swing].ecrl_track_frac: from the crest to the end of hold the high
    /// rail must stay at or above this fraction of V(PC).
    pub track_frac: f64,
    /// Largest transient step (see MAX_STEP_S in bench/mod.rs).
    pub max_step_s: f64,
}

/// One sample of the two rails of an output pair.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rails {
    pub x: f64,
    pub x_n: f64,
}

impl Rails {
    pub fn high(&self) -> f64 {
        self.x.max(self.x_n)
    }
    pub fn low(&self) -> f64 {
        self.x.min(self.x_n)
    }
}

/// Timing of the middle stage's first output in one cycle where it goes high.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeTiming {
    pub cycle: usize,
    /// PC 50 % rising to the output's 50 % rising.
    pub pc_to_x_rise_s: f64,
    /// PC 50 % falling to the output's 50 % falling.
    pub pc_to_x_fall_s: f64,
    /// The output was low in the cycle before (its value changes 0 -> 1): it
    /// rises from its low level. Otherwise it starts from the level it kept
    /// after the last recovery (about one pFET threshold), which the rising
    /// input can couple above 50 % before PC gets there.
    pub from_low: bool,
}

/// A copy of the cell whose outputs the run checks: one of the four stages.
#[derive(Debug, Clone, PartialEq)]
pub struct Checked {
    /// "s0".."s3".
    pub tag: String,
    /// Its power-clock phase.
    pub phase: usize,
    /// The stage whose vectors it holds.
    pub stage: usize,
}

/// The copies whose outputs a run checks.
pub fn checked() -> Vec<Checked> {
    (0..STAGES).map(|k| Checked { tag: format!("s{k}"), phase: k, stage: k }).collect()
}

#[derive(Debug, Clone)]
pub struct ChainResult {
    pub params: ChainParams,
    pub checked: Vec<Checked>,
    /// [checked copy][output][cycle] at the crest.
    pub crest: Vec<Vec<Vec<Rails>>>,
    /// [checked copy][output][cycle] at the end of hold (SDC falling edge); informative.
    pub hold: Vec<Vec<Vec<Rails>>>,
    /// [checked copy][output][cycle] the lowest tracking margin from the crest
    /// to the end of hold: min of max(V(P), V(P_N)) - track_frac x V(PC_k)
    /// (check::track_margin) over the transient's time points in between and
    /// at the two ends.
    pub track: Vec<Vec<Vec<f64>>>,
    /// Energy delivered by the middle stage's PC source over the window (J).
    pub e_pc_j: f64,
    /// Energy delivered by the VPB source over the same window (J), all cells.
    pub e_vpb_j: f64,
    /// Cells on the VPB source.
    pub cells_on_vpb: usize,
    /// Power-clock cycles in the window.
    pub window_cycles: usize,
    /// The middle stage's PC source energy in each cycle of the window (J).
    pub e_pc_cycle_j: Vec<f64>,
    /// The middle stage's first-output edges, or why they could not be measured.
    pub edges: std::result::Result<Vec<EdgeTiming>, String>,
    pub dir: PathBuf,
}

/// Where a read-out differs from the spec's function.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub tag: String,
    pub output: String,
    pub cycle: usize,
    pub vector: String,
    pub want: bool,
    pub got: Logic,
}

impl std::fmt::Display for Miss {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} cycle {}: {} = {} at {}, read {}", self.tag, self.cycle, self.output, u8::from(self.want), self.vector, self.got)
    }
}

impl ChainResult {
    /// The read-out of every checked copy at its crest, [copy][output][cycle].
    pub fn logic(&self) -> Vec<Vec<Vec<Logic>>> {
        let a = self.params.timing.amplitude_v;
        self.crest.iter().map(|c| c.iter().map(|o| o.iter().map(|r| check::classify(r.x, r.x_n, a)).collect()).collect()).collect()
    }
    /// The first output of the four stages, [stage][cycle] (what the Verilog
    /// model of a one-output cell is compared with).
    pub fn first_output_logic(&self) -> Vec<Vec<Logic>> {
        self.logic().into_iter().take(STAGES).map(|mut c| c.swap_remove(0)).collect()
    }
    /// Every place where the read-out differs from the spec's function of the
    /// copy's input vector, in time order (cycle first).
    pub fn function_misses(&self) -> Vec<Miss> {
        let p = &self.params;
        let logic = self.logic();
        let mut out = Vec::new();
        for n in 0..p.plan.cycles() {
            for (i, c) in self.checked.iter().enumerate() {
                let v = p.plan.vectors[c.stage][n];
                for (o, name) in p.plan.outputs.iter().enumerate() {
                    let want = p.table[o][v as usize];
                    let got = logic[i][o][n];
                    if got != if want { Logic::One } else { Logic::Zero } {
                        let vector = p.plan.inputs.iter().enumerate().map(|(j, x)| format!("{x}={}", v >> j & 1)).collect::<Vec<_>>().join(" ");
                        out.push(Miss { tag: c.tag.clone(), output: name.clone(), cycle: n, vector, want, got });
                    }
                }
            }
        }
        out
    }
    /// Energy of one cell per cycle at FO1: the middle stage's PC source plus
    /// its share of VPB.
    pub fn energy_fo1_j(&self) -> f64 {
        (self.e_pc_j + self.e_vpb_j / self.cells_on_vpb as f64) / self.window_cycles as f64
    }
    /// The middle stage's edges; an error when some could not be measured.
    pub fn edges(&self) -> Result<&[EdgeTiming]> {
        match &self.edges {
            Ok(e) if !e.is_empty() => Ok(e),
            Ok(_) => bail!("{}: no rising first output in the energy window", self.dir.display()),
            Err(s) => bail!("{s}"),
        }
    }
    /// Mean PC-to-output rising delay of the middle stage's first output over
    /// the window's cycles where it rises from low (0 -> 1).
    pub fn pc_to_x_s(&self) -> Result<f64> {
        self.mean_rise(true)
    }
    /// The same over the cycles where it was already high (1 -> 1), informative.
    pub fn pc_to_x_after_high_s(&self) -> Result<f64> {
        self.mean_rise(false)
    }
    fn mean_rise(&self, from_low: bool) -> Result<f64> {
        let e: Vec<f64> = self.edges()?.iter().filter(|e| e.from_low == from_low).map(|e| e.pc_to_x_rise_s).collect();
        if e.is_empty() {
            bail!("{}: no such rising output in the energy window", self.dir.display());
        }
        Ok(e.iter().sum::<f64>() / e.len() as f64)
    }
    /// Worst rails at the end of hold over every copy, output and cycle:
    /// (lowest high, highest low); informative.
    pub fn hold_worst(&self) -> (f64, f64) {
        worst(&self.hold)
    }
    /// Worst rails at the crest over every copy, output and cycle: (lowest high, highest low).
    pub fn crest_worst(&self) -> (f64, f64) {
        worst(&self.crest)
    }
    /// The same over the middle stage alone, every output and cycle (what
    /// the report gives: the cell driven by a cell, driving one copy of itself).
    pub fn middle_crest_worst(&self) -> (f64, f64) {
        worst(&self.crest[MIDDLE..=MIDDLE])
    }
    /// The lowest tracking margin of the middle stage alone (V).
    pub fn middle_track_worst(&self) -> f64 {
        self.track[MIDDLE].iter().flatten().copied().fold(f64::INFINITY, f64::min)
    }
    /// The swing at the crest: the lowest high rail minus the highest low rail.
    pub fn crest_swing_v(&self) -> f64 {
        let (h, l) = self.crest_worst();
        h - l
    }
    /// The lowest tracking margin over every copy, output and cycle (V).
    pub fn track_worst(&self) -> f64 {
        self.track.iter().flatten().flatten().copied().fold(f64::INFINITY, f64::min)
    }
    /// The point's margins against spec [swing].
    pub fn swing(&self, s: &crate::spec::SwingSpec) -> check::Swing {
        let (h, l) = self.crest_worst();
        check::Swing::of(h, l, self.track_worst(), self.params.timing.amplitude_v, s)
    }
}

fn worst(s: &[Vec<Vec<Rails>>]) -> (f64, f64) {
    let hi = s.iter().flatten().flatten().map(|r| r.high()).fold(f64::INFINITY, f64::min);
    let lo = s.iter().flatten().flatten().map(|r| r.low()).fold(f64::NEG_INFINITY, f64::max);
    (hi, lo)
}

/// Checks that `netlist` holds `.subckt <cell>` with the cell's ports in the
/// spec's order and writes a copy without any `.end` card (an extracted
/// top-level netlist may end with one, which would end our deck) into `dir`.
pub fn prepare_netlist(netlist: &Path, cell: &str, ports: &[String], dir: &Path) -> Result<PathBuf> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("{}: cannot read the cell netlist", netlist.display()))?;
    let pins = subckt_pins(&text, cell).with_context(|| format!("{}: no .subckt {cell}", netlist.display()))?;
    if pins != ports {
        bail!("{}: .subckt {cell} has pins {:?}, expected {:?} (the spec's ports)", netlist.display(), pins, ports);
    }
    let kept: Vec<&str> = text.lines().filter(|l| !l.trim().eq_ignore_ascii_case(".end")).collect();
    let to = dir.join(format!("{cell}.spice"));
    std::fs::write(&to, kept.join("\n") + "\n")?;
    Ok(to)
}

/// The pins of `.subckt <cell>` (continuation lines joined), or None.
pub fn subckt_pins(text: &str, cell: &str) -> Option<Vec<String>> {
    let mut lines = text.lines().peekable();
    while let Some(l) = lines.next() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell {
            let mut pins: Vec<String> = w[2..].iter().map(|s| s.to_string()).collect();
            while let Some(n) = lines.peek() {
                match n.trim_start().strip_prefix('+') {
                    Some(rest) => {
                        pins.extend(rest.split_whitespace().map(|s| s.to_string()));
                        lines.next();
                    }
                    None => break,
                }
            }
            pins.retain(|p| !p.contains('='));
            return Some(pins);
        }
    }
    None
}

/// The circuit of a run, as instances and sources (kept apart from the
/// measurements so that a test can read it). The energy bench builds its
/// circuit from the same parts: the phase of an ideal source is the node
/// pc<k>, a held copy on phase k is on pcl<k> and a held 1 follows hq<k-1>.
pub(super) struct Circuit<'a> {
    pub(super) p: &'a ChainParams,
    pub(super) lines: Vec<String>,
    /// Instances on the shared VPB source (node vpb).
    pub(super) cells: usize,
}

impl<'a> Circuit<'a> {
    pub(super) fn node(tag: &str, pin: &str) -> String {
        format!("{tag}_{}", pin.to_lowercase())
    }
    /// An instance of the cell on the shared VPB source: `nodes` maps each
    /// signal pin to a node.
    pub(super) fn instance(&mut self, tag: &str, pc_node: &str, nodes: &dyn Fn(&str) -> String) {
        self.instance_on(tag, pc_node, "vpb", nodes)
    }
    /// An instance of the cell with its VPB pin on `vpb_node`.
    pub(super) fn instance_on(&mut self, tag: &str, pc_node: &str, vpb_node: &str, nodes: &dyn Fn(&str) -> String) {
        let p = self.p;
        let conns: Vec<String> = p
            .ports
            .iter()
            .map(|port| {
                if *port == p.pc_pin {
                    pc_node.to_string()
                } else if *port == p.vpb_pin {
                    vpb_node.to_string()
                } else if *port == p.gnd_pin {
                    "0".to_string()
                } else {
                    nodes(port)
                }
            })
            .collect();
        self.lines.push(format!("X{tag} {} {}", conns.join(" "), p.cell));
        if vpb_node == "vpb" {
            self.cells += 1;
        }
    }
    /// The two rails of an ideal dual-rail source on phase `phase` holding
    /// `bits[n]` over that phase's pulse of cycle n, which starts at
    /// trough(phase, n) (shifted a period back for a stage-0 input, whose
    /// data rides on phase 3 of the cycle before). Returns the true-rail node.
    pub(super) fn source(&mut self, name: &str, phase: usize, shift_back: bool, bits: &[u8]) -> String {
        let t = &self.p.timing;
        let mut pwl = vec![format!("0 {}", bits[0])];
        for n in 1..bits.len() {
            if bits[n] != bits[n - 1] {
                let ts = t.trough(phase, n) - if shift_back { t.period_s } else { 0.0 };
                pwl.push(format!("{:.6e} {}", ts - 1e-12, bits[n - 1]));
                pwl.push(format!("{:.6e} {}", ts + 1e-12, bits[n]));
            }
        }
        self.lines.push(format!("Vb_{name} b_{name} 0 PWL({})", pwl.join(" ")));
        // the data switches at the phase's troughs, where the product is zero
        self.lines.push(format!("B_{name} {name} 0 V=v(b_{name})*v(pc{phase})"));
        self.lines.push(format!("B_{name}_n {name}_n 0 V=(1-v(b_{name}))*v(pc{phase})"));
        name.to_string()
    }
    /// A held copy on `phase` loading the pair (`x`, `x_n`) on its first input.
    pub(super) fn held_copy(&mut self, tag: &str, phase: usize, x: &str, x_n: &str) {
        let p = self.p;
        let prev = (phase + 3) % 4;
        let (x, x_n) = (x.to_string(), x_n.to_string());
        let first = p.plan.inputs[0].clone();
        let sfx = p.suffix.clone();
        let held = p.plan.held;
        let inputs = p.plan.inputs.clone();
        let outputs = p.plan.outputs.clone();
        let tag_s = tag.to_string();
        self.instance(tag, &format!("pcl{phase}"), &move |pin| {
            let base = pin.strip_suffix(sfx.as_str()).unwrap_or(pin);
            let comp = base.len() != pin.len();
            if base == first {
                return if comp { x_n.clone() } else { x.clone() };
            }
            if let Some(j) = inputs.iter().position(|i| i == base) {
                // held at 1: the true rail follows the phase before, the complement stays at 0
                let one = held >> j & 1 == 1;
                return if one != comp { format!("hq{prev}") } else { "0".to_string() };
            }
            debug_assert!(outputs.iter().any(|o| o == base));
            Circuit::node(&tag_s, pin)
        });
    }
}

/// The deck of one run (netlist already prepared into the run folder).
pub fn deck(p: &ChainParams, netlist_copy: &Path) -> Result<Deck> {
    let t = &p.timing;
    let plan = &p.plan;
    let n = plan.cycles();
    let (w0, w1) = plan.window;
    if w0 < 1 || w1 > n {
        bail!("{}: the energy window {w0}..{w1} does not fit {n} cycles", p.cell);
    }
    let a = t.amplitude_v;
    let f = 1.0 / t.period_s;
    let sfx = p.suffix.as_str();
    // KLU, ngspice's sparse solver for larger circuits: the full adder's runs
    // took 15 % less time with the same results to 0.05 % (docs/chain.md, "Step")
    let mut c = Circuit { p, lines: vec![".option klu".to_string()], cells: 0 };
    // each stage's own phase source; every other cell on a phase's load source
    let sin = |name: &str, node: &str, k: usize| format!("V{name} {node} 0 SIN({} {} {f} 0 0 {})", a / 2.0, a / 2.0, Timing::sin_phase_deg(k));
    for k in 0..4 {
        c.lines.push(sin(&format!("pc{k}"), &format!("pc{k}"), k));
        c.lines.push(sin(&format!("pcl{k}"), &format!("pcl{k}"), k));
        // a held 1 on a copy of phase k+1: the true rail follows phase k
        c.lines.push(format!("Bhq{k} hq{k} 0 V=v(pc{k})"));
    }
    c.lines.push(format!("Vpb vpb 0 DC {}", p.vpb_v));
    let out0 = plan.outputs[0].clone();
    let bits = |k: usize, j: usize| -> Vec<u8> { (0..n).map(|i| plan.bit(k, j, i)).collect() };
    // the sources of each stage's inputs that no cell drives
    let mut src: Vec<Vec<Option<String>>> = vec![vec![None; plan.inputs.len()]; STAGES];
    for k in 0..STAGES {
        for (j, name) in plan.inputs.iter().enumerate() {
            if j == 0 && k > 0 {
                continue;
            }
            let node = format!("i{k}_{}", name.to_lowercase());
            src[k][j] = Some(c.source(&node, (k + 3) % 4, k == 0, &bits(k, j)));
        }
    }
    let input_node = |k: usize, pin: &str, src: &Vec<Vec<Option<String>>>| -> String {
        let base = pin.strip_suffix(sfx).unwrap_or(pin);
        let comp = if base.len() != pin.len() { "_n" } else { "" };
        let j = plan.inputs.iter().position(|i| i == base).expect("an input pin");
        match &src[k][j] {
            Some(s) => format!("{s}{comp}"),
            None => Circuit::node(&format!("s{}", k - 1), &format!("{out0}{}", if comp.is_empty() { "" } else { sfx })),
        }
    };
    for k in 0..STAGES {
        let tag = format!("s{k}");
        let src2 = src.clone();
        let inputs = plan.inputs.clone();
        let tag2 = tag.clone();
        let sfx2 = p.suffix.clone();
        c.instance(&tag, &format!("pc{k}"), &move |pin| {
            let base = pin.strip_suffix(sfx2.as_str()).unwrap_or(pin);
            if inputs.iter().any(|i| i == base) {
                input_node(k, pin, &src2)
            } else {
                Circuit::node(&tag2, pin)
            }
        });
    }
    // loads: stage 3's first output, and every other output of every stage
    for k in 0..STAGES {
        for (o, out) in plan.outputs.iter().enumerate() {
            if o == 0 && k + 1 < STAGES {
                continue;
            }
            let tag = format!("s{k}");
            let (x, xn) = (Circuit::node(&tag, out), Circuit::node(&tag, &format!("{out}{sfx}")));
            c.held_copy(&format!("l{k}_{}", out.to_lowercase()), (k + 1) % 4, &x, &xn);
        }
    }
    let cells = c.cells;
    let mut lines = c.lines;
    // time points around the edges that pc_to_x measures (EDGE_STEP_S)
    let mut brk = vec!["0 0".to_string()];
    let from_low = rising_cycles(p).into_iter().filter(|&i| !p.table[0][p.plan.vectors[MIDDLE][i - 1] as usize]);
    for (i, cyc) in from_low.enumerate() {
        let r = t.rise(MIDDLE, cyc);
        let k = ((EDGE_BEFORE_S + EDGE_AFTER_S) / EDGE_STEP_S).ceil() as usize;
        for j in 0..=k {
            brk.push(format!("{:.6e} {}", r - EDGE_BEFORE_S + j as f64 * EDGE_STEP_S, (i + j) % 2));
        }
    }
    lines.push(format!("Vbrk brk 0 PWL({})", brk.join(" ")));
    // Power delivered by a source = -v * i (ngspice's current flows into +).
    lines.push(format!("Bepc epc 0 V=-v(pc{MIDDLE})*i(Vpc{MIDDLE})"));
    lines.push("Bevpb evpb 0 V=-v(vpb)*i(Vpb)".into());
    // The tracking margin of each checked output pair (check::track_margin):
    // its high rail, whichever it is, minus track_frac x its own phase.
    for cp in &checked() {
        for out in &plan.outputs {
            let (x, xn) = (Circuit::node(&cp.tag, out), Circuit::node(&cp.tag, &format!("{out}{sfx}")));
            lines.push(format!("Btrk_{x} trk_{x} 0 V=max(v({x}),v({xn}))-{}*v(pc{})", p.track_frac, cp.phase));
        }
    }
    // Every figure is read from the waveforms, written once (wrdata) and
    // folded in Rust (`run`): one `.meas` per sample would scan them again for
    // each of the adder's 3,400 samples (a run of the independent bench took
    // 159 s of CPU that way, 114 s with one write).
    let wrdata = wave_columns(p);
    Ok(Deck {
        title: format!("chain of 4 {} at {} {} C", p.cell, p.models.corner, p.temp_c),
        models: p.models.clone(),
        temp_c: p.temp_c as f64,
        includes: vec![netlist_copy.to_path_buf()],
        circuit: lines.into_iter().chain([format!("* cells on VPB: {cells}")]).collect(),
        tran_step_s: p.max_step_s / 2.0,
        // past the last end of hold of the last stage
        tran_stop_s: t.end_of_hold(STAGES - 1, n - 1) + t.period_s / 16.0,
        tran_max_step_s: p.max_step_s,
        meas: vec![],
        meas_optional: vec![],
        wrdata,
        control: vec![],
        expect: vec![],
        more_temps_c: vec![],
    })
}

/// The vectors a run writes, in order: for each checked copy and output, the
/// true rail, the complement and the tracking margin; then the middle stage's
/// phase, its first output, the power of its PC source and of the VPB source.
fn wave_columns(p: &ChainParams) -> Vec<String> {
    let mut v = Vec::new();
    for cp in checked() {
        for out in &p.plan.outputs {
            let x = Circuit::node(&cp.tag, out);
            v.push(format!("v({x})"));
            v.push(format!("v({})", Circuit::node(&cp.tag, &format!("{out}{}", p.suffix))));
            v.push(format!("v(trk_{x})"));
        }
    }
    v.push(format!("v(pc{MIDDLE})"));
    v.push(format!("v({})", Circuit::node(&format!("s{MIDDLE}"), &p.plan.outputs[0])));
    v.push("v(epc)".into());
    v.push("v(evpb)".into());
    v
}

/// The lowest value of column `c` over [a, b]: at every time point of the run
/// inside the interval (at most the largest step apart) and at its two ends.
fn min_over(w: &ngspice::Wave, c: usize, a: f64, b: f64) -> Result<f64> {
    let ts = &w.columns[0];
    let lo = ts.partition_point(|&t| t <= a);
    let hi = ts.partition_point(|&t| t < b);
    let inner = w.columns[c][lo..hi].iter().copied().fold(f64::INFINITY, f64::min);
    Ok(inner.min(w.at(c, a)?).min(w.at(c, b)?))
}

/// The window's cycles where the middle stage's first output is 1.
fn rising_cycles(p: &ChainParams) -> Vec<usize> {
    let (w0, w1) = p.plan.window;
    (w0..w1).filter(|&i| p.table[0][p.plan.vectors[MIDDLE][i] as usize]).collect()
}

/// The cells on the VPB source in a deck (its comment line).
fn cells_on_vpb(d: &Deck) -> Result<usize> {
    d.circuit
        .iter()
        .find_map(|l| l.strip_prefix("* cells on VPB: "))
        .and_then(|s| s.parse().ok())
        .context("the deck does not count its cells")
}

/// Runs the chain in `dir` (emptied by the caller) and reads every figure back.
pub fn run(p: &ChainParams, dir: &Path) -> Result<ChainResult> {
    Ok(run_temps(std::slice::from_ref(p), dir)?.remove(0))
}

/// Whether two runs differ in their temperature alone (one ngspice run can
/// hold both: the circuit, the models and the data are the same).
pub fn same_but_temperature(a: &ChainParams, b: &ChainParams) -> bool {
    let mut b2 = b.clone();
    b2.temp_c = a.temp_c;
    format!("{a:?}") == format!("{b2:?}")
}

/// The runs `ps` (which differ in their temperature alone) in one ngspice
/// run in `dir`: the circuit and the models loaded once, the transient
/// repeated at each temperature; one result per run, in order.
pub fn run_temps(ps: &[ChainParams], dir: &Path) -> Result<Vec<ChainResult>> {
    let Some(p) = ps.first() else { bail!("no runs") };
    if let Some(q) = ps.iter().find(|q| !same_but_temperature(p, q)) {
        bail!("{}: the runs at {} C and {} C differ in more than their temperature", p.cell, p.temp_c, q.temp_c);
    }
    let net = prepare_netlist(&p.netlist, &p.cell, &p.ports, dir)?;
    let mut d = deck(p, &net)?;
    d.more_temps_c = ps[1..].iter().map(|q| q.temp_c as f64).collect();
    if ps.len() > 1 {
        d.title = format!("{} and {}", d.title, ps[1..].iter().map(|q| format!("{} C", q.temp_c)).collect::<Vec<_>>().join(", "));
    }
    let o = ngspice::run(dir, &d)?;
    let w0 = o.wave.as_ref().with_context(|| format!("{}: the run wrote no waveforms", dir.display()))?;
    let cells = cells_on_vpb(&d)?;
    ps.iter().zip(std::iter::once(w0).chain(o.more_waves.iter())).map(|(q, w)| fold(q, w, cells, dir)).collect()
}

/// Every figure of run `p` from its waveforms `w`.
fn fold(p: &ChainParams, w: &ngspice::Wave, cells_on_vpb: usize, dir: &Path) -> Result<ChainResult> {
    let cols = wave_columns(p);
    // column of a vector (time is column 0)
    let col = |name: &str| -> Result<usize> { cols.iter().position(|c| c == name).map(|i| i + 1).with_context(|| format!("no column {name}")) };
    let n = p.plan.cycles();
    let copies = checked();
    let (mut crest, mut hold, mut track) = (Vec::new(), Vec::new(), Vec::new());
    for cp in &copies {
        let (mut co, mut ho, mut to) = (Vec::new(), Vec::new(), Vec::new());
        for out in &p.plan.outputs {
            let x = Circuit::node(&cp.tag, out);
            let (cx, cxn, ct) = (col(&format!("v({x})"))?, col(&format!("v({})", Circuit::node(&cp.tag, &format!("{out}{}", p.suffix))))?, col(&format!("v(trk_{x})"))?);
            let (mut cs, mut hs, mut ts) = (Vec::new(), Vec::new(), Vec::new());
            for i in 0..n {
                let (tc, th) = (p.timing.crest(cp.phase, i), p.timing.end_of_hold(cp.phase, i));
                let at = |c: usize, t: f64| w.at(c, t).with_context(|| format!("{}: {} cycle {i}", dir.display(), cp.tag));
                let c = Rails { x: at(cx, tc)?, x_n: at(cxn, tc)? };
                let h = Rails { x: at(cx, th)?, x_n: at(cxn, th)? };
                // the margin between the samples, at every time point; its two
                // ends from the phase itself at the samples
                let ends = check::track_margin(c.x, c.x_n, p.timing.v(cp.phase, tc), p.track_frac)
                    .min(check::track_margin(h.x, h.x_n, p.timing.v(cp.phase, th), p.track_frac));
                ts.push(min_over(w, ct, tc, th)?.min(ends));
                cs.push(c);
                hs.push(h);
            }
            co.push(cs);
            ho.push(hs);
            to.push(ts);
        }
        crest.push(co);
        hold.push(ho);
        track.push(to);
    }
    let (w0, w1) = p.plan.window;
    let t = &p.timing;
    let integ = |name: &str, a: f64, b: f64| -> Result<f64> {
        let c = col(name)?;
        w.integrate(a, b, |row| row[c]).with_context(|| format!("{}: {name}", dir.display()))
    };
    let (from, to) = (t.trough(MIDDLE, w0), t.trough(MIDDLE, w1));
    let (cpc, cx) = (col(&format!("v(pc{MIDDLE})"))?, col(&format!("v({})", Circuit::node(&format!("s{MIDDLE}"), &p.plan.outputs[0])))?);
    let half = t.amplitude_v / 2.0;
    // PC's 50 % crossing to the output's, each the first after `after` (as
    // ngspice's trig/targ with td and rise=1 or fall=1)
    let delay = |edge: Edge, after: f64| -> Result<f64> { Ok(w.cross(cx, half, edge, after)? - w.cross(cpc, half, edge, after)?) };
    let edges = (|| -> Result<Vec<EdgeTiming>> {
        let mut edges = Vec::new();
        for i in rising_cycles(p) {
            edges.push(EdgeTiming {
                cycle: i,
                pc_to_x_rise_s: delay(Edge::Rise, t.trough(MIDDLE, i))?,
                pc_to_x_fall_s: delay(Edge::Fall, t.crest(MIDDLE, i))?,
                from_low: !p.table[0][p.plan.vectors[MIDDLE][i - 1] as usize],
            });
        }
        Ok(edges)
    })()
    .map_err(|e| format!("{e:#}"));
    Ok(ChainResult {
        params: p.clone(),
        checked: copies,
        crest,
        hold,
        track,
        e_pc_j: integ("v(epc)", from, to)?,
        e_vpb_j: integ("v(evpb)", from, to)?,
        cells_on_vpb,
        window_cycles: w1 - w0,
        e_pc_cycle_j: (w0..w1).map(|i| integ("v(epc)", t.trough(MIDDLE, i), t.trough(MIDDLE, i + 1))).collect::<Result<_>>()?,
        edges,
        dir: dir.to_path_buf(),
    })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::bench::stimulus;

    #[test]
    fn reads_pins_across_continuations() {
        let t = "* x\n.subckt rs_ecrl_buf_1 A A_N X\n+ X_N PC VPB VGND\nX0 X X_N PC VPB p w=1\n.ends\n.end\n";
        assert_eq!(subckt_pins(t, "rs_ecrl_buf_1").unwrap(), ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"]);
        assert!(subckt_pins(t, "other").is_none());
    }

    pub(crate) fn params(cell: &str) -> ChainParams {
        let spec = crate::spec::Spec::load().unwrap();
        let e = spec.cell(cell).unwrap();
        ChainParams {
            cell: cell.into(),
            netlist: "/nowhere/c.spice".into(),
            ports: e.pins(&spec.library),
            suffix: "_N".into(),
            pc_pin: "PC".into(),
            vpb_pin: "VPB".into(),
            gnd_pin: "VGND".into(),
            plan: stimulus::design(e, 2).unwrap(),
            table: stimulus::truth_table(e).unwrap(),
            models: Models { lib: "/k/sky130.lib.spice".into(), corner: "ss".into() },
            temp_c: -40,
            timing: Timing { period_s: 1.0 / 13.56e6, amplitude_v: 1.8 },
            vpb_v: 1.8,
            track_frac: 0.9,
            max_step_s: 100e-12,
        }
    }

    #[test]
    fn buffer_deck_has_four_phases_the_load_copy_and_the_window() {
        let p = params("rs_ecrl_buf_1");
        let d = deck(&p, Path::new("/run/c.spice")).unwrap();
        let text = d.render().unwrap();
        for k in 0..4 {
            assert!(text.contains(&format!("Vpc{k} pc{k} 0 SIN(0.9 0.9 13560000 0 0 {})", -90 - 90 * k as i32)), "phase {k}");
        }
        assert!(text.contains("Xs0 i0_a i0_a_n s0_x s0_x_n pc0 vpb 0 rs_ecrl_buf_1"), "{text}");
        assert!(text.contains("Xs3 s2_x s2_x_n s3_x s3_x_n pc3 vpb 0 rs_ecrl_buf_1"));
        assert!(text.contains("Xl3_x s3_x s3_x_n l3_x_x l3_x_x_n pcl0 vpb 0 rs_ecrl_buf_1"));
        assert!(text.contains(".lib /k/sky130.lib.spice ss") && text.contains(".temp -40"));
        assert_eq!(cells_on_vpb(&d).unwrap(), 5);
        // the waveforms it writes: every checked rail pair and margin, the middle
        // stage's phase and output, the powers
        assert_eq!(d.wrdata, ["v(s0_x)", "v(s0_x_n)", "v(trk_s0_x)", "v(s1_x)", "v(s1_x_n)", "v(trk_s1_x)", "v(s2_x)", "v(s2_x_n)", "v(trk_s2_x)", "v(s3_x)", "v(s3_x_n)", "v(trk_s3_x)", "v(pc2)", "v(s2_x)", "v(epc)", "v(evpb)"]);
        assert!(d.meas.is_empty() && text.contains("wrdata wrdata.txt v(s0_x)"));
        assert!(text.contains("Btrk_s2_x trk_s2_x 0 V=max(v(s2_x),v(s2_x_n))-0.9*v(pc2)"));
        let t = p.timing;
        // the data source of stage 0 switches only at V_3's troughs
        let pwl = d.circuit.iter().find(|l| l.starts_with("Vb_i0_a ")).unwrap();
        let nums: Vec<f64> = pwl.split_once("PWL(").unwrap().1.trim_end_matches(')').split_whitespace().map(|x| x.parse().unwrap()).collect();
        for pair in nums.chunks(2).skip(1) {
            let near = (0..p.plan.cycles()).any(|n| (pair[0] - t.trough(3, n) + t.period_s).abs() < 2e-12);
            assert!(near, "switch at {:e} is not at a V_3 trough", pair[0]);
        }
    }

    #[test]
    fn adder_deck_loads_every_output_of_every_stage() {
        let p = params("rs_ecrl_fa_1");
        let d = deck(&p, Path::new("/run/c.spice")).unwrap();
        let text = d.render().unwrap();
        // stage 1: its A pair from stage 0's S pair, B and CI from sources on phase 0
        assert!(text.contains("Xs1 s0_s s0_s_n i1_b i1_b_n i1_ci i1_ci_n s1_s s1_s_n s1_co s1_co_n pc1 vpb 0 rs_ecrl_fa_1"), "{text}");
        assert!(text.contains("B_i1_b i1_b 0 V=v(b_i1_b)*v(pc0)"));
        // every stage's CO drives a held copy (B=0, CI=1) on the next phase
        assert!(text.contains("Xl1_co s1_co s1_co_n 0 hq1 hq1 0 l1_co_s l1_co_s_n l1_co_co l1_co_co_n pcl2 vpb 0 rs_ecrl_fa_1"), "{text}");
        // stage 3's S drives a held copy too; no comparison load (the energy bench's)
        assert!(text.contains("Xl3_s s3_s s3_s_n 0 hq3 hq3 0 l3_s_s l3_s_s_n l3_s_co l3_s_co_n pcl0 vpb 0 rs_ecrl_fa_1"), "{text}");
        assert!(!text.contains("Xf") && !text.contains("pcf"), "{text}");
        // 4 stages, 1 + 4 loads
        assert_eq!(cells_on_vpb(&d).unwrap(), 4 + 5);
        // three columns of every checked output pair, then the phase, the output, two powers
        assert_eq!(d.wrdata.len(), 4 * 2 * 3 + 2 + 2);
        assert!(d.wrdata.contains(&"v(s3_co_n)".to_string()) && d.wrdata.ends_with(&["v(epc)".to_string(), "v(evpb)".to_string()]));
    }

    /// A result of the AND2's plan whose every sample is what the function
    /// says (1.8 V high, 0 V low).
    fn ideal() -> ChainResult {
        let p = params("rs_ecrl_and2_1");
        let copies = checked();
        let n = p.plan.cycles();
        let crest: Vec<Vec<Vec<Rails>>> = copies
            .iter()
            .map(|c| {
                (0..p.plan.outputs.len())
                    .map(|o| (0..n).map(|i| if p.table[o][p.plan.vectors[c.stage][i] as usize] { Rails { x: 1.8, x_n: 0.0 } } else { Rails { x: 0.0, x_n: 1.8 } }).collect())
                    .collect()
            })
            .collect();
        let track = crest.iter().map(|c| c.iter().map(|o| vec![0.1; o.len()]).collect()).collect();
        ChainResult {
            checked: copies,
            hold: crest.clone(),
            crest,
            track,
            e_pc_j: 80e-15,
            e_vpb_j: -2e-15,
            cells_on_vpb: 5,
            window_cycles: 16,
            e_pc_cycle_j: vec![],
            edges: Ok(vec![]),
            dir: "/nowhere".into(),
            params: p,
        }
    }

    #[test]
    fn the_function_check_names_each_wrong_or_invalid_read() {
        let good = ideal();
        assert!(good.function_misses().is_empty());
        // one rail pair flipped in stage 3, one left halfway in stage 1
        let mut r = good.clone();
        let x = r.crest[3][0][20];
        r.crest[3][0][20] = Rails { x: x.x_n, x_n: x.x };
        r.crest[1][0][7] = Rails { x: 0.9, x_n: 0.9 };
        let m = r.function_misses();
        assert_eq!(m.len(), 2, "{m:?}");
        // in time order: cycle 7 first
        assert_eq!((m[0].tag.as_str(), m[0].cycle, m[0].got), ("s1", 7, Logic::Invalid));
        assert_eq!((m[1].tag.as_str(), m[1].output.as_str(), m[1].cycle), ("s3", "X", 20));
        assert!(m[1].to_string().contains("s3 cycle 20: X = ") && m[1].to_string().contains("A="), "{}", m[1]);
    }

    #[test]
    fn worst_levels_are_the_lowest_high_and_the_highest_low_in_either_place() {
        // the low high rail and the high low rail in the middle stage or in
        // another stage: the gate sees each, the report's figures (the middle
        // stage's) the first only
        for (copy, stage_sees) in [(2usize, true), (1usize, false), (3usize, false)] {
            let mut r = ideal();
            r.crest[copy][0][5] = Rails { x: 1.7, x_n: 0.0 };
            r.crest[copy][0][9] = Rails { x: 0.03, x_n: 1.8 };
            r.track[copy][0][11] = -0.01;
            assert_eq!(r.crest_worst(), (1.7, 0.03), "copy {copy}");
            assert_eq!(r.track_worst(), -0.01);
            let (h, l) = r.middle_crest_worst();
            assert_eq!((h == 1.7, l == 0.03, r.middle_track_worst() == -0.01), (stage_sees, stage_sees, stage_sees), "copy {copy}");
            if !stage_sees {
                assert_eq!((h, l, r.middle_track_worst()), (1.8, 0.0, 0.1));
            }
        }
        // both orders of two unequal values in one copy
        for (a, b) in [(1.75, 1.65), (1.65, 1.75)] {
            let mut r = ideal();
            r.crest[2][0][3] = Rails { x: a, x_n: 0.0 };
            r.crest[2][0][4] = Rails { x: 0.0, x_n: b };
            assert_eq!(r.crest_worst().0, 1.65);
            assert_eq!(r.middle_crest_worst().0, 1.65);
        }
    }

    #[test]
    fn energy_takes_its_share_of_the_bias_source() {
        let r = ideal();
        assert!((r.energy_fo1_j() - (80e-15 - 2e-15 / 5.0) / 16.0).abs() < 1e-24);
    }

    #[test]
    fn the_least_margin_takes_every_time_point_and_both_ends() {
        let w = ngspice::Wave { names: vec!["time".into(), "m".into()], columns: vec![vec![0.0, 1.0, 2.0, 3.0, 4.0], vec![5.0, 3.0, 4.0, 1.0, 6.0]] };
        // inside: the time point at 3 (1.0); the ends interpolated
        assert_eq!(min_over(&w, 1, 0.5, 3.5).unwrap(), 1.0);
        assert_eq!(min_over(&w, 1, 1.5, 2.5).unwrap(), 2.5);
        // an end lower than every inner point
        assert_eq!(min_over(&w, 1, 2.0, 3.0).unwrap(), 1.0);
        assert!(min_over(&w, 1, 3.5, 5.0).is_err());
    }

    #[test]
    fn refuses_a_netlist_with_pins_out_of_order() {
        let dir = std::env::temp_dir().join(format!("rotary-bench-pins-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("in.spice");
        let ports: Vec<String> = ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"].iter().map(|s| s.to_string()).collect();
        std::fs::write(&f, ".subckt c A_N A X X_N PC VPB VGND\n.ends\n").unwrap();
        let e = prepare_netlist(&f, "c", &ports, &dir.join("out")).unwrap_err();
        assert!(format!("{e:#}").contains("expected"), "{e:#}");
        std::fs::write(&f, ".subckt d A A_N X X_N PC VPB VGND\n.ends\n").unwrap();
        let e = prepare_netlist(&f, "c", &ports, &dir).unwrap_err();
        assert!(format!("{e:#}").contains("no .subckt c"), "{e:#}");
        std::fs::remove_dir_all(&dir).ok();
    }
}

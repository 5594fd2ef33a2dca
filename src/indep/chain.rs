//! The bench's own replica of the report's chain, written from the report's
//! definitions (reports/<cell>.md, "Definitions") and the stimulus file the
//! report names; nothing of src/bench.
//!
//! The circuit, for a logic cell with inputs I0..Im and outputs Q0..Qp: the
//! report's whole chain. The middle stage's figures depend on more than its
//! neighbours (2026-12-18, docs/liberty.md, "The chain replica"): stages 1 to
//! 3 alone, stage 1 driven by ideal signals, put the buffer's FO1 energy 43 %
//! high at tt -40 C (a cell's recovered rail does not return to 0 V as an
//! ideal signal does, and that reaches stage 2 through stage 1); stage 3's
//! outputs left open put the XOR2's 2.6 % high there (an ECRL gate's input
//! charge depends on its output's load).
//! - stages 0..3, stage k on power-clock phase k, each on a SIN source of its
//!   own; stage k+1's first input pair is stage k's first output pair;
//! - every other input of a stage (and stage 0's first) an ideal dual-rail
//!   signal on the phase before the stage's: true rail = bit(t) x V_{k-1}(t),
//!   complement = (1 - bit(t)) x V_{k-1}(t), where V_p is the phase's sine
//!   written from `time` (a B-source, not the stage sources) and bit(t) unit
//!   steps at that phase's troughs, where the product and its slope are 0;
//! - every output pair that drives no stage drives the first input pair of a
//!   held copy on the next phase, as in the chain: its other inputs held at
//!   the file's `held` values (a held 1: the true rail follows the phase
//!   before, the complement is 0; a held 0 the other way round), its outputs
//!   open;
//! - one VPB source for every copy; every copy but the stages on phase
//!   sources of their own, so that only the measured cells' energy is in
//!   their sources.
//!
//! The comparison load (the FO4 energy) is a circuit of its own, with its own
//! VPB source (docs/energy.md): energy.rs.
//!
//! Measured (from the waveforms at every time point, which the deck writes
//! with `wrdata` and `fold` reads): the rail that should hold the 1 (the spec's function of the
//! stage's input vector) and the one that should hold the 0 at every crest of
//! stage 2, every output pair (the report's levels are the middle stage's);
//! from each crest to the end of hold the least of
//! (rail that should hold the 1) - track_frac x V(PC); the energy of stage 2's
//! source and of the VPB source over the window; and the time at
//! which stage 2's first output crosses 50 % rising in each window cycle where
//! it rises from low, less PC's 50 % crossing, which is known exactly (the
//! source is an ideal sine): T/4 after the trough.
//!
//! Step: the largest step is `max_step_s` everywhere (the energy needs it: it
//! is lost, not gained, at larger steps); the data change by unit steps of a
//! B-source at their phase's troughs, which place no breakpoints; and around
//! each edge that pc_to_x measures (only those: the window's cycles where the
//! output rises from low) a PWL source of its own places time points: every
//! EDGE_FINE_TICK_S from EDGE_BEFORE_S before PC's 50 % crossing to
//! EDGE_FINE_END_S after it, then every EDGE_TICK_S to EDGE_AFTER_S after it.
//! A crossing of the output outside that window is an error, not a coarser
//! figure. docs/liberty.md, "Cross-check", gives the accuracy against a
//! fine-step run and the cost.

use super::data::{ChainFigures, Clock};
use super::stimulus::{Stimulus, STAGES};
use anyhow::{bail, Result};
use std::fmt::Write;
use std::path::PathBuf;

/// The stage whose figures are reported ("stage 2").
pub const MIDDLE: usize = 2;
/// The time points around each edge of pc_to_x, relative to PC's 50 % rising
/// crossing: the output's level at the crossing depends on the steps taken
/// from a ns before it (tt 125 C, where it crosses 0.15 ns after PC).
pub const EDGE_BEFORE_S: f64 = 1e-9;
pub const EDGE_FINE_TICK_S: f64 = 100e-12;
pub const EDGE_FINE_END_S: f64 = 1e-9;
pub const EDGE_TICK_S: f64 = 300e-12;
pub const EDGE_AFTER_S: f64 = 8e-9;

/// A cell's pins by role, from the spec's [[cell]] entry and [library].
#[derive(Debug, Clone, PartialEq)]
pub struct CellPins {
    pub cell: String,
    /// true rails, in the spec's order; each has a complement `<name><suffix>`
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub suffix: String,
    pub pc: String,
    pub vpb: String,
    pub gnd: String,
}

/// What a pin of the netlist is.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Role {
    /// input j, its complement when true
    Input(usize, bool),
    Output(usize, bool),
    Pc,
    Vpb,
    Gnd,
}

impl CellPins {
    pub fn of_spec(spec: &crate::spec::Spec, cell: &str) -> Result<CellPins> {
        let e = spec.cell(cell).ok_or_else(|| anyhow::anyhow!("{}: the spec lists no cell {cell}", crate::paths::spec().display()))?;
        if !e.is_logic() || e.inputs.is_empty() || e.outputs.is_empty() {
            bail!("{cell} is a cell of kind {} with no logic: the chain does not apply", e.kind);
        }
        let l = &spec.library;
        Ok(CellPins {
            cell: cell.to_string(),
            inputs: e.inputs.clone(),
            outputs: e.output_functions().into_iter().map(|o| o.0).collect(),
            suffix: l.complement_suffix.clone(),
            pc: l.power_clock_pin.clone(),
            vpb: l.well_bias_pin.clone(),
            gnd: l.ground_pin.clone(),
        })
    }
    /// Every pin name with its role.
    pub fn roles(&self) -> Vec<(String, Role)> {
        let mut v = Vec::new();
        for (j, i) in self.inputs.iter().enumerate() {
            v.push((i.clone(), Role::Input(j, false)));
            v.push((format!("{i}{}", self.suffix), Role::Input(j, true)));
        }
        for (o, q) in self.outputs.iter().enumerate() {
            v.push((q.clone(), Role::Output(o, false)));
            v.push((format!("{q}{}", self.suffix), Role::Output(o, true)));
        }
        v.push((self.pc.clone(), Role::Pc));
        v.push((self.vpb.clone(), Role::Vpb));
        v.push((self.gnd.clone(), Role::Gnd));
        v
    }
    pub fn role(&self, pin: &str) -> Option<Role> {
        self.roles().into_iter().find(|(p, _)| p == pin).map(|x| x.1)
    }
}

/// A rail pair's two nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub t: String,
    pub c: String,
}

impl Pair {
    fn of(base: &str) -> Pair {
        Pair { t: base.to_string(), c: format!("{base}n") }
    }
}

/// One copy of the cell in the replica.
#[derive(Debug, Clone, PartialEq)]
pub struct CellCopy {
    pub name: String,
    pub pc: String,
    pub inputs: Vec<Pair>,
    pub outputs: Vec<Pair>,
    /// Some((phase, stage whose data it holds)) for a copy whose levels are
    /// measured: the four stages (the report's figures are theirs)
    pub checked: Option<(usize, usize)>,
}

/// One ideal dual-rail data signal: its bits change at `switch(n)` =
/// (n + (k - 1)/4) T for the data of stage k's cycle n, on phase (k + 3) % 4.
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub rails: Pair,
    pub bit_node: String,
    pub stage: usize,
    pub bits: Vec<bool>,
}

#[derive(Debug, Clone)]
pub struct ChainPlan {
    pub title: String,
    pub models: PathBuf,
    pub corner: String,
    pub temp_c: i32,
    /// the netlist's file name inside the run folder, and its .subckt pins in order
    pub netlist_file: String,
    pub pin_order: Vec<String>,
    pub pins: CellPins,
    pub stim: Stimulus,
    /// [stage][output][cycle]: the spec's function of the stage's input vector
    pub expect: Vec<Vec<Vec<bool>>>,
    pub clock: Clock,
    pub vpb_v: f64,
    pub max_step_s: f64,
    /// ngspice's relative tolerance
    pub reltol: f64,
    /// spec [swing]: ecrl_track_frac, ecrl_low_max_frac; the delay threshold (fraction of A)
    pub track_frac: f64,
    pub low_frac: f64,
    pub half_frac: f64,
}

/// A time or value with every digit ngspice can use (the energy decks too).
pub(super) fn e(x: f64) -> String {
    format!("{x:.12e}")
}

impl ChainPlan {
    /// The cycles of the window where stage 2's first output rises from low.
    pub fn rising_from_low(&self) -> Vec<usize> {
        let q = &self.expect[MIDDLE][0];
        (self.stim.window.0..self.stim.window.1).filter(|&n| n > 0 && q[n] && !q[n - 1]).collect()
    }
    /// Past the last end of hold of the last stage.
    pub fn stop(&self) -> f64 {
        self.clock.down(STAGES - 1, self.stim.cycles() - 1) + self.clock.period_s / 16.0
    }
    /// The sources and the copies of the circuit, in deck order.
    pub fn circuit(&self) -> (Vec<Source>, Vec<CellCopy>) {
        let ni = self.pins.inputs.len();
        let no = self.pins.outputs.len();
        let outs = |base: &str| -> Vec<Pair> { (0..no).map(|o| Pair::of(&format!("{base}q{o}"))).collect() };
        let mut sources = Vec::new();
        let mut copies = Vec::new();
        // the four stages, as the chain: stage 2 is measured, and its figures
        // depend on stage 0 through stage 1 (see the module's comment)
        let mut data: Vec<Vec<Option<Pair>>> = vec![vec![None; ni]; STAGES];
        for k in 0..STAGES {
            for j in 0..ni {
                if j == 0 && k > 0 {
                    continue;
                }
                let rails = Pair::of(&format!("d{k}i{j}"));
                sources.push(Source { rails: rails.clone(), bit_node: format!("b{k}i{j}"), stage: k, bits: self.stim.bits[k][j].clone() });
                data[k][j] = Some(rails);
            }
        }
        for k in 0..STAGES {
            let inputs = (0..ni)
                .map(|j| match &data[k][j] {
                    Some(p) => p.clone(),
                    None => outs(&format!("s{}", k - 1))[0].clone(),
                })
                .collect();
            let checked = (k == MIDDLE).then_some((k, k));
            copies.push(CellCopy { name: format!("s{k}"), pc: format!("st{k}"), inputs, outputs: outs(&format!("s{k}")), checked });
        }
        let held = |name: String, phase: usize, drive: &Pair| -> CellCopy {
            let before = (phase + 3) % 4;
            let inputs = (0..ni)
                .map(|j| match self.stim.held[j] {
                    None => drive.clone(),
                    Some(true) => Pair { t: format!("w{before}"), c: "0".into() },
                    Some(false) => Pair { t: "0".into(), c: format!("w{before}") },
                })
                .collect();
            CellCopy { outputs: outs(&name), name, pc: format!("ax{phase}"), inputs, checked: None }
        };
        // every output that drives no stage: a held copy each, as in the chain
        for k in 0..STAGES {
            for o in 0..no {
                if o == 0 && k + 1 < STAGES {
                    continue;
                }
                copies.push(held(format!("h{k}q{o}"), (k + 1) % 4, &outs(&format!("s{k}"))[o]));
            }
        }
        (sources, copies)
    }
}

/// The instance line of a copy: each pin of the netlist's .subckt, in its
/// order, to the node of its role.
fn instance(p: &ChainPlan, c: &CellCopy) -> Result<String> {
    let mut nodes = Vec::new();
    for pin in &p.pin_order {
        let n = match p.pins.role(pin) {
            Some(Role::Input(j, comp)) => if comp { &c.inputs[j].c } else { &c.inputs[j].t }.clone(),
            Some(Role::Output(o, comp)) => if comp { &c.outputs[o].c } else { &c.outputs[o].t }.clone(),
            Some(Role::Pc) => c.pc.clone(),
            Some(Role::Vpb) => "well".into(),
            Some(Role::Gnd) => "0".into(),
            None => bail!("the netlist's pin {pin} has no role in {}", p.pins.cell),
        };
        nodes.push(n);
    }
    Ok(format!("X{} {} {}", c.name, nodes.join(" "), p.pins.cell))
}

/// The time points around an edge of pc_to_x whose PC crossing is at `up`.
pub fn edge_points(up: f64) -> Vec<f64> {
    let fine = ((EDGE_BEFORE_S + EDGE_FINE_END_S) / EDGE_FINE_TICK_S).round() as usize;
    let coarse = ((EDGE_AFTER_S - EDGE_FINE_END_S) / EDGE_TICK_S).ceil() as usize;
    let mut v: Vec<f64> = (0..fine).map(|j| up - EDGE_BEFORE_S + j as f64 * EDGE_FINE_TICK_S).collect();
    v.extend((0..=coarse).map(|j| up + EDGE_FINE_END_S + j as f64 * EDGE_TICK_S));
    v
}

/// The deck: the circuit, one transient, and `wrdata` of `columns` into
/// WAVE_FILE (fold reads it); `rusage` prints the transient's time points.
pub fn deck(p: &ChainPlan) -> Result<String> {
    deck_temps(p, &[p.temp_c])
}

/// The deck of `p` run at each of `temps` in turn (the circuit and the
/// models loaded once, `option temp=` before each transient): the waveforms
/// of the i-th into wave_file(i), its time points printed after it.
pub fn deck_temps(p: &ChainPlan, temps: &[i32]) -> Result<String> {
    if temps.first() != Some(&p.temp_c) {
        bail!("{}: the first temperature of the run is the plan's, {} C", p.title, p.temp_c);
    }
    let k = &p.clock;
    let a = k.amp_v;
    let mut o = String::new();
    let (sources, copies) = p.circuit();
    writeln!(o, "* {}", p.title).unwrap();
    writeln!(o, ".lib {} {}", p.models.display(), p.corner).unwrap();
    writeln!(o, ".include {}", p.netlist_file).unwrap();
    writeln!(o, ".temp {}", p.temp_c).unwrap();
    writeln!(o, ".options temp={} reltol={}", p.temp_c, p.reltol).unwrap();
    // ngspice's sparse solver for the larger circuits: the adder's run with the
    // comparison load (20 copies) took 9 % less time, the figures the same to 0.01 %
    writeln!(o, ".option klu").unwrap();
    let sin = |name: &str, ph: usize| format!("V{name} {name} 0 SIN({} {} {} 0 0 {})", e(a / 2.0), e(a / 2.0), e(1.0 / k.period_s), Clock::sin_phase_deg(ph));
    for ph in 0..4 {
        writeln!(o, "{}", sin(&format!("st{ph}"), ph)).unwrap();
        writeln!(o, "{}", sin(&format!("ax{ph}"), ph)).unwrap();
        // the phase as a function of time, for the ideal signals
        writeln!(o, "Bw{ph} w{ph} 0 V={}-{}*cos({}*time-{})", e(a / 2.0), e(a / 2.0), e(k.omega()), e(ph as f64 * std::f64::consts::FRAC_PI_2)).unwrap();
    }
    writeln!(o, "Vwell well 0 DC {}", e(p.vpb_v)).unwrap();
    for s in &sources {
        let ph = (s.stage + 3) % 4;
        // the bit as unit steps at the troughs of its phase: b0 + sum of +-u(time - t)
        let mut bit = format!("{}", u8::from(s.bits[0]));
        for n in 1..s.bits.len() {
            if s.bits[n] != s.bits[n - 1] {
                let at = (n as f64 + (s.stage as f64 - 1.0) / 4.0) * k.period_s;
                bit.push_str(&format!("{}u(time-{})", if s.bits[n] { '+' } else { '-' }, e(at)));
            }
        }
        writeln!(o, "B{b} {b} 0 V={bit}", b = s.bit_node).unwrap();
        writeln!(o, "B{t} {t} 0 V=v({b})*v(w{ph})", t = s.rails.t, b = s.bit_node).unwrap();
        writeln!(o, "B{c} {c} 0 V=(1-v({b}))*v(w{ph})", c = s.rails.c, b = s.bit_node).unwrap();
    }
    for c in &copies {
        writeln!(o, "{}", instance(p, c)?).unwrap();
    }
    // time points for pc_to_x: a PWL whose corners ngspice must step on
    let mut tick = vec!["0 0".to_string()];
    for n in p.rising_from_low() {
        for at in edge_points(k.up(MIDDLE, n)) {
            let level = (tick.len() + 1) % 2;
            tick.push(format!("{} {level}", e(at)));
        }
    }
    writeln!(o, "Vtick tick 0 PWL({})", tick.join(" ")).unwrap();
    writeln!(o, "* copies on the VPB source: {}", copies.len()).unwrap();
    let powers: Vec<(&str, String)> = power_sources(p);
    let powers: Vec<(&str, &str)> = powers.iter().map(|(k, s)| (*k, s.as_str())).collect();
    control(&mut o, temps, p.max_step_s, p.stop(), &powers, &columns(p), wave_file);
    Ok(o)
}

/// The control section of a deck run at each of `temps` in turn: `option
/// temp=` and a transient (largest step `max_step_s`, to `stop`), the power
/// each source of `powers` delivers, and every time point of `columns`
/// written by `wrdata` into `wave_file(i)` (read and folded in Rust: one pass
/// over the waveforms, where a `meas` per sample scans them each time), then
/// the accepted time points (`rusage`). The chain replica and the energy
/// decks end so.
pub(super) fn control(o: &mut String, temps: &[i32], max_step_s: f64, stop: f64, powers: &[(&str, &str)], columns: &[String], wave_file: fn(usize) -> String) {
    // ngspice stores only these vectors, else every node and branch at every
    // time point (the adder's 1 ns ramp deck: 880 MB resident, 240 MB with
    // them alone, and 9 % less CPU): the node voltages written and each
    // power's source voltage and current. The time points are the same, so
    // is every figure; what is not stored is never read.
    let mut save: Vec<String> = columns.iter().filter(|c| c.starts_with("v(")).cloned().collect();
    for (_, src) in powers {
        for v in [format!("v({src})"), format!("i(v{src})")] {
            if !save.contains(&v) {
                save.push(v);
            }
        }
    }
    writeln!(o, ".save {}", save.join(" ")).unwrap();
    writeln!(o, ".control\nset numdgt=12").unwrap();
    for (i, t) in temps.iter().enumerate() {
        if i > 0 {
            // the last transient's vectors are written and no longer needed
            writeln!(o, "destroy all").unwrap();
        }
        writeln!(o, "option temp={t}").unwrap();
        writeln!(o, "tran {} {} 0 {}", e(max_step_s / 4.0), e(stop), e(max_step_s)).unwrap();
        // what each source delivers: -v i (ngspice's current flows into its + node)
        for (key, src) in powers {
            writeln!(o, "let {key} = -v({src})*i(v{src})").unwrap();
        }
        writeln!(o, "set wr_singlescale\nset wr_vecnames").unwrap();
        writeln!(o, "wrdata {} {}", wave_file(i), columns.join(" ")).unwrap();
        writeln!(o, "rusage time accept").unwrap();
    }
    writeln!(o, "let o_end = 1\nprint o_end\n.endc\n.end").unwrap();
}

/// The file of the i-th temperature's waveforms in the run folder.
pub fn wave_file(i: usize) -> String {
    if i == 0 {
        WAVE_FILE.to_string()
    } else {
        format!("chain_{i}.dat")
    }
}

/// The file the deck writes the waveforms to, in the run folder.
pub const WAVE_FILE: &str = "chain.dat";

/// (vector, source) of the powers whose integrals are the energies: stage 2's
/// source and the VPB source.
fn power_sources(_p: &ChainPlan) -> Vec<(&'static str, String)> {
    vec![("p_mid", format!("st{MIDDLE}")), ("p_well", "well".to_string())]
}

/// The vectors the deck writes, after the time: every output rail of the four
/// stages, the stages' phases, the powers.
pub fn columns(p: &ChainPlan) -> Vec<String> {
    let (_, copies) = p.circuit();
    let mut v = Vec::new();
    for c in copies.iter().filter(|c| c.checked.is_some()) {
        for pair in &c.outputs {
            v.push(format!("v({})", pair.t));
            v.push(format!("v({})", pair.c));
        }
    }
    for c in copies.iter().filter(|c| c.checked.is_some()) {
        v.push(format!("v({})", c.pc));
    }
    v.extend(power_sources(p).into_iter().map(|x| x.0.to_string()));
    v
}

/// The waveforms of a run: the time and each column, at every time point.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    /// [column][time point]
    pub cols: Vec<Vec<f64>>,
    /// the file, for messages
    pub what: String,
}

/// Reads what `wrdata` wrote (set wr_singlescale, wr_vecnames): a header
/// `time <names>`, then a row of numbers per time point. The header must be
/// `names`; a row of another length, a number that is not one or not finite, a
/// time that goes back, or another count of rows than the run's `points` is
/// an error naming the file (and the line).
pub fn read_wave(text: &str, what: &str, names: &[String], points: usize) -> Result<Wave> {
    let mut lines = text.lines().enumerate();
    let (_, head) = lines.next().ok_or_else(|| anyhow::anyhow!("{what}: empty"))?;
    let got: Vec<&str> = head.split_whitespace().collect();
    let want: Vec<&str> = std::iter::once("time").chain(names.iter().map(|s| s.as_str())).collect();
    if got != want {
        bail!("{what}: line 1: the columns are {got:?}, the deck wrote {want:?}");
    }
    let mut time = Vec::new();
    let mut cols = vec![Vec::new(); names.len()];
    for (i, l) in lines {
        if l.trim().is_empty() {
            continue;
        }
        let ln = i + 1;
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() != names.len() + 1 {
            bail!("{what}: line {ln}: {} numbers, expected {}", w.len(), names.len() + 1);
        }
        let mut row = Vec::with_capacity(w.len());
        for x in w {
            let v: f64 = x.parse().map_err(|_| anyhow::anyhow!("{what}: line {ln}: '{x}' is not a number"))?;
            if !v.is_finite() {
                bail!("{what}: line {ln}: '{x}' is not finite");
            }
            row.push(v);
        }
        if let Some(&last) = time.last() {
            if row[0] < last {
                bail!("{what}: line {ln}: the time {} goes back from {last}", row[0]);
            }
        }
        time.push(row[0]);
        for (c, v) in cols.iter_mut().zip(&row[1..]) {
            c.push(*v);
        }
    }
    if time.len() < points.max(2) {
        bail!("{what}: {} time points, the run kept {points}: the file is cut short", time.len());
    }
    if time.len() > points {
        bail!("{what}: {} time points, more than the {points} the run kept", time.len());
    }
    Ok(Wave { names: names.to_vec(), time, cols, what: what.to_string() })
}

impl Wave {
    fn col(&self, name: &str) -> Result<&[f64]> {
        let i = self.names.iter().position(|n| n == name).ok_or_else(|| anyhow::anyhow!("{}: no column {name}", self.what))?;
        Ok(&self.cols[i])
    }
    /// The first index whose time is at or after `t`.
    fn index(&self, t: f64) -> usize {
        self.time.partition_point(|&x| x < t)
    }
    /// A column at `t`, linear between time points.
    pub fn at(&self, name: &str, t: f64) -> Result<f64> {
        let c = self.col(name)?;
        let (t0, t1) = (self.time[0], self.time[self.time.len() - 1]);
        if !(t >= t0 && t <= t1) {
            bail!("{}: {name} at {t:e} s, outside the run ({t0:e} to {t1:e} s)", self.what);
        }
        let i = self.index(t);
        if self.time[i] == t || i == 0 {
            return Ok(c[i]);
        }
        let (ta, tb) = (self.time[i - 1], self.time[i]);
        Ok(c[i - 1] + (c[i] - c[i - 1]) * (t - ta) / (tb - ta))
    }
    /// The least of `f(row)` at the time points strictly inside (from, to) and at its two ends.
    pub fn least(&self, from: f64, to: f64, f: &dyn Fn(&dyn Fn(&str) -> Result<f64>) -> Result<f64>) -> Result<f64> {
        let mut m = f(&|n: &str| self.at(n, from))?.min(f(&|n: &str| self.at(n, to))?);
        let mut i = self.index(from);
        while i < self.time.len() && self.time[i] < to {
            if self.time[i] > from {
                let row = |n: &str| -> Result<f64> { Ok(self.col(n)?[i]) };
                m = m.min(f(&row)?);
            }
            i += 1;
        }
        Ok(m)
    }
    /// The trapezoidal integral of a column over [from, to].
    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64> {
        let c = self.col(name)?;
        let mut pts = vec![(from, self.at(name, from)?)];
        let mut i = self.index(from);
        while i < self.time.len() && self.time[i] < to {
            if self.time[i] > from {
                pts.push((self.time[i], c[i]));
            }
            i += 1;
        }
        pts.push((to, self.at(name, to)?));
        Ok(pts.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum())
    }
    /// The first time after `after` at which a column crosses `level` rising, linear between time points.
    pub fn rise(&self, name: &str, level: f64, after: f64) -> Result<f64> {
        let c = self.col(name)?;
        let mut i = self.index(after).max(1);
        while i < self.time.len() {
            if c[i - 1] < level && c[i] >= level && self.time[i - 1] >= after {
                let (ta, tb) = (self.time[i - 1], self.time[i]);
                return Ok(ta + (level - c[i - 1]) * (tb - ta) / (c[i] - c[i - 1]));
            }
            i += 1;
        }
        bail!("{}: {name} does not rise through {level} V after {after:e} s", self.what)
    }
}

/// The figures from a run's waveforms (report units: V, fJ per cycle, ns).
pub fn fold(w: &Wave, p: &ChainPlan) -> Result<ChainFigures> {
    let k = &p.clock;
    let a = k.amp_v;
    let (_, copies) = p.circuit();
    let (mut hi, mut lo, mut tm) = (f64::INFINITY, f64::NEG_INFINITY, f64::INFINITY);
    for c in copies.iter().filter(|c| c.checked.is_some()) {
        let (ph, stage) = c.checked.unwrap();
        let pc = format!("v({})", c.pc);
        for (q, pair) in c.outputs.iter().enumerate() {
            for n in 0..p.stim.cycles() {
                let one = p.expect[stage][q][n];
                let (h, l) = if one { (format!("v({})", pair.t), format!("v({})", pair.c)) } else { (format!("v({})", pair.c), format!("v({})", pair.t)) };
                let (crest, down) = (k.crest(ph, n), k.down(ph, n));
                hi = hi.min(w.at(&h, crest)?);
                lo = lo.max(w.at(&l, crest)?);
                // the rail that should hold the 1 against the clock, from the crest to the end of hold
                tm = tm.min(w.least(crest, down, &|v| Ok(v(&h)? - p.track_frac * v(&pc)?))?);
            }
        }
    }
    let (from, to) = (k.trough(MIDDLE, p.stim.window.0), k.trough(MIDDLE, p.stim.window.1));
    let cycles = (p.stim.window.1 - p.stim.window.0) as f64;
    let well = w.integral("p_well", from, to)? / copies.len() as f64;
    let fo1 = (w.integral("p_mid", from, to)? + well) / cycles;
    let edges = p.rising_from_low();
    if edges.is_empty() {
        bail!("{}: the window has no cycle where stage {MIDDLE}'s first output rises from low", w.what);
    }
    let mid = copies.iter().find(|c| c.name == format!("s{MIDDLE}")).expect("the middle stage");
    let x = format!("v({})", mid.outputs[0].t);
    let mut d = Vec::new();
    for n in edges {
        // from PC's 50 % rising instant, which is exact (an ideal sine)
        let delay = w.rise(&x, p.half_frac * a, k.trough(MIDDLE, n))? - k.up(MIDDLE, n);
        if !(delay > -EDGE_BEFORE_S && delay < EDGE_AFTER_S) {
            bail!(
                "{}: cycle {n}: stage {MIDDLE}'s first output crosses 50 % {:.4} ns after PC, outside the fine time points ({} to {} ns)",
                w.what,
                delay * 1e9,
                -EDGE_BEFORE_S * 1e9,
                EDGE_AFTER_S * 1e9
            );
        }
        d.push(delay);
    }
    Ok(ChainFigures {
        crest_high_v: hi,
        low_margin_v: p.low_frac * a - lo,
        swing_v: hi - lo,
        track_margin_v: tm,
        energy_fo1_fj_per_cycle: fo1 * 1e15,
        pc_to_x_ns: d.iter().sum::<f64>() / d.len() as f64 * 1e9,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A plan of `cell` from the committed stimulus, its pins in the spec's order.
    pub(crate) fn plan(cell: &str) -> ChainPlan {
        let spec = crate::spec::Spec::load().unwrap();
        let e = spec.cell(cell).unwrap();
        let pins = CellPins::of_spec(&spec, cell).unwrap();
        let stim = crate::indep::stimulus::read(&crate::indep::stimulus::file(cell), e, 2).unwrap();
        let expect = (0..STAGES)
            .map(|k| pins.outputs.iter().map(|q| (0..stim.cycles()).map(|n| e.eval(q, &stim.vector(k, n)).unwrap()).collect()).collect())
            .collect();
        ChainPlan {
            title: "t".into(),
            models: "/k/sky130.lib.spice".into(),
            corner: "tt".into(),
            temp_c: 27,
            netlist_file: "cell.spice".into(),
            pin_order: e.pins(&spec.library),
            pins,
            stim,
            expect,
            clock: Clock::of_spec(&spec),
            vpb_v: 1.8,
            max_step_s: 1e-9,
            reltol: 1e-3,
            track_frac: 0.9,
            low_frac: 0.1,
            half_frac: 0.5,
        }
    }

    #[test]
    fn the_buffer_replica_has_the_four_stages_and_a_held_copy() {
        let p = plan("rs_ecrl_buf_1");
        let d = deck(&p).unwrap();
        // stage 0 from an ideal signal, each stage driving the next, stage 3 on a held copy
        assert!(d.contains("Xs0 d0i0 d0i0n s0q0 s0q0n st0 well 0 rs_ecrl_buf_1\n"), "{d}");
        assert!(d.contains("Xs1 s0q0 s0q0n s1q0 s1q0n st1 well 0 rs_ecrl_buf_1\n"), "{d}");
        assert!(d.contains("Xs2 s1q0 s1q0n s2q0 s2q0n st2 well 0 rs_ecrl_buf_1\n"));
        assert!(d.contains("Xs3 s2q0 s2q0n s3q0 s3q0n st3 well 0 rs_ecrl_buf_1\n"));
        assert!(d.contains("Xh3q0 s3q0 s3q0n h3q0q0 h3q0q0n ax0 well 0 rs_ecrl_buf_1\n"));
        // no comparison load (energy.rs has it): the four stages and the held copy only
        assert!(d.contains("* copies on the VPB source: 5\n"));
        assert!(!p.circuit().1.iter().any(|c| c.name.starts_with('f') || c.name.starts_with('g')));
        assert!(!d.contains(" fd "));
        // stage 2 holds 0011 0011 over the window: X rises from low in cycles 2 and 6
        assert_eq!(p.rising_from_low(), vec![2, 6]);
        // the data of stage 0 (0011 0011 00) change at phase 3's troughs: (n - 1/4) T
        let t = p.clock.period_s;
        assert!(d.contains(&format!("Bb0i0 b0i0 0 V=0+u(time-{})-u(time-{})+", e(1.75 * t), e(3.75 * t))), "{d}");
        assert!(d.contains("Bd0i0 d0i0 0 V=v(b0i0)*v(w3)\n") && d.contains("Bd0i0n d0i0n 0 V=(1-v(b0i0))*v(w3)\n"));
        // the phase as a function of time: V_3(T) = A/2 (1 - cos(-3 pi/2)) = A/2
        assert!(d.contains("Bw3 w3 0 V=9.000000000000e-1-9.000000000000e-1*cos(8.519999276536e7*time-4.712388980385e0)\n"), "{d}");
        // the waveforms: stage 2's rails and phase and the two powers
        let cols = columns(&p);
        assert_eq!(cols, ["v(s2q0)", "v(s2q0n)", "v(st2)", "p_mid", "p_well"]);
        assert!(d.contains(&format!("wrdata chain.dat {}\n", cols.join(" "))));
        assert!(d.contains("let p_mid = -v(st2)*i(vst2)\n") && d.contains("let p_well = -v(well)*i(vwell)\n"));
        // stored: the rails written and the powers' sources; the powers are made after the run
        assert!(d.contains(".save v(s2q0) v(s2q0n) v(st2) i(vst2) v(well) i(vwell)\n.control\n"), "{d}");
        assert!(d.contains(".option klu\n") && d.contains("rusage time accept\n") && d.trim_end().ends_with("print o_end\n.endc\n.end"));
    }

    #[test]
    fn edge_points_are_fine_around_the_crossing_and_coarser_after() {
        let v = edge_points(1e-6);
        let last = v[v.len() - 1] - 1e-6;
        assert!((v[0] - (1e-6 - EDGE_BEFORE_S)).abs() < 1e-18 && last >= EDGE_AFTER_S && last < EDGE_AFTER_S + EDGE_TICK_S);
        assert!(v.windows(2).all(|w| w[1] > w[0]));
        let near: Vec<&[f64]> = v.windows(2).filter(|w| w[0] < 1e-6 + EDGE_FINE_END_S - 1e-15).collect();
        assert!(near.iter().all(|w| (w[1] - w[0] - EDGE_FINE_TICK_S).abs() < 1e-15));
        assert!(v.windows(2).all(|w| w[1] - w[0] <= EDGE_TICK_S + 1e-15));
    }

    #[test]
    fn the_adder_loads_every_output_and_holds_b_0_ci_1() {
        let p = plan("rs_ecrl_fa_1");
        let d = deck(&p).unwrap();
        // stage 1: A from stage 0's S, B and CI from phase-0 signals; stage 2's A from its S
        assert!(d.contains("Xs1 s0q0 s0q0n d1i1 d1i1n d1i2 d1i2n s1q0 s1q0n s1q1 s1q1n st1 well 0 rs_ecrl_fa_1\n"), "{d}");
        assert!(d.contains("Xs2 s1q0 s1q0n d2i1 d2i1n d2i2 d2i2n s2q0 s2q0n s2q1 s2q1n st2 well 0 rs_ecrl_fa_1\n"), "{d}");
        // stage 2's CO drives a held copy on phase 3; stage 3's S and CO one each on phase 0
        assert!(d.contains("Xh2q1 s2q1 s2q1n 0 w2 w2 0 h2q1q0 h2q1q0n h2q1q1 h2q1q1n ax3 well 0 rs_ecrl_fa_1\n"), "{d}");
        assert!(d.contains("Xh3q0 s3q0 s3q0n 0 w3 w3 0 ") && d.contains("Xh3q1 s3q1 s3q1n 0 w3 w3 0 "), "{d}");
        // CO of stage 1 drives a held copy on phase 2: B=0 (true rail 0), CI=1 (true rail follows phase 1)
        assert!(d.contains("Xh1q1 s1q1 s1q1n 0 w1 w1 0 h1q1q0 h1q1q0n h1q1q1 h1q1q1n ax2 well 0 rs_ecrl_fa_1\n"), "{d}");
        // 4 stages, 3 + 2 held copies on the stages
        assert_eq!(p.circuit().1.len(), 4 + 5);
        // both rails of both output pairs of stage 2, its phase, two powers
        assert_eq!(columns(&p), ["v(s2q0)", "v(s2q0n)", "v(s2q1)", "v(s2q1n)", "v(st2)", "p_mid", "p_well"]);
    }

    #[test]
    fn pins_are_connected_by_name_in_the_netlist_s_order() {
        let mut p = plan("rs_ecrl_xor2_1");
        p.pin_order = ["B_N", "B", "A", "A_N", "X", "X_N", "VGND", "VPB", "PC"].iter().map(|s| s.to_string()).collect();
        let d = deck(&p).unwrap();
        assert!(d.contains("Xs2 d2i1n d2i1 s1q0 s1q0n s2q0 s2q0n 0 well st2 rs_ecrl_xor2_1\n"), "{d}");
        p.pin_order.push("Z".into());
        assert!(format!("{:#}", deck(&p).unwrap_err()).contains("pin Z"));
    }

    fn wave(names: &[&str], rows: &[&[f64]]) -> Wave {
        let names: Vec<String> = names.iter().map(|s| s.to_string()).collect();
        let mut text = format!(" time {}\n", names.join(" "));
        for r in rows {
            text.push_str(&r.iter().map(|x| format!("{x:e}")).collect::<Vec<_>>().join(" "));
            text.push('\n');
        }
        read_wave(&text, "w.dat", &names, rows.len()).unwrap()
    }

    #[test]
    fn waveforms_are_read_whole_or_refused_by_line() {
        let names: Vec<String> = ["v(a)", "p"].iter().map(|s| s.to_string()).collect();
        let good = " time v(a) p\n 0.000000000000e+00  1.0e+00 2\n 1e-9 3 4 \n";
        let w = read_wave(good, "w.dat", &names, 2).unwrap();
        assert_eq!((w.time.clone(), w.cols.clone()), (vec![0.0, 1e-9], vec![vec![1.0, 3.0], vec![2.0, 4.0]]));
        let bad = |t: &str, pts: usize, want: &str| {
            let e = format!("{:#}", read_wave(t, "w.dat", &names, pts).unwrap_err());
            assert!(e.contains("w.dat") && e.contains(want), "{e}");
        };
        bad(" time v(a) q\n0 1 2\n", 1, "line 1");
        bad(" time v(a) p\n0 1 2\n1e-9 x 4\n", 2, "line 3");
        bad(" time v(a) p\n0 1 2\n1e-9 4\n", 2, "line 3");
        bad(" time v(a) p\n0 1 2\n1e-9 nan 4\n", 2, "line 3");
        bad(" time v(a) p\n1e-9 1 2\n0 3 4\n", 2, "line 3");
        // another count of rows than the run's time points
        bad(good, 3, "cut short");
        bad(good, 1, "more than");
        bad("", 0, "empty");
    }

    #[test]
    fn samples_margins_integrals_and_crossings_between_time_points() {
        let w = wave(&["v(x)", "v(pc)", "p"], &[&[0.0, 0.0, 0.0, 1.0], &[1.0, 1.0, 2.0, 1.0], &[2.0, 0.5, 2.0, 3.0], &[4.0, 2.0, 0.0, 3.0]]);
        assert!((w.at("v(x)", 0.5).unwrap() - 0.5).abs() < 1e-12 && (w.at("v(x)", 3.0).unwrap() - 1.25).abs() < 1e-12);
        assert_eq!(w.at("v(x)", 2.0).unwrap(), 0.5);
        assert!(w.at("v(x)", 4.5).is_err() && w.at("nothing", 1.0).is_err());
        // the least of x - pc: at the time points inside and at both ends
        let m = w.least(0.5, 3.0, &|v| Ok(v("v(x)")? - v("v(pc)")?)).unwrap();
        assert!((m - (-1.5)).abs() < 1e-12, "{m}");
        // the trapezoid, with the ends interpolated: 0.5 * (1 + 1) / 2 ... over [0.5, 3]
        let i = w.integral("p", 0.5, 3.0).unwrap();
        assert!((i - (0.5 * 1.0 + 1.0 * 2.0 + 1.0 * 3.0)).abs() < 1e-12, "{i}");
        // the first rising crossing after a time, linear between the points
        assert!((w.rise("v(x)", 0.75, 0.0).unwrap() - 0.75).abs() < 1e-12);
        assert!((w.rise("v(x)", 0.75, 2.0).unwrap() - (2.0 + 2.0 * 0.25 / 1.5)).abs() < 1e-12);
        assert!(format!("{:#}", w.rise("v(x)", 3.0, 0.0).unwrap_err()).contains("w.dat"));
    }

    /// The waveforms of an ideal chain: the rail that should hold the 1 is its
    /// phase, the other 0; stage 2's first output, in the cycles where it rises
    /// from low, `eps` below its phase until `until` after PC's crossing (so it
    /// crosses 50 % asin(eps / (A/2)) / w late); constant powers.
    fn ideal(p: &ChainPlan, eps: f64, until: f64, dt: f64) -> Wave {
        let k = p.clock;
        let names = columns(p);
        let n = (p.stop() / dt) as usize + 2;
        let rising = p.rising_from_low();
        let mut text = format!("time {}\n", names.join(" "));
        for i in 0..n {
            let t = i as f64 * dt;
            let mut row = vec![t];
            for st in [MIDDLE] {
                let cyc = ((t / k.period_s - st as f64 / 4.0).floor().max(0.0) as usize).min(p.stim.cycles() - 1);
                for q in 0..p.pins.outputs.len() {
                    let mut high = k.volts(st, t);
                    if st == MIDDLE && q == 0 && rising.contains(&cyc) && t < k.up(st, cyc) + until {
                        high = (high - eps).max(0.0);
                    }
                    let one = p.expect[st][q][cyc];
                    row.push(if one { high } else { 0.0 });
                    row.push(if one { 0.0 } else { high });
                }
            }
            row.push(k.volts(MIDDLE, t));
            row.extend([2e-7, 1.1e-8]);
            text.push_str(&row.iter().map(|x| format!("{x:.12e}")).collect::<Vec<_>>().join(" "));
            text.push('\n');
        }
        read_wave(&text, "ideal.dat", &names, n).unwrap()
    }

    #[test]
    fn figures_of_an_ideal_chain() {
        let p = plan("rs_ecrl_buf_1");
        let (a, t) = (p.clock.amp_v, p.clock.period_s);
        let eps = 0.0767;
        let f = fold(&ideal(&p, eps, 2e-9, 20e-12), &p).unwrap();
        // the crest at A, the 0 at 0, the margin 0.1 x V(PC) least at the end of hold (0.1 x A/2)
        assert!((f.crest_high_v - a).abs() < 1e-5 && (f.low_margin_v - 0.1 * a).abs() < 1e-9, "{f:?}");
        assert!((f.swing_v - a).abs() < 1e-5 && (f.track_margin_v - 0.05 * a).abs() < 1e-9, "{f:?}");
        // the window: 8 cycles; VPB over the 5 copies
        assert!((f.energy_fo1_fj_per_cycle - (2e-7 + 1.1e-8 / 5.0) * t * 1e15).abs() < 1e-9, "{f:?}");
        let late = (eps / (a / 2.0)).asin() / p.clock.omega();
        assert!((f.pc_to_x_ns / (late * 1e9) - 1.0).abs() < 1e-4, "{} vs {}", f.pc_to_x_ns, late * 1e9);
        let p1 = p.clone();
        // the rail that should hold the 0 at 4 mV in one cycle of stage 2: the low margin and the swing
        let mut w = ideal(&p1, eps, 2e-9, 20e-12);
        let (c, i) = (w.names.iter().position(|n| n == "v(s2q0)").unwrap(), w.time.partition_point(|&x| x < p.clock.trough(2, 8)));
        let j = w.time.partition_point(|&x| x < p.clock.trough(2, 9));
        assert!(!p1.expect[2][0][8]);
        for r in i..j {
            w.cols[c][r] = 0.004;
        }
        let g = fold(&w, &p1).unwrap();
        assert!((g.low_margin_v - (0.1 * a - 0.004)).abs() < 1e-9 && (g.swing_v - (g.crest_high_v - 0.004)).abs() < 1e-12);
        // a crossing past the fine time points: an error naming the file
        let eps_late = a / 2.0 * ((EDGE_AFTER_S + 0.5e-9) * p.clock.omega()).sin();
        let e = format!("{:#}", fold(&ideal(&p1, eps_late, 10e-9, 20e-12), &p1).unwrap_err());
        assert!(e.contains("ideal.dat"), "{e}");
    }
}

//! The bench's own replica of docs/energy.md ("Definitions"): the energy per
//! cycle of our cell at the comparison load (FO4), with the sine power-clock
//! and with a trapezoid of each ramp time, and of the kit cell of the same
//! function on its DC supply; nothing of src/bench. It reads the spec, the
//! kit's facts (crate::kit::cell), the netlists it is given and the chain's
//! stimulus file (stimulus.rs), and compares what it measures with the
//! report's figures (reports/<cell>.json).
//!
//! Our cell (`Fo4Plan`), for a cell with inputs I0..Im and outputs Q0..Qp:
//! - the driver: a copy on phase 1, every input an ideal dual-rail signal with
//!   stage 1's data on phase 0; each of its outputs but Q0 drives a held copy
//!   on phase 2;
//! - the DUT: a copy on phase 2 with a power-clock source and a VPB source of
//!   its own, its first input pair the driver's Q0 pair, its other inputs
//!   ideal signals with stage 2's data on phase 1;
//! - each DUT output pair drives the first input pair of FANOUT held copies
//!   on phase 3: one copy, fed through a 0 V source on each rail, and the
//!   other FANOUT - 1 as a current-controlled source that draws FANOUT - 1
//!   times that copy's input current from the rail (identical copies with
//!   the same inputs and supplies draw the same current; `load_mirror`);
//! - a held copy's other inputs at the file's `held` values: a held 1 is a
//!   true rail that follows the phase before the copy's and a complement at
//!   0, a held 0 the other way round;
//! - an ideal signal on phase p: true rail = bit x V_p(t), complement =
//!   (1 - bit) x V_p(t), V_p the phase's shape (a source of its own, which
//!   no copy draws from), the bit stepping at the phase's troughs, where V_p
//!   and its slope are 0;
//! - every copy but the DUT on phase sources and a VPB source of their own,
//!   which are not counted.
//!
//! The kit cell (`KitPlan`): the DUT on a DC supply of its own (VPWR, VPB),
//! each input through a kit inverter on a supply of its own whose input is an
//! ideal signal at the complement of stage 2's bit, changing linearly in
//! KIT_EDGE_S from 3T/4 + nT; each output drives the first input of FANOUT
//! copies of the kit cell on a third supply, their other inputs at the
//! `held` values (1 = that supply, 0 = ground): one copy and FANOUT - 1
//! mirrored, as ours.
//!
//! Measured: the waveforms at every time point (`wrdata`, read by
//! chain::read_wave): the power of the counted sources, integrated over
//! [w0 T + T/2, w1 T + T/2] (the file's window) and divided by w1 - w0, and
//! the outputs: ours at every crest of phase 2, the kit's 1 ns before each
//! cycle's end; an output that is not the spec's function of the DUT's input
//! vector is an error, never a figure. The run stops at the end of the window.
//! The temperatures of one corner are one ngspice run (the circuit and the
//! models load once); each ramp time is a run of its own.

use super::chain::{control, e, read_wave, CellPins, Role, Wave};
use super::compare::Pair;
use super::data::Clock;
use super::stimulus::{self, Stimulus};
use super::Point;
use crate::kit::cell::{pin_map, KitCell, PinMap, GROUND_PINS, KIT_INVERTER, SUPPLY_PINS};
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The stage whose data the driver carries, and the DUT's.
pub const DRIVER_STAGE: usize = 1;
pub const DUT_STAGE: usize = 2;
/// Copies per output of the comparison load (spec [energy].comparison_load:
/// "fanout of 4 copies of the same cell"; a test reads the number from the
/// spec's text).
pub const FANOUT: usize = 4;
/// The largest step and the relative tolerance of our cell's runs; the
/// trapezoid's corners are breakpoints of its PULSE sources. docs/energy.md,
/// "The independent bench", gives the agreement with a fine-step run. 500 ps
/// for the CI's time: against 300 ps the sine's energies came out 0.1 (the
/// adder) to 0.7 % (the buffer) lower and the ramps' within 0.05 %, for 30 %
/// less CPU.
pub const FO4_MAX_STEP_S: f64 = 500e-12;
pub const FO4_RELTOL: f64 = 1e-3;
/// Time points on the DUT's ramps (trapezoid): across each ramp of its
/// power-clock and for RAMP_AFTER ramp times after it, every 1/RAMP_TICKS of
/// the ramp time (where that is no longer than the largest step: the ramps
/// up to 2.5 ns). Most of the energy of a short ramp is spent there: at a 0.1
/// ns ramp and a 300 ps step without them, the buffer's energy came out 2.7 %
/// high against a 5 ps run; the other phases' ramps moved it by less than
/// 0.1 %. ngspice takes about four steps between two time points it must
/// hit, so their number sets the cost: at 1/20 of the ramp the
/// adder's short ramps took 80 000 to 89 000 time points, at 1/10 45 000 to
/// 53 000, at 1/5 33 000 to 36 000; at 0.1 and 1 ns 1/20 and 1/10 gave
/// figures within 0.06 % of each other and within 0.25 % of a 20 ps run, and
/// 1/5 within 0.12 % of 1/10 (the buffer's within 0.2 %) for a quarter less
/// CPU (docs/energy.md, "The independent bench").
pub const RAMP_TICKS: usize = 5;
pub const RAMP_AFTER: usize = 5;
/// Time points around the DUT's switching on a trapezoid whose ramp is too
/// long for RAMP_TICKS: every SWITCH_TICK_S from SWITCH_BEFORE_S before its
/// power-clock's 50 % rising crossing to SWITCH_AFTER_S after it, where the
/// cell's latch resolves and most of the charge flows (ngspice's error
/// control, at reltol 1e-3 or 1e-4 alike, steps through it at the largest
/// step): without them the buffer's energy at a 9.2 ns ramp came out 0.94 %
/// low; every 200 ps instead of 100 ps moved the adder's 9.2 ns figure by
/// 0.06 % and the buffer's by 0.2 %. The sine needs none (docs/energy.md,
/// "The independent bench").
pub const SWITCH_TICK_S: f64 = 200e-12;
pub const SWITCH_BEFORE_S: f64 = 1e-9;
pub const SWITCH_AFTER_S: f64 = 2e-9;

/// Whether a trapezoid's ramp of `rise_s` gets its time points across the
/// ramp (RAMP_TICKS), else around the switching (SWITCH_TICK_S). A tick of
/// the largest step counts as no longer (a ramp of exactly RAMP_TICKS largest
/// steps stays on the ramp, whatever the rounding of the division: 3 ns / 10
/// is 3.0000000000000005e-10 in floating point).
fn ticks_on_the_ramp(rise_s: f64, max_step_s: f64) -> bool {
    rise_s / RAMP_TICKS as f64 <= max_step_s * (1.0 + 1e-9)
}
/// The same for the kit cell: its energy is spent at the input edges (the
/// PWL corners are breakpoints, and ngspice's error control steps through
/// them); between them only leakage flows. At reltol 1e-3 the adder's came
/// out 1.7 % high against a 20 ps run, at 1e-4 0.3 %.
pub const KIT_MAX_STEP_S: f64 = 1e-9;
pub const KIT_RELTOL: f64 = 1e-4;
/// The kit inverters' inputs change linearly in this time.
pub const KIT_EDGE_S: f64 = 100e-12;
/// The kit cell's outputs are read this long before each cycle's end.
pub const KIT_READ_BEFORE_S: f64 = 1e-9;
/// A kit output reads 1 above this fraction of the supply and 0 below the other.
pub const KIT_HIGH_FRAC: f64 = 0.9;
pub const KIT_LOW_FRAC: f64 = 0.1;


/// The power-clock's shape.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Shape {
    /// phase k = A/2 (1 - cos(2 pi t / T - k pi / 2))
    Sine,
    /// rising linearly from 0 to A in `rise_ns`, centred on the phase's 50 %
    /// rising crossing, falling so centred on its falling one
    Trapezoid { rise_ns: f64 },
}

impl Shape {
    /// The ngspice source of phase k, for a run that stops at `stop`.
    ///
    /// The trapezoid is the waveform of docs/energy.md's PULSE(0 A T/4 +
    /// kT/4 - r/2, r, r, T/2 - r, T), written as a PWL: phase k starts to
    /// fall at the instant phase k + 2 starts to rise, and the PULSE sources
    /// put those two breakpoints a rounding error apart, where ngspice stops
    /// with "timestep too small" (the buffer at a 20 ps step). Each corner
    /// here is m T/4 -+ r/2 for an integer m, printed alike for both phases.
    pub fn source(&self, c: &Clock, k: usize, stop: f64) -> String {
        let (a, t) = (c.amp_v, c.period_s);
        match *self {
            Shape::Sine => format!("SIN({} {} {} 0 0 {})", e(a / 2.0), e(a / 2.0), e(1.0 / t), Clock::sin_phase_deg(k)),
            Shape::Trapezoid { rise_ns } => {
                let r = rise_ns * 1e-9;
                let corner = |m: usize, after: bool| e(m as f64 * t / 4.0 + if after { r / 2.0 } else { -r / 2.0 });
                let mut v = vec!["0 0".to_string()];
                let mut n = 0;
                // every cycle that starts before the run stops
                while (n as f64) * t < stop + t {
                    let (up, down) = (4 * n + k + 1, 4 * n + k + 3);
                    v.push(format!("{} 0", corner(up, false)));
                    v.push(format!("{} {}", corner(up, true), e(a)));
                    v.push(format!("{} {}", corner(down, false), e(a)));
                    v.push(format!("{} 0", corner(down, true)));
                    n += 1;
                }
                format!("PWL({})", v.join(" "))
            }
        }
    }
    /// Phase k at `t` (for the unit tests' waveforms).
    pub fn volts(&self, c: &Clock, k: usize, t: f64) -> f64 {
        match *self {
            Shape::Sine => c.volts(k, t),
            Shape::Trapezoid { rise_ns } => {
                let (a, p, r) = (c.amp_v, c.period_s, rise_ns * 1e-9);
                let delay = p / 4.0 + k as f64 * p / 4.0 - r / 2.0;
                if t < delay {
                    return 0.0;
                }
                let x = (t - delay) % p;
                if x < r {
                    a * x / r
                } else if x < p / 2.0 {
                    a
                } else if x < p / 2.0 + r {
                    a * (1.0 - (x - p / 2.0) / r)
                } else {
                    0.0
                }
            }
        }
    }
    /// A name for run folders and messages: sine, ramp_0.1ns.
    pub fn tag(&self) -> String {
        match self {
            Shape::Sine => "sine".into(),
            Shape::Trapezoid { rise_ns } => format!("ramp_{rise_ns}ns"),
        }
    }
    /// A ramp must fit in half a period (the PULSE's width T/2 - r above 0).
    fn check(&self, c: &Clock) -> Result<()> {
        if let Shape::Trapezoid { rise_ns } = *self {
            let r = rise_ns * 1e-9;
            if !(r > 0.0 && r < c.period_s / 2.0) {
                bail!("a ramp of {rise_ns} ns does not fit a trapezoid of period {:.3} ns (0 < r < T/2)", c.period_s * 1e9);
            }
        }
        Ok(())
    }
}

/// A rail pair's two nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct Rails {
    pub t: String,
    pub c: String,
}

impl Rails {
    fn of(base: &str) -> Rails {
        Rails { t: base.to_string(), c: format!("{base}n") }
    }
}

/// One copy of our cell in the FO4 circuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Copy {
    pub name: String,
    pub pc: String,
    pub vpb: String,
    pub inputs: Vec<Rails>,
    pub outputs: Vec<Rails>,
}

/// An ideal dual-rail signal on `phase`: its bit takes bits[n] from the
/// phase's trough of cycle n ((n + phase/4) T) on.
#[derive(Debug, Clone, PartialEq)]
pub struct Ideal {
    pub name: String,
    pub rails: Rails,
    pub phase: usize,
    pub bits: Vec<bool>,
}

/// Our cell at the comparison load at the temperatures of one corner.
#[derive(Debug, Clone)]
pub struct Fo4Plan {
    pub title: String,
    pub models: PathBuf,
    pub corner: String,
    pub temps: Vec<i32>,
    /// the netlist's file name in the run folder, and its .subckt pins in order
    pub netlist_file: String,
    pub pin_order: Vec<String>,
    pub pins: CellPins,
    pub stim: Stimulus,
    /// [output][cycle]: the spec's function of the DUT's input vector (stage 2's)
    pub expect: Vec<Vec<bool>>,
    pub clock: Clock,
    pub shape: Shape,
    pub vpb_v: f64,
    pub max_step_s: f64,
    pub reltol: f64,
}

/// The DUT's power-clock and VPB sources (the counted ones).
pub const DUT_PC: &str = "fd";
pub const DUT_VPB: &str = "vd";

impl Fo4Plan {
    /// The energy window in time: phase 2's troughs of the window's first
    /// cycle and after its last.
    pub fn window(&self) -> (f64, f64) {
        (self.clock.trough(DUT_STAGE, self.stim.window.0), self.clock.trough(DUT_STAGE, self.stim.window.1))
    }
    /// The cycles whose crest of phase 2 is read: every one up to the window's end.
    pub fn read_cycles(&self) -> std::ops::Range<usize> {
        0..self.stim.window.1
    }
    /// The ideal signals and the copies, in deck order.
    pub fn circuit(&self) -> (Vec<Ideal>, Vec<Copy>) {
        let ni = self.pins.inputs.len();
        let no = self.pins.outputs.len();
        let outs = |base: &str| -> Vec<Rails> { (0..no).map(|o| Rails::of(&format!("{base}q{o}"))).collect() };
        let mut ideals = Vec::new();
        let mut copies = Vec::new();
        // the driver: every input from stage 1's data on phase 0
        let mut drv_in = Vec::new();
        for j in 0..ni {
            let rails = Rails::of(&format!("a{j}"));
            ideals.push(Ideal { name: format!("a{j}"), rails: rails.clone(), phase: DRIVER_STAGE - 1, bits: self.stim.bits[DRIVER_STAGE][j].clone() });
            drv_in.push(rails);
        }
        copies.push(Copy { name: "drv".into(), pc: format!("ax{DRIVER_STAGE}"), vpb: "well".into(), inputs: drv_in, outputs: outs("r") });
        // the DUT: its first input from the driver, the others stage 2's data on phase 1
        let mut dut_in = vec![outs("r")[0].clone()];
        for j in 1..ni {
            let rails = Rails::of(&format!("b{j}"));
            ideals.push(Ideal { name: format!("b{j}"), rails: rails.clone(), phase: DUT_STAGE - 1, bits: self.stim.bits[DUT_STAGE][j].clone() });
            dut_in.push(rails);
        }
        copies.push(Copy { name: "dut".into(), pc: DUT_PC.into(), vpb: DUT_VPB.into(), inputs: dut_in, outputs: outs("q") });
        let held = |name: String, phase: usize, drive: &Rails| -> Copy {
            let before = (phase + 3) % 4;
            let inputs = (0..ni)
                .map(|j| match self.stim.held[j] {
                    None => drive.clone(),
                    Some(true) => Rails { t: format!("w{before}"), c: "0".into() },
                    Some(false) => Rails { t: "0".into(), c: format!("w{before}") },
                })
                .collect();
            Copy { outputs: outs(&name), name, pc: format!("ax{phase}"), vpb: "well".into(), inputs }
        };
        for o in 1..no {
            copies.push(held(format!("h{o}"), DUT_STAGE, &outs("r")[o]));
        }
        for (o, (_, load)) in self.mirrors().iter().enumerate() {
            copies.push(held(format!("l{o}c0"), DUT_STAGE + 1, load));
        }
        (ideals, copies)
    }
    /// The comparison load of each DUT output pair: (the pair, the rails of
    /// its one load copy). The deck feeds the copy through a 0 V source on
    /// each rail and draws FANOUT - 1 times that current from the pair by a
    /// current-controlled current source: the other FANOUT - 1 copies are
    /// identical, with the same inputs and supplies, so their input currents
    /// are the same (`load_mirror`).
    pub fn mirrors(&self) -> Vec<(Rails, Rails)> {
        // the DUT's outputs are named as circuit() names them (outs("q"))
        (0..self.pins.outputs.len()).map(|o| (Rails::of(&format!("qq{o}")), Rails::of(&format!("mq{o}")))).collect()
    }
    /// The time points the deck adds with a trapezoid: on the DUT's ramps
    /// where they are short against the largest step, else around its
    /// switching in every cycle; increasing, none closer than 1 ps to the one
    /// before. None with the sine.
    pub fn time_points(&self) -> Vec<f64> {
        let Shape::Trapezoid { rise_ns } = self.shape else { return Vec::new() };
        let (_, stop) = self.window();
        let t = self.clock.period_s;
        let r = rise_ns * 1e-9;
        let tick = r / RAMP_TICKS as f64;
        let mut v = Vec::new();
        if ticks_on_the_ramp(r, self.max_step_s) {
            for n in 0..=self.stim.window.1 {
                // phase 2's rise and fall in cycle n: centred on (n + 3/4) T and (n + 5/4) T
                for centre in [(n as f64 + 0.75) * t, (n as f64 + 1.25) * t] {
                    let start = centre - r / 2.0;
                    v.extend((0..=RAMP_TICKS * (1 + RAMP_AFTER)).map(|j| start + j as f64 * tick));
                }
            }
        } else {
            let k = ((SWITCH_BEFORE_S + SWITCH_AFTER_S) / SWITCH_TICK_S).round() as usize;
            for n in 0..self.stim.window.1 {
                let up = self.clock.up(DUT_STAGE, n);
                v.extend((0..=k).map(|j| up - SWITCH_BEFORE_S + j as f64 * SWITCH_TICK_S));
            }
        }
        v.retain(|&x| x > 0.0 && x < stop);
        v.sort_by(f64::total_cmp);
        let mut out: Vec<f64> = Vec::with_capacity(v.len());
        for x in v {
            if out.last().is_none_or(|&l| x - l >= 1e-12) {
                out.push(x);
            }
        }
        out
    }
    /// The vectors the deck writes: both rails of each DUT output, the two powers.
    pub fn columns(&self) -> Vec<String> {
        let mut v = Vec::new();
        for o in 0..self.pins.outputs.len() {
            v.push(format!("v(qq{o})"));
            v.push(format!("v(qq{o}n)"));
        }
        v.extend(["p_pc".to_string(), "p_vpb".to_string()]);
        v
    }
}

/// The instance line of a copy: each pin of the .subckt, in its order, to its node.
fn instance(p: &Fo4Plan, c: &Copy) -> Result<String> {
    let mut nodes = Vec::new();
    for pin in &p.pin_order {
        let n = match p.pins.role(pin) {
            Some(Role::Input(j, comp)) => if comp { &c.inputs[j].c } else { &c.inputs[j].t }.clone(),
            Some(Role::Output(o, comp)) => if comp { &c.outputs[o].c } else { &c.outputs[o].t }.clone(),
            Some(Role::Pc) => c.pc.clone(),
            Some(Role::Vpb) => c.vpb.clone(),
            Some(Role::Gnd) => "0".into(),
            None => bail!("the netlist's pin {pin} has no role in {}", p.pins.cell),
        };
        nodes.push(n);
    }
    Ok(format!("X{} {} {}", c.name, nodes.join(" "), p.pins.cell))
}

/// The window's end as the waveforms hold it: the run stops there, and
/// `wrdata` prints the last time with 12 digits, so it may read a few
/// attoseconds short; a run that stops earlier than that is an error.
fn window_end(w: &Wave, to: f64) -> Result<f64> {
    let last = *w.time.last().context("no time points")?;
    if last >= to {
        Ok(to)
    } else if to - last <= 1e-9 * to {
        Ok(last)
    } else {
        bail!("{}: the run stops at {last:e} s, before the window's end ({to:e} s)", w.what)
    }
}

/// The file of the i-th temperature's waveforms in the run folder.
pub fn wave_file(i: usize) -> String {
    format!("energy_{i}.dat")
}

/// The comparison load's other FANOUT - 1 copies on node `from`: a 0 V
/// source from `from` to `to` (the one copy's input) and a source that draws
/// FANOUT - 1 times its current from `from`. Against the circuit with all
/// FANOUT copies the buffer's energy at tt 27 C (sine) came out the same to
/// 2e-7 (docs/energy.md, "The independent bench").
fn load_mirror(tag: &str, from: &str, to: &str) -> String {
    format!("Vml{tag} {from} {to} 0\nFml{tag} {from} 0 Vml{tag} {}\n", FANOUT - 1)
}

/// The deck of our cell at the comparison load, run at each of the plan's temperatures.
pub fn fo4_deck(p: &Fo4Plan) -> Result<String> {
    let Some(&t0) = p.temps.first() else { bail!("{}: no temperature", p.title) };
    p.shape.check(&p.clock)?;
    let k = &p.clock;
    let mut o = String::new();
    let (ideals, copies) = p.circuit();
    let (_, stop) = p.window();
    writeln!(o, "* {}", p.title).unwrap();
    writeln!(o, ".lib {} {}", p.models.display(), p.corner).unwrap();
    writeln!(o, ".include {}", p.netlist_file).unwrap();
    writeln!(o, ".temp {t0}").unwrap();
    writeln!(o, ".options temp={t0} reltol={}", p.reltol).unwrap();
    writeln!(o, ".option klu").unwrap();
    // the phase sources the copies use, the DUT's own, and the shapes of the ideal signals
    let mut pcs: Vec<&str> = copies.iter().map(|c| c.pc.as_str()).filter(|n| *n != DUT_PC).collect();
    pcs.sort();
    pcs.dedup();
    for n in pcs {
        let ph: usize = n.trim_start_matches("ax").parse().map_err(|_| anyhow!("{}: power-clock node {n}", p.title))?;
        writeln!(o, "V{n} {n} 0 {}", p.shape.source(k, ph, stop)).unwrap();
    }
    writeln!(o, "V{DUT_PC} {DUT_PC} 0 {}", p.shape.source(k, DUT_STAGE, stop)).unwrap();
    writeln!(o, "V{DUT_VPB} {DUT_VPB} 0 DC {}", e(p.vpb_v)).unwrap();
    writeln!(o, "Vwell well 0 DC {}", e(p.vpb_v)).unwrap();
    let mut shapes: Vec<usize> = ideals.iter().map(|s| s.phase).collect();
    for c in &copies {
        for r in &c.inputs {
            for n in [&r.t, &r.c] {
                if let Some(ph) = n.strip_prefix('w').and_then(|x| x.parse().ok()) {
                    shapes.push(ph);
                }
            }
        }
    }
    shapes.sort();
    shapes.dedup();
    for ph in shapes {
        writeln!(o, "Vw{ph} w{ph} 0 {}", p.shape.source(k, ph, stop)).unwrap();
    }
    for s in &ideals {
        // the bit as unit steps at its phase's troughs
        let mut bit = format!("{}", u8::from(s.bits[0]));
        for n in 1..s.bits.len() {
            if s.bits[n] != s.bits[n - 1] {
                bit.push_str(&format!("{}u(time-{})", if s.bits[n] { '+' } else { '-' }, e(k.trough(s.phase, n))));
            }
        }
        writeln!(o, "Bbit{n} bit{n} 0 V={bit}", n = s.name).unwrap();
        writeln!(o, "B{t} {t} 0 V=v(bit{n})*v(w{ph})", t = s.rails.t, n = s.name, ph = s.phase).unwrap();
        writeln!(o, "B{c} {c} 0 V=(1-v(bit{n}))*v(w{ph})", c = s.rails.c, n = s.name, ph = s.phase).unwrap();
    }
    for c in &copies {
        writeln!(o, "{}", instance(p, c)?).unwrap();
    }
    for (k, (pair, load)) in p.mirrors().iter().enumerate() {
        o.push_str(&load_mirror(&format!("{k}t"), &pair.t, &load.t));
        o.push_str(&load_mirror(&format!("{k}c"), &pair.c, &load.c));
    }
    // time points at the DUT's switching and on its ramps: a PWL whose corners ngspice must step on
    let ticks = p.time_points();
    if !ticks.is_empty() {
        let mut pwl = vec!["0 0".to_string()];
        for (i, at) in ticks.iter().enumerate() {
            pwl.push(format!("{} {}", e(*at), (i + 1) % 2));
        }
        writeln!(o, "Vtick tick 0 PWL({})", pwl.join(" ")).unwrap();
    }
    control(&mut o, &p.temps, p.max_step_s, stop, &[("p_pc", DUT_PC), ("p_vpb", DUT_VPB)], &p.columns(), wave_file);
    Ok(o)
}

/// The energy per cycle (fJ) from one temperature's waveforms, after the
/// DUT's outputs are checked at every crest of phase 2.
pub fn fold_fo4(w: &Wave, p: &Fo4Plan) -> Result<f64> {
    let k = &p.clock;
    let half = k.amp_v / 2.0;
    for (o, q) in p.pins.outputs.iter().enumerate() {
        for n in p.read_cycles() {
            let at = k.crest(DUT_STAGE, n);
            let (t, c) = (w.at(&format!("v(qq{o})"), at)?, w.at(&format!("v(qq{o}n)"), at)?);
            let want = p.expect[o][n];
            let ok = if want { t - c > half } else { c - t > half };
            if !ok {
                bail!(
                    "{}: cycle {n}: the DUT's {q} reads {t:.4} V, its complement {c:.4} V at the crest ({:.3} ns); the spec's function of its inputs is {} (the rails must differ by more than A/2)",
                    w.what,
                    at * 1e9,
                    u8::from(want)
                );
            }
        }
    }
    let (from, to) = p.window();
    let to = window_end(w, to)?;
    let cycles = (p.stim.window.1 - p.stim.window.0) as f64;
    Ok((w.integral("p_pc", from, to)? + w.integral("p_vpb", from, to)?) / cycles * 1e15)
}

/// The kit cell at the temperatures of one corner.
#[derive(Debug, Clone)]
pub struct KitPlan {
    pub title: String,
    pub models: PathBuf,
    pub corner: String,
    pub temps: Vec<i32>,
    /// our cell's pins (its inputs and outputs in the spec's order)
    pub ours: CellPins,
    pub kit: KitCell,
    pub inverter: KitCell,
    /// our pins on the kit cell's
    pub map: PinMap,
    pub stim: Stimulus,
    /// [our output][cycle]: the spec's function of stage 2's input vector
    pub expect: Vec<Vec<bool>>,
    pub clock: Clock,
    pub supply_v: f64,
    pub max_step_s: f64,
    pub reltol: f64,
}

/// The run folder's copies of the kit cell's and the inverter's netlists.
pub const KIT_FILE: &str = "kit.spice";
pub const INVERTER_FILE: &str = "inverter.spice";
/// The DUT's supply (the counted source), the inverters' and the load's.
pub const KIT_DUT_SUPPLY: &str = "kd";
pub const KIT_IN_SUPPLY: &str = "kv";
pub const KIT_LOAD_SUPPLY: &str = "kl";

impl KitPlan {
    pub fn window(&self) -> (f64, f64) {
        let t = self.clock.period_s;
        (self.stim.window.0 as f64 * t + t / 2.0, self.stim.window.1 as f64 * t + t / 2.0)
    }
    /// Where cycle n's outputs are read: (n + 1) T + T/2 - 1 ns.
    pub fn read_at(&self, n: usize) -> f64 {
        (n as f64 + 1.5) * self.clock.period_s - KIT_READ_BEFORE_S
    }
    /// Where kit input j's inverter input starts to change in cycle n: 3T/4 + nT.
    pub fn change_at(&self, n: usize) -> f64 {
        (n as f64 + 0.75) * self.clock.period_s
    }
    /// The kit's input j (in its Liberty order) and the stage 2 bits it carries.
    fn kit_input(&self, j: usize) -> &str {
        &self.map.inputs[j].1
    }
    /// The node of a kit output: ko<o> for our output o, open otherwise.
    fn output_node(&self, kit_pin: &str, prefix: &str) -> String {
        match self.map.outputs.iter().position(|(_, k)| k == kit_pin) {
            Some(o) => format!("{prefix}o{o}"),
            None => format!("{prefix}x_{kit_pin}"),
        }
    }
    /// The inverter input's PWL: the complement of the bit, changing linearly
    /// in KIT_EDGE_S from 3T/4 + nT; cycle 0's value from the start.
    pub fn pwl(&self, j: usize) -> String {
        let bits = &self.stim.bits[DUT_STAGE][j];
        let level = |b: bool| if b { 0.0 } else { self.supply_v };
        let mut v = vec![format!("0 {}", e(level(bits[0])))];
        for n in 1..bits.len() {
            if bits[n] != bits[n - 1] {
                let t = self.change_at(n);
                v.push(format!("{} {}", e(t), e(level(bits[n - 1]))));
                v.push(format!("{} {}", e(t + KIT_EDGE_S), e(level(bits[n]))));
            }
        }
        v.join(" ")
    }
    /// The vectors the deck writes: each of our outputs on the kit DUT, the DUT's power.
    pub fn columns(&self) -> Vec<String> {
        let mut v: Vec<String> = (0..self.map.outputs.len()).map(|o| format!("v(ko{o})")).collect();
        v.push("p_kit".into());
        v
    }
}

/// A kit instance: each port in the netlist's order to the node `node` gives it.
fn kit_instance(name: &str, cell: &KitCell, node: &dyn Fn(&str) -> Result<String>) -> Result<String> {
    let nodes: Vec<String> = cell.ports.iter().map(|p| node(p)).collect::<Result<_>>()?;
    Ok(format!("X{name} {} {}", nodes.join(" "), cell.name))
}

/// The deck of the kit cell, run at each of the plan's temperatures.
pub fn kit_deck(p: &KitPlan) -> Result<String> {
    let Some(&t0) = p.temps.first() else { bail!("{}: no temperature", p.title) };
    let mut o = String::new();
    writeln!(o, "* {}", p.title).unwrap();
    writeln!(o, ".lib {} {}", p.models.display(), p.corner).unwrap();
    writeln!(o, ".include {KIT_FILE}\n.include {INVERTER_FILE}").unwrap();
    writeln!(o, ".temp {t0}").unwrap();
    writeln!(o, ".options temp={t0} reltol={}", p.reltol).unwrap();
    writeln!(o, ".option klu").unwrap();
    for s in [KIT_DUT_SUPPLY, KIT_IN_SUPPLY, KIT_LOAD_SUPPLY] {
        writeln!(o, "V{s} {s} 0 DC {}", e(p.supply_v)).unwrap();
    }
    let power = |pin: &str, supply: &str| -> Option<String> {
        if SUPPLY_PINS.contains(&pin) {
            Some(supply.to_string())
        } else if GROUND_PINS.contains(&pin) {
            Some("0".into())
        } else {
            None
        }
    };
    let ni = p.map.inputs.len();
    let (inv_in, inv_out) = (&p.inverter.inputs[0], &p.inverter.outputs[0].0);
    for j in 0..ni {
        writeln!(o, "Vkn{j} kn{j} 0 PWL({})", p.pwl(j)).unwrap();
        let line = kit_instance(&format!("inv{j}"), &p.inverter, &|pin| {
            if let Some(n) = power(pin, KIT_IN_SUPPLY) {
                Ok(n)
            } else if pin == inv_in {
                Ok(format!("kn{j}"))
            } else if pin == inv_out {
                Ok(format!("ki{j}"))
            } else {
                bail!("{}: port {pin} is no input, output or supply", p.inverter.name)
            }
        })?;
        writeln!(o, "{line}").unwrap();
    }
    let dut = kit_instance("dut", &p.kit, &|pin| {
        if let Some(n) = power(pin, KIT_DUT_SUPPLY) {
            return Ok(n);
        }
        if let Some(j) = (0..ni).find(|&j| p.kit_input(j) == pin) {
            return Ok(format!("ki{j}"));
        }
        if p.kit.outputs.iter().any(|(k, _)| k == pin) {
            return Ok(p.output_node(pin, "k"));
        }
        bail!("{}: port {pin} is no input, output or supply", p.kit.name)
    })?;
    writeln!(o, "{dut}").unwrap();
    // each output's load: one copy, its input fed through a 0 V source, and
    // the other FANOUT - 1 copies' current drawn by a source (load_mirror)
    for out in 0..p.map.outputs.len() {
        let name = format!("l{out}c0");
        let line = kit_instance(&name, &p.kit, &|pin| {
            if let Some(n) = power(pin, KIT_LOAD_SUPPLY) {
                return Ok(n);
            }
            if let Some(j) = (0..ni).find(|&j| p.kit_input(j) == pin) {
                return Ok(match (j, p.stim.held[j]) {
                    (0, _) => format!("km{out}"),
                    (_, Some(true)) => KIT_LOAD_SUPPLY.to_string(),
                    (_, Some(false)) => "0".to_string(),
                    (_, None) => bail!("{}: no held value for input {} of the load", p.stim.cell, p.ours.inputs[j]),
                });
            }
            if p.kit.outputs.iter().any(|(k, _)| k == pin) {
                return Ok(format!("{name}_{pin}"));
            }
            bail!("{}: port {pin} is no input, output or supply", p.kit.name)
        })?;
        writeln!(o, "{line}").unwrap();
        o.push_str(&load_mirror(&format!("k{out}"), &format!("ko{out}"), &format!("km{out}")));
    }
    let (_, stop) = p.window();
    control(&mut o, &p.temps, p.max_step_s, stop, &[("p_kit", KIT_DUT_SUPPLY)], &p.columns(), wave_file);
    Ok(o)
}

/// The kit cell's energy per cycle (fJ) from one temperature's waveforms,
/// after its outputs are checked 1 ns before each cycle's end.
pub fn fold_kit(w: &Wave, p: &KitPlan) -> Result<f64> {
    let (hi, lo) = (KIT_HIGH_FRAC * p.supply_v, KIT_LOW_FRAC * p.supply_v);
    for (o, (ours, theirs)) in p.map.outputs.iter().enumerate() {
        for n in 0..p.stim.window.1 {
            let at = p.read_at(n);
            let v = w.at(&format!("v(ko{o})"), at)?;
            let want = p.expect[o][n];
            if (want && v <= hi) || (!want && v >= lo) {
                bail!(
                    "{}: cycle {n}: the kit's {theirs} (our {ours}) reads {v:.4} V at {:.3} ns; the spec's function of its inputs is {} ({} {:.3} V)",
                    w.what,
                    at * 1e9,
                    u8::from(want),
                    if want { "above" } else { "below" },
                    if want { hi } else { lo }
                );
            }
        }
    }
    let (from, to) = p.window();
    let to = window_end(w, to)?;
    let cycles = (p.stim.window.1 - p.stim.window.0) as f64;
    Ok(w.integral("p_kit", from, to)? / cycles * 1e15)
}

/// What the energy bench measures.
#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    /// our cell at the comparison load, with this power-clock
    Fo4(Shape),
    /// the kit cell of the same function (its name)
    Kit(String),
}

impl Kind {
    pub fn tag(&self) -> String {
        match self {
            Kind::Fo4(s) => format!("fo4_{}", s.tag()),
            Kind::Kit(k) => format!("kit_{k}"),
        }
    }
}

/// One energy at one point, with what the run cost.
#[derive(Debug, Clone, PartialEq)]
pub struct EnergyMeasured {
    pub cell: String,
    pub kind: Kind,
    pub corner: String,
    pub temp_c: i32,
    pub fj_per_cycle: f64,
    /// the run's ngspice CPU time (s), shared out evenly between its temperatures
    pub cpu_s: f64,
    pub time_points: f64,
}

impl EnergyMeasured {
    pub fn tag(&self) -> String {
        format!("{}_{}", self.corner, crate::paths::temp_tag(self.temp_c))
    }
    pub fn describe(&self) -> String {
        format!(
            "{} {} {} C {}: {:.4} fJ/cycle ({:.1} s of ngspice CPU, {:.0} time points)",
            self.cell,
            self.corner,
            self.temp_c,
            self.kind.tag(),
            self.fj_per_cycle,
            self.cpu_s,
            self.time_points
        )
    }
}

/// The points of one run: one corner, each temperature once.
fn one_corner(points: &[Point]) -> Result<(&str, Vec<i32>)> {
    let Some(first) = points.first() else { bail!("no points") };
    if let Some(q) = points.iter().find(|q| q.corner != first.corner) {
        bail!("the points of one run share their corner ({} {} C is not at {})", q.corner, q.temp_c, first.corner);
    }
    let temps: Vec<i32> = points.iter().map(|p| p.temp_c).collect();
    Ok((&first.corner, temps))
}

/// [output][cycle] of stage 2's vectors through the spec's functions.
fn expectations(spec: &crate::spec::Spec, cell: &str, pins: &CellPins, stim: &Stimulus) -> Result<Vec<Vec<bool>>> {
    let entry = spec.cell(cell).with_context(|| format!("{}: the spec lists no cell {cell}", crate::paths::spec().display()))?;
    pins.outputs.iter().map(|q| (0..stim.cycles()).map(|n| entry.eval(q, &stim.vector(DUT_STAGE, n))).collect()).collect()
}

/// The plan of `cell` at the comparison load at `points` (one corner) with
/// the stimulus file `stim_file`, its netlist copied into `dir`.
#[allow(clippy::too_many_arguments)]
pub fn fo4_plan(points: &[Point], cell: &str, netlist: &Path, stim_file: &Path, shape: Shape, spec: &crate::spec::Spec, dir: &Path, max_step_s: f64, reltol: f64) -> Result<Fo4Plan> {
    let (corner, temps) = one_corner(points)?;
    let entry = spec.cell(cell).with_context(|| format!("{}: the spec lists no cell {cell}", crate::paths::spec().display()))?;
    let pins = CellPins::of_spec(spec, cell)?;
    let stim = stimulus::read(stim_file, entry, spec.energy.settle_cycles as usize)?;
    let want: Vec<String> = pins.roles().into_iter().map(|x| x.0).collect();
    let pin_order = super::prepare_netlist(netlist, cell, &want, spec.rc_style(corner)?, dir)?;
    let clock = Clock::of_spec(spec);
    shape.check(&clock)?;
    let expect = expectations(spec, cell, &pins, &stim)?;
    let temps_s: Vec<String> = temps.iter().map(|t| t.to_string()).collect();
    Ok(Fo4Plan {
        title: format!("independent bench: {cell} at the comparison load, {} power-clock, {corner} {} C", shape.tag(), temps_s.join(", ")),
        models: crate::kit::Kit::from_env()?.fet_lib()?,
        corner: corner.to_string(),
        temps,
        netlist_file: "cell.spice".into(),
        pin_order,
        pins,
        stim,
        expect,
        clock,
        shape,
        vpb_v: spec.power_clock.well_bias_v,
        max_step_s,
        reltol,
    })
}

/// The kit cell of `cell` (spec [energy].kit_same_function), or an error naming the spec.
pub fn kit_cell_of(spec: &crate::spec::Spec, cell: &str) -> Result<String> {
    spec.energy
        .kit_same_function
        .get(cell)
        .cloned()
        .with_context(|| format!("{}: [energy].kit_same_function names no kit cell for {cell}", crate::paths::spec().display()))
}

/// The plan of the kit cell of `cell` at `points` (one corner), its netlist
/// and the inverter's (both extracted at the corner) copied into `dir`.
#[allow(clippy::too_many_arguments)]
pub fn kit_plan(points: &[Point], cell: &str, kit_netlist: &Path, inverter_netlist: &Path, stim_file: &Path, spec: &crate::spec::Spec, dir: &Path, max_step_s: f64, reltol: f64) -> Result<KitPlan> {
    let (corner, temps) = one_corner(points)?;
    let entry = spec.cell(cell).with_context(|| format!("{}: the spec lists no cell {cell}", crate::paths::spec().display()))?;
    let kit_name = kit_cell_of(spec, cell)?;
    let kit = crate::kit::Kit::from_env()?;
    let kc = KitCell::read(&kit, &kit_name)?;
    let inv = KitCell::read(&kit, KIT_INVERTER)?;
    // the inverter must invert: one input, one output, its function the complement
    if inv.inputs.len() != 1 || inv.outputs.len() != 1 {
        bail!("{KIT_INVERTER}: inputs {:?}, outputs {:?}: not an inverter", inv.inputs, inv.outputs);
    }
    for b in [false, true] {
        let v: std::collections::BTreeMap<String, bool> = [(inv.inputs[0].clone(), b)].into_iter().collect();
        if crate::spec::eval_function(&inv.outputs[0].1, &v)? == b {
            bail!("{KIT_INVERTER}: its output {} = \"{}\" does not invert", inv.outputs[0].0, inv.outputs[0].1);
        }
    }
    let map = pin_map(entry, &kc)?;
    let pins = CellPins::of_spec(spec, cell)?;
    let stim = stimulus::read(stim_file, entry, spec.energy.settle_cycles as usize)?;
    let style = spec.rc_style(corner)?;
    super::prepare_netlist_as(kit_netlist, &kc.name, &kc.ports, style, dir, KIT_FILE)?;
    super::prepare_netlist_as(inverter_netlist, &inv.name, &inv.ports, style, dir, INVERTER_FILE)?;
    let expect = expectations(spec, cell, &pins, &stim)?;
    let temps_s: Vec<String> = temps.iter().map(|t| t.to_string()).collect();
    Ok(KitPlan {
        title: format!("independent bench: the kit's {kit_name} beside {cell}, {corner} {} C", temps_s.join(", ")),
        models: kit.fet_lib()?,
        corner: corner.to_string(),
        temps,
        ours: pins,
        kit: kc,
        inverter: inv,
        map,
        stim,
        expect,
        clock: Clock::of_spec(spec),
        supply_v: spec.energy.kit_supply_v,
        max_step_s,
        reltol,
    })
}

/// Runs `deck` in `dir` and folds each temperature's waveforms with `fold`.
fn run_temps(dir: &Path, deck: &str, temps: &[i32], columns: &[String], fold: &dyn Fn(&Wave) -> Result<f64>) -> Result<Vec<(f64, f64, f64)>> {
    let r = super::run::ngspice(dir, deck)?;
    let counts = r.time_points_each()?;
    if counts.len() != temps.len() {
        bail!("{}: ngspice printed {} counts of time points for {} temperatures", r.log, counts.len(), temps.len());
    }
    let cpu = r.cpu()? / temps.len() as f64;
    let mut out = Vec::new();
    for (i, &n) in counts.iter().enumerate() {
        let file = dir.join(wave_file(i));
        let text = std::fs::read_to_string(&file).with_context(|| format!("{}: the run wrote no waveforms", file.display()))?;
        let wave = read_wave(&text, &file.display().to_string(), columns, n as usize)?;
        out.push((fold(&wave)?, cpu, n));
    }
    Ok(out)
}

/// Where a run of `cell` goes: build/runs/indep/<cell>_<corner>_<temps>/<run>.
fn folder(cell: &str, points: &[Point], run: &str) -> Result<PathBuf> {
    let (corner, temps) = one_corner(points)?;
    let t: Vec<String> = temps.iter().map(|t| crate::paths::temp_tag(*t)).collect();
    super::run_folder(cell, &format!("{corner}_{}", t.join("-")), run)
}

/// Our cell's FO4 energy at `points` (one corner) with the power-clock `shape`.
pub fn measure_fo4(points: &[Point], cell: &str, netlist: &Path, shape: Shape, spec: &crate::spec::Spec) -> Result<Vec<EnergyMeasured>> {
    measure_fo4_at_step(points, cell, netlist, shape, spec, FO4_MAX_STEP_S, FO4_RELTOL)
}

/// measure_fo4 with another largest step and relative tolerance (the
/// cross-check against a fine-step run, docs/energy.md).
pub fn measure_fo4_at_step(points: &[Point], cell: &str, netlist: &Path, shape: Shape, spec: &crate::spec::Spec, max_step_s: f64, reltol: f64) -> Result<Vec<EnergyMeasured>> {
    let kind = Kind::Fo4(shape);
    let dir = folder(cell, points, &kind.tag())?;
    let p = fo4_plan(points, cell, netlist, &stimulus::file(cell), shape, spec, &dir, max_step_s, reltol)?;
    let got = run_temps(&dir, &fo4_deck(&p)?, &p.temps, &p.columns(), &|w| fold_fo4(w, &p))?;
    Ok(points.iter().zip(got).map(|(pt, (fj, cpu, n))| EnergyMeasured { cell: cell.into(), kind: kind.clone(), corner: pt.corner.clone(), temp_c: pt.temp_c, fj_per_cycle: fj, cpu_s: cpu, time_points: n }).collect())
}

/// The energy of `cell`'s kit cell at `points` (one corner).
pub fn measure_kit(points: &[Point], cell: &str, kit_netlist: &Path, inverter_netlist: &Path, spec: &crate::spec::Spec) -> Result<Vec<EnergyMeasured>> {
    measure_kit_at_step(points, cell, kit_netlist, inverter_netlist, spec, KIT_MAX_STEP_S, KIT_RELTOL)
}

/// measure_kit with another largest step and relative tolerance.
pub fn measure_kit_at_step(points: &[Point], cell: &str, kit_netlist: &Path, inverter_netlist: &Path, spec: &crate::spec::Spec, max_step_s: f64, reltol: f64) -> Result<Vec<EnergyMeasured>> {
    let kind = Kind::Kit(kit_cell_of(spec, cell)?);
    let dir = folder(cell, points, &kind.tag())?;
    let p = kit_plan(points, cell, kit_netlist, inverter_netlist, &stimulus::file(cell), spec, &dir, max_step_s, reltol)?;
    let got = run_temps(&dir, &kit_deck(&p)?, &p.temps, &p.columns(), &|w| fold_kit(w, &p))?;
    Ok(points.iter().zip(got).map(|(pt, (fj, cpu, n))| EnergyMeasured { cell: cell.into(), kind: kind.clone(), corner: pt.corner.clone(), temp_c: pt.temp_c, fj_per_cycle: fj, cpu_s: cpu, time_points: n }).collect())
}

/// One run of the energy bench.
#[derive(Debug, Clone)]
pub enum Job {
    /// our cell at the comparison load at `points` (one corner)
    Fo4 { cell: String, points: Vec<Point>, netlist: PathBuf, shape: Shape },
    /// its kit cell at `points` (one corner), with the kit cell's and the
    /// kit inverter's extractions at that corner
    Kit { cell: String, points: Vec<Point>, kit_netlist: PathBuf, inverter_netlist: PathBuf },
}

impl Job {
    fn cell(&self) -> &str {
        match self {
            Job::Fo4 { cell, .. } | Job::Kit { cell, .. } => cell,
        }
    }
    fn points(&self) -> &[Point] {
        match self {
            Job::Fo4 { points, .. } | Job::Kit { points, .. } => points,
        }
    }
    fn describe(&self) -> String {
        let pts = self.points();
        let temps: Vec<String> = pts.iter().map(|p| p.temp_c.to_string()).collect();
        let what = match self {
            Job::Fo4 { shape, .. } => format!("FO4, {}", shape.tag()),
            Job::Kit { .. } => "kit cell".into(),
        };
        format!("{} {} {} C {what}", self.cell(), pts.first().map_or("", |p| p.corner.as_str()), temps.join(", "))
    }
}

/// Runs every job, at most `workers` ngspice at a time, the longest first
/// (cycles x signal pins x temperatures, a ramp with time points on it as 4
/// temperatures: the adder's took about 4 times a sine point's CPU).
/// Prints a line per job. Every job runs; the error, if any, names every
/// failed one.
pub fn measure_all(jobs: &[Job], workers: usize) -> Result<Vec<EnergyMeasured>> {
    let spec = crate::spec::Spec::load()?;
    let weight = |j: &Job| -> usize {
        let e = spec.cell(j.cell());
        let cycles = e.and_then(|e| stimulus::read(&stimulus::file(j.cell()), e, spec.energy.settle_cycles as usize).ok()).map_or(usize::MAX / 16, |s| s.cycles());
        let pins = e.map_or(1, |e| e.inputs.len() + e.outputs.len());
        let runs = match j {
            Job::Fo4 { shape: Shape::Trapezoid { rise_ns }, .. } if ticks_on_the_ramp(rise_ns * 1e-9, FO4_MAX_STEP_S) => 4,
            _ => j.points().len(),
        };
        cycles * pins * runs
    };
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    order.sort_by_key(|&i| std::cmp::Reverse(weight(&jobs[i])));
    let next = std::sync::atomic::AtomicUsize::new(0);
    let outs: std::sync::Mutex<Vec<Option<Result<Vec<EnergyMeasured>>>>> = std::sync::Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..workers.max(1) {
            s.spawn(|| loop {
                let k = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(&i) = order.get(k) else { break };
                let j = &jobs[i];
                println!("indep energy: {} ({} of {})", j.describe(), k + 1, jobs.len());
                let r = match j {
                    Job::Fo4 { cell, points, netlist, shape } => measure_fo4(points, cell, netlist, *shape, &spec),
                    Job::Kit { cell, points, kit_netlist, inverter_netlist } => measure_kit(points, cell, kit_netlist, inverter_netlist, &spec),
                };
                outs.lock().unwrap()[i] = Some(r);
            });
        }
    });
    let mut all = Vec::new();
    let mut failed = Vec::new();
    for (j, o) in jobs.iter().zip(outs.into_inner().unwrap()) {
        match o {
            Some(Ok(v)) => all.extend(v),
            Some(Err(e)) => failed.push(format!("{} (one run): {e:#}", j.describe())),
            None => failed.push(format!("{}: did not run", j.describe())),
        }
    }
    if !failed.is_empty() {
        bail!("the independent energy bench failed {} of {} runs:\n{}", failed.len(), jobs.len(), failed.join("\n"));
    }
    Ok(all)
}

/// The report's energy figures (docs/energy.md), read and checked for shape.
#[derive(Debug, Clone, PartialEq)]
pub struct Reported {
    pub cell: String,
    pub points: Vec<ReportedPoint>,
    /// energy_vs_ramp: (rise ns, fJ per cycle) in the spec's sweep order
    pub ramp: Vec<(f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ReportedPoint {
    pub corner: String,
    pub temp_c: i32,
    pub fo4_fj: f64,
    /// (kit cell, its energy, kit_ratio) for a cell with a kit cell
    pub kit: Option<(String, f64, f64)>,
}

impl ReportedPoint {
    pub fn tag(&self) -> String {
        format!("{}_{}", self.corner, crate::paths::temp_tag(self.temp_c))
    }
}

/// The report's names of the energy figures.
pub const FO4: &str = "energy_fo4_fj_per_cycle";
pub const KIT_CELL: &str = "kit_cell";
pub const KIT_ENERGY: &str = "kit_energy_fj_per_cycle";
pub const KIT_RATIO: &str = "kit_ratio";
pub const RAMP: &str = "energy_vs_ramp";

/// Reads the energy figures of a report (reports/<cell>.json): at every CI
/// point of the spec a number for the FO4 energy and, for a cell that spec
/// [energy].kit_same_function lists, the kit cell's name (the spec's), its
/// energy and kit_ratio (null or absent for a cell without one); the ramp
/// sweep at the comparison point, FO4, its points at the spec's ramp times in
/// the spec's order. Anything else is an error naming the file.
pub fn reported(report: &serde_json::Value, what: &str, spec: &crate::spec::Spec) -> Result<Reported> {
    let cell = report["cell"].as_str().with_context(|| format!("{what}: no \"cell\" name"))?.to_string();
    let pts = report["points"].as_array().with_context(|| format!("{what}: no \"points\" list"))?;
    let kit_name = spec.energy.kit_same_function.get(&cell);
    let mut points = Vec::new();
    for p in spec.ci_points() {
        let at = format!("{what}: point {} {} C", p.corner, p.temp_c);
        let mut found = pts.iter().filter(|x| x["corner"].as_str() == Some(p.corner.as_str()) && x["temp_c"].as_i64() == Some(p.temp_c as i64));
        let x = found.next().with_context(|| format!("{what}: no point {} {} C", p.corner, p.temp_c))?;
        if found.next().is_some() {
            bail!("{at} is given twice");
        }
        let num = |name: &str| -> Result<f64> {
            let v = x.get(name).with_context(|| format!("{at} has no \"{name}\""))?;
            v.as_f64().with_context(|| format!("{at}: \"{name}\" is {v}, not a number"))
        };
        let fo4_fj = num(FO4)?;
        let kit = match kit_name {
            Some(k) => {
                let v = x.get(KIT_CELL).with_context(|| format!("{at} has no \"{KIT_CELL}\""))?;
                if v.as_str() != Some(k.as_str()) {
                    bail!("{at}: \"{KIT_CELL}\" is {v}, but spec [energy].kit_same_function names {k}");
                }
                Some((k.clone(), num(KIT_ENERGY)?, num(KIT_RATIO)?))
            }
            None => {
                for name in [KIT_CELL, KIT_ENERGY, KIT_RATIO] {
                    if x.get(name).is_some_and(|v| !v.is_null()) {
                        bail!("{at}: \"{name}\" is {}, but the spec names no kit cell for {cell}: nothing checks it", x[name]);
                    }
                }
                None
            }
        };
        points.push(ReportedPoint { corner: p.corner.clone(), temp_c: p.temp_c, fo4_fj, kit });
    }
    let r = report.get(RAMP).with_context(|| format!("{what}: no \"{RAMP}\""))?;
    let cp = spec.comparison_point();
    let at = format!("{what}: \"{RAMP}\"");
    if r["corner"].as_str() != Some(cp.corner.as_str()) || r["temp_c"].as_i64() != Some(cp.temp_c as i64) {
        bail!("{at} is at {} {} C, not at the comparison point {} {} C", r["corner"], r["temp_c"], cp.corner, cp.temp_c);
    }
    if r["load"].as_str() != Some("FO4") {
        bail!("{at}: its load is {}, not \"FO4\"", r["load"]);
    }
    let list = r["points"].as_array().with_context(|| format!("{at} has no \"points\" list"))?;
    let sweep = &spec.energy.rise_time_sweep_ns;
    let got: Vec<Option<f64>> = list.iter().map(|x| x["rise_ns"].as_f64()).collect();
    if got.len() != sweep.len() || got.iter().zip(sweep).any(|(g, s)| g.is_none_or(|g| (g - s).abs() > 1e-9)) {
        bail!("{at}: the points' rise_ns are {got:?}; spec [energy].rise_time_sweep_ns is {sweep:?}, in that order");
    }
    let mut ramp = Vec::new();
    for (x, &r_ns) in list.iter().zip(sweep) {
        let v = x.get(FO4).with_context(|| format!("{at}: the point at {r_ns} ns has no \"{FO4}\""))?;
        ramp.push((r_ns, v.as_f64().with_context(|| format!("{at}: the point at {r_ns} ns: \"{FO4}\" is {v}, not a number"))?));
    }
    Ok(Reported { cell, points, ramp })
}

/// The key of a ramp point: <comparison point>/report/energy_vs_ramp/<r>ns.
pub fn ramp_key(tag: &str, rise_ns: f64) -> String {
    format!("{tag}/report/{RAMP}/{rise_ns}ns")
}

/// Whether a comparison key is one of the energy figures here (the rest are
/// the chain replica's and the Liberty entries, tests/sim_indep.rs).
pub fn is_energy_key(key: &str) -> bool {
    match key.split_once("/report/") {
        Some((_, name)) => [FO4, KIT_ENERGY, KIT_RATIO].contains(&name) || name.starts_with(&format!("{RAMP}/")),
        None => false,
    }
}

/// Each of `measured` (the cell's energies) beside the report's figure: the
/// FO4 energy (sine) at its point, each ramp point, the kit cell's energy at
/// its point, and kit_ratio where both the FO4 (sine) and the kit energy were
/// measured at the point (measured: kit / ours). A measurement the report
/// has no figure for is an error.
pub fn pairs(rep: &Reported, what: &str, measured: &[EnergyMeasured]) -> Result<Vec<Pair>> {
    let mut v = Vec::new();
    let point = |m: &EnergyMeasured| -> Result<&ReportedPoint> {
        rep.points.iter().find(|p| p.corner == m.corner && p.temp_c == m.temp_c).with_context(|| format!("{what}: no point {} {} C", m.corner, m.temp_c))
    };
    for m in measured.iter().filter(|m| m.cell == rep.cell) {
        match &m.kind {
            Kind::Fo4(Shape::Sine) => {
                let p = point(m)?;
                v.push(Pair { key: format!("{}/report/{FO4}", m.tag()), claimed: p.fo4_fj, measured: m.fj_per_cycle });
                if let Some(k) = measured.iter().find(|k| k.cell == m.cell && matches!(k.kind, Kind::Kit(_)) && k.corner == m.corner && k.temp_c == m.temp_c) {
                    let (_, _, ratio) = p.kit.as_ref().with_context(|| format!("{what}: point {} {} C has no \"{KIT_RATIO}\"", m.corner, m.temp_c))?;
                    v.push(Pair { key: format!("{}/report/{KIT_RATIO}", m.tag()), claimed: *ratio, measured: k.fj_per_cycle / m.fj_per_cycle });
                }
            }
            Kind::Fo4(Shape::Trapezoid { rise_ns }) => {
                let (_, claimed) = rep
                    .ramp
                    .iter()
                    .find(|(r, _)| (r - rise_ns).abs() < 1e-9)
                    .with_context(|| format!("{what}: \"{RAMP}\" has no point at {rise_ns} ns"))?;
                v.push(Pair { key: ramp_key(&m.tag(), *rise_ns), claimed: *claimed, measured: m.fj_per_cycle });
            }
            Kind::Kit(name) => {
                let p = point(m)?;
                let (kit, fj, _) = p.kit.as_ref().with_context(|| format!("{what}: point {} {} C has no \"{KIT_ENERGY}\"", m.corner, m.temp_c))?;
                if kit != name {
                    bail!("{what}: point {} {} C reports the kit cell {kit}; the bench measured {name}", m.corner, m.temp_c);
                }
                v.push(Pair { key: format!("{}/report/{KIT_ENERGY}", m.tag()), claimed: *fj, measured: m.fj_per_cycle });
            }
        }
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> crate::spec::Spec {
        crate::spec::Spec::load().unwrap()
    }

    /// A plan of `cell` from the committed stimulus, its pins in the spec's order.
    fn plan(cell: &str, shape: Shape) -> Fo4Plan {
        let spec = spec();
        let e = spec.cell(cell).unwrap();
        let pins = CellPins::of_spec(&spec, cell).unwrap();
        let stim = stimulus::read(&stimulus::file(cell), e, 2).unwrap();
        let expect = expectations(&spec, cell, &pins, &stim).unwrap();
        Fo4Plan {
            title: "t".into(),
            models: "/k/fets.lib.spice".into(),
            corner: "tt".into(),
            temps: vec![-40, 27, 125],
            netlist_file: "cell.spice".into(),
            pin_order: e.pins(&spec.library),
            pins,
            stim,
            expect,
            clock: Clock::of_spec(&spec),
            shape,
            vpb_v: 1.8,
            max_step_s: FO4_MAX_STEP_S,
            reltol: 1e-3,
        }
    }

    #[test]
    fn the_fanout_is_the_spec_s() {
        let s = spec();
        assert!(s.energy.comparison_load.contains(&format!("fanout of {FANOUT} copies")), "{}", s.energy.comparison_load);
        assert!(s.energy.ramp_test_load.contains(&format!("fanout of {FANOUT} copies")), "{}", s.energy.ramp_test_load);
    }

    #[test]
    fn the_trapezoid_is_the_definition_s_pulse_and_shares_the_sine_s_instants() {
        let c = Clock::of_spec(&spec());
        let t = c.period_s;
        let s = Shape::Trapezoid { rise_ns: 3.0 };
        // PULSE(0 A T/4 + kT/4 - r/2, r, r, T/2 - r, T) as a PWL, phase 2: 0 until
        // 3T/4 - r/2, A from 3T/4 + r/2 to 5T/4 - r/2, 0 from 5T/4 + r/2
        let pwl = s.source(&c, 2, 2.0 * t);
        let (up, down) = (0.75 * t, 1.25 * t);
        let first = format!("PWL(0 0 {} 0 {} {} {} {} {} 0 ", e(up - 1.5e-9), e(up + 1.5e-9), e(1.8), e(down - 1.5e-9), e(1.8), e(down + 1.5e-9));
        assert!(pwl.starts_with(&first), "{pwl}");
        // until a cycle past the run's end: cycles 0, 1 and 2
        assert_eq!(pwl.matches(&format!(" {} ", e(1.8))).count(), 6, "{pwl}");
        // phase 0 starts to fall where phase 2 starts to rise, in the same digits
        assert!(s.source(&c, 0, 2.0 * t).contains(&format!(" {} {} {} 0 ", e(up - 1.5e-9), e(1.8), e(up + 1.5e-9))), "{}", s.source(&c, 0, 2.0 * t));
        for k in 0..4 {
            for n in 1..3 {
                // 50 % at the sine's crossings, A at its crests, 0 at its troughs
                assert!((s.volts(&c, k, c.up(k, n)) - 0.9).abs() < 1e-9, "k {k}");
                assert!((s.volts(&c, k, c.down(k, n)) - 0.9).abs() < 1e-9, "k {k}");
                assert_eq!(s.volts(&c, k, c.crest(k, n)), 1.8);
                assert_eq!(s.volts(&c, k, c.trough(k, n)), 0.0);
                assert!((Shape::Sine.volts(&c, k, c.up(k, n)) - 0.9).abs() < 1e-9);
            }
        }
        // the sine: ngspice's SIN with the phase of data.rs
        assert_eq!(Shape::Sine.source(&c, 1, t), format!("SIN({} {} {} 0 0 -180)", e(0.9), e(0.9), e(1.0 / t)));
        // a ramp that does not fit half a period: refused
        assert!(Shape::Trapezoid { rise_ns: t * 0.5e9 }.check(&c).is_err());
        assert!(Shape::Trapezoid { rise_ns: 0.0 }.check(&c).is_err());
        assert!(Shape::Trapezoid { rise_ns: 18.4 }.check(&c).is_ok());
    }

    #[test]
    fn time_points_on_short_ramps_around_the_switching_on_long_ones_none_on_the_sine() {
        let p = plan("rs_ecrl_buf_1", Shape::Sine);
        assert!(p.time_points().is_empty() && !fo4_deck(&p).unwrap().contains("Vtick"));
        let t = p.clock.period_s;
        let (_, stop) = p.window();
        // 0.1 ns: every 20 ps across each ramp of phase 2 and 0.5 ns after it
        let short = plan("rs_ecrl_buf_1", Shape::Trapezoid { rise_ns: 0.1 });
        let v = short.time_points();
        assert!(v.windows(2).all(|w| w[1] - w[0] >= 1e-12) && v.iter().all(|&x| x > 0.0 && x < stop));
        let rise = 4.75 * t - 0.05e-9;
        let near: Vec<f64> = v.iter().copied().filter(|&x| x >= rise - 1e-15 && x <= rise + 0.6e-9).collect();
        assert_eq!(near.len(), RAMP_TICKS * (1 + RAMP_AFTER) + 1);
        assert!(near.windows(2).all(|w| (w[1] - w[0] - 20e-12).abs() < 1e-15));
        // the fall too: from 5T/4 + 4T - r/2
        assert!(v.iter().any(|&x| (x - (5.25 * t - 0.05e-9)).abs() < 1e-15));
        assert!(fo4_deck(&short).unwrap().contains("Vtick tick 0 PWL(0 0 "));
        // 2.5 ns: r/5 is the largest step (500 ps), still on the ramp; 3 ns is past it
        assert!(ticks_on_the_ramp(2.5e-9, FO4_MAX_STEP_S) && !ticks_on_the_ramp(2.5001e-9, FO4_MAX_STEP_S));
        let edge = plan("rs_ecrl_buf_1", Shape::Trapezoid { rise_ns: 2.5 }).time_points();
        let r25 = 4.75 * t - 1.25e-9;
        assert_eq!(edge.iter().filter(|&&x| x >= r25 - 1e-15 && x <= r25 + 15e-9 + 1e-15).count(), RAMP_TICKS * (1 + RAMP_AFTER) + 1);
        // 3 and 9.2 ns: every 200 ps from 1 ns before phase 2's 50 % rise to 2 ns after it
        for rise_ns in [3.0, 9.2] {
            let long = plan("rs_ecrl_buf_1", Shape::Trapezoid { rise_ns });
            let v = long.time_points();
            let up = long.clock.up(DUT_STAGE, 4);
            let near: Vec<f64> = v.iter().copied().filter(|&x| x >= up - 1e-9 - 1e-15 && x <= up + 2e-9 + 1e-15).collect();
            assert_eq!(near.len(), 16, "{rise_ns} ns: {near:?}");
            assert!(near.windows(2).all(|w| (w[1] - w[0] - 200e-12).abs() < 1e-15), "{rise_ns} ns");
            assert!(!v.iter().any(|&x| x > up + 2.1e-9 && x < long.clock.up(DUT_STAGE, 5) - 1.1e-9), "{rise_ns} ns");
        }
    }

    #[test]
    fn the_buffer_s_circuit_is_the_driver_the_dut_on_its_own_sources_and_a_load_of_four_copies() {
        let p = plan("rs_ecrl_buf_1", Shape::Sine);
        let d = fo4_deck(&p).unwrap();
        assert!(d.contains("Xdrv a0 a0n rq0 rq0n ax1 well 0 rs_ecrl_buf_1\n"), "{d}");
        assert!(d.contains("Xdut rq0 rq0n qq0 qq0n fd vd 0 rs_ecrl_buf_1\n"), "{d}");
        // the load: one copy on phase 3 fed through 0 V sources, and three
        // more copies' input current drawn from each rail
        assert!(d.contains("Xl0c0 mq0 mq0n l0c0q0 l0c0q0n ax3 well 0 rs_ecrl_buf_1\n"), "{d}");
        assert!(d.contains("Vml0t qq0 mq0 0\nFml0t qq0 0 Vml0t 3\n") && d.contains("Vml0c qq0n mq0n 0\nFml0c qq0n 0 Vml0c 3\n"), "{d}");
        assert_eq!((d.matches("\nXl").count(), d.matches("\nFml").count()), (1, 2), "{d}");
        assert_eq!(p.circuit().1.len(), 2 + 1);
        // the DUT's sources are its own: a power-clock on phase 2 and VPB
        assert!(d.contains(&format!("Vfd fd 0 {}\n", Shape::Sine.source(&p.clock, 2, 0.0))) && d.contains("Vvd vd 0 DC 1.800000000000e0\n"));
        assert!(d.contains("Vax1 ax1 0 ") && d.contains("Vax3 ax3 0 ") && !d.contains("Vax2 ") && !d.contains("Vax0 "));
        // stage 1's data (0011001100) on phase 0, changing at its troughs n T
        let t = p.clock.period_s;
        assert!(d.contains(&format!("Bbita0 bita0 0 V=0+u(time-{})-u(time-{})+", e(2.0 * t), e(4.0 * t))), "{d}");
        assert!(d.contains("Ba0 a0 0 V=v(bita0)*v(w0)\n") && d.contains("Ba0n a0n 0 V=(1-v(bita0))*v(w0)\n"));
        assert!(d.contains(&format!("Vw0 w0 0 {}\n", Shape::Sine.source(&p.clock, 0, 0.0))));
        // the counted powers and the window's end: 10 T + T/2
        assert!(d.contains("let p_pc = -v(fd)*i(vfd)\n") && d.contains("let p_vpb = -v(vd)*i(vvd)\n"));
        // ngspice stores what is written and what the powers are made of, no more
        assert!(d.contains(".save v(qq0) v(qq0n) v(fd) i(vfd) v(vd) i(vvd)\n.control\n"), "{d}");
        assert_eq!(d.matches(".save").count(), 1);
        assert!(d.contains(&format!("tran {} {} 0 {}\n", e(FO4_MAX_STEP_S / 4.0), e(10.5 * t), e(FO4_MAX_STEP_S))));
        // the three temperatures in one run, each into its own file
        assert!(d.contains("option temp=-40\n") && d.contains("option temp=125\n") && d.contains("wrdata energy_2.dat v(qq0) v(qq0n) p_pc p_vpb\n"));
        assert_eq!(d.matches("destroy all").count(), 2);
        assert_eq!(p.window(), (2.5 * t, 10.5 * t));
    }

    #[test]
    fn the_adder_s_driver_holds_its_carry_and_the_dut_drives_eight_copies() {
        let p = plan("rs_ecrl_fa_1", Shape::Trapezoid { rise_ns: 0.1 });
        let d = fo4_deck(&p).unwrap();
        // the driver: every input stage 1's data on phase 0
        assert!(d.contains("Xdrv a0 a0n a1 a1n a2 a2n rq0 rq0n rq1 rq1n ax1 well 0 rs_ecrl_fa_1\n"), "{d}");
        // the DUT: A from the driver's S, B and CI stage 2's data on phase 1
        assert!(d.contains("Xdut rq0 rq0n b1 b1n b2 b2n qq0 qq0n qq1 qq1n fd vd 0 rs_ecrl_fa_1\n"), "{d}");
        // the driver's CO: a held copy on phase 2, B=0 and CI=1 following phase 1
        assert!(d.contains("Xh1 rq1 rq1n 0 w1 w1 0 h1q0 h1q0n h1q1 h1q1n ax2 well 0 rs_ecrl_fa_1\n"), "{d}");
        // S and CO of the DUT: the load of 4 copies each on phase 3 (one
        // copy, three mirrored), their held inputs following phase 2
        assert!(d.contains("Xl1c0 mq1 mq1n 0 w2 w2 0 l1c0q0 l1c0q0n l1c0q1 l1c0q1n ax3 well 0 rs_ecrl_fa_1\n"), "{d}");
        assert!(d.contains("Vml1c qq1n mq1n 0\nFml1c qq1n 0 Vml1c 3\n"), "{d}");
        assert_eq!((d.matches("\nXl").count(), d.matches("\nFml").count()), (2, 4), "{d}");
        assert_eq!(p.circuit().1.len(), 2 + 1 + 2);
        // stage 2's B on phase 1 changes at (n + 1/4) T; every source a trapezoid
        assert!(d.contains("Bbitb1 bitb1 0 V=0+u(time-"), "{d}");
        let s = Shape::Trapezoid { rise_ns: 0.1 };
        for (n, ph) in [("ax1", 1), ("ax2", 2), ("ax3", 3), ("fd", 2), ("w0", 0), ("w1", 1), ("w2", 2)] {
            assert!(d.contains(&format!("V{n} {n} 0 {}\n", s.source(&p.clock, ph, p.window().1))), "{n}: {d}");
        }
        assert!(!d.contains("SIN("));
        assert_eq!(p.columns(), ["v(qq0)", "v(qq0n)", "v(qq1)", "v(qq1n)", "p_pc", "p_vpb"]);
    }

    /// Waveforms of an ideal FO4 run: each DUT output's rail that should hold
    /// the 1 at phase 2's shape (`margin` below it at the crest of cycle
    /// `dent`), the other 0; constant powers.
    fn ideal(p: &Fo4Plan, dt: f64, dent: Option<(usize, f64)>) -> Wave {
        let k = p.clock;
        let names = p.columns();
        let (_, stop) = p.window();
        let n = (stop / dt).ceil() as usize + 1;
        let mut text = format!("time {}\n", names.join(" "));
        for i in 0..n {
            let t = if i + 1 == n { stop } else { i as f64 * dt };
            let mut row = vec![t];
            let cyc = ((t / k.period_s - 0.5).floor().max(0.0)) as usize;
            for o in 0..p.pins.outputs.len() {
                let mut high = p.shape.volts(&k, DUT_STAGE, t);
                if let Some((c, m)) = dent {
                    if cyc == c && (t - k.crest(DUT_STAGE, c)).abs() < dt {
                        high -= m;
                    }
                }
                let one = p.expect[o][cyc.min(p.stim.cycles() - 1)];
                row.push(if one { high } else { 0.0 });
                row.push(if one { 0.0 } else { high });
            }
            row.extend([3e-7, 2e-9]);
            text.push_str(&row.iter().map(|x| format!("{x:e}")).collect::<Vec<_>>().join(" "));
            text.push('\n');
        }
        read_wave(&text, "ideal.dat", &names, n).unwrap()
    }

    #[test]
    fn the_energy_is_the_dut_s_two_sources_over_the_window_and_wrong_outputs_are_errors() {
        for shape in [Shape::Sine, Shape::Trapezoid { rise_ns: 1.0 }] {
            let p = plan("rs_ecrl_xor2_1", shape);
            let t = p.clock.period_s;
            let dt = t / 64.0;
            let f = fold_fo4(&ideal(&p, dt, None), &p).unwrap();
            assert!((f - (3e-7 + 2e-9) * t * 1e15).abs() < 1e-6, "{shape:?}: {f}");
            // the crest's rails A/2 apart: just past the limit; just inside it passes
            let c = 5;
            let e = format!("{:#}", fold_fo4(&ideal(&p, dt, Some((c, 0.9 + 1e-6))), &p).unwrap_err());
            assert!(e.contains("ideal.dat") && e.contains(&format!("cycle {c}:")), "{e}");
            assert!(fold_fo4(&ideal(&p, dt, Some((c, 0.9 - 1e-6))), &p).is_ok());
            // an output that computes the other value: an error
            let mut wrong = p.clone();
            wrong.expect[0][7] = !wrong.expect[0][7];
            assert!(format!("{:#}", fold_fo4(&ideal(&p, dt, None), &wrong).unwrap_err()).contains("cycle 7:"));
        }
    }

    fn kit_plan_of(cell: &str) -> KitPlan {
        let spec = spec();
        let e = spec.cell(cell).unwrap();
        let kit = crate::kit::Kit::from_env().unwrap();
        let kc = KitCell::read(&kit, &kit_cell_of(&spec, cell).unwrap()).unwrap();
        let pins = CellPins::of_spec(&spec, cell).unwrap();
        let stim = stimulus::read(&stimulus::file(cell), e, 2).unwrap();
        KitPlan {
            title: "t".into(),
            models: "/k/fets.lib.spice".into(),
            corner: "ss".into(),
            temps: vec![-40, 27, 125],
            map: pin_map(e, &kc).unwrap(),
            kit: kc,
            inverter: KitCell::read(&kit, KIT_INVERTER).unwrap(),
            expect: expectations(&spec, cell, &pins, &stim).unwrap(),
            ours: pins,
            stim,
            clock: Clock::of_spec(&spec),
            supply_v: 1.8,
            max_step_s: 1e-9,
            reltol: 1e-3,
        }
    }

    #[test]
    fn the_kit_adder_on_its_own_supply_through_inverters_with_a_load_of_four_copies_an_output() {
        let p = kit_plan_of("rs_ecrl_fa_1");
        let d = kit_deck(&p).unwrap();
        // ports in the kit's order; S is SUM (ko0), CO is COUT (ko1)
        let ports = p.kit.ports.join(" ");
        assert_eq!(ports, "A B CIN VGND VNB VPB VPWR COUT SUM");
        assert!(d.contains("Xdut ki0 ki1 ki2 0 0 kd kd ko1 ko0 sky130_fd_sc_hd__fa_1\n"), "{d}");
        // the load: A from the output, B=0 (ground), CIN=1 (the load's supply)
        // (one copy per output fed through a 0 V source, three more copies' input current drawn)
        assert!(d.contains("Xl0c0 km0 0 kl 0 0 kl kl l0c0_COUT l0c0_SUM sky130_fd_sc_hd__fa_1\n"), "{d}");
        assert!(d.contains("Xl1c0 km1 0 kl 0 0 kl kl l1c0_COUT l1c0_SUM sky130_fd_sc_hd__fa_1\n"), "{d}");
        assert!(d.contains("Vmlk1 ko1 km1 0\nFmlk1 ko1 0 Vmlk1 3\n"), "{d}");
        assert_eq!((d.matches("\nXl").count(), d.matches("\nFml").count()), (2, 2), "{d}");
        // the inverters (A VGND VNB VPB VPWR Y) on their own supply
        assert!(d.contains("Xinv2 kn2 0 0 kv kv ki2 sky130_fd_sc_hd__inv_1\n"), "{d}");
        assert!(d.contains("Vkd kd 0 DC 1.800000000000e0\n") && d.contains("Vkv kv 0 DC") && d.contains("Vkl kl 0 DC"));
        assert!(d.contains("let p_kit = -v(kd)*i(vkd)\n") && d.contains("wrdata energy_0.dat v(ko0) v(ko1) p_kit\n"));
        assert!(d.contains(".save v(ko0) v(ko1) v(kd) i(vkd)\n"), "{d}");
        assert_eq!(d.matches(" sky130_fd_sc_hd__fa_1\n").count(), 3);
        // stage 2's A (0010...): its inverter's input the complement, changing in 100 ps from 3T/4 + 2T
        let t = p.clock.period_s;
        assert!(p.pwl(0).starts_with(&format!("0 {} {} {} {} {}", e(1.8), e(2.75 * t), e(1.8), e(2.75 * t + 100e-12), e(0.0))), "{}", p.pwl(0));
        assert_eq!(p.read_at(0), 1.5 * t - 1e-9);
        assert_eq!(p.window(), (2.5 * t, 66.5 * t));
    }

    /// An ideal kit run: each output at the supply or 0 after each change,
    /// `level` in cycle `odd` (when given); a constant power.
    fn kit_wave(p: &KitPlan, dt: f64, odd: Option<(usize, usize, f64)>) -> Wave {
        let names = p.columns();
        let (_, stop) = p.window();
        let n = (stop / dt).ceil() as usize + 1;
        let mut text = format!("time {}\n", names.join(" "));
        for i in 0..n {
            let t = if i + 1 == n { stop } else { i as f64 * dt };
            let cyc = ((t / p.clock.period_s - 0.75).floor().max(0.0)) as usize;
            let mut row = vec![t];
            for o in 0..p.map.outputs.len() {
                let mut v = if p.expect[o][cyc.min(p.stim.cycles() - 1)] { p.supply_v } else { 0.0 };
                if let Some((oo, c, level)) = odd {
                    if oo == o && c == cyc {
                        v = level;
                    }
                }
                row.push(v);
            }
            row.push(4e-6);
            text.push_str(&row.iter().map(|x| format!("{x:e}")).collect::<Vec<_>>().join(" "));
            text.push('\n');
        }
        read_wave(&text, "kit.dat", &names, n).unwrap()
    }

    #[test]
    fn the_kit_energy_and_its_output_levels_at_and_past_each_limit() {
        let p = kit_plan_of("rs_ecrl_and2_1");
        let dt = p.clock.period_s / 40.0;
        let f = fold_kit(&kit_wave(&p, dt, None), &p).unwrap();
        assert!((f - 4e-6 * p.clock.period_s * 1e15).abs() < 1e-6, "{f}");
        let one = (0..p.stim.window.1).find(|&n| p.expect[0][n]).unwrap();
        let zero = (0..p.stim.window.1).find(|&n| !p.expect[0][n]).unwrap();
        // a 1 just above 0.9 x the supply passes, on it fails; a 0 just below 0.1 x passes, on it fails
        let (hi, lo) = (KIT_HIGH_FRAC * 1.8, KIT_LOW_FRAC * 1.8);
        assert!((hi - 1.62).abs() < 1e-12 && (lo - 0.18).abs() < 1e-12);
        assert!(fold_kit(&kit_wave(&p, dt, Some((0, one, hi + 1e-6))), &p).is_ok());
        let e = format!("{:#}", fold_kit(&kit_wave(&p, dt, Some((0, one, hi))), &p).unwrap_err());
        assert!(e.contains("kit.dat") && e.contains(&format!("cycle {one}:")), "{e}");
        assert!(fold_kit(&kit_wave(&p, dt, Some((0, zero, lo - 1e-6))), &p).is_ok());
        assert!(fold_kit(&kit_wave(&p, dt, Some((0, zero, lo))), &p).is_err());
    }

    fn report(fo4: f64) -> serde_json::Value {
        let s = spec();
        let pts: Vec<serde_json::Value> = s
            .ci_points()
            .iter()
            .map(|p| serde_json::json!({"corner": p.corner, "temp_c": p.temp_c, FO4: fo4, KIT_CELL: "sky130_fd_sc_hd__buf_1", KIT_ENERGY: 2.0 * fo4, KIT_RATIO: 2.0}))
            .collect();
        let ramp: Vec<serde_json::Value> = s.energy.rise_time_sweep_ns.iter().enumerate().map(|(i, r)| serde_json::json!({"rise_ns": r, FO4: 20.0 - i as f64})).collect();
        serde_json::json!({"cell": "rs_ecrl_buf_1", "points": pts, RAMP: {"corner": "tt", "temp_c": 27, "load": "FO4", "points": ramp}})
    }

    #[test]
    fn the_report_s_energy_figures_are_read_whole_or_refused() {
        let s = spec();
        let r = reported(&report(10.0), "r.json", &s).unwrap();
        assert_eq!(r.points.len(), 6);
        assert_eq!(r.ramp[5], (18.4, 15.0));
        let refused = |edit: &dyn Fn(&mut serde_json::Value), want: &str| {
            let mut j = report(10.0);
            edit(&mut j);
            let e = format!("{:#}", reported(&j, "r.json", &s).unwrap_err());
            assert!(e.contains("r.json") && e.contains(want), "{want}: {e}");
        };
        refused(&|j| j["points"][3].as_object_mut().unwrap().remove(FO4).map(|_| ()).unwrap(), FO4);
        refused(&|j| j["points"][1][KIT_ENERGY] = serde_json::Value::Null, KIT_ENERGY);
        refused(&|j| j["points"][1][KIT_CELL] = serde_json::json!("sky130_fd_sc_hd__and2_1"), KIT_CELL);
        refused(&|j| j["points"][5].as_object_mut().unwrap().remove(KIT_RATIO).map(|_| ()).unwrap(), KIT_RATIO);
        refused(&|j| j["points"].as_array_mut().unwrap().truncate(5), "no point ss 125 C");
        refused(&|j| j.as_object_mut().unwrap().remove(RAMP).map(|_| ()).unwrap(), RAMP);
        refused(&|j| j[RAMP]["points"].as_array_mut().unwrap().reverse(), "rise_time_sweep_ns");
        refused(&|j| j[RAMP]["points"].as_array_mut().unwrap().pop().map(|_| ()).unwrap(), "rise_time_sweep_ns");
        refused(&|j| j[RAMP]["temp_c"] = serde_json::json!(125), "comparison point");
        refused(&|j| j[RAMP]["load"] = serde_json::json!("FO1"), "FO1");
        refused(&|j| j[RAMP]["points"][2][FO4] = serde_json::json!("x"), "1 ns");
        let mut other = report(10.0);
        other["cell"] = serde_json::json!("rs_ecrl_and2_1");
        assert!(format!("{:#}", reported(&other, "r.json", &s).unwrap_err()).contains("kit_same_function names sky130_fd_sc_hd__and2_1"));
    }

    #[test]
    fn pairs_of_each_figure_and_the_ratio_from_both_measurements() {
        let s = spec();
        let r = reported(&report(10.0), "r.json", &s).unwrap();
        let m = |kind: Kind, corner: &str, t: i32, fj: f64| EnergyMeasured { cell: "rs_ecrl_buf_1".into(), kind, corner: corner.into(), temp_c: t, fj_per_cycle: fj, cpu_s: 1.0, time_points: 1.0 };
        let ms = vec![
            m(Kind::Fo4(Shape::Sine), "ss", -40, 10.2),
            m(Kind::Kit("sky130_fd_sc_hd__buf_1".into()), "ss", -40, 21.0),
            m(Kind::Fo4(Shape::Trapezoid { rise_ns: 1.0 }), "tt", 27, 18.0),
        ];
        let p = pairs(&r, "r.json", &ms).unwrap();
        let keys: Vec<&str> = p.iter().map(|x| x.key.as_str()).collect();
        assert_eq!(keys, ["ss_n40C/report/energy_fo4_fj_per_cycle", "ss_n40C/report/kit_ratio", "ss_n40C/report/kit_energy_fj_per_cycle", "tt_027C/report/energy_vs_ramp/1ns"]);
        assert!((p[1].measured - 21.0 / 10.2).abs() < 1e-12 && p[1].claimed == 2.0);
        assert_eq!((p[3].claimed, p[3].measured), (18.0, 18.0));
        assert!(keys.iter().all(|k| is_energy_key(k)));
        assert!(!is_energy_key("tt_027C/report/energy_fo1_fj_per_cycle") && !is_energy_key("tt_027C/X/cell_rise/0.5fF"));
        // a ramp time the report does not give: an error
        let odd = vec![m(Kind::Fo4(Shape::Trapezoid { rise_ns: 2.0 }), "tt", 27, 18.0)];
        assert!(format!("{:#}", pairs(&r, "r.json", &odd).unwrap_err()).contains("2 ns"));
    }
}

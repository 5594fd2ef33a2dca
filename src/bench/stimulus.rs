//! The chain bench's stimulus and clock timing.
//!
//! Phase k of the power-clock is V_k(t) = A/2 * (1 - cos(2*pi*f*t - k*pi/2)):
//! trough at k*T/4, crest at T/2 + k*T/4, 50 % rising (SDC rise, start of
//! evaluate) at T/4 + k*T/4, 50 % falling (SDC fall, end of hold) at 3T/4 + k*T/4.
//! Stage k of the chain runs on phase k and holds, in cycle n, the output of
//! its input vector of cycle n at its crest T/2 + k*T/4 + n*T. An input that
//! no cell drives is an ideal dual-rail signal on the phase before the stage's:
//! its datum of cycle n rides on that phase's pulse from trough to trough,
//! [nT + (k-1)T/4, (n+1)T + (k-1)T/4].
//!
//! The plan (`design`): stage k+1's first input pair is stage k's first output
//! pair; every other input has a source of its own, chosen so that
//! - the middle stage's vectors over the energy window are whole periods of a
//!   de Bruijn sequence over the cell's input vectors (every ordered pair of
//!   vectors once per period, spec [energy].data_pattern), after the spec's
//!   settling cycles;
//! - every stage sees every ordered pair of input vectors somewhere in the run.
//! A stage's first input is what the stage before computes, so its vectors
//! cannot all be chosen: where the window does not already cover a stage, the
//! run goes on (greedily, by a fixed rule) until it does. The plan of each
//! drawn logic cell is committed in tests/cases/sim/<cell>_chain.txt, which
//! the independent bench reads; a test regenerates it.

use crate::spec::CellEntry;
use anyhow::{bail, Context, Result};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

/// Stages of the chain; the middle one's energy is the FO1 figure.
pub const STAGES: usize = 4;
pub const MIDDLE: usize = 2;
/// The window holds at least this many cycles (whole periods of the pattern):
/// two periods of the one-input pattern 0011, one of every larger one.
pub const MIN_WINDOW_CYCLES: usize = 8;
/// The longest run the design may take, in periods of the pattern after the
/// window: a cell whose stages are not all covered by then is an error.
pub const MAX_TAIL_PERIODS: usize = 4;

/// An input vector: bit j is input j's true rail (the spec's input order).
pub type Vector = u32;

/// The chain's input vectors for one cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub cell: String,
    /// The cell's inputs and outputs, in the spec's order; the first output
    /// pair drives the next stage's first input pair.
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// [stage][cycle]: the vector each stage holds in each cycle.
    pub vectors: Vec<Vec<Vector>>,
    /// The middle stage's energy window, [first, end) in cycles.
    pub window: (usize, usize),
    /// The comparison load's held inputs (spec [energy].comparison_load): bit
    /// j is input j's value; bit 0 (the driven input) is 0.
    pub held: Vector,
}

/// The cell's truth table: [output][vector].
pub fn truth_table(entry: &CellEntry) -> Result<Vec<Vec<bool>>> {
    let n = entry.inputs.len();
    let outs = entry.output_functions();
    if n == 0 || outs.is_empty() {
        bail!("{}: the chain needs a logic cell (inputs and outputs), the spec's entry has none", entry.name);
    }
    let mut t = vec![Vec::new(); outs.len()];
    for v in 0..(1u32 << n) {
        let vals = entry.inputs.iter().enumerate().map(|(j, i)| (i.clone(), v >> j & 1 == 1)).collect();
        for (o, (name, _)) in outs.iter().enumerate() {
            t[o].push(entry.eval(name, &vals)?);
        }
    }
    Ok(t)
}

/// The de Bruijn sequence of order 2 over `k` symbols (every ordered pair
/// once, cyclically; k^2 symbols), by the FKM algorithm: for k = 2 it is 0011.
pub fn de_bruijn(k: u32) -> Vec<Vector> {
    fn db(t: usize, p: usize, k: u32, a: &mut [u32; 3], out: &mut Vec<u32>) {
        if t > 2 {
            if 2 % p == 0 {
                out.extend_from_slice(&a[1..=p]);
            }
        } else {
            a[t] = a[t - p];
            db(t + 1, p, k, a, out);
            for j in a[t - p] + 1..k {
                a[t] = j;
                db(t + 1, t, k, a, out);
            }
        }
    }
    let mut out = Vec::new();
    db(1, 1, k, &mut [0; 3], &mut out);
    out
}

/// The work limit of the search for a stage's window sequence (nodes visited).
pub const SEARCH_WORK: usize = 200_000;

/// A sequence with element i from `sets[i]` in which no ordered pair of
/// consecutive elements repeats, by depth-first search: at each step the
/// candidates that leave the fewest unused pairs out of them first (a stage
/// that strands itself in a vector whose pairs are used up fails early).
/// None when no such sequence exists or `work` nodes did not find one.
pub fn distinct_pairs_path(sets: &[Vec<Vector>], work: usize) -> Option<Vec<Vector>> {
    fn go(sets: &[Vec<Vector>], path: &mut Vec<Vector>, used: &mut BTreeSet<(Vector, Vector)>, work: &mut usize) -> bool {
        let i = path.len();
        if i == sets.len() {
            return true;
        }
        if *work == 0 {
            return false;
        }
        *work -= 1;
        let mut cands: Vec<Vector> = sets[i].iter().copied().filter(|&v| i == 0 || !used.contains(&(path[i - 1], v))).collect();
        // onward options of a candidate: unused pairs into the next step's set
        let onward = |v: Vector, used: &BTreeSet<(Vector, Vector)>| -> usize {
            sets.get(i + 1).map_or(1, |next| next.iter().filter(|&&w| !used.contains(&(v, w))).count())
        };
        cands.sort_by_key(|&v| (onward(v, used) == 0, onward(v, used), v));
        for v in cands {
            if i > 0 {
                used.insert((path[i - 1], v));
            }
            path.push(v);
            if go(sets, path, used, work) {
                return true;
            }
            path.pop();
            if i > 0 {
                used.remove(&(path[i - 1], v));
            }
        }
        false
    }
    let mut path = Vec::new();
    let mut used = BTreeSet::new();
    let mut w = work;
    go(sets, &mut path, &mut used, &mut w).then_some(path)
}

/// The ordered pairs of consecutive vectors in `seq`.
pub fn pairs(seq: &[Vector]) -> BTreeSet<(Vector, Vector)> {
    seq.windows(2).map(|w| (w[0], w[1])).collect()
}

/// The comparison load's held inputs: the first assignment of the inputs
/// other than the first, counting with the second input as the most
/// significant, under which every output of the cell follows its first input
/// (is it or its complement). AND2 B=1, OR2 and XOR2 B=0, the adder B=0 CI=1.
pub fn held_inputs(entry: &CellEntry, table: &[Vec<bool>]) -> Result<Vector> {
    let m = entry.inputs.len();
    for count in 0..(1u32 << (m - 1)) {
        // input j (j >= 1) is bit m-1-j of the count
        let mut v = 0;
        for j in 1..m {
            if count >> (m - 1 - j) & 1 == 1 {
                v |= 1 << j;
            }
        }
        if table.iter().all(|t| t[v as usize] != t[v as usize | 1]) {
            return Ok(v);
        }
    }
    bail!("{}: no values of its other inputs make every output follow {}", entry.name, entry.inputs[0])
}

/// Designs the plan of `entry` with `settle` settling cycles (spec
/// [energy].settle_cycles) before the window.
pub fn design(entry: &CellEntry, settle: usize) -> Result<Plan> {
    let table = truth_table(entry)?;
    let m = entry.inputs.len();
    let nv = 1u32 << m;
    let f0 = |v: Vector| table[0][v as usize];
    // the vectors whose first output is `b`
    let pre = |b: bool| -> Vec<Vector> { (0..nv).filter(|&v| f0(v) == b).collect() };
    if pre(true).is_empty() || pre(false).is_empty() {
        bail!("{}: its first output is constant, so a chain cannot pass data", entry.name);
    }
    let d = de_bruijn(nv);
    let l = d.len();
    let periods = MIN_WINDOW_CYCLES.div_ceil(l).max(1);
    let window = (settle, settle + periods * l);
    // the middle stage: the pattern from cycle 0, so that the window is whole periods of it
    let mut st: Vec<Vec<Vector>> = vec![Vec::new(); STAGES];
    let mut covered: Vec<BTreeSet<(Vector, Vector)>> = vec![BTreeSet::new(); STAGES];
    let all = (nv * nv) as usize;
    // new pairs that a column (one vector per stage) adds after the last one
    let gain = |st: &[Vec<Vector>], cov: &[BTreeSet<(Vector, Vector)>], col: &[Vector]| -> usize {
        (0..STAGES).filter(|&k| st[k].last().is_some_and(|&p| !cov[k].contains(&(p, col[k])))).count()
    };
    let push = |st: &mut Vec<Vec<Vector>>, cov: &mut Vec<BTreeSet<(Vector, Vector)>>, col: &[Vector]| {
        for k in 0..STAGES {
            if let Some(&p) = st[k].last() {
                cov[k].insert((p, col[k]));
            }
            st[k].push(col[k]);
        }
    };
    // every column whose middle stage holds `mid` (None: any), consistent
    // along the chain: stage k's first input is stage k-1's first output
    let columns = |mid: Option<Vector>| -> Vec<Vec<Vector>> {
        let mut cols: Vec<Vec<Vector>> = vec![vec![]];
        for k in 0..STAGES {
            let mut next = Vec::new();
            for c in &cols {
                for v in 0..nv {
                    if k > 0 && (v & 1 == 1) != f0(c[k - 1]) {
                        continue;
                    }
                    if k == MIDDLE && mid.is_some_and(|x| x != v) {
                        continue;
                    }
                    let mut c2 = c.clone();
                    c2.push(v);
                    next.push(c2);
                }
            }
            cols = next;
        }
        cols
    };
    // The window's cycles (and the settling cycle before it, whose vector
    // opens the window's first pair): each stage but the middle one takes a
    // sequence through the vectors its neighbours allow in which no ordered
    // pair repeats (so every pair occurs once), found by a bounded search in
    // the order stage 1, stage 0 (which must feed stage 1), stage 3; a stage
    // the search does not settle within its work limit takes the greedy
    // choice below and is covered after the window.
    let span = (window.0 - 1)..window.1;
    let mid: Vec<Vector> = (0..window.1).map(|n| d[n % l]).collect();
    let mut exact: Vec<Option<Vec<Vector>>> = vec![None; STAGES];
    exact[MIDDLE] = Some(mid[span.clone()].to_vec());
    let allowed = |k: usize, n: usize, ex: &Vec<Option<Vec<Vector>>>| -> Option<Vec<Vector>> {
        let i = n - span.start;
        let mut v: Vec<Vector> = (0..nv).collect();
        if k + 1 < STAGES {
            // feeds stage k+1's first input
            let next = ex[k + 1].as_ref()?[i];
            v.retain(|&x| f0(x) == (next & 1 == 1));
        }
        if k > 0 {
            let prev = ex[k - 1].as_ref().map(|p| p[i]);
            match prev {
                Some(p) => v.retain(|&x| (x & 1 == 1) == f0(p)),
                None if k > MIDDLE => return None,
                None => {}
            }
        }
        Some(v)
    };
    for k in (0..MIDDLE).rev().chain(MIDDLE + 1..STAGES) {
        let sets: Option<Vec<Vec<Vector>>> = span.clone().map(|n| allowed(k, n, &exact)).collect();
        if let Some(sets) = sets {
            exact[k] = distinct_pairs_path(&sets, SEARCH_WORK);
        }
    }
    for n in 0..window.1 {
        let mut cols = columns(Some(d[n % l]));
        if span.contains(&n) {
            let i = n - span.start;
            cols.retain(|c| (0..STAGES).all(|k| exact[k].as_ref().is_none_or(|e| e[i] == c[k])));
        }
        let best = cols.iter().enumerate().max_by_key(|(i, c)| (gain(&st, &covered, c), std::cmp::Reverse(*i))).map(|(_, c)| c.clone());
        let best = best.with_context(|| format!("{}: no chain column holds vector {} in the middle stage", entry.name, d[n % l]))?;
        push(&mut st, &mut covered, &best);
    }
    let limit = window.1 + MAX_TAIL_PERIODS * l;
    let free = columns(None);
    while covered.iter().any(|c| c.len() < all) {
        if st[0].len() >= limit {
            bail!("{}: the chain's stimulus still misses pairs of input vectors after {limit} cycles", entry.name);
        }
        // the column that adds the most pairs now; when none adds any, the one
        // after which some column adds the most (two steps, the first kept)
        let first_best = |st: &[Vec<Vector>], cov: &[BTreeSet<(Vector, Vector)>]| -> (usize, usize) {
            let mut best = (0, 0);
            for (i, c) in free.iter().enumerate() {
                let g = gain(st, cov, c);
                if g > best.0 {
                    best = (g, i);
                }
            }
            best
        };
        let (g, i) = first_best(&st, &covered);
        let pick = if g > 0 {
            i
        } else {
            let mut best = (0, 0);
            for (i, c) in free.iter().enumerate() {
                let (mut s2, mut c2) = (st.clone(), covered.clone());
                push(&mut s2, &mut c2, c);
                let (g2, _) = first_best(&s2, &c2);
                if g2 > best.0 {
                    best = (g2, i);
                }
            }
            if best.0 == 0 {
                bail!("{}: no two columns add a pair of input vectors (a stage cannot reach some vector)", entry.name);
            }
            best.1
        };
        push(&mut st, &mut covered, &free[pick].clone());
    }
    let held = held_inputs(entry, &table)?;
    Ok(Plan {
        cell: entry.name.clone(),
        inputs: entry.inputs.clone(),
        outputs: entry.output_functions().into_iter().map(|(o, _)| o).collect(),
        vectors: st,
        window,
        held,
    })
}

impl Plan {
    pub fn cycles(&self) -> usize {
        self.vectors[0].len()
    }
    /// Input `j`'s value at stage `k` in cycle `n`.
    pub fn bit(&self, k: usize, j: usize, n: usize) -> u8 {
        (self.vectors[k][n] >> j & 1) as u8
    }
    /// Checks what the chain relies on: stage k's first input is what stage
    /// k-1 computes, the middle stage's window is whole periods of the de
    /// Bruijn sequence, and every stage sees every ordered pair of vectors.
    pub fn check(&self, table: &[Vec<bool>], settle: usize) -> Result<()> {
        let nv = 1u32 << self.inputs.len();
        let n = self.cycles();
        if self.vectors.len() != STAGES || self.vectors.iter().any(|s| s.len() != n) {
            bail!("{}: the plan needs {STAGES} stages of equal length", self.cell);
        }
        for (k, s) in self.vectors.iter().enumerate() {
            if let Some(v) = s.iter().find(|&&v| v >= nv) {
                bail!("{}: stage {k} holds vector {v}, past the {nv} vectors of {} inputs", self.cell, self.inputs.len());
            }
            for i in 0..n {
                if k > 0 && (s[i] & 1 == 1) != table[0][self.vectors[k - 1][i] as usize] {
                    bail!("{}: stage {k} cycle {i}: its input {} is not stage {}'s output {}", self.cell, self.inputs[0], k - 1, self.outputs[0]);
                }
            }
            let missing = (nv * nv) as usize - pairs(s).len();
            if missing > 0 {
                bail!("{}: stage {k} misses {missing} ordered pairs of input vectors", self.cell);
            }
        }
        let (w0, w1) = self.window;
        let l = (nv * nv) as usize;
        if w0 != settle || w0 < 1 || w1 > n || (w1 - w0) % l != 0 || w1 == w0 {
            bail!("{}: the window {w0}..{w1} is not whole periods of {l} cycles after {settle} settling cycles", self.cell);
        }
        for p in 0..(w1 - w0) / l {
            let a = w0 + p * l;
            let got = pairs(&self.vectors[MIDDLE][a - 1..a + l]);
            if got.len() != l {
                bail!("{}: period {p} of the window holds {} of the {l} ordered pairs of vectors", self.cell, got.len());
            }
        }
        Ok(())
    }
}

/// The committed plan of a cell: tests/cases/sim/<cell>_chain.txt.
pub fn plan_file(cell: &str) -> PathBuf {
    crate::paths::root().join("tests").join("cases").join("sim").join(format!("{cell}_chain.txt"))
}

/// The committed file's text: one line per stage and input, 0/1 per cycle.
pub fn render(p: &Plan) -> String {
    let mut s = format!(
        "# Input vectors of the 4-stage chain bench of {} (src/bench/stimulus.rs, `design`), one
         # column per power-clock cycle, cycle 0 first. Stage k runs on phase k. Stage k's input {} is
         # stage k-1's output {} (stage 0's has a source of its own); every other input has a
         # source of its own. The middle stage's energy window is cycles {}..{} (the first {} cycles
         # settle). The comparison load's other inputs are held at the values on the `held` line.
",
        p.cell,
        p.inputs[0],
        p.outputs[0],
        p.window.0,
        p.window.1,
        p.window.0
    );
    s.push_str(&format!("cell {}
window {} {}
", p.cell, p.window.0, p.window.1));
    let held: Vec<String> = p.inputs.iter().enumerate().skip(1).map(|(j, i)| format!("{i}={}", p.held >> j & 1)).collect();
    s.push_str(&format!("held {}
", if held.is_empty() { "-".to_string() } else { held.join(" ") }));
    for k in 0..STAGES {
        for (j, i) in p.inputs.iter().enumerate() {
            let bits: String = (0..p.cycles()).map(|n| if p.bit(k, j, n) == 1 { '1' } else { '0' }).collect();
            s.push_str(&format!("stage {k} {i} {bits}
"));
        }
    }
    s
}

/// Reads a committed plan for `entry` and checks it (`Plan::check`).
pub fn read_plan(path: &Path, entry: &CellEntry, settle: usize) -> Result<Plan> {
    let what = path.display();
    let text = std::fs::read_to_string(path).with_context(|| format!("{what}: cannot read the chain's stimulus (tests/cases/sim/<cell>_chain.txt)"))?;
    let mut window = None;
    let mut held = None;
    let mut cell = None;
    let mut rows: Vec<Vec<Option<String>>> = vec![vec![None; entry.inputs.len()]; STAGES];
    for (i, line) in text.lines().enumerate() {
        let l = line.trim();
        if l.is_empty() || l.starts_with('#') {
            continue;
        }
        let w: Vec<&str> = l.split_whitespace().collect();
        let bad = || anyhow::anyhow!("{what}: line {}: cannot read '{l}'", i + 1);
        match w.as_slice() {
            ["cell", c] => cell = Some(c.to_string()),
            ["window", a, b] => window = Some((a.parse::<usize>().map_err(|_| bad())?, b.parse::<usize>().map_err(|_| bad())?)),
            ["held", rest @ ..] => {
                let mut v = 0;
                for h in rest.iter().filter(|h| **h != "-") {
                    let (name, val) = h.split_once('=').ok_or_else(bad)?;
                    let j = entry.inputs.iter().position(|x| x == name).ok_or_else(bad)?;
                    match val {
                        "1" => v |= 1 << j,
                        "0" => {}
                        _ => return Err(bad()),
                    }
                }
                held = Some(v);
            }
            ["stage", k, input, bits] => {
                let k: usize = k.parse().map_err(|_| bad())?;
                let j = entry.inputs.iter().position(|x| x == input).ok_or_else(bad)?;
                if k >= STAGES || bits.chars().any(|c| c != '0' && c != '1') {
                    return Err(bad());
                }
                rows[k][j] = Some(bits.to_string());
            }
            _ => return Err(bad()),
        }
    }
    if cell.as_deref() != Some(entry.name.as_str()) {
        bail!("{what}: the plan names cell {cell:?}, not {}", entry.name);
    }
    let window = window.with_context(|| format!("{what}: no window line"))?;
    let held = held.with_context(|| format!("{what}: no held line"))?;
    let mut vectors = Vec::new();
    let mut len = None;
    for (k, r) in rows.iter().enumerate() {
        let mut s: Vec<Vector> = Vec::new();
        for (j, bits) in r.iter().enumerate() {
            let bits = bits.as_ref().with_context(|| format!("{what}: no line for stage {k} input {}", entry.inputs[j]))?;
            if *len.get_or_insert(bits.len()) != bits.len() {
                bail!("{what}: stage {k} input {} has {} cycles, the others {}", entry.inputs[j], bits.len(), len.unwrap());
            }
            if s.is_empty() {
                s = vec![0; bits.len()];
            }
            for (n, c) in bits.chars().enumerate() {
                if c == '1' {
                    s[n] |= 1 << j;
                }
            }
        }
        vectors.push(s);
    }
    let p = Plan {
        cell: entry.name.clone(),
        inputs: entry.inputs.clone(),
        outputs: entry.output_functions().into_iter().map(|(o, _)| o).collect(),
        vectors,
        window,
        held,
    };
    p.check(&truth_table(entry)?, settle).with_context(|| format!("{what}: not a valid chain stimulus"))?;
    Ok(p)
}

/// Clock timing of one bench (seconds).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub period_s: f64,
    pub amplitude_v: f64,
}

impl Timing {
    pub fn of_spec(spec: &crate::spec::Spec) -> Timing {
        Timing { period_s: 1.0 / spec.power_clock.frequency_hz, amplitude_v: spec.power_clock.amplitude_v }
    }
    /// Trough of phase k before cycle n (start of stage k's cycle n).
    pub fn trough(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + k as f64 / 4.0)
    }
    /// 50 % rising crossing of phase k in cycle n (SDC rise edge).
    pub fn rise(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + 0.25 + k as f64 / 4.0)
    }
    /// Crest of phase k in cycle n: where stage k's outputs are sampled.
    pub fn crest(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + 0.5 + k as f64 / 4.0)
    }
    /// 50 % falling crossing of phase k in cycle n (SDC fall edge = end of hold).
    pub fn end_of_hold(&self, k: usize, n: usize) -> f64 {
        self.period_s * (n as f64 + 0.75 + k as f64 / 4.0)
    }
    /// ngspice SIN phase (degrees) of phase k: SIN(A/2 A/2 f 0 0 -90-90k).
    pub fn sin_phase_deg(k: usize) -> f64 {
        -90.0 - 90.0 * k as f64
    }
    /// V_k(t): what the bench's SIN source of phase k gives (a test below checks it).
    pub fn v(&self, k: usize, t: f64) -> f64 {
        let w = 2.0 * std::f64::consts::PI / self.period_s;
        self.amplitude_v / 2.0 * (1.0 - (w * t - k as f64 * std::f64::consts::FRAC_PI_2).cos())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec() -> crate::spec::Spec {
        crate::spec::Spec::load().unwrap()
    }

    #[test]
    fn de_bruijn_sequences_hold_every_ordered_pair_once() {
        assert_eq!(de_bruijn(2), [0, 0, 1, 1]);
        for k in [2u32, 4, 8] {
            let d = de_bruijn(k);
            assert_eq!(d.len(), (k * k) as usize);
            let mut cyc = d.clone();
            cyc.push(d[0]);
            assert_eq!(pairs(&cyc).len(), (k * k) as usize, "k = {k}");
        }
    }

    #[test]
    fn the_comparison_load_holds_the_values_the_spec_names() {
        // spec [energy]: AND2 B=1, OR2 B=0, XOR2 B=0, adder B=0 CI=1
        let s = spec();
        for (cell, want) in [("rs_ecrl_buf_1", 0), ("rs_ecrl_and2_1", 0b10), ("rs_ecrl_or2_1", 0), ("rs_ecrl_xor2_1", 0), ("rs_ecrl_fa_1", 0b100)] {
            let e = s.cell(cell).unwrap();
            assert_eq!(held_inputs(e, &truth_table(e).unwrap()).unwrap(), want, "{cell}");
        }
    }

    #[test]
    fn the_buffer_chain_is_two_periods_of_0011_on_every_stage() {
        let s = spec();
        let p = design(s.cell("rs_ecrl_buf_1").unwrap(), 2).unwrap();
        for k in 0..STAGES {
            assert_eq!(p.vectors[k], [0, 0, 1, 1, 0, 0, 1, 1, 0, 0], "stage {k}");
        }
        assert_eq!(p.window, (2, 10));
    }

    #[test]
    fn committed_plans_are_the_designed_ones_and_pass_their_check() {
        let s = spec();
        for e in crate::library::drawn_logic(&s) {
            let p = design(e, s.energy.settle_cycles as usize).unwrap();
            p.check(&truth_table(e).unwrap(), 2).unwrap();
            println!("{}: {} cycles, window {:?}", e.name, p.cycles(), p.window);
            let path = plan_file(&e.name);
            let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {err} (write it with render(design(..)))", path.display()));
            assert_eq!(text, render(&p), "{} differs from the designed plan", path.display());
            assert_eq!(read_plan(&path, e, 2).unwrap(), p);
        }
    }

    #[test]
    fn a_broken_plan_is_refused() {
        let s = spec();
        let e = s.cell("rs_ecrl_and2_1").unwrap();
        let t = truth_table(e).unwrap();
        let good = design(e, 2).unwrap();
        good.check(&t, 2).unwrap();
        // stage 1's first input no longer what stage 0 computes
        let mut p = good.clone();
        p.vectors[1][5] ^= 1;
        assert!(format!("{:#}", p.check(&t, 2).unwrap_err()).contains("stage 1 cycle 5"));
        // a vector repeated over the window: a pair missing from it
        let mut p = good.clone();
        let w = p.window.0 + 3;
        p.vectors[MIDDLE][w] = p.vectors[MIDDLE][w - 1];
        p.vectors[3][w] = (p.vectors[3][w] & !1) | u32::from(t[0][p.vectors[MIDDLE][w] as usize]);
        assert!(p.check(&t, 2).is_err());
        // too short to cover every stage
        let mut p = good.clone();
        for s in &mut p.vectors {
            s.truncate(p.window.1);
        }
        assert!(format!("{:#}", p.check(&t, 2).unwrap_err()).contains("misses"));
        // a window that does not start after the spec's settling cycles
        assert!(good.check(&t, 3).is_err());
        // a garbled file: named, with the line
        let dir = std::env::temp_dir().join(format!("rotary-plan-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("p.txt");
        std::fs::write(&f, render(&good).replace("stage 2 B ", "stage 2 B 2")).unwrap();
        let err = format!("{:#}", read_plan(&f, e, 2).unwrap_err());
        assert!(err.contains("p.txt") && err.contains("line"), "{err}");
        std::fs::write(&f, render(&good).replace("stage 3 B", "stage 3 Q")).unwrap();
        assert!(read_plan(&f, e, 2).is_err());
        // a line missing, another cell's plan, no file
        std::fs::write(&f, render(&good).replace("held B=1\n", "")).unwrap();
        assert!(format!("{:#}", read_plan(&f, e, 2).unwrap_err()).contains("no held line"));
        std::fs::write(&f, render(&good)).unwrap();
        assert!(format!("{:#}", read_plan(&f, s.cell("rs_ecrl_or2_1").unwrap(), 2).unwrap_err()).contains("not rs_ecrl_or2_1"));
        let none = dir.join("none.txt");
        assert!(format!("{:#}", read_plan(&none, e, 2).unwrap_err()).contains("none.txt"));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn timing_matches_the_phase_formula() {
        let t = Timing { period_s: 1.0 / 13.56e6, amplitude_v: 1.8 };
        for k in 0..4 {
            assert!(t.v(k, t.trough(k, 3)).abs() < 1e-9);
            assert!((t.v(k, t.crest(k, 3)) - 1.8).abs() < 1e-9);
            assert!((t.v(k, t.rise(k, 3)) - 0.9).abs() < 1e-9);
            assert!((t.v(k, t.end_of_hold(k, 3)) - 0.9).abs() < 1e-9);
            // rising before the crest, falling after it
            assert!(t.v(k, t.rise(k, 3) + 1e-10) > 0.9);
            assert!(t.v(k, t.end_of_hold(k, 3) + 1e-10) < 0.9);
        }
        // ngspice SIN(vo va f td theta phase) = vo + va*sin(2 pi f t + phase): check that our phase matches V_k.
        for k in 0..4 {
            for i in 0..16 {
                let x = i as f64 * t.period_s / 16.0;
                let sin = 0.9 + 0.9 * (2.0 * std::f64::consts::PI * x / t.period_s + Timing::sin_phase_deg(k).to_radians()).sin();
                assert!((sin - t.v(k, x)).abs() < 1e-9, "phase {k}");
            }
        }
    }

    #[test]
    fn sdc_edges_agree_with_the_spec() {
        let spec = crate::spec::Spec::load().unwrap();
        let t = Timing::of_spec(&spec);
        for (k, c) in spec.sdc.ecrl_clocks.iter().enumerate() {
            // The SDC lists each clock's first rise and its fall after it.
            let rise = t.rise(k, 0) * 1e9;
            let fall = t.end_of_hold(k, 0) * 1e9;
            assert!((rise - c.rise_ns).abs() < 0.002, "{}: rise {rise} vs {}", c.name, c.rise_ns);
            assert!((fall - c.fall_ns).abs() < 0.002, "{}: fall {fall} vs {}", c.name, c.fall_ns);
        }
    }
}

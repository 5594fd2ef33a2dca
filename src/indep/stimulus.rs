//! The independent bench's own reader of the chain's stimulus,
//! tests/cases/sim/<cell>_chain.txt (written by the chain bench's designer;
//! none of its code is used here). The file, as its header describes it:
//!
//! ```text
//! # comment lines (a `#` after leading blanks)
//! cell <name>
//! window <first> <end>          the middle stage's energy window, cycles [first, end)
//! held <in>=<0|1> ...           the held copies' other inputs ("-" for a one-input cell)
//! stage <k> <input> <bits>      one 0/1 per power-clock cycle, cycle 0 first
//! ```
//!
//! with one `stage` line for each of the four stages and each input. Every
//! line must be one of these; anything else, a repeated line, a missing one,
//! bits of unequal length, a window outside the run, or a stage whose first
//! input is not what the stage before computes (the chain drives it) is an
//! error that names the file and, where there is one, the line.

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Stages of the chain (reports/<cell>.md: "4 copies of the cell in a chain").
pub const STAGES: usize = 4;

/// The chain's input data as the file gives them.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub cell: String,
    /// The spec's inputs, in its order.
    pub inputs: Vec<String>,
    /// The middle stage's energy window, cycles [first, end).
    pub window: (usize, usize),
    /// The held copies' value of each input but the first (index 0 is None).
    pub held: Vec<Option<bool>>,
    /// [stage][input][cycle]
    pub bits: Vec<Vec<Vec<bool>>>,
}

impl Stimulus {
    pub fn cycles(&self) -> usize {
        self.bits[0][0].len()
    }
    /// Stage k's input values in cycle n, by input name (what the spec's functions take).
    pub fn vector(&self, k: usize, n: usize) -> BTreeMap<String, bool> {
        self.inputs.iter().enumerate().map(|(j, i)| (i.clone(), self.bits[k][j][n])).collect()
    }
}

/// The file the chain bench commits for `cell`.
pub fn file(cell: &str) -> PathBuf {
    crate::paths::root().join("tests").join("cases").join("sim").join(format!("{cell}_chain.txt"))
}

/// Reads `path` for the spec's logic cell `entry`. `settle` is spec
/// [energy].settle_cycles: the window opens right after the settling cycles.
pub fn read(path: &Path, entry: &crate::spec::CellEntry, settle: usize) -> Result<Stimulus> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the chain's stimulus", path.display()))?;
    parse(&text, &path.display().to_string(), entry, settle)
}

/// Parses the text of a stimulus file; `what` names it in errors.
pub fn parse(text: &str, what: &str, entry: &crate::spec::CellEntry, settle: usize) -> Result<Stimulus> {
    let ins = &entry.inputs;
    if ins.is_empty() {
        bail!("{what}: {} has no inputs: the chain needs a logic cell", entry.name);
    }
    let outs = entry.output_functions();
    if outs.is_empty() {
        bail!("{what}: {} has no outputs: the chain needs a logic cell", entry.name);
    }
    let mut cell: Option<(usize, String)> = None;
    let mut window: Option<(usize, (usize, usize))> = None;
    let mut held: Option<(usize, Vec<Option<bool>>)> = None;
    // (stage, input) -> (line, bits)
    let mut rows: BTreeMap<(usize, usize), (usize, Vec<bool>)> = BTreeMap::new();
    for (i, raw) in text.lines().enumerate() {
        let ln = i + 1;
        let l = raw.trim();
        if l.is_empty() || l.starts_with('#') {
            continue;
        }
        let at = |why: String| anyhow::anyhow!("{what}: line {ln}: {why}: '{l}'");
        let w: Vec<&str> = l.split_whitespace().collect();
        let twice = |kind: &str, first: usize| at(format!("a second {kind} line (the first is line {first})"));
        match w[0] {
            "cell" => {
                if let Some((f, _)) = &cell {
                    return Err(twice("cell", *f));
                }
                if w.len() != 2 {
                    return Err(at("expected `cell <name>`".into()));
                }
                cell = Some((ln, w[1].to_string()));
            }
            "window" => {
                if let Some((f, _)) = &window {
                    return Err(twice("window", *f));
                }
                let num = |s: &str| s.parse::<usize>().map_err(|_| at(format!("'{s}' is not a cycle number")));
                if w.len() != 3 {
                    return Err(at("expected `window <first> <end>`".into()));
                }
                let (a, b) = (num(w[1])?, num(w[2])?);
                if a >= b {
                    return Err(at(format!("the window {a}..{b} holds no cycle")));
                }
                window = Some((ln, (a, b)));
            }
            "held" => {
                if let Some((f, _)) = &held {
                    return Err(twice("held", *f));
                }
                let mut v: Vec<Option<bool>> = vec![None; ins.len()];
                let given: Vec<&str> = w[1..].to_vec();
                if ins.len() == 1 {
                    if given != ["-"] {
                        return Err(at(format!("{} has one input, so nothing is held: expected `held -`", entry.name)));
                    }
                } else {
                    for h in given {
                        let (name, val) = h.split_once('=').ok_or_else(|| at(format!("'{h}' is not <input>=<0|1>")))?;
                        let j = ins.iter().position(|x| x == name).ok_or_else(|| at(format!("{} has no input {name}", entry.name)))?;
                        if j == 0 {
                            return Err(at(format!("{name} is the input the chain drives; it cannot be held")));
                        }
                        if v[j].is_some() {
                            return Err(at(format!("{name} is held twice")));
                        }
                        v[j] = Some(match val {
                            "1" => true,
                            "0" => false,
                            _ => return Err(at(format!("'{val}' is not 0 or 1"))),
                        });
                    }
                    if let Some(j) = (1..ins.len()).find(|&j| v[j].is_none()) {
                        return Err(at(format!("no held value for {}", ins[j])));
                    }
                }
                held = Some((ln, v));
            }
            "stage" => {
                if w.len() != 4 {
                    return Err(at("expected `stage <k> <input> <bits>`".into()));
                }
                let k: usize = w[1].parse().map_err(|_| at(format!("'{}' is not a stage number", w[1])))?;
                if k >= STAGES {
                    return Err(at(format!("stage {k}: the chain has stages 0 to {}", STAGES - 1)));
                }
                let j = ins.iter().position(|x| x == w[2]).ok_or_else(|| at(format!("{} has no input {}", entry.name, w[2])))?;
                let mut bits = Vec::new();
                for (c, ch) in w[3].chars().enumerate() {
                    bits.push(match ch {
                        '0' => false,
                        '1' => true,
                        _ => return Err(at(format!("cycle {c}: '{ch}' is not a bit"))),
                    });
                }
                if let Some((f, _)) = rows.get(&(k, j)) {
                    return Err(at(format!("a second line for stage {k} input {} (the first is line {f})", w[2])));
                }
                if let Some((f, b)) = rows.values().next() {
                    if b.len() != bits.len() {
                        return Err(at(format!("{} cycles, but line {f} has {}", bits.len(), b.len())));
                    }
                }
                rows.insert((k, j), (ln, bits));
            }
            other => return Err(at(format!("'{other}' is none of cell, window, held, stage"))),
        }
    }
    let (cl, name) = cell.with_context(|| format!("{what}: no `cell` line"))?;
    if name != entry.name {
        bail!("{what}: line {cl}: the file is the stimulus of {name}, not of {}", entry.name);
    }
    let (wl, window) = window.with_context(|| format!("{what}: no `window` line"))?;
    let (_, held) = held.with_context(|| format!("{what}: no `held` line"))?;
    let mut bits = vec![vec![Vec::new(); ins.len()]; STAGES];
    for k in 0..STAGES {
        for (j, input) in ins.iter().enumerate() {
            let (_, b) = rows.get(&(k, j)).with_context(|| format!("{what}: no `stage {k} {input}` line"))?;
            bits[k][j] = b.clone();
        }
    }
    let n = bits[0][0].len();
    if window.0 != settle || window.1 > n {
        bail!("{what}: line {wl}: the window {}..{} must open after the spec's {settle} settling cycles and end within the {n} cycles", window.0, window.1);
    }
    let s = Stimulus { cell: name, inputs: ins.clone(), window, held, bits };
    // the chain drives stage k's first input from stage k-1's first output:
    // the file must say what that output computes, or its expectations are wrong
    let first_out = &outs[0].0;
    for k in 1..STAGES {
        for c in 0..n {
            let want = entry.eval(first_out, &s.vector(k - 1, c))?;
            if s.bits[k][0][c] != want {
                let (l, _) = rows[&(k, 0)];
                bail!(
                    "{what}: line {l}: stage {k} input {} in cycle {c} is {}, but stage {}'s output {first_out}, which drives it, computes {}",
                    ins[0],
                    u8::from(s.bits[k][0][c]),
                    k - 1,
                    u8::from(want)
                );
            }
        }
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn entry(name: &str) -> crate::spec::CellEntry {
        crate::spec::Spec::load().unwrap().cell(name).unwrap().clone()
    }

    const AND2: &str = "# header\n   # an indented comment\ncell rs_ecrl_and2_1\nwindow 2 4\nheld B=1\n\
        stage 0 A 0110\nstage 0 B 0111\nstage 1 A 0110\nstage 1 B 1100\nstage 2 A 0100\nstage 2 B 0011\n\
        stage 3 A 0000\nstage 3 B 1111\n";

    #[test]
    fn reads_a_file_and_its_held_line() {
        let s = parse(AND2, "f.txt", &entry("rs_ecrl_and2_1"), 2).unwrap();
        assert_eq!(s.window, (2, 4));
        assert_eq!(s.held, vec![None, Some(true)]);
        assert_eq!(s.cycles(), 4);
        assert_eq!(s.bits[1][1], vec![true, true, false, false]);
        assert_eq!(s.vector(2, 1), [("A".to_string(), true), ("B".to_string(), false)].into_iter().collect());
    }

    #[test]
    fn every_garbled_line_is_named() {
        let e = entry("rs_ecrl_and2_1");
        let bad = |from: &str, to: &str, line: &str| {
            let t = AND2.replacen(from, to, 1);
            let err = format!("{:#}", parse(&t, "f.txt", &e, 2).unwrap_err());
            assert!(err.contains("f.txt") && err.contains(line), "{from} -> {to}: {err}");
        };
        bad("stage 2 B 0011", "stage 2 B 0021", "line 11");
        bad("stage 2 B 0011", "stage 2 B 001", "line 11");
        bad("stage 2 B 0011", "stage 2 Q 0011", "line 11");
        bad("stage 2 B 0011", "stage 4 B 0011", "line 11");
        bad("stage 2 B 0011", "stage 2 A 0011", "line 11");
        bad("held B=1", "held B=2", "line 5");
        bad("held B=1", "held A=1", "line 5");
        bad("held B=1", "held", "line 5");
        bad("window 2 4", "window 2 x", "line 4");
        bad("window 2 4", "window 3 4", "line 4");
        bad("window 2 4", "window 2 5", "line 4");
        bad("cell rs_ecrl_and2_1", "cell rs_ecrl_or2_1", "line 3");
        bad("stage 3 B 1111", "stage 3 B 1111\nnoise", "line 14");
        // stage 1's A must be what stage 0's X computes (0&0, 1&1, 1&1, 0&1)
        bad("stage 1 A 0110", "stage 1 A 0111", "line 8");
        // a missing line names what is missing
        let t = AND2.replace("stage 3 A 0000\n", "");
        assert!(format!("{:#}", parse(&t, "f.txt", &e, 2).unwrap_err()).contains("no `stage 3 A` line"));
        let t = AND2.replace("held B=1\n", "");
        assert!(format!("{:#}", parse(&t, "f.txt", &e, 2).unwrap_err()).contains("no `held` line"));
        // a missing file names it
        let missing = Path::new("/nonexistent/rs_ecrl_and2_1_chain.txt");
        assert!(format!("{:#}", read(missing, &e, 2).unwrap_err()).contains("/nonexistent/rs_ecrl_and2_1_chain.txt"));
    }

    #[test]
    fn a_one_input_cell_holds_nothing() {
        let e = entry("rs_ecrl_buf_1");
        let t = "cell rs_ecrl_buf_1\nwindow 2 3\nheld -\nstage 0 A 011\nstage 1 A 011\nstage 2 A 011\nstage 3 A 011\n";
        assert_eq!(parse(t, "b", &e, 2).unwrap().held, vec![None]);
        assert!(parse(&t.replace("held -", "held A=1"), "b", &e, 2).is_err());
    }

    #[test]
    fn the_committed_files_of_every_drawn_logic_cell_read() {
        let spec = crate::spec::Spec::load().unwrap();
        for e in crate::library::drawn_logic(&spec) {
            let s = read(&file(&e.name), e, spec.energy.settle_cycles as usize).unwrap_or_else(|err| panic!("{err:#}"));
            assert!(s.window.1 <= s.cycles() && s.window.0 == 2, "{}", e.name);
        }
    }
}

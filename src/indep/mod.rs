//! The independent bench: every Liberty entry type and every reported figure
//! measured again, by code that shares nothing with the characterizer
//! (src/charz), the chain bench or the report (src/bench), or flow::ngspice.
//! It reads only the spec, crate::paths, crate::library (which cells are
//! drawn), the kit and the files it checks; the cells come from the spec and
//! from the files (the Liberty files' `cell` groups), never from a list here.
//!
//! - data.rs: the clock, the input pulses, the setup/hold experiments and
//!   the measured figures, written again from docs/liberty.md and the report's
//!   definitions;
//! - deck.rs: its own decks for the Liberty entries (.control sections with `meas`);
//! - stimulus.rs: its own reader of the chain's stimulus files;
//! - chain.rs: its own replica of the report's chain, for every drawn logic cell;
//! - run.rs: its own ngspice runner and result reader;
//! - liberty.rs: its own Liberty reader (no code of views::liberty);
//! - compare.rs: the comparison within spec [tolerance].independent_sim_rel;
//! - layout.rs: the report's layout figures (area, wiring capacitance) found
//!   again by simulation on the extraction's C cards.
//!
//! For a cell the Liberty files hold, at each point (corner, temperature):
//! the delay tables (one cell copy per load), the max_capacitance search
//! (only where the largest load breaks max_transition) and the setup/hold
//! bisections. For every drawn logic cell, at each point: the chain replica.
//! The energies of docs/energy.md (our cell at the comparison load, sine and
//! trapezoid, and the kit cell): energy.rs.

pub mod chain;
pub mod compare;
pub mod data;
pub mod deck;
pub mod energy;
pub mod layout;
pub mod liberty;
pub mod run;
pub mod stimulus;

use anyhow::{anyhow, bail, Context, Result};
use data::{AtLoad, Arcs, ChainMeasured, Clock, Constraint, Delays, MaxCap, Measured};
use std::path::{Path, PathBuf};

/// The bench's own delay pattern: one datum per cycle, cycle 0 settles; the
/// ten data after it hold every (previous, present, next) triple of bits as
/// a window (1 1 1 0 1 0 0 0 1 1: 111 110 101 010 100 000 001 011), so each
/// output rises after a low and after a high cycle and recovers before a 0
/// and before a 1 (a recovery before a 1 is slower in the cold: docs/liberty.md,
/// "History"). It is written here by hand, in another order than the
/// characterizer's de Bruijn sequence; the last cycle, which has no datum
/// after it, counts too.
pub const DATA: [bool; 11] = [false, true, true, true, false, true, false, false, false, true, true];
/// Loads (fF) of the delay comparison: every index point of the tables.
pub const TABLE_LOADS_FF: [f64; 7] = [0.5, 1.0, 2.0, 4.0, 8.0, 14.0, 20.0];
/// Loads (fF) at which setup and hold are bisected; the larger result is kept.
pub const CONSTRAINT_LOADS_FF: [f64; 2] = [0.5, 20.0];
/// Largest transient steps: the delay runs resolve edges of tens of ps
/// (cell_fall at 0.5 fF is about 70 ps); the bisections judge levels over a
/// 18 ns interval (see docs/liberty.md "Cross-check" for what a finer step
/// changes).
pub const TABLE_STEP_S: f64 = 10e-12;
pub const CONSTRAINT_STEP_S: f64 = 50e-12;
/// ngspice's relative tolerance in every Liberty deck.
pub const RELTOL: f64 = 1e-5;
/// The chain replica's largest step and relative tolerance, away from the
/// time points of pc_to_x (chain.rs). Against runs at 20 ps and reltol 1e-4
/// the energies come out lower by about 0.3 % at 300 ps, 0.6 % at 400 ps,
/// 1 % at 500 ps and 2 % at 700 ps (reltol changes them by less than 0.1 %).
/// 500 ps for the CI's time: against 300 ps every figure of the buffer, AND2,
/// XOR2 and adder moved by at most 0.55 % (the FO1 energy; pc_to_x 0.25 %),
/// well inside independent_sim_rel, for a quarter less CPU (docs/liberty.md
/// "Cross-check").
pub const CHAIN_MAX_STEP_S: f64 = 500e-12;
pub const CHAIN_RELTOL: f64 = 1e-3;
/// Bisections: at most this many steps after the two ends; a bisection stops
/// earlier once its interval is within BISECT_REL of the value or
/// BISECT_ABS_S, whichever is larger (a 5 % comparison needs no finer).
pub const BISECT_MAX_STEPS: u32 = 18;
pub const BISECT_REL: f64 = 1e-3;
pub const BISECT_ABS_S: f64 = 1e-12;
/// Steps of the max_capacitance search (Illinois: each step one transient).
pub const SEARCH_STEPS: u32 = 5;

pub use crate::spec::Point;

/// ngspice runs at a time: $ROTARY_NGSPICE_JOBS, 2 when unset (the machine is shared).
pub fn workers() -> usize {
    std::env::var("ROTARY_NGSPICE_JOBS").ok().and_then(|s| s.parse().ok()).filter(|&n: &usize| n > 0).unwrap_or(2)
}

/// The logic cells a Liberty file holds (its `cell` groups that the spec lists
/// as logic cells; the tap's entry has no logic to simulate), in its order.
pub fn liberty_cells(lib: &liberty::Group, spec: &crate::spec::Spec) -> Vec<String> {
    lib.children("cell")
        .filter_map(|c| c.args.first())
        .filter(|n| spec.cell(n).is_some_and(|e| e.is_logic()))
        .cloned()
        .collect()
}

/// The cell's pin roles from the spec: its one input and output and their
/// complements, the power-clock, the well bias and the ground.
pub fn roles(spec: &crate::spec::Spec, cell: &str) -> Result<deck::Roles> {
    let e = spec.cell(cell).with_context(|| format!("{}: the spec lists no cell {cell}", crate::paths::spec().display()))?;
    let outs = e.output_functions();
    if e.inputs.len() != 1 || outs.len() != 1 {
        bail!("the independent bench knows one-input, one-output cells; {cell} has inputs {:?}", e.inputs);
    }
    let l = &spec.library;
    let (a, x) = (e.inputs[0].clone(), outs[0].0.clone());
    Ok(deck::Roles {
        a_n: format!("{a}{}", l.complement_suffix),
        x_n: format!("{x}{}", l.complement_suffix),
        a,
        x,
        pc: l.power_clock_pin.clone(),
        vpb: l.well_bias_pin.clone(),
        gnd: l.ground_pin.clone(),
    })
}

/// Reads the cell's netlist, checks it, and writes the copy the decks include
/// into `dir` (as cell.spice, without an `.end` card). Its .subckt must have
/// exactly the pins `want` (in any order: the decks connect by name). Returns
/// its pins in order.
pub fn prepare_netlist(netlist: &Path, cell: &str, want: &[String], rc_style: &str, dir: &Path) -> Result<Vec<String>> {
    prepare_netlist_as(netlist, cell, want, rc_style, dir, "cell.spice")
}

/// prepare_netlist, the copy written as `dir`/`file` (a deck that includes
/// more than one netlist: the kit cell and the kit inverter).
pub fn prepare_netlist_as(netlist: &Path, cell: &str, want: &[String], rc_style: &str, dir: &Path, file: &str) -> Result<Vec<String>> {
    let what = netlist.display();
    let text = std::fs::read_to_string(netlist).with_context(|| format!("{what}: cannot read the cell netlist"))?;
    // an extraction names its Magic style in its header: it must be the corner's
    for l in text.lines().take_while(|l| l.starts_with('*') || l.trim().is_empty()) {
        if let Some((_, rest)) = l.split_once("with style ") {
            let got = rest.split(|c: char| c == ',' || c.is_whitespace()).next().unwrap_or("");
            if got != rc_style {
                bail!("{what}: extracted with style {got}, but this corner's netlist uses {rc_style} (spec [corners].rc)");
            }
        }
    }
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell
        })
        .with_context(|| format!("{what}: no .subckt {cell}"))?;
    let mut pins: Vec<String> = lines[start].split_whitespace().skip(2).map(String::from).collect();
    for l in &lines[start + 1..] {
        match l.trim_start().strip_prefix('+') {
            Some(rest) => pins.extend(rest.split_whitespace().map(String::from)),
            None => break,
        }
    }
    pins.retain(|p| !p.contains('='));
    let mut want: Vec<&String> = want.iter().collect();
    let mut got: Vec<&String> = pins.iter().collect();
    want.sort();
    got.sort();
    if want != got {
        bail!("{what}: .subckt {cell} has pins {pins:?}; the bench needs exactly {want:?}");
    }
    let kept: Vec<&str> = lines.iter().copied().filter(|l| !l.trim().eq_ignore_ascii_case(".end")).collect();
    std::fs::write(dir.join(file), kept.join("\n") + "\n").with_context(|| format!("{}: cannot write", dir.display()))?;
    Ok(pins)
}

/// The pins of a one-input cell's roles (what the Liberty decks connect).
pub fn role_pins(r: &deck::Roles) -> Vec<String> {
    [&r.a, &r.a_n, &r.x, &r.x_n, &r.pc, &r.vpb, &r.gnd].into_iter().cloned().collect()
}

/// width x height of `cell`'s MACRO in a LEF text (SIZE w BY h).
pub fn lef_area(text: &str, cell: &str, what: &str) -> Result<f64> {
    let mut inside = false;
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if *name == cell => inside = false,
            ["SIZE", x, "BY", y, ..] if inside => {
                let num = |s: &str| s.trim_end_matches(';').parse::<f64>().with_context(|| format!("{what}: MACRO {cell}: SIZE '{s}' is not a number"));
                return Ok(num(x)? * num(y)?);
            }
            _ => {}
        }
    }
    bail!("{what}: no MACRO {cell} with a SIZE")
}

/// Where a cell's runs at a point go: build/runs/indep/<cell>_<tag>/<run>
/// (one folder per run, emptied first).
fn run_folder(cell: &str, tag: &str, run: &str) -> Result<PathBuf> {
    Ok(crate::paths::run_dir("indep", &format!("{cell}_{tag}/{run}"))?)
}

/// The shared part of a point's decks, with the netlist copied into `dir`.
fn common(p: &Point, cell: &str, netlist: &Path, dir: &Path, spec: &crate::spec::Spec, kit: &crate::kit::Kit) -> Result<deck::Common> {
    let roles = roles(spec, cell)?;
    let pins = prepare_netlist(netlist, cell, &role_pins(&roles), spec.rc_style(&p.corner)?, dir)?;
    // the FET part of the kit's library (the kit module writes it; the same models)
    let models = kit.fet_lib()?;
    Ok(deck::Common {
        title: format!("independent bench: {cell} at {} {} C", p.corner, p.temp_c),
        models,
        corner: p.corner.clone(),
        temp_c: p.temp_c,
        cell: cell.to_string(),
        netlist_file: "cell.spice".into(),
        pins,
        roles,
        clock: Clock::of_spec(spec),
        vpb_v: spec.power_clock.well_bias_v,
        reltol: RELTOL,
    })
}

/// The largest and the smallest of a figure over the cycles where an output is high.
fn spread(r: &run::Results, li: usize, cycles: &[usize], m: &str) -> Result<(f64, f64)> {
    let (mut hi, mut lo) = (f64::NEG_INFINITY, f64::INFINITY);
    for n in cycles {
        let v = r.get(&format!("l{li}_c{n}_{m}"))?;
        hi = hi.max(v);
        lo = lo.min(v);
    }
    Ok((hi, lo))
}

/// Delay figures from a tables run (ns, fF).
pub fn fold_tables(r: &run::Results, loads_ff: &[f64], data: &[bool], c: &Clock) -> Result<Delays> {
    let ones: Vec<usize> = (1..data.len()).filter(|&n| data[n]).collect();
    let zeros: Vec<usize> = (1..data.len()).filter(|&n| !data[n]).collect();
    if ones.is_empty() || zeros.is_empty() {
        bail!("the delay pattern must make each output high at least once after cycle 0");
    }
    let q = c.period_s / 4.0;
    let mut loads = Vec::new();
    for (li, &l) in loads_ff.iter().enumerate() {
        // (worst, best) over the histories
        let arcs = |cy: &[usize], name: &str| -> Result<(Arcs, Arcs)> {
            let (cr, cf, r58, f85) = (spread(r, li, cy, "cr")?, spread(r, li, cy, "cf")?, spread(r, li, cy, "r58")?, spread(r, li, cy, "f85")?);
            // the transitions are twice the 50-80 % times (docs/liberty.md)
            let pick = |w: bool| {
                let g = |x: (f64, f64)| if w { x.0 } else { x.1 };
                Arcs { cell_rise: g(cr) * 1e9, rise_transition: 2.0 * g(r58) * 1e9, cell_fall: g(cf) * 1e9, fall_transition: 2.0 * g(f85) * 1e9 }
            };
            let (a, b) = (pick(true), pick(false));
            // a crossing outside its own quarter belongs to another cycle
            let ns = |s: f64| s * 1e9;
            if !(b.cell_rise > ns(-q) && a.cell_rise < ns(q)) {
                bail!("{}: {name} at {l} fF: cell_rise {:.4} .. {:.4} ns is outside +-T/4: the output did not rise in its evaluate", r.log, b.cell_rise, a.cell_rise);
            }
            if !(b.cell_fall > ns(-q) && a.cell_fall < ns(2.0 * q)) {
                bail!(
                    "{}: {name} at {l} fF: cell_fall {:.4} .. {:.4} ns is outside (-T/4, T/2): the output did not recover below 50 % before the next evaluate",
                    r.log,
                    b.cell_fall,
                    a.cell_fall
                );
            }
            Ok((a, b))
        };
        let (x, x_best) = arcs(&ones, "X")?;
        let (x_n, x_n_best) = arcs(&zeros, "X_N")?;
        loads.push(AtLoad { load_ff: l, x, x_n, x_best, x_n_best });
    }
    let (mut cap, mut least) = ([f64::NEG_INFINITY; 3], [f64::INFINITY; 3]);
    let lightest = loads_ff.iter().enumerate().min_by(|a, b| a.1.total_cmp(b.1)).map(|x| x.0).context("no loads")?;
    for li in 0..loads_ff.len() {
        for n in 1..data.len() {
            let mut take = |i: usize, key: &str| -> Result<()> {
                let v = r.get(&format!("l{li}_c{n}_{key}"))? / c.amp_v * 1e15;
                cap[i] = cap[i].max(v);
                least[i] = least[i].min(v);
                Ok(())
            };
            take(if data[n] { 0 } else { 1 }, "qi")?;
            if li == lightest {
                take(2, "qp")?;
            }
        }
    }
    Ok(Delays {
        loads,
        cap_a_ff: cap[0],
        cap_a_n_ff: cap[1],
        cap_pc_ff: cap[2],
        cap_a_least_ff: least[0],
        cap_a_n_least_ff: least[1],
        cap_pc_least_ff: least[2],
    })
}

/// Where an output's max_capacitance lies among the table loads: the table's
/// largest load if it passes (no search), else the bracket to search.
pub fn max_cap_start(d: &Delays, x: bool, limit_ns: f64, max_load_ff: f64) -> Result<std::result::Result<MaxCap, deck::Bracket>> {
    let f = |a: &AtLoad| (if x { a.x } else { a.x_n }).worst_transition() - limit_ns;
    let last = d.loads.last().context("no loads")?;
    if (last.load_ff - max_load_ff).abs() > 1e-9 {
        bail!("the largest load of the delay run ({} fF) is not the table's largest ({max_load_ff} fF)", last.load_ff);
    }
    if f(last) <= 0.0 {
        return Ok(Ok(MaxCap { pass_ff: max_load_ff, fail_ff: None }));
    }
    let pin = if x { "X" } else { "X_N" };
    let Some(i) = d.loads.iter().rposition(|a| f(a) <= 0.0) else {
        bail!("{pin}: a transition exceeds max_transition ({limit_ns} ns) already at {} fF", d.loads[0].load_ff);
    };
    let (p, q) = (&d.loads[i], &d.loads[i + 1]);
    Ok(Err(deck::Bracket { pass_ff: p.load_ff, f_pass: f(p), fail_ff: q.load_ff, f_fail: f(q) }))
}

/// The delay figures and both outputs' max_capacitance.
pub fn measure_tables(p: &Point, cell: &str, netlist: &Path, spec: &crate::spec::Spec) -> Result<(Delays, MaxCap, MaxCap)> {
    let kit = crate::kit::Kit::from_env()?;
    let dir = run_folder(cell, &p.tag(), "tables")?;
    let plan = deck::TablePlan {
        common: common(p, cell, netlist, &dir, spec, &kit)?,
        data: DATA.to_vec(),
        loads_ff: TABLE_LOADS_FF.to_vec(),
        max_step_s: TABLE_STEP_S,
        half_frac: spec.liberty.delay_threshold_pct / 100.0,
        upper_frac: spec.liberty.slew_upper_threshold_pct / 100.0,
    };
    let r = run::ngspice(&dir, &deck::tables(&plan))?;
    let d = fold_tables(&r, &plan.loads_ff, &plan.data, &plan.common.clock)?;
    let (limit, top) = (spec.liberty.max_transition_ns, spec.liberty.table_max_load_ff);
    let mut found = [None, None];
    let mut searches = Vec::new();
    for (i, x) in [true, false].into_iter().enumerate() {
        match max_cap_start(&d, x, limit, top)? {
            Ok(m) => found[i] = Some(m),
            Err(b) => searches.push((x, b)),
        }
    }
    if !searches.is_empty() {
        let dir = run_folder(cell, &p.tag(), "search")?;
        let mut table = plan.clone();
        table.common = common(p, cell, netlist, &dir, spec, &kit)?;
        let sp = deck::SearchPlan { table, limit_ns: limit, searches: searches.clone(), steps: SEARCH_STEPS };
        let r = run::ngspice(&dir, &deck::search(&sp))?;
        for (x, _) in &searches {
            let s = if *x { "x" } else { "xn" };
            let m = MaxCap { pass_ff: r.get(&format!("mc_{s}_pass"))?, fail_ff: Some(r.get(&format!("mc_{s}_fail"))?) };
            found[usize::from(!*x)] = Some(m);
        }
    }
    let [Some(mx), Some(mxn)] = found else { return Err(anyhow!("max_capacitance not found")) };
    Ok((d, mx, mxn))
}

/// The eight setup and hold constraints (ns), each the larger over the loads.
pub fn measure_constraints(p: &Point, cell: &str, netlist: &Path, spec: &crate::spec::Spec) -> Result<Vec<Constraint>> {
    let kit = crate::kit::Kit::from_env()?;
    let dir = run_folder(cell, &p.tag(), "constraints")?;
    let c = common(p, cell, netlist, &dir, spec, &kit)?;
    let plan = deck::ConstraintPlan {
        experiments: data::experiments(&c.clock),
        common: c,
        loads_ff: CONSTRAINT_LOADS_FF.to_vec(),
        max_step_s: CONSTRAINT_STEP_S,
        // docs/liberty.md: the high output at or above ecrl_track_frac x V(PC) at
        // every instant of the hold interval, the low one at or below ecrl_low_max_frac x A
        high_frac: spec.swing.ecrl_track_frac,
        low_frac: spec.swing.ecrl_low_max_frac,
        max_steps: BISECT_MAX_STEPS,
        rel_width: BISECT_REL,
        abs_width_s: BISECT_ABS_S,
    };
    let r = run::ngspice(&dir, &deck::constraints(&plan))?;
    fold_constraints(&r, &plan)
}

pub fn fold_constraints(r: &run::Results, plan: &deck::ConstraintPlan) -> Result<Vec<Constraint>> {
    let mut out = Vec::new();
    for x in &plan.experiments {
        let (mut v, mut w, mut per) = (f64::NEG_INFINITY, 0.0f64, Vec::new());
        for li in 0..plan.loads_ff.len() {
            let k = format!("{}_l{li}", x.key());
            if r.get(&format!("{k}_p"))? != 1.0 || r.get(&format!("{k}_f"))? != 0.0 {
                bail!(
                    "{}: {} {} {} at {} fF is not bracketed: it must pass at {:.3} ns and fail at {:.3} ns",
                    r.log,
                    x.pin(),
                    x.check.timing_type(),
                    x.sense.constraint(),
                    plan.loads_ff[li],
                    x.v_pass * 1e9,
                    x.v_fail * 1e9
                );
            }
            per.push(r.get(&k)? * 1e9);
            v = v.max(r.get(&k)? * 1e9);
            w = w.max(r.get(&format!("{k}_w"))? * 1e9);
        }
        out.push(Constraint { pin: x.pin(), check: x.check, sense: x.sense, ns: v, per_load_ns: per, resolution_ns: w });
    }
    Ok(out)
}

/// The report's figures of `cell` at `p` on the bench's own replica of the
/// chain (chain.rs).
pub fn measure_chain(p: &Point, cell: &str, netlist: &Path, spec: &crate::spec::Spec) -> Result<ChainMeasured> {
    Ok(measure_chains(std::slice::from_ref(p), cell, netlist, spec)?.remove(0))
}

/// The replica of `cell` at `points` (one corner, the same netlist) in one
/// ngspice run: the models load once and the transient is repeated at each
/// temperature. The run's CPU time is shared out evenly between the points.
pub fn measure_chains(points: &[Point], cell: &str, netlist: &Path, spec: &crate::spec::Spec) -> Result<Vec<ChainMeasured>> {
    let Some(first) = points.first() else { bail!("no points") };
    let temps: Vec<String> = points.iter().map(|p| crate::paths::temp_tag(p.temp_c)).collect();
    let dir = run_folder(cell, &format!("{}_{}", first.corner, temps.join("-")), "chain")?;
    let plans: Vec<chain::ChainPlan> = points
        .iter()
        .map(|p| chain_plan(p, cell, netlist, &stimulus::file(cell), spec, &dir, CHAIN_MAX_STEP_S, CHAIN_RELTOL))
        .collect::<Result<_>>()?;
    if let Some(q) = plans.iter().find(|q| q.corner != plans[0].corner) {
        bail!("{cell}: the points of one run share their corner ({} {} C differs)", q.corner, q.temp_c);
    }
    let r = run::ngspice(&dir, &chain::deck_temps(&plans[0], &points.iter().map(|p| p.temp_c).collect::<Vec<_>>())?)?;
    let counts = r.time_points_each()?;
    if counts.len() != points.len() {
        bail!("{}: ngspice printed {} counts of time points for {} temperatures", r.log, counts.len(), points.len());
    }
    let cpu = r.cpu()? / points.len() as f64;
    let mut out = Vec::new();
    for (i, (p, pl)) in points.iter().zip(&plans).enumerate() {
        let file = dir.join(chain::wave_file(i));
        let text = std::fs::read_to_string(&file).with_context(|| format!("{}: the run wrote no waveforms", file.display()))?;
        let wave = chain::read_wave(&text, &file.display().to_string(), &chain::columns(pl), counts[i] as usize)?;
        let figures = chain::fold(&wave, pl)?;
        out.push(ChainMeasured { cell: cell.to_string(), corner: p.corner.clone(), temp_c: p.temp_c, figures, cpu_s: cpu, time_points: counts[i] });
    }
    Ok(out)
}

/// The replica's plan of `cell` at `p` with the stimulus file `stim_file`,
/// its netlist copied into `dir`.
#[allow(clippy::too_many_arguments)]
pub fn chain_plan(p: &Point, cell: &str, netlist: &Path, stim_file: &Path, spec: &crate::spec::Spec, dir: &Path, max_step_s: f64, reltol: f64) -> Result<chain::ChainPlan> {
    let entry = spec.cell(cell).with_context(|| format!("{}: the spec lists no cell {cell}", crate::paths::spec().display()))?;
    let pins = chain::CellPins::of_spec(spec, cell)?;
    let stim = stimulus::read(stim_file, entry, spec.energy.settle_cycles as usize)?;
    let kit = crate::kit::Kit::from_env()?;
    let want: Vec<String> = pins.roles().into_iter().map(|x| x.0).collect();
    let pin_order = prepare_netlist(netlist, cell, &want, spec.rc_style(&p.corner)?, dir)?;
    let mut expect = Vec::new();
    for k in 0..stimulus::STAGES {
        let mut per_out = Vec::new();
        for q in &pins.outputs {
            per_out.push((0..stim.cycles()).map(|n| entry.eval(q, &stim.vector(k, n))).collect::<Result<Vec<bool>>>()?);
        }
        expect.push(per_out);
    }
    // the FET part of the kit's library (the kit module writes it; the same models)
    let models = kit.fet_lib()?;
    Ok(chain::ChainPlan {
        title: format!("independent bench: chain replica of {cell} at {} {} C", p.corner, p.temp_c),
        models,
        corner: p.corner.clone(),
        temp_c: p.temp_c,
        netlist_file: "cell.spice".into(),
        pin_order,
        pins,
        stim,
        expect,
        clock: Clock::of_spec(spec),
        vpb_v: spec.power_clock.well_bias_v,
        max_step_s,
        reltol,
        track_frac: spec.swing.ecrl_track_frac,
        low_frac: spec.swing.ecrl_low_max_frac,
        half_frac: spec.liberty.delay_threshold_pct / 100.0,
    })
}

fn assemble(p: &Point, cell: &str, t: (Delays, MaxCap, MaxCap), constraints: Vec<Constraint>) -> Result<Measured> {
    let lef = crate::paths::lef();
    let text = std::fs::read_to_string(&lef).with_context(|| format!("{}: cannot read the LEF", lef.display()))?;
    let area_um2 = lef_area(&text, cell, &lef.display().to_string())?;
    Ok(Measured { cell: cell.to_string(), corner: p.corner.clone(), temp_c: p.temp_c, delays: t.0, max_cap_x: t.1, max_cap_x_n: t.2, constraints, area_um2 })
}

/// The bench's own Liberty figures, a line each (what `rotary sim resim` prints first).
pub fn describe(m: &Measured) -> Vec<String> {
    let mut v = Vec::new();
    let at = format!("{} {} {} C", m.cell, m.corner, m.temp_c);
    for l in &m.delays.loads {
        for (pin, a) in [("X", &l.x), ("X_N", &l.x_n)] {
            v.push(format!(
                "{at} {pin} at {} fF: cell_rise {:.4} ns, rise_transition {:.4} ns, cell_fall {:.4} ns, fall_transition {:.4} ns",
                l.load_ff, a.cell_rise, a.rise_transition, a.cell_fall, a.fall_transition
            ));
        }
    }
    v.push(format!("{at} capacitance: A {:.4} fF, A_N {:.4} fF, PC {:.4} fF", m.delays.cap_a_ff, m.delays.cap_a_n_ff, m.delays.cap_pc_ff));
    for (pin, mc) in [("X", &m.max_cap_x), ("X_N", &m.max_cap_x_n)] {
        match mc.fail_ff {
            None => v.push(format!("{at} {pin} max_capacitance {:.4} fF (every transition within max_transition up to the table's largest load)", mc.pass_ff)),
            Some(f) => v.push(format!("{at} {pin} max_capacitance {:.4} fF (passes; {:.4} fF fails)", mc.pass_ff, f)),
        }
    }
    for c in &m.constraints {
        v.push(format!("{at} {} {} {}: {:.4} ns (bisection interval {:.2} ps)", c.pin, c.check.timing_type(), c.sense.constraint(), c.ns, c.resolution_ns * 1e3));
    }
    v.push(format!("{at} area {:.4} um^2", m.area_um2));
    v
}

/// The replica's figures of one cell at one point, and what the run cost.
pub fn describe_chain(c: &ChainMeasured) -> String {
    let f = &c.figures;
    format!(
        "{} {} {} C chain: crest_high_v {:.5}, low_margin_v {:.5}, swing_v {:.5}, track_margin_v {:.5}, energy_fo1 {:.4} fJ/cycle, pc_to_x {:.4} ns ({:.1} s of ngspice CPU, {:.0} time points)",
        c.cell,
        c.corner,
        c.temp_c,
        f.crest_high_v,
        f.low_margin_v,
        f.swing_v,
        f.track_margin_v,
        f.energy_fo1_fj_per_cycle,
        f.pc_to_x_ns,
        c.cpu_s,
        c.time_points
    )
}

/// One cell at one point on its netlist.
#[derive(Debug, Clone)]
pub struct Target {
    pub cell: String,
    pub point: Point,
    pub netlist: PathBuf,
}

/// Measures the Liberty entries of `liberty` (each a cell the Liberty file of
/// its point holds) and the report figures of `chains`, at most `workers`
/// ngspice at a time (a Liberty target is two jobs: the tables with their
/// search, and the bisections; a chain is one). Prints a line per job. Every
/// job runs; the error, if any, names every failed one.
pub fn measure_all(liberty: &[Target], chains: &[Target], workers: usize) -> Result<(Vec<Measured>, Vec<ChainMeasured>)> {
    let spec = crate::spec::Spec::load()?;
    enum Out {
        T(Result<(Delays, MaxCap, MaxCap)>),
        C(Result<Vec<Constraint>>),
        H(Result<Vec<ChainMeasured>>),
    }
    // the longest first, so that the last jobs are short: the long chains (by
    // cycles x signal pins; 200 and more is the adder's), the bisections, the
    // other chains, the tables
    let weight = |t: &Target| -> usize {
        let e = spec.cell(&t.cell);
        let cycles = e.and_then(|e| stimulus::read(&stimulus::file(&t.cell), e, spec.energy.settle_cycles as usize).ok()).map_or(usize::MAX / 4, |s| s.cycles());
        let pins = e.map_or(1, |e| e.inputs.len() + e.outputs.len());
        cycles * pins
    };
    // a cell's chains at one corner (with the same netlist) are one run: the
    // models load once for its temperatures
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for (i, t) in chains.iter().enumerate() {
        match groups.iter_mut().find(|g| {
            let u = &chains[g[0]];
            u.cell == t.cell && u.netlist == t.netlist && u.point.corner == t.point.corner
        }) {
            Some(g) => g.push(i),
            None => groups.push(vec![i]),
        }
    }
    let gweight = |g: &Vec<usize>| -> usize { g.iter().map(|&i| weight(&chains[i])).sum() };
    let mut by_weight: Vec<usize> = (0..groups.len()).collect();
    by_weight.sort_by_key(|&i| std::cmp::Reverse(gweight(&groups[i])));
    let heavy = by_weight.len().min(by_weight.iter().filter(|&&i| gweight(&groups[i]) >= 200).count());
    let mut jobs: Vec<(usize, u8)> = Vec::new();
    jobs.extend(by_weight[..heavy].iter().map(|&i| (i, 2u8)));
    jobs.extend((0..liberty.len()).map(|i| (i, 1u8)));
    jobs.extend(by_weight[heavy..].iter().map(|&i| (i, 2u8)));
    jobs.extend((0..liberty.len()).map(|i| (i, 0u8)));
    let next = std::sync::atomic::AtomicUsize::new(0);
    let outs: std::sync::Mutex<Vec<Option<Out>>> = std::sync::Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..workers.max(1) {
            s.spawn(|| loop {
                let j = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(&(i, kind)) = jobs.get(j) else { break };
                let o = match kind {
                    0 | 1 => {
                        let t = &liberty[i];
                        let name = ["tables", "constraints"][kind as usize];
                        println!("indep: {} {} {}C {name} ({} of {})", t.cell, t.point.corner, t.point.temp_c, j + 1, jobs.len());
                        if kind == 0 {
                            Out::T(measure_tables(&t.point, &t.cell, &t.netlist, &spec))
                        } else {
                            Out::C(measure_constraints(&t.point, &t.cell, &t.netlist, &spec))
                        }
                    }
                    _ => {
                        let g = &groups[i];
                        let t = &chains[g[0]];
                        let pts: Vec<Point> = g.iter().map(|&k| chains[k].point.clone()).collect();
                        let temps: Vec<String> = pts.iter().map(|p| p.temp_c.to_string()).collect();
                        println!("indep: {} {} {} C chain ({} of {})", t.cell, t.point.corner, temps.join(", "), j + 1, jobs.len());
                        Out::H(measure_chains(&pts, &t.cell, &t.netlist, &spec))
                    }
                };
                outs.lock().unwrap()[j] = Some(o);
            });
        }
    });
    let outs = outs.into_inner().unwrap();
    let mut failed = Vec::new();
    let at = |t: &Target, e: anyhow::Error| format!("{} at {} {} C: {e:#}", t.cell, t.point.corner, t.point.temp_c);
    let mut tables: Vec<Option<(Delays, MaxCap, MaxCap)>> = (0..liberty.len()).map(|_| None).collect();
    let mut cons: Vec<Option<Vec<Constraint>>> = (0..liberty.len()).map(|_| None).collect();
    let mut runs: Vec<Option<ChainMeasured>> = (0..chains.len()).map(|_| None).collect();
    for ((i, _), o) in jobs.iter().zip(outs) {
        match o {
            Some(Out::T(Ok(x))) => tables[*i] = Some(x),
            Some(Out::C(Ok(x))) => cons[*i] = Some(x),
            Some(Out::H(Ok(x))) => {
                for (&k, m) in groups[*i].iter().zip(x) {
                    runs[k] = Some(m);
                }
            }
            Some(Out::T(Err(e))) | Some(Out::C(Err(e))) => failed.push(at(&liberty[*i], e)),
            Some(Out::H(Err(e))) => {
                // one run for the group: name every temperature it held
                let t = &chains[groups[*i][0]];
                let temps: Vec<String> = groups[*i].iter().map(|&k| chains[k].point.temp_c.to_string()).collect();
                failed.push(format!("{} at {} {} C (one run): {e:#}", t.cell, t.point.corner, temps.join(", ")))
            }
            None => failed.push(format!("job {i} did not run")),
        }
    }
    if !failed.is_empty() {
        bail!("the independent bench failed {} of {} runs:\n{}", failed.len(), jobs.len(), failed.join("\n"));
    }
    let mut lib = Vec::new();
    for (i, t) in liberty.iter().enumerate() {
        let (tb, c) = (tables[i].take().ok_or_else(|| anyhow!("no tables run"))?, cons[i].take().ok_or_else(|| anyhow!("no constraints run"))?);
        lib.push(assemble(&t.point, &t.cell, tb, c)?);
    }
    Ok((lib, runs.into_iter().map(|r| r.ok_or_else(|| anyhow!("no chain run"))).collect::<Result<_>>()?))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "rs_ecrl_buf_1";

    fn roles() -> deck::Roles {
        super::roles(&crate::spec::Spec::load().unwrap(), CELL).unwrap()
    }

    #[test]
    fn pins_come_from_the_spec() {
        let r = roles();
        assert_eq!((r.a.as_str(), r.a_n.as_str(), r.x.as_str(), r.x_n.as_str()), ("A", "A_N", "X", "X_N"));
        assert_eq!((r.pc.as_str(), r.vpb.as_str(), r.gnd.as_str()), ("PC", "VPB", "VGND"));
        assert!(super::roles(&crate::spec::Spec::load().unwrap(), "rs_ecrl_and2_1").is_err());
    }

    #[test]
    fn the_liberty_cells_are_the_files_logic_cells() {
        let spec = crate::spec::Spec::load().unwrap();
        let lib = liberty::parse("library (l) { cell (rs_tap_1) { area : 1; } cell (rs_ecrl_buf_1) { area : 2; } cell (rs_ecrl_xor2_1) { area : 3; } cell (nothing) { } }").unwrap();
        assert_eq!(liberty_cells(&lib, &spec), ["rs_ecrl_buf_1", "rs_ecrl_xor2_1"]);
    }

    #[test]
    fn netlist_is_checked_and_copied_without_its_end() {
        let dir = std::env::temp_dir().join(format!("rotary-indep-net-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("in.spice");
        let good = "* c extracted by Magic from c.gds with style ngspice(), capacitance only\n\
                    .subckt rs_ecrl_buf_1 A A_N X\n+ X_N PC VPB VGND\nX0 a b c d e\n.ends\n.end\n";
        std::fs::write(&f, good).unwrap();
        let pins = prepare_netlist(&f, CELL, &role_pins(&roles()), "ngspice()", &dir).unwrap();
        assert_eq!(pins, ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"]);
        let copy = std::fs::read_to_string(dir.join("cell.spice")).unwrap();
        assert!(copy.contains(".ends") && !copy.lines().any(|l| l.trim() == ".end"));
        // the wrong style, a missing pin, no such subckt: errors naming the file
        let e = prepare_netlist(&f, CELL, &role_pins(&roles()), "ngspice(hrhc)", &dir).unwrap_err();
        assert!(format!("{e:#}").contains("in.spice") && format!("{e:#}").contains("hrhc"), "{e:#}");
        std::fs::write(&f, ".subckt rs_ecrl_buf_1 A A_N X PC VPB VGND\n.ends\n").unwrap();
        assert!(format!("{:#}", prepare_netlist(&f, CELL, &role_pins(&roles()), "x", &dir).unwrap_err()).contains("needs exactly"));
        std::fs::write(&f, ".subckt other A\n.ends\n").unwrap();
        assert!(format!("{:#}", prepare_netlist(&f, CELL, &role_pins(&roles()), "x", &dir).unwrap_err()).contains("no .subckt rs_ecrl_buf_1"));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn area_from_the_macro_size() {
        let lef = "SITE s\n  SIZE 0.34 BY 8.16 ;\nEND s\nMACRO other\n  SIZE 1 BY 8.16 ;\nEND other\nMACRO rs_ecrl_buf_1\n  CLASS CORE ;\n  SIZE 2.38 BY 8.16 ;\nEND rs_ecrl_buf_1\n";
        assert!((lef_area(lef, CELL, "f").unwrap() - 2.38 * 8.16).abs() < 1e-12);
        assert!(lef_area("MACRO rs_ecrl_buf_1\nEND rs_ecrl_buf_1\n", CELL, "f.lef").unwrap_err().to_string().contains("f.lef"));
    }

    fn results(v: &[(String, f64)]) -> run::Results {
        run::Results { values: v.iter().cloned().collect(), log: "synthetic.log".into(), usage: vec![], cpu_s: None }
    }

    /// A five-cycle pattern of its own for the fold tests: X high in cycles 1
    /// and 2, X_N in 3 and 4.
    const DATA5: [bool; 5] = [false, true, true, false, false];

    /// The worst over the cycles is kept whichever cycle holds it: the first
    /// at one load and the last at the other (keeping the first or the last
    /// cycle, or the least, fails one of them).
    #[test]
    fn tables_keep_the_worst_cycle_in_both_orders() {
        let c = Clock { period_s: 1.0 / 13.56e6, amp_v: 1.8 };
        let mut v = Vec::new();
        for li in 0..2 {
            for n in 1..5 {
                let k = |m: &str| format!("l{li}_c{n}_{m}");
                // load 0: the first cycle of each output is the slow one; load 1: the last
                let slow = if li == 0 { n == 1 || n == 3 } else { n == 2 || n == 4 };
                v.push((k("cr"), if slow { 1.5e-9 } else { 0.5e-9 }));
                v.push((k("cf"), if slow { 0.2e-9 } else { 0.1e-9 }));
                v.push((k("r58"), if slow { 8.0e-9 } else { 7.0e-9 }));
                v.push((k("f85"), if slow { 9.0e-9 } else { 7.5e-9 }));
                v.push((k("qi"), if slow { 2.7e-15 } else { 1.8e-15 }));
                v.push((k("qp"), 18e-15));
            }
        }
        let d = fold_tables(&results(&v), &[0.5, 20.0], &DATA5, &c).unwrap();
        for l in &d.loads {
            for a in [&l.x, &l.x_n] {
                assert!((a.cell_rise - 1.5).abs() < 1e-9 && (a.cell_fall - 0.2).abs() < 1e-9, "{} fF: {a:?}", l.load_ff);
                assert!((a.rise_transition - 16.0).abs() < 1e-9 && (a.fall_transition - 18.0).abs() < 1e-9, "{} fF: {a:?}", l.load_ff);
            }
            assert!((l.x_best.cell_rise - 0.5).abs() < 1e-9 && (l.x_n_best.cell_rise - 0.5).abs() < 1e-9);
        }
        assert!((d.cap_a_ff - 1.5).abs() < 1e-9 && (d.cap_a_n_ff - 1.5).abs() < 1e-9);
    }

    #[test]
    fn the_pattern_holds_every_triple_of_bits() {
        let w: std::collections::BTreeSet<(bool, bool, bool)> = (2..DATA.len() - 1).map(|n| (DATA[n - 1], DATA[n], DATA[n + 1])).collect();
        assert_eq!(w.len(), 8, "{DATA:?}");
    }

    #[test]
    fn tables_keep_the_worst_history_and_the_best_for_the_plants() {
        let c = Clock { period_s: 1.0 / 13.56e6, amp_v: 1.8 };
        let mut v = Vec::new();
        for li in 0..2 {
            for n in 1..5 {
                // cycles 2 and 4 repeat their datum: faster rise from the residual level
                let after_low = n % 2 == 1;
                let k = |m: &str| format!("l{li}_c{n}_{m}");
                v.push((k("cr"), if after_low { 1.3e-9 } else { 0.56e-9 }));
                v.push((k("cf"), 0.067e-9));
                v.push((k("r58"), 7.0e-9));
                v.push((k("f85"), 7.6e-9));
                v.push((k("qi"), 1.8e-15 * (1.0 + li as f64 * 0.1)));
                v.push((k("qp"), 18e-15 * n as f64));
            }
        }
        let r = results(&v);
        let d = fold_tables(&r, &[0.5, 20.0], &DATA5, &c).unwrap();
        let l = &d.loads[0];
        assert!((l.x.cell_rise - 1.3).abs() < 1e-9 && (l.x_best.cell_rise - 0.56).abs() < 1e-9);
        assert!((l.x_n.rise_transition - 14.0).abs() < 1e-9 && (l.x.fall_transition - 15.2).abs() < 1e-9);
        // input charge: the largest over cycles and loads; PC's at the lightest load
        assert!((d.cap_a_ff - 1.1).abs() < 1e-9 && (d.cap_a_least_ff - 1.0).abs() < 1e-9);
        assert!((d.cap_pc_ff - 40.0).abs() < 1e-9 && (d.cap_pc_least_ff - 10.0).abs() < 1e-9);
        // a fall measured past T/2 belongs to the next cycle: refused, and said so
        let mut bad = v.clone();
        bad.iter_mut().find(|(k, _)| k == "l1_c3_cf").unwrap().1 = 40e-9;
        let e = fold_tables(&results(&bad), &[0.5, 20.0], &DATA5, &c).unwrap_err();
        assert!(format!("{e:#}").contains("X_N at 20 fF") && format!("{e:#}").contains("synthetic.log"), "{e:#}");
        // a missing result is an error
        let short: Vec<_> = v.iter().filter(|(k, _)| k != "l0_c2_r58").cloned().collect();
        assert!(fold_tables(&results(&short), &[0.5, 20.0], &DATA5, &c).is_err());
    }

    /// The parts every plan shares, for the fold tests (no deck is run).
    fn test_common(title: &str, clock: Clock) -> deck::Common {
        deck::Common {
            title: title.into(),
            models: "m".into(),
            corner: "tt".into(),
            temp_c: 27,
            cell: CELL.into(),
            netlist_file: "cell.spice".into(),
            pins: vec![],
            roles: roles(),
            clock,
            vpb_v: 1.8,
            reltol: RELTOL,
        }
    }

    #[test]
    fn constraints_keep_the_larger_load_and_refuse_a_broken_bracket() {
        let c = Clock { period_s: 1.0 / 13.56e6, amp_v: 1.8 };
        let plan = deck::ConstraintPlan {
            common: test_common("t", c),
            experiments: data::experiments(&c),
            loads_ff: vec![0.5, 20.0],
            max_step_s: 50e-12,
            high_frac: 0.9,
            low_frac: 0.1,
            max_steps: 18,
            rel_width: 1e-3,
            abs_width_s: 1e-12,
        };
        let mut v = Vec::new();
        for (i, x) in plan.experiments.iter().enumerate() {
            for li in 0..2 {
                let k = format!("{}_l{li}", x.key());
                // the larger (-1 ns) at 20 fF in every other experiment, at 0.5 fF in the rest:
                // keeping the first or the last load, or the smaller, fails half of them
                let larger_here = (li == 1) == (i % 2 == 0);
                v.push((k.clone(), if larger_here { -1e-9 } else { -2e-9 }));
                v.push((format!("{k}_w"), 1e-12));
                v.push((format!("{k}_p"), 1.0));
                v.push((format!("{k}_f"), 0.0));
                v.push((format!("{k}_n"), 17.0));
            }
        }
        let got = fold_constraints(&results(&v), &plan).unwrap();
        assert_eq!(got.len(), 8);
        assert!(got.iter().all(|c| (c.ns + 1.0).abs() < 1e-12 && c.per_load_ns.len() == 2));
        // the failing end passed: the run is void, and the message says which
        let mut bad = v.clone();
        bad.iter_mut().find(|(k, _)| k == "ho_an_f_l1_f").unwrap().1 = 1.0;
        let e = format!("{:#}", fold_constraints(&results(&bad), &plan).unwrap_err());
        assert!(e.contains("A_N hold_rising fall_constraint at 20 fF is not bracketed"), "{e}");
    }

    fn delays(f20: f64) -> Delays {
        let a = |tr: f64| Arcs { cell_rise: 1.0, rise_transition: 10.0, cell_fall: 0.1, fall_transition: tr };
        let l = |load: f64, tr: f64| AtLoad { load_ff: load, x: a(tr), x_n: a(tr - 0.5), x_best: a(tr), x_n_best: a(tr - 0.5) };
        Delays {
            loads: vec![l(0.5, 15.0), l(4.0, 17.0), l(8.0, 19.0), l(20.0, f20)],
            cap_a_ff: 1.0,
            cap_a_n_ff: 1.0,
            cap_pc_ff: 10.0,
            cap_a_least_ff: 1.0,
            cap_a_n_least_ff: 1.0,
            cap_pc_least_ff: 10.0,
        }
    }

    #[test]
    fn max_capacitance_is_the_top_load_or_a_bracket_at_and_past_the_limit() {
        // on the limit at 20 fF: met, no search
        assert_eq!(max_cap_start(&delays(20.0), true, 20.0, 20.0).unwrap().unwrap(), MaxCap { pass_ff: 20.0, fail_ff: None });
        // just past it: the bracket between the last passing and the first failing load
        let b = max_cap_start(&delays(20.0001), true, 20.0, 20.0).unwrap().unwrap_err();
        assert_eq!((b.pass_ff, b.fail_ff), (8.0, 20.0));
        assert!(b.f_pass <= 0.0 && b.f_fail > 0.0);
        // X_N is half a ns faster here: still within at 20.4
        assert!(max_cap_start(&delays(20.4), false, 20.0, 20.0).unwrap().is_ok());
        // past the limit at the smallest load: an error; a delay run that stops short of the table
        let mut d = delays(30.0);
        for l in &mut d.loads {
            l.x.fall_transition = 25.0;
        }
        assert!(max_cap_start(&d, true, 20.0, 20.0).is_err());
        assert!(max_cap_start(&delays(15.0), true, 20.0, 14.0).is_err());
    }
}

//! Every command takes `--cell C`; without it, it acts on every drawn cell it
//! applies to (the chain and its report need logic: the tap is left out, and
//! named alone it is refused with the reason). A bad name is refused before
//! anything runs. A failure of one cell leaves the others' runs and reports
//! in place; the command fails at the end, naming every failed cell.
//! `rotary sim chain [--corner tt --temp 27 | --corners ff,sf,fs] [--netlist p] [--verilog model.v]`:
//! the 4-stage chain at one point (or, without --corner/--temp, at every CI
//! point): every output pair of every stage compared cycle by cycle with the
//! spec's function (and the first output with the Verilog model where the cell
//! has one), the swing judged against spec [swing] (levels at the crest,
//! tracking to the end of hold; UNMET.md may list it).
//! `rotary sim report`: the chain at every CI point, the energy bench
//! (below) and the layout figures, reports/<cell>.json and .md.
//! `rotary sim energy [--corner tt --temp 27] [--rise-ns 0.1,1.0] [--max-step-ps 300]`: the energy bench alone
//! (bench/energy.rs, docs/energy.md): ours under the comparison load (FO4) on
//! the sine at every CI point and on each trapezoid of spec
//! [energy].rise_time_sweep_ns at the comparison point, and the kit cell of
//! the same function at every CI point; prints the figures, writes no report.
//! `rotary sim parasitics`: the layout figures alone (area, wiring capacitance
//! at tt; bench/parasitics.rs) into the report, keeping its chain figures.
//! `rotary sim resim [--corner tt --temp 27] [--netlist p] [--liberty f.lib] [--report r.json]`:
//! the independent bench (src/indep) at one point, compared with the Liberty file
//! and the report.
//! `rotary sim plan`: writes the chain's stimulus, tests/cases/sim/<cell>_chain.txt.
use crate::bench::{self, check, Point};
use anyhow::{bail, Context, Result};
use clap::{Args, Subcommand};
use std::path::PathBuf;

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// The 4-stage chain at one point (--corner and --temp), at every temperature
    /// of some corners (--corners), or at every CI point (neither), compared
    /// cycle by cycle with the spec's function (and the Verilog model where the cell has one).
    Chain(ChainArgs),
    /// The chain and the energy bench at every CI point and the layout figures: reports/<cell>.json and reports/<cell>.md.
    Report(CellArg),
    /// The layout figures (area, wiring capacitance of the signal nets at tt) into
    /// reports/<cell>.json and .md, keeping the chain's figures; for a cell with no chain report too.
    Parasitics(CellArg),
    /// The independent bench (src/indep) at one point, compared with the Liberty file and the report.
    Resim(ResimArgs),
    /// The chain's stimulus, designed again: tests/cases/sim/<cell>_chain.txt.
    Plan(CellArg),
    /// The energy bench alone (docs/energy.md): ours (FO4) on the sine at every CI point and against
    /// ramp time, and the kit cell of the same function at every CI point; prints, writes no report.
    Energy(EnergyArgs),
    /// The energy table of docs/energy.md and its plot docs/energy_ramp.svg, from every drawn logic cell's committed report.
    EnergyDocs,
}

#[derive(Debug, Args)]
pub struct EnergyArgs {
    #[command(flatten)]
    pub c: CellArg,
    /// One CI point's corner (with --temp; default: every CI point).
    #[arg(long)]
    pub corner: Option<String>,
    /// One CI point's temperature in whole degrees C (with --corner).
    #[arg(long, allow_negative_numbers = true)]
    pub temp: Option<i32>,
    /// Only these ramp times of spec [energy].rise_time_sweep_ns, comma-separated (default: every one).
    #[arg(long, value_name = "NS1,NS2")]
    pub rise_ns: Option<String>,
    /// The largest transient step in ps (default: the bench's, bench::energy::MAX_STEP_S); for a
    /// study of the step (docs/energy.md, "The energy bench").
    #[arg(long, value_name = "PS")]
    pub max_step_ps: Option<f64>,
}

#[derive(Debug, Args)]
pub struct CellArg {
    /// The cell (default: every drawn cell the command applies to).
    #[arg(long, value_name = "NAME")]
    pub cell: Option<String>,
}

/// One point and the netlist simulated there.
#[derive(Debug, Args)]
pub struct PointArgs {
    /// Process corner (chain: of one point, with --temp; resim: default tt).
    #[arg(long)]
    pub corner: Option<String>,
    /// Temperature in whole degrees C (chain: with --corner; resim: default 27).
    #[arg(long, allow_negative_numbers = true)]
    pub temp: Option<i32>,
    /// The cell netlist (default: build/pex/<corner>/<cell>.spice, extracted when missing or stale); with --cell only.
    #[arg(long, value_name = "FILE")]
    pub netlist: Option<PathBuf>,
}

#[derive(Debug, Args)]
pub struct ChainArgs {
    #[command(flatten)]
    pub c: CellArg,
    #[command(flatten)]
    pub p: PointArgs,
    /// Corners, comma-separated, each at every temperature of the spec (e.g. ff,sf,fs).
    #[arg(long, value_name = "C1,C2")]
    pub corners: Option<String>,
    /// The Verilog model to compare with (default: verilog/<cell>.v).
    #[arg(long, value_name = "FILE")]
    pub verilog: Option<PathBuf>,
}

#[derive(Debug, Args)]
pub struct ResimArgs {
    #[command(flatten)]
    pub c: CellArg,
    #[command(flatten)]
    pub p: PointArgs,
    /// The Liberty file to compare with (default: the committed one of the point).
    #[arg(long, value_name = "FILE")]
    pub liberty: Option<PathBuf>,
    /// The report to compare with (default: reports/<cell>.json).
    #[arg(long, value_name = "FILE")]
    pub report: Option<PathBuf>,
}

pub fn run(cmd: Cmd) -> Result<()> {
    if let Cmd::EnergyDocs = cmd {
        // every drawn logic cell at once: the page holds them all
        let spec = crate::spec::Spec::load()?;
        let cells: Vec<String> = crate::library::drawn_logic(&spec).into_iter().map(|c| c.name.clone()).collect();
        let docs = crate::paths::root().join("docs");
        bench::energy_docs::write(&cells, &docs)?;
        println!("sim: wrote {} and {} from the reports of {}", docs.join("energy.md").display(), docs.join(bench::energy_docs::SVG_NAME).display(), cells.join(", "));
        return Ok(());
    }
    let name = match &cmd {
        Cmd::Chain(a) => &a.c,
        Cmd::Report(a) => a,
        Cmd::Parasitics(a) => a,
        Cmd::Resim(a) => &a.c,
        Cmd::Plan(a) => a,
        Cmd::Energy(a) => &a.c,
        Cmd::EnergyDocs => unreachable!("handled above"),
    }
    .cell
    .clone();
    let spec = crate::spec::Spec::load()?;
    // the cells are known before anything runs or is written
    let what = match &cmd {
        Cmd::Chain(_) => "the chain bench",
        Cmd::Report(_) => "the chain report",
        Cmd::Parasitics(_) => "the layout figures (signal nets' wiring capacitance)",
        Cmd::Resim(_) => "the independent bench",
        Cmd::Plan(_) => "the chain's stimulus",
        Cmd::Energy(_) => "the energy bench",
        Cmd::EnergyDocs => unreachable!("handled above"),
    };
    // the layout figures are the signal nets' wiring capacitances and the
    // area: the tap has no signal nets, and its area is its LEF's SIZE
    let cells: Vec<crate::spec::CellEntry> = crate::library::select_logic(&spec, name.as_deref(), what)?.into_iter().cloned().collect();
    let netlist_given = match &cmd {
        Cmd::Chain(o) => o.p.netlist.is_some(),
        Cmd::Resim(o) => o.p.netlist.is_some(),
        _ => false,
    };
    if netlist_given && name.is_none() {
        bail!("rotary sim: --netlist names one cell's netlist: give --cell too");
    }
    if name.is_none() {
        for c in crate::library::drawn(&spec).into_iter().filter(|c| !cells.iter().any(|x| x.name == c.name)) {
            println!("sim: {}: not for {what}: it is a cell of kind {} (no logic); left out", c.name, c.kind);
        }
    }
    let mut failed = Vec::new();
    for c in &cells {
        if cells.len() > 1 {
            println!("== sim: {} ({what})", c.name);
        }
        if let Err(e) = run_cell(&cmd, c, &spec) {
            println!("FAIL sim: {}: {e:#}", c.name);
            failed.push(format!("{}: {e:#}", c.name));
        }
    }
    if !failed.is_empty() {
        bail!("{what} failed for {} of {} cell(s):\n{}", failed.len(), cells.len(), failed.join("\n"));
    }
    Ok(())
}

/// The points of `sim chain`: one (--corner and --temp), every temperature
/// of some corners (--corners), or every CI point.
fn chain_points(o: &ChainArgs, spec: &crate::spec::Spec) -> Result<Vec<Point>> {
    Ok(match (&o.p.corner, o.p.temp, &o.corners) {
        (Some(c), Some(t), None) => {
            spec.rc_style(c)?;
            vec![Point { corner: c.clone(), temp_c: t }]
        }
        (None, None, None) => spec.ci_points(),
        // e.g. --corners ff,sf,fs: each at every temperature of the spec
        (None, None, Some(cs)) => {
            let mut v = Vec::new();
            for c in cs.split(',') {
                spec.rc_style(c)?;
                for t in &spec.corners.temperatures_c {
                    v.push(Point { corner: c.to_string(), temp_c: *t });
                }
            }
            v
        }
        _ => bail!("rotary sim chain: give both --corner and --temp, or --corners a,b, or none (every CI point)"),
    })
}

/// The chain of `cell` at `pts`: every output pair against the spec's
/// function, the first output against the Verilog model where the cell has
/// one, the swing judged. Prints a line per point; an error names the misses.
pub fn chain_cell(cell: &crate::spec::CellEntry, pts: &[Point], netlist: Option<PathBuf>, verilog: Option<PathBuf>, tag: &str) -> Result<Vec<bench::chain::ChainResult>> {
    let spec = crate::spec::Spec::load()?;
    let name = &cell.name;
    if netlist.is_none() {
        for c in pts.iter().map(|p| p.corner.as_str()).collect::<std::collections::BTreeSet<_>>() {
            bench::ensure_pex(name, c)?;
        }
    }
    let mut dut = bench::Dut::cell(&spec, name)?;
    dut.netlist = netlist;
    // the Verilog model: a released cell has one (its Liberty and Verilog views)
    let model = match verilog {
        Some(m) => Some(m),
        None if crate::charz::released(cell) => Some(crate::paths::verilog(name)),
        None => None,
    };
    let runs = bench::run_points(&dut, pts, tag)?;
    let mut failed = Vec::new();
    let mut swing_misses = Vec::new();
    for r in &runs {
        let at = format!("{} {} {}C", name, r.params.models.corner, r.params.temp_c);
        let (ch, cl) = r.crest_worst();
        let sw = r.swing(&spec.swing);
        if !sw.met() {
            swing_misses.push(format!("{at}: {}", sw.detail()));
        }
        println!(
            "sim: {at}: at the crest high {ch:.4} V, low {cl:.4} V, swing {:.4} V; tracking margin {:.4} V; {}",
            ch - cl,
            r.track_worst(),
            sw.detail()
        );
        match bench::report::Figures::of(r, &spec.swing) {
            Ok(f) => println!("sim: {at}: energy FO1 {:.4} fJ/cycle, pc_to_x {:.4} ns", f.energy_fo1_fj_per_cycle, f.pc_to_x_ns),
            Err(e) => println!("sim: {at}: no timing figures: {e:#}"),
        }
        let misses = r.function_misses();
        let copies = r.checked.len();
        match misses.first() {
            None => println!(
                "PASS sim: {at}: every output pair of {copies} copies agrees with the spec's function over {} cycles",
                r.params.plan.cycles()
            ),
            Some(m) => {
                println!("FAIL sim: {at}: {} reads differ from the spec's function; the first: {m}", misses.len());
                failed.push(format!("{at}: {} reads differ from the spec's function, the first: {m}", misses.len()));
            }
        }
        if let Some(model) = &model {
            let dir = crate::paths::run_dir("bench", &format!("verilog_{tag}_{name}_{}_{}", r.params.models.corner, crate::paths::temp_tag(r.params.temp_c)))?;
            let bits: Vec<u8> = (0..r.params.plan.cycles()).map(|n| r.params.plan.bit(0, 0, n)).collect();
            let v = bench::verilog::run(model, name, &spec.sdc.ecrl_clocks, spec.sdc.clock_period_ns, &bits, &dir)?;
            match check::compare(&r.first_output_logic(), &v) {
                Ok(()) => println!("PASS sim: {at}: chain agrees with the Verilog model over {} cycles x 4 stages", bits.len()),
                Err(d) => {
                    println!("FAIL sim: {at}: {d}");
                    failed.push(format!("{at}: {d}"));
                }
            }
        }
    }
    if !swing_misses.is_empty() {
        println!("sim: swing missed: {}", swing_misses.join("; "));
    }
    crate::unmet::judge(&bench::swing_figure(name, &runs, &spec.swing)?)?;
    if !failed.is_empty() {
        bail!("the chain of {name} fails: {}", failed.join("; "));
    }
    Ok(runs)
}

/// The energy bench of `cell` at `pts` (docs/energy.md), a line per figure:
/// ours and the kit cell's at each point with their ratio, and ours against
/// ramp time with each step's change.
pub fn energy_cell(cell: &crate::spec::CellEntry, pts: &[Point], ramps_ns: &[f64], max_step_s: f64) -> Result<bench::energy::CellEnergy> {
    let e = bench::energy::measure_cell(cell, pts, ramps_ns, max_step_s)?;
    for m in e.fo4.iter().chain(&e.kit) {
        println!("sim: energy {}", m.describe());
    }
    for p in pts {
        if let (Some(o), Some(k)) = (e.fo4_at(p), e.kit_at(p)) {
            println!("sim: energy {} {} {} C: kit / ours = {:.4}", cell.name, p.corner, p.temp_c, k.per_cycle_j() / o.per_cycle_j());
        }
    }
    let mut last: Option<f64> = None;
    for (r, m) in &e.ramp {
        let en = m.per_cycle_j() * 1e15;
        let step = last.map(|l| format!(" ({:+.4} fJ/cycle from the shorter ramp)", en - l)).unwrap_or_default();
        println!("sim: energy {} FO4 against ramp time at {} {} C: {r} ns {en:.4} fJ/cycle{step}", cell.name, e.comparison_point.corner, e.comparison_point.temp_c);
        last = Some(en);
    }
    if let Some(c) = e.cpu_s {
        println!("sim: energy {}: {c:.1} CPU-s of ngspice in {} runs", cell.name, e.runs);
    }
    Ok(e)
}

fn run_cell(cmd: &Cmd, cell: &crate::spec::CellEntry, spec: &crate::spec::Spec) -> Result<()> {
    let cell_name = cell.name.clone();
    let cell_name = &cell_name;
    match cmd {
        Cmd::Chain(o) => {
            let pts = chain_points(o, spec)?;
            chain_cell(cell, &pts, o.p.netlist.clone(), o.verilog.clone(), "chain")?;
            Ok(())
        }
        Cmd::Plan(_) => {
            let p = bench::stimulus::design(cell, spec.energy.settle_cycles as usize)?;
            let path = bench::stimulus::plan_file(cell_name);
            crate::paths::write_atomic(&path, bench::stimulus::render(&p))?;
            println!("sim: wrote {} ({} cycles, window {}..{})", path.display(), p.cycles(), p.window.0, p.window.1);
            Ok(())
        }
        Cmd::Report(_) => {
            let pts = spec.ci_points();
            let runs = chain_cell(cell, &pts, None, None, "report")?;
            let energy = energy_cell(cell, &pts, &spec.energy.rise_time_sweep_ns, bench::energy::MAX_STEP_S)?;
            let figs: Vec<_> = runs.iter().map(|r| bench::report::Figures::of(r, &spec.swing).and_then(|f| f.with_energy(&energy))).collect::<Result<_>>()?;
            let ramp = bench::report::Ramp::of(&energy);
            let layout = bench::parasitics::measure_cell(cell_name)?;
            let md = bench::report::markdown(cell_name, &runs, &figs, Some(&ramp), &spec.swing)?;
            let md = bench::parasitics::splice_markdown(&md, &bench::parasitics::markdown_section(&layout));
            bench::report::write_atomic(&crate::paths::report_json(cell_name), &bench::report::json(cell_name, &figs, Some(&ramp), Some(&layout)))?;
            bench::report::write_atomic(&crate::paths::report_md(cell_name), &md)?;
            println!("sim: wrote {} and {}", crate::paths::report_json(cell_name).display(), crate::paths::report_md(cell_name).display());
            Ok(())
        }
        Cmd::Energy(o) => {
            let step = match o.max_step_ps {
                Some(ps) if ps > 0.0 && ps.is_finite() => ps * 1e-12,
                Some(ps) => bail!("rotary sim energy: --max-step-ps {ps}: give a step longer than 0 ps"),
                None => bench::energy::MAX_STEP_S,
            };
            let pts = match (&o.corner, o.temp) {
                (None, None) => spec.ci_points(),
                (Some(c), Some(t)) if spec.ci_points().contains(&Point { corner: c.clone(), temp_c: t }) => vec![Point { corner: c.clone(), temp_c: t }],
                (Some(c), Some(t)) => bail!("rotary sim energy: {c} {t} C is not a CI point of the spec"),
                _ => bail!("rotary sim energy: give both --corner and --temp, or neither (every CI point)"),
            };
            let sweep = &spec.energy.rise_time_sweep_ns;
            let ramps: Vec<f64> = match &o.rise_ns {
                None => sweep.clone(),
                Some(list) => list
                    .split(',')
                    .map(|x| match x.trim().parse::<f64>() {
                        Ok(r) if sweep.contains(&r) => Ok(r),
                        _ => bail!("rotary sim energy: --rise-ns {x}: not a ramp time of spec [energy].rise_time_sweep_ns {sweep:?}"),
                    })
                    .collect::<Result<_>>()?,
            };
            energy_cell(cell, &pts, &ramps, step)?;
            Ok(())
        }
        Cmd::EnergyDocs => bail!("rotary sim energy-docs acts on every drawn logic cell at once, not on {cell_name}"),
        Cmd::Parasitics(_) => {
            let layout = bench::parasitics::measure_cell(cell_name)?;
            for l in bench::parasitics::describe(&layout) {
                println!("sim: parasitics {l}");
            }
            bench::parasitics::write_reports(&layout)?;
            println!("sim: wrote the layout figures into {} and {}", crate::paths::report_json(cell_name).display(), crate::paths::report_md(cell_name).display());
            Ok(())
        }
        Cmd::Resim(o) => {
            let cell = cell_name.clone();
            // the independent bench (src/indep) at one point: every Liberty entry
            // type of the cell, when the Liberty file (--liberty, default the
            // committed file of the point) holds it, and every figure of the report
            // (--report, default reports/<cell>.json) within spec
            // [tolerance].independent_sim_rel; a missing file is an error
            let corner = o.p.corner.clone().unwrap_or_else(|| "tt".into());
            let temp_c: i32 = o.p.temp.unwrap_or(27);
            spec.rc_style(&corner)?;
            let pt = crate::indep::Point { corner: corner.clone(), temp_c };
            let lib_path = o.liberty.clone().unwrap_or_else(|| crate::paths::liberty(&corner, temp_c));
            let rep_path = o.report.clone().unwrap_or_else(|| crate::paths::report_json(&cell));
            for f in [&lib_path, &rep_path] {
                if !f.is_file() {
                    bail!("{}: missing; the independent bench compares this file (make liberty / make report write them)", f.display());
                }
            }
            let lib = crate::indep::liberty::read(&lib_path)?;
            let in_lib = crate::indep::liberty_cells(&lib, spec).contains(&cell);
            if !in_lib {
                println!("sim: resim {} holds no entry of {cell}: the report alone is compared", lib_path.display());
            }
            let netlist = match o.p.netlist.clone() {
                Some(n) => n,
                None => bench::ensure_pex(&cell, &corner)?,
            };
            let target = crate::indep::Target { cell: cell.clone(), point: pt, netlist };
            let lib_targets: Vec<crate::indep::Target> = if in_lib { vec![target.clone()] } else { vec![] };
            let (lm, cm) = crate::indep::measure_all(&lib_targets, std::slice::from_ref(&target), crate::indep::workers())?;
            let rel = spec.tolerance.independent_sim_rel;
            let mut pairs = Vec::new();
            for m in &lm {
                for l in crate::indep::describe(m) {
                    println!("sim: resim {l}");
                }
                let roles = crate::indep::roles(spec, &cell)?;
                pairs.extend(crate::indep::compare::liberty_pairs(&lib, &cell, &roles, m).with_context(|| format!("{}", lib_path.display()))?);
            }
            let rep = crate::indep::compare::read_report(&rep_path)?;
            for c in &cm {
                println!("sim: resim {}", crate::indep::describe_chain(c));
                pairs.extend(crate::indep::compare::report_pairs(&rep, &rep_path.display().to_string(), c)?);
            }
            for p in &pairs {
                println!("sim: resim {}", p.line(rel));
            }
            let miss = crate::indep::compare::misses(&pairs, rel);
            println!("sim: resim {} of {} figures within {} % of the independent bench", pairs.len() - miss.len(), pairs.len(), rel * 100.0);
            let verdict = crate::indep::compare::verdict(&cell, &pairs, rel)
                .with_context(|| format!("{} and {} against the independent bench", lib_path.display(), rep_path.display()))?;
            println!("sim: resim {verdict}");
            Ok(())
        }
    }
}

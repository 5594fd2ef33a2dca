//! `rotary sim chain [--corner tt --temp 27 | --corners ff,sf,fs] [--netlist p] [--verilog model.v]`:
//! the 4-cell chain at one point (or, without --corner/--temp, at every CI
//! point), its read-out compared cycle by cycle with the Verilog model, its
//! swing judged against spec [swing] (levels at the crest, tracking to the end of
//! hold; UNMET.md may list it).
//! `rotary sim report`: the chain at every CI point and the layout figures,
//! reports/<cell>.json and .md.
//! `rotary sim parasitics`: the layout figures alone (area, wiring capacitance
//! at tt; bench/parasitics.rs) into the report, keeping its chain figures.
//! `rotary sim resim [--corner tt --temp 27] [--netlist p] [--liberty f.lib] [--report r.json]`:
//! the independent bench (src/indep) at one point, compared with the Liberty file
//! and the report.
use crate::bench::{self, check, Point};
use anyhow::{bail, Context, Result};
use clap::{Args, Subcommand};
use std::path::PathBuf;

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// The 4-cell chain at one point (--corner and --temp), at every temperature
    /// of some corners (--corners), or at every CI point (neither), compared
    /// cycle by cycle with the Verilog model.
    Chain(ChainArgs),
    /// The chain at every CI point and the layout figures: reports/<cell>.json and reports/<cell>.md.
    Report(CellArg),
    /// The layout figures (area, wiring capacitance of the signal nets at tt) into
    /// reports/<cell>.json and .md, keeping the chain's figures; for a cell with no chain report too.
    Parasitics(CellArg),
    /// The independent bench (src/indep) at one point, compared with the Liberty file and the report.
    Resim(ResimArgs),
}

#[derive(Debug, Args)]
pub struct CellArg {
    /// The cell (default: rs_ecrl_buf_1).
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
    /// The cell netlist (default: build/pex/<corner>/<cell>.spice, extracted when missing or stale).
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
    let cell = match &cmd {
        Cmd::Chain(a) => &a.c,
        Cmd::Report(a) => a,
        Cmd::Parasitics(a) => a,
        Cmd::Resim(a) => &a.c,
    }
    .cell
    .clone()
    .unwrap_or_else(|| bench::CELL.to_string());
    let spec = crate::spec::Spec::load()?;
    match cmd {
        Cmd::Chain(o) => {
            let pts = match (&o.p.corner, o.p.temp, &o.corners) {
                (Some(c), Some(t), None) => vec![Point { corner: c.clone(), temp_c: t }],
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
            };
            let netlist = o.p.netlist.clone();
            if netlist.is_none() {
                for c in pts.iter().map(|p| p.corner.as_str()).collect::<std::collections::BTreeSet<_>>() {
                    bench::ensure_pex(&cell, c)?;
                }
            }
            let model = o.verilog.clone().unwrap_or_else(|| crate::paths::verilog(&cell));
            let runs = bench::run_points(&cell, &pts, netlist, "chain")?;
            let mut failed = Vec::new();
            let mut swing_misses = Vec::new();
            for r in &runs {
                let at = format!("{} {}C", r.params.models.corner, r.params.temp_c);
                let dir = crate::paths::run_dir("bench", &format!("verilog_{}_{}", r.params.models.corner, crate::paths::temp_tag(r.params.temp_c)))?;
                let v = bench::verilog::run(&model, &cell, &spec.sdc.ecrl_clocks, spec.sdc.clock_period_ns, &r.params.bits, &dir)?;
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
                    Ok(f) => println!("sim: {at}: energy {:.4} fJ/cycle, pc_to_x {:.4} ns", f.energy_fj_per_cycle, f.pc_to_x_ns),
                    Err(e) => println!("sim: {at}: no timing figures: {e:#}"),
                }
                match check::compare(&r.logic(), &v) {
                    Ok(()) => println!("PASS sim: {at}: chain agrees with the Verilog model over {} cycles x 4 stages", r.params.bits.len()),
                    Err(d) => {
                        println!("FAIL sim: {at}: {d}");
                        failed.push(format!("{at}: {d}"));
                    }
                }
            }
            if !swing_misses.is_empty() {
                println!("sim: swing missed: {}", swing_misses.join("; "));
            }
            crate::unmet::judge(&bench::swing_figure(&cell, &runs, &spec.swing)?)?;
            if !failed.is_empty() {
                bail!("the chain disagrees with the Verilog model: {}", failed.join("; "));
            }
            Ok(())
        }
        Cmd::Report(_) => {
            let pts = spec.ci_points();
            for c in &spec.corners.ci {
                bench::ensure_pex(&cell, c)?;
            }
            let runs = bench::run_points(&cell, &pts, None, "report")?;
            let figs: Vec<_> = runs.iter().map(|r| bench::report::Figures::of(r, &spec.swing)).collect::<Result<_>>()?;
            let layout = bench::parasitics::measure_cell(&cell)?;
            let md = bench::report::markdown(&cell, &runs, &spec.swing)?;
            let md = bench::parasitics::splice_markdown(&md, &bench::parasitics::markdown_section(&layout));
            bench::report::write_atomic(&crate::paths::report_json(&cell), &bench::report::json(&cell, &figs, Some(&layout)))?;
            bench::report::write_atomic(&crate::paths::report_md(&cell), &md)?;
            println!("sim: wrote {} and {}", crate::paths::report_json(&cell).display(), crate::paths::report_md(&cell).display());
            Ok(())
        }
        Cmd::Parasitics(_) => {
            let layout = bench::parasitics::measure_cell(&cell)?;
            for l in bench::parasitics::describe(&layout) {
                println!("sim: parasitics {l}");
            }
            bench::parasitics::write_reports(&layout)?;
            println!("sim: wrote the layout figures into {} and {}", crate::paths::report_json(&cell).display(), crate::paths::report_md(&cell).display());
            Ok(())
        }
        Cmd::Resim(o) => {
            // the independent bench (src/indep) at one point: every Liberty entry
            // type (--liberty, default the committed file) and every figure of the
            // report (--report, default reports/<cell>.json) within spec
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
            let netlist = match o.p.netlist.clone() {
                Some(n) => n,
                None => bench::ensure_pex(&cell, &corner)?,
            };
            let m = crate::indep::measure_points(&[pt], &cell, &[netlist], 2)?.remove(0);
            for l in crate::indep::describe(&m) {
                println!("sim: resim {l}");
            }
            let rel = spec.tolerance.independent_sim_rel;
            let roles = crate::indep::roles(&spec, &cell)?;
            let mut pairs = crate::indep::compare::liberty_file_pairs(&lib_path, &cell, &roles, &m)?;
            let rep = crate::indep::compare::read_report(&rep_path)?;
            pairs.extend(crate::indep::compare::report_pairs(&rep, &rep_path.display().to_string(), &m)?);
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

//! `rotary sim chain [--corner tt --temp 27 | --corners ff,sf,fs] [--netlist p] [--verilog model.v]`:
//! the 4-cell chain at one point (or, without --corner/--temp, at every CI
//! point), its read-out compared cycle by cycle with the Verilog model, its
//! swing judged against spec [swing] (levels at the crest, tracking to the end of
//! hold; UNMET.md may list it).
//! `rotary sim report`: the chain at every CI point, reports/<cell>.json and .md.
//! `rotary sim resim [--corner tt --temp 27] [--netlist p] [--liberty f.lib]`: the
//! independent single-cell bench and setup bisection, compared with the Liberty file.
use crate::bench::{self, check, Point};
use anyhow::{bail, Result};
use clap::{Args, Subcommand};
use std::path::PathBuf;

#[derive(Debug, Subcommand)]
pub enum Cmd {
    /// The 4-cell chain at one point (--corner and --temp), at every temperature
    /// of some corners (--corners), or at every CI point (neither), compared
    /// cycle by cycle with the Verilog model.
    Chain(ChainArgs),
    /// The chain at every CI point: reports/<cell>.json and reports/<cell>.md.
    Report(CellArg),
    /// The independent single-cell bench and setup bisection, compared with the Liberty file.
    Resim(ResimArgs),
}

#[derive(Debug, Args)]
pub struct CellArg {
    /// The cell (default: rs_ecrl_buf_1).
    #[arg(long, value_name = "NAME")]
    pub cell: Option<String>,
}

#[derive(Debug, Args)]
pub struct ChainArgs {
    #[command(flatten)]
    pub c: CellArg,
    /// Process corner of one point (with --temp).
    #[arg(long)]
    pub corner: Option<String>,
    /// Temperature of one point in whole degrees C (with --corner).
    #[arg(long, allow_negative_numbers = true)]
    pub temp: Option<i32>,
    /// Corners, comma-separated, each at every temperature of the spec (e.g. ff,sf,fs).
    #[arg(long, value_name = "C1,C2")]
    pub corners: Option<String>,
    /// The cell netlist (default: build/pex/<corner>/<cell>.spice, extracted when missing or stale).
    #[arg(long, value_name = "FILE")]
    pub netlist: Option<PathBuf>,
    /// The Verilog model to compare with (default: verilog/<cell>.v).
    #[arg(long, value_name = "FILE")]
    pub verilog: Option<PathBuf>,
}

#[derive(Debug, Args)]
pub struct ResimArgs {
    #[command(flatten)]
    pub c: CellArg,
    /// Process corner (default tt).
    #[arg(long)]
    pub corner: Option<String>,
    /// Temperature in whole degrees C (default 27).
    #[arg(long, allow_negative_numbers = true)]
    pub temp: Option<i32>,
    /// The cell netlist (default: build/pex/<corner>/<cell>.spice).
    #[arg(long, value_name = "FILE")]
    pub netlist: Option<PathBuf>,
    /// The Liberty file to compare with (default: the committed one of the point).
    #[arg(long, value_name = "FILE")]
    pub liberty: Option<PathBuf>,
}

pub fn run(cmd: Cmd) -> Result<()> {
    let cell = match &cmd {
        Cmd::Chain(a) => &a.c,
        Cmd::Report(a) => a,
        Cmd::Resim(a) => &a.c,
    }
    .cell
    .clone()
    .unwrap_or_else(|| bench::CELL.to_string());
    let spec = crate::spec::Spec::load()?;
    match cmd {
        Cmd::Chain(o) => {
            let pts = match (&o.corner, o.temp, &o.corners) {
                (Some(c), Some(t), None) => vec![Point { corner: c.clone(), temp_c: t }],
                (None, None, None) => bench::ci_points(&spec),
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
            let netlist = o.netlist.clone();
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
                match bench::report::Figures::of(r) {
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
            let pts = bench::ci_points(&spec);
            for c in &spec.corners.ci {
                bench::ensure_pex(&cell, c)?;
            }
            let runs = bench::run_points(&cell, &pts, None, "report")?;
            let figs: Vec<_> = runs.iter().map(bench::report::Figures::of).collect::<Result<_>>()?;
            let md = bench::report::markdown(&cell, &runs, &spec.swing)?;
            bench::report::write_atomic(&crate::paths::report_json(&cell), &bench::report::json(&cell, &figs))?;
            bench::report::write_atomic(&crate::paths::report_md(&cell), &md)?;
            println!("sim: wrote {} and {}", crate::paths::report_json(&cell).display(), crate::paths::report_md(&cell).display());
            Ok(())
        }
        Cmd::Resim(o) => {
            // the independent single-cell bench and setup bisection, printed
            let corner = o.corner.clone().unwrap_or_else(|| "tt".into());
            let temp_c: i32 = o.temp.unwrap_or(27);
            let pt = Point { corner: corner.clone(), temp_c };
            let cp = bench::chain_params(&cell, &pt, o.netlist.clone())?;
            let dp = bench::resim::DutParams::from_chain(&cp, vec![0.5e-15, 1e-15, 8e-15], 20e-12);
            let tag = format!("{corner}_{}", crate::paths::temp_tag(temp_c));
            let (loads, copy) = bench::resim::run_dut(&dp, &crate::paths::run_dir("bench", &format!("resim_{tag}"))?)?;
            for l in &loads {
                println!("sim: resim {tag} load {:.2} fF: {l:?}", l.load_f * 1e15);
            }
            println!("sim: resim {tag} copy load: {copy:?}");
            let sp = bench::resim::SetupParams::from_chain(&cp, vec![0.5e-15, 20e-15], true, &spec.swing, 20);
            let su = bench::resim::run_setup(&sp, &crate::paths::run_dir("bench", &format!("resim_setup_{tag}"))?)?;
            println!("sim: resim {tag} setup of A rising: {:.4} ns", su * 1e9);
            let lib_path = o.liberty.clone().unwrap_or_else(|| crate::paths::liberty(&corner, temp_c));
            if lib_path.is_file() {
                let lib = bench::liberty::read(&lib_path)?;
                let mut off = 0;
                for p in bench::resim::liberty_pairs(&lib, &cell, &loads, Some(su))? {
                    let ok = check::within_either(p.claimed, p.measured, spec.tolerance.independent_sim_rel, 0.0);
                    off += usize::from(!ok);
                    println!("sim: {} {}: Liberty {:.5}, independent {:.5}{}", lib_path.display(), p.what, p.claimed, p.measured, if ok { "" } else { "  <-- off by more than 15 %" });
                }
                if off > 0 {
                    bail!("{off} Liberty figure(s) of {} disagree with the independent bench", lib_path.display());
                }
            } else {
                println!("sim: no Liberty file {} to compare", lib_path.display());
            }
            Ok(())
        }
    }
}

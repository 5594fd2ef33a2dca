//! `rotary sim chain [--corner tt --temp 27 | --corners ff,sf,fs] [--netlist p] [--verilog model.v]`:
//! the 4-cell chain at one point (or, without --corner/--temp, at every CI
//! point), its read-out compared cycle by cycle with the Verilog model, its
//! swing at the end of hold judged against the spec (UNMET.md may list it).
//! `rotary sim report`: the chain at every CI point, reports/<cell>.json and .md.
//! `rotary sim resim [--corner tt --temp 27] [--netlist p] [--liberty f.lib]`: the
//! independent single-cell bench and setup bisection, compared with the Liberty file.
use crate::bench::{self, check, Point};
use anyhow::{bail, Context, Result};
use std::path::PathBuf;

pub fn run(args: &[String]) -> Result<()> {
    let Some(sub) = args.first() else { bail!("usage: rotary sim <chain|report> [--option value ...]") };
    let o = super::options(&args[1..])?;
    let cell = o.get("cell").cloned().unwrap_or_else(|| bench::CELL.to_string());
    let spec = crate::spec::Spec::load()?;
    match sub.as_str() {
        "chain" => {
            let pts = match (o.get("corner"), o.get("temp"), o.get("corners")) {
                (Some(c), Some(t), None) => vec![Point { corner: c.clone(), temp_c: t.parse().context("--temp is not a whole number of C")? }],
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
            let netlist = o.get("netlist").map(PathBuf::from);
            if netlist.is_none() {
                for c in pts.iter().map(|p| p.corner.as_str()).collect::<std::collections::BTreeSet<_>>() {
                    bench::ensure_pex(&cell, c)?;
                }
            }
            let model = o.get("verilog").map(PathBuf::from).unwrap_or_else(|| crate::paths::verilog(&cell));
            let runs = bench::run_points(&cell, &pts, netlist, "chain")?;
            let mut failed = Vec::new();
            let mut swing_misses = Vec::new();
            for r in &runs {
                let at = format!("{} {}C", r.params.models.corner, r.params.temp_c);
                let dir = crate::paths::run_dir("bench", &format!("verilog_{}_{}", r.params.models.corner, crate::paths::temp_tag(r.params.temp_c)))?;
                let v = bench::verilog::run(&model, &cell, &spec.sdc.ecrl_clocks, spec.sdc.clock_period_ns, &r.params.bits, &dir)?;
                let (hh, hl) = r.hold_worst();
                let (met, detail) = check::swing(hh, hl, r.params.timing.amplitude_v, spec.swing.ecrl_high_min_frac, spec.swing.ecrl_low_max_frac);
                if !met {
                    swing_misses.push(format!("{at}: {detail}"));
                }
                println!("sim: {at}: swing at end of hold {:.4} V: {detail}", r.hold_swing_v());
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
            crate::unmet::judge(&bench::swing_figure(&cell, &runs, &spec.swing))?;
            if !failed.is_empty() {
                bail!("the chain disagrees with the Verilog model: {}", failed.join("; "));
            }
            Ok(())
        }
        "report" => {
            let pts = bench::ci_points(&spec);
            for c in &spec.corners.ci {
                bench::ensure_pex(&cell, c)?;
            }
            let runs = bench::run_points(&cell, &pts, None, "report")?;
            let figs: Vec<_> = runs.iter().map(bench::report::Figures::of).collect::<Result<_>>()?;
            let md = bench::report::markdown(&cell, &runs, (spec.swing.ecrl_high_min_frac, spec.swing.ecrl_low_max_frac))?;
            bench::report::write_atomic(&crate::paths::report_json(&cell), &bench::report::json(&cell, &figs))?;
            bench::report::write_atomic(&crate::paths::report_md(&cell), &md)?;
            println!("sim: wrote {} and {}", crate::paths::report_json(&cell).display(), crate::paths::report_md(&cell).display());
            Ok(())
        }
        "resim" => {
            // the independent bench (src/indep) at one point: every Liberty entry
            // type (--liberty, default the committed file) and every figure of the
            // report (--report, default reports/<cell>.json) within spec
            // [tolerance].independent_sim_rel; a missing file is an error
            let corner = o.get("corner").cloned().unwrap_or_else(|| "tt".into());
            let temp_c: i32 = o.get("temp").map(|t| t.parse()).transpose().context("--temp is not a whole number of C")?.unwrap_or(27);
            spec.rc_style(&corner)?;
            let pt = crate::indep::Point { corner: corner.clone(), temp_c };
            let lib_path = o.get("liberty").map(PathBuf::from).unwrap_or_else(|| crate::paths::liberty(&corner, temp_c));
            let rep_path = o.get("report").map(PathBuf::from).unwrap_or_else(|| crate::paths::report_json(&cell));
            for f in [&lib_path, &rep_path] {
                if !f.is_file() {
                    bail!("{}: missing; the independent bench compares this file (make liberty / make report write them)", f.display());
                }
            }
            let netlist = match o.get("netlist") {
                Some(n) => PathBuf::from(n),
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
        other => bail!("rotary sim: unknown sub-command '{other}' (chain, report, resim)"),
    }
}

//! `rotary sim chain --corner tt --temp 27 [--netlist p] [--verilog model.v]`: one chain run, its
//! read-out against the Verilog model, its swing and figures printed.
//! `rotary sim report`: the chain at every CI point, reports/<cell>.json and .md.
use crate::bench::{self, check, Point};
use anyhow::{bail, Context, Result};
use std::path::PathBuf;

pub fn run(args: &[String]) -> Result<()> {
    let Some(sub) = args.first() else { bail!("usage: rotary sim <chain|report> [--option value ...]") };
    let o = super::options(&args[1..])?;
    let cell = o.get("cell").cloned().unwrap_or_else(|| bench::CELL.to_string());
    match sub.as_str() {
        "chain" => {
            let corner = o.get("corner").context("rotary sim chain needs --corner")?.clone();
            let temp_c: i32 = o.get("temp").context("rotary sim chain needs --temp")?.parse().context("--temp is not a whole number of C")?;
            let netlist = o.get("netlist").map(PathBuf::from);
            let r = bench::run_points(&cell, &[Point { corner, temp_c }], netlist, "chain")?.remove(0);
            let spec = crate::spec::Spec::load()?;
            let model = o.get("verilog").map(PathBuf::from).unwrap_or_else(|| crate::paths::verilog(&cell));
            let dir = crate::paths::run_dir("bench", &format!("verilog_{}_{}", r.params.models.corner, crate::paths::temp_tag(temp_c)))?;
            let v = bench::verilog::run(&model, &cell, &spec.sdc.ecrl_clocks, spec.sdc.clock_period_ns, &r.params.bits, &dir)?;
            let f = bench::report::Figures::of(&r);
            let (hh, hl) = r.hold_worst();
            let (_, detail) = check::swing(hh, hl, f.amplitude_v, spec.swing.ecrl_high_min_frac, spec.swing.ecrl_low_max_frac);
            println!("sim: energy {:.4} fJ/cycle, pc_to_x {:.4} ns, swing at end of hold {:.4} V: {detail}", f.energy_fj_per_cycle, f.pc_to_x_ns, f.swing_v);
            match check::compare(&r.logic(), &v) {
                Ok(()) => println!("sim: chain agrees with the Verilog model over {} cycles x 4 stages", r.params.bits.len()),
                Err(d) => bail!("chain at {} {} C: {d}", r.params.models.corner, temp_c),
            }
            Ok(())
        }
        "report" => {
            let spec = crate::spec::Spec::load()?;
            let pts = bench::ci_points(&spec);
            let runs = bench::run_points(&cell, &pts, None, "report")?;
            let figs: Vec<_> = runs.iter().map(bench::report::Figures::of).collect();
            let md = bench::report::markdown(&cell, &runs, (spec.swing.ecrl_high_min_frac, spec.swing.ecrl_low_max_frac))?;
            bench::report::write_atomic(&crate::paths::report_json(&cell), &bench::report::json(&cell, &figs))?;
            bench::report::write_atomic(&crate::paths::report_md(&cell), &md)?;
            println!("sim: wrote {} and {}", crate::paths::report_json(&cell).display(), crate::paths::report_md(&cell).display());
            Ok(())
        }
        other => bail!("rotary sim: unknown sub-command '{other}' (chain, report)"),
    }
}

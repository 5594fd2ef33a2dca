//! Benches: function against Verilog, swing, energy, and the report.
//!
//! Independent of the characterizer (src/charz): own decks and own ngspice
//! wrapper (flow::ngspice). The figures of both are measured again by the
//! independent bench (src/indep), which shares no code with either.

pub mod chain;
pub mod check;
pub mod energy;
pub mod energy_docs;
pub mod energy_gates;
pub mod parasitics;
pub mod report;
pub mod stimulus;
pub mod verilog;

use anyhow::{bail, Context, Result};
use std::path::PathBuf;

/// The largest transient step of the chain. At 100 ps the energy of a full
/// adder over ten cycles is within 0.05 % of a run at 20 ps, and a run takes
/// about half the time (docs/chain.md, "Step"); the edges and samples are
/// interpolated between time points that ngspice places closer where the
/// circuit switches.
pub const MAX_STEP_S: f64 = 300e-12;

/// The swing figure's id in UNMET.md.
pub fn swing_id(cell: &str) -> String {
    format!("ecrl-swing/{cell}")
}

/// The swing figure of chain runs by spec [swing]: at each point
/// `<corner>_<temp>/high` (lowest high rail at the crest - high_min_frac x A),
/// `/low` (low_max_frac x A - highest low rail at the crest) and `/track` (the
/// lowest tracking margin from the crest to the end of hold), each over every
/// stage, output and cycle, in V; each >= 0 is met. An error when the spec
/// reads the levels anywhere but at the crest, which is where the chain
/// samples them.
pub fn swing_figure(cell: &str, runs: &[chain::ChainResult], swing: &crate::spec::SwingSpec) -> Result<crate::unmet::Figure> {
    if swing.measured_at != "crest" {
        bail!(
            "{}: [swing].measured_at = \"{}\", but the chain reads the levels at the crest only",
            crate::paths::spec().display(),
            swing.measured_at
        );
    }
    let mut f = crate::unmet::Figure::new(swing_id(cell), crate::unmet::Better::Higher, "V");
    for r in runs {
        let at = format!("{}_{}", r.params.models.corner, crate::paths::temp_tag(r.params.temp_c));
        for (name, margin, _) in r.swing(swing).limits() {
            f.push(format!("{at}/{name}"), margin, 0.0);
        }
    }
    Ok(f)
}

pub use crate::spec::Point;

/// What the chain simulates: a logic cell of the spec, as the .subckt
/// `subckt` of a netlist (default: the cell's own, extracted with parasitics
/// at the point's corner, build/pex/<corner>/<cell>.spice). A test structure
/// with the cell's ports (e.g. the cell between taps) may stand in for it.
#[derive(Debug, Clone)]
pub struct Dut {
    pub entry: crate::spec::CellEntry,
    pub subckt: String,
    pub netlist: Option<PathBuf>,
}

impl Dut {
    /// The spec's logic cell `cell` on its own extraction.
    pub fn cell(spec: &crate::spec::Spec, cell: &str) -> Result<Dut> {
        let entry = spec.cell(cell).with_context(|| format!("{}: no [[cell]] {cell}", crate::paths::spec().display()))?;
        if !entry.is_logic() {
            bail!("{cell}: the chain does not apply to a cell of kind {} (no inputs, outputs or logic)", entry.kind);
        }
        Ok(Dut { entry: entry.clone(), subckt: cell.to_string(), netlist: None })
    }
}

/// The chain's parameters at a point.
pub fn chain_params(dut: &Dut, p: &Point) -> Result<chain::ChainParams> {
    let spec = crate::spec::Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let cell = &dut.entry.name;
    let netlist = dut.netlist.clone().unwrap_or_else(|| crate::paths::pex_spice(&p.corner, cell));
    if !netlist.is_file() {
        bail!(
            "{}: no netlist for the chain (the extracted netlist is made by `make pex` / `rotary signoff pex`)",
            netlist.display()
        );
    }
    // refused before any run starts: a netlist without the cell, or not
    // extracted in the corner's style (the hand schematic only when named)
    let text = std::fs::read_to_string(&netlist).with_context(|| format!("{}: cannot read the cell netlist", netlist.display()))?;
    if chain::subckt_pins(&text, &dut.subckt).is_none() {
        bail!("{}: no .subckt {} in this netlist", netlist.display(), dut.subckt);
    }
    crate::flow::magic::check_netlist_style(&netlist, &text, cell, &p.corner, spec.rc_style(&p.corner)?)?;
    let settle = spec.energy.settle_cycles as usize;
    let plan = stimulus::read_plan(&stimulus::plan_file(cell), &dut.entry, settle)?;
    let l = &spec.library;
    Ok(chain::ChainParams {
        cell: dut.subckt.clone(),
        netlist,
        ports: dut.entry.pins(l),
        suffix: l.complement_suffix.clone(),
        pc_pin: l.power_clock_pin.clone(),
        vpb_pin: l.well_bias_pin.clone(),
        gnd_pin: l.ground_pin.clone(),
        table: stimulus::truth_table(&dut.entry)?,
        plan,
        models: crate::flow::ngspice::Models::of_kit(&kit, &p.corner)?,
        temp_c: p.temp_c,
        timing: stimulus::Timing::of_spec(&spec),
        vpb_v: spec.power_clock.well_bias_v,
        track_frac: spec.swing.ecrl_track_frac,
        max_step_s: MAX_STEP_S,
    })
}

/// Runs the chain at every point, two ngspice at a time, in run folders
/// build/runs/bench/<tag>_<subckt>_<corner>_<temp> of their own; prints a
/// progress line per run.
pub fn run_points(dut: &Dut, points: &[Point], tag: &str) -> Result<Vec<chain::ChainResult>> {
    let jobs: Vec<(&Dut, &Point)> = points.iter().map(|p| (dut, p)).collect();
    run_jobs(&jobs, tag).into_iter().collect()
}

/// Runs the chain of each (cell, point), two ngspice at a time; jobs that
/// differ in their temperature alone (a cell's three temperatures at a
/// corner) share one ngspice run, which loads the models once (about 6 s of
/// CPU each time; the buffer's six points took 60 s of CPU in six runs, 22 s
/// in two, with the same figures). One result per job, in the jobs' order,
/// each error naming its job. The parameters of every job are checked before
/// any run starts.
pub fn run_jobs(jobs: &[(&Dut, &Point)], tag: &str) -> Vec<Result<chain::ChainResult>> {
    let name = |i: usize| format!("the chain of {} at {} {} C", jobs[i].0.subckt, jobs[i].1.corner, jobs[i].1.temp_c);
    // a job whose parameters fail is its own error; the others still run
    let mut results: Vec<Option<Result<chain::ChainResult>>> = Vec::new();
    let mut params: Vec<Option<chain::ChainParams>> = Vec::new();
    for (i, (d, p)) in jobs.iter().enumerate() {
        match chain_params(d, p) {
            Ok(c) => {
                params.push(Some(c));
                results.push(None);
            }
            Err(e) => {
                params.push(None);
                results.push(Some(Err(e.context(name(i)))));
            }
        }
    }
    // jobs that differ in their temperature alone share one ngspice run (the
    // models loaded once)
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for i in (0..jobs.len()).filter(|&i| params[i].is_some()) {
        let p = params[i].as_ref().unwrap();
        match groups.iter_mut().find(|g| chain::same_but_temperature(params[g[0]].as_ref().unwrap(), p)) {
            Some(g) => g.push(i),
            None => groups.push(vec![i]),
        }
    }
    let outs = two_at_a_time(groups.len(), |k| {
        let g = &groups[k];
        let (d, p) = jobs[g[0]];
        let temps: Vec<String> = g.iter().map(|&i| crate::paths::temp_tag(jobs[i].1.temp_c)).collect();
        println!(
            "sim: {tag} {} {} {} C ({} of {} runs)",
            d.subckt,
            p.corner,
            g.iter().map(|&i| jobs[i].1.temp_c.to_string()).collect::<Vec<_>>().join(", "),
            k + 1,
            groups.len()
        );
        let ps: Vec<chain::ChainParams> = g.iter().map(|&i| params[i].clone().expect("grouped jobs have parameters")).collect();
        crate::paths::run_dir("bench", &format!("{tag}_{}_{}_{}", d.subckt, p.corner, temps.join("-")))
            .map_err(anyhow::Error::from)
            .and_then(|dir| chain::run_temps(&ps, &dir))
    });
    for (g, r) in groups.iter().zip(outs) {
        match r {
            Ok(rs) => {
                for (&i, x) in g.iter().zip(rs) {
                    results[i] = Some(Ok(x));
                }
            }
            Err(e) => {
                for &i in g {
                    results[i] = Some(Err(anyhow::anyhow!("{}: {e:#}", name(i))));
                }
            }
        }
    }
    results.into_iter().map(|r| r.expect("every job has a result")).collect()
}

/// `job(k)` for every k in 0..n, two at a time (the machine is shared, and
/// each ngspice run takes one thread), in threads of this scope; the results
/// in the order of k. The chain and the energy bench run their ngspice so.
pub fn two_at_a_time<T: Send>(n: usize, job: impl Fn(usize) -> T + Sync) -> Vec<T> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: std::sync::Mutex<Vec<Option<T>>> = std::sync::Mutex::new((0..n).map(|_| None).collect());
    std::thread::scope(|s| {
        for _ in 0..2 {
            s.spawn(|| loop {
                let k = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                if k >= n {
                    break;
                }
                let out = job(k);
                results.lock().unwrap()[k] = Some(out);
            });
        }
    });
    results.into_inner().unwrap().into_iter().map(|r| r.expect("every job ran")).collect()
}

/// One drawing or extraction at a time in this process: two tests asking for
/// the same missing file must not both write it.
static BUILDING: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn building() -> std::sync::MutexGuard<'static, ()> {
    BUILDING.lock().unwrap_or_else(|e| e.into_inner())
}

/// The cell's GDS, drawn from source with the library (what `rotary build
/// cells` writes, views::library) when missing.
pub fn ensure_gds(cell: &str) -> Result<PathBuf> {
    let _b = building();
    let gds = crate::paths::gds(cell);
    if !gds.is_file() {
        println!("sim: drawing the library for {}", gds.display());
        crate::views::library::draw_and_write(crate::cells::template::PITCH_TRACKS, crate::place::solve::Backend::Z3, false)?;
    }
    if !gds.is_file() {
        bail!("{}: missing after drawing the library (is {cell} a drawn cell?)", gds.display());
    }
    Ok(gds)
}

/// The extracted netlist with parasitics of `cell` at `corner`
/// (build/pex/<corner>/<cell>.spice), extracted again when missing or older
/// than the cell's GDS (and the GDS drawn first when missing).
pub fn ensure_pex(cell: &str, corner: &str) -> Result<PathBuf> {
    let pex = crate::paths::pex_spice(corner, cell);
    let gds = ensure_gds(cell)?;
    let _b = building();
    let age = |p: &std::path::Path| std::fs::metadata(p).and_then(|m| m.modified()).ok();
    if let (Some(p), Some(g)) = (age(&pex), age(&gds)) {
        if p >= g {
            return Ok(pex);
        }
    }
    println!("sim: extracting {} at {corner}", cell);
    let kit = crate::kit::Kit::from_env()?;
    crate::flow::ngspice::heavy(|| crate::flow::magic::pex(&kit, cell, corner, None))
}

/// The kit cell `kit_cell` (a standard cell of the kit, e.g. the kit cell of
/// spec [energy].kit_same_function or the kit inverter) extracted by Magic
/// from the kit's own GDS with the RC style of `corner`, capacitance only
/// (cthresh 0), as our cells are: build/pex/<corner>/kit/<kit_cell>.spice,
/// its ports in the order of the kit's SPICE netlist. Extracted when missing
/// (the kit does not change under a build).
pub fn ensure_kit_pex(kit_cell: &str, corner: &str) -> Result<PathBuf> {
    let _b = building();
    let out = crate::paths::kit_pex_spice(corner, kit_cell);
    if out.is_file() {
        return Ok(out);
    }
    let spec = crate::spec::Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let cell = crate::kit::cell::KitCell::read(&kit, kit_cell)?;
    let style = spec.rc_style(corner)?.to_string();
    let run = crate::paths::run_dir("pex", &format!("kit-{kit_cell}-{corner}"))?;
    if let Some(d) = out.parent() {
        std::fs::create_dir_all(d).with_context(|| format!("{}: cannot make the folder", d.display()))?;
    }
    println!("sim: extracting the kit's {kit_cell} at {corner}");
    crate::flow::ngspice::heavy(|| crate::flow::magic::extract_pex(&kit, &kit.sc_hd_gds(), kit_cell, &style, &cell.ports, &run, &out))?;
    Ok(out)
}

/// Extracts `top` of any GDS (e.g. a test's planted copy) with the RC style of
/// `corner` into `dir`/<top>.spice, with `cell`'s ports in the spec's order.
pub fn extract_into(gds: &std::path::Path, top: &str, cell: &str, corner: &str, dir: &std::path::Path) -> Result<PathBuf> {
    let spec = crate::spec::Spec::load()?;
    let kit = crate::kit::Kit::from_env()?;
    let pins: Vec<String> = spec.cell(cell).with_context(|| format!("no [[cell]] {cell}"))?.pins(&spec.library);
    let out = dir.join(format!("{top}.spice"));
    let run = dir.join("extract");
    std::fs::create_dir_all(&run)?;
    crate::flow::ngspice::heavy(|| crate::flow::magic::extract_pex(&kit, gds, top, spec.rc_style(corner)?, &pins, &run, &out))?;
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::chain::{ChainResult, Rails};
    use super::*;

    /// A chain result of the buffer at `corner` -40 C, two cycles, every crest
    /// at (high, low) but stage 1 cycle 1, which is at (h1, l1), and every
    /// tracking margin 0.1 V but that one, which is `t1`.
    fn result(corner: &str, h1: f64, l1: f64, t1: f64) -> ChainResult {
        let mut params = super::chain::tests::params("rs_ecrl_buf_1");
        params.models.corner = corner.into();
        let ok = Rails { x: 1.79, x_n: 0.01 };
        ChainResult {
            params,
            checked: super::chain::checked(),
            crest: vec![vec![vec![ok, ok]], vec![vec![ok, Rails { x: l1, x_n: h1 }]]],
            hold: vec![vec![vec![ok, ok]], vec![vec![ok, ok]]],
            track: vec![vec![vec![0.1, 0.1]], vec![vec![0.1, t1]]],
            e_pc_j: 0.0,
            e_vpb_j: 0.0,
            cells_on_vpb: 5,
            window_cycles: 1,
            e_pc_cycle_j: vec![],
            edges: Ok(vec![]),
            dir: "/nowhere".into(),
        }
    }

    fn spec() -> crate::spec::SwingSpec {
        crate::spec::SwingSpec { measured_at: "crest".into(), ecrl_high_min_frac: 0.9, ecrl_low_max_frac: 0.1, ecrl_track_frac: 0.9 }
    }

    fn value(f: &crate::unmet::Figure, key: &str) -> f64 {
        f.points.iter().find(|p| p.key == key).unwrap_or_else(|| panic!("no point {key}")).value
    }

    #[test]
    fn swing_figure_has_high_low_and_track_at_each_point() {
        let runs = [result("tt", 1.7, 0.02, 0.05), result("ss", 1.62 - 1e-4, 0.18 + 1e-4, -1e-4)];
        let f = swing_figure("c", &runs, &spec()).unwrap();
        assert_eq!(f.id, "ecrl-swing/c");
        assert_eq!(f.better, crate::unmet::Better::Higher);
        let keys: Vec<&str> = f.points.iter().map(|p| p.key.as_str()).collect();
        assert_eq!(keys, ["tt_n40C/high", "tt_n40C/low", "tt_n40C/track", "ss_n40C/high", "ss_n40C/low", "ss_n40C/track"]);
        // the worst over stages and cycles, against 1.62 V and 0.18 V
        assert!((value(&f, "tt_n40C/high") - (1.7 - 1.62)).abs() < 1e-12);
        assert!((value(&f, "tt_n40C/low") - (0.18 - 0.02)).abs() < 1e-12);
        assert!((value(&f, "tt_n40C/track") - 0.05).abs() < 1e-12);
        // just past each limit at ss: each of the three is missed, tt is met
        let missed: Vec<&str> = f.missed().iter().map(|p| p.key.as_str()).collect();
        assert_eq!(missed, ["ss_n40C/high", "ss_n40C/low", "ss_n40C/track"]);
        // just inside each limit: met
        let f = swing_figure("c", &[result("ss", 1.62 + 1e-4, 0.18 - 1e-4, 1e-4)], &spec()).unwrap();
        assert!(f.missed().is_empty());
        assert!(crate::unmet::verdict(&f, None).is_ok());
    }

    #[test]
    fn swing_figure_refuses_levels_read_elsewhere_than_the_crest() {
        let mut s = spec();
        s.measured_at = "end_of_hold".into();
        let e = format!("{:#}", swing_figure("c", &[result("tt", 1.7, 0.0, 0.1)], &s).unwrap_err());
        assert!(e.contains("spec.toml") && e.contains("end_of_hold"), "{e}");
    }
}

//! reports/<cell>.json and reports/<cell>.md from the chain runs and the
//! energy bench's: the figures at each corner and temperature, formatted
//! deterministically (fixed decimals, points in the spec's order), written
//! under a temporary name and renamed.

use super::chain::ChainResult;
use super::energy::{CellEnergy, FANOUT};
use super::stimulus::MIDDLE;
use anyhow::{bail, Context, Result};
use std::path::Path;

/// The figures of one point, as reported.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub corner: String,
    pub temp_c: i32,
    pub amplitude_v: f64,
    /// The lowest high rail at the crest of the middle stage's phase, over
    /// every output pair of the middle stage and every cycle.
    pub crest_high_v: f64,
    /// ecrl_low_max_frac x A minus the highest low rail at the crest, over the
    /// middle stage's output pairs and every cycle (>= 0 meets spec [swing]). The low level itself sits
    /// within a fraction of a mV of ground, where a relative comparison with
    /// another bench means nothing; its margin to the limit is the figure.
    pub low_margin_v: f64,
    /// crest_high_v minus the highest low rail at the crest.
    pub swing_v: f64,
    /// The lowest of max(V(X), V(X_N)) - ecrl_track_frac x V(PC) from the crest
    /// to the end of hold, over the middle stage's output pairs and every cycle.
    pub track_margin_v: f64,
    /// The middle stage's energy per cycle, driving one copy of itself (FO1).
    pub energy_fo1_fj_per_cycle: f64,
    /// The energy per cycle under the comparison load (FO4, spec [energy]
    /// comparison_load) on the sine clock: the energy bench's
    /// (docs/energy.md); None where it is not measured (null in the JSON).
    pub energy_fo4_fj_per_cycle: Option<f64>,
    pub pc_to_x_ns: f64,
    /// The kit cell of the same function (spec [energy].kit_same_function),
    /// its energy per cycle at the point (docs/energy.md) and kit / ours
    /// (FO4); None where the spec names no kit cell or it is not measured.
    pub kit_cell: Option<String>,
    pub kit_energy_fj_per_cycle: Option<f64>,
    pub kit_ratio: Option<f64>,
}

impl Figures {
    pub fn of(r: &ChainResult, sw: &crate::spec::SwingSpec) -> Result<Figures> {
        let (crest_high_v, crest_low_v) = r.middle_crest_worst();
        let a = r.params.timing.amplitude_v;
        Ok(Figures {
            corner: r.params.models.corner.clone(),
            temp_c: r.params.temp_c,
            amplitude_v: r.params.timing.amplitude_v,
            crest_high_v,
            low_margin_v: super::check::crest_low_margin(crest_low_v, a, sw.ecrl_low_max_frac),
            swing_v: crest_high_v - crest_low_v,
            track_margin_v: r.middle_track_worst(),
            energy_fo1_fj_per_cycle: r.energy_fo1_j() * 1e15,
            energy_fo4_fj_per_cycle: None,
            pc_to_x_ns: r.pc_to_x_s()? * 1e9,
            kit_cell: None,
            kit_energy_fj_per_cycle: None,
            kit_ratio: None,
        })
    }
    /// The same with the energy bench's figures at its point: ours (FO4,
    /// sine), and the kit cell's and the ratio where the spec names a kit
    /// cell. A point the bench did not measure is an error.
    pub fn with_energy(mut self, e: &CellEnergy) -> Result<Figures> {
        let at = crate::spec::Point { corner: self.corner.clone(), temp_c: self.temp_c };
        let ours = e.fo4_at(&at).with_context(|| format!("{}: no FO4 energy at {} {} C", e.cell, at.corner, at.temp_c))?.per_cycle_j();
        self.energy_fo4_fj_per_cycle = Some(ours * 1e15);
        if let Some(k) = &e.kit_cell {
            let kit = e.kit_at(&at).with_context(|| format!("{}: no energy of the kit's {k} at {} {} C", e.cell, at.corner, at.temp_c))?.per_cycle_j();
            self.kit_cell = Some(k.clone());
            self.kit_energy_fj_per_cycle = Some(kit * 1e15);
            self.kit_ratio = Some(kit / ours);
        }
        Ok(self)
    }
}

/// Our energy against the power-clock's ramp time (docs/energy.md): the
/// "energy_vs_ramp" member of the report.
#[derive(Debug, Clone, PartialEq)]
pub struct Ramp {
    pub corner: String,
    pub temp_c: i32,
    /// The load, "FO4" (the comparison load).
    pub load: String,
    /// (ramp time in ns as the spec writes it, energy per cycle in fJ), in the sweep's order.
    pub points: Vec<(f64, f64)>,
}

impl Ramp {
    pub fn of(e: &CellEnergy) -> Ramp {
        Ramp {
            corner: e.comparison_point.corner.clone(),
            temp_c: e.comparison_point.temp_c,
            load: "FO4".into(),
            points: e.ramp.iter().map(|(r, m)| (*r, m.per_cycle_j() * 1e15)).collect(),
        }
    }
}

/// A number with fixed decimals and no negative zero.
fn num(v: f64, decimals: usize) -> String {
    let s = format!("{v:.decimals$}");
    if s.trim_start_matches('-').chars().all(|c| c == '0' || c == '.') {
        s.trim_start_matches('-').to_string()
    } else {
        s
    }
}

/// The report's JSON: the cell, the chain's and the energy bench's figures
/// at each point (the "points" list, left out when there are none: a cell
/// whose chain is not simulated yet), the energy against ramp time
/// ("energy_vs_ramp") and the layout figures (the "layout" member, see
/// parasitics.rs), each when given.
pub fn json(cell: &str, pts: &[Figures], ramp: Option<&Ramp>, layout: Option<&super::parasitics::Layout>) -> String {
    let mut parts = Vec::new();
    if !pts.is_empty() {
        parts.push(points_json(pts));
    }
    if let Some(r) = ramp {
        parts.push(ramp_json(r));
    }
    if let Some(l) = layout {
        parts.push(super::parasitics::json_section(l));
    }
    let mut s = format!("{{\n  \"cell\": \"{cell}\"");
    for p in parts {
        s.push_str(",\n");
        s.push_str(&p);
    }
    s.push_str("\n}\n");
    s
}

/// The "points" member (no trailing comma or line break).
fn points_json(pts: &[Figures]) -> String {
    let mut s = String::from("  \"points\": [\n");
    for (i, p) in pts.iter().enumerate() {
        s.push_str(&format!(
            "    {{\"corner\": \"{}\", \"temp_c\": {}, \"amplitude_v\": {}, \"crest_high_v\": {}, \"low_margin_v\": {}, \"swing_v\": {}, \"track_margin_v\": {}, \"energy_fo1_fj_per_cycle\": {}, \"energy_fo4_fj_per_cycle\": {}, \"pc_to_x_ns\": {}, \"kit_cell\": {}, \"kit_energy_fj_per_cycle\": {}, \"kit_ratio\": {}}}{}\n",
            p.corner,
            p.temp_c,
            num(p.amplitude_v, 3),
            num(p.crest_high_v, 4),
            num(p.low_margin_v, 4),
            num(p.swing_v, 4),
            num(p.track_margin_v, 4),
            num(p.energy_fo1_fj_per_cycle, 4),
            opt(p.energy_fo4_fj_per_cycle),
            num(p.pc_to_x_ns, 4),
            p.kit_cell.as_ref().map(|k| format!("\"{k}\"")).unwrap_or_else(|| "null".into()),
            opt(p.kit_energy_fj_per_cycle),
            opt(p.kit_ratio),
            if i + 1 < pts.len() { "," } else { "" }
        ));
    }
    s.push_str("  ]");
    s
}

/// A figure with 4 decimals, or null.
fn opt(v: Option<f64>) -> String {
    v.map(|e| num(e, 4)).unwrap_or_else(|| "null".into())
}

/// The "energy_vs_ramp" member (no trailing comma or line break).
fn ramp_json(r: &Ramp) -> String {
    let pts: Vec<String> = r.points.iter().map(|(ns, e)| format!("    {{\"rise_ns\": {ns:?}, \"energy_fo4_fj_per_cycle\": {}}}", num(*e, 4))).collect();
    format!(
        "  \"energy_vs_ramp\": {{\"corner\": \"{}\", \"temp_c\": {}, \"load\": \"{}\", \"points\": [\n{}\n  ]}}",
        r.corner,
        r.temp_c,
        r.load,
        pts.join(",\n")
    )
}

/// The "energy_vs_ramp" member of an existing report, None when it has none.
pub fn read_ramp(path: &Path, cell: &str) -> Result<Option<Ramp>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the report", path.display()))?;
    let v: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("{}: not JSON", path.display()))?;
    if v["cell"].as_str() != Some(cell) {
        bail!("{}: the report names cell {}, not {cell}", path.display(), v["cell"]);
    }
    let Some(r) = v.get("energy_vs_ramp") else { return Ok(None) };
    let what = |k: &str| format!("{}: \"energy_vs_ramp\" has no \"{k}\"", path.display());
    let mut points = Vec::new();
    for (i, p) in r["points"].as_array().with_context(|| what("points"))?.iter().enumerate() {
        let f = |k: &str| p[k].as_f64().with_context(|| format!("{}: \"energy_vs_ramp\" point {i} has no number \"{k}\"", path.display()));
        points.push((f("rise_ns")?, f("energy_fo4_fj_per_cycle")?));
    }
    Ok(Some(Ramp {
        corner: r["corner"].as_str().with_context(|| what("corner"))?.to_string(),
        temp_c: r["temp_c"].as_i64().with_context(|| what("temp_c"))? as i32,
        load: r["load"].as_str().with_context(|| what("load"))?.to_string(),
        points,
    }))
}

/// The chain's points of an existing report, none when it has no "points"
/// list (a report of the layout figures alone); a report of another cell is
/// an error.
pub fn read_points(path: &Path, cell: &str) -> Result<Vec<Figures>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the report", path.display()))?;
    let v: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("{}: not JSON", path.display()))?;
    if v["cell"].as_str() != Some(cell) {
        bail!("{}: the report names cell {}, not {cell}", path.display(), v["cell"]);
    }
    if v.get("points").is_none() {
        return Ok(vec![]);
    }
    Ok(read_json(path)?.1)
}

/// Reads a report JSON back (for the tests that compare it with a measurement).
pub fn read_json(path: &Path) -> Result<(String, Vec<Figures>)> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the report", path.display()))?;
    let v: serde_json::Value = serde_json::from_str(&text).with_context(|| format!("{}: not JSON", path.display()))?;
    let cell = v["cell"].as_str().with_context(|| format!("{}: no \"cell\"", path.display()))?.to_string();
    let pts = v["points"].as_array().with_context(|| format!("{}: no \"points\" list", path.display()))?;
    let mut out = Vec::new();
    for (i, p) in pts.iter().enumerate() {
        let f = |k: &str| p[k].as_f64().with_context(|| format!("{}: point {i} has no number \"{k}\"", path.display()));
        // a figure that is a number, or null where it is not measured
        let f_or_null = |k: &str| -> Result<Option<f64>> {
            match p.get(k) {
                Some(serde_json::Value::Null) => Ok(None),
                Some(_) => Ok(Some(f(k)?)),
                None => bail!("{}: point {i} has no \"{k}\" (a number, or null where not measured)", path.display()),
            }
        };
        out.push(Figures {
            corner: p["corner"].as_str().with_context(|| format!("{}: point {i} has no \"corner\"", path.display()))?.to_string(),
            temp_c: p["temp_c"].as_i64().with_context(|| format!("{}: point {i} has no \"temp_c\"", path.display()))? as i32,
            amplitude_v: f("amplitude_v")?,
            crest_high_v: f("crest_high_v")?,
            low_margin_v: f("low_margin_v")?,
            swing_v: f("swing_v")?,
            track_margin_v: f("track_margin_v")?,
            energy_fo1_fj_per_cycle: f("energy_fo1_fj_per_cycle")?,
            energy_fo4_fj_per_cycle: f_or_null("energy_fo4_fj_per_cycle")?,
            pc_to_x_ns: f("pc_to_x_ns")?,
            kit_cell: match p.get("kit_cell") {
                Some(serde_json::Value::Null) => None,
                Some(serde_json::Value::String(k)) => Some(k.clone()),
                _ => bail!("{}: point {i} has no \"kit_cell\" (a name, or null where the spec names none)", path.display()),
            },
            kit_energy_fj_per_cycle: f_or_null("kit_energy_fj_per_cycle")?,
            kit_ratio: f_or_null("kit_ratio")?,
        });
    }
    Ok((cell, out))
}

/// The netlist as the report names it: relative to the repository when inside it.
fn shown(p: &Path) -> String {
    let root = crate::paths::root();
    p.strip_prefix(&root).map(|r| r.display().to_string()).unwrap_or_else(|_| p.display().to_string())
}

/// A cell's input vector as its input bits in the spec's order, e.g. "10" for A=1 B=0.
fn vector_bits(v: u32, inputs: usize) -> String {
    (0..inputs).map(|j| if v >> j & 1 == 1 { '1' } else { '0' }).collect()
}

/// The Markdown report: `figs` are the figures of `runs` (in their order)
/// with the energy bench's, `ramp` the energy against ramp time.
pub fn markdown(cell: &str, runs: &[ChainResult], figs: &[Figures], ramp: Option<&Ramp>, sw: &crate::spec::SwingSpec) -> Result<String> {
    let Some(first) = runs.first() else { bail!("no runs to report") };
    if figs.len() != runs.len() || runs.iter().zip(figs).any(|(r, f)| (&r.params.models.corner, r.params.temp_c) != (&f.corner, f.temp_c)) {
        bail!("{cell}: the figures are not those of the chain's points");
    }
    let t = &first.params.timing;
    let plan = &first.params.plan;
    let spec = crate::spec::Spec::load()?;
    let ins = plan.inputs.join(", ");
    let outs = plan.outputs.join(", ");
    let (i0, o0) = (&plan.inputs[0], &plan.outputs[0]);
    let sfx = &first.params.suffix;
    let mut s = format!("# {cell}: measured figures\n\n");
    s.push_str("Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the\n");
    s.push_str("extracted netlist with parasitics; the same figures are in the JSON beside this file. Every\n");
    s.push_str(&format!(
        "output pair of every stage agrees with the spec's function of its input vector in every cycle at\nevery point below ({} cycles; the report is not written otherwise). The FO4 energy is the energy\nbench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.\n\n",
        plan.cycles()
    ));
    s.push_str("| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |\n");
    s.push_str("|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|\n");
    for f in figs {
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
            f.corner,
            f.temp_c,
            num(f.amplitude_v, 3),
            num(f.crest_high_v, 4),
            num(f.low_margin_v, 4),
            num(f.swing_v, 4),
            num(f.track_margin_v, 4),
            num(f.energy_fo1_fj_per_cycle, 4),
            f.energy_fo4_fj_per_cycle.map(|e| num(e, 4)).unwrap_or_else(|| "-".into()),
            num(f.pc_to_x_ns, 4)
        ));
    }
    s.push_str("\n## Definitions\n\n");
    let held: Vec<String> = plan.inputs.iter().enumerate().skip(1).map(|(j, i)| format!("{i}={}", plan.held >> j & 1)).collect();
    s.push_str(&format!(
        "- The bench: 4 copies of {cell} in a chain, stage k on power-clock phase k, each phase its own source\n\
         \x20 SIN({a2} {a2} {f} 0 0 -90-90k) (a {per:.3} ns period, 0 to {a} V), VPB DC {vpb} V (the clock peak).\n\
         \x20 Stage k+1's {i0} pair is stage k's {o0} pair; every other input ({ins}) of every stage is an ideal\n\
         \x20 dual-rail signal on the phase before the stage's (P = bit * V_k-1, P{sfx} = (1 - bit) * V_k-1 over\n\
         \x20 each pulse of that phase). Their data are in tests/cases/sim/{cell}_chain.txt\n\
         \x20 (src/bench/stimulus.rs): the middle stage (stage {MIDDLE}) sees whole periods of a de Bruijn\n\
         \x20 sequence over its input vectors in its energy window (cycles {w0} to {w1}, after {w0} settling\n\
         \x20 cycles), and every stage sees every ordered pair of input vectors somewhere in the {n} cycles.\n\
         \x20 Every output pair ({outs}) that drives no stage drives the {i0} pair of a copy of the cell on the\n\
         \x20 next phase whose other inputs are held ({held}: the values under which each output follows {i0}),\n\
         \x20 so that every cell drives one copy of itself. Each output pair of every stage is read at its\n\
         \x20 crest in every cycle and compared with the spec's function of the stage's vector.\n\
         - The comparison load (spec [energy], the FO4 energy): the energy bench's own circuit, below under\n\
         \x20 \"Energy beside the kit and against ramp time\" and in docs/energy.md.\n",
        a2 = num(t.amplitude_v / 2.0, 2),
        f = 1.0 / t.period_s,
        per = t.period_s * 1e9,
        a = num(t.amplitude_v, 2),
        vpb = num(first.params.vpb_v, 2),
        w0 = plan.window.0,
        w1 = plan.window.1 - 1,
        n = plan.cycles(),
        held = if held.is_empty() { "none".to_string() } else { held.join(", ") },
    ));
    let a = t.amplitude_v;
    s.push_str(&format!(
        "- crest_high_v, low_margin_v: the levels of an output pair are read at the crest of its own phase\n\
         \x20 (spec [swing], measured_at = \"{at}\"): stage k at T/2 + kT/4 + nT in cycle n, where phase k is at\n\
         \x20 its peak. crest_high_v is the lowest level of the high rail of the middle stage (stage {MIDDLE}: the\n\
         \x20 cell driven by a cell, driving one copy of itself), over every output pair and every cycle (of P\n\
         \x20 and P{sfx}, whichever holds the 1). The other stages are judged by the same limits (the table\n\
         \x20 below: the gate) but are not in these figures.\n\
         \x20 The low rail's limit is crest low <= {lf} x A = {ll} V, where crest low is the highest level of\n\
         \x20 the rail that holds the 0; low_margin_v = {ll} V - crest low. The low level sits within a\n\
         \x20 fraction of a mV of ground (listed under Levels), where a relative comparison says nothing, so\n\
         \x20 its margin is the reported figure. Limit: crest_high_v >= {hf} x A = {hl} V.\n\
         - swing_v: crest_high_v - crest low.\n\
         - track_margin_v: from the crest to the end of hold (the 50 % falling crossing of the phase, its SDC\n\
         \x20 falling edge, 3T/4 + kT/4 + nT) the high rail must track the clock: at every instant\n\
         \x20 max(V(P), V(P{sfx})) >= {tf} x V(PC_k). track_margin_v is the lowest value of\n\
         \x20 max(V(P), V(P{sfx})) - {tf} x V(PC_k) over that interval (its two ends and every time point of the\n\
         \x20 transient in between, at most {step} ps apart), over every output pair of the middle stage and\n\
         \x20 every cycle. Limit: >= 0 V. The three limits are checked as the figure ecrl-swing/{cell} over\n\
         \x20 every checked copy (UNMET.md lists it when a point misses).\n",
        at = sw.measured_at,
        hf = sw.ecrl_high_min_frac,
        hl = num(sw.ecrl_high_min_frac * a, 3),
        lf = sw.ecrl_low_max_frac,
        ll = num(sw.ecrl_low_max_frac * a, 3),
        tf = sw.ecrl_track_frac,
        step = num(first.params.max_step_s * 1e12, 0),
    ));
    s.push_str(&format!(
        "- energy FO1 (energy_fo1_fj_per_cycle): the energy of one cell per power-clock cycle where it drives\n\
         \x20 one copy of itself: the integral of v*i of the middle stage's own power-clock source plus its share\n\
         \x20 of the bias source (the VPB source's integral divided by the {cells} cells on it), over whole\n\
         \x20 periods of the de Bruijn pattern after {w0} settling cycles (cycles {w0} to {w1}), divided by the\n\
         \x20 {nw} cycles, on the sine 4-phase 13.56 MHz power-clock with VPB at the clock peak.\n\
         - energy FO4 (energy_fo4_fj_per_cycle): the energy bench's, under the comparison load on the sine\n\
         \x20 clock, over the same cycles with the same data (below, and docs/energy.md).\n",
        cells = first.cells_on_vpb,
        w0 = plan.window.0,
        w1 = plan.window.1 - 1,
        nw = plan.window.1 - plan.window.0,
    ));
    s.push_str(&format!(
        "- pc_to_x_ns: from the 50 % rising crossing of the power-clock to the 50 % rising crossing of {o0}\n\
         \x20 (50 % of the amplitude) at stage {MIDDLE}; the mean over the cycles of the energy window where\n\
         \x20 {o0} rises from low (its value changes from 0 to 1). Where {o0} was already high the cycle before,\n\
         \x20 it starts from the level it kept after recovery (about one pFET threshold) and reaches 50 %\n\
         \x20 sooner; that mean is listed below (informative).\n"
    ));
    s.push_str(&energy_markdown(cell, figs, ramp, &first.params, &spec)?);
    s.push_str("\n## Netlist and models\n\n");
    for r in runs {
        let c = &r.params.models.corner;
        let net = shown(&r.params.netlist);
        let what = if r.params.netlist == crate::paths::pex_spice(c, cell) {
            format!(" (Magic extraction with parasitic capacitance, style {})", spec.rc_style(c)?)
        } else {
            String::new()
        };
        s.push_str(&format!(
            "- {c} {} C: netlist {net}{what}; models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section {c}\n",
            r.params.temp_c,
        ));
    }
    s.push_str(&format!(
        "\n## Swing against spec [swing]\n\nMargins in V (>= 0 is met) over every checked copy (the four stages, and the comparison load's copy\nwhere the run holds it): high = the lowest high rail - {hl} V, low = {ll} V - the highest low rail,\ntrack = the lowest tracking margin.\n\n",
        hl = num(sw.ecrl_high_min_frac * t.amplitude_v, 3),
        ll = num(sw.ecrl_low_max_frac * t.amplitude_v, 3),
    ));
    s.push_str("| corner | temp (C) | high (V) | low (V) | track (V) | verdict |\n");
    s.push_str("|--------|---------:|---------:|--------:|----------:|---------|\n");
    for r in runs {
        let m = r.swing(sw);
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} |\n",
            r.params.models.corner,
            r.params.temp_c,
            num(m.high_v, 4),
            num(m.low_v, 4),
            num(m.track_v, 4),
            if m.met() { "met".to_string() } else { format!("MISSED: {}", m.limits().iter().filter(|l| !l.2).map(|l| l.0).collect::<Vec<_>>().join(", ")) }
        ));
    }
    s.push_str(
        "\n## Levels (informative)\n\nThe highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold\n(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts\nof the FO1 energy.\n\n",
    );
    s.push_str("| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |\n");
    s.push_str("|--------|---------:|------:|------:|------:|------:|------:|------:|\n");
    for r in runs {
        let (hh, hl) = r.hold_worst();
        let w = r.window_cycles as f64;
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} |\n",
            r.params.models.corner,
            r.params.temp_c,
            num(r.crest_worst().1 * 1e3, 2),
            num(hh, 4),
            num(hl, 4),
            num(r.e_pc_j * 1e15 / w, 4),
            num(r.e_vpb_j * 1e15 / w / r.cells_on_vpb as f64, 4),
            r.pc_to_x_after_high_s().map(|d| num(d * 1e9, 4)).unwrap_or_else(|_| "-".into())
        ));
    }
    let (w0, w1) = plan.window;
    s.push_str(&format!(
        "\nEnergy of the middle stage's power-clock source in each cycle of the window (fJ), under the input\n\
         vector it holds ({ins}, as bits in that order; cycles {w0} to {}): the cell loses little while its\n\
         outputs repeat and most of its energy when they change.\n\n",
        w1 - 1
    ));
    s.push_str("| cycle | inputs |");
    for r in runs {
        s.push_str(&format!(" {} {} C |", r.params.models.corner, r.params.temp_c));
    }
    s.push_str("\n|------:|-------:|");
    s.push_str(&"------:|".repeat(runs.len()));
    s.push('\n');
    for (k, i) in (w0..w1).enumerate() {
        s.push_str(&format!("| {i} | {} |", vector_bits(plan.vectors[MIDDLE][i], plan.inputs.len())));
        for r in runs {
            s.push_str(&format!(" {} |", r.e_pc_cycle_j.get(k).map(|e| num(e * 1e15, 3)).unwrap_or_else(|| "-".into())));
        }
        s.push('\n');
    }
    Ok(s)
}

/// The section of the energy bench's figures: ours and the kit cell's at
/// each point, and ours against ramp time.
fn energy_markdown(cell: &str, figs: &[Figures], ramp: Option<&Ramp>, p: &super::chain::ChainParams, spec: &crate::spec::Spec) -> Result<String> {
    let plan = &p.plan;
    let e = &spec.energy;
    let cp = spec.comparison_point();
    let held: Vec<String> = plan.inputs.iter().enumerate().skip(1).map(|(j, i)| format!("{i}={}", plan.held >> j & 1)).collect();
    let held = if held.is_empty() { String::new() } else { format!(", their other inputs held at {}", held.join(", ")) };
    let mut s = String::from("\n## Energy beside the kit and against ramp time\n\n");
    s.push_str(
        "Measured by the energy bench (src/bench/energy.rs, `rotary sim energy`) to the definitions of\n\
         docs/energy.md, which the independent bench measures again; energy per power-clock cycle in fJ.\n\n",
    );
    s.push_str("| corner | temp (C) | ours, FO4 (fJ/cycle) | kit cell | kit (fJ/cycle) | kit / ours |\n");
    s.push_str("|--------|---------:|---------------------:|----------|---------------:|-----------:|\n");
    let dash = |v: Option<f64>| v.map(|x| num(x, 4)).unwrap_or_else(|| "-".into());
    for f in figs {
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} |\n",
            f.corner,
            f.temp_c,
            dash(f.energy_fo4_fj_per_cycle),
            f.kit_cell.as_deref().unwrap_or("-"),
            dash(f.kit_energy_fj_per_cycle),
            dash(f.kit_ratio)
        ));
    }
    let (w0, w1) = plan.window;
    s.push_str(&format!(
        "\n- ours, FO4: {cell} on phase {dut}, its first input pair driven by a copy of itself on phase {drv}\n\
         \x20 (fed by ideal dual-rail signals with stage 1's data of tests/cases/sim/{cell}_chain.txt), its other\n\
         \x20 inputs ideal signals with stage 2's data; each of its output pairs drives the first input pair of\n\
         \x20 {FANOUT} copies on phase {ld}{held}. The energy of its own power-clock source and its own VPB source\n\
         \x20 (DC {vpb} V) over cycles {w0} to {w1e} (from phase {dut}'s trough to its trough), divided by the\n\
         \x20 {nw} cycles, on the sine clock; its outputs agree with the spec's function at every crest.\n\
         - kit: the kit cell of the same function (spec [energy].kit_same_function), extracted from the kit's\n\
         \x20 GDS in our style, on a DC supply of its own at {kv} V; each input through the kit's inverter\n\
         \x20 ({inv}) on a supply of its own, fed with the same bits changing at phase {dut}'s 50 % rising\n\
         \x20 crossing; each output drives the first input of {FANOUT} copies of itself{held}. The energy of its\n\
         \x20 supply over the same cycles; its outputs agree with the function 1 ns before each cycle's end.\n\
         - kit / ours: the kit's energy divided by ours at the same point. The gate is {min} and the target {tgt}\n\
         \x20 at {cpc} {cpt} C (spec [energy].kit_energy_ratio_min and _target).\n",
        dut = super::energy::DUT_PHASE,
        drv = super::energy::DRIVER_PHASE,
        ld = super::energy::LOAD_PHASE,
        vpb = num(p.vpb_v, 2),
        w1e = w1 - 1,
        nw = w1 - w0,
        kv = num(e.kit_supply_v, 2),
        inv = crate::kit::cell::KIT_INVERTER,
        min = e.kit_energy_ratio_min,
        tgt = e.kit_energy_ratio_target,
        cpc = cp.corner,
        cpt = cp.temp_c,
    ));
    if let Some(r) = ramp {
        s.push_str(&format!(
            "\nAgainst the power-clock's ramp time: ours under the comparison load at {} {} C on a trapezoidal\n\
             clock, each phase rising from 0 to the amplitude in the ramp time centred on its 50 % rising\n\
             crossing and falling the same way (spec [energy].rise_time_sweep_ns). The change is from the row\n\
             above; spec [energy].ramp_test_load wants each step to lower the energy.\n\n",
            r.corner, r.temp_c
        ));
        s.push_str(&format!("| ramp (ns) | ours, {} (fJ/cycle) | change (fJ/cycle) |\n", r.load));
        s.push_str("|----------:|---------------------:|------------------:|\n");
        for (i, (ns, en)) in r.points.iter().enumerate() {
            let change = if i == 0 { "-".to_string() } else { num(en - r.points[i - 1].1, 4) };
            s.push_str(&format!("| {ns:?} | {} | {change} |\n", num(*en, 4)));
        }
    }
    Ok(s)
}

/// Writes `text` to `path` under a temporary name first, then renames it.
pub fn write_atomic(path: &Path, text: &str) -> Result<()> {
    crate::paths::write_atomic(path, text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn json_is_fixed_and_reads_back() {
        let p = Figures {
            corner: "tt".into(),
            temp_c: -40,
            amplitude_v: 1.8,
            crest_high_v: 1.79984,
            low_margin_v: 0.18016,
            swing_v: 1.8,
            track_margin_v: 0.09876543,
            energy_fo1_fj_per_cycle: -0.00001,
            energy_fo4_fj_per_cycle: None,
            pc_to_x_ns: 1.5,
            kit_cell: None,
            kit_energy_fj_per_cycle: None,
            kit_ratio: None,
        };
        let mut q = p.clone();
        q.energy_fo4_fj_per_cycle = Some(12.34567);
        q.kit_cell = Some("sky130_fd_sc_hd__buf_1".into());
        q.kit_energy_fj_per_cycle = Some(24.0);
        q.kit_ratio = Some(24.0 / 12.34567);
        let ramp = Ramp { corner: "tt".into(), temp_c: 27, load: "FO4".into(), points: vec![(0.1, 10.76), (1.0, 6.12345), (18.4, 5.0)] };
        let j = json("c", &[p.clone(), q.clone()], Some(&ramp), None);
        assert!(j.contains("\"crest_high_v\": 1.7998"));
        assert!(j.contains("\"low_margin_v\": 0.1802"));
        assert!(j.contains("\"swing_v\": 1.8000"));
        assert!(j.contains("\"track_margin_v\": 0.0988"));
        assert!(j.contains("\"energy_fo1_fj_per_cycle\": 0.0000"));
        assert!(j.contains("\"energy_fo4_fj_per_cycle\": null"));
        assert!(j.contains("\"pc_to_x_ns\": 1.5000, \"kit_cell\": null, \"kit_energy_fj_per_cycle\": null, \"kit_ratio\": null}"));
        assert!(j.contains("\"energy_fo4_fj_per_cycle\": 12.3457, \"pc_to_x_ns\": 1.5000, \"kit_cell\": \"sky130_fd_sc_hd__buf_1\", \"kit_energy_fj_per_cycle\": 24.0000, \"kit_ratio\": 1.9440}"), "{j}");
        assert!(j.contains("  \"energy_vs_ramp\": {\"corner\": \"tt\", \"temp_c\": 27, \"load\": \"FO4\", \"points\": [\n    {\"rise_ns\": 0.1, \"energy_fo4_fj_per_cycle\": 10.7600},\n    {\"rise_ns\": 1.0, \"energy_fo4_fj_per_cycle\": 6.1235},"), "{j}");
        let dir = std::env::temp_dir().join(format!("rotary-bench-report-{}", std::process::id()));
        let f = dir.join("r.json");
        write_atomic(&f, &j).unwrap();
        let (cell, back) = read_json(&f).unwrap();
        assert_eq!(cell, "c");
        assert_eq!(back.len(), 2);
        assert_eq!((back[0].kit_cell.as_deref(), back[1].kit_cell.as_deref()), (None, Some("sky130_fd_sc_hd__buf_1")));
        assert_eq!((back[1].energy_fo4_fj_per_cycle, back[1].kit_ratio), (Some(12.3457), Some(1.944)));
        let r = read_ramp(&f, "c").unwrap().unwrap();
        assert_eq!((r.corner.as_str(), r.temp_c, r.load.as_str()), ("tt", 27, "FO4"));
        assert_eq!(r.points, [(0.1, 10.76), (1.0, 6.1235), (18.4, 5.0)]);
        assert!(format!("{:#}", read_ramp(&f, "d").unwrap_err()).contains("not d"));
        assert_eq!(back[0].temp_c, -40);
        assert!((back[0].swing_v - 1.8).abs() < 1e-12);
        assert!((back[0].crest_high_v - 1.7998).abs() < 1e-12);
        assert!((back[0].low_margin_v - 0.1802).abs() < 1e-12);
        assert!((back[0].track_margin_v - 0.0988).abs() < 1e-12);
        std::fs::write(&f, "{\"cell\": \"c\", \"points\": [{\"corner\": \"tt\"}]}").unwrap();
        assert!(format!("{:#}", read_json(&f).unwrap_err()).contains("temp_c"));
        // a report of the old shape (no crest levels, no tracking margin) is refused by name
        std::fs::write(&f, "{\"cell\": \"c\", \"points\": [{\"corner\": \"tt\", \"temp_c\": 27, \"amplitude_v\": 1.8, \"swing_v\": 0.9, \"energy_fj_per_cycle\": 8, \"pc_to_x_ns\": 1.5}]}").unwrap();
        let e = format!("{:#}", read_json(&f).unwrap_err());
        assert!(e.contains("crest_high_v") && e.contains("r.json"), "{e}");
        // one without the kit's figures, or without a ramp's energy, too
        write_atomic(&f, &j.replace(", \"kit_ratio\": null", "")).unwrap();
        let e = format!("{:#}", read_json(&f).unwrap_err());
        assert!(e.contains("point 0 has no \"kit_ratio\""), "{e}");
        write_atomic(&f, &j.replace("\"energy_fo4_fj_per_cycle\": 6.1235", "\"energy\": 6.1235")).unwrap();
        let e = format!("{:#}", read_ramp(&f, "c").unwrap_err());
        assert!(e.contains("point 1 has no number \"energy_fo4_fj_per_cycle\""), "{e}");
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn layout_member_beside_the_points_or_alone() {
        use super::super::parasitics::{ground_nodes, Layout, NetCaps, PairCoupling};
        let l = Layout {
            cell: "c".into(),
            gds: "/x/c.gds".into(),
            netlist: "/x/c.spice".into(),
            ground: ground_nodes("VGND"),
            area_um2: 19.4208,
            size_um: (2.38, 8.16),
            nets: vec![NetCaps { net: "X".into(), role: "output", ground_ff: 0.8, total_ff: 1.5 }],
            pairs: vec![PairCoupling { rail: "X".into(), complement: "X_N".into(), coupling_ff: 0.4 }],
        };
        let p = Figures {
            corner: "tt".into(),
            temp_c: 27,
            amplitude_v: 1.8,
            crest_high_v: 1.8,
            low_margin_v: 0.18,
            swing_v: 1.8,
            track_margin_v: 0.1,
            energy_fo1_fj_per_cycle: 8.0,
            energy_fo4_fj_per_cycle: Some(20.5),
            pc_to_x_ns: 1.5,
            kit_cell: None,
            kit_energy_fj_per_cycle: None,
            kit_ratio: None,
        };
        let dir = std::env::temp_dir().join(format!("rotary-bench-report-layout-{}", std::process::id()));
        let f = dir.join("r.json");
        // beside the points: both read back, the points unchanged
        write_atomic(&f, &json("c", &[p.clone()], None, Some(&l))).unwrap();
        let v: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&f).unwrap()).unwrap();
        assert_eq!(v["layout"]["pairs"][0]["coupling_ff"].as_f64(), Some(0.4));
        assert_eq!(read_json(&f).unwrap().1.len(), 1);
        assert_eq!(read_points(&f, "c").unwrap().len(), 1);
        assert!(format!("{:#}", read_points(&f, "d").unwrap_err()).contains("not d"));
        // alone: no points list, and none read back
        let alone = json("c", &[], None, Some(&l));
        assert!(!alone.contains("points"));
        write_atomic(&f, &alone).unwrap();
        assert!(read_points(&f, "c").unwrap().is_empty());
        assert_eq!(json("c", &[p.clone()], None, None), format!("{{\n  \"cell\": \"c\",\n{}\n}}\n", points_json(&[p])));
        std::fs::remove_dir_all(&dir).ok();
    }
}

//! reports/<cell>.json and reports/<cell>.md from the chain runs: the figures at
//! each corner and temperature, formatted deterministically (fixed decimals,
//! points in the spec's order), written under a temporary name and renamed.

use super::chain::{ChainResult, CELLS_ON_VPB, MIDDLE};
use anyhow::{bail, Context, Result};
use std::path::Path;

/// The figures of one point, as reported.
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub corner: String,
    pub temp_c: i32,
    pub amplitude_v: f64,
    /// Lowest high rail minus highest low rail at the end of hold, over every stage and cycle.
    pub swing_v: f64,
    pub energy_fj_per_cycle: f64,
    pub pc_to_x_ns: f64,
}

impl Figures {
    pub fn of(r: &ChainResult) -> Result<Figures> {
        Ok(Figures {
            corner: r.params.models.corner.clone(),
            temp_c: r.params.temp_c,
            amplitude_v: r.params.timing.amplitude_v,
            swing_v: r.hold_swing_v(),
            energy_fj_per_cycle: r.energy_per_cycle_j() * 1e15,
            pc_to_x_ns: r.pc_to_x_s()? * 1e9,
        })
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

pub fn json(cell: &str, pts: &[Figures]) -> String {
    let mut s = format!("{{\n  \"cell\": \"{cell}\",\n  \"points\": [\n");
    for (i, p) in pts.iter().enumerate() {
        s.push_str(&format!(
            "    {{\"corner\": \"{}\", \"temp_c\": {}, \"amplitude_v\": {}, \"swing_v\": {}, \"energy_fj_per_cycle\": {}, \"pc_to_x_ns\": {}}}{}\n",
            p.corner,
            p.temp_c,
            num(p.amplitude_v, 3),
            num(p.swing_v, 4),
            num(p.energy_fj_per_cycle, 4),
            num(p.pc_to_x_ns, 4),
            if i + 1 < pts.len() { "," } else { "" }
        ));
    }
    s.push_str("  ]\n}\n");
    s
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
        out.push(Figures {
            corner: p["corner"].as_str().with_context(|| format!("{}: point {i} has no \"corner\"", path.display()))?.to_string(),
            temp_c: p["temp_c"].as_i64().with_context(|| format!("{}: point {i} has no \"temp_c\"", path.display()))? as i32,
            amplitude_v: f("amplitude_v")?,
            swing_v: f("swing_v")?,
            energy_fj_per_cycle: f("energy_fj_per_cycle")?,
            pc_to_x_ns: f("pc_to_x_ns")?,
        });
    }
    Ok((cell, out))
}

/// The netlist as the report names it: relative to the repository when inside it.
fn shown(p: &Path) -> String {
    let root = crate::paths::root();
    p.strip_prefix(&root).map(|r| r.display().to_string()).unwrap_or_else(|_| p.display().to_string())
}

pub fn markdown(cell: &str, runs: &[ChainResult], swing_limits: (f64, f64)) -> Result<String> {
    let Some(first) = runs.first() else { bail!("no runs to report") };
    let t = &first.params.timing;
    let mut s = format!("# {cell}: measured figures\n\n");
    s.push_str("Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the\n");
    s.push_str("extracted netlist with parasitics; the same figures are in the JSON beside this file.\n\n");
    s.push_str("| corner | temp (C) | amplitude (V) | swing_v (V) | energy (fJ/cycle) | pc_to_x (ns) |\n");
    s.push_str("|--------|---------:|--------------:|------------:|------------------:|-------------:|\n");
    for r in runs {
        let f = Figures::of(r)?;
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} |\n",
            f.corner,
            f.temp_c,
            num(f.amplitude_v, 3),
            num(f.swing_v, 4),
            num(f.energy_fj_per_cycle, 4),
            num(f.pc_to_x_ns, 4)
        ));
    }
    s.push_str("\n## Definitions\n\n");
    s.push_str(&format!(
        "- The bench: 4 copies of {cell} in a chain, stage k on power-clock phase k, each phase its own source\n\
         \x20 SIN({a2} {a2} {f} 0 0 -90-90k) (a {per:.3} ns period, 0 to {a} V), a 5th copy loading stage 3 so that\n\
         \x20 every cell drives one copy of itself, VPB DC {vpb} V (the clock peak). The input is an ideal phase-3\n\
         \x20 dual-rail signal: A = bit * V_3, A_N = (1 - bit) * V_3 over each V_3 pulse, bits from\n\
         \x20 tests/cases/sim/chain_bits.txt (two settling cycles, two periods of the de Bruijn pattern 0011,\n\
         \x20 then fixed-seed random bits).\n",
        a2 = num(t.amplitude_v / 2.0, 2),
        f = 1.0 / t.period_s,
        per = t.period_s * 1e9,
        a = num(t.amplitude_v, 2),
        vpb = num(first.params.vpb_v, 2)
    ));
    s.push_str(
        "- swing_v: the lowest level of the high output rail minus the highest level of the low output rail\n\
         \x20 (of X and X_N, whichever holds the 1 and the 0) at the end of hold of each stage: its SDC falling\n\
         \x20 edge, the 50 % falling crossing of its phase (3T/4 + kT/4 + nT), taken over all four stages and\n\
         \x20 every cycle. At that instant the phase itself is at half the amplitude, so the high rail cannot\n\
         \x20 exceed about half of it; the levels at the crest are listed below for comparison.\n",
    );
    s.push_str(&format!(
        "- energy_fj_per_cycle: the energy of one cell per power-clock cycle in the chain where each cell\n\
         \x20 drives one copy of itself: the integral of v*i of its own power-clock source plus its share of\n\
         \x20 the bias source (the VPB source's integral divided by the {CELLS_ON_VPB} cells on it), over whole\n\
         \x20 periods of the de Bruijn data pattern (0011 for one input) after 2 settling cycles, on the sine\n\
         \x20 4-phase 13.56 MHz power-clock with VPB at the clock peak; measured on stage {MIDDLE} (a middle\n\
         \x20 stage), over its cycles 2 to 10 (two pattern periods), divided by 8.\n"
    ));
    s.push_str(&format!(
        "- pc_to_x_ns: from the 50 % rising crossing of the power-clock to the 50 % rising crossing of X\n\
         \x20 (50 % of the amplitude) at stage {MIDDLE}, which drives one copy of itself; the mean over the\n\
         \x20 cycles of the energy window where X rises from low (its data changes from 0 to 1). Where X\n\
         \x20 was already high the cycle before, it starts from the level it kept after recovery (about one\n\
         \x20 pFET threshold) and reaches 50 % sooner; that mean is listed below (informative).\n"
    ));
    s.push_str("\n## Netlist and models\n\n");
    let spec = crate::spec::Spec::load()?;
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
        "\n## Levels (informative)\n\nRails over every stage and cycle. Swing limit at the end of hold (spec [swing]): high rail >= {} V,\nlow rail <= {} V.\n\n",
        num(swing_limits.0 * t.amplitude_v, 3),
        num(swing_limits.1 * t.amplitude_v, 3)
    ));
    s.push_str("| corner | temp (C) | end of hold: lowest high (V) | highest low (V) | crest: lowest high (V) | highest low (V) | crest swing (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |\n");
    s.push_str("|--------|---------:|------:|------:|------:|------:|------:|------:|------:|------:|\n");
    for r in runs {
        let (hh, hl) = r.hold_worst();
        let (ch, cl) = r.crest_worst();
        let w = r.window_cycles as f64;
        s.push_str(&format!(
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
            r.params.models.corner,
            r.params.temp_c,
            num(hh, 4),
            num(hl, 4),
            num(ch, 4),
            num(cl, 4),
            num(r.crest_swing_v(), 4),
            num(r.e_pc_j * 1e15 / w, 4),
            num(r.e_vpb_j * 1e15 / w / CELLS_ON_VPB as f64, 4),
            r.pc_to_x_after_high_s().map(|d| num(d * 1e9, 4)).unwrap_or_else(|_| "-".into())
        ));
    }
    let (w0, w1) = super::stimulus::energy_cycles();
    s.push_str(&format!(
        "\nEnergy of the middle stage's power-clock source in each cycle of the window (fJ), with the bit it\nholds (cycles {w0} to {}): the cell loses little while its data repeats and most of its energy\nwhen the data changes.\n\n",
        w1 - 1
    ));
    s.push_str("| corner | temp (C) |");
    for i in w0..w1 {
        s.push_str(&format!(" {i}: {} |", first.params.bits[i]));
    }
    s.push_str("\n|--------|---------:|");
    s.push_str(&"------:|".repeat(w1 - w0));
    s.push('\n');
    for r in runs {
        s.push_str(&format!("| {} | {} |", r.params.models.corner, r.params.temp_c));
        for e in &r.e_pc_cycle_j {
            s.push_str(&format!(" {} |", num(e * 1e15, 3)));
        }
        s.push('\n');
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
            swing_v: 0.91234567,
            energy_fj_per_cycle: -0.00001,
            pc_to_x_ns: 1.5,
        };
        let j = json("c", &[p.clone(), p.clone()]);
        assert!(j.contains("\"swing_v\": 0.9123"));
        assert!(j.contains("\"energy_fj_per_cycle\": 0.0000"));
        assert!(j.contains("\"pc_to_x_ns\": 1.5000"));
        let dir = std::env::temp_dir().join(format!("rotary-bench-report-{}", std::process::id()));
        let f = dir.join("r.json");
        write_atomic(&f, &j).unwrap();
        let (cell, back) = read_json(&f).unwrap();
        assert_eq!(cell, "c");
        assert_eq!(back.len(), 2);
        assert_eq!(back[0].temp_c, -40);
        assert!((back[0].swing_v - 0.9123).abs() < 1e-12);
        std::fs::write(&f, "{\"cell\": \"c\", \"points\": [{\"corner\": \"tt\"}]}").unwrap();
        assert!(format!("{:#}", read_json(&f).unwrap_err()).contains("temp_c"));
        std::fs::remove_dir_all(&dir).ok();
    }
}

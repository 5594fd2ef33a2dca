//! The energy figures where a user reads them: the table of docs/energy.md
//! (our FO4 energy, the kit cell's and the ratio at every CI point; the ramp
//! sweep) and its plot docs/energy_ramp.svg, both made from the committed
//! reports/<cell>.json by `rotary sim energy-docs`. tests/sim_energy_docs.rs
//! makes them again from the reports and compares, so the page cannot
//! drift from the figures.

use anyhow::{bail, Context, Result};
use std::fmt::Write;
use std::path::Path;

/// The lines that enclose the generated part of docs/energy.md.
pub const BEGIN: &str = "<!-- begin: made by `rotary sim energy-docs` from reports/<cell>.json; do not edit -->";
pub const END: &str = "<!-- end: made by `rotary sim energy-docs` -->";
/// The plot's file beside the page.
pub const SVG_NAME: &str = "energy_ramp.svg";

/// One CI point of a cell's report.
#[derive(Debug, Clone, PartialEq)]
pub struct AtPoint {
    pub corner: String,
    pub temp_c: i32,
    pub ours_fj: f64,
    pub kit_cell: String,
    pub kit_fj: f64,
    pub ratio: f64,
}

/// A cell's energy figures, as its report gives them.
#[derive(Debug, Clone, PartialEq)]
pub struct CellEnergy {
    pub cell: String,
    pub points: Vec<AtPoint>,
    /// (rise ns, FO4 fJ per cycle), in the report's order
    pub ramp: Vec<(f64, f64)>,
    /// where the ramp was simulated
    pub ramp_corner: String,
    pub ramp_temp_c: i32,
}

/// The energy figures of a report's text (docs/energy.md's contract): every
/// point's energy_fo4_fj_per_cycle, kit_cell, kit_energy_fj_per_cycle and
/// kit_ratio, and energy_vs_ramp. A missing or non-numeric field is an error
/// naming the file, the point and the field.
pub fn parse(text: &str, what: &str) -> Result<CellEnergy> {
    let v: serde_json::Value = serde_json::from_str(text).with_context(|| format!("{what}: not JSON"))?;
    let cell = v["cell"].as_str().with_context(|| format!("{what}: no \"cell\""))?.to_string();
    let pts = v["points"].as_array().with_context(|| format!("{what}: no \"points\" list"))?;
    let mut points = Vec::new();
    for (i, p) in pts.iter().enumerate() {
        let num = |k: &str| p[k].as_f64().with_context(|| format!("{what}: point {i} has no number \"{k}\""));
        let txt = |k: &str| p[k].as_str().map(String::from).with_context(|| format!("{what}: point {i} has no \"{k}\""));
        points.push(AtPoint {
            corner: txt("corner")?,
            temp_c: p["temp_c"].as_i64().with_context(|| format!("{what}: point {i} has no \"temp_c\""))? as i32,
            ours_fj: num("energy_fo4_fj_per_cycle")?,
            kit_cell: txt("kit_cell")?,
            kit_fj: num("kit_energy_fj_per_cycle")?,
            ratio: num("kit_ratio")?,
        });
    }
    let r = &v["energy_vs_ramp"];
    if !r.is_object() {
        bail!("{what}: no \"energy_vs_ramp\"");
    }
    let mut ramp = Vec::new();
    for (i, p) in r["points"].as_array().with_context(|| format!("{what}: energy_vs_ramp has no \"points\" list"))?.iter().enumerate() {
        let num = |k: &str| p[k].as_f64().with_context(|| format!("{what}: energy_vs_ramp point {i} has no number \"{k}\""));
        ramp.push((num("rise_ns")?, num("energy_fo4_fj_per_cycle")?));
    }
    Ok(CellEnergy {
        cell,
        points,
        ramp,
        ramp_corner: r["corner"].as_str().with_context(|| format!("{what}: energy_vs_ramp has no \"corner\""))?.to_string(),
        ramp_temp_c: r["temp_c"].as_i64().with_context(|| format!("{what}: energy_vs_ramp has no \"temp_c\""))? as i32,
    })
}

/// The energy figures of reports/<cell>.json.
pub fn read(cell: &str) -> Result<CellEnergy> {
    let path = crate::paths::report_json(cell);
    let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read the report (make report CELL={cell})", path.display()))?;
    let e = parse(&text, &path.display().to_string())?;
    if e.cell != cell {
        bail!("{}: the report names cell {}, not {cell}", path.display(), e.cell);
    }
    Ok(e)
}

/// The commit that last changed any of `files` (short hash), from git.
pub fn last_commit(files: &[std::path::PathBuf]) -> Result<String> {
    let root = crate::paths::root();
    let out = std::process::Command::new("git")
        .arg("-C")
        .arg(&root)
        .args(["log", "-1", "--format=%h", "--"])
        .args(files)
        .output()
        .context("git log: cannot run git")?;
    let h = String::from_utf8_lossy(&out.stdout).trim().to_string();
    if !out.status.success() || h.is_empty() {
        bail!("git log -1 -- {files:?}: no commit holds these files ({})", String::from_utf8_lossy(&out.stderr).trim());
    }
    Ok(h)
}

/// The generated part of docs/energy.md: the kit table at every point, the
/// verdicts at the comparison point, the ramp table and the plot's image.
pub fn block(cells: &[CellEnergy], spec: &crate::spec::Spec, commit: &str) -> Result<String> {
    let e = &spec.energy;
    let cp = spec.comparison_point();
    let mut o = String::new();
    writeln!(o, "{BEGIN}").unwrap();
    writeln!(o).unwrap();
    writeln!(o, "From reports/<cell>.json as committed at {commit} (`rotary sim report`), by `rotary sim energy-docs`.").unwrap();
    writeln!(o).unwrap();
    writeln!(o, "Energy per cycle in fJ, FO4 (the comparison load), our cells on the sine power-clock, the kit cells at {} V DC:", e.kit_supply_v).unwrap();
    writeln!(o).unwrap();
    writeln!(o, "| cell | kit cell | corner | temp (C) | ours (fJ) | kit (fJ) | kit / ours |").unwrap();
    writeln!(o, "|------|----------|--------|---------:|----------:|---------:|-----------:|").unwrap();
    for c in cells {
        for p in &c.points {
            writeln!(o, "| {} | {} | {} | {} | {:.4} | {:.4} | {:.4} |", c.cell, p.kit_cell, p.corner, p.temp_c, p.ours_fj, p.kit_fj, p.ratio).unwrap();
        }
    }
    writeln!(o).unwrap();
    writeln!(
        o,
        "At the comparison point ({} {} C), against kit_energy_ratio_min {} (the gate) and kit_energy_ratio_target {}, and the ramp's fall at every step:",
        cp.corner, cp.temp_c, e.kit_energy_ratio_min, e.kit_energy_ratio_target
    )
    .unwrap();
    writeln!(o).unwrap();
    writeln!(o, "| cell | kit / ours | gate | target | energy falls at every ramp step |").unwrap();
    writeln!(o, "|------|-----------:|------|--------|------|").unwrap();
    for c in cells {
        let p = c
            .points
            .iter()
            .find(|p| p.corner == cp.corner && p.temp_c == cp.temp_c)
            .with_context(|| format!("{}: no figures at the comparison point {} {} C", c.cell, cp.corner, cp.temp_c))?;
        let kit = super::energy_gates::kit_figure(&c.cell, p.ours_fj, p.kit_fj, e)?;
        let ramp = super::energy_gates::ramp_figure(&c.cell, &c.ramp, e)?;
        let word = |k: &str| if kit.missed().iter().any(|x| x.key == k) { "missed" } else { "met" };
        let rises: Vec<String> = ramp.missed().iter().map(|x| format!("rises {} ({:+.4} fJ)", x.key, x.value)).collect();
        writeln!(o, "| {} | {:.4} | {} | {} | {} |", c.cell, p.kit_fj / p.ours_fj, word("gate"), word("target"), if rises.is_empty() { "yes".to_string() } else { format!("no: {}", rises.join(", ")) }).unwrap();
    }
    writeln!(o).unwrap();
    let (rc, rt) = cells.first().map(|c| (c.ramp_corner.clone(), c.ramp_temp_c)).unwrap_or_default();
    writeln!(o, "Energy per cycle in fJ against the ramp time of the trapezoid power-clock, FO4, {rc} {rt} C (spec rise_time_sweep_ns):").unwrap();
    writeln!(o).unwrap();
    let head: Vec<String> = e.rise_time_sweep_ns.iter().map(|r| format!("{r} ns")).collect();
    writeln!(o, "| cell | {} |", head.join(" | ")).unwrap();
    writeln!(o, "|------|{}", "------:|".repeat(head.len())).unwrap();
    for c in cells {
        if c.ramp_corner != rc || c.ramp_temp_c != rt {
            bail!("{}: the ramp was simulated at {} {} C, the first cell's at {rc} {rt} C", c.cell, c.ramp_corner, c.ramp_temp_c);
        }
        let row: Vec<String> = c.ramp.iter().map(|(_, v)| format!("{v:.4}")).collect();
        writeln!(o, "| {} | {} |", c.cell, row.join(" | ")).unwrap();
    }
    writeln!(o).unwrap();
    writeln!(o, "![Energy per cycle against ramp time, each cell with the kit cell's energy at the same point]({SVG_NAME})").unwrap();
    writeln!(o).unwrap();
    writeln!(o, "{END}").unwrap();
    Ok(o)
}

/// `page` with its generated part replaced by `block`. The page must hold
/// BEGIN and END once each, in that order.
pub fn splice(page: &str, block: &str, what: &str) -> Result<String> {
    let (a, b) = (page.matches(BEGIN).count(), page.matches(END).count());
    if a != 1 || b != 1 {
        bail!("{what}: the generated part must be enclosed once by\n{BEGIN}\n...\n{END}\n(found {a} and {b})");
    }
    let i = page.find(BEGIN).unwrap();
    let j = page.find(END).unwrap();
    if j < i {
        bail!("{what}: the end line comes before the begin line");
    }
    let rest = &page[j + END.len()..];
    let rest = rest.strip_prefix('\n').unwrap_or(rest);
    Ok(format!("{}{}{}", &page[..i], block, rest))
}

/// The plot: one panel per cell, energy (fJ, linear) against ramp time (ns,
/// logarithmic), each panel on its own scale; the kit cell's energy at the
/// ramp's point as a dashed line. Plain SVG, no script.
pub fn svg(cells: &[CellEnergy]) -> Result<String> {
    if cells.is_empty() {
        bail!("no cells to plot");
    }
    let (pw, ph) = (300.0, 220.0);
    let (ml, mr, mt, mb) = (52.0, 12.0, 28.0, 40.0);
    let cols = 3usize;
    let rows = cells.len().div_ceil(cols);
    let (w, h) = (pw * cols as f64, ph * rows as f64);
    let mut o = String::new();
    writeln!(o, "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" viewBox=\"0 0 {w} {h}\" font-family=\"sans-serif\" font-size=\"11\">").unwrap();
    writeln!(o, "<rect width=\"{w}\" height=\"{h}\" fill=\"white\"/>").unwrap();
    for (n, c) in cells.iter().enumerate() {
        if c.ramp.len() < 2 || c.ramp.iter().any(|(r, e)| !(*r > 0.0 && e.is_finite())) {
            bail!("{}: the ramp needs two points or more, each at a ramp above 0 with a finite energy", c.cell);
        }
        let (x0, y0) = ((n % cols) as f64 * pw, (n / cols) as f64 * ph);
        let kit = c.points.iter().find(|p| p.corner == c.ramp_corner && p.temp_c == c.ramp_temp_c);
        let mut lo = c.ramp.iter().map(|p| p.1).fold(f64::INFINITY, f64::min);
        let mut hi = c.ramp.iter().map(|p| p.1).fold(f64::NEG_INFINITY, f64::max);
        if let Some(k) = kit {
            lo = lo.min(k.kit_fj);
            hi = hi.max(k.kit_fj);
        }
        let pad = ((hi - lo) * 0.1).max(hi.abs() * 0.02).max(1e-3);
        let (lo, hi) = (lo - pad, hi + pad);
        let (r0, r1) = (c.ramp[0].0.log10(), c.ramp[c.ramp.len() - 1].0.log10());
        let (r0, r1) = if r1 > r0 { (r0, r1) } else { (r0 - 1.0, r0 + 1.0) };
        let px = |r: f64| x0 + ml + (r.log10() - r0) / (r1 - r0) * (pw - ml - mr);
        let py = |e: f64| y0 + mt + (hi - e) / (hi - lo) * (ph - mt - mb);
        writeln!(o, "<text x=\"{:.1}\" y=\"{:.1}\" font-weight=\"bold\">{}</text>", x0 + ml, y0 + 16.0, c.cell).unwrap();
        writeln!(o, "<rect x=\"{:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{:.1}\" fill=\"none\" stroke=\"#888\"/>", x0 + ml, y0 + mt, pw - ml - mr, ph - mt - mb).unwrap();
        for (r, _) in &c.ramp {
            writeln!(o, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{r}</text>", px(*r), y0 + ph - mb + 14.0).unwrap();
        }
        writeln!(o, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">ramp time (ns), {} {} C</text>", x0 + ml + (pw - ml - mr) / 2.0, y0 + ph - 8.0, c.ramp_corner, c.ramp_temp_c).unwrap();
        for k in 0..=4 {
            let e = lo + (hi - lo) * k as f64 / 4.0;
            writeln!(o, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{e:.2}</text>", x0 + ml - 4.0, py(e) + 4.0).unwrap();
        }
        writeln!(o, "<text transform=\"translate({:.1},{:.1}) rotate(-90)\" text-anchor=\"middle\">fJ per cycle</text>", x0 + 12.0, y0 + mt + (ph - mt - mb) / 2.0).unwrap();
        if let Some(k) = kit {
            let y = py(k.kit_fj);
            writeln!(o, "<line x1=\"{:.1}\" y1=\"{y:.1}\" x2=\"{:.1}\" y2=\"{y:.1}\" stroke=\"#c33\" stroke-dasharray=\"5,3\"/>", x0 + ml, x0 + pw - mr).unwrap();
            writeln!(o, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\" fill=\"#c33\">{} {:.2} fJ</text>", x0 + pw - mr - 2.0, y - 3.0, k.kit_cell, k.kit_fj).unwrap();
        }
        let path: Vec<String> = c.ramp.iter().map(|(r, e)| format!("{:.1},{:.1}", px(*r), py(*e))).collect();
        writeln!(o, "<polyline points=\"{}\" fill=\"none\" stroke=\"#136\" stroke-width=\"1.5\"/>", path.join(" ")).unwrap();
        for (r, e) in &c.ramp {
            writeln!(o, "<circle cx=\"{:.1}\" cy=\"{:.1}\" r=\"2.5\" fill=\"#136\"/>", px(*r), py(*e)).unwrap();
        }
    }
    writeln!(o, "</svg>").unwrap();
    Ok(o)
}

/// Writes docs/energy_ramp.svg and the generated part of docs/energy.md from
/// the reports of `cells` (each through a temporary name, so that no reader
/// sees half a file).
pub fn write(cells: &[String], docs: &Path) -> Result<()> {
    let spec = crate::spec::Spec::load()?;
    let data: Vec<CellEnergy> = cells.iter().map(|c| read(c)).collect::<Result<_>>()?;
    let files: Vec<std::path::PathBuf> = cells.iter().map(|c| crate::paths::report_json(c)).collect();
    let commit = last_commit(&files)?;
    let page_path = docs.join("energy.md");
    let page = std::fs::read_to_string(&page_path).with_context(|| format!("{}: cannot read", page_path.display()))?;
    let new_page = splice(&page, &block(&data, &spec, &commit)?, &page_path.display().to_string())?;
    let plot = svg(&data)?;
    super::report::write_atomic(&docs.join(SVG_NAME), &plot)?;
    super::report::write_atomic(&page_path, &new_page)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn report(cell: &str, fo4: f64, kit: f64, ramp: &[f64]) -> String {
        let spec = crate::spec::Spec::load().unwrap();
        let pts: Vec<String> = spec
            .ci_points()
            .iter()
            .map(|p| format!("{{\"corner\": \"{}\", \"temp_c\": {}, \"energy_fo4_fj_per_cycle\": {fo4}, \"kit_cell\": \"k_{cell}\", \"kit_energy_fj_per_cycle\": {kit}, \"kit_ratio\": {}}}", p.corner, p.temp_c, kit / fo4))
            .collect();
        let rp: Vec<String> = spec.energy.rise_time_sweep_ns.iter().zip(ramp).map(|(r, e)| format!("{{\"rise_ns\": {r}, \"energy_fo4_fj_per_cycle\": {e}}}")).collect();
        format!("{{\"cell\": \"{cell}\", \"points\": [{}], \"energy_vs_ramp\": {{\"corner\": \"tt\", \"temp_c\": 27, \"load\": \"FO4\", \"points\": [{}]}}}}", pts.join(", "), rp.join(", "))
    }

    #[test]
    fn a_report_gives_its_energy_figures_or_names_what_is_missing() {
        let t = report("c", 10.0, 15.0, &[6.0, 5.0, 4.0, 3.0, 2.0, 1.0]);
        let e = parse(&t, "r.json").unwrap();
        assert_eq!((e.cell.as_str(), e.points.len(), e.ramp.len()), ("c", 6, 6));
        assert_eq!(e.points[1].kit_cell, "k_c");
        assert_eq!(e.ramp[3], (3.0, 3.0));
        for field in ["kit_energy_fj_per_cycle", "kit_ratio", "energy_fo4_fj_per_cycle", "kit_cell"] {
            let bad = t.replacen(&format!("\"{field}\""), "\"other\"", 1);
            let err = format!("{:#}", parse(&bad, "r.json").unwrap_err());
            assert!(err.contains("r.json") && err.contains(field), "{field}: {err}");
        }
        assert!(parse(&t.replace("\"energy_vs_ramp\"", "\"ramp\""), "r.json").unwrap_err().to_string().contains("energy_vs_ramp"));
        assert!(parse("{\"cell\": ", "r.json").unwrap_err().to_string().contains("not JSON"));
    }

    #[test]
    fn the_block_shows_each_point_the_verdicts_and_the_ramp() {
        let spec = crate::spec::Spec::load().unwrap();
        let a = parse(&report("a", 10.0, 15.0, &[6.0, 5.0, 4.0, 3.0, 2.0, 1.0]), "a").unwrap();
        let b = parse(&report("b", 10.0, 8.9, &[6.0, 5.0, 4.0, 4.5, 2.0, 1.0]), "b").unwrap();
        let t = block(&[a.clone(), b.clone()], &spec, "abc1234").unwrap();
        assert!(t.starts_with(BEGIN) && t.trim_end().ends_with(END));
        assert!(t.contains("committed at abc1234"));
        assert!(t.contains("| a | k_a | ss | 125 | 10.0000 | 15.0000 | 1.5000 |"), "{t}");
        assert!(t.contains("| a | 1.5000 | met | met | yes |"), "{t}");
        assert!(t.contains("| b | 0.8900 | missed | missed | no: rises 1-3ns (+0.5000 fJ) |"), "{t}");
        assert!(t.contains("| b | 6.0000 | 5.0000 | 4.0000 | 4.5000 | 2.0000 | 1.0000 |"), "{t}");
        let page = format!("# t\n\ntext\n\n{BEGIN}\nold\n{END}\nafter\n");
        let p = splice(&page, &t, "p").unwrap();
        assert!(p.starts_with("# t\n\ntext\n\n") && p.ends_with(&format!("{END}\nafter\n")) && !p.contains("old"));
        assert!(splice("no markers", &t, "p.md").unwrap_err().to_string().contains("p.md"));
        assert!(splice(&format!("{END}\n{BEGIN}\n"), &t, "p").is_err());
        let svg = svg(&[a, b]).unwrap();
        assert!(svg.starts_with("<svg") && svg.trim_end().ends_with("</svg>"));
        assert_eq!(svg.matches("<polyline").count(), 2);
        assert_eq!(svg.matches("stroke-dasharray").count(), 2);
    }
}

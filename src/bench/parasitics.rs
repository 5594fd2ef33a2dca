//! The layout figures of a drawn cell: its area (the prBoundary of its GDS)
//! and the wiring capacitance of its signal nets in the extraction with
//! parasitic capacitance at tt (build/pex/tt/<cell>.spice, Magic, cthresh 0).
//! Written as the "layout" section of reports/<cell>.json and a table in
//! reports/<cell>.md (`rotary sim parasitics`, and `rotary sim report` with
//! the chain's figures). The independent bench (src/indep/layout.rs) finds the
//! same figures by simulation.
//!
//! The figures are sums of the extraction's C elements (wiring only: the
//! transistors' own capacitances live in their models, not in these cards):
//! - to ground: every C between the net and a ground node (ground_nodes());
//! - total: every C between the net and any other node (ground, the other
//!   signals, PC, VPB, unnamed nodes such as an n-well `w_..#`);
//! - coupling: every C between the two rails of a dual-rail pair (A and A_N,
//!   X and X_N).

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The extraction the figures are read from: the tt corner (spec [corners].rc
/// names its Magic style).
pub const CORNER: &str = "tt";

/// The Markdown section's heading: the report's other sections keep theirs.
pub const MD_HEADING: &str = "## Layout parasitics";

/// The nodes that count as ground: the cell's ground pin (spec [library],
/// VGND: in our cells the substrate label on the p-well joins the substrate
/// to it), Magic's own substrate node VSUBS (its name when no label names the
/// substrate) and SPICE's node 0. VPB and PC are not ground (VPB sits at DC
/// but is the n-well's bias; PC is the supply): their share is in the total.
pub fn ground_nodes(ground_pin: &str) -> Vec<String> {
    vec![ground_pin.to_string(), "VSUBS".to_string(), "0".to_string()]
}

/// One C element of the extraction (farads).
#[derive(Debug, Clone, PartialEq)]
pub struct Cap {
    pub a: String,
    pub b: String,
    pub farads: f64,
}

/// Ground and total wiring capacitance of one signal net.
#[derive(Debug, Clone, PartialEq)]
pub struct NetCaps {
    pub net: String,
    /// "input" or "output"
    pub role: &'static str,
    pub ground_ff: f64,
    pub total_ff: f64,
}

/// The capacitance between the two rails of a dual-rail pair.
#[derive(Debug, Clone, PartialEq)]
pub struct PairCoupling {
    pub rail: String,
    pub complement: String,
    pub coupling_ff: f64,
}

/// The layout figures of one cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Layout {
    pub cell: String,
    pub gds: PathBuf,
    pub netlist: PathBuf,
    pub ground: Vec<String>,
    pub area_um2: f64,
    /// (width, height) of the boundary, um
    pub size_um: (f64, f64),
    pub nets: Vec<NetCaps>,
    pub pairs: Vec<PairCoupling>,
}

/// The dual-rail pairs of a [[cell]] of the spec: (rail, complement, role),
/// inputs first, in the spec's order.
pub fn signal_pairs(entry: &crate::spec::CellEntry, suffix: &str) -> Vec<(String, String, &'static str)> {
    let mut v: Vec<(String, String, &'static str)> = entry.inputs.iter().map(|i| (i.clone(), format!("{i}{suffix}"), "input")).collect();
    v.extend(entry.output_functions().into_iter().map(|(o, _)| (o.clone(), format!("{o}{suffix}"), "output")));
    v
}

/// (width, height) in um of the prBoundary (235/4) of cell `cell` of a GDS:
/// the bounding box of its boundary shapes in the cell itself.
pub fn gds_boundary_um(gds: &Path, cell: &str) -> Result<(f64, f64)> {
    let lib = crate::views::gds::read(gds)?;
    let s = lib.structs.iter().find(|s| s.name == cell).with_context(|| format!("{}: no cell {cell} in this GDS", gds.display()))?;
    let (layer, datatype) = crate::tech::Layer::Boundary.gds();
    let mut pts = Vec::new();
    for e in &s.elems {
        if let gds21::GdsElement::GdsBoundary(b) = e {
            if b.layer == layer && b.datatype == datatype {
                pts.extend(b.xy.iter().map(|p| (p.x as i64, p.y as i64)));
            }
        }
    }
    if pts.is_empty() {
        bail!("{}: cell {cell} has no prBoundary shape ({layer}/{datatype})", gds.display());
    }
    let (x0, x1) = (pts.iter().map(|p| p.0).min().unwrap(), pts.iter().map(|p| p.0).max().unwrap());
    let (y0, y1) = (pts.iter().map(|p| p.1).min().unwrap(), pts.iter().map(|p| p.1).max().unwrap());
    let um = lib.units.db_unit() * 1e6;
    Ok(((x1 - x0) as f64 * um, (y1 - y0) as f64 * um))
}

/// A SPICE value with an optional scale (a, f, p, n, u, m, k, meg, g, t) and
/// an optional unit F after it: 0.40167f, 4e-16, 0.
pub fn spice_value(s: &str) -> Option<f64> {
    let low = s.to_ascii_lowercase();
    let end = low
        .char_indices()
        .find(|&(i, c)| !(c.is_ascii_digit() || c == '.' || c == '+' || c == '-' || (c == 'e' && low[i + 1..].starts_with(|d: char| d.is_ascii_digit() || d == '-' || d == '+'))))
        .map(|(i, _)| i)
        .unwrap_or(low.len());
    let x: f64 = low[..end].parse().ok()?;
    let rest = &low[end..];
    let (scale, unit) = if let Some(u) = rest.strip_prefix("meg") {
        (1e6, u)
    } else {
        let mut c = rest.chars();
        match c.next() {
            None => (1.0, ""),
            Some('a') => (1e-18, c.as_str()),
            Some('f') => (1e-15, c.as_str()),
            Some('p') => (1e-12, c.as_str()),
            Some('n') => (1e-9, c.as_str()),
            Some('u') => (1e-6, c.as_str()),
            Some('m') => (1e-3, c.as_str()),
            Some('k') => (1e3, c.as_str()),
            Some('g') => (1e9, c.as_str()),
            Some('t') => (1e12, c.as_str()),
            Some(_) => return None,
        }
    };
    (unit.is_empty() || unit == "f").then_some(x * scale)
}

/// The pins and C elements of `.subckt cell` in an extracted netlist (`what`
/// names the file in errors). Lines continued with `+` are joined; cards other
/// than C (the devices) are passed over.
pub fn read_caps(text: &str, cell: &str, what: &str) -> Result<(Vec<String>, Vec<Cap>)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (i, raw) in text.lines().enumerate() {
        // a `$` starts a comment (Magic marks a node `$ **FLOATING`)
        let t = raw.split('$').next().unwrap_or("").trim();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        match (t.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.1.push(' ');
                last.1.push_str(rest);
            }
            _ => lines.push((i + 1, t.to_string())),
        }
    }
    let start = lines
        .iter()
        .position(|(_, l)| {
            let w: Vec<&str> = l.split_whitespace().collect();
            w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell
        })
        .with_context(|| format!("{what}: no .subckt {cell}"))?;
    let pins: Vec<String> = lines[start].1.split_whitespace().skip(2).filter(|p| !p.contains('=')).map(String::from).collect();
    let mut caps = Vec::new();
    let mut ended = false;
    for (n, l) in &lines[start + 1..] {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w[0].eq_ignore_ascii_case(".ends") {
            ended = true;
            break;
        }
        if !w[0].starts_with(['C', 'c']) {
            continue;
        }
        if w.len() != 4 {
            bail!("{what}: line {n}: capacitor {} is not `C<name> <node> <node> <value>`", w[0]);
        }
        let farads = spice_value(w[3]).with_context(|| format!("{what}: line {n}: capacitor {}: '{}' is not a value", w[0], w[3]))?;
        caps.push(Cap { a: w[1].to_string(), b: w[2].to_string(), farads });
    }
    if !ended {
        bail!("{what}: .subckt {cell} has no .ends");
    }
    Ok((pins, caps))
}

/// The capacitance figures of `pairs` from the C elements, with `ground` the
/// nodes that count as ground. Every net of a pair must be a pin of the
/// extraction.
pub fn figures(pins: &[String], caps: &[Cap], pairs: &[(String, String, &'static str)], ground: &[String], what: &str) -> Result<(Vec<NetCaps>, Vec<PairCoupling>)> {
    let sum = |f: &dyn Fn(&Cap) -> bool| caps.iter().filter(|c| f(c)).map(|c| c.farads).sum::<f64>() * 1e15;
    let mut nets = Vec::new();
    let mut couplings = Vec::new();
    for (rail, comp, role) in pairs {
        for n in [rail, comp] {
            if !pins.contains(n) {
                bail!("{what}: the extraction has no pin {n} (pins {pins:?})");
            }
            // the other end of a C that touches n once
            let other = |c: &Cap| -> Option<String> {
                match (&c.a == n, &c.b == n) {
                    (true, false) => Some(c.b.clone()),
                    (false, true) => Some(c.a.clone()),
                    _ => None,
                }
            };
            nets.push(NetCaps {
                net: n.clone(),
                role,
                ground_ff: sum(&|c| other(c).map_or(false, |o| ground.contains(&o))),
                total_ff: sum(&|c| other(c).is_some()),
            });
        }
        let coupling_ff = sum(&|c| (&c.a == rail && &c.b == comp) || (&c.a == comp && &c.b == rail));
        couplings.push(PairCoupling { rail: rail.clone(), complement: comp.clone(), coupling_ff });
    }
    Ok((nets, couplings))
}

/// The layout figures of a cell from its GDS and its extraction at tt, which
/// must name the tt corner's Magic style in its header.
pub fn measure(cell: &str, gds: &Path, netlist: &Path) -> Result<Layout> {
    let spec = crate::spec::Spec::load()?;
    let entry = spec.cell(cell).with_context(|| format!("{}: the spec lists no [[cell]] {cell}", crate::paths::spec().display()))?;
    let what = netlist.display().to_string();
    let text = std::fs::read_to_string(netlist).with_context(|| format!("{what}: cannot read the extraction"))?;
    let want = spec.rc_style(CORNER)?;
    match crate::flow::magic::header_style(&text) {
        Some(s) if s == want => {}
        Some(s) => bail!("{what}: extracted with style {s}, but the layout figures are read at {CORNER} ({want})"),
        None => bail!("{what}: its header names no extraction style (not `make pex CELL={cell} CORNER={CORNER}`)"),
    }
    let (pins, caps) = read_caps(&text, cell, &what)?;
    let ground = ground_nodes(&spec.library.ground_pin);
    let (nets, pairs) = figures(&pins, &caps, &signal_pairs(entry, &spec.library.complement_suffix), &ground, &what)?;
    let size_um = gds_boundary_um(gds, cell)?;
    Ok(Layout {
        cell: cell.to_string(),
        gds: gds.to_path_buf(),
        netlist: netlist.to_path_buf(),
        ground,
        area_um2: size_um.0 * size_um.1,
        size_um,
        nets,
        pairs,
    })
}

/// The figures of a library cell: build/gds/<cell>.gds (drawn when missing)
/// and build/pex/tt/<cell>.spice (extracted when missing or older than it).
pub fn measure_cell(cell: &str) -> Result<Layout> {
    let netlist = super::ensure_pex(cell, CORNER)?;
    measure(cell, &crate::paths::gds(cell), &netlist)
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

/// Decimals of the capacitances (fF): Magic writes 5, so nothing is lost.
const FF_DECIMALS: usize = 5;

/// A path as the report names it: relative to the repository when inside it.
fn shown(p: &Path) -> String {
    let root = crate::paths::root();
    p.strip_prefix(&root).map(|r| r.display().to_string()).unwrap_or_else(|_| p.display().to_string())
}

/// The report's "layout" member, as lines indented for the report's object
/// (no trailing comma or line break).
pub fn json_section(l: &Layout) -> String {
    let mut s = String::from("  \"layout\": {\n");
    s.push_str(&format!("    \"corner\": \"{CORNER}\",\n"));
    s.push_str(&format!("    \"gds\": \"{}\",\n", shown(&l.gds)));
    s.push_str(&format!("    \"netlist\": \"{}\",\n", shown(&l.netlist)));
    let g: Vec<String> = l.ground.iter().map(|n| format!("\"{n}\"")).collect();
    s.push_str(&format!("    \"ground_nodes\": [{}],\n", g.join(", ")));
    s.push_str(&format!("    \"width_um\": {}, \"height_um\": {},\n", num(l.size_um.0, 3), num(l.size_um.1, 3)));
    s.push_str(&format!("    \"area_um2\": {},\n", num(l.area_um2, 4)));
    s.push_str("    \"nets\": [\n");
    for (i, n) in l.nets.iter().enumerate() {
        s.push_str(&format!(
            "      {{\"net\": \"{}\", \"role\": \"{}\", \"c_ground_ff\": {}, \"c_total_ff\": {}}}{}\n",
            n.net,
            n.role,
            num(n.ground_ff, FF_DECIMALS),
            num(n.total_ff, FF_DECIMALS),
            if i + 1 < l.nets.len() { "," } else { "" }
        ));
    }
    s.push_str("    ],\n    \"pairs\": [\n");
    for (i, p) in l.pairs.iter().enumerate() {
        s.push_str(&format!(
            "      {{\"rail\": \"{}\", \"complement\": \"{}\", \"coupling_ff\": {}}}{}\n",
            p.rail,
            p.complement,
            num(p.coupling_ff, FF_DECIMALS),
            if i + 1 < l.pairs.len() { "," } else { "" }
        ));
    }
    s.push_str("    ]\n  }");
    s
}

/// The report's Markdown section (from its heading to its last line break).
pub fn markdown_section(l: &Layout) -> String {
    let mut s = format!("{MD_HEADING}\n\n");
    s.push_str(&format!(
        "Written by `rotary sim parasitics` (src/bench/parasitics.rs) from {} (its prBoundary, 235/4) and the\n\
         extraction with parasitic capacitance at {CORNER}, {} (Magic, cthresh 0). The capacitances are\n\
         the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.\n\
         To ground: the C elements between the net and {}. Total: between the net and every other node\n\
         (ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The\n\
         independent bench (src/indep/layout.rs) finds each figure again by simulation.\n\n",
        shown(&l.gds),
        shown(&l.netlist),
        l.ground.join(", ")
    ));
    s.push_str(&format!("Area: {} um2 ({} x {} um).\n\n", num(l.area_um2, 4), num(l.size_um.0, 3), num(l.size_um.1, 3)));
    s.push_str("| net | role | to ground (fF) | total (fF) |\n|-----|------|---------------:|-----------:|\n");
    for n in &l.nets {
        s.push_str(&format!("| {} | {} | {} | {} |\n", n.net, n.role, num(n.ground_ff, FF_DECIMALS), num(n.total_ff, FF_DECIMALS)));
    }
    s.push_str("\n| pair | coupling (fF) |\n|------|--------------:|\n");
    for p in &l.pairs {
        s.push_str(&format!("| {} / {} | {} |\n", p.rail, p.complement, num(p.coupling_ff, FF_DECIMALS)));
    }
    s
}

/// `md` with its layout section replaced by `section` (in place), or with
/// `section` appended when it has none.
pub fn splice_markdown(md: &str, section: &str) -> String {
    let head = format!("\n{MD_HEADING}\n");
    match md.find(&head) {
        Some(i) => {
            let from = i + 1;
            let to = md[from + head.len() - 1..].find("\n## ").map(|j| from + head.len() - 1 + j + 1).unwrap_or(md.len());
            let mut out = md[..from].to_string();
            out.push_str(section);
            if to < md.len() {
                out.push('\n');
                out.push_str(&md[to..]);
            }
            out
        }
        None => format!("{}\n\n{section}", md.trim_end()),
    }
}

/// Writes the layout figures into reports/<cell>.json and reports/<cell>.md,
/// keeping the chain's points and sections when the report has them (a cell
/// without a chain report gets a report with the layout figures alone).
pub fn write_reports(l: &Layout) -> Result<()> {
    write_reports_to(l, &crate::paths::report_json(&l.cell), &crate::paths::report_md(&l.cell))
}

/// write_reports() into the JSON report `jp` and the Markdown report `mp`.
/// Both are read before either is written: a bad report stops it unchanged.
pub fn write_reports_to(l: &Layout, jp: &Path, mp: &Path) -> Result<()> {
    let points = if jp.is_file() { super::report::read_points(jp, &l.cell)? } else { vec![] };
    let ramp = if jp.is_file() { super::report::read_ramp(jp, &l.cell)? } else { None };
    let md = if mp.is_file() {
        let old = std::fs::read_to_string(mp).with_context(|| format!("{}: cannot read", mp.display()))?;
        splice_markdown(&old, &markdown_section(l))
    } else {
        format!("# {}: measured figures\n\n{}", l.cell, markdown_section(l))
    };
    super::report::write_atomic(jp, &super::report::json(&l.cell, &points, ramp.as_ref(), Some(l)))?;
    super::report::write_atomic(mp, &md)
}

/// One line per figure, for the command's output.
pub fn describe(l: &Layout) -> Vec<String> {
    let mut v = vec![format!("{}: area {} um2 ({} x {} um)", l.cell, num(l.area_um2, 4), num(l.size_um.0, 3), num(l.size_um.1, 3))];
    for n in &l.nets {
        v.push(format!("{}: {} {}: to ground {} fF, total {} fF", l.cell, n.role, n.net, num(n.ground_ff, FF_DECIMALS), num(n.total_ff, FF_DECIMALS)));
    }
    for p in &l.pairs {
        v.push(format!("{}: coupling {} - {}: {} fF", l.cell, p.rail, p.complement, num(p.coupling_ff, FF_DECIMALS)));
    }
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "* rotary-slice: c extracted by Magic from c.gds with style ngspice(), capacitance only (cthresh 0)\n\
        .subckt c A A_N X\n+ X_N PC VPB VGND\n\
        X0 VGND A_N X VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.1 ps=1 w=0.42 l=0.15\n\
        C0 PC A 0.00328f\nC1 A_N PC 0\nC2 A_N A 0.15f\nC13 X X_N 0.40167f\nC14 X_N X 1e-18\n\
        C18 X VGND 0.79942f\nC19 VGND X_N 0.82077f\nC20 X VSUBS 0.01f\nC21 w_1_2# X 0.1f\nC22 X 0 2a $ **FLOATING\n.ends\n";

    fn pairs() -> Vec<(String, String, &'static str)> {
        vec![("A".into(), "A_N".into(), "input"), ("X".into(), "X_N".into(), "output")]
    }

    #[test]
    fn values_with_scales_and_units() {
        let near = |s: &str, want: f64| (spice_value(s).unwrap() - want).abs() <= 1e-12 * want.abs();
        assert!(near("0.40167f", 0.40167e-15) && near("4e-16", 4e-16) && near("2a", 2e-18));
        assert!(near("1.5pF", 1.5e-12) && near("3meg", 3e6) && near("1E-15", 1e-15) && near("-1e+2f", -1e-13));
        assert_eq!(spice_value("0"), Some(0.0));
        assert_eq!(spice_value("x"), None);
        assert_eq!(spice_value("1fx"), None);
        assert_eq!(spice_value("1q"), None);
    }

    #[test]
    fn ground_total_and_coupling_are_sums_of_c_elements() {
        let (pins, caps) = read_caps(NET, "c", "n.spice").unwrap();
        assert_eq!(pins, ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"]);
        assert_eq!(caps.len(), 10);
        let g = ground_nodes("VGND");
        let (nets, cp) = figures(&pins, &caps, &pairs(), &g, "n.spice").unwrap();
        let x = nets.iter().find(|n| n.net == "X").unwrap();
        // VGND, VSUBS and node 0 are ground; the n-well node and X_N are not
        assert!((x.ground_ff - (0.79942 + 0.01 + 0.002)).abs() < 1e-12, "{x:?}");
        assert!((x.total_ff - (0.40167 + 0.001 + 0.79942 + 0.01 + 0.1 + 0.002)).abs() < 1e-12, "{x:?}");
        let xn = nets.iter().find(|n| n.net == "X_N").unwrap();
        assert!((xn.ground_ff - 0.82077).abs() < 1e-12 && xn.role == "output");
        let an = nets.iter().find(|n| n.net == "A_N").unwrap();
        assert!((an.total_ff - 0.15).abs() < 1e-12 && an.ground_ff == 0.0 && an.role == "input");
        // both orders of a pair's C elements count
        assert!((cp[1].coupling_ff - 0.40267).abs() < 1e-12 && (cp[0].coupling_ff - 0.15).abs() < 1e-12);
        assert_eq!(nets.iter().map(|n| n.net.as_str()).collect::<Vec<_>>(), ["A", "A_N", "X", "X_N"]);
        // a pair net the extraction does not have is an error naming the file
        let bad = vec![("B".to_string(), "B_N".to_string(), "input")];
        assert!(format!("{:#}", figures(&pins, &caps, &bad, &g, "n.spice").unwrap_err()).contains("n.spice"));
    }

    #[test]
    fn bad_extractions_are_named() {
        let e = read_caps(NET, "d", "n.spice").unwrap_err();
        assert!(format!("{e:#}").contains("no .subckt d"));
        let e = read_caps(".subckt c A\nC0 A B\n.ends\n", "c", "n.spice").unwrap_err();
        assert!(format!("{e:#}").contains("line 2"), "{e:#}");
        let e = read_caps(".subckt c A\nC0 A B 1q\n.ends\n", "c", "n.spice").unwrap_err();
        assert!(format!("{e:#}").contains("'1q'"), "{e:#}");
        assert!(read_caps(".subckt c A\nC0 A B 1f\n", "c", "n.spice").is_err());
    }

    fn layout() -> Layout {
        Layout {
            cell: "c".into(),
            gds: "/x/c.gds".into(),
            netlist: "/x/c.spice".into(),
            ground: ground_nodes("VGND"),
            area_um2: 2.38 * 8.16,
            size_um: (2.38, 8.16),
            nets: vec![NetCaps { net: "X".into(), role: "output", ground_ff: 0.799421, total_ff: -0.0000001 }],
            pairs: vec![PairCoupling { rail: "X".into(), complement: "X_N".into(), coupling_ff: 0.40167 }],
        }
    }

    #[test]
    fn sections_are_fixed_and_spliced_in_place() {
        let l = layout();
        let j = format!("{{\n{}\n}}\n", json_section(&l));
        let v: serde_json::Value = serde_json::from_str(&j).unwrap();
        assert_eq!(v["layout"]["area_um2"].as_f64(), Some(19.4208));
        assert_eq!(v["layout"]["nets"][0]["c_ground_ff"].as_f64(), Some(0.79942));
        assert!(j.contains("\"c_total_ff\": 0.00000}"), "{j}");
        assert_eq!(v["layout"]["pairs"][0]["coupling_ff"].as_f64(), Some(0.40167));
        assert_eq!(v["layout"]["ground_nodes"][1], "VSUBS");
        let sec = markdown_section(&l);
        assert!(sec.starts_with(MD_HEADING) && sec.contains("| X / X_N | 0.40167 |"));
        // appended after the chain's sections, then replaced in place
        let md = "# c\n\n## Definitions\n\ntext\n";
        let once = splice_markdown(md, &sec);
        assert!(once.starts_with(md.trim_end()) && once.ends_with(&sec));
        let mut l2 = l.clone();
        l2.pairs[0].coupling_ff = 0.1;
        let twice = splice_markdown(&once, &markdown_section(&l2));
        assert_eq!(twice.matches(MD_HEADING).count(), 1);
        assert!(twice.contains("| X / X_N | 0.10000 |") && !twice.contains("0.40167"));
        // a section in the middle keeps what follows it
        let mid = format!("# c\n\n{sec}\n## Later\n\nmore\n");
        let again = splice_markdown(&mid, &markdown_section(&l2));
        assert!(again.contains("| X / X_N | 0.10000 |") && again.ends_with("\n## Later\n\nmore\n"), "{again}");
    }

    #[test]
    fn a_cell_without_a_chain_report_gets_the_layout_alone_and_a_chain_report_keeps_its_points() {
        let dir = std::env::temp_dir().join(format!("rotary-parasitics-reports-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let (jp, mp) = (dir.join("c.json"), dir.join("c.md"));
        let l = layout();
        write_reports_to(&l, &jp, &mp).unwrap();
        let v: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&jp).unwrap()).unwrap();
        assert_eq!(v["cell"], "c");
        assert!(v.get("points").is_none() && v["layout"]["nets"][0]["net"] == "X");
        let md = std::fs::read_to_string(&mp).unwrap();
        assert!(md.starts_with("# c: measured figures\n\n## Layout parasitics\n"), "{md}");
        // a chain report: its points and sections stay, the layout is added, then replaced
        let pt = "{\"corner\": \"tt\", \"temp_c\": 27, \"amplitude_v\": 1.800, \"crest_high_v\": 1.8000, \"low_margin_v\": 0.1794, \"swing_v\": 1.7994, \"track_margin_v\": 0.0966, \"energy_fo1_fj_per_cycle\": 8.2797, \"energy_fo4_fj_per_cycle\": 12.1000, \"pc_to_x_ns\": 1.5311, \"kit_cell\": \"k\", \"kit_energy_fj_per_cycle\": 12.2000, \"kit_ratio\": 1.0083}";
        let ramp = "  \"energy_vs_ramp\": {\"corner\": \"tt\", \"temp_c\": 27, \"load\": \"FO4\", \"points\": [\n    {\"rise_ns\": 0.1, \"energy_fo4_fj_per_cycle\": 10.7600},\n    {\"rise_ns\": 18.4, \"energy_fo4_fj_per_cycle\": 5.0000}\n  ]}";
        let chain = format!("{{\n  \"cell\": \"c\",\n  \"points\": [\n    {pt}\n  ],\n{ramp}\n}}\n");
        std::fs::write(&jp, &chain).unwrap();
        std::fs::write(&mp, "# c: measured figures\n\n## Definitions\n\nx\n").unwrap();
        write_reports_to(&l, &jp, &mp).unwrap();
        let mut l2 = l.clone();
        l2.area_um2 = 1.0;
        write_reports_to(&l2, &jp, &mp).unwrap();
        let text = std::fs::read_to_string(&jp).unwrap();
        assert!(text.starts_with(chain.trim_end().trim_end_matches('}').trim_end()), "{text}");
        assert!(text.contains("\"area_um2\": 1.0000,") && text.matches("\"layout\"").count() == 1, "{text}");
        let md = std::fs::read_to_string(&mp).unwrap();
        assert!(md.starts_with("# c: measured figures\n\n## Definitions\n\nx\n\n## Layout parasitics\n") && md.matches(MD_HEADING).count() == 1);
        // a report of another cell is refused, and nothing is written
        std::fs::write(&jp, chain.replace("\"c\"", "\"d\"")).unwrap();
        let before = std::fs::read_to_string(&mp).unwrap();
        assert!(format!("{:#}", write_reports_to(&l, &jp, &mp).unwrap_err()).contains("not c"));
        assert_eq!(std::fs::read_to_string(&mp).unwrap(), before);
        std::fs::remove_dir_all(&dir).ok();
    }
}

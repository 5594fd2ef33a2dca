//! Wrapper of netgen (see flow/mod.rs): LVS of an extracted layout netlist
//! against a schematic.
//!
//! netgen exits 0 on a mismatch, so the verdict is read from its report: the
//! top cells must "match uniquely" with no property error, and their pin lists
//! must be equivalent (text) and equal by name (JSON).
//!
//! A cell without devices (the tap) netgen does not compare: its final result
//! reads "... has no elements and/or nodes.  Not checked.", it still prints
//! "Cell pin lists are equivalent." when a pin is missing or renamed, and its
//! JSON drops the unmatched pins. Such a cell is compared here by its nets:
//! both circuits hold no device (netgen's "Contents of circuit" lines), the
//! same nets and disconnected pins, the same pins by name read from the two
//! netlists themselves, and no "(no matching pin)" row in netgen's table.
//!
//! netgen matches pins by name, so two ports exchanged in a .subckt line still
//! "match"; SPICE instantiates by position. The port order is checked here
//! (spec [lvs]): the .subckt line of the layout netlist and of the schematic,
//! each read from its file, list the same pins in the same order, and where
//! the cell is a [[cell]] of the spec with `ports`, that order.

use crate::kit::Kit;
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The typed result of one LVS comparison.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct LvsReport {
    pub layout_cell: String,
    pub schematic_cell: String,
    /// "Final result: Circuits match uniquely." for the whole comparison.
    pub unique_match: bool,
    /// Device properties (W, L, ...) differ past the setup's tolerance:
    /// "Property errors were found.", "Netlists match uniquely with property
    /// errors." or "The following cells had property errors:".
    pub property_errors: bool,
    /// netgen's property lines, one per property past its tolerance, as
    /// printed: "w circuit1: 0.42   circuit2: 0.4263   (delta=1.49%, cutoff=1%)".
    pub property_mismatches: Vec<String>,
    /// "Netlists match uniquely" (with or without property errors): the
    /// devices and nets matched one to one, whatever the pins and properties.
    pub netlists_match: bool,
    /// "Cell pin lists are equivalent." in the top cells' pin table.
    pub pins_equivalent: bool,
    pub layout_pins: Vec<String>,
    pub schematic_pins: Vec<String>,
    pub layout_devices: usize,
    pub schematic_devices: usize,
    pub layout_nets: usize,
    pub schematic_nets: usize,
    /// The report's "Final result" line(s), for the message.
    pub final_result: String,
    pub report: PathBuf,
    /// netgen did not compare the cells: "has no elements and/or nodes. Not
    /// checked." (a cell without devices). The verdict is then by nets.
    pub not_compared: bool,
    /// Rows of the top cells' pin table with "(no matching pin)".
    pub unmatched_pin_rows: usize,
    /// netgen's "Contents of circuit" of the two top cells (from its log):
    /// devices, nets and disconnected pins; None when the log lacks them.
    pub layout_contents: Option<Contents>,
    pub schematic_contents: Option<Contents>,
    /// The pins of the layout netlist's .subckt line, in its order.
    pub layout_port_order: Vec<String>,
    /// The pins of the schematic's .subckt line, in its order, as written.
    pub schematic_port_order: Vec<String>,
    /// The `ports` of the spec's [[cell]] of the schematic's cell (else of the
    /// layout's cell); None when neither is a spec cell with `ports`.
    pub spec_port_order: Option<Vec<String>>,
}

/// What netgen says a circuit holds before comparing ("Circuit c contains N
/// device instances." / "Circuit contains M nets, and K disconnected pins.").
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Contents {
    pub devices: usize,
    pub nets: usize,
    pub disconnected_pins: usize,
}

impl LvsReport {
    /// The gate: a unique match, no property error, equal pin lists.
    pub fn is_match(&self) -> bool {
        lvs_verdict(self)
    }
    pub fn summary(&self) -> String {
        let mut s = String::new();
        if self.not_compared {
            s.push_str(&format!(
                "  netgen compared nothing (no devices); compared here by nets: contents layout {:?}, schematic {:?}\n",
                self.layout_contents, self.schematic_contents
            ));
        }
        if self.unmatched_pin_rows > 0 {
            s.push_str(&format!("  {} row(s) of netgen's pin table have no matching pin\n", self.unmatched_pin_rows));
        }
        s.push_str(&format!(
            "  .subckt port order: layout {:?}, schematic {:?}, spec {}\n",
            self.layout_port_order,
            self.schematic_port_order,
            self.spec_port_order.as_ref().map_or("(not a spec cell with ports)".to_string(), |p| format!("{p:?}"))
        ));
        for m in port_order_misses(self) {
            s.push_str(&format!("  {m}: FAIL\n"));
        }
        for m in &self.property_mismatches {
            s.push_str(&format!("  property past the tolerance: {m}\n"));
        }
        format!(
            "LVS {} (layout) vs {} (schematic): {}\n  final result: {}\n  devices {} / {}, nets {} / {}\n  pins layout {:?}\n  pins schematic {:?}\n  pin lists equivalent: {}, property errors: {}\n  report: {}\n{s}",
            self.layout_cell,
            self.schematic_cell,
            if self.is_match() { "MATCH" } else { "MISMATCH" },
            self.final_result,
            self.layout_devices,
            self.schematic_devices,
            self.layout_nets,
            self.schematic_nets,
            self.layout_pins,
            self.schematic_pins,
            self.pins_equivalent,
            self.property_errors,
            self.report.display()
        )
    }
}

/// What is wrong with the port order of a report: the layout's .subckt line
/// against the schematic's, and each against the spec's `ports` where there
/// are any. An order that could not be read (empty) is a miss, never a pass.
pub fn port_order_misses(r: &LvsReport) -> Vec<String> {
    let mut out = Vec::new();
    if r.layout_port_order.is_empty() {
        out.push("the layout netlist's .subckt line lists no port".to_string());
    }
    if r.schematic_port_order.is_empty() {
        out.push("the schematic's .subckt line lists no port".to_string());
    }
    if r.layout_port_order != r.schematic_port_order {
        out.push(format!(
            "port order of the layout {:?} differs from the schematic's {:?}",
            r.layout_port_order, r.schematic_port_order
        ));
    }
    if let Some(spec) = &r.spec_port_order {
        for (what, order) in [("layout", &r.layout_port_order), ("schematic", &r.schematic_port_order)] {
            if order != spec {
                out.push(format!("port order of the {what} {order:?} differs from the spec's ports {spec:?}"));
            }
        }
    }
    out
}

/// The LVS gate on a parsed report.
pub fn lvs_verdict(r: &LvsReport) -> bool {
    if !port_order_misses(r).is_empty() {
        return false;
    }
    let mut a: Vec<&String> = r.layout_pins.iter().collect();
    let mut b: Vec<&String> = r.schematic_pins.iter().collect();
    a.sort();
    b.sort();
    let placeholder = |p: &&String| p.contains("no matching pin") || p.contains("(no pin") || p.is_empty();
    if r.not_compared {
        // A cell without devices, by its nets (see the module comment).
        let (Some(l), Some(s)) = (r.layout_contents, r.schematic_contents) else { return false };
        return l.devices == 0
            && s.devices == 0
            && l == s
            && r.layout_devices == 0
            && r.schematic_devices == 0
            && !r.property_errors
            && r.property_mismatches.is_empty()
            && r.unmatched_pin_rows == 0
            && !a.is_empty()
            && a == b
            && !a.iter().any(placeholder)
            && a.windows(2).all(|w| w[0] != w[1]);
    }
    r.unmatched_pin_rows == 0
        && r.unique_match
        && !r.property_errors
        && r.property_mismatches.is_empty()
        && r.pins_equivalent
        && !a.is_empty()
        && a == b
        && !a.iter().any(placeholder)
        && r.layout_devices == r.schematic_devices
        && r.layout_devices > 0
}

/// Parses netgen's text report (out.txt) and JSON (out.json) for the
/// comparison of `lcell` (layout) with `scell` (schematic).
pub fn parse_report(text: &str, json: &str, lcell: &str, scell: &str) -> Result<LvsReport> {
    let mut r = LvsReport { layout_cell: lcell.into(), schematic_cell: scell.into(), ..Default::default() };
    let finals: Vec<&str> = text.lines().filter(|l| l.starts_with("Final result")).collect();
    if finals.is_empty() {
        bail!("netgen report has no 'Final result' line: the comparison did not finish");
    }
    // The line after "Final result:" may carry the text when netgen breaks it.
    let mut fr = String::new();
    for (i, l) in text.lines().enumerate() {
        if l.starts_with("Final result") {
            fr = l.to_string();
            if l.trim_end().ends_with(':') {
                if let Some(next) = text.lines().nth(i + 1) {
                    fr.push(' ');
                    fr.push_str(next.trim());
                }
            }
        }
    }
    r.final_result = fr.clone();
    r.unique_match = fr.contains("Circuits match uniquely.");
    r.property_errors = text.contains("Property errors were found")
        || text.contains("match uniquely with property errors")
        || text.contains("had property errors")
        || fr.contains("property errors");
    r.property_mismatches = text
        .lines()
        .map(str::trim)
        .filter(|l| l.contains(" circuit1: ") && l.contains(" circuit2: ") && l.contains("(delta="))
        .map(|l| l.to_string())
        .collect();
    r.netlists_match = text.lines().any(|l| l.starts_with("Netlists match uniquely"));

    // The top cells' pin table: the last "Subcircuit pins:" block naming both.
    let lines: Vec<&str> = text.lines().collect();
    let mut verdict_line: Option<&str> = None;
    for (i, l) in lines.iter().enumerate() {
        if *l == "Subcircuit pins:" {
            let head = lines.get(i + 1).copied().unwrap_or("");
            if cell_header_names(head, lcell, scell) {
                verdict_line = lines[i..].iter().find(|x| x.starts_with("Cell pin lists")).copied();
            }
        }
    }
    // netgen compares bottom-up, the top cells last; a long name may be cut
    // in the table's header, so fall back to the last pin verdict.
    if verdict_line.is_none() {
        verdict_line = lines.iter().rev().find(|x| x.starts_with("Cell pin lists")).copied();
    }
    r.pins_equivalent = verdict_line.map_or(false, |l| l.trim() == "Cell pin lists are equivalent.");
    r.unmatched_pin_rows = top_pin_table(&lines, lcell, scell).iter().filter(|(a, b)| a == NO_PIN || b == NO_PIN).count();
    r.not_compared = !r.unique_match && fr.contains("has no elements and/or nodes") && fr.contains("Not checked");

    // The JSON entry of the top cells: pins, devices and nets by name.
    let v: serde_json::Value = serde_json::from_str(json).context("netgen JSON report is not JSON")?;
    let arr = v.as_array().context("netgen JSON report is not a list")?;
    let top = arr.iter().rev().find(|e| {
        e.get("name")
            .and_then(|n| n.as_array())
            .map_or(false, |n| n.len() == 2 && n[0].as_str() == Some(lcell) && n[1].as_str() == Some(scell))
    });
    let Some(top) = top else {
        if r.not_compared {
            // No devices: netgen compared nothing. The pins come from its table
            // (its JSON drops the unmatched ones); lvs() puts the netlists' own
            // pins and netgen's contents in.
            for (a, b) in top_pin_table(&lines, lcell, scell) {
                if a != NO_PIN && !r.layout_pins.contains(&a) {
                    r.layout_pins.push(a);
                }
                if b != NO_PIN && !r.schematic_pins.contains(&b) {
                    r.schematic_pins.push(b);
                }
            }
            return Ok(r);
        }
        bail!("netgen JSON report has no comparison of {lcell} with {scell}");
    };
    let strs = |x: &serde_json::Value| -> Vec<String> {
        x.as_array().map(|a| a.iter().map(|s| s.as_str().unwrap_or("").to_string()).collect()).unwrap_or_default()
    };
    if let Some(p) = top.get("pins").and_then(|p| p.as_array()) {
        if p.len() == 2 {
            r.layout_pins = strs(&p[0]);
            r.schematic_pins = strs(&p[1]);
        }
    }
    let count = |x: &serde_json::Value| -> usize {
        x.as_array()
            .map(|a| a.iter().filter_map(|d| d.as_array().and_then(|d| d.get(1)).and_then(|n| n.as_u64())).sum::<u64>() as usize)
            .unwrap_or(0)
    };
    if let Some(d) = top.get("devices").and_then(|d| d.as_array()) {
        if d.len() == 2 {
            r.layout_devices = count(&d[0]);
            r.schematic_devices = count(&d[1]);
        }
    }
    if let Some(n) = top.get("nets").and_then(|n| n.as_array()) {
        if n.len() == 2 {
            r.layout_nets = n[0].as_u64().unwrap_or(0) as usize;
            r.schematic_nets = n[1].as_u64().unwrap_or(0) as usize;
        }
    }
    Ok(r)
}

const NO_PIN: &str = "(no matching pin)";

/// The rows (layout, schematic) of the top cells' "Subcircuit pins:" table:
/// the block whose header names both cells, else the last block.
fn top_pin_table(lines: &[&str], lcell: &str, scell: &str) -> Vec<(String, String)> {
    let starts: Vec<usize> = (0..lines.len()).filter(|&i| lines[i] == "Subcircuit pins:").collect();
    let start = starts
        .iter()
        .rev()
        .find(|&&i| cell_header_names(lines.get(i + 1).copied().unwrap_or(""), lcell, scell))
        .or(starts.last());
    let Some(&i) = start else { return vec![] };
    let mut rows = Vec::new();
    // header, rule, rows, rule
    for l in lines.iter().skip(i + 3) {
        if l.starts_with("---") || l.trim().is_empty() {
            break;
        }
        if let Some((a, b)) = l.split_once('|') {
            rows.push((a.trim().to_string(), b.trim().to_string()));
        }
    }
    rows
}

/// netgen's "Contents of circuit 1/2" blocks in its log for the two cells (the
/// last ones printed for those names).
pub fn parse_contents(log: &str, lcell: &str, scell: &str) -> (Option<Contents>, Option<Contents>) {
    let lines: Vec<&str> = log.lines().collect();
    let mut found: [Option<Contents>; 2] = [None, None];
    for (i, l) in lines.iter().enumerate() {
        let Some(rest) = l.strip_prefix("Contents of circuit ") else { continue };
        let (k, cell) = match rest.split_once(':') {
            Some((k, c)) => (k.trim(), c.trim().trim_start_matches("Circuit:").trim().trim_matches('\'')),
            None => continue,
        };
        let idx = match k {
            "1" if cell == lcell => 0,
            "2" if cell == scell => 1,
            _ => continue,
        };
        let num = |s: &str, after: &str| -> Option<usize> {
            s.split(after).nth(1)?.split_whitespace().next()?.trim_end_matches(',').parse().ok()
        };
        let dev = lines.get(i + 1).and_then(|s| num(s, " contains "));
        let nets_line = lines.get(i + 2).copied().unwrap_or("");
        let nets = num(nets_line, "Circuit contains ");
        let disc = num(nets_line, " and ").or(if nets_line.contains("disconnected") { None } else { Some(0) });
        if let (Some(devices), Some(nets), Some(disconnected_pins)) = (dev, nets, disc) {
            found[idx] = Some(Contents { devices, nets, disconnected_pins });
        }
    }
    (found[0], found[1])
}

/// "Circuit 1: <lcell>   |Circuit 2: <scell>   "
fn cell_header_names(head: &str, lcell: &str, scell: &str) -> bool {
    let Some((a, b)) = head.split_once('|') else { return false };
    let a = a.trim().strip_prefix("Circuit 1:").map(|s| s.trim());
    let b = b.trim().strip_prefix("Circuit 2:").map(|s| s.trim());
    a == Some(lcell) && b == Some(scell)
}

/// The spec's `ports` of the schematic's cell `scell`, else of the layout's
/// cell `lcell`: None when neither is a [[cell]] of the spec with `ports`
/// (a test structure with its own schematic, a kit cell as a stand-in).
pub fn spec_ports(lcell: &str, scell: &str) -> Result<Option<Vec<String>>> {
    let spec = crate::spec::Spec::load()?;
    Ok([scell, lcell].iter().find_map(|c| spec.cell(c).and_then(|e| e.ports.clone())))
}

/// netgen LVS of `lcell` in `layout` against `scell` in `schematic`, in `run`.
pub fn lvs(kit: &Kit, layout: &Path, lcell: &str, schematic: &Path, scell: &str, run: &Path) -> Result<LvsReport> {
    for (p, what) in [(layout, "layout netlist"), (schematic, "schematic")] {
        if !p.is_file() {
            bail!("{}: {what} not found", p.display());
        }
    }
    super::magic::check_cell_name(lcell)?;
    super::magic::check_cell_name(scell)?;
    let layout = super::magic::absolute(layout)?;
    let schematic = super::magic::absolute(schematic)?;
    let out_txt = run.join("lvs.out.txt");
    let out_json = run.join("lvs.out.json");
    let _ = std::fs::remove_file(&out_txt);
    let _ = std::fs::remove_file(&out_json);
    let args = vec![
        "-batch".to_string(),
        "lvs".to_string(),
        format!("{} {lcell}", layout.display()),
        format!("{} {scell}", schematic.display()),
        kit.netgen_setup().display().to_string(),
        out_txt.display().to_string(),
        "-json".to_string(),
    ];
    let log_path = run.join("netgen.log");
    let log = super::magic::run_logged("netgen", &args, run, kit, &log_path)?;
    let text = std::fs::read_to_string(&out_txt)
        .with_context(|| format!("{}: netgen wrote no report (log {})", out_txt.display(), log_path.display()))?;
    let json = std::fs::read_to_string(&out_json)
        .with_context(|| format!("{}: netgen wrote no JSON report (log {})", out_json.display(), log_path.display()))?;
    let mut r = parse_report(&text, &json, lcell, scell).with_context(|| format!("{}", out_txt.display()))?;
    r.report = out_txt;
    (r.layout_contents, r.schematic_contents) = parse_contents(&log, lcell, scell);
    // The port order of each .subckt line as written in its file.
    let read = |p: &Path, cell: &str| -> Result<Vec<String>> {
        let t = std::fs::read_to_string(p).with_context(|| format!("{}: cannot read", p.display()))?;
        super::magic::subckt_pins(&t, cell).with_context(|| format!("{}", p.display()))
    };
    r.layout_port_order = read(&layout, lcell)?;
    r.schematic_port_order = read(&schematic, scell)?;
    r.spec_port_order = spec_ports(lcell, scell)?;
    if r.not_compared {
        // By nets: the pins of the two netlists as written, and netgen's counts.
        r.layout_pins = r.layout_port_order.clone();
        r.schematic_pins = r.schematic_port_order.clone();
        if let (Some(l), Some(s)) = (r.layout_contents, r.schematic_contents) {
            r.layout_devices = l.devices;
            r.schematic_devices = s.devices;
            r.layout_nets = l.nets;
            r.schematic_nets = s.nets;
        }
    }
    Ok(r)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(v: &[&str]) -> Vec<String> {
        v.iter().map(|s| s.to_string()).collect()
    }

    fn matched() -> LvsReport {
        LvsReport {
            layout_cell: "a".into(),
            schematic_cell: "a".into(),
            unique_match: true,
            property_errors: false,
            pins_equivalent: true,
            layout_pins: pins(&["A", "X", "VGND"]),
            schematic_pins: pins(&["X", "A", "VGND"]),
            layout_devices: 4,
            schematic_devices: 4,
            layout_nets: 7,
            schematic_nets: 7,
            layout_port_order: pins(&["A", "X", "VGND"]),
            schematic_port_order: pins(&["A", "X", "VGND"]),
            spec_port_order: Some(pins(&["A", "X", "VGND"])),
            ..Default::default()
        }
    }

    /// `r` with the .subckt orders that the files of a good cell "c" with
    /// the one pin A would give.
    fn ordered(mut r: LvsReport) -> LvsReport {
        r.layout_port_order = pins(&["A"]);
        r.schematic_port_order = pins(&["A"]);
        r
    }

    #[test]
    fn unique_match_with_equal_pins_passes() {
        assert!(lvs_verdict(&matched()));
        // a cell that is not a spec cell: the layout's order is the schematic's
        let mut r = matched();
        r.spec_port_order = None;
        assert!(lvs_verdict(&r));
    }

    #[test]
    fn each_port_order_miss_fails() {
        let swapped = pins(&["X", "A", "VGND"]);
        let short = pins(&["A", "X"]);
        // the layout's order differs from the schematic's, which is the spec's
        let mut r = matched();
        r.layout_port_order = swapped.clone();
        assert!(!lvs_verdict(&r));
        assert_eq!(port_order_misses(&r).len(), 2, "{:?}", port_order_misses(&r));
        // the schematic's differs from the layout's, which is the spec's
        let mut r = matched();
        r.schematic_port_order = swapped.clone();
        assert!(!lvs_verdict(&r));
        assert_eq!(port_order_misses(&r).len(), 2, "{:?}", port_order_misses(&r));
        // layout and schematic agree with each other but not with the spec
        let mut r = matched();
        r.layout_port_order = swapped.clone();
        r.schematic_port_order = swapped.clone();
        assert!(!lvs_verdict(&r));
        let m = port_order_misses(&r);
        assert_eq!(m.len(), 2, "{m:?}");
        assert!(m.iter().all(|x| x.contains("spec")), "{m:?}");
        let mut r = matched();
        r.spec_port_order = Some(swapped.clone());
        assert!(!lvs_verdict(&r));
        // not a spec cell: layout and schematic differ, either way round
        for (l, s) in [(swapped.clone(), matched().schematic_port_order), (matched().layout_port_order, swapped.clone())] {
            let mut r = matched();
            r.spec_port_order = None;
            r.layout_port_order = l;
            r.schematic_port_order = s;
            assert!(!lvs_verdict(&r));
            assert_eq!(port_order_misses(&r).len(), 1);
        }
        // one port missing: from the layout, the schematic, or the spec's ports
        let mut r = matched();
        r.layout_port_order = short.clone();
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.schematic_port_order = short.clone();
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.spec_port_order = Some(short.clone());
        assert!(!lvs_verdict(&r));
        // an order that was not read is no pass, with or without the spec
        for spec in [None, Some(vec![])] {
            let mut r = matched();
            r.layout_port_order = vec![];
            r.schematic_port_order = vec![];
            r.spec_port_order = spec;
            assert!(!lvs_verdict(&r));
        }
    }

    #[test]
    fn each_miss_fails() {
        let mut r = matched();
        r.unique_match = false;
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.property_errors = true;
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.property_mismatches = vec!["w circuit1: 0.42   circuit2: 0.4263   (delta=1.49%, cutoff=1%)".into()];
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.pins_equivalent = false;
        assert!(!lvs_verdict(&r));
        // one pin short, one pin extra, one pin renamed
        let mut r = matched();
        r.layout_pins.pop();
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.layout_pins.push("VPB".into());
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.layout_pins[0] = "A_N".into();
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.layout_devices = 3;
        assert!(!lvs_verdict(&r));
        let mut r = matched();
        r.layout_pins = vec![];
        r.schematic_pins = vec![];
        assert!(!lvs_verdict(&r));
    }

    const TEXT_OK: &str = "Subcircuit pins:\nCircuit 1: c                |Circuit 2: c                \n---\nA    |A\n---\nCell pin lists are equivalent.\nDevice classes c and c are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n";
    const JSON_OK: &str = r#"[{"pins":[["1"],["1"]]},{"name":["c","c"],"devices":[[["n",2],["p",2]],[["n",2],["p",2]]],"nets":[5,5],"badnets":[],"badelements":[],"pins":[["A"],["A"]]}]"#;

    #[test]
    fn parses_a_match() {
        let r = parse_report(TEXT_OK, JSON_OK, "c", "c").unwrap();
        assert!(r.unique_match && r.pins_equivalent && !r.property_errors, "{r:?}");
        assert_eq!(r.layout_devices, 4);
        // the report alone holds no .subckt order (lvs() reads it from the files)
        assert!(!r.is_match());
        assert!(ordered(r).is_match());
    }

    #[test]
    fn parses_a_mismatch() {
        let t = TEXT_OK.replace("Circuits match uniquely.", "Netlists do not match.");
        assert!(!ordered(parse_report(&t, JSON_OK, "c", "c").unwrap()).is_match());
        let t = TEXT_OK.replace("Cell pin lists are equivalent.", "Cell pin lists for c and c altered to match.");
        assert!(!ordered(parse_report(&t, JSON_OK, "c", "c").unwrap()).is_match());
        let t = TEXT_OK.replace(".\n", ".\nProperty errors were found.\n");
        assert!(!ordered(parse_report(&t, JSON_OK, "c", "c").unwrap()).is_match());
        // netgen 1.5.321 on the buffer with one pFET's W 1.5 % past the
        // layout's: the final result names the pins, the property error
        // shows only above it and after it
        let t = TEXT_OK.replace(
            "Subcircuit pins:",
            "Netlists match uniquely with property errors.\nsky130_fd_pr__pfet_01v8:1 vs. sky130_fd_pr__pfet_01v8:MP1:\n w circuit1: 0.42   circuit2: 0.4263   (delta=1.49%, cutoff=1%)\n\nSubcircuit pins:",
        );
        let r = parse_report(&t, JSON_OK, "c", "c").unwrap();
        assert!(r.property_errors && r.netlists_match, "{r:?}");
        assert_eq!(r.property_mismatches, ["w circuit1: 0.42   circuit2: 0.4263   (delta=1.49%, cutoff=1%)"]);
        assert!(!ordered(r).is_match());
        let t = TEXT_OK.replace("Final result: Circuits match uniquely.\n.\n", "Final result: Top level cell failed pin matching.\n\nThe following cells had property errors:\n c\n");
        let r = parse_report(&t, JSON_OK, "c", "c").unwrap();
        assert!(r.property_errors && r.property_mismatches.is_empty() && !r.netlists_match, "{r:?}");
        assert!(!ordered(r).is_match());
        let r = parse_report(TEXT_OK, JSON_OK, "c", "c").unwrap();
        assert!(!r.property_errors && r.property_mismatches.is_empty() && !r.netlists_match);
        // a report cut short is an error, not a pass
        assert!(parse_report("Subcircuit pins:\n", JSON_OK, "c", "c").is_err());
        assert!(parse_report(TEXT_OK, "[]", "c", "c").is_err());
        // a row with no matching pin fails even where netgen says equivalent
        let t = TEXT_OK.replace("A    |A\n", "A    |A\n(no matching pin)    |B\n");
        assert!(!ordered(parse_report(&t, JSON_OK, "c", "c").unwrap()).is_match());
    }

    // netgen 1.5.321 on rs_tap_1 (no devices), as printed: the final result
    // says it compared nothing, and "Cell pin lists are equivalent." comes even
    // with a renamed pin (VPWR for VPB).
    fn tap_text(rows: &[(&str, &str)]) -> String {
        let mut t = String::from("\nCell rs_tap_1 (0) disconnected node: VPB\n\nSubcircuit pins:\nCircuit 1: rs_tap_1                        |Circuit 2: rs_tap_1                        \n-------------------------------------------|-------------------------------------------\n");
        for (a, b) in rows {
            t.push_str(&format!("{a:<43}|{b:<43}\n"));
        }
        t.push_str("---------------------------------------------------------------------------------------\nCell pin lists are equivalent.\nDevice classes rs_tap_1 and rs_tap_1 are equivalent.\n\nFinal result: Verify:  cell /x/rs_tap_1.spice has no elements and/or nodes.  Not checked.\n");
        t
    }
    const TAP_JSON: &str = r#"[{"pins":[["VPB","VGND"],["VPB","VGND"]]}]"#;
    const TAP_LOG: &str = "Contents of circuit 1:  Circuit: 'rs_tap_1'\nCircuit rs_tap_1 contains 0 device instances.\nCircuit contains 0 nets, and 2 disconnected pins.\nContents of circuit 2:  Circuit: 'rs_tap_1'\nCircuit rs_tap_1 contains 0 device instances.\nCircuit contains 0 nets, and 2 disconnected pins.\n\nCircuit rs_tap_1 contains no devices.\n";

    fn tap_report(rows: &[(&str, &str)], log: &str) -> LvsReport {
        let mut r = parse_report(&tap_text(rows), TAP_JSON, "rs_tap_1", "rs_tap_1").unwrap();
        (r.layout_contents, r.schematic_contents) = parse_contents(log, "rs_tap_1", "rs_tap_1");
        // the .subckt lines of the two files, and the spec's ports of the tap
        r.layout_port_order = pins(&["VPB", "VGND"]);
        r.schematic_port_order = pins(&["VPB", "VGND"]);
        r.spec_port_order = Some(pins(&["VPB", "VGND"]));
        r
    }

    #[test]
    fn a_cell_without_devices_is_compared_by_nets_and_pins() {
        let ok = tap_report(&[("VPB", "VPB"), ("VGND", "VGND")], TAP_LOG);
        assert!(ok.not_compared && !ok.unique_match, "{ok:?}");
        assert_eq!(ok.layout_contents, Some(Contents { devices: 0, nets: 0, disconnected_pins: 2 }));
        assert_eq!(ok.layout_pins, ["VPB", "VGND"]);
        assert!(ok.is_match(), "{}", ok.summary());
        // a wrong pin: VPWR in the schematic for VPB (netgen: "equivalent")
        let wrong = tap_report(&[("VGND", "VGND"), ("(no matching pin)", "VPWR"), ("(no matching pin)", "VPWR"), ("VPB", "(no matching pin)")], TAP_LOG);
        assert_eq!(wrong.unmatched_pin_rows, 3);
        assert!(!wrong.is_match(), "{}", wrong.summary());
        // the same pins read from the netlists, one renamed: fails on names alone
        let mut renamed = ok.clone();
        renamed.schematic_pins = vec!["VPWR".into(), "VGND".into()];
        assert!(!renamed.is_match());
        // a missing net: the layout has VGND only
        let log1 = TAP_LOG.replacen("0 nets, and 2 disconnected pins", "0 nets, and 1 disconnected pin", 1);
        let missing = tap_report(&[("VGND", "VGND"), ("(no matching pin)", "VPB"), ("(no matching pin)", "VPB")], &log1);
        assert_eq!(missing.layout_contents.unwrap().disconnected_pins, 1);
        assert!(!missing.is_match(), "{}", missing.summary());
        // the two ports exchanged in the schematic's .subckt line (netgen
        // compares nothing here), and in both lines against the spec's order
        let mut swapped = ok.clone();
        swapped.schematic_port_order = pins(&["VGND", "VPB"]);
        assert!(!swapped.is_match(), "{}", swapped.summary());
        swapped.layout_port_order = pins(&["VGND", "VPB"]);
        assert!(!swapped.is_match(), "{}", swapped.summary());
        let mut short = ok.clone();
        short.layout_pins.pop();
        short.layout_contents = missing.layout_contents;
        assert!(!short.is_match());
        // a device on one side only, or contents not found in the log: no verdict by nets
        let dev = TAP_LOG.replacen("contains 0 device instances", "contains 2 device instances", 1);
        assert!(!tap_report(&[("VPB", "VPB"), ("VGND", "VGND")], &dev).is_match());
        assert!(!tap_report(&[("VPB", "VPB"), ("VGND", "VGND")], "").is_match());
        // a device-less compare whose final result is a real mismatch is not "not compared"
        let t = tap_text(&[("VPB", "VPB")]).replace("has no elements and/or nodes.  Not checked.", "Netlists do not match.");
        assert!(parse_report(&t, TAP_JSON, "rs_tap_1", "rs_tap_1").is_err());
    }
}

// ---------------------------------------------------------------- GDS to verdict

/// A .subckt of a schematic file: name, pins, and whether it instantiates
/// another .subckt of the same file (a hierarchical schematic).
#[derive(Debug, Clone, PartialEq)]
pub struct SchematicCell {
    pub name: String,
    pub pins: Vec<String>,
    pub hierarchical: bool,
}

/// The .subckt headers of a SPICE/CDL text. Lenient on device cards (a user's
/// schematic may hold M, R, C lines): only .subckt/.ends and X lines matter.
pub fn schematic_cells(text: &str) -> Vec<SchematicCell> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let t = raw.trim();
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        if !t.starts_with('*') && !t.is_empty() {
            lines.push(t.to_string());
        }
    }
    let mut cells: Vec<(SchematicCell, Vec<String>)> = Vec::new();
    for l in &lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w[0].eq_ignore_ascii_case(".subckt") && w.len() >= 2 {
            let pins = w[2..].iter().filter(|p| !p.contains('=')).map(|s| s.to_string()).collect();
            cells.push((SchematicCell { name: w[1].to_string(), pins, hierarchical: false }, vec![]));
        } else if w[0].to_ascii_lowercase().starts_with('x') {
            if let Some(c) = cells.last_mut() {
                let model = w[1..].iter().filter(|p| !p.contains('=')).last().map(|s| s.to_string());
                c.1.extend(model);
            }
        }
    }
    let names: Vec<String> = cells.iter().map(|c| c.0.name.clone()).collect();
    cells
        .into_iter()
        .map(|(mut c, refs)| {
            c.hierarchical = refs.iter().any(|r| names.contains(r));
            c
        })
        .collect()
}

/// Picks the schematic cell to compare with layout cell `top`: the .subckt
/// named `top`, else the only .subckt of the file.
pub fn pick_schematic_cell(sch: &Path, top: &str) -> Result<SchematicCell> {
    let text = std::fs::read_to_string(sch).with_context(|| format!("{}: cannot read the schematic", sch.display()))?;
    let cells = schematic_cells(&text);
    if let Some(c) = cells.iter().find(|c| c.name == top) {
        return Ok(c.clone());
    }
    match cells.len() {
        0 => bail!("schematic {} has no .subckt {top} (it holds no .subckt at all)", sch.display()),
        1 => Ok(cells[0].clone()),
        n => bail!(
            "schematic {} has no .subckt {top} (it holds {n} others, none of them the only one: {})",
            sch.display(),
            cells.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(" ")
        ),
    }
}

/// The result of LVS from a GDS: the comparison, plus what the extraction
/// found (pins with no label, labels that join unconnected nodes).
#[derive(Debug, Clone)]
pub struct GdsLvs {
    pub report: LvsReport,
    /// Pins of the schematic with no label on the top cell.
    pub unlabelled_pins: Vec<String>,
    pub extraction: super::magic::LvsExtraction,
    /// Which bodies the cell taps (decides which splits are tolerated).
    pub taps: super::magic::BodyTaps,
    pub layout_netlist: PathBuf,
}
impl GdsLvs {
    /// The gate: netgen's unique match with equal pins, every pin labelled,
    /// and no name joining nets that the layout leaves apart.
    pub fn is_match(&self) -> bool {
        self.unlabelled_pins.is_empty() && self.bad_splits().is_empty() && self.report.is_match() && self.net_misses().is_empty()
    }
    /// For a cell that netgen did not compare (no devices): the layout's nets
    /// must be exactly the schematic's, which are its pins. A net of the
    /// layout that no pin names (a tap, well or wire left unconnected) and a
    /// pin with no net of the layout each fail.
    pub fn net_misses(&self) -> Vec<String> {
        if !self.report.not_compared {
            return vec![];
        }
        let mut out = Vec::new();
        for n in &self.extraction.nets {
            if !self.report.schematic_pins.contains(n) {
                out.push(format!("layout net {n} is no net of the schematic"));
            }
        }
        for p in &self.report.schematic_pins {
            if !self.extraction.nets.contains(p) {
                out.push(format!("schematic net {p} is no net of the layout"));
            }
        }
        out
    }
    pub fn bad_splits(&self) -> Vec<String> {
        super::magic::bad_splits(&self.extraction.split_labels, self.taps)
    }
    pub fn summary(&self) -> String {
        let mut s = self.report.summary();
        if self.report.not_compared {
            s.push_str(&format!("  layout nets (from the extraction): {:?}\n", self.extraction.nets));
        }
        for m in self.net_misses() {
            s.push_str(&format!("  {m}: FAIL\n"));
        }
        if !self.unlabelled_pins.is_empty() {
            s.push_str(&format!("  pins with no label on the top cell: {:?}\n", self.unlabelled_pins));
        }
        for (label, nodes) in &self.extraction.split_labels {
            let tolerated = super::magic::bad_splits(
                &[(label.clone(), nodes.clone())].into_iter().collect(),
                self.taps,
            )
            .is_empty();
            s.push_str(&format!(
                "  label {label} on unconnected nodes {nodes:?}{}\n",
                if tolerated { " (a body with no tap of its kind in this cell: tied by the neighbours' taps)" } else { ": FAIL" }
            ));
        }
        s
    }
}

/// LVS of cell `top` of `gds` against schematic `sch` in run folder `run`:
/// Magic extracts the cell flat (so that a test structure tap|cell|tap compares
/// with the cell's own schematic; a hierarchical schematic is flattened by
/// netgen), making the schematic's pins ports from the top cell's labels.
/// A label may join a body and a wire only where the cell has no tap of that
/// body's kind (see magic::bad_splits).
pub fn lvs_gds(kit: &Kit, gds: &Path, top: &str, sch: &Path, run: &Path) -> Result<GdsLvs> {
    let gds = super::magic::absolute(gds)?;
    let sch = super::magic::absolute(sch)?;
    super::magic::check_gds_top(&gds, top)?;
    let scell = pick_schematic_cell(&sch, top)?;
    let layout = run.join(format!("{top}.lvs.spice"));
    let taps = super::magic::body_taps(&gds, top)?;
    let extraction = super::magic::extract_lvs(kit, &gds, top, &scell.pins, run, &layout)?;
    let report = lvs(kit, &layout, top, &sch, &scell.name, run)?;
    Ok(GdsLvs {
        report,
        unlabelled_pins: extraction.unlabelled_pins.clone(),
        extraction,
        taps,
        layout_netlist: layout,
    })
}

#[cfg(test)]
mod schematic_tests {
    use super::*;
    #[test]
    fn schematic_cells_and_hierarchy() {
        let t = "* x\n.subckt leaf A B\nM1 A B 0 0 nch\n.ends\n.subckt top A\n+ B\nX1 A B leaf\nX2 A B C D sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n";
        let c = schematic_cells(t);
        assert_eq!(c.len(), 2);
        assert_eq!(c[1].pins, ["A", "B"]);
        assert!(!c[0].hierarchical && c[1].hierarchical);
    }
}

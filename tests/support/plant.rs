//! Planted copies for the independent bench's tests (test support, not part
//! of the product): a Liberty file, a report or a layout's parasitics changed
//! the way a mistake would change them, for the tests that the comparison
//! must fail on. Each function edits a parsed copy in place and fails when the
//! entry is absent. The copies stay in memory; one written to a file opens
//! with the header of `super::bug`.

use rotary_slice::indep::liberty::{self as liberty, Group};
use anyhow::{Context, Result};

fn child_mut<'a>(g: &'a mut Group, kind: &str, arg: &str) -> Result<&'a mut Group> {
    let what = format!("{} ({})", g.kind, g.args.join(","));
    g.groups
        .iter_mut()
        .find(|c| c.kind == kind && c.args.first().map(|a| a.as_str()) == Some(arg))
        .with_context(|| format!("{what} has no {kind} ({arg})"))
}

fn pin_mut<'a>(lib: &'a mut Group, cell: &str, pin: &str) -> Result<&'a mut Group> {
    child_mut(child_mut(lib, "cell", cell)?, "pin", pin)
}

fn timing_mut<'a>(pin: &'a mut Group, related: &str, timing_type: &str) -> Result<&'a mut Group> {
    let name = pin.args.join(",");
    pin.groups
        .iter_mut()
        .find(|t| t.kind == "timing" && t.attr("related_pin") == Some(related) && t.attr("timing_type") == Some(timing_type))
        .with_context(|| format!("pin {name} has no {timing_type} arc from {related}"))
}

fn values_mut<'a>(timing: &'a mut Group, kind: &str) -> Result<&'a mut Vec<String>> {
    let t = timing.groups.iter_mut().find(|g| g.kind == kind).with_context(|| format!("no table {kind}"))?;
    t.complex.iter_mut().find(|(k, _)| k == "values").map(|(_, v)| v).with_context(|| format!("table {kind} has no values"))
}

fn scaled(rows: &[String], f: f64) -> Result<Vec<String>> {
    rows.iter()
        .map(|r| {
            let v: Vec<String> = r
                .split(',')
                .map(|x| x.trim().parse::<f64>().map(|x| format!("{:.4}", x * f)).with_context(|| format!("'{x}' is not a number")))
                .collect::<Result<_>>()?;
            Ok(v.join(", "))
        })
        .collect()
}

/// A table (or scalar constraint) multiplied by `f`.
pub fn scale_table(lib: &mut Group, cell: &str, pin: &str, related: &str, timing_type: &str, kind: &str, f: f64) -> Result<()> {
    let v = values_mut(timing_mut(pin_mut(lib, cell, pin)?, related, timing_type)?, kind)?;
    *v = scaled(v, f)?;
    Ok(())
}

/// The values of two tables of a pin exchanged (e.g. cell_rise and cell_fall).
pub fn swap_tables(lib: &mut Group, cell: &str, pin: &str, related: &str, a: (&str, &str), b: (&str, &str)) -> Result<()> {
    let p = pin_mut(lib, cell, pin)?;
    let va = values_mut(timing_mut(p, related, a.0)?, a.1)?.clone();
    let vb = std::mem::replace(values_mut(timing_mut(p, related, b.0)?, b.1)?, va);
    *values_mut(timing_mut(p, related, a.0)?, a.1)? = vb;
    Ok(())
}

/// Two arcs of a pin exchanged by their timing_type (e.g. setup and hold).
pub fn swap_timing_types(lib: &mut Group, cell: &str, pin: &str, related: &str, a: &str, b: &str) -> Result<()> {
    let p = pin_mut(lib, cell, pin)?;
    for (from, to) in [(a, "\u{1}"), (b, a), ("\u{1}", b)] {
        let t = timing_mut(p, related, from)?;
        let slot = t.simple.iter_mut().find(|(k, _)| k == "timing_type").context("no timing_type")?;
        slot.1 = to.to_string();
    }
    Ok(())
}

/// One table of `to` replaced by the same table of `from` (e.g. 125 C by -40 C).
pub fn copy_table(from: &Group, to: &mut Group, cell: &str, pin: &str, related: &str, timing_type: &str, kind: &str) -> Result<()> {
    let mut src = from.clone();
    let v = values_mut(timing_mut(pin_mut(&mut src, cell, pin)?, related, timing_type)?, kind)?.clone();
    *values_mut(timing_mut(pin_mut(to, cell, pin)?, related, timing_type)?, kind)? = v;
    Ok(())
}

/// One value of a 1-D table (at the index point `load`) or of a scalar
/// constraint (`load` None) set to `value` (e.g. the best history for the worst).
pub fn set_value(lib: &mut Group, cell: &str, pin: &str, related: &str, timing_type: &str, kind: &str, load: Option<f64>, value: f64) -> Result<()> {
    let index = match load {
        None => None,
        Some(l) => {
            let t = liberty::table(lib, cell, pin, related, timing_type, kind)?;
            Some(t.index_1.iter().position(|x| (x - l).abs() < 1e-9).with_context(|| format!("{pin} {kind} has no index point {l}"))?)
        }
    };
    let v = values_mut(timing_mut(pin_mut(lib, cell, pin)?, related, timing_type)?, kind)?;
    let mut nums: Vec<String> = v.iter().flat_map(|r| r.split(',').map(|x| x.trim().to_string()).collect::<Vec<_>>()).collect();
    let i = index.unwrap_or(0);
    let slot = nums.get_mut(i).with_context(|| format!("{pin} {kind} has no value {i}"))?;
    *slot = format!("{value:.4}");
    *v = vec![nums.join(", ")];
    Ok(())
}

/// A pin attribute set to `value`.
pub fn set_pin_attr(lib: &mut Group, cell: &str, pin: &str, name: &str, value: f64) -> Result<()> {
    let p = pin_mut(lib, cell, pin)?;
    let slot = p.simple.iter_mut().find(|(k, _)| k == name).with_context(|| format!("pin {pin} has no {name}"))?;
    slot.1 = format!("{value:.4}");
    Ok(())
}

fn scale_attr(g: &mut Group, name: &str, f: f64) -> Result<()> {
    let what = format!("{} ({})", g.kind, g.args.join(","));
    let slot = g.simple.iter_mut().find(|(k, _)| k == name).with_context(|| format!("{what} has no {name}"))?;
    let x: f64 = slot.1.parse().with_context(|| format!("{what}: {name} is not a number"))?;
    slot.1 = format!("{:.4}", x * f);
    Ok(())
}

/// A pin's attribute (capacitance, max_capacitance) multiplied by `f`.
pub fn scale_pin_attr(lib: &mut Group, cell: &str, pin: &str, name: &str, f: f64) -> Result<()> {
    scale_attr(pin_mut(lib, cell, pin)?, name, f)
}

/// A cell's attribute (area) multiplied by `f`.
pub fn scale_cell_attr(lib: &mut Group, cell: &str, name: &str, f: f64) -> Result<()> {
    scale_attr(child_mut(lib, "cell", cell)?, name, f)
}

/// A pin attribute of `to` replaced by that of `from`.
pub fn copy_pin_attr(from: &Group, to: &mut Group, cell: &str, pin: &str, name: &str) -> Result<()> {
    let v = from.child("cell", cell).and_then(|c| c.child("pin", pin)).and_then(|p| p.attr(name)).with_context(|| format!("no {name} on {pin}"))?.to_string();
    let p = pin_mut(to, cell, pin)?;
    let slot = p.simple.iter_mut().find(|(k, _)| k == name).with_context(|| format!("pin {pin} has no {name}"))?;
    slot.1 = v;
    Ok(())
}

/// A report figure at one point multiplied by `f`.
pub fn scale_report(report: &mut serde_json::Value, corner: &str, temp_c: i32, name: &str, f: f64) -> Result<()> {
    let pts = report["points"].as_array_mut().context("no points")?;
    let p = pts
        .iter_mut()
        .find(|p| p["corner"].as_str() == Some(corner) && p["temp_c"].as_i64() == Some(temp_c as i64))
        .with_context(|| format!("no point {corner} {temp_c}"))?;
    let x = p[name].as_f64().with_context(|| format!("no figure {name}"))?;
    p[name] = serde_json::json!(x * f);
    Ok(())
}

fn report_point<'a>(report: &'a mut serde_json::Value, corner: &str, temp_c: i32) -> Result<&'a mut serde_json::Value> {
    report["points"]
        .as_array_mut()
        .context("no points")?
        .iter_mut()
        .find(|p| p["corner"].as_str() == Some(corner) && p["temp_c"].as_i64() == Some(temp_c as i64))
        .with_context(|| format!("no point {corner} {temp_c}"))
}

/// Two report figures at one point exchanged (e.g. the FO1 and FO4 energies).
pub fn swap_report(report: &mut serde_json::Value, corner: &str, temp_c: i32, a: &str, b: &str) -> Result<()> {
    let p = report_point(report, corner, temp_c)?;
    let va = p.get(a).with_context(|| format!("no figure {a}"))?.clone();
    let vb = p.get(b).with_context(|| format!("no figure {b}"))?.clone();
    p[a] = vb;
    p[b] = va;
    Ok(())
}

/// A report figure at one point written as null (a writer that left it out).
pub fn null_report(report: &mut serde_json::Value, corner: &str, temp_c: i32, name: &str) -> Result<()> {
    let p = report_point(report, corner, temp_c)?;
    p.get(name).with_context(|| format!("no figure {name}"))?;
    p[name] = serde_json::Value::Null;
    Ok(())
}

/// A report figure at one point removed.
pub fn remove_report(report: &mut serde_json::Value, corner: &str, temp_c: i32, name: &str) -> Result<()> {
    let p = report_point(report, corner, temp_c)?;
    p.as_object_mut().context("a point is not an object")?.remove(name).with_context(|| format!("no figure {name}"))?;
    Ok(())
}

/// The first line of every planted file the tests write.
pub const PLANTED: &str = "# DELIBERATE TEST BUG: a planted copy that the independent bench must refuse; not a file of the project";

/// A copy of a chain stimulus file with the bits of its `n`-th `stage` line
/// (0-based) garbled (a '2' for its first bit), headed by PLANTED.
pub fn garble_stimulus(text: &str, n: usize) -> Result<String> {
    let mut seen = 0;
    let mut hit = false;
    let mut out = vec![PLANTED.to_string()];
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.first() == Some(&"stage") && w.len() == 4 {
            if seen == n {
                out.push(format!("stage {} {} 2{}", w[1], w[2], &w[3][1..]));
                hit = true;
                seen += 1;
                continue;
            }
            seen += 1;
        }
        out.push(l.to_string());
    }
    if !hit {
        anyhow::bail!("the stimulus has {seen} stage lines, none numbered {n}");
    }
    Ok(out.join("\n") + "\n")
}

fn ramp_points(report: &mut serde_json::Value) -> Result<&mut Vec<serde_json::Value>> {
    report.get_mut("energy_vs_ramp").context("no energy_vs_ramp")?["points"].as_array_mut().context("energy_vs_ramp has no points list")
}

/// The `i`-th point of the energy-vs-ramp sweep: its energy multiplied by `f`.
pub fn scale_ramp(report: &mut serde_json::Value, i: usize, f: f64) -> Result<()> {
    let p = ramp_points(report)?.get_mut(i).with_context(|| format!("no ramp point {i}"))?;
    scale_number(p, "energy_fo4_fj_per_cycle", f)
}

/// The ramp sweep's points in reverse order (each keeps its rise time).
pub fn reverse_ramp_points(report: &mut serde_json::Value) -> Result<()> {
    ramp_points(report)?.reverse();
    Ok(())
}

/// The ramp sweep's energies in reverse order against its rise times.
pub fn reverse_ramp_energies(report: &mut serde_json::Value) -> Result<()> {
    let pts = ramp_points(report)?;
    let mut e: Vec<serde_json::Value> = pts.iter().map(|p| p["energy_fo4_fj_per_cycle"].clone()).collect();
    e.reverse();
    for (p, v) in pts.iter_mut().zip(e) {
        p["energy_fo4_fj_per_cycle"] = v;
    }
    Ok(())
}

/// A report figure at one point given the value it has at another.
pub fn copy_report_point(report: &mut serde_json::Value, from: (&str, i32), to: (&str, i32), name: &str) -> Result<()> {
    let v = report_point(report, from.0, from.1)?.get(name).with_context(|| format!("no figure {name}"))?.clone();
    report_point(report, to.0, to.1)?[name] = v;
    Ok(())
}

/// A top-level member of a report removed (e.g. the ramp sweep).
pub fn remove_member(report: &mut serde_json::Value, name: &str) -> Result<()> {
    report.as_object_mut().context("the report is not an object")?.remove(name).with_context(|| format!("no member {name}"))?;
    Ok(())
}

fn layout_mut<'a>(report: &'a mut serde_json::Value) -> Result<&'a mut serde_json::Value> {
    report.get_mut("layout").context("no layout section")
}

fn layout_net<'a>(report: &'a mut serde_json::Value, net: &str) -> Result<&'a mut serde_json::Value> {
    layout_mut(report)?["nets"]
        .as_array_mut()
        .context("no nets list")?
        .iter_mut()
        .find(|e| e["net"].as_str() == Some(net))
        .with_context(|| format!("no net {net}"))
}

fn layout_pair<'a>(report: &'a mut serde_json::Value, rail: &str) -> Result<&'a mut serde_json::Value> {
    layout_mut(report)?["pairs"]
        .as_array_mut()
        .context("no pairs list")?
        .iter_mut()
        .find(|e| e["rail"].as_str() == Some(rail))
        .with_context(|| format!("no pair of {rail}"))
}

fn scale_number(v: &mut serde_json::Value, name: &str, f: f64) -> Result<()> {
    let x = v[name].as_f64().with_context(|| format!("no number {name}"))?;
    v[name] = serde_json::json!(x * f);
    Ok(())
}

/// The layout's area multiplied by `f`.
pub fn scale_layout_area(report: &mut serde_json::Value, f: f64) -> Result<()> {
    scale_number(layout_mut(report)?, "area_um2", f)
}

/// A net's figure (c_ground_ff, c_total_ff) multiplied by `f`.
pub fn scale_layout_net(report: &mut serde_json::Value, net: &str, name: &str, f: f64) -> Result<()> {
    scale_number(layout_net(report, net)?, name, f)
}

/// The coupling of the pair whose rail is `rail` multiplied by `f`.
pub fn scale_layout_coupling(report: &mut serde_json::Value, rail: &str, f: f64) -> Result<()> {
    scale_number(layout_pair(report, rail)?, "coupling_ff", f)
}

/// The two rails' figures exchanged (each net's entry under the other's name).
pub fn swap_layout_nets(report: &mut serde_json::Value, a: &str, b: &str) -> Result<()> {
    layout_net(report, a)?;
    layout_net(report, b)?;
    layout_net(report, a)?["net"] = serde_json::json!("\u{1}");
    layout_net(report, b)?["net"] = serde_json::json!(a);
    layout_net(report, "\u{1}")?["net"] = serde_json::json!(b);
    Ok(())
}

/// The complement rail counted as ground: each rail's capacitance to ground
/// grows by the pair's coupling.
pub fn coupling_into_ground(report: &mut serde_json::Value, rail: &str, complement: &str) -> Result<()> {
    let c = layout_pair(report, rail)?["coupling_ff"].as_f64().context("no coupling_ff")?;
    for n in [rail, complement] {
        let e = layout_net(report, n)?;
        let g = e["c_ground_ff"].as_f64().context("no c_ground_ff")?;
        e["c_ground_ff"] = serde_json::json!(g + c);
    }
    Ok(())
}

/// The pair's coupling reported as the rail's capacitance to ground.
pub fn ground_as_coupling(report: &mut serde_json::Value, rail: &str) -> Result<()> {
    let g = layout_net(report, rail)?["c_ground_ff"].as_f64().context("no c_ground_ff")?;
    layout_pair(report, rail)?["coupling_ff"] = serde_json::json!(g);
    Ok(())
}

#[cfg(test)]
mod tests {
    use rotary_slice::indep::liberty::{parse, pin_cap, table};
    use super::*;

    const LIB: &str = r#"library (l) {
  cell (c) {
    area : 10.0;
    pin (A) { direction : input; capacitance : 1.5;
      timing () { related_pin : "PC"; timing_type : setup_rising;
        rise_constraint (scalar) { values ("-12.5"); } fall_constraint (scalar) { values ("-18.0"); } }
      timing () { related_pin : "PC"; timing_type : hold_rising;
        rise_constraint (scalar) { values ("38.0"); } fall_constraint (scalar) { values ("-0.4"); } } }
    pin (X) { direction : output; max_capacitance : 20;
      timing () { related_pin : "PC"; timing_type : rising_edge;
        cell_rise (t) { index_1 ("1, 2"); values ("1.0, 2.0"); } }
      timing () { related_pin : "PC"; timing_type : falling_edge;
        cell_fall (t) { index_1 ("1, 2"); values ("0.1, 0.2"); } } }
  }
}"#;

    #[test]
    fn plants_change_just_their_entry() {
        let l = parse(LIB).unwrap();
        let mut p = l.clone();
        scale_table(&mut p, "c", "X", "PC", "rising_edge", "cell_rise", 2.0).unwrap();
        assert_eq!(table(&p, "c", "X", "PC", "rising_edge", "cell_rise").unwrap().values, vec![vec![2.0], vec![4.0]]);
        assert_eq!(table(&p, "c", "X", "PC", "falling_edge", "cell_fall").unwrap().values, vec![vec![0.1], vec![0.2]]);
        let mut p = l.clone();
        swap_tables(&mut p, "c", "X", "PC", ("rising_edge", "cell_rise"), ("falling_edge", "cell_fall")).unwrap();
        assert_eq!(table(&p, "c", "X", "PC", "rising_edge", "cell_rise").unwrap().at(1.0, 0.0), 0.1);
        assert_eq!(table(&p, "c", "X", "PC", "falling_edge", "cell_fall").unwrap().at(2.0, 0.0), 2.0);
        let mut p = l.clone();
        swap_timing_types(&mut p, "c", "A", "PC", "setup_rising", "hold_rising").unwrap();
        assert_eq!(table(&p, "c", "A", "PC", "setup_rising", "fall_constraint").unwrap().at(0.0, 0.0), -0.4);
        assert_eq!(table(&p, "c", "A", "PC", "hold_rising", "rise_constraint").unwrap().at(0.0, 0.0), -12.5);
        let mut p = l.clone();
        scale_pin_attr(&mut p, "c", "A", "capacitance", 0.5).unwrap();
        scale_cell_attr(&mut p, "c", "area", 2.0).unwrap();
        assert_eq!(pin_cap(&p, "c", "A").unwrap(), 0.75);
        assert_eq!(rotary_slice::indep::liberty::cell_number(&p, "c", "area").unwrap(), 20.0);
        let mut q = l.clone();
        copy_table(&p, &mut q, "c", "X", "PC", "rising_edge", "cell_rise").unwrap();
        assert!(scale_table(&mut q, "c", "X", "PC", "rising_edge", "rise_transition", 2.0).is_err());
        assert!(scale_pin_attr(&mut q, "c", "Z", "capacitance", 2.0).is_err());
        let mut p = l.clone();
        set_value(&mut p, "c", "X", "PC", "rising_edge", "cell_rise", Some(2.0), 7.0).unwrap();
        set_value(&mut p, "c", "A", "PC", "hold_rising", "fall_constraint", None, 3.0).unwrap();
        set_pin_attr(&mut p, "c", "X", "max_capacitance", 6.5).unwrap();
        assert_eq!(table(&p, "c", "X", "PC", "rising_edge", "cell_rise").unwrap().values, vec![vec![1.0], vec![7.0]]);
        assert_eq!(table(&p, "c", "A", "PC", "hold_rising", "fall_constraint").unwrap().at(0.0, 0.0), 3.0);
        assert_eq!(rotary_slice::indep::liberty::pin_number(&p, "c", "X", "max_capacitance").unwrap(), 6.5);
        assert!(set_value(&mut p, "c", "X", "PC", "rising_edge", "cell_rise", Some(3.0), 7.0).is_err());
    }

    #[test]
    fn layout_plants() {
        let base = serde_json::json!({"layout": {"area_um2": 19.42,
            "nets": [{"net": "X", "c_ground_ff": 0.8, "c_total_ff": 1.5}, {"net": "X_N", "c_ground_ff": 0.82, "c_total_ff": 1.4}],
            "pairs": [{"rail": "X", "complement": "X_N", "coupling_ff": 0.4}]}});
        let n = |r: &serde_json::Value, i: usize, k: &str| r["layout"]["nets"][i][k].as_f64().unwrap();
        let mut r = base.clone();
        scale_layout_area(&mut r, 2.0).unwrap();
        scale_layout_net(&mut r, "X_N", "c_total_ff", 2.0).unwrap();
        scale_layout_coupling(&mut r, "X", 2.0).unwrap();
        assert_eq!(r["layout"]["area_um2"].as_f64(), Some(38.84));
        assert_eq!((n(&r, 0, "c_total_ff"), n(&r, 1, "c_total_ff")), (1.5, 2.8));
        assert_eq!(r["layout"]["pairs"][0]["coupling_ff"].as_f64(), Some(0.8));
        let mut r = base.clone();
        swap_layout_nets(&mut r, "X", "X_N").unwrap();
        assert_eq!((r["layout"]["nets"][0]["net"].as_str(), n(&r, 0, "c_ground_ff")), (Some("X_N"), 0.8));
        assert_eq!(r["layout"]["nets"][1]["net"].as_str(), Some("X"));
        let mut r = base.clone();
        coupling_into_ground(&mut r, "X", "X_N").unwrap();
        assert!((n(&r, 0, "c_ground_ff") - 1.2).abs() < 1e-12 && (n(&r, 1, "c_ground_ff") - 1.22).abs() < 1e-12);
        let mut r = base.clone();
        ground_as_coupling(&mut r, "X").unwrap();
        assert_eq!(r["layout"]["pairs"][0]["coupling_ff"].as_f64(), Some(0.8));
        assert!(swap_layout_nets(&mut r, "X", "Y").is_err() && scale_layout_coupling(&mut r, "A", 2.0).is_err());
        assert!(scale_layout_area(&mut serde_json::json!({}), 2.0).is_err());
    }

    #[test]
    fn report_plant() {
        let mut r = serde_json::json!({"points": [{"corner": "tt", "temp_c": 27, "swing_v": 1.5}]});
        scale_report(&mut r, "tt", 27, "swing_v", 0.5).unwrap();
        assert_eq!(r["points"][0]["swing_v"].as_f64(), Some(0.75));
        assert!(scale_report(&mut r, "ss", 27, "swing_v", 0.5).is_err());
        let mut r = serde_json::json!({"points": [{"corner": "tt", "temp_c": 27, "energy_fo1_fj_per_cycle": 5.0, "energy_fo4_fj_per_cycle": 11.0}]});
        swap_report(&mut r, "tt", 27, "energy_fo1_fj_per_cycle", "energy_fo4_fj_per_cycle").unwrap();
        assert_eq!((r["points"][0]["energy_fo1_fj_per_cycle"].as_f64(), r["points"][0]["energy_fo4_fj_per_cycle"].as_f64()), (Some(11.0), Some(5.0)));
        null_report(&mut r, "tt", 27, "energy_fo4_fj_per_cycle").unwrap();
        assert!(r["points"][0]["energy_fo4_fj_per_cycle"].is_null());
        remove_report(&mut r, "tt", 27, "energy_fo4_fj_per_cycle").unwrap();
        assert!(r["points"][0].get("energy_fo4_fj_per_cycle").is_none());
        assert!(remove_report(&mut r, "tt", 27, "energy_fo4_fj_per_cycle").is_err() && null_report(&mut r, "tt", 27, "nothing").is_err());
    }

    #[test]
    fn ramp_plants() {
        let base = serde_json::json!({"points": [{"corner": "tt", "temp_c": 27, "e": 1.0}, {"corner": "ss", "temp_c": 27, "e": 3.0}],
            "energy_vs_ramp": {"points": [{"rise_ns": 0.1, "energy_fo4_fj_per_cycle": 4.0}, {"rise_ns": 1.0, "energy_fo4_fj_per_cycle": 2.0}]}});
        let ramp = |r: &serde_json::Value, i: usize, k: &str| r["energy_vs_ramp"]["points"][i][k].as_f64().unwrap();
        let mut r = base.clone();
        scale_ramp(&mut r, 1, 2.0).unwrap();
        assert_eq!((ramp(&r, 0, "energy_fo4_fj_per_cycle"), ramp(&r, 1, "energy_fo4_fj_per_cycle")), (4.0, 4.0));
        assert!(scale_ramp(&mut r, 2, 2.0).is_err());
        let mut r = base.clone();
        reverse_ramp_points(&mut r).unwrap();
        assert_eq!((ramp(&r, 0, "rise_ns"), ramp(&r, 0, "energy_fo4_fj_per_cycle")), (1.0, 2.0));
        let mut r = base.clone();
        reverse_ramp_energies(&mut r).unwrap();
        assert_eq!((ramp(&r, 0, "rise_ns"), ramp(&r, 0, "energy_fo4_fj_per_cycle")), (0.1, 2.0));
        let mut r = base.clone();
        copy_report_point(&mut r, ("ss", 27), ("tt", 27), "e").unwrap();
        assert_eq!(r["points"][0]["e"].as_f64(), Some(3.0));
        remove_member(&mut r, "energy_vs_ramp").unwrap();
        assert!(r.get("energy_vs_ramp").is_none() && remove_member(&mut r, "energy_vs_ramp").is_err());
    }

    #[test]
    fn a_garbled_stimulus_says_so_first() {
        let t = "# h\ncell c\nstage 0 A 0011\nstage 1 A 0110\n";
        let g = garble_stimulus(t, 1).unwrap();
        assert!(g.starts_with(PLANTED) && g.contains("stage 1 A 2110\n") && g.contains("stage 0 A 0011\n"), "{g}");
        assert!(garble_stimulus(t, 2).is_err());
    }
}

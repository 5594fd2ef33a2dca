//! The two faults of spec [[fault]] that LVS alone must catch, planted in
//! copies of the hand schematic of every drawn cell (the tap among them) and
//! compared with the cell's own layout:
//! - device_wl_past_tolerance: the first device's W, then its L, made larger
//!   or smaller by [lvs].wl_damage_past_rel fails by a property error; the
//!   same change by wl_damage_inside_rel passes (netgen's sky130A setup
//!   compares W and L with a relative tolerance of
//!   [lvs].device_wl_tolerance_rel).
//! - subckt_ports_swapped: the first two ports of the .subckt line exchanged
//!   fails on the port order alone (netgen matches pins by name; the gate
//!   reads the order of both .subckt lines and the spec's `ports`).
//!
//! Each cell's layout is extracted once (the expensive part, two tools at a
//! time) and each planted copy is compared with that netlist by netgen.

#[path = "signoff_common.rs"]
mod common;
mod support;

use common::*;
use rotary_slice::flow::netgen::{self, LvsReport};
use rotary_slice::spec::Spec;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use support::bug::{self, Syntax};

const TEST: &str = "tests/signoff_lvs_faults.rs";
const W_FAULT: &str = "device_wl_past_tolerance";
const PORT_FAULT: &str = "subckt_ports_swapped";

/// A fresh run folder of this test: build/runs/test-lvs-faults/<name>.
fn run_folder(name: &str) -> PathBuf {
    rotary_slice::paths::run_dir("test-lvs-faults", name).expect("run folder")
}

/// A drawn cell with its layout extracted once.
struct Extracted {
    cell: String,
    /// The hand schematic, as committed.
    good: String,
    /// Magic's netlist of the cell's layout.
    netlist: PathBuf,
    /// The spec's `ports` of the cell.
    ports: Vec<String>,
}

/// Every drawn cell (spec order, the tap first), extracted and compared with
/// its own hand schematic, which must pass: the baseline of the faults.
fn extracted() -> &'static [Extracted] {
    static ALL: OnceLock<Vec<Extracted>> = OnceLock::new();
    ALL.get_or_init(|| {
        let spec = Spec::load().unwrap();
        let cells: Vec<(String, Vec<String>)> = rotary_slice::library::drawn(&spec)
            .iter()
            .map(|c| (c.name.clone(), c.ports.clone().unwrap_or_else(|| panic!("{}: the spec gives no ports", c.name))))
            .collect();
        let tap = rotary_slice::library::tap(&spec).unwrap();
        assert!(cells.iter().any(|c| c.0 == tap.name), "the tap is not drawn: {cells:?}");
        assert!(cells.len() >= 2, "no drawn logic cell: {cells:?}");
        for (c, _) in &cells {
            cell_gds(c);
        }
        two_at_a_time(cells, |(cell, ports)| {
            let sch = rotary_slice::paths::schematic(cell);
            let r = netgen::lvs_gds(&kit(), &cell_gds(cell), cell, &sch, &run_folder(&format!("{cell}-good"))).unwrap();
            assert!(r.is_match(), "{cell}: the layout does not match its own schematic:\n{}", r.summary());
            assert_eq!(&r.extraction.subckt_ports, ports, "{cell}: extracted port order");
            Extracted { cell: cell.clone(), good: std::fs::read_to_string(&sch).unwrap(), netlist: r.layout_netlist, ports: ports.clone() }
        })
    })
}

/// The copy `text` of `e`'s schematic, marked as a deliberate test bug,
/// written to run folder `name` as test_bug_<fault>_<cell>.spice and compared
/// with the cell's extracted layout.
fn compare(e: &Extracted, name: &str, fault: &str, text: &str) -> (PathBuf, LvsReport) {
    let run = run_folder(name);
    let sch = run.join(bug::name(fault, &format!("{}.spice", e.cell)));
    std::fs::write(&sch, text).unwrap();
    let r = netgen::lvs(&kit(), &e.netlist, &e.cell, &sch, &e.cell, &run).unwrap();
    (sch, r)
}

/// `bug::marked` for a copy whose change lies inside the tolerance: the same
/// first line, and the line about the verdict says that the check must pass.
fn marked_inside(fault: &str, text: &str) -> String {
    let t = bug::marked(Syntax::Spice, fault, TEST, text);
    const FAIL: &str = "must see its check fail on this copy.";
    assert!(t.contains(FAIL), "support::bug's header changed: {t}");
    t.replacen(FAIL, "must see its check pass on this copy: the change lies inside the tolerance.", 1)
}

/// The body of a planted copy after its header, which must open it.
fn body(planted: &str) -> &str {
    assert!(bug::is_marked(planted), "a planted copy without the header:\n{planted}");
    let n = bug::header(Syntax::Spice, "x", TEST).lines().count();
    let mut rest = planted;
    for _ in 0..n {
        rest = rest.split_once('\n').expect("header lines").1;
    }
    rest
}

/// The one line in which `planted`'s body differs from `good`: (index, good
/// line, planted line). Any other difference panics.
fn the_one_changed_line<'a>(good: &'a str, planted: &'a str) -> (usize, &'a str, &'a str) {
    let (g, p): (Vec<&str>, Vec<&str>) = (good.lines().collect(), body(planted).lines().collect());
    assert_eq!(g.len(), p.len(), "the planted copy has another line count");
    let diff: Vec<usize> = (0..g.len()).filter(|&i| g[i] != p[i]).collect();
    assert_eq!(diff.len(), 1, "the planted copy differs in lines {diff:?}");
    assert_eq!(good.ends_with('\n'), planted.ends_with('\n'));
    (diff[0], g[diff[0]], p[diff[0]])
}

/// The fixed rule: the first device card of the schematic (an X or M line
/// with both w= and l=), as the line index; None for a cell without devices.
fn first_device(text: &str) -> Option<usize> {
    text.lines().position(|l| {
        let w: Vec<&str> = l.split_whitespace().collect();
        matches!(w.first().and_then(|t| t.chars().next()), Some('X' | 'x' | 'M' | 'm'))
            && w.iter().any(|t| t.to_ascii_lowercase().starts_with("w="))
            && w.iter().any(|t| t.to_ascii_lowercase().starts_with("l="))
    })
}

/// The value of `key`= (in um, a plain number) on a device card.
fn value(line: &str, key: &str) -> f64 {
    let tok = line
        .split_whitespace()
        .find(|t| t.to_ascii_lowercase().starts_with(&format!("{key}=")))
        .unwrap_or_else(|| panic!("no {key}= in '{line}'"));
    tok[key.len() + 1..].parse().unwrap_or_else(|_| panic!("'{tok}' is no plain number"))
}

/// `line` with the value of `key`= multiplied by 1 + `rel`, written to the
/// nearest 1e-9 um; only that token changes.
fn scaled(line: &str, key: &str, rel: f64) -> String {
    let v = value(line, key);
    let mut new = format!("{:.9}", v * (1.0 + rel));
    while new.ends_with('0') {
        new.pop();
    }
    let mut out = Vec::new();
    let mut done = false;
    for t in line.split(' ') {
        if !done && t.to_ascii_lowercase().starts_with(&format!("{key}=")) {
            out.push(format!("{}{new}", &t[..key.len() + 1]));
            done = true;
        } else {
            out.push(t.to_string());
        }
    }
    assert!(done, "no {key}= token in '{line}'");
    out.join(" ")
}

/// The schematic `good` with the first device's `key` scaled by 1 + `rel`.
fn with_device_scaled(good: &str, key: &str, rel: f64) -> String {
    let i = first_device(good).expect("a device card with w= and l=");
    let lines: Vec<String> =
        good.lines().enumerate().map(|(k, l)| if k == i { scaled(l, key, rel) } else { l.to_string() }).collect();
    lines.join("\n") + if good.ends_with('\n') { "\n" } else { "" }
}

/// The schematic `good` with the first two ports of `.subckt cell` exchanged.
fn with_first_ports_swapped(good: &str, cell: &str) -> String {
    let mut found = false;
    let lines: Vec<String> = good
        .lines()
        .map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            if w.len() >= 4 && w[0].eq_ignore_ascii_case(".subckt") && w[1] == cell {
                found = true;
                let mut v = w.clone();
                v.swap(2, 3);
                v.join(" ")
            } else {
                l.to_string()
            }
        })
        .collect();
    assert!(found, "no .subckt {cell} with two ports on its first line");
    lines.join("\n") + if good.ends_with('\n') { "\n" } else { "" }
}

/// Every drawn cell's hand schematic lists its ports in the spec's order (the
/// tap too), and the extraction of its layout lists them so as well.
#[test]
fn every_drawn_cell_lists_its_ports_in_spec_order() {
    for e in extracted() {
        let pins = rotary_slice::spice::read_cell(&rotary_slice::paths::schematic(&e.cell), &e.cell).unwrap().pins;
        assert_eq!(pins, e.ports, "schematics/{}.spice", e.cell);
        let layout = std::fs::read_to_string(&e.netlist).unwrap();
        assert_eq!(rotary_slice::flow::magic::subckt_pins(&layout, &e.cell).unwrap(), e.ports, "{}", e.netlist.display());
    }
}

/// One device's W, then its L, past the tolerance (larger or smaller) fails
/// by a property error; inside it passes. On a cell without devices (the tap) the fault does not
/// apply.
#[test]
fn device_wl_past_tolerance() {
    let spec = Spec::load().unwrap();
    let (past, inside, tol) = (spec.lvs.wl_damage_past_rel, spec.lvs.wl_damage_inside_rel, spec.lvs.device_wl_tolerance_rel);
    assert!(inside < tol && tol < past, "[lvs]: inside {inside}, tolerance {tol}, past {past}");
    let with_devices: Vec<&Extracted> = extracted().iter().filter(|e| first_device(&e.good).is_some()).collect();
    let without: Vec<&str> = extracted().iter().filter(|e| first_device(&e.good).is_none()).map(|e| e.cell.as_str()).collect();
    let spec_tap = rotary_slice::library::tap(&spec).unwrap().name.clone();
    assert_eq!(without, [spec_tap.as_str()], "only the tap has no device");
    let mut jobs = Vec::new();
    for e in &with_devices {
        for key in ["w", "l"] {
            // netgen's tolerance holds on both sides: larger and smaller
            for (rel, is_past) in [(past, true), (-past, true), (inside, false), (-inside, false)] {
                jobs.push((*e, key, rel, is_past));
            }
        }
    }
    let results = two_at_a_time(jobs, |&(e, key, rel, is_past)| {
        let planted_body = with_device_scaled(&e.good, key, rel);
        let what = format!("the first device's {} changed by {:+} %", key.to_uppercase(), rel * 100.0);
        let text = if is_past {
            bug::marked(Syntax::Spice, &format!("{what} (past netgen's tolerance)"), TEST, &planted_body)
        } else {
            marked_inside(&format!("{what} (inside netgen's tolerance)"), &planted_body)
        };
        let side = match (is_past, rel > 0.0) {
            (true, true) => "past-larger",
            (true, false) => "past-smaller",
            (false, true) => "inside-larger",
            (false, false) => "inside-smaller",
        };
        let (sch, r) = compare(e, &format!("{}-{key}-{side}", e.cell), W_FAULT, &text);
        (e, key, rel, is_past, text, sch, r)
    });
    for (e, key, rel, is_past, text, sch, r) in results {
        let c = &e.cell;
        assert!(sch.file_name().unwrap().to_string_lossy().starts_with(bug::PREFIX));
        // the copy differs from the schematic in the one value only
        let (i, g, p) = the_one_changed_line(&e.good, &text);
        assert_eq!(Some(i), first_device(&e.good));
        let (gv, pv) = (value(g, key), value(p, key));
        assert!(((pv / gv - 1.0) - rel).abs() < 1e-6, "{c}: {key} {gv} -> {pv}, not {rel:+}");
        let (gt, pt): (Vec<&str>, Vec<&str>) = (g.split_whitespace().collect(), p.split_whitespace().collect());
        assert_eq!(gt.len(), pt.len());
        assert_eq!((0..gt.len()).filter(|&k| gt[k] != pt[k]).count(), 1, "{c}: '{g}' -> '{p}'");
        if is_past {
            assert!(!r.is_match(), "{c}: {key} {rel:+} passed LVS:\n{}", r.summary());
            // the cause is the property: the devices and nets matched one to
            // one, and netgen names exactly this property with the planted
            // value. (netgen may then also resolve a cell's symmetry, e.g. X
            // with X_N, by the unequal property and report the pins altered.)
            assert!(r.property_errors && r.netlists_match, "{c}: {key} {rel:+}: no property error:\n{}", r.summary());
            assert_eq!(r.property_mismatches.len(), 1, "{c}: {key}: {:?}", r.property_mismatches);
            let m = &r.property_mismatches[0];
            let planted_value = p.split_whitespace().find(|t| t.to_ascii_lowercase().starts_with(&format!("{key}="))).unwrap();
            assert!(
                m.starts_with(&format!("{key} circuit1: ")) && m.contains(&format!("circuit2: {}", &planted_value[key.len() + 1..])),
                "{c}: {key}: netgen's property line '{m}'"
            );
            assert_eq!((r.layout_devices, r.layout_nets), (r.schematic_devices, r.schematic_nets), "{c}: {}", r.summary());
            assert!(netgen::port_order_misses(&r).is_empty(), "{c}: {}", r.summary());
        } else {
            assert!(r.is_match(), "{c}: {key} {rel:+} (inside the tolerance) failed LVS:\n{}", r.summary());
            assert!(r.property_mismatches.is_empty());
        }
    }
}

/// Two ports exchanged in the .subckt line fail on every drawn cell, the tap
/// too, and the failure is the port order alone: with the schematic's order
/// set back to the layout's, the same report passes.
#[test]
fn subckt_ports_swapped() {
    let results = two_at_a_time(extracted().iter().collect(), |e| {
        let planted_body = with_first_ports_swapped(&e.good, &e.cell);
        let fault = format!("the first two ports of .subckt {} ({} and {}) exchanged", e.cell, e.ports[0], e.ports[1]);
        let text = bug::marked(Syntax::Spice, &fault, TEST, &planted_body);
        let (sch, r) = compare(e, &format!("{}-ports", e.cell), PORT_FAULT, &text);
        (*e, text, sch, r)
    });
    assert_eq!(results.len(), extracted().len());
    for (e, text, sch, r) in results {
        let c = &e.cell;
        assert!(sch.file_name().unwrap().to_string_lossy().starts_with(bug::PREFIX));
        let (_, g, p) = the_one_changed_line(&e.good, &text);
        let mut want: Vec<&str> = g.split_whitespace().collect();
        want.swap(2, 3);
        assert_eq!(p.split_whitespace().collect::<Vec<_>>(), want, "{c}");
        assert_eq!(&want[1], c, "{c}: the copy's .subckt keeps the cell's name");
        let mut swapped = e.ports.clone();
        swapped.swap(0, 1);
        assert_eq!(r.schematic_port_order, swapped, "{c}");
        assert_eq!(r.layout_port_order, e.ports, "{c}");
        assert!(!r.is_match(), "{c}: two ports exchanged passed LVS:\n{}", r.summary());
        // the schematic's order against the layout's and the spec's
        assert_eq!(netgen::port_order_misses(&r).len(), 2, "{c}: {}", r.summary());
        let mut back = r.clone();
        back.schematic_port_order = back.layout_port_order.clone();
        assert!(back.is_match(), "{c}: the swap fails on more than its order:\n{}", r.summary());
    }
}

/// The gate's inputs, garbled: a planted copy whose .subckt line lists no
/// port, and a layout netlist that is not there, each fail (never a pass).
#[test]
fn a_missing_or_portless_subckt_line_is_no_pass() {
    let e = extracted().iter().find(|e| first_device(&e.good).is_some()).expect("a drawn logic cell");
    let header = e.good.lines().find(|l| l.to_ascii_lowercase().starts_with(".subckt")).unwrap();
    let text = bug::marked(Syntax::Spice, "the .subckt line's ports removed", TEST, &e.good.replacen(header, &format!(".subckt {}", e.cell), 1));
    let (_, r) = compare(e, &format!("{}-no-ports", e.cell), PORT_FAULT, &text);
    assert!(!r.is_match(), "{}", r.summary());
    assert!(r.schematic_port_order.is_empty());
    let run = run_folder("no-layout-netlist");
    let gone: &Path = &run.join("none.spice");
    assert!(netgen::lvs(&kit(), gone, &e.cell, &rotary_slice::paths::schematic(&e.cell), &e.cell, &run).is_err());
}

/// A copy of cell `cell`'s GDS named as a deliberate test bug (file, library
/// and top cell test_bug_<fault>_..., and the text label on the kit's text
/// layer), with `edit` applied to the top cell's elements; (file, top cell).
fn planted_gds(cell: &str, fault: &str, run: &Path, edit: impl FnOnce(&mut Vec<gds21::GdsElement>)) -> (PathBuf, String) {
    let mut lib = gds21::GdsLibrary::open(cell_gds(cell)).unwrap();
    let s = lib.structs.iter_mut().find(|s| s.name == cell).unwrap();
    assert!(!s.elems.iter().any(|e| matches!(e, gds21::GdsElement::GdsStructRef(_))), "{cell} has sub-cells");
    edit(&mut s.elems);
    let top = bug::mark_gds(&mut lib, fault, cell);
    let out = run.join(format!("{top}.gds"));
    lib.save(&out).unwrap();
    (out, top)
}

/// The index of the first text `name` among `elems`.
fn text_at(elems: &[gds21::GdsElement], name: &str) -> usize {
    elems.iter().position(|e| matches!(e, gds21::GdsElement::GdsTextElem(t) if t.string == name)).unwrap_or_else(|| panic!("no text {name}"))
}

/// The other side of the gate: the port order comes from the layout, not
/// from the schematic. The buffer's GDS with the texts of its first two ports
/// (each with the pin shape written just before it) exchanged in the file
/// extracts with those two ports exchanged and fails LVS against the right
/// schematic; with every pin shape removed (bare labels, which the
/// extraction makes ports in the order of their texts) the drawn order
/// passes and the exchanged order fails.
#[test]
fn a_layout_with_its_port_texts_exchanged_fails() {
    let spec = Spec::load().unwrap();
    let cell = rotary_slice::library::drawn_logic(&spec)[0].name.clone();
    let ports = spec.cell(&cell).unwrap().ports.clone().unwrap();
    let sch = rotary_slice::paths::schematic(&cell);
    let swap = |elems: &mut Vec<gds21::GdsElement>| {
        let (i, j) = (text_at(elems, &ports[0]), text_at(elems, &ports[1]));
        // each text right after its pin shape (a boundary of a pin purpose)
        for k in [i, j] {
            assert!(matches!(&elems[k - 1], gds21::GdsElement::GdsBoundary(b) if b.datatype == 16), "no pin shape before text {k}");
        }
        let before = elems.clone();
        elems.swap(i - 1, j - 1);
        elems.swap(i, j);
        assert_eq!(elems.len(), before.len());
        let moved = [i - 1, i, j - 1, j];
        assert!((0..elems.len()).filter(|k| !moved.contains(k)).all(|k| elems[k] == before[k]));
    };
    let bare = |elems: &mut Vec<gds21::GdsElement>| {
        let n = elems.len();
        elems.retain(|e| !matches!(e, gds21::GdsElement::GdsBoundary(b) if b.datatype == 16));
        assert!(elems.len() < n, "no pin shape removed");
    };
    let mut swapped = ports.clone();
    swapped.swap(0, 1);
    let cases: [(&str, bool, Vec<String>); 3] =
        [("layout_ports_swapped", false, swapped.clone()), ("bare_labels", true, ports.clone()), ("bare_labels_swapped", false, swapped.clone())];
    let results = two_at_a_time(cases.to_vec(), |(fault, _, _)| {
        let run = run_folder(&format!("{cell}-{fault}"));
        let (gds, top) = planted_gds(&cell, fault, &run, |e| match *fault {
            "layout_ports_swapped" => swap(e),
            "bare_labels" => bare(e),
            _ => {
                swap(e);
                bare(e)
            }
        });
        netgen::lvs_gds(&kit(), &gds, &top, &sch, &run).unwrap()
    });
    for ((fault, good, order), r) in cases.iter().zip(results) {
        assert_eq!(&r.extraction.subckt_ports, order, "{fault}: {}", r.summary());
        assert_eq!(&r.report.layout_port_order, order, "{fault}");
        assert_eq!(r.report.schematic_port_order, ports, "{fault}");
        assert_eq!(r.is_match(), *good, "{fault}: {}", r.summary());
        if !good {
            // the layout's order against the schematic's and the spec's, nothing else
            assert_eq!(netgen::port_order_misses(&r.report).len(), 2, "{fault}: {}", r.summary());
            let mut back = r.report.clone();
            back.layout_port_order = back.schematic_port_order.clone();
            assert!(back.is_match(), "{fault}: fails on more than its order:\n{}", r.summary());
        }
    }
}

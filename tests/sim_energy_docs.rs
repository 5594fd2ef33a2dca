//! docs/energy.md's table and docs/energy_ramp.svg against the committed
//! reports: `rotary sim energy-docs` makes both from reports/<cell>.json of
//! every drawn logic cell, and this test makes them again (no simulation)
//! and compares byte for byte, so the page a user reads holds the reported
//! figures. Planted: a page with one figure changed, a page without its
//! markers, a report without a field.

use rotary_slice::bench::energy_docs::{self, CellEnergy};
use rotary_slice::spec::Spec;

fn cells() -> Vec<String> {
    let spec = Spec::load().unwrap();
    rotary_slice::library::drawn_logic(&spec).into_iter().map(|c| c.name.clone()).collect()
}

fn data() -> Vec<CellEnergy> {
    cells().iter().map(|c| energy_docs::read(c).unwrap_or_else(|e| panic!("{e:#}"))).collect()
}

fn docs(name: &str) -> (std::path::PathBuf, String) {
    let p = rotary_slice::paths::root().join("docs").join(name);
    let t = std::fs::read_to_string(&p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    (p, t)
}

/// The page's generated part as energy-docs would write it now.
fn expected_page(page: &str) -> String {
    let spec = Spec::load().unwrap();
    let files: Vec<_> = cells().iter().map(|c| rotary_slice::paths::report_json(c)).collect();
    let commit = energy_docs::last_commit(&files).unwrap_or_else(|e| panic!("{e:#}"));
    let block = energy_docs::block(&data(), &spec, &commit).unwrap_or_else(|e| panic!("{e:#}"));
    energy_docs::splice(page, &block, "docs/energy.md").unwrap_or_else(|e| panic!("{e:#}"))
}

#[test]
fn the_energy_page_and_plot_hold_the_reported_figures() {
    let (path, page) = docs("energy.md");
    let want = expected_page(&page);
    assert!(page == want, "{} differs from the reports: run `rotary sim energy-docs` (or `make energy-docs`) and commit", path.display());
    let (svg_path, svg) = docs(energy_docs::SVG_NAME);
    let want_svg = energy_docs::svg(&data()).unwrap();
    assert!(svg == want_svg, "{} differs from the reports: run `rotary sim energy-docs`", svg_path.display());
    // every drawn logic cell is on the page, at every CI point
    let spec = Spec::load().unwrap();
    for c in cells() {
        for p in spec.ci_points() {
            assert!(page.contains(&format!("| {c} | {} | {} | {} |", spec.energy.kit_same_function[&c], p.corner, p.temp_c)), "{c} at {} {} C is not in the table", p.corner, p.temp_c);
        }
    }
}

/// A deliberate test bug in a copy of the page: one figure of the table
/// changed by 0.0001 fJ is caught; so is a page whose markers are gone.
#[test]
fn a_page_with_a_changed_figure_or_no_markers_is_caught() {
    let (_, page) = docs("energy.md");
    let want = expected_page(&page);
    let d = &data()[0];
    let p = &d.points[0];
    let row = format!("| {} | {} | {} | {} | {:.4} |", d.cell, p.kit_cell, p.corner, p.temp_c, p.ours_fj);
    assert!(want.contains(&row), "{row}");
    let bumped = want.replacen(&row, &format!("| {} | {} | {} | {} | {:.4} |", d.cell, p.kit_cell, p.corner, p.temp_c, p.ours_fj + 1e-4), 1);
    assert_ne!(bumped, want);
    assert_ne!(expected_page(&bumped), bumped, "a changed figure is made back into the reported one");
    let bare = want.replace(energy_docs::BEGIN, "").replace(energy_docs::END, "");
    let spec = Spec::load().unwrap();
    assert!(energy_docs::splice(&bare, &energy_docs::block(&data(), &spec, "x").unwrap(), "docs/energy.md").is_err());
}

/// A copy of a committed report without one of the contract's fields is
/// refused, naming the field.
#[test]
fn a_report_without_an_energy_field_is_refused() {
    let c = &cells()[0];
    let text = std::fs::read_to_string(rotary_slice::paths::report_json(c)).unwrap();
    for field in ["kit_energy_fj_per_cycle", "kit_ratio", "energy_vs_ramp"] {
        let bad = text.replacen(&format!("\"{field}\""), "\"test_bug_renamed\"", 1);
        let e = format!("{:#}", energy_docs::parse(&bad, "test_bug_report.json").unwrap_err());
        assert!(e.contains(field) && e.contains("test_bug_report.json"), "{field}: {e}");
    }
}

//! The values the project's files and tests must match: tests/fixtures/spec.toml,
//! a vendored copy of ../shared/spec.toml. Read once into plain structs.

use anyhow::{Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
pub struct Spec {
    pub spec_version: u32,
    pub kit: KitSpec,
    pub library: LibrarySpec,
    pub slice: SliceSpec,
    pub power_clock: PowerClockSpec,
    pub sdc: SdcSpec,
    pub liberty: LibertySpec,
    pub corners: CornerSpec,
    pub swing: SwingSpec,
    pub energy: EnergySpec,
    pub tolerance: ToleranceSpec,
    pub ci: CiSpec,
    pub benchmarks: BenchmarkSpec,
    pub lvs: LvsSpec,
    /// Every cell of the request ([[cell]]), in the spec's order: the logic
    /// cells, the tap, the peak detector and the shaper.
    #[serde(rename = "cell", default)]
    pub cells: Vec<CellEntry>,
    /// The macros tiled from the cells ([[macro]]).
    #[serde(rename = "macro", default)]
    pub macros: Vec<MacroEntry>,
    /// The fixed list of faults planted in copies ([[fault]]).
    #[serde(rename = "fault", default)]
    pub faults: Vec<FaultEntry>,
}

/// One [[cell]] of the spec: its name, style and kind; for a logic cell its
/// inputs and outputs with their functions over the true rails. Every input
/// and output P also has its complement P_N, and every ECRL cell has PC, VPB
/// and VGND.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub name: String,
    pub style: String,
    /// "logic" (the default), "tap", "bias" or "shaper".
    #[serde(default = "logic_kind")]
    pub kind: String,
    /// The device of the function tree (default nfet_01v8).
    #[serde(default = "default_tree")]
    pub tree: String,
    #[serde(default)]
    pub inputs: Vec<String>,
    /// output -> function (`&`, `|`, `^`, `!` over the true input rails), in the
    /// spec's order (toml's preserve_order keeps it)
    #[serde(default)]
    pub outputs: toml::map::Map<String, toml::Value>,
    /// The .subckt port order (spec [lvs]); None where the spec does not fix it yet.
    #[serde(default)]
    pub ports: Option<Vec<String>>,
}

fn logic_kind() -> String {
    "logic".into()
}
fn default_tree() -> String {
    "nfet_01v8".into()
}

/// The kinds a [[cell]] may be of.
pub const CELL_KINDS: [&str; 4] = ["logic", "tap", "bias", "shaper"];

impl CellEntry {
    /// A cell with logic (inputs, outputs and functions), as opposed to the
    /// tap, the peak detector and the shaper.
    pub fn is_logic(&self) -> bool {
        self.kind == "logic"
    }
    /// The value of output `out` for the input values `inputs` (true rails),
    /// from the spec's function text.
    pub fn eval(&self, out: &str, inputs: &BTreeMap<String, bool>) -> anyhow::Result<bool> {
        let f = self.outputs.get(out).and_then(|v| v.as_str()).with_context(|| format!("[[cell]] {}: no output {out}", self.name))?;
        eval_function(f, inputs).with_context(|| format!("[[cell]] {}: output {out} = \"{f}\"", self.name))
    }
    /// The outputs in the spec's order, with their functions.
    pub fn output_functions(&self) -> Vec<(String, String)> {
        self.outputs.iter().map(|(k, v)| (k.clone(), v.as_str().unwrap_or_default().to_string())).collect()
    }
    /// Every pin in the .subckt order: the entry's `ports` where it states
    /// them; else, for a logic cell, each input and its complement, each
    /// output and its complement, then PC, VPB, VGND (spec [library]).
    pub fn pins(&self, lib: &LibrarySpec) -> Vec<String> {
        if let Some(p) = &self.ports {
            return p.clone();
        }
        self.derived_pins(lib)
    }
    /// The pin order derived from the inputs and outputs (what `ports` must
    /// agree with on a logic cell).
    pub fn derived_pins(&self, lib: &LibrarySpec) -> Vec<String> {
        let mut v = Vec::new();
        for i in &self.inputs {
            v.push(i.clone());
            v.push(format!("{i}{}", lib.complement_suffix));
        }
        for (o, _) in self.output_functions() {
            v.push(o.clone());
            v.push(format!("{o}{}", lib.complement_suffix));
        }
        v.extend([lib.power_clock_pin.clone(), lib.well_bias_pin.clone(), lib.ground_pin.clone()]);
        v
    }
}

/// One [[macro]] of the spec: a block tiled from the cells.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MacroEntry {
    pub name: String,
    pub style: String,
    pub function: String,
}

/// One [[fault]] of the spec's fixed list: planted in copies by the tests.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FaultEntry {
    pub name: String,
    pub what: String,
    pub caught_by: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct KitSpec {
    pub name: String,
    pub root_env: String,
    pub spice_lib: String,
    pub magic_rc: String,
    pub klayout_drc: String,
    pub klayout_drc_flags: Vec<String>,
    pub netgen_setup: String,
    pub unknown_kit_error: String,
    pub unknown_kit_test_name: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct LibrarySpec {
    pub name: String,
    pub cell_prefix: String,
    pub complement_suffix: String,
    pub power_clock_pin: String,
    pub well_bias_pin: String,
    pub ground_pin: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct SliceSpec {
    pub track_um: f64,
    pub manufacturing_grid_um: f64,
    pub pitch_is_whole_tracks: bool,
    pub data_layers: Vec<String>,
    pub power_clock_layer: String,
    pub well_bias_layer: String,
    pub well_bias_shares_track_with_ground: bool,
    pub too_tight_pitch_result: String,
}

#[derive(Debug, Clone, Deserialize)]
pub struct PowerClockSpec {
    pub waveform: String,
    pub frequency_hz: f64,
    pub period_ns: f64,
    pub amplitude_v: f64,
    pub well_bias_v: f64,
    pub well_bias_min_below_peak_v: f64,
    pub ecrl_phases_deg: Vec<f64>,
    pub pal_phases_deg: Vec<f64>,
    pub cepal_phases_deg: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct SdcClock {
    pub name: String,
    pub rise_ns: f64,
    pub fall_ns: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct SdcSpec {
    pub clock_period_ns: f64,
    pub ecrl_clocks: Vec<SdcClock>,
    pub pal_clocks: Vec<SdcClock>,
    pub clock_uncertainty_ns: f64,
    pub derate_early: f64,
    pub derate_late: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct LibertySpec {
    pub time_unit: String,
    pub capacitive_load_unit_ff: f64,
    pub voltage_unit: String,
    pub leakage_power_unit: String,
    pub delay_threshold_pct: f64,
    pub slew_lower_threshold_pct: f64,
    pub slew_upper_threshold_pct: f64,
    /// What a tool multiplies the tables' transitions by to get the time
    /// between the two slew thresholds (the tables hold twice the 50-80 % time).
    pub slew_derate_from_library: f64,
    pub max_transition_ns: f64,
    /// Largest load index of the delay tables.
    pub table_max_load_ff: f64,
    /// The FO4 floor of each output's max_capacitance:
    /// min_drive_fanout x the cell's largest input-pin capacitance + min_drive_wire_ff.
    pub min_drive_fanout: f64,
    pub min_drive_wire_ff: f64,
    pub power_clock_is_clock_pin: bool,
}

#[derive(Debug, Clone, Deserialize)]
pub struct CornerSpec {
    pub ci: Vec<String>,
    pub make_target: Vec<String>,
    pub temperatures_c: Vec<i32>,
    /// Magic extraction style for each process corner.
    pub rc: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Deserialize)]
pub struct SwingSpec {
    /// Where an ECRL output's levels are read: "crest" (T/2 + kT/4 + nT for phase k).
    pub measured_at: String,
    /// High rail >= this x amplitude at the crest.
    pub ecrl_high_min_frac: f64,
    /// Low rail <= this x amplitude at the crest.
    pub ecrl_low_max_frac: f64,
    /// From the crest to the end of hold the high rail stays >= this x V(PC).
    pub ecrl_track_frac: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct EnergySpec {
    pub data_pattern: String,
    pub settle_cycles: u32,
    pub rise_time_sweep_ns: Vec<f64>,
    pub kit_cells: Vec<String>,
    /// ECRL logic cell -> the kit cell of the same function.
    pub kit_same_function: BTreeMap<String, String>,
    pub kit_supply_v: f64,
    pub comparison_load: String,
    /// "extracted": both sides after extraction.
    pub comparison_netlists: String,
    /// Where the FO4 comparison load is simulated.
    pub comparison_point: PointSpec,
    pub kit_energy_ratio_min: f64,
    pub kit_energy_ratio_target: f64,
    pub ramp_test_load: String,
}

/// A process corner and temperature as the spec writes it.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PointSpec {
    pub corner: String,
    pub temp_c: i32,
}

/// Speed figures that a benchmark measures ([benchmarks]); a miss is an UNMET row.
#[derive(Debug, Clone, Deserialize)]
pub struct BenchmarkSpec {
    pub charz_cpu_s_per_cell_point_max: f64,
    pub place_wall_s_max: f64,
}

/// The LVS tolerance and port-order rule ([lvs]).
#[derive(Debug, Clone, Deserialize)]
pub struct LvsSpec {
    pub device_wl_tolerance_rel: f64,
    pub wl_damage_past_rel: f64,
    pub wl_damage_inside_rel: f64,
    pub port_order_checked: bool,
}

#[derive(Debug, Clone, Deserialize)]
pub struct ToleranceSpec {
    pub committed_liberty_rel: f64,
    pub committed_liberty_abs_ps: f64,
    pub resim_arc_rel: f64,
    pub resim_arc_abs_ps: f64,
    pub independent_sim_rel: f64,
}

#[derive(Debug, Clone, Deserialize)]
pub struct CiSpec {
    pub time_limit_min: f64,
    /// CI must end within the limit on a machine with this many cores.
    pub plan_cores: u32,
}

impl CiSpec {
    /// The CPU budget of `make test` in CI: time_limit_min x plan_cores x 0.8 CPU-minutes.
    pub fn cpu_budget_min(&self) -> f64 {
        self.time_limit_min * self.plan_cores as f64 * 0.8
    }
}

/// One process corner and temperature at which the cells are simulated.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub temp_c: i32,
}

impl Point {
    /// e.g. `ss_n40C`, as in the Liberty file names.
    pub fn tag(&self) -> String {
        format!("{}_{}", self.corner, crate::paths::temp_tag(self.temp_c))
    }
}

impl Spec {
    /// The CI points: [corners].ci x [corners].temperatures_c, in that order.
    pub fn ci_points(&self) -> Vec<Point> {
        let mut v = Vec::new();
        for c in &self.corners.ci {
            for t in &self.corners.temperatures_c {
                v.push(Point { corner: c.clone(), temp_c: *t });
            }
        }
        v
    }
    pub fn read(path: &Path) -> Result<Spec> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("{}: cannot read the spec", path.display()))?;
        let spec: Spec = toml::from_str(&text).with_context(|| format!("{}: not a valid spec", path.display()))?;
        spec.validate().with_context(|| format!("{}: not a valid spec", path.display()))?;
        Ok(spec)
    }
    /// What the parser cannot see: each [[cell]]'s kind is known, a logic cell
    /// has inputs and outputs whose functions read only its inputs, and its
    /// `ports`, where given, are the order derived from its pins; names are
    /// unique; [kit].klayout_drc_flags turn every rule section of the deck on,
    /// each a flag whose run the KLayout wrapper can prove.
    pub fn validate(&self) -> Result<()> {
        crate::flow::klayout::DeckFlags::new(&self.kit.klayout_drc_flags).context("[kit].klayout_drc_flags")?;
        let mut seen = std::collections::BTreeSet::new();
        for c in &self.cells {
            if !seen.insert(c.name.as_str()) {
                anyhow::bail!("[[cell]] {} is listed twice", c.name);
            }
            if !CELL_KINDS.contains(&c.kind.as_str()) {
                anyhow::bail!("[[cell]] {}: kind \"{}\" is none of {CELL_KINDS:?}", c.name, c.kind);
            }
            if c.is_logic() {
                if c.inputs.is_empty() || c.outputs.is_empty() {
                    anyhow::bail!("[[cell]] {}: a logic cell needs inputs and outputs", c.name);
                }
                for k in 0..(1u32 << c.inputs.len()) {
                    let v: BTreeMap<String, bool> = c.inputs.iter().enumerate().map(|(i, n)| (n.clone(), k >> i & 1 == 1)).collect();
                    for (o, _) in c.output_functions() {
                        c.eval(&o, &v)?;
                    }
                }
                if let Some(p) = &c.ports {
                    if c.style == "ecrl" && *p != c.derived_pins(&self.library) {
                        anyhow::bail!("[[cell]] {}: ports {p:?} are not the order {:?} of its inputs, outputs, PC, VPB, VGND", c.name, c.derived_pins(&self.library));
                    }
                }
            } else if !c.inputs.is_empty() || !c.outputs.is_empty() {
                anyhow::bail!("[[cell]] {}: a cell of kind {} has no logic inputs or outputs", c.name, c.kind);
            }
        }
        for m in &self.macros {
            if !seen.insert(m.name.as_str()) {
                anyhow::bail!("[[macro]] {} has the name of another cell or macro", m.name);
            }
        }
        let mut faults = std::collections::BTreeSet::new();
        for f in &self.faults {
            if !faults.insert(f.name.as_str()) {
                anyhow::bail!("[[fault]] {} is listed twice", f.name);
            }
        }
        let cp = &self.energy.comparison_point;
        if !self.ci_points().iter().any(|p| p.corner == cp.corner && p.temp_c == cp.temp_c) {
            anyhow::bail!("[energy].comparison_point {} {} C is not a CI point", cp.corner, cp.temp_c);
        }
        for (ours, kit) in &self.energy.kit_same_function {
            if !self.cell(ours).is_some_and(|c| c.is_logic()) {
                anyhow::bail!("[energy].kit_same_function: {ours} (beside {kit}) is not a logic cell of [[cell]]");
            }
        }
        // the trapezoid of docs/energy.md: a ramp centred on each 50 % crossing,
        // a flat top of T/2 - r and a flat trough where the data change
        let sweep = &self.energy.rise_time_sweep_ns;
        if sweep.is_empty() {
            anyhow::bail!("[energy].rise_time_sweep_ns is empty");
        }
        for (i, r) in sweep.iter().enumerate() {
            if !(*r > 0.0 && *r < self.power_clock.period_ns / 2.0) {
                anyhow::bail!("[energy].rise_time_sweep_ns: {r} ns is not a ramp of the trapezoid (above 0, below half the {} ns period)", self.power_clock.period_ns);
            }
            if i > 0 && *r <= sweep[i - 1] {
                anyhow::bail!("[energy].rise_time_sweep_ns: {r} ns after {} ns: the sweep must grow at every step", sweep[i - 1]);
            }
        }
        if !(self.energy.kit_energy_ratio_min > 0.0 && self.energy.kit_energy_ratio_target >= self.energy.kit_energy_ratio_min) {
            anyhow::bail!(
                "[energy]: kit_energy_ratio_target {} below kit_energy_ratio_min {} (or a gate not above 0)",
                self.energy.kit_energy_ratio_target,
                self.energy.kit_energy_ratio_min
            );
        }
        Ok(())
    }
    /// The cells of one kind, in the spec's order.
    pub fn cells_of_kind<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a CellEntry> + 'a {
        self.cells.iter().filter(move |c| c.kind == kind)
    }
    /// The comparison point of spec [energy].
    pub fn comparison_point(&self) -> Point {
        Point { corner: self.energy.comparison_point.corner.clone(), temp_c: self.energy.comparison_point.temp_c }
    }
    /// The vendored spec, tests/fixtures/spec.toml.
    pub fn load() -> Result<Spec> {
        Spec::read(&crate::paths::spec())
    }
    /// The [[cell]] entry of a cell, if the spec lists it.
    pub fn cell(&self, name: &str) -> Option<&CellEntry> {
        self.cells.iter().find(|c| c.name == name)
    }
    /// The Magic extraction style of a process corner (spec [corners].rc).
    pub fn rc_style(&self, corner: &str) -> Result<&str> {
        self.corners
            .rc
            .get(corner)
            .map(|s| s.as_str())
            .ok_or_else(|| anyhow::anyhow!("corner '{corner}' has no RC extraction style in the spec"))
    }
}

/// Evaluates a [[cell]] function: names of true input rails, `!` (not), `&`
/// (and), `^` (xor), `|` (or) in that order of precedence, and parentheses.
pub fn eval_function(text: &str, values: &BTreeMap<String, bool>) -> Result<bool> {
    #[derive(Debug, Clone, PartialEq)]
    enum Tok {
        Name(String),
        Op(char),
    }
    let mut toks = Vec::new();
    let cs: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < cs.len() {
        let c = cs[i];
        if c.is_whitespace() {
            i += 1;
        } else if "!&^|()".contains(c) {
            toks.push(Tok::Op(c));
            i += 1;
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let j = (i..cs.len()).find(|&j| !(cs[j].is_ascii_alphanumeric() || cs[j] == '_')).unwrap_or(cs.len());
            toks.push(Tok::Name(cs[i..j].iter().collect()));
            i = j;
        } else {
            anyhow::bail!("'{c}' is not part of a function (names, ! & ^ | and parentheses)");
        }
    }
    struct P<'a> {
        t: Vec<Tok>,
        i: usize,
        v: &'a BTreeMap<String, bool>,
    }
    impl P<'_> {
        fn peek(&self) -> Option<&Tok> {
            self.t.get(self.i)
        }
        fn binary(&mut self, level: usize) -> Result<bool> {
            const OPS: [char; 3] = ['|', '^', '&'];
            if level == OPS.len() {
                return self.unary();
            }
            let mut a = self.binary(level + 1)?;
            while self.peek() == Some(&Tok::Op(OPS[level])) {
                self.i += 1;
                let b = self.binary(level + 1)?;
                a = match OPS[level] {
                    '|' => a | b,
                    '^' => a ^ b,
                    _ => a & b,
                };
            }
            Ok(a)
        }
        fn unary(&mut self) -> Result<bool> {
            match self.t.get(self.i).cloned() {
                Some(Tok::Op('!')) => {
                    self.i += 1;
                    Ok(!self.unary()?)
                }
                Some(Tok::Op('(')) => {
                    self.i += 1;
                    let v = self.binary(0)?;
                    if self.peek() != Some(&Tok::Op(')')) {
                        anyhow::bail!("a '(' is not closed");
                    }
                    self.i += 1;
                    Ok(v)
                }
                Some(Tok::Name(n)) => {
                    self.i += 1;
                    self.v.get(&n).copied().with_context(|| format!("{n} is not an input"))
                }
                other => anyhow::bail!("expected a name, '!' or '(', found {other:?}"),
            }
        }
    }
    let mut p = P { t: toks, i: 0, v: values };
    let v = p.binary(0)?;
    if p.i != p.t.len() {
        anyhow::bail!("unexpected {:?} after a complete function", p.t[p.i]);
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn at(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn functions_evaluate_with_precedence() {
        let v = at(&[("A", true), ("B", false), ("CI", true)]);
        assert!(eval_function("A", &v).unwrap());
        assert!(!eval_function("A & B", &v).unwrap());
        assert!(eval_function("A | B", &v).unwrap());
        assert!(eval_function("A ^ B", &v).unwrap());
        assert!(!eval_function("A ^ B ^ CI", &v).unwrap());
        // & binds tighter than |: (A & B) | CI
        assert!(eval_function("A & B | CI", &v).unwrap());
        assert!(eval_function("(A & B) | (CI & (A | B))", &v).unwrap());
        assert!(!eval_function("!A", &v).unwrap());
        assert!(eval_function("!(A & B)", &v).unwrap());
        for bad in ["A &", "A B", "(A", "A + B", "D"] {
            assert!(eval_function(bad, &v).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_spec_that_contradicts_itself_is_refused() {
        let good = Spec::load().unwrap();
        good.validate().unwrap();
        let bad = |f: &dyn Fn(&mut Spec), want: &str| {
            let mut s = good.clone();
            f(&mut s);
            let e = format!("{:#}", s.validate().unwrap_err());
            assert!(e.contains(want), "{want}: {e}");
        };
        bad(&|s| s.cells.push(s.cells[1].clone()), "listed twice");
        bad(&|s| s.cells[0].kind = "latch".into(), "kind \"latch\"");
        bad(&|s| s.cells[1].outputs.clear(), "needs inputs and outputs");
        bad(&|s| s.cells[0].inputs.push("A".into()), "has no logic inputs or outputs");
        bad(&|s| { s.cells[1].outputs.insert("X".into(), toml::Value::String("A & Q".into())); }, "Q is not an input");
        // two ports exchanged against the order of the inputs and outputs
        bad(&|s| s.cells[1].ports.as_mut().unwrap().swap(0, 1), "are not the order");
        bad(&|s| s.macros.push(MacroEntry { name: s.cells[2].name.clone(), style: "ecrl".into(), function: "x".into() }), "the name of another");
        bad(&|s| s.faults.push(s.faults[0].clone()), "[[fault]] spacing_cut is listed twice");
        bad(&|s| s.energy.comparison_point.temp_c = 28, "not a CI point");
        bad(&|s| { s.energy.kit_same_function.insert("rs_tap_1".into(), "k".into()); }, "rs_tap_1 (beside k) is not a logic cell");
        bad(&|s| { s.energy.kit_same_function.insert("rs_ecrl_nand9_1".into(), "k".into()); }, "rs_ecrl_nand9_1 (beside k) is not a logic cell");
        bad(&|s| s.energy.rise_time_sweep_ns.clear(), "rise_time_sweep_ns is empty");
        bad(&|s| s.energy.rise_time_sweep_ns.swap(2, 3), "1 ns after 3 ns");
        bad(&|s| s.energy.rise_time_sweep_ns[3] = 1.0, "1 ns after 1 ns");
        bad(&|s| s.energy.rise_time_sweep_ns[0] = 0.0, "0 ns is not a ramp");
        // just past half the period, and just inside it
        bad(&|s| s.energy.rise_time_sweep_ns.push(36.873), "36.873 ns is not a ramp");
        let mut ok = good.clone();
        ok.energy.rise_time_sweep_ns.push(36.872);
        ok.validate().unwrap();
        bad(&|s| s.energy.kit_energy_ratio_target = 0.999, "kit_energy_ratio_target 0.999 below kit_energy_ratio_min 1");
        bad(&|s| s.energy.kit_energy_ratio_min = 0.0, "not above 0");
        // the KLayout flags: each section on, each flag known and given once
        assert_eq!(good.kit.klayout_drc_flags, ["feol=true", "beol=true", "offgrid=true"]);
        for k in 0..3 {
            let dropped = good.kit.klayout_drc_flags[k].clone();
            bad(&move |s| { s.kit.klayout_drc_flags.remove(k); }, &format!("[kit].klayout_drc_flags: {dropped} missing"));
        }
        bad(&|s| s.kit.klayout_drc_flags.clear(), "feol=true, beol=true, offgrid=true missing");
        bad(&|s| s.kit.klayout_drc_flags.push("seal=true".into()), "'seal=true' is not a flag");
        bad(&|s| s.kit.klayout_drc_flags[2] = "offgrid=1".into(), "'offgrid=1' is not a flag");
        bad(&|s| s.kit.klayout_drc_flags.push("beol=true".into()), "'beol=true' is given twice");
    }

    #[test]
    fn the_spec_lists_every_cell_with_its_pins() {
        let s = Spec::load().unwrap();
        let buf = s.cell("rs_ecrl_buf_1").unwrap();
        assert_eq!(buf.pins(&s.library), ["A", "A_N", "X", "X_N", "PC", "VPB", "VGND"]);
        let fa = s.cell("rs_ecrl_fa_1").unwrap();
        // outputs keep the spec's order (S before CO)
        assert_eq!(fa.pins(&s.library), ["A", "A_N", "B", "B_N", "CI", "CI_N", "S", "S_N", "CO", "CO_N", "PC", "VPB", "VGND"]);
        // every function reads only the cell's inputs, at every input vector
        for c in &s.cells {
            for k in 0..(1u32 << c.inputs.len()) {
                let v: BTreeMap<String, bool> = c.inputs.iter().enumerate().map(|(i, n)| (n.clone(), k >> i & 1 == 1)).collect();
                for (o, _) in c.output_functions() {
                    c.eval(&o, &v).unwrap();
                }
            }
        }
        let v = at(&[("A", true), ("B", true), ("CI", false)]);
        assert!(!fa.eval("S", &v).unwrap() && fa.eval("CO", &v).unwrap());
    }
}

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
    /// The library's logic cells ([[cell]]), in the spec's order.
    #[serde(rename = "cell", default)]
    pub cells: Vec<CellEntry>,
}

/// One [[cell]] of the spec: a logic cell's name, style, inputs and outputs
/// with their functions over the true rails. Every input and output P also
/// has its complement P_N, and every cell has PC, VPB and VGND.
#[derive(Debug, Clone, Deserialize)]
pub struct CellEntry {
    pub name: String,
    pub style: String,
    pub inputs: Vec<String>,
    /// output -> function (`&`, `|`, `^`, `!` over the true input rails), in the
    /// spec's order (toml's preserve_order keeps it)
    pub outputs: toml::map::Map<String, toml::Value>,
}

impl CellEntry {
    /// The outputs in the spec's order, with their functions.
    pub fn output_functions(&self) -> Vec<(String, String)> {
        self.outputs.iter().map(|(k, v)| (k.clone(), v.as_str().unwrap_or_default().to_string())).collect()
    }
    /// Every pin in the library's order: each input and its complement, each
    /// output and its complement, then PC, VPB, VGND (spec [library]).
    pub fn pins(&self, lib: &LibrarySpec) -> Vec<String> {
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
    pub kit_supply_v: f64,
    pub comparison_load: String,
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

impl Spec {
    pub fn read(path: &Path) -> Result<Spec> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("{}: cannot read the spec", path.display()))?;
        toml::from_str(&text).with_context(|| format!("{}: not a valid spec", path.display()))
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

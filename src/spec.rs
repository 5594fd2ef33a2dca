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
    pub max_capacitance_ff: f64,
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
    pub ecrl_high_min_frac: f64,
    pub ecrl_low_max_frac: f64,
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
    /// The Magic extraction style of a process corner (spec [corners].rc).
    pub fn rc_style(&self, corner: &str) -> Result<&str> {
        self.corners
            .rc
            .get(corner)
            .map(|s| s.as_str())
            .ok_or_else(|| anyhow::anyhow!("corner '{corner}' has no RC extraction style in the spec"))
    }
}

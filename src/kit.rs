//! The process kit. Only sky130A under $PDK_ROOT is known; every command that
//! is asked for another kit stops with the error `nokit`.

use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

/// The one kit this library is drawn for (spec: [kit].name).
pub const KIT_NAME: &str = "sky130A";
/// What every command says for a kit it does not know (spec: [kit].unknown_kit_error).
pub const NOKIT: &str = "nokit";

/// A located process kit.
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    /// $PDK_ROOT/<name>
    pub root: PathBuf,
}

impl Kit {
    /// Looks up a kit by name under $PDK_ROOT (default /opt/pdk).
    /// An unknown name, or a known name whose folder is missing, is `nokit`.
    pub fn find(name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("{NOKIT}: kit '{name}' is not known (only {KIT_NAME})");
        }
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let root = Path::new(&pdk_root).join(name);
        if !root.join("libs.tech").is_dir() {
            bail!("{NOKIT}: kit '{name}' has no libs.tech under {}", root.display());
        }
        Ok(Kit { name: name.to_string(), root })
    }

    /// The default kit, or the one named by $ROTARY_KIT.
    pub fn from_env() -> Result<Kit> {
        let name = std::env::var("ROTARY_KIT").unwrap_or_else(|_| KIT_NAME.to_string());
        Kit::find(&name)
    }

    pub fn tech(&self, rel: &str) -> PathBuf {
        self.root.join(rel)
    }
    /// ngspice model library (spec: [kit].spice_lib; the combined one loads ~3x faster).
    pub fn spice_lib(&self) -> PathBuf {
        self.tech("libs.tech/combined/sky130.lib.spice")
    }
    pub fn magic_rc(&self) -> PathBuf {
        self.tech("libs.tech/magic/sky130A.magicrc")
    }
    pub fn klayout_drc(&self) -> PathBuf {
        self.tech("libs.tech/klayout/drc/sky130A_mr.drc")
    }
    pub fn netgen_setup(&self) -> PathBuf {
        self.tech("libs.tech/netgen/sky130A_setup.tcl")
    }
    pub fn sc_hd_gds(&self) -> PathBuf {
        self.tech("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    }
    pub fn sc_hd_tech_lef(&self) -> PathBuf {
        self.tech("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    }
}

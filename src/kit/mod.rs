//! The process kit. Only sky130A under $PDK_ROOT is known; every command that
//! is asked for another kit stops with the error `nokit`.

pub mod cell;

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

    /// The FET part of spice_lib, which every deck loads: the same `.lib
    /// <corner>` sections with the same parameters and the corner's FET
    /// parameters, without the includes of the device families no cell of the
    /// library holds (see `fet_sections`), and with the kit's continuous FET
    /// models cut down to the devices of FET_DEVICES (`fet_models`). Loading
    /// the whole library took 6.0 s of CPU a run, nearly all of it in the
    /// legacy discrete models; the FET part with every FET model 2.1 s
    /// (`ngspice -b` of a deck that loads it and does nothing else, tt,
    /// 2026-12-20); with the four devices, see docs/liberty.md. Both files
    /// are written once to build/kit/ (and again when they would differ),
    /// through a temporary name, so that a reader never sees half a file;
    /// tests/infra_kit.rs compares the result with the kit's whole library at
    /// every corner, each device in an operating point and a transient.
    pub fn fet_lib(&self) -> Result<PathBuf> {
        let src = self.spice_lib();
        let text = std::fs::read_to_string(&src).map_err(|e| anyhow::anyhow!("{}: the kit's ngspice model library cannot be read: {e}", src.display()))?;
        let dir = src.parent().unwrap_or(Path::new("."));
        let models_src = dir.join(FET_INCLUDES[2]);
        let models_text = std::fs::read_to_string(&models_src).map_err(|e| anyhow::anyhow!("{}: the kit's FET models cannot be read: {e}", models_src.display()))?;
        let models = fet_models(&models_text, &FET_DEVICES).map_err(|e| anyhow::anyhow!("{}: {e}", models_src.display()))?;
        let dest_dir = crate::paths::build().join("kit");
        let models_dest = write_if_changed(&dest_dir, &format!("{}_fet_models.spice", self.name), &models)?;
        let out = fet_sections(&text, dir, &models_dest).map_err(|e| anyhow::anyhow!("{}: {e}", src.display()))?;
        write_if_changed(&dest_dir, &format!("{}_fets.lib.spice", self.name), &out)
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
    /// The kit's SPICE netlists of its standard cells: the .subckt port order.
    pub fn sc_hd_spice(&self) -> PathBuf {
        self.tech("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    }
    /// The kit's Liberty file at its typical point (tt, 25 C, 1.8 V): the pin
    /// directions and functions of its standard cells.
    pub fn sc_hd_liberty_tt(&self) -> PathBuf {
        self.tech("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    }
}

/// Writes `text` to `dir/name` unless the file already holds it, through a
/// temporary name (a reader never sees half a file); returns the path.
fn write_if_changed(dir: &Path, name: &str, text: &str) -> Result<PathBuf> {
    let dest = dir.join(name);
    if std::fs::read_to_string(&dest).ok().as_deref() == Some(text) {
        return Ok(dest);
    }
    std::fs::create_dir_all(dir).map_err(|e| anyhow::anyhow!("{}: {e}", dir.display()))?;
    let tmp = dir.join(format!(".{name}.{}.{:?}", std::process::id(), std::thread::current().id()).replace(['(', ')'], ""));
    std::fs::write(&tmp, text).map_err(|e| anyhow::anyhow!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, &dest).map_err(|e| anyhow::anyhow!("{}: {e}", dest.display()))?;
    Ok(dest)
}

/// The FET devices whose models every deck loads: the library's nMOS trees
/// (nfet_01v8, and nfet_01v8_lvt for the low-amplitude option), its pull-ups
/// (pfet_01v8), and the pull-ups of the kit's cells that the energy bench
/// simulates beside ours (pfet_01v8_hvt; their nMOS are nfet_01v8).
pub const FET_DEVICES: [&str; 4] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"];

/// The kit's continuous FET models (`text`, continuous/models_fet.spice) cut
/// down to the `.subckt` blocks of `devices`, each whole and in the kit's
/// order, with a header that says so. The kit's file is a list of
/// self-contained `.subckt` blocks (each with its own `.param` and `.model`
/// lines) between comments; anything else outside a block, a block inside a
/// block, a kept block that instantiates another (an `X` line; the kit's
/// high-voltage devices do, ours do not), an unclosed block
/// or a device without its block is an error, so that a change of the kit's
/// shape stops here instead of dropping a model.
pub fn fet_models(text: &str, devices: &[&str]) -> Result<String> {
    let mut out = format!("* The kit's continuous FET models of {} only (written by rotary-slice, crate::kit::fet_models)\n", devices.join(", "));
    let mut found: Vec<&str> = Vec::new();
    let mut block: Option<(String, bool)> = None;
    for (i, line) in text.lines().enumerate() {
        let t = line.trim();
        let lower = t.to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            if let Some((name, _)) = &block {
                bail!("line {}: a .subckt inside .subckt {name}", i + 1);
            }
            let name = t.split_whitespace().nth(1).ok_or_else(|| anyhow::anyhow!("line {}: .subckt without a name", i + 1))?.to_string();
            let keep = devices.contains(&name.as_str());
            if keep {
                found.push(devices.iter().find(|d| **d == name).copied().unwrap_or_default());
                out.push_str(line);
                out.push('\n');
            }
            block = Some((name, keep));
        } else if lower.starts_with(".ends") {
            match block.take() {
                Some((_, true)) => {
                    out.push_str(line);
                    out.push('\n');
                }
                Some((_, false)) => {}
                None => bail!("line {}: .ends outside a .subckt", i + 1),
            }
        } else if let Some((name, keep)) = &block {
            if *keep && (lower.starts_with('x') || lower.starts_with(".include") || lower.starts_with(".lib")) {
                bail!("line {}: .subckt {name} refers to another file or block ({t}): not a self-contained device", i + 1);
            }
            if *keep {
                out.push_str(line);
                out.push('\n');
            }
        } else if !(t.is_empty() || t.starts_with('*')) {
            bail!("line {}: '{t}' outside every .subckt: the file is not a list of device blocks", i + 1);
        }
    }
    if let Some((name, _)) = block {
        bail!(".subckt {name} has no .ends");
    }
    let missing: Vec<&&str> = devices.iter().filter(|d| !found.contains(d)).collect();
    if !missing.is_empty() {
        bail!("no .subckt for {missing:?}");
    }
    Ok(out)
}

/// The includes of a `.lib` section that fet_sections keeps: the process
/// parameters of every device family (the FET models read the resistor and
/// capacitor ones too), the global models and the continuous FET models
/// (nfet_01v8, nfet_01v8_lvt, pfet_01v8 among them), as the kit names them.
const FET_INCLUDES: [&str; 3] = ["continuous/parameters_", "continuous/models_global.spice", "continuous/models_fet.spice"];

/// Each `.lib` section of the kit's combined library `text` (in `dir`) with
/// its `.param` lines and the includes of FET_INCLUDES, made absolute, the
/// FET models' include replaced by `fet_models` (the file `fet_models`
/// writes); every other include (bipolar, diode, resistor and capacitor models, the legacy
/// discrete models of corners/ and rescap/) is left out, and said so in a
/// comment. A section without the FET models, or a file without sections, is
/// an error.
pub fn fet_sections(text: &str, dir: &Path, fet_models: &Path) -> Result<String> {
    let mut out = String::from("* The FET part of the kit's combined ngspice library (written by rotary-slice, crate::kit::fet_sections)\n");
    let mut sections = 0;
    let mut current: Option<(String, bool)> = None;
    for (i, line) in text.lines().enumerate() {
        let t = line.trim();
        let lower = t.to_ascii_lowercase();
        if lower.starts_with(".endl") {
            match current.take() {
                Some((_, true)) => {
                    out.push_str(line);
                    out.push('\n');
                    sections += 1;
                }
                Some((name, false)) => bail!("section {name} (ending at line {}) includes no continuous/models_fet.spice", i + 1),
                None => bail!("line {}: .endl outside a section", i + 1),
            }
        } else if lower.starts_with(".lib") {
            if let Some((name, _)) = &current {
                bail!("line {}: a section inside section {name}", i + 1);
            }
            let name = t.split_whitespace().nth(1).ok_or_else(|| anyhow::anyhow!("line {}: .lib without a name", i + 1))?;
            current = Some((name.to_string(), false));
            out.push_str(line);
            out.push('\n');
        } else if lower.starts_with(".include") {
            let Some((_, has_fet)) = current.as_mut() else { bail!("line {}: an include outside a section", i + 1) };
            let file = t.split_whitespace().nth(1).map(|f| f.trim_matches(|c| c == '"' || c == '\'')).ok_or_else(|| anyhow::anyhow!("line {}: .include without a file", i + 1))?;
            if FET_INCLUDES.iter().any(|k| file.starts_with(k)) {
                if file == FET_INCLUDES[2] {
                    *has_fet = true;
                    out.push_str(&format!("* {file}: its blocks of FET_DEVICES (crate::kit::fet_models)\n.include {}\n", fet_models.display()));
                } else {
                    out.push_str(&format!(".include {}\n", dir.join(file).display()));
                }
            } else {
                out.push_str(&format!("* left out (no such device in the library's cells): {file}\n"));
            }
        } else if current.is_some() {
            out.push_str(line);
            out.push('\n');
        }
    }
    if let Some((name, _)) = current {
        bail!("section {name} has no .endl");
    }
    if sections == 0 {
        bail!("no .lib sections");
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = "* kit\n.lib tt\n.param mc_mm_switch=0\n.include continuous/parameters_fet_tt.spice\n.include \"continuous/models_global.spice\"\n.include continuous/models_fet.spice\n.include continuous/models_bjt.spice\n.include corners/tt.spice\n.endl tt\n.lib ss\n.include continuous/models_fet.spice\n.endl ss\n";

    #[test]
    fn the_fet_sections_keep_parameters_and_fet_models_and_leave_out_the_rest() {
        let o = fet_sections(LIB, Path::new("/k/combined"), Path::new("/b/kit/m.spice")).unwrap();
        assert!(o.contains(".lib tt\n.param mc_mm_switch=0\n.include /k/combined/continuous/parameters_fet_tt.spice\n"), "{o}");
        assert!(o.contains(".include /k/combined/continuous/models_global.spice\n* continuous/models_fet.spice: its blocks of FET_DEVICES (crate::kit::fet_models)\n.include /b/kit/m.spice\n"), "{o}");
        assert!(o.contains("* left out (no such device in the library's cells): continuous/models_bjt.spice\n"), "{o}");
        assert!(o.contains("* left out (no such device in the library's cells): corners/tt.spice\n.endl tt\n"), "{o}");
        assert!(o.contains(".lib ss\n* continuous/models_fet.spice: its blocks of FET_DEVICES (crate::kit::fet_models)\n.include /b/kit/m.spice\n.endl ss\n"), "{o}");
        assert!(!o.contains("/k/combined/continuous/models_fet.spice"), "{o}");
        assert!(!o.contains("* kit\n"));
    }

    #[test]
    fn a_library_that_is_not_the_kit_s_shape_is_refused() {
        let no_fet = LIB.replace(".include continuous/models_fet.spice\n.endl ss", ".endl ss");
        assert!(format!("{:#}", fet_sections(&no_fet, Path::new("/k"), Path::new("/m")).unwrap_err()).contains("section ss"));
        assert!(fet_sections("* nothing\n", Path::new("/k"), Path::new("/m")).unwrap_err().to_string().contains("no .lib sections"));
        assert!(fet_sections(".lib tt\n.include continuous/models_fet.spice\n", Path::new("/k"), Path::new("/m")).unwrap_err().to_string().contains("no .endl"));
        assert!(fet_sections(".include continuous/models_fet.spice\n", Path::new("/k"), Path::new("/m")).unwrap_err().to_string().contains("outside a section"));
        assert!(fet_sections("", Path::new("/k"), Path::new("/m")).is_err());
    }

    const MODELS: &str = "* kit\n\n.subckt  dev_a d g s b  mult=1\n.param l = 1\n.model dev_a.0 nmos level=54\n.ends dev_a\n* between\n.subckt dev_b d g s b\nM1 d g s b m\n.ends\n.SUBCKT dev_c d g s b\n.ends dev_c\n";

    #[test]
    fn the_fet_models_keep_the_devices_blocks_whole_and_nothing_else() {
        let o = fet_models(MODELS, &["dev_a", "dev_c"]).unwrap();
        assert!(o.contains(".subckt  dev_a d g s b  mult=1\n.param l = 1\n.model dev_a.0 nmos level=54\n.ends dev_a\n.SUBCKT dev_c d g s b\n.ends dev_c\n"), "{o}");
        assert!(!o.contains("dev_b") && !o.contains("M1"), "{o}");
        assert!(o.starts_with("* The kit's continuous FET models of dev_a, dev_c only"), "{o}");
    }

    #[test]
    fn fet_models_refuse_a_file_that_is_not_a_list_of_device_blocks() {
        let e = |t: &str, d: &[&str]| format!("{:#}", fet_models(t, d).unwrap_err());
        assert!(e(MODELS, &["dev_a", "dev_x"]).contains("dev_x"), "a device without its block");
        assert!(e(&MODELS.replace("* between", ".param top=1"), &["dev_a"]).contains("outside every .subckt"));
        assert!(e(&MODELS.replace("M1 d g s b m", "X1 d g s b dev_a"), &["dev_b"]).contains("dev_b refers to another"));
        assert!(fet_models(&MODELS.replace("M1 d g s b m", "X1 d g s b dev_a"), &["dev_a"]).is_ok(), "a block left out may refer to anything");
        assert!(e(&MODELS.replace(".ends dev_a\n", ""), &["dev_a"]).contains("inside .subckt dev_a"));
        assert!(e(&MODELS.replace(".ends dev_c\n", ""), &["dev_a"]).contains("dev_c has no .ends"));
        assert!(e(&format!(".ends\n{MODELS}"), &["dev_a"]).contains(".ends outside"));
    }
}


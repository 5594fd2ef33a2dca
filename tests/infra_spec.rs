//! The vendored spec: tests/fixtures/spec.toml is a copy of ../shared/spec.toml
//! (beside the clone: missing, a failure under CI=true, a printed skip outside), it parses, and the crate's own
//! constants for the kit and the library agree with it, as do the slice's track, grid, pitch and layers
//! (spec [slice]) in the code, the committed LEF and the tiler's power-clock and bias tracks.

use rotary_slice::{kit, paths, spec::Spec};
use std::path::PathBuf;

#[test]
fn fixture_is_a_copy_of_the_shared_spec() {
    let shared = paths::root().join("..").join("shared").join("spec.toml");
    let ours = paths::spec();
    let mine = std::fs::read(&ours).unwrap_or_else(|e| panic!("{}: {e}", ours.display()));
    // No shared folder beside this clone: under CI=true a failure, outside CI
    // a printed skip (a developer's clone may stand alone).
    if !rotary_slice::ci::need(&shared, "the shared spec that tests/fixtures/spec.toml copies") {
        return;
    }
    let theirs = std::fs::read(&shared).unwrap_or_else(|e| panic!("{}: {e}", shared.display()));
    assert!(
        mine == theirs,
        "{} differs from {}: copy it again (cp ../shared/spec.toml tests/fixtures/) and make the project agree",
        ours.display(),
        shared.display()
    );
}

/// The test above, run again by itself in a clone with no ../shared beside
/// it: under CI=true it fails and names the file; outside CI it passes with a
/// printed skip.
#[test]
fn a_missing_shared_spec_fails_under_ci_and_is_a_skip_outside() {
    let dir = paths::run_dir("test-ci", "no-shared").unwrap();
    let clone = dir.join("clone");
    std::fs::create_dir_all(clone.join("tests/fixtures")).unwrap();
    std::fs::copy(paths::spec(), clone.join("tests/fixtures/spec.toml")).unwrap();
    assert!(!dir.join("shared").exists());
    let rerun = |ci: Option<&str>| {
        let mut c = std::process::Command::new(std::env::current_exe().unwrap());
        c.args(["--exact", "fixture_is_a_copy_of_the_shared_spec", "--nocapture", "--test-threads=1"]).env("ROTARY_ROOT", &clone);
        match ci {
            Some(v) => c.env("CI", v),
            None => c.env_remove("CI"),
        };
        let o = c.output().unwrap();
        (o.status.success(), format!("{}{}", String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr)))
    };
    let (ok, log) = rerun(Some("true"));
    assert!(!ok && log.contains("shared/spec.toml: missing") && log.contains("1 failed"), "under CI=true:\n{log}");
    for ci in [None, Some("false")] {
        let (ok, log) = rerun(ci);
        assert!(ok && log.contains("SKIP:") && log.contains("shared/spec.toml: missing") && log.contains("1 passed"), "CI={ci:?}:\n{log}");
    }
}

#[test]
fn spec_parses() {
    let s = Spec::load().expect("tests/fixtures/spec.toml parses");
    assert_eq!(s.spec_version, 3);
    assert!(!s.sdc.ecrl_clocks.is_empty());
    for c in &s.corners.ci {
        s.rc_style(c).expect("every CI corner has an RC style");
    }
}

#[test]
fn kit_constants_match_the_spec() {
    let s = Spec::load().unwrap();
    assert_eq!(kit::KIT_NAME, s.kit.name);
    assert_eq!(kit::NOKIT, s.kit.unknown_kit_error);
    assert_eq!(s.kit.root_env, "PDK_ROOT");
    // The kit's files, as the crate names them, are the spec's.
    let k = kit::Kit { name: s.kit.name.clone(), root: PathBuf::from("/kit") };
    assert_eq!(k.spice_lib(), k.root.join(&s.kit.spice_lib));
    assert_eq!(k.magic_rc(), k.root.join(&s.kit.magic_rc));
    assert_eq!(k.klayout_drc(), k.root.join(&s.kit.klayout_drc));
    assert_eq!(k.netgen_setup(), k.root.join(&s.kit.netgen_setup));
}

#[test]
fn liberty_file_names_carry_the_library_name_and_temperature_tags() {
    let s = Spec::load().unwrap();
    let tags: Vec<String> = s.corners.temperatures_c.iter().map(|t| paths::temp_tag(*t)).collect();
    assert_eq!(tags, ["n40C", "027C", "125C"]);
    let lib = paths::liberty("tt", 27);
    let name = lib.file_name().unwrap().to_string_lossy().to_string();
    assert_eq!(name, format!("{}__tt_027C.lib", s.library.name));
}

/// Whole nanometres of a length in um, None when it is not a whole number of
/// nanometres (a spec or LEF value that the nm grid of the code cannot hold).
fn nm(um: f64) -> Option<i64> {
    let x = um * 1000.0;
    ((x - x.round()).abs() < 1e-6).then_some(x.round() as i64)
}

/// One MACRO of the committed LEF, as far as the slice's checks read it.
#[derive(Clone, Debug, Default)]
struct LefMacro {
    name: String,
    size_um: (f64, f64),
    /// (pin, USE, layers of its ports)
    pins: Vec<(String, String, Vec<String>)>,
    obs_layers: Vec<String>,
}

/// The SITE size and the MACROs of a LEF as the project writes it (one
/// statement a line). A line it does not expect inside a MACRO is left alone;
/// what the checks need missing is a miss of the checks.
fn read_lef(text: &str) -> (Option<(f64, f64)>, Vec<LefMacro>) {
    let mut site = None;
    let mut in_site = false;
    let mut macros: Vec<LefMacro> = Vec::new();
    let mut in_macro = false;
    let mut pin: Option<usize> = None;
    let mut in_obs = false;
    let size = |w: &[&str]| -> Option<(f64, f64)> { Some((w.get(1)?.parse().ok()?, w.get(3)?.parse().ok()?)) };
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        match w.as_slice() {
            ["SITE", _] if !in_macro => in_site = true,
            ["MACRO", name] => {
                in_macro = true;
                macros.push(LefMacro { name: name.to_string(), ..Default::default() });
            }
            ["SIZE", ..] if in_site => site = size(&w),
            ["SIZE", ..] if in_macro => macros.last_mut().unwrap().size_um = size(&w).unwrap_or((f64::NAN, f64::NAN)),
            ["PIN", name] if in_macro => {
                let m = macros.last_mut().unwrap();
                m.pins.push((name.to_string(), String::new(), vec![]));
                pin = Some(m.pins.len() - 1);
            }
            ["USE", u, ";"] if pin.is_some() => macros.last_mut().unwrap().pins[pin.unwrap()].1 = u.to_string(),
            ["OBS"] if in_macro => in_obs = true,
            ["LAYER", layer, ";"] if in_obs => macros.last_mut().unwrap().obs_layers.push(layer.to_string()),
            ["LAYER", layer, ";"] if pin.is_some() => macros.last_mut().unwrap().pins[pin.unwrap()].2.push(layer.to_string()),
            ["END"] if in_obs => in_obs = false,
            ["END", name] => {
                if in_site {
                    in_site = false;
                } else if pin.is_some_and(|p| macros.last().unwrap().pins[p].0 == *name) {
                    pin = None;
                } else if in_macro && macros.last().unwrap().name == *name {
                    in_macro = false;
                }
            }
            _ => {}
        }
    }
    (site, macros)
}

/// What the project draws and writes for the slice, as the spec's [slice]
/// states it.
#[derive(Clone, Debug)]
struct SliceFacts {
    /// template::TRACK
    track_nm: i64,
    /// tech::GRID
    grid_nm: i64,
    /// template::PITCH_TRACKS and template::height of it
    pitch_tracks: i64,
    height_nm: i64,
    /// the committed LEF's SITE and MACROs
    site_um: Option<(f64, f64)>,
    macros: Vec<LefMacro>,
    /// the layer of each power-clock phase track's label of the slice
    /// (structures::slice_1bit, the tiler's tracks), with its text
    pc_labels: Vec<(String, String)>,
    /// the layer of the slice's VPB label and of the tap's VPB pin in the LEF
    vpb_layers: Vec<(String, String)>,
}

fn slice_facts() -> SliceFacts {
    use rotary_slice::cells::{standin, structures, template as tp};
    let (site_um, macros) = read_lef(&std::fs::read_to_string(paths::lef()).unwrap());
    let (lib, top) = standin::slice_library(tp::PITCH_TRACKS).unwrap();
    let slice = lib.get(&top).unwrap();
    // a label counts with its pin shape under it on its own layer
    let on_shape = |l: &rotary_slice::geom::Label| slice.shapes.iter().any(|s| s.layer == l.layer && s.rect.contains(&l.pin_rect));
    let mut pc_labels = Vec::new();
    let mut vpb_layers = Vec::new();
    for l in slice.labels.iter().filter(|l| on_shape(l)) {
        if l.text.starts_with("PC") {
            pc_labels.push((l.text.clone(), l.layer.name().to_string()));
        } else if l.text == "VPB" {
            vpb_layers.push((format!("{top} VPB"), l.layer.name().to_string()));
        }
    }
    for m in macros.iter().filter(|m| m.name == structures::TAP) {
        for (p, _, layers) in m.pins.iter().filter(|p| p.0 == "VPB") {
            vpb_layers.extend(layers.iter().map(|l| (format!("{} {p} (LEF)", m.name), l.clone())));
        }
    }
    SliceFacts {
        track_nm: tp::TRACK,
        grid_nm: rotary_slice::tech::GRID,
        pitch_tracks: tp::PITCH_TRACKS,
        height_nm: tp::height(tp::PITCH_TRACKS),
        site_um,
        macros,
        pc_labels,
        vpb_layers,
    }
}

/// Where the project's slice disagrees with spec [slice]: the track and the
/// manufacturing grid; a pitch of whole tracks (the template's height, the
/// LEF SITE one track by the pitch, every MACRO the SITE's height and whole
/// tracks wide); every signal pin and obstruction of a logic MACRO on the
/// data layers; every power-clock phase track on the power-clock layer; the
/// well bias on its layer.
fn slice_misses(s: &rotary_slice::spec::SliceSpec, f: &SliceFacts) -> Vec<String> {
    let mut bad = Vec::new();
    let (Some(track), Some(grid)) = (nm(s.track_um), nm(s.manufacturing_grid_um)) else {
        return vec![format!("spec track {} um or grid {} um is not a whole number of nm", s.track_um, s.manufacturing_grid_um)];
    };
    if f.track_nm != track {
        bad.push(format!("track: template {} nm, spec {} um", f.track_nm, s.track_um));
    }
    if f.grid_nm != grid {
        bad.push(format!("manufacturing grid: tech {} nm, spec {} um", f.grid_nm, s.manufacturing_grid_um));
    }
    if track % grid != 0 {
        bad.push(format!("track {track} nm is off the {grid} nm grid"));
    }
    assert!(s.pitch_is_whole_tracks, "the spec no longer asks for whole tracks: this check needs another look");
    if f.height_nm != f.pitch_tracks * track {
        bad.push(format!("pitch: the template's height {} nm is not {} whole tracks", f.height_nm, f.pitch_tracks));
    }
    match f.site_um.map(|(w, h)| (nm(w), nm(h))) {
        Some((Some(w), Some(h))) if w == track && h == f.pitch_tracks * track => {}
        _ => bad.push(format!("LEF SITE {:?} um: not one track by {} tracks", f.site_um, f.pitch_tracks)),
    }
    if f.macros.is_empty() {
        bad.push("the LEF has no MACRO".into());
    }
    for m in &f.macros {
        match (nm(m.size_um.0), nm(m.size_um.1)) {
            (Some(w), Some(h)) if w > 0 && w % track == 0 && h == f.pitch_tracks * track => {}
            _ => bad.push(format!("{}: SIZE {} BY {} um is not whole tracks by the pitch", m.name, m.size_um.0, m.size_um.1)),
        }
    }
    let logic: Vec<&LefMacro> = f.macros.iter().filter(|m| m.pins.iter().any(|p| p.1 == "SIGNAL")).collect();
    if logic.is_empty() {
        bad.push("the LEF has no MACRO with a signal pin".into());
    }
    for m in logic {
        for (p, _, layers) in m.pins.iter().filter(|p| p.1 == "SIGNAL") {
            if layers.is_empty() {
                bad.push(format!("{} {p}: no port layer", m.name));
            }
            for l in layers.iter().filter(|l| !s.data_layers.contains(l)) {
                bad.push(format!("{} {p}: signal pin on {l}, not a data layer {:?}", m.name, s.data_layers));
            }
        }
        for l in m.obs_layers.iter().filter(|l| !s.data_layers.contains(l)) {
            bad.push(format!("{}: OBS on {l}, not a data layer {:?}", m.name, s.data_layers));
        }
    }
    if f.pc_labels.is_empty() {
        bad.push("the slice has no power-clock track".into());
    }
    for (t, l) in f.pc_labels.iter().filter(|(_, l)| *l != s.power_clock_layer) {
        bad.push(format!("power-clock track {t} on {l}, spec {}", s.power_clock_layer));
    }
    if f.vpb_layers.len() < 2 {
        bad.push(format!("the well bias of the slice and of the tap: {:?}", f.vpb_layers));
    }
    for (w, l) in f.vpb_layers.iter().filter(|(_, l)| *l != s.well_bias_layer) {
        bad.push(format!("well bias {w} on {l}, spec {}", s.well_bias_layer));
    }
    bad
}

/// The track, the grid, the pitch and the layers of the slice against spec
/// [slice], and a garbled or removed copy of each value (in memory) caught.
#[test]
fn slice_constants_and_layers_match_the_spec() {
    let spec = Spec::load().unwrap();
    let s = &spec.slice;
    let f = slice_facts();
    let m = slice_misses(s, &f);
    assert!(m.is_empty(), "{}", m.join("\n"));
    // what was compared, so that a test that compares nothing cannot pass:
    // every drawn logic cell's MACRO and every phase track
    for c in rotary_slice::library::drawn_logic(&spec) {
        let m = f.macros.iter().find(|m| m.name == c.name).unwrap_or_else(|| panic!("{}: no MACRO in the LEF", c.name));
        assert!(m.pins.iter().any(|p| p.1 == "SIGNAL") && !m.obs_layers.is_empty(), "{}: no signal pin or no OBS read", c.name);
    }
    assert_eq!(f.pc_labels.len(), spec.sdc.ecrl_clocks.len(), "{:?}", f.pc_labels);
    let logic = f.macros.iter().position(|m| m.pins.iter().any(|p| p.1 == "SIGNAL")).unwrap();
    type Plant = Box<dyn Fn(&mut SliceFacts)>;
    let planted: Vec<(&str, &str, Plant)> = vec![
        ("track 345 nm", "track", Box::new(|f| f.track_nm = 345)),
        ("grid 10 nm", "grid", Box::new(|f| f.grid_nm = 10)),
        ("height a grid step over the pitch", "pitch", Box::new(|f| f.height_nm += 5)),
        ("SITE 0.345 wide", "SITE", Box::new(|f| f.site_um.as_mut().unwrap().0 = 0.345)),
        ("SITE a track short", "SITE", Box::new(|f| f.site_um.as_mut().unwrap().1 -= 0.34)),
        ("no SITE", "SITE", Box::new(|f| f.site_um = None)),
        ("a MACRO 5 nm wider", "SIZE", Box::new(move |f| f.macros[logic].size_um.0 += 0.005)),
        ("a MACRO a track taller", "SIZE", Box::new(move |f| f.macros[logic].size_um.1 += 0.34)),
        ("no MACRO", "no MACRO", Box::new(|f| f.macros.clear())),
        ("a signal pin on met2", "signal pin on met2", Box::new(move |f| f.macros[logic].pins.iter_mut().find(|p| p.1 == "SIGNAL").unwrap().2 = vec!["met2".into()])),
        ("a signal pin without a layer", "no port layer", Box::new(move |f| f.macros[logic].pins.iter_mut().find(|p| p.1 == "SIGNAL").unwrap().2.clear())),
        ("an OBS on met2", "OBS on met2", Box::new(move |f| f.macros[logic].obs_layers.push("met2".into()))),
        ("no signal pin", "no MACRO with a signal pin", Box::new(|f| f.macros.iter_mut().for_each(|m| m.pins.iter_mut().for_each(|p| p.1 = "POWER".into())))),
        ("PC2's track on met1", "PC2 on met1", Box::new(|f| f.pc_labels.iter_mut().find(|l| l.0 == "PC2").unwrap().1 = "met1".into())),
        ("no power-clock track", "no power-clock track", Box::new(|f| f.pc_labels.clear())),
        ("the slice's VPB on met1", "on met1", Box::new(|f| f.vpb_layers[0].1 = "met1".into())),
        ("the tap's VPB pin on met3", "on met3", Box::new(|f| f.vpb_layers.last_mut().unwrap().1 = "met3".into())),
        ("no VPB", "well bias of the slice and of the tap", Box::new(|f| f.vpb_layers.clear())),
    ];
    for (what, says, plant) in &planted {
        let mut g = f.clone();
        plant(&mut g);
        let m = slice_misses(s, &g);
        assert!(m.iter().any(|x| x.contains(says)), "{what}: not caught: {m:?}");
    }
    // the spec's side garbled: a track off the nm grid, another track, a data layer dropped
    let mut t = s.clone();
    t.track_um = 0.3405;
    assert!(!slice_misses(&t, &f).is_empty(), "track 0.3405 um");
    t.track_um = 0.35;
    assert!(slice_misses(&t, &f).iter().any(|x| x.contains("track")), "track 0.35 um");
    let mut t = s.clone();
    t.manufacturing_grid_um = 0.01;
    assert!(slice_misses(&t, &f).iter().any(|x| x.contains("grid")), "grid 0.01 um");
    let mut t = s.clone();
    t.data_layers.retain(|l| l != "li1");
    assert!(slice_misses(&t, &f).iter().any(|x| x.contains("OBS on li1")), "li1 not a data layer");
    let mut t = s.clone();
    t.power_clock_layer = "met3".into();
    assert!(!slice_misses(&t, &f).is_empty(), "power-clock layer met3");
    let mut t = s.clone();
    t.well_bias_layer = "met1".into();
    assert!(!slice_misses(&t, &f).is_empty(), "well bias layer met1");
}

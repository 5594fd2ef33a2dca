//! The project's timing files against the spec (tests/fixtures/spec.toml): SDC
//! clocks, uncertainty and derates; the PAL and ECRL clocks against the slice's
//! phase tracks and the bench's phase formula; Liberty units, thresholds and
//! limits; the corner -> RC extraction pairs the characterizer uses. Plus `nokit`.

/// The library's tap (spec [[cell]] of kind "tap").
const TAP: &str = "rs_tap_1";
/// The buffer, whose FO4 figure UNMET.md lists.
const BUF: &str = "rs_ecrl_buf_1";
use rotary_slice::charz;
use rotary_slice::spec::Spec;
use rotary_slice::views::liberty::Library;

/// The cells the Liberty files characterize: every drawn cell the
/// characterizer applies to.
fn characterized(spec: &Spec) -> Vec<String> {
    charz::select(spec, None, "the Liberty files").unwrap().into_iter().map(|c| c.name.clone()).collect()
}

#[derive(Debug, PartialEq)]
struct Clock {
    name: String,
    period: f64,
    rise: f64,
    fall: f64,
    port: String,
}

#[derive(Debug, Default)]
struct Sdc {
    clocks: Vec<Clock>,
    uncertainty: Option<f64>,
    derate_early: Option<f64>,
    derate_late: Option<f64>,
}

fn arg<'a>(w: &'a [&'a str], flag: &str) -> Option<&'a str> {
    w.iter().position(|x| *x == flag).and_then(|i| w.get(i + 1)).copied()
}

/// Reads the few SDC commands the file uses (one command per line).
fn read_sdc(text: &str) -> Sdc {
    let mut s = Sdc::default();
    for l in text.lines() {
        let l = l.split('#').next().unwrap().trim();
        let norm = l.replace('{', " { ").replace('}', " } ").replace('[', " [ ").replace(']', " ] ");
        let w: Vec<&str> = norm.split_whitespace().collect();
        match w.first() {
            Some(&"create_clock") => {
                let wi = w.iter().position(|x| *x == "-waveform").unwrap();
                assert_eq!(w[wi + 1], "{", "waveform braces: {l}");
                let port = w[w.iter().position(|x| *x == "get_ports").unwrap() + 1].to_string();
                s.clocks.push(Clock {
                    name: arg(&w, "-name").unwrap().to_string(),
                    period: arg(&w, "-period").unwrap().parse().unwrap(),
                    rise: w[wi + 2].parse().unwrap(),
                    fall: w[wi + 3].parse().unwrap(),
                    port,
                });
            }
            Some(&"set_clock_uncertainty") => s.uncertainty = Some(w[1].parse().unwrap()),
            Some(&"set_timing_derate") => {
                if let Some(x) = arg(&w, "-early") {
                    s.derate_early = Some(x.parse().unwrap());
                }
                if let Some(x) = arg(&w, "-late") {
                    s.derate_late = Some(x.parse().unwrap());
                }
            }
            Some(x) if !x.is_empty() => panic!("SDC command not checked against the spec: {l}"),
            _ => {}
        }
    }
    s
}

#[test]
fn sdc_matches_spec() {
    let spec = Spec::load().unwrap();
    let text = std::fs::read_to_string(rotary_slice::paths::root().join("sdc/rotary_slice_ecrl.sdc")).unwrap();
    let s = read_sdc(&text);
    assert_eq!(s.clocks.len(), spec.sdc.ecrl_clocks.len());
    for (c, w) in s.clocks.iter().zip(&spec.sdc.ecrl_clocks) {
        assert_eq!(c.name, w.name);
        assert_eq!(c.port, w.name, "clock {} on port {}", c.name, c.port);
        assert_eq!(c.period, spec.sdc.clock_period_ns, "{}", c.name);
        assert_eq!(c.rise, w.rise_ns, "{}", c.name);
        assert_eq!(c.fall, w.fall_ns, "{}", c.name);
    }
    assert_eq!(s.uncertainty, Some(spec.sdc.clock_uncertainty_ns));
    assert_eq!(s.derate_early, Some(spec.sdc.derate_early));
    assert_eq!(s.derate_late, Some(spec.sdc.derate_late));
    // and the spec's edges follow from the power-clock (50 % crossings of phase k)
    let t = 1e9 / spec.power_clock.frequency_hz;
    assert!((t - spec.sdc.clock_period_ns).abs() < 1e-3);
    for (k, c) in spec.sdc.ecrl_clocks.iter().enumerate() {
        let r = t / 4.0 + k as f64 * t / 4.0;
        assert!((c.rise_ns - r).abs() < 1e-3 && (c.fall_ns - (r + t / 2.0)).abs() < 1e-3, "{}", c.name);
    }
}

#[test]
fn sdc_reader_sees_a_changed_value() {
    let s = read_sdc("create_clock -name PC0 -period 73.746 -waveform {18.437 55.310} [get_ports PC0]\nset_clock_uncertainty 0.4 [all_clocks]\n");
    assert_eq!(s.clocks[0].rise, 18.437);
    assert_eq!(s.uncertainty, Some(0.4));
}

/// What a Liberty file's library-level attributes say against the spec:
/// units, thresholds, the slew derate, default_max_transition,
/// nom_temperature (`temp_c`), nom_voltage (the power-clock's amplitude) and
/// voltage_map (the well bias at spec [power_clock].well_bias_v and ground at
/// 0, nothing else). Empty when they all agree.
fn library_level_misses(lib: &Library, spec: &Spec, temp_c: i32) -> Vec<String> {
    let ls = &spec.liberty;
    let mut m = Vec::new();
    let mut num = |k: &str, want: f64| match lib.attr(k).map(|v| v.trim_matches('"').parse::<f64>()) {
        Some(Ok(v)) if v == want => {}
        other => m.push(format!("{k}: {other:?}, the spec says {want}")),
    };
    for d in ["rise", "fall"] {
        num(&format!("input_threshold_pct_{d}"), ls.delay_threshold_pct);
        num(&format!("output_threshold_pct_{d}"), ls.delay_threshold_pct);
        num(&format!("slew_lower_threshold_pct_{d}"), ls.slew_lower_threshold_pct);
        num(&format!("slew_upper_threshold_pct_{d}"), ls.slew_upper_threshold_pct);
    }
    num("slew_derate_from_library", ls.slew_derate_from_library);
    num("default_max_transition", ls.max_transition_ns);
    for (k, want) in [("time_unit", &ls.time_unit), ("voltage_unit", &ls.voltage_unit), ("leakage_power_unit", &ls.leakage_power_unit)] {
        if lib.attr(k) != Some(want.as_str()) {
            m.push(format!("{k}: {:?}, the spec says {want}", lib.attr(k)));
        }
    }
    if lib.nom_temperature != temp_c as f64 {
        m.push(format!("nom_temperature {} at {temp_c} C", lib.nom_temperature));
    }
    if lib.nom_voltage != spec.power_clock.amplitude_v {
        m.push(format!("nom_voltage {}, the power-clock's amplitude is {}", lib.nom_voltage, spec.power_clock.amplitude_v));
    }
    let mut got = lib.voltage_map.clone();
    got.sort_by(|a, b| a.0.cmp(&b.0));
    let mut want = vec![(spec.library.well_bias_pin.clone(), spec.power_clock.well_bias_v), (spec.library.ground_pin.clone(), 0.0)];
    want.sort_by(|a, b| a.0.cmp(&b.0));
    if got != want {
        m.push(format!("voltage_map {got:?}, the spec says {want:?}"));
    }
    m
}

/// The library-level check on the committed files, and on planted copies of
/// the tt 27 C file that it must catch: the well bias at 0.9 V in
/// voltage_map (which lib_sta and lib_cells let through), the ground's entry
/// gone, nom_voltage 0.9, a slew threshold moved to 20 %, the derate at 1.
#[test]
fn liberty_library_attributes_match_spec_and_catch_planted_copies() {
    let spec = Spec::load().unwrap();
    for p in spec.ci_points() {
        let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        let lib = Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"));
        let m = library_level_misses(&lib, &spec, p.temp_c);
        assert!(m.is_empty(), "{}:\n{}", path.display(), m.join("\n"));
    }
    let text = std::fs::read_to_string(rotary_slice::paths::liberty("tt", 27)).unwrap();
    for (from, to) in [
        ("voltage_map (VPB, 1.8000);", "voltage_map (VPB, 0.9000);"),
        ("  voltage_map (VGND, 0.0000);\n", ""),
        ("nom_voltage : 1.8000;", "nom_voltage : 0.9000;"),
        ("slew_lower_threshold_pct_rise : 50;", "slew_lower_threshold_pct_rise : 20;"),
        ("slew_derate_from_library : 0.5;", "slew_derate_from_library : 1;"),
    ] {
        assert!(text.contains(from), "the committed file has no `{from}`");
        let planted = rotary_slice::views::liberty::parse(&text.replacen(from, to, 1)).unwrap();
        let m = library_level_misses(&planted, &spec, 27);
        assert_eq!(m.len(), 1, "`{from}` -> `{to}`: {m:?}");
    }
}

#[test]
fn liberty_units_and_limits_match_spec() {
    let spec = Spec::load().unwrap();
    let ls = &spec.liberty;
    for p in spec.ci_points() {
        let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        let lib = Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"));
        let f = |k: &str| -> f64 { lib.attr(k).unwrap_or_else(|| panic!("{}: no {k}", path.display())).parse().unwrap() };
        assert_eq!(lib.attr("time_unit"), Some(ls.time_unit.as_str()));
        assert_eq!(lib.attr("voltage_unit"), Some(ls.voltage_unit.as_str()));
        assert_eq!(lib.attr("leakage_power_unit"), Some(ls.leakage_power_unit.as_str()));
        let clu = lib.attr("capacitive_load_unit").unwrap();
        let (n, u) = clu.split_once(',').unwrap();
        assert_eq!((n.trim().parse::<f64>().unwrap(), u.trim()), (ls.capacitive_load_unit_ff, "ff"));
        for d in ["rise", "fall"] {
            assert_eq!(f(&format!("input_threshold_pct_{d}")), ls.delay_threshold_pct);
            assert_eq!(f(&format!("output_threshold_pct_{d}")), ls.delay_threshold_pct);
            assert_eq!(f(&format!("slew_lower_threshold_pct_{d}")), ls.slew_lower_threshold_pct);
            assert_eq!(f(&format!("slew_upper_threshold_pct_{d}")), ls.slew_upper_threshold_pct);
        }
        // the tables hold twice the 50-80 % time: a tool reading the file gets
        // the measured time back with the derate
        assert_eq!(f("slew_derate_from_library"), ls.slew_derate_from_library, "{}", path.display());
        assert_eq!(f("default_max_transition"), ls.max_transition_ns);
        assert_eq!(lib.nom_temperature, p.temp_c as f64);
        assert_eq!(lib.nom_voltage, spec.power_clock.amplitude_v);
        // the load index ends at the spec's largest table load
        let idx = &lib.load_template.as_ref().expect("a load template").1;
        assert_eq!(idx.last(), Some(&ls.table_max_load_ff), "{}", path.display());
        let mut smallest = f64::INFINITY;
        for name in characterized(&spec) {
            let c = lib.cell(&name).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
            for pin in c.pins.iter().filter(|p| p.direction == "output") {
                let mc = pin.max_capacitance.unwrap_or_else(|| panic!("{}: {name} {} has no max_capacitance", path.display(), pin.name));
                assert!(mc > 0.0 && mc <= ls.table_max_load_ff, "{}: {name} {} max_capacitance {mc}", path.display(), pin.name);
                smallest = smallest.min(mc);
                assert_eq!(pin.max_transition, Some(ls.max_transition_ns), "{name} {}", pin.name);
            }
            // the power-clock is a clock pin, never a pg_pin; bias and ground are pg_pins
            let pc = c.pin(&spec.library.power_clock_pin).unwrap();
            assert!(pc.clock && ls.power_clock_is_clock_pin);
            assert!(!c.pg_pins.iter().any(|(n, _)| *n == spec.library.power_clock_pin));
            for g in [&spec.library.well_bias_pin, &spec.library.ground_pin] {
                assert!(c.pg_pins.iter().any(|(n, _)| n == g), "{name}: {g} is not a pg_pin");
            }
        }
        // the default is the smallest output pin's value (docs/liberty.md)
        assert_eq!(f("default_max_capacitance"), smallest, "{}", path.display());
    }
}

#[test]
fn corner_rc_pairs_match_spec() {
    let spec = Spec::load().unwrap();
    let code: std::collections::BTreeMap<String, String> = charz::RC_STYLES.iter().map(|(c, s)| (c.to_string(), s.to_string())).collect();
    assert_eq!(code, spec.corners.rc);
    for c in spec.corners.ci.iter().chain(&spec.corners.make_target) {
        assert_eq!(charz::rc_style(c).unwrap(), spec.rc_style(c).unwrap());
    }
}

#[test]
fn vendored_spec_equals_shared_spec() {
    let shared = rotary_slice::paths::root().join("../shared/spec.toml");
    // missing: a failure under CI=true, a printed skip outside CI
    if rotary_slice::ci::need(&shared, "the shared spec") {
        let s = std::fs::read_to_string(&shared).unwrap_or_else(|e| panic!("{}: {e}", shared.display()));
        let v = std::fs::read_to_string(rotary_slice::paths::spec()).unwrap();
        assert_eq!(v, s, "tests/fixtures/spec.toml differs from {}", shared.display());
    }
}

#[test]
fn unknown_kit_is_nokit() {
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_rotary"))
        .args(["lib", "characterize", "--kit", "nokit", "--corner", "tt", "--temp", "27"])
        .output()
        .unwrap();
    assert!(!out.status.success());
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(err.contains("nokit"), "{err}");
}

/// Each output pin's max_capacitance agrees with its own transition tables:
/// every transition at the table loads up to it is within max_transition, and
/// it is where the limit is reached (between the last table load within the
/// limit and the first one over it), or the table's largest load when no
/// transition is over. The gate's just-past-limit cases are unit tests of
/// `views::liberty::max_capacitance_issues`.
#[test]
fn liberty_max_capacitance_is_where_transitions_reach_max_transition() {
    let spec = Spec::load().unwrap();
    let mut issues = Vec::new();
    for p in spec.ci_points() {
        let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        let lib = Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"));
        for name in characterized(&spec) {
            let c = lib.cell(&name).unwrap();
            for pin in c.pins.iter().filter(|x| x.direction == "output") {
                let m = rotary_slice::views::liberty::max_capacitance_issues(pin, spec.liberty.max_transition_ns, spec.liberty.table_max_load_ff);
                issues.extend(m.into_iter().map(|m| format!("{}: {name}: {m}", p.tag())));
                println!("{} {name} {}: max_capacitance {:?} fF", p.tag(), pin.name, pin.max_capacitance);
            }
        }
    }
    assert!(issues.is_empty(), "{}", issues.join("\n"));
}

/// The FO4 floor (spec [liberty]): each output pin's max_capacitance at each
/// point is at least min_drive_fanout x the cell's largest data-input
/// capacitance + min_drive_wire_ff. A miss is a measured figure, listed in
/// UNMET.md under `liberty-fo4-floor/rs_ecrl_buf_1` (a ratchet, src/unmet.rs).
#[test]
fn liberty_max_capacitance_meets_the_fo4_floor() {
    let spec = Spec::load().unwrap();
    let mut libs = Vec::new();
    for p in spec.ci_points() {
        let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        libs.push((p.tag(), Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"))));
    }
    let refs: Vec<(String, &Library)> = libs.iter().map(|(t, l)| (t.clone(), l)).collect();
    let mut failed = Vec::new();
    for name in characterized(&spec) {
        let f = charz::fo4_figure(&refs, &name, &spec).unwrap_or_else(|e| panic!("{e:#}"));
        for p in &f.points {
            println!("{name} {}: max_capacitance {:.4} fF, floor {:.4} fF", p.key, p.value, p.limit);
        }
        if let Err(e) = rotary_slice::unmet::judge(&f) {
            failed.push(format!("{e:#}"));
        }
    }
    assert!(failed.is_empty(), "{}", failed.join("\n"));
}

/// The tap is a library cell: in every Liberty file, with the LEF's area, the
/// well and ground pg_pins, and no logic pins.
#[test]
fn liberty_has_the_tap_cell() {
    let spec = Spec::load().unwrap();
    let lef = std::fs::read_to_string(rotary_slice::paths::lef()).unwrap();
    // SIZE w BY h of MACRO rs_tap_1
    let m = lef.split("MACRO ").find(|m| m.split_whitespace().next() == Some(TAP)).expect("the tap in the LEF");
    let size: Vec<f64> = m.lines().find_map(|l| l.trim().strip_prefix("SIZE ")).unwrap().trim_end_matches(';').split(" BY ").map(|x| x.trim().parse().unwrap()).collect();
    for p in spec.ci_points() {
        let path = rotary_slice::paths::liberty(&p.corner, p.temp_c);
        let lib = Library::read(&path).unwrap_or_else(|e| panic!("{e:#}"));
        let tap = lib.cell(TAP).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
        let area = tap.area.expect("the tap's area");
        assert!((area - size[0] * size[1]).abs() < 1e-4, "{}: tap area {area}, LEF {} x {}", path.display(), size[0], size[1]);
        assert_eq!(
            tap.pg_pins,
            vec![(spec.library.well_bias_pin.clone(), "nwell".to_string()), (spec.library.ground_pin.clone(), "primary_ground".to_string())],
            "{}",
            path.display()
        );
        assert!(tap.pins.is_empty(), "{}: the tap has logic pins", path.display());
    }
}

/// The UNMET ratchet on the FO4 figure (the audit's case: while a row was
/// listed, a 10x fall_transition at tt 27 C passed). Against the committed
/// row: the committed files pass; a listed point 0.001 fF worse fails; a 10x
/// fall_transition of X at tt 27 C is caught by the max_capacitance check, and
/// the max_capacitance it would then have misses the floor at a point the row
/// does not list, which fails too.
#[test]
fn the_fo4_ratchet_catches_a_worse_point_and_a_tenfold_transition() {
    use rotary_slice::unmet::{rows, verdict};
    let spec = Spec::load().unwrap();
    let libs: Vec<(String, Library)> = spec.ci_points()
        .into_iter()
        .map(|p| (p.tag(), Library::read(&rotary_slice::paths::liberty(&p.corner, p.temp_c)).unwrap()))
        .collect();
    let fig = |libs: &[(String, Library)]| {
        let refs: Vec<(String, &Library)> = libs.iter().map(|(t, l)| (t.clone(), l)).collect();
        charz::fo4_figure(&refs, BUF, &spec).unwrap()
    };
    let rows = rows().unwrap();
    let id = format!("liberty-fo4-floor/{BUF}");
    let row = rows.iter().find(|r| r.id == id);
    verdict(&fig(&libs), row).unwrap();
    let listed: Vec<String> = row.map(|r| r.listed.keys().cloned().collect()).unwrap_or_default();
    fn out_pin<'a>(l: &'a mut Library, pin: &str) -> &'a mut rotary_slice::views::liberty::Pin {
        l.cells.iter_mut().find(|c| c.name == BUF).unwrap().pins.iter_mut().find(|p| p.name == pin).unwrap()
    }
    // (a) a listed point a little worse than its row
    if let Some(key) = listed.first() {
        let (tag, pin) = key.split_once('/').unwrap();
        let mut bad = libs.clone();
        let l = &mut bad.iter_mut().find(|(t, _)| t == tag).unwrap().1;
        let p = out_pin(l, pin);
        *p.max_capacitance.as_mut().unwrap() -= 0.001;
        assert!(verdict(&fig(&bad), row).is_err(), "{key} 0.001 fF worse than listed passed");
    }
    // (b) the audit's 10x fall_transition of X at tt 27 C
    let mut bad = libs.clone();
    let l = &mut bad.iter_mut().find(|(t, _)| t == "tt_027C").unwrap().1;
    let p = out_pin(l, "X");
    for t in p.timings.iter_mut() {
        for tb in t.tables.iter_mut().filter(|tb| tb.kind == "fall_transition") {
            tb.values.iter_mut().for_each(|v| *v *= 10.0);
        }
    }
    let issues = rotary_slice::views::liberty::max_capacitance_issues(p, spec.liberty.max_transition_ns, spec.liberty.table_max_load_ff);
    assert!(!issues.is_empty(), "a 10x fall_transition at tt 27 C passed the max_capacitance check");
    // with the max_capacitance those tables imply (under the smallest load), the floor is missed
    // at tt_027C/X, which the row does not list
    *p.max_capacitance.as_mut().unwrap() = 0.5;
    assert!(verdict(&fig(&bad), row).is_err(), "a new missed point passed the ratchet");
}

/// How far a clock edge or period of the spec may be from the bench's phase
/// formula: one unit of the spec's last decimal (it prints 3, and some of its
/// edges are sums of rounded ones: PC3's fall, 110.620, is 0.53 ps from the
/// formula's 110.61947), as sdc_matches_spec allows.
const EDGE_TOL_NS: f64 = 0.001;

/// Where the spec's clocks of one style disagree with what the project has
/// for them: one clock per phase of spec [power_clock] (`phases_deg`), clock
/// i named as the slice's power-clock track i (`tracks`, in phase-track
/// order), its rise and fall the 50 % crossings of the bench's phase formula
/// (bench::stimulus::Timing) at its phase, and the period the bench's.
fn clock_misses(style: &str, clocks: &[rotary_slice::spec::SdcClock], phases_deg: &[f64], period_ns: f64, t: &rotary_slice::bench::stimulus::Timing, tracks: &[String]) -> Vec<String> {
    let mut bad = Vec::new();
    if (t.period_s * 1e9 - period_ns).abs() > EDGE_TOL_NS {
        bad.push(format!("{style}: period {period_ns} ns, the bench's {} ns", t.period_s * 1e9));
    }
    if clocks.is_empty() || clocks.len() != phases_deg.len() {
        bad.push(format!("{style}: {} clocks for {} phases", clocks.len(), phases_deg.len()));
    }
    for (i, (c, ph)) in clocks.iter().zip(phases_deg).enumerate() {
        match tracks.get(i) {
            Some(n) if *n == c.name => {}
            n => bad.push(format!("{style} clock {i} is {}, power-clock track {i} is {n:?}", c.name)),
        }
        // the phase formula counts phases in quarter periods
        let q = ph / 90.0;
        if q.fract() != 0.0 || !(0.0..4.0).contains(&q) {
            bad.push(format!("{style} {}: phase {ph} deg is not a quarter period in 0..360", c.name));
            continue;
        }
        let (rise, fall) = (t.rise(q as usize, 0) * 1e9, t.end_of_hold(q as usize, 0) * 1e9);
        if (rise - c.rise_ns).abs() > EDGE_TOL_NS {
            bad.push(format!("{style} {}: rise {} ns, the phase formula's {rise:.4} ns", c.name, c.rise_ns));
        }
        if (fall - c.fall_ns).abs() > EDGE_TOL_NS {
            bad.push(format!("{style} {}: fall {} ns, the phase formula's {fall:.4} ns", c.name, c.fall_ns));
        }
    }
    bad
}

/// The names of the slice's power-clock phase tracks, in track order: the
/// labels that the tiler puts on them (structures::slice_1bit of stand-ins).
fn phase_track_names() -> Vec<String> {
    use rotary_slice::cells::{standin, template as tp};
    let (lib, top) = standin::slice_library(tp::PITCH_TRACKS).unwrap();
    let slice = lib.get(&top).unwrap();
    let mut out = Vec::new();
    for ph in 0.. {
        let y = tp::track_y(tp::pc_track(tp::PITCH_TRACKS, ph));
        if y >= tp::height(tp::PITCH_TRACKS) {
            break;
        }
        match slice.labels.iter().find(|l| l.y == y && l.pin_rect.x0 == 0) {
            Some(l) => out.push(l.text.clone()),
            None => break,
        }
    }
    out
}

/// The PAL clocks of spec [sdc] (and the ECRL ones again) against what the
/// project has for them. No PAL cell is drawn yet and the project writes no
/// PAL SDC, so the names are compared with the slice's phase tracks (2-phase
/// PAL uses the first two, docs/slice.md) and the edges and the period with
/// the bench's phase formula at spec [power_clock] pal_phases_deg. Planted in
/// memory: each value garbled or removed; the edge and period tolerance just
/// inside and just past, each way.
#[test]
fn pal_and_ecrl_clocks_match_the_phase_tracks_and_the_phase_formula() {
    use rotary_slice::bench::stimulus::Timing;
    let spec = Spec::load().unwrap();
    let t = Timing::of_spec(&spec);
    let tracks = phase_track_names();
    assert_eq!(tracks.len(), spec.power_clock.ecrl_phases_deg.len(), "the slice's phase tracks: {tracks:?}");
    let period = spec.sdc.clock_period_ns;
    let (pal, pal_ph) = (&spec.sdc.pal_clocks, &spec.power_clock.pal_phases_deg);
    let (ecrl, ecrl_ph) = (&spec.sdc.ecrl_clocks, &spec.power_clock.ecrl_phases_deg);
    let m = [clock_misses("PAL", pal, pal_ph, period, &t, &tracks), clock_misses("ECRL", ecrl, ecrl_ph, period, &t, &tracks)].concat();
    assert!(m.is_empty(), "{}", m.join("\n"));
    assert!(!pal.is_empty());

    let caught = |c: &[rotary_slice::spec::SdcClock], ph: &[f64], p: f64, tr: &[String], says: &str| {
        let m = clock_misses("PAL", c, ph, p, &t, tr);
        assert!(m.iter().any(|x| x.contains(says)), "not caught ({says}): {m:?}");
    };
    let last = pal.len() - 1;
    // names: the spec's garbled, the track's garbled
    let mut c = pal.clone();
    c[last].name = "PC9".into();
    caught(&c, pal_ph, period, &tracks, "power-clock track");
    let mut tr = tracks.clone();
    tr[last] = "PCX".into();
    caught(pal, pal_ph, period, &tr, "power-clock track");
    caught(pal, pal_ph, period, &tracks[..last], "power-clock track");
    let mut c = ecrl.clone();
    c.swap(1, 2);
    assert!(!clock_misses("ECRL", &c, ecrl_ph, period, &t, &tracks).is_empty(), "ECRL PC1 and PC2 exchanged");
    // a clock removed, none at all, a phase not on a quarter period
    caught(&pal[..last], pal_ph, period, &tracks, "clocks for");
    caught(&[], &[], period, &tracks, "clocks for");
    let mut ph = pal_ph.clone();
    ph[last] = 170.0;
    caught(pal, &ph, period, &tracks, "not a quarter period");
    // the tolerance: the last clock's rise and fall and the period, 0.0009 ns
    // from the formula pass, 0.0011 ns fail, each way; the other clocks as they are
    let q = (pal_ph[last] / 90.0) as usize;
    let (rise, fall) = (t.rise(q, 0) * 1e9, t.end_of_hold(q, 0) * 1e9);
    for d in [-0.0011f64, -0.0009, 0.0009, 0.0011] {
        let inside = d.abs() < EDGE_TOL_NS;
        for edge in ["rise", "fall"] {
            let mut c = pal.clone();
            if edge == "rise" {
                c[last].rise_ns = rise + d;
            } else {
                c[last].fall_ns = fall + d;
            }
            let m = clock_misses("PAL", &c, pal_ph, period, &t, &tracks);
            assert_eq!(m.is_empty(), inside, "{edge} {d:+} ns from the formula: {m:?}");
            if !inside {
                assert!(m.iter().all(|x| x.contains(&format!("{}: {edge}", c[last].name))), "{m:?}");
            }
        }
        let m = clock_misses("PAL", pal, pal_ph, t.period_s * 1e9 + d, &t, &tracks);
        assert_eq!(m.is_empty(), inside, "period {d:+} ns from the bench's: {m:?}");
    }
}

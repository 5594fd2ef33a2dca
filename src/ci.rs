//! What CI judges about itself: the CPU time of `make test` against the spec's
//! budget, and inputs that a test needs (under CI=true a missing one fails
//! the test; a developer's clone may lack ../shared and gets a printed skip).

use crate::spec::CiSpec;
use crate::unmet::{Better, Figure};
use std::path::Path;

/// The id of the CPU-time figure in UNMET.md.
pub const CPU_ID: &str = "ci-cpu-time";
/// Its one point: the whole of `make test`.
pub const CPU_POINT: &str = "make_test";

/// The CPU time (user + sys) of `make test` as a figure: one point,
/// `make_test`, in CPU-minutes, against [ci] time_limit_min x plan_cores x 0.8.
pub fn cpu_figure(cpu_seconds: f64, ci: &CiSpec) -> Figure {
    Figure::new(CPU_ID, Better::Lower, "CPU-min").point(CPU_POINT, cpu_seconds / 60.0, ci.cpu_budget_min())
}

/// True when the environment says this is CI (CI=true, as .ci/run sets it).
pub fn is_ci() -> bool {
    ci_value(std::env::var("CI").ok().as_deref())
}

/// CI's value: set, and not empty, `false` or `0`.
pub fn ci_value(v: Option<&str>) -> bool {
    match v.map(|s| s.trim().to_ascii_lowercase()) {
        None => false,
        Some(s) => !(s.is_empty() || s == "false" || s == "0"),
    }
}

/// Whether a test may use `path` (`what` says what it is for). Present: true.
/// Missing under CI: the test fails (a panic naming the file). Missing outside
/// CI: a printed skip, false.
pub fn need(path: &Path, what: &str) -> bool {
    match need_in(is_ci(), path, what) {
        Ok(present) => present,
        Err(e) => panic!("{e}"),
    }
}

/// `need` with CI given: Ok(true) present, Ok(false) a skip (printed),
/// Err under CI.
pub fn need_in(ci: bool, path: &Path, what: &str) -> Result<bool, String> {
    if path.exists() {
        return Ok(true);
    }
    if ci {
        return Err(format!("{}: missing ({what}); under CI=true a missing input fails the test that needs it", path.display()));
    }
    println!("SKIP: {}: missing ({what}); outside CI this is a skip, under CI=true it fails", path.display());
    Ok(false)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::unmet::{verdict, Row};

    fn ci(limit: f64, cores: u32) -> CiSpec {
        CiSpec { time_limit_min: limit, plan_cores: cores }
    }

    #[test]
    fn the_budget_is_limit_times_cores_times_0_8() {
        assert_eq!(ci(60.0, 2).cpu_budget_min(), 96.0);
        let f = cpu_figure(96.0 * 60.0, &ci(60.0, 2));
        assert_eq!((f.id.as_str(), f.points[0].key.as_str(), f.points[0].value, f.points[0].limit), (CPU_ID, CPU_POINT, 96.0, 96.0));
    }

    #[test]
    fn cpu_time_just_past_the_budget_on_each_side() {
        let c = ci(60.0, 2); // 96 CPU-min = 5760 CPU-s
        // on the budget and just under it: met, and must not be listed
        assert!(verdict(&cpu_figure(5760.0, &c), None).is_ok());
        assert!(verdict(&cpu_figure(5759.9, &c), None).is_ok());
        // just over it: a miss that must be listed
        let over = cpu_figure(5760.1, &c);
        let e = verdict(&over, None).unwrap_err().to_string();
        assert!(e.contains(CPU_ID) && e.contains("`make_test=96.0017` CPU-min"), "{e}");
        // listed at 100 CPU-min: as listed or better passes, just worse fails, met fails
        let row = Row { id: CPU_ID.into(), listed: [(CPU_POINT.to_string(), 100.0)].into_iter().collect(), not_yet: None };
        assert!(verdict(&cpu_figure(6000.0, &c), Some(&row)).is_ok());
        assert!(verdict(&cpu_figure(5800.0, &c), Some(&row)).is_ok());
        assert!(verdict(&cpu_figure(6000.1, &c), Some(&row)).is_err(), "worse than listed");
        assert!(verdict(&cpu_figure(5760.0, &c), Some(&row)).is_err(), "met but listed");
        // the planned cores count: the same time is within 3 cores' budget
        assert!(verdict(&cpu_figure(6000.0, &ci(60.0, 3)), None).is_ok());
    }

    #[test]
    fn ci_is_set_by_its_variable() {
        for (v, want) in [(None, false), (Some(""), false), (Some("false"), false), (Some("0"), false), (Some("true"), true), (Some("1"), true)] {
            assert_eq!(ci_value(v), want, "{v:?}");
        }
    }

    #[test]
    fn a_missing_input_fails_under_ci_and_is_a_skip_outside() {
        let here = Path::new(env!("CARGO_MANIFEST_DIR")).join("Cargo.toml");
        let gone = Path::new(env!("CARGO_MANIFEST_DIR")).join("no-such-file.lib");
        assert_eq!(need_in(true, &here, "x"), Ok(true));
        assert_eq!(need_in(false, &here, "x"), Ok(true));
        assert_eq!(need_in(false, &gone, "x"), Ok(false));
        let e = need_in(true, &gone, "the Liberty file").unwrap_err();
        assert!(e.contains("no-such-file.lib") && e.contains("the Liberty file"), "{e}");
    }
}

//! Planted faults for the sign-off tests: copies of the test structures with
//! one known defect each, written to build/damage/<kind>/<structure>.gds.
pub fn write_all(_b: &super::BuiltLibrary) -> anyhow::Result<()> {
    anyhow::bail!("damage: not written yet")
}

//! Test support shared by the test binaries (`mod support;` in each): how a
//! planted copy is marked as a deliberate test bug, and the faults that the
//! tests plant in copies of the library's files. None of this is part of the
//! product: no `rotary` command or make target can plant a fault.
#![allow(dead_code)]

pub mod bug;
pub mod faults;
pub mod plant;

/// Which tests plant each fault of spec [[fault]] (files under tests/; each
/// names the fault). A fault of the spec that is not here is not planted yet
/// and is listed in UNMET.md (tests/infra_unmet.rs checks both).
pub const PLANTED: &[(&str, &[&str])] = &[
    ("spacing_cut", &["signoff_damage.rs", "support/faults.rs"]),
    ("contact_removed", &["signoff_damage.rs", "support/faults.rs"]),
    ("inputs_swapped", &["signoff_damage.rs", "support/faults.rs"]),
    ("device_wl_past_tolerance", &["signoff_lvs_faults.rs"]),
    ("subckt_ports_swapped", &["signoff_lvs_faults.rs"]),
    ("lef_pin_moved", &["signoff_cells.rs"]),
    ("liberty_delay_halved", &["lib_liberty.rs", "sim_indep.rs"]),
    ("pullup_gate_link_cut", &["sim_damage.rs", "signoff_damage.rs", "support/faults.rs"]),
    ("xor_rails_exchanged", &["sim_damage.rs", "signoff_damage.rs", "support/faults.rs"]),
    ("liberty_125c_from_n40c", &["lib_liberty.rs", "sim_indep.rs"]),
];

//! Test support shared by the test binaries (`mod support;` in each): how a
//! planted copy is marked as a deliberate test bug, and the faults that the
//! tests plant in copies of the library's files. None of this is part of the
//! product: no `rotary` command or make target can plant a fault.
#![allow(dead_code)]

pub mod bug;
pub mod faults;
pub mod plant;

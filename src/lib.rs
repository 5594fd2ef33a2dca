//! rotary-slice: a generator of SKY130 charge-recovery (adiabatic) standard cells.
//!
//! The crate reads as its pipeline:
//! schematic (`spice`) -> placement model (`place`) -> drawing (`cells`, on `geom`
//! and `tech`) -> views (`views`: GDS, .mag, LEF, Liberty) -> sign-off wrappers
//! (`flow`: Magic, KLayout, netgen, ngspice, OpenSTA, OpenROAD) -> benches
//! (`bench`) and characterization (`charz`), and the independent bench that
//! measures their figures again with code of its own (`indep`).

pub mod kit;
pub mod paths;
pub mod spec;
pub mod library;
pub mod spice;
pub mod unmet;

pub mod geom;
pub mod tech;
pub mod place;
pub mod cells;
pub mod views;

pub mod flow;
pub mod bench;
pub mod charz;
pub mod indep;

pub mod ci;
pub mod cli;

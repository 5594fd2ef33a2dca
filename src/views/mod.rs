//! Writers and readers of the views: GDS, Magic .mag, LEF, Liberty, manifest.
pub mod gds;
pub mod mag;
pub mod lef;
pub mod liberty;

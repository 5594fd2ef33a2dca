//! Writers and readers of the views: GDS, Magic .mag, LEF, Liberty, and the
//! drawn library written whole with its manifest (`library`).
pub mod gds;
pub mod mag;
pub mod lef;
pub mod liberty;
pub mod library;

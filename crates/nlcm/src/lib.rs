//! uplift-mirror: generator of the single-stage class-AB NL-CM OTA on IHP SG13G2.
pub mod design;
pub mod hand;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod output;
pub mod params;
pub mod sizing;
pub mod tech;
pub mod tile;
pub mod two_stage;
pub mod two_stage_cli;
pub mod xschem;

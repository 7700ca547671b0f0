pub mod bench;
pub mod design;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod pending;
pub mod spec;
pub mod spice;

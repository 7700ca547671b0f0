pub mod design;
pub mod extract;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod pending;
pub mod spec;

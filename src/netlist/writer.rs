use super::{Netlist, Subckt};

pub fn write_netlist(_netlist: &Netlist) -> String {
    String::new()
}

pub fn write_subckt(_subckt: &Subckt) -> String {
    String::new()
}

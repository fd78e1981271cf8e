use super::um;
use crate::geom::Cell;

pub fn netlist(cell: &Cell) -> String {
    let mut text = format!("* {} (written by kagstack from its parameters)\n", cell.name);
    text += &format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for device in &cell.devices {
        text += &format!(
            "{} {} {} {} {} {} w={} l={} nf={}\n",
            device.name,
            device.d,
            device.g,
            device.s,
            device.b,
            device.model,
            um(device.w),
            um(device.l),
            device.nf
        );
    }
    text += &format!(".ends {}\n", cell.name);
    text
}

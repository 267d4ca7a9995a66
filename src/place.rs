use crate::geometry::{Rect, Shape, Transform};
use crate::tech::{Metal, Nm};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PortUse {
    Signal,
    Clock,
    Ground,
    Power,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub use_: PortUse,
}

/// A kit device with the parameters that the netlist carries, in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Model {
    LvNmos { width: Nm, length: Nm, fingers: u32 },
    LvPmos { width: Nm, length: Nm, fingers: u32 },
    Cmim { width: Nm, length: Nm },
    Rppd { width: Nm, length: Nm },
}

impl Model {
    pub fn name(&self) -> &'static str {
        match self {
            Model::LvNmos { .. } => "sg13_lv_nmos",
            Model::LvPmos { .. } => "sg13_lv_pmos",
            Model::Cmim { .. } => "cap_cmim",
            Model::Rppd { .. } => "rppd",
        }
    }

    /// Terminals in the order of the kit's subcircuit.
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Model::LvNmos { .. } | Model::LvPmos { .. } => &["d", "g", "s", "b"],
            Model::Cmim { .. } => &["plus", "minus"],
            Model::Rppd { .. } => &["1", "2", "bn"],
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub model: Model,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub master: String,
    pub transform: Transform,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Pin {
    Device { device: String, terminal: String },
    Instance { instance: String, port: String },
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Net {
    pub name: String,
    pub pins: Vec<Pin>,
}

/// The metal of a port where the level above connects and where its label sits.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PortShape {
    pub port: String,
    pub metal: Metal,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Master {
    pub name: String,
    pub ports: Vec<Port>,
    pub nets: Vec<Net>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
    pub shapes: Vec<Shape>,
    pub port_shapes: Vec<PortShape>,
    pub boundary: Rect,
}

impl Master {
    pub fn new(name: &str) -> Master {
        Master {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn port(&mut self, name: &str, direction: Direction, use_: PortUse) {
        self.ports.push(Port {
            name: name.to_string(),
            direction,
            use_,
        });
    }

    /// Adds a device and joins its terminals, given in the kit's order, to nets.
    pub fn device(&mut self, name: &str, model: Model, nets: &[&str]) {
        // zip would drop a terminal without a word, and the netlister would then call it unconnected
        assert_eq!(
            nets.len(),
            model.terminals().len(),
            "{}: {name} takes one net for each terminal of {}",
            self.name,
            model.name()
        );
        self.devices.push(Device {
            name: name.to_string(),
            model,
        });
        for (terminal, net) in model.terminals().iter().zip(nets) {
            self.join(
                net,
                Pin::Device {
                    device: name.to_string(),
                    terminal: terminal.to_string(),
                },
            );
        }
    }

    pub fn instance(&mut self, name: &str, master: &Master, transform: Transform, nets: &[&str]) {
        assert_eq!(
            nets.len(),
            master.ports.len(),
            "{}: {name} takes one net for each port of {}",
            self.name,
            master.name
        );
        self.instances.push(Instance {
            name: name.to_string(),
            master: master.name.clone(),
            transform,
        });
        for (port, net) in master.ports.iter().zip(nets) {
            self.join(
                net,
                Pin::Instance {
                    instance: name.to_string(),
                    port: port.name.clone(),
                },
            );
        }
    }

    pub fn join(&mut self, net: &str, pin: Pin) {
        match self.nets.iter_mut().find(|existing| existing.name == net) {
            Some(existing) => existing.pins.push(pin),
            None => self.nets.push(Net {
                name: net.to_string(),
                pins: vec![pin],
            }),
        }
    }

    pub fn shape(&mut self, shape: Shape) {
        self.shapes.push(shape);
    }

    pub fn shapes(&mut self, shapes: impl IntoIterator<Item = Shape>) {
        self.shapes.extend(shapes);
    }

    pub fn port_shape(&mut self, port: &str, metal: Metal, rect: Rect) {
        self.port_shapes.push(PortShape {
            port: port.to_string(),
            metal,
            rect,
        });
    }
}

impl Master {
    /// Moves every shape so that the boundary starts at the origin.
    pub fn move_to_origin(&mut self) {
        let (dx, dy) = (-self.boundary.x0, -self.boundary.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for port in &mut self.port_shapes {
            port.rect = port.rect.translate(dx, dy);
        }
        for instance in &mut self.instances {
            instance.transform.dx += dx;
            instance.transform.dy += dy;
        }
        self.boundary = self.boundary.translate(dx, dy);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SWITCH: Model = Model::LvNmos {
        width: 1000,
        length: 130,
        fingers: 1,
    };

    #[test]
    fn device_joins_every_terminal() {
        let mut master = Master::new("cell");
        master.device("M1", SWITCH, &["d", "g", "s", "vss"]);
        assert_eq!(master.nets.len(), 4);
    }

    #[test]
    #[should_panic(expected = "one net for each terminal")]
    fn device_with_a_net_short_panics() {
        Master::new("cell").device("M1", SWITCH, &["d", "g", "s"]);
    }

    #[test]
    #[should_panic(expected = "one net for each terminal")]
    fn device_with_a_net_too_many_panics() {
        Master::new("cell").device(
            "C1",
            Model::Cmim {
                width: 1000,
                length: 1000,
            },
            &["a", "b", "c"],
        );
    }

    #[test]
    #[should_panic(expected = "one net for each port")]
    fn instance_with_a_net_short_panics() {
        let mut child = Master::new("child");
        child.port("a", Direction::Inout, PortUse::Signal);
        child.port("b", Direction::Inout, PortUse::Signal);
        Master::new("top").instance("X1", &child, Transform::default(), &["a"]);
    }
}

// -----------------------------------------------------------------------------
// netlist.rs   Devices, nets and the SPICE subcircuit writer
// -----------------------------------------------------------------------------

use std::fmt::Write;

// ---- Devices ----------------------------------------------------------------

/// One kit MOS device. Sizes are in nm, areas in nm2.
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name:      String,
    pub model:     String,
    pub drain:     String,
    pub gate:      String,
    pub source:    String,
    pub body:      String,
    pub width:     i64, // total over all fingers
    pub length:    i64,
    pub fingers:   u32,
    pub drain_area:      i64,
    pub source_area:     i64,
    pub drain_perimeter: i64,
    pub source_perimeter: i64,
}

impl Mos {
    /// True for a device whose terminals all sit on one net.
    pub fn is_dummy(&self) -> bool {
        self.drain == self.gate && self.gate == self.source
    }
}

/// One kit MIM capacitor unit, top plate first. Sizes are in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name:   String,
    pub model:  String,
    pub top:    String,
    pub bottom: String,
    pub width:  i64,
    pub length: i64,
}

impl Capacitor {
    /// True for a unit whose plates sit on one net.
    pub fn is_dummy(&self) -> bool {
        self.top == self.bottom
    }
}

/// One copy of an own subcircuit, its nets in the subcircuit's port order.
#[derive(Clone, Debug, PartialEq)]
pub struct Subcircuit {
    pub name:    String,
    pub circuit: String,
    pub nets:    Vec<String>,
}

// ---- Circuits ---------------------------------------------------------------

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Circuit {
    pub name:        String,
    pub ports:       Vec<String>,
    pub devices:     Vec<Mos>,
    pub capacitors:  Vec<Capacitor>,
    pub subcircuits: Vec<Subcircuit>,
}

/// Writes a length in nm as um, without trailing zeros.
pub fn um(nm: i64) -> String {
    decimal(nm, 3)
}

/// Writes an area in nm2 as um2.
pub fn um2(nm2: i64) -> String {
    decimal(nm2, 6)
}

fn decimal(value: i64, places: u32) -> String {
    let scale = 10i64.pow(places);
    let sign = if value < 0 { "-" } else { "" };
    let whole = value.abs() / scale;
    let fraction = value.abs() % scale;
    if fraction == 0 {
        return format!("{sign}{whole}");
    }
    let digits = format!("{:0width$}", fraction, width = places as usize);
    format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
}

impl Circuit {
    /// Every net that a device touches, ports first.
    pub fn nets(&self) -> Vec<String> {
        let mut nets = self.ports.clone();
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.body] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        for capacitor in &self.capacitors {
            for net in [&capacitor.top, &capacitor.bottom] {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        for subcircuit in &self.subcircuits {
            for net in &subcircuit.nets {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    /// One `.subckt` in the kit's units, where the models scale by 1u.
    pub fn to_spice(&self) -> String {
        let mut text = String::new();
        writeln!(text, "* {} written by lisma", self.name).unwrap();
        writeln!(text, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for d in &self.devices {
            writeln!(
                text,
                "X{} {} {} {} {} {} W={} L={} nf={} ad={} as={} pd={} ps={} m=1",
                d.name, d.drain, d.gate, d.source, d.body, d.model,
                um(d.width), um(d.length), d.fingers,
                um2(d.drain_area), um2(d.source_area), um(d.drain_perimeter), um(d.source_perimeter),
            )
            .unwrap();
        }
        for c in &self.capacitors {
            writeln!(text, "X{} {} {} {} W={} L={} m=1", c.name, c.top, c.bottom, c.model, um(c.width), um(c.length)).unwrap();
        }
        for s in &self.subcircuits {
            writeln!(text, "X{} {} {}", s.name, s.nets.join(" "), s.circuit).unwrap();
        }
        writeln!(text, ".ends {}", self.name).unwrap();
        text
    }
}

// ---- Tests ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn decimals() {
        assert_eq!(um(4000), "4");
        assert_eq!(um(150), "0.15");
        assert_eq!(um2(1_160_000), "1.16");
        assert_eq!(um(-50), "-0.05");
    }

    #[test]
    fn capacitor_line_puts_the_top_plate_first() {
        let circuit = Circuit {
            name: "cap".to_string(),
            ports: vec!["TOP".to_string(), "BOT".to_string()],
            capacitors: vec![Capacitor {
                name: "C1".to_string(),
                model: "sky130_fd_pr__cap_mim_m3_1".to_string(),
                top: "TOP".to_string(),
                bottom: "BOT".to_string(),
                width: 9500,
                length: 9500,
            }],
            ..Default::default()
        };
        assert!(circuit.to_spice().contains("XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5 m=1\n"));
    }
}

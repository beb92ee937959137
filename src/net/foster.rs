// -----------------------------------------------------------------------------
// foster.rs : Foster series branch of one segment
// -----------------------------------------------------------------------------

use std::fmt::Write;

use super::number;
use crate::fit::foster::{Network, Section};

pub const SUBCIRCUIT: &str = "abric_foster_segment";

/// How a segment's element is written from a per-unit-length value.
pub struct Scale<'a> {
    /// R' or L' times the segment length
    pub times: &'a dyn Fn(f64) -> String,
    /// C x length over the segment length
    pub over: &'a dyn Fn(f64) -> String,
}

/// Series branch from `near` to `far`: R_dc, L_inf and each section, element names tagged
/// with `tag` and inner nodes named `inner`0, `inner`1 and onward.
pub fn branch(out: &mut String, network: &Network, tag: &str, near: &str, far: &str, inner: &str, scale: &Scale) {
    let count = network.sections.len();
    let node = |k: usize| if k > count { far.to_string() } else { format!("{inner}{k}") };
    let separator = if tag.is_empty() { "" } else { "_" };

    let _ = writeln!(out, "rdc{tag} {near} {} {}", node(0), (scale.times)(network.r_dc_ohm_per_m));
    let _ = writeln!(out, "linf{tag} {} {} {}", node(0), node(1), (scale.times)(network.l_inf_h_per_m));
    for (k, section) in network.sections.iter().enumerate() {
        let label = k + 1;
        let (from, to) = (node(label), node(label + 1));
        let name = format!("{tag}{separator}{label}");
        match *section {
            Section::Rl { resistance_ohm_per_m: r, inductance_h_per_m: l } => {
                let _ = writeln!(out, "rs{name} {from} {to} {}", (scale.times)(r));
                let _ = writeln!(out, "ls{name} {from} {to} {}", (scale.times)(l));
            }
            Section::Rc { resistance_ohm_per_m: r, capacitance_f_m: c } => {
                let _ = writeln!(out, "rs{name} {from} {to} {}", (scale.times)(r));
                let _ = writeln!(out, "cs{name} {from} {to} {}", (scale.over)(c));
            }
        }
    }
}

/// Subcircuit (near far): R_dc, L_inf and each section in series, scaled to `length` (m).
pub fn subcircuit(network: &Network, length: f64) -> String {
    let mut out = String::new();
    let _ = writeln!(out, ".subckt {SUBCIRCUIT} near far");
    let times = |value: f64| number(value * length);
    let over = |value: f64| number(value / length);
    branch(&mut out, network, "", "near", "far", "n", &Scale { times: &times, over: &over });
    let _ = writeln!(out, ".ends {SUBCIRCUIT}");
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sections_are_chained_from_near_to_far() {
        let network = Network {
            r_dc_ohm_per_m: 1.0e5,
            l_inf_h_per_m: 4.0e-7,
            sections: vec![
                Section::Rl { resistance_ohm_per_m: 2.0e4, inductance_h_per_m: 1.0e-8 },
                Section::Rc { resistance_ohm_per_m: 3.0e3, capacitance_f_m: 2.0e-15 },
            ],
        };
        let text = subcircuit(&network, 1.0e-4);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], ".subckt abric_foster_segment near far");
        assert_eq!(lines[1], "rdc near n0 1.00000000000e1");
        assert_eq!(lines[2], "linf n0 n1 4.00000000000e-11");
        assert_eq!(lines[3], "rs1 n1 n2 2.00000000000e0");
        assert_eq!(lines[4], "ls1 n1 n2 1.00000000000e-12");
        assert_eq!(lines[5], "rs2 n2 far 3.00000000000e-1");
        assert_eq!(lines[6], "cs2 n2 far 2.00000000000e-11");
        assert_eq!(lines[7], ".ends abric_foster_segment");

        let bare = Network { sections: vec![], ..network };
        assert!(subcircuit(&bare, 1.0e-4).contains("linf n0 far "));
    }
}

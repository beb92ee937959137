// -----------------------------------------------------------------------------
// net : netlists, SPEF and moments of the spine
// -----------------------------------------------------------------------------

pub mod filament;
pub mod fitted;
pub mod foster;
pub mod ladder;
pub mod moments;
pub mod netlist;
pub mod spef;

/// Largest segment count of a ladder.
pub const MAX_SEGMENTS: usize = 16;

/// SPICE number with twelve significant digits.
pub fn number(value: f64) -> String {
    format!("{value:.11e}")
}

/// A length as it appears in file and figure names: 250um, 12p5um.
pub fn length_tag(length: f64) -> String {
    let microns = format!("{:.3}", length * 1e6);
    let microns = microns.trim_end_matches('0').trim_end_matches('.');
    format!("{}um", microns.replace('.', "p"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn length_tags() {
        assert_eq!(length_tag(250e-6), "250um");
        assert_eq!(length_tag(2e-3), "2000um");
        assert_eq!(length_tag(12.5e-6), "12p5um");
        assert_eq!(length_tag(0.125e-6), "0p125um");
    }
}

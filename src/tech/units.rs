// -----------------------------------------------------------------------------
// units.rs : micron conversions of the technology readers
// -----------------------------------------------------------------------------

/// Picometres to metres.
pub fn metres(picometres: i64) -> f64 {
    picometres as f64 * 1.0e-12
}

/// Picometres to microns.
pub fn microns(picometres: i64) -> f64 {
    picometres as f64 * 1.0e-6
}

/// Microns, as printed in LEF, to picometres.
pub fn picometres(microns: f64) -> Option<i64> {
    let scaled = microns * 1.0e6;
    let rounded = scaled.round();
    if scaled.is_finite() && (scaled - rounded).abs() < 1.0e-3 && rounded.abs() < 1.0e15 {
        Some(rounded as i64)
    } else {
        None
    }
}

/// Microns to the picometre, with no trailing zeros.
pub fn format_microns(picometres: i64) -> String {
    let text = format!("{:.6}", microns(picometres));
    let text = text.trim_end_matches('0');
    let text = text.strip_suffix('.').unwrap_or(text);
    text.to_string()
}

#[cfg(test)]
mod tests {
    use crate::tech::units::*;

    #[test]
    fn microns_to_picometres_exactly() {
        assert_eq!(picometres(0.99975), Some(999_750));
        assert_eq!(picometres(-0.27), Some(-270_000));
        assert_eq!(picometres(1.0e-7), None);
        assert_eq!(picometres(f64::NAN), None);
        assert_eq!(format_microns(999_750), "0.99975");
        assert_eq!(format_microns(1_000_000), "1");
        assert_eq!(format_microns(40_000), "0.04");
        assert_eq!(format_microns(399_755), "0.399755");
    }
}

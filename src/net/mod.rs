// -----------------------------------------------------------------------------
// net : SPICE netlists of the spine
// -----------------------------------------------------------------------------

pub mod filament;
pub mod foster;
pub mod ladder;

/// Largest segment count of a ladder.
pub const MAX_SEGMENTS: usize = 16;

/// SPICE number with twelve significant digits.
pub fn number(value: f64) -> String {
    format!("{value:.11e}")
}

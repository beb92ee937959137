// -----------------------------------------------------------------------------
// field : partial elements, loop folding and frequency sweep
// -----------------------------------------------------------------------------

pub mod fold;
pub mod gmd;
pub mod partial;
pub mod sweep;
pub mod zloop;

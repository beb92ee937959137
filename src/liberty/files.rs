// -----------------------------------------------------------------------------
// files.rs : names and folders of Abric's libraries
// -----------------------------------------------------------------------------

/// The kit whose cells are characterised.
pub const KIT: &str = "asap7";

/// Committed libraries, the CI sample, and the left-out cells' libraries.
pub const LIB: &str = "lib";
pub const SAMPLE: &str = "build/lib";
pub const HELD: &str = "lib/held";

/// abric_asap7_tt
pub fn library_name(corner: &str) -> String {
    format!("abric_{KIT}_{corner}")
}

/// abric_asap7_tt.lib
pub fn file_name(corner: &str) -> String {
    format!("{}.lib", library_name(corner))
}

#[cfg(test)]
mod tests {
    use crate::liberty::files::{file_name, library_name};

    #[test]
    fn library_names_say_abric_the_kit_and_the_corner() {
        assert_eq!(library_name("ss"), "abric_asap7_ss");
        assert_eq!(file_name("tt"), "abric_asap7_tt.lib");
    }
}

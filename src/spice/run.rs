// -----------------------------------------------------------------------------
// run.rs : run setup shared by the cell and path stages
// -----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use super::prepare::{KIT, pdk_root};
use crate::error::{Error, Result};
use crate::tech::liberty as kit;

/// The specification's part of the signoff configuration, which holds the kit corners.
pub const LIMITS: &str = "signoff/abric.limits.toml";

/// The kit's NLDM Liberty of a cell at a corner's process.
pub fn kit_library_path(cell: &str, process: &str) -> Result<PathBuf> {
    let folder = kit::nldm_folder(KIT)?;
    kit::kit_file(&folder, kit::family(cell)?, kit::flavour(cell)?, &process.to_uppercase())
}

/// .spiceinit with one thread and the kit's OSDI model.
pub fn spiceinit(folder: &Path) -> Result<()> {
    let osdi = pdk_root()?.join("asap7/models/osdi/bsimcmg.osdi");
    if !osdi.exists() {
        return Err(Error::Spice(format!("the kit's OSDI model {} is missing", osdi.display())));
    }
    let text = format!("set num_threads=1\nosdi {}\n", osdi.display());
    super::whole::write_whole(&folder.join(".spiceinit"), &text)
}

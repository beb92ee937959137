// -----------------------------------------------------------------------------
// whole.rs : files written whole, renamed into place
// -----------------------------------------------------------------------------

use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

use crate::error::{Error, Result};

/// Writes `text` to `path` through a file of its own beside it, renamed into place, so that an
/// ngspice run that reads the path meanwhile sees the old file or the new one whole. Test
/// threads and cell runs prepare the same netlists side by side.
pub fn write_whole(path: &Path, text: &str) -> Result<()> {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let name = path.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let part = path.with_file_name(format!(".{name}.{}.{}", std::process::id(), COUNT.fetch_add(1, Ordering::Relaxed)));
    std::fs::write(&part, text).map_err(|cause| Error::io(&part, cause))?;
    std::fs::rename(&part, path).map_err(|cause| Error::io(path, cause))
}

#[cfg(test)]
mod tests {
    use crate::spice::whole::*;

    #[test]
    fn a_whole_write_replaces_the_file_and_leaves_no_part() {
        let folder = std::env::temp_dir().join(format!("abric-run-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("cell.sp");
        write_whole(&path, "first\n").unwrap();
        write_whole(&path, "second\n").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "second\n");
        let names: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
        assert_eq!(names, ["cell.sp"]);
        assert!(write_whole(&folder.join("no/such/cell.sp"), "x").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

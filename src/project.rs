//! The project folder: the one that holds necrun.toml, corners.toml and cells/.

use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

pub const MARKER: &str = "necrun.toml";

/// The nearest folder upward from the current one that holds necrun.toml, else the nearest one
/// upward from the running executable (build/target/release/necrun lies inside the project)
pub fn root() -> Result<PathBuf> {
    let here = std::env::current_dir()?;
    let executable = std::env::current_exe().ok();
    find(&here, executable.as_deref())
}

pub fn find(here: &Path, executable: Option<&Path>) -> Result<PathBuf> {
    let starts: Vec<&Path> = [Some(here), executable.and_then(Path::parent)].into_iter().flatten().collect();
    for start in &starts {
        if let Some(found) = start.ancestors().find(|folder| folder.join(MARKER).is_file()) {
            return Ok(found.to_path_buf());
        }
    }
    let looked: Vec<String> = starts.iter().map(|start| start.display().to_string()).collect();
    bail!("no project found: no {MARKER} in {} or any folder above", looked.join(" or "))
}

/// The current folder, which must be the project root, for a command that writes into build/
pub fn working_root(command: &str) -> Result<PathBuf> {
    let root = std::env::current_dir()?;
    if !root.join(MARKER).is_file() {
        bail!("run necrun {command} from the project root (no {MARKER} in {})", root.display());
    }
    Ok(root)
}

/// cells/NAME.toml of the project; the error says where it was looked for
pub fn cell_description(name: &str) -> Result<PathBuf> {
    let root = root().map_err(|error| anyhow::anyhow!("no cell description of {name} was found ({error})"))?;
    description_in(&root, name)
}

pub fn description_in(root: &Path, name: &str) -> Result<PathBuf> {
    let path = root.join("cells").join(format!("{name}.toml"));
    if !path.is_file() {
        bail!("no cell description of {name} was found (looked for {})", path.display());
    }
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-project").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("a/b")).unwrap();
        folder
    }

    #[test]
    fn nearest_marker_upward_wins() {
        let folder = scratch("nearest");
        std::fs::write(folder.join(MARKER), "").unwrap();
        std::fs::write(folder.join("a").join(MARKER), "").unwrap();
        assert_eq!(find(&folder.join("a/b"), None).unwrap(), folder.join("a"));
        assert_eq!(find(&folder, Some(&folder.join("a/b/necrun"))).unwrap(), folder);
    }

    #[test]
    fn executable_is_the_fallback() {
        let folder = scratch("fallback");
        std::fs::write(folder.join("a").join(MARKER), "").unwrap();
        // the project itself lies above the scratch folder, so the search starts at /
        let bare = Path::new("/");
        assert!(!bare.join(MARKER).exists());
        assert_eq!(find(bare, Some(&folder.join("a/b/necrun"))).unwrap(), folder.join("a"));
    }

    #[test]
    fn no_marker_fails_and_names_where_it_looked() {
        let error = find(Path::new("/"), None).unwrap_err().to_string();
        assert!(error.contains("no necrun.toml in / or any folder above"), "{error}");
        let error = find(Path::new("/"), Some(Path::new("/nokit/necrun"))).unwrap_err().to_string();
        assert!(error.contains("/ or /nokit"), "{error}");
    }

    #[test]
    fn missing_description_names_its_path() {
        let folder = scratch("description");
        let error = description_in(&folder, "nokit_dff_1").unwrap_err().to_string();
        assert!(error.contains("no cell description of nokit_dff_1 was found") && error.contains("cells/nokit_dff_1.toml"), "{error}");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        assert_eq!(description_in(root, "sg13g2_dfrbp_1").unwrap(), root.join("cells/sg13g2_dfrbp_1.toml"));
    }
}

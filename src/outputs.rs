//! Results of one run, put in place only when the run passes.

use anyhow::{anyhow, bail, Context as _, Result};
use std::path::{Component, Path, PathBuf};

/// Name of the file that holds the reason of a failed run
pub const FAILED: &str = "FAILED";

/// Folder beside an output in which it is written until the run passes
pub const PARTIAL: &str = ".partial";

/// The outputs of one run.
///
/// A result is claimed before it is written, and written at the path that [`Outputs::claim`] or
/// [`Outputs::path`] returns: the same file name in the folder `.partial` beside its final place,
/// so that the extension stays and no pattern such as `build/lib/tt/*.lib` matches it. When the run
/// passes, [`Outputs::commit`] moves every claimed file into place and removes a stale failure
/// marker. When it fails, [`Outputs::fail`] removes the files of this run and the earlier outputs,
/// and writes the reason into the marker. [`Outputs::finish`] does the one or the other from the
/// result of the run. Outputs that are dropped without either, after a panic for example, fail.
///
/// An output folder ([`Outputs::folder`], such as `build/char/CELL/CORNER/NETLIST`) belongs to its run
/// alone. Every file directly in it is an output of the run, the marker is `FAILED` in it, and
/// subfolders other than `.partial` are left alone. A file of the run that lies elsewhere (the
/// Liberty in `build/lib/CORNER`) is claimed by its path and shares the marker of the output folder.
///
/// A lone output in a shared folder ([`Outputs::file`], such as `build/crunched/CELL.spice`) has
/// its marker beside it, `CELL.spice.FAILED`.
///
/// ```no_run
/// use necrun::outputs::Outputs;
///
/// fn write_all(outputs: &mut Outputs) -> anyhow::Result<()> {
///     let csv = outputs.path("contour.csv")?;
///     std::fs::write(&csv, "skew,pass\n")?;
///     outputs.write("summary.txt", "cell sg13g2_dfrbp_1\n")?;
///     Ok(())
/// }
///
/// # fn main() -> anyhow::Result<()> {
/// let mut outputs = Outputs::folder("build/contour/sg13g2_dfrbp_1/tt")?;
/// let result = write_all(&mut outputs);
/// outputs.finish(result)
/// # }
/// ```
#[derive(Debug)]
pub struct Outputs {
    folder: Option<PathBuf>, // output folder of its own
    marker: PathBuf,
    claimed: Vec<PathBuf>,
    /// claimed outputs that a failed run keeps beside its marker as FAILED.NAME
    evidence: Vec<PathBuf>,
    notes: Vec<String>,
    done: bool,
}

impl Outputs {
    /// Outputs in an output folder of their own; the folder is made if it is missing
    pub fn folder(folder: impl Into<PathBuf>) -> Result<Outputs> {
        let folder = folder.into();
        if folder.components().any(|c| c == Component::ParentDir) {
            bail!("output folder {} must not climb with ..", folder.display());
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot make the output folder {}", folder.display()))?;
        if !folder.is_dir() {
            bail!("output folder {} is no folder", folder.display());
        }
        Ok(Outputs { marker: folder.join(FAILED), folder: Some(folder), claimed: Vec::new(), evidence: Vec::new(), notes: Vec::new(), done: false })
    }

    /// One output file in a shared folder, claimed at once; its marker is NAME.FAILED beside it
    pub fn file(path: impl Into<PathBuf>) -> Result<Outputs> {
        let path = path.into();
        let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
        let marker = path.with_file_name(format!("{}.{FAILED}", name.to_string_lossy()));
        Ok(Outputs { folder: None, marker, claimed: vec![path], evidence: Vec::new(), notes: Vec::new(), done: false })
    }

    /// The file that holds the reason when the run fails
    pub fn marker(&self) -> &Path {
        &self.marker
    }

    /// Claims `path` as an output of this run and returns where to write it. The folder of `path`
    /// is made if it is missing. Claiming a path again returns the same place.
    pub fn claim(&mut self, path: impl AsRef<Path>) -> Result<PathBuf> {
        let path = path.as_ref();
        let partial = partial_path(path)?;
        if path == self.marker {
            bail!("{} is the failure marker of the run, not an output", path.display());
        }
        let folder = partial.parent().expect("a partial path has a folder");
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        // renaming onto a device, a link or a folder would replace or miss it
        if let Ok(meta) = std::fs::symlink_metadata(path) {
            if !meta.is_file() {
                bail!("{} is there and is no regular file, so no output can take its place", path.display());
            }
        }
        if !self.claimed.iter().any(|c| c == path) {
            self.claimed.push(path.to_path_buf());
        }
        Ok(partial)
    }

    /// Claims NAME in the output folder, or beside the lone file
    pub fn path(&mut self, name: &str) -> Result<PathBuf> {
        let folder = match &self.folder {
            Some(folder) => folder.clone(),
            None => self.marker.parent().map(Path::to_path_buf).unwrap_or_default(),
        };
        self.claim(folder.join(name))
    }

    /// Claims NAME as with [`Outputs::path`] and writes it
    pub fn write(&mut self, name: &str, contents: impl AsRef<[u8]>) -> Result<PathBuf> {
        let partial = self.path(name)?;
        std::fs::write(&partial, contents).with_context(|| format!("cannot write {}", partial.display()))?;
        Ok(partial)
    }

    /// Claims NAME as with [`Outputs::path`]; when the run fails, the file is kept beside the
    /// marker as FAILED.NAME (the plot of a gate that missed, say), never in its own place
    pub fn keep_on_failure(&mut self, name: &str) -> Result<PathBuf> {
        let partial = self.path(name)?;
        let path = self.claimed.last().cloned().expect("a path was just claimed");
        if !self.evidence.contains(&path) {
            self.evidence.push(path);
        }
        Ok(partial)
    }

    /// Text that goes into the marker below the reason if the run fails, such as the summary
    /// of a run whose gate missed
    pub fn note(&mut self, text: impl Into<String>) {
        self.notes.push(text.into());
    }

    /// Moves every claimed file into place. A claimed file that was not written, or a move that
    /// fails, fails the run as [`Outputs::fail`] does and returns the reason.
    pub fn commit(mut self) -> Result<()> {
        self.done = true;
        match self.put_in_place() {
            Ok(()) => Ok(()),
            Err(error) => Err(self.failed(error)),
        }
    }

    /// Removes the files of this run and every earlier output, and writes `reason` and the notes
    /// into the marker
    pub fn fail(mut self, reason: &str) -> Result<()> {
        self.done = true;
        self.clear(reason)
    }

    /// Commits on `Ok` and fails on `Err`, with the error as the reason; returns the result of the run,
    /// or the error of the commit
    pub fn finish<T>(self, result: Result<T>) -> Result<T> {
        match result {
            Ok(value) => self.commit().map(|()| value),
            Err(error) => {
                let mut outputs = self;
                outputs.done = true;
                Err(outputs.failed(error))
            }
        }
    }

    // COMMIT

    fn put_in_place(&self) -> Result<()> {
        for path in &self.claimed {
            let partial = partial_path(path)?;
            if !partial.is_file() {
                bail!("{} was claimed as an output and never written", path.display());
            }
        }
        for path in &self.claimed {
            let partial = partial_path(path)?;
            std::fs::rename(&partial, path).with_context(|| format!("cannot move {} into place", path.display()))?;
        }
        if let Some(folder) = &self.folder {
            for earlier in self.earlier_files(folder)? {
                if !self.claimed.contains(&earlier) {
                    remove(&earlier)?;
                }
            }
            let _ = std::fs::remove_dir(folder.join(PARTIAL));
        }
        remove(&self.marker)
    }

    // FAILURE

    /// The error of a failed run, with any trouble in clearing its outputs added
    fn failed(&self, error: anyhow::Error) -> anyhow::Error {
        match self.clear(&format!("{error:#}")) {
            Ok(()) => error,
            Err(cleanup) => anyhow!("{error:#}; the outputs of the failed run were not cleared: {cleanup:#}"),
        }
    }

    fn clear(&self, reason: &str) -> Result<()> {
        let mut problems = Vec::new();
        let mut kept = Vec::new();
        for path in &self.evidence {
            let (Ok(partial), Some(name)) = (partial_path(path), path.file_name()) else { continue };
            if !partial.is_file() {
                continue;
            }
            let target = self.marker.with_file_name(format!("{FAILED}.{}", name.to_string_lossy()));
            match std::fs::rename(&partial, &target) {
                Ok(()) => kept.push(target),
                Err(error) => problems.push(format!("cannot keep {}: {error}", partial.display())),
            }
        }
        for path in &self.claimed {
            for file in partial_path(path).into_iter().chain([path.clone()]) {
                if let Err(error) = remove(&file) {
                    problems.push(format!("{error:#}"));
                }
            }
        }
        if let Some(folder) = &self.folder {
            match self.earlier_files(folder) {
                Ok(files) => {
                    for file in files.iter().filter(|f| **f != self.marker && !kept.contains(f)) {
                        if let Err(error) = remove(file) {
                            problems.push(format!("{error:#}"));
                        }
                    }
                }
                Err(error) => problems.push(format!("{error:#}")),
            }
            let _ = std::fs::remove_dir(folder.join(PARTIAL));
        }

        let mut text = format!("{}\n", reason.trim_end());
        for note in &self.notes {
            text.push('\n');
            text.push_str(note.trim_end());
            text.push('\n');
        }
        let marked = self
            .marker
            .parent()
            .map_or(Ok(()), |folder| std::fs::create_dir_all(folder))
            .and_then(|()| std::fs::write(&self.marker, text))
            .with_context(|| format!("cannot write {}", self.marker.display()));
        if let Err(error) = marked {
            problems.push(format!("{error:#}"));
        }
        if !problems.is_empty() {
            bail!("{}", problems.join("; "));
        }
        Ok(())
    }

    /// Files directly in the output folder and in its .partial folder; a missing folder has none
    fn earlier_files(&self, folder: &Path) -> Result<Vec<PathBuf>> {
        let mut files = Vec::new();
        for folder in [folder.to_path_buf(), folder.join(PARTIAL)] {
            let entries = match std::fs::read_dir(&folder) {
                Ok(entries) => entries,
                Err(error) if error.kind() == std::io::ErrorKind::NotFound => continue,
                Err(error) => return Err(error).with_context(|| format!("cannot read {}", folder.display())),
            };
            for entry in entries {
                let entry = entry.with_context(|| format!("cannot read {}", folder.display()))?;
                if !entry.file_type()?.is_dir() {
                    files.push(entry.path());
                }
            }
        }
        files.sort();
        Ok(files)
    }
}

impl Drop for Outputs {
    fn drop(&mut self) {
        if !self.done {
            self.done = true;
            let _ = self.clear("the run stopped before its outputs were put in place");
        }
    }
}

/// PARENT/.partial/NAME for PARENT/NAME
pub fn partial_path(path: &Path) -> Result<PathBuf> {
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new(""));
    Ok(folder.join(PARTIAL).join(name))
}

/// A cell or corner name that may go into a path: letters, digits, _ and -
pub fn check_name(what: &str, name: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-') {
        bail!("{what} name '{name}' may hold only letters, digits, _ and -");
    }
    Ok(())
}

fn remove(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(error).with_context(|| format!("cannot remove {}", path.display())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-outputs").join(name);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    fn read(path: &Path) -> String {
        std::fs::read_to_string(path).unwrap()
    }

    #[test]
    fn commit_moves_every_file_into_place() {
        let base = scratch("commit");
        let run = base.join("run");
        let mut outputs = Outputs::folder(&run).unwrap();
        let summary = outputs.write("summary.txt", "new\n").unwrap();
        assert_eq!(summary, run.join(".partial/summary.txt"));
        std::fs::write(outputs.path("grid.csv").unwrap(), "a,b\n").unwrap();
        let lib = outputs.claim(base.join("lib/tt/cell.lib")).unwrap();
        std::fs::write(&lib, "library (x) {}\n").unwrap();
        assert!(!run.join("summary.txt").exists(), "nothing is in place before the commit");

        outputs.commit().unwrap();
        assert_eq!(names(&run), ["grid.csv", "summary.txt"]);
        assert_eq!(read(&run.join("summary.txt")), "new\n");
        assert_eq!(read(&base.join("lib/tt/cell.lib")), "library (x) {}\n");
        assert_eq!(names(&base.join("lib/tt")), [".partial", "cell.lib"], "the shared folder keeps its .partial folder");
        assert!(names(&base.join("lib/tt/.partial")).is_empty());
    }

    #[test]
    fn failed_run_keeps_its_evidence_beside_the_marker() {
        let run = scratch("evidence").join("run");
        let mut outputs = Outputs::folder(&run).unwrap();
        std::fs::write(outputs.keep_on_failure("contour.png").unwrap(), "png\n").unwrap();
        outputs.write("summary.txt", "new\n").unwrap();
        outputs.fail("4 unseen points miss").unwrap();
        assert_eq!(names(&run), ["FAILED", "FAILED.contour.png"]);
        assert_eq!(read(&run.join("FAILED.contour.png")), "png\n");

        // a passing run puts the file in its place and clears the evidence of the earlier one
        let mut outputs = Outputs::folder(&run).unwrap();
        std::fs::write(outputs.keep_on_failure("contour.png").unwrap(), "good\n").unwrap();
        outputs.commit().unwrap();
        assert_eq!(names(&run), ["contour.png"]);

        // a failed run that never wrote its evidence keeps none, and none of an earlier run
        let mut outputs = Outputs::folder(&run).unwrap();
        std::fs::write(outputs.keep_on_failure("contour.png").unwrap(), "png\n").unwrap();
        outputs.fail("first").unwrap();
        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.keep_on_failure("contour.png").unwrap();
        outputs.fail("second").unwrap();
        assert_eq!(names(&run), ["FAILED"]);
    }

    #[test]
    fn commit_clears_earlier_files_of_the_output_folder() {
        let run = scratch("stale").join("run");
        std::fs::create_dir_all(run.join(".partial")).unwrap();
        std::fs::create_dir_all(run.join("keep")).unwrap();
        for name in ["constraints.csv", "summary.txt", ".partial/grid.csv"] {
            std::fs::write(run.join(name), "old\n").unwrap();
        }
        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.write("summary.txt", "new\n").unwrap();
        outputs.commit().unwrap();
        assert_eq!(names(&run), ["keep", "summary.txt"]);
        assert_eq!(read(&run.join("summary.txt")), "new\n");
    }

    #[test]
    fn failure_clears_earlier_outputs_and_writes_the_reason() {
        let base = scratch("failure");
        let run = base.join("run");
        std::fs::create_dir_all(&run).unwrap();
        std::fs::create_dir_all(base.join("lib")).unwrap();
        std::fs::write(run.join("summary.txt"), "old\n").unwrap();
        std::fs::write(run.join("points.csv"), "old\n").unwrap();
        std::fs::write(base.join("lib/cell.lib"), "old\n").unwrap();
        std::fs::write(base.join("lib/other.lib"), "other cell\n").unwrap();

        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.claim(base.join("lib/cell.lib")).unwrap();
        outputs.write("tau8ps.spice", "* crunched\n").unwrap();
        outputs.note("table   error\nQ       +3.0 MISS");
        outputs.fail("off-grid check missed").unwrap();

        assert_eq!(names(&run), [FAILED]);
        assert_eq!(read(&run.join(FAILED)), "off-grid check missed\n\ntable   error\nQ       +3.0 MISS\n");
        assert_eq!(names(&base.join("lib")), [".partial", "other.lib"]);
    }

    #[test]
    fn finish_takes_the_error_as_the_reason() {
        let run = scratch("finish").join("run");
        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.write("summary.txt", "new\n").unwrap();
        let error = outputs.finish::<()>(Err(anyhow!("no such netlist").context("cell sg13g2_nokit_1"))).unwrap_err();
        assert_eq!(format!("{error:#}"), "cell sg13g2_nokit_1: no such netlist");
        assert_eq!(read(&run.join(FAILED)), "cell sg13g2_nokit_1: no such netlist\n");
        assert_eq!(names(&run), [FAILED]);
    }

    #[test]
    fn later_pass_removes_the_marker() {
        let run = scratch("pass_after_failure").join("run");
        let outputs = Outputs::folder(&run).unwrap();
        outputs.fail("first run failed").unwrap();
        assert!(run.join(FAILED).is_file());

        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.write("summary.txt", "new\n").unwrap();
        assert_eq!(outputs.finish(Ok(7)).unwrap(), 7);
        assert_eq!(names(&run), ["summary.txt"]);
    }

    #[test]
    fn lone_file_and_its_marker() {
        let folder = scratch("lone");
        let netlist = folder.join("sg13g2_nokit_1.spice");
        std::fs::write(&netlist, "* earlier\n").unwrap();
        std::fs::write(folder.join("sg13g2_dfrbp_1.spice"), "* another cell\n").unwrap();

        let outputs = Outputs::file(&netlist).unwrap();
        assert_eq!(outputs.marker(), folder.join("sg13g2_nokit_1.spice.FAILED"));
        outputs.fail("tau '8pF' must carry its unit").unwrap();
        assert_eq!(names(&folder), ["sg13g2_dfrbp_1.spice", "sg13g2_nokit_1.spice.FAILED"]);

        let mut outputs = Outputs::file(&netlist).unwrap();
        let partial = outputs.claim(&netlist).unwrap();
        std::fs::write(&partial, "* crunched\n").unwrap();
        outputs.commit().unwrap();
        assert_eq!(names(&folder), [".partial", "sg13g2_dfrbp_1.spice", "sg13g2_nokit_1.spice"]);
        assert_eq!(read(&netlist), "* crunched\n");
    }

    #[test]
    fn claimed_file_never_written_fails_the_commit() {
        let run = scratch("unwritten").join("run");
        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.write("summary.txt", "new\n").unwrap();
        outputs.path("grid.csv").unwrap();
        let error = outputs.commit().unwrap_err();
        assert!(format!("{error:#}").contains("grid.csv was claimed as an output and never written"), "{error:#}");
        assert_eq!(names(&run), [FAILED]);
    }

    #[test]
    fn missing_folder_fails() {
        let base = scratch("missing");

        // a file where the output folder belongs
        std::fs::write(base.join("char"), "").unwrap();
        assert!(Outputs::folder(base.join("char/tt")).is_err());

        // a file where the folder of a claimed output belongs
        std::fs::write(base.join("lib"), "").unwrap();
        let mut outputs = Outputs::folder(base.join("run")).unwrap();
        assert!(outputs.claim(base.join("lib/tt/cell.lib")).is_err());
        outputs.fail("cannot make lib/tt").unwrap();

        // the output folder removed during the run
        let run = base.join("gone");
        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.write("summary.txt", "new\n").unwrap();
        std::fs::remove_dir_all(&run).unwrap();
        let error = outputs.commit().unwrap_err();
        assert!(format!("{error:#}").contains("never written"), "{error:#}");
        assert_eq!(names(&run), [FAILED]);

        assert!(Outputs::folder(base.join("run/../elsewhere")).is_err());
    }

    #[test]
    fn move_that_cannot_happen_fails() {
        let run = scratch("blocked").join("run");
        let mut outputs = Outputs::folder(&run).unwrap();
        outputs.write("grid.csv", "a,b\n").unwrap();
        outputs.write("summary.txt", "new\n").unwrap();
        // a folder, with a file in it, where summary.txt belongs
        std::fs::create_dir_all(run.join("summary.txt")).unwrap();
        std::fs::write(run.join("summary.txt/inner"), "").unwrap();
        let error = outputs.commit().unwrap_err();
        assert!(format!("{error:#}").contains("cannot move"), "{error:#}");
        assert!(read(&run.join(FAILED)).contains("summary.txt into place"));
        assert_eq!(names(&run), [FAILED, "summary.txt"], "grid.csv, moved before the failure, is removed again");

        // the same folder found at the claim
        let mut outputs = Outputs::folder(&run).unwrap();
        let error = outputs.path("summary.txt").unwrap_err();
        assert!(format!("{error:#}").contains("is no regular file"), "{error:#}");
    }

    #[test]
    fn dropped_outputs_fail() {
        let run = scratch("dropped").join("run");
        std::fs::create_dir_all(&run).unwrap();
        std::fs::write(run.join("summary.txt"), "old\n").unwrap();
        {
            let mut outputs = Outputs::folder(&run).unwrap();
            outputs.write("summary.txt", "new\n").unwrap();
        }
        assert_eq!(names(&run), [FAILED]);
        assert!(read(&run.join(FAILED)).contains("stopped before its outputs were put in place"));
    }

    #[test]
    fn names_that_may_go_into_a_path() {
        assert!(check_name("cell", "sg13g2_dfrbp_1").is_ok());
        assert!(check_name("corner", "tt").is_ok());
        for name in ["", "..", "a/b", "tt ", "sg13g2.dfrbp"] {
            assert!(check_name("cell", name).is_err(), "{name}");
        }
    }
}

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// Parts of a line that mark a failure in Magic's log, matched without case
pub const LOG_FAILURES: [&str; 5] = ["error", "couldn't", "can't", "unknown option", "invalid command"];

/// Runs Magic on SCRIPT in FOLDER with MAGICRC and its output in FOLDER/magic.log, whose path it
/// returns; WHAT names the run in the message of a failed one.
pub(crate) fn run_magic(magic: &Path, magicrc: &Path, folder: &Path, script: &str, what: &str) -> Result<PathBuf> {
    let log_path = folder.join("magic.log");
    let start = |fixed_layout: bool| -> Result<std::process::ExitStatus> {
        let log = std::fs::File::create(&log_path)?;
        let mut command = Command::new(magic);
        command
            .arg("-dnull")
            .arg("-noconsole")
            .arg("-rcfile")
            .arg(magicrc)
            .arg(script)
            .current_dir(folder)
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log);
        if fixed_layout {
            fix_address_layout(&mut command);
        }
        Ok(command.status()?)
    };
    let status = match start(true) {
        Ok(status) => status,
        Err(error) if refused_by_kernel(&error) => {
            eprintln!(
                "necrun: magic cannot run without address randomisation ({error:#}), so capacitor \
                 values may differ in the last digit from run to run"
            );
            start(false).with_context(|| format!("starting {}", magic.display()))?
        }
        Err(error) => return Err(error.context(format!("starting {}", magic.display()))),
    };
    if !status.success() {
        bail!("magic failed ({status}) on {what}; its log is {}", log_path.display());
    }
    Ok(log_path)
}

/// Starts the program with address randomisation off.
///
/// Magic sums coupling capacitance in an order taken from pointer hashes, so with
/// randomised addresses the last digit of a node's capacitance changes from run to run.
fn fix_address_layout(command: &mut Command) {
    use std::ffi::{c_int, c_ulong};
    use std::os::unix::process::CommandExt;

    const ADDR_NO_RANDOMIZE: c_ulong = 0x0040000;
    const QUERY: c_ulong = 0xffff_ffff;
    extern "C" {
        fn personality(persona: c_ulong) -> c_int;
    }

    // SAFETY: personality is a plain system call, safe between fork and exec
    unsafe {
        command.pre_exec(|| {
            let current = personality(QUERY);
            if current == -1 || personality(current as c_ulong | ADDR_NO_RANDOMIZE) == -1 {
                return Err(std::io::Error::last_os_error());
            }
            Ok(())
        });
    }
}

/// A container may forbid the personality call (EPERM) or not know the flag (EINVAL).
fn refused_by_kernel(error: &anyhow::Error) -> bool {
    let code = error.downcast_ref::<std::io::Error>().and_then(|e| e.raw_os_error());
    matches!(code, Some(1 | 22))
}

/// Full path of a program found on PATH.
pub fn find_program(name: &str) -> Option<PathBuf> {
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path).map(|folder| folder.join(name)).find(|candidate| is_executable(candidate))
}

fn is_executable(path: &Path) -> bool {
    use std::os::unix::fs::PermissionsExt;
    path.metadata().is_ok_and(|m| m.is_file() && m.permissions().mode() & 0o111 != 0)
}

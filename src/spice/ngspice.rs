//! One private copy of libngspice and the callbacks that feed it.

use anyhow::{anyhow, bail, Context, Result};
use libloading::Library;
use std::ffi::{c_char, c_int, c_short, c_void, CStr, CString};
use std::path::{Path, PathBuf};
use std::ptr;
use std::sync::{Mutex, OnceLock};

// C SIDE

#[repr(C)]
struct VectorInfo {
    name: *mut c_char,
    kind: c_int,
    flags: c_short,
    real: *mut f64,
    complex: *mut c_void,
    length: c_int,
}

#[repr(C)]
struct VecValues {
    name: *mut c_char,
    real: f64,
    imag: f64,
    is_scale: bool,
    is_complex: bool,
}

#[repr(C)]
struct VecValuesAll {
    count: c_int,
    index: c_int,
    values: *mut *mut VecValues,
}

type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = unsafe extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = unsafe extern "C" fn(*mut c_void, c_int, *mut c_void) -> c_int;
type BackgroundRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;

type InitFn = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BackgroundRunning>,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*mut c_char) -> c_int;
type CircFn = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
type VecInfoFn = unsafe extern "C" fn(*mut c_char) -> *mut VectorInfo;

/// Which stream a line of ngspice output came on
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stream {
    Out,
    Err,
}

/// Per-instance state that the callbacks write into
#[derive(Default)]
struct Shared {
    lines: Mutex<Vec<(Stream, String)>>,
    exit: Mutex<Option<ExitNotice>>,
    progress: Mutex<Progress>,
}

#[derive(Debug, Clone, Copy)]
pub struct ExitNotice {
    pub status: i32,
    pub quit: bool,
}

#[derive(Debug, Clone, Copy, Default)]
pub struct Progress {
    /// last scale value sent by SendData (the time of a transient)
    pub scale: f64,
    /// accepted points sent by SendData
    pub points: u64,
    pub background: bool,
}

fn lock<T>(mutex: &Mutex<T>) -> std::sync::MutexGuard<'_, T> {
    mutex.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// CALLBACKS

unsafe extern "C" fn on_char(text: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    if text.is_null() || user.is_null() {
        return 0;
    }
    let shared = &*(user as *const Shared);
    let text = CStr::from_ptr(text).to_string_lossy();
    let (stream, body) = if let Some(rest) = text.strip_prefix("stderr ") {
        (Stream::Err, rest)
    } else if let Some(rest) = text.strip_prefix("stdout ") {
        (Stream::Out, rest)
    } else {
        (Stream::Out, text.as_ref())
    };
    lock(&shared.lines).push((stream, body.trim_end().to_string()));
    0
}

unsafe extern "C" fn on_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn on_exit(status: c_int, _immediate: bool, quit: bool, _id: c_int, user: *mut c_void) -> c_int {
    if !user.is_null() {
        let shared = &*(user as *const Shared);
        *lock(&shared.exit) = Some(ExitNotice { status, quit });
    }
    0
}

unsafe extern "C" fn on_data(values: *mut VecValuesAll, _count: c_int, _id: c_int, user: *mut c_void) -> c_int {
    if values.is_null() || user.is_null() {
        return 0;
    }
    let shared = &*(user as *const Shared);
    let all = &*values;
    let mut progress = lock(&shared.progress);
    progress.points += 1;
    for k in 0..all.count.max(0) as usize {
        let value = *all.values.add(k);
        if !value.is_null() && (*value).is_scale {
            progress.scale = (*value).real;
        }
    }
    0
}

unsafe extern "C" fn on_init_data(_info: *mut c_void, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn on_background(running: bool, _id: c_int, user: *mut c_void) -> c_int {
    if !user.is_null() {
        let shared = &*(user as *const Shared);
        lock(&shared.progress).background = running;
    }
    0
}

// PROCESS-WIDE HAZARDS

extern "C" {
    fn signal(signum: c_int, handler: usize) -> usize;
    fn raise(signum: c_int) -> c_int;
    fn getuid() -> u32;
    fn getpwuid(uid: u32) -> *mut Passwd;
}

#[repr(C)]
struct Passwd {
    name: *mut c_char,
    password: *mut c_char,
    uid: u32,
    gid: u32,
    gecos: *mut c_char,
    home: *mut c_char,
    shell: *mut c_char,
}

const SIGINT: c_int = 2;
const SIG_DFL: usize = 0;

fn host_interrupt_handler() -> usize {
    static HOST: OnceLock<usize> = OnceLock::new();
    *HOST.get_or_init(|| unsafe {
        let previous = signal(SIGINT, SIG_DFL);
        signal(SIGINT, previous);
        previous
    })
}

/// ngspice installs its own SIGINT handler in ngSpice_Init and around every command,
/// which would swallow a Ctrl-C between runs. The host handler is put back after each call.
fn restore_interrupt() {
    unsafe {
        signal(SIGINT, host_interrupt_handler());
    }
}

/// Ends the process as a terminal interrupt would. Used when ngspice caught the
/// interrupt itself and stopped a run, so that nothing of that run is kept.
pub fn interrupt_process() -> ! {
    unsafe {
        signal(SIGINT, SIG_DFL);
        raise(SIGINT);
    }
    std::process::exit(130)
}

/// Init files that ngSpice_Init would read in every instance: .spiceinit in the working
/// folder, else in the home folder of the user. ngSpice_nospiceinit cannot switch this
/// off in ngspice 45, because it crashes when called before ngSpice_Init.
pub fn stray_init_files() -> Vec<PathBuf> {
    static PASSWD: Mutex<()> = Mutex::new(());
    let local = PathBuf::from(".spiceinit");
    if local.exists() {
        return vec![std::env::current_dir().map(|dir| dir.join(".spiceinit")).unwrap_or(local)];
    }
    let _guard = lock(&PASSWD);
    let home = unsafe {
        let entry = getpwuid(getuid());
        if entry.is_null() || (*entry).home.is_null() {
            return Vec::new();
        }
        PathBuf::from(CStr::from_ptr((*entry).home).to_string_lossy().into_owned())
    };
    let file = home.join(".spiceinit");
    if file.exists() {
        vec![file]
    } else {
        Vec::new()
    }
}

// INSTANCE

/// The OSDI models call libm (log, exp) without naming it as a dependency and expect
/// the host to have it in global scope. ngspice itself is loaded locally, so libm is
/// opened globally once here and never closed.
fn math_library() -> Result<()> {
    static MATH: OnceLock<Result<(), String>> = OnceLock::new();
    MATH.get_or_init(|| {
        let flags = libloading::os::unix::RTLD_NOW | libloading::os::unix::RTLD_GLOBAL;
        match unsafe { libloading::os::unix::Library::open(Some("libm.so.6"), flags) } {
            Ok(library) => {
                std::mem::forget(library);
                Ok(())
            }
            Err(error) => Err(format!("cannot load libm.so.6 for the OSDI models: {error}")),
        }
    })
    .clone()
    .map_err(|message| anyhow!(message))
}

/// A loaded copy of libngspice. Nothing in it may be shared with another instance,
/// because the library keeps the whole simulator in globals.
pub struct Instance {
    command_fn: CommandFn,
    circ_fn: CircFn,
    vec_info_fn: VecInfoFn,
    shared: Box<Shared>,
    pub banner: Vec<String>,
    library: Option<Library>,
}

impl Instance {
    /// Copies `library` into `folder` and loads the copy. `folder` must be new, so that
    /// no file a running instance has mapped is ever written again.
    pub fn load(library: &Path, folder: &Path) -> Result<Instance> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let copy = folder.join("libngspice.so");
        std::fs::copy(library, &copy)
            .with_context(|| format!("cannot copy libngspice {} to {}", library.display(), copy.display()))?;

        math_library()?;
        let flags = libloading::os::unix::RTLD_NOW | libloading::os::unix::RTLD_LOCAL;
        let handle = unsafe { libloading::os::unix::Library::open(Some(&copy), flags) }
            .with_context(|| format!("cannot load {}", copy.display()))?;
        let library = Library::from(handle);

        let symbol = |name: &str| -> Result<*const c_void> {
            let symbol: libloading::Symbol<*const c_void> = unsafe { library.get(name.as_bytes()) }
                .with_context(|| format!("{} has no symbol {}", copy.display(), name))?;
            Ok(*symbol)
        };
        let init_fn: InitFn = unsafe { std::mem::transmute(symbol("ngSpice_Init")?) };
        let command_fn: CommandFn = unsafe { std::mem::transmute(symbol("ngSpice_Command")?) };
        let circ_fn: CircFn = unsafe { std::mem::transmute(symbol("ngSpice_Circ")?) };
        let vec_info_fn: VecInfoFn = unsafe { std::mem::transmute(symbol("ngGet_Vec_Info")?) };

        host_interrupt_handler();
        let shared = Box::new(Shared::default());
        let user = &*shared as *const Shared as *mut c_void;

        // The system spinit runs here and loads the XSPICE code models from one shared
        // path, so their globals point at whichever instance loaded them last. Decks
        // must therefore use no code model devices.
        let status = unsafe {
            init_fn(
                Some(on_char),
                Some(on_stat),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_background),
                user,
            )
        };
        restore_interrupt();
        let mut instance = Instance {
            command_fn,
            circ_fn,
            vec_info_fn,
            shared,
            banner: Vec::new(),
            library: Some(library),
        };
        instance.banner = instance.take_lines().into_iter().map(|(_, line)| line).collect();
        if status != 0 {
            bail!("ngSpice_Init returned {status} for {}", copy.display());
        }
        Ok(instance)
    }

    /// Version from the banner printed by ngSpice_Init, for example "ngspice-45"
    pub fn version(&self) -> Result<String> {
        self.banner
            .iter()
            .find_map(|line| {
                let text = line.trim_start_matches('*').trim();
                text.split_whitespace().next().filter(|word| word.starts_with("ngspice-")).map(str::to_string)
            })
            .ok_or_else(|| anyhow!("no version in the libngspice banner: {:?}", self.banner))
    }

    /// Runs one command in the calling thread. Returns false when ngspice jumped out
    /// of it, which it does after a controlled exit.
    pub fn command(&mut self, command: &str) -> Result<bool> {
        let text = CString::new(command).map_err(|_| anyhow!("command holds a NUL byte: {command:?}"))?;
        let status = unsafe { (self.command_fn)(text.as_ptr() as *mut c_char) };
        restore_interrupt();
        Ok(status == 0)
    }

    /// Sends a circuit line by line. Returns false when ngspice jumped out of the parser.
    pub fn circuit(&mut self, lines: &[String]) -> Result<bool> {
        let owned: Vec<CString> = lines
            .iter()
            .map(|line| CString::new(line.as_str()).map_err(|_| anyhow!("deck line holds a NUL byte: {line:?}")))
            .collect::<Result<_>>()?;
        let mut pointers: Vec<*mut c_char> = owned.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(ptr::null_mut());
        let status = unsafe { (self.circ_fn)(pointers.as_mut_ptr()) };
        restore_interrupt();
        Ok(status == 0)
    }

    /// A real vector of the current plot, copied out; None when ngspice has no such vector
    pub fn vector(&mut self, name: &str) -> Result<Option<Vec<f64>>> {
        let text = CString::new(name).map_err(|_| anyhow!("vector name holds a NUL byte: {name:?}"))?;
        let info = unsafe { (self.vec_info_fn)(text.as_ptr() as *mut c_char) };
        if info.is_null() {
            return Ok(None);
        }
        let info = unsafe { &*info };
        if info.real.is_null() {
            bail!("vector {name} is not real");
        }
        let length = info.length.max(0) as usize;
        Ok(Some(unsafe { std::slice::from_raw_parts(info.real, length) }.to_vec()))
    }

    pub fn take_lines(&mut self) -> Vec<(Stream, String)> {
        std::mem::take(&mut *lock(&self.shared.lines))
    }

    pub fn exit_notice(&self) -> Option<ExitNotice> {
        *lock(&self.shared.exit)
    }

    pub fn take_progress(&mut self) -> Progress {
        std::mem::take(&mut *lock(&self.shared.progress))
    }
}

impl Drop for Instance {
    fn drop(&mut self) {
        // Unload before the callback state goes, so no callback can see freed memory.
        if let Some(library) = self.library.take() {
            let _ = library.close();
        }
        restore_interrupt();
    }
}

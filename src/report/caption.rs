use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// The caption of every picture: the commit of the working copy and the command of this run
pub fn of_this_run() -> String {
    let folder = std::env::current_dir().unwrap_or_else(|_| PathBuf::from("."));
    text(&command_line(std::env::args()), commit("git", &folder).as_deref())
}

/// Commit first, so that a command too long for the picture never hides it
pub fn text(command: &str, commit: Option<&str>) -> String {
    format!("commit {}, {command}", commit.unwrap_or("unknown"))
}

/// The program by its file name alone, then the arguments, each quoted where it holds a blank
pub fn command_line(args: impl IntoIterator<Item = String>) -> String {
    let mut words = Vec::new();
    for (k, arg) in args.into_iter().enumerate() {
        let word = if k == 0 { Path::new(&arg).file_name().map_or(arg.clone(), |name| name.to_string_lossy().into_owned()) } else { arg };
        if word.is_empty() || word.chars().any(char::is_whitespace) {
            words.push(format!("'{word}'"));
        } else {
            words.push(word);
        }
    }
    words.join(" ")
}

/// Short hash of HEAD in `folder`, marked when tracked files differ from it. None when git cannot
/// be run or the folder is not in a repository.
pub fn commit(git: &str, folder: &Path) -> Option<String> {
    let run = |args: &[&str]| Command::new(git).arg("-C").arg(folder).args(args).stdin(Stdio::null()).stderr(Stdio::null()).output().ok().filter(|o| o.status.success());

    let head = run(&["rev-parse", "--short", "HEAD"])?;
    let hash = String::from_utf8(head.stdout).ok()?.trim().to_string();
    if hash.is_empty() || !hash.chars().all(|c| c.is_ascii_hexdigit()) {
        return None;
    }
    let changed = run(&["status", "--porcelain", "--untracked-files=no"]).is_some_and(|o| !o.stdout.is_empty());
    Some(if changed { format!("{hash} with local changes") } else { hash })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn strings(words: &[&str]) -> Vec<String> {
        words.iter().map(|w| w.to_string()).collect()
    }

    #[test]
    fn text_with_and_without_a_commit() {
        let command = "necrun compare sg13g2_dlhq_1 --tau 1ps,8ps";
        assert_eq!(text(command, Some("c4950b2")), "commit c4950b2, necrun compare sg13g2_dlhq_1 --tau 1ps,8ps");
        assert_eq!(text(command, None), "commit unknown, necrun compare sg13g2_dlhq_1 --tau 1ps,8ps");
    }

    #[test]
    fn command_by_program_name() {
        let program = Path::new("build").join("target").join("release").join("necrun");
        let args = [program.to_string_lossy().into_owned(), "kit-compare".into(), "reference tt.csv".into(), "".into()];
        assert_eq!(command_line(args), "necrun kit-compare 'reference tt.csv' ''");
        assert_eq!(command_line(strings(&["necrun", "contour", "sg13g2_dfrbp_1", "--plain"])), "necrun contour sg13g2_dfrbp_1 --plain");
        assert_eq!(command_line(Vec::new()), "");
    }

    #[test]
    fn commit_of_this_repository() {
        let hash = commit("git", Path::new(env!("CARGO_MANIFEST_DIR"))).expect("the crate is built inside its repository");
        let short = hash.split(' ').next().unwrap();
        assert!(short.len() >= 7 && short.chars().all(|c| c.is_ascii_hexdigit()), "{hash}");
        assert!(of_this_run().starts_with(&format!("commit {short}")), "{}", of_this_run());
    }

    #[test]
    fn commit_unknown_without_git_or_repository() {
        assert_eq!(commit("nokit-no-such-git", Path::new(env!("CARGO_MANIFEST_DIR"))), None);

        let outside = std::env::temp_dir().join(format!("necrun-caption-{}", std::process::id()));
        std::fs::create_dir_all(&outside).unwrap();
        let found = commit("git", &outside);
        std::fs::remove_dir_all(&outside).unwrap();
        assert_eq!(found, None);
        assert!(text("necrun compare", found.as_deref()).starts_with("commit unknown, "));
    }
}

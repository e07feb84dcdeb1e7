use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("build/test-scratch/scripts").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn run(script: &str, args: &[&str]) -> (bool, String) {
    let out = Command::new("bash").arg(root().join("tests").join(script)).args(args).output().unwrap();
    (out.status.success(), format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)))
}

#[test]
fn budget_at_and_past_the_limit() {
    let dir = scratch("budget");
    let file = dir.join("transients.txt");
    std::fs::write(&file, "sg13g2_dfrbp_1 tt crunched 2000\nsg13g2_dlhq_1 tt crunched 1000\n").unwrap();
    let (ok, text) = run("transient_budget.sh", &[file.to_str().unwrap(), "3000"]);
    assert!(ok, "{text}");
    assert!(text.contains("transients: 3000"), "{text}");

    std::fs::write(&file, "sg13g2_dfrbp_1 tt crunched 2001\nsg13g2_dlhq_1 tt crunched 1000\n").unwrap();
    let (ok, text) = run("transient_budget.sh", &[file.to_str().unwrap(), "3000"]);
    assert!(!ok, "{text}");
}

#[test]
fn budget_fails_on_missing_or_garbled_counts() {
    let dir = scratch("budget-bad");
    let (ok, _) = run("transient_budget.sh", &[dir.join("none.txt").to_str().unwrap(), "3000"]);
    assert!(!ok);
    let file = dir.join("garbled.txt");
    std::fs::write(&file, "sg13g2_dfrbp_1 tt crunched many\n").unwrap();
    let (ok, text) = run("transient_budget.sh", &[file.to_str().unwrap(), "3000"]);
    assert!(!ok, "{text}");
    std::fs::write(&file, "sg13g2_dfrbp_1 tt 12\n").unwrap();
    let (ok, text) = run("transient_budget.sh", &[file.to_str().unwrap(), "3000"]);
    assert!(!ok, "{text}");
}

#[test]
fn pending_gate_rows_fail() {
    let dir = scratch("pending");
    let file = dir.join("pending");
    std::fs::write(&file, "# list\nspec:cell:sg13g2_dlhq_1  not built yet\n").unwrap();
    let (ok, text) = run("pending_gates.sh", &[file.to_str().unwrap()]);
    assert!(ok, "{text}");

    for gate in ["gate:offgrid:sg13g2_dfrbp_1  worst 2.4 ps", "necrun:reference  median 11 %", "necrun:goals:kit_median_error_tt_constraints_pct  12 %"] {
        std::fs::write(&file, format!("spec:cell:sg13g2_dlhq_1  not built yet\n{gate}\n")).unwrap();
        let (ok, text) = run("pending_gates.sh", &[file.to_str().unwrap()]);
        assert!(!ok, "{gate}: {text}");
    }
}

#[test]
fn pending_needs_a_reason_and_a_file() {
    let dir = scratch("pending-bad");
    let (ok, _) = run("pending_gates.sh", &[dir.join("none").to_str().unwrap()]);
    assert!(!ok);
    let file = dir.join("pending");
    std::fs::write(&file, "spec:cell:sg13g2_dlhq_1\n").unwrap();
    let (ok, text) = run("pending_gates.sh", &[file.to_str().unwrap()]);
    assert!(!ok, "{text}");
}

//! Test helpers

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(format!("{name}.toml"))
}

/// A fresh output folder for one test.
pub fn scratch(test: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("tuspa-test-{}-{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Run `tuspa build` from the project's root.
pub fn build(kit: &str, out: &Path, files: &[PathBuf]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tuspa"))
        .current_dir(root())
        .args(["build", "--kit", kit, "--out"])
        .arg(out)
        .args(files)
        .output()
        .expect("tuspa runs")
}

/// Every file under a folder.
#[allow(dead_code)]
pub fn files_under(dir: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = std::fs::read_dir(dir) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                found.extend(files_under(&path));
            } else {
                found.push(path);
            }
        }
    }
    found
}

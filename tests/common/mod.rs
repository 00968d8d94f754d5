//! Test helpers

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary};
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

/// Build cases with the command; return (exit ok, stderr, files written, output folder).
#[allow(dead_code)]
pub fn run(test: &str, cases: &[&str], kit: &str) -> (bool, String, usize, PathBuf) {
    let out = scratch(test);
    let files: Vec<_> = cases.iter().map(|c| case(c)).collect();
    let result = build(kit, &out, &files);
    let written = files_under(&out).len();
    (result.status.success(), String::from_utf8_lossy(&result.stderr).to_string(), written, out)
}

/// Expect a refusal that names `words` and writes nothing.
#[allow(dead_code)]
pub fn refused(test: &str, cases: &[&str], kit: &str, words: &str) {
    eprintln!("refused: {test}: expect '{words}'");
    let (ok, stderr, written, out) = run(test, cases, kit);
    let _ = std::fs::remove_dir_all(&out);
    assert!(!ok, "{test}: built, but should be refused");
    assert!(stderr.contains(words), "{test}: message '{stderr}' lacks '{words}'");
    assert_eq!(written, 0, "{test}: {written} files were written after a refusal");
}

/// Expect GDS, SPICE and LEF for each case.
#[allow(dead_code)]
pub fn accepted(test: &str, cases: &[&str]) {
    eprintln!("accepted: {test}: expect a build");
    let (ok, stderr, written, out) = run(test, cases, "sky130");
    let _ = std::fs::remove_dir_all(&out);
    assert!(ok, "{test}: refused: {stderr}");
    assert_eq!(written, 3 * cases.len(), "{test}: GDS, SPICE and LEF for each cell");
}

/// Drawn layers and text labels of a one-cell GDS file, after checking the cell's name.
#[allow(dead_code)]
pub fn gds_layers_and_labels(path: &Path, cell: &str) -> (BTreeSet<(i16, i16)>, Vec<(String, i16, i16)>) {
    let lib = GdsLibrary::open(path).unwrap();
    assert_eq!(lib.structs.len(), 1, "one cell in {}", path.display());
    assert_eq!(lib.structs[0].name, cell);
    let mut layers = BTreeSet::new();
    let mut labels = Vec::new();
    for elem in &lib.structs[0].elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                layers.insert((b.layer, b.datatype));
            }
            GdsElement::GdsTextElem(t) => labels.push((t.string.clone(), t.layer, t.texttype)),
            _ => {}
        }
    }
    (layers, labels)
}

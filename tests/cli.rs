// -----------------------------------------------------------------------------
// tests/cli.rs   The lisma command and its netlist output
// -----------------------------------------------------------------------------

use std::fs;
use std::path::PathBuf;
use std::process::Command;

fn lisma() -> Command {
    Command::new(env!("CARGO_BIN_EXE_lisma"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

// ---- Netlist ----------------------------------------------------------------

#[test]
fn netlist_matches_expected() {
    let out = scratch("netlist");
    let status = lisma().args(["build", "mirror_n_load", "--out"]).arg(&out).status().unwrap();
    assert!(status.success());
    let built = fs::read_to_string(out.join("spice/mirror_n_load.spice")).unwrap();
    let expected: String = fs::read_to_string("tests/cases/mirror_n_load.spice")
        .unwrap()
        .lines()
        .filter(|l| !l.starts_with("**"))
        .map(|l| format!("{l}\n"))
        .collect();
    assert_eq!(built, expected);
    // only the named cell is written
    assert!(!out.join("spice/mirror_p_bias.spice").exists());
}

// ---- Failures ---------------------------------------------------------------

#[test]
fn unknown_cell_fails() {
    let out = scratch("unknown");
    let result = lisma().args(["build", "no_such_cell", "--out"]).arg(&out).output().unwrap();
    assert!(!result.status.success());
    let message = String::from_utf8_lossy(&result.stderr);
    assert_eq!(message.lines().count(), 1, "{message}");
    assert!(message.contains("no_such_cell"));
}

#[test]
fn invalid_parameter_writes_nothing_for_that_cell() {
    let out = scratch("invalid");
    let cells = out.join("cells.toml");
    fs::write(
        &cells,
        "kit = \"sky130A\"\n\
         [[cell]]\nname = \"good\"\nprimitive = \"mirror\"\ndevice = \"nfet_01v8\"\nw = 1.0\nl = 0.5\nfingers = 2\nratio = [1, 2]\n\
         [[cell]]\nname = \"bad\"\nprimitive = \"mirror\"\ndevice = \"nfet_01v8\"\nw = 0.3\nl = 0.5\nfingers = 2\nratio = [1, 1]\n",
    )
    .unwrap();
    let result = lisma().arg("build").arg("--cells").arg(&cells).arg("--out").arg(&out).output().unwrap();
    assert!(!result.status.success());
    let message = String::from_utf8_lossy(&result.stderr);
    assert!(message.contains("cell bad: parameter w"), "{message}");
    assert!(!out.join("gds/bad.gds").exists());
    assert!(!out.join("spice/bad.spice").exists());
    assert!(!out.join("lef/bad.lef").exists());
    assert!(out.join("gds/good.gds").exists());
}

#[test]
fn malformed_cells_file_fails() {
    let out = scratch("malformed");
    let cells = out.join("cells.toml");
    fs::write(&cells, "kit = \"sky130A\"\n[[cell]\nname = \"x\"\n").unwrap();
    let result = lisma().arg("list").arg("--cells").arg(&cells).output().unwrap();
    assert!(!result.status.success());
    fs::write(&cells, "kit = \"nokit\"\ncell = []\n").unwrap();
    let result = lisma().arg("list").arg("--cells").arg(&cells).output().unwrap();
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("nokit"));
}

#[test]
fn list_names_every_cell() {
    let result = lisma().arg("list").output().unwrap();
    assert!(result.status.success());
    let text = String::from_utf8_lossy(&result.stdout);
    for name in ["mirror_n_load", "mirror_p_bias", "mirror_lvt_x4"] {
        assert!(text.contains(name));
    }
}

// ---- Reproducible views -----------------------------------------------------

#[test]
fn two_builds_write_identical_files() {
    let first = scratch("build_first");
    let second = scratch("build_second");
    for out in [&first, &second] {
        let result = lisma().args(["build", "mirror_n_load", "cap_2x2", "--out"]).arg(out).output().unwrap();
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        std::thread::sleep(std::time::Duration::from_millis(1100));
    }
    for file in ["gds/mirror_n_load.gds", "gds/cap_2x2.gds", "lef/cap_2x2.lef", "spice/cap_2x2.spice"] {
        let a = fs::read(first.join(file)).unwrap();
        let b = fs::read(second.join(file)).unwrap();
        assert!(a == b, "{file} differs between two builds");
    }
}

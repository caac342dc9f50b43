// -----------------------------------------------------------------------------
// tests/lef.rs   LEF text: the MACRO line of every cell
// -----------------------------------------------------------------------------

mod common;

use common::all_cells_toml;
use lisma::lef;

// ---- MACRO line -------------------------------------------------------------

#[test]
fn macro_line_has_no_semicolon() {
    for cell in all_cells_toml() {
        let written = lef::text(&cell).unwrap();
        let macro_lines: Vec<&str> = written.lines().filter(|l| l.trim_start().starts_with("MACRO")).collect();
        assert_eq!(macro_lines, vec![format!("MACRO {}", cell.name).as_str()], "{}", cell.name);
        assert!(written.contains(&format!("END {}", cell.name)), "{}: no END line", cell.name);
    }
}

// -----------------------------------------------------------------------------
// tests/lef.rs   LEF text: the MACRO line of every cell
// -----------------------------------------------------------------------------

use lisma::config;
use lisma::lef;

// ---- MACRO line -------------------------------------------------------------

#[test]
fn macro_line_has_no_semicolon() {
    let text = std::fs::read_to_string("cells.toml").unwrap();
    let config = config::parse(&text).unwrap();
    for entry in &config.cell {
        let cell = config::build(entry).unwrap();
        let written = lef::text(&cell).unwrap();
        let macro_lines: Vec<&str> = written.lines().filter(|l| l.trim_start().starts_with("MACRO")).collect();
        assert_eq!(macro_lines, vec![format!("MACRO {}", cell.name).as_str()], "{}", cell.name);
        assert!(written.contains(&format!("END {}", cell.name)), "{}: no END line", cell.name);
    }
}

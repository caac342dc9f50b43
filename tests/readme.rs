// -----------------------------------------------------------------------------
// tests/readme.rs   README example equal to the crate's doc example
// -----------------------------------------------------------------------------

use std::fs;
use std::path::Path;

const FENCE_OPEN:  &str = "```rust";
const FENCE_CLOSE: &str = "```";

/// Lines of the one ```rust block in the text, or a failed test.
fn rust_block(source: &str, lines: &[String]) -> Vec<String> {
    let opens: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.trim_end() == FENCE_OPEN).map(|(i, _)| i).collect();
    assert_eq!(opens.len(), 1, "{source} holds {} ```rust blocks, not one", opens.len());
    let body = &lines[opens[0] + 1..];
    let close = body.iter().position(|l| l.trim_end() == FENCE_CLOSE);
    let close = close.unwrap_or_else(|| panic!("{source}: the ```rust block is not closed"));
    body[..close].to_vec()
}

fn read(path: &str) -> String {
    let full = Path::new(env!("CARGO_MANIFEST_DIR")).join(path);
    fs::read_to_string(&full).unwrap_or_else(|e| panic!("{}: {e}", full.display()))
}

// ---- Example ----------------------------------------------------------------

#[test]
fn readme_example_equals_crate_example() {
    let readme: Vec<String> = read("README.md").lines().map(str::to_string).collect();

    // Crate docs without their //! prefix
    let crate_docs: Vec<String> = read("src/lib.rs")
        .lines()
        .filter_map(|line| line.strip_prefix("//!"))
        .map(|line| line.strip_prefix(' ').unwrap_or(line).to_string())
        .collect();

    let from_readme = rust_block("README.md", &readme);
    let from_crate = rust_block("src/lib.rs", &crate_docs);
    assert!(!from_crate.is_empty(), "the crate's example is empty");
    assert_eq!(from_readme, from_crate, "the README's example differs from the crate's doc example");
}

// -----------------------------------------------------------------------------
// main.rs   The lisma command: build, list and bench
// -----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use lisma::config::{self, Config};

const USAGE: &str = "usage: lisma build [CELL ...] | lisma list | lisma bench  (options: --cells FILE, --out DIR)";

struct Options {
    command: String,
    cells:   PathBuf,
    out:     PathBuf,
    names:   Vec<String>,
}

fn options() -> Result<Options, String> {
    let mut args = std::env::args().skip(1);
    let command = args.next().ok_or(USAGE)?;
    let mut options = Options { command, cells: "cells.toml".into(), out: "build".into(), names: Vec::new() };
    while let Some(arg) = args.next() {
        match arg.as_str() {
            "--cells" => options.cells = args.next().ok_or(USAGE)?.into(),
            "--out" => options.out = args.next().ok_or(USAGE)?.into(),
            _ if arg.starts_with("--") => return Err(format!("unknown option {arg}; {USAGE}")),
            _ => options.names.push(arg),
        }
    }
    Ok(options)
}

fn load(path: &Path) -> Result<Config, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    config::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

// ---- Build ------------------------------------------------------------------

/// Builds the named cells, or all; a failed cell writes nothing.
fn build(options: &Options, config: &Config) -> Result<usize, String> {
    for name in &options.names {
        if !config.cell.iter().any(|c| &c.name == name) {
            return Err(format!("cell {name}: not in {}", options.cells.display()));
        }
    }
    for folder in ["gds", "spice", "lef", "report"] {
        fs::create_dir_all(options.out.join(folder)).map_err(|e| e.to_string())?;
    }
    let mut shapes = 0;
    let mut failed = 0;
    for entry in &config.cell {
        if !options.names.is_empty() && !options.names.contains(&entry.name) {
            continue;
        }
        let cell = match config::build_cell(config, entry) {
            Ok(cell) => cell,
            Err(e) => {
                eprintln!("cell {}: {e}", entry.name);
                failed += 1;
                continue;
            }
        };
        let name = &cell.name;
        lisma::gds::write(&cell, &options.out.join(format!("gds/{name}.gds")))?;
        lisma::lef::write(&cell, &options.out.join(format!("lef/{name}.lef")))?;
        fs::write(options.out.join(format!("spice/{name}.spice")), cell.spice()).map_err(|e| e.to_string())?;
        let mut report = format!("cell {name}\nshapes {}\n", cell.shapes.len());
        for (key, value) in &cell.figures {
            report.push_str(&format!("{key} {value}\n"));
        }
        fs::write(options.out.join(format!("report/{name}.txt")), report).map_err(|e| e.to_string())?;
        shapes += cell.shapes.len();
    }
    if failed > 0 {
        return Err(format!("{failed} cell(s) failed"));
    }
    Ok(shapes)
}

fn main() -> ExitCode {
    let result = options().and_then(|options| {
        let config = load(&options.cells)?;
        match options.command.as_str() {
            "list" => {
                for entry in &config.cell {
                    println!("{:<24} {}", entry.name, config::kind(entry));
                }
                Ok(())
            }
            "build" => build(&options, &config).map(|_| ()),
            "bench" => {
                let start = Instant::now();
                let shapes = build(&options, &config)?;
                let seconds = start.elapsed().as_secs_f64();
                println!("built {} cells, {shapes} shapes written, in {seconds:.3} s", config.cell.len());
                Ok(())
            }
            other => Err(format!("unknown command {other}; {USAGE}")),
        }
    });
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("lisma: {message}");
            ExitCode::FAILURE
        }
    }
}

// -----------------------------------------------------------------------------
// examples/sweep.rs   Builds the mirror, pair and cascode sweeps for DRC and LVS
// -----------------------------------------------------------------------------

#[path = "../tests/common/sweep.rs"]
mod sweep;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use lisma::cell::Cell;
use lisma::config::normalise;
use lisma::prim::diffpair::diffpair;
use lisma::prim::mirror::mirror;
use lisma::Error;

/// Cells built and cases refused by name, of one sweep.
#[derive(Default)]
struct Tally {
    built:   Vec<String>,
    refused: Vec<String>,
}

fn write(cell: &mut Cell, out: &Path) -> Result<(), String> {
    normalise(cell);
    lisma::gds::write(cell, &out.join(format!("gds/{}.gds", cell.name)))?;
    fs::write(out.join(format!("spice/{}.spice", cell.name)), cell.spice()).map_err(|e| e.to_string())
}

fn run<P>(cases: Vec<P>, name: impl Fn(&P) -> String, draw: impl Fn(&P) -> Result<Cell, Error>, out: &Path) -> Result<Tally, String> {
    let mut tally = Tally::default();
    for case in &cases {
        match draw(case) {
            Ok(mut cell) => {
                write(&mut cell, out)?;
                tally.built.push(cell.name.clone());
            }
            Err(e) => tally.refused.push(format!("{}: {e}", name(case))),
        }
    }
    Ok(tally)
}

/// Families of the sweep, all of them by default.
const FAMILIES: [&str; 3] = ["mirror", "pair", "cascode"];

fn main() -> ExitCode {
    // folder, then the families to build
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let out = PathBuf::from(arguments.first().cloned().unwrap_or_else(|| "build/sweep".to_string()));
    let chosen: Vec<&str> = if arguments.len() > 1 { arguments[1..].iter().map(String::as_str).collect() } else { FAMILIES.to_vec() };
    let result = (|| -> Result<(), String> {
        if let Some(unknown) = chosen.iter().find(|f| !FAMILIES.contains(f)) {
            return Err(format!("no family {unknown}; the families are {}", FAMILIES.join(", ")));
        }
        for folder in ["gds", "spice"] {
            fs::create_dir_all(out.join(folder)).map_err(|e| e.to_string())?;
        }
        let wanted = |family: &str| chosen.contains(&family);
        let mirrors = if wanted("mirror") { run(sweep::mirror_cases().into_iter().chain(sweep::mirror_wide_cases()).collect(), |p| p.name.clone(), mirror, &out)? } else { Tally::default() };
        let pairs = if wanted("pair") { run(sweep::pair_cases().into_iter().chain(sweep::pair_wide_cases()).collect(), |p| p.name.clone(), diffpair, &out)? } else { Tally::default() };
        let cascodes = if wanted("cascode") { run(sweep::cascode_cases(), |p| p.name.clone(), mirror, &out)? } else { Tally::default() };

        // configuration of every built cell, for signoff run --only drc,lvs
        let cells: Vec<String> = mirrors.built.iter().chain(&pairs.built).chain(&cascodes.built).map(|name| format!("\"{name}\"")).collect();
        let folder = out.display();
        let config = format!(
            "# Written by examples/sweep.rs for make sweep, and not committed.\n\
             include = \"signoff/primitives.limits.toml\"\n\
             name    = \"sweep\"\n\n\
             [library]\n\
             cells     = [{}]\n\
             layout    = \"{folder}/gds/{{cell}}.gds\"\n\
             schematic = \"{folder}/spice/{{cell}}.spice\"\n",
            cells.join(", ")
        );
        fs::write(out.join("sweep.toml"), config).map_err(|e| e.to_string())?;

        for (label, tally) in [("mirror", &mirrors), ("pair", &pairs), ("cascode", &cascodes)] {
            if !wanted(label) {
                continue;
            }
            for line in &tally.refused {
                println!("refused {line}");
            }
            println!("{label} sweep: {} cases, {} built, {} refused", tally.built.len() + tally.refused.len(), tally.built.len(), tally.refused.len());
        }
        Ok(())
    })();
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("sweep: {message}");
            ExitCode::FAILURE
        }
    }
}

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

fn main() -> ExitCode {
    let out = PathBuf::from(std::env::args().nth(1).unwrap_or_else(|| "build/sweep".to_string()));
    // families after the folder, such as `pair`, narrow the sweep; none means all
    let families: Vec<String> = std::env::args().skip(2).collect();
    let wanted = |family: &str| families.is_empty() || families.iter().any(|f| f == family);
    let result = (|| -> Result<(), String> {
        for folder in ["gds", "spice"] {
            fs::create_dir_all(out.join(folder)).map_err(|e| e.to_string())?;
        }
        let mirror_cases = if wanted("mirror") { sweep::mirror_cases() } else { Vec::new() };
        let pair_cases = if wanted("pair") { sweep::pair_cases().into_iter().chain(sweep::pair_wide_cases()).collect() } else { Vec::new() };
        let cascode_cases = if wanted("cascode") { sweep::cascode_cases() } else { Vec::new() };
        let mirrors = run(mirror_cases, |p| p.name.clone(), mirror, &out)?;
        let pairs = run(pair_cases, |p| p.name.clone(), diffpair, &out)?;
        let cascodes = run(cascode_cases, |p| p.name.clone(), mirror, &out)?;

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

        for (label, tally) in [("mirror", &mirrors), ("pair", &pairs), ("cascode", &cascodes)].into_iter().filter(|(label, _)| wanted(label)) {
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

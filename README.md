# Lisma

Lisma is a Rust library of parameterised analog layout primitives for sky130A. Its primitives are the current mirror with a cascode form, the common-centroid differential pair, the cap_mim_m3_1 unit array, the switch array in nfet_01v8_lvt or nfet_01v8, and the guard ring with its tap strap. Two error amplifiers for the regulation loop of an indoor-photovoltaic power management unit are built only from them, miller_amp, a two-stage Miller amplifier, and folded_amp, a folded cascode. Three writers emit every cell from one description, as GDS through gds21, as LEF through lef21 and as a SPICE subcircuit from the crate's own netlister.

The machine's `signoff` command signs off each configuration in signoff/, one for the primitives and one for each amplifier, with DRC, extraction, LVS and the testbenches, the amplifiers on their extracted netlists. Only a last line of SIGNOFF PASS from `signoff run` means that a configuration is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which CI prints. No release is cut while that list holds a row.

A fresh machine needs two commands, which CI runs in this order. The first builds every cell of cells.toml into build/gds, build/spice and build/lef.

    make cells

The second runs the tests, the sign-off of every configuration and the hand checks.

    make test signoff hand

The first `make test` makes a Python environment in .venv and installs pytest there from PyPI, because the system Python refuses pip installs.

## 1. Results after extraction

The table below gives each row of the specification with its worst figure over the eight corners after extraction in both amplifiers, and the corner that gave it. The miller_amp column is run L2 of the datasheet *Lisma miller_amp: two-stage Miller error amplifier*, section 7, `signoff run signoff/miller.toml` on commit 94af833, offset included. The folded_amp column is run L5 of the datasheet *Lisma folded_amp: folded-cascode error amplifier*, section 6, `signoff run signoff/folded.toml` on commit 95ea3e2, sizing attempt F14 in its present layout. Both runs ended in SIGNOFF PASS.

A binding row gates the sign-off, and a stretch row is printed and gates nothing. In miller_amp every row but input_noise, cmrr and area is binding, and in folded_amp supply_current alone is binding, as the column Kind marks. The limits are those of the locked specifications, signoff/miller.limits.toml and signoff/folded.limits.toml. The offset of miller_amp is the end of the three-sigma band over 40 fixed-seed mismatch samples farther from zero over the eight corners, and that of folded_amp is the band itself at tt.

| Row | Limit | Kind | miller_amp, run L2 | folded_amp, run L5 |
|---|---|---|---|---|
| dc_gain | at least 60 dB | binding in miller_amp, stretch in folded_amp | 79.76 dB at ff_hot_low, met | 65.67 dB at ss_hot, met |
| ugbw | at least 5 MHz | binding in miller_amp, stretch in folded_amp | 6.10 MHz at ss_hot, met | 5.712 MHz at ss_hot, met |
| phase_margin | at least 55 deg | binding in miller_amp, stretch in folded_amp | 60.92 deg at ff_cold, met | 56.71 deg at ss_hot, met |
| supply_current | at most 100 uA | binding in both | 82.98 uA at ff_hot, met | 45.92 uA at ff_hot, met |
| psrr | at least 50 dB | binding in miller_amp, stretch in folded_amp | 66.87 dB at ss_cold, met | 68.23 dB at ss_cold, met |
| gain_cm_low | at least 60 dB | binding in miller_amp, stretch in folded_amp | 76.22 dB at ff_hot_low, met | 60.43 dB at ff_hot, met |
| gain_cm_high | at least 60 dB | binding in miller_amp, stretch in folded_amp | 80.91 dB at ff_hot_low, met | 66.50 dB at ss_hot, met |
| ugbw_cm_low | at least 5 MHz | binding in miller_amp, stretch in folded_amp | 6.08 MHz at ss_hot, met | 5.613 MHz at ss_hot, met |
| ugbw_cm_high | at least 5 MHz | binding in miller_amp, stretch in folded_amp | 6.09 MHz at ss_hot, met | 5.717 MHz at ss_hot, met |
| psrr_cm_high | at least 50 dB | binding in miller_amp, stretch in folded_amp | 55.51 dB at ss_cold, met | 66.77 dB at ss_cold, met |
| offset | -6 to 6 mV, mean plus and minus three sigma | binding in miller_amp, stretch in folded_amp | -4.21 mV at ff_hot_low, met | -3.61 to 4.05 mV at tt, met |
| input_noise | at most 50 nV/rtHz | stretch in both | 88.88 nV/rtHz at ss_hot, missed | 64.34 nV/rtHz at ss_hot, missed |
| cmrr | at least 70 dB | stretch in both | 66.29 dB at ss_cold, missed | 101.94 dB at ff_hot, met |
| area | at most 5000 um2 | stretch in both | 4866.2 um2, bounding box, met | 12455 um2, bounding box, missed |

Every binding row holds in both blocks. The margins hold with INP driven from a low-impedance source, as every bench drives it. With INP driven through 10 kohm the follower's margin falls below the specification's 55 deg in both blocks. Two stretch rows of each block are missed, input_noise and cmrr in miller_amp and input_noise and area in folded_amp, and each stands in signoff/pending as a row stretch:miller:ROW or stretch:folded:ROW. The folded rows there give the figures of run L5. The datasheet *Lisma miller_amp: two-stage Miller error amplifier*, section 14, and the datasheet *Lisma folded_amp: folded-cascode error amplifier*, section 6.2, give their causes. Both datasheets also give every row at every corner beside its figure on the schematic.

## 2. Layout

The pictures below show the built layouts in the kit's KLayout layer colours, with only each cell's own port labels drawn.

### 2.1 miller_amp

The NMOS band with the IBIAS mirror, the load and the driver sits on the VSS rail along the bottom edge, and the PMOS bias mirror runs under the VDD rail along the top edge. The input pair stands over the load, and Cc, nine MIM units turned by 180 degrees, stands right of the pair and over the driver.

![Layout of miller_amp](doc/miller_amp_layout.png)

`make picture` made this picture in run P1 of the datasheet *Lisma miller_amp: two-stage Miller error amplifier*, section 17.

### 2.2 folded_amp

The lower band on the VSS rail holds the IBIAS mirror at the left end and the cascode sinks across the rest, drawn in two row pairs with a tap strap between them. The upper band holds the input pair in one row in its own well near the input ports at the left, and the PMOS bias mirror and the PMOS cascode load under the VDD rail along the top edge. The two bands are of about equal width, 180.12 um below and 156.96 um above, in a cell of 180.12 by 69.15 um.

![Layout of folded_amp](doc/folded_amp_layout.png)

`make picture PICTURE_CELL=folded_amp PICTURE_WIDTH=1200` made this picture in run P3 on commit 95ea3e2, as the datasheet *Lisma folded_amp: folded-cascode error amplifier*, section 4.1, gives.

## 3. Make targets

The table below gives what each make target does. The targets wiring and sweep are studies outside CI.

| Target | What it does |
|---|---|
| cells | builds the `lisma` command and writes every cell of cells.toml into build/gds, build/spice and build/lef |
| views | copies the built LEF into lef/, where the views are committed |
| xschem | netlists the amplifier schematics of xschem/ into build/xschem with the kit's xschemrc |
| check | runs the guard-ring check on every built MOS cell and the ratio check on mirror_p_bias |
| test | runs the cargo tests and the pytest tests in .venv, or in the Python that `TEST_PYTHON=/path/to/python` names, then `make compare` |
| compare | compares each amplifier's Rust netlist with its xschem netlist by the ac bench at three corners and by netgen |
| signoff | runs `signoff run` on the primitives, miller and folded configurations in turn and prints the time of each run |
| hand | holds reported figures of the MIM arrays, the boost switch and the cascode mirrors to hand checks, then runs `make wiring-read` and the stretch-row check |
| wiring-read | extracts both amplifiers and reads the wiring capacitance of their named nets |
| wiring | adds capacitance to VSS on named nets of a copy of a schematic netlist and runs one bench, for example `make wiring WIRING="first_out:60f OUT:150f"` |
| bode | runs the bode bench at tt and ff_cold on an extracted amplifier and draws the Bode plot of its datasheet |
| picture | draws the built GDS of an amplifier in the kit's layer colours into doc/CELL_layout.png |
| sweep | builds every accepted case of the generators' cargo sweeps into build/sweep and runs drc and lvs on them, or one family alone, for example `make sweep SWEEP_FAMILIES=cascode` |
| bench | prints the time of a full build and the number of shapes written |
| clean | removes build, target and .venv |

The `lisma` command that `make cells` builds names every cell with `lisma list` and builds some of them with `lisma build CELL ...`.

The datasheets give the details of the targets. The datasheet *Lisma primitive cells: datasheet* gives the hand checks in sections 9 and 12, the sweep in section 10, the stretch-row check in section 13 and the gate_cap bench of the boost switch in section 7.3.

The datasheet *Lisma miller_amp: two-stage Miller error amplifier* gives `make compare` in section 12, the planted faults in section 13, the wiring in section 9 and the Bode plot in section 7.1. The datasheet *Lisma folded_amp: folded-cascode error amplifier* gives the same for folded_amp in sections 13, 14, 6.4 and 6.3, and the make commands for folded_amp in section 18.

## 4. Use from Rust

The crate can be used as a library by another Cargo project. It is not published on a registry, so that project names a clone of it as a path dependency or a git repository as a git dependency, with one of the two lines below in the [dependencies] table of its Cargo.toml.

| Source | Line in [dependencies] |
|---|---|
| a clone on the same machine | `lisma = { path = "../lisma" }` |
| a git repository | `lisma = { git = "GIT_URL", rev = "COMMIT" }` |

GIT_URL is the address of a repository that holds Lisma, which for a repository on the same machine is a file:// URL, and COMMIT is the commit to build. Cargo reads the lock file of the top project only, so the other project's own Cargo.lock pins gds21, lef21 and the other crates that Lisma uses. The crate is written in Rust edition 2024, which needs Rust 1.85 or later.

A generator takes a parameter struct, with every length in nanometres, and returns a `Cell`. The three writers emit that one cell, `lisma::gds::write` as GDS, `lisma::lef::write` as LEF and `Cell::spice` as the SPICE subcircuits. The example below builds a 1:1 NMOS mirror of two fingers a device, each 2 um wide and 4 um long, and writes its GDS, SPICE and LEF into a new folder under the system's temporary folder. It moves the cell's lower left corner to the origin first, as the `lisma` command does.

The example is also the doc test of the crate, which `cargo test` runs within `make test`, and tests/readme.rs holds this copy equal to the one in the crate documentation. `cargo doc --no-deps` writes that documentation to target/doc/lisma.

```rust
use std::error::Error;
use std::fs;
use std::time::{SystemTime, UNIX_EPOCH};

use lisma::config::normalise;
use lisma::prim::mirror::{mirror, MirrorParams};
use lisma::tech::DeviceKind;

fn main() -> Result<(), Box<dyn Error>> {
    // Mirror cell
    let params = MirrorParams {
        name:             "mirror_example".to_string(),
        kind:             DeviceKind::Nfet,
        width:            2000,
        length:           4000,
        fingers_per_unit: 2,
        ratios:           vec![1, 1],
        rows:             1,
        dummies:          1,
        pattern:          None,
        cascode:          None,
    };
    let mut cell = mirror(&params)?;
    normalise(&mut cell);

    // Own folder
    // create_dir refuses a folder that exists, so two runs never share one.
    let stamp  = SystemTime::now().duration_since(UNIX_EPOCH)?.as_nanos();
    let folder = std::env::temp_dir().join(format!("lisma_example_{}_{stamp}", std::process::id()));
    fs::create_dir(&folder)?;

    // Three writers
    let gds   = folder.join("mirror_example.gds");
    let spice = folder.join("mirror_example.spice");
    let lef   = folder.join("mirror_example.lef");
    lisma::gds::write(&cell, &gds)?;
    fs::write(&spice, cell.spice())?;
    lisma::lef::write(&cell, &lef)?;

    // Written files
    for path in [&gds, &spice, &lef] {
        assert!(path.is_file(), "{} was not written", path.display());
    }
    fs::remove_dir_all(&folder)?;
    Ok(())
}
```

## 5. Tools

The project needs the tools below. The Makefile installs pytest itself, and CI fails when any other tool is missing.

| Tool | Used for |
|---|---|
| Rust stable with cargo | the library and the `lisma` command |
| `signoff` | the kit's DRC in KLayout and Magic, extraction, LVS in netgen, and the testbenches |
| ngspice, Magic, netgen, KLayout | run by `signoff` and by the own checks |
| Python with the klayout module, named by $PYTHON_EXE | the guard-ring check, the layout pictures of section 2 and their tests |
| OpenROAD (`openroad`) | the test that reads every committed LEF view after the kit's technology LEF |
| xschem | netlisting the amplifier schematics in batch |
| Python 3 with its venv module | the own checks, and the venv in which pytest runs their tests |
| sky130A under $PDK_ROOT | layers, rules and models |

## 6. Layout of the repository

The table below gives what each folder of the repository holds.

| Path | Contents |
|---|---|
| src/ | the crate: technology table, geometry, tiler, router, primitives, blocks, writers |
| cells.toml | every cell that is built, with its parameters |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| checks/ | the project's own checks |
| xschem/ | hand-drawn amplifier schematics and their symbols |
| benches/ | ngspice testbenches that `signoff` runs, the shared parts of the ac, icmr and noise benches that each block's deck includes, and the loop-gain probe that they include |
| tests/ | cargo and pytest tests; tests/cases holds inputs written here |
| lef/ | committed LEF views |
| doc/ | datasheets (primitives, miller_amp, and folded_amp after extraction), the design review table, the Bode plot's script and the SVG of each amplifier, and the layout picture's script and the PNG of each amplifier |

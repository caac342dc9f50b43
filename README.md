# Lisma

Lisma is a Rust library of parameterised analog layout primitives for the sky130A process: current mirror, with a cascode form, common-centroid differential pair, cap_mim_m3_1 unit array, switch array in nfet_01v8_lvt or nfet_01v8, guard ring and tap strap. Two error amplifiers for the regulation loop of an indoor-photovoltaic power management unit are built only from these primitives, the two-stage Miller amplifier and a folded cascode, and both are laid out and signed off after extraction. The folded cascode misses four of its stretch rows, which stand on the pending list. Each cell is written as GDS (through gds21), LEF (through lef21) and a SPICE subcircuit from the crate's own netlister, all three from one cell description.

## 1. Use

The main job builds every cell of cells.toml into build/gds, build/spice and build/lef. A block, such as the Miller amplifier miller_amp, names the cells of its instances there and is written with one GDS structure and one subcircuit for each of them:

    make cells

The tests and the sign-off run with:

    make test signoff

On its first run `make test` makes a Python environment in .venv and installs pytest there from PyPI, because the system Python refuses pip installs. A Python that already has pytest can be named instead with `TEST_PYTHON=/path/to/python`.

After the sign-off, `make hand` compares two kinds of figure that `signoff` does not simulate again with hand calculations. The capacitance that the generator reports for each MIM array group is held within 10% of an ngspice AC run of the extracted cell (checks/cap_hand.py). The boost switch's on-resistance from the ron bench is held within 20% of its channel resistance from the kit model plus its diffusion contacts (checks/ron_hand.py). For each output of the cascode mirrors mirror_n_cascode and mirror_p_cascode, the output resistance from the DC slope between the output at 0.30 V and at 0.45 V is held within 10% of the one from an AC run at 10 Hz with the output at 0.375 V (checks/output_resistance.py). No row of the specification reads the two benches, benches/mirror_n_cascode.sp and benches/mirror_p_cascode.sp, so `make hand` runs them itself with `signoff sim` at tt, ss_hot and ff_cold on the extracted cells, and the check reads the run logs that it leaves in build/hand/output_resistance. The benches feed each cell with the reference and stack currents that it has in the folded amplifier, 3 uA into both of mirror_n_cascode and 3 uA out of IN and 5 uA out of CG of mirror_p_cascode, and also print each output's current error against its ratio times the reference, with the output held at the voltage of IN. `make hand` then runs `make wiring-read`, described below, and ends with the stretch-row check (checks/stretch_rows.py). For every configuration in the Makefile's CONFIGS it reads the stretch rows of the specification, which are the rows with `stretch = true` in signoff/NAME.toml and in every file that it includes, and compares them with the stretch rows that the last `signoff run` reports as met or missed, after extraction or, for a configuration without a layout, on the schematic, or as not measured. It fails when the report leaves out a stretch row of the specification or notes one that the specification does not hold, when a configuration has no report or a report has no configuration, when a missed row has no row `stretch:NAME:ROW` in signoff/pending, and when such a row names a row met after extraction, a row not measured, a row that the report does not hold or a configuration without a report. A row met on the schematic alone may keep its row until the layout meets it. It also fails when a configuration, a file that it includes, a report or a pending line can't be read. This is the command that the tests and CI run:

    make test signoff hand

`make xschem` netlists the hand-drawn schematics of the Miller amplifier, xschem/miller_amp.sch, and of the folded cascode, xschem/folded_amp.sch, into build/xschem/miller_amp.spice and build/xschem/folded_amp.spice with the kit's xschemrc. The folded configuration, signoff/folded.toml, takes the built GDS of folded_amp as its layout and that netlist as its LVS schematic, and simulates the extracted netlist at every corner. Its run also plants two faults of its own in copies of the project, a removed finger of the PMOS cascode load in both its views, which the folded LVS must catch, and a longer cascode row of the NMOS sinks in the generator alone, which `make compare COMPARE_CELLS=folded_amp` must catch. Its saturation, noise_parts and startup benches are read by no row and are run with `signoff sim signoff/folded.toml BENCH --schematic --corner CORNER --samples 0`. The Miller configuration, signoff/miller.toml, takes the built GDS of miller_amp as its layout and that netlist as its LVS schematic, and simulates the extracted netlist at every corner. Its run also plants three faults in copies of the project, a halved Miller cap, a removed finger of the load mirror and a longer output driver in the generator alone, and each must be caught. `make signoff` prints the time of each configuration's run. `make test` ends with `make compare`, which compares the Rust netlist of each amplifier, build/spice/miller_amp.spice and build/spice/folded_amp.spice, with its hand-drawn one (checks/compare.py, run once for each block with `--cell`). It runs the ac bench of the block's configuration on both netlists through `signoff sim` at tt, ss_hot and ff_cold without mismatch and requires gain within 0.1 dB, unity-gain frequency within 1 %, phase margin within 0.5 deg, supply current within 1 %, offset within 0.05 mV and PSRR within 0.5 dB. It then flattens the Rust netlist, drops its shorted dummies, among them the cascode mirrors' dummies on the rails, and requires netgen with the kit's setup to match it to the xschem netlist. Both blocks are compared even when the first fails, and the target fails when either does. `make test` also runs the loop-gain probe of the benches against behavioural two-pole loops (tests/test_loop_probe.py) and compares the Miller ac bench at tt with a second simulation of the same netlist with its loop broken by an inductor (tests/test_miller_second_simulation.py). It runs both cascode mirror benches on behavioural mirrors with set gains and output resistances, and requires the printed errors and both resistances to equal the set values (tests/test_cascode_bench.py). `make wiring` is a study outside CI that adds capacitance to named nets of a copy of the netlist and runs the ac bench at ff_cold, for example `make wiring WIRING="first_out:60f OUT:150f"`. Its default puts 60 fF on first_out and load_gate and 150 fF on OUT together. WIRING_CELL, WIRING_CONFIG and WIRING_BENCH name another block, its configuration and its bench, for example `make wiring WIRING_CELL=folded_amp WIRING_CONFIG=folded WIRING_BENCH=icmr WIRING_CORNER=ss_hot WIRING="X1:30f X2:30f load_in:30f OUT:150f"`. `make wiring-read` extracts both amplifiers and reads their wiring per net (checks/wiring.py), which takes the subcircuit, the nets, their limits and the pairs from its command line. For miller_amp it holds the capacitance to VSS and VDD on first_out, load_gate and OUT to 60, 60 and 150 fF, reports tail only and reports the first_out-OUT coupling apart, because it adds to Cc. For folded_amp it reports X1, X2, load_in, OUT and tail with no limit, because the rows after extraction judge their effect. Both hold INP against INN within 10 % or 1 fF.

`make bode` draws the Bode plot of the Miller datasheet, and `make bode BODE_CELL=folded_amp BODE_CONFIG=folded` that of the folded datasheet, doc/folded_amp_bode.svg. For miller_amp it runs the bode bench, benches/bode.sp, with `signoff sim signoff/miller.toml bode --corner CORNER --samples 0` at tt and at ff_cold on the extracted netlist, which `signoff sim` extracts by itself, and doc/bode_plot.py draws doc/miller_amp_bode.svg from the loop gain files that the bench writes. An XML comment in the SVG names the script, the command and the commit of the run. No row of the specification reads the bench, so `signoff run` notes it as not run. `make test` holds the script to a two-pole loop whose crossing and margin follow from the closed form, and to refused inputs (tests/test_bode_plot.py).

`signoff sim signoff/primitives.toml gate_cap --corner tt` gives the boost switch's gate capacitance and gate charge on its extracted netlist. No row of the specification judges them, so `signoff run` notes the bench as not run.

`make sweep` is a study outside CI. It builds every mirror and pair of the generators' cargo sweeps that the generators accept, 720 mirrors and 60 pairs, into build/sweep with examples/sweep.rs, and runs `signoff run --only drc,lvs` on them in one configuration that it writes there. It takes about seven minutes on four cores, and the primitives datasheet gives the counts of its last run. `make sweep SWEEP_FAMILIES=cascode` builds and runs one family alone, here the cascode mirrors in one, two and four row pairs.

`make views` copies the built LEF into lef/, where it is committed. `make test` has OpenROAD read every committed view after the kit's technology LEF, through checks/lef_read.py. `make bench` prints the time of a full build and the number of shapes written. `lisma list` names every cell, and `lisma build CELL ...` builds some of them.

## 2. Use from Rust

The crate can be used as a library by another Cargo project. It is not published on a registry, so that project names a clone of it as a path dependency or a git repository as a git dependency, with one of the two lines below in the [dependencies] table of its Cargo.toml.

| Source | Line in [dependencies] |
|---|---|
| a clone on the same machine | `lisma = { path = "../lisma" }` |
| a git repository | `lisma = { git = "GIT_URL", rev = "COMMIT" }` |

GIT_URL is the address of a repository that holds Lisma, which for a repository on the same machine is a file:// URL, and COMMIT is the commit to build. Cargo reads the lock file of the top project only, so the other project's own Cargo.lock pins gds21, lef21 and the other crates that Lisma uses. The crate is written in Rust edition 2024, which needs Rust 1.85 or later.

A generator takes a parameter struct, with every length in nanometres, and returns a `Cell`. The three writers emit that one cell, `lisma::gds::write` as GDS, `lisma::lef::write` as LEF and `Cell::spice` as the SPICE subcircuits. The example below builds a 1:1 NMOS mirror of two fingers a device, each 2 um wide and 4 um long, and writes its GDS, SPICE and LEF into a new folder under the system's temporary folder. It moves the cell's lower left corner to the origin first, as the `lisma` command does. The example is also the doc test of the crate, which `cargo test` runs within `make test`, and tests/readme.rs holds this copy equal to the one in the crate documentation. `cargo doc --no-deps` writes that documentation to target/doc/lisma.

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

## 3. Miller amplifier

### 3.1 Results after extraction

The datasheet *Lisma miller_amp: two-stage Miller error amplifier*, section 7, gives the results of the Miller amplifier on its extracted layout. Run L2 is `signoff run signoff/miller.toml` on commit 94af833 and ended in SIGNOFF PASS. Run L3 repeated it with the fault changed_driver_length on commit a86d54a, whose cells are the same, and its figures of the ac, icmr and noise benches equal those of L2 to the two printed decimals. The offset is the end of the three-sigma band over 40 fixed-seed mismatch samples, and the datasheet gives it for run L2 alone. The limits are those of the locked specification, signoff/miller.limits.toml. Its rows input_noise, cmrr and area are stretch rows, which `signoff` prints and which gate nothing.

The table below gives each row's worst figure over the eight corners after extraction, with the run and the corner that gave it.

| Row | Limit | Worst after extraction | Run | Corner | Result |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 79.76 dB | L2, L3 | ff_hot_low | met |
| ugbw | at least 5 MHz | 6.10 MHz | L2, L3 | ss_hot | met |
| phase_margin | at least 55 deg | 60.92 deg | L2, L3 | ff_cold | met |
| supply_current | at most 100 uA | 82.98 uA | L2, L3 | ff_hot | met |
| psrr | at least 50 dB | 66.87 dB | L2, L3 | ss_cold | met |
| gain_cm_low | at least 60 dB | 76.22 dB | L2, L3 | ff_hot_low | met |
| gain_cm_high | at least 60 dB | 80.91 dB | L2, L3 | ff_hot_low | met |
| ugbw_cm_low | at least 5 MHz | 6.08 MHz | L2, L3 | ss_hot | met |
| ugbw_cm_high | at least 5 MHz | 6.09 MHz | L2, L3 | ss_hot | met |
| psrr_cm_high | at least 50 dB | 55.51 dB | L2, L3 | ss_cold | met |
| offset | -6 to 6 mV, mean plus and minus three sigma | -4.21 mV | L2 | ff_hot_low | met |
| input_noise (stretch) | at most 50 nV/rtHz | 88.88 nV/rtHz | L2, L3 | ss_hot | missed |
| cmrr (stretch) | at least 70 dB | 66.29 dB | L2, L3 | ss_cold | missed |
| area (stretch) | at most 5000 um2 | 4866.2 um2 | L2 | bounding box, no corner | met |

Both missed stretch rows stand on the pending list, signoff/pending, with these figures.

### 3.2 Layout

The picture below shows the built layout of miller_amp in the kit's KLayout layer colours. The PMOS bias mirror runs under the VDD rail along the top edge, and the NMOS band with the IBIAS mirror, the load and the driver sits on the VSS rail along the bottom edge. The input pair stands over the load, and Cc, nine MIM units turned by 180 degrees, stands right of the pair and over the driver. Only the cell's own port labels are drawn, because the pin labels of the primitives would cover the picture.

![Layout of miller_amp](doc/miller_amp_layout.png)

The picture is generated by `make picture`, which first builds the cells as `make cells` does. The target then runs doc/layout_picture.py under $PYTHON_EXE on build/gds/miller_amp.gds and writes doc/miller_amp_layout.png, 1000 by 737 pixels and 62388 bytes. It reads the kit's layer properties file from $PDK_ROOT/sky130A/libs.tech/klayout/tech at run time. The committed picture was made by `make picture` on commit 236a0db with KLayout 0.30.12, and its PNG text chunk named Description records the command and that commit. `make test` holds the script to drawn cases and refused inputs (tests/test_layout_picture.py).

## 4. Folded cascode after extraction

### 4.1 Results after extraction

The datasheet *Lisma folded_amp: folded-cascode error amplifier*, section 6, gives the results of the folded cascode on its extracted layout beside those on its xschem netlist. Run L2 is `signoff run signoff/folded.toml` on commit b48ec70, the sizing attempt F13, and ended in SIGNOFF PASS. The offset is the band of the mean plus and minus three sigma over 40 fixed-seed mismatch samples at tt, as the locked specification gives. The limits are those of the locked specification, signoff/folded.limits.toml. Its row supply_current is binding, and every other row is a stretch row, which `signoff` prints and which gates nothing.

The table below gives each row's worst figure over the eight corners after extraction, with the run and the corner that gave it.

| Row | Limit | Worst after extraction | Run | Corner | Result |
|---|---|---|---|---|---|
| dc_gain (stretch) | at least 60 dB | 64.72 dB | L2 | ss_hot | met |
| ugbw (stretch) | at least 5 MHz | 5.397 MHz | L2 | ss_hot | met |
| phase_margin (stretch) | at least 55 deg | 57.16 deg | L2 | ss_hot | met |
| supply_current | at most 100 uA | 43.39 uA | L2 | ff_hot | met |
| psrr (stretch) | at least 50 dB | 67.15 dB | L2 | ss_cold | met |
| gain_cm_low (stretch) | at least 60 dB | 60.44 dB | L2 | ss_hot | met |
| gain_cm_high (stretch) | at least 60 dB | 65.47 dB | L2 | ss_hot | met |
| ugbw_cm_low (stretch) | at least 5 MHz | 5.309 MHz | L2 | ss_hot | met |
| ugbw_cm_high (stretch) | at least 5 MHz | 5.400 MHz | L2 | ss_hot | met |
| psrr_cm_high (stretch) | at least 50 dB | 61.49 dB | L2 | ss_cold | met |
| offset (stretch) | -6 to 6 mV, mean plus and minus three sigma | -3.22 to 3.27 mV | L2 | tt, 40 samples | met |
| input_noise (stretch) | at most 50 nV/rtHz | 68.08 nV/rtHz | L2 | ss_hot | missed |
| cmrr (stretch) | at least 70 dB | 92.62 dB | L2 | ss_cold | met |
| area (stretch) | at most 5000 um2 | 19092.90 um2 | L2 | bounding box, no corner | missed |

The two missed stretch rows stand on the pending list, signoff/pending, with these figures. The area is missed because the sink cell mirror_n_cascode alone is 295.15 by 23.88 um in its LEF view, and it sets the cell's width of 317.95 um. input_noise is missed at every corner, as on the schematic. ugbw and ugbw_cm_low, which run L1 on the earlier sizing attempt F9 missed at ss_hot with 4.998 and 4.907 MHz, are met in run L2. F13 raised the tail to 13 uA and the sinks to 10.29 uA after a study on the schematic with the extracted wiring of run L1, which the datasheet gives in section 10. The datasheet also gives every row at every corner against the schematic, the wiring per net, the Bode plot of the extracted loop gain at tt and ff_cold, the saturation margins and the start-up at schematic level, and the comparison of the generator's netlist with the xschem netlist.

### 4.2 Layout

The picture below shows the built layout of folded_amp in the kit's KLayout layer colours. The NMOS band sits on the VSS rail along the bottom edge, with the IBIAS mirror at the left end and the cascode sinks across the rest of the width. Above a channel for two bias lines, the input pair stands in its own well near the input ports at the left, and the PMOS bias mirror and the PMOS cascode load sit under the VDD rail along the top edge. The fold nodes, load_in and OUT drop straight from the upper band onto the sinks on met3. Only the cell's own port labels are drawn.

![Layout of folded_amp](doc/folded_amp_layout.png)

The picture is generated by `make picture PICTURE_CELL=folded_amp PICTURE_WIDTH=1200`, which writes doc/folded_amp_layout.png, 1200 by 299 pixels and 14505 bytes, in the way of section 3.2. The committed picture was made by that command on commit c95626b with KLayout 0.30.12 (run P2 of the datasheet), and its PNG text chunk named Description records the command, with the default PICTURE_PNG written out, and that commit.

## 5. Tools

The project needs the tools below. The Makefile installs pytest itself, and CI fails when any other tool is missing.

| Tool | Used for |
|---|---|
| Rust stable with cargo | the library and the `lisma` command |
| `signoff` | sign-off: the kit's DRC in KLayout and Magic, extraction, LVS in netgen, and the testbenches |
| ngspice, Magic, netgen, KLayout | run by `signoff` and by the own checks |
| Python with the klayout module, named by $PYTHON_EXE | the guard-ring check, the layout pictures of sections 3.2 and 4.2 and their tests |
| OpenROAD (`openroad`) | the test that reads every committed LEF view after the kit's technology LEF |
| xschem | netlisting the amplifier schematics in batch |
| Python 3 with its venv module | the own checks, and the venv in which pytest runs their tests |
| sky130A under $PDK_ROOT | layers, rules and models |

Only a last line of SIGNOFF PASS from `signoff run` means that a configuration is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which CI prints. No release is cut while that list holds a row.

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

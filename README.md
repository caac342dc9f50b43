# Lisma

Lisma is a Rust library of parameterised analog layout primitives for the sky130A process: current mirror, common-centroid differential pair, cap_mim_m3_1 unit array, switch array in nfet_01v8_lvt or nfet_01v8, guard ring and tap strap. Two error amplifiers for the regulation loop of an indoor-photovoltaic power management unit are built only from these primitives. Each cell is written as GDS (through gds21), LEF (through lef21) and a SPICE subcircuit from the crate's own netlister, all three from one cell description.

## 1. Use

The main job builds every cell of cells.toml into build/gds, build/spice and build/lef. A block, such as the Miller amplifier miller_amp, names the cells of its instances there and is written with one GDS structure and one subcircuit for each of them:

    make cells

The tests and the sign-off run with:

    make test signoff

On its first run `make test` makes a Python environment in .venv and installs pytest there from PyPI, because the system Python refuses pip installs. A Python that already has pytest can be named instead with `TEST_PYTHON=/path/to/python`.

After the sign-off, `make hand` compares two kinds of figure that `signoff` does not simulate again with hand calculations. The capacitance that the generator reports for each MIM array group is held within 10% of an ngspice AC run of the extracted cell (checks/cap_hand.py). The boost switch's on-resistance from the ron bench is held within 20% of its channel resistance from the kit model plus its diffusion contacts (checks/ron_hand.py). `make hand` then runs `make wiring-read`, described below, and ends with the stretch-row check (checks/stretch_rows.py). For every configuration in the Makefile's CONFIGS it reads the stretch rows of the specification, which are the rows with `stretch = true` in signoff/NAME.toml and in every file that it includes, and compares them with the stretch rows that the last `signoff run` reports as met or missed. It fails when the report leaves out a stretch row of the specification or notes one that the specification does not hold, when a configuration has no report or a report has no configuration, when a missed row has no row `stretch:NAME:ROW` in signoff/pending, and when such a row names a met row, a row that the report does not hold or a configuration without a report. It also fails when a configuration, a file that it includes, a report or a pending line can't be read. This is the command that the tests and CI run:

    make test signoff hand

`make xschem` netlists the hand-drawn schematic of the Miller amplifier, xschem/miller_amp.sch, into build/xschem/miller_amp.spice with the kit's xschemrc. The Miller configuration, signoff/miller.toml, takes the built GDS of miller_amp as its layout and that netlist as its LVS schematic, and simulates the extracted netlist at every corner. Its run also plants three faults in copies of the project, a halved Miller cap, a removed finger of the load mirror and a longer output driver in the generator alone, and each must be caught. `make signoff` prints the time of each configuration's run. `make test` ends with `make compare`, which compares the Rust netlist of the amplifier, build/spice/miller_amp.spice, with the hand-drawn one (checks/compare.py). It runs the ac bench on both netlists through `signoff sim` at tt, ss_hot and ff_cold without mismatch and requires gain within 0.1 dB, unity-gain frequency within 1 %, phase margin within 0.5 deg, supply current within 1 %, offset within 0.05 mV and PSRR within 0.5 dB. It then flattens the Rust netlist, drops its shorted dummies and requires netgen with the kit's setup to match it to the xschem netlist. `make test` also runs the loop-gain probe of the benches against behavioural two-pole loops (tests/test_loop_probe.py) and compares the Miller ac bench at tt with a second simulation of the same netlist with its loop broken by an inductor (tests/test_miller_second_simulation.py). `make wiring` is a study outside CI that adds capacitance to named nets of a copy of the netlist and runs the ac bench at ff_cold, for example `make wiring WIRING="first_out:60f OUT:150f"`. Its default puts 60 fF on first_out and load_gate and 150 fF on OUT together. `make wiring-read` extracts miller_amp and reads its wiring per net (checks/wiring.py): capacitance to VSS and VDD on first_out, load_gate and OUT against 60, 60 and 150 fF, tail reported only, INP against INN within 10 % or 1 fF, and the first_out-OUT coupling reported apart because it adds to Cc.

`make bode` draws the Bode plot of the Miller datasheet. It runs the bode bench, benches/bode.sp, with `signoff sim signoff/miller.toml bode --corner CORNER --samples 0` at tt and at ff_cold on the extracted netlist, which `signoff sim` extracts by itself, and doc/bode_plot.py draws doc/miller_amp_bode.svg from the loop gain files that the bench writes. An XML comment in the SVG names the script, the command and the commit of the run. No row of the specification reads the bench, so `signoff run` notes it as not run. `make test` holds the script to a two-pole loop whose crossing and margin follow from the closed form, and to refused inputs (tests/test_bode_plot.py).

`signoff sim signoff/primitives.toml gate_cap --corner tt` gives the boost switch's gate capacitance and gate charge on its extracted netlist. No row of the specification judges them, so `signoff run` notes the bench as not run.

`make views` copies the built LEF into lef/, where it is committed. `make test` has OpenROAD read every committed view after the kit's technology LEF, through checks/lef_read.py. `make bench` prints the time of a full build and the number of shapes written. `lisma list` names every cell, and `lisma build CELL ...` builds some of them.

## 2. Tools

The project needs the tools below. The Makefile installs pytest itself, and CI fails when any other tool is missing.

| Tool | Used for |
|---|---|
| Rust stable with cargo | the library and the `lisma` command |
| `signoff` | sign-off: the kit's DRC in KLayout and Magic, extraction, LVS in netgen, and the testbenches |
| ngspice, Magic, netgen, KLayout | run by `signoff` and by the own checks |
| Python with the klayout module, named by $PYTHON_EXE | the guard-ring check and its tests |
| OpenROAD (`openroad`) | the test that reads every committed LEF view after the kit's technology LEF |
| xschem | netlisting the amplifier schematics in batch |
| Python 3 with its venv module | the own checks, and the venv in which pytest runs their tests |
| sky130A under $PDK_ROOT | layers, rules and models |

Only a last line of SIGNOFF PASS from `signoff run` means that a configuration is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which CI prints. No release is cut while that list holds a row.

## 3. Layout of the repository

| Path | Contents |
|---|---|
| src/ | the crate: technology table, geometry, tiler, router, primitives, blocks, writers |
| cells.toml | every cell that is built, with its parameters |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| checks/ | the project's own checks |
| xschem/ | hand-drawn amplifier schematics and their symbols |
| benches/ | ngspice testbenches that `signoff` runs, and the loop-gain probe that they include |
| tests/ | cargo and pytest tests; tests/cases holds inputs written here |
| lef/ | committed LEF views |
| doc/ | datasheets (primitives, miller_amp), the design review table, and the Bode plot's script and SVG |

# -----------------------------------------------------------------------------
# Makefile   Build, views, checks, tests and sign-off of Lisma
# -----------------------------------------------------------------------------

CARGO          ?= cargo
PYTHON         ?= python3
VENV           := .venv
TEST_PYTHON    ?= $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PDK_ROOT       ?= /opt/pdk
XSCHEM         ?= xschem
XSCHEM_RC      ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LISMA          := target/release/lisma
CONFIGS        := primitives miller folded
SCHEMATICS     := miller_amp folded_amp

.PHONY: all cells views xschem check test compare signoff hand bench wiring wiring-read bode picture sweep clean

all: cells

# ---- Python environment -----------------------------------------------------

# pytest goes into a venv in the clone, because the system Python is
# externally managed and refuses pip installs. A TEST_PYTHON given on the
# command line is used as it is.
PYTEST_STAMP := $(if $(filter $(VENV)/bin/python,$(TEST_PYTHON)),$(VENV)/pytest.stamp)

$(VENV)/pytest.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest
	touch $@

# ---- Build ------------------------------------------------------------------

$(LISMA): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

cells: $(LISMA)
	$(LISMA) build

views: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

bench: $(LISMA)
	$(LISMA) bench

# ---- Schematics -------------------------------------------------------------

xschem: $(SCHEMATICS:%=build/xschem/%.spice)

# xschem exits 0 even when a symbol is missing, so the netlist is read back:
# it must hold the subcircuit and no device that xschem marked missing.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem
	rm -f $@
	$(XSCHEM) -q -x -n -s --rcfile $(XSCHEM_RC) -o build/xschem \
		--tcl 'set top_is_subckt 1' $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ \
		|| { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }
	@if grep -n 'IS MISSING' $@; then \
		echo "xschem left out a device of $*"; rm -f $@; exit 1; fi

# ---- Checks and tests -------------------------------------------------------

# The guard-ring check judges MOS cells, so the capacitor arrays are left out.
MOS_GDS = $$($(LISMA) list | awk '$$2 != "caparray" { print "build/gds/" $$1 ".gds" }')

check: cells
	$(KLAYOUT_PYTHON) checks/guard_ring.py $(MOS_GDS)
	$(PYTHON) checks/mirror_ratio.py build/spice/mirror_p_bias.spice mirror_p_bias 1,2,12

test: cells xschem $(PYTEST_STAMP)
	$(CARGO) test --release --locked
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) $(TEST_PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory compare

# ---- Rust netlist against xschem --------------------------------------------

# Lisma architecture, section 9.2: the ac bench on both netlists of each
# amplifier at three corners without mismatch, then netgen on the flattened
# Rust netlist against the xschem netlist. Both blocks run even when the
# first fails, so that one run shows every difference, and the target fails
# when either does. COMPARE_CELLS may name one block, so that a fault of one
# block is judged on that block alone.
COMPARE_CELLS ?= miller_amp folded_amp

compare: cells xschem
	@status=0; for cell in $(COMPARE_CELLS); do \
		echo "$(PYTHON) checks/compare.py --cell $$cell"; \
		$(PYTHON) checks/compare.py --cell $$cell || status=1; \
	done; exit $$status

# ---- Sign-off ---------------------------------------------------------------

signoff: cells xschem
	@for config in $(CONFIGS); do \
		begin=$$(date +%s); \
		signoff run signoff/$$config.toml || exit 1; \
		echo "signoff run $$config took $$(( $$(date +%s) - begin )) s"; \
	done

# ---- Hand checks of reported figures ----------------------------------------

# The ron check reads the figure of the last primitives sign-off, so it runs
# after `make signoff`; the capacitor check extracts its cells itself. The
# cascode mirrors' benches are read by no row, so `signoff run` leaves them
# out and the output-resistance check runs them itself with `signoff sim`,
# on the extracted cells. Each bench has its cell's name. The wiring reader
# of the amplifier's extracted nets follows. The stretch-row check runs last
# and reads the configuration and the report of every configuration in
# CONFIGS.
CAP_CELLS       := cap_miller cap_2x2
CASCODE_CELLS   := mirror_n_cascode mirror_p_cascode
CASCODE_CORNERS := tt,ss_hot,ff_cold
CASCODE_RUNS    := build/hand/output_resistance
STRETCH_CONFIGS := $(CONFIGS:%=--config signoff/%.toml)
STRETCH_REPORTS := $(CONFIGS:%=build/signoff/%/report.json)

hand: cells xschem
	$(PYTHON) checks/ron_hand.py build/signoff/primitives/report.json build/spice/switch_boost.spice
	signoff sim signoff/primitives.toml $(CASCODE_CELLS) --corner $(CASCODE_CORNERS) \
		--out $(CASCODE_RUNS)
	$(PYTHON) checks/output_resistance.py --runs $(CASCODE_RUNS) \
		--corners $(CASCODE_CORNERS) $(CASCODE_CELLS)
	signoff extract signoff/primitives.toml $(CAP_CELLS)
	@for cell in $(CAP_CELLS); do \
		echo "$$cell"; \
		$(PYTHON) checks/cap_hand.py build/report/$$cell.txt build/extracted/$$cell.spice || exit 1; \
	done
	$(MAKE) --no-print-directory wiring-read
	$(PYTHON) checks/stretch_rows.py $(STRETCH_CONFIGS) signoff/pending $(STRETCH_REPORTS)

# ---- Wiring of the extracted layout -----------------------------------------

# Design review R14: capacitance to VSS and VDD on each named net of the
# extracted amplifiers. miller_amp's nets are held to the R2 study's limits
# (section 7.4). folded_amp's fold nodes X1 and X2, load_in, OUT and tail are
# reported with no limit, because the rows after extraction judge their
# effect (section 7.6). Both hold INP and INN as a matched pair.
WIRING_MILLER := --subckt miller_amp --net first_out:60 --net load_gate:60 \
	--net OUT:150 --net tail --coupled first_out OUT --matched INP INN
WIRING_FOLDED := --subckt folded_amp --net X1 --net X2 --net load_in \
	--net OUT --net tail --matched INP INN

wiring-read: cells xschem
	signoff extract signoff/miller.toml miller_amp
	$(PYTHON) checks/wiring.py build/extracted/miller_amp.spice $(WIRING_MILLER)
	signoff extract signoff/folded.toml folded_amp
	$(PYTHON) checks/wiring.py build/extracted/folded_amp.spice $(WIRING_FOLDED)

# ---- Bode plot of the datasheet ---------------------------------------------

# The bode bench at each corner on the extracted netlist, which signoff sim
# extracts by itself, then the plot of both loop gains for the block's
# datasheet. BODE_CELL and BODE_CONFIG name the other block, for example
# `make bode BODE_CELL=folded_amp BODE_CONFIG=folded`.
BODE_CORNERS := tt ff_cold
BODE_CELL    ?= miller_amp
BODE_CONFIG  ?= miller
BODE_SVG     ?= doc/$(BODE_CELL)_bode.svg
BODE_RUNS    := build/bode/$(BODE_CELL)

bode: cells xschem
	@for corner in $(BODE_CORNERS); do \
		signoff sim signoff/$(BODE_CONFIG).toml bode --corner $$corner --samples 0 \
			--out $(BODE_RUNS)/$$corner || exit 1; \
	done
	$(PYTHON) doc/bode_plot.py --command "make bode$(if $(filter-out miller_amp,$(BODE_CELL)), BODE_CELL=$(BODE_CELL) BODE_CONFIG=$(BODE_CONFIG))" \
		--cell $(BODE_CELL) --out $(BODE_SVG) \
		$(foreach corner,$(BODE_CORNERS),$(corner)=$(BODE_RUNS)/$(corner)/spec/bode/$(corner)/loop_gain.txt)

# ---- Layout picture of the README -------------------------------------------

# The built GDS of miller_amp drawn in the kit's KLayout layer colours. The
# layer properties file is read from the kit and never copied here.
PICTURE_CELL       ?= miller_amp
PICTURE_PNG        ?= doc/$(PICTURE_CELL)_layout.png
PICTURE_WIDTH      ?= 1000
LAYER_PROPERTIES   := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

picture: cells
	$(KLAYOUT_PYTHON) doc/layout_picture.py build/gds/$(PICTURE_CELL).gds \
		--cell $(PICTURE_CELL) --out $(PICTURE_PNG) --width $(PICTURE_WIDTH) \
		--layer-properties $(LAYER_PROPERTIES) \
		--command "make picture$(if $(filter-out miller_amp,$(PICTURE_CELL)), PICTURE_CELL=$(PICTURE_CELL) PICTURE_PNG=$(PICTURE_PNG) PICTURE_WIDTH=$(PICTURE_WIDTH))"

# ---- Studies outside CI -----------------------------------------------------

# Design review R2: wiring capacitance to VSS on named nodes of a copy of the
# xschem netlist, with one bench at one corner. Each entry is NODE:VALUE. The
# block, its configuration and the bench are variables, so that the same
# study runs on folded_amp.
WIRING        ?= first_out:60f load_gate:60f OUT:150f
WIRING_CORNER ?= ff_cold
WIRING_CELL   ?= miller_amp
WIRING_CONFIG ?= miller
WIRING_BENCH  ?= ac

wiring: build/xschem/$(WIRING_CELL).spice
	@mkdir -p build/wiring
	awk -v wiring="$(WIRING)" \
		'/^\.ends/ { n = split(wiring, entries, " "); \
		  for (i = 1; i <= n; i++) { split(entries[i], part, ":"); \
		    print "Cwiring_" part[1] " " part[1] " VSS " part[2] } } { print }' \
		$< > build/wiring/$(WIRING_CELL).spice
	grep '^Cwiring_' build/wiring/$(WIRING_CELL).spice
	signoff sim signoff/$(WIRING_CONFIG).toml $(WIRING_BENCH) --schematic \
		--corner $(WIRING_CORNER) --samples 0 -D netlist_folder=build/wiring \
		--out build/wiring/sim

# Every case of the mirror, pair and cascode sweeps of the cargo tests that
# the generators accept, built into build/sweep and run through DRC and LVS.
# SWEEP_FAMILIES narrows the run to some of mirror, pair and cascode.
SWEEP          := build/sweep
SWEEP_FAMILIES ?=

sweep: $(LISMA)
	rm -rf $(SWEEP)
	$(CARGO) run --release --locked --example sweep -- $(SWEEP) $(SWEEP_FAMILIES)
	signoff run $(SWEEP)/sweep.toml --only drc,lvs

clean:
	rm -rf build target $(VENV)

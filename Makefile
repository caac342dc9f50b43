# -----------------------------------------------------------------------------
# Makefile   Build, views, checks, tests and sign-off of Lisma
# -----------------------------------------------------------------------------

CARGO          ?= cargo
PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LISMA          := target/release/lisma
CONFIGS        := primitives

.PHONY: all cells views check test signoff hand bench clean

all: cells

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

# ---- Checks and tests -------------------------------------------------------

# The guard-ring check judges MOS cells, so the capacitor arrays are left out.
MOS_GDS = $$($(LISMA) list | awk '$$2 != "caparray" { print "build/gds/" $$1 ".gds" }')

check: cells
	$(KLAYOUT_PYTHON) checks/guard_ring.py $(MOS_GDS)
	$(PYTHON) checks/mirror_ratio.py build/spice/mirror_p_bias.spice mirror_p_bias 1,2,12

test: cells
	$(CARGO) test --release --locked
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

# ---- Sign-off ---------------------------------------------------------------

signoff: cells
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || exit 1; \
	done

# ---- Hand checks of reported figures ----------------------------------------

# The ron check reads the figure of the last primitives sign-off, so it runs
# after `make signoff`; the capacitor check extracts its cells itself.
CAP_CELLS := cap_miller cap_2x2

hand: cells
	$(PYTHON) checks/ron_hand.py build/signoff/primitives/report.json build/spice/switch_boost.spice
	signoff extract signoff/primitives.toml $(CAP_CELLS)
	@for cell in $(CAP_CELLS); do \
		echo "$$cell"; \
		$(PYTHON) checks/cap_hand.py build/report/$$cell.txt build/extracted/$$cell.spice || exit 1; \
	done

clean:
	rm -rf build target

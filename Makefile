# -----------------------------------------------------------------------------
# Makefile   Build, views, checks, tests and sign-off of Lisma
# -----------------------------------------------------------------------------

CARGO          ?= cargo
PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LISMA          := target/release/lisma
CONFIGS        := primitives

.PHONY: all cells views check test signoff bench clean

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

clean:
	rm -rf build target

# ---------------------------------------------------------------------------
# Makefile: Drylo layout, tests and sign-off
# ---------------------------------------------------------------------------
PDK_ROOT     ?= /opt/pdk
PDK          := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
# The venv lies outside the tree, so that sign-off's copies of the project share it.
VENV         ?= $(HOME)/.cache/drylo/venv
PYTHON       := $(VENV)/bin/python
DRYLO        := $(PYTHON) -m drylo
export PDK_ROOT PDK KLAYOUT_PATH

# configurations, not the files they include
CONFIGS      := $(filter-out %.limits.toml %.rows.toml,$(wildcard signoff/*.toml))
PACKAGES     := $(shell python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')

.PHONY: demo venv tables netlist size mc layout-cells check-layout check-prediction prints test signoff clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@test -n "$(HOME)" || { echo "Makefile: HOME: not set; expected a folder for the venv, or VENV=..."; exit 1; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# ---------------------------------------------------------------------------
# gm/ID tables
# ---------------------------------------------------------------------------
tables: venv
	$(DRYLO) tables
	$(DRYLO) tables --plot
	$(DRYLO) tables --fingers

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
netlist: venv
	$(DRYLO) netlist

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
size: venv
	$(DRYLO) size tia_ota --record designs/tia_ota_hand.json

# ---------------------------------------------------------------------------
# Mismatch
# ---------------------------------------------------------------------------
# The schematic until the full layout is drawn
mc: netlist
	$(DRYLO) mc --samples 300 --schematic

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
layout-cells: venv
	$(DRYLO) layout-cells
	$(DRYLO) cell-benches

check-layout: venv
	$(DRYLO) check-layout

# ---------------------------------------------------------------------------
# Predictions against simulation and drawing
# ---------------------------------------------------------------------------
check-prediction: layout-cells netlist
	$(DRYLO) check-prediction

# ---------------------------------------------------------------------------
# Committed prints that the tests hold the commands to
# ---------------------------------------------------------------------------
# Each file's first line names the command; the rest is what it printed.
PRINTS       := tests/cases/prints
PRINTED      := tia_ota tia_ota_hand
NETLISTED    := tia_ota_hand           # the sized record's is netlists/tia_ota.spice

prints: venv
	@set -e; for record in $(PRINTED); do \
	    for command in "floorplan --blocks" "predict"; do \
	        out=$(PRINTS)/$${command%% *}_$$record.txt; \
	        echo "# written by make prints: python -m drylo $$command --record designs/$$record.json" > $$out.part; \
	        $(DRYLO) $$command --record designs/$$record.json >> $$out.part; \
	        mv $$out.part $$out; \
	    done; \
	done
	@mkdir -p tests/cases/search; out=tests/cases/search/search_order_tia_ota.txt; \
	echo "# written by make prints: python -m drylo floorplan --search-order --record designs/tia_ota.json" > $$out.part; \
	$(DRYLO) floorplan --search-order --record designs/tia_ota.json >> $$out.part && mv $$out.part $$out
	@set -e; for record in $(NETLISTED); do \
	    $(DRYLO) netlist --record designs/$$record.json --out $(PRINTS)/netlist_$$record.spice \
	        --devices build/prints/devices_$$record.sp; \
	done

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
demo: layout-cells check-layout
	signoff run signoff/cells.toml

test: layout-cells check-layout netlist
	$(PYTHON) -m pytest -q
	$(DRYLO) check-prediction
	$(MAKE) --no-print-directory signoff

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

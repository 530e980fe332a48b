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

# The machine's python3 makes the venvs. Every recipe after it, and the post
# scripts of the benches that signoff runs, find the venv's python3 first.
SYSTEM_PYTHON := $(shell command -v python3)
export PATH   := $(VENV)/bin:$(PATH)

.PHONY: demo venv tables netlist size compare-samplers mc layout-cells check-layout check-prediction prints test \
        signoff clean

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@test -n "$(HOME)" || { echo "Makefile: HOME: not set; expected a folder for the venv, or VENV=..."; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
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
# The sampler, trial counts and warm start that the comparison of README
# section 6 chose; then every bench of a binding row at all 17 corners.
SIZE_OPTIONS := --sampler nsga2 --trials 2500 --warm 20 --warm-trials 600 --jobs 2 --seed 1 --rounds 4
SWEPT        := dc loopgain cmfb noise tia cmfb_step powerup

size: venv
	$(DRYLO) size tia_ota --record designs/tia_ota_hand.json $(SIZE_OPTIONS)
	signoff sim signoff/tia_ota.toml $(SWEPT) --schematic -j 2 --out build/size/sweep

# Samplers side by side on the predictor (README, section 6): each round of
# about 190 s on two cores. GPSampler needs torch, which only this venv holds.
GP_VENV      ?= $(HOME)/.cache/drylo/gp-venv
COMPARE      := tests/cases/sizer/compare_samplers.py --build build/compare
COMPARED     := tpe:850 nsga2:1350 gp:38

$(GP_VENV)/.installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(GP_VENV)
	$(GP_VENV)/bin/python -m pip install --quiet --disable-pip-version-check $(PACKAGES) torch==2.16.0
	touch $@

compare-samplers: venv $(GP_VENV)/.installed
	@set -e; cores=0; for entry in $(COMPARED); do \
	    sampler=$${entry%%:*}; trials=$${entry##*:}; python=$(PYTHON); \
	    [ $$sampler = gp ] && python=$(GP_VENV)/bin/python; \
	    for round in "1 0" "2 0" "2 20"; do set -- $$round; \
	        PYTHONPATH=. taskset -c $$cores,$$((cores + 1)) $$python $(COMPARE) --sampler $$sampler --round $$1 \
	            --warm $$2 --trials $$trials; \
	    done & cores=$$((cores + 2)); \
	done; wait
	$(PYTHON) $(COMPARE) --table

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
# The main job on the committed specification, written under build/demo/,
# then the cells' sign-off
demo: layout-cells check-layout
	$(DRYLO) demo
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

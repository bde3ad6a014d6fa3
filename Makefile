# pinch-shift: build, sign off and characterise the level-shifter cells.
#   make          set up, then build and sign off every cell (the main job)
#   make test     set up, then run the test suite (what CI runs)
#   make block    place and route a block that uses the cells, kit DRC and LVS on it
#   make lib      copy the regenerated LEF, Liberty, Verilog and datasheets into lib/
#   make reports  copy the regenerated schematic studies into reports/

VENV    ?= .venv
PY      := $(VENV)/bin/python
PS      := $(VENV)/bin/pinch-shift
BUILD   ?= build
# the library: CDL:drives (docs/FLOORPLAN.md); the cells the engine cannot build yet are listed
# in SHORTFALLS.md and tried apart (TRY), so that their reason is printed and the rest goes on
CELLS   ?= iso_and:1 lsup_xc:1,2,4
TRY     ?= lsup_lecc_lv:1 lsup_lecc:1
# characterised cells (Liberty): the others are SHORTFALLS.md rows until they are
CHAR    ?= lsup_xc_1
# circuits proven at schematic level (pinch_shift/study.py)
STUDY   ?= lsup_lecc lsup_lecc_lv iso_and
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup tools synth check char views area lib study reports test block clean

all: setup synth check char views area study

# System tools come from the machine's packages; the Python side from PyPI.
tools:
	@missing=""; for t in klayout magic ngspice openroad sta yosys; do \
	  command -v $$t >/dev/null || missing="$$missing $$t"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing:$$missing"; apt-get update && \
	  apt-get install -y klayout magic ngspice yosys || exit 1; \
	  command -v openroad >/dev/null || { echo "openroad/OpenSTA missing: install OpenROAD"; exit 1; }; \
	fi
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "nokit: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

setup: tools $(VENV)/.done

synth: setup
	@for c in $(CELLS); do $(PS) synth cells/$${c%%:*}.cdl --drive $${c##*:} --out $(BUILD)/ \
	  || exit 1; done
	@for c in $(TRY); do $(PS) synth cells/$${c%%:*}.cdl --drive $${c##*:} --out $(BUILD)/ \
	  || echo "($${c%%:*} drive $${c##*:}: not built, see SHORTFALLS.md)"; done

check: synth
	@for d in $(BUILD)/*/cell.json; do $(PS) check $$(dirname $$d) || exit 1; done

char: synth
	@for c in $(CHAR); do \
	  $(PS) char $(BUILD)/$$c --corner typ,slow,fast --vddl 1.2,0.4,0.3 --vddh 3.3 || exit 1; done

views: char
	$(PS) views $(BUILD)/

# After a change that moves the views: refresh the committed ones (CI compares them).
lib: views
	rm -f lib/liberty/*.lib
	@for d in lef liberty verilog; do cp $(BUILD)/views/$$d/* lib/$$d/; done
	cp $(BUILD)/views/datasheet/*.md lib/datasheet/
	@git status --short lib

# schematic-level proof of each circuit from its CDL: conversion, min VDDL, Eq. 7, tau_p ...
study: setup
	@for c in $(STUDY); do $(PS) char cells/$$c.cdl --corner all --out $(BUILD)/study || exit 1; done

# After a change that moves a study: refresh the committed reports (CI compares them).
reports: study
	rm -f reports/*.json reports/*.md reports/*.svg
	cp $(BUILD)/study/*.json $(BUILD)/study/*.md reports/
	cp $(BUILD)/study/*.svg reports/ 2>/dev/null || true
	@git status --short reports

area: synth
	$(PS) area --compare sg13g2_stdcell --build-dir $(BUILD)

test: setup
	$(PY) -m pytest -q tests

block: views
	$(MAKE) -C block

clean:
	rm -rf $(BUILD) runs

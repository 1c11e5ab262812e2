# Hebrix build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
KITS := sg13g2 sky130a
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEMRC_sky130a := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := signoff/sg13_tile.toml signoff/sky130_tile.toml signoff/lna.toml
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC_sg13g2)

PHONY_BENCHES := $(addprefix benches-,$(KITS))

.PHONY: all build benches $(PHONY_BENCHES) lna test pytest lvs-klayout rules signoff signoff-schematic signoff-allowance crossings budget configs clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	for kit in $(KITS); do $(PY) -m hebrix build --kit $$kit --out $(BUILD) || exit 1; done
	$(MAKE) benches
	$(MAKE) lna

# Netlist each kit's benches with its xschemrc; xschem needs $HOME/.xschem to exist.
benches: $(addprefix benches-,$(KITS))

$(addprefix benches-,$(KITS)): benches-%:
	mkdir -p "$(HOME)/.xschem" $(BUILD)/$*/benches
	for source in benches/$*/*.sch; do \
	  bench=$$(basename $$source .sch); \
	  echo "netlisting $$source"; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC_$*) \
	    --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(BUILD)/$*/symbols; set undo_type memory" \
	    -o $(CURDIR)/$(BUILD)/$*/benches -N $$bench.spice $$source || exit 1; \
	  grep -q '^\.end' $(BUILD)/$*/benches/$$bench.spice || { echo "xschem wrote no deck for $$source"; exit 1; }; \
	done

# Draw the LNA's cells and both blocks, netlist the blocks as subcircuits with the cells under them, add the wiring allowance to a copy
# of the LNA's netlist, then netlist the LNA benches
lna: $(VENV)/installed
	$(PY) lna/cells.py --out $(BUILD)
	$(PY) lna/layout.py --out $(BUILD)
	mkdir -p "$(HOME)/.xschem" $(BUILD)/lna/xschem $(BUILD)/lna/benches
	for block in lna lna_buffer; do \
	  echo "netlisting lna/$$block.sch"; \
	  $(XSCHEM) --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(BUILD)/lna/symbols; set undo_type memory; set lvs_netlist 1; set top_subckt 1" \
	    -o $(CURDIR)/$(BUILD)/lna/xschem -N $$block.spice lna/$$block.sch || exit 1; \
	  grep -q "^\.subckt $$block " $(BUILD)/lna/xschem/$$block.spice || { echo "xschem wrote no subcircuit for $$block"; exit 1; }; \
	  grep -v '^\.end$$' $(BUILD)/lna/xschem/$$block.spice | cat - $(BUILD)/lna/spice/$${block}_cells.spice > $(BUILD)/lna/spice/$$block.spice; \
	done
	$(PY) lna/allowance.py --out $(BUILD)
	for source in benches/lna/*.sch; do \
	  bench=$$(basename $$source .sch); \
	  echo "netlisting $$source"; \
	  $(XSCHEM) --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/lna; set undo_type memory" \
	    -o $(CURDIR)/$(BUILD)/lna/benches -N $$bench.spice $$source || exit 1; \
	  grep -q '^\.end' $(BUILD)/lna/benches/$$bench.spice || { echo "xschem wrote no deck for $$source"; exit 1; }; \
	done

pytest: build
	$(PY) -m pytest -q

# Compare every SG13G2 tile cell and both LNA blocks with the kit's KLayout LVS deck
lvs-klayout: build
	$(PY) -m hebrix lvs --kit sg13g2 --out $(BUILD) --block lna/lna --block lna/lna_buffer

signoff: build
	status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Run the checks two at a time on the finished build, so that the single-threaded pytest runs beside signoff, and go
# on past a failure so that every check reports
test: build
	$(MAKE) --no-print-directory --old-file=build --keep-going --jobs=2 --output-sync=line pytest lvs-klayout rules signoff

# Check the wide-metal spaces of every SG13G2 cell, which the kit's DRC deck does not check between two wide lines,
# and that a closed substrate ring holds every cell's core
rules: build
	$(PY) rules/wide_metal_spacing.py $(BUILD)/sg13g2/gds/*.gds $(BUILD)/lna/gds/lna.gds $(BUILD)/lna/gds/lna_buffer.gds
	$(PY) rules/ring_presence.py $(BUILD)/sg13g2/gds/*.gds $(BUILD)/lna/gds/lna.gds $(BUILD)/lna/gds/lna_buffer.gds

# Hold the LNA's rows on the schematic, for the schematic column beside the extracted one, into build/signoff/lna_schematic
signoff-schematic: build
	signoff run signoff/lna_schematic.toml -D drawn= -D run=_schematic

# Hold the LNA's rows on the schematic with the wiring allowance, into build/signoff/lna_allowance
signoff-allowance: build
	signoff run signoff/lna_allowance.toml -D drawn= -D allowance=_allowance -D run=_allowance

# Run the shortest benches on the schematic with the wiring allowance at the crossed corners, outside CI
crossings: build
	for bench in sparam noise headroom; do signoff sim signoff/lna_crossings.toml $$bench --samples 0 || exit 1; done

# Hold the extracted LNA's wiring to the budgets of the allowance, on the netlist of the last sign-off run
budget: $(VENV)/installed
	$(PY) lna/budget.py $(BUILD)/signoff/lna/netlists/lna.spice

configs:
	@echo $(CONFIGS)

clean:
	rm -rf $(BUILD)

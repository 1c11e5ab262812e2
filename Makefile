# Hebrix build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := signoff/sg13_tile.toml
BENCHES := mos

.PHONY: all build benches test pytest lvs-klayout signoff configs clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	$(PY) -m hebrix build --kit sg13g2 --out $(BUILD)
	$(MAKE) benches

# Netlist each bench with the kit's xschemrc; xschem needs $HOME/.xschem to exist.
benches:
	mkdir -p "$(HOME)/.xschem" $(BUILD)/sg13g2/benches
	for bench in $(BENCHES); do \
	  echo "netlisting benches/$$bench.sch"; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(BUILD)/sg13g2/symbols; set undo_type memory" \
	    -o $(CURDIR)/$(BUILD)/sg13g2/benches -N $$bench.spice benches/$$bench.sch || exit 1; \
	  grep -q '^\.end' $(BUILD)/sg13g2/benches/$$bench.spice || { echo "xschem wrote no deck for $$bench"; exit 1; }; \
	done

pytest: build
	$(PY) -m pytest -q

lvs-klayout: build
	$(PY) -m hebrix lvs --kit sg13g2 --out $(BUILD)

signoff: build
	status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: build
	status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory lvs-klayout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

configs:
	@echo $(CONFIGS)

clean:
	rm -rf $(BUILD)

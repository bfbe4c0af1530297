PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
SEED ?=

SEED_FLAG = $(if $(SEED),--seed $(SEED),)

.PHONY: sim trim tables netlists pytest signoff test crossings clean

sim:
	$(PYTHON) -m smidge.sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

trim:
	$(PYTHON) -m smidge.trim --corner $(CORNER) $(SEED_FLAG)

tables:
	$(PYTHON) -m smidge.gmid --out build/tables

# the DAC netlist is written by its script; the check fails when the two differ
netlists:
	mkdir -p build
	$(PYTHON) circuit/dac_netlist.py --out build/smidge_dac.spice
	cmp build/smidge_dac.spice circuit/smidge_dac.spice

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/smidge_bias.toml

test: netlists pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# outside CI: every crossing of the specification's ranges, into doc/crossings.md
crossings:
	$(PYTHON) -m smidge.crossings

clean:
	rm -rf build

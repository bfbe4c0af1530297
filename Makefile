CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
SEED ?=
JOBS ?= 4

# OWN PYTHON ENVIRONMENT
# Every Python step, signoff's post scripts too, runs in .venv, made from requirements.txt
# on first use, so a fresh clone needs nothing but make.
VENV = .venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

SEED_FLAG = $(if $(SEED),--seed $(SEED),)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN = smidge_core smidge_startup smidge_dac smidge_sink
REDUCED = smidge_core smidge_dac smidge_sink
OSDI = build/model/smidge_bias.osdi
REPORT = build/signoff/smidge_bias/report.json
MACRO_REPORT = build/signoff/smidge_macro/report.json
SIGNOFF_SOURCES = $(wildcard circuit/*.spice circuit/*.py bench/*.sp bench/*.py layout/*.py model/*.va smidge/*.py \
	signoff/*.toml signoff/pending tests/faults/*.patch)

.PHONY: sim trim tables netlists layout png extracted wiring extract model yield datasheet pytest examples signoff test crossings clean

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

sim: $(PYTHON)
	$(PYTHON) -m smidge.sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD)

trim: $(PYTHON)
	$(PYTHON) -m smidge.trim --corner $(CORNER) $(SEED_FLAG)

tables: $(PYTHON)
	$(PYTHON) -m smidge.gmid --out build/tables

# the DAC netlist is written by its script; the check fails when the two differ
netlists: $(PYTHON)
	mkdir -p build
	$(PYTHON) circuit/dac_netlist.py --out build/smidge_dac.spice
	cmp build/smidge_dac.spice circuit/smidge_dac.spice

# LAYOUT AND EXTRACTION
layout: $(PYTHON)
	$(PYTHON) layout/core.py
	$(PYTHON) layout/dac.py
	$(PYTHON) layout/sink.py
	$(PYTHON) layout/macro.py

png: layout
	$(PYTHON) layout/png.py build/gds/smidge_core.gds doc/smidge_core.png
	$(PYTHON) layout/png.py build/gds/smidge_startup.gds doc/smidge_startup.png
	$(PYTHON) layout/png.py build/gds/smidge_dac.gds doc/smidge_dac.png
	$(PYTHON) layout/png.py build/gds/smidge_sink.gds doc/smidge_sink.png --width 1400
	$(PYTHON) layout/png.py build/gds/smidge_bias.gds doc/smidge_bias.png --width 500

# Magic's netlists of the blocks and of the macro, those of the core, the DAC, the sink and the
# macro with identical parallel devices merged for simulation, and the top level with the
# macro's wiring between the blocks, which signoff holds equal to circuit/smidge_bias_wired.spice
extracted: layout
	signoff extract signoff/smidge_core.toml smidge_core -D merged=
	for cell in $(filter-out smidge_core,$(DRAWN)); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/smidge_macro.toml smidge_bias -D merged=
	for cell in $(REDUCED) smidge_bias; do $(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; done
	$(PYTHON) layout/wiring.py --out build/wiring/smidge_bias_wired.spice

# renews the committed top level with the wiring, after a change to the layout or the top level
wiring: extracted
	cp build/wiring/smidge_bias_wired.spice circuit/smidge_bias_wired.spice

# Benches run into folders of their own, because signoff empties its output folder first and
# the default one holds the whole sign-off run that the datasheet reads.
extract: extracted $(OSDI)
	for bench in dc temp startup; do \
	  signoff sim signoff/smidge_bias.toml $$bench --corner $(CORNER) --samples 0 --out build/extract/$$bench || exit 1; \
	done

# MODEL, YIELD AND DATASHEET
$(OSDI): model/smidge_bias.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(OSDI) extracted
	signoff sim signoff/smidge_bias.toml model --corner $(CORNER) --samples 0 --out build/model/signoff

# outside CI: the model over the mismatch population, into doc/yield.md, beside the trim on
# transistors of the whole sign-off run
yield: $(REPORT) $(OSDI) extracted
	$(PYTHON) -m smidge.yields --jobs $(JOBS)

# The datasheet quotes the whole sign-off run, made again when a source is newer. A run that
# ends SIGNOFF FAIL still writes its report, and the datasheet states that verdict.
$(REPORT): $(SIGNOFF_SOURCES) $(OSDI) | extracted
	rm -f $@
	signoff run signoff/smidge_bias.toml -j $(JOBS) || test -f $@

# the macro's own run: DRC, LVS, the LEF and the start-up on the whole extracted macro
$(MACRO_REPORT): $(SIGNOFF_SOURCES) | extracted
	rm -f $@
	signoff run signoff/smidge_macro.toml || test -f $@

datasheet: $(REPORT) $(MACRO_REPORT) $(OSDI) extracted
	$(PYTHON) -m smidge.datasheet --jobs $(JOBS)

# TESTS AND SIGN-OFF
pytest: $(PYTHON) $(OSDI)
	$(PYTHON) -m pytest -q tests

# Every configuration runs, at the same time, and any that fails fails the target. Each run
# writes only its own build/signoff/NAME; the long single transient of smidge_core then
# overlaps the whole-macro benches. Each run's output is printed whole when it ends.
SIGNOFF_RUNS = $(CONFIGS:signoff/%.toml=signoff-run-%)

signoff: extracted $(OSDI)
	$(MAKE) --no-print-directory --keep-going --jobs=$(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

signoff-run-%:
	signoff run signoff/$*.toml

# the README's examples, each of which must find the running state and exit 0
examples: $(PYTHON)
	$(MAKE) --no-print-directory sim CORNER=ss TEMP=0 VDD=1.62
	$(MAKE) --no-print-directory trim CORNER=ff SEED=7
	$(MAKE) --no-print-directory trim CORNER=tt

test: netlists pytest examples signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# outside CI: every crossing of the specification's ranges, and the dip bench over mismatch
# samples on the sign-off's netlists, into doc/crossings.md
crossings: $(PYTHON) $(OSDI) extracted
	$(PYTHON) -m smidge.crossings

clean:
	rm -rf build

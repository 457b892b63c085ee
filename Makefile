# pacebias build steps

VENV ?= .venv
PYTHON := $(VENV)/bin/python
# Run the package from this folder's sources, so that a copy of the project, as for a planted
# fault, builds from its own files and not from the checkout that the editable install names.
PACEBIAS := $(PYTHON) -m pacebias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := cascode_bias ptat_core ctat_loop summing_stage mirror

.PHONY: all check test tables tables-all bench-tables figures size views schematics check-views netlist layout signoff crossings lock clean

all: tables size views signoff

check: tables size test check-views views signoff

# Python environment
$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

$(VENV)/figures: $(VENV)/done
	$(VENV)/bin/pip install --quiet -e '.[test,figures]'
	touch $@

test: $(VENV)/done tables size
	$(PYTHON) -m pytest -q tests

# gm/ID tables
tables: $(VENV)/done
	$(PACEBIAS) tables

tables-all: $(VENV)/done
	$(PACEBIAS) tables --all

bench-tables: $(VENV)/done
	$(PYTHON) -m pacebias.benchtables --out build/bench-tables

figures: $(VENV)/figures tables
	$(PYTHON) -m pacebias.figures --tables build/tables --out doc/figures

# Sizing of the core from the specification
SIZING := build/sizing/bias_ref.json

size: $(SIZING)

# The trim runs the schematic that pacebias/schematic.py draws, but the drawing is left out of the
# sizing's sources. The trim corrects the tables' error, which a change of the drawing alone does not
# move, so such a change remakes the views and keeps the sizing. Run make -B size after a change of
# the topology.
SIZING_SOURCES := $(addprefix pacebias/,core.py mirror.py sizing.py trim.py predict.py kit.py spec.py tables.py sizes.py)

$(SIZING): design/bias_ref.toml signoff/bias_ref.limits.toml $(SIZING_SOURCES) | tables
	$(PACEBIAS) size $< --out $@

# Views from the sizing
views: netlist layout

# Write the schematics and benches into build, where the committed ones are compared with them
SCHEMATIC_SOURCES := $(addprefix pacebias/,schematic.py netlist.py benches.py) $(wildcard pacebias/templates/*.spice)

schematics: build/xschem/written

build/xschem/written: $(SIZING) $(SCHEMATIC_SOURCES)
	@rm -rf build/xschem build/benches
	$(PACEBIAS) schematics $< --out build/xschem --benches build/benches
	touch $@

check-views: build/xschem/written
	@echo "views: comparing the committed schematics and benches with the rewritten ones"
	diff -r -x written xschem build/xschem
	@for deck in build/benches/*.spice; do diff benches/$$(basename $$deck) $$deck || exit 1; done

# Netlist each schematic as a subcircuit with xschem in batch mode
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_SETTINGS := set undo_type memory; set top_subckt 1; set lvs_netlist 1

netlist: $(CELLS:%=build/netlist/%.spice) build/netlist/bias_core.spice build/netlist/bias_ref.spice

build/netlist/%.spice: build/xschem/written
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl '$(XSCHEM_SETTINGS)' \
	    -o ../netlist -N $*.spice $*.sch
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; rm $@; exit 1; fi

layout: $(CELLS:%=build/gds/%.gds) build/gds/bias_ref.gds

# Draw each cell from the sizing, after the cells that it places
build/gds/ptat_core.gds: build/gds/cascode_bias.gds
build/gds/bias_ref.gds: build/gds/ptat_core.gds build/gds/ctat_loop.gds build/gds/summing_stage.gds build/gds/mirror.gds

build/gds/%.gds: layout/%.tcl layout/common.tcl $(SIZING)
	@mkdir -p build/log
	SIZING=$(SIZING) MAG_DIR=build/mag GDS_DIR=build/gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/log/$*.magic.log 2>&1
	@grep -q "^$*: wrote" build/log/$*.magic.log || { tail -20 build/log/$*.magic.log; exit 1; }

# Sign-off, with its time and the count of its simulation runs (review finding R8)
# Every run of a deck has a folder of its own under a spec folder with its command in run.log.cmd,
# and every run of a bench command one with command.log.cmd. Each planted fault's own sign-off run
# leaves a run.log.cmd of its own outside them, which is no ngspice run.
SIGNOFF_RUNS = build/signoff/bias_ref

signoff: views
	@start=$$(date +%s); status=0; signoff run signoff/bias_ref.toml || status=$$?; \
	decks=$$(find $(SIGNOFF_RUNS) -path '*/spec/*' -name run.log.cmd | wc -l); \
	commands=$$(find $(SIGNOFF_RUNS) -path '*/spec/*' -name command.log.cmd | wc -l); \
	echo "signoff: took $$(( $$(date +%s) - start )) s for $$decks ngspice runs of decks and $$commands runs of bench commands"; \
	exit $$status

# Corner crossings beyond the locked corners, run outside CI; see doc/crossings.md
crossings: views
	$(PYTHON) doc/study/crossings.py

# Copy the locked specification; never run in CI
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
export PDK_ROOT PDK

XSCHEMRC := xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS := ldo_pass ldo_divider ldo_cout ldo_bandgap ldo_erroramp ldo
DRAWN := ldo_pass ldo_divider ldo_cout
BENCHES := stage lna bandgap bandgap_startup dc ac startup step fall noise
PARAMS := xschem/ldo_params.spice xschem/ldo_erroramp_params.spice

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/benches/%.spice)
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

# xschem in batch exits 1 without a netlist when HOME has no .xschem folder,
# and runs started together need the undo buffer in memory
XSCHEM := mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
XSCHEM_BENCH := mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

.PHONY: all install tables tables-all size netlist layout signoff compare pytest test pending mc300 mc30 crossings clean
.DELETE_ON_ERROR:

all: install signoff pending

install: build/installed

build/installed: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

# the devices and corners that the blocks read; tables-all sweeps all twenty
tables: build/tables/blocks.stamp

build/tables/blocks.stamp: dibsize/tables.py dibsize/spice.py build/installed
	@mkdir -p $(@D) && rm -f $@
	$(PYTHON) -m dibsize tables
	@touch $@

tables-all: install
	$(PYTHON) -m dibsize tables --all

# The error amplifier's window search is seeded and limited by count: it draws and screens SEARCH_COUNT
# candidates and judges at most SEARCH_FULL_COUNT of them over the whole window.
SEARCH_SEED = 1
SEARCH_COUNT = 200
SEARCH_FULL_COUNT = 8

# fresh sizings go to build/size only; the [[rebuilt]] entries hold the committed includes equal to them
size: tables netlist
	$(PYTHON) -m dibsize size lna
	$(PYTHON) -m dibsize size ldo --seed $(SEARCH_SEED) --count $(SEARCH_COUNT) --full-count $(SEARCH_FULL_COUNT)

netlist: $(NETLISTS)

layout: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym $(PARAMS)
	@mkdir -p $(@D) && rm -f $@
	$(XSCHEM) -o $(@D) -N $(@F) $< > build/netlist/$*.xschem.log 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.log; exit 1; }
	@! grep -H "IS MISSING" $@

build/benches/%.spice: xschem/%_tb.sch $(CELLS:%=xschem/%.sch) xschem/*.sym $(PARAMS)
	@mkdir -p $(@D) && rm -f $@
	$(XSCHEM_BENCH) -o $(@D) -N $(@F) $< > build/benches/$*.xschem.log 2>&1
	@test -s $@ || { cat build/benches/$*.xschem.log; exit 1; }
	@! grep -H "IS MISSING" $@

build/benches/lna.spice: xschem/lna.sch xschem/lna.sym xschem/lna_params.spice

build/netlist/ldo.spice: $(foreach cell,$(filter-out ldo,$(CELLS)),xschem/$(cell).sch xschem/$(cell).sym)

build/layout/ldo_params.tcl: xschem/ldo_params.spice dibsize/params.py
	@mkdir -p $(@D)
	$(PYTHON) -m dibsize params $< --tcl > $@.tmp && mv $@.tmp $@

build/layout/%.gds: layout/%.tcl layout/common.tcl build/layout/ldo_params.tcl
	@mkdir -p $(@D) && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.magic.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/$*.magic.log; exit 1; }

signoff: netlist layout size
	signoff run signoff/ldo.toml

compare: tables netlist
	$(PYTHON) -m dibsize compare lna
	$(PYTHON) -m dibsize compare ldo

pytest: install tables netlist
	$(PYTHON) -m pytest -q tests

test: install tables netlist layout pytest signoff compare pending

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending; test $$? -le 1

# studies outside make test
# Each writes to a folder of its own, because signoff sim empties its folder first and build/signoff/ldo is the sign-off run's.

# SEED=N draws other samples than signoff's fixed seeds
SEED ?=
SEED_OPTION = $(if $(SEED),--seed $(SEED))

mc300: build/installed $(CELLS:%=build/netlist/%.spice) build/benches/dc.spice
	signoff sim signoff/ldo.toml dc --schematic --corner tt --samples 300 $(SEED_OPTION) --out build/mc300/runs
	$(PYTHON) -m dibsize montecarlo build/mc300/runs/spec/dc --samples 300 --out build/mc300/summary.txt

# the row's 30 samples at the slow and the fast corner
mc30: build/installed $(CELLS:%=build/netlist/%.spice) build/benches/dc.spice
	for corner in ss ff; do \
		signoff sim signoff/ldo.toml dc --schematic --corner $$corner --samples 30 $(SEED_OPTION) \
			--out build/mc30/$$corner/runs || exit 1; \
		$(PYTHON) -m dibsize montecarlo build/mc30/$$corner/runs/spec/dc --samples 30 \
			--out build/mc30/$$corner/summary.txt || exit 1; \
	done

crossings: $(CELLS:%=build/netlist/%.spice) build/benches/dc.spice build/benches/ramp.spice build/benches/step.spice
	signoff sim signoff/crossings.toml dc ramp step --schematic --out build/crossings

clean:
	rm -rf build

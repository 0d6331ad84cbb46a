# sadrctrim build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/sadrctrim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists run test unit signoff loop accuracy crossings flow plots clean

all: netlists layout

# tools the project needs beyond the machine image
setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest matplotlib
	mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

# the modulator at typical, printing its three densities
run: setup netlists
	signoff sim $(CONFIG) density --corner typical

unit: setup
	python3 -m pytest -v tests

# every configuration at once, each with its own log
signoff: netlists layout
	@status=0; pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff-$$name.log; done; \
	exit $$status

test: unit signoff

loop:
	python3 loop/loop.py

# transient accuracy study of the modulator (design notes), outside CI
accuracy: netlists
	mkdir -p build/study
	for corner in typical slow_cold fast_hot; do \
		signoff sim study/accuracy.toml accuracy --corner $$corner --out build/study/$$corner > build/study-$$corner.log 2>&1 & \
	done; wait
	cat build/study-typical.log build/study-slow_cold.log build/study-fast_hot.log

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: netlists
	python3 crossings/run.py

# model plots for the datasheet from model-bench run folders, outside CI
# make plots MODEL_RUNS="build/signoff/sadrctrim/spec/model/typical build/signoff/sadrctrim/spec/model/fast_hot"
plots: setup
	python3 model/plots.py $(MODEL_RUNS)

clean:
	rm -rf build

# First integrator layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout

layout: build/layout/integrator1.gds build/layout/integrator1.spice build/layout/integrator1_reduced.spice

build/layout/integrator1.gds: layout/integrator1.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null > build/layout/integrator1.log 2>&1 || { tail -20 build/layout/integrator1.log; exit 1; }
	grep "^integrator1:" build/layout/integrator1.log
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# compare against the schematic without its wire loads, which the extraction replaces
build/layout/integrator1.spice: spice/integrator1.spice build/netlist/ota1.spice build/netlist/caparray.spice build/netlist/tgate.spice
	mkdir -p build/layout
	{ echo "* First integrator for LVS"; \
	  for file in $^; do sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' \
	    -e '/cparasitic/d' -e '/^\.end$$/d' -e '/^\*\*/d' -e '/^\*\.[a-z]*pin/d' $$file; done; \
	  echo ".end"; } > $@

# extract the drawn block, then join its resistor segments and drop its floating nets for the modulator transients
build/layout/integrator1_reduced.spice: build/layout/integrator1.gds build/layout/integrator1.spice layout/reduce.py
	signoff extract signoff/integrator1.toml integrator1
	python3 layout/reduce.py build/extracted/integrator1.spice $@

# picture of the layout for the documentation
doc/integrator1_layout.png: build/layout/integrator1.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# Calibration logic through the kit's OpenROAD flow, then its layout picture
.PHONY: flow

flow:
	python3 flow/run.py

doc/calibration_logic_layout.png: build/flow/results/ihp-sg13g2/sadrctrim_cal/base/6_final.gds flow/picture.py
	$(KLAYOUT_PYTHON) flow/picture.py $< $@

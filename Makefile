# sadrctrim build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/sadrctrim.toml

.PHONY: all setup netlists run test unit signoff loop clean

all: netlists

# tools the project needs beyond the machine image
setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest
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

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

loop:
	python3 loop/loop.py

clean:
	rm -rf build

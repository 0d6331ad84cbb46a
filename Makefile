# sadrctrim build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

clean:
	rm -rf build

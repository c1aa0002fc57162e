XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := thrum_pre thrum_out thrum_bias thrum_det
NETLISTS := $(BLOCKS:%=build/%.spice)

.PHONY: all netlist test drive signoff clean

all: netlist

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@ && grep -q '^\.subckt $*' $@

clean:
	rm -rf build

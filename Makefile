XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := thrum_pre thrum_out thrum_bias thrum_det
NETLISTS := $(BLOCKS:%=build/%.spice)

.PHONY: all netlist test drive cgg crossings clean

all: netlist

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@ && grep -q '^\.subckt $*' $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml))

test: netlist
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
		status=$$?; tail -n 60 build/$$(basename $$config .toml).signoff.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

drive: netlist
	signoff sim signoff/thrum.toml drive --corner tt --samples 0

cgg: netlist
	signoff sim signoff/thrum.toml cgg --corner tt,ss_cold,ss_hot --samples 0 --out build/cgg

# --corner also applies the rows held at tt alone (pdc, ampm_stretch), which may miss at these
# corners, so each run goes on after a miss and the figures are read from its output
crossings: netlist
	-signoff sim signoff/thrum_cross.toml sp drive startup test --out build/crossings/rc
	-signoff sim signoff/thrum.toml sp drive startup test --corner ss_cold,ss_hot --at vdd=1.98 --samples 0 --out build/crossings/slow
	-signoff sim signoff/thrum.toml sp drive startup test --corner ff_hot --at vdd=1.62 --samples 0 --out build/crossings/fast

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := thrum_pre thrum_out thrum_bias thrum_det
NETLISTS := $(BLOCKS:%=build/%.spice)
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := thrum_pre thrum_out
LAYOUTS := $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: all netlist layout extract model plots test drive cgg crossings acpr-sweep datasheet yield clean

all: netlist layout extract model

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# Each cell is drawn in a fresh folder, because Magic writes its generated devices beside it. The
# script also writes the cell's wire resistances, which the merge puts into the netlist.
define draw
build/layout/$(1)/$(1).gds: layout/$(1).tcl tools/wires.tcl
	@rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(1).tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@test -s $$@ && test -s build/layout/$(1)/$(1).wires

build/layout/$(1)/$(1).wires: build/layout/$(1)/$(1).gds
	@test -s $$@

build/merged/$(1).spice: build/layout/$(1)/$(1).gds build/layout/$(1)/$(1).wires build/$(1).spice tools/merge.tcl tools/wires.tcl
	signoff extract signoff/$(1).toml $(1)
	@mkdir -p build/merged
	tclsh tools/merge.tcl build/extracted/$(1).spice build/layout/$(1)/$(1).wires $$@
endef
$(foreach cell,$(DRAWN),$(eval $(call draw,$(cell))))

layout: $(LAYOUTS)

# the behavioural model, which signoff loads into every ngspice run
model: build/thrum_drv.osdi

build/thrum_drv.osdi: model/thrum_drv.va
	@mkdir -p build
	openvaf $< -o $@

# the benches simulate these netlists, signoff's own extraction with each device's fingers joined
extract: $(MERGED)

# the layout plots of the documents; generated, so remake them after a change to either cell
plots: $(LAYOUTS)
	for cell in $(DRAWN); do \
		klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell/$$cell.gds \
			-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/$$cell.png || exit 1; \
	done

clean:
	rm -rf build

comma := ,
CONFIGS := $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml))

test: netlist layout extract model
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
		status=$$?; tail -n 60 build/$$(basename $$config .toml).signoff.log; \
		[ $$status -eq 0 ] || exit $$status; \
	done

drive: netlist model
	signoff sim signoff/thrum.toml drive --corner tt --samples 0

cgg: netlist model
	signoff sim signoff/thrum.toml cgg --corner tt,ss_cold,ss_hot --samples 0 --out build/cgg

# --corner also applies the rows held at tt alone (pdc, ampm_stretch), which may miss at these
# corners, so each run goes on after a miss and the figures are read from its output
crossings: netlist model
	-signoff sim signoff/thrum_cross.toml sp drive startup test --out build/crossings/rc
	-signoff sim signoff/thrum.toml sp drive startup test --corner ss_cold,ss_hot --at vdd=1.98 --samples 0 --out build/crossings/slow
	-signoff sim signoff/thrum.toml sp drive startup test --corner ff_hot --at vdd=1.62 --samples 0 --out build/crossings/fast

# ACPR of the model against back-off at every corner, one table per corner in build/acpr_sweep
ACPR_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

acpr-sweep: netlist extract model
	signoff sim signoff/thrum.toml acpr -D acpr_table=0,2,4,6,8,10,12 --corner $(ACPR_CORNERS) \
		--samples 0 -j 5 --out build/acpr_sweep/runs
	for corner in $(subst $(comma), ,$(ACPR_CORNERS)); do \
		cp build/acpr_sweep/runs/spec/acpr/$$corner/acpr_table.txt build/acpr_sweep/$$corner.txt || exit 1; \
	done

# the datasheet's curves in doc/; the rows held at tt alone miss at the other corners, so the
# verdict of these runs is not read, and tools/datasheet.tcl fails on any output that is missing
DATASHEET_CORNERS := tt,ss_hot,ff_cold,ff_hot

datasheet: netlist extract model acpr-sweep plots
	-signoff sim signoff/thrum.toml drive sp test --corner $(DATASHEET_CORNERS) --samples 0 -j 4 --out build/datasheet
	tclsh tools/datasheet.tcl build/datasheet -corners $(DATASHEET_CORNERS) -out doc -acpr build/acpr_sweep

# mismatch statistics of the binding rows and the budgets, a table per corner in doc/yield.rst;
# samples miss rows at some corners, so the verdict of the run is not read, and tools/yield.tcl
# fails on any sample or figure that is missing
YIELD_SAMPLES ?= 64
YIELD_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
YIELD_JOBS ?= 8
YIELD_NOTE ?=
YIELD_RUN = signoff sim signoff/thrum.toml drive sp test startup --corner $(YIELD_CORNERS) \
	--samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) --out build/yield

yield: netlist extract model
	-$(YIELD_RUN)
	tclsh tools/yield.tcl build/yield -config signoff/thrum.toml -corners $(YIELD_CORNERS) \
		-samples $(YIELD_SAMPLES) -out doc/yield.rst -run "$(YIELD_RUN)" -note "$(YIELD_NOTE)"

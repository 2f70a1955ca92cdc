# THEDRA build
CELLS := array bias ota_n casc_p sink outamp feedback comparator lshift_up lshift_down
XSCHEMRC := xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
HOME ?= /root

.PHONY: all netlists schematics symbols clean layout
all: netlists rtl layout

netlists: $(NETLISTS)

# netlist one leaf cell in batch; the symbol fixes the port order, so it is written first
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist -N $*.spice $<
	@test -s $@

# write the generated schematics from their scripts beside them
xschem/array.sch: xschem/array_sch.tcl xschem/schematic.tcl
	tclsh $< $@

xschem/sink.sch: xschem/sink_sch.tcl xschem/schematic.tcl
	tclsh $< $@

xschem/ota_n.sch: xschem/ota_sch.tcl xschem/schematic.tcl
	tclsh $< $@

# write a leaf cell's symbol from its ports
xschem/%.sym: xschem/%.sch scripts/symbols.tcl
	tclsh scripts/symbols.tcl $*

# draw the sink in Magic: the GDS under build/gds and a picture in doc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/gds/sink.gds

build/gds/sink.gds: layout/sink.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

schematics: xschem/array.sch xschem/sink.sch xschem/ota_n.sch

symbols: $(CELLS:%=xschem/%.sym)

clean:
	rm -rf build

# controller for d_cosim, with the pin-vector wrapper as the only top
.PHONY: rtl ctrl_test
rtl: build/rtl/thedra_ctrl.vvp

build/rtl/thedra_ctrl.vvp: rtl/thedra_ctrl.sv rtl/thedra_ctrl_cosim.v
	@mkdir -p build/rtl
	iverilog -g2012 -s thedra_ctrl_cosim -o $@ $^

# controller testbench in Icarus
ctrl_test: rtl/thedra_ctrl.sv tests/ctrl/tb_thedra_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s tb_thedra_ctrl -o build/rtl/tb_thedra_ctrl.vvp $^
	vvp -n build/rtl/tb_thedra_ctrl.vvp

# own tests first, then every sign-off configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.PHONY: test check sim
check: rtl
	tclsh tests/test_measure.tcl
	tclsh tests/test_linearity.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_crossings.tcl
	tclsh tests/test_layout_rules.tcl
	tclsh tests/test_ctrl_flow.tcl
	tclsh tests/test_plots.tcl
	tclsh tests/test_gate_lengths.tcl
	$(MAKE) ctrl_test
	$(MAKE) gates

test: all check rules
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# whole macro at typical, nominal devices: calibration, then a full-scale step
sim: all
	@echo "make sim: calibration at tt, then codes 0, 1023, 511 and 512 (about 2.5 minutes)"
	signoff sim signoff/thedra.toml calibrate --corner tt --samples 0
	@echo "make sim: full-scale steps at tt, 27, -40 and 125 C (about 1.5 minutes)"
	signoff sim signoff/thedra.toml fullscale --corner tt

# nodesets of the static benches and of the bias cell in the block decks, from supply ramps at
# the three corners; run after a circuit change
.PHONY: nodesets
nodesets: all
	signoff sim signoff/thedra.toml nodesets -j 2
	tclsh scripts/nodesets.tcl build/signoff/thedra.sim.nodesets/spec/nodesets benches/nodesets.spice benches/bias_nodesets.spice

# HV devices of the built netlists and of the extracted sink against their rated gate lengths
.PHONY: gates
gates: netlists build/extracted/sink.spice
	tclsh scripts/gate_lengths.tcl $(NETLISTS) build/extracted/sink.spice

build/extracted/sink.spice: build/gds/sink.gds
	signoff extract signoff/sink.toml sink
	@test -s $@

# nodesets of the stability bench at fast devices and -40 C, which the supply cannot tell from
# ff_hot; the ramp at code 512 stopped there, so that state comes from the calibration's closed phase.
# With the present cells the ramp at code 0 stops there as well (design notes), so this target fails.
.PHONY: nodesets_ff_cold
nodesets_ff_cold: all
	signoff sim signoff/thedra.toml nodesets --corner ff_hot --at temp=-40 --out build/signoff/thedra.sim.nodesets_ff_cold
	tclsh scripts/nodesets.tcl build/signoff/thedra.sim.nodesets_ff_cold/spec/nodesets benches/nodesets_ff_cold.spice - ff_hot_temp_-40.0 512_from_cal

# controller reset test in Icarus
.PHONY: ctrl_reset
ctrl_reset: rtl/thedra_ctrl.sv tests/ctrl/tb_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s tb_reset -o build/rtl/tb_reset.vvp $^
	vvp -n build/rtl/tb_reset.vvp

# controller through the stock OpenROAD flow, then timed at the slow and fast corners
.PHONY: ctrl_flow
ctrl_flow:
	tclsh flow/ctrl_flow.tcl

# controller bench around the real-number model in Icarus, about a second
.PHONY: ctrl_bench
ctrl_bench: rtl/thedra_ctrl.sv rtl/thedra_model.sv benches/ctrl_bench.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s ctrl_bench -o build/rtl/ctrl_bench.vvp $^
	vvp -n build/rtl/ctrl_bench.vvp

# shortest block benches at the crossing corners, outside CI; writes doc/crossings.rst
.PHONY: crossings
crossings: all
	tclsh scripts/crossings.tcl

# latch-up and wide-metal spacing of the drawn sink block
.PHONY: rules
rules:
	@test -f build/gds/sink.gds || { echo "make rules: build/gds/sink.gds does not exist; draw the sink block first"; exit 1; }
	tclsh scripts/layout_rules.tcl build/gds/sink.gds

# datasheet plots from bench runs at tt, nominal devices; not part of CI
.PHONY: plots
plots: all
	tclsh doc/plots/plots.tcl

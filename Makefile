PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VLNGGEN := $(dir $(shell which ngspice))../share/ngspice/scripts/vlnggen
CONFIG := signoff/bamquad.toml
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists cosim test signoff clean
all: netlists cosim

netlists: $(NETLISTS)

# xschem can exit 1 with no netlist when HOME has no .xschem
build/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

cosim: build/cosim/cosim_top.so

COSIM_RTL := $(filter-out rtl/cosim_top.sv,$(RTL))
COSIM_PORTS := d_in0 d_in1 d_in2 d_in3 d_out

# vlnggen names the library after the first .v file and skips .sv files, so the top goes in
# as a .v copy; the shim sets bits with an int shift, so every port is 32 bits and vlnggen
# keeps them in declaration order, which is checked here
build/cosim/cosim_top.so: $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/cosim_top.sv build/cosim/cosim_top.v
	cd build/cosim && ngspice -b -- $(VLNGGEN) cosim_top.v $(abspath $(COSIM_RTL)) --top-module cosim_top \
	  > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -s $@ || (cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1)
	@ports="$$(cat build/cosim/cosim_top_obj_dir/inputs.h build/cosim/cosim_top_obj_dir/outputs.h \
	  | sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),31,0)$$/\1/p' | xargs)"; \
	  test "$$ports" = "$(COSIM_PORTS)" || (echo "cosim_top ports read as '$$ports'"; rm -f $@; exit 1)

test: all
	python3 -m pytest -q tests

# one bench at one corner, while designing: make bench-osc CORNER=ss
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)


signoff: all
	signoff run $(CONFIG)

# the loop bench, longer than CI's budget allows: make loop CORNER=ss
.PHONY: loop
loop: all
	signoff sim long/loop.toml loop --corner $(CORNER)

# closed loop with behavioural oscillator, TDC and divider around the logic
.PHONY: loop-behavioural
loop-behavioural: cosim
	python3 -m bamquad.behavioural

# logic timing before placement: the stock flow's synthesis, then OpenSTA on the mapped
# netlist and on the same netlist after the resizer, at the slow and fast corners
LOGIC_TIMING := build/logic_timing
LOGIC_CORNERS := ss_100C_1v60 ff_n40C_1v95

.PHONY: logic-timing
logic-timing: $(RTL) flow/logic_synth.tcl flow/logic_resize.tcl flow/logic_timing.tcl flow/bamquad_ctrl.sdc
	@rm -rf $(LOGIC_TIMING) && mkdir -p $(LOGIC_TIMING)
	OUT=$(LOGIC_TIMING) yosys -q -c flow/logic_synth.tcl -l $(LOGIC_TIMING)/synth.log > /dev/null
	OUT=$(LOGIC_TIMING) openroad -no_splash -exit flow/logic_resize.tcl > $(LOGIC_TIMING)/resize.log 2>&1
	@echo "unplaced: no wires and an ideal clock; 5 % derate; period 10 ns, sample valid 2 ns after the rising edge"
	@status=0; for corner in $(LOGIC_CORNERS); do \
	  NETLIST=$(LOGIC_TIMING)/bamquad_ctrl.v LABEL=mapped CORNER=$$corner sta -no_splash -exit flow/logic_timing.tcl; \
	  NETLIST=$(LOGIC_TIMING)/bamquad_ctrl_resized.v LABEL=resized CORNER=$$corner sta -no_splash -exit flow/logic_timing.tcl \
	    || status=1; \
	done; \
	grep -h "Chip area for top module" $(LOGIC_TIMING)/cells.txt | sed 's/^ */mapped area: /'; \
	grep -h "^Design area" $(LOGIC_TIMING)/resize.log | sed 's/^/resized: /'; \
	exit $$status

clean:
	rm -rf build

# buffer, converter and divider benches outside signoff: make blocks CORNER=ss
.PHONY: blocks
blocks: netlists
	python3 -m bamquad.blocks --corner $(CORNER)

# SCIRA build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BUILD := build

LEAVES := scira_bootstrap scira_comparator scira_driver
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
COSIM := $(BUILD)/rtl/scira_ctrl.vvp

.PHONY: all views convert check test-scripts test-rtl signoff clean

all: views convert

views: $(NETLISTS) $(COSIM)

# Netlist one xschem leaf as a subcircuit
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< > $(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { echo "netlist of $* is empty, see $(BUILD)/xschem/$*.log"; exit 1; }

# Compile the conversion control for ngspice's d_cosim
$(COSIM): rtl/scira_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s scira_ctrl -o $@ rtl/scira_ctrl.sv \
	  -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Run one whole conversion at typical and print its codes
convert: views
	signoff sim signoff/scira.toml convert --corner tt
	@grep -h "code" $(BUILD)/signoff/scira.sim.convert/spec/convert/tt/post.log

check: test-scripts test-rtl signoff

test-scripts:
	python3 -m pytest -q tests

test-rtl:
	bash tests/rtl/run.sh

signoff: views
	signoff run signoff/scira.toml

clean:
	rm -rf $(BUILD)

# SCIRA build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := scira_bootstrap scira_comparator scira_driver
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists check clean

all: netlists

netlists: $(NETLISTS)

# Netlist one xschem leaf as a subcircuit
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< > $(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { echo "netlist of $* is empty, see $(BUILD)/xschem/$*.log"; exit 1; }

clean:
	rm -rf $(BUILD)

# Sequencer flow

FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
FLOW_DIR := build/flow
FLOW_RESULTS := $(FLOW_DIR)/results/sky130hd/sequencer/base
FLOW_SOURCES := rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/post_cts.tcl
FLOW_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: flow flow-report

build: flow

flow: $(FLOW_DIR)/power.rpt

# Run the stock flow from an empty folder
# The flow runs with a clean make environment, so that no variable of this make reaches it.
$(FLOW_DIR)/flow.done: $(FLOW_SOURCES)
	rm -rf $(FLOW_DIR)
	mkdir -p $(FLOW_DIR)
	cd $(FLOW_DIR) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp \
		$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_DIR) NUM_CORES=2 finish > flow.log 2>&1 \
		|| { tail -40 flow.log; exit 1; }
	tail -25 $(FLOW_DIR)/flow.log
	touch $@

# Record four refresh periods of the routed netlist in run
$(FLOW_DIR)/power.vcd: $(FLOW_DIR)/flow.done flow/power_tb.sv
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(FLOW_DIR)/power_tb.vvp \
		$(FLOW_CELLS)/primitives.v $(FLOW_CELLS)/sky130_fd_sc_hd.v $(FLOW_RESULTS)/6_final.v flow/power_tb.sv
	cd $(FLOW_DIR) && $(VVP) -n power_tb.vvp
	test -s $@

# Report the power at the typical corner
$(FLOW_DIR)/power.rpt: $(FLOW_DIR)/power.vcd flow/power.tcl
	FLOW_RESULTS=$(FLOW_RESULTS) POWER_VCD=$(FLOW_DIR)/power.vcd \
		openroad -no_init -exit flow/power.tcl > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	mv $@.tmp $@
	cat $@

# Print the flow's figures
flow-report: flow
	tclsh scripts/flow_report.tcl $(FLOW_DIR)

# Sequencer builds

IVERILOG ?= iverilog
VVP ?= vvp

# Compile the co-simulation image
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -DCOSIM -s sequencer_cosim -o $@ $<

# Compile and run the self-checking testbench
build/tests/sequencer/tb_sequencer.vvp: tests/sequencer/tb_sequencer.sv rtl/sequencer.sv rtl/boapump_model.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_sequencer -o $@ $^

.PHONY: sequencer-test
sequencer-test: build/tests/sequencer/tb_sequencer.vvp
	$(VVP) -n $<

# boapump

SIGNOFF ?= signoff
CONFIG := signoff/boapump.toml

.PHONY: all build pump sim test probes signoff clean

all: build

include mk/sequencer.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/datasheet.mk
include mk/flow.mk

build: build/rtl/sequencer.vvp

# Run the whole pump at the typical corner and print its figures
pump: build
	$(SIGNOFF) sim $(CONFIG) pump --corner tt

# Run any one bench while designing: make sim BENCH=idle CORNER=ss
BENCH ?= pump
CORNER ?= tt
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Regenerate the probe lists of the sequence bench
probes:
	tclsh scripts/probes.tcl benches/sequence.sp benches/sequence_probes

# Run the project's own tests
test: build
	tclsh tests/all.tcl

# Run the whole sign-off
signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

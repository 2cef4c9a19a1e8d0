# Load sweep and datasheet plots

DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_DIR := build/datasheet
DATASHEET_CORNERS := tt ss ff
DATASHEET_LOADS := 0 50u 100u 200u 400u 700u 1000u
DATASHEET_START_LOADS := 400u 700u 1000u
DATASHEET_SAMPLES := 30
DATASHEET_ARGS = -runs $(DATASHEET_DIR) -corners "$(DATASHEET_CORNERS)" -loads "$(DATASHEET_LOADS)" \
	-start_loads "$(DATASHEET_START_LOADS)" -samples $(DATASHEET_SAMPLES)

# The sequence trace goes first, so that its long run overlaps the sweep
DATASHEET_RUNS := $(DATASHEET_DIR)/trace_tt.status \
	$(foreach corner,$(DATASHEET_CORNERS),$(foreach load,$(DATASHEET_LOADS),$(DATASHEET_DIR)/load_$(corner)_$(load).status)) \
	$(foreach corner,$(DATASHEET_CORNERS),$(foreach load,$(DATASHEET_START_LOADS),$(DATASHEET_DIR)/start_$(corner)_$(load).status)) \
	$(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_DIR)/trips_$(corner).status)

.PHONY: sweeps datasheet datasheet-decks datasheet-runs datasheet-record

# Run every datasheet run afresh, two at a time, and write the record
# The targets refuse to run in CI, which keeps its time for the sign-off.
sweeps: build
	@if [ -n "$$CI" ]; then echo "sweeps: not run in CI"; exit 1; fi
	rm -rf $(DATASHEET_DIR)
	mkdir -p $(DATASHEET_DIR)
	$(MAKE) --no-print-directory datasheet-decks
	$(MAKE) --no-print-directory -j2 datasheet-runs
	$(MAKE) --no-print-directory datasheet-record

# Plot the runs, making only those that are missing
datasheet: build
	@if [ -n "$$CI" ]; then echo "datasheet: not run in CI"; exit 1; fi
	mkdir -p $(DATASHEET_DIR)
	$(MAKE) --no-print-directory datasheet-decks
	$(MAKE) --no-print-directory -j2 datasheet-runs
	$(MAKE) --no-print-directory datasheet-record
	tclsh scripts/datasheet.tcl $(DATASHEET_ARGS) -out doc

# Derive the datasheet decks from the CI decks, so that they never drift apart
datasheet-decks:
	tclsh scripts/datasheet_decks.tcl benches/pump.sp benches/sequence.sp benches/datasheet

datasheet-record:
	tclsh scripts/sweeps.tcl $(DATASHEET_ARGS) -record doc/sweeps.rst

datasheet-runs: $(DATASHEET_RUNS)

# Run one bench, keeping its output, exit status and the commit it started on
# A run that fails still writes its status, so that the record shows it. A run is made again when
# its deck changes, which the deck generator writes only when its text changes.
define datasheet_run
$(DATASHEET_DIR)/$(1).status: $(3)
	@echo "datasheet: running $(1)"
	@tclsh scripts/datasheet_commit.tcl $(DATASHEET_DIR)/$(1).commit
	@$$(SIGNOFF) sim -j 1 $(DATASHEET_CONFIG) $(2) --out $(DATASHEET_DIR)/$(1) \
		> $(DATASHEET_DIR)/$(1).out 2>&1; echo $$$$? > $$@
	@echo "datasheet: $(1) ended with status $$$$(cat $$@)"
endef
$(eval $(call datasheet_run,trace_tt,trace --corner tt,benches/datasheet/sequence.sp))
$(foreach corner,$(DATASHEET_CORNERS),$(foreach load,$(DATASHEET_LOADS),$(eval $(call datasheet_run,load_$(corner)_$(load),load --corner $(corner) --at iload=$(load),benches/datasheet/load.sp))))
$(foreach corner,$(DATASHEET_CORNERS),$(foreach load,$(DATASHEET_START_LOADS),$(eval $(call datasheet_run,start_$(corner)_$(load),start --corner $(corner) --at iload=$(load),benches/datasheet/start.sp))))
$(foreach corner,$(DATASHEET_CORNERS),$(eval $(call datasheet_run,trips_$(corner),trips --corner $(corner) --samples $(DATASHEET_SAMPLES),benches/detector.sp)))
